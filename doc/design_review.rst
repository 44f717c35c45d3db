Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and again after the first whole circuit had run
(DR15 onward). Each row below is one fault they showed, with its failing
case, how severe it is, the fix taken into the plan, and the test or run that
covers it. "Open" means the test has not been run yet, or has been
run and the fix does not hold, and the figures say which. Figures are on
the schematic unless a row says "extracted"; the extracted figures of DR10,
DR11 and DR22 come from ``make signoff`` on commit 523f4e7 (2026-12-22, 08:23
to 08:37 UTC), and the schematic figures beside them from ``signoff sim
signoff/kotix.toml sparam function ramp testmode loops detector --schematic``
on the same commit (11:41 to 11:51 UTC). Other sign-off figures come from
``signoff run signoff/kotix.toml`` on the tree that carries this table, and
review figures from ``python3 scripts/review.py`` on the same tree.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 34

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR1
     - A 640 um main cascode with its gate fixed below 1.2 V cannot carry the
       14 mA rest current with the CS in saturation, nor the class-AB peak
     - Blocks gain, P1dB, PAE
     - 2 mm cascode at L = 0.6 um, gate at VCAS through an rsil and driven in
       phase from its own CS gate through a cap_cmim divider; VCAS from a
       replica holding the CS drain at 0.15 V or more
     - Review script, one main side with its drain at 0.6 V and the CS gate
       swept: peak 38.5 mA at tt and 36.5 mA at ss_cold against the 84 mA
       needed, rest drain 0.179 V and 0.152 V. The rest current is carried and
       the peak is not. ``ramp`` P1dB is -2.9 dBm at tt and -4.5 dBm at
       ss_hot. The fix did not hold and is superseded by DR15
   * - DR2
     - An 80 um driver cascode at VCAS leaves the driver CS in deep triode
     - Blocks gain, function
     - Driver cascode on its own bias VCASD, 400 um after the first cut
     - Review script, whole circuit at rest, driver CS drain against its
       saturation voltage: 0.447/0.242 V (tt), 0.380/0.223 V (ss_cold),
       0.314/0.262 V (ss_hot), 0.489/0.233 V (ff_cold). ``function`` gain
       19.0 dB at ss_cold. IQ_DRV tracks the driver within 2.5 to 4.0 % over
       the corners (``testmode``). The main CS sits at the edge of saturation
       at rest, 0.195/0.200 V at tt and 0.162/0.192 V at ff_cold
   * - DR3
     - Balun and transformer without tuning capacitors lose about 4.7 dB
     - Blocks gain, P1dB
     - cap_cmim tuning on both windings of both
     - Review script, each network alone between its design impedances at
       1.8/2.05/2.3 GHz: balun 2.03/1.64/2.16 dB (wcs) and 2.76/1.67/1.46 dB
       (bcs), transformer 3.39/2.36/1.69 dB (wcs) and 3.93/2.89/2.12 dB (bcs).
       The transformer's RFOUT shunt (0.4 pF) is sized to go with the
       detector's 0.46 pF tap, which this test of the network alone leaves out;
       with the 1.2 pF it had before, it lost 2.32/1.51/1.19 dB (wcs). Over the
       1.5 dB budget at the band edges; the gain rows still hold at every
       corner
   * - DR4
     - The transformer tap sees the 1 nH supply at 2f0, near 1 V of ripple
     - Blocks stress
     - 148 pF of cap_cmim at each tap in series with 1.4 ohm of rsil
     - Review script: tap impedance at most 0.79 ohm from 3.5 to 4.7 GHz at
       tt. ``ramp`` at ff_cold: 2f0 on the tap 18.3 mV at P1dB (16.4 dBm) and
       stress_ratio 0.95. Met
   * - DR5
     - A detector tap sized only by an upper bound overstresses the sense gate
     - Risk for stress and detector error
     - Tap as a divider, 0.54 pF into 1 pF and the gate
     - ``ramp`` rates every MOS device of the circuit; the detector's worst is
       0.72 at ff_cold at P1dB. ``detector`` error at 14 dBm is within the
       row at every corner
   * - DR6
     - The stress rule and the hv lengths at ff_cold
     - Blocks stress at ff_cold
     - Every pair rated as the kit rates it; hv devices that see more than
       1.65 V drawn at L of 0.6 um (nmos) or 0.5 um (pmos)
     - Known-answer tests of the ratings in ``tests/test_measure.py``;
       ``ramp`` stress_ratio 0.82 (tt), 0.74 (ss_cold), 0.59 (ss_hot) and
       0.95 (ff_cold, the main cascode). With C1 at 0.6 pF the driver's
       cascode reached 1.0002 there, which set C1 at 0.73 pF. The crossings
       are in doc/crossings.rst
   * - DR7
     - A trim at the corner's own temperature hides the temperature error
     - Risk, the bench passes while the circuit fails
     - Every sample trims at 10 dBm and 27 C, then sweeps at the corner's
       temperature
     - ``detector``, 8 samples a corner: worst 0.71 (tt), 1.32 (ss_cold),
       2.13 (ss_hot), 1.46 dB (ff_cold). At ss_cold a trim at -40 C read
       0.10 dB against 1.04 dB with the trim at 27 C, a 0.94 dB difference
       (earlier detector without cascodes). A rising IBDET makes this
       detector's temperature error larger, not smaller (failure notes)
   * - DR8
     - K and Delta cannot see common-mode loops through the centre taps
     - Risk
     - ``sparam`` prints the impedance peaks at VDD, VB_MAIN and VCAS; the
       decoupling is damped
     - ``sparam`` in the CI run of commit 782d6e7: VDD peaks at 2.7 to
       4.0 ohm near 0.3 GHz; VB_MAIN 84 to 86 ohm and VCAS 42 to 51 ohm,
       both at the 0.1 GHz end of the sweep (the bias nodes are resistive
       there). The loop probe and the idle spectrum after a VDD step are
       open and in the pending list
   * - DR9
     - Level shifters with no VDDD can close two or more switches
     - Risk
     - Shifters without a latch, whose weak pull-up holds every switch open
       from VDD alone
     - ``function`` ramps VDD with VDDD at 0 and brings VDDD up 2 us later,
       once the bias has settled; VDDD draws no current at rest. Before VDDD
       against settled, VCAS moves 0.06 mV (tt), 0.13 (ss_cold), 1.58
       (ss_hot) and 0.001 mV (ff_cold), VB_MAIN at most 0.85 mV, and the
       quiescent current at most 0.04 mA. The stage-off switches of the test
       mode sit behind shifters of the same kind
   * - DR10
     - The CPU budget ignored the extracted core
     - Blocks CI time
     - Budget on the extracted netlist, plain devices with wide fingers
     - Extracted: Magic gives 700 MOS fingers in the core (28 dummies), which
       scripts/reduce_extraction.py merges into 20 instances, so the extracted
       circuit keeps the schematic's device count. Ramp 198 to 277 s a run
       extracted against 171 to 227 s on the schematic, function 97 to 106 s
       against 71 to 79 s, testmode 37 to 47 s against 27 to 36 s (8 runs at
       once on 8 cores; Simulation cost). The whole ``make signoff`` took
       13 min 48 s on 8 cores. Open in part: no run on 2 cores was made
   * - DR11
     - Planted faults rerun their rows on a share of the cores
     - Blocks CI time
     - Faults budgeted, the model fault aimed at imd3
     - Open in part. In ``make signoff`` on commit c60f5c4 (19:26 to 19:52
       UTC, extracted core, 8 cores shared with other runs) kotix.toml's
       faults check took 451 s for its four entries: the test mode's circuit
       fault caught at every corner, the logic fault (select gate dropped)
       caught with 336 failed checks, and the model fault (main replica CS
       drawn with four fingers), which moved the model's IMD3 to -22.5 to
       -21.2 dBc at every corner, the longest at 450 s since it reruns the
       model bench four times. That fault cannot count as caught while imd3
       misses at ss_hot without it (pending list). The layout fault took 8 s
       of kotix_core.toml's check on commit 523f4e7. No run on 2 cores was
       made
   * - DR12
     - The detector bench could not fit a trim and thirteen points into 20 s
     - Blocks CI time
     - VDET and VDREF read at the detector, power stepped in one transient
     - ``detector`` sample: 38 to 50 s of sweep and 8 s of trim on one core.
       The logs print no time-point count
   * - DR13
     - ngspice holds its largest step at TSTEP
     - Risk
     - TSTEP of 1 ns in ``function`` and 10 ns in ``testmode``
     - ``function`` takes 27.7k to 29.3k transient time points a corner, most
       of them in its kicks and 200 ns of RF, against about 10k expected
   * - DR14
     - The gain budget misses the stretch window
     - Stretch rows only
     - 19 dB at tt, 17 dB at the worst band edge, gain flattened through the
       bias
     - ``sparam`` at 1.8/2.05/2.3 GHz: 19.5/21.8/20.6 dB (tt),
       21.5/22.6/19.8 dB (ss_cold), 19.0/20.9/16.9 dB (ss_hot),
       18.2/20.1/20.3 dB (ff_cold). Spread 5.7 dB. The model's gain over the
       band, from S21 at 10 MHz steps on commit c60f5c4: 19.86 to 22.92 dB
       (tt), 20.34 to 23.41 (ss_cold), 16.99 to 22.05 (ss_hot), 18.49 to
       21.21 (ff_cold), so gain_min_db holds the 16 dB floor and gain_max_db
       misses the 19 dB top at every corner; the spread over band and corners
       is 6.43 dB. Stretch rows, printed and unmet
   * - DR15
     - The first cut's cascode could not carry the current: P1dB -2.93 dBm at
       tt and -4.52 dBm at ss_hot, the CS drain at its saturation voltage at
       rest and the cascode gate following its CS gate by only 0.02 V
     - Blocks P1dB, PAE
     - Cascode gate tied to its own CS gate through 20 pF with 0.45 pF of
       cross-coupled neutralization, each cascode drawn as 100 um devices,
       because the kit's hv model puts a fixed 35 ohm on the gate of every
       instance, then VCAS flat at 1.17 V, the main rest current trimmed from
       its replica's headroom (DR35) and L2 at 2.8 nH (DR38)
     - ``ramp`` (``make signoff`` on commit c69f44d, extracted): P1dB 15.12 dBm at tt, 14.79 at ss_cold, 10.02 at
       ss_hot and 16.99 at ff_cold, against -2.93 and -4.52 dBm before; PAE
       24.4, 26.5, 11.8 and 27.8 %. Open at ss_hot, listed with the analysis
       in The power limit and the attempts in the design failures
   * - DR16
     - No test-mode state sees the RF stages
     - Blocks the test mode's purpose
     - IDD read in OFF, DRV_OFF and MAIN_OFF, where the sequencer grounds a
       stage's gate bias through a switch in the bias block; replica stacks
       on the stages' own gate and cascode nets
     - ``make defects`` (results/testmode_defects.md): a missing CS half and
       a grounded cascode gate of either stage each leave at least one
       reading outside its limit at every corner, for example the main step
       at 13.7 to 14.6 mA against 21 to 36 mA. Good dies pass at every
       corner and over eight samples at tt and ss_cold (``testmode`` and
       ``testmode_mismatch``, extracted), each stage back within 0.1 % of its
       rest current one state later (``testmode_drv_return``,
       ``testmode_main_return``), and the planted fault that wires the main
       stage's shifter to DRV_OFF is caught by ``testmode`` in the faults
       check. The defect runs are on the schematic
   * - DR17
     - The production limits pass a dead clamp and a broken detector
     - Blocks the screen
     - VCAS limited to 1.14 to 1.20 V, the detector zero limited as VDET -
       VDREF to -20 to 20 mV. The bandgap amplifier grew so that VCAS spreads
       about 4 mV rms over mismatch and fits those limits
     - ``make defects``: without the clamp's VCAS input or its tail VCAS
       reads 1.65 to 1.95 V, without its reference input 0.71 to 0.81 V;
       half the detector's sense device reads 193 to 353 mV of zero and the
       whole device 388 to 712 mV, at every corner
   * - DR18
     - VCASD was the supply through a pmos source in triode
     - Blocks gain at ss_hot, risk for stability
     - VCASD from an hv diode at the driver cascode's density over an rsil
       carrying a bandgap current, fed by a pmos in weak inversion, with
       16 pF of decoupling
     - ``loops``: VCASD 1.56 V (tt), 1.53 (ss_cold), 1.56 (ss_hot), 1.48 V
       (ff_cold), and the driver's gain rows hold. Open in part: at 1.65 V
       and 105 C the pmos source sits below its saturation voltage, because
       the driver CS needs VCASD near 1.56 V there
   * - DR19
     - The benches tied VSS to the ideal ground
     - Risk for stability
     - VSS through four 0.8 nH wires in every bench. That showed K of -0.27 at
       tt, since the balun's primary and the transformer's secondary returned
       their f0 current through the same wires, so both now return to their
       own pins beside RFIN and RFOUT
     - ``sparam`` with the wires: K of 1.81 to 2.32 and abs(Delta) of at
       most 0.944 at every corner (K was -0.27 at tt before the ground
       pins). ``function`` prints the differential ring a common-mode kick
       leaves, 0.30 mV at tt
   * - DR20
     - P1dB was checked at 1.95 GHz alone
     - Blocks P1dB over the band
     - The ramp also at 1.8 and 2.3 GHz, rows p1db_1800 and p1db_2300 held to
       14 dBm at every corner
     - ``ramp`` at 1.8 GHz: 14.30, 13.09, 8.08 and 16.31 dBm at tt, ss_cold,
       ss_hot and ff_cold; at 2.3 GHz: 13.05, 12.87, 8.39 and 15.56 dBm.
       Open with p1db
   * - DR21
     - A common-mode oscillation could pass every stability row
     - Risk
     - Common-mode and differential kicks into the main drains at idle in
       ``function``, a common-mode kick in the ramp's hold above P1dB, and
       rows on the ring's decay and on any tone that is neither the drive nor
       a harmonic
     - ``function``: the ring 40 ns after a kick is at most 1.4e-5 of itself
       (common mode) and 6.5e-9 (differential), and the largest spur in CW is
       -70.1 dBc at worst. ``ramp``: ring ratio at most 0.017 and spur at most
       -82.1 dBc in the hold. Met at every corner
   * - DR22
     - The binding rows were judged on the schematic core
     - Blocks the release
     - The drawn core gets its layout key in the configuration, so every bench
       simulates its extraction
     - Extracted: every row of kotix.toml runs on the merged capacitance
       extraction of the drawn core (kotix_core.toml: DRC 0, LVS match,
       SIGNOFF PASS). Extracted minus schematic, tt / ss_cold / ss_hot /
       ff_cold: function +0.51 / +0.55 / +0.80 / +0.34 dB; gain_1800
       +0.27 / +0.34 / +0.43 / +0.20; gain_2050 +0.67 / +0.69 / +0.93 /
       +0.44; gain_2300 +0.53 / +0.21 / -0.14 / +0.70; p1db +0.53 / +0.76 /
       +0.83 / +0.21 dB (14.92 / 13.98 / 9.37 / 16.63 dBm); p1db_1800
       +0.64 / +0.93 / +1.04 / +0.30; p1db_2300 -0.62 / -0.60 / +0.03 /
       -0.40 (12.83 / 13.15 / 8.76 / 15.37 dBm); pae +2.5 / +3.1 / +1.6 /
       +1.7 points; K within 0.001 and abs(Delta) within 0.0005; stress
       +0.019 / +0.025 / +0.019 / +0.035 (0.99 at ff_cold); iq, testmode,
       testmode_mismatch and the detector error unchanged. Higher P1dB at 1.8
       and 1.95 GHz and lower at 2.3 GHz fits a tuning moved down by the
       wiring capacitance; no separate run has checked that reading. Open in part:
       the extraction holds capacitance only, so the wire resistance of the
       failing case is not simulated (core_wire_resistance in the pending
       list), and P1dB stays open at ss_hot as in DR15. On the circuit of
       commit c69f44d (``make signoff``, extracted) P1dB is 15.12 / 14.79 /
       10.02 / 16.99 dBm at 1.95 GHz, 15.25 / 14.78 / 10.75 / 16.95 at
       1.8 GHz and 14.18 / 14.80 / 11.62 / 16.23 at 2.3 GHz; the differences
       against the schematic above are those of commit 523f4e7 and have not
       been measured again
   * - DR23
     - Every operating point needed gmin stepping
     - Risk
     - .nodeset on IREF, the bias nodes, the bandgap and the mux's level
       shifters
     - Open in part: no run of the sign-off fell back to ngspice's transient
       operating point, but ``sparam``, ``ramp``, ``function`` and
       ``testmode`` still need gmin stepping at ss_cold (``function`` at tt
       too), and ``loops``, whose operating point is solved with VDD at 0, at
       three corners. ``function`` and ``loops`` read every idle figure from a
       transient. Listed in the pending list
   * - DR24
     - A 1 mm cascode cannot reach 14 dBm at ss_hot
     - Blocks P1dB at ss_hot
     - The cascode stays at 2 mm a side, tied to its CS gate. A 3 mm cascode
       raised P1dB at ss_hot by about 1.8 dB but cost the gain rows
     - ``ramp`` P1dB at ss_hot 10.02 dBm (``make signoff`` on commit c69f44d, extracted). The ``wide_cascode``
       attempt of ``python3 scripts/attempts.py cascode`` shows the 3 mm
       cascode (results/attempts.md, on an earlier circuit). Open
   * - DR25
     - The gain budget still counted the old stage
     - Blocks gain at ss_hot
     - Neutralization and the split cascodes recover the gain, and the driver's
       feedback went from 690 ohm to 1 kohm
     - ``sparam``: the least gain is 16.88 dB at 2.3 GHz at ss_hot and
       18.17 dB at 1.8 GHz at ff_cold, so every gain row holds with
       0.88 dB to spare
   * - DR26
     - Tying the cascode gate to the input removes the cascode's isolation
     - Blocks K at ff_cold
     - 0.45 pF from each drain to the opposite cascode gate. Without it K is
       -1.4 at ff_cold, and with 1 pF it is -4.3
     - ``sparam``: K 2.32 at ff_cold. ``function``: the differential kick at
       idle decays to 6.4e-9 of itself in 40 ns
   * - DR27
     - The VCAS reading cannot see a missing clamp
     - Blocks the clamp screen
     - Read VCAS in the VCAS state, with the main stage still off from
       MAIN_OFF. VCAS comes from a plain 120 uA source into the clamp (DR31),
       so the clamp alone sets the level in every state
     - ``make defects`` on commit 2d881a4: each missing clamp device moves
       VCAS outside 1.14 to 1.20 V at every corner, and every other defect
       but the single missing finger is caught at every corner with the
       limits of the new bias. Good dies read 1.167 to 1.176 V over the
       corners and the samples at tt and ss_cold (``make signoff`` on commit
       c69f44d)
   * - DR28
     - A kick near P1dB would read as stress
     - Risk, a false stress figure
     - The kick sits in a 40 ns hold after the up-ramp, and P1dB and stress
       are read from the up-ramp alone
     - ``ramp``: stress 0.95 at ff_cold, read from the up-ramp alone, and the
       kick's ring ratio at most 0.017
   * - DR29
     - The ramp's reference gain was taken while the networks rang up
     - Blocks the truth of the P1dB row
     - The input is held at -36 dBm for 40 ns and the reference is taken over
       its last 10 ns; each output window is compared with the input one
       envelope delay earlier
     - ``python3 scripts/cw_check.py --corner tt`` and ``--corner ss_hot``
       on the extracted core (commit c60f5c4 with the changes of commit
       2eabdb9, 2026-12-22, ss_hot 20:37 to 20:44 and tt 21:02 to 21:10 UTC):
       the ramp reads 14.92 dBm against 15.11 dBm from settled CW steps at tt
       (-0.19 dB) and 9.37 against 9.55 dBm at ss_hot (-0.18 dB), with equal
       small-signal gains (21.88 and 21.52 dB). Met
   * - DR30
     - Benches wrote every node: ramp.raw held 1,588 vectors, 627 MB a run
       and 7.2 GB for a CI run's twelve ramps
     - Risk for CI time and disk
     - Each deck saves only what its post and measures read. The ramp saves
       every MOS terminal from a list that benches/save_terminals.py writes
       from the expanded netlist at run time, with the post's own parser
     - ``signoff sim`` of every bench at tt before and after on the extracted
       core (Simulation cost, Saved vectors): every printed figure equal,
       154 devices rated with the same worst, ramp.raw 39 to 43 MB a run
       with 103 vectors, function.raw 4.25 to 0.71 MB, no bench slower in
       paired runs. Met
   * - DR32
     - The extraction named the main CS drains and cascode gates net_58_7
       and the like, so no bench could probe them
     - Risk
     - Probe the named nets of the extraction
     - The extraction that ``signoff extract`` now writes keeps the
       schematic's names for these nets (xmain_mid_p, xmain_cgg_p,
       xdriver_mid_p and their twins) without labels in the layout script,
       which has none for them; should a later extraction lose them, the
       ramp's post stops on the missing node. The ramp prints
       main_drain_rest_v and main_drain_p1db_min_v at every corner: 0.221 V
       at rest and 0.085 V at its lowest over the P1dB cycle at tt (the new
       post run on the ramp of ``signoff sim signoff/kotix.toml ramp
       --corner tt`` of 17:29 UTC, extracted core). In the clean-clone CI
       run of commit 9f5b239 it rests at 0.159 V at ss_cold, 0.188 V at
       ss_hot and 0.258 V at ff_cold. Met
   * - DR33
     - The model is memoryless and the stage has memory
     - Risk for the model's rows
     - Move the cascode gate's 5 kohm and 20 pF time constant if the
       transistors' IMD3 depends on the spacing
     - ``make memory`` (results/memory.md, 2026-12-22 20:48 to 21:01 UTC,
       tt, extracted core), at 6 dBm a tone: lower and upper products
       -32.47 and -34.16 dBc at 5 MHz, -31.12 and -33.80 at 20 MHz, -30.88
       and -30.37 at 100 MHz, against the model's -30.88 dBc. The upper
       product moves by 3.79 dB, over the 2 dB line, most of it at 100 MHz
       where the band's gain slope leaves the tones 0.88 dB apart; at 5 and
       20 MHz the transistors are 1.6 to 3.3 dB better than the model, so
       the model is not optimistic at tt. The time constant has not been
       moved and rerun yet (pending list). Open
   * - DR34
     - Overdrive passed the rating while the stress row read only the
       up-ramp to P1dB
     - Risk for reliability
     - The ramp prints the stress 3 dB past the P1dB input and the
       available input at which the first device reaches its rating
     - ``ramp`` prints stress_p1db_3db, rating_in_dbm, rating_reached and
       overdrive_margin_db at every corner and band frequency. At tt on the
       extracted core (the same ramp as DR32's): 0.912 at 3 dB past the P1dB input, first device at
       its rating at 2.65 dBm available, 8.6 dB past the P1dB input. In the
       clean-clone CI run of commit 9f5b239 the margin over the P1dB input
       is 0.4, 1.1 and 0.7 dB at ff_cold (1.95, 1.8 and 2.3 GHz) and 8.1 to
       8.6 dB at tt below 2.3 GHz, and at ss_cold and ss_hot no device
       reaches its rating by the ramp's top in most cases (13.2 dB or more).
       The figures are printed; the ff_cold margin is under the 3 dB that
       the power work's row will ask
   * - DR31
     - The VCAS replica loop never regulates: its target lies above what 1.18
       V allows, so it only sources 120 uA into the clamp, and its copy of
       the main gate bias costs 219 uA
     - Minor
     - A plain source into the clamp at half its tail; the loop and its copy
       are gone
     - ``loops`` (``make signoff`` on commit c69f44d, extracted): VCAS 1.171 to 1.174 V at rest, back within 1 % of a
       4 uA step in 916 ns at worst (ss_hot) with no overshoot, start-up
       within 1.27 us. ``make defects`` as in DR27
   * - DR35
     - No temperature law gives both slow corners their rest point: the main
       CS rests in triode at ss_cold and ss_hot
     - Blocks P1dB at ss_cold, or the stress row
     - The main rest current trimmed from its replica's headroom, capped at
       14 mA a side: an amplifier compares the replica CS's drain with a
       bandgap target near VDSAT (0.185 V at 27 C, +0.2 mV/K) and sinks up to
       60 uA of the main diode's 219 uA
     - ``make signoff`` on commit c69f44d, extracted: the main CS drain rests at 0.223 V at tt, 0.182 at ss_cold,
       0.208 at ss_hot and 0.266 at ff_cold (0.159 and 0.188 at the slow
       corners before); the stage rests at about 14.3, 11.9, 11.8 and 14.6 mA
       a side (whole-circuit operating point, ``make power``). P1dB at
       ss_cold 14.79 dBm. ``loops``: VB_MAIN back within 1 % of its
       excursion in 572 ns at worst, 1.8 % swing past its final value. The
       ``no_trim`` attempt of ``make attempts`` shows the circuit without it
   * - DR36
     - Raising VCAS where ss_cold needs it puts it past 1.2 V at 105 C
     - Blocks the test-mode limits and the specification
     - Bandgap Ra at its zero-TC value (7.6 dVBE), then VCAS at 0.948 of VBG
     - ``loops`` (``make signoff`` on commit c69f44d, extracted): VCAS 1.1706 to 1.1735 V over the corners (1.160 to
       1.175 V before). Over the mismatch samples at tt and ss_cold the
       testmode bench reads 1.167 to 1.176 V with a standard deviation of
       2.7 mV, inside the test mode's 1.14 to 1.20 V
   * - DR37
     - A slope on the shared reference costs gain at 2.3 GHz at ss_hot
     - Blocks gain at 2.3 GHz
     - Any change of current on the main branch alone; the driver and the
       detector stay on the flat reference
     - ``sparam`` (``make signoff`` on commit c69f44d, extracted): gain at 2.3 GHz 16.65 dB at ss_hot, the lowest
       over band and corners (16.92 before the trim and L2's change)
   * - DR38
     - Retuning the transformer's capacitors alone trades one band edge for
       the other
     - Risk to the band-edge rows
     - Windings changed together with the capacitors. The windings and
       capacitors tried did not lift 2.3 GHz without costing 1.8 GHz or the
       ff_cold stress, and the lever that did is L2: at 2.8 nH the main gate's
       tank sits above the band, so its swing grows with drive at 2.3 GHz too
     - ``ramp`` (``make signoff`` on commit c69f44d, extracted): P1dB at 1.8 / 1.95 / 2.3 GHz 15.25 / 15.12 / 14.18 dBm
       at tt and 14.78 / 14.79 / 14.80 at ss_cold (12.83 and 13.15 at
       2.3 GHz before). Stress at P1dB at ff_cold 0.977 at 2.3 GHz, 0.996
       at 1.95 GHz and 1.018 at 1.8 GHz (DR39). In 27 exploration runs of
       the windings and capacitors, 2.3 GHz at tt reached at most 13.65 dBm,
       and the primary's inductance also sets what the drains' 2f0 common
       mode sees (design failures). The transformer and L2 attempts are in
       results/attempts_band.md
   * - DR39
     - An absolute maximum input at the ff_cold part's own compression point
     - Risk
     - A project row holding the first device's rating at least 3 dB past the
       P1dB input, at every corner and band frequency
     - Open: rows overdrive_margin, overdrive_margin_1800 and
       overdrive_margin_2300 (``make signoff`` on commit c69f44d, extracted) are met at tt, ss_cold and ss_hot (5.2 dB
       or more) and missed at ff_cold, 0.28 / -0.41 / 0.97 dB at 1.95 / 1.8 /
       2.3 GHz, where the gain still expands by 0.7 dB (1.5 dB at 1.8 GHz) before it
       compresses.
       Listed in the pending list; the datasheet's absolute maximum is the
       lowest of these inputs
   * - DR40
     - Typical transistors at 1.65 V: P1dB 12.54 dBm at 2.3 GHz
     - Blocks P1dB
     - None found: a larger C1 spares the driver's drain but loses the band's
       low edge
     - Open: row p1db_low_supply, ``python3 scripts/attempts.py low_supply``;
       pending
