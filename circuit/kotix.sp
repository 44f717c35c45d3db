* Kotix: two-stage differential PA driver with test mode

.include kotix_passives.sp
.include kotix_wires.sp
.include kotix_driver.sp
.include kotix_main.sp
.include kotix_core.sp
.include kotix_bias.sp
.include kotix_detector.sp
.include kotix_mux.sp

.subckt kotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 drv_off main_off rfin_gnd rfout_gnd

* RF path
xpassives rfin drv_inp drv_inn vb_drv drvp drvn tap_drv mainp mainn vb_main outp outn tap_out rfout vss
+ rfin_gnd rfout_gnd kotix_passives
xcore drv_inp drv_inn drvp drvn mainp mainn outp outn vcasd vcas cgs_p cgs_n vss kotix_core
xwires drv_inp drv_inn drvp drvn mainp mainn outp outn tap_drv tap_out vdd rfin rfout vss kotix_wires

* bias, detector, test mux
xbias iref vdd vss drv_off main_off vb_drv vb_main vcas vcasd cgs_p cgs_n ibdet rep_drv rep_main kotix_bias
xdetector rfout vdd vss ibdet vdet vdref kotix_detector
xmux vdd vddd vss sel0 sel1 sel2 sel3 sel4 sel5 rep_drv rep_main vcas vb_main vdet vdref test kotix_mux

* centre-tap decoupling
* 148 pF at each tap in series with 1.4 ohm of rsil: under 2 ohm from 3.5 to
* 4.7 GHz, and a Q below 2 where it rings with the 1 nH supply feed
xdec_drv1 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv2 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv3 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv4 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv5 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv6 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv7 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv8 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv9 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv10 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv11 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv12 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv13 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv14 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv15 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv16 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv17 tap_drv dec_drv cap_cmim w=74u l=74u
xdec_drv18 tap_drv dec_drv cap_cmim w=74u l=74u
xdamp_drv dec_drv vss vss rsil w=50u l=10u
xdec_out1 tap_out dec_out cap_cmim w=74u l=74u
xdec_out2 tap_out dec_out cap_cmim w=74u l=74u
xdec_out3 tap_out dec_out cap_cmim w=74u l=74u
xdec_out4 tap_out dec_out cap_cmim w=74u l=74u
xdec_out5 tap_out dec_out cap_cmim w=74u l=74u
xdec_out6 tap_out dec_out cap_cmim w=74u l=74u
xdec_out7 tap_out dec_out cap_cmim w=74u l=74u
xdec_out8 tap_out dec_out cap_cmim w=74u l=74u
xdec_out9 tap_out dec_out cap_cmim w=74u l=74u
xdec_out10 tap_out dec_out cap_cmim w=74u l=74u
xdec_out11 tap_out dec_out cap_cmim w=74u l=74u
xdec_out12 tap_out dec_out cap_cmim w=74u l=74u
xdec_out13 tap_out dec_out cap_cmim w=74u l=74u
xdec_out14 tap_out dec_out cap_cmim w=74u l=74u
xdec_out15 tap_out dec_out cap_cmim w=74u l=74u
xdec_out16 tap_out dec_out cap_cmim w=74u l=74u
xdec_out17 tap_out dec_out cap_cmim w=74u l=74u
xdec_out18 tap_out dec_out cap_cmim w=74u l=74u
xdamp_out dec_out vss vss rsil w=50u l=10u

* operating point
.nodeset v(xmux.en0)=0 v(xmux.shift0)={vdd-0.01} v(xmux.enb0)={vdd-0.01} v(xmux.well0)={vdd-0.01}
.nodeset v(xmux.en1)=0 v(xmux.shift1)={vdd-0.01} v(xmux.enb1)={vdd-0.01} v(xmux.well1)={vdd-0.01}
.nodeset v(xmux.en2)=0 v(xmux.shift2)={vdd-0.01} v(xmux.enb2)={vdd-0.01} v(xmux.well2)={vdd-0.01}
.nodeset v(xmux.en3)=0 v(xmux.shift3)={vdd-0.01} v(xmux.enb3)={vdd-0.01} v(xmux.well3)={vdd-0.01}
.nodeset v(xmux.en4)=0 v(xmux.shift4)={vdd-0.01} v(xmux.enb4)={vdd-0.01} v(xmux.well4)={vdd-0.01}
.nodeset v(xmux.en5)=0 v(xmux.shift5)={vdd-0.01} v(xmux.enb5)={vdd-0.01} v(xmux.well5)={vdd-0.01}
.ends kotix
