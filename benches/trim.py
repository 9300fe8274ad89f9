"""Production trim of the pump offset at 27 C and 1.8 V, then the offset at the corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bohphaseloop import spice, trim, tune  # noqa: E402
from bohphaseloop.edges import DataError, read_wrdata  # noqa: E402

TRIM_VDD = 1.8
TRIM_TEMP = 27
NOMINAL_CODE = 8

# The pump current barely moves with vctrl, so 0.2% of 255 MHz (about 0.5 mV) is close enough here.
TUNING = 2e-3
PERIOD = 200e-9
FIRST_EDGE = 5e-9
SETTLE = 40e-9
CYCLES = 1
START = FIRST_EDGE + SETTLE
STOP = START + CYCLES * PERIOD
CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The core as in the loop, with coincident ref and fb edges. The filter
# starts at the locked vctrl and iref comes from its own vco at that vctrl.
DECK = """* pump trim core
{header}
{netlist}
.include {cells}
.option reltol=1e-4
.param code={code} vlock={vlock:.6f}
.param bit3={{floor(code/8)}} bit2={{floor(code/4)-2*floor(code/8)}}
.param bit1={{floor(code/2)-2*floor(code/4)}} bit0={{code-2*floor(code/2)}}

* supplies and enable
vsupply vdda 0 {{vdd}}
vlogic vccd 0 {{vdig}}
venable enable 0 {{vdd}}
renable enable en 1k
xbias vdda 0 en ibuf imin ena bias

* pump reference from a vco at the locked vctrl
vset vset 0 {{vlock}}
rset vset vco_ctrl 10k
xvco vdda 0 vco_ctrl imin iref_vco vco_out vco
xclk vco_out 0 0 vccd vccd vco_clk sky130_fd_sc_hd__buf_2
xlo vco_out 0 0 vccd vccd lo sky130_fd_sc_hd__buf_2
viref iref_vco iref 0

* coincident edges through matched buffers, pulses half a count wide
vedge edge 0 pulse(0 {{vdig}} {first}n 50p 50p 1.5625n {period}n)
xrefbuf edge 0 0 vccd vccd ref_drive sky130_fd_sc_hd__buf_2
xfbbuf edge 0 0 vccd vccd fb_drive sky130_fd_sc_hd__buf_2
rref ref_drive ref 100
rfb fb_drive fb 100
xpfd vdda 0 ref fb ena up upb dn dnb pfd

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
.end
"""

# UP source and the code-8 DN devices, read at the operating point
UP_DEVICE = "@m.xpump.xsteer.xmpup.msky130_fd_pr__pfet_01v8[id]"
DN_DEVICES = ["@m.xpump.xsteer.xmndn.msky130_fd_pr__nfet_01v8[id]"] + [
    f"@m.xpump.xsteer.xmnt3u{unit}.msky130_fd_pr__nfet_01v8[id]" for unit in range(8)]


PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """One interactive ngspice process, so every simulation keeps one mismatch draw."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "trim_core.sp").write_text(deck)
        self.log = open(self.folder / "trim_core.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", "trim_core.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.send(["set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        """Runs commands and returns their output lines; any error line raises."""
        self.count += 1
        marker = f"done_{self.count}"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SimulationError(f"ngspice stopped during: {'; '.join(commands)}")
            self.log.write(line)
            if line.rstrip().endswith(marker) and "echo" not in line:
                break
            lines.append(PROMPT.sub("", line.rstrip()))
        bad = [line for line in lines if spice.FAILURE.search(line)]
        if bad:
            raise spice.SimulationError(f"ngspice failed in {'; '.join(commands)}: {bad[0].strip()}")
        return lines

    def values(self, commands):
        found = {}
        for line in self.send(commands):
            match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        return found

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


class Core:
    """The trim core at a set of conditions and a trim code."""

    def __init__(self, session):
        self.session = session
        self.runs = 0

    def set(self, code, vdd, temp, vlock):
        self.session.send([f"alterparam code={code}", f"alterparam vdd={vdd}", f"alterparam vdig={vdd}",
                           f"alterparam vlock={vlock:.6f}", "reset", f"option temp={temp}"])

    def mismatch_na(self, vdd, temp, vlock):
        """UP minus DN source current at code 8, from the operating point."""
        self.set(NOMINAL_CODE, vdd, temp, vlock)
        names = [UP_DEVICE] + DN_DEVICES
        found = self.session.values(["op"] + [f"print {name}" for name in names] + ["destroy all"])
        keys = [name.lower() for name in names]
        missing = [name for name in keys if name not in found]
        if missing:
            raise spice.SimulationError(f"no operating point current for {missing[0]}")
        up = abs(found[keys[0]])
        down = sum(abs(found[key]) for key in keys[1:])
        return (up - down) * 1e9

    def measure(self, code, vdd, temp, vlock):
        """Charge per cycle, pump current and reset overlap at one code."""
        self.set(code, vdd, temp, vlock)
        self.runs += 1
        name = f"trim_{self.runs:02d}_code{code}.txt"
        self.session.send([f"tran 10p {STOP * 1e9:.3f}n 0 50p",
                           f"wrdata {name} i(vammeter) i(viref) v(up) v(dn)", "destroy all"])
        path = self.session.folder / name
        charge = trim.cycle_charge(path, "i(vammeter)", START, PERIOD, CYCLES)
        icp = trim.cycle_charge(path, "i(viref)", START, PERIOD, CYCLES) / PERIOD
        data = read_wrdata(path, ["time", "v(up)", "v(dn)"])
        both_high = trim.overlap(data["time"], data["v(up)"], data["v(dn)"], vdd / 2,
                                 START, STOP) / CYCLES
        offset = trim.offset_ps(charge, icp)
        print(f"code {code} at {vdd} V, {temp} C: {charge * 1e15:.4f} fC per cycle, "
              f"Icp {icp * 1e6:.3f} uA, offset {offset:.2f} ps", file=sys.stderr)
        return {"charge": charge, "icp": icp, "offset_ps": offset, "overlap": both_high}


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

    deck = DECK.format(header=trim_header, netlist=netlist, cells=os.path.expandvars(CELLS), code=NOMINAL_CODE,
                       vlock=vlock_trim, first=FIRST_EDGE * 1e9, period=PERIOD * 1e9)
    session = Session(deck, folder / "trim_core")
    try:
        core = Core(session)
        trim_conditions = (TRIM_VDD, TRIM_TEMP, vlock_trim)
        mismatch_first = core.mismatch_na(*trim_conditions)

        # search at 27 C and 1.8 V
        results = {}

        def simulate(code):
            results[code] = core.measure(code, *trim_conditions)
            return results[code]["charge"]

        found = trim.search(simulate)
        residual_low = results[found.bracket[0]]["offset_ps"]
        residual_high = results[found.bracket[1]]["offset_ps"]

        # offset at the corner with the code held
        if at_trim:
            before, after = results[NOMINAL_CODE], results[found.code]
        else:
            corner_conditions = (corner["vdd"], corner["temp"], vlock_corner)
            before = core.measure(NOMINAL_CODE, *corner_conditions)
            after = core.measure(found.code, *corner_conditions)

        mismatch_last = core.mismatch_na(*trim_conditions)
    finally:
        session.close()

    figures = {
        "spo_before_ps": before["offset_ps"],
        "spo_after_ps": after["offset_ps"],
        "code": found.code,
        "overlap_ns": after["overlap"] * 1e9,
        "residual_low_ps": residual_low,
        "residual_high_ps": residual_high,
        "icp_ua": after["icp"] * 1e6,
        "vctrl_trim_v": vlock_trim,
        "vctrl_corner_v": vlock_corner,
        "search_simulations": found.simulations,
        "up_dn_mismatch_first_na": mismatch_first,
        "up_dn_mismatch_last_na": mismatch_last,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, DataError, ValueError) as problem:
        sys.exit(f"trim: {problem}")
