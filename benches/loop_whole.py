#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop_whole.py  Phase step on the whole transistor loop
# ------------------------------------------------------------------
import argparse
import json
import shutil
import signal
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

REPO            = loop.REPO
CORNER          = "tt"
RUNS            = ("plain", "step")

# ------------------------------------------------------------------
# Step and records
# ------------------------------------------------------------------
STEP_AFTER_PUMP = 4                         # REF cycles from the pump start to the step
RECORD_EVERY_S  = 10e-9                     # simulated time between partial records
COUNT_LEAD_S    = 20e-9                     # cycles are counted from this long before the step
GRID_S          = 1e-9
MIN_SPAN_S      = 0.2e-6
STOP_MARGIN_S   = 2e-9
SAVED_NODES     = ("outp", "outn", "ref", "fb", "xpll.vtune", "cp_en", "xpll.xcore.up", "xpll.xcore.dn",
                   "xpll.xcore.cpout")
RECORDED        = {"vout": "v(outp)-v(outn)", "v(ref)": "v(ref)", "v(fb)": "v(fb)", "vtune": "v(xpll.vtune)",
                   "v(cp_en)": "v(cp_en)", "up": "v(xpll.xcore.up)", "dn": "v(xpll.xcore.dn)",
                   "cpout": "v(xpll.xcore.cpout)"}
NEEDED          = ("vout", "v(ref)", "v(fb)", "vtune", "v(cp_en)")


class WholeFailure(Exception):
    pass


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
def record_control(stop_s, data_file, every_s=RECORD_EVERY_S, step_s=loop.STEP_S, saved=RECORDED):
    """Transient that pauses every every_s of simulated time to rewrite its record.

    Each record goes to a scratch file first and is then renamed, so a run
    stopped at any moment leaves the last whole record in place."""
    scratch = f"{data_file}.part"
    lets = [f"let {name} = {expression}" for name, expression in saved.items() if name != expression]
    write = [*lets, f"wrdata {scratch} {' '.join(saved)}", f"shell mv -f {scratch} {data_file}"]
    lines = [f".tran {step_s} {stop_s:.6e} 0 {step_s}", ".control", "set wr_singlescale", "set wr_vecnames"]
    command = "run"
    for mark in np.arange(every_s, stop_s - 0.5 * every_s, every_s):
        lines += [f"stop when time > {mark:.6e}", command, *write, "delete all"]
        command = "resume"
    lines += [command, *write, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def whole_deck(setup, ref_delay, step_at, stop_s, data_file):
    """The cycles run of bench loop with a REF that can advance at step_at, saving only what the step needs.

    Only the record's nodes are kept, because all 2700 unknowns over a microsecond would not fit in memory."""
    control = f".save {' '.join(f'v({node})' for node in SAVED_NODES)}\n" + record_control(stop_s, data_file)
    return loop.cycles_deck(setup["header"], setup["netlist"], setup["image"], setup["band"], loop.VMID_V, stop_s,
                            data_file, setup["vdd"], ref_delay, step_at_s=step_at, control=control)


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------
def read_record(path, names=NEEDED):
    """Time and vectors of a whole or partial record. A missing, cut or garbled record raises WholeFailure."""
    try:
        time, data = measure.read_wrdata(path, list(names))
    except ValueError as problem:
        raise WholeFailure(f"record {path}: {problem}") from None
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise WholeFailure(f"record {path}: time does not increase")
    return time, data


def oscillator_phase(time, vout, from_s):
    """Rising zero crossings of vout from from_s on, with the cycles counted since the first of them."""
    try:
        crossings = measure.crossing_times(time, vout, 0.0, "rise")
    except ValueError as problem:
        raise WholeFailure(f"oscillator output: {problem}") from None
    crossings = crossings[crossings >= from_s]
    if crossings.size < 2:
        raise WholeFailure(f"the oscillator output has fewer than two rising zero crossings after "
                           f"{from_s * 1e9:.1f} ns")
    return crossings, np.arange(crossings.size, dtype=float)


def span_reached(phases, step_at, limit_s=loop.RESPONSE_S, grid_s=GRID_S):
    """Response span that every phase record covers after the step, in whole grid steps, at most limit_s."""
    ends = [phase[0][-1] for phase in phases]
    if not ends:
        raise WholeFailure("no phase records")
    span = min(min(ends) - step_at, limit_s)
    if span <= 0:
        return 0.0
    return float(np.floor(span / grid_s + 1e-6) * grid_s)


def check_step_edge(plain, stepped, step_at, advance_s, vdd):
    """The first REF edge that the two runs place differently must be the first after step_at, and earlier
    by advance_s in the stepped run. plain and stepped are (time, v(ref))."""
    edges = []
    for time, ref in (plain, stepped):
        try:
            edges.append(measure.crossing_times(time, ref, vdd / 2, "rise"))
        except ValueError as problem:
            raise WholeFailure(f"REF record: {problem}") from None
    count = min(edges[0].size, edges[1].size)
    moved = np.nonzero(np.abs(edges[1][:count] - edges[0][:count]) > 0.5 * abs(advance_s))[0]
    if moved.size == 0:
        raise WholeFailure("the two runs have the same REF edges, so no step was made")
    first = moved[0]
    after_previous = first == 0 or edges[0][first - 1] < step_at
    if not (after_previous and step_at < edges[0][first]):
        raise WholeFailure(f"REF moves at {edges[0][first] * 1e9:.3f} ns, not at the first edge after the step "
                           f"at {step_at * 1e9:.3f} ns")
    shift = edges[0][first] - edges[1][first]
    if abs(shift - advance_s) > 0.05 * abs(advance_s):
        raise WholeFailure(f"REF moves by {shift * 1e9:.3f} ns, not {advance_s * 1e9:.3f} ns")
    return float(edges[0][first])


def response_gap_pct(times, response, other_times, other_response):
    """Largest gap between two step responses on the same grid, in % of the step."""
    times, other_times = np.asarray(times, dtype=float), np.asarray(other_times, dtype=float)
    if times.shape != other_times.shape or not np.allclose(times, other_times, rtol=0, atol=1e-15):
        raise WholeFailure("the two step responses are not on the same grid")
    gap = np.abs(np.asarray(response, dtype=float) - np.asarray(other_response, dtype=float))
    if gap.size == 0 or not np.all(np.isfinite(gap)):
        raise WholeFailure("step response is empty or not finite")
    return float(100.0 * np.max(gap))


def behavioural_response(folder, span_s):
    """Bench loop's step response at the end of its settle run, over span_s, from its settle_step.json."""
    record = read_json(Path(folder) / "settle_step.json", "settle run step")
    try:
        times = np.asarray(record["times"], dtype=float)
        response = np.asarray(record["response"], dtype=float)
        settled = record["settled"]
    except (KeyError, TypeError, ValueError) as problem:
        raise WholeFailure(f"settle run step in {folder}: {problem}") from None
    if settled is not True:
        raise WholeFailure(f"the settle run in {folder} had not settled before its step")
    if times.shape != response.shape or times.size < 2 or times[-1] < span_s - GRID_S / 2:
        raise WholeFailure(f"the settle run's step response in {folder} does not cover {span_s * 1e6:.3f} us")
    kept = times <= span_s + GRID_S / 2
    return times[kept], response[kept]


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
def read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise WholeFailure(f"{what} {path}: {problem}") from None


def run_wall_s(folder, name, entry):
    if entry.get("ended") is not None:
        how = "to its end" if entry.get("exit") == 0 else f"until it stopped with exit {entry.get('exit')}"
        return entry["ended"] - entry["started"], how
    record = Path(folder) / f"{name}.dat"
    if entry.get("started") is None or not record.is_file():
        return None, "no record"
    return record.stat().st_mtime - entry["started"], "to its last record"


def report(folder, behavioural=None):
    """Lines and figures from the records on disk. Raises WholeFailure when no figure can be given."""
    folder = Path(folder)
    manifest = read_json(folder / "whole.json", "run manifest")
    model = read_json(folder / "model.json", "model parameters")
    step_at, vdd = manifest["step_at"], manifest["vdd"]

    records, phases, reached = {}, [], {}
    for name in RUNS:
        time, data = read_record(folder / f"{name}.dat")
        records[name] = (time, data)
        phases.append(oscillator_phase(time, data["vout"], step_at - COUNT_LEAD_S))
        reached[name] = max(phases[-1][0][-1] - step_at, 0.0)
    span = span_reached(phases, step_at)

    try:
        pump_at, _ = loop.pump_start(*records["step"], vdd)
    except (loop.BenchFailure, ValueError) as problem:
        raise WholeFailure(f"step run: {problem}") from None
    if pump_at >= step_at:
        raise WholeFailure(f"the pump started at {pump_at * 1e6:.4f} us, after the step at {step_at * 1e6:.4f} us")

    lines = [f"* whole transistor loop at {manifest['corner']} on schematics, commit {manifest['commit']}: band "
             f"{manifest['band']}, pump started at {pump_at * 1e6:.4f} us, REF advanced by "
             f"{loop.STEP_ADVANCE_S * 1e9:.1f} ns at {step_at * 1e6:.4f} us; oscillator phase from the rising "
             "zero crossings of v(outp)-v(outn)"]
    lines.append("* response reached (us): " + ", ".join(f"{name} {reached[name] * 1e6:.4f}" for name in RUNS)
                 + f" of {loop.RESPONSE_S * 1e6:.1f}; planned stop {(manifest['stop'] - step_at) * 1e6:.4f}")
    walls = []
    for name in RUNS:
        seconds, how = run_wall_s(folder, name, manifest["runs"].get(name, {}))
        walls.append(f"{name} {seconds:.0f} s {how}" if seconds is not None else f"{name} {how}")
    lines.append("* run wall times, one core each: " + ", ".join(walls))

    if span < MIN_SPAN_S:
        lines.append(f"* span reached {span * 1e6:.4f} us is under {MIN_SPAN_S * 1e6:.1f} us, too short to judge; "
                     "no figure")
        return lines, {}, False

    check_step_edge(*[(records[name][0], records[name][1]["v(ref)"]) for name in RUNS], step_at,
                    loop.STEP_ADVANCE_S, vdd)
    try:
        times, response = loop.step_response(*phases, step_at, loop.STEP_ADVANCE_S, span)
        gap, icp = loop.model_match(model, manifest["kv"], manifest["port_hz"], times, response)
    except loop.BenchFailure as problem:
        raise WholeFailure(str(problem)) from None
    figures = {"span_us": span * 1e6, "model_error_pct": gap}
    lines.append(f"* model_error_pct over {span * 1e6:.3f} us against the linear loop with Icp {icp * 1e6:.1f} uA "
                 f"at trim {loop.PRESET_TRIM}, Kv {manifest['kv'] / 1e6:.1f} MHz/V and port pole "
                 f"{manifest['port_hz'] / 1e6:.2f} MHz at {manifest['corner']}")
    if behavioural:
        other_times, other = behavioural_response(behavioural, span)
        figures["behavioural_gap_pct"] = response_gap_pct(times, response, other_times, other)
        lines.append(f"* behavioural_gap_pct over the same span against the step that ends bench loop's settle "
                     f"run in {behavioural}")
    complete = span >= loop.RESPONSE_S - GRID_S / 2
    if not complete:
        lines.append(f"* partial: the runs did not reach the end of the {loop.RESPONSE_S * 1e6:.1f} us response, "
                     "so the figures cover the span reached only")
    return lines, figures, complete


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
class Runs:
    """ngspice processes of the two runs, stopped together on a signal."""

    def __init__(self):
        self.processes = {}
        self.stopped = False
        self.lock = threading.Lock()

    def run(self, folder, name, deck, stop_s, manifest):
        path = Path(folder) / f"{name}.cir"
        path.write_text(deck)
        with self.lock:
            if self.stopped:
                raise WholeFailure(f"{name} run not started: stopped")
            log = (Path(folder) / f"{name}.log").open("w")
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            self.processes[name] = process
            manifest.start(name)
        status = process.wait()
        log.close()
        manifest.end(name, status)
        text = (Path(folder) / f"{name}.log").read_text(errors="replace")
        if self.stopped:
            return status
        if status != 0:
            raise WholeFailure(f"ngspice exit {status} on the {name} run, see {name}.log")
        for marker in ("Timestep too small", "simulation(s) aborted"):
            if marker in text:
                raise WholeFailure(f"the {name} run stopped early ({marker!r}), see {name}.log")

        # ngspice goes on through the control block after an aborted transient and exits 0
        time, _ = read_record(Path(folder) / f"{name}.dat", ("v(ref)",))
        if time[-1] < stop_s - 2 * loop.STEP_S:
            raise WholeFailure(f"the {name} run ended at {time[-1] * 1e6:.4f} us, before its stop at "
                               f"{stop_s * 1e6:.4f} us, see {name}.log")
        return status

    def stop(self, *_):
        with self.lock:
            self.stopped = True
            for process in self.processes.values():
                if process.poll() is None:
                    process.terminate()


class Manifest:
    def __init__(self, path, content):
        self.path = Path(path)
        self.content = content
        self.lock = threading.Lock()
        self.save()

    def save(self):
        scratch = self.path.with_suffix(".part")
        scratch.write_text(json.dumps(self.content, indent=1))
        scratch.replace(self.path)

    def start(self, name):
        with self.lock:
            self.content["runs"][name] = {"started": clock.time(), "ended": None, "exit": None}
            self.save()

    def end(self, name, status):
        with self.lock:
            self.content["runs"][name].update({"ended": clock.time(), "exit": status})
            self.save()


def commit():
    result = subprocess.run(["git", "-C", str(REPO), "describe", "--always", "--dirty", "--abbrev=7"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise WholeFailure(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def json_ready(value):
    if isinstance(value, dict):
        return {str(key): json_ready(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [json_ready(item) for item in value]
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    return value


def model_record(setup, arguments, times):
    """Pump current at the preset trim and the filter at the corner, measured once in the run folder."""
    path = setup["workdir"] / "model.json"
    if arguments.reuse_model and path.is_file():
        return read_json(path, "model parameters")
    try:
        corner = loop.model_parameters(setup, times)
    except loop.BenchFailure as problem:
        raise WholeFailure(str(problem)) from None
    path.write_text(json.dumps(json_ready(corner)))
    return corner


def simulate(arguments, runs):
    """Tuning, model, start run and the two whole-loop runs. Returns the run folder."""
    setup = loop.prepare(argparse.Namespace(corner=CORNER, out=arguments.out))
    setup["corner"] = CORNER
    workdir = setup["workdir"]
    if arguments.reuse_tune:
        source = Path(arguments.reuse_tune).resolve() / "tune.json"
        if not source.is_file():
            raise WholeFailure(f"no tune.json in {arguments.reuse_tune}")
        if source != workdir / "tune.json":
            shutil.copyfile(source, workdir / "tune.json")
    times = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        loop.tuned(setup, argparse.Namespace(reuse_tune=bool(arguments.reuse_tune)), loop.Slots(2), pool, times)
    model_record(setup, arguments, times)

    setup["image"] = loop.compile_logic(workdir, "settle", INTEGER_PART=loop.INTEGER_PART, FRAC=loop.FRAC_WORD,
                                        ACQUIRE_CYCLES=loop.ACQUIRE_CYCLES)
    pump_edge = loop.logic_pump_edge(workdir, setup["band"],
                                     float(loop.curve_frequency(setup["curve"], loop.VMID_V)) / loop.RESET_MODULUS)
    setup["pump_edge"] = pump_edge
    fb_hz = float(loop.curve_frequency(setup["curve"], loop.VMID_V)) / loop.RESET_MODULUS
    times["start"] = loop.run_deck(loop.start_deck(setup["header"], setup["netlist"], setup["band"], "start.dat",
                                                   setup["vdd"], loop.start_stop(pump_edge, fb_hz)), workdir, "start")
    ref_delay = loop.aligned_reference(workdir, setup["vdd"], pump_edge)
    step_at = float(loop.step_time(ref_delay, ref_delay + (pump_edge + STEP_AFTER_PUMP) / loop.REF_HZ))
    if arguments.stop_us is not None and not arguments.stop_us > 0:
        raise WholeFailure(f"--stop-us {arguments.stop_us} is not a positive time")
    response_s = loop.RESPONSE_S if arguments.stop_us is None else min(arguments.stop_us * 1e-6, loop.RESPONSE_S)
    stop = step_at + response_s + STOP_MARGIN_S

    manifest = Manifest(workdir / "whole.json", json_ready({
        "commit": commit(), "corner": CORNER, "band": setup["band"], "vdd": setup["vdd"], "kv": setup["kv"],
        "port_hz": setup["port_hz"], "lock_v": setup["lock_v"], "pump_edge": pump_edge, "ref_delay": ref_delay,
        "step_at": step_at, "stop": stop, "setup_s": times, "runs": {}}))
    for name in RUNS:
        (workdir / f"{name}.dat").unlink(missing_ok=True)
    decks = {"plain": whole_deck(setup, ref_delay, 2 * stop, stop, "plain.dat"),
             "step": whole_deck(setup, ref_delay, step_at, stop, "step.dat")}
    print(f"* whole-loop runs started in {workdir}: step at {step_at * 1e6:.4f} us, stop at {stop * 1e6:.4f} us",
          flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(runs.run, workdir, name, decks[name], stop, manifest) for name in RUNS]
        for job in jobs:
            job.result()
    return workdir


def main():
    parser = argparse.ArgumentParser(description="phase step on the whole transistor loop at tt")
    parser.add_argument("--out", default=str(REPO / "build" / "loop_whole" / CORNER), help="run folder")
    parser.add_argument("--reuse-tune", metavar="FOLDER", help="take tune.json from this folder")
    parser.add_argument("--reuse-model", action="store_true", help="take model.json of the last run in --out")
    parser.add_argument("--stop-us", type=float, help="stop this long after the step (us), at most the "
                        "whole response")
    parser.add_argument("--report", action="store_true", help="report from the records in --out, no simulation")
    parser.add_argument("--behavioural", metavar="FOLDER", help="behavioural folder of bench loop's settle run "
                        "at tt, holding settle_step.json")
    arguments = parser.parse_args()

    runs = Runs()
    folder = Path(arguments.out).resolve()
    failure = None
    if not arguments.report:
        signal.signal(signal.SIGTERM, runs.stop)
        signal.signal(signal.SIGINT, runs.stop)
        try:
            folder = simulate(arguments, runs)
        except (WholeFailure, loop.BenchFailure, OSError, ValueError) as problem:
            failure = str(problem)
        if runs.stopped and failure is None:
            failure = "the runs were stopped before their end"
        if failure and not (folder / "whole.json").is_file():
            print(f"loop whole step failed: {failure}", file=sys.stderr)
            return 1

    try:
        lines, figures, complete = report(folder, arguments.behavioural)
    except (WholeFailure, loop.BenchFailure, KeyError, ValueError) as problem:
        print(f"loop whole step failed: {failure + '; ' if failure else ''}{problem}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"loop whole step failed: {failure}", file=sys.stderr)
        return 1
    return 0 if figures else 1


if __name__ == "__main__":
    sys.exit(main())
