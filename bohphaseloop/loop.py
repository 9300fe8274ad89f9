"""The whole loop on transistors, with the logic through d_cosim."""

import math
import os
from pathlib import Path

from . import edges, tune
from .spice import SimulationError, run

ROOT = Path(__file__).resolve().parent.parent
CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
COUNT_NS = 1e3 / 320
REFERENCE_NS = 64 * COUNT_NS
OUTPUT_NS = REFERENCE_NS / 51
START_TOLERANCE_NS = 0.1

# clk320 stays low until its first edge at clk_start, so the counter's first
# reference edge moves with clk_start alone while reset and enable keep their
# times. That is how a bench places the first ref edge against the first fb.
# rst_n is low at the operating point, where it holds the divider's last
# flop (a kit cell in the logic deck) reset. Icarus starts with its inputs at
# 0 and resets the idle counter only on a falling edge, so rst_n rises for
# 0.2 ns and falls again at 0.5 ns, and is released at 5 ns. That flop's D is
# low meanwhile, so a vco_clk edge then would leave fb low. The PFD's flops
# are latches at the operating point, and it once found DN on, which pulled
# vctrl 100 mV down before the first edge, so .ic clears qup and qdn. Their
# complements inside the flops are left free, because those nets are renamed
# once the core is extracted (xup.qb becomes xup_qb). The power-on
# detector's output, ready, starts high as after a power-up, so the
# operating point never has to pick a side of the detector's hysteresis.
DECK = """* whole loop: {title}
{header}
{netlist}
.include {cells}
.include {root}/circuits/phaseloop.spice
{logic}
vsupply vdda 0 {{vdd}}
vlogic vccd 0 {{vdig}}
vclk clk_src 0 pulse(0 {{vdig}} {clk_start}n 50p 50p {high_ns}n {count_ns}n)
rclk clk_src clk320 50
vrst rst_src 0 pwl(0 0 0.3n 0 0.35n {{vdig}} 0.5n {{vdig}} 0.55n 0 5n 0 5.05n {{vdig}})
rrst rst_src rst_n 1k
ven en 0 {{vdig}}
vlen len_src 0 pwl(0 0 {en_ns}n 0 {en_end}n {{vdig}})
rlen len_src logic_en 1k
vload load_src 0 {load}
rload load_src load 1k
{word}
{trim}
xtop vdda 0 vccd 0 ref fb en trim3 trim2 trim1 trim0 vco_clk out phaseloop
xlogic vccd 0 clk320 rst_n logic_en load word5 word4 word3 word2 word1 word0 vco_clk ref fb logic
.ic v(xtop.vctrl)={vctrl:.6f} v(xtop.xfilter.zero)={vctrl:.6f}
+ v(xtop.xpfd.qup)=0 v(xtop.xpfd.qdn)=0 v(xtop.xbias.ready)={vdd}
{numerics}
.control
save {saves}
tran 10p {stop_ns}n 0 {max_step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {wave} {columns}
{measures}
.endc
.end
"""


def pwl_bits(names, changes, vdig):
    """Sources for a bus: changes is a list of (time_ns, value) with the first at 0.

    Every change puts a breakpoint on every bit, changed or not, so decks
    that differ only in the values take the same time steps.
    """
    lines = []
    for bit, name in enumerate(names):
        points = []
        level = None
        for time_ns, value in changes:
            new = vdig if value >> (len(names) - 1 - bit) & 1 else 0.0
            if level is None:
                points.append(f"0 {new}")
            else:
                points.append(f"{time_ns}n {level} {time_ns + 0.05:.2f}n {new}")
            level = new
        lines.append(f"v{name} {name}_src 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def deck(corner, title, vctrl, clk_start_ns, stop_ns, en_ns=150, word_changes=((0, 0),), load="0",
         trim_code=8, saves="v(ref) v(fb)", columns="v(ref) v(fb)", measures="",
         max_step=tune.MAX_STEP, wave="wave.txt"):
    vdig = corner["vdd"]
    # ngspice lowers the case of the d_cosim path, so the run folder gets a link.
    logic = (ROOT / "benches/logic.spice").read_text().replace(
        "$ROOT/build/rtl/phaseloop_logic.vvp", "./phaseloop_logic.vvp")
    word = pwl_bits([f"word{bit}" for bit in range(5, -1, -1)], word_changes, vdig)
    trim = pwl_bits([f"trim{bit}" for bit in range(3, -1, -1)], [(0, trim_code)], vdig)
    return DECK.format(title=title, header=corner["header"], netlist=corner["netlist"], cells=CELLS,
                       root=ROOT, logic=logic, vdd=vdig, clk_start=f"{clk_start_ns:.4f}",
                       high_ns=f"{COUNT_NS / 2 - 0.05:.4f}", count_ns=f"{COUNT_NS:.4f}",
                       en_ns=en_ns, en_end=en_ns + 0.05, load=load, word=word, trim=trim, vctrl=vctrl,
                       saves=saves, numerics=tune.NUMERICS, stop_ns=stop_ns, max_step=max_step, wave=wave,
                       columns=columns, measures=measures)


def link_logic(folder):
    built = ROOT / "build/rtl/phaseloop_logic.vvp"
    if not built.exists():
        raise SimulationError(f"{built} is missing: run make rtl")
    link = Path(folder) / "phaseloop_logic.vvp"
    link.parent.mkdir(parents=True, exist_ok=True)
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(built)


def edge_pairs(path, vdd, name_ref="v(ref)", name_fb="v(fb)"):
    """Rising ref and fb edge times in ns from a wave file."""
    wave = edges.read_wrdata(path, [name_ref, name_fb])
    ref = edges.crossings(wave["time"], wave[name_ref], vdd / 2) * 1e9
    fb = edges.crossings(wave["time"], wave[name_fb], vdd / 2) * 1e9
    if len(ref) == 0 or len(fb) == 0:
        raise SimulationError(f"{path}: no ref or fb edge")
    return ref, fb


def pfd_errors(ref, fb):
    """fb minus ref for each ref edge and its nearest fb edge, in ns (positive: fb late)."""
    return [float(fb[abs(fb - edge).argmin()] - edge) for edge in ref]


def place_start(corner, folder, vctrl, lead_ns, kvco=None, en_ns=150.0, probes=5):
    """Start times that put the first ref edge lead_ns ahead of the first fb edge.

    Returns en_ns, clk_start, the first fb edge and vctrl. The divider's enable
    is moved to the middle between two vco_clk edges when it comes within a
    quarter period of one, since an enable close to a clock edge is taken one
    cycle early or late from one run to the next.
    The probes start clk320 late, so the first fb edge comes from the VCO
    alone. Given kvco, vctrl is also corrected for the frequency that the VCO
    shows in the loop before its first edge, so an aligned start is locked.
    """
    vdd = corner["vdd"]
    clock = "v(xlogic.vco_clk_pin)"
    probe_clk = en_ns - 50
    for probe in range(probes):
        name = f"probe{probe}"
        run(deck(corner, name, vctrl, probe_clk, probe_clk + 230, en_ns=en_ns,
                 saves=f"v(ref) v(fb) {clock}", columns=f"v(ref) v(fb) {clock}",
                 wave=f"{name}.txt"), folder, name)
        wave = edges.read_wrdata(Path(folder) / f"{name}.txt", ["v(ref)", "v(fb)", clock])
        ref, fb = edge_pairs(Path(folder) / f"{name}.txt", vdd)
        clock_edges = edges.crossings(wave["time"], wave[clock], vdd / 2) * 1e9
        after = clock_edges[clock_edges > en_ns]
        before = clock_edges[clock_edges <= en_ns]
        if len(after) == 0 or len(before) == 0:
            raise SimulationError(f"{name}: vco_clk does not run around {en_ns:.1f} ns")
        settled = True
        if min(after[0] - en_ns, en_ns - before[-1]) < 0.25 * OUTPUT_NS:
            en_ns = (before[-1] + after[0]) / 2
            settled = False
        if kvco:
            window = clock_edges[(clock_edges > 30) & (clock_edges < fb[0] - 5)]
            error_hz = 1e9 * (len(window) - 1) / (window[-1] - window[0]) - tune.TARGET_HZ
            if abs(error_hz) > 4e-5 * tune.TARGET_HZ:
                vctrl -= error_hz / kvco
                settled = False
        if settled:
            break
    else:
        raise SimulationError(f"start not placed in {probes} probes")
    if fb[0] > ref[0]:
        raise SimulationError(f"{name}: the first ref edge came before the first fb edge")
    return en_ns, fb[0] - lead_ns - (ref[0] - probe_clk), fb[0], vctrl


def settle_start(simulate, clk_start_ns, lead_ns, attempts=2, tolerance_ns=START_TOLERANCE_NS):
    """Runs simulate(attempt, clk_start_ns) until its first PFD error is lead_ns within tolerance_ns.

    simulate returns the PFD errors of one run (fb minus ref, in ns). After a
    miss, clk320 is moved by the miss for the next run. Returns clk_start and
    the errors of the run that met the lead.
    """
    for attempt in range(attempts):
        errors = list(simulate(attempt, clk_start_ns))
        if not errors or not math.isfinite(errors[0]):
            raise SimulationError(f"start run {attempt}: no first PFD error")
        miss = errors[0] - lead_ns
        if abs(miss) < tolerance_ns:
            return clk_start_ns, errors
        clk_start_ns += miss

    # A bench that read its cycles from this run would judge another start.
    raise SimulationError(f"start not placed in {attempts} runs: the first fb edge is {errors[0]:.4f} ns "
                          f"from ref against {lead_ns:.4f} ns within {tolerance_ns} ns")
