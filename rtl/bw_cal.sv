// ----------------------------------------------------------------------
// bw_cal.sv  Loop bandwidth calibration on the pump trim
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module bw_cal #(
  parameter int TRIM_BITS = 5
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        start,
  input  logic                        sign,
  input  logic signed [23:0]          mash_err,
  input  logic        [19:0]          frac,
  input  logic        [5:0]           m_cycles,
  input  logic        [7:0]           tzc_cycles,
  input  logic        [3:0]           window,
  output logic signed [20:0]          step_frac,
  output logic                        step_on,
  output logic        [TRIM_BITS-1:0] trim,
  output logic                        done,
  output logic                        at_limit,
  output logic                        trial_sign_valid,
  output logic                        trial_sign,
  output logic        [7:0]           disagree_count
);

  `include "bw_cal_table.svh"

  // ----------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------
  localparam int EST_WIDTH = TRIM_BITS + CAL_EST_BITS;

  localparam logic [TRIM_BITS-1:0] CODE_MID    = 1 << (TRIM_BITS - 1);
  localparam logic [TRIM_BITS-1:0] CODE_MAX    = '1;
  localparam logic [EST_WIDTH-1:0] EST_MID     = EST_WIDTH'(CODE_MID) << CAL_EST_BITS;
  localparam logic [EST_WIDTH-1:0] EST_MAX     = EST_WIDTH'(CODE_MAX) << CAL_EST_BITS;

  localparam logic [7:0] CYCLE_TURN   = 8'(CAL_PERIOD - CAL_UPDATE_LEAD);
  localparam logic [7:0] CYCLE_GAIN   = 8'(CAL_PERIOD - CAL_UPDATE_LEAD + 1);
  localparam logic [7:0] CYCLE_SHIFT  = 8'(CAL_PERIOD - CAL_UPDATE_LEAD + 2);
  localparam logic [7:0] CYCLE_MOVE   = 8'(CAL_PERIOD - CAL_UPDATE_LEAD + 3);
  localparam logic [7:0] CYCLE_SUM    = 8'(CAL_PERIOD - CAL_UPDATE_LEAD + 4);
  localparam logic [7:0] CYCLE_CLAMP  = 8'(CAL_PERIOD - CAL_UPDATE_LEAD + 5);
  localparam logic [7:0] CYCLE_TOTAL  = 8'(CAL_PERIOD - CAL_UPDATE_LEAD + 6);
  localparam logic [7:0] CYCLE_ROUND  = 8'(CAL_PERIOD - CAL_UPDATE_LEAD + 7);
  localparam logic [7:0] CYCLE_PROBE  = 8'(CAL_PERIOD - CAL_UPDATE_LEAD + 8);
  localparam logic [7:0] CYCLE_LAST   = 8'(CAL_PERIOD - 1);

  localparam int SUM_BITS   = EST_WIDTH + $clog2(CAL_AVERAGE);
  localparam int ROUND_BITS = CAL_EST_BITS + $clog2(CAL_AVERAGE);

  localparam logic signed [20:0] STEP_UP   = 21'(CAL_STEP_FRAC);
  localparam logic signed [20:0] STEP_DOWN = -21'(CAL_STEP_FRAC);

  // ----------------------------------------------------------------------
  // Run state
  // ----------------------------------------------------------------------
  logic                  running;
  logic                  negative;
  logic [7:0]            cycle;
  logic [4:0]            pulse;
  logic [1:0]            warmup;
  logic [4:0]            trial;
  logic                  last_trial;
  logic                  probing;
  logic                  trial_end;
  logic [7:0]            gap_start;

  // settings latched at start
  logic signed [9:0]     index_start;
  logic signed [9:0]     index_low;
  logic signed [9:0]     index_high;
  logic signed [9:0]     index_step_last;
  logic                  step_used;
  logic signed [20:0]    step_value;

  assign trial_end = running && (cycle == CYCLE_LAST);

  // Each pulse after the first starts its count further on, so its gap is
  // shorter by the table's pseudo-random 1 to 2^CAL_GAP_BITS cycles. A
  // fixed gap lets a MASH pattern of twice its period (channels near k/256)
  // show every trial the same quantisation phases (N1).
  assign gap_start = 8'(CAL_GAPS[CAL_GAP_BITS * (pulse + 5'd1) +: CAL_GAP_BITS]) + 8'd1;

  // ----------------------------------------------------------------------
  // Read pipeline
  // ----------------------------------------------------------------------
  // Each read carries its own table entry down the pipeline, so the reads
  // line up with the table exactly as in one cycle and only the score
  // arrives four cycles later. index counts from the start of each pulse.
  logic signed [9:0]     index;
  logic                  in_window;

  logic                  read_valid;
  logic                  read_sign;
  logic signed [23:0]    read_error;
  logic signed [23:0]    read_nominal;

  logic                  margin_valid;
  logic                  margin_sign;
  logic signed [24:0]    margin;

  logic                  evidence_valid;
  logic                  evidence_up;

  logic signed [7:0]     score;

  // The probe trial reads only the first half of the window.
  assign in_window = running && (warmup == 2'd0) && (index >= index_low)
                  && (index <= (probing ? 10'(CAL_WINDOW) : index_high));

  // A positive step predicts table - mash_err > 0. A negative step predicts
  // -table - mash_err > 0, which is table + mash_err < 0.
  logic expected;
  assign expected = negative ? margin[24] : (!margin[24] && (margin != 25'sd0));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_valid     <= 1'b0;
      read_sign      <= 1'b0;
      read_error     <= 24'sd0;
      read_nominal   <= 24'sd0;
      margin_valid   <= 1'b0;
      margin_sign    <= 1'b0;
      margin         <= 25'sd0;
      evidence_valid <= 1'b0;
      evidence_up    <= 1'b0;
    end else begin
      // sample and table
      read_valid   <= in_window;
      read_sign    <= sign;
      read_error   <= mash_err;
      read_nominal <= cal_predicted(index[4:0]);

      // threshold
      margin_valid <= read_valid;
      margin_sign  <= read_sign;
      margin       <= negative ? $signed({read_nominal[23], read_nominal}) + $signed({read_error[23], read_error})
                               : $signed({read_nominal[23], read_nominal}) - $signed({read_error[23], read_error});

      // disagreement, up when the loop gain is high
      evidence_valid <= margin_valid && (margin_sign != expected);
      evidence_up    <= margin_sign ^ negative;
    end
  end

  // ----------------------------------------------------------------------
  // Estimate update
  // ----------------------------------------------------------------------
  logic [3:0]                   floor_shift;
  logic [3:0]                   gain_shift;
  logic [3:0]                   shift;
  logic                         decisive;
  logic                         turned;
  logic                         last_valid;
  logic                         last_positive;
  logic signed [EST_WIDTH+3:0]  move;
  logic signed [EST_WIDTH+3:0]  sum;
  logic [EST_WIDTH-1:0]         estimate;
  logic [EST_WIDTH-1:0]         clamped;
  logic [SUM_BITS-1:0]          estimate_sum;
  logic [SUM_BITS-1:0]          total;
  logic [TRIM_BITS-1:0]         end_code;
  logic [TRIM_BITS-1:0]         probe_code;
  logic                         averaged;
  logic                         confirmed;
  logic [TRIM_BITS-1:0]         code;

  assign floor_shift = CAL_SCHEDULE[4 * trial +: 4];

  // A score under CAL_TURN_MIN in size is no turn. Near k/256 a small score
  // of the wrong sign can come every second trial.
  assign decisive = (score >= $signed(8'(CAL_TURN_MIN))) || (score <= -$signed(8'(CAL_TURN_MIN)));

  // The code reported is the mean of the last CAL_AVERAGE estimates,
  // rounded up from 1/16 code below the half (CAL_ROUND_ADD), because the
  // end codes settle about 0.14 code below the balance otherwise.
  assign averaged = (trial >= 5'(CAL_TRIALS - CAL_AVERAGE));

  // The probe trial runs CAL_PROBE_CODES below the end code, or at 0. Its
  // score must not say that the loop gain is too high there, or the end is
  // reported as a limit. Far above the trim's range the late reads turn
  // over and the search can settle on a false balance (N2).
  assign confirmed = score[7] || (score == 8'sd0);

  // ----------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------
  // The sequencer switches the pump bleed off and lets the loop settle
  // before start, because the bleed's static phase offset of about 2.7 VCO
  // periods would hide the zero crossing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running          <= 1'b0;
      negative         <= 1'b0;
      cycle            <= 8'd0;
      pulse            <= 5'd0;
      warmup           <= 2'd0;
      trial            <= 5'd0;
      last_trial       <= 1'b0;
      probing          <= 1'b0;
      index            <= 10'sd0;
      index_start      <= 10'sd0;
      index_low        <= 10'sd0;
      index_high       <= 10'sd0;
      index_step_last  <= 10'sd0;
      step_used        <= 1'b0;
      step_value       <= 21'sd0;
      score            <= 8'sd0;
      turned           <= 1'b0;
      last_valid       <= 1'b0;
      last_positive    <= 1'b0;
      gain_shift       <= 4'd0;
      shift            <= 4'd0;
      move             <= '0;
      sum              <= '0;
      estimate         <= EST_MID;
      clamped          <= EST_MID;
      estimate_sum     <= '0;
      total            <= '0;
      end_code         <= CODE_MID;
      probe_code       <= CODE_MID;
      code             <= CODE_MID;
      done             <= 1'b0;
      at_limit         <= 1'b0;
      step_on          <= 1'b0;
      step_frac        <= 21'sd0;
      trial_sign_valid <= 1'b0;
      trial_sign       <= 1'b0;
      disagree_count   <= 8'd0;
    end else begin
      trial_sign_valid <= 1'b0;

      if (!running) begin
        if (start) begin
          // step sign keeps the modulator input inside 0 to 1
          running        <= 1'b1;
          negative       <= frac[19];
          cycle          <= 8'd0;
          pulse          <= 5'd0;
          warmup         <= 2'(CAL_WARMUP);
          trial          <= 5'd0;
          last_trial     <= 1'b0;
          probing        <= 1'b0;
          index          <= 10'(CAL_WINDOW) - $signed({2'b00, tzc_cycles});
          index_start    <= 10'(CAL_WINDOW) - $signed({2'b00, tzc_cycles});
          index_low      <= 10'(CAL_WINDOW) - $signed({6'd0, window});
          index_high     <= 10'(CAL_WINDOW) + $signed({6'd0, window});
          index_step_last <= 10'(CAL_WINDOW) - $signed({2'b00, tzc_cycles}) + $signed({4'd0, m_cycles}) - 10'sd1;
          step_used      <= (m_cycles != 6'd0);
          step_value     <= frac[19] ? STEP_DOWN : STEP_UP;
          score          <= 8'sd0;
          last_valid     <= 1'b0;
          gain_shift     <= 4'd0;
          estimate       <= EST_MID;
          clamped        <= EST_MID;
          estimate_sum   <= '0;
          code           <= CODE_MID;
          done           <= 1'b0;
          at_limit       <= 1'b0;
          disagree_count <= 8'd0;
          step_on        <= (m_cycles != 6'd0);
          step_frac      <= (m_cycles == 6'd0) ? 21'sd0 : frac[19] ? STEP_DOWN : STEP_UP;
        end
      end else begin
        // counters
        cycle <= trial_end ? gap_start : cycle + 8'd1;
        index <= trial_end ? index_start : index + 10'sd1;
        if (trial_end)
          pulse <= pulse + 5'd1;

        // pulse
        if (trial_end) begin
          step_on   <= step_used;
          step_frac <= step_used ? step_value : 21'sd0;
        end else if (index == index_step_last) begin
          step_on   <= 1'b0;
          step_frac <= 21'sd0;
        end

        // score
        if (evidence_valid) begin
          score <= evidence_up ? score + 8'sd1 : score - 8'sd1;
          if (disagree_count != 8'hff)
            disagree_count <= disagree_count + 8'd1;
        end

        // The update takes one operation a cycle in the idle tail of the
        // period, so no path holds more than one adder or comparator.
        if (cycle == CYCLE_TURN)
          turned <= decisive && last_valid && (score[7] == last_positive);
        if (cycle == CYCLE_GAIN) begin
          if (turned && gain_shift != 4'(CAL_SHIFT_MAX))
            gain_shift <= gain_shift + 4'd1;
          if (decisive) begin
            last_valid    <= 1'b1;
            last_positive <= !score[7];
          end
        end
        if (cycle == CYCLE_SHIFT)
          shift <= (gain_shift > floor_shift) ? gain_shift : floor_shift;
        if (cycle == CYCLE_MOVE)
          move <= $signed({{4{score[7]}}, score, CAL_EST_BITS'(0)}) >>> shift;
        if (cycle == CYCLE_SUM)
          sum <= $signed({4'd0, estimate}) - move;
        if (cycle == CYCLE_CLAMP) begin
          if (sum[EST_WIDTH+3])
            clamped <= '0;
          else if (sum > $signed({4'd0, EST_MAX}))
            clamped <= EST_MAX;
          else
            clamped <= sum[EST_WIDTH-1:0];
        end

        // mean of the last estimates, then the probe's code
        if (!probing) begin
          if (cycle == CYCLE_TOTAL)
            total <= estimate_sum + SUM_BITS'(clamped);
          if (cycle == CYCLE_ROUND)
            end_code <= TRIM_BITS'((total + SUM_BITS'(CAL_ROUND_ADD)) >> ROUND_BITS);
          if (cycle == CYCLE_PROBE)
            probe_code <= (end_code >= TRIM_BITS'(CAL_PROBE_CODES)) ? end_code - TRIM_BITS'(CAL_PROBE_CODES)
                                                                   : '0;
        end

        if (trial_end) begin
          score <= 8'sd0;
          if (warmup != 2'd0) begin
            warmup <= warmup - 2'd1;
          end else if (probing) begin
            running   <= 1'b0;
            done      <= 1'b1;
            code      <= end_code;
            at_limit  <= (end_code == '0) || (end_code == CODE_MAX) || !confirmed;
            step_on   <= 1'b0;
            step_frac <= 21'sd0;
          end else begin
            trial_sign_valid <= 1'b1;
            trial_sign       <= (score > 8'sd0);
            estimate         <= clamped;
            if (averaged)
              estimate_sum <= total;
            if (last_trial) begin
              probing <= 1'b1;
              code    <= probe_code;
            end else begin
              code       <= clamped[EST_WIDTH-1:CAL_EST_BITS] + TRIM_BITS'(clamped[CAL_EST_BITS-1]);
              trial      <= trial + 5'd1;
              last_trial <= (trial == 5'(CAL_TRIALS - 2));
            end
          end
        end
      end
    end
  end

  assign trim = code;

endmodule
