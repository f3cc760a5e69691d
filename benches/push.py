#!/usr/bin/env python3
# ------------------------------------------------------------------
# push.py  Oscillator supply ripple spur testbench
# ------------------------------------------------------------------

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_model  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402

RIPPLE_V       = 0.01
RIPPLE_HZ      = 10e6
TARGETS_HZ     = (3.9e9, 4.1e9)
VTUNE_ENDS     = (osc.VTUNE_LOW, osc.VTUNE_HIGH)
REF_HZ         = 150e6
BW_TARGET_HZ   = 1.5e6
TRIM_CODES     = range(32)
LOOP_GRID_HZ   = np.logspace(4, 8, 801)

# Each scanned band is fitted by the model's own fit, a polynomial in
# (vtune - FIT_CENTER_V). Its end frequencies are checked against the
# ripple runs, so a change of centre or form in the model fails here
# instead of picking a wrong band or Kv.
FIT_CENTER_V   = 0.6
FIT_MATCH      = 0.01

# ------------------------------------------------------------------
# Band scan
# ------------------------------------------------------------------
# Short runs only pick the covering bands and give Kv. They read 2 to
# 4 MHz above the settled frequency, far inside FIT_MATCH.
SCAN_SETTLE_S = 4e-9
SCAN_STOP_S   = 7e-9
KV_VTUNE      = FIT_CENTER_V

# Frequency falls with the band code, so the covering band nearest a
# target by centre is one of the two adjacent bands whose centres lie
# either side of it. The search walks to that pair from START_BAND (the
# band nearest 4.1 GHz at tt) and leaves the other bands unrun. On the
# schematic it made 12, 10 and 12 runs at ss, tt and ff where the scan of
# every band made 18, and chose the same bands with the same fits.
# Centres that do not fall with the code, or a pair that cannot settle
# the choice, make it run every band.
START_BAND = 2

# ------------------------------------------------------------------
# Ripple run
# ------------------------------------------------------------------
# One ripple period is fitted after start-up. A run without ripple is
# subtracted cycle by cycle, because the AC-coupled varactor nodes and
# the filter still drift by a few MHz then, and no smooth baseline
# separates that drift from a 10 MHz tone. The swing has settled by
# 4 ns at ss. On band 1 at 0.3 V at ss (schematic) a fit from 4 ns gave
# 68.6 kHz of tone against 68.0 kHz from 10 ns.
#
# Shorter forms were tried on the schematic. A lone rippled run with
# its drift fitted by exponentials and polynomials read up to 120 kHz of
# tone from a clean run at ss, where the real tones are 12 to 76 kHz.
# Half a period of two runs with the ripple in opposite phase moved band
# 5 at 0.9 V by 2.2 dB at tt, and a 6 ps step moved band 1 at 0.9 V by
# 0.4 dB at ss. Runs ending 0.5 ns after the window gave the same
# figures as runs ending 1 ns after, at ss and tt.
RIPPLE_SETTLE_S = 4e-9
RIPPLE_STOP_S   = RIPPLE_SETTLE_S + 1.0 / RIPPLE_HZ + 0.5e-9
MIN_FIT_CYCLES  = 100


class PushFailure(osc.BenchFailure):
    pass


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------

def cycle_frequency(data_file):
    try:
        time, vectors = measure.read_wrdata(data_file, ["v(tankp)", "v(tankn)"])
        edges = measure.crossing_times(time, vectors["v(tankp)"] - vectors["v(tankn)"], 0.0, "rise")
    except ValueError as exc:
        raise PushFailure(f"{data_file}: {exc}") from None
    if edges.size < 3:
        raise PushFailure(f"{data_file}: {edges.size} rising crossings")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def ripple_tone(rippled, reference, start_s=RIPPLE_SETTLE_S, ripple_hz=RIPPLE_HZ):
    """Mean frequency and signed tone in Hz of one ripple period, from (times, frequencies) pairs.

    The reference run is subtracted first. The sign follows the in-phase
    part, so a frequency that rises with the supply gives a positive tone.
    """
    times, frequencies = (np.asarray(values, dtype=float) for values in rippled)
    reference_times, reference_frequencies = (np.asarray(values, dtype=float) for values in reference)
    for label, (t, f) in (("ripple", (times, frequencies)),
                          ("reference", (reference_times, reference_frequencies))):
        if t.shape != f.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(f))):
            raise PushFailure(f"{label} run: cycle frequencies are garbled")
        if np.any(np.diff(t) <= 0):
            raise PushFailure(f"{label} run: cycle times do not increase")
    stop_s = start_s + 1.0 / ripple_hz
    if times[-1] < stop_s - 0.05 / ripple_hz or reference_times[-1] < stop_s - 0.05 / ripple_hz:
        raise PushFailure("a run ends before one whole ripple period after settling")
    window = (times >= start_s) & (times <= stop_s)
    if np.count_nonzero(window) < MIN_FIT_CYCLES:
        raise PushFailure(f"{np.count_nonzero(window)} cycles in the ripple fit window")
    times = times[window]
    deviation = frequencies[window] - np.interp(times, reference_times, reference_frequencies)

    # Offset, slope and the ripple tone, fitted together
    phase = 2 * np.pi * ripple_hz * times
    basis = np.column_stack([np.ones_like(times), (times - times.mean()) * ripple_hz,
                             np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
    in_phase, quadrature = coefficients[2], coefficients[3]
    return float(np.mean(frequencies[window])), math.copysign(math.hypot(in_phase, quadrature), in_phase)


def ripple_point(band, vtune, header, netlist, workdir):
    header, netlist, workdir = osc.environment(header, netlist, workdir)
    runs = {}
    for ripple in (0.0, RIPPLE_V):
        point = osc.run_point(band, vtune, header, netlist, workdir, settle_s=RIPPLE_SETTLE_S,
                              ripple_v=ripple, ripple_hz=RIPPLE_HZ, stop_s=RIPPLE_STOP_S)
        runs[ripple] = cycle_frequency(point["data_file"])
    mean_hz, tone_hz = ripple_tone(runs[RIPPLE_V], runs[0.0])
    return {"frequency_hz": mean_hz, "pushing_hz_per_v": tone_hz / RIPPLE_V}


# ------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------

def band_polynomial(fit, vtune):
    x = vtune - FIT_CENTER_V
    try:
        frequency = fit["fc"] + fit["kv"] * x + fit["kq"] * x**2 + fit["kc"] * x**3
        gain = fit["kv"] + 2 * fit["kq"] * x + 3 * fit["kc"] * x**2
    except (KeyError, TypeError):
        raise PushFailure(f"band fit {fit!r} lacks fc, kv, kq or kc") from None
    return float(frequency), float(gain)


def covering_band(bands, target_hz):
    """Band whose fitted span over VTUNE_ENDS holds target_hz, nearest its centre."""
    best = None
    for band, fit in sorted(bands.items()):
        low, _ = band_polynomial(fit, VTUNE_ENDS[0])
        high, _ = band_polynomial(fit, VTUNE_ENDS[1])
        if not min(low, high) <= target_hz <= max(low, high):
            continue
        distance = abs(target_hz - 0.5 * (low + high))
        if best is None or distance < best[1]:
            best = (band, distance)
    if best is None:
        raise PushFailure(f"no band covers {target_hz / 1e9:.3f} GHz between {VTUNE_ENDS} V")
    return best[0]


def band_centre(fit):
    return 0.5 * sum(band_polynomial(fit, vtune)[0] for vtune in VTUNE_ENDS)


def band_fit(points):
    """The model's fit of one band through {vtune: frequency_hz}."""
    try:
        values = [(float(vtune), float(frequency)) for vtune, frequency in points.items()]
    except (AttributeError, TypeError, ValueError):
        raise PushFailure(f"band scan: garbled tuning points {points!r}") from None
    if not all(np.isfinite(vtune) and np.isfinite(frequency) and frequency > 0 for vtune, frequency in values):
        raise PushFailure(f"band scan: garbled tuning points {points!r}")
    try:
        fit = loop_model.fit_band(values)
    except loop_model.ModelFailure as exc:
        raise PushFailure(f"band scan: {exc}") from None
    return {name: float(value) for name, value in fit.items()}


def bracket(target_hz, start, centre, bands=osc.BANDS):
    """Adjacent bands whose centres lie either side of target_hz, walked to from start."""
    band = start
    if centre(band) >= target_hz:
        while band + 1 in bands and centre(band + 1) >= target_hz:
            band += 1
        pair = (band, band + 1)
    else:
        while band - 1 in bands and centre(band - 1) < target_hz:
            band -= 1
        pair = (band - 1, band)
    return [candidate for candidate in pair if candidate in bands]


def settles_choice(fits, pair, target_hz, bands=osc.BANDS):
    """Choice among pair when no unrun band can lie nearer target_hz and cover it, else None."""
    scanned = sorted(fits)
    for band, next_band in zip(scanned, scanned[1:]):
        if next_band == band + 1 and not band_centre(fits[next_band]) < band_centre(fits[band]):
            return None
    if len(pair) < 2 and pair[0] not in (bands[0], bands[-1]):
        return None
    try:
        choice = covering_band({band: fits[band] for band in pair}, target_hz)
    except PushFailure:
        return None
    distance = abs(band_centre(fits[choice]) - target_hz)
    if any(abs(band_centre(fits[band]) - target_hz) < distance for band in pair):
        return None
    return choice


def scan_point(band, vtune, header, netlist, workdir):
    return osc.run_point(band, vtune, header, netlist, workdir, settle_s=SCAN_SETTLE_S,
                         stop_s=SCAN_STOP_S)["frequency_hz"]


def scan_bands(header, netlist, workdir, bands=osc.BANDS):
    """Fits of the bands covering TARGETS_HZ, with KV_VTUNE added, and those bands."""
    header, netlist, workdir = osc.environment(header, netlist, workdir)
    curve = {}

    def fit(band, vtunes=VTUNE_ENDS):
        for vtune in vtunes:
            if (band, vtune) not in curve:
                curve[(band, vtune)] = scan_point(band, vtune, header, netlist, workdir)
        return band_fit({vtune: curve[(band, vtune)] for vtune in vtunes})

    def centre(band):
        return band_centre(fit(band))

    # highest target first, each later one from the band spacing found
    covering = []
    targets = sorted(TARGETS_HZ, reverse=True)
    start = START_BAND
    for index, target in enumerate(targets):
        pair = bracket(target, start, centre, bands)
        choice = settles_choice({band: fit(band) for band in {key[0] for key in curve}}, pair, target, bands)
        if choice is None:
            choice = covering_band({band: fit(band) for band in bands}, target)
        covering.append(choice)
        if index + 1 < len(targets):
            spacing = abs(centre(pair[0]) - centre(pair[-1])) if len(pair) == 2 else 0.0
            steps = round((centre(choice) - targets[index + 1]) / spacing) if spacing > 0 else 0
            start = int(min(max(choice + steps, bands[0]), bands[-1]))

    covering = sorted(set(covering))
    return {band: fit(band, (VTUNE_ENDS[0], KV_VTUNE, VTUNE_ENDS[1])) for band in covering}, covering


def loop_blocks(header, netlist, workdir):
    """Pump currents per code, the lf network with the varactor port, and the port's pole at the corner."""
    try:
        pump = loop_model.measure_pump(header, netlist, workdir)
        filter_values = loop_model.measure_filter(header, netlist, workdir)
    except loop_model.ModelFailure as exc:
        raise PushFailure(f"loop blocks at this corner: {exc}") from None
    if loop_model.has_load(filter_values):
        port_pole_hz = 1.0 / (2 * math.pi * filter_values["rl"] * filter_values["cl"])
    else:
        port_pole_hz = osc.control_port(header, netlist, Path(workdir) / "port")
    return {"pump": pump, "filter": filter_values}, port_pole_hz


def pump_current(pump, code):
    try:
        return float(pump["icp_a"][code])
    except (KeyError, IndexError, TypeError, ValueError):
        raise PushFailure(f"pump has no measured current for trim {code} (icp_a)") from None


def port_factor(freq_hz, port_pole_hz, filt=None):
    # a filter that carries the port's load has its pole already
    if filt is not None and loop_model.has_load(filt):
        return np.ones_like(np.asarray(freq_hz, dtype=float))
    return 1.0 / (1.0 + 1j * np.asarray(freq_hz, dtype=float) / port_pole_hz)


def loop_factor(corner, kv, n, port_pole_hz, freq_hz=RIPPLE_HZ):
    """|1/(1+L)| at freq_hz with the trim whose linear bandwidth lies nearest BW_TARGET_HZ."""
    best = None
    for code in TRIM_CODES:
        icp = pump_current(corner["pump"], code)
        loop = loop_model.open_loop(LOOP_GRID_HZ, icp, kv, n, corner["filter"])
        loop = loop * port_factor(LOOP_GRID_HZ, port_pole_hz, corner["filter"])
        try:
            bandwidth = measure.closed_loop_bandwidth(LOOP_GRID_HZ, np.abs(loop / (1 + loop)))
        except ValueError as exc:
            raise PushFailure(f"trim {code}: {exc}") from None
        if best is None or abs(bandwidth - BW_TARGET_HZ) < abs(best[1] - BW_TARGET_HZ):
            best = (code, bandwidth, icp)
    code, bandwidth, icp = best
    loop = loop_model.open_loop(np.array([freq_hz]), icp, kv, n, corner["filter"])
    loop = loop * port_factor(freq_hz, port_pole_hz, corner["filter"])
    return float(np.abs(1.0 / (1.0 + loop[0]))), code, bandwidth


def spur_dbc(pushing_hz_per_v, factor):
    return measure.spur_dbc_from_ripple(RIPPLE_V, pushing_hz_per_v * factor, RIPPLE_HZ)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def push_figures(header, netlist, workdir, times=None):
    workdir = Path(workdir)
    times = {} if times is None else times

    began = time.monotonic()
    corner, port_pole_hz = loop_blocks(header, netlist, workdir)
    times["blocks"] = time.monotonic() - began

    began = time.monotonic()
    bands, covering = scan_bands(header, netlist, workdir / "scan")
    times["scan"] = time.monotonic() - began

    # ripple runs, one process at a time
    began = time.monotonic()
    runs = {(band, vtune): ripple_point(band, vtune, header, netlist, workdir / "ripple")
            for band in covering for vtune in VTUNE_ENDS}
    times["ripple"] = time.monotonic() - began

    spurs = {}
    for (band, vtune), point in runs.items():
        fitted_hz, kv = band_polynomial(bands[band], vtune)
        if abs(point["frequency_hz"] / fitted_hz - 1) > FIT_MATCH:
            raise PushFailure(f"band {band} at {vtune} V runs at {point['frequency_hz'] / 1e9:.4f} GHz "
                              f"where the model fit gives {fitted_hz / 1e9:.4f} GHz")
        factor, code, bandwidth = loop_factor(corner, kv, point["frequency_hz"] / REF_HZ, port_pole_hz)
        spurs[(band, vtune)] = {**point, "loop_factor": factor, "trim": code, "bandwidth_hz": bandwidth,
                                "spur_dbc": spur_dbc(point["pushing_hz_per_v"], factor)}

    worst_key, _ = measure.worst({key: value["spur_dbc"] for key, value in spurs.items()}, "max")
    worst = spurs[worst_key]
    return {
        "ripple_spur_dbc": worst["spur_dbc"],
        "pushing_mhz_per_v": worst["pushing_hz_per_v"] / 1e6,
        "worst_band": worst_key[0],
        "worst_vtune_v": worst_key[1],
        "loop_factor": worst["loop_factor"],
        "port_pole_mhz": port_pole_hz / 1e6,
    }, spurs


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    times = {}
    try:
        header, netlist, workdir = osc.environment()
        figures, spurs = push_figures(header, netlist, workdir, times)
    except osc.BenchFailure as exc:
        print(f"push bench failed: {exc}", file=sys.stderr)
        return 1
    print("# wall time " + ", ".join(f"{label} {seconds:.0f} s" for label, seconds in times.items()))
    for (band, vtune), point in sorted(spurs.items()):
        print(f"# band {band} vtune {vtune:.2f} V: {point['frequency_hz'] / 1e9:.4f} GHz, "
              f"{point['pushing_hz_per_v'] / 1e6:+.2f} MHz/V, trim {point['trim']} "
              f"({point['bandwidth_hz'] / 1e6:.3f} MHz), |1/(1+L)| {point['loop_factor']:.4f}, "
              f"{point['spur_dbc']:.2f} dBc")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
