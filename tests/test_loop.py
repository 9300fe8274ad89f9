import numpy as np
import pytest

from bohphaseloop import loop
from bohphaseloop.spice import SimulationError


def test_pfd_error_is_positive_when_fb_is_late():
    ref = np.array([100.0, 300.0, 500.0])
    fb = np.array([102.0, 299.5, 500.25])
    assert loop.pfd_errors(ref, fb) == pytest.approx([2.0, -0.5, 0.25])


def test_pfd_error_pairs_each_ref_with_its_nearest_fb():
    ref = np.array([100.0, 300.0])
    fb = np.array([-95.0, 104.0, 290.0, 510.0])
    assert loop.pfd_errors(ref, fb) == pytest.approx([4.0, -10.0])


def test_bus_sources_put_the_most_significant_bit_first():
    lines = loop.pwl_bits(["word1", "word0"], [(0, 2), (100, 1)], 1.8).splitlines()
    assert lines[0] == "vword1 word1_src 0 pwl(0 1.8 100n 1.8 100.05n 0.0)"
    assert lines[2] == "vword0 word0_src 0 pwl(0 0.0 100n 0.0 100.05n 1.8)"


def test_output_grid_is_51_cycles_a_reference_period():
    assert loop.REFERENCE_NS == pytest.approx(200.0)
    assert 51 * loop.OUTPUT_NS == pytest.approx(200.0)


def test_bus_sources_keep_their_breakpoints_when_a_bit_holds():
    changed = loop.pwl_bits(["word0"], [(0, 0), (100, 1)], 1.8)
    held = loop.pwl_bits(["word0"], [(0, 0), (100, 0)], 1.8)
    assert changed.splitlines()[0] == "vword0 word0_src 0 pwl(0 0.0 100n 0.0 100.05n 1.8)"
    assert held.splitlines()[0] == "vword0 word0_src 0 pwl(0 0.0 100n 0.0 100.05n 0.0)"


def start_runs(offset_ns, drift_ns=0.0, cycles=7):
    """A synthetic loop whose first fb edge is offset_ns - clk_start late, drifting by drift_ns a run."""
    calls = []

    def simulate(attempt, clk_start):
        calls.append(clk_start)
        first = offset_ns - clk_start + attempt * drift_ns
        return [first] + [0.25] * (cycles - 1)

    return simulate, calls


def test_start_placed_in_the_first_run_is_kept():
    simulate, calls = start_runs(102.05)
    clk_start, errors = loop.settle_start(simulate, 100.0, 2.0)
    assert calls == [100.0]
    assert clk_start == 100.0
    assert errors[0] == pytest.approx(2.05)


def test_late_fb_moves_clk320_later():
    simulate, calls = start_runs(102.5)
    clk_start, errors = loop.settle_start(simulate, 100.0, 2.0)
    assert calls == pytest.approx([100.0, 100.5])
    assert errors[0] == pytest.approx(2.0)


def test_early_fb_moves_clk320_earlier():
    simulate, calls = start_runs(101.2)
    clk_start, errors = loop.settle_start(simulate, 100.0, 2.0)
    assert clk_start == pytest.approx(99.2)
    assert errors[0] == pytest.approx(2.0)


def test_second_miss_fails_instead_of_reading_another_start():
    simulate, calls = start_runs(102.5, drift_ns=0.3)
    with pytest.raises(SimulationError, match="start not placed"):
        loop.settle_start(simulate, 100.0, 2.0)
    assert len(calls) == 2


def test_missing_or_garbled_first_error_fails():
    with pytest.raises(SimulationError):
        loop.settle_start(lambda attempt, clk_start: [], 100.0, 2.0)
    with pytest.raises(SimulationError):
        loop.settle_start(lambda attempt, clk_start: [float("nan"), 0.2], 100.0, 2.0)
