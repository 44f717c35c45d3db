* Kotix core: driver, main stage and the interstage series capacitors

.param c1_side = 22u

.subckt kotix_core inp inn drvp drvn mainp mainn outp outn vcasd vcas vss
xdriver inp inn drvp drvn vcasd vss kotix_driver
xmain mainp mainn outp outn vcas vss kotix_main

* interstage C1
* 0.73 pF holds gain at both band edges with fast or slow capacitors at ss_hot,
* far from the conjugate point
xc1_p mainp drvp cap_cmim w='c1_side' l='c1_side'
xc1_n mainn drvn cap_cmim w='c1_side' l='c1_side'
.ends kotix_core
