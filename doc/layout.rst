The drawn core
==============

The core is the driver, the main stage and the two C1 of circuit/kotix_core.sp.
``make layout`` draws it with scripts/layout_core.py under a Python that has the
klayout module (``$PYTHON_EXE`` where the machine names one, else ``python3``
with the klayout package of requirements.txt) and writes
build/layout/kotix_core.gds and the picture doc/kotix_core_layout.png. CI builds
the GDS alone. The script places the kit's PCells (nmos, nmosHV, cmim, rsil and
ptap1 of the SG13_dev library, made one at a time) and draws every wire as a
hand-placed box or via field. It reads no size from the schematic: the sizes
are named values at its top, equal to the schematic's, and LVS compares them.

.. image:: kotix_core_layout.png

The picture is written by scripts/layout_core.py (``make layout``) with the
kit's layer colours; the P side is on the left.

Floorplan
---------

The core is 501.2 x 147 um (73,676 um2, the ``kotix_core.area_um2`` figure of
``signoff run signoff/kotix_core.toml``). One half, the N side, is drawn as its
own cell and placed twice, once mirrored about the axis, so every differential
net is the mirror image of its twin and runs the same length. The nets that
cross the axis are drawn in the top cell: VSS, VCASD, VCAS and the two
neutralization crossings.

From the lower edge up, each half holds:

- the driver: the CS row (32 fingers of 5 um) under its cascode row (40 fingers
  of 10 um at L = 0.6 um), in one tap ring;
- beside it the feedback rsil (six 47.6 um segments in series) and its 1.7 pF
  cap_cmim;
- C1, between the stages, with the driver's drain on its bottom plate and the
  main gate on its top plate;
- the main stage: the CS row (64 fingers of 10 um) near the axis and the 2 mm
  cascode as four rows of 50 fingers of 10 um beside it, with the cascode gate
  rsil (xrg) and its replica tap (xrs), each eight 44.6 um segments, beyond the
  rows, all in one tap ring;
- the 20 pF tie as a 2 x 2 block of 5 pF cap_cmim at the outer edge, since the
  kit allows at most 5625 um2 of MIM a device (MIM.g);
- the 0.45 pF neutralization cap above the cascode rows, under the output.

Finger widths are the schematic's. The model's gate resistance grows with
the finger width (PSP's RSHG term): a first draw with 50 um cascode fingers
and 20 um CS fingers lost 3 dB of P1dB at tt on the schematic alone (Design
failures).

Matching and the RF paths
-------------------------

The two halves of each stage are mirror images about the axis and sit side by
side there, so a gradient across the core moves both halves' currents alike
to first order. The halves are not interleaved: interleaving would put the P
and N drains, which swing in antiphase by up to 2 V, finger beside finger,
couple them, and break the mirror symmetry of the RF paths. Each row has a
one-finger dummy at each end, its gate and strips tied to VSS (to the CS
row's source bus, or to the tap beside a cascode row), which LVS drops as a
shorted dummy.

The differential RF nets run as mirrored pairs on the thick top metals:

- RFIN's pair (inp, inn) leaves the driver CS gate on a stack to TopMetal2 at
  the lower edge;
- the driver drains (drvp, drvn) reach C1's bottom plate on Metal4 and Metal5
  and the lower edge on TopMetal2, where L1 joins;
- the main gates (mainp, mainn) run on TopMetal1 from C1's top plate to the
  tie caps, whose top plates they are, and L2 joins at the outer edges;
- the main drains (outp, outn) are TopMetal1 and TopMetal2 over each cascode
  row's drain half, joined by a 28 um spine up to the top edge.

Drain and source strips face each other on as few metals as the current
allows. A cascode row's strips are Metal1 alone with its buses on Metal2: the
output-to-mid-node capacitance is 221 fF a side, against 409 fF with Metal1
and Metal2 strips, and 708 fF with three metals on a draw with 50 um fingers. A CS row's
drain is the mid node and its source VSS, so its strips stack Metal1 to
Metal3.

Current density
---------------

The limits are the process specification's (SG13G2 Process Specification,
section "Maximum Current Densities", 11 years at 105 C): Metal1 1 mA/um (0.36 mA
for a line under 0.36 um), Metal2 to Metal5 2 mA/um (0.6 mA under 0.3 um),
TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.3 mA a contact, 0.4 mA a Via1 to
Via4 and 1.4 mA a TopVia1. The main stage's average current at P1dB is at most
about 35 mA a side (ff_cold: 16.4 dBm at 25 % PAE from 1.95 V), its peak 70 mA.

- Each row's source bus covers the lower half of its fingers and its drain
  bus the upper half, each fed by a via column on its own strips, so a strip
  carries at most the current of half its fingers' length. A main cascode
  strip carries 0.18 mA on average against 0.36 mA for its 0.3 um of Metal1; a
  main CS strip 0.55 mA against 1.56 mA for its Metal1 to Metal3.
- The mid node is a Metal3 to Metal5 bar 4.2 um wide between the CS and the
  cascode rows; the CS feeds it at its middle, so each direction carries half
  the current: 17.5 mA against 25 mA.
- Each cascode row's drain half is Metal2 to TopMetal2, and the 28 um
  TopMetal1 and TopMetal2 spine to the top edge carries 420 mA.
- The CS source buses reach the axis on Metal4, Metal5 and TopMetal1 (the main
  CS's 4.4 um carry 17.6 mA on Metal4 and Metal5 and 66 mA on TopMetal1), and VSS
  leaves down the axis on 9 um of TopMetal1 and TopMetal2 (135 and 144 mA) to
  the VSS port at the lower edge.
- No Metal5, TopMetal1 or TopMetal2 is wider than the 30 um above which the
  kit asks for slits (Slt.c).

Taps and ports
--------------

A ptap1 ring surrounds each stage, tied to the VSS spine (Metal1 and Metal5
along the axis, joined by via stacks away from the crossings). Two tap strips
cross the main stage's ring from bottom to top, between the CS and the
cascode rows and beyond the rows, and a third runs across the cascode rows
between the second and the third row's gate bars, so every part of every N+
region outside NWell is within 20 um of a tap, as the kit's rule LU.b words
it ("any portion of N+Activ"). The farthest part, the middle of the main CS,
is 19.1 um from the strips beside it; that was measured on the drawn GDS with
a short KLayout region script (N+ Activ outside NWell less the taps grown by
19 and 20 um), which is not kept. Every port is
labelled on metal in the top cell, in the schematic's port order: inp, inn,
drvp, drvn (TopMetal2, lower edge), mainp, mainn (TopMetal1, outer edges),
outp, outn (TopMetal2, top edge), vcasd (Metal2) and vcas (Metal3) on the
axis at the lower edge, cgs_p, cgs_n (Metal2, top edge) and vss (TopMetal2,
lower edge, on the axis).

Extraction
----------

``signoff run signoff/kotix_core.toml`` checks the drawn core: zero errors in
the kit's KLayout DRC deck (density and antenna rules are not run by it, as its
notes say), an LVS match of 72 devices and 13 ports (Magic extracts, netgen
compares), and Magic's capacitance-only extraction, 3,667 fF of wiring. Its one
row, core_gain, is the gain at 2.05 GHz of the core with its lumped passives
and bench bias (benches/core_sparam.sp).

Magic extracts one device a finger: 700 MOS devices, of which 28 are
dummies, where the schematic has 52. The benches would then take about three
times as long (the ramp at tt took 742 s on a first draw with 352 finger
devices, against 200 to 250 s on the schematic). ``make extraction`` runs
Magic's extraction (``signoff extract`` with the project's netlist left out,
into build/magic) and scripts/reduce_extraction.py, which merges the fingers
that share all four nets, their size and their junction geometry into one
instance with m equal to their count. ngspice hands m to the model, which
scales every current and charge, so each finger keeps its own gate resistance
in parallel; a finger drawn the other way round joins its group with its
areas exchanged, and every resistor and capacitor passes unchanged. The 700
fingers become 20 instances. Both configurations name that netlist in their
``extracted`` key, and signoff checks that it matches the schematic and holds
Magic's capacitance. On the core bench at all four corners the merged
netlist and Magic's own, finger by finger, gave the same gains, K and
|Delta| to the printed digits (``signoff sim signoff/kotix_core.toml sparam``,
and the same with ``-D merged=``, which leaves the project's netlist out, on
this draw). The unit tests cover the merge on a small case
(tests/cases/extraction).

The planted layout fault (tests/faults/layout_last_strip_off_bus.patch, a
deliberate test bug applied to a copy) runs the rows' bus-via loop over the
fingers instead of the strips, so the last source strip of every row is left
off its bus. ``signoff run signoff/kotix_core.toml`` catches it by LVS.
