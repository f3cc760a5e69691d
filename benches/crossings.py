#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py  Shortest block benches at the corner crossings
# ------------------------------------------------------------------

import argparse
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CONFIG = REPO / "benches" / "crossings.toml"
PENDING = REPO / "signoff" / "pending"
DOC = REPO / "doc" / "crossings.md"

# Each block runs the shortest existing bench that checks it. A bench
# that only uses the block as a load (lf and div23_cml on the oscillator
# benches) does not count.
SHORTEST = {
    "bias":       "bias_check",
    "vco":        "push",
    "coil_pi":    "push",
    "div23_cml":  "div",
    "div23_tspc": "div",
    "pfd":        "charge_pump",
    "cp":         "charge_pump",
    "lf":         "pump",
    "obuf":       "obuf_check",
    "vreg":       "vreg",
}

# The push bench simulates two oscillator points at once, so a push run
# takes two of the --jobs cores.
CORES = {"push": 2}

# The quick benches run at every crossing first. The long ones follow,
# each block's harshest crossing first, so that a run cut short still
# covers every block somewhere.
LONG_ORDER = (
    ("div",  "ss_cold"),
    ("pump", "tt_wcs"),
    ("pump", "ff_hot_low"),
    ("pump", "tt_bcs"),
    ("div",  "ff_hot_low"),
    ("pump", "ss_cold"),
    ("div",  "tt_wcs"),
    ("div",  "tt_bcs"),
)

class CrossingFailure(Exception):
    pass


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def load_config(path=CONFIG):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise CrossingFailure(f"{path}: {exc}") from None
    corners = config.get("corner", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    if not corners or not benches:
        raise CrossingFailure(f"{path} holds no corner or no bench")
    missing = sorted(set(SHORTEST.values()) - set(benches))
    if missing:
        raise CrossingFailure(f"{path} lacks the bench {', '.join(missing)}")
    return corners, [bench for bench in benches if bench in SHORTEST.values()]


def run_order(corners, benches):
    names = [corner["name"] for corner in corners]
    long = [pair for pair in LONG_ORDER if pair[0] in benches and pair[1] in names]
    long_benches = {bench for bench, _ in LONG_ORDER}
    quick = [(bench, name) for bench in benches if bench not in long_benches for name in names]
    rest = [(bench, name) for bench in benches for name in names
            if bench in long_benches and (bench, name) not in long]
    return quick + long + rest


PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}


def netlists(path=CONFIG):
    """Drawn blocks with the parasitics of their extraction, and the blocks left as schematics."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise CrossingFailure(f"{path}: {exc}") from None
    drawn = {}
    for cell in config.get("cell", []):
        if "layout" not in cell:
            continue
        parasitics = cell.get("parasitics", "c")
        if parasitics not in PARASITICS:
            raise CrossingFailure(f"{path}: cell {cell.get('name')} has parasitics '{parasitics}'")
        drawn[cell["name"]] = PARASITICS[parasitics]
    cells = config.get("library", {}).get("cells", [])
    return drawn, [cell for cell in cells if cell not in drawn]


def describe(corner):
    return {"crossing": corner["name"], "transistors": corner["process"],
            "passives": corner.get("res", "typical"), "supply": f"{corner['vdd']:g} V",
            "temperature": f"{corner['temp']:g} °C"}


# ------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------

def read_table(path):
    """Rows of a spec/table.md that signoff wrote, as dicts keyed by its header."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|") or not set(lines[1]) <= set("|-: "):
        raise CrossingFailure(f"{path}: not a markdown table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CrossingFailure(f"{path}: row '{line}' has {len(cells)} cells, header {len(header)}")
        rows.append(dict(zip(header, cells)))
    for needed in ("Row", "Limit", "Worst", "Unit", "Status"):
        if needed not in header:
            raise CrossingFailure(f"{path}: no '{needed}' column")
    return rows


def read_figures(path):
    """Figures a bench printed as 'name = value', in order."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def run_one(bench, corner, folder):
    """signoff sim of one bench at one crossing, on one core, kept in its own folder."""
    command = ["signoff", "sim", str(CONFIG.relative_to(REPO)), bench, "--corner", corner,
               "--out", str(folder), "-j", "1"]
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
        code, output = result.returncode, result.stdout + result.stderr
    except OSError as exc:
        code, output = 127, f"signoff sim could not start: {exc}"
    seconds = time.monotonic() - started
    record = {"bench": bench, "corner": corner, "command": " ".join(command), "exit": code,
              "seconds": seconds, "output": output}
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{folder.name}.json").write_text(json.dumps(record, indent=1))
    return record


def point_logs(folder, bench, corner):
    """command.log of every point of one run, keyed by its conditions.

    A row with `at` runs the bench once for each condition, in a folder
    named after the crossing and the condition (ss_cold_temp_-40)."""
    logs = {}
    pattern = re.escape(corner) + r"((?:_[A-Za-z]\w*?_[-+\d.e]+)*)"
    for point in sorted((folder / "spec" / bench).glob(f"{corner}*")):
        match = re.fullmatch(pattern, point.name)
        log = point / "command.log"
        if match and log.is_file():
            words = re.findall(r"_([A-Za-z]\w*?)_([-+\d.e]+)", match.group(1))
            logs[", ".join(f"{name} {value}" for name, value in words)] = log
    return logs


def collect(record, folder):
    """Rows and figures of a finished run; a missing file is a failed run, never a pass."""
    table = folder / "spec" / "table.md"
    logs = point_logs(folder, record["bench"], record["corner"])
    record["rows"] = read_table(table) if table.is_file() else []
    record["figures"] = {}
    for point, log in logs.items():
        for name, value in read_figures(log).items():
            record["figures"][f"{name} ({point})" if point else name] = value
    problems = []
    if not table.is_file():
        problems.append("signoff wrote no table")
    if not logs:
        problems.append("the bench left no output")
    # Row lines repeat the cause of a stopped point, which the table also marks not measured.
    problems += [line.strip().replace(f"{folder.parent}/", "") for line in record["output"].splitlines()
                 if not line.startswith("row ")
                 and re.search(r"exited with|timed out|had not finished|did not start|printed:", line, re.IGNORECASE)]
    for row in record["rows"]:
        if "not measured" in row["Status"]:
            problems.append(f"{row['Row']}: not measured")
    missed = any("missed" in row["Status"] and "stretch" not in row["Status"] for row in record["rows"])
    if record["exit"] != 0 and not problems and not missed:
        problems.append(f"signoff sim exited with {record['exit']}")
    record["stopped"] = problems
    return record


# ------------------------------------------------------------------
# Running the crossings
# ------------------------------------------------------------------

def judged(record, folder):
    """collect(), with an unreadable table or log kept as the run's failure."""
    try:
        return collect(record, folder)
    except (CrossingFailure, OSError, ValueError) as exc:
        return record | {"rows": [], "figures": {}, "stopped": [str(exc)]}


def run_all(order, out, jobs, runner=run_one, on_start=None, on_done=None, cores=CORES):
    """(bench, crossing) pairs started in the given order on at most `jobs`
    cores; the records come back in that order."""
    waiting, running, done = list(order), {}, {}

    def need(pair):
        return min(cores.get(pair[0], 1), jobs)

    def one(pair):
        bench, corner = pair
        folder = out / f"{bench}.{corner}"
        return judged(runner(bench, corner, folder), folder)

    # Runs are handed out from this thread alone, so they start in order.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while waiting or running:
            while waiting and sum(map(need, running.values())) + need(waiting[0]) <= jobs:
                pair = waiting.pop(0)
                print(f"# {pair[0]} at {pair[1]}", flush=True)
                if on_start:
                    on_start(pair)
                running[pool.submit(one, pair)] = pair
            ready, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in ready:
                pair = running.pop(future)
                done[pair] = record = future.result()
                print(f"# {pair[0]} at {pair[1]}: exit {record['exit']}, {record['seconds']:.0f} s", flush=True)
                if on_done:
                    on_done([done[key] for key in order if key in done])
    return [done[pair] for pair in order]


def saved_records(order, out):
    records = []
    for bench, corner in order:
        folder = out / f"{bench}.{corner}"
        saved = out / f"{folder.name}.json"
        if saved.is_file():
            records.append(judged(json.loads(saved.read_text()), folder))
    return records


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def block_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True, text=True)
    stat = subprocess.run(["git", "diff", "--stat", "blocks/", "layout/"], cwd=REPO, capture_output=True, text=True)
    if head.returncode != 0 or stat.returncode != 0:
        raise CrossingFailure("git could not report the state of blocks/ and layout/")
    return {"commit": head.stdout.strip(), "diff": stat.stdout.rstrip(),
            "time": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}


def pending_reasons(path=PENDING):
    reasons = {}
    if Path(path).is_file():
        for line in Path(path).read_text().splitlines():
            match = re.match(r"^\S+:spec:(\w+)\s+(.+)$", line)
            if match:
                reasons[match.group(1)] = match.group(2).strip()
    return reasons


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def failures(records):
    """Plain lines for every run that stopped and every row that signoff marked missed."""
    lines, budget = [], []
    for record in records:
        where = f"`{record['bench']}` at {record['corner']}"
        for problem in record["stopped"]:
            lines.append(f"{where} did not complete: {problem}.")
        for row in record["rows"]:
            if "missed" not in row["Status"]:
                continue
            text = (f"{where}: {row['Row']} is {row['Worst']} {row['Unit']} against "
                    f"{row['Limit']} {row['Unit']} ({row['Status']}).")
            (budget if "stretch" in row["Status"] else lines).append(text)
    return lines, budget


def listed(items):
    items = [f"`{item}`" for item in items]
    return " and ".join(items) if len(items) < 3 else ", ".join(items[:-1]) + " and " + items[-1]


def intro(drawn, schematics, benches, options=()):
    if options:
        text = (f"This file is generated by `benches/crossings.py {' '.join(options)}` from one run of "
                f"{'bench' if len(benches) == 1 else 'benches'} {listed(benches)} at each crossing below. "
                "It is not edited by hand. ")
    else:
        text = ("This file is generated by `make crossings` (`benches/crossings.py`) from one run of "
                "each block's shortest bench at each crossing. It is not edited by hand. ")
    if not drawn:
        return text + ("Every figure comes from the block schematics with their wire loads, simulated by "
                       "`signoff sim` with `benches/crossings.toml`. Nothing here is extracted or from the "
                       "model, and the run is kept outside CI.")
    text += "Every figure comes from `signoff sim` with `benches/crossings.toml`. "
    for parasitics in sorted(set(drawn.values())):
        cells = [cell for cell, kind in drawn.items() if kind == parasitics]
        if len(cells) == 1:
            text += (f"The drawn block {listed(cells)} is simulated from a netlist extracted from its "
                     f"layout with {parasitics}. ")
        else:
            text += (f"The drawn blocks {listed(cells)} are simulated from netlists extracted from their "
                     f"layouts with {parasitics}. ")
    if schematics:
        text += f"The other blocks ({listed(schematics)}) are simulated from their schematics with their wire loads. "
    return text + "Nothing here is from the model, and the run is kept outside CI."


def render(corners, benches, records, state, config_rows, sources, options=()):
    by_key = {(record["bench"], record["corner"]): record for record in records}
    names = [corner["name"] for corner in corners]
    jobs = state.get("jobs", 1)
    missed, budget = failures(records)
    pending = pending_reasons()
    out = ["# hutch-tone corner crossings", ""]
    out.append(intro(*sources, benches, options))
    out.append("")

    out += ["## 1. Crossings", ""]
    out.append("The specification's ranges allow the crossings below beyond the three sign-off corners "
               "(slow and cold, fast and hot at low supply, and the passives against typical transistors).")
    out.append("")
    out.append(table(["crossing", "transistors", "passives", "supply", "temperature"],
                     [list(describe(corner).values()) for corner in corners]))
    out.append("")

    out += ["## 2. Block state", ""]
    diff = state["diff"] or "(no uncommitted change under blocks/ or layout/)"
    out.append(f"The runs started at {state['time']} on commit {state['commit']}, with the following "
               "uncommitted changes under `blocks/` and `layout/` (`git diff --stat blocks/ layout/` at the start).")
    out += ["", "```", diff, "```", ""]

    out += ["## 3. Benches", ""]
    out.append("Each block was run on the shortest existing bench that checks it. A bench that only "
               "uses the block as a load does not count, so lf runs on the pump bench and not on the "
               f"oscillator benches. The table gives the wall time of each run, with `--jobs {jobs}`. "
               "A run counts as one job, except `push`, which simulates two oscillator points at once "
               "and counts as two. The `div` bench also runs two ngspice processes at once but counts "
               f"as one, so up to {2 * jobs} cores can be busy.")
    out.append("")
    rows = []
    for bench in benches:
        blocks = ", ".join(f"`{block}`" for block, name in SHORTEST.items() if name == bench)
        times = [f"{by_key[(bench, name)]['seconds']:.0f} s" if (bench, name) in by_key else "not run"
                 for name in names]
        rows.append([f"`{bench}`", blocks] + times)
    out.append(table(["bench", "blocks"] + names, rows))
    out.append("")

    out += ["## 4. Rows", ""]
    out.append("The rows below are judged by signoff, which gives each value with its status. The "
               "first group holds the specification's own limits. The second holds its stretch limits "
               "and the plan's block budgets, which are printed and gate nothing.")
    if sources[0] and sources[1]:
        out[-1] += (" signoff adds 'on the schematic' to a status while any block of the bench has no "
                    "layout, even where the measured blocks are drawn.")
    out.append("")
    rows = []
    for stretch in (False, True):
        for row_name, figure, about, is_stretch, limit in config_rows:
            bench = figure.split(".")[0]
            if is_stretch != stretch or bench not in benches:
                continue
            cells = []
            for name in names:
                record = by_key.get((bench, name))
                found = [row for row in (record or {}).get("rows", []) if row["Row"] == about]
                if not found:
                    cells.append("not run")
                    continue
                row = found[0]
                status = row["Status"].split(" on the ")[0].replace(" (stretch)", "")
                cells.append(f"{row['Worst']} {status}".strip())
            rows.append([row_name, limit] + cells)
    out.append(table(["row", "limit"] + names, rows))
    out.append("")

    out += ["## 5. Failures", ""]
    if missed:
        out.append("These runs stopped or missed a row of the specification. They are recorded here and "
                   "are not mended by this run.")
        out.append("")
        out += [f"- {line}" for line in missed]
    else:
        out.append("No run that took place stopped or missed a row of the specification.")
    out.append("")
    absent = [f"`{bench}` at {name}" for bench in benches for name in names if (bench, name) not in by_key]
    if absent:
        out.append("These runs did not take place, so their blocks are unchecked at those crossings.")
        out.append("")
        out += [f"- {line}" for line in absent]
        out.append("")
    about = {name: text for name, _, text, _, _ in config_rows}
    known = [f"- `{row}` is pending in CI: {reason}." for row, reason in pending.items()
             if any(row in line or about.get(row, row) in line for line in missed)]
    if known:
        out.append("The following missed rows are already pending at the sign-off corners.")
        out.append("")
        out += known
        out.append("")
    if budget:
        out.append("These stretch limits and block budgets were missed. They gate nothing.")
        out.append("")
        out += [f"- {line}" for line in budget]
        out.append("")

    out += ["## 6. Figures", ""]
    out.append("Every figure that each bench printed is listed below by crossing, as printed.")
    out.append("")
    for index, bench in enumerate(benches, start=1):
        out += [f"### 6.{index}. `{bench}`", ""]
        figure_names = []
        for name in names:
            for figure in by_key.get((bench, name), {}).get("figures", {}):
                if figure not in figure_names:
                    figure_names.append(figure)
        if not figure_names:
            out += ["The bench printed no figure at any crossing.", ""]
            continue
        out.append(f"The bench `{bench}` printed these figures.")
        out.append("")
        rows = [[figure] + [by_key.get((bench, name), {}).get("figures", {}).get(figure, "none")
                            for name in names] for figure in figure_names]
        out.append(table(["figure"] + names, rows))
        out.append("")
    return "\n".join(out).rstrip() + "\n"


def config_rows(path=CONFIG):
    config = tomllib.loads(Path(path).read_text())
    rows = []
    for row in config.get("spec", []):
        bounds = [f"at least {row['min']:g}"] if "min" in row else []
        bounds += [f"at most {row['max']:g}"] if "max" in row else []
        limit = f"{', '.join(bounds)} {row.get('unit', '')}".strip()
        for name, values in row.get("at", {}).items():
            values = values if isinstance(values, list) else [values]
            limit += f" ({name} {' and '.join(f'{value:g}' for value in values)})"
        rows.append((row["name"], row["figure"], row.get("about", row["name"]), bool(row.get("stretch")), limit))
    return rows


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="shortest block benches at the corner crossings")
    parser.add_argument("--out", default=str(REPO / "build" / "crossings"), help="run folder")
    parser.add_argument("--doc", default=str(DOC), help="report to write")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the runs already in --out")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", help="run only at this crossing (repeatable)")
    parser.add_argument("--jobs", type=int, default=1, help="cores in use at once by signoff sim runs")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs takes 1 or more")
    out = Path(arguments.out).resolve()

    try:
        corners, benches = load_config()
        sources = netlists()
        options = [f"--{kind} {name}" for kind in ("bench", "crossing")
                   for name in getattr(arguments, kind) or []]
        unknown = sorted(set(arguments.bench or []) - set(benches)) + sorted(
            set(arguments.crossing or []) - {corner["name"] for corner in corners})
        if unknown:
            raise CrossingFailure(f"unknown bench or crossing: {', '.join(unknown)}")
        benches = [bench for bench in benches if not arguments.bench or bench in arguments.bench]
        corners = [corner for corner in corners
                   if not arguments.crossing or corner["name"] in arguments.crossing]
        if arguments.report_only:
            state = json.loads((out / "state.json").read_text())
        else:
            state = block_state() | {"jobs": arguments.jobs}
            earlier = out / "state.json"
            if earlier.is_file():
                earlier = json.loads(earlier.read_text())
                if (earlier.get("commit"), earlier.get("diff")) == (state["commit"], state["diff"]):
                    state["time"] = earlier["time"]
            out.mkdir(parents=True, exist_ok=True)
            (out / "state.json").write_text(json.dumps(state, indent=1))
        order = run_order(corners, benches)

        def finished(records):
            Path(arguments.doc).write_text(render(corners, benches, records, state, config_rows(), sources, options))

        if arguments.report_only:
            records = saved_records(order, out)
        else:
            records = run_all(order, out, arguments.jobs, on_done=finished)
        finished(records)
    except (CrossingFailure, OSError, KeyError, ValueError) as exc:
        print(f"crossings failed: {exc}", file=sys.stderr)
        return 1

    missed, _ = failures(records)
    expected = len(benches) * len(corners)
    if len(records) < expected:
        missed.append(f"{expected - len(records)} of {expected} runs are missing")
    for line in missed:
        print(f"crossing failure: {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
