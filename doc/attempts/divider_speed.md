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
