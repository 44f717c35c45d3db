* Kotix driver: differential cascode with RC shunt feedback

.subckt kotix_driver inp inn outp outn vcasd vss

* common source, class A at 8 mA a side
xcs_p mid_p inp vss vss sg13_lv_nmos w=160u l=0.13u ng=32 $ 50 uA/um: moderate inversion; 8 mA buys 1.5 dB at ss_hot
xcs_n mid_n inn vss vss sg13_lv_nmos w=160u l=0.13u ng=32

* cascode on its own bias
* 400 um keeps the CS out of triode at ss_hot with VCASD below 1.65 V; L = 0.6 um
* since the drain swings more than 1.65 V above its source at P1dB. Four devices a
* side keep the hv model's 35 ohm a gate off the cascode's AC ground.
xcg_p1 outp vcasd mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p2 outp vcasd mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p3 outp vcasd mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p4 outp vcasd mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n1 outn vcasd mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n2 outn vcasd mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n3 outn vcasd mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n4 outn vcasd mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10

* shunt feedback, drain to gate
* sets the input match with the balun and damps the loop
xrf_p outp fb_p vss rsil w=2u l=285.7u $ 1 kohm: 0.8 dB more gain at ss_hot than 690 ohm, S11 still below -6 dB
xrf_n outn fb_n vss rsil w=2u l=285.7u
* 1.7 pF blocks the drain's DC
xcf_p fb_p inp cap_cmim w=33.8u l=33.8u
xcf_n fb_n inn cap_cmim w=33.8u l=33.8u
.ends kotix_driver
