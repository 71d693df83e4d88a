"""Loop measurement tests"""

import math

import numpy as np
import pytest

from sitad import measure

REF = 4e-9
VDD = 0.7


def square(times, period, delay=0.0, edge=10e-12, vdd=VDD):
    phase = ((times - delay) % period) / period
    ramp = edge / period
    wave = np.where(phase < ramp, phase / ramp,
                    np.where(phase < 0.5, 1.0,
                             np.where(phase < 0.5 + ramp, 1 - (phase - 0.5) / ramp, 0.0)))
    return vdd * wave


# Crossings

def test_crossings_find_rising_and_falling_edges():
    t = np.linspace(0, 20e-9, 200001)
    v = square(t, REF, delay=1e-9)
    rises = measure.crossings(t, v, VDD / 2, rising=True)
    falls = measure.crossings(t, v, VDD / 2, rising=False)
    assert np.allclose(rises, 1e-9 + 5e-12 + REF * np.arange(5), atol=1e-14)
    assert np.allclose(falls, 1e-9 + 2e-9 + 5e-12 + REF * np.arange(5)[:len(falls)], atol=1e-14)


def test_crossings_reject_garbled_time():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, float("nan"), 0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([], [], 0.5)


# Static phase error

def test_static_phase_error_sign_and_size():
    ref = REF * np.arange(1, 21)
    late = ref + 15e-12
    early = ref - 7e-12
    assert measure.static_phase_error(ref, late, REF) == pytest.approx(15e-12, abs=1e-15)
    assert measure.static_phase_error(ref, early, REF) == pytest.approx(-7e-12, abs=1e-15)


def test_static_phase_error_uses_only_the_last_ten_edges():
    ref = REF * np.arange(1, 31)
    div = ref + np.where(np.arange(30) < 20, 200e-12, 4e-12)
    assert measure.static_phase_error(ref, div, REF) == pytest.approx(4e-12, abs=1e-15)


def test_static_phase_error_fails_on_missing_edges():
    ref = REF * np.arange(1, 21)
    with pytest.raises(measure.MeasurementError):
        measure.static_phase_error(ref[:5], ref[:5], REF)
    with pytest.raises(measure.MeasurementError):
        measure.static_phase_error(ref, ref[:9], REF)
    with pytest.raises(measure.MeasurementError):
        measure.static_phase_error(ref, [], REF)


def test_settled_accepts_a_quiet_tail_and_rejects_a_drift():
    step = 10e-12
    quiet = np.array([30, 20, 10, 5, 3, 2, -1, 1, 0, 2, 1, -2, 0, 1]) * 1e-12
    drifting = np.concatenate([np.zeros(4), np.linspace(-20e-12, 20e-12, 10)])
    outside = np.full(14, 28e-12)
    assert measure.settled(quiet, step)
    assert not measure.settled(drifting, step)
    assert not measure.settled(outside, step)
    with pytest.raises(measure.MeasurementError):
        measure.settled(quiet[:5], step)


# Reference spur

def pm_edges(carrier, offset, beta, count, phase=0.3):
    edges = np.arange(count) / carrier
    for _ in range(5):
        edges = (np.arange(count) - beta / (2 * math.pi)
                 * np.sin(2 * math.pi * offset * edges + phase)) / carrier
    return edges


@pytest.mark.parametrize("beta", [0.02, 0.004])
def test_spur_matches_a_known_modulation(beta):
    edges = pm_edges(6.5e9, 250e6, beta, 6.5e9 * 40e-9)
    expected = 20 * math.log10(beta / 2)
    assert measure.spur_dbc(edges, 250e6) == pytest.approx(expected, abs=0.2)


def test_spur_halves_with_half_the_deviation():
    strong = measure.spur_dbc(pm_edges(6.5e9, 250e6, 0.02, 260), 250e6)
    weak = measure.spur_dbc(pm_edges(6.5e9, 250e6, 0.01, 260), 250e6)
    assert strong - weak == pytest.approx(6.02, abs=0.1)


def test_spur_ignores_a_frequency_offset_and_other_tones():
    edges = pm_edges(6.51e9, 125e6, 0.05, 520)
    assert measure.spur_dbc(edges, 250e6) < -60


def test_spur_ignores_a_settling_wander():
    clean = pm_edges(6.5e9, 250e6, 0.004, 260)
    count = np.arange(260)
    wander = 20e-12 * np.exp(-count / 260)
    assert measure.spur_dbc(clean + wander, 250e6) == pytest.approx(
        20 * math.log10(0.002), abs=1.0)


def settling_edges(beta, delay=0.37e-9):
    """Carrier edges of a loop that steps its frequency once a reference cycle, a delay after
    each reference edge, pulling in from 88 ps as a boosted loop does, with a spur of beta."""
    carrier, cycle = 6.5e9, 4e-9
    updates = cycle * np.arange(12)
    lateness = 1e-12 * np.array([87.6, 88.0, 89.6, 92.3, 63.2, 30.0, 10.0, -4.5, -10.5, -6.7,
                                 -2.9, 1.1])
    ideal = np.arange(int(11 * cycle * carrier)) / carrier
    tone = beta / (2 * math.pi * carrier) * np.sin(2 * math.pi * 250e6 * ideal + 0.4)

    # Place each edge where its own time's lateness puts it
    edges = ideal.copy()
    for _ in range(20):
        edges = ideal + np.interp(edges, updates + delay, lateness) + tone
    track = ideal >= updates[3]
    return edges[track], updates


def test_spur_reads_no_tone_in_a_settling_loop():
    print("a loop stepping its frequency each cycle with no spur, read with its update times")
    edges, updates = settling_edges(0.0)
    assert measure.spur_dbc(edges, 250e6, updates) < -80
    # the quadratic trend alone reads the steps as a tone
    assert measure.spur_dbc(edges, 250e6) > -50


@pytest.mark.parametrize("dbc", [-60.0, -45.0])
def test_spur_reads_a_known_tone_on_a_settling_loop(dbc):
    print(f"a {dbc} dBc spur on a loop stepping its frequency each cycle")
    edges, updates = settling_edges(2 * 10 ** (dbc / 20))
    assert measure.spur_dbc(edges, 250e6, updates) == pytest.approx(dbc, abs=0.5)
    later, _ = settling_edges(2 * 10 ** (dbc / 20), delay=1.9e-9)
    assert measure.spur_dbc(later, 250e6, updates) == pytest.approx(dbc, abs=0.5)


def test_spur_refuses_garbled_update_times():
    edges, updates = settling_edges(0.01)
    for bad in (updates[::-1], updates[:1], np.where(updates > 8e-9, np.nan, updates)):
        with pytest.raises(measure.MeasurementError):
            measure.spur_dbc(edges, 250e6, bad)


def test_spur_from_a_waveform_through_crossings():
    beta = 0.01
    t = np.linspace(0, 40e-9, 400001)
    carrier = 6.5e9
    phase = 2 * math.pi * carrier * t + beta * np.sin(2 * math.pi * 250e6 * t)
    v = VDD / 2 * (1 + np.tanh(4 * np.sin(phase)))
    edges = measure.crossings(t, v, VDD / 2)
    assert measure.spur_dbc(edges, 250e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.3)


def test_spur_fails_on_short_or_garbled_edges():
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(np.arange(10) / 6.5e9, 250e6)
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(np.arange(40) / 6.5e9, 250e6)
    edges = np.arange(400) / 6.5e9
    edges[7] = edges[3]
    with pytest.raises(measure.MeasurementError):
        measure.spur_dbc(edges, 250e6)


# Lock cycle

def test_lock_rise_counts_reference_cycles():
    t = np.linspace(0, 100e-9, 10001)
    ref = REF * np.arange(25) + 1e-9
    lock = np.where(t > ref[17] + 0.1e-9, VDD, 0.0)
    cycle, fell = measure.lock_rise(t, lock, ref, VDD)
    assert cycle == 17 and not fell


def test_lock_rise_reports_a_fall_and_no_lock():
    t = np.linspace(0, 100e-9, 10001)
    ref = REF * np.arange(25) + 1e-9
    pulse = np.where((t > 30e-9) & (t < 50e-9), VDD, 0.0)
    cycle, fell = measure.lock_rise(t, pulse, ref, VDD)
    assert cycle == 7 and fell
    assert measure.lock_rise(t, np.zeros_like(t), ref, VDD) == (None, False)


# Power

def test_power_from_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert measure.power(t, current, 0.7, 6e-9, 9e-9) == pytest.approx(2.1e-3, rel=1e-6)
    assert measure.power(t, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)


def test_power_sign_follows_the_source_convention():
    t = np.linspace(0, 10e-9, 101)
    assert measure.power(t, np.full_like(t, 2e-3), 0.7, 1e-9, 9e-9) < 0


def test_power_fails_outside_the_run():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.power(t, np.zeros_like(t), 0.7, 5e-9, 12e-9)
    with pytest.raises(measure.MeasurementError):
        measure.power(t[:1], np.zeros(1), 0.7, 0, 1e-9)


def test_crossings_keep_a_repeated_time_point():
    # ngspice repeats a time point at some breakpoints; the crossings must not move
    t = np.array([0.0, 1.0, 2.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 0.4, 0.4, 1.0, 0.0])
    assert measure.crossings(t, v, 0.5) == pytest.approx([2 + 1 / 6])
    assert measure.crossings(t, v, 0.5, rising=False) == pytest.approx([3.5])
    with pytest.raises(measure.MeasurementError):
        measure.crossings([1.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
