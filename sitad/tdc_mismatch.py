"""TDC under mismatch"""

import argparse
import concurrent.futures
import contextlib
import math
import multiprocessing
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from sitad import spice, tdc
from sitad.bench import note, report, report_work

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
LOCK_CODES = 2  # the loop holds its code within two of code 8

# Measure the lock window and one code beyond each side
FIRST_CODE = tdc.CENTRE - LOCK_CODES - 1
LAST_CODE = tdc.CENTRE + LOCK_CODES + 1
WORKERS = spice.worker_count(2)

# Run at a 5 ps time-step limit, not the transistor loop's 3 ps. The line's stage delays
# moved by under 0.2 ps between the two at seed 2, and the longer limit saved 30% of the CPU.
MAX_STEP_PS = 5.0

# A flop decides as if it sampled its inputs about 0.95 line steps after its clock crossed
# mid supply (0.88 at ss with the wire loads as drawn, 1.04 with them doubled), so each
# boundary is first looked for that far before the flop's input crossing.
APERTURE_STEPS = 0.95
RESOLUTION_PS = 1.6
MAX_ROUNDS = 8  # a boundary 10 ps from its guess takes six at 1.6 ps
LEAD_TAIL_PS = 300.0  # the flop clock follows the stop pin by about 130 ps at ss

DRAW = re.compile(r"^\s*\d+\s*:\s*(n\S+)\s.*?\bnfin=(\d+)\s.*?\bdelvtrand=\s*(\S+)", re.I | re.M)
SPREAD_TOLERANCE = 0.15  # 400 offsets give their spread to about 4%


class MismatchError(RuntimeError):
    pass


def say(text):
    print(f"tdc_mismatch: {text}", file=sys.stderr, flush=True)


# Boundaries and DNL

def checked_points(skews, codes):
    """(skew, code) pairs sorted by skew; an empty, uneven, NaN or out-of-range input raises."""
    skews, codes = list(skews), list(codes)
    if not skews or len(skews) != len(codes):
        raise MismatchError(f"{len(skews)} skews against {len(codes)} codes")
    for skew in skews:
        if isinstance(skew, bool) or not isinstance(skew, (int, float, np.integer, np.floating)) \
                or not math.isfinite(skew):
            raise MismatchError(f"skew {skew!r} is not a finite number")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code <= tdc.BITS:
            raise MismatchError(f"code {code!r} out of range")
    return sorted(zip((float(skew) for skew in skews), (int(code) for code in codes)))


def brackets(skews, codes, first=FIRST_CODE, last=LAST_CODE):
    """(below, above) skews of every boundary from first to last + 1, where boundary k lies
    between the largest skew with a code under k and the smallest with k or more.

    A side that no point reaches is None. A code that falls as the skew grows raises.
    """
    points = checked_points(skews, codes)
    for (skew_a, code_a), (skew_b, code_b) in zip(points, points[1:]):
        if code_b < code_a or (skew_a == skew_b and code_a != code_b):
            raise MismatchError(f"code not monotonic in skew: {code_a} at {skew_a:.3f} ps, "
                                f"{code_b} at {skew_b:.3f} ps")
    found = {}
    for k in range(first, last + 2):
        below = [skew for skew, code in points if code < k]
        above = [skew for skew, code in points if code >= k]
        found[k] = (max(below) if below else None, min(above) if above else None)
    return found


def dnl(found, first=FIRST_CODE, last=LAST_CODE):
    """Widths, LSB and DNL of codes first to last from boundary brackets.

    Each boundary is the middle of its bracket, and the LSB is the mean width of the codes.
    A code that no skew gave has both its boundaries in one bracket, so its width is 0 and
    its DNL -1. resolution_lsb bounds how far a DNL can move inside the brackets.
    """
    middles, halves = {}, {}
    for k in range(first, last + 2):
        if k not in found:
            raise MismatchError(f"boundary {k} is missing")
        below, above = found[k]
        if below is None or above is None:
            raise MismatchError(f"boundary {k} is not bracketed")
        if not (math.isfinite(below) and math.isfinite(above)) or above < below:
            raise MismatchError(f"boundary {k} has a bad bracket {below} to {above}")
        middles[k] = 0.5 * (below + above)
        halves[k] = 0.5 * (above - below)
    count = last - first + 1
    lsb = (middles[last + 1] - middles[first]) / count
    if not lsb > 0:
        raise MismatchError(f"codes {first} to {last} span {lsb * count:.3f} ps")
    widths = {code: middles[code + 1] - middles[code] for code in range(first, last + 1)}
    return {"lsb_ps": lsb, "boundaries_ps": middles, "widths_ps": widths,
            "dnl": {code: width / lsb - 1 for code, width in widths.items()},
            "resolution_lsb": {code: (halves[code] + halves[code + 1]) / lsb
                               for code in widths},
            "missing": [code for code, width in widths.items() if width == 0]}


def dnl_of_points(skews, codes, first=FIRST_CODE, last=LAST_CODE):
    return dnl(brackets(skews, codes, first, last), first, last)


def worst(values):
    """Key and value of the largest magnitude in a {key: value} map; the first wins a tie."""
    if not values:
        raise MismatchError("nothing to pick a worst from")
    best = None
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise MismatchError(f"value {value!r} at {key!r} is not a finite number")
        if best is None or abs(value) > abs(best[1]):
            best = (key, value)
    return best


def code8_centre(found):
    """Middle of code 8 in ps, stop minus start, from the brackets of boundaries 8 and 9."""
    middles = []
    for k in (tdc.CENTRE, tdc.CENTRE + 1):
        below, above = found.get(k, (None, None))
        if below is None or above is None:
            raise MismatchError(f"boundary {k} is not bracketed")
        middles.append(0.5 * (below + above))
    return 0.5 * sum(middles)


def code8_edges(found):
    """Lower and upper edges of code 8 in ps, stop minus start, at the outer ends of the
    brackets of boundaries 8 and 9, so that every skew that reads code 8 lies between them."""
    for k in (tdc.CENTRE, tdc.CENTRE + 1):
        below, above = found.get(k, (None, None))
        if below is None or above is None:
            raise MismatchError(f"boundary {k} is not bracketed")
        if not (math.isfinite(below) and math.isfinite(above)) or above < below:
            raise MismatchError(f"boundary {k} has a bad bracket {below} to {above}")
    return found[tdc.CENTRE][0], found[tdc.CENTRE + 1][1]


def bubble_words(words):
    """The words, as text, that break the thermometer pattern."""
    return [tdc.word_text(word) for word in words if tdc.bubbles(word)]


# Device draws

def draws(listing):
    """delvtrand and nfin of every device in an expanded listing, by device name."""
    found = {name.lower(): (float(value), int(nfin)) for name, nfin, value in DRAW.findall(listing)}
    if not found:
        raise MismatchError("the run's listing holds no device offsets")
    return found


def offset_spread(values, sigma_vt):
    """Standard deviation of the offsets, each over the sigma_vt/sqrt(nfin) it was drawn from."""
    if not sigma_vt > 0:
        raise MismatchError(f"bad sigma_vt {sigma_vt}")
    scaled = [value * math.sqrt(nfin) / sigma_vt for value, nfin in values.values()]
    if len(scaled) < 2:
        raise MismatchError("too few device offsets for a spread")
    return float(np.std(scaled))


def check_draws(by_seed, sigma_vt):
    """Every run of a seed drew the same offsets, each seed's offsets spread by sigma_vt over
    sqrt(nfin), and no two seeds drew the same ones."""
    firsts = {}
    for seed, runs in by_seed.items():
        if not runs:
            raise MismatchError(f"seed {seed} has no listing")
        for other in runs[1:]:
            if other != runs[0]:
                raise MismatchError(f"seed {seed} drew different offsets in two of its runs")
        values = runs[0]
        spread = offset_spread(values, sigma_vt)
        if abs(spread - 1) > SPREAD_TOLERANCE:
            raise MismatchError(f"seed {seed} offsets spread {spread:.2f} times sigma_vt/sqrt(nfin)")
        firsts[seed] = values
    seeds = sorted(firsts)
    for index, seed in enumerate(seeds):
        for other in seeds[index + 1:]:
            if firsts[seed] == firsts[other]:
                raise MismatchError(f"seeds {seed} and {other} drew the same offsets")
    return {seed: len(values) for seed, values in firsts.items()}


# Boundary search

def predictions(lead, first=FIRST_CODE, last=LAST_CODE):
    """Boundary skews expected from a leading pair's flop input crossings and flop clock delay."""
    step = lead["step_ps"]
    return {k: lead["input_ps"][k - 1] - lead["clock_ps"] - APERTURE_STEPS * step
            for k in range(first, last + 2)}


def proposals(found, expected, stepped, resolution=RESOLUTION_PS):
    """New skews for every boundary whose bracket is wider than the resolution.

    A bracket up to four times the resolution is cut into pieces no wider than it. An open
    or wider one takes one skew: at the expected boundary if no skew lies near it yet, and
    otherwise a step in from the bracket's end nearer the expected boundary. The step is the
    resolution twice and then doubles, counted in stepped.
    """
    asks = []
    for k, (below, above) in sorted(found.items()):
        if below is not None and above is not None:
            width = above - below
            if width <= resolution + 1e-9:
                continue
            pieces = math.ceil(width / resolution - 1e-9)
            if pieces <= 4:
                asks += [below + width * part / pieces for part in range(1, pieces)]
                continue
        low = -math.inf if below is None else below
        high = math.inf if above is None else above
        target = expected[k]
        if low + resolution / 2 < target < high - resolution / 2:
            asks.append(target)
            continue
        step = resolution * 2 ** max(0, stepped.get(k, 0) - 1)
        stepped[k] = stepped.get(k, 0) + 1
        skew = high - step if abs(high - target) <= abs(target - low) else low + step
        if not low < skew < high:
            skew = 0.5 * (low + high)
        asks.append(skew)
    return sorted(set(round(skew, 4) for skew in asks))


def search(evaluate, expected, first=FIRST_CODE, last=LAST_CODE, resolution=RESOLUTION_PS,
           rounds=MAX_ROUNDS):
    """Bracket every boundary from first to last + 1 to the resolution.

    evaluate(skews) returns the skews as placed and their codes. The first round puts one
    skew at each expected boundary, and later rounds step towards each boundary from the
    side its code showed, then cut the bracket to the resolution.
    """
    skews, codes = [], []
    stepped = {}
    for _ in range(rounds):
        found = brackets(skews, codes, first, last) if skews else \
            {k: (None, None) for k in range(first, last + 2)}
        asks = proposals(found, expected, stepped, resolution)
        if not asks:
            return found, skews, codes
        placed, more = evaluate(asks)
        if len(placed) != len(asks) or len(more) != len(asks):
            raise MismatchError(f"{len(more)} codes for {len(asks)} skews")
        skews += list(placed)
        codes += list(more)
    found = brackets(skews, codes, first, last)
    wide = [k for k, (below, above) in found.items()
            if below is None or above is None or above - below > resolution + 1e-9]
    if wide:
        raise MismatchError(f"boundaries {wide} not found to {resolution} ps in {rounds} rounds")
    return found, skews, codes


# One seed

def measure_seed(ctx, workdir, seed, maxstep_ps=MAX_STEP_PS, first=FIRST_CODE, last=LAST_CODE,
                 resolution=RESOLUTION_PS):
    """Boundaries, DNL, the code-8 centre and bubbles of the TDC at one seed, untrimmed."""
    workdir = Path(workdir)
    options = {"mismatch": 1, "seed": seed, "maxstep_ps": maxstep_ps, "listing": True}
    lead = tdc.run_pairs(ctx, workdir, [], name="lead", lead=True, inputs=True,
                         tail_ps=LEAD_TAIL_PS, **options)
    step = tdc.step_of_taps(lead["tap_ps"])
    lead.update(step_ps=step)
    expected = predictions(lead, first, last)
    state = {"runs": 1, "cpu_s": lead["cpu_s"], "words": [], "delays": lead["delays"],
             "draws": [draws((workdir / "lead.listing").read_text(errors="replace"))]}
    say(f"seed {seed}: step {step:.2f} ps, flop clock {lead['clock_ps']:.1f} ps after stop, "
        f"{lead['cpu_s']:.1f} s CPU")

    # Run each round as one transient, placed from the latest source delays
    def evaluate(skews):
        name = f"pairs{state['runs']}"
        result = tdc.run_led(ctx, workdir, skews, name, allow_bubbles=True,
                             delays=state["delays"], step=step, tight=True, **options)
        state["runs"] += 1
        state["cpu_s"] += result["cpu_s"]
        state["words"] += result["words"]
        state["delays"] = result["delays"]
        state["draws"].append(draws((workdir / f"{name}.listing").read_text(errors="replace")))
        say(f"seed {seed}: {len(skews)} pairs, codes "
            f"{dict(zip(np.round(result['placed'], 2).tolist(), result['codes']))}, "
            f"{result['cpu_s']:.1f} s CPU")
        return result["placed"], result["codes"]

    found, skews, codes = search(evaluate, expected, first, last, resolution)
    result = dnl(found, first, last)
    result.update(seed=seed, centre_ps=code8_centre(found), edges_ps=code8_edges(found),
                  step_ps=step,
                  bubbles=bubble_words(state["words"]), pairs=len(skews),
                  transients=state["runs"], cpu_s=state["cpu_s"], draws=state["draws"],
                  brackets=found, points=list(zip(skews, codes)))
    say(f"seed {seed}: DNL " + " ".join(f"{code}:{value:+.3f}"
                                        for code, value in result["dnl"].items())
        + f", code 8 centre {result['centre_ps']:+.2f} ps, edges "
        f"{result['edges_ps'][0]:+.2f} and {result['edges_ps'][1]:+.2f} ps, "
        f"{len(result['bubbles'])} bubbles, "
        f"{len(skews)} pairs in {state['runs']} transients, {state['cpu_s']:.0f} s CPU")
    return result


def seed_job(corner, workdir, seed, **options):
    ctx = spice.Context(corner, workdir=workdir)
    with contextlib.redirect_stdout(sys.stderr):
        return measure_seed(ctx, Path(ctx.workdir) / "tdc_mismatch" / f"seed{seed}", seed,
                            **options)


# Bench

def print_figures(results, first=FIRST_CODE, last=LAST_CODE, resolution=RESOLUTION_PS):
    """Per-seed and worst figures of the seeds' results."""
    note(f"seeds {' '.join(str(result['seed']) for result in results)}, every device with "
         "delvtrand from sigma_vt/sqrt(nfin), untrimmed; start from ref_buffer on the pad source, "
         "stop from a retime_ff on ck2; skews are stop minus start at the TDC pins, the "
         "reference of the loop's static phase error")
    note(f"DNL of codes {first} to {last} against their mean width, where the loop locks within "
         f"codes {tdc.CENTRE - LOCK_CODES} to {tdc.CENTRE + LOCK_CODES}; boundaries bracketed to "
         f"{resolution:g} ps; a code is the count of ones, as the logic reads it")
    worst_dnl, worst_centre, worst_edge, bubbles = {}, {}, {}, 0
    for result in results:
        seed = result["seed"]
        code, value = worst(result["dnl"])
        worst_dnl[(seed, code)] = value
        worst_centre[seed] = result["centre_ps"]
        _, edge = worst(dict(zip(("7-8", "8-9"), result["edges_ps"])))
        worst_edge[seed] = edge
        bubbles += len(result["bubbles"])
        note(f"seed {seed}: LSB {result['lsb_ps']:.2f} ps, worst DNL {value:+.3f} at code {code}, "
             f"missing codes {result['missing'] or 'none'}, bubbles {result['bubbles'] or 'none'}")
        report(f"seed{seed}_dnl_lsb", abs(value))
        report(f"seed{seed}_code8_centre_ps", result["centre_ps"])
        report(f"seed{seed}_code8_edge_ps", edge)
        report(f"seed{seed}_bubbles", len(result["bubbles"]))
    (seed, code), value = worst(worst_dnl)
    resolution = next(result["resolution_lsb"][code] for result in results
                      if result["seed"] == seed)
    note(f"worst DNL {value:+.3f} LSB at seed {seed}, code {code}, within "
         f"+-{resolution:.3f} LSB of its brackets")
    report("dnl_lsb", abs(value))
    report("dnl_resolution_lsb", resolution)
    seed, centre = worst(worst_centre)
    note(f"code 8 centre farthest from zero skew at seed {seed}: {centre:+.2f} ps")
    report("code8_centre_ps", abs(centre))
    report("worst_centre_seed", seed)
    seed, edge = worst(worst_edge)
    note(f"code 8 edge farthest from zero skew at seed {seed}: {edge:+.2f} ps, at the outer end "
         "of its bracket; the loop settles anywhere inside code 8")
    report("code8_edge_ps", abs(edge))
    report("worst_edge_seed", seed)
    report("bubbles", bubbles)


def main(argv=None):
    # Keep stdout for figures; the block modules report their progress there too
    with contextlib.redirect_stdout(sys.stderr):
        return run(argv)


def run(argv=None):
    parser = argparse.ArgumentParser(description="SITAD TDC under mismatch")
    parser.add_argument("--corner", help="corner to run outside signoff (tt, ss, ff)")
    parser.add_argument("--workdir", help="run folder outside signoff")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--maxstep", type=float, default=MAX_STEP_PS)
    parser.add_argument("--codes", type=int, nargs=2, default=[FIRST_CODE, LAST_CODE],
                        metavar=("FIRST", "LAST"), help="codes whose DNL is measured")
    parser.add_argument("--resolution", type=float, default=RESOLUTION_PS,
                        help="width in ps to which every boundary is bracketed")
    args = parser.parse_args(argv)
    first, last = args.codes
    if not 1 <= first <= tdc.CENTRE <= last <= tdc.BITS - 1 or not args.resolution > 0:
        parser.error("codes must run from 1 to 15 around code 8, and the resolution be positive")
    ctx = spice.Context(args.corner, workdir=args.workdir)
    say(f"corner {ctx.corner}, seeds {args.seeds}, run folder {ctx.workdir}")
    began, wall = time.process_time(), time.perf_counter()
    children = os.times()

    # Run two seeds at a time, each in its own process so that its CPU is its own
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(WORKERS, mp_context=context) as pool:
        futures = [pool.submit(spice.counted, seed_job, args.corner, args.workdir, seed,
                               maxstep_ps=args.maxstep, first=first, last=last,
                               resolution=args.resolution)
                   for seed in args.seeds]
        results = []
        for future in futures:
            result, counts = future.result()
            spice.add_work(counts)
            results.append(result)
    used = os.times()
    check = check_draws({result["seed"]: result["draws"] for result in results},
                        ctx.params["sigma_vt"])
    note(f"device offsets: each seed's runs drew alike, the seeds drew apart, and each seed's "
         f"{min(check.values())} offsets spread by sigma_vt/sqrt(nfin)")
    print_figures(results, first, last, args.resolution)
    report("pairs", sum(result["pairs"] for result in results))
    report_work()
    report("cpu_s", time.process_time() - began + (used.children_user - children.children_user)
           + (used.children_system - children.children_system))
    report("wall_s", time.perf_counter() - wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
