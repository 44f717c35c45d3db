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
deck printed no time before. The ramp at ff_cold takes 255 s, 6 % over its target, because the tied
stage's drains reach P1dB near 16 dBm there. The whole ``signoff run
signoff/kotix.toml`` took 651 s of wall time, and the whole of ``.ci/run``
11 min 6 s, within the 30 minutes that CI aims at. With the test mode's
samples and planted fault, ``signoff run signoff/kotix.toml`` on commit
237af97 took 13 min 45 s of wall time, of which the spec check took 732 s
and the faults check 40 s, and the whole of ``.ci/run`` on commit 782d6e7
took 868 s. The circuit has 186 MOS devices (``devices_rated`` of the
ramp's stress check in that CI run). The drawn core's extraction,
which will multiply the cascodes' devices, is not built yet, so no bench has
been timed on it.

The make targets outside CI took, on the same machine while other runs shared
it: ``make interstage`` 1349 s of ngspice CPU, ``make crossings`` 1118 s of CPU
in 935 s of wall time, ``make attempts`` 28 runs at four at once, and ``python3
scripts/cw_check.py`` 415 to 460 s for the CW steps and 232 to 265 s for the
ramp.
