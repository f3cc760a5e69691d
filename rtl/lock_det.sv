// ------------------------------------------------------------------
// lock_det.sv  Count and phase lock rules, REF watchdog
// ------------------------------------------------------------------
`timescale 1ns/1ps

// Lock rests on a count rule and a phase rule, checked on every REF cycle.
//
// Count: the FB edge count must track the REF cycle count within
// COUNT_TOLERANCE (one edge) of a base. The base is taken when watch rises
// and on rebase, which the sequencer raises as step 5 starts and again once
// the bleed has moved FB clear of REF. From then on FB always follows
// REF by 0.7 to 4.7 VCO periods, the captured count is exact, and any
// change of the drift is reported as a slip.
//
// Phase, both sides: with the bleed off, FB sits on REF plus the
// modulator's own error. Wherever mash_err predicts FB late or early by
// more than BOTH_LIMIT (half a period), the sign must agree. Each
// disagreement is counted, and the sequencer fails the attempt when the
// count passes its limit. The rule holds the phase within about a period
// on both sides over its window, which bounds the frequency error too.
//
// Phase, early side: with the bleed on, FB lags REF by about 2.7 VCO
// periods plus the modulator's error, so the sign must report FB late. A
// cycle where it reports FB early while mash_err says FB should be late by
// more than 2.2 periods is a phase fault. A late FB shows here only once
// it lags by about half a REF period, where the sign pairs it with the
// next REF edge, and otherwise through the count.
//
// Neither rule can tell 10 ppm, because the sign resolves about one VCO
// period and 10 ppm over the 2 us window of the lock time is a twelfth of
// one. Nor can either see the loop settle to the bleed's offset once the
// bleed returns after the two-sided check, because FB then lags by 2.7
// periods plus the modulator's error and the sign always reads late. The
// qualifying run starts with phase_check as the bleed returns, and
// QUALIFY_CYCLES must cover that settling to 10 ppm on the slowest loop
// that calibration can leave (pll_ctrl sets it). The offsets that the
// windows pass and the time a held lock takes to drop are measured by the
// logic bench (cases lock_ppm and held_ppm).

module lock_det #(
    parameter int                 QUALIFY_CYCLES  = 512,
    parameter int                 COUNT_TOLERANCE = 1,
    parameter logic signed [23:0] LEAD_LIMIT      = -24'sd32768,
    parameter logic signed [23:0] BOTH_LIMIT      = 24'sd32768,
    parameter int                 WATCHDOG_CYCLES = 16
) (
    // REF domain
    input  logic               ref_clk,
    input  logic               ref_rst_n,
    input  logic               watch,
    input  logic               rebase,
    input  logic               phase_check,
    input  logic               both_check,
    input  logic [11:0]        fb_count,
    input  logic               sign,
    input  logic signed [23:0] mash_err,
    output logic               count_fault,
    output logic               slip,
    output logic               phase_fault,
    output logic [7:0]         both_faults,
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
    logic signed [11:0] drift_last;
    logic [1:0]         watch_delay;
    logic [1:0]         rebase_delay;
    logic [3:0]         steady;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_count       <= '0;
            difference      <= '0;
            difference_base <= '0;
            drift           <= '0;
            drift_last      <= '0;
            watch_delay     <= '0;
            rebase_delay    <= '0;
            steady          <= '0;
            count_fault     <= 1'b0;
            slip            <= 1'b0;
        end else begin
            ref_count    <= ref_count + 12'd1;
            difference   <= fb_count - ref_count;
            watch_delay  <= {watch_delay[0], watch};
            rebase_delay <= {rebase_delay[0], rebase};
            steady       <= {steady[2:0], watch && !rebase};

            // base taken once the difference pipeline holds a watched cycle
            if (!watch_delay[1] || rebase_delay[1])
                difference_base <= difference;
            drift       <= difference - difference_base;
            drift_last  <= drift;

            // A new base moves the drift once, four cycles on, and steady
            // holds the slip flag off over that cycle.
            count_fault <= watch && watch_delay[1] && (drift > COUNT_LIMIT || drift < -COUNT_LIMIT);
            slip        <= watch && steady[3] && (drift != drift_last);
        end
    end

    // ---------------------------------------------------------------
    // Phase rule
    // ---------------------------------------------------------------
    localparam int RUN_BITS = $clog2(QUALIFY_CYCLES + 1);

    logic                early_sign;
    logic                late_predicted;
    logic                late_certain;
    logic                early_certain;
    logic [RUN_BITS-1:0] run_length;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            early_sign     <= 1'b0;
            late_predicted <= 1'b0;
            late_certain   <= 1'b0;
            early_certain  <= 1'b0;
            phase_fault    <= 1'b0;
            both_faults    <= 8'd0;
        end else begin
            early_sign     <= sign;
            late_predicted <= mash_err > LEAD_LIMIT;
            late_certain   <= mash_err > BOTH_LIMIT;
            early_certain  <= mash_err < -BOTH_LIMIT;
            phase_fault    <= phase_check && early_sign && late_predicted;

            // two-sided count, cleared outside its window
            if (!both_check)
                both_faults <= 8'd0;
            else if (((early_sign && late_certain) || (!early_sign && early_certain))
                     && both_faults != 8'hff)
                both_faults <= both_faults + 8'd1;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            run_length <= '0;
            qualified  <= 1'b0;
        end else begin
            if (!phase_check || phase_fault || count_fault || slip)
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
