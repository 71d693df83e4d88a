"""TDC decoding and boundary search."""

import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from sitad import junction, tdc

VDD = 0.7


def thermometer(code):
    return [1] * code + [0] * (tdc.BITS - code)


def ideal_tdc(step, offset):
    """Codes of a bubble-free TDC whose code 8 is centred at offset."""
    def evaluate(skews):
        return [int(np.clip(8 + math.floor((skew - offset) / step + 0.5), 0, 16))
                for skew in skews]
    return evaluate


# Word decoding

def test_code_counts_ones():
    print("decoding every thermometer word")
    for code in range(tdc.BITS + 1):
        assert tdc.code_of(thermometer(code)) == code
        assert tdc.is_thermometer(thermometer(code))


def test_bubble_raises_unless_allowed():
    bits = thermometer(7)
    bits[9] = 1
    assert tdc.bubbles(bits) == [9]
    with pytest.raises(tdc.BubbleError):
        tdc.code_of(bits)
    assert tdc.code_of(bits, allow_bubbles=True) == 8


def test_reversed_word_is_a_bubble():
    with pytest.raises(tdc.BubbleError):
        tdc.code_of(list(reversed(thermometer(5))))


@pytest.mark.parametrize("bits", [[1] * 15, [1] * 17, [], [2] + [0] * 15,
                                  [None] + [0] * 15, [True] + [0] * 15, "1" * 16])
def test_garbled_words_raise(bits):
    with pytest.raises(tdc.TdcError):
        tdc.code_of(bits)


def test_levels_to_bits():
    levels = [0.69] * 5 + [0.01] * 11
    assert tdc.bits_from_levels(levels, VDD) == thermometer(5)


@pytest.mark.parametrize("levels", [[0.35] + [0.0] * 15, [0.7] * 15, [float("nan")] * 16])
def test_unsettled_or_missing_levels_raise(levels):
    with pytest.raises(tdc.TdcError):
        tdc.bits_from_levels(levels, VDD)


def test_an_output_resolving_after_the_read_is_taken_where_it_settles():
    print("q7 at 0.25 of the supply at the read and at 0.95 later reads as code 8")
    early = [0.69] * 7 + [0.25 * VDD] + [0.01] * 8
    late = [0.69] * 7 + [0.95 * VDD] + [0.01] * 8
    assert tdc.resolved_bits(early, late, VDD) == (thermometer(8), 7)
    low = [0.69] * 7 + [0.02] + [0.01] * 8
    assert tdc.resolved_bits(early, low, VDD) == (thermometer(7), 7)
    assert tdc.resolved_bits(late, late, VDD) == (thermometer(8), None)

    # q7 read low but crossing mid supply before the next stop is deciding too
    settled_low = [0.69] * 7 + [0.05 * VDD] + [0.01] * 8
    assert tdc.resolved_bits(settled_low, late, VDD, moved=[7]) == (thermometer(8), 7)
    with pytest.raises(tdc.TdcError, match="still deciding"):
        tdc.resolved_bits(early, late, VDD, moved=[8])


@pytest.mark.parametrize("early, late", [
    ([0.69] * 7 + [0.35] + [0.01] * 8, [0.69] * 7 + [0.35] + [0.01] * 8),   # never resolves
    ([0.69] * 6 + [0.35, 0.35] + [0.01] * 8, [0.69] * 8 + [0.01] * 8),     # two at once
    ([0.69] * 7 + [0.35] + [0.01] * 8, [0.69] * 9 + [0.01] * 7),           # q8 moved too
    ([0.69] * 7 + [0.35] + [0.01] * 8, [0.69] * 8 + [0.01] * 7),           # short word
    ([0.69] * 7 + [0.35] + [0.01] * 7, [0.69] * 8 + [0.01] * 8),           # short early word
    ([0.69] * 7 + [float("nan")] + [0.01] * 8, [0.69] * 8 + [0.01] * 8),
])
def test_unresolved_outputs_that_do_not_settle_cleanly_raise(early, late):
    with pytest.raises(tdc.TdcError):
        tdc.resolved_bits(early, late, VDD)


# Boundary search

def test_monotonic_check():
    assert tdc.sorted_points([3, -3, 0], [9, 7, 8]) == [(-3.0, 7), (0.0, 8), (3.0, 9)]
    with pytest.raises(tdc.TdcError):
        tdc.sorted_points([0, 1, 2], [8, 7, 9])
    with pytest.raises(tdc.TdcError):
        tdc.sorted_points([1, 1], [8, 9])
    with pytest.raises(tdc.TdcError):
        tdc.sorted_points([1, 2], [8])
    with pytest.raises(tdc.TdcError):
        tdc.sorted_points([], [])
    with pytest.raises(tdc.TdcError):
        tdc.sorted_points([1], [17])


def test_bracket_and_fill():
    assert tdc.bracket([-8, -4, 0, 4], [7, 7, 8, 9], 8) == (-4.0, 0.0)
    assert tdc.bracket([-8, -4, 0, 4], [7, 7, 8, 9], 9) == (0.0, 4.0)
    with pytest.raises(tdc.NotBracketed):
        tdc.bracket([-8, -4], [8, 8], 8)
    points = tdc.fill(-4.0, 0.0, 0.8)
    edges = [-4.0] + points + [0.0]
    assert len(points) == 4
    assert max(np.diff(edges)) <= 0.8 + 1e-9
    with pytest.raises(tdc.TdcError):
        tdc.fill(1.0, 1.0)


@pytest.mark.parametrize("step,offset", [(10.0, 1.3), (10.0, -1.3), (20.0, -2.0),
                                         (7.1, -0.4), (15.2, 0.8), (5.0, 3.0)])
def test_search_finds_known_boundaries(step, offset):
    print(f"searching a TDC of step {step} ps and offset {offset} ps")
    calls = []
    evaluate = ideal_tdc(step, offset)

    def counted(skews):
        calls.append(len(skews))
        return evaluate(skews)

    result = tdc.search_boundaries(counted)
    assert result["skew_7_8_ps"] == pytest.approx(offset - step / 2, abs=0.41)
    assert result["skew_8_9_ps"] == pytest.approx(offset + step / 2, abs=0.41)
    assert result["offset_ps"] == pytest.approx(offset, abs=0.41)
    assert result["bin_8_ps"] == pytest.approx(step, abs=0.8)
    assert result["resolution_ps"] <= 0.4 + 1e-9
    assert sum(calls) <= 30


def test_search_raises_on_non_monotonic_codes():
    def evaluate(skews):
        return [8 if abs(skew) < 6 else (9 if skew < 0 else 7) for skew in skews]
    with pytest.raises(tdc.TdcError):
        tdc.search_boundaries(evaluate)


def test_search_raises_when_code_never_reaches_nine():
    with pytest.raises(tdc.NotBracketed):
        tdc.search_boundaries(lambda skews: [8] * len(skews))


def test_search_raises_on_short_answer():
    with pytest.raises(tdc.TdcError):
        tdc.search_boundaries(lambda skews: [8] * (len(skews) - 1))


# Waveform reading

def test_crossings_direction_and_time():
    time = np.linspace(0, 100, 1001)
    values = np.clip((time - 20) / 10, 0, 1) - np.clip((time - 60) / 10, 0, 1)
    assert tdc.crossings(time, values, 0.5, 0, 100) == pytest.approx([25.0, 65.0])
    assert tdc.crossings(time, values, 0.5, 0, 100, rising=False) == pytest.approx([65.0])


def test_step_of_taps():
    times = np.cumsum([0.0] + [9.0, 11.0] * 8)
    assert tdc.step_of_taps(times) == pytest.approx(10.0)
    with pytest.raises(tdc.TdcError):
        tdc.step_of_taps(times[::-1])
    with pytest.raises(tdc.TdcError):
        tdc.step_of_taps(times[:-1])


def _source_edges(deck, name, rising=True):
    """Mid-level times of a PWL source's rising (or falling) edges in ps."""
    line = next(line for line in deck.splitlines() if line.startswith(name))
    values = re.findall(r"([-0-9.]+)p (\{vdd\}|0)", line)
    points = [(float(time), level != "0") for time, level in values]
    return [0.5 * (a[0] + b[0]) for a, b in zip(points, points[1:])
            if a[1] != b[1] and b[1] == rising]


def _ck2_rises(deck, end):
    """Mid-level times in ps of the rising edges of the ck2 PULSE source."""
    line = next(line for line in deck.splitlines() if line.startswith("vck2 "))
    delay, rise, fall, width, period = (float(value) for value in
                                        re.findall(r"([0-9.]+)p", line.split("pulse(")[1]))
    first = delay + rise / 2
    return list(np.arange(first, end, period))


CONTEXT = SimpleNamespace(header="* header\n", netlist="* cells\n", vdd=VDD, corner="tt")


@pytest.mark.parametrize("delays", [{"start_ps": 16.0, "stop_ps": 35.0},
                                    {"start_ps": 40.0, "stop_ps": 12.0}])
def test_deck_places_stop_after_start_by_the_skew(delays):
    print(f"placing pairs with source delays {delays}")
    skews = [-20.0, 0.0, 15.5]
    deck, layout = tdc.pair_deck(CONTEXT, skews, "check", lead=True, delays=delays)
    starts = [edge + delays["start_ps"] for edge in _source_edges(deck, "vref")]
    ck2 = _ck2_rises(deck, layout["end"])
    stops = [edge + delays["stop_ps"] for edge in layout["ck2_edges"]]
    assert len(starts) == len(skews) + 1
    assert starts[0] == pytest.approx(stops[0] - tdc.LEAD_PS)
    assert [stop - start for start, stop in zip(starts[1:], stops[1:])] == pytest.approx(skews)

    # Stop rises on every second ck2 edge, with tc high before it and low at the next edge
    assert all(min(abs(edge - rise) for rise in ck2) < 1e-3 for edge in layout["ck2_edges"])
    tc_up = _source_edges(deck, "vtc")
    tc_down = _source_edges(deck, "vtc", rising=False)
    half = layout["ck2_period"]
    for edge, up, down in zip(layout["ck2_edges"], tc_up, tc_down):
        assert edge - half < up < edge < down < edge + half
    assert layout["period"] == pytest.approx(2 * half)

    # Start falls a hold time after its stop, never before it
    falls = [edge + delays["start_ps"] for edge in _source_edges(deck, "vref", rising=False)]
    assert [fall - stop for fall, stop in zip(falls, stops)] == pytest.approx(
        [layout["hold"]] * len(stops))


@pytest.mark.parametrize("delays", [{"start_ps": 16.0, "stop_ps": 35.0},
                                    {"start_ps": 40.0, "stop_ps": 12.0}])
def test_core_spacing_puts_a_reference_period_between_pairs(delays):
    print(f"pairs at the core's spacing with source delays {delays}: 4 ns slots, ck2 at "
          f"4000/13 ps, start high for 2 ns")
    skews = [-6.0, 5.5]
    deck, layout = tdc.pair_deck(CONTEXT, skews, "check", lead=True, delays=delays, step=11.0,
                                 core=True)
    assert layout["period"] == pytest.approx(4000.0)
    assert layout["ck2_period"] == pytest.approx(4000.0 / 13)
    starts = [edge + delays["start_ps"] for edge in _source_edges(deck, "vref")]
    falls = [edge + delays["start_ps"] for edge in _source_edges(deck, "vref", rising=False)]
    stops = [edge + delays["stop_ps"] for edge in layout["ck2_edges"]]
    assert np.diff(stops) == pytest.approx([4000.0] * 2)
    assert [stop - start for start, stop in zip(starts[1:], stops[1:])] == pytest.approx(skews)
    assert [fall - start for start, fall in zip(starts, falls)] == pytest.approx([2000.0] * 3)

    # Stop comes on one ck2 edge in thirteen, with tc high for the ck2 period around it
    ck2 = _ck2_rises(deck, layout["end"])
    assert all(min(abs(edge - rise) for rise in ck2) < 1e-3 for edge in layout["ck2_edges"])
    assert len([rise for rise in ck2 if stops[0] < rise + delays["stop_ps"] <= stops[1]]) == 13
    half = layout["ck2_period"] / 2
    assert [edge - rise for rise, edge in zip(_source_edges(deck, "vtc"), layout["ck2_edges"])] \
        == pytest.approx([half] * 3)

    # The search's own slots are unchanged
    _, close = tdc.pair_deck(CONTEXT, skews, "check", lead=True, delays=delays, step=11.0)
    assert close["period"] < 500.0 and close["ck2_period"] == pytest.approx(close["period"] / 2)


def test_deck_drives_the_pins_through_the_core_blocks():
    print("start from ref_buffer on the pad source, stop from a retime_ff on ck2")
    deck, _ = tdc.pair_deck(CONTEXT, [0.0], "check", lead=False)
    lines = deck.splitlines()
    assert "xrefbuf vdrive 0 ref_pad start ref_buffer" in lines
    assert "xreckr vdrive 0 start ck2b ckr retime_ff" in lines
    assert "xrediv vdrive 0 tc ck2 stop retime_ff" in lines
    assert "rref refsource ref_pad 50" in lines
    assert "cpad ref_pad 0 10f" in lines
    assert "clogic start 0 0.64f" in lines
    assert any(line.startswith("xtdc vdd 0 start stop q0 ") for line in lines)
    assert not any(line.startswith(("vstart", "vstop", "rstart", "rstop")) for line in lines)

    # The bench's own devices follow the project's rules too
    faults, count = junction.problems(deck)
    assert count == 8 and faults == []
    assert all("delvtrand={mismatch*agauss(0,sigma_vt/sqrt(" in line
               for line in lines if line.startswith("N"))


def test_slot_timing_and_refused_layouts():
    assert tdc.slot_timing([-12.0, 12.0]) == (162.0, 400.0)
    assert tdc.slot_timing([-30.0, 40.0]) == (180.0, 440.0)
    assert tdc.slot_timing([-6.0, 6.0], step=10.0) == (156.0, 292.0)
    assert tdc.slot_timing([-6.0, 6.0], step=20.0) == (156.0, 440.0)
    assert tdc.slot_timing([0.0], step=5.0) == (150.0, 216.0)
    with pytest.raises(tdc.TdcError):
        tdc.slot_timing([0.0], step=0.0)
    with pytest.raises(tdc.TdcError):
        tdc.pair_layout([500.0])
    with pytest.raises(tdc.TdcError):
        tdc.pair_layout([], lead=False)
    for delays in ({"start_ps": 400.0, "stop_ps": 0.0}, {"start_ps": 0.0, "stop_ps": 400.0}):
        layout = tdc.pair_layout([-30.0, 30.0], lead=False, delays=delays)
        assert min(layout["start_rises"]) >= tdc.FIRST_EDGE_PS - 1e-9
        assert min(layout["tc_rises"]) >= tdc.FIRST_EDGE_PS - 1e-9


@pytest.mark.parametrize("ck2_period", [160.0, 200.0])
def test_tc_moves_half_a_ck2_period_after_each_ck2_edge(ck2_period):
    print(f"tc edges for stops at 1000 and 1400 ps, ck2 period {ck2_period} ps")
    edges = tdc.tc_edges([1000.0, 1400.0], ck2_period)
    half = ck2_period / 2
    assert edges["tc_rises"] == pytest.approx([1000.0 - half, 1400.0 - half])
    assert edges["tc_falls"] == pytest.approx([1000.0 + half, 1400.0 + half])
    for value in (0.0, -160.0, float("nan")):
        with pytest.raises(tdc.TdcError):
            tdc.tc_edges([1000.0], value)


@pytest.mark.parametrize("step", [7.8, 11.0, 16.5, 24.0])
def test_tc_holds_the_retiming_flop_as_the_line_slows(step):
    deck, layout = tdc.pair_deck(CONTEXT, [-12.0, 12.0], "check", lead=True, step=step)
    ck2 = layout["ck2_period"]
    print(f"step {step} ps: ck2 period {ck2:.0f} ps, tc moves {ck2 / 2:.0f} ps after ck2")
    falls = _source_edges(deck, "vtc", rising=False)
    rises = _source_edges(deck, "vtc")
    assert [fall - edge for fall, edge in zip(falls, layout["ck2_edges"])] == \
        pytest.approx([ck2 / 2] * len(falls))
    assert [edge - rise for rise, edge in zip(rises, layout["ck2_edges"])] == \
        pytest.approx([ck2 / 2] * len(rises))

    # Slower lines give later tc, as ss does in the core
    assert ck2 / 2 >= 4 * step


def _ramp(time, edges, ups):
    """Logic waveform from a list of (edge, rising) with 10 ps linear edges."""
    level = np.zeros_like(time)
    for edge, up in zip(edges, ups):
        step = np.clip((time - edge) / 10.0 + 0.5, 0, 1)
        level = level + step if up else level - step
    return np.clip(level, 0, 1) * VDD


def _fake_wave(layout, codes, lead=True, tap_step=10.0, settle=50.0, start_late=0.0,
               stop_late=0.0):
    time = np.arange(0.0, layout["end"] + 1.0, 0.5)
    wave = {"time": time * 1e-12}
    first = 1 if lead else 0
    starts = [pin + start_late for pin in layout["start_pins"]]
    stops = [pin + stop_late for pin in layout["stop_pins"]]
    wave["v(start)"] = _ramp(time, [x for pin in starts for x in (pin, pin + 150.0)],
                             [True, False] * len(starts))
    wave["v(stop)"] = _ramp(time, [x for pin in stops for x in (pin, pin + 100.0)],
                            [True, False] * len(stops))
    levels = np.zeros((tdc.BITS, time.size))
    for index, code in enumerate(codes):
        edge = stops[index + first] + settle
        ramp = np.clip((time - edge) / 5.0, 0, 1)
        for k in range(tdc.BITS):
            target = 1.0 if k < code else 0.0
            levels[k] = levels[k] + (target - levels[k]) * ramp * (time >= edge)
    for k in range(tdc.BITS):
        wave[f"v(q{k})"] = levels[k] * VDD
    base = starts[0]
    for k in range(tdc.BITS + 1):
        ramp = np.clip((time - (base + 20.0 + tap_step * k)) / 6.0 + 0.5, 0, 1)
        wave[f"v(xtdc.tap{k})"] = (ramp if k % 2 == 0 else 1 - ramp) * VDD
    return wave


def test_run_pairs_reads_codes_taps_and_placed_skews(monkeypatch, tmp_path):
    print("decoding a synthetic transient whose start arrives 0.7 ps late")
    skews = [-12.0, -4.0, 4.0, 12.0]
    codes = [6, 7, 9, 10]
    delays = {"start_ps": 16.0, "stop_ps": 35.0}
    deck, layout = tdc.pair_deck(CONTEXT, skews, "fake", lead=True, taps=True, delays=delays)
    wave = _fake_wave(layout, codes, start_late=0.7, stop_late=-2.0)
    monkeypatch.setattr(tdc.spice, "run", lambda deck, workdir, name: ("", 1.5))
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: wave)
    result = tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake", lead=True, taps=True,
                           delays=delays)
    assert result["codes"] == codes
    assert result["cpu_s"] == 1.5
    assert result["placed"] == pytest.approx([skew - 2.7 for skew in skews], abs=0.01)
    assert result["delays"]["start_ps"] == pytest.approx(16.7, abs=0.01)
    assert result["delays"]["stop_ps"] == pytest.approx(33.0, abs=0.01)
    assert tdc.step_of_taps(result["tap_ps"]) == pytest.approx(10.0, abs=0.05)
    assert max(result["valid_ps"]) == pytest.approx(52.5, abs=0.5)


def test_run_pairs_raises_on_bubbles_short_runs_and_lost_edges(monkeypatch, tmp_path):
    skews = [0.0]
    deck, layout = tdc.pair_deck(CONTEXT, skews, "fake", lead=False)
    wave = _fake_wave(layout, [8], lead=False)
    monkeypatch.setattr(tdc.spice, "run", lambda deck, workdir, name: ("", 0.0))
    bubbled = dict(wave, **{"v(q12)": np.full_like(wave["time"], VDD)})
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: bubbled)
    with pytest.raises(tdc.BubbleError):
        tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
    short = {key: value[: value.size // 2] for key, value in wave.items()}
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: short)
    with pytest.raises(tdc.TdcError):
        tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
    for key in ("v(q3)", "v(start)", "v(stop)"):
        missing = {name: value for name, value in wave.items() if name != key}
        monkeypatch.setattr(tdc.spice, "read_raw", lambda path: missing)
        with pytest.raises(tdc.TdcError):
            tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
    flat = dict(wave, **{"v(stop)": np.zeros_like(wave["time"])})
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: flat)
    with pytest.raises(tdc.TdcError):
        tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
    moved = dict(wave, **{"v(q9)": _ramp(wave["time"] * 1e12,
                                         [layout["stop_pins"][0] + layout["period"] - 50.0],
                                         [True])})
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: moved)
    with pytest.raises(tdc.BubbleError, match="bubbles at \\[9\\]"):
        tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
    both = dict(moved, **{"v(q11)": moved["v(q9)"]})
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: both)
    with pytest.raises(tdc.TdcError, match=r"outputs \[9, 11\] still deciding"):
        tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
    late = _fake_wave(layout, [8], lead=False, start_late=150.0)
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: late)
    with pytest.raises(tdc.TdcError):
        tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")


def _deciding(wave, layout, output, settle_at):
    """The wave with one output held at 0.25 of the supply through the read, then settling to
    settle_at (a level in volts, or None to stay there)."""
    time = wave["time"] * 1e12
    read = layout["stop_pins"][-1] + layout["period"] - tdc.READ_BEFORE_NEXT_PS
    held = np.where(time < layout["stop_pins"][-1] + 60.0, wave[f"v(q{output})"], 0.25 * VDD)
    if settle_at is not None:
        ramp = np.clip((time - read - 10.0) / 30.0, 0, 1)
        held = held + (settle_at - held) * ramp
    return dict(wave, **{f"v(q{output})": held})


def test_run_pairs_marks_a_pair_whose_flop_decides_late(monkeypatch, tmp_path, capsys):
    skews = [0.0]
    deck, layout = tdc.pair_deck(CONTEXT, skews, "fake", lead=False)
    wave = _fake_wave(layout, [7], lead=False)
    monkeypatch.setattr(tdc.spice, "run", lambda deck, workdir, name: ("", 0.0))
    for settle_at, code in ((VDD, 8), (0.0, 7)):
        late = _deciding(wave, layout, 7, settle_at)
        monkeypatch.setattr(tdc.spice, "read_raw", lambda path: late)
        result = tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
        assert result["codes"] == [code]
        assert result["unresolved"] == [{"slot": 0, "output": 7, "code": code,
                                         "placed": pytest.approx(result["placed"][0])}]
        assert result["valid_ps"][0] == pytest.approx(52.5, abs=0.5)
        assert "q7 unresolved at the read (0.25 of the supply)" in capsys.readouterr().out
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: wave)
    assert tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")["unresolved"] == []

    # A flop read low that crosses mid supply after the read is deciding as well
    crossing = _deciding(wave, layout, 7, VDD)
    time = wave["time"] * 1e12
    read = layout["stop_pins"][-1] + layout["period"] - tdc.READ_BEFORE_NEXT_PS
    crossing["v(q7)"] = np.where(time < read + 5.0, np.minimum(crossing["v(q7)"], 0.05 * VDD),
                                 crossing["v(q7)"])
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: crossing)
    result = tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
    assert result["codes"] == [8] and result["unresolved"][0]["output"] == 7
    assert "q7 unresolved at the read (0.05 of the supply)" in capsys.readouterr().out

    # A flop left at mid supply fails
    stuck = _deciding(wave, layout, 7, None)
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: stuck)
    with pytest.raises(tdc.TdcError, match="never resolved"):
        tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")


# Word settling

def test_decision_time_of_an_edge_and_of_a_flop_that_falls_back():
    print("a 10 ps edge at 100 ps leaves the band at 103 ps; a hover at 0.4 ends at 180 ps")
    time = np.arange(0.0, 300.0, 0.5)
    rising = _ramp(time, [100.0], [True])
    assert tdc.decision_time(time, rising, VDD, 50.0, 250.0) == pytest.approx(103.0, abs=0.01)
    falling = VDD - rising
    assert tdc.decision_time(time, falling, VDD, 50.0, 250.0) == pytest.approx(103.0, abs=0.01)
    hover = np.interp(time, [0.0, 120.0, 130.0, 170.0, 190.0], [0.0, 0.0, 0.4, 0.4, 0.0]) * VDD
    assert tdc.decision_time(time, hover, VDD, 50.0, 250.0) == pytest.approx(180.0, abs=0.01)
    assert tdc.decision_time(time, np.zeros_like(time), VDD, 50.0, 250.0) is None
    assert tdc.decision_time(time, rising, VDD, 150.0, 250.0) is None


def test_decision_time_refuses_an_undecided_or_garbled_output():
    time = np.arange(0.0, 300.0, 0.5)
    stuck = np.interp(time, [0.0, 100.0, 110.0], [0.0, 0.0, 0.5]) * VDD
    with pytest.raises(tdc.TdcError, match="still between"):
        tdc.decision_time(time, stuck, VDD, 50.0, 250.0)
    with pytest.raises(tdc.TdcError):
        tdc.decision_time(time, np.full_like(time, np.nan), VDD, 50.0, 250.0)
    with pytest.raises(tdc.TdcError):
        tdc.decision_time(time, stuck, VDD, 250.0, 50.0)


@pytest.mark.parametrize("settles", [[120.0, None, 230.5], [230.5, 120.0, None],
                                     [None, 230.5, 120.0]])
def test_latest_settle_in_any_order(settles):
    assert tdc.latest_settle(settles) == 230.5


@pytest.mark.parametrize("settles", [[], [None, None], [120.0, float("nan")], [120.0, "230"],
                                     [True]])
def test_latest_settle_refuses_nothing_or_garbage(settles):
    with pytest.raises(tdc.TdcError):
        tdc.latest_settle(settles)


def test_first_change_of_an_edge_a_glitch_and_a_quiet_output():
    print("a 10 ps edge at 100 ps leaves its rail's margin at 97 ps either way; a glitch to "
          "0.3 at 140 ps counts; a quiet output gives None")
    time = np.arange(0.0, 300.0, 0.5)
    rising = _ramp(time, [100.0], [True])
    assert tdc.first_change(time, rising, VDD, 50.0, 250.0) == pytest.approx(97.0, abs=0.01)
    assert tdc.first_change(time, VDD - rising, VDD, 50.0, 250.0) == pytest.approx(97.0, abs=0.01)
    glitch = np.interp(time, [0.0, 130.0, 140.0, 150.0], [0.0, 0.0, 0.3, 0.0]) * VDD
    assert tdc.first_change(time, glitch, VDD, 50.0, 250.0) == pytest.approx(136.67, abs=0.01)
    assert tdc.first_change(time, np.zeros_like(time), VDD, 50.0, 250.0) is None
    assert tdc.first_change(time, rising, VDD, 150.0, 250.0) is None


def test_first_change_refuses_an_output_already_moving_or_garbled():
    time = np.arange(0.0, 300.0, 0.5)
    moving = np.interp(time, [0.0, 40.0, 60.0], [0.0, 0.0, 1.0]) * VDD
    with pytest.raises(tdc.TdcError, match="already changing"):
        tdc.first_change(time, moving, VDD, 50.0, 250.0)
    with pytest.raises(tdc.TdcError):
        tdc.first_change(time, np.full_like(time, np.nan), VDD, 50.0, 250.0)
    with pytest.raises(tdc.TdcError):
        tdc.first_change(time, moving, VDD, 250.0, 50.0)


@pytest.mark.parametrize("changes", [[120.0, None, -30.5], [-30.5, 120.0, None],
                                     [None, -30.5, 120.0]])
def test_earliest_change_in_any_order(changes):
    assert tdc.earliest_change(changes) == -30.5


@pytest.mark.parametrize("changes", [[], [None, None], [120.0, float("nan")], [120.0, "230"],
                                     [True]])
def test_earliest_change_refuses_nothing_or_garbage(changes):
    with pytest.raises(tdc.TdcError):
        tdc.earliest_change(changes)


def test_run_pairs_times_the_word_from_the_start_pin(monkeypatch, tmp_path):
    print("outputs 5 ps ramps 50 ps after stop, start 0.7 ps late and stop 2 ps early")
    skews = [-12.0, -4.0, 4.0, 12.0]
    delays = {"start_ps": 16.0, "stop_ps": 35.0}
    deck, layout = tdc.pair_deck(CONTEXT, skews, "fake", lead=True, taps=True, delays=delays)
    wave = _fake_wave(layout, [6, 7, 9, 10], start_late=0.7, stop_late=-2.0)
    monkeypatch.setattr(tdc.spice, "run", lambda deck, workdir, name: ("", 0.0))
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: wave)
    result = tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake", lead=True, taps=True,
                           delays=delays)
    assert result["settle_ps"] == pytest.approx([54.0 + skew - 2.7 for skew in skews], abs=0.1)
    assert result["change_ps"] == pytest.approx([51.0 + skew - 2.7 for skew in skews], abs=0.1)

    # A pair that changes no output gives no settling time and no change
    wave = _fake_wave(layout, [6, 6, 9, 9], start_late=0.7, stop_late=-2.0)
    result = tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake", lead=True, taps=True,
                           delays=delays)
    assert result["settle_ps"][1] is None and result["settle_ps"][3] is None
    assert result["change_ps"][1] is None and result["change_ps"][3] is None


def test_the_deciding_flop_sets_the_word_settling(monkeypatch, tmp_path):
    print("q7 held at 0.25 of the supply through the read leaves the band 22 or 6 ps after "
          "its ramp begins")
    skews = [0.0]
    deck, layout = tdc.pair_deck(CONTEXT, skews, "fake", lead=False)
    wave = _fake_wave(layout, [7], lead=False)
    monkeypatch.setattr(tdc.spice, "run", lambda deck, workdir, name: ("", 0.0))
    read = layout["stop_pins"][-1] + layout["period"] - tdc.READ_BEFORE_NEXT_PS
    for settle_at, after_ramp in ((VDD, 22.0), (0.0, 6.0)):
        late = _deciding(wave, layout, 7, settle_at)
        monkeypatch.setattr(tdc.spice, "read_raw", lambda path: late)
        result = tdc.run_pairs(CONTEXT, tmp_path, skews, name="fake")
        start = layout["start_pins"][0]
        assert result["settle_ps"] == pytest.approx([read + 10.0 + after_ramp - start], abs=0.1)
        assert result["valid_ps"][0] == pytest.approx(52.5, abs=0.5)


def test_led_runs_put_a_lone_start_first(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(tdc, "run_pairs", lambda *args, **options: calls.append(options))
    tdc.run_led(CONTEXT, tmp_path, [1.0], "batch", tight=True)
    assert calls == [{"name": "batch", "lead": True, "taps": True, "tight": True}]


# Boundaries from placed skews

def placed_tdc(step, offset, error):
    """An ideal TDC whose pairs land error(skew) ps away from where they were asked."""
    evaluate = ideal_tdc(step, offset)

    def place(skews):
        placed = [skew + error(skew) for skew in skews]
        return placed, evaluate(placed)
    return place


@pytest.mark.parametrize("error", [lambda skew: 0.3, lambda skew: -0.3,
                                   lambda skew: 0.12 * math.sin(7 * skew)])
def test_search_takes_boundaries_from_placed_skews(error):
    print("searching with pairs placed off their requested skews")
    step, offset = 11.0, -1.5
    result = tdc.search_boundaries(placed_tdc(step, offset, error),
                                   coarse=[-7.3, -6.1, -4.9, -3.7, 3.7, 4.9, 6.1, 7.3],
                                   spacing=tdc.FILL_PS)
    assert result["skew_7_8_ps"] == pytest.approx(offset - step / 2, abs=0.41)
    assert result["skew_8_9_ps"] == pytest.approx(offset + step / 2, abs=0.41)
    assert result["resolution_ps"] <= 0.4 + 1e-9


def test_search_fills_again_where_a_placed_skew_falls_short():
    calls = []
    evaluate = placed_tdc(10.0, 0.0, lambda skew: 0.35 if skew > 0 else 0.0)

    def counted(skews):
        calls.append(list(skews))
        return evaluate(skews)

    result = tdc.search_boundaries(counted, coarse=[-6.0, -4.0, 4.0, 6.0])
    assert len(calls) >= 3
    assert result["resolution_ps"] <= 0.4 + 1e-9
    assert result["skew_8_9_ps"] == pytest.approx(5.0, abs=0.41)
    with pytest.raises(tdc.TdcError):
        tdc.search_boundaries(evaluate, coarse=[-6.0, -4.0, 4.0, 6.0], rounds=1)


@pytest.mark.parametrize("answer", [([0.0], [8]), ([0.0, 1.0], [8, 8], [1]), ([0.0, 1.0], [8])])
def test_search_refuses_a_garbled_answer(answer):
    with pytest.raises(tdc.TdcError):
        tdc.search_boundaries(lambda skews: answer, coarse=[0.0, 1.0])


def test_search_extends_by_the_given_step_to_an_off_centre_boundary():
    print("an 8-to-9 boundary 3 ps beyond the coarse pairs is reached by the extension")
    step, offset = 16.5, 3.0
    calls = []
    evaluate = ideal_tdc(step, offset)

    def counted(skews):
        calls.append(len(skews))
        return evaluate(skews)

    half = step / 2
    coarse = [centre + around for centre in (-half, half) for around in tdc.COARSE_AROUND_PS]
    result = tdc.search_boundaries(counted, coarse=coarse, spacing=tdc.FILL_PS,
                                   extend_step=tdc.EXTEND_STEP_PS,
                                   extend_count=tdc.EXTEND_COUNT)
    assert result["skew_7_8_ps"] == pytest.approx(offset - half, abs=0.41)
    assert result["skew_8_9_ps"] == pytest.approx(offset + half, abs=0.41)
    assert calls[1] == tdc.EXTEND_COUNT
    assert max(calls[2:]) <= 2 * tdc.FILL_MOST
    assert sum(calls) <= 20


def test_power_reads_the_tdc_supply_over_the_last_cycle(monkeypatch, tmp_path):
    print("power: 10 uA from 0.7 V in the last cycle is 7 uW, whatever came before")
    decks = []

    def run(deck, workdir, name):
        decks.append(deck)
        return "", 3.0

    def read(path):
        end = float(re.search(r"tran 0.5p ([0-9.]+)p", decks[-1]).group(1))
        time = np.linspace(0.0, end, 20001) * 1e-12
        current = np.where(time < (end - 4000.0) * 1e-12, -50e-6, -10e-6)
        return {"time": time, "i(vsupply)": current}

    monkeypatch.setattr(tdc.spice, "run", run)
    monkeypatch.setattr(tdc.spice, "read_raw", read)
    result = tdc.power(CONTEXT, tmp_path)
    assert result["power_uw"] == pytest.approx(7.0, rel=1e-3)
    ck2 = _ck2_rises(decks[-1], 1e5)
    assert ck2[1] - ck2[0] == pytest.approx(4000.0 / 13, abs=1e-3)
    assert min(_source_edges(decks[-1], "vtc") + _source_edges(decks[-1], "vref")) > 0
    starts = _source_edges(decks[-1], "vref")
    assert starts[1] - starts[0] == pytest.approx(4000.0)
    monkeypatch.setattr(tdc.spice, "read_raw", lambda path: {"time": np.linspace(0, 1e-8, 5)})
    with pytest.raises(tdc.TdcError):
        tdc.power(CONTEXT, tmp_path)
    with pytest.raises(tdc.TdcError):
        tdc.power(CONTEXT, tmp_path, cycles=1)


# Seeded decks

def test_seeded_header_replaces_the_corner_seed():
    print("ngspice keeps the first seed it reads, so the corner's own seed must go")
    header = "* ss\n.include x.pm\n.option seed=1 \n.temp 105\n.OPTIONS SEED = 4\n"
    seeded = tdc.seeded_header(header, 5)
    assert seeded.lower().count("seed") == 1 and seeded.rstrip().endswith(".option seed=5")
    assert ".temp 105" in seeded
    for seed in (0, -1, 2.5, True, None):
        with pytest.raises(tdc.TdcError):
            tdc.seeded_header(header, seed)


def test_seeded_deck_places_the_settling_core_blocks_first():
    print("ref_buffer, the div flop and the TDC draw their offsets first, as in the settling core")
    context = SimpleNamespace(header="* ss\n.option seed=1\n", netlist="* cells\n", vdd=VDD,
                              corner="ss")
    deck, _ = tdc.pair_deck(context, [0.0], "order", lead=False, mismatch=1, seed=3,
                            listing=True)
    lines = deck.splitlines()
    devices = [line.split()[0] for line in lines if line[:1] in ("x", "N")]
    assert devices[:3] == ["xrefbuf", "xrediv", "xtdc"]
    assert ".param mismatch=1 wire_scale=1" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=3"]
    assert "listing expand > order.listing" in lines
    plain, _ = tdc.pair_deck(CONTEXT, [0.0], "plain", lead=False)
    assert "seed" not in plain and "listing" not in plain


# Tight slots and flop inputs

def test_tight_slots_keep_the_start_pulse_and_the_line_exit():
    print("tight slots: settle, line exit and start gap, each where it binds")
    assert tdc.slot_timing([-75.0, 77.0], step=16.5, tight=True) == (150.0, 382.0)
    assert tdc.slot_timing([0.0, 140.0], step=10.0, tight=True) == (150.0, 320.0)
    assert tdc.slot_timing([-140.0], step=10.0, tight=True) == (180.0, 310.0)
    assert tdc.slot_timing([-75.0, 77.0], step=16.5)[1] > 500.0
    with pytest.raises(tdc.TdcError):
        tdc.slot_timing([0.0], tight=True)


def _input_wave(base, step, skew_of=lambda k: 0.0, odd_swapped=False):
    """Taps and complement taps whose inputs cross at base + 20 + step k + skew_of(k)."""
    time = np.arange(0.0, base + 600.0, 0.5)
    wave = {"time": time * 1e-12}
    for k in range(tdc.BITS + 1):
        cross = base + 20.0 + step * k + skew_of(k)
        rising = np.clip((time - cross) / 8.0 + 0.5, 0, 1) * VDD
        up, down = rising, VDD - rising
        tap, complement = (up, down) if k % 2 == 0 else (down, up)
        if odd_swapped and k % 2:
            tap, complement = complement, tap
        wave[f"v(xtdc.tap{k})"] = tap
        if k < tdc.BITS:
            wave[f"v(xtdc.tapc{k})"] = complement
    return wave


def test_input_crossings_of_both_flop_polarities():
    wave = _input_wave(100.0, 12.0, skew_of=lambda k: 0.3 * (k % 3))
    times = tdc.input_crossings(wave, VDD, 100.0, 400.0)
    assert times == pytest.approx([120.0 + 12.0 * k + 0.3 * (k % 3) for k in range(tdc.BITS)],
                                  abs=0.01)
    with pytest.raises(tdc.TdcError):
        tdc.input_crossings(_input_wave(100.0, 12.0, odd_swapped=True), VDD, 100.0, 400.0)
    missing = {key: value for key, value in wave.items() if key != "v(xtdc.tapc7)"}
    with pytest.raises(tdc.TdcError):
        tdc.input_crossings(missing, VDD, 100.0, 400.0)


def test_clock_delay_after_the_stop_pin():
    time = np.arange(0.0, 600.0, 0.5)
    wave = {"time": time * 1e-12, "v(xtdc.clk)": np.clip((time - 250.0) / 10.0 + 0.5, 0, 1) * VDD}
    assert tdc.clock_delay(wave, VDD, 120.0, 200.0) == pytest.approx(130.0, abs=0.01)
    with pytest.raises(tdc.TdcError):
        tdc.clock_delay(wave, VDD, 260.0, 200.0)
    with pytest.raises(tdc.TdcError):
        tdc.clock_delay({"time": wave["time"]}, VDD, 120.0, 200.0)


def test_flop_inputs_are_read_from_a_lead_only(tmp_path):
    with pytest.raises(tdc.TdcError):
        tdc.run_pairs(CONTEXT, tmp_path, [0.0], inputs=True)


# Earliest change over a measurement

def test_measure_takes_the_earliest_change_with_the_early_stops(monkeypatch, tmp_path):
    print("a TDC of 11 ps steps centred at +1.5 ps whose word changes 60 ps after stop: the "
          "early stops at -8 and -7 steps set the earliest change, 60 - 86.5 ps")
    step, offset, delay = 11.0, 1.5, 60.0
    evaluate = ideal_tdc(step, offset)
    asked = []
    monkeypatch.setattr(tdc, "calibrate", lambda *args, **options: {
        "step_ps": step, "delays": {"start_ps": 16.0, "stop_ps": 35.0}, "cpu_s": 0.0})

    def run_led(ctx, workdir, skews, name, **options):
        asked.append(list(skews))
        return {"placed": list(skews), "codes": evaluate(skews), "cpu_s": 0.0,
                "valid_ps": [50.0] * len(skews), "delays": options["delays"],
                "settle_ps": [delay + 40.0 + skew for skew in skews],
                "change_ps": [delay + skew for skew in skews]}

    monkeypatch.setattr(tdc, "run_led", run_led)
    result = tdc.measure(CONTEXT, tmp_path)
    assert asked[-1] == pytest.approx([offset - 8 * step, offset - 7 * step], abs=0.45)
    assert result["word_change_ps"] == pytest.approx(delay + asked[-1][0])
    assert result["word_change_ps"] == pytest.approx(delay + offset - 8 * step, abs=0.45)
    assert result["word_settle_ps"] == pytest.approx(max(delay + 40.0 + skew
                                                         for batch in asked for skew in batch))

    # A run whose pairs changed no word fails
    monkeypatch.setattr(tdc, "run_led", lambda *args, **options: dict(
        run_led(*args, **options), change_ps=[None] * len(args[2])))
    with pytest.raises(tdc.TdcError, match="no word changed"):
        tdc.measure(CONTEXT, tmp_path)


@pytest.mark.parametrize("shift", [-0.9, 0.5, -2.6])
def test_measure_reads_the_boundaries_at_the_core_spacing(monkeypatch, tmp_path, shift):
    print(f"a TDC of 11 ps steps centred at +1.5 ps whose boundaries move by {shift:+.1f} ps "
          f"when its pairs are a reference period apart")
    step, offset = 11.0, 1.5
    close, far = ideal_tdc(step, offset), ideal_tdc(step, offset + shift)
    asked = []
    monkeypatch.setattr(tdc, "calibrate", lambda *args, **options: {
        "step_ps": step, "delays": {"start_ps": 16.0, "stop_ps": 35.0}, "cpu_s": 0.0})

    def run_led(ctx, workdir, skews, name, core=False, **options):
        asked.append((core, list(skews)))
        return {"placed": list(skews), "codes": (far if core else close)(skews), "cpu_s": 0.0,
                "valid_ps": [50.0] * len(skews), "delays": options["delays"],
                "settle_ps": [100.0] * len(skews), "change_ps": [40.0] * len(skews)}

    monkeypatch.setattr(tdc, "run_led", run_led)
    result = tdc.measure(CONTEXT, tmp_path)
    assert result["skew_7_8_ps"] == pytest.approx(offset + shift - step / 2, abs=0.4)
    assert result["skew_8_9_ps"] == pytest.approx(offset + shift + step / 2, abs=0.4)
    assert result["search"]["skew_7_8_ps"] == pytest.approx(offset - step / 2, abs=0.4)
    assert result["search"]["skew_8_9_ps"] == pytest.approx(offset + step / 2, abs=0.4)

    # The first core transient places its pairs from the search, moved by the shift at tt
    cores = [skews for core, skews in asked if core]
    assert cores[0] == pytest.approx(sorted(cores[0]))
    assert len(cores[0]) == 4
    assert asked[-1][0] is False


@pytest.mark.parametrize("shift", [-1.4, -0.2, 0.25, 1.3])
def test_read_near_steps_out_to_a_boundary_off_its_guess(shift):
    print(f"boundaries {shift:+.2f} ps off their guesses: each is found to the resolution")
    step, offset = 11.0, 0.8
    evaluate = ideal_tdc(step, offset)
    calls = []

    def counted(skews):
        calls.append(list(skews))
        return evaluate(skews)

    guesses = [offset - step / 2 - shift, offset + step / 2 - shift]
    result = tdc.read_near(counted, guesses)
    assert result["skew_7_8_ps"] == pytest.approx(offset - step / 2, abs=0.4)
    assert result["skew_8_9_ps"] == pytest.approx(offset + step / 2, abs=0.4)
    assert result["offset_ps"] == pytest.approx(offset, abs=0.4)
    assert result["resolution_ps"] <= 0.4 + 1e-9
    assert len(calls[0]) == 4
    assert len(calls) == 1 + math.ceil(max(0.0, abs(shift) - 0.3) / 0.6 - 1e-9)


def test_read_near_refuses_a_lost_boundary_and_garbled_input():
    evaluate = ideal_tdc(11.0, 0.0)
    with pytest.raises(tdc.TdcError, match="not found"):
        tdc.read_near(evaluate, [-25.0, 5.5])
    with pytest.raises(tdc.TdcError):
        tdc.read_near(evaluate, [-5.5])
    with pytest.raises(tdc.TdcError):
        tdc.read_near(evaluate, [float("nan"), 5.5])
    with pytest.raises(tdc.TdcError):
        tdc.read_near(lambda skews: [8] * (len(skews) - 1), [-5.5, 5.5])
    with pytest.raises(tdc.TdcError, match="monotonic"):
        tdc.read_near(lambda skews: [9, 7, 8, 9], [-5.5, 5.5])
