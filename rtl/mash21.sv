// ------------------------------------------------------------------
// mash21.sv  MASH 2-1 modulator for the 2/3 divider chain
// ------------------------------------------------------------------
`timescale 1ns/1ps

module mash21 #(
    parameter logic [22:0] LFSR_SEED  = 23'h5A5A5A,
    parameter logic [24:0] RESET_WORD = {5'd26, 20'hAAAAB},
    parameter int          STEP_FRAC  = 131072
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               fall_rst_n,
    input  logic [24:0]        word_new,
    input  logic               word_load,
    input  logic               dither_next,
    input  logic               hold,
    input  logic               step_on,
    input  logic signed [20:0] step_frac,
    output logic [3:0]         p,
    output logic               range_error,
    output logic signed [23:0] mash_err
);

    // ---------------------------------------------------------------
    // Step capture on the falling edge
    // ---------------------------------------------------------------
    // The step comes from the REF domain. It is taken on the falling edge,
    // because in lock FB rises close to REF and a rising-edge capture would
    // sit on the data change. A step raised at REF edge r reaches P at FB
    // edge r+1 and first moves FB edge r+2. Only half a cycle is left after
    // the capture, so every result is formed for no step and for a step of
    // +STEP_FRAC and -STEP_FRAC, and the capture only selects.
    logic step_on_q;
    logic step_negative;
    logic step_unknown;

    always_ff @(negedge clk or negedge fall_rst_n) begin
        if (!fall_rst_n) begin
            step_on_q     <= 1'b0;
            step_negative <= 1'b0;
            step_unknown  <= 1'b0;
        end else begin
            step_on_q     <= step_on;
            step_negative <= step_frac[20];
            step_unknown  <= step_on && step_frac != 21'(STEP_FRAC) && step_frac != -21'(STEP_FRAC);
        end
    end

    // ---------------------------------------------------------------
    // Input word, one cycle ahead
    // ---------------------------------------------------------------
    // The word, the dither bit and e1_2 of the next cycle are known now, so
    // the three candidate inputs x + dither - e1_2 are registered a cycle
    // early. The handshake holds word_new for two FB cycles before
    // word_load, so its sums with the step are registered by then, and the
    // load flag selects only after the adders.
    localparam logic signed [27:0] STEP_WORD  = 28'(STEP_FRAC);
    localparam logic signed [27:0] RESET_FULL = $signed({3'b000, RESET_WORD});

    logic [22:0]        lfsr;
    logic               dither_bit_next;
    logic [24:0]        word;
    logic               dither_bit;
    logic signed [27:0] taken_zero;
    logic signed [27:0] taken_plus;
    logic signed [27:0] taken_minus;
    logic signed [27:0] kept_zero;
    logic signed [27:0] kept_plus;
    logic signed [27:0] kept_minus;
    logic [27:0]        lagged;
    logic [27:0]        rounding;
    logic [19:0]        e1_1;
    logic signed [27:0] input_zero;
    logic signed [27:0] input_plus;
    logic signed [27:0] input_minus;

    assign dither_bit_next = hold ? LFSR_SEED[0] : (lfsr[22] ^ lfsr[17]);
    assign dither_bit      = dither_next & dither_bit_next;

    // -e1_2 of the next cycle is today's e1_1, or zero after a held cycle
    assign lagged          = ~{8'd0, hold ? 20'd0 : e1_1};
    assign rounding        = {26'd0, dither_bit, !dither_bit};

    // x + dither - e1_2 as x + ~e1_2 + dither + 1, in carry-save form and
    // then through one fast adder
    function automatic logic [27:0] prepare(input logic [27:0] x, input logic [27:0] lagged,
                                            input logic [27:0] rounding);
        logic [27:0] sum;
        logic [27:0] carry;
        sum   = x ^ lagged ^ rounding;
        carry = ((x & lagged) | (x & rounding) | (lagged & rounding)) << 1;
        return sum + carry;
    endfunction

    // Both words are summed and the load flag selects last. The select is
    // written as gates, so synthesis cannot move it in front of the adders.
    function automatic logic [27:0] choose(input logic select, input logic [27:0] taken,
                                           input logic [27:0] kept);
        return (taken & {28{select}}) | (kept & {28{!select}});
    endfunction

    // word_new is sampled on every edge without reset, and is only used
    // once it has been steady for a cycle.
    always_ff @(posedge clk) begin
        taken_zero  <= $signed({3'b000, word_new});
        taken_plus  <= $signed({3'b000, word_new}) + STEP_WORD;
        taken_minus <= $signed({3'b000, word_new}) - STEP_WORD;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr        <= LFSR_SEED;
            word        <= RESET_WORD;
            kept_zero   <= RESET_FULL;
            kept_plus   <= RESET_FULL + STEP_WORD;
            kept_minus  <= RESET_FULL - STEP_WORD;
            input_zero  <= RESET_FULL;
            input_plus  <= RESET_FULL + STEP_WORD;
            input_minus <= RESET_FULL - STEP_WORD;
        end else begin
            lfsr        <= hold ? LFSR_SEED : {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            if (word_load) begin
                word       <= word_new;
                kept_zero  <= taken_zero;
                kept_plus  <= taken_plus;
                kept_minus <= taken_minus;
            end
            input_zero  <= choose(word_load, prepare(taken_zero, lagged, rounding),
                                  prepare(kept_zero, lagged, rounding));
            input_plus  <= choose(word_load, prepare(taken_plus, lagged, rounding),
                                  prepare(kept_plus, lagged, rounding));
            input_minus <= choose(word_load, prepare(taken_minus, lagged, rounding),
                                  prepare(kept_minus, lagged, rounding));
        end
    end

    // ---------------------------------------------------------------
    // State
    // ---------------------------------------------------------------
    logic [19:0] e2_1, e2_2;
    logic        y2_1, y2_2;

    // ---------------------------------------------------------------
    // Candidate next states
    // ---------------------------------------------------------------
    // Stage one keeps second-order error feedback and stage two is a
    // first-order accumulator:
    //   v = x + 2 e1_1 - e1_2            e1 = v mod 1
    //   w = v + e2_1 + y2_2 - 2 y2_1     e2 = w mod 1, modulus = floor(w)
    // The running sum of (modulus - input) equals -(e2 - 2 e2_1 + e2_2) and
    // leaves as mash_err in VCO periods, 16 fractional bits in 24. The value
    // registered at FB edge k is the lateness of FB edge k+1 caused by
    // quantisation (positive means late).
    //
    // With x - e1_2 registered, only the fractions need a long carry chain.
    // Their carries out (0 to 2) pick one of three moduli formed beside them
    // from the integer bits. y2 is the carry of e1 + e2_1, the difference of
    // the two carries. The carry-save step is written out, because a
    // multi-operand sum is otherwise mapped with a rippled final adder.
    typedef struct packed {
        logic [19:0]        e1;
        logic [19:0]        e2;
        logic               y2;
        logic [3:0]         p;
        logic               range_error;
        logic signed [23:0] mash_err;
    } next_t;

    typedef struct packed {
        logic [19:0] e1_1;
        logic [19:0] e2_1;
        logic [19:0] e2_2;
        logic        y2_1;
        logic        y2_2;
    } state_t;

    function automatic logic [4:0] saturate(input logic signed [7:0] modulus);
        // An out-of-range modulus is saturated to 23 or 31 and flagged. A
        // wrap from 32 to 16 would end a cycle 16 VCO periods early and slip.
        if (modulus < 8'sd23)
            return {4'd7, 1'b1};
        else if (modulus > 8'sd31)
            return {4'd15, 1'b1};
        else
            return {4'(modulus - 8'sd16), 1'b0};
    endfunction

    function automatic logic [47:0] compress(input logic [23:0] a, input logic [23:0] b,
                                             input logic [23:0] c);
        return {a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1};
    endfunction

    function automatic next_t candidate(input logic signed [27:0] x, input state_t state);
        logic [23:0]        fraction;
        logic [23:0]        doubled;
        logic [47:0]        w_pair;
        logic [47:0]        d_first;
        logic [47:0]        d_final;
        logic [23:0]        v_low;
        logic [23:0]        w_low;
        logic [23:0]        d;
        logic signed [7:0]  base;
        logic [4:0]         moduli [3];
        next_t              result;

        fraction = {4'd0, x[19:0]};
        doubled  = {4'd0, state.e1_1[18:0], 1'b0};
        w_pair   = compress(fraction, doubled, {4'd0, state.e2_1});
        v_low    = fraction + doubled;
        w_low    = w_pair[47:24] + w_pair[23:0];

        // d = e2_1 - e2_2 - x - 2 e1_1, which is 2 e2_1 - e2_2 - e2 below
        // the integer bits
        d_first  = compress({4'd0, state.e2_1}, ~{4'd0, state.e2_2}, ~fraction);
        d_final  = compress(d_first[47:24], d_first[23:0], ~doubled);
        d        = d_final[47:24] + d_final[23:0] + 24'd3;

        base  = x[27:20] + $signed({7'd0, state.e1_1[19]})
              + $signed({7'd0, state.y2_2}) - $signed({6'd0, state.y2_1, 1'b0});

        for (int c = 0; c < 3; c++)
            moduli[c] = saturate(base + 8'(c));

        result.e1          = v_low[19:0];
        result.e2          = w_low[19:0];
        result.y2          = v_low[20] ^ w_low[20];
        {result.p, result.range_error} = moduli[w_low[21:20]];
        result.mash_err    = $signed({d[23:20] + 4'(w_low[21:20]), d[19:0]}) >>> 4;
        return result;
    endfunction

    state_t state;

    assign state = {e1_1, e2_1, e2_2, y2_1, y2_2};

    next_t next_zero;
    next_t next_plus;
    next_t next_minus;
    next_t next;

    assign next_zero  = candidate(input_zero, state);
    assign next_plus  = candidate(input_plus, state);
    assign next_minus = candidate(input_minus, state);
    assign next       = !step_on_q    ? next_zero
                      : step_negative ? next_minus
                      : next_plus;

    // ---------------------------------------------------------------
    // State and outputs
    // ---------------------------------------------------------------
    // A step of any other size than STEP_FRAC cannot be applied, so it is
    // flagged as a range error rather than ignored.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            e1_1        <= '0;
            e2_1        <= '0;
            e2_2        <= '0;
            y2_1        <= 1'b0;
            y2_2        <= 1'b0;
            p           <= 4'd10;
            range_error <= 1'b0;
            mash_err    <= '0;
        end else if (hold) begin
            e1_1        <= '0;
            e2_1        <= '0;
            e2_2        <= '0;
            y2_1        <= 1'b0;
            y2_2        <= 1'b0;
            p           <= 4'(word[24:20] - 5'd16);
            range_error <= (word[24:20] < 5'd23);
            mash_err    <= '0;
        end else begin
            e1_1        <= next.e1;
            e2_1        <= next.e2;
            e2_2        <= e2_1;
            y2_1        <= next.y2;
            y2_2        <= y2_1;
            p           <= next.p;
            range_error <= next.range_error || step_unknown;
            mash_err    <= next.mash_err;
        end
    end

endmodule
