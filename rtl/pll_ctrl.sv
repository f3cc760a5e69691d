// ------------------------------------------------------------------
// pll_ctrl.sv  Loop control logic top level
// ------------------------------------------------------------------
`timescale 1ns/1ps

module pll_ctrl #(
    parameter logic [4:0]  RESET_INTEGER      = 5'd26,
    parameter logic [19:0] RESET_FRAC         = 20'hAAAAB,
    parameter logic [5:0]  RESET_M            = 6'd24,
    parameter logic [7:0]  RESET_TZC          = 8'd58,
    parameter logic [3:0]  RESET_WINDOW       = 4'd15,
    parameter logic        RESET_HALF         = 1'b0,
    parameter int          START_CYCLES       = 300,
    parameter int          BAND_COUNT_CYCLES  = 176,
    parameter int          BAND_SETTLE_CYCLES = 8,
    parameter logic        HIGH_CODE_LOW_FREQ = 1'b1,
    parameter int          ACQUIRE_CYCLES     = 750,
    parameter int          BLEED_CYCLES       = 16,
    parameter int          SETTLE_CYCLES      = 600,
    parameter int          LOCK_WINDOW_CYCLES = 672,
    parameter int          LOCK_TOLERANCE     = 1,
    parameter int          QUALIFY_LIMIT      = 2048,
    parameter int          RESTART_LIMIT      = 3,
    parameter int          BOTH_CYCLES        = 256,
    parameter int          BOTH_FAULTS        = 4,
    parameter int          DISAGREE_LIMIT     = 240,
    parameter int          HELD_CYCLES        = 262144,
    parameter int          WATCHDOG_CYCLES    = 16,
    parameter int          MASH_ERR_DELAY     = 2,
    parameter logic [22:0] DITHER_SEED        = 23'h5A5A5A
) (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rstn,
    input  logic        sign,

    // register port, on REF
    input  logic [3:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,

    // preset straps, combined with the preset register
    input  logic [2:0]  preset_band,
    input  logic [4:0]  preset_trim,
    input  logic        skip_band,
    input  logic        skip_cal,
    input  logic        release_force,

    // loop controls
    output logic [3:0]  p,
    output logic [4:0]  trim,
    output logic [2:0]  band,
    output logic        force_vmid,
    output logic        fast,
    output logic        bleed,
    output logic        cp_en,
    output logic        vco_en,
    output logic        pfd_rstn,
    output logic        lock,
    output logic        half,
    output logic [5:0]  errors,

    // calibration observation
    output logic        step_on,
    output logic        trial_sign_valid,
    output logic        trial_sign
);

    `include "bw_cal_table.svh"

    // ---------------------------------------------------------------
    // Reset synchronisers
    // ---------------------------------------------------------------
    logic [1:0] ref_reset_sync;
    logic [1:0] fb_reset_sync;
    logic       ref_rst_n;
    logic       fb_rst_n;

    always_ff @(posedge ref_clk or negedge rstn) begin
        if (!rstn)
            ref_reset_sync <= 2'b00;
        else
            ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    always_ff @(posedge fb or negedge rstn) begin
        if (!rstn)
            fb_reset_sync <= 2'b00;
        else
            fb_reset_sync <= {fb_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];
    assign fb_rst_n  = fb_reset_sync[1];

    // Falling-edge flops get their own synchronisers, released on their own
    // edge, so no reset path is timed over half a cycle.
    logic [1:0] ref_fall_sync;
    logic [1:0] fb_fall_sync;
    logic       ref_fall_rst_n;
    logic       fb_fall_rst_n;

    always_ff @(negedge ref_clk or negedge rstn) begin
        if (!rstn)
            ref_fall_sync <= 2'b00;
        else
            ref_fall_sync <= {ref_fall_sync[0], 1'b1};
    end

    always_ff @(negedge fb or negedge rstn) begin
        if (!rstn)
            fb_fall_sync <= 2'b00;
        else
            fb_fall_sync <= {fb_fall_sync[0], 1'b1};
    end

    assign ref_fall_rst_n = ref_fall_sync[1];
    assign fb_fall_rst_n  = fb_fall_sync[1];

    // ---------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------
    logic [4:0]  integer_part;
    logic [19:0] frac;
    logic        freq_write;
    logic        enable;
    logic        dither_en;
    logic        restart_on_loss;
    logic [2:0]  reg_band;
    logic [4:0]  reg_trim;
    logic        reg_skip_band;
    logic        reg_skip_cal;
    logic        reg_release;
    logic [5:0]  m_cycles;
    logic [7:0]  tzc_cycles;
    logic [3:0]  window;
    logic        lock_ref;
    logic [2:0]  step;
    logic        cal_valid;
    logic [7:0]  disagree_count;
    logic [7:0]  disagree_last;
    logic        trim_limit_event;
    logic        range_event;
    logic        ref_lost;
    logic        lock_lost_event;
    logic        restart_limit_event;
    logic        slip_event;
    logic [6:0]  error_bits;

    regs #(
        .RESET_INTEGER (RESET_INTEGER),
        .RESET_FRAC    (RESET_FRAC),
        .RESET_M       (RESET_M),
        .RESET_TZC     (RESET_TZC),
        .RESET_WINDOW  (RESET_WINDOW),
        .RESET_HALF    (RESET_HALF)
    ) registers (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .addr             (addr),
        .wdata            (wdata),
        .we               (we),
        .rdata            (rdata),
        .integer_part     (integer_part),
        .frac             (frac),
        .freq_write       (freq_write),
        .enable           (enable),
        .half             (half),
        .dither_en        (dither_en),
        .restart_on_loss  (restart_on_loss),
        .preset_band      (reg_band),
        .preset_trim      (reg_trim),
        .skip_band        (reg_skip_band),
        .skip_cal         (reg_skip_cal),
        .release_force    (reg_release),
        .m_cycles         (m_cycles),
        .tzc_cycles       (tzc_cycles),
        .window           (window),
        .lock             (lock_ref),
        .step             (step),
        .band             (band),
        .trim             (trim),
        .cal_done         (cal_valid),
        .disagree_count   (disagree_last),
        .trim_limit_event (trim_limit_event),
        .range_event      (range_event),
        .ref_lost_event   (ref_lost),
        .lock_lost_event     (lock_lost_event),
        .restart_limit_event (restart_limit_event),
        .slip_event          (slip_event),
        .errors              (error_bits)
    );

    // The slip bit is read through the register port only, so the macro
    // keeps its six error pins.
    assign errors = error_bits[5:0];

    // ---------------------------------------------------------------
    // Presets
    // ---------------------------------------------------------------
    logic       use_skip_band;
    logic       use_skip_cal;
    logic       use_release;
    logic [2:0] use_band;
    logic [4:0] use_trim;

    assign use_skip_band = skip_band | reg_skip_band;
    assign use_skip_cal  = skip_cal | reg_skip_cal;
    assign use_release   = release_force | reg_release;
    assign use_band      = skip_band ? preset_band : reg_band;
    assign use_trim      = skip_cal ? preset_trim : reg_trim;

    // ---------------------------------------------------------------
    // Frequency word to FB, toggle handshake
    // ---------------------------------------------------------------
    logic [24:0] word_cross;
    logic        request;
    logic [1:0]  acknowledge_sync;
    logic [1:0]  request_sync;
    logic        acknowledge;
    logic        word_load;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            word_cross       <= {RESET_INTEGER, RESET_FRAC};
            request          <= 1'b0;
            acknowledge_sync <= 2'b00;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            if (request == acknowledge_sync[1] && word_cross != {integer_part, frac}) begin
                word_cross <= {integer_part, frac};
                request    <= ~request;
            end
        end
    end

    // The modulator takes word_cross in the cycle after request_sync[1]
    // toggles. The load flag is formed an edge early from the two stages,
    // so it leaves a flop to drive the modulator's wide selects.
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            request_sync <= 2'b00;
            acknowledge  <= 1'b0;
            word_load    <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            acknowledge  <= request_sync[1];
            word_load    <= request_sync[0] != request_sync[1];
        end
    end

    // ---------------------------------------------------------------
    // Level controls to FB
    // ---------------------------------------------------------------
    logic       hold;
    logic [1:0] hold_sync;
    logic [1:0] dither_sync;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            hold_sync   <= 2'b11;
            dither_sync <= 2'b11;
        end else begin
            hold_sync   <= {hold_sync[0], hold};
            dither_sync <= {dither_sync[0], dither_en};
        end
    end

    // ---------------------------------------------------------------
    // Modulator
    // ---------------------------------------------------------------
    logic signed [20:0] step_frac;
    logic               cal_step_on;
    logic               range_error;
    logic signed [23:0] mash_err_fb;
    logic               cal_run;

    assign step_on = cal_step_on & cal_run;

    mash21 #(
        .LFSR_SEED  (DITHER_SEED),
        .RESET_WORD ({RESET_INTEGER, RESET_FRAC}),
        .STEP_FRAC  (CAL_STEP_FRAC)
    ) modulator (
        .clk         (fb),
        .rst_n       (fb_rst_n),
        .fall_rst_n  (fb_fall_rst_n),
        .word_new    (word_cross),
        .word_load   (word_load),
        .dither_next (dither_sync[0]),
        .hold        (hold_sync[1]),
        .step_on     (step_on),
        .step_frac   (step_frac),
        .p           (p),
        .range_error (range_error),
        .mash_err    (mash_err_fb)
    );

    // The error is taken on the falling edge of REF, because in lock FB
    // rises close to the rising edge. The divider retimes P on FB, so a
    // word registered at FB edge k first shapes the edge k+2. At REF edge r
    // the pfd's sign flip-flop reports the FB edge near r-1, while the
    // capture describes the FB edge near r+1, so MASH_ERR_DELAY more REF
    // cycles line the two up.
    localparam int LINE_LENGTH = (MASH_ERR_DELAY > 0) ? MASH_ERR_DELAY : 1;

    logic signed [23:0] mash_err_capture;
    logic signed [23:0] mash_err_line [LINE_LENGTH];
    logic signed [23:0] mash_err;

    always_ff @(negedge ref_clk or negedge ref_fall_rst_n) begin
        if (!ref_fall_rst_n)
            mash_err_capture <= '0;
        else
            mash_err_capture <= mash_err_fb;
    end

    // The line carries no reset, which keeps the reset tree small. It is
    // filled from the reset capture two cycles after reset.
    always_ff @(posedge ref_clk) begin
        mash_err_line[0] <= mash_err_capture;
        for (int i = 1; i < LINE_LENGTH; i++)
            mash_err_line[i] <= mash_err_line[i - 1];
    end

    assign mash_err = (MASH_ERR_DELAY > 0) ? mash_err_line[LINE_LENGTH - 1] : mash_err_capture;

    // ---------------------------------------------------------------
    // FB events to REF
    // ---------------------------------------------------------------
    // A range error is stretched over eight FB cycles so that REF sees it.
    logic [2:0] range_stretch;
    logic [2:0] range_sync;
    logic       ref_missing;
    logic [1:0] missing_sync;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n)
            range_stretch <= '0;
        else if (range_error)
            range_stretch <= 3'd7;
        else if (range_stretch != 3'd0)
            range_stretch <= range_stretch - 3'd1;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            range_sync   <= '0;
            missing_sync <= '0;
        end else begin
            range_sync   <= {range_sync[1:0], range_stretch != 3'd0};
            missing_sync <= {missing_sync[0], ref_missing};
        end
    end

    assign range_event = range_sync[1] & ~range_sync[2];
    assign ref_lost    = missing_sync[1];

    // ---------------------------------------------------------------
    // FB cycle count to REF
    // ---------------------------------------------------------------
    logic [11:0] fb_binary;
    logic [11:0] fb_gray;
    logic [11:0] gray_meta;
    logic [11:0] gray_ref;
    logic [11:0] fb_count;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary + 12'd1;
            fb_gray   <= (fb_binary + 12'd1) ^ ((fb_binary + 12'd1) >> 1);
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            gray_meta <= '0;
            gray_ref  <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_ref  <= gray_meta;
        end
    end

    // The binary count is registered, because the Gray decode is a chain of
    // eleven gates. Every user takes differences, so the delay cancels.
    logic [11:0] fb_decoded;

    for (genvar i = 0; i < 12; i++) begin : gray_to_binary
        assign fb_decoded[i] = ^gray_ref[11:i];
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            fb_count <= '0;
        else
            fb_count <= fb_decoded;
    end

    // ---------------------------------------------------------------
    // Band search
    // ---------------------------------------------------------------
    logic       band_start;
    logic       band_done;
    logic [2:0] search_band;

    band_search #(
        .COUNT_CYCLES       (BAND_COUNT_CYCLES),
        .SETTLE_CYCLES      (BAND_SETTLE_CYCLES),
        .HIGH_CODE_LOW_FREQ (HIGH_CODE_LOW_FREQ)
    ) search (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .start        (band_start),
        .fb_count     (fb_count),
        .integer_part (integer_part),
        .frac         (frac),
        .band         (search_band),
        .done         (band_done)
    );

    // ---------------------------------------------------------------
    // Lock check and REF watchdog
    // ---------------------------------------------------------------
    logic       lock_enable;
    logic       lock_watch;
    logic       rebase;
    logic       both_check;
    logic       count_fault;
    logic       slip;
    logic       phase_fault;
    logic [7:0] both_faults;
    logic       qualified;

    // The qualifying run starts as the bleed returns. Its 672 cycles (4.48 us)
    // cover the bleed offset's settling to 10 ppm on the lock time's 2 us
    // window, which took 3.7 us in the behavioural run of bench model at ss
    // and takes 4.1 us on the slowest loop that calibration can leave there
    // (linear model, 1.35 MHz, R and C 10 % high). The former 256 cycles
    // raised lock at -19 ppm in the same run (N4).
    lock_det #(
        .QUALIFY_CYCLES  (LOCK_WINDOW_CYCLES),
        .COUNT_TOLERANCE (LOCK_TOLERANCE),
        .WATCHDOG_CYCLES (WATCHDOG_CYCLES)
    ) lock_check (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .watch       (lock_watch),
        .rebase      (rebase),
        .phase_check (lock_enable),
        .both_check  (both_check),
        .fb_count    (fb_count),
        .sign        (sign),
        .mash_err    (mash_err),
        .count_fault (count_fault),
        .slip        (slip),
        .phase_fault (phase_fault),
        .both_faults (both_faults),
        .qualified   (qualified),
        .fb_clk      (fb),
        .fb_rst_n    (fb_rst_n),
        .ref_missing (ref_missing)
    );

    // ---------------------------------------------------------------
    // Bandwidth calibration
    // ---------------------------------------------------------------
    // The calibration is held in reset outside step 4, so a restart in the
    // middle of a search also ends its frequency step. Its reset comes
    // straight from a flop, never through a gate, and is released on REF.
    logic       cal_rst_n;
    logic       cal_start;
    logic       cal_done;
    logic       cal_at_limit;
    logic [4:0] cal_trim;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            cal_rst_n <= 1'b0;
        else
            cal_rst_n <= cal_run;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            disagree_last <= 8'd0;
        else if (cal_run)
            disagree_last <= disagree_count;
    end

    bw_cal #(
        .TRIM_BITS (5)
    ) calibration (
        .clk              (ref_clk),
        .rst_n            (cal_rst_n),
        .start            (cal_start),
        .sign             (sign),
        .mash_err         (mash_err),
        .frac             (frac),
        .m_cycles         (m_cycles),
        .tzc_cycles       (tzc_cycles),
        .window           (window),
        .step_frac        (step_frac),
        .step_on          (cal_step_on),
        .trim             (cal_trim),
        .done             (cal_done),
        .at_limit         (cal_at_limit),
        .trial_sign_valid (trial_sign_valid),
        .trial_sign       (trial_sign),
        .disagree_count   (disagree_count)
    );

    // ---------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------
    logic cp_en_ref;
    logic pfd_rstn_ref;
    logic vco_en_ref;

    sequencer #(
        .START_CYCLES   (START_CYCLES),
        .ACQUIRE_CYCLES (ACQUIRE_CYCLES),
        .BLEED_CYCLES   (BLEED_CYCLES),
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .QUALIFY_LIMIT  (QUALIFY_LIMIT),
        .RESTART_LIMIT  (RESTART_LIMIT),
        .BOTH_CYCLES    (BOTH_CYCLES),
        .BOTH_FAULTS    (BOTH_FAULTS),
        .DISAGREE_LIMIT (DISAGREE_LIMIT),
        .HELD_CYCLES    (HELD_CYCLES)
    ) sequence_control (
        .clk              (ref_clk),
        .rst_n            (ref_rst_n),
        .enable           (enable),
        .freq_write       (freq_write),
        .restart_on_loss  (restart_on_loss),
        .release_force    (use_release),
        .skip_band        (use_skip_band),
        .skip_cal         (use_skip_cal),
        .preset_band      (use_band),
        .preset_trim      (use_trim),
        .band_start       (band_start),
        .band_done        (band_done),
        .search_band      (search_band),
        .cal_run          (cal_run),
        .cal_start        (cal_start),
        .cal_done         (cal_done),
        .cal_at_limit     (cal_at_limit),
        .cal_trim         (cal_trim),
        .disagree_count   (disagree_count),
        .lock_enable      (lock_enable),
        .lock_watch       (lock_watch),
        .rebase           (rebase),
        .both_check       (both_check),
        .count_fault      (count_fault),
        .slip             (slip),
        .both_faults      (both_faults),
        .phase_fault      (phase_fault),
        .qualified        (qualified),
        .ref_lost         (ref_lost),
        .step             (step),
        .band             (band),
        .trim             (trim),
        .hold             (hold),
        .vco_en           (vco_en_ref),
        .fast             (fast),
        .force_vmid       (force_vmid),
        .cp_en            (cp_en_ref),
        .pfd_rstn         (pfd_rstn_ref),
        .bleed            (bleed),
        .lock             (lock_ref),
        .cal_valid        (cal_valid),
        .trim_limit_event (trim_limit_event),
        .lock_lost_event  (lock_lost_event),
        .restart_limit_event (restart_limit_event),
        .slip_event          (slip_event)
    );

    // ---------------------------------------------------------------
    // Pump and PFD release on REF's falling edge
    // ---------------------------------------------------------------
    // Released just after a REF rising edge, the PFD would miss that edge
    // and, with FB lagging, pair the next FB edge with the REF edge after
    // it, so the first corrections would have the wrong sign. Half a period
    // later the next two edges arrive in their true order for any phase
    // error under half a period.
    logic cp_en_fall;
    logic pfd_rstn_fall;

    always_ff @(negedge ref_clk or negedge ref_fall_rst_n) begin
        if (!ref_fall_rst_n) begin
            cp_en_fall    <= 1'b0;
            pfd_rstn_fall <= 1'b0;
        end else begin
            cp_en_fall    <= cp_en_ref;
            pfd_rstn_fall <= pfd_rstn_ref;
        end
    end

    assign pfd_rstn = pfd_rstn_fall;

    // ---------------------------------------------------------------
    // Outputs gated by the watchdog
    // ---------------------------------------------------------------
    // The REF domain is frozen while REF is missing, so lock and the pump
    // are dropped from the FB side to keep Vtune from running away.
    assign lock   = lock_ref & ~ref_missing;
    assign cp_en  = cp_en_fall & ~ref_missing;
    assign vco_en = vco_en_ref;

endmodule
