# Model against transistors on a phase step

The step runs of bench `loop` compare the loop's response to a 1 ns advance of REF with the linear loop
at each corner. They take about 25 minutes a corner on two processes, so CI leaves them out and
`make loop-step` runs them. The measure is defined in the datasheet, section 7 (largest gap between the
measured and the modelled unit phase-step response over 1.5 µs, in percent of the step). The limit is
20 %.

The runs below are schematic runs of the whole loop bench (settle, step and cycles runs) through
`signoff sim signoff/hutch-tone.toml loop --corner C` on commit e454e27, before the step runs left CI.
The step runs are the same in the current bench.

| corner | model_error_pct | Icp at trim 16 | Kv at the lock point | port pole | step run wall time |
|---|---|---|---|---|---|
| tt | 4.80 % | 170.6 µA | 244.7 MHz/V | 24.85 MHz | 1370 s |
| ss | 9.33 % | 144.1 µA | 217.6 MHz/V | 20.48 MHz | 1607 s |
| ff | 7.65 % | 203.8 µA | 225.0 MHz/V | 29.36 MHz | 1771 s |
