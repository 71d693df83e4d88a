"""TDC mismatch bench: DNL, worst picks, device draws and boundary search."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sitad import cosim, loop, spice, tdc
from sitad import behavioural as bh
from sitad import tdc_mismatch as mm

LSB = 16.0
COUNT = mm.LAST_CODE - mm.FIRST_CODE + 1
BOUNDARIES = range(mm.FIRST_CODE, mm.LAST_CODE + 2)
FIT = {"t0": 153.8e-12, "tb": 3.47e-12, "tx": 0.092e-12, "txx": -0.00001e-12,
       "tbx": 0.0003e-12, "b0": 19, "x0": 48}
TIMING = {"ck2_rise": 29.7, "ck2_fall": 22.6, "ck2_rise_edge": 22.8, "ck2_fall_edge": 20.9,
          "ck2_rise_shape": [0.03, 0.07, 0.12, 0.17, 0.27, 0.4, 0.49, 0.65, 0.81],
          "ck2_fall_shape": [0.26, 0.41, 0.51, 0.57, 0.68, 0.79, 0.84, 0.91, 0.96],
          "tc_rise": 53.1, "tc_fall": 45.5, "tc_rise_edge": 13.1, "tc_fall_edge": 9.3,
          "count": 24.3, "ckr": 46.0, "capture": 16.8, "capture_edge": 9.1, "osc_period": 153.8}


def boundaries_of(widths, start=-70.0, first=mm.FIRST_CODE):
    """Boundary skews from code first on, for the given code widths."""
    edges = {first: start}
    for offset, width in enumerate(widths):
        edges[first + offset + 1] = edges[first + offset] + width
    return edges


def points_around(edges, gap=0.2):
    """Skews just below and above every boundary, and their ideal codes."""
    skews = sorted(edge + side * gap for edge in edges.values() for side in (-1, 1))

    def code(skew):
        below = [k for k, edge in edges.items() if edge <= skew]
        return max(below) if below else min(edges) - 1
    return skews, [code(skew) for skew in skews]


# DNL

def test_equal_bins_give_zero_dnl():
    print(f"{COUNT} equal codes of 16 ps")
    skews, codes = points_around(boundaries_of([LSB] * COUNT))
    result = mm.dnl_of_points(skews, codes)
    assert result["lsb_ps"] == pytest.approx(LSB)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in result["dnl"].values())
    assert result["resolution_lsb"][8] == pytest.approx(0.4 / LSB)
    assert result["missing"] == []


@pytest.mark.parametrize("code", [mm.FIRST_CODE, 7, mm.LAST_CODE - 1])
def test_one_wide_bin_and_its_shrunk_neighbour(code):
    print(f"code {code} 1.5 LSB wide, code {code + 1} 0.5 LSB")
    widths = [LSB] * COUNT
    widths[code - mm.FIRST_CODE] += LSB / 2
    widths[code - mm.FIRST_CODE + 1] -= LSB / 2
    skews, codes = points_around(boundaries_of(widths))
    result = mm.dnl_of_points(skews, codes)
    assert result["dnl"][code] == pytest.approx(0.5)
    assert result["dnl"][code + 1] == pytest.approx(-0.5)
    others = [value for key, value in result["dnl"].items() if key not in (code, code + 1)]
    assert others == pytest.approx([0.0] * (COUNT - 2), abs=1e-9)


def test_a_wider_line_moves_the_lsb_not_the_dnl():
    skews, codes = points_around(boundaries_of([2 * LSB] * COUNT))
    result = mm.dnl_of_points(skews, codes)
    assert result["lsb_ps"] == pytest.approx(2 * LSB)
    assert max(abs(value) for value in result["dnl"].values()) < 1e-9


def test_a_code_never_seen_reads_minus_one():
    print("code 9 never read: its boundaries share one bracket")
    edges = boundaries_of([LSB] * COUNT)
    skews, codes = points_around(edges)
    kept = [(skew, code) for skew, code in zip(skews, codes) if code != 9]
    result = mm.dnl_of_points([skew for skew, _ in kept], [code for _, code in kept])
    assert result["dnl"][9] == -1.0
    assert result["missing"] == [9]
    assert result["dnl"][8] > 0 and result["dnl"][10] > 0


def test_brackets_read_each_side_of_a_boundary():
    found = mm.brackets([-10.0, -5.0, 5.0, 10.0], [6, 7, 8, 9], first=7, last=8)
    assert found == {7: (-10.0, -5.0), 8: (-5.0, 5.0), 9: (5.0, 10.0)}
    open_sides = mm.brackets([0.0], [8], first=7, last=8)
    assert open_sides == {7: (None, 0.0), 8: (None, 0.0), 9: (0.0, None)}


@pytest.mark.parametrize("skews,codes", [
    ([], []), ([0.0, 1.0], [8]), ([float("nan")], [8]), ([0.0], [17]), ([0.0], [-1]),
    ([0.0], [8.0]), ([0.0], [True]), (["1"], [8]), ([None], [8])])
def test_missing_or_garbled_points_raise(skews, codes):
    with pytest.raises(mm.MismatchError):
        mm.brackets(skews, codes)


def test_a_falling_code_raises():
    with pytest.raises(mm.MismatchError, match="not monotonic"):
        mm.brackets([0.0, 1.0, 2.0], [8, 7, 9])
    with pytest.raises(mm.MismatchError, match="not monotonic"):
        mm.brackets([1.0, 1.0], [8, 9])


def test_an_open_or_missing_boundary_raises():
    skews, codes = points_around(boundaries_of([LSB] * COUNT))
    found = mm.brackets(skews, codes)
    last = mm.LAST_CODE + 1
    with pytest.raises(mm.MismatchError):
        mm.dnl({**found, last: (found[last][0], None)})
    with pytest.raises(mm.MismatchError):
        mm.dnl({k: value for k, value in found.items() if k != 6})
    with pytest.raises(mm.MismatchError):
        mm.dnl({**found, 6: (found[6][1], found[6][0])})


# Worst picks

@pytest.mark.parametrize("values,key", [
    ({"a": 0.3, "b": -0.5, "c": 0.2}, "b"), ({"c": 0.2, "b": -0.5, "a": 0.3}, "b"),
    ({"a": -0.3, "b": 0.5}, "b"), ({"b": 0.5, "a": -0.3}, "b")])
def test_worst_picks_the_largest_magnitude_in_either_order(values, key):
    assert mm.worst(values) == (key, values[key])


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": None}])
def test_worst_refuses_nothing_or_garbage(values):
    with pytest.raises(mm.MismatchError):
        mm.worst(values)


def test_code8_centre_and_its_sign():
    found = {8: (-8.5, -7.5), 9: (9.5, 10.5)}
    assert mm.code8_centre(found) == pytest.approx(1.0)
    swapped = {8: (-10.5, -9.5), 9: (7.5, 8.5)}
    assert mm.code8_centre(swapped) == pytest.approx(-1.0)
    with pytest.raises(mm.MismatchError):
        mm.code8_centre({8: (-8.5, -7.5), 9: (9.5, None)})


def test_code8_edges_take_the_outer_end_of_each_bracket():
    print("code 8 from (-8.5, -7.5) to (9.5, 10.5): edges -8.5 and +10.5 ps")
    assert mm.code8_edges({8: (-8.5, -7.5), 9: (9.5, 10.5)}) == (-8.5, 10.5)
    assert mm.code8_edges({8: (-10.5, -9.5), 9: (7.5, 8.5)}) == (-10.5, 8.5)
    print("a code 8 wholly on one side of zero skew")
    assert mm.code8_edges({8: (-20.1, -18.5), 9: (-2.6, -1.0)}) == (-20.1, -1.0)
    assert mm.code8_edges({8: (1.0, 2.6), 9: (18.5, 20.1)}) == (1.0, 20.1)


@pytest.mark.parametrize("found", [{8: (-8.5, -7.5)}, {8: (-8.5, -7.5), 9: (9.5, None)},
                                   {8: (None, -7.5), 9: (9.5, 10.5)},
                                   {8: (-8.5, -7.5), 9: (10.5, 9.5)},
                                   {8: (-8.5, float("nan")), 9: (9.5, 10.5)}])
def test_code8_edges_refuse_an_open_or_garbled_bracket(found):
    with pytest.raises(mm.MismatchError):
        mm.code8_edges(found)


def test_bubbles_are_counted_not_repaired():
    words = [[1] * 8 + [0] * 8, [1] * 7 + [0, 1] + [0] * 7, [1] * 16]
    assert mm.bubble_words(words) == ["1111111010000000"]


def fake_result(seed, worst_code, worst_value, centre, edges=(-8.0, 8.0)):
    values = {code: 0.1 for code in range(mm.FIRST_CODE, mm.LAST_CODE + 1)}
    values[worst_code] = worst_value
    return {"seed": seed, "dnl": values, "centre_ps": centre, "edges_ps": edges, "bubbles": [],
            "missing": [], "lsb_ps": LSB, "resolution_lsb": {code: 0.05 for code in values}}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_name_the_worst_seed_and_code(order, capfd):
    results = [fake_result(3, 6, -0.45, 4.0), fake_result(7, 10, 0.3, -6.5)][::order]
    mm.print_figures(results)
    out = capfd.readouterr().out
    assert "dnl_lsb = 0.45\n" in out
    assert "worst DNL -0.450 LSB at seed 3, code 6" in out
    assert "code8_centre_ps = 6.5\n" in out
    assert "worst_centre_seed = 7\n" in out
    assert "seed3_code8_centre_ps = 4\n" in out and "seed7_code8_centre_ps = -6.5\n" in out
    assert "bubbles = 0\n" in out


@pytest.mark.parametrize("order", [1, -1])
def test_figures_name_the_far_edge_of_code8_over_the_seeds(order, capfd):
    print("seed 3: edges -4.1 and +12.2 ps; seed 7: -17.3 and +2.5 ps; the far edge is -17.3")
    results = [fake_result(3, 6, -0.45, 4.0, (-4.1, 12.2)),
               fake_result(7, 10, 0.3, -7.4, (-17.3, 2.5))][::order]
    mm.print_figures(results)
    out = capfd.readouterr().out
    assert "code8_edge_ps = 17.3\n" in out
    assert "worst_edge_seed = 7\n" in out
    assert "seed3_code8_edge_ps = 12.2\n" in out and "seed7_code8_edge_ps = -17.3\n" in out
    assert "code8_centre_ps = 7.4\n" in out


def test_figures_refuse_a_garbled_edge():
    results = [fake_result(3, 6, -0.45, 4.0, (-4.1, float("nan")))]
    with pytest.raises(mm.MismatchError):
        mm.print_figures(results)


# Device draws

LISTING = """   101 : n.xtdc.nn1 xtdc.tap1 xtdc.tap0 0 0 nmos_lvt l=20n nfin=2 delvtrand=   -1.2e-02     asej=1
   102 : n.xtdc.np1 xtdc.tap1 xtdc.tap0 vdd vdd pmos_lvt l=20n nfin=8 delvtrand=    4.0e-03 asej=1
   103 : rref refsource ref_pad 50
"""


def test_draws_are_read_from_the_listing():
    assert mm.draws(LISTING) == {"n.xtdc.nn1": (-0.012, 2), "n.xtdc.np1": (0.004, 8)}
    with pytest.raises(mm.MismatchError):
        mm.draws("   103 : rref refsource ref_pad 50\n")


def normal_draws(seed, count=400, scale=1.0):
    rng = np.random.default_rng(seed)
    nfins = rng.choice([1, 2, 4, 8], count)
    return {f"n{index}": (scale * 0.025 / math.sqrt(nfin) * rng.standard_normal(), int(nfin))
            for index, nfin in enumerate(nfins)}


def test_draw_check_passes_repeated_seeds_and_refuses_the_rest():
    print("runs of one seed alike, seeds apart, spread sigma_vt/sqrt(nfin)")
    first, second = normal_draws(1), normal_draws(2)
    assert mm.check_draws({1: [first, dict(first)], 2: [second]}, 0.025) == {1: 400, 2: 400}
    with pytest.raises(mm.MismatchError, match="drew the same"):
        mm.check_draws({1: [first], 2: [dict(first)]}, 0.025)
    with pytest.raises(mm.MismatchError, match="different offsets"):
        mm.check_draws({1: [first, second]}, 0.025)
    for scale in (0.5, 2.0, 0.0):
        with pytest.raises(mm.MismatchError, match="spread"):
            mm.check_draws({1: [normal_draws(1, scale=scale)]}, 0.025)
    with pytest.raises(mm.MismatchError):
        mm.check_draws({1: []}, 0.025)


# Boundary search

def ideal_tdc(edges):
    def evaluate(skews):
        return list(skews), [sum(1 for edge in edges.values() if edge <= skew) for skew in skews]
    return evaluate


@pytest.mark.parametrize("seed", range(6))
def test_search_brackets_every_boundary_of_a_mismatched_tdc(seed):
    print("searching a TDC whose boundaries sit up to 8 ps from their expected places")
    rng = np.random.default_rng(seed)
    edges = {k: (k - 8.5) * 16.5 + rng.normal(0, 1.5) for k in range(1, 17)}
    expected = {k: edges[k] + rng.uniform(-8.0, 8.0) for k in BOUNDARIES}
    calls = []

    def counted(skews):
        calls.append(len(skews))
        return ideal_tdc(edges)(skews)

    found, skews, codes = mm.search(counted, expected)
    for k in BOUNDARIES:
        below, above = found[k]
        assert below < edges[k] <= above
        assert above - below <= mm.RESOLUTION_PS + 1e-9
    assert len(calls) <= mm.MAX_ROUNDS and sum(calls) == len(skews)


@pytest.mark.parametrize("side", [1, -1])
def test_proposals_step_from_the_side_the_code_showed(side):
    print("steps of 1.6, 1.6 and 3.2 ps away from a first skew that fell on one side")
    stepped = {}
    asked = []
    found = {8: (None, 0.0)} if side == 1 else {8: (0.0, None)}
    for _ in range(3):
        asks = mm.proposals(found, {8: 0.0}, stepped, resolution=1.6)
        assert len(asks) == 1
        asked.append(asks[0])
        found = {8: (None, asks[0])} if side == 1 else {8: (asks[0], None)}
    assert asked == pytest.approx([-side * 1.6, -side * 3.2, -side * 6.4])


def test_proposals_ask_the_expected_boundary_and_cut_narrow_brackets():
    assert mm.proposals({8: (None, None)}, {8: 2.5}, {}, resolution=1.6) == [2.5]
    assert mm.proposals({8: (-20.0, 20.0)}, {8: 2.5}, {}, resolution=1.6) == [2.5]
    assert mm.proposals({8: (0.0, 4.5)}, {8: 9.0}, {}, resolution=1.6) == \
        pytest.approx([1.5, 3.0])
    assert mm.proposals({8: (0.0, 3.2)}, {8: 0.0}, {}, resolution=1.6) == pytest.approx([1.6])
    assert mm.proposals({8: (0.0, 1.6)}, {8: 0.0}, {}, resolution=1.6) == []


def test_search_finds_a_missing_code():
    print("code 9 only 0.5 ps wide: it reads as missing or nearly so")
    edges = {k: (k - 8.5) * 16.5 for k in range(1, 17)}
    edges[10] = edges[9] + 0.5
    found, _, _ = mm.search(ideal_tdc(edges), {k: edges[k] for k in BOUNDARIES})
    result = mm.dnl(found)
    assert result["dnl"][9] < -0.9


def test_search_fails_when_it_cannot_bracket():
    flat = lambda skews: (list(skews), [8] * len(skews))  # noqa: E731
    with pytest.raises(mm.MismatchError):
        mm.search(flat, {k: (k - 8.5) * 16.5 for k in BOUNDARIES})
    short = lambda skews: (list(skews), [8] * (len(skews) - 1))  # noqa: E731
    with pytest.raises(mm.MismatchError):
        mm.search(short, {k: (k - 8.5) * 16.5 for k in BOUNDARIES})


def test_predictions_follow_the_flop_inputs_and_clock():
    lead = {"input_ps": [20.0 + 16.0 * k for k in range(16)], "clock_ps": 120.0, "step_ps": 16.0}
    expected = mm.predictions(lead)
    assert expected[8] == pytest.approx(20.0 + 16.0 * 7 - 120.0 - mm.APERTURE_STEPS * 16.0)
    assert expected[mm.LAST_CODE + 1] - expected[mm.FIRST_CODE] == pytest.approx(COUNT * 16.0)
    assert sorted(expected) == list(BOUNDARIES)


def test_every_batch_of_a_seed_follows_a_lone_start(monkeypatch, tmp_path):
    print("a seed's lead and every batch of pairs on an ideal 16 ps line, run by a fake")
    step = 16.0
    line = {"tap_ps": [20.0 + step * k for k in range(tdc.BITS + 1)],
            "input_ps": [20.0 + step * k for k in range(tdc.BITS)], "clock_ps": 120.0}
    expected = mm.predictions({**line, "step_ps": step})
    edges = {k: expected.get(k, (k - 8) * step) + 3.0 for k in range(1, tdc.BITS + 1)}
    calls = []

    def fake(ctx, workdir, skews, name="tdc_pairs", lead=False, **options):
        calls.append((name, lead, options.get("inputs", False)))
        Path(workdir).mkdir(parents=True, exist_ok=True)
        (Path(workdir) / f"{name}.listing").write_text(LISTING)
        common = {"delays": {"start_ps": 15.0, "stop_ps": 35.0}, "cpu_s": 1.0}
        if not skews:
            return {**line, **common}
        codes = [sum(1 for edge in edges.values() if edge <= skew) for skew in skews]
        return {"placed": list(skews), "codes": codes,
                "words": [[1] * code + [0] * (tdc.BITS - code) for code in codes], **common}

    monkeypatch.setattr(mm.tdc, "run_pairs", fake)
    result = mm.measure_seed(None, tmp_path, 1)
    assert calls[0] == ("lead", True, True)
    assert len(calls) > 2 and all(lead and not inputs for _, lead, inputs in calls[1:])
    assert result["edges_ps"] == pytest.approx((edges[8], edges[9]), abs=mm.RESOLUTION_PS)
    assert result["edges_ps"][0] < edges[8] and result["edges_ps"][1] >= edges[9]


# Seeded decks

def listing_of(deck, workdir, name):
    """Run ngspice on a deck whose control section only lists the expanded netlist."""
    control = f".control\nlisting expand > {name}.listing\nquit 0\n.endc\n.end\n"
    deck = re.sub(r"(?s)\.control.*", control, deck)
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = spice.pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (workdir / ".spiceinit").write_text(spice.SPICEINIT.format(osdi=osdi))
    (workdir / f"{name}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, check=True,
                   capture_output=True, timeout=120)
    return mm.draws((workdir / f"{name}.listing").read_text())


@pytest.mark.quick
def test_settling_core_draws_the_bench_offsets_at_a_seed(tmp_path):
    print("the same seed gives ref_buffer, the div flop and the TDC the same offsets in both decks")
    ctx = spice.Context("ss", workdir=tmp_path)
    ctx.header = ctx.header + ".option seed=1\n"
    bench, _ = tdc.pair_deck(ctx, [0.0], "bench", lead=False, mismatch=1, seed=6)
    cosim.require_library()
    ring = bh.ring_params(FIT, 19, 39, loop.DCO_START)
    params = bh.core_params(ring, bh.divider_params(TIMING, loop.M, cref_ff=0.1))
    plan = loop.run_plan(bh.ring_period(ring, 19, 39), 15.3, 20e-12, loop.SETTLING_CYCLES,
                         seed=6)
    settling = loop.loop_deck(ctx, "settling", 19, 39, plan, "settling.raw", params)
    assert ".param wire_scale=1 mismatch=1" in settling
    here, there = listing_of(bench, tmp_path, "bench"), listing_of(settling, tmp_path, "settling")
    blocks = ("n.xrefbuf.", "n.xrediv.", "n.xtdc.")
    mine = {name: value for name, value in here.items() if name.startswith(blocks)}
    core = {name.replace("n.xcore.", "n."): value for name, value in there.items()
            if name.startswith(tuple(block.replace("n.", "n.xcore.") for block in blocks))}
    assert len(mine) > 400 and mine == core
    assert any(value != 0 for value, _ in mine.values())


@pytest.mark.parametrize("argv", [["--codes", "9", "12"], ["--codes", "0", "12"],
                                  ["--codes", "4", "16"], ["--resolution", "0"],
                                  ["--seeds"]])
def test_the_bench_refuses_a_garbled_command_line(argv):
    with pytest.raises(SystemExit):
        mm.run(argv)
