# divider_speed attempts

The row asks that the first two divider cells (div23_cml driving the first div23_tspc) divide every
modulus 4 to 7 correctly up to 4.7 GHz at ss on their extracted layout. Each attempt below names the
cells, the runs that judged it and what they showed.

## 1. Attempt 1: faster cells with P latches, first drawing

The CML cell got a 500 µA first flip-flop with 5 µm devices and about 1.2 kΩ loads, a 400 µA
CML-to-CMOS converter with an 8 µm driver, and a P latch transparent while modin is low. The TSPC
cell got keepers on its dynamic nodes, a separate inverter for its second flip-flop, wider
evaluation and modout stages, and a P latch that holds while its own modout is high. Both cells
were drawn in Magic (layout/div23_cml.tcl, layout/div23_tspc.tcl) and extracted with capacitance
only.

| run | source | result |
|---|---|---|
| bench `div` at ss, bisection of the first two cells | schematic with wire loads | 6.0 GHz |
| bench `div` at ss, bisection of the first two cells | extracted | 4.869 GHz |
| first cell alone with two TSPC loads, single frequencies at ss | extracted | fails at 3.6 and 3.8 GHz and above 5.0 GHz, passes 3.4 and 4.0 to 5.0 GHz |
| same at tt | extracted | fails at 4.8 and 5.0 GHz, passes up to 4.7 and 5.5 to 7.0 GHz |
| bench `div` at ss, whole divider under mash21 at 4.1 GHz | extracted | 7 of the first 24 cycles miscounted |

The bisection's 4.869 GHz lies above failing windows, so the attempt does not meet the row. Every
miscount of the whole divider is the first cell's swallow slipping into the next cycle (a word of
25 counts 24 and the next cycle one more). The modin path from the input through fo1, the second
cell's q2 and its modout gates to the first cell's swallow switch is about two input periods long,
and the extracted delays place modin on the first cell's decision in these bands.

## 2. Attempt 2: modin registered in the first cell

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

## 3. Attempt 3: registered modin with a faster second flip-flop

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

## 4. Note on the cell's own row

The drawn div23_cml's own row (cml_counts, 4.7 GHz at ss from a 0.43 V tank sine) missed in the CI run
of commit 9000cc9 and was met in that of commit 7db8931, where the count runs had only gained a 1 GOhm
shunt from every node to ground. A result that turns on so small a change shows that the cell alone
sits on its limit at ss. It is not an attempt on divider_speed, whose scan of the two cells together
still miscounts from 3.5 GHz at ss.
