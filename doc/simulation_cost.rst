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
Schematic: ``signoff sim signoff/kotix.toml sparam function ramp testmode
loops detector --schematic`` on the same commit (11:41 to 11:51 UTC). The
ramp runs up to 277 s extracted, 15 % over its 240 s target, at ss_cold and
2.3 GHz. No run on 2 cores was made. The sparam and loops decks print no
time.

The make targets outside CI took, on the same machine while other runs shared
it: ``make interstage`` 1349 s of ngspice CPU, ``make crossings`` 1118 s of CPU
in 935 s of wall time, ``make attempts`` 28 runs at four at once, and ``python3
scripts/cw_check.py`` 415 to 460 s for the CW steps and 232 to 265 s for the
ramp.
