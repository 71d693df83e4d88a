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
PLATFORM_VARIABLES = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "RCX_RULES", "SET_RC_TCL")
STAGES = (("synthesis", "1_"), ("floorplan", "2_"), ("placement", "3_"), ("clock tree", "4_"),
          ("global routing", "5_1_"), ("detailed routing", "5_2_"), ("fill", "5_3_"))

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


def parse_router_passes(text):
    """Violations and CPU seconds of each of the detailed router's passes, in order."""
    passes = []
    state = None
    for line in text.splitlines():
        match = re.search(r"Start (\d+)(?:st|nd|rd|th) [a-z ]*iteration", line)
        if match:
            if state is not None:
                raise FlowError(f"pass {state[0]} of the router has no count and CPU time")
            if int(match.group(1)) != len(passes):
                raise FlowError(f"router pass {match.group(1)} follows {len(passes)} passes")
            state = [len(passes), None]
            continue
        if state is None:
            continue
        if "Complete detail routing" in line:
            break
        match = re.search(r"Number of violations = (\d+)", line)
        if match:
            state[1] = int(match.group(1))
            continue
        match = re.search(r"cpu time = (\d+):(\d\d):(\d\d)", line)
        if match and state[1] is not None:
            hours, minutes, seconds = (int(group) for group in match.groups())
            passes.append((state[1], 3600 * hours + 60 * minutes + seconds))
            state = None
    if state is not None:
        raise FlowError(f"pass {state[0]} of the router has no count and CPU time")
    if not passes:
        raise FlowError("the router's log gives no pass")
    return passes


def parse_pin_access(text):
    """CPU seconds of the router's pin access."""
    match = re.search(r"Complete pin access\.\s*\n.*?cpu time = (\d+):(\d\d):(\d\d)", text)
    if not match:
        raise FlowError("the router's log gives no CPU time for pin access")
    hours, minutes, seconds = (int(group) for group in match.groups())
    return 3600 * hours + 60 * minutes + seconds


def parse_stage_cpu(text):
    """CPU seconds (user and system) of one stage from the time line that closes its log."""
    found = re.findall(r"CPU time: user ([\d.]+) sys ([\d.]+)", text)
    if len(found) != 1:
        raise FlowError(f"a stage log holds {len(found)} CPU time lines, not one")
    return float(found[0][0]) + float(found[0][1])


def stage_cpu(logs, reached):
    """CPU seconds of each stage that the run reached, from the flow's stage logs."""
    cpu = {}
    for stage, prefix in STAGES[:reached]:
        paths = sorted(Path(logs).glob(f"{prefix}*.log"))
        if not paths:
            raise FlowError(f"no {stage} log in {logs}")
        cpu[stage] = sum(parse_stage_cpu(path.read_text(errors="replace")) for path in paths)
    return cpu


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


def time_block(variables, odb, spef, log):
    """Slacks, cell count and area of a block at both corners, from extracted or placement wires."""
    env = dict(os.environ, **variables, SITAD_ODB=str(odb), SITAD_SDC=str(SDC))
    env.pop("SITAD_SPEF", None)
    if spef is not None:
        env["SITAD_SPEF"] = str(spef)
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads",
                                 str(THREADS), str(TIMING_SCRIPT)],
                                stdout=stream, stderr=subprocess.STDOUT, env=env)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"timing failed with exit code {result.returncode}, see {log}")
    cells, area = parse_cells(text)
    return {"slacks": parse_slacks(text), "cells": cells, "area": area}


def run(run_dir):
    """Take the logic to the clock tree, time it, and route and time it again if it holds."""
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

    # Synthesise, place and build the tree with its setup and hold repair
    note(f"synthesis to the clock tree in {run_dir} (openroad -threads {THREADS})")
    make(flow_home, run_dir, ["cts"], run_dir / "flow_cts.log")
    variables = parse_variables(make(flow_home, run_dir,
                                     [f"print-{name}" for name in PLATFORM_VARIABLES],
                                     run_dir / "variables.log"))

    # Time the block after the tree with placement parasitics
    note("timing the block after the clock tree at the slow and fast corners")
    placed = time_block(variables, results / "4_cts.odb", None, run_dir / "timing_cts.log")
    figures = {"placed": placed, "routed": None, "passes": None}
    if min(placed["slacks"].values()) < 0:
        figures["cpu"] = stage_cpu(logs, 4)
        return figures

    # Route, fill and count the router's violations
    note("global and detailed routing")
    make(flow_home, run_dir, ["route"], run_dir / "flow_route.log")
    violations = parse_drc_report(read_file(reports / "5_route_drc.rpt", "the router's DRC report"))
    route_log = read_file(logs / "5_2_route.log", "the router's log")
    logged = parse_router_log(route_log)
    if logged != violations:
        raise FlowError(f"the router's log counts {logged} violations, its report {violations}")
    figures["passes"] = parse_router_passes(route_log)
    if figures["passes"][-1][0] != violations:
        raise FlowError(f"the router's last pass counts {figures['passes'][-1][0]} violations, "
                        f"its report {violations}")
    figures["pin_access"] = parse_pin_access(read_file(logs / "5_1_grt.log",
                                                       "the global router's log"))

    # Time the routed block at both corners from its extraction
    note("timing the routed block at the slow and fast corners")
    figures["routed"] = time_block(variables, results / "5_route.odb", run_dir / "5_route.spef",
                                   run_dir / "timing_route.log")
    figures["violations"] = violations
    figures["cpu"] = stage_cpu(logs, len(STAGES))
    return figures


def print_slacks(slacks, stage):
    for (check, corner), value in sorted(slacks.items()):
        note(f"{check} slack at {corner} {stage}: {value:.1f} ps")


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

    # Report the stages' CPU and the router's passes
    note("CPU by stage: " + ", ".join(f"{stage} {seconds:.0f} s"
                                       for stage, seconds in figures["cpu"].items()))
    if figures["passes"]:
        note(f"pin access in global routing: {figures['pin_access']} s")
    for number, (count, seconds) in enumerate(figures["passes"] or []):
        note(f"router pass {number}: {count} violations after {seconds} s")

    # Report the slacks, before routing alone when the block stopped after the tree
    placed = figures["placed"]
    routed = figures["routed"]
    print_slacks(placed["slacks"], "after the clock tree (placement parasitics)")
    if routed is None:
        note("setup or hold fails after the clock tree, which routing cannot mend, so the block "
             "was not routed")
        note("setup_slack_ps and hold_slack_ps come from the block after the clock tree with "
             "placement parasitics, before routing")
        note("route_violations is not printed, because nothing was routed, so its row fails")
        final = placed
    else:
        print_slacks(routed["slacks"], "after routing (extracted)")
        final = routed
    worst = worst_slacks(final["slacks"])
    report("setup_slack_ps", worst["setup"][0])
    report("hold_slack_ps", worst["hold"][0])
    if routed is not None:
        report("route_violations", figures["violations"])
    report("cells", final["cells"])
    report("area_um2", final["area"])
    report("cpu_s", usage.ru_utime + usage.ru_stime)
    report("wall_s", wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
