"""spice.run: the CPU it reports and its refusals."""

import concurrent.futures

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


def test_cpu_is_the_runs_own_beside_another(tmp_path):
    print("running two equal decks side by side")
    deck = ladder(400, "40n")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(spice.run, deck, tmp_path / name, name) for name in ("a", "b")]
        cpus = sorted(run.result()[1] for run in runs)
    print(f"CPU {cpus[0]:.2f} and {cpus[1]:.2f} s")

    # The run that ends second would count both if it read every finished child
    assert cpus[0] > 0.2
    assert cpus[1] < 1.5 * cpus[0]


def test_an_ngspice_error_raises(tmp_path):
    print("running a deck with an unknown device")
    deck = "* bad\nq1 a b c nomodel\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "bad")
