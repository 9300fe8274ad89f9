"""Batch ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|too (few|many) parameters|could not find",
                     re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set in the environment."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"],
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]),
                "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                "netlist": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                "folder": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise SimulationError(f"not run under signoff: {missing} is unset") from None


def at_conditions(header, vdd=None, temp=None):
    """The header with its supply and temperature replaced; models and mismatch seed stay."""
    if vdd is not None:
        header, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", header)
        if count != 1:
            raise SimulationError("header has no single .param vdd line")
        header = re.sub(r"(?m)^\.param vdig=\S+", f".param vdig={vdd}", header)
    if temp is not None:
        header, count = re.subn(r"(?m)^\.temp \S+", f".temp {temp}", header)
        if count != 1:
            raise SimulationError("header has no single .temp line")
    return header


def _start(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    return path, process


def _finish(path, process):
    log, _ = process.communicate()
    path.with_suffix(".log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if process.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice failed: {(bad or ['exit %d' % process.returncode])[0].strip()}")
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def cpu_seconds():
    """CPU time of every simulation this process has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def run(deck, folder, name):
    """Runs one deck in batch mode and returns every 'name = number' it printed."""
    return _finish(*_start(deck, folder, name))


def run_parallel(decks, folder):
    """Runs decks (a dict of name to deck) at the same time, one ngspice process each.

    Returns the printed values by name. Every run is waited for before a failure is raised.
    """
    started = {name: _start(deck, folder, name) for name, deck in decks.items()}
    results, failures = {}, []
    for name, (path, process) in started.items():
        try:
            results[name] = _finish(path, process)
        except SimulationError as problem:
            failures.append(str(problem))
    if failures:
        raise SimulationError("; ".join(failures))
    return results


PROMPT = re.compile(r"^ngspice \d+ -> ")
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class Session:
    """One interactive ngspice process on one deck.

    Every command sent goes to the same circuit, so a mismatch draw holds
    across alterparam and reset. Rerunning a saved deck in batch would draw again.
    """

    def __init__(self, deck, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.send(["set wr_singlescale", "set wr_vecnames"])

    def send(self, commands):
        """Runs commands and returns their output lines. Any error line raises."""
        self.count += 1
        marker = f"done_{self.count}"
        self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice stopped during: {'; '.join(commands)}")
            self.log.write(line)
            if line.rstrip().endswith(marker) and "echo" not in line:
                break
            lines.append(PROMPT.sub("", line.rstrip()))
        bad = [line for line in lines if FAILURE.search(line)]
        if bad:
            raise SimulationError(f"ngspice failed in {'; '.join(commands)}: {bad[0].strip()}")
        return lines

    def values(self, commands):
        """Runs commands and returns every 'name = number' they printed, names in lower case."""
        found = {}
        for line in self.send(commands):
            match = PRINTED.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        return found

    def alter(self, temp, **params):
        """Sets deck parameters, resets the circuit, then sets the temperature, which reset clears."""
        self.send([f"alterparam {name}={value}" for name, value in params.items()]
                  + ["reset", f"option temp={temp}"])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *problem):
        self.close()
