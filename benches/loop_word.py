"""loop_word: the whole loop at word 0, then word 1 (L_in 0 to 59, the 184 ns long way)."""

import sys
import time

import numpy as np

from bohphaseloop import edges, loop, spice, tune

STEP_DEG = 360 / 64
SETTLE_NS = 8000
WORD_CYCLES = 1
WINDOW_CYCLES = 4
LOCKED_CYCLES = 10


def cycle_phases(out, start, ref, stop):
    """Output phase over each reference cycle that ends before stop."""
    return np.array([edges.mean_phase(out, start, loop.OUTPUT_NS, (edge, edge + loop.REFERENCE_NS))
                     for edge in ref if edge + loop.REFERENCE_NS <= stop])


def main():
    started = time.monotonic()
    corner = spice.corner()
    folder = corner["folder"]
    vdd = corner["vdd"]
    vco = tune.locked_vctrl(corner["header"], corner["netlist"], folder / "tune", vdd)
    vctrl = vco["vctrl"]
    loop.link_logic(folder)
    en_ns, clk_start, first_ref, vctrl = loop.place_start(corner, folder, vctrl, 0.0,
                                                         kvco=vco["kvco_hz_per_v"])

    # The word run and a run held at word 0 share one deck but for the word
    # bits, whose sources keep their breakpoints either way, so both take the
    # same time steps up to the change and the start transient cancels in
    # their difference. The new word is loaded inside a counter cycle and
    # takes effect at the next wrap.
    change = first_ref + WORD_CYCLES * loop.REFERENCE_NS
    word_at = round(change - loop.REFERENCE_NS / 2, 3)
    window = WINDOW_CYCLES * loop.REFERENCE_NS
    settled = change + SETTLE_NS
    stop = settled + window / 2 + 5
    load = (f"pwl(0 0 {word_at + 20:.3f}n 0 {word_at + 20.05:.3f}n {vdd} "
            f"{word_at + 40:.3f}n {vdd} {word_at + 40.05:.3f}n 0)")
    measures = (f"meas tran supply_a avg i(vsupply) from={stop - 1000:.3f}n to={stop:.3f}n\n"
                f"let analog_w = -supply_a * {vdd}\nprint analog_w")
    decks = {}
    for name, word in (("word", 1), ("held", 0)):
        decks[name] = loop.deck(corner, f"word 0 to {word}", vctrl, clk_start, f"{stop:.3f}", en_ns=en_ns,
                                word_changes=[(0, 0), (word_at, word)], load=load,
                                saves="v(ref) v(fb) v(out) i(vsupply)", columns="v(ref) v(fb) v(out)",
                                measures=measures, wave=f"{name}.txt")
    values = spice.run_parallel(decks, folder)
    if "analog_w" not in values["word"]:
        raise spice.SimulationError("no supply current measured")

    out = {}
    for name in decks:
        wave = edges.read_wrdata(folder / f"{name}.txt", ["v(ref)", "v(fb)", "v(out)"])
        out[name] = edges.crossings(wave["time"], wave["v(out)"], vdd / 2) * 1e9
        ref = edges.crossings(wave["time"], wave["v(ref)"], vdd / 2) * 1e9
        if name == "word":
            moved = ref[ref > change - 10]
            if len(moved) == 0 or abs(moved[0] - change - 59 * loop.COUNT_NS) > 1:
                raise spice.SimulationError(f"the reference did not move 59 counts at {change:.1f} ns")
            fb = edges.crossings(wave["time"], wave["v(fb)"], vdd / 2) * 1e9
            errors = loop.pfd_errors(ref[(ref > settled - window / 2) & (ref < stop - loop.REFERENCE_NS)], fb)
        else:
            held = cycle_phases(out[name], clk_start, ref, stop)

    # step against the held run, both taken over the same window
    span = (settled - window / 2, settled + window / 2)
    after = edges.mean_phase(out["word"], clk_start, loop.OUTPUT_NS, span)
    reference = edges.mean_phase(out["held"], clk_start, loop.OUTPUT_NS, span)
    step = float(edges.wrap_degrees(after - reference))
    before = float(edges.wrap_degrees(
        edges.mean_phase(out["word"], clk_start, loop.OUTPUT_NS, (change - loop.REFERENCE_NS, change))
        - edges.mean_phase(out["held"], clk_start, loop.OUTPUT_NS, (change - loop.REFERENCE_NS, change))))
    locked = held[-LOCKED_CYCLES:]
    if len(locked) < LOCKED_CYCLES:
        raise spice.SimulationError(f"only {len(held)} reference cycles in the held run")

    print(f"held_phase_deg = {reference:.4f}")
    print(f"word_phase_deg = {after:.4f}")
    print(f"difference_before_deg = {before:.4f}")
    print(f"locked_spread_deg = {np.ptp(locked):.4f}")
    print(f"step_deg = {step:.4f}")
    print(f"step_error_deg = {abs(step - STEP_DEG):.4f}")
    print(f"analog_mw = {values['word']['analog_w'] * 1e3:.4f}")
    print(f"start_vctrl_v = {vctrl:.5f}")
    print(f"pfd_error_at_8us_ns = {np.mean(errors):.4f}")
    print("held cycle phases (deg): " + " ".join(f"{phase:.3f}" for phase in held))
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as problem:
        sys.exit(f"loop_word: {problem}")
