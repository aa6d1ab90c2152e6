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
   * - tdc at tt, nine alias-risk phases and the comparator at 1 and 2 LSB,
       50 ps step (signoff sim of the bench tdc, one run)
     - 1454 s
   * - rings, one mismatch sample of the bare ring pair (30 a run of make
       ring-mismatch, two at a time)
     - about 15 s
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

Conversion run after the bridge and start-up changes
----------------------------------------------------

The conversion deck now starts sampling at 300 ns instead of 475 ns, runs
2.31 us, and the controller's output bridge ramps instead of stepping (design
notes, 4.3 and 4.5). The step is still limited to 0.1 ns. The times below are
CPU seconds of the ngspice process from /usr/bin/time, each run alone at one
condition while up to five other ngspice runs of the project shared the
machine. The figure before the change is read from the process table of a
sign-off run of the previous deck on the same machine. Every run is of the
schematic.

.. list-table:: CPU time of one conversion run
   :header-rows: 1

   * - Run
     - CPU time
   * - tt, vid = 0.55 V, previous deck (2.55 us)
     - about 656 s (10.9 minutes)
   * - tt, vid = 0.55 V
     - 488 s (8.1 minutes)
   * - tt, vid = -0.7 V
     - 485 s (8.1 minutes)
   * - tt, vid = 0.0012 V
     - 444 s (7.4 minutes)
   * - slow, vid = 0.55 V
     - 784 s (13.1 minutes)
   * - slow, vid = -0.7 V
     - 879 s (14.6 minutes)
   * - slow, vid = 0.0012 V
     - 877 s (14.6 minutes)

The targets of 6 minutes at tt and 9 at slow are not met. The following
settings were tried on the whole converter at tt and rejected. The gear
method with a 0.25 ns maximum step ran the previous 2.55 us deck through in
555 s, but the same settings stopped with 'timestep too small' at 0.93 us
in the shorter deck at tt and at 1.55 us at the slow corner. Steps of 1 ns
with either method, and of 0.5 ns with the gear method, stopped within the
first three decisions. KLU gave
no gain: the previous deck at a 0.1 ns step had used 680 s of CPU time, more
than the whole run with the default solver, when it was stopped.
