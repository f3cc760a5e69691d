#!/usr/bin/env python3
# ------------------------------------------------------------------
# div.py  Divider speed, delay and power testbench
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

REPO = Path(__file__).resolve().parent.parent
DIVIDER_SOURCE = REPO / "blocks" / "divider.spice"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
REQUIRED_CELLS = ("div23_cml", "div23_tspc")

# ------------------------------------------------------------------
# Stimulus and search settings
# ------------------------------------------------------------------
TANK_AMPLITUDE_V = 0.4
SOURCE_OHM = 50
STEPS_PER_CYCLE = 50
# TSPC runs below these clocks step as at them, for their 50 ps clock edges.
# At ss the slow run with 600 MHz steps gave the counts of 2 GHz steps, with
# every output edge 2.2 ps later, in 8 s rather than 21.
TSPC_STEP_HZ = 2e9
SLOW_STEP_HZ = 600e6
CHAIN_LOW_HZ = 2e9
CHAIN_HIGH_HZ = 10e9
TSPC_LOW_HZ = 1e9
TSPC_HIGH_HZ = 8e9
TSPC_SLOW_HZ = 150e6
BISECTIONS = 5
START_S = 4e-9
WARM_PERIODS = 2
COUNTED_PERIODS = 4
CHAIN_MODULI = (4, 5, 6, 7)
TSPC_MODULI = (2, 3)
P_EDGE_S = 20e-12
DONE_MARK = "@@div-done"
NGSPICE_ERROR = re.compile(r"\berror\b|timestep too small|aborted", re.IGNORECASE)
DELAY_HZ = 4.0e9
DELAY_MODULUS = 26
SWEEP_HZ = 4.1e9
SWEEP_MODULI = tuple(range(16, 32))
# The words that pass during the start-up (16 to 17 at ss, 16 to 18 at tt
# and ff) come round again after 31, so the sweep runs one pass of every
# modulus and three periods of the longest for the start-up. In the check
# run of commit 7cf00cb (schematic) the sixteenth modulus was counted by
# clock period 419, 425 and 424 at ss, tt and ff, and its records cut at
# 469 periods gave the moduli_ok and moduli_wrong of the 531 run then.
SWEEP_LEAD = 3
# The sweep judges counts only. At ss, 40 and 25 steps a cycle gave the
# counts of 50 at every counted period, the four miscounts among them, with
# fb edges within 0.2 and 1.2 ps, in 133 and 102 s over 469 periods (191 s
# over 531 periods at 50). At tt 25 steps gave the same counts with fb edges
# within 1.7 ps. The delay run keeps 50, since at 40 and 25 its delay moved
# by 0.2 and 1.1 ps.
SWEEP_STEPS_PER_CYCLE = 25
IB_A = 50e-6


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
        self.has_bias = "bias" in self.cells

    def includes(self, with_divider=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if "sg13g2_buf_4" not in self.cells:
            lines.append(f".include {STDCELLS}")
        if with_divider and "divider" not in self.cells:
            lines.append(f".include {DIVIDER_SOURCE}")
        return "\n".join(lines)

    def bias(self):
        # The bias block is used when the netlist has it, its other outputs
        # loaded by the diodes they see in the loop.
        if self.has_bias:
            return """Xbias vsup 0 vsup 0 icp ivco idiv iobuf vmid vvar bias
XMcp  icp   icp   0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMvco ivco  ivco  0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
XMob  iobuf iobuf 0 0 sg13_lv_nmos w=2u l=0.3u ng=1 m=1
Vib   idiv  ib    0"""
        return f"Iib vsup ibs {IB_A}\nVib ibs ib 0"

    def tank(self, freq):
        high = self.vdd
        return f"""Vtp sp 0 dc {high} sin({high} {TANK_AMPLITUDE_V} {freq} 0 0 0)
Vtn sn 0 dc {high} sin({high} {TANK_AMPLITUDE_V} {freq} 0 0 180)
Rtp sp inp {SOURCE_OHM}
Rtn sn inn {SOURCE_OHM}
Ctp inp 0 10f
Ctn inn 0 10f"""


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
    return f""".option method=trap
.tran {period / steps:.4g} {stop:.6g} 0 {period / steps:.4g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {' '.join(vectors)}
.endc
.end
"""


def stepped_transient(period, stop):
    step = period / STEPS_PER_CYCLE
    return f""".option method=trap
.tran {step:.4g} {stop:.9g} 0 {step:.4g}
.end
"""


def holds(moduli, period):
    """(start, end) of each modulus in a stepped run, in run order.

    The first hold also covers the start-up time. Each hold has room for the
    period that straddles its start, its warm-up and counted periods and half
    an output period to spare. The moduli must rise from hold to hold, so that
    the straddling period is never longer than the new modulus.
    """
    if any(later <= earlier for earlier, later in zip(moduli, moduli[1:])):
        raise ValueError(f"moduli {moduli} do not rise from hold to hold")
    spans = []
    start = 0.0
    for index, modulus in enumerate(moduli):
        after = START_S if index == 0 else start
        end = after + (WARM_PERIODS + COUNTED_PERIODS + 1.5) * modulus * period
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


def stepped_counts_correct(time, clock, output, level, moduli, spans, periods):
    """Every counted output period of every hold spans exactly its modulus.

    Output edges up to each hold's start are left out, as are the first
    WARM_PERIODS edges after it, so the period in which P changed and the
    periods that settle the new modulus are never counted. Periods are
    rounded rather than edges counted between output edges, so a
    pattern-dependent output delay near a clock edge is not taken for a
    miscount. The clock edges in each span must add up as well.
    """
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
        edges = edges[WARM_PERIODS:]
        edges = edges[edges <= clock_edges[-1]]
        if edges.size < periods + 1 or clock_edges[0] > edges[0]:
            return False
        cycles = np.rint(np.diff(edges) / clock_period).astype(int)
        total = int(np.sum(measure.cycle_counts(clock_edges, edges)))
        if not (np.all(cycles == modulus) and total == modulus * cycles.size):
            return False
    return True


def stepped_run(setup, deck, name, vectors, clock, output, moduli, spans):
    """Counts of a P-stepped transient, judged at the end of every hold.

    ngspice runs in pipe mode and stops at each hold's end, so a run that has
    miscounted is ended there rather than simulated to its last modulus.
    """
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
                                                     COUNTED_PERIODS)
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

def chain_all_moduli(setup, freq):
    """First two cells through moduli 4 to 7 in one run, P stepped."""
    period = 1 / freq
    spans = holds(CHAIN_MODULI, period)
    name = "chain"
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
                       CHAIN_MODULI, spans)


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


def highest_correct(check, low, high):
    """Bisection on a fixed number of steps; zero when the low end fails.

    The bisection takes a pass to hold at every lower frequency, so the ends
    are run only when the steps leave them in doubt: the low end when every
    step fails, the high end when every step passes. The result is the grid
    point that checking both ends first would give, in two runs fewer.
    """
    passed = failed = False
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if check(middle):
            low, passed = middle, True
        else:
            high, failed = middle, True
    if not passed:
        return low if check(low) else 0.0
    if not failed and check(high):
        return high
    return low


# ------------------------------------------------------------------
# Whole divider
# ------------------------------------------------------------------

COUNTER = """* modulus counter clocked by fb, as the modulator would be
Vrst rsts 0 pwl(0 0 1n 0 1.05n {vdd})
Rrst rsts rstb 1k
XF0 p0 q0n fb q0n rstb vsup 0 sg13g2_dfrbp_1
XF1 p1 q1n fb d1  rstb vsup 0 sg13g2_dfrbp_1
XF2 p2 q2n fb d2  rstb vsup 0 sg13g2_dfrbp_1
XF3 p3 q3n fb d3  rstb vsup 0 sg13g2_dfrbp_1
XG1 d1 p1 p0 vsup 0 sg13g2_xor2_1
XA2 c2 p1 p0 vsup 0 sg13g2_and2_1
XG2 d2 p2 c2 vsup 0 sg13g2_xor2_1
XA3 c3 p2 p1 p0 vsup 0 sg13g2_and3_1
XG3 d3 p3 c3 vsup 0 sg13g2_xor2_1"""


def divider_deck(setup, freq, stop, name, counter, steps=STEPS_PER_CYCLE):
    if counter:
        program = COUNTER.format(vdd=setup.vdd)
    else:
        bits = DELAY_MODULUS - 16
        program = "\n".join(f"Vp{k} p{k}s 0 {setup.vdd * ((bits >> k) & 1)}\nRp{k} p{k}s p{k} 1k"
                            for k in range(4))
    period = 1 / freq
    vectors = ["v(inp)", "v(inn)", "v(fb)", "v(p0)", "v(p1)", "v(p2)", "v(p3)",
               "v(xdiv.fo1)", "v(xdiv.fo2)", "v(xdiv.fo3)", "v(xdiv.mod3)", "i(Vdd)", "i(Vib)"]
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


def moduli_sweep(setup):
    """Whole divider under a counter: every modulus 16 to 31 once."""
    period = 1 / SWEEP_HZ
    stop = (sum(SWEEP_MODULI) + SWEEP_LEAD * max(SWEEP_MODULI)) * period
    time, v = simulate(setup, divider_deck(setup, SWEEP_HZ, stop, "sweep", True, SWEEP_STEPS_PER_CYCLE), "sweep")
    right, wrong = sweep_counts(time, v, setup.vdd)
    missing = set(SWEEP_MODULI) - right - wrong
    if (right or wrong) and missing:
        raise BenchFailure(f"the sweep record ends before moduli {sorted(missing)} are counted")
    return len(right), len(wrong)


def sweep_counts(time, v, vdd):
    """Moduli that the divider counted right in every counted period, and those it miscounted."""
    clock_edges = measure.crossing_times(time, v["v(inp)"] - v["v(inn)"], 0.0, "rise")
    fb_edges = measure.crossing_times(time, v["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > START_S][1:]
    if fb_edges.size < 3:
        return set(), set()
    clock_period = float(np.mean(np.diff(clock_edges)))
    fb_edges = fb_edges[fb_edges <= clock_edges[-1]]
    counts = np.rint(np.diff(fb_edges) / clock_period).astype(int)
    right = set()
    wrong = set()

    # The divider takes P on the rising edge of fb and uses it for the
    # following cycle, so each count is held against the previous word.
    for k in range(1, counts.size):
        sample = np.searchsorted(time, 0.5 * (fb_edges[k - 1] + fb_edges[k]))
        bits = sum(int(v[f"v(p{b})"][sample] > vdd / 2) << b for b in range(4))
        (right if counts[k] == 16 + bits else wrong).add(16 + bits)
    return right - wrong, wrong


def delay_and_power(setup):
    period = 1 / DELAY_HZ
    stop = (WARM_PERIODS + 4) * DELAY_MODULUS * period
    time, v = simulate(setup, divider_deck(setup, DELAY_HZ, stop, "delay", False), "delay")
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
# Main
# ------------------------------------------------------------------

def main():
    setup = Setup()

    # The sweep and the slow TSPC run take the second slot while the cell
    # searches and the delay run go through the first.
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(moduli_sweep, setup)
        slow = pool.submit(tspc_both_moduli, setup, TSPC_SLOW_HZ, "tspc_slow", SLOW_STEP_HZ)
        fmax = highest_correct(lambda f: chain_all_moduli(setup, f), CHAIN_LOW_HZ, CHAIN_HIGH_HZ)
        print(f"fmax_ghz = {fmax / 1e9:.3f}", flush=True)
        fmax_tspc = highest_correct(lambda f: tspc_both_moduli(setup, f), TSPC_LOW_HZ, TSPC_HIGH_HZ)
        print(f"fmax_tspc_ghz = {fmax_tspc / 1e9:.3f}", flush=True)
        delay, power = delay_and_power(setup)
        print(f"delay_ps = {delay * 1e12:.1f}", flush=True)
        print(f"power_mw = {power * 1e3:.3f}", flush=True)
        print(f"tspc_slow_ok = {int(slow.result())}", flush=True)
        right, wrong = sweep.result()
    print(f"moduli_ok = {right}", flush=True)
    print(f"moduli_wrong = {wrong}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchFailure as exc:
        print(f"div bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
