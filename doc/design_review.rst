Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each row below is one fault they showed, with its
failing case, how severe it is, the fix taken into the plan, and the test or
run that covers it. "Open" means the test has not been run yet, or has been
run and the fix does not hold, and the figures say which. All figures are on
the schematic. Sign-off figures come from ``signoff run signoff/kotix.toml``
on the tree that carries this table, and review figures from ``python3
scripts/review.py`` on the same tree.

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
       ss_hot. Open: the fix does not hold, and three attempts are in the
       failure notes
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
       tt. ``ramp`` at ff_cold: 2f0 on the tap 0.54 mV at P1dB and
       stress_ratio 0.60. Both are small only because P1dB is -3.4 dBm there,
       so the row stays open until the stage reaches its power
   * - DR5
     - A detector tap sized only by an upper bound overstresses the sense gate
     - Risk for stress and detector error
     - Tap as a divider, 0.54 pF into 1 pF and the gate
     - ``ramp`` rates every MOS device of the circuit; the detector's worst is
       0.54 (tt), 0.50 (ss_cold, ss_hot) and 0.60 (ff_cold). The sense gate
       swings 0.22 to 0.25 V at 14 dBm. ``detector`` error at 14 dBm is within
       the row at every corner
   * - DR6
     - The stress rule and the hv lengths at ff_cold
     - Blocks stress at ff_cold
     - Every pair rated as the kit rates it; hv devices that see more than
       1.65 V drawn at L of 0.6 um (nmos) or 0.5 um (pmos)
     - Known-answer tests of the ratings in ``tests/test_measure.py``;
       ``ramp`` stress_ratio 0.54 (tt) to 0.60 (ff_cold). The crossing with
       bcs passives at ff, -40 C, 1.95 V is the ff_cold corner itself; the
       other crossings are open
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
     - ``sparam``: VDD peaks at 2.4 to 3.7 ohm near 0.3 GHz; VB_MAIN 111 to
       126 ohm and VCAS 325 to 352 ohm, both at the 0.1 GHz end of the sweep
       (the bias nodes are resistive there). The loop probe and the idle
       spectrum after a VDD step are open
   * - DR9
     - Level shifters with no VDDD can close two or more switches
     - Risk
     - Shifters without a latch, whose weak pull-up holds every switch open
       from VDD alone
     - ``function`` ramps VDD with VDDD at 0 and brings VDDD up 1 us later.
       Before VDDD against settled: VCAS moves at most 0.30 mV and VB_MAIN
       0.04 mV (ss_cold), and VDDD draws no current at rest
   * - DR10
     - The CPU budget ignored the extracted core
     - Blocks CI time
     - Budget on the extracted netlist, plain devices with wide fingers
     - Schematic CPU times are in the simulation cost notes; the circuit has
       108 MOS devices. Open until the core is drawn and extracted
   * - DR11
     - Planted faults rerun their rows on a share of the cores
     - Blocks CI time
     - Faults budgeted, the model fault aimed at imd3
     - Open: no fault is planted yet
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
     - ``function`` takes 24.2k to 26.5k transient time points a corner, most
       of them in its 200 ns of RF, against about 10k expected; ``testmode``
       8.2k to 8.4k
   * - DR14
     - The gain budget misses the stretch window
     - Stretch rows only
     - 19 dB at tt, 17 dB at the worst band edge, gain flattened through the
       bias
     - ``sparam`` at 1.8/2.05/2.3 GHz: 20.1/21.6/20.5 dB (tt),
       20.9/21.6/19.6 dB (ss_cold), 17.2/18.7/16.3 dB (ss_hot),
       19.9/20.7/20.1 dB (ff_cold). Spread 5.3 dB. The model's gain rows are
       open
