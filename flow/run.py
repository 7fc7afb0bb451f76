import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
TIMING = FLOW / "timing.tcl"
SDC = FLOW / "constraint.sdc"
DESIGN = "atitherm_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
THREADS = 2


class FlowError(RuntimeError):
    pass


def work_folder():
    # under signoff the flow works in the run's own folder, by hand in build/flow
    base = os.environ.get("SIGNOFF_DIR")
    return (Path(base) if base else Path.cwd() / "build") / "flow"


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    return Path(home)


def make(home, work, *targets, log):
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets)} failed, see {log}")
    return result.stdout


def corner_libraries(text):
    """The Liberty of each corner, from the flow's print-SLOW_LIB_FILES and print-FAST_LIB_FILES."""
    libraries = {}
    for corner in CORNERS:
        key = f"{corner.upper()}_LIB_FILES"
        found = re.findall(rf"^{key}: *(.*)$", text, re.MULTILINE)
        files = found[-1].split() if found else []
        if len(files) != 1:
            raise FlowError(f"{key} should name one Liberty file, not {files}")
        if not Path(files[0]).is_file():
            raise FlowError(f"{files[0]} is missing")
        libraries[corner] = Path(files[0])
    return libraries


def number(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"{name} appears {len(values)} times in the timing report")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name} reads {values[0]!r}") from None
    # OpenSTA gives an unconstrained design an infinite slack
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} is {values[0]}, so nothing was timed")
    return value


def corner_slack(text):
    """Setup and hold slack in ns from one corner's timing log, and the worse of the two."""
    problems = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not problems:
        raise FlowError("the timing report has no check_setup section")
    if problems.group(1).strip():
        raise FlowError(f"the constraints leave paths untimed:\n{problems.group(1).strip()}")
    setup = number(text, "setup_slack_ns")
    hold = number(text, "hold_slack_ns")
    return setup, hold, min(setup, hold)


def route_violations(report, log):
    """Violations left after detailed routing.

    The router writes an empty report when it ends clean, so the count in the report
    must agree with the last iteration in the route log."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    if not log.is_file():
        raise FlowError(f"{log} is missing")
    text = report.read_text()
    listed = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and not listed:
        raise FlowError(f"{report} lists no violation but is not empty")
    iterations = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not iterations:
        raise FlowError(f"{log} reports no routing iteration")
    last = int(iterations[-1])
    if last != listed:
        raise FlowError(f"{report} lists {listed} violations, the route log ends with {last}")
    return listed


def design_figures(metrics):
    """Cells without taps and fill, their area and the die area, from the flow's last metrics."""
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    try:
        data = json.loads(metrics.read_text())
        cells = data["finish__design__instance__count__stdcell"] - data["finish__design__instance__count__class:tap_cell"]
        area = data["finish__design__instance__area__stdcell"] - data["finish__design__instance__area__class:tap_cell"]
        die = data["finish__design__die__area"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics}: {error!r}") from None
    return {"cells": cells, "cell_area_um2": area, "die_area_um2": die}


def time_corner(work, results, corner, library):
    log = work / f"timing_{corner}.log"
    environment = dict(os.environ, TIMING_LIB=str(library), TIMING_ODB=str(results / "6_final.odb"),
                       TIMING_SPEF=str(results / "6_final.spef"), TIMING_SDC=str(SDC))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(TIMING)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=work)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    return corner_slack(text)


def main():
    try:
        home = flow_home()
        work = work_folder()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        make(home, work, f"NUM_CORES={THREADS}", "finish", log=work / "flow.log")
        printed = make(home, work, "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", log=work / "libraries.log")
        libraries = corner_libraries(printed)

        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        slacks = {corner: time_corner(work, results, corner, libraries[corner]) for corner in CORNERS}
        violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        design = design_figures(logs / "6_report.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        setup, hold, worst = slacks[corner]
        print(f"slack_{corner}_ns = {worst:.4f}")
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
    print(f"violations = {violations}")
    for name, value in design.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
