"""Checks of the logic on the loop model's log: ref edges per counter frame, word changes, output phase, enable."""

import numpy as np

from .edges import wrap_degrees
from .settling import COUNT_NS, WORDS, SettlingError, output_delay

# A load is taken at the wrap when it reaches the channel six counts or more
# before it: two synchroniser flops, the edge detect and the staging register,
# then the transfer two counts ahead of the wrap. A load exactly six counts
# before races the synchroniser's clock, so either frame is right.
TAKE_COUNTS = 6
RACE_NS = 0.01


def reference_count(word):
    """Counts from the wrap to the ref edge of a word: L_in = 59 word mod 64."""
    return 59 * word % WORDS


def words_in_force(frame_start, loads, first_word=0):
    """The words that the frame starting at frame_start may carry, given loads (time, word)."""
    settled = first_word
    racing = None
    for time, word in loads:
        lead = frame_start - time
        if lead > TAKE_COUNTS * COUNT_NS + RACE_NS:
            settled = word
            racing = None
        elif lead >= TAKE_COUNTS * COUNT_NS - RACE_NS:
            racing = word
    return {settled} if racing is None else {settled, racing}


def frame_failures(frame_time, ref, loads, first_word=0):
    """Every complete counter frame must hold exactly one ref edge, on a clk320 edge, at a word in force.

    Frames run from half a count before one wrap to half a count before the
    next, since a word with L_in = 0 puts its edge on the wrap itself.
    Returns (failures, frames checked).
    """
    frame_time = np.asarray(frame_time, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if len(frame_time) < 2:
        raise SettlingError("fewer than two counter wraps in the log")
    bounds = frame_time - COUNT_NS / 2
    failures = []
    for start, low, high in zip(frame_time[:-1], bounds[:-1], bounds[1:]):
        edges = ref[(ref >= low) & (ref < high)]
        if len(edges) != 1:
            failures.append(f"frame at {start:.3f} ns: {len(edges)} ref edges")
            continue
        counts = (edges[0] - start) / COUNT_NS
        position = int(round(counts))
        allowed = words_in_force(start, loads, first_word)
        if abs(counts - position) > 1e-3:
            failures.append(f"frame at {start:.3f} ns: ref edge {counts:.4f} counts after the wrap, off the clock")
        elif position not in {reference_count(word) for word in allowed}:
            names = " or ".join(f"word {word} at {reference_count(word)}" for word in sorted(allowed))
            failures.append(f"frame at {start:.3f} ns: ref edge {position} counts after the wrap, "
                            f"expected {names}")
    return failures, len(frame_time) - 1


def phase_failures(frame_time, frame_phase, word0_delay, targets, limit_deg):
    """The output phase at each (time, word) must sit within limit_deg of its word's position.

    A word w delays the output by w/64 of a cycle from word 0, whose delay is
    word0_delay in cycles. Returns (failures, worst error in degrees with its sign).
    """
    frame_time = np.asarray(frame_time, dtype=float)
    delay = output_delay(frame_phase)
    failures = []
    worst = 0.0
    for time, word in targets:
        after = np.nonzero(frame_time >= time)[0]
        if len(after) == 0:
            failures.append(f"no frame at or after {time:.1f} ns to read word {word}")
            continue
        error = float(wrap_degrees(360.0 * (delay[after[0]] - word0_delay - word / WORDS)))
        worst = error if abs(error) > abs(worst) else worst
        if abs(error) > limit_deg:
            failures.append(f"word {word} at {time:.1f} ns: output {error:+.3f} degrees from its position")
    return failures, worst


def word0_delay(frame_time, frame_phase, before, window_ns=1000.0):
    """Mean output delay in cycles over the frames in the window_ns before time before."""
    frame_time = np.asarray(frame_time, dtype=float)
    delay = output_delay(frame_phase)
    inside = (frame_time >= before - window_ns) & (frame_time < before)
    if not np.any(inside):
        raise SettlingError(f"no frame in the {window_ns:.0f} ns before {before:.1f} ns")
    start = delay[inside][0]
    return float(start + np.mean(np.mod(delay[inside] - start + 0.5, 1.0) - 0.5))


def enable_failures(fb, en, stop, stop_ns, start_ns):
    """fb must stop within stop_ns of en falling and start within start_ns of en rising.

    en is a list of (time, level) changes. A window of en low ends at the next
    rise or at stop.
    """
    fb = np.asarray(fb, dtype=float)
    failures = []
    for index, (time, level) in enumerate(en):
        following = [moment for moment, _ in en[index + 1:]]
        until = following[0] if following else stop
        if level == 0:
            late = fb[(fb > time + stop_ns) & (fb <= until)]
            if len(late):
                failures.append(f"en low at {time:.1f} ns: {len(late)} fb edges after {stop_ns:.0f} ns, "
                                f"the first at {late[0]:.3f} ns")
        elif not np.any((fb > time) & (fb <= min(until, time + start_ns))):
            failures.append(f"en high at {time:.1f} ns: no fb edge within {start_ns:.0f} ns")
    return failures
