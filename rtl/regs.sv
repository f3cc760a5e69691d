// ------------------------------------------------------------------
// regs.sv  Register port, settings and status on REF
// ------------------------------------------------------------------
`timescale 1ns/1ps

module regs #(
    parameter logic [4:0]  RESET_INTEGER = 5'd26,
    parameter logic [19:0] RESET_FRAC    = 20'hAAAAB,
    parameter logic [19:0] FRAC_MAX_27   = 20'h55556,
    parameter logic [5:0]  RESET_M       = 6'd24,
    parameter logic [7:0]  RESET_TZC     = 8'd58,
    parameter logic [3:0]  RESET_WINDOW  = 4'd15,
    parameter logic        RESET_ENABLE  = 1'b1,
    parameter logic        RESET_HALF    = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,

    // register port
    input  logic [3:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,

    // settings
    output logic [4:0]  integer_part,
    output logic [19:0] frac,
    output logic        freq_write,
    output logic        enable,
    output logic        half,
    output logic        dither_en,
    output logic        restart_on_loss,
    output logic [2:0]  preset_band,
    output logic [4:0]  preset_trim,
    output logic        skip_band,
    output logic        skip_cal,
    output logic        release_force,
    output logic [5:0]  m_cycles,
    output logic [7:0]  tzc_cycles,
    output logic [3:0]  window,

    // status
    input  logic        lock,
    input  logic [2:0]  step,
    input  logic [2:0]  band,
    input  logic [4:0]  trim,
    input  logic        cal_done,
    input  logic [7:0]  disagree_count,

    // error events
    input  logic        trim_limit_event,
    input  logic        range_event,
    input  logic        ref_lost_event,
    input  logic        lock_lost_event,
    input  logic        restart_limit_event,
    input  logic        slip_event,
    output logic [6:0]  errors
);

    `include "bw_cal_table.svh"

    // ---------------------------------------------------------------
    // Address map
    // ---------------------------------------------------------------
    localparam logic [3:0] ADDR_FREQ   = 4'h0;
    localparam logic [3:0] ADDR_MODE   = 4'h1;
    localparam logic [3:0] ADDR_PRESET = 4'h2;
    localparam logic [3:0] ADDR_CAL    = 4'h3;
    localparam logic [3:0] ADDR_STATUS = 4'h4;
    localparam logic [3:0] ADDR_ERROR  = 4'h5;

    localparam int ERR_TRIM_LIMIT = 0;
    localparam int ERR_RANGE      = 1;
    localparam int ERR_REF_LOST   = 2;
    localparam int ERR_LOCK_LOST  = 3;
    localparam int ERR_REFUSED    = 4;
    localparam int ERR_RESTARTS   = 5;
    localparam int ERR_SLIP       = 6;

    // ---------------------------------------------------------------
    // Write checks
    // ---------------------------------------------------------------
    logic [4:0]  new_integer;
    logic [19:0] new_frac;
    logic [5:0]  new_m;
    logic [7:0]  new_tzc;
    logic [3:0]  new_window;
    logic        freq_ok;
    logic        cal_ok;

    assign new_integer = wdata[24:20];
    assign new_frac    = wdata[19:0];
    assign new_m       = wdata[5:0];
    assign new_tzc     = wdata[13:6];
    assign new_window  = wdata[17:14];
    assign freq_ok     = (new_integer == 5'd26)
                      || (new_integer == 5'd27 && new_frac <= FRAC_MAX_27);

    // The table holds one step length and CAL_WINDOW reads either side of
    // its centre, all after the step ends. A read's score reaches the
    // estimate four cycles on, so the last read must come four cycles
    // before the update starts, also in a pulse shortened by CAL_GAP_MAX.
    localparam int READ_LAST = CAL_PERIOD - CAL_UPDATE_LEAD - CAL_GAP_MAX - 4;

    assign cal_ok      = (new_m == 6'(CAL_M_CYCLES))
                      && ({4'd0, new_window} <= 8'(CAL_WINDOW))
                      && ({1'b0, new_tzc} > {5'd0, new_window} + 9'(CAL_M_CYCLES))
                      && ({1'b0, new_tzc} + {5'd0, new_window} <= 9'(READ_LAST));

    // ---------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------
    logic refused;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integer_part    <= RESET_INTEGER;
            frac            <= RESET_FRAC;
            freq_write      <= 1'b0;
            enable          <= RESET_ENABLE;
            half            <= RESET_HALF;
            dither_en       <= 1'b1;
            restart_on_loss <= 1'b1;
            preset_band     <= 3'd0;
            preset_trim     <= 5'd16;
            skip_band       <= 1'b0;
            skip_cal        <= 1'b0;
            release_force   <= 1'b0;
            m_cycles        <= RESET_M;
            tzc_cycles      <= RESET_TZC;
            window          <= RESET_WINDOW;
            refused         <= 1'b0;
        end else begin
            freq_write <= 1'b0;
            refused    <= 1'b0;
            if (we) begin
                case (addr)
                    ADDR_FREQ: begin
                        if (freq_ok) begin
                            integer_part <= new_integer;
                            frac         <= new_frac;
                            freq_write   <= 1'b1;
                        end else begin
                            refused <= 1'b1;
                        end
                    end
                    ADDR_MODE: begin
                        enable          <= wdata[0];
                        half            <= wdata[1];
                        dither_en       <= wdata[2];
                        restart_on_loss <= wdata[3];
                    end
                    ADDR_PRESET: begin
                        preset_band   <= wdata[2:0];
                        preset_trim   <= wdata[7:3];
                        skip_band     <= wdata[8];
                        skip_cal      <= wdata[9];
                        release_force <= wdata[10];
                    end
                    ADDR_CAL: begin
                        if (cal_ok) begin
                            m_cycles   <= wdata[5:0];
                            tzc_cycles <= wdata[13:6];
                            window     <= wdata[17:14];
                        end else begin
                            refused <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------
    // Sticky error bits
    // ---------------------------------------------------------------
    // A write of one clears a bit. An event in the same cycle wins.
    logic [6:0] events;
    logic [6:0] clear;

    always_comb begin
        events                 = '0;
        events[ERR_TRIM_LIMIT] = trim_limit_event;
        events[ERR_RANGE]      = range_event;
        events[ERR_REF_LOST]   = ref_lost_event;
        events[ERR_LOCK_LOST]  = lock_lost_event;
        events[ERR_REFUSED]    = refused;
        events[ERR_RESTARTS]   = restart_limit_event;
        events[ERR_SLIP]       = slip_event;
    end

    assign clear = (we && addr == ADDR_ERROR) ? wdata[6:0] : 7'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            errors <= '0;
        else
            errors <= (errors & ~clear) | events;
    end

    // ---------------------------------------------------------------
    // Read back
    // ---------------------------------------------------------------
    always_comb begin
        rdata = '0;
        case (addr)
            ADDR_FREQ:   rdata = {7'd0, integer_part, frac};
            ADDR_MODE:   rdata = {28'd0, restart_on_loss, dither_en, half, enable};
            ADDR_PRESET: rdata = {21'd0, release_force, skip_cal, skip_band,
                                  preset_trim, preset_band};
            ADDR_CAL:    rdata = {14'd0, window, tzc_cycles, m_cycles};
            ADDR_STATUS: rdata = {11'd0, disagree_count, cal_done, trim, band,
                                  step, lock};
            ADDR_ERROR:  rdata = {25'd0, errors};
            default:     rdata = '0;
        endcase
    end

endmodule
