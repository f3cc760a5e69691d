// ------------------------------------------------------------------
// lock_det.sv  Count and phase lock rules, REF watchdog
// ------------------------------------------------------------------
`timescale 1ns/1ps

// Lock rests on two rules, checked on every REF cycle.
//
// Count: from the moment watch rises, the FB edge count must track the
// REF cycle count within COUNT_TOLERANCE (one edge). The count runs on
// without a window, so a sustained error of e ppm is caught within
// (COUNT_TOLERANCE + 1) / e REF cycles: 30 MHz at 4 GHz (7500 ppm) within
// 270 cycles, 10 ppm within 200 000 cycles (1.33 ms).
//
// Phase: with the bleed on, FB lags REF by about 2.7 VCO periods plus the
// modulator's own error (-2 to +2 periods), so the sign flip-flop must
// report FB late. A cycle where it reports FB early while mash_err says
// FB should be late by more than 2.2 periods is a phase fault. The rule
// needs only 0.5 periods of bleed offset, so it holds at any bleed above
// 2 % of the pump current.
//
// What the rules mean in ppm: over QUALIFY_CYCLES = 512 a free-running
// oscillator passes only within 161 ppm fast (2.2 periods of lead). The
// slow side is bounded by the count alone (about 22 periods of lag before
// an edge slips), which is 240 ppm over the 3500 cycles watched from the
// start of calibration. Neither rule can tell 10 ppm within the 40 us
// lock budget, because the sign resolves about one VCO period. The 10 ppm
// at lock therefore rests on the loop being closed, which the phase rule
// shows, and on the settle time. While lock is held the count keeps every
// 200 000-cycle span within 10 ppm.

module lock_det #(
    parameter int                 QUALIFY_CYCLES  = 512,
    parameter int                 COUNT_TOLERANCE = 1,
    parameter logic signed [23:0] LEAD_LIMIT      = -24'sd32768,
    parameter int                 WATCHDOG_CYCLES = 16
) (
    // REF domain
    input  logic               ref_clk,
    input  logic               ref_rst_n,
    input  logic               watch,
    input  logic               phase_check,
    input  logic [11:0]        fb_count,
    input  logic               sign,
    input  logic signed [23:0] mash_err,
    output logic               count_fault,
    output logic               phase_fault,
    output logic               qualified,

    // FB domain
    input  logic               fb_clk,
    input  logic               fb_rst_n,
    output logic               ref_missing
);

    // ---------------------------------------------------------------
    // Count rule
    // ---------------------------------------------------------------
    // Both counts wrap at 4096, so the twelve-bit difference stays exact
    // while the drift is under 2048 edges.
    localparam logic signed [11:0] COUNT_LIMIT = 12'(COUNT_TOLERANCE);

    logic [11:0]        ref_count;
    logic [11:0]        difference;
    logic [11:0]        difference_base;
    logic signed [11:0] drift;
    logic [1:0]         watch_delay;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count       <= '0;
            difference      <= '0;
            difference_base <= '0;
            drift           <= '0;
            watch_delay     <= '0;
            count_fault     <= 1'b0;
        end else begin
            ref_count   <= ref_count + 12'd1;
            difference  <= fb_count - ref_count;
            watch_delay <= {watch_delay[0], watch};

            // base taken once the difference pipeline holds a watched cycle
            if (!watch_delay[1])
                difference_base <= difference;
            drift       <= difference - difference_base;
            count_fault <= watch && watch_delay[1] && (drift > COUNT_LIMIT || drift < -COUNT_LIMIT);
        end
    end

    // ---------------------------------------------------------------
    // Phase rule
    // ---------------------------------------------------------------
    localparam int RUN_BITS = $clog2(QUALIFY_CYCLES + 1);

    logic                early_sign;
    logic                late_predicted;
    logic [RUN_BITS-1:0] run_length;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            early_sign     <= 1'b0;
            late_predicted <= 1'b0;
            phase_fault    <= 1'b0;
        end else begin
            early_sign     <= sign;
            late_predicted <= mash_err > LEAD_LIMIT;
            phase_fault    <= phase_check && early_sign && late_predicted;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            run_length <= '0;
            qualified  <= 1'b0;
        end else begin
            if (!phase_check || phase_fault || count_fault)
                run_length <= '0;
            else if (run_length != RUN_BITS'(QUALIFY_CYCLES))
                run_length <= run_length + 1'b1;
            qualified <= phase_check && !phase_fault && !count_fault
                      && run_length == RUN_BITS'(QUALIFY_CYCLES);
        end
    end

    // ---------------------------------------------------------------
    // REF activity
    // ---------------------------------------------------------------
    // A two-bit Gray count of REF is sampled by FB. A single toggle would
    // not do, because in lock the FB edges fall on both sides of the REF
    // edge in turn and a REF/2 toggle then looks constant.
    logic [1:0] ref_gray;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_gray <= 2'b00;
        else
            ref_gray <= {ref_gray[0], ~ref_gray[1]};
    end

    // ---------------------------------------------------------------
    // Watchdog on FB
    // ---------------------------------------------------------------
    // The flag is held for WATCHDOG_CYCLES after REF comes back so that the
    // REF domain, which was frozen, can still see it.
    localparam int WATCH_BITS = $clog2(WATCHDOG_CYCLES + 1);

    logic [1:0]            gray_meta;
    logic [1:0]            gray_fb;
    logic [1:0]            gray_last;
    logic [WATCH_BITS-1:0] quiet;
    logic [WATCH_BITS-1:0] active;

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gray_meta   <= '0;
            gray_fb     <= '0;
            gray_last   <= '0;
            quiet       <= '0;
            active      <= '0;
            ref_missing <= 1'b0;
        end else begin
            gray_meta   <= ref_gray;
            gray_fb     <= gray_meta;
            gray_last   <= gray_fb;
            if (gray_fb != gray_last) begin
                quiet <= '0;
                if (active != WATCH_BITS'(WATCHDOG_CYCLES))
                    active <= active + 1'b1;
                else
                    ref_missing <= 1'b0;
            end else if (quiet != WATCH_BITS'(WATCHDOG_CYCLES)) begin
                quiet <= quiet + 1'b1;
            end else begin
                active      <= '0;
                ref_missing <= 1'b1;
            end
        end
    end

endmodule
