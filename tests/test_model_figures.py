"""Model figure tests"""

import math

import numpy as np
import pytest

from model import figures
from model.figures import FigureError

PERIOD = 4e-9


def test_lock_time_from_release():
    print("lock high after edge 500, reset released 1 ps after edge 3")
    locks = [0] * 500 + [1] * 10
    assert figures.lock_time(locks, 3, PERIOD, 1e-12) == pytest.approx(497 * PERIOD - 1e-12)
    assert figures.lock_time([0] * 100, 0, PERIOD) is None
    with pytest.raises(FigureError):
        figures.lock_time([0, 2, 1], 0, PERIOD)
    with pytest.raises(FigureError):
        figures.lock_time(locks, 0, 0.0)


def test_lock_drops_count_only_after_the_first_lock():
    print("falls before the first lock do not count")
    locks = [0, 0, 1, 1, 0, 1, 0, 0, 1]
    assert figures.lock_drops(locks) == 2
    assert figures.lock_drops(locks, start=5) == 1
    assert figures.lock_drops([0] * 10) == 0
    with pytest.raises(FigureError):
        figures.lock_drops([1, None])


def test_hops_need_track_on_both_sides():
    print("a band change counts as a hop only in TRACK")
    bands = [10, 10, 11, 11, 12, 12, 11, 11]
    states = [4, 4, 4, 3, 4, 4, 4, 4]
    assert figures.hops(bands, states) == [2, 6]
    with pytest.raises(FigureError):
        figures.hops(bands, states[:-1])
    with pytest.raises(FigureError):
        figures.hops([64] + bands[1:], states)


def test_hop_errors_take_the_peak_in_each_window():
    print("peak error after each hop, cut at the next hop")
    errors = [1e-12] * 20
    errors[3], errors[5], errors[12] = -9e-12, 4e-12, 7e-12
    assert figures.hop_errors(errors, [2, 11], 4) == pytest.approx([9e-12, 7e-12])
    assert figures.hop_errors(errors, [2, 4], 8) == pytest.approx([9e-12, 4e-12])
    errors[13] = -12e-12
    assert figures.hop_errors(errors, [2, 11], 4) == pytest.approx([9e-12, 12e-12])
    with pytest.raises(FigureError):
        figures.hop_errors(errors, [11, 2], 4)
    errors[13] = math.nan
    with pytest.raises(FigureError):
        figures.hop_errors(errors, [11], 4)
    with pytest.raises(FigureError):
        figures.hop_errors(errors, [25], 4)


def test_peak_error_in_both_orders():
    print("peak error with the largest magnitude first and last")
    assert figures.peak_error([-8e-12, 1e-12, 3e-12]) == pytest.approx(8e-12)
    assert figures.peak_error([1e-12, 3e-12, -8e-12]) == pytest.approx(8e-12)
    with pytest.raises(FigureError):
        figures.peak_error([1e-12, math.nan])
    with pytest.raises(FigureError):
        figures.peak_error([])


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_transfer_gain_reads_a_known_ratio(ratio):
    print(f"a tone scaled by {ratio} with an offset and a slope reads {ratio}")
    k = np.arange(400)
    period = 37.3
    drive = 30e-12 * np.sin(2 * np.pi * k / period)
    response = ratio * 30e-12 * np.sin(2 * np.pi * k / period - 0.7) + 5e-12 + 1e-14 * k
    assert figures.transfer_gain(drive, response, period) == pytest.approx(ratio, rel=1e-9)
    with pytest.raises(FigureError):
        figures.transfer_gain(drive, response[:-1], period)
    with pytest.raises(FigureError):
        figures.transfer_gain(np.zeros(400), response, period)
    with pytest.raises(FigureError):
        figures.transfer_gain(drive, response, 1.5)


def second_order(frequency, natural, damping):
    s = 2j * math.pi * frequency
    w = 2 * math.pi * natural
    return abs((2 * damping * w * s + w * w) / (s * s + 2 * damping * w * s + w * w))


def test_bandwidth_and_peaking_of_known_transfers():
    print("first-order low-pass at 4 MHz, then a second-order loop with peaking")
    grid = np.geomspace(0.1e6, 100e6, 49)
    bandwidth, peaking = figures.bandwidth_and_peaking(grid, [1 / abs(1 + 1j * f / 4e6) for f in grid])
    assert bandwidth == pytest.approx(4e6, rel=0.01)
    assert peaking == 0.0

    dense = np.geomspace(0.01e6, 100e6, 200001)
    exact = np.array([second_order(f, 2e6, 0.7) for f in dense])
    exact_peak = 20 * math.log10(exact.max())
    exact_bandwidth = dense[np.argmax((dense > dense[exact.argmax()]) & (exact < 10 ** (-3 / 20)))]
    bandwidth, peaking = figures.bandwidth_and_peaking(grid, [second_order(f, 2e6, 0.7) for f in grid])
    assert bandwidth == pytest.approx(exact_bandwidth, rel=0.01)
    assert peaking == pytest.approx(exact_peak, abs=0.05)
    assert peaking > 1.5
    assert bandwidth > 2 * 2e6


def test_bandwidth_refuses_garbled_sweeps():
    print("checking garbled sweeps")
    with pytest.raises(FigureError):
        figures.bandwidth_and_peaking([1e6, 2e6, 4e6], [1.0, 0.9, 0.8])
    with pytest.raises(FigureError):
        figures.bandwidth_and_peaking([2e6, 1e6, 4e6], [1.0, 0.9, 0.1])
    with pytest.raises(FigureError):
        figures.bandwidth_and_peaking([1e6, 2e6, 4e6], [1.0, math.nan, 0.1])
    with pytest.raises(FigureError):
        figures.bandwidth_and_peaking([1e6, 2e6, 4e6], [0.5, 0.3, 0.1])
    with pytest.raises(FigureError):
        figures.bandwidth_and_peaking([1e6, 2e6], [1.0, 0.1])


def test_model_error_is_the_worst_cycle_over_the_step():
    print("worst difference over the step, largest at the first and at the last cycle")
    transistor = [50e-12, 40e-12, 25e-12, 10e-12, 2e-12]
    assert figures.model_error_pct([50e-12, 45e-12, 25e-12, 10e-12, 2e-12], transistor) == \
        pytest.approx(10.0)
    assert figures.model_error_pct([50e-12, 40e-12, 25e-12, 10e-12, -5.5e-12], transistor) == \
        pytest.approx(15.0)
    assert figures.model_error_pct(transistor, transistor) == 0.0
    with pytest.raises(FigureError):
        figures.model_error_pct(transistor[:-1], transistor)
    with pytest.raises(FigureError):
        figures.model_error_pct([math.nan] + transistor[1:], transistor)
    with pytest.raises(FigureError):
        figures.model_error_pct(transistor, [0.0] + transistor[1:])


def test_worst_window_mean_known_answer_and_sign():
    print("a ten-cycle stretch at -8 ps among 5 ps cycles reads 8 ps wherever it lies")
    for at in (20, 80):
        errors = [5e-12] * 100
        errors[at:at + 10] = [-8e-12] * 10
        assert figures.worst_window_mean(errors, 10, 10) == pytest.approx(8e-12)
    assert figures.worst_window_mean([5e-12] * 100, 0, 10) == pytest.approx(5e-12)
    errors = [5e-12] * 100
    errors[0:10] = [-8e-12] * 10
    assert figures.worst_window_mean(errors, 10, 10) == pytest.approx(5e-12)
    assert figures.worst_window_mean([2e-12, -2e-12] * 50, 0, 10) == pytest.approx(0.0)


def test_worst_window_mean_refuses_a_missing_edge_or_a_short_read():
    print("a missing divided edge or a read shorter than its window is refused")
    errors = [1e-12] * 50
    errors[40] = math.nan
    with pytest.raises(FigureError):
        figures.worst_window_mean(errors, 0, 10)
    assert figures.worst_window_mean(errors[:40], 0, 10) == pytest.approx(1e-12)
    for start, span in ((45, 10), (0, 0), (-1, 10)):
        with pytest.raises(FigureError):
            figures.worst_window_mean([1e-12] * 50, start, span)
