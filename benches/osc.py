#!/usr/bin/env python3
# ------------------------------------------------------------------
# osc.py  Oscillator band, tuning, port and oxide testbench
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

REPO           = Path(__file__).resolve().parent.parent
COIL_SOURCE    = REPO / "blocks" / "coil_pi.spice"
PDK            = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STANDARD_CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BANDS          = tuple(range(8))
VTUNE_LOW      = 0.3
VTUNE_HIGH     = 0.9
PLOT_VTUNES    = tuple(np.round(np.arange(0.2, 1.0001, 0.1), 3))
REQUIRED_CELLS = ("vco", "div23_cml", "obuf", "bias", "lf", "vreg")
OSDI_MODELS    = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ------------------------------------------------------------------
# Transient settings
# ------------------------------------------------------------------
# Edges are taken from 6 ns. The varactor nodes and the filter then
# still settle with a time constant near 10 ns, so a reading lies about
# 2 to 4 MHz (500 to 1000 ppm) above the settled frequency.
STEP_S      = 4.5e-12
STOP_S      = 10e-9
SETTLE_S    = 6e-9
KICK_A      = 200e-6
MIN_SWING_V = 0.1

# ------------------------------------------------------------------
# Control port
# ------------------------------------------------------------------
# The port is swept from vtune to the channel-to-gate voltage of one
# varactor, about the operating point, with the filter on vtune.
PORT_BANDS    = (0, 4, 7)
PORT_VTUNES   = (VTUNE_LOW, 0.6, VTUNE_HIGH)
PORT_START_HZ = 100e3
PORT_STOP_HZ  = 1e9
PORT_POINTS   = 40
PORT_FLAT_DB  = 0.5

# Thin-oxide terminals as (gate, other) probe pairs: varactors, the
# cross-coupled pair and the bank switches.
OXIDE_PAIRS = (
    ("v(xvco.gatep)", "v(xvco.chann)"),
    ("v(xvco.gaten)", "v(xvco.chanp)"),
    ("v(tankn)",      "v(xvco.tail)"),
    ("v(tankp)",      "v(xvco.tail)"),
    ("v(tankn)",      "v(tankp)"),
    ("v(b0)",         "v(xvco.s0p)"),
    ("v(b0)",         "v(xvco.s0n)"),
    ("v(b1)",         "v(xvco.s1p)"),
    ("v(b1)",         "v(xvco.s1n)"),
    ("v(b2)",         "v(xvco.s2p)"),
    ("v(b2)",         "v(xvco.s2n)"),
)
PROBES = ("v(tankp)", "v(tankn)", "i(Vvco)") + tuple(sorted({name for pair in OXIDE_PAIRS
                                                             for name in pair} - {"v(tankp)", "v(tankn)"}))


class BenchFailure(Exception):
    pass


# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------

def environment(header=None, netlist=None, workdir=None):
    header = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    workdir = Path(workdir or os.environ.get("SIGNOFF_DIR", "") or ".")
    for label, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise BenchFailure(f"{label} file not found: '{path}'")
    workdir.mkdir(parents=True, exist_ok=True)
    spice_init(workdir)
    return header, netlist, workdir


def spice_init(workdir):
    init = Path(workdir) / ".spiceinit"
    if init.exists():
        return
    osdi = PDK / "libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / model}" for model in OSDI_MODELS]
    init.write_text("\n".join(lines) + "\n")


def subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            names.add(match.group(1).lower())
    return names


def supply_voltage(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchFailure(f"no '.param vdd' in {header}")
    return float(match.group(1))


def includes(header, netlist):
    cells = subcircuits(netlist)
    missing = [cell for cell in REQUIRED_CELLS if cell not in cells]
    if missing:
        raise BenchFailure(f"netlist {netlist} lacks {', '.join(missing)}: "
                           "the tank would run without its bias or its loads")
    lines = [f".include {header}", f".include {netlist}"]
    if "coil_pi" not in cells:
        lines.append(f".include {COIL_SOURCE}")
    used = set(re.findall(r"\b(sg13g2_\w+)\s*$", Path(netlist).read_text().lower(), re.MULTILINE))
    if used - cells:
        lines.append(f".include {STANDARD_CELLS}")
    return "\n".join(lines)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def band_bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def oscillator_circuit(band, vtune, header, netlist, supply, port_ac=False):
    """Oscillator loaded as in the loop: filter on vtune, divider cell and buffer on the tank."""
    bit_sources = "\n".join(
        f"Rb{bit} {'vsup' if value else '0'} b{bit} 1k"
        for bit, value in enumerate(band_bits(band)))
    pump = "ac 1" if port_ac else ""
    return f"""{includes(header, netlist)}
.option method=trap

* supplies and controls
.param vsupply={{vdd+{supply['offset']}}}
Vsup vsup 0 dc {{vsupply}} {supply['ripple']}
Xvreg vsup 0 en vvar vosc vreg
Vvco vosc vvco 0
Ren vsup en 1k
{bit_sources}

* loop filter, held at vtune through a pump-like high impedance
Vtn vtunes 0 {vtune}
Rtn vtunes in 1meg
Ipump 0 in dc 0 {pump}
Xlf vsup 0 in vtune 0 vsup vmid lf
Cwt vtune 0 10f

* bias and unused mirror output
Xbias vsup 0 en 0 icp ivco idiv iobuf vmid vvar bias
XMcp icp icp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* oscillator and coil
Xvco vvco 0 tankp tankn vtune b0 b1 b2 ivco vvar en vco
Xcoil tankp tankn vvco 0 coil_pi

* next stages
Xdiv vsup 0 tankp tankn 0 0 idiv fo modout div23_cml
Xobuf vsup 0 tankp tankn 0 en iobuf outp outn obuf
Rop outp vsup 1k
Ron outn vsup 1k
Cop outp 0 150f
Con outn 0 150f
Cwp tankp 0 10f
Cwn tankn 0 10f

"""


def oscillator_deck(band, vtune, header, netlist, data_file, vdd_offset=0.0, stop_s=STOP_S,
                    ripple_v=0.0, ripple_hz=10e6):
    ripple = f"sin({{vsupply}} {ripple_v} {ripple_hz})" if ripple_v else ""
    circuit = oscillator_circuit(band, vtune, header, netlist, {"offset": vdd_offset, "ripple": ripple})
    return f"""* oscillator band {band} vtune {vtune}
{circuit}
* start-up kick
Ikick 0 tankp pulse(0 {KICK_A} 0 20p 20p 200p 1)

.tran {STEP_S} {stop_s} 0 {STEP_S}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} {' '.join(PROBES)}
quit
.endc
.end
"""


def port_deck(band, vtune, header, netlist, data_file):
    circuit = oscillator_circuit(band, vtune, header, netlist, {"offset": 0.0, "ripple": ""},
                                 port_ac=True)
    return f"""* control port band {band} vtune {vtune}
{circuit}
.control
ac dec {PORT_POINTS} {PORT_START_HZ} {PORT_STOP_HZ}
let control = v(xvco.chann) - v(xvco.gatep)
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(vtune) control
quit
.endc
.end
"""


# ------------------------------------------------------------------
# Simulation and measurement
# ------------------------------------------------------------------

def simulate(deck, workdir, name):
    deck_file = Path(workdir) / f"{name}.cir"
    log_file = Path(workdir) / f"{name}.log"
    deck_file.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=workdir,
                            capture_output=True, text=True)
    log_file.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchFailure(f"ngspice failed on {deck_file} (exit {result.returncode}), see {log_file}")
    return log_file


def oxide_voltage(vectors, late):
    """Largest magnitude across any thin-oxide pair in OXIDE_PAIRS over the samples in late."""
    worst = 0.0
    for gate, other in OXIDE_PAIRS:
        if gate not in vectors or other not in vectors:
            raise BenchFailure(f"oxide probe {gate if gate not in vectors else other} missing")
        across = np.abs(np.asarray(vectors[gate])[late] - np.asarray(vectors[other])[late])
        if across.size == 0 or not np.all(np.isfinite(across)):
            raise BenchFailure(f"oxide probe {gate} to {other} holds no finite sample")
        worst = max(worst, float(across.max()))
    return worst


def port_pole_hz(freq_hz, vtune, control):
    """-3 dB frequency of control/vtune, referred to its value at the lowest frequency."""
    freq = np.asarray(freq_hz, dtype=float)
    vtune = np.asarray(vtune, dtype=complex)
    control = np.asarray(control, dtype=complex)
    if freq.size < 5 or vtune.shape != freq.shape or control.shape != freq.shape:
        raise BenchFailure("control port sweep needs five or more matching points")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(control))) or np.any(vtune == 0):
        raise BenchFailure("control port sweep holds a zero or non-finite value")
    transfer = np.abs(control / vtune)
    flat_db = 20 * np.log10(transfer[0])
    if abs(flat_db) > PORT_FLAT_DB:
        raise BenchFailure(f"control port gain {flat_db:+.2f} dB at {freq[0]:.3g} Hz, "
                           "the varactor does not follow vtune at low frequency")
    try:
        return measure.closed_loop_bandwidth(freq, transfer)
    except ValueError as exc:
        raise BenchFailure(f"control port: {exc}") from None


def oscillation(data_file, vdd, settle_s=SETTLE_S):
    try:
        time, vectors = measure.read_wrdata(data_file, list(PROBES))
    except ValueError as exc:
        raise BenchFailure(str(exc)) from None
    late = time >= settle_s
    if np.count_nonzero(late) < 10:
        raise BenchFailure(f"{data_file}: transient ends before {settle_s:.3g} s")
    differential = vectors["v(tankp)"] - vectors["v(tankn)"]
    swing = 0.5 * (differential[late].max() - differential[late].min())
    if swing < MIN_SWING_V:
        raise BenchFailure(f"{data_file}: no oscillation ({swing * 1e3:.1f} mV differential peak)")
    edges = measure.crossing_times(time, differential, 0.0, "rise")
    edges = edges[edges >= settle_s]
    if edges.size < 5:
        raise BenchFailure(f"{data_file}: {edges.size} rising crossings after settling")
    frequency = measure.frequency(edges)
    window = (time >= edges[0]) & (time <= edges[-1])
    current = np.trapezoid(vectors["i(Vvco)"][window], time[window]) / (edges[-1] - edges[0])
    tank_peak = max(vectors["v(tankp)"][late].max(), vectors["v(tankn)"][late].max())
    return {"frequency_hz": frequency, "swing_v": swing, "power_w": current * vdd,
            "tank_peak_v": float(tank_peak), "oxide_v": oxide_voltage(vectors, late)}


def run_point(band, vtune, header, netlist, workdir, settle_s=SETTLE_S, **deck_options):
    name = f"osc_b{band}_v{int(round(vtune * 1000)):04d}"
    if deck_options.get("vdd_offset"):
        name += f"_vdd{deck_options['vdd_offset'] * 1e3:+.0f}m"
    if deck_options.get("ripple_v"):
        name += f"_ripple{deck_options['ripple_v'] * 1e3:.0f}m"
    data_file = Path(workdir) / f"{name}.dat"
    deck = oscillator_deck(band, vtune, header, netlist, data_file.name, **deck_options)
    simulate(deck, workdir, name)
    vdd = supply_voltage(header) + deck_options.get("vdd_offset", 0.0)
    point = oscillation(data_file, vdd, settle_s)
    point["data_file"] = data_file
    return point


def measure_tuning(vtunes, bands=BANDS, header=None, netlist=None, workdir=None):
    """Frequency in Hz for every (band, vtune) at the header's corner, keyed by that pair."""
    header, netlist, workdir = environment(header, netlist, workdir)
    curve = {}
    for band in bands:
        for vtune in vtunes:
            curve[(band, float(vtune))] = run_point(band, float(vtune), header, netlist,
                                                    workdir)["frequency_hz"]
    return curve


def control_port(header, netlist, workdir):
    """Lowest -3 dB frequency in Hz of the varactor control port over PORT_BANDS and PORT_VTUNES."""
    header, netlist, workdir = environment(header, netlist, workdir)
    poles = []
    for band in PORT_BANDS:
        for vtune in PORT_VTUNES:
            name = f"port_b{band}_v{int(round(vtune * 1000)):04d}"
            data_file = Path(workdir) / f"{name}.dat"
            simulate(port_deck(band, vtune, header, netlist, data_file.name), workdir, name)
            try:
                freq, vectors = measure.read_wrdata(data_file, ["v(vtune)", "control"])
            except ValueError as exc:
                raise BenchFailure(str(exc)) from None
            poles.append(port_pole_hz(freq, vectors["v(vtune)"], vectors["control"]))
    return min(poles)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def band_figures(header, netlist, workdir):
    points = {}
    for band in BANDS:
        for vtune in (VTUNE_LOW, VTUNE_HIGH):
            points[(band, vtune)] = run_point(band, vtune, header, netlist, workdir)

    spans = []
    gains = []
    for band in BANDS:
        low = points[(band, VTUNE_LOW)]["frequency_hz"]
        high = points[(band, VTUNE_HIGH)]["frequency_hz"]
        spans.append((min(low, high), max(low, high)))
        gains.append((high - low) / (VTUNE_HIGH - VTUNE_LOW))
    try:
        overlap = measure.band_overlap_pct(spans)
    except ValueError as exc:
        raise BenchFailure(f"band overlap: {exc}") from None

    return {
        "fmin_ghz": min(low for low, _ in spans) / 1e9,
        "fmax_ghz": max(high for _, high in spans) / 1e9,
        "overlap_pct": overlap,
        "kv_min_mhz_per_v": min(gains) / 1e6,
        "kv_max_mhz_per_v": max(gains) / 1e6,
        "power_mw": max(point["power_w"] for point in points.values()) * 1e3,
        "swing_v": min(point["swing_v"] for point in points.values()),
        "swing_max_v": max(point["swing_v"] for point in points.values()),
        "tank_peak_v": max(point["tank_peak_v"] for point in points.values()),
        "oxide_v": max(point["oxide_v"] for point in points.values()),
    }, points


def plot_tuning(path, header, netlist, workdir):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curve = measure_tuning(PLOT_VTUNES, BANDS, header, netlist, workdir)
    corner = os.environ.get("SIGNOFF_CORNER", Path(header).stem)
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band in BANDS:
        axes.plot(PLOT_VTUNES, [curve[(band, v)] / 1e9 for v in PLOT_VTUNES],
                  marker=".", label=f"band {band}")
    axes.axhspan(3.9, 4.1, color="0.9", zorder=0)
    axes.axvline(VTUNE_LOW, color="0.6", linestyle=":")
    axes.axvline(VTUNE_HIGH, color="0.6", linestyle=":")
    axes.set_xlabel("Vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco tuning, {corner}", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    return curve


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="vco band and tuning testbench")
    parser.add_argument("--plot", metavar="PATH", help="draw tuning curves to a PNG")
    arguments = parser.parse_args()
    try:
        header, netlist, workdir = environment()
        if arguments.plot:
            plot_tuning(arguments.plot, header, netlist, workdir)
            return 0
        figures, _ = band_figures(header, netlist, workdir)
        figures["port_pole_mhz"] = control_port(header, netlist, workdir) / 1e6
    except BenchFailure as exc:
        print(f"osc bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
