Simulation cost
===============

CPU time of each bench at tt on the schematic, one ngspice thread. "Alone"
was measured with ``time signoff sim signoff/kotix.toml BENCH --corner tt`` on
the 8-core design machine while other simulations shared it, on the first
cut with the driver at 5 mA a side. "In the whole
run" is ngspice's own analysis time from the logs of one ``signoff run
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
     - 130 to 140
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

The whole ``signoff run signoff/kotix.toml`` took 10 min 10 s of wall time
and 54 min 47 s of CPU on 8 cores, with 32 detector samples (8 at each corner).
The circuit has 108 MOS devices (counted by the ramp's stress check from
ngspice's expanded listing). ``function`` takes 24.2k to 26.5k transient time
points a corner and ``testmode`` 8.2k to 8.4k. The ramp runs its transient
from a control block, where ngspice prints no count.
