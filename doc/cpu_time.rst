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
project, so they are approximate. The runs of sections 2 to 5 are of the
schematic, and those of sections 6 to 12 simulate the extraction of the two
drawn cells. Section 13 gives the wall time of the controller's OpenROAD
flow.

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
     - 14.3 to 16.9 minutes at tt and fast, 26.6 to 28.5 at slow (1.2 V
       and 27 C at slow, 14.6), with eight runs on the machine; 13 minutes
       alone at tt (vid = 0.55 V)
     - process table of the clean-clone CI run of section 12; run prof_p01
       (section 10)
   * - msb, one measurement at a 0.1 ns step, extracted pair
     - 24 and the capacitance run a calibration, 6 calibrations
     - 279.5 to 482 ns of transistor time at tt (32 laps), about 130 s
       on average
     - section 11
   * - msb, one calibration (3 runs at once)
     - 6
     - 53.0 CPU minutes and 20 minutes of wall time at tt, 78.2 and 28 minutes at slow (16 laps)
     - signoff sim of the bench msb, seed 1 (runs msb_tt and msb_slow,
       section 11)
   * - tdc, five parts a corner (eleven phases and the comparator at 1 and
       2 LSB)
     - 15
     - 7.5 to 13.6 minutes a part, part 5 8.0 at tt and 13.6 at slow
     - process table of the clean-clone CI run of section 12
   * - noise, .noise estimate of limiters and ring jitter
     - 3
     - 0.6 minutes at each corner (extracted pair)
     - process table of the clean-clone CI run of section 12
   * - noise_transient, .noise part and 16 comparisons with ring noise
       sources (make noise-transient)
     - outside CI
     - 20.5 minutes at tt, 27.0 at slow on the schematic; 35.7 minutes at
       tt on the extracted pair
     - signoff sim of the bench noise before section 8; run
       noise_transient_t1
   * - offset on the cdac_array cells, one mismatch sample
     - 10
     - 3.2 to 4.5 minutes
     - process table of the clean-clone CI run of section 12
   * - comparator on the cdac_array cells, both polarities
     - 3
     - 1.2 to 1.4 minutes
     - process table of the clean-clone CI run of section 12
   * - settling
     - 3
     - 0.7 to 0.9 minutes
     - process table of the clean-clone CI run of section 12
   * - sampling
     - 3
     - 1.1 minutes
     - process table of the clean-clone CI run of section 12
   * - controller_cosim
     - 3
     - 0.2 minutes
     - process table of the clean-clone CI run of section 12
   * - rings, one mismatch sample of the bare ring pair (make ring-mismatch)
     - outside CI
     - about 15 s
     - signoff sim of the bench rings, 30 samples
   * - flow, the controller through the OpenROAD flow (make flow)
     - 1
     - 22.3 CPU minutes and 12.4 minutes of wall time on two threads with
       the shared calibration datapath (55 to 57 and 31 to 33 before)
     - run flow_new; runs flow_r1 and flow_r2 before it (section 13)

The planted fault vernier_sizing reruns the row tdc_step, that is each part
of the tdc bench at every corner (15 runs), but with T2 - T1 below 1 % of T2
each run stops after the rings alone (design notes, 6.12). The lead_sign fault reruns the controller's Icarus
bench. In the CI run of section 4 both took 186 s of wall time together.

The clean-clone CI run of section 12 spent 511 CPU minutes in ngspice: 288
in the 15 conversion runs, 158 in the 15 tdc parts, 40 in the ten offset
samples, 10 in the tdc parts of the fault vernier_sizing, 4 in the
comparator runs, 3 in sampling, 2 in settling, 2 in noise and under 2 in
the drawn cells' own benches and controller_cosim. With eight cores busy a
run takes about twice its CPU time alone (the conversion at tt, 13 minutes
alone in run prof_p01 against 15 to 17 in CI), so the CPU minutes of a full
run are not those of a run alone.

The msb bench stays outside CI (make msb, benches/long/madtdc_long.toml),
and row msb_weight stands in signoff/pending. Each calibration runs on three
cores while the sign-off counts it as one run, and its six calibrations on
the extracted pair, about 2 x (53 + 78) CPU minutes at tt and slow alone
(section 11), cost more than the 200 to 250 CPU minutes that CI has room
for. No CI run with it on the extracted pair has been made.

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

A later try took the 0.5 Ohm series resistor out of the supply, so that vdd
is the ideal source's own node, and used the gear method at tt, vid =
0.55 V (three runs each, at 1.2 V and 27 C and at 1.08 V and -40 C). With a
0.5 ns maximum step the run at 1.08 V and -40 C stopped with 'timestep too
small' at 1.177 us, naming xcore.laps1, after 270 CPU s. The other runs, at
0.5 ns and at 0.25 ns, had used about 560 CPU s each without ending, more
than the 488 s of the bench's settings, and were stopped.

4. Whole CI
-----------

A clean-clone run of .ci/run of the commit with the settling fix of the
design notes (4.7) and the fast-ring size comments ended green in 3593 s
(60 minutes) of wall time. Its report was
not kept, so its figures are not quoted anywhere.

A clean-clone run of .ci/run of the commit that moves the msb bench back
outside CI, with the wider ring stages, took 4886 s (81 minutes) of wall
time, with the two runs of the vernier sweep (make vernier-sweep) beside it
for its first hour. The specification rows took 4719 s and the faults 126 s.
It ended in SIGNOFF FAIL on decision_clocks alone (design notes, 4.7).

A clean-clone run of .ci/run of the commit that widens the ring stages and
puts the msb bench into signoff/madtdc.toml (design notes, 3.31) was stopped
after 64 minutes of wall time, with one niced simulation of the vernier sweep
beside it. By then the 15 conversion runs and the comparator had ended, two of
the three noise runs had started, and the six calibrations had finished 26 of
28, 20 of 28, 17 of 26, 13 of 26, 14 of 30 and 4 of 30 runs (tt, slow and
fast, seeds 1 and 2). The offset samples and the 15 tdc parts had not
started. The machine carried 23 to 26 ngspice runs at once, because each
calibration runs four measurements while the sign-off counts it as one run.
The second calibration at fast had about eight rounds of four runs of 64
laps still to go. By the costs of section 2 and section 5, some 460 CPU
minutes were left (74 msb runs, about 200; the tdc parts 150; noise 60;
offset 35; the rest 15), about 58 minutes on eight cores, so with the faults
the run would have ended near 125 minutes, past the 120 that CI allows. This
is an estimate, not a measured end. The bench went back outside CI
(make msb).

A clean-clone run of .ci/run of the commit that splits the tdc bench into
five parts and ramps the conversion deck's references with the supply (design
notes, 3.29 and 4.6) took 3790 s (63 minutes) of wall time and 454 CPU
minutes, on this machine's eight cores with nothing else running, and ended
in SIGNOFF OPEN with only pending rows failing. The build and the tests took
about 3 minutes, the specification rows 3566 s and the faults 186 s. Wall
times of single runs, from their files: conversion 10 minutes at tt and fast
and 19 at slow (one slow run 10), noise 18 to 24 minutes, offset 3.3 to 4.1
minutes a sample, the tdc parts 8 to 11 minutes at tt and fast and 10 to 16
at slow. The sign-off starts the tdc parts after the conversion, noise,
comparator and offset runs, 31 minutes into the specification rows, and the
last part ended 60 minutes after CI started.

The clean-clone run before these changes, of the commit that carries the TDC
changes of the design notes (3.24 to 3.28), took 146 minutes of wall time and
599 CPU minutes and ended in SIGNOFF OPEN. Three more tdc runs and four msb
calibrations shared the machine for part of it. The three tdc runs started
only after about 60 minutes, and the slow one (eleven phases and the
comparator part in one run) took about 85 minutes. In that run the
conversion took 15 to 17 minutes at tt and fast and 41 at slow, noise 26 to
34 minutes and offset about 5 minutes a sample. A run of the same commit as
CI, on this machine with nothing else running, was stopped at 120 minutes.

The run before that, before the TDC changes (nine tdc phases), ended after 89
minutes (5346 s) and failed on tdc_resolution and tdc_stop_margin.

5. Cost of one msb measurement run
----------------------------------

One measurement of the msb bench (res10_first of tt sample 1 at 32 laps, the
deck of signoff sim run msb_t2, rings before design note 3.31) was run alone in
ngspice with `rusage all`, with nothing else on the machine but other ngspice
runs of the project. It took 102 CPU s for 272 ns of transistor time: 2822
time points, on average 0.097 ns apart, so the 0.1 ns maximum step sets
nearly every step, and 15522 Newton iterations, 5.5 a time point. Loading the
devices took 88 s of the 100 s of analysis, factoring and solving the 6752
equations 9 s. The circuit holds 1597 MOSFETs: 685 in vernier_tdc, 408 in
tdc_comparator (most of them in the lap counters and flops), 354 in the two
cdac_side cells and 144 in the 72 control buffers, besides 1032 cap_cmim.
The cost therefore follows the Newton iterations over the MOSFETs, and the
simulator settings do not move it:

.. list-table:: One msb measurement under other simulator settings
   :header-rows: 1

   * - Setting
     - Time points
     - Iterations
     - CPU s
     - Count
   * - reltol 1e-3, 0.1 ns step (the bench)
     - 2822
     - 15522
     - 102
     - 32
   * - reltol 1e-3, 0.15 ns step
     - 2152
     - 15118
     - 122
     - 32
   * - reltol 2e-3, 0.1 ns step
     - 2812
     - 15147
     - 109
     - 32
   * - gear method, 0.1 ns step
     - 3348
     - 18145
     - 130
     - 31

With a 0.15 ns step each time point needs seven iterations instead of 5.5, so
the run is no shorter, and ref1_first of the same calibration read 13 counts
against 12 at 0.1 ns. The CPU times of the last three rows were taken with up
to seven other simulations on the machine and are high by up to a quarter.
The bench keeps reltol 1e-3 and the 0.1 ns step (design notes, 5.5).

The same measurement at slow (res10_first of slow sample 1 at 16 laps, the
deck of signoff sim run msb_w17, wider ring stages) ran 218 ns of transistor
time in 2336 time points and 11178 iterations, and took 187 CPU s, while a CI
run kept the other seven cores busy, which slows every run that shares a
core's pipeline. From these two runs and the run counts of section 2, one
calibration (26 to 30 runs) costs roughly 40 CPU minutes at tt alone and 70
to 80 at slow under load; at fast each run holds 64 laps, some 1.5 times the
transistor time of a run at tt. These are estimates from single runs, not
sums over whole calibrations.

6. Whole CI with the drawn cells
--------------------------------

A clean-clone run of .ci/run of the commit whose comparator bench ramps its
supply (design notes, 6.11), the first with the extracted pair in every bench
that holds it, ran its specification rows in 5786 s (96 minutes) of wall
time. A place-and-route run of the controller shared the machine, for about
half an hour at a fair share of two cores and then at the lowest priority. The run was
stopped in its faults, because the planted ring fault ran its phases into
the wrap (design notes, 6.12): its four tt parts had run 13 to over 16
minutes each. The table gives the wall time of each run, from its files,
with eight simulations on the machine.

.. list-table:: Wall time of the runs on the extracted pair
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time of one run
     - Start, minutes into the rows
   * - conversion
     - 15
     - 18 to 20 minutes at tt and fast, 32 to 33 at slow (18 at slow,
       1.2 V and 27 C)
     - 1 to 34
   * - comparator
     - 3
     - 1 to 2 minutes
     - 34 to 38
   * - noise
     - 3
     - 44, 56 and 39 minutes at tt, slow and fast
     - 39 to 40
   * - offset
     - 10
     - 3 to 5 minutes
     - 40 to 55
   * - tdc
     - 15
     - 10 to 14 minutes, 22 for part 5 at slow
     - 55 to 83
   * - settling, sampling, controller_cosim
     - 9
     - under 2 minutes
     - 84 to 91

The runs add up to about 700 minutes, against about 454 CPU minutes of the
schematic's CI run (section 4). The conversion runs take about 1.8 times as
long as on the schematic and the noise runs about 1.7 times, because the
extracted lines run each comparison for longer (comparator delay 48.8 ns at
tt against 31.6 ns). The sign-off starts the runs in the order of the
specification's rows, so the noise runs start after the last conversion and
end the rows.

7. Whole CI of the drawn cells with the fault's early stop
----------------------------------------------------------

A clean-clone run of .ci/run of the commit that leaves the tdc bench's
phases out below 1 % of T2 (design notes, 6.12), with nothing else running
on the machine but a place-and-route run of the controller at the lowest
priority, ended green in 5686 s (95 minutes) of wall time. delay_lines.toml
and vernier_rings.toml ended in SIGNOFF PASS, and madtdc.toml in SIGNOFF OPEN
with only pending rows failing. The specification rows of madtdc.toml took
5360 s and its two faults 231 s, both caught. Every figure matched the run of
section 6 to the printed digit. The noise runs started 33 minutes into the
rows and took 43, 55 and 40 minutes at tt, slow and fast, and the slow noise
run ended the rows. The conversion runs took 15 to 16 minutes at tt and fast
and 27 to 28 at slow, the tdc parts 9 to 13 minutes (22 for part 5 at slow)
and the offset samples 4 to 6 minutes. CI therefore has 25 minutes of room
on this machine.

8. Noise bench
--------------

The noise bench took its ring jitter from 16 transient comparisons with
seeded noise sources until it was changed to a .noise estimate (design notes,
3.32). The transient method is kept outside CI as the bench noise_transient
(make noise-transient). The table gives the cost of a run on the extracted
pair before and after. The times after are CPU seconds from /usr/bin/time of
signoff sim of the bench at one corner (run noise_n2, extraction included),
with two to four other simulations on the machine. The transient rerun at tt
(run noise_transient_t1) ran niced beside them.

.. list-table:: Cost of one noise run, extracted pair
   :header-rows: 1

   * - Run
     - tt
     - slow
     - fast
   * - transient comparisons, wall time in the CI run of section 7
     - 43 minutes
     - 55 minutes
     - 40 minutes
   * - transient comparisons, run noise_transient_t1
     - 2142 CPU s (35.9 minutes of wall time)
     -
     -
   * - .noise estimate, run noise_n2
     - 39.5 CPU s
     - 49.8 CPU s
     - 37.9 CPU s

Each run of the .noise estimate spends most of its time in the 85 ns
transient of the two delay-line pairs (about 28 s at tt in a first version
with one lone line fewer) and a few seconds in the operating point and the
five noise analyses. The figures of the same runs are given in the table
below (mV rms unless a unit is given).

.. list-table:: Figures of the noise bench, extracted pair
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - input_mv, transient comparisons (CI run of section 7; tt also
       noise_transient_t1)
     - 0.082
     - 0.061
     - 0.115
   * - jitter share, transient comparisons
     - 0.015
     - 0.015
     - 0.032
   * - input_mv, .noise estimate (noise_n2)
     - 0.222
     - 0.143
     - 0.356
   * - limiter share, .noise estimate
     - 0.080
     - 0.059
     - 0.110
   * - jitter share, .noise estimate
     - 0.207
     - 0.131
     - 0.339
   * - time gain, .noise estimate (ps a mV)
     - 166
     - 281
     - 108

The two methods differ in the jitter share by a factor of 9 to 14, and the
design notes (3.32) give the comparison.

9. Comparator part of the tdc bench and the offset samples
----------------------------------------------------------

Part 5 of the tdc bench runs the comparator on the CDAC arrays at 1 and 2
LSB and reads the lap skew at 8, 16, 32 and 64 laps. The controller selects
64 laps only when the 1 LSB pair reads under 40 counts at 32 laps, so each
run now stops 2 ns after both lines pass 32 laps and goes on to 64 only in
that case. The change removes the second half of both comparisons (about
280 ns of the 560 ns each) and the counts_64 figure wherever 64 laps are not
selected. Every row of the part keeps its figure: tdc_resolution, tdc_range
and the lap selection read the same to the printed digit at the three
corners. The times are CPU seconds from /usr/bin/time of signoff sim of the
bench with tdc_part = 5 (extraction included), run alone at each corner with
three to six other simulations of the project on the machine, before on the
commit ahead of the change and after on the change.

.. list-table:: tdc part 5, extracted pair
   :header-rows: 1

   * - Corner
     - CPU s before
     - CPU s after
     - Laps selected
     - counts_per_lsb
     - max_phase_counts
   * - tt
     - 682
     - 404
     - 32
     - 29.53
     - 221.3
   * - slow
     - 1097
     - 692
     - 16
     - 29.85
     - 224.7
   * - fast
     -
     - 353
     - 32
     - 21.51
     - 161.8

The other four parts hold the phases that the rows judge, one long phase a
run, and were not shortened. The offset samples were not shortened either.
Their cost is set by about eleven short runs a sample (the CDAC transfer,
two first-guess runs and the decision runs), each stopped when the slow
line ends. Design note 6.13 gives the change to the offset search, which
left the CPU time of two samples at tt unchanged (509 s against 513 s,
signoff sim of the bench offset, 2 samples) and narrowed the offset's
resolution from about 0.6 mV to 0.05 mV.

10. Conversion run on the extracted pair in ngspice
---------------------------------------------------

One conversion at tt (1.2 V, 27 C, vid = 0.55 V) was run from the deck that
`signoff sim` writes, with the extracted delay_lines and vernier_rings, in
ngspice directly with `rusage all` (design notes, 4.8). Up to six other
ngspice runs shared the machine's 8 cores. The table gives the
CPU time of the bench's setting and of each run at a larger maximum step, up
to where it stopped with 'timestep too small'.

.. list-table:: CPU time of one conversion run on the extracted pair (tt)
   :header-rows: 1

   * - Run
     - Setting
     - End
     - CPU time
   * - prof_p01
     - 0.1 ns maximum step (the bench)
     - 2.31 us, complete
     - 785 s (13.1 minutes)
   * - prof_p05
     - 0.5 ns
     - stopped at 0.821 us
     - 68 s
   * - prof_p10
     - 1 ns
     - stopped at 0.945 us
     - 96 s
   * - prof_b05
     - 0.5 ns, bridge edges of 1 ns and d_inverter of 50 ps
     - stopped at 0.853 us
     - 103 s
   * - prof_b025
     - 0.25 ns, bridge edges of 1 ns and d_inverter of 50 ps
     - stopped at 1.099 us
     - 239 s
   * - prof_x05
     - 0.5 ns, xmu = 0.3
     - stopped at 1.466 us
     - 334 s
   * - prof_x025
     - 0.25 ns, xmu = 0.3
     - stopped at 0.917 us
     - 148 s
   * - prof_sg05
     - 0.5 ns, gear, xtrtol = 7
     - stopped at 0.973 us
     - 131 s

No setting ran through, so the bench keeps its 0.1 ns step and its cost.
A conversion run still takes about 13 CPU minutes at tt in ngspice, against a
target of 4, and the slow corner was not run again. prof_x05 reached 1.466 us
in 334 s, which prof_p01 reaches in about 490 s. Its steps averaged 430 to
450 ps in power-up and sampling but only 150 to 190 ps while act was high,
where the truncation error rather than the limit sets them, so a larger limit
that ran through would still leave the comparisons at about half of their
present points.

11. Cost of one calibration on the extracted pair
-------------------------------------------------

One calibration of the msb bench at tt and one at slow, seed 1 each, were
run with `signoff sim signoff/madtdc.toml msb --corner tt` (and slow),
samples 2, one at a time, and stopped once the first seed had ended. The
bench ran three measurements at once, with two to five other ngspice runs of
the project on the machine. The CPU minutes are those that the bench prints,
the user and system time of all its ngspice runs (capacitance run included),
from the process's own resource usage.

.. list-table:: One calibration on the extracted pair, seed 1
   :header-rows: 1

   * - Run
     - Corner
     - Laps (raw 1 LSB pair)
     - Measurement runs
     - CPU minutes
     - Wall time
     - weight_error_lsb
   * - msb_tt
     - tt
     - 32 (53)
     - 24
     - 53.0
     - 20 minutes
     - +0.013
   * - msb_slow
     - slow
     - 16 (40)
     - 24
     - 78.2
     - 28 minutes
     - -0.081

At tt 18 of the 24 measurements read 5 to 8 counts and halted at 279.5 ns,
most of it the 32 laps of the race after act, and the 2 LSB reference and
C10's residue (51 to 71 counts) halted at 419 to 482 ns. At slow, 18
measurements halted at 220 to 227 ns and the longest at 386 ns, at about
3.3 CPU minutes a measurement against 2.2 at tt. With the lap
search and the repeat of the bench before design note 5.9 the same
calibration would have taken two runs at 16 laps and one run of ref1_first
more, about 5 CPU minutes. Two seeds at tt and slow alone come to about
2 x (53 + 78) = 262 CPU minutes, so with fast the bench alone is past the
200 to 250 CPU minutes that CI has room for.

The cuts of design note 5.9 were tried on res10_first of tt seed 2 at 16
laps, with the deck of a stopped sign-off run of the bench, directly in
ngspice with `rusage all`, three of these runs at once. Time points and
iterations are those of the transient analysis, and the CPU seconds those of
the whole ngspice process.

.. list-table:: One msb measurement on the extracted pair under other settings
   :header-rows: 1

   * - Setting
     - Halt (ns)
     - Time points
     - Iterations
     - CPU s
     - Count
   * - the bench: act at 50 ns, 0.1 ns step, reltol 1e-3
     - 256.6
     - 2660
     - 13734
     - 137
     - 33
   * - act at 20 ns (release 6 ns, switch 8 ns, ramp 3 ns)
     - 229.8
     - 2394
     - 13280
     - 137
     - 34
   * - 0.2 ns step
     - 248.1
     - 1805
     - 12982
     - 121
     - 30
   * - abstol 1e-10, vntol 1e-5
     - 256.6
     - 2660
     - 13518
     - 121
     - 33
   * - abstol 1e-9, vntol 1e-4
     - 256.6
     - 2660
     - 13231
     - 115
     - 33
   * - the first 50 ns alone
     - 50
     - 534
     - 1315
     - 21
     -

The CPU seconds move by up to a sixth with the load on the machine, so the
iterations are the measure of a setting. The first 50 ns take 21 s with the
operating point and about 8 s of netlist reading and expansion, which every
run pays.

12. Whole CI after the noise and tdc trims
------------------------------------------

A clean-clone run of .ci/run of the commit that adds the fourth trial to
design note 4.8, with an empty HOME, ended green in 82 minutes of wall time
(4916 s) with 512 CPU minutes of user time. delay_lines.toml and
vernier_rings.toml ended in SIGNOFF PASS, and madtdc.toml in SIGNOFF OPEN
with only its pending rows failing. Two place-and-route and logic runs of
the controller shared the machine at the lowest priority. The CPU minutes of
each run were read from the process table every 3 s.

.. list-table:: Cost of the benches in the clean-clone CI run
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes in all
     - Minutes into the rows at the last run's end
   * - conversion
     - 15
     - 288
     - 51
   * - comparator
     - 3
     - 4
     - 39
   * - noise
     - 3
     - 2
     - 40
   * - offset
     - 10
     - 40
     - 49
   * - tdc
     - 15
     - 158
     - 79
   * - settling, sampling, controller_cosim
     - 9
     - 6
     - 73
   * - fault vernier_sizing (tdc parts)
     - 15
     - 10
     - 82
   * - delay_lines and vernier_rings, own benches and the fault
     - 9
     - 2
     - 1 and 82

The noise bench's three runs fell from 44, 56 and 39 minutes of wall time in
the run of section 6 to 0.6 CPU minutes each, and the rows no longer end on
them. The sign-off starts the runs in the order of the specification's rows,
and the own rows of the tdc bench come after every locked row, so the tdc
parts start 45 to 68 minutes into the rows and the last four, at fast, end
them, with three to seven of the eight cores idle over the last 6 minutes. The
conversion runs, 56 % of the CPU time, did not get cheaper (design notes,
4.8), and the 75 minutes of wall time that CI aims at were missed by 7
minutes without the msb bench, whose six calibrations would add about 260
CPU minutes at tt and slow alone (section 11).

13. Controller through the OpenROAD flow
----------------------------------------

The flow bench (flow/run.py, through `make flow`) was first run twice from an
empty build folder on rtl/madtdc_ctrl.sv as it stood before the calibration
arithmetic was shared (design notes, 1.10), with OpenROAD and Yosys on two threads under nice while other
simulations held the remaining cores. Run flow_r1 called flow/run.py
directly, and run flow_r2 was `signoff sim` of the bench flow. The table
gives the wall time of each step.

.. list-table:: Wall time of the flow on two threads
   :header-rows: 1

   * - Step
     - flow_r1
     - flow_r2
   * - synthesis
     - 139 s
     - 109 s
   * - floorplan
     - 18 s
     - 15 s
   * - placement
     - 101 s
     - 85 s
   * - clock tree
     - 41 s
     - 28 s
   * - global routing
     - 121 s
     - 112 s
   * - detailed routing, with the second pass after antenna repair
     - 1466 s
     - 1451 s
   * - fill, extraction, reports and GDS
     - 59 s
     - 50 s
   * - timing at the slow and fast corners
     - 15 s
     - 15 s
   * - total
     - 1960 s (32.7 minutes)
     - 1864 s (31.1 minutes)

flow_r1 used 56.8 CPU minutes of user time and flow_r2 55.2. Detailed
routing takes three quarters of the run. Its first pass of 1262 s in flow_r1
spent five and a half to six and a half minutes on each of its first three
iterations, which brought 5,661 violations, most of them Metal2 shorts and
spacing, down to 126. The antenna check then found nets to repair, and the
repair with the second pass took about three and a half minutes more.

Both runs gave the same figures. The design has 16,990 cells on 193,792 um2
without the fill, 48% of the core, with 0 routing and 0 antenna violations.
The worst setup slack is 55.664 ns at slow and 56.661 ns at fast, and the
worst hold slack 0.274 ns at slow and 0.096 ns at fast, with the 5% derate.

The first syntheses were slower. With the flow's Kogge-Stone adder map, ABC
took 865 s of a synthesis of 874 s and gave 18,024 cells with the area
script, and the speed script took 1034 s and gave 28,272 cells, 8,061 of them
buffers. Without the map the synthesis took 124 s and gave 16,302 cells.

With the shared calibration datapath, `signoff sim` of the bench flow (run
flow_new, from an empty build folder, two threads, no other simulation on
the machine) took 741 s of wall time by the script's own count and 12.4
minutes with the sign-off around it, with 22.3 CPU minutes of user time.
Synthesis took 14 s, floorplan 8 s, placement 30 s, the clock tree 11 s,
routing 655 s, and fill, extraction and reports 20 s. The routed design has
5,205 cells on 74,055 um2 with 0 violations. The worst setup slack is 50.362
ns at slow and 54.489 ns at fast, and the worst hold slack 0.311 ns at slow
and 0.105 ns at fast, with the 5% derate. Both corners are timed on the
flow's one RC extraction, not on the largest RC at slow and the smallest at
fast.

14. Whole CI with the shared calibration datapath and the flow
--------------------------------------------------------------

A clean-clone run of .ci/run of the commit that records the controller's
current and cell count with the shared calibration datapath, with an empty
HOME, ended green in 68 minutes of wall time (4058 s) with 473 CPU minutes of
user time. delay_lines.toml and vernier_rings.toml ended in SIGNOFF PASS,
and madtdc.toml in SIGNOFF OPEN with only its pending rows failing (27 of 30
items passed). It is the first CI run with the flow bench. No other run
shared the machine for its first 60 minutes. The CPU minutes of each run
were read from the process table every 3 s.

.. list-table:: Cost of the benches in the clean-clone CI run with the flow
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes in all
   * - conversion
     - 15
     - 246 (13.2 to 13.9 a run at tt and fast, 14.1 to 24.3 at slow)
   * - tdc
     - 15
     - 145 (6.6 to 11.9 a part)
   * - offset
     - 10
     - 37
   * - flow (OpenROAD and Yosys on two threads)
     - 1
     - 20, of which detailed routing 18
   * - fault vernier_sizing (tdc parts)
     - 15
     - 10
   * - comparator, noise, settling, sampling, controller_cosim
     - 15
     - 11
   * - delay_lines and vernier_rings, own benches and the fault
     - 9
     - 1

The wall time fell from the 82 minutes of section 12 to 68 with the flow
added. The conversion runs took 246 CPU minutes against 288 and the tdc parts
145 against 158, with the same decks and settings, and the cause of that
difference was not looked into. The slow conversions at 1.08 V (23.9 to 24.3
CPU minutes) are the longest runs.

15. Model and agreement benches
-------------------------------

The model bench runs three ngspice decks a seed and the model's arithmetic in
Python. The CPU minutes below are those that the bench prints for its ngspice
runs (cpu_minutes), from signoff sim run model_all (the benches model and
drift at tt, slow and fast, 20 seeds a corner for model, five runs at once,
beside three agreement runs for its first 15 minutes).

.. list-table:: Cost of one seed of the model bench
   :header-rows: 1

   * - Corner
     - CPU minutes a seed
   * - tt
     - 1.17 to 1.34
   * - slow
     - 1.22 to 1.39
   * - fast
     - 1.19 to 1.43

The noise deck takes about 1 CPU minute of it (signoff sim of the bench
noise at tt: 58.6 s of user time), and the ring pair and the CDAC's .ac run
the rest. The Python part (calibration, the 8192-point sine twice and the
noiseless ramp) takes a few seconds. The drift bench runs the decks twice and
took 2.63 to 2.85 CPU minutes a corner. In CI the bench runs 60 seeds, about
77 CPU minutes, and the planted fault limiter_length reruns the row
enob_calibrated with its 60 seeds, about as much again. With the drift bench
and the noise bench's second transient that adds about 165 CPU minutes to
the 473 of section 14.

The agreement bench (signoff sim run agree_tt of the long sweeps, tt, ramp
points 0, 3 and 7, three at once beside other runs) took 15.64, 15.92 and
15.67 CPU minutes a point, the whole conversion and the model's block decks
together. Its 24 points would take about 450 CPU minutes with the slow
conversions at up to 24.3 CPU minutes (section 14), so the row runs outside
CI.

16. Whole CI with the model bench
---------------------------------

A clean-clone run of .ci/run of the commit that adds the converter model,
with an empty HOME, took 129 minutes of wall time with 786 CPU minutes of
user time, over CI's 120. delay_lines.toml and vernier_rings.toml ended in
SIGNOFF PASS, and madtdc.toml in SIGNOFF FAIL: its spec check passed 28 of 30
items with only the pending rows agreement and msb_weight failing, and its
faults check failed on limiter_length (design notes, 7.6). For about 20
minutes of the run a sign-off of the faults alone and two single model runs
shared the machine, and the conversion runs took 331 CPU minutes against 246
in section 14 with the same decks.

.. list-table:: Cost of the benches in the clean-clone CI run with the model
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes in all
   * - conversion
     - 15
     - 331
   * - tdc
     - 15
     - 176
   * - model, 60 seeds
     - 60
     - 88
   * - fault limiter_length, the model's 60 seeds on the patched copy
     - 60
     - 68
   * - offset
     - 10
     - 53
   * - flow
     - 1
     - 24
   * - fault vernier_sizing (tdc parts)
     - 15
     - 11
   * - drift
     - 3
     - 8
   * - comparator, noise, settling, sampling, controller_cosim
     - 15
     - 15
   * - delay_lines and vernier_rings, own benches and the fault
     - 9
     - 2

The fault phase ran two runs of a fault at a time and took 2188 s, most of
it the 60 patched model runs. With the fault on the one run of the row
enob_nominal (design notes, 7.6), an estimate from this run's figures, not a
measured run, puts the same CI near 95 minutes, still over the 75 minutes
that CI aims at.

17. Whole CI with the fault on the nominal run
----------------------------------------------

A clean-clone run of .ci/run of the commit that states the shipped
controller's repeat counts in the documents, whose circuits, benches, logic
and model are those of the commit that takes the comparator noise from the
noise deck, with an empty HOME and nothing else on the machine, ended green
in 5070 s (85 minutes) of wall time. delay_lines.toml and vernier_rings.toml
ended in SIGNOFF PASS, and madtdc.toml in SIGNOFF OPEN: its spec check
passed 29 of 31 items in 4670 s with only the pending rows agreement and
msb_weight failing, and its faults check passed 3 of 3 in 338 s, with
limiter_length caught by enob_nominal at 4.29 bits. The worst figure and
the range of every row equal the figures that the README gives, and
enob_nominal, in CI for the first time, read 9.68 bits.
The CPU minutes of this run were not sampled. The table gives instead the
wall minutes of each run, from the times of the files that the sign-off
wrote in its run folder. Each ngspice run has one thread, so a run's wall
minutes are not under its CPU minutes; the machine's load read 8.0 to 8.9
on its 8 cores at the five times it was read, so they are not far over
them either. The flow's figure is the wall minutes of its own threads.

.. list-table:: Wall minutes of the runs in the clean-clone CI run
   :header-rows: 1

   * - Bench
     - Runs
     - Wall minutes in all
     - Longest run
   * - conversion
     - 15
     - 272
     - 26.7
   * - tdc
     - 15
     - 165
     - 14.3
   * - model, 60 seeds and the nominal run
     - 61
     - 87
     - 1.6
   * - offset
     - 10
     - 40
     - 4.3
   * - flow
     - 1
     - 14
     - 14.0
   * - drift
     - 3
     - 8
     - 2.9
   * - fault vernier_sizing (tdc parts)
     - 15
     - 10.5
     - 0.8
   * - comparator, noise, settling, sampling, controller_cosim
     - 15
     - 14
     - 1.7
   * - fault limiter_length, the nominal run on the patched copy
     - 1
     - 1.4
     - 1.4
   * - delay_lines and vernier_rings, own benches and the fault
     - 7
     - 2
     - 0.3

The conversion runs took 272 wall minutes against 331 CPU minutes in
section 16 and 246 in section 14. Since a run's wall minutes are not under
its CPU minutes, this is consistent with the other sign-off that shared
the machine in section 16 having raised that run's CPU minutes. The fault
phase fell from 2188 s to 338 s. The whole CI stays over the 75 minutes that
it aims at by 10 minutes, and the rows end on the last tdc parts, as in
section 12.
