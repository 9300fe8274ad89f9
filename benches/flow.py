"""OpenROAD flow of the logic, timed at ss_n40C_1v60 and ff_n40C_1v95 one corner at a time."""

import os
import resource
import subprocess
import sys
from pathlib import Path

from bohphaseloop.flow_reports import ReportError, output_stage_errors, read_route, read_timing

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
LIBERTY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
DESIGN = "sky130hd/phaseloop_digital/base"


def run(command, log, env=None):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        sys.exit(f"{command[0]} failed with exit code {done.returncode}, see {log}")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR must name the run folder")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    # synthesis to routing and the finish step's extraction
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         "NUM_CORES=1", "finish"], work / "flow.log")

    # each corner alone on the routed database
    results = work / "results" / DESIGN
    figures = {}
    worst = []
    for corner, name in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        env = dict(os.environ, FLOW_RESULTS=str(results), PHASELOOP_SDC=str(SDC),
                   FLOW_LIBERTY=str(LIBERTY / f"sky130_fd_sc_hd__{name}.lib"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING)], report, env)
        timing = read_timing(report)
        for check in ("setup", "hold"):
            path = timing[check]
            figures[f"{check}_{corner}_ns"] = path.slack
            worst.append((path.slack, f"{check} at {name}, {path.startpoint} to {path.endpoint}"))
        problems = output_stage_errors(timing["drivers"])
        if problems:
            sys.exit("output stage changed: " + "; ".join(problems))
        figures["cells"] = timing["cells"]

    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    figures["route_violations"] = read_route(reports / "5_route_drc.rpt", logs / "5_2_route.json")

    slack, where = min(worst)
    print(f"worst path: {where}")
    print(f"worst_slack_ns = {slack:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as problem:
        sys.exit(f"flow report: {problem}")
