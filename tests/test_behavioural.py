"""Behavioural DCO and divider."""

import numpy as np
import pytest

from sitad import behavioural as bh
from sitad.measure import MeasurementError, crossings
from sitad.spice import ROOT, corner_header, read_raw, run

PS = 1e-12
VDD = 0.7
RUNS = ROOT / "runs" / "behavioural" / "tests"
KNOWN = {"t0": 151.2e-12, "tb": 2.84e-12, "tx": 0.0731e-12, "txx": 0.00021e-12,
         "tbx": -0.0011e-12, "b0": 31, "x0": 48}
GRID = [(band, fine) for band in (30, 31, 32) for fine in (8, 48, 88)]


def known_freqs(params=KNOWN, codes=GRID):
    return [1 / bh.dco_period(params, band, fine) for band, fine in codes]


def simulate(deck, name, signals=(), events=()):
    """Run a deck; return its analog waveforms and the event times of digital nodes."""
    RUNS.mkdir(parents=True, exist_ok=True)
    control = ".control\nrun\nset filetype=binary\n"
    if signals:
        control += f"write {name}.raw {' '.join(f'v({s})' for s in signals)}\n"
    for node in events:
        control += f"eprint {node} > {name}_{node}.txt\n"
    print(f"running {name}")
    run(deck + control + ".endc\n.end\n", RUNS, name)
    data = read_raw(RUNS / f"{name}.raw") if signals else {}
    for node in events:
        rows = [line.split() for line in (RUNS / f"{name}_{node}.txt").read_text().splitlines()]
        rows = [row for row in rows if len(row) == 2 and row[1] in ("0s", "1s")]
        data[node] = [(float(t), int(level[0])) for t, level in rows]
    return data


def rising(events):
    return np.array([t for t, level in events if level == 1 and t > 0])


# Fit

def test_fit_recovers_known_parameters():
    print("fitting the known period model")
    params, residual = bh.dco_fit(GRID, known_freqs())
    for key in ("t0", "tb", "tx", "txx", "tbx"):
        assert params[key] == pytest.approx(KNOWN[key], rel=1e-6, abs=1e-20), key
    assert (params["b0"], params["x0"]) == (31, 48)
    assert residual < 1.0


def test_fit_residual_is_the_worst_point_in_any_order():
    print("fitting a grid with two disturbed points")
    freqs = known_freqs()
    freqs[2] += 3e6
    freqs[6] -= 1e6
    params, residual = bh.dco_fit(GRID, freqs)
    worst = max(abs(f - 1 / bh.dco_period(params, b, x)) for (b, x), f in zip(GRID, freqs))
    assert residual == pytest.approx(worst, rel=1e-9)
    assert 0.1e6 < residual < 3e6
    order = list(reversed(range(9)))
    _, reversed_residual = bh.dco_fit([GRID[i] for i in order], [freqs[i] for i in order])
    assert reversed_residual == pytest.approx(residual, rel=1e-6)


def test_fit_catches_swapped_signs():
    print("fitting frequencies that rise with the code")
    rising_band = dict(KNOWN, tb=-KNOWN["tb"])
    with pytest.raises(ValueError, match="band"):
        bh.dco_fit(GRID, known_freqs(rising_band))
    rising_fine = dict(KNOWN, tx=-KNOWN["tx"])
    with pytest.raises(ValueError, match="fine"):
        bh.dco_fit(GRID, known_freqs(rising_fine))


@pytest.mark.parametrize("codes, freqs", [
    (GRID[:8], [6.5e9] * 8),
    (GRID, [6.5e9] * 8),
    (GRID[:8] + [GRID[0]], [6.5e9] * 9),
    (GRID, [6.5e9] * 9),
    (GRID, [6.5] * 9),
    (GRID, [6.5e9] * 8 + [float("nan")]),
    (GRID, [6.5e9] * 8 + [None]),
    ([(30.5, 8)] + GRID[1:], [6.5e9] * 9),
    ([(64, 8)] + GRID[1:], [6.5e9] * 9),
    ([(30,)] + GRID[1:], [6.5e9] * 9),
])
def test_fit_refuses_garbled_input(codes, freqs):
    print("fitting garbled input")
    with pytest.raises((ValueError, TypeError)):
        bh.dco_fit(codes, freqs)


# Ring

def test_ring_is_exact_at_its_band_and_keeps_the_band_step_elsewhere():
    print("comparing the ring's period with the fit")
    ring = bh.ring_params(KNOWN, 31, 20, 50 * PS)
    fines = np.arange(97)
    assert bh.ring_period(ring, 31, fines) == pytest.approx(bh.dco_period(KNOWN, 31, fines),
                                                           rel=1e-12)
    slope = KNOWN["tb"] + KNOWN["tbx"] * (20 - KNOWN["x0"])
    assert bh.ring_period(ring, 33, 70) == pytest.approx(bh.dco_period(KNOWN, 31, 70)
                                                         + 2 * slope, rel=1e-12)
    # the cross term left out at 2 bands and 50 fine units from the ring's code
    gap = bh.ring_period(ring, 33, 70) - bh.dco_period(KNOWN, 33, 70)
    assert gap == pytest.approx(-KNOWN["tbx"] * 2 * 50, rel=1e-9)


def test_ring_refuses_what_it_cannot_hold():
    print("asking the ring for impossible codes")
    with pytest.raises(ValueError, match="too far up"):
        bh.ring_params(dict(KNOWN, tb=4.5e-12), 63, 48, 50 * PS)
    with pytest.raises(ValueError, match="grow"):
        bh.ring_params(dict(KNOWN, txx=-0.002e-12), 31, 48, 50 * PS)
    with pytest.raises(ValueError, match="start"):
        bh.ring_params(KNOWN, 31, 48, 5 * PS)
    with pytest.raises(ValueError):
        bh.ring_params({key: KNOWN[key] for key in ("t0", "tb", "tx")}, 31, 48, 50 * PS)
    with pytest.raises(ValueError):
        bh.ring_params(KNOWN, 31, 97, 50 * PS)


def bank_lines(band, fine, change=None):
    """Sources for the DCO lines, switching to change = (time, band, fine) with 15 ps edges."""
    def levels(b, x):
        high = {f"mt{i}": (b >> 3) >= i for i in range(1, 8)}
        high.update({f"lb{i}": bool((b >> i) & 1) for i in range(3)})
        high.update({f"f{i}": x >= i for i in range(1, 97)})
        return high

    first = levels(band, fine)
    second = levels(*change[1:]) if change else first
    lines = []
    for name, level in first.items():
        value = "{vdd}" if level else "0"
        if second[name] != level:
            end = "{vdd}" if second[name] else "0"
            t = change[0]
            lines.append(f"V{name} {name} 0 PWL(0 {value} {t:.6e} {value}"
                         f" {t + 15 * PS:.6e} {end})")
        else:
            lines.append(f"V{name} {name} 0 {value}")
    return "\n".join(lines) + "\n", list(first)


@pytest.mark.quick
def test_ring_period_before_and_after_a_code_change():
    change = (3e-9, 33, 70)
    lines, ports = bank_lines(31, 20, change)
    ring = bh.ring_params(KNOWN, 31, 20, 37 * PS)
    deck = (corner_header("tt") + bh.netlist(["dco"]) + "Vdd vdd 0 {vdd}\nRdd vdd 0 1k\n"
            + lines + f"X1 vdd 0 {' '.join(ports)} osc dco_behav\n"
            + bh.param_text(ring) + "\n.tran 1p 6n 0 100p\n")
    edges = rising(simulate(deck, "dco", events=["osc"])["osc"])

    # Check the start and the steady periods on either side of the change
    assert edges[0] == pytest.approx(37 * PS + bh.ring_period(ring, 31, 20) / 2, abs=2e-15)
    for low, high, band, fine in [(0.1e-9, 3e-9, 31, 20), (3.4e-9, 6e-9, 33, 70)]:
        periods = np.diff(edges[(edges > low) & (edges < high)])
        model = bh.ring_period(ring, band, fine)
        print(f"band {band} fine {fine}: {periods.min() / PS:.5f} to {periods.max() / PS:.5f} "
              f"ps against {model / PS:.5f}")
        assert np.abs(periods - model).max() < 1e-17


# Divider timing

SHAPE_RISE = np.array([-7.0, -5.5, -4.8, -3.5, -2.4, 0.0, 3.0, 5.1, 8.7, 12.5, 17.0]) * PS
# Times at which a falling edge passes the levels from the top down
SHAPE_FALL = np.array([-8.2, -5.9, -4.9, -3.5, -2.2, 0.0, 3.6, 5.7, 8.9, 11.4, 13.0]) * PS


def shaped(time, events, initial):
    """Logic waveform through SHAPE_RISE and SHAPE_FALL about each (mid time, level) event."""
    values = np.full_like(time, initial * VDD)
    level = initial
    levels = np.array(bh.SHAPE_LEVELS)
    for when, new in sorted(events):
        if new == level:
            continue
        if new:
            edge = np.interp(time, when + SHAPE_RISE, levels, left=0, right=1)
        else:
            edge = np.interp(time, when + SHAPE_FALL, levels[::-1], left=1, right=0)
        values = np.where(time < when + (SHAPE_RISE[0] if new else SHAPE_FALL[0]) - PS,
                          values, VDD * edge)
        level = new
    return values


def ramped(time, events, initial, edge):
    """Logic waveform with linear ramps of edge centred on each (time, level) event."""
    values = np.full_like(time, initial * VDD)
    level = initial
    for when, new in sorted(events):
        if new != level:
            values += (new - level) * VDD * np.clip((time - when + edge / 2) / edge, 0, 1)
            level = new
    return values


def synthetic_chain(ck2_rise=29 * PS, ck2_fall=23 * PS, tc_rise=53 * PS, tc_fall=45 * PS,
                    count=24 * PS, ckr=46 * PS, capture=17 * PS, flop=22 * PS, tc_edge=13 * PS,
                    capture_edge=9 * PS, m=13, state=5, f_osc=6.5e9, t_end=12e-9):
    """Chain waveforms with known timing, in the form read_raw returns."""
    time = np.arange(0, t_end, 0.05 * PS)
    period = 1 / f_osc
    osc_up = 0.3e-9 + period * np.arange(int(t_end / period))
    osc_up = osc_up[osc_up < t_end - period]
    wave = {"time": time,
            "v(osc)": ramped(time, [(t, 1) for t in osc_up] + [(t + period / 2, 0)
                                                                for t in osc_up], 0, 8 * PS)}
    ck2, tc, div, moves = [], [], [], []
    level, tg = 0, 0
    history = [(0.0, state, tg)]
    for t in osc_up:
        level = 1 - level
        if not level:
            ck2.append((t + ck2_fall, 0))
            continue
        mid = t + ck2_rise
        ck2.append((mid, 1))
        if state == 2:
            tc.append((mid + tc_rise, 1))
        if state == 1:
            tc.append((mid + tc_fall, 0))
            div.append((mid + flop, 1))
            div.append((mid + 2 * period + flop, 0))
            tg ^= 1
        state = m if state == 1 else state - 1
        history.append((mid + count, state, tg))
    wave["v(ck2)"] = shaped(time, ck2, 0)
    wave["v(tc)"] = ramped(time, tc, 0, tc_edge)
    wave["v(div)"] = ramped(time, div, 0, 10 * PS)
    for bit in range(4):
        wave[f"v(q{bit})"] = ramped(time, [(t, (s >> bit) & 1) for t, s, _ in history],
                                    (history[0][1] >> bit) & 1, 10 * PS)
    wave["v(tg)"] = ramped(time, [(t, g) for t, _, g in history], 0, 10 * PS)

    # Retime a reference edge at 2.05 ns and capture on ckr
    falls = np.array([t for t, lev in ck2 if lev == 0])
    causes = np.array([t for t in osc_up])[1::2][:len(falls)]
    after = falls > 2.05e-9
    clock = causes[after][0] + ckr
    _, held, held_tg = [h for h in history if h[0] <= clock][-1]
    wave["v(ckr)"] = ramped(time, [(clock, 1)], 0, 10 * PS)
    for bit in range(4):
        wave[f"v(cq{bit})"] = ramped(time, [(clock + capture, (held >> bit) & 1)], 0,
                                     capture_edge)
    wave["v(ctg)"] = ramped(time, [(clock + capture, held_tg)], 0, capture_edge)
    return wave, held


def test_chain_timing_has_known_values():
    print("chain_timing on a synthetic chain")
    wave, _ = synthetic_chain()
    timing = bh.chain_timing(wave, VDD, 1e-9)
    expected = {"ck2_rise": 29, "ck2_fall": 23, "tc_rise": 53, "tc_fall": 45, "count": 24,
                "ckr": 46, "capture": 17, "flop": 22, "delay": 29 + 22,
                "tc_rise_edge": 13, "tc_fall_edge": 13, "capture_edge": 9}
    for key, value in expected.items():
        assert timing[key] == pytest.approx(value, abs=0.05), key
    assert timing["osc_period"] == pytest.approx(1e12 / 6.5e9, rel=1e-6)

    # The ck2 ramps run from 2 to 98% and pass the inner levels where the shape does
    assert timing["ck2_rise_edge"] == pytest.approx(24.0, abs=0.05)
    assert timing["ck2_fall_edge"] == pytest.approx(21.2, abs=0.05)
    inner = (SHAPE_RISE[1:-1] - SHAPE_RISE[0]) / (SHAPE_RISE[-1] - SHAPE_RISE[0])
    assert timing["ck2_rise_shape"] == pytest.approx(inner, abs=2e-3)
    inner = (SHAPE_FALL[-1] - SHAPE_FALL[::-1][1:-1]) / (SHAPE_FALL[-1] - SHAPE_FALL[0])
    assert timing["ck2_fall_shape"] == pytest.approx(inner, abs=2e-3)


def test_chain_timing_tells_the_edges_apart():
    print("chain_timing with rise and fall delays in the other order")
    wave, _ = synthetic_chain(ck2_rise=21 * PS, ck2_fall=34 * PS, tc_rise=40 * PS,
                              tc_fall=61 * PS)
    timing = bh.chain_timing(wave, VDD, 1e-9)
    for key, value in {"ck2_rise": 21, "ck2_fall": 34, "tc_rise": 40, "tc_fall": 61}.items():
        assert timing[key] == pytest.approx(value, abs=0.05), key


def test_lock_state_reads_the_counter_after_a_divided_edge():
    print("lock_state on a synthetic chain")
    wave, _ = synthetic_chain()
    timing = bh.chain_timing(wave, VDD, 1e-9)
    # The divided edge follows the reload to 13; ckr comes after the next ck2 fall
    assert bh.lock_state(wave, VDD, 1e-9, timing) == 13


@pytest.mark.parametrize("damage", ["missing", "flat", "short"])
def test_chain_timing_refuses_garbled_waveforms(damage):
    print(f"chain_timing with a {damage} signal")
    wave, _ = synthetic_chain()
    if damage == "missing":
        del wave["v(tc)"]
    elif damage == "flat":
        wave["v(ckr)"] = np.zeros_like(wave["time"])
    else:
        keep = wave["time"] < 1.2e-9
        wave = {key: values[keep] for key, values in wave.items()}
    with pytest.raises(MeasurementError):
        bh.chain_timing(wave, VDD, 1e-9)


def test_edge_shape_known_answer_and_garbled_times():
    print("edge_shape of a straight edge")
    levels = np.array(bh.SHAPE_LEVELS)
    duration, points = bh.edge_shape((levels - 0.5) * 20 * PS, rising=True)
    assert duration == pytest.approx(0.96 * 20 * PS)
    assert points == pytest.approx((levels[1:-1] - 0.02) / 0.96)
    duration, points = bh.edge_shape((0.5 - levels) * 10 * PS, rising=False)
    assert duration == pytest.approx(0.96 * 10 * PS)
    assert points == pytest.approx((levels[1:-1] - 0.02) / 0.96)
    with pytest.raises(MeasurementError):
        bh.edge_shape((levels - 0.5) * 20 * PS, rising=False)
    with pytest.raises(MeasurementError):
        bh.edge_shape(np.zeros(len(levels)), rising=True)
    with pytest.raises(MeasurementError):
        bh.edge_shape([0.0] * 3, rising=True)


def divider_timing(**changes):
    timing = {"ck2_rise": 29.0, "ck2_fall": 23.0, "ck2_rise_edge": 24.0, "ck2_fall_edge": 21.2,
              "ck2_rise_shape": [0.06, 0.09, 0.15, 0.2, 0.29, 0.42, 0.5, 0.65, 0.81],
              "ck2_fall_shape": [0.23, 0.39, 0.5, 0.56, 0.66, 0.77, 0.82, 0.92, 0.96],
              "tc_rise": 53.0, "tc_fall": 45.0, "tc_rise_edge": 13.0, "tc_fall_edge": 9.0,
              "count": 24.0, "ckr": 46.0, "capture": 17.0, "capture_edge": 9.0}
    timing.update(changes)
    return timing


def test_divider_params_convert_and_check():
    print("checking divider parameters")
    params = bh.divider_params(divider_timing(), 13, cref_ff=0.1)
    assert params["ck2_rise"] == pytest.approx(29e-12)
    assert params["ck2_rise_u5"] == pytest.approx(0.29)
    assert params["cref"] == pytest.approx(0.1e-15)
    assert params["state"] == 13
    for changes in [{"ck2_rise": 6.0}, {"ckr": 10.0}, {"capture": 4.0}, {"tc_rise_edge": 90.0},
                    {"ck2_rise_shape": [0.1] * 9}, {"ck2_fall_shape": [0.1, 0.2]},
                    {"count": None}, {"ck2_rise": 29e-12}]:
        with pytest.raises(ValueError):
            bh.divider_params(divider_timing(**changes), 13)
    with pytest.raises(ValueError):
        bh.divider_params(divider_timing(), 16)


def test_divider_events_known_sequence():
    print("stepping the divider reference")
    params = bh.divider_params(divider_timing(), 2)
    osc = np.arange(12) * 100e-12
    events = bh.divider_events(params, 3, osc, [], [])
    # ck2 rises at osc edges 0, 2, 4 ... and the state runs 2 -> 1 -> 3 -> 2 -> 1 -> 3
    assert events["ck2_rise"] == pytest.approx(osc[::2] + 29e-12)
    assert events["ck2_fall"] == pytest.approx(osc[1::2] + 23e-12)
    assert events["tc_rise"] == pytest.approx([0 + 29e-12 + 53e-12, 600e-12 + 29e-12 + 53e-12])
    assert events["tc_fall"] == pytest.approx([200e-12 + 29e-12 + 45e-12,
                                               800e-12 + 29e-12 + 45e-12])
    assert events["captures"] == []


@pytest.mark.quick
def test_divider_sequence_and_timing():
    osc_period = 150e-12
    ref_period = 4 * osc_period
    timing = divider_timing()
    deck = (corner_header("tt") + bh.netlist(["divider"]) + "Vdd vdd 0 {vdd}\n"
            + "Vosca osca 0 PULSE(0 {vdd} 40p 1f 1f 74.999p 150p)\n"
            + "Aosc [osca] [osc] oscbridge\n"
            + ".model oscbridge adc_bridge(in_low={0.999*vdd} in_high={0.999*vdd} "
            + "rise_delay=1p fall_delay=1p)\n"
            + f"Vref ref 0 PULSE(0 {{vdd}} 190p 15p 15p {ref_period / 2 - 15 * PS:.6e}"
            + f" {ref_period:.6e})\n")
    cases = (("a", 13, dict(state=5, ck2_start=0)), ("b", 11, dict(state=0, ck2_start=1)))
    for name, m, start in cases:
        for bit in range(4):
            deck += f"Vm{name}{bit} m{name}{bit} 0 {{{(m >> bit) & 1}*vdd}}\n"
        outputs = " ".join(f"{port}{name}" for port in ("ck2", "tc", "cq0", "cq1", "cq2", "cq3",
                                                       "ctg"))
        deck += (f"X{name} vdd 0 osc ref m{name}0 m{name}1 m{name}2 m{name}3 {outputs}"
                 f" divider_behav\n" + bh.param_text(bh.divider_params(timing, **start)) + "\n")
    deck += ".options method=trap\n.tran 0.1p 12n 0 0.5p\n"
    signals = ["ref"] + [f"{p}{n}" for n in "ab" for p in ("ck2", "tc", "cq0", "cq1", "cq2",
                                                             "cq3", "ctg")]
    data = simulate(deck, "divider", signals, events=["osc"])
    time = data["time"]
    osc = rising(data["osc"])
    ref_rise = crossings(time, data["v(ref)"], VDD / 2)
    ref_fall = crossings(time, data["v(ref)"], VDD / 2, rising=False)

    for name, m, start in cases:
        params = bh.divider_params(timing, **start)
        events = bh.divider_events(params, m, osc, ref_rise, ref_fall)

        # Compare the shaped ck2 and tc edges
        for key, wave, way in (("ck2_rise", "ck2", True), ("ck2_fall", "ck2", False),
                               ("tc_rise", "tc", True), ("tc_fall", "tc", False)):
            seen = crossings(time, data[f"v({wave}{name})"], VDD / 2, rising=way)
            expected = events[key][events[key] < time[-1] - 50 * PS]
            assert len(seen) == len(expected) >= 3, key
            assert np.abs(seen - expected).max() < 0.2 * PS, key
        tc_up = events["tc_rise"]
        print(f"M = {m}: tc every {np.diff(tc_up) / osc_period} osc periods")
        assert np.diff(tc_up) == pytest.approx(2 * m * osc_period, abs=0.1 * PS)

        # Compare the captured states and tg
        captures = [c for c in events["captures"] if c[0] + 20 * PS < time[-1]]
        assert len(captures) > 15
        states = []
        for when, state, tg in captures:
            at = np.searchsorted(time, when + 20 * PS)
            read = sum(int(data[f"v(cq{bit}{name})"][at] > VDD / 2) << bit for bit in range(4))
            assert (read, int(data[f"v(ctg{name})"][at] > VDD / 2)) == (state, tg), when
            states.append(read)
        print(f"M = {m}: captured states {states[:16]}")
        steady = states[-m:]
        assert sorted(steady) == sorted(m - k for k in range(m))
        for previous, current in zip(states, states[1:]):
            if 1 <= previous <= m and 1 <= current <= m:
                assert (previous - current) % m == 2


@pytest.mark.quick
def test_ck2_follows_its_measured_shape():
    timing = divider_timing()
    params = bh.divider_params(timing, 13)
    deck = (corner_header("tt") + bh.netlist(["divider"]) + "Vdd vdd 0 {vdd}\n"
            + "Vosca osca 0 PULSE(0 {vdd} 40p 1f 1f 74.999p 150p)\n"
            + "Aosc [osca] [osc] oscbridge\n"
            + ".model oscbridge adc_bridge(in_low={0.999*vdd} in_high={0.999*vdd} "
            + "rise_delay=1p fall_delay=1p)\n"
            + "Vref ref 0 0\n" + "".join(f"Vm{bit} m{bit} 0 {{{(13 >> bit) & 1}*vdd}}\n"
                                         for bit in range(4))
            + "X1 vdd 0 osc ref m0 m1 m2 m3 ck2 tc cq0 cq1 cq2 cq3 ctg divider_behav\n"
            + bh.param_text(params) + "\n.options method=trap\n.tran 0.05p 1.5n 0 0.1p\n")
    data = simulate(deck, "ck2_shape", ["ck2"])
    time, ck2 = data["time"], data["v(ck2)"]
    levels = bh.SHAPE_LEVELS[1:-1]
    for rising, shape, edge in ((True, timing["ck2_rise_shape"], timing["ck2_rise_edge"]),
                                (False, timing["ck2_fall_shape"], timing["ck2_fall_edge"])):
        mids = crossings(time, ck2, VDD / 2, rising)[1:]
        for level, point in zip(levels, shape):
            passed = crossings(time, ck2, level * VDD, rising)
            offsets = [passed[np.argmin(np.abs(passed - mid))] - mid for mid in mids]
            middle = shape[levels.index(0.5)]
            expected = (point - middle) * edge * PS * (1 if rising else -1)
            assert np.abs(np.array(offsets) - expected).max() < 0.05 * PS, (rising, level)


# Netlists

def test_param_text_round_trips():
    print("writing parameter lines")
    text = bh.param_text({"step": 1e-11, "state": 13, "skew78": -1.5e-12})
    assert text.startswith("+ ")
    assert "step=1e-11" in text and "state=13" in text and "skew78=-1.5e-12" in text


def test_core_params_carry_every_block():
    print("joining the ring's and the divider's parameters")
    ring = bh.ring_params(KNOWN, 31, 20, 50 * PS)
    params = bh.core_params(ring, bh.divider_params(divider_timing(), 13))
    assert params["dco_band"] == 31 and params["dco_start"] == pytest.approx(50 * PS)
    assert params["divider_ck2_rise"] == pytest.approx(29 * PS)
    core = (ROOT / "circuits" / "behavioural" / "pll_core.sp").read_text()
    for name in params:
        assert f"{name}=" in core, name
