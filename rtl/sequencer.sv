// ------------------------------------------------------------------
// sequencer.sv  Start-up, calibration and lock sequence on REF
// ------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer #(
    parameter int START_CYCLES    = 300,
    parameter int ACQUIRE_CYCLES  = 750,
    parameter int BLEED_CYCLES    = 16,
    parameter int SETTLE_CYCLES   = 600,
    parameter int QUALIFY_LIMIT   = 2048,
    parameter int RESTART_LIMIT   = 3,
    parameter int BOTH_CYCLES     = 256,
    parameter int BOTH_WAIT       = 128,
    parameter int BOTH_WAIT_LIMIT = 224,
    parameter int BOTH_FAULTS     = 4,
    parameter int REBASE_CYCLES   = 128,
    parameter int DISAGREE_LIMIT  = 240,
    parameter int HELD_CYCLES     = 262144
) (
    input  logic       clk,
    input  logic       rst_n,

    // settings
    input  logic       enable,
    input  logic       freq_write,
    input  logic       restart_on_loss,
    input  logic       release_force,
    input  logic       skip_band,
    input  logic       skip_cal,
    input  logic [2:0] preset_band,
    input  logic [4:0] preset_trim,

    // band search
    output logic       band_start,
    input  logic       band_done,
    input  logic [2:0] search_band,

    // calibration
    output logic       cal_run,
    output logic       cal_start,
    input  logic       cal_done,
    input  logic       cal_at_limit,
    input  logic [4:0] cal_trim,
    input  logic [7:0] disagree_count,

    // lock check
    output logic       lock_enable,
    output logic       lock_watch,
    output logic       rebase,
    output logic       both_check,
    input  logic       count_fault,
    input  logic       slip,
    input  logic [7:0] both_faults,
    input  logic       phase_fault,
    input  logic       qualified,
    input  logic       ref_lost,

    // loop controls
    output logic [2:0] step,
    output logic [2:0] band,
    output logic [4:0] trim,
    output logic       hold,
    output logic       vco_en,
    output logic       fast,
    output logic       force_vmid,
    output logic       cp_en,
    output logic       pfd_rstn,
    output logic       bleed,
    output logic       lock,
    output logic       cal_valid,
    output logic       trim_limit_event,
    output logic       lock_lost_event,
    output logic       restart_limit_event,
    output logic       slip_event
);

    // ---------------------------------------------------------------
    // States, numbered as the start-up steps
    // ---------------------------------------------------------------
    typedef enum logic [2:0] {
        OFF       = 3'd0,
        START     = 3'd1,
        BAND      = 3'd2,
        ACQUIRE   = 3'd3,
        CALIBRATE = 3'd4,
        SETTLE    = 3'd5,
        LOCKED    = 3'd6,
        UNLOCKED  = 3'd7
    } state_t;

    localparam int TIMER_BITS = $clog2(ACQUIRE_CYCLES + START_CYCLES + SETTLE_CYCLES
                                       + QUALIFY_LIMIT + HELD_CYCLES + 1);
    localparam int TRY_BITS   = $clog2(RESTART_LIMIT + 1);

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [2:0]            band_q;
    logic [4:0]            trim_q;
    logic                  cal_started;
    logic                  settled;
    logic                  settle_expired;
    logic                  cal_failed;
    logic                  both_window;
    logic                  calibrated;
    logic                  cal_limited;
    logic [TRY_BITS-1:0]   failures;

    assign settled        = (timer >= TIMER_BITS'(SETTLE_CYCLES - 1));
    assign settle_expired = (timer == TIMER_BITS'(SETTLE_CYCLES + QUALIFY_LIMIT - 1));

    // ---------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------
    // A new frequency word or a lost REF sends every running state back to
    // the band search (step 2). So does a failed attempt: a count fault
    // during calibration or settling, a calibration with more than
    // DISAGREE_LIMIT disagreements, more than BOTH_FAULTS two-sided phase
    // faults in the window at the start of step 5, or no qualified lock within
    // QUALIFY_LIMIT cycles after the settle time. After RESTART_LIMIT
    // failed attempts the sequence stops in UNLOCKED with its error bit
    // raised, until a new word or enable starts it again.
    //
    // A calibration reads 620 times in its trials and 16 times in its probe.
    // In the calibration model a live loop far beyond the trim's range gave
    // up to about 224 disagreements (96 draws each at 0.25 and 4 times the
    // gain) and a dead pump 390 or more, where the 8-bit count saturates, so
    // DISAGREE_LIMIT is 240.
    //
    // The failure count is cleared only once lock has held for HELD_CYCLES
    // (1.75 ms). A held lock on a free-running oscillator drops once FB has
    // drifted about 23 VCO periods late or 2.4 early, which takes under
    // 1.75 ms for any error above 3.3 ppm, so a false lock never clears it.
    logic lost;
    logic failed;
    logic restart;

    assign cal_failed = (state == CALIBRATE) && cal_started && cal_done && !cal_start
                     && (disagree_count > 8'(DISAGREE_LIMIT));
    assign lost    = (state == LOCKED) && (count_fault || phase_fault);
    assign failed  = ((state == CALIBRATE || state == SETTLE) && count_fault)
                  || cal_failed
                  || (state == SETTLE && both_faults > 8'(BOTH_FAULTS))
                  || (state == SETTLE && settle_expired && !qualified)
                  || (lost && restart_on_loss);
    assign restart = freq_write || ref_lost || failed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= OFF;
            timer               <= '0;
            band_q              <= 3'd0;
            trim_q              <= 5'd16;
            band_start          <= 1'b0;
            cal_run             <= 1'b0;
            cal_start           <= 1'b0;
            cal_started         <= 1'b0;
            calibrated          <= 1'b0;
            cal_limited           <= 1'b0;
            cal_valid           <= 1'b0;
            failures            <= '0;
            trim_limit_event    <= 1'b0;
            lock_lost_event     <= 1'b0;
            restart_limit_event <= 1'b0;
            slip_event          <= 1'b0;
        end else begin
            band_start          <= 1'b0;
            cal_start           <= 1'b0;
            trim_limit_event    <= 1'b0;
            lock_lost_event     <= 1'b0;
            restart_limit_event <= 1'b0;
            slip_event          <= (state == LOCKED) && slip;
            timer               <= timer + 1'b1;

            if (!enable) begin
                state     <= OFF;
                timer     <= '0;
                cal_run   <= 1'b0;
                cal_valid <= 1'b0;
                failures  <= '0;
            end else if (restart && state != OFF && state != START
                         && !(state == UNLOCKED && !freq_write)) begin
                timer           <= '0;
                trim_q          <= 5'd16;
                cal_run         <= 1'b0;
                cal_valid       <= 1'b0;
                lock_lost_event <= (state == LOCKED) && (lost || ref_lost);
                if (freq_write)
                    failures <= '0;
                else if (failed && !ref_lost)
                    failures <= failures + 1'b1;

                if (failed && !freq_write && !ref_lost
                    && failures == TRY_BITS'(RESTART_LIMIT)) begin
                    state               <= UNLOCKED;
                    restart_limit_event <= 1'b1;
                end else begin
                    state      <= BAND;
                    band_start <= !skip_band;
                end
            end else begin
                case (state)
                    OFF: begin
                        timer <= '0;
                        if (release_force) begin
                            state      <= BAND;
                            band_start <= !skip_band;
                        end else begin
                            state <= START;
                        end
                    end

                    START: begin
                        if (timer == TIMER_BITS'(START_CYCLES - 1)) begin
                            state      <= BAND;
                            timer      <= '0;
                            band_start <= !skip_band;
                        end
                    end

                    BAND: begin
                        if (skip_band || band_done) begin
                            state  <= ACQUIRE;
                            timer  <= '0;
                            band_q <= skip_band ? preset_band : search_band;
                            trim_q <= preset_trim;
                        end
                    end

                    ACQUIRE: begin
                        if (timer == TIMER_BITS'(ACQUIRE_CYCLES - 1)) begin
                            timer <= '0;
                            if (skip_cal) begin
                                state      <= SETTLE;
                                calibrated <= 1'b0;
                            end else begin
                                state       <= CALIBRATE;
                                cal_run     <= 1'b1;
                                cal_started <= 1'b0;
                            end
                        end
                    end

                    // The loop acquires at the preset trim and keeps it until
                    // the calibration starts from its own middle code. The bleed
                    // is off here, because its static phase offset would hide the
                    // zero crossing. The first trials of the calibration are
                    // discarded while the loop settles.
                    CALIBRATE: begin
                        if (!cal_started) begin
                            if (timer == TIMER_BITS'(BLEED_CYCLES - 1)) begin
                                cal_start   <= 1'b1;
                                cal_started <= 1'b1;
                            end
                        end else if (cal_done && !cal_start) begin
                            state            <= SETTLE;
                            calibrated       <= 1'b1;
                            cal_limited        <= cal_at_limit;
                            timer            <= '0;
                            trim_q           <= cal_trim;
                            cal_run          <= 1'b0;
                            cal_valid        <= 1'b1;
                            trim_limit_event <= cal_at_limit;
                        end
                    end

                    SETTLE: begin
                        if (settled && qualified) begin
                            state <= LOCKED;
                            timer <= '0;
                        end
                    end

                    LOCKED: begin
                        if (timer == TIMER_BITS'(HELD_CYCLES))
                            timer <= timer;
                        if (timer == TIMER_BITS'(HELD_CYCLES - 1))
                            failures <= '0;
                        if (lost) begin
                            state           <= UNLOCKED;
                            lock_lost_event <= 1'b1;
                        end
                    end

                    UNLOCKED: timer <= '0;

                    default: state <= OFF;
                endcase
            end

        end
    end

    // ---------------------------------------------------------------
    // Loop controls
    // ---------------------------------------------------------------
    always_comb begin
        step        = state;
        band        = (state == BAND && !skip_band) ? search_band : band_q;
        trim        = (state == CALIBRATE && cal_started) ? cal_trim : trim_q;
        hold        = (state == OFF || state == START || state == BAND);
        vco_en      = (state != OFF);
        fast        = (state == START);
        force_vmid  = (state == OFF || state == START || state == BAND) && !release_force;
        cp_en       = (state >= ACQUIRE);
        pfd_rstn    = (state >= ACQUIRE);
        bleed       = (state >= ACQUIRE) && (state != CALIBRATE) && !both_window;
        lock        = (state == LOCKED);
        lock_enable = (state == SETTLE && !both_window) || state == LOCKED;
    end

    // The count is watched from the calibration on and takes a new base as
    // step 5 starts, because a dead pump's drift and the calibration steps
    // can cancel over the calibration. The bleed stays off for the two-sided
    // phase check, and the base is taken once more after the bleed has
    // moved FB clear of REF, where the captured count no longer flickers.
    // The check skips the first BOTH_WAIT cycles, where the tail of the
    // calibration's last pulse (the probe, 6 VCO periods at a trim 8 codes
    // below the end) still holds the phase off. The tail decays with the
    // filter's zero, about 120 cycles at ss. In the search model on the ss
    // plant it is still up to 0.8 VCO periods at 64 cycles and 0.47 at 128.
    // Over bench model's 300 calibration draws, windows from 64 passed
    // BOTH_FAULTS in 33 of 299 at ss, 5 at tt and 6 at ff, and windows from
    // 128 gave no fault at any corner; at 64 the RTL failed the check at ss
    // on FREQ 0x1A57644 in the behavioural run. The window still ends at
    // BOTH_CYCLES, so the lock time did not move.
    //
    // After a calibration that ended with its trim-limit bit the loop gain
    // can lie far from nominal. At 0.25 times the gain of the design loop
    // the tail still holds 1.1 VCO periods at 128 cycles, and 91 of 96
    // draws of the search model gave more than BOTH_FAULTS there. The
    // window of the same length therefore starts at BOTH_WAIT_LIMIT, where
    // the model gives no fault at 0.25 and at most two at 0.2 times the
    // gain (96 draws each). Such a loop locks 96 cycles (0.64 us) later.
    // With the calibration skipped the bleed is already on, so the check
    // is left out rather than turning the bleed off and on again.
    localparam int BOTH_LENGTH = BOTH_CYCLES - BOTH_WAIT;

    logic [TIMER_BITS-1:0] both_start;
    logic [TIMER_BITS-1:0] both_end;

    assign both_start  = cal_limited ? TIMER_BITS'(BOTH_WAIT_LIMIT) : TIMER_BITS'(BOTH_WAIT);
    assign both_end    = cal_limited ? TIMER_BITS'(BOTH_WAIT_LIMIT + BOTH_LENGTH) : TIMER_BITS'(BOTH_CYCLES);
    assign both_window = (state == SETTLE) && calibrated && (timer < both_end);
    assign both_check  = both_window && (timer >= both_start);
    assign lock_watch  = (state == CALIBRATE || state == SETTLE || state == LOCKED);
    assign rebase      = (state == SETTLE)
                      && (timer == '0 || timer == both_end + TIMER_BITS'(REBASE_CYCLES));

endmodule
