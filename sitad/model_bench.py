"""Model bench"""

import argparse
import concurrent.futures
import contextlib
import copy
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import blocks as model_blocks
from model import figures, runner
from model.plant import REFERENCE_HZ, lock_capture
from sitad import dco, divider, jitter, spice, tdc
from sitad.bench import note, report, report_cycles, report_work
from sitad.measure import MeasurementError

N_VALUES = (22, 24, 26, 28)
TEMPERATURES = (0.0, 105.0)
WORKERS = spice.worker_count(2)
MAX_STEP_PS = 3.0  # the transistor loop's own time-step limit
TARGET_HZ = 6.5e9
M_TARGET = 13

# DCO codes, each in its own transient from 0 V as in the band records. The carries are read
# at fine 0, where the band records read every step.
FASTEST = (0, 0)
SLOWEST = (63, 96)
FINE_END = (0, 96)
CARRY_FINE = 0
CARRY_BANDS = (7, 15, 23, 31, 39, 47, 55)
CARRY_CODES = [(band + offset, CARRY_FINE) for band in CARRY_BANDS for offset in (0, 1)]
CORNER_CODES = [FASTEST, SLOWEST, FINE_END] + CARRY_CODES
TEMPERATURE_CODES = [FASTEST, (16, 0), (32, 0), (48, 0), SLOWEST]

# DCO windows, read by the DCO's own method (sitad/dco.py): the last four settled edges of a run
# sized to end just after them, two overlapping pairs of periods
WINDOW_EDGES = 4
RUN_PERIODS = 5.9
PROBE_PERIOD = 80e-12  # band 0 at fine 0 at tt, the first guess at every corner
PROBE_LENGTH = 1.2  # band 0 at 105 C runs up to a tenth slower than at 25 C
SLOWEST_RATIO = 4.7  # the slowest code's period over the fastest's, rounded up

# The slowest code is run from the fastest's period, whose fine LSB it takes as a first guess,
# since that period holds more than 640 fine LSB at every corner. Every temperature follows the
# DCO's one time-step rule, because a different step moves the period by a different share and
# the mapping between temperatures would take that up.
FASTEST_PERIOD_LSBS = 900

# Fits. Degree 4 leaves 0.3 fine LSB of the ring's curvature at ss, and degree 6 a few
# hundredths. A cubic of the corner's period carries the curve to another temperature.
CURVE_DEGREE = 6
MAPPING_DEGREE = 3

# Divider: the counter starts four ck2 edges from its reload, so that the analysis sees the
# state before the reload edge after the DCO has started
DIVIDER_STATE = 4
DIVIDER_SETTLE = 0.5e-9
COUNTER_STATES = 16
CAPTURE_READ = 80e-12

# Model runs
PHASES = 8
LOCK_LIMIT = 2500
RAMP_S = 1e-3
HOP_WINDOW = 64
TONES_HZ = (0.25e6, 0.5e6, 0.8e6, 1.2e6, 1.7e6, 2.4e6, 3.2e6, 4.2e6, 5.5e6, 7e6, 9e6,
            12e6, 16e6, 22e6, 30e6, 45e6)
TONE_STEPS = 3  # modulation amplitude in TDC steps
MODE_SECOND_N, MODE_REFUSED_N = 22, 27
DESIGN_STEP_LSB = 34  # the band step at which the logic's gain registers hold

# Static phase error at the tracking gains: a fast start at the 6.5 GHz code a quarter of a
# TDC step into code 10, as the settling run starts, run past the boosted gains. The loop
# wanders inside code 8 over hundreds of cycles, so the figure is the worst mean over ten
# consecutive cycles in the last 1000, which must begin 256 cycles or more after the boost
# (twice the integrator's 128-cycle settling at the tracking gains).
TRACKING_START_CODE = 10
TRACKING_SETTLE = 256
TRACKING_READ = 1000
TRACKING_MEAN = 10
TRACKING_CYCLES = 2000

# Jitter: model runs of 2^17 reference cycles (524 us), read in segments of 2^16 (3.8 kHz
# bins), so that the band starts above the first bin
NOISE_CYCLES = 1 << 17
NOISE_SETTLE = 2000
NOISE_SEGMENT = 1 << 16
NOISE_SEED = 7
NOISE_LABELS = ("noise, dither on", "noise, dither off", "quantization alone")
DCO_SHARE_LIMIT_PS = 2.0
FINE_SHARE_LIMIT_PS = 1.0


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def cpu_now():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# Corner at another temperature

def at_temperature(ctx, temperature):
    """The same corner, process, supply and parameters at another temperature."""
    other = copy.copy(ctx)
    header, count = re.subn(r"^\.temp\s+\S+[ \t]*$", f".temp {temperature:g}", ctx.header,
                            flags=re.M)
    if count != 1:
        raise BenchError(f"the corner header holds {count} .temp lines, one expected")
    other.header = header
    other.temp = float(temperature)
    return other


def label(temperature):
    return f"{temperature:g}c"


# DCO

def read_code(ctx, code, folder, period, lsb=None, periods=RUN_PERIODS):
    """Frequency, settled spread and time step of one code run from 0 V for about periods
    of its expected period."""
    run = dco.run_code(ctx, *code, folder, 0.0, periods * period * 1e9,
                       min_edges=WINDOW_EDGES, max_step_ps=MAX_STEP_PS, period=period, lsb=lsb,
                       last_edges=WINDOW_EDGES)
    return {"frequency": run.frequency, "spread": run.spread, "step_s": run.step_s}


class CodeRuns:
    """The DCO codes of one temperature, run two at a time in a shared pool."""

    def __init__(self, ctx, pool, workdir):
        self.ctx, self.pool, self.workdir = ctx, pool, Path(workdir)
        self.futures = {}
        self.lsb = None

    def submit(self, code, period, periods=RUN_PERIODS):
        band, fine = code
        self.futures[code] = self.pool.submit(read_code, self.ctx, code,
                                              self.workdir / f"band{band}_fine{fine}", period,
                                              self.lsb, periods)

    def result(self, code):
        return self.futures[code].result()

    def submit_slowest(self):
        """The slowest code, sized from the fastest."""
        fast = 1 / self.result(FASTEST)["frequency"]
        self.lsb = fast / FASTEST_PERIOD_LSBS
        self.submit(SLOWEST, SLOWEST_RATIO * fast)

    def submit_between(self, codes):
        """Every other code, with its period on a line through the two measured ends and
        the fine LSB from the span between them."""
        fast, slow = (1 / self.result(code)["frequency"] for code in (FASTEST, SLOWEST))
        self.lsb = (slow - fast) / (SLOWEST[0] * dco.STEP_GUESS + SLOWEST[1])
        rest = [code for code in codes if code not in self.futures]
        for code, period in zip(rest, dco.estimated_periods(rest, FASTEST, SLOWEST, fast, slow)):
            self.submit(code, period)

    def results(self):
        return {code: future.result() for code, future in self.futures.items()}


def local_lsb(curve, band, fine):
    return curve.period(band, fine + 0.5) - curve.period(band, fine - 0.5)


def dco_figures(runs):
    """Range, overlap, band steps and the fitted curve from the corner's DCO runs."""
    missing = [code for code in CORNER_CODES if code not in runs]
    if missing:
        raise BenchError(f"the DCO runs lack codes {missing}")
    codes = list(runs)
    frequencies = [runs[code]["frequency"] for code in codes]

    # Fit the periods themselves, whose fine LSB changes little over the bank
    curve, residual = model_blocks.fit_band_curve(codes, frequencies,
                                                  weights=[1 / f ** 2 for f in frequencies],
                                                  degree=CURVE_DEGREE)
    carries = {band: (1 / runs[(band, CARRY_FINE)]["frequency"],
                      1 / runs[(band + 1, CARRY_FINE)]["frequency"]) for band in CARRY_BANDS}
    steps = model_blocks.band_steps(curve, carries, CARRY_FINE)
    deviation, worst, mean = model_blocks.step_deviation(steps)
    span = dco.FINE_UNITS
    band, fine = nearest_code(curve.period, TARGET_HZ)
    lsb_hz = 1 / curve.period(band, fine - 0.5) - 1 / curve.period(band, fine + 0.5)
    return {"curve": curve, "residual_hz": residual,
            "residual_lsb": model_blocks.residual_lsb(curve, codes, frequencies),
            "spread_lsb": spread_lsb(curve, runs), "steps": steps, "deviation": deviation,
            "worst_band": worst, "mean_step": mean,
            "overlap_pct": 100 * (span - max(steps)) / span,
            "low_hz": runs[SLOWEST]["frequency"], "high_hz": runs[FASTEST]["frequency"],
            "target_code": (band, fine), "lsb_hz": lsb_hz}


def spread_lsb(curve, runs):
    """Worst settled spread of the runs, as the change of the mean period from one pair to
    the next in the local fine LSB."""
    return max(result["spread"] / result["frequency"] / local_lsb(curve, *code)
               for code, result in runs.items())


def nearest_code(period, frequency):
    """The code within one fine LSB of a frequency whose fine code lies nearest mid code."""
    best = None
    for band in range(model_blocks.BANDS):
        row = [period(band, fine) for fine in range(model_blocks.FINE_CODES)]
        fine = min(range(len(row)), key=lambda index: abs(row[index] - 1 / frequency))
        error = abs(1 / row[fine] - frequency)
        lsb = abs(1 / row[max(fine - 1, 0)] - 1 / row[min(fine + 1, len(row) - 1)]) / 2
        if error <= lsb and (best is None or abs(fine - 48) < abs(best[1] - 48)):
            best = (band, fine)
    if best is None:
        raise BenchError(f"no code reaches {frequency / 1e9:g} GHz")
    return best


# Divider

def _adapted(deck, vdd):
    """The chain deck at the loop's time-step limit, with div2 started in its settled state.

    From an all-zero start, div2's output inverter drives ck2 high for a few ps before its
    input rises, and that runt edge clocks the counter out of its preset state.
    """
    deck, count = re.subn(r"^(\.tran 1p \S+ 0 )\S+( uic)$", rf"\g<1>{MAX_STEP_PS:g}p\g<2>", deck,
                          flags=re.M)
    if count != 1:
        raise BenchError("the divider deck's .tran line has an unexpected form")
    return deck.replace(".options method=trap",
                        f".ic v(xdiv2.y)={vdd} v(ck2b)={vdd}\n.options method=trap", 1)


def measure_divider(ctx, workdir, band, fine, m=M_TARGET):
    """Divider delay, ck2 delay and s_lock with osc from the DCO held at (band, fine).

    The counter starts near its reload so that the first divided edge comes soon after the
    DCO has started; the reference is then placed on that edge and the captures are read
    after the ckr edge that follows it.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    osc = dco.fixed_code_text(band, fine)
    f_ck2 = TARGET_HZ / 2
    cpu = 0.0

    # Find the first divided edge after the DCO has started. The DCO's slow first cycles can
    # knock the counter out of its preset state (to 15 at ss and 0 C with doubled wires), so
    # a run with no reload is run once more for a whole cycle of the 4-bit counter longer.
    stop = DIVIDER_SETTLE + (DIVIDER_STATE + 3) / f_ck2
    for attempt in range(2):
        deck = _adapted(divider.chain_deck(ctx, m, stop, osc_text=osc,
                                           initial_state=DIVIDER_STATE, raw="find.raw"), ctx.vdd)
        _, seconds = spice.run(deck, workdir, "find")
        cpu += seconds
        wave = spice.read_raw(workdir / "find.raw")
        _, readings = divider.counter_states(wave, ctx.vdd, m, DIVIDER_SETTLE)
        if attempt or any(state == 1 for state, _, _ in readings[:-1]):
            break
        say(f"divider: no reload by {stop * 1e9:.2f} ns from preset state {DIVIDER_STATE} "
            f"(states {[state for state, _, _ in readings]}), running a whole count longer")
        stop += COUNTER_STATES / f_ck2
    timing = divider.analyse_chain(wave, ctx.vdd, m, DIVIDER_SETTLE)
    target = float(timing["div_edges"][0])

    # Place the reference on it and read the captures
    for _ in range(3):
        stop = target + 0.6e-9
        deck = _adapted(divider.chain_deck(ctx, m, stop, osc_text=osc, ref_first=target,
                                           initial_state=DIVIDER_STATE, raw="aligned.raw"),
                        ctx.vdd)
        _, seconds = spice.run(deck, workdir, "aligned")
        cpu += seconds
        wave = spice.read_raw(workdir / "aligned.raw")
        timing = divider.analyse_chain(wave, ctx.vdd, m, DIVIDER_SETTLE)
        ref = divider.edges(wave["time"], wave["v(clk_ref)"], ctx.vdd, True)
        ref = ref[ref > target - 0.1e-9]
        if len(ref) == 0:
            raise MeasurementError("no reference edge in the aligned run")
        nearest = min(timing["div_edges"], key=lambda edge: abs(edge - ref[0]))
        offset = ref[0] - nearest
        if abs(offset) < 3e-12:
            break
        target = float(nearest)
    else:
        raise MeasurementError(f"the reference stays {offset * 1e12:.1f} ps off the divided edge")
    ckr = divider.edges(wave["time"], wave["v(ckr)"], ctx.vdd, True)
    ckr = ckr[ckr > ref[0]]
    if len(ckr) == 0:
        raise MeasurementError("no ckr edge after the reference edge")
    read = ckr[0] + CAPTURE_READ
    bits = [divider.bit_at(wave["time"], wave[f"v(cq{k})"], read, ctx.vdd) for k in range(4)]
    return {"delay_ps": float(timing["delays"].mean() * 1e12),
            "ck2_delay_ps": float(timing["ck2_delays"].mean() * 1e12),
            "s_lock": sum(bit << k for k, bit in enumerate(bits)),
            "ckr_delay_ps": float((ckr[0] - ref[0]) * 1e12),
            "osc_ghz": float(1e-9 / timing["osc_period"]), "cpu_s": cpu}


# Block measurements

def measure_dco(ctx, workdir, contexts, pool):
    """Every DCO code at every temperature, with nothing else in the pool, so that the CPU
    of the DCO's own simulations can be told apart."""
    corner_temp = ctx.temp
    began, wall = cpu_now(), time.perf_counter()
    runs = {temp: CodeRuns(contexts[temp], pool, workdir / f"dco_{label(temp)}")
            for temp in contexts}

    # Run the fastest code first, then the slowest from it, then the rest between them
    for temp in contexts:
        runs[temp].submit(FASTEST, PROBE_PERIOD, PROBE_LENGTH * RUN_PERIODS)
    for temp in contexts:
        runs[temp].submit_slowest()
    for temp in contexts:
        runs[temp].submit_between(CORNER_CODES if temp == corner_temp else TEMPERATURE_CODES)
    results = {temp: runs[temp].results() for temp in contexts}
    count = sum(len(data) for data in results.values())
    cpu = cpu_now() - began
    say(f"DCO: {count} codes, {cpu:.0f} s CPU, {time.perf_counter() - wall:.0f} s wall")

    # Fit the corner, and each other temperature as a mapping of its curve
    dco_result = dco_figures(results[corner_temp])
    curves = [(corner_temp, dco_result["curve"])]
    residuals = {corner_temp: (dco_result["residual_hz"], dco_result["residual_lsb"])}
    spreads = [dco_result["spread_lsb"]]
    for temp, data in results.items():
        if temp == corner_temp:
            continue
        codes = list(data)
        frequencies = [data[code]["frequency"] for code in codes]
        curve, residual = model_blocks.fit_mapped(dco_result["curve"], codes, frequencies,
                                                  MAPPING_DEGREE)
        curves.append((temp, curve))
        residuals[temp] = (residual, model_blocks.residual_lsb(curve, codes, frequencies))
        spreads.append(spread_lsb(curve, data))
    steps = sorted(result["step_s"] for data in results.values() for result in data.values())
    return {"dco": dco_result, "curves": sorted(curves, key=lambda entry: entry[0]),
            "residuals": residuals, "spread_lsb": max(spreads), "dco_cpu_s": cpu,
            "dco_codes": count, "dco_steps_s": (steps[0], steps[-1])}


def measure_blocks(ctx, workdir):
    """Every block at the corner and at both temperature ends, two simulations at a time."""
    temps = sorted(set(TEMPERATURES) | {ctx.temp})
    contexts = {temp: at_temperature(ctx, temp) for temp in temps}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        measurements = measure_dco(ctx, workdir, contexts, pool)

        # Run the TDC, and the divider from the DCO at the code for 6.5 GHz, at each end
        codes = {temp: nearest_code(curve.period, TARGET_HZ)
                 for temp, curve in measurements["curves"] if temp in TEMPERATURES}
        tdcs = {temp: pool.submit(tdc.measure, contexts[temp], workdir / f"tdc_{label(temp)}",
                                  maxstep_ps=MAX_STEP_PS) for temp in TEMPERATURES}
        noise = pool.submit(dco_noise_runs, contexts[ctx.temp], measurements["dco"],
                            workdir / "jitter")
        dividers = {temp: pool.submit(measure_divider, contexts[temp],
                                      workdir / f"divider_{label(temp)}", *codes[temp])
                    for temp in TEMPERATURES}
        measurements.update(tdc={temp: future.result() for temp, future in tdcs.items()},
                            divider={temp: future.result() for temp, future in dividers.items()},
                            divider_codes=codes, noise=noise.result())
    return measurements


def dco_noise_runs(ctx, dco_result, folder):
    """Impulse sensitivity and device noise of the DCO at the code for 6.5 GHz."""
    band, fine = dco_result["target_code"]
    period = dco_result["curve"].period(band, fine)
    isf = jitter.run_isf(ctx, band, fine, period, folder)

    # Leave the kicks' linearity and fit to their rows, so that one marginal reading costs
    # those rows and not every figure of the bench
    for name, value, limit in (("linearity", isf["linearity"], jitter.LINEARITY),
                               ("fit residual", isf["residual_share"], jitter.RESIDUAL_SHARE)):
        if not np.isfinite(value):
            raise BenchError(f"the kicks' {name} reads {value}")
        if value > limit:
            say(f"jitter: the kicks' {name} of {value:.1%} exceeds {limit:.0%}")
    points, noise_cpu = jitter.run_noise(ctx, band, fine, isf["biases"], isf["frequency"],
                                         folder)
    figures_ = jitter.dco_noise(isf, isf["bias_phases"], points)
    return {"isf": isf, "dco": figures_, "code": (band, fine),
            "cpu_s": isf["cpu_s"] + noise_cpu}


def model_blocks_of(measurements):
    """The model's block figures, with the model's own s_lock checked against each
    divider measurement."""
    tdc_entries = [(temp, model_blocks.tdc_entry(result))
                   for temp, result in measurements["tdc"].items()]
    divider_entries = [(temp, model_blocks.divider_entry(result))
                       for temp, result in measurements["divider"].items()]
    figures_ = model_blocks.Blocks(measurements["curves"], tdc_entries, divider_entries)
    for temp, entry in divider_entries:
        band, fine = measurements["divider_codes"][temp]
        derived = lock_capture(figures_, temp, band, fine, M_TARGET)
        if derived != entry["s_lock"]:
            raise BenchError(f"at {temp:g} C the divider captured s_lock {entry['s_lock']}, "
                             f"the model's edges give {derived}")
    return figures_


# Model runs

def noise_runs(corner_temp, dco_figures):
    """The loop at N = 26 with the DCO's white and flicker frequency noise, with the dither
    on (its reset state) and off, and once with no DCO noise, which leaves the quantization
    that the model has."""
    white_rms = math.sqrt(dco_figures["white"] / REFERENCE_HZ / 2)
    base = {"kind": "noise", "n": jitter.N_CENTRE, "temperature": corner_temp,
            "limit": LOCK_LIMIT, "settle_cycles": NOISE_SETTLE, "cycles": NOISE_CYCLES,
            "seed": NOISE_SEED}
    noisy = dict(base, dco_noise_s=white_rms, flicker=dco_figures["flicker"])
    return [dict(noisy, dither=1, label=NOISE_LABELS[0]),
            dict(noisy, dither=0, label=NOISE_LABELS[1]),
            dict(base, dither=1, label=NOISE_LABELS[2])]


def tracking_run(block_figures, corner_temp, code):
    """The run for the static phase error at the tracking gains, from a preset code."""
    tdc_figures = block_figures.tdc_at(corner_temp)
    late = tdc_figures["skew_8_9"] + (TRACKING_START_CODE - 9 + 0.25) * tdc_figures["step"]
    band, fine = code
    return {"kind": "tracking", "n": 26, "temperature": corner_temp, "band": band,
            "fine": fine, "step_s": late, "cycles": TRACKING_CYCLES,
            "label": f"tracking from band {band} fine {fine}"}


def tracking_error(result, settle=TRACKING_SETTLE, read=TRACKING_READ, span=TRACKING_MEAN):
    """Static phase error of a tracking run in seconds: the worst mean over `span`
    consecutive cycles of the last `read`. Refused unless the read begins `settle` cycles
    or more after the boost that follows the first TRACK cycle, with lock high, no hop and
    no calibration failure from there on."""
    states, locks, bands = result["states"], result["locks"], result["bands"]
    errors = result["errors_s"]
    cycles = len(errors)
    if not cycles or len(states) != cycles or len(locks) != cycles or len(bands) != cycles:
        raise BenchError(f"the tracking run holds {cycles} errors, {len(states)} states, "
                         f"{len(locks)} locks and {len(bands)} bands")
    boost = result.get("boost")
    if not isinstance(boost, int) or boost < 1:
        raise BenchError(f"the tracking run read a boost of {boost!r} cycles")
    track = next((k for k, state in enumerate(states) if state == figures.TRACK), None)
    if track is None:
        raise BenchError("the tracking run never reached TRACK")
    start = cycles - read
    if start < track + boost + settle:
        raise BenchError(f"the read from cycle {start} begins less than {settle} cycles after "
                         f"the boost of {boost} cycles from cycle {track}")
    if result["cal_fail"] or not all(locks[start:]):
        raise BenchError("cal_fail rose or lock was low in the tracking run's read")
    if len(set(bands[track + boost:])) != 1:
        raise BenchError("the band hopped after the boost in the tracking run")
    return figures.worst_window_mean(errors, start, span)


def model_jobs(block_figures, corner_temp, tdc_step, dco_figures=None, code=None):
    """Two jobs of about equal length: lock over N and phases, ramps, jitter transfer, mode
    changes and, with a preset code, the tracking run."""
    lock_runs = [{"kind": "lock", "n": n, "phase": phase / PHASES, "temperature": corner_temp,
                  "limit": LOCK_LIMIT, "label": f"N = {n}, phase {phase}/{PHASES}"}
                 for n in N_VALUES for phase in range(PHASES)]
    ramps = [{"kind": "ramp", "n": n, "low": TEMPERATURES[0], "high": TEMPERATURES[1],
              "duration_s": RAMP_S, "limit": LOCK_LIMIT, "hop_window": HOP_WINDOW,
              "label": f"ramp at N = {n}"} for n in N_VALUES]
    transfers = [{"kind": "transfer", "n": n, "temperature": corner_temp,
                  "amplitude_s": TONE_STEPS * tdc_step, "frequencies": list(TONES_HZ),
                  "periods": 4, "least_cycles": 1200, "settle_cycles": 300, "limit": LOCK_LIMIT,
                  "label": f"transfer at N = {n}"} for n in N_VALUES]
    # Read the bandwidth after a fast start too, with the offset register filled from the
    # search's read-back, since the gains then take the band step from that register
    transfers += [dict(run, fast_start=1, label=f"transfer after a fast start at N = {run['n']}")
                  for run in transfers]
    mode = [{"kind": "mode", "first_n": 26, "second_n": MODE_SECOND_N,
             "refused_n": MODE_REFUSED_N, "temperature": corner_temp, "limit": LOCK_LIMIT,
             "hold_cycles": 400, "label": "mode changes"}]
    data = block_figures.to_dict()
    noise = noise_runs(corner_temp, dco_figures) if dco_figures is not None else []
    tracking = [tracking_run(block_figures, corner_temp, code)] if code is not None else []
    return [{"blocks": data, "runs": ramps[:2] + lock_runs + noise},
            {"blocks": data, "runs": ramps[2:] + transfers + mode + tracking}]


def run_model(block_figures, corner_temp, tdc_step, workdir, dco_figures=None, code=None):
    jobs = model_jobs(block_figures, corner_temp, tdc_step, dco_figures, code)
    workdir.mkdir(parents=True, exist_ok=True)
    runner.build(workdir / "build.log")
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(runner.run, job, workdir, f"job{index}")
                   for index, job in enumerate(jobs)]
        results = []
        for future in futures:
            found, wall = future.result()
            say(f"model job done in {wall:.1f} s")
            results += found
    return results


# Figures

def print_blocks(measurements, corner_temp):
    result = measurements["dco"]
    low_step, high_step = (step * 1e12 for step in measurements["dco_steps_s"])
    note(f"DCO on transistors with div2 and out_buffer on osc, each code from 0 V, time step "
         f"{low_step:.2f} to {high_step:.2f} ps (schematic)")
    report("dco_low_ghz", result["low_hz"] / 1e9)
    report("dco_high_ghz", result["high_hz"] / 1e9)
    report("dco_overlap_pct", result["overlap_pct"])
    report("dco_step_deviation_lsb", abs(result["deviation"]))
    note(f"worst band step {result['worst_band']} to {result['worst_band'] + 1}, "
         f"{result['deviation']:+.3f} LSB from the mean; carries {CARRY_BANDS} measured at "
         f"fine {CARRY_FINE}, the other steps from the fitted curve")
    report("dco_band_step_lsb", result["mean_step"])
    band, fine = result["target_code"]
    note(f"6.5 GHz at band {band} fine {fine}")
    report("dco_fine_lsb_mhz", result["lsb_hz"] / 1e6)
    for band_low in CARRY_BANDS:
        report(f"dco_carry_{band_low}_{band_low + 1}_lsb", result["steps"][band_low])
    note(f"fit residuals: worst over the measured codes, in MHz and in the local fine LSB; "
         f"{len(CORNER_CODES)} codes at {corner_temp:g} C, {len(TEMPERATURE_CODES)} at each "
         "other temperature")
    hertz, lsb = measurements["residuals"][corner_temp]
    report("dco_fit_residual_mhz", hertz / 1e6)
    report("dco_fit_residual_lsb", lsb)
    for temp, (hertz, lsb) in measurements["residuals"].items():
        if temp != corner_temp:
            report(f"dco_fit_residual_{label(temp)}_mhz", hertz / 1e6)
            report(f"dco_fit_residual_{label(temp)}_lsb", lsb)
    note("settled spread: the worst change of the mean period from one pair of a window to "
         "the next, in the local fine LSB")
    report("dco_settled_spread_lsb", measurements["spread_lsb"])
    report("dco_cpu_s", measurements["dco_cpu_s"])
    note("TDC and divider at both temperature ends (schematic); the model interpolates")
    for temp in TEMPERATURES:
        result = measurements["tdc"][temp]
        name = label(temp)
        report(f"tdc_step_{name}_ps", result["step_ps"])
        report(f"tdc_skew_7_8_{name}_ps", result["skew_7_8_ps"])
        report(f"tdc_skew_8_9_{name}_ps", result["skew_8_9_ps"])
        report(f"tdc_word_settle_{name}_ps", result["word_settle_ps"])
        report(f"tdc_word_change_{name}_ps", result["word_change_ps"])
        result = measurements["divider"][temp]
        band, fine = measurements["divider_codes"][temp]
        note(f"divider at {temp:g} C from the DCO at band {band} fine {fine} "
             f"({result['osc_ghz']:.3f} GHz)")
        report(f"divider_delay_{name}_ps", result["delay_ps"])
        report(f"divider_ck2_delay_{name}_ps", result["ck2_delay_ps"])
        report(f"s_lock_{name}", result["s_lock"])
    note("TDC word: the last output to leave 0.2 to 0.8 of the supply over every pair of both "
         "ends, from the start pin's edge, which is clk_ref at the logic")
    report("tdc_word_settle_ps", tdc.latest_settle(
        [measurements["tdc"][temp]["word_settle_ps"] for temp in TEMPERATURES]))
    note("TDC word: the first output to leave its rail's 0.2 of the supply over every pair of "
         "both ends, stops eight steps early included, from the start pin's edge")
    report("tdc_word_hold_ps", tdc.earliest_change(
        [measurements["tdc"][temp]["word_change_ps"] for temp in TEMPERATURES]))


def print_model(results, corner_temp):
    note(f"model: edge-by-edge loop with the logic under cocotb, lock and transfer at "
         f"{corner_temp:g} C, ramps from {TEMPERATURES[0]:g} C")

    # Take the worst lock time over N and phase
    # A run that never locked counts as its limit.
    worst, where = 0.0, None
    for result in (r for r in results if r["kind"] == "lock"):
        seconds = result["lock_time_s"]
        if seconds is None:
            seconds = LOCK_LIMIT / REFERENCE_HZ
            note(f"no lock within {LOCK_LIMIT} cycles at {result['label']}")
        if seconds > worst:
            worst, where = seconds, result["label"]
    report("lock_time_us", worst * 1e6)
    note(f"slowest lock at {where}")

    # Ramp
    drops, hop_count, worst_hop, walls, where, worst_any = 0, 0, 0.0, [], None, 0.0
    for result in (r for r in results if r["kind"] == "ramp"):
        unit = 1 / (result["n"] * REFERENCE_HZ)
        if not result["locked"]:
            note(f"{result['label']}: no lock before the ramp, counted as a drop")
            drops += 1
            continue
        drops += result["drops"]
        hop_count += result["hops"]
        walls.append(result["wall_s"])
        peak = max(result["hop_errors_s"], default=0.0) / unit
        worst_any = max(worst_any, result["peak_error_s"] / unit)
        note(f"{result['label']}: {result['hops']} hops, bands {result['bands'][0]} to "
             f"{result['bands'][1]}, {result['drops']} lock drops, worst hop {peak:.3f} UI")
        if peak > worst_hop:
            worst_hop, where = peak, result["label"]
    report("ramp_lock_drops", drops)
    report("ramp_hops", hop_count)
    if hop_count:
        report("hop_error_ui", worst_hop)
        note(f"worst hop at {where}")
    else:
        report("hop_error_ui", worst_any)
        note("no band hop in any ramp, so hop_error_ui is the worst error of the ramps")
    if walls:
        report("ramp_wall_s", max(walls))

    # Print the jitter transfer once per N after a search and once after a fast start
    transfers = [r for r in results if r["kind"] == "transfer"]
    starts = sorted((r["n"], bool(r.get("fast_start"))) for r in transfers)
    if starts != sorted((n, fast) for n in N_VALUES for fast in (False, True)):
        raise BenchError(f"transfer runs at {starts}, one after a search and one after a fast "
                         f"start expected at each N of {N_VALUES}")
    for result in transfers:
        if not result["gains"]:
            raise BenchError(f"{result['label']}: no lock before the tones")
        bandwidth, peaking = figures.bandwidth_and_peaking(result["frequencies"], result["gains"])
        start = "after a search"
        if result.get("fast_start"):
            back = result["read_back"]
            start = (f"after a fast start from band {back['BAND']} fine {back['FINE']} with the "
                     f"offset register at {back['MEASURED']} LSB, locked "
                     f"{result['fast_lock_time_s'] * 1e6:.3f} us after the write of N")
        note(f"jitter transfer at N = {result['n']} {start}, {len(result['gains'])} tones of "
             f"{TONE_STEPS} TDC steps, {result['drops']} lock drops")
        report("peaking_db", peaking)
        report("bandwidth_mhz", bandwidth / 1e6)

    # Mode changes
    for result in (r for r in results if r["kind"] == "mode"):
        note(f"mode changes at {corner_temp:g} C: N = 26, then {MODE_SECOND_N}, a refused "
             f"{MODE_REFUSED_N}, then reset")
        for key, name in (("relock_after_write_s", "mode_relock_us"),
                          ("relock_after_reset_s", "reset_relock_us")):
            value = result.get(key)
            report(name, (value if value is not None else LOCK_LIMIT / REFERENCE_HZ) * 1e6)
        report("refused_write_lock_drops", result.get("refused_drops", 1))
        report("refused_write_n", result.get("n_after_refused") or 0)

    # Static phase error past the boost
    tracking = [r for r in results if r["kind"] == "tracking"]
    if len(tracking) != 1:
        raise BenchError(f"{len(tracking)} tracking runs, 1 expected")
    result = tracking[0]
    note(f"static phase error at the tracking gains (model): {result['label']} at "
         f"{corner_temp:g} C, N = 26, fast start a quarter of a TDC step into code "
         f"{TRACKING_START_CODE} with a {result['boost']}-cycle boost, worst mean over "
         f"{TRACKING_MEAN} cycles in the last {TRACKING_READ} of {len(result['errors_s'])}")
    report("static_phase_error_tracking_ps", tracking_error(result) * 1e12)


def model_noise(results):
    """Band rms and timing error of each model noise run, and its CPU."""
    found = {}
    for result in (r for r in results if r["kind"] == "noise"):
        if result["lock_time_s"] is None:
            raise BenchError(f"{result['label']}: no lock before the noise run")
        if result["drops"]:
            raise BenchError(f"{result['label']}: lock dropped {result['drops']} times")
        errors = np.asarray(result["errors_s"], dtype=float)
        if errors.size != NOISE_CYCLES:
            raise BenchError(f"{result['label']}: {errors.size} cycles, {NOISE_CYCLES} expected")
        rms = jitter.sequence_band_rms(errors, segment=NOISE_SEGMENT)
        found[result["label"]] = {"rms": rms, "errors": errors, "cpu_s": result["cpu_s"]}
    if sorted(found) != sorted(NOISE_LABELS):
        raise BenchError(f"model noise runs {sorted(found)}, {list(NOISE_LABELS)} expected")
    return found


def step_scale(band_step_lsb):
    """The logic's gain scale for a stored band step in fine LSB: the step over its design
    value of 34 LSB, rounded to 1/64 and held between 1/2 and 2, as the PI filter takes it."""
    if not (math.isfinite(band_step_lsb) and band_step_lsb > 0):
        raise BenchError(f"a band step of {band_step_lsb!r} LSB gives no gain scale")
    ratio = math.floor(band_step_lsb / DESIGN_STEP_LSB * 64 + 0.5)
    return min(128, max(32, ratio)) / 64


def print_jitter(measurements, results, block_figures, corner_temp, workdir):
    noise = measurements["noise"]
    isf, dco_figures = noise["isf"], noise["dco"]
    lsb_hz = measurements["dco"]["lsb_hz"]
    step = block_figures.tdc_at(corner_temp)["step"]
    gains = {name: value * step_scale(measurements["dco"]["mean_step"])
             for name, value in jitter.logic_gains().items()}
    grid = jitter.band_grid()
    loop = jitter.loop_gain(grid, gains["kp"], gains["ki"], lsb_hz, TARGET_HZ, step)
    spectra, shares = jitter.estimate(dco_figures, loop, lsb_hz, TARGET_HZ, step, grid)
    model = model_noise(results)
    with_dither, without, quiet = (model[name] for name in NOISE_LABELS)

    # Check the sampled loop against the model's own jitter transfer at N = 26
    match = None
    for result in (r for r in results if r["kind"] == "transfer" and r["n"] == jitter.N_CENTRE
                   and not r.get("fast_start")):
        closed, _ = jitter.transfers(jitter.loop_gain(result["frequencies"], gains["kp"],
                                                      gains["ki"], lsb_hz, TARGET_HZ, step))
        match = max(abs(20 * math.log10(gain / abs(value)))
                    for gain, value in zip(result["gains"], closed))

    band, fine = noise["code"]
    note(f"jitter at 6.5 GHz (band {band} fine {fine}) from 10 kHz to 100 MHz: an estimate "
         "from simulated sensitivities and BSIM-CMG default device noise, not a measured "
         "jitter. The impulse sensitivity comes from charge kicks on ring1 of the schematic "
         "DCO with div2 and out_buffer on osc, the device noise from .noise with the ring "
         f"held at {jitter.BIAS_POINTS} points of its cycle (the kit's cards carry no noise "
         "parameters, so the BSIM-CMG defaults apply), the loop shaping from the sampled loop "
         f"at the logic's reset gains scaled by the band step over 34 LSB (Kp {gains['kp']:.2f}, "
         f"Ki {gains['ki']:.2f}, N = 26). "
         "jitter_ps is the larger of the integrated estimate and the model run, because the "
         "integrated estimate takes the TDC step as white quantization while the model "
         "carries the loop's wander inside the TDC's middle code")
    report("jitter_ps", max(shares["total"], with_dither["rms"]) * 1e12)
    report("jitter_estimate_ps", shares["total"] * 1e12)
    report("jitter_dco_ps", shares["dco"] * 1e12)
    report("jitter_tdc_ps", shares["tdc"] * 1e12)
    report("jitter_fine_ps", shares["fine"] * 1e12)
    report("jitter_fine_no_dither_ps", shares["fine_no_dither"] * 1e12)
    report("jitter_estimate_no_dither_ps", shares["total_no_dither"] * 1e12)
    note(f"free-running DCO, estimate: {len(isf['phases'])} kicks of "
         f"{jitter.KICK_CHARGE * 1e15:g} fC and {len(isf['check_phases'])} of "
         f"{jitter.CHECK_CHARGE * 1e15:g} fC in one transient at {isf['step_s'] * 1e12:.2f} ps "
         "steps (schematic), BSIM-CMG default device noise")
    free = jitter.dco_timing_psd([1e6], dco_figures["white"], dco_figures["flicker"])
    report("dco_phase_noise_1mhz_dbc_hz", jitter.phase_noise_dbc([1e6], free, TARGET_HZ)[0])
    report("dco_flicker_corner_khz", dco_figures["flicker"] / dco_figures["white"] / 1e3)
    report("isf_rms_ps_per_fc", dco_figures["sensitivity_rms"] * 1e-3)
    report("isf_dc_over_rms", dco_figures["sensitivity_dc"] / dco_figures["sensitivity_rms"])
    report("isf_linearity_pct", 100 * isf["linearity"])
    report("isf_residual_fs", isf["residual_s"] * 1e15)
    report("isf_residual_pct", 100 * isf["residual_share"])
    if match is not None:
        note("sampled loop against the model's jitter transfer at N = 26, worst tone")
        report("jitter_loop_match_db", match)
    note(f"model: {NOISE_CYCLES} cycles at N = 26 with seeded white and flicker frequency "
         "noise of the DCO sized from the same spectra and the TDC and fine-code quantization "
         "that the model has, band rms of the divided edge against the reference; the ratios "
         "are the model's figure over the integrated estimate")
    report("model_jitter_ps", with_dither["rms"] * 1e12)
    report("model_jitter_ratio", with_dither["rms"] / shares["total"])
    report("model_jitter_no_dither_ps", without["rms"] * 1e12)
    report("model_jitter_no_dither_ratio", without["rms"] / shares["total_no_dither"])
    note("the model with no DCO noise: the quantization alone, dither on")
    report("model_quantization_ps", quiet["rms"] * 1e12)
    if shares["dco"] > DCO_SHARE_LIMIT_PS * 1e-12:
        note(f"the DCO's share exceeds {DCO_SHARE_LIMIT_PS:g} ps")
    dither = jitter.dither_at_reset()
    note(f"the fine-code dither is {'on' if dither else 'off'} at reset")
    if shares["fine_no_dither"] > FINE_SHARE_LIMIT_PS * 1e-12 and not dither:
        raise BenchError(f"the fine code's share without dither exceeds "
                         f"{FINE_SHARE_LIMIT_PS:g} ps and the dither is off at reset")
    cpu = noise["cpu_s"] + sum(entry["cpu_s"] for entry in model.values())
    report("jitter_cpu_s", cpu)

    # Keep the spectra for the plot
    frequencies, psd = jitter.welch_psd(with_dither["errors"], REFERENCE_HZ, NOISE_SEGMENT)
    inside = (frequencies >= jitter.BAND[0]) & (frequencies <= jitter.BAND[1])
    free = jitter.dco_timing_psd(grid, dco_figures["white"], dco_figures["flicker"])
    curves = {"free-running DCO": free, **spectra,
              "total": spectra["dco"] + spectra["tdc"] + spectra["fine"]}
    data = {"corner": measurements.get("corner"), "run": str(workdir), "carrier_hz": TARGET_HZ,
            "frequencies": grid.tolist(),
            "curves": {name: jitter.phase_noise_dbc(grid, values, TARGET_HZ).tolist()
                       for name, values in curves.items()},
            "model": {"frequencies": frequencies[inside].tolist(),
                      "dbc_hz": jitter.phase_noise_dbc(frequencies[inside], psd[inside],
                                                       TARGET_HZ).tolist()},
            "shares_ps": {name: value * 1e12 for name, value in shares.items()},
            "model_ps": with_dither["rms"] * 1e12,
            "model_quantization_ps": quiet["rms"] * 1e12}
    (workdir / "phase_noise.json").write_text(json.dumps(data, indent=1))


def main(argv=None):
    # Keep stdout for figures; the block modules report their progress there too
    with contextlib.redirect_stdout(sys.stderr):
        return run(argv)


def run(argv=None):
    parser = argparse.ArgumentParser(description="SITAD model bench")
    parser.add_argument("--corner", help="corner to run outside signoff (tt, ss, ff)")
    parser.add_argument("--workdir", help="run folder outside signoff")
    args = parser.parse_args(argv)
    ctx = spice.Context(args.corner, workdir=args.workdir)
    workdir = Path(ctx.workdir) / "model"
    workdir.mkdir(parents=True, exist_ok=True)
    say(f"corner {ctx.corner} at {ctx.temp:g} C, run folder {workdir}")
    began, wall = cpu_now(), time.perf_counter()

    measurements = measure_blocks(ctx, workdir)
    block_figures = model_blocks_of(measurements)
    (workdir / "blocks.json").write_text(json.dumps(block_figures.to_dict(), indent=1))
    measured_cpu = cpu_now() - began
    tdc_step = block_figures.tdc_at(ctx.temp)["step"]
    measurements["corner"] = ctx.corner
    results = run_model(block_figures, ctx.temp, tdc_step, workdir / "cocotb",
                        measurements["noise"]["dco"], measurements["dco"]["target_code"])
    model_cpu = cpu_now() - began - measured_cpu

    print_blocks(measurements, ctx.temp)
    print_model(results, ctx.temp)
    print_jitter(measurements, results, block_figures, ctx.temp, workdir)
    report_work()
    report_cycles(results)
    report("measure_cpu_s", measured_cpu)
    report("model_cpu_s", model_cpu)
    report("cpu_s", cpu_now() - began)
    report("wall_s", time.perf_counter() - wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
