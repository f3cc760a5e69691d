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

The figures below come from the check run of `.ci/run` on a clean clone of commit 554b72c (39.5
minutes on 8 cores, `SIGNOFF OPEN`, every fail on the pending list), which gave the figures of the
earlier check runs of commits 9c0e73c and 5cb9a64 to their printed digits, except where a row names
another run. All are from the blocks' schematics with their wire loads, and nothing is extracted yet.
"Model" marks a figure of the behavioural loop fitted to the transistor blocks at that corner. The
worst corner is named, and ss and ff mean 1.14 V at 125 °C and 1.26 V at -40 °C.

| row | limit | result, worst corner | source and run | status |
|---|---|---|---|---|
| osc_low | at most 3.9 GHz | 3.816 GHz (ff, 125 °C) | schematic, bench `osc` at every corner and both temperature ends | met |
| osc_high | at least 4.1 GHz | 4.206 GHz (ss, -40 °C) | schematic, bench `osc` | met |
| osc_overlap | at least 25 % | 44.6 % (ss, -40 °C) | schematic, bench `osc` | met |
| osc_port_pole (own) | at least 10.4 MHz | 20.3 MHz (ss, 125 °C) | schematic, bench `osc`, AC from Vtune to the varactor | met |
| osc_oxide (own) | at most 1.65 V | 1.520 V (ff, -40 °C) | schematic, bench `osc`, settled transient | met |
| bandwidth | 1.35 to 1.65 MHz | 1.392 MHz (ff); ss 1.606, tt 1.596 | model, bench `model`, worst of 300 calibration draws, the search on the corner's plant and the behavioural run | met |
| peaking | at most 2 dB | 1.565 dB (ff); ss 1.534, tt 1.538 | model, bench `model`, highest of the same draws, filter with the varactor port's load | met |
| jitter | at most 1.5 ps | 0.733 ps (ss); ff 0.600 ps | model, bench `model`, estimate from device noise including the regulator | met |
| lock_time | at most 40 µs | 37.16 µs (ss) | model, bench `model`, behavioural run with the RTL, enable to 10 ppm | met |
| ref_spur | at most -45 dBc | -58.18 dBc (ff); -60.40 dBc worst of 8 mismatch samples at tt | schematic, bench `pump` | met |
| ripple_spur | at most -40 dBc | -48.22 dBc (ss); tt -49.24, ff -48.81 | schematic, bench `push` at each corner | met |
| divider_speed | at least 4.7 GHz | 3.0 GHz (ss); tt 6.0, ff 5.5 | schematic, bench `div` at each corner, every modulus of the first two cells in one P-stepped run a frequency | pending |
| power | at most 90 mW | 14.18 mW (tt) | schematic, bench `power` at tt, whole loop on transistors, logic not included | met |
| lock_tt | at most 10 ppm | -6.30 ppm (tt) | schematic core, settle run of bench `loop` at tt, 700 cycles | met |
| lock | at most 10 ppm | -6.30 ppm (tt); ss +3.45 ppm (850 cycles), ff +1.11 ppm | schematic core, settle runs of bench `loop` | met |
| lock_cycles | no error | 0 at every corner; charge at least 0.76 of Icp times the net pulse (ss), 0.78 tt, 0.90 ff | schematic, cycles runs of bench `loop`, whole loop on transistors for ten reference cycles from the pump start | met |
| model_match | at most 20 % | 8.31 % (ss); ff 7.31 %, tt 4.11 % | closing phase step of the settle run of bench `loop` against the linear loop at the corner (`doc/model_match.md`) | met |
| pump_start (own) | at least 0.9 | 0.944 (tt); ss 0.962, ff 0.972, 0.938 lowest of the mismatch samples | schematic, bench `pump`, UP and DN 20 ns after cp_en over their settled values | met |
| vreg_phase_margin (own) | at least 45° | 61.3° (ff, -40 °C); 80.5° at ss, 125 °C | schematic, bench `vreg`, two injections at the pass gate with the vco and coil as load | met |
| vreg_rejection (own) | at least 12 dB | 16.44 dB (ss, 125 °C) | schematic, bench `vreg` | met |
| vreg_dropout (own) | at least 50 mV | 102.4 mV (ss, -40 °C) | schematic, bench `vreg` | met |
| logic_bench | no failure | 0 of 162 checks | RTL, bench `logic` (Icarus, loop closed around the model's equations) | met |
| logic_reset | no unknown output | 0 | RTL, bench `logic` (Icarus reset test) | met |
| flow_slack | at least 0 ns | -3.38 ns (slow), recorded before the logic was reworked | routed logic, `make flow`, outside CI | pending |
| flow_violations | none | 0 | routed logic, `make flow`, outside CI | pending |

The stretch rows and design targets are printed by the same runs. Jitter meets the 1.2 ps stretch row
and misses the 0.5 ps target, and the lock time misses the 20 µs target. The bandwidth misses the
±5 % target at ss and tt (1.606 and 1.596 MHz) and at ff (1.392 MHz), each on the worst of 300 draws.
After synthesis, and before routing, the logic met setup and hold at the slow and fast libraries with
a 5 % derate (`flow/sta.sh` on commit bdc1785, slow setup +0.486 ns, fast hold +0.091 ns), before the
lock detector of the corners repairs was added.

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
for the first 256 cycles of step 5, fails a calibration with too many disagreements, holds its
restart count until lock has lasted 1.75 ms, and sets a sticky bit on a slipped FB edge. With the pump
cut and the oscillator 800 ppm slow, lock never rises and the restart-limit bit sets (bench `logic`).
At ss the lock flag rises at 35.76 µs and the loop comes within 10 ppm at 37.16 µs (bench `model`),
because the bleed returns only after the two-sided check and its offset takes that long to settle.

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

The plots are `doc/osc_tuning.png` (bench `osc` with `--plot` at tt, schematic, drawn before the port
change), `doc/lock_transient.png` (settle run at tt on commit bdc1785, schematic, drawn with the
earlier filter by `python3 benches/loop.py --corner tt --runs settle --plot`) and
`doc/phase_noise.png` (noise budget at tt at band 3, trim 16 and Vtune 0.509 V with the regulator and
the earlier filter, an estimate from device noise, drawn by `signoff sim budget/phase_noise.toml
phase_noise --corner tt`). Sweeps that CI leaves out are make targets: `make model-runs` (six more
behavioural runs a corner, recorded in `doc/model_runs.md` with the earlier filter), `make crossings`
(each block's shortest bench at the crossings of the specification's ranges, all 28 runs made on
commit f775e38 and recorded in `doc/crossings.md`, where the divider misses divider_speed at three of
the four crossings) and `make loop-whole-step` (the phase step on the whole transistor loop at tt,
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
`make test`. On 8 cores it took 39.5 minutes in the check run of commit 554b72c, against the
specification's aim of 30: builds and pytest 1.8 minutes, the sign-off's benches 30.5 and its faults
7.1. The three loop items (20 to 22 minutes each, most of it the settle run at its 50 ps step) start
7 to 10 minutes into the benches, after the items that come before them in the order of the
specification's rows, and end the run. The machine must provide ngspice 45 with XSPICE and `ivlng`, xschem, Icarus Verilog,
OpenVAF, Yosys, OpenROAD with its flow scripts, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.

## 3. Sign-off

The project is judged by `signoff`, a tool that this project needs and does not provide. `make signoff`
runs `signoff run signoff/hutch-tone.toml`, which simulates every bench at the typical, slow and fast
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
| `doc/` | datasheet, design review table, design failures and plots |
| `tests/` | pytest tests; `tests/cases/` holds inputs written here |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
