"""Bench output as signoff reads it."""

import io
import sys

import pytest

from sitad import bench


def test_report_and_note_reach_the_real_stdout_past_a_redirect(monkeypatch):
    print("printing a figure and a note with stdout redirected")
    real = io.StringIO()
    monkeypatch.setattr(sys, "__stdout__", real)
    monkeypatch.setattr(sys, "stdout", io.StringIO())
    bench.report("dnl_lsb", 0.40529)
    bench.note("worst at seed 2")
    assert real.getvalue() == "dnl_lsb = 0.40529\n# worst at seed 2\n"


def test_work_prints_runs_points_and_point_devices(monkeypatch):
    print("printing a known count of ngspice work")
    real = io.StringIO()
    monkeypatch.setattr(sys, "__stdout__", real)
    bench.report_work({"runs": 3, "points": 5000, "point_devices": 2_500_000_000})
    lines = [line for line in real.getvalue().splitlines() if not line.startswith("#")]
    assert lines == ["spice_runs = 3", "spice_points = 5000", "spice_point_devices_e6 = 2500"]


@pytest.mark.parametrize("counts", [{"runs": 0, "points": 0, "point_devices": 0},
                                    {"runs": 2, "points": 400, "point_devices": 0},
                                    {"runs": 2, "points": 400}])
def test_work_of_nothing_or_of_a_garbled_count_fails(monkeypatch, counts):
    print(f"printing the work {counts}")
    monkeypatch.setattr(sys, "__stdout__", io.StringIO())
    with pytest.raises((ValueError, KeyError)):
        bench.report_work(counts)


def test_cycles_sum_every_result(monkeypatch):
    print("summing the reference cycles of two model runs")
    real = io.StringIO()
    monkeypatch.setattr(sys, "__stdout__", real)
    assert bench.report_cycles([{"reference_cycles": 1200}, {"reference_cycles": 34}]) == 1234
    assert real.getvalue() == "reference_cycles = 1234\n"
    with pytest.raises(ValueError):
        bench.report_cycles([{"reference_cycles": 1200}, {"lock_time_s": 1e-6}])
    with pytest.raises(ValueError):
        bench.report_cycles([])
