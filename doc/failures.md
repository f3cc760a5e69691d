# hutch-tone design failures

Each entry is a design failure met while the first cut was built, with its cause and the fix that was
kept. Figures are from schematic runs of the named bench. Entries marked open are not fixed yet and
stand in `signoff/pending` or in the datasheet's list of open items.

## 1. Oscillator (`vco`, `coil_pi`)

| failure | cause | fix |
|---|---|---|
| Kv of 57 to 86 MHz/V in the osc bench | With its gate at vvar (0.6 V) the inversion-mode varactor stepped near Vtune 0.25 V, outside the window | Cross-connected varactor pair that sees the whole differential swing, 2 nH coil, 4 mA tail |
| Band 7 started slowly with a weak swing | A 20 µm pair had too little gm/Id for a start-up gain of 2 | 96 µm pair |
| Static pushing of -32 MHz/V | The plain mirror tail followed vdd by about 1 mA/V | Cascoded tail. The first cascode starved at ss 125 °C (+69 MHz/V), so its gate shift became 1.2 kΩ with 32 µm fingers |
| Pushing of -73 MHz/V at 10 MHz against -4 MHz/V static | The AC-coupled varactor nodes, biased through 20 kΩ, fed tank common-mode ripple into the soft local vvar node | 200 kΩ bias resistors, giving +13 to +19 MHz/V. The rest is the varactor's body effect and stays open against the 10 MHz/V design target |
| Bands 35 to 50 MHz low once the real divider and buffer loaded the tank | Their input capacitance was larger than the first estimate | Fixed tank capacitance trimmed from 0.44 to 0.38 pF |
| Varactor port pole at 1.1 MHz, inside the 1.5 MHz loop (peaking 8.4 dB with the pole in the loop) | 200 kOhm bias resistors into the 0.7 pF coupling capacitors | 8 kOhm on every varactor terminal, pole 20.5 MHz or more at every corner and both temperature ends (bench `osc`) |
| 7.5 % of the supply ripple on the varactor's control voltage at 10 MHz with 8 kOhm | The gate bias node and Vtune had unequal impedance, so the tank common mode moved gate and channel by different amounts | The gate bias node (vvarg) carries a copy of the filter's output impedance, 0.1 to 0.6 % left |
| Ripple spur -38.9 dBc at ss against -40 dBc (bench `push`), -37.8 dBc at ff, 125 °C and 1.14 V (crossings) | With the fast port the varactor nodes follow only about a third of the supply ripple, which exposes the varactor's body effect and the amplitude's dependence on vdd (+10 to +23 MHz/V at Vtune 0.3 V, -14 to -19 MHz/V at 0.9 V) | Oscillator supply regulator (block `vreg`, 16.1 dB or more of rejection at 10 MHz) feeding the vco and the coil's centre tap: bench `push` gives -49.33 dBc at ss and -50.15 dBc at tt (outside CI) |
| Regulator phase margin 34° at ff, -40 °C | With 21.6 pF on the output, the output pole came close to the pass gate's dominant pole | 10.8 pF, giving 50° at ff and 71° at ss (AC loop break in bench `vreg`) |
| Regulator phase margin 41.7° at ff, -40 °C by two injections with the vco and coil as load (the loop break at MA1's gate had read 49.6°) | The 12.5 kΩ divider tap and MA1's gate make a pole near the 100 to 160 MHz crossover, and a series source at that gate overstated the margin | 0.1 pF across the divider's upper resistor: 61.4° at ff, -40 °C and 57 to 81° elsewhere (bench `vreg`, two injections at the pass gate, schematic) |
| Ripple spur -45.93 dBc at ss after the filter change (bench `push`, -49.25 dBc before) | The gate-bias replica in the vco still copied the old C2, R3 and C3, so the tank's common mode no longer moved both varactor terminals alike | Replica of C2, R3 and C3 changed with the filter: -48.22 dBc at ss (bench `push`, schematic) |
| Osc bench 500 to 1000 ppm above the whole loop's oscillator | Nodes still settle with a time constant near 10 ns after start-up, and the bench's tank was not loaded as in the loop | Tank now loaded by the lf block, divider cell and buffer; the settling is open |

## 2. Divider (`div23_cml`, `div23_tspc`, `divider`)

| failure | cause | fix |
|---|---|---|
| CML tail node at 0.08 V, 60 to 100 mV swing | Clock bias of 0.62 vdd left no room above a 0.5 V threshold | Clock bias 0.74 vdd and wide tail units (8u/0.3u) |
| Swallow NOR against a mid-swing reference would not toggle | A pseudo-differential input gives only half the swing as drive | One-sided swallow pair at twice the latch current |
| No regeneration at ss 125 °C, even at 1.5 GHz | gm R of the cross-coupled pair below one | 1.35 kΩ loads and a cross-coupled pair as wide as the data pair |
| Output converter lost the one-period pulses of divide-by-3 | The mirror converter was too slow, and AC-coupled variants dropped pulses in mixed patterns | DC mirror converter at 300 µA |
| modin to swallow path over two input periods at ss | A NAND and an inverter in the path | modin and p drive series switches directly |
| 14 of 16 moduli at ss | FB taken from the last cell's output came too late for P to reach the first cell | FB from the inverted modout of the last cell, P retimed on it, p3 straight to the last cell |
| 12 of 16 moduli at ss and 4.1 GHz in the whole divider | About 1.1 ns of ripple delay to FB plus the retiming flip-flop leaves p0 late for the first cell's decision in some cycles | Each cell holds its P bit in a latch: the CML cell's is transparent while modin is low, a TSPC cell's holds only while its own modout is high, so the last cell (modin tied high) takes p3 while FB is high. The FB-clocked flip-flops on p0 to p2 stay, because those cells decide at the end of the cycle that the earlier word sets |
| TSPC cell not dividing by two at 150 MHz at ff, 125 °C, 1.14 V | While fi was high, x1 floated up to about 0.3 V (clock coupling and leakage) and discharged the floating y1, so q1 settled near 0.7 V | Weak keepers on y1 and y2 (gated by q1 and q2) and on q1 and q2 (from their inverters): divides at 150 and 30 MHz at ff, 125 °C, 1.14 V and at ss (private stepped run, schematic) |
| TSPC cell limited to 3.0 GHz at ss (bench `div`) | The inverter feeding the second flop also drove the fo driver, so x2 could not rise within the short fi-low phase | A separate inverter for the second flop and wider evaluation and output stages: 4.3 GHz at ss standalone (private stepped run, schematic) |
| No operating point for a TSPC variant whose second flop took q1 directly | Both q nodes float while fi is low, so the DC solution had no unique value | Kept the q1i inverter, and every q node has a keeper, which makes it a static latch at DC |
| First two cells at 3.0 GHz at ss, then at 4.5 GHz with the faster TSPC (fixed P, private run) | With 0.27 V of swing on q1 the converter pair did not switch fully, and its 4 µm driver could not swing the second cell's 24 µm clock load to the rails at 2.6 GHz | First flop at 500 µA per latch with 5 µm devices and 4.5 µm loads, converter at 400 µA with a 5 µm PMOS mirror and an 8 µm driver: 6.0 GHz at ss (bench `div`, schematic) |
| Converter stuck low with a 2 to 3 µm PMOS mirror at 500 µA | The mirror's diode node sat at 0.17 V, so its output never reached the inverter threshold | Mirror PMOS about 1.7 times the pair's width |
| 4 of 16 moduli at 4.1 GHz at ss with the new cells (words 17 and 25 counted 16 and 24, the next word one high) | The first cell's modin came about 50 ps after its decision: tank to fo1, the second cell's clock to q2, and its modout gates take more than two input periods, so the swallow fell after FB had risen | Faster q2 driver, second-flop evaluation and modout gates in the TSPC cell: 16 of 16 (bench `div`) and every MASH word at 4.1 GHz at every corner and crossing (private run, schematic) |
| Open: a band of input frequency where modin reaches the first cell at its decision, which then gives runt pulses | The same path, two input periods long at the first cell. In the whole divider at ss it starts near 4.4 GHz (extra counts), and the first two cells at tt miscount at 5.75 and 6.0 GHz while 5.5, 6.5 and 7.0 GHz count right (bench `div` reports 5.5 GHz at tt) | A drawn layout moves the band down. Planned: register modin in the first cell, and give the modin path more than two input periods |
| Open: a registered modin in the first cell (the second flop's master takes q1 AND modin) miscounts at ss from 4.4 GHz with two cells at modulus 5 (private run, annotated first cell, extracted TSPC cells) | The decision lies 3 T after the input edge that launched the modin it sees. At ss D reaches 3 T less the setup near 4.3 GHz, and D at ff must stay above T plus the hold at 4.1 GHz, so no fixed phase of the input clock covers 2 to 4.7 GHz at ss. Under the MASH sequence every cycle of word 25 loses the first cell's swallow to the next cycle at ss and ff (the drawn cells do the same at ss), because the registered decision comes one fo1 period later, past FB | Not kept, the cell is unchanged. A registered decision needs modin one fo1 period early from the second cell. Divider speed attempts, section 3 |
| Open: a stretched swallow enable with the P latch cleared by q2 after each swallow took the word of the cycle before in 9 of 14 whole-divider cycles (p0 toggled) at ss, 4.1 GHz, and gave runt q1 pulses at 4.7 GHz (private runs, annotated) | q2 settles too slowly at ss to leave the first flop's next transparent phase clean. The word error is not traced | Not kept. Divider speed attempts, section 3 |
| No operating point for bench `div`'s whole-divider deck at ss, -40 °C | The bias block with the whole divider does not converge with ngspice's default sparse solver (the bias alone, the bias with the CML cell, or the divider on an ideal 50 µA source do) | Fixed in the deck: bench div's divider decks run `.option klu` with a 1 GOhm shunt from every node to ground (`rshunt`), and find the operating point at every corner |
| Open: on the drawn cells the whole divider swallows in the next cycle at ss and 4.1 GHz, and the first two cells fail in bands of frequency | modin reaches the first cell 360, 480 and 630 ps after the clock edge that launches q1 at ff, tt and ss (1.5, 2.0 and 2.6 input periods at 4.1 GHz, schematic with the extracted wiring capacitance added). The swallow pair takes modin for a whole half period, and that spread always covers one of its windows | Not fixed. Taking modin into the second flop's master (q2 as q1 and modin) removes the runts but leaves about 0.4 input periods either side, and ss then swallows twice at 4.1 GHz. The converter (120 to 235 ps) and the second cell's modout path (170 to 330 ps) must be made faster first |
| Open: on the drawn cells the first two divider cells reach 3.0 GHz at ss_cold, 4.4 GHz at tt_wcs and 4.6 GHz at tt_bcs against 4.7 GHz, where the schematic cells had 4.0 GHz at tt_wcs and 6.0 GHz at tt_bcs (bench div at the crossings, extracted cells, commit 844d483). ff_hot_low reaches 4.8 GHz | Not traced at the crossings. The likely cause is the modin race of the row above | Open, with divider_speed |
| Open: on the drawn cells the whole divider miscounts 6 of the first 23 cycles under mash21 at ss_cold and at tt_wcs, at 4.1 GHz and at band 0's vmid frequency (bench div at the crossings, extracted cells, commit 844d483). ff_hot_low and tt_bcs count all 200 cycles at both | In every wrong pair one input cycle moves across an fb edge (27 and 25 counted 28 and 24 at tt_wcs, 25 and 28 counted 24 and 29 at ss_cold) while P at the divider holds the right word, so the swallow falls in the neighbouring cycle, the modin race of the row above | Open, with divider_mash |

## 3. Phase detector, pump and filter (`pfd`, `cp`, `lf`)

| failure | cause | fix |
|---|---|---|
| Minimum PFD pulse of 560 ps | The kit flip-flop's own reset loop takes about 400 ps | Pulses end in output NAND gates driven by the delayed coincidence of both flip-flops |
| Pulse shortened to 82 ps | Slow NOR2 rise in NOR-gated outputs | NAND gating on Q |
| Reset delay spread 2:1, 315 ps at ss | A buffer-only delay chain loaded by the pump | rppd and cap_cmim low-pass followed by a restoring buf_2 (1.93:1) |
| Sign threshold 80 to 135 ps off zero | A flip-flop clocked by REF with D from the DN flip-flop adds clock-to-Q | Sign flip-flop clocked by the UP flip-flop through two buffers, so both paths carry the same delay |
| 3.8 % up/down mismatch at ff | The replica amplifier could not rise above its tail node at out = 0.3 V | Folded replica amplifier with rail-to-rail output |
| Code 0 13 % high, trim ratio compressed | Sink units in weak inversion | Units of 6u/4u. Partly open: the ratio is 3.46 to 3.50 against 3.875, because the reference diode's Vds differs from the output's |
| 14 to 22 nA of leakage at ss | The gate-switched bleed sink | A series switch on the bleed (0.9 nA) |
| C1 took about 5 µs to reach vmid through R | Force switches on in and vtune only | A third force switch on the C1 node |
| Peaking 1.80 to 2.23 dB with the varactor port on Vtune (linear loop at the osc bench's port data, ss and ff) | The port's 1.6 pF through 4 kΩ sits beside C3 of 5 pF, and no model carried it | C2 5 pF, R3 3 kΩ, C3 2 pF with the zero unchanged; highest peaking of 300 draws 1.53 to 1.58 dB at the three corners (bench `model`, schematic blocks) |
| ref_spur -80.9 dBc at ss became -63.2 dBc with the new filter | C3 of 2 pF filters the pump's ripple less than 5 pF | Kept: -58.2 dBc at ff is the worst, against -45 (bench `pump`, schematic) |
| The sign turned with FB 35 to 66 ps late while, with the bleed off, the pump's net charge a cycle was zero with FB 11 to 38 ps early (ss and ff, trim 18, 0.6 V; bench `balance`, schematic), so the calibration and the two-sided check read their signs 0.2 to 0.4 VCO periods off the loop's balance point. The behavioural model and the calibration draws left both out | Two buffers on the sign clock outweighed the flip-flop's set-up time, and the DN drivers (inv_2) handed the current over between the NMOS switches with both partly off, so the pump sourced 3 to 5 fC at zero phase | One buffer on the sign clock and DN drivers with a 2.8 µm pull-up and a 0.9 µm pull-down: ramped from FB early to late, that flip-flop's sign turned within 9 ps of the balance at trim 18 and 0.6 V at every corner (bench `balance`, read from that side only; the next row gives the other side). The behavioural PFD and pump carry the measured threshold and charge, the draws the offset, and bench `model` runs FREQ 0x1B55555 and 0x1A66666 from enable. Open: over trims 10 to 26 and Vtune 0.3 to 0.9 V the balance spreads by up to 97 ps at ss (row sign_balance, `doc/attempts/sign_balance.md`) |
| Ramped from FB late to early, the sign flip-flop turned at -48.3 ps at ss and -29.5 ps at tt, against -18.3 and -7.4 ps from early: it held its last sign over a band of 30 ps at ss, the worst gap of row sign_balance to either threshold was 36.7 ps at ss and 35.2 ps at tt (bench `balance` with its second ramp, schematic), and with both thresholds in bench `model` the reset channel 0x1AAAAAB at ss calibrated to 1.2177 MHz and did not lock | The flip-flop sampled DN within a set-up window whose edge depends on the side the phase comes from, and every bench had read the threshold from the early side only | The sign comes from a NAND arbiter between the UP drive (through 3.4 kΩ) and the DN drive, held in a NAND latch and retimed by the flip-flop as the reset ends; a flip-flop clocked from the reset's RC node could not sample the arbiter (about 150 ps of set-up at ss, study deck). The band is 10.0 ps at ss, 5.9 at tt and 2.0 at ff, and benches `balance` and `model` read and carry both thresholds; bench `model` locks on every channel it runs. Open: the worst gap is 20.8 ps at ss, 22.6 at tt and 19.5 at ff (row sign_balance, pending, check run of commit e8d6816), and with both thresholds the bandwidth ends at 1.662 MHz at ss and 1.716 MHz at ff (row bandwidth, pending) |
| inv_8 pump drivers seemed to balance the pump within 4 to 22 ps over trim and Vtune | NAND2_1 and inv_2 stages ahead of the inv_8 inputs left runt pulses on up and upb, and a straight line through the whole phase ramp hid the step they put in the charge | Rejected. Bench `balance` fits the charge line on the four points nearest its zero |
| With the bleed off the pump balanced at +57.8 ps at trim 10 and 0.9 V but at -40.1 ps at trim 26 and 0.3 V (ss, bench `balance`, schematic), a worst gap of 76.1 ps to the sign threshold | The dump follower's PMOS loads of 2 µm by 1 µm needed so much Vsg that at out = 0.9 V its NMOS input device lost saturation, so the dump node sat 67 mV below the idle output (dump_mv of `benches/charge_pump.py`'s static sweep, code 16, ss, schematic), and each UP pulse first lifted the up source's drain node by that much | Loads of 16 µm (PMOS) and 8 µm (NMOS) by 1 µm: the dump node within 9 mV of the output from 0.3 to 0.9 V at every corner (the same sweep), and the worst gap 19.2 ps at ss, 13.1 at tt and 22.3 at ff (bench `balance`, schematic); bench `model` at ff gives bandwidth 1.6439 MHz again (1.6933 before, model). Open: row sign_balance (`doc/attempts/sign_balance.md`) |

## 4. Bias and output buffer (`bias`, `obuf`)

| failure | cause | fix |
|---|---|---|
| 15 to 20 mV offset in the vref/R servo | Input PMOS in triode and unequal drain voltages | Long-channel input pair, long NMOS loads, a wide pass device (7 mV or less) |
| vref rose 19 mV from -40 to 125 °C | Too large a PTAT share | Smaller PTAT current and a rescaled divider |
| vmid moved 0.55 to 0.62 V | The mirror diode feeding the replica left saturation at ff hot | Vmid resistor current ten times the replica current, l=2u sinks |
| Forced vmid rose 77 mV when the follower was boosted | Only the follower current was raised | Replica sink and vmid feed boosted with it |
| obuf tails at 60 % of their current | Enable switches in the tail sources cut Vgs | Tail gate lines are switched instead |
| obuf divide-by-two held still, then collapsed at 4.1 GHz hot | The master took the slave outputs without inversion, then the latch was too weak | Crossed slave outputs, mode select moved into the pre-amplifier, latch tail 1.2 mA |

## 5. Logic

| failure | cause | fix |
|---|---|---|
| Watchdog tripped in lock | It sampled REF/2 on FB, and MASH jitter puts FB edges on both sides of REF | Samples a 2-bit Gray count of REF |
| MASH error one REF cycle early against the PFD sign | The sign flip-flop reports at REF edge r the FB edge near r-1 | One cycle of delay on the MASH error |
| Old trim kept after a retune | The restart left the calibrated trim in place | Trim returns to its start value on every restart |
| Calibration read two cycles early, about 9 % of loop gain | The table assumed that a step and its sign share a cycle, while the divider and the sign flip-flop add two | Read latency of two cycles in the table generator |
| Model calibration 12 % high in loop gain (1.69 to 1.76 MHz) | The logic wrapper for ngspice kept an old t_zc default, and the table's plant used another R3 and C3 than the drawn filter | One t_zc value everywhere, checked by a test, and the table built on the drawn filter |
| Calibration read one more cycle early against the transistor divider, and the MASH error one cycle off the sign | The divider retimes P on FB, so the word present during one cycle sets the next, while the logic and the model's divider assumed the same cycle | Read latency of three cycles, t_zc reset 55, MASH error delayed two cycles, model divider registers P on FB |
| Both calibration starts (trim 0 and 31) gave the same run | The sequencer set the trim to 16 before calibrating | The loop acquires at the preset trim, then the search runs |
| Band search biased one count high (about 22 MHz) | The count was read one cycle after its window closed | Count latched at the last cycle of the window |
| Calibration pulled towards low codes | The loop's own response to the MASH noise, seen through the sign, was not in the prediction | Folded into the table |
| Calibration ended one or two codes high | Two warm-up pulses, ties that kept the bit, and one trial for the coarse bits | Three warm-up pulses, alternating ties, two trials for the coarse bits |
| Calibration 13 to 21 % off 1.5 MHz on some channels and seeds | Trim bits 4 and 3 were decided on two trials each, and the closing neighbour test could not undo a wrong move of 4 or 8 codes | A continuous trim estimate with 4 fractional bits moved by the trial score, its step halved at every change of sign, 20 trials |
| Search balanced about 1 % of loop gain high | The table's noise correction was built from positive-step channels only | Correction pooled over 16 channels, negative steps mirrored |
| ±5 % of bandwidth from R and C alone | A read at the zero crossing is sensitive to the filter's RC zero | Read window centred 10 cycles after the crossing (t_zc register 57 to 67), where R and C at ±10 % balance at the target gain |
| Calibration read -4.5 ns at the slow library | Counter, table, compare, score and decision in one cycle | Four-stage read pipeline and one update operation a cycle |
| MASH paths -2.5 ns after synthesis | Multi-operand sums mapped to a rippled final adder, and resource sharing moved the load select ahead of the adders | Carry-save sums with one fast adder, select written as gates after both sums, load registered from the synchroniser |
| Falling-edge reset recovery -2.9 ns | Falling-edge flops released their reset on the rising edge | Falling-edge synchronisers of their own |
| Lock asserted at 7800 ppm, a dead loop restarted without end | A count within 2 of 256 qualified lock, and no restart limit | Count tracked within one edge from the start of calibration, sign against the logic's own MASH prediction, 512 clean cycles, three restarts then error bit 5 |
| Lock rose at 35.8 µs with the pump cut and the oscillator 800 ppm slow, and the restart limit never tripped | The count's base was taken as calibration started, where the calibration's steps cancel a slow drift, the phase rule looked at one side, and lock cleared the failure count | Count base after calibration, two-sided phase check with the bleed off after a calibration, disagreements as a failed attempt, failure count cleared after 1.75 ms of lock: lock never rises and the restart-limit bit sets (bench `logic`, case false_lock) |
| One dropped FB edge in lock gave no error | The count's drift was not watched once lock was held | Sticky error bit 6 on any change of drift while locked (bench `logic`, case slip) |
| CAL accepted a read window reaching the trim update and any M | Only zero was refused | Bounds from the table, error bit 4 (bench `logic`, case cal_refuse) |
| Calibration at three times the nominal loop gain ended on trim 22 without the trim-limit bit (tests/test_rtl.py, stand-in loop with the new filter; N2) | Beyond about 1.5 times the gain the late reads of the window see the response fall below the table, so the scores turn over, and above about 4.4 times (model, window 6 cycles after the crossing) they say the gain is too low; the search could rest on such a false balance | A probe trial 8 codes below the end code (or at 0) reads only the first half of the window, whose evidence keeps its sign up to 8 times the gain; a score saying the gain is still too high there raises the trim-limit bit. 0.25, 0.4, 2.4, 3 and 4 times end on a limit code with the bit in the model and in the RTL around the stand-in loop, code for code (bench `logic`, case cal_range) |
| Calibration 14 to 45 % high on the channels from 135·4096 - 76 to 135·4096 + 24 at 1.5 times the design gain (model draws; N1) | Every pulse came 128 cycles after the last, and near k/256 the stepped fraction lies on the same grid, so the MASH pattern repeated every two pulses and each trial read the same few quantisation phases. The reads then compared the pulse response with a fixed sparse set of levels, no read disagreed over several codes and the search stopped anywhere in that dead band | Each gap is shortened by a pseudo-random 1 to 8 cycles from a table, so every trial reads other phases. Scores of one no longer count as turns of the search, the last four estimates are averaged and the window moved from 10 to 6 cycles after the crossing, which removed the misses near 0, 1/2 and 1 at high gain. The band is within ±10 % at 1.0, 1.5 and 1.8 times; with fixed gaps it missed again at the step of 0.125 (tests/test_bw_cal.py) |
| 9 of 54 624 calibrations of the channel sweep end beyond ±10 % (worst +14.7 %, `make channel-sweep`, model) | Two codes off on channels whose MASH phase barely moves from trial to trial (near 2/256 at 1.8 times with R and C low) or whose phase drifts with the table's slope (N 26.4716 at 0.6 times), and at the trim's ends | The step of 0.25 below, which doubles the pulse's slope against the MASH noise: none of 54 624 beyond ±10 % (worst +9.98 %, `make channel-sweep`, model) |
| Channel subset of bench `model` at ss +10.24 % (N 26.25, 1.8 times the design gain, about 2.2 times the ss plant, code 2 where code 0 is nearest) | The same class: at exactly 1/4 the MASH phase takes four values, and beyond the trim's range the search stops two codes above the floor without its bit; tt -7.06 % and ff +6.9 % | The step of 0.25 below: ss +8.79 %, tt +8.7 %, ff -6.18 % (bench `model`, model) |
| Bench `model` at ff: bandwidth 1.6527 MHz, the behavioural run ending on trim 18 where the calibration model gives 15 | The sign is read against a threshold away from the pump's balance point, which the model leaves out (in the behavioural PFD the sign flip-flop samples DN, which follows FB by its clock-to-output delay of about 6 ps, 0.024 VCO periods). Such an offset moves the end code up after a positive step and down after a negative one, about 2 codes for 0.05 VCO periods in the model, and the runs of the earlier behavioural record split the same way by step sign; every run picked since the window moved had a positive step. Pulses of alternating sign cancel it (bench `model` at ff on an uncommitted copy: run0 on the model's code 15), but the tails of the earlier pulses then subtract, R and C 10 % low balance about 5 % below the target on average (model), and that copy gave bandwidth 1.3429 MHz and a channel subset of +35.4 % at ff | Step fraction 0.25 instead of 0.125 at the same M of 24, a pulse of 6 VCO periods, which doubles the slope through zero. ±0.05 VCO periods now moves the end code by 0.6 to 0.8 codes on average after either step sign (model, tests/test_bw_cal.py), Vtune moves 0.17 V at 150 MHz/V (model) and lock comes within 0.1 µs of before. Bench `model` at ff: bandwidth 1.6037 MHz, run0 on trim 18 against the model's 17 |
| bw_cal bench (Icarus) ended two codes high at every gain once the step was doubled | Its loop was an earlier filter (C2 10.5 pF, R3 4.5 kOhm, C3 5 pF, a buffered 15 MHz port pole), one code high already at the step of 0.125 | The bench's loop is the drawn filter with the varactor port's load, taken from the generator by plusargs |
| Logic bench cases cal_range at 0.25 and 4 times the gain restarted until the restart limit instead of ending on their limit code with the bit (N2) | With the step of 0.25 a live loop far beyond the trim's range gives up to about 224 disagreements (model, 96 draws each at 0.25 and 4 times), above the limit of 155. A dead pump gives 390 or more, so the 8-bit count saturates | Limit 240 in pll_ctrl |
| Logic bench case latency found no step delay that left its record flat (spread about 40 VCO periods) | The oscillator was held at an offset that cancels the mean of a step of 0.125, so with twice the step FB drifted past half a REF period over the record | Offset taken from the table's step, M and period |
| Logic bench case false_lock with the count rule alone no longer locked, so it could not show the restart limit trip after a false lock (M4) | Twice the step no longer cancels the 800 ppm drift during calibration, so the count rule of the first loop now catches this dead pump in step 4 | The case holds the count fault low through step 4 and the rebase of step 5, where the first loop's steps had cancelled it |
| Logic bench at tt, 6 failed checks after the step of 0.25: cases cal_limit (0.4 times) and cal_range (0.25 times) never lock within 40 µs, nominal seed 2 ends on trim 15 against 16, and the two-sided window refuses 25 ppm slow where it refused 200 | The residual phase a calibration leaves grows with the pulse area, about 2 VCO periods at the end of the probe trial at 0.25 times the gain against 1 at the step of 0.125 (model), so step 5's two-sided check counts more than four faults on a slow loop at its trim limit. The averaged estimate balances about 0.13 code low at every code (model) | After a calibration that ended with its trim-limit bit the window of 192 cycles starts at cycle 224 of step 5 instead of 64 (model: at most one fault at 0.2 and 0.25 times the gain, 96 draws each), so such a loop locks about 1.07 µs later (39.31 to 39.37 µs in bench `logic`). The mean of the last four estimates was already rounded to nearest; the search itself ends 0.14 code below the balance on average (model, 96 draws at each of 32 balances), so the mean is rounded up from 1/16 code below the half, in bw_cal and the model. Bench `logic` at tt: no failed check, the window refuses 25 ppm slow and 400 ppm fast |
| With the end code rounded up from 1/16 code below the half, `make channel-sweep` ends 2 of 54 624 calibrations beyond ±10 % (worst +10.41 %, 1.8 times the design gain, R and C 10 % high, code 3), bench `model` gives 1.6396, 1.6436 and 1.6439 MHz at tt, ss and ff against 1.5999, 1.6203 and 1.6037 before, and its ff behavioural run ends on trim 15 against the model's 13 | Unbiased end codes leave the offset of R and C 10 % high alone (mean +2.1 to +2.8 % by gain in the sweep, model), which the search's low bias had partly cancelled. The worst draw at tt and ff (N 27.297841, passives high) ends two codes above its nearest | Open. With ROUND_BIAS at 0 the earlier figures return and the logic bench's nominal seed 2 ends on trim 15 against 16 (its mean 15.44 codes in bw_cal) |

## 6. Loop benches and model

| failure | cause | fix |
|---|---|---|
| A calibration draw and the behavioural run of its seed saw different dither | The model took its dither from numpy's generator | The model's MASH takes the dither of mash21's LFSR from the same seed, from the release of the hold, and its modulus matches the RTL's edge for edge over 1500 edges (tests/test_rtl.py) |
| The whole transistor loop ran at about 2.3 hours per simulated µs, not 4 minutes | 650 PSP devices, 2743 equations and a mean step of 1.5 ps | The settle run with a behavioural oscillator and divider fitted at the corner, plus ten reference cycles of the whole transistor loop |
| Settle run still slow | A 5 ps maximum step kept from the transistor oscillator | 200 ps maximum step, since no 4 GHz node is analog in that run |
| First settle run slipped a cycle | REF started half a period from the divider | REF placed from the divider's edges at the cycle where the pump starts |
| Three cycles counted as corrections of the wrong sign | They fell before the logic enabled the PFD and pump | Counting starts at the pump's first reference edge |
| Whole transistor loop started 220 MHz high | The logic drives band 0 until it leaves reset, and the start run that placed REF held the preset band | Band pins strapped to the preset code in these runs, where the band search does not act |
| Settle run 12.8 ppm off after 3 µs | A 1.8 ns first phase error excited the loop's slow zero, and the first modulator words moved FB before the pump started | Smaller phase error against a measured lock offset, 3.5 µs run |
| Calibration trial run gave no step | The trial deck strapped skip-calibration high | The strap follows the run |
| Settle figure off by up to 74 ppm once the model divider gained its register | The cycle count paired each word with its own cycle | Each word is counted in the next cycle, and a test with a known offset catches the pairing |
| Correction signs judged over the whole run | The check took the phase error for the divider edge's time | Divider edge rebuilt from the reference edge and the error, with tests of a wrong sign in either direction |
| Corrections near zero phase judged against the wrong order | REF and FB were timed at the macro pins, about 0.3 ns of buffers away from the PFD inputs | The sign check times the PFD inputs |
| Calibration trial never started in the transistor run | The run ended before the first trial (the first read comes about 3.9 µs after reset) | Shorter acquisition and a 4.1 µs trial run |
| Second d_cosim instance crashed ngspice | One Icarus instance per ngspice run | The model's divider is XSPICE |
| Model divider one cycle slower than the transistor divider | It loaded P on the edge where FB rises | P read at the end of the cycle |
| OpenVAF refused the filter model | `force` is a Verilog-A keyword | Port renamed |
| Routing stopped with GRT-0116 in incremental repair | Congestion report in the incremental re-route | Incremental repair skipped |
| Noise budget overstated pump and bias noise | Slow noise weighted by duty as power, and icp_u noise taken straight through though every pump current mirrors it | Slow and white parts split, icp_u noise counted only through the bleed's tracking error |
| Model bench printed figures from nominal blocks when a block bench was missing | Fallback values for the oscillator, pump and filter | Fallbacks removed, a failed measurement fails the bench |
| Model calibration 7 to 10 codes high in the behavioural run | The ngspice wrapper of the logic kept t_zc 57 after the table moved to 67 | One value, checked by a test against the table |
| Model oscillator band 0 ran at the default 4.26 GHz | ngspice drops the first parameter of an OSDI `.model` card when the type touches "(" | A space after the type, with a test |
| Model chose another band than the band search | The model took the Vtune nearest vmid, the logic counts at vmid | The model takes the frequency at vmid nearest the target |
| Reworked settle run (frequency error, port, model_match) did not finish a tt corner in 95 minutes | The transistor core, not the 4 GHz oscillator: about 28 000 time points a simulated µs at about 33 ms each (1579 equations of PSP devices), and ngspice cuts trtol to 1 whenever XSPICE devices are present | Second rework with the oscillator and divider at the divider rate, trtol 7 (FB edges within 7 ps and Vtune within 1 mV of trtol 1 over 300 ns) and KLU. A step limit of 200 ps instead of 50 ps saved only a fifth of the time points over 300 ns, because the pump and PFD edges set most of them |
| Dead pump read as lock in the first settle run | It started on the curve's lock point with 0.2 ns of phase error | Settle run from vmid in band 3 (+5335 ppm) with 1.46 ns of phase error, at tt: -9.01 ppm over the last 2 µs of 600 cycles with the pump, and with cp_en tied low in a copy of the deck +4716 ppm with the phase never settling, so freq_err_ppm is not printed and lock_tt fails |
| Reworked step run 87 % off the model | The run from the lock point was still moving when the step came, so subtracting its phase trend was wrong | Compared against an identical run without the step, with the same time points up to the step (4.89 % at tt) |
| Settling read as 3.93 µs in the reworked settle run | A 16-cycle running mean keeps about 20 ps of the modulator's pattern | The modulator's whole-cycle pattern is removed from the phase error (under 2 ps of noise in lock), 1.96 µs |
| Pump never started in the logic-only check of the pump edge | Reset began at 0, so the FB-side reset never took and the REF watchdog held the pump off | Reset goes from unknown to 0, then high at 1.05 ns |
| Pump bench printed a 5 µA unit current at ss and ff, then failed once the default was removed | Its trim search measures codes near the calibrated one, which need not include code 16, and the unit current was read at code 16 alone | The unit source is the same at every point, so any measured point gives it; none at all fails the bench |
| Bleed fault not caught in CI | The logic bench exited 1 when a check failed, which the sign-off tool reads as a run with no value, not as a failed row | The bench exits non-zero only when a simulation gives no summary; failed checks are its figure |
| The model's oscillator and divider at the divider's rate ran no faster than the 4 GHz version | The 50 ps step limit, not the 4 GHz edges, sets the time points of that deck | The pump table became one `pwl` term, and the extra behavioural runs run beside the noise budget (bench `model` 572 s at tt on one core) |
| Model took the PFD reset delay (200 ps) and force switch (500 Ohm) as design values | No run at the corner gave them | Both measured on the transistor pfd and lf at each corner (216.8 ps both-on time and 605 Ohm at tt) |
| Power bench reached its 30-minute limit in the check run | The whole-loop transient starts 14 minutes into the bench, after the oscillator curve and the start run, and did not end inside the rest of the 30 minutes on a fully loaded machine | Limit of 60 minutes for that bench; the run itself is unchanged |
| Settle run at ss not settled before its judged window (+16.6 ppm over the last 2 µs of 700 cycles) | The filter's zero near 185 kHz (R about 3.9 kOhm, C1 about 220 pF) leaves a tail with a time constant near 0.8 µs, which the 2.1 ns phase excursion of the start excites, so the phase error came within 20 ps of its static offset only 3.08 µs after the pump start | The settle run at ss lasts 850 reference cycles (+4.38 ppm in the check run of commit 0db4ce2), and tt and ff keep 700 |
| 11 of 11 wrong-sign corrections in the cycles run at ff | The start run that places REF ran the oscillator from vdd while the whole loop runs it from the regulator, so REF was placed 4.3 ns off and the nearest-edge pairing of the check took FB as late | The start run powers the oscillator through the regulator as the loop does, which leaves one wrong-sign correction at ff |
| Phase-noise bench failed with the netlist lacking vreg | Its configuration did not list the regulator once the regulator fed the oscillator | vreg added to its cell lists |
| One wrong-sign correction at ff in the cycles run, still there with the start run at vmid as the loop runs it | The logic released the PFD's reset just after a REF rising edge, so with FB lagging REF (1.25 ns at ff) the PFD saw FB first and paired it with the next REF edge, giving DN pulses of about 5.6 ns for two cycles. At tt and ss the lag (0.8 ns) was shorter than the 1 ns that d_cosim adds to every logic output by default, so those runs hid it | Pump and PFD are released on REF's falling edge, so the next REF and FB edges reach the PFD in their true order for any phase error under half a period |
| Whole loop's oscillator 3040 ppm above the osc bench's curve at tt (4.0121 GHz where the curve gives 4.0000 GHz, after 370 ns of the start run) | The osc bench loads each tank node with 10 fF of wiring, which the top level lacked; on a 0.79 pF differential tank that is about 3200 ppm | The top level carries the same tank wiring, and the start run too. At 0.6 V at tt the start run then settles at 4.0223 GHz after 390 ns, 300 ppm above the curve's 4.0211 GHz (about 5 mV of Vtune); the rest comes from the start run's varactor bias, which is still 6 mV low after 400 ns because the run starts from forced tank voltages |
| UP pulses delivered almost no charge in the whole-loop runs (Vtune falling 0.75 mV a cycle at ff with net UP pulses of 0.87 ns) | The disabled pump shorts its reference icp_u to ground, and after cp_en the mirror gates charge slowly from the bias block's current (icp_u 0.232 V 37 ns after cp_en against 0.385 V at DC), so the UP source stays off for the first tens of nanoseconds while the cycles run is judging | The pump's bias runs on the macro's enable, and cp_en holds the PFD in reset and gates the bleed in `pll_core`. Bench `pump` gives 0.938 to 0.986 of the settled current 20 ns after cp_en over tt, ss, ff and the mismatch samples (schematic) |
| Divider misses at the crossings: first two cells 4.5 GHz at ff_hot_low and 4.0 GHz at tt_wcs, TSPC cell not dividing at 150 MHz at ff_hot_low, no operating point for bench div's whole-divider deck at ss_cold (make crossings, commit f775e38) | The CML cells slow down at 125 °C on 1.14 V and with wcs passives (higher load resistance and capacitance); the TSPC cell's dynamic nodes are read from its flag only, leakage over the 3.3 ns half period is the likely cause; the bias block's PNP does not converge in DC at -40 °C in that deck | Open, for the divider's own work: a faster first cell sized for wcs passives, keepers or static latches in the TSPC cell, and a supply-ramp start for the bias in bench div's deck |
| Oscillator-port fault (200 kOhm varactor bias) not caught by bench model at tt although it printed peaking 21.2 dB | The bench exited 1 whenever a behavioural run did not lock, which the sign-off tool reads as a run with no value, not as a failed row | The bench exits non-zero only when a simulation or a block measurement fails; a run that does not lock leaves lock_us out, so row lock_time fails as not measured while the other figures stand |
| No operating point for the loop and power decks once the drawn divider cells replaced their schematics | The DC iteration did not converge with the default sparse solver; the cause inside the extracted cells was not traced | Both decks run `.option method=trap klu rshunt=1e10`, a 10 GOhm shunt from every node to ground |
| Settle run at ss not settled before its judged window on the drawn cells (settled 3.89 µs after the pump start, window from 3.67 µs; bench loop at ss, commit d07399b), so lock and model_match printed no figure | The drawn divider's first cycles start band 2 5450 ppm low and the filter's zero leaves its tail longer | 950 settle cycles at ss, so the judged 2 µs begin at 4.33 µs |
| CI took 82 minutes and bench push reached its 30-minute limit at tt | Magic extracts every finger of a transistor as its own instance, so the drawn div23_cml, loaded on the tank in every oscillator run, simulated 225 transistors in place of 63 | The benches simulate the extraction with each transistor's parallel fingers merged into one device (`make simnets`); an oscillator run of bench push took 6.5 s against 11.7 s with the same frequency, swing and current to nine digits |
| Bench div at ss stopped in CI: the lone TSPC cell at 1 GHz found no operating point (commit 9000cc9, merged fingers) | The count runs were the only divider decks without the 1 GOhm node shunt, and the merged netlist left the sparse solver's gmin and source stepping without a solution at ss | The count runs take `rshunt=1e9` as the other divider decks do; the same deck then finds its operating point by dynamic gmin stepping |
| Bench loop at ss stopped in CI: the cycles run found no operating point (commit 9000cc9, merged fingers; singular matrix near the first cell's hold pair) | The 10 GOhm node shunt of the loop decks was too weak for the merged netlist at ss | The loop decks take a 1 GOhm shunt, as bench div does; the cycles and start decks then find their operating points at ss, tt and ff (operating-point trials on the CI decks) |
| div23_cml's own row cml_counts (4.7 GHz at ss) missed in the CI run of commit 9000cc9 and met in that of commit 7db8931, whose only change to its deck was the 1 GOhm node shunt of the count runs | The drawn cell at ss counts at 4.7 GHz with no margin, so a change far below any physical effect moves its first cycles across a decision | Open: the pending row went, because the row is met, but the cell keeps no margin at ss; divider_speed, which scans the two cells together, stays pending |
| Bench div at ff reached its 30-minute limit in the check run of commit 9a59c08, so divider_speed and divider_mash gave no figure at ff there (both pending), where the run of commit 9376745 took 21 minutes | The same work ran about 30 % slower on the whole machine in that run (spec phase 2944 s against 2277 s), and the 200-cycle MASH run at ff is the bench's longest | Limit of 45 minutes for bench div; not yet confirmed by a whole CI run |
| The fault varactor_bias_200k was not caught in the check run of commit a504e11: at tt the faulty model run stopped in its balance measurement on a time step too small near an FB edge, so peaking gave no figure | Bench `balance`'s ramp deck at a 10 ps step had no node shunt, and the same stop met the earlier PFD at tt | The ramp deck takes the 1 GΩ node shunt of the loop decks; the faulty run at tt then completes, and the figures of the new PFD move by 0.5 ps or less |
| At ss, step 5's two-sided check failed right after calibration: on FREQ 0x1A57644 it counted 5 against its limit of 4, the sequence restarted and the loop had not locked by 44 µs, and 0x1A4B671 counted 4 (behavioural runs of bench `model`'s loop fitted at ss, RTL with the window from cycle 64). Over bench `model`'s 300 calibration draws the search model passed the limit in 33 windows at ss, 5 at tt and 6 at ff | The tail of the calibration's last pulse (the probe, 6 VCO periods at a trim 8 codes below the end) decays with the filter's zero, about 120 REF cycles at ss, and still held the loop up to 0.8 VCO periods off the modulator's prediction at cycle 64. The window had been placed on the design loop's tail, and no bench ran step 5 on a corner's plant over many channels: the search model stopped at the calibration's end, and the behavioural runs used three channels that passed | The window opens at cycle 128 and still closes at 256, so the lock time did not move; after a calibration with its trim-limit bit it runs from 224 to 352. The search model runs step 5 after every calibration, and bench `model` runs the three channels from enable and prints the highest count (row two_sided_check): 0 at every corner, lock 37.63 µs at ss (standalone runs); `make channel-sweep` counts 0 over 54 624 calibrations; bench `logic` passes every check |
| The check run of commit c5bc6a1 (`.ci/run` on a clean clone, 7245 s) failed. The fault varactor_bias_200k went uncaught: bench `model` stopped at tt and ss on its run0 with 'printed no two-sided window of step 5', so peaking gave no figure there. Benches `push` at tt (30 minutes) and `balance` (15 minutes) ran past their time-outs | The bench treated a run whose step 5 window never opened as a failed simulation, but on a loop broken as the fault breaks it the sequence never reaches that window. In that run every bench took about twice its standalone time (bench `loop` 44 to 49 minutes against 23 to 27 in the check run of commit 9376745) | A run without a window is a result: it has no count, is named in the output, and row lock_time reads its missing lock. The time-outs are now 45 minutes for `push`, 25 for `balance` and 60 for `div`. Bench `model` with the fault at tt, standalone: peaking 15.088 dB (caught), two runs without a window named and without lock, two_sided_max 34 |
| CI did not finish commit 098b76c within its 120 minutes, so that commit did not land | Eight sign-off items run at once and most benches run two ngspice processes, so on this machine every bench took about twice its standalone time. The three loop items start after the 27 items of the rows before them, 29 to 33 minutes into the spec phase, and their settle and cycles runs (33 to 44 minutes each beside the other items) end it. Pytest (410 s) ran before the sign-off run | Fewer time points in benches `balance` (a guarded step, a third of the points), `model` (balance first, shorter behavioural runs, a lighter noise budget), `loop` (a lighter settle core, a shorter response and start run), `pump` and `div`, and pytest beside the sign-off run. The check run of commit e8d6816 took 107 minutes (6412 s): 4782 s in its spec phase against 4863 s, because the loop items still end it, and 1493 s in its faults against 1885 s, where the fault run of bench `model` took 737 to 758 s a corner against 855 to 1025 s. Open: CI stays far over the 45-minute limit |
| Bench `push` gave no ripple_spur at ff in the check run of commit e8d6816: band 3 at 0.9 V stopped on 'timestep too small' at the tank's cross-coupled pair in both of its runs, and the bench read the short record as 'a run ends before one whole ripple period' | That commit's ripple runs stepped at 6.75 ps with KLU, tried at ss alone | The ripple runs are back on the oscillator bench's deck at 4.5 ps. Open: a run that ngspice aborts is reported only through its short record |
