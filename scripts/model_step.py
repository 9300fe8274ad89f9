"""The loop model on loop_word's 184 ns step at tt, against the transistors of the last signoff run.

make corners runs it after signoff run, through scripts/crossings.toml, so that
it has the corner's header and netlist. It reads the word run of loop_word
from that signoff run, which CI never keeps.
"""

import re
import sys
from pathlib import Path

import numpy as np

from bohphaseloop import edges, model, settling, spice, tables

WORD_RUN = Path("build/signoff/phaseloop/spec/loop_word/tt")
CYCLES = 10
ENABLE_NS = 1000.0
LOAD_NS = 46000.0
SETTLE_NS = 8000.0


def moved_edge(ref):
    """Index of the first ref edge after the 59-count move."""
    late = np.nonzero(np.diff(ref) > settling.REFERENCE_NS + 30 * settling.COUNT_NS)[0]
    if len(late) == 0:
        raise spice.SimulationError("no 59-count move of the reference")
    return late[0] + 1


def transistor_step(folder, vdd):
    """PFD errors of the first CYCLES ref edges from the move, and loop_word's step_error_deg."""
    wave = edges.read_wrdata(folder / "word.txt", ["v(ref)", "v(fb)"])
    ref = edges.crossings(wave["time"], wave["v(ref)"], vdd / 2) * 1e9
    fb = edges.crossings(wave["time"], wave["v(fb)"], vdd / 2) * 1e9
    first = moved_edge(ref)
    printed = re.search(r"^step_error_deg = (\S+)$", (folder / "command.log").read_text(), re.MULTILINE)
    if not printed:
        raise spice.SimulationError(f"{folder / 'command.log'}: no step_error_deg")
    return settling.pfd_errors(ref[first:first + CYCLES], fb), float(printed.group(1))


def main():
    corner = spice.corner()
    if corner["name"] != "tt":
        raise spice.SimulationError("the transistor step is run at tt alone")
    errors_transistor, step_transistor = transistor_step(WORD_RUN, corner["vdd"])

    folder = corner["folder"]
    blocks = tables.simulate(corner, folder)
    log = settling.read_log(model.run(folder, "step", blocks, folder, words=[(LOAD_NS, 1)],
                                      stop_ns=LOAD_NS + SETTLE_NS + 400, en_ns=ENABLE_NS, clk_start_ns=10.0))
    first = moved_edge(log["ref"])
    errors_model = settling.pfd_errors(log["ref"][first:first + CYCLES], log["fb"])
    (word, error), = settling.word_errors(log["frame_time"], log["frame_phase"], log["words"],
                                          settle_ns=SETTLE_NS)

    print(f"model_step_error_deg = {abs(error):.4f}")
    print(f"transistor_step_error_deg = {step_transistor:.4f}")
    for cycle, (ours, theirs) in enumerate(zip(errors_model, errors_transistor), 1):
        print(f"cycle{cycle}_model_ns = {ours:.4f}")
        print(f"cycle{cycle}_transistor_ns = {theirs:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, settling.SettlingError, edges.DataError, ValueError, OSError) as problem:
        sys.exit(f"model_step: {problem}")
