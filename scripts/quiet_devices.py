"""Rerun a mismatch sample of a command bench with the mismatch of chosen devices switched off."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
KIT_DEVICES = FETS + ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__cap_mim_m3_1")
QUIET = "_quiet"
MISMATCH = "MC_MM_SWITCH*AGAUSS("
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8(?:_hvt)?)\s+(.*)$", re.IGNORECASE)


class QuietError(RuntimeError):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def quiet_models(models_text, names=KIT_DEVICES):
    """The kit's subcircuits of these names, renamed, with their mismatch terms at zero.

    Each instance still calls AGAUSS exactly as often as the kit's own, so the
    random sequence, and with it every other device's draw, is unchanged. A
    wrapper without a draw of its own (res_high_po_0p35) must call a quiet copy.
    """
    lines = models_text.splitlines()
    out = ["* kit devices with mismatch off, written by scripts/quiet_devices.py"]
    for name in names:
        start = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
        if len(start) != 1:
            raise QuietError(f"{name}: found {len(start)} definitions in the model files")
        end = next((i for i in range(start[0], len(lines)) if lines[i].split()[:1] == [".ends"]), None)
        if end is None or lines[end].split()[1:2] not in ([], [name]):
            raise QuietError(f"{name}: no .ends")
        body = lines[start[0]:end + 1]
        body[0] = body[0].replace(name, name + QUIET, 1)
        body[-1] = body[-1].replace(name, name + QUIET, 1)

        # only live lines count, the kit leaves commented-out terms with the same text
        live = [i for i, line in enumerate(body) if not line.lstrip().startswith("*")]
        terms = sum(body[i].count(MISMATCH) for i in live)
        calls = sum(body[i].count("AGAUSS(") for i in live)
        inner = [i for i in live[1:-1] if body[i].split() and body[i].split()[0][0] in "xX"
                 and any(word in names for word in body[i].split())]
        for i in inner:
            body[i] = " ".join(word + QUIET if word in names else word for word in body[i].split())
        if calls != terms or not (terms or inner):
            raise QuietError(f"{name}: {terms} mismatch terms among {calls} AGAUSS calls")
        body = [body[i].replace(MISMATCH, "0*AGAUSS(") if i in live else body[i] for i in range(len(body))]
        out += body
    return "\n".join(out) + "\n"


def models_file(header):
    """The continuous FET models that a signoff header includes."""
    found = [path for path in includes(header) if path.name == "models_fet.spice"]
    if len(found) != 1:
        raise QuietError(f"header includes {len(found)} models_fet.spice files, expected one")
    return found[0]


def includes(header):
    """The files a header includes, and theirs in turn, in order."""
    found = []
    pending = [(line, None) for line in header.splitlines()]
    while pending:
        line, folder = pending.pop(0)
        if not line.lower().startswith(".include"):
            continue
        path = Path(os.path.expandvars(line.split(None, 1)[1].strip().strip('"')))
        if folder and not path.is_absolute():
            path = folder / path
        if path in found or not path.exists():
            continue
        found.append(path)
        pending += [(inner, path.parent) for inner in path.read_text().splitlines()
                    if inner.lower().startswith(".include")]
    return found


def kit_models(header):
    """The text of every kit model file that the header includes."""
    return "\n".join(path.read_text() for path in includes(header))


def subcircuits(text):
    """Each subcircuit's name, port list and device lines (joined), in order."""
    cells = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            cells[current] = {"ports": [w for w in words[2:] if "=" not in w], "devices": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            cells[current]["devices"].append(line)
    return cells


def fet(line):
    match = DEVICE.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    values = dict(item.split("=", 1) for item in rest.split("$")[0].split() if "=" in item)
    try:
        width, length = float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise QuietError(f"device without w and l: {line}") from None
    return {"name": name, "kind": model.split("__")[1][0], "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "length": length, "width": width * float(values.get("m", 1))}


def flatten(cells, top):
    """The FETs of cell top, with the nets of its subcircuits named by instance path."""
    found = []
    for line in cells[top]["devices"]:
        device = fet(line)
        if device:
            found.append(device)
            continue
        words = line.split()
        child = next((w for w in reversed(words) if "=" not in w), None)
        if child not in cells:
            continue
        pins = [w for w in words[1:] if "=" not in w][:-1]
        ports = cells[child]["ports"]
        if len(pins) != len(ports):
            raise QuietError(f"{words[0]}: {len(pins)} pins for {len(ports)} ports of {child}")
        mapping = dict(zip(ports, pins))
        for device in flatten(cells, child):
            for pin in ("drain", "gate", "source", "bulk"):
                device[pin] = mapping.get(device[pin], words[0] + "." + device[pin])
            found.append(device)
    return found


def match_devices(schematic, extracted):
    """Schematic device name to extracted device name, by connectivity from the ports out.

    A device is matched when exactly one extracted device of its type, length
    and total width fits the nets already known. Its other nets are then known,
    and the walk repeats until it stops.
    """
    nets = {}
    for net in {d[p] for d in schematic for p in ("drain", "gate", "source", "bulk")}:
        if "." not in net and any(net == d[p] for d in extracted for p in ("drain", "gate", "source", "bulk")):
            nets[net] = net
    taken = set(nets.values())
    matched, free = {}, list(extracted)

    def fits(mine, theirs, binding):
        if mine in binding:
            return binding[mine] == theirs
        if theirs in taken or theirs in binding.values():
            return False
        binding[mine] = theirs
        return True

    progress = True
    while progress:
        progress = False
        for device in schematic:
            if device["name"] in matched:
                continue
            options = []
            for other in free:
                if (other["kind"], other["length"]) != (device["kind"], device["length"]) or \
                        abs(other["width"] - device["width"]) > 1e-6 * device["width"]:
                    continue
                for drain, source in ((other["drain"], other["source"]), (other["source"], other["drain"])):
                    binding = dict(nets)
                    if all(fits(device[pin], theirs, binding) for pin, theirs in
                           (("gate", other["gate"]), ("bulk", other["bulk"]),
                            ("drain", drain), ("source", source))):
                        options.append((other, binding))
            if len({id(other) for other, _ in options}) != 1:
                continue
            other, binding = options[0]
            if len(options) == 2 and options[0][1] != options[1][1]:
                # drain and source both unknown: bind the gate alone for now
                binding = {**nets, device["gate"]: other["gate"]}
            matched[device["name"]] = other["name"]
            free.remove(other)
            nets.update(binding)
            taken.update(binding.values())
            progress = True
    return matched


def quiet_netlist(netlist, chosen):
    """The netlist with the chosen devices on the quiet models.

    chosen maps a subcircuit name to a set of device names, or to "*" for all
    of its FETs. Every name must be found.
    """
    left = {cell: set(names) for cell, names in chosen.items() if names != "*"}
    everything = {cell for cell, names in chosen.items() if names == "*"}
    every_cell = "*" in everything
    seen = set()
    out = []
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            seen.add(current)
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and words and words[0] == "+" and any(w in KIT_DEVICES for w in words):
            raise QuietError(f"{current}: a model name on a continuation line: {line}")
        elif current and words and (every_cell or current in everything or words[0] in left.get(current, ())):
            model = next((w for w in words if w in KIT_DEVICES), None)
            if model is None:
                if not every_cell and current not in everything:
                    raise QuietError(f"{current}.{words[0]} has no quiet copy")
            else:
                line = re.sub(rf"(?<=\s){model}(?=\s|$)", model + QUIET, line, count=1)
                left.get(current, set()).discard(words[0])
        out.append(line)
    missing = [f"{cell}.{name}" for cell, names in left.items() for name in sorted(names)]
    missing += [f"{cell} (no such subcircuit)" for cell in chosen if cell not in seen and cell != "*"]
    if missing:
        raise QuietError("not found: " + ", ".join(missing))
    return "\n".join(out) + "\n"


def resolve(spec, netlist, schematic_path):
    """Subcircuit to device names for specs like charge_pump:XMSDN,XMSDND or pfd:*."""
    chosen = {}
    cells = subcircuits(netlist)
    for item in spec:
        cell, _, names = item.partition(":")
        if not names:
            raise QuietError(f"{item}: expected CELL:NAME,NAME or CELL:*")
        if names == "*":
            chosen[cell] = "*"
            continue
        if cell == "*":
            raise QuietError(f"{item}: every cell takes * alone")
        wanted = names.split(",")
        if cell not in cells:
            raise QuietError(f"{cell}: no such subcircuit in the netlist")
        direct = {fet(line)["name"] for line in cells[cell]["devices"] if fet(line)}
        if schematic_path and not set(wanted) <= direct:
            drawn = subcircuits(Path(schematic_path).read_text())
            if cell not in drawn:
                raise QuietError(f"{cell}: no such subcircuit in {schematic_path}")
            extracted = [fet(line) for line in cells[cell]["devices"] if fet(line)]
            mapping = match_devices(flatten(drawn, cell), extracted)
            unknown = [name for name in wanted if name not in direct and name not in mapping]
            if unknown:
                raise QuietError(f"{cell}: no extracted device matches {', '.join(unknown)}")
            wanted = [mapping.get(name, name) for name in wanted]
        chosen.setdefault(cell, set()).update(wanted)
    return chosen


def header_value(header, pattern, what):
    found = re.findall(pattern, header, re.MULTILINE)
    if len(found) != 1:
        raise QuietError(f"header has {len(found)} {what} lines")
    return found[0]


def bench(args):
    """Reruns a bench in a copy of one signoff run folder's header, netlist and cells."""
    run = Path(args.run)
    header = (run / "header.spice").read_text()
    netlist = (run / "cells.spice").read_text()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    quiet = out / "quiet_models.spice"
    quiet.write_text(quiet_models(kit_models(header)))
    (out / "header.spice").write_text(header.rstrip("\n") + f"\n.include {quiet}\n")
    chosen = resolve(args.quiet, netlist, args.schematic)
    library_cell = re.compile(r"sky130_fd_sc_hd__|\*$")
    (out / "cells.spice").write_text(quiet_netlist(netlist, {k: v for k, v in chosen.items()
                                                             if not k.startswith("sky130_fd_sc_hd__")}))

    # The benches take the standard cells from $PDK_ROOT, so a shadow kit
    # holds the library with its own cells' devices quiet where asked.
    kit = Path(os.environ["PDK_ROOT"])
    shadow = out / "pdk"
    library = shadow / STANDARD_CELLS
    library.parent.mkdir(parents=True, exist_ok=True)
    cells = {k: v for k, v in chosen.items() if library_cell.match(k)}
    library.write_text(quiet_netlist((kit / STANDARD_CELLS).read_text(), cells))
    link = shadow / "sky130A/libs.tech"
    if not link.exists():
        link.symlink_to(kit / "sky130A/libs.tech")

    # ngspice's start-up file, as signoff writes it for the whole run
    start = next((folder / "spice" for folder in run.resolve().parents if (folder / "spice/.spiceinit").exists()), None)
    if start is None:
        raise QuietError(f"no spice/.spiceinit above {run}")

    process = header_value(header, r"parameters_fet_(\w\w)\.spice", "FET corner")
    environment = dict(os.environ, PDK_ROOT=str(shadow), PDK="sky130A", SPICE_USERINIT_DIR=str(start),
                       OPENBLAS_NUM_THREADS="1", SIGNOFF_DIR=str(out),
                       SIGNOFF_HEADER=str(out / "header.spice"), SIGNOFF_NETLIST=str(out / "cells.spice"),
                       SIGNOFF_CORNER=header_value(header, r"\A\* (\S+)", "title"), SIGNOFF_PROCESS=process,
                       SIGNOFF_VDD=header_value(header, r"^\.param vdd=(\S+)", ".param vdd"),
                       SIGNOFF_TEMP=header_value(header, r"^\.temp (\S+)", ".temp"),
                       SIGNOFF_SEED=header_value(header, r"^\.option seed=(\d+)", "seed"))
    result = subprocess.run(args.command, shell=True, cwd=args.root, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (out / "command.log").write_text(result.stdout)
    sys.stdout.write(result.stdout)
    return result.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    models = commands.add_parser("models", help="write the quiet FET models for a signoff header")
    models.add_argument("header")
    models.add_argument("out")
    netlist = commands.add_parser("netlist", help="put chosen devices of a netlist on the quiet models")
    netlist.add_argument("netlist")
    netlist.add_argument("out")
    netlist.add_argument("--quiet", nargs="*", default=[], metavar="CELL:NAMES")
    netlist.add_argument("--schematic", help="schematic that names the extracted devices")
    rerun = commands.add_parser("bench", help="rerun one signoff run of a command bench")
    rerun.add_argument("run", help="the run folder, with header.spice and cells.spice")
    rerun.add_argument("out")
    rerun.add_argument("--quiet", nargs="*", default=[], metavar="CELL:NAMES")
    rerun.add_argument("--schematic")
    rerun.add_argument("--root", default=".")
    rerun.add_argument("--command", default="PYTHONPATH=. python3 benches/trim.py")
    args = parser.parse_args()

    try:
        if args.action == "models":
            header = Path(args.header).read_text()
            Path(args.out).write_text(quiet_models(kit_models(header)))
        elif args.action == "netlist":
            text = Path(args.netlist).read_text()
            Path(args.out).write_text(quiet_netlist(text, resolve(args.quiet, text, args.schematic)))
        else:
            return bench(args)
    except (QuietError, OSError) as problem:
        sys.exit(f"quiet_devices: {problem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
