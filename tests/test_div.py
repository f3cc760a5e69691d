# ------------------------------------------------------------------
# test_div.py  Known-answer tests of the divider testbench
# ------------------------------------------------------------------

import io
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import div  # noqa: E402
import div23_tspc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FREQ = 4.0e9
PERIOD = 1 / FREQ
VDD = 1.2
OUTPUT_DELAY_S = 30e-12


def record(moduli, spans, odd=None, stop=None):
    """Sine clock and divided output, each period set by the hold it starts in.

    odd maps (hold, index) to a period length in clock cycles. Index 0 is the
    first period that starts after the hold's start and index -1 the period
    that straddles it.
    """
    odd = odd or {}
    stop = spans[-1][1] if stop is None else stop
    edges = []
    cycle = 1
    while cycle * PERIOD + OUTPUT_DELAY_S <= stop:
        edge = cycle * PERIOD + OUTPUT_DELAY_S
        hold = next((k for k, (_, end) in enumerate(spans) if edge < end), len(spans) - 1)
        length = moduli[hold]
        if edge > spans[hold][0]:
            index = sum(1 for earlier in edges if earlier > spans[hold][0])
            length = odd.get((hold, index), length)
        following = hold + 1
        if following < len(spans) and edge < spans[following][0] <= edge + length * PERIOD:
            length = odd.get((following, -1), length)
        edges.append(edge)
        cycle += length
    time = np.arange(0.0, stop + PERIOD / 100, PERIOD / 50)
    clock = np.sin(2 * np.pi * FREQ * time)
    edges = np.array(edges)
    since = time - edges[np.maximum(np.searchsorted(edges, time, side="right") - 1, 0)]
    output = np.where((time >= edges[0]) & (since < 1.5 * PERIOD), VDD, 0.0)
    return time, clock, output


def judge(moduli, spans, waves):
    time, clock, output = waves
    return div.stepped_counts_correct(time, clock, output, VDD / 2, moduli, spans,
                                      div.COUNTED_PERIODS)


def periods_in_hold(moduli, spans, hold):
    time, _, output = record(moduli, spans)
    edges = div.measure.crossing_times(time, output, VDD / 2, "rise")
    start, end = spans[hold]
    return int(np.count_nonzero((edges > start) & (edges <= end))) - 1


# ------------------------------------------------------------------
# Holds and P sources
# ------------------------------------------------------------------

def test_holds_cover_start_up_warm_up_and_counted_periods():
    spans = div.holds((4, 5, 6, 7), PERIOD)
    lengths = [(div.WARM_PERIODS + div.COUNTED_PERIODS + 1.5) * m * PERIOD for m in (4, 5, 6, 7)]
    assert spans[0] == pytest.approx((div.START_S, div.START_S + lengths[0]))
    for (start, end), (_, before), length in zip(spans[1:], spans, lengths[1:]):
        assert start == pytest.approx(before)
        assert end - start == pytest.approx(length)
    assert spans[-1][1] == pytest.approx(div.START_S + 7.5 * 22 * PERIOD)


@pytest.mark.parametrize("moduli", [(7, 6, 5, 4), (4, 6, 5, 7), (4, 4)])
def test_holds_refuse_moduli_that_do_not_rise(moduli):
    with pytest.raises(ValueError, match="do not rise"):
        div.holds(moduli, PERIOD)


@pytest.mark.parametrize("freq", [3.625e9, 2.96875e9, 150e6])
def test_transient_stops_at_the_last_hold_end(freq):
    spans = div.holds((2, 3), 1 / freq)
    line = next(line for line in div.stepped_transient(1 / freq, spans[-1][1]).splitlines()
                if line.startswith(".tran"))
    assert float(line.split()[2]) == pytest.approx(spans[-1][1], rel=1e-8)


def pwl_value(source, at):
    points = [float(x) for x in source.split("pwl(")[1].rstrip(")").split()]
    times, values = points[0::2], points[1::2]
    return float(np.interp(at, times, values))


@pytest.mark.parametrize("bit", [0, 1])
def test_p_source_steps_through_every_modulus(bit):
    moduli = (4, 5, 6, 7)
    spans = div.holds(moduli, PERIOD)
    source = div.stepped_source(f"Vp{bit}", f"p{bit}s", moduli, 4, bit, spans, VDD)
    assert source.startswith(f"Vp{bit} p{bit}s 0 pwl(")
    for modulus, (start, end) in zip(moduli, spans):
        assert pwl_value(source, 0.5 * (start + end)) == pytest.approx(VDD * (((modulus - 4) >> bit) & 1))
        assert pwl_value(source, end - 1e-12) == pytest.approx(VDD * (((modulus - 4) >> bit) & 1))


# ------------------------------------------------------------------
# Stepped count check
# ------------------------------------------------------------------

@pytest.mark.parametrize("moduli", [(4, 5, 6, 7), (2, 3)])
def test_right_counts_pass(moduli):
    spans = div.holds(moduli, PERIOD)
    assert judge(moduli, spans, record(moduli, spans))


@pytest.mark.parametrize("hold", range(4))
@pytest.mark.parametrize("change", [+1, -1])
def test_one_period_a_cycle_off_fails(hold, change):
    moduli = (4, 5, 6, 7)
    spans = div.holds(moduli, PERIOD)
    odd = {(hold, div.WARM_PERIODS + 2): moduli[hold] + change}
    assert not judge(moduli, spans, record(moduli, spans, odd))


@pytest.mark.parametrize("hold", range(2))
def test_tspc_period_a_cycle_long_fails(hold):
    spans = div.holds((2, 3), PERIOD)
    assert not judge((2, 3), spans, record((2, 3), spans, {(hold, 3): 4}))


@pytest.mark.parametrize("hold", range(4))
def test_first_and_last_counted_periods_are_judged(hold):
    moduli = (4, 5, 6, 7)
    spans = div.holds(moduli, PERIOD)
    last = periods_in_hold(moduli, spans, hold) - 1
    assert last >= div.WARM_PERIODS + div.COUNTED_PERIODS - 1
    short = moduli[hold] - 1
    assert not judge(moduli, spans, record(moduli, spans, {(hold, div.WARM_PERIODS): short}))
    assert not judge(moduli, spans, record(moduli, spans, {(hold, last): short}))


def test_periods_around_a_change_are_not_counted(monkeypatch):
    moduli = (4, 5, 6, 7)
    spans = div.holds(moduli, PERIOD)
    odd = {(hold, index): moduli[hold] - 1 - index
           for hold in range(1, 4) for index in range(div.WARM_PERIODS)}
    odd.update({(hold, -1): moduli[hold] + 1 for hold in range(1, 4)})
    odd[(0, 0)] = 3
    odd[(0, 1)] = 6
    waves = record(moduli, spans, odd)
    assert judge(moduli, spans, waves)
    monkeypatch.setattr(div, "WARM_PERIODS", 0)
    assert not judge(moduli, spans, waves)


def test_record_that_ends_early_fails():
    moduli = (4, 5, 6, 7)
    spans = div.holds(moduli, PERIOD)
    with pytest.raises(ValueError, match="record ends"):
        judge(moduli, spans, record(moduli, spans, stop=spans[2][1]))


def test_output_without_edges_fails():
    moduli = (4, 5, 6, 7)
    spans = div.holds(moduli, PERIOD)
    time, clock, output = record(moduli, spans)
    assert not judge(moduli, spans, (time, clock, np.full_like(time, VDD)))
    assert not judge(moduli, spans, (time, np.zeros_like(time), output))


def test_output_that_stops_in_the_last_hold_fails():
    moduli = (4, 5, 6, 7)
    spans = div.holds(moduli, PERIOD)
    time, clock, output = record(moduli, spans)
    output[time > spans[3][0] + 10 * PERIOD] = 0.0
    assert not judge(moduli, spans, (time, clock, output))


# ------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------

class FakeSetup:
    def __init__(self, workdir):
        self.workdir = workdir
        self.vdd = VDD


class FakeProcess:
    def __init__(self, lines=()):
        self.stdin = io.StringIO()
        self.stdout = io.StringIO("".join(lines))

    def wait(self, timeout=None):
        return 0

    def kill(self):
        pass


def fake_ngspice(monkeypatch, case):
    """ngspice that writes a stored record at every stop."""
    def send(process, log, commands, log_file):
        if case is not None:
            shutil.copy(CASES / case, log_file.parent / "chain.txt")
    monkeypatch.setattr(div.subprocess, "Popen", lambda *args, **kwargs: FakeProcess())
    monkeypatch.setattr(div, "send", send)


def chain_run(workdir):
    spans = div.holds((4, 5, 6, 7), PERIOD)
    return div.stepped_run(FakeSetup(workdir), "* deck\n", "chain", ["v(inp)", "v(inn)", "v(fo2)"],
                           lambda v: v["v(inp)"] - v["v(inn)"], "v(fo2)", (4, 5, 6, 7), spans)


@pytest.mark.parametrize("case, message", [
    ("div_chain_truncated.txt", "record ends"),
    ("div_chain_garbled.txt", "non-numeric"),
    (None, "no such file"),
])
def test_bad_record_fails_the_bench(tmp_path, monkeypatch, case, message):
    fake_ngspice(monkeypatch, case)
    with pytest.raises(div.BenchFailure, match=message):
        chain_run(tmp_path)


@pytest.mark.parametrize("lines, message", [
    (["Circuit: * deck\n", "Error: unknown subckt: div23_cml\n", "@@div-done\n"], "unknown subckt"),
    (["doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", "@@div-done\n"], "too small"),
    (["Circuit: * deck\n"], "ngspice ended"),
])
def test_ngspice_failure_fails_the_bench(tmp_path, lines, message):
    with open(tmp_path / "chain.log", "w") as log, pytest.raises(div.BenchFailure, match=message):
        div.send(FakeProcess(lines), log, ["run"], tmp_path / "chain.log")


def test_ngspice_reply_is_read_to_the_mark(tmp_path):
    process = FakeProcess(["Circuit: * deck\n", "No. of Data Rows : 10\n", "@@div-done\n", "later\n"])
    with open(tmp_path / "chain.log", "w") as log:
        div.send(process, log, ["run", "wrdata chain.txt v(fo2)"], tmp_path / "chain.log")
    assert process.stdin.getvalue() == "run\nwrdata chain.txt v(fo2)\necho @@div-done\n"
    assert process.stdout.readline() == "later\n"
    assert "Data Rows" in (tmp_path / "chain.log").read_text()


def write_record(path, time, clock, output, stop):
    keep = time <= stop * (1 + 1e-9)
    rows = np.column_stack([time, VDD + 0.2 * clock, VDD - 0.2 * clock, output])[keep]
    lines = [" time v(inp) v(inn) v(fo2)"] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("odd, stops, expected", [
    ({}, 4, True),
    ({(1, div.WARM_PERIODS + 1): 6}, 2, False),
    ({(3, div.WARM_PERIODS + 1): 8}, 4, False),
])
def test_stepped_run_ends_at_the_first_miscount(tmp_path, monkeypatch, odd, stops, expected):
    moduli = (4, 5, 6, 7)
    spans = div.holds(moduli, PERIOD)
    time, clock, output = record(moduli, spans, odd)
    sent = []

    def send(process, log, commands, log_file):
        sent.append(commands)
        stop = next((float(c.split()[-1]) for c in commands if c.startswith("stop when")), spans[-1][1])
        if any(c.startswith("wrdata") for c in commands):
            write_record(tmp_path / "chain.txt", time, clock, output, stop)

    monkeypatch.setattr(div.subprocess, "Popen", lambda *args, **kwargs: FakeProcess())
    monkeypatch.setattr(div, "send", send)
    assert chain_run(tmp_path) is expected
    assert len(sent) == 1 + stops
    assert sent[1][-2] == "run" and all(commands[-2] == "resume" for commands in sent[2:])


# ------------------------------------------------------------------
# Speed scan
# ------------------------------------------------------------------

CHAIN_GRID = div.grid_hz(div.CHAIN_GRID_MHZ)


def pattern(failing_mhz, top_mhz):
    """Pass below top_mhz except at the listed points, and record every call."""
    calls = []

    def check(freq):
        calls.append(freq)
        mhz = round(freq / 1e6)
        return mhz <= top_mhz and mhz not in failing_mhz

    return check, calls


@pytest.mark.parametrize("with_pool", [False, True])
def test_scan_stops_below_a_window_under_a_passing_region(with_pool):
    # ss pattern of the drawn first cell: misses at 3.6 and 3.8 GHz, passes 4.0 to 5.0
    check, calls = pattern({3600, 3800}, 5000)
    pool = ThreadPoolExecutor(max_workers=2) if with_pool else None
    try:
        assert div.highest_correct(check, CHAIN_GRID, pool) == pytest.approx(3.5e9)
    finally:
        if pool:
            pool.shutdown()
    assert 3.6e9 in calls and 4.0e9 not in calls and 4.7e9 not in calls


def test_scan_of_the_tt_window_reports_below_it():
    check, _ = pattern({4800, 5000}, 7000)
    assert div.highest_correct(check, CHAIN_GRID) == pytest.approx(4.7e9)


@pytest.mark.parametrize("top_mhz, expected", [
    (4700, 4.7e9), (4750, 4.7e9), (4650, 4.6e9), (3200, 3.0e9), (2900, 2.0e9),
    (5100, 5.0e9), (5300, 5.25e9), (5900, 5.5e9), (6200, 6.0e9), (9000, 6.0e9),
])
def test_scan_of_a_monotonic_pattern(top_mhz, expected):
    check, calls = pattern(set(), top_mhz)
    assert div.highest_correct(check, CHAIN_GRID) == pytest.approx(expected)
    assert calls == [freq for freq in CHAIN_GRID if freq <= expected * (1 + 1e-9)] + \
        [freq for freq in CHAIN_GRID if freq > expected * (1 + 1e-9)][:1]


@pytest.mark.parametrize("failing, expected", [
    ({3000}, 2.0e9), ({3900}, 3.8e9), ({5250}, 5.0e9), ({5500}, 5.25e9), ({4800, 4900}, 4.7e9),
])
@pytest.mark.parametrize("with_pool", [False, True])
def test_scan_finds_a_window_below_a_passing_region(failing, expected, with_pool):
    check, calls = pattern(failing, 9000)
    pool = ThreadPoolExecutor(max_workers=2) if with_pool else None
    try:
        assert div.highest_correct(check, CHAIN_GRID, pool) == pytest.approx(expected)
    finally:
        if pool:
            pool.shutdown()
    assert min(failing) * 1e6 in calls
    if not with_pool:
        assert calls[-1] == min(failing) * 1e6


def test_scan_with_a_pool_gives_the_serial_result():
    for failing, top in (({4800, 5000}, 7000), (set(), 4650), ({2000}, 9000), (set(), 9000)):
        check, _ = pattern(failing, top)
        with ThreadPoolExecutor(max_workers=2) as pool:
            pooled = div.highest_correct(check, CHAIN_GRID, pool)
        check, _ = pattern(failing, top)
        assert pooled == div.highest_correct(check, CHAIN_GRID)


def test_scan_reports_zero_when_the_first_point_fails():
    check, calls = pattern({2000}, 9000)
    assert div.highest_correct(check, CHAIN_GRID) == 0.0
    assert calls == [2e9]


def test_scan_fails_on_a_crash_at_a_judged_point():
    def check(freq):
        if freq > 3e9:
            raise div.BenchFailure("ngspice failed")
        return True

    with pytest.raises(div.BenchFailure):
        div.highest_correct(check, CHAIN_GRID)
    with ThreadPoolExecutor(max_workers=2) as pool, pytest.raises(div.BenchFailure):
        div.highest_correct(check, CHAIN_GRID, pool)


def test_scan_rejects_a_grid_that_does_not_rise():
    with pytest.raises(ValueError):
        div.highest_correct(lambda freq: True, [2e9, 3e9, 3e9])
    with pytest.raises(ValueError):
        div.highest_correct(lambda freq: True, [])


def test_chain_grid_is_fine_around_the_row_and_coarse_outside():
    mhz = [round(freq / 1e6) for freq in CHAIN_GRID]
    assert 4700 in mhz and mhz[0] == 2000 and mhz[-1] == 6000
    assert [m for m in mhz if 3500 <= m <= 5000] == list(range(3500, 5001, 100))
    assert all(later - earlier <= 1000 for earlier, later in zip(mhz, mhz[1:]))
    assert len(mhz) == 21


def test_tspc_grid_holds_its_row_point_and_rises():
    mhz = [round(freq / 1e6) for freq in div.grid_hz(div.TSPC_GRID_MHZ)]
    assert 2400 in mhz and mhz[-1] == 6000 and mhz == sorted(set(mhz))


@pytest.mark.parametrize("best, note", [(6e9, True), (5.5e9, False), (4.7e9, False), (0.0, False)])
def test_scan_top_is_printed_as_such(best, note):
    lines = div.scan_lines("fmax_ghz", best, CHAIN_GRID)
    assert lines[0] == f"fmax_ghz = {best / 1e9:.3f}"
    assert len(lines) == 1 + note
    if note:
        assert "top of the scan, 6.000 GHz" in lines[1] and "=" not in lines[1]


def test_scan_names_are_unique_on_the_grid():
    names = [div.scan_name("chain", freq) for freq in CHAIN_GRID]
    assert len(set(names)) == len(names) and div.scan_name("chain", 4.7e9) == "chain_4700m"


@pytest.mark.parametrize("fast, slow", [(True, True), (True, False), (False, True)])
def test_tspc_cell_bench_runs_its_row_points_alone(tmp_path, monkeypatch, capsys, fast, slow):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(".subckt div23_tspc vdd vss fi modin p fo modout\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    calls = []

    def run(setup, freq, name="tspc", step_hz=div.TSPC_STEP_HZ):
        calls.append((freq, step_hz))
        return fast if freq > 1e9 else slow

    monkeypatch.setattr(div, "tspc_both_moduli", run)
    div23_tspc.main()
    assert calls == [(2.4e9, div.TSPC_STEP_HZ), (150e6, div.SLOW_STEP_HZ)]
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"fast_ok = {int(fast)}", f"slow_ok = {int(slow)}",
                     f"counts_ok = {int(fast and slow)}"]


# ------------------------------------------------------------------
# Clock from the oscillator
# ------------------------------------------------------------------

def tank_record(amplitude, common, freq=4e9, stop=10e-9, harmonic=0.0):
    time = np.arange(0.0, stop, 1 / freq / 50)
    phase = 2 * np.pi * freq * time
    even = harmonic * np.cos(2 * phase)
    return time, common + amplitude * np.sin(phase) + even, common - amplitude * np.sin(phase) + even


@pytest.mark.parametrize("amplitude, common", [(0.434, 0.962), (0.2, 1.0), (0.6, 0.9)])
def test_tank_drive_reads_each_side_and_the_common_mode(amplitude, common):
    found = div.tank_drive(*tank_record(amplitude, common, harmonic=0.05), settle_s=6e-9)
    assert found[0] == pytest.approx(amplitude, rel=2e-3)
    assert found[1] == pytest.approx(common, abs=1e-3)


def test_tank_drive_takes_the_differential_swing_only():
    time, tankp, tankn = tank_record(0.4, 1.0)
    assert div.tank_drive(time, tankp, tankn, 6e-9)[0] == pytest.approx(0.4, rel=2e-3)
    assert div.tank_drive(time, tankp, np.full_like(time, 1.0), 6e-9)[0] == pytest.approx(0.2, rel=2e-3)


def test_tank_drive_ignores_the_start_up():
    time, tankp, tankn = tank_record(0.4, 1.0)
    tankp[time < 5e-9] += 0.5
    assert div.tank_drive(time, tankp, tankn, 6e-9)[0] == pytest.approx(0.4, rel=2e-3)


def test_tank_that_ends_early_or_stops_fails():
    time, tankp, tankn = tank_record(0.4, 1.0, stop=6.05e-9)
    with pytest.raises(div.BenchFailure, match="ends before"):
        div.tank_drive(time, tankp, tankn, 6.1e-9)
    time, tankp, tankn = tank_record(0.4, 1.0)
    with pytest.raises(div.BenchFailure, match="rising crossings"):
        div.tank_drive(time, np.full_like(time, 1.0), np.full_like(time, 1.0), 6e-9)


def test_tank_source_needs_a_measured_drive(tmp_path):
    setup = FakeSetup(tmp_path)
    setup.drive = None
    with pytest.raises(div.BenchFailure, match="not been measured"):
        div.Setup.tank(setup, 4e9)
    setup.drive = (0.434, 0.962)
    lines = div.Setup.tank(setup, 4e9).splitlines()
    assert lines[0].split()[3:7] == ["dc", "0.962", "sin(0.962", "0.434"]
    assert lines[1].endswith(" 180)") and lines[2].split()[-1] == "25"


OP_OUTPUT = """Circuit: * vtune forced to vmid by the filter
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(vtune) = 6.006230e-01
"""


def test_vmid_is_read_from_the_operating_point():
    assert div.read_vmid(OP_OUTPUT) == pytest.approx(0.600623)


@pytest.mark.parametrize("text, message", [
    (OP_OUTPUT.replace("6.006230e-01", "6.00x230e-01"), "no v"),
    (OP_OUTPUT.splitlines()[0], "no v"),
    (OP_OUTPUT.replace("6.006230e-01", "1.2e+00"), "outside"),
    (OP_OUTPUT.replace("6.006230e-01", "0.0e+00"), "outside"),
])
def test_garbled_or_missing_vmid_fails(text, message):
    with pytest.raises(div.BenchFailure, match=message):
        div.read_vmid(text)


# ------------------------------------------------------------------
# Modulator words
# ------------------------------------------------------------------

def test_words_are_read_in_order():
    assert div.read_words("VCD info\nword 10\nword 7\nword 15\n", 3) == [10, 7, 15]


@pytest.mark.parametrize("text, message", [
    ("word 10\nword 7\n", "2 words, 3 expected"),
    ("word 10\nword 7\nword 16\n", "unreadable"),
    ("word 10\nword x\nword 7\n", "unreadable"),
    ("word 10\nword 7\nword 9\nword 9\n", "4 words, 3 expected"),
])
def test_truncated_or_garbled_words_fail(text, message):
    with pytest.raises(div.BenchFailure, match=message):
        div.read_words(text, 3)


@pytest.fixture(scope="module")
def modulator_words(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return div.modulator(tmp_path_factory.mktemp("mash"))[1]


def test_modulator_words_average_to_both_loaded_words(modulator_words):
    moduli = 16 + np.array(modulator_words)
    first = div.FIRST_WORD / 2**20
    second = div.SECOND_WORD / 2**20
    assert first == pytest.approx(26.15, abs=1e-5) and second == pytest.approx(27.3333, abs=1e-4)

    # the running sum of modulus less word stays within a few cycles
    switch = div.SWITCH_EDGE + 2
    assert abs(np.sum(moduli[:switch]) - switch * first) < 4
    assert abs(np.sum(moduli[switch:]) - (moduli.size - switch) * second) < 4
    assert moduli[0] == div.RESET_MODULUS


def test_modulator_words_cover_every_modulus(modulator_words):
    moduli = 16 + np.array(modulator_words[:div.MASH_CYCLES])
    assert set(moduli) == set(div.MASH_MODULI)
    assert min(np.count_nonzero(moduli == modulus) for modulus in div.MASH_MODULI) >= 2


def test_modulator_words_that_miss_a_modulus_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(div, "SECOND_WORD", div.FIRST_WORD)
    with pytest.raises(div.BenchFailure, match="miss moduli"):
        div.modulator(tmp_path)


# ------------------------------------------------------------------
# Modulator run
# ------------------------------------------------------------------

MASH_FREQ = 4.1e9
WORDS = [10, 10, 11, 9, 12, 8, 11, 11, 8, 13, 7, 13, 9, 12, 15, 7, 10, 11, 14, 9,
         10, 8, 12, 11, 13, 7, 9, 10, 12, 11, 10, 10]
CYCLES = 28


def mash_record(words=WORDS, odd=None, late_s=1.1e-9, stop_edges=None, early=False, clock_scale=1.0):
    """Sine clock, fb and P at the divider. The cycle from fb edge j+1 to
    j+2 spans 16 + words[j] clock cycles, or odd[j]; early moves every
    length one cycle ahead, as if P set the cycle it arrives in. P follows
    each counted fb edge after late_s, and fb stops after edge stop_edges."""
    odd = odd or {}
    period = 1 / MASH_FREQ
    lengths = [div.RESET_MODULUS] + [odd.get(j, 16 + word) for j, word in enumerate(words)]
    if early:
        lengths = [16 + word for word in words]
    edges = div.RELEASE_S + 2.3 * period + period * np.concatenate(([0], np.cumsum(lengths)))
    stop = max(edges[-1], div.mash_stop(MASH_FREQ, words, CYCLES)) + 2 * period
    if stop_edges is not None:
        edges = edges[:stop_edges]
    edges = np.concatenate(([div.RELEASE_S - 1.5e-9], edges))
    time = np.arange(0.0, stop, period / 40)
    since = np.searchsorted(edges, time, side="right") - 1
    fb = np.where((since >= 0) & (time - edges[np.maximum(since, 0)] < 1.5 * period), VDD, 0.0)
    counted = edges[1:]
    applied = np.searchsorted(counted + late_s, time, side="right") - 1
    word = np.where(applied >= 0, np.array(words + [0])[np.clip(applied, 0, len(words))],
                    div.RESET_MODULUS - 16)
    bits = [VDD * ((word >> k) & 1) for k in range(4)]
    clock = 0.2 * np.sin(2 * np.pi * MASH_FREQ * clock_scale * time)
    return time, clock, fb, bits


def judge_mash(record, words=WORDS, cycles=CYCLES):
    time, clock, fb, bits = record
    return div.modulus_errors(time, clock, fb, bits, VDD, div.RELEASE_S, words, cycles)


def test_right_counts_under_the_modulator_pass():
    assert judge_mash(mash_record()) == (CYCLES, 0)


@pytest.mark.parametrize("cycle", [0, 7, CYCLES - 1])
@pytest.mark.parametrize("change", [+1, -1])
def test_a_cycle_one_off_is_one_error(cycle, change):
    assert judge_mash(mash_record(odd={cycle: 16 + WORDS[cycle] + change})) == (CYCLES, 1)


def test_a_slip_of_two_cycles_counts_both():
    odd = {9: 16 + WORDS[9] + 1, 10: 16 + WORDS[10] - 1}
    assert judge_mash(mash_record(odd=odd)) == (CYCLES, 2)


def test_words_one_cycle_early_fail():
    changes = sum(1 for before, after in zip(WORDS[:CYCLES], WORDS[1:CYCLES + 1]) if before != after)
    judged, errors = judge_mash(mash_record(early=True))
    assert judged == CYCLES and errors >= changes - 1 > 10


def test_words_that_arrive_late_fail():
    assert judge_mash(mash_record(late_s=1.1e-9)) == (CYCLES, 0)
    judged, errors = judge_mash(mash_record(late_s=2.0e-9))
    assert judged == CYCLES and errors > 10


def test_clock_at_twice_the_rate_fails_every_cycle():
    assert judge_mash(mash_record(clock_scale=2.0)) == (CYCLES, CYCLES)


def test_fb_that_stops_leaves_cycles_unjudged():
    assert judge_mash(mash_record(stop_edges=12)) == (10, 0)


def test_fb_edge_before_release_is_not_counted():
    time, clock, fb, bits = mash_record()
    assert fb[np.searchsorted(time, div.RELEASE_S - 1.4e-9)] == VDD
    assert judge_mash((time, clock, fb, bits)) == (CYCLES, 0)


def test_mash_stop_leaves_room_for_every_judged_cycle():
    period = 1 / MASH_FREQ
    stop = div.mash_stop(MASH_FREQ, WORDS, CYCLES)
    last = div.RELEASE_S + period * (2 * 31 + div.RESET_MODULUS + sum(16 + w for w in WORDS[:CYCLES]))
    assert last < stop < last + 10 * period


def write_mash(path, record, stop):
    time, clock, fb, bits = record
    rows = np.column_stack([time, VDD + clock, VDD - clock, fb] + bits)
    rows = rows[:np.searchsorted(time, stop) + 1]
    names = " time v(inp) v(inn) v(fb) v(p0i) v(p1i) v(p2i) v(p3i)"
    path.write_text("\n".join([names] + [" ".join(f"{x:.9e}" for x in row) for row in rows]) + "\n")


def fake_mash(tmp_path, monkeypatch, record, sent, truncate=None, garble=False):
    def send(process, log, commands, log_file):
        sent.append(commands)
        stop = next((float(c.split()[-1]) for c in commands if c.startswith("stop when")), None)
        if any(c.startswith("wrdata") for c in commands):
            end = stop if stop is not None else record[0][-1]
            write_mash(tmp_path / "mash.txt", record, min(end, truncate or end))
            if garble:
                text = (tmp_path / "mash.txt").read_text().splitlines()
                text[40] = text[40].replace("e", "x", 1)
                (tmp_path / "mash.txt").write_text("\n".join(text) + "\n")

    monkeypatch.setattr(div.subprocess, "Popen", lambda *args, **kwargs: FakeProcess())
    monkeypatch.setattr(div, "send", send)
    monkeypatch.setattr(div, "mash_deck", lambda *args: "* deck\n")
    monkeypatch.setattr(div, "MASH_CYCLES", CYCLES)
    monkeypatch.setattr(div, "CHUNK_CYCLES", 8)


def mash_run(tmp_path):
    return div.mash_run(FakeSetup(tmp_path), MASH_FREQ, Path("image.vvp"), WORDS, "mash")


def test_mash_run_counts_every_cycle(tmp_path, monkeypatch):
    sent = []
    fake_mash(tmp_path, monkeypatch, mash_record(), sent)
    assert mash_run(tmp_path) == (0, CYCLES)
    assert sent[1][-2] == "run" and all(commands[-2] == "resume" for commands in sent[2:])
    assert len(sent) >= 4 and not any(c.startswith("stop when") for c in sent[-1])


def test_mash_run_ends_at_the_first_error(tmp_path, monkeypatch):
    sent = []
    fake_mash(tmp_path, monkeypatch, mash_record(odd={3: 16 + WORDS[3] + 1}), sent)
    errors, judged = mash_run(tmp_path)
    assert errors == 1 and judged < CYCLES
    assert len(sent) == 2


def test_mash_run_counts_missing_fb_edges_as_errors(tmp_path, monkeypatch):
    sent = []
    fake_mash(tmp_path, monkeypatch, mash_record(stop_edges=12), sent)
    assert mash_run(tmp_path) == (CYCLES - 10, 10)


@pytest.mark.parametrize("options, message", [
    ({"truncate": 60e-9}, "record ends"),
    ({"garble": True}, "non-numeric"),
])
def test_mash_run_with_a_bad_record_fails(tmp_path, monkeypatch, options, message):
    fake_mash(tmp_path, monkeypatch, mash_record(), [], **options)
    with pytest.raises(div.BenchFailure, match=message):
        mash_run(tmp_path)


# ------------------------------------------------------------------
# Time steps
# ------------------------------------------------------------------

class DeckSetup(FakeSetup):
    def includes(self, with_divider=False):
        return "* includes"

    def bias(self):
        return "* bias"

    def tank(self, freq):
        return "* tank"


def tran_step(deck):
    line = next(line for line in deck.splitlines() if line.startswith(".tran"))
    step, maximum = float(line.split()[1]), float(line.split()[4])
    assert step == maximum
    return step


@pytest.mark.parametrize("freq, step_hz, step", [
    (4.5e9, div.TSPC_STEP_HZ, 1 / 4.5e9 / 20), (1.5e9, div.TSPC_STEP_HZ, 25e-12),
    (150e6, div.SLOW_STEP_HZ, 1 / 1.5e9 / 20), (1.2e9, div.SLOW_STEP_HZ, 1 / 1.5e9 / 20),
])
def test_tspc_run_steps_as_at_its_step_clock_at_most(tmp_path, monkeypatch, freq, step_hz, step):
    decks = []
    monkeypatch.setattr(div, "stepped_run", lambda setup, deck, *args: decks.append(deck) or True)
    assert div.tspc_both_moduli(DeckSetup(tmp_path), freq, "tspc", step_hz)
    assert tran_step(decks[0]) == pytest.approx(step, rel=1e-3)


@pytest.mark.parametrize("freq", [2e9, 4.7e9, 6e9])
def test_chain_run_steps_at_twenty_a_cycle(tmp_path, monkeypatch, freq):
    decks = []
    monkeypatch.setattr(div, "stepped_run", lambda setup, deck, *args: decks.append(deck) or True)
    assert div.chain_all_moduli(DeckSetup(tmp_path), freq)
    assert tran_step(decks[0]) == pytest.approx(1 / freq / 20, rel=1e-3)


@pytest.mark.parametrize("freq", [4.1e9, 4.35e9])
def test_mash_deck_steps_and_delays_as_compared(tmp_path, freq):
    deck = div.mash_deck(DeckSetup(tmp_path), freq, Path("div_mash.vvp"), 1.2e-6)
    assert tran_step(deck) == pytest.approx(1 / freq / div.MASH_STEPS_PER_CYCLE, rel=1e-3)
    assert div.MASH_STEPS_PER_CYCLE == 12
    assert ".option method=trap xtrtol=7 klu rshunt=1e9" in deck and "delay=1e-09" in deck
    assert 'd_cosim(simulation="ivlng" sim_args=["div_mash.vvp"]' in deck
    assert all(f"Xbp{k} p{k}i p{k} vsup 0 sg13g2_buf_1" in deck for k in range(4))


def test_delay_run_steps_at_fifty_a_cycle(tmp_path, monkeypatch):
    decks = {}

    def simulate(setup, deck, name):
        decks[name] = deck
        raise div.BenchFailure("stop here")

    monkeypatch.setattr(div, "simulate", simulate)
    with pytest.raises(div.BenchFailure):
        div.delay_and_power(DeckSetup(tmp_path))
    assert tran_step(decks["delay"]) == pytest.approx(1 / div.DELAY_HZ / 50, rel=1e-3)
    assert ".option method=trap rshunt=1e9" in decks["delay"]
