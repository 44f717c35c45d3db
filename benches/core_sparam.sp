* Kotix core alone: S-parameters, 0.1 to 10 GHz, with its lumped passives and bench bias

.include ../circuit/kotix_passives.sp
.include ../circuit/kotix_wires.sp

* supply: 1 nH and 0.2 ohm to the pad, 148 pF with 1.4 ohm at each centre tap as on the die
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_feed 0.2
lvdd vdd_feed vdd 1n
cdec_drv tap_drv dec_drv 148p
rdec_drv dec_drv vss 1.4
cdec_out tap_out dec_out 148p
rdec_out dec_out vss 1.4

* VSS through four bond wires
lvss1 vss vss_1 0.8n
rvss1 vss_1 0 0.1
lvss2 vss vss_2 0.8n
rvss2 vss_2 0 0.1
lvss3 vss vss_3 0.8n
rvss3 vss_3 0 0.1
lvss4 vss vss_4 0.8n
rvss4 vss_4 0 0.1

* Bias from bench sources through real impedances. Each gate bias is a bench current
* into a diode-connected kit device scaled from its stage's CS, so that it follows
* the corner as a mirror would: 1:16 of the driver CS at 8 mA a side, 1:64 of the
* main CS at 14 mA a side. The cascode gates get fixed voltages near the bias
* block's: VCAS 1.17 V (clamped to 1.16-1.18 V on the die), VCASD 1.52 V.
idrv vdd vbd_diode 500u
xdrv_diode vbd_diode vbd_diode vss vss sg13_lv_nmos w=10u l=0.13u ng=1
rvb_drv vbd_diode vb_drv 5k
cvb_drv vb_drv vss 20p
imain vdd vbm_diode 219u
xmain_diode vbm_diode vbm_diode vss vss sg13_lv_nmos w=10u l=0.13u ng=1
rvb_main vbm_diode vb_main 5k
cvb_main vb_main vss 20p
vvcas vcas_src 0 1.17
rvcas vcas_src vcas 5k
cvcas vcas vss 10p
vvcasd vcasd_src 0 1.52
rvcasd vcasd_src vcasd 1k
cvcasd vcasd vss 10p
* the replica taps carry no DC on the die: a bench load of 1 pF each
ccgs_p cgs_p vss 1p
ccgs_n cgs_n vss 1p

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xpassives rfin drv_inp drv_inn vb_drv drvp drvn tap_drv mainp mainn vb_main outp outn tap_out rfout vss
+ 0 0 kotix_passives
xcore drv_inp drv_inn drvp drvn mainp mainn outp outn vcasd vcas cgs_p cgs_n vss kotix_core
xwires drv_inp drv_inn drvp drvn mainp mainn outp outn tap_drv tap_out vdd rfin rfout vss kotix_wires

.nodeset v(vbd_diode)=0.7 v(vbm_diode)=0.6 v(vb_drv)=0.7 v(vb_main)=0.6

.control
sp dec 40 0.1g 10g
wrdata sparam.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
