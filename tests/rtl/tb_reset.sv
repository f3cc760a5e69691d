// ------------------------------------------------------------------
// tb_reset.sv  Unknown-output check of pll_ctrl after reset
// ------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD = 6.6667;

    logic        ref_clk = 1'b0;
    logic        rstn = 1'b1;
    logic [3:0]  addr = 4'h0;
    logic [31:0] wdata = '0;
    logic        we = 1'b0;
    logic [31:0] rdata;
    logic [3:0]  p;
    logic [4:0]  trim;
    logic [2:0]  band;
    logic        force_vmid, fast, bleed, cp_en, vco_en, pfd_rstn, lock, half;
    logic [5:0]  errors;
    logic        step_on, trial_sign_valid, trial_sign;
    logic        fb, sign;

    int failures = 0;
    int checks   = 0;

    pll_ctrl dut (
        .ref_clk       (ref_clk),
        .fb            (fb),
        .rstn          (rstn),
        .sign          (sign),
        .addr          (addr),
        .wdata         (wdata),
        .we            (we),
        .rdata         (rdata),
        .preset_band   (3'd0),
        .preset_trim   (5'd0),
        .skip_band     (1'b0),
        .skip_cal      (1'b0),
        .release_force (1'b0),
        .*
    );

    loop_standin loop (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // ---------------------------------------------------------------
    // Output check
    // ---------------------------------------------------------------
    logic [60:0] outputs;

    assign outputs = {rdata, p, trim, band, force_vmid, fast, bleed, cp_en, vco_en,
                      pfd_rstn, lock, half, errors, step_on, trial_sign_valid, trial_sign};

    logic [60:0] unknown_bits = '0;

    task automatic check_known(input string where);
        checks++;
        for (int i = 0; i < 61; i++)
            if ($isunknown(outputs[i]))
                unknown_bits[i] = 1'b1;
        if ($isunknown(outputs)) begin
            failures++;
            if (failures <= 10)
                $display("FAIL: unknown output %b %s at %0t", outputs, where, $realtime);
        end
    endtask

    bit checking = 1'b0;

    always @(posedge ref_clk or negedge ref_clk or posedge fb) begin
        if (checking) begin
            #0.01;
            check_known("while running");
        end
    end

    // every register address is read in turn
    always @(negedge ref_clk) addr <= (addr == 4'h7) ? 4'h0 : addr + 4'h1;

    // ---------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------
    initial begin
        #1 rstn = 1'b0;
        #1 check_known("at reset");
        #40;
        rstn     = 1'b1;
        checking = 1'b1;
        #30000;

        // reset again in the middle of the sequence
        checking = 1'b0;
        rstn     = 1'b0;
        #1 check_known("at the second reset");
        #40;
        rstn     = 1'b1;
        checking = 1'b1;
        #30000;

        $display("%0d checks", checks);
        $display("tb_reset unknown_outputs = %0d", $countones(unknown_bits));
        if (failures == 0)
            $display("PASS tb_reset");
        else
            $fatal(1, "FAIL tb_reset with %0d failures", failures);
        $finish;
    end

endmodule
