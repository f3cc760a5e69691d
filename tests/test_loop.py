# ----------------------------------------------------------------------
# test_loop.py  lock and cycle measurements of the loop bench
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

VDD = 1.2
STEP = 2e-12
WORDS = [26, 27, 27]


# ----------------------------------------------------------------------
# synthetic runs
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


def divided_run(frequency, cycles, lag, flip_sign_at=None, miss_count_at=None):
    """An oscillator at frequency, a divider whose cycle k+1 lasts word k, REF lag ahead of FB."""
    words = [WORDS[k % len(WORDS)] for k in range(cycles + 2)]
    counts = [WORDS[-1]] + words[:-1]
    if miss_count_at is not None:
        counts[miss_count_at] += 1
    fb_edges = np.cumsum([0.0] + counts) / frequency + 4e-9
    fb_edges = fb_edges[:cycles + 1]
    ref_period = np.mean(np.diff(fb_edges))
    ref_edges = fb_edges - lag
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


# ----------------------------------------------------------------------
# settle run
# ----------------------------------------------------------------------
@pytest.mark.parametrize("offset_ppm", [25.0, -25.0])
def test_settle_frequency_known_offset(offset_ppm):
    frequency = loop.TARGET_HZ * (1 + offset_ppm * 1e-6)
    time, data, _ = divided_run(frequency, 60, 0.8e-9)
    figures, _ = loop.settle_figures(time, data, VDD, time[-1])
    assert figures["freq_err_ppm"] == pytest.approx(offset_ppm, abs=0.5)


def test_settle_counts_the_word_in_the_next_cycle():
    time, data, _ = divided_run(loop.TARGET_HZ, 60, 0.8e-9)
    figures, _ = loop.settle_figures(time, data, VDD, time[-1])
    assert abs(figures["freq_err_ppm"]) < 0.5


def test_settle_phase_error_sign():
    time, data, _ = divided_run(loop.TARGET_HZ, 30, 0.8e-9)
    _, phase = loop.settle_figures(time, data, VDD, time[-1])
    assert np.all(phase[:, 1] == pytest.approx(0.8e-9, abs=5e-12))


def test_settle_rejects_missing_edges():
    time = np.arange(0, 100e-9, STEP)
    data = {"v(ref)": np.zeros_like(time), "v(fb)": np.zeros_like(time), "vtune": np.zeros_like(time)}
    data |= {f"v(p{bit})": np.zeros_like(time) for bit in range(4)}
    with pytest.raises(loop.BenchFailure):
        loop.settle_figures(time, data, VDD, time[-1])


# ----------------------------------------------------------------------
# transistor cycles
# ----------------------------------------------------------------------
def test_cycles_clean_run_has_no_error():
    time, data, fb_edges = divided_run(loop.TARGET_HZ, loop.CYCLES + 3, 0.8e-9)
    figures = loop.cycle_figures(time, data, VDD, fb_edges[0] - 1e-9)
    assert figures == {"cycle_errors": 0, "count_errors": 0, "sign_errors": 0}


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
# calibration trial
# ----------------------------------------------------------------------
def test_trial_reads_signs_around_tzc():
    period = 1 / loop.REF_HZ
    time = np.arange(0, 120 * period, 10e-12)
    ref_edges = np.arange(1, 115) * period
    step = ref_edges[2]
    data = {"v(ref)": square(time, ref_edges, period / 2),
            "v(step_on)": square(time, [step + 0.1e-9], 24 * period),
            "v(trial_valid)": np.zeros_like(time), "v(trial_sign)": np.zeros_like(time)}
    # the sign is 1 before t_zc and 0 after it
    data["v(sign)"] = np.where(time < step + loop.TZC_CYCLES * period, VDD, 0.0)
    _, steps, signs = loop.trial_reads(time, data, VDD)
    assert steps.size == 1
    assert len(signs) == 2 * loop.WINDOW + 1
    assert signs[:loop.WINDOW] == [1] * loop.WINDOW
    assert signs[loop.WINDOW + 1:] == [0] * loop.WINDOW
