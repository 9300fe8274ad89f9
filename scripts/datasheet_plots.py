"""Makes the datasheet's plots from the bench output of one signoff run."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# the package from this checkout, without PYTHONPATH
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bohphaseloop import settling, tables

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_span  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TARGET_MHZ = 255.0
ENABLE_NS = 1000.0
LOCK_SHOWN_US = 15.0
SPO_LIMIT_PS = 20.0
WORD_LIMIT_DEG = 1.5
SIZE = (6.4, 4.0)
DPI = 100

TRIM_LINE = re.compile(r"code (\d+) at ([\d.]+) V, ([-\d.]+) C: .* offset ([-\d.]+) ps")


def figures(path):
    """name = value lines of a bench's command.log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return values


def corners(run, bench, name):
    return [corner for corner in CORNERS if (run / "spec" / bench / corner / name).exists()]


def commit(run):
    try:
        return subprocess.run(["git", "-C", str(run), "describe", "--always", "--dirty"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return ""


def save(figure, out, name, run, what):
    path = out / name
    metadata = {"Software": "scripts/datasheet_plots.py", "Source": str(run)}
    label = commit(run)
    if label:
        metadata["Description"] = f"signoff run folder {run}, beside commit {label}"
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    print(f"{path}: {what} ({path.stat().st_size} bytes)")


def vco_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners(run, "model", "vco.txt"):
        folder = run / "spec" / "model" / corner
        points = np.array(tables.read_vco(folder / "vco.txt"))
        axes.plot(points[:, 0], points[:, 1] / 1e6, ".-", color=COLOURS[corner], label=corner)
        locked = figures(folder / "command.log").get("table_vctrl_v")
        if locked is not None:
            axes.plot(locked, TARGET_MHZ, "o", mfc="none", color=COLOURS[corner])
    axes.axhline(TARGET_MHZ, color="black", lw=0.8, ls="--", label="255 MHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("f (MHz)")
    axes.set_title("Loaded VCO, circles at the locked vctrl")
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, out, "vco_tuning.png", run, "f(vctrl) of the loaded VCO")


def pump_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners(run, "model", "pump.txt"):
        folder = run / "spec" / "model" / corner
        inputs, outputs, up, down = tables.read_pump(folder / "pump.txt")
        locked = figures(folder / "command.log")["table_vctrl_v"]

        # V-to-I input held at the locked vctrl, pump output swept
        cpout = outputs[0]
        up_locked = [np.interp(locked, inputs[:, column], up[:, column]) for column in range(len(cpout))]
        down_locked = [np.interp(locked, inputs[:, column], down[:, column]) for column in range(len(cpout))]
        axes.plot(cpout, np.array(up_locked) * 1e6, "-", color=COLOURS[corner], label=f"UP, {corner}")
        axes.plot(cpout, np.array(down_locked) * 1e6, "--", color=COLOURS[corner], label=f"DN, {corner}")
        axes.axvline(locked, color=COLOURS[corner], lw=0.6, ls=":")
    axes.axvspan(0.5, 1.1, color="grey", alpha=0.12, label="0.5 to 1.1 V")
    axes.set_xlabel("pump output (V)")
    axes.set_ylabel("current (uA)")
    axes.set_title("Pump current at the locked V-to-I input, trim code 8")
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    save(figure, out, "pump_current.png", run, "UP and DN current against pump output")


def trim_points(path):
    """(code, offset) pairs of a trim log, at the trim conditions and at the corner's own."""
    at_trim, at_corner = {}, {}
    for line in Path(path).read_text().splitlines():
        match = TRIM_LINE.search(line)
        if match:
            code, vdd, temp, offset = match.groups()
            target = at_trim if (float(vdd), float(temp)) == (1.8, 27.0) else at_corner
            target[int(code)] = float(offset)
    return sorted(at_trim.items()), sorted(at_corner.items())


def offset_axes(axes, xlabel, title, ticks, ylabel="static phase offset (ps)"):
    """Limit band, labels and legend of an offset plot."""
    axes.axhspan(-SPO_LIMIT_PS, SPO_LIMIT_PS, color="grey", alpha=0.12, label="within 20 ps")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.set_xticks(ticks)
    axes.grid(alpha=0.3)
    axes.legend(fontsize="small")


def trim_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners(run, "trim", "command.log"):
        log = run / "spec" / "trim" / corner / "command.log"
        at_trim, at_corner = trim_points(log)
        chosen = int(figures(log)["code"])
        process = corner if corner == "tt" else corner[:2]
        if at_trim:
            codes, offsets = zip(*at_trim)
            axes.plot(codes, offsets, "o-", color=COLOURS[corner], label=f"{process} at 1.8 V, 27 C")
        if at_corner:
            codes, offsets = zip(*at_corner)
            axes.plot(codes, offsets, "s:", mfc="none", color=COLOURS[corner], label=f"{corner}, code held")
        trimmed = dict(at_corner or at_trim).get(chosen)
        if trimmed is not None:
            axes.plot(chosen, trimmed, "*", ms=12, color=COLOURS[corner])
    offset_axes(axes, "DN trim code", "Codes simulated by the trim search, stars at the chosen code", range(0, 16))
    save(figure, out, "trim_offset.png", run, "static phase offset against trim code")


MISMATCH_ROWS = {"spo_trimmed_mismatch": "tt", "spo_trimmed_mismatch_cold": "ss_cold",
                 "spo_trimmed_mismatch_hot": "ff_hot"}


def mismatch_plot(run, out):
    try:
        found = trim_span.samples(run / "spec" / "values.csv")
    except (OSError, ValueError) as problem:
        sys.exit(str(problem))
    samples = {MISMATCH_ROWS[row]: pairs for row, pairs in found.items()}
    figure, axes = plt.subplots(figsize=SIZE)
    for shift, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        numbers, offsets = zip(*samples[corner])
        span = max(offsets) - min(offsets)
        axes.plot(np.array(numbers) + shift, offsets, "o", color=COLOURS[corner],
                  label=f"{corner}, span {span:.1f} ps")
    offset_axes(axes, "mismatch sample", "Each sample trimmed at 27 C and 1.8 V, offset at the corner", range(1, 21),
                "trimmed static phase offset (ps)")
    save(figure, out, "trim_mismatch.png", run, "trimmed offset of each mismatch sample at each corner")


def word_plot(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners(run, "model", "sweep.log"):
        log = settling.read_log(run / "spec" / "model" / corner / "sweep.log")
        errors = settling.word_errors(log["frame_time"], log["frame_phase"], log["words"])
        words, values = zip(*sorted(errors))
        worst = settling.worst_word(errors)[1]
        axes.plot(words, values, ".-", color=COLOURS[corner], label=f"{corner}, worst {worst:.2g} deg")
    for limit in (-WORD_LIMIT_DEG, WORD_LIMIT_DEG):
        axes.axhline(limit, color="black", lw=0.8, ls="--")
    axes.set_xlabel("word (loaded in the order 1 to 63, then 0)")
    axes.set_ylabel("phase error against word 0 (deg)")
    axes.set_title("Output phase error 8 us after each load (model), limit 1.5 deg")
    axes.set_xlim(-1, 64)
    axes.set_ylim(-1.7, 1.7)
    axes.grid(alpha=0.3)
    axes.legend()
    save(figure, out, "word_error.png", run, "phase error of the 64 words")


def lock_plot(run, out):
    figure, (error_axes, vctrl_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    for corner in corners(run, "model", "sweep.log"):
        folder = run / "spec" / "model" / corner
        log = settling.read_log(folder / "sweep.log")
        stop = ENABLE_NS + LOCK_SHOWN_US * 1e3
        ref = log["ref"][(log["ref"] >= ENABLE_NS) & (log["ref"] <= stop)]
        errors = settling.pfd_errors(ref, log["fb"])
        error_axes.plot((ref - ENABLE_NS) / 1e3, errors, ".-", ms=3, color=COLOURS[corner], label=corner)
        shown = (log["frame_time"] >= 0) & (log["frame_time"] <= stop)
        vctrl_axes.plot((log["frame_time"][shown] - ENABLE_NS) / 1e3, log["frame_vctrl"][shown],
                        color=COLOURS[corner], label=corner)
        lock = figures(folder / "command.log").get("lock_us")
        if lock is not None:
            for axes in (error_axes, vctrl_axes):
                axes.axvline(lock, color=COLOURS[corner], lw=0.8, ls=":")

    # symlog, so that both the pull-in and the last picoseconds show
    error_axes.set_yscale("symlog", linthresh=0.01)
    error_axes.set_ylabel("fb minus ref (ns, symlog)")
    error_axes.set_title("Lock from en (model), dotted at the lock time")
    error_axes.grid(alpha=0.3)
    error_axes.legend(fontsize="small")
    vctrl_axes.set_xlabel("time from en (us)")
    vctrl_axes.set_ylabel("vctrl (V)")
    vctrl_axes.grid(alpha=0.3)
    save(figure, out, "lock_transient.png", run, "PFD error and vctrl from en through lock")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/datasheet_plots.py RUN_FOLDER OUT_FOLDER")
    run = Path(sys.argv[1]).resolve()
    out = Path(sys.argv[2])
    if not (run / "spec").is_dir():
        sys.exit(f"{run} has no spec folder, so it is not a signoff run's build folder")
    out.mkdir(parents=True, exist_ok=True)
    for plot in (vco_plot, pump_plot, trim_plot, mismatch_plot, word_plot, lock_plot):
        plot(run, out)


if __name__ == "__main__":
    main()
