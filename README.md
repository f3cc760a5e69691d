# hutch-tone

hutch-tone is a fractional-N charge-pump PLL IP on IHP SG13G2 (1.2 V ±5 %, -40 to 125 °C) that clocks
3.9 to 4.1 GS/s converters from a 150 MHz reference, with a divide-by-two output mode for 1.95 to
2.05 GS/s parts. An NMOS cross-coupled LC oscillator with an 8-band switched bank drives a 2/3-cell
divider chain whose modulus comes from a MASH 2-1 modulator. The 1.5 MHz loop bandwidth is set on chip
by modulation-bandwidth calibration: the logic applies a known phase step through the modulator, reads
the sign of the PFD's phase error around the zero-crossing time that the target bandwidth predicts,
and trims the pump current until the signs balance.

```
 REF 150M ──►┌──────┐ UP ┌──────────┐ Icp ┌────────┐ Vtune ┌───────────────┐   ┌──────────┐
             │ pfd  ├───►│ cp       ├────►│ lf     ├──────►│ vco + coil_pi ├──►│ obuf ÷1/2├─► OUTP/N
      FB ───►│ sign │ DN │ trim<4:0>│     │ R C1 C2│       │ band<2:0>     │   └──────────┘
             └──┬───┘───►└────▲─────┘     │ R3 C3  │◄force └──────┬────────┘
                │ sign        │           └────────┘  vmid        │ tank
                ▼             │                                   ▼
  ┌──── logic (SystemVerilog, rtl/) ─────────┐       divider: div23_cml ─ 3 × div23_tspc
  │ regs · sequencer · band search · bw_cal │◄── FB ─── moduli 16 + P<3:0>
  │ lock detect · MASH 2-1 ──── P<3:0> ─────┼──────────►
  └─────────────────────────────────────────┘        bias: beta multiplier, vref/R currents
```

## 1. Results

The figures below come from the check run of `.ci/run` on a clean clone of commit 9376745 (50.3 minutes
on 8 cores, `SIGNOFF OPEN`, every fail on the pending list). The first two divider cells (div23_cml and
div23_tspc) are drawn, and every bench simulates them as extracted (capacitance only), so every bench that
carries them is marked "extracted cells"; all other blocks are schematics with their wire loads. The
loop's settle run uses a behavioural divider, and its cycles run the drawn cells. "Model" marks a figure
of the behavioural loop fitted to the transistor blocks at that corner. The worst corner is named, and
ss and ff mean 1.14 V at 125 °C and 1.26 V at -40 °C.

| row | limit | result, worst corner | source and run | status |
|---|---|---|---|---|
| osc_low | at most 3.9 GHz | 3.800 GHz (ff, -40 °C) | schematic oscillator with the extracted first cell as load, bench `osc` at every corner and both temperature ends | met |
| osc_high | at least 4.1 GHz | 4.184 GHz (ss, -40 °C) | the same runs | met |
| osc_overlap | at least 25 % | 44.8 % (ss, -40 °C) | the same runs | met |
| osc_port_pole (own) | at least 10.4 MHz | 20.3 MHz (ss, 125 °C) | the same runs, AC from Vtune to the varactor | met |
| osc_oxide (own) | at most 1.65 V | 1.517 V (ff, -40 °C) | the same runs, settled transient | met |
| bandwidth | 1.35 to 1.65 MHz | 1.716 MHz (ff); ss 1.662, tt 1.6396 | model, bench `model`, worst of 300 calibration draws, the search on the corner's plant and the seven behavioural runs, the runs of row lock_time (see below) | pending |
| peaking | at most 2 dB | 1.569 dB (ff); ss 1.568, tt 1.549 | model, bench `model`, highest of the same draws, the runs of row lock_time | met |
| jitter | at most 1.5 ps | 0.7661 ps (ss); tt 0.6431, ff 0.6068 | model, bench `model`, estimate from device noise including the regulator, check run of commit e8d6816 | met |
| lock_time | at most 40 µs | 37.636 µs (ss); tt 37.429, ff 37.203 | model, bench `model`, behavioural runs with the RTL (one draw's channel, FREQ 0x1B55555, 0x1A66666, 0x1AAAAAB, 0x1A81047, 0x1A4B671 and 0x1A57644), enable to 10 ppm, check run of commit e8d6816 | met |
| ref_spur | at most -45 dBc | -58.18 dBc (ff); ss -63.23, tt -60.76; -60.51 dBc worst of 8 mismatch samples at tt | schematic pump and filter with the extracted first cell, bench `pump`, check run of commit e8d6816 | met |
| ripple_spur | at most -40 dBc | -49.30 dBc (ss); tt -53.24, ff -57.34 | extracted cells, bench `push` at each corner | met |
| divider_speed | at least 4.7 GHz | 3.0 GHz (ss); tt 4.5, ff 6.0 (scan top) | extracted cells, bench `div`, upward scan of the first two cells at every modulus | pending |
| divider_mash (own) | no error | 14 errors (ss); tt 2, ff 0 | extracted cells, bench `div`, whole divider under mash21 at 4.1 GHz and at the band search's top | pending |
| power | at most 90 mW | 15.07 mW (tt) | extracted cells, bench `power` at tt, whole loop on transistors, logic not included, check run of commit e8d6816 | met |
| lock_tt | at most 10 ppm | 5.09 ppm (tt) | settle run of bench `loop` at tt, 700 cycles, behavioural divider, check run of commit e8d6816 | met |
| lock | at most 10 ppm | 5.09 ppm (tt); ss 4.53 (950 cycles), ff 1.79 | settle runs of bench `loop`, check run of commit e8d6816 | met |
| lock_cycles | no error | 0 at every corner; charge at least 0.99 of Icp times the net pulse (ff), 1.05 tt, 1.12 ss (check run of commit e8d6816) | extracted cells, cycles runs of bench `loop`, whole loop on transistors for ten reference cycles from the pump start | met |
| model_match | at most 20 % | 12.40 % (ss); tt 9.51 %, ff 9.84 % (check run of commit e8d6816) | closing phase step of the settle run of bench `loop` against the linear loop at the corner (`doc/model_match.md`) | met |
| channel_subset (own) | within ±10 % | +9.57 % (ss); tt -6.42, ff -7.87 | model, bench `model`, fixed channel subset with the band near 135/256, the runs of row lock_time | met |
| lock_flag_error (own) | at most 10 ppm | 4.527 ppm (ss); tt 2.454, ff 2.098 | model, bench `model`, frequency error from the lock flag's rise to the end of the behavioural runs, the runs of row lock_time | met |
| two_sided_check (own) | at most 4 faults | 0 at every corner | model, bench `model`, step 5's two-sided count in the RTL of every behavioural run and in the search model after every calibration within its limits (draws, subset), the runs of row lock_time | met |
| pump_start (own) | at least 0.9 | 0.942 (tt); ss 0.967, ff 0.983 | schematic, bench `pump`, UP and DN 20 ns after cp_en over their settled values, the runs of row ref_spur | met |
| vreg_phase_margin (own) | at least 45° | 61.3° (ff, -40 °C) | schematic regulator with the extracted first cell on the oscillator, bench `vreg` | met |
| vreg_rejection (own) | at least 12 dB | 16.44 dB (ss, 125 °C) | the same runs | met |
| vreg_dropout (own) | at least 50 mV | 102.4 mV (ss, -40 °C) | the same runs | met |
| sign_balance (own) | at most 12 ps | 22.6 ps (tt); ss 20.8, ff 19.5 | schematic, bench `balance`, check run of commit e8d6816, gap of the balance over trims and Vtune to either of the sign's two thresholds | pending |
| logic_bench | no failure | 0 of 191 checks | RTL, bench `logic` (Icarus, loop closed around the model's equations) | met |
| logic_reset | no unknown output | 0 | RTL, bench `logic` (Icarus reset test) | met |
| flow_slack | at least 0 ns | -3.38 ns (slow), recorded before the logic was reworked | routed logic, `make flow`, outside CI | pending |
| flow_violations | none | 0 | routed logic, `make flow`, outside CI | pending |
| tspc_counts (div23_tspc's own) | counts | divides by 2 and 3 at 2.4 GHz and 150 MHz at every corner | extracted cell, `signoff/div23_tspc.toml` | met |
| cml_counts (div23_cml's own) | counts | divides by 2 and 3 at 4.7 GHz at every corner, with no margin at ss (see below) | extracted cell, `signoff/div23_cml.toml` | met |

The stretch rows and design targets are printed by the same runs. Jitter meets the 1.2 ps stretch row
and misses the 0.5 ps target, and the lock time misses the 20 µs target. The bandwidth misses the
specification's 1.65 MHz at ss (1.662 MHz, the search on the corner's plant at a draw's channel) and at
ff (1.716 MHz, the behavioural run at FREQ 0x1A66666 on trim 18 against the search model's 16), and
the ±5 % target at every corner, so row bandwidth stands in `signoff/pending`. div23_cml's own row missed at ss in the check run of commit
9000cc9 and was met in this one, where its deck had only gained a 1 GΩ node shunt, so the cell alone
sits on its limit at ss.
After synthesis, and before routing, the logic met setup and hold at the slow and fast libraries with
a 5 % derate (`flow/sta.sh` on commit bdc1785, slow setup +0.486 ns, fast hold +0.091 ns), before the
lock detector of the corners repairs was added.

The first two divider cells are drawn in Magic by `layout/div23_cml.tcl` and `layout/div23_tspc.tcl`
(`make layout`; `doc/layout_div23.png`, drawn by `layout/plot.py` with KLayout). In their own
configurations, `signoff/div23_cml.toml` and `signoff/div23_tspc.toml`, signoff finds no DRC error in the
kit's deck and an LVS match, and simulates each extracted cell on its own row. div23_cml takes
8136 µm² and div23_tspc 400 µm². The layout fault (a TSPC pull-up drawn at half width,
`tests/faults/half_width_pullup.patch`) is caught by LVS. Every bench of the IP simulates Magic's
extraction of both cells with capacitance only, where each transistor's parallel fingers are merged into
one device (`make simnets`, `layout/merge_fingers.py`). On an oscillator run of bench `push` that carries
the first cell as its load, that took 6.5 s against 11.7 s and gave the same frequency, swing and current
to nine digits. All other blocks are schematics with their wire
loads. The drawn cells still miss divider_speed, because modin reaches the first cell 1.5 to 2.6 input
periods after the edge that launched it, so the first cell's swallow can land in the neighbouring cycle.
Three attempts on it are recorded in `doc/attempts/divider_speed.md`. Bench `div` at the four crossings on
the drawn cells (`make crossings-div`, commit 844d483, `doc/crossings_div.md`) finds the two cells
counting to 3.0 GHz at ss_cold, 4.4 GHz at tt_wcs, 4.6 GHz at tt_bcs and 4.8 GHz at ff_hot_low, with the
TSPC cell dividing at 150 MHz and an operating point at every crossing.

The rows of benches `model`, `balance`, `pump`, `loop` and `power` above come from the check run of
commit e8d6816 on the present blocks and logic (schematic blocks, extracted divider cells), and the
other figures of the table those of the run of commit 9376745. The PFD's sign comes from an arbiter between the UP and DN switch drives, held in a latch and
retimed by the sign flip-flop as the reset ends. It turns at two phases, one for each side that the
phase comes from: FB 22.4 ps early coming from early and 32.4 ps early coming from late at ss, 15.3
and 21.3 ps at tt and 8.9 and 10.8 ps at ff, where the pump's net charge a cycle is zero with the
bleed off with FB 33.3, 14.0 and 1.4 ps early (trim 18, 0.6 V). Bench `balance` reads both
thresholds, and bench `model` measures both at its corner, carries them into its behavioural PFD,
chosen by the held sign, and reads the draws' signs with the same memory. Over trims 10 to 26 and
Vtune 0.3 to 0.9 V the balance spreads from -43.2 to -17.5 ps at ss, -17.7 to +1.2 ps at tt and -7.5
to +8.7 ps at ff, so row sign_balance stays pending (`doc/attempts/sign_balance.md`). With both
thresholds in the model, the behavioural runs at the reset word 0x1AAAAAB end 6 codes (ss) and 5
codes (ff) below the search model on the corner's plant, which is not traced yet.

The calibration holds on every channel. `make channel-sweep` (`model/channel_sweep.py`, calibration
model, 84 s on one core, record `doc/channel_sweep.md`) runs the search at every
channel within 128 LSB of each k/256 and at 200 random channels, at 0.6, 1.0, 1.5 and 1.8 times the
design loop gain and at the three passive cases: of 54 624 calibrations the worst ends at +10.4 %
(1.6561 MHz), 2586 end beyond ±5 % and 2 beyond ±10 %, and none raises its error bit. After each one
the model runs on through step 5's two-sided check, which counts no fault on any of them. Bench `model`
runs a fixed subset of those channels, including the band near 135/256 where the earlier calibration
failed, at every corner (row channel_subset). The logic bench runs the search at 0.25, 0.4, 2.4, 3 and
4 times the design gain, where each case ends within ±10 % or raises the trim-limit bit, and the RTL
and the model agree code for code.

The loop filter is sized with the varactor port's load on Vtune, which acts as about 1.6 pF through
4 kΩ (RL 3.70 to 4.55 kΩ and CL 1.46 to 1.70 pF from ff to ss). Bench `model` measures the filter's
transimpedance to the varactor's control voltage with the oscillator attached, and the linear loop,
the calibration table, the behavioural filter, the noise budget, bench `push` and the settle run all
carry that R and C. With C2 of 5 pF, R3 of 3 kΩ and C3 of 2 pF the nominal loop has 62° of margin and
1.31 dB of peaking with the load. The smaller C3 costs about 20 dB of reference spur, which still
leaves 13 dB to the limit. The calibration draws cover loop gain 0.6 to 1.8 of the design loop gain,
a third each at the corner's own passives and at R and C 10 % low and high. At ss that is 0.63 to 2.28
of the corner's own plant: 0.6 of the ss plant itself needs more current than the pump's highest code
gives, where the search ends on its limit and raises its error bit.

The pump's bias runs on the macro's enable, and cp_en holds the PFD in reset and gates the bleed, so
the pump gives at least 0.94 of its current 20 ns after cp_en and a lost REF still stops it. The lock
detector takes its count base after calibration, checks the phase on both sides with the bleed off
from cycle 128 to 256 of step 5, once the tail of the calibration's last pulse has decayed, fails a
calibration with too many disagreements, holds its
restart count until lock has lasted 1.75 ms, and sets a sticky bit on a slipped FB edge. With the pump
cut and the oscillator 800 ppm slow, lock never rises and the restart-limit bit sets (bench `logic`).
At ss the loop comes within 10 ppm at 37.09 to 37.63 µs and the lock flag rises at 38.25 to
38.33 µs, at most 4.53 ppm off (bench `model`, the runs of row lock_time): the bleed returns only
after the two-sided check, and the flag waits until its offset has settled.

The oscillator core and the coil's centre tap run from the regulator (`blocks/vreg.sch`, about
1.0 V), with its reference copied from the bias block's filtered varactor bias. Its loop is measured by
two injections at the pass gate with the vco and coil as load, and 0.1 pF across the divider's upper
resistor gives 61° of margin at ff, -40 °C, where a 0.2 mA load step's second half cycle is 0.07 of the
first. The vco's gate-bias replica copies C2, R3 and C3 of the filter, so the tank's common-mode
ripple moves both varactor terminals alike.

The whole transistor loop runs at about 2.3 hours per simulated microsecond (650 devices, 1.5 ps mean
step), so the loop rows use the runs that the specification allows in its place. The settle run keeps
bias, PFD, pump, filter and the control buffers on transistors, with the oscillator and divider as one
behavioural oscillator at the divider's rate that reads its control from the varactor port hung on
Vtune as its measured R and C. It starts with Vtune at vmid in the band that the band search picks
and FB about 1.5 ns from its lock offset when the pump starts. It runs 700 reference cycles at tt and
ff and 950 at ss, where the filter's zero near 150 kHz leaves a slow tail and the phase error needs
3.9 µs to come within 20 ps of its static offset. The settle run closes with a 1 ns advance of REF
after its judged window, and model_match compares the next 0.6 µs of the oscillator's phase, less
the trend of that window, with the linear loop at the corner. The cycles run checks ten reference
cycles of the whole loop on transistors, started from vmid as the logic holds it, by count, by the
sign of each correction and by the pump's charge into the filter less the bleed's. A run outside CI
(`python3 benches/loop.py --corner tt --runs trial`) performs the first calibration trials on the
settle run's circuit, reading at the table's t_zc.

The plots are `doc/layout_div23.png` (both drawn cells, `layout/plot.py`), `doc/osc_tuning.png` (bench `osc` with `--plot` at tt, schematic, drawn before the port
change), `doc/lock_transient.png` (settle run at tt on commit bdc1785, schematic, drawn with the
earlier filter by `python3 benches/loop.py --corner tt --runs settle --plot`) and
`doc/phase_noise.png` (noise budget at tt at band 3, trim 16 and Vtune 0.509 V with the regulator and
the earlier filter, an estimate from device noise, drawn by `signoff sim budget/phase_noise.toml
phase_noise --corner tt`). Sweeps that CI leaves out are make targets: `make model-runs` (six more
behavioural runs a corner, recorded in `doc/model_runs.md` with the earlier filter), `make crossings`
(each block's shortest bench at the crossings of the specification's ranges on the schematic cells, all 28 runs made on
commit f775e38 and recorded in `doc/crossings.md`, where the divider misses divider_speed at three of
the four crossings), `make crossings-div` (bench `div` alone at the crossings on the drawn cells,
`doc/crossings_div.md`), `make channel-sweep` (above) and `make loop-whole-step` (the phase step on the whole transistor loop at tt,
recorded in `doc/model_match.md`).

## 2. Commands

Set up and run the main job (the transistor loop at typical from preset codes to lock, with its lock
transient in `doc/lock_transient.png`):

```
make demo
```

Run the tests (netlists from the schematics, Verilog-A builds, pytest, and the sign-off run):

```
bash .ci/run
```

`.ci/run` installs the Python packages it uses (numpy, scipy, matplotlib, pytest) and then runs
`make test`, which runs pytest beside the sign-off run. The CI limit is 45 minutes on 8 cores, with
30 as the aim, and CI does not yet meet it. On this machine the check run of commit e8d6816 took 107
minutes (6412 s), with 4782 s in the IP's spec phase and 1493 s in its faults, against 4863 s and
1885 s in that of commit c5bc6a1 (121 minutes), and CI did not finish commit 098b76c within 120 minutes
(`doc/failures.md`). Eight sign-off items run at once and most benches run two ngspice processes, so
each bench takes about twice its standalone time there. The three loop items start 29 to 33 minutes
into the spec phase, after the items of the rows that come before them, and their settle and cycles
runs (33 to 44 minutes each) end it; the fault run of bench `model`, at three corners on two cores,
ends the faults. The check run of commit 9376745, with lighter benches, took 50.3 minutes.
The machine must provide ngspice 45 with XSPICE and `ivlng`, xschem, Icarus Verilog,
OpenVAF, Yosys, OpenROAD with its flow scripts, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## 3. Sign-off

The project is judged by `signoff`, a tool that this project needs and does not provide. `make signoff`
runs `signoff run` on each drawn cell's configuration (`signoff/div23_cml.toml`, `signoff/div23_tspc.toml`: DRC, LVS, extraction and the cell's own row) and then on `signoff/hutch-tone.toml`, which simulates every bench at the typical, slow and fast
corners and holds each figure to the specification's locked limits. Its last line is the verdict. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is a row of `signoff/pending`,
the list of what is not met or not built yet, with the reason for each.

## 4. Layout of the repository

The sources are arranged as follows.

| folder | contents |
|---|---|
| `blocks/` | xschem schematics and symbols, the design source, with the reason for each size beside the device, and the SPICE netlists that xschem writes from them (`make netlists`) |
| `benches/` | ngspice benches driven by Python, and the shared measurement code `measure.py` |
| `rtl/` | synthesisable SystemVerilog of the control logic, one module a file |
| `model/` | Verilog-A oscillator and filter, XSPICE parts, the behavioural loop and the calibration table generator |
| `flow/` | the logic's run through the kit's OpenROAD flow |
| `layout/` | one Magic script for each drawn cell, the GDS fix-up of div23_cml, the finger merge of the extracted netlists and the layout plot |
| `doc/` | datasheet, design review table, design failures and plots |
| `tests/` | pytest tests; `tests/cases/` holds inputs written here |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
