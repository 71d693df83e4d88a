"""Counted work of ngspice runs: time points, devices and their sum"""

import concurrent.futures
import multiprocessing
import re
import subprocess

import pytest

from sitad import dco, spice

TRANSIENT_LOG = """Circuit: * rc
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 4029
Accepted timepoints = 4029
No. of Data Rows : 2017
Accepted timepoints = 6046
Reset re-loads circuit * rc
Accepted timepoints = 0
No. of Data Rows : 2017
Accepted timepoints = 2017
No. of Data Rows : 1
Accepted timepoints = 2017
No. of Data Rows : 61
No. of Data Rows : 1
Accepted timepoints = 2017
ngspice-45 done
"""

SMALL = """* two levels and a repeated instance
.include "{cells}"
.subckt pair a b vss vdd
Nn b a vss vss nmos_lvt l=20n nfin=2
Np b a vdd vdd pmos_lvt
+ l=20n nfin=2 $ continued
.ends pair
.subckt chain a b vss vdd params: stages=2
Xfirst a m vss vdd pair
Xsecond m b vss vdd pair
Nkeep m vss vss vss nmos_lvt l=20n nfin=1
.ends chain
Xone in mid 0 vdd chain stages = 3
Xtwo mid out 0 vdd chain
Xthree out end 0 vdd cell
* Nnot a device, only a comment
Rload end 0 1k
Cload end 0 1f
.control
Nalso not a device, inside the control section
tran 1p 1n
.endc
.end
Nafter the end
"""

CELL = """* a library file with one cell
.subckt cell a b vss vdd
Xinner a b vss vdd pair
.ends
"""


def test_points_of_a_known_log():
    print("reading two transients, a reset, an operating point and a noise run")
    # 4029 + 2017, then 2017 after the reset, then 1 and 61 + 1 rows
    assert spice.time_points(TRANSIENT_LOG) == 4029 + 2017 + 2017 + 1 + 62


def test_a_log_without_the_count_fails():
    print("reading a log with no accepted time points")
    text = "\n".join(line for line in TRANSIENT_LOG.splitlines() if "Accepted" not in line)
    with pytest.raises(spice.SimulationError):
        spice.time_points(text)
    with pytest.raises(spice.SimulationError):
        spice.time_points("")


@pytest.mark.parametrize("line", ["Accepted timepoints = 40x9", "Accepted timepoints = ",
                                  "Accepted timepoints = -4", "Accepted timepoints: 4029",
                                  "No. of Data Rows : many"])
def test_a_garbled_count_fails(line):
    print(f"reading a log with '{line}'")
    text = TRANSIENT_LOG.replace("Accepted timepoints = 4029", line, 1)
    if line.startswith("No."):
        text = TRANSIENT_LOG.replace("No. of Data Rows : 4029", line, 1)
    with pytest.raises(spice.SimulationError):
        spice.time_points(text)


def test_an_analysis_after_the_last_count_fails():
    print("reading a log whose last analysis has no count after it")
    with pytest.raises(spice.SimulationError):
        spice.time_points(TRANSIENT_LOG + "No. of Data Rows : 61\n")
    with pytest.raises(spice.SimulationError):
        spice.time_points("Accepted timepoints = 0\n")


def test_readings_follow_every_analysis_and_reset():
    print("adding readings to a deck with a control section and to one without")
    deck = ("* deck\nr1 a 0 1k\n.control\nset filetype=binary\ntran 1p 1n\nmeas tran x max v(a)"
            "\nreset\n  op\nwrite a.raw\nquit\n.endc\n.end\n")
    lines = spice.with_readings(deck).splitlines()
    after = [lines[index - 1] for index, line in enumerate(lines) if line == spice.READING]
    assert after == ["tran 1p 1n", "reset", "  op"]
    plain = spice.with_readings("* deck\nr1 a 0 1k\n.tran 1p 1n\n.end\n").splitlines()
    assert plain[-2:] == [".option acct", ".end"]


def test_devices_after_expansion(tmp_path):
    print("counting a deck with nested subcircuits, a repeated instance and an include")
    cells = tmp_path / "lib" / "cells.sp"
    cells.parent.mkdir()
    cells.write_text(CELL)
    deck = SMALL.format(cells=cells)
    # Two chains of two pairs and a device each, and one cell of one pair
    assert spice.count_devices(deck, tmp_path) == 2 * (2 * 2 + 1) + 2

    # Include a relative path from the run folder
    (tmp_path / "cells.sp").write_text(CELL)
    assert spice.count_devices(SMALL.format(cells="cells.sp"), tmp_path) == 12


@pytest.mark.parametrize("change, why", [
    (("Xthree out end 0 vdd cell", "Xthree out end 0 vdd nocell"), "an unknown subcircuit"),
    (('.include "{cells}"', '.include "missing.sp"'), "a missing include"),
    (("Xfirst a m vss vdd pair", "Xfirst a m vss vdd chain"), "a subcircuit inside itself"),
    ((".ends chain", ""), "a subcircuit that never ends"),
    ((".ends pair", ".ends pair\n.subckt pair a b\n.ends"), "two different definitions"),
])
def test_an_unreadable_deck_fails(tmp_path, change, why):
    print(f"counting a deck with {why}")
    (tmp_path / "cells.sp").write_text(CELL)
    deck = SMALL.replace(*change).format(cells=tmp_path / "cells.sp")
    with pytest.raises(spice.SimulationError):
        spice.count_devices(deck, tmp_path)


def test_devices_match_the_expanded_listing(tmp_path):
    print("counting the DCO deck in Python and in ngspice's expanded listing")
    ctx = spice.Context("tt", workdir=tmp_path)
    deck = dco.code_deck(ctx.header, ctx.netlist, 10, 20, 0.1, raw="code.raw")
    deck = re.sub(r"\.control.*\.endc", ".control\nlisting expand > code.listing\nquit\n.endc",
                  deck, flags=re.S)
    osdi = spice.pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=osdi))
    (tmp_path / "code.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "code.sp"], cwd=tmp_path, check=True, capture_output=True)
    listed = sum(1 for line in (tmp_path / "code.listing").read_text().splitlines()
                 if re.match(r"\s*\d+\s*:\s*n", line, re.I))
    counted = spice.count_devices(deck, tmp_path)
    print(f"{counted} devices counted, {listed} listed")
    assert counted == listed
    assert counted > dco.device_count(spice.ROOT / "circuits" / "dco.sp")


def test_work_sums_points_times_devices_run_by_run():
    print("adding two runs of unequal points and devices")
    _, counts = spice.counted(lambda: (spice.record_work(100, 3), spice.record_work(10, 7)))
    assert counts == {"runs": 2, "points": 110, "point_devices": 100 * 3 + 10 * 7}
    before = spice.work()
    spice.add_work(counts)
    after = spice.work()
    assert {key: after[key] - before[key] for key in after} == counts


RC = """* rc ladder
r1 a b 1k
c1 b 0 1f
r2 b c 1k
c2 c 0 1f
v1 a 0 PULSE(0 1 0 10p 10p 1n 2n) ac 1
.control
set filetype=binary
tran 1p 3n
write rc.raw v(c)
reset
op
noise v(c) v1 lin 5 1meg 1g
quit
.endc
.end
"""


def test_a_run_counts_its_points(tmp_path, monkeypatch):
    print("running a transient, a reset, an operating point and a noise run")
    monkeypatch.setenv("SITAD_SLOTS", str(tmp_path / "slots"))
    job = spice.start(RC, tmp_path, "rc")
    _, counts = spice.counted(spice.finish, job)
    saved = len(spice.read_raw(tmp_path / "rc.raw")["time"])
    print(f"{job['points']} points, {saved} saved time points")
    # Every accepted time point is saved; the operating point is one row and the noise run
    # five frequencies and one integrated row
    assert job["points"] == saved + 1 + 5 + 1
    assert counts == {"runs": 1, "points": job["points"], "point_devices": 0}


def _recorded(points, devices):
    spice.record_work(points, devices)
    return points


def test_work_of_a_worker_process_reaches_its_parent():
    print("recording work in two forked workers")
    context = multiprocessing.get_context("fork")
    spice.record_work(1, 1)
    before = spice.work()
    with concurrent.futures.ProcessPoolExecutor(2, mp_context=context) as pool:
        futures = [pool.submit(spice.counted, _recorded, points, 4) for points in (30, 50)]
        for future in futures:
            _, counts = future.result()
            spice.add_work(counts)
    after = spice.work()
    assert {key: after[key] - before[key] for key in after} == \
        {"runs": 2, "points": 80, "point_devices": 320}


def test_pools_follow_the_cores(monkeypatch):
    print("sizing pools for one, two and eight cores")
    monkeypatch.delenv("SITAD_SLOT_COUNT", raising=False)
    for cores, expected in ((1, 1), (2, 2), (8, 3)):
        monkeypatch.setattr(spice.os, "sched_getaffinity", lambda _, cores=cores: set(range(cores)))
        assert spice.worker_count(3) == expected
