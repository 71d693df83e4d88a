"""Model block figure tests"""

import math

import pytest

from model import blocks
from model.blocks import BlockError, BandCurve


def synthetic(ratio=38.0, coefficients=(90e-12, 3.4e-12, 1.5e-15, -2e-16, 1e-18)):
    return BandCurve(ratio, list(coefficients))


def sample(curve, codes):
    return [1 / curve.period(band, fine) for band, fine in codes]


CODES = ([(0, 0), (0, 48), (63, 48), (63, 96), (32, 0), (32, 96)]
         + [(band, 48) for band in range(7, 60, 8)] + [(band, 48) for band in range(8, 57, 8)])


def test_fit_recovers_a_known_curve():
    print("fitting a curve of known ratio 38 from 20 codes")
    truth = synthetic()
    curve, residual = blocks.fit_band_curve(CODES, sample(truth, CODES))
    assert curve.ratio == pytest.approx(38.0, rel=1e-3)
    assert residual < 1e3
    for band, fine in ((5, 17), (40, 90), (63, 0)):
        assert curve.period(band, fine) == pytest.approx(truth.period(band, fine), rel=1e-6)


def test_fit_tells_apart_a_ratio_of_half():
    print("a curve with ratio 19 must not read 38")
    curve, _ = blocks.fit_band_curve(CODES, sample(synthetic(ratio=19.0), CODES))
    assert curve.ratio == pytest.approx(19.0, rel=1e-3)


def test_fit_refuses_garbled_input():
    print("checking garbled fit inputs")
    values = sample(synthetic(), CODES)
    with pytest.raises(BlockError):
        blocks.fit_band_curve(CODES, values[:-1])
    with pytest.raises(BlockError):
        blocks.fit_band_curve(CODES, values[:-1] + [math.nan])
    with pytest.raises(BlockError):
        blocks.fit_band_curve(CODES + [CODES[0]], values + [values[0]])
    with pytest.raises(BlockError):
        blocks.fit_band_curve([(band, 48) for band in range(10)], [1e9 * (10 - b) for b in range(10)])
    with pytest.raises(BlockError):
        blocks.fit_band_curve(CODES, [-value for value in values])
    with pytest.raises(BlockError):
        blocks.fit_band_curve([(64, 0)] + CODES[1:], values)


def test_non_monotonic_curve_is_refused():
    print("a period that falls with the band is refused")
    with pytest.raises(BlockError):
        blocks.check_monotonic(BandCurve(38.0, [300e-12, -3e-12]))


def test_band_steps_take_measured_carries():
    print("a carry measured two LSB long shows as the worst step")
    curve = BandCurve(40.0, [100e-12, 4e-12])
    lsb = 4e-12 / 40
    carries = {7: (curve.period(7, 48), curve.period(8, 48) + 2 * lsb)}
    steps = blocks.band_steps(curve, carries, 48)
    assert len(steps) == 63
    assert steps[0] == pytest.approx(40.0)
    assert steps[7] == pytest.approx(42.0)
    deviation, worst, mean = blocks.step_deviation(steps)
    assert worst == 7
    assert mean == pytest.approx(40 + 2 / 63)
    assert deviation == pytest.approx(2 - 2 / 63)


def test_step_deviation_picks_the_worst_in_both_orders():
    print("worst step deviation with the larger one first and last")
    assert blocks.step_deviation([38, 38, 36.5, 38, 40.2])[1] == 4
    assert blocks.step_deviation([40.2, 38, 36.5, 38, 38])[1] == 0
    assert blocks.step_deviation([38, 38, 35.0, 38, 40.2])[1] == 2
    with pytest.raises(BlockError):
        blocks.step_deviation([38.0])
    with pytest.raises(BlockError):
        blocks.step_deviation([38.0, math.inf])


TDC = {"step": 10e-12, "skew_7_8": -5e-12, "skew_8_9": 5e-12, "valid": 120e-12}
DIVIDER = {"delay": 50e-12, "ck2_delay": 30e-12, "s_lock": 13}


def test_blocks_interpolate_in_temperature():
    print("interpolating block figures between 0 and 105 C")
    base = synthetic()
    hot = blocks.MappedCurve(base, [0.0, 1.1])
    figures = blocks.Blocks([(0.0, base), (105.0, hot)],
                            [(0.0, TDC), (105.0, dict(TDC, step=12e-12))],
                            [(0.0, DIVIDER), (105.0, dict(DIVIDER, delay=60e-12))])
    assert figures.tdc_at(52.5)["step"] == pytest.approx(11e-12)
    assert figures.divider_at(21.0)["delay"] == pytest.approx(52e-12)
    assert figures.period(10, 20, 52.5) == pytest.approx(1.05 * base.period(10, 20))
    with pytest.raises(BlockError):
        figures.tdc_at(120.0)
    copy = blocks.Blocks.from_dict(figures.to_dict())
    assert copy.period(3, 4, 80.0) == pytest.approx(figures.period(3, 4, 80.0))


def test_blocks_refuse_garbled_figures():
    print("checking garbled block figures")
    base = synthetic()
    with pytest.raises(BlockError):
        blocks.Blocks([(25.0, base)], [(25.0, dict(TDC, skew_8_9=-6e-12))], [(25.0, DIVIDER)])
    with pytest.raises(BlockError):
        blocks.Blocks([(25.0, base)], [(25.0, {"step": 1e-11})], [(25.0, DIVIDER)])
    with pytest.raises(BlockError):
        blocks.Blocks([(25.0, base)], [], [(25.0, DIVIDER)])
    with pytest.raises(BlockError):
        blocks.Blocks.from_dict({"curves": []})
    with pytest.raises(BlockError):
        blocks.tdc_entry({"step_ps": 10.0})
    with pytest.raises(BlockError):
        blocks.divider_entry({"delay_ps": 50.0, "ck2_delay_ps": 30.0})


def test_mapped_curve_recovers_a_cubic_of_the_corner_period():
    print("fitting another temperature as a cubic of the corner's period")
    base = synthetic()
    truth = blocks.MappedCurve(base, [0.01, 0.93, -0.08, 0.05])
    codes = [(0, 0), (16, 0), (32, 0), (48, 0), (63, 96)]
    curve, residual = blocks.fit_mapped(base, codes, sample(truth, codes))
    assert curve.coefficients == pytest.approx([0.01, 0.93, -0.08, 0.05], rel=1e-6, abs=1e-9)
    assert residual < 1.0
    for band, fine in ((5, 17), (40, 90)):
        assert curve.period(band, fine) == pytest.approx(truth.period(band, fine), rel=1e-9)
    copy = blocks.curve_from_dict(curve.to_dict())
    assert copy.period(20, 30) == pytest.approx(curve.period(20, 30))


def test_mapped_fit_needs_a_code_beyond_its_coefficients():
    print("four codes leave no residual for a cubic and are refused")
    base = synthetic()
    codes = [(0, 0), (16, 0), (48, 0), (63, 96)]
    with pytest.raises(BlockError):
        blocks.fit_mapped(base, codes, sample(base, codes))
    with pytest.raises(BlockError):
        blocks.MappedCurve(base, [], 1e-9)
    with pytest.raises(BlockError):
        blocks.curve_from_dict({"kind": "mapped", "coefficients": [0.0, 1.0]})


@pytest.mark.parametrize("where", [0, -1])
def test_residual_in_lsb_known_answer(where):
    print(f"a code 0.3 LSB long at position {where} reads 0.3 LSB")
    curve = synthetic()
    codes = [(0, 0), (20, 48), (63, 96)]
    periods = [curve.period(*code) for code in codes]
    band, fine = codes[where]
    periods[where] += 0.3 * (curve.period(band, fine + 0.5) - curve.period(band, fine - 0.5))
    frequencies = [1 / period for period in periods]
    assert blocks.residual_lsb(curve, codes, frequencies) == pytest.approx(0.3, rel=1e-6)
    frequencies[1] = math.nan
    with pytest.raises(BlockError):
        blocks.residual_lsb(curve, codes, frequencies)
