"""Block tables for the real-number loop model, simulated at the corner that signoff sets."""

import math
import os
from pathlib import Path

import numpy as np

from . import edges, tune
from .spice import Session, SimulationError, cpu_seconds, run

CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
GRID = 0.05

# VCO windows, rises counted as tune.frequency counts them
FIRST_RISE = 4
PERIODS = 12
START_NS = 10.0
FINE_WINDOW_NS = 150.0
COARSE_STEPS = 3000
LONGEST_NS = 20000.0

# filter solve
LOW_HZ = 1e3
HIGH_HZ = 10e6
MID_HZ = 200e3
CHECK_TOLERANCE = 1e-3

# PFD edges in ns, two coincident pairs and then each input alone
PFD_EN_NS = 5.0
PFD_REF_NS = (8.0, 14.0, 20.0, 34.0)
PFD_FB_NS = (8.0, 14.0, 24.0, 30.0)
PFD_STOP_NS = 38.0

POWER_ON_STOP_US = 15.0


class TableError(ValueError):
    """A table file that is missing, incomplete or garbled."""


# The VCO as the tuning search loads it. vctrl is set with alter before each run.
VCO_DECK = """* loaded vco over vctrl
{header}
{netlist}
.include {cells}
{load}
{numerics}
.end
"""

PUMP_DECK = """* pump current over its output and the V-to-I input
{header}
{netlist}

* supplies and enable
vsupply vdda 0 {{vdd}}
ven enable 0 {{vdd}}
ren enable en 1k
xbias vdda 0 en ibuf imin ena bias

* V-to-I input and pump output on the grid, the last step clipped to the supply
vin_grid in_grid 0 0
bin vset 0 v = min(v(in_grid), {{vdd}})
rset vset vctrl 10k
xvtoi vdda 0 vctrl imin iref vtoi_vbp vtoi_vbn vco_vtoi
vout_grid out_grid 0 0
bout drive 0 v = min(v(out_grid), {{vdd}})
vout cpout drive 0

* UP on and DN off to start with
vup up_level 0 {{vdd}}
vupb upb_level 0 0
vdn dn_level 0 0
vdnb dnb_level 0 {{vdd}}
rup up_level up 1k
rupb upb_level upb 1k
rdn dn_level dn 1k
rdnb dnb_level dnb 1k

* trim code 8
vhigh high 0 {{vdd}}
rt3 high trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 ena cpout charge_pump

* Under signoff's HSPICE compatibility, ngspice solves every point of a dc
* sweep from scratch, about 300 Newton iterations each here. With a digital
* instance in the deck it takes XSPICE's path, which starts each point from
* the last one, about 20 times faster. This pull-up drives nothing.
apull held_high logic_high
.model logic_high d_pullup(load=1e-15)

.control
set wr_singlescale
set wr_vecnames
save v(vset) v(cpout) i(vout)
dc vout_grid 0 {stop} {step} vin_grid 0 {stop} {step}
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
dc vout_grid 0 {stop} {step} vin_grid 0 {stop} {step}
let iup = dc1.i(vout)
let idn = -dc2.i(vout)
wrdata pump_sweep.txt v(vset) v(cpout) iup idn
.endc
.end
"""

PFD_DECK = """* pfd timing into the pump
{header}
{netlist}
.include {cells}

* supplies and enable
vsupply vdda 0 {{vdd}}
vlogic vccd 0 {{vdig}}
ven en_src 0 pwl(0 0 {en}n 0 {en_end}n {{vdd}})
ren en_src en 1k

* ref and fb through identical kit buffers
vref ref_src 0 pwl({ref_wave})
vfb fb_src 0 pwl({fb_wave})
rref ref_src ref_in 1k
rfb fb_src fb_in 1k
xref ref_in 0 0 vccd vccd ref sky130_fd_sc_hd__buf_2
xfb fb_in 0 0 vccd vccd fb sky130_fd_sc_hd__buf_2
xpfd vdda 0 ref fb en up upb dn dnb pfd

* the pump as load, as in pfd_overlap.sp
riref vdda iref 120k
ribuf vdda ibuf 240k
rt3 vdda trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 en cpout charge_pump
vhold hold 0 0.8
rhold hold cpout 1k

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
tran 2p {stop}n 0 5p
wrdata pfd_edges.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.endc
.end
"""

FILTER_DECK = """* loop filter impedance and precharge
{header}
{netlist}
vsupply vdda 0 {{vdd}}

* impedance at vctrl with en high
vdrive drive 0 dc {{vdd/2}} ac 1
vsense drive vctrl 0
xfilter vdda 0 vctrl vdda loop_filter

* precharge with en low and vctrl open
xprecharge vdda 0 vctrl_open 0 loop_filter

.control
op
let precharge_v = v(vctrl_open)
let precharge_zero_v = v(xprecharge.zero)
print precharge_v
print precharge_zero_v
{analyses}
.endc
.end
"""

POWER_ON_DECK = """* power-on with en tied high
{header}
{netlist}

* 1 us supply ramp through a small source resistance, as in bias_startup.sp
vramp ramp 0 pwl(0 0 1u 0 2u {{vdd}})
rramp ramp vdda 1

* bias and filter, loaded as in the loop
xbias vdda 0 vdda ibuf imin ena bias
xibuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ximin imin imin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfilter vdda 0 vctrl ena loop_filter
* stands for the enables of pfd and charge_pump
cena ena 0 1p

* Gear, because the trapezoidal rule rings on the 1 Ohm supply node.
.options method=gear
.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(ena) v(vctrl)
tran 5n {stop}u 0 20n
wrdata power_on.txt v(vdda) v(ena) v(vctrl)
.endc
.end
"""


def grid(vdd):
    """0 V to vdd in GRID steps, vdd itself last."""
    count = math.ceil(vdd / GRID - 1e-9)
    return [round(index * GRID, 9) for index in range(count)] + [vdd]


def _deck_fields(corner):
    return {"header": corner["header"], "netlist": corner["netlist"], "cells": CELLS}


def _read_columns(path, names):
    """Named columns of a wrdata file whose scale is not time."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as problem:
        raise SimulationError(f"{path}: cannot be read ({problem})") from None
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data")
    header = [word.lower() for word in lines[0]]
    try:
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: rows do not match the header {' '.join(lines[0])}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise SimulationError(f"{path}: no column {missing[0]}")
    return {name: data[:, header.index(name.lower())] for name in names}


# VCO

def _window_step(window_ns):
    # Beyond tune.frequency's own window the step grows with the window, so
    # each of these runs takes about COARSE_STEPS steps.
    if window_ns <= FINE_WINDOW_NS:
        return tune.MAX_STEP
    return f"{window_ns / COARSE_STEPS * 1e3:.1f}p"


def _ring(session, index, vctrl, vdd, guess_hz):
    """Ring frequency at one vctrl, or 0 where too few edges come in the longest window."""
    needed = FIRST_RISE + PERIODS
    window = LONGEST_NS if guess_hz <= 0 else min(START_NS + (needed + 1) / guess_hz * 1e9, LONGEST_NS)
    name = f"vco_{index:02d}.txt"
    while True:
        session.send([f"alter vset dc = {vctrl:.6f}", f"tran 10p {window:.3f}n 0 {_window_step(window)}",
                      f"wrdata {name} v(out)", "destroy all"])
        try:
            wave = edges.read_wrdata(session.folder / name, ["v(out)"])
        except edges.DataError as problem:
            raise SimulationError(str(problem)) from None
        rises = edges.crossings(wave["time"], wave["v(out)"], vdd / 2)
        if len(rises) >= needed:
            return float(PERIODS / (rises[needed - 1] - rises[FIRST_RISE - 1]))
        if window >= LONGEST_NS:
            return 0.0
        longer = 2 * window
        if len(rises) >= 3:
            rate = (len(rises) - 1) / (rises[-1] - rises[0])
            longer = max(1.5 * window, START_NS + 1.2 * (needed + 1) / rate * 1e9)
        window = min(longer, LONGEST_NS)


def vco_points(corner, folder):
    """(vctrl, f) of the loaded VCO over the grid, in one ngspice session, vctrl ascending."""
    vdd = corner["vdd"]
    deck = VCO_DECK.format(**_deck_fields(corner), load=tune.LOADED_VCO.format(vctrl=0), numerics=tune.NUMERICS)
    points = []
    # From the top down, so each window is sized from the frequencies just above it.
    with Session(deck, folder, "vco") as session:
        session.send(["save v(out)"])
        guess = tune.TARGET_HZ
        for index, vctrl in reversed(list(enumerate(grid(vdd)))):
            frequency = _ring(session, index, vctrl, vdd, guess)
            # The ring slows ever faster towards its stop, so the last ratio is taken twice.
            if frequency > 0 and points and points[-1][1] > 0:
                guess = frequency * min(frequency / points[-1][1], 1.0) ** 2
            else:
                guess = frequency
            points.append((vctrl, frequency))
    return sorted(points)


def write_vco(path, points):
    """Writes the VCO table: N, then N lines of vctrl in V and f in Hz, vctrl ascending."""
    points = sorted((float(vctrl), float(frequency)) for vctrl, frequency in points)
    if any(right[0] - left[0] < 1e-6 for left, right in zip(points, points[1:])):
        raise TableError("two VCO points share a vctrl")
    lines = [str(len(points))] + [f"{vctrl:.6f} {frequency:.9e}" for vctrl, frequency in points]
    Path(path).write_text("\n".join(lines) + "\n")


def read_vco(path):
    """The VCO table as a list of (vctrl, f), checked for count, order and values."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as problem:
        raise TableError(f"{path}: cannot be read ({problem})") from None
    if not lines or len(lines[0]) != 1 or not lines[0][0].isdigit():
        raise TableError(f"{path}: the first line is not a point count")
    count = int(lines[0][0])
    if count < 2 or len(lines) - 1 != count:
        raise TableError(f"{path}: {len(lines) - 1} points where the first line says {count}")
    points = []
    for number, words in enumerate(lines[1:], 2):
        try:
            vctrl, frequency = (float(word) for word in words)
        except ValueError:
            raise TableError(f"{path}:{number}: not two numbers") from None
        if not (math.isfinite(vctrl) and math.isfinite(frequency)) or frequency < 0:
            raise TableError(f"{path}:{number}: {' '.join(words)} is out of range")
        if points and vctrl <= points[-1][0]:
            raise TableError(f"{path}:{number}: vctrl does not ascend")
        points.append((vctrl, frequency))
    return points


def merge_vco(points, extra):
    """points and extra as one sorted list; where both hold a vctrl (to 1 uV), extra's f is kept."""
    merged = {round(float(vctrl), 6): (float(vctrl), float(frequency)) for vctrl, frequency in points}
    for vctrl, frequency in extra:
        merged[round(float(vctrl), 6)] = (float(vctrl), float(frequency))
    return sorted(merged.values())


# charge pump

def pump_table(corner, folder):
    """The grid and the rows (vin, cpout, iup, idn), vin the outer loop, both ascending."""
    vdd = corner["vdd"]
    axis = grid(vdd)
    stop = (len(axis) - 1) * GRID
    deck = PUMP_DECK.format(**_deck_fields(corner), stop=f"{stop:.4f}", step=GRID, vdd=vdd)
    run(deck, folder, "pump")
    sweep = _read_columns(Path(folder) / "pump_sweep.txt", ["v(vset)", "v(cpout)", "iup", "idn"])
    size = len(axis)
    if len(sweep["iup"]) != size * size:
        raise SimulationError(f"pump sweep has {len(sweep['iup'])} points, not {size} x {size}")
    inputs = np.repeat(axis, size)
    outputs = np.tile(axis, size)
    if np.max(np.abs(sweep["v(vset)"] - inputs)) > 1e-6 or np.max(np.abs(sweep["v(cpout)"] - outputs)) > 1e-6:
        raise SimulationError("pump sweep is not on the grid, or its loops are the other way round")
    return axis, [tuple(float(value) for value in row) for row in zip(inputs, outputs, sweep["iup"], sweep["idn"])]


def write_pump(path, axis, rows):
    """Writes the pump table: NV NC, then vin, cpout, iup and idn a line."""
    lines = [f"{len(axis)} {len(axis)}"]
    lines += [f"{vin:.6f} {vout:.6f} {up:.9e} {down:.9e}" for vin, vout, up, down in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_pump(path):
    """The pump table as numpy arrays vin, cpout, iup and idn, each of shape (NV, NC)."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as problem:
        raise TableError(f"{path}: cannot be read ({problem})") from None
    try:
        inputs, outputs = (int(word) for word in lines[0])
        data = np.array([[float(word) for word in words] for words in lines[1:]])
    except (IndexError, ValueError):
        raise TableError(f"{path}: not a pump table") from None
    if inputs < 2 or outputs < 2 or data.shape != (inputs * outputs, 4) or not np.all(np.isfinite(data)):
        raise TableError(f"{path}: the rows do not make a {lines[0]} grid")
    table = data.reshape(inputs, outputs, 4)
    if np.any(np.diff(table[:, 0, 0]) <= 0) or np.any(np.diff(table[:, :, 1], axis=1) <= 0):
        raise TableError(f"{path}: the grid does not ascend")
    return table[:, :, 0], table[:, :, 1], table[:, :, 2], table[:, :, 3]


def pump_at(pump, vctrl):
    """UP and DN current at vctrl on both the V-to-I input and the pump output, bilinear in the table."""
    inputs, outputs, up, down = pump
    vin, vout = inputs[:, 0], outputs[0]
    if not (vin[0] <= vctrl <= vin[-1] and vout[0] <= vctrl <= vout[-1]):
        raise TableError(f"vctrl = {vctrl:.4f} V is outside the pump table")
    row = min(np.searchsorted(vin, vctrl, side="right") - 1, len(vin) - 2)
    column = min(np.searchsorted(vout, vctrl, side="right") - 1, len(vout) - 2)
    across = (vctrl - vin[row]) / (vin[row + 1] - vin[row])
    along = (vctrl - vout[column]) / (vout[column + 1] - vout[column])

    def bilinear(current):
        low = current[row, column] * (1 - along) + current[row, column + 1] * along
        high = current[row + 1, column] * (1 - along) + current[row + 1, column + 1] * along
        return float(low * (1 - across) + high * across)

    return bilinear(up), bilinear(down)


# PFD

def _pwl(edges_ns, vdd, high_ns=2.0, ramp_ns=0.05):
    points = ["0 0"]
    for edge in edges_ns:
        points.append(f"{edge}n 0 {edge + ramp_ns:.2f}n {vdd}")
        points.append(f"{edge + high_ns:.2f}n {vdd} {edge + high_ns + ramp_ns:.2f}n 0")
    return " ".join(points)


def _first_after(times, start, what):
    later = times[times > start]
    if len(later) == 0:
        raise SimulationError(f"pfd timing: no {what} after {start * 1e9:.2f} ns")
    return later[0]


def pfd_timing(corner, folder):
    """Reset overlap, ref to UP on and fb to DN on, in seconds.

    UP is on while upb is low and DN while dn is high, as the pump's output switches see them.
    """
    vdd = corner["vdd"]
    deck = PFD_DECK.format(**_deck_fields(corner), en=PFD_EN_NS, en_end=PFD_EN_NS + 0.05,
                           ref_wave=_pwl(PFD_REF_NS, vdd), fb_wave=_pwl(PFD_FB_NS, vdd), stop=PFD_STOP_NS)
    run(deck, folder, "pfd")
    names = ["v(ref)", "v(fb)", "v(up)", "v(upb)", "v(dn)", "v(dnb)"]
    try:
        wave = edges.read_wrdata(Path(folder) / "pfd_edges.txt", names)
    except edges.DataError as problem:
        raise SimulationError(str(problem)) from None
    time, half = wave["time"], vdd / 2

    def rising(name):
        return edges.crossings(time, wave[name], half)

    def falling(name):
        return edges.crossings(time, wave[name], half, rising=False)

    ref, fb = rising("v(ref)"), rising("v(fb)")
    if len(ref) != len(PFD_REF_NS) or len(fb) != len(PFD_FB_NS):
        raise SimulationError(f"pfd timing: {len(ref)} ref and {len(fb)} fb edges")

    # both pump switches on after the second coincident pair
    start = max(_first_after(falling("v(upb)"), ref[1], "UP on"), _first_after(rising("v(dn)"), fb[1], "DN on"))
    stop = min(_first_after(rising("v(upb)"), start, "UP off"), _first_after(falling("v(dn)"), start, "DN off"))
    overlap = stop - start

    # each input alone
    up_delay = _first_after(falling("v(upb)"), ref[2], "UP on") - ref[2]
    dn_delay = _first_after(rising("v(dn)"), fb[3], "DN on") - fb[3]
    if not (0 < overlap < 5e-9 and 0 < up_delay < fb[2] - ref[2] and 0 < dn_delay < ref[3] - fb[3]):
        raise SimulationError(f"pfd timing out of its window: overlap {overlap:.3g} s, "
                              f"UP {up_delay:.3g} s, DN {dn_delay:.3g} s")
    return {"overlap_s": float(overlap), "up_delay_s": float(up_delay), "dn_delay_s": float(dn_delay)}


# loop filter

def filter_admittance(frequency, r, c1, c2):
    """Admittance at vctrl of C2 across R in series with C1."""
    omega = 2 * math.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def solve_filter(low, high):
    """R, C1 and C2 from the admittance at two frequencies, each given as (f, Y).

    The conductance of the R C1 branch is w^2 a^2 / (R (1 + w^2 a^2)) with
    a = R C1, so the ratio of the two conductances gives a, then R and C1,
    and C2 is what is left of the susceptance at the high frequency. This is
    exact for any C2. Both frequencies should lie where w a is not small,
    because switch leakage adds its own conductance.
    """
    (f_low, y_low), (f_high, y_high) = low, high
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    g_low, g_high = complex(y_low).real, complex(y_high).real
    if not (0 < g_low < g_high and w_low < w_high):
        raise ValueError(f"conductances {g_low:.4g} and {g_high:.4g} S do not rise with frequency")
    ratio = g_low / g_high
    square = (w_low ** 2 - ratio * w_high ** 2) / (w_low ** 2 * w_high ** 2 * (ratio - 1))
    if not square > 0:
        raise ValueError("the admittance has no R C1 branch to solve for")
    r = w_high ** 2 * square / ((1 + w_high ** 2 * square) * g_high)
    c1 = math.sqrt(square) / r
    c2 = (complex(y_high).imag - w_high * c1 / (1 + w_high ** 2 * square)) / w_high
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise ValueError(f"the filter solve gave R {r:.4g}, C1 {c1:.4g}, C2 {c2:.4g}")
    return r, c1, c2


def filter_values(corner, folder):
    """R, C1 and C2 from the kit at the corner, and the precharge level."""
    analyses = []
    for label, frequency in (("low", LOW_HZ), ("high", HIGH_HZ), ("mid", MID_HZ)):
        analyses += [f"ac lin 1 {frequency:g} {frequency:g}",
                     f"let y_{label} = i(vsense) / v(vctrl)",
                     f"let y_{label}_re = real(y_{label})",
                     f"let y_{label}_im = imag(y_{label})",
                     f"print y_{label}_re", f"print y_{label}_im"]
    deck = FILTER_DECK.format(**_deck_fields(corner), analyses="\n".join(analyses))
    values = run(deck, folder, "filter")
    names = ["precharge_v", "precharge_zero_v"] + [f"y_{label}_{part}" for label in ("low", "high", "mid")
                                                 for part in ("re", "im")]
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"filter deck printed no {missing[0]}")

    def admittance(label):
        return complex(values[f"y_{label}_re"], values[f"y_{label}_im"])

    try:
        r, c1, c2 = solve_filter((MID_HZ, admittance("mid")), (HIGH_HZ, admittance("high")))
    except ValueError as problem:
        raise SimulationError(str(problem)) from None
    check = admittance("low")
    error = abs(filter_admittance(LOW_HZ, r, c1, c2) - check) / abs(check)
    if error > CHECK_TOLERANCE:
        raise SimulationError(f"R, C1 and C2 miss the admittance at {LOW_HZ:g} Hz by {error:.2e}")
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2, "precharge_v": values["precharge_v"],
            "precharge_zero_v": values["precharge_zero_v"]}


# power-on

def power_on(corner, folder):
    """Time from vdda at 90% to ena's last rise through half the supply, and vctrl then."""
    deck = POWER_ON_DECK.format(**_deck_fields(corner), stop=POWER_ON_STOP_US)
    run(deck, folder, "power_on")
    names = ["v(vdda)", "v(ena)", "v(vctrl)"]
    try:
        wave = edges.read_wrdata(Path(folder) / "power_on.txt", names)
    except edges.DataError as problem:
        raise SimulationError(str(problem)) from None
    time, supply, enable = wave["time"], wave["v(vdda)"], wave["v(ena)"]
    final = supply[-1]
    ramp = edges.crossings(time, supply, 0.9 * final)
    release = edges.crossings(time, enable, 0.5 * final)
    if len(ramp) == 0 or len(release) == 0 or enable[-1] < 0.5 * final:
        raise SimulationError(f"power-on: ena is not released within {POWER_ON_STOP_US} us")
    return {"poweron_delay_s": float(release[-1] - ramp[0]),
            "poweron_vctrl_v": float(np.interp(release[-1], time, wave["v(vctrl)"]))}


def simulate(corner, folder):
    """Runs every block at the corner in folder, writes vco.txt and pump.txt there and returns the scalars.

    The scalars, in SI units, are vdd_v, r_ohm, c1_f, c2_f, precharge_v (vctrl), precharge_zero_v,
    overlap_s, up_delay_s, dn_delay_s, poweron_delay_s, poweron_vctrl_v and cpu_s.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    write_vco(folder / "vco.txt", vco_points(corner, folder))
    write_pump(folder / "pump.txt", *pump_table(corner, folder))
    values = {"vdd_v": corner["vdd"]}
    values.update(filter_values(corner, folder))
    values.update(pfd_timing(corner, folder))
    values.update(power_on(corner, folder))
    values["cpu_s"] = cpu_seconds() - start
    return values
