"""Coarse switch bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from sitad import junction, spice, switch
from sitad.measure import MeasurementError

from raw_files import write_raw

ROOT = Path(__file__).resolve().parent.parent
DCO = (ROOT / "circuits" / "dco.sp").read_text()


def square(period, stop, vdd=0.7, step=0.1e-12, edge=20e-12):
    """A trapezoid clock with linear edges, starting low."""
    time = np.arange(0, stop, step)
    phase = (time % period) / period
    rise = edge / period
    wave = np.interp(phase, [0, 0.25, 0.25 + rise, 0.75, 0.75 + rise, 1.0],
                     [0, 0, 1, 1, 0, 0])
    return time, vdd * wave


# Ring period

def test_ring_period_reads_a_known_clock():
    print("checking a 6.5 GHz clock and one twice as fast")
    period = 1 / 6.5e9
    time, wave = square(period, 12 * period)
    assert switch.ring_period(time, wave, 0.7, 2 * period) == pytest.approx(period, rel=1e-6)
    time, wave = square(period / 2, 12 * period)
    assert switch.ring_period(time, wave, 0.7, 2 * period) == pytest.approx(period / 2, rel=1e-6)


def test_ring_period_skips_the_settle_time():
    print("checking that a slow start before the settle time is left out")
    period = 150e-12
    slow, wave_slow = square(2 * period, 4 * period)
    fast, wave_fast = square(period, 10 * period)
    time = np.concatenate([slow, fast + 4 * period + 0.1e-12])
    wave = np.concatenate([wave_slow, wave_fast])
    assert switch.ring_period(time, wave, 0.7, 4 * period) == pytest.approx(period, rel=1e-6)


def test_ring_period_refuses_a_drifting_ring():
    print("checking that a period moving by 1e-3 over the window fails")
    period = 150e-12
    edges = period * np.cumsum(1 + 1e-3 * np.arange(12) / 12)
    time = np.arange(0, edges[-1] + period, 0.1e-12)
    wave = 0.7 * (np.interp(time, edges, np.arange(len(edges))) % 1 > 0.5)
    with pytest.raises(MeasurementError, match="still moves"):
        switch.ring_period(time, wave, 0.7, 0.0)


def test_ring_period_needs_the_window():
    print("checking that too few periods after the settle time fail")
    period = 150e-12
    time, wave = square(period, 8 * period)
    with pytest.raises(MeasurementError, match="rising edges"):
        switch.ring_period(time, wave, 0.7, 3 * period)


def test_ring_period_refuses_a_stopped_ring():
    print("checking a flat wave")
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasurementError):
        switch.ring_period(time, np.full_like(time, 0.35), 0.7, 0.0)


def test_read_period_from_a_written_run(tmp_path):
    print("checking a written run, a missing one and a garbled one")
    period = 1 / 6.5e9
    time, wave = square(period, 11 * period)
    write_raw(tmp_path / "ring.raw", {"time": time, "v(r1)": wave})
    assert switch.read_period(tmp_path / "ring.raw", 0.7) == pytest.approx(period, rel=1e-6)
    with pytest.raises(FileNotFoundError):
        switch.read_period(tmp_path / "none.raw", 0.7)
    (tmp_path / "bad.raw").write_bytes((tmp_path / "ring.raw").read_bytes()[:400])
    with pytest.raises(ValueError):
        switch.read_period(tmp_path / "bad.raw", 0.7)
    write_raw(tmp_path / "other.raw", {"time": time, "v(r2)": wave})
    with pytest.raises(MeasurementError, match="v\\(r1\\)"):
        switch.read_period(tmp_path / "other.raw", 0.7)


def test_read_period_refuses_non_finite_samples(tmp_path):
    print("checking a run with a NaN sample")
    period = 1 / 6.5e9
    time, wave = square(period, 11 * period)
    wave[500] = np.nan
    write_raw(tmp_path / "ring.raw", {"time": time, "v(r1)": wave})
    with pytest.raises(MeasurementError):
        switch.read_period(tmp_path / "ring.raw", 0.7)


# Load search

@pytest.mark.parametrize("order", [1, -1])
def test_secant_finds_the_load_on_a_line(order):
    print(f"checking the secant with its points in order {order}")
    points = [(100e-15, 100e-12 + 0.5e-12 * 100), (200e-15, 100e-12 + 0.5e-12 * 200)][::order]
    target = 100e-12 + 0.5e-12 * 130
    assert switch.secant(points, target) == pytest.approx(130e-15, rel=1e-9)


def test_secant_refuses_a_falling_period_or_one_load():
    print("checking a period that falls with the load and two runs at one load")
    with pytest.raises(MeasurementError, match="grow"):
        switch.secant([(100e-15, 2e-10), (200e-15, 1e-10)], 1.5e-10)
    with pytest.raises(MeasurementError, match="grow"):
        switch.secant([(100e-15, 1e-10), (100e-15, 2e-10)], 1.5e-10)
    with pytest.raises(MeasurementError, match="finite"):
        switch.secant([(100e-15, math.nan), (200e-15, 2e-10)], 1.5e-10)
    with pytest.raises(MeasurementError, match="two runs"):
        switch.secant([(100e-15, 1e-10)], 1.5e-10)


# On-resistance

@pytest.mark.parametrize("ohms", [100.0, 50.0, 400.0])
def test_on_resistance_of_a_known_resistor(ohms):
    print(f"checking a {ohms:g} ohm resistor")
    volts = switch.PROBE_VOLTS
    assert switch.on_resistance(-volts / ohms, volts / ohms) == pytest.approx(ohms, rel=1e-12)


def test_on_resistance_refuses_swapped_or_missing_currents():
    print("checking swapped signs and a NaN current")
    volts = switch.PROBE_VOLTS
    with pytest.raises(MeasurementError):
        switch.on_resistance(volts / 100, -volts / 100)
    with pytest.raises(MeasurementError):
        switch.on_resistance(math.nan, volts / 100)


@pytest.mark.quick
def test_known_resistors_through_ngspice(tmp_path):
    print("checking 100 and 400 ohm resistors in an ngspice operating point")
    ctx = spice.Context("tt", workdir=tmp_path)
    deck = ["* Known resistors", ctx.header]
    for ohms in (100, 400):
        for sign, side in ((1, "p"), (-1, "m")):
            deck += [f"Vd{ohms}{side} d{ohms}{side} 0 {sign * switch.PROBE_VOLTS:g}",
                     f"R{ohms}{side} d{ohms}{side} 0 {ohms}"]
    deck += [".control", "set filetype=binary", "op", "write on.raw", "quit", ".endc", ".end", ""]
    spice.run("\n".join(deck), tmp_path, "on")
    found = switch.read_resistances(tmp_path / "on.raw", (100, 400))
    assert found[100] == pytest.approx(100, rel=1e-6)
    assert found[400] == pytest.approx(400, rel=1e-6)
    with pytest.raises(MeasurementError, match="vd52p"):
        switch.read_resistances(tmp_path / "on.raw", (52,))
    (tmp_path / "bad.raw").write_bytes((tmp_path / "on.raw").read_bytes()[:300])
    with pytest.raises(ValueError):
        switch.read_resistances(tmp_path / "bad.raw", (100,))


# Weight

def test_weight_of_eight_equal_units_is_one():
    print("checking one unit against eight")
    assert switch.weight(7.5e-15, 60e-15) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("lsb, msb, expected", [(15e-15, 60e-15, 2.0), (7.5e-15, 120e-15, 0.5),
                                               (7.5e-15, 67.5e-15, 8 / 9)])
def test_weight_shows_a_wrong_cell(lsb, msb, expected):
    print(f"checking an LSB step of {lsb * 1e15:g} fF against {msb * 1e15:g} fF")
    assert switch.weight(lsb, msb) == pytest.approx(expected, rel=1e-12)


def test_weight_refuses_a_missing_step():
    print("checking zero, negative and NaN steps")
    for lsb, msb in ((0.0, 60e-15), (7.5e-15, -60e-15), (math.nan, 60e-15)):
        with pytest.raises(MeasurementError):
            switch.weight(lsb, msb)


# Netlist reading

def test_variant_changes_only_the_fins_and_junctions():
    print("checking the 13-fin copy of the coarse unit against the unit")
    found = switch.subcircuits(DCO)
    unit = found["dco_unit"]
    text = switch.variant(found, 13)
    copy = switch.subcircuits(text)["switch_unit_13"]
    assert copy["ports"] == unit["ports"]
    assert len(copy["lines"]) == len(unit["lines"])
    (device,) = switch.devices(copy)
    assert switch.fins(device) == 13
    assert "sqrt(13)" in switch.keyword(device, "delvtrand")
    area, perimeter = junction.junction(13)
    assert float(switch.keyword(device, "adej")) == pytest.approx(area, rel=1e-6)
    assert float(switch.keyword(device, "pdej")) == pytest.approx(perimeter, rel=1e-6)
    others = [words for words in unit["lines"] if words is not switch.devices(unit)[0]]
    assert [words for words in copy["lines"] if words is not device] == others


def test_variant_at_the_chosen_width_is_the_unit():
    print("checking that the copy at the unit's own fins matches it")
    found = switch.subcircuits(DCO)
    nfin = switch.fins(switch.unit_switch(found))
    copy = switch.subcircuits(switch.variant(found, nfin))[switch.variant_name(nfin)]
    (device,) = switch.devices(copy)
    (original,) = switch.devices(found["dco_unit"])
    assert switch.keyword(device, "nfin") == switch.keyword(original, "nfin")
    assert switch.keyword(device, "delvtrand") == switch.keyword(original, "delvtrand")
    for key in junction.KEYS:
        assert float(switch.keyword(device, key)) == pytest.approx(
            float(switch.keyword(original, key)), rel=1e-6)


def test_unit_with_a_wrong_junction_is_refused():
    print("checking a unit whose drain area does not follow its fins")
    text = DCO.replace("adej=4.7736e-14", "adej=2.3868e-14", 1)
    assert text != DCO
    with pytest.raises(switch.NetlistError, match="adej"):
        switch.unit_switch(switch.subcircuits(text))


def test_missing_unit_or_stage_is_refused():
    print("checking a netlist without the coarse unit and one without the ring stage")
    with pytest.raises(switch.NetlistError, match="dco_unit"):
        switch.unit_switch(switch.subcircuits(DCO.replace("dco_unit", "other_unit")))
    with pytest.raises(switch.NetlistError, match="dco_stage"):
        switch.ring_inverter(switch.subcircuits(DCO.replace("dco_stage", "other_stage")))


def test_ring_inverter_is_the_stage_pair():
    print("checking the ring inverter read from the stage")
    nmos, pmos = switch.ring_inverter(switch.subcircuits(DCO))
    assert nmos[5] == "nmos_lvt" and pmos[5] == "pmos_lvt"
    assert switch.fins(nmos) == switch.fins(pmos) == 256
    line = switch.placed(nmos, "Nn1", {"in": "r1", "out": "r2", "vss": "0", "vdd": "vdd"})
    assert line.split()[:5] == ["Nn1", "r2", "r1", "0", "0"]


@pytest.mark.parametrize("cscale", [1.0, 1.1, 0.9])
def test_nominal_capacitance_follows_cscale(cscale):
    print(f"checking the unit's capacitor at cscale {cscale}")
    found = switch.subcircuits(DCO)
    assert switch.nominal_capacitance(found, cscale) == pytest.approx(8.9e-15 * cscale)


def test_garbled_capacitor_is_refused():
    print("checking a unit capacitor without cscale")
    with pytest.raises(switch.NetlistError, match="cscale"):
        switch.nominal_capacitance(switch.subcircuits(DCO.replace("{8.9f*cscale}", "8.9f")), 1)


def test_missing_include_is_refused(tmp_path):
    print("checking an include that names no file")
    with pytest.raises(switch.NetlistError, match="missing"):
        switch.expanded(f'.include "{tmp_path / "none.sp"}"\n')
    (tmp_path / "cell.sp").write_text(".subckt a x\n.ends\n")
    assert ".subckt a x" in switch.expanded('.include "cell.sp"\n', tmp_path)


def test_resistance_deck_holds_each_width_both_ways():
    print("checking the on-resistance deck")
    ctx = spice.Context("tt", workdir=ROOT / "runs" / "test_switch_deck")
    deck = switch.resistance_deck(ctx, switch.subcircuits(DCO), (13, 52))
    for nfin in (13, 52):
        assert f"Vd{nfin}p d{nfin}p 0 0.01" in deck
        assert f"Vd{nfin}m d{nfin}m 0 -0.01" in deck
        assert f"N{nfin}p d{nfin}p gate 0 0 nmos_lvt l=20n nfin={nfin}" in deck


# Known capacitors on the ring

KNOWN = """
.subckt known_small node ctl vss
C1 node vss 3f
.ends
.subckt known_large node ctl vss
C1 node vss 12f
.ends
"""


@pytest.mark.quick
def test_known_capacitors_read_their_value(tmp_path):
    print("checking 3 fF and 12 fF capacitors on the ring at tt")
    ctx = spice.Context("tt", workdir=tmp_path)
    ctx.netlist += KNOWN
    bench = switch.Bench(ctx)
    load, period, slope = bench.operating_point()
    assert 1 / period == pytest.approx(switch.TARGET_HZ, rel=switch.LOAD_TOLERANCE)
    for name, farads, guess in (("known_large", 12e-15, 10e-15), ("known_small", 3e-15, 4e-15)):
        value = bench.equivalent(name, 1, guess, load, period, slope)
        print(f"{name}: {value * 1e15:.4f} fF")
        assert value == pytest.approx(farads, rel=2e-3)
