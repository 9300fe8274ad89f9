"""model: block tables at the corner, then the loop model's phase margin, lock times and 64-word sweep."""

import sys

from bohphaseloop import margin, model, settling, spice, tables
from bohphaseloop.edges import DataError

TARGET_HZ = 255e6
CLOCK_START_NS = 10.0
ENABLE_NS = 1000.0
LOCK_RUN_NS = 45000.0
DWELL_NS = 8200.0
LOSS_START_NS = 30000.0
LOSS_NS = 100000.0
RECOVERY_NS = 80000.0
GAINS = (0.8, 1.0, 1.2)


def loop_figures(blocks, vco, pump):
    """Phase margins and the slowest closed-loop pole at the locked point of the tables."""
    vctrl, kvco = margin.locked_point(vco, TARGET_HZ)
    up, down = tables.pump_at(pump, vctrl)
    icp = (up + down) / 2
    filter_values = (blocks["r_ohm"], blocks["c1_f"], blocks["c2_f"])
    continuous, sampled, crossover = margin.phase_margin(icp, kvco, *filter_values)
    poles = [margin.slowest_pole(gain * icp, kvco, *filter_values) for gain in GAINS]
    margins = [margin.phase_margin(gain * icp, kvco, *filter_values)[0] for gain in GAINS]
    return {
        "phase_margin_deg": continuous,
        "sampled_margin_deg": sampled,
        "margin_gain_low_deg": margins[0],
        "margin_gain_high_deg": margins[-1],
        "crossover_khz": crossover / 1e3,
        "slow_pole_per_s": min(poles),
        "table_vctrl_v": vctrl,
        "kvco_ghz_per_v": kvco / 1e9,
        "icp_ua": icp * 1e6,
        "up_minus_dn_na": (up - down) * 1e9,
    }


def settle(log, start, stop):
    return settling.lock_time(log["ref"], log["fb"], start, stop)


def main():
    corner = spice.corner()
    folder = corner["folder"]
    blocks = tables.simulate(corner, folder)
    vco = tables.read_vco(folder / "vco.txt")
    pump = tables.read_pump(folder / "pump.txt")
    figures = loop_figures(blocks, vco, pump)

    def run(name, stop, **plusargs):
        path = model.run(folder, name, blocks, folder, stop_ns=stop, clk_start_ns=CLOCK_START_NS, **plusargs)
        return settling.read_log(path)

    # lock from enable, then every word in order and back to word 0
    first_load = ENABLE_NS + LOCK_RUN_NS
    words = list(range(1, settling.WORDS)) + [0]
    loads = [(first_load + index * DWELL_NS, word) for index, word in enumerate(words)]
    sweep = run("sweep", loads[-1][0] + DWELL_NS, en_ns=ENABLE_NS, words=loads)
    enable = settle(sweep, ENABLE_NS, first_load)
    if [word for _, word in sweep["words"]] != words:
        raise settling.SettlingError("the model's log does not hold every word load")
    errors = settling.word_errors(sweep["frame_time"], sweep["frame_phase"], sweep["words"])
    worst_word, worst_error = settling.worst_word(errors)

    # power-up with en tied high, from ena's release with the filter where the bias left it
    power_up = settle(run("power_up", LOCK_RUN_NS, en_ns=0, vstart=blocks["poweron_vctrl_v"]), 0, LOCK_RUN_NS)

    # a lost clk320, counted from its return
    back = LOSS_START_NS + LOSS_NS
    loss = settle(run("clock_loss", back + RECOVERY_NS, en_ns=ENABLE_NS, gap_start_ns=LOSS_START_NS,
                      gap_ns=LOSS_NS), back, back + RECOVERY_NS)

    # en high with vctrl at 0
    zero = settle(run("from_zero", RECOVERY_NS, en_ns=0, vstart=0.0), 0, RECOVERY_NS)

    figures.update({
        "lock_us": enable["lock_ns"] / 1e3,
        "lock_final_ps": enable["final_ns"] * 1e3,
        "lock_power_up_us": (power_up["lock_ns"] + blocks["poweron_delay_s"] * 1e9) / 1e3,
        "poweron_delay_us": blocks["poweron_delay_s"] * 1e6,
        "poweron_vctrl_v": blocks["poweron_vctrl_v"],
        "lock_clock_loss_us": loss["lock_ns"] / 1e3,
        "lock_from_zero_us": zero["lock_ns"] / 1e3,
        "word_error_deg": abs(worst_error),
        "word_error_signed_deg": worst_error,
        "word_error_word": worst_word,
    })
    for index, (word, error) in enumerate(errors):
        if settling.long_way(word):
            figures[f"step_{words[index - 1] if index else 0}_{word}_error_deg"] = error
    figures["word_error_back_deg"] = errors[-1][1]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, settling.SettlingError, DataError, ValueError) as problem:
        sys.exit(f"model: {problem}")
