# Kotix

Kotix is a two-stage differential PA driver for the transmit path of a
multi-band cellular transceiver, on IHP SG13G2. A balun splits the 50 ohm input
into a cascode driver with RC shunt feedback, which drives a class-AB cascode
main stage through an interstage matched for linearity rather than gain. A 1:1
transformer combines the drains into the 50 ohm output. The bias comes from
cascode mirrors fed by a bench reference current, a square-law detector watches
the output, and a test mode lets a DC-only production tester read the stage
currents, the bias voltages and the detector zero on one pin.

```
 RFIN - balun = driver =+= C1 =+= main = transformer - RFOUT -+- 50 ohm
   (CT: VB_DRV) (VCASD) L1     L2  (VCAS)   (CT: VDD)          +- detector - VDET, VDREF
                   (CT: VDD)   (CT: VB_MAIN)
 IREF - bias - VB_DRV, VB_MAIN, VCAS, VCASD, IBDET, replica stacks
 TCK, TEN - sequencer - SEL[5:0] - mux (level shifters, 6 switches) - TEST
```

The target is at least 14 dBm at 1 dB compression from 1.8 to 2.3 GHz, from a
1.65 to 1.95 V supply over -40 to 105 C. This is the first cut of the whole
circuit: it amplifies at every corner, but several rows are not met yet, and
the model, the logic's own bench and flow, the drawn core and the planted
faults are still to come. `signoff/pending` lists every open item with its
reason.

## Results

All figures are on the schematic, from `signoff run signoff/kotix.toml` on
2026-12-21, finished at 19:31 UTC (build/signoff/kotix/report.json and
spec/values.csv), on the tree that carries this README. "Worst" is the worst
corner of tt, ss_cold (1.65 V, -40 C), ss_hot (1.65 V, 105 C) and ff_cold
(1.95 V, -40 C); the detector row has 8 mismatch samples at each corner.

| Row | Specification | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Whole circuit gain, 1.95 GHz CW at -20 dBm (function) | at least 16 dB | 19.05 dB | 16.72 dB (ss_hot) | met |
| Gain at 1.8 GHz | at least 16 dB | 20.12 dB | 17.18 dB (ss_hot) | met |
| Gain at 2.05 GHz | at least 16 dB | 21.63 dB | 18.68 dB (ss_hot) | met |
| Gain at 2.3 GHz | at least 16 dB | 20.53 dB | 16.29 dB (ss_hot) | met |
| Output P1dB at 1.95 GHz | at least 14 dBm | -2.93 dBm | -4.52 dBm (ss_hot) | open |
| PAE at P1dB | at least 15 % | 0.62 % | 0.48 % (ss_hot) | open |
| Rollett K, 0.1 to 10 GHz | above 1 | 5.61 | 5.61 (tt) | met |
| abs(Delta), 0.1 to 10 GHz | below 1 | 0.970 | 0.975 (ss_hot) | met |
| Worst terminal voltage over rating at P1dB | at most 1 | 0.54 | 0.60 (ff_cold) | met |
| Detector error, 3 to 14 dBm after one trim | at most 3 dB | 0.71 dB | 2.13 dB (ss_hot) | met |
| Quiescent current, every supply | at most 65 mA at tt | 46.5 mA | | met |
| Test states outside their production limits | 0 | 0 | 0 | met |
| IMD3 at 6 dBm per tone (model) | at most -25 dBc | | | open, no model yet |
| Model P1dB against the transistors' | within 1 dB | | | open, no model yet |

The last line of that run is SIGNOFF OPEN: every failing item is on the
pending list. The P1dB shortfall is the main open design problem. One side of
the main stage can carry only about 38 mA through its 2 mm cascode while the
cascode's gate stays below 1.2 V, so the stage compresses at a few dBm, and
three recorded attempts have not moved it past 0 dBm (Design failures,
"P1dB far below the specification's 14 dBm"). The
two-tone map from `make interstage` shows the same saturation: no pair of L1
and C1 reaches 6 dBm per tone.

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole circuit at typical: S-parameters (build/typ/kotix_tt.s2p), gain, the ramped-envelope transient at 1.95 GHz and the two-tone run at 1.9 and 2.0 GHz |
| `make interstage` | sweeps L1 and C1 at typical, marks the conjugate point, writes results/interstage.csv and results/interstage.png |
| `make testmode` | steps the tester sequence with the co-simulated sequencer and prints each state's reading |
| `make crossings` | runs the sparam, function, detector and testmode benches once at each corner crossing (doc/crossings.rst), writes results/crossings.md |
| `make power` | runs the power-limit analysis of the main stage, its cascode, the driver, the transformer and the whole chain on ideal bias at every corner (see The power limit), writes results/power_limit.md |
| `make check` | the test command: builds the Verilator model of the sequencer, runs the unit tests of the measurement code, and runs `signoff run` on every configuration in signoff/ |

`make aclr` and `make layout` are not built yet.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines. Its last line is the verdict, and only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The other tools are ngspice 45 with the kit's OSDI models, Verilator
(through ngspice's vlnggen for d_cosim), Python 3 with the packages in
requirements.txt, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs
the Python packages (and make and patch from Debian where they are missing),
fails at once if ngspice, Verilator or `signoff` is not on the PATH, runs
`make check` and prints the pending list.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the passives, the wire-load estimates and the top, kotix.sp |
| benches/ | the sign-off benches (ngspice decks, post scripts and the detector's command bench) |
| rtl/ | the test sequencer and its d_cosim wrapper |
| kotix/ | measurement code (measure.py) and plain ngspice runs on the kit (kit.py) |
| scripts/ | make targets and the design-review checks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| results/ | the interstage map, generated by `make interstage` |
| doc/ | design review, design failures, simulation cost |
| tests/ | unit tests of the measurement code |
