"""Loop bench helper tests."""

import json
import math
import re

import pytest

from model import agreement
from sitad import behavioural as bh
from sitad import dco, divider, loop, spice

PS = 1e-12
FIT = {"t0": 153.8e-12, "tb": 3.47e-12, "tx": 0.092e-12, "txx": -0.00001e-12,
       "tbx": 0.0003e-12, "b0": 19, "x0": 48}
TIMING = {"ck2_rise": 29.7, "ck2_fall": 22.6, "ck2_rise_edge": 22.8, "ck2_fall_edge": 20.9,
          "ck2_rise_shape": [0.03, 0.07, 0.12, 0.17, 0.27, 0.4, 0.49, 0.65, 0.81],
          "ck2_fall_shape": [0.26, 0.41, 0.51, 0.57, 0.68, 0.79, 0.84, 0.91, 0.96],
          "tc_rise": 53.1, "tc_fall": 45.5, "tc_rise_edge": 13.1, "tc_fall_edge": 9.3,
          "count": 24.3, "ckr": 46.0, "capture": 16.8, "capture_edge": 9.1, "osc_period": 153.8}


def test_transistor_start_sits_mid_code():
    print("checking the start lateness for codes 9, 10 and 13 of a 10 ps TDC")
    tdc = {"step_ps": 10.0, "skew_8_9_ps": 5.0}
    assert loop.start_lateness(tdc, 10) == pytest.approx(20e-12)
    assert loop.start_lateness(tdc, 9) == pytest.approx(10e-12)
    assert loop.start_lateness(tdc, 13) == pytest.approx(50e-12)
    # a slower TDC moves the start out with its step
    assert loop.start_lateness({"step_ps": 15.2, "skew_8_9_ps": 9.2}, 10) == \
        pytest.approx(32.0e-12)
    with pytest.raises(loop.LoopError):
        loop.start_lateness(tdc, 8)
    with pytest.raises(KeyError):
        loop.start_lateness({"step_ps": 10.0}, 10)


@pytest.mark.parametrize("skew, late", [
    (5.0, 52.5),    # code 13 spans 45 to 55 ps; the part from 50 ps is used
    (3.0, 51.5),    # 43 to 53 ps, so 50 to 53 ps
    (8.0, 54.0),    # 48 to 58 ps, so 50 to 58 ps
    (12.0, 57.0),   # 52 to 62 ps lies wholly past 50 ps
])
def test_transistor_start_is_at_least_five_steps_late(skew, late):
    print(f"checking the code 13 start of a 10 ps TDC with its 8-to-9 boundary at {skew} ps")
    tdc = {"step_ps": 10.0, "skew_8_9_ps": skew}
    start = loop.start_lateness(tdc, loop.TRANSISTOR_START_CODE, agreement.LEAST_STEP)
    assert start == pytest.approx(late * 1e-12) and start >= 5 * 10e-12


def test_transistor_start_refuses_a_code_ending_near_five_steps():
    print("checking that code 13 ending 1 ps past five steps, and code 12, are refused")
    with pytest.raises(loop.LoopError):
        loop.start_lateness({"step_ps": 10.0, "skew_8_9_ps": 1.0}, 13, agreement.LEAST_STEP)
    with pytest.raises(loop.LoopError):
        loop.start_lateness({"step_ps": 10.0, "skew_8_9_ps": 5.0}, 12, agreement.LEAST_STEP)


@pytest.mark.parametrize("step, skew, code, late", [
    (10.0, 5.0, 13, 52.5),     # code 13 clears five steps
    (11.36, -1.92, 14, 61.5),  # code 13 ends 54.9 ps late, 1.9 ps short of 56.8 ps
    (10.0, -8.0, 14, 51.0),    # code 14 ends exactly a fifth of a step past five steps
])
def test_transistor_start_takes_the_first_code_that_clears_five_steps(step, skew, code, late):
    print(f"a {step} ps TDC with its 8-to-9 boundary at {skew} ps starts in code {code}")
    taken, start = loop.transistor_start({"step_ps": step, "skew_8_9_ps": skew})
    assert taken == code and start == pytest.approx(late * 1e-12, abs=0.05e-12)
    assert start >= agreement.LEAST_STEP * step * 1e-12


@pytest.mark.parametrize("tdc, error", [
    ({"step_ps": 10.0, "skew_8_9_ps": -9.0}, loop.LoopError),   # code 14 ends 51 ps late
    ({"step_ps": 10.0, "skew_8_9_ps": -30.0}, loop.LoopError),
    ({"step_ps": 0.0, "skew_8_9_ps": 5.0}, loop.LoopError),
    ({"step_ps": float("nan"), "skew_8_9_ps": 5.0}, ValueError),
    ({"step_ps": 10.0, "skew_8_9_ps": "5"}, ValueError),
    ({"step_ps": 10.0}, KeyError),
])
def test_transistor_start_refuses_a_boundary_too_early_or_garbled(tdc, error):
    with pytest.raises(error):
        loop.transistor_start(tdc)


def test_transistor_start_is_a_step_of_five_codes_inside_the_lock_range():
    print("checking the start code against the lock detector and the model comparison")
    assert loop.TRANSISTOR_START_CODE - 8 == 5 < loop.LOCK_FALLS_AT - 1
    assert loop.TRANSISTOR_LAST_CODE == 14 and loop.TRANSISTOR_LAST_CODE - 8 < loop.LOCK_FALLS_AT
    assert loop.TRANSISTOR_EDGES == 10


def test_settling_start_sits_a_quarter_step_into_its_code():
    print("checking the settling start for codes 9 and 10 of a 10 ps and a 15.2 ps TDC")
    assert loop.settling_lateness({"step_ps": 10.0, "skew_8_9_ps": 5.0}) == pytest.approx(17.5e-12)
    assert loop.settling_lateness({"step_ps": 10.0, "skew_8_9_ps": 5.0}, 9) == \
        pytest.approx(7.5e-12)
    assert loop.settling_lateness({"step_ps": 15.2, "skew_8_9_ps": 9.2}) == \
        pytest.approx(28.2e-12)
    # a negative boundary moves the start early by as much
    assert loop.settling_lateness({"step_ps": 10.0, "skew_8_9_ps": -2.0}) == \
        pytest.approx(10.5e-12)


def test_settling_start_is_a_phase_error_inside_the_lock_window():
    print("checking the settling start code against the lock window")
    assert loop.SETTLING_START_CODE - 8 == loop.WINDOW == 2
    tdc = {"step_ps": 11.0, "skew_8_9_ps": 5.6}
    late = loop.settling_lateness(tdc) * 1e12
    assert 5.6 + 11.0 < late < 5.6 + 2 * 11.0


@pytest.mark.parametrize("tdc, code", [
    ({"step_ps": 10.0, "skew_8_9_ps": 5.0}, 8),
    ({"step_ps": 10.0, "skew_8_9_ps": 5.0}, 11),
    ({"step_ps": 0.0, "skew_8_9_ps": 5.0}, 10),
    ({"step_ps": -10.0, "skew_8_9_ps": 5.0}, 10),
])
def test_settling_start_refuses_codes_outside_the_window_and_bad_steps(tdc, code):
    print(f"checking that code {code} with {tdc} is refused")
    with pytest.raises(loop.LoopError):
        loop.settling_lateness(tdc, code)


@pytest.mark.parametrize("tdc", [{"step_ps": 10.0}, {"skew_8_9_ps": 5.0},
                                 {"step_ps": "10", "skew_8_9_ps": 5.0},
                                 {"step_ps": 10.0, "skew_8_9_ps": float("nan")}])
def test_settling_start_refuses_a_garbled_tdc_record(tdc):
    print(f"checking that {tdc} is refused")
    with pytest.raises((KeyError, ValueError)):
        loop.settling_lateness(tdc)


# Coarse DCO windows

def test_coarse_spans_follow_the_period_line():
    print("sizing the slow bands' windows from bands 0 and 16")
    known = [(0, 1 / 100e-12), (16, 1 / 148e-12)]
    spans = loop.coarse_spans(known, [(32, 48), (63, 48)], 0.3, 1.6, 4)
    # 3 ps a band: 196 ps at band 32 and 289 ps at band 63
    assert spans == [pytest.approx(dco.code_span(196e-12, 0.3, 1.6, 4)),
                     pytest.approx(dco.code_span(289e-12, 0.3, 1.6, 4))]
    assert spans[1][1] > 2.0 and spans[1][1] > spans[0][1]


@pytest.mark.parametrize("known", [
    [(16, 1 / 148e-12), (0, 1 / 100e-12)],          # bands in the wrong order
    [(0, 1 / 148e-12), (16, 1 / 100e-12)],          # frequency rising with the band
    [(0, float("nan")), (16, 1 / 148e-12)],         # garbled frequency
    [(0, 1 / 100e-12), (0, 1 / 148e-12)],           # one band twice
])
def test_coarse_spans_refuse_garbled_bands(known):
    print("sizing windows from garbled bands")
    with pytest.raises(ValueError):
        loop.coarse_spans(known, [(32, 48)], 0.3, 1.6, 3)


# Divider run and direction check

class ChainContext:
    corner = "tt"
    vdd = 0.7
    header = "* tt\n.param vdd=0.7\n.param cscale=1.0\n"
    netlist = ".include divcount.sp\n"


def fake_chain(monkeypatch, f_osc=6.5e9):
    """Stand in for ngspice with an ideal chain that follows the run plan of the deck's stop."""
    from test_divider import synthetic_chain

    decks = []
    fitted = loop.SETTLED_AFTER + (2 * loop.M + 8) / f_osc + 0.3e-9
    plan = divider.direction_plan(loop.M, f_osc, fitted, cycles=loop.DIRECTION_CYCLES)

    def run(deck, workdir, name):
        decks.append(deck)
        return "", 7.0

    def read_raw(path):
        stop = float(re.search(r"^\.tran 1p (\S+) ", decks[-1], re.M).group(1))
        steps = plan["m_steps"] if stop > fitted + 1e-12 else ()
        edges = [loop.SETTLED_AFTER + 0.1e-9] + (plan["ref_edges"] if steps else [])
        wave, _ = synthetic_chain(f_osc=f_osc, t_end=stop + 1e-12, osc_first=0.01e-9,
                                  m_steps=steps, ref_edges=edges)
        return wave

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop.spice, "read_raw", read_raw)
    return decks, plan, fitted


def test_divider_run_goes_on_to_the_direction_cases(monkeypatch, tmp_path):
    print("divider run: timing at M = 13, then +1 at M = 12 and -1 at M = 14 in the same run")
    decks, plan, fitted = fake_chain(monkeypatch)
    fit = {"band": 19, "fine": 34, "frequency_hz": 6.5e9}
    result = loop.measure_divider(ChainContext(), tmp_path, fit)
    assert len(decks) == 1
    assert result["direction"] == (-1.0, 1.0)
    assert [case["m"] for case in result["direction_cases"]] == [12, 14]
    assert result["s_lock"] == 13 and result["timing"]["flop"] == pytest.approx(17.0)
    assert result["simulated_s"] == pytest.approx(plan["t_stop"], abs=2e-12)
    assert result["cpu_s"] == 7.0

    # One DCO at the preset code, the loop's 3 ps limit, M stepped after the fitted part
    deck = decks[0]
    assert deck.count("Xdco vdd_dco 0 ") == 1 and "* DCO at band 19 fine 34" in deck
    assert re.search(r"^\.tran 1p \S+ 0 3e-12 uic$", deck, re.M)
    assert re.search(r"^Vm0 m0_source 0 pwl\(.* {:.6e} 0\.7 {:.6e} 0\)".format(
        fitted, fitted + divider.M_EDGE), deck, re.M)
    assert "Vref ref_source 0 pwl(" in deck


def test_divider_run_alone_stops_after_the_fitted_part(monkeypatch, tmp_path):
    print("divider run without the direction check: M = 13 throughout, one reference edge")
    decks, _, fitted = fake_chain(monkeypatch)
    fit = {"band": 19, "fine": 34, "frequency_hz": 6.5e9}
    result = loop.measure_divider(ChainContext(), tmp_path, fit, direction=False)
    assert "direction" not in result and result["s_lock"] == 13
    assert result["simulated_s"] == pytest.approx(fitted, abs=2e-12)
    assert not re.search(r"^Vm\d .*pwl\(.*pwl", decks[0], re.M)
    assert "Vm0 m0_source 0 pwl(0 0 10p 0 110p 0.7)" in decks[0]


def test_divider_run_fails_when_a_case_reads_the_wrong_way(monkeypatch, tmp_path):
    print("divider run: a DCO at 6.0 GHz leaves the fast case at 0, which fails")
    fake_chain(monkeypatch, f_osc=6.0e9)
    fit = {"band": 19, "fine": 34, "frequency_hz": 6.0e9}
    with pytest.raises(divider.MeasurementError):
        loop.measure_divider(ChainContext(), tmp_path, fit)


# Step response

def test_step_settles_known_answers():
    print("judging step responses")
    assert loop.step_settles([5, 5, 4, 4, 3, 3, 2, 2, 1, 2])
    assert not loop.step_settles([5, 5, 4, 4, 3, 3, 2, 2, 3, 2])
    assert not loop.step_settles([7, 5, 4, 4, 3, 3, 2, 2, 1, 2])
    assert not loop.step_settles([2, 2, 1, 2, 3, 3, 4, 4, 5, 5])
    assert loop.step_settles([-5, -5, -4, -3, -2, -2, -1, 0, -1, -2])
    with pytest.raises(loop.LoopError):
        loop.step_settles([5, 4, 3])


def rows_of(errors_ps, codes, fines, states):
    return [{"edge": k * loop.PERIOD, "error": e * PS, "e": c, "fine": f, "state": s}
            for k, (e, c, f, s) in enumerate(zip(errors_ps, codes, fines, states))]


def test_correction_sign_reads_the_first_large_error():
    print("reading the sign of the first correction")
    states = [0, 0] + [loop.TRACK] * 5
    rows = rows_of([51, 51, 50, 44, 38, 33, 29], [0, 0, 5, 4, 4, 3, 3],
                   [40, 40, 40, 37, 37, 36, 36], states)
    assert loop.correction_sign(rows, 2)
    rows[3]["fine"] = 43
    assert not loop.correction_sign(rows, 2)
    rows = rows_of([1, 1, 1, 1, 1], [0, 0, 1, 1, 0], [40] * 5, [0, 0] + [loop.TRACK] * 3)
    with pytest.raises(loop.LoopError):
        loop.correction_sign(rows, 2)


BLOCKS = {"dco": {"params": FIT, "band": 19, "fine": 39, "frequency_hz": 6.5e9,
                  "lsb_hz": 3.9e6, "band_step_lsb": 37.7, "residual_hz": 3e5,
                  "measured": {"codes": [(0, 48), (19, 39)], "frequencies_hz": [9e9, 6.5e9]}},
          "tdc": {"step_ps": 10.2, "skew_7_8_ps": -5.2, "skew_8_9_ps": 5.2, "offset_ps": 0.0,
                  "valid_ps": 127.0},
          "divider": {"delay_ps": 51.7, "s_lock": 13, "timing": {"ck2_rise": 29.7}}}


def test_step_record_carries_start_errors_and_blocks():
    print("writing the step record for the model")
    rows = rows_of([66, 66, 65, 59], [6, 6, 6, 5], [39, 39, 39, 36],
                   [0, 0, loop.TRACK, loop.TRACK])
    rows[3]["error"] = math.nan
    record = loop.step_record(BLOCKS, rows, 2, 19, 39, 67e-12)
    assert record["start"] == {"band": 19, "fine": 39, "step_ps": pytest.approx(66.0),
                               "step_codes": pytest.approx(66 / 10.2),
                               "placed_ps": pytest.approx(67.0),
                               "code": loop.TRANSISTOR_START_CODE}
    assert loop.step_record(BLOCKS, rows, 2, 19, 39, 67e-12, 14)["start"]["code"] == 14
    assert record["errors_ps"][:3] == pytest.approx([66, 66, 65]) and record["errors_ps"][3] is None
    assert record["codes"] == [6, 6, 6, 5] and record["fine"] == [39, 39, 39, 36]
    assert record["states"] == [0, 0, loop.TRACK, loop.TRACK] and record["first_track"] == 2
    assert record["blocks"]["tdc"]["step_ps"] == 10.2
    assert record["blocks"]["dco"]["period"]["tb"] == FIT["tb"]
    json.dumps(record)
    rows[0]["error"] = math.nan
    with pytest.raises(loop.LoopError):
        loop.step_record(BLOCKS, rows, 2, 19, 39, 67e-12)
    with pytest.raises(loop.LoopError):
        loop.step_record(BLOCKS, [], 0, 19, 39, 67e-12)


class Context:
    temp = 25.0


def test_model_measurements_take_the_bench_figures():
    print("handing the block measurements to the model comparison")
    measured = loop.model_measurements(Context(), BLOCKS)
    assert measured["temperature"] == 25.0
    assert measured["dco"] == {"codes": [[0, 48], [19, 39]], "frequencies": [9e9, 6.5e9]}
    assert measured["tdc"]["valid_ps"] == 127.0
    assert measured["divider"] == {"delay_ps": 51.7, "ck2_delay_ps": 29.7, "s_lock": 13}


def test_model_comparison_refuses_a_short_or_broken_run(tmp_path):
    print("comparing runs with too few edges or a missing divided edge")
    record = {"start": {"band": 19, "fine": 39}, "errors_ps": [66.0] * (loop.TRANSISTOR_EDGES - 1)}
    with pytest.raises(loop.LoopError):
        loop.compare_with_model(Context(), BLOCKS, record, tmp_path)
    record["errors_ps"] = [None] + [66.0] * (loop.TRANSISTOR_EDGES - 1)
    with pytest.raises(ValueError):
        loop.compare_with_model(Context(), BLOCKS, record, tmp_path)


# Placement

def test_placement_reads_the_control_section_and_fails_without_it():
    print("reading a run's placement")
    log = ("stop\nplacement: now 3.69E-09 divided 3.97E-09 buffered 3.4E-10 delay 3.89E-09\n"
           "lock: 1.5e-07\n")
    placed = loop.placement(log)
    assert placed["delay"] == pytest.approx(3.89e-9)
    assert placed["lock"] == pytest.approx(1.5e-7)
    assert loop.placement(log.replace("lock: 1.5e-07\n", ""))["lock"] is None
    with pytest.raises(loop.LoopError):
        loop.placement("no placement here")


def test_edge_points_follow_the_shape_both_ways():
    print("drawing ck2 edges from their shape")
    rising = loop.edge_points(1e-9, 20e-12, TIMING["ck2_rise_shape"], True, 0.7)
    assert rising[0] == (1e-9, 0.0) and rising[-1] == (pytest.approx(1.02e-9), 0.7)
    assert rising[5] == (pytest.approx(1e-9 + 0.27 * 20e-12), pytest.approx(0.35))
    falling = loop.edge_points(1e-9, 20e-12, TIMING["ck2_fall_shape"], False, 0.7)
    assert falling[0] == (pytest.approx(1e-9), 0.7) and falling[-1][1] == 0.0
    assert [t for t, _ in falling] == sorted(t for t, _ in falling)
    assert falling[5] == (pytest.approx(1e-9 + (1 - 0.68) * 20e-12), pytest.approx(0.35))


# Settling deck

@pytest.fixture(scope="module")
def settling_deck():
    ctx = spice.Context("tt", workdir=spice.ROOT / "runs" / "loop" / "tests")
    ring = bh.ring_params(FIT, 19, 39, loop.DCO_START)
    params = bh.core_params(ring, bh.divider_params(TIMING, loop.M, cref_ff=0.1))
    late = loop.settling_lateness({"step_ps": 11.0, "skew_8_9_ps": 5.6})
    plan = loop.run_plan(bh.ring_period(ring, 19, 39), 15.3, late,
                         loop.SETTLING_CYCLES,
                         after_lock=loop.SETTLING_AFTER_LOCK,
                         max_step_ps=loop.SETTLING_MAX_STEP_PS)
    return ctx, loop.loop_deck(ctx, "settling", 19, 39, plan, "settling.raw", params)


def with_core(deck, old, new):
    """The deck with its settling core's text changed, inlined after the includes."""
    core_path = spice.ROOT / "circuits" / "behavioural" / "pll_core.sp"
    core = core_path.read_text()
    assert old in core, old
    include = f'.include "{core_path}"\n'
    assert include in deck
    return deck.replace(include, core.replace(old, new) + "\n")


def test_settling_deck_of_the_bench_keeps_to_the_two_run_form(settling_deck):
    print("checking the bench's own settling deck")
    _, deck = settling_deck
    assert loop.settling_deck_errors(deck) == []
    loop.check_settling_deck(deck)


BEHAVIOURAL_TDC = """.subckt tdc_model vdd vss start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
aread [start stop] [ds dp] tdc_model_bridge
.model tdc_model_bridge adc_bridge(in_low=0.35 in_high=0.35)
.ends
"""


@pytest.mark.parametrize("what, old, new, extra", [
    ("a behavioural TDC", "+ tdc\n", "+ tdc_model\n", BEHAVIOURAL_TDC),
    ("a TDC of the same name with a bridge", "", "", BEHAVIOURAL_TDC.replace("tdc_model", "tdc")),
    ("a behavioural reference buffer", "xrefbuf vdd_buf vss ref_pad clk_ref ref_buffer",
     "Bref clk_ref vss V = vdd*(v(ref_pad) > vdd/2)", ""),
    ("the divided edge from the behavioural divider",
     "xrediv vdd_div vss tc ck2 div retime_ff", "Rdiv tc div 1", ""),
    ("a divided-edge flop of gates",
     "xrediv vdd_div vss tc ck2 div retime_ff", "xrediv vdd_div vss tc ck2 div flop_model",
     ".subckt flop_model vdd vss d clk q\naff d clk NULL NULL q NULL ff\n"
     ".model ff d_dff\n.ends\n"),
    ("swapped TDC inputs", "xtdc vdd_tdc vss clk_ref div", "xtdc vdd_tdc vss div clk_ref", ""),
    ("a flop clocked by tc", "xrediv vdd_div vss tc ck2 div retime_ff",
     "xrediv vdd_div vss ck2 tc div retime_ff", ""),
    ("a source in the core", "* Square the reference", "Vextra extra vss 0\n* Square the reference",
     ""),
])
def test_settling_deck_check_refuses_other_behavioural_blocks(settling_deck, what, old, new,
                                                              extra):
    print(f"checking a settling deck with {what}")
    _, deck = settling_deck
    changed = with_core(deck, old, new) if old else deck
    changed = changed.replace("\nxcore\n", f"\n{extra}xcore\n", 1)
    errors = loop.settling_deck_errors(changed)
    print(errors)
    assert errors
    with pytest.raises(loop.LoopError):
        loop.check_settling_deck(changed)


def test_settling_deck_check_refuses_a_transistor_deck(settling_deck):
    print("checking a transistor deck as a settling deck")
    ctx, _ = settling_deck
    plan = loop.run_plan(bh.dco_period(FIT, 19, 39), 15.3, 50e-12, 12)
    assert loop.settling_deck_errors(loop.loop_deck(ctx, "transistor", 19, 39, plan, "t.raw"))


def test_settling_deck_places_its_reference_and_stops_after_lock(settling_deck):
    print("reading the settling deck's control section")
    _, deck = settling_deck
    control = deck[deck.index(".control"):]
    assert re.search(r"^tran 1p \S+ 0 6p uic$", control, re.M)
    assert "stop when v(lg_lock) > 0.35" in control
    assert "alter vref pulse" in control and "alter vreset pwl" in control
    assert control.index("alter vref") < control.index("resume")


# Runs side by side

DECK = """* two nodes
v1 a 0 PULSE(0 1 0 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 1p
.control
tran 1p {stop}
{extra}
.endc
.end
"""


def test_runs_side_by_side_count_their_own_cpu(tmp_path):
    print("running two decks side by side")
    jobs = [(DECK.format(stop="20n", extra=""), tmp_path / "a", "a"),
            (DECK.format(stop="2u", extra=""), tmp_path / "b", "b")]
    (log_a, cpu_a, wall_a), (log_b, cpu_b, wall_b) = loop.run_side_by_side(jobs)
    assert cpu_b > cpu_a >= 0 and wall_a > 0 and wall_b > 0
    assert "No. of Data Rows" in log_b


def test_runs_side_by_side_fail_on_an_ngspice_error(tmp_path):
    print("running a deck that ngspice refuses")
    jobs = [(DECK.format(stop="20n", extra="meas tran x when v(b)=5 rise=1"), tmp_path, "bad")]
    with pytest.raises(spice.SimulationError):
        loop.run_side_by_side(jobs)


def test_runs_side_by_side_keep_an_error_in_its_place(tmp_path):
    print("running a refused deck beside a good one, keeping the error")
    jobs = [(DECK.format(stop="20n", extra="meas tran x when v(b)=5 rise=1"), tmp_path / "a", "bad"),
            (DECK.format(stop="20n", extra=""), tmp_path / "b", "good")]
    bad, good = loop.run_side_by_side(jobs, keep_errors=True)
    assert isinstance(bad, spice.SimulationError)
    assert "No. of Data Rows" in good[0]


# Time-step limits and the settling run's second try

def test_transistor_plan_keeps_three_ps_and_settling_takes_its_own():
    print("writing a transistor deck and a settling plan")
    plan = loop.run_plan(153.8e-12, 15.3, 40e-12, loop.TRANSISTOR_EDGES)
    assert plan["max_step_ps"] == loop.MAX_STEP_PS == 3.0
    assert loop.SETTLING_MAX_STEP_PS == 6.0
    ctx = spice.Context("tt", workdir=spice.ROOT / "runs" / "loop" / "tests")
    deck = loop.loop_deck(ctx, "transistor", 19, 39, plan, "t.raw")
    assert re.search(r"^tran 1p \S+ 0 3p uic$", deck, re.M)


@pytest.mark.parametrize("step", [0, -3, 12])
def test_run_plan_refuses_a_step_limit_out_of_range(step):
    with pytest.raises(loop.LoopError):
        loop.run_plan(153.8e-12, 15.3, 40e-12, 10, max_step_ps=step)


def test_settling_result_passes_a_finished_run_through():
    plan = loop.run_plan(153.8e-12, 15.3, 40e-12, 40, max_step_ps=6)
    result = ("log", 12.0, 13.0)
    assert loop.settling_result(result, None, plan, None) == (result, plan)


def test_settling_result_runs_a_stopped_run_again_at_three_ps(monkeypatch, tmp_path):
    print("answering a timestep-too-small stop with a 3 ps run")
    plan = loop.run_plan(153.8e-12, 15.3, 40e-12, 40, max_step_ps=6)
    seen = []
    monkeypatch.setattr(loop, "run_side_by_side",
                        lambda jobs: seen.extend(jobs) or [("again", 20.0, 21.0)])
    error = spice.SimulationError("ngspice failed on x.sp (exit 1): doAnalyses: TRAN:  "
                                  "Timestep too small; time = 8.05e-09")
    result, used = loop.settling_result(error, lambda p: f"deck at {p['max_step_ps']:g} ps",
                                        plan, tmp_path)
    assert result == ("again", 20.0, 21.0) and used["max_step_ps"] == 3.0
    assert plan["max_step_ps"] == 6.0
    assert seen == [("deck at 3 ps", tmp_path, "settling")]


@pytest.mark.parametrize("message, step", [("singular matrix", 6), ("Timestep too small", 3)])
def test_settling_result_raises_other_errors_and_a_stop_at_three_ps(monkeypatch, message, step):
    plan = loop.run_plan(153.8e-12, 15.3, 40e-12, 40, max_step_ps=step)
    monkeypatch.setattr(loop, "run_side_by_side", lambda jobs: pytest.fail("ran again"))
    with pytest.raises(spice.SimulationError):
        loop.settling_result(spice.SimulationError(message), lambda p: "deck", plan, None)


def test_settling_deck_check_reads_the_blocks_the_deck_includes(settling_deck):
    print("checking a settling deck whose tdc file is a model")
    _, deck = settling_deck
    include = f'.include "{spice.ROOT / "circuits" / "tdc.sp"}"\n'
    assert include in deck
    changed = deck.replace(include, BEHAVIOURAL_TDC.replace("tdc_model", "tdc"))
    errors = loop.settling_deck_errors(changed)
    print(errors)
    assert any("aread" in error for error in errors)
