"""Bench output."""

import sys

from sitad import spice


def report(name, value):
    """Print one figure as signoff reads it, past any redirection of stdout."""
    print(f"{name} = {value:.6g}", file=sys.__stdout__, flush=True)


def note(text):
    print(f"# {text}", file=sys.__stdout__, flush=True)


def report_work(counts=None):
    """Print the work of this process's ngspice runs: the runs, their time points, and time
    points times devices summed run by run, in units of 1e6. A bench that counted no run or
    no device raises, because a budget would pass its zero."""
    counts = spice.work() if counts is None else counts
    if counts["runs"] <= 0 or counts["points"] <= 0 or counts["point_devices"] <= 0:
        raise ValueError(f"no ngspice work was counted ({counts})")
    note("ngspice work: accepted time points (rows of an operating point or a .noise) times "
         "the BSIM-CMG devices of each run after subcircuit expansion, summed over the runs")
    report("spice_runs", counts["runs"])
    report("spice_points", counts["points"])
    report("spice_point_devices_e6", counts["point_devices"] / 1e6)


def report_cycles(results, name="reference_cycles"):
    """Print the reference cycles that the model's runs simulated, each result's own count
    summed. A result without its count, or a total of none, raises."""
    missing = [index for index, result in enumerate(results) if "reference_cycles" not in result]
    if missing:
        raise ValueError(f"model results {missing} give no reference cycles")
    total = sum(int(result["reference_cycles"]) for result in results)
    if total <= 0:
        raise ValueError("the model simulated no reference cycle")
    report(name, total)
    return total
