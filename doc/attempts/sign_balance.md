# sign_balance attempts

The row asks that the phases at which the PFD's sign turns lie within 12 ps of the phase at
which the pump's net charge a reference cycle is zero with the bleed off. Bench `balance` measures
both on the schematic pfd, cp and lf with the oscillator's tuning port on Vtune, REF through 50 Ω
into the macro's REF buffer and FB from the divider's inv_2 and buf_4. The balance and the sign's
threshold come from a fine phase ramp at trim 18 and 0.6 V (since attempt 5 a second ramp from late
to early gives the threshold from that side), and the balance alone from coarse ramps at
trims 10 and 26 at 0.3 and 0.9 V. Phases are FB's edge after REF's at the pfd pins, so a negative
balance means the pump sources charge at zero phase.

## 1. What the calibration tolerates

The calibration search model (`model/cal_table.py`, fixed channel subset of 364 calibrations, nominal
plant, run by hand) gives the worst bandwidth error for a sign read off the balance point:

| sign offset | worst error | outside 10 % |
|---|---|---|
| 0 | +6.9 % | 0 |
| ±0.05 VCO period (12 ps) | +10.1 %, +10.0 % | 1, 0 |
| ±0.10 VCO period (25 ps) | +14.7 %, +14.4 % | 40, 33 |

The limit of 12 ps is therefore the largest offset that keeps the subset near ±10 %.

## 2. The design before the mend

Two buffers clocked the sign flip-flop and inv_2 cells drove all four pump switches. Bench `balance`
on that pfd (schematic, the blocks of commit a28eb41 with this bench):

| corner | threshold | balance at trim 18, 0.6 V | outer points | worst gap |
|---|---|---|---|---|
| ss | +65.6 ps | -37.5 ps | -59.2 to +47.8 ps | 124.8 ps |
| tt | +48.8 ps | -22.9 ps | not run | at least 71.7 ps |
| ff | +35.2 ps | -11.1 ps | -11.9 to +7.4 ps | 47.2 ps |

These runs came before the bench's 1 GΩ node shunt. The tt figures come from the fine ramp alone at a
12 ps time step, because at 10 ps that run stopped on a time step too small, which the shunt cures.

## 3. Attempt 1: stronger switch drivers

The four drivers became inv_8, with one buffer and a 5 fF trim cap on the sign clock. The balance
looked flat over trim and Vtune (+4 to +22 ps at ss), but the charge line stepped by 12 to 19 fC
within 6 ps of phase near +40 ps: the NAND2_1 and inv_2 stages ahead of the inv_8 inputs left runt
pulses on up and upb. With the stages tapered (nand2_2, inv_4, inv_8) the pulses were clean and the
balance at trim 18 and 0.6 V went to -72 ps (ss), -39 ps (tt) and -19 ps (ff), more charge than
before, with -46 to +37 ps over Vtune at ss and trim 10. Plain inv_4 drivers gave -65, -38 and
-18 ps. Rejected. The bench now fits the charge line on the points nearest its zero, so a stepped
line no longer reads as balanced.

## 4. Attempt 2: dummy switches on the output

Half-size and full-size dummy switches, shorted across the output and driven by the dump-switch
signals, moved the balance at trim 18 and 0.6 V to -30 and -27 ps at ss, -20 and -14 ps at tt and
-6 ps at ff, and left its spread over trim and Vtune as it was (-28 to +54 ps at ss, trim 10).
Rejected: the charge does not come from channel injection alone.

## 5. Attempt 3: driver crossing points and stage order

Drivers with unequal pull-up and pull-down move the point where each switch pair crosses.

| variant | balance at trim 18, 0.6 V, ss / tt / ff | widest outer point |
|---|---|---|
| both sides skewed hard | +6 / +11 / +12 ps | +76 ps at tt, trim 10, 0.9 V (runt up pulses) |
| both sides skewed | -14 / -5 / +2 ps | +102 ps at ss, +50 ps at tt, trim 10, 0.9 V |
| UP side skewed | -28 / -10 / 0 ps | -43 ps at ss, trim 26, 0.45 V |
| DN side skewed (kept) | -22 / -10 / -1 ps | +58 ps at ss, trim 10, 0.9 V; -40 ps at ss, trim 26, 0.3 V |
| DN out switch one stage after its dump switch | +46 / +24 / +25 ps | +72 ps at tt, trim 10, 0.9 V |

The sign clock was also tried through an rppd and cap_cmim low-pass and a buf_2 in place of the
buffers: its threshold went to +52 ps at ff and +80 ps at tt, and beyond the ramp at ss, because the
low-pass stretches with wcs passives and slow gates together.

The DN drivers with a 2.8 µm pull-up and a 0.9 µm pull-down and one buf_1 on the sign clock were
kept. Bench `balance` as it stands (schematic, `python3 benches/balance.py --corner CORNER` on the
schematic blocks):

| corner | threshold | balance at trim 18, 0.6 V | outer points | worst gap |
|---|---|---|---|---|
| ss | -18.3 ps | -22.3 ps | -40.1 to +57.8 ps | 76.1 ps |
| tt | -7.4 ps | -10.4 ps | -11.3 to +19.0 ps | 26.4 ps |
| ff | -8.9 ps | -0.8 ps | -2.4 to +11.4 ps | 20.3 ps |

## 6. Attempt 4: the dump follower's loads

The spread of attempt 3 came from one point, trim 10 at 0.9 V at ss (+57.8 ps), and from the charge
falling by 6 to 10 fC at 0.9 V against 0.6 V at every trim. The static sweep of `benches/charge_pump.py`
(cp schematic, code 16, pump idle, output held by a source; its figure dump_mv) put the dump node
67 mV below the output at 0.9 V at ss, 7 mV below at 0.6 V and 10 mV above at 0.3 V (33 mV below at
0.9 V at tt, 13 mV at ff). The follower's PMOS loads (2 µm by 1 µm) needed so much Vsg that at 0.9 V
they pulled its NMOS input device's drain almost down to its source, out of saturation, while the
PMOS half was off. Every UP
pulse then had to lift the up source's drain node by that offset from the dump level before charge
reached the output, and returned it to the dump node at the end. With an ideal follower in a held-output
phase-ramp deck written for this study (not a bench), the balance at ss stayed within -34 to -7 ps over trims 10, 18 and 26 at 0.3, 0.6 and 0.9 V.

The loads became 16 µm by 1 µm (PMOS) and 8 µm by 1 µm (NMOS). The same static sweep gives the dump node
within -8.9 to +6.9 mV of the output from 0.3 to 0.9 V at ss, and within 7 mV at tt and ff. Bench `balance` on the schematic blocks
(`python3 benches/balance.py --corner CORNER`, the pfd of attempt 3):

| corner | threshold | balance at trim 18, 0.6 V | outer points | worst gap |
|---|---|---|---|---|
| ss | -18.3 ps | -23.4 ps | -37.5 to -11.6 ps | 19.2 ps |
| tt | -7.4 ps | -10.5 ps | -14.5 to +5.7 ps | 13.1 ps |
| ff | -8.9 ps | -0.5 ps | -4.6 to +13.4 ps | 22.3 ps |

Kept. Three more changes were tried in the held-output deck at ss and rejected: a sink of twice the
width at half the length (the balance at 0.6 V moved 8 ps earlier, spread 20 ps), output and dump
switches of 8 µm (-66 to -9 ps) and of 32 µm (-24 to -1 ps, all points about 19 ps later at ss and
11 ps later at ff, so the corners drift further apart). Clocking the sign flip-flop from the pump's
own drive nodes, so that the threshold would follow the drivers, moved the threshold by 90 to 280 ps
(up as clock: +91, +120, +163 ps at ff, tt, ss; dn as data: -140, -191, -277 ps), far beyond the
balance at every corner.
A cap_cmim of 1.5 µm by 1.5 µm on the sign clock (and on the dummy's) moved the threshold by
+12 ps at ff and +24 ps at ss (bench `balance`'s centre ramp): a gate or RC delay in either path
grows from ff to ss, while the balance needs the threshold later at ff and earlier at ss.

## 7. Attempt 5: the sign from an arbiter

Bench `balance` first read the threshold of attempt 4's flip-flop from one side only. Ramped from
late to early as well, the flip-flop turned at -18.3 ps from early but at -48.3 ps from late at ss
(-7.4 and -29.5 ps at tt): it held its last sign over a band of 30 ps at ss, so the worst gap to
either threshold was 36.7 ps at ss and 35.2 ps at tt. In bench `model`, with both thresholds carried,
the reset channel 0x1AAAAAB at ss calibrated to 1.2177 MHz and did not lock.

The sign now comes from two cross-coupled NAND gates deciding between the UP switch drive, through
3.4 kΩ of rppd, and the DN drive. A NAND latch holds the decision through the reset, and the sign
flip-flop, clocked as the reset ends, retimes it. A flip-flop clocked from the reset's RC node
could not sample the arbiter (about 150 ps of set-up at ss in a study deck), hence the latch. Bench
`balance` on the schematic blocks of commit ddceee3 (`python3 benches/balance.py --corner CORNER`):

| corner | threshold from early | threshold from late | balance at trim 18, 0.6 V | outer points | worst gap |
|---|---|---|---|---|---|
| ss | -22.3 ps | -32.4 ps | -33.2 ps | -42.9 to -17.2 ps | 20.6 ps |
| tt | -15.4 ps | -21.3 ps | -14.1 ps | -17.7 to +1.3 ps | 22.6 ps |
| ff | -8.9 ps | -10.9 ps | -1.4 ps | -7.3 to +9.2 ps | 20.1 ps |

Kept: the band that holds the last sign shrinks to 10.0, 5.9 and 2.0 ps, and bench `model` locks on
every channel it runs (lock 37.635, 37.388 and 37.203 µs at ss, tt and ff). The row still misses.

## 8. Where this leaves the row

At trim 18 and 0.6 V, where the loops of bench `model` calibrate, both thresholds lie within 11 ps of
the balance at every corner, and bench `model` carries both into its draws and its behavioural runs;
it gives bandwidth 1.662 MHz at ss, 1.6396 at tt and 1.716 at ff (standalone `signoff sim` of bench
`model` at each corner, model), so row bandwidth is pending too. The row misses at the outer points:
over trims 10 to 26 and Vtune 0.3 to 0.9 V the balance spreads over 25.7 ps at ss, more than the
24 ps that one threshold could straddle within 12 ps, and the worst gap is 20.6 ps at ss, 22.6 at
tt and 20.1 at ff.

Driven by ideal complementary pulses with 60 ps edges (held-output study deck, trim 18, 0.6 V), the
cp block balances within 1.5 ps of the same point at ss, tt and ff, so the drift across corners comes
from the pfd's drive chain: the PMOS switches' drive has one inverter more than the NMOS switches',
and each complementary pair is one stage apart. A drive chain matched in stages (an inverter against
a transmission gate) was tried in the same deck and moved the balance the wrong way (-61, -40 and
-21 ps at ss, tt and ff, against -32, -18 and -6 ps). The spread over trims and Vtune is not traced
yet. The pump's DC up/down mismatch integrated over the reset pulse, about 330 ps wide at ss, is the
first candidate, not yet tested; a shorter reset pulse or complementary drives matched in time would
be the next attempts, both redesigns of the pfd.
