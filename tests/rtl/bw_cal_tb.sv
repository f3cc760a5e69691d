// ----------------------------------------------------------------------
// bw_cal_tb.sv  Self-checking bw_cal bench around a loop model
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module bw_cal_tb;

  `include "bw_cal_table.svh"

  // ----------------------------------------------------------------------
  // Loop model constants
  // ----------------------------------------------------------------------
  localparam real F_REF  = 150.0e6;
  localparam real N_DIV  = 80.0 / 3.0;
  localparam real ICP    = 160.0e-6;
  localparam int  TIMEOUT = 4000;
  localparam int  BALANCE_SEEDS = 6;

  // ----------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------
  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               start = 1'b0;
  logic               sign = 1'b0;
  logic signed [23:0] mash_err = '0;
  logic        [19:0] frac = '0;
  logic        [5:0]  m_cycles = 6'd24;
  logic        [7:0]  tzc_cycles = 8'(CAL_TZC);
  logic        [3:0]  window = 4'd15;
  logic signed [20:0] step_frac;
  logic               step_on;
  logic        [4:0]  trim;
  logic               done;
  logic               at_limit;
  logic               trial_sign_valid;
  logic               trial_sign;
  logic        [7:0]  disagree_count;

  bw_cal #(.TRIM_BITS(5)) dut (
    .clk, .rst_n, .start, .sign, .mash_err, .frac, .m_cycles, .tzc_cycles, .window,
    .step_frac, .step_on, .trim, .done, .at_limit, .trial_sign_valid, .trial_sign,
    .disagree_count
  );

  always #3.3333 clk = ~clk;

  // ----------------------------------------------------------------------
  // Discrete-time loop
  // ----------------------------------------------------------------------
  // drawn filter and the varactor port's load, or +r1 to +cl
  real kv_nominal = 265.2e6;
  real r1 = 3.9e3;
  real c1 = 220.0e-12;
  real c2 = 5.0e-12;
  real r3 = 3.0e3;
  real c3 = 2.0e-12;
  real rl = 4.08e3;
  real cl = 1.57e-12;
  real gain = 1.0;
  real ad [0:24];
  real state [0:4];
  real divided;
  real phase_error;
  logic signed [20:0] step_held;
  logic signed [20:0] step_divider;
  logic        [4:0]  trim_held;
  logic               sign_next;
  logic signed [23:0] mash_err_next;

  // MASH 2-1 with LFSR dither
  longint e1_now, e1_old, acc2, y2_now, y2_old, quantisation;
  logic [22:0] lfsr;

  function automatic void make_ad(input real kv);
    real a [0:24];
    real term [0:24];
    real next [0:24];
    real result [0:24];
    real scale;
    int squarings;
    for (int i = 0; i < 25; i++) a[i] = 0.0;
    a[0]  = -1.0 / (r1 * c1);
    a[1]  =  1.0 / (r1 * c1);
    a[5]  =  1.0 / (r1 * c2);
    a[6]  = -1.0 / (r1 * c2) - 1.0 / (r3 * c2);
    a[7]  =  1.0 / (r3 * c2);
    a[11] =  1.0 / (r3 * c3);
    a[12] = -1.0 / (r3 * c3) - 1.0 / (rl * c3);
    a[13] =  1.0 / (rl * c3);
    a[17] =  1.0 / (rl * cl);
    a[18] = -1.0 / (rl * cl);
    a[23] =  kv;
    squarings = 12;
    scale = 1.0 / (F_REF * 4096.0);
    for (int i = 0; i < 25; i++) begin
      a[i] = a[i] * scale;
      term[i] = (i % 6 == 0) ? 1.0 : 0.0;
      result[i] = term[i];
    end

    // Taylor series, then square back
    for (int k = 1; k < 12; k++) begin
      for (int r = 0; r < 5; r++)
        for (int c = 0; c < 5; c++) begin
          next[5*r+c] = 0.0;
          for (int j = 0; j < 5; j++) next[5*r+c] += term[5*r+j] * a[5*j+c];
          next[5*r+c] = next[5*r+c] / k;
        end
      for (int i = 0; i < 25; i++) begin
        term[i] = next[i];
        result[i] += term[i];
      end
    end
    for (int s = 0; s < squarings; s++) begin
      for (int r = 0; r < 5; r++)
        for (int c = 0; c < 5; c++) begin
          next[5*r+c] = 0.0;
          for (int j = 0; j < 5; j++) next[5*r+c] += result[5*r+j] * result[5*j+c];
        end
      for (int i = 0; i < 25; i++) result[i] = next[i];
    end
    for (int i = 0; i < 25; i++) ad[i] = result[i];
  endfunction

  function automatic real trim_gain(input logic [4:0] code);
    return real'((16 + code[3:0]) * (1 + code[4])) / 32.0;
  endfunction

  function automatic longint mash_next(input longint word);
    longint v, y1, y2, y;
    v  = word + longint'(lfsr[0]) + 2 * e1_now - e1_old;
    y1 = v >>> 20;
    e1_old = e1_now;
    e1_now = v - (y1 <<< 20);
    acc2 = acc2 + e1_now;
    y2 = acc2 >>> 20;
    acc2 = acc2 - (y2 <<< 20);
    y = y1 + y2 - 2 * y2_now + y2_old;
    y2_old = y2_now;
    y2_now = y2;
    lfsr = {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    return y;
  endfunction

  task automatic plant_reset(input int seed);
    for (int i = 0; i < 5; i++) state[i] = 0.0;
    divided = 0.0;
    phase_error = 0.0;
    e1_now = 0; e1_old = 0; acc2 = 0; y2_now = 0; y2_old = 0; quantisation = 0;
    lfsr = 23'h5a5a5 ^ 23'(seed * 7919);
    sign = 1'b0;
    mash_err = '0;
    sign_next = 1'b0;
    mash_err_next = '0;
    step_held = '0;
    step_divider = '0;
    trim_held = 5'd16;
  endtask

  // Hardware timing: a step registered at REF edge r moves the FB edge at
  // r+3 (modulator on the FB edge r+1, divider register on r+2, divider
  // cycle after it), the sign flip-flop samples that edge at r+3 and the
  // logic reads it at r+4.
  always @(negedge clk) begin
    longint word, y;
    real next [0:4];
    sign     = sign_next;
    mash_err = mash_err_next;
    word = longint'(frac) + longint'(step_divider);
    y = mash_next(word);
    quantisation = quantisation + (y <<< 20) - word;

    state[1] = state[1] - ICP * trim_gain(trim_held) * phase_error / (N_DIV * F_REF) / c2;
    for (int r = 0; r < 5; r++) begin
      next[r] = 0.0;
      for (int c = 0; c < 5; c++) next[r] += ad[5*r+c] * state[c];
    end
    for (int r = 0; r < 5; r++) state[r] = next[r];
    divided = divided + real'(y) - real'(frac) / 1048576.0;

    phase_error   = state[4] - divided;
    sign_next     = (phase_error > 0.0);
    mash_err_next = 24'(quantisation >>> 4);
    step_divider  = step_held;
    step_held     = step_frac;
    trim_held     = trim;
  end

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------
  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end else begin
      $display("pass %s", what);
    end
  endtask

  task automatic check_known(input string when);
    int count;
    count = 0;
    if ($isunknown(step_frac))        count++;
    if ($isunknown(step_on))          count++;
    if ($isunknown(trim))             count++;
    if ($isunknown(done))             count++;
    if ($isunknown(at_limit))         count++;
    if ($isunknown(trial_sign_valid)) count++;
    if ($isunknown(trial_sign))       count++;
    if ($isunknown(disagree_count))   count++;
    unknown_outputs += count;
    check(count == 0, $sformatf("%0d unknown outputs %s", count, when));
  endtask

  function automatic int ideal_code(input real loop_gain);
    int best;
    real best_error, error;
    best = 0;
    best_error = 1.0e9;
    for (int c = 0; c < 32; c++) begin
      error = loop_gain * trim_gain(5'(c)) - 1.0;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = c;
      end
    end
    return best;
  endfunction

  // ----------------------------------------------------------------------
  // One calibration
  // ----------------------------------------------------------------------
  task automatic calibrate(input string name, input real loop_gain, input real fraction,
                           input int seed, input int low, input int high, input bit limit);
    int cycles;
    int steps_seen;
    bit step_sign_ok;
    gain = loop_gain;
    make_ad(kv_nominal * gain);
    frac = 20'($rtoi(fraction * 1048576.0));
    rst_n = 1'b0;
    plant_reset(seed);
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (200) @(posedge clk);

    start = 1'b1;
    @(posedge clk);
    start = 1'b0;
    cycles = 0;
    steps_seen = 0;
    step_sign_ok = 1'b1;
    while (!done && cycles < TIMEOUT) begin
      @(posedge clk);
      cycles++;
      if (step_on) begin
        steps_seen++;
        if ((step_frac < 0) != frac[19]) step_sign_ok = 1'b0;
        if ((longint'(frac) + longint'(step_frac)) < 0
            || (longint'(frac) + longint'(step_frac)) > 1048575) step_sign_ok = 1'b0;
      end
    end
    $display("case %s gain %0.4f trim %0d expected %0d..%0d at_limit %0d cycles %0d disagreements %0d",
             name, loop_gain, trim, low, high, at_limit, cycles, disagree_count);
    check(done === 1'b1, {name, " finishes"});
    check(cycles <= 3000, {name, " within 3000 REF cycles"});
    check(trim >= low && trim <= high, {name, " trim in range"});
    check(at_limit === limit, {name, " at_limit"});
    check(step_sign_ok && steps_seen > 0, {name, " step keeps the modulator input inside 0 to 1"});
    check(step_on === 1'b0 && step_frac == 0, {name, " step removed at the end"});
  endtask

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------
  initial begin
    int ideal;
    int nearer;
    real balance_low, balance_high;
    string group;
    if (!$value$plusargs("group=%s", group))
      group = "all";
    if ($value$plusargs("kv=%f", kv_nominal))
      $display("kv_nominal %0.4e", kv_nominal);
    void'($value$plusargs("r1=%f", r1));
    void'($value$plusargs("c1=%f", c1));
    void'($value$plusargs("c2=%f", c2));
    void'($value$plusargs("r3=%f", r3));
    void'($value$plusargs("c3=%f", c3));
    void'($value$plusargs("rl=%f", rl));
    void'($value$plusargs("cl=%f", cl));
    plant_reset(1);
    make_ad(kv_nominal);

    // reset leaves no unknown output
    #0.5 rst_n = 1'b0;
    #0.5;
    check_known("during reset");
    repeat (3) @(posedge clk);
    check_known("after three edges in reset");
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check_known("after release");

    if (group != "balance") begin
      // convergence from low and high gain
      ideal = ideal_code(0.7);
      calibrate("low_gain", 0.7, 0.37, 1, ideal - 1, ideal + 1, 1'b0);
      ideal = ideal_code(1.6);
      calibrate("high_gain", 1.6, 0.37, 2, ideal - 1, ideal + 1, 1'b0);
      ideal = ideal_code(1.0);
      calibrate("nominal", 1.0, 0.61, 3, ideal - 1, ideal + 1, 1'b0);
      ideal = ideal_code(1.25);
      calibrate("negative_step", 1.25, 0.93, 4, ideal - 1, ideal + 1, 1'b0);

      // trim saturates
      calibrate("limit_low_gain", 0.4, 0.37, 7, 31, 31, 1'b1);
      calibrate("limit_high_gain", 2.6, 0.37, 8, 0, 0, 1'b1);
    end

    if (group != "main") begin
      // balance a quarter step from codes 20 and 21
      balance_low  = 1.0 / (trim_gain(5'd20) + 0.25 * (trim_gain(5'd21) - trim_gain(5'd20)));
      balance_high = 1.0 / (trim_gain(5'd20) + 0.75 * (trim_gain(5'd21) - trim_gain(5'd20)));
      nearer = 0;
      for (int seed = 10; seed < 10 + BALANCE_SEEDS; seed++) begin
        calibrate($sformatf("quarter_above_20_seed%0d", seed), balance_low, 0.37, seed, 20, 21, 1'b0);
        if (trim == 5'd20) nearer++;
      end
      check(nearer >= BALANCE_SEEDS - 1, $sformatf("balance above 20 lands on 20 in %0d of %0d", nearer, BALANCE_SEEDS));
      nearer = 0;
      for (int seed = 20; seed < 20 + BALANCE_SEEDS; seed++) begin
        calibrate($sformatf("quarter_below_21_seed%0d", seed), balance_high, 0.37, seed, 20, 21, 1'b0);
        if (trim == 5'd21) nearer++;
      end
      check(nearer >= BALANCE_SEEDS - 1, $sformatf("balance below 21 lands on 21 in %0d of %0d", nearer, BALANCE_SEEDS));
    end

    // reset in the middle of a calibration
    start = 1'b1;
    @(posedge clk);
    start = 1'b0;
    repeat (500) @(posedge clk);
    #1 rst_n = 1'b0;
    #1;
    check_known("after reset during calibration");
    check(step_on === 1'b0 && done === 1'b0 && trim === 5'd16, "reset returns to idle");
    @(posedge clk);
    rst_n = 1'b1;

    $display("bw_cal_tb checks = %0d", checks);
    $display("bw_cal_tb unknown_outputs = %0d", unknown_outputs);
    $display("bw_cal_tb failures = %0d", failures);
    $finish;
  end

endmodule


// ----------------------------------------------------------------------
// Replay of the golden model's trace
// ----------------------------------------------------------------------
// Each line of +trace holds step_frac, trim, sign and mash_err of one REF
// cycle as the golden model saw them, so the RTL must match every cycle.
module bw_cal_replay_tb;

  `include "bw_cal_table.svh"

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               start = 1'b0;
  logic               sign = 1'b0;
  logic signed [23:0] mash_err = '0;
  logic        [19:0] frac = '0;
  logic signed [20:0] step_frac;
  logic               step_on;
  logic        [4:0]  trim;
  logic               done;
  logic               at_limit;
  logic               trial_sign_valid;
  logic               trial_sign;
  logic        [7:0]  disagree_count;

  bw_cal #(.TRIM_BITS(5)) dut (
    .clk, .rst_n, .start, .sign, .mash_err, .frac,
    .m_cycles(6'(CAL_M_CYCLES)), .tzc_cycles(8'(CAL_TZC)), .window(4'(CAL_WINDOW)),
    .step_frac, .step_on, .trim, .done, .at_limit, .trial_sign_valid, .trial_sign,
    .disagree_count
  );

  always #3.3333 clk = ~clk;

  initial begin
    string path;
    int file, fields, cycles, mismatches, final_code, final_limit, word;
    int step_value, code_value, sign_value, error_value;
    if (!$value$plusargs("trace=%s", path)) path = "bw_cal_replay.txt";
    if (!$value$plusargs("word=%d", word)) word = 0;
    if (!$value$plusargs("final=%d", final_code)) final_code = -1;
    if (!$value$plusargs("limit=%d", final_limit)) final_limit = -1;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("bw_cal_replay trace missing: %s", path);
      $display("bw_cal_replay mismatches = -1");
      $finish;
    end
    frac = 20'(word);
    mismatches = 0;
    cycles = 0;

    #0.5 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d\n", step_value, code_value, sign_value, error_value);
      if (fields != 4) break;
      if (step_frac != step_value || trim != code_value || done) begin
        if (mismatches < 10)
          $display("cycle %0d step %0d/%0d trim %0d/%0d", cycles, step_frac, step_value,
                   trim, code_value);
        mismatches++;
      end
      sign = sign_value[0];
      mash_err = 24'(error_value);
      @(negedge clk);
      cycles++;
    end
    $fclose(file);
    if (!done || trim != final_code || int'(at_limit) != final_limit) mismatches++;
    $display("bw_cal_replay cycles = %0d final %0d/%0d limit %0d/%0d", cycles, trim, final_code,
             at_limit, final_limit);
    $display("bw_cal_replay mismatches = %0d", mismatches);
    $finish;
  end

endmodule
