// ------------------------------------------------------------------
// tb_loop.sv  pll_ctrl closed around the behavioural loop
// ------------------------------------------------------------------
`timescale 1ns/1fs

module tb_loop;

    // ---------------------------------------------------------------
    // Loop constants
    // ---------------------------------------------------------------
    localparam real T_REF     = 6.666667;
    localparam real BAND_BASE = 3.72e9;
    localparam real BAND_STEP = 85.0e6;

    localparam logic [3:0] ADDR_FREQ  = 4'h0;
    localparam logic [3:0] ADDR_CAL   = 4'h3;
    localparam logic [3:0] ADDR_ERROR = 4'h5;

    // ---------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------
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
    logic        fb;
    logic        sign;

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

    always #(T_REF / 2.0) ref_clk = ref_run ? ~ref_clk : 1'b0;

    loop_standin loop (.*);

    // ---------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) failures++;
        $display("check %s %s", ok ? "pass" : "FAIL", what);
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
        #1 value = rdata;
    endtask

    function automatic real ratio();
        return real'(26) + real'(dut.frac) / 1048576.0 + real'(dut.integer_part - 26);
    endfunction

    function automatic int ideal_code(input real gain);
        int best;
        real error, best_error;
        best = 0;
        best_error = 1.0e9;
        for (int c = 0; c < 32; c++) begin
            error = gain * real'(16 + c % 16) * real'(1 + c / 16) / 32.0 - 1.0;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = c;
            end
        end
        return best;
    endfunction

    // one FB count of the band search in oscillator Hz
    real count_step = 150.0e6 * 26.6667 / 176.0;

    function automatic real band_distance(input logic [2:0] code);
        real error;
        error = BAND_BASE + BAND_STEP * real'(7 - code) - ratio() * 150.0e6;
        return (error < 0.0) ? -error : error;
    endfunction

    function automatic int nearest_band(input real hz);
        int best;
        real error, best_error;
        best = 0;
        best_error = 1.0e12;
        for (int b = 0; b < 8; b++) begin
            error = BAND_BASE + BAND_STEP * real'(7 - b) - hz;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = b;
            end
        end
        return best;
    endfunction

    // waits for lock, returns the time taken in us or -1
    task automatic wait_lock(input real limit_us, output real taken_us);
        real start;
        start = $realtime;
        taken_us = -1.0;
        while (($realtime - start) < limit_us * 1000.0) begin
            @(posedge ref_clk);
            if (lock === 1'b1) begin
                taken_us = ($realtime - start) / 1000.0;
                break;
            end
        end
    endtask

    // Mean frequency error in ppm between two FB edges, and over the first
    // 2 us, the window of the model's lock time. Both the modulus sum
    // and the FB times carry the modulator's error, and it cancels. The
    // phase of an edge is read 0.1 ns after it, because target already
    // holds the next edge once the divider has registered P.
    localparam int EARLY_CYCLES = 300;

    task automatic frequency_ppm(input int cycles, output real ppm, output real early_ppm);
        real start_phase, start_time, end_time;
        @(posedge fb);
        start_time = $realtime;
        #0.1;
        start_phase = loop.edge_target;
        repeat (EARLY_CYCLES) @(posedge fb);
        end_time = $realtime;
        #0.1;
        early_ppm = ((loop.edge_target - start_phase) / ((end_time - start_time) * 0.15)
                     / ratio() - 1.0) * 1.0e6;
        repeat (cycles - EARLY_CYCLES) @(posedge fb);
        end_time = $realtime;
        #0.1;
        ppm = ((loop.edge_target - start_phase) / ((end_time - start_time) * 0.15)
               / ratio() - 1.0) * 1.0e6;
    endtask

    task automatic check_locked(input string name, input real gain, input int trim_tolerance);
        real ppm, early_ppm;
        int  ideal;
        frequency_ppm(1500, ppm, early_ppm);
        ideal = ideal_code(gain * (80.0 / 3.0) / ratio());
        $display("result %s ratio %0.6f band %0d nearest %0d vtune %0.3f trim %0d ideal %0d ppm %0.3f first 2 us %0.3f errors %b disagreements %0d",
                 name, ratio(), band, nearest_band(ratio() * 150.0e6), loop.vt, trim, ideal, ppm,
                 early_ppm, errors,
                 dut.disagree_last);
        check(lock === 1'b1, {name, " lock held"});
        check(ppm < 10.0 && ppm > -10.0, $sformatf("%s frequency error %0.3f ppm within 10", name, ppm));
        check(band_distance(band) <= band_distance(3'(nearest_band(ratio() * 150.0e6))) + count_step,
              $sformatf("%s band %0d within one count of the nearest", name, band));
        check(trim >= ideal - trim_tolerance && trim <= ideal + trim_tolerance,
              $sformatf("%s trim %0d against ideal %0d", name, trim, ideal));
    endtask

    // ---------------------------------------------------------------
    // Latency record
    // ---------------------------------------------------------------
    // Per REF edge r: the lateness of the FB edge nearest r in VCO periods,
    // mash_err registered at that FB edge, the step registered at r, and the
    // sign and mash_err that bw_cal takes at r.
    localparam int LATENCY_CYCLES = 1200;

    bit  recording = 1'b0;
    int  ref_index = 0;
    real ref_start;
    real lateness [LATENCY_CYCLES + 4];
    real fb_error [LATENCY_CYCLES + 4];
    real step_reg [LATENCY_CYCLES + 4];
    bit  sign_in  [LATENCY_CYCLES + 4];
    real error_in [LATENCY_CYCLES + 4];

    always @(posedge ref_clk) begin
        if (recording) begin
            if (ref_index == 0) ref_start = $realtime;
            sign_in[ref_index]  = dut.calibration.sign;
            error_in[ref_index] = real'(dut.calibration.mash_err) / 65536.0;
            #0.5;
            step_reg[ref_index] = dut.calibration.step_on ? real'(dut.calibration.step_frac) / 1048576.0 : 0.0;
            ref_index++;
        end
    end

    always @(posedge fb) begin
        int r;
        if (recording && ref_index > 0) begin
            r = $rtoi(($realtime - ref_start) / T_REF + 0.5);
            if (r < LATENCY_CYCLES) begin
                lateness[r] = ($realtime - ref_start - real'(r) * T_REF) * loop.fixed_hz * 1.0e-9;
                #0.5;
                fb_error[r] = real'(dut.mash_err_fb) / 65536.0;
            end
        end
    end

    // Spread of lateness minus modulator error minus the step applied with
    // a trial delay, over the record. Only the true delay leaves a constant.
    function automatic real spread(input int delay, input int error_shift, input bit from_logic);
        real applied, low, high, value, drift;
        drift = loop.fixed_hz / 150.0e6 - ratio();
        applied = 0.0;
        low = 1.0e9;
        high = -1.0e9;
        for (int r = 8; r < LATENCY_CYCLES - 4; r++) begin
            applied = 0.0;
            for (int j = 0; j <= r - delay; j++) applied += step_reg[j];
            value = lateness[r] - applied + real'(r) * drift;
            if (from_logic)
                value = value - error_in[r + error_shift];
            else
                value = value - fb_error[r - error_shift];
            if (value < low) low = value;
            if (value > high) high = value;
        end
        return high - low;
    endfunction

    task automatic check_latency();
        int  best_delay, best_shift, sign_errors, sign_count;
        real value, best;
        best = 1.0e9;
        for (int shift = 1; shift <= 3; shift++)
            for (int d = 1; d <= 5; d++) begin
                value = spread(d, shift, 1'b0);
                $display("result latency mash_err of FB edge k-%0d, step to FB edge r+%0d: spread %0.4f periods",
                         shift, d, value);
                if (value < best) begin
                    best = value;
                    best_delay = d;
                    best_shift = shift;
                end
            end
        check(best_delay == 3 && best_shift == 2 && best < 0.01,
              $sformatf("latency step at REF r moves FB edge r+%0d, mash_err of FB edge k-%0d (spread %0.4f)",
                        best_delay, best_shift, best));
        for (int shift = 0; shift <= 2; shift++)
            $display("result latency bw_cal mash_err at r+%0d against FB edge r spread %0.4f periods",
                     shift, spread(best_delay, shift, 1'b1));
        check(spread(best_delay, 1, 1'b1) < 0.01, "latency bw_cal mash_err at r+1 describes FB edge r");
        sign_errors = 0;
        sign_count = 0;
        for (int r = 8; r < LATENCY_CYCLES - 4; r++) begin
            if (lateness[r] > 0.01 || lateness[r] < -0.01) begin
                sign_count++;
                if (sign_in[r + 1] != (lateness[r] < 0.0)) sign_errors++;
            end
        end
        $display("result latency sign read at r+1 against FB edge r: %0d of %0d differ",
                 sign_errors, sign_count);
        check(sign_errors == 0 && sign_count > LATENCY_CYCLES / 2,
              "latency bw_cal sign at r+1 is the sign of FB edge r");
    endtask

    // ---------------------------------------------------------------
    // Sequence record
    // ---------------------------------------------------------------
    int       band_entries = 0;
    bit       lock_seen    = 1'b0;
    logic [2:0] last_step  = 3'd0;

    bit trace = 1'b0;
    bit count_held = 1'b0;
    int since_cal = 0;

    // count fault held low through step 4 and until step 5 has rebased
    always @(posedge ref_clk) begin
        since_cal = (dut.step == 3'd4) ? 0 : since_cal + 1;
        if (count_held && since_cal < 16)
            force dut.count_fault = 1'b0;
        else if (count_held)
            release dut.count_fault;
    end
    int both_peak = 0;

    always @(posedge ref_clk) begin
        if (dut.step == 3'd2 && last_step != 3'd2)
            band_entries++;
        if (lock === 1'b1)
            lock_seen = 1'b1;
        if (dut.both_faults > both_peak)
            both_peak = dut.both_faults;
        if (trace && dut.step != last_step) begin
            $display("result step %0d to %0d at %0.3f us, disagreements %0d, two-sided faults %0d, trim limit %0d",
                     last_step, dut.step, $realtime / 1000.0, dut.disagree_count, both_peak,
                     dut.sequence_control.cal_limited);
            both_peak = 0;
        end
        last_step = dut.step;
    end

    // ---------------------------------------------------------------
    // CAL register refusals
    // ---------------------------------------------------------------
    // Each refused write must raise error bit 4 and keep the old fields.
    function automatic logic [31:0] cal_word(input int m, input int tzc, input int window);
        return {14'd0, 4'(window), 8'(tzc), 6'(m)};
    endfunction

    task automatic cal_write(input string what, input logic [31:0] word, input bit accepted);
        logic [31:0] old_value, new_value, error_value;
        write_register(ADDR_ERROR, 32'h7f);
        read_register(ADDR_CAL, old_value);
        write_register(ADDR_CAL, word);
        read_register(ADDR_CAL, new_value);
        read_register(ADDR_ERROR, error_value);
        $display("result cal_refuse %s word %h read %h error bit 4 %0d", what, word, new_value,
                 error_value[4]);
        if (accepted)
            check(new_value == word && !error_value[4], {"cal_refuse accepts ", what});
        else
            check(new_value == old_value && error_value[4], {"cal_refuse refuses ", what});
    endtask

    task automatic cal_refusals();
        cal_write("M 23",                  cal_word(23, 67, 15), 1'b0);
        cal_write("M 25",                  cal_word(25, 67, 15), 1'b0);
        cal_write("M 0",                   cal_word(0, 67, 15), 1'b0);
        cal_write("t_zc 0",                cal_word(24, 0, 0), 1'b0);
        cal_write("window past the update", cal_word(24, 110, 8), 1'b0);
        cal_write("window inside the step", cal_word(24, 30, 12), 1'b0);
        cal_write("first read at cycle 24", cal_word(24, 39, 15), 1'b0);
        cal_write("first read at cycle 25", cal_word(24, 40, 15), 1'b1);
        cal_write("last read at cycle 106", cal_word(24, 91, 15), 1'b1);
        cal_write("last read at cycle 107", cal_word(24, 92, 15), 1'b0);
        cal_write("table setting",         cal_word(24, dut.CAL_TZC, dut.CAL_WINDOW), 1'b1);
    endtask

    // ---------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------
    initial begin
        string name;
        real   gain, taken, kv, port;
        int    seed, phase_seed, tolerance;
        logic [31:0] word;

        if (!$value$plusargs("case=%s", name)) name = "nominal";
        if (!$value$plusargs("gain=%f", gain)) gain = 1.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 0;
        if (!$value$plusargs("tolerance=%d", tolerance)) tolerance = 1;

        // The loop must be the one the calibration table was made for.
        if (!$value$plusargs("kv=%f", kv) || !$value$plusargs("port=%f", port)) begin
            $display("check FAIL no +kv or +port for the loop");
            $display("tb_loop checks = 1");
            $display("tb_loop failures = 1");
            $finish;
        end
        loop.kv_scale = gain;
        trace         = $test$plusargs("trace");
        loop.broken   = (name == "dead_pump");
        // $urandom updates its argument, so it gets a copy of the seed
        phase_seed = seed;
        loop.phase = real'($urandom(phase_seed) % 1000) / 1000.0;

        // reset edge, then the sequence starts from the register reset word
        #1 rstn = 1'b0;
        #40 rstn = 1'b1;
        repeat (4) @(posedge ref_clk);
        if ($value$plusargs("word=%h", word))
            write_register(ADDR_FREQ, word);
        else if (seed != 0)
            write_register(ADDR_FREQ, {7'd0, 5'd26, 20'hAAAAB + 20'(seed * 20'h01357)});

        // The pump is cut and the oscillator held at a fixed frequency in step 4,
        // so the FB timing shows the modulator and the step alone.
        if (name == "latency") begin
            wait (dut.step == 3'd4);
            loop.broken   = 1'b1;
            loop.fixed_hz = (ratio() + (dut.frac[19] ? -1.0 : 1.0) * real'(dut.CAL_STEP_FRAC) / 1048576.0
                             * real'(dut.CAL_M_CYCLES) / real'(dut.CAL_PERIOD)) * 150.0e6;
            recording = 1'b1;
            repeat (LATENCY_CYCLES) @(posedge ref_clk);
            recording = 1'b0;
            check_latency();
            $display("tb_loop checks = %0d", checks);
            $display("tb_loop failures = %0d", failures);
            $finish;
        end

        // CAL writes that break the calibration table are refused
        if (name == "cal_refuse") begin
            cal_refusals();
            $display("tb_loop checks = %0d", checks);
            $display("tb_loop failures = %0d", failures);
            $finish;
        end

        // The pump is cut after band search with the oscillator 800 ppm slow
        // (M3). No attempt may lock, and the restart limit must trip.
        if (name == "false_lock") begin
            real offset;
            trace = 1'b1;
            // step 5's own rules alone, without the calibration's limit
            if ($test$plusargs("step5_only"))
                force dut.sequence_control.cal_failed = 1'b0;

            // The rules of the first loop let this pump lock. The restart
            // count must still trip, because a false lock no longer clears it.
            // The count fault is also held low through step 4 and the rebase
            // of step 5: at the first loop's step of 0.125 the calibration's
            // steps cancelled the 800 ppm drift, which twice that step no
            // longer does.
            if ($test$plusargs("count_only")) begin
                force dut.sequence_control.cal_failed = 1'b0;
                force dut.both_faults = 8'd0;
                count_held = 1'b1;
            end

            // With the step of 0.25 the count rule catches this pump in step 4,
            // so step5_only never reaches step 5. Held as in count_only, the
            // attempt must then fail on the two-sided check.
            if ($test$plusargs("step5_held")) begin
                force dut.sequence_control.cal_failed = 1'b0;
                count_held = 1'b1;
            end
            if (!$value$plusargs("offset=%f", offset)) offset = -800.0;
            wait (dut.step == 3'd3);
            loop.broken   = 1'b1;
            loop.fixed_hz = ratio() * 150.0e6 * (1.0 + offset * 1.0e-6);
            fork
                wait (errors[5] === 1'b1);
                #180000;
            join_any
            disable fork;
            $display("result false_lock attempts %0d step %0d errors %b", band_entries, dut.step,
                     errors);
            if ($test$plusargs("count_only"))
                check(lock_seen, "false_lock locks on the count rule alone");
            else
                check(!lock_seen, "false_lock lock never asserted");
            check(errors[5] === 1'b1, "false_lock restart-limit error bit");
            check(dut.step == 3'd7, "false_lock sequence stopped");
            lock_seen = 1'b0;
            #5000;
            check(!lock_seen && dut.step == 3'd7, "false_lock no lock or restart after the limit");
            $display("tb_loop checks = %0d", checks);
            $display("tb_loop failures = %0d", failures);
            $finish;
        end

        // The pump is cut once the two-sided check starts counting, with the
        // oscillator fixed at an offset from the target and FB near REF. The
        // check's count at the end of its window tells whether it passes
        // that offset, and lock must still not rise on a dead pump.
        if (name == "lock_ppm") begin
            real offset;
            int  faults;
            if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
            fork
                wait (dut.step == 3'd5 && dut.both_check);
                #60000;
            join_any
            disable fork;
            if (!(dut.step == 3'd5 && dut.both_check)) begin
                check(1'b0, "lock_ppm step 5 not reached within 60 us");
                $display("tb_loop checks = %0d", checks);
                $display("tb_loop failures = %0d", failures);
                $finish;
            end
            loop.broken   = 1'b1;
            loop.fixed_hz = ratio() * 150.0e6 * (1.0 + offset * 1.0e-6);
            faults = 0;
            while (dut.step == 3'd5 && dut.sequence_control.both_window) begin
                @(posedge ref_clk);
                if (dut.both_faults > faults) faults = dut.both_faults;
            end
            wait (dut.step != 3'd5);
            #1;
            $display("result lock_ppm offset %0.1f two-sided %s faults %0d locked %0d",
                     offset, faults > dut.sequence_control.BOTH_FAULTS ? "refuses" : "passes",
                     faults, lock_seen);
            check(!lock_seen, $sformatf("lock_ppm offset %0.1f no lock on a dead pump", offset));
            $display("tb_loop checks = %0d", checks);
            $display("tb_loop failures = %0d", failures);
            $finish;
        end

        // Every attempt fails its count during calibration. After the last
        // one the sequence must stop and stay stopped.
        if (name == "dead_pump") begin
            fork
                wait (errors[5] === 1'b1);
                #90000;
            join_any
            disable fork;
            $display("result dead_pump attempts %0d step %0d errors %b", band_entries,
                     dut.step, errors);
            check(!lock_seen, "dead_pump lock never asserted");
            check(errors[5] === 1'b1, "dead_pump restart-limit error bit");
            check(dut.step == 3'd7, "dead_pump sequence stopped");
            check(band_entries == dut.RESTART_LIMIT + 1,
                  $sformatf("dead_pump %0d attempts, expected %0d", band_entries,
                            dut.RESTART_LIMIT + 1));
            #5000;
            check(band_entries == dut.RESTART_LIMIT + 1 && dut.step == 3'd7,
                  "dead_pump no restart after the limit");
            check(!lock_seen, "dead_pump lock still never asserted");
            $display("tb_loop checks = %0d", checks);
            $display("tb_loop failures = %0d", failures);
            $finish;
        end

        wait_lock(40.0, taken);
        $display("result %s lock_time_us %0.3f", name, taken);
        check(taken > 0.0 && taken <= 40.0, $sformatf("%s locks within 40 us (%0.2f)", name, taken));

        if (name == "nominal" || name == "gain") begin
                check_locked(name, gain, tolerance);
                check(dut.error_bits == 7'd0, {name, " no error bits"});
        end

        // The word lies 15 MHz to one side of the midpoint between two
        // bands, so only the neighbour count picks the right one.
        else if (name == "near_band") begin
                check_locked(name, gain, tolerance);
                check(band == 3'(nearest_band(ratio() * 150.0e6)),
                      $sformatf("near_band band %0d, nearest %0d", band,
                                nearest_band(ratio() * 150.0e6)));
                check(dut.error_bits == 7'd0, "near_band no error bits");
        end

        // Loop gain at or beyond the trim's range (N2). The calibration must
        // end on a code whose loop gain is near nominal or raise its bit.
        else if (name == "cal_range") begin
                real ppm, early_ppm;
                int  ideal;
                frequency_ppm(1500, ppm, early_ppm);
                ideal = ideal_code(gain * (80.0 / 3.0) / ratio());
                $display("result cal_range gain %0.3f ratio %0.6f word %0d trim %0d ideal %0d limit %0d ppm %0.3f errors %b",
                         gain, ratio(), dut.frac, trim, ideal, errors[0], ppm, errors);
                check(lock === 1'b1, "cal_range lock held");
                check(errors[0] === 1'b1 || (trim >= ideal - 1 && trim <= ideal + 1 && ideal > 0 && ideal < 31),
                      $sformatf("cal_range gain %0.3f trim %0d against ideal %0d or the trim-limit bit", gain,
                                trim, ideal));
        end

        // the trim cannot reach the loop gain
        else if (name == "cal_limit") begin
                check_locked(name, gain, 0);
                check(errors[0] === 1'b1, {name, " trim limit error bit"});
                check(trim == 5'd31 || trim == 5'd0, {name, " trim kept at its limit"});
        end

        // 27.3 needs the next band up
        else if (name == "retune") begin
                check_locked("retune_before", gain, 1);
                word = {7'd0, 5'd27, 20'h4CCCD};
                write_register(ADDR_FREQ, word);
                repeat (4) @(posedge ref_clk);
                check(lock === 1'b0, "retune drops lock");
                wait_lock(40.0, taken);
                $display("result retune relock_time_us %0.3f", taken);
                check(taken > 0.0, "retune relocks");
                check_locked("retune_after", gain, 1);
                check(dut.error_bits == 7'd0, "retune no error bits");
        end

        // REF stops for 2 us and comes back
        else if (name == "ref_loss") begin
                check_locked("ref_loss_before", gain, 1);
                ref_run = 1'b0;
                #2000;
                check(lock === 1'b0, "ref_loss lock dropped");
                check(cp_en === 1'b0, "ref_loss pump off");
                ref_run = 1'b1;
                wait_lock(40.0, taken);
                $display("result ref_loss relock_time_us %0.3f", taken);
                check(taken > 0.0, "ref_loss relocks");
                check(errors[2] === 1'b1, "ref_loss error bit");
                check_locked("ref_loss_after", gain, 1);
        end

        // The pump is cut and the oscillator jumps 30 MHz (7500 ppm). The
        // count rule must see it within 270 REF cycles.
        else if (name == "lock_loss") begin
                check_locked("lock_loss_before", gain, 1);
                loop.broken    = 1'b1;
                loop.offset_hz = 30.0e6;
                #2500;
                check(lock === 1'b0, "lock_loss lock dropped within 2.5 us");
                check(errors[3] === 1'b1, "lock_loss sticky bit");
                loop.broken    = 1'b0;
                loop.offset_hz = 0.0;
                wait_lock(40.0, taken);
                $display("result lock_loss relock_time_us %0.3f", taken);
                check(taken > 0.0, "lock_loss relocks");
                check(errors[3] === 1'b1, "lock_loss bit stays until cleared");
                write_register(ADDR_ERROR, 32'h3f);
                @(posedge ref_clk);
                check(errors == 6'd0, "lock_loss bit clears");
        end

        // The pump is cut in lock with the oscillator fixed at an offset.
        // The time to drop lock gives what the held rules tell in ppm.
        else if (name == "held_ppm") begin
                real offset, start, held_us;
                if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
                if (lock === 1'b1) begin
                    loop.broken   = 1'b1;
                    loop.fixed_hz = ratio() * 150.0e6 * (1.0 + offset * 1.0e-6);
                    start = $realtime;
                    fork
                        wait (lock === 1'b0);
                        #150000;
                    join_any
                    disable fork;
                    held_us = ($realtime - start) / 1000.0;
                    $display("result held_ppm offset %0.1f lock dropped %0d after %0.3f us, slip bit %0d, product %0.0f ppm us",
                             offset, lock === 1'b0, held_us, dut.error_bits[6],
                             (offset < 0.0 ? -offset : offset) * held_us);
                end
                check(lock === 1'b0, $sformatf("held_ppm offset %0.1f drops lock", offset));
        end

        // One FB edge is dropped in lock (M5). Lock holds on the count's
        // tolerance, and the slip bit must rise and stay.
        else if (name == "slip") begin
                logic [31:0] value;
                check(lock === 1'b1, "slip lock before the slip");
                read_register(ADDR_ERROR, value);
                check(value[6:0] == 7'd0, "slip no error bits before the slip");
                loop.drop_edges = 1;
                repeat (300) @(posedge ref_clk);
                read_register(ADDR_ERROR, value);
                $display("result slip errors %b lock %0d drift %0d", value[6:0], lock,
                         dut.lock_check.drift);
                check(value[6] === 1'b1, "slip sticky bit 6 set");
                check(value[5:0] == 6'd0, "slip no other error bits");
                check(lock === 1'b1, "slip lock held");
                repeat (2000) @(posedge ref_clk);
                read_register(ADDR_ERROR, value);
                check(value[6] === 1'b1, "slip bit stays until cleared");
                write_register(ADDR_ERROR, 32'h40);
                repeat (1000) @(posedge ref_clk);
                read_register(ADDR_ERROR, value);
                check(value[6] === 1'b0, "slip bit clears and no new slip");
        end

        else
            check(1'b0, {"unknown case ", name});

        $display("tb_loop checks = %0d", checks);
        $display("tb_loop failures = %0d", failures);
        $finish;
    end

    // guard against a hung case
    initial begin
        #200000;
        $display("check FAIL timeout");
        $display("tb_loop checks = %0d", checks + 1);
        $display("tb_loop failures = %0d", failures + 1);
        $finish;
    end

endmodule
