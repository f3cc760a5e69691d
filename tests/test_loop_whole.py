# ----------------------------------------------------------------------
# test_loop_whole.py  Phase step on the whole transistor loop
# ----------------------------------------------------------------------
import json
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loop_model  # noqa: E402
import loop_whole  # noqa: E402

VDD       = 1.2
SAMPLE_S  = 50e-12
OSC_HZ    = 1e9                             # slower than the oscillator to keep the records small
REF_DELAY = 6.7e-9
PUMP_AT   = 30e-9
ICP_A     = 170e-6
KV        = 244.7e6
PORT_HZ   = 24.85e6
FILTER    = {"r": 3.9e3, "c1": 220e-12, "c2": 10.5e-12, "r3": 4.5e3, "c3": 5.0e-12}
STEP_AT   = float(loop.step_time(REF_DELAY, PUMP_AT + 4 / loop.REF_HZ))
UNIT      = loop.TARGET_HZ * loop.STEP_ADVANCE_S


# ----------------------------------------------------------------------
# synthetic runs
# ----------------------------------------------------------------------
def reference(time, advanced_from=None):
    """REF from REF_DELAY with 50 ps ramps, edges after advanced_from moved earlier by the step."""
    period = 1 / loop.REF_HZ
    edges = REF_DELAY + period * np.arange(int(time[-1] / period) + 2)
    if advanced_from is not None:
        edges = np.where(edges > advanced_from, edges - loop.STEP_ADVANCE_S, edges)
    level = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 50e-12 + 0.5, 0.0, 1.0)
        fall = np.clip((edge + period / 2 - time) / 50e-12 + 0.5, 0.0, 1.0)
        level = np.maximum(level, np.minimum(rise, fall))
    return VDD * level


def gained_cycles(time, scale):
    """Oscillator phase gained after the step, scale times the linear loop's response."""
    after = time > STEP_AT
    gained = np.zeros_like(time)
    response = loop_model.phase_step_response(time[after] - STEP_AT, ICP_A, KV, loop.TARGET_HZ / loop.REF_HZ,
                                              FILTER, PORT_HZ)
    gained[after] = scale * UNIT * response
    return gained


def run_record(stop_s, stepped, scale=1.0):
    time = np.arange(0.0, stop_s, SAMPLE_S)
    cycles = OSC_HZ * time + (gained_cycles(time, scale) if stepped else 0.0)
    return time, {"vout": 0.4 * np.sin(2 * np.pi * cycles),
                  "v(ref)": reference(time, STEP_AT if stepped else None),
                  "v(fb)": np.zeros_like(time),
                  "vtune": np.full_like(time, 0.45),
                  "v(cp_en)": np.where(time > PUMP_AT, VDD, 0.0)}


def write_record(path, time, data):
    header = "time " + " ".join(data)
    np.savetxt(path, np.column_stack([time, *data.values()]), header=header, comments="", fmt="%.10e")


def run_folder(folder, reached_s, scale=1.0):
    """Run folder as the bench leaves it, with both runs reached_s past the step."""
    folder.mkdir(parents=True, exist_ok=True)
    manifest = {"commit": "0000000", "corner": "tt", "band": 3, "vdd": VDD, "kv": KV, "port_hz": PORT_HZ,
                "lock_v": 0.45, "pump_edge": 4, "ref_delay": REF_DELAY, "step_at": STEP_AT,
                "stop": STEP_AT + loop.RESPONSE_S + loop_whole.STOP_MARGIN_S,
                "runs": {"plain": {"started": 0.0, "ended": 100.0, "exit": 0},
                         "step": {"started": 0.0, "ended": 120.0, "exit": 0}}}
    (folder / "whole.json").write_text(json.dumps(manifest))
    (folder / "model.json").write_text(json.dumps({"icp_a": ICP_A, "filter": FILTER}))
    for name, stepped in (("plain", False), ("step", True)):
        write_record(folder / f"{name}.dat", *run_record(STEP_AT + reached_s, stepped, scale))
    return folder


# ----------------------------------------------------------------------
# phase from zero crossings
# ----------------------------------------------------------------------
def test_phase_counts_rising_crossings():
    time = np.sort(np.random.default_rng(7).uniform(0, 20e-9, 6000))
    vout = np.sin(2 * np.pi * 4e9 * (time - 0.1e-9))
    crossings, cycles = loop_whole.oscillator_phase(time, vout, 1e-9)
    assert crossings[0] == pytest.approx(1.1e-9, abs=1e-13)
    assert np.polyfit(crossings, cycles, 1)[0] == pytest.approx(4e9, rel=1e-4)
    assert np.interp(7.3e-9, crossings, cycles) == pytest.approx(4e9 * 6.2e-9, abs=2e-3)


def test_phase_of_inverted_output_starts_half_a_cycle_later():
    time = np.arange(0, 5e-9, 5e-12)
    crossings, _ = loop_whole.oscillator_phase(time, -np.sin(2 * np.pi * 4e9 * time), 1e-9)
    assert crossings[0] == pytest.approx(1.125e-9, abs=1e-13)


def test_phase_without_oscillation_fails():
    time = np.arange(0, 5e-9, 5e-12)
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.oscillator_phase(time, np.full_like(time, 0.3), 0.0)


@pytest.mark.parametrize("scale", [1.0, -1.0, 2.0])
def test_step_response_from_crossings(scale):
    span = 0.25e-6
    phases = []
    for stepped in (False, True):
        time, data = run_record(STEP_AT + span + 5e-9, stepped, scale)
        phases.append(loop_whole.oscillator_phase(time, data["vout"], STEP_AT - loop_whole.COUNT_LEAD_S))
    times, response = loop.step_response(*phases, STEP_AT, loop.STEP_ADVANCE_S, span)
    expected = scale * loop_model.phase_step_response(times, ICP_A, KV, loop.TARGET_HZ / loop.REF_HZ, FILTER,
                                                      PORT_HZ)
    assert np.max(np.abs(response - expected)) < 0.01


# ----------------------------------------------------------------------
# records
# ----------------------------------------------------------------------
def test_partial_record_reads():
    time, data = loop_whole.read_record(CASES / "loop_whole_partial.dat")
    assert time[-1] == pytest.approx(1e-9)
    assert data["v(ref)"][-1] == pytest.approx(1.2)


@pytest.mark.parametrize("case", ["loop_whole_truncated.dat", "loop_whole_garbled.dat", "loop_whole_missing.dat"])
def test_damaged_record_fails(case):
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.read_record(CASES / case)


def test_record_without_a_vector_fails(tmp_path):
    lines = (CASES / "loop_whole_partial.dat").read_text().splitlines()
    (tmp_path / "cut.dat").write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.read_record(tmp_path / "cut.dat")


@pytest.mark.parametrize("ends", [(0.9, 0.7), (0.7, 0.9)])
def test_span_is_the_shorter_run(ends):
    phases = [(np.array([0.0, 0.2e-6 + end * loop.RESPONSE_S]), np.array([0.0, 1.0])) for end in ends]
    shorter = np.floor(0.7 * loop.RESPONSE_S / loop_whole.GRID_S + 1e-6) * loop_whole.GRID_S
    assert loop_whole.span_reached(phases, 0.2e-6) == pytest.approx(shorter)


def test_span_is_capped_and_floored():
    phases = [(np.array([0.0, 2.5e-6]), np.array([0.0, 1.0])), (np.array([0.0, 0.5004e-6]), np.array([0.0, 1.0]))]
    assert loop_whole.span_reached(phases, 0.2e-6) == pytest.approx(0.3e-6)
    assert loop_whole.span_reached(phases[:1], 0.2e-6) == pytest.approx(loop.RESPONSE_S)
    assert loop_whole.span_reached(phases[1:], 0.6e-6) == 0.0


# ----------------------------------------------------------------------
# step edge and gaps
# ----------------------------------------------------------------------
def ref_pair(stop_s=200e-9):
    time = np.arange(0.0, stop_s, 10e-12)
    return (time, reference(time)), (time, reference(time, STEP_AT))


def test_step_edge_found():
    plain, stepped = ref_pair()
    edge = loop_whole.check_step_edge(plain, stepped, STEP_AT, loop.STEP_ADVANCE_S, VDD)
    assert STEP_AT < edge < STEP_AT + 1 / loop.REF_HZ


@pytest.mark.parametrize("step_at, advance", [(STEP_AT + 1 / loop.REF_HZ, loop.STEP_ADVANCE_S),
                                              (STEP_AT - 1 / loop.REF_HZ, loop.STEP_ADVANCE_S),
                                              (STEP_AT, 2 * loop.STEP_ADVANCE_S),
                                              (STEP_AT, -loop.STEP_ADVANCE_S)])
def test_step_edge_elsewhere_fails(step_at, advance):
    plain, stepped = ref_pair()
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.check_step_edge(plain, stepped, step_at, advance, VDD)


def test_runs_without_a_step_fail():
    plain, _ = ref_pair()
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.check_step_edge(plain, plain, STEP_AT, loop.STEP_ADVANCE_S, VDD)


@pytest.mark.parametrize("order", [0, 1])
def test_response_gap(order):
    times = np.arange(0, 101) * 1e-9
    pair = [np.full(101, 0.5), np.full(101, 0.5)]
    pair[order][40] = 0.8
    pair[1 - order][70] = 0.4
    assert loop_whole.response_gap_pct(times, pair[0], times, pair[1]) == pytest.approx(30.0)


def test_response_gap_on_other_grids_fails():
    times = np.arange(0, 101) * 1e-9
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.response_gap_pct(times, np.zeros(101), times[:-1], np.zeros(100))


# ----------------------------------------------------------------------
# report
# ----------------------------------------------------------------------
def test_report_matches_linear_loop(tmp_path):
    lines, figures, complete = loop_whole.report(run_folder(tmp_path / "run", 0.25e-6))
    assert 0.248 < figures["span_us"] <= 0.25
    assert figures["model_error_pct"] < 1.0
    assert not complete
    assert any(line.startswith("* partial") for line in lines)


def test_report_catches_a_doubled_response(tmp_path):
    _, figures, _ = loop_whole.report(run_folder(tmp_path / "run", 0.25e-6, scale=2.0))
    assert figures["model_error_pct"] > 50.0


def test_report_on_a_short_span_gives_no_figure(tmp_path):
    lines, figures, complete = loop_whole.report(run_folder(tmp_path / "run", 0.15e-6))
    assert figures == {} and not complete
    assert "too short to judge" in lines[-1]


def test_report_without_a_record_fails(tmp_path):
    folder = run_folder(tmp_path / "run", 0.25e-6)
    (folder / "step.dat").unlink()
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.report(folder)


def test_report_without_manifest_fails(tmp_path):
    folder = run_folder(tmp_path / "run", 0.25e-6)
    (folder / "whole.json").write_text("{\"step_at\": ")
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.report(folder)


def settle_step(folder, settled=True, span_s=loop.RESPONSE_S, scale=1.0):
    """settle_step.json as bench loop's settle run leaves it, holding the linear loop's response."""
    folder.mkdir(parents=True, exist_ok=True)
    times = np.arange(0.0, span_s + 0.5e-9, 1e-9)
    response = scale * loop_model.phase_step_response(times, ICP_A, KV, loop.TARGET_HZ / loop.REF_HZ, FILTER,
                                                      PORT_HZ)
    (folder / "settle_step.json").write_text(json.dumps({
        "step_at": 5.345e-6, "judged": [3.34e-6, 5.34e-6], "settled": settled, "times": times.tolist(),
        "response": response.tolist()}))
    return folder


def test_report_against_the_settle_run_step(tmp_path):
    _, figures, _ = loop_whole.report(run_folder(tmp_path / "run", 0.25e-6), settle_step(tmp_path / "settle"))
    assert figures["behavioural_gap_pct"] < 1.0


def test_report_catches_a_doubled_settle_run_step(tmp_path):
    _, figures, _ = loop_whole.report(run_folder(tmp_path / "run", 0.25e-6),
                                      settle_step(tmp_path / "settle", scale=2.0))
    assert figures["behavioural_gap_pct"] > 50.0


def test_behavioural_response_is_cut_to_the_span(tmp_path):
    times, response = loop_whole.behavioural_response(settle_step(tmp_path), 0.25e-6)
    assert times[-1] == pytest.approx(0.25e-6) and times.shape == response.shape


@pytest.mark.parametrize("settled, span", [(False, loop.RESPONSE_S), (True, 0.1e-6)])
def test_behavioural_response_unsettled_or_short_fails(tmp_path, settled, span):
    folder = settle_step(tmp_path, settled=settled, span_s=span)
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.behavioural_response(folder, 0.25e-6)


def test_behavioural_response_garbled_or_missing_fails(tmp_path):
    (tmp_path / "settle_step.json").write_text((CASES / "loop_settle_step_garbled.json").read_text())
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.behavioural_response(tmp_path, 0.25e-6)
    with pytest.raises(loop_whole.WholeFailure):
        loop_whole.behavioural_response(tmp_path / "none", 0.25e-6)


# ----------------------------------------------------------------------
# partial records from ngspice
# ----------------------------------------------------------------------
RC_DECK = """* record test
V1 in 0 sin(0 1 100meg)
R1 in out 1k
C1 out 0 1p
.save v(in) v(out)
"""


def test_record_control_writes_as_it_goes(tmp_path):
    control = loop_whole.record_control(100e-9, "rc.dat", every_s=30e-9, step_s=10e-12,
                                        saved={"vdiff": "v(in)-v(out)", "v(out)": "v(out)"})
    (tmp_path / "rc.cir").write_text(RC_DECK + control)
    result = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    assert (result.stdout + result.stderr).count("condition met") == 2
    time, data = loop_whole.read_record(tmp_path / "rc.dat", ("vdiff", "v(out)"))
    assert time[-1] == pytest.approx(100e-9)
    assert not (tmp_path / "rc.dat.part").exists()


def test_stopped_run_leaves_a_whole_record(tmp_path):
    control = loop_whole.record_control(20e-6, "rc.dat", every_s=20e-9, step_s=10e-12,
                                        saved={"vdiff": "v(in)-v(out)", "v(out)": "v(out)"})
    (tmp_path / "rc.cir").write_text(RC_DECK + control)
    process = subprocess.Popen(["ngspice", "-b", "rc.cir"], cwd=tmp_path, stdout=subprocess.DEVNULL,
                               stderr=subprocess.DEVNULL)
    for _ in range(2000):
        if (tmp_path / "rc.dat").exists() or process.poll() is not None:
            break
        clock.sleep(0.01)
    process.terminate()
    process.wait()
    time, _ = loop_whole.read_record(tmp_path / "rc.dat", ("vdiff", "v(out)"))
    assert 20e-9 <= time[-1] < 20e-6
