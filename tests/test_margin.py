"""Tests of the loop's phase margin and closed-loop poles."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohphaseloop import margin

# A filter without C2 has an exact answer: |L(jw)| = K sqrt(1 + (w R C1)^2) / (w^2 C1) and the
# margin is atan(wc R C1). With K R^2 C1 = 2 the crossover solves to wc^2 = (K/C1)(1 + sqrt(2)).
R, C1 = 10e3, 100e-12
K = 2 / (R * R * C1)
KVCO = 1e9
ICP = K * margin.DIVIDE / KVCO


def test_margin_without_c2_matches_the_closed_form():
    omega = math.sqrt(K / C1 * (1 + math.sqrt(2)))
    found, sampled, crossover_hz = margin.phase_margin(ICP, KVCO, R, C1, 1e-21)
    assert crossover_hz == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert found == pytest.approx(math.degrees(math.atan(omega * R * C1)), abs=1e-3)
    assert sampled == pytest.approx(found - math.degrees(omega * 100e-9), abs=1e-3)


def test_doubled_current_moves_the_crossover():
    # with 2K the crossover solves to wc^2 = (K/C1)(4 + 2 sqrt(5))
    _, _, single = margin.phase_margin(ICP, KVCO, R, C1, 1e-21)
    _, _, double = margin.phase_margin(2 * ICP, KVCO, R, C1, 1e-21)
    assert double / single == pytest.approx(math.sqrt((4 + 2 * math.sqrt(5)) / (1 + math.sqrt(2))), rel=1e-6)


def test_large_c2_takes_the_margin_down():
    wide, _, _ = margin.phase_margin(10e-6, 1e9, 17.6e3, 49e-12, 2.7e-12)
    narrow, _, _ = margin.phase_margin(10e-6, 1e9, 17.6e3, 49e-12, 27e-12)
    assert wide > 55 > 35 > narrow


def test_slowest_pole_without_c2_matches_the_quadratic():
    # C1 s^2 + K R C1 s + K = 0 with K R^2 C1 = 2 has complex roots whose real part is -K R / 2
    assert margin.slowest_pole(ICP, KVCO, R, C1, 1e-21) == pytest.approx(K * R / 2, rel=1e-6)


def test_locked_point_interpolates_and_gives_the_slope():
    vco = [(0.0, 0.0), (0.5, 0.0), (0.7, 150e6), (0.8, 250e6), (0.9, 360e6)]
    vctrl, kvco = margin.locked_point(vco, 255e6)
    assert vctrl == pytest.approx(0.8 + 5e6 / 110e6 * 0.1)
    assert kvco == pytest.approx(1.1e9)


def test_table_that_never_reaches_the_target_fails():
    with pytest.raises(ValueError):
        margin.locked_point([(0.0, 0.0), (1.8, 200e6)], 255e6)


def test_open_loop_falls_as_one_over_s_squared_at_low_frequency():
    low = abs(margin.open_loop(1j * 1e3, 10e-6, 1e9, 17.6e3, 49e-12, 2.7e-12))
    lower = abs(margin.open_loop(1j * 1e2, 10e-6, 1e9, 17.6e3, 49e-12, 2.7e-12))
    assert lower / low == pytest.approx(100, rel=1e-3)
    assert np.isfinite(low)
