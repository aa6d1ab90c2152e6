* ==============================================================================
* madtdc_core.spice                    analog top level of the converter
* ==============================================================================

.subckt madtdc_core vdd vss vref vcm vcmt vinp vinn clk rst_n cal_skip
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ dout_valid cal_done cal_error

* ------------------------------------------------------------------ controller
xctrl clk rst_n cal_skip lead done tdc_met tdc_ovf
+ tdc_count7 tdc_count6 tdc_count5 tdc_count4 tdc_count3 tdc_count2 tdc_count1 tdc_count0
+ c_smp_req c_top_req c_act_req c_laps1 c_laps0 c_tdc_rst
+ c_up_p10 c_up_p9 c_up_p8 c_up_p7 c_up_p6 c_up_p5 c_up_p4 c_up_p3 c_up_p2 c_up_p1 c_up_p0
+ c_dn_p10 c_dn_p9 c_dn_p8 c_dn_p7 c_dn_p6 c_dn_p5 c_dn_p4 c_dn_p3 c_dn_p2 c_dn_p1 c_dn_p0
+ c_mid_p10 c_mid_p9 c_mid_p8 c_mid_p7 c_mid_p6 c_mid_p5 c_mid_p4 c_mid_p3 c_mid_p2 c_mid_p1 c_mid_p0
+ c_up_n10 c_up_n9 c_up_n8 c_up_n7 c_up_n6 c_up_n5 c_up_n4 c_up_n3 c_up_n2 c_up_n1 c_up_n0
+ c_dn_n10 c_dn_n9 c_dn_n8 c_dn_n7 c_dn_n6 c_dn_n5 c_dn_n4 c_dn_n3 c_dn_n2 c_dn_n1 c_dn_n0
+ c_mid_n10 c_mid_n9 c_mid_n8 c_mid_n7 c_mid_n6 c_mid_n5 c_mid_n4 c_mid_n3 c_mid_n2 c_mid_n1 c_mid_n0
+ c_dout11 c_dout10 c_dout9 c_dout8 c_dout7 c_dout6 c_dout5 c_dout4 c_dout3 c_dout2 c_dout1 c_dout0
+ c_raw10 c_raw9 c_raw8 c_raw7 c_raw6 c_raw5 c_raw4 c_raw3 c_raw2 c_raw1 c_raw0
+ c_dout_valid c_cal_done c_cal_error c_act_hold vdd vss madtdc_ctrl

* ------------------------------------------------------------------ control buffers
* Every controller output enters the core through its own transistor buffer,
* so the analog blocks never see a bridge's ideal edge.
xbuf_smp_req    c_smp_req    smp_req    vdd vss ctrl_buffer
xbuf_top_req    c_top_req    top_req    vdd vss ctrl_buffer
xbuf_act_req    c_act_req    act_req    vdd vss ctrl_buffer
xbuf_laps1      c_laps1      laps1      vdd vss ctrl_buffer
xbuf_laps0      c_laps0      laps0      vdd vss ctrl_buffer
xbuf_tdc_rst    c_tdc_rst    tdc_rst    vdd vss ctrl_buffer
xbuf_up_p10     c_up_p10     up_p10     vdd vss ctrl_buffer
xbuf_up_p9      c_up_p9      up_p9      vdd vss ctrl_buffer
xbuf_up_p8      c_up_p8      up_p8      vdd vss ctrl_buffer
xbuf_up_p7      c_up_p7      up_p7      vdd vss ctrl_buffer
xbuf_up_p6      c_up_p6      up_p6      vdd vss ctrl_buffer
xbuf_up_p5      c_up_p5      up_p5      vdd vss ctrl_buffer
xbuf_up_p4      c_up_p4      up_p4      vdd vss ctrl_buffer
xbuf_up_p3      c_up_p3      up_p3      vdd vss ctrl_buffer
xbuf_up_p2      c_up_p2      up_p2      vdd vss ctrl_buffer
xbuf_up_p1      c_up_p1      up_p1      vdd vss ctrl_buffer
xbuf_up_p0      c_up_p0      up_p0      vdd vss ctrl_buffer
xbuf_dn_p10     c_dn_p10     dn_p10     vdd vss ctrl_buffer
xbuf_dn_p9      c_dn_p9      dn_p9      vdd vss ctrl_buffer
xbuf_dn_p8      c_dn_p8      dn_p8      vdd vss ctrl_buffer
xbuf_dn_p7      c_dn_p7      dn_p7      vdd vss ctrl_buffer
xbuf_dn_p6      c_dn_p6      dn_p6      vdd vss ctrl_buffer
xbuf_dn_p5      c_dn_p5      dn_p5      vdd vss ctrl_buffer
xbuf_dn_p4      c_dn_p4      dn_p4      vdd vss ctrl_buffer
xbuf_dn_p3      c_dn_p3      dn_p3      vdd vss ctrl_buffer
xbuf_dn_p2      c_dn_p2      dn_p2      vdd vss ctrl_buffer
xbuf_dn_p1      c_dn_p1      dn_p1      vdd vss ctrl_buffer
xbuf_dn_p0      c_dn_p0      dn_p0      vdd vss ctrl_buffer
xbuf_mid_p10    c_mid_p10    mid_p10    vdd vss ctrl_buffer
xbuf_mid_p9     c_mid_p9     mid_p9     vdd vss ctrl_buffer
xbuf_mid_p8     c_mid_p8     mid_p8     vdd vss ctrl_buffer
xbuf_mid_p7     c_mid_p7     mid_p7     vdd vss ctrl_buffer
xbuf_mid_p6     c_mid_p6     mid_p6     vdd vss ctrl_buffer
xbuf_mid_p5     c_mid_p5     mid_p5     vdd vss ctrl_buffer
xbuf_mid_p4     c_mid_p4     mid_p4     vdd vss ctrl_buffer
xbuf_mid_p3     c_mid_p3     mid_p3     vdd vss ctrl_buffer
xbuf_mid_p2     c_mid_p2     mid_p2     vdd vss ctrl_buffer
xbuf_mid_p1     c_mid_p1     mid_p1     vdd vss ctrl_buffer
xbuf_mid_p0     c_mid_p0     mid_p0     vdd vss ctrl_buffer
xbuf_up_n10     c_up_n10     up_n10     vdd vss ctrl_buffer
xbuf_up_n9      c_up_n9      up_n9      vdd vss ctrl_buffer
xbuf_up_n8      c_up_n8      up_n8      vdd vss ctrl_buffer
xbuf_up_n7      c_up_n7      up_n7      vdd vss ctrl_buffer
xbuf_up_n6      c_up_n6      up_n6      vdd vss ctrl_buffer
xbuf_up_n5      c_up_n5      up_n5      vdd vss ctrl_buffer
xbuf_up_n4      c_up_n4      up_n4      vdd vss ctrl_buffer
xbuf_up_n3      c_up_n3      up_n3      vdd vss ctrl_buffer
xbuf_up_n2      c_up_n2      up_n2      vdd vss ctrl_buffer
xbuf_up_n1      c_up_n1      up_n1      vdd vss ctrl_buffer
xbuf_up_n0      c_up_n0      up_n0      vdd vss ctrl_buffer
xbuf_dn_n10     c_dn_n10     dn_n10     vdd vss ctrl_buffer
xbuf_dn_n9      c_dn_n9      dn_n9      vdd vss ctrl_buffer
xbuf_dn_n8      c_dn_n8      dn_n8      vdd vss ctrl_buffer
xbuf_dn_n7      c_dn_n7      dn_n7      vdd vss ctrl_buffer
xbuf_dn_n6      c_dn_n6      dn_n6      vdd vss ctrl_buffer
xbuf_dn_n5      c_dn_n5      dn_n5      vdd vss ctrl_buffer
xbuf_dn_n4      c_dn_n4      dn_n4      vdd vss ctrl_buffer
xbuf_dn_n3      c_dn_n3      dn_n3      vdd vss ctrl_buffer
xbuf_dn_n2      c_dn_n2      dn_n2      vdd vss ctrl_buffer
xbuf_dn_n1      c_dn_n1      dn_n1      vdd vss ctrl_buffer
xbuf_dn_n0      c_dn_n0      dn_n0      vdd vss ctrl_buffer
xbuf_mid_n10    c_mid_n10    mid_n10    vdd vss ctrl_buffer
xbuf_mid_n9     c_mid_n9     mid_n9     vdd vss ctrl_buffer
xbuf_mid_n8     c_mid_n8     mid_n8     vdd vss ctrl_buffer
xbuf_mid_n7     c_mid_n7     mid_n7     vdd vss ctrl_buffer
xbuf_mid_n6     c_mid_n6     mid_n6     vdd vss ctrl_buffer
xbuf_mid_n5     c_mid_n5     mid_n5     vdd vss ctrl_buffer
xbuf_mid_n4     c_mid_n4     mid_n4     vdd vss ctrl_buffer
xbuf_mid_n3     c_mid_n3     mid_n3     vdd vss ctrl_buffer
xbuf_mid_n2     c_mid_n2     mid_n2     vdd vss ctrl_buffer
xbuf_mid_n1     c_mid_n1     mid_n1     vdd vss ctrl_buffer
xbuf_mid_n0     c_mid_n0     mid_n0     vdd vss ctrl_buffer
xbuf_dout11     c_dout11     dout11     vdd vss ctrl_buffer
xbuf_dout10     c_dout10     dout10     vdd vss ctrl_buffer
xbuf_dout9      c_dout9      dout9      vdd vss ctrl_buffer
xbuf_dout8      c_dout8      dout8      vdd vss ctrl_buffer
xbuf_dout7      c_dout7      dout7      vdd vss ctrl_buffer
xbuf_dout6      c_dout6      dout6      vdd vss ctrl_buffer
xbuf_dout5      c_dout5      dout5      vdd vss ctrl_buffer
xbuf_dout4      c_dout4      dout4      vdd vss ctrl_buffer
xbuf_dout3      c_dout3      dout3      vdd vss ctrl_buffer
xbuf_dout2      c_dout2      dout2      vdd vss ctrl_buffer
xbuf_dout1      c_dout1      dout1      vdd vss ctrl_buffer
xbuf_dout0      c_dout0      dout0      vdd vss ctrl_buffer
xbuf_raw10      c_raw10      raw10      vdd vss ctrl_buffer
xbuf_raw9       c_raw9       raw9       vdd vss ctrl_buffer
xbuf_raw8       c_raw8       raw8       vdd vss ctrl_buffer
xbuf_raw7       c_raw7       raw7       vdd vss ctrl_buffer
xbuf_raw6       c_raw6       raw6       vdd vss ctrl_buffer
xbuf_raw5       c_raw5       raw5       vdd vss ctrl_buffer
xbuf_raw4       c_raw4       raw4       vdd vss ctrl_buffer
xbuf_raw3       c_raw3       raw3       vdd vss ctrl_buffer
xbuf_raw2       c_raw2       raw2       vdd vss ctrl_buffer
xbuf_raw1       c_raw1       raw1       vdd vss ctrl_buffer
xbuf_raw0       c_raw0       raw0       vdd vss ctrl_buffer
xbuf_dout_valid c_dout_valid dout_valid vdd vss ctrl_buffer
xbuf_cal_done   c_cal_done   cal_done   vdd vss ctrl_buffer
xbuf_cal_error  c_cal_error  cal_error  vdd vss ctrl_buffer
xbuf_act_hold   c_act_hold   act_hold   vdd vss ctrl_buffer

* ------------------------------------------------------------------ phases
xphase clk smp_req top_req act_req act_hold smp smpt act vdd vss phase_gen

* ------------------------------------------------------------------ sampling and CDAC
xside_p topp vinp vref vcm vdd vss smp
+ up_p10 up_p9 up_p8 up_p7 up_p6 up_p5 up_p4 up_p3 up_p2 up_p1 up_p0
+ dn_p10 dn_p9 dn_p8 dn_p7 dn_p6 dn_p5 dn_p4 dn_p3 dn_p2 dn_p1 dn_p0
+ mid_p10 mid_p9 mid_p8 mid_p7 mid_p6 mid_p5 mid_p4 mid_p3 mid_p2 mid_p1 mid_p0
+ cdac_side
xside_n topn vinn vref vcm vdd vss smp
+ up_n10 up_n9 up_n8 up_n7 up_n6 up_n5 up_n4 up_n3 up_n2 up_n1 up_n0
+ dn_n10 dn_n9 dn_n8 dn_n7 dn_n6 dn_n5 dn_n4 dn_n3 dn_n2 dn_n1 dn_n0
+ mid_n10 mid_n9 mid_n8 mid_n7 mid_n6 mid_n5 mid_n4 mid_n3 mid_n2 mid_n1 mid_n0
+ cdac_side
xtop topp topn vcmt smpt vdd vss top_switch

* ------------------------------------------------------------------ comparator and TDC
xcomp topp topn act laps1 laps0 lead done out_fast out_slow vdd vss tdc_comparator
xtdc out_fast out_slow tdc_rst tdc_count7 tdc_count6 tdc_count5 tdc_count4
+ tdc_count3 tdc_count2 tdc_count1 tdc_count0 tdc_met tdc_ovf vdd vss vernier_tdc

* ------------------------------------------------------------------ reference decoupling
* About 3.6 pF on each of vref and vcm supplies the charge of a C10 step
* locally, ahead of the package and source impedance of the pins.
xdec_ref vref vss cap_cmim w=10e-6 l=10e-6 m=24
xdec_cm  vcm  vss cap_cmim w=10e-6 l=10e-6 m=24

.ends madtdc_core
