#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py  closed loop from preset codes, and transistor cycles
# ------------------------------------------------------------------
"""The whole transistor loop runs at about 2.3 hours per simulated microsecond
here (650 devices, 1.5 ps mean step), far over 30 minutes a corner.  So two
runs serve in its place, as the specification allows:

  settle   bias, pfd, cp, lf and the control buffers as transistors, with the
           oscillator and divider behavioural (the oscillator's curve is
           measured at this corner on the transistor vco), from preset codes
           with a phase error until settled: freq_err_ppm.
  cycles   the whole loop on transistors, started at the lock Vtune, for
           ten reference cycles: cycle_errors (wrong counts and corrections
           of the wrong sign).

A third run, trial, repeats the settle run with the calibration enabled and
prints the signs that the logic read from the transistor pfd."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402

REPO = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------
# Frequency plan and run lengths
# ------------------------------------------------------------------
REF_HZ = 150e6
INTEGER_PART = 26
FRAC_WORD = 699051                      # 4.000 GHz, N = 26.666667
TARGET_HZ = REF_HZ * (INTEGER_PART + FRAC_WORD / 2**20)
PRESET_TRIM = 16
RESET_MODULUS = 26                      # the logic holds P at the integer part until the pump starts
PHASE_ERROR_S = 0.2e-9                  # settle run: REF this much earlier than in lock when the pump starts
SETTLE_STOP_S = 3.5e-6
WINDOW_S = 1.0e-6
TRIAL_STOP_S = 1.4e-6                   # the first step and its read window end near 1.2 us
TRIAL_ACQUIRE = 60
CYCLES = 10
LOCK_OFFSET_S = 0.8e-9                  # FB behind REF in lock, the bleed's static phase offset
FIRST_REF_S = 1.1e-9                    # the logic leaves reset at 1 ns
PUMP_EDGE = 4                           # reference edges before the logic enables the pfd and pump
START_STOP_S = 40e-9
STEP_S = 5e-12                          # 50 steps a 4 GHz cycle on the whole transistor loop
SETTLE_STEP_S = 200e-12                 # no 4 GHz analog node in the settle run
VMID_V = 0.6
SEARCH_POINTS = (0.45, 0.75)
CURVE_POINTS = (0.2, 0.3, 0.45, 0.6, 0.75, 0.9, 1.0)

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 1.2, 27),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 1.14, 125),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 1.26, -40),
}
CELLS = ("bias", "vco", "coil_pi", "div23_cml", "div23_tspc", "pfd", "cp", "lf", "obuf")
LEVELS_ABOVE = ("divider", "pll_core", "pll")
SAVED = ["vout", "v(ref)", "v(fb)", "vtune", "v(p3)", "v(p2)", "v(p1)", "v(p0)", "up", "dn",
         "v(trial_valid)", "v(trial_sign)", "v(lock)", "v(step_on)", "v(sign)", "pfd_ref", "pfd_fb"]
TZC_CYCLES = 53                         # reset value of the calibration's read time, REF cycles after the step
WINDOW = 15


class BenchFailure(Exception):
    pass


# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------
def standalone_environment(corner, workdir):
    """Header and cell netlist for a run outside the sign-off tool."""
    if corner not in CORNERS:
        raise BenchFailure(f"unknown corner {corner}")
    mos, res, cap, hbt, dio, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(
        f"* {corner}\n"
        f".lib {models}/cornerMOSlv.lib {mos}\n.lib {models}/cornerMOShv.lib {mos}\n"
        f".lib {models}/cornerRES.lib {res}\n.lib {models}/cornerCAP.lib {cap}\n"
        f".lib {models}/cornerHBT.lib {hbt}\n.lib {models}/cornerDIO.lib {dio}\n"
        f".include {models}/sg13g2_bondpad.lib\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n")
    netlist = workdir / "cells.spice"
    parts = []
    for cell in CELLS:
        path = REPO / "blocks" / f"{cell}.spice"
        if not path.exists():
            raise BenchFailure(f"{path} missing: run make netlists")
        parts.append(path.read_text())
    netlist.write_text("\n".join(parts))
    return header, netlist


def stdcell_library():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.exists():
        raise BenchFailure(f"kit standard cells not found at {path}")
    return path


def with_kit_cells(netlist, workdir):
    """The cell netlist behind the kit's standard cells, which some blocks instantiate."""
    combined = Path(workdir) / "cells_and_kit.spice"
    combined.write_text(f".include {stdcell_library()}\n" + Path(netlist).read_text())
    return combined


def compile_logic(workdir, name, **parameters):
    """The control logic as an Icarus image for d_cosim, with its straps as parameters."""
    files = [REPO / "rtl" / line.strip() for line in (REPO / "rtl/files.f").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    image = Path(workdir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "cosim_top", "-I", str(REPO / "rtl"), "-o", str(image)]
    command += [f"-Pcosim_top.{key}={value}" for key, value in parameters.items()]
    result = subprocess.run(command + [str(path) for path in files], capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchFailure(f"iverilog failed: {result.stderr.strip()[:2000]}")
    return image


# ------------------------------------------------------------------
# Oscillator curve at this corner
# ------------------------------------------------------------------
def oscillator_curve(header, netlist, workdir):
    """Band nearest the target at vmid, its preset Vtune and its tuning curve."""
    coarse = osc.measure_tuning(SEARCH_POINTS, osc.BANDS, header, netlist, workdir)
    best = None
    for band in osc.BANDS:
        low, high = coarse[(band, SEARCH_POINTS[0])], coarse[(band, SEARCH_POINTS[1])]
        if high <= low:
            continue
        vtune = SEARCH_POINTS[0] + (TARGET_HZ - low) * (SEARCH_POINTS[1] - SEARCH_POINTS[0]) / (high - low)
        if best is None or abs(vtune - VMID_V) < abs(best[1] - VMID_V):
            best = (band, vtune)
    if best is None or not 0.25 < best[1] < 0.95:
        raise BenchFailure(f"no band reaches {TARGET_HZ / 1e9:.4f} GHz inside the Vtune window")
    band = best[0]
    fine = osc.measure_tuning(CURVE_POINTS, (band,), header, netlist, workdir)
    curve = np.array([(vtune, fine[(band, vtune)]) for vtune in CURVE_POINTS])
    if np.any(np.diff(curve[:, 1]) <= 0):
        raise BenchFailure(f"band {band} tuning curve is not monotonic: {curve[:, 1].tolist()}")
    vtune = float(np.interp(TARGET_HZ, curve[:, 1], curve[:, 0]))
    return band, vtune, curve


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
def bit_levels(value, width):
    return " ".join("high_a" if (value >> bit) & 1 else "low_a" for bit in reversed(range(width)))


def logic_lines(image, band, skip_cal, sign_node):
    return f"""* logic through d_cosim
aadc [ref fb {sign_node} rstn_a high_a high_a {'high_a' if skip_cal else 'low_a'} {bit_levels(band, 3)} {bit_levels(PRESET_TRIM, 5)}]
+    [ref_d fb_d sign_d rstn_d release_d skip_band_d skip_cal_d b2_p b1_p b0_p t4_p t3_p t2_p t1_p t0_p] adc
.model adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
alogic [ref_d fb_d sign_d rstn_d release_d skip_band_d skip_cal_d b2_p b1_p b0_p t4_p t3_p t2_p t1_p t0_p]
+      [p3_d p2_d p1_d p0_d t4_d t3_d t2_d t1_d t0_d b2_d b1_d b0_d
+       force_d fast_d bleed_d cp_en_d vco_en_d pfd_rstn_d lock_d step_d trial_valid_d trial_sign_d] logic
.model logic d_cosim(simulation="ivlng" sim_args=["{image}"])
adac [p3_d p2_d p1_d p0_d t4_d t3_d t2_d t1_d t0_d force_d fast_d bleed_d cp_en_d pfd_rstn_d
+     lock_d trial_valid_d trial_sign_d step_d]
+    [p3 p2 p1 p0 t4 t3 t2 t1 t0 force fast bleed cp_en rstn lock trial_valid trial_sign step_on] dac
.model dac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=20p t_fall=20p)
"""


def band_straps(band, vdd_name="vdd"):
    """Preset band code on the macro's band pins. The band search does not act in these runs, and the
    logic drives band 0 until it leaves reset, which would start the oscillator in the wrong band."""
    return "\n".join(f"Vb{bit} b{bit}s 0 {{{vdd_name if (band >> bit) & 1 else '0'}}}\nRb{bit} b{bit}s b{bit} 1k"
                     for bit in range(3))


def common_lines(header, netlist, ref_delay):
    above = "\n".join(f".include {REPO / 'blocks' / (name + '.spice')}" for name in LEVELS_ABOVE)
    period = 1 / REF_HZ
    return f""".include {header}
.include {netlist}
{above}
.option method=trap

* supply, enable and straps
Vdd vdd 0 {{vdd}}
Ven ens 0 {{vdd}}
Ren ens en 1k
Vhigh high_a 0 {{vdd}}
Vlow low_a 0 0
Rhalf half 0 1k
Vrstn rstns 0 pwl(0 0 1n 0 1.05n {{vdd}})
Rrstn rstns rstn_a 1k

* reference through its source impedance
Vref refs 0 pulse(0 {{vdd}} {ref_delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
Rref refs ref 200
"""


def control_lines(stop_s, data_file, vout, vtune, up, dn, step_s, pfd_ref, pfd_fb):
    return f""".tran {step_s} {stop_s} 0 {step_s}
.control
run
set wr_singlescale
set wr_vecnames
let vout = {vout}
let vtune = {vtune}
let up = {up}
let dn = {dn}
let pfd_ref = {pfd_ref}
let pfd_fb = {pfd_fb}
wrdata {data_file} vout v(ref) v(fb) vtune v(p3) v(p2) v(p1) v(p0) up dn v(trial_valid) v(trial_sign) v(lock) v(step_on) v(sign) pfd_ref pfd_fb
quit
.endc
.end
"""


def settle_deck(header, netlist, image, band, vtune, curve, stop_s, data_file, calibrate=False):
    # the behavioural divider gives its edges at multiples of the reset modulus until the pump starts
    divider_period = RESET_MODULUS / float(np.interp(vtune, curve[:, 0], curve[:, 1]))
    lead = LOCK_OFFSET_S + PHASE_ERROR_S + PUMP_EDGE / REF_HZ
    edge = np.ceil((FIRST_REF_S + lead) / divider_period) * divider_period
    ref_delay = edge - lead
    controls = " ".join(f"{point:.4f}" for point in curve[:, 0])
    frequencies = " ".join(f"{frequency:.6e}" for frequency in curve[:, 1])
    return f"""* hutch-tone loop with behavioural oscillator and divider, band {band}, preset vtune {vtune:.4f}
{common_lines(header, netlist, ref_delay)}
.include {REPO / 'model' / 'pfd_div.cir'}

* bias, phase detector, pump, filter and control buffers on transistors
Xcore vdd 0 ref en fast force bleed cp_en rstn half b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 p3 fb sign
+ en_i half_i b0_i b1_i b2_i p0_i p1_i p2_i p3_i fb_i ivco idiv iobuf vvar vtune_probe pll_core

* mirror inputs of the oscillator, divider and output buffer
XMlv ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMld idiv idiv 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMlo iobuf iobuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* oscillator fitted to the transistor vco at this corner, and the divider
aosc vtune_probe vclk osc_fit
.model osc_fit d_osc(cntl_array=[{controls}] freq_array=[{frequencies}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
apbits [p0_i p1_i p2_i p3_i] [p0_b p1_b p2_b p3_b] adc
xdivb vclk p0_b p1_b p2_b p3_b fb_b div_behav
afb [fb_b] [fb_i] fbdac
.model fbdac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=40p t_fall=40p)

{logic_lines(image, band, not calibrate, 'sign')}
{band_straps(band)}
.ic v(vtune_probe)={vtune:.4f} v(xcore.cpout)={vtune:.4f}

{control_lines(stop_s, data_file, 'v(fb)', 'v(vtune_probe)', 'v(xcore.up)', 'v(xcore.dn)', SETTLE_STEP_S, 'v(xcore.ref_i)', 'v(fb_i)')}"""


def cycles_deck(header, netlist, image, band, vtune, stop_s, data_file, vdd, ref_delay):
    return f"""* hutch-tone whole transistor loop, band {band}, vtune {vtune:.4f}
{common_lines(header, netlist, ref_delay)}
Xpll vdd 0 ref en fast force bleed cp_en rstn half b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 p3 fb sign outp outn pll
Rlp outp vdd 1k
Rln outn vdd 1k
Clp outp 0 150f
Cln outn 0 150f

{logic_lines(image, band, True, 'sign')}
{band_straps(band)}
* started in lock: Vtune where the measured curve gives the target, and a tank imbalance to start the oscillator
.ic v(xpll.vtune)={vtune:.4f} v(xpll.xcore.cpout)={vtune:.4f} v(xpll.tankp)={vdd + 0.05:.4f} v(xpll.tankn)={vdd - 0.05:.4f}

{control_lines(stop_s, data_file, 'v(outp)-v(outn)', 'v(xpll.vtune)', 'v(xpll.xcore.up)', 'v(xpll.xcore.dn)', STEP_S, 'v(xpll.xcore.ref_i)', 'v(xpll.fb_i)')}"""


def start_deck(header, netlist, band, vtune, data_file, vdd):
    """Oscillator, divider and output buffer from the same start as the whole loop, P held at the reset modulus."""
    word = RESET_MODULUS - 16
    straps = "\n".join(f"Vp{bit} p{bit} 0 {vdd * ((word >> bit) & 1)}" for bit in range(4))
    straps += "\n" + "\n".join(f"Vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3))
    above = "\n".join(f".include {REPO / 'blocks' / (name + '.spice')}" for name in LEVELS_ABOVE)
    return f"""* hutch-tone divider start, band {band}, vtune {vtune:.4f}
.include {header}
.include {netlist}
{above}
.option method=trap
Vdd vdd 0 {{vdd}}
Vtn vtune 0 {vtune:.4f}
{straps}
Xbias vdd 0 vdd 0 icp ivco idiv iobuf vmid vvar bias
XMcp icp icp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xvco vdd 0 tankp tankn vtune b0 b1 b2 ivco vvar vdd vco
Xcoil tankp tankn vdd 0 coil_pi
Xdiv vdd 0 tankp tankn p0 p1 p2 p3 idiv fb divider
Xobuf vdd 0 tankp tankn 0 vdd iobuf outp outn obuf
Rlp outp vdd 1k
Rln outn vdd 1k
Clp outp 0 150f
Cln outn 0 150f
Cfb fb 0 20f
.ic v(tankp)={vdd + 0.05:.4f} v(tankn)={vdd - 0.05:.4f}
.tran {STEP_S} {START_STOP_S:.6e} 0 {STEP_S}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(fb)
quit
.endc
.end
"""


def aligned_reference(workdir, vdd):
    """First reference edge, placed so that the edge at which the pump starts leads a divider edge by the lock offset.

    The modulator holds the reset modulus until the pump starts, so the divider edges of the
    start run hold for the whole loop up to that point."""
    try:
        time, data = measure.read_wrdata(Path(workdir) / "start.dat", ["v(fb)"])
    except ValueError as problem:
        raise BenchFailure(str(problem)) from None
    fb_edges = measure.crossing_times(time, data["v(fb)"], vdd / 2, "rise")
    period = 1 / REF_HZ
    for edge in fb_edges[::-1]:
        delay = edge - LOCK_OFFSET_S - PUMP_EDGE * period
        if delay >= FIRST_REF_S:
            return delay
    raise BenchFailure("the divider gives no edge late enough in its start run")


def run_deck(deck, workdir, name):
    path = Path(workdir) / f"{name}.cir"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchFailure(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------
def load(path, vdd):
    try:
        time, data = measure.read_wrdata(path, SAVED)
    except ValueError as problem:
        raise BenchFailure(str(problem)) from None
    return time, data


def edges(time, data, vdd):
    ref_edges = measure.crossing_times(time, data["v(ref)"], vdd / 2, "rise")
    fb_edges = measure.crossing_times(time, data["v(fb)"], vdd / 2, "rise")
    if ref_edges.size < 3 or fb_edges.size < 3:
        raise BenchFailure("the reference or the divider output has too few edges")
    return ref_edges, fb_edges


def modulus_words(time, data, fb_edges, vdd):
    """The modulus that the logic presented during each divider cycle, read mid-cycle."""
    words = []
    for start, end in zip(fb_edges[:-1], fb_edges[1:]):
        index = min(np.searchsorted(time, 0.5 * (start + end)), time.size - 1)
        words.append(16 + sum(int(data[f"v(p{bit})"][index] > vdd / 2) << bit for bit in range(4)))
    return np.array(words)


def phase_errors(ref_edges, fb_edges):
    """Divider edge against the nearest reference edge, per divider cycle."""
    nearest = ref_edges[np.argmin(np.abs(ref_edges[None, :] - fb_edges[:, None]), axis=1)]
    return np.column_stack([nearest, fb_edges - nearest])


def settle_figures(time, data, vdd, stop_s):
    """Mean oscillator frequency over the last microsecond, from the cycles that the divider counted."""
    ref_edges, fb_edges = edges(time, data, vdd)

    # the word present during one divider cycle sets the length of the next, so the count
    # starts at the second edge
    words = modulus_words(time, data, fb_edges, vdd)
    counted = fb_edges[1:]
    cycles = np.concatenate([[0], np.cumsum(words[:-1])])
    start = stop_s - min(WINDOW_S, stop_s / 2)
    window = counted >= start
    if np.count_nonzero(window) < 10:
        raise BenchFailure("too few divider cycles in the measuring window")
    slope, _ = np.polyfit(counted[window], cycles[window], 1)
    phase = phase_errors(ref_edges, fb_edges)
    late = time >= start
    return {
        "freq_err_ppm": measure.ppm_error(slope, TARGET_HZ),
        "freq_ghz": slope / 1e9,
        "phase_error_start_ns": phase[0, 1] * 1e9,
        "phase_error_end_ns": float(np.mean(phase[phase[:, 0] >= start, 1])) * 1e9,
        "vtune_end_v": float(np.mean(data["vtune"][late])),
    }, phase


def cycle_figures(time, data, vdd, start_s):
    """Reference cycles on transistors with a wrong count or a correction of the wrong sign."""
    out_edges = measure.crossing_times(time, data["vout"], 0.0, "rise")
    ref_edges, fb_edges = edges(time, data, vdd)
    fb_edges = fb_edges[fb_edges >= start_s]
    if fb_edges.size < CYCLES + 2:
        raise BenchFailure(f"only {fb_edges.size} divider edges after {start_s * 1e9:.1f} ns")
    fb_edges = fb_edges[:CYCLES + 2]

    # the word present during one divider cycle sets the length of the next
    counts = measure.cycle_counts(out_edges, fb_edges)[1:]
    words = modulus_words(time, data, fb_edges, vdd)[:-1]
    wrong_count = int(np.count_nonzero(counts != words))
    fb_edges = fb_edges[1:]

    # net pump charge direction in each cycle against the phase order of REF and FB at the pfd inputs
    wrong_sign = 0
    up_high = data["up"] > vdd / 2
    dn_high = data["dn"] > vdd / 2
    pfd_ref = measure.crossing_times(time, data["pfd_ref"], vdd / 2, "rise")
    pfd_fb = measure.crossing_times(time, data["pfd_fb"], vdd / 2, "rise")
    pfd_fb = pfd_fb[np.argmin(np.abs(pfd_fb[None, :] - fb_edges[:, None]), axis=1)]
    for reference, error in phase_errors(pfd_ref, pfd_fb):
        divider = reference + error
        lead = min(reference, divider) - 0.2e-9
        lag = max(reference, divider) + 1.0e-9
        span = (time >= lead) & (time <= lag)
        up_time = np.trapezoid(up_high[span].astype(float), time[span])
        dn_time = np.trapezoid(dn_high[span].astype(float), time[span])
        if abs(divider - reference) > 20e-12:
            wanted = np.sign(divider - reference)
            if np.sign(up_time - dn_time) != wanted:
                wrong_sign += 1
    return {"cycle_errors": wrong_count + wrong_sign, "count_errors": wrong_count, "sign_errors": wrong_sign}


def level_after(time, signal, edge, vdd, delay=50e-12):
    index = min(np.searchsorted(time, edge + delay), time.size - 1)
    return int(signal[index] > vdd / 2)


def trial_reads(time, data, vdd):
    """Trial decisions of the logic, and the pfd sign at each reference edge around t_zc of the first step."""
    valid = measure.crossing_times(time, data["v(trial_valid)"], vdd / 2, "rise")
    decisions = [level_after(time, data["v(trial_sign)"], edge, vdd) for edge in valid]
    steps = measure.crossing_times(time, data["v(step_on)"], vdd / 2, "rise")
    ref_edges = measure.crossing_times(time, data["v(ref)"], vdd / 2, "rise")
    signs = []
    if steps.size:
        first = np.searchsorted(ref_edges, steps[0])
        for index in range(first + TZC_CYCLES - WINDOW, first + TZC_CYCLES + WINDOW + 1):
            if index < ref_edges.size:
                signs.append(level_after(time, data["v(sign)"], ref_edges[index], vdd, -10e-12))
    return decisions, steps, signs


# ------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------
def plot_lock(path, time, data, phase):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    step = max(1, time.size // 4000)
    top.plot(time[::step] * 1e6, data["vtune"][::step], linewidth=0.8)
    top.set_ylabel("Vtune (V)")
    top.grid(alpha=0.3)
    bottom.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e9, marker=".", markersize=2, linewidth=0.5)
    bottom.set_ylabel("FB - REF (ns)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("settle run at typical: transistor pfd, cp, lf, bias; fitted oscillator", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="closed loop from preset codes, and transistor cycles")
    parser.add_argument("--corner", help="run outside the sign-off tool at this corner")
    parser.add_argument("--plot", metavar="PATH", help="draw the lock transient to a PNG")
    parser.add_argument("--runs", default="settle,cycles", help="comma-separated runs, of settle, cycles and trial")
    parser.add_argument("--stop", type=float, default=SETTLE_STOP_S, help="settle run length in seconds")
    parser.add_argument("--reuse-curve", action="store_true", help="take the oscillator curve of the last run in this folder")
    arguments = parser.parse_args()
    runs = set(arguments.runs.split(","))
    try:
        if arguments.corner:
            workdir = REPO / "build" / "loop" / arguments.corner
            header, netlist = standalone_environment(arguments.corner, workdir)
            header, netlist, workdir = osc.environment(header, netlist, workdir)
        else:
            header, netlist, workdir = osc.environment()
        vdd = osc.supply_voltage(header)
        netlist = with_kit_cells(netlist, workdir)

        saved = workdir / "tune" / "curve.json"
        if arguments.reuse_curve and saved.exists():
            band, vtune, points = json.loads(saved.read_text())
            curve = np.array(points)
        else:
            band, vtune, curve = oscillator_curve(header, netlist, workdir / "tune")
            saved.write_text(json.dumps([band, vtune, curve.tolist()]))
        print(f"* preset band {band}, vtune {vtune:.4f} V; fitted curve (V, GHz): "
              + ", ".join(f"{point:.2f} {frequency / 1e9:.4f}" for point, frequency in curve))

        image = compile_logic(workdir, "settle", INTEGER_PART=INTEGER_PART, FRAC=FRAC_WORD, ACQUIRE_CYCLES=4)
        jobs = {}
        if "settle" in runs:
            jobs["settle"] = settle_deck(header, netlist, image, band, vtune, curve, arguments.stop, "settle.dat")
        if "cycles" in runs:
            run_deck(start_deck(header, netlist, band, vtune, "start.dat", vdd), workdir, "start")
            ref_delay = aligned_reference(workdir, vdd)
            cycles_start = ref_delay + (PUMP_EDGE - 0.5) / REF_HZ
            cycles_stop = ref_delay + (PUMP_EDGE + CYCLES + 1.5) / REF_HZ
            jobs["cycles"] = cycles_deck(header, netlist, image, band, vtune, cycles_stop, "cycles.dat", vdd, ref_delay)
        if "trial" in runs and os.environ.get("SIGNOFF_CORNER", arguments.corner) == "tt":
            trial_image = compile_logic(workdir, "trial", INTEGER_PART=INTEGER_PART, FRAC=FRAC_WORD,
                                        ACQUIRE_CYCLES=TRIAL_ACQUIRE)
            jobs["trial"] = settle_deck(header, netlist, trial_image, band, vtune, curve, TRIAL_STOP_S, "trial.dat",
                                        calibrate=True)
        with ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
            futures = [pool.submit(run_deck, deck, workdir, name) for name, deck in jobs.items()]
            for future in futures:
                future.result()

        figures = {}
        if "settle" in jobs:
            time, data = load(workdir / "settle.dat", vdd)
            settled, phase = settle_figures(time, data, vdd, arguments.stop)
            figures.update(settled)
            if arguments.plot:
                plot_lock(arguments.plot, time, data, phase)
        if "cycles" in jobs:
            time, data = load(workdir / "cycles.dat", vdd)
            figures.update(cycle_figures(time, data, vdd, cycles_start))
        if "trial" in jobs:
            time, data = load(workdir / "trial.dat", vdd)
            decisions, steps, signs = trial_reads(time, data, vdd)
            figures["trial_steps"] = len(steps)
            print(f"* calibration on the transistor pfd: {len(steps)} steps; pfd sign at the reference edges around"
                  f" t_zc of the first step (1 = FB leads): {''.join(map(str, signs)) or 'none'}")
            print(f"* trial decisions of the logic (1 = loop gain too high): {''.join(map(str, decisions)) or 'none yet'}"
                  " (the first decision follows three warm-up steps, near 3.9 us)")
    except (BenchFailure, osc.BenchFailure, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1

    print("* freq_err_ppm and the phase errors come from the settle run (behavioural oscillator and divider);"
          " cycle_errors from the cycles run (whole loop on transistors)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
