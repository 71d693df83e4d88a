"""Jitter estimate tests"""

import math
import types

import numpy as np
import pytest

from sitad import jitter
from sitad.jitter import JitterError

PERIOD = 150e-12


def sensitivity(phase):
    return 80.0 * np.sin(2 * np.pi * phase) + 20.0


def synthetic_edges(kicks, scale_check=1.0, count=None, scaled=None):
    """Edges of a ring with a settled period, div2's alternation, a slow drift and the
    shift of every kick from the edge after the next one on; the edge right after a kick
    holds only part of its shift."""
    stop = max(centre for centre, _ in kicks) + 6 * PERIOD
    count = count or int(stop / PERIOD) + 1
    index = np.arange(count)
    edges = index * PERIOD + 0.2e-12 * (-1.0) ** index + 1e-17 * index ** 2
    shifts = []
    for number, (centre, charge) in enumerate(kicks):
        phase = (centre % PERIOD) / PERIOD
        larger = number >= jitter.KICKS if scaled is None else number in scaled
        shift = sensitivity(phase) * charge * (scale_check if larger else 1.0)
        shifts.append(shift)
        after = edges > centre
        first = np.argmax(after)
        edges = edges + np.where(after, shift, 0.0)
        edges[first] -= 0.4 * shift
    return edges, np.array(shifts)


def test_kick_schedule_spreads_two_sizes_with_alternating_signs():
    print("kicks: 16 of 2 fC over a period, 4 of 4 fC, signs alternating, never close")
    kicks, stop = jitter.kick_schedule(PERIOD)
    centres = np.array([kick[0] for kick in kicks])
    charges = np.array([kick[1] for kick in kicks])
    assert len(kicks) == jitter.KICKS + len(jitter.CHECK_PHASES) == 20
    assert np.all(np.diff(centres) > 1.04 * PERIOD) and stop > centres[-1] + 3 * PERIOD
    assert np.all(np.sign(charges[1:]) == -np.sign(charges[:-1]))
    assert set(np.round(np.abs(charges) * 1e15, 6)) == {2.0, 4.0}
    phases = np.sort((centres[:jitter.KICKS] / PERIOD) % 1)
    assert np.allclose(np.diff(phases), 1 / jitter.KICKS)
    checks = (centres[jitter.KICKS:] / PERIOD) % 1
    assert np.allclose(checks, [index / jitter.KICKS for index in jitter.CHECK_PHASES])
    with pytest.raises(JitterError):
        jitter.kick_schedule(0.0)


def test_kick_schedule_leaves_quiet_periods():
    print("a quiet period after kicks 6 and 12 and before the larger kicks, none elsewhere")
    kicks, stop = jitter.kick_schedule(PERIOD)
    whole = np.array([round(centre / PERIOD - (centre / PERIOD) % 1) for centre, _ in kicks])
    gaps = np.diff(whole) - jitter.KICK_SPACING
    assert list(np.nonzero(gaps)[0] + 1) == [6, 12, 16]
    assert np.all(gaps[np.nonzero(gaps)] == 1)
    assert stop == pytest.approx((8 + 2 * 20 + 3 + 4) * PERIOD, rel=1e-12, abs=0)
    assert [jitter.quiet_periods(index) for index in (0, 5, 6, 11, 12, 15, 16, 19)] == \
        [0, 0, 1, 1, 2, 2, 3, 3]


def test_kick_deck_runs_at_128_points_a_period():
    print("the kick deck limits the step to a 128th of the period and carries every kick")
    context = types.SimpleNamespace(header="* corner", netlist="* cells")
    period = 1 / 6.5e9
    kicks, stop = jitter.kick_schedule(period)
    deck = jitter.isf_deck(context, 18, 33, kicks, stop, period / jitter.POINTS_A_PERIOD)
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[4] == "1.2p"
    assert deck.count("Ikick") == 1 and "v(xdco.ring1)" in deck
    with pytest.raises(JitterError):
        jitter.isf_deck(context, 18, 33, kicks[:1] * 2, stop, period / jitter.POINTS_A_PERIOD)


def test_kick_source_holds_each_charge():
    print("each triangle of the bench source holds its kick's charge")
    lines = jitter.kick_source([(1e-9, 2e-15), (1.3e-9, -4e-15)])
    text = " ".join(line.lstrip("+ ") for line in lines)
    values = [float(word) for word in text.split("pwl(")[1].replace(")", "").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents[:4], times[:4]) == pytest.approx(2e-15, rel=1e-6, abs=0)
    assert np.trapezoid(currents[3:], times[3:]) == pytest.approx(-4e-15, rel=1e-6, abs=0)
    with pytest.raises(JitterError):
        jitter.kick_source([(1e-9, 2e-15), (1.002e-9, 2e-15)])


def test_shifts_of_a_synthetic_edge_train():
    print("known shifts of both signs come back from edges with alternation and drift")
    kicks, _ = jitter.kick_schedule(PERIOD)
    edges, shifts = synthetic_edges(kicks)
    found, phases, residual = jitter.kick_shifts(edges, kicks)
    assert np.allclose(found, shifts, atol=2e-17)
    assert residual < 1e-17
    assert np.any(shifts > 0) and np.any(shifts < 0)
    expected = [(centre % PERIOD) / PERIOD for centre, _ in kicks]
    distance = np.abs(np.asarray(phases) - expected)
    assert np.all(np.minimum(distance, 1 - distance) < 5e-3)

    # Reversed kicks give reversed shifts
    flipped = [(centre, -charge) for centre, charge in kicks]
    edges, shifts = synthetic_edges(flipped)
    found, _, _ = jitter.kick_shifts(edges, flipped)
    assert np.allclose(found, shifts, atol=2e-17)


def test_isf_reading_and_its_linearity_check():
    print("the sensitivity is the shift over the charge; larger kicks off by 2 are caught")
    kicks, _ = jitter.kick_schedule(PERIOD)
    edges, _ = synthetic_edges(kicks)
    isf = jitter.read_isf(edges, kicks)
    known = [sensitivity((centre % PERIOD) / PERIOD) for centre, _ in kicks[:jitter.KICKS]]
    assert np.allclose(isf["sensitivity"], known, rtol=1e-3, atol=0.05)
    assert isf["linearity"] < 0.03

    edges, _ = synthetic_edges(kicks, scale_check=2.0)
    assert jitter.read_isf(edges, kicks)["linearity"] > jitter.LINEARITY


def test_linearity_takes_the_worst_larger_kick_in_either_order():
    print("one larger kick off by 2, or of the wrong sign, is caught first or last")
    kicks, _ = jitter.kick_schedule(PERIOD)
    first, last = jitter.KICKS, len(kicks) - 1
    for number in (first, last):
        for scale in (2.0, -1.0):
            edges, _ = synthetic_edges(kicks, scale_check=scale, scaled={number})
            linearity = jitter.read_isf(edges, kicks)["linearity"]
            print(f"  kick {number} times {scale:g}: linearity {linearity:.1%}")
            assert linearity > jitter.LINEARITY

    # A smaller kick off by 2 at a checked phase is caught too
    edges, _ = synthetic_edges(kicks, scale_check=2.0, scaled={jitter.CHECK_PHASES[1]})
    assert jitter.read_isf(edges, kicks)["linearity"] > jitter.LINEARITY


def test_isf_reading_refuses_missing_or_garbled_edges():
    print("no edges, NaN, falling edges or a run that ends at the kicks all fail")
    kicks, _ = jitter.kick_schedule(PERIOD)
    edges, _ = synthetic_edges(kicks)
    with pytest.raises(JitterError):
        jitter.read_isf([], kicks)
    garbled = edges.copy()
    garbled[20] = np.nan
    with pytest.raises(JitterError):
        jitter.read_isf(garbled, kicks)
    with pytest.raises(JitterError):
        jitter.read_isf(edges[::-1], kicks)
    with pytest.raises(JitterError):
        jitter.read_isf(edges[:30], kicks)


def test_bias_instants_lie_in_the_last_quiet_period():
    edges = np.arange(12) * PERIOD
    instants, phases = jitter.bias_instants(edges, 9.5 * PERIOD)
    assert instants[0] == pytest.approx(8 * PERIOD, rel=1e-9, abs=0) and len(instants) == jitter.BIAS_POINTS
    assert np.allclose(phases, np.arange(jitter.BIAS_POINTS) / jitter.BIAS_POINTS)
    with pytest.raises(JitterError):
        jitter.bias_instants(edges, 3.5 * PERIOD)


def noise_plot(white, flicker, frequency=6.5e9):
    """A .noise plot of one device with its flicker and thermal parts (V/sqrt(Hz) over 1 ohm)."""
    total = np.sqrt([white + flicker / 1e6, white + flicker / frequency])
    return {"frequency": np.array([1e6, frequency]), "onoise_spectrum": total,
            "onoise_n.xdco.xstage1.nn": total,
            "onoise_n.xdco.xstage1.nn_1overf": np.sqrt([flicker / 1e6, flicker / frequency]),
            "onoise_n.xdco.xstage1.nn_id": np.sqrt([white, white])}


def test_device_noise_splits_white_and_flicker():
    print("white at the carrier and the flicker coefficient come apart per device")
    devices = jitter.device_noise(noise_plot(2e-22, 4e-17), 6.5e9)
    assert list(devices) == ["n.xdco.xstage1.nn"]
    assert devices["n.xdco.xstage1.nn"]["white"] == pytest.approx(2e-22, rel=1e-6, abs=0)
    assert devices["n.xdco.xstage1.nn"]["flicker"] == pytest.approx(4e-17, rel=1e-6, abs=0)
    with pytest.raises(JitterError):
        jitter.device_noise(noise_plot(2e-22, 4e-17, 5e9), 6.5e9)
    garbled = noise_plot(2e-22, 4e-17)
    garbled["onoise_n.xdco.xstage1.nn"] = np.array([np.nan, 1.0])
    with pytest.raises(JitterError):
        jitter.device_noise(garbled, 6.5e9)
    with pytest.raises(JitterError):
        jitter.device_noise({"frequency": np.array([1e6, 6.5e9])}, 6.5e9)


def test_dco_noise_of_known_sensitivities():
    print("a flat sensitivity keeps flicker; a sine alone halves white and drops flicker")
    phases = np.arange(20) / 20
    bias_phases = np.arange(12) / 12
    points = [{"n1": {"white": 1e-22, "flicker": 4e-17}} for _ in bias_phases]
    flat = jitter.dco_noise({"phases": phases, "sensitivity": np.full(20, 50.0)}, bias_phases,
                            points)
    assert flat["white"] == pytest.approx(3 * 50.0 ** 2 * 1e-22, rel=1e-9, abs=0)
    assert flat["flicker"] == pytest.approx(3 * 50.0 ** 2 * 4e-17, rel=1e-9, abs=0)
    sine = jitter.dco_noise({"phases": phases, "sensitivity": 50.0 * np.sin(2 * np.pi * phases)},
                            bias_phases, points)
    assert sine["white"] == pytest.approx(3 * 50.0 ** 2 / 2 * 1e-22, rel=0.02, abs=0)
    assert sine["flicker"] < 1e-4 * flat["flicker"]
    with pytest.raises(JitterError):
        jitter.dco_noise({"phases": phases, "sensitivity": np.full(20, np.nan)}, bias_phases,
                         points)


def test_phase_noise_of_a_known_timing_psd():
    carrier = 6.5e9
    psd = 2 * 10 ** (-10.0) / (2 * math.pi * carrier) ** 2
    assert jitter.phase_noise_dbc([1e6], [psd], carrier)[0] == pytest.approx(-100.0, rel=1e-9, abs=0)


def test_band_rms_of_flat_and_falling_spectra():
    print("flat and 1/f^2 spectra integrate to their known rms; twice the PSD is caught")
    grid = jitter.band_grid(4000)
    low, high = jitter.BAND
    flat = jitter.band_rms(grid, np.full(grid.size, 1e-30))
    assert flat == pytest.approx(math.sqrt(1e-30 * (high - low)), rel=1e-3, abs=0)
    falling = jitter.band_rms(grid, 1e-18 / grid ** 2)
    known = math.sqrt(1e-18 * (1 / low - 1 / high))
    assert falling == pytest.approx(known, rel=1e-3, abs=0)
    assert jitter.band_rms(grid, 2e-18 / grid ** 2) != pytest.approx(known, rel=0.2, abs=0)
    with pytest.raises(JitterError):
        jitter.band_rms(grid[10:], 1e-18 / grid[10:] ** 2)
    with pytest.raises(JitterError):
        jitter.band_rms(grid, np.full(grid.size, np.nan))


def test_first_order_shaping_of_white_noise():
    print("white noise through a 1 MHz pole integrates to S fc (atan(f2/fc) - atan(f1/fc))")
    grid = jitter.band_grid(4000)
    low, high = jitter.BAND
    closed, complement = jitter.first_order(grid, 1e6)
    assert np.allclose(np.abs(closed) ** 2 + np.abs(complement) ** 2, 1.0)
    found = jitter.band_rms(grid, 1e-30 * np.abs(closed) ** 2)
    known = math.sqrt(1e-30 * 1e6 * (math.atan(high / 1e6) - math.atan(low / 1e6)))
    assert found == pytest.approx(known, rel=2e-3, abs=0)


def test_sampled_loop_without_integral_is_first_order():
    print("Kp alone closes a first-order loop at alpha fref / 2 pi; twice Kp doubles it")
    lsb, carrier, step = 4.5e6, 6.5e9, 11e-12
    alpha = 4 / 64 * lsb / carrier / 250e6 / step
    corner = alpha * 250e6 / (2 * math.pi)
    closed, _ = jitter.transfers(jitter.loop_gain([corner], 4, 0, lsb, carrier, step))
    assert abs(closed[0]) ** 2 == pytest.approx(0.5, rel=0.05, abs=0)
    closed, _ = jitter.transfers(jitter.loop_gain([corner], 8, 0, lsb, carrier, step))
    assert abs(closed[0]) ** 2 != pytest.approx(0.5, rel=0.2, abs=0)
    closed, _ = jitter.transfers(jitter.loop_gain([2 * corner], 8, 0, lsb, carrier, step))
    assert abs(closed[0]) ** 2 == pytest.approx(0.5, rel=0.05, abs=0)
    low, _ = jitter.transfers(jitter.loop_gain([1e3], 20, 10, lsb, carrier, step))
    assert abs(low[0]) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(JitterError):
        jitter.loop_gain([1e6], 20, 10, 0.0, carrier, step)


def test_fine_code_dither_shapes_its_quantization():
    print("the dithered fine code's timing error rises as f^2 well under the reference, "
          "the plain one falls as 1/f^2")
    grid = np.array([1e5, 1e7])
    plain = jitter.fine_timing_psd(grid, 4.5e6, 6.5e9, False)
    dithered = jitter.fine_timing_psd(grid, 4.5e6, 6.5e9, True)
    assert dithered / plain == pytest.approx(32 * np.sin(np.pi * grid / 250e6) ** 4, rel=1e-9, abs=0)
    assert dithered[0] / dithered[1] == pytest.approx(1e-4, rel=3e-2)
    assert plain[0] / plain[1] == pytest.approx(1e4, rel=3e-2)
    step = jitter.tdc_timing_psd(grid, 11e-12)
    assert step[0] == pytest.approx(2 * (11e-12) ** 2 / 12 / 250e6, rel=1e-9, abs=0)


def test_logic_gains_and_dither_come_from_the_rtl(tmp_path):
    assert jitter.logic_gains() == {"kp": 20, "ki": 10}
    assert jitter.dither_at_reset() is True
    regs = tmp_path / "regs.sv"
    regs.write_text("always_ff begin\n    dither <= 1'b0;\nend\n")
    assert jitter.dither_at_reset(regs) is False
    regs.write_text("always_ff begin\nend\n")
    with pytest.raises(JitterError):
        jitter.dither_at_reset(regs)
    with pytest.raises(JitterError):
        jitter.logic_gains(regs)
