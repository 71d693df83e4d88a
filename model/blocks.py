"""Block figures of the model, fitted and interpolated in temperature."""

import math

BANDS = 64
FINE_CODES = 97
CENTRE = 8
DEGREE = 4
RATIO_RANGE = (4.0, 400.0)


class BlockError(ValueError):
    pass


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _codes(codes, frequencies):
    codes = [tuple(code) for code in codes]
    frequencies = [_finite("frequency", value) for value in frequencies]
    if len(codes) != len(frequencies) or not codes:
        raise BlockError(f"{len(codes)} codes against {len(frequencies)} frequencies")
    for band, fine in codes:
        if not (isinstance(band, int) and 0 <= band < BANDS
                and isinstance(fine, int) and 0 <= fine < FINE_CODES):
            raise BlockError(f"code ({band!r}, {fine!r}) is outside the banks")
    if any(value <= 0 for value in frequencies):
        raise BlockError("frequencies must be positive")
    if len(set(codes)) != len(codes):
        raise BlockError("a code appears twice")
    return codes, frequencies


def _solve(rows, values):
    """Least squares by the normal equations with pivoting; rows are lists of floats."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    scale = [math.sqrt(matrix[i][i]) or 1.0 for i in range(size)]
    matrix = [[matrix[i][j] / (scale[i] * scale[j]) for j in range(size)] for i in range(size)]
    vector = [vector[i] / scale[i] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            raise BlockError("the codes do not determine the band curve")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] / scale[i] for i in range(size)]


# Band curves

class BandCurve:
    """Period as a polynomial of the switched capacitance, counted in bands.

    x = band + fine / ratio adds every unit cell the way its capacitance loads the ring, so
    ratio is the band step in fine LSB; the polynomial takes up the ring's own curvature.
    """

    kind = "polynomial"

    def __init__(self, ratio, coefficients):
        self.ratio = _finite("ratio", ratio)
        self.coefficients = [_finite("coefficient", value) for value in coefficients]

    def period(self, band, fine):
        x = band + fine / self.ratio
        total = 0.0
        for coefficient in reversed(self.coefficients):
            total = total * x + coefficient
        return total

    def to_dict(self):
        return {"kind": self.kind, "ratio": self.ratio, "coefficients": self.coefficients}


class MappedCurve:
    """Another temperature's curve as a polynomial of the corner's period, in units of unit
    seconds."""

    kind = "mapped"

    def __init__(self, base, coefficients, unit=1e-9):
        self.base = base
        self.coefficients = [_finite("coefficient", value) for value in coefficients]
        self.unit = _finite("unit", unit)
        if self.unit <= 0 or not self.coefficients:
            raise BlockError("a mapped curve needs a positive unit and a coefficient")

    def period(self, band, fine):
        x = self.base.period(band, fine) / self.unit
        total = 0.0
        for coefficient in reversed(self.coefficients):
            total = total * x + coefficient
        return total * self.unit

    def to_dict(self):
        return {"kind": self.kind, "coefficients": self.coefficients, "unit": self.unit,
                "base": self.base.to_dict()}


def curve_from_dict(data):
    if not isinstance(data, dict) or "kind" not in data:
        raise BlockError(f"not a band curve: {data!r}")
    try:
        if data["kind"] == "polynomial":
            return BandCurve(data["ratio"], data["coefficients"])
        if data["kind"] == "mapped":
            return MappedCurve(curve_from_dict(data["base"]), data["coefficients"], data["unit"])
    except (KeyError, TypeError) as error:
        raise BlockError(f"garbled {data['kind']} curve: {error}") from None
    raise BlockError(f"unknown band curve kind {data['kind']!r}")


def residual_hz(curve, codes, frequencies):
    """Worst frequency error of a curve over measured codes."""
    return max(abs(value - 1 / curve.period(band, fine))
               for (band, fine), value in zip(codes, frequencies))


def residual_lsb(curve, codes, frequencies):
    """Worst period error of a curve over measured codes, in the curve's own fine LSB at
    each code."""
    codes, frequencies = _codes(codes, frequencies)
    worst = 0.0
    for (band, fine), value in zip(codes, frequencies):
        lsb = curve.period(band, fine + 0.5) - curve.period(band, fine - 0.5)
        if not lsb > 0:
            raise BlockError(f"no positive fine LSB at band {band} fine {fine}")
        worst = max(worst, abs(1 / value - curve.period(band, fine)) / lsb)
    return worst


def check_monotonic(curve):
    """A higher band or fine code must lengthen the period everywhere."""
    for band in range(BANDS):
        row = [curve.period(band, fine) for fine in range(FINE_CODES)]
        if row[0] <= 0 or any(b <= a for a, b in zip(row, row[1:])):
            raise BlockError(f"the fitted period does not rise with the fine code at band {band}")
        if band and curve.period(band, 0) <= curve.period(band - 1, 0):
            raise BlockError(f"the fitted period does not rise from band {band - 1} to {band}")


def _weighted_fit(ratio, codes, frequencies, weights, degree):
    rows, values = [], []
    for (band, fine), value, weight in zip(codes, frequencies, weights):
        x = band + fine / ratio
        # Weight each period by f squared so that the fit minimises frequency error
        scale = value * value * weight
        rows.append([scale * x ** power for power in range(degree + 1)])
        values.append(scale / value)
    coefficients = _solve(rows, values)
    error = sum((sum(c * r for c, r in zip(coefficients, row)) - v) ** 2
                for row, v in zip(rows, values))
    return coefficients, error


def fit_band_curve(codes, frequencies, weights=None, degree=DEGREE):
    """Fit f(band, fine) over the whole bank; returns the curve and its worst residual in Hz.

    The ratio is found by a scan and a golden-section search in log scale, each trial
    solving the polynomial by least squares.
    """
    codes, frequencies = _codes(codes, frequencies)
    weights = [1.0] * len(codes) if weights is None else [_finite("weight", w) for w in weights]
    if len(weights) != len(codes) or any(w <= 0 for w in weights):
        raise BlockError("need one positive weight for each code")
    if len(codes) < degree + 3:
        raise BlockError(f"{len(codes)} codes cannot fit {degree + 2} parameters")
    if len({fine for _, fine in codes}) < 2:
        raise BlockError("the codes need two or more fine codes")

    def cost(log_ratio):
        try:
            return _weighted_fit(math.exp(log_ratio), codes, frequencies, weights, degree)[1]
        except BlockError:
            return math.inf

    # Scan, then refine around the best point
    low, high = (math.log(value) for value in RATIO_RANGE)
    grid = [low + (high - low) * index / 80 for index in range(81)]
    costs = [cost(point) for point in grid]
    best = min(range(len(grid)), key=costs.__getitem__)
    if not math.isfinite(costs[best]):
        raise BlockError("no ratio of band step to fine LSB fits the codes")
    a, b = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    golden = (math.sqrt(5) - 1) / 2
    c, d = b - golden * (b - a), a + golden * (b - a)
    for _ in range(60):
        if cost(c) < cost(d):
            b = d
        else:
            a = c
        c, d = b - golden * (b - a), a + golden * (b - a)
    ratio = math.exp(0.5 * (a + b))
    coefficients, _ = _weighted_fit(ratio, codes, frequencies, weights, degree)
    curve = BandCurve(ratio, coefficients)
    check_monotonic(curve)
    return curve, residual_hz(curve, codes, frequencies)


def fit_mapped(base, codes, frequencies, degree=3, unit=1e-9):
    """Fit a polynomial of base's period to codes at another temperature, by least squares
    on the period, with at least one code more than it has coefficients."""
    codes, frequencies = _codes(codes, frequencies)
    if len(codes) < degree + 2:
        raise BlockError(f"{len(codes)} codes leave no residual for a degree-{degree} mapping")
    rows = [[(base.period(band, fine) / unit) ** power for power in range(degree + 1)]
            for band, fine in codes]
    coefficients = _solve(rows, [1 / value / unit for value in frequencies])
    curve = MappedCurve(base, coefficients, unit)
    check_monotonic(curve)
    return curve, residual_hz(curve, codes, frequencies)


def band_steps(curve, carries, fine):
    """Every band step in fine LSB at one fine code: measured where given, else the curve's.

    carries maps a lower band to its measured (period_low, period_high) pair. The LSB is
    the curve's period slope in the fine code, taken halfway between the two bands.
    """
    steps = []
    for band in range(BANDS - 1):
        lsb = 0.5 * ((curve.period(band, fine + 0.5) - curve.period(band, fine - 0.5))
                     + (curve.period(band + 1, fine + 0.5) - curve.period(band + 1, fine - 0.5)))
        if lsb <= 0:
            raise BlockError(f"no positive fine LSB at band {band}")
        if band in carries:
            low, high = carries[band]
            steps.append((_finite("period", high) - _finite("period", low)) / lsb)
        else:
            steps.append((curve.period(band + 1, fine) - curve.period(band, fine)) / lsb)
    return steps


def step_deviation(steps):
    """Largest deviation of a band step from the mean step, with the band below it."""
    steps = [_finite("step", value) for value in steps]
    if len(steps) < 2:
        raise BlockError("need two or more band steps")
    mean = sum(steps) / len(steps)
    worst = max(range(len(steps)), key=lambda index: abs(steps[index] - mean))
    return steps[worst] - mean, worst, mean


# Blocks at temperatures

class Blocks:
    """Band curves, TDC and divider figures, each at the temperatures it was measured at.

    tdc entries hold step, skew_7_8, skew_8_9 and valid in seconds; divider entries hold
    delay and ck2_delay in seconds and s_lock. Between measured temperatures every figure is
    interpolated linearly; outside them it is refused.
    """

    def __init__(self, curves, tdc, divider):
        self.curves = self._sorted("band curve", curves)
        self.tdc = self._sorted("TDC", tdc)
        self.divider = self._sorted("divider", divider)
        for _, entry in self.tdc:
            for key in ("step", "skew_7_8", "skew_8_9", "valid"):
                _finite(f"TDC {key}", entry.get(key))
            if entry["step"] <= 0 or not entry["skew_7_8"] < entry["skew_8_9"]:
                raise BlockError(f"TDC figures {entry} are not a thermometer line")
        for _, entry in self.divider:
            for key in ("delay", "ck2_delay"):
                if _finite(f"divider {key}", entry.get(key)) <= 0:
                    raise BlockError(f"divider {key} must be positive")

    @staticmethod
    def _sorted(name, entries):
        entries = sorted((_finite(f"{name} temperature", temp), value) for temp, value in entries)
        if not entries:
            raise BlockError(f"no {name} figures")
        if len({temp for temp, _ in entries}) != len(entries):
            raise BlockError(f"{name} figures given twice at one temperature")
        return entries

    def span(self):
        """Temperatures inside which every figure is measured or interpolated."""
        low = max(entries[0][0] for entries in (self.curves, self.tdc, self.divider))
        high = min(entries[-1][0] for entries in (self.curves, self.tdc, self.divider))
        return low, high

    @staticmethod
    def bracket(entries, temperature):
        """Indices and weight of the two entries around a temperature."""
        temps = [temp for temp, _ in entries]
        if not temps[0] - 0.5 <= temperature <= temps[-1] + 0.5:
            raise BlockError(f"{temperature:g} C lies outside the measured {temps[0]:g} to "
                             f"{temps[-1]:g} C")
        if len(temps) == 1:
            return 0, 0, 0.0
        upper = 1
        while upper < len(temps) - 1 and temperature > temps[upper]:
            upper += 1
        lower = upper - 1
        weight = (temperature - temps[lower]) / (temps[upper] - temps[lower])
        return lower, upper, min(max(weight, 0.0), 1.0)

    def _mix(self, entries, temperature, keys):
        lower, upper, weight = self.bracket(entries, temperature)
        a, b = entries[lower][1], entries[upper][1]
        return {key: a[key] + weight * (b[key] - a[key]) for key in keys}

    def tdc_at(self, temperature):
        return self._mix(self.tdc, temperature, ("step", "skew_7_8", "skew_8_9", "valid"))

    def divider_at(self, temperature):
        return self._mix(self.divider, temperature, ("delay", "ck2_delay"))

    def period(self, band, fine, temperature):
        lower, upper, weight = self.bracket(self.curves, temperature)
        low = self.curves[lower][1].period(band, fine)
        return low + weight * (self.curves[upper][1].period(band, fine) - low)

    def tables(self):
        """Period of every code at each measured temperature, band-major."""
        return [(temp, [curve.period(band, fine) for band in range(BANDS)
                        for fine in range(FINE_CODES)]) for temp, curve in self.curves]

    def to_dict(self):
        return {"curves": [[temp, curve.to_dict()] for temp, curve in self.curves],
                "tdc": [[temp, dict(entry)] for temp, entry in self.tdc],
                "divider": [[temp, dict(entry)] for temp, entry in self.divider]}

    @classmethod
    def from_dict(cls, data):
        try:
            return cls([(temp, curve_from_dict(curve)) for temp, curve in data["curves"]],
                       [(temp, dict(entry)) for temp, entry in data["tdc"]],
                       [(temp, dict(entry)) for temp, entry in data["divider"]])
        except (KeyError, TypeError, ValueError) as error:
            raise BlockError(f"garbled block figures: {error}") from None


def tdc_entry(result):
    """Model TDC figures in seconds from a TDC bench result in ps."""
    try:
        return {"step": result["step_ps"] * 1e-12, "skew_7_8": result["skew_7_8_ps"] * 1e-12,
                "skew_8_9": result["skew_8_9_ps"] * 1e-12, "valid": result["valid_ps"] * 1e-12}
    except (KeyError, TypeError) as error:
        raise BlockError(f"TDC result lacks {error}") from None


def divider_entry(result):
    """Model divider figures in seconds from a divider measurement in ps."""
    try:
        return {"delay": result["delay_ps"] * 1e-12, "ck2_delay": result["ck2_delay_ps"] * 1e-12,
                "s_lock": int(result["s_lock"])}
    except (KeyError, TypeError, ValueError) as error:
        raise BlockError(f"divider result lacks {error}") from None
