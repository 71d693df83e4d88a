"""Crossing benches: conditions, rows, edges, band figures, captures and resistors"""

import math

import numpy as np
import pytest

from sitad import crossings, spice
from sitad.measure import MeasurementError

VDD = 0.7


# Conditions

def test_crossings_are_the_four_conditions_outside_the_corners():
    assert crossings.crossing_names() == ["ss_cold", "ff_hot_low", "ss_small_c", "ff_large_c"]


# Rows

def test_rows_read_the_included_limits_and_the_project_rows():
    table = crossings.rows()
    assert table["range_high"]["min"] == 7.0 and table["range_low"]["max"] == 5.5
    assert table["hop_inside_fine_bank"]["max"] == 48
    assert table["static_phase_error"]["max"] == 20


@pytest.mark.parametrize("value, ok", [(6.99, False), (7.0, True), (12.0, True)])
def test_minimum_row(value, ok):
    assert crossings.meets(value, {"name": "range_high", "min": 7.0}) is ok


@pytest.mark.parametrize("value, ok", [(5.51, False), (5.5, True), (2.1, True)])
def test_maximum_row(value, ok):
    assert crossings.meets(value, {"name": "range_low", "max": 5.5}) is ok


@pytest.mark.parametrize("value", [math.nan, None, "7", True, math.inf])
def test_garbled_figures_raise(value):
    with pytest.raises(MeasurementError):
        crossings.meets(value, {"name": "range_high", "min": 7.0})


def test_row_without_limit_raises():
    with pytest.raises(MeasurementError):
        crossings.meets(1.0, {"name": "jitter"})


def test_limit_text_names_the_row():
    assert crossings.limit_text({"name": "range_low", "max": 5.5, "unit": "GHz"}) == \
        "range_low at most 5.5 GHz"
    assert crossings.limit_text({"name": "loop_bandwidth", "min": 3, "max": 5}) == \
        "loop_bandwidth at least 3 and at most 5"


# Edges

def ramps(time, events, initial=0):
    """Logic waveform of linear ramps, each (start, duration, level)."""
    values = np.full_like(time, initial * VDD)
    level = initial
    for start, duration, new in events:
        values += (new - level) * VDD * np.clip((time - start) / duration, 0, 1)
        level = new
    return values


def test_edge_times_known_rise_and_fall():
    print("checking 10 to 90% of a 20 ps rise and a 40 ps fall")
    time = np.arange(0, 600e-12, 0.25e-12)
    wave = ramps(time, [(100e-12, 20e-12, 1), (300e-12, 40e-12, 0)])
    mids, rises = crossings.edge_times(time, wave, VDD, True)
    assert mids == pytest.approx([110e-12], abs=0.1e-12)
    assert rises == pytest.approx([16e-12], abs=0.1e-12)
    mids, falls = crossings.edge_times(time, wave, VDD, False)
    assert mids == pytest.approx([320e-12], abs=0.1e-12)
    assert falls == pytest.approx([32e-12], abs=0.1e-12)


def test_edge_times_window_picks_edges():
    time = np.arange(0, 600e-12, 0.25e-12)
    wave = ramps(time, [(100e-12, 20e-12, 1), (300e-12, 40e-12, 0), (450e-12, 10e-12, 1)])
    _, rises = crossings.edge_times(time, wave, VDD, True, within=(200e-12, 600e-12))
    assert rises == pytest.approx([8e-12], abs=0.1e-12)
    with pytest.raises(MeasurementError):
        crossings.edge_times(time, wave, VDD, True, within=(200e-12, 400e-12))


def test_edge_short_of_the_rail_raises():
    print("checking an edge that turns back at 80%")
    time = np.arange(0, 600e-12, 0.25e-12)
    wave = ramps(time, [(100e-12, 20e-12, 0.8), (200e-12, 20e-12, 0),
                        (300e-12, 20e-12, 1), (400e-12, 20e-12, 0)])
    with pytest.raises(MeasurementError):
        crossings.edge_times(time, wave, VDD, True)


@pytest.mark.parametrize("wave", [np.full(100, 0.1), np.full(100, np.nan)])
def test_edges_of_a_flat_or_garbled_wave_raise(wave):
    with pytest.raises(MeasurementError):
        crossings.edge_times(np.arange(100) * 1e-12, wave, VDD, True)


def clock(time, period, first, edge, delay=0.0, invert=False):
    """Square wave of linear edges, rising at first + delay + k period."""
    phase = ((time - first - delay) % period) / period
    level = np.clip(np.minimum(phase * period / edge + 0.5,
                               (0.5 - phase) * period / edge + 0.5), 0, 1)
    level = np.where(phase > 0.75, np.clip((phase - 1) * period / edge + 0.5, 0, 1), level)
    return VDD * (1 - level if invert else level)


def test_buffer_edges_known_delay_and_edges():
    print("checking a buffer 30 ps behind a 7 GHz osc with 20 ps edges")
    period = 1 / 7e9
    time = np.arange(0, 3e-9, 0.25e-12)
    osc = clock(time, period, 50e-12, 10e-12)
    out = clock(time, period, 50e-12, 20e-12, delay=30e-12, invert=True)
    figures = crossings.buffer_edges(time, osc, out, VDD, 0.5e-9)
    assert figures["delay_ps"] == pytest.approx(30.0, abs=0.3)
    assert figures["rise_ps"] == pytest.approx(16.0, abs=0.3)
    assert figures["fall_ps"] == pytest.approx(16.0, abs=0.3)


def test_buffer_that_misses_an_edge_raises():
    period = 1 / 7e9
    time = np.arange(0, 3e-9, 0.25e-12)
    osc = clock(time, period, 50e-12, 10e-12)
    out = clock(time, 2 * period, 50e-12, 20e-12, delay=30e-12, invert=True)
    with pytest.raises(MeasurementError):
        crossings.buffer_edges(time, osc, out, VDD, 0.5e-9)


def test_buffer_on_a_stopped_osc_raises():
    time = np.arange(0, 3e-9, 0.25e-12)
    with pytest.raises(MeasurementError):
        crossings.buffer_edges(time, np.zeros_like(time), np.full_like(time, VDD), VDD, 0.5e-9)


# DCO band figures

def linear_dco(band, fine, first=100e-12, step=1.0e-12, lsb=1.0e-12 / 34):
    return 1 / (first + band * step + fine * lsb)


def test_band_figures_known_step_lsb_and_code():
    print("checking a band step of 34 LSB and the code for 6.5 GHz")
    figures = crossings.band_figures(linear_dco(50, 0), linear_dco(50, 96), linear_dco(51, 0),
                                     target_hz=1 / (150e-12 + 40e-12 / 34))
    assert figures["step_lsb"] == pytest.approx(34.0, rel=1e-9)
    assert figures["fine"] == pytest.approx(40.0, rel=1e-9)
    assert figures["lsb_s"] == pytest.approx(1e-12 / 34, rel=1e-9)
    assert figures["overlap_pct"] == pytest.approx(100 * 62 / 96, rel=1e-9)


def test_band_figures_refuse_swapped_codes():
    with pytest.raises(MeasurementError):
        crossings.band_figures(linear_dco(50, 96), linear_dco(50, 0), linear_dco(51, 0))
    with pytest.raises(MeasurementError):
        crossings.band_figures(linear_dco(50, 0), linear_dco(50, 96), linear_dco(49, 0))
    with pytest.raises(MeasurementError):
        crossings.band_figures(linear_dco(50, 0), math.nan, linear_dco(51, 0))


def test_first_band_from_the_range_ends():
    known = {code: linear_dco(*code, step=1e-12, lsb=1e-12 / 36)
             for code in ((0, 0), (32, 48), (63, 96))}
    target = 1 / (100e-12 + 20e-12 + 48e-12 / 36)
    assert crossings.first_band(known, target) == 20
    with pytest.raises(MeasurementError):
        crossings.first_band(known, 1 / 90e-12)
    swapped = {(0, 0): known[(63, 96)], (63, 96): known[(0, 0)]}
    with pytest.raises(MeasurementError):
        crossings.first_band(swapped, target)


def test_period_guess_between_codes():
    known = {(0, 0): 1 / 100e-12, (10, 0): 1 / 200e-12}
    assert crossings.period_guess(known, (5, 0)) == pytest.approx(150e-12)


# Captures

def test_captures_on_the_divided_edge_pass():
    assert crossings.capture_errors([(14, 0), (14, 1), (14, 0)], 14, 14) == []


@pytest.mark.parametrize("sequence", [[(13, 0), (13, 1)], [(14, 0), (14, 0)],
                                      [(14, 0), (1, 1)], [(14, 0)]])
def test_wrong_captures_are_named(sequence):
    assert crossings.capture_errors(sequence, 14, 14)


# TDC sweep

def test_sweep_skews_known_answer():
    skews = crossings.sweep_skews(-1.0, 10.0, steps=(-8.5, 2.0, 8.5))
    assert skews == pytest.approx([-86.0, 19.0, 84.0])


@pytest.mark.parametrize("offset, step", [(0.0, 0.0), (0.0, -10.0), (math.nan, 10.0)])
def test_sweep_skews_refuse_a_bad_step(offset, step):
    with pytest.raises(MeasurementError):
        crossings.sweep_skews(offset, step)


def test_sweep_errors():
    assert crossings.sweep_errors([0, 2, 4, 6, 10, 12, 14, 16]) == []
    assert crossings.sweep_errors([0, 2, 4, 3, 10, 12, 14, 16])
    assert crossings.sweep_errors([1, 2, 4, 6, 10, 12, 14, 16])
    assert crossings.sweep_errors([0, 2, 4, 6, 10, 12, 14, 15])
    assert crossings.sweep_errors([16, 14, 12, 10, 6, 4, 2, 0])
    assert crossings.sweep_errors([])


def tdc_part(sweep_errors=()):
    return {"step_ps": 15.0, "skew_7_8_ps": -8.0, "skew_8_9_ps": 9.0, "offset_ps": 0.5,
            "words": 20, "sweep_codes": [0, 2, 4, 6, 10, 12, 14, 16],
            "sweep_errors": list(sweep_errors)}


def test_tdc_line_pass_and_miss():
    table = crossings.rows()
    assert crossings.tdc_line(tdc_part(), table).endswith(": pass")
    assert crossings.tdc_line(tdc_part(["codes fall"]), table).endswith(": miss (codes fall)")
    late = dict(tdc_part(), offset_ps=-21.0)
    assert "miss (code 8 centre against static_phase_error at most 20 ps)" in \
        crossings.tdc_line(late, table)


# Resistors

DECK = """* bench
.param rscale=1
Rsource in src 1k
Rbias a b {2k*rscale} $ designed
r_pad pad in
+ {50*rscale}
Rleak x y r={10k}
* Rcomment a b 5
.control
run
.endc
Cload out 0 20f
"""


def test_resistors_read_values_across_continuations():
    found = crossings.resistors(DECK)
    assert found == [("Rsource", "1k"), ("Rbias", "{2k*rscale}"), ("r_pad", "{50*rscale}"),
                     ("Rleak", "{10k}")]


def test_unscaled_resistors_grouped_by_value(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text(DECK)
    assert crossings.unscaled_resistors([path]) == {"1k": [("bench.sp", "Rsource")],
                                                     "{10k}": [("bench.sp", "Rleak")]}


@pytest.mark.parametrize("text", ["Rbad a b\n", "+ 1k\nR1 a b 1k\n", "Rbad a b r=\n"])
def test_garbled_resistor_cards_raise(text):
    with pytest.raises(MeasurementError):
        crossings.resistors(text)


def test_resistor_lines_name_each_unscaled_value(tmp_path):
    circuits, runs = tmp_path / "circuits", tmp_path / "runs"
    circuits.mkdir()
    (runs / "ss_cold").mkdir(parents=True)
    (circuits / "block.sp").write_text("Rdesigned a b {1k*rscale}\n")
    (runs / "ss_cold" / "bench.sp").write_text(DECK)
    lines = crossings.resistor_lines(runs, circuits)
    assert lines == ["# resistors in circuits/: 1, every one follows rscale",
                     "# resistors in the decks run here: 4, of which 2 do not follow rscale: "
                     "1k Ohm (1 card, e.g. Rsource in bench.sp), {10k} Ohm (1 card, e.g. "
                     "Rleak in bench.sp)"]


def test_resistor_lines_without_decks_raise(tmp_path):
    with pytest.raises(MeasurementError):
        crossings.resistor_lines(tmp_path, spice.ROOT / "circuits")


def test_circuit_resistors_follow_rscale():
    print("the circuits' only resistors are the DCO units' bias pairs, each spread by rscale")
    paths = sorted((spice.ROOT / "circuits").rglob("*.sp"))
    assert paths and not crossings.unscaled_resistors(paths)
    found = {path.name: crossings.resistors(path.read_text()) for path in paths}
    assert sorted(name for name, cards in found.items() if cards) == ["dco.sp"]
    assert sorted(name for name, _ in found["dco.sp"]) == ["Rbottom", "Rbottom", "Rtop", "Rtop"]


# Record lines

def test_judged_line_names_each_miss():
    assert crossings.judged("figures", [("a", True), ("b", True)]) == "figures: pass"
    assert crossings.judged("figures", [("a", False), ("b", True), ("c", False)]) == \
        "figures: miss (a; c)"


def dco_part(slowest=2.1e9, step=34.0):
    return {"band": 7, "fine": 40.2, "lsb_hz": 7.2e6, "step_lsb": step,
            "overlap_pct": 100 * (96 - step) / 96, "fastest_hz": 9.49e9, "slowest_hz": slowest,
            "search_hz": 4.1e9,
            "codes": {"0 0": {"frequency_hz": 9.49e9, "out": {"error": "no edge"}},
                      "7 0": {"frequency_hz": 6.8e9,
                              "out": {"rise_ps": 21.0, "fall_ps": 26.0, "delay_ps": 30.0}},
                      "63 96": {"frequency_hz": 2.1e9,
                                "out": {"rise_ps": 20.0, "fall_ps": 20.0, "delay_ps": 30.0}}}}


def test_dco_line_pass_and_miss():
    table = crossings.rows()
    assert crossings.dco_line(dco_part(), table).endswith(": pass")
    line = crossings.dco_line(dco_part(slowest=5.6e9, step=49.0), table)
    assert "miss (range_low at most 5.5 GHz; hop_inside_fine_bank at most 48 LSB" in line


def test_out_line_judges_codes_under_the_top_alone():
    line = crossings.out_line(dco_part(), 7.7e9)
    assert "at band 7 fine 0 (6.800 GHz)" in line and "not judged" in line
    assert line.endswith("miss (edges at most 25 ps)")


def test_failed_bench_is_a_miss():
    parts = {"condition": {}, "top_hz": 7.7e9, "dco": {"error": "SimulationError: x"},
             "divides": {"error": "x"}, "counts": {"counts": True}, "chain": {"error": "y"},
             "tdc": {"error": "z"}}
    lines = crossings.crossing_lines("ss_cold", parts, crossings.rows())
    assert len(lines) == 7 and all(": miss (" in line for line in lines)
