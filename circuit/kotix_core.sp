* Kotix core: driver, main stage and the interstage series capacitors

.param c1_side = 25.8u

.subckt kotix_core inp inn drvp drvn mainp mainn outp outn vcasd vcas vss
xdriver inp inn drvp drvn vcasd vss kotix_driver
xmain mainp mainn outp outn vcas vss kotix_main

* interstage C1
* 1 pF for gain across the band, far from the conjugate point (|G| of 0.75
* on the interstage map, where no pair meets the IMD3 row yet)
xc1_p mainp drvp cap_cmim w='c1_side' l='c1_side'
xc1_n mainn drvn cap_cmim w='c1_side' l='c1_side'
.ends kotix_core
