"""Writes doc/corners.md from the sign-off run, the crossings and the runs recorded once."""

import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ["ss_1v62_m40", "ff_1v62_85", "ss_low_rc", "ff_high_rc", "sf", "fs"]

# each block's shortest bench
BLOCK_BENCHES = [("bias, loop_filter", "bias_startup"), ("vco", "vco_noise"), ("pfd", "pfd_rearm"),
                 ("charge_pump", "cp_compliance"), ("charge_pump", "cp_buffer")]

# (what, configuration, bench, corner, extra arguments, simulators, figures to show), longest
# first. Runs of one bench alternate between the two configurations, whose run folders differ.
# loop_word runs its word and held decks side by side.
RECORDED = [
    ("184 ns long-way step, word 0 to 1", "phaseloop", "loop_word", "ss_cold", [], 2,
     ["step_error_deg", "locked_spread_deg"]),
    ("184 ns long-way step, word 0 to 1", "crossings", "loop_word", "ff_hot", [], 2,
     ["step_error_deg", "locked_spread_deg"]),
    ("trim over 20 mismatch samples", "phaseloop", "trim", "ss_cold", ["--samples", "20"], 2,
     ["spo_after_ps", "spo_before_ps"]),
    ("trim over 20 mismatch samples", "crossings", "trim", "ff_hot", ["--samples", "20"], 2,
     ["spo_after_ps", "spo_before_ps"]),
    ("start vctrl 1 mV off the tuned value", "phaseloop", "loop_start", "tt", ["--at", "start_offset_mv=1,-1"], 2,
     ["start_offset_mv", "pfd_error_ns", "start_error_ns", "model_difference_ns"]),
    ("model on loop_word's step, against its word run", "crossings", "model_step", "tt", [], 1,
     ["model_step_error_deg", "transistor_step_error_deg"]
     + [f"cycle{cycle}_{side}_ns" for cycle in range(1, 11) for side in ("model", "transistor")]),
]

CONFIGS = {"phaseloop": "signoff/phaseloop.toml", "crossings": "scripts/crossings.toml"}

ROW = re.compile(r"^row (\S+), (.*)$")
FIGURES = re.compile(r"^(\S+) (\S+)(?: (\S+=\S+))?: (.*=.*)$")


# Every run waits for its cores, so that no more simulators run than the host
# has cores: the first make corners ran them all at once, and the trims over
# 20 samples and one pfd_rearm crossing ran past their time-outs.
HOST_CORES = max(2, os.cpu_count() or 1)
FREE_CORES = threading.Semaphore(HOST_CORES)
TAKING = threading.Lock()


def simulate(config, bench, corner, extra=(), cores=1):
    """One signoff sim on cores simulators; returns its verdict lines, figure lines and wall time."""
    command = ["signoff", "sim", "-j", str(cores), CONFIGS[config], bench, "--corner", corner, *extra]
    with TAKING:
        for _ in range(cores):
            FREE_CORES.acquire()
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    finally:
        for _ in range(cores):
            FREE_CORES.release()
    log = result.stdout + result.stderr
    rows = [ROW.match(line).groups() for line in log.splitlines() if ROW.match(line)]
    figures = []
    for line in log.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench:
            figures.append((match.group(3) or "", dict(pair.split("=", 1) for pair in match.group(4).split(", "))))
    if result.returncode != 0 and not figures:
        rows.append(("run", f"failed: {log.strip().splitlines()[-1] if log.strip() else 'no output'}"))
    return rows, figures, time.monotonic() - started


def crossing_table():
    def one_bench(entry):
        block, bench = entry
        return [(block, bench, corner, *simulate("crossings", bench, corner)) for corner in CROSSINGS]

    # one thread a bench, since the corners of one bench share a run folder
    with ThreadPoolExecutor(len(BLOCK_BENCHES)) as pool:
        results = [line for lines in pool.map(one_bench, BLOCK_BENCHES) for line in lines]
    table = ["| Block | Bench | Crossing | Rows | Met |", "|---|---|---|---|---|"]
    for block, bench, corner, rows, figures, _ in results:
        if not rows:
            rows = [("(none)", "no row judged: " + ", ".join(f"{k}={v}" for _, f in figures for k, v in f.items()))]
        for name, verdict in rows:
            met = "yes" if verdict.startswith("met") else "printed" if "no limit" in verdict else "no"
            table.append(f"| {block} | {bench} | {corner} | {name}: {verdict} | {met} |")
    return table


def recorded_table():
    def one_run(entry):
        what, config, bench, corner, extra, cores, names = entry
        rows, figures, wall = simulate(config, bench, corner, extra, cores)
        shown = "; ".join(f"{case} " * bool(case) + ", ".join(f"{figure} = {values[figure]}"
                                                            for figure in names if figure in values)
                          for case, values in figures) or "no figures"
        verdicts = "; ".join(f"{row}: {verdict}" for row, verdict in rows) or "none judged here"
        return f"| {what} | {bench} | {corner} | {shown} | {verdicts} | {wall / 60:.1f} |"

    with ThreadPoolExecutor(len(RECORDED)) as pool:
        lines = list(pool.map(one_run, RECORDED))
    return ["| Run | Bench | Corner | Figures | Rows | Wall min |", "|---|---|---|---|---|---|", *lines]


def commit():
    """The checked-out commit, marked when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        sys.exit("make corners needs a git checkout, to name the commit it ran")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with changes not committed" if dirty else "")


def summary(log):
    """The check lines and the verdict of one signoff run's log."""
    if not log.exists():
        sys.exit(f"{log} is missing: make corners runs make check first")
    lines = [line for line in log.read_text().splitlines()
             if re.match(r"^(PASS|FAIL|OPEN|N/A) ", line) or line.startswith(("SIGNOFF ", "figures: "))]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        sys.exit(f"{log} has no verdict: the signoff run was cut short")
    return ["```", *lines, "```"]


def table(path):
    if not path.exists():
        sys.exit(f"{path} is missing: make corners runs make check first")
    return path.read_text().strip()


def main():
    ran = commit()
    with ThreadPoolExecutor(2) as pool:
        recorded = pool.submit(recorded_table)
        crossings = pool.submit(crossing_table)
    text = ["# Corners and crossings", "",
            "Written by make corners (scripts/corners.py). Do not edit by hand.", "",
            f"Every run below is of commit {ran}.", "",
            "## Sign-off corners", "",
            "The whole sign-off run of signoff/phaseloop.toml at tt, ss_cold and ff_hot, from make check.", "",
            table(ROOT / "build/signoff/phaseloop/spec/table.md"), "",
            *summary(ROOT / "build/signoff.log"), "",
            "The drawn core alone, from the whole sign-off run of signoff/core.toml beside it.", "",
            table(ROOT / "build/signoff/core/spec/table.md"), "",
            *summary(ROOT / "build/core.log"), "",
            "## Crossings", "",
            "Each block's shortest bench at the crossings of scripts/crossings.toml, judged against the "
            "rows of signoff/phaseloop.toml. A row printed here as not met is listed in signoff/pending.", "",
            *crossings.result(), "",
            "## Runs recorded once", "",
            "These runs are too long for CI. The trim rows with samples are judged over the 20 samples.", "",
            *recorded.result(), ""]
    (ROOT / "doc/corners.md").write_text("\n".join(text))


if __name__ == "__main__":
    main()
