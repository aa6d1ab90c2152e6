.. ==============================================================================
.. cpu_time.rst                   CPU time of the sign-off runs
.. ==============================================================================

CPU time
========

1. Method
---------

Every simulation of the sign-off is a single-threaded ngspice run. The times
below are CPU time of the ngspice process (from /usr/bin/time or the process
table) unless a row gives wall time, and each names the run it comes from.
Most runs shared the machine's 8 cores with other simulations of the
project, so they are approximate. Every run is of the schematic.

2. Runs of the sign-off
-----------------------

The table gives the cost of one run of each bench in signoff/madtdc.toml and
the number of runs that one `signoff run` makes.

.. list-table:: CPU time of one run
   :header-rows: 1

   * - Bench
     - Runs
     - CPU time of one run
     - Source
   * - conversion, 2.31 us from power-up
     - 15
     - 7.4 to 8.1 minutes at tt, 13.1 to 14.6 at slow
     - /usr/bin/time of single signoff sim runs (section 3)
   * - msb, one measurement of about 250 ns at 32 laps and a 0.1 ns step
     - about 30 a calibration, 6 calibrations
     - 95 to 100 s at tt
     - /usr/bin/time of single runs with no mismatch (design notes, 5.5)
   * - msb, one calibration (4 runs at once, make msb, outside CI)
     - 6
     - about 45 minutes of wall time at tt with the 58 ps rings at 64 laps
     - one calibration at tt, seed 1, while the machine was shared
   * - tdc, eleven phases and the comparator at 1 and 2 LSB
     - 3
     - 42 and 43 minutes of wall time at tt and fast on a shared machine;
       in the CI run the slow run took about 75 minutes of wall time
     - signoff sim of the bench tdc (build/signoff/tdc_g_*), and the
       sign-off run of CI
   * - noise, .noise part and 16 comparisons with ring noise sources
     - 3
     - 20.5 minutes at tt, 27.0 at slow
     - signoff sim of the bench noise
   * - offset on the cdac_array cells, one mismatch sample
     - 10
     - about 84 s
     - signoff sim of the bench offset, 2 samples at tt
   * - comparator on the cdac_array cells, both polarities
     - 3
     - 62, 78 and 67 s at tt, slow and fast
     - signoff sim of the bench comparator
   * - settling
     - 3
     - 61 to 117 s
     - earlier sign-off runs
   * - sampling
     - 3
     - 107 to 152 s
     - earlier sign-off runs
   * - rings, one mismatch sample of the bare ring pair (make ring-mismatch)
     - outside CI
     - about 15 s
     - signoff sim of the bench rings, 30 samples

The planted fault vernier_sizing reruns the tdc bench at every corner, but
with no T2 - T1 the bench stops after the rings alone, about a minute a
corner. The lead_sign fault reruns the controller's Icarus bench.

Adding up, one `signoff run` holds about 150 CPU minutes of conversion runs,
about 100 of tdc, 68 of noise and about 40 of the other benches, some 360 CPU
minutes or 45 minutes on 8 cores when every core is busy, with the slow tdc
run as the longest single run. The msb bench would add an estimated 270 CPU
minutes and stays outside CI until its calibrations are read. The CI aim of
30 minutes is not met.

3. Conversion run before and after the bridge and start-up changes
-------------------------------------------------------------------

The conversion deck now starts sampling at 300 ns instead of 475 ns, runs
2.31 us, and the controller's output bridge ramps instead of stepping (design
notes, 4.3 and 4.5). The step is still limited to 0.1 ns. The times below are
CPU seconds of the ngspice process from /usr/bin/time, each run alone at one
condition while up to five other ngspice runs of the project shared the
machine. The figure before the change is read from the process table of a
sign-off run of the previous deck on the same machine. The first converter's
runs took about 17 minutes at tt, 22 to 25 at slow and 14 at fast under a
full CI.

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
first three decisions. KLU gave no gain: the previous deck at a 0.1 ns step
had used 680 s of CPU time, more than the whole run with the default solver,
when it was stopped.

4. Whole CI
-----------

A clean-clone run of .ci/run of the commit that carries the TDC changes of
the design notes (3.24 to 3.28) started at 08:09:47 and ended at 10:36 in SIGNOFF OPEN (146 minutes of wall time, 599 CPU minutes). The build
and the tests took about 3 minutes. The sign-off starts its runs in its own
order: the 15 conversion runs, noise, comparator and offset came first, and
the three tdc runs started only after about 60 minutes, so the slow tdc run
(eleven phases and the comparator part) was the critical path. For the first
35 minutes three more tdc runs of the same design, and until about 09:40 four
msb calibrations at low priority, shared the machine, so the wall time is
longer than that of an unshared run. Wall times of single runs in that CI run,
from their files: conversion 15 to 17 minutes at tt and fast and 41 at slow,
noise 26 to 34 minutes, offset about 5 minutes a sample, comparator, settling
and sampling 1 to 1.5 minutes.

The earlier clean-clone run, before these changes (nine tdc phases), ended
after 89 minutes (5346 s) and failed on tdc_resolution and tdc_stop_margin.
