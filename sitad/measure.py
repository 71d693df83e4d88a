"""Loop measurements: edges, static phase error, reference spur, lock and power."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def checked(t, v):
    """Time and values as equal 1-D float arrays, all finite, time never falling.

    ngspice writes a repeated time point at some breakpoints, so equal neighbours are kept;
    a time that falls, or never advances, is garbled.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise MeasurementError("time falls or never advances")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, linearly interpolated."""
    t, v = checked(t, v)
    below = v < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_edges(ref_edges, div_edges, period):
    """Pair each reference edge with the divided edge nearest to it, within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasurementError("no reference or divided edges")
    errors = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasurementError(f"no divided edge within half a period of {edge:.4e} s")
        errors.append(nearest - edge)
    return np.array(errors)


def static_phase_error(ref_edges, div_edges, period, last=10):
    """Mean of divided minus reference edge time over the last reference edges.

    Positive means the divided edge is late.
    """
    if len(ref_edges) < last:
        raise MeasurementError(f"only {len(ref_edges)} reference edges, {last} needed")
    errors = pair_edges(ref_edges[-last:], div_edges, period)
    return float(np.mean(errors))


def settled(errors, step, window=2, last=10):
    """The last edges sit inside the lock window and no longer drift by a TDC step."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < last or step <= 0:
        raise MeasurementError("too few phase errors or a bad TDC step")
    tail = errors[-last:]
    half = last // 2
    drift = abs(np.mean(tail[half:]) - np.mean(tail[:half]))
    return bool(np.all(np.abs(tail) <= (window + 0.5) * step) and drift < step)


def spur_dbc(edges, offset, updates=None):
    """Phase-modulation sideband at offset from the carrier, from the carrier's rising edges.

    The timing error of each edge against a trend is fitted with a sinusoid at the offset
    frequency; a peak phase deviation beta gives each sideband at 20 log10(beta / 2). Without
    updates the trend is a slow quadratic, which takes out a settling loop's slow wander. With
    updates (the reference edges at which the loop changes its codes) the trend is continuous
    and piecewise linear with a knot one fixed delay after each update, the delay scanned over
    a reference period for the least residual. A loop that changes its frequency once a cycle
    has exactly that phase, and no such trend holds a sinusoid at the update rate, so the
    frequency steps of a settling loop are not read as a spur. Amplitude modulation is not
    seen here, because the output buffer limits it.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 16 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("need at least 16 increasing carrier edges")
    span = edges[-1] - edges[0]
    if span * offset < 2:
        raise MeasurementError("window shorter than two periods of the offset")
    count = np.arange(len(edges))
    period = np.polyfit(count, edges, 1)[0]
    carrier = 1.0 / period
    angle = 2 * math.pi * offset * (edges - edges[0])
    error = edges - (edges[0] + count * period)
    tone = np.column_stack([np.cos(angle), np.sin(angle)])

    # Fit the tone with each trend
    if updates is None:
        scaled = count / count[-1]
        trends = [np.column_stack([np.ones_like(edges), scaled, scaled ** 2])]
    else:
        updates = np.asarray(updates, dtype=float)
        if len(updates) < 2 or not np.all(np.isfinite(updates)) or np.any(np.diff(updates) <= 0):
            raise MeasurementError("updates must be two or more increasing times")
        # Scan the delay coarsely, then finely around the best
        cycle = 1.0 / offset
        coarse = [cycle * step / SPUR_DELAYS for step in range(SPUR_DELAYS)]
        centre = min(coarse, key=lambda delay: tone_fit(piecewise_linear(edges, updates + delay),
                                                        tone, error)[0])
        fine = centre + cycle / SPUR_DELAYS * np.linspace(-1, 1, 2 * SPUR_DELAYS + 1)
        trends = [piecewise_linear(edges, updates + delay) for delay in fine]
    _, solution = min((tone_fit(trend, tone, error) for trend in trends), key=lambda fit: fit[0])
    amplitude = math.hypot(*solution)
    beta = 2 * math.pi * carrier * amplitude
    if beta <= 0:
        return -300.0
    return 20 * math.log10(beta / 2)


SPUR_DELAYS = 40  # update delays tried over one reference period, then as many around the best


def tone_fit(trend, tone, error):
    """Squared misfit and tone coefficients of a least-squares fit of trend and tone."""
    basis = np.column_stack([trend, tone])
    solution, *_ = np.linalg.lstsq(basis, error, rcond=None)
    return float(np.sum((basis @ solution - error) ** 2)), solution[-2:]


def piecewise_linear(times, knots):
    """Columns of hat functions on the knots inside the times, with the ends as knots, so that
    any continuous function linear between knots is a sum of them."""
    inner = [k for k in np.sort(knots) if times[0] < k < times[-1]]
    points = np.concatenate([[times[0]], inner, [times[-1]]])
    columns = []
    for index in range(len(points)):
        value = np.zeros(len(points))
        value[index] = 1.0
        columns.append(np.interp(times, points, value))
    return np.column_stack(columns)


def lock_rise(t, lock, ref_edges, vdd):
    """Reference cycle (0 = first edge in ref_edges) at which lock rose, and whether it fell after.

    Returns (None, False) when lock never rose.
    """
    rises = crossings(t, lock, vdd / 2, rising=True)
    falls = crossings(t, lock, vdd / 2, rising=False)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) == 0:
        raise MeasurementError("no reference edges")
    if len(rises) == 0:
        return None, False
    rise = rises[0]
    cycle = int(np.searchsorted(ref_edges, rise)) - 1
    fell = bool(np.any(falls > rise))
    return cycle, fell


def power(t, current, vdd, start, stop):
    """Mean power drawn from a supply source between start and stop.

    current is ngspice's branch current of the source, which is negative while the source
    delivers power.
    """
    t, current = checked(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(f"window {start:.3e} to {stop:.3e} s is outside the run")
    grid = np.linspace(start, stop, 20001)
    samples = np.interp(grid, t, current)
    return float(-np.trapezoid(samples, grid) / (stop - start) * vdd)
