"""Production trim of the pump offset at 27 C and 1.8 V, then the offset at the corner."""

import os
import sys

from bohphaseloop import spice, trim, tune
from bohphaseloop.edges import DataError, read_wrdata

TRIM_VDD = 1.8
TRIM_TEMP = 27
NOMINAL_CODE = 8

# The pump current barely moves with vctrl, so 0.2% of 255 MHz (about 0.5 mV) is close enough here.
TUNING = 2e-3
PERIOD = 200e-9
FIRST_EDGE = 5e-9
RELEASE = 1e-9
SETTLE = 40e-9
CYCLES = 1
START = FIRST_EDGE + SETTLE
STOP = START + CYCLES * PERIOD

# One edge alone holds UP or DN on, and the current is averaged late. The
# branch left in the dummy node drives it past the buffer's reach, and the
# kick through vbn and iref takes about 250 ns to die away.
CURRENT_START = 280e-9
CURRENT_STOP = 300e-9

# how far vctrl may start from its .ic
VCTRL_TOLERANCE = 1e-3

CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The core as in the loop, with coincident ref and fb edges. The filter
# starts at the locked vctrl and iref comes from the vco's V-to-I cell at
# that vctrl, without its ring.
DECK = """* pump trim core
{header}
{netlist}
.include {cells}
.option reltol=1e-4 klu
.param code={code} vlock={vlock:.6f} ref_on=1 fb_on=1
.param bit3={{floor(code/8)}} bit2={{floor(code/4)-2*floor(code/8)}}
.param bit1={{floor(code/2)-2*floor(code/4)}} bit0={{code-2*floor(code/2)}}

* supplies and enable
vsupply vdda 0 {{vdd}}
vlogic vccd 0 {{vdig}}
venable enable 0 {{vdd}}
renable enable en 1k
xbias vdda 0 en ibuf imin ena bias

* pump reference from the V-to-I at the locked vctrl
vset vset 0 {{vlock}}
rset vset vco_ctrl 10k
xvtoi vdda 0 vco_ctrl imin iref_vco vtoi_vbp vtoi_vbn vco_vtoi
viref iref_vco iref 0

* coincident edges through matched buffers, pulses half a count wide
vrefedge ref_edge 0 pulse(0 {{vdig*ref_on}} {first}n 50p 50p 1.5625n {period}n)
vfbedge fb_edge 0 pulse(0 {{vdig*fb_on}} {first}n 50p 50p 1.5625n {period}n)
xrefbuf ref_edge 0 0 vccd vccd ref_drive sky130_fd_sc_hd__buf_2
xfbbuf fb_edge 0 0 vccd vccd fb_drive sky130_fd_sc_hd__buf_2
rref ref_drive ref 100
rfb fb_drive fb 100

* The PFD's flops are latches at the operating point, and one found with UP
* set collapses the dummy node, which the buffer takes 200 ns to restore.
* The PFD is therefore held reset through the operating point and released
* 4 ns before the first edge.
vpfden pfd_edge 0 pulse(0 {{vdig}} {release}n 50p 50p 1 2)
xpfdbuf pfd_edge 0 0 vccd vccd pfd_drive sky130_fd_sc_hd__buf_2
rpfd pfd_drive pfd_en 100
xpfd vdda 0 ref fb pfd_en up upb dn dnb pfd

* trim pins
vt3 t3 0 {{vdig*bit3}}
vt2 t2 0 {{vdig*bit2}}
vt1 t1 0 {{vdig*bit1}}
vt0 t0 0 {{vdig*bit0}}
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 ena cpout charge_pump

* filter behind a 0 V ammeter, caps starting at vlock
vammeter cpout vctrl 0
xfilter vdda 0 vctrl ena loop_filter
.ic v(vctrl)={{vlock}}

* With some mismatch draws at ss_cold neither gmin nor source stepping
* found the operating point, and source stepping stalled at the supply
* detector's trip. ngspice then fell back to a transient operating point,
* which drops every .ic, so vctrl started 0.2 V low. The detector is held
* ready through the operating point, as in the tuning deck.
.ic v(xbias.ready)={{vdd}}
.end
"""


class Core:
    """The trim core in one ngspice session, at a set of conditions and a trim code."""

    def __init__(self, session):
        self.session = session
        self.runs = 0
        self.vlock = None

    def set(self, code, vdd, temp, vlock, ref_on=1, fb_on=1):
        self.session.alter(temp, code=code, vdd=vdd, vdig=vdd, vlock=f"{vlock:.6f}", ref_on=ref_on, fb_on=fb_on)
        self.vlock = vlock

    def transient(self, stop, name, vectors):
        """Runs one transient from the held operating point and writes vectors to name."""
        lines = self.session.send([f"tran 10p {stop * 1e9:.3f}n 0 50p", f"wrdata {name} v(vctrl) {vectors}",
                                   "destroy all"])
        path = self.session.folder / name

        # A transient operating point drops the .ic, so the filter would start off lock.
        fallback = trim.transient_op_used(lines)
        if fallback:
            raise spice.SimulationError(f"{path}: the operating point failed and ngspice used a transient one "
                                        f"({fallback})")
        data = read_wrdata(path, ["time", "v(vctrl)"])
        try:
            trim.start_error(data["time"], data["v(vctrl)"], self.vlock, VCTRL_TOLERANCE)
        except ValueError as problem:
            raise spice.SimulationError(f"{path}: vctrl {problem}") from None
        return path

    def _held_current(self, code, vdd, temp, vlock, ref_on, fb_on):
        """Mean current out of cpout with one switch held on by a lone edge."""
        self.set(code, vdd, temp, vlock, ref_on=ref_on, fb_on=fb_on)
        self.runs += 1
        name = f"held_{self.runs:02d}_{'up' if ref_on else 'dn'}.txt"
        path = self.transient(CURRENT_STOP, name, "i(vammeter)")
        window = CURRENT_STOP - CURRENT_START
        return trim.cycle_charge(path, "i(vammeter)", CURRENT_START, window, 1) / window

    def currents(self, code, vdd, temp, vlock):
        """UP and DN currents at cpout, each with only its own switch on."""
        up = self._held_current(code, vdd, temp, vlock, ref_on=1, fb_on=0)
        down = -self._held_current(code, vdd, temp, vlock, ref_on=0, fb_on=1)
        if not (up > 0 and down > 0):
            raise spice.SimulationError(f"pump currents at code {code} are {up:.3g} A (UP) and {down:.3g} A (DN)")
        return up, down

    def measure(self, code, vdd, temp, vlock):
        """Charge per cycle, pump current, reset overlap and pulse widths at one code."""
        self.set(code, vdd, temp, vlock)
        self.runs += 1
        name = f"trim_{self.runs:02d}_code{code}.txt"
        path = self.transient(STOP, name, "i(vammeter) i(viref) v(up) v(dn) v(upb) v(dnb) v(cpout) v(xpump.dummy)")
        charge = trim.cycle_charge(path, "i(vammeter)", START, PERIOD, CYCLES)
        icp = trim.cycle_charge(path, "i(viref)", START, PERIOD, CYCLES) / PERIOD
        data = read_wrdata(path, ["time", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "v(cpout)", "v(xpump.dummy)"])
        level = vdd / 2
        both_high = trim.overlap(data["time"], data["v(up)"], data["v(dn)"], level, START, STOP) / CYCLES
        # Each pump's charge runs from its dummy switch turning off to its output switch turning
        # off, so its window is the time with out high and outb low in its own split.
        up_width = trim.overlap(data["time"], data["v(up)"], vdd - data["v(upb)"], level, START, STOP) / CYCLES
        dn_width = trim.overlap(data["time"], data["v(dn)"], vdd - data["v(dnb)"], level, START, STOP) / CYCLES
        # dummy branch against cpout while both currents sit in it, before the next edge
        quiet = PERIOD - 10e-9
        dummy = trim.charge_per_cycle(data["time"], data["v(xpump.dummy)"] - data["v(cpout)"], START, quiet, 1) / quiet
        offset = trim.offset_ps(charge, icp)
        print(f"code {code} at {vdd} V, {temp} C: {charge * 1e15:.4f} fC per cycle, "
              f"Icp {icp * 1e6:.3f} uA, offset {offset:.2f} ps, "
              f"UP {up_width * 1e12:.1f} ps, DN {dn_width * 1e12:.1f} ps", file=sys.stderr)
        return {"charge": charge, "icp": icp, "offset_ps": offset, "overlap": both_high,
                "up_width": up_width, "dn_width": dn_width, "dummy": dummy}


def check_operating_points(logs):
    """Fails when any of the logs shows a transient operating point."""
    for log in logs:
        fallback = trim.transient_op_used(log.read_text().splitlines())
        if fallback:
            raise spice.SimulationError(f"{log}: the operating point failed and ngspice used a transient one "
                                        f"({fallback})")


def main():
    corner = spice.corner()
    folder = corner["folder"]
    netlist = corner["netlist"]
    trim_header = spice.at_conditions(corner["header"], vdd=TRIM_VDD, temp=TRIM_TEMP)

    # locked vctrl at the trim conditions and at the corner's own
    vlock_trim = tune.locked_vctrl(trim_header, netlist, folder / "tune_trim", TRIM_VDD, tolerance=TUNING,
                                    slopes=False)["vctrl"]
    at_trim = corner["vdd"] == TRIM_VDD and corner["temp"] == TRIM_TEMP
    if at_trim:
        vlock_corner = vlock_trim
    else:
        vlock_corner = tune.locked_vctrl(corner["header"], netlist, folder / "tune_corner", corner["vdd"],
                                          tolerance=TUNING, slopes=False)["vctrl"]
    check_operating_points(sorted(folder.glob("tune_*/*.log")))

    deck = DECK.format(header=trim_header, netlist=netlist, cells=os.path.expandvars(CELLS), code=NOMINAL_CODE,
                       vlock=vlock_trim, first=FIRST_EDGE * 1e9, period=PERIOD * 1e9,
                       release=RELEASE * 1e9)
    trim_conditions = (TRIM_VDD, TRIM_TEMP, vlock_trim)
    corner_conditions = (corner["vdd"], corner["temp"], vlock_corner)

    with spice.Session(deck, folder / "trim_core", "trim_core") as session:
        core = Core(session)

        # search at 27 C and 1.8 V
        results = {}

        def simulate(code):
            results[code] = core.measure(code, *trim_conditions)
            return results[code]["charge"]

        found = trim.search(simulate)
        residual_low = results[found.bracket[0]]["offset_ps"]
        residual_high = results[found.bracket[1]]["offset_ps"]
        at_trim_code = results[found.code]
        up_trim, down_trim = core.currents(found.code, *trim_conditions)

        # offset at the corner with the code held
        if at_trim:
            before = results.get(NOMINAL_CODE) or core.measure(NOMINAL_CODE, *trim_conditions)
            after = at_trim_code
            up_corner, down_corner = up_trim, down_trim
        else:
            before = core.measure(NOMINAL_CODE, *corner_conditions)
            after = core.measure(found.code, *corner_conditions)
            up_corner, down_corner = core.currents(found.code, *corner_conditions)

        # the trim's reach at the corner, the offsets at the end codes
        if at_trim:
            ends = {code: results[code] for code in (0, 15)}
        else:
            ends = {code: core.measure(code, *corner_conditions) for code in (0, 15)}

    # again over the whole session, in case a note came after its command's output
    check_operating_points([folder / "trim_core" / "trim_core.log"])
    if found.out_of_reach:
        print(f"out of reach: code {found.code} leaves {found.residual * 1e15:.4f} fC per cycle", file=sys.stderr)

    figures = {
        "spo_before_ps": before["offset_ps"],
        "spo_after_ps": after["offset_ps"],
        "reach_code0_ps": ends[0]["offset_ps"],
        "reach_code15_ps": ends[15]["offset_ps"],
        "code": found.code,
        "out_of_reach": int(found.out_of_reach),
        "residual_charge_fc": found.residual * 1e15,
        "overlap_ns": after["overlap"] * 1e9,
        "residual_low_ps": residual_low,
        "residual_high_ps": residual_high,
        "icp_ua": after["icp"] * 1e6,
        "vctrl_trim_v": vlock_trim,
        "vctrl_corner_v": vlock_corner,
        "search_simulations": found.simulations,
        "up_width_trim_ps": at_trim_code["up_width"] * 1e12,
        "dn_width_trim_ps": at_trim_code["dn_width"] * 1e12,
        "up_width_ps": after["up_width"] * 1e12,
        "dn_width_ps": after["dn_width"] * 1e12,
        "up_minus_dn_trim_na": (up_trim - down_trim) * 1e9,
        "up_minus_dn_na": (up_corner - down_corner) * 1e9,
        "dummy_offset_trim_mv": at_trim_code["dummy"] * 1e3,
        "dummy_offset_mv": after["dummy"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, DataError, ValueError) as problem:
        sys.exit(f"trim: {problem}")
