"""Secant search for the locked control voltage of the loaded VCO."""

import os

from .spice import SimulationError, run

TARGET_HZ = 255e6

# The ring's simulated frequency depends on the integration. Gear at a 50 ps
# largest step reads 0.4% low and device bypass makes it follow the step
# sequence, so the search and the whole loop share trapezoidal integration
# without bypass. At ngspice's default reltol the ring's period wanders with
# the step sequence, and in the loop that moved the locked output phase by
# +-1.6 degrees a reference cycle (trtol 7) or +-0.3 (trtol 1). reltol 1e-4
# with a 25 ps largest step holds it to about 0.1 degree, at about the cost
# of a 50 ps step. xtrtol keeps trtol at 7 in decks with XSPICE devices too,
# where ngspice would tighten it to 1. KLU factors the extracted core's
# matrix in about half the time of the default solver.
NUMERICS = ".options method=trap xtrtol=7 reltol=1e-4 klu"
MAX_STEP = "25p"
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The VCO as the loop sees it: bias for imin, out loaded by the two
# buffers of the top level, iref sunk at a pump-like level. The block tables
# load it the same way.
LOADED_VCO = """vsupply vdda 0 {{vdd}}
vlogic vccd 0 {{vdig}}
vset vset 0 {vctrl}
rset vset vctrl 10k
xbias vdda 0 vdda ibuf imin ena bias
xvco vdda 0 vctrl imin iref out vco
vibuf ibuf 0 0.6
viref iref 0 0.6
xclk out 0 0 vccd vccd vco_clk sky130_fd_sc_hd__buf_2
xout out 0 0 vccd vccd lo sky130_fd_sc_hd__buf_2
.ic v(xbias.ready)={{vdd}}"""

DECK = """* loaded vco at vctrl = {vctrl:.6f}
{header}
{netlist}
.include {cells}
{load}
{numerics}
.control
tran 10p {stop}n 0 {max_step}
meas tran t_first when v(out)={half} rise={first}
meas tran t_last when v(out)={half} rise={last}
let f_hz = {periods} / (t_last - t_first)
meas tran iref_a avg i(viref) from=t_first to=t_last
print f_hz
print iref_a
.endc
.end
"""


def frequency(header, netlist, folder, vctrl, vdd, periods=12):
    """VCO frequency and pump reference current at one control voltage, down to about 150 MHz."""
    first = 4
    stop = 40 + (first + periods) * 6.7
    deck = DECK.format(header=header, netlist=netlist, cells=os.path.expandvars(CELLS),
                       load=LOADED_VCO.format(vctrl=f"{vctrl:.6f}"), vctrl=vctrl, stop=stop, numerics=NUMERICS, max_step=MAX_STEP, half=vdd / 2, first=first,
                       last=first + periods, periods=periods)
    values = run(deck, folder, f"vco_{vctrl:.4f}".replace(".", "p"))
    if "f_hz" not in values:
        raise SimulationError(f"no oscillation at vctrl = {vctrl:.4f} V")
    return values["f_hz"], values.get("iref_a", float("nan"))


def locked_vctrl(header, netlist, folder, vdd, target=TARGET_HZ, tolerance=5e-4, tries=12, slopes=True):
    """vctrl where the loaded VCO runs at target; with slopes, also Kvco there and f at vctrl = vdd."""
    points = [(v, *frequency(header, netlist, folder, v, vdd)) for v in (0.8, 0.95)]
    for _ in range(tries):
        (v0, f0, _), (v1, f1, _) = points[-2:]
        if abs(f1 - target) <= tolerance * target:
            break
        if f1 == f0:
            raise SimulationError("VCO frequency does not move with vctrl")
        v2 = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        # keep the step inside the range where the VCO runs above 150 MHz
        v2 = min(max(v2, v1 - 0.1, 0.6), v1 + 0.2, vdd - 0.05)
        points.append((v2, *frequency(header, netlist, folder, v2, vdd)))
    else:
        raise SimulationError(f"secant search did not reach {tolerance:.1e} in {tries} tries")
    vctrl, f_lock, iref = points[-1]
    result = {"vctrl": vctrl, "f_hz": f_lock, "iref_a": iref, "tries": len(points),
              "points": [(v, f) for v, f, _ in points]}
    if not slopes:
        return result
    step = 0.01
    f_low, _ = frequency(header, netlist, folder, vctrl - step, vdd)
    f_high, _ = frequency(header, netlist, folder, vctrl + step, vdd)
    f_top, _ = frequency(header, netlist, folder, vdd, vdd)
    result["points"] += [(vctrl - step, f_low), (vctrl + step, f_high), (vdd, f_top)]
    return {**result, "kvco_hz_per_v": (f_high - f_low) / (2 * step), "f_max_hz": f_top}
