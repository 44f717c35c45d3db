* Kotix main stage: class-AB cascode whose cascode gate follows its own CS gate

.subckt kotix_main inp inn outp outn vcas cgs_p cgs_n vss

* common source, 14 mA a side at rest
xcs_p mid_p inp vss vss sg13_lv_nmos w=640u l=0.13u ng=64 $ 0.2 V of VDSAT at rest; the cascode limits the peak first
xcs_n mid_n inn vss vss sg13_lv_nmos w=640u l=0.13u ng=64

* cascode, 2 mm a side at L = 0.6 um
* Thick oxide rated to 3.3 V carries the drain swing. The kit's hv model puts a fixed
* 35 ohm in series with the gate of every instance whatever its finger count, so one
* 200-finger device has a gate far from an AC ground and costs 3 to 4 dB of gain.
* Each side is twenty devices of ten 10 um fingers; the layout draws four rows of
* 50 fingers a side. Wider fingers raise the model's gate resistance (PSP's RSHG
* term grows with the finger width): at 50 um, P1dB fell by 3 dB at tt.
xcg_p01 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p02 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p03 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p04 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p05 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p06 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p07 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p08 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p09 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p10 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p11 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p12 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p13 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p14 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p15 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p16 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p17 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p18 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p19 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_p20 outp cgg_p mid_p vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n01 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n02 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n03 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n04 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n05 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n06 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n07 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n08 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n09 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n10 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n11 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n12 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n13 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n14 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n15 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n16 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n17 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n18 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n19 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10
xcg_n20 outn cgg_n mid_n vss sg13_hv_nmos w=100u l=0.6u ng=10

* cascode gate drive
* DC at VCAS through the rsil, RF tied to its own CS gate through 20 pF, so at each
* current peak the cascode's gate rises with the CS gate instead of its source falling.
xrg_p vcas cgg_p vss rsil w=0.5u l=357u $ 5 kohm, 100 ns with the tie
xrg_n vcas cgg_n vss rsil w=0.5u l=357u
* taps for the test-pin replica, whose gates carry no DC; the rsil keeps the RF off the bias wiring
xrs_p cgg_p cgs_p vss rsil w=0.5u l=357u
xrs_n cgg_n cgs_n vss rsil w=0.5u l=357u
* 20 pF a side: 1.3 dB more P1dB at tt than 10 pF, whose gate followed at about 0.6.
* Four 5 pF units, since the kit allows at most 5625 um2 of MIM a device. The
* top plates are on the CS gate, so the bottom plate's substrate capacitance
* (about 0.5 %) loads the cascode gate, which the rsil holds, and not the RF input.
xtie_p1 inp cgg_p cap_cmim w=57.7u l=57.7u
xtie_p2 inp cgg_p cap_cmim w=57.7u l=57.7u
xtie_p3 inp cgg_p cap_cmim w=57.7u l=57.7u
xtie_p4 inp cgg_p cap_cmim w=57.7u l=57.7u
xtie_n1 inn cgg_n cap_cmim w=57.7u l=57.7u
xtie_n2 inn cgg_n cap_cmim w=57.7u l=57.7u
xtie_n3 inn cgg_n cap_cmim w=57.7u l=57.7u
xtie_n4 inn cgg_n cap_cmim w=57.7u l=57.7u

* neutralization
* The tie puts the cascode's drain-gate capacitance across the whole stage; 0.45 pF
* from each drain to the opposite gate cancels most of it. 1 pF over-neutralizes (K < 0).
xneut_p outp cgg_n cap_cmim w=17.3u l=17.3u
xneut_n outn cgg_p cap_cmim w=17.3u l=17.3u
.ends kotix_main
