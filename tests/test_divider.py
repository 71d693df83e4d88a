"""Divider measurement tests"""

import re
import subprocess

import numpy as np
import pytest

from sitad import divider

VDD = 0.7
EDGE = 10e-12
REF = 4e-9


def trace(time, events, initial):
    """Logic waveform with a 10 ps ramp centred on each (time, level) event."""
    values = np.full_like(time, initial * VDD)
    level = initial
    for when, new in sorted(events):
        if new != level:
            values += (new - level) * VDD * np.clip((time - when + EDGE / 2) / EDGE, 0, 1)
            level = new
    return values


def synthetic_chain(f_osc=6.5e9, m=13, start_state=5, t_end=14e-9, ref_first=2.1e-9,
                    osc_first=0.3e-9, divide=2, ck2_rise=25e-12, ck2_fall=41e-12,
                    state_delay=20e-12, div_delay=17e-12, div_fall=29e-12, ckr_delay=15e-12,
                    capture_delay=12e-12, skip_state=None, still_tg=False, extra_div=False,
                    tc_delay=3e-12, m_steps=(), ref_edges=None):
    """Waveforms of an ideal chain with known delays, in the form read_raw returns.

    M moves to each (time, m) of m_steps for the reloads after that time, and the reference
    rises at ref_edges, each pulse high for half a period or half the way to the next edge.
    """
    time = np.arange(0, t_end, 0.5e-12)
    period = 1 / f_osc
    osc_up = osc_first + period * np.arange(int(t_end / period) + 1)
    osc_up = osc_up[osc_up < t_end - period]
    osc = [(t, 1) for t in osc_up] + [(t + period / 2, 0) for t in osc_up]

    # Divide osc
    ck2_up = osc_up[::divide] + ck2_rise
    ck2_down = osc_up[divide // 2::divide] + ck2_fall
    ck2 = [(t, 1) for t in ck2_up] + [(t, 0) for t in ck2_down]
    ck2b = [(t + 5e-12, 1 - level) for t, level in ck2]

    # Count down and reload
    state, tg = start_state, 0
    history = [(0.0, state, tg)]
    div = []
    for rise in ck2_up:
        reload = state == 1
        ratio = ([m] + [value for when, value in m_steps if when <= rise])[-1]
        state = ratio if reload else state - 1
        if skip_state is not None and state == skip_state:
            state -= 1
        if reload and not still_tg:
            tg ^= 1
        history.append((rise + state_delay, state, tg))
        if reload:
            div.append((rise + div_delay, 1))
            div.append((rise + 1 / (f_osc / divide) + div_fall, 0))
            if extra_div:
                div.append((rise + 60e-12, 0))
                div.append((rise + 80e-12, 1))
    def state_at(t):
        return [entry for entry in history if entry[0] <= t][-1]

    wave = {"time": time, "v(osc)": trace(time, osc, 0), "v(ck2)": trace(time, ck2, 0),
            "v(ck2b)": trace(time, ck2b, 1), "v(div)": trace(time, div, 0)}
    for bit in range(4):
        events = [(t, (s >> bit) & 1) for t, s, _ in history[1:]]
        wave[f"v(q{bit})"] = trace(time, events, (start_state >> bit) & 1)
    wave["v(tc)"] = trace(time, [(t + tc_delay, int(s == 1)) for t, s, _ in history[1:]],
                          int(start_state == 1))
    wave["v(tg)"] = trace(time, [(t, g) for t, _, g in history[1:]], 0)

    # Reference, ckr and captures
    if ref_edges is None:
        ref_up = ref_first + REF * np.arange(int((t_end - ref_first) / REF) + 1)
    else:
        ref_up = np.asarray(ref_edges)
    widths = np.minimum(REF / 2, np.diff(np.append(ref_up, np.inf)) / 2)
    ref = [(t, 1) for t in ref_up] + [(t + w, 0) for t, w in zip(ref_up, widths)]
    ckr, captures = [], []
    for t, width in zip(ref_up, widths):
        clock = ck2_down[ck2_down > t][0] + ckr_delay
        ckr.append((clock, 1))
        later = ck2_down[ck2_down > t + width]
        if len(later):
            ckr.append((later[0] + ckr_delay, 0))
        _, s, g = state_at(clock)
        captures.append((clock + capture_delay, s, g))
    wave["v(clk_ref)"] = trace(time, ref, 0)
    wave["v(ckr)"] = trace(time, ckr, 0)
    for bit in range(4):
        wave[f"v(cq{bit})"] = trace(time, [(t, (s >> bit) & 1) for t, s, _ in captures], 0)
    wave["v(ctg)"] = trace(time, [(t, g) for t, _, g in captures], 0)
    wave["i(vdiv)"] = np.full_like(time, -30e-6)
    expected = [(s, g) for _, s, g in captures]
    return wave, expected


# Edges and levels

def test_edges_find_mid_supply_crossings_of_both_kinds():
    print("edges: rising and falling crossings at known times")
    time = np.arange(0, 2e-9, 0.5e-12)
    wave = trace(time, [(0.3e-9, 1), (0.8e-9, 0), (1.3e-9, 1)], 0)
    assert np.allclose(divider.edges(time, wave, VDD, True), [0.3e-9, 1.3e-9], atol=1e-14)
    assert np.allclose(divider.edges(time, wave, VDD, False), [0.8e-9], atol=1e-14)


def test_edges_ignore_a_glitch_that_stays_inside_the_band():
    print("edges: a glitch to half supply is not an edge")
    time = np.arange(0, 1e-9, 0.5e-12)
    wave = trace(time, [(0.3e-9, 1)], 0)
    wave += 0.6 * VDD * np.exp(-((time - 0.6e-9) / 5e-12) ** 2) * -1
    assert len(divider.edges(time, wave, VDD, True)) == 1
    assert len(divider.edges(time, wave, VDD, False)) == 0


def test_edges_and_levels_reject_garbled_waveforms():
    print("edges: garbled input raises")
    with pytest.raises(divider.MeasurementError):
        divider.edges([0, 2e-12, 1e-12], [0, VDD, 0], VDD)
    with pytest.raises(divider.MeasurementError):
        divider.edges([0, 1e-12, 2e-12], [0, np.nan, 0], VDD)
    with pytest.raises(divider.MeasurementError):
        divider.edges([], [], VDD)
    with pytest.raises(divider.MeasurementError):
        divider.bit_at([0, 1e-9], [0.35, 0.35], 0.5e-9, VDD)
    with pytest.raises(divider.MeasurementError):
        divider.bit_at([0, 1e-9], [0, 0], 2e-9, VDD)


# Chain timing on synthetic waveforms

def test_chain_delays_have_known_values():
    print("analyse_chain: divider and ck2 delays from the osc rising edge")
    wave, _ = synthetic_chain()
    timing = divider.analyse_chain(wave, VDD, 13, 1.6e-9)
    assert timing["delays"] == pytest.approx([25e-12 + 17e-12] * len(timing["delays"]), abs=0.1e-12)
    assert np.allclose(timing["ck2_delays"], 25e-12, atol=0.1e-12)
    assert timing["ck2_period"] == pytest.approx(2 / 6.5e9, rel=1e-3)
    assert timing["osc_period"] == pytest.approx(1 / 6.5e9, rel=1e-3)
    assert len(timing["reload_edges"]) >= 2


def test_chain_delay_does_not_take_the_falling_edges():
    print("analyse_chain: rising and falling delays differ, the rising ones are read")
    wave, _ = synthetic_chain(ck2_rise=22e-12, ck2_fall=60e-12, div_delay=14e-12, div_fall=50e-12)
    timing = divider.analyse_chain(wave, VDD, 13, 1.6e-9)
    assert np.mean(timing["delays"]) == pytest.approx(36e-12, abs=0.1e-12)
    assert np.mean(timing["ck2_delays"]) == pytest.approx(22e-12, abs=0.1e-12)


def test_chain_rejects_a_divide_by_four():
    print("analyse_chain: ck2 at a quarter of osc raises")
    wave, _ = synthetic_chain(divide=4, t_end=20e-9)
    with pytest.raises(divider.MeasurementError, match="osc edges"):
        divider.analyse_chain(wave, VDD, 13, 1.6e-9)


def test_chain_rejects_a_broken_count_or_toggle():
    print("analyse_chain: a skipped state, a still tg or a doubled div edge raises")
    wave, _ = synthetic_chain(skip_state=7)
    with pytest.raises(divider.MeasurementError, match="followed by"):
        divider.analyse_chain(wave, VDD, 13, 1.6e-9)
    wave, _ = synthetic_chain(still_tg=True)
    with pytest.raises(divider.MeasurementError, match="tg"):
        divider.analyse_chain(wave, VDD, 13, 1.6e-9)
    wave, _ = synthetic_chain(extra_div=True)
    with pytest.raises(divider.MeasurementError, match="div edges"):
        divider.analyse_chain(wave, VDD, 13, 1.6e-9)


def test_chain_rejects_a_wrong_m_and_a_missing_vector():
    print("analyse_chain: states outside 1..M and a missing vector raise")
    wave, _ = synthetic_chain(m=13)
    with pytest.raises(divider.MeasurementError):
        divider.analyse_chain(wave, VDD, 11, 1.6e-9)
    del wave["v(div)"]
    with pytest.raises(divider.MeasurementError, match="lacks"):
        divider.analyse_chain(wave, VDD, 13, 1.6e-9)


def test_chain_rejects_an_output_that_has_not_settled():
    print("analyse_chain: a state bit at half supply at the read instant raises")
    wave, _ = synthetic_chain()
    wave["v(q2)"][(wave["time"] > 5e-9) & (wave["time"] < 5.4e-9)] = VDD / 2
    with pytest.raises(divider.MeasurementError, match="settled"):
        divider.analyse_chain(wave, VDD, 13, 1.6e-9)


def test_tc_is_read_before_the_edge_that_retimes_it():
    print("counter_states: tc crossing at the ck2 falling edge reads, one past the next "
          "quarter period does not")
    wave, _ = synthetic_chain(tc_delay=150e-12)
    rises, readings = divider.counter_states(wave, VDD, 13, 1.6e-9)
    assert [state for state, _, _ in readings if state == 1] and \
        all(tc == (state == 1) for state, tc, _ in readings)
    late, _ = synthetic_chain(tc_delay=230e-12)
    with pytest.raises(divider.MeasurementError, match="tc is 0 in state 1"):
        divider.counter_states(late, VDD, 13, 1.6e-9)
    stuck, _ = synthetic_chain(tc_delay=150e-12)
    stuck["v(tc)"][stuck["time"] > 5e-9] = VDD / 2
    with pytest.raises(divider.MeasurementError, match="settled"):
        divider.counter_states(stuck, VDD, 13, 1.6e-9)


def test_captured_sequence_reads_states_at_the_falling_reference_edge():
    print("captured_sequence: known captures and ckr delays")
    wave, expected = synthetic_chain(f_osc=6.0e9, t_end=15e-9)
    sequence, times, ckr_delays = divider.captured_sequence(wave, VDD, 1e-9)
    assert sequence == expected[:len(sequence)]
    assert len(sequence) == 3
    assert np.allclose(times, 2.1e-9 + REF * np.arange(3), atol=0.1e-12)
    assert np.all((ckr_delays > 0) & (ckr_delays < 2 / 6.0e9 + 20e-12))
    excess = divider.count_excess([s for s, _ in sequence], [g for _, g in sequence], 13)
    assert excess == [-1, -1]


def test_captured_sequence_at_a_fast_osc_counts_up():
    print("captured_sequence: 7.0 GHz gives +1 per period at M = 13")
    wave, _ = synthetic_chain(f_osc=7.0e9, t_end=15e-9)
    sequence, _, _ = divider.captured_sequence(wave, VDD, 1e-9)
    excess = divider.count_excess([s for s, _ in sequence], [g for _, g in sequence], 13)
    assert excess == [1, 1]


def test_supply_power_sign_and_size():
    print("supply_power: 30 uA drawn at 0.7 V is 21 uW")
    wave, _ = synthetic_chain(t_end=3e-9)
    assert divider.supply_power(wave, VDD, 1e-9, 2e-9) == pytest.approx(21e-6, rel=1e-9)
    with pytest.raises(divider.MeasurementError):
        divider.supply_power(wave, VDD, 5e-9, 6e-9)


# Count excess

def test_excess_slow_by_one():
    print("count_excess: 12 ck2 cycles per period at M = 13")
    # 13 -> 1 takes 12 counts with no reload, then 1 -> 2 takes 12 with one reload
    assert divider.count_excess([13, 1, 2, 3], [0, 0, 1, 0], 13) == [-1, -1, -1]


def test_excess_fast_by_one():
    print("count_excess: 14 ck2 cycles per period at M = 13")
    assert divider.count_excess([13, 12, 11, 10], [0, 1, 0, 1], 13) == [1, 1, 1]


def test_excess_exact():
    print("count_excess: 13 ck2 cycles per period at M = 13")
    assert divider.count_excess([5, 5, 5], [1, 0, 1], 13) == [0, 0]


def test_excess_wraps_at_the_reload():
    print("count_excess: a period across the reload edge")
    # 3 -> 2 -> 1 -> reload 13 -> ... -> 11 is 5 counts
    assert divider.count_excess([3, 11], [0, 1], 13) == [5 - 13]
    # 2 -> 1 -> reload 12 -> ... -> 2 is 12 counts at M = 12
    assert divider.count_excess([2, 2], [1, 0], 12) == [0]
    assert divider.count_excess([2, 3], [1, 0], 12) == [-1]


def test_excess_two_divided_edges_in_one_period():
    print("count_excess: 24 counts from state 5 at M = 13 pass two reloads")
    # 5 -> 1 is 4, reload is 5, 13 -> 1 is 17, reload is 18, 13 -> 7 is 24
    assert divider.count_excess([5, 7], [1, 1], 13) == [24 - 13]
    assert divider.count_excess([7, 5], [0, 0], 13) == [2 - 13]


def test_excess_stall_reads_zero_and_is_flagged_by_tg():
    print("count_excess: a stalled counter reads zero, stalled() sees tg and state stand")
    states, toggles = [9, 9, 9, 9, 9], [1, 1, 1, 1, 1]
    assert divider.count_excess(states, toggles, 13) == [0, 0, 0, 0]
    assert divider.stalled(states, toggles)
    assert not divider.stalled([9, 9, 9, 9, 9], [1, 0, 1, 0, 1])
    assert not divider.stalled([9, 9, 9, 9, 9], [1, 1, 1, 1, 0])
    assert not divider.stalled([9, 8, 7, 6, 5], [1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        divider.stalled([9, 9, 9], [1, 1, 1])


def test_excess_matches_an_edge_count_for_every_start_and_count():
    print("count_excess: every start state and 1 to 2M-1 counts at each M")
    for m in divider.M_VALUES:
        for start in range(1, m + 1):
            for counts in range(1, 2 * m):
                position = m - start + counts
                finish = m - position % m
                toggled = (position // m) % 2
                assert divider.count_excess([start, finish], [0, toggled], m) == [counts - m]


def test_excess_rejects_garbled_input():
    print("count_excess: garbled input raises")
    with pytest.raises(ValueError):
        divider.count_excess([13, 12], [0], 13)
    with pytest.raises(ValueError):
        divider.count_excess([13], [0], 13)
    with pytest.raises(ValueError):
        divider.count_excess([13, 0], [0, 1], 13)
    with pytest.raises(ValueError):
        divider.count_excess([13, 14], [0, 1], 13)
    with pytest.raises(ValueError):
        divider.count_excess([13, 12], [0, 2], 13)
    with pytest.raises(ValueError):
        divider.count_excess([13, 12.0], [0, 1], 13)
    with pytest.raises(ValueError):
        divider.count_excess([10, 9], [0, 1], 10)


# Integer phase

def test_phase_sign_late_is_positive():
    print("integer_phase: late edge reads 1, early edge reads -1")
    assert divider.integer_phase(13, 13, 13) == 0
    assert divider.integer_phase(1, 13, 13) == 1
    assert divider.integer_phase(12, 13, 13) == -1
    assert divider.integer_phase(2, 13, 13) == 2
    assert divider.integer_phase(11, 13, 13) == -2


def test_phase_wraps_into_half_m():
    print("integer_phase: every state at each M lands in -M/2..M/2")
    for m in divider.M_VALUES:
        for s_lock in range(1, m + 1):
            for state in range(1, m + 1):
                phase = divider.integer_phase(state, s_lock, m)
                assert -(m // 2) <= phase <= m // 2
                assert (phase - (state - s_lock)) % m == 0
    assert divider.integer_phase(7, 13, 13) == -6
    assert divider.integer_phase(6, 13, 13) == 6
    assert divider.integer_phase(6, 12, 12) == -6
    assert divider.integer_phase(12, 6, 12) == 6
    assert divider.integer_phase(12, 11, 13) == 1


def test_phase_rejects_garbled_input():
    print("integer_phase: garbled input raises")
    with pytest.raises(ValueError):
        divider.integer_phase(0, 13, 13)
    with pytest.raises(ValueError):
        divider.integer_phase(14, 13, 13)
    with pytest.raises(ValueError):
        divider.integer_phase(5, 14, 13)
    with pytest.raises(ValueError):
        divider.integer_phase(5, 13, 15)
    with pytest.raises(ValueError):
        divider.integer_phase(5.0, 13, 13)


# Frequency search

def test_highest_passing_finds_a_threshold_from_below():
    print("highest_passing: threshold at 13.3 GHz found within the resolution")
    limit = 13.3e9
    found, capped = divider.highest_passing(lambda f: f <= limit, 10e9, 40e9, 0.25e9)
    assert not capped
    assert limit - 0.25e9 <= found <= limit


def test_highest_passing_reports_a_cap_and_fails_at_the_start():
    print("highest_passing: a pass at the stop is capped, a fail at the start raises")
    assert divider.highest_passing(lambda f: True, 10e9, 40e9, 0.25e9) == (40e9, True)
    with pytest.raises(divider.MeasurementError):
        divider.highest_passing(lambda f: f < 5e9, 10e9, 40e9, 0.25e9)


# Logic cross-check

def test_logic_counter_agrees_on_hand_made_sequences(tmp_path):
    print("logic_excess: rtl/sitad_count.sv in Icarus agrees with count_excess")
    slow = [(13, 0), (1, 0), (2, 1), (3, 0)]
    fast = [(13, 0), (12, 1), (11, 0), (2, 0), (6, 0)]
    assert divider.logic_excess(slow, 13, -1, tmp_path, "slow") == [-1, -1, -1]
    assert divider.logic_excess(fast, 13, 1, tmp_path, "fast") == [1, 1, -4, 9]
    with pytest.raises(divider.MeasurementError):
        divider.logic_excess(slow, 13, 1, tmp_path, "wrong_sign")


def test_logic_testbench_passes_its_built_in_sequences(tmp_path):
    print("tb_divider_sequence: built-in sequences without a table")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(divider.TESTBENCH),
                    str(divider.COUNT_RTL)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "PASS tb_divider_sequence (built-in)" in result.stdout


# Deck text

class FakeContext:
    corner = "tt"
    vdd = VDD
    header = "* tt\n.param vdd=0.7\n.param cscale=1.0\n"
    netlist = ".include div2.sp\n"


def test_chain_deck_sets_m_bits_in_order_and_one_clock():
    print("chain_deck: M = 13 drives m0, m2 and m3 high, m1 low")
    deck = divider.chain_deck(FakeContext(), 13, 10e-9, f_osc=6.5e9, ref_first=2e-9)
    high = {line.split()[0] for line in deck.splitlines()
            if line.startswith("Vm") and "pwl" in line}
    assert high == {"Vm0", "Vm2", "Vm3"}
    assert "xdiv2 vdd_div 0 osc ck2 ck2b div2" in deck
    assert "xcount vdd_div 0 ck2 m0 m1 m2 m3 tc q0 q1 q2 q3 tg divcount" in deck
    assert "xrediv vdd_div 0 tc ck2 div retime_ff" in deck
    assert "xreckr vdd_div 0 clk_ref ck2b ckr retime_ff" in deck
    assert deck.count("retime_ff") == 7
    assert ".param wire_scale=1" in deck and ".param mismatch=0" in deck


def test_chain_deck_takes_an_oscillator_text_or_ck2_sources():
    print("chain_deck: a given osc text replaces the pulse; ck2 drive leaves div2 out")
    text = "Xdco vdd_dco 0 codes osc dco"
    deck = divider.chain_deck(FakeContext(), 12, 10e-9, osc_text=text)
    assert text in deck and "Vosc" not in deck
    deck = divider.chain_deck(FakeContext(), 12, 10e-9, f_ck2=3e9, captures=False)
    assert "xdiv2" not in deck and "Vck2b" in deck and "xcapq0" not in deck
    with pytest.raises(ValueError):
        divider.chain_deck(FakeContext(), 12, 10e-9)
    with pytest.raises(ValueError):
        divider.chain_deck(FakeContext(), 12, 10e-9, f_osc=6e9, f_ck2=3e9)
    with pytest.raises(ValueError):
        divider.chain_deck(FakeContext(), 10, 10e-9, f_osc=5e9)


# Direction check in the divider's own run

def direction_run(plan, f_osc=6.5e9, m=13, start_state=5, **options):
    """An ideal chain run to the run plan's stop with its M steps and reference edges."""
    return synthetic_chain(f_osc=f_osc, m=m, start_state=start_state, t_end=plan["t_stop"],
                           m_steps=plan["m_steps"], ref_edges=[2.1e-9] + plan["ref_edges"],
                           **options)


def test_direction_plan_steps_m_under_and_then_over():
    print("direction_plan: M = 12 for two periods, then 14 for two, after the run at 13")
    plan = divider.direction_plan(13, 6.5e9, 6.5e-9, cycles=2)
    ck2 = 2 / 6.5e9
    assert [case["m"] for case in plan["cases"]] == [12, 14]
    assert [case["sign"] for case in plan["cases"]] == [1, -1]
    assert [m for _, m in plan["m_steps"]] == [12, 14]
    assert plan["m_steps"][0][0] == 6.5e-9
    fast, slow = (np.array(case["edges"]) for case in plan["cases"])
    assert len(fast) == len(slow) == 3
    assert np.allclose(np.diff(fast), REF) and np.allclose(np.diff(slow), REF)

    # Each case starts two ck2 periods after its step and steps after its last capture
    assert fast[0] - 6.5e-9 == pytest.approx(divider.M_EDGE + 2 * ck2 + divider.SWITCH_MARGIN)
    second = plan["m_steps"][1][0]
    assert second - fast[-1] == pytest.approx(ck2 + divider.SWITCH_MARGIN)
    assert slow[0] - second >= divider.M_EDGE + 2 * ck2
    assert slow[0] - fast[-1] >= divider.CAPTURE_READ
    assert plan["t_stop"] == pytest.approx(slow[-1] + divider.CAPTURE_READ + divider.SWITCH_MARGIN)
    assert plan["ref_edges"] == list(fast) + list(slow)
    assert len(divider.direction_plan(13, 6.5e9, 6.5e-9, cycles=3)["ref_edges"]) == 8


def test_direction_plan_refuses_m_at_the_ends_and_garbled_input():
    print("direction_plan: M = 11 or 14 has no step on one side, a bad frequency raises")
    for m in (11, 14, 15):
        with pytest.raises(ValueError):
            divider.direction_plan(m, 6.5e9, 6.5e-9)
    for f_osc in (0.0, -6.5e9, float("nan")):
        with pytest.raises(ValueError):
            divider.direction_plan(13, f_osc, 6.5e-9)
    with pytest.raises(ValueError):
        divider.direction_plan(13, 6.5e9, 6.5e-9, cycles=0)


def test_chain_deck_steps_m_and_places_the_reference_edges():
    print("chain_deck: M bits move at the run plan's steps, the reference rises at its edges")
    plan = divider.direction_plan(13, 6.5e9, 6.5e-9)
    deck = divider.chain_deck(FakeContext(), 13, plan["t_stop"], osc_text="Xdco osc",
                              ref_edges=[1.1e-9] + plan["ref_edges"], m_steps=plan["m_steps"])
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("Vm")}

    # Read each bit's level before, between and after the steps
    def level(name, when):
        text = sources[name].split(None, 3)[3]
        if text == "0":
            return 0.0
        numbers = [float(x.rstrip("p")) * (1e-12 if x.endswith("p") else 1)
                   for x in re.findall(r"[-+0-9.e]+p?", text.split("(", 1)[1])]
        times, values = numbers[0::2], numbers[1::2]
        return float(np.interp(when, times, values))

    first, second = (when for when, _ in plan["m_steps"])
    for when, m in ((first - 1e-12, 13), (second - 1e-12, 12), (plan["t_stop"], 14)):
        bits = [round(level(f"Vm{bit}", when) / VDD) for bit in range(4)]
        assert sum(bit << k for k, bit in enumerate(bits)) == m
    assert sources["Vm3"].split(None, 3)[3] == "pwl(0 0 10p 0 110p 0.7)"

    # Cross mid-level at each reference edge, falling early only before a close edge
    text = re.search(r"^Vref ref_source 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    times, values = np.array(text[0::2], float), np.array(text[1::2], float)
    grid = np.arange(0, plan["t_stop"], 0.5e-12)
    wave = np.interp(grid, times, values)
    rises = divider.edges(grid, wave, VDD, True)
    falls = divider.edges(grid, wave, VDD, False)
    assert np.allclose(rises, [1.1e-9] + plan["ref_edges"], atol=1e-13)
    gap = plan["cases"][1]["edges"][0] - plan["cases"][0]["edges"][-1]
    assert falls[0] - rises[0] == pytest.approx(REF / 2, abs=1e-13)
    assert falls[3] - rises[3] == pytest.approx(gap / 2, abs=1e-13)
    with pytest.raises(ValueError):
        divider.chain_deck(FakeContext(), 13, 10e-9, osc_text="x", ref_first=1e-9,
                           ref_edges=[1e-9])
    with pytest.raises(ValueError):
        divider.chain_deck(FakeContext(), 13, 10e-9, osc_text="x", m_steps=[(50e-12, 12)])
    with pytest.raises(ValueError):
        divider.chain_deck(FakeContext(), 13, 10e-9, osc_text="x", m_steps=[(5e-9, 15)])
    with pytest.raises(ValueError):
        divider.chain_deck(FakeContext(), 13, 10e-9, osc_text="x", ref_edges=[3e-9, 2e-9])


def test_direction_excess_reads_fast_and_then_slow(tmp_path):
    print("direction_excess: 13 counts a period read +1 at M = 12 and -1 at M = 14")
    plan = divider.direction_plan(13, 6.5e9, 6.5e-9)
    for start in (1, 5, 13):
        wave, _ = direction_run(plan, start_state=start)
        slow, fast, cases = divider.direction_excess(wave, VDD, plan, tmp_path, logic=False)
        assert (slow, fast) == (-1.0, 1.0)
        assert [case["excess"] for case in cases] == [[1, 1], [-1, -1]]
        assert cases[0]["osc_hz"] == pytest.approx(6.5e9, rel=1e-6)
    slow, fast, _ = divider.direction_excess(wave, VDD, plan, tmp_path, logic=True)
    assert (slow, fast) == (-1.0, 1.0)


def test_direction_excess_follows_the_m_steps_of_the_run(tmp_path):
    print("direction_excess: a run whose M stays at 13 or moves the other way fails")
    plan = divider.direction_plan(13, 6.5e9, 6.5e-9)
    steady, _ = synthetic_chain(t_end=plan["t_stop"], ref_edges=[2.1e-9] + plan["ref_edges"])
    with pytest.raises(divider.MeasurementError):
        divider.direction_excess(steady, VDD, plan, tmp_path, logic=False)
    swapped = {**plan, "m_steps": [(when, 26 - m) for when, m in plan["m_steps"]]}
    wave, _ = direction_run(swapped)
    with pytest.raises((divider.MeasurementError, ValueError)):
        divider.direction_excess(wave, VDD, plan, tmp_path, logic=False)


def test_direction_excess_reads_a_slip_half_a_count_off(tmp_path):
    print("direction_excess: an osc 1.5% slow slips one count in the fast case")
    plan = divider.direction_plan(13, 6.5e9, 6.5e-9)
    wave, _ = direction_run(plan, f_osc=6.4e9)
    slow, fast, cases = divider.direction_excess(wave, VDD, plan, tmp_path, logic=False)
    assert sorted([slow, fast]) != [-1.0, 1.0]
    assert min(abs(slow + 1), abs(fast - 1)) == 0.0
    assert max(abs(slow + 1), abs(fast - 1)) == 0.5
    with pytest.raises(divider.MeasurementError):
        wave, _ = direction_run(plan, f_osc=6.0e9)
        divider.direction_excess(wave, VDD, plan, tmp_path, logic=False)


def test_direction_excess_refuses_missing_captures_and_waveforms(tmp_path):
    print("direction_excess: a run that stops early or lacks a capture fails")
    plan = divider.direction_plan(13, 6.5e9, 6.5e-9)
    wave, _ = direction_run(plan)
    short = divider.window(wave, plan["cases"][1]["edges"][-1] + 0.5e-9)
    with pytest.raises(divider.MeasurementError):
        divider.direction_excess(short, VDD, plan, tmp_path, logic=False)
    missing = {name: values for name, values in wave.items() if name != "v(cq2)"}
    with pytest.raises(divider.MeasurementError):
        divider.direction_excess(missing, VDD, plan, tmp_path, logic=False)
    early = {**plan, "cases": [{**case, "edges": [t - 1e-9 for t in case["edges"]]}
                               for case in plan["cases"]]}
    with pytest.raises(divider.MeasurementError):
        divider.direction_excess(wave, VDD, early, tmp_path, logic=False)


def test_window_keeps_the_run_up_to_its_stop():
    print("window: the waveform up to a time inside it, a time outside raises")
    wave, _ = synthetic_chain(t_end=3e-9)
    part = divider.window(wave, 2e-9)
    assert part["time"][-1] <= 2e-9 < part["time"][-1] + 1e-12
    assert set(part) == set(wave) and len(part["v(ck2)"]) == len(part["time"])
    with pytest.raises(divider.MeasurementError):
        divider.window(wave, 5e-9)


def test_osc_frequency_known_and_garbled():
    print("osc_frequency: 6.5 GHz from its edges, too few edges refused")
    wave, _ = synthetic_chain(f_osc=6.5e9, t_end=3e-9)
    assert divider.osc_frequency(wave, VDD, 1e-9) == pytest.approx(6.5e9, rel=1e-6)
    assert divider.osc_frequency(wave, VDD, 1e-9) != pytest.approx(3.25e9, rel=0.1)
    with pytest.raises(divider.MeasurementError):
        divider.osc_frequency(wave, VDD, 2.9e-9)
    with pytest.raises(divider.MeasurementError):
        divider.osc_frequency({"time": wave["time"]}, VDD, 1e-9)
