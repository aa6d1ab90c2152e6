// =============================================================================
// madtdc_ctrl.sv                   SAR sequencer and weight calibration
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Latch-based clock gate
// -----------------------------------------------------------------------------

module madtdc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule

// -----------------------------------------------------------------------------
// Controller
// -----------------------------------------------------------------------------

module madtdc_ctrl #(
    parameter int REPEAT_REF     = 1,
    parameter int REPEAT_RES     = 1,
    parameter int TOP_CLOCKS     = 1,
    parameter int FLOAT_CLOCKS   = 1,
    parameter int TIMEOUT_CLOCKS = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_skip,
    input  logic        lead,
    input  logic        done,
    input  logic        tdc_met,
    input  logic        tdc_ovf,
    input  logic [7:0]  tdc_count,
    output logic        smp_req,
    output logic        top_req,
    output logic        act_req,
    output logic [1:0]  laps,
    output logic        tdc_rst,
    output logic [10:0] up_p,
    output logic [10:0] dn_p,
    output logic [10:0] mid_p,
    output logic [10:0] up_n,
    output logic [10:0] dn_n,
    output logic [10:0] mid_n,
    output logic [11:0] dout,
    output logic [10:0] raw,
    output logic        dout_valid,
    output logic        cal_done,
    output logic        cal_error,
    output logic        act_hold
);

    // ---------------------------------------------------------------- constants

    // Weights are unsigned Q9.8 in 18 bits, so one LSB is 256.
    localparam int WEIGHT_BITS = 18;
    localparam int FRACTION    = 8;
    localparam int ACC_BITS    = 21;

    function automatic logic [WEIGHT_BITS-1:0] design_weight(input logic [3:0] j);
        case (j)
            4'd10:   return 18'd61440;
            4'd9:    return 18'd32768;
            4'd8:    return 18'd16384;
            4'd7:    return 18'd9216;
            4'd6:    return 18'd5120;
            4'd5:    return 18'd2816;
            4'd4:    return 18'd1536;
            4'd3:    return 18'd768;
            4'd2:    return 18'd512;
            default: return 18'd256;
        endcase
    endfunction

    localparam int LAPS_CONVERT = 0;

    // The sums of the calibration datapath are sized for 64 repeats.
    if (REPEAT_REF < 1 || REPEAT_REF > 64 || REPEAT_RES < 1 || REPEAT_RES > 64) begin : g_repeat_range
        $error("REPEAT_REF and REPEAT_RES must lie in 1 to 64");
    end

    // ---------------------------------------------------------------- reset release

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ---------------------------------------------------------------- mode

    typedef enum logic [1:0] {
        MODE_HOLD,
        MODE_CALIBRATE,
        MODE_CONVERT
    } mode_t;

    mode_t mode;
    logic  load_weights;
    logic  calibration_over;
    logic  calibration_failed;
    logic  calibrating;
    logic  converting;

    logic [10:0] calibration_up_p, calibration_dn_p, calibration_mid_p;
    logic [10:0] calibration_up_n, calibration_dn_n, calibration_mid_n;
    logic        calibration_top, calibration_act, calibration_hold, calibration_tdc_rst;
    logic [1:0]  calibration_laps;

    assign load_weights = (mode == MODE_HOLD && cal_skip) || calibration_over;
    assign calibrating  = (mode == MODE_CALIBRATE);
    assign converting   = (mode == MODE_CONVERT);

    // Registers that hold still while converting run on their own gated clock.
    // Every gated clock also runs in reset, so each register takes its reset
    // value from the level of reset_n even where no falling edge is seen (a
    // two-state simulator starts reset_n at 0).
    logic control_clk;

    madtdc_clock_gate control_gate (
        .clk       (clk),
        .enable    (!converting),
        .gated_clk (control_clk)
    );

    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            mode      <= MODE_HOLD;
            cal_done  <= 1'b0;
            cal_error <= 1'b0;
        end else if (load_weights) begin
            mode      <= MODE_CONVERT;
            cal_done  <= 1'b1;
            cal_error <= calibration_failed;
        end else if (mode == MODE_HOLD) begin
            mode <= MODE_CALIBRATE;
        end
    end

    // ---------------------------------------------------------------- conversion clock

    // step is the index of the clock now running, 0 to 15; next_step is
    // the index that starts at the coming edge.
    logic [3:0] step;
    logic [3:0] next_step;
    logic       starting;

    assign starting   = load_weights;
    assign next_step  = starting ? 4'd0 : step + 4'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            step <= 4'd15;
        else if (converting || starting)
            step <= next_step;
    end

    // ---------------------------------------------------------------- decision

    // An unfinished comparison counts as line 2 leading.
    logic decision;

    assign decision = ~(done & lead);

    // The calibration datapath sees the comparator and TDC only while it
    // calibrates, which keeps it from toggling with every decision.
    logic       cal_lead;
    logic [7:0] cal_count;

    assign cal_lead  = lead & calibrating;
    assign cal_count = tdc_count & {8{calibrating}};

    // ---------------------------------------------------------------- weights

    // One bank serves both modes. It holds the design weights from reset and
    // the scaled measured weights after a calibration, and sits on the
    // calibration clock, so it is frozen while converting.
    logic [WEIGHT_BITS-1:0] weight [11];

    // ---------------------------------------------------------------- calibration sequence

    // A measurement runs one polarity: top plates held at vcmt with the
    // bottom plates in their start state, top plates released, then the
    // bottom plates move to their end state while act and the TDC run.
    typedef enum logic [3:0] {
        CAL_TOP,
        CAL_FLOAT,
        CAL_RUN,
        CAL_OFFSET,
        CAL_GAIN,
        CAL_GAIN_WAIT,
        CAL_WEIGHT,
        CAL_SUM,
        CAL_SUM_WAIT,
        CAL_SCALE,
        CAL_FINISH
    } cal_phase_t;

    typedef enum logic [1:0] {
        STAGE_SEARCH,
        STAGE_REFERENCE,
        STAGE_RESIDUE
    } stage_t;

    // laps 0 is the conversion setting. Each step up doubles the lap count.
    localparam int TIMER_BITS  = 8;
    localparam int REPEAT_BITS = 8;
    localparam int LAPS_FIRST  = 1;
    localparam int LAPS_LAST   = 3;
    // 16 counts a LSB plus the largest zero count of the tdc bench (4 at slow),
    // both polarities. The doubling then leaves under 36 counts a LSB, whose
    // 7 LSB phase stays inside the 8-bit count.
    localparam logic signed [9:0] SEARCH_PAIR = 10'sd40;

    // Lower-weight code that each residue is measured against
    function automatic logic [10:0] residue_code(input logic [3:0] k);
        case (k)
            4'd1:    return 11'b00000000001;
            4'd2:    return 11'b00000000011;
            4'd3:    return 11'b00000000110;
            4'd4:    return 11'b00000001110;
            4'd5:    return 11'b00000011100;
            4'd6:    return 11'b00000111000;
            4'd7:    return 11'b00001101100;
            4'd8:    return 11'b00011010100;
            4'd9:    return 11'b00111010100;
            4'd10:   return 11'b01110100010;
            default: return 11'b00000000000;
        endcase
    endfunction

    cal_phase_t            phase, phase_next;
    stage_t                stage, stage_next;
    logic                  second_reference, second_reference_next;
    logic [3:0]            bit_index, bit_index_next;
    logic [REPEAT_BITS-1:0] repeat_count, repeat_count_next;
    logic                  polarity, polarity_next;
    logic                  retried, retried_next;
    logic [TIMER_BITS-1:0] timer, timer_next;
    logic [1:0]            cal_laps, cal_laps_next;
    logic                  failed, failed_next;

    // events for the datapath
    logic take_first;
    logic take_pair;
    logic start_gain;
    logic start_sum;
    logic take_weight;
    logic take_scaled;

    logic                      divider_start;
    logic                      divider_busy;
    logic                      divider_done;
    logic [41:0]               divider_numerator;
    logic [31:0]               divider_denominator;
    logic [41:0]               divider_quotient;

    logic signed [9:0]         pair_difference;
    logic signed [2:0]         pair_balance;
    logic signed [26:0]        gain_span;
    logic                      offset_known;
    logic                      weight_bad;
    logic [3:0]                scale_index, scale_index_next;

    // ------------------------------------------------ signed pair of polarities

    // D = s1 c1 - s2 c2 and (s1 - s2), with s = +1 when line 1 leads
    logic        first_lead;
    logic [7:0]  first_count;

    always_comb begin : pair
        logic signed [9:0] first_term, second_term;
        first_term      = first_lead ? 10'(first_count) : -10'(first_count);
        second_term     = cal_lead   ? 10'(cal_count)   : -10'(cal_count);
        pair_difference = first_term - second_term;
        pair_balance    = (first_lead ? 3'sd1 : -3'sd1) - (cal_lead ? 3'sd1 : -3'sd1);
    end

    // ------------------------------------------------ sequence control

    logic measured;
    logic overflowed;

    assign measured   = phase == CAL_RUN && tdc_met && !tdc_ovf;
    assign overflowed = phase == CAL_RUN && (tdc_ovf || timer == TIMER_BITS'(TIMEOUT_CLOCKS));

    always_comb begin
        phase_next            = phase;
        stage_next            = stage;
        second_reference_next = second_reference;
        bit_index_next        = bit_index;
        repeat_count_next     = repeat_count;
        polarity_next         = polarity;
        retried_next          = retried;
        timer_next            = timer + 1'b1;
        cal_laps_next         = cal_laps;
        failed_next           = failed;
        scale_index_next      = scale_index;
        take_first            = 1'b0;
        take_pair             = 1'b0;
        start_gain            = 1'b0;
        start_sum             = 1'b0;
        take_weight           = 1'b0;
        take_scaled           = 1'b0;

        case (phase)
            CAL_TOP:
                if (timer == TIMER_BITS'(TOP_CLOCKS - 1)) begin
                    phase_next = CAL_FLOAT;
                    timer_next = '0;
                end

            CAL_FLOAT:
                if (timer == TIMER_BITS'(FLOAT_CLOCKS - 1)) begin
                    phase_next = CAL_RUN;
                    timer_next = '0;
                end

            CAL_RUN:
                if (overflowed) begin
                    if (retried)
                        phase_next = CAL_FINISH;
                    else
                        phase_next = CAL_TOP;
                    failed_next  = retried;
                    retried_next = 1'b1;
                    timer_next   = '0;
                end else if (measured) begin
                    phase_next   = CAL_TOP;
                    retried_next = 1'b0;
                    timer_next   = '0;
                    if (!polarity) begin
                        take_first    = 1'b1;
                        polarity_next = 1'b1;
                    end else begin
                        polarity_next = 1'b0;
                        case (stage)
                            // The lap search reads the raw 1 LSB pair, c0 included,
                            // because c0 is not known yet. The pair is 2 (x + c0)
                            // for x counts a LSB, so SEARCH_PAIR = 2 (16 + 4) gives
                            // at least 16 counts a LSB up to a zero count of 4.
                            STAGE_SEARCH:
                                if (pair_difference < SEARCH_PAIR && cal_laps != 2'(LAPS_LAST)) begin
                                    cal_laps_next = cal_laps + 1'b1;
                                end else begin
                                    stage_next            = STAGE_REFERENCE;
                                    second_reference_next = 1'b0;
                                    repeat_count_next     = '0;
                                end

                            STAGE_REFERENCE: begin
                                take_pair             = 1'b1;
                                second_reference_next = !second_reference;
                                if (second_reference) begin
                                    repeat_count_next = repeat_count + 1'b1;
                                    if (repeat_count == REPEAT_BITS'(REPEAT_REF - 1))
                                        phase_next = CAL_OFFSET;
                                end
                            end

                            default: begin
                                take_pair         = 1'b1;
                                repeat_count_next = repeat_count + 1'b1;
                                if (repeat_count == REPEAT_BITS'(REPEAT_RES - 1))
                                    phase_next = CAL_WEIGHT;
                            end
                        endcase
                    end
                end

            CAL_OFFSET:
                if (!offset_known || divider_done) begin
                    phase_next = CAL_GAIN;
                end

            CAL_GAIN:
                if (gain_span <= 0 || gain_span[26:22] != 0) begin
                    phase_next  = CAL_FINISH;
                    failed_next = 1'b1;
                end else begin
                    phase_next = CAL_GAIN_WAIT;
                    start_gain = 1'b1;
                end

            CAL_GAIN_WAIT:
                if (divider_done) begin
                    if (divider_quotient[41:32] != 0) begin
                        phase_next  = CAL_FINISH;
                        failed_next = 1'b1;
                    end else begin
                        phase_next        = CAL_TOP;
                        stage_next        = STAGE_RESIDUE;
                        bit_index_next    = 4'd1;
                        repeat_count_next = '0;
                        timer_next        = '0;
                    end
                end

            CAL_WEIGHT:
                if (weight_bad) begin
                    phase_next  = CAL_FINISH;
                    failed_next = 1'b1;
                end else begin
                    take_weight       = 1'b1;
                    repeat_count_next = '0;
                    timer_next        = '0;
                    if (bit_index == 4'd10) begin
                        phase_next = CAL_SUM;
                    end else begin
                        phase_next     = CAL_TOP;
                        bit_index_next = bit_index + 1'b1;
                    end
                end

            CAL_SUM: begin
                phase_next = CAL_SUM_WAIT;
                start_sum  = 1'b1;
            end

            CAL_SUM_WAIT:
                if (divider_done) begin
                    if (divider_quotient[41:32] != 0) begin
                        phase_next  = CAL_FINISH;
                        failed_next = 1'b1;
                    end else begin
                        phase_next       = CAL_SCALE;
                        scale_index_next = '0;
                    end
                end

            CAL_SCALE: begin
                take_scaled      = 1'b1;
                scale_index_next = scale_index + 1'b1;
                if (scale_index == 4'd10)
                    phase_next = CAL_FINISH;
            end

            default: ;
        endcase
    end

    assign calibration_over   = calibrating && phase == CAL_FINISH;
    assign calibration_failed = failed;

    // ------------------------------------------------ calibration clock

    logic cal_clk;

    madtdc_clock_gate calibration_gate (
        .clk       (clk),
        .enable    (calibrating || !reset_n),
        .gated_clk (cal_clk)
    );

    always_ff @(posedge cal_clk or negedge reset_n) begin
        if (!reset_n) begin
            phase            <= CAL_TOP;
            stage            <= STAGE_SEARCH;
            second_reference <= 1'b0;
            bit_index        <= 4'd0;
            repeat_count     <= '0;
            polarity         <= 1'b0;
            retried          <= 1'b0;
            timer            <= '0;
            cal_laps         <= 2'(LAPS_FIRST);
            failed           <= 1'b0;
            scale_index      <= '0;
        end else if (calibrating) begin
            phase            <= phase_next;
            stage            <= stage_next;
            second_reference <= second_reference_next;
            bit_index        <= bit_index_next;
            repeat_count     <= repeat_count_next;
            polarity         <= polarity_next;
            retried          <= retried_next;
            timer            <= timer_next;
            cal_laps         <= cal_laps_next;
            failed           <= failed_next;
            scale_index      <= scale_index_next;
        end
    end

    // ------------------------------------------------ bottom-plate states

    // rising: bits that go up on the p side and down on the n side in
    // polarity 1; falling: the opposite move. Polarity 2 mirrors both.
    always_comb begin : plates
        logic [10:0] rising, falling;
        logic        running, idle;

        running = phase_next == CAL_RUN;
        idle    = !(phase_next == CAL_TOP || phase_next == CAL_FLOAT || running);
        rising  = '0;
        falling = '0;

        if (!idle) begin
            if (stage_next == STAGE_RESIDUE) begin
                if (running) begin
                    rising  = 11'(1) << bit_index_next;
                    falling = residue_code(bit_index_next);
                end
            end else if (stage_next == STAGE_REFERENCE && second_reference_next) begin
                rising  = running ? 11'b1 : 11'b0;
                falling = running ? 11'b0 : 11'b1;
            end else begin
                rising  = running ? 11'b1 : 11'b0;
            end
        end

        calibration_up_p    = polarity_next ? falling : rising;
        calibration_dn_p    = polarity_next ? rising  : falling;
        calibration_up_n    = polarity_next ? rising  : falling;
        calibration_dn_n    = polarity_next ? falling : rising;
        calibration_mid_p   = ~(rising | falling);
        calibration_mid_n   = ~(rising | falling);
        calibration_top     = !running && !(phase_next == CAL_FLOAT);
        calibration_act     = running;
        calibration_hold    = running || phase_next == CAL_FLOAT || phase == CAL_RUN;
        calibration_tdc_rst = !running;
        calibration_laps    = cal_laps_next;
    end

    // ------------------------------------------------ measurement datapath

    // Fixed point: c0 in Q.4 counts; pair sums as 2N in counts; residue sums
    // as 32 N (2N in Q.4); gain reciprocal scaled by 2^34; weights Q.8.
    logic signed [9:0]  first_difference;
    logic signed [2:0]  first_balance;
    logic signed [17:0] sum_first, sum_second;
    logic signed [8:0]  balance_first, balance_second;
    logic signed [19:0] offset_numerator;
    logic [6:0]         offset_votes;
    logic signed [15:0] offset;
    logic signed [23:0] residue_sum;
    logic [31:0]        reciprocal;

    // c0 estimate of one repeat: 2 c0 = d (2 D1 - D2) with d = 2 a1 - a2,
    // where the balance registers hold s1 - s2 = 2 a
    logic signed [1:0]  repeat_vote;
    logic signed [12:0] repeat_offset;

    always_comb begin
        repeat_vote   = 2'(first_balance - (pair_balance >>> 1));
        repeat_offset = 13'(2 * 13'(first_difference)) - 13'(pair_difference);
    end

    assign offset_known = offset_votes != 0;

    // 2N for each reference in Q.4, with c0 removed
    logic signed [26:0] corrected_first, corrected_second;

    logic signed [24:0] offset_first, offset_second;

    assign offset_first     = offset * balance_first;
    assign offset_second    = offset * balance_second;
    assign corrected_first  = (27'(sum_first) <<< 4) - 27'(offset_first);
    assign corrected_second = (27'(sum_second) <<< 4) - 27'(offset_second);
    assign gain_span        = corrected_second - corrected_first;

    // ------------------------------------------------ residue to weight

    logic [10:0]               code_mask;
    logic [WEIGHT_BITS+3:0]    code_sum;
    logic [55:0]               product;
    logic [29:0]               residue_magnitude;
    logic signed [WEIGHT_BITS+4:0] new_weight;
    logic [WEIGHT_BITS+3:0]    weight_total;

    assign code_mask = residue_code(bit_index);

    always_comb begin
        code_sum = '0;
        for (int j = 0; j < 11; j++)
            if (code_mask[j])
                code_sum = code_sum + (WEIGHT_BITS+4)'(weight[j]);
    end

    // residue in Q.8 = 256 R_ref E / (R_res F) = E rF / 2^26, with E in units of 32 N
    logic [23:0] residue_abs;

    assign residue_abs       = residue_sum < 0 ? 24'(-residue_sum) : 24'(residue_sum);
    assign residue_magnitude = 30'((product + (56'(1) << 25)) >> 26);

    always_comb begin : weight_update
        logic signed [WEIGHT_BITS+4:0] residue;
        residue    = (WEIGHT_BITS+5)'(residue_magnitude[20:0]);
        if (residue_sum < 0)
            residue = -residue;
        new_weight = $signed({1'b0, code_sum}) + residue;
        weight_bad = residue_magnitude[29:16] != 0 || new_weight <= 0
                  || new_weight >= (WEIGHT_BITS+5)'(1 << WEIGHT_BITS);
    end

    always_comb begin
        weight_total = '0;
        for (int j = 0; j < 11; j++)
            weight_total = weight_total + (WEIGHT_BITS+4)'(weight[j]);
    end

    // scaled weight in Q.8 = 2^17 W / sum(W) = W rS / 2^23
    logic [WEIGHT_BITS-1:0] scale_operand;
    logic [WEIGHT_BITS-1:0] scaled_weight;

    assign scale_operand = weight[scale_index];
    assign scaled_weight = WEIGHT_BITS'((product + (56'(1) << 22)) >> 23);

    // One multiplier serves both: the reciprocal register holds 2^34 R_ref /
    // (R_res F) while the residues are taken, then 2^40 / sum(W).
    logic [23:0] multiplicand;

    assign multiplicand = phase == CAL_SCALE ? 24'(scale_operand) : residue_abs;
    assign product      = multiplicand * reciprocal;

    // ------------------------------------------------ divider operands

    always_comb begin
        divider_numerator   = '0;
        divider_denominator = '0;
        divider_start       = 1'b0;
        if (phase == CAL_OFFSET && offset_known && !divider_busy && !divider_done) begin
            divider_numerator   = (offset_numerator < 0 ? -42'(offset_numerator) : 42'(offset_numerator)) * 42'd8
                                + 42'(offset_votes >> 1);
            divider_denominator = 32'(offset_votes);
            divider_start       = 1'b1;
        end else if (start_gain) begin
            divider_denominator = 32'(gain_span) * 32'(REPEAT_RES);
            divider_numerator   = (42'(REPEAT_REF) << 34) + 42'(divider_denominator >> 1);
            divider_start       = 1'b1;
        end else if (start_sum) begin
            divider_denominator = 32'(weight_total);
            divider_numerator   = (42'(1) << 40) + 42'(weight_total >> 1);
            divider_start       = 1'b1;
        end
    end

    madtdc_divider divider (
        .clk         (cal_clk),
        .rst_n       (reset_n),
        .start       (divider_start),
        .numerator   (divider_numerator),
        .denominator (divider_denominator),
        .busy        (divider_busy),
        .done        (divider_done),
        .quotient    (divider_quotient)
    );

    // ------------------------------------------------ datapath registers

    always_ff @(posedge cal_clk or negedge reset_n) begin
        if (!reset_n) begin
            first_lead       <= 1'b0;
            first_count      <= '0;
            first_difference <= '0;
            first_balance    <= '0;
            sum_first        <= '0;
            sum_second       <= '0;
            balance_first    <= '0;
            balance_second   <= '0;
            offset_numerator <= '0;
            offset_votes     <= '0;
            offset           <= '0;
            residue_sum      <= '0;
            reciprocal       <= '0;
            for (int j = 0; j < 11; j++)
                weight[j] <= design_weight(4'(j));
        end else if (calibrating) begin
            if (calibration_over && failed)
                for (int j = 0; j < 11; j++)
                    weight[j] <= design_weight(4'(j));

            if (take_first) begin
                first_lead  <= cal_lead;
                first_count <= cal_count;
            end

            if (take_pair && stage == STAGE_REFERENCE && !second_reference) begin
                first_difference <= pair_difference;
                first_balance    <= pair_balance;
            end

            if (take_pair && stage == STAGE_REFERENCE && second_reference) begin
                sum_first        <= sum_first + 18'(first_difference);
                sum_second       <= sum_second + 18'(pair_difference);
                balance_first    <= balance_first + 9'(first_balance);
                balance_second   <= balance_second + 9'(pair_balance);
                if (repeat_vote != 0) begin
                    offset_numerator <= offset_numerator
                                      + (repeat_vote > 0 ? 20'(repeat_offset) : -20'(repeat_offset));
                    offset_votes     <= offset_votes + 1'b1;
                end
            end

            // 32 N = 16 D - 16 (s1 - s2) c0, with c0 in Q.4
            if (take_pair && stage == STAGE_RESIDUE)
                residue_sum <= residue_sum + 24'(pair_difference) * 24'sd16
                             - 24'(pair_balance) * 24'(offset);

            if (phase == CAL_OFFSET && divider_done) begin
                offset <= offset_numerator < 0 ? -16'(divider_quotient[15:0])
                                                :  16'(divider_quotient[15:0]);
            end

            if (phase == CAL_GAIN_WAIT && divider_done)
                reciprocal <= divider_quotient[31:0];

            if (take_weight) begin
                weight[bit_index] <= WEIGHT_BITS'(new_weight);
                residue_sum                <= '0;
            end

            if (phase == CAL_SUM_WAIT && divider_done)
                reciprocal <= divider_quotient[31:0];

            if (take_scaled)
                weight[scale_index] <= scaled_weight;
        end
    end

    // ---------------------------------------------------------------- bottom-plate switches

    // Each bit has its own gated clock, which runs at the start and end of
    // sampling and at the edge that switches the bit. C0 never switches in
    // conversion. In calibration every switch clock runs.
    logic [10:0] switch_clk;

    for (genvar j = 0; j < 11; j++) begin : g_switch
        logic switch_enable;

        assign switch_enable = calibrating || starting || !reset_n
                            || (converting && (next_step == 4'd0 || next_step == 4'd4
                                               || (j != 0 && next_step == 4'(15 - j))));

        madtdc_clock_gate switch_gate (
            .clk       (clk),
            .enable    (switch_enable),
            .gated_clk (switch_clk[j])
        );

        logic up_p_q, dn_p_q, mid_p_q, up_n_q, dn_n_q, mid_n_q;

        always_ff @(posedge switch_clk[j] or negedge reset_n) begin
            if (!reset_n) begin
                up_p_q  <= 1'b0;
                dn_p_q  <= 1'b0;
                mid_p_q <= 1'b0;
                up_n_q  <= 1'b0;
                dn_n_q  <= 1'b0;
                mid_n_q <= 1'b0;
            end else if (calibrating && !calibration_over) begin
                up_p_q  <= calibration_up_p[j];
                dn_p_q  <= calibration_dn_p[j];
                mid_p_q <= calibration_mid_p[j];
                up_n_q  <= calibration_up_n[j];
                dn_n_q  <= calibration_dn_n[j];
                mid_n_q <= calibration_mid_n[j];
            end else if (next_step == 4'd0) begin
                up_p_q  <= 1'b0;
                dn_p_q  <= 1'b0;
                mid_p_q <= 1'b0;
                up_n_q  <= 1'b0;
                dn_n_q  <= 1'b0;
                mid_n_q <= 1'b0;
            end else if (next_step == 4'd4) begin
                mid_p_q <= 1'b1;
                mid_n_q <= 1'b1;
            end else begin
                up_p_q  <= decision;
                dn_p_q  <= ~decision;
                mid_p_q <= 1'b0;
                up_n_q  <= ~decision;
                dn_n_q  <= decision;
                mid_n_q <= 1'b0;
            end
        end

        assign up_p[j]  = up_p_q;
        assign dn_p[j]  = dn_p_q;
        assign mid_p[j] = mid_p_q;
        assign up_n[j]  = up_n_q;
        assign dn_n[j]  = dn_n_q;
        assign mid_n[j] = mid_n_q;
    end

    // ---------------------------------------------------------------- sampling and comparator requests

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            smp_req <= 1'b0;
            act_req <= 1'b0;
        end else if (calibrating && !calibration_over) begin
            smp_req <= 1'b0;
            act_req <= calibration_act;
        end else if (converting || starting) begin
            smp_req <= (next_step <= 4'd3);
            act_req <= (next_step >= 4'd4 && next_step <= 4'd14);
        end
    end

    // act_hold keeps act up through a whole calibration measurement. It
    // rises as the top plates are released and falls one clock after
    // act_req, so it never moves at an edge where act_req moves.
    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            top_req  <= 1'b0;
            tdc_rst  <= 1'b1;
            laps     <= 2'(LAPS_CONVERT);
            act_hold <= 1'b0;
        end else if (calibrating && !calibration_over) begin
            top_req  <= calibration_top;
            tdc_rst  <= calibration_tdc_rst;
            laps     <= calibration_laps;
            act_hold <= calibration_hold;
        end else if (starting) begin
            top_req  <= 1'b0;
            tdc_rst  <= 1'b1;
            laps     <= 2'(LAPS_CONVERT);
            act_hold <= 1'b0;
        end
    end

    // ---------------------------------------------------------------- sum of signed weights

    // After decision k, up_p of C(11 - k) holds b_k, so the sum is formed once
    // at clock 15 from the switch registers: S = 2 sum(b W) - sum(W) +- 1/2,
    // over C1 to C10. The weights hold still while converting.
    logic [ACC_BITS-1:0]        chosen_weights;
    logic [ACC_BITS-1:0]        switched_weights;
    logic signed [ACC_BITS-1:0] final_sum;

    always_comb begin
        chosen_weights   = '0;
        switched_weights = '0;
        for (int j = 1; j < 11; j++) begin
            switched_weights = switched_weights + ACC_BITS'(weight[j]);
            if (up_p[j])
                chosen_weights = chosen_weights + ACC_BITS'(weight[j]);
        end
        final_sum = $signed((chosen_weights << 1) - switched_weights)
                  + (decision ? ACC_BITS'(128) : -ACC_BITS'(128));
    end

    // ---------------------------------------------------------------- output code

    // dout = 4 (512 + S), rounded and clipped, from S in Q.8.
    localparam logic signed [ACC_BITS-1:0] MID_SCALE = ACC_BITS'(512 << FRACTION);

    logic signed [ACC_BITS-1:0] shifted_sum;
    logic signed [ACC_BITS-1:0] code_wide;
    logic [11:0]                code;
    logic                       output_clk;

    assign shifted_sum = final_sum + MID_SCALE + ACC_BITS'(32);
    assign code_wide   = shifted_sum >>> 6;
    assign code        = (code_wide < 0)    ? 12'd0
                       : (code_wide > 4095) ? 12'd4095
                       : code_wide[11:0];

    madtdc_clock_gate output_gate (
        .clk       (clk),
        .enable    ((converting && next_step == 4'd15) || !reset_n),
        .gated_clk (output_clk)
    );

    always_ff @(posedge output_clk or negedge reset_n) begin
        if (!reset_n) begin
            dout <= '0;
            raw  <= '0;
        end else begin
            dout <= code;
            raw  <= {up_p[10:1], decision};
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            dout_valid <= 1'b0;
        else
            dout_valid <= converting && next_step == 4'd15;
    end

endmodule

// -----------------------------------------------------------------------------
// Restoring divider, STEP quotient bits a clock
// -----------------------------------------------------------------------------

module madtdc_divider #(
    parameter int NUM_BITS = 42,
    parameter int DEN_BITS = 32,
    parameter int STEP     = 6
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [NUM_BITS-1:0] numerator,
    input  logic [DEN_BITS-1:0] denominator,
    output logic                busy,
    output logic                done,
    output logic [NUM_BITS-1:0] quotient
);

    localparam int ROUNDS = NUM_BITS / STEP;

    logic [DEN_BITS:0]   remainder;
    logic [DEN_BITS-1:0] divisor;
    logic [3:0]          rounds_left;
    logic [DEN_BITS:0]   remainder_next;
    logic [NUM_BITS-1:0] quotient_next;

    always_comb begin
        remainder_next = remainder;
        quotient_next  = quotient;
        for (int i = 0; i < STEP; i++) begin
            remainder_next = {remainder_next[DEN_BITS-1:0], quotient_next[NUM_BITS-1]};
            quotient_next  = quotient_next << 1;
            if (remainder_next >= {1'b0, divisor}) begin
                remainder_next   = remainder_next - {1'b0, divisor};
                quotient_next[0] = 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder   <= '0;
            divisor     <= '0;
            quotient    <= '0;
            rounds_left <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else if (start) begin
            remainder   <= '0;
            divisor     <= denominator;
            quotient    <= numerator;
            rounds_left <= 4'(ROUNDS);
            busy        <= 1'b1;
            done        <= 1'b0;
        end else if (busy) begin
            remainder   <= remainder_next;
            quotient    <= quotient_next;
            rounds_left <= rounds_left - 1'b1;
            busy        <= rounds_left != 4'd1;
            done        <= rounds_left == 4'd1;
        end else begin
            done        <= 1'b0;
        end
    end

endmodule
