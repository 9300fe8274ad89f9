"""Lock time and word errors from the loop model's event log."""

from pathlib import Path

import numpy as np

from .edges import DataError, wrap_degrees

COUNT_NS = 1e3 / 320
REFERENCE_NS = 64 * COUNT_NS
OUTPUT_NS = REFERENCE_NS / 51
WORDS = 64


class SettlingError(ValueError):
    """A run too short, or not settled at its end, to give a lock time."""


def read_log(path):
    """Reads the model's log: ref and fb edges, frames, word loads and the end time, all in ns.

    Returns a dict with arrays 'ref', 'fb', 'frame_time', 'frame_phase' (output cycles),
    'frame_vctrl', lists 'words' of (time, word) and 'en' of (time, level), and 'end'. A log without its end line
    was cut short and is refused, as is any line that does not parse.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise DataError(f"{path}: cannot be read ({problem})") from None

    fields = {"ref": 1, "fb": 1, "frame": 3, "word": 2, "en": 2, "end": 1}
    events = {name: [] for name in fields}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in fields or len(words) != fields[words[0]] + 1:
            raise DataError(f"{path}:{number}: not a model event: {line!r}")
        if events["end"]:
            raise DataError(f"{path}:{number}: event after the end line")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line!r}") from None
        if not np.all(np.isfinite(values)):
            raise DataError(f"{path}:{number}: a value is not finite")
        events[words[0]].append(values)
    if not events["end"]:
        raise DataError(f"{path}: no end line, so the run was cut short")

    frames = np.array(events["frame"], dtype=float).reshape(-1, 3)
    return {"ref": np.array([value for value, in events["ref"]]),
            "fb": np.array([value for value, in events["fb"]]),
            "frame_time": frames[:, 0], "frame_phase": frames[:, 1], "frame_vctrl": frames[:, 2],
            "words": [(time, int(word)) for time, word in events["word"]],
            "en": [(time, int(level)) for time, level in events["en"]],
            "end": events["end"][0][0]}


def pfd_errors(ref, fb):
    """fb minus ref at each ref edge, against its nearest fb edge, in ns (positive: fb late)."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if len(fb) == 0:
        raise SettlingError("no fb edge")
    nearest = np.abs(fb[None, :] - ref[:, None]).argmin(axis=1)
    return fb[nearest] - ref


def lock_time(ref, fb, start, stop=None, threshold_deg=2.0, window_ns=5000.0, run_ns=40000.0,
              spread_deg=0.5):
    """Time from start to lock, in ns, with the final error and its spread.

    Lock is the last time that fb minus ref, less its final value, exceeds
    threshold_deg of output. The final value is the mean over the last
    window_ns before stop. A run shorter than run_ns, or one whose final
    window spreads by more than spread_deg, has no lock time. A first entry
    into the window, or an error taken modulo one output cycle, would read
    lock during pull-in.
    """
    ref = np.asarray(ref, dtype=float)
    stop = ref[-1] if stop is None and len(ref) else stop
    ref = ref[(ref >= start) & (ref <= stop)]
    if len(ref) == 0:
        raise SettlingError(f"no ref edge between {start:.1f} and {stop} ns")
    if stop - start < run_ns:
        raise SettlingError(f"the run from {start:.1f} to {stop:.1f} ns is shorter than {run_ns:.0f} ns")
    errors = pfd_errors(ref, fb)

    last = ref > stop - window_ns
    final = float(np.mean(errors[last]))
    spread = float(np.ptp(errors[last]))
    if spread > spread_deg / 360 * OUTPUT_NS:
        raise SettlingError(f"fb minus ref spreads by {spread * 1e3:.2f} ps over the last "
                            f"{window_ns / 1e3:.0f} us, more than {spread_deg} degree")

    outside = np.nonzero(np.abs(errors - final) > threshold_deg / 360 * OUTPUT_NS)[0]
    locked_at = ref[outside[-1]] if len(outside) else ref[0]
    return {"lock_ns": float(locked_at - start), "final_ns": final, "spread_ns": spread,
            "errors_ns": errors, "times_ns": ref}


def output_delay(frame_phase):
    """Output delay in cycles at each frame, in [0, 1): how far the output lags the counter frame."""
    return np.mod(-np.asarray(frame_phase, dtype=float), 1.0)


def long_way(word):
    """True where stepping from word - 1 to word moves the reference 59 counts late."""
    before = 59 * ((word - 1) % WORDS) % WORDS
    return 59 * (word % WORDS) % WORDS > before


def word_errors(frame_time, frame_phase, loads, settle_ns=8000.0, reference_ns=1000.0):
    """Output phase error in degrees of each load's word, settle_ns after the load, against word 0.

    loads is a list of (time, word) with word 0 in force before the first.
    The word 0 delay is the mean over the frames in the reference_ns before
    the first load. A word w must delay the output by w/64 of a cycle, and a
    positive error means the output lags its target. Returns a list of
    (word, error) in load order.
    """
    frame_time = np.asarray(frame_time, dtype=float)
    delay = output_delay(frame_phase)
    if not loads:
        raise SettlingError("no word load")
    first = loads[0][0]
    before = (frame_time >= first - reference_ns) & (frame_time < first)
    if not np.any(before):
        raise SettlingError(f"no frame in the {reference_ns:.0f} ns before the first load")
    start = delay[before][0]
    word0 = start + np.mean(np.mod(delay[before] - start + 0.5, 1.0) - 0.5)

    errors = []
    for time, word in loads:
        after = np.nonzero(frame_time >= time + settle_ns)[0]
        if len(after) == 0:
            raise SettlingError(f"no frame {settle_ns:.0f} ns after the load of word {word} at {time:.1f} ns")
        target = word0 + word / WORDS
        errors.append((word, float(wrap_degrees(360.0 * (delay[after[0]] - target)))))
    return errors


def worst_word(errors):
    """The (word, error) of largest size, with its sign; the first one on a tie."""
    if not errors:
        raise SettlingError("no word errors")
    return max(errors, key=lambda entry: abs(entry[1]))
