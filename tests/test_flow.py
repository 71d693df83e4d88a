"""Parsers of the logic flow's reports."""

from pathlib import Path

import pytest

from sitad import flow

CASES = Path(__file__).resolve().parent / "cases"


def timing_text():
    return (CASES / "flow_timing.log").read_text()


def test_slacks_read_every_check_and_corner():
    print("reading the slacks of the timing fixture")
    slacks = flow.parse_slacks(timing_text())
    assert slacks == {("setup", "slow"): -3412.507, ("hold", "slow"): 21.340,
                      ("setup", "fast"): -905.118, ("hold", "fast"): 12.075}


def test_worst_slack_is_taken_from_either_corner():
    print("picking the worst slack with the corners' figures in both orders")
    worst = flow.worst_slacks(flow.parse_slacks(timing_text()))
    assert worst == {"setup": (-3412.507, "slow"), "hold": (12.075, "fast")}

    swapped = (timing_text().replace("slow", "other").replace("fast", "slow")
               .replace("other", "fast"))
    worst = flow.worst_slacks(flow.parse_slacks(swapped))
    assert worst == {"setup": (-3412.507, "fast"), "hold": (12.075, "slow")}


@pytest.mark.parametrize("old, new", [
    ("sitad slack hold fast 12.075\n", ""),
    ("hold fast 12.075", "hold fast INF"),
    ("hold fast 12.075", "hold fast 1e+30"),
    ("hold fast 12.075", "hold fast nan"),
    ("hold fast 12.075", "hold fast"),
    ("hold fast 12.075", "hold typical 12.075"),
    ("hold fast 12.075", "hold slow 12.075"),
])
def test_slacks_fail_on_a_missing_or_garbled_line(old, new):
    print(f"replacing {old.strip()!r} with {new.strip()!r}")
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(timing_text().replace(old, new))


def test_slacks_fail_on_an_empty_log():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("")


def test_cells_and_area():
    print("reading the cell count and area of the timing fixture")
    assert flow.parse_cells(timing_text()) == (7012, 912.44)


@pytest.mark.parametrize("old, new", [
    ("sitad area 912.440\n", ""),
    ("sitad cells 7012\n", ""),
    ("cells 7012", "cells 0"),
    ("cells 7012", "cells 7012.5"),
    ("area 912.440", "area -"),
    ("area 912.440", "area 912.440 um2"),
    ("sitad area 912.440\n", "sitad area 912.440\nsitad area 1.0\n"),
])
def test_cells_fail_on_a_missing_or_garbled_line(old, new):
    print(f"replacing {old.strip()!r} with {new.strip()!r}")
    with pytest.raises(flow.FlowError):
        flow.parse_cells(timing_text().replace(old, new))


def test_drc_report_counts_its_violations():
    print("counting the violations of the DRC report fixture")
    assert flow.parse_drc_report((CASES / "flow_drc.rpt").read_text()) == 3


def test_empty_drc_report_counts_none():
    assert flow.parse_drc_report("") == 0


@pytest.mark.parametrize("text", [
    "routing finished\n",
    "violation type: Short\n\tsrcs: net:_1_ net:_2_\n",
])
def test_drc_report_fails_when_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(text)


def route_text():
    return (CASES / "flow_route.log").read_text()


def test_router_log_gives_the_last_count():
    print("reading the last violation count of the router log fixture")
    assert flow.parse_router_log(route_text()) == 3


def test_router_passes_give_each_count_and_cpu_time():
    print("reading each pass of the router log fixture")
    assert flow.parse_router_passes(route_text()) == [(412, 338), (37, 4031), (3, 12)]


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 37.", ""),
    ("cpu time = 00:00:12, elapsed", "elapsed"),
    ("Start 1st optimization", "Start 3rd optimization"),
    ("Start 0th optimization iteration.", ""),
    ("Start 2nd guides tiles iteration.", "Start 1st guides tiles iteration."),
])
def test_router_passes_fail_when_garbled(old, new):
    print(f"replacing {old!r} with {new!r}")
    assert old in route_text()
    with pytest.raises(flow.FlowError):
        flow.parse_router_passes(route_text().replace(old, new))


def test_router_passes_fail_without_a_pass():
    with pytest.raises(flow.FlowError):
        flow.parse_router_passes("[INFO DRT-0198] Complete detail routing.\n")


def test_pin_access_cpu_time():
    print("reading the pin access time of the router log fixture")
    assert flow.parse_pin_access(route_text()) == 94
    with pytest.raises(flow.FlowError):
        flow.parse_pin_access(route_text().replace("Complete pin access.", "Complete"))


def test_stage_cpu_adds_user_and_system_time():
    line = ("Elapsed time: 0:26.84[h:]min:sec. CPU time: user 26.50 sys 0.91 (102%). "
            "Peak memory: 189784KB.\n")
    assert flow.parse_stage_cpu("OpenROAD 26Q2\n" + line) == pytest.approx(27.41)
    with pytest.raises(flow.FlowError):
        flow.parse_stage_cpu("OpenROAD 26Q2\n")
    with pytest.raises(flow.FlowError):
        flow.parse_stage_cpu(line + line)
    with pytest.raises(flow.FlowError):
        flow.parse_stage_cpu(line.replace("sys 0.91", "sys -"))


def write_stage_logs(folder, names_and_seconds):
    folder.mkdir(parents=True, exist_ok=True)
    for name, seconds in names_and_seconds:
        (folder / name).write_text(f"Elapsed time: 0:01.00[h:]min:sec. CPU time: user {seconds} "
                                   "sys 0.00 (99%). Peak memory: 1KB.\n")


def test_stage_cpu_sums_the_logs_of_each_stage(tmp_path):
    print("adding up the logs of each stage to the clock tree")
    write_stage_logs(tmp_path, [("1_1_yosys_canonicalize.log", 1), ("1_2_yosys.log", 20),
                                ("1_synth.log", 3), ("2_1_floorplan.log", 5),
                                ("2_4_floorplan_pdn.log", 7), ("3_3_place_gp.log", 40),
                                ("4_1_cts.log", 50)])
    assert flow.stage_cpu(tmp_path, 4) == {"synthesis": 24, "floorplan": 12, "placement": 40,
                                           "clock tree": 50}
    with pytest.raises(flow.FlowError):
        flow.stage_cpu(tmp_path, len(flow.STAGES))
    (tmp_path / "3_3_place_gp.log").write_text("killed\n")
    with pytest.raises(flow.FlowError):
        flow.stage_cpu(tmp_path, 4)


def block(setup_slow, setup_fast, hold_slow, hold_fast, cells=4000, area=500.0):
    return {"slacks": {("setup", "slow"): setup_slow, ("setup", "fast"): setup_fast,
                       ("hold", "slow"): hold_slow, ("hold", "fast"): hold_fast},
            "cells": cells, "area": area}


def printed(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_bench_stops_after_the_tree_on_negative_slack(monkeypatch, capfd):
    print("running the bench on a block that misses setup after the tree")
    stopped = {"placed": block(-222.0, 150.0, 40.0, 18.0, cells=4100), "routed": None,
               "passes": None, "cpu": {"synthesis": 20.0, "clock tree": 40.0}}
    monkeypatch.setattr(flow, "run", lambda run_dir: stopped)
    assert flow.main(["--run-dir", "unused"]) == 0
    out = capfd.readouterr().out
    figures = printed(out)
    assert figures["setup_slack_ps"] == -222.0
    assert figures["hold_slack_ps"] == 18.0
    assert figures["cells"] == 4100
    assert "route_violations" not in figures
    assert "before routing" in out and "not routed" in out


def test_bench_prints_the_routed_figures(monkeypatch, capfd):
    print("running the bench on a routed block, whose figures differ from the placed ones")
    routed = {"placed": block(55.0, 190.0, 44.0, 20.0, cells=4100),
              "routed": block(63.0, 191.0, 44.0, 22.0, cells=4101, area=520.0),
              "passes": [(1763, 338), (0, 29)], "pin_access": 94, "violations": 0,
              "cpu": {"synthesis": 20.0, "detailed routing": 900.0}}
    monkeypatch.setattr(flow, "run", lambda run_dir: routed)
    assert flow.main(["--run-dir", "unused"]) == 0
    out = capfd.readouterr().out
    figures = printed(out)
    assert figures["setup_slack_ps"] == 63.0
    assert figures["hold_slack_ps"] == 22.0
    assert figures["route_violations"] == 0
    assert figures["cells"] == 4101 and figures["area_um2"] == 520.0
    assert "router pass 0: 1763 violations after 338 s" in out


@pytest.mark.parametrize("old", ["Complete detail routing", "Number of violations"])
def test_router_log_fails_when_cut(old):
    text = route_text().replace(old, "")
    with pytest.raises(flow.FlowError):
        flow.parse_router_log(text)


def test_variables_are_read_from_print_lines():
    text = ("make: Entering directory '/opt/orfs/flow'\n"
            "SLOW_LIB_FILES: /lib/a_SS.lib /lib/b_SS.lib\n"
            "FAST_LIB_FILES: /lib/a_FF.lib\n"
            "RCX_RULES: /rules/rcx.rules\n"
            "SET_RC_TCL: /platform/setRC.tcl\n")
    assert flow.parse_variables(text) == {"SLOW_LIB_FILES": "/lib/a_SS.lib /lib/b_SS.lib",
                                          "FAST_LIB_FILES": "/lib/a_FF.lib",
                                          "RCX_RULES": "/rules/rcx.rules",
                                          "SET_RC_TCL": "/platform/setRC.tcl"}
    with pytest.raises(flow.FlowError):
        flow.parse_variables(text.replace("RCX_RULES: /rules/rcx.rules", "RCX_RULES: "))


def test_bench_fails_without_the_flow(monkeypatch, tmp_path, capfd):
    print("running the bench with FLOW_HOME unset")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--run-dir", str(tmp_path / "run")]) == 1
    assert "setup_slack_ps" not in capfd.readouterr().out
