#!/usr/bin/env python3
# ------------------------------------------------------------------
# pump.py  Reference spur of pump and filter in lock
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import cal_table  # noqa: E402
import charge_pump  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402

PDK            = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STANDARD_CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
REQUIRED_CELLS = ("bias", "pfd", "cp", "lf", "vco", "coil_pi", "div23_cml", "obuf", "vreg")
KIT_CELLS      = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_and2_1", "sg13g2_inv_1", "sg13g2_inv_2")

REF_HZ         = 150e6
REF_PERIOD     = 1.0 / REF_HZ
TARGET_HZ      = 4.0e9
UNIT_NOMINAL   = 5e-6
TRIM_SPREAD    = 1.1

# ------------------------------------------------------------------
# Oscillator points
# ------------------------------------------------------------------
# Bands are searched at vmid, then the chosen band is read at vmid +- 0.1 V.
# A lock point outside those three costs one more point at the estimate.
TUNE_SPAN      = 0.1
VTUNE_WINDOW   = (0.25, 0.95)

OSC_SETTLE     = 7e-9
OSC_STOP       = 9e-9
BRACKET_SETTLE = 2.5e-9
BRACKET_STOP   = 4.5e-9
BRACKET_GUARD  = 10e6

# The osc bench takes edges from 6 to 10 ns. The frequency is still
# settling there, so a shorter window keeps its middle at 8 ns. At tt,
# divider extracted, edges from 7 to 9 ns gave Kv 234.362 against
# 234.195 MHz/V and the lock point 0.589812 against 0.589735 V; edges
# from 6 to 8 ns in the check run's decks of commit c5bc6a1 gave
# 233.32 MHz/V and 0.58831 V.

# Bands after the first only bracket the target, so they are read with
# edges from 2.5 to 4.5 ns. In all 47 oscillator decks of that check run
# (divider extracted, every corner and sample) such edges read 0.2 to
# 3.0 MHz above those from 6 to 10 ns. A band read short that comes
# within BRACKET_GUARD of the chosen band's distance is read again in full.

# Expected change per band code at vmid. It only sets which band is read
# next, so a wrong value costs runs, never a different band. Bands 1 to 4
# step by 63 to 79 MHz in the osc bench at ss. At ss the search read bands
# 3, 1 and 2 where a bisection read 3, 4, 1 and 2, and both kept band 2
# with Kv 228.25 MHz/V at 0.607091 V.
BAND_STEP_HZ   = -70e6

# ------------------------------------------------------------------
# Lock deck
# ------------------------------------------------------------------
FIRST_EDGE     = 2e-9
RSTN_RELEASE   = 1e-9
EDGE_TIME      = 50e-12
SOURCE_OHMS    = 200
STEP           = 5e-12
MAX_STEP       = 50e-12
SAMPLE_LEAD    = 0.2e-9             # filter read this long before each REF edge

# MAX_STEP must not go above 50 ps. In the 26-cycle run at tt on the
# schematic, 50 ps kept the ripple within 0.1 % and the drift within 0.5 uV
# a cycle of a 25 ps run, but 100 ps moved the drift by 25 uV a cycle.

# Nominal filter capacitors, those of the model's drawn filter. Only their
# ratios enter the mean voltage, so the corner's common shift of cap_cmim
# leaves it unchanged.
DRAWN_FILTER   = cal_table.Loop()
C1, C2, C3     = DRAWN_FILTER.c1, DRAWN_FILTER.c2, DRAWN_FILTER.c3

# ------------------------------------------------------------------
# Offset search
# ------------------------------------------------------------------
SEARCH_CYCLES  = 5
OFFSET_LOW     = 0.0
OFFSET_HIGH    = 2.4e-9
SEARCH_RUNS    = 7
REFINE_DRIFT   = 0.02e-3            # V per cycle, aim of the short runs
DRIFT_LIMIT    = 0.1e-3             # V per cycle, lock condition
SPUR_CYCLES    = 16
TONE_PERIODS   = 8
LOCK_FIRST     = 6                  # first cycle of the long run's drift fit

# The long run took 26 cycles, the tone over the last 10 and the drift
# from cycle 2. At tt (schematic) 16 cycles and the last 8 gave a ripple
# of 1172.25 against 1172.98 uV; the check run's lock waveform at ss, cut
# to 16 cycles, gave 979.00 against 978.14 uV. The drift per cycle settles
# over the first five cycles, so its fit starts at cycle 6: -4.73 against
# -4.61 uV at tt, and -13.33 against -13.34 uV at ss in the cut waveform.

# ------------------------------------------------------------------
# Start after cp_en
# ------------------------------------------------------------------
START_RISE     = 1e-9               # cp_en rises here, the bias already running
START_READ     = 20e-9              # pump current read this long after cp_en
START_STOP     = START_RISE + START_READ + 1e-9
START_STEP     = 10e-12
START_MAX_STEP = 100e-12


class BenchFailure(Exception):
    pass


# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

def mismatch_header(text, seed):
    """Header text with the kit's mismatch sections and the sample's seed."""
    def section(match):
        name = match.group(2)
        if name.endswith("_mismatch") or match.group(1).lower() == "cornerdio.lib":
            return match.group(0)
        return f"{match.group(0)}_mismatch"

    text = re.sub(r"(?im)^\s*\.lib\s+\S*?/(corner\w+\.lib)\s+(\w+)", section, text)
    text = re.sub(r"(?im)^\s*\.option\s+seed\s*=.*$", f".option seed={seed}", text)
    if not re.search(r"(?im)^\s*\.option\s+seed\s*=", text):
        text = text.rstrip("\n") + f"\n.option seed={seed}\n"
    return text


def corner_header(header, workdir, seed):
    if not seed:
        return header
    if not re.fullmatch(r"\d+", seed):
        raise BenchFailure(f"SIGNOFF_SEED '{seed}' is not a whole number")
    text = mismatch_header(Path(header).read_text(), seed)
    if not re.search(r"(?im)^\s*\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+_mismatch\b", text):
        raise BenchFailure(f"{header}: no MOS corner section to turn into its mismatch section")
    local = Path(workdir) / "pump_header.spice"
    local.write_text(text)
    return local


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def includes(header, netlist):
    text = Path(netlist).read_text()
    cells = subcircuits(text)
    missing = [cell for cell in REQUIRED_CELLS if cell not in cells]
    if missing:
        raise BenchFailure(f"netlist {netlist} lacks {', '.join(missing)}")
    lines = [f".include {header}"]
    used = set(re.findall(r"\b(sg13g2_\w+)\s*$", text.lower(), re.MULTILINE)) | set(KIT_CELLS)
    if used - cells:
        lines.append(f".include {STANDARD_CELLS}")
    lines.append(f".include {netlist}")
    return "\n".join(lines)


def run_deck(deck, workdir, name):
    path = Path(workdir) / f"{name}.cir"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise BenchFailure(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    return log


# ------------------------------------------------------------------
# Oscillator gain at the lock point
# ------------------------------------------------------------------

def bias_point(include_lines, workdir):
    """vmid and the pump's unit current at the corner."""
    deck = f"""* bias operating point for vmid and icp_u
{include_lines}
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vdd 0 icp_u ivco idiv iobuf vmid vvar bias
Vunit icp_u icp_d 0
XDcp icp_d icp_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XDvco ivco ivco 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=4
XDdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2
XDobuf iobuf iobuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2
.control
op
let vm = v(vmid)
let iu = i(vunit)
echo "BIAS $&vm $&iu"
quit
.endc
.end
"""
    log = run_deck(deck, workdir, "pump_bias")
    values = [line.split()[1:] for line in log.splitlines() if line.startswith("BIAS ")]
    if not values or len(values[0]) != 2:
        raise BenchFailure("no vmid or icp_u in pump_bias.log")
    vmid, unit = (float(value) for value in values[0])
    if unit <= 0.0:
        raise BenchFailure(f"icp_u is {unit * 1e6:.3f} uA")
    return vmid, unit


def nearest_band(frequency_of, bands=osc.BANDS, target=TARGET_HZ, step=BAND_STEP_HZ):
    """Band whose frequency at vmid lies nearest the target, and the frequencies read.

    The frequency must be monotonic in the band code, in either direction.
    The middle band is read first and step, the expected change per code,
    sets the second. Each later band read is the one that a line through
    the readings nearest the target puts next to it, until two neighbouring
    bands bracket the target or an end band lies beyond it. The nearer end
    of the bracket is kept.
    """
    bands = sorted(bands)
    if len(bands) < 2:
        raise ValueError(f"{len(bands)} band(s), at least 2 needed")
    if not step:
        raise ValueError("the expected step per band must not be zero")
    last = len(bands) - 1
    read = {}

    def frequency(index):
        if bands[index] not in read:
            read[bands[index]] = frequency_of(bands[index])
        return read[bands[index]]

    def beyond(index, slope):
        """Index past which a line of this slope through index crosses the target."""
        guess = index + (target - frequency(index)) / slope
        return int(np.ceil(guess)) if guess > index else int(np.floor(guess))

    middle = last // 2
    known = [middle, min(max(beyond(middle, step), 0), last)]
    if known[1] == middle:
        known[1] = middle + 1
    known.sort()
    while True:
        values = [frequency(index) for index in known]
        steps = np.diff(values)
        if not (np.all(steps < 0.0) or np.all(steps > 0.0)):
            raise ValueError(f"band frequencies are not monotonic: {read}")

        # readings on either side of the target, counted along the code
        rising = values[-1] > values[0]
        before = [index for index, value in zip(known, values) if (value < target) == rising]
        after = [index for index, value in zip(known, values) if (value < target) != rising]
        if before and after:
            low, high = max(before), min(after)
            if high - low == 1:
                break
            guess = low + (target - frequency(low)) / (frequency(high) - frequency(low)) * (high - low)
            choice = min(max(int(round(guess)), low + 1), high - 1)
        elif before:
            low = max(before)
            if low == last:
                low, high = last - 1, last
                break
            other = max(index for index in known if index < low)
            choice = min(max(beyond(low, (frequency(low) - frequency(other)) / (low - other)), low + 1), last)
        else:
            high = min(after)
            if high == 0:
                low, high = 0, 1
                break
            other = min(index for index in known if index > high)
            choice = max(min(beyond(high, (frequency(other) - frequency(high)) / (other - high)), high - 1), 0)
        known = sorted(set(known) | {choice})

    frequency(low)
    frequency(high)
    known = sorted(set(known) | {low, high})
    ordered = [read[bands[index]] for index in known]
    steps = np.diff(ordered)
    if not (np.all(steps < 0.0) or np.all(steps > 0.0)):
        raise ValueError(f"band frequencies are not monotonic: {read}")
    ends = (bands[low], bands[high])
    return min(ends, key=lambda band: abs(read[band] - target)), read


def lock_point(points, target=TARGET_HZ):
    """Vtune for the target and the local slope, from the three points nearest it.

    points maps Vtune to frequency. The quadratic through those three points
    serves as the local curve, and its root nearest the linear estimate is kept.
    """
    if len(points) < 3:
        raise ValueError(f"{len(points)} tuning points, at least 3 needed")
    ordered = sorted(points.items())
    vtunes = np.array([vtune for vtune, _ in ordered])
    freqs = np.array([freq for _, freq in ordered])
    steps = np.diff(freqs)
    if not (np.all(steps > 0.0) or np.all(steps < 0.0)):
        raise ValueError(f"tuning curve is not monotonic: {freqs.tolist()}")
    estimate = float(np.interp(target, freqs, vtunes) if freqs[0] < freqs[-1]
                     else np.interp(target, freqs[::-1], vtunes[::-1]))
    nearest = np.sort(np.argsort(np.abs(vtunes - estimate))[:3])
    fit = np.polyfit(vtunes[nearest], freqs[nearest] - target, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-12]
    if not roots:
        raise ValueError("tuning fit has no real root")
    vtune = min(roots, key=lambda root: abs(root - estimate))
    slope = float(np.polyval(np.polyder(fit), vtune))
    return float(vtune), slope


def tuning_point(band, vtune, header, netlist, workdir, settle=OSC_SETTLE, stop=OSC_STOP):
    point = osc.run_point(band, vtune, header, netlist, workdir, settle_s=settle, stop_s=stop)
    return point["frequency_hz"]


def oscillator_gain(header, netlist, workdir, vmid):
    vmid = round(vmid, 3)
    full = {}

    def at_vmid(band):
        if full:
            return tuning_point(band, vmid, header, netlist, workdir, BRACKET_SETTLE, BRACKET_STOP)
        full[band] = tuning_point(band, vmid, header, netlist, workdir)
        return full[band]

    try:
        band, read = nearest_band(at_vmid)
    except ValueError as exc:
        raise BenchFailure(f"band search: {exc}") from None

    # bracket reads near the choice, again in full
    reach = abs(read[band] - TARGET_HZ) + BRACKET_GUARD
    for other in sorted(read):
        if other not in full and abs(read[other] - TARGET_HZ) < reach:
            full[other] = tuning_point(other, vmid, header, netlist, workdir)
    band = min(full, key=lambda known: abs(full[known] - TARGET_HZ))
    points = {vmid: full[band]}
    sides = [round(vmid - TUNE_SPAN, 3), round(vmid + TUNE_SPAN, 3)]
    for vtune in sides:
        points[vtune] = tuning_point(band, vtune, header, netlist, workdir)

    vtune, kv = lock_point(points)
    if not min(points) <= vtune <= max(points):
        extra = round(vtune, 3)
        if not VTUNE_WINDOW[0] <= extra <= VTUNE_WINDOW[1]:
            raise BenchFailure(f"band {band} reaches {TARGET_HZ / 1e9:.3f} GHz only at "
                               f"Vtune {vtune:.3f} V")
        points[extra] = tuning_point(band, extra, header, netlist, workdir)
        vtune, kv = lock_point(points)
    if kv <= 0.0:
        raise BenchFailure(f"band {band}: gain {kv / 1e6:.1f} MHz/V at Vtune {vtune:.3f} V")
    return band, vtune, kv


# ------------------------------------------------------------------
# Calibrated trim
# ------------------------------------------------------------------

def calibration_loop_gain():
    """Icp*Kv that the calibration aims for, A*Hz/V.

    It is the model's design pump at mid trim times the Kv that gives the
    model's target bandwidth with its drawn filter, so the bench's trim is
    the one the calibration would pick with nominal passives.
    """
    loop = cal_table.tuned_loop()
    return loop.icp * loop.kv


def trim_candidates(kv, loop_gain, unit=UNIT_NOMINAL, spread=TRIM_SPREAD):
    """Codes whose nominal Icp lies within a factor spread of the one Kv asks for."""
    units = loop_gain / kv / unit
    codes = {code for code in range(32) if units / spread <= charge_pump.trim_law(code) <= units * spread}
    codes.add(min(range(32), key=lambda code: abs(math.log(charge_pump.trim_law(code) / units))))
    return sorted(codes)


def calibrated_trim(icp, kv, loop_gain):
    """Code whose Icp*Kv lies nearest the nominal loop gain, by ratio."""
    if not icp:
        raise ValueError("no pump currents")
    if kv <= 0.0:
        raise ValueError(f"Kv {kv} must be positive")
    target = loop_gain / kv
    for code, current in icp.items():
        if current <= 0.0:
            raise ValueError(f"code {code}: Icp {current} is not positive")
    return min(sorted(icp), key=lambda code: abs(math.log(icp[code] / target)))


def calibrated_code(icp_of, kv, loop_gain, unit=UNIT_NOMINAL):
    """Calibrated code and the currents read, icp_of giving {code: Icp} for a list of codes.

    Codes near the answer for the given unit current are measured first,
    because each costs two operating points. An answer on an edge of that
    window is sought again in a window centred on the current per trim unit
    that was read, and an answer still on an edge, or currents that do not
    rise with the trim law, among all 32 codes.
    """
    icp = icp_of(trim_candidates(kv, loop_gain, unit))
    code = calibrated_trim(icp, kv, loop_gain)
    if code in (0, 31) or code not in (min(icp), max(icp)):
        return code, icp

    # At tt the first window held codes 16 to 18 and ended on 16. The second
    # added 14 and 15 in 1.7 s and kept 16, where all 32 codes took 40 s.
    per_unit = float(np.median([current / charge_pump.trim_law(known) for known, current in icp.items()]))
    codes = set(trim_candidates(kv, loop_gain, per_unit))
    codes.add(code + 1 if code == max(icp) else code - 1)
    extra = sorted(codes - set(icp))
    if extra:
        icp = {**icp, **icp_of(extra)}
    code = calibrated_trim(icp, kv, loop_gain)
    ordered = [icp[known] for known in sorted(icp, key=charge_pump.trim_law)]
    if (code not in (0, 31) and code in (min(icp), max(icp))) or not np.all(np.diff(ordered) > 0.0):
        icp = {**icp, **icp_of(sorted(set(range(32)) - set(icp)))}
        code = calibrated_trim(icp, kv, loop_gain)
    return code, icp


# ------------------------------------------------------------------
# Lock deck
# ------------------------------------------------------------------

def bit_sources(prefix, value, width):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd*{(value >> bit) & 1}}}"
                     for bit in range(width))


def nodeset_lines(voltages, skip=(), per_line=6):
    entries = [f"v({node})={value:.6g}" for node, value in voltages.items() if node not in skip]
    if not entries:
        return ""
    rows = [" ".join(entries[index:index + per_line]) for index in range(0, len(entries), per_line)]
    return "* operating point of an earlier run\n.nodeset " + "\n+ ".join(rows) + "\n\n"


def lock_deck(include_lines, code, band, vtune, offset, cycles, data_file, start_point=None):
    stop = FIRST_EDGE + cycles * REF_PERIOD
    high = REF_PERIOD / 2 - EDGE_TIME
    held = ("xlf.zero", "cpout", "vtune")
    guess = nodeset_lines(start_point or {}, skip=held)
    return f"""* pump and filter in lock, trim {code}, band {band}, FB {offset * 1e12:.3f} ps after REF
{include_lines}
.option method=trap

* supply and controls
Vdd   vdd    0 {{vdd}}
Ven   en     0 {{vdd}}
Vfast fast   0 0
Vbl   bleed  0 {{vdd}}
Vfrc  force  0 0
Vfrcb forceb 0 {{vdd}}
Vvco  vco_en 0 0
{bit_sources('t', code, 5)}
{bit_sources('b', band, 3)}
Vrstn rstn_s 0 pwl(0 0 {RSTN_RELEASE} 0 {RSTN_RELEASE + EDGE_TIME} {{vdd}})
Xrstn rstn rstn_s vdd 0 sg13g2_buf_1

* reference and feedback edges
Vref ref_s 0 pulse(0 {{vdd}} {FIRST_EDGE} {EDGE_TIME} {EDGE_TIME} {high} {REF_PERIOD})
Vfb  fb_s  0 pulse(0 {{vdd}} {FIRST_EDGE + offset} {EDGE_TIME} {EDGE_TIME} {high} {REF_PERIOD})
Rref ref_s ref_r {SOURCE_OHMS}
Rfb  fb_s  fb_r  {SOURCE_OHMS}
Xref ref ref_r vdd 0 sg13g2_buf_2
Xfb  fb  fb_r  vdd 0 sg13g2_buf_2

* bias, detector, pump and filter
Xbias vdd 0 en fast icp_u ivco idiv iobuf vmid vvar bias
Xpfd  vdd 0 ref fb rstn up upb dn dnb sign pfd
Xcp   vdd 0 up upb dn dnb t0 t1 t2 t3 t4 icp_u en bleed cpout cp
Xlf   vdd 0 cpout vtune force forceb vmid lf
Xsign sign_o sign vdd 0 sg13g2_buf_1

* The oscillator is held off, so only its tuning port loads vtune. Running,
* it gives the same ripple within 0.1 % but needs a 4.5 ps step and five
* times the run time.
Xvco  vdd 0 tankp tankn vtune b0 b1 b2 ivco vvar vco_en vco
Xcoil tankp tankn vdd 0 coil_pi

* other bias outputs
XDdiv  idiv  idiv  0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2
XDobuf iobuf iobuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2

* wire loads between blocks
Ccw_ref   ref   0 10f
Ccw_fb    fb    0 10f
Ccw_up    up    0 10f
Ccw_upb   upb   0 10f
Ccw_dn    dn    0 10f
Ccw_dnb   dnb   0 10f
Ccw_cpout cpout 0 10f
Ccw_vtune vtune 0 10f
Ccw_icp_u icp_u 0 10f
Ccw_ivco  ivco  0 10f
Ccw_vmid  vmid  0 10f
Ccw_vvar  vvar  0 10f
Ccw_sign  sign  0 10f

* filter charged to the lock point
.ic v(xlf.zero)={vtune:.5f} v(cpout)={vtune:.5f} v(vtune)={vtune:.5f}

{guess}.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(xlf.zero) v(cpout) v(vtune)
quit
.endc
.end
"""


def cycle_drift(time_s, zero, node_in, vtune, first=2):
    """Drift of the mean filter voltage per reference cycle, V.

    The mean voltage is the filter's charge over its capacitance, so the
    redistribution through R and R3 does not show in it. It is read just
    before each REF edge, with the pump idle.
    """
    mean = (C1 * np.asarray(zero) + C2 * np.asarray(node_in) + C3 * np.asarray(vtune)) / (C1 + C2 + C3)
    count = int(math.floor((time_s[-1] - FIRST_EDGE + SAMPLE_LEAD) / REF_PERIOD + 1e-9))
    if count - first < 2:
        raise ValueError(f"{count} reference cycles, at least {first + 2} needed")
    cycles = np.arange(first, count + 1)
    samples = np.interp(FIRST_EDGE + cycles * REF_PERIOD - SAMPLE_LEAD, time_s, mean)
    return float(np.polyfit(cycles, samples, 1)[0])


def initial_solution(log):
    """Node voltages of the first transient point in an ngspice log, {node: V}."""
    lines = log.splitlines()
    try:
        title = next(number for number, line in enumerate(lines)
                     if line.strip() == "Initial Transient Solution")
        header = next(number for number in range(title + 1, len(lines))
                      if lines[number].split()[:2] == ["Node", "Voltage"])
    except StopIteration:
        raise ValueError("no initial transient solution in the log") from None
    voltages = {}
    for line in lines[header + 2:]:
        fields = line.split()
        if not fields:
            break
        if len(fields) != 2:
            raise ValueError(f"initial solution row '{line.strip()}' is not a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise ValueError(f"initial solution row '{line.strip()}' holds no number") from None
        if not math.isfinite(value):
            raise ValueError(f"initial solution row '{line.strip()}' is not finite")
        if "#" not in fields[0]:
            voltages[fields[0]] = value
    if not voltages:
        raise ValueError("initial transient solution lists no node")
    return voltages


def run_lock(include_lines, workdir, name, code, band, vtune, offset, cycles, start_point, first=2):
    """Time, Vtune and drift of one lock run.

    Every run starts in the same state, as both edges come after the first
    time point. An empty start_point is therefore filled from this run's log,
    and later runs start from it, which spares them the gmin and source
    stepping of the first operating point.
    """
    data_file = f"{name}.dat"
    deck = lock_deck(include_lines, code, band, vtune, offset, cycles, data_file, start_point)
    log = run_deck(deck, workdir, name)
    try:
        if not start_point:
            start_point.update(initial_solution(log))
        time_s, waves = measure.read_wrdata(Path(workdir) / data_file,
                                            ["v(xlf.zero)", "v(cpout)", "v(vtune)"])
        drift = cycle_drift(time_s, waves["v(xlf.zero)"], waves["v(cpout)"], waves["v(vtune)"], first)
    except ValueError as exc:
        raise BenchFailure(f"{name}: {exc}") from None
    return time_s, waves["v(vtune)"], drift


# ------------------------------------------------------------------
# Static offset search
# ------------------------------------------------------------------

def offset_estimate(code, icp, bleed, period=REF_PERIOD):
    """Offset at which the UP pulse gives back the charge the bleed takes in a cycle.

    icp maps codes to the pump current and bleed maps a few codes to the
    current into the output with the bleed on, in A (negative when it sinks).
    The bleed follows the bank current, so it is interpolated on the trim law.
    """
    if icp.get(code, 0.0) <= 0.0:
        raise ValueError(f"no positive Icp for code {code}")
    if len(bleed) < 2:
        raise ValueError(f"bleed read at {len(bleed)} code(s), at least 2 needed")
    units, currents = zip(*sorted((charge_pump.trim_law(known), current)
                                  for known, current in bleed.items()))
    if len(set(units)) != len(units):
        raise ValueError(f"bleed codes {sorted(bleed)} share a trim value")
    current = float(np.interp(charge_pump.trim_law(code), units, currents))
    return -current / icp[code] * period


def search_offset(drift_of, start=None, slope=None, low=OFFSET_LOW, high=OFFSET_HIGH,
                  aim=REFINE_DRIFT, limit=SEARCH_RUNS):
    """Offset where drift_of(offset) crosses zero, the drift rising with the offset.

    The first run is at start (the middle of the range by default). Until
    drifts of both signs are read, the next run is a secant step through the
    last two runs, or a step along slope (V a cycle per second of offset)
    after the first. Regula falsi with the Illinois weighting then runs inside
    the bracket. A step beyond the range runs at its end.
    The search stops at the first drift below aim, or after limit runs with the
    smallest drift read. Returns (offset, drift at offset, number of runs,
    slope there), and raises ValueError when the drift keeps one sign up to an
    end of the range. The slope is the secant to the nearest other run, or the
    estimate when there is none.
    """
    if not low < high:
        raise ValueError(f"offset range {low} to {high} is empty")
    known = {}
    below = above = None
    weight_below = weight_above = 1.0
    last_side = None
    offset = 0.5 * (low + high) if start is None else min(max(start, low), high)

    for runs in range(1, limit + 1):
        drift = float(drift_of(offset))
        if not math.isfinite(drift):
            raise ValueError(f"drift at {offset * 1e12:.3f} ps is not finite")
        known[offset] = drift
        if abs(drift) < aim:
            return offset, drift, runs, local_slope(known, offset, slope)

        # bracket update, Illinois weights
        if drift > 0.0:
            if offset <= low:
                raise ValueError(f"drift {drift * 1e6:+.2f} uV a cycle at {low * 1e12:.1f} ps, "
                                 "the lower end of the range")
            above, side = offset, "above"
        else:
            if offset >= high:
                raise ValueError(f"drift {drift * 1e6:+.2f} uV a cycle at {high * 1e12:.1f} ps, "
                                 "the upper end of the range")
            below, side = offset, "below"
        if side == last_side:
            weight_below, weight_above = ((weight_below * 0.5, 1.0) if side == "above"
                                          else (1.0, weight_above * 0.5))
        else:
            weight_below = weight_above = 1.0
        last_side = side

        # next offset
        lower = low if below is None else below
        upper = high if above is None else above
        if below is not None and above is not None:
            drift_below = weight_below * known[below]
            drift_above = weight_above * known[above]
            guess = below - drift_below * (above - below) / (drift_above - drift_below)
        else:
            history = list(known)
            step_slope = slope
            if len(history) >= 2:
                previous, latest = history[-2], history[-1]
                secant = (known[latest] - known[previous]) / (latest - previous)
                if secant > 0.0:
                    step_slope = secant
            if step_slope is not None and step_slope > 0.0:
                guess = offset - drift / step_slope
            else:
                guess = 0.5 * (lower + upper)
        guess = min(max(guess, lower), upper)
        if guess in known:
            guess = 0.5 * (lower + upper)
        offset = guess

    best = min(known, key=lambda point: abs(known[point]))
    return best, known[best], limit, local_slope(known, best, slope)


def slope_step(offset, drift, slope, low=OFFSET_LOW, high=OFFSET_HIGH):
    """Offset where the line through (offset, drift) with this slope crosses zero, kept in range."""
    if slope is None or not slope > 0.0:
        raise ValueError(f"slope {slope} must be positive")
    return min(max(offset - drift / slope, low), high)


def local_slope(known, offset, estimate):
    others = [point for point in known if point != offset]
    if others:
        nearest = min(others, key=lambda point: abs(point - offset))
        secant = (known[offset] - known[nearest]) / (offset - nearest)
        if secant > 0.0:
            return secant
    return estimate


# ------------------------------------------------------------------
# Start after cp_en
# ------------------------------------------------------------------

def start_deck(include_lines, code, vout, up_file, dn_file):
    """Pump current after cp_en rises, in an UP and then a DN pulse.

    The macro is enabled from the first operating point. cp_en reaches the
    pump as in pll_core, through the bleed gate, and the switch is driven
    through inverter stages like the PFD's, from the last REF edge before
    the read until the run ends. The settled currents are operating points
    with cp_en and the switch already on.
    """
    cycles = math.floor((START_READ - REF_PERIOD / 2) / REF_PERIOD)
    pulse_edge = START_RISE + REF_PERIOD / 2 + cycles * REF_PERIOD
    return f"""* pump start after cp_en, trim {code}, output at {vout:.4f} V
{include_lines}
.option method=trap
.param settled=1 upward=1

* supply and controls
Vdd   vdd   0 {{vdd}}
Ven   en    0 {{vdd}}
Vfast fast  0 0
Vbl   bleed 0 {{vdd}}
{bit_sources('t', code, 5)}
Vcpen cp_en 0 pwl(0 {{vdd*settled}} {START_RISE} {{vdd*settled}} {START_RISE + EDGE_TIME} {{vdd}})
Vup   up_s  0 pwl(0 {{vdd*settled*upward}} {pulse_edge} {{vdd*settled*upward}} {pulse_edge + EDGE_TIME} {{vdd*upward}})
Vdn   dn_s  0 pwl(0 {{vdd*settled*(1-upward)}} {pulse_edge} {{vdd*settled*(1-upward)}} {pulse_edge + EDGE_TIME} {{vdd*(1-upward)}})
Vout  out   0 {vout:.5f}

* bleed gate as in pll_core
Xgate_bleed pump_bleed bleed cp_en vdd 0 sg13g2_and2_1

* switch drivers as in the PFD
Xup_in gupb up_s vdd 0 sg13g2_inv_1
Xup_inv gup gupb vdd 0 sg13g2_inv_2
Xup_drv up gupb vdd 0 sg13g2_inv_2
Xupb_drv upb gup vdd 0 sg13g2_inv_2
Xdn_in gdnb dn_s vdd 0 sg13g2_inv_1
Xdn_inv gdn gdnb vdd 0 sg13g2_inv_2
XPdn_drv dn gdnb vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2 m=1
XNdn_drv dn gdnb 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XPdnb_drv dnb gdn vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2 m=1
XNdnb_drv dnb gdn 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* bias and pump
Xbias vdd 0 en fast icp_u ivco idiv iobuf vmid vvar bias
Xcp   vdd 0 up upb dn dnb t0 t1 t2 t3 t4 icp_u en pump_bleed out cp
XDvco  ivco  ivco  0 0 sg13_lv_nmos w=10u l=1u ng=2 m=4
XDdiv  idiv  idiv  0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2
XDobuf iobuf iobuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2

* wire loads between blocks
Ccw_up    up    0 10f
Ccw_upb   upb   0 10f
Ccw_dn    dn    0 10f
Ccw_dnb   dnb   0 10f
Ccw_icp_u icp_u 0 10f
Ccw_bleed pump_bleed 0 10f
Ccw_vmid  vmid  0 10f
Ccw_vvar  vvar  0 10f

.control
set wr_singlescale
set wr_vecnames
op
let settled_up = i(vout)
echo "SETTLED up $&settled_up"
alterparam upward=0
reset
op
let settled_dn = i(vout)
echo "SETTLED dn $&settled_dn"
alterparam settled=0
reset
tran {START_STEP} {START_STOP:.6e} 0 {START_MAX_STEP}
wrdata {dn_file} v(cp_en) i(vout)
alterparam upward=1
reset
tran {START_STEP} {START_STOP:.6e} 0 {START_MAX_STEP}
wrdata {up_file} v(cp_en) i(vout)
quit
.endc
.end
"""


def settled_currents(log):
    """Settled UP and DN output currents printed by the start deck, A."""
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "SETTLED" and fields[1] in ("up", "dn"):
            try:
                values[fields[1]] = float(fields[2])
            except ValueError:
                raise ValueError(f"settled row '{line.strip()}' holds no number") from None
    missing = [side for side in ("up", "dn") if side not in values]
    if missing:
        raise ValueError(f"no settled {' or '.join(missing)} current in the log")
    return values["up"], values["dn"]


def start_fraction(time_s, enable, current, settled, vdd, delay=START_READ):
    """Output current delay after the rise of enable, as a fraction of settled.

    The first rise of enable through vdd/2 marks the start. The settled
    current must be finite and non-zero; a current of the other sign gives
    a negative fraction.
    """
    settled = float(settled)
    if not math.isfinite(settled) or settled == 0.0:
        raise ValueError(f"settled current {settled} is not a finite non-zero value")
    rises = measure.crossing_times(time_s, enable, vdd / 2, "rise")
    if rises.size == 0:
        raise ValueError("cp_en never rises")
    read = rises[0] + delay
    if read > time_s[-1]:
        raise ValueError(f"run ends {(read - time_s[-1]) * 1e9:.2f} ns before the read")
    return float(np.interp(read, time_s, current)) / settled


def start_figures(up_file, dn_file, settled_up, settled_dn, vdd, delay=START_READ):
    """UP and DN start fractions from the two data files of the start deck."""
    fractions = []
    for data_file, settled in ((up_file, settled_up), (dn_file, settled_dn)):
        time_s, waves = measure.read_wrdata(data_file, ["v(cp_en)", "i(vout)"])
        fractions.append(start_fraction(time_s, waves["v(cp_en)"], waves["i(vout)"], settled, vdd, delay))
    return tuple(fractions)


def run_start(include_lines, workdir, code, vout, vdd):
    deck = start_deck(include_lines, code, vout, "pump_start_up.dat", "pump_start_dn.dat")
    log = run_deck(deck, workdir, "pump_start")
    try:
        settled_up, settled_dn = settled_currents(log)
        if settled_up <= 0.0 or settled_dn >= 0.0:
            raise ValueError(f"settled currents {settled_up:.4g} A up and {settled_dn:.4g} A down "
                             "have the wrong sign")
        up, dn = start_figures(Path(workdir) / "pump_start_up.dat", Path(workdir) / "pump_start_dn.dat",
                               settled_up, settled_dn, vdd)
    except ValueError as exc:
        raise BenchFailure(f"pump_start: {exc}") from None
    return up, dn


def supply(header):
    match = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise BenchFailure(f"no .param vdd in {header}")
    return float(match.group(1))


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def bench(header, netlist, workdir, seed):
    started = time.monotonic()
    header = corner_header(header, workdir, seed)
    include_lines = includes(header, netlist)

    vmid, unit = bias_point(include_lines, workdir)
    band, vtune, kv = oscillator_gain(header, netlist, workdir, vmid)

    bleed = {}
    icp_calls = []

    # The DC runs leave out the output sweep of the pump's own figures. At ss
    # the first run's 11 operating points in place of 33 gave trim 21,
    # 185.092 uA and an offset of 653.756 ps as before, in 3.8 s in place of 9.8 s.
    def icp_of(codes):
        static = charge_pump.static_figures(header, netlist, workdir, codes=codes, sweep=False,
                                            name=f"pump_dc{len(icp_calls) or ''}")
        icp_calls.append(codes)
        bleed.update({code: current * 1e-6 for code, current in static["bleed_ua"].items()})
        return {code: current * 1e-6 for code, current in static["icp_ua"].items()}

    loop_gain = calibration_loop_gain()
    code, icp = calibrated_code(icp_of, kv, loop_gain, unit)
    start_up, start_dn = run_start(include_lines, workdir, code, vtune, supply(header))

    start_point = {}

    def drift_of(offset):
        return run_lock(include_lines, workdir, "pump_search", code, band, vtune, offset,
                        SEARCH_CYCLES, start_point)[2]

    # The search stops once the drift is below REFINE_DRIFT, which is still
    # 28 ps from the zero at tt, and the ripple follows the offset. One step
    # along the local slope takes the long run to the zero instead.
    try:
        offset, search_drift, runs, slope = search_offset(
            drift_of, start=offset_estimate(code, icp, bleed), slope=icp[code] / (C1 + C2 + C3))
        offset = slope_step(offset, search_drift, slope)
    except ValueError as exc:
        raise BenchFailure(f"offset search: {exc}") from None

    time_s, vtune_wave, drift = run_lock(include_lines, workdir, "pump_lock", code, band, vtune,
                                         offset, SPUR_CYCLES, start_point, LOCK_FIRST)
    if abs(drift) >= DRIFT_LIMIT:
        raise BenchFailure(f"no lock: Vtune drifts {drift * 1e3:.3f} mV a cycle with FB "
                           f"{offset * 1e12:.1f} ps after REF after {runs} search runs")
    try:
        ripple = measure.tone_amplitude(time_s, vtune_wave, REF_HZ,
                                        start=time_s[-1] - TONE_PERIODS * REF_PERIOD, stop=time_s[-1])
        spur = measure.spur_dbc_from_ripple(ripple, kv, REF_HZ)
    except ValueError as exc:
        raise BenchFailure(f"ripple: {exc}") from None

    return {
        "ref_spur_dbc":       spur,
        "vtune_ripple_uv":    ripple * 1e6,
        "start_frac":         min(start_up, start_dn),
        "start_up_frac":      start_up,
        "start_dn_frac":      start_dn,
        "trim_code":          code,
        "target_gain_ua_mhz_per_v": loop_gain,
        "kv_mhz_per_v":       kv / 1e6,
        "static_offset_ps":   offset * 1e12,
        "icp_ua":             icp[code] * 1e6,
        "band":               band,
        "vtune_lock_v":       vtune,
        "vmid_v":             vmid,
        "icp_unit_ua":        unit * 1e6,
        "drift_uv_per_cycle": drift * 1e6,
        "search_runs":        runs,
        "run_minutes":        (time.monotonic() - started) / 60.0,
    }


def main():
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "") or ".").resolve()
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    try:
        for label, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
            if not path or not Path(path).is_file():
                raise BenchFailure(f"{label} does not name a file: '{path}'")
        workdir.mkdir(parents=True, exist_ok=True)
        osc.spice_init(workdir)
        figures = bench(Path(header).resolve(), Path(netlist).resolve(), workdir, seed)
    except (BenchFailure, osc.BenchFailure, RuntimeError, ValueError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
