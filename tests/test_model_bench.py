"""Model bench helper tests"""

import concurrent.futures
import math

import numpy as np
import pytest

from model.blocks import BandCurve
from model.figures import FigureError
from sitad import dco, model_bench, spice
from sitad.measure import MeasurementError
from sitad.model_bench import BenchError


def test_temperature_moves_only_the_temp_line():
    print("the corner at 105 C keeps its process, supply and parameters")
    ctx = spice.Context("tt", workdir="runs/test_model_bench")
    hot = model_bench.at_temperature(ctx, 105.0)
    assert ".temp 105\n" in hot.header
    assert hot.header.replace(".temp 105", ".temp 25") == ctx.header
    assert hot.temp == 105.0 and ctx.temp == 25.0
    ctx.header = ctx.header.replace(".temp 25\n", "")
    with pytest.raises(BenchError):
        model_bench.at_temperature(ctx, 0.0)
    ctx.header += ".temp 1\n.temp 2\n"
    with pytest.raises(BenchError):
        model_bench.at_temperature(ctx, 0.0)


def test_nearest_code_for_a_known_curve():
    print("6.5 GHz on a linear curve lies at band 18, fine 63 or its equal near mid code")
    curve = BandCurve(38.0, [85e-12, 3.5e-12])
    band, fine = model_bench.nearest_code(curve.period, 6.5e9)
    assert abs(1 / curve.period(band, fine) - 6.5e9) < 2.5e6
    assert band in (18, 19) and abs(fine - 48) <= 25
    with pytest.raises(BenchError):
        model_bench.nearest_code(curve.period, 20e9)


def test_divider_deck_takes_the_loop_step_and_a_settled_div2():
    print("the divider deck runs at 3 ps with div2 started settled")
    deck = "* chain\n.options method=trap\n.tran 1p 2.000000e-09 0 1e-12 uic\n.end\n"
    adapted = model_bench._adapted(deck, 0.7)
    assert ".tran 1p 2.000000e-09 0 3p uic" in adapted
    assert ".ic v(xdiv2.y)=0.7 v(ck2b)=0.7\n.options method=trap" in adapted
    with pytest.raises(BenchError):
        model_bench._adapted(deck.replace(" uic", ""), 0.7)


def test_register_map_is_read_from_the_logic(tmp_path):
    print("register addresses come from the logic's source, in decimal or hex")
    from model import logic
    found = logic.register_map()
    assert found["N"] == 0 and found["KP"] == 4 and found["KI"] == 5
    other = tmp_path / "regs.sv"
    other.write_text("localparam logic [3:0] ADDR_N = 4'h0;\nlocalparam logic [3:0] ADDR_KP = 4'hA;\n"
                     "localparam logic [3:0] ADDR_KI = 4'd5;\n")
    assert logic.register_map(other) == {"N": 0, "KP": 10, "KI": 5}
    other.write_text("localparam logic [3:0] ADDR_N = 4'd0;\n")
    with pytest.raises(ValueError):
        logic.register_map(other)


# DCO windows

def test_read_code_takes_the_last_four_edges_of_a_short_run(monkeypatch):
    print("a code is read by the DCO's own method over 5.9 expected periods, last four edges")
    calls = []

    def run_code(ctx, band, fine, folder, settle_ns, measure_ns, **options):
        calls.append((band, fine, settle_ns, measure_ns, options))
        return dco.CodeRun(1 / 405e-12, 1e-3, 2e-5, 2e-12, measure_ns)
    monkeypatch.setattr(model_bench.dco, "run_code", run_code)
    result = model_bench.read_code(None, (40, 7), "folder", 400e-12, 0.1e-12)
    assert result == {"frequency": pytest.approx(1 / 405e-12), "spread": 2e-5, "step_s": 2e-12}
    band, fine, settle, measure, options = calls[0]
    assert (band, fine, settle) == (40, 7, 0.0)
    assert measure == pytest.approx(model_bench.RUN_PERIODS * 0.4)
    assert options["last_edges"] == options["min_edges"] == model_bench.WINDOW_EDGES == 4
    assert options["period"] == 400e-12 and options["lsb"] == 0.1e-12
    assert options["max_step_ps"] == model_bench.MAX_STEP_PS


# DCO figures

def runs_of(curve, shift=None, spread=1e-6):
    """Runs of every corner code on a curve, with the codes from shift[0] up lengthened by
    shift[1] fine LSB."""
    runs = {}
    for band, fine in model_bench.CORNER_CODES:
        period = curve.period(band, fine)
        if shift and band >= shift[0]:
            period += shift[1] * (curve.period(band, fine + 0.5) - curve.period(band, fine - 0.5))
        runs[(band, fine)] = {"frequency": 1 / period, "spread": spread, "step_s": 3e-12}
    return runs


SMOOTH = BandCurve(34.2, [117e-12, 6.0e-12, 0.012e-12, 2e-16])


def test_dco_figures_of_a_smooth_curve():
    print("a smooth curve of 34.2 LSB a band reads every carry as 34.2 and no deviation")
    figures = model_bench.dco_figures(runs_of(SMOOTH))
    assert figures["mean_step"] == pytest.approx(34.2, abs=0.01)
    assert abs(figures["deviation"]) < 0.01
    assert all(figures["steps"][band] == pytest.approx(34.2, abs=0.01)
               for band in model_bench.CARRY_BANDS)
    assert figures["residual_lsb"] < 0.01
    assert figures["overlap_pct"] == pytest.approx(100 * (96 - 34.2) / 96, abs=0.02)
    assert figures["low_hz"] == pytest.approx(1 / SMOOTH.period(63, 96))
    assert figures["high_hz"] == pytest.approx(1 / SMOOTH.period(0, 0))


@pytest.mark.parametrize("carry", [7, 55])
def test_dco_figures_find_a_long_carry_at_either_end(carry):
    print(f"a carry {carry} to {carry + 1} two LSB long is the worst step")
    figures = model_bench.dco_figures(runs_of(SMOOTH, shift=(carry + 1, 2.0)))
    assert figures["worst_band"] == carry
    assert figures["steps"][carry] == pytest.approx(36.2, abs=0.15)
    assert 1.6 < figures["deviation"] < 2.0


def test_dco_figures_read_a_doubled_carry_far_out():
    print("a thermometer cell of nine units makes every carry about two band steps")
    runs = runs_of(SMOOTH)
    for band, fine in model_bench.CORNER_CODES:
        extra = sum(band >= 8 * cell for cell in range(1, 8))
        lsb = SMOOTH.period(band, fine + 0.5) - SMOOTH.period(band, fine - 0.5)
        runs[(band, fine)]["frequency"] = 1 / (SMOOTH.period(band, fine) + extra * 34.2 * lsb)
    figures = model_bench.dco_figures(runs)
    assert abs(figures["deviation"]) > 20
    assert all(figures["steps"][band] > 60 for band in model_bench.CARRY_BANDS)


def test_dco_figures_refuse_a_missing_code():
    print("runs without the carry 31 to 32 are refused")
    runs = runs_of(SMOOTH)
    del runs[(32, 0)]
    with pytest.raises(BenchError):
        model_bench.dco_figures(runs)


def test_spread_in_lsb_known_answer():
    print("a spread of 1e-4 at 200 ps over a 0.2 ps LSB is 0.1 LSB")
    curve = BandCurve(40.0, [100e-12, 8e-12])
    code = (12, 40)
    runs = {code: {"frequency": 1 / 200e-12, "spread": 1e-4}}
    assert model_bench.spread_lsb(curve, runs) == pytest.approx(0.1)


def test_bench_codes_cover_every_carry_and_the_ends():
    print("every carry pair, both ends and a fine code at each temperature")
    for band in model_bench.CARRY_BANDS:
        assert (band, 0) in model_bench.CORNER_CODES and (band + 1, 0) in model_bench.CORNER_CODES
    for codes in (model_bench.CORNER_CODES, model_bench.TEMPERATURE_CODES):
        assert model_bench.FASTEST in codes and model_bench.SLOWEST in codes
    assert len(model_bench.TEMPERATURE_CODES) >= model_bench.MAPPING_DEGREE + 2


class DonePool:
    """A pool that runs each job at once."""

    def submit(self, function, *args):
        future = concurrent.futures.Future()
        future.set_result(function(*args))
        return future


def test_code_runs_size_each_code_from_the_ends(tmp_path, monkeypatch):
    print("ends of 60 and 208 ps give a fine LSB of 0.0626 ps and codes on a line between")
    calls = []

    def read_code(ctx, code, folder, period, lsb, periods):
        calls.append((code, period, lsb, periods))
        measured = {model_bench.FASTEST: 60e-12, model_bench.SLOWEST: 208e-12}
        return {"frequency": 1 / measured.get(code, period), "spread": 0.0, "step_s": 1e-12}
    monkeypatch.setattr(model_bench, "read_code", read_code)
    runs = model_bench.CodeRuns(None, DonePool(), tmp_path)
    runs.submit(model_bench.FASTEST, model_bench.PROBE_PERIOD, 7.0)
    runs.submit_slowest()
    runs.submit_between(model_bench.TEMPERATURE_CODES)
    by_code = {code: (period, lsb) for code, period, lsb, _ in calls}
    lengths = {code: periods for code, _, _, periods in calls}
    assert by_code[model_bench.FASTEST][1] is None
    assert lengths[model_bench.FASTEST] == 7.0 and lengths[(32, 0)] == model_bench.RUN_PERIODS
    assert by_code[model_bench.SLOWEST] == (pytest.approx(4.7 * 60e-12),
                                            pytest.approx(60e-12 / 900))
    period, lsb = by_code[(32, 0)]
    assert lsb == pytest.approx(148e-12 / (63 * 36 + 96))
    assert period == pytest.approx(60e-12 + 148e-12 * 32 / (63 + 96 / 36))
    assert set(runs.results()) == set(model_bench.TEMPERATURE_CODES)


def test_noise_runs_are_sized_from_the_dco_spectra():
    print("white FM of 2e-17 /Hz walks 0.2 ps a reference cycle; three runs, dither on and off")
    runs = model_bench.noise_runs(25.0, {"white": 2e-17, "flicker": 1e-11})
    assert [run["label"] for run in runs] == list(model_bench.NOISE_LABELS)
    assert runs[0]["dco_noise_s"] == pytest.approx(2e-13, rel=1e-9, abs=0)
    assert runs[0]["flicker"] == 1e-11 and runs[0]["dither"] == 1 and runs[1]["dither"] == 0
    assert "dco_noise_s" not in runs[2] and runs[2]["dither"] == 1
    assert all(run["cycles"] == model_bench.NOISE_CYCLES for run in runs)


def test_model_noise_refuses_missing_or_garbled_runs():
    print("a missing run, a short run, a lost divided edge or a dropped lock all fail")
    rng = np.random.default_rng(1)

    def result(label, errors=None, drops=0):
        errors = rng.normal(0, 1e-12, model_bench.NOISE_CYCLES) if errors is None else errors
        return {"kind": "noise", "label": label, "lock_time_s": 2e-6, "drops": drops,
                "errors_s": list(errors), "cpu_s": 1.0}

    good = [result(label) for label in model_bench.NOISE_LABELS]
    found = model_bench.model_noise(good)
    assert set(found) == set(model_bench.NOISE_LABELS)
    assert all(0.8e-12 < entry["rms"] < 1e-12 for entry in found.values())
    with pytest.raises(BenchError):
        model_bench.model_noise(good[:2])
    with pytest.raises(BenchError):
        model_bench.model_noise(good[:2] + [result(model_bench.NOISE_LABELS[2], np.zeros(100))])
    with pytest.raises(BenchError):
        model_bench.model_noise(good[:2] + [result(model_bench.NOISE_LABELS[2], drops=1)])
    lost = np.zeros(model_bench.NOISE_CYCLES)
    lost[7] = np.nan
    with pytest.raises(ValueError):
        model_bench.model_noise(good[:2] + [result(model_bench.NOISE_LABELS[2], lost)])


def test_divider_find_runs_a_whole_count_longer_without_a_reload(monkeypatch, tmp_path):
    from test_divider import synthetic_chain

    print("a counter knocked to 13 at start-up reloads only in the longer second run")
    stops, waves = [], []

    class Aligned(Exception):
        pass

    def chain_deck(ctx, m, stop, **options):
        stops.append(stop)
        return f".tran 1p {stop * 1e9:.4f}n 0 1p uic\n.options method=trap\n"

    def read_raw(path):
        if not waves:
            raise Aligned
        return waves.pop(0)

    monkeypatch.setattr(model_bench.divider, "chain_deck", chain_deck)
    monkeypatch.setattr(model_bench.spice, "run", lambda deck, folder, name: ("", 1.0))
    monkeypatch.setattr(model_bench.spice, "read_raw", read_raw)
    monkeypatch.setattr(model_bench.dco, "fixed_code_text", lambda band, fine: "")
    ctx = type("Context", (), {"vdd": 0.7})()
    short, _ = synthetic_chain(start_state=13, t_end=2.7e-9, osc_first=0.01e-9)
    long, _ = synthetic_chain(start_state=13, t_end=7.7e-9, osc_first=0.01e-9)
    waves += [short, long]
    with pytest.raises(Aligned):
        model_bench.measure_divider(ctx, tmp_path, 20, 48)
    ck2 = 2 / model_bench.TARGET_HZ
    assert stops[0] == pytest.approx(model_bench.DIVIDER_SETTLE + 7 * ck2)
    assert stops[1] == pytest.approx(stops[0] + 16 * ck2) and len(stops) == 3

    # A counter that reloads in neither run fails
    stops.clear()
    waves += [short, short]
    with pytest.raises(MeasurementError, match="no reload"):
        model_bench.measure_divider(ctx, tmp_path, 20, 48)
    assert len(stops) == 2

    # A reload inside the first run needs no second one, and the aligned run follows
    stops.clear()
    waves += [long]
    with pytest.raises(Aligned):
        model_bench.measure_divider(ctx, tmp_path, 20, 48)
    assert len(stops) == 2 and stops[1] < stops[0] + 16 * ck2


# Static phase error at the tracking gains

def tracking_result(cycles=2000, boost=64, late=3e-12, **changes):
    result = {"errors_s": [20e-12] * 100 + [late] * (cycles - 100),
              "states": [0, 0] + [4] * (cycles - 2), "locks": [0] * 40 + [1] * (cycles - 40),
              "bands": [19] * cycles, "boost": boost, "cal_fail": 0}
    result.update(changes)
    return result


def test_tracking_run_starts_a_quarter_step_into_code_10():
    print("with the 8-to-9 boundary at 5 ps and an 11 ps step the run starts 18.75 ps late")
    from model.blocks import Blocks
    tdc = {"step": 11e-12, "skew_7_8": -6e-12, "skew_8_9": 5e-12, "valid": 40e-12}
    divider = {"delay": 60e-12, "ck2_delay": 20e-12, "s_lock": 13}
    blocks = Blocks([(25.0, BandCurve(34.0, [80e-12, 3.0e-12]))], [(25.0, tdc)],
                    [(25.0, divider)])
    run = model_bench.tracking_run(blocks, 25.0, (19, 34))
    assert run["step_s"] == pytest.approx(18.75e-12)
    assert (run["band"], run["fine"], run["n"]) == (19, 34, 26)
    assert run["cycles"] - model_bench.TRACKING_READ >= 2 + 64 + model_bench.TRACKING_SETTLE


def test_tracking_error_known_answer_either_sign():
    print("a loop settled 3 ps late reads 3 ps, and 7 ps early over ten cycles reads 7 ps")
    assert model_bench.tracking_error(tracking_result()) == pytest.approx(3e-12)
    result = tracking_result()
    result["errors_s"][1500:1510] = [-7e-12] * 10
    assert model_bench.tracking_error(result) == pytest.approx(7e-12)
    result = tracking_result()
    result["errors_s"][500:510] = [-30e-12] * 10
    assert model_bench.tracking_error(result) == pytest.approx(3e-12)


def test_tracking_error_refuses_a_short_run_a_drop_a_hop_or_no_boost():
    print("a read inside the boost's settling, lock low, a hop, cal_fail or no boost is refused")
    bands = [19] * 1000 + [20] * 1000
    locks = [0] * 40 + [1] * 1900 + [0] * 60
    for result in (tracking_result(cycles=1300), tracking_result(boost=800),
                   tracking_result(boost=None), tracking_result(boost=0),
                   tracking_result(locks=locks), tracking_result(bands=bands),
                   tracking_result(cal_fail=1), tracking_result(states=[0] * 2000),
                   tracking_result(locks=[1] * 10)):
        with pytest.raises(BenchError):
            model_bench.tracking_error(result)
    result = tracking_result()
    result["errors_s"][1900] = math.nan
    with pytest.raises(FigureError):
        model_bench.tracking_error(result)


def test_step_scale_follows_the_logic():
    print("band steps of 34, 42 and 68 LSB scale the gains by 1, 79/64 and 2; the scale is held")
    assert model_bench.step_scale(34.0) == 1.0
    assert model_bench.step_scale(42.0) == 79 / 64
    assert model_bench.step_scale(68.0) == 2.0
    assert model_bench.step_scale(34.33) == 65 / 64
    assert model_bench.step_scale(10.0) == 0.5
    assert model_bench.step_scale(100.0) == 2.0
    for step in (0.0, -34.0, math.nan, math.inf):
        with pytest.raises(BenchError):
            model_bench.step_scale(step)


def test_transfers_run_after_a_search_and_after_a_fast_start():
    print("every N has one transfer after a search and one after a fast start")
    from model.blocks import Blocks
    tdc = {"step": 11e-12, "skew_7_8": -6e-12, "skew_8_9": 5e-12, "valid": 40e-12}
    divider = {"delay": 60e-12, "ck2_delay": 20e-12, "s_lock": 13}
    blocks = Blocks([(25.0, BandCurve(34.0, [80e-12, 3.0e-12]))], [(25.0, tdc)],
                    [(25.0, divider)])
    jobs = model_bench.model_jobs(blocks, 25.0, 11e-12)
    transfers = [run for job in jobs for run in job["runs"] if run["kind"] == "transfer"]
    assert sorted((run["n"], bool(run.get("fast_start"))) for run in transfers) == \
        sorted((n, fast) for n in model_bench.N_VALUES for fast in (False, True))


def transfer_result(n, fast):
    frequencies = list(model_bench.TONES_HZ)
    gains = [1.0 / math.sqrt(1 + (f / 4e6) ** 4) for f in frequencies]
    result = {"kind": "transfer", "n": n, "fast_start": int(fast), "frequencies": frequencies,
              "gains": gains, "drops": 0, "label": f"N = {n}"}
    if fast:
        result.update(read_back={"BAND": 19, "FINE": 40, "MEASURED": 42}, fast_lock_time_s=2e-7)
    return result


def test_bandwidth_printed_after_both_starts(capfd):
    print("a 4 MHz low-pass reads within 2% of 4 MHz eight times; a missing fast-start run is refused")
    results = [transfer_result(n, fast) for n in model_bench.N_VALUES for fast in (False, True)]
    results += [dict(tracking_result(), kind="tracking", label="tracking")]
    model_bench.print_model(results, 25.0)
    out = capfd.readouterr().out
    bandwidths = [float(line.split()[-1]) for line in out.splitlines() if "bandwidth_mhz" in line]
    assert len(bandwidths) == 8 and all(value == pytest.approx(4.0, rel=0.02) for value in bandwidths)
    assert out.count("after a fast start from band 19 fine 40 with the offset register at 42 LSB") == 4
    for dropped in (1, 2):
        with pytest.raises(BenchError, match="fast start expected"):
            model_bench.print_model(results[:dropped] + results[dropped + 1:], 25.0)
