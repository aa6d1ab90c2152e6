* ==============================================================================
* madtdc_ctrl.spice                controller as a d_cosim instance
* ==============================================================================

* make cosim writes the absolute path of the library into this file, so the
* path holds under signoff and in a plain ngspice run alike.
.include ../build/cosim/madtdc_cosim.inc

.subckt madtdc_ctrl
+ clk rst_n cal_skip lead done tdc_met tdc_ovf tdc_count7
+ tdc_count6 tdc_count5 tdc_count4 tdc_count3 tdc_count2 tdc_count1 tdc_count0
+ smp_req top_req act_req laps1 laps0 tdc_rst up_p10 up_p9
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1
+ up_p0 dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4
+ dn_p3 dn_p2 dn_p1 dn_p0 mid_p10 mid_p9 mid_p8 mid_p7
+ mid_p6 mid_p5 mid_p4 mid_p3 mid_p2 mid_p1 mid_p0 up_n10
+ up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2
+ up_n1 up_n0 dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5
+ dn_n4 dn_n3 dn_n2 dn_n1 dn_n0 mid_n10 mid_n9 mid_n8
+ mid_n7 mid_n6 mid_n5 mid_n4 mid_n3 mid_n2 mid_n1 mid_n0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0 raw10 raw9 raw8 raw7
+ raw6 raw5 raw4 raw3 raw2 raw1 raw0 dout_valid
+ cal_done cal_error act_hold
+ vdd vss

* ------------------------------------------------------------------ inputs
ain
+ [
+ tdc_count7 tdc_count6 tdc_count5 tdc_count4 tdc_count3 tdc_count2 tdc_count1 tdc_count0
+ tdc_ovf tdc_met done lead cal_skip rst_n clk
+ ]
+ [
+ d_tdc_count7 d_tdc_count6 d_tdc_count5 d_tdc_count4 d_tdc_count3 d_tdc_count2 d_tdc_count1 d_tdc_count0
+ d_tdc_ovf d_tdc_met d_done d_lead d_cal_skip d_rst_n d_clk
+ ]
+ madtdc_ctrl_in

* ------------------------------------------------------------------ controller
* d_cosim takes each vector most significant bit first: din[14] is tdc_count7
* and din[0] is clk, and the output words hold the outputs in port order.
acontroller
+ [
+ d_tdc_count7 d_tdc_count6 d_tdc_count5 d_tdc_count4 d_tdc_count3 d_tdc_count2 d_tdc_count1 d_tdc_count0
+ d_tdc_ovf d_tdc_met d_done d_lead d_cal_skip d_rst_n d_clk
+ ]
+ [
+ q_smp_req q_top_req q_act_req q_laps1 q_laps0 q_tdc_rst q_up_p10 q_up_p9
+ q_up_p8 q_up_p7 q_up_p6 q_up_p5 q_up_p4 q_up_p3 q_up_p2 q_up_p1
+ q_up_p0 q_dn_p10 q_dn_p9 q_dn_p8 q_dn_p7 q_dn_p6 q_dn_p5 q_dn_p4
+ q_dn_p3 q_dn_p2 q_dn_p1 q_dn_p0 q_mid_p10 q_mid_p9 q_mid_p8 q_mid_p7
+ q_mid_p6 q_mid_p5 q_mid_p4 q_mid_p3 q_mid_p2 q_mid_p1 q_mid_p0 q_up_n10
+ q_up_n9 q_up_n8 q_up_n7 q_up_n6 q_up_n5 q_up_n4 q_up_n3 q_up_n2
+ q_up_n1 q_up_n0 q_dn_n10 q_dn_n9 q_dn_n8 q_dn_n7 q_dn_n6 q_dn_n5
+ q_dn_n4 q_dn_n3 q_dn_n2 q_dn_n1 q_dn_n0 q_mid_n10 q_mid_n9 q_mid_n8
+ q_mid_n7 q_mid_n6 q_mid_n5 q_mid_n4 q_mid_n3 q_mid_n2 q_mid_n1 q_mid_n0
+ q_dout11 q_dout10 q_dout9 q_dout8 q_dout7 q_dout6 q_dout5 q_dout4
+ q_dout3 q_dout2 q_dout1 q_dout0 q_raw10 q_raw9 q_raw8 q_raw7
+ q_raw6 q_raw5 q_raw4 q_raw3 q_raw2 q_raw1 q_raw0 q_dout_valid
+ q_cal_done q_cal_error q_act_hold
+ ]
+ madtdc_ctrl_logic

* ------------------------------------------------------------------ inversion
* Every ctrl_buffer is one inverting stage, so the controller's outputs are
* inverted here in the logic domain. A dac_bridge given out_low above out_high
* skips its ramp and steps in one time point, which the time step control
* cannot follow.
ainv_smp_req    q_smp_req    d_smp_req    madtdc_ctrl_invert
ainv_top_req    q_top_req    d_top_req    madtdc_ctrl_invert
ainv_act_req    q_act_req    d_act_req    madtdc_ctrl_invert
ainv_laps1      q_laps1      d_laps1      madtdc_ctrl_invert
ainv_laps0      q_laps0      d_laps0      madtdc_ctrl_invert
ainv_tdc_rst    q_tdc_rst    d_tdc_rst    madtdc_ctrl_invert
ainv_up_p10     q_up_p10     d_up_p10     madtdc_ctrl_invert
ainv_up_p9      q_up_p9      d_up_p9      madtdc_ctrl_invert
ainv_up_p8      q_up_p8      d_up_p8      madtdc_ctrl_invert
ainv_up_p7      q_up_p7      d_up_p7      madtdc_ctrl_invert
ainv_up_p6      q_up_p6      d_up_p6      madtdc_ctrl_invert
ainv_up_p5      q_up_p5      d_up_p5      madtdc_ctrl_invert
ainv_up_p4      q_up_p4      d_up_p4      madtdc_ctrl_invert
ainv_up_p3      q_up_p3      d_up_p3      madtdc_ctrl_invert
ainv_up_p2      q_up_p2      d_up_p2      madtdc_ctrl_invert
ainv_up_p1      q_up_p1      d_up_p1      madtdc_ctrl_invert
ainv_up_p0      q_up_p0      d_up_p0      madtdc_ctrl_invert
ainv_dn_p10     q_dn_p10     d_dn_p10     madtdc_ctrl_invert
ainv_dn_p9      q_dn_p9      d_dn_p9      madtdc_ctrl_invert
ainv_dn_p8      q_dn_p8      d_dn_p8      madtdc_ctrl_invert
ainv_dn_p7      q_dn_p7      d_dn_p7      madtdc_ctrl_invert
ainv_dn_p6      q_dn_p6      d_dn_p6      madtdc_ctrl_invert
ainv_dn_p5      q_dn_p5      d_dn_p5      madtdc_ctrl_invert
ainv_dn_p4      q_dn_p4      d_dn_p4      madtdc_ctrl_invert
ainv_dn_p3      q_dn_p3      d_dn_p3      madtdc_ctrl_invert
ainv_dn_p2      q_dn_p2      d_dn_p2      madtdc_ctrl_invert
ainv_dn_p1      q_dn_p1      d_dn_p1      madtdc_ctrl_invert
ainv_dn_p0      q_dn_p0      d_dn_p0      madtdc_ctrl_invert
ainv_mid_p10    q_mid_p10    d_mid_p10    madtdc_ctrl_invert
ainv_mid_p9     q_mid_p9     d_mid_p9     madtdc_ctrl_invert
ainv_mid_p8     q_mid_p8     d_mid_p8     madtdc_ctrl_invert
ainv_mid_p7     q_mid_p7     d_mid_p7     madtdc_ctrl_invert
ainv_mid_p6     q_mid_p6     d_mid_p6     madtdc_ctrl_invert
ainv_mid_p5     q_mid_p5     d_mid_p5     madtdc_ctrl_invert
ainv_mid_p4     q_mid_p4     d_mid_p4     madtdc_ctrl_invert
ainv_mid_p3     q_mid_p3     d_mid_p3     madtdc_ctrl_invert
ainv_mid_p2     q_mid_p2     d_mid_p2     madtdc_ctrl_invert
ainv_mid_p1     q_mid_p1     d_mid_p1     madtdc_ctrl_invert
ainv_mid_p0     q_mid_p0     d_mid_p0     madtdc_ctrl_invert
ainv_up_n10     q_up_n10     d_up_n10     madtdc_ctrl_invert
ainv_up_n9      q_up_n9      d_up_n9      madtdc_ctrl_invert
ainv_up_n8      q_up_n8      d_up_n8      madtdc_ctrl_invert
ainv_up_n7      q_up_n7      d_up_n7      madtdc_ctrl_invert
ainv_up_n6      q_up_n6      d_up_n6      madtdc_ctrl_invert
ainv_up_n5      q_up_n5      d_up_n5      madtdc_ctrl_invert
ainv_up_n4      q_up_n4      d_up_n4      madtdc_ctrl_invert
ainv_up_n3      q_up_n3      d_up_n3      madtdc_ctrl_invert
ainv_up_n2      q_up_n2      d_up_n2      madtdc_ctrl_invert
ainv_up_n1      q_up_n1      d_up_n1      madtdc_ctrl_invert
ainv_up_n0      q_up_n0      d_up_n0      madtdc_ctrl_invert
ainv_dn_n10     q_dn_n10     d_dn_n10     madtdc_ctrl_invert
ainv_dn_n9      q_dn_n9      d_dn_n9      madtdc_ctrl_invert
ainv_dn_n8      q_dn_n8      d_dn_n8      madtdc_ctrl_invert
ainv_dn_n7      q_dn_n7      d_dn_n7      madtdc_ctrl_invert
ainv_dn_n6      q_dn_n6      d_dn_n6      madtdc_ctrl_invert
ainv_dn_n5      q_dn_n5      d_dn_n5      madtdc_ctrl_invert
ainv_dn_n4      q_dn_n4      d_dn_n4      madtdc_ctrl_invert
ainv_dn_n3      q_dn_n3      d_dn_n3      madtdc_ctrl_invert
ainv_dn_n2      q_dn_n2      d_dn_n2      madtdc_ctrl_invert
ainv_dn_n1      q_dn_n1      d_dn_n1      madtdc_ctrl_invert
ainv_dn_n0      q_dn_n0      d_dn_n0      madtdc_ctrl_invert
ainv_mid_n10    q_mid_n10    d_mid_n10    madtdc_ctrl_invert
ainv_mid_n9     q_mid_n9     d_mid_n9     madtdc_ctrl_invert
ainv_mid_n8     q_mid_n8     d_mid_n8     madtdc_ctrl_invert
ainv_mid_n7     q_mid_n7     d_mid_n7     madtdc_ctrl_invert
ainv_mid_n6     q_mid_n6     d_mid_n6     madtdc_ctrl_invert
ainv_mid_n5     q_mid_n5     d_mid_n5     madtdc_ctrl_invert
ainv_mid_n4     q_mid_n4     d_mid_n4     madtdc_ctrl_invert
ainv_mid_n3     q_mid_n3     d_mid_n3     madtdc_ctrl_invert
ainv_mid_n2     q_mid_n2     d_mid_n2     madtdc_ctrl_invert
ainv_mid_n1     q_mid_n1     d_mid_n1     madtdc_ctrl_invert
ainv_mid_n0     q_mid_n0     d_mid_n0     madtdc_ctrl_invert
ainv_dout11     q_dout11     d_dout11     madtdc_ctrl_invert
ainv_dout10     q_dout10     d_dout10     madtdc_ctrl_invert
ainv_dout9      q_dout9      d_dout9      madtdc_ctrl_invert
ainv_dout8      q_dout8      d_dout8      madtdc_ctrl_invert
ainv_dout7      q_dout7      d_dout7      madtdc_ctrl_invert
ainv_dout6      q_dout6      d_dout6      madtdc_ctrl_invert
ainv_dout5      q_dout5      d_dout5      madtdc_ctrl_invert
ainv_dout4      q_dout4      d_dout4      madtdc_ctrl_invert
ainv_dout3      q_dout3      d_dout3      madtdc_ctrl_invert
ainv_dout2      q_dout2      d_dout2      madtdc_ctrl_invert
ainv_dout1      q_dout1      d_dout1      madtdc_ctrl_invert
ainv_dout0      q_dout0      d_dout0      madtdc_ctrl_invert
ainv_raw10      q_raw10      d_raw10      madtdc_ctrl_invert
ainv_raw9       q_raw9       d_raw9       madtdc_ctrl_invert
ainv_raw8       q_raw8       d_raw8       madtdc_ctrl_invert
ainv_raw7       q_raw7       d_raw7       madtdc_ctrl_invert
ainv_raw6       q_raw6       d_raw6       madtdc_ctrl_invert
ainv_raw5       q_raw5       d_raw5       madtdc_ctrl_invert
ainv_raw4       q_raw4       d_raw4       madtdc_ctrl_invert
ainv_raw3       q_raw3       d_raw3       madtdc_ctrl_invert
ainv_raw2       q_raw2       d_raw2       madtdc_ctrl_invert
ainv_raw1       q_raw1       d_raw1       madtdc_ctrl_invert
ainv_raw0       q_raw0       d_raw0       madtdc_ctrl_invert
ainv_dout_valid q_dout_valid d_dout_valid madtdc_ctrl_invert
ainv_cal_done   q_cal_done   d_cal_done   madtdc_ctrl_invert
ainv_cal_error  q_cal_error  d_cal_error  madtdc_ctrl_invert
ainv_act_hold   q_act_hold   d_act_hold   madtdc_ctrl_invert

* ------------------------------------------------------------------ outputs
aout
+ [
+ d_smp_req d_top_req d_act_req d_laps1 d_laps0 d_tdc_rst d_up_p10 d_up_p9
+ d_up_p8 d_up_p7 d_up_p6 d_up_p5 d_up_p4 d_up_p3 d_up_p2 d_up_p1
+ d_up_p0 d_dn_p10 d_dn_p9 d_dn_p8 d_dn_p7 d_dn_p6 d_dn_p5 d_dn_p4
+ d_dn_p3 d_dn_p2 d_dn_p1 d_dn_p0 d_mid_p10 d_mid_p9 d_mid_p8 d_mid_p7
+ d_mid_p6 d_mid_p5 d_mid_p4 d_mid_p3 d_mid_p2 d_mid_p1 d_mid_p0 d_up_n10
+ d_up_n9 d_up_n8 d_up_n7 d_up_n6 d_up_n5 d_up_n4 d_up_n3 d_up_n2
+ d_up_n1 d_up_n0 d_dn_n10 d_dn_n9 d_dn_n8 d_dn_n7 d_dn_n6 d_dn_n5
+ d_dn_n4 d_dn_n3 d_dn_n2 d_dn_n1 d_dn_n0 d_mid_n10 d_mid_n9 d_mid_n8
+ d_mid_n7 d_mid_n6 d_mid_n5 d_mid_n4 d_mid_n3 d_mid_n2 d_mid_n1 d_mid_n0
+ d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4
+ d_dout3 d_dout2 d_dout1 d_dout0 d_raw10 d_raw9 d_raw8 d_raw7
+ d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0 d_dout_valid
+ d_cal_done d_cal_error d_act_hold
+ ]
+ [
+ smp_req top_req act_req laps1 laps0 tdc_rst up_p10 up_p9
+ up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1
+ up_p0 dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4
+ dn_p3 dn_p2 dn_p1 dn_p0 mid_p10 mid_p9 mid_p8 mid_p7
+ mid_p6 mid_p5 mid_p4 mid_p3 mid_p2 mid_p1 mid_p0 up_n10
+ up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2
+ up_n1 up_n0 dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5
+ dn_n4 dn_n3 dn_n2 dn_n1 dn_n0 mid_n10 mid_n9 mid_n8
+ mid_n7 mid_n6 mid_n5 mid_n4 mid_n3 mid_n2 mid_n1 mid_n0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4
+ dout3 dout2 dout1 dout0 raw10 raw9 raw8 raw7
+ raw6 raw5 raw4 raw3 raw2 raw1 raw0 dout_valid
+ cal_done cal_error act_hold
+ ]
+ madtdc_ctrl_out

.model madtdc_ctrl_in     adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+                         rise_delay=50p fall_delay=50p
.model madtdc_ctrl_logic  d_cosim simulation=madtdc_cosim_library
+                         delay=300p
.model madtdc_ctrl_invert d_inverter rise_delay=1p fall_delay=1p input_load=1f
* An unknown output sits at half the supply.
.model madtdc_ctrl_out    dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                         input_load=1f t_rise=200p t_fall=200p

.ends madtdc_ctrl
