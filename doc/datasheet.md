# hutch-tone datasheet

Fractional-N charge-pump PLL for 3.9 to 4.1 GS/s converter clocks, IHP SG13G2, 1.2 V.

## 1. Description

hutch-tone synthesises 3.9 to 4.1 GHz from a 150 MHz reference with a 20-bit fraction (143 Hz steps),
and 1.95 to 2.05 GHz through its output divide-by-two. An NMOS cross-coupled LC oscillator with an
8-band cap_cmim bank and an AC-coupled inversion-mode varactor is divided by a chain of one CML and
three TSPC 2/3 cells (moduli 16 to 31). A MASH 2-1 modulator clocked by the divider output moves the
modulus over 23 to 31. A tri-state PFD drives a current-steering pump whose unit current is a low-TC
voltage across an rppd resistor of the filter's own kind, so Icp R tracks a voltage. The type-II
third-order passive filter is built of rppd and cap_cmim (R 3.9 kΩ, C1 220 pF, C2 5 pF, R3 3 kΩ,
C3 2 pF), sized with the varactor port's load on Vtune, which acts as about 1.6 pF through 4 kΩ.

The varactor's terminals are biased through 8 kΩ, so Vtune reaches the varactor through a pole above
20 MHz, more than twenty times the loop crossover. The gate side is biased from a node that carries a
copy of the filter's output impedance, so the tank's common mode moves both terminals alike.

The oscillator core and the coil's centre tap run from their own regulator (block `vreg`), about 1.0 V
from the 1.14 to 1.26 V supply. A one-stage error amplifier drives a 400 µm PMOS pass device and copies
the bias block's filtered varactor bias, with 10.8 pF on its output and 0.1 pF across the upper
divider resistor, which cancels the pole of the divider tap and the amplifier's input gate. It takes at least 16 dB off supply
ripple at 10 MHz, which keeps the spur from 10 mV of ripple near -50 dBc although the fast varactor
port lets the varactor's body effect see the supply.

The loop bandwidth is set on chip. The logic applies a fractional step of 1/4 at the modulator input
for M reference cycles, which is a phase step of 6 VCO periods, and reads the PFD's sign flip-flop in a
window centred on the cycle that the t_zc register holds (6 cycles after the zero crossing that the
1.5 MHz target predicts). Each read is compared with the sign predicted from the nominal response plus
the logic's own accumulated MASH error. The pulses repeat every 128 reference cycles less a gap of 1
to 8 cycles taken from a fixed pseudo-random table, so that channels near k/256, whose MASH pattern
would otherwise repeat with the pulses, present fresh quantisation phases to every trial. The trim is
a continuous estimate with four fractional bits, moved after each trial by the trial's score. Its step
is halved at every change of the score's sign (scores of ±1 do not count as a change), with a floor
that rises with the trial count, and the code is the mean of the last four estimates after 20 trials,
rounded up from 1/16 code below the half against the search's own low bias. A last probe trial 8
codes below the end code, read on the first half of its window only, raises the trim-limit bit when
the loop is still too fast, as it is beyond about twice the gain that the lowest code allows.

## 2. Operating conditions

The IP is specified over the following range.

| parameter | value |
|---|---|
| supply | 1.14 to 1.26 V |
| junction temperature | -40 to 125 °C |
| process corners | tt, ss (wcs passives), ff (bcs passives) |
| reference | 150 MHz CMOS, through the IP's own receiver |
| output load | 150 fF and 1 kΩ to vdd per side |

## 3. Pins of the analog macro

The analog top level `pll` has the following pins. Every control input passes through a kit buffer
inside the macro.

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V and ground |
| ref | in | 150 MHz reference |
| en | in | enable of bias, oscillator, buffer and the pump's bias |
| fast | in | shorts the bias filters during start-up step 1 |
| force | in | connects the loop filter to the buffered vmid |
| bleed | in | enables the pump bleed (about 10 % of Icp, sunk) while cp_en is high |
| cp_en | in | releases the PFD and the bleed; low holds the PFD in reset |
| rstn | in | PFD reset, low active |
| half | in | selects the divide-by-two output |
| b0..b2 | in | band code, 0 is the highest frequency |
| t0..t4 | in | pump trim, Icp = Iu (16 + t<3:0>) (1 + t4) |
| p0..p3 | in | modulus word, modulus 16 + P, retimed on FB |
| fb | out | divider output at the reference rate, clock of the modulator |
| sign | out | sign of the phase error each reference cycle, 1 when FB leads |
| outp, outn | out | CML converter clock |

## 4. Start-up sequence

The sequencer runs these steps from enable. The cycle counts are reset values of the logic.

| step | action | time |
|---|---|---|
| 1 | bias and oscillator start, filters shorted (`fast`), Vtune forced to vmid | 300 REF cycles |
| 2 | band search, 3-bit successive approximation then the neighbouring band, each count over 176 REF cycles with the modulator held | 750 REF cycles |
| 3 | force released, pump and PFD released on the next REF falling edge at the start trim, acquisition | 750 REF cycles |
| 4 | bandwidth calibration with the bleed off, 3 warm-up pulses, 20 trials and the probe trial, each 120 to 127 REF cycles | 2969 REF cycles |
| 5 | two-sided phase check with the bleed still off, then bleed on, lock raised after 672 clean cycles | 956 REF cycles or more |

The pump draws about 0.4 mA during band search while cp_en is low. It is left on because its bias
runs on the macro's enable, so that it gives at least 0.9 of its current 20 ns after cp_en (row
pump_start, M6). A current-steering pump keeps its sources on and steers them into the dump node
between pulses, so its sources draw this current in lock as well, where the power row counts it.
A follower with inputs of both kinds holds the dump node at the output's voltage over the Vtune
window, so a source's drain node does not have to recharge when its current moves between them.

Lock is judged by count and by phase. The count takes its base when step 5 starts and again 128
cycles after the bleed is back on, and from then the FB edges must track the REF cycles exactly. For
the first 256 cycles of step 5 after a calibration the bleed stays off, and from cycle 128 the sign
must agree with the logic's own MASH prediction wherever that prediction puts FB more than half a VCO
period early or late; more than four disagreements fail the attempt. The first 128 cycles let the
tail of the calibration's last pulse decay: in the search model on the ss plant it still holds the
loop up to 0.8 VCO periods off the prediction at cycle 64 and at most 0.47 at cycle 128 (bench
`model`'s draws). After a calibration that ended with its trim-limit bit the loop is off its
nominal gain and the last pulse's phase decays more slowly, so that check runs from cycle 224 to
352 and the bleed returns 96 cycles later. Once the bleed is
on, the sign must never report FB early while the prediction puts FB at least 2.2 VCO periods late.
The lock flag rises after 672 clean cycles counted from the bleed's return, which is the time the
bleed's phase offset takes to settle within 10 ppm on the slowest calibrated loop. With the
calibration skipped the two-sided check is left out and the bleed stays on.

The logic bench measures what these rules catch, on its loop model with the pump cut and the
oscillator set off its target as the two-sided check starts. The check refuses 400 ppm slow and
800 ppm fast and passes 200 ppm slow and 400 ppm fast, and in none of these runs does lock rise on
the dead pump (bench `logic`, RTL with the window from cycle 128). Once lock is held,
a frequency error e (in ppm) drops it after about 5597/e µs slow or 589/e µs fast. The 10 ppm of the
lock rows is measured on the loop itself, not by the lock flag. The model bench prints the frequency
error over the 2 µs window that ends at the flag's rise and its largest value after the rise, which
row lock_flag_error holds within 10 ppm at every corner.

A calibration with more than 240 of its 636 reads in disagreement, a count fault, more than four
two-sided faults or no lock within the qualify limit is a failed attempt, and the sequence returns to
step 2. After three failed restarts the sequence stops and raises error bit 5 until a new word or
enable. The count of failed attempts is cleared only after lock has held for 262 144 reference cycles
(1.75 ms), so a false lock cannot clear it. Any change of the count's drift while locked (a slipped
FB edge) sets error bit 6. A new frequency word, a loss of lock or a lost reference also sends the
sequence back to step 2. A watchdog clocked by FB drops lock and cp_en when REF stops, which holds
the PFD in reset and stops the pump.

## 5. Registers

The register port is synchronous to REF (4-bit address, 32-bit data).

| address | name | fields |
|---|---|---|
| 0 | FREQ | [19:0] fraction, [24:20] integer (26, or 27 with a fraction of at most 0x55556) |
| 1 | MODE | [0] enable, [1] half rate, [2] dither, [3] restart on loss of lock |
| 2 | PRESET | [2:0] band, [7:3] trim, [8] skip band search, [9] skip calibration, [10] release force |
| 3 | CAL | [5:0] M (reset 24), [13:6] read-window centre after the step (reset 58), [17:14] window (reset 15) |
| 4 | STATUS | [0] lock, [3:1] step, [6:4] band, [11:7] trim, [12] calibration done, [20:13] disagreements |
| 5 | ERROR | [0] trim limit, [1] modulus range, [2] REF lost, [3] loss of lock (sticky), [4] write refused, [5] restart limit, [6] slip in lock (sticky); write 1 to clear |

A CAL write is kept only if M is 24 (the table's), the window is at most 15, the first read falls
after the step (centre less window above M) and the last read at least four cycles before the trim
update at cycle 118 of the shortest pulse period (centre plus window at most 106). Otherwise error bit 4 is set and the old value
stays.

## 6. Results

The table of results, with the run and the source (model, schematic or extracted layout) of each
figure, is kept in the README. Open items are the rows of `signoff/pending`.

## 7. Verification

Every figure is produced by `signoff run signoff/hutch-tone.toml` at the typical, slow and fast corners.
The whole transistor loop runs at about 2.3 hours per simulated microsecond on one core, so the loop
bench uses the runs that the specification allows in its place. The settle run keeps bias, PFD,
pump, filter and the control buffers on transistors. The oscillator and divider are one behavioural
oscillator at the divider's rate, with the curve measured on the transistor oscillator at the same
corner. The oscillator reads its control from the varactor port hung on Vtune as a resistor and
capacitor to ground, with the values that the lf block's AC with the oscillator attached gives at
that corner, so the run carries the port's load as well as its pole. It starts with Vtune at vmid in the band that the band
search picks and with FB at least 1 ns from its lock offset when the pump starts. The frequency error is
the slope of the oscillator's cycle count over the last 2 µs, which is printed only when the phase error
has come within 20 ps of its static offset before that window. The settle run lasts 700 reference cycles at typical and fast and 950 at
slow, where the filter's zero leaves a slower tail. The cycles run uses the drawn divider cells as extracted. The cycles run puts the whole loop on transistors,
started from vmid as the logic holds it, and checks ten reference cycles from the pump start for the
right count and a correction of the right sign. Each cycle is judged by the pump's charge into the
filter less the bleed's, which must have the sign of the net UP and DN pulse and at least half of
Icp times its width (cycles with a net pulse under 0.1 ns are not judged). The pump's bias runs on the
macro's enable, so the pump gives at least 0.9 of its current 20 ns after cp_en, which bench pump
measures at every corner. A run at typical, outside CI, performs the first calibration trials on the settle run's
circuit, reads at the table's t_zc and prints the logic's first trim decisions.

The model is compared with the transistors on a 1 ns advance of REF at the end of the settle run,
at a REF-low instant just after its judged window, so the loop is settled when the step comes. The
measured response is the oscillator's phase over the next 0.45 µs less the straight line fitted to that
phase over the judged window, and model_match is its largest gap from the linear loop's unit phase-step
response over the 0.45 µs, in percent of the step. The largest gap falls 0.24 to 0.35 µs after the step, and
over 1.0 µs the check run of commit 7cf00cb and over 0.6 µs that of commit c5bc6a1 gave the same figure at every corner. It is printed only when the settle run's phase error
settled before the judged window, and a phase more than 2 % of the step off its trend at the step
fails the bench. The linear loop takes the lf block's AC fit with the varactor port as its R and C,
the pump's DC current at the run's trim, measured at the corner in the same bench, and Kv at the lock
point.

The model bench measures the oscillator's bands and control port, all 32 pump codes and the filter
with the oscillator attached at the corner, then draws 300 calibrations of the search model on the
linear loop with the port's load. The draws cover loop gain 0.6 to 1.8 of the design loop gain at mid
trim, the corner's own passives and R and C 10 % low and high, channels over N 26.0 to 27.33, both
step signs and a dither seed each. Bandwidth and peaking are the worst of those
draws, of the search on the corner's own plant at the same channels and seeds, and of seven behavioural
ngspice runs of the whole sequence with the RTL from enable, which also give the lock time and step
5's two-sided count: one at a draw's channel and six at FREQ 0x1B55555 (4.100 GHz), 0x1A66666
(3.960 GHz), the reset word 0x1AAAAAB (4.000 GHz), 0x1A81047, 0x1A4B671 and 0x1A57644 (3.9756, 3.9442
and 3.9512 GHz). The PFD's sign comes from an arbiter between the UP and DN switch drives, held in a
latch and retimed by the sign flip-flop as the reset ends, so it turns at two phases, one for each side
that the phase comes from: with FB 22.4 ps early coming from early and 32.4 ps early coming from late
at ss, 15.3 and 21.3 ps at tt and 8.9 and 10.8 ps at ff, against a pump balance of FB 33.3, 14.0 and
1.4 ps early (bench `balance`, trim 18, 0.6 V, bleed off, schematic, check run of commit e8d6816). The draws read the sign with memory of its last value, each threshold at its own offset from
the balance, and the behavioural PFD carries both thresholds, chosen by the held sign, and the pump's
net charge at zero phase, all measured by the bench at its corner.

Bench `balance` measures those thresholds and the balance. It drives the pfd, cp and lf blocks inside
the macro's core, REF through 50 Ω into the REF buffer and FB from the divider's inv_2 and buf_4, with
the oscillator's tuning port on Vtune and the bleed off. FB's phase steps by a few picoseconds each
reference cycle, so one run gives the charge of each cycle, read from the filter's mean voltage, and
the sign of each cycle. The balance point is where a line through the four cycles nearest the
charge's zero crosses it. The time step is held near 7 ps in a window from 0.8 ns before to 1.2 ns
after each REF edge, which holds FB's edge and the pump pulse, and may grow to 250 ps between windows,
where the pump is idle. Against a 10 ps step throughout, the figures at ss moved by 0.35 ps or less
with a third of the time points. At the centre point one ramp moves FB from early to late and a second from
late to early, and each threshold lies midway between the last read of the old sign and the first of
the new one. The bench's gap is the largest distance of a balance, over trims 10 to 26 and Vtune 0.3
to 0.9 V, from either threshold: 20.8 ps at ss, 22.6 at tt and 19.5 at ff (check run of commit
e8d6816), against the 12 ps of row sign_balance, which stays pending. The jitter is the noise
budget's estimate at the 4.0 GHz channel's band and Vtune, with the trim that the search model picks
on the corner's own plant, the pump's measured mismatch and the PFD's reset delay measured at the
corner. It holds the regulator's output noise, turned into frequency noise by the oscillator's pushing
at its regulated supply.

Phase noise and jitter are estimates from `.noise` of the blocks and the oscillator's impulse
sensitivity, integrated through the loop in `budget/noise_budget.py`. ngspice devices are silent in
transient, so no noiseless run is quoted as random jitter.
