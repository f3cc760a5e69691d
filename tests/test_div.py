# ------------------------------------------------------------------
# test_div.py  Known-answer tests of the divider testbench
# ------------------------------------------------------------------

import io
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import div  # noqa: E402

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
# Bisection
# ------------------------------------------------------------------

@pytest.mark.parametrize("threshold, expected", [
    (3.1e9, 3.0e9), (3.0e9, 3.0e9), (9.9e9, 9.75e9), (2.2e9, 2.0e9),
    (1.9e9, 0.0), (10.0e9, 10.0e9), (6.3e9, 6.25e9),
])
def test_highest_correct_finds_the_last_passing_step(threshold, expected):
    calls = []

    def check(freq):
        calls.append(freq)
        return freq <= threshold

    assert div.highest_correct(check, 2e9, 10e9) == pytest.approx(expected)
    ends = {0.0: 1, 2.0e9: 1, 9.75e9: 1, 10.0e9: 1}.get(expected, 0)
    assert len(calls) == div.BISECTIONS + ends
    assert (2e9 in calls) == (expected <= 2e9)
    assert (10e9 in calls) == (expected >= 9.75e9)


def both_ends_first(check, low, high):
    if not check(low):
        return 0.0
    if check(high):
        return high
    for _ in range(div.BISECTIONS):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if check(middle) else (low, middle)
    return low


@pytest.mark.parametrize("threshold", [1.9e9, 2.0e9, 2.2e9, 3.0e9, 3.1e9, 6.3e9, 9.8e9, 10.0e9, 11.0e9])
def test_highest_correct_matches_checking_both_ends_first(threshold):
    def check(freq):
        return freq <= threshold

    assert div.highest_correct(check, 2e9, 10e9) == both_ends_first(check, 2e9, 10e9)


# ------------------------------------------------------------------
# Moduli sweep
# ------------------------------------------------------------------

def sweep_record(moduli, odd=None):
    """Sine clock, fb and P bits under a counter: period k after the first
    fb edge spans odd[k] clock cycles, or moduli[k], and the word on P
    during it is the next period's, as the divider takes P on fb."""
    odd = odd or {}
    period = 1 / div.SWEEP_HZ
    lengths = [odd.get(k, modulus) for k, modulus in enumerate(moduli)]
    edges = div.START_S + 0.3 * period + period * np.concatenate(([0], np.cumsum(lengths)))
    time = np.arange(0.0, edges[-1] + 2 * period, period / 50)
    since = np.searchsorted(edges, time, side="right") - 1
    v = {"v(inp)": 0.2 * np.sin(2 * np.pi * div.SWEEP_HZ * time),
         "v(fb)": np.where((since >= 0) & (time - edges[np.maximum(since, 0)] < 1.5 * period), VDD, 0.0)}
    v["v(inn)"] = -v["v(inp)"]
    words = np.array([moduli[min(max(k + 1, 0), len(moduli) - 1)] - 16 for k in since])
    for bit in range(4):
        v[f"v(p{bit})"] = VDD * ((words >> bit) & 1)
    return time, v


# the first two periods after START_S are never judged
EVERY_MODULUS = [16, 17] + list(range(18, 32)) + [16, 17, 18]


def test_sweep_counts_every_modulus_right():
    right, wrong = div.sweep_counts(*sweep_record(EVERY_MODULUS), VDD)
    assert right == set(range(16, 32)) and wrong == set()


@pytest.mark.parametrize("index, length", [(5, 22), (5, 20), (16, 15), (18, 19)])
def test_sweep_counts_a_period_a_cycle_off_as_wrong(index, length):
    right, wrong = div.sweep_counts(*sweep_record(EVERY_MODULUS, {index: length}), VDD)
    assert wrong == {EVERY_MODULUS[index]}
    assert right == set(range(16, 32)) - wrong


@pytest.mark.parametrize("first, second", [(None, 19), (19, None)])
def test_sweep_modulus_wrong_once_of_twice_is_wrong(first, second):
    odd = {k: length for k, length in ((2, first), (18, second)) if length}
    right, wrong = div.sweep_counts(*sweep_record(EVERY_MODULUS, odd), VDD)
    assert wrong == {18} and 18 not in right


def test_sweep_that_misses_a_modulus_fails(monkeypatch):
    record = sweep_record(EVERY_MODULUS[:-3])
    monkeypatch.setattr(div, "divider_deck", lambda *args: "* deck\n")
    monkeypatch.setattr(div, "simulate", lambda setup, deck, name: record)
    with pytest.raises(div.BenchFailure, match=r"\[16, 17\]"):
        div.moduli_sweep(FakeSetup(Path(".")))


def test_sweep_of_every_modulus_gives_its_figures(monkeypatch):
    record = sweep_record(EVERY_MODULUS, {6: 23})
    monkeypatch.setattr(div, "divider_deck", lambda *args: "* deck\n")
    monkeypatch.setattr(div, "simulate", lambda setup, deck, name: record)
    assert div.moduli_sweep(FakeSetup(Path("."))) == (15, 1)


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
    (4.5e9, div.TSPC_STEP_HZ, 1 / 4.5e9 / 50), (1.5e9, div.TSPC_STEP_HZ, 10e-12),
    (150e6, div.SLOW_STEP_HZ, 1 / 600e6 / 50), (1.5e9, div.SLOW_STEP_HZ, 1 / 1.5e9 / 50),
])
def test_tspc_run_steps_as_at_its_step_clock_at_most(tmp_path, monkeypatch, freq, step_hz, step):
    decks = []
    monkeypatch.setattr(div, "stepped_run", lambda setup, deck, *args: decks.append(deck) or True)
    assert div.tspc_both_moduli(DeckSetup(tmp_path), freq, "tspc", step_hz)
    assert tran_step(decks[0]) == pytest.approx(step, rel=1e-3)


def test_sweep_steps_coarser_than_the_delay_run(tmp_path, monkeypatch):
    decks = {}

    def simulate(setup, deck, name):
        decks[name] = deck
        raise div.BenchFailure("stop here")

    monkeypatch.setattr(div, "simulate", simulate)
    for run in (div.moduli_sweep, div.delay_and_power):
        with pytest.raises(div.BenchFailure):
            run(DeckSetup(tmp_path))
    assert tran_step(decks["sweep"]) == pytest.approx(1 / div.SWEEP_HZ / div.SWEEP_STEPS_PER_CYCLE, rel=1e-3)
    assert tran_step(decks["delay"]) == pytest.approx(1 / div.DELAY_HZ / 50, rel=1e-3)
    assert div.SWEEP_STEPS_PER_CYCLE == 25
    assert float(decks["sweep"].split(".tran")[1].split()[1]) == pytest.approx(469 / div.SWEEP_HZ, rel=1e-5)
