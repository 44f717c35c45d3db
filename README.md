# Kotix

Kotix is a two-stage differential PA driver for the transmit path of a
multi-band cellular transceiver, on IHP SG13G2. A balun splits the 50 ohm input
into a cascode driver with RC shunt feedback, which drives a class-AB cascode
main stage through an interstage matched for linearity rather than gain. A 1:1
transformer combines the drains into the 50 ohm output. The bias comes from
cascode mirrors fed by a bench reference current, a square-law detector watches
the output, and a test mode lets a DC-only production tester screen every die
by the supply current with each stage turned off in turn, and by the bias
voltages, replica currents and detector zero on one pin.

```
 RFIN - balun = driver =+= C1 =+= main = transformer - RFOUT -+- 50 ohm
   (CT: VB_DRV) (VCASD) L1     L2  (VCAS)   (CT: VDD)          +- detector - VDET, VDREF
                   (CT: VDD)   (CT: VB_MAIN)
 IREF - bias - VB_DRV, VB_MAIN, VCAS, VCASD, IBDET, replica stacks
 TCK, TEN - sequencer - SEL[5:0] - mux (level shifters, 6 switches) - TEST
                      - DRV_OFF, MAIN_OFF - bias (stage gate bias off)
```

The target is at least 14 dBm at 1 dB compression from 1.8 to 2.3 GHz, from a
1.65 to 1.95 V supply over -40 to 105 C. The main stage's cascode gate is tied
to its own CS gate through 20 pF and neutralized by 0.45 pF from each drain to
the opposite cascode gate, VCAS sits at 1.17 V at every corner from a clamp
against a bandgap at its zero-TC point, the main stage's rest current is
trimmed down from 14 mA a side where its CS would rest in triode (the slow
corners), and both cascodes are drawn as 100 um devices
because the kit's hv model puts a fixed 35 ohm on the gate of every instance
(The power limit). The balun's primary and the transformer's secondary return
to their own ground pins beside RFIN and RFOUT.

## Results

The figures are from the `make signoff` inside the clean-clone `.ci/run` of
commit fc9a84b (2026-12-24, 16:53 to 17:19 UTC, 8 cores). That commit's
layout adds one substrate tap strip across the main cascode rows to the
layout of commit 1061da3, whose `make signoff` read every figure of the table
within 0.02 of these (the overdrive margin at ss_cold moved most, from 11.19
to 11.21 dB).
The RF core (the driver, the main stage and C1) is simulated from Magic's
capacitance-only extraction with identical fingers merged (doc/layout.rst).
The bias, detector and mux are SPICE netlists with no layout, which is why
signoff's values.csv and table.md label each figure "schematic" while the
run's notes and cells.spice show the extracted core. Model rows come from the
behavioural model fitted to each corner's up-ramp on that extraction. Wiring
resistance inside the core is not extracted (pending list). The columns are
tt (1.80 V, 27 C), ss_cold (1.65 V, -40 C), ss_hot (1.65 V, 105 C) and
ff_cold (1.95 V, -40 C), and the detector row has 8 mismatch samples at each
corner. The extracted-against-schematic difference of each row is in the
design review notes (DR22). The datasheet (doc/datasheet.rst) carries the
same run as a table with min, typical and max, and its curves.

| Row | Specification | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Whole circuit gain, 1.95 GHz CW at -20 dBm (function) | at least 16 dB | 22.56 dB | 22.95 | 20.91 | 21.03 | met |
| Gain at 1.8 GHz | at least 16 dB | 20.88 dB | 22.09 | 19.36 | 19.77 | met |
| Gain at 2.05 GHz | at least 16 dB | 23.13 dB | 23.12 | 21.19 | 21.41 | met |
| Gain at 2.3 GHz | at least 16 dB | 21.72 dB | 19.99 | 16.65 | 21.55 | met |
| Output P1dB at 1.95 GHz | at least 14 dBm | 15.12 dBm | 14.79 | 10.02 | 16.99 | open at ss_hot |
| Output P1dB at 1.8 GHz (project row) | at least 14 dBm | 15.25 dBm | 14.77 | 10.75 | 16.95 | open at ss_hot |
| Output P1dB at 2.3 GHz (project row) | at least 14 dBm | 14.18 dBm | 14.80 | 11.61 | 16.23 | open at ss_hot |
| Output P1dB at 1.8 / 1.95 / 2.3 GHz, typical transistors at 1.65 V and 27 C (project row) | at least 14 dBm | 14.24 / 14.08 / 12.54 dBm |  |  |  | open at 2.3 GHz |
| PAE at P1dB | at least 15 % | 24.36 % | 26.51 | 11.77 | 27.82 | open at ss_hot |
| Rollett K, 0.1 to 10 GHz | above 1 | 2.01 | 1.82 | 1.81 | 2.32 | met |
| abs(Delta), 0.1 to 10 GHz | below 1 | 0.939 | 0.943 | 0.944 | 0.930 | met |
| Worst terminal voltage over rating at P1dB | at most 1 | 0.85 | 0.81 | 0.63 | 0.996 | met |
| Detector error, 3 to 14 dBm after one trim (worst sample) | at most 3 dB | 0.46 dB | 1.19 | 1.43 | 1.29 | met |
| Quiescent current, every supply | at most 65 mA at tt | 46.3 mA |  |  |  | met |
| Test states outside their production limits | 0 | 0 | 0 | 0 | 0 | met |
| The same over 8 mismatch samples (project row) | 0 | 0  | 0 |  |  | met |
| IMD3 at 6 dBm per tone (model) | at most -25 dBc | -28.98 dBc | -26.02 | -23.23 | -30.77 | open at ss_hot |
| Model P1dB against the transistors' | within 1 dB | 0.01 dB | 0.01 | 0.12 | 0.18 | met |
| ACLR at 8 dBm, worst over the band (model, stretch) | at most -30 dBc | -35.44 dBc | -32.51 | -29.88 | -36.91 | missed at ss_hot |
| Gain spread over the band (model, stretch) | at most 3 dB | 2.48 dB | 3.06 | 4.64 | 1.96 | missed at ss_cold and ss_hot |
| Lowest and highest gain over the band (model, stretch) | 16 to 19 dB | 20.92 to 23.40 dB | 20.17 to 23.23 | 16.75 to 21.39 | 19.80 to 21.77 | top missed |
| Sequencer testbench and reset test, failed checks | 0 | 0 | | | | met |
| Routed sequencer: slack slow / fast, 5 % derate; violations | 0 ns, 0 ns; 0 | 0.44 / 0.16 ns; 0 | | | | met |
| Overdrive margin at 1.95 GHz (project row) | at least 3 dB | 6.02 dB | 11.21 | 17.59 | 0.27 | open at ff_cold |
| Overdrive margin at 1.8 GHz (project row) | at least 3 dB | 5.17 dB | 9.17 | 15.34 | -0.40 | open at ff_cold |
| Overdrive margin at 2.3 GHz (project row) | at least 3 dB | 13.89 dB | 11.37 | 10.95 | 0.97 | open at ff_cold |

The project's own rows on the kicks, the spurs, the ramp's reference, VCAS,
the bias loops and the test mode's return to rest are met at every corner
(build/signoff/kotix/spec/table.md). The stretch rows gate nothing; the gain
window misses by the driver's surplus gain, and the gain spread over band and
corners is 6.64 dB.

`.ci/run` on that clean clone of commit fc9a84b (a copy of ../shared beside
it, empty HOME) exited 0 in 27 min 37 s on 8 cores: the unit tests passed
(123), `signoff run signoff/kotix.toml` ended SIGNOFF OPEN with the figures
above and every failing item on the pending list (signoff/pending), and
`signoff run signoff/kotix_core.toml` ended SIGNOFF PASS. The testmode and
logic faults were caught. The model fault, the main replica CS drawn with
four fingers, cannot be caught while the imd3 row misses at ss_hot without
it, so it is pending too. The commits after it change documents, the
generated datasheet, the figures in the pending list's reasons and two names
in the layout script, which draws the same shapes (a KLayout XOR of every
layer of the two GDS files is empty).

P1dB meets the specification at 1.8, 1.95 and 2.3 GHz at tt, ss_cold and
ff_cold, and of the sign-off corners misses at ss_hot alone (10.0 to
11.6 dBm), with PAE. At 105 C and 1.65 V it also fails with typical and with
fast transistors, so the hot miss is not confined to slow silicon. At 105 C
on slow transistors the main stage compresses from small signal while its
output saturates at 15.4 to 15.8 dBm at 1.8 and 1.95 GHz and at only 13.9 dBm
at 2.3 GHz. P1dB also misses at 1.65 V with typical transistors at 27 C: at
2.3 GHz it is 12.54 dBm, where the driver's drains swing down to their
cascode's knee, while 1.8 and 1.95 GHz hold by 0.24 and 0.08 dB. A larger C1
would spare the driver there but takes away the interstage's growth that
carries the band's low edge, and the recorded attempts (`python3
scripts/attempts.py low_supply`, results/attempts_low_supply.md) reach
14 dBm at 2.3 GHz only at that cost (The power limit). Three changes brought the slow corners
and the band's top in at the sign-off corners: VCAS held flat at 1.171 V by a bandgap at its zero-TC
point, the main rest current trimmed from the replica's headroom at the slow
corners, and L2 at 2.8 nH. doc/power_limit.rst gives the analysis and the
gain against output power at every corner and band frequency, and the design
failures note the recorded attempts (`make attempts`,
results/attempts_band.md). At ff_cold the gain expands by 0.7 dB at 1.95 GHz and 1.5 dB at 1.8 GHz
before it compresses, so the first device reaches its rating within 1 dB of the P1dB
input there (0.4 dB before it at 1.8 GHz), and the project's overdrive margin
rows stay open. On the extracted core of commit 2eabdb9, before these
changes, a settled stepped CW run agreed with the ramp within 0.19 dB at tt
and 0.18 dB at ss_hot (`python3 scripts/cw_check.py --corner tt`, then
`ss_hot`); it has not been rerun.

## Test mode

The tester holds TEN high and steps the sequencer with TCK. Each rising edge
moves to the next state, every switch to TEST opens while TCK is high, and
the tester reads in the low half of the period, so a new source reaches the
pin only after the old one has let go. In DRV_OFF and MAIN_OFF the sequencer
grounds that stage's gate bias through a switch in the bias block, and the
tester reads the stage's own current as the drop in IDD from OFF. The main
stage stays off through the VCAS state. After DREF the sequencer returns to
OFF, and TEN low resets it from any state with every switch open and both
stages biased. A missing or late VDDD leaves every switch open and both
stages on, since each level shifter holds its switch from VDD alone.

| State | Stages | TEST carries | Tester reads | Production limit | Screens |
|---|---|---|---|---|---|
| OFF | both on | nothing | IDD | 32 to 56 mA | the whole quiescent current |
| DRV_OFF | driver off | nothing | IDD(OFF) - IDD | 11 to 21 mA | the driver's current, both halves and both cascodes |
| MAIN_OFF | main off | nothing | IDD(OFF) - IDD | 17 to 36 mA | the main stage's current, both halves and both cascodes |
| VCAS | main off | VCAS | voltage, 10 Mohm and 50 pF | 1.14 to 1.20 V | the clamp against the bandgap |
| IQ_DRV | both on | driver replica current | current at 0.9 V forced | 220 to 410 uA | VB_DRV and VCASD, as the driver sees them |
| IQ_MAIN | both on | main replica current | current at 0.9 V forced | 85 to 190 uA | VB_MAIN and each side's cascode gate net |
| VB_MAIN | both on | VB_MAIN | voltage | 0.45 to 0.75 V | the main gate bias |
| DET, DREF | both on | VDET, then VDREF, no RF | voltage | VDET - VDREF -20 to 20 mV; VDD - VDREF 0.30 to 0.90 V | the detector's sense device and its replica, IBDET and the loads |

The main replica's cascode is split between the two sides' cascode gate
nets, which it reaches through 5 kohm taps inside the main stage. The limits
are the spread of the four corners widened by four standard deviations of
the mismatch samples at tt and ss_cold. The testmode bench counts the
readings outside them (row testmode at every corner, row testmode_mismatch
over eight fixed-seed samples at tt and ss_cold), and prints how far each
stage's current is from rest one state after it was turned back on.

`make defects` plants one die defect at a time in a copy of the tree (on the schematic) and
runs the bench at every corner (results/testmode_defects.md, and
doc/test_mode.rst for the design and the limits' derivation). A missing CS
half or a grounded cascode gate of either stage, a missing clamp device and
a missing or half-missing detector sense device each leave at least one
reading outside its limit at every corner. A DC screen cannot see:

- a single missing finger of a wide device. One of the 64 fingers of a main
  CS side moves the main step by 0.2 mA (28.54 to 28.34 mA at tt in the
  `make defects` run of results/testmode_defects.md), against a mismatch
  spread of 1.2 mA rms (the sign-off run's samples), and that run reads it
  inside every limit;
- a missing or open capacitor on the RF path: C1, the cascode tie and
  neutralization capacitors, the driver's feedback capacitor, the tuning and
  decoupling capacitors and the detector's tap carry no DC;
- shorted turns in the lumped inductors, and gain, compression and
  stability in general, which need an RF test.

## Pins

| Pin | Range | Function |
|---|---|---|
| RFIN, RFOUT | 50 ohm | single-ended RF input and output |
| RFIN_GND, RFOUT_GND | 0 V | ground pads of the RF ports; the balun's primary and the transformer's secondary return here |
| VDD | 1.65 to 1.95 V | supply of every analog block |
| VDDD | 1.08 to 1.32 V | logic supply, may come up after VDD |
| VSS | 0 V | ground, through its own bond wires |
| IREF | 50 uA into the pin | bench reference current |
| TEST | 0 to VDD | test pin, high impedance in normal mode |
| TCK, TEN | VDDD logic | tester clock and test enable of the sequencer (rtl/kotix_seq.sv); TEN low resets it |
| SEL0 to SEL5 | VDDD logic | test-mux selects from the sequencer |
| DRV_OFF, MAIN_OFF | VDDD logic | from the sequencer, ground the driver's or the main stage's gate bias |

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole circuit at typical: S-parameters (build/typ/kotix_tt.s2p), gain, the ramped-envelope transient at 1.95 GHz and the two-tone run at 1.9 and 2.0 GHz |
| `make interstage` | sweeps L1 and C1 at typical, marks the conjugate point, writes results/interstage.csv and results/interstage.png |
| `make testmode` | steps the tester sequence with the co-simulated sequencer and prints each state's reading |
| `make defects` | runs the testmode bench at every corner on copies of the tree, each with one die defect from tests/cases/defects, writes results/testmode_defects.md |
| `make crossings` | runs the sparam, function, detector and testmode benches once at each corner crossing (doc/crossings.rst), writes results/crossings.md |
| `make attempts` | applies each recorded P1dB attempt of the band work to a copy of the tree and runs the sparam bench and the ramp at 1.95 and 2.3 GHz at tt, ss_cold and ss_hot on the extracted core, writes results/attempts_band.md; `python3 scripts/attempts.py cascode` reruns the cascode attempts on the schematic at tt and ss_hot (results/attempts.md), and `python3 scripts/attempts.py low_supply` the attempts at 2.3 GHz with typical transistors at 1.65 V, on the schematic, beside tt at 1.95 GHz, ss_cold at 1.8 GHz and the sparam bench at ss_hot (results/attempts_low_supply.md) |
| `make power` | runs the power-limit analysis of the main stage, its cascode, the driver, the transformer and the whole chain on the bias block's own operating point at every corner, then reads the last `make signoff` run's ramps for the gain against output power, the saturated power and the compression of each stage (doc/power_limit.rst); writes results/power_limit.md and doc/power_chain.png. `python3 scripts/power_limit.py --chain-only` reads the ramps alone |
| `make layout` | draws the core (driver, main stage and C1) from the kit's PCells with scripts/layout_core.py, writes build/layout/kotix_core.gds and doc/kotix_core_layout.png (doc/layout.rst) |
| `make extraction` | Magic's extraction of the drawn core (`signoff extract`, into build/magic) and its identical fingers merged by scripts/reduce_extraction.py into build/extracted/kotix_core_merged.spice, the netlist that every bench simulates |
| `make aclr` | runs the model bench at every corner (`signoff sim`) and prints the model's ACLR at 1.8, 2.05 and 2.3 GHz, writes results/aclr.md |
| `make memory` | runs the transistors' two-tone IMD3 at 6 dBm a tone at 5, 20 and 100 MHz spacing at tt on the extracted core beside the model's, writes results/memory.md |
| `make datasheet` | redraws the datasheet's plots and its characteristics table (doc/datasheet_*.png, doc/datasheet_characteristics.rst) from the last `signoff run` of signoff/kotix.toml in build/signoff/kotix |
| `make unit` | the unit tests of the measurement code, the model and the finger merge, in a few seconds |
| `make check` | the test command: builds the Verilator model of the sequencer and the drawn core with its extraction, runs the unit tests, and runs `signoff run` on every configuration in signoff/ |

The long targets print a line as each run
starts and ends. `make defects`, the cascode attempts and the low-supply attempts patch the schematic,
so they run `signoff sim --schematic`; the band attempts edit only the bias
and the passives and run on the extracted core. `make crossings`, `make typ`
and `make testmode` run the schematic.

## Tools

A new user needs:

- `signoff`, the sign-off command installed on the design machines. Its last
  line is the verdict, and only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models (psp103 and r3_cmc), and its vlnggen
  script for d_cosim.
- Verilator, which vlnggen calls to build the sequencer's model.
- Icarus Verilog 12 or later (iverilog -g2012), which runs the sequencer's
  testbench and reset test.
- OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2 platform, and the
  Yosys, OpenROAD and KLayout that it calls, for the sequencer's flow
  (benches/flow.py and flow/).
- The IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2/libs.tech/ngspice, and
  the KLayout PCells of ihp-sg13g2/libs.tech/klayout).
- Python 3 with the packages in requirements.txt, which include the klayout
  module that the layout script imports (`make layout` uses `$PYTHON_EXE`
  where it is set). Magic and netgen are run by `signoff`.

`.ci/run` installs the Python packages (and make and patch from Debian where
they are missing), fails at once if ngspice, Verilator, Icarus, Yosys,
OpenROAD, KLayout or `signoff` is not on the PATH or `$PDK_ROOT` or
`$FLOW_HOME` names no folder, runs `make check` and prints the pending list.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block (kotix_driver.sp, kotix_main.sp, kotix_core.sp, kotix_bias.sp, kotix_detector.sp, kotix_mux.sp), the passives (kotix_passives.sp), the wire-load estimates of the runs outside the core (kotix_wires.sp) and the top (kotix.sp) |
| benches/ | the sign-off benches: sparam, function, ramp, testmode and loops decks, their post scripts, the detector's and the model's command benches, the sequencer's testbench and reset test with their command (logic.py), the flow's command (flow.py), and the drawn core's own S-parameter deck (core_sparam.sp) |
| flow/ | the sequencer's OpenROAD-flow-scripts configuration, constraints and timing script |
| rtl/ | the test sequencer and its d_cosim wrapper |
| kotix/ | measurement code (measure.py), the behavioural model (model.py) and plain ngspice runs on the kit (kit.py) |
| scripts/ | the make targets, the core's layout script (layout_core.py) and finger merge (reduce_extraction.py), the stepped CW check (cw_check.py), the datasheet's plots (datasheet.py) and the design-review checks (review.py) |
| signoff/ | the sign-off configurations (kotix.toml for the whole circuit, kotix_core.toml for the drawn core), the locked limits and the pending list |
| results/ | generated tables and plots: the interstage map, the crossings, the attempts, the power limit, the model's ACLR and the defect runs |
| doc/ | the datasheet with its plots, design review, design failures, the test mode, the drawn core and its picture, the power limit, the crossings, simulation cost |
| tests/ | unit tests of the measurement code, the model and the finger merge (with its case in tests/cases/extraction), the die defects of `make defects` (tests/cases/defects) and the planted sign-off faults (tests/faults) |
