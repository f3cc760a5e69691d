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

Every figure below comes from one `signoff run signoff/hutch-tone.toml` on a clean clone of commit
1b970cd (one run per corner or sample), on the blocks' schematics with wire loads, made before benches
`div` and `push` left CI to keep CI inside its time. The changes since then are described after the
table. Nothing is extracted yet.
"Model" marks a figure of the behavioural loop fitted to the transistor blocks at that corner. The
worst corner is named, and ss and ff mean 1.14 V at 125 °C and 1.26 V at -40 °C.

| row | limit | result, worst corner | source and run | status |
|---|---|---|---|---|
| osc_low | at most 3.9 GHz | 3.818 GHz (ff, 125 °C) | schematic, bench `osc`, 6 runs | met |
| osc_high | at least 4.1 GHz | 4.207 GHz (ss, -40 °C) | schematic, bench `osc`, 6 runs | met |
| osc_overlap | at least 25 % | 45.0 % (ss, -40 °C) | schematic, bench `osc`, 6 runs | met |
| osc_port_pole (own) | at least 8.8 MHz | 20.5 MHz (ss, 125 °C) | schematic, bench `osc`, AC from Vtune to the varactor | met |
| osc_oxide (own) | at most 1.65 V | 1.545 V (ff, -40 °C) | schematic, bench `osc`, settled transient | met |
| bandwidth | 1.35 to 1.65 MHz | 1.385 (ff) to 1.577 MHz (ss) | model, bench `model`, worst of 200 calibration draws and the behavioural run | met |
| peaking | at most 2 dB | 1.994 dB (ff) | model, bench `model`, highest of the same draws | met |
| jitter | at most 1.5 ps | 0.749 ps (ss) | model, bench `model`, estimate from device noise at the calibrated lock point | met |
| lock_time | at most 40 µs | 35.96 µs (ss) | model, bench `model`, behavioural run with the RTL, enable to 10 ppm | met |
| ref_spur | at most -45 dBc | -78.28 dBc (tt); ss -80.94 dBc in a rerun after a fix of the bench's unit-current read; ff not rerun | schematic, bench `pump` | met at tt and ss |
| ref_spur_mismatch | at most -45 dBc | -77.93 dBc (sample 7) | schematic, bench `pump`, 8 samples at tt | met |
| ripple_spur | at most -40 dBc | -38.89 dBc (ss, band 1, Vtune 0.3 V, 22.6 MHz/V) | schematic, bench `push` (outside CI), Vtune ends of the covering bands, loop factor 1.005 from the model | pending |
| divider_speed | at least 4.7 GHz | 3.0 GHz (ss) | schematic, bench `div` (outside CI) | pending |
| power | at most 90 mW | not measured: the check run's bench reached its 30-minute limit, now 60 (14.0 mW in the previous release) | schematic, bench `power`, whole loop on transistors started in lock | open in the check run |
| lock_tt | at most 10 ppm | 0.51 ppm over the last 1 µs of 3.5 µs (tt) | settle run of bench `loop` at tt, started on target (see below) | met |
| lock | at most 10 ppm | 3.11 ppm (ss); tt 0.51, ff 0.07 | settle runs of bench `loop` at every corner | met |
| lock_cycles | no error | 0 wrong counts and 0 wrong-sign corrections at tt, ss and ff | cycles runs of bench `loop`, whole loop on transistors for ten reference cycles | met |
| model_match | at most 20 % | not measured | comparison not in the bench | pending |
| logic_bench | no failure | 0 of 95 checks | RTL, bench `logic` (Icarus, loop closed around the model's equations) | met |
| logic_reset | no unknown output | 0 | RTL, bench `logic` (Icarus reset test) | met |
| flow_slack | at least 0 ns | -3.38 ns (slow), recorded before the logic was reworked | routed logic, `make flow`, outside CI | pending |
| flow_violations | none | 0 | routed logic, `make flow`, outside CI | pending |

The stretch rows and design targets are printed by the same run. Jitter (0.75 ps) meets the 1.2 ps
stretch row and misses the 0.5 ps target. The reference spur meets the -50 dBc stretch row. The
bandwidth misses the ±5 % target at tt (-6.0 %), ss (+5.1 %) and ff (-7.6 %), on 3, 1 and 9 of the
200 draws. After synthesis, and before routing, the logic meets setup and hold at the slow and fast
libraries with a 5 % derate (`flow/sta.sh`, slow setup +0.335 ns, fast hold +0.091 ns).

The ripple spur no longer holds at ss. Moving the varactor's control-port pole from 1.1 MHz to above
20 MHz (the loop would otherwise peak by 8.4 dB) lets the varactor's nodes follow only a third of the
supply ripple, which exposes its body effect. The oscillator supply regulator (`blocks/vreg.sch`, bench
`vreg`) is built and held by rows of its own at every corner and both temperature ends, but is not yet
wired to the tank. At ss its schematic gives 0.967 to 0.988 V out, 16.3 dB or more of rejection at
10 MHz, 71° of phase margin and 102 mV of dropout margin (`signoff sim signoff/hutch-tone.toml vreg
--corner ss`). With it wired to the tank in a copy of the oscillator deck, bench `push` gave -49.3 dBc
at ss, -50.2 dBc at tt and -45.7 dBc at the ff, 125 °C, 1.14 V crossing (schematic, outside CI).

Bench `model` now measures the PFD's reset delay and the filter's force switch at each corner instead
of taking design values. At tt it gives 1.410 MHz, 1.805 dB, 0.619 ps and 34.90 µs (model, `signoff
sim signoff/hutch-tone.toml model --corner tt`), so the table's model rows will move slightly in the
next check run. `doc/model_runs.md` records 21 behavioural runs with the RTL (`make model-runs`),
taken before that change.

The whole transistor loop runs at about 2.3 hours per simulated microsecond (650 devices, 1.5 ps mean
step), so the loop rows use the two runs that the specification allows in its place. The settle run
keeps bias, PFD, pump, filter and the control buffers on transistors, with the oscillator and divider
behavioural and the oscillator's curve measured on the transistor oscillator at the same corner. The
cycles run checks ten reference cycles of the whole loop on transistors, started in lock. A third
run, outside CI (`python3 benches/loop.py --corner tt --runs trial`), performs the first calibration
step on the transistor PFD and prints the signs that the logic read. The settle run still starts on the oscillator curve's lock point with a small phase
error, and its oscillator leaves out the varactor port, so a pump that never turned on would also pass
it. A reworked settle run (branch `loop-settle`) starts from vmid in the band the band search picks
(+5335 ppm at tt) with the varactor port and 1.46 ns of phase error. At tt it gives -9.01 ppm over the
last 2 µs, +4716 ppm with the pump held off, and model_match 4.89 % on a 1 ns reference step
(schematic core, behavioural oscillator and divider). It takes 64 minutes a corner and has not run at
ss or ff, so the lock rows rest on the landed run until it does.

The plots are `doc/osc_tuning.png` (bench `osc` with `--plot` at tt, schematic, drawn before the port
change), `doc/lock_transient.png` (settle run of bench `loop` at tt) and `doc/phase_noise.png` (noise
budget at tt at band 3, trim 16 and Vtune 0.509 V, an estimate from device noise, drawn by
`signoff sim budget/phase_noise.toml phase_noise --corner tt`). Sweeps that CI leaves out are make
targets: `make model-runs` (four more behavioural runs a corner, not yet recorded with this release's
logic) and `make crossings` (each block's shortest bench at the crossings of the specification's
ranges, recorded in `doc/crossings.md`, 14 of 24 runs made).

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
