#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py  Closed-loop settle, cycles and trial runs
# ------------------------------------------------------------------
"""The whole transistor loop runs at about 2.3 hours per simulated microsecond
here, so lock and the phase step are judged on the transistor core with a
behavioural oscillator and divider, and the whole loop on transistors runs
for ten reference cycles only. The phase step closes the settle run, and its
response is read against the trend of the judged window before it."""

import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charge_pump  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import osc  # noqa: E402

REPO      = Path(__file__).resolve().parent.parent
CAL_TABLE = REPO / "rtl" / "bw_cal_table.svh"
COSIM_TOP = REPO / "rtl" / "cosim_top.sv"

# ------------------------------------------------------------------
# Frequency plan
# ------------------------------------------------------------------
REF_HZ             = 150e6
INTEGER_PART       = 26
FRAC_WORD          = 699051                 # 4.000 GHz, N = 26.666667
TARGET_HZ          = REF_HZ * (INTEGER_PART + FRAC_WORD / 2**20)
PRESET_TRIM        = 16
RESET_MODULUS      = 26                     # the logic holds P at the integer part until the pump starts
ACQUIRE_CYCLES     = 4

# ------------------------------------------------------------------
# Oscillator tuning
# ------------------------------------------------------------------
VMID_V             = 0.6
HIGH_CODE_LOW_FREQ = True                   # band code = 7 - rank, as strapped in cosim_top
FIRST_RANKS        = (4, 2, 6)              # the first search step and both of its successors
CURVE_POINTS       = (0.3, 0.45, 0.6, 0.75, 0.9)
LOCK_WINDOW_V      = (0.25, 0.95)

# ------------------------------------------------------------------
# Settle run and its closing phase step
# ------------------------------------------------------------------
LOCK_OFFSET_S      = 0.8e-9                 # FB behind REF in lock, the bleed's static phase offset
START_ERROR_S      = 1.5e-9                 # FB this much ahead of its lock offset when the pump starts
MIN_START_ERROR_S  = 1.0e-9
# REF cycles from the pump start to the end of the run. At ss the filter's
# zero near 185 kHz leaves a phase tail of about 0.8 us, so the phase error
# reaches its static offset only about 3.1 us after the pump start on the
# schematic cells. With the drawn and extracted divider cells the ss settle
# run of bench loop (commit d07399b) settled 3.89 us after the pump start,
# past the 3.67 us at which 850 cycles begin the judged window, so ss runs
# 950 cycles and the judged 2 us begin at 4.33 us. The tail still bends the judged
# window: on the settle records of the check run of commit 7cf00cb, ending it
# 50 cycles sooner took freq_err_ppm from 3.45 to 5.61 at ss and from -6.30
# to -8.75 at tt.
SETTLE_CYCLES      = {"tt": 700, "ss": 950, "ff": 700}
JUDGE_S            = 2.0e-6
SETTLED_S          = 20e-12                 # 20 ps of drift over the judged window is 10 ppm
END_CYCLES         = 30                     # the static offset is the mean of the run's last cycles
STEP_ADVANCE_S     = 1.0e-9
# The largest gap to the linear loop falls 0.25 to 0.35 us after the step. On
# the settle records of the check run of commit 7cf00cb (schematic) it peaked
# at 0.30, 0.33 and 0.25 us at tt, ss and ff (4.11, 8.33 and 7.30 %) and
# stayed under 1.6, 5.6 and 3.0 % after 0.5 us, so model_error_pct over the
# first 0.6 us is the one over 1.0 us at every corner. On the 0.6 us records of
# the check run of commit c5bc6a1 it peaked at 0.27, 0.31 and 0.24 us (9.47,
# 12.41 and 9.86 %) and stayed under 4.7, 9.8 and 4.1 % after 0.45 us, so the
# span ends there with the same figure at every corner.
RESPONSE_S         = 0.45e-6
RESPONSE_GRID_S    = 1e-9
RESPONSE_MARGIN_S  = 10e-9
ON_TREND           = 0.02                   # phase off its trend at the step, in units of the step
FIRST_REF_S        = 1.1e-9                 # the logic leaves reset at 1 ns

# fb_divider's d_osc places each FB edge where its phase reaches the edge.
# Driven alone at 200 ps steps, its edges stayed within 1 ps of those at
# 50 ps under a 60 MHz swing at 1 MHz with a modulus change about every
# second cycle, so the step bounds the transistor core's accuracy instead,
# and an exact-edge divider would not lift it. Settle runs on schematics at
# 100 and 200 ps with a 0.6 us response span, against those of the check run
# of commit 7cf00cb at 50 ps with 1.0 us, gave the figures below. The 50 ps
# times are of runs with 0.6 us made outside CI, as the others were.
#   corner and step (ps)     ss 50    ss 100   ss 200   tt 50    tt 200
#   freq_err_ppm             3.451    1.612    2.706   -6.301    2.948
#   model_error_pct          8.312    7.539    8.235    4.111    4.515
#   phase_error_end_ns       0.868    0.881    0.874    0.805    0.836
#   settling_us              3.09     2.86     3.29     2.33     1.93
#   run time (s)             1059     999      964      935      804
# At tt, 200 ps moved FB by 20 to 37 ps over the judged window and
# freq_err_ppm by 9 ppm, so the step stays at 50 ps. A 25 ps settle run at tt
# (schematic core, 1285 s) gave -4.896 ppm, 3.956 %, 0.802 ns and 2.33 us,
# so the 50 ps figures sit within 1.4 ppm and 0.2 % of it.
BEHAVIOURAL_STEP_S = 50e-12

# ngspice cuts trtol to 1 when XSPICE devices are present. xtrtol 7 restores
# the usual value and saves a third of the time points. Over the first 300 ns
# of the settle run at tt, while Vtune slewed by 200 mV, xtrtol 7 and 1 gave
# the same FB edges within 7 ps and the same Vtune within 1 mV (tolerance
# 10 ps and 1 mV). On the same 300 ns, reltol 2e-3 moved FB edges by 13 ps
# and Vtune by 1.4 mV, and vntol 1e-5 with abstol 1e-11 saved no time, so
# both stay at their defaults. With trtol 1, gear took 109 s for the same
# 300 ns against 87 s with trap. Over 400 ns near lock at ss with 200 ps
# steps, xtrtol 15 moved FB edges by 150 ps, and xtrtol 3 took as long as
# 50 ps steps with xtrtol 7.
SPICE_OPTIONS      = ("set xtrtol=7",)

# ------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------
CYCLES             = 10
# REF aligns on the first divider edge of the start run that leaves FIRST_REF_S
# before REF's first edge, and the start run ends this many divider periods
# after the earliest such time. On the start records of the check run of
# commit c5bc6a1 that edge came 1.6, 0.1 and 4.0 ns after it at tt, ss and ff,
# and taking it in place of the last edge before 40 ns starts the whole loop
# one divider period (6.5 ns) sooner.
START_PERIODS      = 1.25
STEP_S             = 5e-12                  # 50 steps a 4 GHz cycle on the whole transistor loop
# The cycles deck keeps trtol 1. At ss (schematic) xtrtol 7 took 332 s in
# place of about 580 s, but it moved the divider edges by about 0.8 ns over
# the ten cycles (net pump pulses of -430 to -830 ps became -50 to +315 ps).
MIN_CHARGE         = 0.5                    # pump charge a cycle, in units of Icp times the net pulse width
MIN_NET_PULSE_S    = 0.1e-9                 # below this net pulse width a cycle's charge is not judged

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
CELLS              = ("bias", "vco", "coil_pi", "div23_cml", "div23_tspc", "pfd", "cp", "lf", "obuf", "vreg")
LEVELS_ABOVE       = ("divider", "pll_core", "pll")
# Core buffers that the settle deck leaves out. The band and half buffers drive
# oscillator and divider pins, which are behavioural there, and the enable,
# trim and word buffers pass levels that hold for cycles (the behavioural
# divider takes the word on the FB edge after it settles), so they become
# shorts. Without them the settle run at tt (extracted, on the tuning of the
# check run of commit c5bc6a1) gave freq_err_ppm 5.09 in place of 4.82,
# model_error_pct 9.51 in place of 9.47, phase_error_end_ns and vtune_end_v
# within 5 fs and 5 uV, and settling_us 2.37 in place of 2.36.
OPEN_BUFFERS       = ("b0", "b1", "b2", "half")
SHORTED_BUFFERS    = ("en", "t0", "t1", "t2", "t3", "t4", "p0", "p1", "p2", "p3")
BEHAVIOURAL_SAVED  = {"v(ref)": "v(ref)", "v(fb)": "v(fb)", "vtune": "v(vtune_probe)", "port": "v(port)",
                      "fmhz": "v(fmhz)", "v(p3)": "v(p3)", "v(p2)": "v(p2)", "v(p1)": "v(p1)", "v(p0)": "v(p0)",
                      "up": "v(xcore.up)", "dn": "v(xcore.dn)", "v(cp_en)": "v(cp_en)", "v(bleed)": "v(bleed)",
                      "v(lock)": "v(lock)", "v(trial_valid)": "v(trial_valid)", "v(trial_sign)": "v(trial_sign)",
                      "v(step_on)": "v(step_on)", "v(sign)": "v(sign)"}
WHOLE_SAVED        = {"vout": "v(outp)-v(outn)", "v(ref)": "v(ref)", "v(fb)": "v(fb)", "vtune": "v(xpll.vtune)",
                      "v(p3)": "v(p3)", "v(p2)": "v(p2)", "v(p1)": "v(p1)", "v(p0)": "v(p0)",
                      "up": "v(xpll.xcore.up)", "dn": "v(xpll.xcore.dn)", "v(cp_en)": "v(cp_en)",
                      "pfd_ref": "v(xpll.xcore.ref_i)", "pfd_fb": "v(xpll.fb_i)",
                      "cpout": "v(xpll.xcore.cpout)", "zero": "v(xpll.xcore.xlf.zero)", "v(bleed)": "v(bleed)"}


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


def behavioural_folder(workdir):
    """Run folder of the settle, step and trial decks, with their own simulator settings."""
    folder = Path(workdir) / "behavioural"
    folder.mkdir(parents=True, exist_ok=True)
    loop_model.spice_init(folder)
    init = folder / ".spiceinit"
    init.write_text(init.read_text() + "\n".join(SPICE_OPTIONS) + "\n")
    return folder


def rtl_files():
    return [REPO / "rtl" / line.strip() for line in (REPO / "rtl/files.f").read_text().splitlines()
            if line.strip() and not line.startswith("#")]


def compile_logic(workdir, name, **parameters):
    """The control logic as an Icarus image for d_cosim, with its straps as parameters."""
    image = Path(workdir) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "cosim_top", "-I", str(REPO / "rtl"), "-o", str(image)]
    command += [f"-Pcosim_top.{key}={value}" for key, value in parameters.items()]
    result = subprocess.run(command + [str(path) for path in rtl_files()], capture_output=True, text=True)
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


def cosim_default(name, path=COSIM_TOP):
    """Default value of one cosim_top parameter."""
    match = re.search(rf"parameter\s+[^=;]*\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*[,)]", Path(path).read_text())
    if not match:
        raise BenchFailure(f"{path} has no parameter {name}")
    return int(match.group(1))


def run_deck(deck, workdir, name):
    path = Path(workdir) / f"{name}.cir"
    path.write_text(deck)
    began = clock.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchFailure(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    return clock.monotonic() - began


class Slots:
    """Simulations at once, taken several at a time by jobs that run more than one."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def run(self, count, function, *args):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count
        try:
            return function(*args)
        finally:
            with self.condition:
                self.free += count
                self.condition.notify_all()


# ------------------------------------------------------------------
# Oscillator tuning at this corner
# ------------------------------------------------------------------
def band_of(rank):
    return 7 - rank if HIGH_CODE_LOW_FREQ else rank


def band_search(at_vmid):
    """Band that the band search picks from the frequencies at vmid, keyed by band.

    Follows band_search.sv: a three-step successive approximation on a rank
    that rises with frequency, then the neighbour on the target's side, and
    the nearer of the two (the lower rank on a tie). Raises KeyError with the
    band that is needed next when at_vmid lacks it."""
    def error(rank):
        return at_vmid[band_of(rank)] - TARGET_HZ

    rank, trial_bit = 4, 4
    while trial_bit > 1:
        rank = (rank if error(rank) < 0 else rank & ~trial_bit) | (trial_bit >> 1)
        trial_bit >>= 1
    if error(rank) >= 0:
        neighbour = rank - 1
    elif rank == 7:
        return band_of(rank)
    else:
        neighbour = rank + 1
    low, high = sorted((rank, neighbour))
    return band_of(low if abs(error(low)) <= abs(error(high)) else high)


def curve_frequency(curve, vtune):
    """Frequency on the measured curve, continued along the end slopes as ngspice's pwl does."""
    controls, frequencies = curve[:, 0], curve[:, 1]
    vtune = np.asarray(vtune, dtype=float)
    inside = np.interp(vtune, controls, frequencies)
    low_slope = (frequencies[1] - frequencies[0]) / (controls[1] - controls[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (controls[-1] - controls[-2])
    return np.where(vtune < controls[0], frequencies[0] + low_slope * (vtune - controls[0]),
                    np.where(vtune > controls[-1], frequencies[-1] + high_slope * (vtune - controls[-1]), inside))


def lock_point(curve):
    """Vtune at which the curve gives the target, and Kv there."""
    if np.any(np.diff(curve[:, 1]) <= 0):
        raise BenchFailure(f"tuning curve is not monotonic: {curve[:, 1].tolist()}")
    if not curve[0, 1] <= TARGET_HZ <= curve[-1, 1]:
        raise BenchFailure(f"the band misses {TARGET_HZ / 1e9:.4f} GHz between {curve[0, 0]:.2f} and "
                           f"{curve[-1, 0]:.2f} V")
    vtune = float(np.interp(TARGET_HZ, curve[:, 1], curve[:, 0]))
    segment = min(max(int(np.searchsorted(curve[:, 0], vtune)) - 1, 0), len(curve) - 2)
    kv = (curve[segment + 1, 1] - curve[segment, 1]) / (curve[segment + 1, 0] - curve[segment, 0])
    if not LOCK_WINDOW_V[0] <= vtune <= LOCK_WINDOW_V[1]:
        raise BenchFailure(f"the band locks at {vtune:.3f} V, outside {LOCK_WINDOW_V[0]} to {LOCK_WINDOW_V[1]} V")
    return vtune, float(kv)


def tune(header, netlist, folder, slots, pool, with_port=True):
    """Searched band, its curve, the frequencies at vmid and the control port pole at this corner.

    The search's first step and both possible second steps run together, then
    the third step with any neighbour not yet measured, then the curve."""
    def points(pairs):
        jobs = {pair: pool.submit(slots.run, 1, osc.measure_tuning, (pair[1],), (pair[0],), header, netlist,
                                  folder) for pair in pairs}
        return {pair: job.result()[(pair[0], float(pair[1]))] for pair, job in jobs.items()}

    at_vmid = {}
    port = None
    wanted = [band_of(rank) for rank in FIRST_RANKS]
    while True:
        at_vmid.update({band: frequency for (band, _), frequency in points([(b, VMID_V) for b in wanted]).items()})
        try:
            band = band_search(at_vmid)
            break
        except KeyError as missing:
            rank = 7 - missing.args[0] if HIGH_CODE_LOW_FREQ else missing.args[0]
            wanted = [band_of(r) for r in (rank, rank - 1, rank + 1) if 0 <= r <= 7 and band_of(r) not in at_vmid]

            # the port's AC runs take the slot that the third step leaves free
            if with_port and port is None:
                port = pool.submit(slots.run, 1, control_port, header, netlist, folder.parent / "port")

    if with_port and port is None:
        port = pool.submit(slots.run, 1, control_port, header, netlist, folder.parent / "port")
    measured = points([(band, vtune) for vtune in CURVE_POINTS if vtune != VMID_V])
    measured[(band, VMID_V)] = at_vmid[band]
    curve = np.array(sorted((vtune, frequency) for (_, vtune), frequency in measured.items()))
    return band, curve, at_vmid, port.result() if port else None


def control_port(header, netlist, folder):
    try:
        pole = float(osc.control_port(header, netlist, folder))
    except osc.BenchFailure as problem:
        raise BenchFailure(f"control port: {problem}") from None
    if not np.isfinite(pole) or pole <= 0:
        raise BenchFailure(f"control port pole {pole!r} Hz")
    return pole


# ------------------------------------------------------------------
# Pump start from the logic
# ------------------------------------------------------------------
def logic_pump_edge(workdir, band, fb_hz, **parameters):
    """REF edge (counted from 0) that the pfd compares first after the logic enables the pump.

    The logic runs alone in Icarus with the decks' straps and reset, REF
    from FIRST_REF_S and FB at fb_hz."""
    period_ns = 1e9 / REF_HZ
    bench = Path(workdir) / "pump_edge_tb.sv"
    overrides = ", ".join(f".{key}({value})" for key, value in {"ACQUIRE_CYCLES": ACQUIRE_CYCLES,
                                                                 **parameters}.items())
    bench.write_text(f"""`timescale 1ns/1ps
module pump_edge_tb;
    logic ref_clk = 1'b0;
    logic fb = 1'b0;
    logic rstn;
    logic [21:0] dout;
    integer edges = 0;
    realtime pump_on = 1.0e9;

    cosim_top #({overrides}) dut (
        .din({{ref_clk, fb, 1'b0, rstn, 1'b1, 1'b1, 1'b1, 3'd{band}, 5'd{PRESET_TRIM}}}),
        .dout(dout));

    initial begin
        #0.001 rstn = 1'b0;
        #1.049 rstn = 1'b1;
    end
    initial begin
        #{FIRST_REF_S * 1e9:.4f};
        forever begin
            ref_clk = 1'b1;
            #{period_ns / 2:.6f} ref_clk = 1'b0;
            #{period_ns / 2:.6f};
        end
    end
    always #{0.5e9 / fb_hz:.6f} fb = ~fb;

    always @(posedge dout[6]) pump_on = $realtime;

    // the first REF edge that finds the pump already on
    always @(posedge ref_clk) begin
        if (dout[6] && $realtime > pump_on + 0.001) begin
            $display("pump edge %0d", edges);
            $finish;
        end
        edges = edges + 1;
        if (edges > 2000) begin
            $display("no pump start");
            $finish;
        end
    end
endmodule
""")
    image = Path(workdir) / "pump_edge_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "pump_edge_tb", "-I", str(REPO / "rtl"), "-o", str(image),
               str(bench)] + [str(path) for path in rtl_files()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchFailure(f"iverilog failed on the pump-start bench: {result.stderr.strip()[:2000]}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    match = re.search(r"pump edge (\d+)", result.stdout)
    if result.returncode != 0 or not match:
        raise BenchFailure(f"the logic did not start the pump: {result.stdout.strip()[-500:]}")
    return int(match.group(1))


def pump_start(time, data, vdd):
    """Time at which cp_en rises, and the index of the first REF edge after it."""
    rises = measure.crossing_times(time, data["v(cp_en)"], vdd / 2, "rise")
    if rises.size == 0:
        raise BenchFailure("the logic never enabled the pump")
    ref_edges = measure.crossing_times(time, data["v(ref)"], vdd / 2, "rise")
    index = int(np.searchsorted(ref_edges, rises[0]))
    if index >= ref_edges.size:
        raise BenchFailure("no REF edge after the pump start")
    return float(rises[0]), index


def reference_delay(frequency_hz, pump_edge, phase_s):
    """First REF edge that puts FB phase_s behind REF at REF edge pump_edge.

    Until the pump starts, fb_divider runs at the reset modulus with its
    rising edges at (m + 1/2) of its period."""
    period = RESET_MODULUS / frequency_hz
    lead = phase_s + pump_edge / REF_HZ
    m = np.ceil((FIRST_REF_S + lead) / period - 0.5)
    return float((m + 0.5) * period - lead)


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


def reference_lines(ref_delay, step_at_s=None, advance_s=STEP_ADVANCE_S):
    """REF through its source impedance, advanced by advance_s from step_at_s on when a step is asked for."""
    period = 1 / REF_HZ
    shape = f"50p 50p {period / 2 - 50e-12:.6e} {period:.6e}"
    if step_at_s is None:
        return f"Vref refs 0 pulse(0 {{vdd}} {ref_delay:.6e} {shape})\nRref refs ref 200"

    # The early source starts at its first edge after the step, so it adds no breakpoints before it.
    early = ref_delay - advance_s
    early += np.ceil((step_at_s - early) / period) * period
    return (f"Vlate refl 0 pulse(0 {{vdd}} {ref_delay:.6e} {shape})\n"
            f"Vearly refe 0 pulse(0 {{vdd}} {early:.6e} {shape})\n"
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
* 1 GOhm from every node to ground lets the operating point converge with the
* drawn divider cells (the bias PNP stalls gmin and source stepping without it,
* 1 TOhm was not enough at tt, and 10 GOhm not at ss once their fingers were
* merged). It sinks 0.6 nA at 0.6 V, below the pump's 10 nA leakage budget.
.option method=trap klu rshunt=1e9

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


def control_lines(stop_s, data_file, saved, step_s):
    lets = "\n".join(f"let {name} = {expression}" for name, expression in saved.items() if name != expression)
    return f""".tran {step_s} {stop_s:.6e} 0 {step_s}
.control
run
set wr_singlescale
set wr_vecnames
{lets}
wrdata {data_file} {' '.join(saved)}
quit
.endc
.end
"""


def settle_core(folder):
    """pll_core as pll_core_settle, without OPEN_BUFFERS and with SHORTED_BUFFERS as zero-volt sources."""
    source = REPO / "blocks" / "pll_core.spice"
    lines, found = [], set()
    for line in source.read_text().splitlines():
        match = re.fullmatch(r"Xbuf_(\w+) (\S+) (\S+) vdd vss sg13g2_buf_1", line.strip())
        if match and match.group(1) in OPEN_BUFFERS + SHORTED_BUFFERS:
            name, output, driven = match.groups()
            found.add(name)
            if name in SHORTED_BUFFERS:
                lines.append(f"Vbuf_{name} {output} {driven} 0")
            continue
        lines.append(re.sub(r"^(\.subckt|\.ends)\s+pll_core\b", r"\1 pll_core_settle", line))
    missing = set(OPEN_BUFFERS + SHORTED_BUFFERS) - found
    if missing or not any(line.startswith(".subckt pll_core_settle ") for line in lines):
        raise BenchFailure(f"{source} has no buffer {', '.join(sorted(missing))} or no pll_core")
    path = Path(folder) / "pll_core_settle.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def behavioural_deck(header, netlist, image, band, curve, port, start_vtune, ref_delay, stop_s, data_file,
                     step_at_s=None, calibrate=False, core=None):
    """Transistor core with the oscillator and divider as fb_divider behind the measured port and curve.
    port holds rl and cl, the varactor port as a series R and C from Vtune to ground; core is a netlist
    of pll_core_settle to take in place of pll_core."""
    law = ", ".join(f"{control:.4f},{frequency / 1e6:.4f}" for control, frequency in curve)
    core_lines, core_name = (f".include {core}\n", "pll_core_settle") if core else ("", "pll_core")
    return f"""* hutch-tone loop with behavioural oscillator and divider, band {band}, start vtune {start_vtune:.4f}
{common_lines(header, netlist, reference_lines(ref_delay, step_at_s))}
.include {REPO / 'model' / 'osc_fb.cir'}
{core_lines}
* bias, phase detector, pump, filter and control buffers on transistors
Xcore vdd 0 ref en fast force bleed cp_en rstn half b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 p3 fb sign
+ en_i half_i b0_i b1_i b2_i p0_i p1_i p2_i p3_i fb_i ivco idiv iobuf vvar vtune_probe {core_name}

* mirror inputs of the oscillator, divider and output buffer
XMlv ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMld idiv idiv 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMlo iobuf iobuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* oscillator control port
* The varactor port hangs on Vtune unbuffered, as its measured series R and C at this corner. Its pole
* is measured by AC at the oscillator's operating point, where the running tank's varactors have about
* their mean capacitance over a cycle, so it loads Vtune and delays the tuning as the running tank does.
Rport vtune_probe port {port["rl"]:.6e}
Cport port 0 {port["cl"]:.6e}

* tuning law of the transistor oscillator at this corner, in MHz
Bf fmhz 0 v = pwl(v(port), {law})

* oscillator and divider
apbits [p0_i p1_i p2_i p3_i] [p0_b p1_b p2_b p3_b] adc
xfb fmhz p0_b p1_b p2_b p3_b fb_b fb_divider
afb [fb_b] [fb_i] fbdac
.model fbdac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=40p t_fall=40p)

{logic_lines(image, band, not calibrate, 'sign')}
{band_straps(band)}
.ic v(vtune_probe)={start_vtune:.4f} v(xcore.cpout)={start_vtune:.4f} v(port)={start_vtune:.4f}

{control_lines(stop_s, data_file, BEHAVIOURAL_SAVED, BEHAVIOURAL_STEP_S)}"""


def cycles_deck(header, netlist, image, band, vtune, stop_s, data_file, vdd, ref_delay, step_at_s=None,
                control=None):
    """Whole loop on transistors; step_at_s advances REF there, and control replaces the transient and its record."""
    control = control or control_lines(stop_s, data_file, WHOLE_SAVED, STEP_S)
    return f"""* hutch-tone whole transistor loop, band {band}, vtune {vtune:.4f}
{common_lines(header, netlist, reference_lines(ref_delay, step_at_s))}
Xpll vdd 0 ref en fast force bleed cp_en rstn half b0 b1 b2 t0 t1 t2 t3 t4 p0 p1 p2 p3 fb sign outp outn pll
Rlp outp vdd 1k
Rln outn vdd 1k
Clp outp 0 150f
Cln outn 0 150f

{logic_lines(image, band, True, 'sign')}
{band_straps(band)}
* Vtune from vmid, where the logic's force holds it until the pump starts, and a tank imbalance to start the oscillator
.ic v(xpll.vtune)={vtune:.4f} v(xpll.xcore.cpout)={vtune:.4f} v(xpll.tankp)={vdd + 0.05:.4f} v(xpll.tankn)={vdd - 0.05:.4f}

{control}"""


def start_deck(header, netlist, band, data_file, vdd, stop_s):
    """Oscillator with its regulator, divider and output buffer from the same start as the whole loop, P held at the
    reset modulus. Vtune sits on the bias block's vmid, where the logic's force holds it until the pump starts."""
    word = RESET_MODULUS - 16
    straps = "\n".join(f"Vp{bit} p{bit} 0 {vdd * ((word >> bit) & 1)}" for bit in range(4))
    straps += "\n" + "\n".join(f"Vb{bit} b{bit} 0 {vdd * ((band >> bit) & 1)}" for bit in range(3))
    above = "\n".join(f".include {REPO / 'blocks' / (name + '.spice')}" for name in LEVELS_ABOVE)
    return f"""* hutch-tone divider start, band {band}, vtune at vmid
.include {header}
.include {netlist}
{above}
.option method=trap klu rshunt=1e9
Vdd vdd 0 {{vdd}}
Vtn vtune vmid 0
{straps}
Xbias vdd 0 vdd 0 icp ivco idiv iobuf vmid vvar bias
XMcp icp icp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Xvreg vdd 0 vdd vvar vosc vreg
Xvco vosc 0 tankp tankn vtune b0 b1 b2 ivco vvar vdd vco
Xcoil tankp tankn vosc 0 coil_pi
Xdiv vdd 0 tankp tankn p0 p1 p2 p3 idiv fb divider
Xobuf vdd 0 tankp tankn 0 vdd iobuf outp outn obuf
Ccw_tankp tankp 0 10f
Ccw_tankn tankn 0 10f
Rlp outp vdd 1k
Rln outn vdd 1k
Clp outp 0 150f
Cln outn 0 150f
Cfb fb 0 20f
.ic v(tankp)={vdd + 0.05:.4f} v(tankn)={vdd - 0.05:.4f}
.tran {STEP_S} {stop_s:.6e} 0 {STEP_S}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {data_file} v(fb)
quit
.endc
.end
"""


def start_stop(pump_edge, fb_hz):
    """End of the start run, START_PERIODS divider periods after the earliest time at which a divider edge can
    follow REF edge pump_edge by the lock offset."""
    return FIRST_REF_S + LOCK_OFFSET_S + pump_edge / REF_HZ + START_PERIODS / fb_hz


def aligned_reference(workdir, vdd, pump_edge):
    """First reference edge, placed so that REF edge pump_edge leads the earliest divider edge it can
    by the lock offset.

    The modulator holds the reset modulus until the pump starts, so the divider edges of the
    start run hold for the whole loop up to that point."""
    try:
        time, data = measure.read_wrdata(Path(workdir) / "start.dat", ["v(fb)"])
    except ValueError as problem:
        raise BenchFailure(str(problem)) from None
    fb_edges = measure.crossing_times(time, data["v(fb)"], vdd / 2, "rise")
    for edge in fb_edges:
        delay = edge - LOCK_OFFSET_S - pump_edge / REF_HZ
        if delay >= FIRST_REF_S:
            return delay
    raise BenchFailure("the divider gives no edge late enough in its start run")


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------
def load(path, names):
    try:
        return measure.read_wrdata(path, list(names))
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


def settling_time(phase, tolerance_s=SETTLED_S, end_cycles=END_CYCLES):
    """First time after which the phase error stays within tolerance of its mean over the last end_cycles."""
    if phase.shape[0] < end_cycles + 1:
        raise BenchFailure("too few phase errors to judge settling")
    final = np.mean(phase[-end_cycles:, 1])
    outside = np.nonzero(np.abs(phase[:, 1] - final) > tolerance_s)[0]
    if outside.size == 0:
        return float(phase[0, 0])
    if outside[-1] >= phase.shape[0] - end_cycles:
        return float("inf")
    return float(phase[outside[-1] + 1, 0])


def settle_figures(time, data, vdd, start_s, end_s, pump_at_s):
    """Frequency and phase over the judged window, phase error at the pump start and settling time."""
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
    judged = phase[(phase[:, 0] >= start_s) & (phase[:, 0] <= end_s), 1]
    if judged.size < 10:
        raise BenchFailure("too few phase errors in the measuring window")
    first = int(np.searchsorted(ref_edges, pump_at_s))
    if first >= ref_edges.size:
        raise BenchFailure("no REF edge after the pump start")
    start_error = fb_edges[np.argmin(np.abs(fb_edges - ref_edges[first]))] - ref_edges[first]

    # settling on the oscillator's phase, with the modulator's pattern of whole cycles taken off
    paired = np.argmin(np.abs(ref_edges[None, :] - counted[:, None]), axis=1)
    pattern = (cycles - TARGET_HZ / REF_HZ * (paired - paired[0])) / TARGET_HZ
    oscillator = np.column_stack([ref_edges[paired], counted - ref_edges[paired] - pattern])
    oscillator = oscillator[oscillator[:, 0] >= ref_edges[first]]

    late = (time >= start_s) & (time <= end_s)
    return {
        "freq_err_ppm": measure.ppm_error(slope, TARGET_HZ),
        "freq_ghz": slope / 1e9,
        "phase_error_start_ns": start_error * 1e9,
        "phase_error_end_ns": float(np.mean(judged)) * 1e9,
        "settling_us": (settling_time(oscillator) - ref_edges[first]) * 1e6,
        "vtune_end_v": float(np.mean(data["vtune"][late])),
    }, phase


def oscillator_cycles(time, fmhz):
    """Oscillator cycles run since time[0], from the run's frequency in MHz."""
    frequency = np.asarray(fmhz, dtype=float) * 1e6
    return np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])


def step_response(plain, stepped, step_at_s, advance_s, span_s, grid_s=1e-9):
    """Oscillator phase gained after a REF advance of advance_s at step_at_s, as a fraction of the step.

    plain and stepped are (time, cycles) of two runs that differ only by the step. Their difference
    drops whatever the loop still does from its start, so the step need not wait for full settling."""
    records = []
    for time, cycles in (plain, stepped):
        time = np.asarray(time, dtype=float)
        cycles = np.asarray(cycles, dtype=float)
        if time.shape != cycles.shape or time.ndim != 1 or not np.all(np.isfinite(cycles)):
            raise BenchFailure("phase record must be finite and match its times")
        if not np.all(np.diff(time) > 0):
            raise BenchFailure("phase record needs increasing times")
        if time[0] > step_at_s or time[-1] < step_at_s + span_s:
            raise BenchFailure(f"phase record from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us does not cover "
                               f"the step response")
        records.append((time, cycles))
    if advance_s == 0:
        raise BenchFailure("step response needs a non-zero step")
    grid = step_at_s + np.arange(0.0, span_s + 0.5 * grid_s, grid_s)
    gained = np.interp(grid, *records[1]) - np.interp(grid, *records[0])
    if abs(gained[0]) > 1e-3 * abs(TARGET_HZ * advance_s):
        raise BenchFailure(f"the two runs differ by {gained[0]:.4g} cycles before the step")
    return grid - step_at_s, gained / (TARGET_HZ * advance_s)


def check_reference_step(time, ref, step_at_s, advance_s, vdd, tolerance_s=20e-12):
    """The first REF edge after step_at_s comes advance_s early, and none is lost or added."""
    ref_edges = measure.crossing_times(time, ref, vdd / 2, "rise")
    before = ref_edges[ref_edges < step_at_s]
    after = ref_edges[ref_edges > step_at_s]
    if before.size < 2 or after.size < 2:
        raise BenchFailure(f"REF has too few edges around the step at {step_at_s * 1e6:.4f} us")
    shift = before[-1] + 1 / REF_HZ - after[0]
    if abs(shift - advance_s) > tolerance_s:
        raise BenchFailure(f"REF moved by {shift * 1e12:.0f} ps at the step, not {advance_s * 1e12:.0f} ps")


def settled_step_response(time, cycles, judged_from_s, judged_to_s, step_at_s, advance_s, span_s,
                          grid_s=RESPONSE_GRID_S):
    """Oscillator phase after a REF advance of advance_s at step_at_s, less the straight line fitted to it
    over the judged window, as a fraction of the step."""
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if time.shape != cycles.shape or time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(cycles)):
        raise BenchFailure("phase record must be finite and match its times")
    if not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise BenchFailure("phase record needs increasing times")
    if advance_s == 0:
        raise BenchFailure("step response needs a non-zero step")
    if not judged_from_s < judged_to_s <= step_at_s:
        raise BenchFailure("the judged window must end before the step")
    if time[0] > judged_from_s or time[-1] < step_at_s + span_s:
        raise BenchFailure(f"phase record from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us does not cover "
                           f"the judged window and the step response")

    # trend on an even grid, so the simulator's dense steps at the edges do not weigh more
    window = np.arange(judged_from_s, judged_to_s + 0.5 * grid_s, grid_s)
    slope, offset = np.polyfit(window - judged_to_s, np.interp(window, time, cycles), 1)

    grid = step_at_s + np.arange(0.0, span_s + 0.5 * grid_s, grid_s)
    gained = np.interp(grid, time, cycles) - (offset + slope * (grid - judged_to_s))
    unit = TARGET_HZ * advance_s
    if abs(gained[0]) > ON_TREND * abs(unit):
        raise BenchFailure(f"the phase is {gained[0]:.4g} cycles off its trend at the step")
    return grid - step_at_s, gained / unit


def model_match(model, kv, port_hz, times, response):
    """model_error_pct: the largest gap over the response span between the oscillator phase after a REF
    advance (trend before the step removed, in units of the step) and the linear loop's unit phase-step
    response, in % of the step. The linear loop takes the pump current at the preset trim and the filter
    measured at this corner, the run's Kv at its lock point and its control port pole."""
    try:
        icp = float(model["icp_a"])
        if not np.isfinite(icp) or icp <= 0:
            raise loop_model.ModelFailure(f"pump current {icp!r} A")
        if "rl" in model["filter"]:
            gap = loop_model.model_error_pct(times, response, icp, kv, TARGET_HZ / REF_HZ, model["filter"])
        else:
            gap = loop_model.model_error_pct(times, response, icp, kv, TARGET_HZ / REF_HZ, model["filter"],
                                             port_pole_hz=port_hz)
    except (loop_model.ModelFailure, KeyError, TypeError, ValueError) as problem:
        raise BenchFailure(f"model step response: {problem}") from None
    return gap, icp


def withheld(settled, count_errors):
    """Why the settle run's freq_err_ppm and model_error_pct are not printed, or None when both are."""
    if count_errors:
        return (f"the transistor cycles run miscounted {count_errors} divider cycles, so the behavioural divider "
                "does not stand for it")
    if settled["settling_us"] > settled["judged_from_us"]:
        return (f"the phase error came within {SETTLED_S * 1e12:.0f} ps of its static offset only "
                f"{settled['settling_us']:.2f} us after the pump start, after the judged window began")
    return None


def model_error_figure(settled, model, kv, port_hz):
    """Comment line and model_error_pct of the settle run's closing step."""
    step = settled["step"]
    gap, icp = model_match(model, kv, port_hz, step["times"], step["response"])
    return (f"* model_error_pct: settle run, REF advanced by {STEP_ADVANCE_S * 1e9:.1f} ns at "
            f"{step['step_at'] * 1e6:.3f} us, response over {RESPONSE_S * 1e6:.2f} us less the oscillator phase "
            f"trend of the judged window, against the linear loop with Icp {icp * 1e6:.1f} uA (pump DC at trim "
            f"{PRESET_TRIM}), the lf block's AC fit, Kv and the port "
            f"{'as its R and C on Vtune' if 'rl' in model['filter'] else 'pole'}, all at this corner"), gap


def cycle_figures(time, data, vdd, start_s, model):
    """Reference cycles on transistors with a wrong count, a correction of the wrong sign, or a pump charge
    short of what the pulses ask for. model gives icp_a, bleed_a and the filter at this corner."""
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
    pairs = phase_errors(pfd_ref, pfd_fb)
    for reference, error in pairs:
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

    # pump charge of each judged cycle, from half a nanosecond before its first pfd edge for one REF period
    starts = np.minimum(pairs[:CYCLES, 0], pairs[:CYCLES, 0] + pairs[:CYCLES, 1]) - 0.5e-9
    windows = np.column_stack([starts, starts + 1 / REF_HZ])
    widths, charges = pulse_charges(time, data, windows, model["filter"], model["bleed_a"], vdd)
    wrong_charge, fraction = charge_errors(widths, charges, model["icp_a"])
    figures = {"cycle_errors": wrong_count + wrong_sign + wrong_charge, "count_errors": wrong_count,
               "sign_errors": wrong_sign, "charge_errors": wrong_charge}
    if np.isfinite(fraction):
        figures["charge_fraction_min"] = fraction
    return figures


def window_integral(time, values, start_s, end_s):
    """Integral of values over start_s to end_s, linear between samples."""
    inside = (time > start_s) & (time < end_s)
    points = np.concatenate([[start_s], time[inside], [end_s]])
    return float(np.trapezoid(np.interp(points, time, values), points))


def pulse_charges(time, data, windows, filt, bleed_a, vdd):
    """Net pulse width (UP less DN) and the pump's charge less the bleed's in each (start, end) window.

    The pump's charge is read on its output node, cpout: the charge on C2 and the currents through R to
    the filter's zero and through R3 to Vtune. The bleed counts while bleed and cp_en are both high."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.diff(time) > 0):
        raise BenchFailure("the cycles record needs increasing times")
    try:
        r, c2, r3 = (float(filt[name]) for name in ("r", "c2", "r3"))
        signals = {name: np.asarray(data[name], dtype=float)
                   for name in ("cpout", "zero", "vtune", "up", "dn", "v(bleed)", "v(cp_en)")}
        bleed_a = float(bleed_a)
    except (KeyError, TypeError, ValueError) as problem:
        raise BenchFailure(f"pump charge: missing or garbled input ({problem})") from None
    if not all(np.isfinite(value) and value > 0 for value in (r, c2, r3)) or not np.isfinite(bleed_a):
        raise BenchFailure(f"pump charge: filter r {r}, c2 {c2}, r3 {r3} and bleed {bleed_a} must be finite")
    for name, values in signals.items():
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise BenchFailure(f"pump charge: {name} is not a finite record matching the times")
    windows = np.asarray(windows, dtype=float)
    if windows.size == 0 or windows.min() < time[0] or windows.max() > time[-1]:
        raise BenchFailure("pump charge: a cycle lies outside the cycles record")

    current = (signals["cpout"] - signals["zero"]) / r + (signals["cpout"] - signals["vtune"]) / r3
    bleeding = ((signals["v(bleed)"] > vdd / 2) & (signals["v(cp_en)"] > vdd / 2)).astype(float)
    net = (signals["up"] > vdd / 2).astype(float) - (signals["dn"] > vdd / 2).astype(float)
    widths, charges = [], []
    for start, end in windows:
        stored = c2 * (np.interp(end, time, signals["cpout"]) - np.interp(start, time, signals["cpout"]))
        delivered = stored + window_integral(time, current, start, end)
        charges.append(delivered - bleed_a * window_integral(time, bleeding, start, end))
        widths.append(window_integral(time, net, start, end))
    return np.array(widths), np.array(charges)


def charge_errors(widths, charges, icp_a, fraction=MIN_CHARGE, min_width_s=MIN_NET_PULSE_S):
    """Cycles whose charge has the other sign than the net pulse, or less than fraction of Icp times its
    width, and the smallest such ratio over the judged cycles (nan when none is judged)."""
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    icp_a = float(icp_a)
    if widths.shape != charges.shape or widths.ndim != 1 or widths.size == 0:
        raise BenchFailure("pump charge: widths and charges must be matching, non-empty lists")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(charges))) or not np.isfinite(icp_a) or icp_a <= 0:
        raise BenchFailure("pump charge: a width, a charge or Icp is not finite")
    judged = np.abs(widths) >= min_width_s
    ratios = charges[judged] / (icp_a * widths[judged])
    return int(np.count_nonzero(ratios < fraction)), float(ratios.min()) if ratios.size else float("nan")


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
    top.set_title("settle run: transistor pfd, cp, lf, bias; oscillator and divider behavioural", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def settle_run(setup, times, plot=None):
    """From vmid in the searched band, with FB START_ERROR_S ahead of its lock offset at the pump start,
    then REF advanced by STEP_ADVANCE_S after the judged window."""
    folder, vdd = setup["folder"], setup["vdd"]
    start_hz = float(curve_frequency(setup["curve"], VMID_V))
    ref_delay = reference_delay(start_hz, setup["pump_edge"], LOCK_OFFSET_S - START_ERROR_S)
    judged_to = ref_delay + (setup["pump_edge"] + SETTLE_CYCLES[setup["corner"]]) / REF_HZ
    judged_from = judged_to - JUDGE_S
    step_at = float(step_time(ref_delay, judged_to))
    stop = step_at + RESPONSE_S + RESPONSE_MARGIN_S
    deck = behavioural_deck(setup["header"], setup["netlist"], setup["image"], setup["band"], setup["curve"],
                            setup["port"], VMID_V, ref_delay, stop, "settle.dat", step_at, core=settle_core(folder))
    times["settle"] = run_deck(deck, folder, "settle")
    time, data = load(folder / "settle.dat", BEHAVIOURAL_SAVED)

    # settle figures on the record up to the end of the judged window, as before the step was added
    before = time <= judged_to
    if np.count_nonzero(before) < 2:
        raise BenchFailure(f"the settle record holds nothing before {judged_to * 1e6:.3f} us")
    early_time, early_data = time[before], {name: values[before] for name, values in data.items()}
    pump_at, first = pump_start(early_time, early_data, vdd)
    figures, phase = settle_figures(early_time, early_data, vdd, judged_from, judged_to, pump_at)
    figures["start_ppm"] = measure.ppm_error(start_hz, TARGET_HZ)
    figures["pump_edge_run"] = first
    figures["judged_from_us"] = (judged_from - pump_at) * 1e6

    check_reference_step(time, data["v(ref)"], step_at, STEP_ADVANCE_S, vdd)
    response_times, response = settled_step_response(time, oscillator_cycles(time, data["fmhz"]), judged_from,
                                                     judged_to, step_at, STEP_ADVANCE_S, RESPONSE_S)
    figures["step"] = {"step_at": step_at, "times": response_times, "response": response}
    (folder / "settle_step.json").write_text(json.dumps({
        "step_at": step_at, "judged": [judged_from, judged_to],
        "settled": bool(figures["settling_us"] <= figures["judged_from_us"]),
        "times": response_times.tolist(), "response": response.tolist()}))
    if plot:
        plot_lock(plot, early_time, early_data, phase)
    return figures


def cycles_run(setup, times):
    """Start run of the transistor oscillator and divider, then ten transistor cycles."""
    header, netlist, workdir, vdd = setup["header"], setup["netlist"], setup["workdir"], setup["vdd"]
    began = clock.monotonic()

    # start run to just past the first divider edge that can align REF
    fb_hz = float(curve_frequency(setup["curve"], VMID_V)) / RESET_MODULUS
    run_deck(start_deck(header, netlist, setup["band"], "start.dat", vdd, start_stop(setup["pump_edge"], fb_hz)),
             workdir, "start")
    ref_delay = aligned_reference(workdir, vdd, setup["pump_edge"])
    start = ref_delay + (setup["pump_edge"] - 0.5) / REF_HZ
    stop = ref_delay + (setup["pump_edge"] + CYCLES + 1.5) / REF_HZ
    run_deck(cycles_deck(header, netlist, setup["image"], setup["band"], VMID_V, stop, "cycles.dat", vdd,
                         ref_delay), workdir, "cycles")
    times["cycles"] = clock.monotonic() - began
    time, data = load(workdir / "cycles.dat", WHOLE_SAVED)
    return {"time": time, "data": data, "start": start}


def model_parameters(setup, times):
    """Pump current and bleed at PRESET_TRIM, the filter and the varactor port at this corner, in the bench's
    own run folder."""
    began = clock.monotonic()
    folder = setup["workdir"] / "model"
    folder.mkdir(exist_ok=True)
    loop_model.spice_init(folder)
    try:
        figures = charge_pump.static_figures(setup["header"], setup["netlist"], folder / "pump",
                                             codes=(PRESET_TRIM,))
        icp = float(figures["icp_ua"][PRESET_TRIM]) * 1e-6
        bleed = float(figures["bleed_ua"][PRESET_TRIM]) * 1e-6
    except (RuntimeError, ValueError, OSError, KeyError, TypeError) as problem:
        raise BenchFailure(f"pump at trim {PRESET_TRIM}: {problem}") from None
    if not np.isfinite(icp) or icp <= 0:
        raise BenchFailure(f"pump current {icp!r} A at trim {PRESET_TRIM}")
    if not np.isfinite(bleed):
        raise BenchFailure(f"bleed current {bleed!r} A at trim {PRESET_TRIM}")
    try:
        filter_values = loop_model.measure_filter(setup["header"], setup["netlist"], folder)
    except loop_model.ModelFailure as problem:
        raise BenchFailure(f"filter: {problem}") from None

    # the port comes with the filter, measured with the oscillator attached
    try:
        port = {"rl": float(filter_values["rl"]), "cl": float(filter_values["cl"])}
    except (KeyError, TypeError, ValueError):
        raise BenchFailure("filter: no varactor port (rl and cl) in the lf block's fit") from None
    port_source = "lf block AC with the oscillator attached at this corner (schematic)"
    if not all(np.isfinite(value) and value > 0 for value in port.values()):
        raise BenchFailure(f"varactor port {port}")
    times["model"] = clock.monotonic() - began
    return {"icp_a": icp, "bleed_a": bleed, "filter": filter_values, "port": port,
            "sources": {"pump": f"pump DC at trim {PRESET_TRIM} at this corner (schematic)",
                        "filter": "lf block AC at this corner (schematic)", "port": port_source}}


def trial_run(setup, times):
    """Settle configuration from the lock point with the calibration on, to past its first trim decisions."""
    table = table_constants()
    image = compile_logic(setup["workdir"], "trial", INTEGER_PART=INTEGER_PART, FRAC=FRAC_WORD,
                          ACQUIRE_CYCLES=TRIAL_ACQUIRE, TZC_CYCLES=table["CAL_TZC"], WINDOW=table["CAL_WINDOW"])
    edge = logic_pump_edge(setup["workdir"], setup["band"], TARGET_HZ / RESET_MODULUS,
                           ACQUIRE_CYCLES=TRIAL_ACQUIRE)
    ref_delay = reference_delay(TARGET_HZ, edge, LOCK_OFFSET_S)
    deck = behavioural_deck(setup["header"], setup["netlist"], image, setup["band"], setup["curve"],
                            setup["port"], setup["lock_v"], ref_delay, TRIAL_STOP_S, "trial.dat", calibrate=True)
    times["trial"] = run_deck(deck, setup["folder"], "trial")
    time, data = load(setup["folder"] / "trial.dat", BEHAVIOURAL_SAVED)
    decisions, steps, signs = trial_reads(time, data, setup["vdd"], table["CAL_TZC"], table["CAL_WINDOW"])
    if not decisions:
        raise BenchFailure(f"the trial run reached {TRIAL_STOP_S * 1e6:.1f} us without a trim decision")
    return {"decisions": decisions, "steps": steps, "signs": signs, "tzc": table["CAL_TZC"],
            "window": table["CAL_WINDOW"]}


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def prepare(arguments):
    """Corner files, tuning, control port and pump edge, shared by the runs."""
    if arguments.corner:
        workdir = Path(arguments.out or REPO / "build" / "loop" / arguments.corner).resolve()
        header, netlist = standalone_environment(arguments.corner, workdir)
        header, netlist, workdir = osc.environment(header, netlist, workdir)
    else:
        header, netlist, workdir = osc.environment()
    workdir = Path(workdir).resolve()
    plain = Path(netlist).resolve()
    return {"header": Path(header).resolve(), "netlist": with_kit_cells(plain, workdir),
            "workdir": workdir, "vdd": osc.supply_voltage(header), "folder": behavioural_folder(workdir)}


def tuned(setup, arguments, slots, pool, times):
    saved = setup["workdir"] / "tune.json"
    began = clock.monotonic()
    if arguments.reuse_tune and saved.is_file():
        record = json.loads(saved.read_text())
        band, curve, port = record["band"], np.array(record["curve"]), record["port_hz"]
        at_vmid = {int(key): value for key, value in record["at_vmid"].items()}
    else:
        folder = setup["workdir"] / "tune"
        band, curve, at_vmid, port = tune(setup["header"], setup["netlist"], folder, slots, pool)
        saved.write_text(json.dumps({"band": band, "curve": curve.tolist(), "port_hz": port,
                                     "at_vmid": {str(key): value for key, value in at_vmid.items()}}))
    times["tune"] = clock.monotonic() - began
    lock_v, kv = lock_point(curve)
    setup.update({"band": band, "curve": curve, "port_hz": port, "lock_v": lock_v, "kv": kv, "at_vmid": at_vmid})


def bench(arguments):
    began = clock.monotonic()
    runs = set(arguments.runs.split(","))
    unknown = runs - {"settle", "cycles", "trial"}
    if unknown:
        raise BenchFailure(f"unknown runs {sorted(unknown)}")
    corner_name = os.environ.get("SIGNOFF_CORNER", arguments.corner)
    if corner_name not in CORNERS:
        raise BenchFailure(f"unknown corner {corner_name!r}")
    setup = prepare(arguments)
    setup["corner"] = corner_name
    times, lines, figures = {}, [], {}
    slots = Slots(arguments.jobs)

    with ThreadPoolExecutor(max_workers=8) as pool:
        # the pump and filter need no band, so they take a slot during the band search
        model_job = pool.submit(slots.run, 1, model_parameters, setup, times)
        tuned(setup, arguments, slots, pool, times)
        lines.append(f"* band {setup['band']} as the band search picks it from the frequencies at vmid ("
                     + ", ".join(f"band {band} {frequency / 1e9:.4f} GHz"
                                 for band, frequency in sorted(setup["at_vmid"].items())) + ")")
        lines.append("* osc bench curve (V, GHz): " + ", ".join(f"{point:.2f} {frequency / 1e9:.4f}"
                                                              for point, frequency in setup["curve"])
                     + f"; lock {setup['lock_v']:.4f} V, Kv {setup['kv'] / 1e6:.1f} MHz/V; control port pole "
                     f"{setup['port_hz'] / 1e6:.2f} MHz")

        setup["image"] = compile_logic(setup["workdir"], "settle", INTEGER_PART=INTEGER_PART, FRAC=FRAC_WORD,
                                       ACQUIRE_CYCLES=ACQUIRE_CYCLES)
        setup["pump_edge"] = logic_pump_edge(setup["workdir"], setup["band"],
                                             float(curve_frequency(setup["curve"], VMID_V)) / RESET_MODULUS)

        # the settle and trial decks carry the varactor port, so the model's parameters come first
        jobs = {}
        if "cycles" in runs:
            jobs["cycles"] = pool.submit(slots.run, 1, cycles_run, setup, times)
        model = model_job.result()
        setup["port"] = model["port"]
        lines.append(f"* varactor port on Vtune: {model['port']['rl'] / 1e3:.3f} kOhm and "
                     f"{model['port']['cl'] * 1e12:.3f} pF ({model['sources']['port']})")
        if "settle" in runs:
            jobs["settle"] = pool.submit(slots.run, 1, settle_run, setup, times, arguments.plot)
        if "trial" in runs and corner_name == "tt":
            jobs["trial"] = pool.submit(slots.run, 1, trial_run, setup, times)
        results = {name: job.result() for name, job in jobs.items()}
        results["model"] = model

    if "cycles" in results:
        record = results["cycles"]
        results["cycles"] = cycle_figures(record["time"], record["data"], setup["vdd"], record["start"], model)
    counts_wrong = results.get("cycles", {}).get("count_errors", 0)
    if "settle" in results:
        settled = results["settle"]
        lines.append(f"* settle run: from vmid ({settled['start_ppm']:+.0f} ppm), pump from REF edge "
                     f"{settled['pump_edge_run']} (logic alone: {setup['pump_edge']}), phase error "
                     f"{settled['phase_error_start_ns']:.3f} ns there, judged over the last {JUDGE_S * 1e6:.0f} us "
                     f"from {settled['judged_from_us']:.2f} us after the pump start")
        start_error = abs(settled["phase_error_start_ns"] * 1e-9 - LOCK_OFFSET_S)
        if settled["pump_edge_run"] != setup["pump_edge"] or start_error < MIN_START_ERROR_S:
            raise BenchFailure(f"the settle run started the pump at REF edge {settled['pump_edge_run']} with "
                               f"{start_error * 1e9:.3f} ns of phase error, not at edge {setup['pump_edge']} with "
                               f"{MIN_START_ERROR_S * 1e9:.1f} ns or more")
        reason = withheld(settled, counts_wrong)
        if reason:
            lines.append(f"* freq_err_ppm and model_error_pct are not printed: {reason}")
        else:
            figures["freq_err_ppm"] = settled["freq_err_ppm"]
            line, figures["model_error_pct"] = model_error_figure(settled, results["model"], setup["kv"],
                                                                  setup["port_hz"])
            lines.append(line)
        for name in ("freq_ghz", "phase_error_start_ns", "phase_error_end_ns", "settling_us", "vtune_end_v"):
            figures[name] = settled[name]

    if "cycles" in results:
        figures.update(results["cycles"])

    if "trial" in results:
        trial = results["trial"]
        lines.append(f"* trial run: {len(trial['steps'])} steps; pfd sign at the REF edges within {trial['window']} "
                     f"of t_zc = {trial['tzc']} cycles after the first step (1 = FB leads): "
                     f"{''.join(map(str, trial['signs'])) or 'none'}")
        lines.append("* trial decisions of the logic (1 = loop gain too high): "
                     + ", ".join(f"{sign} at {edge * 1e6:.2f} us" for edge, sign in trial["decisions"]))
        figures["trial_decisions"] = len(trial["decisions"])

    lines.append(f"* runs made: {', '.join(sorted(results))}. freq_err_ppm, model_error_pct and the phase errors "
                 "come from the settle run (transistor bias, pfd, cp, lf and buffers; behavioural "
                 "oscillator and divider); cycle_errors from the cycles run (whole loop on transistors); all on "
                 "schematics")
    lines.append("* run times (s): " + ", ".join(f"{name} {value:.0f}" for name, value in times.items())
                 + f"; bench {clock.monotonic() - began:.0f}")
    return lines, figures


def main():
    parser = argparse.ArgumentParser(description="closed-loop settle, cycles and trial runs")
    parser.add_argument("--corner", help="run outside the sign-off tool at this corner")
    parser.add_argument("--out", help="run folder outside the sign-off tool")
    parser.add_argument("--plot", metavar="PATH", help="draw the settle run to a PNG")
    parser.add_argument("--runs", default="settle,cycles", help="comma-separated runs, of settle, cycles "
                        "and trial")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--reuse-tune", action="store_true", help="take the tuning of the last run in this folder")
    arguments = parser.parse_args()
    try:
        lines, figures = bench(arguments)
    except (BenchFailure, osc.BenchFailure, ValueError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
