* kotix_bias: stage biases, replica stacks and detector current, all from IREF

.subckt kotix_bias iref vdd vss vb_drv vb_main vcas vcasd ibdet rep_drv rep_main

* reference diode and pmos master
xn_ref iref iref vss vss sg13_hv_nmos w=40u l=1u ng=4
xn_pm pbias iref vss vss sg13_hv_nmos w=40u l=1u ng=4
xp_pm pbias pbias vdd vdd sg13_hv_pmos w=50u l=2u ng=5

* branch sources, ratios to the 50 uA master
xp_drv vb_drv pbias vdd vdd sg13_hv_pmos w=250u l=2u ng=25 $ 5x, 250 uA
xp_main vb_main pbias vdd vdd sg13_hv_pmos w=218.75u l=2u ng=22 $ 4.375x, 219 uA
xp_cas vcas pbias vdd vdd sg13_hv_pmos w=240u l=2u ng=24 $ 4.8x, 240 uA
xp_casd vcasd pbias vdd vdd sg13_hv_pmos w=200u l=2u ng=20 $ 4x, 200 uA, runs in triode at 1.65 V
xp_det ndet pbias vdd vdd sg13_hv_pmos w=94u l=2u ng=10 $ 1.88x, 94 uA

* driver gate bias
* The replica CS is a cascoded diode under its own CG at vcasd, so its drain sits where the stage's does.
xn_drv_cs drv_mid vb_drv vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ 1/32 of the driver CS, same finger
xn_drv_cg vb_drv vcasd drv_mid vss sg13_hv_nmos w=12.5u l=0.6u ng=1 $ 1/32 of the driver CG

* driver cascode bias
xn_casd_cg vcasd vcasd casd_mid vss sg13_hv_nmos w=10u l=0.6u ng=1 $ driver CG density at 200 uA
xn_casd_bot casd_mid casd_mid vss vss sg13_lv_nmos w=20u l=0.13u ng=2 $ about 0.45 V, the driver CS's drain

* main gate bias
xn_main_cs main_mid vb_main vss vss sg13_lv_nmos w=10u l=0.13u ng=1 $ 1/64 of the main CS, same finger
xn_main_cg vb_main vcas main_mid vss sg13_hv_nmos w=31.25u l=0.6u ng=4 $ 1/64 of the main CG

* main cascode bias
* VCAS is the main CG's VGS times (1 + top/bottom), which leaves the CS drain at 0.16 to 0.2 V at every corner.
xn_cas vcas cas_gate vss vss sg13_hv_nmos w=20u l=0.6u ng=2 $ main CG finger and density
xr_cas_top vcas cas_gate vss rsil w=0.5u l=180u
xr_cas_bot cas_gate vss vss rsil w=0.5u l=690u

* vcas clamp at 5/7 of VDD
* We compare against the supply because nothing else on chip is known to a few millivolts. At 1.65 V the
* clamp sits at 1.174 V, where the main CS at ss_cold keeps about 0.17 V; at tt and ff it stays open.
* Seven long segments of one width hold the ratio at every corner and temperature; the top two are 1.3 %
* longer to take up the amplifier's offset.
xr_lad1 lad1 vss vss rsil w=0.5u l=842u
xr_lad2 lad2 lad1 vss rsil w=0.5u l=842u
xr_lad3 lad3 lad2 vss rsil w=0.5u l=842u
xr_lad4 lad4 lad3 vss rsil w=0.5u l=842u
xr_lad5 cl_ref lad4 vss rsil w=0.5u l=842u
xr_lad6 lad6 cl_ref vss rsil w=0.5u l=853u
xr_lad7 vdd lad6 vss rsil w=0.5u l=853u

* clamp amplifier
xn_tail cl_tail iref vss vss sg13_hv_nmos w=8u l=1u ng=1 $ 1/5 of the reference, 10 uA
xn_cl_ref cl_out cl_ref cl_tail vss sg13_hv_nmos w=20u l=1u ng=2
xn_cl_cas cl_mir vcas cl_tail vss sg13_hv_nmos w=20u l=1u ng=2
xp_cl_mir cl_mir cl_mir vdd vdd sg13_hv_pmos w=25u l=2u ng=3
xp_cl_out cl_out cl_mir vdd vdd sg13_hv_pmos w=25u l=2u ng=3
xn_clamp vcas cl_out vss vss sg13_hv_nmos w=10u l=0.6u ng=1
xc_cl cl_out vss cap_cmim w=40u l=40u

* detector current
* The rsil takes a share of the 94 uA that falls with temperature, so the diode's share, mirrored out, rises
* by about 0.3 %/K.
xn_det ndet ndet vss vss sg13_hv_nmos w=10u l=1u ng=1
xr_det ndet vss vss rsil w=0.5u l=1400u
xn_det_out pdet ndet vss vss sg13_hv_nmos w=4.4u l=1u ng=1 $ 0.44 of the diode, 20 uA at 27 C
xp_det_dio pdet pdet vdd vdd sg13_hv_pmos w=25u l=2u ng=3
xp_det_out ibdet pdet vdd vdd sg13_hv_pmos w=25u l=2u ng=3

* replica stacks for the test pin
* A single narrow finger carries about 12 % less per micron than the stages' fingers, so the replica CS
* widths are set from simulation over the four corners rather than by the bare ratio.
xn_rdrv_cs rdrv_mid vb_drv vss vss sg13_lv_nmos w=6.05u l=0.13u ng=1 $ 1/25 of a driver CS side is 6.4u; one 6u finger runs denser than the stage's 5u fingers
xn_rdrv_cg rep_drv vcasd rdrv_mid vss sg13_hv_nmos w=16u l=0.6u ng=2 $ 1/25 of a driver CG side
xn_rmain_cs rmain_mid vb_main vss vss sg13_lv_nmos w=7.2u l=0.13u ng=1 $ 1/100 of a main CS side, see above
xn_rmain_cg rep_main vcas rmain_mid vss sg13_hv_nmos w=20u l=0.6u ng=2 $ 1/100 of a main CG side

* decoupling
xc_drv vb_drv vss cap_cmim w=50u l=50u
xc_main vb_main vss cap_cmim w=50u l=50u
xc_cas vcas vss cap_cmim w=50u l=50u
xc_casd vcasd vss cap_cmim w=50u l=50u

.ends kotix_bias
