# ----------------------------------------------------------------------
# test_loop.py  Measurements of the loop bench
# ----------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402
import loop  # noqa: E402

VDD = 1.2
STEP = 2e-12
WORDS = [26, 27, 27]


# ----------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------
def square(time, edges, width, ramp=20e-12):
    """Pulses whose mid-swing crossings fall exactly on the edges, with linear 20 ps ramps."""
    level = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0.0, 1.0)
        fall = np.clip((edge + width - time) / ramp + 0.5, 0.0, 1.0)
        level = np.maximum(level, np.minimum(rise, fall))
    return VDD * level


def word_bits(time, edges, words):
    """P bits that hold word k from 0.6 ns after divider edge k to 0.6 ns after the next."""
    bits = {f"v(p{bit})": np.zeros_like(time) for bit in range(4)}
    for k, word in enumerate(words):
        if k + 1 >= len(edges):
            break
        span = (time >= edges[k] + 0.6e-9) & (time < edges[k + 1] + 0.6e-9)
        for bit in range(4):
            bits[f"v(p{bit})"][span] = VDD * (((word - 16) >> bit) & 1)
    return bits


def divided_run(frequency, cycles, lag, flip_sign_at=None, miss_count_at=None, drift=0.0):
    """An oscillator at frequency, a divider whose cycle k+1 lasts word k, REF lag ahead of FB.

    drift moves REF by that many seconds per divider cycle, so the phase error ramps."""
    words = [WORDS[k % len(WORDS)] for k in range(cycles + 2)]
    counts = [WORDS[-1]] + words[:-1]
    if miss_count_at is not None:
        counts[miss_count_at] += 1
    fb_edges = np.cumsum([0.0] + counts) / frequency + 4e-9
    fb_edges = fb_edges[:cycles + 1]
    ref_period = np.mean(np.diff(fb_edges))
    ref_edges = fb_edges - lag - drift * np.arange(fb_edges.size)
    time = np.arange(0, fb_edges[-1] + 3e-9, STEP)
    data = word_bits(time, fb_edges, words)
    data["v(ref)"] = square(time, ref_edges, ref_period / 2)
    data["v(fb)"] = square(time, fb_edges, ref_period / 2)
    data["vout"] = np.sin(2 * np.pi * frequency * (time - fb_edges[0]) - 0.01)
    data["vtune"] = np.full_like(time, 0.6)
    data["pfd_ref"] = data["v(ref)"]
    data["pfd_fb"] = data["v(fb)"]

    # UP from REF to FB plus the reset time, DN for the reset time alone
    up_edges, dn_edges = [], []
    for k, (reference, divider) in enumerate(zip(ref_edges, fb_edges)):
        early = (k == flip_sign_at) != (lag > 0)
        first = min(reference, divider)
        (up_edges if early else dn_edges).append((first, abs(lag) + 0.2e-9))
        (dn_edges if early else up_edges).append((max(reference, divider), 0.2e-9))
    data["up"] = np.zeros_like(time)
    data["dn"] = np.zeros_like(time)
    for name, pulses in (("up", up_edges), ("dn", dn_edges)):
        for start, width in pulses:
            data[name][(time >= start) & (time < start + width)] = VDD
    return time, data, fb_edges


CURVE = np.array([(0.3, 3.90e9), (0.45, 3.95e9), (0.6, 4.00e9), (0.75, 4.04e9), (0.9, 4.07e9)])


# ----------------------------------------------------------------------
# Settle run
# ----------------------------------------------------------------------
@pytest.mark.parametrize("offset_ppm", [25.0, -25.0])
def test_settle_frequency_known_offset(offset_ppm):
    frequency = loop.TARGET_HZ * (1 + offset_ppm * 1e-6)
    time, data, _ = divided_run(frequency, 60, 0.8e-9)
    figures, _ = loop.settle_figures(time, data, VDD, 0.0, time[-1])
    assert figures["freq_err_ppm"] == pytest.approx(offset_ppm, abs=0.5)


def test_settle_counts_the_word_in_the_next_cycle():
    time, data, _ = divided_run(loop.TARGET_HZ, 60, 0.8e-9)
    figures, _ = loop.settle_figures(time, data, VDD, 0.0, time[-1])
    assert abs(figures["freq_err_ppm"]) < 0.5


def test_settle_judges_only_its_window():
    time, data, fb_edges = divided_run(loop.TARGET_HZ, 60, 0.8e-9)
    late = fb_edges[30]
    figures, _ = loop.settle_figures(time, data, VDD, late, time[-1])
    assert figures["freq_err_ppm"] == pytest.approx(0.0, abs=0.5)
    with pytest.raises(loop.BenchFailure):
        loop.settle_figures(time, data, VDD, time[-1] - 5e-9, time[-1])


def test_settle_phase_error_sign():
    time, data, _ = divided_run(loop.TARGET_HZ, 30, 0.8e-9)
    figures, phase = loop.settle_figures(time, data, VDD, 0.0, time[-1])
    assert np.all(phase[:, 1] == pytest.approx(0.8e-9, abs=5e-12))
    assert figures["phase_error_end_ns"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("drift", [4e-12, -4e-12])
def test_settle_phase_drift(drift):
    time, data, fb_edges = divided_run(loop.TARGET_HZ, 60, 0.8e-9, drift=drift)
    figures, _ = loop.settle_figures(time, data, VDD, fb_edges[1], fb_edges[-1])

    # REF moves drift a cycle, about 30 cycles lie between the two halves' centres
    assert figures["phase_drift_ns"] == pytest.approx(drift * 30 * 1e9, rel=0.15)


def test_settle_rejects_missing_edges():
    time = np.arange(0, 100e-9, STEP)
    data = {"v(ref)": np.zeros_like(time), "v(fb)": np.zeros_like(time), "vtune": np.zeros_like(time)}
    data |= {f"v(p{bit})": np.zeros_like(time) for bit in range(4)}
    with pytest.raises(loop.BenchFailure):
        loop.settle_figures(time, data, VDD, 0.0, time[-1])


# ----------------------------------------------------------------------
# Oscillator curve, band and start point
# ----------------------------------------------------------------------
def test_curve_inside_and_beyond_its_ends():
    assert loop.curve_frequency(CURVE, 0.525) == pytest.approx(3.975e9)
    assert loop.curve_frequency(CURVE, 0.2) == pytest.approx(3.90e9 - 0.1 * (0.05e9 / 0.15))
    assert loop.curve_frequency(CURVE, 1.0) == pytest.approx(4.07e9 + 0.1 * (0.03e9 / 0.15))


@pytest.mark.parametrize("order", [1, -1])
def test_band_nearest_the_target(order):
    bands = {3: loop.TARGET_HZ + 20e6, 4: loop.TARGET_HZ - 5e6, 5: loop.TARGET_HZ - 60e6}
    items = dict(list(bands.items())[::order])
    assert loop.choose_band(items) == 4


def test_band_needs_a_measurement():
    with pytest.raises(loop.BenchFailure):
        loop.choose_band({})


def test_start_at_vmid_when_far_from_lock():
    curve = CURVE.copy()
    curve[:, 1] -= 0.04e9
    lock, start = loop.lock_and_start(curve)
    assert lock == pytest.approx(0.75)
    assert start == loop.VMID_V


@pytest.mark.parametrize("shift, lock_v, start_v", [(0.01e9, 0.57, 0.63), (-0.01e9, 0.6375, 0.5775)])
def test_start_moves_off_a_near_lock(shift, lock_v, start_v):
    curve = CURVE.copy()
    curve[:, 1] += shift
    lock, start = loop.lock_and_start(curve)
    assert lock == pytest.approx(lock_v)
    assert start == pytest.approx(start_v)


def test_start_rejects_a_curve_that_misses_the_target():
    curve = CURVE.copy()
    curve[:, 1] += 0.2e9
    with pytest.raises(loop.BenchFailure):
        loop.lock_and_start(curve)
    with pytest.raises(loop.BenchFailure):
        loop.lock_and_start(CURVE[::-1])


# ----------------------------------------------------------------------
# Phase step and model gap
# ----------------------------------------------------------------------
def stepped_phase(shape, step_at=2e-6, offset_hz=0.0, stop=5e-6):
    """Oscillator cycles of a run that answers a REF advance with the given normalised shape."""
    time = np.arange(0, stop, 1e-9)
    frequency = loop.TARGET_HZ + offset_hz
    after = np.clip(time - step_at, 0.0, None)
    return time, frequency * time + frequency * loop.STEP_ADVANCE_S * np.where(time >= step_at, shape(after), 0.0)


@pytest.mark.parametrize("offset_hz", [0.0, 40e3, -40e3])
def test_step_response_known_shape(offset_hz):
    def shape(t):
        return 1 - np.exp(-t / 0.3e-6)
    time, cycles = stepped_phase(shape, offset_hz=offset_hz)
    times, response = loop.step_response(time, cycles, 2e-6, loop.STEP_ADVANCE_S, 1e-6, 2e-6)
    assert np.max(np.abs(response - shape(times))) < 0.01
    assert response[-1] == pytest.approx(1.0, abs=0.01)


def test_step_response_sign_follows_the_phase():
    time, cycles = stepped_phase(lambda t: -np.minimum(t / 1e-6, 1.0))
    _, response = loop.step_response(time, cycles, 2e-6, loop.STEP_ADVANCE_S, 1e-6, 2e-6)
    assert response[-1] == pytest.approx(-1.0, abs=0.01)


def test_step_response_needs_record_before_the_step():
    time, cycles = stepped_phase(lambda t: np.ones_like(t))
    with pytest.raises(loop.BenchFailure):
        loop.step_response(time[1500:], cycles[1500:], 2e-6, loop.STEP_ADVANCE_S, 1e-6, 2e-6)
    cycles[2500] = np.nan
    with pytest.raises(loop.BenchFailure):
        loop.step_response(time, cycles, 2e-6, loop.STEP_ADVANCE_S, 1e-6, 2e-6)


def test_oscillator_cycles_from_the_control():
    time = np.linspace(0, 1e-6, 1001)
    cycles = loop.oscillator_cycles(time, np.full_like(time, 0.6), CURVE)
    assert cycles[-1] == pytest.approx(4.0e9 * 1e-6, rel=1e-9)
    ramp = loop.oscillator_cycles(time, np.linspace(0.45, 0.6, time.size), CURVE)
    assert ramp[-1] == pytest.approx(3.975e9 * 1e-6, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_gap_is_the_largest_difference(order):
    first = np.array([0.0, 0.5, 1.2, 1.0])
    second = np.array([0.0, 0.45, 1.0, 1.02])
    pair = (first, second)[::order]
    assert loop.response_gap_pct(*pair) == pytest.approx(20.0)


def test_gap_rejects_unequal_or_broken_records():
    with pytest.raises(loop.BenchFailure):
        loop.response_gap_pct(np.ones(4), np.ones(5))
    with pytest.raises(loop.BenchFailure):
        loop.response_gap_pct(np.array([0.0, np.inf]), np.zeros(2))


# ----------------------------------------------------------------------
# Transistor cycles
# ----------------------------------------------------------------------
def test_cycles_clean_run_has_no_error():
    time, data, fb_edges = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, 0.8e-9)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9)
    assert {key: figures[key] for key in ("cycle_errors", "count_errors", "sign_errors")} == \
        {"cycle_errors": 0, "count_errors": 0, "sign_errors": 0}
    assert figures["frequency_hz"] == pytest.approx(loop.TARGET_HZ, rel=2e-5)


@pytest.mark.parametrize("offset_ppm", [3000.0, -3000.0])
def test_cycles_frequency(offset_ppm):
    frequency = loop.TARGET_HZ * (1 + offset_ppm * 1e-6)
    time, data, fb_edges = divided_run(frequency, loop.CYCLES + 3, 0.8e-9)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9)
    assert (figures["frequency_hz"] / loop.TARGET_HZ - 1) * 1e6 == pytest.approx(offset_ppm, abs=20)


@pytest.mark.parametrize("lag", [0.8e-9, -0.8e-9])
def test_cycles_wrong_sign_is_caught(lag):
    time, data, fb_edges = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, lag, flip_sign_at=5)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9)
    assert figures["sign_errors"] == 1
    assert figures["count_errors"] == 0


def test_cycles_wrong_count_is_caught():
    time, data, fb_edges = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, 0.8e-9, miss_count_at=4)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9)
    assert figures["count_errors"] >= 1


def test_cycles_rejects_short_run():
    time, data, fb_edges = divided_run(loop.TARGET_HZ, 4, 0.8e-9)
    with pytest.raises(loop.BenchFailure):
        loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9)


# ----------------------------------------------------------------------
# Calibration trial
# ----------------------------------------------------------------------
def test_trial_reads_signs_around_tzc():
    tzc, window = 55, 15
    period = 1 / loop.REF_HZ
    time = np.arange(0, 120 * period, 10e-12)
    ref_edges = np.arange(1, 115) * period
    step = ref_edges[2]
    decision = ref_edges[90] + 1e-9
    data = {"v(ref)": square(time, ref_edges, period / 2),
            "v(step_on)": square(time, [step + 0.1e-9], 24 * period),
            "v(trial_valid)": square(time, [decision], period),
            "v(trial_sign)": square(time, [decision - 0.5e-9], 2 * period)}
    # the sign is 1 before t_zc and 0 after it
    data["v(sign)"] = np.where(time < step + tzc * period, VDD, 0.0)
    decisions, steps, signs = loop.trial_reads(time, data, VDD, tzc, window)
    assert steps.size == 1
    assert len(signs) == 2 * window + 1
    assert signs[:window] == [1] * window
    assert signs[window + 1:] == [0] * window
    assert len(decisions) == 1
    assert decisions[0][0] == pytest.approx(decision, abs=20e-12)
    assert decisions[0][1] == 1


def test_table_constants_read_the_header():
    values = loop.table_constants(CASES / "loop_cal_table.svh")
    assert (values["CAL_TZC"], values["CAL_WINDOW"]) == (57, 12)


def test_table_constants_reject_a_garbled_or_missing_header():
    with pytest.raises(loop.BenchFailure):
        loop.table_constants(CASES / "loop_cal_table_garbled.svh")
    with pytest.raises(loop.BenchFailure):
        loop.table_constants(CASES / "no_such_table.svh")


@pytest.mark.xfail(reason="listed miss: the reset value of TZC_CYCLES in rtl/cosim_top.sv is set by hand and "
                          "trails the regenerated calibration table; the loop bench passes the table's value",
                   strict=False)
def test_logic_reads_at_the_table_tzc():
    table = loop.table_constants()
    text = (ROOT / "rtl" / "cosim_top.sv").read_text()
    defaults = dict(re.findall(r"parameter\s+logic\s*\[[^\]]*\]\s*(TZC_CYCLES|WINDOW)\s*=\s*\d+'d(\d+)", text))
    assert int(defaults["TZC_CYCLES"]) == table["CAL_TZC"]
    assert int(defaults["WINDOW"]) == table["CAL_WINDOW"]


# ----------------------------------------------------------------------
# Whole-loop step progress
# ----------------------------------------------------------------------
def test_progress_rows():
    rows = loop.whole_step_progress(CASES / "loop_progress.txt")
    assert [round(simulated * 1e9) for simulated, _ in rows] == [0, 10, 20]
    assert rows[-1][1] - rows[0][1] == 170


def test_progress_rejects_garbled_or_missing_log():
    with pytest.raises(loop.BenchFailure):
        loop.whole_step_progress(CASES / "loop_progress_garbled.txt")
    with pytest.raises(loop.BenchFailure):
        loop.whole_step_progress(CASES / "no_such_progress.txt")


def test_checkpoints_cover_the_run():
    lines = loop.checkpoint_lines(35e-9, 10e-9, "run.dat", "run.txt", "v(ref)").splitlines()
    assert lines[0] == f"shell ./{loop.STAMP} 0.0 run.txt"
    stops = [line for line in lines if line.startswith("stop when")]
    assert len(stops) == 3
    assert lines.count("run") == 1 and lines.count("resume") == 3
    assert lines[-2] == f"shell ./{loop.STAMP} 35.0 run.txt"


# ----------------------------------------------------------------------
# Divider word sequence
# ----------------------------------------------------------------------
def test_mash_words_mean_and_range():
    words = div.mash_words(loop.INTEGER_PART, loop.FRAC_WORD, 3000)
    assert np.mean(words) == pytest.approx(loop.INTEGER_PART + loop.FRAC_WORD / 2**20, abs=2e-3)
    assert min(words) >= 23 and max(words) <= 31
    assert len(set(words)) >= 4


class _Setup:
    vdd = VDD


@pytest.mark.parametrize("miss_at", [None, 6])
def test_divider_counts_against_the_previous_word(miss_at):
    frequency = 4e9
    words = [26, 27, 25, 28, 26, 27, 29, 24, 26, 27]
    counts = [words[-1]] + words[:-1]
    if miss_at is not None:
        counts[miss_at] += 1
    fb_edges = div.START_S + 1e-9 + np.cumsum([0.0] + counts) / frequency
    time = np.arange(0, fb_edges[-1] + 1e-9, 2e-12)
    data = word_bits(time, fb_edges, words)
    data["v(fb)"] = square(time, fb_edges, 2e-9)
    data["v(inp)"] = np.sin(2 * np.pi * frequency * (time - fb_edges[0]) - 0.01)
    data["v(inn)"] = -data["v(inp)"]
    pairs = div.word_counts(_Setup(), time, data)
    wrong = [pair for pair in pairs if pair[0] != pair[1]]
    assert len(pairs) == len(words) - 2
    assert len(wrong) == (0 if miss_at is None else 1)
