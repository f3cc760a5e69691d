#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise_budget.py  Integrated jitter estimate from simulated device noise
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "benches"))
import measure  # noqa: E402
import osc  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COIL_SOURCE = REPO / "blocks" / "coil_pi.spice"

# ------------------------------------------------------------------
# Loop constants
# ------------------------------------------------------------------
F_REF_HZ = 150e6
FRAC_WORD = 0xAAAAB
N_DIVIDE = 26 + FRAC_WORD / 2**20
F_OUT_HZ = N_DIVIDE * F_REF_HZ
F_LOW_HZ = 10e3
F_HIGH_HZ = 75e6
UNIT_A = 5e-6
BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------
# Assumptions
# ------------------------------------------------------------------
# The reference crystal, its buffer, the pfd flip-flops and the divider
# retiming are not simulated for noise. They are lumped into one white
# phase-noise floor referred to the 150 MHz reference and raised by N
# squared at the output.
REF_FLOOR_DBC = -150.0
MASH_ORDER = 3

# ------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------
KV_SPAN_V = 0.1
VTUNE_RANGE = (0.2, 1.0)
N_RANGE = (26.0, 27.34)
LOCK_TOLERANCE = 0.01

# Kicks of 10 fC (about 1 % of the tank charge) on tankp, 5.5 cycles and
# a sixteenth apart so the amplitude disturbance has mostly decayed (tau
# near three cycles at Q = 10) before the next one, and the 16 kicks fall
# on 16 distinct phases.
#
# 16 kicks at 4.5 ps take 6790 time points a run against 11961 for 20
# kicks at 3 ps. At ss (band 2, 0.700 V, schematic, the other runs of the
# standalone bench model reused) the vco share went from 0.2604 to
# 0.2555 ps and jitter_ps from 0.7685 to 0.7669 ps; 12 kicks gave 0.2503
# and 0.7651 ps. The first kick needs three edges after SETTLE_S.
KICK_C = 10e-15
KICK_WIDTH_S = 10e-12
KICK_COUNT = 16
KICK_SPACING = 5.5
KICK_START_S = 7e-9
ISF_STEP_S = 4.5e-12
TAIL_STEP_A = 10e-6
SUPPLY_STEP_V = 10e-3
SHORT_STOP_S = 10e-9
SETTLE_S = 6e-9
HARMONICS = 5
PHASE_GRID = 64

NOISE_SWEEP = "dec 10 1e3 3e10"
REGULATOR_SWEEP = "dec 10 1e3 1e9"

# ------------------------------------------------------------------
# PFD run
# ------------------------------------------------------------------
PFD_CYCLES = 3
PFD_STEP_S = 10e-12
PFD_SOURCE_OHM = 200
PFD_EDGE_S = 60e-12
PFD_START_S = 2e-9


class BudgetFailure(Exception):
    pass


def together(*calls):
    """Results of (function, *args) calls run in threads, in the order given."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        jobs = [pool.submit(function, *args) for function, *args in calls]
        return [job.result() for job in jobs]


# ------------------------------------------------------------------
# Spectra and integration
# ------------------------------------------------------------------

def _vector(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetFailure(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise BudgetFailure(f"{name} needs at least {minimum} values in one row")
    if not np.all(np.isfinite(array)):
        raise BudgetFailure(f"{name} holds NaN or infinite values")
    return array


def offset_grid(points=400, low=F_LOW_HZ, high=F_HIGH_HZ):
    return np.logspace(math.log10(low), math.log10(high), points)


def dbc(phase_psd):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase PSD in rad^2/Hz."""
    return 10.0 * np.log10(np.maximum(np.asarray(phase_psd, dtype=float) / 2.0, 1e-300))


def from_dbc(level_dbc):
    return 2.0 * 10.0 ** (np.asarray(level_dbc, dtype=float) / 10.0)


def jitter_s(freq_hz, phase_psd, f0_hz=F_OUT_HZ, low=F_LOW_HZ, high=F_HIGH_HZ):
    """Rms jitter from a one-sided phase PSD (rad^2/Hz), integrated over low..high."""
    freq = _vector("offset frequencies", freq_hz)
    psd = _vector("phase noise", phase_psd)
    if freq.size != psd.size:
        raise BudgetFailure(f"{freq.size} offsets for {psd.size} noise values")
    if np.any(np.diff(freq) <= 0):
        raise BudgetFailure("offset frequencies must rise")
    if np.any(psd < 0):
        raise BudgetFailure("phase noise is negative")
    if f0_hz <= 0:
        raise BudgetFailure("carrier frequency must be positive")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise BudgetFailure(f"offsets {freq[0]:.4g} to {freq[-1]:.4g} Hz do not cover "
                            f"{low:.4g} to {high:.4g} Hz")
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    area = np.trapezoid(psd[inside], freq[inside])
    return math.sqrt(area) / (2 * math.pi * f0_hz)


def log_interp(freq_hz, source_hz, source_psd):
    """Log-log interpolation of a spectrum, held flat beyond its ends."""
    source_hz = _vector("spectrum frequencies", source_hz)
    source_psd = _vector("spectrum values", source_psd)
    floor = np.maximum(source_psd, 1e-300)
    return np.exp(np.interp(np.log(freq_hz), np.log(source_hz), np.log(floor)))


# ------------------------------------------------------------------
# Loop transfer
# ------------------------------------------------------------------

def trim_current(code, unit_a=UNIT_A):
    if not 0 <= int(code) <= 31:
        raise BudgetFailure(f"trim code {code} outside 0 to 31")
    code = int(code)
    return unit_a * (16 + (code & 15)) * (1 + (code >> 4))


def _positive_values(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BudgetFailure(f"filter value {name} must be a positive number, got {value!r}")


def filter_transimpedance(freq_hz, r, c1, c2, r3, c3, rl=None, cl=None):
    """Vtune over pump current of the third-order filter.

    With rl and cl the varactor port hangs on vtune as rl in series with cl,
    and the result is the voltage on cl, the varactor's control voltage.
    """
    _positive_values(r=r, c1=c1, c2=c2, r3=r3, c3=c3)
    if (rl is None) != (cl is None):
        raise BudgetFailure("the varactor port needs both rl and cl")
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    at_tune = s * c3
    if rl is not None:
        _positive_values(rl=rl, cl=cl)
        at_tune = at_tune + 1.0 / (rl + 1.0 / (s * cl))
    zero_branch = r + 1.0 / (s * c1)
    shunt = 1.0 / (1.0 / zero_branch + s * c2 + at_tune / (1.0 + r3 * at_tune))
    z_tune = shunt / (1.0 + r3 * at_tune)
    return z_tune if rl is None else z_tune / (1.0 + s * rl * cl)


def loaded_port(freq_hz, filt):
    """Open-circuit filter noise at vtune to the varactor, through the port's load.

    The filter's output impedance and the port's rl and cl divide it, and
    the voltage on cl is what reaches the varactor.
    """
    _positive_values(**{key: filt[key] for key in ("r", "c1", "c2", "r3", "c3", "rl", "cl")})
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    inside = 1.0 / (1.0 / (filt["r"] + 1.0 / (s * filt["c1"])) + s * filt["c2"])
    output = 1.0 / (s * filt["c3"] + 1.0 / (filt["r3"] + inside))
    return 1.0 / (s * filt["cl"] * (output + filt["rl"] + 1.0 / (s * filt["cl"])))


def has_load(filt):
    return "rl" in filt and "cl" in filt


def port_response(freq_hz, pole_hz):
    """Vtune to varactor control voltage of the oscillator's control port, one real pole."""
    if not (isinstance(pole_hz, (int, float)) and math.isfinite(pole_hz) and pole_hz > 0):
        raise BudgetFailure(f"port pole must be a positive frequency in Hz, got {pole_hz!r}")
    return 1.0 / (1.0 + 1j * np.asarray(freq_hz, dtype=float) / pole_hz)


def open_loop(freq_hz, icp, kv, n, filt, pole_hz):
    """Loop gain, with the port's load when filt carries rl and cl and its pole alone otherwise."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    port = 1.0 if has_load(filt) else port_response(freq_hz, pole_hz)
    return icp * kv / n * filter_transimpedance(freq_hz, **filt) * port / s


def low_pass(loop_gain):
    return loop_gain / (1.0 + loop_gain)


def high_pass(loop_gain):
    return 1.0 / (1.0 + loop_gain)


def bandwidth_hz(icp, kv, n, filt, pole_hz):
    freq = np.logspace(3, 9, 1201)
    transfer = np.abs(low_pass(open_loop(freq, icp, kv, n, filt, pole_hz)))
    try:
        return measure.closed_loop_bandwidth(freq, transfer)
    except ValueError as exc:
        raise BudgetFailure(f"closed-loop bandwidth: {exc}") from None


def pump_average(off, up, both, up_duty, both_duty, white):
    """Baseband pump noise (A^2/Hz) from the noise of its three switch states.

    Every state is split into a slow part, which stays put over a
    reference cycle and so averages with the duty as amplitude, and a
    white part, which averages with the duty as power. The bleed is
    connected in every state, so the off-state noise counts in full, and
    the up and down sources are taken as independent of it.
    """
    off, up, both = (_vector(name, value, minimum=1) for name, value in
                     (("off-state noise", off), ("up-state noise", up), ("both-on noise", both)))
    white = _vector("white levels", white, minimum=3)
    if not (off.size == up.size == both.size) or not 0 <= up_duty + both_duty <= 1:
        raise BudgetFailure("pump states disagree in length or their duties exceed one")
    slow = [np.maximum(psd - level, 0.0) for psd, level in zip((off, up, both), white)]
    source = np.maximum(slow[1] - slow[0], 0.0)
    sink = np.maximum(slow[2] - slow[1], 0.0)
    slow_average = slow[0] + (up_duty + both_duty) ** 2 * source + both_duty ** 2 * sink
    off_duty = 1 - up_duty - both_duty
    white_average = off_duty * white[0] + up_duty * white[1] + both_duty * white[2]
    return slow_average + white_average


def white_level(freq_hz, psd, low=50e6, high=500e6):
    band = (np.asarray(freq_hz) >= low) & (np.asarray(freq_hz) <= high)
    if not np.any(band):
        raise BudgetFailure(f"no noise points between {low:.3g} and {high:.3g} Hz")
    return float(np.min(np.asarray(psd)[band]))


# ------------------------------------------------------------------
# Modulator noise
# ------------------------------------------------------------------

def mash_phase_psd(freq_hz, f_ref=F_REF_HZ, order=MASH_ORDER):
    """One-sided output phase PSD (rad^2/Hz) of the modulus quantisation, before the loop."""
    shaping = (2 * np.sin(np.pi * np.asarray(freq_hz, dtype=float) / f_ref)) ** (2 * (order - 1))
    return 2 * (2 * np.pi) ** 2 / (12 * f_ref) * shaping


def mash21_phase(count, frac=FRAC_WORD, seed=1, dither=True):
    """Divider phase error in VCO periods of a bit-true MASH 2-1, one value per reference cycle."""
    mask = (1 << 20) - 1
    generator = np.random.default_rng(seed)
    dither_bits = generator.integers(0, 2, count) if dither else np.zeros(count, dtype=int)
    e1_1 = e1_2 = e2_1 = 0
    stage_two = np.empty(count, dtype=float)
    for index in range(count):
        v1 = frac + int(dither_bits[index]) + 2 * e1_1 - e1_2
        e1 = v1 & mask
        w2 = e1 + e2_1
        e2 = w2 & mask
        stage_two[index] = e2
        e1_1, e1_2, e2_1 = e1, e1_1, e2
    error = stage_two / 2**20
    padded = np.concatenate(([0.0, 0.0], error))
    return -(padded[2:] - 2 * padded[1:-1] + padded[:-2])


def welch_psd(samples, rate_hz, segment=4096):
    """One-sided PSD of a sequence by averaged Hann periodograms."""
    samples = _vector("sequence", samples, minimum=segment)
    window = np.hanning(segment)
    scale = rate_hz * np.sum(window ** 2)
    spectra = []
    for start in range(0, samples.size - segment + 1, segment // 2):
        chunk = samples[start:start + segment]
        chunk = (chunk - chunk.mean()) * window
        spectra.append(np.abs(np.fft.rfft(chunk)) ** 2 / scale)
    psd = 2 * np.mean(spectra, axis=0)
    freq = np.fft.rfftfreq(segment, 1 / rate_hz)
    return freq[1:-1], psd[1:-1]


def folded_current(phase_periods, icp, mismatch, offset_s, t_vco=1 / F_OUT_HZ, f_ref=F_REF_HZ):
    """Pump current sequence (A, one value a reference cycle) left after removing the linear part.

    Up and down currents differ by the mismatch, so the charge is a bent
    line of the timing error. The straight part is the ordinary MASH
    noise, counted elsewhere.
    """
    phase_periods = _vector("MASH phase", phase_periods)
    if not (isinstance(mismatch, (int, float)) and -1 < mismatch < 1):
        raise BudgetFailure(f"pump mismatch {mismatch!r} outside -1 to 1")
    timing = offset_s + phase_periods * t_vco
    gain = np.where(timing >= 0, 1 + mismatch / 2, 1 - mismatch / 2)
    charge = icp * gain * timing
    slope, intercept = np.polyfit(timing, charge, 1)
    return (charge - slope * timing - intercept) * f_ref


# ------------------------------------------------------------------
# Oscillator phase noise from the ISF
# ------------------------------------------------------------------

def fourier(values, order):
    """Complex Fourier coefficient of a uniformly sampled periodic sequence."""
    phase = np.arange(len(values)) / len(values)
    return np.mean(np.asarray(values) * np.exp(-2j * np.pi * order * phase))


def uniform(phases, values, points=PHASE_GRID):
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    order = np.argsort(phases)
    grid = np.arange(points) / points
    return np.interp(grid, phases[order], np.asarray(values, dtype=float)[order], period=1.0)


def tank_phase_psd(offsets_hz, isf, node_freq_hz, node_psd, f0_hz,
                   coil_psd=None, harmonics=HARMONICS):
    """One-sided phase PSD from the node ISF (rad/C) and per-phase node noise (A^2/Hz).

    Both tank nodes count with the same ISF shifted by half a cycle, and
    their noise currents are taken as uncorrelated. node_psd has one row
    per phase of isf. Noise near the m-th harmonic reaches the phase with
    the m-th Fourier coefficient of ISF times noise amplitude. The coil
    loss enters only near the harmonics, because its baseband Norton
    current returns through the coil itself.
    """
    isf = _vector("ISF", isf)
    node_psd = np.asarray(node_psd, dtype=float)
    if node_psd.shape != (isf.size, len(node_freq_hz)):
        raise BudgetFailure(f"node noise has shape {node_psd.shape}, expected "
                            f"({isf.size}, {len(node_freq_hz)})")
    if np.any(node_psd < 0) or not np.all(np.isfinite(node_psd)):
        raise BudgetFailure("node noise must be finite and non-negative")
    offsets_hz = np.asarray(offsets_hz, dtype=float)

    amplitude = np.sqrt(node_psd)
    baseband = np.array([abs(fourier(isf * np.array(
        [np.interp(np.log(f), np.log(node_freq_hz), row) for row in amplitude]), 0)) ** 2
        for f in offsets_hz])
    harmonic = 0.0
    for m in range(1, harmonics + 1):
        level = np.array([np.interp(np.log(m * f0_hz), np.log(node_freq_hz), row)
                          for row in amplitude])
        harmonic += 2 * abs(fourier(isf * level, m)) ** 2
        if coil_psd is not None:
            harmonic += 2 * abs(fourier(isf, m)) ** 2 * coil_psd(m * f0_hz)
    drive = 2 * (baseband + harmonic)
    return drive / (2 * np.pi * offsets_hz) ** 2


def coil_noise(elements, kelvin):
    """Norton noise current PSD of one half-coil at its tank node."""
    series_l, series_r, shunt_c, shunt_r = elements

    def psd(freq_hz):
        omega = 2 * np.pi * freq_hz
        series = 1.0 / (series_r + 1j * omega * series_l)
        shunt = 1.0 / (shunt_r + 1.0 / (1j * omega * shunt_c))
        return 4 * BOLTZMANN * kelvin * (series.real + shunt.real)
    return psd


# ------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------

def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuit(text, name):
    body = None
    for line in _lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            body = [tokens[2:]]
        elif body is not None and head.startswith(".ends"):
            return body
        elif body is not None:
            body.append(tokens)
    raise BudgetFailure(f"subcircuit {name} not found or not closed")


def coil_elements(text):
    body = subcircuit(text, "coil_pi")
    port_a = body[0][0].lower()
    values = {}
    for tokens in body[1:]:
        if len(tokens) >= 4 and tokens[0][0].lower() in "lrc":
            values[tokens[0].lower()] = (tokens[1].lower(), tokens[2].lower(), _spice_number(tokens[3]))
    series_l = [v for k, v in values.items() if k[0] == "l" and v[0] == port_a]
    if not series_l:
        raise BudgetFailure("coil_pi: no inductor at its first port")
    middle = series_l[0][1]
    series_r = [v for k, v in values.items() if k[0] == "r" and middle in v[:2]]
    shunt_c = [v for k, v in values.items() if k[0] == "c" and port_a in v[:2]]
    if not series_r or not shunt_c:
        raise BudgetFailure("coil_pi: series resistor or shunt capacitor missing")
    shunt_node = shunt_c[0][1] if shunt_c[0][0] == port_a else shunt_c[0][0]
    shunt_r = [v for k, v in values.items() if k[0] == "r" and shunt_node in v[:2]]
    return (series_l[0][2], series_r[0][2], shunt_c[0][2], shunt_r[0][2] if shunt_r else 1e-3)


def _spice_number(token):
    match = re.match(r"^([-+0-9.eE]+)(meg|[fpnumkgt])?", token.lower())
    if not match:
        raise BudgetFailure(f"not a SPICE number: {token!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12, None: 1.0}
    try:
        return float(match.group(1)) * scale[match.group(2)]
    except ValueError:
        raise BudgetFailure(f"not a SPICE number: {token!r}") from None


def header_values(header):
    text = Path(header).read_text()
    supply = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.IGNORECASE | re.MULTILINE)
    temp = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", text, re.IGNORECASE | re.MULTILINE)
    if not supply or not temp:
        raise BudgetFailure(f"{header}: '.param vdd' or '.temp' missing")
    return float(supply.group(1)), float(temp.group(1))


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

REQUIRED_CELLS = ("bias", "vco", "cp", "lf", "div23_cml", "obuf", "vreg")

# Run alone, the budget takes one simulation at a time. A caller that
# shares its cores passes its own slot.
ALONE = threading.BoundedSemaphore(1)


class Corner:
    def __init__(self, header, netlist, workdir, slot=None):
        self.header = Path(header or os.environ.get("SIGNOFF_HEADER", "")).resolve()
        self.netlist = Path(netlist or os.environ.get("SIGNOFF_NETLIST", "")).resolve()
        self.workdir = Path(workdir or os.environ.get("SIGNOFF_DIR", "") or ".").resolve()
        for label, path in (("header", self.header), ("netlist", self.netlist)):
            if not path.is_file():
                raise BudgetFailure(f"{label} file not found: '{path}'")
        self.vdd, self.celsius = header_values(self.header)
        self.text = self.netlist.read_text()
        cells = {match.lower() for match in
                 re.findall(r"^\s*\.subckt\s+(\S+)", self.text, re.IGNORECASE | re.MULTILINE)}
        missing = [cell for cell in REQUIRED_CELLS if cell not in cells]
        if missing:
            raise BudgetFailure(f"netlist {self.netlist} lacks {', '.join(missing)}")
        self.coil_text = self.text if "coil_pi" in cells else COIL_SOURCE.read_text()
        self.workdir.mkdir(parents=True, exist_ok=True)
        osc.spice_init(self.workdir)
        self.runs = []
        self.slot = slot or (lambda: ALONE)
        self.stopped = False
        self.started = set()
        self.started_changed = threading.Condition()

    def includes(self):
        lines = [f".include {self.header}"]
        if not re.search(r"^\s*\.subckt\s+sg13g2_inv_1\s", self.text, re.IGNORECASE | re.MULTILINE) \
                and "sg13g2_stdcell" not in self.text:
            lines.append(f".include {STDCELLS}")
        lines.append(f".include {self.netlist}")
        return "\n".join(lines)

    def run(self, name, deck):
        deck_file = self.workdir / f"{name}.cir"
        log_file = self.workdir / f"{name}.log"
        deck_file.write_text(deck)
        with self.slot():
            # Runs still queued after another run failed are dropped.
            if self.stopped:
                raise BudgetFailure(f"{name} not run, an earlier run failed")
            with self.started_changed:
                self.started.add(name)
                self.started_changed.notify_all()
            start = time.time()
            result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=self.workdir,
                                    capture_output=True, text=True)
        log = result.stdout + result.stderr
        log_file.write_text(log)
        self.runs.append((name, time.time() - start))
        if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            raise BudgetFailure(f"ngspice failed on {deck_file}, see {log_file}")
        return log

    def wait_started(self, names, job):
        """Return once every named run holds its slot, or job has ended."""
        with self.started_changed:
            while not self.started_changed.wait_for(lambda: job.done() or set(names) <= self.started, 0.5):
                pass


def _printed(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BudgetFailure(f"'{name}' not printed by ngspice")
    return float(match.group(1))


def _spectrum(path):
    try:
        freq, vectors = measure.read_wrdata(path)
    except ValueError as exc:
        raise BudgetFailure(str(exc)) from None
    values = np.real(next(iter(vectors.values())))
    return np.asarray(freq, dtype=float), np.asarray(values, dtype=float) ** 2


def noise_control(output, source, data_file, sweep=NOISE_SWEEP, before=""):
    # ngspice names the first noise plot noise1 only when no other noise
    # analysis ran in the deck, so every deck holds exactly one.
    return f""".control
{before}
noise {output} {source} {sweep}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {data_file} onoise_spectrum
quit
.endc
.end
"""


# ------------------------------------------------------------------
# Oscillator measurements
# ------------------------------------------------------------------

def tune_point(corner, band, vtune):
    with corner.slot():
        if corner.stopped:
            raise BudgetFailure(f"band {band} at {vtune:.3f} V not run, an earlier run failed")
        start = time.time()
        try:
            point = osc.run_point(band, vtune, corner.header, corner.netlist, corner.workdir)
        except osc.BenchFailure as exc:
            raise BudgetFailure(str(exc)) from None
    corner.runs.append((f"osc_b{band}_v{vtune:.3f}", time.time() - start))
    return point["frequency_hz"]


def oscillator_gain(corner, band, vtune):
    """Kv (Hz/V) at the lock Vtune from the band's frequency KV_SPAN_V either side."""
    below, above = vtune - KV_SPAN_V, vtune + KV_SPAN_V
    low, high = together((tune_point, corner, band, below), (tune_point, corner, band, above))
    return (high - low) / (above - below)


def _isf_deck(corner, band, vtune, name, stop_s, step_s, extra=""):
    deck = osc.oscillator_deck(band, vtune, corner.header, corner.netlist, f"{name}.dat", stop_s=stop_s)
    deck = deck.replace(osc.includes(corner.header, corner.netlist), corner.includes()
                        + ("" if "coil_pi" in corner.text else f"\n.include {COIL_SOURCE}"))
    deck = re.sub(r"^\.tran .*$", f".tran {step_s} {stop_s} 0 {step_s}", deck, flags=re.MULTILINE)
    return deck.replace("\n.tran ", f"\n{extra}\n.tran ", 1)


def _edges(corner, name):
    try:
        t, vectors = measure.read_wrdata(corner.workdir / f"{name}.dat", ["v(tankp)", "v(tankn)"])
    except ValueError as exc:
        raise BudgetFailure(str(exc)) from None
    differential = vectors["v(tankp)"] - vectors["v(tankn)"]
    edges = measure.crossing_times(t, differential, 0.0, "rise")
    return t, vectors, edges[edges >= SETTLE_S]


def tail_sensitivity(corner, band, vtune, quiet_hz):
    """Oscillator frequency change per ampere added to the vco's ibias input."""
    extra = f"Itail 0 ivco dc {TAIL_STEP_A}"
    corner.run("tail1", _isf_deck(corner, band, vtune, "tail1", SHORT_STOP_S, osc.STEP_S, extra))
    _, _, edges = _edges(corner, "tail1")
    return (measure.frequency(edges) - quiet_hz) / TAIL_STEP_A


# ------------------------------------------------------------------
# Oscillator supply
# ------------------------------------------------------------------

SUPPLY_SOURCE = "Vvco vosc vvco 0"


def supply_deck(deck, name, step_v):
    """Oscillator deck with the vco and coil supply raised by step_v over vosc, and vosc recorded."""
    if deck.count(SUPPLY_SOURCE) != 1 or deck.count(f"wrdata {name}.dat ") != 1:
        raise BudgetFailure(f"oscillator deck {name} has no single '{SUPPLY_SOURCE}' or wrdata line")
    # Vvco is written from vosc to vvco, so a higher vvco needs a negative value.
    deck = deck.replace(SUPPLY_SOURCE, f"Vvco vosc vvco {-step_v:.6g}")
    return deck.replace(f"wrdata {name}.dat ", f"wrdata {name}.dat v(vosc) ")


def supply_point(data_file, step_v=0.0, settle_s=SETTLE_S):
    """Frequency, mean supply current and mean vvco over the whole cycles after settle_s."""
    try:
        t, vectors = measure.read_wrdata(data_file, ["v(tankp)", "v(tankn)", "i(Vvco)", "v(vosc)"])
    except ValueError as exc:
        raise BudgetFailure(str(exc)) from None
    for name, values in vectors.items():
        _vector(name, values)
    edges = measure.crossing_times(t, vectors["v(tankp)"] - vectors["v(tankn)"], 0.0, "rise")
    edges = edges[edges >= settle_s]
    if edges.size < 5:
        raise BudgetFailure(f"{data_file}: {edges.size} rising crossings after {settle_s:.3g} s")
    window = (t >= edges[0]) & (t <= edges[-1])
    span = edges[-1] - edges[0]
    current = np.trapezoid(vectors["i(Vvco)"][window], t[window]) / span
    vosc = np.trapezoid(vectors["v(vosc)"][window], t[window]) / span
    if current <= 0:
        raise BudgetFailure(f"{data_file}: oscillator supply current {current:.4g} A is not positive")
    return {"frequency_hz": measure.frequency(edges), "current_a": float(current),
            "vvco_v": float(vosc + step_v)}


def supply_gain(low, high):
    """Frequency change per volt of vvco (Hz/V) between two supply points."""
    change = high["vvco_v"] - low["vvco_v"]
    if not (math.isfinite(change) and abs(change) >= 0.5 * SUPPLY_STEP_V):
        raise BudgetFailure(f"vvco moved {change * 1e3:.3g} mV between the supply runs, "
                            f"expected about {2 * SUPPLY_STEP_V * 1e3:.3g} mV")
    gain = (high["frequency_hz"] - low["frequency_hz"]) / change
    if not math.isfinite(gain):
        raise BudgetFailure("supply sensitivity is not finite")
    return gain


def supply_sensitivity(corner, band, vtune):
    """Pushing (Hz/V) at the vco and coil supply, and the mean of the two runs SUPPLY_STEP_V either side.

    At tt the pushing bends by a factor of two within 10 mV of vosc, so only
    the centred difference is used. The mean of the two runs stands in
    for an undisturbed run, which it matched within 1 ppm at tt.
    """
    def point(label, step):
        deck = _isf_deck(corner, band, vtune, label, SHORT_STOP_S, osc.STEP_S)
        corner.run(label, supply_deck(deck, label, step))
        return supply_point(corner.workdir / f"{label}.dat", step)

    points = together((point, "supply_low", -SUPPLY_STEP_V), (point, "supply_high", SUPPLY_STEP_V))
    quiet = {key: 0.5 * (points[0][key] + points[1][key]) for key in points[0]}
    return supply_gain(*points), quiet


def supply_phase_psd(offsets_hz, noise_freq_hz, noise_psd, gain_hz_per_v):
    """One-sided phase PSD (rad^2/Hz) of supply noise (V^2/Hz) through the pushing gain."""
    if not (isinstance(gain_hz_per_v, (int, float)) and math.isfinite(gain_hz_per_v)):
        raise BudgetFailure(f"supply sensitivity {gain_hz_per_v!r} is not a finite number")
    offsets_hz = _vector("offsets", offsets_hz, minimum=1)
    return log_interp(offsets_hz, noise_freq_hz, noise_psd) * gain_hz_per_v ** 2 / offsets_hz ** 2


def kick_source(times, charge):
    peak = 2 * charge / KICK_WIDTH_S
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH_S / 2:.6e} {peak:.6e}",
                   f"{start + KICK_WIDTH_S:.6e} 0"]
    return "Iisf 0 tankp pwl(" + " ".join(points) + ")"


def impulse_sensitivity(corner, band, vtune, period_s):
    """ISF of tankp in rad/C at the measured phase of each kick, and the quiet run."""
    spacing = KICK_SPACING * period_s + period_s / KICK_COUNT
    kicks = KICK_START_S + spacing * np.arange(KICK_COUNT)
    stop = kicks[-1] + (KICK_SPACING + 2) * period_s

    def run(label, charge):
        corner.run(label, _isf_deck(corner, band, vtune, label, stop, ISF_STEP_S, kick_source(kicks, charge)))
        return _edges(corner, label)

    (t, vectors, quiet), (_, _, kicked) = together((run, "isf_quiet", 0.0), (run, "isf_kicked", KICK_C))
    if abs(quiet.size - kicked.size) > 1:
        raise BudgetFailure(f"kicked run has {kicked.size} edges, quiet run {quiet.size}")
    count = min(quiet.size, kicked.size)
    quiet, kicked = quiet[:count], kicked[:count]
    delay = kicked - quiet
    if np.max(np.abs(delay)) > 0.25 * period_s:
        raise BudgetFailure("kicked run drifted more than a quarter period from the quiet run")

    centres = kicks + KICK_WIDTH_S / 2
    bounds = np.append(centres, quiet[-1] + 1e-15)
    phases, isf = [], []
    for index, centre in enumerate(centres):
        before = quiet < centre
        after = quiet < bounds[index + 1]
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise BudgetFailure("too few edges around a kick")
        shift = delay[after][-2:].mean() - delay[before][-2:].mean()
        previous = quiet[before][-1]
        local = quiet[before][-1] - quiet[before][-2]
        phases.append(((centre - previous) / local) % 1.0)
        isf.append(-2 * np.pi * shift / period_s / KICK_C)

    # bias points along one undisturbed cycle before the first kick
    reference = quiet[quiet < kicks[0]][-2]
    sample_times = reference + np.asarray(phases) * period_s
    points = [(float(np.interp(moment, t, vectors["v(tankp)"])),
               float(np.interp(moment, t, vectors["v(tankn)"]))) for moment in sample_times]
    window = (t >= quiet[0]) & (t <= quiet[-1])
    mean_tank = float(np.mean(0.5 * (vectors["v(tankp)"][window] + vectors["v(tankn)"][window])))
    return np.array(phases), np.array(isf), points, mean_tank


def forced_tank(corner, band, vtune, vvar, tank_p, tank_n, ac="tank"):
    """The vco core with both tank nodes held, its AC input on the tank, the tail or vvar."""
    if ac not in ("tank", "tail", "vvar"):
        raise BudgetFailure(f"no AC input named {ac!r}")
    stimulus = {key: " ac 1" if key == ac else "" for key in ("tank", "tail", "vvar")}
    bits = "\n".join(f"Vb{bit} b{bit} 0 {corner.vdd if (band >> bit) & 1 else 0}" for bit in range(3))
    return f"""* vco with forced tank nodes
{corner.includes()}
.options sparse

* supplies and controls
Vsup vdd 0 {corner.vdd}
Ven en 0 {corner.vdd}
Vtn vtune 0 {vtune}
Vvr vvar 0 {vvar}{stimulus['vvar']}
{bits}
Iref vdd ibias dc 100u{stimulus['tail']}

* core with its tank held
Xvco vdd 0 tankp tankn vtune b0 b1 b2 ibias vvar en vco
Vp tankp 0 {tank_p}{stimulus['tank']}
Vn tankn 0 {tank_n}
Hp hp 0 Vp 1
Hn hn 0 Vn 1
"""


def _varactor_frequency(kv):
    return f"""
* frequency from the varactor control voltages
Efa fa 0 xvco.chann xvco.gatep {kv / 2:.6e}
Efm fm fa xvco.chanp xvco.gaten {kv / 2:.6e}
"""


def tank_noise(corner, band, vtune, vvar, points):
    def spectrum(index, tank_p, tank_n):
        name = f"tank{index:02d}"
        deck = forced_tank(corner, band, vtune, vvar, tank_p, tank_n)
        corner.run(name, deck + noise_control("v(hp)", "Vp", f"{name}.dat"))
        return _spectrum(corner.workdir / f"{name}.dat")

    spectra = together(*((spectrum, index, *point) for index, point in enumerate(points)))
    if not spectra:
        raise BudgetFailure("no bias point for the tank noise")
    return spectra[-1][0], np.array([psd for _, psd in spectra])


def varactor_fm(corner, band, vtune, vvar, kv, mean_tank):
    """Frequency noise (Hz^2/Hz) of the varactor bias resistors and the tail transfer shape."""
    deck = forced_tank(corner, band, vtune, vvar, mean_tank, mean_tank, ac="tail") + _varactor_frequency(kv)
    before = ("ac dec 10 1e3 1e9\nlet tail = mag(v(hp) + v(hn))\n"
              "set wr_singlescale\nwrdata tail_ac.dat tail\n")
    corner.run("varactor", deck + noise_control("v(fm)", "Iref", "varactor.dat", before=before))
    fm_freq, fm_psd = _spectrum(corner.workdir / "varactor.dat")
    tail_freq, tail = _spectrum(corner.workdir / "tail_ac.dat")
    shape = np.sqrt(tail / tail[0])
    return fm_freq, fm_psd, tail_freq, shape


def vvar_gain(corner, band, vtune, vvar, kv, mean_tank):
    """Frequency deviation per volt on vvar (Hz/V) through the vco's own gate bias network."""
    deck = forced_tank(corner, band, vtune, vvar, mean_tank, mean_tank, ac="vvar") + _varactor_frequency(kv)
    deck += """.control
ac dec 10 1e3 1e9
let gain = mag(v(fm))
set wr_singlescale
set wr_vecnames
wrdata vvar_ac.dat gain
quit
.endc
.end
"""
    corner.run("vvar_ac", deck)
    freq, gain = _spectrum(corner.workdir / "vvar_ac.dat")
    return freq, np.sqrt(gain)


# ------------------------------------------------------------------
# Bias, pump and filter noise
# ------------------------------------------------------------------

def bias_noise(corner):
    """Noise current of icp_u and ivco (A^2/Hz) and of the vvar voltage (V^2/Hz)."""
    base = f"""* bias outputs into held loads
{corner.includes()}
.options sparse
Vsup vdd 0 {corner.vdd}
Ven en 0 {corner.vdd}
Vfast fast 0 0
Xbias vdd 0 en fast icp_u ivco idiv iobuf vmid vvar bias
Vicp icp_u 0 0.6 ac 1
Vvco ivco 0 0.6
Vdiv idiv 0 0.6
Vobuf iobuf 0 0.6
Hc hc 0 Vicp 1
Hv hv 0 Vvco 1
"""
    def spectrum(label, output):
        log = corner.run(label, base + noise_control(
            output, "Vicp", f"{label}.dat", before="op\nprint v(vvar)"))
        return _spectrum(corner.workdir / f"{label}.dat"), _printed(log, "v(vvar)")

    outputs = (("bias_icp", "v(hc)"), ("bias_vco", "v(hv)"), ("bias_vvar", "v(vvar)"))
    results = together(*((spectrum, *output) for output in outputs))
    return {label: result[0] for (label, _), result in zip(outputs, results)}, results[-1][1]


def pump_noise(corner, code, vtune, unit_a):
    """Pump output noise (A^2/Hz) in the off, up and both-on states, with their currents."""
    bits = "\n".join(f"Vt{bit} t{bit} 0 {corner.vdd if (code >> bit) & 1 else 0}" for bit in range(5))
    states = {"pump_off": (0, 0), "pump_up": (1, 0), "pump_both": (1, 1)}

    def state(label, up, down):
        level = {1: corner.vdd, 0: 0}
        deck = f"""* pump output noise, up {up} down {down}
{corner.includes()}
.options sparse
Vsup vdd 0 {corner.vdd}
Ven en 0 {corner.vdd}
Vbl bleed 0 {corner.vdd}
Vup up 0 {level[up]}
Vupb upb 0 {level[1 - up]}
Vdn dn 0 {level[down]}
Vdnb dnb 0 {level[1 - down]}
{bits}
Iu vdd icp_u dc {unit_a:.6e}
Xcp vdd 0 up upb dn dnb t0 t1 t2 t3 t4 icp_u en bleed out cp
Vout out 0 {vtune} ac 1
Hout hout 0 Vout 1
"""
        log = corner.run(label, deck + noise_control(
            "v(hout)", "Vout", f"{label}.dat", before="op\nprint i(vout)"))
        freq, psd = _spectrum(corner.workdir / f"{label}.dat")
        return freq, psd, _printed(log, "i(vout)")

    results = together(*((state, label, *levels) for label, levels in states.items()))
    return dict(zip(states, results))


def filter_noise(corner, vtune):
    """Open-loop Vtune noise (V^2/Hz) of the filter, its input left to the pump."""
    deck = f"""* filter resistor noise at vtune
{corner.includes()}
.options sparse
Vsup vdd 0 {corner.vdd}
Vforce force 0 0
Vforceb forceb 0 {corner.vdd}
Vmid vmid 0 {vtune} ac 1
Xlf vdd 0 in vtune force forceb vmid lf
* noiseless 1 GOhm stands in for the pump's output resistance
Gleak in vmid in vmid 1e-9
"""
    corner.run("filter", deck + noise_control("v(vtune)", "Vmid", "filter.dat", sweep="dec 10 1e3 1e9"))
    return _spectrum(corner.workdir / "filter.dat")


def regulator_spectrum(path, low=F_LOW_HZ, high=F_HIGH_HZ):
    """Output noise (V^2/Hz) of the regulator run, which must cover the offset band."""
    freq, psd = _spectrum(path)
    freq = _vector("regulator noise frequencies", freq, minimum=3)
    psd = _vector("regulator noise", psd, minimum=3)
    if np.any(np.diff(freq) <= 0) or freq[0] > low or freq[-1] < high:
        raise BudgetFailure(f"{path}: regulator noise does not rise over {low:.3g} to {high:.3g} Hz")
    if np.any(psd <= 0):
        raise BudgetFailure(f"{path}: regulator noise holds zero")
    return freq, psd


def regulator_noise(corner, current_a):
    """Noise (V^2/Hz) at vosc of the bias block and vreg, loaded by the oscillator's mean current."""
    if not (math.isfinite(current_a) and current_a > 0):
        raise BudgetFailure(f"regulator load {current_a!r} A is not a positive current")
    deck = f"""* regulator output noise with its reference from the bias block
{corner.includes()}
.options sparse
Vsup vdd 0 {corner.vdd} ac 1
Ven en 0 {corner.vdd}
Vfast fast 0 0
Xbias vdd 0 en fast icp_u ivco idiv iobuf vmid vvar bias
Vicp icp_u 0 0.6
Vvco ivco 0 0.6
Vdiv idiv 0 0.6
Vobuf iobuf 0 0.6

* regulator as wired, the oscillator as a dc load
Xvreg vdd 0 en vvar vosc vreg
Iosc vosc 0 dc {current_a:.6e}
"""
    log = corner.run("regulator", deck + noise_control(
        "v(vosc)", "Vsup", "regulator.dat", sweep=REGULATOR_SWEEP, before="op\nprint v(vosc)"))
    freq, psd = regulator_spectrum(corner.workdir / "regulator.dat")
    return freq, psd, _printed(log, "v(vosc)")


# ------------------------------------------------------------------
# PFD reset pulse
# ------------------------------------------------------------------

def _pulses(time_s, wave, threshold):
    rises = measure.crossing_times(time_s, wave, threshold, "rise")
    falls = measure.crossing_times(time_s, wave, threshold, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return pairs


def both_on_time(time_s, up, down, threshold, after_s=0.0):
    """Mean time per reference cycle with both pump switches on, and the mean up and down widths."""
    time_s = _vector("PFD time", time_s)
    up = _vector("up waveform", up)
    down = _vector("down waveform", down)
    if not time_s.size == up.size == down.size:
        raise BudgetFailure("PFD waveforms differ in length")
    try:
        up_pulses = [pair for pair in _pulses(time_s, up, threshold) if pair[0] >= after_s]
        down_pulses = [pair for pair in _pulses(time_s, down, threshold) if pair[0] >= after_s]
    except ValueError as exc:
        raise BudgetFailure(f"PFD pulses: {exc}") from None
    if len(up_pulses) < 2 or len(down_pulses) < 2:
        raise BudgetFailure(f"{len(up_pulses)} up and {len(down_pulses)} down pulses after "
                            f"{after_s:.3g} s, at least two of each are needed")
    overlaps = []
    for down_rise, down_fall in down_pulses:
        shared = [min(down_fall, up_fall) - max(down_rise, up_rise)
                  for up_rise, up_fall in up_pulses
                  if up_rise < down_fall and down_rise < up_fall]
        if not shared:
            raise BudgetFailure(f"down pulse at {down_rise:.4g} s meets no up pulse")
        overlaps.append(sum(shared))
    return (float(np.mean(overlaps)),
            float(np.mean([fall - rise for rise, fall in up_pulses])),
            float(np.mean([fall - rise for rise, fall in down_pulses])))


def reset_pulse(corner, code, vtune, lag_s, unit_a):
    """Both-on time of the pfd driving the pump at the trim code, FB lagging REF by lag_s."""
    period = 1.0 / F_REF_HZ
    stop = PFD_START_S + PFD_CYCLES * period
    bits = "\n".join(f"Vt{bit} t{bit} 0 {corner.vdd if (code >> bit) & 1 else 0}" for bit in range(5))
    pulse = f"0 {corner.vdd} {{}} {PFD_EDGE_S} {PFD_EDGE_S} {period / 2 - PFD_EDGE_S} {period}"
    deck = f"""* pfd reset pulse into the pump
{corner.includes()}
.option method=trap

* supply, reset release and clocks through kit buffers
Vsup vdd 0 {corner.vdd}
Vrstn rstn_s 0 pwl(0 0 1n 0 1.05n {corner.vdd})
Xrstn rstn rstn_s vdd 0 sg13g2_buf_1
Vref ref_s 0 pulse({pulse.format(PFD_START_S)})
Vfb fb_s 0 pulse({pulse.format(PFD_START_S + lag_s)})
Rref ref_s ref_r {PFD_SOURCE_OHM}
Rfb fb_s fb_r {PFD_SOURCE_OHM}
Xref ref ref_r vdd 0 sg13g2_buf_2
Xfb fb fb_r vdd 0 sg13g2_buf_2

* phase detector with its wire loads
Xpfd vdd 0 ref fb rstn up upb dn dnb sign pfd
Xsign sign_in sign vdd 0 sg13g2_buf_1
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_up up 0 10f
Cw_upb upb 0 10f
Cw_dn dn 0 10f
Cw_dnb dnb 0 10f
Cw_sign sign 0 10f

* pump at the calibrated trim, bleed on, output held at the lock Vtune
{bits}
Ven en 0 {corner.vdd}
Vbl bleed 0 {corner.vdd}
Iu vdd icp_u dc {unit_a:.6e}
Vout out 0 {vtune}
Xcp vdd 0 up upb dn dnb t0 t1 t2 t3 t4 icp_u en bleed out cp

.tran {PFD_STEP_S} {stop} 0 {PFD_STEP_S}
.control
run
set wr_singlescale
set wr_vecnames
wrdata pfd_reset.dat v(up) v(dn)
quit
.endc
.end
"""
    corner.run("pfd_reset", deck)
    try:
        time_s, vectors = measure.read_wrdata(corner.workdir / "pfd_reset.dat", ["v(up)", "v(dn)"])
    except ValueError as exc:
        raise BudgetFailure(str(exc)) from None
    return both_on_time(time_s, vectors["v(up)"], vectors["v(dn)"], corner.vdd / 2,
                        after_s=PFD_START_S + 0.5 * period)


# ------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------

def _checked(checks):
    for name, value, good in checks:
        if isinstance(value, bool) or not good:
            raise BudgetFailure(f"{name} {value!r} is missing or out of range")


def point_inputs(band, vtune, n_divide):
    """Band, Vtune and divide ratio of the lock point, checked."""
    _checked((
        ("n_divide", n_divide, isinstance(n_divide, (int, float)) and N_RANGE[0] <= n_divide <= N_RANGE[1]),
        ("band", band, isinstance(band, (int, np.integer)) and 0 <= band <= 7),
        ("vtune", vtune, isinstance(vtune, (int, float)) and VTUNE_RANGE[0] <= vtune <= VTUNE_RANGE[1]),
    ))
    return int(band), float(vtune), float(n_divide)


LOOP_KEYS = ("trim", "icp_a", "kv_hz_per_v", "n", "filter", "port_pole_hz")
FILTER_KEYS = ("r", "c1", "c2", "r3", "c3")


def _finite_positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) \
        and math.isfinite(value) and value > 0


def loop_inputs(loop, mismatch):
    """The calibrated loop as the loop model gives it, and the pump mismatch, checked.

    loop holds the trim code, Icp at that code, Kv at the lock point, N,
    the fitted filter (r, c1, c2, r3, c3, and the varactor port's rl and cl
    when it carries them) and the control port's pole.
    """
    if not isinstance(loop, dict):
        raise BudgetFailure(f"the loop must be a dict of {', '.join(LOOP_KEYS)}, got {loop!r}")
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise BudgetFailure(f"the loop lacks {', '.join(missing)}")
    trim, n, filt = loop["trim"], loop["n"], loop["filter"]
    _checked((
        ("trim", trim, isinstance(trim, (int, np.integer)) and not isinstance(trim, bool) and 0 <= trim <= 31),
        ("icp_a", loop["icp_a"], _finite_positive(loop["icp_a"])),
        ("kv_hz_per_v", loop["kv_hz_per_v"], _finite_positive(loop["kv_hz_per_v"])),
        ("n", n, isinstance(n, (int, float)) and N_RANGE[0] <= n <= N_RANGE[1]),
        ("port_pole_hz", loop["port_pole_hz"], _finite_positive(loop["port_pole_hz"])),
        ("mismatch", mismatch, isinstance(mismatch, (int, float)) and -1 < mismatch < 1),
    ))
    if not isinstance(filt, dict) or any(key not in filt for key in FILTER_KEYS):
        raise BudgetFailure(f"the loop's filter needs {', '.join(FILTER_KEYS)}, got {filt!r}")
    if ("rl" in filt) != ("cl" in filt) or set(filt) - set(FILTER_KEYS) - {"rl", "cl"}:
        raise BudgetFailure(f"the loop's filter takes the port's rl and cl together and nothing else, got {filt!r}")
    _positive_values(**filt)
    checked = {"trim": int(trim), "icp_a": float(loop["icp_a"]), "kv_hz_per_v": float(loop["kv_hz_per_v"]),
               "n": float(n), "port_pole_hz": float(loop["port_pole_hz"]),
               "filter": {key: float(value) for key, value in filt.items()}}
    return checked, float(mismatch)


def lock_point_runs(corner, band, vtune, n_divide, kv_hz_per_v=None):
    """Every simulation that needs only the band and Vtune, so it can run before the trim is known.

    Given kv_hz_per_v, the oscillator's slope at the lock point from the
    caller's own oscillator points, the budget takes it and skips its two
    Kv runs.
    """
    started = time.time()
    band, vtune, n = point_inputs(band, vtune, n_divide)
    if kv_hz_per_v is not None and not _finite_positive(kv_hz_per_v):
        raise BudgetFailure(f"Kv at band {band}, Vtune {vtune} V is {kv_hz_per_v!r} Hz/V, "
                            "the loop needs it positive")
    return _lock_point_runs(corner, band, vtune, n, started, kv_hz_per_v)


def _lock_point_runs(corner, band, vtune, n, started, kv_hz_per_v=None):
    f_out = n * F_REF_HZ
    with ThreadPoolExecutor(max_workers=8) as pool:
        # the supply runs first, because the ISF runs need their frequency
        supply = pool.submit(supply_sensitivity, corner, band, vtune)
        bias = pool.submit(bias_noise, corner)
        filter_spectrum = pool.submit(filter_noise, corner, vtune)
        try:
            pushing, quiet = supply.result()
            f_run = quiet["frequency_hz"]
            if abs(f_run / f_out - 1) > LOCK_TOLERANCE:
                raise BudgetFailure(f"band {band} at Vtune {vtune} V runs at {f_run / 1e9:.4f} GHz, "
                                    f"not within {LOCK_TOLERANCE:.0%} of {f_out / 1e9:.4f} GHz")

            # The ISF pair is the longest and asks for its slots before the
            # shorter runs, so no slot idles while the last ISF run ends.
            impulse = pool.submit(impulse_sensitivity, corner, band, vtune, 1.0 / f_run)
            corner.wait_started(("isf_quiet", "isf_kicked"), impulse)
            tail = pool.submit(tail_sensitivity, corner, band, vtune, f_run)
            regulator = pool.submit(regulator_noise, corner, quiet["current_a"])
            if kv_hz_per_v is None:
                kv = pool.submit(oscillator_gain, corner, band, vtune).result()
            else:
                kv = float(kv_hz_per_v)
            if kv <= 0:
                raise BudgetFailure(f"Kv at band {band}, Vtune {vtune} V is {kv:.4g} Hz/V, "
                                    "the loop needs it positive")
            bias_spectra, vvar = bias.result()
            phases, isf, points, mean_tank = impulse.result()
            tank = pool.submit(tank_noise, corner, band, vtune, vvar, points)
            fm = pool.submit(varactor_fm, corner, band, vtune, vvar, kv, mean_tank)
            vvar_ac = pool.submit(vvar_gain, corner, band, vtune, vvar, kv, mean_tank)
            return {"band": band, "vtune": vtune, "n": n, "started": started,
                    "pushing": pushing, "quiet": quiet, "tail_gain": tail.result(), "kv": kv,
                    "bias": (bias_spectra, vvar),
                    "impulse": (phases, isf, points, mean_tank), "tank": tank.result(),
                    "varactor": fm.result(), "vvar_gain": vvar_ac.result(),
                    "filter_noise": filter_spectrum.result(), "regulator": regulator.result()}
        except BaseException:
            corner.stopped = True
            raise


def trim_runs(corner, trim, vtune, icp_a):
    """Pump noise at the calibrated trim and the pfd reset pulse at the lag that the bleed sets.

    The pump's unit current is the one whose nominal trim law gives icp_a,
    the loop's Icp at that trim, so its noise is taken at the loop's current.
    """
    unit = icp_a / trim_current(trim, 1.0)
    pump = pump_noise(corner, trim, vtune, unit)
    current = {label: value[2] for label, value in pump.items()}
    icp_up = current["pump_up"] - current["pump_off"]
    icp_down = current["pump_up"] - current["pump_both"]
    bleed = -current["pump_off"]
    if icp_up <= 0 or icp_down <= 0 or bleed <= 0:
        raise BudgetFailure(f"pump currents make no sense: up {icp_up:.4g} A, "
                            f"down {icp_down:.4g} A, bleed {bleed:.4g} A")
    bleed_fraction = bleed / icp_up

    # The loop settles with FB late by the bleed charge, so the reset
    # pulse is measured at that offset rather than at zero phase error.
    reset = reset_pulse(corner, trim, vtune, bleed_fraction / F_REF_HZ, unit)
    return {"pump": pump, "unit_a": unit, "icp_up": icp_up, "icp_down": icp_down, "bleed": bleed,
            "bleed_fraction": bleed_fraction, "reset": reset}


def budget(header, netlist, workdir, band, vtune, mismatch, loop, ref_floor_dbc=REF_FLOOR_DBC, slot=None):
    """Jitter estimate in ps and each source's share, at the calibrated lock point of the loop model."""
    loop, mismatch = loop_inputs(loop, mismatch)
    band, vtune, n_divide = point_inputs(band, vtune, loop["n"])
    corner = Corner(header, netlist, workdir, slot)
    point = lock_point_runs(corner, band, vtune, n_divide)
    at_trim = trim_runs(corner, loop["trim"], vtune, loop["icp_a"])
    return estimate(corner, point, at_trim, loop, mismatch, ref_floor_dbc)


def estimate(corner, point, at_trim, loop, mismatch, ref_floor_dbc=REF_FLOOR_DBC):
    """Jitter and its shares from the lock-point runs, the runs at the trim and the calibrated loop.

    Every transfer is that of the loop model's calibrated loop. Its filter
    carries the varactor port as rl and cl on vtune, or else the port is
    its pole alone. The budget's own Kv and pump .op only weight device
    noise and are reported beside the loop's.
    """
    loop, mismatch = loop_inputs(loop, mismatch)
    band, vtune, n = point["band"], point["vtune"], point["n"]
    if abs(loop["n"] - n) > 1e-9:
        raise BudgetFailure(f"the loop's N {loop['n']:.6f} is not the lock point's {n:.6f}")
    trim, icp, kv, filt, port_pole_hz = (loop[key] for key in ("trim", "icp_a", "kv_hz_per_v", "filter",
                                                                 "port_pole_hz"))
    f_out = n * F_REF_HZ
    frac = min(int(round((n % 1.0) * 2**20)), 2**20 - 1)
    kelvin = corner.celsius + 273.15
    offsets = offset_grid()
    pushing, quiet, kv_run = point["pushing"], point["quiet"], point["kv"]
    f_run = quiet["frequency_hz"]
    tail_gain = point["tail_gain"]

    # pump states at the calibrated trim
    pump = at_trim["pump"]
    icp_up, icp_down, bleed = at_trim["icp_up"], at_trim["icp_down"], at_trim["bleed"]
    bleed_fraction = at_trim["bleed_fraction"]
    both_on, up_width, down_width = at_trim["reset"]
    reset_fraction = both_on * F_REF_HZ
    states = ("pump_off", "pump_up", "pump_both")
    pump_psd = pump_average(*(log_interp(offsets, pump[label][0], pump[label][1]) for label in states),
                            bleed_fraction, reset_fraction,
                            [white_level(pump[label][0], pump[label][1]) for label in states])

    # loop transfers with the control port
    if has_load(filt):
        port2 = np.abs(loaded_port(offsets, filt)) ** 2
    else:
        port2 = np.abs(port_response(offsets, port_pole_hz)) ** 2
    loop_gain = open_loop(offsets, icp, kv, n, filt, port_pole_hz)
    lp2 = np.abs(low_pass(loop_gain)) ** 2
    hp2 = np.abs(high_pass(loop_gain)) ** 2
    bandwidth = bandwidth_hz(icp, kv, n, filt, port_pole_hz)
    pump_to_phase = (2 * np.pi * n / icp) ** 2 * lp2

    # oscillator
    bias_spectra, vvar = point["bias"]
    phases, isf, points, mean_tank = point["impulse"]
    node_freq, node_psd = point["tank"]
    fm_freq, fm_psd, tail_freq, tail_shape = point["varactor"]
    coil = coil_noise(coil_elements(corner.coil_text), kelvin)
    isf_grid = uniform(phases, isf)
    psd_grid = np.array([uniform(phases, node_psd[:, column]) for column in range(node_freq.size)]).T
    vco_tank = tank_phase_psd(offsets, isf_grid, node_freq, psd_grid, f_out, coil)
    vco_fm = log_interp(offsets, fm_freq, fm_psd) / offsets ** 2

    spectra = {}
    spectra["vco"] = (vco_tank + vco_fm) * hp2

    # pump and filter
    # Filter noise reaches the varactor through the control port. The
    # varactor bias resistors and the gate network sit inside the vco, so
    # their .noise and .ac runs carry the port's shape already.
    filter_freq, filter_psd = point["filter_noise"]
    spectra["cp"] = pump_psd * pump_to_phase
    spectra["filter"] = log_interp(offsets, filter_freq, filter_psd) * port2 * (kv / offsets) ** 2 * hp2

    # bias paths
    shape = np.interp(np.log(offsets), np.log(tail_freq), tail_shape)
    tail_fm = log_interp(offsets, *bias_spectra["bias_vco"]) * (tail_gain * shape) ** 2
    gain_freq, gain = point["vvar_gain"]
    vvar_fm = log_interp(offsets, *bias_spectra["bias_vvar"]) * log_interp(offsets, gain_freq, gain) ** 2
    # Up, down and bleed all mirror icp_u and the loop balances the up
    # charge against the bleed, so unit noise cancels except for the
    # bleed's tracking error, taken equal to the pump mismatch.
    unit_pump = log_interp(offsets, *bias_spectra["bias_icp"]) * (mismatch * bleed / at_trim["unit_a"]) ** 2
    spectra["bias"] = (tail_fm + vvar_fm) / offsets ** 2 * hp2 + unit_pump * pump_to_phase

    # regulator noise on vosc, pushed into frequency like the tail
    regulator_freq, regulator_psd, vosc = point["regulator"]
    spectra["regulator"] = supply_phase_psd(offsets, regulator_freq, regulator_psd, pushing) * hp2
    regulator_1mhz = math.sqrt(float(log_interp(np.array([1e6]), regulator_freq, regulator_psd)[0]))

    parts = {"vco_tank": vco_tank * hp2, "vco_varactor": vco_fm * hp2,
             "bias_tail": tail_fm / offsets ** 2 * hp2, "bias_vvar": vvar_fm / offsets ** 2 * hp2,
             "bias_pump": unit_pump * pump_to_phase}
    free_running = float(np.interp(6.0, np.log10(offsets), dbc(vco_tank + vco_fm)))

    # reference path, assumed
    spectra["ref"] = from_dbc(ref_floor_dbc) * n ** 2 * lp2

    # modulator, linear and folded by the pump mismatch
    sequence = mash21_phase(1 << 17, frac)
    folded = folded_current(sequence, icp, mismatch, bleed_fraction / F_REF_HZ, t_vco=1 / f_out)
    fold_freq, fold_psd = welch_psd(folded, F_REF_HZ)
    parts["mash_linear"] = mash_phase_psd(offsets) * lp2
    parts["mash_folded"] = log_interp(offsets, fold_freq, fold_psd) * pump_to_phase
    spectra["mash"] = parts["mash_linear"] + parts["mash_folded"]

    # shares
    shares = {name: jitter_s(offsets, psd, f_out) * 1e12 for name, psd in spectra.items()}
    total = jitter_s(offsets, sum(spectra.values()), f_out) * 1e12
    return {
        "jitter_ps": total,
        **{f"jitter_{name}_ps": value for name, value in shares.items()},
        "band": band, "trim": trim, "vtune_v": vtune, "mismatch": mismatch, "port_pole_hz": port_pole_hz,
        "n_divide": n, "f_out_hz": f_out,
        "kv_hz_per_v": kv, "kv_run_hz_per_v": kv_run, "tail_hz_per_a": tail_gain,
        "pushing_hz_per_v": pushing, "regulator_v_1mhz": regulator_1mhz,
        "regulator_load_a": quiet["current_a"], "vosc_op_v": vosc, "vvco_run_v": quiet["vvco_v"],
        "icp_a": icp, "icp_run_a": 0.5 * (icp_up + icp_down),
        "pump_mismatch_measured": 2 * (icp_up - icp_down) / (icp_up + icp_down),
        "bleed_fraction": bleed_fraction, "reset_delay_s": both_on,
        "up_width_s": up_width, "down_width_s": down_width,
        "bandwidth_hz": bandwidth, "filter": filt,
        "isf_rms_rad_per_c": float(np.sqrt(np.mean(isf_grid ** 2))),
        "isf_mean_rad_per_c": float(np.mean(isf_grid)),
        "vvar_v": vvar, "f_run_hz": f_run, "ref_floor_dbc": ref_floor_dbc,
        "vco_free_running_dbc_1mhz": free_running,
        "parts_ps": {name: jitter_s(offsets, psd, f_out) * 1e12 for name, psd in parts.items()},
        "offsets_hz": offsets, "spectra": spectra, "runs": corner.runs,
        "run_time_s": time.time() - point["started"],
    }


# ------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------

LABELS = {"vco": "oscillator", "cp": "charge pump", "filter": "filter resistors",
          "bias": "bias", "regulator": "supply regulator", "ref": "reference (assumed)",
          "mash": "MASH and mismatch"}


def plot(result, path, corner_name=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = result["offsets_hz"]
    figure, axes = plt.subplots(figsize=(5.6, 4.1), dpi=90)
    for name, psd in result["spectra"].items():
        axes.semilogx(offsets, dbc(psd), linewidth=1, label=LABELS.get(name, name))
    axes.semilogx(offsets, dbc(sum(result["spectra"].values())), color="k", linewidth=1.6,
                  label=f"total, {result['jitter_ps']:.3f} ps rms")
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-180, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    corner = f", corner {corner_name}" if corner_name else ""
    axes.set_title(f"Phase noise estimate by source at {result['f_out_hz'] / 1e9:.3f} GHz{corner}, schematic",
                   fontsize=8.5)
    axes.legend(fontsize=6.5, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    note = (f"Generated by budget/noise_budget.py. Estimate from device .noise and the ISF, not from a noisy "
            f"transient.\nBand {result['band']}, trim {result['trim']}, Vtune {result['vtune_v']:.3f} V, "
            f"mismatch {result['mismatch'] * 100:+.2f} %, port pole {result['port_pole_hz'] / 1e6:.2f} MHz, "
            f"reset {result['reset_delay_s'] * 1e12:.0f} ps, bandwidth {result['bandwidth_hz'] / 1e6:.3f} MHz.")
    figure.text(0.01, 0.01, note, fontsize=6.2, va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="integrated jitter estimate at one corner")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="block netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--band", type=int, required=True, help="calibrated oscillator band")
    parser.add_argument("--vtune", type=float, required=True, help="lock Vtune in V")
    parser.add_argument("--mismatch", type=float, required=True,
                        help="measured pump mismatch as a fraction, either sign")

    # the calibrated loop, as the loop model gives it at the corner
    parser.add_argument("--trim", type=int, required=True, help="calibrated pump trim code")
    parser.add_argument("--icp", type=float, required=True, help="pump current at the trim in A")
    parser.add_argument("--kv", type=float, required=True, help="oscillator gain at the lock point in Hz/V")
    parser.add_argument("--n-divide", type=float, required=True, help="divide ratio of the channel")
    parser.add_argument("--filter", type=float, nargs=5, required=True, metavar=("R", "C1", "C2", "R3", "C3"),
                        help="fitted loop filter in Ohm and F")
    parser.add_argument("--port-load", type=float, nargs=2, metavar=("RL", "CL"),
                        help="varactor port on vtune as series RL in Ohm and CL in F")
    parser.add_argument("--port-pole", type=float, required=True,
                        help="oscillator control-port pole in Hz")
    parser.add_argument("--ref-floor", type=float, default=REF_FLOOR_DBC,
                        help="reference-referred white floor in dBc/Hz")
    parser.add_argument("--plot", metavar="PATH", help="draw the phase noise by source to a PNG")
    arguments = parser.parse_args()
    filt = dict(zip(FILTER_KEYS, arguments.filter))
    if arguments.port_load:
        filt.update(zip(("rl", "cl"), arguments.port_load))
    loop = {"trim": arguments.trim, "icp_a": arguments.icp, "kv_hz_per_v": arguments.kv,
            "n": arguments.n_divide, "filter": filt, "port_pole_hz": arguments.port_pole}
    try:
        result = budget(arguments.header, arguments.netlist, arguments.workdir, arguments.band,
                        arguments.vtune, arguments.mismatch, loop, arguments.ref_floor)
    except BudgetFailure as exc:
        print(f"noise budget failed: {exc}", file=sys.stderr)
        return 1

    filt = result["filter"]
    print("# random jitter estimate from simulated ISF, device .noise and sensitivities,")
    print("# not from a noisy transient; reference path is an assumed floor")
    print(f"# band {result['band']}, vtune {result['vtune_v']:.3f} V, "
          f"Kv {result['kv_hz_per_v'] / 1e6:.1f} MHz/V, trim {result['trim']}, "
          f"Icp {result['icp_a'] * 1e6:.1f} uA, bandwidth {result['bandwidth_hz'] / 1e6:.3f} MHz, "
          f"port pole {result['port_pole_hz'] / 1e6:.3f} MHz (the calibrated loop as given)")
    print(f"# own runs at the lock point: Kv {result['kv_run_hz_per_v'] / 1e6:.1f} MHz/V, "
          f"pump .op Icp {result['icp_run_a'] * 1e6:.1f} uA")
    print(f"# R {filt['r']:.4g}, C1 {filt['c1']:.4g}, C2 {filt['c2']:.4g}, "
          f"R3 {filt['r3']:.4g}, C3 {filt['c3']:.4g}, bleed {result['bleed_fraction']:.3f}, "
          f"mismatch {result['mismatch']:.4f} (own .op {result['pump_mismatch_measured']:.4f})")
    if "rl" in filt:
        print(f"# varactor port on vtune RL {filt['rl']:.4g}, CL {filt['cl']:.4g}")
    print(f"# pfd both-on {result['reset_delay_s'] * 1e12:.1f} ps, up {result['up_width_s'] * 1e12:.1f} ps, "
          f"down {result['down_width_s'] * 1e12:.1f} ps, oscillator at Vtune "
          f"{result['f_run_hz'] / 1e9:.4f} GHz")
    print(f"jitter_ps = {result['jitter_ps']:.6g}")
    for name in LABELS:
        print(f"jitter_{name}_ps = {result[f'jitter_{name}_ps']:.6g}")
    print(f"reset_delay_ps = {result['reset_delay_s'] * 1e12:.6g}")
    print(f"# regulator at vosc: pushing {result['pushing_hz_per_v'] / 1e6:.2f} MHz/V, "
          f"noise {result['regulator_v_1mhz'] * 1e9:.1f} nV/rtHz at 1 MHz, load "
          f"{result['regulator_load_a'] * 1e3:.3f} mA, vosc {result['vosc_op_v']:.4f} V at dc and "
          f"{result['vvco_run_v']:.4f} V mean in the oscillator run")
    print(f"pushing_mhz_per_v = {result['pushing_hz_per_v'] / 1e6:.6g}")
    print(f"regulator_nv_1mhz = {result['regulator_v_1mhz'] * 1e9:.6g}")
    print(f"# free-running oscillator {result['vco_free_running_dbc_1mhz']:.1f} dBc/Hz at 1 MHz, "
          f"ISF rms {result['isf_rms_rad_per_c']:.4g} rad/C, mean {result['isf_mean_rad_per_c']:.4g} rad/C")
    print("# parts (ps): " + ", ".join(f"{name} {value:.3g}" for name, value in result["parts_ps"].items()))
    print(f"# run time {result['run_time_s']:.0f} s")
    if arguments.plot:
        plot(result, arguments.plot, os.environ.get("SIGNOFF_CORNER", ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
