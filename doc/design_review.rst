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
     - covered by pytest; row msb_weight open
   * - 5
     - Comparator noise of 0.30 mV is 0.17 LSB a comparison. Single
       measurements gave a worst calibrated ENOB of 3.4 to 8.8 bits.
     - high
     - Each measurement is repeated and averaged. The repeat counts are
       controller parameters, 1 in the transistor benches.
     - Row enob_calibrated with the noise bench's figure.
     - open (model not built)
   * - 6
     - One plate per bit loses the perimeter share of cap_cmim. C10 was 220.9
       units and a side 0.925 pF at cap bcs.
     - high
     - Every unit is its own instance of 1.2 x 1.2 um, so 1.20 pF a side.
     - tests/test_cdac_netlist.py sums each side's capacitance from the netlist
       at the three corners. Rows function_tt and function at 0.55 V.
     - see status in section 2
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
     - Row enob_calibrated with 0.5 mV of comparator noise.
     - open (model not built)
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
     - make vernier-sweep at tt and slow (section 3), and a pytest case with an
       aliased count.
     - see section 3
   * - 11
     - The CPU budget of the whole sign-off exceeded 8 cores for 30 minutes.
     - high
     - cal_skip for conversion runs, single measurements in the msb run,
       faults aimed at short benches.
     - CPU times recorded in doc/cpu_time.rst.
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
     - The planted faults themselves.
     - open (faults not built)
