// =============================================================================
// madtdc_ctrl.sv                   SAR sequencer and weight calibration
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Clock gate
// -----------------------------------------------------------------------------

// The gated clock rests high while stop is high and passes the rising edges
// of clk otherwise. stop is formed from flops on the rising edge and settles
// while clk is high, where the OR hides its moves. keep_hierarchy keeps the
// gate out of the logic around it, and in the make power netlist every gate
// is one OR cell driven by clk and its stop, which the power script checks.
(* keep_hierarchy *)
module madtdc_clock_gate (
    input  logic clk,
    input  logic stop,
    output logic gated_clk
);

    assign gated_clk = clk | stop;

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
    localparam int ALU_BITS    = 34;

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

    // code_base = 512 - (W1 + ... + W10) - 1/2 in Q.8, the -1/2 being b0
    // unset, plus the rounding half of a dout step
    localparam logic [ACC_BITS-1:0] CODE_BASE_START = ACC_BITS'((512 << FRACTION) + 32 - 128);

    function automatic logic [ACC_BITS-1:0] design_base();
        logic [ACC_BITS-1:0] base;
        base = CODE_BASE_START;
        for (int k = 1; k < 11; k++)
            base = base - ACC_BITS'(design_weight(4'(k)));
        return base;
    endfunction

    localparam int LAPS_CONVERT = 0;

    // The calibration registers are sized for 64 repeats.
    if (REPEAT_REF < 1 || REPEAT_REF > 64 || REPEAT_RES < 1 || REPEAT_RES > 64) begin : g_repeat_range
        $error("REPEAT_REF and REPEAT_RES must lie in 1 to 64");
    end

    // The updates after a pair fit before the next pair only while every
    // measurement takes at least three clocks.
    if (TOP_CLOCKS < 1 || FLOAT_CLOCKS < 1) begin : g_phase_range
        $error("TOP_CLOCKS and FLOAT_CLOCKS must be at least 1");
    end

    // ---------------------------------------------------------------- mode

    logic calibrating;
    logic converting;
    logic load_weights;
    logic calibration_over;
    logic calibration_failed;

    logic [10:0] calibration_up_p, calibration_dn_p, calibration_mid_p;
    logic        calibration_top, calibration_act, calibration_hold, calibration_tdc_rst;
    logic [1:0]  calibration_laps;

    // The control registers hold still while converting, on control_clk.
    logic       control_clk;
    logic [1:0] reset_sync;
    logic       reset_n;

    // The synchroniser sits on the control clock, which is open from the
    // assertion of rst_n until the first conversion.
    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // After the release the controller holds for one clock, then calibrates
    // or, with cal_skip, converts.
    assign load_weights = (reset_n && !calibrating && !converting && cal_skip) || calibration_over;

    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            calibrating <= 1'b0;
            cal_error   <= 1'b0;
        end else if (load_weights) begin
            calibrating <= 1'b0;
            cal_error   <= calibration_failed;
        end else if (!converting) begin
            calibrating <= 1'b1;
        end
    end

    // converting closes the control clock, so it sits on clk itself. It is
    // cleared by rst_n directly and set no earlier than two clocks after
    // the release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            converting <= 1'b0;
        else if (load_weights)
            converting <= 1'b1;
    end

    assign cal_done = converting;

    // ---------------------------------------------------------------- conversion clock

    // step counts the clocks of a conversion as a Johnson counter, so that
    // one flop is clocked at each edge and each clock is told by two
    // adjacent bits. this_clock is one-hot on the clock now running, 0 to
    // 15, and next_clock on the clock that starts at the coming edge, or
    // zero where no conversion clock starts.
    logic [7:0]  step;
    logic [15:0] this_clock;
    logic [15:0] next_clock;
    logic        starting;

    localparam logic [7:0] STEP_LAST = 8'b10000000;

    assign this_clock[0] = !step[7] && !step[0];
    assign this_clock[8] = step[7] && step[0];

    for (genvar n = 1; n < 8; n++) begin : g_clock
        assign this_clock[n]     = step[n - 1] && !step[n];
        assign this_clock[n + 8] = !step[n - 1] && step[n];
    end

    assign starting   = load_weights;
    assign next_clock = starting   ? 16'd1
                      : converting ? {this_clock[14:0], this_clock[15]}
                      :              16'd0;

    // Bit i rises after clock i and falls after clock i + 8.
    logic [7:0] step_clk;
    logic [7:0] step_enable;

    assign step_enable = {8{starting || !reset_n}}
                       | ({8{converting}} & (this_clock[15:8] | this_clock[7:0]));

    for (genvar i = 0; i < 8; i++) begin : g_step
        logic step_bit;

        always_ff @(posedge step_clk[i] or negedge reset_n) begin
            if (!reset_n)
                step_bit <= STEP_LAST[i];
            else
                step_bit <= !starting && !step_bit;
        end

        assign step[i] = step_bit;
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
    // the scaled measured weights after a calibration. Its clocks run only
    // where a calibration writes it, so it is frozen while converting.
    logic [WEIGHT_BITS-1:0] weight [11];
    logic [ACC_BITS-1:0]    code_base;

    logic                   weight_write;
    logic [3:0]             weight_index;
    logic                   base_write;

    // ---------------------------------------------------------------- calibration sequence

    // A measurement runs one polarity: top plates held at vcmt with the
    // bottom plates in their start state, top plates released, then the
    // bottom plates move to their end state while act and the TDC run.
    typedef enum logic [2:0] {
        CAL_TOP,
        CAL_FLOAT,
        CAL_RUN,
        CAL_WORK,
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

    cal_phase_t             phase, phase_next;
    stage_t                 stage, stage_next;
    logic                   second_reference, second_reference_next;
    logic [3:0]             bit_index, bit_index_next;
    logic [REPEAT_BITS-1:0] repeat_count, repeat_count_next;
    logic                   polarity, polarity_next;
    logic                   retried, retried_next;
    logic [TIMER_BITS-1:0]  timer, timer_next;
    logic [1:0]             cal_laps, cal_laps_next;
    logic                   failed, failed_next;

    logic measured;
    logic overflowed;
    logic capture_first;
    logic capture_pair;
    logic pair_short;
    logic work_done;
    logic work_failed;

    assign measured      = phase == CAL_RUN && tdc_met && !tdc_ovf;
    assign overflowed    = phase == CAL_RUN && (tdc_ovf || timer == TIMER_BITS'(TIMEOUT_CLOCKS));
    assign capture_first = measured && !polarity;
    assign capture_pair  = measured && polarity;

    // ------------------------------------------------ sequence control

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
                        phase_next = CAL_WORK;
                    else
                        phase_next = CAL_TOP;
                    failed_next  = retried;
                    retried_next = 1'b1;
                    timer_next   = '0;
                end else if (measured) begin
                    phase_next    = CAL_TOP;
                    retried_next  = 1'b0;
                    timer_next    = '0;
                    polarity_next = !polarity;
                    if (polarity) begin
                        case (stage)
                            // The lap search reads the raw 1 LSB pair, c0 included,
                            // because c0 is not known yet. The pair is 2 (x + c0)
                            // for x counts a LSB, so SEARCH_PAIR = 2 (16 + 4) gives
                            // at least 16 counts a LSB up to a zero count of 4.
                            STAGE_SEARCH:
                                if (pair_short && cal_laps != 2'(LAPS_LAST)) begin
                                    cal_laps_next = cal_laps + 1'b1;
                                end else begin
                                    stage_next            = STAGE_REFERENCE;
                                    second_reference_next = 1'b0;
                                    repeat_count_next     = '0;
                                end

                            STAGE_REFERENCE: begin
                                second_reference_next = !second_reference;
                                if (second_reference) begin
                                    repeat_count_next = repeat_count + 1'b1;
                                    if (repeat_count == REPEAT_BITS'(REPEAT_REF - 1))
                                        phase_next = CAL_WORK;
                                end
                            end

                            default: begin
                                repeat_count_next = repeat_count + 1'b1;
                                if (repeat_count == REPEAT_BITS'(REPEAT_RES - 1))
                                    phase_next = CAL_WORK;
                            end
                        endcase
                    end
                end

            // The arithmetic of a stage runs here, with the plates idle.
            CAL_WORK:
                if (work_done) begin
                    repeat_count_next = '0;
                    timer_next        = '0;
                    if (work_failed) begin
                        phase_next  = CAL_FINISH;
                        failed_next = 1'b1;
                    end else if (stage == STAGE_REFERENCE) begin
                        phase_next     = CAL_TOP;
                        stage_next     = STAGE_RESIDUE;
                        bit_index_next = 4'd1;
                    end else if (bit_index == 4'd10) begin
                        phase_next = CAL_FINISH;
                    end else begin
                        phase_next     = CAL_TOP;
                        bit_index_next = bit_index + 1'b1;
                    end
                end

            default: ;
        endcase
    end

    assign calibration_over   = calibrating && phase == CAL_FINISH;
    assign calibration_failed = failed;

    // ------------------------------------------------ calibration clock

    logic cal_clk;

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
        calibration_mid_p   = ~(rising | falling);
        calibration_top     = !running && !(phase_next == CAL_FLOAT);
        calibration_act     = running;
        calibration_hold    = running || phase_next == CAL_FLOAT || phase == CAL_RUN;
        calibration_tdc_rst = !running;
        calibration_laps    = cal_laps_next;
    end

    // ---------------------------------------------------------------- calibration arithmetic

    // One adder serves every step. A measured edge takes it for the signed
    // count, and the updates of a pair follow in the clocks before the next
    // pair, stalled by the capture of a first polarity. The stage results
    // are then formed by shift-and-add products and non-restoring divisions.
    //
    // Fixed point: c0 in Q.4 counts; pair sums as 2N in counts; residue sums
    // as 32 N (2N in Q.4); gain reciprocal scaled by 2^34; weights Q.8.
    //
    //   c0        = (8 |numerator| + votes / 2) / votes, signed as numerator
    //   F         = 16 span - c0 balance
    //   rF        = (2^34 R_ref + R_res F / 2) / (R_res F)
    //   residue   = (|E| rF + 2^25) / 2^26, signed as the residue sum E
    //   Wk        = weights of the residue code + residue
    //   rS        = (2^40 + sum(W) / 2) / sum(W)
    //   scaled W  = (W rS + 2^22) / 2^23
    //   code_base = CODE_BASE_START - (W1 + ... + W10)
    typedef enum logic [5:0] {
        WORK_IDLE,
        WORK_FIRST_SUM,
        WORK_FIRST_BALANCE,
        WORK_SECOND_SUM,
        WORK_SECOND_BALANCE,
        WORK_VOTE_FIRST,
        WORK_VOTE_SECOND,
        WORK_OFFSET_LOAD,
        WORK_OFFSET_DIVIDE,
        WORK_OFFSET_SIGN,
        WORK_GAIN_OFFSET,
        WORK_GAIN_BALANCE,
        WORK_GAIN_SPAN,
        WORK_GAIN_PRODUCT,
        WORK_GAIN_CHECK,
        WORK_GAIN_REPEAT,
        WORK_GAIN_LOAD,
        WORK_GAIN_FIT,
        WORK_GAIN_DIVIDE,
        WORK_GAIN_RECIPROCAL,
        WORK_RESIDUE,
        WORK_RESIDUE_FIRST,
        WORK_RESIDUE_SECOND,
        WORK_WEIGHT_ABS,
        WORK_WEIGHT_PRODUCT,
        WORK_WEIGHT_MAGNITUDE,
        WORK_WEIGHT_CODE,
        WORK_WEIGHT_STORE,
        WORK_TOTAL,
        WORK_TOTAL_LOAD,
        WORK_TOTAL_FIT,
        WORK_TOTAL_DIVIDE,
        WORK_TOTAL_RECIPROCAL,
        WORK_SCALE_LOAD,
        WORK_SCALE_PRODUCT,
        WORK_SCALE_STORE,
        WORK_BASE,
        WORK_REVERT
    } work_t;

    // s1 - s2 of a pair from its two leads, with s = +1 when line 1 leads
    function automatic logic signed [2:0] lead_balance(input logic [1:0] leads);
        case (leads)
            2'b10:   return 3'sd2;
            2'b01:   return -3'sd2;
            default: return 3'sd0;
        endcase
    endfunction

    work_t                 work, work_next;
    logic [5:0]            count, count_next;
    logic [3:0]            index, index_next;

    // accumulator, shifter and factor are the product and division registers
    // {A, Q, M}. The accumulator also holds the residue sum of a bit.
    logic signed [32:0]    accumulator, accumulator_next;
    logic [31:0]           shifter, shifter_next;
    logic [31:0]           factor, factor_next;
    logic                  negative, negative_next;

    logic                  first_lead, first_lead_next;
    logic signed [9:0]     first_term, first_term_next;
    logic [1:0]            first_leads, first_leads_next;
    logic [1:0]            pair_leads, pair_leads_next;
    logic signed [9:0]     first_difference, first_difference_next;
    logic signed [9:0]     difference, difference_next;

    // span = sum of 2 (N2 - N1) and balance = sum of 2 (a2 - a1) over the
    // reference repeats; numerator and votes give c0.
    logic signed [17:0]    span, span_next;
    logic signed [9:0]     balance, balance_next;
    logic signed [19:0]    numerator, numerator_next;
    logic [7:0]            votes, votes_next;
    logic signed [15:0]    offset, offset_next;
    logic [ACC_BITS-1:0]   code_base_next;

    logic signed [ALU_BITS-1:0] operand_a, operand_b, alu_sum;
    logic                       subtract;

    // A repeat gives 2 D1 - D2 = 2 d c0 with d = 2 a1 - a2 in -3 to 3, the
    // balances being s1 - s2 = 2 a. The numerator sums sign(d) (2 D1 - D2)
    // and votes sums |d|, so that c0 takes one division at the end.
    logic signed [2:0]  repeat_vote;
    logic [1:0]         vote_weight;
    logic               voted;
    logic               vote_up;

    assign repeat_vote = lead_balance(first_leads) - (lead_balance(pair_leads) >>> 1);
    assign vote_weight = 2'(vote_up ? repeat_vote : -repeat_vote);
    assign voted       = repeat_vote != 0;
    assign vote_up     = repeat_vote > 0;

    // ------------------------------------------------ adder

    logic [10:0]            code_mask;
    logic [WEIGHT_BITS-1:0] weight_read;

    assign code_mask   = residue_code(bit_index);
    assign weight_read = weight[index];
    assign alu_sum     = operand_a + (operand_b ^ {ALU_BITS{subtract}}) + ALU_BITS'(subtract);

    // The products add the factor where the low shifter bit is set, and the
    // code sum adds the weights of the residue code.
    logic multiplying;
    logic signed [ALU_BITS-1:0] factor_term;
    logic signed [ALU_BITS-1:0] weight_term;

    assign multiplying = work == WORK_GAIN_PRODUCT || work == WORK_GAIN_REPEAT
                      || work == WORK_WEIGHT_PRODUCT || work == WORK_SCALE_PRODUCT;
    assign factor_term = shifter[0] || !multiplying ? ALU_BITS'(factor) : '0;
    assign weight_term = code_mask[index] || work != WORK_WEIGHT_CODE ? ALU_BITS'(weight_read) : '0;

    localparam logic signed [ALU_BITS-1:0] NONE = '0;

    // operand a, operand b, subtract
    always_comb begin : operands
        {operand_a, operand_b, subtract} = {NONE, NONE, 1'b0};

        // In the search the first term is taken less SEARCH_PAIR, so that
        // the sign of the pair is the comparison.
        if (capture_first) begin
            operand_a = stage == STAGE_SEARCH ? -ALU_BITS'(SEARCH_PAIR) : NONE;
            operand_b = ALU_BITS'(cal_count);
            subtract  = !cal_lead;
        end else if (capture_pair) begin
            {operand_a, operand_b, subtract} = {ALU_BITS'(first_term), ALU_BITS'(cal_count), cal_lead};
        end else begin
            case (work)
                // span -= D1, balance -= s1 - s2 of the first reference;
                // span += D2, balance += s1 - s2 of the second
                WORK_FIRST_SUM:        {operand_a, operand_b, subtract} = {ALU_BITS'(span), ALU_BITS'(first_difference), 1'b1};
                WORK_FIRST_BALANCE:    {operand_a, operand_b, subtract} = {ALU_BITS'(balance), ALU_BITS'(lead_balance(first_leads)), 1'b1};
                WORK_SECOND_SUM:       {operand_a, operand_b} = {ALU_BITS'(span), ALU_BITS'(difference)};
                WORK_SECOND_BALANCE:   {operand_a, operand_b} = {ALU_BITS'(balance), ALU_BITS'(lead_balance(pair_leads))};

                // numerator += vote (2 D1 - D2), one term at a time
                WORK_VOTE_FIRST:       {operand_a, operand_b, subtract} = {ALU_BITS'(numerator), ALU_BITS'(first_difference) <<< 1, !vote_up};
                WORK_VOTE_SECOND:      {operand_a, operand_b, subtract} = {ALU_BITS'(numerator), ALU_BITS'(difference), vote_up};

                // 8 |numerator| + votes / 2, then c0 with the numerator's sign
                WORK_OFFSET_LOAD:      {operand_a, operand_b, subtract} = {ALU_BITS'(votes >> 1), ALU_BITS'(numerator) <<< 3, numerator < 0};
                WORK_OFFSET_SIGN:      {operand_b, subtract} = {ALU_BITS'(shifter), numerator < 0};

                // |c0|, |balance| and 16 span, then 16 span - c0 balance
                WORK_GAIN_OFFSET:      {operand_b, subtract} = {ALU_BITS'(offset), offset < 0};
                WORK_GAIN_BALANCE:     {operand_b, subtract} = {ALU_BITS'(balance), balance < 0};
                WORK_GAIN_SPAN:        operand_b = ALU_BITS'(span) <<< 4;
                WORK_GAIN_PRODUCT:     {operand_a, operand_b, subtract} = {ALU_BITS'(accumulator), factor_term, (offset < 0) == (balance < 0)};
                WORK_GAIN_REPEAT:      {operand_a, operand_b} = {ALU_BITS'(accumulator), factor_term};

                // 32 N = 16 D - (s1 - s2) c0, with c0 in Q.4, taken as
                // 16 D - s1 c0 + s2 c0
                WORK_RESIDUE:          {operand_a, operand_b} = {ALU_BITS'(accumulator), ALU_BITS'(difference) <<< 4};
                WORK_RESIDUE_FIRST:    {operand_a, operand_b, subtract} = {ALU_BITS'(accumulator), ALU_BITS'(offset), pair_leads[1]};
                WORK_RESIDUE_SECOND:   {operand_a, operand_b, subtract} = {ALU_BITS'(accumulator), ALU_BITS'(offset), !pair_leads[0]};

                // The partial products run above 2^32, so they are taken
                // unsigned.
                WORK_WEIGHT_PRODUCT,
                WORK_SCALE_PRODUCT:    {operand_a, operand_b} = {1'b0, accumulator, factor_term};

                // Non-restoring: a negative remainder is carried to the next
                // step, which adds the divisor back.
                WORK_OFFSET_DIVIDE,
                WORK_GAIN_DIVIDE,
                WORK_TOTAL_DIVIDE:     {operand_a, operand_b, subtract} = {accumulator, shifter[31], factor_term, !accumulator[32]};
                WORK_GAIN_FIT,
                WORK_TOTAL_FIT:        {operand_a, operand_b, subtract} = {ALU_BITS'(accumulator), factor_term, 1'b1};

                WORK_GAIN_CHECK,
                WORK_GAIN_LOAD,
                WORK_TOTAL_LOAD,
                WORK_WEIGHT_MAGNITUDE,
                WORK_SCALE_STORE:      operand_a = ALU_BITS'(accumulator);
                WORK_GAIN_RECIPROCAL,
                WORK_TOTAL_RECIPROCAL: operand_b = ALU_BITS'(shifter);

                WORK_WEIGHT_ABS:       {operand_b, subtract} = {ALU_BITS'(accumulator), accumulator < 0};
                WORK_WEIGHT_STORE:     {operand_a, operand_b, subtract} = {ALU_BITS'(accumulator), ALU_BITS'(shifter), negative};
                WORK_WEIGHT_CODE,
                WORK_TOTAL:            {operand_a, operand_b} = {ALU_BITS'(accumulator), weight_term};
                WORK_BASE:             {operand_a, operand_b, subtract} = {ALU_BITS'(accumulator), weight_term, 1'b1};
                WORK_SCALE_LOAD:       operand_b = weight_term;
                WORK_REVERT:           operand_b = ALU_BITS'(design_weight(index));
                default: ;
            endcase
        end
    end

    // ------------------------------------------------ steps

    // A step goes on to the next one in the list, apart from the branches
    // below. Product and division steps repeat for their length, which is
    // loaded by the step before, and the sums over the weights repeat up to
    // C10.
    function automatic logic [5:0] loop_length(input work_t w);
        case (w)
            WORK_OFFSET_LOAD, WORK_GAIN_FIT, WORK_TOTAL_FIT: return 6'd32;
            WORK_GAIN_SPAN:  return 6'd9;
            WORK_GAIN_CHECK: return 6'd7;
            WORK_WEIGHT_ABS: return 6'd26;
            WORK_SCALE_LOAD: return 6'd23;
            default:         return 6'd0;
        endcase
    endfunction

    logic counting;
    logic indexing;
    logic failing;
    logic last_index;

    assign counting   = work == WORK_OFFSET_DIVIDE || work == WORK_GAIN_DIVIDE || work == WORK_TOTAL_DIVIDE
                     || multiplying;
    assign indexing   = work == WORK_WEIGHT_CODE || work == WORK_TOTAL || work == WORK_BASE || work == WORK_REVERT;
    assign last_index = index == 4'd10;

    always_comb begin : steps
        work_next             = work;
        count_next            = count;
        index_next            = index;
        accumulator_next      = accumulator;
        shifter_next          = shifter;
        factor_next           = factor;
        negative_next         = negative;
        first_lead_next       = first_lead;
        first_term_next       = first_term;
        first_leads_next      = first_leads;
        pair_leads_next       = pair_leads;
        first_difference_next = first_difference;
        difference_next       = difference;
        span_next             = span;
        balance_next          = balance;
        numerator_next        = numerator;
        votes_next            = votes;
        offset_next           = offset;
        code_base_next        = code_base;
        pair_short            = alu_sum < 0;
        failing               = overflowed && retried;
        work_done             = 1'b0;
        work_failed           = 1'b0;
        weight_write          = 1'b0;
        weight_index          = index;
        base_write            = 1'b0;

        if (failing) begin
            work_next = WORK_REVERT;
        end else if (capture_first) begin
            first_lead_next = cal_lead;
            first_term_next = 10'(alu_sum);
        end else if (capture_pair) begin
            if (stage == STAGE_REFERENCE && !second_reference) begin
                first_difference_next = 10'(alu_sum);
                first_leads_next      = {first_lead, cal_lead};
                work_next             = WORK_FIRST_SUM;
            end else if (stage != STAGE_SEARCH) begin
                difference_next = 10'(alu_sum);
                pair_leads_next = {first_lead, cal_lead};
                if (stage == STAGE_REFERENCE)
                    work_next = WORK_SECOND_SUM;
                else
                    work_next = WORK_RESIDUE;
            end
        end else if (work != WORK_IDLE) begin
            // sequence
            if (!(counting && count != 6'd1) && !(indexing && !last_index))
                work_next = work_t'(work + 1'b1);

            case (work)
                WORK_FIRST_BALANCE:
                    work_next = WORK_IDLE;

                // The last pair of a stage goes on to the stage's arithmetic.
                WORK_VOTE_SECOND, WORK_RESIDUE_SECOND:
                    if (phase != CAL_WORK)
                        work_next = WORK_IDLE;
                    else if (work == WORK_VOTE_SECOND && votes == 0)
                        work_next = WORK_GAIN_OFFSET;

                WORK_GAIN_CHECK:
                    failing = accumulator <= 0 || accumulator[32:22] != 0;

                WORK_GAIN_FIT, WORK_TOTAL_FIT:
                    failing = !alu_sum[ALU_BITS-1];

                WORK_GAIN_RECIPROCAL: begin
                    work_done = 1'b1;
                    work_next = WORK_IDLE;
                end

                WORK_WEIGHT_MAGNITUDE:
                    failing = accumulator[32:16] != 0;

                WORK_WEIGHT_STORE: begin
                    failing      = alu_sum <= 0 || alu_sum[ALU_BITS-1:WEIGHT_BITS] != 0;
                    weight_write = !failing;
                    weight_index = bit_index;
                    work_done    = !failing && bit_index != 4'd10;
                    if (work_done)
                        work_next = WORK_IDLE;
                end

                WORK_SCALE_STORE: begin
                    weight_write = 1'b1;
                    if (!last_index)
                        work_next = WORK_SCALE_LOAD;
                end

                WORK_BASE, WORK_REVERT:
                    if (last_index) begin
                        code_base_next = work == WORK_BASE ? alu_sum[ACC_BITS-1:0] : design_base();
                        base_write     = 1'b1;
                        work_done      = 1'b1;
                        work_failed    = work == WORK_REVERT;
                        work_next      = WORK_IDLE;
                    end

                default: ;
            endcase

            // A failed calibration leaves the design weights.
            if (failing)
                work_next = WORK_REVERT;

            weight_write = weight_write || work == WORK_REVERT;

            // results
            if (work == WORK_FIRST_SUM || work == WORK_SECOND_SUM)
                span_next = 18'(alu_sum);
            if (work == WORK_FIRST_BALANCE || work == WORK_SECOND_BALANCE)
                balance_next = 10'(alu_sum);
            if ((work == WORK_VOTE_FIRST || work == WORK_VOTE_SECOND) && voted)
                numerator_next = 20'(alu_sum);
            if (work == WORK_VOTE_FIRST && voted)
                votes_next = votes + 8'(vote_weight);
            if (work == WORK_OFFSET_SIGN)
                offset_next = 16'(alu_sum);
            if (work == WORK_WEIGHT_ABS)
                negative_next = accumulator < 0;

            case (work)
                WORK_RESIDUE, WORK_RESIDUE_FIRST, WORK_RESIDUE_SECOND, WORK_GAIN_SPAN,
                WORK_GAIN_PRODUCT, WORK_GAIN_REPEAT, WORK_OFFSET_DIVIDE, WORK_GAIN_DIVIDE,
                WORK_TOTAL_DIVIDE, WORK_WEIGHT_CODE, WORK_TOTAL, WORK_BASE:
                    accumulator_next = 33'(alu_sum);
                WORK_WEIGHT_PRODUCT, WORK_SCALE_PRODUCT:
                    accumulator_next = 33'(alu_sum[ALU_BITS-1:1]);
                WORK_OFFSET_LOAD, WORK_GAIN_CHECK, WORK_GAIN_RECIPROCAL, WORK_TOTAL_RECIPROCAL,
                WORK_WEIGHT_MAGNITUDE, WORK_WEIGHT_STORE:
                    accumulator_next = '0;
                // The dividends 2^34 R_ref + R_res F / 2 and 2^40 + sum(W) / 2
                // carry 4 R_ref and 2^8 above bit 31, so their divisions
                // start from those as the remainder. A quotient of 2^32 or
                // more shows as that remainder reaching the divisor.
                WORK_GAIN_LOAD:   accumulator_next = 33'(REPEAT_REF << 2);
                WORK_TOTAL_LOAD:  accumulator_next = 33'(1 << 8);
                // Each product step halves the accumulator, so the rounding
                // halves of (E rF + 2^25) / 2^26 and (W rS + 2^22) / 2^23 go
                // in at the start.
                WORK_WEIGHT_ABS:  accumulator_next = 33'(1 << 25);
                WORK_SCALE_LOAD:  accumulator_next = 33'(1 << 22);
                WORK_SCALE_STORE: accumulator_next = 33'(CODE_BASE_START);
                default: ;
            endcase

            case (work)
                WORK_OFFSET_LOAD, WORK_GAIN_BALANCE, WORK_WEIGHT_ABS, WORK_WEIGHT_MAGNITUDE, WORK_SCALE_LOAD:
                    shifter_next = 32'(alu_sum);
                WORK_GAIN_PRODUCT, WORK_GAIN_REPEAT, WORK_WEIGHT_PRODUCT, WORK_SCALE_PRODUCT:
                    shifter_next = shifter >> 1;
                WORK_OFFSET_DIVIDE, WORK_GAIN_DIVIDE, WORK_TOTAL_DIVIDE:
                    shifter_next = {shifter[30:0], !alu_sum[ALU_BITS-1]};
                WORK_GAIN_CHECK:
                    shifter_next = 32'(REPEAT_RES);
                WORK_GAIN_LOAD, WORK_TOTAL_LOAD:
                    shifter_next = 32'(accumulator[31:1]);
                default: ;
            endcase

            if (work == WORK_OFFSET_LOAD)
                factor_next = 32'(votes);
            else if (work == WORK_GAIN_PRODUCT || work == WORK_GAIN_REPEAT)
                factor_next = factor << 1;
            else if (work == WORK_GAIN_OFFSET || work == WORK_GAIN_CHECK || work == WORK_GAIN_LOAD
                  || work == WORK_TOTAL_LOAD || work == WORK_GAIN_RECIPROCAL || work == WORK_TOTAL_RECIPROCAL)
                factor_next = 32'(alu_sum);

            // loop counters
            count_next = counting ? count - 1'b1 : loop_length(work);
            if (indexing || work == WORK_SCALE_STORE)
                index_next = index + 1'b1;
            if (work == WORK_WEIGHT_MAGNITUDE || work == WORK_WEIGHT_STORE || (work == WORK_TOTAL && last_index))
                index_next = '0;
            else if (work == WORK_SCALE_STORE && last_index)
                index_next = 4'd1;
        end

        if (failing)
            index_next = '0;
    end

    // ------------------------------------------------ datapath registers

    always_ff @(posedge cal_clk or negedge reset_n) begin
        if (!reset_n) begin
            work             <= WORK_IDLE;
            count            <= '0;
            index            <= '0;
            accumulator      <= '0;
            shifter          <= '0;
            factor           <= '0;
            negative         <= 1'b0;
            first_lead       <= 1'b0;
            first_term       <= '0;
            first_leads      <= '0;
            pair_leads       <= '0;
            first_difference <= '0;
            difference       <= '0;
            span             <= '0;
            balance          <= '0;
            numerator        <= '0;
            votes            <= '0;
            offset           <= '0;
        end else if (calibrating) begin
            work             <= work_next;
            count            <= count_next;
            index            <= index_next;
            accumulator      <= accumulator_next;
            shifter          <= shifter_next;
            factor           <= factor_next;
            negative         <= negative_next;
            first_lead       <= first_lead_next;
            first_term       <= first_term_next;
            first_leads      <= first_leads_next;
            pair_leads       <= pair_leads_next;
            first_difference <= first_difference_next;
            difference       <= difference_next;
            span             <= span_next;
            balance          <= balance_next;
            numerator        <= numerator_next;
            votes            <= votes_next;
            offset           <= offset_next;
        end
    end

    // Each weight and code_base has its own clock, which runs only where it
    // is written, so the bank needs no hold multiplexers.
    logic [10:0] weight_clk, weight_enable;
    logic        base_clk;

    for (genvar j = 0; j < 11; j++) begin : g_weight
        logic [WEIGHT_BITS-1:0] value;

        assign weight_enable[j] = calibrating && weight_write && weight_index == 4'(j);

        always_ff @(posedge weight_clk[j] or negedge reset_n) begin
            if (!reset_n)
                value <= design_weight(4'(j));
            else
                value <= alu_sum[WEIGHT_BITS-1:0];
        end

        assign weight[j] = value;
    end

    always_ff @(posedge base_clk or negedge reset_n) begin
        if (!reset_n)
            code_base <= design_base();
        else
            code_base <= code_base_next;
    end

    // ---------------------------------------------------------------- bottom-plate switches

    // The n side mirrors the p side, so three flops a bit drive the six
    // switches. In conversion the mid flop is clocked at the end of sampling
    // and at the edge that switches the bit, and the side flops at that edge
    // and at the start of sampling, where they clear. C0 only goes to mid
    // and back. In calibration every switch clock runs.
    logic [10:0] side_clk, mid_clk;
    logic [10:0] side_enable, mid_enable;

    for (genvar j = 0; j < 11; j++) begin : g_switch
        logic up_q, dn_q, mid_q;

        assign side_enable[j] = calibrating || starting || !reset_n
                             || (converting && j != 0 && (next_clock[0] || next_clock[15 - j]));
        assign mid_enable[j]  = calibrating || starting || !reset_n
                             || (converting && (next_clock[4] || next_clock[j == 0 ? 0 : 15 - j]));

        always_ff @(posedge side_clk[j] or negedge reset_n) begin
            if (!reset_n) begin
                up_q <= 1'b0;
                dn_q <= 1'b0;
            end else if (calibrating && !calibration_over) begin
                up_q <= calibration_up_p[j];
                dn_q <= calibration_dn_p[j];
            end else begin
                up_q <= decision && next_clock[15 - j];
                dn_q <= !decision && next_clock[15 - j];
            end
        end

        always_ff @(posedge mid_clk[j] or negedge reset_n) begin
            if (!reset_n)
                mid_q <= 1'b0;
            else if (calibrating && !calibration_over)
                mid_q <= calibration_mid_p[j];
            else
                mid_q <= next_clock[4];
        end

        assign up_p[j]  = up_q;
        assign dn_n[j]  = up_q;
        assign dn_p[j]  = dn_q;
        assign up_n[j]  = dn_q;
        assign mid_p[j] = mid_q;
        assign mid_n[j] = mid_q;
    end

    // ---------------------------------------------------------------- sampling and comparator requests

    // In conversion each request is clocked only at the two edges where it
    // moves: smp_req at 0 and 4, act_req at 4 and 15, dout_valid at 15 and 0.
    logic [2:0] request, request_next, request_edges;

    assign request_edges = {next_clock[15] || next_clock[0],
                            next_clock[4] || next_clock[15],
                            next_clock[0] || next_clock[4]};

    always_comb begin
        request_next = request;
        if (calibrating && !calibration_over)
            request_next[1:0] = {calibration_act, 1'b0};
        else if (converting || starting)
            request_next[1:0] = {next_clock[4], next_clock[0]};
        request_next[2] = converting && next_clock[15];
    end

    logic [2:0] request_clk;

    for (genvar r = 0; r < 3; r++) begin : g_request
        logic request_bit;

        always_ff @(posedge request_clk[r] or negedge reset_n) begin
            if (!reset_n)
                request_bit <= 1'b0;
            else
                request_bit <= request_next[r];
        end

        assign request[r] = request_bit;
    end

    assign {dout_valid, act_req, smp_req} = request;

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

    // ---------------------------------------------------------------- output code

    // raw takes b1 to b10 from up_p of C1 to C10 and b0 from the decision
    // at the edge that raises dout_valid. dout is formed from raw without a
    // register, so the adders move once a conversion, and it reads zero
    // until the first conversion after a reset:
    // dout = (2 sum(b W) + 256 b0 + code_base) / 64 in Q.8, clipped.
    // dout is not glitch-free. It settles within the clock in which
    // dout_valid rises and is to be read from the next edge on.
    logic                       summing;
    logic                       converted;
    logic signed [ACC_BITS-1:0] shifted_sum;
    logic signed [ACC_BITS-1:0] code_wide;
    logic [11:0]                code;
    logic                       output_clk;

    assign summing = converting && next_clock[15];

    always_ff @(posedge output_clk or negedge reset_n) begin
        if (!reset_n) begin
            raw       <= '0;
            converted <= 1'b0;
        end else begin
            raw       <= {up_p[10:1], decision};
            converted <= 1'b1;
        end
    end

    always_comb begin
        shifted_sum = $signed(code_base + (ACC_BITS'(raw[0]) << 8));
        for (int j = 1; j < 11; j++)
            shifted_sum = shifted_sum + ((ACC_BITS'(weight[j]) & {ACC_BITS{raw[j]}}) << 1);
    end

    assign code_wide = shifted_sum >>> 6;
    assign code      = (code_wide < 0)    ? 12'd0
                     : (code_wide > 4095) ? 12'd4095
                     : code_wide[11:0];
    assign dout      = converted ? code : 12'd0;

    // ---------------------------------------------------------------- clock gates

    // Every gate also runs in reset, so that a two-state simulator loads the
    // reset values (design notes, 1.1).
    localparam int GATES = 1 + 8 + 1 + 11 + 1 + 11 + 11 + 3 + 1;

    logic [GATES-1:0] gate_enable;
    logic [GATES-1:0] gated_clk;

    assign gate_enable = {summing || !reset_n,
                          {3{!converting || !reset_n}} | request_edges,
                          mid_enable,
                          side_enable,
                          (calibrating && base_write) || !reset_n,
                          weight_enable | {11{!reset_n}},
                          calibrating || !reset_n,
                          step_enable,
                          !converting};

    assign {output_clk, request_clk, mid_clk, side_clk, base_clk, weight_clk, cal_clk, step_clk, control_clk} = gated_clk;

    for (genvar g = 0; g < GATES; g++) begin : g_gate
        madtdc_clock_gate gate (
            .clk       (clk),
            .stop      (!gate_enable[g]),
            .gated_clk (gated_clk[g])
        );
    end

endmodule
