"""Smoke tests of the loop model on the synthetic tables."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohphaseloop import model
from bohphaseloop.spice import SimulationError

TABLES = Path(__file__).parent / "cases" / "model_tables"


def scalars():
    values = {}
    for line in (TABLES / "scalars.txt").read_text().splitlines():
        key, value = line.split("=")
        values[key.strip()] = float(value)
    return values


def events(log):
    found = {"ref": [], "fb": [], "frame": [], "en": [], "end": []}
    for line in log.read_text().splitlines():
        kind, *numbers = line.split()
        found[kind].append([float(number) for number in numbers])
    return found


def test_short_lock_gives_edges_and_ends(tmp_path):
    # The divider starts so that its first fb comes about 1 ns after the first ref.
    figures = scalars()
    log = model.run(tmp_path, "lock", figures, TABLES, stop_ns=4000, vstart=0.8, clk_start_ns=10,
                    divider_en_ns=95)
    found = events(log)
    ref = np.array(found["ref"])[:, 0]
    fb = np.array(found["fb"])[:, 0]
    assert len(ref) >= 15 and len(fb) >= 15
    assert len(found["frame"]) >= 15
    assert found["end"] == [[4000.0]]

    # locked near the offset that makes the pump's UP and DN pulses coincide
    offset_ns = (figures["up_delay_s"] - figures["dn_delay_s"]) * 1e9
    assert abs(fb[-1] - ref[-1] - offset_ns) < 0.025


def test_vctrl_beyond_the_supply_stops_the_run(tmp_path):
    # A VCO that never reaches 255 MHz and a pump without compliance drive vctrl past vdd.
    tables = tmp_path / "tables"
    tables.mkdir()
    (tables / "vco.txt").write_text("2\n0.0 1e8\n1.8 1e8\n")
    (tables / "pump.txt").write_text("2 2\n" + "".join(f"{vin} {out} 1e-4 1e-4\n" for vin in (0.0, 1.8)
                                                         for out in (0.0, 1.8)))
    with pytest.raises(SimulationError, match="outside 0 V"):
        model.run(tmp_path, "rail", scalars(), tables, stop_ns=20000, vstart=0.8, clk_start_ns=10)


def test_unknown_setting_is_refused(tmp_path):
    with pytest.raises(ValueError, match="stop"):
        model.run(tmp_path, "typo", scalars(), TABLES, stop=1000, clk_start_ns=10)
