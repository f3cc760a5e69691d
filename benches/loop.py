#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py  Closed-loop settle, step, cycles and trial runs
# ------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import div  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402

REPO               = Path(__file__).resolve().parent.parent
CAL_TABLE          = REPO / "rtl" / "bw_cal_table.svh"

# ------------------------------------------------------------------
# Frequency plan
# ------------------------------------------------------------------
REF_HZ             = 150e6
INTEGER_PART       = 26
FRAC_WORD          = 699051                 # 4.000 GHz, N = 26.666667
TARGET_HZ          = REF_HZ * (INTEGER_PART + FRAC_WORD / 2**20)
PRESET_TRIM        = 16
RESET_MODULUS      = 26                     # the logic holds P at the integer part until the pump starts
DIVIDER_WORDS      = 8

# ------------------------------------------------------------------
# Settle and step run
# ------------------------------------------------------------------
VMID_V             = 0.6
START_OFFSET_V     = 0.06                   # least distance of the start Vtune from the lock point
PHASE_ERROR_S      = 1.5e-9                 # REF this much earlier than in lock when the pump starts
SETTLE_S           = 7.0e-6                 # the phase step follows the settling
JUDGE_S            = 2.0e-6
SETTLED_S          = 50e-12                 # mean phase error of the last two microseconds may differ this much
STEP_ADVANCE_S     = 1.0e-9                 # REF moves this much earlier at the phase step
TREND_S            = 1.0e-6
RESPONSE_S         = 3.0e-6
SETTLE_STEP_S      = 200e-12                # no 4 GHz analog node in the settle run
CURVE_POINTS       = (0.3, 0.45, 0.6, 0.75, 0.9)
VTUNE_WINDOW       = (0.3, 0.9)

# ------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------
CYCLES             = 10
LOCK_OFFSET_S      = 0.8e-9                 # FB behind REF in lock, the bleed's static phase offset
FIRST_REF_S        = 1.1e-9                 # the logic leaves reset at 1 ns
PUMP_EDGE          = 4                      # reference edges before the logic enables the pfd and pump
START_STOP_S       = 40e-9
START_SETTLE_S     = 10e-9
STEP_S             = 5e-12                  # 50 steps a 4 GHz cycle on the whole transistor loop
WHOLE_STEP_CYCLES  = 12                     # reference cycles from the pump start to the phase step
WHOLE_TREND_S      = 40e-9
WHOLE_STOP_S       = 2.0e-6
WHOLE_START_STEP_V = 0.05
CHECKPOINT_S       = 10e-9
STAMP              = "stamp.sh"

# ------------------------------------------------------------------
# Calibration trial
# ------------------------------------------------------------------
TRIAL_STOP_S       = 5.0e-6                 # the first trim decision falls near 3.9 us
TRIAL_ACQUIRE      = 60

CORNERS            = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", 1.2, 27),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", 1.14, 125),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 1.26, -40),
}
CELLS              = ("bias", "vco", "coil_pi", "div23_cml", "div23_tspc", "pfd", "cp", "lf", "obuf")
LEVELS_ABOVE       = ("divider", "pll_core", "pll")
SAVED              = ["vout", "v(ref)", "v(fb)", "vtune", "port", "v(p3)", "v(p2)", "v(p1)", "v(p0)", "up", "dn",
         "v(trial_valid)", "v(trial_sign)", "v(lock)", "v(step_on)", "v(sign)", "pfd_ref", "pfd_fb"]
WHOLE_SAVED        = ["v(ref)", "v(fb)", "v(outp)", "v(outn)", "v(xpll.vtune)"]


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


def table_constants(path=CAL_TABLE):
    """Integer localparams of the generated calibration table."""
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"calibration table {path} is missing")
    values = {name: int(value) for name, value in
              re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;", path.read_text())}
    for name in ("CAL_TZC", "CAL_WINDOW"):
        if name not in values:
            raise BenchFailure(f"calibration table {path} has no {name}")
    return values


def run_deck(deck, workdir, name):
    path = Path(workdir) / f"{name}.cir"
    path.write_text(deck)
    began = clock.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchFailure(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    return clock.monotonic() - began


# ------------------------------------------------------------------
# Blocks measured at this corner
# ------------------------------------------------------------------
def curve_frequency(curve, vtune):
    """Frequency on the measured curve, continued along the end slopes as d_osc does."""
    controls, frequencies = curve[:, 0], curve[:, 1]
    vtune = np.asarray(vtune, dtype=float)
    inside = np.interp(vtune, controls, frequencies)
    low_slope = (frequencies[1] - frequencies[0]) / (controls[1] - controls[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (controls[-1] - controls[-2])
    below = vtune < controls[0]
    above = vtune > controls[-1]
    return np.where(below, frequencies[0] + low_slope * (vtune - controls[0]),
                    np.where(above, frequencies[-1] + high_slope * (vtune - controls[-1]), inside))


def choose_band(at_vmid):
    """Band whose frequency at vmid lies nearest the target, as the band search picks it."""
    if not at_vmid:
        raise BenchFailure("no band measured at vmid")
    return min(at_vmid, key=lambda band: abs(at_vmid[band] - TARGET_HZ))


def lock_and_start(curve):
    """Vtune where the curve gives the target, and the settle run's start Vtune."""
    if np.any(np.diff(curve[:, 1]) <= 0):
        raise BenchFailure(f"tuning curve is not monotonic: {curve[:, 1].tolist()}")
    if not curve[0, 1] <= TARGET_HZ <= curve[-1, 1]:
        raise BenchFailure(f"the chosen band misses {TARGET_HZ / 1e9:.4f} GHz inside "
                           f"{curve[0, 0]:.2f} to {curve[-1, 0]:.2f} V")
    lock = float(np.interp(TARGET_HZ, curve[:, 1], curve[:, 0]))
    if abs(VMID_V - lock) >= START_OFFSET_V:
        start = VMID_V
    else:
        start = lock + START_OFFSET_V * (1.0 if lock <= VMID_V else -1.0)
    return lock, start


def oscillator_points(pool, header, netlist, workdir, points):
    """Frequency at each (band, vtune), two runs at a time."""
    jobs = {point: pool.submit(osc.measure_tuning, (point[1],), (point[0],), header, netlist, workdir)
            for point in points}
    return {point: job.result()[(point[0], float(point[1]))] for point, job in jobs.items()}


def control_port(header, netlist, workdir):
    try:
        pole = float(osc.control_port(header, netlist, workdir))
    except AttributeError:
        raise BenchFailure("benches/osc.py has no control_port") from None
    except osc.BenchFailure as problem:
        raise BenchFailure(f"control port: {problem}") from None
    if not np.isfinite(pole) or pole <= 0:
        raise BenchFailure(f"control port pole {pole!r} Hz")
    return pole


def divider_at_loop(header, netlist, workdir):
    """Cycles miscounted under the modulator's words at the target, and the delay from tankp to FB."""
    try:
        setup = div.Setup(header, netlist, workdir)
        words = div.mash_words(INTEGER_PART, FRAC_WORD, DIVIDER_WORDS)
        pairs, delay = div.word_sequence_check(setup, TARGET_HZ, words)
    except div.BenchFailure as problem:
        raise BenchFailure(f"divider: {problem}") from None
    wrong = [(word, count) for word, count in pairs if word != count]
    return {"cycles": len(pairs), "wrong": wrong, "delay_s": delay}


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


def reference_lines(ref_delay, step_at_s=None, step_s=STEP_ADVANCE_S):
    """REF through its source impedance, advanced by step_s from step_at_s on when a step is asked for."""
    period = 1 / REF_HZ
    shape = f"50p 50p {period / 2 - 50e-12:.6e} {period:.6e}"
    if step_at_s is None:
        return f"Vref refs 0 pulse(0 {{vdd}} {ref_delay:.6e} {shape})\nRref refs ref 200"
    return (f"Vlate refl 0 pulse(0 {{vdd}} {ref_delay:.6e} {shape})\n"
            f"Vearly refe 0 pulse(0 {{vdd}} {ref_delay - step_s:.6e} {shape})\n"
            f"Bref refs 0 v = time < {step_at_s:.6e} ? v(refl) : v(refe)\n"
            "Rref refs ref 200")


def step_time(ref_delay, after_s):
    """A time after after_s at which both REF sources of a step are low."""
    period = 1 / REF_HZ
    return ref_delay + (np.ceil((after_s - ref_delay) / period) + 0.75) * period


def common_lines(header, netlist, reference):
    above = "\n".join(f".include {REPO / 'blocks' / (name + '.spice')}" for name in LEVELS_ABOVE)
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

* reference
{reference}
"""


def control_lines(stop_s, data_file, vout, vtune, port, up, dn, step_s, pfd_ref, pfd_fb):
    return f""".tran {step_s} {stop_s:.6e} 0 {step_s}
.control
run
set wr_singlescale
set wr_vecnames
let vout = {vout}
let vtune = {vtune}
let port = {port}
let up = {up}
let dn = {dn}
let pfd_ref = {pfd_ref}
let pfd_fb = {pfd_fb}
wrdata {data_file} {' '.join(SAVED)}
quit
.endc
.end
"""


def settle_deck(header, netlist, image, band, curve, port_hz, divider_delay_s, start_vtune, phase_error_s,
                stop_s, data_file, step_at_s=None, calibrate=False):
    # the behavioural divider gives its edges at multiples of the reset modulus until the pump starts
    divider_period = RESET_MODULUS / float(curve_frequency(curve, start_vtune))
    lead = LOCK_OFFSET_S + phase_error_s + PUMP_EDGE / REF_HZ
    edge = np.ceil((FIRST_REF_S + lead) / divider_period) * divider_period
    ref_delay = edge + divider_delay_s - lead
    controls = " ".join(f"{point:.4f}" for point in curve[:, 0])
    frequencies = " ".join(f"{frequency:.6e}" for frequency in curve[:, 1])
    port_farad = 1 / (2 * np.pi * 1e3 * port_hz)
    deck = f"""* hutch-tone loop with behavioural oscillator and divider, band {band}, start vtune {start_vtune:.4f}
{common_lines(header, netlist, reference_lines(ref_delay, step_at_s))}
.include {REPO / 'model' / 'pfd_div.cir'}

* bias, phase detector, pump, filter and control buffers on transistors
Xcore vdd 0 ref en fast force bleed cp_en rstn half b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 p3 fb sign
+ en_i half_i b0_i b1_i b2_i p0_i p1_i p2_i p3_i fb_i ivco idiv iobuf vvar vtune_probe pll_core

* mirror inputs of the oscillator, divider and output buffer
XMlv ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMld idiv idiv 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMlo iobuf iobuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* oscillator control port
* The port is a model element of the behavioural oscillator, so an ideal buffer and RC stand for
* the measured pole and keep it from loading Vtune.
Bport port_in 0 v = v(vtune_probe)
Rport port_in port 1k
Cport port 0 {port_farad:.6e}

* oscillator fitted to the transistor vco at this corner
aosc port vclk osc_fit
.model osc_fit d_osc(cntl_array=[{controls}] freq_array=[{frequencies}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)

* divider with the delay of the transistor divider
apbits [p0_i p1_i p2_i p3_i] [p0_b p1_b p2_b p3_b] adc
xdivb vclk p0_b p1_b p2_b p3_b fb_b div_behav
afbdelay fb_b fb_late fbdelay
.model fbdelay d_buffer(rise_delay={max(divider_delay_s, 1e-12):.6e} fall_delay={max(divider_delay_s, 1e-12):.6e} input_load=0)
afb [fb_late] [fb_i] fbdac
.model fbdac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=40p t_fall=40p)

{logic_lines(image, band, not calibrate, 'sign')}
{band_straps(band)}
.ic v(vtune_probe)={start_vtune:.4f} v(xcore.cpout)={start_vtune:.4f} v(port)={start_vtune:.4f}

{control_lines(stop_s, data_file, 'v(fb)', 'v(vtune_probe)', 'v(port)', 'v(xcore.up)', 'v(xcore.dn)', SETTLE_STEP_S, 'v(xcore.ref_i)', 'v(fb_i)')}"""
    return deck, ref_delay


def cycles_deck(header, netlist, image, band, vtune, stop_s, data_file, vdd, ref_delay):
    return f"""* hutch-tone whole transistor loop, band {band}, vtune {vtune:.4f}
{common_lines(header, netlist, reference_lines(ref_delay))}
Xpll vdd 0 ref en fast force bleed cp_en rstn half b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 p3 fb sign outp outn pll
Rlp outp vdd 1k
Rln outn vdd 1k
Clp outp 0 150f
Cln outn 0 150f

{logic_lines(image, band, True, 'sign')}
{band_straps(band)}
* started in lock: Vtune where the loop's own oscillator gives the target, and a tank imbalance to start it
.ic v(xpll.vtune)={vtune:.4f} v(xpll.xcore.cpout)={vtune:.4f} v(xpll.tankp)={vdd + 0.05:.4f} v(xpll.tankn)={vdd - 0.05:.4f}

{control_lines(stop_s, data_file, 'v(outp)-v(outn)', 'v(xpll.vtune)', 'v(xpll.vtune)', 'v(xpll.xcore.up)', 'v(xpll.xcore.dn)', STEP_S, 'v(xpll.xcore.ref_i)', 'v(xpll.fb_i)')}"""


def checkpoint_lines(stop_s, every_s, data_file, progress_file, vectors):
    """Stop every every_s of simulated time to rewrite the data so far and log the wall clock.

    ngspice takes a redirection in a shell command as its own and drops the output, so a small
    script in the run folder appends the line."""
    lines = [f"shell ./{STAMP} 0.0 {progress_file}"]
    count = int(np.ceil(stop_s / every_s))
    for index in range(1, count + 1):
        mark = min(index * every_s, stop_s)
        if index < count:
            lines.append(f"stop when time > {mark:.6e}")
        lines.append("run" if index == 1 else "resume")
        lines.append(f"wrdata {data_file} {vectors}")
        lines.append(f"shell ./{STAMP} {mark * 1e9:.1f} {progress_file}")
        lines.append("delete all")
    return "\n".join(lines)


def whole_step_deck(header, netlist, image, band, vtune, vdd, ref_delay, step_at_s, stop_s,
                    data_file, progress_file):
    saved = " ".join(WHOLE_SAVED)
    return f"""* hutch-tone whole transistor loop, phase step of REF, band {band}, vtune {vtune:.4f}
{common_lines(header, netlist, reference_lines(ref_delay, step_at_s))}
Xpll vdd 0 ref en fast force bleed cp_en rstn half b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 p3 fb sign outp outn pll
Rlp outp vdd 1k
Rln outn vdd 1k
Clp outp 0 150f
Cln outn 0 150f

{logic_lines(image, band, True, 'sign')}
{band_straps(band)}
.ic v(xpll.vtune)={vtune:.4f} v(xpll.xcore.cpout)={vtune:.4f} v(xpll.tankp)={vdd + 0.05:.4f} v(xpll.tankn)={vdd - 0.05:.4f}
.save {saved}
.tran {STEP_S} {stop_s:.6e} 0 {STEP_S}
.control
set wr_singlescale
set wr_vecnames
{checkpoint_lines(stop_s, CHECKPOINT_S, data_file, progress_file, saved)}
quit
.endc
.end
"""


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
wrdata {data_file} v(fb) v(outp) v(outn)
quit
.endc
.end
"""


def start_frequency(path, vdd):
    """Oscillator frequency of the start run after the tank has settled."""
    try:
        time, data = measure.read_wrdata(path, ["v(fb)", "v(outp)", "v(outn)"])
    except ValueError as problem:
        raise BenchFailure(str(problem)) from None
    edges = measure.crossing_times(time, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    edges = edges[edges >= START_SETTLE_S]
    if edges.size < 20:
        raise BenchFailure(f"{path}: the oscillator gives {edges.size} cycles after {START_SETTLE_S * 1e9:.0f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def aligned_reference(path, vdd):
    """First reference edge, placed so that the edge at which the pump starts leads a divider edge by the lock offset.

    The modulator holds the reset modulus until the pump starts, so the divider edges of the
    start run hold for the whole loop up to that point."""
    try:
        time, data = measure.read_wrdata(path, ["v(fb)"])
    except ValueError as problem:
        raise BenchFailure(str(problem)) from None
    fb_edges = measure.crossing_times(time, data["v(fb)"], vdd / 2, "rise")
    period = 1 / REF_HZ
    for edge in fb_edges[::-1]:
        delay = edge - LOCK_OFFSET_S - PUMP_EDGE * period
        if delay >= FIRST_REF_S:
            return delay
    raise BenchFailure("the divider gives no edge late enough in its start run")


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------
def load(path, names=SAVED):
    try:
        return measure.read_wrdata(path, names)
    except ValueError as problem:
        raise BenchFailure(str(problem)) from None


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


def settle_figures(time, data, vdd, start_s, end_s):
    """Mean oscillator frequency from start_s to end_s, from the cycles that the divider counted."""
    ref_edges, fb_edges = edges(time, data, vdd)

    # the word present during one divider cycle sets the length of the next, so the count
    # starts at the second edge
    words = modulus_words(time, data, fb_edges, vdd)
    counted = fb_edges[1:]
    cycles = np.concatenate([[0], np.cumsum(words[:-1])])
    window = (counted >= start_s) & (counted <= end_s)
    if np.count_nonzero(window) < 10:
        raise BenchFailure("too few divider cycles in the measuring window")
    slope, _ = np.polyfit(counted[window], cycles[window], 1)
    phase = phase_errors(ref_edges, fb_edges)
    middle = 0.5 * (start_s + end_s)
    first = phase[(phase[:, 0] >= start_s) & (phase[:, 0] < middle), 1]
    second = phase[(phase[:, 0] >= middle) & (phase[:, 0] <= end_s), 1]
    if first.size < 5 or second.size < 5:
        raise BenchFailure("too few phase errors in the measuring window")
    late = (time >= start_s) & (time <= end_s)
    return {
        "freq_err_ppm": measure.ppm_error(slope, TARGET_HZ),
        "freq_ghz": slope / 1e9,
        "phase_error_start_ns": phase[0, 1] * 1e9,
        "phase_error_end_ns": float(np.mean(second)) * 1e9,
        "phase_drift_ns": float(np.mean(second) - np.mean(first)) * 1e9,
        "vtune_end_v": float(np.mean(data["vtune"][late])),
    }, phase


def oscillator_cycles(time, control, curve):
    """Oscillator cycles run since time[0], integrated from the control voltage on the curve."""
    frequency = curve_frequency(curve, control)
    return np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])


def step_response(time, cycles, step_at_s, step_s, trend_s, span_s):
    """Oscillator phase advance after a REF advance of step_s at step_at_s, as a fraction of the step.

    The phase trend of the trend_s before the step is taken off, so a residual frequency error
    does not read as response."""
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if time.shape != cycles.shape or time.ndim != 1 or not np.all(np.isfinite(cycles)):
        raise BenchFailure("phase record must be finite and match its times")
    if step_s == 0 or not np.all(np.diff(time) > 0):
        raise BenchFailure("step response needs a non-zero step and increasing times")
    before = (time >= step_at_s - trend_s) & (time < step_at_s)
    if np.count_nonzero(before) < 10 or time[0] > step_at_s - 0.9 * trend_s:
        raise BenchFailure("too little record before the step")
    after = (time >= step_at_s) & (time <= step_at_s + span_s)
    if np.count_nonzero(after) < 10:
        raise BenchFailure("too little record after the step")
    trend = np.polyfit(time[before] - step_at_s, cycles[before], 1)
    excess = cycles[after] - np.polyval(trend, time[after] - step_at_s)
    return time[after] - step_at_s, excess / (trend[0] * step_s)


def response_gap_pct(measured, modelled):
    """Largest difference between two unit phase-step responses, in % of the step."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size < 2:
        raise BenchFailure("the two step responses do not match in length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise BenchFailure("a step response holds a non-finite value")
    return float(100.0 * np.max(np.abs(measured - modelled)))


def model_step(corner, band, vtune, times, port_hz):
    """The linear loop's unit phase step with the blocks measured at this corner, at the preset trim."""
    try:
        kv = float(loop_model.band_gain(corner["bands"][band], vtune))
        icp = loop_model.pump_current(corner["pump"], PRESET_TRIM)
        response = loop_model.phase_step_response(times, icp, kv, TARGET_HZ / REF_HZ, corner["filter"],
                                                  port_pole_hz=port_hz)
        return response, icp, kv
    except (loop_model.ModelFailure, KeyError) as problem:
        raise BenchFailure(f"model step response: {problem}") from None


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
    running = out_edges[(out_edges >= fb_edges[0]) & (out_edges <= fb_edges[-1])]
    frequency = (running.size - 1) / (running[-1] - running[0])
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
    return {"cycle_errors": wrong_count + wrong_sign, "count_errors": wrong_count, "sign_errors": wrong_sign,
            "frequency_hz": frequency}


def level_after(time, signal, edge, vdd, delay=50e-12):
    index = min(np.searchsorted(time, edge + delay), time.size - 1)
    return int(signal[index] > vdd / 2)


def trial_reads(time, data, vdd, tzc, window):
    """Trial decisions of the logic, and the pfd sign at each reference edge around t_zc of the first step."""
    valid = measure.crossing_times(time, data["v(trial_valid)"], vdd / 2, "rise")
    decisions = [(edge, level_after(time, data["v(trial_sign)"], edge, vdd)) for edge in valid]
    steps = measure.crossing_times(time, data["v(step_on)"], vdd / 2, "rise")
    ref_edges = measure.crossing_times(time, data["v(ref)"], vdd / 2, "rise")
    signs = []
    if steps.size:
        first = np.searchsorted(ref_edges, steps[0])
        for index in range(first + tzc - window, first + tzc + window + 1):
            if index < ref_edges.size:
                signs.append(level_after(time, data["v(sign)"], ref_edges[index], vdd, -10e-12))
    return decisions, steps, signs


# ------------------------------------------------------------------
# Whole transistor loop phase step (make loop-step-tt)
# ------------------------------------------------------------------
def whole_step_setup(header, netlist, workdir, vdd, pool):
    """Band, the loop oscillator's own lock Vtune and the aligned REF for the whole-loop step."""
    at_vmid = oscillator_points(pool, header, netlist, workdir / "tune",
                                [(band, VMID_V) for band in osc.BANDS])
    band = choose_band({band: at_vmid[(band, VMID_V)] for band in osc.BANDS})
    curve = curve_points(pool, header, netlist, workdir / "tune", band, at_vmid[(band, VMID_V)])
    vtune, _ = lock_and_start(curve)

    # two start runs find the Vtune at which the loop's own oscillator gives the target
    frequencies = []
    for name, point in (("start_curve", vtune), ("start", vtune - WHOLE_START_STEP_V)):
        run_deck(start_deck(header, netlist, band, point, f"{name}.dat", vdd), workdir, name)
        frequencies.append(start_frequency(workdir / f"{name}.dat", vdd))
    slope = (frequencies[0] - frequencies[1]) / WHOLE_START_STEP_V
    corrected = vtune - (frequencies[0] - TARGET_HZ) / slope
    return {"band": band, "curve_vtune": vtune, "curve_gap_ppm": measure.ppm_error(frequencies[0], TARGET_HZ),
            "vtune": corrected, "ref_delay": aligned_reference(workdir / "start.dat", vdd)}


def curve_points(pool, header, netlist, folder, band, at_vmid):
    points = oscillator_points(pool, header, netlist, folder,
                               [(band, vtune) for vtune in CURVE_POINTS if vtune != VMID_V])
    points[(band, VMID_V)] = at_vmid
    return np.array(sorted((vtune, frequency) for (_, vtune), frequency in points.items()))


def plain_number(value):
    """numpy values for json."""
    return value.tolist() if hasattr(value, "tolist") else float(value)


def corner_record(corner):
    return {"bands": {str(band): fit for band, fit in corner["bands"].items()}, "pump": corner["pump"],
            "filter": corner["filter"], "sources": corner.get("sources", {})}


def block_origin():
    """Commit of the block netlists, and whether they had changes beyond it."""
    try:
        commit = subprocess.run(["git", "-C", str(REPO), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(REPO), "status", "--porcelain", "blocks"], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "of a tree outside git"
    return f"of commit {commit}" + (" with uncommitted changes" if changed else "")


def whole_step_start(corner_name, workdir):
    """Prepare and run the whole transistor loop's phase step, writing progress as it goes."""
    header, netlist = standalone_environment(corner_name, workdir)
    header, netlist, workdir = osc.environment(header, netlist, workdir)
    vdd = osc.supply_voltage(header)
    plain = netlist
    netlist = with_kit_cells(netlist, workdir)
    with ThreadPoolExecutor(max_workers=2) as pool:
        setup = whole_step_setup(header, netlist, workdir, vdd, pool)
    folder = workdir / "model"
    folder.mkdir(exist_ok=True)
    loop_model.spice_init(folder)
    try:
        corner = loop_model.corner_parameters(header, plain, folder)
    except loop_model.ModelFailure as problem:
        raise BenchFailure(f"model parameters: {problem}") from None
    setup["port_pole_hz"] = control_port(header, netlist, workdir / "port")
    image = compile_logic(workdir, "whole", INTEGER_PART=INTEGER_PART, FRAC=FRAC_WORD, ACQUIRE_CYCLES=4)
    step_at = step_time(setup["ref_delay"], setup["ref_delay"] + (PUMP_EDGE + WHOLE_STEP_CYCLES) / REF_HZ)
    stop = step_at + WHOLE_STOP_S
    setup.update({"corner": corner_name, "step_at": step_at, "stop": stop, "model": corner_record(corner),
                  "blocks": block_origin()})
    (workdir / "setup.json").write_text(json.dumps(setup, indent=1, default=plain_number))
    deck = whole_step_deck(header, netlist, image, setup["band"], setup["vtune"], vdd, setup["ref_delay"],
                           step_at, stop, "step.dat", "step_progress.txt")
    (workdir / "step_progress.txt").unlink(missing_ok=True)
    stamp = workdir / STAMP
    stamp.write_text('#!/bin/sh\necho "$1 $(date -u +%s)" >> "$2"\n')
    stamp.chmod(0o755)
    print(f"* whole-loop step at {corner_name}: band {setup['band']}, Vtune {setup['vtune']:.4f} V, "
          f"step at {step_at * 1e9:.1f} ns, progress in {workdir / 'step_progress.txt'}", flush=True)
    run_deck(deck, workdir, "step")


def whole_step_progress(path):
    """(simulated time, wall clock in s) at each checkpoint of the whole-loop run."""
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"{path} is missing: the whole-loop run has written no checkpoint")
    rows = []
    for line in path.read_text().split("\n"):
        if line.strip():
            fields = line.split()
            if len(fields) != 2:
                raise BenchFailure(f"{path}: unparsed line {line!r}")
            rows.append((float(fields[0]) * 1e-9, int(fields[1])))
    if not rows:
        raise BenchFailure(f"{path} holds no checkpoint")
    return rows


def whole_step_figures(workdir):
    """The whole loop's step response so far, and its gap to the linear model of the same corner."""
    workdir = Path(workdir)
    setup = json.loads((workdir / "setup.json").read_text())
    time, data = load(workdir / "step.dat", WHOLE_SAVED)
    out_edges = measure.crossing_times(time, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    cycles = np.arange(out_edges.size, dtype=float)
    step_at = setup["step_at"]
    reached = float(time[-1]) - step_at
    if reached <= 0:
        raise BenchFailure(f"the whole-loop run stopped at {time[-1] * 1e9:.1f} ns, before the step")
    times, response = step_response(out_edges, cycles, step_at, STEP_ADVANCE_S, WHOLE_TREND_S, reached)
    corner = setup["model"]
    corner["bands"] = {int(band): fit for band, fit in corner["bands"].items()}
    modelled, icp, kv = model_step(corner, setup["band"], setup["vtune"], times, setup["port_pole_hz"])
    before = (out_edges >= step_at - WHOLE_TREND_S) & (out_edges < step_at)
    frequency = (np.count_nonzero(before) - 1) / (out_edges[before][-1] - out_edges[before][0])
    vtune = data["v(xpll.vtune)"]
    return {"before_ppm": measure.ppm_error(frequency, TARGET_HZ),
            "vtune_drift_v": float(np.interp(step_at, time, vtune) - vtune[0]),
            "reached_s": reached, "gap_pct": response_gap_pct(response, modelled), "times": times,
            "response": response, "modelled": modelled, "icp": icp, "kv": kv, "setup": setup}


def whole_step_report(workdir, doc_path):
    """doc/loop_step_tt.md from the run's progress, whether it finished, stopped or failed."""
    workdir = Path(workdir)
    lines = ["# Whole transistor loop, phase step at typical", "",
             "This page is generated by `make loop-step-tt` from the run's progress files and is rewritten by "
             "every run.", ""]
    failure = workdir / "failure.txt"
    try:
        setup = json.loads((workdir / "setup.json").read_text())
        lines += ["## 1. Run", "",
                  "The whole loop runs on transistors (bias, pfd, cp, lf, vco with coil_pi, divider and obuf "
                  f"schematics with wire loads, the netlists {setup['blocks']}) with the logic through d_cosim at "
                  "the tt corner. It starts in lock "
                  f"in band {setup['band']} at Vtune {setup['vtune']:.4f} V, where a start run of the same "
                  "oscillator, divider and buffer puts the loop's own oscillator on the target. The osc bench's "
                  f"curve gives the target at {setup['curve_vtune']:.4f} V, where the start run reads "
                  f"{setup['curve_gap_ppm']:+.0f} ppm. REF is advanced by {STEP_ADVANCE_S * 1e9:.1f} ns at "
                  f"{setup['step_at'] * 1e9:.1f} ns, with the trim held at {PRESET_TRIM}.", ""]
        rows = whole_step_progress(workdir / "step_progress.txt")
        finished = rows[-1][0] >= setup["stop"] - 1e-12
        state = "finished" if finished else "not finished when this page was written"
        if failure.is_file():
            state = f"failed ({failure.read_text().strip()})"
        lines += ["The run's progress is given in the following table.", "",
                  "| item | value |", "|---|---|",
                  f"| simulated | {rows[-1][0] * 1e9:.0f} ns of {setup['stop'] * 1e9:.0f} ns |",
                  f"| simulated after the step | {max(0.0, rows[-1][0] - setup['step_at']) * 1e9:.0f} ns |",
                  f"| wall time to the last checkpoint | {(rows[-1][1] - rows[0][1]) / 3600:.2f} h on one core |",
                  f"| state | {state} |", ""]
        figures = whole_step_figures(workdir)
        lines += ["## 2. Result", "",
                  "The response is the oscillator's phase advance after the step, from the zero crossings of the "
                  f"obuf output with the phase trend of the {WHOLE_TREND_S * 1e9:.0f} ns before the step taken off, "
                  "as a fraction of the step. The model is the linear loop with the pump, filter and oscillator "
                  "fitted at tt by the model bench "
                  f"(Icp {figures['icp'] * 1e6:.1f} uA, Kv {figures['kv'] / 1e6:.1f} MHz/V) and the oscillator's "
                  f"control port pole ({figures['setup']['port_pole_hz'] / 1e6:.2f} MHz) measured by the osc bench "
                  "on the same netlists. The gap is the largest "
                  "difference of the two responses over the simulated span in % of the step. It is held to the "
                  "specification's 20 % only for a finished run that is in steady lock before the step.", "",
                  "The figures are given in the following table.", "",
                  "| figure | value | source |", "|---|---|---|",
                  f"| frequency in the {WHOLE_TREND_S * 1e9:.0f} ns before the step (ppm) | "
                  f"{figures['before_ppm']:+.0f} | whole loop on schematics |",
                  f"| Vtune change from the start to the step (mV) | {figures['vtune_drift_v'] * 1e3:+.1f} | "
                  "whole loop on schematics |",
                  f"| model_error_pct over {figures['reached_s'] * 1e9:.0f} ns | {figures['gap_pct']:.1f} | "
                  "whole loop on schematics against the model |", "",
                  "A run that is still slewing before the step gives a trend that does not hold after it, so "
                  "the gap then mixes the start transient with the step response.", ""]
        marks = [index for index in np.searchsorted(figures["times"], np.arange(0, figures["reached_s"], 100e-9))
                 if index < figures["times"].size]
        lines += ["The two responses at 100 ns intervals are given in the following table.", "",
                  "| time after the step (ns) | transistors | model |", "|---|---|---|"]
        lines += [f"| {figures['times'][index] * 1e9:.0f} | {figures['response'][index]:.3f} | "
                  f"{figures['modelled'][index]:.3f} |" for index in marks]
    except (BenchFailure, OSError, ValueError, KeyError) as problem:
        lines += ["", f"No figure was produced: {problem}."]
        if failure.is_file():
            lines += ["", f"The run failed: {failure.read_text().strip()}."]
    Path(doc_path).write_text("\n".join(lines) + "\n")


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
    top.set_title("settle and step run at typical: transistor pfd, cp, lf, bias; fitted oscillator", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def cycles_chain(header, netlist, workdir, image, band, curve, vtune, vdd, times):
    """Start run at the curve's lock Vtune, then the ten transistor cycles at the loop's own lock Vtune."""
    began = clock.monotonic()
    run_deck(start_deck(header, netlist, band, vtune, "start.dat", vdd), workdir, "start")
    measured = start_frequency(workdir / "start.dat", vdd)
    slope = float(np.interp(vtune, curve[:-1, 0], np.diff(curve[:, 1]) / np.diff(curve[:, 0])))
    corrected = vtune - (measured - TARGET_HZ) / slope
    ref_delay = aligned_reference(workdir / "start.dat", vdd)
    times["start"] = clock.monotonic() - began
    start = ref_delay + (PUMP_EDGE - 0.5) / REF_HZ
    stop = ref_delay + (PUMP_EDGE + CYCLES + 1.5) / REF_HZ
    times["cycles"] = run_deck(cycles_deck(header, netlist, image, band, corrected, stop, "cycles.dat", vdd,
                                           ref_delay), workdir, "cycles")
    time, data = load(workdir / "cycles.dat")
    figures = cycle_figures(time, data, vdd, start)
    figures["start_gap_ppm"] = measure.ppm_error(measured, TARGET_HZ)
    figures["cycles_vtune"] = corrected
    figures["osc_gap_ppm"] = measure.ppm_error(figures.pop("frequency_hz"),
                                               float(curve_frequency(curve, corrected)))
    return figures


def settle_chain(header, netlist, plain, workdir, image, band, curve, table, corner_name, times, plot=None):
    """Model parameters, control port and divider at this corner, the settle run with its phase step,
    and at tt the calibration trial."""
    mark = clock.monotonic()
    folder = workdir / "model"
    folder.mkdir(exist_ok=True)
    loop_model.spice_init(folder)
    try:
        corner = loop_model.corner_parameters(header, plain, folder)
    except loop_model.ModelFailure as problem:
        raise BenchFailure(f"model parameters: {problem}") from None
    times["model"] = clock.monotonic() - mark

    mark = clock.monotonic()
    port = control_port(header, netlist, workdir / "port")
    times["port"] = clock.monotonic() - mark
    mark = clock.monotonic()
    divider = divider_at_loop(header, plain, workdir / "div")
    times["divider"] = clock.monotonic() - mark

    # settle, then the phase step once the judged window has passed
    lock, start = lock_and_start(curve)
    _, ref_delay = settle_deck(header, netlist, image, band, curve, port, divider["delay_s"], start,
                               PHASE_ERROR_S, SETTLE_S, "settle.dat")
    step_at = step_time(ref_delay, SETTLE_S)
    deck, _ = settle_deck(header, netlist, image, band, curve, port, divider["delay_s"], start,
                          PHASE_ERROR_S, step_at + RESPONSE_S, "settle.dat", step_at)
    times["settle"] = run_deck(deck, workdir, "settle")
    time, data = load(workdir / "settle.dat")
    settled, phase = settle_figures(time, data, osc.supply_voltage(header), step_at - JUDGE_S, step_at)
    if plot:
        plot_lock(plot, time, data, phase)
    cycles = oscillator_cycles(time, data["port"], curve)
    step_times, response = step_response(time, cycles, step_at, STEP_ADVANCE_S, TREND_S, RESPONSE_S)
    modelled, icp, kv = model_step(corner, band, lock, step_times, port)
    result = {"port": port, "divider": divider, "lock": lock, "start": start, "step_at": step_at,
              "settled": settled, "gap_pct": response_gap_pct(response, modelled), "icp": icp, "kv": kv,
              "model_sources": corner.get("sources", {})}
    if corner_name == "tt" and table is not None:
        result["trial"] = trial_run(header, netlist, workdir, band, curve, port, divider["delay_s"], table, times)
    return result


def bench(arguments):
    began = clock.monotonic()
    times = {}
    corner_name = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    if arguments.corner:
        workdir = Path(arguments.out or REPO / "build" / "loop" / arguments.corner).resolve()
        header, netlist = standalone_environment(arguments.corner, workdir)
        header, netlist, workdir = osc.environment(header, netlist, workdir)
    else:
        header, netlist, workdir = osc.environment()
    vdd = osc.supply_voltage(header)
    plain = Path(netlist).resolve()
    netlist = with_kit_cells(netlist, workdir)
    runs = set(arguments.runs.split(","))
    table = table_constants()
    lines, figures = [], {}

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        # band as the band search picks it, and its curve
        mark = clock.monotonic()
        at_vmid = oscillator_points(pool, header, netlist, workdir / "tune", [(band, VMID_V) for band in osc.BANDS])
        band = choose_band({band: at_vmid[(band, VMID_V)] for band in osc.BANDS})
        curve = curve_points(pool, header, netlist, workdir / "tune", band, at_vmid[(band, VMID_V)])
        lock, start = lock_and_start(curve)
        if not VTUNE_WINDOW[0] <= lock <= VTUNE_WINDOW[1]:
            raise BenchFailure(f"band {band} locks at {lock:.3f} V, outside the Vtune window")
        times["curve"] = clock.monotonic() - mark
        lines.append(f"* band {band} (nearest the target at vmid); osc bench curve (V, GHz): "
                     + ", ".join(f"{point:.2f} {frequency / 1e9:.4f}" for point, frequency in curve)
                     + f"; lock Vtune {lock:.4f} V, settle run starts at {start:.4f} V")

        image = compile_logic(workdir, "settle", INTEGER_PART=INTEGER_PART, FRAC=FRAC_WORD, ACQUIRE_CYCLES=4)
        jobs = {}
        if "cycles" in runs:
            jobs["cycles"] = pool.submit(cycles_chain, header, netlist, workdir, image, band, curve, lock, vdd, times)
        if "settle" in runs:
            jobs["settle"] = pool.submit(settle_chain, header, netlist, plain, workdir, image, band, curve,
                                         table if "trial" in runs else None, corner_name, times, arguments.plot)
        results = {name: job.result() for name, job in jobs.items()}

    if "settle" in results:
        settle = results["settle"]
        divider = settle["divider"]
        settled = settle["settled"]
        lines.append(f"* control port pole {settle['port'] / 1e6:.3f} MHz (osc bench AC at this corner)")
        lines.append(f"* divider at {TARGET_HZ / 1e9:.4f} GHz under {DIVIDER_WORDS} modulator words: "
                     f"{len(divider['wrong'])} of {divider['cycles']} cycles miscounted, delay tankp to FB "
                     f"{divider['delay_s'] * 1e12:.1f} ps (div bench at this corner)")
        lines.append(f"* settle run: start Vtune {settle['start']:.4f} V, {PHASE_ERROR_S * 1e9:.1f} ns extra phase "
                     f"error, judged from {(settle['step_at'] - JUDGE_S) * 1e6:.2f} to {settle['step_at'] * 1e6:.2f} us; "
                     f"phase error {settled['phase_error_end_ns']:.3f} ns, drift {settled['phase_drift_ns'] * 1e3:.1f} ps "
                     "between the two halves")
        if divider["wrong"]:
            lines.append("* freq_err_ppm is not printed: the transistor divider miscounts at the loop's frequency "
                         "(word, count: " + ", ".join(f"{w} {c}" for w, c in divider["wrong"][:8])
                         + "), so the behavioural divider's count does not stand for it")
        else:
            figures["freq_err_ppm"] = settled["freq_err_ppm"]
        figures["phase_error_end_ns"] = settled["phase_error_end_ns"]
        figures["vtune_end_v"] = settled["vtune_end_v"]
        lines.append(f"* model_error_pct: largest gap over {RESPONSE_S * 1e6:.0f} us between the settle run's "
                     f"oscillator phase after a {STEP_ADVANCE_S * 1e9:.1f} ns REF advance (trim {PRESET_TRIM}) and the "
                     f"linear model (Icp {settle['icp'] * 1e6:.1f} uA, Kv {settle['kv'] / 1e6:.1f} MHz/V, "
                     f"blocks from {', '.join(f'{k} {v}' for k, v in settle['model_sources'].items())})")
        figures["model_error_pct"] = settle["gap_pct"]
    if "cycles" in results:
        cycles = results["cycles"]
        lines.append(f"* start run (transistor vco, divider, obuf) at the curve's lock Vtune {lock:.4f} V: "
                     f"{cycles['start_gap_ppm']:+.0f} ppm; cycles run preset to {cycles['cycles_vtune']:.4f} V")
        figures.update({key: cycles[key] for key in ("cycle_errors", "count_errors", "sign_errors", "osc_gap_ppm")})
    trial = results.get("settle", {}).get("trial")
    if trial:
        lines.append(f"* trial run: {len(trial['steps'])} steps; pfd sign at the reference edges within "
                     f"{table['CAL_WINDOW']} of t_zc = {table['CAL_TZC']} cycles after the first step (1 = FB leads): "
                     f"{''.join(map(str, trial['signs'])) or 'none'}")
        lines.append("* trial decisions of the logic (1 = loop gain too high): "
                     + ", ".join(f"{sign} at {edge * 1e6:.2f} us" for edge, sign in trial["decisions"]))
        figures["trial_decisions"] = len(trial["decisions"])

    lines.append("* freq_err_ppm, model_error_pct and the phase errors come from the settle run (transistor bias, "
                 "pfd, cp, lf and buffers; behavioural oscillator and divider); cycle_errors and osc_gap_ppm from "
                 "the cycles run (whole loop on transistors); all on schematics")
    lines.append("* run times (s): " + ", ".join(f"{name} {value:.0f}" for name, value in times.items())
                 + f"; bench {clock.monotonic() - began:.0f}")

    # a settle run whose phase error still drifts has not reached its static offset
    failures = []
    if "settle" in results and abs(results["settle"]["settled"]["phase_drift_ns"]) * 1e-9 > SETTLED_S:
        failures.append(f"the settle run's phase error still drifts by "
                        f"{results['settle']['settled']['phase_drift_ns'] * 1e3:.0f} ps a microsecond")
    return lines, figures, failures


def trial_run(header, netlist, workdir, band, curve, port, divider_delay_s, table, times):
    """Settle-run configuration with the calibration enabled, to past its first trim decisions."""
    lock, _ = lock_and_start(curve)
    image = compile_logic(workdir, "trial", INTEGER_PART=INTEGER_PART, FRAC=FRAC_WORD,
                          ACQUIRE_CYCLES=TRIAL_ACQUIRE, TZC_CYCLES=table["CAL_TZC"], WINDOW=table["CAL_WINDOW"])
    deck, _ = settle_deck(header, netlist, image, band, curve, port, divider_delay_s, lock, 0.0, TRIAL_STOP_S,
                          "trial.dat", calibrate=True)
    times["trial"] = run_deck(deck, workdir, "trial")
    time, data = load(workdir / "trial.dat")
    decisions, steps, signs = trial_reads(time, data, osc.supply_voltage(header), table["CAL_TZC"],
                                          table["CAL_WINDOW"])
    if not decisions:
        raise BenchFailure(f"the trial run reached {TRIAL_STOP_S * 1e6:.1f} us without a trim decision")
    return {"decisions": decisions, "steps": steps, "signs": signs}


def main():
    parser = argparse.ArgumentParser(description="closed-loop settle, step, cycles and trial runs")
    parser.add_argument("--corner", help="run outside the sign-off tool at this corner")
    parser.add_argument("--out", help="run folder outside the sign-off tool")
    parser.add_argument("--plot", metavar="PATH", help="draw the settle run to a PNG")
    parser.add_argument("--runs", default="settle,cycles,trial", help="comma-separated runs")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--whole-step", metavar="FOLDER", help="run the whole transistor loop's phase step at --corner")
    parser.add_argument("--report", nargs=2, metavar=("FOLDER", "DOC"), help="write the whole-loop step page")
    arguments = parser.parse_args()
    try:
        if arguments.report:
            whole_step_report(*arguments.report)
            return 0
        if arguments.whole_step:
            folder = Path(arguments.whole_step).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "failure.txt").unlink(missing_ok=True)
            try:
                whole_step_start(arguments.corner or "tt", folder)
            except (BenchFailure, osc.BenchFailure, ValueError) as problem:
                (folder / "failure.txt").write_text(f"{problem}\n")
                raise
            return 0
        lines, figures, failures = bench(arguments)
    except (BenchFailure, osc.BenchFailure, div.BenchFailure, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"loop bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
