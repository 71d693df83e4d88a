"""spice.run: the CPU it reports and its refusals."""

import concurrent.futures
import os

import pytest

from sitad import spice

RC = """* rc ladder
{chain}
vin n0 0 PULSE(0 1 0 10p 10p 1n 2n)
.control
tran 1p {stop} 0 1p
.endc
.end
"""


def ladder(stages, stop):
    chain = "\n".join(f"r{k} n{k} n{k + 1} 1k\nc{k} n{k + 1} 0 1f" for k in range(stages))
    return RC.format(chain=chain, stop=stop)


def test_cpu_is_the_runs_own_beside_another(tmp_path, monkeypatch):
    print("running two equal decks side by side")
    monkeypatch.setenv("SITAD_SLOTS", str(tmp_path / "slots"))
    monkeypatch.setenv("SITAD_SLOT_COUNT", "2")
    deck = ladder(400, "40n")
    jobs = [spice.start(deck, tmp_path / name, name) for name in ("a", "b")]
    spans = [spice.finish(job)[1:] for job in jobs]
    print(f"CPU and wall {[(round(cpu, 2), round(wall, 2)) for cpu, wall in spans]}")

    # One ngspice can't use more CPU than its wall time, while the run that ends second would
    # read about twice its wall if it counted the other's CPU too
    for cpu, wall in spans:
        assert 0.2 < cpu <= 1.1 * wall + 0.2


def test_an_ngspice_error_raises(tmp_path):
    print("running a deck with an unknown device")
    deck = "* bad\nq1 a b c nomodel\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "bad")


def test_one_slot_runs_one_simulation_at_a_time(tmp_path, monkeypatch):
    print("running two decks side by side with one slot")
    monkeypatch.setenv("SITAD_SLOTS", str(tmp_path / "slots"))
    monkeypatch.setenv("SITAD_SLOT_COUNT", "1")
    deck = ladder(400, "20n")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(spice.start, deck, tmp_path / name, name) for name in ("a", "b")]
        first = jobs[0].result() if jobs[0].done() else None
        started = [job.result() for job in jobs]
    ends = []
    for job in sorted(started, key=lambda job: job["begun"]):
        _, _, wall = spice.finish(job)
        ends.append((job["begun"], job["begun"] + wall))
    print(f"spans {[(round(b, 2), round(e, 2)) for b, e in ends]}")
    assert first is None or first in started

    # The second began only once the first ngspice had exited and freed the slot
    assert ends[1][0] >= ends[0][1] - 0.05


def test_a_slot_frees_when_its_simulation_ends(tmp_path, monkeypatch):
    print("taking the only slot after a run")
    monkeypatch.setenv("SITAD_SLOTS", str(tmp_path / "slots"))
    monkeypatch.setenv("SITAD_SLOT_COUNT", "1")
    spice.run(ladder(4, "1n"), tmp_path / "a", "a")
    descriptor = spice.take_slot(poll=0.01)
    try:
        assert descriptor >= 0
    finally:
        os.close(descriptor)
