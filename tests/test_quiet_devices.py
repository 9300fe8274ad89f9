"""Tests of the quiet FET copies and the netlist rewrite that puts devices on them."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from quiet_devices import (FETS, QuietError, flatten, match_devices, models_file, quiet_models, quiet_netlist,
                           resolve, subcircuits)

CASES = Path(__file__).parent / "cases"
COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"


def test_mismatch_term_is_zeroed_and_its_call_kept():
    text = quiet_models((CASES / "quiet_models.spice").read_text())
    assert ".subckt  sky130_fd_pr__nfet_01v8_quiet  d g s b  mult=1" in text
    assert ".ends sky130_fd_pr__pfet_01v8_quiet" in text
    live = [line for line in text.splitlines() if not line.startswith("*")]
    assert sum(line.count("AGAUSS(") for line in live) == 6
    assert not any("MC_MM_SWITCH*AGAUSS" in line for line in live)
    assert sum("*0*AGAUSS(0,1.0,1)" in line for line in live) == 6
    assert "x0 r0 r1 sub sky130_fd_pr__res_high_po_quiet l=l w=0.35 mult=mult" in text


def test_second_call_or_missing_fet_fails():
    with pytest.raises(QuietError, match="pfet_01v8: 1 mismatch terms among 2"):
        quiet_models((CASES / "quiet_models_garbled.spice").read_text(), FETS[:2])
    pfet_only = (CASES / "quiet_models.spice").read_text().split(".ends sky130_fd_pr__nfet_01v8")[1]
    with pytest.raises(QuietError, match="nfet_01v8: found 0"):
        quiet_models(pfet_only)


def test_header_without_models_fails():
    with pytest.raises(QuietError, match="0 models_fet.spice"):
        models_file("* header\n.option seed=1\n")


def test_devices_are_matched_through_the_hierarchy():
    drawn = flatten(subcircuits((CASES / "quiet_schematic.spice").read_text()), "mirror")
    extracted = subcircuits((CASES / "quiet_extracted.spice").read_text())["mirror"]["devices"]
    from quiet_devices import fet
    found = match_devices(drawn, [fet(line) for line in extracted if fet(line)])
    assert found == {"XMREF": "X1", "XMOUT": "X0", "XMCAS": "X2", "XMBIAS": "X3", "XMSW": "X4",
                     "XMSWD": "X5", "XMINV": "X6", "XMINVN": "X7"}


def test_chosen_devices_move_to_the_quiet_models():
    text = (CASES / "quiet_extracted.spice").read_text()
    schematic = CASES / "quiet_schematic.spice"
    out = quiet_netlist(text, resolve(["mirror:XMSWD,XMSW"], text, schematic))
    assert out == quiet_netlist(text, resolve(["mirror:XMSW,XMSWD"], text, schematic))
    changed = [line.split()[0] for line in out.splitlines() if "_quiet" in line]
    assert changed == ["X4", "X5"]
    assert out.replace("_quiet", "") == text


def test_whole_cell_and_extracted_names():
    text = (CASES / "quiet_extracted.spice").read_text()
    out = quiet_netlist(text, resolve(["mirror:*"], text, None))
    assert sum("_quiet" in line for line in out.splitlines()) == 10
    assert "X9 a_30_10# vssa sky130_fd_pr__cap_mim_m3_1_quiet l=10 w=10" in out
    assert "C0 a_30_10# vssa 0.5f" in out
    out = quiet_netlist(text, resolve(["mirror:X6"], text, None))
    assert [line.split()[0] for line in out.splitlines() if "_quiet" in line] == ["X6"]


def test_unknown_device_or_cell_fails():
    text = (CASES / "quiet_extracted.spice").read_text()
    schematic = CASES / "quiet_schematic.spice"
    with pytest.raises(QuietError, match="XMNONE"):
        resolve(["mirror:XMSW,XMNONE"], text, schematic)
    with pytest.raises(QuietError, match="X42"):
        quiet_netlist(text, {"mirror": {"X42"}})
    with pytest.raises(QuietError, match="pump"):
        quiet_netlist(text, {"pump": "*"})
    with pytest.raises(QuietError, match="C0 has no quiet copy"):
        quiet_netlist(text, {"mirror": {"C0"}})
    with pytest.raises(QuietError, match="expected CELL"):
        resolve(["mirror"], text, None)
    split = text.replace("X6 a_70_10# sw vdda vdda sky130_fd_pr__pfet_01v8", "X6 a_70_10# sw vdda vdda\n+ sky130_fd_pr__pfet_01v8")
    with pytest.raises(QuietError, match="continuation"):
        quiet_netlist(split, {"mirror": "*"})


def currents(folder, devices, switch):
    """Drain currents of three equal nfets on one sample, each on the model named."""
    kit = os.path.expandvars(COMBINED)
    header = "\n".join([
        f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        *(f".include {kit}/continuous/{name}.spice" for name in
          ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")),
        f".include {kit}/corners/tt.spice"])
    (folder / "quiet.spice").write_text(quiet_models(models_file(header).read_text(), FETS))
    lines = ["* three nfets", header, ".include quiet.spice", ".option seed=7", "vdd d 0 1.8", "vg g 0 0.7"]
    for index, model in enumerate(devices):
        lines += [f"v{index} d d{index} 0", f"x{index} d{index} g 0 0 {model} w=1 l=0.15"]
    lines += [".control", "op", "print " + " ".join(f"i(v{i})" for i in range(len(devices))), ".endc", ".end"]
    (folder / "draws.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    log = subprocess.run(["ngspice", "-b", "draws.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True).stdout
    found = dict(re.findall(r"i\(v(\d)\) = (\S+)", log))
    if len(found) != len(devices):
        raise AssertionError(f"ngspice printed {found}:\n{log}")
    return [float(found[str(i)]) for i in range(len(devices))]


def test_other_devices_keep_their_draws(tmp_path):
    loud, quiet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_quiet"
    drawn = currents(tmp_path, [loud] * 3, 1)
    middle = currents(tmp_path, [loud, quiet, loud], 1)
    nominal = currents(tmp_path, [loud] * 3, 0)
    assert len(set(drawn)) == 3
    assert (middle[0], middle[2]) == (drawn[0], drawn[2])
    assert middle[1] == pytest.approx(nominal[1], rel=1e-9)
    assert currents(tmp_path, [quiet] * 3, 1) == pytest.approx(nominal, rel=1e-9)
