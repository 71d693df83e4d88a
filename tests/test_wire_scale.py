"""Wire scale of a run"""

from types import SimpleNamespace

import pytest

from sitad import behavioural as bh
from sitad import cases, dco, divider, jitter, loop, spice, switch, tdc
from test_loop import FIT, TIMING

ROOT = spice.ROOT
CONTEXT = SimpleNamespace(header="* tt\n.param vdd=0.7\n", netlist="* cells\n", vdd=0.7,
                          corner="tt")


def wire_lines(deck):
    return [line for line in deck.splitlines() if "wire_scale=" in line and
            line.startswith(".param")]


def writers():
    """Every deck writer that sets the wire scale of the IP's own nets, by name."""
    found = switch.subcircuits((ROOT / "circuits" / "dco.sp").read_text())
    return {
        "code_deck": lambda: dco.code_deck("* header\n", "* netlist\n", 9, 3, 1.5),
        "bare_ring_deck": lambda: dco.bare_ring_deck("* header", 120e-15),
        "chain_deck": lambda: divider.chain_deck(CONTEXT, 13, 10e-9, f_osc=6.5e9,
                                                 ref_first=2e-9),
        "pair_deck": lambda: tdc.pair_deck(CONTEXT, [0.0], "pair", lead=False)[0],
        "noise_deck": lambda: jitter.noise_deck(CONTEXT, 19, 39, [(0.1, 0.35, 0.6)], 1e6),
        "ring_deck": lambda: switch.ring_deck(CONTEXT, found, 100e-15),
        "resistance_deck": lambda: switch.resistance_deck(CONTEXT, found, (13,)),
    }


@pytest.fixture
def scale(monkeypatch):
    def set_scale(text):
        if text is None:
            monkeypatch.delenv("SITAD_WIRE_SCALE", raising=False)
        else:
            monkeypatch.setenv("SITAD_WIRE_SCALE", text)
    return set_scale


@pytest.mark.parametrize("text, value", [(None, 1), ("1", 1), ("2", 2), ("1.5", 1.5),
                                         ("2e0", 2)])
def test_scale_from_the_environment(scale, text, value):
    print(f"SITAD_WIRE_SCALE={text!r} gives {value}")
    scale(text)
    assert spice.wire_scale() == value
    assert str(spice.wire_scale()) == str(value)


@pytest.mark.parametrize("text", ["", " ", "two", "2x", "0", "-2", "inf", "nan", "1,5"])
def test_garbled_scale_fails(scale, text):
    print(f"SITAD_WIRE_SCALE={text!r} must fail")
    scale(text)
    with pytest.raises(ValueError, match="SITAD_WIRE_SCALE"):
        spice.wire_scale()


def test_given_scale_wins_over_the_environment(scale):
    print("a sweep's own scale stands, whatever the run's scale")
    scale("2")
    assert spice.wire_scale(1) == 1
    deck = dco.code_deck("* header\n", "* netlist\n", 0, 0, 1.5, wire_scale=1)
    assert wire_lines(deck) == [".param mismatch=0 wire_scale=1"]
    scale("nan")
    assert spice.wire_scale(2) == 2


@pytest.mark.parametrize("text, value", [(None, "1"), ("2", "2"), ("1.5", "1.5")])
def test_every_deck_carries_the_run_scale(scale, text, value):
    scale(text)
    for name, write in writers().items():
        print(f"{name} under SITAD_WIRE_SCALE={text!r}")
        lines = wire_lines(write())
        assert len(lines) == 1, name
        assert lines[0].split("wire_scale=")[1].split()[0] == value, name


def test_every_deck_fails_on_a_garbled_scale(scale):
    scale("double")
    for name, write in writers().items():
        print(f"{name} under SITAD_WIRE_SCALE='double' must fail")
        with pytest.raises(ValueError, match="SITAD_WIRE_SCALE"):
            write()


def test_loop_decks_carry_the_run_scale(scale):
    scale("2")
    print("transistor and settling loop decks under SITAD_WIRE_SCALE=2")
    ctx = spice.Context("tt", workdir=ROOT / "runs" / "loop" / "tests")
    ring = bh.ring_params(FIT, 19, 39, loop.DCO_START)
    params = bh.core_params(ring, bh.divider_params(TIMING, loop.M, cref_ff=0.1))
    plan = loop.run_plan(153.8e-12, 15.3, 40e-12, loop.TRANSISTOR_EDGES)
    transistor = loop.loop_deck(ctx, "transistor", 19, 39, plan, "t.raw")
    settling = loop.loop_deck(ctx, "settling", 19, 39, plan, "s.raw", params)
    assert ".param wire_scale=2 mismatch=0" in transistor.splitlines()
    assert ".param wire_scale=2 mismatch=0" in settling.splitlines()
    scale(None)
    assert ".param wire_scale=1 mismatch=0" in loop.loop_deck(
        ctx, "transistor", 19, 39, plan, "t.raw").splitlines()


def test_block_records_refuse_a_doubled_wire_load(scale, tmp_path):
    print("make cases must not record wire_scale 2 blocks under the wire_scale 1 digest")
    scale("2")
    with pytest.raises(cases.RecordError, match="wire_scale"):
        cases.generate("tt", folder=tmp_path, workdir=tmp_path / "run")
    assert not list(tmp_path.glob("*.json"))
