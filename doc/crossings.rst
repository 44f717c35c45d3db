Corner crossings
================

The sign-off corners move everything together: slow transistors come with
slow passives and a low supply, fast transistors with fast passives and a high
supply. The specification's ranges also allow the mixed cases, and the Kotix
specification asks that each block's shortest bench runs once at those
crossings before the corners count as closed. This is done outside CI by
``make crossings``, which runs each bench once at each crossing below on the
schematic, without mismatch.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives
     - VDD (V)
     - VDDD (V)
     - Temperature (C)
     - Case
   * - ss_cold_typ
     - ss
     - typ
     - 1.65
     - 1.08
     - -40
     - slow and cold, typical passives
   * - ss_cold_wcs
     - ss
     - wcs
     - 1.65
     - 1.08
     - -40
     - slow and cold (equal to the ss_cold sign-off corner)
   * - ff_hot_low
     - ff
     - bcs
     - 1.65
     - 1.08
     - 105
     - fast and hot at low supply
   * - ss_cold_bcs
     - ss
     - bcs
     - 1.65
     - 1.08
     - -40
     - slow transistors against fast passives
   * - ss_hot_bcs
     - ss
     - bcs
     - 1.65
     - 1.08
     - 105
     - slow transistors against fast passives
   * - ff_cold_wcs
     - ff
     - wcs
     - 1.95
     - 1.32
     - -40
     - fast transistors against slow passives

"Passives" sets the kit's resistor, capacitor and HBT corners together, so a
crossing never has slow resistors with fast capacitors or the other way round.

Each block is covered by its shortest sign-off bench:

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
   * - RF chain (driver, main stage, core, passives)
     - ``sparam``
     - gain at 1.8, 2.05 and 2.3 GHz, least K, greatest abs(Delta)
   * - bias start-up, whole circuit
     - ``function``
     - gain at 1.95 GHz and -20 dBm, quiescent current, VCAS and VB_MAIN
       shift when VDDD comes up
   * - detector
     - ``detector``
     - worst error from 3 to 14 dBm after the trim
   * - test mux and sequencer
     - ``testmode``
     - test states outside their production limits

The P1dB ramp is not a short bench and is left out.

Running it
----------

``make crossings`` builds the sequencer's co-simulation model if needed and
runs ``scripts/crossings.py``. The script reads the ``[[bench]]`` entries of
the sign-off configuration and takes each deck, post script or command as it
is in the tree, so a change to a bench is picked up on the next run. It writes
the kit's model and temperature lines for the crossing in place of the ones
signoff would supply, adds the configuration's ngspice options, and runs plain
ngspice with one thread. Two runs go at once, each in its own folder
(``build/crossings/CROSSING/BENCH``).

A line is printed as each run starts and ends. At the end the script prints
the table below and writes it to ``results/crossings.md`` with the date and
the tree's commit. The limits come from the locked limits file. Rows that
hold at typical alone (the quiescent current) get no verdict here. A missed
limit is listed but does not fail the command. A run that fails (an ngspice
error, a post script or command that exits non-zero, or a missing figure) is
marked failed and makes the command exit non-zero.

As a check of the runner we compared ss_cold_wcs with
``signoff sim signoff/kotix.toml BENCH --corner ss_cold`` for ``sparam``,
``function`` and ``detector`` (the last with ``--samples 0``). Every figure
agreed in every printed digit.

Results
-------

Note that the circuit is being redesigned for P1dB, so these figures describe
the present schematic only. The table must be regenerated with
``make crossings`` on the final circuit before the corners are closed.

The figures below are from ``make crossings`` on 2026-12-21 at 23:17 UTC, on
commit 34f010cd243c. The 24 runs took 504 s of CPU and 252 s of wall time
with two at once. A value marked "miss" is outside the specification's limit.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Figure
     - Limit
     - ss_cold_typ
     - ss_cold_wcs
     - ff_hot_low
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - S21 at 1.8 GHz (dB)
     - min 16
     - 20.04
     - 20.95
     - 15.98 miss
     - 18.56
     - 15.05 miss
     - 22.55
   * - S21 at 2.05 GHz (dB)
     - min 16
     - 21.01
     - 21.63
     - 18.35
     - 19.68
     - 17.54
     - 23.09
   * - S21 at 2.3 GHz (dB)
     - min 16
     - 19.97
     - 19.56
     - 18.25
     - 19.20
     - 17.56
     - 20.97
   * - K, least
     - min 1
     - 5.679
     - 5.659
     - 7.432
     - 6.096
     - 7.920
     - 4.903
   * - abs(Delta), greatest
     - max 1
     - 0.9694
     - 0.9749
     - 0.9623
     - 0.9617
     - 0.9622
     - 0.9750
   * - function gain, 1.95 GHz at -20 dBm (dB)
     - min 16
     - 18.48
     - 18.99
     - 16.18
     - 17.39
     - 15.41 miss
     - 20.42
   * - quiescent current (mA)
     -
     - 44.0
     - 44.1
     - 47.3
     - 44.0
     - 45.7
     - 47.8
   * - VCAS shift at VDDD up (mV)
     -
     - 4.64
     - 0.30
     - 0.00
     - 0.00
     - 0.03
     - 0.00
   * - VB_MAIN shift at VDDD up (mV)
     -
     - 0.68
     - 0.04
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - detector error, 3 to 14 dBm (dB)
     - max 3
     - 1.17
     - 1.12
     - 1.25
     - 1.22
     - 1.21
     - 1.15
   * - test states outside limits
     - max 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every run finished. Every block works at every crossing, and the detector,
the test mode, K and abs(Delta) meet their limits everywhere.

Three gain figures miss. Each of them has fast passives. The 1.8 GHz gain is
15.05 dB at ss_hot_bcs and 15.98 dB at ff_hot_low, and the ``function`` gain
at ss_hot_bcs is 15.41 dB. Fast capacitors tune the balun, the interstage and
the transformer higher, so the band moves up and its low edge loses gain.
At ss_cold the 1.8 GHz gain drops from 20.95 dB with slow passives to
18.56 dB with fast ones. At 105 C the slow transistors leave too little gain
to absorb that shift. The sign-off corner ss_hot has slow passives, which
move the band down instead, so it does not show this loss. These cases stay
open as listed here until the redesigned circuit is run again.

The VCAS shift at ss_cold_typ (4.64 mV, from 1.1732 V before VDDD to
1.1686 V after) is larger than at the other crossings, where it is 0.30 mV
at most. Both readings are below 1.18 V. No limit applies to the shift,
and it is noted here for the bias work.
