"""Prints the span of the trimmed offset over the mismatch samples of each trim row."""

import csv
import sys
from collections import defaultdict
from pathlib import Path

ROWS = ("spo_trimmed_mismatch", "spo_trimmed_mismatch_cold", "spo_trimmed_mismatch_hot")


def samples(path):
    """(sample number, trimmed offset) pairs of each trim mismatch row in a signoff values.csv."""
    found = defaultdict(list)
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            where = record.get("where", "").split(" sample ")
            if record.get("row") in ROWS and len(where) == 2:
                found[record["row"]].append((int(where[1]), float(record["value"])))
    missing = [row for row in ROWS if not found[row]]
    if missing:
        raise ValueError(f"{path}: no samples of {', '.join(missing)}")
    return {row: sorted(pairs) for row, pairs in found.items()}


def spans(path):
    """Largest minus smallest trimmed offset over the samples of each row, with the count."""
    result = {}
    for row, pairs in samples(path).items():
        values = [value for _, value in pairs]
        result[row] = (max(values) - min(values), min(values), max(values), len(values))
    return result


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/phaseloop/spec/values.csv")
    try:
        for row, (span, low, high, count) in spans(path).items():
            print(f"{row}: span {span:.2f} ps over {count} samples ({low:.2f} to {high:.2f} ps)")
    except (OSError, ValueError, KeyError) as problem:
        sys.exit(f"trim_span: {problem}")


if __name__ == "__main__":
    main()
