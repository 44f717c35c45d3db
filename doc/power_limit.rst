The power limit
===============

Each side of the main stage stacks a 640 µm sg13_lv CS (64 fingers, L =
0.13 µm) under a 2 mm sg13_hv CG (200 fingers, L = 0.6 µm). The CG gate sits
at VCAS = 1.18 V (the most the bias clamp allows) through 5 kΩ of rsil, and
follows its own CS gate at RF through 2 pF against 6 pF. The CS gate bias
sets 18 mA a side at rest, and the drains drive the 1:1 transformer into
50 Ω. To put 14 dBm (25 mW) at RFOUT through the transformer's 1.8 dB at
1.95 GHz, the drains must deliver about 38 mW, which in class AB takes a
current peak near 70 mA a side. We ask the stack for 1.2 times that, 84 mA.

As designed, the stage compresses by 1 dB at about −4 dBm. The cascode is the
reason. A thick-oxide device at L = 0.6 µm under a gate below 1.2 V is both
weak and slow, so it cannot carry the peak unless its gate is driven, and in
the kit's model driving that gate costs about as much power as the stage
delivers. The sections below show this with figures from runs at the four
sign-off corners.

How the figures were made
-------------------------

``make power`` runs ``scripts/power_limit.py``. It builds small decks from the
kit's devices and the passives in circuit/kotix_passives.sp, and runs plain
ngspice with one thread, two runs at once, each in its own folder under
``build/power/CORNER/RUN``. A line is printed as each run starts and ends.
At the end every figure is printed as ``name = value`` for each corner,
followed by a table that is also written to ``results/power_limit.md``.

These are analysis benches, not sign-off benches. The drive, the CS gate
bias, VCAS, VCASD and the driver's gate bias come from ideal sources, the
supply is ideal at the transformer's centre tap, and there is no package
model, no wire load and no mismatch. Every device is the schematic's. The
runs are:

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
   * - ``cascode``
     - One side at DC: the CS alone at 18 mA (its VDSAT from the operating
       point), the CG alone at VG = 1.18 V and VD = 1.8 V, the stack swept
       in CS gate, drain and CG gate. The CG's current gain is an .ac run
       with a current injected at its source, the CS at its 18 mA bias on
       the same node and the node held at the CS's VDSAT through 1 H. The
       CG's gate impedance is read at 1.95 GHz.
   * - ``transformer``
     - .ac of the transformer with its tuning capacitors, driven between
       the drains and loaded by 50 Ω.
   * - ``stage_CASE``
     - Both sides of the main stage into the transformer and 50 Ω, with L2
       from the passives feeding the CS gate bias. An ideal differential
       source drives the CS gates at 1.95 GHz through 5 Ω a side. Its
       amplitude is held at 0.01 V peak for 30 ns so that the networks
       settle, then rises to 1.2 V, linear in dB, over 300 ns.
   * - ``cw_CASE``
     - The same stage held at 0.01 V until 120 ns and at the ramp's P1dB
       level until 300 ns, which checks the ramp's P1dB (not run on the
       ten-device cases).
   * - ``driver_ac_LOAD``, ``driver_LOAD_L1``
     - The driver alone (CS 160 µm at 8 mA a side, CG 400 µm under
       VCASD = 1.47 V, its 690 Ω and 1.7 pF feedback) from a 50 Ω source
       through the balun, into 0.75 pF of C1 a side, L2 and a series R and C
       that have the main gates' impedance measured in the stage run, where
       it gives 14 dBm or, if it never does, at its P1dB. L1 is
       12.2 nH or the value that resonates the driver's drain, found from
       the .ac run. The available power ramps from −30 to +15 dBm.

Since a 5 Ω source makes the available power meaningless, the stage's P1dB
is read against the source amplitude. The drive power is the real part of
v·conj(i)/2 at the stage's input port (into L2 and both gate networks), with
the power of the CG gate's own source added where it has one. The runs use
gear integration at reltol 1e-5 with 5 ps steps. In a one-off check outside
``make power``, on an earlier script with the same divider bench at tt, the
design's P1dB moved by less than 0.01 dB between this setting, trap at the
same tolerance and gear at 1e-4 with 10 ps. The stepped CW runs read 1.01 to
1.09 dB of compression at the ramp's P1dB.

The main stage was run in these forms:

.. list-table::
   :header-rows: 1

   * - Case
     - CG gate at RF
   * - ``divider``
     - 2 pF against 6 pF from its own CS gate (the design)
   * - ``tie``
     - tied 1:1 to its own CS gate, its DC still at VCAS
   * - ``k0.5``, ``k1``, ``k1.7``
     - its own ideal source at 0.5, 1 or 1.7 times the CS gate's swing, in
       phase, DC at VCAS
   * - ``k1.7_ab``
     - as ``k1.7``, with the CS gate bias set for 5 mA a side at rest
   * - ``divider_x10``, ``tie_x10``, ``k1.7_x10``
     - as above, with the CG drawn as ten devices of 200 µm (20 fingers)

All figures below are from ``make power`` on 2026-12-22 at 00:35 UTC, on
commit cf5009da8763. Its 108 runs took 1377 s of CPU and 785 s of wall time
with two at once. A value of "none" means that the run never reached that
level.

The cascode at DC
-----------------

With the CS at 18 mA its VDSAT is 0.19 to 0.23 V. At that source voltage,
with the gate at 1.18 V and the drain at 1.8 V, the CG passes 5.4 to
13.4 µA/µm, so the 2 mm device carries only 11 mA at ss_hot and 17 mA at tt.
Even the rest current therefore pulls the CS drain below VDSAT at the slow
corners (0.145 V at ss_cold). With the CS drain held at 0.1 V or more, one
side carries 26 mA at ss and 36 mA at tt, and with the CS gate at its 1.65 V
rating and the drain at 1.8 V it carries 38 to 71 mA. No corner reaches the
84 mA with the cascode gate at VCAS. To carry it with its source at 0.1 V and
its drain at 0.5 V, the CG gate must rise 0.30 V above VCAS at tt and 0.48 V
at ss_hot. With a gate 0.5 V above VCAS the knee falls to 0.17 to 0.41 V.

====================================  =====  =======  ======  =======
Figure                                tt     ss_cold  ss_hot  ff_cold
====================================  =====  =======  ======  =======
CS VDSAT at 18 mA (V)                 0.212  0.193    0.226   0.201
CS drain at rest, 18 mA (V)           0.201  0.145    0.157   0.249
CG density, VS at VDSAT (uA/um)       8.26   5.75     5.42    13.39
same at L = 0.45 um (uA/um)           14.80  9.89     8.44    26.34
CG density, VS at 0.2 V (uA/um)       9.09   5.34     6.69    13.47
peak, CS drain at 0.1 V or more (mA)  36.3   26.5     26.2    53.0
stack, CS gate 1.65 V, VD 1.8 V (mA)  51.5   43.7     37.8    71.0
knee for 84 mA, CG gate at VCAS (V)   none   none     none    none
knee, CG gate 0.3 V above VCAS (V)    0.37   0.33     none    0.22
knee, CG gate 0.5 V above VCAS (V)    0.25   0.21     0.41    0.17
knee, CG gate 1.0 V above VCAS (V)    0.18   0.15     0.25    0.13
CG gate rise for 84 mA (V)            0.30   0.31     0.48    0.16
====================================  =====  =======  ======  =======

The cascode at 1.95 GHz
-----------------------

The CG's intrinsic fT from the operating point is 2.9 to 6.0 GHz. Driven at
its source with the CS's drain on the same node, it passes 0.81 to 0.91 of
the current at low frequency (the CS's output conductance at VDSAT takes the
rest), 0.61 to 0.80 at 1.95 GHz, and its current gain is 3 dB down at 2.2 to
3.4 GHz.

Much of this slowness is the kit's gate resistance. The PSP card of
sg13_hv_nmos sets a gate resistance offset (RGO) of 35 Ω, which the model
applies once per instance, whatever the finger count. Our CG, one instance
of 200 fingers, therefore has 35 Ω in series with a gate whose reactance is
about −20 Ω at 1.95 GHz, so its gate is far from an AC ground. Drawn as ten
devices of 200 µm, the same CG shows 3.9 Ω at its gate, and its current gain
falls 3 dB only at 5.1 to 8.8 GHz. The circuit files use one instance, and
the model cannot tell us whether the silicon behaves like one instance or
like ten. Note also that an extracted netlist, where each finger can be a
device, will sit at the other extreme.

Because the CG passes only part of the CS's current at 1.95 GHz, its source
swings with the output. At the design's P1dB the CS drain swings 0.67 to 0.80
of a drain's swing around 0.16 to 0.26 V, so the CS leaves saturation on
every cycle. The divider gives the CG gate only 0.23 to 0.44 of the CS gate's
swing there.

===================================  =====  =======  ======  =======
Figure                               tt     ss_cold  ss_hot  ff_cold
===================================  =====  =======  ======  =======
CG intrinsic fT, op (GHz)            4.18   3.83     2.94    5.99
CG current gain, 10 MHz              0.862  0.846    0.812   0.905
CG current gain, 1.95 GHz            0.713  0.684    0.609   0.803
CG current gain -3 dB (GHz)          2.69   2.53     2.16    3.41
same, ten devices (GHz)              6.69   6.21     5.13    8.79
CG gate R, 1.95 GHz (ohm)            35.3   35.3     35.4    35.3
CG gate X, 1.95 GHz (ohm)            -19.9  -20.5    -21.4   -18.4
CG gate R, ten devices (ohm)         3.9    3.9      4.0     3.9
divider, CS drain over drain swing   0.75   0.67     0.80    0.72
divider, CG gate over CS gate swing  0.33   0.25     0.23    0.44
divider, CS drain at P1dB, mean (V)  0.209  0.157    0.176   0.255
===================================  =====  =======  ======  =======

Driving the cascode gate
------------------------

The design compresses at −4.0 to −4.1 dBm, and at −1.7 dBm at ff_cold.
Driving the CG gate harder moves the 1 dB point little at 18 mA of rest
current. The stage then compresses softly from small signal, because the CS
is biased well into moderate inversion, and reaches 14 dBm only 5 to 9 dB
into compression. At that point the single-instance CG gates take 15 to
22 mW (40 mW at ss_hot with 1.7 times the drive). The real part of the
gate's impedance, 35.3 Ω, is almost all the model's 35 Ω, so nearly all of
that power is lost in the gate resistance. The stage is left with 0.5 to
2.3 dB of power gain, and at ss_hot it loses power. With a rest current of
5 mA a side the gain first expands, which carries the 1 dB point to 13.0 to
15.9 dBm, but that needs 20 to 51 mW of drive and gives a negative PAE at
three corners.

With the CG drawn as ten devices the picture changes. Tied 1:1, the stage
reaches 10.4 to 15.6 dBm at P1dB on 0.9 to 1.9 mW of drive, and its CS drain
swings only 0.01 to 0.04 of the drain's swing. It still misses 14 dBm at
every corner but ff_cold. With 1.7 times the drive it reaches 13.7 to
16.5 dBm, and only ss_hot misses, where the 14 dBm point needs 4.2 mW of
drive.

Note that in the single-instance cases the CS gates take negative real
power (for example −0.04 mW at P1dB in ``k1.7`` at tt), through the Miller
feedback of the CS's gate-drain capacitance from a drain node that lags.
This is a stability hazard that only the whole circuit's K rows can judge.

==================================  =====  =======  ======  =======
Figure                              tt     ss_cold  ss_hot  ff_cold
==================================  =====  =======  ======  =======
divider, P1dB at the drains (dBm)   -2.22  -2.29    -2.22   0.14
divider, P1dB (dBm)                 -4.03  -4.08    -4.00   -1.69
tie, P1dB (dBm)                     -0.22  -0.20    0.29    1.70
k0.5, P1dB (dBm)                    -2.29  -2.51    -2.34   0.19
k1, P1dB (dBm)                      -0.31  -0.33    0.16    1.83
k1.7, P1dB (dBm)                    2.34   2.40     3.22    4.12
k1.7_ab, P1dB (dBm)                 14.69  13.28    12.97   15.94
divider_x10, P1dB (dBm)             1.79   1.46     0.90    4.15
tie_x10, P1dB (dBm)                 13.00  12.62    10.38   15.64
k1.7_x10, P1dB (dBm)                15.29  14.77    13.66   16.47
divider, stepped CW (dB)            1.04   1.08     1.09    1.03
k1.7, stepped CW (dB)               1.01   1.01     1.01    1.01
tie_x10, CS drain over drain swing  0.03   0.02     0.04    0.01
==================================  =====  =======  ======  =======

====================================  =====  =======  ======  =======
Figure                                tt     ss_cold  ss_hot  ff_cold
====================================  =====  =======  ======  =======
divider, PAE at P1dB (%)              0.6    0.7      0.6     0.9
divider, drive at P1dB (mW)           0.03   0.03     0.07    0.03
tie, PAE at P1dB (%)                  1.2    1.3      1.1     1.8
tie, drive at P1dB (mW)               0.23   0.24     0.47    0.24
k1.7, PAE at P1dB (%)                 1.7    2.0      1.5     2.6
k1.7, drive at P1dB (mW)              0.65   0.65     1.28    0.72
k1.7_ab, PAE at P1dB (%)              -10.0  1.2      -13.2   -8.5
k1.7_ab, drive at P1dB (mW)           40.14  20.33    29.95   51.44
tie_x10, PAE at P1dB (%)              18.9   20.8     13.6    24.5
tie_x10, drive at P1dB (mW)           1.17   0.94     1.05    1.87
k1.7_x10, PAE at P1dB (%)             26.1   28.3     22.1    28.1
k1.7_x10, drive at P1dB (mW)          3.69   2.69     3.50    4.55
tie, compression at 14 dBm (dB)       8.0    7.8      none    7.5
tie, drive at 14 dBm (mW)             21.55  21.60    none    14.90
tie, power gain at 14 dBm (dB)        0.7    0.7      none    2.3
k1.7, compression at 14 dBm (dB)      5.9    6.1      6.4     5.1
k1.7, drive at 14 dBm (mW)            22.31  22.42    39.59   15.37
k1.7, power gain at 14 dBm (dB)       0.5    0.5      -2.0    2.1
k1.7_ab, compression at 14 dBm (dB)   0.2    1.7      2.2     -1.2
k1.7_ab, drive at 14 dBm (mW)         28.05  28.34    50.36   18.63
k1.7_ab, power gain at 14 dBm (dB)    -0.5   -0.5     -3.0    1.3
tie_x10, compression at 14 dBm (dB)   1.4    1.7      2.9     0.2
tie_x10, drive at 14 dBm (mW)         1.72   1.70     4.25    0.80
tie_x10, power gain at 14 dBm (dB)    11.6   11.7     7.7     15.0
k1.7_x10, compression at 14 dBm (dB)  0.2    0.4      1.3     -0.4
k1.7_x10, drive at 14 dBm (mW)        1.68   1.61     4.22    0.70
k1.7_x10, power gain at 14 dBm (dB)   11.7   11.9     7.7     15.6
k1.7, into the CG gates at P1dB (mW)  0.66   0.65     1.27    0.75
k1.7, into the CS gates at P1dB (mW)  -0.04  -0.04    -0.05   -0.07
====================================  =====  =======  ======  =======

What the driver gives
---------------------

The driver is class A at 8 mA a side. Into the tied single-instance gates it
delivers 0.9 to 3.6 mW at its own 1 dB compression (3.4 to 6.9 mW
saturated), with L1 at 12.2 nH or resonant, lowest at ss_hot. That is an
order of magnitude short of the 15 to 40 mW those gates take at 14 dBm. Into
the divider's gates it gives 0.7 to 3.0 mW, which the design does not need,
since it compresses long before.

The ten-device gates are a small resistance behind about 7.4 pF a side
(1.6 − j11 Ω at tt). With its own CG also drawn as ten devices, the driver puts
only 0.5 to 0.9 mW into them through the design's C1 and L2. With L2
reduced to 1.7 to 2.1 nH so that it resonates the gates, the driver gives 1.6
to 5.5 mW at its 1 dB point. That covers the tied stage at its P1dB at every
corner (0.9 to 1.9 mW), but at ss_hot it falls short of the 4.2 mW needed at
14 dBm.

=========================================  ======  =======  ======  =======
Figure                                     tt      ss_cold  ss_hot  ff_cold
=========================================  ======  =======  ======  =======
divider gates, L1 12.2 nH (mW)             1.27    1.27     0.74    1.75
divider gates, L1 resonant (mW)            2.22    1.91     1.17    2.97
tied gates, L1 12.2 nH (mW)                2.08    1.81     0.92    3.28
tied gates, L1 resonant (mW)               2.14    1.77     0.92    3.62
resonant L1, tied gates (nH)               14.2    13.5     14.1    14.7
tied gates, saturated (mW)                 6.06    5.56     3.40    6.91
ten devices, tied gates (mW)               0.84    0.88     0.94    0.54
same, saturated (mW)                       1.63    1.70     2.51    0.90
ten devices, L2 resonating the gates (mW)  3.30    2.84     1.60    5.46
same, saturated (mW)                       7.87    7.20     5.52    10.17
that L2 (nH)                               1.82    1.84     2.14    1.66
tied gates, R (ohm)                        14.34   15.32    9.34    12.22
tied gates, X (ohm)                        -21.30  -21.81   -12.72  -19.62
ten-device tied gates, R (ohm)             1.65    1.85     2.96    0.79
ten-device tied gates, X (ohm)             -11.02  -11.10   -12.55  -10.20
=========================================  ======  =======  ======  =======

The transformer
---------------

Between the drains and 50 Ω the transformer loses 1.95 to 2.00 dB at
1.8 GHz, 1.65 to 1.69 dB at 2.05 GHz and 1.43 to 1.47 dB at 2.3 GHz, against
the 1.24 dB of a fully resonated pair with k = 0.7 and Q = 10 (Kotix plan
review, DR3). The drains see 75 to 84 Ω in parallel with an inductive +j47
to +j167 Ω. To resonate that at 1.95 GHz the drains would have to add 1.1 to
1.4 pF between them (2.2 to 2.8 pF a side) of their own.

========================================  =====  =======  ======  =======
Figure                                    tt     ss_cold  ss_hot  ff_cold
========================================  =====  =======  ======  =======
loss at 1.8 GHz (dB)                      1.98   1.95     1.95    2.00
loss at 1.95 GHz (dB)                     1.78   1.76     1.76    1.80
loss at 2.05 GHz (dB)                     1.67   1.65     1.65    1.69
loss at 2.3 GHz (dB)                      1.45   1.43     1.43    1.47
drains see at 1.8 GHz, R parallel (ohm)   75.2   74.9     74.9    75.6
drains see at 1.95 GHz, R parallel (ohm)  78.1   77.6     77.6    78.6
drains see at 2.05 GHz, R parallel (ohm)  79.7   79.1     79.1    80.3
drains see at 2.3 GHz, R parallel (ohm)   82.8   81.8     81.8    83.7
drains see at 1.8 GHz, X parallel (ohm)   51.2   56.1     56.1    47.1
drains see at 1.95 GHz, X parallel (ohm)  63.6   72.0     72.1    56.9
drains see at 2.05 GHz, X parallel (ohm)  74.6   87.2     87.3    65.2
drains see at 2.3 GHz, X parallel (ohm)   122.4  166.4    166.7   96.8
========================================  =====  =======  ======  =======

Summing up
----------

The table gives the output that each case reaches with the drive that the
driver gives at its own 1 dB point. For each case we take the highest ramp
output whose drive stays within that power, or the stage's own P1dB if that
comes first. The driver's figure is the one into the design's gates for
``divider``, into the tied gates for the single-instance cases, and into the
tied ten-device gates (the better of the two L2 values) for the ten-device
cases. For the ``k`` cases, whose CG gate has its own source, this is
optimistic, since the driver would have to feed that gate as well.

====================================  =====  =======  ======  =======
Output with the driver's drive (dBm)  tt     ss_cold  ss_hot  ff_cold
====================================  =====  =======  ======  =======
divider                               -4.03  -4.08    -4.00   -1.69
k1.7                                  2.34   2.40     1.96    4.12
k1.7_ab                               3.26   3.18     -1.85   6.87
tie_x10                               13.00  12.62    10.38   15.64
k1.7_x10                              15.13  14.77    11.52   16.47
best of all cases                     15.13  14.77    11.52   16.47
====================================  =====  =======  ======  =======

Within the specification's constraints, the design as it stands reaches
about −4 dBm at every corner but ff_cold. The best single-instance form
reaches 2.0 to 6.9 dBm with the drive available, and the ten-device tied
stage reaches 10.4 to 15.6 dBm, short of 14 dBm at every corner but ff_cold.

What would move it
------------------

A cascode gate allowed above 1.2 V removes the need to drive it. From the
DC sweeps, with the CS gate at its 1.65 V rating, a fixed CG gate 0.5 V above
VCAS (1.68 V) carries the 84 mA with a knee of 0.17 to 0.41 V. The CG's RF
drive, its 35 Ω and the driver's shortfall would then no longer matter, but
the specification's pairing rules this out.

A shorter thick-oxide cascode passes more current at the same gate voltage.
At L = 0.45 µm the same CG passes 8.4 to 26.3 µA/µm where L = 0.6 µm passes
5.4 to 13.4 µA/µm. The process specification, however, rates the HV-NMOS at
3.3 V only at L = 0.6 µm or more, and the drain peaks near 3.2 V at ff_cold
(Kotix architecture, Budgets).

More supply current would let the driver feed the single-instance gates. If
the driver's output scales with its current, the 15 to 40 mW that those gates
take at 14 dBm needs about four times the present 16 mA at ff_cold, ten at tt
and forty at ss_hot, far past the 65 mA budget.

How the CG is instanced changes the result more than anything else within
the rules. As ten devices the model's gate resistance falls from 35 to
3.9 Ω, and the drive at 14 dBm falls from 22 to 1.7 mW at tt, which a driver
with an interstage that resonates the gates can give. The tied stage's P1dB
then rises to 13.0 dBm at tt and 15.6 dBm at ff_cold, but stays at 10.4 dBm
at ss_hot. The extracted core will carry its own device count, so the
sign-off benches may simulate either form, and these figures must be read
against the form that they simulate.
