=============================
hutch-tone design review table
=============================

1. Scope
========

The plan was reviewed before any design work by reviewers who had no part in it and got only the
requirements and the plan. Their findings were worked by arithmetic on concrete cases, and a second
set of cases came from a later reading of the plan. This table keeps each failing case that held,
the fix in the design, and the test or run that covers it. A case marked "not covered yet" has no
run in this release that would show it, and the part that will cover it is named.

2. Findings
===========

The table below lists each finding with its severity and its present cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A held frequency step never gives a zero crossing of the phase error once the phase margin
       exceeds about 50 degrees, and one sign a trial cannot beat the MASH noise (0.7 VCO periods rms)
       inside the 20 us slot.
     - blocks bandwidth and lock time
     - Step held M cycles then removed, signs read in a window around t_zc and compared with the
       prediction plus the logic's own MASH error, 5-bit successive approximation.
     - Calibration in the behavioural loop at every corner (bench ``model``), the closed-loop logic bench (``logic``), ``tests/test_bw_cal.py``, and the first trial on the transistor PFD (bench ``loop``, trial run at typical).
   * - R2
     - Icp from a beta multiplier goes as 1/(mu R), so with Kv and N the loop-gain spread (4.0 to
       4.7:1) exceeds a 2.94:1 trim.
     - blocks bandwidth and peaking
     - Unit current vref/R with R of the filter's kind, trim law Iu (16 + t<3:0>)(1 + t4) of 3.9:1,
       error bit at a trim limit.
     - Trim saturation case of the logic bench and ``tests/test_bw_cal.py``. The pump's measured trim ratio is 3.46 to 3.50:1 against 3.9:1 (``benches/charge_pump.py``), which is listed as open in the design failures.
   * - R3
     - vmid as R I behind a 100 kHz filter cannot pull 230 pF to 0.6 V in the 2 us of step 1, so the
       band search starts up to 1.4 band steps off.
     - blocks lock time
     - vmid through a follower of at least 200 uA, filter resistors shorted by ``fast`` in step 1.
     - vmid settling into 230 pF in ``benches/bias_check.py`` (0.7 to 0.8 us at every corner). The model's cold start (``lock_us``) covers the sequence.
   * - R4
     - An integer calibration step at N = 27.333 reaches modulus 32, which wraps to 16 and slips a
       cycle.
     - blocks lock time at 4.1 GHz
     - Fractional step whose sign keeps the modulator input inside 0 to 1, range flag in ``mash21``.
     - Range flag and moduli at N = 26.0 to 27.333 in ``tests/rtl/tb_mash21.sv``, step polarity in ``tests/rtl/bw_cal_tb.sv``.
   * - R5
     - The plain successive approximation keeps the band at or below the target, so lock can need
       more tuning than a band gives, and an R I vmid moves 0.46 to 0.82 V over corners.
     - blocks lock and reference spur
     - The neighbouring band is counted and the nearer kept, vmid and vvar not R I.
     - Retune case of the logic bench (the nearer band is kept) and vmid over corners and temperature in ``benches/bias_check.py`` (0.582 to 0.612 V).
   * - R6
     - Eight bands over 3.65 to 4.35 GHz with 40 % overlap need more Kv than 250 MHz/V.
     - blocks oscillator rows
     - Span from the tank's own spread, Kv window 150 to 350 MHz/V.
     - Rows osc_low, osc_high and osc_overlap of bench ``osc`` at every corner and both temperature ends.
   * - R7
     - A 2 % pump mismatch folds MASH error into the band when the PFD is centred on zero phase.
     - degrades jitter margin
     - Bleed of about 10 % of Icp so the PFD works on one side, mismatch fed to the model.
     - Noise budget (``budget/noise_budget.py``), which takes the pump mismatch and finds no folding while the bleed offset exceeds the MASH swing. The mismatch samples of bench ``pump`` are not built yet.
   * - R8
     - 20 MHz/V of pushing gives -39.9 dBc for 10 mV at 10 MHz, because the loop does not suppress
       10 MHz.
     - cosmetic
     - Design target 10 MHz/V, budget 19 MHz/V.
     - Row ripple_spur of bench ``push``. Pushing is 13 to 19 MHz/V, above the 10 MHz/V design target and inside the 19 MHz/V budget.
   * - R9
     - If REF stops, DN stays asserted and the output falls while lock stays asserted.
     - degrades safety
     - Watchdog clocked by FB drops lock and sets an error bit.
     - REF-loss case of the logic bench.
   * - P1
     - A varactor between the tank and Vtune sees vdd minus Vtune, so pushing equals Kv.
     - blocks ripple spur
     - Varactor AC-coupled by cap_cmim, its bias and the bank's off-state bias from vvar.
     - Bench ``push``.
   * - C1
     - The bleed parks FB about 2.7 VCO periods from REF, so the sign around t_zc never changes and
       the calibration learns nothing.
     - blocks bandwidth
     - ``bleed`` enable on the pump, turned off by the sequencer during calibration with time to
       settle, and on again before settling.
     - Bleed state in step 4 in ``tests/rtl/tb_sequencer.sv``, the logic bench's calibration cases, and the trial run of bench ``loop``.
   * - C2
     - A step of 0.25 at N = 26.1 held for 40 cycles lifts Vtune from a lock point near 0.8 V to about
       1.03 V, where the pump's PMOS side has no headroom.
     - blocks bandwidth at the Vtune ends
     - Step size and hold chosen so the lock offset plus the excursion stays inside 0.3 to 0.9 V.
     - Vtune excursion of the chosen step (0.125 held 24 cycles, 0.083 V at Kv = 150 MHz/V) in ``model/cal_table.py``. Not covered yet on transistors at the Vtune ends.
   * - C3
     - A new legal frequency word while locked moves the loop to another Vtune in the old band with
       the old trim, and lock stays asserted.
     - degrades bandwidth and spurs after a retune
     - Every accepted change of the frequency word drops lock and restarts from the band search.
     - Retune case of the logic bench (26.667 to 27.3, lock drops, the next band is chosen, relock).
   * - C4
     - A successive approximation ends on the last code below balance, costing up to a whole trim
       step (6 %) of loop gain, and with R and C at -10 % the bandwidth falls below 1.35 MHz.
     - blocks bandwidth
     - The two neighbouring codes are compared at the end and the nearer to balance is kept.
     - Balance midway between codes in ``tests/test_bw_cal.py``. The nearer code wins in most runs, not all, so the case is only partly covered.
   * - L1
     - Each varactor terminal is biased through 200 kOhm and coupled to the tank by 0.7 pF, so Vtune
       reaches the varactor through a pole at 1.1 MHz, inside the loop, and no model carries it.
     - blocks peaking and bandwidth
     - 8 kOhm on every varactor terminal, pole 20.5 MHz or more, and a copy of the filter's output impedance on the gate bias node so both terminals follow the tank's common mode alike. The pole is measured at each corner and carried by ``vco.va``, the linear loop and the calibration table.
     - Row osc_port_pole of bench ``osc`` at every corner and both temperature ends, the model bench's port measurement, and the fault ``varactor_bias_200k`` (peaking 20.3 dB at tt in the model bench, run outside CI). The fast port exposed the varactor's body effect to supply ripple (-38.9 dBc at ss), so the oscillator supply regulator now feeds the tank and the vco, held by rows vreg_rejection, vreg_phase_margin and vreg_dropout of bench ``vreg``. Bench ``push`` then gives -49.3 dBc at ss and -50.1 dBc at tt outside CI, and the noise budget carries the regulator's noise.
   * - L2
     - 150 draws of the bit-exact calibration land -13.0 to +4.3 % off 1.5 MHz on the nominal filter
       and -21.4 to -0.1 % with R and C 10 % low; one case ends on code 22 where 25 is ideal.
     - blocks bandwidth
     - The trim is a continuous estimate moved by each trial's score, its step halved at each change of sign, 20 trials, and the read window centred 10 cycles after the zero crossing.
     - ``tests/test_bw_cal.py`` (draws at nominal, low and high R and C over gain 0.6 to 1.8, and the review's case, which now lands on code 26 where 25 is ideal), and the RTL replaying the bit-exact model's codes in ``tests/rtl/bw_cal_tb.sv``.
   * - L3
     - The model bench saw one channel, one step sign and one dither seed a corner, and quoted the
       linear figure of a three-parameter pump law.
     - blocks bandwidth evidence
     - 200 draws of the bit-exact calibration a corner with the corner's measured filter, Kv, port and all 32 pump currents, over N 26.0 to 27.33, both step signs and many dither seeds, plus behavioural runs with the RTL.
     - Bench ``model`` at every corner (bw_mhz is the worst draw, peaking_db the highest) with one behavioural run in CI, and ``make model-runs`` with six more a corner, recorded in ``doc/model_runs.md`` (21 runs, lock 34.5 to 36.1 µs, bandwidth 1.389 to 1.612 MHz).
   * - L4
     - The settle run started on target with 0.2 ns of phase error, so a pump that never turns on read
       about 0 ppm, and its divider was an ideal counter.
     - blocks lock evidence
     - A settle run from vmid in the band the band search picks, with the port, 1 ns or more of phase error at the pump start and the oscillator and divider at the divider rate, judged over its last 2 µs once the phase error has come within 20 ps of its static offset. With the pump held off it reads +4716 ppm at tt.
     - Rows lock_tt and lock of bench ``loop`` at every corner. At ss the slow tail of the filter's zero needs 850 cycles, so the settle run there is that long (+4.38 ppm in the check run of commit 0db4ce2), while tt and ff run 700. The dead-pump run at tt is recorded in ``doc/failures.md``.
   * - L5
     - A count within 2 of 256 passed as lock (7800 ppm), a loop that never locks restarted without
       end, and lock was not watched during calibration.
     - degrades safety
     - Lock needs the count tracked within one edge from the start of calibration and a sign that agrees with the logic's MASH prediction, over 512 clean cycles; three failed restarts raise error bit 5 and stop.
     - Dead-pump and near-band cases of the logic bench (bench ``logic``), with the existing cases.
   * - L6
     - With the 0.41 V clock that the oscillator gives at ss, the first two cells miscount modulus 5 at
       4.0 GHz and the whole divider gets 4 of 16 moduli wrong at 4.1 GHz.
     - blocks lock at ss and divider_speed
     - A P latch in every cell, keepers on the TSPC cell's dynamic nodes, a 500 µA first flip-flop and a
       400 µA converter in the CML cell, both cells drawn in Magic. Three attempts on the cells did not
       remove the race of the first cell's modin (``doc/attempts/divider_speed.md``).
     - Rows divider_speed and divider_mash of bench ``div`` on the extracted cells at every corner, both
       pending; ``tests/test_div.py`` (the scan that finds a failing window below a passing region).
       Bench ``div`` at the four crossings on the drawn cells (``make crossings-div``, commit 844d483,
       ``doc/crossings_div.md``) finds an operating point at ss_cold and the TSPC cell dividing at
       150 MHz everywhere, and the first two cells reaching 4.7 GHz only at ff_hot_low.
   * - L7
     - At the slow library the MASH adders to p[3:0] take 8.7 ns against 5.35 ns, with band search,
       the calibration read and cal_start also negative, falling-edge flops released on the rising
       edge and a gated asynchronous reset.
     - blocks flow_slack
     - Carry-save MASH sums with one fast adder, a four-stage calibration read, band search decisions over two more cycles, registered cal_rst_n and falling-edge synchronisers of their own.
     - ``flow/sta.sh`` after synthesis on commit bdc1785, slow setup +0.486 ns and fast hold +0.091 ns, outside CI. Routed slack is covered by the routed-flow work.
   * - L8
     - The MASH error taken on REF's falling edge and the step taken on FB's falling edge are cut by the
       asynchronous clock groups.
     - degrades margin
     - Constrain the two captures or move them to a handshake.
     - Not covered yet. The routed-flow work will cover it.
   * - L9
     - Bench ``push`` ran one band at 0.6 V with the loop factor fixed at 1.02.
     - degrades margin
     - Bench ``push`` runs the Vtune ends of the bands that cover 3.9 and 4.1 GHz and takes the loop factor at 10 MHz from the model at the corner.
     - Row ripple_spur of bench ``push`` at every corner, in CI.
   * - L10
     - Output-buffer swing and duty, pump mismatch and leakage, PFD reset delay, vmid settling and
       bias start-up were checked only outside CI, and the vmid check drove an ideal switch.
     - degrades margin, breaks a rule
     - Benches with rows of the project's own at every corner.
     - Not covered yet. The routed-flow work will cover it.
   * - L11
     - ``bias``, ``cp`` and ``lf`` had no wire loads, and ``osc`` loaded the tank with ideal R and C.
     - breaks a rule
     - Wire loads in ``bias``, ``cp`` and ``lf``, and the oscillator benches load the tank with the ``lf`` block.
     - Benches ``osc`` and ``push``, and the schematics.
   * - L12
     - At ff the tank swings 0.66 to 2.1 V, so the varactor oxide sees about 1.6 V against 1.65 V.
     - degrades reliability
     - No amplitude control was added. With the port change the largest thin-oxide voltage is 1.545 V (varactor, ff, -40 °C), a 0.1 V margin, now held by a row.
     - Row osc_oxide of bench ``osc`` at every corner and both temperature ends.
   * - L13
     - The noise budget picked its own trim and band and assumed 2 % mismatch and a 200 ps reset
       delay.
     - degrades jitter margin
     - The budget takes the calibrated band, trim and Vtune, the pump's measured mismatch and the port from the model bench, and measures the PFD's reset delay at the corner.
     - Bench ``model`` (jitter_ps) and ``tests/test_noise_budget.py``.
   * - L14
     - The model bench fell back to nominal blocks when a bench import failed and still printed
       figures, and the trial run read at cycle 53 against the table's 55.
     - breaks a rule
     - The model bench's fallbacks are removed, and it measures the PFD reset delay and the force switch at the corner. The trial run reads at the table's t_zc and runs on to the logic's first trim decisions.
     - ``tests/test_loop_model.py`` (both-on time in both edge orders, garbled waveforms, the switch solve), bench ``model`` at every corner, and ``tests/test_loop.py``, which ties the trial run's read point to the table.
   * - L15
     - Every schematic was written from a ``.cir`` file by a script, so none was kept by hand.
     - breaks the style
     - The writer and the ``.cir`` files are removed. The xschem schematics are the design source and
       ``make netlists`` writes the SPICE netlists from them.
     - ``tests/test_netlists.py`` writes every netlist with xschem and compares it with the committed one.
   * - L16
     - The pump bench set its trim from a constant loop gain, not from the calibration.
     - cosmetic
     - Bench ``pump`` takes its trim at the calibration's target loop gain (the search model's tuned
       design loop) with the Kv and Icp that it measures at the corner.
     - ``tests/test_pump.py`` (the target) and row ref_spur at every corner. The target uses the nominal
       passives, not the corner's.
   * - L17
     - CI took 65 to 75 minutes on 8 cores against the 30-minute aim.
     - slows every landing
     - Sweeps are make targets (``model-runs``, ``crossings``, ``loop-whole-step``), and benches are made faster, never fewer: the phase step closes the settle run instead of two runs of its own, bench ``push`` measures only what it uses on one core, bench ``pump`` finds its static offset by secant steps from an estimate, and bench ``model`` runs its noise budget beside its block runs.
     - Not covered yet: the check run of commit 9376745 took 50.3 minutes, with the drawn divider cells (their parallel fingers merged, which brought the previous 82 minutes down) and the divider's MASH runs at every corner. The settle configuration is the floor: over 0.3 µs at tt on one idle core it took 7623 time points and 31 591 Newton iterations in 195 s, 88 % of it in device evaluation (409 PSP devices, of which the PFD has 190). A 1 ns step limit in place of 50 ps saved only 30 %, because the PFD and pump edges set most time points, and reltol 2e-3 or looser vntol and abstol saved nothing. The check run of commit 5b4a700 on a clean clone took 68.9 minutes on 8 cores (spec phase 56.5 minutes, faults 10.5, pytest 1.8), with bench ``loop`` at 39 to 43 minutes a corner, and the loop items start about 14 minutes into the spec phase because the sign-off tool takes the benches in the order of the specification's rows. With bench ``div`` back in CI (9 to 10 minutes a corner), the check run of commit 74218a7 took 78.0 minutes (spec phase 64.5, faults 11.6, pytest 1.9), over the 75-minute limit, because the div items come before the loop items in that order. In the corners repairs the settle run's response after the closing step went from 1.5 to 1.0 µs, and bench ``pump`` (2 to 3 minutes an item), bench ``model`` (4.6 to 5.0 minutes a corner) and the new filter's shorter settle runs brought the check run of commit 9c0e73c to 45.6 minutes (spec phase 36.7, faults 6.9, pytest 2.0), with bench ``loop`` at 23 to 25 minutes a corner. A round on CI time alone (commit 554b72c) took fewer runs and device-steps for the same figures: bench ``pump`` reads only the bands and DC points it uses (86 to 130 s an item), bench ``div`` drops the bisection's end runs and sweeps at 25 steps a cycle over one pass of the moduli (179 to 217 s), bench ``power`` restores xtrtol 7 and starts its whole loop sooner (397 s), bench ``push`` scans 10 to 12 oscillator runs in place of 18 (809 to 839 s), and bench ``loop`` reads model_match over 0.6 µs in place of 1.0 µs (the largest gap falls 0.25 to 0.35 µs after the step) and runs two simulations at once in place of four. Every figure of the check run of commit 7cf00cb came back to its printed digits. That check run took 39.5 minutes (benches 30.5, faults 7.1, builds and pytest 1.8). The settle run (19 to 21 minutes under CI's load) is the floor: at tt outside CI a 200 ps step took 804 s in place of 935 s at 50 ps but moved freq_err_ppm by 9 ppm, while a 25 ps settle run at tt outside CI (schematic core, blocks of commit 554b72c) gave -4.90 ppm against -6.30 at 50 ps, so the step stays at 50 ps; xtrtol 7 on the ten-cycle run at ss (schematic) halved its time but moved its divider edges by 0.8 ns. The 30-minute aim is not met. On the machine of the later check runs, with heavier benches, the check run of commit e8d6816 took 107 minutes (spec phase 4782 s, faults 1493 s) after a round of fewer time points in benches ``balance``, ``model``, ``loop``, ``pump`` and ``div``, and the loop items still end its spec phase, so the 45-minute limit is not met either.
   * - M1
     - The varactor port loads Vtune (about 1.6 pF through 4 kOhm beside C3 of 5 pF) and no model
       carried it. With the load the drawn filter gave 1.80 to 2.23 dB of peaking.
     - blocks peaking
     - Filter with C2 of 5 pF, R3 of 3 kOhm and C3 of 2 pF (zero unchanged near 185 kHz at tt), and the
       vco's gate-bias replica changed with it. Bench ``model`` measures the filter's transimpedance to
       the varactor's control voltage with the oscillator attached (band 4 at 0.3 V, tank at its DC
       point) and fits R, C1, C2, R3, C3 and the port as RL and CL within 2 %. The linear loop, the
       calibration table, the behavioural filter, the noise budget and model_match carry RL and CL.
       The settle run hangs the port on Vtune as that R and C, with no buffer.
     - Row peaking of bench ``model`` at every corner (1.565 dB at ff, 1.534 at ss and 1.538 at tt, highest of 300 draws each), ``tests/test_loop_model.py`` (a known
       loaded network recovered, a garbled or short AC file and a fit over tolerance fail) and
       ``tests/test_bw_cal.py``.
   * - M2
     - The calibration draws paired each corner's transistors with that corner's passives only; with R
       and C 10 % low, gain 0.6 to 1.8 and fresh seeds, 45 of 200 draws exceeded 2 dB.
     - blocks peaking
     - 300 draws at every corner over loop gain 0.6 to 1.8 of the design loop gain at mid trim, a third
       each at the corner's own passives and at R and C 10 % low and high of the drawn filter, N 26.0 to
       27.33, both step signs and a dither seed each. The bench prints the worst and highest-peaking
       draws and the counts outside 5 % and 10 %. The gain is counted against the design, as the trim's
       range is (R2): at ss the plant is about 0.8 of the design, and 0.6 of the ss plant itself needs
       more current than code 31 gives (one draw of 300 ended there at 1.268 MHz, with its error bit).
     - Rows bandwidth and peaking of bench ``model`` at every corner, and the review's case with R and C
       10 % low and the heaviest load in ``tests/test_bw_cal.py`` (no draw of 200 over 2 dB, none over
       1.7 dB, all inside 10 %).
   * - M3
     - With the pump cut and the oscillator 800 ppm slow at N 26.6667, lock rose at 35.8 us with no
       error bit, because the count's base was taken as calibration started and the phase rule looked
       at one side.
     - blocks lock evidence, safety
     - The count takes its base when step 5 starts and again once the bleed is back. For the first 256
       cycles of step 5 after a calibration the bleed stays off, and from cycle 128 the sign must agree
       with the logic's own MASH prediction on both sides, more than 4 faults being a failed attempt. A
       calibration with more than 240 of its 636 reads in disagreement is a failed attempt.
     - Case ``false_lock`` of bench ``logic`` (lock never rises, the restart-limit bit sets), and the
       two-sided window measured by the same bench (with the pump cut as the window opens it refuses
       400 ppm slow and 800 ppm fast and passes 200 ppm slow and 400 ppm fast; lock never rises).
   * - M4
     - The failure count was cleared on entering lock, so a false lock cycled through lock and loss
       and the restart limit never tripped.
     - degrades safety
     - The count is cleared only after lock has held 262 144 reference cycles (1.75 ms), longer than a
       false lock can hold at any error above about 3.3 ppm.
     - Case ``false_lock`` of bench ``logic`` with only the count rule left (four false locks, then the
       restart-limit bit at 161 us).
   * - M5
     - One dropped FB edge in lock left lock high with no error and the count's drift at -1 for good.
     - degrades safety
     - Any change of the count's drift while locked sets sticky error bit 6.
     - Case ``slip`` of bench ``logic`` (bit 6 set, cleared by writing 1).
   * - M6
     - The disabled pump grounded its reference, so it gave almost no charge for 100 to 250 ns after
       cp_en, and lock_cycles judged pulse widths, not charge.
     - blocks lock_cycles evidence
     - The pump's bias runs on the macro's enable. cp_en holds the PFD in reset and gates the bleed in
       ``pll_core``, so a REF loss still stops the pump. The cycles run judges each of its
       ten cycles by the pump's charge less the bleed's, against Icp times the net pulse width.
     - Row pump_start of bench ``pump`` at every corner (0.944 at tt, 0.962 at ss, 0.972 at ff, 0.938 lowest of the mismatch samples), row lock_cycles of bench
       ``loop``, and ``tests/test_pump.py`` and ``tests/test_loop.py`` (right pulses with no charge and a swapped sign fail).
   * - M7
     - The regulator's loop was broken at MA1's gate, where the divider tap is comparable to the gate's
       impedance at crossover, with an ideal load: 36.4 degrees at ff, -40 °C by two injections.
     - blocks vreg_phase_margin
     - 0.1 pF across the divider's upper resistor cancels the pole of the tap and MA1's gate. Bench
       ``vreg`` measures the loop by Tian's two injections in the wire from the error amplifier into the
       pass gate, with the vco and coil as load (worst of bands 0, 4 and 7), and runs a 0.2 mA load step.
     - Row vreg_phase_margin at every corner and both temperature ends (61.3 degrees at ff, -40 °C, up to 80.5 at ss, 125 °C), the load step's
       ring ratio and settling time printed there, and ``tests/test_vreg.py`` (a loaded one-pole loop
       with delay whose margin is known, where voltage injection alone misreads it by over 10 degrees).
   * - M8
     - Three gates met in CI had left it for CI time: ripple_spur with bench ``push``, model_match with the step runs, and the oscillator-port fault that moves a model row.
     - breaks a rule
     - The phase step at the end of the settle run against the trend of its judged window (no extra run), bench ``push`` without its second measurement of the corner and on one process, and a faster bench ``model`` for the fault's reruns. All three are back in CI. Bench ``div`` (divider_speed, never met) is back in CI too, with every modulus of a frequency in one P-stepped run.
     - Rows ripple_spur and model_match at every corner and fault ``varactor_bias_200k`` (fails peaking) in ``signoff run``; ``tests/test_loop.py`` (the closing step's response on known records and the gate that withholds it), ``tests/test_push.py`` and ``tests/test_div.py``.
   * - M9
     - The divider schematics were unchanged since L6 and the settle runs used an ideal counter; at
       4.1 GHz at ss with wcs passives modulus 5 miscounted once.
     - blocks lock at ss
     - New cells, drawn and extracted, in every bench. Bench ``div`` drives the divider with the
       oscillator's own swing and runs mash21 through d_cosim on the whole divider.
     - Row divider_mash (pending: the drawn cells miscount at ss). The settle run's divider is still
       behavioural and takes the bench's word latency, not its errors.
   * - M10
     - No wire loads on the macro's control inputs and on vosc.
     - breaks a rule
     - 10 fF on en_i, fast_i, force_i, forceb_i, bleed_i, cp_en_i, rstn_i, half_i, b0_i to b2_i, t0_i to
       t4_i, p0_i to p3_i and the two new gate outputs in ``pll_core``, and on vosc in ``pll``.
     - ``tests/test_netlists.py`` (the committed netlists are xschem's output) and every bench that
       includes ``pll_core``.
   * - M11
     - Every REF/FB path cut in the constraints, and reset and FB paths negative without the flow's
       buffering.
     - blocks flow_slack
     - The routed-flow work.
     - Not covered yet. Rows flow_slack and flow_violations stay pending.
   * - M12
     - The CAL register refused only zero, so a read window reaching the trim update or an M other than
       24 broke the calibration.
     - degrades safety
     - A CAL write is kept only with M equal to the table's 24, a window of at most 15, the first read
       after the step and the last read four cycles before the trim update; otherwise error bit 4 is set
       and the old value kept.
     - Case ``cal_refuse`` of bench ``logic`` (nine cases).
   * - M13
     - Pending reasons out of date, "bit-exact" printed beside model_dither_seed, untested bench gates,
       and the pump bench's trim from a constant loop gain (L16).
     - breaks a rule
     - Every pending reason that quotes a figure names its run. Bench ``model`` no longer calls its draws bit-exact, and
       model_dither_seed says what the dither is. The gate that withholds freq_err_ppm has tests of its
       three cases. Bench ``pump`` takes its trim at the calibration's target loop gain with nominal
       passives. bench_processes lists the benches that run more than one simulation at once.
     - ``tests/test_loop.py`` (the gate), ``tests/test_pump.py`` (the target) and ``signoff/pending``.
   * - N1
     - On channels near k/256 (about 135·4096 - 76 to + 24 at 1.5 times the design gain) the
       calibration ended 14 to 45 % high, because the 1/8 step kept the stepped fraction on the k/256
       grid and every trial read the same MASH phases.
     - blocks bandwidth
     - Gaps after the first pulse shortened by 1 to 8 cycles from a fixed pseudo-random table, a step
       fraction of 1/4 (so a sign offset of 0.05 VCO periods moves the end code by less than a code),
       reads 6 cycles after the crossing, and the end code rounded against the search's low bias.
     - ``make channel-sweep`` (``doc/channel_sweep.md``), row channel_subset of bench ``model`` at every
       corner, and ``tests/test_bw_cal.py`` (the band with fixed gaps, the sign offset, the rounding).
   * - N2
     - At three times the nominal loop gain the search ended on code 22 without its trim-limit bit.
     - blocks bandwidth evidence, degrades safety
     - A probe trial 8 codes below the end code, read on the first half of its window, raises the
       trim-limit bit when the loop is still too fast.
     - Cases ``cal_range`` of bench ``logic`` at 0.25, 0.4, 2.4, 3 and 4 times (each ends with its bit),
       ``cal_limit`` at 0.4 times, and ``tests/test_rtl.py`` (RTL and model code for code).
   * - N3
     - The noise budget summed the jitter through its own loop, 12 to 15 % off the model's bandwidth.
     - degrades jitter evidence
     - The budget takes the calibrated loop from the model (trim, Icp, Kv, N, the fitted filter with the
       varactor port, the port pole), and bench ``model`` fails if the two bandwidths differ by more
       than 2 %.
     - Bench ``model`` at every corner and ``tests/test_noise_budget.py`` (recorded loops, the old loop
       refused).
   * - N4
     - At ss the lock flag rose at 35.76 µs, 1.4 µs before the loop was within 10 ppm.
     - degrades safety
     - The qualifying run of the lock detector starts when the bleed returns and lasts 672 reference
       cycles, so the bleed's offset has settled when the flag rises.
     - Row lock_flag_error of bench ``model`` at every corner (largest frequency error after the flag's
       rise) and ``tests/rtl/tb_sequencer.sv``.
   * - B1
     - Bleed off, pump balanced 11 to 38 ps early; the sign turned 35 to 66 ps late.
     - blocks bandwidth, lock_time
     - Sign from a latched arbiter on the switch drives, wider follower loads; model carries both
       thresholds.
     - Row sign_balance (pending); ``balance`` ramps from both sides.
   * - B2
     - At ss the probe pulse's tail held phase 0.8 periods off at cycle 64; step 5 failed.
     - blocks lock_time
     - Two-sided window opens at cycle 128, still ends at 256.
     - Row two_sided_check; ``model`` runs 0x1A81047, 0x1A4B671, 0x1A57644.
