"""DCO code sweeps and frequency measurement."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sitad import measure, spice
from sitad.junction import junction
from sitad.measure import MeasurementError
from sitad.spice import CONDITIONS, condition_context

BANDS = 64
FINE_UNITS = 96
CONTROL_LINES = ([f"mt{i}" for i in range(1, 8)] + [f"lb{i}" for i in range(3)]
                 + [f"f{i}" for i in range(1, FINE_UNITS + 1)])
BRIDGE_OHMS = 2.4e3
SWEEP_CELLS = ["dco", "div2", "out_buffer"]  # the oscillator and the cells on its output
WIRE_SCALES = (1, 2)
TARGET_HZ = 6.5e9

# DCO code reading, one method for every bench. Edge 0 is osc rising from its 0 V start and
# edge 1 closes a start-up period near 1.5 periods long, so the window opens at edge 2 or at
# the caller's settle time, whichever is later. The window is read as overlapping pairs of
# periods, so that the alternation that div2 gives the periods cancels in each pair, and
# neighbouring pairs differ by the change over two periods.
STARTUP_EDGES = 2

# Neighbouring pairs may differ by a ten-thousandth of their mean: a quarter of a fine LSB at the
# slowest code at ss, a seventh at 6.5 GHz. The cubic crossings place an edge to about 3e-5 of a
# period at the step rule below, and with the bank's inner nets biased no leakage drift is left
# to allow for, so the threshold carries no time-step term.
SETTLED_SPREAD = 1e-4

# Time step: at most the bench's own limit and a seventieth of the period, and at most 22 fine
# LSB of period where the LSB is known. At 3 ps a fast code's pairs moved by 1e-4 as the time
# grid slid past its edges, and at ff the period error grew with the step itself (pairs moved by
# 0.4 fine LSB at 2.6 ps and by 0.02 at 1.2 ps). A run whose step proves too coarse for the
# period it shows is run again at the step that period asks for.
POINTS_A_PERIOD = 70
STEP_LSBS = 22
STEP_TOLERANCE = 1.1


class WindowError(MeasurementError):
    """A run too short, or not yet settled, for its measure window."""


@dataclass
class Sweep:
    codes: list
    frequencies: list
    powers: list
    cpu_seconds: float
    simulated_ns: float


def code_lines(band, fine):
    """Map a band and fine code to the level (0 or 1) of every control line."""
    if not (isinstance(band, (int, np.integer)) and 0 <= band < BANDS):
        raise ValueError(f"band {band!r} is outside 0..{BANDS - 1}")
    if not (isinstance(fine, (int, np.integer)) and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"fine code {fine!r} is outside 0..{FINE_UNITS}")
    lines = {f"mt{i}": int((band >> 3) >= i) for i in range(1, 8)}
    lines.update({f"lb{i}": (band >> i) & 1 for i in range(3)})
    lines.update({f"f{i}": int(fine >= i) for i in range(1, FINE_UNITS + 1)})
    return lines


def continued(head, items, width=94):
    """Deck lines that hold head and then items, continued with '+'."""
    lines, line = [], head
    for item in items:
        if len(line) + 1 + len(item) > width:
            lines.append(line)
            line = "+ " + item
        else:
            line += " " + item
    return lines + [line]


def code_deck(header, netlist, band, fine, stop_ns, wire_scale=None, raw="dco_code.raw",
              max_step_ps=1.0, saved=()):
    """Write a deck that holds the DCO at one code, started from 0 V, and save v(osc), the
    DCO's supply current and the vectors in saved."""
    levels = code_lines(band, fine)
    ports = " ".join(CONTROL_LINES)
    deck = [f"* DCO at band {band} fine {fine}", header,
            f".param mismatch=0 wire_scale={spice.wire_scale(wire_scale)}", netlist]

    deck += ["* Supplies", "Vdco vdd_dco 0 {vdd}", "",
             "* Oscillator", f"Xdco vdd_dco 0 {ports} osc dco", ""]

    deck += osc_loads(with_div2=True) + [""]

    deck.append("* Control line bridges")
    for line in CONTROL_LINES:
        deck.append(f"R_{line} {line} drive_{line} {BRIDGE_OHMS:g}")
        deck.append(f"V_{line} drive_{line} 0 {{vdd*{levels[line]}}}")
    deck.append("")

    # Start the ring and every inner net at 0 V. An off cell's inner net then leaks over tens
    # of ns to its settled level (near -0.07 V at ss), which lengthens the band 0 period by
    # 0.2% at ss and alike for neighbouring codes. The control lines start at their code,
    # because a coarse line charging 24 unit switches through its bridge would move the
    # frequency for about 1 ns.
    deck += continued(".ic", [f"v({line})={{vdd*{levels[line]}}}" for line in CONTROL_LINES])
    deck += [".options method=trap", f".tran 1p {stop_ns:.4f}n 0 {max_step_ps:g}p uic",
             ".control", "set filetype=binary", "run", " ".join([f"write {raw} v(osc) i(vdco)", *saved]), "quit",
             ".endc", ".end", ""]
    return "\n".join(deck)


def osc_loads(with_div2=True):
    """Deck lines that load osc as pll_core does: the divide-by-2 and the output buffer into
    its 20 fF, on a supply vdd_load of their own so that the DCO's current stays apart."""
    lines = ["* Loads on osc, as in pll_core", "Vload vdd_load 0 {vdd}"]
    if with_div2:
        lines += ["Xdiv2 vdd_load 0 osc ck2 ck2b div2",
                  "Cwosc osc 0 {cwire*cscale*wire_scale}",
                  "Cwck2 ck2 0 {cwire*cscale*wire_scale}",
                  "Cwck2b ck2b 0 {cwire*cscale*wire_scale}"]
    lines += ["Xout vdd_load 0 osc clk_out out_buffer", "Cload clk_out 0 20f"]
    return lines


def fixed_code_text(band, fine):
    """Deck fragment of the DCO held at one code, driving node osc with the output buffer on
    it, for a bench that brings its own divide-by-2 and osc wire load."""
    levels = code_lines(band, fine)
    ports = " ".join(CONTROL_LINES)
    lines = ["* DCO at band %d fine %d" % (band, fine), "Vdco vdd_dco 0 {vdd}",
             f"Xdco vdd_dco 0 {ports} osc dco"]
    for line in CONTROL_LINES:
        lines += [f"R_{line} {line} drive_{line} {BRIDGE_OHMS:g}",
                  f"V_{line} drive_{line} 0 {{vdd*{levels[line]}}}"]
    return "\n".join(lines + osc_loads(with_div2=False)) + "\n"


def cubic_crossings(time, wave, level):
    """Rising crossings of level, each on the cubic through the four samples around it.

    A straight line between samples a few ps apart misplaces the 5 ps edges of osc by up to
    30 fs, a fifth of a fine LSB.
    """
    time, wave = measure.checked(time, wave)
    below = wave < level
    found = []
    for index in np.nonzero(below[:-1] & ~below[1:])[0]:
        t0, t1 = time[index], time[index + 1]
        if t1 == t0:
            found.append(t0)
            continue
        points = [index, index + 1]
        if index > 0 and time[index - 1] < t0:
            points.insert(0, index - 1)
        if index + 2 < len(time) and time[index + 2] > t1:
            points.append(index + 2)
        nodes = (time[points] - t0) / (t1 - t0)
        values = wave[points] - level

        def value(x):
            total = 0.0
            for j, (node, sample) in enumerate(zip(nodes, values)):
                others = np.delete(nodes, j)
                total += sample * np.prod((x - others) / (node - others))
            return total

        low, high = 0.0, 1.0
        for _ in range(50):
            middle = 0.5 * (low + high)
            if value(middle) < 0:
                low = middle
            else:
                high = middle
        found.append(t0 + 0.5 * (low + high) * (t1 - t0))
    return np.array(found)


def settled_edges(time, wave, threshold, settle_s):
    """Rising crossings of the oscillator once it has started and settle_s has passed."""
    edges = cubic_crossings(time, wave, threshold)[STARTUP_EDGES:]
    return edges[edges >= settle_s]


def code_step_s(period, max_step_s, lsb=None):
    """Time step of a code run whose period is about period seconds."""
    step = min(max_step_s, period / POINTS_A_PERIOD)
    return step if lsb is None else min(step, STEP_LSBS * lsb)


def mean_power(time, current, start, stop, vdd):
    """Mean supply power from the source current between two times."""
    time, current = measure.checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"no supply samples over {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]])
    return float(-vdd * np.trapezoid(i, t) / (stop - start))


def code_figures(time, wave, current, vdd, settle_s, min_edges=4, last_edges=None):
    """Frequency, supply power and settled spread of one code.

    The window holds the settled edges, or the last last_edges of them, and at least four.
    The frequency is the mean over its overlapping pairs of periods, the power is read over
    whole pairs, and the spread is the largest change between neighbouring pairs as a share
    of their mean, which must stay within SETTLED_SPREAD.
    """
    edges = settled_edges(time, wave, vdd / 2, settle_s)
    if last_edges is not None:
        edges = edges[-last_edges:]
    needed = max(min_edges, 4)
    if len(edges) < needed:
        raise WindowError(f"{len(edges)} settled rising edges after {settle_s * 1e9:.3f} ns, "
                          f"{needed} needed")
    pairs = edges[2:] - edges[:-2]
    change = np.max(np.abs(np.diff(pairs)))
    spread = float(change / pairs.mean())
    if spread > SETTLED_SPREAD:
        raise WindowError(f"pairs of periods still move by up to {change * 1e12:.3f} ps")
    whole = 2 * ((len(edges) - 1) // 2)
    return 2 / pairs.mean(), mean_power(time, current, edges[0], edges[whole], vdd), spread


def load_sweep(path):
    """Read a DCO raw file and return time, v(osc) and the DCO supply current."""
    data = spice.read_raw(path)
    current = data.get("i(vdco)", data.get("vdco#branch"))
    if "time" not in data or "v(osc)" not in data or current is None:
        raise MeasurementError(f"{path} lacks time, v(osc) or the DCO supply current")
    if not (np.all(np.isfinite(data["v(osc)"])) and np.all(np.isfinite(current))):
        raise MeasurementError(f"{path} holds non-finite samples")
    return data["time"], data["v(osc)"], current


def longer_stop(time, wave, threshold, stop_ns, settle_ns, min_edges):
    """Stop time in ns for a second run of a code whose first run was too short."""
    edges = measure.crossings(time, wave, threshold)

    # With fewer than two edges the ring is still starting, so its period is about the run
    period_ns = (edges[-1] - edges[-2]) * 1e9 if len(edges) >= 2 else stop_ns
    return max(2 * stop_ns, settle_ns + 1.2 * (STARTUP_EDGES + min_edges + 1) * period_ns)


@dataclass
class CodeRun:
    frequency: float
    power: float
    spread: float
    step_s: float
    simulated_ns: float


def run_code(ctx, band, fine, folder, settle_ns, measure_ns, wire_scale=None, min_edges=4,
             max_step_ps=1.0, saved=(), period=None, lsb=None, last_edges=None):
    """Read one code in its own transient from 0 V, whose raw file dco_code.raw in folder also
    holds the vectors in saved.

    period, the expected period in seconds, and lsb, the expected period step of one fine LSB,
    set the time step with max_step_ps, and a run at a step too coarse for the period that it
    shows is run once more; without period the step is max_step_ps. A run too short or not
    settled for its window is run once more, longer and at the step its last period asks for.
    """
    folder = Path(folder)
    raw = folder / "dco_code.raw"
    stop_ns, simulated = settle_ns + measure_ns, 0.0
    max_step_s = max_step_ps * 1e-12
    step = code_step_s(period, max_step_s, lsb) if period else max_step_s
    for attempt in range(2):
        raw.unlink(missing_ok=True)
        step_ps = float(f"{step * 1e12:.3g}")
        spice.run(code_deck(ctx.header, ctx.netlist, band, fine, stop_ns, wire_scale, raw.name,
                            step_ps, saved), folder, "dco_code")
        simulated += stop_ns
        time, wave, current = load_sweep(raw)
        try:
            frequency, power, spread = code_figures(time, wave, current, ctx.vdd,
                                                    settle_ns * 1e-9, min_edges, last_edges)
        except WindowError as error:
            if attempt:
                raise WindowError(f"band {band} fine {fine} at {ctx.temp:g} C: {error}") from None
            # Run longer, and at the step that the last period asks for, since a step too
            # coarse moves the pairs as the time grid slides past the edges
            stop_ns = longer_stop(time, wave, ctx.vdd / 2, stop_ns, settle_ns, min_edges)
            edges = measure.crossings(time, wave, ctx.vdd / 2)
            if len(edges) > STARTUP_EDGES + 1:
                step = code_step_s(edges[-1] - edges[-2], max_step_s, lsb)
            print(f"dco: band {band} fine {fine}, {error}; running {stop_ns:.2f} ns at "
                  f"{step * 1e12:.3g} ps steps", flush=True)
            continue
        # Without an expected period the bench holds its own step, as the loop bench must
        # to match its transistor run, where the period moves with the step
        wanted = code_step_s(1 / frequency, max_step_s, lsb)
        if attempt or period is None or step_ps * 1e-12 <= STEP_TOLERANCE * wanted:
            return CodeRun(frequency, power, spread, step_ps * 1e-12, simulated)
        step = wanted
        print(f"dco: band {band} fine {fine}, {step_ps:g} ps steps for a "
              f"{1e12 / frequency:.1f} ps period; running it again", flush=True)


def sweep_codes(ctx, codes, workdir, settle_ns=0.3, measure_ns=1.6, wire_scale=None,
                name="dco_sweep", min_edges=4, max_step_ps=1.0, jobs=1, spans=None,
                periods=None):
    """Simulate each code in its own transient, jobs at a time, and measure its frequency
    and power. spans, when given, holds a (settle_ns, measure_ns) pair for each code, and
    periods an expected period in seconds for each code, which sets its time step."""
    codes = [(int(band), int(fine)) for band, fine in codes]
    spans = list(spans) if spans is not None else [(settle_ns, measure_ns)] * len(codes)
    periods = list(periods) if periods is not None else [None] * len(codes)
    if len(spans) != len(codes) or len(periods) != len(codes):
        raise ValueError(f"{len(spans)} windows and {len(periods)} periods for {len(codes)} "
                         "codes")
    workdir = Path(workdir)
    wire_scale = spice.wire_scale(wire_scale)
    print(f"dco: {len(codes)} codes at {getattr(ctx, 'condition', ctx.corner)}, wire_scale "
          f"{wire_scale}, {jobs} at a time", flush=True)

    def one(index):
        band, fine = codes[index]
        result = run_code(ctx, band, fine, workdir / f"{name}_{index}", *spans[index],
                          wire_scale=wire_scale, min_edges=min_edges, max_step_ps=max_step_ps,
                          period=periods[index])
        print(f"dco: band {band} fine {fine}: {result.frequency / 1e9:.4f} GHz, "
              f"{result.power * 1e3:.3f} mW", flush=True)
        return result

    # Count the CPU of every simulation that the workers have waited for
    before = os.times()
    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        results = list(pool.map(one, range(len(codes))))
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    simulated = sum(result.simulated_ns for result in results)
    print(f"dco: done, {cpu:.0f} s CPU, {cpu / len(codes):.1f} s a code, "
          f"{cpu / simulated:.1f} s per ns", flush=True)
    return Sweep(codes, [result.frequency for result in results],
                 [result.power for result in results], cpu, simulated)


def measure_codes(ctx, codes, workdir, settle_ns=0.3, measure_ns=1.6, wire_scale=None,
                  name="dco_sweep", min_edges=4, max_step_ps=1.0, jobs=1, periods=None):
    """Return the frequency in Hz of each (band, fine) code."""
    return sweep_codes(ctx, codes, workdir, settle_ns, measure_ns, wire_scale, name,
                       min_edges, max_step_ps, jobs, periods=periods).frequencies


def band_steps_in_lsb(periods, lsb_periods):
    """Return each band step in fine LSB from the period of each band and its LSB."""
    periods = np.asarray(periods, dtype=float)
    lsb = np.asarray(lsb_periods, dtype=float)
    if periods.shape != lsb.shape or periods.size < 2:
        raise ValueError("need a period and an LSB for at least two bands")
    if np.any(lsb <= 0):
        raise MeasurementError("a higher fine code did not lengthen the period")
    return np.diff(periods) / (0.5 * (lsb[1:] + lsb[:-1]))


STEP_GUESS = 36  # band step in fine LSB, only to size the measure windows


def estimated_periods(codes, first, last, first_period, last_period):
    """Periods of codes, in seconds, on a straight line through two measured codes."""
    def position(code):
        return code[0] + code[1] / STEP_GUESS
    span = position(last) - position(first)
    if span <= 0:
        raise ValueError("the second measured code must lie above the first")
    return [first_period + (last_period - first_period) * (position(code) - position(first))
            / span for code in codes]


def code_span(period, settle_ns, measure_ns, min_edges):
    """(settle_ns, measure_ns) of a code whose period is about period seconds, long enough
    for the start-up edges and min_edges settled ones."""
    period_ns = 1.1 * period * 1e9
    stop = max(settle_ns, (STARTUP_EDGES + 1) * period_ns) + (min_edges + 0.5) * period_ns
    return settle_ns, max(measure_ns, stop - settle_ns)


def band_step_report(ctx, workdir, bands=range(BANDS), fine_low=0, fine_high=FINE_UNITS,
                     fine_every=8, settle_ns=0.3, measure_ns=0.3, wire_scale=None,
                     name="dco_bands", min_edges=5, jobs=1, extra_codes=((32, 48),),
                     max_step_ps=1.0):
    """Measure every band step in fine LSB and find the worst deviation from the mean."""
    bands = list(bands)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise ValueError("bands must be at least two consecutive codes")
    slope_bands = bands[::fine_every]
    if slope_bands[-1] != bands[-1]:
        slope_bands.append(bands[-1])

    # Measure the two ends first, with windows that grow as they must
    first, last = (bands[0], fine_low), (bands[-1], fine_high)
    ends = sweep_codes(ctx, [first, last], workdir, settle_ns, max(measure_ns, 1.2),
                       wire_scale, f"{name}_end", min_edges, max_step_ps, jobs)

    # Step the bands at the low fine code, revisit some at the high one, each with a window
    # sized from the ends
    codes = [(band, fine_low) for band in bands] + [(band, fine_high) for band in slope_bands]
    codes += [code for code in extra_codes if code not in codes]
    rest = [code for code in codes if code not in (first, last)]
    periods = estimated_periods(rest, first, last, *[1 / f for f in ends.frequencies])
    spans = [code_span(period, settle_ns, measure_ns, min_edges) for period in periods]
    middle = sweep_codes(ctx, rest, workdir, settle_ns, measure_ns, wire_scale, name,
                         min_edges, max_step_ps, jobs, spans, periods)

    measured = dict(zip(ends.codes + middle.codes,
                        zip(ends.frequencies + middle.frequencies, ends.powers + middle.powers)))
    sweep = Sweep(codes, [measured[code][0] for code in codes],
                  [measured[code][1] for code in codes], ends.cpu_seconds + middle.cpu_seconds,
                  ends.simulated_ns + middle.simulated_ns)
    report = analyse_bands(sweep.codes, sweep.frequencies, fine_low, fine_high)
    report["sweep"] = sweep
    return report


def analyse_bands(codes, frequencies, fine_low=0, fine_high=FINE_UNITS):
    """Band steps in fine LSB and the worst overlap of adjacent bands, from a band sweep.

    codes holds consecutive bands at fine_low and some of them again at fine_high. The fine LSB
    is interpolated between the bands measured at both codes. A band's fine range spans
    fine_high - fine_low LSB, so adjacent bands overlap by that span less their step.
    """
    codes = [(int(band), int(fine)) for band, fine in codes]
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) != frequencies.size or not np.all(np.isfinite(frequencies)) \
            or np.any(frequencies <= 0):
        raise MeasurementError("need one finite positive frequency for each code")
    low_codes = [band for band, fine in codes if fine == fine_low]
    high_codes = [band for band, fine in codes if fine == fine_high]
    bands = sorted(low_codes)
    if len(bands) < 2 or bands != list(range(bands[0], bands[0] + len(bands))):
        raise MeasurementError("the sweep needs consecutive bands at the low fine code")
    slope_bands = sorted(high_codes)
    if len(slope_bands) < 2 or not set(slope_bands) <= set(bands):
        raise MeasurementError("the sweep needs two or more of its bands at the high fine code")
    period = {code: 1 / frequency for code, frequency in zip(codes, frequencies)}
    low = np.array([period[(band, fine_low)] for band in bands])
    high = np.array([period[(band, fine_high)] for band in slope_bands])

    # Interpolate the fine LSB, which changes slowly from band to band
    span = fine_high - fine_low
    slope = (high - np.array([period[(band, fine_low)] for band in slope_bands])) / span
    lsb = np.interp(bands, slope_bands, slope)
    steps = band_steps_in_lsb(low, lsb)
    report = summarise_steps(bands, steps)
    report.update(frequencies_low=[1 / p for p in low],
                  frequencies_high=dict(zip(slope_bands, [1 / p for p in high])),
                  lsb_seconds=lsb.tolist(),
                  overlap_pct=float(100 * (span - steps.max()) / span),
                  lowest_hz=float(frequencies.min()), highest_hz=float(frequencies.max()))
    return report


def summarise_steps(bands, steps):
    """Return the mean band step and the step that lies farthest from it."""
    steps = np.asarray(steps, dtype=float)
    if len(bands) != steps.size + 1:
        raise ValueError("need one step fewer than bands")
    deviation = steps - steps.mean()
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "bands": list(bands),
        "steps_lsb": steps.tolist(),
        "mean_lsb": float(steps.mean()),
        "worst_deviation_lsb": float(deviation[worst]),
        "worst_step": (bands[worst], bands[worst] + 1),
    }


def plan_figures(report, target_hz=TARGET_HZ, fine_low=0, fine_high=FINE_UNITS):
    """The band plan's figures from a band report: the range ends, the code and fine LSB
    for target_hz, and the power there."""
    sweep = report["sweep"]
    measured = dict(zip(sweep.codes, zip(sweep.frequencies, sweep.powers)))
    bands = report["bands"]
    first, last = (bands[0], fine_low), (bands[-1], fine_high)
    if first not in measured or last not in measured:
        raise MeasurementError("the sweep lacks its lowest or highest code")

    # Choose the band whose code for the target sits nearest mid code
    target = 1 / target_hz
    middle = 0.5 * (fine_low + fine_high)
    best = None
    for band, frequency, lsb in zip(bands, report["frequencies_low"], report["lsb_seconds"]):
        fine = fine_low + (target - 1 / frequency) / lsb
        if fine_low <= fine <= fine_high and (best is None
                                              or abs(fine - middle) < abs(best[1] - middle)):
            best = (band, fine, lsb)
    if best is None:
        raise MeasurementError(f"no band reaches {target_hz / 1e9:.3f} GHz")
    band, fine, lsb = best

    # Read the power off the low fine code's curve, which is close to flat
    low = sorted((frequency, power) for (b, x), (frequency, power) in measured.items()
                 if x == fine_low)
    power = np.interp(target_hz, [f for f, _ in low], [p for _, p in low])
    figures = {"band0_hz": measured[first][0], "band63_hz": measured[last][0],
               "mean_lsb": report["mean_lsb"], "worst_deviation_lsb": report["worst_deviation_lsb"],
               "worst_step": report["worst_step"], "overlap_pct": report["overlap_pct"],
               "target_band": band, "target_fine": int(round(fine)),
               "lsb_hz": target_hz - 1 / (target + lsb), "power_w": float(power)}
    if (32, 48) in measured:
        figures["band32_hz"] = measured[(32, 48)][0]
    return figures


def plan_text(label, figures):
    lines = [f"{label}: band 0 fine 0 {figures['band0_hz'] / 1e9:.3f} GHz, band 63 fine 96 "
             f"{figures['band63_hz'] / 1e9:.3f} GHz",
             f"{label}: band step {figures['mean_lsb']:.2f} fine LSB mean, worst "
             f"{figures['worst_deviation_lsb']:+.2f} at bands {figures['worst_step']}, worst "
             f"overlap {figures['overlap_pct']:.1f}%",
             f"{label}: {TARGET_HZ / 1e9:.1f} GHz at band {figures['target_band']} fine "
             f"{figures['target_fine']}, fine LSB {figures['lsb_hz'] / 1e6:.2f} MHz, DCO "
             f"{figures['power_w'] * 1e3:.2f} mW"]
    if "band32_hz" in figures:
        lines[-1] += f", band 32 fine 48 {figures['band32_hz'] / 1e9:.3f} GHz"
    return "\n".join(lines)


def device_count(path, cell="dco"):
    """Devices in one instance of a subcircuit, counted through its own subcircuits."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip().lower()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    bodies, current = {}, None
    for line in joined:
        if line.startswith(".subckt"):
            current = line.split()[1]
            bodies[current] = []
        elif line.startswith(".ends"):
            current = None
        elif current is not None and line[0] in "nx":
            bodies[current].append(line.split())

    def count(name, seen=()):
        if name not in bodies:
            raise MeasurementError(f"{path} defines no subcircuit {name}")
        if name in seen:
            raise MeasurementError(f"subcircuit {name} instantiates itself")
        return sum(1 if fields[0][0] == "n" else count(fields[-1], seen + (name,))
                   for fields in bodies[name])

    return count(cell.lower())


# Off-state bias

BIAS_UNITS = {"dco_unit": "coarse", "dco_fine": "fine"}
BOLTZMANN = 1.380649e-23

# Capacitor and inner parasitics of each unit, about 0.2 fF a fin (see the Switch width notes in
# circuits/dco.sp), for the estimate of the bias resistor's effect only
UNIT_CAPACITOR_F = {"coarse": 8.9e-15, "fine": 376e-18}
UNIT_PARASITIC_F = {"coarse": 1.5e-15, "fine": 0.22e-15}

# Hajimiri's rms impulse sensitivity of a three-stage ring, sqrt(2 pi^2 / (3 N^3)), and the
# band over which the loop leaves the DCO's noise, as in the ring size notes of circuits/dco.sp
RING_NODES = 3
RING_ISF_RMS = (2 * np.pi ** 2 / (3 * RING_NODES ** 3)) ** 0.5
NOISE_BAND_HZ = (4e6, 100e6)

SUFFIXES = {"meg": 1e6, "k": 1e3, "": 1.0}


def spice_value(text):
    """A SPICE number with an optional k or meg suffix."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|k|)", text.strip().lower())
    if not match:
        raise MeasurementError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def bias_resistors(path):
    """Nominal (top, bottom) bias resistances of the coarse and fine units, read from the DCO
    netlist: top across the unit's capacitor, bottom from its inner net to vss."""
    found, current = {}, None
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        name = fields[0].lower()
        if name == ".subckt":
            current = BIAS_UNITS.get(fields[1].lower())
        elif name == ".ends":
            current = None
        elif current and name in ("rtop", "rbottom"):
            nodes = ["node", "inner"] if name == "rtop" else ["inner", "vss"]
            match = re.fullmatch(r"\{(.+)\*rscale\}", fields[3].lower()) if len(fields) > 3 else None
            if not match or fields[1:3] != nodes:
                raise MeasurementError(f"{path}: cannot read the bias resistor '{line.strip()}'")
            found.setdefault(current, {})[name[1:]] = spice_value(match.group(1))
    for kind in BIAS_UNITS.values():
        if set(found.get(kind, {})) != {"top", "bottom"}:
            raise MeasurementError(f"{path} lacks a top or bottom bias resistor in the {kind} unit")
    return {kind: (values["top"], values["bottom"]) for kind, values in found.items()}


def bias_figures(resistors, band, fine, frequency_hz, power_w, vdd, temp_c, rscale=1.0,
                 cscale=1.0):
    """Supply current, band step shift and added jitter of the bias resistors at one code.

    The current is vdd/2, the ring node's mean, through the top resistor of each unit whose
    switch is on and through both resistors of each unit whose switch is off. The band step
    shift and the jitter are estimates from circuit values, not from a simulation: the off
    unit's capacitance is read from its impedance with and without the resistors, and each unit
    puts 4kT Re(Y) of white current on its ring node (1/top when on, 1/(top + bottom) when off),
    read against the ring's switched charge through the rms impulse sensitivity of a three-stage
    ring.
    """
    if not (0 <= band < BANDS and 0 <= fine <= FINE_UNITS):
        raise ValueError(f"band {band} fine {fine} is not a DCO code")
    if min(frequency_hz, power_w, vdd, rscale, cscale) <= 0:
        raise ValueError("frequency, power, supply and spreads must be positive")
    units = {"coarse": (band, BANDS - 1 - band), "fine": (fine, FINE_UNITS - fine)}
    omega = 2 * np.pi * frequency_hz

    # Conductance a ring node sees from the resistors, switches on and off
    on_conductance = off_conductance = 0.0
    for kind, (on, off) in units.items():
        top, bottom = (value * rscale for value in resistors[kind])
        on_conductance += on / top
        off_conductance += off / (top + bottom)
    current = RING_NODES * (on_conductance + off_conductance) * vdd / 2
    on_current = RING_NODES * on_conductance * vdd / 2

    # Step of each unit between on and off, with and without the resistors
    def step(kind, biased):
        unit = UNIT_CAPACITOR_F[kind] * cscale
        parasitic = UNIT_PARASITIC_F[kind] * cscale
        top, bottom = (value * rscale for value in resistors[kind])

        def branch(capacitance, resistance):
            admittance = 1j * omega * capacitance + (1 / resistance if biased else 0)
            return 1 / admittance

        impedance = branch(unit, top) + branch(parasitic, bottom)
        return unit - 1 / (omega * -impedance.imag)

    shift = (step("coarse", True) / step("fine", True)) / (step("coarse", False)
                                                          / step("fine", False)) - 1

    # White current noise against the switched charge of a node from the DCO's power
    density = 4 * BOLTZMANN * (temp_c + 273.15) * (on_conductance + off_conductance)
    charge = power_w / (RING_NODES * vdd * frequency_hz)
    level = RING_NODES * RING_ISF_RMS ** 2 * density / (4 * charge ** 2 * (2 * np.pi) ** 2)
    low, high = NOISE_BAND_HZ
    jitter = (2 * level * (1 / low - 1 / high)) ** 0.5 / (2 * np.pi * frequency_hz)
    return {"current_a": current, "on_current_a": on_current, "band_step_shift": shift,
            "phase_noise_1mhz_dbc": 10 * np.log10(level / 1e12), "jitter_s": jitter}


def bias_text(label, figures):
    return (f"{label}: bias resistors draw {figures['current_a'] * 1e6:.1f} uA, "
            f"{figures['on_current_a'] * 1e6:.1f} uA of it through units switched on; estimate "
            f"from circuit values: band step in fine LSB {figures['band_step_shift'] * 100:+.2f}%, "
            f"bias noise {figures['phase_noise_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, "
            f"{figures['jitter_s'] * 1e15:.1f} fs rms from 4 to 100 MHz")


# Crossings

CROSSINGS = [name for name in CONDITIONS if name not in ("tt", "ss", "ff")]
CROSSING_CODES = ((0, 0), (63, FINE_UNITS))


def crossing_table(workdir, command, jobs=1, min_edges=5):
    """Band 0 fine 0 and band 63 fine 96 at every crossing and wire scale."""
    lines = [f"# generated by '{command}' (schematic, no mismatch); do not edit",
             "# condition, wire_scale: band 0 fine 0 and band 63 fine 96 in GHz"]
    cpu = 0.0
    for name in CROSSINGS:
        ctx = condition_context(name, Path(workdir) / name, cells=SWEEP_CELLS)
        for scale in WIRE_SCALES:
            sweep = sweep_codes(ctx, CROSSING_CODES, ctx.workdir, 0.3, 1.2, scale,
                                f"dco_wire{scale}", min_edges, jobs=jobs)
            cpu += sweep.cpu_seconds
            low, high = sweep.frequencies
            lines.append(f"{name}, wire_scale {scale}: band 0 fine 0 {low / 1e9:.3f}, "
                         f"band 63 fine 96 {high / 1e9:.3f}")
    lines.append(f"# {cpu:.0f} s CPU")
    return "\n".join(lines) + "\n"


# Bare ring

RING_FINS = 256  # the DCO's ring devices
BARE_LOADS_F = (105e-15, 600e-15)  # per node, the DCO at band 0 fine 0 and band 63 fine 96 at tt


def bare_ring_deck(header, load_f, raw="bare.raw", stop_ns=3.0):
    """Three of the DCO's ring inverters with a fixed load on each node and nothing else."""
    area, perimeter = junction(RING_FINS, False)
    geometry = f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"
    deck = ["* Bare DCO ring", header, f".param mismatch=0 wire_scale={spice.wire_scale()}",
            "Vdd vdd 0 {vdd}"]
    for stage, (node_in, node_out) in enumerate([("n1", "n2"), ("n2", "n3"), ("n3", "n1")]):
        deck += [f"Nn{stage} {node_out} {node_in} 0 0 nmos_lvt l=40n nfin={RING_FINS} "
                 f"delvtrand=0 {geometry}",
                 f"Np{stage} {node_out} {node_in} vdd vdd pmos_lvt l=40n nfin={RING_FINS} "
                 f"delvtrand=0 {geometry}",
                 f"C{stage} {node_out} 0 {{({load_f:g} + cwire*wire_scale)*cscale}}"]
    deck += [".ic v(n1)=0 v(n2)={vdd} v(n3)=0", ".options method=trap",
             f".tran 0.5p {stop_ns:g}n uic", ".control", "set filetype=binary", "run",
             f"write {raw} v(n1)", "quit", ".endc", ".end", ""]
    return "\n".join(deck)


def ring_frequency(time, wave, vdd, after):
    """Mean frequency of the mid-rail rising crossings after a start-up time, in Hz."""
    edges = measure.crossings(time, wave, vdd / 2)
    edges = edges[edges > after]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} rising edges after {after * 1e9:.2f} ns, 3 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def bare_ring(condition, workdir, load_f):
    """Frequency of the bare ring at one corner or crossing."""
    ctx = condition_context(condition, workdir, cells=[])
    _, _ = spice.run(bare_ring_deck(ctx.header, load_f, stop_ns=BARE_STOP_NS), workdir, "bare")
    wave = spice.read_raw(Path(workdir) / "bare.raw")
    return ring_frequency(wave["time"], wave["v(n1)"], ctx.vdd, 1e-9)


BARE_STOP_NS = 4.0


def bare_ring_table(workdir, command):
    """Bare-ring frequency at tt and its ratio at every other condition, one line a load."""
    lines = [f"# generated by '{command}' (schematic, no mismatch); do not edit",
             f"# {RING_FINS}-fin ring inverters; load per node, frequency at tt, then the ratio "
             "to tt at each condition"]
    for load in BARE_LOADS_F:
        values = {name: bare_ring(name, workdir, load) for name in CONDITIONS}
        ratios = " ".join(f"{name} {values[name] / values['tt']:.3f}" for name in CONDITIONS
                          if name != "tt")
        lines.append(f"load {load * 1e15:g} fF: tt {values['tt'] / 1e9:.2f} GHz, {ratios}")
    return "\n".join(lines) + "\n"


# Band sweep record

def band_csv_path(corner, wire_scale, folder=None):
    folder = Path(folder or spice.ROOT / "doc" / "runs")
    suffix = "" if wire_scale == 1 else f"_wire{wire_scale}"
    return folder / f"dco_bands_{corner}{suffix}.csv"


def write_band_csv(path, corner, codes, frequencies, powers, command, wire_scale=1):
    """Write a band sweep as CSV, led by a comment naming the command that made it."""
    with open(path, "w") as handle:
        handle.write(f"# generated by '{command}' (schematic, no mismatch, wire_scale "
                     f"{wire_scale}); do not edit\n")
        handle.write("corner,band,fine,frequency_hz,power_w\n")
        for (band, fine), frequency, power in zip(codes, frequencies, powers):
            handle.write(f"{corner},{band},{fine},{frequency:.6e},{power:.6e}\n")


def read_band_csv(path):
    """Corner, codes, frequencies and powers of a band sweep record."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != "corner,band,fine,frequency_hz,power_w":
        raise MeasurementError(f"{path} is not a band sweep record")
    corners, codes, frequencies, powers = set(), [], [], []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise MeasurementError(f"{path}: cannot read '{line}'")
        try:
            codes.append((int(fields[1]), int(fields[2])))
            frequencies.append(float(fields[3]))
            powers.append(float(fields[4]))
        except ValueError:
            raise MeasurementError(f"{path}: cannot read '{line}'") from None
        corners.add(fields[0])
    if len(corners) != 1:
        raise MeasurementError(f"{path} holds corners {sorted(corners)}, one expected")
    return corners.pop(), codes, frequencies, powers


def record_report(path):
    """Band report and plan figures of a written record."""
    corner, codes, frequencies, powers = read_band_csv(path)
    report = analyse_bands(codes, frequencies)
    report["sweep"] = Sweep(codes, frequencies, powers, 0.0, 0.0)
    return corner, report, plan_figures(report)


def describe(corner, report):
    return (f"dco bands {corner}: band step {report['mean_lsb']:.2f} fine LSB mean, worst "
            f"{report['worst_deviation_lsb']:+.2f} at bands {report['worst_step']}; worst "
            f"overlap {report['overlap_pct']:.1f}%; {report['lowest_hz'] / 1e9:.3f} to "
            f"{report['highest_hz'] / 1e9:.3f} GHz")


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Sweep every DCO band at fine 0 and every "
                                     "eighth band at fine 96 at wire_scale 1 and 2, and record "
                                     "the band steps")
    parser.add_argument("--corner", default="tt", choices=sorted(CONDITIONS))
    parser.add_argument("--jobs", type=int, default=spice.worker_count(3),
                        help="simulations at a time (default 3, at most one a core)")
    parser.add_argument("--wire-scales", type=int, nargs="+", default=list(WIRE_SCALES),
                        metavar="SCALE", help="wire scales to sweep (default 1 2)")
    parser.add_argument("--workdir", help="run folder (default runs/dco_bands/CORNER)")
    parser.add_argument("--out", help="folder for the records (default doc/runs)")
    parser.add_argument("--report", metavar="CSV", nargs="+",
                        help="analyse written records, run nothing")
    parser.add_argument("--bare", action="store_true",
                        help="run the bare ring at every condition into doc/runs/dco_bare_ring.txt")
    parser.add_argument("--crossings", action="store_true",
                        help="run band 0 fine 0 and band 63 fine 96 at every crossing into "
                        "doc/runs/dco_crossings.txt")
    args = parser.parse_args(argv)
    records = Path(args.out or spice.ROOT / "doc" / "runs")
    if args.bare or args.crossings:
        name = "bare_ring" if args.bare else "crossings"
        out = records / f"dco_{name}.txt"
        workdir = Path(args.workdir or spice.ROOT / "runs" / f"dco_{name}")
        out.parent.mkdir(parents=True, exist_ok=True)
        text = (bare_ring_table(workdir, "python -m sitad.dco --bare") if args.bare
                else crossing_table(workdir, "python -m sitad.dco --crossings", args.jobs))
        out.write_text(text)
        print(text, end="")
        return 0
    if args.report:
        for path in args.report:
            corner, report, figures = record_report(path)
            print(describe(corner, report))
            print(plan_text(f"{Path(path).name}", figures))
        return 0

    workdir = Path(args.workdir or spice.ROOT / "runs" / "dco_bands" / args.corner)
    records.mkdir(parents=True, exist_ok=True)
    devices = device_count(spice.ROOT / "circuits" / "dco.sp")
    resistors = bias_resistors(spice.ROOT / "circuits" / "dco.sp")
    print(f"dco: {devices} devices")
    command = f"python -m sitad.dco --corner {args.corner}"
    if args.wire_scales != list(WIRE_SCALES):
        command += " --wire-scales " + " ".join(str(scale) for scale in args.wire_scales)
    summary = []
    for scale in args.wire_scales:
        ctx = condition_context(args.corner, workdir / f"wire{scale}", cells=SWEEP_CELLS)
        report = band_step_report(ctx, ctx.workdir, wire_scale=scale, jobs=args.jobs)
        sweep = report["sweep"]
        write_band_csv(band_csv_path(args.corner, scale, records), args.corner, sweep.codes,
                       sweep.frequencies, sweep.powers, command, scale)
        label = f"{args.corner} wire_scale {scale}"
        figures = plan_figures(report)
        bias = bias_figures(resistors, figures["target_band"], figures["target_fine"], TARGET_HZ,
                            figures["power_w"], ctx.vdd, ctx.temp, ctx.params.get("rscale", 1.0),
                            ctx.params.get("cscale", 1.0))
        summary += [describe(label, report), plan_text(label, figures), bias_text(label, bias),
                    f"{label}: {sweep.cpu_seconds:.0f} s CPU for {len(sweep.codes)} codes, "
                    f"{sweep.cpu_seconds / len(sweep.codes):.1f} s a code"]
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
