# Jitter budget

`noise_budget.py` estimates the integrated rms jitter of the locked output from 10 kHz to 75 MHz
at one corner. ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure is an estimate built from simulated sensitivities and `.noise` of the
blocks, never from a noisy transient. The loop is the linear type-II third-order model at the
caller's divide ratio N and 150 MHz, with the oscillator's varactor port on Vtune.
The phase noise of each source is shaped by its own transfer and integrated as
jitter = sqrt(2 ∫ L(f) df) / (2π f0).

## 1. Lock point

The budget works at the lock point that calibration reached. The caller supplies it, together with
the two block figures that the loop model already measures at the corner. None of these five has a
default.

| input | meaning | source in the loop model |
|---|---|---|
| `band` | oscillator band, 0 to 7 | band search of the behavioural run |
| `trim` | pump trim code, 0 to 31 | bandwidth calibration of the behavioural run |
| `vtune` | lock Vtune in V, 0.2 to 1.0 | end of the behavioural run |
| `mismatch` | pump up/down mismatch as a fraction, either sign | pump bench |
| `port_pole_hz` | pole of the control port from Vtune to the varactor, in Hz | oscillator bench |
| `n_divide` | divide ratio of the channel, 26.0 to 27.34, optional (26.6667, the 4.0 GHz channel) | channel of the run |
| `load` | the varactor port on Vtune as series `rl` and `cl`, optional | filter AC with the oscillator attached |

Kv is the slope between the oscillator testbench's frequencies 0.1 V either side of Vtune in the
given band. The oscillator must run within 1 % of N times 150 MHz at Vtune, or the lock inputs are
refused. The pump currents and bleed come from the `.op` of the pump at the given trim with its
output at Vtune. R, C1, C2, R3 and C3 are the lf devices, found by their connections and simulated
alone at the corner.

The PFD reset pulse is measured at the corner by a transient of three reference cycles of the pfd
block driving the pump at the given trim. REF and FB come through 200 Ω and kit buffers, and FB lags
REF by the bleed charge (bleed fraction times the reference period) as it does in lock. The both-on
time is the mean overlap of the up and down pulses after the first reference cycle.

## 2. Sources

Each source is simulated at the corner and reaches the output through the transfer listed below.
When `load` is given, the port hangs on Vtune as `rl` in series with `cl`, the varactor sees the
voltage on `cl`, and L is the open loop with the filter so loaded. The filter's own noise at Vtune,
simulated with the port absent, reaches the varactor through P(f) = 1 / (j ω cl (Z_out + rl) + 1),
where Z_out is the filter's output impedance at Vtune. Without `load` the port is one real pole,
P(f) = 1 / (1 + j f / port_pole_hz), and `port_pole_hz` is otherwise only reported.

| share | source | simulation | transfer |
|---|---|---|---|
| vco | tank nodes | ISF from 20 charge kicks of 10 fC on tankp, `.noise` of the forced-tank current at the 20 kick phases, coil loss from its pi model | 1/(1+L) |
| vco | varactor bias resistors | `.noise` of the four varactor control voltages, weighted by Kv/2 each | 1/(1+L) |
| cp | pump devices | `.noise` of the output current in the off, up and both-on states | N·2π/Icp · L/(1+L) |
| filter | R and R3 | `.noise` of Vtune with the pump input open | P · Kv/f · 1/(1+L) |
| bias | ivco into the tail | `.noise` of ivco, the tail's measured df/dI and its `.ac` shape | 1/(1+L) |
| bias | vvar into the varactor gates | `.noise` of vvar, through the vco's gate network by `.ac` of the forced core | 1/(1+L) |
| bias | icp_u into the pump | `.noise` of icp_u, through the bleed tracking error | N·2π/Icp · L/(1+L) |
| regulator | vreg and its reference at vosc | `.noise` of vosc from the bias block and vreg as wired, loaded by the oscillator's mean supply current, times the pushing at vosc | 1/(1+L) |
| ref | reference, pfd and divider | assumed white floor of -150 dBc/Hz at 150 MHz, raised by 20 log N | N · L/(1+L) |
| mash | MASH 2-1 quantisation | third-order shaped modulus error | L/(1+L) |
| mash | mismatch folding | bit-true MASH 2-1 phase through a pump whose up and down gains differ by the given mismatch, with the measured bleed offset | N·2π/Icp · L/(1+L) |

The varactor bias resistors and the gate network sit inside the vco, so their `.noise` and `.ac`
runs already carry the port's shape and get no further factor.

The regulator share is the noise of vosc, which supplies the vco and the coil centre tap, turned into
frequency noise by the pushing K_sup and into phase noise as (K_sup v_n / f)². It holds the error
amplifier, the feedback divider, the pass device and the vvar noise that the regulator copies from the
bias block. K_sup is the centred difference of two oscillator runs with the vco and coil supply 10 mV
above and below vosc (Vvco in the oscillator testbench). The pushing bends strongly within a few tens
of millivolts, so a one-sided difference can be off by a factor of two. The mean of the two runs gives
the running frequency at Vtune, the supply current that loads vosc in the `.noise` run, and the
baseline of the tail sensitivity.

## 3. Approximations

The following simplifications are made, and each can move a share by a few tens of percent.

1. The ISF is measured on tankp alone. The tankn ISF and noise are the same shifted by half a
   cycle, and the two nodes' noise currents are taken as uncorrelated.
2. The tank-node noise at each phase is the short-circuit current of the vco core with both tank
   nodes held at their values at that phase (quasi-static bias point). The divider and buffer
   inputs on the tank are left out of these runs.
3. Noise near DC reaches the phase through the mean of ISF times noise amplitude, and noise near
   the m-th harmonic (m = 1 to 5) through the m-th Fourier coefficient. The coil loss is counted
   only near the harmonics.
4. The varactor sensitivity to its gate is taken as minus that to its channel. The bank switches'
   bias resistors are left out.
5. The port is the R-C network that the caller fits to the filter's AC with the oscillator attached
   (one real pole when no load is given). Further poles of the port are left out.
6. The pump's slow noise averages with the duty as amplitude and its white noise as power. The
   up-only duty equals the measured bleed fraction, and the both-on duty is the measured reset
   pulse times the reference frequency.
7. The bias outputs feed ideal 0.6 V loads in their `.noise` runs.
8. The reference path is not simulated. Its floor is an assumption.
9. The pushing is taken at DC and flat over the offsets. The regulator sees the oscillator as its mean
   current alone, without the core's supply conductance or capacitance.
10. The vvar noise that reaches the varactor gates and the part that the regulator copies onto vosc are
    added as uncorrelated.

## 4. Use

The call below returns a dict.

```
budget(header, netlist, workdir, band, trim, vtune, mismatch, port_pole_hz,
       ref_floor_dbc=-150.0, n_divide=26.6667, load=None)
```

A missing or out-of-range lock input raises `BudgetFailure` before any simulation, and so does every
failed run or unreadable result. The keys below are the ones that callers use.

| key | unit | meaning |
|---|---|---|
| `jitter_ps` | ps rms | total, 10 kHz to 75 MHz |
| `jitter_vco_ps`, `jitter_cp_ps`, `jitter_filter_ps`, `jitter_bias_ps`, `jitter_regulator_ps`, `jitter_ref_ps`, `jitter_mash_ps` | ps rms | share of each source |
| `band`, `trim`, `vtune_v`, `mismatch`, `port_pole_hz`, `n_divide` | | the lock inputs as used |
| `kv_hz_per_v`, `icp_a`, `bleed_fraction` | Hz/V, A | oscillator gain and pump at the lock point |
| `pushing_hz_per_v` | Hz/V | oscillator frequency per volt at vosc |
| `regulator_v_1mhz` | V/√Hz | vosc noise density at 1 MHz |
| `reset_delay_s` | s | measured PFD both-on time |
| `bandwidth_hz` | Hz | closed-loop -3 dB bandwidth with the port (its load, or its pole alone) |
| `offsets_hz`, `spectra` | Hz, rad²/Hz | phase noise by share, for plots |
| `run_time_s` | s | wall time of the call |

From the command line the script reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` (or
`--header`, `--netlist` and `--workdir`) and takes `--band`, `--trim`, `--vtune`, `--mismatch`,
`--port-pole` and optionally `--port-load RL CL` and `--n-divide`. It prints `jitter_ps`, one
`jitter_<share>_ps` line for each share, `reset_delay_ps`, `pushing_mhz_per_v` and
`regulator_nv_1mhz`, and `--plot PATH` draws the phase noise by share.

`doc/phase_noise.png` is generated by `signoff sim budget/phase_noise.toml phase_noise --corner tt`,
whose bench command holds the lock inputs that were used. The plot prints them under the axes.

## 5. Results

The estimate below was made at tt by `signoff sim budget/phase_noise.toml phase_noise --corner tt` on
the block schematics, at the lock point written in that file (band 3, trim 16, Vtune 0.509 V, mismatch
+0.26 %, port pole 24.84 MHz, N = 26.6667). It is an estimate from device noise, and the same run drew
`doc/phase_noise.png`. The model bench makes the same call at every corner with its own lock points.
The run predates the filter of M1 (C2 5 pF, R3 3 kΩ, C3 2 pF) and took the port as its pole alone,
with the former C2 of 10.5 pF, R3 of 4.5 kΩ and C3 of 5 pF.

| corner | total | vco | cp | filter | bias | regulator | ref | mash |
|---|---|---|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 0.628 | 0.259 | 0.443 | 0.168 | 0.296 | 0.003 | 0.068 | 0.102 |

The shares are in ps rms from 10 kHz to 75 MHz. At this lock point Kv is 246.5 MHz/V, Icp is 168 µA,
the bandwidth with the port pole is 1.540 MHz and the PFD both-on time is 206 ps. Within the vco share
the varactor bias network gives 0.23 ps and the tank nodes 0.12 ps. Within the bias share the tail
current gives 0.25 ps and vvar 0.16 ps. The mismatch folding is negligible because the bleed offset
(0.68 ns, 2.7 VCO periods) exceeds the MASH phase swing (-1.8 to +2.0 periods).

At tt the regulator share is small because the pushing at vosc is only 0.55 MHz/V. The vosc noise is
62 nV/√Hz at 1 MHz, with vosc at 1.0025 V under the oscillator's mean current of 4.16 mA. The model
bench's call at ss (125 °C, 1.14 V, by `signoff sim signoff/hutch-tone.toml model --corner ss` on the
schematics) found a pushing of 11.7 MHz/V and 74 nV/√Hz at 1 MHz, with vosc at 0.967 V. The regulator
share there is 0.071 ps of a total of 0.774 ps. The tank swing changes by less than 0.2 % between the
two supply runs at either corner, so the pushing does not come through the amplitude. Its path at ss
has not been traced further.

Note that the cp share is an upper bound. Most of the pump's slow noise comes from the mirrors ahead of
vbn, which scale the up source, the down sink and the bleed together and so cancel at lock, while
approximation 6 treats them as independent.

A call took 380 to 475 s of wall time on one core while the other seven cores of the machine were
busy, about half of it in the two ISF transients. The regulator adds one oscillator run of 10 ns and
one `.noise` run, about 20 s at ss.
