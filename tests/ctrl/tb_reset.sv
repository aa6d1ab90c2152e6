// =============================================================================
// tb_reset.sv                     unknown controller outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module tb_reset;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        cal_skip = 1'bx;
    logic        lead = 1'bx;
    logic        done = 1'bx;
    logic        tdc_met = 1'bx;
    logic        tdc_ovf = 1'bx;
    logic [7:0]  tdc_count = 'x;
    logic        smp_req, top_req, act_req, tdc_rst, dout_valid, cal_done, cal_error, act_hold;
    logic [1:0]  laps;
    logic [10:0] up_p, dn_p, mid_p, up_n, dn_n, mid_n, raw;
    logic [11:0] dout;

    madtdc_ctrl dut (.*);

    always #62.5 clk = ~clk;

    logic [98:0] outputs;

    assign outputs = {smp_req, top_req, act_req, laps, tdc_rst,
                      up_p, dn_p, mid_p, up_n, dn_n, mid_n,
                      dout, raw, dout_valid, cal_done, cal_error, act_hold};

    function automatic int unknown_bits(input logic [98:0] value);
        int count;
        count = 0;
        for (int i = 0; i < $bits(value); i++)
            if ($isunknown(value[i]))
                count++;
        return count;
    endfunction

    int unknown_in_reset, unknown_after_release;

    // Inputs from the analog side stay unknown through reset; only rst_n
    // and cal_skip are driven.
    initial begin
        #100 rst_n = 1'b0;
        cal_skip = 1'b1;
        repeat (3) @(posedge clk);
        #1 unknown_in_reset = unknown_bits(outputs);

        @(negedge clk);
        rst_n = 1'b1;
        lead  = 1'b0;
        done  = 1'b1;
        repeat (24) @(posedge clk);
        #1 unknown_after_release = unknown_bits(outputs);

        $display("unknown_in_reset = %0d", unknown_in_reset);
        $display("unknown_after_release = %0d", unknown_after_release);
        $display("unknown_outputs = %0d", unknown_in_reset + unknown_after_release);
        $finish;
    end

endmodule
