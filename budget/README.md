# Jitter budget

`noise_budget.py` estimates the integrated rms jitter of the locked output from 10 kHz to 75 MHz
at one corner. ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure is an estimate built from simulated sensitivities and `.noise` of the
blocks, never from a noisy transient. The loop is the one that calibration leaves at the corner, as
the loop model fits and calibrates it, with the oscillator's varactor port on Vtune. The phase noise
of each source is shaped by its own transfer through that loop and integrated as
jitter = sqrt(2 ∫ L(f) df) / (2π f0).

## 1. Lock point and loop

The budget works at the lock point that calibration reached, and the caller supplies it. None of
these inputs has a default.

| input | meaning | source in the loop model |
|---|---|---|
| `band` | oscillator band, 0 to 7 | band search model at the channel |
| `vtune` | lock Vtune in V, 0.2 to 1.0 | oscillator fit at the channel |
| `mismatch` | pump up/down mismatch as a fraction, either sign | pump bench |
| `loop` | the calibrated loop, a dict of the keys below | linear loop at the corner |

The loop's transfers are taken whole from the loop model, so the budget's bandwidth is the model's.
The model bench fails when the two differ by more than 2 %.

| key | meaning | source in the loop model |
|---|---|---|
| `trim` | pump trim code, 0 to 31 | calibration search on the corner's own plant |
| `icp_a` | pump current at that code in A | pump bench, all 32 codes |
| `kv_hz_per_v` | oscillator gain at the lock point in Hz/V | oscillator fit of the band |
| `n` | divide ratio of the channel, 26.0 to 27.34 | channel |
| `filter` | `r`, `c1`, `c2`, `r3`, `c3` and the varactor port's `rl` and `cl` | lf AC with the oscillator attached |
| `port_pole_hz` | pole of the control port from Vtune to the varactor, in Hz | oscillator bench |

The budget runs the oscillator 0.1 V either side of Vtune in the given band, and it refuses the lock
point unless the oscillator runs within 1 % of N times 150 MHz at Vtune. The slope of those two runs
weights the varactor's own noise only, and is reported beside the loop's Kv. The pump's noise and
its bleed come from the pump at the given trim with its output at Vtune, fed a unit current that
gives the loop's Icp by the nominal trim law, so the pump's `.op` current is also reported.

The PFD reset pulse is measured at the corner by a transient of three reference cycles of the pfd
block driving the pump at the given trim. REF and FB come through 200 Ω and kit buffers, and FB lags
REF by the bleed charge (bleed fraction times the reference period) as it does in lock. The both-on
time is the mean overlap of the up and down pulses after the first reference cycle.

## 2. Sources

Each source is simulated at the corner and reaches the output through the transfer listed below,
where L is the open loop of the given loop. When the filter carries `rl` and `cl`, the port hangs on
Vtune as `rl` in series with `cl` and the varactor sees the voltage on `cl`. The filter's own noise
at Vtune, simulated with the port absent, then reaches the varactor through
P(f) = 1 / (j ω cl (Z_out + rl) + 1), where Z_out is the fitted filter's output impedance at Vtune,
and `port_pole_hz` is only reported. Without them the port is one real pole,
P(f) = 1 / (1 + j f / port_pole_hz). Kv and Icp in the transfers are the loop's.

| share | source | simulation | transfer |
|---|---|---|---|
| vco | tank nodes | ISF from 16 charge kicks of 10 fC on tankp, `.noise` of the forced-tank current at the 16 kick phases, coil loss from its pi model | 1/(1+L) |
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
11. The pump's noise runs take the unit current that gives the loop's Icp by the nominal trim law.
    The pump departs from that law by up to 10 % (ff), so its noise is taken at a current that far off.

## 4. Use

The call below returns a dict.

```
budget(header, netlist, workdir, band, vtune, mismatch, loop, ref_floor_dbc=-150.0)
```

A missing or out-of-range lock or loop input raises `BudgetFailure` before any simulation, and so
does every failed run or unreadable result. The keys below are the ones that callers use.

| key | unit | meaning |
|---|---|---|
| `jitter_ps` | ps rms | total, 10 kHz to 75 MHz |
| `jitter_vco_ps`, `jitter_cp_ps`, `jitter_filter_ps`, `jitter_bias_ps`, `jitter_regulator_ps`, `jitter_ref_ps`, `jitter_mash_ps` | ps rms | share of each source |
| `band`, `trim`, `vtune_v`, `mismatch`, `port_pole_hz`, `n_divide`, `filter` | | the lock point and loop as used |
| `kv_hz_per_v`, `icp_a` | Hz/V, A | the loop's oscillator gain and pump current |
| `kv_run_hz_per_v`, `icp_run_a`, `bleed_fraction` | Hz/V, A | the oscillator slope at the lock point (the budget's own two runs, or the caller's band fit where bench `model` gives it) and the pump `.op` there |
| `pushing_hz_per_v` | Hz/V | oscillator frequency per volt at vosc |
| `regulator_v_1mhz` | V/√Hz | vosc noise density at 1 MHz |
| `reset_delay_s` | s | measured PFD both-on time |
| `bandwidth_hz` | Hz | closed-loop -3 dB bandwidth of the loop with its port |
| `offsets_hz`, `spectra` | Hz, rad²/Hz | phase noise by share, for plots |
| `run_time_s` | s | wall time of the call |

From the command line the script reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR` (or
`--header`, `--netlist` and `--workdir`) and takes `--band`, `--vtune` and `--mismatch`, and the loop
as `--trim`, `--icp`, `--kv`, `--n-divide`, `--filter R C1 C2 R3 C3`, `--port-pole` and optionally
`--port-load RL CL`. It prints `jitter_ps`, one
`jitter_<share>_ps` line for each share, `reset_delay_ps`, `pushing_mhz_per_v` and
`regulator_nv_1mhz`, and `--plot PATH` draws the phase noise by share.

`doc/phase_noise.png` is generated by `signoff sim budget/phase_noise.toml phase_noise --corner tt`,
whose bench command holds the lock point and loop that were used. The plot prints them under the axes.

## 5. Results

The estimates below come from bench model's own call of the budget (`make all && signoff sim
signoff/hutch-tone.toml model --corner CORNER`) on the block schematics, at the 4.0 GHz channel
(N = 26.6667) and the loop that the model's calibration search leaves at each corner. They are
estimates from device noise. The budget's bandwidth agreed with the model's to better than 0.01 % at
every corner.

| corner | band, trim | Icp (µA) | Kv (MHz/V) | bandwidth (MHz) | total | vco | cp | filter | bias | regulator | ref | mash |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 °C, 1.2 V | 3, 16 | 170.6 | 244.4 | 1.481 | 0.630 | 0.232 | 0.427 | 0.141 | 0.288 | 0.002 | 0.066 | 0.223 |
| ss, 125 °C, 1.14 V | 2, 18 | 160.7 | 226.1 | 1.468 | 0.779 | 0.278 | 0.471 | 0.161 | 0.496 | 0.065 | 0.065 | 0.167 |
| ff, -40 °C, 1.26 V | 5, 16 | 203.8 | 227.9 | 1.455 | 0.597 | 0.194 | 0.384 | 0.115 | 0.299 | 0.017 | 0.064 | 0.260 |

The shares are in ps rms from 10 kHz to 75 MHz. Before the budget took the model's loop (N3), it fed
the pump an ideal 5 µA unit current and took R and C from the lf devices alone. Its loop then ran at
1.459, 1.682 and 1.294 MHz at tt, ss and ff, and it gave 0.628, 0.733 and 0.600 ps in the same
bench. The ss figure rises most, because there the pump fed by an ideal 5 µA unit gave 12.5 % more
Icp at code 18 than the pump bench gives with the bias block's own unit current, so the former loop
was too fast. The budget's own runs at the lock point now agree
with the loop within 1 % on Kv and within 1.7 % (ss) to 9.8 % (ff) on the pump's `.op` current, which
departs from the nominal trim law at the fast corner.

`doc/phase_noise.png` was drawn before these changes by the earlier form of `budget/phase_noise.toml`,
with the former C2 of 10.5 pF, R3 of 4.5 kΩ and C3 of 5 pF and the port as its pole alone, and it gave
0.628 ps at tt. The file now holds the tt loop of the table above, and the plot has not been redrawn.

At tt the regulator share is small because the pushing at vosc is only 0.55 MHz/V. The vosc noise is
62 nV/√Hz at 1 MHz, with vosc at 1.0025 V under the oscillator's mean current of 4.16 mA. The model
bench's call at ss (125 °C, 1.14 V, by `signoff sim signoff/hutch-tone.toml model --corner ss` on the
schematics, before N3) found a pushing of 11.7 MHz/V and 74 nV/√Hz at 1 MHz, with vosc at 0.967 V,
and the regulator share at ss is 0.065 ps in the table above. The tank swing changes by less than 0.2 % between the
two supply runs at either corner, so the pushing does not come through the amplitude. Its path at ss
has not been traced further.

Note that the cp share is an upper bound. Most of the pump's slow noise comes from the mirrors ahead of
vbn, which scale the up source, the down sink and the bleed together and so cancel at lock, while
approximation 6 treats them as independent.

A call took 380 to 475 s of wall time on one core while the other seven cores of the machine were
busy, about half of it in the two ISF transients. The regulator adds one oscillator run of 10 ns and
one `.noise` run, about 20 s at ss.
