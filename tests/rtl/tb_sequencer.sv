// ------------------------------------------------------------------
// tb_sequencer.sv  Start-up, restart and watchdog testbench of pll_ctrl
// ------------------------------------------------------------------
`timescale 1ns/1ps

module tb_sequencer;

    localparam real PERIOD = 6.6667;

    localparam int START_CYCLES   = 300;
    localparam int ACQUIRE_CYCLES = 750;
    localparam int SETTLE_CYCLES  = 600;
    localparam int BOTH_CYCLES    = 256;
    localparam int BOTH_END_LIMIT = 352;
    localparam int QUALIFY_CYCLES = 672;

    localparam logic [3:0] ADDR_FREQ   = 4'h0;
    localparam logic [3:0] ADDR_PRESET = 4'h2;
    localparam logic [3:0] ADDR_STATUS = 4'h4;
    localparam logic [3:0] ADDR_ERROR  = 4'h5;

    logic        ref_clk = 1'b0;
    logic        ref_run = 1'b1;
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

    always #(PERIOD / 2) if (ref_run) ref_clk = ~ref_clk; else ref_clk = 1'b0;

    // ---------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL: %s (at %0t)", message, $realtime);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [31:0] value);
        @(negedge ref_clk);
        addr  = address;
        wdata = value;
        we    = 1'b1;
        @(negedge ref_clk);
        we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [31:0] value);
        @(negedge ref_clk);
        addr = address;
        #0.1;
        value = rdata;
    endtask

    function automatic int step();
        return int'(dut.sequence_control.state);
    endfunction

    // Waits for a step and returns the REF cycles it took.
    task automatic wait_step(input int wanted, input int limit, output int cycles);
        cycles = 0;
        while (step() != wanted && cycles < limit) begin
            @(posedge ref_clk);
            cycles++;
        end
        check(step() == wanted, $sformatf("step %0d not reached in %0d cycles", wanted, limit));
    endtask

    // ---------------------------------------------------------------
    // Rules checked on every REF cycle
    // ---------------------------------------------------------------
    // The modulus may still move in the first cycles of step 2 while the
    // hold and a new integer cross to FB.
    logic [3:0] held_p;
    int         band_cycles = 0;

    always @(posedge ref_clk) begin
        if (rstn) begin
            if (step() == 4 && bleed)
                check(0, "bleed on during calibration");
            if (step_on && step() != 4)
                check(0, "calibration step outside step 4");
            if (step() == 2 && !force_vmid)
                check(0, "force released during band search");
            if (step() == 2 && band_cycles > 8 && p != held_p)
                check(0, "modulus moved during band search");
            band_cycles = (step() == 2) ? band_cycles + 1 : 0;
            held_p      = p;
            if (lock && step() != 6)
                check(0, "lock outside step 6");
        end
    end

    // ---------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------
    int          cycles;
    real         entered;
    real         enabled;
    real         high_gain;
    logic [31:0] value;

    initial begin
        $timeformat(-9, 1, " ns", 10);
        // The reset needs an edge, because the flops' resets are edge triggered
        // in simulation and FB does not run before vco_en.
        #1 rstn = 1'b0;
        #(3 * PERIOD);
        rstn = 1'b1;
        @(posedge vco_en);
        enabled = $realtime;

        // step 1, bias and oscillator start
        check(force_vmid && fast && !cp_en && !pfd_rstn && !bleed, "step 1 controls");
        wait_step(2, 2 * START_CYCLES, cycles);
        $display("step 1  %0d cycles", cycles);
        check(cycles >= START_CYCLES - 2 && cycles <= START_CYCLES + 2, "step 1 length");
        #1;
        check(force_vmid && !fast && !cp_en, "step 2 controls");

        // step 2, band search
        entered = $realtime;
        wait_step(3, 2000, cycles);
        $display("step 2  %0d cycles, band %0d", cycles, band);
        check(($realtime - entered) <= 5000.0, "band search longer than 5 us");
        check(band == 3'd4, $sformatf("band %0d, expected 4 for 4.0 GHz", band));
        #1;
        check(!force_vmid && cp_en && pfd_rstn && bleed && trim == 5'd16, "step 3 controls");

        // step 3, acquisition
        wait_step(4, 2 * ACQUIRE_CYCLES, cycles);
        $display("step 3  %0d cycles", cycles);
        check(cycles >= ACQUIRE_CYCLES - 2 && cycles <= ACQUIRE_CYCLES + 2, "step 3 length");
        #1;
        check(!bleed, "bleed still on in step 4");

        // step 4, calibration
        // The stand-in is the loop the calibration table was made for, so the
        // calibration must end close to code 16. A sign or alignment fault
        // drives it to a limit.
        wait_step(5, 3000, cycles);
        $display("step 4  %0d cycles, trim %0d", cycles, trim);
        #1;
        check(!bleed, "bleed on during the two-sided phase check");
        repeat (BOTH_CYCLES + 1) @(posedge ref_clk);
        #1;
        check(bleed, "bleed off in step 5 after the two-sided phase check");
        check(trim >= 5'd12 && trim <= 5'd20, $sformatf("calibrated trim %0d, expected 12 to 20", trim));
        read_register(ADDR_ERROR, value);
        check(!value[0], "trim limit flagged on a loop of nominal gain");

        // step 5, settle and lock
        wait_step(6, 2 * SETTLE_CYCLES, cycles);
        cycles += BOTH_CYCLES + 1;
        $display("step 5  %0d cycles", cycles);
        check(cycles <= BOTH_CYCLES + QUALIFY_CYCLES + 100, "settling longer than the two-sided check and the qualifying run");
        #1;
        check(lock, "no lock in step 6");
        $display("lock %.2f us after enable", ($realtime - enabled) / 1000.0);
        check(($realtime - enabled) <= 40000.0, "lock later than 40 us after enable");

        // new frequency word, 27.2 (4.08 GHz)
        repeat (300) @(posedge ref_clk);
        write_register(ADDR_FREQ, {7'd0, 5'd27, 20'h33333});
        repeat (2) @(posedge ref_clk);
        check(!lock && step() == 2, "no restart after a new frequency word");
        #1;
        check(force_vmid && trim == 5'd16, "controls after the restart");
        wait_step(3, 2000, cycles);
        $display("retune  band %0d", band);
        check(band == 3'd3, $sformatf("band %0d, expected 3 for 4.08 GHz", band));
        wait_step(6, 8000, cycles);
        check(lock, "no lock after the retune");

        // refused word, integer 28
        write_register(ADDR_FREQ, {7'd0, 5'd28, 20'h0});
        repeat (4) @(posedge ref_clk);
        read_register(ADDR_ERROR, value);
        check(value[4], "integer 28 not refused");
        check(lock && step() == 6, "a refused word restarted the sequence");
        read_register(ADDR_FREQ, value);
        check(value[24:20] == 5'd27, "a refused word changed the register");
        write_register(ADDR_ERROR, 32'h1F);

        // loss of lock
        loop.broken    = 1'b1;
        loop.offset_hz = 200.0e6;
        wait_step(2, 600, cycles);
        $display("loss of lock seen after %0d cycles", cycles);
        check(!lock, "lock held after loss of lock");
        read_register(ADDR_ERROR, value);
        check(value[3], "sticky loss-of-lock bit not set");
        loop.broken    = 1'b0;
        loop.offset_hz = 0.0;
        wait_step(6, 8000, cycles);
        check(lock, "no lock after the loss of lock");
        write_register(ADDR_ERROR, 32'h1F);

        // REF stops for 2 us
        repeat (100) @(posedge ref_clk);
        ref_run = 1'b0;
        #300;
        check(!lock, "lock held 300 ns after REF stopped");
        check(!cp_en, "pump enabled 300 ns after REF stopped");
        #1700;
        ref_run = 1'b1;
        repeat (8) @(posedge ref_clk);
        read_register(ADDR_ERROR, value);
        check(value[2], "REF-lost bit not set");
        check(step() == 2, "no restart from step 2 after REF came back");
        wait_step(6, 8000, cycles);
        check(lock, "no lock after REF came back");

        // calibration that cannot succeed, loop gain above the trim's range
        // (three times nominal unless +high_gain gives another factor)
        if (!$value$plusargs("high_gain=%f", high_gain))
            high_gain = 3.0;
        write_register(ADDR_ERROR, 32'h1F);
        loop.gain_scale = high_gain;
        write_register(ADDR_FREQ, {7'd0, 5'd26, 20'hAAAAB});
        wait_step(2, 4, cycles);

        // After a calibration at its limit the two-sided window starts later
        // and keeps the bleed off until its end.
        wait_step(5, 12000, cycles);
        repeat (BOTH_CYCLES + 1) @(posedge ref_clk);
        #1;
        check(!bleed && dut.both_check, "two-sided check with the bleed off 257 cycles into step 5 after a calibration at the limit");
        repeat (BOTH_END_LIMIT - BOTH_CYCLES) @(posedge ref_clk);
        #1;
        check(bleed && !dut.both_check, "bleed off after the later two-sided window");
        wait_step(6, 8000, cycles);
        $display("gain x%0.1f  trim %0d", high_gain, trim);
        read_register(ADDR_ERROR, value);
        check(value[0], "no trim-limit error when the loop gain is out of range");
        check(trim == 5'd0, $sformatf("trim %0d at the limit, expected 0", trim));
        check(lock, "no lock after a calibration at the limit");

        // acquisition at the preset trim, calibration from the middle code
        write_register(ADDR_ERROR, 32'h1F);
        loop.gain_scale = 1.0;
        write_register(ADDR_PRESET, {24'd0, 5'd3, 3'd0});
        write_register(ADDR_FREQ, {7'd0, 5'd27, 20'h33333});
        wait_step(3, 2000, cycles);
        #1;
        check(trim == 5'd3, $sformatf("acquisition at trim %0d, expected the preset 3", trim));
        wait_step(4, 2 * ACQUIRE_CYCLES, cycles);
        #1;
        check(trim == 5'd3, $sformatf("trim %0d on entering step 4, expected the preset 3", trim));
        repeat (40) @(posedge ref_clk);
        #1;
        check(trim == 5'd16, $sformatf("first trial at trim %0d, expected 16", trim));
        wait_step(6, 8000, cycles);
        $display("preset 3  trim %0d", trim);
        check(lock, "no lock after a start from the preset trim");

        if (failures == 0)
            $display("PASS tb_sequencer");
        else
            $fatal(1, "FAIL tb_sequencer with %0d failures", failures);
        $finish;
    end

    initial begin
        #500000;
        $fatal(1, "FAIL tb_sequencer timed out");
    end

endmodule
