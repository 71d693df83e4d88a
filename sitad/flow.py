"""Logic flow bench"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sitad.bench import note, report

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sitad_logic.sdc"
TIMING_SCRIPT = FLOW / "sta.tcl"
RUN_DIR = ROOT / "build" / "flow"
DESIGN = "sitad_logic"
THREADS = 1

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PLATFORM_VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES")

# A slack this large means the timer found no constrained path
NO_PATH_PS = 1e9


class FlowError(Exception):
    pass


def parse_variables(text, names=PLATFORM_VARIABLES):
    """Values of the flow's variables from its print-NAME lines ("NAME: value")."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^([A-Z0-9_]+): (.*)$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow printed no value for {', '.join(missing)}")
    return found


def parse_slacks(text):
    """Slack in ps of each check and corner from the timing script's 'sitad slack' lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("sitad slack"):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[2] not in CHECKS or fields[3] not in CORNERS:
            raise FlowError(f"unparsed slack line: {line!r}")
        try:
            value = float(fields[4])
        except ValueError:
            raise FlowError(f"unparsed slack line: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_PS:
            raise FlowError(f"no constrained path behind {line!r}")
        key = (fields[2], fields[3])
        if key in found:
            raise FlowError(f"slack printed twice for {key[0]} at {key[1]}")
        found[key] = value
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in found]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return found


def worst_slacks(slacks):
    """Worst slack of each check over the corners, with the corner it comes from."""
    worst = {}
    for check in CHECKS:
        corner = min(CORNERS, key=lambda name: slacks[(check, name)])
        worst[check] = (slacks[(check, corner)], corner)
    return worst


def parse_cells(text):
    """Cell count and area in um^2 from the timing script's 'sitad cells' and 'sitad area' lines."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^sitad (cells|area) (\S+)$", line)
        if not match:
            if line.startswith(("sitad cells", "sitad area")):
                raise FlowError(f"unparsed line: {line!r}")
            continue
        name = match.group(1)
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            found[name] = int(match.group(2)) if name == "cells" else float(match.group(2))
        except ValueError:
            raise FlowError(f"unparsed line: {line!r}") from None
    for name in ("cells", "area"):
        if name not in found:
            raise FlowError(f"no {name} line")
        if not found[name] > 0:
            raise FlowError(f"{name} is {found[name]}, not a routed block")
    return found["cells"], found["area"]


def parse_drc_report(text):
    """Violations in the detailed router's DRC report; each begins with 'violation type:'."""
    count = 0
    located = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif stripped.startswith("bbox"):
            located += 1
    if text.strip() and count == 0:
        raise FlowError("the DRC report holds no violation entries")
    if located != count:
        raise FlowError(f"the DRC report has {count} violations but {located} boxes")
    return count


def parse_router_log(text):
    """Violations that the detailed router counted after its last pass."""
    if "Complete detail routing" not in text:
        raise FlowError("the detailed router did not complete")
    counts = re.findall(r"[Nn]umber of violations = (\d+)", text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return int(counts[-1])


def make(flow_home, run_dir, targets, log, extra=(), env=None):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run_dir}",
               f"SITAD_ROOT={ROOT}", f"NUM_CORES={THREADS}", *extra, *targets]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"make {' '.join(targets)} failed with exit code {result.returncode}, "
                        f"see {log}\n{tail}")
    return Path(log).read_text(errors="replace")


def read_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def run(run_dir):
    """Route the logic, time it and return its figures."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")

    # Start from an empty run folder
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    results = run_dir / "results" / "asap7" / DESIGN / "base"
    reports = run_dir / "reports" / "asap7" / DESIGN / "base"
    logs = run_dir / "logs" / "asap7" / DESIGN / "base"

    # Synthesise, place, build the tree and route
    note(f"synthesis to detailed routing in {run_dir} (openroad -threads {THREADS})")
    make(flow_home, run_dir, ["route"], run_dir / "flow.log")

    # Count the router's violations
    violations = parse_drc_report(read_file(reports / "5_route_drc.rpt", "the router's DRC report"))
    logged = parse_router_log(read_file(logs / "5_2_route.log", "the router's log"))
    if logged != violations:
        raise FlowError(f"the router's log counts {logged} violations, its report {violations}")

    # Time the routed block at both corners
    note("timing the routed block at the slow and fast corners")
    variables = parse_variables(make(flow_home, run_dir,
                                     [f"print-{name}" for name in PLATFORM_VARIABLES],
                                     run_dir / "variables.log"))
    env = dict(os.environ, **variables, SITAD_ROUTED_ODB=str(results / "5_route.odb"),
               SITAD_SDC=str(SDC), SITAD_SPEF=str(run_dir / "5_route.spef"))
    timing_log = run_dir / "timing.log"
    with open(timing_log, "w") as stream:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads",
                                 str(THREADS), str(TIMING_SCRIPT)],
                                stdout=stream, stderr=subprocess.STDOUT, env=env)
    timing = timing_log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"timing failed with exit code {result.returncode}, see {timing_log}")
    slacks = parse_slacks(timing)
    cells, area = parse_cells(timing)
    return {"slacks": slacks, "violations": violations, "cells": cells, "area": area}


def main(argv=None):
    parser = argparse.ArgumentParser(description="SITAD logic through the stock OpenROAD flow")
    parser.add_argument("--run-dir", type=Path,
                        help="run folder outside signoff, emptied first (build/flow by default)")
    args = parser.parse_args(argv)
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    run_dir = args.run_dir or (Path(signoff_dir) / "flow" if signoff_dir else RUN_DIR)

    start = time.monotonic()
    try:
        figures = run(run_dir.resolve())
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Report
    for (check, corner), value in sorted(figures["slacks"].items()):
        note(f"{check} slack at {corner}: {value:.1f} ps")
    worst = worst_slacks(figures["slacks"])
    report("setup_slack_ps", worst["setup"][0])
    report("hold_slack_ps", worst["hold"][0])
    report("route_violations", figures["violations"])
    report("cells", figures["cells"])
    report("area_um2", figures["area"])
    report("cpu_s", usage.ru_utime + usage.ru_stime)
    report("wall_s", wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
