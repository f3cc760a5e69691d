#!/usr/bin/env python3
# ------------------------------------------------------------------
# vreg.py  Oscillator supply regulator testbench
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402

REPO = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
# The load is the oscillator's own supply current, taken from the osc
# bench's deck at this corner at both ends of the band range.
LOAD_POINTS    = ((0, 0.6), (7, 0.6))
LOAD_CAP_F     = 1e-12
RIPPLE_HZ      = 10e6
AC_START_HZ    = 1e3
AC_STOP_HZ     = 1e10
AC_POINTS      = 40
DROPOUT_SPAN_V = 0.3
DROPOUT_STEP_V = 0.002
DROPOUT_SLOPE  = 0.5

# Loop break
# The loop is broken in the wire from the error amplifier's output into
# the pass device's gate, where every path from the output back to the
# gate passes: the divider, and the vco's coupling of vosc into vvar, the
# amplifier's reference. A break at the divider leaves that second loop
# closed, and there the phase climbed by 360 deg below the crossover.
# The load is the vco with its coil, lf, divider cell and buffer as in the
# loop, at its DC operating point (biased, not oscillating) with Vtune in
# mid-window. AC at that point holds because the regulator sees only the
# tank's common mode: the pair and tank are symmetric, so their negative
# resistance, which is differential, is not excited, and the tail mirror
# sets the supply current (4.56 mA at DC against 4.70 mA running at ff,
# -40 C). Bands 0, 4 and 7 bound the lock band at every corner, and the
# lowest margin is taken.
LOOP_DEVICE   = "XMP"
LOOP_NODE     = "gate"
LOOP_BANDS    = (0, 4, 7)
LOOP_VTUNE    = 0.6
LOOP_START_HZ = 1e3
LOOP_STOP_HZ  = 1e10
LOOP_POINTS   = 40

# The vco couples vosc into vvar, the amplifier's reference, through the
# bank's off capacitors and its gate coupling capacitors; the largest
# ratio over this band is printed.
COUPLING_BAND_HZ = (10e3, 1e6)

# Load step
# A load step with the oscillator running, on the band of least margin.
# The output is averaged over each oscillator period before the ringing
# is read, which removes the tank's own ripple. The step waits 8 ns for
# the output to recover from start-up, with a 3 ns time constant at ss.
STEP_A         = 0.2e-3
STEP_AT_S      = 8e-9
STEP_EDGE_S    = 20e-12
STEP_STOP_S    = 24e-9
STEP_BAND_MV   = 1.0
STEP_TAIL_S    = 2e-9
STEP_MIN_MV    = 0.5
STEP_FLOOR     = 0.01


class RegulatorFailure(osc.BenchFailure):
    pass


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------

def _checked(name, *arrays, size=3):
    out = [np.asarray(array) for array in arrays]
    shape = out[0].shape
    for array in out:
        if array.ndim != 1 or array.shape != shape or array.size < size:
            raise RegulatorFailure(f"{name}: arrays of unequal length or fewer than {size} points")
        if not np.all(np.isfinite(array)):
            raise RegulatorFailure(f"{name}: non-finite value")
    return out


def rejection_db(freq_hz, supply, output, at_hz=RIPPLE_HZ):
    """Supply ripple over output ripple in dB at at_hz, interpolated on a log axis."""
    freq, supply, output = _checked("rejection", freq_hz, supply, output)
    if np.any(np.diff(freq) <= 0) or not freq[0] <= at_hz <= freq[-1]:
        raise RegulatorFailure(f"rejection: sweep does not rise through {at_hz:.3g} Hz")
    if np.any(np.abs(supply) == 0) or np.any(np.abs(output) == 0):
        raise RegulatorFailure("rejection: zero magnitude in the sweep")
    ratio_db = 20 * np.log10(np.abs(supply) / np.abs(output))
    return float(np.interp(np.log10(at_hz), np.log10(freq), ratio_db))


def phase_margin(freq_hz, loop_gain):
    """(unity-gain frequency in Hz, phase margin in degrees) of a complex loop gain.

    The loop gain must start above one with a phase near zero (negative
    feedback); the phase is unwrapped from there to the first unity crossing.
    """
    freq, loop_gain = _checked("loop gain", freq_hz, loop_gain, size=5)
    if np.any(np.diff(freq.real) <= 0):
        raise RegulatorFailure("loop gain: frequencies do not rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise RegulatorFailure(f"loop gain {magnitude[0]:.3g} at {freq[0].real:.3g} Hz, no loop to break")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 45:
        raise RegulatorFailure(f"loop gain phase {phase[0]:.0f} deg at the lowest frequency, "
                               "the feedback is not negative")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise RegulatorFailure("loop gain stays above one over the sweep")
    k = below[0]
    x = np.log10(freq.real[k - 1:k + 1])
    y = np.log10(magnitude[k - 1:k + 1])
    crossing = x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
    unity_phase = np.interp(crossing, x, phase[k - 1:k + 1])
    return float(10 ** crossing), float(180 + unity_phase)


def two_injection_loop_gain(driver_v, receiver_v, wire_a):
    """Loop gain from a voltage and a current injection at one break (Middlebrook, Tian).

    driver_v and receiver_v are the voltages on the two sides of the series
    source (AC 1) in the first run, the driver being the side the loop
    returns to; wire_a is the current from the driver side to the receiver
    side in the second run, with the series source at zero and a unit
    current injected at the driver side. With Tv = -driver / receiver and
    Ti = -(driver's current) / (receiver's current), the loop gain is
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    driver, receiver, wire = _checked("two injections", driver_v, receiver_v, wire_a, size=5)
    if np.any(receiver == 0) or np.any(wire == 0):
        raise RegulatorFailure("two injections: zero receiver voltage or wire current")
    voltage_ratio = -driver / receiver
    current_ratio = 1 / wire - 1
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise RegulatorFailure("two injections: the loop gain is unbounded")
    return (voltage_ratio * current_ratio - 1) / denominator


def coupling_ratio(freq_hz, output, reference, band_hz=COUPLING_BAND_HZ):
    """Largest |reference / output| over band_hz."""
    freq, output, reference = _checked("coupling", freq_hz, output, reference)
    inside = (freq >= band_hz[0]) & (freq <= band_hz[1])
    if np.count_nonzero(inside) < 3:
        raise RegulatorFailure(f"coupling: fewer than three points in {band_hz} Hz")
    if np.any(output[inside] == 0):
        raise RegulatorFailure("coupling: zero output in the band")
    return float(np.max(np.abs(reference[inside] / output[inside])))


def period_average(time_s, signal, edges_s):
    """(mid-times, averages) of signal over each interval between successive edges."""
    time, signal = _checked("period average", time_s, signal)
    edges = np.asarray(edges_s, dtype=float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise RegulatorFailure("period average: fewer than three rising edges")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))))
    integral = np.interp(edges, time, cumulative)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(integral) / np.diff(edges)


def turning_points(signal, hysteresis):
    """(indices of the extrema confirmed by a retreat of more than hysteresis, last candidate)."""
    turns, direction, candidate = [], 0, 0
    for index in range(1, len(signal)):
        change = signal[index] - signal[candidate]
        if direction == 0:
            if abs(change) > hysteresis:
                direction, candidate = np.sign(change), index
        elif direction * change > 0:
            candidate = index
        elif abs(change) > hysteresis:
            turns.append(candidate)
            direction, candidate = -direction, index
    return turns, candidate


def ringing(time_s, signal, step_s, band_v=STEP_BAND_MV * 1e-3, tail_s=STEP_TAIL_S):
    """(ratio of successive half-cycle swings, settling time in s) of a step response.

    The swings run between successive extrema after step_s, so no final
    value is needed: for a damped sine the second is the first times
    exp(-decay * half period), and above one for a growing response.
    Extrema within STEP_FLOOR of the response's span are noise, and a
    response with no second swing above it reads zero. The settling time
    runs from step_s to the last sample farther than band_v from the mean
    of the last tail_s.
    """
    time, signal = _checked("step response", time_s, signal, size=10)
    if np.any(np.diff(time) <= 0):
        raise RegulatorFailure("step response: times do not rise")
    after = time >= step_s
    if time[-1] - step_s <= 2 * tail_s or np.count_nonzero(after) < 10:
        raise RegulatorFailure(f"step response ends {(time[-1] - step_s) * 1e9:.2f} ns after the step")
    time, signal = time[after], signal[after]
    span = float(np.ptp(signal))
    if span < STEP_MIN_MV * 1e-3:
        raise RegulatorFailure(f"step response spans {span * 1e3:.3f} mV, the step does not reach the output")

    turns, candidate = turning_points(signal, STEP_FLOOR * span)
    ratio = 0.0
    if len(turns) >= 2:
        last = turns[2] if len(turns) > 2 else candidate
        first, second = np.abs(np.diff(signal[[turns[0], turns[1], last]]))
        ratio = float(second / first)

    final = np.mean(signal[time >= time[-1] - tail_s])
    outside = np.nonzero(np.abs(signal - final) > band_v)[0]
    settle = float(time[outside[-1]] - step_s) if outside.size else 0.0
    if settle >= time[-1] - tail_s - step_s:
        raise RegulatorFailure(f"step response not within {band_v * 1e3:.1f} mV before the last "
                               f"{tail_s * 1e9:.1f} ns")
    return ratio, settle


def dropout_margin(supply_v, output_v, corner_v, slope=DROPOUT_SLOPE):
    """Supply fall in V from corner_v to the edge where the output starts to follow the supply.

    The edge is the highest supply at or below corner_v where the line
    regulation dVout/dVin exceeds slope. Zero means dropout at the corner.
    """
    supply, output = _checked("dropout sweep", supply_v, output_v)
    order = np.argsort(supply)
    supply, output = supply[order], output[order]
    if np.any(np.diff(supply) <= 0):
        raise RegulatorFailure("dropout sweep: repeated supply value")
    if not supply[0] < corner_v <= supply[-1] + 1e-9:
        raise RegulatorFailure(f"dropout sweep does not reach below and up to {corner_v} V")
    line = np.gradient(output, supply)
    inside = supply <= corner_v + 1e-9
    lost = np.nonzero((line > slope) & inside)[0]
    if lost.size == 0:
        raise RegulatorFailure(f"output regulates down to {supply[0]:.3f} V, sweep too short")
    k = lost[-1]
    if k + 1 >= supply.size or not inside[k + 1]:
        return 0.0
    edge = supply[k] + (slope - line[k]) * (supply[k + 1] - supply[k]) / (line[k + 1] - line[k])
    return float(max(corner_v - edge, 0.0))


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def open_loop_subcircuit(netlist_text):
    """The vreg subcircuit as vreg_open, with LOOP_DEVICE's terminal on LOOP_NODE taken out.

    Both sides of the break are ports: LOOP_NODE (the driver) and
    LOOP_NODE + "_in" (LOOP_DEVICE's own terminal).
    """
    match = re.search(r"^\.subckt\s+vreg\s+(.*?)$(.*?)^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise RegulatorFailure("no vreg subcircuit in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines = body.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == [LOOP_DEVICE]]
    if len(hits) != 1:
        raise RegulatorFailure(f"{len(hits)} lines for {LOOP_DEVICE} in vreg")
    tokens = lines[hits[0]].split()
    terminals = tokens[1:5]
    if terminals.count(LOOP_NODE) != 1:
        raise RegulatorFailure(f"{LOOP_DEVICE} has not exactly one terminal on {LOOP_NODE}")
    tokens[1 + terminals.index(LOOP_NODE)] = f"{LOOP_NODE}_in"
    lines[hits[0]] = " ".join(tokens)
    if not any(LOOP_NODE in line.split()[1:5] for line in lines if line.split()[:1] != [LOOP_DEVICE]):
        raise RegulatorFailure(f"nothing but {LOOP_DEVICE} on {LOOP_NODE}")
    return "\n".join([f".subckt vreg_open {' '.join(ports)} {LOOP_NODE} {LOOP_NODE}_in"]
                     + lines + [".ends"])


def bias_and_supply(header, netlist, ripple=True):
    return f"""{osc.includes(header, netlist)}

* supply, bias and its filtered vvar as reference
Vsup vsup 0 dc {{vdd}} {"ac 1" if ripple else ""}
Xbias vsup 0 vsup 0 icp ivco idiv iobuf vmid vvar bias
XMcp icp icp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMiv ivco ivco 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=4
XMid idiv idiv 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=2
XMio iobuf iobuf 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=2
"""


def regulator_deck(header, netlist, load_a, data_prefix):
    return f"""* vreg supply rejection and dropout
{bias_and_supply(header, netlist)}
* regulator from its own branch of the supply, so a sweep moves it alone
Vreg regin vsup dc 0
Xreg regin 0 vsup vvar out vreg
Iload out 0 {load_a}
Cload out 0 {LOAD_CAP_F}

.control
op
let vout_op = v(out)
let ireg_op = i(Vreg)
print vout_op ireg_op
dc Vreg {-DROPOUT_SPAN_V} 0 {DROPOUT_STEP_V}
let vin = v(regin)
set wr_singlescale
set wr_vecnames
wrdata {data_prefix}_dc.dat vin v(out)
ac dec {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ}
wrdata {data_prefix}_ac.dat v(vsup) v(out)
quit
.endc
.end
"""


def loaded_circuit(band, vtune, header, netlist, load):
    """Osc bench's circuit (vco, coil, lf, divider cell, buffer) around the regulator in load."""
    circuit = osc.oscillator_circuit(band, vtune, header, netlist, {"offset": 0.0, "ripple": ""})
    regulator = "Xvreg vsup 0 en vvar vosc vreg"
    if circuit.count(regulator) != 1:
        raise RegulatorFailure(f"osc bench circuit lacks '{regulator}'")
    return circuit.replace(regulator, load)


def loop_deck(band, header, netlist, data_prefix):
    load = f"""{open_loop_subcircuit(Path(netlist).read_text())}
Xvreg vsup 0 en vvar vosc driver receiver vreg_open
Vinj receiver driver dc 0 ac 1
Iinj 0 driver dc 0 ac 0"""
    return f"""* vreg loop gain by two injections, band {band}
{loaded_circuit(band, LOOP_VTUNE, header, netlist, load)}
.control
set wr_singlescale
set wr_vecnames
ac dec {LOOP_POINTS} {LOOP_START_HZ} {LOOP_STOP_HZ}
wrdata {data_prefix}_voltage.dat v(driver) v(receiver) v(vosc) v(vvar)
alter @Vinj[acmag] = 0
alter @Iinj[acmag] = 1
ac dec {LOOP_POINTS} {LOOP_START_HZ} {LOOP_STOP_HZ}
let wire = -i(Vinj)
wrdata {data_prefix}_current.dat wire
quit
.endc
.end
"""


def step_deck(band, header, netlist, data_file):
    load = f"""Xvreg vsup 0 en vvar vosc vreg
Istep vosc 0 pulse(0 {STEP_A} {STEP_AT_S} {STEP_EDGE_S} {STEP_EDGE_S} 1 2)"""
    return f"""* vreg load step, band {band}
{loaded_circuit(band, LOOP_VTUNE, header, netlist, load)}
* start-up kick
Ikick 0 tankp pulse(0 {osc.KICK_A} 0 20p 20p 200p 1)

.tran {osc.STEP_S} {STEP_STOP_S} 0 {osc.STEP_S}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(tankp) v(tankn) v(vosc)
quit
.endc
.end
"""


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def oscillator_current(header, netlist, workdir):
    """Largest supply current in A of the oscillator over LOAD_POINTS, with the osc bench's deck."""
    header, netlist, workdir = osc.environment(header, netlist, workdir)
    vdd = osc.supply_voltage(header)
    currents = [osc.run_point(band, vtune, header, netlist, workdir)["power_w"] / vdd
                for band, vtune in LOAD_POINTS]
    if min(currents) <= 0:
        raise RegulatorFailure(f"oscillator current {min(currents):.3g} A")
    return max(currents)


def printed(log_file, name):
    match = re.search(rf"^{name} = (\S+)", Path(log_file).read_text(), re.MULTILINE)
    if not match:
        raise RegulatorFailure(f"{log_file}: no '{name}' line")
    try:
        return float(match.group(1))
    except ValueError:
        raise RegulatorFailure(f"{log_file}: '{name}' is not a number") from None


def read(data_file, names):
    try:
        return measure.read_wrdata(data_file, names)
    except ValueError as exc:
        raise RegulatorFailure(str(exc)) from None


def injection_loop(voltage_file, current_file):
    """(frequencies, loop gain, largest vvar/vosc ratio) from the two AC files of loop_deck."""
    freq, voltage = read(voltage_file, ["v(driver)", "v(receiver)", "v(vosc)", "v(vvar)"])
    current_freq, current = read(current_file, ["wire"])
    if current_freq.shape != freq.shape or not np.allclose(current_freq, freq):
        raise RegulatorFailure(f"{voltage_file} and {current_file} hold different sweeps")
    loop = two_injection_loop_gain(voltage["v(driver)"], voltage["v(receiver)"], current["wire"])
    return freq, loop, coupling_ratio(freq, voltage["v(vosc)"], voltage["v(vvar)"])


def least_margin(margins):
    """Key of the lowest phase margin in {key: (unity Hz, margin deg)}."""
    if not margins:
        raise RegulatorFailure("no loop gain measured")
    return min(margins, key=lambda key: margins[key][1])


def regulator_figures(header, netlist, workdir):
    workdir = Path(workdir)
    if "vreg" not in osc.subcircuits(netlist):
        raise RegulatorFailure(f"netlist {netlist} lacks vreg")
    vdd = osc.supply_voltage(header)
    load = oscillator_current(header, netlist, workdir / "load")

    log = osc.simulate(regulator_deck(header, netlist, load, "vreg"), workdir, "vreg")
    vout = printed(log, "vout_op")
    quiescent = -printed(log, "ireg_op") - load
    _, sweep = read(workdir / "vreg_dc.dat", ["vin", "v(out)"])
    freq, ac = read(workdir / "vreg_ac.dat", ["v(vsup)", "v(out)"])
    dropout = dropout_margin(sweep["vin"], sweep["v(out)"], vdd)
    rejection = rejection_db(freq, ac["v(vsup)"], ac["v(out)"])

    # loop gain at each band
    margins, coupling = {}, {}
    for band in LOOP_BANDS:
        prefix = f"vreg_loop_b{band}"
        osc.simulate(loop_deck(band, header, netlist, prefix), workdir, prefix)
        freq, loop, coupling[band] = injection_loop(workdir / f"{prefix}_voltage.dat",
                                                    workdir / f"{prefix}_current.dat")
        margins[band] = phase_margin(freq, loop)
    worst_band = least_margin(margins)
    unity, margin = margins[worst_band]

    # load step on the band of least margin
    step_file = workdir / "vreg_step.dat"
    osc.simulate(step_deck(worst_band, header, netlist, step_file.name), workdir, "vreg_step")
    time, vectors = read(step_file, ["v(tankp)", "v(tankn)", "v(vosc)"])
    edges = measure.crossing_times(time, vectors["v(tankp)"] - vectors["v(tankn)"], 0.0, "rise")
    if np.count_nonzero(edges > STEP_AT_S) < 20:
        raise RegulatorFailure(f"{step_file}: the oscillator is not running through the step")
    mid, average = period_average(time, vectors["v(vosc)"], edges)
    ring_ratio, settle = ringing(mid, average, STEP_AT_S)

    if quiescent <= 0:
        raise RegulatorFailure(f"quiescent current {quiescent * 1e6:.1f} uA")
    return {
        "vout_v": vout,
        "headroom_mv": (vdd - vout) * 1e3,
        "dropout_margin_mv": dropout * 1e3,
        "rejection_db": rejection,
        "phase_margin_deg": margin,
        "unity_gain_mhz": unity / 1e6,
        "margin_band": worst_band,
        "vref_coupling_pct": 100 * max(coupling.values()),
        "step_ring_ratio": ring_ratio,
        "step_settle_ns": settle * 1e9,
        "load_ma": load * 1e3,
        "quiescent_ua": quiescent * 1e6,
        "power_mw": (quiescent + load) * vdd * 1e3,
    }


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def standalone(corner, out):
    import loop
    workdir = Path(out or REPO / "build" / "vreg" / corner)
    try:
        header, netlist = loop.standalone_environment(corner, workdir)
    except loop.BenchFailure as exc:
        raise RegulatorFailure(str(exc)) from None
    if "vreg" not in osc.subcircuits(netlist):
        cell = REPO / "blocks" / "vreg.spice"
        if not cell.exists():
            raise RegulatorFailure(f"{cell} missing: run make netlists")
        netlist.write_text(netlist.read_text() + "\n" + cell.read_text())
    return osc.environment(header, netlist, workdir)


def main():
    parser = argparse.ArgumentParser(description="oscillator supply regulator testbench")
    parser.add_argument("--corner", help="run outside the sign-off tool at this corner")
    parser.add_argument("--out", help="run folder outside the sign-off tool")
    arguments = parser.parse_args()
    try:
        if arguments.corner:
            header, netlist, workdir = standalone(arguments.corner, arguments.out)
        else:
            header, netlist, workdir = osc.environment()
        figures = regulator_figures(header, netlist, workdir)
    except osc.BenchFailure as exc:
        print(f"vreg bench failed: {exc}", file=sys.stderr)
        return 1
    print("* regulator on the schematic; rejection and dropout with the oscillator's current as load,")
    print("* phase margin and load step with the vco and coil as load")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
