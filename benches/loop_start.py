"""loop_start: VCO tuning search, the whole loop from that vctrl with fb 2 ns late, then the model of the same start."""

import os
import sys

from bohphaseloop import loop, model, settling, spice, tables, tune
from bohphaseloop.edges import DataError

START_NS = 2.0
CYCLES = 6


def model_start(folder, blocks, vctrl, en_ns, stop):
    """The model's PFD errors from the same start: vctrl, the divider enabled at en_ns, fb START_NS late.

    A probe with clk320 late gives the first fb edge from the VCO alone and
    the first ref edge's place after the clock starts, as the transistor
    probes do. The model is deterministic, so one probe places the start.
    """
    probe_clock = en_ns - 50
    common = {"en_ns": 0, "divider_en_ns": en_ns, "vstart": vctrl}
    probe = settling.read_log(model.run(folder, "probe", blocks, folder, stop_ns=probe_clock + 400,
                                        clk_start_ns=probe_clock, **common))
    if len(probe["ref"]) == 0 or len(probe["fb"]) == 0 or probe["fb"][0] > probe["ref"][0]:
        raise spice.SimulationError("model probe: no fb edge ahead of the first ref edge")
    clock = probe["fb"][0] - START_NS - (probe["ref"][0] - probe_clock)
    start = settling.read_log(model.run(folder, "start", blocks, folder, stop_ns=stop, clk_start_ns=clock,
                                        **common))
    return settling.pfd_errors(start["ref"], start["fb"])


def main():
    corner = spice.corner()
    folder = corner["folder"]
    vco = tune.locked_vctrl(corner["header"], corner["netlist"], folder / "tune", corner["vdd"])
    # make corners starts the loop 1 mV off the tuned vctrl (--at start_offset_mv=1)
    offset_mv = float(os.environ.get("SIGNOFF_START_OFFSET_MV", "0"))
    vctrl = vco["vctrl"] + offset_mv / 1000
    loop.link_logic(folder)
    en_ns, clk_start, first_fb, _ = loop.place_start(corner, folder, vctrl, START_NS)

    # The first fb edge moves by a few ps from run to run, so the placement
    # is corrected once if the measured start is off, and a second miss fails.
    stop = first_fb + CYCLES * loop.REFERENCE_NS + 60

    def start_run(attempt, clk_start):
        name = f"start{attempt}"
        deck = loop.deck(corner, name, vctrl, clk_start, stop, en_ns=en_ns, wave=f"{name}.txt")
        spice.run(deck, folder, name)
        return loop.pfd_errors(*loop.edge_pairs(folder / f"{name}.txt", corner["vdd"]))

    _, errors = loop.settle_start(start_run, clk_start, START_NS)
    if len(errors) <= CYCLES:
        raise spice.SimulationError(f"only {len(errors)} reference edges")

    # the model of the same start, from tables simulated here with the search's own points added
    blocks = tables.simulate(corner, folder / "model")
    table = folder / "model/vco.txt"
    tables.write_vco(table, tables.merge_vco(tables.read_vco(table), vco["points"]))
    model_errors = model_start(folder / "model", blocks, vctrl, en_ns, stop)
    if len(model_errors) <= CYCLES:
        raise spice.SimulationError(f"only {len(model_errors)} reference edges in the model's start")

    print(f"start_error_ns = {errors[0]:.4f}")
    for cycle, error in enumerate(errors[1:CYCLES + 1], 1):
        print(f"cycle{cycle}_error_ns = {error:.4f}")
    print(f"pfd_error_ns = {abs(errors[CYCLES]):.4f}")
    print(f"model_start_error_ns = {model_errors[0]:.4f}")
    for cycle, error in enumerate(model_errors[1:CYCLES + 1], 1):
        print(f"model_cycle{cycle}_error_ns = {error:.4f}")
    print(f"model_difference_ns = {abs(model_errors[CYCLES] - errors[CYCLES]):.4f}")
    print(f"locked_vctrl_v = {vco['vctrl']:.5f}")
    print(f"locked_f_mhz = {vco['f_hz'] / 1e6:.4f}")
    print(f"kvco_ghz_per_v = {vco['kvco_hz_per_v'] / 1e9:.4f}")
    print(f"vco_fmax_mhz = {vco['f_max_hz'] / 1e6:.2f}")
    print(f"iref_lock_ua = {vco['iref_a'] * 1e6:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, settling.SettlingError, DataError, ValueError) as problem:
        sys.exit(f"loop_start: {problem}")
