"""Tests of the lock time and word error measurements on the model's log."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohphaseloop import settling
from bohphaseloop.edges import DataError

CASES = Path(__file__).parent / "cases"
DEGREE_NS = settling.OUTPUT_NS / 360


def decaying_edges(start=1000.0, stop=46000.0, final_ns=0.005, initial_deg=30.0, tau_ns=2000.0):
    """ref edges every 200 ns and fb edges whose error decays from initial_deg to final_ns."""
    ref = np.arange(start, stop, settling.REFERENCE_NS)
    error = final_ns + initial_deg * DEGREE_NS * np.exp(-(ref - start) / tau_ns)
    return ref, ref + error


# reading the log

def test_log_reads_every_event():
    log = settling.read_log(CASES / "model_log_good.txt")
    assert list(log["ref"]) == [200.0, 400.0, 600.0]
    assert list(log["fb"]) == [202.0, 401.0, 600.5]
    assert log["frame_phase"][2] == pytest.approx(150.234375)
    assert log["words"] == [(100.0, 0), (500.0, 1)]
    assert log["end"] == 650.0


@pytest.mark.parametrize("name", ["model_log_empty.txt", "model_log_truncated.txt", "model_log_garbled.txt",
                                  "no_such_log.txt"])
def test_broken_logs_fail(name):
    with pytest.raises(DataError):
        settling.read_log(CASES / name)


def test_event_after_the_end_fails(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("ref 1.0\nend 2.0\nfb 3.0\n")
    with pytest.raises(DataError):
        settling.read_log(path)


# lock time

def test_known_two_degree_crossing():
    # exp(-t / tau) = 2 / 30 at t = tau ln 15, about 5416 ns after the start
    ref, fb = decaying_edges()
    result = settling.lock_time(ref, fb, start=1000.0, stop=46000.0)
    crossing = 2000.0 * np.log(15.0)
    assert crossing - 200 < result["lock_ns"] <= crossing
    assert result["final_ns"] == pytest.approx(0.005, abs=1e-6)


def test_swapped_ref_and_fb_flip_the_sign_only():
    ref, fb = decaying_edges()
    straight = settling.lock_time(ref, fb, start=1000.0, stop=46000.0)
    swapped = settling.lock_time(fb, ref, start=fb[0] - 1, stop=46000.0)
    assert swapped["final_ns"] == pytest.approx(-straight["final_ns"], abs=1e-6)
    assert swapped["lock_ns"] == pytest.approx(straight["lock_ns"], abs=1.0)


def test_lock_is_the_last_exit_not_the_first_entry():
    # pull-in: the error passes through the window at 3 us, then slips out again until 12 us
    ref = np.arange(1000.0, 46000.0, 200.0)
    error = np.where(ref < 13000.0, 0.05 * np.cos((ref - 1000.0) / 3000.0 * np.pi), 0.0)
    result = settling.lock_time(ref, ref + error, start=1000.0, stop=46000.0)
    assert 11000.0 < result["lock_ns"] < 12000.0


def test_lock_time_grows_with_a_slower_decay():
    fast = settling.lock_time(*decaying_edges(tau_ns=1000.0), start=1000.0, stop=46000.0)
    slow = settling.lock_time(*decaying_edges(tau_ns=2000.0), start=1000.0, stop=46000.0)
    assert slow["lock_ns"] == pytest.approx(2 * fast["lock_ns"], rel=0.05)


def test_short_run_fails():
    ref, fb = decaying_edges(stop=30000.0)
    with pytest.raises(settling.SettlingError):
        settling.lock_time(ref, fb, start=1000.0, stop=30000.0)


def test_unsettled_end_fails():
    ref, fb = decaying_edges()
    fb[-3] += 0.6 * DEGREE_NS
    with pytest.raises(settling.SettlingError):
        settling.lock_time(ref, fb, start=1000.0, stop=46000.0)


# word errors

def frames_for(words, error_deg, start=0.0, stop=None):
    """Frames every 200 ns whose output delay follows the word in force, plus error_deg at the end."""
    stop = stop or words[-1][0] + 9000.0
    time = np.arange(start, stop, 200.0)
    delay = np.full(len(time), 0.3)
    for load, word in words:
        delay[time > load + 400.0] = 0.3 + word / 64
    delay += error_deg(time) / 360
    return time, -delay + 1000.0


def test_exact_words_read_zero():
    loads = [(10000.0 + 8200.0 * index, word) for index, word in enumerate([1, 2, 13, 0])]
    time, phase = frames_for(loads, lambda t: 0 * t)
    errors = settling.word_errors(time, phase, loads)
    assert [word for word, _ in errors] == [1, 2, 13, 0]
    assert np.allclose([error for _, error in errors], 0, atol=1e-9)


def test_lagging_output_reads_positive():
    loads = [(10000.0, 5)]
    time, phase = frames_for(loads, lambda t: np.where(t > 10000.0, 2.0, 0.0))
    assert settling.word_errors(time, phase, loads) == [(5, pytest.approx(2.0))]


@pytest.mark.parametrize("order", [[-1.7, 0.3, 0.2], [0.2, 0.3, -1.7]])
def test_worst_word_is_the_largest_size_with_its_sign(order):
    errors = list(zip([1, 2, 3], order))
    word, error = settling.worst_word(errors)
    assert error == -1.7
    assert word == errors[order.index(-1.7)][0]


def test_worst_word_first_and_last_from_frames():
    loads = [(10000.0 + 8200.0 * index, word) for index, word in enumerate([1, 2, 3])]
    for bad in (0, 2):
        shift = {index: 0.4 for index in range(3)}
        shift[bad] = -1.2
        edges = [load for load, _ in loads] + [1e9]

        def error(t, shift=shift, edges=edges):
            out = np.zeros_like(t)
            for index in range(3):
                out[(t > edges[index]) & (t <= edges[index + 1])] = shift[index]
            return out

        time, phase = frames_for(loads, error)
        word, worst = settling.worst_word(settling.word_errors(time, phase, loads))
        assert word == loads[bad][1]
        assert worst == pytest.approx(-1.2)


def test_long_way_steps_are_the_five_wraps():
    assert [word for word in range(1, 65) if settling.long_way(word)] == [1, 13, 26, 39, 52]


def test_missing_frames_fail():
    loads = [(10000.0, 1)]
    time, phase = frames_for(loads, lambda t: 0 * t, stop=15000.0)
    with pytest.raises(settling.SettlingError):
        settling.word_errors(time, phase, loads)
