* Kotix core: driver, main stage and the interstage series capacitors

.param c1_side = 20u

.subckt kotix_core inp inn drvp drvn mainp mainn outp outn vcasd vcas vss
xdriver inp inn drvp drvn vcasd vss kotix_driver
xmain mainp mainn outp outn vcas vss kotix_main

* interstage C1
* 0.6 pF: IMD3 -27.6 dBc at 6 dBm per tone on the interstage map with L1 at
* 12.2 nH, far from the conjugate point near 9 nH and 2.5 pF
xc1_p mainp drvp cap_cmim w='c1_side' l='c1_side'
xc1_n mainn drvn cap_cmim w='c1_side' l='c1_side'
.ends kotix_core
