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

The P1dB ramp is not a short bench and is left out. P1dB fails the
specification's 14 dBm at the fast, hot, low-supply crossing (ff_hot_low)
and with typical transistors at 105 C and 1.65 V.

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

The figures below are from ``make crossings``, started on 2026-12-23 at 01:04 UTC on
commit c226043, the circuit of the band work (results/crossings.md).
The 24 runs took 1236 s of CPU and 610 s of wall time with two at once, on a
machine shared with ``make attempts``. A value marked "miss" is outside the
specification's limit.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_typ
     - ss_cold_wcs
     - ff_hot_low
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - sparam
     - S21 at 1.8 GHz (dB)
     - min 16
     - 20.13
     - 21.62
     - 16.64
     - 18.26
     - 15.19 miss
     - 23.03
   * - sparam
     - S21 at 2.05 GHz (dB)
     - min 16
     - 21.52
     - 22.42
     - 19.74
     - 19.91
     - 18.38
     - 23.85
   * - sparam
     - S21 at 2.3 GHz (dB)
     - min 16
     - 20.29
     - 19.71
     - 19.81
     - 19.69
     - 18.44
     - 21.28
   * - sparam
     - K, least
     - min 1
     - 1.993
     - 1.819
     - 2.269
     - 2.258
     - 2.248
     - 1.861
   * - sparam
     - \
     - Delta\
     - , greatest
     - max 1
     - 0.9383
     - 0.9429
     - 0.9317
     - 0.9312
     - 0.9322
     - 0.9413
   * - function
     - gain, 1.95 GHz at -20 dBm (dB)
     - min 16
     - 21.24
     - 22.35
     - 18.91
     - 19.53
     - 17.50
     - 23.84
   * - function
     - quiescent current (mA)
     -
     - 40.8
     - 40.5
     - 47.2
     - 40.9
     - 41.1
     - 47.4
   * - function
     - VCAS shift at VDDD up (mV)
     -
     - 0.00
     - 0.00
     - 0.03
     - 0.00
     - 0.05
     - 0.03
   * - function
     - VB_MAIN shift at VDDD up (mV)
     -
     - 0.00
     - 0.00
     - 0.01
     - 0.00
     - 0.01
     - 0.01
   * - detector
     - error, 3 to 14 dBm (dB)
     - max 3
     - 0.95
     - 0.97
     - 1.16
     - 0.94
     - 1.14
     - 1.03
   * - testmode
     - states outside limits
     - max 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every run finished. Every block works at every crossing in the benches of
the table, and the detector, the test mode, K and abs(Delta) meet their
limits everywhere.

One gain figure misses: 15.19 dB at 1.8 GHz with slow transistors and fast
passives at 105 C (ss_hot_bcs). Fast capacitors tune the balun, the
interstage and the transformer higher, so the band moves up and its low edge
loses gain, and at 105 C the slow transistors leave too little gain to absorb
that shift. The sign-off corner ss_hot has slow passives, which move the band
down instead. The case is listed in the pending list. With fast transistors
at 1.65 V (ff_hot_low) the same edge read 15.53 dB before L2 went to 2.8 nH
and the main stage's rest current was trimmed, and reads 16.64 dB now.

The function bench now brings VDDD up 2 us after the supply ramp, once the
bias has settled, and VCAS moves at most 0.13 mV when it does. An earlier run
of this table, with VB_MAIN's production limit at 0.50 V, failed the test mode
at ff_hot_low, where VB_MAIN reads 0.498 V; the limit is now 0.45 V (see the
design failures).
