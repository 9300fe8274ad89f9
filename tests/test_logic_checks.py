"""Tests of the logic bench's checks on synthetic frames, ref edges and output phases."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic
from bohphaseloop import logic_checks, settling
from bohphaseloop.settling import COUNT_NS, REFERENCE_NS

WRAPS = 206.875 + REFERENCE_NS * np.arange(10)


def edges_for(words):
    """One ref edge per frame at each word's count, words[i] in the frame of WRAPS[i]."""
    return np.array([wrap + logic_checks.reference_count(word) * COUNT_NS for wrap, word in zip(WRAPS, words)])


# ref edges per frame

def test_steady_word_passes():
    failures, frames = logic_checks.frame_failures(WRAPS, edges_for([5] * 9), [(100.0, 5)])
    assert failures == []
    assert frames == 9


def test_word_zero_edge_on_the_wrap_belongs_to_its_frame():
    failures, _ = logic_checks.frame_failures(WRAPS, edges_for([0] * 9), [])
    assert failures == []


def test_dropped_and_doubled_edges_fail():
    ref = list(edges_for([5] * 9))
    del ref[3]
    ref.append(WRAPS[6] + 10 * COUNT_NS)
    failures, _ = logic_checks.frame_failures(WRAPS, np.sort(ref), [(100.0, 5)])
    assert len(failures) == 2
    assert "0 ref edges" in failures[0] and "2 ref edges" in failures[1]


def test_edge_off_the_clock_fails():
    ref = edges_for([5] * 9)
    ref[4] += 0.3
    failures, _ = logic_checks.frame_failures(WRAPS, ref, [(100.0, 5)])
    assert len(failures) == 1 and "off the clock" in failures[0]


@pytest.mark.parametrize("lead_counts, taken_at", [(7, 4), (6.5, 4), (5.5, 5), (0, 5), (-1, 5)])
def test_load_taken_at_the_right_wrap(lead_counts, taken_at):
    load = WRAPS[4] - lead_counts * COUNT_NS
    words = [0] * taken_at + [1] * (9 - taken_at)
    failures, _ = logic_checks.frame_failures(WRAPS, edges_for(words), [(load, 1)])
    assert failures == []
    early = [0] * (taken_at - 1) + [1] * (10 - taken_at)
    late = [0] * (taken_at + 1) + [1] * (8 - taken_at)
    assert logic_checks.frame_failures(WRAPS, edges_for(early), [(load, 1)])[0]
    assert logic_checks.frame_failures(WRAPS, edges_for(late), [(load, 1)])[0]


def test_load_six_counts_ahead_may_take_either_wrap():
    load = WRAPS[4] - 6 * COUNT_NS
    for taken_at in (4, 5):
        words = [0] * taken_at + [1] * (9 - taken_at)
        assert logic_checks.frame_failures(WRAPS, edges_for(words), [(load, 1)])[0] == []


def test_log_without_frames_fails():
    with pytest.raises(settling.SettlingError):
        logic_checks.frame_failures(WRAPS[:1], edges_for([0]), [])


# output phase

def phases(delays):
    """frame_phase in output cycles for the given output delays in cycles."""
    return -np.asarray(delays) + 51 * np.arange(len(delays))


def test_known_two_degree_error_is_found_with_its_sign():
    delays = np.full(10, 0.25)
    delays[6:] = 0.25 + 3 / 64 + 2.0 / 360
    failures, worst = logic_checks.phase_failures(WRAPS, phases(delays), 0.25, [(WRAPS[6], 3)], 1.5)
    assert worst == pytest.approx(2.0)
    assert len(failures) == 1


@pytest.mark.parametrize("place", [0, -1])
def test_worst_phase_first_or_last_keeps_its_sign(place):
    delays = np.full(10, 0.25 + 0.1 / 360)
    delays[place] = 0.25 - 1.0 / 360
    targets = [(time, 0) for time in WRAPS]
    failures, worst = logic_checks.phase_failures(WRAPS, phases(delays), 0.25, targets, 1.5)
    assert worst == pytest.approx(-1.0)
    assert failures == []


def test_word0_delay_across_the_cycle_wrap():
    delays = np.array([0.999, 0.001, 0.999, 0.001])
    mean = logic_checks.word0_delay(WRAPS[:4], phases(delays), WRAPS[3] + 1, window_ns=1000)
    assert np.mod(mean + 0.5, 1.0) - 0.5 == pytest.approx(0.0, abs=1e-9)


def test_phase_read_after_the_last_frame_fails():
    failures, _ = logic_checks.phase_failures(WRAPS, phases(np.zeros(10)), 0.0, [(WRAPS[-1] + 1, 0)], 1.5)
    assert failures


# enable

def test_fb_stops_and_starts_with_en():
    fb = np.arange(1100.0, 3000.0, REFERENCE_NS)
    fb = np.concatenate([fb, np.arange(4100.0, 6000.0, REFERENCE_NS)])
    en = [(1000.0, 1), (3000.0, 0), (4000.0, 1)]
    assert logic_checks.enable_failures(fb, en, 6000.0, 100.0, 1000.0) == []


def test_fb_while_disabled_or_missing_after_enable_fails():
    fb = np.array([1100.0, 1300.0, 3500.0])
    en = [(1000.0, 1), (3000.0, 0), (4000.0, 1)]
    failures = logic_checks.enable_failures(fb, en, 6000.0, 100.0, 1000.0)
    assert len(failures) == 2
    assert "en low" in failures[0] and "no fb edge" in failures[1]


# the bench's schedule

def test_sequence_holds_every_pair_and_jump():
    words = [0] + logic.word_sequence()
    steps = set(zip(words, words[1:]))
    for word in range(64):
        assert (word, (word + 1) % 64) in steps and ((word + 1) % 64, word) in steps
        for hub in (0, 13):
            if word != hub:
                assert (hub, word) in steps and (word, hub) in steps


def test_loads_lie_on_their_offsets_around_the_wrap():
    times = logic.load_times(2 * len(logic.OFFSETS))
    counts = [(time - logic.FIRST_WRAP_NS) / COUNT_NS for time in times]
    assert [count % 64 for count in counts] == pytest.approx([offset % 64 for offset in logic.OFFSETS] * 2)
    assert min(np.diff(times)) > 20.0
