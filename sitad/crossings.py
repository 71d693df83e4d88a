"""Block benches at the crossings"""

import argparse
import math
import os
import re
import sys
import tomllib
import traceback
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from sitad import dco, divider, measure, spice, tdc
from sitad.measure import MeasurementError

COMMAND = "make crossings"
RECORD = spice.ROOT / "doc" / "runs" / "crossings.txt"
SIGNOFF = spice.ROOT / "signoff" / "sitad.toml"
JOBS = spice.worker_count(2)

# DCO codes
TARGET_HZ = 6.5e9
TOP_HZ = 7.0e9
FASTEST = (0, 0)
SLOWEST = (63, dco.FINE_UNITS)
SEARCH_START = (32, 48)  # where the band search starts
MID_FINE = 48
MIN_EDGES = 5
SETTLE_NS = 0.3
FIRST_MEASURE_NS = 1.2
SLOWEST_RATIO = 4.7  # slowest code's period over the fastest's, rounded up, to size its run
BAND_ATTEMPTS = 3

# The divider must count at band 32 or at the top output, whichever is faster, with a tenth
# of margin
DIVIDER_MARGIN = 1.1
M_TOP = 14
CAPTURE_CYCLES = 2
LOCK_STATE_OFFSET = 0  # the logic's reset value, so s_lock must read M

# Edge targets, 10 to 90% of the supply
EDGE_LOW, EDGE_HIGH = 0.1, 0.9
OUT_EDGE_PS = 25.0  # out_buffer into 20 fF at 7 GHz
REF_EDGE_PS = 20.0  # ref_buffer on clk_ref
STOP_EDGE_PS = 20.0  # the div flop into the TDC's stop
TDC_EDGE_RUN = "tdc_measure1"  # the first run of coarse pairs, whose start and stop are saved

# TDC words across the line, in steps from the centre of code 8; the ends lie a step past the
# last boundaries, so every flop reads both levels
SWEEP_STEPS = (-8.5, -6.0, -4.0, -2.0, 2.0, 4.0, 6.0, 8.5)


def say(text):
    print(f"crossings: {text}", flush=True)


def crossing_names():
    corners = spice.corners()
    return [name for name in spice.CONDITIONS if name not in corners]


# Rows

def rows(path=SIGNOFF):
    """Every [[spec]] row of a signoff configuration and of the file it includes, by name."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    if "include" in data:
        found.update(rows(spice.ROOT / data["include"]))
    for row in data.get("spec", []):
        found[row["name"]] = row
    return found


def meets(value, row):
    """True when value lies inside the row's limits."""
    if "min" not in row and "max" not in row:
        raise MeasurementError(f"row {row.get('name')} has no limit")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{value!r} is not a figure for row {row.get('name')}")
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    parts = ([f"at least {row['min']:g}{unit}"] if "min" in row else []) + \
        ([f"at most {row['max']:g}{unit}"] if "max" in row else [])
    return f"{row['name']} {' and '.join(parts)}"


# Waveforms

def edge_times(time, values, vdd, rising, low=EDGE_LOW, high=EDGE_HIGH, within=None):
    """Mid-supply times and low-to-high durations of the full edges of a logic waveform,
    of those whose mid-supply time lies inside within (start, stop) when it is given.

    An edge that does not reach both levels before the waveform turns back raises.
    """
    time, values = measure.checked(time, values)
    mids = divider.edges(time, values, vdd, rising)
    if within is not None:
        mids = mids[(mids >= within[0]) & (mids <= within[1])]
    if len(mids) == 0:
        raise MeasurementError(f"no full {'rising' if rising else 'falling'} edge")
    turns = divider.edges(time, values, vdd, not rising)
    first, last = (low, high) if rising else (high, low)
    starts = measure.crossings(time, values, first * vdd, rising)
    ends = measure.crossings(time, values, last * vdd, rising)
    durations = []
    for mid in mids:
        before, after = turns[turns < mid], turns[turns > mid]
        earliest = before[-1] if len(before) else time[0]
        latest = after[0] if len(after) else time[-1]
        begun = starts[(starts <= mid) & (starts > earliest)]
        ended = ends[(ends >= mid) & (ends < latest)]
        if len(begun) == 0 or len(ended) == 0:
            raise MeasurementError(f"the edge at {mid * 1e9:.4f} ns does not swing "
                                   f"{low:.0%} to {high:.0%}")
        durations.append(ended[0] - begun[-1])
    return mids, np.array(durations)


def buffer_edges(time, osc, out, vdd, start):
    """Delay and edges of an inverting buffer on osc after start.

    Every rising osc edge must be followed by exactly one falling out edge before the next,
    and every out edge must swing 10 to 90%.
    """
    rises = divider.edges(time, osc, vdd, True)
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasurementError(f"{len(rises)} rising osc edges after {start * 1e9:.3f} ns, "
                               "3 needed")
    span = (rises[0], rises[-1])
    falls, fall_times = edge_times(time, out, vdd, False, within=span)
    _, rise_times = edge_times(time, out, vdd, True, within=span)
    delays = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls <= end)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling output edges after the osc edge at "
                                   f"{begin * 1e9:.4f} ns, 1 expected")
        delays.append(inside[0] - begin)
    return {"delay_ps": float(np.mean(delays) * 1e12),
            "rise_ps": float(np.max(rise_times) * 1e12),
            "fall_ps": float(np.max(fall_times) * 1e12)}


def saved(wave, name):
    if name not in wave:
        raise MeasurementError(f"the run did not save {name}")
    return wave[name]


# DCO

def position(code):
    """A code's place on a line through the bands, one band step taken as dco.STEP_GUESS LSB."""
    return code[0] + code[1] / dco.STEP_GUESS


def period_guess(known, code):
    """Period of code interpolated in position between measured codes, in seconds."""
    points = sorted((position(each), 1 / frequency) for each, frequency in known.items())
    if len(points) < 2:
        raise ValueError("two measured codes are needed")
    return float(np.interp(position(code), [p for p, _ in points], [t for _, t in points]))


def first_band(known, target_hz=TARGET_HZ, mid=MID_FINE):
    """Band whose code for target_hz should lie near mid fine code, from measured codes."""
    points = sorted((position(code), 1 / frequency) for code, frequency in known.items())
    periods = [t for _, t in points]
    if len(points) < 2 or np.any(np.diff(periods) <= 0):
        raise MeasurementError("the period does not grow with the code")
    if not periods[0] <= 1 / target_hz <= periods[-1]:
        raise MeasurementError(f"{target_hz / 1e9:.3f} GHz lies outside the measured codes")
    place = float(np.interp(1 / target_hz, periods, [p for p, _ in points]))
    return int(min(max(round(place - mid / dco.STEP_GUESS), 0), dco.BANDS - 2))


def band_figures(low_hz, high_hz, next_hz, target_hz=TARGET_HZ, units=dco.FINE_UNITS):
    """Fine LSB, band step, overlap and the fine code for target_hz from a band at fine 0 and
    at its top code and the next band at fine 0."""
    for value in (low_hz, high_hz, next_hz):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{value!r} is not a frequency")
    lsb = (1 / high_hz - 1 / low_hz) / units
    if not lsb > 0:
        raise MeasurementError("the top fine code did not lengthen the period")
    step = (1 / next_hz - 1 / low_hz) / lsb
    if not step > 0:
        raise MeasurementError("the next band did not lengthen the period")
    fine = (1 / target_hz - 1 / low_hz) / lsb
    return {"lsb_s": lsb, "step_lsb": step, "fine": fine,
            "lsb_hz": target_hz - 1 / (1 / target_hz + lsb),
            "overlap_pct": 100 * (units - step) / units}


def dco_part(name, workdir):
    """Range ends, the code for 6.5 GHz with its fine LSB and band step, band 32, and the
    output buffer at every code."""
    workdir = Path(workdir)
    ctx = spice.condition_context(name, workdir, cells=dco.SWEEP_CELLS)
    runs, known = {}, {}

    # Run one code from 0 V, with a window sized from the codes already known
    def run(code, period=None):
        if code in runs:
            return runs[code]["frequency_hz"]
        if period is None and len(known) >= 2:
            period = period_guess(known, code)
        settle, span = (SETTLE_NS, FIRST_MEASURE_NS) if period is None else \
            dco.code_span(period, SETTLE_NS, SETTLE_NS, MIN_EDGES)
        folder = workdir / f"dco_{code[0]}_{code[1]}"
        reading = dco.run_code(ctx, *code, folder, settle, span, min_edges=MIN_EDGES,
                               saved=("v(clk_out)",), period=period)
        frequency, power = reading.frequency, reading.power
        wave = spice.read_raw(folder / "dco_code.raw")
        time, osc = wave["time"], saved(wave, "v(osc)")
        try:
            start = dco.settled_edges(time, osc, ctx.vdd / 2, settle * 1e-9)[0]
            out = buffer_edges(time, osc, saved(wave, "v(clk_out)"), ctx.vdd, start)
        except (MeasurementError, IndexError) as error:
            out = {"error": str(error) or "no settled osc edge"}
        runs[code] = {"frequency_hz": frequency, "power_w": power, "out": out}
        known[code] = frequency
        say(f"{name}: band {code[0]} fine {code[1]} {frequency / 1e9:.4f} GHz, clk_out "
            + (out["error"] if "error" in out else
               f"{out['rise_ps']:.1f} ps up, {out['fall_ps']:.1f} ps down"))
        return frequency

    # Measure the range ends and the band search's first code
    fastest = run(FASTEST)
    slowest = run(SLOWEST, SLOWEST_RATIO / fastest)
    search = run(SEARCH_START)

    # Find the band that holds the target and measure its LSB and step
    band = first_band(known)
    for _ in range(BAND_ATTEMPTS):
        figures = band_figures(run((band, 0)), run((band, dco.FINE_UNITS)), run((band + 1, 0)))
        if 0 <= figures["fine"] <= dco.FINE_UNITS:
            break
        shift = int(round((figures["fine"] - MID_FINE) / figures["step_lsb"])) or \
            int(np.sign(figures["fine"]))
        band = min(max(band + shift, 0), dco.BANDS - 2)
    else:
        raise MeasurementError(f"{TARGET_HZ / 1e9:.1f} GHz lies outside the fine range of "
                               f"band {band} after {BAND_ATTEMPTS} attempts")
    figures.update(band=band, fastest_hz=fastest, slowest_hz=slowest, search_hz=search,
                   codes={f"{b} {f}": data for (b, f), data in runs.items()})
    return figures


# Divider

def capture_errors(sequence, m, s_lock):
    """What is wrong with captures taken at exactly 2M times the reference: every capture
    must read s_lock, and tg must move at every reference edge."""
    errors = []
    states = [state for state, _ in sequence]
    toggles = [bit for _, bit in sequence]
    if len(sequence) < 2:
        return [f"{len(sequence)} captures, 2 or more needed"]
    if any(state != s_lock for state in states):
        errors.append(f"states {states} do not all read {s_lock}")
    if any(a == b for a, b in zip(toggles, toggles[1:])):
        errors.append(f"tg {toggles} stood still")
    if not errors and any(divider.count_excess(states, toggles, m)):
        errors.append("the count excess is not zero")
    return errors


def divides_part(name, workdir, top_hz):
    ctx = divider.condition_context(name, workdir)
    say(f"{name}: div2 at {top_hz / 1e9:.3f} GHz")
    halves, _ = divider.divides(ctx, workdir, top_hz, m=M_TOP)
    return {"divides": bool(halves)}


def counts_part(name, workdir, top_hz):
    ctx = divider.condition_context(name, workdir)
    say(f"{name}: divcount at {top_hz / 2e9:.3f} GHz, M = {M_TOP}")
    counted, _ = divider.counts(ctx, workdir, top_hz / 2, M_TOP)
    return {"counts": bool(counted)}


def chain_part(name, workdir):
    """The chain at 7.0 GHz with the reference on its divided edge, and its captures."""
    ctx = divider.condition_context(name, workdir)
    locked = divider.measure(ctx, workdir, TOP_HZ, M_TOP, cycles=CAPTURE_CYCLES)
    expected = M_TOP - LOCK_STATE_OFFSET
    return {"delay_ps": locked["delay_ps"], "ck2_delay_ps": locked["ck2_delay_ps"],
            "ckr_delay_ps": locked["ckr_delay_ps"], "s_lock": locked["s_lock"],
            "expected_s_lock": expected, "sequence": locked["sequence"],
            "capture_errors": capture_errors(locked["sequence"], M_TOP, expected)}


# TDC

def sweep_skews(offset_ps, step_ps, steps=SWEEP_STEPS):
    """Stop-minus-start skews in ps at the given distances in steps from the centre of code 8."""
    if not step_ps > 0 or not math.isfinite(offset_ps):
        raise MeasurementError(f"no sweep from a step of {step_ps} ps and a centre of "
                               f"{offset_ps} ps")
    return [offset_ps + distance * step_ps for distance in steps]


def sweep_errors(codes):
    """What is wrong with the codes of a sweep across the line, in the sweep's order."""
    codes = list(codes)
    errors = []
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        errors.append(f"codes {codes} fall as the skew grows")
    if not codes or codes[0] != 0 or codes[-1] != tdc.BITS:
        errors.append(f"codes {codes} do not reach 0 and {tdc.BITS}")
    return errors


def tdc_part(name, workdir):
    """Step, code 8 boundaries and bubble-free words near code 8 and across the line, with
    the edges of start and stop."""
    workdir = Path(workdir)
    ctx = spice.condition_context(name, workdir)
    result = tdc.measure(ctx, workdir)
    delays = {"start_ps": result["start_delay_ps"], "stop_ps": result["stop_delay_ps"]}
    sweep = tdc.codes_for_skews(ctx, workdir, sweep_skews(result["offset_ps"], result["step_ps"]),
                                name="tdc_sweep", delays=delays, step=result["step_ps"])
    wave = spice.read_raw(workdir / f"{TDC_EDGE_RUN}.raw")
    edges = {}
    for net in ("start", "stop"):
        for rising in (True, False):
            _, durations = edge_times(wave["time"], saved(wave, f"v({net})"), ctx.vdd, rising)
            edges[f"{net}_{'rise' if rising else 'fall'}_ps"] = float(np.max(durations) * 1e12)
    return {"step_ps": result["step_ps"], "skew_7_8_ps": result["skew_7_8_ps"],
            "skew_8_9_ps": result["skew_8_9_ps"], "offset_ps": result["offset_ps"],
            "words": len(result["points"]) + len(sweep["codes"]),
            "sweep_codes": sweep["codes"], "sweep_errors": sweep_errors(sweep["codes"]),
            "start_delay_ps": result["start_delay_ps"], **edges}


# Resistors

def deck_cards(text):
    """Element and dot cards of a deck, continuations joined, comments and control blocks
    left out."""
    cards, control = [], False
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not cards:
                raise MeasurementError("a continuation line opens the deck")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def resistors(text):
    """(name, value text) of every resistor card in a deck."""
    found = []
    for card in deck_cards(text):
        if card[0] not in "rR":
            continue
        fields = card.split()
        values = [field.split("=", 1)[1] for field in fields[3:]
                  if field.lower().startswith(("r=", "resistance="))]
        value = values[0] if values else (fields[3] if len(fields) > 3 else "")
        if not value or "=" in value:
            raise MeasurementError(f"resistor card '{card}' has no value")
        found.append((fields[0], value))
    return found


def unscaled_resistors(paths):
    """Resistors whose value does not follow rscale, as {value: [(file, name), ...]}."""
    found = {}
    for path in paths:
        for name, value in resistors(Path(path).read_text()):
            if "rscale" not in value.lower():
                found.setdefault(value, []).append((Path(path).name, name))
    return found


def resistor_lines(workdir, circuits=spice.ROOT / "circuits"):
    """Record lines on the resistors of the circuits and of every deck under workdir."""
    lines = []
    for label, folder in (("circuits/", Path(circuits)), ("the decks run here", Path(workdir))):
        paths = sorted(folder.rglob("*.sp"))
        if not paths:
            raise MeasurementError(f"no decks under {folder}")
        total = sum(len(resistors(path.read_text())) for path in paths)
        unscaled = unscaled_resistors(paths)
        if total == 0:
            lines.append(f"# resistors in {label}: none")
            continue
        if not unscaled:
            lines.append(f"# resistors in {label}: {total}, every one follows rscale")
            continue
        groups = ", ".join(f"{value} Ohm ({len(cards)} card{'s' if len(cards) > 1 else ''}, "
                           f"e.g. {cards[0][1]} in {cards[0][0]})"
                           for value, cards in sorted(unscaled.items()))
        count = sum(len(cards) for cards in unscaled.values())
        lines.append(f"# resistors in {label}: {total}, of which {count} do not follow rscale: "
                     f"{groups}")
    return lines


# One crossing

def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def guarded(parts, key, function, *args):
    """Run one part, keeping its error text in place of its figures when it fails."""
    try:
        parts[key] = function(*args)
    except Exception as error:  # any failure is recorded as a miss of the part
        traceback.print_exc()
        parts[key] = {"error": f"{type(error).__name__}: {error}"}


def run_crossing(name, workdir):
    """Every block's bench at one crossing, one simulation at a time."""
    began = cpu_seconds()
    workdir = Path(workdir)
    ctx = spice.condition_context(name, workdir)
    parts = {"condition": {"corner": ctx.corner, "temp": ctx.temp, "vdd": ctx.vdd,
                           "cscale": ctx.params["cscale"], "rscale": ctx.params["rscale"]}}
    guarded(parts, "dco", dco_part, name, workdir / "dco")
    parts["top_hz"] = DIVIDER_MARGIN * max(TOP_HZ, parts["dco"].get("search_hz", 0.0))
    guarded(parts, "divides", divides_part, name, workdir / "divider", parts["top_hz"])
    guarded(parts, "counts", counts_part, name, workdir / "divider", parts["top_hz"])
    guarded(parts, "chain", chain_part, name, workdir / "divider")
    guarded(parts, "tdc", tdc_part, name, workdir / "tdc")
    parts["cpu_s"] = cpu_seconds() - began
    say(f"{name}: done, {parts['cpu_s']:.0f} s CPU")
    return parts


# Record lines

def judged(figures, checks):
    """A record line's figures followed by pass, or by miss and the checks that failed."""
    failed = [label for label, ok in checks if not ok]
    return f"{figures}: " + ("pass" if not failed else "miss (" + "; ".join(failed) + ")")


def condition_text(name, condition):
    return (f"{name}: {condition['corner']} devices, {condition['temp']:g} C, "
            f"{condition['vdd']:g} V, cscale {condition['cscale']:g}, "
            f"rscale {condition['rscale']:g}")


def dco_line(part, table):
    low, high = table["range_low"], table["range_high"]
    hop, overlap = table["hop_inside_fine_bank"], table["band_overlap"]
    band = part["band"]
    figures = (f"band 0 fine 0 {part['fastest_hz'] / 1e9:.3f} GHz, band 63 fine 96 "
               f"{part['slowest_hz'] / 1e9:.3f} GHz, band 32 fine 48 "
               f"{part['search_hz'] / 1e9:.3f} GHz; {TARGET_HZ / 1e9:.1f} GHz at band {band} "
               f"fine {part['fine']:.0f}, fine LSB {part['lsb_hz'] / 1e6:.2f} MHz, band step "
               f"{part['step_lsb']:.2f} fine LSB, overlap of bands {band} and {band + 1} "
               f"{part['overlap_pct']:.1f}%")
    return judged(figures, [(limit_text(high), meets(part["fastest_hz"] / 1e9, high)),
                            (limit_text(low), meets(part["slowest_hz"] / 1e9, low)),
                            (limit_text(hop), meets(part["step_lsb"], hop)),
                            (limit_text(overlap), meets(part["overlap_pct"], overlap))])


def out_line(part, top_hz):
    """clk_out must follow osc at every code up to the divider's top frequency and keep its
    edges under target at the code nearest 7.0 GHz."""
    codes = sorted(part["codes"].items(), key=lambda item: item[1]["frequency_hz"])
    held = [(code, data) for code, data in codes if data["frequency_hz"] <= top_hz]
    above = [(code, data) for code, data in codes if data["frequency_hz"] > top_hz]
    checks = [(f"clk_out does not follow osc at band {code.replace(' ', ' fine ')}",
               "error" not in data["out"]) for code, data in held]
    measured = [(code, data) for code, data in held if "error" not in data["out"]]
    if not measured:
        return judged("clk_out followed osc at no code", checks + [("no edges", False)])
    code, data = min(measured, key=lambda item: abs(item[1]["frequency_hz"] - TOP_HZ))
    edge = max(data["out"]["rise_ps"], data["out"]["fall_ps"])
    figures = (f"clk_out into 20 fF follows osc at {len(measured)} of {len(held)} codes up to "
               f"{top_hz / 1e9:.2f} GHz; at band {code.replace(' ', ' fine ')} "
               f"({data['frequency_hz'] / 1e9:.3f} GHz) edges {data['out']['rise_ps']:.1f} ps "
               f"up and {data['out']['fall_ps']:.1f} ps down, delay "
               f"{data['out']['delay_ps']:.1f} ps")
    for code, data in above:
        state = "follows" if "error" not in data["out"] else "does not follow"
        figures += (f"; {state} at band {code.replace(' ', ' fine ')} "
                    f"({data['frequency_hz'] / 1e9:.3f} GHz, above the divider's top, not judged)")
    return judged(figures, checks + [(f"edges at most {OUT_EDGE_PS:g} ps", edge <= OUT_EDGE_PS)])


def div2_line(divides, chain, top_hz):
    checks, figures = [], []
    if "error" in divides:
        checks.append((f"div2 bench failed: {divides['error']}", False))
    else:
        figures.append(f"halves a 1 kOhm pulse osc at {top_hz / 1e9:.3f} GHz into the counter "
                       "and flops")
        checks.append((f"does not divide at {top_hz / 1e9:.3f} GHz", divides["divides"]))
    if "error" in chain:
        checks.append((f"chain at {TOP_HZ / 1e9:.1f} GHz failed: {chain['error']}", False))
    else:
        figures.append(f"ck2 {chain['ck2_delay_ps']:.1f} ps after osc at {TOP_HZ / 1e9:.1f} GHz")
    return judged(", ".join(figures) or "no figures", checks)


def divcount_line(counts, chain, top_hz):
    checks, figures = [], []
    if "error" in counts:
        checks.append((f"divcount bench failed: {counts['error']}", False))
    else:
        figures.append(f"counts M = {M_TOP} from ck2 at {top_hz / 2e9:.3f} GHz")
        checks.append((f"does not count at {top_hz / 2e9:.3f} GHz", counts["counts"]))
    if "error" in chain:
        checks.append((f"chain at {TOP_HZ / 1e9:.1f} GHz failed: {chain['error']}", False))
    else:
        figures.append(f"at {TOP_HZ / 1e9:.1f} GHz osc edge to divided edge "
                       f"{chain['delay_ps']:.1f} ps, s_lock {chain['s_lock']}")
        checks.append((f"s_lock is not M = {chain['expected_s_lock']}, the logic's reset value",
                       chain["s_lock"] == chain["expected_s_lock"]))
    return judged(", ".join(figures) or "no figures", checks)


def flop_line(counts, chain, tdc_part_, top_hz):
    checks, figures = [], []
    if "error" in counts:
        checks.append((f"divcount bench failed: {counts['error']}", False))
    else:
        figures.append(f"div flop makes one divided edge a reload from ck2 at "
                       f"{top_hz / 2e9:.3f} GHz")
        checks.append((f"no single divided edge a reload at {top_hz / 2e9:.3f} GHz",
                       counts["counts"]))
    if "error" in chain:
        checks.append((f"chain at {TOP_HZ / 1e9:.1f} GHz failed: {chain['error']}", False))
    else:
        figures.append(f"at {TOP_HZ / 1e9:.1f} GHz ckr {chain['ckr_delay_ps']:.1f} ps after "
                       f"clk_ref and captures (state, tg) {chain['sequence']}")
        checks += [(error, False) for error in chain["capture_errors"]]
    if "error" in tdc_part_:
        checks.append((f"TDC bench failed: {tdc_part_['error']}", False))
    else:
        edge = max(tdc_part_["stop_rise_ps"], tdc_part_["stop_fall_ps"])
        figures.append(f"stop into the TDC {tdc_part_['stop_rise_ps']:.1f} ps up and "
                       f"{tdc_part_['stop_fall_ps']:.1f} ps down")
        checks.append((f"stop edges over {STOP_EDGE_PS:g} ps", edge <= STOP_EDGE_PS))
    return judged("; ".join(figures) or "no figures", checks)


def tdc_line(part, table):
    row = table["static_phase_error"]
    figures = (f"step {part['step_ps']:.2f} ps, code 8 from {part['skew_7_8_ps']:+.2f} to "
               f"{part['skew_8_9_ps']:+.2f} ps, centre {part['offset_ps']:+.2f} ps, codes "
               f"{part['sweep_codes']} at {', '.join(f'{x:+g}' for x in SWEEP_STEPS)} steps "
               f"from it, {part['words']} words free of bubbles")
    return judged(figures, [(f"code 8 centre against {limit_text(row)}",
                             meets(abs(part["offset_ps"]), row))]
                  + [(error, False) for error in part["sweep_errors"]])


def ref_line(part):
    edge = max(part["start_rise_ps"], part["start_fall_ps"])
    figures = (f"clk_ref from the 50 Ohm pad into the TDC start, ckr flop and logic clock, "
               f"{part['start_rise_ps']:.1f} ps up and {part['start_fall_ps']:.1f} ps down, "
               f"pad to start {part['start_delay_ps']:.1f} ps")
    return judged(figures, [(f"edges over {REF_EDGE_PS:g} ps", edge <= REF_EDGE_PS)])


def failed_line(part):
    return judged(f"bench failed: {part['error']}", [("did not run to the end", False)])


def crossing_lines(name, parts, table):
    """One line a block: dco, out_buffer, div2, divcount, retime_ff, tdc, ref_buffer."""
    lines = {}
    top = parts["top_hz"]
    if "error" in parts["dco"]:
        lines["dco"] = lines["out_buffer"] = failed_line(parts["dco"])
    else:
        lines["dco"] = dco_line(parts["dco"], table)
        lines["out_buffer"] = out_line(parts["dco"], top)
    lines["div2"] = div2_line(parts["divides"], parts["chain"], top)
    lines["divcount"] = divcount_line(parts["counts"], parts["chain"], top)
    lines["retime_ff"] = flop_line(parts["counts"], parts["chain"], parts["tdc"], top)
    if "error" in parts["tdc"]:
        lines["tdc"] = lines["ref_buffer"] = failed_line(parts["tdc"])
    else:
        lines["tdc"] = tdc_line(parts["tdc"], table)
        lines["ref_buffer"] = ref_line(parts["tdc"])
    return [f"{name}, {block}: {line}" for block, line in lines.items()]


def record(results, table, resistor_text, total_cpu, command=COMMAND):
    """The record's text from each crossing's parts."""
    lines = [f"# generated by '{command}' (python -m sitad.crossings), schematic, no mismatch; "
             "do not edit",
             "# DCO codes each from 0 V with div2 and out_buffer into 20 fF on osc; div2, divcount "
             "and retime_ff from a 1 kOhm pulse osc with 12 ps edges into their own loads; TDC "
             "from the 50 Ohm pad through ref_buffer, with stop from a retime_ff"]
    lines += ["# " + condition_text(name, parts["condition"]) for name, parts in results.items()]
    for name, parts in results.items():
        lines += crossing_lines(name, parts, table)
    lines += resistor_text
    cpu = ", ".join(f"{name} {parts['cpu_s']:.0f} s" for name, parts in results.items())
    lines.append(f"# CPU: {cpu}; {total_cpu:.0f} s in all")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every block's shortest bench at each "
                                     "crossing of the corner ranges and record the figures")
    parser.add_argument("--only", nargs="+", metavar="CROSSING",
                        help="run these crossings alone (default every one)")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"crossings at a time, each one simulation at a time (default {JOBS})")
    parser.add_argument("--workdir", default=str(spice.ROOT / "runs" / "crossings"))
    parser.add_argument("--out", default=str(RECORD), help="record to write")
    args = parser.parse_args(argv)
    names = crossing_names()
    chosen = args.only or names
    unknown = [name for name in chosen if name not in names]
    if unknown:
        parser.error(f"no crossing {unknown}; the crossings are {names}")
    table = rows()
    workdir = Path(args.workdir)

    # Run the crossings side by side, each in a process of its own
    began = cpu_seconds()
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, JOBS))) as pool:
        futures = {name: pool.submit(run_crossing, name, workdir / name) for name in chosen}
        results = {name: future.result() for name, future in futures.items()}
    total = cpu_seconds() - began

    command = COMMAND if not args.only else "python -m sitad.crossings --only " + " ".join(chosen)
    text = record(results, table, resistor_lines(workdir), total, command)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(text, end="")
    return 0 if ": miss" not in text else 1


if __name__ == "__main__":
    sys.exit(main())
