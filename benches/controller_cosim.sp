controller co-simulation check: one conversion with cal_skip high

* ==============================================================================
* controller_cosim.sp             controller conversion inside ngspice
* ==============================================================================

.include ../spice/madtdc_ctrl.spice

* ------------------------------------------------------------------ supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------ drivers
* Rising clock edges come at 62.5 ns + n 125 ns and lead changes on the
* falling edges. Sampling starts at the third rising edge after reset
* (562.5 ns), so decisions 1 to 11 read 0, 1, 0, ... and the code is
* 4 (512 - 153.5) = 1434 with raw 01010101010 (682).
Vclk      clk_drive     0 PULSE(0 {vdd} 61.5n 2n 2n 60.5n 125n)
Vrst      rst_drive     0 PWL(0 0 299n 0 301n {vdd})
Vlead     lead_drive    0 PULSE(0 {vdd} 124n 2n 2n 123n 250n)
Rclk      clk_drive     clk      1k
Rrst      rst_drive     rst_n    1k
Rskip     vdd           cal_skip 1k
Rlead     lead_drive    lead     1k
Rdone     vdd           done     1k
Rmet      vss           tdc_met  1k
Rovf      vss           tdc_ovf  1k
Cclk      clk           vss      5f
Crst      rst_n         vss      5f
Clead     lead          vss      5f
Rcount7   vss tdc_count7 1k
Rcount6   vss tdc_count6 1k
Rcount5   vss tdc_count5 1k
Rcount4   vss tdc_count4 1k
Rcount3   vss tdc_count3 1k
Rcount2   vss tdc_count2 1k
Rcount1   vss tdc_count1 1k
Rcount0   vss tdc_count0 1k

* ------------------------------------------------------------------ controller
xctrl clk rst_n cal_skip lead done tdc_met tdc_ovf
+ tdc_count7 tdc_count6 tdc_count5 tdc_count4 tdc_count3 tdc_count2 tdc_count1 tdc_count0
+ smp_req top_req act_req laps1 laps0 tdc_rst
+ up_p10 up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ mid_p10 mid_p9 mid_p8 mid_p7 mid_p6 mid_p5 mid_p4 mid_p3 mid_p2 mid_p1 mid_p0
+ up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ mid_n10 mid_n9 mid_n8 mid_n7 mid_n6 mid_n5 mid_n4 mid_n3 mid_n2 mid_n1 mid_n0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ dout_valid cal_done cal_error act_hold
+ vdd vss madtdc_ctrl

* ------------------------------------------------------------------ loads
* Every output drives the core's own input buffer. The bridge drives the
* complement and each buffer inverts, so the checks read the buffered nets.
xload_smp_req    smp_req    smp_req_buf    vdd vss ctrl_buffer
xload_top_req    top_req    top_req_buf    vdd vss ctrl_buffer
xload_act_req    act_req    act_req_buf    vdd vss ctrl_buffer
xload_laps1      laps1      laps1_buf      vdd vss ctrl_buffer
xload_laps0      laps0      laps0_buf      vdd vss ctrl_buffer
xload_tdc_rst    tdc_rst    tdc_rst_buf    vdd vss ctrl_buffer
xload_up_p10     up_p10     up_p10_buf     vdd vss ctrl_buffer
xload_up_p9      up_p9      up_p9_buf      vdd vss ctrl_buffer
xload_up_p8      up_p8      up_p8_buf      vdd vss ctrl_buffer
xload_up_p7      up_p7      up_p7_buf      vdd vss ctrl_buffer
xload_up_p6      up_p6      up_p6_buf      vdd vss ctrl_buffer
xload_up_p5      up_p5      up_p5_buf      vdd vss ctrl_buffer
xload_up_p4      up_p4      up_p4_buf      vdd vss ctrl_buffer
xload_up_p3      up_p3      up_p3_buf      vdd vss ctrl_buffer
xload_up_p2      up_p2      up_p2_buf      vdd vss ctrl_buffer
xload_up_p1      up_p1      up_p1_buf      vdd vss ctrl_buffer
xload_up_p0      up_p0      up_p0_buf      vdd vss ctrl_buffer
xload_dn_p10     dn_p10     dn_p10_buf     vdd vss ctrl_buffer
xload_dn_p9      dn_p9      dn_p9_buf      vdd vss ctrl_buffer
xload_dn_p8      dn_p8      dn_p8_buf      vdd vss ctrl_buffer
xload_dn_p7      dn_p7      dn_p7_buf      vdd vss ctrl_buffer
xload_dn_p6      dn_p6      dn_p6_buf      vdd vss ctrl_buffer
xload_dn_p5      dn_p5      dn_p5_buf      vdd vss ctrl_buffer
xload_dn_p4      dn_p4      dn_p4_buf      vdd vss ctrl_buffer
xload_dn_p3      dn_p3      dn_p3_buf      vdd vss ctrl_buffer
xload_dn_p2      dn_p2      dn_p2_buf      vdd vss ctrl_buffer
xload_dn_p1      dn_p1      dn_p1_buf      vdd vss ctrl_buffer
xload_dn_p0      dn_p0      dn_p0_buf      vdd vss ctrl_buffer
xload_mid_p10    mid_p10    mid_p10_buf    vdd vss ctrl_buffer
xload_mid_p9     mid_p9     mid_p9_buf     vdd vss ctrl_buffer
xload_mid_p8     mid_p8     mid_p8_buf     vdd vss ctrl_buffer
xload_mid_p7     mid_p7     mid_p7_buf     vdd vss ctrl_buffer
xload_mid_p6     mid_p6     mid_p6_buf     vdd vss ctrl_buffer
xload_mid_p5     mid_p5     mid_p5_buf     vdd vss ctrl_buffer
xload_mid_p4     mid_p4     mid_p4_buf     vdd vss ctrl_buffer
xload_mid_p3     mid_p3     mid_p3_buf     vdd vss ctrl_buffer
xload_mid_p2     mid_p2     mid_p2_buf     vdd vss ctrl_buffer
xload_mid_p1     mid_p1     mid_p1_buf     vdd vss ctrl_buffer
xload_mid_p0     mid_p0     mid_p0_buf     vdd vss ctrl_buffer
xload_up_n10     up_n10     up_n10_buf     vdd vss ctrl_buffer
xload_up_n9      up_n9      up_n9_buf      vdd vss ctrl_buffer
xload_up_n8      up_n8      up_n8_buf      vdd vss ctrl_buffer
xload_up_n7      up_n7      up_n7_buf      vdd vss ctrl_buffer
xload_up_n6      up_n6      up_n6_buf      vdd vss ctrl_buffer
xload_up_n5      up_n5      up_n5_buf      vdd vss ctrl_buffer
xload_up_n4      up_n4      up_n4_buf      vdd vss ctrl_buffer
xload_up_n3      up_n3      up_n3_buf      vdd vss ctrl_buffer
xload_up_n2      up_n2      up_n2_buf      vdd vss ctrl_buffer
xload_up_n1      up_n1      up_n1_buf      vdd vss ctrl_buffer
xload_up_n0      up_n0      up_n0_buf      vdd vss ctrl_buffer
xload_dn_n10     dn_n10     dn_n10_buf     vdd vss ctrl_buffer
xload_dn_n9      dn_n9      dn_n9_buf      vdd vss ctrl_buffer
xload_dn_n8      dn_n8      dn_n8_buf      vdd vss ctrl_buffer
xload_dn_n7      dn_n7      dn_n7_buf      vdd vss ctrl_buffer
xload_dn_n6      dn_n6      dn_n6_buf      vdd vss ctrl_buffer
xload_dn_n5      dn_n5      dn_n5_buf      vdd vss ctrl_buffer
xload_dn_n4      dn_n4      dn_n4_buf      vdd vss ctrl_buffer
xload_dn_n3      dn_n3      dn_n3_buf      vdd vss ctrl_buffer
xload_dn_n2      dn_n2      dn_n2_buf      vdd vss ctrl_buffer
xload_dn_n1      dn_n1      dn_n1_buf      vdd vss ctrl_buffer
xload_dn_n0      dn_n0      dn_n0_buf      vdd vss ctrl_buffer
xload_mid_n10    mid_n10    mid_n10_buf    vdd vss ctrl_buffer
xload_mid_n9     mid_n9     mid_n9_buf     vdd vss ctrl_buffer
xload_mid_n8     mid_n8     mid_n8_buf     vdd vss ctrl_buffer
xload_mid_n7     mid_n7     mid_n7_buf     vdd vss ctrl_buffer
xload_mid_n6     mid_n6     mid_n6_buf     vdd vss ctrl_buffer
xload_mid_n5     mid_n5     mid_n5_buf     vdd vss ctrl_buffer
xload_mid_n4     mid_n4     mid_n4_buf     vdd vss ctrl_buffer
xload_mid_n3     mid_n3     mid_n3_buf     vdd vss ctrl_buffer
xload_mid_n2     mid_n2     mid_n2_buf     vdd vss ctrl_buffer
xload_mid_n1     mid_n1     mid_n1_buf     vdd vss ctrl_buffer
xload_mid_n0     mid_n0     mid_n0_buf     vdd vss ctrl_buffer
xload_dout11     dout11     dout11_buf     vdd vss ctrl_buffer
xload_dout10     dout10     dout10_buf     vdd vss ctrl_buffer
xload_dout9      dout9      dout9_buf      vdd vss ctrl_buffer
xload_dout8      dout8      dout8_buf      vdd vss ctrl_buffer
xload_dout7      dout7      dout7_buf      vdd vss ctrl_buffer
xload_dout6      dout6      dout6_buf      vdd vss ctrl_buffer
xload_dout5      dout5      dout5_buf      vdd vss ctrl_buffer
xload_dout4      dout4      dout4_buf      vdd vss ctrl_buffer
xload_dout3      dout3      dout3_buf      vdd vss ctrl_buffer
xload_dout2      dout2      dout2_buf      vdd vss ctrl_buffer
xload_dout1      dout1      dout1_buf      vdd vss ctrl_buffer
xload_dout0      dout0      dout0_buf      vdd vss ctrl_buffer
xload_raw10      raw10      raw10_buf      vdd vss ctrl_buffer
xload_raw9       raw9       raw9_buf       vdd vss ctrl_buffer
xload_raw8       raw8       raw8_buf       vdd vss ctrl_buffer
xload_raw7       raw7       raw7_buf       vdd vss ctrl_buffer
xload_raw6       raw6       raw6_buf       vdd vss ctrl_buffer
xload_raw5       raw5       raw5_buf       vdd vss ctrl_buffer
xload_raw4       raw4       raw4_buf       vdd vss ctrl_buffer
xload_raw3       raw3       raw3_buf       vdd vss ctrl_buffer
xload_raw2       raw2       raw2_buf       vdd vss ctrl_buffer
xload_raw1       raw1       raw1_buf       vdd vss ctrl_buffer
xload_raw0       raw0       raw0_buf       vdd vss ctrl_buffer
xload_dout_valid dout_valid dout_valid_buf vdd vss ctrl_buffer
xload_cal_done   cal_done   cal_done_buf   vdd vss ctrl_buffer
xload_cal_error  cal_error  cal_error_buf  vdd vss ctrl_buffer
xload_act_hold   act_hold   act_hold_buf   vdd vss ctrl_buffer

.control
set num_threads=1
tran 0.5n 2.7u

* ------------------------------------------------------------------ decisions
* smp_req falls at the end of sampling and dout_valid rises with the code
meas tran sample_end when v(smp_req_buf)=0.6 fall=1
meas tran code_ready when v(dout_valid_buf)=0.6 rise=1
if (code_ready le sample_end)
  echo controller_cosim: no conversion was completed
  quit 1
end
let decide_clocks = floor((code_ready - sample_end) / 125n + 0.5)

* ------------------------------------------------------------------ code
* Read each bit at the end of the run against half the supply
let last = length(time) - 1
let half = v(vdd)[last] / 2
let dout_code = 0
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  let dout_code = dout_code * 2 + (v(dout{$bit}_buf)[last] gt half)
end
let raw_code = 0
foreach bit 10 9 8 7 6 5 4 3 2 1 0
  let raw_code = raw_code * 2 + (v(raw{$bit}_buf)[last] gt half)
end
if (v(cal_done_buf)[last] lt half)
  echo controller_cosim: cal_done stayed low
  quit 1
end
let hold_peak = maximum(v(act_hold_buf))
if (hold_peak gt half)
  echo controller_cosim: act_hold rose in conversion
  quit 1
end

echo dout_code = $&dout_code
echo raw_code = $&raw_code
echo decide_clocks = $&decide_clocks
.endc
.end
