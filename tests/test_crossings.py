# ------------------------------------------------------------------
# test_crossings.py  Tests of the corner crossing runner
# ------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ORDER = [("bias_check", "ss_cold"), ("push", "ff_hot_low"), ("div", "ss_cold"),
         ("pump", "tt_wcs"), ("pump", "ff_hot_low")]


def plant(folder, bench, corner, table=None, log=True, point=None):
    """A run folder laid out as signoff sim leaves it."""
    spec = folder / "spec"
    (spec / bench).mkdir(parents=True, exist_ok=True)
    if table:
        shutil.copy(CASES / table, spec / "table.md")
    if log:
        run = spec / bench / (f"{corner}_{point}" if point else corner)
        run.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "crossings_command.log", run / "command.log")


def record(bench, corner, exit_code=0, output=""):
    return {"bench": bench, "corner": corner, "command": "signoff sim", "exit": exit_code,
            "seconds": 1.0, "output": output}


# ------------------------------------------------------------------
# Order with several jobs
# ------------------------------------------------------------------

class SlowRunner:
    """Stands in for signoff sim and keeps the runs' overlap."""

    def __init__(self, seconds):
        self.seconds, self.lock = seconds, threading.Lock()
        self.active = self.most = 0
        self.events = []

    def __call__(self, bench, corner, folder):
        with self.lock:
            self.active += 1
            self.most = max(self.most, self.active)
        time.sleep(self.seconds[(bench, corner)])
        plant(folder, bench, corner, "crossings_table_met.md")
        with self.lock:
            self.active -= 1
            self.events.append(("done", (bench, corner)))
        return record(bench, corner)


@pytest.mark.parametrize("first, rest", [(0.4, 0.05), (0.05, 0.2)])
def test_runs_start_in_order_with_several_jobs(tmp_path, first, rest):
    seconds = {pair: rest for pair in ORDER} | {ORDER[0]: first}
    runner = SlowRunner(seconds)
    started = []

    def on_start(pair):
        started.append(pair)
        runner.events.append(("start", pair))

    records = crossings.run_all(ORDER, tmp_path, 2, runner=runner, on_start=on_start, cores={})
    assert started == ORDER
    assert runner.most == 2
    for index, (kind, _) in enumerate(runner.events):
        if kind == "start":
            kinds = [kind for kind, _ in runner.events[:index + 1]]
            assert kinds.count("start") - kinds.count("done") <= 2
    assert [(item["bench"], item["corner"]) for item in records] == ORDER
    assert all(item["stopped"] == [] for item in records)


def test_long_first_run_does_not_hold_the_queue(tmp_path):
    seconds = {pair: 0.05 for pair in ORDER} | {ORDER[0]: 0.5}
    runner = SlowRunner(seconds)
    crossings.run_all(ORDER, tmp_path, 2, runner=runner, cores={},
                      on_start=lambda pair: runner.events.append(("start", pair)))
    first_done = runner.events.index(("done", ORDER[0]))
    assert runner.events.index(("start", ORDER[-1])) < first_done


def test_one_job_runs_one_at_a_time(tmp_path):
    runner = SlowRunner({pair: 0.02 for pair in ORDER})
    crossings.run_all(ORDER, tmp_path, 1, runner=runner)
    assert runner.most == 1


def test_two_core_runs_share_the_cores_in_order(tmp_path):
    order = [("push", "ss_cold"), ("push", "ff_hot_low"), ("bias_check", "ss_cold"), ("div", "ss_cold")]
    seconds = {pair: 0.05 for pair in order} | {order[0]: 0.3}
    runner = SlowRunner(seconds)
    started = []

    def on_start(pair):
        started.append(pair)
        runner.events.append(("start", pair))

    crossings.run_all(order, tmp_path, 4, runner=runner, cores={"push": 2}, on_start=on_start)
    assert started == order
    assert runner.most == 3
    for index, (kind, _) in enumerate(runner.events):
        if kind == "start":
            held = {}
            for kind, pair in runner.events[:index + 1]:
                held[pair] = kind == "start"
            assert sum(2 if bench == "push" else 1 for (bench, _), on in held.items() if on) <= 4


def test_two_core_run_takes_the_only_core(tmp_path):
    runner = SlowRunner({pair: 0.02 for pair in ORDER})
    records = crossings.run_all(ORDER, tmp_path, 1, runner=runner, cores={"push": 2})
    assert runner.most == 1
    assert len(records) == len(ORDER)


def test_report_is_rewritten_in_order_after_each_run(tmp_path):
    seconds = {pair: 0.02 for pair in ORDER} | {ORDER[0]: 0.3}
    seen = []
    crossings.run_all(ORDER, tmp_path, 3, runner=SlowRunner(seconds), cores={},
                      on_done=lambda done: seen.append([(item["bench"], item["corner"]) for item in done]))
    assert len(seen) == len(ORDER)
    assert seen[-1] == ORDER
    assert ORDER[0] not in seen[0]
    for done in seen:
        assert done == [pair for pair in ORDER if pair in done]


# ------------------------------------------------------------------
# A failed run is never a pass
# ------------------------------------------------------------------

def test_met_run_has_no_failure(tmp_path):
    plant(tmp_path, "bias_check", "ss_cold", "crossings_table_met.md")
    done = crossings.collect(record("bias_check", "ss_cold"), tmp_path)
    assert done["stopped"] == []
    assert done["figures"]["vmid_vvar_mv"] == "0.47"
    assert crossings.failures([done]) == ([], [])


def test_run_that_left_nothing_failed(tmp_path):
    done = crossings.collect(record("push", "ss_cold", 1, "push ss_cold: python3 exited with 1"), tmp_path)
    assert "signoff wrote no table" in done["stopped"]
    assert "the bench left no output" in done["stopped"]
    assert "push ss_cold: python3 exited with 1" in done["stopped"]
    lines, _ = crossings.failures([done])
    assert lines and all("did not complete" in line for line in lines)


def test_nonzero_exit_with_met_rows_failed(tmp_path):
    plant(tmp_path, "bias_check", "ss_cold", "crossings_table_met.md")
    done = crossings.collect(record("bias_check", "ss_cold", 1), tmp_path)
    assert done["stopped"] == ["signoff sim exited with 1"]


def test_time_out_is_named(tmp_path):
    plant(tmp_path, "div", "ss_cold", "crossings_table_met.md")
    text = "div ss_cold: bash had not finished after 45 minutes (patience = 3 triples every time-out)"
    done = crossings.collect(record("div", "ss_cold", 1, text), tmp_path)
    assert done["stopped"] == [text]


def test_failure_names_files_inside_the_run_folder(tmp_path):
    folder = tmp_path / "div.ss_cold"
    text = f"div ss_cold: the command of bench div exited with 1: see {folder}/spec/div/ss_cold/delay.log"
    output = text + "\nrow divider_speed, not measured: the command of bench div exited with 1"
    done = crossings.collect(record("div", "ss_cold", 1, output), folder)
    assert "div ss_cold: the command of bench div exited with 1: see div.ss_cold/spec/div/ss_cold/delay.log" \
        in done["stopped"]
    assert not any(line.startswith("row ") for line in done["stopped"])


def test_missed_row_is_a_failure_and_stretch_a_budget(tmp_path):
    plant(tmp_path, "push", "ff_hot_low", "crossings_table_missed.md")
    done = crossings.collect(record("push", "ff_hot_low", 1), tmp_path)
    assert done["stopped"] == []
    lines, budget = crossings.failures([done])
    assert len(lines) == 1 and "-37.761 dBc" in lines[0]
    assert len(budget) == 1 and "25.503 MHz/V" in budget[0]


def test_garbled_table_fails():
    with pytest.raises(crossings.CrossingFailure, match="row"):
        crossings.read_table(CASES / "crossings_table_garbled.md")


def test_garbled_table_is_a_failed_run(tmp_path):
    def runner(bench, corner, folder):
        plant(folder, bench, corner, "crossings_table_garbled.md")
        return record(bench, corner)

    [done] = crossings.run_all([("pump", "tt_bcs")], tmp_path, 2, runner=runner)
    assert done["stopped"] and "cells" in done["stopped"][0]
    assert crossings.failures([done])[0]


def test_missing_signoff_is_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    folder = tmp_path / "bias_check.ss_cold"
    done = crossings.collect(crossings.run_one("bias_check", "ss_cold", folder), folder)
    assert done["exit"] == 127
    assert "signoff wrote no table" in done["stopped"]
    assert json.loads((tmp_path / "bias_check.ss_cold.json").read_text())["exit"] == 127


# ------------------------------------------------------------------
# Runs at several conditions
# ------------------------------------------------------------------

def test_figures_of_each_temperature_are_kept_apart(tmp_path):
    plant(tmp_path, "vreg", "ss_cold", "crossings_table_met.md", point="temp_-40")
    plant(tmp_path, "vreg", "ss_cold", point="temp_125")
    done = crossings.collect(record("vreg", "ss_cold"), tmp_path)
    assert done["stopped"] == []
    assert set(done["figures"]) >= {"power_mw (temp -40)", "power_mw (temp 125)"}


def test_other_crossing_folder_is_not_taken(tmp_path):
    plant(tmp_path, "vreg", "tt_wcs", "crossings_table_met.md")
    assert crossings.point_logs(tmp_path, "vreg", "tt") == {}
    done = crossings.collect(record("vreg", "tt"), tmp_path)
    assert "the bench left no output" in done["stopped"]


# ------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------

def report_only(tmp_path, monkeypatch, *extra):
    doc = tmp_path / "crossings.md"
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--report-only", "--out", str(tmp_path),
                                      "--doc", str(doc), "--bench", "bias_check", *extra])
    return crossings.main(), doc


def save(tmp_path, bench, corner, exit_code, table):
    folder = tmp_path / f"{bench}.{corner}"
    plant(folder, bench, corner, table)
    (tmp_path / f"{bench}.{corner}.json").write_text(json.dumps(record(bench, corner, exit_code)))


@pytest.fixture
def state(tmp_path):
    (tmp_path / "state.json").write_text(json.dumps(
        {"commit": "0000000", "diff": "", "time": "2026-01-01 00:00 UTC", "jobs": 4}))


def test_failed_run_fails_the_script(tmp_path, monkeypatch, state):
    save(tmp_path, "bias_check", "ss_cold", 1, "crossings_table_met.md")
    code, doc = report_only(tmp_path, monkeypatch, "--crossing", "ss_cold")
    assert code == 1
    assert "`bias_check` at ss_cold did not complete: signoff sim exited with 1." in doc.read_text()


def test_garbled_saved_run_fails_the_script(tmp_path, monkeypatch, state):
    save(tmp_path, "bias_check", "ss_cold", 0, "crossings_table_garbled.md")
    code, doc = report_only(tmp_path, monkeypatch, "--crossing", "ss_cold")
    assert code == 1
    assert "`bias_check` at ss_cold did not complete:" in doc.read_text()
    assert "0.47 met" not in doc.read_text()


def test_missing_run_fails_the_script(tmp_path, monkeypatch, state):
    save(tmp_path, "bias_check", "ss_cold", 0, "crossings_table_met.md")
    code, doc = report_only(tmp_path, monkeypatch, "--crossing", "ss_cold", "--crossing", "tt_bcs")
    assert code == 1
    text = doc.read_text()
    assert "- `bias_check` at tt_bcs" in text
    assert "with `--jobs 4`" in text
    assert "up to 8 cores can be busy" in text


def test_every_run_met_passes(tmp_path, monkeypatch, state):
    save(tmp_path, "bias_check", "ss_cold", 0, "crossings_table_met.md")
    code, doc = report_only(tmp_path, monkeypatch, "--crossing", "ss_cold")
    assert code == 0
    assert "| bias_tracking | at least -20, at most 20 mV | 0.47 met |" in doc.read_text()


def test_report_names_its_selection_and_the_drawn_blocks(tmp_path, monkeypatch, state):
    save(tmp_path, "bias_check", "ss_cold", 0, "crossings_table_met.md")
    code, doc = report_only(tmp_path, monkeypatch, "--crossing", "ss_cold")
    text = doc.read_text()
    assert "generated by `benches/crossings.py --bench bias_check --crossing ss_cold`" in text
    assert "`div23_cml` and `div23_tspc` are simulated from netlists extracted" in text
    assert "Nothing here is extracted" not in text
    assert "signoff adds 'on the schematic' to a status" in text


# ------------------------------------------------------------------
# Drawn blocks and schematics
# ------------------------------------------------------------------

LIBRARY = """
[library]
cells = ["bias", "div23_cml", "div23_tspc"]
"""

DRAWN = """
[[cell]]
name       = "{name}"
layout     = "build/layout/{name}.gds"
parasitics = "{parasitics}"
"""


def write_config(tmp_path, *cells):
    path = tmp_path / "crossings.toml"
    path.write_text(LIBRARY + "".join(DRAWN.format(name=name, parasitics=kind) for name, kind in cells))
    return path


def test_crossings_simulate_the_drawn_cells_of_sign_off():
    signoff = tomllib.loads((crossings.REPO / "signoff" / "hutch-tone.toml").read_text())
    config = tomllib.loads(crossings.CONFIG.read_text())
    assert config["cell"] == signoff["cell"]
    drawn, schematics = crossings.netlists()
    assert drawn == {"div23_cml": "capacitance only", "div23_tspc": "capacitance only"}
    assert "div23_cml" not in schematics and "bias" in schematics and "vco" in schematics


def test_no_drawn_cell_says_nothing_is_extracted(tmp_path):
    drawn, schematics = crossings.netlists(write_config(tmp_path))
    assert drawn == {} and schematics == ["bias", "div23_cml", "div23_tspc"]
    text = crossings.intro(drawn, schematics, ["div"])
    assert "from the block schematics" in text and "Nothing here is extracted" in text


def test_each_drawn_cell_is_named_with_its_parasitics(tmp_path):
    path = write_config(tmp_path, ("div23_tspc", "rc"), ("div23_cml", "c"))
    text = crossings.intro(*crossings.netlists(path), ["div"], ["--bench div"])
    assert "block `div23_cml` is simulated from a netlist extracted from its layout with capacitance only" in text
    assert "block `div23_tspc` is simulated from a netlist extracted from its layout with resistance and" in text
    assert "The other blocks (`bias`)" in text
    assert "Nothing here is extracted" not in text


def test_cell_without_layout_stays_a_schematic(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(LIBRARY + '[[cell]]\nname = "div23_cml"\nschematic = "blocks/div23_cml.spice"\n')
    drawn, schematics = crossings.netlists(path)
    assert drawn == {} and "div23_cml" in schematics


@pytest.mark.parametrize("text", [LIBRARY + DRAWN.format(name="div23_cml", parasitics="r"), "[library\n"])
def test_garbled_cell_fails(tmp_path, text):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(crossings.CrossingFailure):
        crossings.netlists(path)


def test_zero_jobs_is_refused(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        report_only(tmp_path, monkeypatch, "--jobs", "0")


def test_block_state_covers_the_layout_scripts(monkeypatch):
    calls = []

    def fake_run(command, **kwargs):
        calls.append(command)
        return subprocess.CompletedProcess(command, 0, stdout=" layout/div23_cml.tcl | 2 +-\n", stderr="")

    monkeypatch.setattr(crossings.subprocess, "run", fake_run)
    state = crossings.block_state()
    assert ["git", "diff", "--stat", "blocks/", "layout/"] in calls
    assert "layout/div23_cml.tcl" in state["diff"]


def test_block_state_without_git_fails(monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run",
                        lambda command, **kwargs: subprocess.CompletedProcess(command, 128, stdout="", stderr=""))
    with pytest.raises(crossings.CrossingFailure, match="layout/"):
        crossings.block_state()
