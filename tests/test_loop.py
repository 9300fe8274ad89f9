import numpy as np
import pytest

from bohphaseloop import loop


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
