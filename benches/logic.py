"""logic: phase_control and feedback_divider around the loop model at tt, self-checking, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

from bohphaseloop import logic_checks, model, settling, spice, tables
from bohphaseloop.edges import DataError

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

CLOCK_START_NS = 10.0
FIRST_WRAP_NS = CLOCK_START_NS + 63 * settling.COUNT_NS
ENABLE_NS = 1000.0
FIRST_LOAD_NS = 46000.0
DWELL_NS = 8200.0
SETTLE_NS = 8000.0
RELOCK_NS = 20000.0
DISABLED_NS = 10000.0
LIMIT_DEG = 1.5

# fb stops a few vco_clk cycles after en falls, and its first edge comes 29 cycles after en rises
FB_STOP_NS = 100.0
FB_START_NS = 1000.0

# Load times against the nearest wrap, in counts: on it, next to it, on both
# sides of the sixth count before it, where a load is last taken at that wrap,
# and inside the frame.
OFFSETS = (0, -1, 1, -0.5, 0.5, -6, -5.5, -6.5, -5, -7, -3, -2, 16, 32, 48)
DISABLED_WORD = 37


def word_sequence():
    """Every consecutive pair both ways, and every jump into and out of words 0 and 13."""
    words = list(range(1, settling.WORDS)) + [0]
    words += list(range(settling.WORDS - 1, 0, -1)) + [0]
    for word in range(2, settling.WORDS - 1):
        words += [word, 0]
    words.append(13)
    for word in range(settling.WORDS):
        if word not in (12, 13, 14):
            words += [word, 13]
    return words


def load_times(count):
    """One load each DWELL_NS, moved onto the OFFSETS around its nearest wrap in turn."""
    times = []
    for index in range(count):
        nominal = FIRST_LOAD_NS + index * DWELL_NS
        wrap = FIRST_WRAP_NS + round((nominal - FIRST_WRAP_NS) / settling.REFERENCE_NS) * settling.REFERENCE_NS
        times.append(wrap + OFFSETS[index % len(OFFSETS)] * settling.COUNT_NS)
    return times


def reset_test(folder):
    """tests/rtl/tb_reset.sv on the product modules; returns its count of unknown outputs."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_VERILOG
    sources = [str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v"),
               *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")), str(ROOT / "tests/rtl/tb_reset.sv")]
    binary = folder / "tb_reset.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1",
                                  "-s", "tb_reset", "-o", str(binary), *sources],
                                 capture_output=True, text=True)
    (folder / "tb_reset.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise spice.SimulationError(f"tb_reset does not compile: see {folder / 'tb_reset.compile.log'}")
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "tb_reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"tb_reset printed no single reset_unknowns line: see {folder / 'tb_reset.log'}")
    return int(found[0])


def main():
    corner = spice.corner()
    folder = corner["folder"]
    blocks = tables.simulate(corner, folder)

    # words with their loads, then en low for DISABLED_NS with one load inside
    words = word_sequence()
    loads = list(zip(load_times(len(words)), words))
    disable_ns = loads[-1][0] + DWELL_NS
    loads.append((disable_ns + DISABLED_NS / 2, DISABLED_WORD))
    enable_again_ns = disable_ns + DISABLED_NS
    stop_ns = enable_again_ns + RELOCK_NS + 2 * settling.REFERENCE_NS
    path = model.run(folder, "logic", blocks, folder, words=loads, stop_ns=stop_ns, clk_start_ns=CLOCK_START_NS,
                     en_ns=ENABLE_NS, disable_ns=disable_ns, disable_len_ns=DISABLED_NS)
    log = settling.read_log(path)
    if [(round(time, 3), word) for time, word in log["words"]] != [(round(time, 3), word) for time, word in loads]:
        raise settling.SettlingError("the model's log does not hold every word load at its time")
    if [level for _, level in log["en"]] != [1, 0, 1]:
        raise settling.SettlingError(f"en in the model's log is {log['en']}, not high, low, high")

    # one ref edge per frame at the word in force
    failures, frames = logic_checks.frame_failures(log["frame_time"], log["ref"], loads)

    # output phase at each word, and after en low then high
    reference = logic_checks.word0_delay(log["frame_time"], log["frame_phase"], loads[0][0])
    targets = [(time + SETTLE_NS, word) for time, word in loads[:-1]]
    targets.append((enable_again_ns + RELOCK_NS, DISABLED_WORD))
    missed, worst = logic_checks.phase_failures(log["frame_time"], log["frame_phase"], reference, targets,
                                                LIMIT_DEG)
    failures += missed
    failures += logic_checks.enable_failures(log["fb"], log["en"], log["end"], FB_STOP_NS, FB_START_NS)

    unknowns = reset_test(folder)

    for failure in failures[:20]:
        print(f"FAIL {failure}")
    if len(failures) > 20:
        print(f"... and {len(failures) - 20} more")
    near = sum(abs(OFFSETS[index % len(OFFSETS)]) <= 1 for index in range(len(words)))
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"frames = {frames}")
    print(f"loads = {len(loads)}")
    print(f"loads_at_wrap = {near}")
    print(f"worst_phase_deg = {worst:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, settling.SettlingError, DataError, ValueError) as problem:
        sys.exit(f"logic: {problem}")
