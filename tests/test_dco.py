"""DCO measurement and code mapping tests."""

from pathlib import Path

import numpy as np
import pytest

from sitad import dco, measure
from sitad.junction import junction

from raw_files import write_raw

ROOT = Path(__file__).resolve().parent.parent


def chirp(frequencies, window_s, step_s=0.5e-12, vdd=0.7):
    """Return a phase-continuous sine that holds one frequency per window."""
    time = np.arange(0, window_s * len(frequencies), step_s)
    index = np.minimum((time // window_s).astype(int), len(frequencies) - 1)
    phase = np.cumsum(np.asarray(frequencies)[index]) * step_s * 2 * np.pi
    return time, 0.5 * vdd * (1 + np.sin(phase))


# Code lines

def test_band_9_sets_lb0_and_mt1():
    print("checking band 9 fine 0")
    lines = dco.code_lines(9, 0)
    assert lines["lb0"] == 1 and lines["lb1"] == 0 and lines["lb2"] == 0
    assert lines["mt1"] == 1
    assert all(lines[f"mt{i}"] == 0 for i in range(2, 8))
    assert all(lines[f"f{i}"] == 0 for i in range(1, 97))


def test_code_lines_cover_every_line():
    print("checking line names and extremes")
    assert set(dco.code_lines(0, 0)) == set(dco.CONTROL_LINES)
    assert len(dco.CONTROL_LINES) == 106
    assert sum(dco.code_lines(0, 0).values()) == 0
    assert sum(dco.code_lines(63, 96).values()) == 7 + 3 + 96


def test_band_is_binary_plus_thermometer():
    print("checking every band decodes back")
    for band in range(64):
        lines = dco.code_lines(band, 0)
        decoded = (lines["lb0"] + 2 * lines["lb1"] + 4 * lines["lb2"]
                   + 8 * sum(lines[f"mt{i}"] for i in range(1, 8)))
        assert decoded == band
        thermometer = [lines[f"mt{i}"] for i in range(1, 8)]
        assert thermometer == sorted(thermometer, reverse=True)


def test_fine_code_is_thermometer():
    print("checking fine code 5")
    lines = dco.code_lines(40, 5)
    assert [lines[f"f{i}"] for i in range(1, 8)] == [1, 1, 1, 1, 1, 0, 0]


@pytest.mark.parametrize("band, fine", [(64, 0), (-1, 0), (0, 97), (0, -1), (1.5, 0)])
def test_code_out_of_range_raises(band, fine):
    with pytest.raises(ValueError):
        dco.code_lines(band, fine)


# Frequency extraction

def square(edges, stop, step=0.25e-12, vdd=0.7, high=0.4, edge=10e-12):
    """A wave with straight 10 ps edges that cross mid supply exactly at each rising edge
    and stays high for a share of the next period."""
    points, levels = [0.0], [0.0]
    for rise, following in zip(edges[:-1], edges[1:]):
        fall = rise + high * (following - rise)
        points += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, vdd, vdd, 0.0]
    time = np.arange(0, stop, step)
    return time, np.interp(time, points, levels)


def steady_edges(startup, period, count):
    """Rising edges of a ring that starts up with the given periods and then settles."""
    return np.cumsum(np.concatenate([[2e-12], startup, [period] * count]))


def test_code_figures_known_tone_and_power():
    print("checking a 6.5 GHz tone and a 2 mA draw")
    time, wave = chirp([6.5e9], 2e-9)
    current = np.full_like(time, -2e-3)
    frequency, power, spread = dco.code_figures(time, wave, current, 0.7, 0.3e-9, min_edges=5)
    assert frequency == pytest.approx(6.5e9, rel=1e-5)
    assert power == pytest.approx(1.4e-3, rel=1e-9)
    assert spread < 1e-5


def test_code_figures_catch_a_period_off_by_two():
    print("a 3.25 GHz tone does not read as 6.5 GHz, and a 13 GHz one neither")
    for tone in (3.25e9, 13e9):
        time, wave = chirp([tone], 3e-9)
        frequency, _, _ = dco.code_figures(time, wave, np.full_like(time, -1e-3), 0.7, 0.3e-9)
        assert frequency == pytest.approx(tone, rel=1e-5)
        assert abs(frequency / 6.5e9 - 1) > 0.4


def test_code_figures_skip_the_start_up():
    print("checking that the 0 V start and a start-up period of 310 ps are left out")
    edges = steady_edges([310e-12], 200e-12, 12)
    time, wave = square(edges, edges[-1] + 50e-12)
    current = np.full_like(time, -1e-3)
    frequency, _, _ = dco.code_figures(time, wave, current, 0.7, 0.0, min_edges=5)
    assert frequency == pytest.approx(5e9, rel=1e-6)
    assert dco.settled_edges(time, wave, 0.35, 0.0)[0] == pytest.approx(edges[2], abs=0.1e-12)


def test_code_figures_use_overlapping_pairs_of_periods():
    print("checking alternating periods of 400 and 410 ps: 1/405 ps, no spread")
    edges = steady_edges([500e-12], 400e-12, 0)
    edges = np.concatenate([edges, edges[-1] + np.cumsum([410e-12, 400e-12] * 3)])
    time, wave = square(edges, edges[-1] + 100e-12)
    current = np.full_like(time, -1e-3)
    frequency, _, spread = dco.code_figures(time, wave, current, 0.7, 0.0)
    assert frequency == pytest.approx(1 / 405e-12, rel=1e-6)
    assert spread < 1e-6


def test_code_figures_read_only_the_last_edges_when_asked():
    print("a ring at 400 ps that moves to 300 ps reads 300 ps from its last four edges")
    edges = steady_edges([500e-12], 400e-12, 4)
    edges = np.concatenate([edges, edges[-1] + np.cumsum([300e-12] * 4)])
    time, wave = square(edges, edges[-1] + 100e-12)
    current = np.full_like(time, -1e-3)
    frequency, _, _ = dco.code_figures(time, wave, current, 0.7, 0.0, last_edges=4)
    assert frequency == pytest.approx(1 / 300e-12, rel=1e-6)
    with pytest.raises(dco.WindowError):
        dco.code_figures(time, wave, current, 0.7, 0.0)


def test_code_figures_refuse_a_ring_still_settling_either_way():
    print("periods that grow or shrink by 0.015% a period are refused, by 0.004% are not")
    for sign in (1, -1):
        for share, settled in ((1.5e-4, False), (4e-5, True)):
            periods = 400e-12 * (1 + sign * share * np.arange(8))
            edges = steady_edges([310e-12], 400e-12, 0)
            edges = np.concatenate([edges, edges[-1] + np.cumsum(periods)])
            time, wave = square(edges, edges[-1] + 50e-12)
            current = np.full_like(time, -1e-3)
            if not settled:
                with pytest.raises(dco.WindowError):
                    dco.code_figures(time, wave, current, 0.7, 0.0)
                continue
            frequency, _, spread = dco.code_figures(time, wave, current, 0.7, 0.0)
            assert spread == pytest.approx(2 * share / (2 + share * 7), rel=0.05)
            window = periods[1:-1]  # square() draws no edge at its last time
            assert frequency == pytest.approx(2 / np.mean(window[1:] + window[:-1]), rel=1e-6)


def test_code_figures_refuse_a_stopped_ring():
    print("checking a ring that stops after 1 ns")
    time, wave = chirp([8e9], 2e-9)
    wave[time > 1e-9] = 0.7
    with pytest.raises(dco.WindowError):
        dco.code_figures(time, wave, np.full_like(time, -1e-3), 0.7, 1.0e-9)


def test_code_figures_need_the_settle_time_and_four_edges():
    print("checking that no edge before settle_s counts, and that three edges are too few")
    time, wave = chirp([5e9], 2e-9)
    with pytest.raises(dco.WindowError):
        dco.code_figures(time, wave, np.full_like(time, -1e-3), 0.7, 1.5e-9, min_edges=5)
    edges = steady_edges([310e-12], 400e-12, 3)
    time, wave = square(edges, edges[-1] + 50e-12)
    with pytest.raises(dco.WindowError):
        dco.code_figures(time, wave, np.full_like(time, -1e-3), 0.7, 0.0, min_edges=3)


def test_code_figures_refuse_garbled_waves():
    print("a NaN sample or a falling time is refused")
    time, wave = chirp([5e9], 2e-9)
    wave[400] = np.nan
    with pytest.raises(measure.MeasurementError):
        dco.code_figures(time, wave, np.full_like(time, -1e-3), 0.7, 0.3e-9)
    time, wave = chirp([5e9], 2e-9)
    time[400] = time[398]
    with pytest.raises(measure.MeasurementError):
        dco.code_figures(time, wave, np.full_like(time, -1e-3), 0.7, 0.3e-9)


def bent_wave(frequency, stop, steps=(3.0e-12, 1.7e-12), vdd=0.7, bend=0.5):
    """A wave that rises through mid supply exactly at k / frequency, with curvature there.

    Its phase is 2 pi f t + bend (cos(2 pi f t) - 1), which is 2 pi k at t = k / f and bends
    at every crossing, so that a straight line between samples misplaces the crossing.
    """
    count = int(stop / sum(steps)) + 1
    time = np.concatenate([[0.0], np.cumsum(np.tile(steps, count))])
    time = time[time <= stop]
    angle = 2 * np.pi * frequency * time
    return time, 0.5 * vdd * (1 + np.sin(angle + bend * (np.cos(angle) - 1)))


def test_cubic_crossings_known_answer():
    print("a 5 GHz wave sampled at 3 and 1.7 ps rises through mid supply every 200 ps")
    time, wave = bent_wave(5e9, 2.05e-9)
    edges = dco.cubic_crossings(time, wave, 0.35)
    assert len(edges) == 10
    assert np.abs(edges - 200e-12 * np.arange(1, 11)).max() < 2e-15
    straight = measure.crossings(time, wave, 0.35)
    assert np.abs(straight - edges).max() > 10e-15


def test_cubic_crossings_skip_falling_edges_and_keep_repeated_points():
    print("falling crossings are left out; a repeated time point does not upset the cubic")
    time, wave = bent_wave(5e9, 1.05e-9)
    index = np.searchsorted(time, 600e-12)
    time = np.insert(time, index, time[index])
    wave = np.insert(wave, index, wave[index])
    edges = dco.cubic_crossings(time, wave, 0.35)
    assert len(edges) == 5
    assert np.abs(edges - 200e-12 * np.arange(1, 6)).max() < 2e-15
    falling = dco.cubic_crossings(time, 0.7 - wave, 0.35)
    assert len(falling) == 5
    assert np.abs(falling[:, None] - edges[None, :]).min() > 50e-12


def test_time_step_follows_the_period_below_the_limit():
    print("a 140 ps period takes 2 ps steps, a 300 ps period the 3 ps limit, and an LSB of "
          "0.06 ps holds either to 1.32 ps")
    assert dco.code_step_s(140e-12, 3e-12) == pytest.approx(2e-12)
    assert dco.code_step_s(300e-12, 3e-12) == pytest.approx(3e-12)
    assert dco.code_step_s(300e-12, 3e-12, 0.2e-12) == pytest.approx(3e-12)
    for period in (140e-12, 300e-12):
        assert dco.code_step_s(period, 3e-12, 0.06e-12) == pytest.approx(1.32e-12)


class FakeContext:
    header, netlist, vdd, temp = "* header", "* netlist", 0.7, 25.0


def fake_spice(monkeypatch, waves):
    """Stand in for ngspice: each run writes the next wave and records its deck."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        time, wave = waves[len(decks) - 1]
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_raw(Path(folder) / "dco_code.raw", {"time": time, "v(osc)": wave,
                                                  "i(vdco)": np.full_like(time, -1e-3)})
        return "", 1.0
    monkeypatch.setattr(dco.spice, "run", run)
    return decks


def ring_wave(periods, step=0.25e-12):
    edges = np.cumsum(np.concatenate([[2e-12], periods]))
    return square(edges, edges[-1] + 50e-12, step=step, high=0.45)


def test_run_code_runs_a_short_run_again_longer(tmp_path, monkeypatch):
    print("a run that ends after five edges is run again, sized from its last period")
    short = ring_wave([310e-12, 400e-12, 410e-12, 400e-12])
    settled = ring_wave([310e-12] + [400e-12, 410e-12] * 3)
    decks = fake_spice(monkeypatch, [short, settled])
    run = dco.run_code(FakeContext(), 40, 0, tmp_path, 0.0, 1.5, period=300e-12,
                       max_step_ps=3.0, last_edges=4)
    assert run.frequency == pytest.approx(1 / 405e-12, rel=1e-6)
    assert len(decks) == 2
    assert run.simulated_ns == pytest.approx(1.5 + 1.2 * (dco.STARTUP_EDGES + 5) * 0.41, rel=1e-3)


def test_run_code_runs_a_fast_code_again_at_its_own_step(tmp_path, monkeypatch):
    print("a 70 ps ring run at 3 ps steps is run again at 1 ps")
    fast = ring_wave([90e-12] + [70e-12] * 8)
    decks = fake_spice(monkeypatch, [fast, fast])
    run = dco.run_code(FakeContext(), 0, 0, tmp_path, 0.0, 0.7, period=250e-12, max_step_ps=3.0)
    assert run.frequency == pytest.approx(1 / 70e-12, rel=1e-6)
    assert " 3p uic" in decks[0] and " 1p uic" in decks[1]
    assert run.step_s == pytest.approx(1e-12)


def test_run_code_runs_an_unsettled_fast_code_again_at_its_own_step(tmp_path, monkeypatch):
    print("a 70 ps ring whose pairs wander at 3 ps steps is run again longer at 1 ps")
    wandering = ring_wave([90e-12] + list(70e-12 + 0.05e-12 * (-1) ** np.arange(8) *
                                          (np.arange(8) % 3)))
    settled = ring_wave([90e-12] + [70e-12] * 12)
    decks = fake_spice(monkeypatch, [wandering, settled])
    run = dco.run_code(FakeContext(), 0, 0, tmp_path, 0.0, 0.7, max_step_ps=3.0)
    assert run.frequency == pytest.approx(1 / 70e-12, rel=1e-6)
    assert " 3p uic" in decks[0] and " 1p uic" in decks[1]


def test_run_code_holds_the_bench_step_without_a_period(tmp_path, monkeypatch):
    print("a settled 140 ps ring at the bench's 3 ps step is read once when no period is given")
    settled = ring_wave([180e-12] + [140e-12] * 12)
    decks = fake_spice(monkeypatch, [settled, settled])
    run = dco.run_code(FakeContext(), 19, 42, tmp_path, 0.0, 1.8, max_step_ps=3.0)
    assert run.frequency == pytest.approx(1 / 140e-12, rel=1e-6)
    assert len(decks) == 1 and " 3p uic" in decks[0] and run.step_s == pytest.approx(3e-12)
    run = dco.run_code(FakeContext(), 19, 42, tmp_path, 0.0, 1.8, max_step_ps=3.0,
                       period=140e-12)
    assert len(decks) == 2 and " 2p uic" in decks[1]


def test_run_code_fails_a_ring_that_never_settles(tmp_path, monkeypatch):
    print("a ring still drifting after a longer run fails its code")
    drifting = ring_wave([310e-12] + list(400e-12 * (1 + 3e-4 * np.arange(12))))
    fake_spice(monkeypatch, [drifting, drifting])
    with pytest.raises(dco.WindowError):
        dco.run_code(FakeContext(), 40, 0, tmp_path, 0.0, 5.0, period=400e-12, max_step_ps=3.0)


def test_rising_crossings_ignore_falling_edges():
    print("checking a 25% duty pulse train")
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.where((time % 200e-12) < 50e-12, 0.7, 0.0)
    crossings = measure.crossings(time, wave, 0.35)
    assert crossings[0] == pytest.approx(199.5e-12, abs=1e-13)
    assert np.diff(crossings) == pytest.approx([200e-12] * (len(crossings) - 1), rel=1e-6)


def test_mean_power_between_samples():
    print("checking the mean of a current ramp between two times off the sample grid")
    time = np.linspace(0, 2e-9, 201)
    current = -1e-3 * time / 1e-9
    # a ramp from 0.255 to 1.555 mA has a mean of 0.905 mA
    assert dco.mean_power(time, current, 0.255e-9, 1.555e-9, 0.7) == pytest.approx(0.6335e-3,
                                                                                   rel=1e-6)
    with pytest.raises(dco.MeasurementError):
        dco.mean_power(time, current, 1.5e-9, 2.5e-9, 0.7)


def test_longer_stop_from_the_last_period():
    print("checking the second run's length from a 500 ps period")
    edges = steady_edges([700e-12], 500e-12, 2)
    time, wave = square(edges, 2e-9)
    stop = dco.longer_stop(time, wave, 0.35, 2.0, 0.3, 5)
    assert stop == pytest.approx(0.3 + 1.2 * (dco.STARTUP_EDGES + 6) * 0.5, rel=1e-3)
    # a ring with no edge yet is taken to be as slow as the run was long
    assert dco.longer_stop(time, np.zeros_like(time), 0.35, 2.0, 0.3, 5) == \
        pytest.approx(0.3 + 1.2 * (dco.STARTUP_EDGES + 6) * 2.0)


def test_windows_from_the_measured_ends():
    print("checking estimated periods and windows")
    codes = [(0, 0), (63, 96), (32, 48), (1, 0)]
    periods = dco.estimated_periods(codes, (0, 0), (63, 96), 80e-12, 320e-12)
    top = 63 + 96 / dco.STEP_GUESS
    assert periods[0] == pytest.approx(80e-12) and periods[1] == pytest.approx(320e-12)
    assert periods[2] == pytest.approx(80e-12 + 240e-12 * (32 + 48 / dco.STEP_GUESS) / top)
    assert periods[3] < periods[2]
    settle, window = dco.code_span(200e-12, 0.3, 0.3, 5)
    assert settle == 0.3
    assert window == pytest.approx(0.22 * (dco.STARTUP_EDGES + 1) + 0.22 * 5.5 - 0.3)
    assert dco.code_span(10e-12, 0.3, 0.4, 5) == (0.3, 0.4)


# Raw files

def test_load_sweep_reads_written_raw(tmp_path):
    print("checking a written raw file round trip")
    time, wave = chirp([7e9, 5e9], 2e-9)
    current = -np.full_like(time, 2e-4)
    path = tmp_path / "sweep.raw"
    write_raw(path, {"time": time, "v(osc)": wave, "i(vdco)": current})
    read_time, read_wave, read_current = dco.load_sweep(path)
    frequency, power, _ = dco.code_figures(read_time, read_wave, read_current, 0.7, 2.2e-9)
    assert frequency == pytest.approx(5e9, rel=1e-3)
    assert power == pytest.approx(1.4e-4)
    assert read_current == pytest.approx(current)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        dco.load_sweep(tmp_path / "absent.raw")


def test_garbled_raw_raises(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nNo. Points: 1000\n\x00\x17garbage")
    with pytest.raises(ValueError):
        dco.load_sweep(path)


def test_raw_without_supply_current_raises(tmp_path):
    path = tmp_path / "partial.raw"
    time, wave = chirp([7e9], 1e-9)
    write_raw(path, {"time": time, "v(osc)": wave})
    with pytest.raises(dco.MeasurementError):
        dco.load_sweep(path)


def test_truncated_raw_raises(tmp_path):
    path = tmp_path / "short.raw"
    time, wave = chirp([7e9], 1e-9)
    write_raw(path, {"time": time, "v(osc)": wave, "i(vdco)": wave})
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(ValueError):
        dco.load_sweep(path)


# Band steps

def test_band_steps_in_lsb_recover_known_steps():
    print("checking steps with a wide carry at 7 to 8")
    steps = np.full(63, 38.0)
    steps[7] = 40.0
    lsb = np.linspace(0.088e-12, 0.093e-12, 64)
    periods = 84e-12 + np.concatenate([[0], np.cumsum(steps * 0.5 * (lsb[1:] + lsb[:-1]))])
    assert dco.band_steps_in_lsb(periods, lsb) == pytest.approx(steps, rel=1e-9)


def test_band_steps_need_a_rising_period():
    with pytest.raises(dco.MeasurementError):
        dco.band_steps_in_lsb([84e-12, 87e-12, 90e-12], [0.09e-12, -0.09e-12, 0.09e-12])


@pytest.mark.parametrize("worst_index, excess", [(7, 2.0), (15, -2.0), (3, 1.5)])
def test_summary_picks_the_worst_step(worst_index, excess):
    print(f"checking worst step {worst_index} off by {excess}")
    steps = np.full(63, 38.0)
    steps[worst_index] += excess
    steps[40] -= 0.5 * np.sign(excess)
    report = dco.summarise_steps(list(range(64)), steps)
    assert report["worst_step"] == (worst_index, worst_index + 1)
    assert np.sign(report["worst_deviation_lsb"]) == np.sign(excess)
    assert report["mean_lsb"] == pytest.approx(steps.mean())


# Deck writer

def test_code_deck_holds_one_code_from_zero():
    print("checking the deck of band 9 fine 3")
    deck = dco.code_deck("* header\n", "* netlist\n", 9, 3, 1.5)
    assert deck.count("R_") == 106 and "PWL" not in deck
    assert "R_mt1 mt1 drive_mt1 2400" in deck
    assert "V_mt1 drive_mt1 0 {vdd*1}" in deck and "V_mt2 drive_mt2 0 {vdd*0}" in deck
    assert "V_lb0 drive_lb0 0 {vdd*1}" in deck and "V_lb1 drive_lb1 0 {vdd*0}" in deck
    assert "V_f3 drive_f3 0 {vdd*1}" in deck and "V_f4 drive_f4 0 {vdd*0}" in deck
    assert ".tran 1p 1.5000n 0 1p uic" in deck
    assert "write dco_code.raw v(osc) i(vdco)" in deck
    initial = " ".join(line.lstrip("+") for line in deck.splitlines()
                       if line.startswith((".ic", "+ v(")))
    assert initial.count("v(") == 106
    assert "v(mt1)={vdd*1}" in initial and "v(mt2)={vdd*0}" in initial
    assert "v(osc)" not in initial and "ring" not in initial


def test_code_deck_saves_further_vectors():
    deck = dco.code_deck("* header\n", "* netlist\n", 0, 0, 2.0, saved=("v(clk_out)",))
    assert "write dco_code.raw v(osc) i(vdco) v(clk_out)" in deck


def test_code_deck_takes_the_loop_time_step():
    print("checking the deck's time-step limit")
    deck = dco.code_deck("* header\n", "* netlist\n", 0, 0, 2.0, max_step_ps=3.0)
    assert ".tran 1p 2.0000n 0 3p uic" in deck


def test_continued_lines_keep_every_item():
    print("checking continued deck lines")
    lines = dco.continued(".ic", [f"v(n{k})=0" for k in range(40)], width=30)
    assert all(len(line) <= 30 for line in lines)
    assert lines[0].startswith(".ic ") and all(line.startswith("+ ") for line in lines[1:])
    assert " ".join(lines).count("v(n") == 40


def test_band_csv_names_its_generator(tmp_path):
    print("checking the band sweep record")
    path = tmp_path / "bands.csv"
    dco.write_band_csv(path, "tt", [(0, 0), (63, 96)], [11.7e9, 3.2e9], [5.6e-4, 4.1e-4],
                       "python -m sitad.dco --corner tt", wire_scale=2)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by 'python -m sitad.dco --corner tt'")
    assert "wire_scale 2" in lines[0]
    assert lines[1] == "corner,band,fine,frequency_hz,power_w"
    assert lines[3] == "tt,63,96,3.200000e+09,4.100000e-04"


# Band sweep analysis

def synthetic_sweep(steps_lsb, lsb=0.1e-12, t0=80e-12, every=8, order=1):
    """Codes and frequencies of a DCO whose band b and fine x give a known period."""
    edges = np.concatenate([[0.0], np.cumsum(steps_lsb)])
    bands = list(range(len(edges)))
    highs = bands[::every] + ([bands[-1]] if bands[-1] % every else [])
    codes = [(b, 0) for b in bands] + [(b, 96) for b in highs]
    periods = [t0 + edges[b] * lsb + x * lsb for b, x in codes]
    codes, periods = codes[::order], periods[::order]
    return codes, [1 / p for p in periods]


@pytest.mark.parametrize("order", [1, -1])
def test_analyse_bands_known_steps_and_overlap(order):
    print("checking a sweep whose band steps are 38 LSB but one of 40")
    steps = [38.0] * 20
    steps[7] = 40.0
    codes, freqs = synthetic_sweep(steps, order=order)
    report = dco.analyse_bands(codes, freqs)
    assert report["steps_lsb"] == pytest.approx(steps, abs=1e-6)
    assert report["worst_step"] == (7, 8)
    # 96 LSB of fine range less the largest step of 40 LSB
    assert report["overlap_pct"] == pytest.approx(100 * 56 / 96)
    assert report["highest_hz"] == pytest.approx(1 / 80e-12)


def test_analyse_bands_rejects_garbled_sweeps():
    print("checking sweeps that cannot be analysed")
    codes, freqs = synthetic_sweep([38.0] * 10)
    with pytest.raises(dco.MeasurementError):
        dco.analyse_bands(codes, freqs[:-1])
    bad = list(freqs)
    bad[3] = float("nan")
    with pytest.raises(dco.MeasurementError):
        dco.analyse_bands(codes, bad)
    only_low = [(c, f) for c, f in zip(codes, freqs) if c[1] == 0]
    with pytest.raises(dco.MeasurementError):
        dco.analyse_bands([c for c, _ in only_low], [f for _, f in only_low])


def test_band_csv_reads_back_and_rejects_garbled_lines(tmp_path):
    print("checking the band sweep record reader")
    codes, freqs = synthetic_sweep([38.0] * 10)
    path = tmp_path / "bands.csv"
    dco.write_band_csv(path, "ss", codes, freqs, [1e-4] * len(codes), "test")
    corner, read_codes, read_freqs, _ = dco.read_band_csv(path)
    assert corner == "ss" and read_codes == codes
    assert read_freqs == pytest.approx(freqs, rel=1e-6)
    path.write_text(path.read_text().replace(",96,", ",ninety-six,", 1))
    with pytest.raises(dco.MeasurementError):
        dco.read_band_csv(path)
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(dco.MeasurementError):
        dco.read_band_csv(empty)


# Bare ring and the sweep's loads

def test_code_deck_loads_osc_like_the_core():
    print("checking that osc carries the real divide-by-2 and output buffer")
    deck = dco.code_deck("* header\n", "* netlist\n", 0, 0, 1.5)
    assert "Xdiv2 vdd_load 0 osc ck2 ck2b div2" in deck
    assert "Xout vdd_load 0 osc clk_out out_buffer" in deck
    assert "Cload clk_out 0 20f" in deck
    assert "nfin=6" not in deck


def test_bare_ring_deck_holds_three_ring_inverters():
    print("checking the bare ring deck")
    deck = dco.bare_ring_deck("* header", 120e-15)
    assert deck.count("nmos_lvt l=40n nfin=256") == 3
    assert deck.count("pmos_lvt l=40n nfin=256") == 3
    assert deck.count("asej=2.35e-13 adej=2.35e-13 psej=6.98e-06 pdej=6.98e-06") == 6
    assert deck.count("{(1.2e-13 + cwire*wire_scale)*cscale}") == 3


def test_ring_frequency_known_answer_and_start_up():
    print("checking the ring frequency of a 5 GHz square wave after 1 ns")
    time = np.arange(0, 3e-9, 0.5e-12)
    wave = np.where((time % 200e-12) < 100e-12, 0.0, 0.7)
    # a 10 GHz burst before 1 ns must not count
    early = time < 1e-9
    wave[early] = np.where((time[early] % 100e-12) < 50e-12, 0.0, 0.7)
    assert dco.ring_frequency(time, wave, 0.7, 1e-9) == pytest.approx(5e9, rel=1e-3)
    with pytest.raises(dco.MeasurementError):
        dco.ring_frequency(time, np.zeros_like(time), 0.7, 1e-9)


def test_fixed_code_text_holds_the_code_and_the_output_load():
    print("checking the DCO fragment for the divider bench at band 9 fine 3")
    text = dco.fixed_code_text(9, 3)
    assert "V_lb0 drive_lb0 0 {vdd*1}" in text and "V_lb1 drive_lb1 0 {vdd*0}" in text
    assert "V_mt1 drive_mt1 0 {vdd*1}" in text and "V_mt2 drive_mt2 0 {vdd*0}" in text
    assert "V_f3 drive_f3 0 {vdd*1}" in text and "V_f4 drive_f4 0 {vdd*0}" in text
    assert "Xout vdd_load 0 osc clk_out out_buffer" in text
    assert "div2" not in text and "Cwosc" not in text


# Band plan figures

def plan_report(codes, freqs, powers=None):
    report = dco.analyse_bands(codes, freqs)
    powers = powers or [3e-3] * len(codes)
    report["sweep"] = dco.Sweep(codes, freqs, powers, 0.0, 0.0)
    return report


@pytest.mark.parametrize("order", [1, -1])
def test_plan_figures_find_the_code_nearest_mid_code(order):
    print("checking the code for a target that band 10 reaches at fine 40")
    lsb, t0 = 0.1e-12, 80e-12
    codes, freqs = synthetic_sweep([38.0] * 63, lsb=lsb, t0=t0, order=order)
    # band 10 at fine 40; band 9 would need fine 78 and band 11 fine 2
    target = t0 + (10 * 38 + 40) * lsb
    figures = dco.plan_figures(plan_report(codes, freqs), target_hz=1 / target)
    assert (figures["target_band"], figures["target_fine"]) == (10, 40)
    assert figures["lsb_hz"] == pytest.approx(1 / target - 1 / (target + lsb), rel=1e-6)
    assert figures["band0_hz"] == pytest.approx(1 / t0)
    assert figures["band63_hz"] == pytest.approx(1 / (t0 + (63 * 38 + 96) * lsb))
    assert figures["mean_lsb"] == pytest.approx(38.0)


def test_plan_figures_read_power_at_the_target():
    print("checking power read off the fine-0 curve")
    codes, freqs = synthetic_sweep([38.0] * 63)
    powers = [1e-3 + 1e-13 * f for f in freqs]
    target = 1 / (80e-12 + 20 * 38 * 0.1e-12)
    figures = dco.plan_figures(plan_report(codes, freqs, powers), target_hz=target)
    assert figures["power_w"] == pytest.approx(1e-3 + 1e-13 * target, rel=1e-3)


def test_plan_figures_refuse_an_unreachable_target():
    codes, freqs = synthetic_sweep([38.0] * 63)
    with pytest.raises(dco.MeasurementError):
        dco.plan_figures(plan_report(codes, freqs), target_hz=20e9)


# Netlist

SMALL_NETLIST = """* two levels
.subckt leaf a b
Nfirst a b 0 0 nmos_lvt l=20n nfin=1
Cload a 0 1f
.ends
.subckt pair a b
Xone a b leaf
Xtwo a b
+ leaf
.ends
.subckt top a b
Xpair a b pair
Nlast a
+ b 0 0 nmos_lvt l=20n nfin=1 $ a comment naming Xpair
.ends
"""


def test_device_count_follows_the_hierarchy(tmp_path):
    print("checking a three-level netlist")
    path = tmp_path / "small.sp"
    path.write_text(SMALL_NETLIST)
    assert dco.device_count(path, "top") == 3
    assert dco.device_count(path, "pair") == 2
    with pytest.raises(dco.MeasurementError):
        dco.device_count(path, "absent")


def test_dco_netlist_counts_its_banks():
    print("checking the DCO's device count: three stages of ring, 63 coarse units and 96 fine")
    assert dco.device_count(ROOT / "circuits" / "dco.sp") == 3 * (2 + 63 + 96) + 2


def subckt_bodies(path):
    bodies, name = {}, None
    for line in path.read_text().splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            bodies[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line and not line.startswith("*"):
            bodies[name].append(line)
    return bodies


def test_coarse_cells_repeat_one_unit():
    print("checking that each coarse cell is the unit repeated 1, 2, 4 and 8 times")
    bodies = subckt_bodies(ROOT / "circuits" / "dco.sp")
    for cell, count in (("dco_lb0", 1), ("dco_lb1", 2), ("dco_lb2", 4), ("dco_mt", 8)):
        assert bodies[cell] == [f"Xu{k} node ctl vss dco_unit" for k in range(1, count + 1)]
    unit = bodies["dco_unit"]
    assert sum(line.startswith("N") for line in unit) == 1
    assert any(line.startswith("Cinner inner vss {cwire*cscale*wire_scale}") for line in unit)
    assert " m=" not in (ROOT / "circuits" / "dco.sp").read_text()


def test_dco_devices_carry_their_own_junctions():
    print("checking the junction geometry of every DCO device")
    devices = [line for line in (ROOT / "circuits" / "dco.sp").read_text().splitlines()
               if line.startswith("N")]
    assert len(devices) == 6
    for line in devices:
        fields = dict(item.split("=", 1) for item in line.split("$")[0].split() if "=" in item)
        nfin = int(fields["nfin"])
        area, perimeter = junction(nfin, False)
        for key, value in (("asej", area), ("adej", area), ("psej", perimeter),
                           ("pdej", perimeter)):
            assert float(fields[key]) == pytest.approx(value, rel=1e-3), line
        assert f"sqrt({nfin})" in fields["delvtrand"]


def test_bare_ring_matches_the_ring_devices():
    print("checking that the bare ring uses the DCO's ring devices")
    stage = subckt_bodies(ROOT / "circuits" / "dco.sp")["dco_stage"]
    ring = [line for line in stage if line.startswith(("Nn ", "Np "))]
    assert len(ring) == 2
    assert all(f"l=40n nfin={dco.RING_FINS} " in line for line in ring)


def test_junction_known_answers():
    print("checking a 7-fin device with its own diffusions and a shared one-fin diffusion")
    area, perimeter = junction(7, False)
    assert area == pytest.approx(6.426e-15) and perimeter == pytest.approx(2.57e-7)
    area, perimeter = junction(1, True)
    assert area == pytest.approx(4.59e-16) and perimeter == pytest.approx(3.4e-8)
    for bad in (0, 2.5, True):
        with pytest.raises(ValueError):
            junction(bad, False)


# Off-state bias

def test_bias_resistors_read_from_the_netlist():
    print("the DCO netlist gives each unit a top and a bottom bias resistor")
    resistors = dco.bias_resistors(dco.spice.ROOT / "circuits" / "dco.sp")
    assert resistors == {"coarse": (300e3, 1.8e6), "fine": (1e6, 1.8e6)}


def bias_netlist(tmp_path, fine_lines):
    path = tmp_path / "dco.sp"
    path.write_text(".subckt dco_unit node ctl vss\nRtop node inner {300k*rscale}\n"
                    "Rbottom inner vss {1.8meg*rscale}\n.ends\n.subckt dco_fine node ctl vss\n"
                    + fine_lines + ".ends\n")
    return path


def test_bias_resistors_refuse_missing_or_garbled_lines(tmp_path):
    print("a missing bottom resistor, a value without rscale or a wrong node all fail")
    for lines in ("Rtop node inner {1meg*rscale}\n",
                  "Rtop node inner {1meg}\nRbottom inner vss {1.8meg*rscale}\n",
                  "Rtop node vss {1meg*rscale}\nRbottom inner vss {1.8meg*rscale}\n",
                  "Rtop node inner {1x*rscale}\nRbottom inner vss {1.8meg*rscale}\n"):
        with pytest.raises(measure.MeasurementError):
            dco.bias_resistors(bias_netlist(tmp_path, lines))
    good = bias_netlist(tmp_path, "Rtop node inner {1meg*rscale}\nRbottom inner vss {2.7k*rscale}\n")
    assert dco.bias_resistors(good)["fine"] == (1e6, 2.7e3)


def test_bias_current_known_answer():
    print("band 10 fine 20 at 0.7 V: 3 x (10/300k + 53/2.1M + 20/1M + 76/2.8M) x 0.35 V")
    resistors = {"coarse": (300e3, 1.8e6), "fine": (1e6, 1.8e6)}
    figures = dco.bias_figures(resistors, 10, 20, 6.5e9, 3e-3, 0.7, 25.0)
    on = 10 / 300e3 + 20 / 1e6
    off = 53 / 2.1e6 + 76 / 2.8e6
    assert figures["current_a"] == pytest.approx(3 * (on + off) * 0.35, rel=1e-9)
    assert figures["on_current_a"] == pytest.approx(3 * on * 0.35, rel=1e-9)

    # Halving every resistor doubles the current and the noise power, 3 dB
    halved = dco.bias_figures({kind: (top / 2, bottom / 2) for kind, (top, bottom)
                               in resistors.items()}, 10, 20, 6.5e9, 3e-3, 0.7, 25.0)
    assert halved["current_a"] == pytest.approx(2 * figures["current_a"], rel=1e-9)
    assert halved["phase_noise_1mhz_dbc"] - figures["phase_noise_1mhz_dbc"] == \
        pytest.approx(10 * np.log10(2), abs=1e-6)
    assert halved["jitter_s"] == pytest.approx(2 ** 0.5 * figures["jitter_s"], rel=1e-9)


def test_bias_step_shift_vanishes_with_large_resistors_and_grows_with_small():
    print("resistors of 1e12 ohm leave the band step alone; a small fine top resistor moves it")
    large = {"coarse": (1e12, 6e12), "fine": (1e12, 1.8e12)}
    assert abs(dco.bias_figures(large, 19, 35, 6.5e9, 3e-3, 0.7, 25.0)["band_step_shift"]) < 1e-9
    small = {"coarse": (300e3, 1.8e6), "fine": (100e3, 180e3)}
    normal = {"coarse": (300e3, 1.8e6), "fine": (1e6, 1.8e6)}
    shift = dco.bias_figures(small, 19, 35, 6.5e9, 3e-3, 0.7, 25.0)["band_step_shift"]
    assert shift > 10 * dco.bias_figures(normal, 19, 35, 6.5e9, 3e-3, 0.7, 25.0)["band_step_shift"] > 0


def test_bias_figures_refuse_bad_codes_and_values():
    print("a band past 63, a fine code past 96 or a zero power are refused")
    resistors = {"coarse": (300e3, 1.8e6), "fine": (1e6, 1.8e6)}
    for band, fine, power in ((64, 0, 3e-3), (0, 97, 3e-3), (0, 0, 0.0)):
        with pytest.raises(ValueError):
            dco.bias_figures(resistors, band, fine, 6.5e9, power, 0.7, 25.0)
