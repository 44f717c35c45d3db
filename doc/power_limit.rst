The power limit
===============

The figures in this section come from ``make power`` on commit 2f79385, when
the tie was 10 pF and L2 was 3.5 nH. The tie is now 20 pF and L2 3.2 nH, which
raised the whole circuit's P1dB by about 1.3 dB at tt, and ``make power`` has
not been run again on that circuit. The sign-off figures of the circuit as it
stands are in the README.

Each side of the main stage stacks a 640 µm sg13_lv CS (64 fingers, L =
0.13 µm) at 14 mA of rest current under a 2 mm sg13_hv CG at L = 0.6 µm,
drawn as twenty devices of 100 µm with ten fingers each. The CG gate sits at
VCAS, at most 1.18 V, through 5 kΩ of rsil. At RF it is tied to its own CS
gate through 10 pF, and 0.45 pF from each drain to the opposite CG gate
neutralizes the CG's drain-gate capacitance. The driver stacks a 160 µm CS at
8 mA under a 400 µm CG (four 100 µm devices) at VCASD, with 1 kΩ and 1.7 pF of
shunt feedback. L1 (12.2 nH), C1 (0.73 pF) and L2 (3.5 nH) couple it to the
main gates, and a 1:1 transformer couples the main drains to 50 Ω.

To put 14 dBm at RFOUT through the transformer's 1.76 to 1.80 dB at
1.95 GHz, the drains must deliver about 38 mW. Into the 78 Ω that the
transformer shows between them, that is 1.21 V of swing a side, which leaves
each drain at 0.44 V at its lowest on a 1.65 V supply. Each side must carry
31 mA of fundamental, a peak of 62 mA if it conducted in class B.

We find that the main stage's own compression sets P1dB at every corner. The
tie gives the CG gate only 0.54 to 0.63 of its CS gate's swing. At each
current peak the CG's gate-source voltage grows faster than its gate rises,
so its source, the CS drain, falls below the CS's VDSAT and the CS's gain
drops. The knee, the CG's speed and the drive leave margin at the 1 dB point,
and the voltage ratings bind only at ff_cold. At ss_hot the whole chain
reaches 7.8 dBm, and it reaches 14 dBm only at ff_cold.

How the figures were made
-------------------------

``make power`` runs the power-limit script, which builds small decks from the
circuit files as they stand and runs ngspice with one thread, at most two runs
at once, each in its own folder under ``build/power/CORNER/RUN``. It prints a
line as each run starts and ends, then every figure as ``name = value`` for
each corner, and writes the table of the power-limit results. The main
stage's deck is the stage's own file with zero-volt probes added on its gate
currents, and its variants are edits of that file.

These are analysis benches, not sign-off benches. The drive, the supply and
every bias come from ideal sources. VCAS is 1.18 V, the main and driver CS
gates are set for 14 mA and 8 mA a side at rest, and VCASD is the bias block's
own operating point at each corner (1.57 to 1.65 V). The schematic carries its
wire-load estimates but no package, no supply feed, no decoupling network and
no mismatch. All runs are at 1.95 GHz.

.. list-table::
   :header-rows: 1

   * - Run
     - Bench
   * - ``cascode``
     - The bias block from 50 µA at its operating point. One main side at DC,
       the CS alone, the CG alone at 14 mA and the stack, and the driver
       stack. The CG's current gain, driven at its source with the CS on the
       same node, and the gate impedances at 1.95 GHz, each for the CG as
       drawn and as one device.
   * - ``transformer``
     - .ac of the transformer driven between the drains into 50 Ω.
   * - ``stage_CASE``
     - Both main sides into the transformer, driven at the CS gates by an
       ideal differential source through 5 Ω a side, with L2 feeding the CS
       gate bias. The source amplitude is held at 10 mV for 30 ns, then rises
       to 1.1 V, linear in dB, over 240 ns.
   * - ``cw_design``
     - The design stage held at 10 mV until 100 ns, then at the ramp's P1dB
       level until 250 ns.
   * - ``tight_design``
     - The design stage's ramp again with trap integration at reltol 1e-5
       and 5 ps steps, at ss_hot only.
   * - ``peak``
     - One main side at DC with its drain at the lowest it reaches at 14 dBm.
       Two stacks whose CG gate follows the CS gate at 1 and at the tie's
       measured ratio, swept up to a CS gate of 1.65 V. The CG alone with its
       source at 0.1 V, its gate swept until it carries the 62 mA peak.
   * - ``driver``
     - The driver from a 50 Ω source through the balun, into C1, L2 and a
       series R and C that have the design's gate impedance measured in the
       stage run at 14 dBm. The available power ramps from −30 to +15 dBm.
   * - ``chain``
     - The core with the passives from a 50 Ω source to 50 Ω, with zero-volt
       probes between C1 and the main gates. The available power ramps from
       −30 to +6 dBm.

The ramps use gear integration at reltol 1e-4 with 10 ps steps. At ss_hot the
tight run moves the design stage's P1dB by −0.01 dB, and at the ramp's P1dB
the stepped CW runs settle at 0.91 to 1.00 dB of compression, within 0.01 dB
over their last 60 ns. The chain's ramp was not checked against CW steps.

All figures below are from ``make power`` on 2026-12-22 at 01:16 UTC, on
commit 2f79385b32ee. Its 45 runs took 748 s of CPU and 382 s of wall time
with two at once.

The cascode and the model's gate resistance
-------------------------------------------

The PSP card of sg13_hv_nmos in the kit sets a gate resistance offset (RGO)
of 35 Ω, which the model applies once per instance whatever its finger count.
The kit's sg13_lv_nmos has no such term outside its RF mode, and the main CS
gate shows 0.16 Ω. Drawn as one instance of 200 fingers, the CG has 35.3 Ω in
series with a gate of 4.0 to 4.6 pF, whose reactance is only −18 to −20 Ω at
1.95 GHz. Its gate is then far from an AC ground, its current gain falls 3 dB
at 2.3 to 3.8 GHz, and the stage as one device compresses at −2.0 to
2.3 dBm. That is why both cascodes are drawn as 100 µm devices. As twenty
devices the CG's gate shows 2.1 Ω, and its current gain passes 0.80 to 0.91
at 1.95 GHz.

This gate resistance follows how the netlist is cut, not the silicon. An
extraction that makes one device of each finger would give the model 200
instances a side and well under 1 Ω, which flatters the cascode. The drawn-core
work must check what device count the extracted netlist carries and whether
the drawn gate's own resistance agrees with the figure that count gives.

.. table:: The cascode (make power, 2026-12-22, commit 2f79385b32ee)

   ==============================================  ======  =======  ======  =======
   Figure                                          tt      ss_cold  ss_hot  ff_cold
   ==============================================  ======  =======  ======  =======
   CG density at 14 mA (µA/µm)                     7.00    7.00     7.00    7.00
   CG VGS at 14 mA, gate at VCAS (V)               0.949   1.008    0.988   0.905
   CG gm/ID at 14 mA (1/V)                         7.2     7.9      6.0     8.3
   CG fT at 14 mA (GHz)                            3.79    4.20     3.30    4.19
   CG density at the 62 mA peak (µA/µm)            31.1    31.2     31.2    31.1
   CG gate above VCAS for it, source 0.1 V (V)     0.172   0.228    0.361   0.059
   CG fT there (GHz)                               6.35    6.54     3.78    8.29
   CG current gain at 1.95 GHz, drawn              0.861   0.844    0.797   0.909
   CG current gain at 1.95 GHz, one device         0.756   0.730    0.653   0.839
   CG current gain −3 dB, drawn (GHz)              7.81    7.27     5.76    10.71
   CG current gain −3 dB, one device (GHz)         2.90    2.74     2.29    3.75
   CG gate R at 1.95 GHz, drawn (Ω)                2.06    2.06     2.11    2.02
   CG gate R at 1.95 GHz, one device (Ω)           35.31   35.32    35.37   35.27
   CG gate X at 1.95 GHz, drawn (Ω)                −18.92  −19.42   −20.19  −17.72
   ==============================================  ======  =======  ======  =======

The CG at 14 mA runs at 7 µA/µm with an fT of 3.3 to 4.2 GHz. At ss_hot it
is at its weakest, with a VGS of 0.99 V that leaves the CS drain at 0.19 V
under VCAS, and it needs its gate 0.36 V above VCAS to carry the 62 mA peak
with its source at 0.1 V. Its fT there is 3.8 GHz. Once split, the CG is fast
enough at 1.95 GHz, and what it lacks at ss_hot is gate voltage.

What the stack can carry
------------------------

The CS's VDSAT at 14 mA is 0.18 to 0.21 V. At rest the CG leaves the CS drain
at 0.23 V at tt and 0.28 V at ff_cold, but at 0.17 V at ss_cold and 0.19 V at
ss_hot, at or below that VDSAT before any drive. The ``peak`` runs sweep the
CS gate up to its 1.65 V rating with the drain at the lowest it reaches at
14 dBm. With the CG gate following the CS gate's swing 1:1, the stack
carries 134 to 331 mA with the CS drain above 0.1 V, and it reaches the 62 mA
peak with its drain at 0.10 to 0.18 V. With the CG gate at the tie's measured
ratio, the CS drain falls to 0.1 V at a gate swing of 0.19 V at ss_cold and
0.22 V at ss_hot, where the stack carries only 40 and 36 mA. The knee leaves
margin at every corner, since the drain may fall to 0.44 to 0.73 V for
14 dBm and the stack needs 0.12 to 0.22 V.

.. table:: The stack at DC (make power, 2026-12-22, commit 2f79385b32ee)

   ==============================================  =====  =======  ======  =======
   Figure                                          tt     ss_cold  ss_hot  ff_cold
   ==============================================  =====  =======  ======  =======
   CS gate for 14 mA (V)                           0.591  0.677    0.617   0.564
   CS VDSAT at 14 mA (V)                           0.199  0.178    0.214   0.186
   CS drain at rest (V)                            0.231  0.172    0.192   0.275
   lowest drain for 14 dBm (V)                     0.584  0.441    0.441   0.727
   CG gate 1:1, CS gate at 1.65 V (mA)             222.0  204.7    133.8   330.9
   its CS drain (V)                                0.168  0.134    0.117   0.240
   CG gate 1:1, knee for 62 mA (V)                 0.126  0.107    0.176   0.096
   tie's ratio, CS gate at 1.65 V (mA)             156.0  151.2    102.2   218.6
   its CS drain (V)                                0.114  0.095    0.087   0.149
   tie's ratio, most with CS drain ≥ 0.1 V (mA)    156.0  40.4     35.6    218.6
   tie's ratio, knee for 62 mA (V)                 0.157  0.131    0.222   0.117
   ==============================================  =====  =======  ======  =======

The main stage alone
--------------------

The stage was run in the forms below, all with the CG drawn as twenty devices
except ``single``.

.. list-table::
   :header-rows: 1

   * - Case
     - CG gate at RF
   * - ``design``
     - tied to its own CS gate through 10 pF, with the neutralization
   * - ``single``
     - as ``design``, with each CG one device of 200 fingers
   * - ``divider``
     - 2 pF from its own CS gate and 6 pF to VSS, with the neutralization
   * - ``k1``, ``k1.7``
     - an ideal source at 1 or 1.7 times its CS gate's swing, in phase, DC
       at VCAS

The design stage compresses by 1 dB at 7.0 dBm at ss_hot and 13.8 dBm at
ff_cold. At its P1dB the CS drain at the current peak is 0.12 to 0.15 V, well
under VDSAT, while the drain itself stays 0.55 to 1.06 V above ground and the
CG gate has risen only 0.07 to 0.13 V above VCAS. Only the gate drive moves
this. With the CG gate following 1:1, P1dB rises by 2.3 to 4.5 dB, and at 1.7
times by 2.7 to 6.9 dB, to 13.9 dBm at ss_hot. The divider holds the CG gate
near an AC ground and compresses 5 to 7 dB earlier than the tie.

At 14 dBm the design stage is 1.1 to 4.5 dB into compression and needs 1.4 to
4.0 mW of drive. The CG gates take about 60 % of it, the CS gates 0.1 to
0.2 mW and L2's loss the rest. The CS gate then peaks at 0.89 to 1.17 V,
within its 1.65 V rating.

.. table:: Main stage alone, P1dB and drive (make power, 2026-12-22, commit 2f79385b32ee)

   ==============================================  =====  =======  ======  =======
   Figure                                          tt     ss_cold  ss_hot  ff_cold
   ==============================================  =====  =======  ======  =======
   design, P1dB at RFOUT (dBm)                     9.98   8.71     7.02    13.80
   single, P1dB at RFOUT (dBm)                     −0.12  −1.79    −2.02   2.25
   divider, P1dB at RFOUT (dBm)                    4.52   3.04     2.04    7.07
   k1, P1dB at RFOUT (dBm)                         14.29  13.20    10.40   16.09
   k1.7, P1dB at RFOUT (dBm)                       15.42  14.86    13.91   16.45
   design, PAE at P1dB (%)                         13.7   12.7     8.8     21.7
   k1.7, PAE at P1dB (%)                           30.4   32.7     26.6    31.6
   design, CG over CS gate swing at P1dB           0.58   0.62     0.63    0.54
   design, CS drain at the current peak (V)        0.142  0.118    0.128   0.148
   design, CG gate above VCAS at the peak (V)      0.087  0.075    0.069   0.131
   design, drain at P1dB, lowest (V)               0.935  0.933    1.064   0.545
   design, drain current peak at P1dB (mA)         55.6   44.8     37.8    95.5
   k1.7, CS drain at the current peak (V)          0.224  0.185    0.175   0.300
   design, compression at 14 dBm (dB)              2.54   3.01     4.49    1.07
   design, drive at 14 dBm (mW)                    2.11   1.86     3.99    1.39
   design, into the CG gates at 14 dBm (mW)        1.29   1.12     2.33    0.85
   k1.7, drive at 14 dBm (mW)                      1.86   1.58     3.41    1.33
   design, stepped CW compression (dB)             0.97   1.00     1.00    0.91
   ==============================================  =====  =======  ======  =======

In the ``k`` cases the drive includes the power that the ideal source puts
into the CG gates. The driver would have to supply it through some network
that the cases do not model.

The driver
----------

Into the design's gates as they are at 14 dBm (2.5 to 3.3 Ω in series with
−j16 to −j19 Ω), the driver gives 2.0 to 3.5 mW at its own 1 dB point. That
covers the 1.4 to 2.1 mW the design stage needs at 14 dBm at tt, ss_cold and
ff_cold with 2 to 3 dB to spare, but at ss_hot it falls 3.0 dB short of the
4.0 mW needed. The model of the gates is linear, taken at one level, so
these are estimates of the driver's headroom and not a chain result.

.. table:: The driver (make power, 2026-12-22, commit 2f79385b32ee)

   ================================================  =====  =======  ======  =======
   Figure                                            tt     ss_cold  ss_hot  ff_cold
   ================================================  =====  =======  ======  =======
   CS gate for 8 mA (V)                              0.686  0.769    0.728   0.655
   CS drain at rest (V)                              0.457  0.381    0.322   0.498
   into the design's gates at its P1dB (mW)          3.39   3.52     2.01    2.89
   into the design's gates, saturated (mW)           6.68   6.91     5.91    5.35
   power gain into them (dB)                         9.7    10.2     9.6     7.4
   its P1dB over the design's drive at 14 dBm (dB)   2.1    2.8      −3.0    3.2
   ================================================  =====  =======  ======  =======

The chain
---------

Driver and main stage together reach 13.3 dBm at tt, 11.3 dBm at ss_cold, 7.8
dBm at ss_hot and 15.9 dBm at ff_cold. Splitting the chain's gain at its P1dB
shows which stage compresses. The main stage is 1.2 to 3.1 dB into compression
there, while the driver's gain has risen by 0.2 to 2.1 dB and hides part of
it. The main CS drain at its gate's peak is 0.10 to 0.12 V, lower than in the
stage alone at its own P1dB, since the chain runs further into the main
stage's compression. At ss_hot the main gates take only 0.5 mW at the chain's
P1dB, a quarter of what the driver could give.

.. table:: The chain on ideal bias (make power, 2026-12-22, commit 2f79385b32ee)

   ================================================  =====  =======  ======  =======
   Figure                                            tt     ss_cold  ss_hot  ff_cold
   ================================================  =====  =======  ======  =======
   small-signal gain (dB)                            21.07  22.92    20.66   19.17
   P1dB at RFOUT (dBm)                               13.31  11.29    7.76    15.85
   PAE at P1dB (%)                                   17.6   14.2     7.4     22.1
   supply current at rest (mA)                       44.1   44.1     44.1    44.1
   into the main gates at P1dB (mW)                  1.98   0.88     0.54    3.57
   main stage's compression at P1dB (dB)             2.40   2.04     1.15    3.07
   driver's compression at P1dB (dB)                 −1.40  −1.04    −0.15   −2.07
   main CS drain at its gate's peak (V)              0.106  0.099    0.120   0.096
   main drain at P1dB, lowest (V)                    0.548  0.676    1.005   0.308
   driver CS drain at its gate's peak (V)            0.308  0.300    0.245   0.265
   ================================================  =====  =======  ======  =======

The transformer
---------------

The transformer loses 1.95 to 2.00 dB at 1.8 GHz and 1.43 to 1.47 dB at
2.3 GHz, and the drains see 75 to 84 Ω in parallel with an inductive +j47 to
+j167 Ω. Each of these decibels is a decibel of P1dB at RFOUT, and for the
transformer 1.8 GHz is the band's hardest edge. The runs above are all at
1.95 GHz.

.. table:: The transformer (make power, 2026-12-22, commit 2f79385b32ee)

   ====================================  =====  =======  ======  =======
   Figure                                tt     ss_cold  ss_hot  ff_cold
   ====================================  =====  =======  ======  =======
   loss at 1.8 GHz (dB)                  1.98   1.95     1.95    2.00
   loss at 1.95 GHz (dB)                 1.78   1.76     1.76    1.80
   loss at 2.3 GHz (dB)                  1.45   1.43     1.43    1.47
   drains see at 1.95 GHz, R (Ω)         78.1   77.6     77.6    78.6
   drains see at 1.95 GHz, X (Ω)         63.6   72.0     72.1    56.9
   drains' power for 14 dBm (mW)         37.9   37.7     37.7    38.1
   ====================================  =====  =======  ======  =======

Voltage ratings
---------------

At the design stage's P1dB, the CS gate-source voltage peaks at 0.78 to
0.88 V, about half of its 1.65 V thin-oxide rating, and the CG drain-source
voltage at 1.88 to 2.64 V, 0.57 to 0.80 of the 3.3 V that the process
specification gives the thick oxide at L ≥ 0.6 µm. The chain runs further
into compression at ff_cold, and there the main CG reaches 3.11 V and the
driver's CG 3.24 V at the chain's P1dB. With a gate swing of 1.7 times, the
main CG reaches 3.20 V at ff_cold at its P1dB. Ratings bound ff_cold, not
ss_hot.

.. table:: Peaks at P1dB (make power, 2026-12-22, commit 2f79385b32ee)

   ================================================  =====  =======  ======  =======
   Figure                                            tt     ss_cold  ss_hot  ff_cold
   ================================================  =====  =======  ======  =======
   design, CS gate-source (V)                        0.798  0.839    0.781   0.882
   design, CS drain-source (V)                       0.339  0.257    0.287   0.409
   design, CG drain-source (V)                       2.179  2.015    1.883   2.637
   k1.7, CG drain-source (V)                         2.983  2.820    2.686   3.195
   chain, main CS gate-source (V)                    0.964  0.926    0.805   1.061
   chain, main CG drain-source (V)                   2.535  2.203    1.897   3.112
   chain, driver CG drain-source (V)                 2.467  1.930    1.828   3.243
   ================================================  =====  =======  ======  =======

What limits each corner
-----------------------

At tt and ss_cold the chain falls 0.7 and 2.7 dB short of 14 dBm, and the main
stage's CS leaving saturation under the CG is the cause. At ss_cold the CS
drain sits just under its VDSAT even at rest. At ff_cold the chain passes 14
dBm, and the cascodes' drain-source peaks near 3.3 V are the tighter limit. At
ss_hot the same mechanism costs the most, because the CG is weakest there, and
the chain stops at 7.8 dBm. Behind it at ss_hot stands the driver, which would
fall 3 dB short of the drive that the design stage needs at 14 dBm even if the
stage itself held its gain.

What would move the worst corner
--------------------------------

The lever is the CG gate's swing. A capacitive tie cannot give more than its
share against the CG's own 4 pF, so 10 pF gives about 0.6, and a ratio of 1
would need a tie much larger than the gate. Even at 1 the stage reaches only
10.4 dBm at ss_hot. At 1.7 times, as from a source that swings more than the
CS gate in phase, such as the driver's drain, the stage reaches 13.9 dBm at
ss_hot and takes 3.4 mW of drive at 14 dBm, 2.9 mW of it into the CG gates.
The driver gives 2.0 mW at its own 1 dB point at ss_hot, so the worst corner
also needs about 2.3 dB more from the driver, from more current in it or from
a network that delivers more of its power into the gates. A higher VCAS would
lift the CS drain off its VDSAT at rest, but the 1.18 V cap rules it out.
