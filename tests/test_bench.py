"""Bench output as signoff reads it."""

import io
import sys

from sitad import bench


def test_report_and_note_reach_the_real_stdout_past_a_redirect(monkeypatch):
    print("printing a figure and a note with stdout redirected")
    real = io.StringIO()
    monkeypatch.setattr(sys, "__stdout__", real)
    monkeypatch.setattr(sys, "stdout", io.StringIO())
    bench.report("dnl_lsb", 0.40529)
    bench.note("worst at seed 2")
    assert real.getvalue() == "dnl_lsb = 0.40529\n# worst at seed 2\n"
