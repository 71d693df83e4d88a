"""Seeded noise sequences for the model and the band rms of its timing error"""

import math

import numpy as np

REFERENCE_HZ = 250e6
BAND = (10e3, 100e6)


class SequenceError(ValueError):
    pass


def finite_array(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise SequenceError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise SequenceError(f"{name} holds NaN or infinity")
    if length is not None and array.size != length:
        raise SequenceError(f"{name} holds {array.size} values, {length} expected")
    return array


def white_sequence(count, rms, seed):
    """Seeded Gaussian sequence of a given rms."""
    if count < 1 or rms < 0:
        raise SequenceError("a sequence needs a length and a non-negative rms")
    return np.random.default_rng(seed).normal(0.0, rms, count)


def flicker_sequence(count, level, seed, rate=REFERENCE_HZ):
    """Seeded sequence at the rate whose one-sided PSD is level / f, shaped in frequency
    from Gaussian noise, with no mean."""
    if count < 2 or level < 0 or not rate > 0:
        raise SequenceError("a flicker sequence needs two or more samples and a level")
    size = 1 << int(math.ceil(math.log2(count)))
    rng = np.random.default_rng(seed)
    frequencies = np.fft.rfftfreq(size, 1 / rate)
    scale = np.zeros(frequencies.size)
    scale[1:] = np.sqrt(level / frequencies[1:] * rate * size / 4)
    spectrum = scale * (rng.normal(size=frequencies.size) + 1j * rng.normal(size=frequencies.size))
    spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, size)[:count]


def welch_psd(values, rate, segment):
    """One-sided PSD of a sequence by Welch's method, Hann windows overlapping by half, the
    linear trend of each segment removed."""
    values = finite_array(values, "sequence")
    if segment < 16 or values.size < segment:
        raise SequenceError(f"{values.size} samples, a segment of {segment} needed")
    window = np.hanning(segment)
    norm = rate * np.sum(window ** 2)
    step = segment // 2
    index = np.arange(segment)
    total, count = 0.0, 0
    for start in range(0, values.size - segment + 1, step):
        part = values[start:start + segment]
        part = part - np.polyval(np.polyfit(index, part, 1), index)
        total = total + np.abs(np.fft.rfft(part * window)) ** 2
        count += 1
    psd = 2 * total / count / norm
    psd[0] /= 2
    if segment % 2 == 0:
        psd[-1] /= 2
    return np.fft.rfftfreq(segment, 1 / rate), psd


def sequence_band_rms(values, rate=REFERENCE_HZ, segment=1 << 16, band=BAND):
    """rms (s) of a sampled timing error over the band, from its Welch PSD, summed over the
    bins inside the band."""
    frequencies, psd = welch_psd(values, rate, segment)
    if frequencies[1] > band[0]:
        raise SequenceError(f"segments of {segment} samples do not reach {band[0]:g} Hz")
    if frequencies[-1] < band[1]:
        raise SequenceError(f"a rate of {rate:g} Hz does not reach {band[1]:g} Hz")
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    return float(math.sqrt(np.sum(psd[inside]) * (frequencies[1] - frequencies[0])))
