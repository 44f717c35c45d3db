Simulation cost
===============

CPU time of each bench at tt on the schematic, one ngspice thread. The first
column was measured with ``time signoff sim signoff/kotix.toml BENCH --corner
tt`` on the 8-core design machine while other simulations shared it; the second is ngspice's own
"Total analysis time" from the logs of one whole ``signoff run
signoff/kotix.toml``, where up to eight runs share the cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Target
     - Alone (s)
     - In the whole run (s)
     - Finding
   * - sparam
     - 60 s
     - 9
     - not printed
     -
   * - function
     - 120 s
     - 101
     - 199 to 246
     - over its target when the cores are shared
   * - ramp
     - 240 s
     - 247
     - not printed
     - 3 % over its target alone
   * - testmode
     - 120 s
     - 39
     - not printed
     -
   * - detector
     - 60 s a sample
     - 46 to 57 a sample (sweep 38 to 50, trim 8)
     - not printed
     -

The whole ``signoff run signoff/kotix.toml`` took 11 min 42 s of wall time
and 56 min 40 s of CPU on 8 cores, with 32 detector samples (8 at each corner).
The circuit has 108 MOS devices (counted by the ramp's stress check from
ngspice's expanded listing). The testmode deck takes 8.2k to 8.4k transient
time points a corner with its 10 ns TSTEP. The function and ramp decks now
print their time points (``.option acct``); those counts are not recorded yet.
