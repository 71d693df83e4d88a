"""Behavioural DCO and divider parameters."""

import math
from numbers import Real
from pathlib import Path

import numpy as np

from sitad import divider
from sitad.measure import MeasurementError, crossings

ROOT = Path(__file__).resolve().parent.parent
BEHAVIOURAL = ["dco", "divider", "pll_core"]
BANDS = range(0, 64)
FINES = range(0, 97)
PS = 1e-12

# Gate delays of dco_behav's ring besides the start gate and the code stages' own spans: seven
# thermometer multiplexers, and a buffer, gate and OR for each of the two one-hot stages
RING_FIXED = 13 * PS
# Shortest delay an XSPICE digital model keeps; a shorter one is raised to it
LEAST = 1 * PS
# Levels, as fractions of the swing, at which a ck2 edge's shape is taken
SHAPE_LEVELS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.8, 0.9, 0.95, 0.98)
MID_POINT = SHAPE_LEVELS.index(0.5)  # the mid-rail point among the inner levels, from 1


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _integer(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} must lie in {low}..{high}, got {value}")
    return int(value)


def _within(name, value, low, high, unit="ps"):
    if not low <= value <= high:
        raise ValueError(f"{name} of {value:g} {unit} is outside {low:g} to {high:g} {unit}")
    return value


# DCO

def dco_period(params, band, fine):
    """Period in seconds of the fitted DCO at a band and fine code."""
    db = np.asarray(band, dtype=float) - params["b0"]
    dx = np.asarray(fine, dtype=float) - params["x0"]
    return (params["t0"] + params["tb"] * db + params["tx"] * dx + params["txx"] * dx * dx
            + params["tbx"] * db * dx)


def dco_fit(codes, freqs):
    """Fit the period model to frequencies at 3 bands by 3 fine codes.

    Returns the period parameters (seconds, codes) and the worst fit residual in Hz.
    """
    codes = list(codes)
    freqs = list(freqs)
    if len(codes) != 9 or len(freqs) != 9:
        raise ValueError(f"need 9 codes and 9 frequencies, got {len(codes)} and {len(freqs)}")

    # Check the grid
    pairs = []
    for index, code in enumerate(codes):
        if len(code) != 2:
            raise ValueError(f"code {index} is not a (band, fine) pair: {code!r}")
        pairs.append((_integer("band", code[0], BANDS.start, BANDS.stop - 1),
                      _integer("fine", code[1], FINES.start, FINES.stop - 1)))
    bands = sorted({band for band, _ in pairs})
    fines = sorted({fine for _, fine in pairs})
    if len(bands) != 3 or len(fines) != 3 or len(set(pairs)) != 9:
        raise ValueError(f"codes must form a 3 by 3 grid of bands and fine codes, got {pairs}")
    values = np.array([_number("frequency", f) for f in freqs])
    if np.any(values < 1e9) or np.any(values > 30e9):
        raise ValueError(f"frequencies must be in Hz between 1 and 30 GHz, got {freqs}")

    # Solve for the period terms, weighted to fit frequency
    b0, x0 = bands[1], fines[1]
    band = np.array([p[0] for p in pairs], dtype=float) - b0
    fine = np.array([p[1] for p in pairs], dtype=float) - x0
    design = np.column_stack([np.ones(9), band, fine, fine * fine, band * fine])
    weight = values * values
    solution, _, rank, _ = np.linalg.lstsq(design * weight[:, None], weight / values, rcond=None)
    if rank < 5:
        raise ValueError("the codes do not determine the period model")
    params = dict(zip(["t0", "tb", "tx", "txx", "tbx"], (float(v) for v in solution)))
    params.update(b0=b0, x0=x0)

    # Check signs and range
    grid_band, grid_fine = np.meshgrid(np.arange(64), np.arange(97), indexing="ij")
    if np.any(dco_period(params, grid_band, grid_fine) <= 0):
        raise ValueError(f"the fitted period is not positive over every code: {params}")
    fine_axis = np.arange(97, dtype=float) - x0
    for db in (bands[0] - b0, bands[2] - b0):
        fine_slope = params["tx"] + 2 * params["txx"] * fine_axis + params["tbx"] * db
        if np.any(fine_slope <= 0):
            raise ValueError(f"the fitted frequency does not fall with the fine code: {params}")
    band_slope = params["tb"] + params["tbx"] * fine_axis
    if np.any(band_slope <= 0):
        raise ValueError(f"the fitted frequency does not fall with the band: {params}")

    residual = np.abs(values - 1 / dco_period(params, band + b0, fine + x0))
    return params, float(residual.max())


def ring_params(fit, band, fine, start):
    """dco_behav parameters: the fit, the code at which the ring is exact, and its start in s.

    The ring's period is the fit's at the given band for every fine code. At other bands it
    takes the band step that the fit gives at the given fine code.
    """
    for key in ("t0", "tb", "tx", "txx", "tbx", "b0", "x0"):
        if key not in fit:
            raise ValueError(f"DCO parameters lack {key}")
        _number(key, fit[key])
    band = _integer("band", band, BANDS.start, BANDS.stop - 1)
    fine = _integer("fine", fine, FINES.start, FINES.stop - 1)
    start = _number("start", start)
    if start < 10 * PS:
        raise ValueError(f"the ring must start 10 ps or more after time zero, not {start:g} s")
    ring = {key: float(fit[key]) for key in ("t0", "tb", "tx", "txx", "tbx", "b0", "x0")}
    ring.update(band=band, fine=fine, start=start)

    # Check every stage delay against the shortest the digital models keep
    slope = ring["tb"] + ring["tbx"] * (fine - ring["x0"])
    if 4 * slope < LEAST:
        raise ValueError(f"a band step of {slope / PS:.3f} ps is too short for the ring")
    steps = np.diff(dco_period(ring, band, np.arange(97)))
    if np.any(steps <= 0):
        raise ValueError("the ring's period must grow with every fine unit")
    hold = ring_period(ring, 0, 0) / 2 - RING_FIXED
    if hold < LEAST:
        raise ValueError(f"band {band} lies too far up for the ring: its band 0 would need "
                         f"{hold / PS:.2f} ps of start gate")
    return ring


def ring_period(ring, band, fine):
    """Period in seconds of dco_behav with the given parameters at a band and fine code."""
    slope = ring["tb"] + ring["tbx"] * (ring["fine"] - ring["x0"])
    return (dco_period(ring, ring["band"], fine)
            + slope * (np.asarray(band, dtype=float) - ring["band"]))


# Divider

def _transitions(time, values, vdd, rising):
    """Mid-rail times and 20 to 80% durations of the full edges of a logic waveform."""
    mids = divider.edges(time, values, vdd, rising)
    low = crossings(time, values, 0.2 * vdd, rising)
    high = crossings(time, values, 0.8 * vdd, rising)
    first, last = (low, high) if rising else (high, low)
    durations = []
    for mid in mids:
        before = first[first <= mid]
        after = last[last >= mid]
        if len(before) == 0 or len(after) == 0:
            raise MeasurementError(f"the edge at {mid * 1e9:.4f} ns does not swing 20 to 80%")
        durations.append(after[0] - before[-1])
    return mids, np.array(durations)


def _shape(time, values, vdd, mids, rising, span):
    """Mean crossing time of each of SHAPE_LEVELS about the mid-rail crossings, in s.

    Each edge's level crossings must lie within span of its mid-rail crossing.
    """
    times = []
    for level in SHAPE_LEVELS:
        found = crossings(time, values, level * vdd, rising)
        early = level < 0.5 if rising else level > 0.5
        offsets = []
        for mid in mids:
            near = found[(found <= mid) if early else (found >= mid)]
            if len(near) == 0:
                raise MeasurementError(f"the edge at {mid * 1e9:.4f} ns never crosses "
                                       f"{level:.0%} of the swing")
            offset = (near[-1] if early else near[0]) - mid
            if abs(offset) > span:
                raise MeasurementError(f"the edge at {mid * 1e9:.4f} ns takes "
                                       f"{abs(offset) * 1e12:.1f} ps to cross {level:.0%}")
            offsets.append(offset)
        times.append(np.mean(offsets))
    return np.array(times)


def edge_shape(times, rising):
    """A ramp's duration and the points at which SHAPE_LEVELS' inner levels lie along it.

    times are the mean crossing times of SHAPE_LEVELS about mid-rail. The ramp runs from the
    first to the last level, 0 to 1 for a rising edge and 1 to 0 for a falling one, so the
    points are fractions of the ramp at which the edge reaches each inner level.
    """
    times = np.asarray(times, dtype=float)
    if times.shape != (len(SHAPE_LEVELS),) or not np.all(np.isfinite(times)):
        raise MeasurementError(f"an edge shape needs {len(SHAPE_LEVELS)} finite times")
    order = times if rising else times[::-1]
    if np.any(np.diff(order) <= 0):
        raise MeasurementError(f"the edge does not cross its levels in turn: {times}")
    start, end = order[0], order[-1]
    duration = end - start
    points = (times[1:-1] - start) / duration if rising else (end - times[1:-1]) / duration
    return duration, [float(point) for point in points]


def _previous(events, times, what, span):
    """The last of events before each of times, which must lie within span of it."""
    index = np.searchsorted(events, times) - 1
    if np.any(index < 0):
        raise MeasurementError(f"{what}: no earlier edge")
    found = events[index]
    if np.any(times - found > span):
        raise MeasurementError(f"{what}: {(times - found).max() * 1e12:.1f} ps after the "
                               "edge that should cause it")
    return found


def chain_timing(wave, vdd, t_settle):
    """Timing of a transistor divider chain run from the DCO, for divider_behav, in ps.

    Delays run from the osc rising edge that clocks div2, or from the ck2 or ckr edge that
    clocks the flop, between mid-rail crossings. The ck2 edges, which clock the transistor
    flop in the settling run, are kept whole: each is a ramp's duration from 2 to 98% of the
    swing with the points at which it passes the levels between (edge_shape). The other
    edges are 20 to 80% durations over 0.6, the full swing of a linear ramp with the same
    slope. Every signal must show the edges that its delay needs after t_settle.
    """
    time = wave["time"]

    def signal(name):
        key = f"v({name})"
        if key not in wave:
            raise MeasurementError(f"waveform lacks {key}")
        return wave[key]

    def after(values):
        return values >= t_settle

    osc = divider.edges(time, signal("osc"), vdd, True)
    if np.count_nonzero(osc >= t_settle) < 4:
        raise MeasurementError(f"{np.count_nonzero(osc >= t_settle)} osc rising edges after "
                               "settling, 4 or more needed")
    period = float(np.median(np.diff(osc[osc >= t_settle])))
    result = {}

    # Divide osc
    rises = divider.edges(time, signal("ck2"), vdd, True)
    falls = divider.edges(time, signal("ck2"), vdd, False)
    rises, falls = rises[after(rises)], falls[after(falls)]
    if len(rises) == 0 or len(falls) == 0:
        raise MeasurementError("no ck2 edges after settling")
    result["ck2_rise"] = np.mean(rises - _previous(osc, rises, "ck2 rise", period))
    result["ck2_fall"] = np.mean(falls - _previous(osc, falls, "ck2 fall", period))
    shapes = {}
    for way, mids, rising in (("rise", rises, True), ("fall", falls, False)):
        duration, points = edge_shape(_shape(time, signal("ck2"), vdd, mids, rising,
                                             period / 2), rising)
        result[f"ck2_{way}_edge"] = duration
        shapes[f"ck2_{way}_shape"] = points

    # Decode the terminal state
    for way, rising in (("rise", True), ("fall", False)):
        mids, edges = _transitions(time, signal("tc"), vdd, rising)
        keep = after(mids)
        if not np.any(keep):
            raise MeasurementError(f"no tc {way} after settling")
        mids, edges = mids[keep], edges[keep]
        result[f"tc_{way}"] = np.mean(mids - _previous(rises, mids, f"tc {way}", 2 * period))
        result[f"tc_{way}_edge"] = np.mean(edges) / 0.6

    # Count
    moves = []
    for name in ("q0", "q1", "q2", "q3", "tg"):
        for rising in (True, False):
            found = divider.edges(time, signal(name), vdd, rising)
            moves.append(found[after(found)])
    moves = np.sort(np.concatenate(moves))
    if len(moves) == 0:
        raise MeasurementError("the counter never moved after settling")
    result["count"] = np.mean(moves - _previous(rises, moves, "counter", 2 * period))

    # Retime the reference and capture
    ckr = divider.edges(time, signal("ckr"), vdd, True)
    ckr = ckr[after(ckr)]
    if len(ckr) == 0:
        raise MeasurementError("no ckr rising edge after settling")
    clocked = _previous(falls, ckr, "ckr", 2 * period)
    result["ckr"] = np.mean(ckr - _previous(osc, clocked, "ckr", period))
    captured, capture_edges = [], []
    for name in ("cq0", "cq1", "cq2", "cq3", "ctg"):
        for rising in (True, False):
            mids, edges = _transitions(time, signal(name), vdd, rising)
            keep = mids > ckr[0]
            captured.append(mids[keep])
            capture_edges.append(edges[keep])
    captured = np.concatenate(captured)
    if len(captured) == 0:
        raise MeasurementError("no capture moved after the first ckr edge")
    result["capture"] = np.mean(captured - _previous(ckr, captured, "capture", 2 * period))
    result["capture_edge"] = np.mean(np.concatenate(capture_edges)) / 0.6

    # Retime the terminal state into the divided edge
    div = divider.edges(time, signal("div"), vdd, True)
    div = div[after(div)]
    if len(div) == 0:
        raise MeasurementError("no divided edge after settling")
    reload = _previous(rises, div, "div", period)
    result["flop"] = np.mean(div - reload)
    result["delay"] = np.mean(div - _previous(osc, reload, "div", period))
    result["osc_period"] = period
    result = {key: float(value) / PS for key, value in result.items()}
    result.update(shapes)
    return result


def lock_state(wave, vdd, t_settle, timing):
    """Counter state that the captures read when the reference edge sits on a divided edge.

    The ckr flop takes the reference on the next ck2 falling edge, and the captures read the
    counter when ckr rises, half a ck2 period after the counter last moved.
    """
    time = wave["time"]
    div = divider.edges(time, wave["v(div)"], vdd, True)
    div = div[div >= t_settle]
    falls = divider.edges(time, wave["v(ck2)"], vdd, False)
    if len(div) == 0:
        raise MeasurementError("no divided edge after settling")
    later = falls[falls > div[0]]
    if len(later) == 0:
        raise MeasurementError("no ck2 falling edge after the divided edge")
    clock = later[0] + (timing["ckr"] - timing["ck2_fall"]) * PS
    return sum(divider.bit_at(time, wave[f"v(q{bit})"], clock, vdd) << bit for bit in range(4))


def divider_params(timing, state, ck2_start=0, tg_start=0, cref_ff=0.0):
    """divider_behav parameters in seconds and farads from chain_timing's figures in ps."""
    names = ("ck2_rise", "ck2_fall", "ck2_rise_edge", "ck2_fall_edge", "tc_rise", "tc_fall",
             "tc_rise_edge", "tc_fall_edge", "count", "ckr", "capture", "capture_edge")
    params = {}
    for name in names:
        if name not in timing:
            raise ValueError(f"divider timing lacks {name}")
        params[name] = _within(name, _number(name, timing[name]), 0.5, 400.0)
    for name in names:
        if name.endswith("edge"):
            _within(name, params[name], 2.0, 80.0)
    cref = _within("clk_ref load", _number("clk_ref load", cref_ff), 0.0, 100.0, "fF")

    # Check the ck2 shapes and find where each crosses mid-rail along its ramp
    inner = SHAPE_LEVELS[1:-1]
    lead = {}
    for way in ("rise", "fall"):
        name = f"ck2_{way}_shape"
        points = timing.get(name)
        if points is None or len(points) != len(inner):
            raise ValueError(f"{name} needs {len(inner)} points")
        points = [_number(name, point) for point in points]
        if not (0 < points[0] and points[-1] < 1) or np.any(np.diff(points) <= 0):
            raise ValueError(f"{name} must rise strictly inside 0 to 1: {points}")
        params.update({f"ck2_{way}_u{k}": point for k, point in enumerate(points, 1)})
        fraction = points[inner.index(0.5)]
        lead[way] = params[f"ck2_{way}_edge"] * (fraction if way == "rise" else 1 - fraction)

    # Check every XSPICE delay that the netlist forms from these
    least = LEAST / PS
    formed = {
        "ck2 rise": params["ck2_rise"] - lead["rise"] - 1,
        "ck2 fall": params["ck2_fall"] - lead["fall"] - 1,
        "count": lead["rise"] + params["count"] - 1,
        "tc rise": lead["rise"] + params["tc_rise"] - params["tc_rise_edge"] / 2 - 1,
        "tc fall": lead["rise"] + params["tc_fall"] - params["tc_fall_edge"] / 2 - 1,
        "ckr": params["ckr"] - params["ck2_fall"] + lead["fall"] - 2,
        "capture": params["capture"] - params["capture_edge"] / 2 - 1,
    }
    for name, value in formed.items():
        if value < least:
            raise ValueError(f"the {name} delay leaves {value:.2f} ps for its digital model, "
                             f"{least:g} ps or more needed")
    params = {name: value if "_u" in name else value * PS for name, value in params.items()}
    params.update(state=_integer("state", state, 0, 15),
                  ck2_start=_integer("ck2_start", ck2_start, 0, 1),
                  tg_start=_integer("tg_start", tg_start, 0, 1), cref=cref * 1e-15)
    return params


def divider_events(params, m, osc_rising, ref_rising, ref_falling):
    """Mid-rail events of divider_behav from its osc events and clk_ref edges, in seconds.

    Returns the ck2 and tc rising and falling times and one (time, state, tg) per capture,
    where the time is the mid-rail crossing of the captured outputs.
    """
    m = _integer("M", m, 1, 15)
    osc = np.sort(np.asarray(osc_rising, dtype=float))
    ref_edges = sorted([(t, 1) for t in ref_rising] + [(t, 0) for t in ref_falling])
    ref_times = np.array([t for t, _ in ref_edges])
    ref_levels = np.array([level for _, level in ref_edges])

    def ref_level(t):
        index = np.searchsorted(ref_times, t, side="right") - 1
        return int(ref_levels[index]) if index >= 0 else 0

    # Toggle ck2, count on its rises and retime clk_ref on its falls
    state, tg, ck2, ckr = params["state"], params["tg_start"], params["ck2_start"], 0
    changes = [(-math.inf, state, tg)]
    events = {"ck2_rise": [], "ck2_fall": [], "tc_rise": [], "tc_fall": [], "captures": []}
    for t_osc in osc:
        ck2 = 1 - ck2
        if ck2:
            mid = t_osc + params["ck2_rise"]
            events["ck2_rise"].append(mid)
            if state == 2:
                events["tc_rise"].append(mid + params["tc_rise"])
            if state == 1:
                events["tc_fall"].append(mid + params["tc_fall"])
                tg = 1 - tg
            state = m if state == 1 else (state - 1) % 16
            changes.append((mid + params["count"], state, tg))
        else:
            events["ck2_fall"].append(t_osc + params["ck2_fall"])
            lead = params["ck2_fall_edge"] * (1 - params[f"ck2_fall_u{MID_POINT}"])
            sample = t_osc + params["ck2_fall"] - lead + 2 * PS
            level = ref_level(sample)
            if level and not ckr:
                t_ckr = t_osc + params["ckr"]
                _, held, held_tg = [c for c in changes if c[0] <= t_ckr][-1]
                events["captures"].append((t_ckr + params["capture"], held, held_tg))
            ckr = level
    return {key: (value if key == "captures" else np.array(value))
            for key, value in events.items()}


# Netlists

def core_params(ring, divider_set):
    """pll_core_settling parameters from the ring's and the divider's parameter sets."""
    params = {f"dco_{key}": ring[key]
              for key in ("t0", "tb", "tx", "txx", "tbx", "b0", "x0", "band", "fine", "start")}
    params.update({f"divider_{key}": value for key, value in divider_set.items()})
    return params


def param_text(params, width=92):
    """Instance parameter lines, name=value, continued with '+'."""
    words = [f"{name}={value:.10g}" for name, value in params.items()]
    lines, line = [], "+"
    for word in words:
        if len(line) + 1 + len(word) > width and line != "+":
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def netlist(names=BEHAVIOURAL):
    """Include lines for the behavioural subcircuits."""
    unknown = set(names) - set(BEHAVIOURAL)
    if unknown:
        raise ValueError(f"no behavioural subcircuit named {sorted(unknown)}")
    return "".join(f'.include "{ROOT / "circuits" / "behavioural" / (name + ".sp")}"\n'
                   for name in names)
