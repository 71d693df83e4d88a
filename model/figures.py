"""Figures read from the model's runs."""

import math

import numpy as np

TRACK = 4


class FigureError(ValueError):
    pass


def _bits(values, name):
    values = list(values)
    for value in values:
        if isinstance(value, bool) or value not in (0, 1):
            raise FigureError(f"{name} holds {value!r}, not 0 or 1")
    return values


def first_lock(locks, after=0):
    """Index of the first cycle at or after `after` with lock high, or None."""
    locks = _bits(locks, "lock")
    if not 0 <= after <= len(locks):
        raise FigureError(f"start {after} lies outside {len(locks)} cycles")
    return next((k for k in range(after, len(locks)) if locks[k]), None)


def lock_time(locks, release, period, release_offset=0.0):
    """Seconds from reset release to the edge that raised lock, or None when it never rose.

    locks[k] is the lock flag after reference edge k; release is the edge index before
    which reset was released, release_offset how far after that edge.
    """
    if not period > 0:
        raise FigureError("the reference period must be positive")
    cycle = first_lock(locks, release)
    if cycle is None:
        return None
    return (cycle - release) * period - release_offset


def lock_drops(locks, start=0):
    """Falls of the lock flag from `start` on, counting only after lock has first been high."""
    locks = _bits(locks, "lock")
    rise = first_lock(locks, 0)
    if rise is None:
        return 0
    return sum(1 for k in range(max(start, rise) + 1, len(locks)) if locks[k - 1] and not locks[k])


def hops(bands, states, start=0):
    """Cycles at which the band code moved with the sequencer in TRACK before and after."""
    bands, states = list(bands), list(states)
    if len(bands) != len(states):
        raise FigureError(f"{len(bands)} band codes against {len(states)} states")
    for band in bands:
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band <= 63:
            raise FigureError(f"band code {band!r} is outside 0..63")
    return [k for k in range(max(start, 1), len(bands))
            if bands[k] != bands[k - 1] and states[k] == TRACK and states[k - 1] == TRACK]


def hop_errors(errors, hop_cycles, window):
    """Peak magnitude of the reference-to-divided error from each hop for `window` cycles,
    or up to the next hop. A missing divided edge in a window is refused."""
    errors = list(errors)
    if window < 1:
        raise FigureError("the window must hold a cycle")
    if any(b <= a for a, b in zip(hop_cycles, hop_cycles[1:])):
        raise FigureError(f"hop cycles {list(hop_cycles)} do not rise")
    peaks = []
    for index, hop in enumerate(hop_cycles):
        if not 0 <= hop < len(errors):
            raise FigureError(f"hop at cycle {hop} lies outside {len(errors)} cycles")
        end = min(hop + window, len(errors))
        if index + 1 < len(hop_cycles):
            end = min(end, hop_cycles[index + 1])
        span = errors[hop:end]
        if any(not isinstance(value, float) or not math.isfinite(value) for value in span):
            raise FigureError(f"a divided edge is missing within {window} cycles of the hop "
                              f"at cycle {hop}")
        peaks.append(max(abs(value) for value in span))
    return peaks


def peak_error(errors):
    """Largest magnitude of the reference-to-divided error; a missing divided edge is refused."""
    errors = list(errors)
    if not errors:
        raise FigureError("no cycles to read")
    if any(not isinstance(value, float) or not math.isfinite(value) for value in errors):
        raise FigureError("a divided edge is missing")
    return max(abs(value) for value in errors)


def worst_window_mean(errors, start, span):
    """Largest magnitude of the mean over `span` consecutive values, every window from index
    start to the end. A missing divided edge is refused."""
    errors = list(errors)
    if span < 1 or not 0 <= start <= len(errors) - span:
        raise FigureError(f"no window of {span} cycles from {start} in {len(errors)} cycles")
    tail = errors[start:]
    if any(not isinstance(value, float) or not math.isfinite(value) for value in tail):
        raise FigureError("a divided edge is missing")
    return max(abs(sum(tail[k:k + span]) / span) for k in range(len(tail) - span + 1))


def tone(values, cycles_per_period, start=0):
    """Complex amplitude of a sinusoid of the given period (in cycles) in a sequence, fitted
    by least squares together with an offset and a slope. k counts from start."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise FigureError("need eight or more finite values")
    if not cycles_per_period >= 2:
        raise FigureError(f"a period of {cycles_per_period} cycles is beyond Nyquist")
    k = np.arange(values.size, dtype=float) + start
    angle = 2 * np.pi * k / cycles_per_period
    basis = np.column_stack([np.ones_like(k), k / k.size, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(solution[2], -solution[3])


def transfer_gain(inputs, outputs, cycles_per_period):
    """Magnitude of output over input at one modulation frequency."""
    inputs, outputs = list(inputs), list(outputs)
    if len(inputs) != len(outputs):
        raise FigureError(f"{len(inputs)} inputs against {len(outputs)} outputs")
    drive = tone(inputs, cycles_per_period)
    if abs(drive) == 0:
        raise FigureError("the input holds no modulation")
    return abs(tone(outputs, cycles_per_period)) / abs(drive)


def bandwidth_and_peaking(frequencies, gains):
    """-3 dB bandwidth (Hz) and peaking (dB, at least 0) of a low-pass transfer.

    The bandwidth is the first fall through -3 dB above the peak, interpolated in dB against
    log frequency. A sweep that starts below -3 dB or never reaches it is refused.
    """
    frequencies = [float(value) for value in frequencies]
    gains = [float(value) for value in gains]
    if len(frequencies) != len(gains) or len(frequencies) < 3:
        raise FigureError("need three or more frequencies, each with a gain")
    if not all(math.isfinite(f) and f > 0 for f in frequencies) or \
            any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise FigureError("frequencies must be positive and rising")
    if not all(math.isfinite(g) and g > 0 for g in gains):
        raise FigureError("gains must be positive and finite")
    decibels = [20 * math.log10(g) for g in gains]
    if decibels[0] < -3:
        raise FigureError(f"the sweep starts at {decibels[0]:.1f} dB, below the bandwidth")
    peak = max(range(len(decibels)), key=decibels.__getitem__)
    for k in range(peak + 1, len(decibels)):
        if decibels[k] < -3:
            low, high = decibels[k - 1], decibels[k]
            fraction = (low + 3) / (low - high)
            log_f = math.log(frequencies[k - 1]) + fraction * (
                math.log(frequencies[k]) - math.log(frequencies[k - 1]))
            return math.exp(log_f), max(0.0, decibels[peak])
    raise FigureError(f"the gain never falls below -3 dB up to {frequencies[-1] / 1e6:g} MHz")


def model_error_pct(model, transistor):
    """Worst per-cycle difference of two phase-step responses, in percent of the step.

    model and transistor hold the reference-to-divided edge error at each reference edge
    of the same run, from the edge where the step is applied (index 0). The step is the
    transistor run's error at edge 0, which the model starts from, and the figure is
    100 max over k >= 1 of |model[k] - transistor[k]| / |transistor[0]|.
    """
    model = [float(value) for value in model]
    transistor = [float(value) for value in transistor]
    if len(model) != len(transistor) or len(model) < 2:
        raise FigureError(f"{len(model)} model cycles against {len(transistor)} transistor cycles")
    if not all(math.isfinite(value) for value in model + transistor):
        raise FigureError("a response holds a missing divided edge")
    step = abs(transistor[0])
    if step == 0:
        raise FigureError("the transistor run starts with no phase step")
    return 100 * max(abs(a - b) for a, b in zip(model[1:], transistor[1:])) / step
