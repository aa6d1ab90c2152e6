// =============================================================================
// madtdc_cosim.sv                  controller wrapper for ngspice d_cosim
// =============================================================================

// The d_cosim shim handles ports of at most 32 bits and takes them in the
// order that Verilator declares them, so the outputs leave as four words of
// one 99-bit vector, most significant first. Bit 0 of the input is clk.
//
//   din[14:0]   = {tdc_count[7:0], tdc_ovf, tdc_met, done, lead, cal_skip, rst_n, clk}
//   {word3, word2, word1, word0} =
//                 {smp_req, top_req, act_req, laps[1:0], tdc_rst,
//                  up_p[10:0], dn_p[10:0], mid_p[10:0],
//                  up_n[10:0], dn_n[10:0], mid_n[10:0],
//                  dout[11:0], raw[10:0], dout_valid, cal_done, cal_error,
//                  act_hold}

`timescale 1ns / 1ps

module madtdc_cosim (
    input  logic [14:0] din,
    output logic [2:0]  word3,
    output logic [31:0] word2,
    output logic [31:0] word1,
    output logic [31:0] word0
);

    logic        smp_req, top_req, act_req, tdc_rst;
    logic [1:0]  laps;
    logic [10:0] up_p, dn_p, mid_p, up_n, dn_n, mid_n, raw;
    logic [11:0] dout;
    logic        dout_valid, cal_done, cal_error, act_hold;

    madtdc_ctrl controller (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .cal_skip   (din[2]),
        .lead       (din[3]),
        .done       (din[4]),
        .tdc_met    (din[5]),
        .tdc_ovf    (din[6]),
        .tdc_count  (din[14:7]),
        .smp_req    (smp_req),
        .top_req    (top_req),
        .act_req    (act_req),
        .laps       (laps),
        .tdc_rst    (tdc_rst),
        .up_p       (up_p),
        .dn_p       (dn_p),
        .mid_p      (mid_p),
        .up_n       (up_n),
        .dn_n       (dn_n),
        .mid_n      (mid_n),
        .dout       (dout),
        .raw        (raw),
        .dout_valid (dout_valid),
        .cal_done   (cal_done),
        .cal_error  (cal_error),
        .act_hold   (act_hold)
    );

    assign {word3, word2, word1, word0} = {
        smp_req, top_req, act_req, laps, tdc_rst,
        up_p, dn_p, mid_p,
        up_n, dn_n, mid_n,
        dout, raw, dout_valid, cal_done, cal_error,
        act_hold
    };

endmodule
