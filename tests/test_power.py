# ----------------------------------------------------------------------
# test_power.py  Supply power of the power bench
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import power  # noqa: E402

VDD = 1.2


def test_average_power_over_whole_cycles():
    time = np.linspace(0, 60e-9, 60001)
    # 20 mA drawn from the supply, with a ripple that averages out over each 6 ns cycle
    current = -20e-3 - 5e-3 * np.sin(2 * np.pi * time / 6e-9)
    fb_edges = np.arange(1, 10) * 6e-9
    assert power.average_power(time, current, fb_edges, VDD) == pytest.approx(24e-3, rel=1e-4)


def test_average_power_takes_the_last_cycles():
    time = np.linspace(0, 60e-9, 60001)
    current = np.where(time < 20e-9, -50e-3, -10e-3)
    fb_edges = np.arange(1, 10) * 6e-9
    assert power.average_power(time, current, fb_edges, VDD) == pytest.approx(12e-3, rel=1e-4)


def test_average_power_needs_enough_edges():
    time = np.linspace(0, 60e-9, 601)
    with pytest.raises(loop.BenchFailure):
        power.average_power(time, np.full_like(time, -20e-3), np.array([6e-9, 12e-9]), VDD)
