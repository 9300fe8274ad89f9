"""The real-number loop model in Icarus, fed by the block tables of one corner."""

import re
import subprocess
from pathlib import Path

from .spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build/model/loop_model.vvp"

# block figures as the table simulations give them: plusarg and scale to its unit
SCALARS = {
    "vdd_v": ("vdd", 1.0),
    "r_ohm": ("r", 1.0),
    "c1_f": ("c1", 1.0),
    "c2_f": ("c2", 1.0),
    "precharge_v": ("precharge", 1.0),
    "overlap_s": ("overlap_ns", 1e9),
    "up_delay_s": ("up_delay_ns", 1e9),
    "dn_delay_s": ("dn_delay_ns", 1e9),
}
SETTINGS = {"stop_ns", "vstart", "en_ns", "divider_en_ns", "clk_start_ns", "gap_start_ns", "gap_ns",
            "phase0", "step_ns", "disable_ns", "disable_len_ns"}
FAILURE = re.compile(r"^\s*(error|fatal)\b|unable to open", re.IGNORECASE | re.MULTILINE)


def run(folder, name, scalars, tables_dir, words=None, **plusargs):
    """Runs the model once and returns the path of its event log, NAME.log.

    words is a list of (time_ns, word) changes. plusargs are the run's other
    settings in the model's units (ns, V, cycles), for example stop_ns=45000.
    """
    unknown = set(plusargs) - SETTINGS
    if unknown:
        raise ValueError(f"unknown model settings: {', '.join(sorted(unknown))}")
    missing = set(SCALARS) - set(scalars)
    if missing:
        raise SimulationError(f"scalars lack {', '.join(sorted(missing))}")
    if not VVP.exists():
        raise SimulationError(f"{VVP} is missing: run make model-rtl")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"
    if log.exists():
        log.unlink()
    arguments = [f"+tables={Path(tables_dir).resolve()}", f"+log={log.name}"]
    if words is not None:
        words_file = folder / f"{name}.words"
        words_file.write_text("".join(f"{time_ns!r} {int(word)}\n" for time_ns, word in words))
        arguments.append(f"+words={words_file.name}")
    for key, (plusarg, scale) in SCALARS.items():
        arguments.append(f"+{plusarg}={float(scalars[key]) * scale!r}")
    for key, value in plusargs.items():
        arguments.append(f"+{key}={float(value)!r}")

    try:
        process = subprocess.run(["vvp", "-n", str(VVP), *arguments], cwd=folder, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError("vvp is not installed") from None
    output = process.stdout
    (folder / f"{name}.out").write_text(output)

    failure = FAILURE.search(output)
    if process.returncode != 0 or failure:
        detail = failure.group(0) if failure else f"exit {process.returncode}"
        line = next((text for text in output.splitlines() if detail in text), detail)
        raise SimulationError(f"{folder / name}: model failed: {line.strip()}")
    lines = log.read_text().splitlines() if log.exists() else []
    if not lines or not lines[-1].startswith("end "):
        raise SimulationError(f"{log}: no end line, the run was cut")
    return log
