Simulation cost
===============

CPU time of each bench on the schematic, one ngspice thread, from the logs of
a clean run of ``.ci/run`` on commit 379f9a6 (2026-12-22, 03:17 to 03:28
UTC, 8 cores, nothing else running). The figures are ngspice's own transient
analysis time; the detector's are its sweep and trim decks.

.. list-table::
   :header-rows: 1

   * - Bench
     - Target
     - Per run (s)
     - Runs
     - Time points
   * - sparam
     - 60 s
     - not printed
     - 4
     -
   * - function
     - 120 s
     - 81 to 92
     - 4
     - 27.7k to 29.3k
   * - ramp, at 1.95 GHz and at the band edges
     - 240 s
     - 196 to 255
     - 12
     - 61.6k to 77.5k
   * - testmode
     - 120 s
     - 39 to 50
     - 4, and 16 mismatch samples, and 4 for the planted fault
     - 13.3k to 15.6k
   * - loops
     -
     - not printed
     - 4
     -
   * - detector
     - 60 s a sample
     - 43 and 38 (sweep 36 and 32, trim 7 and 6) for the two samples read, sample 1 at tt and ss_hot
     - 32
     -

The testmode figures are from ``signoff sim signoff/kotix.toml testmode``
on commit d981946 (four corners at once, nothing else running), since the
deck printed no time before. The ramp at ff_cold takes 255 s, 6 % over its
target, because the tied stage's drains reach P1dB near 16 dBm there. With
the test mode's samples and planted fault, ``signoff run
signoff/kotix.toml`` on commit 237af97 took 13 min 45 s of wall time, and
the whole of ``.ci/run`` on commit 782d6e7 took 868 s. The table's figures
above are on the schematic.

On the extracted core
---------------------

Magic extracts the drawn core as 700 MOS fingers, 28 of them dummies, where
the schematic has 52 devices; scripts/reduce_extraction.py merges identical
parallel fingers into 20 instances, so the extracted circuit has as many
devices as the schematic (186 MOS devices in all, with the bias, detector
and mux) plus Magic's wiring capacitances. A first draw simulated finger by
finger (352 devices) took 742 s for the ramp at tt. Per run, ngspice's
transient analysis time, all runs of a bench at once on 8 cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Extracted (s)
     - Schematic (s)
     - Extracted time points
   * - function
     - 97 to 106
     - 71 to 79
     - 28.4k to 29.6k
   * - ramp, at 1.95 GHz and at the band edges
     - 198 to 277
     - 171 to 227
     - 57.5k to 75.9k
   * - testmode, corners and samples
     - 26 to 47
     - 27 to 36
     - 12.2k to 16.2k
   * - detector, sweep and trim a sample
     - 40 to 58 and 6 to 10 (elapsed)
     - 39 to 47 and 6 to 8 (elapsed)
     -

Extracted: ``make signoff`` on commit 523f4e7 (2026-12-22, 08:23 to 08:37
UTC, 8 cores, nothing else running), 13 min 48 s of wall time with the
extraction, ``signoff run signoff/kotix.toml`` (spec check 743 s, faults
check 52 s) and ``signoff run signoff/kotix_core.toml`` (under a minute).
The clean-clone ``.ci/run`` of commit 04bf599 (2026-12-23, 01:30 to 01:50
UTC, 8 cores, nothing else running, empty HOME) took 20 min 10 s with the
builds, the unit tests, the spec check (841 s), the faults check (322 s) and
``signoff run signoff/kotix_core.toml``. The clean-clone run of commit 1a12455
took 18 min 50 s (spec check 773 s, faults check 315 s). The clean-clone run
of commit fc9a84b (2026-12-24, 16:52 to 17:20 UTC, 8 cores, nothing else
running, empty HOME), which adds the three ramps of the p1db_low_supply row
at 1.65 V, took 27 min 37 s (spec check 1181 s, faults check 396 s), within
the specification's 30-minute aim with 2.4 minutes to spare.
Schematic: ``signoff sim signoff/kotix.toml sparam function ramp testmode
loops detector --schematic`` on the same commit (11:41 to 11:51 UTC). The
ramp runs up to 277 s extracted, 15 % over its 240 s target, at ss_cold and
2.3 GHz. No run on 2 cores was made. The sparam and loops decks print no
time.

The make targets outside CI took, on the same machine while other runs shared
it: ``make interstage`` 1509 s of ngspice CPU, ``make crossings`` 1236 s of CPU
in 610 s of wall time, ``make power`` 701 s of CPU in 379 s of wall time (and
about 20 s to read the sign-off ramps), ``make attempts`` 54 runs at six at
once in about 31 minutes of wall time, ``make defects`` 44 runs at eight at
once in about 4 minutes, and ``python3 scripts/cw_check.py`` 415 to 460 s for
the CW steps and 232 to 265 s for the ramp. All of these but ``cw_check`` ran
on the circuit of the band work (2026-12-23).

Saved vectors
-------------

Each deck now saves only what its post script and its own measures read. The
ramp's stress figure rates every MOS device, so its deck lists the expanded
netlist before the run, benches/save_terminals.py reads every MOS terminal
from that listing with the post's own parser, and the deck saves those nodes
beside the post's named ones (the sources, RFOUT, the output tap and drains,
and the main CS drains and cascode gates). The list follows whichever netlist
runs, the extraction, the schematic or a planted fault, and if it can't be
made ngspice stops before the run. The ramp's raw file holds 103 vectors in
place of 1588. The function deck writes the three nodes its post reads, and
the sparam deck saves the four nodes of its impedance runs once the
S-parameters are written. The testmode, loops and detector decks already
saved only what their measures read, and they, sparam and core_sparam write
no raw file.

.. list-table::
   :header-rows: 1

   * - Bench
     - Wall time, before and after (s)
     - Run folder, before and after
     - Raw file, before and after
   * - sparam
     - 7.8 and 7.9
     - 78 kB and 78 kB
     - none
   * - function
     - 107 and 115
     - 4.3 MB and 0.78 MB
     - 4.25 MB and 0.71 MB
   * - ramp at 1.95, 1.8 and 2.3 GHz
     - 263 and 279
     - 1.92 GB and 142 MB for the three
     - 606 to 668 MB and 39 to 43 MB a run
   * - testmode, and 8 mismatch samples
     - 104 and 62
     - 73 kB a run, unchanged
     - none
   * - loops
     - 14.7 and 16.2
     - 70 kB, unchanged
     - none
   * - detector, 8 mismatch samples
     - 61 and 62
     - 28 kB a sample, unchanged
     - none
   * - core_sparam (signoff/kotix_core.toml)
     - 7.0 and 7.1
     - 47 kB, unchanged
     - none

Every figure that each bench prints is the same to the printed digit, and
the ramp still rates 154 devices with the same worst device and ratio at each
frequency. The ramp's figures were compared with the same post script run on
both sides' raw files. By the vector count, the twelve ramps of a CI run
should now write about 0.5 GB in place of 7.2 GB.

The wall times above move with the machine's load rather than with the
decks. Started together on the same machine, the ramp's old and new decks at
tt took 248.7 and 250.0 s of transient analysis and 254 and 252 s of wall
time, and ngspice's peak memory fell from 1.88 GB to 147 MB; the function's
took 102.1 and 95.6 s. The ramp's post script now reads its raw file in 0.9 s
and 134 MB in place of 4.4 s and 1.25 GB. The sparam deck's peak memory fell
from 125 MB to 52 MB.

Before: ``signoff sim signoff/kotix.toml BENCH --corner tt``, one bench at a
time, on commit c60f5c4 (2026-12-22, 19:00 to 19:57 UTC, 8 cores), with
the extracted core. A ``signoff run`` of another checkout shared the
machine, with up to four ramp and four model runs at once (load average 2
to 11). After: the same commands on commit c60f5c4 plus these changes
(20:23 to 20:48 UTC), while a stepped CW check, a ramp and four model runs
of other work shared the machine (load average 1 to 5). The paired runs
were started at 20:34 (ramp) and 20:41 UTC (function).
