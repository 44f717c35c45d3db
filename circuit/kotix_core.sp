* Kotix core: driver, main stage and the interstage series capacitors

.param c1_side = 22u

.subckt kotix_core inp inn drvp drvn mainp mainn outp outn vcasd vcas cgs_p cgs_n vss
xdriver inp inn drvp drvn vcasd vss kotix_driver
xmain mainp mainn outp outn vcas cgs_p cgs_n vss kotix_main

* interstage C1
* 0.73 pF, between the map's -27.6 dBc at 0.6 pF and -24.9 dBc at 1 pF with L1
* at 12.2 nH, far from the conjugate point near 9 nH and 2.5 pF. At 0.6 pF the
* driver's drain swings so far at P1dB that its cascode reached 1.0002 of its
* rating at ff_cold.
xc1_p mainp drvp cap_cmim w='c1_side' l='c1_side'
xc1_n mainn drvn cap_cmim w='c1_side' l='c1_side'
.ends kotix_core
