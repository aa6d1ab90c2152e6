# madtdc

madtdc is a 10-bit, 500 kS/s differential SAR ADC IP for IHP SG13G2, the
diagnostics-monitor converter of an optical transceiver (laser bias, received
power and die temperature). It runs from 1.08 to 1.32 V on sg13_lv devices,
samples a ±0.9 V differential input on two 512-unit cap_cmim arrays through
bootstrapped bottom-plate switches, and takes eleven sub-binary decisions with a
time-domain comparator of two current-starved ring delay lines. At start-up the
same comparator and a Vernier ring TDC measure every capacitor weight, as in
"A Capacitive Mismatch Calibration Method for SAR ADCs Based on TDC"
(detection process and mismatch calibration scheme), and the SystemVerilog
controller corrects each conversion with the measured weights.

## 1 Block diagram

```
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
```

## 2 Pins

The converter core (spice/madtdc_core.spice) has the following pins.

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | core supply |
| vref | input | 0.9 V | reference, about 3.6 pF of local decoupling inside the core |
| vcm | input | vref/2 | bottom-plate and input common mode |
| vcmt | input | 0.60 V | top-plate common mode, the limiters' gate voltage |
| vinp, vinn | input | vcm ± 0.45 V | differential input, ±0.9 V full scale |
| clk | input | 8 MHz | 16 clocks a conversion |
| rst_n | input | low active | reset, released through a two-flop synchroniser |
| cal_skip | input | sampled at reset | load the design weights and convert at once |
| dout[11:0] | output | offset binary | code with two fractional bits, dout[11:2] is the 10-bit code |
| raw[10:0] | output | | the eleven decisions of the last conversion |
| dout_valid, cal_done, cal_error | output | | status |

Sampling starts at the third rising clock edge after rst_n rises. Clocks 0 to 3
sample, decision 1 is taken after the hold edge of clock 4 with nothing
switched, and decision k is latched at the edge of clock 4 + k. raw is
registered at the edge of clock 15, and dout is formed from it through the
adders, so it is read from the edge after dout_valid rises.

## 3 Results

The comparator's two delay lines and the TDC's two rings are drawn as the
cells delay_lines and vernier_rings. Every bench that holds them
(comparator, noise, offset, tdc and conversion) simulates their extraction
(capacitance only), and every other block is a schematic with junction areas
and estimated wire loads. The model's rows take their block figures from
the same two extracted cells and the schematic CDAC array. The corners are
tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, cap and res wcs) and fast (ff,
1.32 V, 105 C, cap and res bcs). Unless a row says otherwise, the figures come
from the sign-off run of the clean-clone .ci/run of the commit that records
the controller's current and cell count with the shared calibration
datapath, which ended green in 68 minutes (CPU time document, section 14).
The model rows come from signoff sim runs, and the clean-clone CI of the
commit that adds the model read the same figures. That CI took 129 minutes
and failed on the planted fault limiter_length, whose row was changed after
it (design notes, 7.6, and CPU time document, section 16). With that change
a later clean-clone CI ended green in 85 minutes, with the same figures and
the fault caught (CPU time document, section 17). The column view says whether
a figure comes from the schematic or from the extracted pair, and a figure in
brackets is the same row on the schematic, from the clean-clone CI run of the
commit with the wider ring stages (design notes, 3.31). Rows marked open stand
in signoff/pending with their reason. The TDC, the range crossings and the
design review have documents of their own in doc/, and the design review
(section 5) gives the extracted capacitance of the two cells.

| row | limit | view | tt | slow | fast | status |
|---|---|---|---|---|---|---|
| function_tt and function, code error at vid -0.7 / 0.0012 / 0.55 V (LSB) | ±2 | extracted | 0 / 0 / 0 | 0 / 0 / 0 | +1 / 0 / 0 | met |
| decision_clocks at 1.08 V, -40 C (clocks) | ≤ 12 | extracted | 11 | 11 | 11 | met |
| supply_current at 1.2 V, 27 C (uA, core + controller 6.79) | < 80 | extracted | 24.9 | 24.0 | 26.5 | met |
| msb_weight, two fixed seeds (LSB) | ±0.25 | extracted, seed 1 | +0.013 (+0.065, +0.012) | -0.081 (-0.111, -0.078) | not run (-0.006, +0.006) | open: met at tt and slow, seed 1, fast and seed 2 not run on the extracted pair; brackets from run msb_w17 of the schematic; the bench runs outside CI (make msb), whose time it overruns (CPU time document, section 11) |
| comparator_polarity, ±0.9 mV on the CDAC arrays | 1 | extracted | 1 | 1 | 1 | met |
| comparator_delay (ns) | ≤ 80 | extracted | 48.8 (31.6) | 62.8 (39.3) | 39.7 (26.5) | met |
| comparator_noise, .noise estimate of limiters and delay-line jitter (mV rms) | < 0.5 | extracted | 0.222 | 0.143 | 0.356 | met (design notes, 3.32) |
| comparator_offset, sigma of 10 seeds (mV) | reported | extracted | 3.30 (1.47) | | | reported |
| enob_calibrated, -1 dBFS on dout[11:0], worst of 20 seeds (bits) | ≥ 9.0 | model | 9.63 | 9.70 | 9.45 | met; signoff sim run model_all, the same figures in the CI of section 16 |
| enob_uncalibrated, design weights, 20 seeds, least to greatest (bits) | reported | model | 9.56 to 9.71 | 9.63 to 9.76 | 9.42 to 9.63 | reported; same run |
| enob_drift, weights measured at 1.08 V, -40 C, converted at 1.32 V, 105 C (bits) | ≥ 8.8, stretch | model | 9.57 | 9.62 | 9.51 | met; signoff sim run model_all |
| agreement, transistor code less model code, 8-point ramp (LSB) | ±1 | model and extracted | 0, 0, -1 at points 0, 3, 7 (-0.77, -0.11, +0.77 V); other points not run | not run | not run | open: the bench runs outside CI (make agreement), whose time its 24 conversions overrun; signoff sim run agree_tt |
| controller_failures / checks (Icarus) | 0 / ≥ 1 | logic | 0 / 38321 | | | met |
| reset_unknowns (Icarus) | 0 | logic | 0 | | | met |
| flow_violations / setup / hold slack, routed controller, worst of slow and fast with 5% derate (ns) | 0 / ≥ 0 / ≥ 0 | routed | 0 / 50.362 / 0.105 | | | met |

The project's own rows are listed below.

| row | limit | view | tt | slow | fast |
|---|---|---|---|---|---|
| settling_margin, act delay less C10 settling (ns) | ≥ 0 | schematic | 16.8 | 16.2 | 12.9 |
| act_hold, act held across clock edges | 1 | schematic | 1 | 1 | 1 |
| act_pulse (ns) | 0 | schematic | 0 | 0 | 0 |
| sample_error, worst of three inputs (LSB) | ±0.5 | schematic | 0.059 | 0.096 | 0.004 |
| tdc_step, T2 - T1 of the rings alone (% of T2) | 1 to 3 | extracted | 1.72 (1.51) | 1.67 (1.44) | 1.80 (1.59) |
| tdc_count_error, worst in-range count less c0 less phase/(T2 - T1) | ≤ 2 | extracted | 0.66 (0.51) | 1.06 (0.61) | 0.74 (0.66) |
| tdc_ovf_in_range / tdc_ovf_beyond | 0 / 1 | extracted | 0 / 1 | 0 / 1 | 0 / 1 |
| tdc_resolution, counts a LSB at the lap count selected | ≥ 16 | extracted | 29.5 at 32 laps (25.6 at 32) | 29.8 at 16 laps (19.1 at 16) | 21.5 at 32 laps (33.0 at 64) |
| tdc_range, 2 LSB, three sigma of offset (9.90 mV) and the zero count, at that lap count | ≤ 255 | extracted | 227.4 | 230.8 | 166.2 |
| tdc_settle_margin / tdc_stop_margin (ns) | ≥ 0 / ≥ 0 | extracted | 1.31 / 0.255 (0.89 / 0.24) | 0.52 / 0.018 (0.029 / 0.032) | 1.77 / 0.388 (1.40 / 0.36) |
| cosim_code / cosim_decide_clocks | 1434 / 11 | schematic | 1434 / 11 | 1434 / 11 | 1434 / 11 |
| enob_nominal, calibrated ENOB of the model at the nominal seed, tt alone, the planted fault limiter_length's row (bits) | ≥ 9.0 | model, signoff sim run model_nominal | 9.68 | | |

The drawn pair changes the figures in the following ways, and every row that
it touches is still met:
- The extracted ring nodes of the delay lines carry 6 to 12 fF against the
  schematic's estimate of 0.5 to 1 fF (design review, section 5), so eight
  laps take longer and comparator_delay rises by about half, to 62.8 ns at
  slow against the 80 ns limit. The longer window narrows the band over which
  the limiters' noise is integrated, so the limiters' share of
  comparator_noise fell by about a fifth against the schematic.
- comparator_noise now takes the ring jitter from .noise as well, and reads
  0.222, 0.143 and 0.356 mV, against 0.082, 0.061 and 0.115 mV when the
  jitter came from 16 seeded transient comparisons. The jitter share is 9 to
  14 times that of the transient method, and the fast corner has the least
  margin (design notes, 3.32).
- The heavier nodes take more charge a lap, so supply_current rises by 2.7 to
  2.8 uA at every corner.
- The sample sigma of the offset over the same ten seeds rises from 1.47 to
  3.30 mV (3.18 mV before the offset bench's bracket was narrowed, design
  notes, 6.13). Its cause has not been analysed by a run. The TDC's range
  row takes three sigma of the extracted figure (9.90 mV).
- The rings' extracted nodes carry 7.7 to 15.5 fF, so T2 rises to 3.11 ns at
  tt, a little above the plan's 2 to 3 ns, and T2 - T1 to 54 to 57 ps. The
  counts a LSB rise at tt and slow, and at fast the controller's lap search
  now stops at 32 laps instead of 64. The count error at slow rises from
  0.61 to 1.06 against the limit of 2, and the stop margin at slow falls from
  0.032 to 0.018 ns, the thinnest margin of the TDC.
- The largest kickback of the delay lines on the top plates, printed by the
  conversion bench as its own figure over the five conversions of each
  process, falls from 16.1, 11.2 and 19.6 mV to 12.6, 6.4 and 10.1 mV at tt,
  slow and fast, because each limiter drain is now clamped while the line is
  idle (design notes, 6.8). Each decision's settled value is extrapolated
  from three samples ahead of act, so the kickback does not count as
  settling (design notes, 4.4).

The ring mismatch run and the vernier sweep have not been rerun on the
extracted pair, so their figures in the TDC document are the schematic's.

Each side of the CDAC holds 1.204 pF at tt, 1.315 pF at cap wcs and 1.094 pF
at cap bcs, summed from the netlist by tests/test_cdac_netlist.py. The
controller's 6.79 uA comes from OpenSTA's report_power on the synthesised
controller at typical Liberty (1.2 V, 25 C), with the activity of 32
conversions (make power), and is added at every corner. The controller maps
to 3,887 cells in that synthesis, with one shared adder for the calibration
arithmetic and no latch (design notes, 1.10). Its current stays over the
goal of 6 uA after three recorded attempts.

The model (madtdc/model.py, bench model) runs four block decks at the
sign-off's corner and seed: the capacitance of every bit of both CDAC sides
in .ac, the ring pair for T2 - T1, and the noise bench's deck, whose
delay-line pair runs at +2 and -2 mV and gives the time gain and offset
besides the noise. It then calibrates with
the controller's lap search and 32 repeats a reference and 8 a residue,
converts an 8192-point coherent sine of 4093 cycles at -1 dBFS, and takes
ENOB on dout[11:0]. The shipped controller (the d_cosim wrapper and the
routed netlist) keeps both repeat counts at their default of 1, so the model's
rows are not figures of the shipped controller. One seed takes 1.17 to 1.43
CPU minutes (CPU time document, section 15). Over the 20 seeds of each corner
the calibration adds 0.02 to 0.03 bits on average and up to 0.10 bits, and at
some seeds it loses up to 0.04 bits (run model_all), because the 1.44 um2
cap_cmim unit matches to about 0.8 % and the measured weights carry the
residues' quantisation and noise. The rounded 10-bit code leaves codes out and
doubles others (DNL 1.0 LSB) once the weights are not whole LSB, which is why
ENOB is taken on dout[11:0] (design notes, 7.4). The drift bench measures the
blocks at 1.08 V and -40 C, calibrates on them, and converts with the blocks
at 1.32 V and 105 C.

The msb bench runs every measurement of one calibration as its own ngspice
run of the same netlist and seed, three at once, with the controller's lap
search on the 1 LSB reference, and combines the counts with
madtdc.calibration. Rows msb_weight and msb_repeat run it in
benches/long/madtdc_long.toml (`make msb`), outside CI, and msb_weight stands
in signoff/pending. The lap search starts at the
setting that the corner's tdc_resolution selects and takes fewer laps only
where the smaller pair could still pass, so a calibration is 24 measurements
and one capacitance run (design notes, 5.9). The bench prints each side's
capacitance, k, b, c0, the lap count, every count, the number of runs and the
CPU minutes of its ngspice runs. On the extracted pair, seed 1 (`signoff sim`
runs msb_tt and msb_slow, one seed each, the second stopped) read
+0.013 LSB at tt (32 laps, 34.5 counts a LSB, c0 -8, 53.0 CPU minutes) and
-0.081 LSB at slow (16 laps, 24.5 counts a LSB, c0 -4.5, 78.2 CPU minutes),
with 24 measurement runs each. Fast and seed 2 have not been run on the extracted pair.
On the schematic with the wider ring stages, before the pairs were drawn
(run msb_w17, both seeds), the bench read +0.065 and +0.012 LSB at tt (32
laps), -0.111 and -0.078 at slow (16 laps) and -0.006 and +0.006 at fast (64
laps). One calibration costs more CPU time than CI has room for (CPU time
document, section 11), and no CI run with the bench on the extracted pair has
been made. The repeat of ref1_first in a second process is row msb_repeat of
benches/long/madtdc_long.toml (`make msb`), which read a count difference of
0 in all six calibrations of run msb_w17 on the schematic and has not been
run since.

The bare ring pair over 10 mismatch seeds on the schematic (`make
ring-mismatch`, outside CI, signoff sim run rm_w17) reads T2 - T1 of 35.6 ps at least, positive in every
seed, with a sample sigma of 5.71 ps at tt, 7.00 ps at slow and 5.77 ps at
fast, under the 8.0 ps of row ring_delta_sigma (a fifth of the design value)
at every corner, after every ring stage that carries the ring's edges was made
1.6 times wider (design notes, 3.31). The TDC document has every seed.

## 4 Set-up

The project needs the machine's ngspice 45, xschem, Magic, Netgen, KLayout,
Verilator, Icarus, Yosys, OpenSTA, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with pytest and NumPy, and the
sign-off command `signoff`, which judges every row. Only SIGNOFF PASS, the
last line of `signoff run`, is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending.

```
make sim         # netlists, layouts, controller library, power estimate, one conversion at tt
make test        # controller self-checking bench and the pytest cases
make layout      # GDS of delay_lines and vernier_rings in build/layout
make layout-png  # the layout pictures in doc/img
make flow        # the controller through the OpenROAD flow, and its three figures
make datasheet-plots  # the datasheet's curves in doc/img, from a sign-off's run folders
```

.ci/run builds everything from source, runs `make test`, and then
`signoff run` on each configuration in signoff/: delay_lines.toml and
vernier_rings.toml sign off the two drawn cells alone (DRC, LVS, extraction
and one row each), and madtdc.toml the converter. The calibration on
transistors (rows msb_weight and msb_repeat), the agreement of the model
with the transistors (row agreement) and the longer sweeps (`make msb`,
`make agreement`, `make vernier-sweep`, `make ring-mismatch`) use
benches/long/madtdc_long.toml, `make comparator-sweep` runs the comparator
bench at five inputs, and `make crossings` runs the block benches at the
range crossings of benches/long/crossings.toml. None of them is part of CI.
The datasheet (doc/datasheet.rst) and its curves are drawn from named runs
by `make datasheet-plots`, which installs matplotlib.

## 5 Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the project's MOS symbols with junction areas |
| spice/ | hand-written levels: cdac_side, lap_counter, tdc_comparator, vernier_tdc, madtdc_ctrl (d_cosim), madtdc_core |
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks of the sign-off rows and the long sweeps |
| madtdc/ | calibration arithmetic, conversion figures, CDAC capacitance, msb bench, the converter model and the agreement bench |
| scripts/ | controller synthesis and power estimate, the layout script of the two drawn cells and its picture generator, the datasheet plots |
| flow/ | the controller's OpenROAD flow settings, SDC and corner timing |
| tests/ | pytest cases, the controller's bench and reset test, planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, CPU times, the TDC, and the pictures and curves (doc/img) |

