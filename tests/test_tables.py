"""Tests of the table files and the filter solve of the loop model's block tables."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bohphaseloop import tables
from bohphaseloop.tables import (TableError, filter_admittance, grid, merge_vco, read_pump, read_vco, solve_filter,
                                 write_pump, write_vco)

R, C1, C2 = 17.6e3, 49e-12, 2.7e-12


# filter solve

@pytest.mark.parametrize("r, c1, c2", [(R, C1, C2), (R * 1.14, C1 * 1.115, C2 * 1.115),
                                       (R * 0.86, C1 * 0.885, C2 * 0.9), (R, C1, 10 * C2)])
def test_filter_solve_is_exact_on_its_own_network(r, c1, c2):
    low, high = 1e3, 10e6
    found = solve_filter((low, filter_admittance(low, r, c1, c2)), (high, filter_admittance(high, r, c1, c2)))
    np.testing.assert_allclose(found, (r, c1, c2), rtol=1e-9)


def test_filter_values_reproduce_a_third_frequency():
    low, high, check = 1e3, 10e6, 200e3
    found = solve_filter((low, filter_admittance(low, R, C1, C2)), (high, filter_admittance(high, R, C1, C2)))
    assert abs(filter_admittance(check, *found) / filter_admittance(check, R, C1, C2) - 1) < 1e-9


def test_filter_solve_rejects_a_plain_resistor():
    with pytest.raises(ValueError):
        solve_filter((1e3, 1 / R + 0j), (10e6, 1 / R + 0j))


# VCO table

def test_vco_table_round_trip(tmp_path):
    points = [(0.8, 2.938e8), (0.0, 0.0), (1.8, 5.686e8)]
    write_vco(tmp_path / "vco.txt", points)
    assert (tmp_path / "vco.txt").read_text().splitlines()[0] == "3"
    assert read_vco(tmp_path / "vco.txt") == sorted(points)


@pytest.mark.parametrize("text", [
    "",
    "3\n0.0 0\n0.05 0\n",
    "2\n0.0 0\n0.05 1e6\n0.1 2e6\n",
    "2.0\n0.0 0\n0.05 1e6\n",
    "2\n0.0 0\n0.05 1e6 7\n",
    "2\n0.0 0\n0.05 fast\n",
    "2\n0.05 1e6\n0.0 0\n",
    "2\n0.0 0\n0.0 1e6\n",
    "2\n0.0 -1\n0.05 1e6\n",
    "2\n0.0 nan\n0.05 1e6\n",
])
def test_garbled_vco_table_raises(tmp_path, text):
    path = tmp_path / "vco.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        read_vco(path)


def test_missing_vco_table_raises(tmp_path):
    with pytest.raises(TableError):
        read_vco(tmp_path / "none.txt")


def test_merge_keeps_the_search_point_on_a_duplicate():
    table = [(0.75, 237.3e6), (0.8, 293.8e6), (0.7, 179.6e6)]
    search = [(0.765471, 255.0e6), (0.8000001, 293.9e6)]
    assert merge_vco(table, search) == [(0.7, 179.6e6), (0.75, 237.3e6), (0.765471, 255.0e6), (0.8000001, 293.9e6)]


def test_write_refuses_two_points_at_one_vctrl(tmp_path):
    with pytest.raises(TableError):
        write_vco(tmp_path / "vco.txt", [(0.8, 2.9e8), (0.8, 3.0e8)])


# pump table

def test_pump_table_round_trip(tmp_path):
    axis = grid(1.62)
    rows = [(vin, vout, 1e-5 + vin * 1e-7, 1e-5 - vout * 1e-8) for vin in axis for vout in axis]
    write_pump(tmp_path / "pump.txt", axis, rows)
    vin, vout, iup, idn = read_pump(tmp_path / "pump.txt")
    assert vin.shape == (len(axis), len(axis))
    np.testing.assert_allclose(vin[:, 0], axis)
    np.testing.assert_allclose(vout[3], axis)
    np.testing.assert_allclose(iup[4, 2], 1e-5 + axis[4] * 1e-7)
    np.testing.assert_allclose(idn[4, 2], 1e-5 - axis[2] * 1e-8)


@pytest.mark.parametrize("text", [
    "",
    "2 2\n0 0 1e-5 1e-5\n0 1 1e-5 1e-5\n1 0 1e-5 1e-5\n",
    "2 2\n0 0 1e-5 1e-5\n0 1 1e-5 1e-5\n1 0 1e-5 1e-5\n1 1 1e-5\n",
    "2 2\n0 0 1e-5 1e-5\n0 1 1e-5 1e-5\n1 1 1e-5 1e-5\n1 0 1e-5 1e-5\n",
    "2 2\n1 0 1e-5 1e-5\n1 1 1e-5 1e-5\n0 0 1e-5 1e-5\n0 1 1e-5 1e-5\n",
])
def test_garbled_pump_table_raises(tmp_path, text):
    path = tmp_path / "pump.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        read_pump(path)


def test_grid_ends_on_the_supply():
    assert grid(1.8) == pytest.approx([0.05 * index for index in range(37)])
    assert grid(1.62)[-2:] == pytest.approx([1.6, 1.62])
    assert grid(1.98)[-2:] == pytest.approx([1.95, 1.98])


def test_pump_at_reads_the_diagonal_bilinearly():
    axis = np.array([0.0, 0.5, 1.0])
    inputs, outputs = np.meshgrid(axis, axis, indexing="ij")
    up = 1e-6 + 10e-6 * inputs + 1e-6 * outputs
    down = 2e-6 + 4e-6 * inputs - 2e-6 * outputs
    assert tables.pump_at((inputs, outputs, up, down), 0.8) == pytest.approx((9.8e-6, 3.6e-6))
    with pytest.raises(tables.TableError):
        tables.pump_at((inputs, outputs, up, down), 1.2)
