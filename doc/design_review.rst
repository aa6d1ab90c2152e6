.. ==============================================================================
.. design_review.rst              review findings and the tests that cover them
.. ==============================================================================

Design review
=============

The plan was reviewed before any design work by reading alone, with the kit's
capacitor model and behavioural models of the calibration arithmetic. Every
finding was shown with a failing case and fixed in the plan. A second reading of
the plan added cases 14 to 17. The table below gives each case, its severity,
the fix, and the test or run that covers it in this project. The status column
says where the cover stands today.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Averaging two polarities whose leading line changes loses the sign. A C10
       residue of -1.20 LSB with +0.2 LSB of offset gives counts 16 (line 2
       leads) and 22 (line 1 leads), read as +1.19 LSB.
     - high
     - One signed formula, N = (s1 (c1 - c0) - s2 (c2 - c0))/2, with s = +1
       when line 1 leads.
     - tests/test_calibration.py: the case above reads -1.19 LSB, and negative
       residues in both polarity orders.
     - covered
   * - 2
     - A tie in one polarity zeroed the residue. Residue -0.5 LSB with offset
       +0.5 LSB gives counts 0 and 16, read as 0.
     - high
     - A tie is a count of 0 in the signed formula. Only a double tie reads 0.
     - tests/test_calibration.py: first ties, second ties, both tie.
     - covered
   * - 3
     - The TDC zero count c0 cancels in same-lead pairs but not in changed-lead
       pairs. One count of c0 moved W10 by about -21 LSB before scaling.
     - high
     - c0 is subtracted from every count, taken from the reference sums.
     - tests/test_calibration.py: c0 = 1 with offsets of 0.3, 0.5 and 1.5 LSB,
       both orders.
     - covered
   * - 4
     - Each weight is built from the measured lower weights, so C1's residue
       reaches W10 154 times. Raw W10 errors of 2 to 18 LSB.
     - high
     - The measured weights are scaled to a sum of 512, and the msb figure
       compares 512 W10/sum(W) with 512 C10/sum(C).
     - tests/test_calibration.py: one extra count in C1's residue moves raw W10
       by about 9.6 LSB and scaled W10 by under 0.05 LSB. Row msb_weight.
     - covered by pytest; row msb_weight runs outside CI (make msb), met
       at tt and slow, seed 1, on the extracted pair, so open (section 4)
   * - 5
     - Comparator noise of 0.30 mV is 0.17 LSB a comparison. Single
       measurements gave a worst calibrated ENOB of 3.4 to 8.8 bits.
     - high
     - Each measurement is repeated and averaged. The repeat counts are
       controller parameters; the shipped controller keeps both at their
       default of 1, as the transistor benches do.
     - Row enob_calibrated, whose model takes the noise deck's figure at each
       of its 20 seeds and repeat counts of 32 a reference and 8 a residue.
       tests/test_model.py with 1 mV of comparator noise.
     - open in the shipped controller, whose single measurements no project
       run takes to a calibrated ENOB; met in the model at every corner
       (worst 9.45 bits at fast, signoff sim run model_all)
   * - 6
     - One plate per bit loses the perimeter share of cap_cmim. C10 was 220.9
       units and a side 0.925 pF at cap bcs.
     - high
     - Every unit is its own instance of 1.2 x 1.2 um, so 1.20 pF a side.
     - tests/test_cdac_netlist.py sums each side's capacitance from the netlist
       at the three corners. Rows function_tt and function at 0.55 V.
     - covered, figures in section 2
   * - 7
     - Calibration at every reset made each whole-converter run about 21 us.
     - high
     - cal_skip, sampled at reset, loads the design weights. Runs are a supply
       ramp, one hold phase and 16 clocks.
     - benches/conversion.sp prints the code inside its run.
     - covered
   * - 8
     - Rounding the calibrated sum to 10 bits cost ENOB (8.88 bits at 0.5 mV of
       comparator noise).
     - medium
     - dout[11:0] keeps two fractional bits and ENOB is taken on it.
     - tests/test_model.py: 0.5 mV of comparator noise on a mismatched
       array, calibrated, holds 9.27 bits on dout[11:0] and 8.92 on the
       rounded 10-bit code. Row enob_calibrated takes ENOB on dout[11:0].
     - covered
   * - 9
     - The supply current row could not see the co-simulated controller.
     - medium
     - Idle registers are clock-gated, and the conversion bench adds the
       controller's current from OpenSTA's report_power.
     - Row supply_current, which prints both parts.
     - covered
   * - 10
     - catch_flop samples a level, so phases between T2/2 and T2 alias to a
       count near 0. A 2 LSB offset gave a negative k with no flag.
     - high
     - T2 above twice the largest phase difference, or both rings counted. ovf
       when the lagging edge misses the slow ring's first half lap or the count
       reaches its terminal value.
     - The tdc bench at the alias-risk phases at every corner (rows
       tdc_count_error, tdc_ovf_in_range, tdc_ovf_beyond) and a pytest case
       with an aliased count. The whole sweep (make vernier-sweep) at tt and
       slow, rows vernier_monotonic, vernier_ovf_beyond and
       vernier_count_error.
     - fixed by case 18; sweep met at tt and slow (section 3)
   * - 11
     - The CPU budget of the whole sign-off exceeded 8 cores for 30 minutes.
     - high
     - cal_skip for conversion runs, single measurements in the msb run,
       faults aimed at short benches; the tdc bench in five parts that run
       side by side (design notes, 3.29).
     - CPU times recorded in the CPU time document; the clean-clone CI run
       of that document took 63 minutes of wall time on 8 cores.
     - covered
   * - 12
     - A 2 LSB reference that moves C0 on one side only gives the same step as
       1 LSB, so N2 = N1 and k is infinite.
     - medium
     - C0 starts at vss on one side and vref on the other, and both swap.
     - tests/test_calibration.py: N2 = N1 fails as garbled.
     - covered
   * - 13
     - A schematic patch on a drawn block never reaches the extracted netlist,
       and a longer limiter gate wire gives no offset.
     - low
     - Faults act on the simulated view. The layout fault loads one stage node.
     - The planted faults themselves: vernier_sizing and limiter_length patch
       the schematic and the layout script alike, and layout_wire_load the
       layout alone.
     - covered
   * - 14
     - The plain zero count c0 = 2 N1 - N2 takes the wrong sign when the
       comparator offset lies between 1 and 2 LSB. At 16 counts a LSB, a true
       c0 of 4 and 1.5 LSB of offset, it reads -4 and k comes out as 1/24.
     - high
     - c0 = (2 N1 - N2)/(2 a1 - a2) with a = (s1 - s2)/2 for each reference,
       and repeats where both a are zero are skipped. Over repeats the
       estimates are pooled as sum(sign(d) n) / sum(|d|) with d = 2 a1 - a2
       (design notes, 1.11).
     - tests/test_calibration.py with this case, offsets of 0.5, 1.5 and
       2.5 LSB of either sign, and repeats with d = 2 and 3 in both orders.
       The controller uses the same formula, and its self-checking bench
       checks c0 and the vote sum in a case with d = 2.
     - fixed
   * - 15
     - One calibration lap count cannot keep the 2 LSB reference inside the
       8-bit TDC at both the slow and the fast corner, because the phase per
       LSB changes far more over the corners than the TDC rings' speed.
     - high
     - The controller raises the calibration lap count at start-up until the
       1 LSB reference spans 16 to 32 counts, and keeps it for the whole
       calibration.
     - Controller bench (lap search). The msb bench runs the same search on
       transistors at every corner and prints the lap count it settles at
       (section 4), and the tdc bench holds counts_per_lsb at the selected
       lap count (row tdc_resolution).
     - fixed, run on transistors (section 4)
   * - 16
     - decision_clocks read 11 whether or not the comparisons finished or the
       CDAC settled, because the controller latches at fixed edges.
     - medium
     - The figure counts the clocks to the eleventh valid decision. A decision
       is valid when done is high ahead of its latching edge and the top
       plates were within a quarter LSB of their final value when act rose.
       Otherwise the figure reads 16.
     - madtdc/conversion.py with tests/test_conversion.py, row decision_clocks.
       The settling bench also holds act delay against C10 settling at every
       corner (row settling_margin).
     - fixed
   * - 17
     - msb_weight passes when the calibration measures nothing, because the
       design C10 of 240 units is within 0.08 LSB of its capacitance ratio for
       1% unit mismatch.
     - high
     - The msb bench adds two units to C10 on both sides while the design
       weights stay, so design weights are wrong by 1.06 LSB.
     - madtdc/msb.py and tests/test_msb.py (a blind calibration misses by more
       than 0.9 LSB).
     - fixed in the bench; row msb_weight runs outside CI (make msb), so
       open (section 4)

A review of the first converter, after it had landed, read its netlists,
benches, comparator waveforms, design notes and CPU times, and read the
revised TDC and budget once more. Its cases are numbered after the project's
own cases 14 to 17 and are listed in the next table with the run that covers
each.

.. list-table:: Review of the first converter
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 18
     - The first-lap catch forced T2 to about 21 ns with T2 - T1 of 34 ps
       (0.16 %). Eight seeds of the bare rings gave T2 - T1 of -11.9 to
       79.3 ps, so one seed in eight never catches, and every count cost 21 ns
       of transistor time.
     - high
     - Both rings are counted and the catch is an overtaking with equal lap
       counts. The rings are short (T2 of 2.7 ns) and T2 - T1 comes from a
       5 nm shorter gate in every stage of the fast ring.
     - make ring-mismatch (10 seeds at tt, slow and fast, rows ring_delta and
       ring_delta_sigma), the tdc bench at its alias-risk phases at every
       corner, and row msb_weight (make msb, outside CI).
     - fixed: T2 - T1 positive in every seed, with a sigma under a fifth of
       the design value at every corner after the ring stages were widened
       (7.00 ps at slow against 8.0 ps, design notes, 3.31); figures in the
       Vernier TDC document
   * - 19
     - With four-bit lap counts, a phase of 16 T2 or more meets equal low bits
       at a false lap (48.65 ns read 88 counts for 487, ovf low).
     - medium
     - ovf also rises when the slow ring makes its sixteenth edge before the
       fast ring's first lap ends.
     - tdc bench phase at 16 T2, row tdc_ovf_beyond.
     - fixed
   * - 20
     - The overtaking rule applied to the inverted catch_flop output fires at
       slow falling edges, a held sample reset high flags an overtaking at the
       first fast edge, and the old 'late' term flags every phase above T2/2.
     - low
     - The rule is stated on the sampled slow level, the held sample is reset
       low, and the 'late' term is removed.
     - tdc bench phases 0, 0.5 T2 and T2 each plus and less T2 - T1, rows
       tdc_count_error and tdc_ovf_in_range.
     - fixed
   * - 21
     - A whole-converter run took 17 CPU minutes at tt and 22 to 25 at slow
       under a 0.1 ns step forced by an unexplained 'timestep too small', so
       CI could not hold the agreement row and six transistor calibrations.
     - high
     - The controller's output bridge ramps instead of stepping, the cap_cmim
       ringing under the trapezoidal rule is understood, the start-up is
       shorter, msb runs end 5 ns after met at a 0.1 ns step, and the TDC is
       retuned so that the calibration runs at 32 laps at tt.
     - CPU time document, before and after; CI wall time on a clean clone.
     - partly fixed: 7.4 to 8.1 CPU minutes at tt and 13 to 15 at slow
       against 6 and 9, a third cause of the step failure is open (design
       notes, 4.3)
   * - 22
     - decision_clocks read 16 at every process, because the delay lines'
       kickback moves the floating top plates by 1.5 to 7.4 mV during
       decisions 1 and 2, which the figure counted as CDAC settling.
     - medium
     - The settled value is extrapolated from three samples ahead of act, and
       each decision's kickback is printed as its own figure.
     - tests/test_conversion.py (known answer, unsettled, late, factor of two
       in the time constant, swapped sign) and row decision_clocks.
     - fixed, 11 clocks at 1.08 V and -40 C
   * - 23
     - The noise estimate held the limiters' noise alone, while the delay
       lines' jitter over eight laps is of the same order.
     - medium
     - The noise bench adds the jitter of the delay lines from transient runs
       with seeded current sources at the ring nodes, sized from .noise.
     - Row comparator_noise, which prints both parts and their total.
     - fixed
   * - 24
     - The comparator bench drove the top plates through ideal 1.2 pF
       capacitors and its own hold transistors.
     - low
     - The comparator, noise and offset benches use the cdac_array cells and
       top_switch.
     - Rows comparator_polarity, comparator_delay, comparator_noise and
       comparator_offset.
     - fixed
   * - 25
     - A count_flop whose clock stays high for many laps loses its state at
       105 C: count7 of the fast count fell 160 ns after it was set, and the
       3.4 T2 phase read 96 against 222.
     - high
     - The flops whose clock can stay high for long (the fast count, met and
       the lap counters) are keep_flop, a count_flop with two weak keepers
       (design notes, 3.24).
     - tdc bench at the fast corner, rows tdc_count_error and tdc_ovf_beyond.
     - fixed
   * - 26
     - met brought the fast ring's enable low 0.084 ns after the stage edge
       that starts the next lap at the slow corner.
     - medium
     - The fast ring takes its enable as a pin, driven by the 1 um NOR of rst
       and met, two gates fewer (design notes, 3.25).
     - tdc bench, row tdc_stop_margin.
     - fixed
   * - 27
     - The lap search on the raw 1 LSB pair, which holds twice the zero
       count, stopped at 15.8 counts a LSB at the fast corner.
     - medium
     - The search threshold is 2 (16 + 4), with 4 the largest zero count of
       the tdc bench (design notes, 3.26).
     - tdc bench, row tdc_resolution; controller bench (lap search).
     - fixed
   * - 28
     - The arbiter passed both edges to the TDC only after its mutex had
       resolved, so every skew under about 280 ps read the same, and a
       near-tie reached the TDC as a negative phase.
     - high
     - out_fast and out_slow follow the first and the second input edge
       without the mutex, and the TDC's lagging input is delayed by one to
       two T2 - T1 (design notes, 3.27).
     - tdc bench phase at -0.25 (T2 - T1); msb bench.
     - fixed in the design; the msb bench runs at every corner outside CI
       (section 4)
   * - 29
     - When the fast edge met the slow edge within catch_flop's aperture at
       the overtaking lap, the overtaking showed one edge late, where the lap
       counts were no longer equal, and the count ran to the wrap (slow
       corner, 0.5 T2 - (T2 - T1)).
     - high
     - The catch takes the equality of this fast edge or of the one before
       (design notes, 3.28).
     - tdc bench at every corner, rows tdc_count_error and tdc_ovf_in_range.
     - fixed

2. CDAC capacitance
-------------------

tests/test_cdac_netlist.py counts the cap_cmim instances of cdac_array in the
built netlist and sums them with the kit's area and perimeter terms of each
corner. Every unit is its own instance, and the counts are 240, 128, 64, 36,
20, 11, 6, 3, 2, 1 and 1. The figures below are netlist sums, without wire
estimates or mismatch.

.. list-table:: Capacitance of one side
   :header-rows: 1

   * - Corner
     - Unit (fF)
     - Side (pF)
   * - tt (cap typ)
     - 2.352
     - 1.204
   * - slow (cap wcs)
     - 2.568
     - 1.315
   * - fast (cap bcs)
     - 2.136
     - 1.094

3. Vernier TDC
--------------

The first TDC (a 21 ns slow ring with a first-lap catch) was replaced by the
TDC that counts both rings (cases 18 to 20). Its ring mismatch over 10 seeds,
its counts at the alias-risk phases at every corner and its planted fault are
given in the Vernier TDC document. The whole phase sweep (make vernier-sweep)
ran at tt and slow on this TDC: the counts rise with the phase, ovf is high
beyond the range and low within it; the Vernier TDC document has its count
errors. The ring spread over 10 seeds was over a fifth of the design value at
slow (sigma 8.80 ps against 8.0 ps) until every ring stage that carries the
ring's edges was made 1.6 times wider; it now reads 5.71, 7.00 and 5.77 ps at
tt, slow and fast (design notes, 3.31).

4. msb_weight
-------------

The msb bench (madtdc/msb.py, row msb_weight) runs a whole calibration with single measurements on the CDAC,
switches, comparator and TDC, one ngspice run a
measurement in its own folder, three at once, and combines the counts with
madtdc.calibration. The lap search on the 1 LSB reference is the controller's,
with the threshold of 40 on the raw pair.

The first calibration at tt (seed 1, first 58 ps rings, 64 laps) read
-0.010 LSB with a zero count of -7: the arbiter then held its outputs until
its mutex had resolved, which compressed every skew under about 280 ps
(design notes, 3.27). With the retuned rings a near-tie read as an overflow.
The table gives the six calibrations on the design of this commit (keep_flop,
the direct fast-ring enable, the lagging-edge delay, the catch on the previous
equality and the wider ring stages of design note 3.31), from one `signoff
sim` run of the bench msb at each corner (2 samples, run msb_w17), schematic
with estimated wire loads. The bench still runs outside CI (make msb),
because its six calibrations on the extracted pair overrun CI's time (CPU
time document, section 11), so the row stands in signoff/pending. The README
gives its figures on the extracted pair at tt and slow, seed 1.

.. list-table:: Calibration on transistors, seeds 1 and 2
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - raw 1 LSB pair at 16, 32 and 64 laps (counts)
     - 28, 55 and 21, 45: 32 laps
     - 44 and 48: 16 laps
     - 17, 30, 57 and 14, 28, 58: 64 laps
   * - counts a LSB (1/k), zero count c0
     - 23.5, 4 and 22.5, 1.5
     - 20, 2 and 19, 5
     - 24.5, 4 and 29, -0.5
   * - capacitance of each side, p and n (pF)
     - 1.2071, 1.2071 and 1.2064, 1.2066
     - 1.1973, 1.1970 and 1.1942, 1.1993
     - 1.0979, 1.0982 and 1.0976, 1.0977
   * - measured W10, capacitance ratio of C10 (units of 512)
     - 241.109, 241.044 and 241.008, 240.995
     - 241.010, 241.122 and 240.985, 241.063
     - 241.037, 241.043 and 241.001, 240.995
   * - weight_error_lsb
     - +0.065 and +0.012
     - -0.111 and -0.078
     - -0.006 and +0.006
   * - repeat_count_difference (ref1_first run twice)
     - 0 and 0
     - 0 and 0
     - 0 and 0

All six are well inside ±0.25 LSB, the design weights being wrong by about
1.06 LSB through the two extra units on C10. The offset b reads 0 in all six.
The same calibrations on the rings before design note 3.31 read +0.004 and
+0.054 LSB at tt, -0.095 and -0.067 at slow, and +0.006 and +0.006 at fast.
The capacitance at slow lies below the sum of the netlist at cap wcs
(1.315 pF), though a lone cap_cmim of 1.2 um by 1.2 um reads 2.544 fF at cap
wcs and 2.330 fF at cap typ in ngspice at 27 and -40 C alike, so the model
applies the corner. The capacitance run reads the current of vcmt through the
top switch, which at slow (1.08 V, -40 C, ss) has the least gate drive at
0.6 V; a current that divides there would scale every bit alike and leave the
ratio of C10 unchanged, but this cause has not been checked by a run.

5. Drawn cells
--------------

The comparator's delay lines and the TDC's rings are drawn as the two cells
delay_lines and vernier_rings by scripts/layout/madtdc_layout.tcl, and every
bench of signoff/madtdc.toml that holds them simulates their extraction
(capacitance only). The cases met while drawing are listed below with the
run that covers each, and the design notes (section 6) give the steps.

.. list-table:: Cases met while drawing
   :header-rows: 1
   :widths: 30 30 25 15

   * - Case
     - Fix
     - Test or run
     - Status
   * - Side by side, the two lines' tracks coupled by up to 2.8 fF
       (tail_1 to tail_2) and the pair read an offset of about 3 mV.
     - vss shields between the lines' tracks and column gaps, matched strip
       lengths and a dummy column at the edge (design notes, 6.7).
     - lines_polarity of signoff/delay_lines.toml at every corner.
     - fixed
   * - The two rings coupled by 7.9 fF, which pulled their laps together
       near a coincidence: 11.3 counts of error at slow, no ovf just past
       the range.
     - vss metal 1 and poly shields between the columns and poly jumpers
       where a line passes under the other ring's track: 0.315 fF in all,
       0.020 fF at most between matching nodes (design notes, 6.9).
     - tdc bench at every corner; ring_step of signoff/vernier_rings.toml.
     - fixed
   * - With the extracted 10 to 14 fF on the limiter drains, a drain that
       floats while the line is idle recovered over tens of ns and moved
       the top plates by 0.46 mV: decision 1 read unsettled at slow.
     - Idle clamp of each limiter drain to vss while act is low (design
       notes, 6.8).
     - conversion bench at slow; a bench of the pair alone reads 2.9 uV of
       drift instead of 367 uV.
     - fixed
   * - The extracted lines are slower than on the schematic, so a 64-lap
       comparison outlasted the tdc bench's 400 ns.
     - The comparator part of the tdc bench runs 560 ns (design notes,
       6.10).
     - tdc bench part 5 at slow.
     - fixed
   * - Under the planted ring fault the extracted rings still differ by
       11 to 14 ps, so the tdc bench ran its phases into the wrap for over
       16 minutes a part.
     - The bench leaves the phases out below 1 % of T2, the floor of
       tdc_step (design notes, 6.12).
     - fault vernier_sizing of signoff/madtdc.toml.
     - fixed

The extracted wiring of the two cells is much larger than the schematic's
estimates of 1 fF on a ring node and 0.5 fF on a limiter drain. The table
gives the capacitance of each net to everything else, summed over the
extracted netlist (signoff extract of both configurations, capacitance only).

.. list-table:: Extracted capacitance of the drawn cells (fF)
   :header-rows: 1

   * - Cell
     - Ring nodes n0 to n4
     - Other nets
     - Wiring in all
   * - delay_lines
     - 8.9, 6.6, 6.2, 11.7, 11.3 in each line
     - tail 14.3, act 9.3, tapb 6.5, idle 4.4, top 4.3 and 3.8
     - 164.0
   * - vernier_rings
     - slow 15.5, 15.1, 7.7, 7.8, 13.1; fast 14.9, 15.1, 7.8, 7.7, 12.9
     - start 6.0 and 6.8, en 6.9 and 5.2, tapb 6.5
     - 190.0

The heavier nodes make the comparator slower and the rings' laps longer.
The comparator's decision time at ±0.9 mV reads 62.8 ns at slow and 39.8 ns
at fast on the extracted pair, against 39.3 and 26.5 ns on the schematic, all
under the 80 ns limit, and T2 of the bare ring pair reads 3.11, 3.39 and
3.12 ns at tt, slow and fast (signoff/vernier_rings.toml), against 2.66,
2.85 and 2.71 ns on the schematic. T2 at tt is therefore a little above the
plan's 2 to 3 ns. The rows that T2 bounds (tdc_step, tdc_range and the
calibration time) are met, so the ring lengths were not changed.
