.. ==============================================================================
.. cpu_time.rst                   CPU time of the longest runs
.. ==============================================================================

CPU time
========

The times below are CPU seconds of single-threaded ngspice runs on this
project's machine (8 cores), taken from the runs named in each row. A whole
converter carries about 1,250 PSP devices and 1,034 cap_cmim units, and ngspice
evaluates every device at every time point, so the conversion run is the
longest bench of the sign-off.

The conversion times were read from the process table while eight runs shared
the machine, so they are approximate. The other benches' times were measured
during design on the same machine.

.. list-table:: CPU time of the longest runs
   :header-rows: 1

   * - Run
     - CPU time
   * - conversion at tt, 2.55 us with a 0.1 ns step (one run)
     - about 17 minutes
   * - conversion at slow (ss, 1.08 V, -40 C)
     - about 22 to 25 minutes
   * - conversion at fast (ff, 1.32 V, 105 C)
     - about 14 minutes
   * - offset, one mismatch sample (10 a sign-off)
     - about 130 s
   * - tdc at one corner
     - about 250 s
   * - sampling at one corner
     - 107 to 152 s
   * - settling at one corner
     - 61 to 117 s
   * - comparator on the cdac_array cells, both polarities, at tt, slow and fast
     - 62, 78 and 67 s
   * - noise at tt (.noise part and 16 comparisons with ring noise sources)
     - 20.5 minutes
   * - noise at slow (ss, 1.08 V, -40 C)
     - 27.0 minutes
   * - noise at fast (ff, 1.32 V, 105 C)
     - not run
   * - offset on the cdac_array cells, one mismatch sample at tt
     - about 84 s
   * - msb, one calibration
     - not run (40 to 50 us of transistor time, several CPU hours)
   * - whole CI in a clean clone (build, tests, signoff run)
     - 43 minutes of wall time on 8 cores, of which the spec check took 42

The comparator, noise and offset rows are single ``signoff sim`` runs of the
schematic, made while other simulations shared the machine. The offset row of
130 s belongs to the earlier deck with ideal capacitors.

The CI aim of 30 minutes is not met. The 15 conversion runs (five conditions
at each of three corners) take about 270 CPU minutes, and the small time step
that the whole converter needs (design notes, 4.3) sets that cost.
