"""Tests of the merge of parallel units in a flat extraction."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from merge_parallel import merge

CASES = Path(__file__).parent / "cases"


def devices(name):
    lines = merge((CASES / name).read_text().splitlines(), "unit")
    found = {}
    for line in lines:
        if line.startswith("X"):
            fields = line.split()
            values = dict(item.split("=") for item in fields[6 if "fet" in line else 5:])
            found[fields[0]] = (fields[1:5], values)
    return lines, found


def test_parallel_units_become_one_instance():
    lines, found = devices("merge_flat.spice")
    assert lines[2] == ".subckt unit vdda vssa in out bias"
    nets, values = found["X0"]
    assert nets == ["out", "in", "vssa", "vssa"]
    assert values["m"] == values["mult"] == "2"
    # areas are summed and shared out per unit, so m times each gives the sum
    assert float(values["ad"]) == pytest.approx(0.4)
    assert float(values["as"]) == pytest.approx(0.6)
    assert float(values["ps"]) == pytest.approx(4.6)
    assert "X1" not in found


def test_other_length_swapped_pins_and_other_nets_stay_apart():
    _, found = devices("merge_flat.spice")
    assert "m" not in found["X2"][1]
    assert "m" not in found["X3"][1]
    assert found["X3"][0] == ["vssa", "in", "out", "vssa"]
    assert found["X4"][1]["m"] == "2"
    assert float(found["X4"][1]["ad"]) == pytest.approx(2)


def test_resistors_and_capacitors_are_kept():
    lines, found = devices("merge_flat.spice")
    assert "X6 in out vssa sky130_fd_pr__res_high_po_0p35 l=20" in lines
    assert "C0 out vssa 1.5f" in lines
    assert lines[-1] == ".ends"


def test_missing_parameter_fails():
    with pytest.raises(ValueError):
        devices("merge_garbled.spice")


def test_no_subcircuit_fails():
    with pytest.raises(ValueError):
        merge(["X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1"], "unit")
