* kotix_bias: stage biases, replica stacks and detector current, from IREF and a bandgap

.subckt kotix_bias iref vdd vss drv_off main_off vb_drv vb_main vcas vcasd cgs_p cgs_n ibdet rep_drv rep_main

* reference diode and pmos master
xn_ref iref iref vss vss sg13_hv_nmos w=40u l=1u ng=4
xn_pm pbias iref vss vss sg13_hv_nmos w=40u l=1u ng=4
xp_pm pbias pbias vdd vdd sg13_hv_pmos w=50u l=2u ng=5

* branch sources, ratios to the 50 uA master
xp_drv vb_drv pbias vdd vdd sg13_hv_pmos w=250u l=2u ng=25 $ 5x, 250 uA
xp_main vb_main pbias vdd vdd sg13_hv_pmos w=218.75u l=2u ng=22 $ 4.375x, 219 uA, 14 mA a side at tt
xp_det ibdet pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 $ 0.4x, 20 uA, flat over temperature

* driver gate bias
* The replica CS is a cascoded diode under its own CG at vcasd, so its drain sits where the stage's does.
xn_drv_cs drv_mid vb_drv vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ 1/32 of the driver CS, same finger
xn_drv_cg vb_drv vcasd drv_mid vss sg13_hv_nmos w=12.5u l=0.6u ng=1 $ 1/32 of the driver CG

* main gate bias
xn_main_cs main_mid vb_main vss vss sg13_lv_nmos w=10u l=0.13u ng=1 $ 1/64 of the main CS, same finger
xn_main_cg vb_main vcas main_mid vss sg13_hv_nmos w=31.25u l=0.6u ng=4 $ 1/64 of the main CG

* bandgap core
* VBG is VBE + 7.6 dVBE, about 1.235 V, with Ra at its zero-TC value: VBG moves about 2 mV from -40 to
* 105 C. The amplifier's offset comes out 9 times larger at VBG, hence the wide pair.
xq1 vss vss bg_a pnpMPA
xq2_1 vss vss bg_e pnpMPA
xq2_2 vss vss bg_e pnpMPA
xq2_3 vss vss bg_e pnpMPA
xq2_4 vss vss bg_e pnpMPA
xq2_5 vss vss bg_e pnpMPA
xq2_6 vss vss bg_e pnpMPA
xq2_7 vss vss bg_e pnpMPA
xq2_8 vss vss bg_e pnpMPA
xr_ptat bg_b bg_e vss rsil w=0.5u l=400u $ 5.6 kohm, 10 uA a branch at tt
xr_top_a vbg bg_a vss rsil w=0.5u l=3050u $ Ra, 7.6 R1
xr_top_b vbg bg_b vss rsil w=0.5u l=3050u
xp_bgout vbg bg_g vdd vdd sg13_hv_pmos w=150u l=1u ng=15 $ 60 uA at the load's density
xc_vbg vbg vss cap_cmim w=20u l=20u

* VCAS reference
* 0.948 of VBG, 1.171 V. The divider's 40 uA is what keeps VCASD's current two-thirds constant and one
* third PTAT.
xr_div_top vbg vref vss rsil w=0.5u l=115.4u
xr_div_bot vref vss vss rsil w=0.5u l=2112.6u
xc_ref vref vss cap_cmim w=30u l=30u

* bandgap amplifier
xn_bgtail bg_tail iref vss vss sg13_hv_nmos w=8u l=1u ng=1 $ 10 uA
xn_bgin_a bg_g bg_a bg_tail vss sg13_lv_nmos w=80u l=8u ng=8 $ 640 um2 a side, with the mirror's 200 um2 VCAS spreads 4 mV rms
xn_bgin_b bg_m bg_b bg_tail vss sg13_lv_nmos w=80u l=8u ng=8
xp_bgm bg_m bg_m vdd vdd sg13_hv_pmos w=50u l=4u ng=4
xp_bgo bg_g bg_m vdd vdd sg13_hv_pmos w=50u l=4u ng=4
* Cc to vdd keeps the output pmos gate on the supply, so a supply step does not reach VBG. The rsil
* puts a zero near the crossover. The wide pair and mirror brought poles close to it, so Cc is doubled.
xc_bg bg_cz vdd cap_cmim w=51u l=51u $ 3.8 pF
xr_bgz bg_g bg_cz vss rsil w=0.5u l=1071u $ 15 kohm

* start-up
* The power-up kick pulls bg_g down while VDD rises and lets go once VBG is up; in DC pon sits at vss.
* With VDD already up, a 40 nA bleed alone left the zero state standing at ff_cold, so a detector fed
* from a pbias leg, which needs no bandgap, also pulls bg_g down whenever VBG is below an nmos threshold.
xn_bgstart bg_g iref vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xc_pon vdd pon cap_cmim w=36u l=36u $ 1.9 pF, 7 uA from a 0.5 us ramp
xn_ponsink pon iref vss vss sg13_hv_nmos w=0.8u l=1u ng=1 $ 1 uA
xn_ponrel pon vbg vss vss sg13_hv_nmos w=4u l=1u ng=1
xn_kick bg_g pon vss vss sg13_hv_nmos w=4u l=1u ng=1
xp_stsrc bg_low pbias vdd vdd sg13_hv_pmos w=1u l=2u ng=1 $ 1 uA
xn_stsense bg_low vbg vss vss sg13_hv_nmos w=4u l=1u ng=1 $ sinks far more than 1 uA once VBG is up, so bg_low sits near 0
xn_stkick bg_g bg_low vss vss sg13_hv_nmos w=4u l=1u ng=1 $ as xn_kick

* vcas source
xp_vcas vcas pbias vdd vdd sg13_hv_pmos w=120u l=2u ng=12 $ 2.4x, 120 uA, half the clamp's tail

* vcas clamp
* A pair at twice the source's current, its vcas side diode-connected. It balances with VCAS equal to VREF,
* and both tails come from pbias legs of one length, so the balance holds within 2 mV from 1.65 to 1.95 V.
* Cascodes at vcasd give both sides the same drain voltage.
xp_clsrc cl_bias pbias vdd vdd sg13_hv_pmos w=60u l=2u ng=6 $ 1.2x, 60 uA
xn_cldio cl_bias cl_bias vss vss sg13_hv_nmos w=120u l=4u ng=12
xn_cltail cl_tail cl_bias vss vss sg13_hv_nmos w=480u l=4u ng=48 $ 240 uA
xn_clref cl_da vref cl_tail vss sg13_hv_nmos w=600u l=2u ng=60
xn_clvcas cl_db vcas cl_tail vss sg13_hv_nmos w=600u l=2u ng=60
xn_clcasa vdd vcasd cl_da vss sg13_hv_nmos w=120u l=1u ng=12
xn_clcasb vcas vcasd cl_db vss sg13_hv_nmos w=120u l=1u ng=12

* main headroom trim
* The main CS rests in triode at the slow corners, where its VGS is high and the cascode's VGS leaves it
* too little drain voltage. The amplifier compares the replica CS's drain with a target near its VDSAT
* and, below it, sinks part of the main diode's current, so the stage's rest current only ever falls
* from 14 mA. The target is a bandgap current in rsil: 0.185 V at 27 C, rising 0.2 mV/K with the third
* of that current that is PTAT, as the CS's VDSAT does. The sink is limited to 60 uA (3.8 mA a side),
* and the output's 0.2 pF sets the loop's dominant pole.
xp_hdsrc head_ref bg_g vdd vdd sg13_hv_pmos w=50u l=1u ng=5 $ 20 uA from the bandgap, wide for matching
xr_head head_ref vss vss rsil w=0.5u l=650u $ 9.1 kohm
xp_hdtail hd_tail pbias vdd vdd sg13_hv_pmos w=10u l=2u ng=1 $ 0.2x, 10 uA
xp_hdmid hd_out main_mid hd_tail vdd sg13_hv_pmos w=100u l=2u ng=10 $ weak inversion at 5 uA, 200 um2 for a small offset
xp_hdref hd_m head_ref hd_tail vdd sg13_hv_pmos w=100u l=2u ng=10 $ as xp_hdmid
xn_hdm hd_m hd_m vss vss sg13_hv_nmos w=10u l=2u ng=1 $ long for the amplifier's gain
xn_hdo hd_out hd_m vss vss sg13_hv_nmos w=10u l=2u ng=1 $ as xn_hdm
xc_hd hd_out vss cap_cmim w=12u l=12u $ 0.2 pF; 2 pF left VB_MAIN 1.4 us to settle at ss_cold
xn_hdsink vb_main hd_out hd_lim vss sg13_hv_nmos w=10u l=1u ng=1 $ reaches the 60 uA limit with its gate at 1.4 V
xn_hdlim hd_lim cl_bias vss vss sg13_hv_nmos w=120u l=4u ng=12 $ 60 uA at most, as the clamp's diode

* driver cascode bias
* VCASD is the driver CG's VGS at its own density plus a bandgap current in 7.8 kohm of rsil.
* The source runs in weak inversion to need as little headroom as possible. At 1.65 V and 105 C it still
* sits below its saturation voltage, since the driver CS needs VCASD near 1.56 V there.
xp_casd_ref casd_n bg_g vdd vdd sg13_hv_pmos w=12.5u l=1u ng=1 $ 5 uA from the bandgap
xn_casd_dio casd_n casd_n vss vss sg13_hv_nmos w=5u l=2u ng=1
xn_casd_mir casd_p casd_n vss vss sg13_hv_nmos w=50u l=2u ng=5 $ 10x, 50 uA
xp_casd_dio casd_p casd_p vdd vdd sg13_hv_pmos w=500u l=1u ng=50 $ 0.1 uA/um
xp_casd vcasd casd_p vdd vdd sg13_hv_pmos w=500u l=1u ng=50
xn_casd_cg vcasd vcasd casd_bot vss sg13_hv_nmos w=2.5u l=0.6u ng=1 $ driver CG density at 50 uA
xr_casd casd_bot vss vss rsil w=0.5u l=560u $ 7.8 kohm

* replica stacks for the test pin
* They sit on the stages' own gate and cascode nets, so a stage's gate bias cut off or its cascode
* gate lost shows at the pin as well as in IDD. The main replica's cascode is split between the two
* sides' gate nets. A single narrow finger carries about 12 % less per micron than the stages'
* fingers, so the replica CS widths are set from simulation over the four corners rather than by
* the bare ratio.
xn_rdrv_cs rdrv_mid vb_drv vss vss sg13_lv_nmos w=6.05u l=0.13u ng=1 $ 1/25 of a driver CS side is 6.4u; one 6u finger runs denser than the stage's 5u fingers
xn_rdrv_cg rep_drv vcasd rdrv_mid vss sg13_hv_nmos w=16u l=0.6u ng=2 $ 1/25 of a driver CG side
xn_rmain_cs rmain_mid vb_main vss vss sg13_lv_nmos w=7.2u l=0.13u ng=1 $ 1/100 of a main CS side, see above
xn_rmain_cg_p rep_main cgs_p rmain_mid vss sg13_hv_nmos w=10u l=0.6u ng=1 $ 1/100 of a main CG side, in two halves
xn_rmain_cg_n rep_main cgs_n rmain_mid vss sg13_hv_nmos w=10u l=0.6u ng=1

* stage gate bias off for the test mode
* Level shifters as in the mux: a weak pull-up holds each switch in its normal state whenever the
* line is low or VDDD is missing, so the stages stay biased from VDD alone.
xn_doff_keep drv_off vdd vss vss sg13_hv_nmos w=1u l=10u ng=1
xp_doff_pull doff_shift vss vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xn_doff_down doff_shift drv_off vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xp_doff_on doff_on doff_shift vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xn_doff_on doff_on doff_shift vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xn_doff vb_drv doff_on vss vss sg13_hv_nmos w=20u l=0.6u ng=2 $ takes the 250 uA of the driver's diode with VB_DRV under 0.1 V

xn_moff_keep main_off vdd vss vss sg13_hv_nmos w=1u l=10u ng=1
xp_moff_pull moff_shift vss vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xn_moff_down moff_shift main_off vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xp_moff_on moff_on moff_shift vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xn_moff_on moff_on moff_shift vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xn_moff vb_main moff_on vss vss sg13_hv_nmos w=20u l=0.6u ng=2 $ takes the 219 uA of the main diode with VB_MAIN under 0.1 V

* decoupling
xc_drv vb_drv vss cap_cmim w=50u l=50u
xc_main vb_main vss cap_cmim w=50u l=50u
* 33 pF holds VCAS under 50 ohm from 0.1 GHz up
xc_cas1 vcas vss cap_cmim w=74u l=74u
xc_cas2 vcas vss cap_cmim w=74u l=74u
xc_cas3 vcas vss cap_cmim w=74u l=74u
xc_cas4 vcas vss cap_cmim w=74u l=74u
xc_casd1 vcasd vss cap_cmim w=74u l=74u
xc_casd2 vcasd vss cap_cmim w=74u l=74u

* operating point
.nodeset v(iref)=0.8 v(vbg)=1.235 v(vcas)=1.17 v(vcasd)=1.5 v(vb_main)=0.64 v(vb_drv)=0.72
.nodeset v(ibdet)=0.46 v(cl_bias)=0.8 v(hd_out)=0
.nodeset v(bg_g)={vdd-0.78} v(bg_low)=0
.nodeset v(doff_shift)={vdd-0.01} v(doff_on)=0
.nodeset v(moff_shift)={vdd-0.01} v(moff_on)=0

.ends kotix_bias
