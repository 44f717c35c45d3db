The power limit
===============

Each side of the main stage stacks a 640 µm sg13_lv CS (64 fingers, L =
0.13 µm) under a 2 mm sg13_hv CG at L = 0.6 µm, drawn as twenty devices of
100 µm with ten fingers each. The CG gate sits at VCAS, 1.171 V at every
corner, through 5 kΩ of rsil. At RF it is tied to its own CS gate through
20 pF, and 0.45 pF from each drain to the opposite CG gate neutralizes the
CG's drain-gate capacitance. The main stage rests at 14 mA a side at tt and
ff_cold, and the headroom trim in the bias block lowers that to about 12 mA a
side at ss_cold and ss_hot, where the CS would otherwise rest in triode. The
driver stacks a 160 µm CS at 8 mA under a 400 µm CG at VCASD, with 1 kΩ and
1.7 pF of shunt feedback. L1 (12.2 nH), C1 (0.73 pF) and L2 (2.8 nH) couple
it to the main gates, and a 1:1 transformer couples the main drains to
50 Ω.

To put 14 dBm at RFOUT through the transformer's 1.8 dB at 1.95 GHz, the
drains must deliver about 38 mW, which is 1.21 V of swing a side into the
78 Ω that the transformer alone shows between them. Each side must then carry
62 mA at its peak if it conducted in class B.

Where the whole circuit stands
------------------------------

The sign-off ramps give the gain against output power of the whole circuit
at each corner and band frequency (``make signoff`` on commit c69f44d,
extracted core, read by ``make power``; the curves are in power_chain.png
and every figure is in results/power_limit.md).

.. image:: power_chain.png

.. table:: P1dB and saturated output (dBm), sign-off ramps of commit c69f44d

   ===============================  =====  =======  ======  =======
   Frequency                        tt     ss_cold  ss_hot  ff_cold
   ===============================  =====  =======  ======  =======
   P1dB at 1.8 GHz                  15.25  14.77    10.75   16.95
   P1dB at 1.95 GHz                 15.12  14.79    10.02   16.99
   P1dB at 2.3 GHz                  14.18  14.80    11.62   16.23
   largest output at 1.8 GHz        17.05  16.74    15.42   17.88
   largest output at 1.95 GHz       17.35  17.06    15.83   18.10
   largest output at 2.3 GHz        16.45  16.11    13.92   17.51
   ===============================  =====  =======  ======  =======

At tt and ss_cold the gain stays within 0.5 dB of its small-signal value up
to 13 dBm and then breaks, so P1dB lies 1.3 to 2.3 dB under the largest
output at every band frequency. ff_cold first expands, by 0.7 dB at 1.95 GHz
and 1.5 dB at 1.8 GHz, which pushes its 1 dB point to within 0.9 to 1.3 dB
of its largest output. That is where the main cascode reaches its rated voltage, so
the input at which the first device reaches its rating lies only 0.3 dB past
the P1dB input at 1.95 GHz and 0.4 dB before it at 1.8 GHz. ss_hot droops
from small signal: 0.26 dB down at 4 dBm out, 0.66 dB at 8 dBm and 1.0 dB at
10 dBm.

The ramps also tell which stage compresses. Each node is read one envelope
delay after the input that RFOUT answers, so the four stages add up to the
chain's 1 dB at P1dB.

.. table:: Change of each stage's gain at P1dB, 1.95 GHz (dB), sign-off ramps of commit c69f44d

   ===============================  =====  =======  ======  =======
   Stage                            tt     ss_cold  ss_hot  ff_cold
   ===============================  =====  =======  ======  =======
   driver                           -2.47  -2.98    -1.97   -2.19
   interstage                       +4.52  +4.75    +2.60   +5.04
   main stage                       -3.04  -2.76    -1.63   -3.84
   transformer                      -0.01  -0.02    -0.00   -0.02
   ===============================  =====  =======  ======  =======

The main stage compresses by 1.6 to 3.8 dB at P1dB, and the interstage hides
most of it: as the drive grows, the swing at the main gates grows faster than
the driver's drain swing, by 2.6 to 5.0 dB at 1.95 GHz. That growth is what
L2 sets. At 3.2 nH it ended near 2 GHz, and at 2.3 GHz P1dB was 12.83 dBm at
tt and 13.15 dBm at ss_cold (``make signoff`` on commit c60f5c4). At 2.8 nH
the interstage gives 3.1 and 4.2 dB at 2.3 GHz at tt and ss_cold, and P1dB
there is 14.18 and 14.80 dBm. Below 2.8 nH the same growth at ff_cold carries
the 1 dB point further into saturation, and the cascode passes its rating at
P1dB: 1.010 at 1.95 GHz with L2 at 2.6 nH (an exploration run, not kept; the
``l2_2.6`` attempt in results/attempts_band.md gives the other corners).

The main stage's rest point
---------------------------

The CS must rest in saturation under the CG. With VCAS from the bandgap at
1.16 V at -40 °C and 1.175 V at 105 °C, the CG's VGS at 14 mA left the CS
drain at 0.159 V at ss_cold and 0.188 V at ss_hot, under its VDSAT, and the
gain drooped from small signal. No temperature law of the rest current serves
both slow corners and ff_cold, since ss_cold and ff_cold are both at -40 °C.
The bandgap now runs at its zero-TC point, so VCAS is flat, and the trim
compares the replica CS's drain with a target near its VDSAT (0.185 V at
27 °C, rising 0.2 mV/K) and lowers the main branch's current where the drain
falls below it. The trim can only take current away, so tt and ff_cold keep
their 14 mA.

.. table:: Bias at rest (make power on commit 7e13bf9, the bias block's operating point)

   ===============================================  =====  =======  ======  =======
   Figure                                           tt     ss_cold  ss_hot  ff_cold
   ===============================================  =====  =======  ======  =======
   VCAS (V)                                         1.172  1.170    1.171   1.173
   main rest current a side (mA)                    14.30  11.82    11.79   14.62
   main CS drain at rest (V)                        0.222  0.181    0.207   0.265
   main CS VDSAT at its rest current (V)            0.200  0.170    0.205   0.189
   CG fT at rest (GHz)                              3.83   3.84     3.02    4.29
   CG current gain at 1.95 GHz, drawn               0.855  0.855    0.811   0.903
   ===============================================  =====  =======  ======  =======

Without the trim (the ``no_trim`` attempt, results/attempts_band.md) P1dB
at 1.95 GHz is 13.89 dBm at ss_cold and 9.00 dBm at ss_hot, against 14.79 and
10.02 dBm with it, and the trim costs 0.9 dB of gain at 2.3 GHz at ss_hot.

The stage benches
-----------------

``make power`` also builds small decks from the circuit files as they stand
and runs them with one thread, at most two at once, each in its own folder
under ``build/power/CORNER/RUN``. These are analysis benches, not sign-off
benches. The drive and the supply come from ideal sources, and every bias is
the bias block's own operating point at that corner. The schematic carries
its wire-load estimates but no package, no supply feed, no decoupling network
and no mismatch. All runs are at 1.95 GHz. The runs are the ones described in
the script (the cascode and its gate, the stack at DC, the main stage alone
in five forms, the driver into the main gates, the chain, the transformer and
the peaks), and results/power_limit.md has every figure. The figures below
are from ``make power`` on commit 7e13bf9 (2026-12-23), 49 runs in 701 s of
CPU and 379 s of wall time.

The kit's sg13_hv_nmos card sets a gate resistance offset of 35 Ω once per
instance whatever its finger count. Drawn as one 200-finger instance, the
CG's gate shows 35.3 Ω against a reactance of only about -19 Ω at 1.95 GHz,
its current gain falls 3 dB at 2.4 to 3.6 GHz, and the stage compresses at
-2.1 to 2.1 dBm. As twenty devices the gate shows 2.1 Ω, and the current
gain is 0.81 to 0.90 at 1.95 GHz. This follows how the netlist is cut, which
is why the extraction's fingers are merged into the drawn devices (doc/
layout.rst).

Driven at its CS gates, the main stage alone compresses by 1 dB at 11.97 dBm
at tt, 11.70 at ss_cold, 9.13 at ss_hot and 15.20 at ff_cold. At its P1dB the
CS drain at the current peak is 0.12 to 0.17 V while the drain itself stays
0.36 to 0.89 V above ground, and the CG gate has risen 0.13 to 0.19 V above
VCAS. With an ideal source that moves the CG gate at 1.7 times the CS gate's
swing, the stage gains 1.2 to 5.1 dB of P1dB (14.24 dBm at ss_hot), so the
CG gate's drive is still the stage's own lever. A stepped CW run settles at 0.96 to 1.00 dB of
compression at the ramp's P1dB, and at ss_hot trap integration at reltol
1e-5 moves it by 0.01 dB.

Into the main gates as they are at 14 dBm, the driver gives 2.2 to 3.4 mW at
its own 1 dB point. That is 2.1 to 3.3 dB more than the stage alone needs at
14 dBm at tt, ss_cold and ff_cold, but 2.9 dB less than the 4.3 mW it needs
at ss_hot, where the stage is already 3.2 dB into compression at 14 dBm.

At the stage's P1dB the CS gate-source voltage peaks at about half its
1.65 V rating and the CG drain-source voltage at 0.61 to 0.87 of its 3.3 V.
Ratings bind at ff_cold alone, and there in the whole circuit, which runs
further into compression than the stage alone.

Typical silicon at 1.65 V
-------------------------

With typical transistors at 1.65 V and 27 C the whole circuit's P1dB is
14.24, 14.08 and 12.54 dBm at 1.8, 1.95 and 2.3 GHz (project row
p1db_low_supply, ``make signoff`` on commit 1061da3, extracted core), so
2.3 GHz misses the specification where it holds at 1.8 V by 0.18 dB. There
the driver runs out of room before the main stage does. Its drains rest at VDD through L1's
centre tap, and each swings down to where its cascode, whose gate is at
VCASD, runs in triode at the current peak. The driver's compression follows
the drains' absolute valley, so at 1.65 V it sets in at 0.15 V less swing.

.. table:: The ramp at 2.3 GHz at tt, -8 dBm of available input, against its gain at -20 dBm (extracted core)

   =====================================  ======  =======
   Figure                                 1.8 V   1.65 V
   =====================================  ======  =======
   driver, drain swing against input      -1.01   -1.27
   interstage, gate swing against drain   +2.33   +2.00
   main stage, drain swing against gate   -1.86   -1.65
   driver drains' valley (V)              0.53    0.47
   driver CS drain at the valley (V)      0.22    0.20
   VCASD (V)                              1.542   1.520
   =====================================  ======  =======

The 1.8 V column is the sign-off ramp of that run and the 1.65 V column the
project row's ramp of the same run. Their saved node voltages were read in
the ramp's own two-cycle windows (kotix.measure), each node one envelope
delay after the input, by an analysis script that is not kept. The main
stage compresses 0.21 dB less at 1.65 V, but the driver compresses 0.26 dB
more and the interstage grows 0.33 dB less, so the chain is 0.38 dB further
into compression at that input.
Because it compresses gently near its 1 dB point at the band's top, that
moves P1dB by 1.6 dB.

The drains' swing is what the main gates need, multiplied by the step down
of C1 against the gates' own capacitance, which at 2.3 GHz is about 5.7. A
larger C1 asks less of the drains, but the attempts show that the same step
down is what lets the gates' swing grow with drive at the band's low edge,
where it hides the main stage's compression. The recorded attempts
(``python3 scripts/attempts.py low_supply``, results/attempts_low_supply.md,
on the schematic, where the design reads 12.73 dBm at 2.3 GHz, 14.29 dBm at
1.95 GHz at tt and 13.57 dBm at 1.8 GHz at ss_cold) show the trade:

- C1 at 1.0 pF gives 13.99 dBm at 2.3 GHz, and with the driver's cascode at
  600 um, L2 at 2.6 nH and 1.8 pF across the driver gates 15.03 dBm, but
  1.95 GHz at tt falls to 11.8 dBm and 1.8 GHz at ss_cold to 7.8 to
  8.8 dBm.
- The driver scaled by 1.5 (12 mA a side) gives 13.07 dBm with C1 as drawn
  and 13.89 dBm with C1 at 0.85 pF, where 1.8 GHz at ss_cold falls to
  12.33 dBm.
- A 600 um driver cascode alone gives 13.37 dBm and costs 0.44 dB of gain at
  2.3 GHz at ss_hot, and a driver at 9.6 mA a side alone gives 12.35 dBm,
  since its extra gain asks still more of the same drains.

One interstage network does not spare the driver at the band's top at 1.65 V
and keep the growth that carries the band's low edge, so the row stays
listed as unmet with this analysis and its best figure.

What still separates ss_hot from 14 dBm
---------------------------------------

At ss_hot the whole circuit compresses by 1 dB at 10.0 dBm at 1.95 GHz
(10.75 at 1.8 GHz, 11.62 at 2.3 GHz), while its largest output is 15.8 dBm
(15.4 and 13.9 dBm). At 2.3 GHz no drive reaches 14 dBm. At 1.8 and
1.95 GHz, 14 dBm would need the 1 dB point within 1.4 to 1.8 dB of the
largest output, while ss_hot's lies 4.7 to 5.8 dB under it (1.3 to 2.3 dB at
tt and ss_cold), for three reasons that the runs above separate:

- The main stage compresses from small signal. Alone at 1.95 GHz it is
  3.2 dB into compression at 14 dBm at ss_hot, against 1.8 to 1.9 dB at tt
  and ss_cold. Its CG runs at an fT of 3.0 GHz at rest there, and it needs
  its gate 0.37 V above VCAS to carry the 62 mA class-B peak with its source
  at 0.1 V, against 0.18 to 0.24 V at tt and ss_cold.
- The interstage's growth is smaller at ss_hot (2.6 dB at P1dB at 1.95 GHz,
  against 4.5 to 5.0 dB at the other corners), so less of that compression
  is hidden.
- The driver falls 2.9 dB short of the drive that the stage needs at 14 dBm
  at ss_hot.

The recorded attempts (results/attempts_band.md, and the cascode attempts of
results/attempts.md on an earlier circuit) each move ss_hot by a fraction of
that, at 1.95 GHz against the design's 10.02 dBm. The trim gives 1.0 dB
(``no_trim``, 9.00 dBm), a target 15 % higher 0.3 dB more (``deeper_trim``,
10.36 dBm, with 16.45 dB of gain left at 2.3 GHz), and L2 at 3.2 nH 0.2 dB
more at 1.95 GHz but 2.3 dB less at 2.3 GHz (``l2_3.2``). The hand model's
transformer loses 0.75 dB (``transformer``), and a 3 mm cascode gained about
0.6 dB on an earlier circuit with 2.3 GHz's gain under the row
(``wide_cascode``). Closing the 4 dB would take a CG gate swinging well
beyond its CS gate's in phase (the stage alone reaches 14.24 dBm at ss_hot
with an ideal source at 1.7 times), and a driver able to deliver about 3 dB
more into the gates than its 2.2 mW at its own 1 dB point there. We hold the P1dB and PAE rows at ss_hot as out of
reach on this analysis and list them with their best figures.
