// ------------------------------------------------------------------
// cosim_top.sv  Vector wrapper of pll_ctrl for ngspice d_cosim
// ------------------------------------------------------------------
`timescale 1ns/1ps

// One input and one output vector, because Verilator reorders ports. The
// first node in each d_cosim list is the most significant bit.

module cosim_top #(
    parameter logic [4:0]  INTEGER_PART       = 5'd26,
    parameter logic [19:0] FRAC               = 20'hAAAAB,
    parameter logic [5:0]  M_CYCLES           = 6'd24,
    parameter logic [7:0]  TZC_CYCLES         = 8'd58,
    parameter logic [3:0]  WINDOW             = 4'd15,
    parameter int          START_CYCLES       = 300,
    parameter int          BAND_COUNT_CYCLES  = 176,
    parameter logic        HIGH_CODE_LOW_FREQ = 1'b1,
    parameter int          ACQUIRE_CYCLES     = 750,
    parameter int          BLEED_CYCLES       = 16,
    parameter int          SETTLE_CYCLES      = 600,
    parameter logic        PRESET_FROM_PINS   = 1'b0,
    parameter logic [22:0] DITHER_SEED        = 23'h5A5A5A
) (
    input  logic [14:0] din,
    output logic [21:0] dout
);

    // ---------------------------------------------------------------
    // Input vector
    // ---------------------------------------------------------------
    logic       ref_clk;
    logic       fb;
    logic       sign;
    logic       rstn;
    logic       release_force;
    logic       skip_band;
    logic       skip_cal;
    logic [2:0] preset_band;
    logic [4:0] preset_trim;

    assign {ref_clk, fb, sign, rstn, release_force, skip_band, skip_cal,
            preset_band, preset_trim} = din;

    // ---------------------------------------------------------------
    // Preset register from the straps
    // ---------------------------------------------------------------
    // With PRESET_FROM_PINS set, the strapped band and trim are written to
    // the PRESET register a few cycles after reset, so the loop acquires at
    // that trim before the calibration runs. The skip bits keep their pins.
    localparam logic [3:0] ADDR_PRESET  = 4'h2;
    localparam int         WRITE_CYCLE  = 6;

    logic [2:0]  write_timer;
    logic        preset_we;
    logic [31:0] preset_word;

    always_ff @(posedge ref_clk or negedge rstn) begin
        if (!rstn)
            write_timer <= '0;
        else if (write_timer != 3'd7)
            write_timer <= write_timer + 3'd1;
    end

    assign preset_we   = PRESET_FROM_PINS && (write_timer == 3'(WRITE_CYCLE));
    assign preset_word = {24'd0, preset_trim, preset_band};

    // ---------------------------------------------------------------
    // Controller
    // ---------------------------------------------------------------
    logic [3:0]  p;
    logic [4:0]  trim;
    logic [2:0]  band;
    logic        force_vmid;
    logic        fast;
    logic        bleed;
    logic        cp_en;
    logic        vco_en;
    logic        pfd_rstn;
    logic        lock;
    logic        half;
    logic [5:0]  errors;
    logic        step_on;
    logic        trial_sign_valid;
    logic        trial_sign;
    logic [31:0] rdata;

    pll_ctrl #(
        .RESET_INTEGER      (INTEGER_PART),
        .RESET_FRAC         (FRAC),
        .RESET_M            (M_CYCLES),
        .RESET_TZC          (TZC_CYCLES),
        .RESET_WINDOW       (WINDOW),
        .START_CYCLES       (START_CYCLES),
        .BAND_COUNT_CYCLES  (BAND_COUNT_CYCLES),
        .HIGH_CODE_LOW_FREQ (HIGH_CODE_LOW_FREQ),
        .ACQUIRE_CYCLES     (ACQUIRE_CYCLES),
        .BLEED_CYCLES       (BLEED_CYCLES),
        .SETTLE_CYCLES      (SETTLE_CYCLES),
        .DITHER_SEED        (DITHER_SEED)
    ) control (
        .ref_clk          (ref_clk),
        .fb               (fb),
        .rstn             (rstn),
        .sign             (sign),
        .addr             (preset_we ? ADDR_PRESET : 4'h0),
        .wdata            (preset_we ? preset_word : 32'd0),
        .we               (preset_we),
        .rdata            (rdata),
        .preset_band      (preset_band),
        .preset_trim      (preset_trim),
        .skip_band        (skip_band),
        .skip_cal         (skip_cal),
        .release_force    (release_force),
        .p                (p),
        .trim             (trim),
        .band             (band),
        .force_vmid       (force_vmid),
        .fast             (fast),
        .bleed            (bleed),
        .cp_en            (cp_en),
        .vco_en           (vco_en),
        .pfd_rstn         (pfd_rstn),
        .lock             (lock),
        .half             (half),
        .errors           (errors),
        .step_on          (step_on),
        .trial_sign_valid (trial_sign_valid),
        .trial_sign       (trial_sign)
    );

`ifdef __ICARUS__
    // ---------------------------------------------------------------
    // Step 5's two-sided count, printed for bench model (Icarus only)
    // ---------------------------------------------------------------
    // As the window closes, or the attempt ends inside it, the log gets
    // the highest count the window reached, its limit and whether the
    // sequence left step 5 (state 5, SETTLE) as the window ended.
    logic       window_last;
    logic [7:0] window_peak;

    always @(posedge ref_clk) begin
        window_last <= control.sequence_control.both_window;
        if (control.sequence_control.both_window) begin
            if (!window_last)
                window_peak <= control.both_faults;
            else if (control.both_faults > window_peak)
                window_peak <= control.both_faults;
        end
        if (window_last && !control.sequence_control.both_window)
            $display("cosim: two-sided count %0d limit %0d restart %0d at %0.3f us",
                     window_peak, control.sequence_control.BOTH_FAULTS,
                     control.sequence_control.state != 3'd5, $realtime / 1000.0);
    end
`endif

    // ---------------------------------------------------------------
    // Output vector
    // ---------------------------------------------------------------
    assign dout = {p, trim, band, force_vmid, fast, bleed, cp_en, vco_en,
                   pfd_rstn, lock, step_on, trial_sign_valid, trial_sign};

endmodule
