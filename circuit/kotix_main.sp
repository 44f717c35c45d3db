* Kotix main stage: class-AB cascode with a gate-driven cascode

.subckt kotix_main inp inn outp outn vcas vss

* common source, 14 mA a side at rest, about 70 mA at the peak
xcs_p mid_p inp vss vss sg13_lv_nmos w=640u l=0.13u ng=64 $ sized for a 0.15 V knee at 70 mA; the cascode limits the peak first
xcs_n mid_n inn vss vss sg13_lv_nmos w=640u l=0.13u ng=64

* cascode
* 2 mm at L = 0.6 um: thick oxide rated to 3.3 V, and enough width to carry the
* rest current with its gate below 1.2 V at ss_cold
xcg_p outp cgg_p mid_p vss sg13_hv_nmos w=2000u l=0.6u ng=200
xcg_n outn cgg_n mid_n vss sg13_hv_nmos w=2000u l=0.6u ng=200

* cascode gate drive
* The cascode gate follows its own CS gate through Cup against Cdown, so it
* rises with each current peak while its DC stays at VCAS. The rsil feed is
* slow enough not to load the divider at RF.
xrg_p vcas cgg_p vss rsil w=0.5u l=357u $ 5 kohm
xrg_n vcas cgg_n vss rsil w=0.5u l=357u
* 2 pF against 6 pF and the cascode's own gate: about a fifth of the CS gate's
* swing, which trades small-signal gain for headroom at the peak
xcup_p cgg_p inp cap_cmim w=36.5u l=36.5u $ 2 pF
xcup_n cgg_n inn cap_cmim w=36.5u l=36.5u
xcdn_p cgg_p vss cap_cmim w=63.2u l=63.2u $ 6 pF
xcdn_n cgg_n vss cap_cmim w=63.2u l=63.2u
.ends kotix_main
