"""Model bench"""

import argparse
import concurrent.futures
import contextlib
import copy
import json
import os
import re
import sys
import time
from pathlib import Path

from model import blocks as model_blocks
from model import figures, runner
from model.plant import REFERENCE_HZ, lock_capture
from sitad import dco, divider, spice, tdc
from sitad.measure import MeasurementError

N_VALUES = (22, 24, 26, 28)
TEMPERATURES = (0.0, 105.0)
WORKERS = 2
MAX_STEP_PS = 3.0  # the transistor loop's own time-step limit
TARGET_HZ = 6.5e9
M_TARGET = 13

# DCO codes: the carries are read inside two chains at fine 48 in which each code only
# switches cells on, because a cell switched off leaves its inner net drifting for ns
CARRY_FINE = 48
CARRY_BANDS = (7, 15, 23, 31, 39, 47, 55)
HIGH_CHAIN = [(band, CARRY_FINE) for band in (7, 15, 23, 31, 39, 47, 55, 63)]
LOW_CHAIN = [(0, 0), (0, CARRY_FINE)] + [(band, CARRY_FINE) for band in (8, 16, 24, 32, 40, 48, 56)]
SLOWEST = (63, 96)
FASTEST = (0, 0)
TEMPERATURE_CHAIN = [(0, 0), (0, CARRY_FINE), (32, CARRY_FINE), (63, 96)]
SETTLE_NS = 0.3
SLOWEST_SETTLE_NS = 0.5
SLOWEST_WINDOW_NS = 1.8
PERIODS_A_WINDOW = 3.3  # three edges and a pair of periods at the slowest code
LEAST_WINDOW_NS = 0.8

# Divider: the counter starts four ck2 edges from its reload, so that the analysis sees the
# state before the reload edge after the DCO has started
DIVIDER_STATE = 4
DIVIDER_SETTLE = 0.5e-9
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


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", file=sys.__stdout__, flush=True)


def note(text):
    print(f"# {text}", file=sys.__stdout__, flush=True)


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

def windows_for(slowest_period, periods=PERIODS_A_WINDOW):
    return max(LEAST_WINDOW_NS, periods * slowest_period * 1e9)


def check_chain(codes):
    """Every code of a chain must only add switched-on lines to the one before it."""
    for before, after in zip(codes, codes[1:]):
        on_before = {line for line, level in dco.code_lines(*before).items() if level}
        on_after = {line for line, level in dco.code_lines(*after).items() if level}
        if not on_before <= on_after:
            raise BenchError(f"code {after} switches off lines of {before}")


def sweep(ctx, codes, workdir, name, settle_ns, measure_ns):
    check_chain(codes)
    frequencies = dco.measure_codes(ctx, codes, workdir, settle_ns=settle_ns,
                                    measure_ns=measure_ns, name=name, max_step_ps=MAX_STEP_PS)
    return dict(zip(codes, (float(value) for value in frequencies)))


def dco_figures(measured):
    """Range, overlap, band steps and the fitted curve from the corner's DCO runs."""
    codes = list(measured)
    curve, residual = model_blocks.fit_band_curve(codes, [measured[code] for code in codes])
    carries = {band: (1 / measured[(band, CARRY_FINE)], 1 / measured[(band + 1, CARRY_FINE)])
               for band in CARRY_BANDS}
    steps = model_blocks.band_steps(curve, carries, CARRY_FINE)
    deviation, worst, mean = model_blocks.step_deviation(steps)
    span = dco.FINE_UNITS
    band, fine = nearest_code(curve.period, TARGET_HZ)
    lsb_hz = 1 / curve.period(band, fine - 0.5) - 1 / curve.period(band, fine + 0.5)
    return {"curve": curve, "residual_hz": residual, "steps": steps, "deviation": deviation,
            "worst_band": worst, "mean_step": mean,
            "overlap_pct": 100 * (span - max(steps)) / span,
            "low_hz": measured[SLOWEST], "high_hz": measured[FASTEST],
            "target_code": (band, fine), "lsb_hz": lsb_hz}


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

    # Find the first divided edge after the DCO has started
    stop = DIVIDER_SETTLE + (DIVIDER_STATE + 3) / f_ck2
    deck = _adapted(divider.chain_deck(ctx, m, stop, osc_text=osc, initial_state=DIVIDER_STATE,
                                       raw="find.raw"), ctx.vdd)
    _, seconds = spice.run(deck, workdir, "find")
    cpu += seconds
    wave = spice.read_raw(workdir / "find.raw")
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

def measure_blocks(ctx, workdir):
    """Every block at the corner and at both temperature ends, two simulations at a time."""
    corner_temp = ctx.temp
    extra = [temp for temp in TEMPERATURES if abs(temp - corner_temp) > 0.5]
    contexts = {temp: at_temperature(ctx, temp) for temp in set(TEMPERATURES) | {corner_temp}}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        slowest = pool.submit(sweep, ctx, [SLOWEST], workdir / "dco", "slowest",
                              SLOWEST_SETTLE_NS, SLOWEST_WINDOW_NS)
        tdcs = {TEMPERATURES[0]: pool.submit(tdc.measure, contexts[TEMPERATURES[0]],
                                             workdir / f"tdc_{label(TEMPERATURES[0])}",
                                             maxstep_ps=MAX_STEP_PS)}
        measured = dict(slowest.result())
        window = windows_for(1 / measured[SLOWEST])
        say(f"slowest code {measured[SLOWEST] / 1e9:.4f} GHz, windows {window:.2f} ns")
        chains = [pool.submit(sweep, ctx, HIGH_CHAIN, workdir / "dco", "high", SETTLE_NS, window),
                  pool.submit(sweep, ctx, LOW_CHAIN, workdir / "dco", "low", SETTLE_NS, window)]
        others = {temp: pool.submit(sweep, contexts[temp], TEMPERATURE_CHAIN,
                                    workdir / f"dco_{label(temp)}", "temperature", SETTLE_NS,
                                    windows_for(1 / measured[SLOWEST], PERIODS_A_WINDOW + 0.6))
                  for temp in extra}
        for temp in TEMPERATURES[1:]:
            tdcs[temp] = pool.submit(tdc.measure, contexts[temp], workdir / f"tdc_{label(temp)}",
                                     maxstep_ps=MAX_STEP_PS)
        for chain in chains:
            measured.update(chain.result())
        dco_result = dco_figures(measured)
        curves = [(corner_temp, dco_result["curve"])]
        residuals = {corner_temp: dco_result["residual_hz"]}
        for temp, future in others.items():
            data = future.result()
            curve, residual = model_blocks.fit_scaled(dco_result["curve"], list(data),
                                                      list(data.values()))
            curves.append((temp, curve))
            residuals[temp] = residual

        # Run the divider from the DCO at the code for 6.5 GHz at each end
        codes = {temp: nearest_code(curve.period, TARGET_HZ) for temp, curve in curves
                 if temp in TEMPERATURES}
        dividers = {temp: pool.submit(measure_divider, contexts[temp],
                                      workdir / f"divider_{label(temp)}", *codes[temp])
                    for temp in TEMPERATURES}
        tdc_results = {temp: future.result() for temp, future in tdcs.items()}
        divider_results = {temp: future.result() for temp, future in dividers.items()}
    return {"dco": dco_result, "curves": curves, "residuals": residuals, "measured": measured,
            "tdc": tdc_results, "divider": divider_results, "divider_codes": codes}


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

def model_jobs(block_figures, corner_temp, tdc_step):
    """Two jobs of about equal length: lock over N and phases, ramps, jitter transfer and
    mode changes."""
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
    mode = [{"kind": "mode", "first_n": 26, "second_n": MODE_SECOND_N,
             "refused_n": MODE_REFUSED_N, "temperature": corner_temp, "limit": LOCK_LIMIT,
             "hold_cycles": 400, "label": "mode changes"}]
    data = block_figures.to_dict()
    return [{"blocks": data, "runs": ramps[:2] + lock_runs},
            {"blocks": data, "runs": ramps[2:] + transfers + mode}]


def run_model(block_figures, corner_temp, tdc_step, workdir):
    jobs = model_jobs(block_figures, corner_temp, tdc_step)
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
    note(f"DCO on transistors at {corner_temp:g} C with div2 and out_buffer on osc, "
         f"{MAX_STEP_PS:g} ps time-step limit (schematic)")
    report("dco_low_ghz", result["low_hz"] / 1e9)
    report("dco_high_ghz", result["high_hz"] / 1e9)
    report("dco_overlap_pct", result["overlap_pct"])
    report("dco_step_deviation_lsb", abs(result["deviation"]))
    note(f"worst band step {result['worst_band']} to {result['worst_band'] + 1}, "
         f"{result['deviation']:+.3f} LSB from the mean; carries {CARRY_BANDS} measured, "
         "the other steps from the fitted curve")
    report("dco_band_step_lsb", result["mean_step"])
    report("dco_fit_residual_mhz", result["residual_hz"] / 1e6)
    band, fine = result["target_code"]
    note(f"6.5 GHz at band {band} fine {fine}")
    report("dco_fine_lsb_mhz", result["lsb_hz"] / 1e6)
    for band_low in CARRY_BANDS:
        report(f"dco_carry_{band_low}_{band_low + 1}_lsb", result["steps"][band_low])
    for temp, residual in measurements["residuals"].items():
        if temp != corner_temp:
            report(f"dco_fit_residual_{label(temp)}_mhz", residual / 1e6)
    note("TDC and divider at both temperature ends (schematic); the model interpolates")
    for temp in TEMPERATURES:
        result = measurements["tdc"][temp]
        name = label(temp)
        report(f"tdc_step_{name}_ps", result["step_ps"])
        report(f"tdc_skew_7_8_{name}_ps", result["skew_7_8_ps"])
        report(f"tdc_skew_8_9_{name}_ps", result["skew_8_9_ps"])
        result = measurements["divider"][temp]
        band, fine = measurements["divider_codes"][temp]
        note(f"divider at {temp:g} C from the DCO at band {band} fine {fine} "
             f"({result['osc_ghz']:.3f} GHz)")
        report(f"divider_delay_{name}_ps", result["delay_ps"])
        report(f"divider_ck2_delay_{name}_ps", result["ck2_delay_ps"])
        report(f"s_lock_{name}", result["s_lock"])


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

    # Print the jitter transfer once per N
    for result in (r for r in results if r["kind"] == "transfer"):
        if not result["gains"]:
            raise BenchError(f"{result['label']}: no lock before the tones")
        bandwidth, peaking = figures.bandwidth_and_peaking(result["frequencies"], result["gains"])
        note(f"jitter transfer at N = {result['n']}, {len(result['gains'])} tones of "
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
    results = run_model(block_figures, ctx.temp, tdc_step, workdir / "cocotb")
    model_cpu = cpu_now() - began - measured_cpu

    print_blocks(measurements, ctx.temp)
    print_model(results, ctx.temp)
    report("measure_cpu_s", measured_cpu)
    report("model_cpu_s", model_cpu)
    report("cpu_s", cpu_now() - began)
    report("wall_s", time.perf_counter() - wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
