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
                                           │ 2 starved_line,   │           │ 2 rings,    │
                                           │ 2 lap_counter,    │           │ lap count,  │
                                           │ arbiter           │           │ catch, ovf  │
                                           └──▲───────┬────────┘           └──────┬──────┘
                                          act │       │ lead, done     count, met, ovf
 clk, rst_n, cal_skip ─► phase_gen ─► madtdc_ctrl (d_cosim) ◄─────────────────────┘
                                          │
                                          └─► ctrl_buffer on every output ─► dout[11:0], raw[10:0], status
```

RESULTS_PLACEHOLDER
