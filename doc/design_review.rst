Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each row below is one fault they showed, with its
failing case, how severe it is, the fix taken into the plan, and the test or
run that covers it. "Open" means that test has not been run yet, or has been
run and the fix does not hold; the figures say which. All figures are on the
schematic.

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
     - ``python3 scripts/review.py`` (one main side, drain at 0.6 V, CS gate
       swept): peak 38.5 mA at tt and 36.5 mA at ss_cold against the 84 mA
       needed; rest drain 0.179 V and 0.152 V. The rest current is carried, the
       peak is not, and the ramp at tt gives P1dB -3.3 dBm. Open: the fix does
       not hold, see the failure notes
   * - DR2
     - An 80 um driver cascode at VCAS leaves the driver CS in deep triode
     - Blocks gain, function
     - Driver cascode on its own bias VCASD; 400 um after the first cut
     - ``python3 scripts/review.py``, whole circuit at rest: driver CS drain
       against its saturation voltage 0.482/0.210 V (tt), 0.438/0.190 V
       (ss_cold), 0.385/0.226 V (ss_hot), 0.488/0.200 V (ff_cold). With the
       first 240 um cascode the bias block alone gave 0.315/0.353 V at ss_hot,
       which led to 400 um. ``function`` gain 17.8 dB at ss_cold. IQ_DRV tracks
       the driver within 2.2 % at tt (``testmode``). The main CS sits at the
       edge of saturation at rest, 0.195/0.200 V (tt) to 0.162/0.192 V
       (ff_cold)
   * - DR3
     - Balun and transformer without tuning capacitors lose about 4.7 dB
     - Blocks gain, P1dB
     - cap_cmim tuning on both windings of both
     - ``python3 scripts/review.py``: balun loss 1.78/1.94/2.73 dB (wcs) and
       2.17/1.54/1.73 dB (bcs) at 1.8/2.05/2.3 GHz; transformer 2.34/1.52/1.19
       dB (wcs) and 2.96/1.98/1.39 dB (bcs). Above the 1.5 dB budget at the band
       edges; ``sparam`` still meets 16 dB at tt and ff_cold
   * - DR4
     - The transformer tap sees the 1 nH supply at 2f0, near 1 V of ripple
     - Blocks stress
     - 148 pF of cap_cmim at each tap in series with 1.4 ohm of rsil
     - ``python3 scripts/review.py``: tap impedance at most 0.79 ohm from 3.5 to
       4.7 GHz at tt. The ramp at ff_cold with the tap's 2f0 amplitude is open
   * - DR5
     - A detector tap sized only by an upper bound overstresses the sense gate
     - Risk for stress and detector error
     - Tap as a divider, 0.54 pF into 1 pF and the gate
     - The detector's devices are in ``ramp`` stress_ratio (every MOS device of
       the circuit); the sense gate swings 0.22 to 0.25 V at 14 dBm. The ramp at
       ff_cold is in the sign-off run
   * - DR6
     - The stress rule and the hv lengths at ff_cold
     - Blocks stress at ff_cold
     - Every pair rated as the kit rates it; hv devices that see more than
       1.65 V drawn at L of 0.6 um (nmos) or 0.5 um (pmos)
     - Known-answer test of the ratings in ``tests/test_measure.py``;
       ``ramp`` stress_ratio at every corner in the sign-off run. The crossing
       with bcs passives is open
   * - DR7
     - A trim at the corner's own temperature hides the temperature error
     - Risk, the bench passes while the circuit fails
     - Every sample trims at 10 dBm and 27 C, then sweeps at the corner's
       temperature
     - ``detector`` bench; at ss_cold a trim at -40 C reads 0.10 dB against
       1.04 dB with the trim at 27 C, a difference of 0.94 dB. A rising IBDET
       makes this detector's temperature error larger, not smaller (failure
       notes)
   * - DR8
     - K and Delta cannot see common-mode loops through the centre taps
     - Risk
     - ``sparam`` prints the impedance peaks at VDD, VB_MAIN and VCAS; the
       decoupling is damped
     - ``sparam`` at tt: 3.0 ohm at 0.30 GHz (VDD), 118 ohm and 348 ohm at
       0.1 GHz (VB_MAIN, VCAS). The loop probe at ss_cold and ff_cold and the
       idle spectrum after a VDD step are open
   * - DR9
     - Level shifters with no VDDD can close two or more switches
     - Risk
     - Shifters without a latch, whose weak pull-up holds every switch open
       from VDD alone
     - ``function`` ramps VDD with VDDD at 0 and brings VDDD up 1 us later:
       VCAS moves 0.06 uV and VB_MAIN 0.01 uV at tt, 0.31 mV and 0.04 mV at
       ss_cold, no VDDD current
   * - DR10
     - The CPU budget ignored the extracted core
     - Blocks CI time
     - Budget on the extracted netlist, plain devices with wide fingers
     - Schematic CPU times are in the simulation cost notes. Open until the
       core is drawn and extracted
   * - DR11
     - Planted faults rerun their rows on a share of the cores
     - Blocks CI time
     - Faults budgeted, the model fault aimed at imd3
     - Open: no fault is planted yet
   * - DR12
     - The detector bench could not fit a trim and thirteen points into 20 s
     - Blocks CI time
     - VDET and VDREF read at the detector, power stepped in one transient
     - ``detector`` sample: 38 to 50 s of sweep and 8 s of trim on one core
   * - DR13
     - ngspice holds its largest step at TSTEP
     - Risk
     - TSTEP of 1 ns in ``function`` and 10 ns in ``testmode``
     - ``testmode`` takes 8.2k to 8.4k transient time points a corner. The
       ``function`` count is in the simulation cost notes
   * - DR14
     - The gain budget misses the stretch window
     - Stretch rows only
     - 19 dB at tt, 17 dB at the worst band edge, gain flattened through the
       bias
     - ``sparam`` at four corners: 19.8/20.1/17.3 dB at tt, 20.2/19.6/15.9 dB
       at ss_cold, 16.8/16.5/12.8 dB at ss_hot and 19.7/20.0/18.6 dB at ff_cold
       (1.8/2.05/2.3 GHz). The model's gain rows are open
