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


def test_router_log_gives_the_last_count():
    print("reading the last violation count of the router log fixture")
    assert flow.parse_router_log((CASES / "flow_route.log").read_text()) == 3


@pytest.mark.parametrize("old", ["Complete detail routing", "Number of violations"])
def test_router_log_fails_when_cut(old):
    text = (CASES / "flow_route.log").read_text().replace(old, "")
    with pytest.raises(flow.FlowError):
        flow.parse_router_log(text)


def test_variables_are_read_from_print_lines():
    text = ("make: Entering directory '/opt/orfs/flow'\n"
            "SLOW_LIB_FILES: /lib/a_SS.lib /lib/b_SS.lib\n"
            "FAST_LIB_FILES: /lib/a_FF.lib\n"
            "RCX_RULES: /rules/rcx.rules\n")
    assert flow.parse_variables(text) == {"SLOW_LIB_FILES": "/lib/a_SS.lib /lib/b_SS.lib",
                                          "FAST_LIB_FILES": "/lib/a_FF.lib",
                                          "RCX_RULES": "/rules/rcx.rules"}
    with pytest.raises(flow.FlowError):
        flow.parse_variables(text.replace("RCX_RULES: /rules/rcx.rules", "RCX_RULES: "))


def test_bench_fails_without_the_flow(monkeypatch, tmp_path, capfd):
    print("running the bench with FLOW_HOME unset")
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["--run-dir", str(tmp_path / "run")]) == 1
    assert "setup_slack_ps" not in capfd.readouterr().out
