#!/usr/bin/env python3
# ------------------------------------------------------------------
# div.py  Divider speed, count, delay and power testbench
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import osc  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
DIVIDER_SOURCE = REPO / "blocks" / "divider.spice"
MODULATOR_SOURCE = REPO / "rtl" / "mash21.sv"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
REQUIRED_CELLS = ("bias", "div23_cml", "div23_tspc", "vco", "lf", "obuf", "vreg")

# ------------------------------------------------------------------
# Clock from the oscillator
# ------------------------------------------------------------------
# The divider is clocked at the smallest tank swing that the loop can
# meet. The tank's parallel resistance goes as Q times omega L, and in
# band 7 every bank switch is on and loads the tank, so the swing is
# lowest in band 7 at the low end of the tuning range, below every band
# that the band search tries at vmid and every point of the lock range.
# At ss this bench's osc point gave 0.869 V differential peak in band 7
# at 0.3 V, against 0.933 V at 0.9 V and 0.881 to 1.075 V in bands 6, 3
# and 0 (schematic).
DRIVE_BAND = 7
DRIVE_VTUNE = osc.VTUNE_LOW
# Band 0 has every bank switch off, so at vmid it is the highest
# frequency that the band search makes the divider count.
TOP_BAND = 0
# With the coil's 1 nH a side, each tank side holds about 1.6 pF at
# 4 GHz, 25 ohm, which is what the cell's switching current sees. The
# swing and common mode are read with the cell and buffer on the tank,
# so the drop across 25 ohm can only lower the cell's clock.
TANK_SOURCE_OHM = 25
WIRE_F = 10e-15

# ------------------------------------------------------------------
# Stimulus and search settings
# ------------------------------------------------------------------
STEPS_PER_CYCLE = 50
# The count runs of the chain and of one TSPC cell take 20 steps a clock
# cycle. Against 50 steps (extracted cells, fixed 0.4342 V drive, 4 ns
# start, whole runs two at a time) every hold passed or failed alike in
# the chain at tt 4.7, 4.8 and 5.0 GHz, ss 3.5 and 3.6 GHz and ff 5.5 GHz,
# and in one TSPC cell at tt 4.0 and 6.0 GHz and ss 2.4 and 3.6 GHz.
# Output edges before the first miscount were within 7.3 ps in the chain
# and 1.7 ps in the TSPC cell, and a chain point took 35 to 47 s rather
# than 66 to 79 s. With 16 steps the chain's edges moved by up to 15.9 ps
# at ss 3.6 GHz.
COUNT_STEPS_PER_CYCLE = 20
# TSPC runs below these clocks step as at them, for their 50 ps clock edges.
# The slow run's 33 ps step is that of 600 MHz at 50 steps, which gave the
# counts of 2 GHz steps at ss with every output edge 2.2 ps later. An 83 ps
# step moved its edges by 26 ps (extracted cell).
TSPC_STEP_HZ = 2e9
SLOW_STEP_HZ = 1.5e9
TSPC_SLOW_HZ = 150e6
# The chain's output counts right from its first edge, 1.4 ns into the run
# at tt 4.7 GHz, and a 2 ns start gave the hold verdicts of a 4 ns start at
# tt 4.7 and ss 3.6 GHz (extracted cells).
START_S = 2e-9
WARM_PERIODS = 2
COUNTED_PERIODS = 4
# The chain's holds skip one output period and count two, 4.5 output
# periods a modulus against 7.5. Judged so, every chain run of the CI check
# of commit c5bc6a1 (extracted cells, ss, tt and ff, 2.0 to 6.0 GHz) kept
# its verdict, each miss showing in the two periods counted. With the short
# holds the chain passed tt 2.0 to 4.5 GHz and ff 2.0 to 6.0 GHz and missed
# tt 4.6 and 4.7 GHz, as before, in 2,239 time points at ff 4.7 GHz against
# 3,556. The TSPC runs keep the long holds: the cell's P took two output
# periods to act at tt 5.0 GHz, and its miss at tt 6.0 GHz came in the
# fourth period.
CHAIN_WARM_PERIODS = 1
CHAIN_COUNTED_PERIODS = 2
CHAIN_MODULI = (4, 5, 6, 7)
TSPC_MODULI = (2, 3)
P_EDGE_S = 20e-12
DONE_MARK = "@@div-done"
NGSPICE_ERROR = re.compile(r"\berror\b|timestep too small|aborted", re.IGNORECASE)
DELAY_HZ = 4.0e9
DELAY_MODULUS = 26

# ------------------------------------------------------------------
# Speed scans
# ------------------------------------------------------------------
# The scans rise from a low start and stop at the first failure, because
# a cell can fail in a window below frequencies where it passes. The CML
# cell's own bench on its first extracted layout (0.4 V a side through
# 50 ohm) missed 3.6 and 3.8 GHz and passed 4.0 to 5.0 at ss, and missed
# 4.8 and 5.0 and passed 5.5 to 7.0 at tt. Grids are in MHz. The chain
# grid steps by 0.1 GHz from 3.5 to 5.0 GHz around the 4.7 GHz row and
# ends at 6.0 GHz, which is reported as the top of the scan. No row
# judges the TSPC scan, so its grid is coarse, with 2.4 GHz among its
# points.
CHAIN_GRID_MHZ = (2000, 3000) + tuple(range(3500, 5001, 100)) + (5250, 5500, 6000)
TSPC_GRID_MHZ = (1000, 2000, 2400, 2800, 3200, 3600, 4000, 4500, 5000, 6000)
SCAN_AHEAD = 2

# ------------------------------------------------------------------
# Modulator run
# ------------------------------------------------------------------
# mash21 is clocked by the divider's fb through d_cosim, as in the loop.
# The modulus moves by -3 to +4 about the word's integer part, so no
# single word gives both 23 and 31, and the word is loaded from 26.15 to
# 27.3333 (3.92 and 4.10 GHz) at fb edge 100. The seed was
# picked from 200 tried in Icarus, so that every modulus comes at least
# twice in the 200 judged cycles.
MASH_HZ = 4.1e9
MASH_CYCLES = 200
FIRST_WORD = (26 << 20) + 157286
SECOND_WORD = (27 << 20) + 349525
SWITCH_EDGE = 100
DITHER_SEED = 950281
MASH_MODULI = tuple(range(23, 32))
RESET_MODULUS = 26
LOGIC_DELAY_S = 1e-9
RELEASE_S = 3e-9
# P is checked 1.5 ns after the fb edge that changed it and 50 ps before
# the edge at which the divider takes it.
WORD_SETTLED_S = 1.5e-9
WORD_TAKEN_S = 50e-12
CHUNK_CYCLES = 25
# d_cosim lowers ngspice's truncation tolerance to 1, so the run sets it
# back to its default of 7 and keeps accuracy by the step. At ss, 4.1 GHz
# and a 0.4 V clock, 12 steps a cycle gave the counts of 50 steps over 21
# divider cycles, 6 of them miscounted, with fb edges within 8.3 ps, in
# 59 s rather than 171 s (schematic, trtol 7 in both). With the drawn
# cells at ss, 8 steps gave the counts of 12 over 42 cycles, 14 of them
# miscounted, in 160 s rather than 195 s, but moved fb edges by up to
# 11.9 ps against the 50 ps by which P must lead its edge, so 12 are kept
# (extracted dividers, 0.4342 V clock).
MASH_STEPS_PER_CYCLE = 12


class BenchFailure(Exception):
    pass


# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------

def environment():
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    workdir = Path(os.environ.get("SIGNOFF_DIR", "") or ".")
    for label, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise BenchFailure(f"{label} file not found: '{path}'")
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    if not init.exists():
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        lines += [f"osdi {osdi / model}" for model in OSDI_MODELS]
        init.write_text("\n".join(lines) + "\n")
    return header, netlist, workdir


def subcircuits(path):
    text = Path(path).read_text()
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def supply_voltage(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchFailure(f"no '.param vdd' in {header}")
    return float(match.group(1))


class Setup:
    def __init__(self):
        self.header, self.netlist, self.workdir = environment()
        self.vdd = supply_voltage(self.header)
        self.cells = subcircuits(self.netlist)
        missing = [cell for cell in REQUIRED_CELLS if cell not in self.cells]
        if missing:
            raise BenchFailure(f"netlist {self.netlist} lacks {', '.join(missing)}")
        self.drive = None

    def includes(self, with_divider=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if "sg13g2_buf_4" not in self.cells:
            lines.append(f".include {STDCELLS}")
        if with_divider and "divider" not in self.cells:
            lines.append(f".include {DIVIDER_SOURCE}")
        return "\n".join(lines)

    def bias(self):
        # other outputs loaded by the diodes they see in the loop
        return """Xbias vsup 0 vsup 0 icp ivco idiv iobuf vmid vvar bias
XMcp  icp   icp   0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMvco ivco  ivco  0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
XMob  iobuf iobuf 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
Vib   idiv  ib    0"""

    def tank(self, freq):
        if self.drive is None:
            raise BenchFailure("the tank's swing has not been measured")
        amplitude, common = self.drive
        return f"""Vtp sp 0 dc {common:.6g} sin({common:.6g} {amplitude:.6g} {freq} 0 0 0)
Vtn sn 0 dc {common:.6g} sin({common:.6g} {amplitude:.6g} {freq} 0 0 180)
Rtp sp inp {TANK_SOURCE_OHM}
Rtn sn inn {TANK_SOURCE_OHM}
Ctp inp 0 {WIRE_F:.3g}
Ctn inn 0 {WIRE_F:.3g}"""


def simulate(setup, deck, name):
    deck_file = setup.workdir / f"{name}.cir"
    log_file = setup.workdir / f"{name}.log"
    data_file = setup.workdir / f"{name}.txt"
    if data_file.exists():
        data_file.unlink()
    deck_file.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=setup.workdir,
                            capture_output=True, text=True)
    log_file.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data_file.is_file():
        raise BenchFailure(f"ngspice failed on {deck_file} (exit {result.returncode}), see {log_file}")
    try:
        return measure.read_wrdata(data_file)
    except ValueError as exc:
        raise BenchFailure(str(exc)) from None


def transient(period, stop, vectors, name, steps=STEPS_PER_CYCLE):
    # With the drawn cells the whole divider and bias block find no
    # operating point at tt on the sparse solver, nor at ss_cold on it or
    # on KLU. A 1 Gohm shunt at every node lets the sparse solver find one
    # at tt, ff and ss_cold, and at ss gave the delay and power of the run
    # without it (990.8 ps, 2.318 mW against 2.317 mW, extracted dividers,
    # 0.4314 V clock).
    return f""".option method=trap rshunt=1e9
.tran {period / steps:.4g} {stop:.6g} 0 {period / steps:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {' '.join(vectors)}
.endc
.end
"""


def stepped_transient(period, stop, steps=COUNT_STEPS_PER_CYCLE):
    # The count runs take the same 1 Gohm shunt: with the merged fingers of
    # the drawn cells the lone TSPC cell at 1 GHz found no operating point at
    # ss without it (CI of commit 9000cc9) and finds it with it.
    step = period / steps
    return f""".option method=trap rshunt=1e9
.tran {step:.4g} {stop:.9g} 0 {step:.4g}
.end
"""


def holds(moduli, period, warm=None, counted=None):
    """(start, end) of each modulus in a stepped run, in run order.

    The first hold also covers the start-up time. Each hold has room for the
    period that straddles its start, its warm-up and counted periods and half
    an output period to spare. The moduli must rise from hold to hold, so that
    the straddling period is never longer than the new modulus.
    """
    if any(later <= earlier for earlier, later in zip(moduli, moduli[1:])):
        raise ValueError(f"moduli {moduli} do not rise from hold to hold")
    warm = WARM_PERIODS if warm is None else warm
    counted = COUNTED_PERIODS if counted is None else counted
    spans = []
    start = 0.0
    for index, modulus in enumerate(moduli):
        after = START_S if index == 0 else start
        end = after + (warm + counted + 1.5) * modulus * period
        spans.append((after, end))
        start = end
    return spans


def stepped_source(name, node, moduli, base, bit, spans, vdd):
    """PWL source for one P bit, stepped at the end of every hold."""
    levels = [vdd * (((modulus - base) >> bit) & 1) for modulus in moduli]
    points = [f"0 {levels[0]}"]
    for (_, end), before, after in zip(spans, levels, levels[1:]):
        points.append(f"{end:.6g} {before} {end + P_EDGE_S:.6g} {after}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def stepped_counts_correct(time, clock, output, level, moduli, spans, periods, warm=None):
    """Every counted output period of every hold spans exactly its modulus.

    Output edges up to each hold's start are left out, as are the first
    warm edges after it, so the period in which P changed and the
    periods that settle the new modulus are never counted. Periods are
    rounded rather than edges counted between output edges, so a
    pattern-dependent output delay near a clock edge is not taken for a
    miscount. The clock edges in each span must add up as well.
    """
    warm = WARM_PERIODS if warm is None else warm
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[-1] < spans[-1][1] * (1 - 1e-6):
        last = time[-1] if time.size else float("nan")
        raise ValueError(f"record ends at {last:.6g} s, before the last hold's end "
                         f"{spans[-1][1]:.6g} s")
    clock_edges = measure.crossing_times(time, clock, 0.0, "rise")
    output_edges = measure.crossing_times(time, output, level, "rise")
    if clock_edges.size < 3:
        return False
    clock_period = float(np.mean(np.diff(clock_edges)))

    for modulus, (start, end) in zip(moduli, spans):
        edges = output_edges[(output_edges > start) & (output_edges <= end)]
        edges = edges[warm:]
        edges = edges[edges <= clock_edges[-1]]
        if edges.size < periods + 1 or clock_edges[0] > edges[0]:
            return False
        cycles = np.rint(np.diff(edges) / clock_period).astype(int)
        total = int(np.sum(measure.cycle_counts(clock_edges, edges)))
        if not (np.all(cycles == modulus) and total == modulus * cycles.size):
            return False
    return True


def stepped_run(setup, deck, name, vectors, clock, output, moduli, spans,
                warm=None, counted=None):
    """Counts of a P-stepped transient, judged at the end of every hold.

    ngspice runs in pipe mode and stops at each hold's end, so a run that has
    miscounted is ended there rather than simulated to its last modulus.
    """
    counted = COUNTED_PERIODS if counted is None else counted
    deck_file = setup.workdir / f"{name}.cir"
    log_file = setup.workdir / f"{name}.log"
    data_file = setup.workdir / f"{name}.txt"
    if data_file.exists():
        data_file.unlink()
    deck_file.write_text(deck)
    with open(log_file, "w") as log:
        process = subprocess.Popen(["ngspice", "-p", deck_file.name], cwd=setup.workdir,
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        try:
            send(process, log, ["set wr_singlescale", "set wr_vecnames"], log_file)
            for count, (_, end) in enumerate(spans, start=1):
                commands = ["delete all"] if count > 1 else []
                if count < len(spans):
                    commands.append(f"stop when time > {end:.9g}")
                commands.append("resume" if count > 1 else "run")
                commands.append(f"wrdata {data_file.name} {' '.join(vectors)}")
                send(process, log, commands, log_file)
                try:
                    time, v = measure.read_wrdata(data_file)
                    correct = stepped_counts_correct(time, clock(v), v[output], setup.vdd / 2,
                                                     moduli[:count], spans[:count],
                                                     counted, warm)
                except (ValueError, KeyError) as exc:
                    raise BenchFailure(f"{data_file}: {exc}") from None
                if not correct:
                    return False
            return True
        finally:
            finish(process)


def send(process, log, commands, log_file):
    process.stdin.write("\n".join(commands) + f"\necho {DONE_MARK}\n")
    process.stdin.flush()
    while True:
        line = process.stdout.readline()
        if not line:
            raise BenchFailure(f"ngspice ended during '{commands[-1]}', see {log_file}")
        if line.strip() == DONE_MARK:
            return
        log.write(line)
        if NGSPICE_ERROR.search(line):
            raise BenchFailure(f"ngspice: {line.strip()}, see {log_file}")


def finish(process):
    try:
        process.stdin.write("quit\n")
        process.stdin.close()
    except OSError:
        pass
    try:
        process.wait(timeout=30)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()


# ------------------------------------------------------------------
# First two cells
# ------------------------------------------------------------------

def scan_name(prefix, freq):
    return f"{prefix}_{round(freq / 1e6)}m"


def chain_all_moduli(setup, freq, name="chain"):
    """First two cells through moduli 4 to 7 in one run, P stepped."""
    period = 1 / freq
    spans = holds(CHAIN_MODULI, period, CHAIN_WARM_PERIODS, CHAIN_COUNTED_PERIODS)
    vectors = ["v(inp)", "v(inn)", "v(fo2)"]
    deck = f"""* first two divider cells at {freq / 1e9:.3f} GHz, moduli {CHAIN_MODULI[0]} to {CHAIN_MODULI[-1]}
{setup.includes()}
Vdd  vdd  0 {setup.vdd}
Vsup vsup 0 {setup.vdd}
{stepped_source("Vp0", "p0s", CHAIN_MODULI, 4, 0, spans, setup.vdd)}
{stepped_source("Vp1", "p1s", CHAIN_MODULI, 4, 1, spans, setup.vdd)}
Rp0  p0s  p0 1k
Rp1  p1s  p1 1k
{setup.bias()}
{setup.tank(freq)}
X1 vdd 0 inp inn mod1 p0 ib fo1 mod0 div23_cml
X2 vdd 0 fo1 vdd p1 fo2 mod1 div23_tspc
X3 vdd 0 fo2 vdd 0 fo3 mod2 div23_tspc
Cw1 fo1  0 3.4f
Cw2 fo2  0 3.4f
Cw3 mod1 0 2.2f
{stepped_transient(period, spans[-1][1])}"""
    return stepped_run(setup, deck, name, vectors, lambda v: v["v(inp)"] - v["v(inn)"], "v(fo2)",
                       CHAIN_MODULI, spans, CHAIN_WARM_PERIODS, CHAIN_COUNTED_PERIODS)


# ------------------------------------------------------------------
# One TSPC cell
# ------------------------------------------------------------------

def tspc_both_moduli(setup, freq, name="tspc", step_hz=TSPC_STEP_HZ):
    """One TSPC cell through moduli 2 and 3 in one run, P stepped."""
    period = 1 / freq
    spans = holds(TSPC_MODULI, period)
    vectors = ["v(fi)", "v(fo)"]
    edge = min(period / 10, 50e-12)
    deck = f"""* one TSPC cell at {freq / 1e9:.3f} GHz, moduli {TSPC_MODULI[0]} and {TSPC_MODULI[-1]}
{setup.includes()}
Vdd  vdd  0 {setup.vdd}
Vsup vsup 0 {setup.vdd}
{stepped_source("Vp", "ps", TSPC_MODULI, 2, 0, spans, setup.vdd)}
Rp   ps   p 1k
Vck  ck0  0 pulse(0 {setup.vdd} {period / 2:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})
Rck  ck0  ck1 200
X0a  ck2  ck1 vsup 0 sg13g2_inv_4
X0b  fi   ck2 vsup 0 sg13g2_inv_4
X1 vdd 0 fi vdd p fo mod0 div23_tspc
X2 vdd 0 fo vdd 0 fo2 mod1 div23_tspc
Cw1 fi 0 3.4f
Cw2 fo 0 3.4f
{stepped_transient(min(period, 1 / step_hz), spans[-1][1])}"""
    return stepped_run(setup, deck, name, vectors, lambda v: v["v(fi)"] - setup.vdd / 2, "v(fo)",
                       TSPC_MODULI, spans)


def grid_hz(grid_mhz):
    return [mhz * 1e6 for mhz in grid_mhz]


def scan_lines(figure, best, grid):
    """The scan's figure, and a note when it passed at the top of its grid."""
    lines = [f"{figure} = {best / 1e9:.3f}"]
    if best >= grid[-1]:
        lines.append(f"{figure} is the top of the scan, {grid[-1] / 1e9:.3f} GHz, "
                     "and every point up to it passed")
    return lines


def highest_correct(check, grid, pool=None, ahead=SCAN_AHEAD):
    """Last grid point before the first that fails; zero when the first fails.

    With a pool, up to `ahead` points run at once in rising order. Points
    queued past the first failure are cancelled, and one already running
    is left to finish and is not read.
    """
    grid = list(grid)
    if not grid or any(later <= earlier for earlier, later in zip(grid, grid[1:])):
        raise ValueError(f"scan grid {grid} does not rise")
    if pool is None:
        best = 0.0
        for freq in grid:
            if not check(freq):
                return best
            best = freq
        return best

    pending = {}
    queued = 0
    best = 0.0
    try:
        for index, freq in enumerate(grid):
            while queued < len(grid) and queued < index + max(1, ahead):
                pending[queued] = pool.submit(check, grid[queued])
                queued += 1
            if not pending.pop(index).result():
                return best
            best = freq
        return best
    finally:
        for future in pending.values():
            future.cancel()


# ------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------

def tank_drive(time, tankp, tankn, settle_s):
    """Amplitude of each tank side and their common mode, after settle_s."""
    time = np.asarray(time, dtype=float)
    late = time >= settle_s
    if np.count_nonzero(late) < 10:
        raise BenchFailure(f"tank record ends before {settle_s:.3g} s")
    tankp = np.asarray(tankp, dtype=float)[late]
    tankn = np.asarray(tankn, dtype=float)[late]
    differential = tankp - tankn
    edges = measure.crossing_times(time[late], differential, 0.0, "rise")
    if edges.size < 5:
        raise BenchFailure(f"tank gives {edges.size} rising crossings after {settle_s:.3g} s")
    amplitude = 0.25 * (differential.max() - differential.min())
    common = float(np.mean(0.5 * (tankp + tankn)))
    return float(amplitude), common


def vmid_deck(setup):
    return f"""* vtune forced to vmid by the filter
{setup.includes()}
Vsup vsup 0 {setup.vdd}
{setup.bias()}
Xlf vsup 0 cpout vtune vsup 0 vmid lf
Cwt vtune 0 {WIRE_F:.3g}
.control
op
print v(vtune)
quit
.endc
.end
"""


def read_vmid(text):
    match = re.search(r"^\s*v\(vtune\)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchFailure("no v(vtune) in the vmid run's output")
    value = float(match.group(1))
    if not 0.1 < value < 1.1:
        raise BenchFailure(f"vmid of {value:.4g} V is outside 0.1 to 1.1 V")
    return value


def vmid_voltage(setup):
    deck_file = setup.workdir / "vmid.cir"
    deck_file.write_text(vmid_deck(setup))
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=setup.workdir,
                            capture_output=True, text=True)
    (setup.workdir / "vmid.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchFailure(f"ngspice failed on {deck_file} (exit {result.returncode})")
    return read_vmid(result.stdout)


def oscillator_point(setup, band, vtune):
    try:
        return osc.run_point(band, vtune, setup.header, setup.netlist, setup.workdir)
    except osc.BenchFailure as exc:
        raise BenchFailure(f"oscillator band {band} at {vtune:.3f} V: {exc}") from None


def measure_drive(setup):
    point = oscillator_point(setup, DRIVE_BAND, DRIVE_VTUNE)
    try:
        time, v = measure.read_wrdata(point["data_file"], ["v(tankp)", "v(tankn)"])
    except ValueError as exc:
        raise BenchFailure(str(exc)) from None
    return tank_drive(time, v["v(tankp)"], v["v(tankn)"], osc.SETTLE_S)


def band_search_top(setup):
    return oscillator_point(setup, TOP_BAND, vmid_voltage(setup))["frequency_hz"]


# ------------------------------------------------------------------
# Whole divider
# ------------------------------------------------------------------

def divider_deck(setup, freq, stop, name, steps=STEPS_PER_CYCLE):
    bits = DELAY_MODULUS - 16
    program = "\n".join(f"Vp{k} p{k}s 0 {setup.vdd * ((bits >> k) & 1)}\nRp{k} p{k}s p{k} 1k"
                        for k in range(4))
    period = 1 / freq
    vectors = ["v(inp)", "v(inn)", "v(fb)", "v(xdiv.fo1)", "v(xdiv.fo2)", "v(xdiv.fo3)",
               "v(xdiv.mod3)", "i(Vdd)", "i(Vib)"]
    return f"""* whole divider at {freq / 1e9:.3f} GHz
{setup.includes(with_divider=True)}
Vdd  vdd  0 {setup.vdd}
Vsup vsup 0 {setup.vdd}
{setup.bias()}
{setup.tank(freq)}
{program}
Xdiv vdd 0 inp inn p0 p1 p2 p3 ib fb divider
Cfb  fb 0 20f
{transient(period, stop, vectors, name, steps)}"""


def delay_and_power(setup):
    period = 1 / DELAY_HZ
    stop = (WARM_PERIODS + 4) * DELAY_MODULUS * period
    time, v = simulate(setup, divider_deck(setup, DELAY_HZ, stop, "delay"), "delay")
    level = setup.vdd / 2
    clock_edges = measure.crossing_times(time, v["v(inp)"] - v["v(inn)"], 0.0, "rise")
    stages = [clock_edges] + [measure.crossing_times(time, v[f"v(xdiv.fo{k})"], level, "rise")
                              for k in range(1, 4)]
    stages.append(measure.crossing_times(time, v["v(xdiv.mod3)"], level, "fall"))
    fb_edges = measure.crossing_times(time, v["v(fb)"], level, "rise")
    if fb_edges.size < WARM_PERIODS + 3:
        raise BenchFailure("whole divider gives no fb edges at the delay point")
    clock_period = float(np.mean(np.diff(clock_edges)))
    counts = np.rint(np.diff(fb_edges[WARM_PERIODS:]) / clock_period).astype(int)
    if not np.all(counts == DELAY_MODULUS):
        raise BenchFailure(f"whole divider counts {counts.tolist()} at modulus {DELAY_MODULUS}")

    # Each edge goes back to the latest edge of the stage before it, since
    # every stage is faster than its own input period.
    delays = []
    for edge in fb_edges[WARM_PERIODS:]:
        total = 0.0
        for earlier in reversed(stages):
            before = earlier[earlier < edge]
            total += edge - before[-1]
            edge = before[-1]
        delays.append(total)

    start, end = fb_edges[WARM_PERIODS], fb_edges[-1]
    window = (time >= start) & (time <= end)
    supply = np.trapezoid(-v["i(Vdd)"][window], time[window]) / (end - start)
    bias = abs(np.trapezoid(v["i(Vib)"][window], time[window]) / (end - start))
    return float(np.mean(delays)), setup.vdd * (supply + bias)


# ------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------

def modulator_source():
    return f"""`timescale 1ns/1ps
// div_mash.sv  mash21 clocked by fb, word loaded once
module div_mash (
    input  logic [1:0] din,
    output logic [3:0] dout
);
    logic               fb;
    logic               rstn;
    logic [7:0]         edges;
    logic               range_error;
    logic signed [23:0] mash_err;

    assign {{fb, rstn}} = din;

    always_ff @(posedge fb or negedge rstn)
        if (!rstn)
            edges <= '0;
        else if (edges != 8'hff)
            edges <= edges + 8'd1;

    mash21 #(
        .LFSR_SEED  (23'd{DITHER_SEED}),
        .RESET_WORD (25'd{FIRST_WORD})
    ) modulator (
        .clk         (fb),
        .rst_n       (rstn),
        .fall_rst_n  (rstn),
        .word_new    (25'd{SECOND_WORD}),
        .word_load   (edges == 8'd{SWITCH_EDGE}),
        .dither_next (1'b1),
        .hold        (1'b0),
        .step_on     (1'b0),
        .step_frac   (21'sd0),
        .p           (dout),
        .range_error (range_error),
        .mash_err    (mash_err)
    );
endmodule
"""


def words_source(count):
    return f"""`timescale 1ns/1ps
module div_mash_words;
    logic       fb = 1'b0;
    logic       rstn = 1'b1;
    logic [3:0] p;

    div_mash modulator (.din({{fb, rstn}}), .dout(p));

    initial begin
        #1 rstn = 1'b0;
        #1 rstn = 1'b1;
        repeat ({count}) begin
            #3 fb = 1'b1;
            #1 $display("word %0d", p);
            #2 fb = 1'b0;
        end
        $finish;
    end
endmodule
"""


def compile_verilog(workdir, top, sources, image):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchFailure(f"iverilog failed on {top}: {result.stderr.strip()[:2000]}")
    return image


def read_words(text, count):
    """P after each fb edge, from the Icarus run's 'word N' lines."""
    words = []
    for line in text.splitlines():
        if not line.startswith("word"):
            continue
        match = re.fullmatch(r"word (\d+)", line.strip())
        if not match or int(match.group(1)) > 15:
            raise BenchFailure(f"unreadable modulator output line '{line.strip()}'")
        words.append(int(match.group(1)))
    if len(words) != count:
        raise BenchFailure(f"modulator gave {len(words)} words, {count} expected")
    return words


def modulator(workdir):
    """Icarus image of the modulator and its words after each fb edge."""
    source = workdir / "div_mash.sv"
    source.write_text(modulator_source())
    image = compile_verilog(workdir, "div_mash", [source, MODULATOR_SOURCE], workdir / "div_mash.vvp")

    count = MASH_CYCLES + 2
    bench = workdir / "div_mash_words.sv"
    bench.write_text(words_source(count))
    words_image = compile_verilog(workdir, "div_mash_words", [bench, source, MODULATOR_SOURCE],
                                  workdir / "div_mash_words.vvp")
    result = subprocess.run(["vvp", "-n", str(words_image)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchFailure(f"vvp failed on {words_image}: {result.stderr.strip()[:2000]}")
    words = read_words(result.stdout, count)
    missing = sorted(set(MASH_MODULI) - {16 + word for word in words[:MASH_CYCLES]})
    if missing:
        raise BenchFailure(f"the modulator's first {MASH_CYCLES} words miss moduli {missing}")
    return image, words


def mash_deck(setup, freq, image, stop):
    step = 1 / freq / MASH_STEPS_PER_CYCLE
    loads = "\n".join(f"Xbp{k} p{k}i p{k} vsup 0 sg13g2_buf_1\nCwp{k} p{k}i 0 {WIRE_F:.3g}"
                      for k in range(4))
    return f"""* whole divider under the modulator at {freq / 1e9:.4f} GHz
{setup.includes(with_divider=True)}
Vdd  vdd  0 {setup.vdd}
Vsup vsup 0 {setup.vdd}
{setup.bias()}
{setup.tank(freq)}
Xdiv vdd 0 inp inn p0i p1i p2i p3i ib fbi divider

* fb as the macro carries it: wire, the pfd's flip-flop and the fb buffer
Cwfb fbi 0 {WIRE_F:.3g}
Xpfd pfdq pfdqn fbi vsup vsup vsup 0 sg13g2_dfrbp_1
Xbfb fb fbi vsup 0 sg13g2_buf_2

* modulator
Vrst rsts 0 pwl(0 0 {RELEASE_S:.4g} 0 {RELEASE_S + 50e-12:.4g} {setup.vdd})
Rrst rsts rstn 1k
aadc [fb rstn] [fb_d rstn_d] adc
.model adc adc_bridge(in_low={setup.vdd / 2} in_high={setup.vdd / 2} rise_delay=1p fall_delay=1p)
alogic [fb_d rstn_d] [p3_d p2_d p1_d p0_d] logic
.model logic d_cosim(simulation="ivlng" sim_args=["{image}"] delay={LOGIC_DELAY_S:.4g})
adac [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] dac
.model dac dac_bridge(out_low=0 out_high={setup.vdd} out_undef=0 t_rise=20p t_fall=20p)

* P buffers of the macro
{loads}

* With the drawn cells the sparse solver finds no operating point for this
* deck at ss, nor KLU at tt and ff, but KLU does with a 1 Gohm shunt at every
* node. At ss, 4.1 GHz and 40 cycles the shunt left the 14 miscounts and moved
* fb edges by 0.08 ps (extracted dividers, 0.4342 V clock).
.option method=trap xtrtol=7 klu rshunt=1e9
.tran {step:.4g} {stop:.9g} 0 {step:.4g}
.end
"""


def word_at(time, bits, vdd, at):
    index = min(int(np.searchsorted(time, at)), len(time) - 1)
    return sum(int(bits[k][index] > vdd / 2) << k for k in range(4))


def modulus_errors(time, clock, fb, bits, vdd, release, words, cycles):
    """Divider cycles judged and those miscounted, each against the word that set it.

    words[j] is the modulator's P after fb edge j, counted from the first
    edge after release. It reaches the divider about 1 ns later, is taken
    at edge j+1 and sets the cycle from edge j+1 to edge j+2. A cycle is
    wrong when its clock edges or its rounded length differ from 16 plus
    that word, or when P at the divider was not that word from 1.5 ns
    after edge j to 50 ps before edge j+1.
    """
    time = np.asarray(time, dtype=float)
    clock_edges = measure.crossing_times(time, clock, 0.0, "rise")
    fb_edges = measure.crossing_times(time, fb, vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > release]
    if clock_edges.size < 3:
        return 0, 0
    clock_period = float(np.mean(np.diff(clock_edges)))
    judged = errors = 0
    for j in range(min(cycles, len(words))):
        if j + 2 >= fb_edges.size or fb_edges[j + 2] > clock_edges[-1]:
            break
        start, end = fb_edges[j + 1], fb_edges[j + 2]
        expected = 16 + words[j]
        counted = int(measure.cycle_counts(clock_edges, [start, end])[0])
        rounded = int(np.rint((end - start) / clock_period))
        settled = word_at(time, bits, vdd, fb_edges[j] + WORD_SETTLED_S)
        taken = word_at(time, bits, vdd, start - WORD_TAKEN_S)
        judged += 1
        if not (counted == rounded == expected and settled == taken == words[j]):
            errors += 1
    return judged, errors


def mash_stop(freq, words, cycles):
    """Run length: release, room for the first edge and the reset word's cycle, the judged cycles."""
    lengths = RESET_MODULUS + 2 * max(MASH_MODULI) + sum(16 + word for word in words[:cycles])
    return RELEASE_S + (lengths + 4) / freq


def mash_run(setup, freq, image, words, name):
    """Errors and cycles judged at freq.

    The run is judged every CHUNK_CYCLES cycles and ends after the chunk
    that holds the first error, so the errors are those of that chunk.
    """
    stop = mash_stop(freq, words, MASH_CYCLES)
    chunk = CHUNK_CYCLES * (16 + float(np.mean(words))) / freq
    stops = list(np.arange(RELEASE_S + chunk, stop, chunk)) + [stop]
    deck_file = setup.workdir / f"{name}.cir"
    log_file = setup.workdir / f"{name}.log"
    data_file = setup.workdir / f"{name}.txt"
    if data_file.exists():
        data_file.unlink()
    deck_file.write_text(mash_deck(setup, freq, image, stop))
    vectors = ["v(inp)", "v(inn)", "v(fb)", "v(p0i)", "v(p1i)", "v(p2i)", "v(p3i)"]
    with open(log_file, "w") as log:
        process = subprocess.Popen(["ngspice", "-p", deck_file.name], cwd=setup.workdir,
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        try:
            send(process, log, ["set wr_singlescale", "set wr_vecnames"], log_file)
            for count, end in enumerate(stops, start=1):
                commands = ["delete all"] if count > 1 else []
                if count < len(stops):
                    commands.append(f"stop when time > {end:.9g}")
                commands.append("resume" if count > 1 else "run")
                commands.append(f"wrdata {data_file.name} {' '.join(vectors)}")
                send(process, log, commands, log_file)
                try:
                    time, v = measure.read_wrdata(data_file)
                    if time[-1] < end * (1 - 1e-6):
                        raise ValueError(f"record ends at {time[-1]:.6g} s, before {end:.6g} s")
                    judged, errors = modulus_errors(
                        time, v["v(inp)"] - v["v(inn)"], v["v(fb)"],
                        [v[f"v(p{k}i)"] for k in range(4)], setup.vdd, RELEASE_S, words,
                        MASH_CYCLES)
                except (ValueError, KeyError) as exc:
                    raise BenchFailure(f"{data_file}: {exc}") from None
                if errors:
                    return errors, judged
            # a missing fb edge leaves its cycles unjudged, and each counts as an error
            return MASH_CYCLES - judged, judged
        finally:
            finish(process)


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    setup = Setup()
    image, words = modulator(setup.workdir)

    with ThreadPoolExecutor(max_workers=2) as pool, ThreadPoolExecutor(max_workers=2) as scans:
        top = pool.submit(band_search_top, setup)
        setup.drive = measure_drive(setup)
        top_hz = top.result()
        print(f"drive_amplitude_v = {setup.drive[0]:.4f}", flush=True)
        print(f"drive_common_v = {setup.drive[1]:.4f}", flush=True)
        print(f"band_search_top_ghz = {top_hz / 1e9:.4f}", flush=True)

        # The modulator runs take both slots first, as the longest, and every
        # other run queues behind them. The scans only queue their points,
        # so they run outside the pool to keep both of its slots for ngspice.
        low = pool.submit(mash_run, setup, MASH_HZ, image, words, "mash_4g1")
        high = pool.submit(mash_run, setup, top_hz, image, words, "mash_top")
        chain = scans.submit(highest_correct,
                             lambda freq: chain_all_moduli(setup, freq, scan_name("chain", freq)),
                             grid_hz(CHAIN_GRID_MHZ), pool)
        tspc = scans.submit(highest_correct,
                            lambda freq: tspc_both_moduli(setup, freq, scan_name("tspc", freq)),
                            grid_hz(TSPC_GRID_MHZ), pool)
        slow = pool.submit(tspc_both_moduli, setup, TSPC_SLOW_HZ, "tspc_slow", SLOW_STEP_HZ)
        delay = pool.submit(delay_and_power, setup)

        for line in scan_lines("fmax_ghz", chain.result(), grid_hz(CHAIN_GRID_MHZ)):
            print(line, flush=True)
        for line in scan_lines("fmax_tspc_ghz", tspc.result(), grid_hz(TSPC_GRID_MHZ)):
            print(line, flush=True)
        print(f"tspc_slow_ok = {int(slow.result())}", flush=True)
        delay_s, power_w = delay.result()
        print(f"delay_ps = {delay_s * 1e12:.1f}", flush=True)
        print(f"power_mw = {power_w * 1e3:.3f}", flush=True)
        errors_low, judged_low = low.result()
        errors_high, judged_high = high.result()
    print(f"mash_errors_4g1 = {errors_low}", flush=True)
    print(f"mash_cycles_4g1 = {judged_low}", flush=True)
    print(f"mash_errors_top = {errors_high}", flush=True)
    print(f"mash_cycles_top = {judged_high}", flush=True)
    print(f"mash_errors = {errors_low + errors_high}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchFailure as exc:
        print(f"div bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
