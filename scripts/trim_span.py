"""Prints the span of the trimmed offset over the mismatch samples of each trim row."""

import csv
import sys
from collections import defaultdict
from pathlib import Path

ROWS = ("spo_trimmed_mismatch", "spo_trimmed_mismatch_cold", "spo_trimmed_mismatch_hot")


def spans(path):
    """Largest minus smallest trimmed offset over the samples of each row, with the count."""
    values = defaultdict(list)
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            if record.get("row") in ROWS and " sample " in record.get("where", ""):
                values[record["row"]].append(float(record["value"]))
    missing = [row for row in ROWS if not values[row]]
    if missing:
        raise ValueError(f"{path}: no samples of {', '.join(missing)}")
    return {row: (max(found) - min(found), min(found), max(found), len(found)) for row, found in values.items()}


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/phaseloop/spec/values.csv")
    try:
        for row, (span, low, high, count) in spans(path).items():
            print(f"{row}: span {span:.2f} ps over {count} samples ({low:.2f} to {high:.2f} ps)")
    except (OSError, ValueError, KeyError) as problem:
        sys.exit(f"trim_span: {problem}")


if __name__ == "__main__":
    main()
