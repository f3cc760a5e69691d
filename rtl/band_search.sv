// ------------------------------------------------------------------
// band_search.sv  Oscillator band choice by counting FB against REF
// ------------------------------------------------------------------
`timescale 1ns/1ps

// The search works on a rank that rises with frequency. With
// HIGH_CODE_LOW_FREQ set, band code = 7 - rank (more bank capacitance on a
// higher code).

module band_search #(
    parameter int   COUNT_CYCLES       = 176,
    parameter int   SETTLE_CYCLES      = 8,
    parameter logic HIGH_CODE_LOW_FREQ = 1'b1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] fb_count,
    input  logic [4:0]  integer_part,
    input  logic [19:0] frac,
    output logic [2:0]  band,
    output logic        done
);

    localparam int TIMER_BITS = $clog2(COUNT_CYCLES + SETTLE_CYCLES + 8);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT,
        DECIDE
    } phase_t;

    phase_t                 phase;
    logic [TIMER_BITS-1:0]  timer;
    logic [11:0]            count_start;
    logic [2:0]             rank;
    logic [2:0]             trial_bit;
    logic                   neighbour;
    logic [2:0]             last_rank;

    // ---------------------------------------------------------------
    // Count error against the target
    // ---------------------------------------------------------------
    // error = count * N_int - COUNT_CYCLES * (N_int + frac), in 2^-20 of
    // an FB period times N_int. Negative means the band is below target.
    // The arithmetic is registered in two steps after the count, and DECIDE
    // waits for it.
    localparam int DECIDE_WAIT = 2;

    logic [11:0]        count;
    logic signed [39:0] measured;
    logic signed [39:0] target;
    logic signed [39:0] error;
    logic [39:0]        error_abs;
    logic [39:0]        last_error_abs;

    // Plain datapath flops without reset, which keeps the reset tree small.
    // DECIDE reads them only after a full count has passed through.
    always_ff @(posedge clk) begin
        measured <= $signed((40'(count) * 40'(integer_part)) << 20);
        target   <= $signed(40'(COUNT_CYCLES) * 40'({integer_part, frac}));
        error    <= measured - target;
    end

    assign error_abs = error[39] ? 40'(-error) : 40'(error);

    // ---------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            count_start <= '0;
            count       <= '0;
            rank        <= 3'd4;
            trial_bit   <= 3'b100;
            neighbour   <= 1'b0;
            last_rank   <= 3'd0;
            last_error_abs <= '0;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase     <= SETTLE;
                timer     <= '0;
                rank      <= 3'd4;
                trial_bit <= 3'b100;
                neighbour <= 1'b0;
            end else begin
                case (phase)
                    IDLE: ;

                    SETTLE: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                            timer       <= '0;
                            count_start <= fb_count;
                            phase       <= COUNT;
                        end
                    end

                    // The count ends here, not in DECIDE, so the window
                    // spans exactly COUNT_CYCLES.
                    COUNT: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(COUNT_CYCLES - 1)) begin
                            count     <= fb_count - count_start;
                            phase     <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        timer <= timer + 1'b1;
                        if (timer == TIMER_BITS'(COUNT_CYCLES + DECIDE_WAIT)) begin
                            timer <= '0;
                            if (!neighbour) begin
                                // successive approximation step
                                phase          <= SETTLE;
                                last_rank      <= rank;
                                last_error_abs <= error_abs;
                                if (trial_bit == 3'b001) begin
                                    neighbour <= 1'b1;
                                    if (!error[39]) begin
                                        rank <= rank - 3'd1;
                                    end else if (rank == 3'd7) begin
                                        phase <= IDLE;
                                        done  <= 1'b1;
                                    end else begin
                                        rank <= rank + 3'd1;
                                    end
                                end else begin
                                    trial_bit <= trial_bit >> 1;
                                    rank      <= (error[39] ? rank : rank & ~trial_bit)
                                               | (trial_bit >> 1);
                                end
                            end else begin
                                // nearer of the two neighbours, lower on a tie
                                phase <= IDLE;
                                done  <= 1'b1;
                                if (rank > last_rank)
                                    rank <= (error_abs < last_error_abs) ? rank : last_rank;
                                else
                                    rank <= (error_abs <= last_error_abs) ? rank : last_rank;
                            end
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

    assign band = HIGH_CODE_LOW_FREQ ? ~rank : rank;

endmodule
