* Test input written for the reduction's unit test: a Magic-style flat netlist
* with four fingers of one device (two drawn each way round), one finger with
* other junction areas, a finger on another gate net and the wiring capacitance.
.subckt cell d g g2 s vss
X0 d g s vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.6u pre_layout=0
X3 s g d vss sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X4 d g s vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X5 d g2 s vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.6u pre_layout=0
X6 d s vss rsil l=10u w=0.5u
C0 d vss 12.5f
C1 g
+ s 3.25f
.ends cell
