.. ==============================================================================
.. datasheet.rst                  datasheet of the converter
.. ==============================================================================

madtdc, 10-bit 500 kS/s SAR ADC with TDC calibration
=====================================================

1. Description
--------------

madtdc is a 10-bit, 500 kS/s differential SAR ADC for IHP SG13G2. It serves
as the diagnostics-monitor converter of an optical transceiver and converts
laser bias, received power and die temperature. It runs from 1.08 to 1.32 V
on sg13_lv devices and samples a differential input of ±0.9 V full scale on
two 512-unit cap_cmim arrays through bootstrapped bottom-plate switches.
Each conversion takes eleven sub-binary decisions with a time-domain
comparator. The top plates set the current of two current-starved ring delay
lines through their limiters, and an arbiter tells which line completes its
laps first.

At start-up the same comparator and a Vernier ring TDC measure the weight of
every capacitor, following "A Capacitive Mismatch Calibration Method for
SAR ADCs Based on TDC" (sections on the detection process and the mismatch
calibration scheme). The controller then corrects each conversion with the
measured weights and delivers a 12-bit code with two fractional bits.

The blocks of the converter are shown below.

::

    vinp ── bootstrap ─ vg ─┐                          vcmt ── top_switch ──┐
    vref, vcm ── bp_switch x11 ── cdac_array (p) ── topp ──────────────────┤
    vref, vcm ── bp_switch x11 ── cdac_array (n) ── topn ──────────────────┘
    vinn ── bootstrap ─ vg ─┘                       │ topp  │ topn
                                              ┌─────▼───────▼─────┐ out_fast  ┌─────────────┐
                                              │ tdc_comparator    ├─out_slow─►│ vernier_tdc │
                                              │ delay_lines,      │           │ ring pair,  │
                                              │ 2 lap_counter,    │           │ lap count,  │
                                              │ arbiter           │           │ catch, ovf  │
                                              └──▲───────┬────────┘           └──────┬──────┘
                                             act │       │ lead, done     count, met, ovf
    clk, rst_n, cal_skip ─► phase_gen ─► madtdc_ctrl (d_cosim) ◄─────────────────────┘
                                             │
                                             └─► ctrl_buffer on every output ─► dout[11:0], raw[10:0], status

The comparator's two delay lines and the TDC's two rings are drawn as the
cells delay_lines and vernier_rings. Every other block is a schematic with
junction areas and estimated wire loads, and the controller is SystemVerilog,
co-simulated in ngspice and taken through an OpenROAD flow on its own.

2. Pins
-------

The converter core (subcircuit madtdc_core) has the pins listed below.

.. list-table:: Pins of the converter core
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - core supply
   * - vref
     - input
     - 0.9 V
     - reference, with about 3.6 pF of local decoupling inside the core
   * - vcm
     - input
     - vref/2
     - bottom-plate and input common mode
   * - vcmt
     - input
     - 0.60 V
     - top-plate common mode and gate voltage of the delay lines' limiters
   * - vinp, vinn
     - input
     - vcm ± 0.45 V
     - differential input, ±0.9 V full scale
   * - clk
     - input
     - 8 MHz
     - conversion clock, 16 clocks a conversion
   * - rst_n
     - input
     - active low
     - reset, released through a two-flop synchroniser
   * - cal_skip
     - input
     - sampled at reset
     - load the design weights and convert at once
   * - dout[11:0]
     - output
     - offset binary
     - code with two fractional bits, dout[11:2] is the 10-bit code
   * - raw[10:0]
     - output
     -
     - the eleven decisions of the last conversion
   * - dout_valid, cal_done, cal_error
     - output
     -
     - status

3. Operation and timing
-----------------------

A conversion takes 16 clocks, so the 8 MHz clock gives 500 kS/s. With
cal_skip high, sampling starts at the third rising clock edge after rst_n
rises. Otherwise the calibration of section 5 runs first, and the
conversions follow it with cal_done high. The input is tracked
on the bottom plates for four clocks. At the hold edge the top plates are
released from vcmt and the bottom plates are moved to the input's common
mode, and every decision after that moves one capacitor pair to vref or vss.

phase_gen raises act after a settling delay in each decision clock, which
starts both delay lines, and drops it just after the next rising edge. The
comparator runs eight laps of each line in a conversion. The arbiter takes
the lap counters' outputs and gives done and lead, which the controller
latches at the next edge. The events of one conversion are listed below,
clock 0 being the first sampling clock.

.. list-table:: Events of one conversion
   :header-rows: 1

   * - Clock edge
     - Event
   * - 0 to 3
     - sampling on the bottom plates
   * - 4 (hold edge)
     - top plates held, decision 1 taken with nothing switched
   * - 4 + k, k = 1 to 11
     - decision k latched
   * - 15
     - raw registered, dout_valid rises
   * - 16
     - dout, formed from raw through the controller's adders, is read from
       this edge on

dout is not a register output. It settles through the adders in the clock
where dout_valid rises, so it must be read from the edge after. A
calibration measurement needs act for several clocks, so the controller
drives act_hold during calibration and phase_gen then holds act high across
clock edges.

4. Electrical characteristics
-----------------------------

4.1 Conditions and runs
~~~~~~~~~~~~~~~~~~~~~~~

The sign-off corners pair slow transistors with the cold end, low supply and
worst-case passives, and fast transistors with the hot end, high supply and
best-case passives, as listed below. Every row holds at each corner unless
its condition says otherwise.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
     - vref (V)
   * - tt
     - tt
     - 1.2
     - 27
     - typical
     - 0.9
   * - slow
     - ss
     - 1.08
     - -40
     - wcs
     - 0.9
   * - fast
     - ff
     - 1.32
     - 105
     - bcs
     - 0.9

1 LSB of the 10-bit code is 1.758 mV at vref = 0.9 V. The view of a figure
is one of the following. Extracted means that delay_lines and vernier_rings
are simulated from their extraction (capacitance only) and every other block
from its schematic, as in every sign-off bench that holds the two cells.
Schematic means the schematics alone, with estimated wire loads. Logic,
gate level and routed name the controller's Icarus bench, its synthesised
netlist and its OpenROAD layout. The model is the Python model of the
converter's errors and noise (madtdc.model), whose block figures come from
the extracted pair and the schematic CDAC array at the same corner and
seed.

The figures come from the runs listed below.

.. list-table:: Runs named in this datasheet
   :header-rows: 1

   * - Run
     - What was run
     - View
     - Recorded in
   * - CI 4.8
     - sign-off of the clean-clone CI run of the commit that adds the fourth
       trial to design note 4.8, green in 82 minutes
     - extracted, schematic and logic as each bench holds
     - madtdc, section 3; CPU time, section 12
   * - CI 3.31
     - sign-off of the clean-clone CI run of the commit with the wider ring
       stages
     - schematic
     - madtdc, section 3
   * - CI 6.11
     - sign-off of the clean-clone CI run of the commit whose comparator
       bench ramps its supply
     - extracted
     - Vernier TDC, section 6; CPU time, section 6
   * - msb_tt, msb_slow
     - signoff sim of the msb bench at tt and slow, seed 1
     - extracted
     - madtdc, section 3; CPU time, section 11
   * - msb_w17
     - signoff sim of the msb bench, seeds 1 and 2 at each corner
     - schematic
     - Design review, section 4
   * - tdc_w17
     - signoff sim of the tdc bench at each corner
     - schematic
     - Vernier TDC, section 3
   * - rm_w17
     - make ring-mismatch, 10 seeds of the bare ring pair at each corner
     - schematic
     - Vernier TDC, section 2
   * - sweep_w18
     - make vernier-sweep at tt and slow
     - schematic
     - Vernier TDC, section 4
   * - noise_n2
     - signoff sim of the noise bench
     - extracted
     - Design notes, 3.32
   * - crossings
     - make crossings, block benches at the range crossings
     - schematic
     - Range crossings, section 2
   * - make power
     - OpenSTA report_power at typical Liberty (1.2 V, 25 C), activity of 32
       conversions
     - gate level
     - madtdc, section 3; Design notes, 1.10
   * - flow_new
     - signoff sim of the flow bench on the shared calibration datapath
     - routed
     - CPU time, section 13
   * - CI 14
     - sign-off of the clean-clone CI run of the commit that records the
       controller current, cell count and flow cost after the shared
       calibration datapath, green in 68 minutes
     - extracted, schematic, logic and routed as each bench holds
     - madtdc, section 3; CPU time, section 14
   * - model_all
     - signoff sim of the benches model and drift at tt, slow and fast, 20
       seeds a corner for model
     - model
     - madtdc, section 3; CPU time, section 15
   * - agree_tt
     - signoff sim of the long sweeps' bench agreement at tt, ramp points
       0, 3 and 7
     - model and extracted
     - madtdc, section 3; CPU time, section 15
   * - comparator_sweep
     - make comparator-sweep, the comparator bench at 0.3, 0.9, 3, 10 and
       30 mV at tt, slow and fast
     - extracted
     - the curve of section 6.2 alone

The runs CI 4.8, CI 3.31 and CI 6.11 were made before the controller's
calibration arithmetic was moved onto one shared datapath (Design notes,
1.10). Run CI 14 is of the present controller. Where a table names CI 4.8,
CI 14 read the same figure, except where a row gives both.

4.2 Converter
~~~~~~~~~~~~~

The whole converter's rows are listed below. The model rows take ENOB on
dout[11:0] from an 8192-point coherent sine of 4093 cycles at -1 dBFS.

.. list-table:: Converter
   :header-rows: 1

   * - Row and condition
     - Limit
     - tt
     - slow
     - fast
     - View, run
   * - enob_calibrated, calibrated ENOB at 500 kS/s and -1 dBFS, least and
       greatest of 20 seeds (bits)
     - at least 9.0
     - 9.63 to 9.70
     - 9.70 to 9.75
     - 9.45 to 9.60
     - model, model_all
   * - enob_uncalibrated, ENOB with the design weights, 20 seeds (bits)
     - reported
     - 9.56 to 9.71
     - 9.63 to 9.76
     - 9.42 to 9.63
     - model, model_all
   * - ENOB of the rounded 10-bit code, calibrated, 20 seeds (bits)
     - none
     - 9.19 to 9.55
     - 9.20 to 9.56
     - 9.10 to 9.56
     - model, model_all
   * - enob_drift, ENOB at 1.32 V and 105 C with the weights measured at
       1.08 V and -40 C, process of the corner (bits)
     - at least 8.8, stretch
     - 9.57
     - 9.62
     - 9.51
     - model, model_all
   * - agreement, transistor code less model code on an 8-point ramp, points
       0, 3 and 7 (-0.77, -0.11 and +0.77 V) (LSB)
     - ±1
     - 0, 0, -1
     - not run
     - not run
     - model and extracted, agree_tt
   * - function_tt and function, code less ideal code from power-up with
       the design weights at vid = -0.7, 0.0012 and 0.55 V (LSB)
     - ±2
     - 0, 0, 0
     - 0, 0, 0
     - +1, 0, 0
     - extracted, CI 4.8
   * - decision_clocks, clocks from the end of sampling to the eleventh
       valid decision, at 1.08 V and -40 C
     - at most 12
     - 11
     - 11
     - 11
     - extracted, CI 4.8
   * - supply_current, mean vdd current at 500 kS/s and 1.2 V, 27 C,
       reference excluded, with 6.79 uA of controller estimate (uA)
     - at most 80
     - 24.9
     - 24.0
     - 26.5
     - extracted, CI 14
   * - largest kickback of the delay lines on the top plates over the five
       conversions of each process (mV)
     - none
     - 12.6
     - 6.4
     - 10.1
     - extracted, CI 4.8

supply_current adds the controller's estimate, 6.79 uA (make power), to the
core's measured current at every corner. The kickback
does not count as settling, because each decision's settled value is
extrapolated from three samples ahead of act (Design notes, 4.4).

4.3 Comparator
~~~~~~~~~~~~~~

The comparator's benches hold both cdac_array cells and the top switch,
and their figures are listed below.

.. list-table:: Comparator
   :header-rows: 1

   * - Row and condition
     - Limit
     - tt
     - slow
     - fast
     - View, run
   * - comparator_polarity, both polarities of ±0.9 mV decided correctly
     - 1
     - 1
     - 1
     - 1
     - extracted, CI 4.8
   * - comparator_delay, act to decision at 0.9 mV (ns)
     - at most 80
     - 48.8
     - 62.8
     - 39.7
     - extracted, CI 4.8
   * - comparator_delay, as above (ns)
     - at most 80
     - 31.6
     - 39.3
     - 26.5
     - schematic, CI 3.31
   * - comparator_noise, input-referred, .noise estimate of limiters and
       delay-line jitter (mV rms)
     - at most 0.5
     - 0.222
     - 0.143
     - 0.356
     - extracted, CI 4.8
   * - jitter share of comparator_noise (mV rms)
     -
     - 0.207
     - 0.131
     - 0.339
     - extracted, noise_n2
   * - limiter share of comparator_noise (mV rms)
     -
     - 0.080
     - 0.059
     - 0.110
     - extracted, noise_n2
   * - comparator_offset, sample sigma of 10 seeds before calibration (mV)
     - reported, stretch
     - 3.30
     -
     -
     - extracted, CI 4.8
   * - comparator_offset, as above (mV)
     - reported, stretch
     - 1.47
     -
     -
     - schematic, CI 3.31

The extracted ring nodes of the delay lines carry 6 to 12 fF against the
schematic's estimate of 0.5 to 1 fF (Design review, section 5), so eight laps
take longer and the decision time rises by about half. The noise margin is
smallest at fast. A transient method with seeded noise sources reads 9 to 14
times less jitter than the .noise estimate, and the cause of the difference
has not been traced by a run (Design notes, 3.32). The cause of the larger
offset on the extracted pair has not been analysed by a run.

The comparator was also run at the crossings that the specification's ranges
allow, on the schematic, with the results below.

.. list-table:: Comparator at the range crossings, schematic, run crossings
   :header-rows: 1

   * - Figure
     - fast_low (ff, 1.08 V, 105 C, bcs)
     - slow_bcs (ss, 1.08 V, -40 C, bcs)
     - fast_wcs (ff, 1.32 V, 105 C, wcs)
   * - polarity at ±0.9 mV
     - 1
     - 1
     - 1
   * - decision time (ns)
     - 26.8
     - 39.0
     - 26.7

4.4 Vernier TDC
~~~~~~~~~~~~~~~

The TDC counts both rings and catches the lap at which the fast ring
overtakes the slow one, so a count is the phase over T2 - T1 plus the zero
count c0. Its rows are listed below, each count judged less c0 against
T2 - T1 of the TDC's own rings in the same run.

.. list-table:: Vernier TDC
   :header-rows: 1

   * - Row and condition
     - Limit
     - tt
     - slow
     - fast
     - View, run
   * - T2 of the rings alone (ns)
     -
     - 3.114
     - 3.394
     - 3.122
     - extracted, CI 6.11
   * - T2 - T1 of the rings alone (ps)
     -
     - 53.6
     - 56.5
     - 56.1
     - extracted, CI 6.11
   * - tdc_step, T2 - T1 of the rings alone (% of T2)
     - 1 to 3
     - 1.72
     - 1.67
     - 1.80
     - extracted, CI 4.8
   * - tdc_step, as above (% of T2)
     - 1 to 3
     - 1.51
     - 1.44
     - 1.59
     - schematic, CI 3.31
   * - zero count c0 (counts)
     -
     - 2
     - 3
     - 2
     - extracted, CI 6.11
   * - tdc_count_error, largest in-range count less c0 less
       phase/(T2 - T1) (counts)
     - at most 2
     - 0.66
     - 1.06
     - 0.74
     - extracted, CI 4.8
   * - tdc_count_error, as above (counts)
     - at most 2
     - 0.51
     - 0.61
     - 0.66
     - schematic, CI 3.31
   * - tdc_ovf_in_range, tdc_ovf_beyond
     - 0, 1
     - 0, 1
     - 0, 1
     - 0, 1
     - extracted, CI 4.8
   * - tdc_resolution, counts a LSB at the lap count selected
     - at least 16
     - 29.5 at 32 laps
     - 29.8 at 16 laps
     - 21.5 at 32 laps
     - extracted, CI 4.8
   * - tdc_resolution, as above
     - at least 16
     - 25.6 at 32 laps
     - 19.1 at 16 laps
     - 33.0 at 64 laps
     - schematic, CI 3.31
   * - tdc_range, 2 LSB plus three sigma of offset (9.90 mV) plus c0, at the
       lap count selected (counts)
     - at most 255
     - 227.4
     - 230.8
     - 166.2
     - extracted, CI 14
   * - tdc_settle_margin (ns)
     - at least 0
     - 1.31
     - 0.52
     - 1.77
     - extracted, CI 4.8
   * - tdc_settle_margin (ns)
     - at least 0
     - 0.89
     - 0.029
     - 1.40
     - schematic, CI 3.31
   * - tdc_stop_margin (ns)
     - at least 0
     - 0.255
     - 0.018
     - 0.388
     - extracted, CI 4.8
   * - tdc_stop_margin (ns)
     - at least 0
     - 0.24
     - 0.032
     - 0.36
     - schematic, CI 3.31

The stop margin at slow (0.018 ns) is the thinnest margin of the TDC. The
range row takes 9.90 mV, three sigma of the 3.30 mV offset sigma of the
offset bench (Design notes, 6.13).

The longer sweeps below ran on the schematic only and have not been rerun
on the extracted pair.

.. list-table:: TDC sweeps on the schematic
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Run
   * - sample sigma of T2 - T1 over 10 seeds of the bare ring pair (ps)
     - at most 8.0
     - 5.71
     - 7.00
     - 5.77
     - rm_w17
   * - smallest T2 - T1 over the same seeds (ps)
     - above 0
     - 35.6
     - 35.7
     - 38.0
     - rm_w17
   * - largest count error over the phase sweep (counts)
     - at most 2
     - 0.70
     - 0.42
     - not run
     - sweep_w18

Ten seeds give a sigma only to about ±25 %, so the slow figure lies within
that uncertainty of its limit (Vernier TDC, section 2).

4.5 Front end and timing
~~~~~~~~~~~~~~~~~~~~~~~~

The sampling front end, the act timing and the co-simulated controller give
the rows below, all on the schematic in run CI 4.8.

.. list-table:: Front end and timing, schematic, CI 4.8
   :header-rows: 1

   * - Row and condition
     - Limit
     - tt
     - slow
     - fast
   * - settling_margin, act delay less C10 settling to a quarter LSB (ns)
     - at least 0
     - 16.8
     - 16.2
     - 12.9
   * - act_hold, act held high across clock edges while act_hold is high
     - 1
     - 1
     - 1
     - 1
   * - act_pulse, act pulse after the edge where act_req rises (ns)
     - 0
     - 0
     - 0
     - 0
   * - sample_error, front-end share of the code error, worst of three
       inputs (LSB)
     - ±0.5
     - 0.059
     - 0.096
     - 0.004
   * - cosim_code, code of an alternating-decision conversion through
       d_cosim
     - 1434
     - 1434
     - 1434
     - 1434
   * - cosim_decide_clocks, clocks from the end of sampling to dout_valid
     - 11
     - 11
     - 11
     - 11

At the range crossings (run crossings, schematic) the settling margin is
smallest at slow_bcs with 9.6 ns, and the sample error is at most 0.145 LSB.

Each side of the CDAC holds the capacitance below, summed from the built
netlist with the kit's area and perimeter terms, without wire estimates or
mismatch (Design review, section 2). The units per bit are 240, 128, 64, 36,
20, 11, 6, 3, 2, 1 and 1.

.. list-table:: Capacitance of one CDAC side, schematic netlist
   :header-rows: 1

   * - Corner
     - Unit (fF)
     - Side (pF)
   * - tt (cap typical)
     - 2.352
     - 1.204
   * - slow (cap wcs)
     - 2.568
     - 1.315
   * - fast (cap bcs)
     - 2.136
     - 1.094

4.6 Controller
~~~~~~~~~~~~~~

The controller's figures are listed below.

.. list-table:: Controller
   :header-rows: 1

   * - Figure
     - Limit or goal
     - Value
     - View, run
   * - controller_failures, controller_checks of the self-checking bench
     - 0, at least 1
     - 0, 38321
     - logic, CI 14
   * - reset_unknowns, outputs unknown after reset
     - 0
     - 0
     - logic, CI 14
   * - controller current at 1.2 V, 25 C (uA)
     - goal 6
     - 6.79
     - gate level, make power
   * - cells of the synthesis, latches
     -
     - 3,887, 0
     - gate level, make power
   * - routed cells, area without fill (um2)
     -
     - 5,205, 74,055
     - routed, flow_new
   * - flow_violations, routing and design-rule violations
     - 0
     - 0
     - routed, flow_new and CI 14
   * - flow_setup_slack, slow and fast with 5 % derate (ns)
     - at least 0
     - 50.362, 54.489
     - routed, flow_new
   * - flow_hold_slack, slow and fast with 5 % derate (ns)
     - at least 0
     - 0.311, 0.105
     - routed, flow_new

Both flow corners are timed on the flow's one RC extraction, not on the
largest RC at slow and the smallest at fast (CPU time, section 13). CI 14
read the same violations and worst slacks (50.362 ns setup, 0.105 ns hold).

5. Calibration
--------------

The calibration runs once after reset unless cal_skip is high, and measures
the weight of every capacitor with the comparator and the TDC. The
comparator is given a small differential step and the TDC counts the skew
between the two delay lines' lap edges, which is proportional to the step.
Each measurement is made in both polarities, and the signed count of a pair
is N = (s1 (c1 - c0) - s2 (c2 - c0))/2, with s = +1 when line 1 leads, so
that the comparator's offset cancels. A measurement that overflows the TDC,
or reads nothing within 24 clocks, is repeated once.

The steps of a calibration are listed below.

.. list-table:: Steps of the calibration
   :header-rows: 1

   * - Step
     - Measurement
     - Result
   * - lap search
     - 1 LSB reference pair, from 16 laps, doubling up to 64 while the raw
       pair reads under 40 counts
     - lap count of the whole calibration
   * - references
     - 1 LSB and 2 LSB, with C0 starting at vss on one side and vref on the
       other and both swapped
     - counts a LSB and the zero count c0 = (2 N1 - N2)/(2 a1 - a2)
   * - residues
     - C1 to C10, each against its lower-weight code
     - each weight from the measured lower weights
   * - scaling
     - none
     - weights scaled to a sum of 512, in the controller's weight bank

The lap search threshold of 40 is 2 (16 + 4), 16 counts a LSB plus the
largest zero count that the tdc bench reads, because the raw pair holds c0
twice. The repeat counts of the references and residues are controller
parameters from 1 to 64, and the estimates of c0 are pooled over repeats
as ``sum(sign(d) n) / sum(|d|)`` with d = 2 a1 - a2 (Design notes, 1.11).
The shipped controller (the d_cosim wrapper and the routed netlist) keeps
both repeat counts at their default of 1, as every transistor bench does. The
model's rows take 32 a reference and 8 a residue, so they are not figures of
the shipped controller. The controller bench's mismatch case
calibrates in 1,065 clocks (Design notes, 1.10).

When a measurement fails twice, or a result of the arithmetic falls out of
its range, the calibration stops, the design weights are written back and
cal_error is raised. dout is then formed with the
design weights, as after cal_skip.

The msb bench runs a whole calibration on the CDAC, switches, comparator and
TDC with single measurements. Two extra units on C10 of both sides make the
design weights wrong by about 1.06 LSB, so a calibration that measures
nothing cannot pass. Its figure is the measured C10 weight less its
capacitance ratio, both scaled to a sum of 512, with the results below.

.. list-table:: Calibration on transistors, msb_weight (LSB)
   :header-rows: 1

   * - View, run
     - Limit
     - tt
     - slow
     - fast
   * - extracted, msb_tt and msb_slow, seed 1
     - ±0.25
     - +0.013
     - -0.081
     - not run
   * - schematic, msb_w17, seeds 1 and 2
     - ±0.25
     - +0.065, +0.012
     - -0.111, -0.078
     - -0.006, +0.006

On the extracted pair the tt calibration ran at 32 laps with 34.5 counts a
LSB and c0 of -8, and the slow one at 16 laps with 24.5 counts a LSB and c0
of -4.5. They took 53.0 and 78.2 CPU minutes with 24 measurement runs each.
The schematic calibrations settled at 32, 16 and 64 laps at tt, slow and
fast.

6. Typical performance curves
-----------------------------

The curves are drawn by make datasheet-plots from the run folders of a
sign-off, and each names its source and corner in its title and caption.

6.1 Vernier TDC
~~~~~~~~~~~~~~~

The figure gives the count of every in-range phase of the tdc bench against
the phase over T2 - T1 of the TDC's own rings, with the line
phase/(T2 - T1) + c0 for each corner.

.. figure:: img/tdc_count.png

   TDC count against phase, extracted pair, tt, slow and fast, run CI 14.
   The phases of 16 T2 and 259 (T2 - T1) lie beyond the range, read ovf and
   are not drawn.

6.2 Converter and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's curves come from run model_all. The spectrum and the linearity
are those of the seed with the lowest calibrated ENOB over the three corners
(fast, seed 9).

.. figure:: img/model_spectrum.png

   Output spectrum of dout[11:0], model, fast, seed 9, calibrated and with
   the design weights, run model_all.

.. figure:: img/model_enob.png

   Calibrated ENOB and ENOB with the design weights at each of 20 seeds at
   tt, slow and fast, model, run model_all.

.. figure:: img/model_linearity.png

   DNL and INL of the rounded 10-bit code from a noiseless ramp of 64 points
   a LSB, model, fast, seed 9, run model_all.

The rounded 10-bit code leaves codes out and doubles others wherever the
measured weights place two output levels on one side of a rounding step, so
its DNL reaches 1 LSB at every seed (Design notes, 7.4). ENOB is therefore
taken on dout[11:0].

.. figure:: img/comparator_delay.png

   Comparator decision time from act against the differential input on the
   top plates, extracted pair, tt, slow and fast, run comparator_sweep.

7. Verification status
----------------------

The sign-off of the converter ends in SIGNOFF OPEN, with every failing row on
the pending list (CPU time, section 14). The rows that are not met, or not
run in CI, are listed below with their reason.

.. list-table:: Open rows
   :header-rows: 1

   * - Row
     - Status
     - Reason
   * - agreement
     - open
     - 0, 0 and -1 LSB at three points at tt (agree_tt). The 24 whole
       conversions of the row cost about 450 CPU minutes, so the bench runs
       outside CI (make agreement), and slow, fast and five points at tt are
       not run.
   * - msb_weight
     - open
     - met at tt and slow on the extracted pair with seed 1, and fast and
       seed 2 not run there. Six calibrations on the extracted pair cost
       about 2 x (53 + 78) CPU minutes at tt and slow alone, against the 200
       to 250 that CI has room for, so the bench runs outside CI (make msb)
       and no CI run holds it.

The model rows enob_calibrated, enob_uncalibrated and enob_drift are met in
run model_all and run in CI with the model bench. The planted fault
limiter_length moved the calibrated ENOB to 4.2 and 4.4 bits at tt in a
signoff sim run of the patched copy (Design notes, 7.5). In the CI of the
commit that adds the model its runs at fast gave no value, so the faults
check failed, and the fault now fails the own row enob_nominal, which a
later clean-clone CI caught at 4.29 bits (Design notes, 7.6). Every other
row of the specification and every own row is met in the runs named in
section 4. The following points are also open.

* The controller draws 6.79 uA against its goal of 6 uA after three
  recorded attempts (Design notes, 1.10).
* The ring mismatch run and the phase sweep ran on the schematic only, and
  the phase sweep runs at tt and slow alone (make vernier-sweep).
* The slow counter's settle margin at slow is covered by no mismatch run.
* T2 on the extracted rings is 3.11 ns at tt, a little above the plan's 2 to
  3 ns. The rows that T2 bounds are met, so the rings were not changed.
* The cause of the larger comparator offset on the extracted pair, and of
  the jitter difference between the two noise methods, has not been traced
  by a run.
* The whole-converter run keeps a 0.1 ns maximum step, because larger steps
  stop with 'timestep too small', whose cause inside the simulator is not
  found (Design notes, 4.3 and 4.8).
* The model leaves out the top plates' parasitic attenuation in the counts a
  LSB, and takes the TDC zero count as 3, the largest that the tdc bench
  reads on the extracted pair.
