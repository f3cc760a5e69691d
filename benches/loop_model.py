#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop_model.py  Behavioural loop fitted at the corner, with logic
# ------------------------------------------------------------------

import argparse
import heapq
import itertools
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path
from string import Template

import numpy as np

REPO = Path(__file__).resolve().parent.parent
MODEL = REPO / "model"
RTL = REPO / "rtl"
BUDGET = REPO / "budget"
sys.path.insert(0, str(Path(__file__).resolve().parent))

# ------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------
F_REF_HZ     = 150e6
FRAC_BITS    = 20
INTEGER_PART = 26
FRAC_WORD    = 0xAAAAB
N_TARGET     = INTEGER_PART + FRAC_WORD / 2**FRAC_BITS
BW_TARGET_HZ = 1.5e6
VFIT_V       = 0.6
VLOW_V       = 0.1
VHIGH_V      = 1.1
VMID_V       = 0.6
FIT_VTUNES   = (0.3, 0.6, 0.9)
TRIM_CODES   = tuple(range(32))

# The filter dictionary of measure_filter holds r, c1, c2, r3 and c3 of the
# lf block and the varactor port as rl and cl in series from vtune to
# ground, the varactor's control voltage being the voltage on cl. The
# linear loop takes the port's pole from rl and cl, so port_pole_hz is
# never given beside them.
#
# Design values of the drawn filter and the port at tt. They only start the fit.
FILTER_START = {"r": 3.9e3, "c1": 220e-12, "c2": 5.0e-12, "r3": 3.0e3, "c3": 2.0e-12,
                "rl": 4.0e3, "cl": 1.6e-12}

# ------------------------------------------------------------------
# Loaded filter run
# ------------------------------------------------------------------
# One AC run of lf with the oscillator attached as in the osc bench
# (bias, vreg, coil, divider cell and buffer). AC is taken about the DC
# operating point, so the tank is held, not running. The port varies
# little with band and its load is largest at the low end of the Vtune
# window (1.71 pF at 0.3 V, 1.62 pF at 0.6 V at ss), so the run takes
# band 4 at 0.3 V.
LOAD_BAND       = 4
LOAD_VTUNE_V    = 0.3
FILTER_START_HZ = 10e3
FILTER_STOP_HZ  = 100e6
FILTER_POINTS   = 10
FIT_TOLERANCE   = 0.02
HOLD_OHM        = 1e6
HOLD_LINE       = "Rtn vtunes in 1meg"

# ------------------------------------------------------------------
# PFD reset and force switch runs
# ------------------------------------------------------------------
# REF and FB rise together, through kit buffers from 200 Ohm, into the
# pfd loaded by the pump at code 16. The behavioural PFD is run the same
# way at PFD_TRIAL_S, and its treset is moved by the gap in both-on time.
# A 10 ps step gives the both-on time within 0.3 ps of a 5 ps step.
#
# lf_behav has one switch resistance for its three force switches, so rsw
# is set to give the lf block's DC resistance at in. The switch on the C1
# node is larger than the other two, so the model settles C1 more slowly
# than the block does while Vtune is forced.
PFD_STEP_S         = 10e-12
PFD_EDGE_S         = 60e-12
PFD_START_S        = 2e-9
PFD_CYCLES         = 4
PFD_SOURCE_OHM     = 200
PFD_TRIAL_S        = 200e-12
PUMP_UNIT_A        = 5e-6
PUMP_CODE          = 16
FORCE_TEST_A       = 10e-6

# pfd_behav's sign is ramped early to late and back at 1 ps a cycle, from
# SIGN_RAMP_MARGIN_S beyond the earlier of zero and the thresholds to as
# far beyond the later, so the sign leaves reset and turns once each way.
SIGN_RAMP_STEP_S   = 1e-12
SIGN_RAMP_MARGIN_S = 20e-12
SIGN_BASE_S        = 1e-12
SIGN_TOLERANCE_S   = 1.5e-12

# ------------------------------------------------------------------
# Simulation slots
# ------------------------------------------------------------------
# Two ngspice processes at once for the whole bench. The balance ramps
# start first and hold one slot, because the draws and every behavioural
# run wait on them and they are the longest block (524 s of a 1152 s
# standalone run at ss, where they started 225 s in behind the other
# blocks). The other blocks share the second slot, then the pfd and
# force-switch runs that only the behavioural runs need, then the noise
# budget's runs at the lock point. The last
# behavioural run asks for its slot behind the budget's runs at the trim,
# so it takes the slot that stood idle while the third run ended (80 s in
# a standalone run at ss with three runs).
SIMULATIONS   = 2
RANK_DRAWS    = 0
RANK_RUNS     = 1
RANK_BUDGET   = 2
RANK_LAST     = 3
BLOCK_THREADS = 40

# ------------------------------------------------------------------
# Calibration draws
# ------------------------------------------------------------------
# A third of the draws at each passive spread, loop gain 0.6 to 1.8 of the
# design loop gain on the corner's plant (see cal_table), about 12 s in all.
DRAW_COUNT = 300
DRAW_SEED  = 2024

# ------------------------------------------------------------------
# Transient settings
# ------------------------------------------------------------------
# The oscillator and divider run as one d_osc at the divided rate, which
# integrates its control over whole steps, so the step sets the error of
# an FB edge after a modulus change. 50 ps keeps it under 2 ps. This step,
# not the edges, sets the number of time points (about 25 000 a µs), so
# the run costs what the 4 GHz oscillator and counter did. The two agree
# within the tolerance kept for them (same band and trim, lock within
# 0.05 µs, phase-step gap within 0.1 % of the step). At tt, run0 gave band
# 5, trim 19, lock at 34.901 µs against 34.900 µs and a gap of 0.92 % in
# both. xtrtol leaves the step count unchanged here and is not set.
MAX_STEP_S    = 50e-12
SAVE_STEP_S   = 1e-9
STOP_S        = 46e-6
RESET_END_S   = 21e-9
RUN_TIMEOUT_S = 1200
RUN_SETTINGS  = ()

# The reference moves by PHASE_STEP_S at STEP_AT_S, after the lock window
# closes, so one run gives both the lock time and the phase step. The run
# stops 2 us after the step: the largest gap to the linear loop lies 0.07
# to 0.24 us after it, and the seven runs of the standalone run at ss cut
# at 46 us give the gaps of the 50 us runs to 0.001 % of the step. REF is
# advanced, not delayed, so FB only falls further behind and the lock
# detector's phase rule never sees FB early. The step is four VCO periods,
# so the MASH noise and the loop's last settling stay small beside it.
# STEP_AT_S is a whole number of REF periods, so the switch falls while
# both copies of REF are low.
PHASE_STEP_S = -1e-9
STEP_AT_S    = 44e-6

# Channels run from enable beside the picked draw: the top word (FREQ
# 0x1B55555, 4.100 GHz), 0x1A66666 (3.960 GHz), where a sign read off the
# pump's balance point failed the two-sided check at ss, the reset word
# 0x1AAAAAB (4.000 GHz), and 0x1A81047, 0x1A4B671 and 0x1A57644 (3.9756,
# 3.9442 and 3.9512 GHz), where the tail of the calibration's last pulse
# failed it at ss. New words go at the end, so each run keeps its name.
LOCK_WORDS   = ((27, 0x55555), (26, 0x66666), (26, 0xAAAAB), (26, 0x81047), (26, 0x4B671), (26, 0x57644))

# lock is judged on the mean frequency over a sliding window
LOCK_PPM      = 10.0
LOCK_WINDOW_S = 2e-6
LOCK_HOLD_S   = 4e-6


class ModelFailure(Exception):
    pass


class Slots:
    """Simulations at once, handed to the lowest rank first and then in the order asked."""

    def __init__(self, count):
        self.free = count
        self.queue = []
        self.tickets = itertools.count()
        self.stopped = False
        self.condition = threading.Condition()

    @contextmanager
    def held(self, rank=0):
        with self.condition:
            ticket = (rank, next(self.tickets))
            heapq.heappush(self.queue, ticket)
            self.condition.wait_for(lambda: self.stopped or (self.free > 0 and self.queue[0] == ticket))
            self.queue.remove(ticket)
            heapq.heapify(self.queue)
            if self.stopped:
                self.condition.notify_all()
                raise ModelFailure("simulation not started, an earlier one failed")
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()

    def run(self, rank, function, *args, **kwargs):
        with self.held(rank):
            return function(*args, **kwargs)

    def stop(self):
        with self.condition:
            self.stopped = True
            self.condition.notify_all()


# ------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------

def _positive(name, value, allow_zero=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelFailure(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number) or number < 0 or (number == 0 and not allow_zero):
        raise ModelFailure(f"{name} must be positive, got {value!r}")
    return number


FILTER_KEYS = ("r", "c1", "c2", "r3", "c3")
LOAD_KEYS   = ("rl", "cl")


def has_load(filt):
    present = [key in filt for key in LOAD_KEYS]
    if any(present) and not all(present):
        raise ModelFailure("the filter needs both rl and cl of the varactor port, or neither")
    return all(present)


def filter_polynomials(r, c1, c2, r3, c3, rl=None, cl=None):
    """Transimpedance of the filter as (numerator, denominator) in s, highest power first.

    Without rl and cl it is Vtune/Icp of the lf block alone. With them the
    varactor port hangs on vtune as rl in series with cl, and the
    transimpedance is that to the voltage on cl.
    """
    r = _positive("r", r)
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2, allow_zero=True)
    r3 = _positive("r3", r3, allow_zero=True)
    c3 = _positive("c3", c3, allow_zero=True)
    if (rl is None) != (cl is None):
        raise ModelFailure("the filter needs both rl and cl of the varactor port, or neither")

    # Y(vtune) = shunt / port, with the port's admittance s*cl/(1 + s*rl*cl)
    if rl is None:
        shunt, port = np.array([c3, 0.0]), np.array([1.0])
    else:
        rl = _positive("rl", rl)
        cl = _positive("cl", cl)
        port = np.array([rl * cl, 1.0])
        shunt = np.polyadd(np.polymul([c3, 0.0], port), [cl, 0.0])
    zero = np.array([r * c1, 1.0])
    behind = np.polyadd(port, r3 * shunt)
    denominator = np.polyadd(np.polymul([c1, 0.0], behind),
                             np.polyadd(np.polymul(np.polymul([c2, 0.0], zero), behind), np.polymul(shunt, zero)))
    return zero, np.trim_zeros(denominator, "f")


def network(filt, port_pole_hz=None):
    """Filter values for filter_polynomials, checked against a port pole given beside the load."""
    try:
        values = {key: filt[key] for key in FILTER_KEYS}
    except (KeyError, TypeError):
        raise ModelFailure(f"the filter needs {', '.join(FILTER_KEYS)}, got {filt!r}") from None
    if has_load(filt):
        if port_pole_hz is not None:
            raise ModelFailure("the port pole is given twice: as port_pole_hz and as the filter's rl and cl")
        values.update({key: filt[key] for key in LOAD_KEYS})
    return values


def port_polynomial(port_pole_hz=None):
    """Denominator 1 + s/wp of the oscillator's control port, or 1 without a port."""
    if port_pole_hz is None:
        return np.array([1.0])
    pole = _positive("port_pole_hz", port_pole_hz)
    return np.array([1.0 / (2 * np.pi * pole), 1.0])


def loop_polynomials(icp, kv, n, filt, port_pole_hz=None):
    """Closed-loop phase transfer theta_fb/theta_ref = L/(1+L) as (numerator, denominator)."""
    icp = _positive("icp", icp)
    n = _positive("n", n)
    try:
        kv = float(kv)
    except (TypeError, ValueError):
        raise ModelFailure(f"kv is not a number: {kv!r}") from None
    if not np.isfinite(kv) or kv == 0:
        raise ModelFailure(f"kv must be finite and non-zero, got {kv!r}")
    numerator, denominator = filter_polynomials(**network(filt, port_pole_hz))
    forward = icp * kv / n * numerator
    lagging = np.polymul(np.polymul(denominator, [1.0, 0.0]), port_polynomial(port_pole_hz))
    return forward, np.polyadd(lagging, forward)


def open_loop(freq_hz, icp, kv, n, filt, port_pole_hz=None):
    numerator, denominator = filter_polynomials(**network(filt, port_pole_hz))
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    port = np.polyval(port_polynomial(port_pole_hz), s)
    return icp * kv / n * np.polyval(numerator, s) / (s * np.polyval(denominator, s) * port)


def closed_loop(freq_hz, icp, kv, n, filt, port_pole_hz=None):
    forward, closed = loop_polynomials(icp, kv, n, filt, port_pole_hz)
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return np.polyval(forward, s) / np.polyval(closed, s)


def check_stable(icp, kv, n, filt, port_pole_hz=None):
    _, closed = loop_polynomials(icp, kv, n, filt, port_pole_hz)
    poles = np.roots(closed)
    if np.any(poles.real >= 0):
        raise ModelFailure(f"closed loop is unstable (pole at {poles[np.argmax(poles.real)]:.4g} rad/s); "
                           "check the sign of Kv and the pump polarity")
    return poles


def bandwidth_hz(freq_hz, transfer):
    """Highest frequency at which |H| falls through -3 dB, interpolated on log axes."""
    freq = np.asarray(freq_hz, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if freq.ndim != 1 or freq.size < 2 or magnitude.shape != freq.shape:
        raise ModelFailure("bandwidth needs matching one-dimensional frequency and transfer arrays")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude))):
        raise ModelFailure("bandwidth input holds a non-finite value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ModelFailure("bandwidth needs positive, strictly increasing frequencies")
    level = 1.0 / np.sqrt(2.0)
    if abs(magnitude[0] - 1.0) > 0.1:
        raise ModelFailure(f"|H| is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, not a unity-gain phase transfer")
    above = magnitude >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise ModelFailure("|H| never falls through -3 dB in the frequency range")
    k = falls[-1]
    x0, x1 = np.log(freq[k]), np.log(freq[k + 1])
    y0, y1 = 20 * np.log10(magnitude[k]), 20 * np.log10(magnitude[k + 1])
    target = 20 * np.log10(level)
    return float(np.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


def peaking_db(transfer):
    magnitude = np.abs(np.asarray(transfer))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise ModelFailure("peaking needs a finite, non-empty transfer")
    return float(max(0.0, 20 * np.log10(magnitude.max())))


def loop_figures(icp, kv, n, filt, freq_hz=None, port_pole_hz=None):
    check_stable(icp, kv, n, filt, port_pole_hz)
    if freq_hz is None:
        freq_hz = np.logspace(3, 9, 6001)
    transfer = closed_loop(freq_hz, icp, kv, n, filt, port_pole_hz)
    loop = open_loop(freq_hz, icp, kv, n, filt, port_pole_hz)
    crossing = np.nonzero(np.abs(loop) < 1.0)[0]
    margin = np.nan
    if crossing.size:
        margin = 180.0 + float(np.degrees(np.angle(loop[crossing[0]])))
    return {"bw_hz": bandwidth_hz(freq_hz, transfer), "peaking_db": peaking_db(transfer),
            "crossover_hz": float(freq_hz[crossing[0]]) if crossing.size else np.nan,
            "margin_deg": margin}


def phase_step_response(times_s, icp, kv, n, filt, port_pole_hz=None):
    """Feedback phase after a unit step of reference phase at t = 0."""
    from scipy import signal

    times = np.asarray(times_s, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0) or times[0] < 0:
        raise ModelFailure("step response needs increasing, non-negative times")
    check_stable(icp, kv, n, filt, port_pole_hz)
    forward, closed = loop_polynomials(icp, kv, n, filt, port_pole_hz)
    _, response = signal.step(signal.lti(forward, closed), T=times)
    return response


def model_error_pct(times_s, measured, icp, kv, n, filt, port_pole_hz=None):
    """Largest gap between a measured unit phase-step response and the model, in % of the step."""
    measured = np.asarray(measured, dtype=float)
    if measured.shape != np.shape(times_s) or not np.all(np.isfinite(measured)):
        raise ModelFailure("measured step response must be finite and match the times")
    modelled = phase_step_response(times_s, icp, kv, n, filt, port_pole_hz)
    return float(100.0 * np.max(np.abs(measured - modelled)))


def worst_source(labelled, key, score):
    """Label and value of the record whose key scores highest, from (label, record) pairs, the first on a tie."""
    labels, values = [], []
    for label, entry in labelled:
        try:
            value = float(entry[key])
        except (KeyError, TypeError, ValueError):
            raise ModelFailure(f"{label} has no usable {key}") from None
        if not np.isfinite(value):
            raise ModelFailure(f"{label} has a non-finite {key}")
        labels.append(label)
        values.append(value)
    if not values:
        raise ModelFailure(f"no {key} to choose from")
    best = max(range(len(values)), key=lambda k: score(values[k]))
    return labels[best], values[best]


# ------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------

def fit_tuning(curve):
    """Cubic in (vtune - VFIT_V) per band from {(band, vtune): frequency_hz}."""
    if not curve:
        raise ModelFailure("empty tuning curve")
    bands = {}
    for key, freq in curve.items():
        try:
            band, vtune = int(key[0]), float(key[1])
            freq = float(freq)
        except (TypeError, ValueError, IndexError):
            raise ModelFailure(f"garbled tuning point {key!r}: {freq!r}") from None
        if not (np.isfinite(vtune) and np.isfinite(freq) and freq > 0) or not 0 <= band <= 7:
            raise ModelFailure(f"garbled tuning point {key!r}: {freq!r}")
        bands.setdefault(band, []).append((vtune, freq))
    missing = sorted(set(range(8)) - set(bands))
    if missing:
        raise ModelFailure(f"tuning curve lacks bands {missing}")
    return {band: fit_band(points, band) for band, points in sorted(bands.items())}


def fit_band(points, band=None):
    """Cubic in (vtune - VFIT_V) through one band's [(vtune, frequency_hz)], of lower degree for fewer points."""
    points = sorted(points)
    vtunes = np.array([p[0] for p in points]) - VFIT_V
    freqs = np.array([p[1] for p in points])
    if np.unique(vtunes).size < 2:
        raise ModelFailure(f"band {band} needs two distinct vtune points")
    degree = min(3, np.unique(vtunes).size - 1)
    coefficients = np.polyfit(vtunes, freqs, degree)[::-1]
    coefficients = np.concatenate([coefficients, np.zeros(4 - coefficients.size)])
    return {"fc": coefficients[0], "kv": coefficients[1], "kq": coefficients[2], "kc": coefficients[3]}


def band_gain(fit, vtune):
    """Kv in Hz/V, continued along the end slope outside the fit window as in vco.va."""
    x = np.clip(np.asarray(vtune, dtype=float), VLOW_V, VHIGH_V) - VFIT_V
    return fit["kv"] + 2 * fit["kq"] * x + 3 * fit["kc"] * x**2


def band_frequency(fit, vtune):
    x = np.asarray(vtune, dtype=float) - VFIT_V
    inside = np.clip(x, VLOW_V - VFIT_V, VHIGH_V - VFIT_V)
    polynomial = fit["fc"] + fit["kv"] * inside + fit["kq"] * inside**2 + fit["kc"] * inside**3
    return polynomial + band_gain(fit, vtune) * (x - inside)


def pump_table(figures, codes=TRIM_CODES):
    """Per-code Icp, bleed and the worst up/down mismatch from charge_pump.static_figures."""
    try:
        icp_ua = figures["icp_ua"]
        bleed_ua = figures["bleed_ua"]
        mismatch_pct = figures["mismatch_pct"]
        icp = np.array([float(icp_ua[code]) for code in codes]) * 1e-6
        bleed_codes = sorted(int(code) for code in bleed_ua)
        bleed = np.array([-float(bleed_ua[code]) for code in bleed_codes]) * 1e-6
        spread = [float(value) for value in mismatch_pct.values()]
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelFailure(f"garbled pump measurement: {type(exc).__name__}: {exc}") from None
    if len(codes) != 32 or list(codes) != list(range(32)):
        raise ModelFailure("the pump table needs all 32 trim codes")
    if not (np.all(np.isfinite(icp)) and np.all(icp > 0)):
        raise ModelFailure(f"pump currents must be positive and finite: {icp}")
    if not bleed_codes or not (np.all(np.isfinite(bleed)) and np.all(bleed > 0)):
        raise ModelFailure(f"bleed must sink a finite current at every measured code: {bleed_ua}")
    if not spread or not np.all(np.isfinite(spread)):
        raise ModelFailure(f"garbled pump mismatch: {mismatch_pct}")

    # Mismatch is (up - dn)/mean in the pump bench and Idn/Iup - 1 in cp_behav
    worst = max(spread, key=abs) / 100.0
    fractions = bleed / icp[bleed_codes]
    return {"icp_a": [float(value) for value in icp],
            "bleed_a": [float(value) for value in np.interp(codes, bleed_codes, fractions) * icp],
            "mismatch_updn": worst, "mismatch": (2 - worst) / (2 + worst) - 1,
            "bleedfrac": float(fractions[len(fractions) // 2])}


def pump_current(pump, code):
    code = int(code)
    if not 0 <= code <= 31:
        raise ModelFailure(f"trim code {code} outside 0 to 31")
    try:
        return float(pump["icp_a"][code])
    except (KeyError, IndexError, TypeError):
        raise ModelFailure("the pump has no measured current table") from None


def lock_point(bands, target_hz):
    """Band that the band search picks for target_hz, and the Vtune there.

    The search counts with Vtune forced to VMID_V, so it takes the band
    whose frequency at VMID_V lies nearest the target, among the bands that
    reach the target inside the fit window.
    """
    grid = np.linspace(VLOW_V, VHIGH_V, 1001)
    best = None
    for band, fit in bands.items():
        freq = band_frequency(fit, grid)
        if np.any(np.diff(freq) <= 0) or not freq[0] <= target_hz <= freq[-1]:
            continue
        distance = abs(float(band_frequency(fit, VMID_V)) - target_hz)
        if best is None or distance < best[2]:
            best = (band, float(np.interp(target_hz, freq, grid)), distance)
    if best is None:
        raise ModelFailure(f"no band reaches {target_hz / 1e9:.4f} GHz between {VLOW_V} and {VHIGH_V} V")
    return best[0], best[1]


# ------------------------------------------------------------------
# Measurements at the corner
# ------------------------------------------------------------------

def spice_init(folder, settings=()):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *settings]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def environment():
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    workdir = Path(os.environ.get("SIGNOFF_DIR", "") or ".").resolve()
    for label, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise ModelFailure(f"{label} does not name a file: '{path}'")
    workdir.mkdir(parents=True, exist_ok=True)
    spice_init(workdir)
    return header.resolve(), netlist.resolve(), workdir


def measure_oscillator(header, netlist, workdir, bands=tuple(range(8)), name="osc"):
    import osc

    folder = workdir / name
    folder.mkdir(exist_ok=True)
    try:
        return osc.measure_tuning(FIT_VTUNES, bands=bands, header=header, netlist=netlist, workdir=folder)
    except osc.BenchFailure as exc:
        raise ModelFailure(f"oscillator bench failed: {exc}") from None


def control_port(header, netlist, workdir):
    """-3 dB frequency of the oscillator's control port from the osc bench, in Hz."""
    import osc

    folder = workdir / "port"
    folder.mkdir(exist_ok=True)
    try:
        pole = osc.control_port(header, netlist, folder)
    except osc.BenchFailure as exc:
        raise ModelFailure(f"control port measurement failed: {exc}") from None
    return _positive("control port pole", pole)


def measure_pump(header, netlist, workdir):
    import charge_pump

    try:
        figures = charge_pump.static_figures(header, netlist, workdir / "pump", codes=TRIM_CODES)
    except (RuntimeError, ValueError, OSError, KeyError) as exc:
        raise ModelFailure(f"pump bench failed: {exc}") from None
    return pump_table(figures)


def filter_response(freq_hz, r, c1, c2, r3, c3, rl=None, cl=None):
    """Input impedance, transimpedance to vtune and, with the port, transimpedance to the varactor."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    at_tune = s * c3
    if rl is not None:
        at_tune = at_tune + 1 / (rl + 1 / (s * cl))
    behind = 1 + r3 * at_tune
    admittance = 1 / (r + 1 / (s * c1)) + s * c2 + at_tune / behind
    z_tune = 1 / (admittance * behind)
    if rl is None:
        return 1 / admittance, z_tune
    return 1 / admittance, z_tune, z_tune / (1 + s * rl * cl)


def fit_filter(freq_hz, z_in, z_tune, z_varactor=None, tolerance=FIT_TOLERANCE):
    """R, C1, C2, R3, C3 and, given the varactor's response, RL and CL of the port."""
    from scipy import optimize

    freq = np.asarray(freq_hz, dtype=float)
    responses = [np.asarray(z, dtype=complex) for z in (z_in, z_tune, z_varactor) if z is not None]
    if freq.ndim != 1 or freq.size < 8 or any(z.shape != freq.shape for z in responses):
        raise ModelFailure("filter fit needs eight or more matching points")
    if not (np.all(np.isfinite(freq)) and all(np.all(np.isfinite(z)) for z in responses)):
        raise ModelFailure("filter response holds a non-finite value")
    if np.any(freq <= 0) or any(np.any(np.abs(z) == 0) for z in responses):
        raise ModelFailure("filter response holds a zero")
    names = FILTER_KEYS + (LOAD_KEYS if z_varactor is not None else ())
    start = np.log([FILTER_START[name] for name in names])

    def residual(logs):
        modelled = filter_response(freq, *np.exp(logs))
        gaps = np.concatenate([np.log(model / z) for model, z in zip(modelled, responses)])
        return np.concatenate([gaps.real, gaps.imag])

    result = optimize.least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    error = float(np.max(np.abs(residual(result.x))))
    network = ", ".join(name.upper() for name in names)
    if not np.isfinite(error) or error > tolerance:
        raise ModelFailure(f"filter response does not fit the {network} network within "
                           f"{tolerance * 100:g} % (worst gap {error * 100:.2f} %)")
    fitted = dict(zip(names, (float(value) for value in np.exp(result.x))))
    return fitted, error


def loaded_filter_deck(header, netlist, data_file):
    """lf with the oscillator on vtune as the osc bench builds it, driven by an AC current at in."""
    import osc

    try:
        circuit = osc.oscillator_circuit(LOAD_BAND, LOAD_VTUNE_V, header, netlist,
                                         {"offset": 0.0, "ripple": ""}, port_ac=True)
    except osc.BenchFailure as exc:
        raise ModelFailure(f"loaded filter deck: {exc}") from None

    # The bench holds in at its DC level through HOLD_OHM, 7 % of C1's
    # impedance at 10 kHz. The hold is kept, because leakage through a
    # larger one would move the operating point, and taken out of the
    # measured admittance instead.
    if circuit.count(HOLD_LINE) != 1:
        raise ModelFailure(f"the osc bench's circuit no longer holds in through '{HOLD_LINE}'")
    return f"""* loop filter with the oscillator's control port at the corner
{circuit}
.control
ac dec {FILTER_POINTS} {FILTER_START_HZ:g} {FILTER_STOP_HZ:g}
let varactor = v(xvco.chann) - v(xvco.gatep)
wrdata {data_file} v(in) v(vtune) varactor
quit
.endc
.end
"""


def load_result(path, label):
    """Numeric columns of a simulation's result file, or ModelFailure."""
    path = Path(path)
    if not path.is_file():
        raise ModelFailure(f"{label} {path} is missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ModelFailure(f"{label} {path} is garbled: {exc}") from None


def read_filter_data(path):
    """Frequency and the three responses of the loaded filter run, checked."""
    path = Path(path)
    data = load_result(path, "filter result")
    if data.shape[1] != 9 or data.shape[0] < 8:
        raise ModelFailure(f"filter result {path} has shape {data.shape}, expected 9 columns")
    if not (np.array_equal(data[:, 0], data[:, 3]) and np.array_equal(data[:, 0], data[:, 6])):
        raise ModelFailure(f"filter result {path} has unequal frequency columns")
    responses = [data[:, column] + 1j * data[:, column + 1] for column in (1, 4, 7)]
    if not np.all(np.isfinite(data)) or np.any(np.abs(responses[0]) == 0):
        raise ModelFailure(f"filter result {path} holds a zero or non-finite value")

    # the hold's current is taken out of all three responses alike
    scale = 1 / (1 - responses[0] / HOLD_OHM)
    return (data[:, 0], *(response * scale for response in responses))


def measure_filter(header, netlist, workdir):
    """lf block and the varactor port's load on vtune at the corner, fitted from one AC run."""
    text = Path(netlist).read_text().lower()
    for cell in ("lf", "vco"):
        if f".subckt {cell} " not in text:
            raise ModelFailure(f"no {cell} subcircuit in {netlist}")
    folder = workdir / "filter"
    folder.mkdir(exist_ok=True)
    spice_init(folder)
    (folder / "filter.cir").write_text(loaded_filter_deck(header, netlist, "filter.txt"))
    (folder / "filter.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "filter.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=RUN_TIMEOUT_S)
    (folder / "filter.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "filter.txt").is_file():
        raise ModelFailure(f"filter simulation failed, see {folder / 'filter.log'}")
    fitted, error = fit_filter(*read_filter_data(folder / "filter.txt"))
    (folder / "fit.json").write_text(json.dumps({**fitted, "worst_gap": error}, indent=1))
    return fitted


def pulses(time_s, wave, threshold, after_s=0.0):
    """(rise, fall) times of the pulses of wave above threshold that rise after after_s."""
    import measure

    rises = measure.crossing_times(time_s, wave, threshold, "rise")
    falls = measure.crossing_times(time_s, wave, threshold, "fall")
    found = []
    for rise in rises[rises >= after_s]:
        later = falls[falls > rise]
        if later.size:
            found.append((float(rise), float(later[0])))
    return found


def both_on_s(time_s, up, down, threshold, after_s=0.0):
    """Mean time per down pulse with up and down both above threshold."""
    time_s = np.asarray(time_s, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if time_s.ndim != 1 or time_s.size < 3 or up.shape != time_s.shape or down.shape != time_s.shape:
        raise ModelFailure("both-on time needs matching time, up and down arrays")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ModelFailure("PFD waveform holds a non-finite value")
    up_pulses = pulses(time_s, up, threshold, after_s)
    down_pulses = pulses(time_s, down, threshold, after_s)
    if len(up_pulses) < 2 or len(down_pulses) < 2:
        raise ModelFailure(f"{len(up_pulses)} up and {len(down_pulses)} down pulses after {after_s:.3g} s, "
                           "two of each are needed")
    overlaps = []
    for down_rise, down_fall in down_pulses:
        shared = [min(down_fall, up_fall) - max(down_rise, up_rise) for up_rise, up_fall in up_pulses
                  if up_rise < down_fall and down_rise < up_fall]
        if not shared:
            raise ModelFailure(f"down pulse at {down_rise:.4g} s meets no up pulse")
        overlaps.append(sum(shared))
    return float(np.mean(overlaps))


def run_small_deck(folder, name, deck, columns):
    """Run a short ngspice deck that writes name.txt and return its time and columns."""
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    (folder / f"{name}.cir").write_text(deck)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, capture_output=True, text=True,
                            timeout=RUN_TIMEOUT_S)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / f"{name}.txt").is_file():
        raise ModelFailure(f"{name} simulation failed, see {folder / (name + '.log')}")
    try:
        data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    except ValueError as exc:
        raise ModelFailure(f"{name} result is garbled: {exc}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise ModelFailure(f"{name} result has shape {data.shape}, expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def pfd_clocks(level):
    period = 1.0 / F_REF_HZ
    pulse = f"pulse(0 {level} {PFD_START_S:.6g} {PFD_EDGE_S:.6g} {PFD_EDGE_S:.6g} " \
            f"{period / 2 - PFD_EDGE_S:.6g} {period:.9g})"
    stop = PFD_START_S + PFD_CYCLES * period
    return pulse, stop, PFD_START_S + 0.5 * period


def measure_pfd_reset(header, netlist, workdir):
    """treset of pfd_behav that gives the both-on time of the pfd block at the corner, in s."""
    text = Path(netlist).read_text().lower()
    for cell in ("pfd", "cp"):
        if f".subckt {cell} " not in text:
            raise ModelFailure(f"no {cell} subcircuit in {netlist}")
    folder = workdir / "pfd_reset"
    pulse, stop, after = pfd_clocks("{vdd}")
    bits = "\n".join(f"vt{bit}     t{bit}     0 {{vdd*{(PUMP_CODE >> bit) & 1}}}" for bit in range(5))
    deck = f"""* pfd both-on time at the corner
.include {header}
.include {netlist}
.option method=trap
vsupply vdd    0 {{vdd}}
vrstn   rstns  0 pwl(0 0 1n 0 1.05n {{vdd}})
xrstn   rstn   rstns vdd 0 sg13g2_buf_1
vref    refs   0 {pulse}
vfb     fbs    0 {pulse}
rref    refs   refr {PFD_SOURCE_OHM}
rfb     fbs    fbr  {PFD_SOURCE_OHM}
xref    ref    refr vdd 0 sg13g2_buf_2
xfb     fb     fbr  vdd 0 sg13g2_buf_2
xpfd    vdd 0 ref fb rstn up upb dn dnb sign pfd
cref    ref    0 10f
cfb     fb     0 10f
cup     up     0 10f
cupb    upb    0 10f
cdn     dn     0 10f
cdnb    dnb    0 10f
{bits}
ven     en     0 {{vdd}}
vbleed  bleed  0 {{vdd}}
iunit   vdd    icp_u {PUMP_UNIT_A:.6g}
vout    out    0 {VMID_V}
xcp     vdd 0 up upb dn dnb t0 t1 t2 t3 t4 icp_u en bleed out cp
.tran {PFD_STEP_S:.6g} {stop:.6g} 0 {PFD_STEP_S:.6g}
.control
run
wrdata pfd.txt v(up) v(dn) v(vdd)
.endc
.end
"""
    time_s, (up, down, supply) = run_small_deck(folder, "pfd", deck, 3)
    measured = both_on_s(time_s, up, down, 0.5 * float(np.median(supply)), after)

    pulse, stop, after = pfd_clocks(1)
    deck = f"""* behavioural pfd both-on time
.include {MODEL / 'pfd_div.cir'}
vref    refa   0 {pulse}
vfb     fba    0 {pulse}
vrstn   rstna  0 pwl(0 0 1n 0 1.05n 1)
aclock  [refa fba rstna] [ref fb rstn] tobit
.model tobit adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
xpfd    ref fb rstn up dn sign pfd_behav treset={PFD_TRIAL_S:.6g}
aana    [up dn] [upa dna] toana
.model toana dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.tran {PFD_STEP_S:.6g} {stop:.6g} 0 {PFD_STEP_S:.6g}
.control
run
wrdata behav.txt v(upa) v(dna)
.endc
.end
"""
    time_s, (up, down) = run_small_deck(folder, "behav", deck, 2)
    behavioural = both_on_s(time_s, up, down, 0.5, after)
    treset = PFD_TRIAL_S + measured - behavioural
    if not np.isfinite(treset) or treset < 1e-12:
        raise ModelFailure(f"pfd both-on time {measured * 1e12:.1f} ps is below what pfd_behav can give "
                           f"({(behavioural - PFD_TRIAL_S) * 1e12:.1f} ps with no reset delay)")
    return {"pfd_reset_s": float(treset), "pfd_both_on_s": measured}


def sign_ramp(thresholds, margin_s=SIGN_RAMP_MARGIN_S, step_s=SIGN_RAMP_STEP_S):
    """FB phases of the rising ramp and of the falling ramp back, spanning the thresholds and zero."""
    values = [float(value) for value in thresholds]
    if not values or not all(np.isfinite(values)):
        raise ModelFailure(f"the sign ramp needs finite thresholds, got {thresholds!r}")
    low = min(values + [0.0]) - margin_s
    high = max(values + [0.0]) + margin_s
    cycles = int(np.ceil((high - low) / step_s))
    rising = low + step_s * np.arange(cycles + 1)
    return rising, rising[-2::-1]


def behavioural_signs(folder, phases, tclk=SIGN_BASE_S, tdata=SIGN_BASE_S, tlate=SIGN_BASE_S):
    """pfd_behav's sign read before each next REF edge, with FB at the given phases (s, positive late).

    REF and FB come from a d_source table, so their edges fall at exact
    times; an adc_bridge would move them by up to one time step.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ModelFailure("the sign run needs a finite list of FB phases")
    period = 1.0 / F_REF_HZ
    first = 2e-9
    changes = [(1e-9, 2, 1)]                                   # reset released
    for cycle, phase in enumerate(phases):
        ref_edge = first + cycle * period
        for edge, column in ((ref_edge, 0), (ref_edge + phase, 1)):
            changes += [(edge, column, 1), (edge + period / 2, column, 0)]

    # d_source wants rising times, so changes at one moment share a row
    state, rows = [0, 0, 0], {0.0: "0s 0s 0s"}
    for moment, column, level in sorted(changes):
        state[column] = level
        rows[round(moment, 16)] = " ".join(f"{value}s" for value in state)
    rows = [f"{moment:.15e} {levels}" for moment, levels in sorted(rows.items())]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "edges.txt").write_text("\n".join(rows) + "\n")
    reads = [first + (cycle + 1) * period - 0.5e-9 for cycle in range(phases.size)]
    stop = first + phases.size * period
    deck = f"""* behavioural sign over set FB phases
.include {MODEL / 'pfd_div.cir'}
aedges [ref fb rstn] edges
.model edges d_source(input_file="edges.txt")
xpfd    ref fb rstn up dn sign pfd_behav treset=200p tclk={tclk:.6g} tdata={tdata:.6g} tlate={tlate:.6g}
aana    [sign] [signa] toana
.model toana dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
vdummy  dummy 0 0
rdummy  dummy 0 1
.tran 0.1n {stop:.6g}
.control
run
wrdata sign.txt v(signa)
.endc
.end
"""
    time_s, (sign,) = run_small_deck(folder, "sign", deck, 1)
    return (np.interp(reads, time_s, sign) > 0.5).astype(int)


def behavioural_sign_thresholds(folder, span, tclk=SIGN_BASE_S, tdata=SIGN_BASE_S, tlate=SIGN_BASE_S):
    """FB phases at which pfd_behav's sign turns, positive when FB is late, in s.

    One run ramps FB early to late, where the sign held at 1 turns at the
    early-to-late threshold, and back, where the sign held at 0 turns at
    the late-to-early one. The ramps reach past span, the thresholds
    sought, at 1 ps a cycle. Returns (early-to-late, late-to-early).
    """
    import balance

    rising, falling = sign_ramp(span)
    signs = behavioural_signs(folder, np.concatenate([rising, falling]), tclk, tdata, tlate)
    try:
        early = balance.sign_threshold(rising, signs[:rising.size])
    except ValueError as exc:
        raise ModelFailure(f"behavioural sign ramp, early to late: {exc}") from None
    try:
        late = balance.sign_threshold(falling, signs[rising.size:], falling=True)
    except ValueError as exc:
        raise ModelFailure(f"behavioural sign ramp, late to early: {exc}") from None
    return early, late


def sign_delays(targets, bases):
    """tclk, tdata and tlate of pfd_behav that move its thresholds from bases to targets.

    Both pairs are (early-to-late, late-to-early). The clock is common, so
    it takes the larger shift towards late and each data delay the rest.
    """
    try:
        shifts = [float(target) - float(base) for target, base in zip(targets, bases, strict=True)]
    except (TypeError, ValueError):
        raise ModelFailure(f"sign delays need two targets and two bases, got {targets!r} and {bases!r}") from None
    if len(shifts) != 2 or not all(np.isfinite(shifts)):
        raise ModelFailure(f"sign delays need two finite targets and bases, got {targets!r} and {bases!r}")
    clock = SIGN_BASE_S + max(shifts + [0.0])
    return clock, clock - shifts[0], clock - shifts[1]


def measure_balance(header, netlist, workdir):
    """Sign thresholds and pump balance of the pfd and cp blocks at the corner, and pfd_behav's sign delays."""
    import balance

    folder = workdir / "balance"
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    try:
        centre = balance.centre_point(header, netlist, folder)
    except balance.BenchFailure as exc:
        raise ModelFailure(f"balance: {exc}") from None
    try:
        targets = (float(centre["threshold_s"]), float(centre["threshold_late_s"]))
        balance_s = float(centre["balance_s"])
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelFailure(f"balance gave no usable thresholds and balance: {type(exc).__name__}: {exc}") from None
    if not all(np.isfinite(targets + (balance_s,))):
        raise ModelFailure(f"balance gave thresholds {targets} and balance {balance_s}, not all finite")
    if targets[1] > targets[0]:
        raise ModelFailure(f"the pfd block's sign turns 0 to 1 at {targets[1] * 1e12:+.1f} ps, later than it "
                           f"turns 1 to 0 ({targets[0] * 1e12:+.1f} ps): no flop holds its sign that way")

    # place both thresholds, then check them on a second run
    bases = behavioural_sign_thresholds(folder / "behav_base", targets)
    tclk, tdata, tlate = sign_delays(targets, bases)
    placed = behavioural_sign_thresholds(folder / "behav_placed", targets, tclk, tdata, tlate)
    for label, found, target in zip(("1 to 0 (early to late)", "0 to 1 (late to early)"), placed, targets):
        if abs(found - target) > SIGN_TOLERANCE_S:
            raise ModelFailure(f"pfd_behav's sign turns {label} at {found * 1e12:+.1f} ps where the pfd block's "
                               f"turns at {target * 1e12:+.1f} ps")
    return {"sign_threshold_s": targets[0], "sign_threshold_late_s": targets[1], "balance_s": balance_s,
            "sign_clock_s": tclk, "sign_data_s": tdata, "sign_data_late_s": tlate,
            "balance_point": (centre["code"], centre["vtune"])}


def switch_equivalent_ohm(measured_ohm, r, r3):
    """rsw of lf_behav whose three force switches give measured_ohm from in to vmid."""
    from scipy import optimize

    measured = _positive("measured force resistance", measured_ohm)
    r = _positive("r", r)
    r3 = _positive("r3", r3)
    if measured >= 1 / (1 / r + 1 / r3):
        raise ModelFailure(f"force resistance {measured:.4g} Ohm is not below R parallel R3, "
                           "so the switch does not conduct")

    def gap(rsw):
        return 1 / (1 / rsw + 1 / (r + rsw) + 1 / (r3 + rsw)) - measured

    return float(optimize.brentq(gap, 1e-6 * measured, 10 * measured + r + r3, xtol=1e-9))


def measure_force_switch(header, netlist, workdir, filt):
    """Force-switch resistance of lf_behav from the lf block's DC resistance at in, in Ohm."""
    text = Path(netlist).read_text().lower()
    if ".subckt lf " not in text:
        raise ModelFailure(f"no lf subcircuit in {netlist}")
    deck = f"""* force switch of the loop filter at the corner
.include {header}
.include {netlist}
vsupply vdd    0 {{vdd}}
vforce  force  0 {{vdd}}
vforceb forceb 0 0
vmid    vmid   0 {VMID_V}
iin     0 in   dc 0
xlf     vdd 0 in vtune force forceb vmid lf
.control
dc iin {-FORCE_TEST_A:.6g} {FORCE_TEST_A:.6g} {2 * FORCE_TEST_A:.6g}
wrdata force.txt v(in)
.endc
.end
"""
    current, (voltage,) = run_small_deck(workdir / "force", "force", deck, 1)
    if current.size != 2 or not np.all(np.isfinite(voltage)):
        raise ModelFailure(f"force run gave {current.size} points, expected 2 finite ones")
    measured = float((voltage[1] - voltage[0]) / (current[1] - current[0]))
    return {"force_switch_ohm": switch_equivalent_ohm(measured, filt["r"], filt["r3"]),
            "force_in_ohm": measured}


def timed(times, label, function, *args, **kwargs):
    """Call function and keep its wall time in times[label], in seconds."""
    began = time.monotonic()
    try:
        return function(*args, **kwargs)
    finally:
        times[label] = time.monotonic() - began


SOURCES = {"vco": "osc bench at this corner (schematic)",
           "port": "osc bench control-port AC at this corner (schematic)",
           "pump": "pump bench, all 32 codes, at this corner (schematic)",
           "filter": "lf block AC with the oscillator on vtune at this corner (schematic)",
           "pfd reset": "pfd block both-on time at this corner (schematic)",
           "force switch": "lf block DC resistance with force on at this corner (schematic)",
           "balance": "pfd and cp blocks, charge and sign over a rising phase ramp and sign over a falling one "
                      "with the bleed off, trim 18 at 0.6 V, at this corner (schematic)"}


def oscillator_point(header, netlist, workdir, band, vtune):
    """One (band, vtune) point of the osc bench, in the band's own folder."""
    import osc

    try:
        return osc.measure_tuning((vtune,), bands=(band,), header=header, netlist=netlist,
                                  workdir=workdir / f"osc_band{band}")
    except osc.BenchFailure as exc:
        raise ModelFailure(f"oscillator bench failed: {exc}") from None


def submit_blocks(pool, slots, times, header, netlist, workdir):
    """Every block measurement of the corner as a future, the longest first."""
    import osc

    ends = []

    def measured(label, function, *args):
        try:
            return timed(times, label, function, *args)
        finally:
            ends.append(time.monotonic())

    def job(rank, label, function, *args):
        return pool.submit(slots.run, rank, measured, label, function, *args)

    # The band folders get their .spiceinit before three points share each.
    for band in range(8):
        (workdir / f"osc_band{band}").mkdir(exist_ok=True)
        osc.spice_init(workdir / f"osc_band{band}")
    jobs = {"balance": job(RANK_DRAWS, "balance", measure_balance, header, netlist, workdir)}
    jobs["pump"] = job(RANK_DRAWS, "pump", measure_pump, header, netlist, workdir)
    jobs["points"] = {(band, vtune): job(RANK_DRAWS, f"osc band {band} at {vtune:.2f} V", oscillator_point,
                                         header, netlist, workdir, band, vtune)
                      for band in range(8) for vtune in FIT_VTUNES}
    jobs["port"] = job(RANK_DRAWS, "port", control_port, header, netlist, workdir)
    jobs["filter"] = job(RANK_DRAWS, "filter", measure_filter, header, netlist, workdir)
    jobs["pfd"] = job(RANK_RUNS, "pfd reset", measure_pfd_reset, header, netlist, workdir)

    # the filter result is awaited before the force run asks for a slot
    jobs["force"] = pool.submit(lambda: slots.run(RANK_RUNS, measured, "force switch", measure_force_switch,
                                                  header, netlist, workdir, jobs["filter"].result()))
    jobs["ends"] = ends
    return jobs


def tuning_curve(points, times):
    """Frequencies of the oscillator points, with their times summed by band."""
    curve = {}
    for job in points.values():
        curve.update(job.result())
    for band in sorted({band for band, _ in points}):
        labels = [f"osc band {band} at {vtune:.2f} V" for other, vtune in points if other == band]
        times[f"osc band {band}"] = sum(times.pop(label) for label in labels)
    return curve


def corner_parameters(header, netlist, workdir):
    """Fitted oscillator, control port, pump and filter for the corner, two simulations at a time."""
    times = {}
    began = time.monotonic()
    slots = Slots(SIMULATIONS)
    with ThreadPoolExecutor(max_workers=BLOCK_THREADS) as pool:
        try:
            jobs = submit_blocks(pool, slots, times, header, netlist, workdir)
            corner = {"bands": fit_tuning(tuning_curve(jobs["points"], times)),
                      "port_pole_hz": jobs["port"].result(), "pump": jobs["pump"].result(),
                      "filter": jobs["filter"].result(), **jobs["balance"].result(), **jobs["pfd"].result(),
                      **jobs["force"].result()}
        except BaseException:
            slots.stop()
            raise
    times["blocks"] = time.monotonic() - began
    corner["times_s"] = times
    corner["sources"] = dict(SOURCES)
    return corner


def verilog_a_parameters(corner):
    """Model parameters of vco_behav and lf_behav for the corner."""
    vco = {}
    for band, fit in corner["bands"].items():
        for name in ("fc", "kv", "kq", "kc"):
            vco[f"{name}{band}"] = float(fit[name])
    vco["vfit"] = VFIT_V
    vco["vlow"] = VLOW_V
    vco["vhigh"] = VHIGH_V
    # The port's pole sits in lf_behav with its load, so the oscillator's
    # own pole keeps its default, far out of band, and is not counted twice.
    if not has_load(corner["filter"]):
        raise ModelFailure("the behavioural runs need the varactor port's rl and cl in the filter")
    lf = {key: _positive(key, value, allow_zero=key in ("c2", "r3", "c3"))
          for key, value in network(corner["filter"]).items()}
    lf["rsw"] = _positive("force_switch_ohm", corner["force_switch_ohm"])
    return {"vco_behav": vco, "lf_behav": lf}


def loop_port(corner):
    """Port pole for the linear loop, or None when the filter carries the port's load."""
    return None if has_load(corner["filter"]) else corner["port_pole_hz"]


# ------------------------------------------------------------------
# Calibration draws
# ------------------------------------------------------------------

def gain_at(bands):
    """Kv at the lock point as a function of the output frequency."""
    def kv_hz_v(freq_hz):
        band, vtune = lock_point(bands, float(freq_hz))
        return float(band_gain(bands[band], vtune))
    return kv_hz_v


SIGN_THRESHOLD_KEYS = {1: "sign_threshold_s", 0: "sign_threshold_late_s"}


def sign_offset_periods(corner, held, f_vco_hz=N_TARGET * F_REF_HZ):
    """Phase in VCO periods by which FB must lead the pump's balance point for the sign to turn.

    With sign 1 held the sign turns at the early-to-late threshold, with
    sign 0 held at the late-to-early one.
    """
    if held not in SIGN_THRESHOLD_KEYS or isinstance(held, bool):
        raise ModelFailure(f"the held sign is 0 or 1, got {held!r}")
    try:
        offset = (float(corner["balance_s"]) - float(corner[SIGN_THRESHOLD_KEYS[held]])) * float(f_vco_hz)
    except (TypeError, ValueError) as exc:
        raise ModelFailure(f"garbled sign threshold or balance: {exc}") from None
    if not np.isfinite(offset):
        raise ModelFailure(f"sign offset with sign {held} held is not finite")
    return offset


def draw_plant(corner):
    plant = {**network(corner["filter"]), "icp_a": list(corner["pump"]["icp_a"]),
             "kv_hz_v": gain_at(corner["bands"]), "sign_offset": sign_offset_periods(corner, 1),
             "sign_offset_late": sign_offset_periods(corner, 0)}
    if not has_load(corner["filter"]):
        plant["port_pole_hz"] = corner["port_pole_hz"]
    return plant


def channel_of(draw):
    """Integer part and 20-bit fraction word of a draw's channel."""
    try:
        n = float(draw["n"])
        frac = draw["frac"]
    except (KeyError, TypeError, ValueError):
        raise ModelFailure(f"draw without a channel: {draw!r}") from None
    integer = int(np.floor(n + 1e-12))
    if isinstance(frac, (int, np.integer)) and not isinstance(frac, bool):
        word = int(frac)
    elif 0 <= float(frac) < 1:
        word = int(round(float(frac) * 2**FRAC_BITS))
    else:
        raise ModelFailure(f"draw fraction {frac!r} is neither a word nor below 1")
    if not (0 <= word < 2**FRAC_BITS and 23 <= integer <= 31):
        raise ModelFailure(f"draw channel N {n!r}, fraction {frac!r} is out of range")
    if abs(integer + word / 2**FRAC_BITS - n) > 1e-6 and abs(n - integer) > 1e-9:
        raise ModelFailure(f"draw N {n!r} and fraction {frac!r} disagree")
    return integer, word


def calibration_draws(corner, count=DRAW_COUNT, seed=DRAW_SEED):
    """Draws of the calibration model over loop gain and passive spread, and their summary."""
    sys.path.insert(0, str(MODEL))
    try:
        import cal_table

        draws = cal_table.calibration_draws(draw_plant(corner), count, seed)
        summary = cal_table.draw_summary(draws)
    except ModelFailure:
        raise
    except Exception as exc:
        raise ModelFailure(f"calibration draws failed: {type(exc).__name__}: {exc}") from None
    if len(draws) != count:
        raise ModelFailure(f"{len(draws)} calibration draws, {count} asked for")
    for draw in draws:
        channel_of(draw)
        _positive("bw_hz", draw["bw_hz"])
        _positive("peaking_db", draw["peaking_db"], allow_zero=True)
    return draws, summary


def channel_subset(corner):
    """The search model on the fixed channel subset of the corner's plant, and its summary."""
    sys.path.insert(0, str(MODEL))
    try:
        import cal_table

        draws = cal_table.channel_subset(draw_plant(corner))
        summary = cal_table.draw_summary(draws)
    except ModelFailure:
        raise
    except Exception as exc:
        raise ModelFailure(f"channel subset failed: {type(exc).__name__}: {exc}") from None
    for draw in draws:
        _positive("bw_hz", draw["bw_hz"])
        _positive("peaking_db", draw["peaking_db"], allow_zero=True)
    return draws, summary


def plant_calibrations(corner, draws):
    """The search model on the corner's own plant (loop gain 1, its passives) at each draw's channel and seed."""
    sys.path.insert(0, str(MODEL))
    try:
        import cal_table

        plant = draw_plant(corner)
        return [cal_table.calibrate_at(plant, *channel_of(draw), int(draw["dither_seed"])) for draw in draws]
    except ModelFailure:
        raise
    except Exception as exc:
        raise ModelFailure(f"calibration on the corner's plant failed: {type(exc).__name__}: {exc}") from None


def rtl_seed(dither_seed):
    """LFSR seed of the RTL for a draw's dither seed, never zero."""
    return int(dither_seed) % (2**23 - 1) + 1


def pick_runs(draws, count):
    """Draws for the behavioural runs: the worst bandwidth first, then the spread of channels and signs."""
    if not draws:
        return []
    order = [max(range(len(draws)), key=lambda k: abs(draws[k]["bw_hz"] - BW_TARGET_HZ)),
             max(range(len(draws)), key=lambda k: draws[k]["peaking_db"]),
             min(range(len(draws)), key=lambda k: draws[k]["n"]),
             max(range(len(draws)), key=lambda k: draws[k]["n"])]
    order += [k for k in range(len(draws)) if draws[k].get("step_sign") != draws[order[0]].get("step_sign")]
    order += list(range(len(draws)))
    chosen = []
    for k in order:
        if k not in chosen:
            chosen.append(k)
        if len(chosen) == count:
            break
    return [draws[k] for k in chosen]


# ------------------------------------------------------------------
# Behavioural run
# ------------------------------------------------------------------

def compile_models(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("vco", "lf"):
        result = subprocess.run(["openvaf", str(MODEL / f"{name}.va"), "-o", str(folder / f"{name}.osdi")],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelFailure(f"openvaf failed on {name}.va: {result.stdout[-500:]}{result.stderr[-500:]}")


def control_parameters(integer=INTEGER_PART, frac=FRAC_WORD, dither_seed=None, preset_from_pins=False):
    """Icarus parameter overrides for cosim_top."""
    words = [f"-Pcosim_top.INTEGER_PART={int(integer)}", f"-Pcosim_top.FRAC={int(frac)}",
             f"-Pcosim_top.PRESET_FROM_PINS={int(bool(preset_from_pins))}"]
    if dither_seed is not None:
        seed = int(dither_seed)
        if not 0 < seed < 2**23:
            raise ModelFailure(f"dither seed {seed} does not fit the 23-bit LFSR or is zero")
        words.append(f"-Pcosim_top.DITHER_SEED={seed}")
    return " ".join(words)


def build_control(folder, parameters="-Pcosim_top.PRESET_FROM_PINS=1"):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["make", "-s", "-B", "-C", str(RTL), "cosim", f"OUT={folder}",
                             f"PARAMETERS={parameters}"], capture_output=True, text=True)
    image = folder / "cosim_top.vvp"
    if result.returncode != 0 or not image.is_file():
        raise ModelFailure(f"cannot build the logic image: {result.stdout[-500:]}{result.stderr[-500:]}")
    return image


def model_card(name, kind, values):
    # ngspice drops the first parameter when the type touches the bracket
    fields = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    return f".model {name} {kind} ({fields})"


def reference_source(step_at_s=None, step_s=0.0):
    """REF as a 150 MHz pulse, optionally delayed by step_s from step_at_s on."""
    pulse = f"pulse(0 1 {{delay}} 20p 20p {0.5 / F_REF_HZ - 20e-12:.6g} {1 / F_REF_HZ:.9g})"
    if step_at_s is None:
        return f"vref   refa   0 {pulse.format(delay='1n')}"
    return "\n".join([
        f"vearly early  0 {pulse.format(delay='1n')}",
        f"vlate  late   0 {pulse.format(delay=f'{1e-9 + step_s:.6g}')}",
        f"bref   refa   0 v = time < {step_at_s:.6g} ? v(early) : v(late)"])


def stepped_source(name, values, indent=7):
    """B-source lines giving values[code] on node v(code), flat within 0.45 of each code."""
    # A pwl table costs about a sixth of the run less than a sum of u() steps.
    points = []
    for code, value in enumerate(values):
        points += [f"{code - 0.45:g},{value:.7g}", f"{code + 0.45:g},{value:.7g}"]
    rows = [", ".join(points[start:start + 4]) for start in range(0, len(points), 4)]
    lines = [f"b{name:<5} {name:<6} 0 v = pwl(v(code),"]
    lines += ["+" + " " * indent + row + ("," if k < len(rows) - 1 else ")") for k, row in enumerate(rows)]
    return "\n".join(lines)


def write_deck(folder, corner, image, osdi_folder, result_file, name, preset_band=0, preset_trim=16,
               skip_band=False, skip_cal=False, stop_s=STOP_S, ref_source=None):
    template = Template((MODEL / "loop_behav.cir").read_text())
    params = verilog_a_parameters(corner)
    pump = corner["pump"]
    values = {
        "osdi_dir": osdi_folder, "model_dir": MODEL, "control_vvp": image,
        "ref_source": ref_source or reference_source(),
        "skip_band": "strap1" if skip_band else "strap0", "skip_cal": "strap1" if skip_cal else "strap0",
        "reset_time": "20n", "reset_end": f"{RESET_END_S:.6g}", "vmid": VMID_V,
        "treset": f"{_positive('pfd_reset_s', corner['pfd_reset_s']):.6g}",
        "rsw": f"{_positive('force_switch_ohm', corner['force_switch_ohm']):.6g}",
        "mismatch": f"{pump['mismatch']:.6g}",
        "tclk": f"{_positive('sign_clock_s', corner['sign_clock_s']):.6g}",
        "tdata": f"{_positive('sign_data_s', corner['sign_data_s']):.6g}",
        "tlate": f"{_positive('sign_data_late_s', corner['sign_data_late_s']):.6g}",
        "tzero": f"{-float(corner['balance_s']):.6g}",
        "tboth": f"{_positive('pfd_both_on_s', corner['pfd_both_on_s']):.6g}",
        "pump_table": stepped_source("icp", pump["icp_a"]) + "\n" + stepped_source("ibleed", pump["bleed_a"]),
        "vco_model": model_card("oscillator", "vco_behav", params["vco_behav"]),
        "save_step": f"{SAVE_STEP_S:.6g}", "stop_time": f"{stop_s:.6g}", "max_step": f"{MAX_STEP_S:.6g}",
        "result_file": result_file,
    }
    for key, value in params["lf_behav"].items():
        if key != "rsw":
            values[key] = f"{value:.6g}"
    for bit in range(3):
        values[f"preset_band{bit}"] = "strap1" if (preset_band >> bit) & 1 else "strap0"
    for bit in range(5):
        values[f"preset_trim{bit}"] = "strap1" if (preset_trim >> bit) & 1 else "strap0"
    deck = folder / f"{name}.cir"
    deck.write_text(template.substitute(values))
    return deck


RESULT_COLUMNS = ("phase", "vtune", "t4", "t3", "t2", "t1", "t0", "b2", "b1", "b0", "lock", "force")


def read_run(path):
    path = Path(path)
    data = load_result(path, "run result")
    if data.shape[0] < 10 or data.shape[1] != 2 * len(RESULT_COLUMNS):
        raise ModelFailure(f"run result {path} has shape {data.shape}, "
                           f"expected {2 * len(RESULT_COLUMNS)} columns")
    if not np.all(np.isfinite(data)):
        raise ModelFailure(f"run result {path} holds non-finite values")
    run = {"time": data[:, 0]}
    for index, name in enumerate(RESULT_COLUMNS):
        run[name] = data[:, 2 * index + 1]
    if np.any(np.diff(run["time"]) <= 0):
        raise ModelFailure(f"run result {path} has non-increasing time")
    return run


def code_at(run, names, before_s=None):
    index = -1 if before_s is None else int(np.searchsorted(run["time"], before_s)) - 1
    bits = [run[name][index] > 0.5 for name in names]
    return sum(int(bit) << (len(bits) - 1 - k) for k, bit in enumerate(bits))


def code_at_end(run, names):
    return code_at(run, names)


def frequency_error_ppm(time_s, phase_cycles, target_hz, window_s=LOCK_WINDOW_S):
    """Mean-frequency error over a sliding window, keyed to the window's end."""
    ends = time_s >= time_s[0] + window_s
    starts = np.interp(time_s[ends] - window_s, time_s, phase_cycles)
    mean = (phase_cycles[ends] - starts) / window_s
    return time_s[ends], (mean / target_hz - 1.0) * 1e6


def lock_time_s(time_s, phase_cycles, target_hz, start_s=0.0, tolerance_ppm=LOCK_PPM,
                window_s=LOCK_WINDOW_S, hold_s=LOCK_HOLD_S):
    """Time from start_s until the frequency stays within tolerance to the end, or None."""
    time_s = np.asarray(time_s, dtype=float)
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    if time_s.shape != phase_cycles.shape or time_s.size < 3:
        raise ModelFailure("lock time needs matching time and phase arrays")
    ends, error = frequency_error_ppm(time_s, phase_cycles, target_hz, window_s)
    if ends.size == 0:
        raise ModelFailure("run is shorter than one frequency window")
    outside = np.nonzero(np.abs(error) > tolerance_ppm)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= ends.size or ends[-1] - ends[first] < hold_s:
        return None
    return float(ends[first] - start_s)


def flag_error_ppm(time_s, phase_cycles, target_hz, flag_s, until_s, window_s=LOCK_WINDOW_S):
    """Frequency error at the lock flag's rise and the largest after it up to until_s, in ppm.

    Both are read on the sliding window of the lock time, keyed to its end,
    so a flag raised before the loop is within 10 ppm reads above 10 here.
    """
    time_s = np.asarray(time_s, dtype=float)
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    if time_s.shape != phase_cycles.shape or time_s.size < 3:
        raise ModelFailure("flag error needs matching time and phase arrays")
    ends, error = frequency_error_ppm(time_s, phase_cycles, target_hz, window_s)
    if ends.size == 0 or not (np.isfinite(flag_s) and np.isfinite(until_s)):
        raise ModelFailure("flag error needs a run longer than one window and finite times")
    if not ends[0] <= flag_s < until_s <= ends[-1]:
        raise ModelFailure(f"flag at {flag_s * 1e6:.3f} us and end at {until_s * 1e6:.3f} us are not "
                           f"within the windowed run, {ends[0] * 1e6:.3f} to {ends[-1] * 1e6:.3f} us")
    after = (ends >= flag_s) & (ends <= until_s)
    worst = float(np.max(np.abs(error[after]))) if np.any(after) else 0.0
    at_rise = float(np.interp(flag_s, ends, error))
    return at_rise, max(worst, abs(at_rise))


def step_response(time_s, phase_cycles, step_at_s, step_s, f_vco_hz, fit_s=1e-6):
    """Unit response of the VCO phase to a REF delay of step_s at step_at_s, drift removed."""
    time_s = np.asarray(time_s, dtype=float)
    phase_cycles = np.asarray(phase_cycles, dtype=float)
    before = (time_s > step_at_s - fit_s) & (time_s <= step_at_s)
    after = time_s >= step_at_s
    if np.count_nonzero(before) < 10 or np.count_nonzero(after) < 10:
        raise ModelFailure("run does not cover the phase step and the second before it")
    drift = np.polyfit(time_s[before], phase_cycles[before], 1)
    response = (phase_cycles[after] - np.polyval(drift, time_s[after])) / (-step_s * f_vco_hz)
    return time_s[after] - step_at_s, response


def simulate(folder, corner, image, osdi_folder, name, **deck_options):
    result_file = f"{name}.txt"
    deck = write_deck(folder, corner, image, osdi_folder, result_file, name, **deck_options)
    log = folder / f"{name}.log"
    (folder / result_file).unlink(missing_ok=True)
    began = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelFailure(f"ngspice ran over {RUN_TIMEOUT_S} s on {deck}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelFailure(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    run = read_run(folder / result_file)
    run["cpu_s"] = time.monotonic() - began
    run["windows"] = two_sided_windows(result.stdout)
    return run


TWO_SIDED = re.compile(r"^cosim: two-sided count (\d+) limit (\d+) restart ([01]) at ([0-9.]+) us$")


def two_sided_windows(log):
    """(count, limit, restart, time in us) of every step 5 window the logic printed, in order."""
    windows = []
    for line in log.splitlines():
        if line.startswith("cosim: two-sided"):
            match = TWO_SIDED.match(line.strip())
            if not match:
                raise ModelFailure(f"unparsed line of the logic: {line!r}")
            windows.append((int(match.group(1)), int(match.group(2)), match.group(3) == "1",
                            float(match.group(4))))
    return windows


def step_check(run, corner, band, trim, n_value, step_at_s, step_s):
    """Linear loop at the run's band, trim and Vtune against its phase step."""
    settled = (run["time"] > step_at_s - LOCK_WINDOW_S) & (run["time"] <= step_at_s)
    vtune = float(np.mean(run["vtune"][settled]))
    kv = float(band_gain(corner["bands"][band], vtune))
    icp = pump_current(corner["pump"], trim)
    port = loop_port(corner)
    times, response = step_response(run["time"], run["phase"], step_at_s, step_s, n_value * F_REF_HZ)
    error = model_error_pct(times, response, icp, kv, n_value, corner["filter"], port)
    return {"times": times, "response": response, "error_pct": error, "kv": kv, "icp": icp,
            "vtune": vtune, **loop_figures(icp, kv, n_value, corner["filter"], port_pole_hz=port)}


def run_channel(corner, workdir, name, integer=INTEGER_PART, frac=FRAC_WORD, dither_seed=None,
                step_at_s=STEP_AT_S, step_s=PHASE_STEP_S, stop_s=STOP_S):
    """Start-up from reset with band search and calibration, then a REF phase step."""
    folder = workdir / name
    osdi_folder = folder / "osdi"
    compile_models(osdi_folder)
    spice_init(folder, RUN_SETTINGS)
    image = build_control(folder, control_parameters(integer, frac, dither_seed))
    step_at_s = round(step_at_s * F_REF_HZ) / F_REF_HZ
    run = simulate(folder, corner, image, osdi_folder, name, stop_s=stop_s,
                   ref_source=reference_source(step_at_s, step_s))
    n_value = integer + frac / 2**FRAC_BITS
    trim = code_at(run, ("t4", "t3", "t2", "t1", "t0"), step_at_s)
    band = code_at(run, ("b2", "b1", "b0"), step_at_s)
    before = run["time"] <= step_at_s
    lock = lock_time_s(run["time"][before], run["phase"][before], n_value * F_REF_HZ, start_s=RESET_END_S)
    flag = np.nonzero(run["lock"][before] > 0.5)[0]
    flag_error, flag_worst = None, None
    if flag.size:
        flag_error, flag_worst = flag_error_ppm(run["time"], run["phase"], n_value * F_REF_HZ,
                                                float(run["time"][flag[0]]), step_at_s)
    check = step_check(run, corner, band, trim, n_value, step_at_s, step_s)
    return {"name": name, "integer": integer, "frac": frac, "n": n_value, "dither_seed": dither_seed,
            "trim": trim, "band": band, "lock_s": lock, "cpu_s": run["cpu_s"], "windows": run["windows"],
            "flag_s": float(run["time"][flag[0]] - RESET_END_S) if flag.size else None,
            "flag_error_ppm": flag_error, "flag_worst_ppm": flag_worst,
            **{key: value for key, value in check.items() if key not in ("times", "response")}}


def behavioural_phase_step(corner, workdir, band, trim, n_integer=26, step_s=200e-12,
                           step_at_s=15e-6, stop_s=21e-6, frac=0, dither_seed=None):
    """Unit phase-step response of the behavioural loop at a fixed band and trim, and the model's gap.

    Band search and calibration are skipped. At a fractional channel the
    MASH runs with its dither, and its noise stays in the response.
    """
    folder = workdir / "step"
    osdi_folder = folder / "osdi"
    compile_models(osdi_folder)
    spice_init(folder, RUN_SETTINGS)
    image = build_control(folder, control_parameters(n_integer, frac, dither_seed, preset_from_pins=True))
    step_at_s = round(step_at_s * F_REF_HZ) / F_REF_HZ
    run = simulate(folder, corner, image, osdi_folder, "step", preset_band=band, preset_trim=trim,
                   skip_band=True, skip_cal=True, stop_s=stop_s,
                   ref_source=reference_source(step_at_s, step_s))
    n_value = n_integer + frac / 2**FRAC_BITS
    return step_check(run, corner, band, trim, n_value, step_at_s, step_s)


# ------------------------------------------------------------------
# Noise budget
# ------------------------------------------------------------------

# The budget's transfers are the model's own loop, so their bandwidths
# differ only by the two bandwidth searches.
BUDGET_BW_TOLERANCE = 0.02


def budget_module():
    sys.path.insert(0, str(BUDGET))
    import noise_budget

    return noise_budget


def start_noise_budget(pool, slots, header, netlist, workdir, band, vtune, kv_hz_per_v=None):
    """The budget's runs at the lock point, started before the trim is known, in its own folder.

    Given the band fit's Kv at the lock point, the budget takes it in place
    of its own two Kv runs. At ss that moved jitter_ps from 0.7685 to 0.7677 ps
    (Kv 208.6 against 210.3 MHz/V, schematic, the budget's runs of the
    standalone bench reused).
    """
    module = budget_module()
    folder = Path(workdir) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    try:
        corner = module.Corner(str(header), str(netlist), str(folder), slot=lambda: slots.held(RANK_BUDGET))
    except module.BudgetFailure as exc:
        raise ModelFailure(f"noise budget failed: {exc}") from None
    return corner, pool.submit(module.lock_point_runs, corner, int(band), float(vtune), N_TARGET, kv_hz_per_v)


def budget_loop(corner, band, vtune, trim, n=N_TARGET):
    """The calibrated loop at the lock point as the noise budget takes it, with the model's bandwidth."""
    filt = {key: float(value) for key, value in network(corner["filter"]).items()}
    icp = pump_current(corner["pump"], trim)
    kv = float(band_gain(corner["bands"][band], vtune))
    figures = loop_figures(icp, kv, n, filt, port_pole_hz=loop_port(corner))
    return {"trim": int(trim), "icp_a": icp, "kv_hz_per_v": kv, "n": float(n), "filter": filt,
            "port_pole_hz": _positive("port_pole_hz", corner["port_pole_hz"]), "bw_hz": figures["bw_hz"]}


def budget_bandwidth_gap(budget_hz, model_hz, tolerance=BUDGET_BW_TOLERANCE):
    """Relative gap of the budget's bandwidth to the model's, refused beyond the tolerance."""
    budget_hz = _positive("budget bandwidth", budget_hz)
    model_hz = _positive("model bandwidth", model_hz)
    gap = budget_hz / model_hz - 1.0
    if abs(gap) > tolerance:
        raise ModelFailure(f"the noise budget's loop has {budget_hz / 1e6:.4f} MHz of bandwidth against the "
                           f"model's {model_hz / 1e6:.4f} MHz ({gap * 100:+.2f} %, limit {tolerance * 100:g} %)")
    return gap


def finish_noise_budget(budget_corner, lock_runs, loop, mismatch):
    """Jitter through the calibrated loop, from the lock-point runs and the runs at its trim."""
    module = budget_module()
    try:
        point = lock_runs.result()
        at_trim = module.trim_runs(budget_corner, loop["trim"], point["vtune"], loop["icp_a"])
        result = module.estimate(budget_corner, point, at_trim, loop, float(mismatch))
    except ModelFailure:
        raise
    except Exception as exc:
        budget_corner.stopped = True
        raise ModelFailure(f"noise budget failed: {type(exc).__name__}: {exc}") from None
    result["bandwidth_gap"] = budget_bandwidth_gap(result["bandwidth_hz"], loop["bw_hz"])
    return result


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def describe(corner, corner_name):
    for block, source in corner["sources"].items():
        print(f"# {block}: {source}")
    print(f"# control port pole {corner['port_pole_hz'] / 1e6:.3f} MHz")
    print(f"# sign turns 1 to 0 with FB {corner['sign_threshold_s'] * 1e12:+.1f} ps late and 0 to 1 with FB "
          f"{corner['sign_threshold_late_s'] * 1e12:+.1f} ps late; the pump's charge a cycle is zero with FB "
          f"{corner['balance_s'] * 1e12:+.1f} ps late (bleed off, trim {corner['balance_point'][0]}, "
          f"{corner['balance_point'][1]:g} V)")
    print(f"#   so the search model reads the sign {sign_offset_periods(corner, 1):+.4f} VCO periods off the balance "
          f"point with sign 1 held and {sign_offset_periods(corner, 0):+.4f} with sign 0 held; pfd_behav takes "
          f"tclk {corner['sign_clock_s'] * 1e12:.1f} ps, tdata {corner['sign_data_s'] * 1e12:.1f} ps and tlate "
          f"{corner['sign_data_late_s'] * 1e12:.1f} ps")
    print(f"# pfd both-on time {corner['pfd_both_on_s'] * 1e12:.1f} ps, so treset {corner['pfd_reset_s'] * 1e12:.1f} ps; "
          f"force switch {corner['force_in_ohm']:.1f} Ohm at in, so rsw {corner['force_switch_ohm']:.1f} Ohm")
    pump = corner["pump"]
    icp = pump["icp_a"]
    print(f"# pump Icp {icp[0] * 1e6:.1f} uA at code 0, {icp[15] * 1e6:.1f} at 15, {icp[16] * 1e6:.1f} at 16, "
          f"{icp[31] * 1e6:.1f} at 31 (ratio {icp[31] / icp[0]:.3f}), worst up/down mismatch "
          f"{pump['mismatch_updn'] * 100:+.2f} %, bleed {pump['bleedfrac'] * 100:.1f} % at code 16")
    filt = corner["filter"]
    print(f"# filter R {filt['r'] / 1e3:.3f} kOhm, C1 {filt['c1'] * 1e12:.1f} pF, "
          f"C2 {filt['c2'] * 1e12:.2f} pF, R3 {filt['r3'] / 1e3:.3f} kOhm, C3 {filt['c3'] * 1e12:.2f} pF, "
          f"zero {1 / (2 * np.pi * filt['r'] * filt['c1']) / 1e3:.1f} kHz")
    if has_load(filt):
        print(f"# varactor port on vtune RL {filt['rl'] / 1e3:.3f} kOhm, CL {filt['cl'] * 1e12:.3f} pF, "
              f"pole {1 / (2 * np.pi * filt['rl'] * filt['cl']) / 1e6:.2f} MHz (loaded filter AC, band "
              f"{LOAD_BAND} at {LOAD_VTUNE_V} V)")
    for band, fit in corner["bands"].items():
        print(f"# band {band}: {fit['fc'] / 1e9:.4f} GHz at {VFIT_V} V, Kv {fit['kv'] / 1e6:.1f} MHz/V")


def cal_gain_range():
    sys.path.insert(0, str(MODEL))
    import cal_table

    return f"{cal_table.GAIN_LOW} to {cal_table.GAIN_HIGH}"


def describe_draws(summary, corner_name):
    print(f"# model, corner {corner_name}: {summary['count']} calibration draws (seed {DRAW_SEED}) of the "
          "calibration search over loop gain and passive spread, on the linear loop with the varactor "
          "port's load")
    print(f"# loop gain {cal_gain_range()} of the design loop gain at mid trim, that is "
          f"{summary['plant_gain_low']:.3f} to {summary['plant_gain_high']:.3f} of this corner's plant")
    print(f"# draws outside 5 %: {summary['outside_5pct']}, outside 10 %: {summary['outside_10pct']}, "
          f"ending on a trim limit: {summary['at_limit']}, "
          f"bandwidth {summary['min_bw_hz'] / 1e6:.4f} to {summary['max_bw_hz'] / 1e6:.4f} MHz")
    for prefix, label in (("worst", "worst draw"), ("max_peaking", "highest peaking draw")):
        print(f"# {label}: N {summary[f'{prefix}_n']:.6f}, step sign {summary[f'{prefix}_step_sign']:+d}, "
              f"dither seed {summary[f'{prefix}_dither_seed']}, loop gain {summary[f'{prefix}_design_gain']:.3f} "
              f"of the design ({summary[f'{prefix}_gain']:.3f} of the plant), "
              f"passives {summary[f'{prefix}_passives']}, code {summary[f'{prefix}_code']} against "
              f"{summary[f'{prefix}_ideal_code']}")
    print(f"#   worst bandwidth {summary['worst_bw_hz'] / 1e6:.4f} MHz ({summary['worst_error_pct']:+.1f} %), "
          f"highest peaking {summary['max_peaking_db']:.3f} dB")
    describe_step5(summary, "draws")


def describe_step5(summary, label):
    if "both_max" in summary:
        print(f"# {label} within their limits: step 5's two-sided count at most {summary['both_max']} (N "
              f"{summary['both_max_n']:.6f}), {summary['both_over']} over its limit, loop phase at the window's "
              f"start at most {summary['both_phase_max']:.2f} VCO periods off the modulator's prediction")


def describe_subset(summary, corner_name):
    print(f"# model, corner {corner_name}: fixed channel subset, {summary['count']} calibrations of the search on "
          "this corner's plant (the band near 135/256 of N1 and channels near 0, 1/4, 1/2, 3/4 and 1)")
    print(f"# subset outside 5 %: {summary['outside_5pct']}, outside 10 %: {summary['outside_10pct']}, "
          f"ending with the trim-limit bit: {summary['at_limit']}, worst at N {summary['worst_n']:.6f}, "
          f"loop gain {summary['worst_design_gain']:g} of the design, passives {summary['worst_passives']}, "
          f"code {summary['worst_code']}, highest peaking {summary['max_peaking_db']:.3f} dB")
    describe_step5(summary, "subset calibrations")


def freq_word(integer, frac):
    """FREQ register word of a channel, as the logic holds it."""
    return f"0x{(int(integer) << FRAC_BITS) | int(frac):07X}"


def run_label(result):
    return f"{result['name']} (FREQ {freq_word(result['integer'], result['frac'])})"


def judged_sources(draws, chosen, nominal, results):
    """(label, record) of every calibration that the bandwidth and peaking figures judge."""
    labelled = [(f"calibration draw {k} (N {draw['n']:.6f}, dither seed {draw['dither_seed']})", draw)
                for k, draw in enumerate(draws)]
    labelled += [(f"search on the corner's plant at the channel of {run_label(result)}", draw)
                 for draw, result in zip(chosen, results)]
    labelled.append((f"search on the corner's plant at N {nominal['n']:.6f} (noise budget)", nominal))
    labelled += [(f"linear loop of {run_label(result)} at its trim {result['trim']}", result) for result in results]
    return labelled


def describe_run(result, corner_name, draw):
    lock = "none" if result["lock_s"] is None else f"{result['lock_s'] * 1e6:.2f} us"
    flag = "none" if result["flag_s"] is None else (
        f"{result['flag_s'] * 1e6:.2f} us ({result['flag_error_ppm']:+.2f} ppm there, at most "
        f"{result['flag_worst_ppm']:.2f} ppm after it)")
    gap = result["trim"] - int(draw["code"])
    print(f"# model, corner {corner_name}, behavioural run {result['name']}: FREQ "
          f"{freq_word(result['integer'], result['frac'])}, N {result['integer']} + "
          f"0x{result['frac']:05X}/2^20, step sign {draw['step_sign']:+d}, draw seed {draw['dither_seed']} "
          f"(LFSR seed {result['dither_seed']})")
    print(f"#   band {result['band']}, trim {result['trim']} against the model's {draw['code']} ({gap:+d}), "
          f"Vtune {result['vtune']:.3f} V, Kv {result['kv'] / 1e6:.1f} MHz/V, Icp {result['icp'] * 1e6:.1f} uA")
    print(f"#   linear loop at that trim: bandwidth {result['bw_hz'] / 1e6:.4f} MHz, peaking "
          f"{result['peaking_db']:.2f} dB, margin {result['margin_deg']:.1f} deg")
    print(f"#   10 ppm at {lock}, lock flag at {flag}, phase step against the linear loop "
          f"{result['error_pct']:.1f} % of the step, {result['cpu_s']:.0f} s")
    if not result["windows"]:
        print("#   step 5's two-sided window never opened in this run")
    else:
        print("#   step 5's two-sided count (limit " + str(result["windows"][0][1]) + "): " + "; ".join(
            f"{count}{' (attempt failed, restart)' if restart else ''} at {at_us:.2f} us"
            for count, _, restart, at_us in result["windows"]))


def record(path, corner_name, corner, results, draws_used, budget=None):
    rows = []
    for result, draw in zip(results, draws_used):
        rows.append({key: result[key] for key in ("name", "integer", "frac", "n", "dither_seed", "trim",
                                                  "band", "lock_s", "flag_s", "flag_error_ppm",
                                                  "flag_worst_ppm", "vtune", "kv", "icp",
                                                  "bw_hz", "peaking_db", "margin_deg", "error_pct", "cpu_s",
                                                  "windows")}
                    | {"model_code": int(draw["code"]), "draw_seed": int(draw["dither_seed"]),
                       "step_sign": int(draw["step_sign"])})
    Path(path).write_text(json.dumps({"corner": corner_name, "sources": corner["sources"],
                                      "port_pole_hz": corner["port_pole_hz"], "filter": corner["filter"],
                                      **{key: corner[key] for key in ("pfd_reset_s", "pfd_both_on_s",
                                                                      "force_switch_ohm", "force_in_ohm",
                                                                      "sign_threshold_s", "sign_threshold_late_s",
                                                                      "balance_s")},
                                      "runs": rows, **({"budget_loop": budget} if budget else {})},
                                     indent=1, default=lambda value: value.item()))


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="behavioural loop fitted at the corner")
    parser.add_argument("--linear-only", action="store_true", help="fit and print the linear loop only")
    parser.add_argument("--trim", type=int, default=16, help="trim code for --linear-only")
    parser.add_argument("--step-check", metavar="BAND,TRIM",
                        help="compare the behavioural phase step with the linear model instead")
    parser.add_argument("--extra-runs", type=int, default=int(os.environ.get("MODEL_EXTRA_RUNS", "0")),
                        help="behavioural runs beyond the first, at other draws (make model-runs)")
    arguments = parser.parse_args()
    corner_name = os.environ.get("SIGNOFF_CORNER", "unknown")
    began = time.monotonic()
    try:
        header, netlist, workdir = environment()
        if arguments.linear_only or arguments.step_check:
            corner = corner_parameters(header, netlist, workdir)
            describe(corner, corner_name)
            port = loop_port(corner)
        if arguments.linear_only:
            band, vtune = lock_point(corner["bands"], N_TARGET * F_REF_HZ)
            kv = float(band_gain(corner["bands"][band], vtune))
            figures = loop_figures(pump_current(corner["pump"], arguments.trim), kv, N_TARGET,
                                   corner["filter"], port_pole_hz=port)
            print(f"# model, corner {corner_name}, linear loop at trim {arguments.trim}, band {band}, "
                  f"Vtune {vtune:.3f} V, Kv {kv / 1e6:.1f} MHz/V: bandwidth {figures['bw_hz'] / 1e6:.3f} MHz, "
                  f"peaking {figures['peaking_db']:.2f} dB, margin {figures['margin_deg']:.1f} deg")
            return 0
        if arguments.step_check:
            band, trim = (int(value) for value in arguments.step_check.split(","))
            check = behavioural_phase_step(corner, workdir, band, trim, INTEGER_PART, frac=FRAC_WORD)
            print(f"# model, corner {corner_name}, band {band}, trim {trim}: Vtune {check['vtune']:.3f} V, "
                  f"Kv {check['kv'] / 1e6:.1f} MHz/V, linear bandwidth {check['bw_hz'] / 1e6:.3f} MHz, "
                  f"behavioural step against linear model {check['error_pct']:.1f} % of the step")
            return 0

        times = {}
        slots = Slots(SIMULATIONS)
        noise_corner = None
        with ThreadPoolExecutor(max_workers=BLOCK_THREADS) as pool:
            try:
                # blocks, with the budget's lock-point runs as soon as the bands are fitted
                jobs = submit_blocks(pool, slots, times, header, netlist, workdir)
                bands = fit_tuning(tuning_curve(jobs["points"], times))
                band, vtune = lock_point(bands, N_TARGET * F_REF_HZ)
                noise_corner, lock_runs = start_noise_budget(pool, slots, header, netlist, workdir, band, vtune,
                                                             float(band_gain(bands[band], vtune)))
                corner = {"bands": bands, "port_pole_hz": jobs["port"].result(), "pump": jobs["pump"].result(),
                          "filter": jobs["filter"].result(), **jobs["balance"].result()}

                # draws while the pfd and force runs finish
                draws, summary = timed(times, "draws", calibration_draws, corner)
                subset, subset_summary = timed(times, "channel subset", channel_subset, corner)
                corner.update(**jobs["pfd"].result(), **jobs["force"].result())
                corner["times_s"] = times
                corner["sources"] = dict(SOURCES)
                times["blocks"] = max(jobs["ends"]) - began
                describe(corner, corner_name)
                describe_draws(summary, corner_name)
                describe_subset(subset_summary, corner_name)
                # The behavioural runs and the noise budget have the corner's own
                # plant, so their model codes come from the search at loop gain 1
                # with the corner's passives, at the picked draws' channels.
                chosen = timed(times, "plant draws", plant_calibrations, corner,
                               pick_runs(draws, 1 + arguments.extra_runs)
                               + [{"n": integer + word / 2**FRAC_BITS, "frac": word, "dither_seed": DRAW_SEED}
                                  for integer, word in LOCK_WORDS])
                channels = [(*channel_of(draw), rtl_seed(draw["dither_seed"])) for draw in chosen]
                nominal = plant_calibrations(corner, [{"n": N_TARGET, "frac": FRAC_WORD,
                                                       "dither_seed": DRAW_SEED}])[0]
                trim = int(nominal["code"])
                ranks = [RANK_DRAWS] * (len(channels) - 1) + [RANK_LAST]
                runs = [pool.submit(slots.run, rank, timed, times, f"run{k}", run_channel, corner, workdir,
                                    f"run{k}", *channel)
                        for k, (rank, channel) in enumerate(zip(ranks, channels))]
                loop = budget_loop(corner, band, vtune, trim)
                noise = pool.submit(finish_noise_budget, noise_corner, lock_runs, loop,
                                    corner["pump"]["mismatch_updn"])
                results = [job.result() for job in runs]
                jitter = noise.result()
            except BaseException:
                slots.stop()
                if noise_corner is not None:
                    noise_corner.stopped = True
                raise
        times["noise budget"] = jitter["run_time_s"]
        for result, draw in zip(results, chosen):
            describe_run(result, corner_name, draw)
        record(workdir / "runs.json", corner_name, corner, results, chosen,
               {**loop, "band": band, "vtune": vtune, "budget_bw_hz": jitter["bandwidth_hz"]})
    except ModelFailure as exc:
        print(f"loop model failed: {exc}", file=sys.stderr)
        return 1

    print("# bw_mhz and peaking_db: worst of the calibration draws, the search on the corner's own plant "
          "and the behavioural runs' linear loop at their calibrated codes (model fitted to schematic blocks "
          "at this corner)")
    judged = judged_sources(draws, chosen, nominal, results)
    source, value = worst_source(judged, "bw_hz", lambda hz: abs(hz - BW_TARGET_HZ))
    print(f"# bw_mhz from the {source}")
    print(f"bw_mhz = {value / 1e6:.4f}")
    source, value = worst_source(judged, "peaking_db", lambda db: db)
    print(f"# peaking_db from the {source}")
    print(f"peaking_db = {value:.3f}")
    print("# channel_worst_pct: bandwidth error of the fixed channel subset's worst calibration, in percent "
          f"of 1.5 MHz (model), at N {subset_summary['worst_n']:.6f}")
    print(f"channel_worst_pct = {subset_summary['worst_error_pct']:.2f}")
    print("# jitter_ps is the noise budget's estimate from device .noise and simulated "
          "sensitivities at this corner, not from the behavioural runs")
    print("# jitter shares (ps): " + ", ".join(
        f"{key[len('jitter_'):-len('_ps')]} {value:.3f}" for key, value in jitter.items()
        if key.startswith("jitter_") and key.endswith("_ps") and key != "jitter_ps"))
    print(f"# noise budget at N {N_TARGET:.6f}: band {band}, Vtune {vtune:.3f} V and trim {trim} from the search "
          f"model at loop gain 1 at N {nominal['n']:.6f}, {jitter['run_time_s']:.0f} s")
    print(f"#   its loop is the model's: Icp {loop['icp_a'] * 1e6:.1f} uA, Kv {loop['kv_hz_per_v'] / 1e6:.1f} MHz/V, "
          f"fitted filter with the port's load; bandwidth {jitter['bandwidth_hz'] / 1e6:.4f} MHz against the "
          f"model's {loop['bw_hz'] / 1e6:.4f} MHz ({jitter['bandwidth_gap'] * 100:+.2f} %, limit "
          f"{BUDGET_BW_TOLERANCE * 100:g} %)")
    print(f"#   its own runs there: pump .op Icp {jitter['icp_run_a'] * 1e6:.1f} uA; the varactor noise is weighted "
          f"by the band fit's Kv {jitter['kv_run_hz_per_v'] / 1e6:.1f} MHz/V")
    print(f"jitter_ps = {jitter['jitter_ps']:.4f}")
    print("# lock_us: enable to 10 ppm, worst of the behavioural runs with band search and calibration (model)")
    unlocked = [result for result in results if result["lock_s"] is None]
    # A loop that never locks is a result, not a failed simulation: lock_us is left out, so
    # row lock_time reads it as not measured, and the other figures still stand.
    if unlocked:
        print(f"# no lock_us: {', '.join(run_label(result) for result in unlocked)} did not hold {LOCK_PPM:g} ppm "
              f"for {LOCK_HOLD_S * 1e6:g} us before the phase step at {STEP_AT_S * 1e6:g} us")
    else:
        source, value = worst_source([(run_label(r), r) for r in results], "lock_s", lambda seconds: seconds)
        print(f"# lock_us from {source}")
        print(f"lock_us = {value * 1e6:.3f}")
    print("# two_sided_max: highest count of step 5's two-sided check (more than the sequencer's BOTH_FAULTS fails the attempt), over "
          "the behavioural runs' logic (every window, the RTL) and the search model's calibrations that end "
          "within their limits (draws, subset and the corner's plant at the runs' channels)")
    # A run whose window never opened has no count; it never locks, which row lock_time reads.
    closed = [result for result in results if not result["windows"]]
    if closed:
        print(f"# no two-sided window opened in {', '.join(run_label(result) for result in closed)}")
    labelled = [(f"behavioural run {run_label(result)}", {"both": max(window[0] for window in result["windows"])})
                for result in results if result["windows"]]
    for label, group in (("calibration draws", summary), ("channel subset", subset_summary)):
        if "both_max" not in group:
            print(f"loop model failed: the {label} hold no calibration within its limits to judge step 5 on",
                  file=sys.stderr)
            return 1
        labelled.append((f"{label}, {group['both_over']} over the limit, highest at N {group['both_max_n']:.6f}, "
                         f"phase at the window's start at most {group['both_phase_max']:.2f} VCO periods",
                         {"both": group["both_max"]}))
    labelled += [(f"search on the corner's plant at the channel of {run_label(result)}", {"both": draw["both_faults"]})
                 for draw, result in zip(chosen, results) if not draw["at_limit"]]
    source, value = worst_source(labelled, "both", lambda count: count)
    print(f"# two_sided_max from the {source}")
    print(f"two_sided_max = {int(value)}")
    print("# flag_error_ppm: frequency error on the window of lock_us at the lock flag's rise, signed, from the "
          "run with the largest; flag_worst_ppm: largest from the rise to the phase step (model)")
    unflagged = [result for result in results if result["flag_s"] is None]
    if unflagged:
        print(f"# no flag figures: {', '.join(run_label(result) for result in unflagged)} never raised the lock "
              f"flag before the phase step at {STEP_AT_S * 1e6:g} us")
    else:
        labelled = [(run_label(result), result) for result in results]
        for name, key, scale, score in (("flag_us",        "flag_s",         1e6, lambda value: value),
                                        ("flag_error_ppm", "flag_error_ppm", 1.0, abs),
                                        ("flag_worst_ppm", "flag_worst_ppm", 1.0, lambda value: value)):
            source, value = worst_source(labelled, key, score)
            print(f"# {name} from {source}")
            print(f"{name} = {value * scale:.3f}")
    print("# wall time (s): " + ", ".join(f"{label} {seconds:.0f}" for label, seconds in times.items()))
    print(f"# bench run time {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
