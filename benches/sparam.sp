* Kotix S-parameters, 0.1 to 10 GHz, and common-mode impedance of the supply and bias nodes

.include ../circuit/kotix.sp

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd_feed 0.2
lvdd vdd_feed vdd 1n
vvddd vddd_src 0 {vddd}
rvddd vddd_src vddd 1
iiref vdd iref 50u

* VSS through four bond wires
lvss1 vss vss_1 0.8n
rvss1 vss_1 0 0.1
lvss2 vss vss_2 0.8n
rvss2 vss_2 0 0.1
lvss3 vss vss_3 0.8n
rvss3 vss_3 0 0.1
lvss4 vss vss_4 0.8n
rvss4 vss_4 0 0.1

vsel sel_src 0 0
rsel0 sel_src sel0 1k
rsel1 sel_src sel1 1k
rsel2 sel_src sel2 1k
rsel3 sel_src sel3 1k
rsel4 sel_src sel4 1k
rsel5 sel_src sel5 1k
rdrv_off sel_src drv_off 1k
rmain_off sel_src main_off 1k
ctest test 0 2p

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* 1 A probes for the impedance of each node to the on-chip VSS; off during the S-parameter run
iprobe_vdd vss vdd dc 0 ac 0
iprobe_vbmain vss xkotix.vb_main dc 0 ac 0
iprobe_vcas vss xkotix.vcas dc 0 ac 0

xkotix rfin rfout vdd vddd vss iref test sel0 sel1 sel2 sel3 sel4 sel5 drv_off main_off 0 0 kotix

.control
sp dec 40 0.1g 10g
wrdata sparam.txt s_1_1 s_1_2 s_2_1 s_2_2

* Only now: under a save list the sp analysis keeps no S-parameters.
save v(vdd) v(vss) v(xkotix.vb_main) v(xkotix.vcas)
alter vport1 ac=0
alter iprobe_vdd ac=1
ac dec 40 0.1g 10g
let z_vdd = v(vdd) - v(vss)
wrdata z_vdd.txt z_vdd
alter iprobe_vdd ac=0
alter iprobe_vbmain ac=1
ac dec 40 0.1g 10g
let z_vbmain = v(xkotix.vb_main) - v(vss)
wrdata z_vbmain.txt z_vbmain
alter iprobe_vbmain ac=0
alter iprobe_vcas ac=1
ac dec 40 0.1g 10g
let z_vcas = v(xkotix.vcas) - v(vss)
wrdata z_vcas.txt z_vcas
.endc
.end
