"""Merge the parallel units of a flat Magic extraction into instances with m."""

import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
AREAS = ("ad", "as", "pd", "ps")
USAGE = "usage: merge_parallel.py FLAT.spice NAME OUT.spice"


def parameters(text):
    values = dict(item.split("=", 1) for item in text.split())
    if set(values) != {"ad", "pd", "as", "ps", "w", "l"}:
        raise ValueError(f"unexpected device parameters: {text}")
    return values


def merge(lines, name):
    """The subcircuit in lines, renamed to name, with parallel devices merged."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())

    head = [line for line in joined if line.lower().startswith(".subckt")]
    if len(head) != 1:
        raise ValueError("expected exactly one subcircuit")

    # Units on the same four nets with the same model, W and L become one
    # instance. Junction areas are summed and shared out per unit, so nominal
    # devices simulate as before, and mult gives the one mismatch draw the
    # spread of the mean of the units, as in the schematic.
    groups = {}
    out = []
    for line in joined:
        if line.lower().startswith(".subckt"):
            out.append(f".subckt {name} " + " ".join(line.split()[2:]))
            continue
        match = DEVICE.match(line)
        if not match:
            if line.startswith("X") and "fet" in line:
                raise ValueError(f"unparsed device: {line}")
            out.append(line)
            continue
        instance, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        key = (drain, gate, source, bulk, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"instance": instance, "areas": dict.fromkeys(AREAS, 0.0), "count": 0}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for area in AREAS:
            group["areas"][area] += float(values[area])

    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            count = group["count"]
            drain, gate, source, bulk, model, width, length = item
            areas = " ".join(f"{area}={group['areas'][area] / count:.6g}" for area in AREAS)
            multiple = f" m={count} mult={count}" if count > 1 else ""
            text.append(f"{group['instance']} {drain} {gate} {source} {bulk} {model} {areas} w={width} l={length}{multiple}")
        else:
            text.append(item)
    return text


def main():
    if len(sys.argv) != 4:
        sys.exit(USAGE)
    source, name, target = sys.argv[1:]
    with open(source) as flat:
        lines = flat.read().splitlines()
    merged = merge(lines, name)
    with open(target, "w") as out:
        out.write(f"* {name}, flat Magic extraction with parallel units merged, written by scripts/merge_parallel.py\n")
        out.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as problem:
        sys.exit(f"merge_parallel: {problem}")
