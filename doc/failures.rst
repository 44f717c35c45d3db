Design failures
===============

Each note gives what failed, why, and what we changed. Figures are from the
schematic at tt unless a corner is named.

Core and passives
-----------------

First core lost 3 dB instead of gaining
   The first cut (driver CS 40 um at 5 mA, cascode-gate divider of 2 pF
   against 1 pF) gave |S21| of -3 dB. The main cascode's own Cgs (2.8 pF) is
   larger than the divider, so its gate followed its source at RF and the
   cascode stopped isolating the CS drain, and the 40 um driver CS ran at
   125 uA/um with only 35 mS of gm. We moved the driver CS to 160 um in
   moderate inversion, put 6 pF under the cascode gate and re-tuned the balun,
   L1, C1, L2 and the transformer capacitors for |S21| across the band.

A strong in-phase cascode drive costs the interstage its gain
   With the cascode gate driven hard from its CS gate (6 pF against 1 pF, or
   10 pF against 0.5 pF) the main stage alone saturates 6 to 7 dB higher, but
   the extra 2 to 4 pF on each main gate pulls the best whole-circuit |S21|
   down to 16.3 to 18.1 dB and 13.7 to 14.9 dB across the band. We kept the
   2 pF against 6 pF divider, which gives 17.3 to 20.1 dB, and P1dB stays
   open (next note).

P1dB far below the specification's 14 dBm
   The ramp compresses by 1 dB at -2.9 dBm out at tt and -4.5 dBm at ss_hot.
   A DC sweep of one main side (drain at 0.6 V, cascode gate at the bias
   block's 1.139 V) saturates at 38.5 mA at tt and 36.5 mA at ss_cold, against
   the 84 mA needed. The hv cascode at L = 0.6 um passes about 22 to 26 uA/um
   at a VGS of 1.1 V, so with its gate below 1.2 V a 2 mm device cannot carry
   the class-AB peak, and at the peak the CS drain collapses to 0.04 V. Three
   attempts are recorded, none of which reaches the row:

   1. The first cut (cascode-gate divider 2 pF against 6 pF, a fifth of the CS
      gate swing, driver at 5 mA a side): P1dB -3.26 dBm and PAE 0.66 % at tt,
      whole circuit, ``signoff run signoff/kotix.toml``. With the driver at
      8 mA and the band re-tuned it is -2.93 dBm.
   2. A strong in-phase drive (6 pF against 1 pF) with the interstage re-tuned
      for |S21|: P1dB -0.27 dBm, PAE 1.3 %, small-signal gain 17.1 dB and
      ``function`` gain 16.8 dB at tt, whole circuit, ``signoff sim
      signoff/kotix.toml function ramp --corner tt`` on a copy. At the current
      peak the cascode's gate is high while its drain is low, so it enters
      triode, and the 2 to 4 pF more on each main gate costs 2 to 3 dB of gain.
   3. A wider cascode with a quiet gate (main stage alone from an ideal gate
      source, transformer and 50 ohm load, tt): the output at 0.7 V of gate
      drive falls from 5.6 dBm (2 mm) to 2.6 dBm (4 mm) and -3.4 dBm (8 mm).
      In class AB the cascode's source floats up while the CS is off, and the
      CS must then discharge the source node's capacitance (12 pF at 8 mm,
      swinging 0.63 V) before current reaches the load. A wider device's drain
      conductance also rises (4.9 mS at 2 mm, 19 mS at 8 mm at 1.95 GHz).

   For comparison, the CS alone driving the transformer reaches 17 dBm at
   1 dB compression. Lower drain loads (35 ohm instead of 51 ohm across the
   drains) and a cascode body tied to its source made no useful difference.
   Not fixed in the first cut. The tied, neutralized and split cascode below
   replaced it.

The hv model's gate resistance made the wide cascodes slow
   The kit's sg13_hv_nmos card (rfmode 0) sets a gate resistance offset of
   35 ohm, which the model puts once on each instance whatever its finger
   count. The first cut's 2 mm cascode was one 200-finger instance, so its
   gate saw 35.3 - j19.9 ohm at 1.95 GHz and was far from an AC ground, and
   the cascode's current gain fell by 3 dB at 2.2 to 3.4 GHz (``make power``).
   This, more than the thick oxide, is what earlier notes called a slow
   cascode. Each cascode is now drawn as 100 um devices (twenty a side in the
   main stage, four in the driver), whose gates read about 2 ohm. The same
   stage as one instance is the ``one_device`` attempt of ``make attempts``
   (results/attempts.md). The drawn core must check how the extraction
   represents the gate, since a device for each finger would lower it again.

The tied cascode gate needs neutralization
   Tying the cascode gate to its own CS gate puts the cascode's drain-gate
   capacitance across the whole stage. In exploration runs at ff_cold, whose
   scripts are not kept in the tree, K fell to -1.4 without neutralization
   and to -4.3 with 1 pF from each drain to the opposite gate. 0.45 pF keeps
   K at 2.32 there (``signoff run signoff/kotix.toml`` on commit 237af97). The
   ``no_neutralization`` attempt of ``make attempts`` shows the tie alone at
   tt and ss_hot.

The driver's cascode at its rating with C1 at 0.6 pF
   C1 at 0.6 pF, the pair with the lowest IMD3 on the interstage map at
   L1 = 12.2 nH, left the driver's drain so lightly loaded that at P1dB its
   cascode reached 1.0002 of its 3.3 V rating at ff_cold (``signoff run
   signoff/kotix.toml`` on commit 4a1188c). C1 is 0.73 pF, between the map's
   -27.6 and -24.9 dBc, and the stress at ff_cold fell to 0.95.

P1dB at ss_hot still short of 14 dBm
   With the tie, the neutralization, the split cascodes and VCAS at 1.15 to
   1.18 V, P1dB is 14.29 dBm at tt, 12.94 at ss_cold, 8.61 at ss_hot and
   16.37 at ff_cold, and PAE is 20.9, 19.2, 8.5 and 25.0 % (``signoff run
   signoff/kotix.toml`` on commit af86593). At ss_hot the cascode under a
   gate of at most 1.18 V is at its weakest and the main stage compresses
   first (The power limit). ``make attempts`` (results/attempts.md) applies
   each attempt to a copy of that tree and runs the sparam and ramp benches at
   tt and ss_hot. Each is recorded with its figures at ss_hot:

   1. Each cascode as one 200-finger device, as the first cut drew it: P1dB
      -0.90 dBm, PAE 1.1 %, gain 12.8 dB at 2.3 GHz.
   2. The first cut's divider of 2 pF against 6 pF in place of the tie: gain
      23.0 dB at 2.05 GHz but P1dB 2.10 dBm and PAE 2.1 %.
   3. The tie without neutralization: P1dB 8.95 dBm and PAE 9.0 %, but the
      gain at 2.3 GHz falls to 14.8 dB, and K is below 1 at ff_cold in the
      exploration runs noted above.
   4. A 3 mm cascode (thirty devices): P1dB 9.25 dBm and PAE 9.3 %, the best
      at ss_hot, but the gain at 2.3 GHz falls to 13.1 dB. Retuning L1, C1 and
      L2 in exploration runs did not bring the worst gain over the band and
      corners above 15.5 dB (runs not kept in the tree).
   5. The cascode gate fed through 2 pF from the driver's drain: P1dB -4.39
      dBm and gain 7.4 to 10.0 dB, since the feed loads the driver's drain.
   6. The transformer sized for 60 ohm (2.3 nH a winding): P1dB 8.51 dBm and
      PAE 8.3 %, no better than 2.4 nH.

   Not fixed at ss_hot; the rows stay in the pending list with these figures.

Gain below 16 dB at ss_hot
   The first whole-circuit run gave 15.4 dB of transient gain at ss_hot and
   12.8 dB of |S21| at 2.3 GHz there, against 18.2 dB and 17.3 dB at tt: the
   stages' gm falls with temperature at constant current. We raised the
   driver from 5 to 8 mA a side (6 mA more at rest, 46.5 mA in all) and
   re-tuned L1, L2, the balun and the feedback for the worse of tt and ss_hot
   across the band. That gave 16.4 dB at ss_hot, but 2.3 GHz there was still
   15.1 dB.

The detector's tap detuned the output transformer
   The transformer's shunt capacitor at RFOUT was sized (1.2 pF) before the
   detector was added, and the detector's tap puts about 0.46 pF more on the
   same node, which pulled the output tuning down and cost 2.3 GHz most. The
   shunt capacitor is now 0.4 pF, and |S21| at 2.3 GHz and ss_hot went from
   15.1 to 16.3 dB.

K below 1 once VSS came through its bond wires
   With the ideal bench ground replaced by four 0.8 nH wires (0.2 nH in all),
   K fell from 5.61 to -0.27 near 1.41 GHz at tt (``signoff sim
   signoff/kotix.toml sparam --corner tt``). The balun's primary and the
   transformer's secondary returned their f0 current through the same VSS
   wires, and the 0.2 nH they shared closed a loop from the output back to the
   input. Both windings and the shunt capacitors beside RFIN and RFOUT now
   return to their own pins, RFIN_GND and RFOUT_GND, the ground pads of each RF
   port's ground-signal-ground group. K is 1.9 at tt and 1.7 at ss_hot with the
   wires in place, and the least value moved to the 10 GHz end of the sweep.

ngspice has no pi in .param
   ``.param kx_w0 = '2*pi*2.05e9'`` stopped the run with a formula error.
   We write the number.

wrdata writes three columns per complex vector
   The sparam post read two columns per vector and refused the file. The
   reader now takes the sweep, real and imaginary part of each vector.

Bias block
----------

Clamp reference collapsed
   A ladder of seven pmos diodes as the VCAS clamp reference ran deep below
   threshold at ss_cold, so the reference sat at 1.02 V and pulled VCAS down
   at tt. Replaced by an rsil ladder at 20 uA.

Replica currents read low
   Single narrow replica fingers carry 11 to 15 % less per micron than the
   stage fingers, so the IQ readings came out at 0.84 to 0.90 of the stage's
   current over its ratio. The replica CS widths are set from simulation over
   the four corners.

Branch currents low at ss
   The pmos master needed 1.29 V of VSG at ss_cold and left its nmos sink in
   triode, so every branch ran 7 % low. The pmos is 2.5 times and the nmos
   reference 4 times wider.

Main CS drain too low at ff_cold
   With a 150 um top resistor in the VCAS divider the main CS drain sat at
   0.129 V. The top resistor is 180 um.

Clamp offset
   With an exact 5/7 tap the clamp amplifier's offset put VCAS at 1.1801 V at
   ss_cold. The top two ladder segments are 1.3 % longer.

VCASD short at ss_hot
   A 50 uA VCASD source ran into triode and left the driver CS drain at
   0.27 V. A 200 uA source and a smaller bottom diode helped but did not fix it
   with a 240 um driver cascode, so the driver cascode is now 400 um.

IBDET slope too weak
   An lv diode with an 860 um rsil gave a hot-to-cold ratio of 1.29. An hv
   diode with a 1400 um rsil gives 1.54.

Clamp impedance peaking
   With 0.15 pF of compensation the VCAS impedance peaked at 1.7 kohm near
   18 MHz. The compensation is 2.4 pF.

Driver replica 19 % high after the driver grew
   When the driver CS went from 40 to 160 um, the 7.2 um replica read 17 to
   20 % above the driver current over 50, and IQ_DRV left its limit at
   ff_cold. The replica is 6.05 um.

Operating point only through ngspice's fallbacks
   Every whole-circuit run starts its operating point with a singular-matrix
   warning at the VCAS divider's tap (cas_gate, a node held only by two rsil
   and a gate) and needs gmin stepping, and at ff_cold the testmode deck needs
   the transient fallback. The solution it reaches is the same bias that the
   transients settle to, and every idle figure is read from a transient. Not
   fixed yet.

ngspice hides a node behind a measure of the same name
   A measure named ``vcas`` hid ``v(vcas)`` in later expressions. Measures and
   nodes get different names.

The bandgap's start-up outlasted the function bench's early reading
   The bias block starts from a bandgap, and VCAS needs up to 1.4 us after
   the supply ramp to settle at ss_hot (``loops``). The function bench read
   VCAS before VDDD at 1.45 us, 0.95 us after the ramp, so the shift it
   printed (53.8 mV at ss_hot) was the loop settling, not a switch closing.
   VDDD now comes up 2 us after the ramp and the reading is taken 1.95 us
   after it.

VCAS spread 13 mV rms over mismatch
   With the clamp holding VCAS at 0.93 of the bandgap, eight fixed-seed
   samples of the testmode bench put VCAS between 1.130 and 1.184 V at tt and
   ss_cold, and a plain operating-point sweep of 32 seeds gave 12.7 mV rms.
   The bandgap amplifier's offset reaches VBG about nine times larger, and
   its 40 um2 input devices and 12.5 um2 mirror set most of it. The input
   pair is now 640 um2 a side and the mirror 200 um2, which leaves 4.0 mV rms
   over the same 32 seeds, and the divider moved to 0.92 of VBG to keep the
   corners between 1.160 and 1.175 V.

The wider bandgap amplifier rang after a kick
   The larger pair and mirror added poles near the 4 MHz crossover, and the
   loops bench read 37 % undershoot after a kick on VBG at ss_cold (30 %
   allowed). Cc is now 3.8 pF with a 15 kohm zero resistor, which reads 6 to
   14 % over the corners.

The bandgap held its zero state with VDD already up
   A defect run whose operating point failed at ss_cold came out of ngspice's
   transient fallback with the bandgap off, so VCASD was 0 and VCAS sat at
   the supply. Started with VDD up and the bandgap off, the bias came up only
   after more than 5 us at tt and not within 30 us at ff_cold: the 40 nA
   bleed cannot charge the compensation capacitor against the output
   device's leakage, and the power-up kick only works while VDD ramps. A
   detector now pulls the amplifier's output down whenever VBG sits below
   an nmos threshold, fed from a 1 uA pbias leg that does not need the
   bandgap. From the same state the bias is up within 11 ns at tt, ss_hot
   and ff_cold. The same start at ss_cold stops ngspice in its first time
   steps (the kit's pnp at zero current and -40 C), so at ss_cold it was
   checked with a 50 us supply ramp instead, which the kick cannot help.

A series switch in VB_MAIN did not close at ss_cold
   The first way to turn the main stage off kept the VB_MAIN diode running
   and cut the stage's gate net from it with an hv nmos. With its gate at VDD
   and VB_MAIN at 0.68 V, the switch had about 1 V of VGS at 1.65 V and
   -40 C, near its threshold, so VB_MAIN's start-up took 1.88 us (1.5 allowed)
   and its low-frequency impedance rose. The stage's gate net is now grounded
   by a shunt switch, as the driver's is, and the VCAS loop compares its own
   copy of the main gate bias, which the test mode never touches.

The loops bench's first time step at ss_cold
   Started from zero with uic, the loops bench stopped at its first time step
   at ss_cold with the wider bandgap amplifier (the kit's pnp at zero current
   and -40 C). The operating point is now solved with VDD at 0, which differs
   from the old start only in IREF's own diode being charged.

The VCASD source below its saturation voltage at ss_hot
   The driver CS needs VCASD near 1.56 V at 1.65 V and 105 C to keep 50 mV
   over its saturation voltage, and a pmos source from the supply needs about
   0.13 V even in weak inversion, so both cannot hold. The driver's margin
   was kept, since VCASD at 1.52 V cost the 2.3 GHz gain row; the source runs
   at about 80 mV there. Not fixed.

Detector
--------

Detector bias in weak inversion
   The first sizing (W/L of 12 at a diode ratio of 6) sat at a VGS of 0.42 V
   against a threshold near 0.17 V for the long lv devices, so it was not in
   clean strong inversion. A narrower diode gives about 0.25 V of overdrive.

RF on the shared diode node
   RF leaked back through the sense gate's resistor onto the diode node
   shared with the replica, about 0.46 of the gate swing. 1 pF on that node.

Replica drain near the thin-oxide rating
   Without cascodes the replica drain sat at 1.54 V at ff_cold, 0.93 of the
   thin-oxide rating. Each branch has an hv cascode with its gate on VDD.

Cascode source swinging to 5 V
   With the cascodes alone, the node between cascode and sense device swung
   0.1 to 5 V and VDET collapsed to 0.5 V at ss_cold and 14 dBm. 1 pF from
   that node to VSS.

A rising IBDET makes the temperature error worse
   The plan expected an IBDET rising with temperature to cancel the load's
   coefficient. In this strong-inversion detector the sense gain goes as
   mobility times R, and more current lowers the effective mobility, so the
   error at ss_hot grows from 1.20 dB with a flat IBDET to 1.41 dB at +0.3 %/K
   and 1.83 dB at +0.6 %/K (ideal IBDET, nominal sample). The bias block still
   gives +0.3 %/K and the bench meets the row with 2.12 dB at worst; a flat or
   falling IBDET is the better choice and is not made yet.

Benches
-------

The ramp's reference gain was read while the networks rang up
   The first ramp took its small-signal gain from the first windows after the
   source started, while the balun, L1, L2 and the transformer were still
   ringing up, so it read 0.4 dB low and put P1dB 0.9 dB high (-2.93 dBm
   against -3.81 dBm from a settled stepped CW run at tt on the first cut).
   The ramp now holds its input at -36 dBm for 40 ns and takes the reference
   over the last 10 ns of that hold, where the gain moves by less than
   0.005 dB (``ramp.ref_settle_db``).

The up-ramp read low by its own slope times the group delay
   An output window compared with the input window of the same instant is
   about 1 ns late, and at 0.18 dB/ns of ramp that puts P1dB 0.9 dB low
   against the stepped CW run (-5.16 against -4.28 dBm at tt). The post
   script measures the envelope delay in the low hold and compares each output
   window with the input one delay earlier; ``python3 scripts/cw_check.py
   --corner tt`` then gave -4.19 dBm from the ramp against -4.28 dBm from the
   CW steps.

ngspice ran the function transient twice
   With ``.meas`` lines in the deck beside a control block, ngspice ran the
   transient once for the deck and once for the block, and every ``param=``
   measure of the second pass failed. The measures moved into the control
   block.

Test mux and sequencer
----------------------

A plain thick-oxide TG barely conducts at 0.9 V
   From 1.65 V at ss, -40 C, a TG of 10 um devices is 1.9 Mohm at 0.9 V
   because of thresholds and body effect. Each switch is an nmos beside two
   series pmos in their own well, which follows the signal while closed.

Replica readings could not see the stages
   With only replica stacks behind the test pin, a missing main CS half, a
   grounded main cascode gate, a missing driver CS half and a grounded driver
   cascode gate each read fails = 0, while the supply current moved by 14 mA
   for a dead main half. The sequencer now turns each stage's gate bias off
   in its own state, so the tester reads each stage's current as a step in
   IDD, and the replicas sit on the stages' own gate and cascode nets.

VB_MAIN's production limit missed a crossing
   Set from the four sign-off corners alone, VB_MAIN's lower limit of 0.50 V
   failed a good die at the ff_hot_low crossing, fast transistors at 105 C
   and 1.65 V, where VB_MAIN reads 0.498 V (``make crossings``). The limits
   now cover the crossings too, and VB_MAIN's is 0.45 to 0.75 V.

The tester's meter left TEST inside a reading
   The testmode deck opened its voltmeter relay 50 ns before the end of the
   VCAS state's low half, while TCK was low, although its comment said every
   relay moves while TCK is high. The relays now move in the first 0.2 us
   of the next state's high half; the readings moved by at most 0.002 mV.

vlnggen names its library after the first .v source
   With .sv sources it wrote a hidden library. The build script hands it .v
   links.

A stale include next to the deck
   ngspice resolved ``.include kotix_mux.sp`` in the folder it was started
   from before the including file's own folder, so an old scratch copy was
   simulated. Runs start in an empty folder.

The drawn core
--------------

Figures here are from the drawn core's extraction unless the schematic is named.

Wide fingers cost the main stage 3 dB of P1dB
   To keep Magic's one-device-a-finger extraction near 200 devices, a draw
   used 50 um cascode fingers and 20 um CS fingers, with the schematic changed
   to match. The ramp at tt gave 11.87 dBm (PAE 13.0 %), and the schematic with
   the same fingers 11.33 dBm, against 14.37 dBm before. The model's gate
   resistance grows with the finger width (PSP's RSHG term, one third of the
   finger over two contacts a finger), so the cascode's gate was no longer an
   AC ground. The fingers are back to the schematic's 5 and 10 um, and the
   extraction's identical fingers are merged with m instead (scripts/
   reduce_extraction.py), which keeps each finger's own gate resistance.

Three metals of strips coupled the main drain to its mid node
   With Metal1 to Metal3 on every strip (the 50 um draw), the extraction put
   708 fF between each main drain and its cascode's source (the mid node), and
   gain at 2.3 GHz fell to 15.81 dB at ss_hot. The cascode rows now have
   Metal1 strips under Metal2 buses: 221 fF with the final 10 um fingers,
   against 409 fF with Metal1 and Metal2 strips.

The feedback resistor crossed the main stage's tap ring
   Four 71 um segments reached into the ring, whose active and pSD cut the rsil
   body in two: Magic saw a second, shorted resistor on each side and LVS
   failed. The resistor is now six 47.6 um segments below the ring.

The neutralization crossings shorted the two cascode gates
   Each side's crossing ran through the other side's via stack on its way
   across the axis, so LVS found cgg_p and cgg_n as one net. The crossings now
   run below the stacks, one on Metal2 and one on Metal3.

The substrate was a net of its own
   The tap rings reached the Metal1 spine and the CS sources the Metal5 spine,
   and nothing joined the two, so LVS reported the bodies on an untied
   substrate. Via stacks now join the spines away from the crossings.

Overlapping via fields
   Two stacks that overlapped each placed its own centred via array, and the
   misaligned vias broke V3.a, V3.b and M4.c1. Every via field now sits on the
   cell's own grid for that via, so overlapping fields share their vias.

An rsil length off the 5 nm grid
   285.7 um in six segments is 47.6167 um; the PCell drew it off grid and the
   DRC deck flagged GatPoly, Cont, Metal1, EXTBlock and PolyRes. Segment
   lengths are rounded to 5 nm (LVS does not compare resistor bodies).

The tie cap was too large for one MIM
   The 20 pF tie at 115.4 um a side is 13,317 um2 of MIM, over the kit's
   5625 um2 a device (MIM.g). Each tie is four 57.7 um caps, and the schematic
   says so.

Too little metal for the main CS's VSS current
   The first draw took the CS source bus to the axis on Metal5 alone, 9.5 um
   or 19 mA, against about 35 mA a side on average at P1dB. The source buses
   now reach the axis on Metal4, Metal5 and TopMetal1, and VSS leaves the core
   on TopMetal1 and TopMetal2 down the axis.

Slit and latch-up rules
   A 35 um Metal5 strap and a TopMetal1-2 plate over the four cascode rows
   were wider than the 30 um allowed without slits (Slt.c), and the far end of
   the main CS was 22 um from a tap (LU.b). The strap is 20 um, the plate is
   one 4.5 um strip a row on a 28 um spine, and tap strips cross the ring
   beside the CS and beyond the cascode rows.

The middle of the inner cascode rows far from a tap
   The middle of the second and the third cascode row of the main stage was
   up to 27 um from the nearest tap, against the 20 um of LU.b. The kit's
   deck as the sign-off runs it flags only an N+ region no part of which is
   within 20 um of a tap, so the sign-off passed it. A third tap strip now
   runs across the rows between those two rows' gate bars.

The extraction step on a fresh build tree
   ``make extraction`` failed on a tree with no build/extracted folder, since
   scripts/reduce_extraction.py opened its output without making the folder;
   earlier builds had left the folder behind. The script now makes it, and the
   clean clone of the final CI run builds it from nothing.

Power across the band
---------------------

Figures here are from the extracted core, ``make signoff`` on commit
c69f44d, unless another run is named.

The slow corners rested the main CS in triode
   With VCAS at 0.92 of the bandgap (1.160 V at -40 C, 1.175 V at 105 C) the
   cascode's VGS at 14 mA left the main CS drain at 0.159 V at ss_cold and
   0.188 V at ss_hot, under its VDSAT of 0.18 and 0.21 V, and the gain
   drooped from small signal. No temperature slope of the rest current
   serves both slow corners and ff_cold. The bandgap now sits at its zero-TC
   point, so VCAS is 1.171 V at every corner, and an amplifier trims the main
   rest current down from 14 mA a side wherever the replica CS's drain falls
   below a target near its VDSAT. The drain now rests at 0.182 V at ss_cold
   and 0.208 V at ss_hot, and P1dB at ss_cold is 14.79 dBm (13.98 on commit
   c60f5c4, with L2's change below as well). The ``no_trim`` attempt of ``make
   attempts`` is the same circuit without the trim.

A flat headroom target cut ss_cold to the sink's limit
   The first target was a 0.2 V tap on the VCAS divider, flat over
   temperature. The CS's VDSAT rises with temperature (0.185 V at -40 C,
   0.221 V at 105 C at tt), and at -40 C the cascode's VGS hardly moves with
   current, so at ss_cold the trim ran into its 60 uA limit and left the stage
   at 10.4 mA a side while its drain still sat under 0.2 V (whole-circuit
   operating point on the working tree, not kept). The target is now a
   bandgap current in rsil, a third of it PTAT, which rises 0.2 mV/K with
   VDSAT, and ss_cold rests at 11.8 mA.

The old production limits failed good dies after the trim
   With the slow corners at about 12 mA a side, the testmode bench's
   mismatch samples at ss_cold read IDD down to 38.2 mA and a main step of
   21.0 mA, under the limits of 39 and 21 mA, and two of eight samples
   failed (``signoff sim`` of the testmode bench on a copy of commit
   3952d61's tree). The limits were derived again by their rule, the corners
   widened by four sigma of the samples, and ``make defects`` still catches
   every defect but the single missing finger (doc/test_mode.rst).

The VB_MAIN step row read microvolts once the trim took the step out
   The loops bench's VB_MAIN step row measured the settling to within 1 % of
   the step that remains 1.4 us later. Where the trim acts, it returns
   VB_MAIN to its level, so the remaining step was a few percent of the
   excursion, and at ss_cold the row read 1378 ns and 7497 % of overshoot
   for a clean, overdamped return (``signoff sim`` of the loops bench on a
   copy of the working tree before commit 3952d61, with the trim's output
   capacitor at 2 pF). Where the step no longer holds half of its
   excursion, the band is now 1 % of the excursion and the overshoot is the
   swing past the final value on the way back, against the excursion. Where
   the step holds, the row reads as before. The trim's 2 pF output capacitor
   also made the return slow (about 0.3 us a time constant), and 0.2 pF
   brings it within 572 ns at worst.

The power-limit benches had stopped at the split tie
   ``make power`` edits the main stage's file to probe its gate currents,
   and its edits still looked for one tie capacitor a side after the tie
   became four 5 pF units, so every stage bench failed before it ran. The
   edits now take every unit of the tie. The bias block's own operating point
   also replaces the ideal 1.18 V and 14 mA that the benches assumed.

P1dB at the band's top
   At 2.3 GHz P1dB was 12.83 dBm at tt and 13.15 at ss_cold. The main stage
   compresses there about as at 1.95 GHz, but the interstage, whose gate
   swing grows with drive and hides part of it at 1.95 GHz, gave much less
   of that growth at 2.3 GHz. Retuning the output transformer's windings and
   capacitors in 27 exploration runs (``signoff sim`` of the ramp and sparam
   benches on the bias and L2 of commit 144c9a2, not kept in the tree) lifted
   2.3 GHz at tt to at most 13.65 dBm, and every tuning that lifted it put
   the ff_cold stress over 1 at 1.8 or 1.95 GHz (1.003 to 1.060) or the
   ff_cold gain at 1.8 GHz under 16 dB. The primary's inductance is also what
   the drains' 2f0 common mode sees (a sixth of it a side): 0.1 nH added at
   the centre tap alone took 2.3 GHz at tt from 12.83 to 11.98 dBm, which is
   why the hand model's 3.3 nH windings gave 12.45 dBm although they show
   69 ohm at 2.3 GHz (the ``transformer`` attempt). L2 at
   2.8 nH instead of 3.2 nH puts the gate's tank above the band: P1dB is
   14.18 dBm at tt and 14.80 at ss_cold at 2.3 GHz, and 14.78 to 15.25 at
   1.8 and 1.95 GHz. Below 2.8 nH the ff_cold stage expands further and its
   cascode passes its rating at P1dB (1.010 at 1.95 GHz with 2.6 nH, an
   exploration run, not kept). The band work moved the model's IMD3 by 1.5
   to 2.2 dB toward the row at every corner, to -28.99 dBc at tt and -23.23
   at ss_hot, most of it with L2: the trim alone moved it by 0.2 to 0.4 dB
   at the slow corners (exploration runs, not kept). On the interstage map
   (``make interstage``, schematic at tt) the pairs beside the design went
   from -27.64 and -24.91 dBc to -23.71 and -23.32 dBc, with no pair left at
   -30 dBc. L1 has not been retuned for it; P1dB across the band came first.

A main stage at 16 mA rested tt in triode
   Raising the trim's cap to 16 mA a side gave ff_cold a flatter gain (stress
   0.987 against 1.010 at P1dB with L2 at 2.6 nH), but at tt the stage then
   rests with its CS drain at its VDSAT and P1dB fell to 14.48 dBm at
   1.95 GHz and 13.60 at 2.3 GHz (``signoff sim`` of the ramp on copies of
   the working tree with the cap raised, not kept). The cap stays at 14 mA.

P1dB at ss_hot after the band work
   With the trim, VCAS flat and L2 at 2.8 nH, P1dB at ss_hot is 10.02 dBm at
   1.95 GHz, 10.75 at 1.8 GHz and 11.62 at 2.3 GHz, and PAE 11.8 %. The
   slow, hot main stage compresses from small signal, the interstage hides
   less of it than at the other corners, and at 2.3 GHz the largest output
   is 13.9 dBm (The power limit). ``make attempts`` (results/attempts_band.md,
   extracted core, commit c226043) records the attempts on the whole circuit,
   each at tt, ss_cold and ss_hot at 1.95 and 2.3 GHz. At ss_hot:

   1. Without the trim (14 mA a side at every corner): 9.00 and 10.53 dBm,
      PAE 9.3 %; ss_cold falls to 13.89 dBm at 1.95 GHz.
   2. The trim's target 15 % higher: 10.36 and 11.76 dBm, PAE 12.6 %, gain
      at 2.3 GHz 16.45 dB. It also trims tt, and the model's IMD3 then reads
      -25.28 dBc at ss_cold and -28.69 at tt, 0.3 dB inside the row at
      ss_cold (``signoff sim`` of the model bench on copies of the tree with
      the target raised, not kept), so the target stays.
   3. L2 at 3.2 nH: 10.25 and 9.32 dBm; tt falls to 12.65 dBm at 2.3 GHz.
   4. L2 at 2.6 nH: 9.71 and 12.53 dBm; ff_cold's cascode passes its rating
      at P1dB (1.010 at 1.95 GHz in an exploration run, not kept).
   5. The transformer at the hand model's 3.3 nH, 0.4 pF and 0.5 pF: 9.27 and
      11.49 dBm, and tt falls to 14.40 and 13.43 dBm.

   None reaches 14 dBm at ss_hot. The best figures among them, 10.36 dBm at
   1.95 GHz (target raised) and 12.53 dBm at 2.3 GHz (L2 at 2.6 nH), each
   cost a row that the design meets, and the rows stay in the pending list
   with them.

P1dB at 2.3 GHz with typical transistors at 1.65 V
   No bench ran typical transistors at 1.65 V, since the locked corners take
   1.65 V only with slow ones, and there P1dB at 2.3 GHz is 12.54 dBm on the
   extracted core (``signoff sim`` of the ramp at tt with vdd=1.65 and
   fc=2.3g on commit 7676cde). The driver's drains rest at VDD and swing to
   0.43 V above ground at P1dB, where the driver's cascode is in triode at
   the current peak. The project row p1db_low_supply now holds the case.
   ``python3 scripts/attempts.py low_supply`` (results/attempts_low_supply.md,
   schematic, where the design reads 12.73 dBm) records the attempts:

   1. C1 at 1.0 pF, which asks less swing of the driver for the same gate
      drive: 13.99 dBm, but 1.95 GHz at tt falls from 14.29 to 11.82 dBm,
      1.8 GHz at ss_cold from 13.57 to 8.78 dBm, and the gain at 2.3 GHz at
      ss_hot to 15.13 dB.
   2. The driver's cascode at 600 um: 13.37 dBm, with 16.20 dB of gain at
      2.3 GHz at ss_hot. In an exploration run with C1 at 1.0 pF (not kept)
      it raised the stress at P1dB at ff_cold by 0.03, where the extracted
      design reads 0.996.
   3. The driver at 9.6 mA a side: 12.35 dBm, since more gain asks more
      swing of the same drains.
   4. The driver scaled by 1.5 (CS 240 um, cascode 600 um, 12 mA): 13.07 dBm,
      and 13.89 dBm with C1 at 0.85 pF, which takes 1.8 GHz at ss_cold to
      12.33 dBm.
   5. C1 at 1.0 pF, the driver's cascode at 600 um, L2 at 2.6 nH and 1.8 pF
      across the driver gates: 15.03 dBm, with 16.70 dB of gain at 2.3 GHz at
      ss_hot, but 11.75 dBm at 1.95 GHz at tt and 7.80 dBm at 1.8 GHz at
      ss_cold.

   A larger C1 spares the driver at the band's top and takes away the
   interstage's growth with drive that hides the main stage's compression at
   its low edge (The power limit). None of the attempts reaches 14 dBm at
   2.3 GHz without a larger loss elsewhere, so the circuit is unchanged and
   the row stays in the pending list with its best figure.

Model and faults
----------------

The model's in-channel response ran past its S21 sweep
   The first model bench run at tt stopped: the 16-QAM record at 16 samples a
   symbol spans +/-64 MHz, so at 1.8 GHz the response was asked for at
   1.736 GHz while S21 had been swept from 1.75 to 2.35 GHz. The bench now
   sweeps S21 from 1.7 to 2.4 GHz at 10 MHz steps, and the model raises an
   error rather than hold the edge value.

A replica slip that halves the main current hardly moves IMD3
   The first planted model fault drew the main replica CS with two fingers,
   which rests the main stage at about half its current. At tt the model's
   IMD3 went from -30.9 to -25.6 dBc, still inside the -25 dBc row, and the
   stage's P1dB rose to 16.1 dBm with 3 dB less gain. With four fingers (a
   quarter of the current) IMD3 reads -22.5 to -21.2 dBc at every corner.

The model fault cannot be caught while imd3 misses at ss_hot
   The sign-off counts a fault as caught only where its row passes without
   it, and the imd3 row misses at ss_hot by 0.3 dB (the slow, hot main stage
   droops from small signal). A second entry aimed at the stretch ACLR row
   judged nothing, because a fault run leaves stretch rows out. We removed
   that entry and listed the fault as pending; it counts once imd3 is met at
   every corner.
