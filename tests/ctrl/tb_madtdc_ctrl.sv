// =============================================================================
// tb_madtdc_ctrl.sv               self-checking controller testbench
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Comparator, TDC and array model
// -----------------------------------------------------------------------------

// Top-plate differential in LSB of C0: a bottom plate at vref, vcm or vss
// counts 1, 1/2 or 0, and a capacitor adds C/C0 times the change of
// (p side - n side). The TDC count follows the calibration model:
// round(|phase| g) + c0, with g doubling at every laps step. From
// measurement drift_from on, the offset seen by the TDC moves by drift_lsb.
module converter_model (
    input  logic        clk,
    input  logic        smp_req,
    input  logic        top_req,
    input  logic        act_req,
    input  logic [1:0]  laps,
    input  logic        tdc_rst,
    input  logic [10:0] up_p, dn_p, mid_p, up_n, dn_n, mid_n,
    output logic        lead,
    output logic        done,
    output logic        tdc_met,
    output logic        tdc_ovf,
    output logic [7:0]  tdc_count
);

    real capacitor [0:10];
    real input_lsb;          // vid / vref times 512
    real offset_lsb;
    real counts_first;       // counts a LSB at laps = 1
    integer zero_count;
    integer overflow_budget; // measurements still to overflow
    bit    flip_second;      // inverts the lead of every second polarity
    real   drift_lsb;
    integer drift_from;
    real   start_level;
    integer measurement;

    function automatic real plate(input logic up, input logic dn, input logic mid);
        return up ? 1.0 : dn ? 0.0 : 0.5;
    endfunction

    function automatic real level();
        real sum;
        sum = 0.0;
        for (int j = 0; j <= 10; j++)
            sum += capacitor[j] / capacitor[0]
                 * (plate(up_p[j], dn_p[j], mid_p[j]) - plate(up_n[j], dn_n[j], mid_n[j]));
        return sum;
    endfunction

    function automatic real total();
        real sum;
        sum = 0.0;
        for (int j = 0; j <= 10; j++)
            sum += capacitor[j];
        return sum;
    endfunction

    // conversion: after sampling the top plates hold -vid on the whole array
    real conversion_phase;

    always_comb begin
        conversion_phase = -input_lsb / 512.0 * total() / capacitor[0] + level() + offset_lsb;
    end

    // calibration: the top plates are released at the start state
    always @(negedge top_req)
        start_level = level();

    initial begin
        tdc_met     = 1'b0;
        tdc_ovf     = 1'b0;
        tdc_count   = '0;
        lead        = 1'b0;
        done        = 1'b1;
        measurement = 0;
        drift_lsb   = 0.0;
        drift_from  = 0;
    end

    // Decisions settle by the falling edge. Below 0.2 LSB the comparison is
    // left unfinished with line 1 ahead, the opposite of what the controller
    // must assume.
    always @(negedge clk) begin
        if (!top_req && act_req && tdc_rst) begin
            done = conversion_phase > 0.2 || conversion_phase < -0.2;
            lead = done ? conversion_phase > 0.0 : 1'b1;
        end
    end

    // The result lands half a nanosecond off the clock grid, so that it
    // never meets a clock edge whatever the count.
    always @(negedge tdc_rst) begin : run
        real    phase;
        integer count;
        #1.5;
        phase = level() - start_level + offset_lsb + (measurement >= drift_from ? drift_lsb : 0.0);
        count = $rtoi($floor((phase < 0.0 ? -phase : phase)
                             * counts_first * (1 << (laps - 1)) + 0.5)) + zero_count;
        measurement = measurement + 1;
        #(100 + 2 * (count > 255 ? 255 : count));
        if (tdc_rst)
            disable run;
        lead = (phase > 0.0) ^ (flip_second && measurement % 2 == 0);
        done = 1'b1;
        if (count > 255 || overflow_budget > 0) begin
            overflow_budget = overflow_budget - 1;
            tdc_count = 8'd1;
            tdc_ovf   = 1'b1;
        end else begin
            tdc_count = 8'(count);
            tdc_met   = 1'b1;
        end
    end

    always @(posedge tdc_rst) begin
        tdc_met = 1'b0;
        tdc_ovf = 1'b0;
    end

endmodule

// -----------------------------------------------------------------------------
// Testbench
// -----------------------------------------------------------------------------

module tb_madtdc_ctrl;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cal_skip = 1'b1;
    logic        lead, done, tdc_met, tdc_ovf;
    logic [7:0]  tdc_count;
    logic        smp_req, top_req, act_req, tdc_rst, dout_valid, cal_done, cal_error, act_hold;
    logic [1:0]  laps;
    logic [10:0] up_p, dn_p, mid_p, up_n, dn_n, mid_n, raw;
    logic [11:0] dout;

    integer failures = 0;
    integer checks   = 0;

    always #62.5 clk = ~clk;

    madtdc_ctrl #(.REPEAT_REF(2), .REPEAT_RES(2)) dut (.*);

    converter_model model (
        .clk, .smp_req, .top_req, .act_req, .laps, .tdc_rst,
        .up_p, .dn_p, .mid_p, .up_n, .dn_n, .mid_n,
        .lead, .done, .tdc_met, .tdc_ovf, .tdc_count
    );

    // ------------------------------------------------------------ checks

    task automatic check(input string what, input bit ok);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s", what);
        end
    endtask

    task automatic set_array(input real c0, c1, c2, c3, c4, c5, c6, c7, c8, c9, c10);
        model.capacitor[0]  = c0;  model.capacitor[1] = c1;  model.capacitor[2] = c2;
        model.capacitor[3]  = c3;  model.capacitor[4] = c4;  model.capacitor[5] = c5;
        model.capacitor[6]  = c6;  model.capacitor[7] = c7;  model.capacitor[8] = c8;
        model.capacitor[9]  = c9;  model.capacitor[10] = c10;
    endtask

    // A measurement takes TOP_CLOCKS + FLOAT_CLOCKS (1 + 1 here) and its run.
    // The reset release adds 3 clocks and the finish 1. After the references
    // come 4 update clocks and 55 for the gain, with 34 more for c0 where a
    // repeat votes. Each residue adds 3 update clocks and 40 for its weight,
    // and the last adds 331 for the sum, the scaling and code_base.
    localparam int RELEASE_CLOCKS   = 3 + 1;
    localparam int REFERENCE_CLOCKS = 4 + 55;
    localparam int OFFSET_CLOCKS    = 34;
    localparam int RESIDUE_CLOCKS   = 3 + 40;
    localparam int LAST_CLOCKS      = 331;

    integer calibration_clocks = 0;
    integer measurements       = 0;
    integer run_clocks         = 0;

    always @(posedge clk)
        if (rst_n && !cal_done) begin
            calibration_clocks = calibration_clocks + 1;
            if (!tdc_rst)
                run_clocks = run_clocks + 1;
        end

    always @(negedge tdc_rst)
        if (rst_n && !cal_done)
            measurements = measurements + 1;

    task automatic check_length(input string name, input bit offset_found);
        integer expected;
        expected = RELEASE_CLOCKS + 2 * measurements + run_clocks + REFERENCE_CLOCKS
                 + (offset_found ? OFFSET_CLOCKS : 0) + 10 * RESIDUE_CLOCKS + LAST_CLOCKS;
        $display("%s calibration: %0d clocks, %0d measurements", name, calibration_clocks, measurements);
        check($sformatf("%s calibration takes %0d clocks, expected %0d", name, calibration_clocks, expected),
              calibration_clocks == expected);
    endtask

    // every output at its reset value
    task automatic check_reset_outputs(input string name);
        check($sformatf("%s: requests low, tdc_rst high", name),
              {smp_req, top_req, act_req, laps, tdc_rst, act_hold} === 7'b0000010);
        check($sformatf("%s: switches open", name),
              {up_p, dn_p, mid_p, up_n, dn_n, mid_n} === '0);
        check($sformatf("%s: code and flags cleared", name),
              {dout, raw, dout_valid, cal_done, cal_error} === '0);
    endtask

    // The first measurement after a reset has no top phase, so the model
    // starts each calibration from a release at zero.
    task automatic restart(input bit skip);
        @(negedge clk);
        rst_n    = 1'b0;
        cal_skip = skip;
        model.start_level  = 0.0;
        calibration_clocks = 0;
        measurements       = 0;
        run_clocks         = 0;
        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;
    endtask

    task automatic start(input bit skip);
        restart(skip);
        fork : wait_done
            wait (cal_done);
            begin
                repeat (4000) @(posedge clk);
                disable wait_done;
            end
        join
        check("cal_done rises", cal_done === 1'b1);
    endtask

    // scaled weights against 512 C / sum(C), within the given LSB
    task automatic check_weights(input string name, input real tolerance);
        real sum, expected, found;
        sum = model.total();
        for (int j = 0; j <= 10; j++) begin
            expected = 512.0 * model.capacitor[j] / sum;
            found    = dut.weight[j] / 256.0;
            check($sformatf("%s W%0d = %.3f, expected %.3f", name, j, found, expected),
                  found - expected < tolerance && expected - found < tolerance);
        end
    endtask

    // codes against 512 + 512 vid/vref less the offset, within the given LSB,
    // read after dout has settled from raw
    task automatic check_conversions(input string name, input real tolerance);
        real expected, found;
        for (int i = 0; i < 17; i++) begin
            model.input_lsb = -497.3 + i * 61.7;
            @(posedge dout_valid);
            @(posedge dout_valid);
            #1;
            expected = 512.0 + model.input_lsb
                     - model.offset_lsb * 512.0 * model.capacitor[0] / model.total();
            found    = dout / 4.0;
            check($sformatf("%s input %.1f code %.2f, expected %.2f", name,
                            model.input_lsb, found, expected),
                  found - expected < tolerance && expected - found < tolerance);
        end
    endtask

    // a calibration that must succeed, with the laps it searches to, its
    // weights, length and codes
    task automatic check_calibration(input string name, input logic [1:0] laps_found,
                                     input bit offset_found);
        start(1'b0);
        check($sformatf("no cal_error in %s", name), cal_error === 1'b0);
        check($sformatf("%s laps at %0d", name, laps_found), dut.cal_laps === laps_found);
        check_weights(name, 0.1);
        check_length(name, offset_found);
        check_conversions(name, 0.8);
    endtask

    // ------------------------------------------------------------ cases

    initial begin
        model.input_lsb       = 0.0;
        model.offset_lsb      = 0.7;
        model.counts_first    = 6.0;
        model.zero_count      = 2;
        model.overflow_budget = 0;
        model.flip_second     = $test$plusargs("flip_second");

        // design weights without calibration
        set_array(1, 1, 2, 3, 6, 11, 20, 36, 64, 128, 240);
        start(1'b1);
        check("no cal_error with cal_skip", cal_error === 1'b0);
        check_weights("skip", 0.001);
        check_conversions("skip", 0.8);

        // mismatched array, laps raised twice to reach 24 counts a LSB
        set_array(1.02, 0.97, 2.05, 2.96, 6.08, 10.91, 20.13, 35.84, 64.31, 127.62, 240.55);
        check_calibration("mismatch", 2'd3, 1'b1);

        // reset in a measurement, then in the arithmetic of C5, then a whole
        // calibration
        restart(1'b0);
        for (int i = 0; i < 200 && !(measurements == 6 && act_req); i++)
            @(posedge clk);
        check("sixth measurement reached", act_req === 1'b1);
        #40 rst_n = 1'b0;
        #1 check_reset_outputs("reset in a measurement");
        restart(1'b0);
        for (int i = 0; i < 2000 && !(dut.phase == dut.CAL_WORK && dut.bit_index == 4'd5); i++)
            @(posedge clk);
        repeat (12) @(posedge clk);
        check("arithmetic of C5 reached", dut.phase === dut.CAL_WORK && dut.bit_index === 4'd5);
        #40 rst_n = 1'b0;
        #1 check_reset_outputs("reset in the arithmetic");
        check("design weights back in reset", dut.weight[5] === 18'd2816 && dut.weight[10] === 18'd61440);
        check_calibration("after the resets", 2'd3, 1'b1);

        // offset between 1 and 2 LSB with a larger zero count
        model.offset_lsb   = -1.5;
        model.zero_count   = 4;
        model.counts_first = 20.0;
        check_calibration("offset -1.5", 2'd1, 1'b1);

        // The offset moves from 0.75 to 2.25 LSB before the second 2 LSB
        // reference, so that its repeat has d = 2 a1 - a2 = 2. The counts
        // are whole, so c0 comes out exact.
        model.offset_lsb   = 0.75;
        model.counts_first = 6.0;
        model.drift_lsb    = 1.5;
        model.drift_from   = model.measurement + 12;
        check_calibration("drift", 2'd3, 1'b1);
        check("drift: votes 1 + 2", dut.votes === 8'd3);
        check($sformatf("drift: c0 %.3f, expected %0d", dut.offset / 16.0, model.zero_count),
              dut.offset === 16'(16 * model.zero_count));
        model.drift_lsb = 0.0;

        // offset beyond 2 LSB, where c0 cancels
        model.offset_lsb = 2.6;
        start(1'b0);
        check("no cal_error at 2.6 LSB offset", cal_error === 1'b0);
        check_weights("offset 2.6", 0.1);
        check_length("offset 2.6", 1'b0);

        // one overflow is repeated
        model.offset_lsb      = 0.3;
        model.overflow_budget = 1;
        start(1'b0);
        check("single overflow repeated", cal_error === 1'b0);
        check_weights("after overflow", 0.1);

        // two overflows in a row end the calibration on the design weights
        model.overflow_budget = 2;
        start(1'b0);
        check("double overflow sets cal_error", cal_error === 1'b1);
        check("design W10 after cal_error", dut.weight[10] === 18'd61440);
        model.overflow_budget = 0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // ------------------------------------------------------------ sequence rules

    // raw against the decision rule: b = 1 unless line 1 finished first
    logic [10:0] expected_raw = '0;

    always @(posedge clk)
        if (cal_done && act_req && !top_req)
            expected_raw <= {expected_raw[9:0], ~(done & lead)};

    always @(posedge dout_valid) begin
        #1;
        check($sformatf("raw %b, decisions %b", raw, expected_raw), raw === expected_raw);
    end

    always @(posedge clk) begin
        #1;
        if (smp_req)
            check("all switches low while sampling",
                  (up_p | dn_p | mid_p | up_n | dn_n | mid_n) == 0);
        for (int j = 0; j <= 10; j++)
            if (up_p[j] + dn_p[j] + mid_p[j] > 1 || up_n[j] + dn_n[j] + mid_n[j] > 1)
                check($sformatf("one switch a side on C%0d", j), 1'b0);
    end

    // act_hold low in reset and conversion, high with every act_req of a
    // calibration, and moved only at a clock edge with act_req low on both
    // sides of it, unless a reset takes both down
    logic hold_before    = 1'b0;
    logic request_before = 1'b0;
    time  last_edge      = 0;

    always @(posedge clk) begin
        last_edge = $time;
        #1;
        if (!rst_n || cal_done)
            check("act_hold low in reset and conversion", act_hold === 1'b0);
        else if (act_req)
            check("act_hold high with act_req in calibration", act_hold === 1'b1);
        if (rst_n && act_hold !== hold_before)
            check("act_hold moves with act_req low", !request_before && !act_req);
        hold_before    = act_hold;
        request_before = act_req;
    end

    always @(act_hold)
        if (rst_n)
            check("act_hold moves at a clock edge", $time == last_edge);

    initial begin
        #50ms;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $display("FAIL testbench timed out");
        $finish;
    end

endmodule
