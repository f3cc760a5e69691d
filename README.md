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

The figures below come from one check run of `.ci/run` on a clean clone of commit 74218a7 (78.0
minutes on 8 cores, `SIGNOFF OPEN`, every fail on the pending list), except where a row names another
run. All are from the blocks' schematics with their wire loads, and nothing is extracted yet.
"Model" marks a figure of the behavioural loop fitted to the transistor blocks at that corner. The
worst corner is named, and ss and ff mean 1.14 V at 125 °C and 1.26 V at -40 °C.

| row | limit | result, worst corner | source and run | status |
|---|---|---|---|---|
| osc_low | at most 3.9 GHz | 3.815 GHz (ff, 125 °C) | schematic, bench `osc` at every corner and both temperature ends | met |
| osc_high | at least 4.1 GHz | 4.206 GHz (ss, -40 °C) | schematic, bench `osc` | met |
| osc_overlap | at least 25 % | 44.8 % (ss, -40 °C) | schematic, bench `osc` | met |
| osc_port_pole (own) | at least 8.8 MHz | 20.5 MHz (ss, 125 °C) | schematic, bench `osc`, AC from Vtune to the varactor | met |
| osc_oxide (own) | at most 1.65 V | 1.518 V (ff, -40 °C) | schematic, bench `osc`, settled transient | met |
| bandwidth | 1.35 to 1.65 MHz | 1.395 MHz (ff) | model, bench `model`, worst of 200 calibration draws and the behavioural run | met |
| peaking | at most 2 dB | 1.987 dB (ff) | model, bench `model`, highest of the same draws | met |
| jitter | at most 1.5 ps | 0.774 ps (ss); ff 0.597 ps | model, bench `model`, estimate from device noise including the regulator | met |
| lock_time | at most 40 µs | 35.11 µs (ff) | model, bench `model`, behavioural run with the RTL, enable to 10 ppm | met |
| ref_spur | at most -45 dBc | -75.48 dBc (ff); -77.95 dBc worst of 8 mismatch samples at tt | schematic, bench `pump` | met |
| ripple_spur | at most -40 dBc | -49.25 dBc (ss); tt -50.10, ff -49.50 | schematic, bench `push` at each corner | met |
| divider_speed | at least 4.7 GHz | 3.0 GHz (ss); tt 6.0, ff 5.5 | schematic, bench `div` at each corner, every modulus of the first two cells in one P-stepped run a frequency | pending |
| power | at most 90 mW | 13.75 mW (tt) | schematic, bench `power` at tt, whole loop on transistors, logic not included | met |
| lock_tt | at most 10 ppm | -2.95 ppm (tt) | schematic core, settle run of bench `loop` at tt, 700 cycles | met |
| lock | at most 10 ppm | +5.79 ppm (ff); ss +4.40 ppm (850 cycles), tt -2.95 ppm | schematic core, settle runs of bench `loop` | met |
| lock_cycles | no error | 0 at every corner | schematic, cycles runs of bench `loop`, whole loop on transistors for ten reference cycles from the pump start | met (see the pump's start below) |
| model_match | at most 20 % | 9.49 % (ss); ff 7.99 %, tt 4.48 % | closing phase step of the settle run of bench `loop` against the linear loop at the corner (`doc/model_match.md`) | met |
| logic_bench | no failure | 0 of 95 checks | RTL, bench `logic` (Icarus, loop closed around the model's equations) | met |
| logic_reset | no unknown output | 0 | RTL, bench `logic` (Icarus reset test) | met |
| flow_slack | at least 0 ns | -3.38 ns (slow), recorded before the logic was reworked | routed logic, `make flow`, outside CI | pending |
| flow_violations | none | 0 | routed logic, `make flow`, outside CI | pending |

The stretch rows and design targets are printed by the same runs. Jitter meets the 1.2 ps stretch row
and misses the 0.5 ps target. The bandwidth misses the ±5 % target at ff (1.395 MHz). After synthesis,
and before routing, the logic meets setup and hold at the slow and fast libraries with a 5 % derate
(`flow/sta.sh` on commit bdc1785, slow setup +0.486 ns, fast hold +0.091 ns).

The oscillator core and the coil's centre tap now run from the regulator (`blocks/vreg.sch`, about
1.0 V), with its reference copied from the bias block's filtered varactor bias. The fast varactor port
had let the varactor's body effect see the supply (-38.9 dBc at ss before), and the regulator's 16 dB
or more of rejection at 10 MHz brings the ripple spur near -50 dBc at every corner. Bench `push` runs
in CI again, one simulation at a time, and measures only the blocks that it uses. The noise budget carries
the regulator's output noise through the oscillator's pushing at its regulated supply (0.55 MHz/V at
tt, 11.7 MHz/V at ss, adding under 0.01 ps to the total).

The whole transistor loop runs at about 2.3 hours per simulated microsecond (650 devices, 1.5 ps mean
step), so the loop rows use the runs that the specification allows in its place. The settle run keeps
bias, PFD, pump, filter and the control buffers on transistors, with the oscillator and divider as one
behavioural oscillator at the divider's rate behind the control port measured at the corner. It starts
with Vtune at vmid in the band that the band search picks (+5266 ppm at tt, -470 ppm at ss, -1519 ppm
at ff) and FB about 1.46 ns from its lock offset when the pump starts. It runs 700 reference cycles at
tt and ff and 850 at ss, where the filter's zero near 185 kHz leaves a slow tail and the phase error
needs about 3.1 µs to come within 20 ps of its static offset. With the pump held off it reads
+4716 ppm at tt. The settle run closes with a 1 ns advance of REF after its judged
window, and model_match compares the next 1.5 µs of the oscillator's phase, less the trend of that
window, with the linear loop at the corner. The cycles run
checks ten reference cycles of the whole loop on transistors, started from vmid as the logic holds it,
with REF placed from a start run of the oscillator and divider. It found that the logic released the
PFD just after a REF edge, so that at ff, where FB lagged REF by 1.25 ns, the PFD paired FB with the
next REF edge and made a wrong-sign correction. The pump and the PFD are now released on REF's falling
edge. The whole-loop runs also showed that the pump's bias comes up slowly once cp_en rises, because
the disabled pump grounds its reference (icp_u 0.232 V 37 ns after cp_en at ff, against 0.385 V at
DC). The ten judged cycles therefore see a pump that is still starting, so lock_cycles proves the
counts and the pulse signs but not the pump's charge. This stands open as `whole_loop_up_charge`.
A run outside CI (`python3 benches/loop.py --corner tt --runs trial`) performs the first
calibration trials on the settle run's circuit, reading at the table's t_zc.

The osc bench loads the tank with 10 fF of wiring per side, which the top level lacked, so the whole
loop's oscillator ran about 3000 ppm above the osc bench's curve. The top level now carries the same
tank wiring (`blocks/pll.sch`), and the start run of the cycles run carries it too. In a 400 ns start
run at tt at 0.6 V the loop's oscillator then settles 300 ppm above the curve (about 5 mV of Vtune).

The plots are `doc/osc_tuning.png` (bench `osc` with `--plot` at tt, schematic, drawn before the port
change), `doc/lock_transient.png` (settle run at tt on commit bdc1785, schematic, drawn by
`python3 benches/loop.py --corner tt --runs settle --plot`) and `doc/phase_noise.png` (noise
budget at tt at band 3, trim 16 and Vtune 0.509 V with the regulator, an estimate from device noise,
drawn by `signoff sim budget/phase_noise.toml phase_noise --corner tt`). Sweeps that CI leaves out are
make targets: `make model-runs` (six more behavioural runs a corner, recorded in `doc/model_runs.md`
before the measured reset delay and the regulator), `make crossings` (each block's shortest bench at
the crossings of the specification's ranges, all 28 runs made on commit f775e38 and recorded in
`doc/crossings.md`, where the divider misses divider_speed at three of the four crossings) and
`make loop-whole-step` (the phase step on the whole transistor loop at tt, recorded in
`doc/model_match.md`).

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
`make test`. The machine must provide ngspice 45 with XSPICE and `ivlng`, xschem, Icarus Verilog,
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
