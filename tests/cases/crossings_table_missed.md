| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| spur from 10 mV at 10 MHz on the supply (transistors) | at most -40 | -37.761 | dBc | ff_hot_low | -37.761 | -37.761 | missed on the schematic |
| oscillator pushing at 10 MHz | at least -10, at most 10 | 25.503 | MHz/V | ff_hot_low | 25.503 | 25.503 | missed on the schematic (stretch) |
