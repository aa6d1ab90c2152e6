// =============================================================================
// controller_power_tb.sv           conversion activity for the power estimate
// =============================================================================

`timescale 1ns / 10ps

module controller_power_tb;

    localparam int CONVERSIONS = 32;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        lead = 1'b0;
    logic [15:0] lfsr = 16'hace1;
    logic        smp_req, top_req, act_req, tdc_rst, dout_valid, cal_done, cal_error, act_hold;
    logic [1:0]  laps;
    logic [10:0] up_p, dn_p, mid_p, up_n, dn_n, mid_n, raw;
    logic [11:0] dout;
    integer      codes = 0;

    madtdc_ctrl dut (
        .clk, .rst_n, .cal_skip(1'b1), .lead, .done(1'b1),
        .tdc_met(1'b0), .tdc_ovf(1'b0), .tdc_count(8'd0),
        .smp_req, .top_req, .act_req, .laps, .tdc_rst,
        .up_p, .dn_p, .mid_p, .up_n, .dn_n, .mid_n,
        .dout, .raw, .dout_valid, .cal_done, .cal_error, .act_hold
    );

    always #62.5 clk = ~clk;

    // decisions from a fixed-seed LFSR, changed on the falling edge
    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        lead <= lfsr[0];
    end

    always @(posedge dout_valid)
        codes = codes + 1;

    initial begin
        #300 rst_n = 1'b1;
        wait (cal_done === 1'b1);
        @(posedge dout_valid);
        $dumpfile(`VCD_FILE);
        $dumpvars(0, dut);
        repeat (CONVERSIONS) @(posedge dout_valid);
        $dumpoff;
        #5;
        $display("conversions = %0d", codes - 1);
        $display("last_code = %0d", dout);
        $finish;
    end

    initial begin
        #200us;
        $display("controller_power_tb: no conversions");
        $fatal(1);
    end

endmodule
