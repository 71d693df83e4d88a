"""Model noise tests"""

import math

import numpy as np
import pytest

from model import phase_noise
from model.plant import Noise


def test_generated_sequences_hold_their_levels():
    print("seeded white and flicker sequences hold their PSD levels")
    white = phase_noise.white_sequence(1 << 16, 2e-12, seed=3)
    assert np.std(white) == pytest.approx(2e-12, rel=0.02, abs=0)
    assert np.array_equal(white, phase_noise.white_sequence(1 << 16, 2e-12, seed=3))
    level = 1e-13
    flicker = phase_noise.flicker_sequence(1 << 18, level, seed=5)
    assert np.array_equal(flicker, phase_noise.flicker_sequence(1 << 18, level, seed=5))
    assert not np.array_equal(flicker, phase_noise.flicker_sequence(1 << 18, level, seed=6))
    frequencies, psd = phase_noise.welch_psd(flicker, 250e6, 1 << 14)
    inside = (frequencies > 1e5) & (frequencies < 1e8)
    assert np.mean(psd[inside] * frequencies[inside]) == pytest.approx(level, rel=0.15, abs=0)
    _, doubled = phase_noise.welch_psd(2 * flicker, 250e6, 1 << 14)
    assert np.mean(doubled[inside] * frequencies[inside]) != pytest.approx(level, rel=0.5, abs=0)


def test_sequence_band_rms_of_white_timing_error():
    print("a white sequence of 1 ps holds 1 ps times sqrt(2 band / rate) in the band")
    values = phase_noise.white_sequence(1 << 17, 1e-12, seed=11)
    low, high = phase_noise.BAND
    known = 1e-12 * math.sqrt(2 * (high - low) / 250e6)
    assert phase_noise.sequence_band_rms(values) == pytest.approx(known, rel=0.03, abs=0)
    values[5] = np.nan
    with pytest.raises(phase_noise.SequenceError):
        phase_noise.sequence_band_rms(values)
    with pytest.raises(phase_noise.SequenceError):
        phase_noise.sequence_band_rms(values[:1000])


def test_plant_noise_draws_flicker_for_its_cycles_only():
    noise = Noise(seed=2, flicker=1e-13, cycles=100)
    draws = [noise.step() for _ in range(100)]
    assert np.std(draws) > 0
    with pytest.raises(ValueError):
        noise.step()
    with pytest.raises(ValueError):
        Noise(flicker=1e-13)
    assert Noise(seed=2).step() == 0.0


def test_noise_run_of_the_model_under_cocotb(tmp_path):
    print("the model's noise run at N = 26: quiet, with 2 ps of white DCO noise a cycle, and "
          "with the dither off; the noisy run against the sampled loop")
    from model import agreement, runner
    from model.blocks import BandCurve
    from sitad import jitter

    curve = BandCurve(34.3, [80.7e-12, 3.633e-12, 1.1e-15])
    codes = [(band, fine) for band in (0, 16, 17, 18, 19, 20, 32, 48, 63) for fine in (16, 48, 80)]
    data = {"temperature": 25.0,
            "tdc": {"step_ps": 11.0, "skew_7_8_ps": -6.0, "skew_8_9_ps": 5.6, "valid_ps": 141.0},
            "divider": {"delay_ps": 61.0, "ck2_delay_ps": 36.0, "s_lock": 13},
            "dco": {"codes": codes, "frequencies": [1 / curve.period(*code) for code in codes]}}
    figures_, _ = agreement.block_figures(data, 18)
    cycles, white = 8192, 2e-12
    base = {"kind": "noise", "n": 26, "temperature": 25.0, "limit": 2500, "settle_cycles": 300,
            "cycles": cycles, "seed": 3}
    runs = [dict(base, label="quiet"),
            dict(base, label="noisy", dco_noise_s=white, flicker=1e-11),
            dict(base, label="noisy, no dither", dco_noise_s=white, flicker=1e-11, dither=0)]
    results, _ = runner.run({"blocks": figures_.to_dict(), "runs": runs}, tmp_path)
    spreads = []
    for result in results:
        errors = np.asarray(result["errors_s"])
        assert result["lock_time_s"] is not None and result["drops"] == 0
        assert errors.size == cycles and np.all(np.isfinite(errors)) and result["cpu_s"] > 0
        spreads.append(np.std(errors))
        print(f"{result['label']}: {spreads[-1] * 1e12:.2f} ps rms")
    assert spreads[1] > 1.5 * spreads[0]
    assert spreads[2] != spreads[1]

    # Noise this strong spreads the TDC's codes, so the sampled loop holds
    band, fine = 18, 48
    for band_try in range(64):
        if abs(1 / curve.period(band_try, 48) - 6.5e9) < abs(1 / curve.period(band, 48) - 6.5e9):
            band = band_try
    lsb = 1 / curve.period(band, fine - 0.5) - 1 / curve.period(band, fine + 0.5)
    grid = np.linspace(250e6 / cycles, 125e6, 20000)
    loop = jitter.loop_gain(grid, 20, 10, lsb, 6.5e9, 11e-12)
    walk = 2 * white ** 2 / 250e6 / (4 * np.sin(np.pi * grid / 250e6) ** 2)
    known = math.sqrt(np.trapezoid(walk * np.abs(jitter.transfers(loop)[1]) ** 2, grid))
    print(f"sampled loop: {known * 1e12:.2f} ps rms")
    assert spreads[1] == pytest.approx(known, rel=0.25, abs=0)
