# Model against transistors on a phase step

Bench `loop` closes its settle run with a 1 ns advance of REF at a REF-low instant just after the
judged 2 µs window, and runs on for 0.45 µs. The oscillator's phase after the step, less the straight
line fitted to it over the judged window, is the measured response, and model_error_pct is its largest
gap from the linear loop's unit phase-step response over the 0.45 µs, in percent of the step (datasheet,
section 7). The limit is 20 %. The linear loop takes the pump's DC current at trim 16 and the lf
block's AC fit with the varactor port as its R and C on Vtune, both measured by the same bench at the
corner before the settle run, with Kv at the lock point. The settle run's oscillator reads its control
from the same R and C hung on Vtune. The comparison costs the settle run 0.45 µs more and no run of its
own, so it runs in CI at every corner.

The table gives the settle runs of the check run of `.ci/run` on a clean clone of commit 554b72c
(schematic core, `signoff run` at every corner on 8 shared cores), whose figures are those of the check
run of commit 9c0e73c, read over 1.0 µs then.

| corner | model_error_pct | freq_err_ppm | settling after the pump start | settle run wall time |
|---|---|---|---|---|
| tt | 4.11 % | -6.30 ppm | 2.33 µs | 1162 s |
| ss | 8.31 % | +3.45 ppm | 3.09 µs | 1243 s |
| ff | 7.31 % | +1.11 ppm | 2.19 µs | 1184 s |

The response was 1.0 µs long until commit 554b72c. On the settle records of the check run of commit
7cf00cb the largest gap fell 0.30, 0.33 and 0.25 µs after the step at tt, ss and ff and stayed under
1.6, 5.6 and 3.0 % after 0.5 µs, so the figure over 0.6 µs is the one over 1.0 µs at every corner.
On the 0.6 µs records of the check run of commit c5bc6a1 (schematic core) it peaked 0.27, 0.31 and 0.24 µs after the
step (9.47, 12.41 and 9.86 %) and stayed under 4.7, 9.8 and 4.1 % after 0.45 µs, so the response
is now 0.45 µs long.
It was 1.5 µs long before the corners repairs. On the settle-run record at ss of the check
run of commit 5b4a700 the figure was 9.51 % over both 1.0 and 1.5 µs, with the largest gap near
0.4 µs. That check run, with the buffered port pole and the earlier filter, gave 4.48 % at tt, 9.49 %
at ss and 7.99 % at ff.

## Whole transistor loop

The phase step is also run on the whole loop on transistors at tt, with the oscillator, regulator,
divider and output buffer as schematics and the logic through d_cosim, by `make loop-whole-step`. Two
runs on one core each start from the start run's divider edges with Vtune at vmid, where the logic's
force holds it until the pump starts. They are identical except for the 1.0 ns REF advance, which falls
at a REF-low time four reference cycles after the pump start. The oscillator phase is counted from the
rising zero crossings of v(outp)-v(outn). Each run rewrites its record every 10 ns of simulated time, so
a run that is stopped leaves the span that it reached, and `LOOP_WHOLE_REPORT=1` reports from those
records without simulating. The figures are model_error_pct against the linear loop at tt (pump and
filter from loop_model in the same run folder) and the gap to the behavioural step response of bench
`loop` at tt over the same span. No figure is given for less than 0.2 µs of response. The behavioural response is read from
the closing step of the loop bench's settle run at tt (`settle_step.json` in its behavioural folder).
The run below predates that and took it from the two step runs that the bench used then.

The whole loop runs at 2.3 to 5 hours per simulated microsecond on one core, depending on the load of
the machine, so the 1.5 µs response takes four to eight hours. The run below did not run to the end.
It was started with the following command on commit bdc1785, with the bench files not yet committed,
and stopped by a signal after the wall time given.

```
make loop-whole-step LOOP_WHOLE_DIR=/work/runs/whole/tt \
    LOOP_WHOLE_TUNE=/work/runs/ci/build/signoff/hutch-tone/spec/loop/tt LOOP_WHOLE_FLAGS=--reuse-model
make loop-whole-step LOOP_WHOLE_DIR=/work/runs/whole/tt LOOP_WHOLE_REPORT=1 \
    LOOP_WHOLE_BEHAVIOURAL=/work/runs/lead/loop_tt/spec/loop/tt/behavioural
```

Its results are listed below (schematic, tt, eight simulations sharing the machine's eight cores).

| item | plain run | step run |
|---|---|---|
| wall time | 5428 s | 5428 s |
| simulated time reached | 0.320 µs | 0.320 µs |
| response reached after the step | 0.255 µs | 0.255 µs |

Over the 0.254 µs of response that both runs reached, model_error_pct is 46.8 % against the linear
loop (Icp 170.6 µA at trim 16, Kv 244.7 MHz/V, port pole 24.85 MHz) and the gap to the behavioural step
response is 43.7 %. The behavioural step runs are those of a schematic run of bench `loop` at tt made
at 03:01 UTC on the same day, because the check run's copies had been cleared. Both figures cover only
the first sixth of the response and come from a loop that is still pulling in from vmid, so they are
not the model_error_pct of the datasheet.

The records also hold UP, DN and the pump output (cpout) of the transistor core. In every reference
cycle after the step the pump output of the step run falls further than that of the run without it,
although the step run's pump pulses are net UP and those of the other run net DN. The table gives the
change of cpout across each pulse, averaged over 0.5 ns on either side.

| REF edge | net UP, no step | cpout, no step | net UP, step | cpout, step |
|---|---|---|---|---|
| 66.5 ns | -374 ps | -1.79 mV | +642 ps | -2.99 mV |
| 73.2 ns | -321 ps | -1.56 mV | +699 ps | -2.44 mV |
| 79.9 ns | -560 ps | -1.35 mV | +459 ps | -1.81 mV |
| 86.5 ns | -515 ps | -1.22 mV | +506 ps | -1.67 mV |

In the behavioural step runs at tt the same transistor core raises Vtune by 2.2 mV 4 ns after the
advanced UP pulse begins and by 6.3 mV after 10 ns. The cycles run at ff (commit bdc1785) shows the same
in the whole loop. There Vtune falls about 0.75 mV a reference cycle after the pump starts although
each cycle's pulses are net UP by about 0.87 ns. That is the fall that the bleed alone would give, as
if the UP pulses delivered no charge. The UP branch does source its current with the transistor
oscillator running: in a run of the pump into the filter with ideal UP pulses of 1 ns at tt, with the
bias block loaded by the oscillator, its regulator, the first divider cell and the output buffer (the pump
enabled from the start and the oscillator started by a current kick), the filter's main capacitor rose 6.07 mV over 15 pulses against
6.23 mV with diode loads. The cause lies in the pump's start. While the pump is disabled it shorts its reference icp_u to
ground, and once cp_en rises the large mirror gates charge from the bias block's current. In a
whole-loop run at ff with the pump's nodes saved (schematic, commit bdc1785, 70 ns) icp_u was 0.003 V
before cp_en and only 0.232 V 37 ns after it, against 0.385 V at DC, and the gate of the UP source
stayed near the supply, so that source gave almost no current. The phase step above falls four
reference cycles after the pump start, inside this start, so its figures describe a pump that is still
coming up. The fix, either the pump's reference following the macro's enable with cp_en gating only
the switches, or a step placed after the pump has settled, is open. In a copy of pll_core with the pump's enable on the macro's enable (outside CI, ff, 70 ns), icp_u stood at 0.37 V when cp_en rose, the UP source's gate at 0.83 V, and Vtune rose 25 mV over the next 31 ns with net UP pulses.
