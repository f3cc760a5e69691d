# Divider speed attempts

The first cell (`div23_cml`) swallows one input period when the swallow pair, driven by its second flop
(q2), pulls the first flop's master low. The second cell (`div23_tspc`) is clocked by fo1, the first
cell's q1 through the CML-to-CMOS converter, and returns modin (net mod1) to the first cell. The loop
delay D runs from the input edge that launches q1 to mod1 at the first cell, so the first cell sees
modin two to three input periods (T) after the edge that caused it. The specification asks the first
two cells to divide every modulus 4 to 7 from 2 GHz to at least 4.7 GHz at ss after layout, and the
whole divider to count every word of a MASH 2-1 sequence at 4.1 GHz and at the top of the oscillator's
range at every corner.

Every figure below comes from a private run, on the schematic or on a schematic that carries every
wiring capacitor of the extracted cell (annotated), as stated beside it. Unless named otherwise the
clock is a sine of 0.43 V per side at ss, 0.50 V at tt and 0.55 V at ff on a 1.0 V common mode through
25 Ω.

## 1. First attempt

The first cell got a 500 µA flop with 5 µm devices and 1.2 kΩ loads, a P latch that is transparent
while modin is low, and a 400 µA converter driving the second cell's clock. The second cell got a
faster q2 driver, second-flop evaluation and modout gates after the whole divider missed the first
cell's decision at 4.1 GHz at ss by about 50 ps (schematic). On the drawn cells (extracted) the whole
divider miscounts under the MASH sequence at ss and 4.1 GHz, because the first cell's swallow slips
into the next cycle, and the first two cells fail in frequency windows (ss: 3.6 and 3.8 GHz and above
5.0 GHz, tt: 4.8 and 5.0 GHz).

## 2. Second attempt

The modin path was measured on the annotated cells at 4.1 GHz with modulus 5. The table gives its
parts.

| corner | input edge to q1 (ps) | q1 to fo1 (ps) | fo1 to mod1 (ps) | D (ps) | D / T |
|---|---|---|---|---|---|
| ff | 59 | 126 | 173 | 358 | 1.47 |
| tt | 84 | 186 | 238 | 508 | 2.08 |
| ss | 72 | 241 | 333 | 646 | 2.65 |

D spreads by 1.2 T from ff to ss, so a fixed sampling phase of modin in the first cell keeps at most
about 0.4 T either side. Variants that took modin into the second flop's master (c1, c2) or slave (c3)
failed at ss or ff. The cell was not changed.

## 3. Third attempt

### 3.1 Registered modin and its two limits

With modin taken into the second flop's master (q2 = q1 AND modin, the swallow pair gated by q2 and the
P latch only), the decision is the master's closing edge at the end of the q1-high period, which lies 3
T after the edge that launched the modin now present. The cell counts right while

    T + hold < D < 3 T - setup

and in the band where D sits at T or 3 T the rising and falling modin edges fall on successive
decisions, so the cell swallows twice or not at all. At ss alone the sweep from 2 to 4.7 GHz needs D
between 500 ps plus the hold time and 638 ps less the setup time, and the whole divider at 4.1 GHz
needs D at ff above 244 ps plus the hold time. D at ss is 628 ps (c2, second attempt's probe), so the
registered cell stops between 4.1 and 4.4 GHz at ss. Shortening the path moves the upper band up, but
it also moves the lower band at ss towards 2 GHz and the ff margin at 4.1 GHz towards zero, because D
at ff shrinks with it. The setup plus hold is estimated at 160 ps or more (c8 missed with modin 84 ps
before the decision at ss and 4.4 GHz, c7 with it 70 ps after at ff, section 3.2), more than the 138 ps
window at ss, so no fixed sampling phase in the input clock meets both ends of the ss sweep.

### 3.2 Variants

All variants keep the first flop, the converter and the P latch of the present cell unless stated, and
run with the extracted `div23_tspc` netlist as the second and third cells and the annotated first cell.
The table lists what each changes and its result at modulus 5.

| variant | change | ss 4.1 GHz | ff 4.1 GHz | ss 4.7 GHz |
|---|---|---|---|---|
| c2 | modin in series with the master's q1p device, an inverter forces the master low | counts 5, modin 136 ps from the decision | 5, 73 ps | 4 |
| c4 | c2 with modin steering the whole master current between the q1 pair and the forcing device | not run (6 at 4.4 GHz, 5 at tt) | 5 | 10, then 4 |
| c5 | c4 with the second flop at 400 µA and 1 kΩ | 7 | 5 | no output |
| c6 | c5 with the converter at 600 µA | 7 | 5 | no output |
| c7 | c4 with modin against a resistive mid-supply reference instead of the inverter | 5, 105 ps | 6 | 8 |
| c8 | c4 with the second flop built like the first (500 µA, 5 µm, 1.2 kΩ) | 5, 133 ps | 5, 75 ps | 4 (mixed 5 and 6 at 4.4 GHz) |
| c8w | c8 with the swallow pair at 8 µm and the q2 converter pair at 2 µm | whole divider, section 3.3 | whole divider, section 3.3 | 4 |
| c14w | c8w with a stretched enable (modin through a slow-rising inverter) and the P latch cleared by q2 after each swallow | 5 | 5 (without the c8w sizes) | 10 and 7 |

Commands: `lab/probe3.py CORNER FREQ --cml var/VARIANT.spice` in the private run folder, 20 s per run.
The first two cells through moduli 4 to 7 (the chain deck of bench `div`, `lab/lab.py chain ss FREQ`,
30 to 60 s a frequency) with c8w pass at 2.0, 3.0, 3.6, 3.8 and 4.1 GHz at ss and fail at 4.4 GHz. The
c2 master gives a q2 of only -0.03 V at its peak at ss, so the swallow came from a partial pull.
Steering the whole master current (c4, c7) gives a full q2 but a slow one, peaking 0.9 T after the
decision at ff with 200 µA and 2 kΩ, so c8 builds the second flop like the first. Raising the
converter's tail from 400 to 600 µA left q1 to fb at 174 ps at ss (171 ps before), so its delay is set
by the 0.3 V input swing and the mirror, not by the current. Taking modin against a mid-supply
reference (c7) saves the inverter but removes the hold margin it gave at ff.

The stretched enable of c14w was meant to make the band harmless. The enable ends later than modin, so
a decision missed at the rising edge is taken one fo1 period later, and the P latch, cleared by q2 once
the swallow is taken, blocks a second one. At ss it removes the 3.6 and 3.8 GHz windows (first two
cells, moduli 4 to 7, pass at 2.0, 2.5, 3.0, 3.4, 3.6, 3.8 and 4.1 GHz, fail at 4.4 GHz). At 4.7 GHz q2
reaches only +0.2 V and falls slowly into the first flop's next transparent phase, so q1 gives runt
pulses. In the whole divider with p0 toggled and the other bits at word 26, 9 of 14 cycles at ss and
4.1 GHz take the word of the cycle before, and under the MASH sequence the first 23 cycles hold 10
errors.

### 3.3 Whole divider

The table gives the whole divider with the annotated c8w cell and the extracted TSPC cells.

| check | corner | result |
|---|---|---|
| p0 toggled, word 26 and 27 | ss, 4.1 GHz | 14 of 14 cycles right |
| the same, drawn cells (extracted) | ss, 4.1 GHz | 14 of 14 cycles right |
| constant word 25 | ss, 4.1 GHz | right after the first cycle |
| MASH sequence | ss, 4.1 GHz | 6 errors in the first 23 cycles |
| MASH sequence | ss, 4.32 GHz | 6 errors in the first 23 cycles |
| MASH sequence | ff, 4.1 GHz | 7 errors in the first 24 cycles |
| MASH sequence | tt, 4.1 GHz | 10 errors in the first 24 cycles |
| MASH sequence, drawn cells (extracted) | ss, 4.1 GHz | 7 errors in the first 24 cycles |

The MASH runs use the bench's modulator run (`div.mash_run`, 12 steps a period) and stop after the
first 25-cycle chunk that holds an error, 82 to 103 s each. At ss and ff every error is a cycle of word
25 (P = 1001) that takes no swallow of the first cell, followed by a cycle that takes two, and the
drawn cells give the same errors in the same cycles at ss. At tt c8w adds errors in cycles of words 27
and 29. For word 25 the second to fourth cells do not swallow, and the first cell's swallow lies one
fo1 period before FB (private whole-divider run at a constant word). The registered decision comes one
fo1 period after the modin that it samples, so in that word it can fall after FB and count in the next
cycle, depending on the word before, at every corner rather than only at ss.

### 3.4 Result

No variant meets the targets, so nothing was frozen and the schematics are unchanged. A registered
modin in the input clock's phase removes the corner spread from the swallow itself, but it limits the
first two cells to between 4.1 and 4.4 GHz at ss, and it moves the first cell's swallow one fo1 period
later, past FB for word 25. Reaching 4.7 GHz needs D at ss near 570 ps with a setup and hold of no more
than about 60 ps each, which the converter cannot give by current alone. A registered decision also
needs the second cell to announce the end of the cycle one fo1 period early, so that the swallow keeps
its place before FB. The stretched enable with a once-per-cycle clear tolerates the band at ss below
4.4 GHz, but it needs a swallow pulse (q2) that settles inside one input period at ss and a P latch
that keeps the word of its own cycle.

The table gives the CML cell's supply power in the two-cell probe run at 4.1 GHz and modulus 5
(annotated). Building the second flop like the first costs about 0.9 mW at tt and takes the cell over 3
mW at tt and ff.

| cell | ss (mW) | tt (mW) | ff (mW) |
|---|---|---|---|
| present cell | not run | 2.50 | 3.19 |
| c4 (second flop at 200 µA) | not run | 2.80 | not run |
| c8 (second flop at 500 µA) | 2.62 | 3.37 | 4.27 |
