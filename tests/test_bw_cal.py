# ----------------------------------------------------------------------
# test_bw_cal.py  Calibration model checks and the bw_cal bench
# ----------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import cal_table  # noqa: E402

SEEDS = (1, 2, 3)

# Draw of the first review that landed on code 22 where 25 is ideal
REVIEW_GAIN = 0.6304168890654351
REVIEW_SEED = 223
REVIEW_FRACTION = 0.45298913162546145


@pytest.fixture(scope="module")
def loop():
    return cal_table.tuned_loop()


@pytest.fixture(scope="module")
def table(loop):
    return cal_table.table_entries(loop)


# ----------------------------------------------------------------------
# Nominal loop
# ----------------------------------------------------------------------
def test_nominal_loop_shape(loop):
    bandwidth, peaking, crossover, margin = loop.closed_loop()
    assert bandwidth == pytest.approx(1.5e6, rel=0.01)
    assert peaking <= 2.0
    assert 150e6 <= loop.kv <= 350e6


def test_port_pole_phase(loop):
    buffered = replace(loop, cl=0.0, rl=0.0, port_pole=15e6)
    bare = replace(buffered, port_pole=1e12)
    lost = np.angle(bare.open_loop(1.5e6), deg=True) - np.angle(buffered.open_loop(1.5e6), deg=True)
    assert lost == pytest.approx(np.degrees(np.arctan(1.5e6 / 15e6)), abs=0.01)


def test_port_load_by_nodal_analysis(loop):
    freq = 2e6
    s = 2j * np.pi * freq
    conductance = np.array([
        [1 / loop.r + s * loop.c2 + 1 / loop.r3, -1 / loop.r, -1 / loop.r3, 0],
        [-1 / loop.r, 1 / loop.r + s * loop.c1, 0, 0],
        [-1 / loop.r3, 0, 1 / loop.r3 + s * loop.c3 + 1 / loop.rl, -1 / loop.rl],
        [0, 0, -1 / loop.rl, 1 / loop.rl + s * loop.cl]])
    varactor = np.linalg.solve(conductance, np.array([1, 0, 0, 0], dtype=complex))[3]
    assert loop.transimpedance(freq) == pytest.approx(varactor, rel=1e-9)


def test_port_load_costs_more_than_its_pole(loop):
    pole = cal_table.port_pole(loop)
    assert pole == pytest.approx(1 / (2 * np.pi * loop.rl * loop.cl))
    buffered = replace(loop, cl=0.0, port_pole=pole)
    assert loop.closed_loop()[1] > buffered.closed_loop()[1] + 0.05


def test_plant_shares_charge_with_the_port(loop):
    # 1 V on C2 with no loop gain ends shared over every capacitor, cl included
    plant = cal_table.Plant(loop, gain=0.0)
    plant.state[1] = 1.0
    for _ in range(3000):
        plant.state = plant.ad @ plant.state
    shared = loop.c2 / (loop.c1 + loop.c2 + loop.c3 + loop.cl)
    assert plant.state[:4] == pytest.approx([shared] * 4, rel=1e-6)


def test_pump_currents_by_code(loop):
    pump = cal_table.design_pump(5e-6)
    assert pump[0] == pytest.approx(80e-6)
    assert pump[15] == pytest.approx(155e-6)
    assert pump[16] == pytest.approx(160e-6)
    assert pump[31] == pytest.approx(310e-6)
    halved = replace(loop, pump=tuple(current / 2 for current in loop.pump))
    ratio = halved.open_loop(1e6, code=31) / loop.open_loop(1e6, code=16)
    assert abs(ratio) == pytest.approx(310 / 320)


@pytest.mark.xfail(reason="listed miss: the filter of the corners repairs gives about 62.4 degrees of margin with "
                          "the port's load, above the plan's 57 to 60, bought for peaking (M1)", strict=False)
def test_nominal_loop_margin(loop):
    margin = loop.closed_loop()[3]
    assert 55 <= margin <= 61


# The plan's crossover leaves out the oscillator's control port.
@pytest.mark.xfail(reason="listed miss: the filter of the corners repairs crosses over at about 1.04 MHz without "
                          "the port (0.94 MHz with its load), against the plan's 0.88 MHz", strict=False)
def test_planned_crossover_without_port_pole():
    crossover = cal_table.tuned_loop(port_pole=1e12, rl=0.0, cl=0.0).closed_loop()[2]
    assert crossover == pytest.approx(0.88e6, rel=0.05)


def test_nominal_loop_margin_and_peaking_with_the_load(loop):
    bandwidth, peaking, _, margin = loop.closed_loop()
    assert margin >= 57
    assert peaking <= 1.5


def test_held_step_never_crosses_zero(loop):
    error, _ = cal_table.pulse_train(loop, m_cycles=400, period=400, pulses=1)
    assert error[0].max() <= 0.01


def test_pulse_crosses_zero_earlier_with_more_gain(loop):
    nominal = cal_table.zero_crossing(cal_table.steady_response(loop))
    high = cal_table.zero_crossing(cal_table.steady_response(loop, gain=1.1))
    low = cal_table.zero_crossing(cal_table.steady_response(loop, gain=0.9))
    assert high < nominal < low
    assert 300e-9 <= (nominal + 1) / cal_table.F_REF <= 500e-9


def test_overlapped_trials_stay_unbiased(loop):
    fine, worst = cal_table.overlap_bias(loop)
    assert fine <= 0.15
    assert worst <= 0.75


def test_vtune_excursion_inside_budget(loop):
    figures = cal_table.figures(loop)
    assert figures["vtune_excursion_v"] <= cal_table.VTUNE_BUDGET
    assert figures["vtune_excursion_v"] > 0.02


# ----------------------------------------------------------------------
# Zero-crossing measurement
# ----------------------------------------------------------------------
def test_zero_crossing_known_ramp():
    ramp = np.arange(40) * 0.5 - 10.125
    assert cal_table.zero_crossing(ramp) == pytest.approx(20.25)
    shifted = np.concatenate(([3.0, 1.0], ramp))
    assert cal_table.zero_crossing(shifted) == pytest.approx(22.25)


@pytest.mark.parametrize("garbled", [
    np.full(20, -1.0),
    np.full(20, 1.0),
    np.array([]),
    np.array([-1.0, np.nan, 1.0, 2.0]),
])
def test_zero_crossing_rejects_garbled_input(garbled):
    with pytest.raises(ValueError):
        cal_table.zero_crossing(garbled)


# ----------------------------------------------------------------------
# Step and moduli
# ----------------------------------------------------------------------
@pytest.mark.parametrize("fraction", [0.0, 0.3, 0.49, 0.5, 0.8, 0.999])
def test_step_keeps_moduli_in_range(fraction):
    word = int(fraction * (1 << cal_table.FRAC_BITS))
    step = int(cal_table.STEP * (1 << cal_table.FRAC_BITS))
    stepped = word - step if word >> (cal_table.FRAC_BITS - 1) else word + step
    assert 0 <= stepped < 1 << cal_table.FRAC_BITS
    mash = cal_table.Mash21(seed=7)
    outputs = [mash.next(stepped) for _ in range(4000)]
    for integer in (26, 27):
        moduli = [integer + y for y in outputs]
        assert min(moduli) >= 23 and max(moduli) <= 31


def test_mash_phase_noise_level():
    mash = cal_table.Mash21(seed=3)
    word = int(0.37 * (1 << cal_table.FRAC_BITS))
    phase = np.cumsum([mash.next(word) - word / (1 << cal_table.FRAC_BITS) for _ in range(20000)])
    assert np.std(phase) == pytest.approx(0.71, abs=0.08)


# ----------------------------------------------------------------------
# Generated table
# ----------------------------------------------------------------------
def test_table_is_current(tmp_path):
    fresh = tmp_path / "bw_cal_table.svh"
    cal_table.write_table(fresh)
    assert fresh.read_text() == (ROOT / "rtl" / "bw_cal_table.svh").read_text()


def test_table_rises_through_zero(table):
    tzc, entries = table
    crossing = cal_table.WINDOW - cal_table.READ_OFFSET
    assert entries[0] < 0 < entries[-1]
    assert entries[crossing - 1] <= 0 <= entries[crossing + 1]
    assert all(b > a for a, b in zip(entries, entries[1:]))


# ----------------------------------------------------------------------
# Golden model of the search
# ----------------------------------------------------------------------
# 23 pulses of 128 cycles before the gaps and the probe, 2944 cycles. The
# probe adds a pulse and the gaps take 103 cycles off, 25 more in all.
def test_calibration_time():
    assert cal_table.calibration_cycles() == 2969
    assert cal_table.calibration_cycles() == cal_table.PULSES * cal_table.PERIOD - sum(cal_table.GAPS)
    assert cal_table.calibration_cycles() / cal_table.F_REF <= 20e-6


# ----------------------------------------------------------------------
# Pulse gaps and the k/256 channels (N1)
# ----------------------------------------------------------------------
def test_gap_sequence():
    gaps = cal_table.gap_sequence()
    assert gaps[:6] == (0, 7, 7, 2, 6, 2)
    assert len(gaps) == cal_table.PULSES == 24
    assert all(1 <= gap <= cal_table.GAP_MAX for gap in gaps[1:])
    assert len(set(gaps[1:])) == cal_table.GAP_MAX
    assert cal_table.gap_sequence(seed=0x11)[1:] != gaps[1:]


def test_table_holds_the_gaps():
    header = (ROOT / "rtl" / "bw_cal_table.svh").read_text()
    digits = re.search(r"CAL_GAPS = 96'o([0-7]{32});", header).group(1)
    codes = [int(digit, 8) for digit in reversed(digits)]
    assert codes[0] == 0 and codes[cal_table.PULSES:] == [0] * (32 - cal_table.PULSES)
    assert [code + 1 for code in codes[1:cal_table.PULSES]] == list(cal_table.GAPS[1:])


def design_plant(loop):
    return nominal_plant(loop)


REVIEW_BAND = tuple(range(135 * 4096 - 76, 135 * 4096 + 25, 4))


def band_errors(loop, gain, seed=1000):
    draws = cal_table.batch_draws({"corner": nominal_plant(loop)},
                                  [("corner", 26, word, seed + word, gain) for word in REVIEW_BAND], ideal=False)
    return np.array([draw["bw_hz"] / 1.5e6 - 1 for draw in draws])


# N1: 1.5 times the design gain on the words near 135/256 ended 14 to 45 % high.
@pytest.mark.parametrize("gain", [1.0, 1.5, 1.8])
def test_review_band_holds(gain, loop):
    errors = band_errors(loop, gain)
    assert np.all(np.abs(errors) <= 0.10), errors


# With every gap at the full 128 cycles the same band misses again, so the
# gaps, not the other changes, mend it.
@pytest.mark.xfail(reason="listed miss: with the step of 0.25 the band keeps within 10 % at 1.5 times even with "
                          "every gap at 128 cycles (worst +4.0 %, model), so this case no longer shows that the "
                          "gaps mend it", strict=False)
def test_review_band_misses_with_fixed_gaps(loop, monkeypatch):
    # The folded table is cached, so it is made afresh with the fixed gaps
    # and dropped again, to keep it out of every other test.
    monkeypatch.setattr(cal_table, "GAPS", (0,) * cal_table.PULSES)
    cal_table.folded_levels.cache_clear()
    try:
        errors = band_errors(loop, 1.5)
    finally:
        cal_table.folded_levels.cache_clear()
        cal_table.design_table.cache_clear()
    assert np.max(errors) > 0.10


# N1: word 552904 at 1.66 times with R 10 % high and C 10 % low ended on
# code 5 (+22.8 %) for every dither seed.
def test_review_draw_with_r_high_and_c_low(loop):
    plant = cal_table.spread_plant(nominal_plant(loop), (1.1, 0.9))
    assert plant["r"] == pytest.approx(1.1 * loop.r)
    assert plant["c1"] == pytest.approx(0.9 * loop.c1)
    draws = cal_table.batch_draws({"rc": plant}, [("rc", 26, 552904, seed, 1.66) for seed in range(8)])
    assert all(abs(draw["bw_hz"] / 1.5e6 - 1) <= 0.10 for draw in draws)
    assert all(abs(draw["code"] - draw["ideal_code"]) <= 1 for draw in draws)


# ----------------------------------------------------------------------
# Search rules
# ----------------------------------------------------------------------
def search_after(scores):
    model = cal_table.BwCalModel([0] * 31, 60, [False])
    for trial, score in enumerate(scores):
        model.trial = trial
        model.score = np.array([score])
        model._update()
    return model


# A score of one is no turn, so an alternation of +6 and -1 keeps the pace.
@pytest.mark.parametrize("scores, shift", [((6, -1, 5, -1), 0), ((6, -3), 1), ((-3, 6, -2), 2),
                                           ((1, -1, 1, -1), 0)])
def test_small_scores_are_no_turn(scores, shift):
    assert search_after(scores).gain_shift[0] == shift


# The last four trials move the estimate 2/16 code a unit of score, so -8
# four times gives estimates of 11, 12, 13 and 14 codes from 10.
def test_end_code_is_the_mean_of_the_last_estimates():
    model = cal_table.BwCalModel([0] * 31, 60, [False, False])
    model.trial = cal_table.TRIALS - cal_table.AVERAGE
    model.estimate = np.array([10 << 4, 10 << 4])
    for _ in range(cal_table.AVERAGE):
        model.score = np.array([-8, 0])
        model._update()
        model.trial += 1
    assert model.probing
    assert list(model.estimate) == [14 << 4, 10 << 4]
    assert list(model.end_code) == [13, 10]
    assert list(model.code) == [13 - cal_table.PROBE_CODES, 10 - cal_table.PROBE_CODES]


# Sums of 796 and 794 sixteenths over four estimates are means of 12.4375
# and 12.40625 codes. Rounding up from 1/16 code below the half takes only
# the first to 13.
def test_end_code_rounds_up_from_a_sixteenth_below_the_half():
    model = cal_table.BwCalModel([0] * 31, 60, [False, False])
    model.trial = cal_table.TRIALS - 1
    model.estimate = np.array([200, 200])
    model.estimate_sum = np.array([596, 594])
    model.score = np.array([0, 0])
    model._update()
    assert cal_table.ROUND_BIAS == 4
    assert list(model.end_code) == [13, 12]


# ----------------------------------------------------------------------
# Probe trial (N2)
# ----------------------------------------------------------------------
@pytest.mark.parametrize("gain", [0.25, 0.4, 2.4, 3.0, 4.0])
def test_search_beyond_the_trim_ends_with_its_bit(gain, loop):
    runs = cal_table.simulate_batch([loop] * 8, [gain] * 8, [0xAC8B2] * 8, list(range(8)))
    for code, limit in zip(runs["code"], runs["at_limit"]):
        error = loop.closed_loop(gain, int(code))[0] / 1.5e6 - 1
        assert limit or abs(error) <= 0.10, (code, error)


@pytest.mark.parametrize("score, limit", [(-3, False), (0, False), (2, True)])
def test_probe_refuses_a_high_gain_below_the_end(score, limit):
    model = cal_table.BwCalModel([0] * 31, 60, [False])
    model.end_code = np.array([20])
    model.probing = True
    model.score = np.array([score])
    model._confirm()
    assert model.done and model.code[0] == 20 and model.at_limit[0] == limit


def test_probe_runs_below_the_end_code():
    model = search_after((0,) * cal_table.TRIALS)
    assert model.probing and model.end_code[0] == 16
    assert model.code[0] == 16 - cal_table.PROBE_CODES
    low = search_after((8,) * cal_table.TRIALS)
    assert low.end_code[0] == 0 and low.code[0] == 0


def test_review_draw_lands_inside_ten_percent(table):
    tzc, entries = table
    result = cal_table.simulate_calibration(REVIEW_GAIN, REVIEW_SEED, frac=REVIEW_FRACTION,
                                            table=entries, tzc=tzc)
    assert abs(result["bandwidth_error"]) <= 0.10
    assert abs(result["code"] - result["ideal"]) <= 1


@pytest.mark.parametrize("gain", [0.5, 0.7, 1.0, 1.4, 2.0])
@pytest.mark.parametrize("seed", SEEDS)
def test_search_converges(gain, seed, table):
    tzc, entries = table
    result = cal_table.simulate_calibration(gain, seed, table=entries, tzc=tzc)
    assert abs(result["code"] - result["ideal"]) <= 1
    assert result["cycles"] <= 3000
    assert result["at_limit"] == (result["code"] in (0, 31))


# The dither seed barely changes the modulator's pattern at one fraction, so
# the spread of outcomes is taken over fractions instead of seeds. A regular
# grid of fractions repeats patterns, so the set is dense and irregular.
@pytest.mark.parametrize("balance, expected", [(0.25, 20), (0.75, 21)])
def test_balance_between_codes_lands_on_nearer(balance, expected, table):
    tzc, entries = table
    gain = cal_table.balance_gain(20, balance)
    codes = [cal_table.simulate_calibration(gain, 1, frac=fraction, table=entries, tzc=tzc)["code"]
             for fraction in np.linspace(0.01, 0.99, 30)]
    assert codes.count(expected) >= 18
    assert sum(abs(code - expected) > 1 for code in codes) <= 1


# Without the rounding bias the search landed on 20 in 25 of 30 fractions
# here, its end codes about 0.14 code low at every code.
def test_balance_midway_is_unbiased(table):
    tzc, entries = table
    gain = cal_table.balance_gain(20, 0.5)
    codes = [cal_table.simulate_calibration(gain, 1, frac=fraction, table=entries, tzc=tzc)["code"]
             for fraction in np.linspace(0.01, 0.99, 30)]
    assert 10 <= codes.count(20) <= 20
    assert 10 <= codes.count(21) <= 20


@pytest.mark.parametrize("gain, code", [(0.4, 31), (2.6, 0)])
def test_search_beyond_trim_raises_limit(gain, code, table):
    tzc, entries = table
    result = cal_table.simulate_calibration(gain, 5, table=entries, tzc=tzc)
    assert result["code"] == code
    assert result["at_limit"]


def test_negative_step_converges(table):
    tzc, entries = table
    result = cal_table.simulate_calibration(1.25, 4, frac=0.93, table=entries, tzc=tzc)
    assert abs(result["code"] - result["ideal"]) <= 1


# ----------------------------------------------------------------------
# Offset of the sign
# ----------------------------------------------------------------------
OFFSET_GAINS = (0.6, 1.0, 1.8)
OFFSET_EDGES = tuple((k * 4096 + offset) % (1 << 20) for k in (0, 2, 128, 135) for offset in (-64, 0, 64))


def offset_codes(loop, offsets, table=None, channels=48):
    """End codes of draws over gain, passives and channel at each sign offset, and the step signs."""
    rng = np.random.default_rng(5)
    words = [int(word) for word in rng.integers(0, 1 << cal_table.FRAC_BITS, channels)] + list(OFFSET_EDGES)
    spreads = dict(cal_table.PASSIVE_SPREADS)
    loops, gains, lanes = [], [], []
    for gain in OFFSET_GAINS:
        for label, spread in spreads.items():
            plant = cal_table.spread_plant(nominal_plant(loop), spread)
            for word in words:
                loops.append(cal_table._plant_loop(plant, 26 + word / (1 << cal_table.FRAC_BITS)))
                gains.append(gain)
                lanes.append(word)
    seeds = rng.integers(0, 1 << 31, len(lanes))
    tzc, entries = table or cal_table.design_table()
    codes = {offset: cal_table.simulate_batch(loops, gains, lanes, seeds, table=entries, tzc=tzc,
                                              sign_offset=offset)["code"]
             for offset in offsets}
    negative = np.array(lanes) >> (cal_table.FRAC_BITS - 1) == 1
    return codes, negative


def mean_shifts(codes, negative, offset):
    moved = codes[offset] - codes[0.0]
    return moved[~negative].mean(), moved[negative].mean()


@pytest.fixture(scope="module")
def offset_runs(loop):
    return offset_codes(loop, (-0.05, -0.024, 0.0, 0.024, 0.05))


# A threshold 0.05 VCO periods from the balance point, of either sign,
# moves the end code by less than one code on average after either step
# sign (about 0.6 to 0.8, model). A draw balanced near the middle between
# two codes can move by two, about 3 % of them.
@pytest.mark.parametrize("offset", [-0.05, 0.05])
def test_sign_offset_moves_the_code_at_most_one_code(offset, offset_runs):
    codes, negative = offset_runs
    positive, negative_shift = mean_shifts(codes, negative, offset)
    assert abs(positive) <= 1.0 and abs(negative_shift) <= 1.0
    assert positive * offset > 0 > negative_shift * offset
    moved = np.abs(codes[offset] - codes[0.0])
    assert moved.max() <= 2
    assert np.mean(moved > 1) <= 0.04


# The behavioural PFD's sign flip-flop samples DN, which follows FB by
# about 6 ps (0.024 VCO periods).
@pytest.mark.parametrize("offset", [-0.024, 0.024])
def test_sign_offset_of_the_pfd_leaves_the_code(offset, offset_runs):
    codes, negative = offset_runs
    assert all(abs(shift) <= 0.5 for shift in mean_shifts(codes, negative, offset))
    moved = np.abs(codes[offset] - codes[0.0])
    assert moved.max() <= 2
    assert np.mean(moved > 1) <= 0.01


# With half the step the same offset moves the code by about 1.5 codes,
# so the pulse area, not the draws, holds the shift under one code.
def test_sign_offset_moves_the_code_further_with_half_the_step(loop, monkeypatch):
    monkeypatch.setattr(cal_table, "STEP", cal_table.STEP / 2)
    cal_table.folded_levels.cache_clear()
    try:
        table = cal_table.table_entries(loop, step=cal_table.STEP)
        codes, negative = offset_codes(loop, (0.0, 0.05), table=table, channels=24)
    finally:
        cal_table.folded_levels.cache_clear()
    positive, negative_shift = mean_shifts(codes, negative, 0.05)
    assert positive > 1.1 and negative_shift < -1.1


# ----------------------------------------------------------------------
# Sign held by the flop
# ----------------------------------------------------------------------
# Early-to-late offset -0.1, late-to-early +0.2 VCO periods: inside the
# band the sign keeps what it held, and it leaves reset at 0.
HELD_ERRORS = (0.0, 0.3, 0.0, -0.2, 0.1, 0.25, -0.05, -0.15)
HELD_SIGNS  = (0, 1, 1, 0, 0, 1, 1, 0)


def read_all(reader, errors):
    return [reader(np.asarray(error)).tolist() for error in errors]


def test_sign_reader_keeps_the_held_sign_inside_the_band():
    assert read_all(cal_table.sign_reader(-0.1, 0.2), HELD_ERRORS) == list(HELD_SIGNS)
    # swapped offsets read otherwise
    assert read_all(cal_table.sign_reader(0.2, -0.1), HELD_ERRORS) != list(HELD_SIGNS)
    # one offset is a sign without memory
    assert read_all(cal_table.sign_reader(0.05), HELD_ERRORS) == [int(error > 0.05) for error in HELD_ERRORS]


@pytest.mark.parametrize("order", [1, -1])
def test_sign_reader_keeps_each_lane_to_its_offsets(order):
    down, up = np.array([-0.1, 0.05])[::order], np.array([0.2, 0.05])[::order]
    reader = cal_table.sign_reader(down, up)
    lanes = np.array(read_all(reader, [np.full(2, error) for error in HELD_ERRORS])).T.tolist()
    expected = [list(HELD_SIGNS), [int(error > 0.05) for error in HELD_ERRORS]][::order]
    assert lanes == expected


def test_sign_reader_rejects_non_finite_offsets():
    with pytest.raises(ValueError):
        cal_table.sign_reader(float("nan"))
    with pytest.raises(ValueError):
        cal_table.sign_reader(0.0, [0.1, float("inf")])


def test_equal_offsets_read_as_one(loop):
    words = [0x66666, 0xAAAAB, 0x55555, 552904]
    loops = [loop] * len(words)
    gains = [0.7, 1.0, 1.3, 1.7]
    seeds = [3, 5, 7, 11]
    one = cal_table.simulate_batch(loops, gains, words, seeds, sign_offset=0.03)
    both = cal_table.simulate_batch(loops, gains, words, seeds, sign_offset=0.03, sign_offset_late=0.03)
    assert one["code"].tolist() == both["code"].tolist()
    assert np.array_equal(one["scores"], both["scores"])


def test_plant_sign_offsets_need_both_or_neither(loop):
    assert cal_table.plant_sign_offsets(nominal_plant(loop)) == (0.0, 0.0)
    assert cal_table.plant_sign_offsets(nominal_plant(loop, sign_offset=-0.07, sign_offset_late=0.06)) == (-0.07, 0.06)
    with pytest.raises(KeyError):
        cal_table.plant_sign_offsets(nominal_plant(loop, sign_offset=-0.07))
    with pytest.raises(KeyError):
        cal_table.plant_sign_offsets(nominal_plant(loop, sign_offset_late=0.06))
    with pytest.raises(ValueError):
        cal_table.plant_sign_offsets(nominal_plant(loop, sign_offset=-0.07, sign_offset_late="late"))
    with pytest.raises(ValueError):
        cal_table.plant_sign_offsets(nominal_plant(loop, sign_offset=float("nan"), sign_offset_late=0.06))


@pytest.mark.parametrize("order", [1, -1])
def test_draws_carry_each_plant_offsets_by_held_sign(loop, monkeypatch, order):
    passed = {}
    simulate = cal_table.simulate_batch

    def recorded(*args, **kwargs):
        passed.update(kwargs)
        return simulate(*args, **kwargs)

    monkeypatch.setattr(cal_table, "simulate_batch", recorded)
    plants = {"plain": nominal_plant(loop),
              "band": nominal_plant(loop, sign_offset=-0.067, sign_offset_late=0.067)}
    channels = [("plain", 26, 0xAAAAB, 2024, 1.0), ("band", 26, 0x66666, 2024, 1.0)][::order]
    cal_table.batch_draws(plants, channels, ideal=False)
    assert passed["sign_offset"].tolist() == [0.0, -0.067][::order]
    assert passed["sign_offset_late"].tolist() == [0.0, 0.067][::order]


# ----------------------------------------------------------------------
# Calibration draws
# ----------------------------------------------------------------------
def nominal_plant(loop, **changes):
    plant = {"r": loop.r, "c1": loop.c1, "c2": loop.c2, "r3": loop.r3, "c3": loop.c3,
             "icp_a": list(loop.pump), "kv_hz_v": loop.kv, "rl": loop.rl, "cl": loop.cl}
    plant.update(changes)
    return plant


@pytest.fixture(scope="module")
def draws(loop):
    return cal_table.calibration_draws(nominal_plant(loop), 12, seed=4)


def test_draws_cover_channels_and_signs(draws):
    keys = {"n", "frac", "step_sign", "dither_seed", "code", "ideal_code", "bw_hz", "peaking_db"}
    assert all(keys <= set(draw) for draw in draws)
    assert len(draws) == 12
    assert all(26.0 <= draw["n"] <= 27.0 + 1 / 3 for draw in draws)
    assert {draw["step_sign"] for draw in draws} == {-1, 1}
    assert all(draw["step_sign"] == (-1 if draw["frac"] >= 0.5 else 1) for draw in draws)
    assert len({draw["dither_seed"] for draw in draws}) == 12


def test_draws_land_near_target(draws, loop):
    spreads = dict(cal_table.PASSIVE_SPREADS)
    for draw in draws:
        assert abs(draw["bw_hz"] / 1.5e6 - 1) <= 0.10
        plant = cal_table.spread_plant(nominal_plant(loop), spreads[draw["passives"]])
        at_code = cal_table._plant_loop(plant, draw["n"]).closed_loop(draw["gain"], draw["code"])
        assert draw["bw_hz"] == pytest.approx(at_code[0], rel=1e-9)
        assert draw["peaking_db"] == pytest.approx(at_code[1], rel=1e-9)


def test_draws_land_on_their_code(draws):
    assert all(abs(draw["code"] - draw["ideal_code"]) <= 1 for draw in draws)


def test_draws_cover_gain_and_passives(draws):
    assert all(0.6 <= draw["gain"] <= 1.8 for draw in draws)
    assert max(draw["gain"] for draw in draws) - min(draw["gain"] for draw in draws) > 0.6
    assert [draw["passives"] for draw in draws[:6]] == ["corner", "low", "high"] * 2


def test_draw_gain_counts_against_the_design(loop):
    # a plant with twice the design Kv draws its Kv at half the design gain
    fast = cal_table.calibration_draws(nominal_plant(loop, kv_hz_v=2 * loop.kv), 6, seed=4)
    for draw in fast:
        assert 0.6 <= draw["design_gain"] <= 1.8
        assert draw["gain"] == pytest.approx(draw["design_gain"] / 2, rel=1e-6)
    assert cal_table.plant_gain(nominal_plant(loop, kv_hz_v=0.8 * loop.kv), 26.5) == pytest.approx(0.8, rel=1e-6)


def test_spread_is_taken_from_the_design(loop):
    # a plant already 10 % high goes to 10 % low of the drawn filter, not of itself
    high = cal_table.spread_plant(nominal_plant(loop), 1.1)
    low = cal_table.spread_plant(high, 0.9)
    for key in ("r", "r3", "rl"):
        assert high[key] == pytest.approx(1.1 * getattr(loop, key))
        assert low[key] == pytest.approx(0.9 * getattr(loop, key))
    for key in ("c1", "c2", "c3", "cl"):
        assert low[key] == pytest.approx(0.9 * getattr(loop, key))
    assert low["icp_a"][16] == pytest.approx(loop.pump[16] / 0.9)
    assert cal_table.spread_plant(high, None) == high


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_draws_hold_bandwidth_with_filter_corners(scale, loop):
    changes = {key: getattr(loop, key) * scale for key in ("r", "c1", "c2", "r3", "c3")}
    for draw in cal_table.calibration_draws(nominal_plant(loop, **changes), 8, seed=6):
        assert abs(draw["bw_hz"] / 1.5e6 - 1) <= 0.10


# M2 with the load of M1: R and C 10 % low, loop gain 0.6 to 1.8, the port at
# its heaviest (ss, 125 C). The filter before the load gave 45 of 200 draws
# over 2 dB with a buffered 20.5 MHz pole.
def test_review_case_low_passives_with_the_load(loop):
    plant = nominal_plant(loop, rl=4.55e3, cl=1.71e-12)
    plant.update({key: getattr(loop, key) * 0.9 for key in ("r", "c1", "c2", "r3", "c3")})
    plant["icp_a"] = [current / 0.9 for current in loop.pump]
    draws = cal_table.calibration_draws(plant, 200, seed=2029, spreads=(("low", None),))
    peaking = [draw["peaking_db"] for draw in draws]
    assert sum(value > 2.0 for value in peaking) == 0
    assert max(peaking) <= 1.7
    assert all(abs(draw["bw_hz"] / 1.5e6 - 1) <= 0.10 for draw in draws)


def test_draws_repeat_with_seed(loop):
    first = cal_table.calibration_draws(nominal_plant(loop), 2, seed=9)
    second = cal_table.calibration_draws(nominal_plant(loop), 2, seed=9)
    assert first == second


def test_draws_take_kv_at_the_channel(loop):
    asked = []

    def kv_at(frequency):
        asked.append(frequency)
        return loop.kv

    draw = cal_table.calibration_draws(nominal_plant(loop, kv_hz_v=kv_at), 1, seed=2)[0]
    assert asked[-1] == pytest.approx(draw["n"] * 150e6)
    assert all(3.9e9 <= frequency <= 4.1e9 for frequency in asked)


@pytest.mark.parametrize("change", [
    {"r": float("nan")},
    {"c1": -1e-12},
    {"icp_a": [160e-6] * 31},
    {"icp_a": [160e-6] * 31 + [0.0]},
    {"kv_hz_v": "fast"},
    {"cl": 0.0},
    {"rl": -4e3},
    {"port_pole_hz": 20e6},
])
def test_draws_reject_garbled_plant(change, loop):
    with pytest.raises((ValueError, TypeError)):
        cal_table.calibration_draws(nominal_plant(loop, **change), 1, seed=1)


def test_draws_reject_missing_key(loop):
    plant = nominal_plant(loop)
    del plant["rl"]
    with pytest.raises(KeyError):
        cal_table.calibration_draws(plant, 1, seed=1)


def summary_draw(bw_hz, peaking_db, n, sign, seed):
    return {"n": n, "frac": n % 1, "step_sign": sign, "dither_seed": seed, "code": 16,
            "ideal_code": 16, "bw_hz": bw_hz, "peaking_db": peaking_db}


SUMMARY_HIGH = [summary_draw(1.40e6, 1.2, 26.1, 1, 5), summary_draw(1.62e6, 2.4, 26.7, -1, 6),
                summary_draw(1.55e6, 1.9, 27.2, 1, 7)]
SUMMARY_LOW = [summary_draw(1.34e6, 2.6, 26.2, 1, 8), summary_draw(1.60e6, 1.5, 26.9, -1, 9)]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_above(order):
    summary = cal_table.draw_summary(SUMMARY_HIGH[::order])
    assert summary["worst_bw_hz"] == 1.62e6
    assert summary["worst_error_pct"] == pytest.approx(8.0)
    assert (summary["worst_n"], summary["worst_step_sign"], summary["worst_dither_seed"]) == (26.7, -1, 6)
    assert summary["max_peaking_db"] == 2.4
    assert (summary["outside_5pct"], summary["outside_10pct"], summary["count"]) == (2, 0, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_below(order):
    summary = cal_table.draw_summary(SUMMARY_LOW[::order])
    assert summary["worst_bw_hz"] == 1.34e6
    assert summary["worst_error_pct"] == pytest.approx(-10.6667, abs=1e-3)
    assert (summary["worst_n"], summary["worst_step_sign"], summary["worst_dither_seed"]) == (26.2, 1, 8)
    assert summary["max_peaking_db"] == 2.6
    assert (summary["outside_5pct"], summary["outside_10pct"]) == (2, 1)


@pytest.mark.parametrize("garbled", [
    [],
    [summary_draw(float("nan"), 1.0, 26.5, 1, 1)],
    [summary_draw(1.5e6, None, 26.5, 1, 1)],
    [{"n": 26.5, "bw_hz": 1.5e6}],
])
def test_summary_rejects_garbled_draws(garbled):
    with pytest.raises((ValueError, KeyError, TypeError)):
        cal_table.draw_summary(garbled)


# ----------------------------------------------------------------------
# Icarus bench
# ----------------------------------------------------------------------

def run_icarus_bench(tmp_path, loop, group):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is required for the bw_cal bench"
    image = tmp_path / "bw_cal_tb.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "bw_cal_tb", "-I", str(ROOT / "rtl"), "-o", str(image),
                    str(ROOT / "rtl" / "bw_cal.sv"), str(ROOT / "tests" / "rtl" / "bw_cal_tb.sv")],
                   check=True, cwd=tmp_path)
    filter_values = {"r1": loop.r, "c1": loop.c1, "c2": loop.c2, "r3": loop.r3, "c3": loop.c3,
                     "rl": loop.rl, "cl": loop.cl}
    run = subprocess.run([vvp, "-n", str(image), f"+kv={loop.kv:.6e}", f"+group={group}"]
                         + [f"+{name}={value:.6e}" for name, value in filter_values.items()],
                         capture_output=True, text=True, cwd=tmp_path, timeout=600)
    print(run.stdout)
    failures = re.search(r"bw_cal_tb failures = (\d+)", run.stdout)
    unknown = re.search(r"bw_cal_tb unknown_outputs = (\d+)", run.stdout)
    checks = re.search(r"bw_cal_tb checks = (\d+)", run.stdout)
    assert failures and unknown and checks, "bench summary missing"
    assert int(unknown.group(1)) == 0
    failed = re.findall(r"(?m)^FAIL (.*)$", run.stdout)
    assert int(failures.group(1)) == 0, f"bw_cal bench failures: {failed}"
    return int(checks.group(1))


def test_icarus_bench(tmp_path, loop):
    assert run_icarus_bench(tmp_path, loop, "main") == 41


# Once a listed miss (code 21 in place of 20 at fraction 0.37). It passed in
# the check run of commit 9000cc9, on the calibration of the channel repairs.
def test_icarus_bench_balance(tmp_path, loop):
    assert run_icarus_bench(tmp_path, loop, "balance") == 79


@pytest.mark.parametrize("gain, seed, fraction", [(0.7, 11, 0.37), (1.3, 12, 0.81), (0.45, 13, 0.2),
                                                  (REVIEW_GAIN, REVIEW_SEED, REVIEW_FRACTION),
                                                  (1.5, 14, 552904 / 2**20), (3.0, 15, 0.6667),
                                                  (4.0, 2, 0.37), (0.25, 16, 0.6667)])
def test_rtl_matches_golden_model(tmp_path, gain, seed, fraction, table):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is required for the replay"
    tzc, entries = table
    result = cal_table.simulate_calibration(gain, seed, frac=fraction, table=entries, tzc=tzc,
                                            record=True)
    trace = tmp_path / "replay.txt"
    trace.write_text("".join(f"{step} {code} {sign} {error}\n"
                             for step, code, sign, error in result["trace"]))
    image = tmp_path / "replay.vvp"
    subprocess.run([iverilog, "-g2012", "-s", "bw_cal_replay_tb", "-I", str(ROOT / "rtl"),
                    "-o", str(image), str(ROOT / "rtl" / "bw_cal.sv"),
                    str(ROOT / "tests" / "rtl" / "bw_cal_tb.sv")], check=True, cwd=tmp_path)
    run = subprocess.run([vvp, "-n", str(image), f"+trace={trace}", f"+word={result['word']}",
                          f"+final={result['code']}", f"+limit={int(result['at_limit'])}"],
                         capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    print(run.stdout)
    mismatches = re.search(r"bw_cal_replay mismatches = (-?\d+)", run.stdout)
    assert mismatches, "replay summary missing"
    assert int(mismatches.group(1)) == 0
    assert len(result["trace"]) == result["cycles"]


# ----------------------------------------------------------------------
# Dither of the model
# ----------------------------------------------------------------------
# mash21 takes the seed's bit 0 first, then the feedback bit x^23 + x^18.
def test_mash_dither_is_the_lfsr():
    mash = cal_table.Mash21(0x5A5A59)
    assert int(mash.lfsr[0]) == 0x5A5A5A
    bits = []
    for _ in range(4):
        bits.append(int(mash.dither[0]))
        mash.next(0)
    assert bits == [0, 0, 0, 1]
    assert int(mash.lfsr[0]) == ((0x5A5A5A << 4) | 0b0010) & 0x7FFFFF


def test_lfsr_seed_never_zero():
    assert cal_table.lfsr_seed(0) == 1
    assert cal_table.lfsr_seed(2**23 - 1) == 1
    assert cal_table.lfsr_seed(12345) == 12346
    lanes = cal_table.Mash21(np.array([0, 2**23 - 1, 7]))
    assert list(lanes.lfsr) == [1, 1, 8]


def test_mash_lanes_match_single_runs():
    words = np.array([123456, 700001, 5])
    lanes = cal_table.Mash21(np.array([3, 4, 5]))
    singles = [cal_table.Mash21(seed) for seed in (3, 4, 5)]
    for _ in range(300):
        together = lanes.next(words)
        assert list(together) == [mash.next(int(word)) for mash, word in zip(singles, words)]


# ----------------------------------------------------------------------
# Channel sweep and subset
# ----------------------------------------------------------------------
sys.path.insert(0, str(ROOT / "model"))
import channel_sweep  # noqa: E402


def test_sweep_channels_leave_no_band_uncovered():
    channels = channel_sweep.sweep_channels(np.random.default_rng(1))
    assert len(channels) == 256 * 17 + channel_sweep.RANDOM_WORDS
    grid = sorted(word for integer, word in channels[:256 * 17])
    assert all(integer == 26 for integer, _ in channels[:256 * 17])
    for k in (0, 135, 255):
        near = [word for word in grid if abs((word - k * 4096 + 2**19) % 2**20 - 2**19) <= 128]
        assert len(near) == 17
    gaps = np.diff(sorted(set(grid)))
    assert gaps.max() <= 4096 - 256 + 16 and np.sort(gaps)[:-256].max() == 16
    assert all(26.0 <= integer + word / 2**20 <= 27 + 1 / 3 for integer, word in channels[256 * 17:])


def sweep_draw(error_pct, gain, passives, limit=False, n=26.5, both=0):
    return {"n": n, "frac": n % 1, "step_sign": 1, "dither_seed": 1, "code": 5, "design_gain": gain,
            "passives": passives, "bw_hz": 1.5e6 * (1 + error_pct / 100), "peaking_db": 1.2 + error_pct / 100,
            "at_limit": limit, "both_faults": both, "both_phase": -0.1 * both}


def test_sweep_record_lists_misses(tmp_path):
    draws = [sweep_draw(2.0, 1.0, "corner", both=5), sweep_draw(-12.0, 1.0, "low", True, both=9),
             sweep_draw(6.0, 1.5, "high", n=26.25, both=1), sweep_draw(1.0, 1.5, "corner")]
    summary = channel_sweep.record(draws, 12.0, tmp_path / "sweep.md")
    text = (tmp_path / "sweep.md").read_text()
    assert summary["worst_error_pct"] == pytest.approx(-12.0)
    assert (summary["outside_5pct"], summary["outside_10pct"]) == (2, 1)
    assert "2 end beyond ±5 % and 1 beyond ±10 %" in text
    assert "and 1 end with the error bit" in text
    # the count of a calibration with the error bit is not judged
    assert "two-sided count reaches 5 at most (at N 26.500000), 1 calibrations pass its limit" in text
    assert "| 1 | low | 1 | -12.00 | -12.0 | 1 | 1 |" in text
    assert text.count("| none |") == 1
    assert "| 1.5 | corner | 1 | +1.00 | +1.0 | 0 | 0 |" in text
    assert text.index("-12.0 | 1 |") < text.index("+6.0 | 0 |")
    assert "took 12 s" in text


def test_sweep_record_fails_on_garbled_draws(tmp_path):
    with pytest.raises((ValueError, KeyError, TypeError)):
        channel_sweep.record([sweep_draw(float("nan"), 1.0, "corner")], 1.0, tmp_path / "sweep.md")
    with pytest.raises((ValueError, KeyError, TypeError)):
        channel_sweep.record([], 1.0, tmp_path / "sweep.md")


def test_sweep_runs_every_case():
    draws = channel_sweep.run_sweep(gains=(1.0, 1.5), channels=[(26, 135 * 4096), (27, 1000)])
    assert len(draws) == 2 * 3 * 2
    assert {(draw["design_gain"], draw["passives"]) for draw in draws} == {
        (gain, label) for gain in (1.0, 1.5) for label, _ in cal_table.PASSIVE_SPREADS}
    assert all(abs(draw["bw_hz"] / 1.5e6 - 1) <= 0.10 for draw in draws)


def test_channel_subset_holds_the_band(loop):
    draws = cal_table.channel_subset(nominal_plant(loop))
    words = {round(draw["frac"] * 2**20) for draw in draws}
    assert set(cal_table.SUBSET_BAND) <= words and 552904 in words
    assert {draw["passives"] for draw in draws} == {"corner", "low", "high", "high_low"}
    summary = cal_table.draw_summary(draws)
    assert summary["count"] == 364
    assert summary["outside_10pct"] == 0


def test_channel_subset_rejects_garbled_plant(loop):
    with pytest.raises((ValueError, TypeError, KeyError)):
        cal_table.channel_subset(nominal_plant(loop, r=float("nan")))


# ----------------------------------------------------------------------
# Step 5's two-sided check after the calibration
# ----------------------------------------------------------------------
def test_step5_constants_match_the_sequencer():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    for name in ("BOTH_WAIT", "BOTH_CYCLES", "BOTH_FAULTS"):
        match = re.search(rf"parameter int {name}\s*=\s*(\d+)", text)
        assert match, name
        assert int(match.group(1)) == getattr(cal_table, name), name


def test_step5_window_clears_the_probe_tail():
    # Design loop at 1.8 times the gain, 48 channels: a window from cycle 64
    # still meets the probe's tail, one from BOTH_WAIT does not.
    rng = np.random.default_rng(5)
    loop = cal_table.tuned_loop()
    words = [int(word) for word in rng.integers(0, 1 << 20, 48)]
    seeds = [int(seed) for seed in rng.integers(1, 1 << 22, 48)]
    early = cal_table.simulate_batch([loop] * 48, [1.8] * 48, words, seeds, both=(64, cal_table.BOTH_CYCLES))
    late = cal_table.simulate_batch([loop] * 48, [1.8] * 48, words, seeds,
                                    both=(cal_table.BOTH_WAIT, cal_table.BOTH_CYCLES))
    assert np.array_equal(early["code"], late["code"])
    assert np.abs(early["both_phase"]).max() > 0.6
    assert early["both_faults"].max() >= 3
    assert late["both_faults"].max() == 0
    assert np.abs(late["both_phase"]).max() < 0.45


def test_step5_counts_a_loop_off_in_phase():
    # a sign reader offset by a whole VCO period stands for a loop one period off
    loop = cal_table.tuned_loop()
    run = cal_table.simulate_batch([loop] * 4, [1.0] * 4, [0x2AAAA, 0x55555, 0x9999A, 0xC0000], [1, 2, 3, 4],
                                   sign_offset=1.0, both=(cal_table.BOTH_WAIT, cal_table.BOTH_CYCLES))
    assert run["both_faults"].min() > cal_table.BOTH_FAULTS
