"""Tests of the pump offset measurement and the trim search."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohphaseloop.edges import DataError
from bohphaseloop.trim import (charge_per_cycle, cycle_charge, offset_ps, overlap, search, start_error, time_above,
                               time_below, transient_op_used)

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-9
ICP = 10e-6


def pulses(time, delay, width, ramp=20e-12):
    """Unit trapezoid pulses every PERIOD whose area is exactly width."""
    phase = np.mod(time - delay, PERIOD)
    return np.clip(phase / ramp, 0, 1) - np.clip((phase - width) / ramp, 0, 1)


@pytest.fixture
def samples():
    # 1 ps steps near each edge and uneven 0.3 to 1.7 ns steps between, as a simulator would take them
    coarse = np.cumsum(np.random.default_rng(3).uniform(0.3e-9, 1.7e-9, 500))
    near = np.arange(0, 2001) * 1e-12
    edges = np.concatenate([5e-9 + k * PERIOD + near for k in range(3)])
    return np.unique(np.concatenate(([0.0], coarse[coarse < 620e-9], edges, [620e-9])))


def pump_current(time, up_width, dn_width):
    """UP and DN pulses starting on the same reference edge at 5 ns."""
    return ICP * (pulses(time, 5e-9, up_width) - pulses(time, 5e-9, dn_width))


# charge and offset

def test_longer_up_pulse_gives_negative_offset(samples):
    # 0.1 ns of extra UP is 1 fC a cycle, which fb must cancel by leading 100 ps
    current = pump_current(samples, 0.6e-9, 0.5e-9)
    charge = charge_per_cycle(samples, current, 105e-9, PERIOD, 2)
    assert charge == pytest.approx(1e-15, rel=1e-3)
    assert offset_ps(charge, ICP) == pytest.approx(-100, abs=0.2)


def test_longer_dn_pulse_gives_positive_offset(samples):
    current = pump_current(samples, 0.45e-9, 0.6e-9)
    charge = charge_per_cycle(samples, current, 105e-9, PERIOD, 2)
    assert offset_ps(charge, ICP) == pytest.approx(150, abs=0.2)


def test_steady_leak_counts_over_the_whole_cycle(samples):
    # 1 nA into the filter for a 200 ns cycle is 0.2 fC, or -20 ps
    current = pump_current(samples, 0.5e-9, 0.5e-9) + 1e-9
    charge = charge_per_cycle(samples, current, 105e-9, PERIOD, 2)
    assert offset_ps(charge, ICP) == pytest.approx(-20, abs=0.2)


def test_window_outside_the_waveform_fails(samples):
    current = pump_current(samples, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError, match="not inside"):
        charge_per_cycle(samples, current, 105e-9, PERIOD, 3)


def test_pump_current_must_be_positive():
    with pytest.raises(ValueError, match="positive"):
        offset_ps(1e-15, 0.0)


def test_overlap_of_reset_pulses(samples):
    up = 1.8 * pulses(samples, 5e-9, 0.7e-9, ramp=40e-12)
    dn = 1.8 * pulses(samples, 5.1e-9, 0.7e-9, ramp=40e-12)
    # both above mid-supply from 5.12 ns to 5.72 ns in each cycle
    assert overlap(samples, up, dn, 0.9, 105e-9, 305e-9) == pytest.approx(0.6e-9, abs=1e-12)
    assert overlap(samples, up, 0 * dn, 0.9, 105e-9, 305e-9) == 0


def test_pulse_widths_of_both_polarities(samples):
    # dn high for 0.6 ns, upb low for 0.55 ns, each once in the window
    dn = 1.8 * pulses(samples, 5e-9, 0.6e-9, ramp=40e-12)
    upb = 1.8 - 1.8 * pulses(samples, 5.02e-9, 0.55e-9, ramp=40e-12)
    assert time_above(samples, dn, 0.9, 105e-9, 305e-9) == pytest.approx(0.6e-9, abs=1e-12)
    assert time_below(samples, upb, 0.9, 105e-9, 305e-9) == pytest.approx(0.55e-9, abs=1e-12)
    # swapped polarity reads the rest of the cycle, not the pulse
    assert time_above(samples, upb, 0.9, 105e-9, 305e-9) == pytest.approx(200e-9 - 0.55e-9, abs=1e-12)


def test_pulse_width_outside_the_waveform_fails(samples):
    dn = 1.8 * pulses(samples, 5e-9, 0.6e-9)
    with pytest.raises(ValueError, match="not inside"):
        time_above(samples, dn, 0.9, 505e-9, 705e-9)


# input files

def test_charge_from_file_is_read_by_column():
    # 2 uA for 1 ns every 200 ns, over cycles from 50 ns
    charge = cycle_charge(CASES / "trim_good.txt", "i(vammeter)", 50e-9, PERIOD, 2)
    assert charge == pytest.approx(2e-15, rel=1e-6)


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        cycle_charge(tmp_path / "absent.txt", "i(vammeter)", 50e-9, PERIOD, 2)


def test_garbled_file_fails_clearly():
    with pytest.raises(DataError, match="not a number"):
        cycle_charge(CASES / "trim_garbled.txt", "i(vammeter)", 50e-9, PERIOD, 2)


def test_file_without_the_current_fails_clearly():
    with pytest.raises(DataError, match="no column 'i\\(vammeter\\)'"):
        cycle_charge(CASES / "trim_no_current.txt", "i(vammeter)", 50e-9, PERIOD, 2)


def test_file_shorter_than_the_window_fails_clearly():
    with pytest.raises(DataError, match="not inside"):
        cycle_charge(CASES / "trim_good.txt", "i(vammeter)", 50e-9, PERIOD, 3)


# search

def curve(zero, slope=0.1e-15):
    """Charge that falls with the code and crosses zero at code zero."""
    calls = []

    def simulate(code):
        calls.append(code)
        return slope * (zero - code)
    return simulate, calls


@pytest.mark.parametrize("zero, best", [(5.3, 5), (5.7, 6)])
def test_smaller_residual_wins_either_side(zero, best):
    simulate, calls = curve(zero)
    result = search(simulate)
    assert result.bracket == (5, 6)
    assert result.code == best
    assert not result.out_of_reach
    assert result.residual == pytest.approx(0.1e-15 * (zero - best))
    assert calls[:2] == [0, 15]
    assert len(calls) == len(set(calls)) == 4


def test_uneven_steps_walk_to_the_sign_change():
    # steps of 2 below code 4 and 0.5 above put the straight-line estimate at 8.9, so the walk takes four steps down
    def simulate(code):
        return 1e-15 * (8 - 2 * min(code, 4) - 0.5 * max(code - 4, 0))
    result = search(simulate)
    assert result.bracket == (4, 5)
    assert result.code == 4
    assert list(result.charges) == [0, 15, 8, 9, 7, 6, 5, 4]


def test_unequal_residuals_in_both_orders():
    # the lower code has the larger charge here, the upper one there
    for charges, best in (({9: 3.0, 10: -1.0}, 10), ({9: 1.0, 10: -3.0}, 9)):
        def simulate(code, charges=charges):
            return charges.get(code, 20.0 - code if code < 9 else -code)
        assert search(simulate).code == best


def test_zero_below_the_range_is_out_of_reach_at_code_0():
    simulate, calls = curve(-3.0)
    result = search(simulate)
    assert result.out_of_reach
    assert result.code == 0
    assert result.residual == pytest.approx(-0.3e-15)
    assert len(calls) == 2


def test_zero_above_the_range_is_out_of_reach_at_code_15():
    simulate, calls = curve(19.0)
    result = search(simulate)
    assert result.out_of_reach
    assert result.code == 15
    assert result.residual == pytest.approx(0.4e-15)
    assert len(calls) == 2


def test_zero_on_an_end_code_is_in_reach():
    for zero in (0.0, 15.0):
        simulate, calls = curve(zero)
        result = search(simulate)
        assert not result.out_of_reach
        assert result.code == zero
        assert result.residual == 0


def test_exact_zero_on_a_code():
    simulate, calls = curve(11.0)
    result = search(simulate)
    assert result.code == 11
    assert result.residual == 0


def test_reversed_trim_pins_fail():
    # the same die with its code read backwards: the charge rises with the code
    simulate, calls = curve(5.3, slope=-0.1e-15)
    with pytest.raises(ValueError, match="does not fall"):
        search(simulate)


def test_charge_that_rises_inside_the_range_fails():
    def simulate(code):
        return 1e-15 * {8: -0.5, 9: 0.5}.get(code, 8 - code)
    with pytest.raises(ValueError, match="from code 8 to code 9"):
        search(simulate)


def test_trim_without_effect_fails():
    with pytest.raises(ValueError, match="does not fall"):
        search(lambda code: 1e-16)


def test_failed_simulation_stops_the_search():
    def simulate(code):
        return float("nan")
    with pytest.raises(ValueError, match="code 0"):
        search(simulate)


# operating point

def test_transient_operating_point_is_found_in_the_log():
    # stderr of ngspice 45 on a deck whose operating point fails
    lines = ["Warning: True gmin stepping failed", "Note: Starting source stepping",
             "Warning: source stepping failed", "Note: Transient op started",
             "Note: Transient op finished successfully"]
    assert transient_op_used(lines) == "Note: Transient op started"
    assert transient_op_used(["Note: Starting dynamic gmin stepping",
                              "Note: Dynamic gmin stepping completed"]) is None


def test_start_within_tolerance_passes():
    time = np.array([0.0, 1e-11, 2e-11])
    assert start_error(time, np.array([0.8905, 0.7, 0.7]), 0.891159, 1e-3) == pytest.approx(-0.659e-3)


@pytest.mark.parametrize("first", [0.6904, 0.8925])
def test_start_away_from_the_initial_condition_fails(first):
    # 0.69 V is the kind of start a transient operating point left, 1.3 mV above just misses
    with pytest.raises(ValueError, match="mV off"):
        start_error(np.array([0.0, 1e-11]), np.array([first, 0.891159]), 0.891159, 1e-3)


def test_start_without_the_first_point_fails():
    with pytest.raises(ValueError, match="not at 0"):
        start_error(np.array([1e-11, 2e-11]), np.array([0.891159, 0.891159]), 0.891159, 1e-3)
    with pytest.raises(ValueError, match="not empty"):
        start_error(np.array([]), np.array([]), 0.891159, 1e-3)
