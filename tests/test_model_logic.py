"""Model runs with the logic under cocotb"""

import math

import pytest

from model import agreement, blocks, figures, runner
from model.blocks import BandCurve
from sitad import loop

# Block figures near those of the schematic at tt: a 34.3-LSB band step and a 4.5 MHz fine LSB
# at 6.5 GHz, an 11.0 ps TDC step and its code-8 boundaries, and the divider's delays
TDC = {"step_ps": 11.0, "skew_7_8_ps": -6.0, "skew_8_9_ps": 5.6, "valid_ps": 141.0}
DIVIDER = {"delay_ps": 61.0, "ck2_delay_ps": 36.0, "s_lock": 13}
CURVE = BandCurve(34.3, [80.7e-12, 3.633e-12, 1.1e-15])


def measured(curve=CURVE):
    """Block measurements as the loop bench makes them, from a curve of known form."""
    band, fine = min(((b, f) for b in range(64) for f in range(97)),
                     key=lambda code: abs(1 / curve.period(*code) - 6.5e9) + abs(code[1] - 48) * 1e3)
    codes = [(b, 48) for b in (0, 16, 32, 48, 63)]
    codes += [(b, f) for b in (band - 1, band, band + 1) for f in (16, 48, 80) if (b, f) not in codes]
    return {"temperature": 25.0, "tdc": dict(TDC), "divider": dict(DIVIDER),
            "dco": {"codes": codes, "frequencies": [1 / curve.period(*code) for code in codes]}}, \
        {"band": band, "fine": fine, "n": 26}


# The loop bench's own start and run length: 57.8 ps late (5.25 TDC steps) for 10 edges
STEP = loop.start_lateness(TDC, loop.TRANSISTOR_START_CODE, agreement.LEAST_STEP)


@pytest.fixture(scope="module")
def step_responses(tmp_path_factory):
    print(f"building the logic for cocotb and running a {STEP * 1e12:.1f} ps phase step for "
          f"{loop.TRANSISTOR_EDGES} edges three times")
    data, start = measured()
    responses, residual = agreement.responses(data, start, STEP, loop.TRANSISTOR_EDGES,
                                              tmp_path_factory.mktemp("steps"),
                                              kp_scales=(None, 2.0, 0.5, 1.0))
    assert residual < 1e3
    return responses


def test_step_response_settles_toward_zero(step_responses):
    nominal = step_responses[0]
    print(f"nominal response in ps: {[round(e * 1e12, 1) for e in nominal]}")
    assert STEP == pytest.approx(57.8e-12, abs=0.05e-12)
    assert len(nominal) == loop.TRANSISTOR_EDGES and nominal[0] == pytest.approx(STEP)
    assert abs(nominal[-1]) < 0.5 * nominal[0]
    assert all(math.isfinite(value) for value in nominal)


@pytest.mark.parametrize("index,scale", [(1, 2.0), (2, 0.5)])
def test_proportional_gain_moves_the_agreement_figure(step_responses, index, scale):
    # A gain write restarts the loop, so the scaled runs are read against Kp written back as is
    nominal = step_responses[3]
    error = figures.model_error_pct(step_responses[index], nominal)
    print(f"Kp times {scale}: {error:.1f}% against the model with Kp written back as read")
    assert error > 20
    assert figures.model_error_pct(nominal, nominal) == 0.0


def test_agreement_refuses_a_small_step_and_garbled_blocks(tmp_path):
    print("steps of 3 and 4.99 TDC steps, a garbled run and block figures without the TDC are refused")
    data, start = measured()
    with pytest.raises(figures.FigureError):
        agreement.model_error(data, start, [30e-12] * loop.TRANSISTOR_EDGES, tmp_path)
    with pytest.raises(figures.FigureError):
        agreement.model_error(data, start, [54.9e-12] * loop.TRANSISTOR_EDGES, tmp_path)
    with pytest.raises(figures.FigureError):
        agreement.model_error(data, start, [60e-12] + [math.nan] * (loop.TRANSISTOR_EDGES - 1), tmp_path)
    broken = dict(data)
    del broken["divider"]
    with pytest.raises(blocks.BlockError):
        agreement.block_figures(broken, start["band"])
    with pytest.raises(blocks.BlockError):
        agreement.block_figures(data, 40)


def test_lock_from_reset_and_mode_changes(tmp_path):
    print("lock from reset at N = 22 and 26, then N written, refused and reset")
    data, start = measured()
    figures_, _ = agreement.block_figures(data, start["band"])
    figures_ = blocks.Blocks([(0.0, figures_.curves[0][1]), (105.0, figures_.curves[0][1])],
                             [(0.0, figures_.tdc[0][1]), (105.0, figures_.tdc[0][1])],
                             [(0.0, figures_.divider[0][1]), (105.0, figures_.divider[0][1])])
    runs = [{"kind": "lock", "n": n, "phase": 0.375, "temperature": 25.0, "limit": 2500}
            for n in (22, 26)]
    runs.append({"kind": "mode", "first_n": 26, "second_n": 22, "refused_n": 27,
                 "temperature": 25.0, "limit": 2500, "hold_cycles": 200})
    results, _ = runner.run({"blocks": figures_.to_dict(), "runs": runs}, tmp_path)
    for result in results[:2]:
        print(f"N = {result['n']}: lock after {result['lock_time_s'] * 1e6:.2f} us")
        assert result["lock_time_s"] is not None and result["lock_time_s"] < 3e-6
        assert result["state"] == 4 and result["cal_fail"] == 0
    mode = results[2]
    print(f"mode changes: {mode}")
    assert mode["relock_after_write_s"] is not None and mode["m_after_write"] == 11
    assert mode["n_after_refused"] == 22 and mode["refused_drops"] == 0
    assert mode["relock_after_reset_s"] is not None


def test_missing_logic_sources_fail(monkeypatch, tmp_path):
    print("a run without the logic's sources fails")
    monkeypatch.setattr(runner, "ROOT", tmp_path)
    with pytest.raises(runner.ModelRunError):
        runner.sources()
