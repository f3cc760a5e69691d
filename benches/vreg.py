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

# The loop is opened at the amplifier's feedback input, a MOS gate, so a
# series voltage injection there gives the loop gain without loading.
LOOP_INPUT_DEVICE = "XMA1"
LOOP_INPUT_NODE   = "fb"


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
    """The vreg subcircuit as vreg_open, with the feedback input taken out as port fbi."""
    match = re.search(r"^\.subckt\s+vreg\s+(.*?)$(.*?)^\.ends", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise RegulatorFailure("no vreg subcircuit in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    lines = body.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == [LOOP_INPUT_DEVICE]]
    if len(hits) != 1:
        raise RegulatorFailure(f"{len(hits)} lines for {LOOP_INPUT_DEVICE} in vreg")
    tokens = lines[hits[0]].split()
    if len(tokens) < 5 or tokens[2] != LOOP_INPUT_NODE:
        raise RegulatorFailure(f"{LOOP_INPUT_DEVICE} gate is not on {LOOP_INPUT_NODE}")
    tokens[2] = "fbi"
    lines[hits[0]] = " ".join(tokens)
    return "\n".join([f".subckt vreg_open {' '.join(ports)} {LOOP_INPUT_NODE} fbi"] + lines + [".ends"])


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


def loop_deck(header, netlist, load_a, data_prefix):
    return f"""* vreg loop gain
{bias_and_supply(header, netlist, ripple=False)}
{open_loop_subcircuit(Path(netlist).read_text())}

Xreg vsup 0 vsup vvar out fbt fbi vreg_open
Vinj fbi fbt dc 0 ac 1
Iload out 0 {load_a}
Cload out 0 {LOAD_CAP_F}

.control
ac dec {AC_POINTS} {AC_START_HZ} {AC_STOP_HZ}
let loop = -v(fbt)/v(fbi)
set wr_singlescale
set wr_vecnames
wrdata {data_prefix}_loop.dat loop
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

    osc.simulate(loop_deck(header, netlist, load, "vreg"), workdir, "vreg_loop")
    freq, loop = read(workdir / "vreg_loop.dat", ["loop"])
    unity, margin = phase_margin(freq, loop["loop"])

    if quiescent <= 0:
        raise RegulatorFailure(f"quiescent current {quiescent * 1e6:.1f} uA")
    return {
        "vout_v": vout,
        "headroom_mv": (vdd - vout) * 1e3,
        "dropout_margin_mv": dropout * 1e3,
        "rejection_db": rejection,
        "phase_margin_deg": margin,
        "unity_gain_mhz": unity / 1e6,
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
    print("* regulator on the schematic, loaded by the oscillator's current from the osc deck")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
