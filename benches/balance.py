#!/usr/bin/env python3
# ------------------------------------------------------------------
# balance.py  Pump balance point against the sign threshold
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402

REPO           = Path(__file__).resolve().parents[1]
PDK            = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STANDARD_CELLS = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CORE           = REPO / "blocks/pll_core.spice"
REQUIRED_CELLS = ("bias", "pfd", "cp", "lf", "vco", "coil_pi")

REF_PERIOD     = 1 / 150e6
FIRST_EDGE     = 3e-9
EDGE_TIME      = 50e-12
REF_OHMS       = 50                 # reference pin into the macro's REF buffer
FB_OHMS        = 200                # divider's last cell into its mark inverter
STEP           = 5e-12
MAX_STEP       = 250e-12            # between the guarded windows
READ_LEAD      = 1e-9               # filter and sign read this long before each REF edge
WARM_CYCLES    = 2
FIT_POINTS     = 4                  # points of the line through the charge's zero

# Step guard. A 50 ps step moved the sign's turn and the balance by up to
# 6 ps and a 40 ps step by 2 ps, but only through the edges, the pump pulse
# and the sign's decision. A phantom charge ringing at GUARD_FREQ in a window
# around each REF edge holds the step there to about 7 ps (10 ps at most);
# between windows the pump is idle and the step may reach MAX_STEP. Bench
# balance at ss (schematic), against a 10 ps step throughout: balance -33.31
# against -33.16 ps, thresholds -22.39 and -32.37 against -22.33 and -32.37 ps,
# outer balances 0.28 to 0.32 ps earlier, gap 20.82 against 20.57 ps, in 21975
# time points against 67336. A window closing at 1.0 ns moved late cycles'
# charges by up to 0.7 fC.
GUARD_FREQ     = 20e9
GUARD_OPEN     = -0.8e-9            # from each REF edge at the source
GUARD_CLOSE    = 1.2e-9

# Drawn filter capacitors. Only their ratios enter the mean voltage, so a
# common shift of cap_cmim scales every charge alike and leaves the zero
# of the charge line where it is.
C1, C2, C3     = 220e-12, 5e-12, 2e-12

# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------
# FB runs at the REF period plus the step, so its phase moves by the step
# each cycle. The fine ramp at the centre point reads the balance and the
# sign's turn from early; a second fine ramp, falling, reads its turn from
# late. The outer points only need the charge line.
CENTRE         = (18, 0.6)
FINE_START     = -140e-12           # at the source; the FB path adds 35 (tt) to 48 ps (ss)
FINE_STEP      = 4e-12
FINE_CYCLES    = 36
COARSE_START   = -190e-12
COARSE_STEP    = 30e-12
COARSE_CYCLES  = 10

# The sign leaves reset at 0, as FB late reads it, so the rising ramp must
# start early of the late-to-early threshold for its first judged read to
# be 1. The falling ramp starts LATE_LEAD late of the rising ramp's turn,
# where the sign reads 0 from either side, and runs BAND_REACH early of it:
# the flop held its sign over bands of 17 to 33 ps on the schematic blocks
# and up to about 45 ps with extracted cells.
LATE_LEAD      = 8e-12
BAND_REACH     = 56e-12
LATE_CYCLES    = WARM_CYCLES + round((LATE_LEAD + BAND_REACH) / FINE_STEP) + 1

# Trim codes that the calibration ends on over the corners (10 at ff to 26
# at ss in the behavioural runs) and the Vtune window.
OUTER_CODES    = (10, 26)
OUTER_VTUNES   = (0.3, 0.9)

# 0.05 VCO period at 4.1 GHz: the calibration's end code moves by under one
# code and the two-sided check keeps its margin within this.
GAP_LIMIT      = 12e-12


class BenchFailure(Exception):
    pass


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def includes(header, netlist):
    text = Path(netlist).read_text().lower()
    cells = set(re.findall(r"(?m)^\s*\.subckt\s+(\S+)", text))
    missing = [cell for cell in REQUIRED_CELLS if cell not in cells]
    if missing:
        raise BenchFailure(f"netlist {netlist} lacks {', '.join(missing)}")
    if not CORE.is_file():
        raise BenchFailure(f"{CORE} missing: run make netlists")
    return "\n".join([f".include {header}", f".include {STANDARD_CELLS}", f".include {netlist}",
                      f".include {CORE}"])


def guard_source():
    """Phantom source and capacitor that hold the time step short in each guarded window.

    At MAX_STEP the ringing aliases to nothing, so the guard takes hold at
    the first source edge inside the window, where ngspice cuts the step.
    Every pump pulse starts at such an edge.
    """
    centre = FIRST_EDGE + (GUARD_OPEN + GUARD_CLOSE) / 2
    floor = np.cos(np.pi * (GUARD_CLOSE - GUARD_OPEN) / REF_PERIOD)
    # cubed so that the window opens and closes without a kink
    window = f"uramp(cos(2*pi*(time-{centre:.6e})/{REF_PERIOD:.9e}){-floor:+.6f})"
    return (f"Bguard guard 0 V = {window}*{window}*{window}*sin(2*pi*{GUARD_FREQ:.6e}*time)\n"
            f"Cguard guard 0 1p")


def ramp_deck(include_lines, code, vtune, start, step, cycles, data_file):
    # stop half the read lead before the next REF edge, so no pump pulse is
    # simulated past the last read
    stop = FIRST_EDGE + cycles * REF_PERIOD - READ_LEAD / 2
    high = REF_PERIOD / 2 - EDGE_TIME
    bits = "\n".join(f"Vt{bit} t{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5))
    return f"""* pump charge and sign over a phase ramp, trim {code}, Vtune {vtune:.3f} V, bleed off
{include_lines}
* The 1 GOhm node shunt, as in the loop decks, keeps the short guarded step
* from stopping on a time step too small near an FB edge (seen at tt).
.option method=trap rshunt=1e9

* supply and controls as the logic holds them after calibration
Vdd    vdd    0 {{vdd}}
Ven    en     0 {{vdd}}
Vcpen  cp_en  0 {{vdd}}
Vfast  fast   0 0
Vforce force  0 0
Vbleed bleed  0 0
Vhalf  half   0 0
Vvco   vco_en 0 0
Vb0    b0     0 0
Vb1    b1     0 0
Vb2    b2     0 0
Vp0    p0     0 0
Vp1    p1     0 0
Vp2    p2     0 0
Vp3    p3     0 0
{bits}
Vrstn  rstn   0 pwl(0 0 1n 0 1.05n {{vdd}})

* REF through the pin's source impedance; FB through the divider's last
* inverter and driver, its phase stepped by {step * 1e12:.1f} ps a cycle
Vref   refs   0 pulse(0 {{vdd}} {FIRST_EDGE} {EDGE_TIME} {EDGE_TIME} {high} {REF_PERIOD})
Rref   refs   ref {REF_OHMS}
Vfb    fbs    0 pulse({{vdd}} 0 {FIRST_EDGE + start} {EDGE_TIME} {EDGE_TIME} {high} {REF_PERIOD + step})
Rfb    fbs    fbr {FB_OHMS}
Xmark  mark   fbr  vdd 0 sg13g2_inv_2
Xfbdrv fb_i   mark vdd 0 sg13g2_buf_4

Xcore  vdd 0 ref en fast force bleed cp_en rstn half b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 p3 fb sign
+      en_i half_i b0_i b1_i b2_i p0_i p1_i p2_i p3_i fb_i ivco idiv iobuf vvar vtune pll_core

* the oscillator is held off, so only its tuning port loads vtune
Xvco   vdd 0 tankp tankn vtune b0_i b1_i b2_i ivco vvar vco_en vco
Xcoil  tankp tankn vdd 0 coil_pi
XDdiv  idiv  idiv  0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2
XDobuf iobuf iobuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2

* wire loads
Ccw_mark mark 0 2.5f
Ccw_fb   fb   0 10f
Ccw_sign sign 0 10f

* step guard, tied to nothing else
{guard_source()}

.ic v(xcore.xlf.zero)={vtune:.4f} v(xcore.cpout)={vtune:.4f} v(vtune)={vtune:.4f}
.tran {STEP} {stop:.6e} 0 {MAX_STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(xcore.ref_i) v(fb_i) v(sign) v(xcore.xlf.zero) v(xcore.cpout) v(vtune)
quit
.endc
.end
"""


def run_ramp(include_lines, workdir, name, code, vtune, start, step, cycles):
    """Phase, charge and sign of each reference cycle of one ramp run."""
    deck = Path(workdir) / f"{name}.cir"
    deck.write_text(ramp_deck(include_lines, code, vtune, start, step, cycles, f"{name}.dat"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    aborted = "simulation(s) aborted" in log or "timestep too small" in log.lower()
    if result.returncode != 0 or aborted or any(line.lower().startswith("error") for line in log.splitlines()):
        raise BenchFailure(f"ngspice failed on {deck} (exit {result.returncode}), see {name}.log")
    names = ["v(xcore.ref_i)", "v(fb_i)", "v(sign)", "v(xcore.xlf.zero)", "v(xcore.cpout)", "v(vtune)"]
    try:
        time_s, waves = measure.read_wrdata(Path(workdir) / f"{name}.dat", names)
        return cycle_records(time_s, *(waves[key] for key in names))
    except ValueError as exc:
        raise BenchFailure(f"{name}: {exc}") from None


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------

def cycle_signs(time_s, ref, fb, sign, warm=WARM_CYCLES):
    """REF edges, FB phase at the pfd (s, positive when FB is late) and sign of each judged cycle.

    The sign is the pfd's output read before the next REF edge.
    """
    time_s = np.asarray(time_s, dtype=float)
    for label, wave in (("ref", ref), ("fb", fb), ("sign", sign)):
        if np.shape(wave) != time_s.shape or not np.all(np.isfinite(wave)):
            raise ValueError(f"{label} is not a finite record matching the times")
    level = 0.5 * float(np.max(ref))
    if level <= 0:
        raise ValueError("ref never rises")
    ref_edges = measure.crossing_times(time_s, ref, level, "rise")
    fb_edges = measure.crossing_times(time_s, fb, level, "rise")
    usable = ref_edges[(ref_edges - READ_LEAD > time_s[0]) & (ref_edges + REF_PERIOD - READ_LEAD <= time_s[-1])]
    if usable.size < warm + 3:
        raise ValueError(f"{usable.size} whole reference cycles, at least {warm + 3} needed")
    if fb_edges.size == 0:
        raise ValueError("fb never rises")
    edges, phases, signs = usable[warm:], [], []
    for edge in edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > READ_LEAD:
            raise ValueError(f"no fb edge within {READ_LEAD * 1e9:.1f} ns of the REF edge at {edge * 1e9:.3f} ns")
        phases.append(nearest - edge)
        signs.append(int(np.interp(edge + REF_PERIOD - READ_LEAD, time_s, sign) > level))
    return edges, np.array(phases), np.array(signs)


def cycle_records(time_s, ref, fb, sign, zero, node_in, vtune, warm=WARM_CYCLES):
    """FB phase at the pfd (s, positive when FB is late), charge (C) and sign of each judged cycle.

    The charge is the change of the filter's mean voltage over one REF
    period, read before the edges with the pump idle, times the drawn
    capacitance.
    """
    edges, phases, signs = cycle_signs(time_s, ref, fb, sign, warm)
    for label, wave in (("zero", zero), ("in", node_in), ("vtune", vtune)):
        if np.shape(wave) != np.shape(time_s) or not np.all(np.isfinite(wave)):
            raise ValueError(f"{label} is not a finite record matching the times")
    mean = C1 * np.asarray(zero) + C2 * np.asarray(node_in) + C3 * np.asarray(vtune)
    before = np.interp(edges - READ_LEAD, time_s, mean)
    after = np.interp(edges + REF_PERIOD - READ_LEAD, time_s, mean)
    return phases, after - before, signs


def balance_phase(phases, charges, points=FIT_POINTS):
    """FB phase at which the net charge a cycle is zero, and the local slope of the charge (A).

    The charge is not a straight line over a wide ramp, so the zero comes from
    a line through the points nearest the first crossing from below.
    """
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.shape != charges.shape or phases.ndim != 1 or phases.size < 3:
        raise ValueError("the charge line needs at least three matching phases and charges")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise ValueError("a phase or a charge is not finite")
    if np.any(np.diff(phases) <= 0):
        raise ValueError("the ramp's phases must rise cycle by cycle")
    rising = np.nonzero((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    if charges[0] >= 0 or charges[-1] <= 0 or rising.size == 0:
        raise ValueError(f"the charge does not cross zero from below over the ramp "
                         f"{phases[0] * 1e12:.1f} to {phases[-1] * 1e12:.1f} ps")
    k = int(rising[0])
    rough = phases[k] - charges[k] * (phases[k + 1] - phases[k]) / (charges[k + 1] - charges[k])
    nearest = np.sort(np.argsort(np.abs(phases - rough))[:points])
    slope, intercept = np.polyfit(phases[nearest], charges[nearest], 1)
    if slope <= 0:
        raise ValueError(f"charge falls as FB comes later near {rough * 1e12:.1f} ps: no pump")
    zero = -intercept / slope
    if not phases[nearest].min() <= zero <= phases[nearest].max():
        raise ValueError(f"the fitted zero {zero * 1e12:.1f} ps lies outside its points")
    return float(zero), float(slope)


def sign_threshold(phases, signs, falling=False):
    """FB phase at which the sign turns, mid-way between the two reads.

    A rising ramp (FB early to late) must turn the sign once from 1 to 0, a
    falling ramp (FB late to early) once from 0 to 1.
    """
    phases = np.asarray(phases, dtype=float)
    signs = np.asarray(signs)
    if phases.shape != signs.shape or phases.ndim != 1 or phases.size < 2:
        raise ValueError("the sign threshold needs matching phases and signs")
    if not np.all(np.isfinite(phases)):
        raise ValueError("a phase is not finite")
    direction, before, after = ("fall", 0, 1) if falling else ("rise", 1, 0)
    steps = np.diff(phases)
    if np.any(steps >= 0 if falling else steps <= 0):
        raise ValueError(f"the ramp's phases must {direction} cycle by cycle")
    if not set(np.unique(signs)) <= {0, 1}:
        raise ValueError("a sign read is neither 0 nor 1")
    flips = np.nonzero(np.diff(signs) != 0)[0]
    if flips.size != 1 or signs[0] != before:
        raise ValueError(f"the sign does not turn once from {before} to {after} over the ramp "
                         f"{phases[0] * 1e12:+.1f} to {phases[-1] * 1e12:+.1f} ps "
                         f"(reads {''.join(str(int(value)) for value in signs)})")
    k = int(flips[0])
    return float(0.5 * (phases[k] + phases[k + 1]))


def path_delay(phases, start, step, warm=WARM_CYCLES):
    """Judged phases at the pfd less the phases set at the source (s): the FB path's lag behind REF's."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not np.all(np.isfinite(phases)):
        raise ValueError("the path delay needs at least two finite phases")
    lags = phases - (start + (warm + np.arange(phases.size)) * step)
    if np.ptp(lags) > abs(step) / 2:
        raise ValueError(f"the phases do not follow the source's {step * 1e12:+.1f} ps a cycle "
                         f"(lag {lags.min() * 1e12:.1f} to {lags.max() * 1e12:.1f} ps)")
    return float(np.mean(lags))


def late_start(threshold, delay):
    """Source phase of the falling ramp whose first judged read falls LATE_LEAD late of threshold."""
    return threshold + LATE_LEAD - delay + WARM_CYCLES * FINE_STEP


def worst_gap(balances, thresholds):
    """Largest distance of a balance phase from either sign threshold, and its signed value (balance less threshold)."""
    balances = [float(value) for value in balances]
    thresholds = [float(value) for value in thresholds]
    if not balances or not thresholds or not all(np.isfinite(balances + thresholds)):
        raise ValueError("worst gap needs finite balance phases and finite thresholds")
    gaps = [value - threshold for value in balances for threshold in thresholds]
    worst = max(gaps, key=abs)
    return abs(worst), worst


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def centre_point(header, netlist, workdir):
    """Sign thresholds from both sides and balance phase at the centre point, with the charge slope.

    The balance comes from the rising ramp alone.
    """
    include_lines = includes(header, netlist)
    code, vtune = CENTRE

    # early to late
    phases, charges, signs = run_ramp(include_lines, workdir, "balance_centre", code, vtune,
                                      FINE_START, FINE_STEP, FINE_CYCLES)
    try:
        balance, slope = balance_phase(phases, charges)
        threshold = sign_threshold(phases, signs)
        delay = path_delay(phases, FINE_START, FINE_STEP)
    except ValueError as exc:
        raise BenchFailure(f"centre ramp: {exc}") from None

    # late to early
    phases, _, signs = run_ramp(include_lines, workdir, "balance_centre_late", code, vtune,
                                late_start(threshold, delay), -FINE_STEP, LATE_CYCLES)
    try:
        threshold_late = sign_threshold(phases, signs, falling=True)
    except ValueError as exc:
        raise BenchFailure(f"late-to-early centre ramp: {exc}") from None

    return {"threshold_s": threshold, "threshold_late_s": threshold_late, "balance_s": balance,
            "slope_a": slope, "code": code, "vtune": vtune}


def bench(header, netlist, workdir):
    started = time.monotonic()
    include_lines = includes(header, netlist)
    centre = centre_point(header, netlist, workdir)
    balances = {CENTRE: centre["balance_s"]}
    for code in OUTER_CODES:
        for vtune in OUTER_VTUNES:
            name = f"balance_t{code}_v{round(vtune * 1000):04d}"
            phases, charges, _ = run_ramp(include_lines, workdir, name, code, vtune,
                                          COARSE_START, COARSE_STEP, COARSE_CYCLES)
            try:
                balances[(code, vtune)] = balance_phase(phases, charges)[0]
            except ValueError as exc:
                raise BenchFailure(f"{name}: {exc}") from None
    thresholds = (centre["threshold_s"], centre["threshold_late_s"])
    gap, signed = worst_gap(balances.values(), thresholds)

    lines = [f"# balance_ps: FB phase at the pfd pins (positive late) at which the pump's net charge a "
             f"cycle is zero with the bleed off",
             f"# sign at trim {CENTRE[0]}, Vtune {CENTRE[1]:.1f} V: turns 1 -> 0 at "
             f"{centre['threshold_s'] * 1e12:+.1f} ps with FB coming from early (threshold_ps), 0 -> 1 at "
             f"{centre['threshold_late_s'] * 1e12:+.1f} ps coming from late (threshold_late_ps); "
             f"gap_ps is the worst distance of a balance from either"]
    for (code, vtune), value in balances.items():
        lines.append(f"#   trim {code:2d}, Vtune {vtune:.1f} V: balance {value * 1e12:+.1f} ps")
    figures = {
        "gap_ps":             gap * 1e12,
        "gap_signed_ps":      signed * 1e12,
        "threshold_ps":       centre["threshold_s"] * 1e12,
        "threshold_late_ps":  centre["threshold_late_s"] * 1e12,
        "sign_band_ps":       (centre["threshold_s"] - centre["threshold_late_s"]) * 1e12,
        "balance_ps":         centre["balance_s"] * 1e12,
        "balance_min_ps":     min(balances.values()) * 1e12,
        "balance_max_ps":     max(balances.values()) * 1e12,
        "zero_charge_fc":     -centre["balance_s"] * centre["slope_a"] * 1e15,
        "run_minutes":        (time.monotonic() - started) / 60.0,
    }
    return lines, figures


def standalone(corner, workdir, cells=None):
    import loop

    try:
        header, netlist = loop.standalone_environment(corner, workdir)
    except loop.BenchFailure as exc:
        raise BenchFailure(str(exc)) from None
    if cells:
        netlist = Path(cells).resolve()
    return header, netlist


def main():
    parser = argparse.ArgumentParser(description="pump balance point against the sign threshold")
    parser.add_argument("--corner", help="run outside the sign-off tool at this corner")
    parser.add_argument("--out", help="run folder outside the sign-off tool")
    parser.add_argument("--cells", help="cell netlist in place of the schematic blocks (with --corner)")
    arguments = parser.parse_args()
    try:
        if arguments.corner:
            workdir = Path(arguments.out or f"build/balance_{arguments.corner}").resolve()
            workdir.mkdir(parents=True, exist_ok=True)
            header, netlist = standalone(arguments.corner, workdir, arguments.cells)
        else:
            header = os.environ.get("SIGNOFF_HEADER", "")
            netlist = os.environ.get("SIGNOFF_NETLIST", "")
            workdir = Path(os.environ.get("SIGNOFF_DIR", "") or ".").resolve()
            for label, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
                if not path or not Path(path).is_file():
                    raise BenchFailure(f"{label} does not name a file: '{path}'")
            header, netlist = Path(header).resolve(), Path(netlist).resolve()
            workdir.mkdir(parents=True, exist_ok=True)
        osc.spice_init(workdir)
        lines, figures = bench(header, netlist, workdir)
    except (BenchFailure, osc.BenchFailure) as exc:
        print(f"balance bench failed: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
