"""cp_compliance: UP and DN match over cpout 0.5 to 1.1 V at the locked vctrl, and the floor at vctrl = 0."""

import os
import sys

from bohphaseloop import spice, tune

CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The locked vctrl comes from the loaded VCO in its own deck. The sweeps
# need only the pump reference, so this deck holds the V-to-I without its
# ring, whose operating point made the sweeps fail to converge.
DECK = """* charge pump output compliance
{header}
{netlist}
.include {cells}

* supplies and enable
vsupply vdda 0 {{vdd}}
ven enable 0 {{vdd}}
ren enable en 1k

* bias and the pump reference at the locked vctrl
xbias vdda 0 en ibuf imin ena bias
vset vset 0 {vlock:.6f}
rset vset vctrl 10k
xvtoi vdda 0 vctrl imin iref vtoi_vbp vtoi_vbn vco_vtoi

* switch levels, both switches on to start with
vhigh high 0 {{vdd}}
vlow low 0 0
vup up_level 0 {{vdd}}
vupb upb_level 0 0
vdn dn_level 0 {{vdd}}
vdnb dnb_level 0 0
rup up_level up 1k
rupb upb_level upb 1k
rdn dn_level dn 1k
rdnb dnb_level dnb 1k

* trim code 8
rt3 high trim3 1k
rt2 low trim2 1k
rt1 low trim1 1k
rt0 low trim0 1k

* pump output forced through 100 Ohm; i(vout) is the pump current
vout sweep 0 {vlock:.6f}
rout sweep cpout 100
xpump vdda 0 up upb dn dnb iref ibuf trim3 trim2 trim1 trim0 ena cpout charge_pump

.control
dc vout 0.5 1.1 0.01
alter vdn dc = 0
alter vdnb dc = {supply}
dc vout 0.5 1.1 0.01
alter vdn dc = {supply}
alter vdnb dc = 0
alter vup dc = 0
alter vupb dc = {supply}
dc vout 0.5 1.1 0.01
let net = dc1.i(vout)
let up_only = dc2.i(vout)
let dn_only = -dc3.i(vout)
let points = length(net)
let lock_index = floor(({vlock:.6f} - 0.5) / 0.01 + 0.5)
let icp_locked = (up_only[lock_index] + dn_only[lock_index]) / 2
let mismatch_change_pct = 100 * (vecmax(net) - vecmin(net)) / icp_locked
let mismatch_locked_pct = 100 * net[lock_index] / icp_locked
let icp_low_ua = 1e6 * (up_only[0] + dn_only[0]) / 2
let icp_high_ua = 1e6 * (up_only[points - 1] + dn_only[points - 1]) / 2
let icp_locked_ua = 1e6 * icp_locked
print mismatch_change_pct
print mismatch_locked_pct
print icp_low_ua
print icp_high_ua
print icp_locked_ua

* floor: UP alone with vctrl at 0
alter vset dc = 0
alter vup dc = {supply}
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = {supply}
alter vout dc = {vlock:.6f}
op
let floor_ua = 1e6 * i(vout)
print floor_ua
.endc
.end
"""


def main():
    corner = spice.corner()
    folder = corner["folder"]
    vco = tune.locked_vctrl(corner["header"], corner["netlist"], folder / "tune", corner["vdd"], slopes=False)
    deck = DECK.format(header=corner["header"], netlist=corner["netlist"], cells=os.path.expandvars(CELLS),
                       vlock=vco["vctrl"], supply=corner["vdd"])
    values = spice.run(deck, folder, "compliance")
    names = ("mismatch_change_pct", "mismatch_locked_pct", "icp_low_ua", "icp_high_ua", "icp_locked_ua", "floor_ua")
    for name in names:
        if name not in values:
            raise spice.SimulationError(f"compliance deck printed no {name}")
        print(f"{name} = {values[name]:.6g}")
    print(f"floor_pct = {100 * values['floor_ua'] / values['icp_locked_ua']:.4f}")
    print(f"vctrl_locked_v = {vco['vctrl']:.5f}")
    print(f"f_locked_mhz = {vco['f_hz'] / 1e6:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as problem:
        sys.exit(f"cp_compliance: {problem}")
