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

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make typ` | the whole circuit at typical: S-parameters (build/typ/kotix_tt.s2p), gain, the ramped-envelope transient at 1.95 GHz and the two-tone run at 1.9 and 2.0 GHz |
| `make interstage` | sweeps L1 and C1 at typical, marks the conjugate point, writes results/interstage.csv and results/interstage.png |
| `make testmode` | steps the tester sequence with the co-simulated sequencer and prints each state's reading |
| `make check` | the test command: builds the Verilator model of the sequencer, runs the unit tests of the measurement code, and runs `signoff run` on every configuration in signoff/ |

`make aclr` and `make layout` are not built yet.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machines. Its last line is the verdict, and only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The other tools are ngspice 45 with the kit's OSDI models, Verilator
(through ngspice's vlnggen for d_cosim), Python 3 with the packages in
requirements.txt, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs
what is missing and runs `make check`.

## Files

| Path | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, the passives, the wire-load estimates and the top, kotix.sp |
| benches/ | the sign-off benches (ngspice decks, post scripts and the detector's command bench) |
| rtl/ | the test sequencer and its d_cosim wrapper |
| kotix/ | measurement code (measure.py) and plain ngspice runs on the kit (kit.py) |
| scripts/ | make targets and the design-review checks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, simulation cost |
| tests/ | unit tests of the measurement code |
