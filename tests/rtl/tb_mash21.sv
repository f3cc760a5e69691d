// ------------------------------------------------------------------
// tb_mash21.sv  Self-checking testbench of the MASH 2-1 modulator
// ------------------------------------------------------------------
`timescale 1ns/1ps

module tb_mash21;

    localparam real PERIOD = 6.6667;

    localparam int STEP = 131072;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [4:0]         integer_part = 5'd26;
    logic [19:0]        frac = 20'd0;
    logic               dither_en = 1'b1;
    logic               word_load = 1'b1;
    logic               hold = 1'b0;
    logic               step_on = 1'b0;
    logic signed [20:0] step_frac = '0;
    logic [3:0]         p;
    logic               range_error;
    logic signed [23:0] mash_err;

    int failures = 0;

    // The word is loaded on every edge, so it reaches the sums one cycle
    // after it is set, as from the handshake.
    mash21 #(
        .STEP_FRAC (STEP)
    ) dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .fall_rst_n  (rst_n),
        .word_new    ({integer_part, frac}),
        .word_load   (word_load),
        .dither_next (dither_en),
        .hold        (hold),
        .step_on     (step_on),
        .step_frac   (step_frac),
        .p           (p),
        .range_error (range_error),
        .mash_err    (mash_err)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL: %s", message);
        end
    endtask

    // One held cycle after reset loads the new word, as the modulator's
    // own input registers start from the reset word.
    task automatic restart(input logic [4:0] new_integer, input logic [19:0] new_frac);
        @(negedge clk);
        rst_n        = 1'b0;
        integer_part = new_integer;
        frac         = new_frac;
        step_on      = 1'b0;
        hold         = 1'b1;
        #(PERIOD);
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        hold = 1'b0;
    endtask

    // Runs a case and returns the mean modulus. The accumulated error
    // output is compared with the sum of (modulus - input) over the first
    // 4096 cycles, where the dither adds at most 0.002 periods.
    task automatic run_case(input int cycles, input real input_value,
                            output real mean, output int low, output int high,
                            output int flags, output real worst_error);
        real sum;
        real accumulated;
        real reported;
        int  modulus;
        sum         = 0.0;
        accumulated = 0.0;
        low         = 99;
        high        = 0;
        flags       = 0;
        worst_error = 0.0;
        for (int k = 0; k < cycles; k++) begin
            @(posedge clk);
            #0.1;
            modulus = int'(p) + 16;
            sum += modulus;
            if (modulus < low) low = modulus;
            if (modulus > high) high = modulus;
            if (range_error) flags++;
            if (k < 4096) begin
                accumulated += modulus - input_value;
                reported = real'(mash_err) / 65536.0;
                if ((reported - accumulated) > worst_error) worst_error = reported - accumulated;
                if ((accumulated - reported) > worst_error) worst_error = accumulated - reported;
            end
        end
        mean = sum / cycles;
    endtask

    // ---------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------
    logic [4:0]  case_integer [5] = '{5'd26, 5'd26, 5'd27, 5'd27, 5'd26};
    logic [19:0] case_frac    [5] = '{20'h00000, 20'h028F6, 20'h00000, 20'h55555, 20'hAAAAB};

    logic signed [20:0] step_frac_cases [2] = '{21'(STEP), -21'(STEP)};

    int golden_modulus [16] = '{26, 27, 25, 28, 24, 29, 24, 27,
                                26, 27, 25, 28, 24, 29, 24, 27};
    int golden_error   [16] = '{-16384, 32768, -49152, 65535, -81921, 98303,
                                -49153, -1, -16385, 32767, -49153, 65535,
                                -81921, 98303, -49153, -1};

    initial begin
        real mean;
        real target;
        real worst;
        int  low;
        int  high;
        int  flags;

        // known sequence from the fixed seed
        restart(5'd26, 20'h40000);
        for (int k = 0; k < 16; k++) begin
            @(posedge clk);
            #0.1;
            check(int'(p) + 16 == golden_modulus[k],
                  $sformatf("sequence modulus %0d is %0d, expected %0d", k, int'(p) + 16,
                            golden_modulus[k]));
            check(int'(mash_err) == golden_error[k],
                  $sformatf("sequence error %0d is %0d, expected %0d", k, int'(mash_err),
                            golden_error[k]));
        end

        // mean and range
        foreach (case_integer[i]) begin
            restart(case_integer[i], case_frac[i]);
            target = real'(case_integer[i]) + real'(case_frac[i]) / 1048576.0;
            run_case(16384, target, mean, low, high, flags, worst);
            $display("N = %.6f  mean %.6f  moduli %0d..%0d  flags %0d  error match %.4f",
                     target, mean, low, high, flags, worst);
            check(mean - target < 1.0e-3 && target - mean < 1.0e-3,
                  $sformatf("mean %.6f against %.6f", mean, target));
            check(low >= 23 && high <= 31, $sformatf("moduli %0d..%0d", low, high));
            check(flags == 0, "range flag on an in-range word");
            check(worst < 0.01, $sformatf("accumulated error off by %.4f", worst));
        end

        // fractional step in both directions
        foreach (step_frac_cases[i]) begin
            restart(5'd26, 20'h80000);
            step_frac = step_frac_cases[i];
            step_on   = 1'b1;
            target    = 26.5 + real'(step_frac_cases[i]) / 1048576.0;
            run_case(8192, target, mean, low, high, flags, worst);
            $display("step %.3f  mean %.6f  moduli %0d..%0d", real'(step_frac_cases[i]) / 1048576.0,
                     mean, low, high);
            check(mean - target < 1.0e-3 && target - mean < 1.0e-3,
                  $sformatf("stepped mean %.6f against %.6f", mean, target));
            check(flags == 0 && low >= 23 && high <= 31, "stepped moduli out of range");
        end

        // forced overflow, 28.7
        restart(5'd28, 20'hB3333);
        run_case(4096, 28.7, mean, low, high, flags, worst);
        $display("forced 28.7  moduli %0d..%0d  flags %0d", low, high, flags);
        check(flags > 0, "no range flag at N = 28.7");
        check(high <= 31, "modulus above 31 reached the divider");

        // a step of a size the modulator cannot apply is flagged
        restart(5'd26, 20'h80000);
        step_frac = 21'sd838861;
        step_on   = 1'b1;
        run_case(64, 26.5, mean, low, high, flags, worst);
        $display("step of 0.8  flags %0d", flags);
        check(flags > 0, "no range flag for a step other than STEP_FRAC");
        step_on   = 1'b0;

        // held at an integer below range
        restart(5'd22, 20'h0);
        hold = 1'b1;
        repeat (3) @(posedge clk);
        #0.1;
        check(range_error, "no range flag on a held modulus of 22");
        hold = 1'b0;

        if (failures == 0)
            $display("PASS tb_mash21");
        else
            $fatal(1, "FAIL tb_mash21 with %0d failures", failures);
        $finish;
    end

endmodule
