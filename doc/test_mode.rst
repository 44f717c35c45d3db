Test mode
=========

A production tester with only DC instruments has to screen every die. It can
force and read the TEST pin and read the supply current IDD, and it clocks
the sequencer through TCK with TEN high. The sequencer (rtl/kotix_seq.sv)
does two things in each state: it closes at most one switch of the mux to
TEST, and it can ground the gate bias of one stage. The second is what lets
the tester see the RF stages themselves. Replica stacks alone only tell us
that the bias chain works; a dead half of the main stage moves IDD by 12 to 15 mA
and no replica at all.

States and limits
-----------------

Each rising TCK edge enters the next state. Every TEST switch opens while TCK
is high and the new one closes after TCK falls, and the tester reads near the
end of the low half. The stage-off lines come from flops, so they do not
glitch while the state changes, and MAIN_OFF stays asserted through the VCAS
state.

.. list-table::
   :header-rows: 1

   * - State
     - Stages
     - Reading
     - Limit
   * - OFF
     - both on
     - IDD
     - 32 to 56 mA
   * - DRV_OFF
     - driver off
     - IDD(OFF) - IDD
     - 11 to 21 mA
   * - MAIN_OFF
     - main off
     - IDD(OFF) - IDD
     - 17 to 36 mA
   * - VCAS
     - main off
     - VCAS on TEST, 10 Mohm and 50 pF
     - 1.14 to 1.20 V
   * - IQ_DRV
     - both on
     - current into TEST at 0.9 V
     - 220 to 410 uA
   * - IQ_MAIN
     - both on
     - current into TEST at 0.9 V
     - 85 to 190 uA
   * - VB_MAIN
     - both on
     - VB_MAIN on TEST
     - 0.45 to 0.75 V
   * - DET, DREF
     - both on
     - VDET, then VDREF, with no RF
     - VDET - VDREF -20 to 20 mV, VDD - VDREF 0.30 to 0.90 V

The limits come from the spread of good dies. The table below gives the
nominal readings at the four corners and the standard deviation over the
eight mismatch samples at tt and ss_cold, all from ``make signoff`` on commit
c69f44d (schematic bias), and the extremes over the six crossings of ``make
crossings`` where they lie further out. Each limit covers those readings
widened by four standard deviations, rounded outward. The crossings were
last run on commit 237af97, before the main stage's rest current was
trimmed at the slow corners, so their extremes below are from that bias.

.. list-table::
   :header-rows: 1

   * - Reading
     - Corners, nominal
     - Sigma at tt, ss_cold
   * - IDD in OFF
     - 40.52 to 47.46 mA
     - 2.12, 1.94 mA
   * - Driver step
     - 15.51 to 16.69 mA
     - 0.91, 0.94 mA
   * - Main step
     - 23.56 to 29.18 mA
     - 1.63, 1.65 mA
   * - VCAS
     - 1.170 to 1.173 V
     - 2.7, 2.5 mV
   * - IQ_DRV
     - 302 to 326 uA
     - 18.8, 19.1 uA
   * - IQ_MAIN
     - 118 to 148 uA
     - 7.4, 6.1 uA
   * - VB_MAIN
     - 0.570 to 0.662 V; 0.498 V with fast transistors at 105 C and 1.65 V
     - 5.1, 5.6 mV
   * - VDET - VDREF
     - -0.11 to 0.00 mV
     - 1.37, 1.45 mV
   * - VDD - VDREF
     - 0.398 to 0.722 V; 0.353 V with slow transistors and fast passives
       at -40 C
     - 12.0, 11.5 mV

The slow corners now rest the main stage at about 12 mA a side, so IDD and
the main step read lower there than at tt, and the limits below 21 mA of
main step and 39 mA of IDD follow. A dead main half still steps IDD by 11.8
to 14.6 mA, under the 17 mA limit, and ``make defects`` catches every defect
but the single missing finger at every corner (results/testmode_defects.md,
on commit 2d881a4). The mismatch samples draw each device anew once the
netlist changes, and the new draw spreads IDD about twice as wide at tt as
the old, where the trim does not act, so much of the wider limit is the
eight-sample estimate and not the circuit.

Circuits
--------

The switches that turn a stage off are in the bias block. Each is an hv nmos
from the stage's gate bias net (VB_DRV at the balun's centre tap, VB_MAIN at
L2's) to VSS, sized to take the whole current of that net's diode with the
gates below 0.1 V. They sit behind the same level shifter as the mux
channels: a weak pmos pull-up holds the switch open whenever its line is low
or VDDD is missing, so VDD alone keeps both stages biased.

VCAS comes from a clamp against 0.948 of the bandgap, fed by a plain 120 uA
source, so it reads the same in every state. The main stage's rest current
is trimmed down from 14 mA a side where the main replica's CS would rest in
triode, at the slow corners. With VB_MAIN grounded in MAIN_OFF that replica
carries no current, its drain rises, and the trim lets go, so turning the
stage back on starts from the full current and settles within the state. A
first version of the stage-off switch kept one diode and cut the stage from
it with a series switch instead, which barely conducted at ss_cold (see the
design failures).

The replica stacks sit on the nets that the stages see. The driver replica's
gate is VB_DRV and its cascode gate VCASD. The main replica's gate is VB_MAIN
and its cascode is split in two halves, one on each side's cascode gate net,
which the main stage brings out through 5 kohm rsil taps so that the RF stays
off the bias wiring.

The testmode bench runs the sequencer in ngspice through d_cosim, and each
of its outputs reaches the chip through 4 kohm, about a sg13g2_buf_1's
drive. The bench's TCK period is 5 us. After each stage is turned back on,
the bench compares its current one state later with its current in OFF: the
driver is within 0.10 % and the main stage within 0.001 % at every corner
(rows testmode_drv_return and testmode_main_return).

Defects
-------

``make defects`` applies one die defect at a time to a copy of the tree and
runs the testmode bench at every corner. The patches are in
tests/cases/defects, and results/testmode_defects.md holds the last run with
the readings that left their limits. Every defect below is caught at every
corner:

- the P-side CS device of the main stage or of the driver missing;
- the P-side cascode gate of the main stage shorted to VSS, which also pulls
  VCAS down through its 5 kohm and so kills both sides;
- the P-side cascode gates of the driver cut from VCASD and grounded;
- the clamp's VCAS input, reference input or tail missing;
- the detector's sense device missing, or half of it.

The sign-off run plants one more, a designer's slip in the bias block: the
main stage's stage-off level shifter wired to DRV_OFF instead of MAIN_OFF, a
crossed pair of control nets copied from the driver's shifter
(tests/faults/main_off_line_crossed.patch). DRV_OFF then turns both stages
off and MAIN_OFF neither, and the faults check counts it caught when the
testmode row fails. The slip sits in the bias block rather than in the core
because the benches simulate the core's extraction, and signoff refuses an
extraction whose schematic has been patched.

The defect runs patch the schematic, the core's netlists included, so ``make
defects`` runs the testmode bench with ``signoff sim --schematic``: its
figures are schematic figures, not extracted ones.

What a DC screen cannot see
---------------------------

A single missing finger of a wide device is below the screen. One of the 64
fingers of a main CS side lowers the main step from 28.54 to 28.34 mA at tt
in the ``make defects`` run of results/testmode_defects.md, against a
mismatch spread of about 1.2 mA rms in the sign-off samples above, and that
run reads it inside every limit at every corner. Nor can the screen see a missing or open
capacitor on the RF path (C1, the cascode tie and neutralization capacitors,
the driver's feedback capacitor, the tuning and decoupling capacitors and the
detector's tap), or shorted turns in the inductors, since none of them
carries DC. Gain, compression and stability need an RF test on a sample of
dies.
