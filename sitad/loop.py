"""Closed-loop bench"""

import argparse
import contextlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import agreement
from sitad import behavioural, cosim, cosim_map, dco, divider, measure, spice, tdc
from sitad.bench import note, report, report_work

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
N = 26
M = N // 2
TARGET_HZ = N * REFERENCE_HZ
MID_FINE = 48
TRACK = 4
SUPPLIES = ("vdco", "vdiv", "vtdc", "vbuf")
LOCK_FALLS_AT = 7  # |e| that counts towards a fall of lock
WINDOW = 2  # |e| that counts towards lock

# The reference source: a clock generator's 50 Ohm with 50 ps edges into a 10 fF pad
SOURCE_OHM = 50
SOURCE_EDGE = 50e-12
PAD_FARAD = 10e-15
LOAD_FARAD = 20e-15

# Run lengths, in reference cycles from the first reference edge, which follows reset release.
# A settling run stops five cycles and a tail after lock rises. Its last ten cycles, which give
# the static phase error, are then the last five of the 32 in-window cycles that raised lock
# and five with lock high; five more cycles cost 390 s of CI's CPU over the three corners.
SETTLING_AFTER_LOCK = 5
SETTLING_CYCLES = 80
FULL_CYCLES = 80
SWAP_CYCLES = 50
FULL_LATE = 40e-12

# The settling run starts early in code 10, the last TDC code inside the lock window, so that
# lock counts its 32 cycles from the first TRACK cycle. From 40 ps (code 12 at tt) the loop
# spent eight to ten cycles pulling in before the count began. A quarter of a step into the
# code leaves most of a step for the preset code's own drift before the first correction.
SETTLING_START_CODE = 8 + WINDOW

# The transistor run is a phase step for the model comparison. Its first three edges show no
# response (reset synchroniser, fast start into TRACK, one cycle of logic delay), and the fast
# start's boosted gains pull the step in within about five more. Code 13 (e = +5) leaves two
# codes below the lock detector's range for the preset code's own drift before the first
# correction, which carried a start in code 14 into code 15 at tt and ss. Where the 8-to-9
# boundary sits early enough that code 13 ends within a fifth of a step of the model
# comparison's least step, the run starts in the next code that clears it, up to the last
# code under the lock detector's fall threshold.
TRANSISTOR_EDGES = 10
TRANSISTOR_START_CODE = 13
TRANSISTOR_LAST_CODE = 8 + LOCK_FALLS_AT - 1
POWER_UP = 100e-12
PRE_PULSE = 0.3e-9
SETTLED_AFTER = 1e-9
READ_AFTER = 1.0e-9  # the TDC word and the codes are read this long after a reference edge
TAIL = 1.5e-9
DCO_START = 150e-12
# Time-step limits. The transistor run and the DCO, TDC and divider runs that fit the settling
# run keep 3 ps: at 5 ps the ring at ff ran 0.12% slow, near two fine LSB, and at 6 ps the
# transistor run stopped at "timestep too small". The settling run, whose oscillator and
# dividers are event-driven, takes 6 ps: on the runs of the last CI's decks it took 449, 482
# and 502 s of CPU at ff, tt and ss against 910 to 1,010 s at 3 ps, locked at cycle 34 as
# before, and its static phase error moved by 0.0, 1.1 and 0.5 ps at tt, ss and ff, where the
# limit cycle inside code 8 swings by 5 to 10 ps. Larger limits stopped at "timestep too
# small" (10 ps with gear, and with trtol 7) and moved the first error by 1.7 ps, so a
# settling run that stops there is run again at 3 ps.
MAX_STEP_PS = 3.0
SETTLING_MAX_STEP_PS = 6.0
TOO_SMALL = re.compile(r"(?i)timestep too small")

# The direction check goes on in the divider run at the preset code, about 6.5 GHz or 13 ck2
# periods a reference period, with M = 12 and then M = 14, so that the counter runs one count
# fast and then one count slow against the logic's M. The osc read 6.494 to 6.501 GHz over the
# cases at tt, ss and ff, a drift of under 0.03 of a count over two periods, and a slip at
# either end of a case reads 0.5 off its mean.
DIRECTION_CYCLES = 2


class LoopError(RuntimeError):
    pass


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# Block measurements

def coarse_spans(known, codes, settle_ns, measure_ns, min_edges):
    """Windows (settle_ns, measure_ns) for codes at the fine code of two measured bands,
    from the period on the line through them, so that no slow code needs a second run.

    known holds (band, frequency) for the two measured bands.
    """
    (low, low_hz), (high, high_hz) = known
    low_hz, high_hz = (behavioural._number("frequency", value) for value in (low_hz, high_hz))
    if not high > low or not 0 < high_hz < low_hz:
        raise ValueError(f"band {high} at {high_hz / 1e9:.3f} GHz does not lie above band {low} "
                         f"at {low_hz / 1e9:.3f} GHz")
    slope = (1 / high_hz - 1 / low_hz) / (high - low)
    return [dco.code_span(1 / low_hz + slope * (band - low), settle_ns, measure_ns, min_edges)
            for band, _ in codes]


def measure_dco(ctx, workdir):
    """Find the preset band and fine code for 6.5 GHz and fit the period around them."""
    options = {"settle_ns": 0.3, "measure_ns": 1.6, "min_edges": 4, "max_step_ps": MAX_STEP_PS}
    fast = [(band, MID_FINE) for band in (0, 16)]
    slow = [(band, MID_FINE) for band in (32, 48, 63)]
    first = dco.measure_codes(ctx, fast, workdir, name="dco_coarse_fast", **options)

    # Size the slow bands' windows from the fast ones, since a window too short for a slow
    # band is run again at twice its length
    spans = coarse_spans(list(zip([band for band, _ in fast], first)), slow,
                         options["settle_ns"], options["measure_ns"], options["min_edges"])
    rest = dco.sweep_codes(ctx, slow, workdir, name="dco_coarse_slow", spans=spans,
                           **options).frequencies
    coarse, freqs = fast + slow, list(first) + list(rest)
    bands = [band for band, _ in coarse]
    periods = 1 / np.asarray(freqs)
    if not (periods[0] < 1 / TARGET_HZ < periods[-1]):
        raise LoopError(f"6.5 GHz lies outside bands 0 to 63 at fine {MID_FINE}: "
                        f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    guess = int(round(np.interp(1 / TARGET_HZ, periods, bands)))
    centre = min(max(guess, 1), 62)

    # Fit the period on the band and its neighbours at three fine codes
    codes = [(band, fine) for band in (centre - 1, centre, centre + 1) for fine in (16, 48, 80)]
    grid = dco.measure_codes(ctx, codes, workdir, settle_ns=0.3, measure_ns=1.0,
                             name="dco_grid", max_step_ps=MAX_STEP_PS)
    params, residual = behavioural.dco_fit(codes, grid)

    # Pick the band whose code for 6.5 GHz sits nearest mid code
    best = None
    for band in (centre - 1, centre, centre + 1):
        fines = np.arange(0, 97)
        error = np.abs(behavioural.dco_period(params, band, fines) - 1 / TARGET_HZ)
        fine = int(fines[np.argmin(error)])
        if best is None or abs(fine - MID_FINE) < abs(best[1] - MID_FINE):
            best = (band, fine)
    band, fine = best
    lsb = (1 / behavioural.dco_period(params, band, fine - 0.5)
           - 1 / behavioural.dco_period(params, band, fine + 0.5))
    step = (1 / behavioural.dco_period(params, band - 0.5, fine)
            - 1 / behavioural.dco_period(params, band + 0.5, fine))
    say(f"dco: preset band {band} fine {fine}, fine LSB {lsb / 1e6:.2f} MHz, "
        f"band step {step / lsb:.1f} LSB, fit residual {residual / 1e3:.0f} kHz")

    # Keep every measured code once, the grid's window where both sweeps ran a code
    measured = dict(zip(coarse, freqs))
    measured.update(zip(codes, grid))
    return {"params": params, "band": band, "fine": fine, "lsb_hz": lsb,
            "band_step_lsb": step / lsb, "residual_hz": residual,
            "frequency_hz": 1 / behavioural.dco_period(params, band, fine),
            "measured": {"codes": list(measured), "frequencies_hz": list(measured.values())}}


def edge_points(start, duration, points, rising, vdd):
    """PWL points of one ck2 edge of the measured shape, starting at start."""
    levels = behavioural.SHAPE_LEVELS[1:-1]
    ramp = [(0.0, 0.0)] + list(zip(points, levels)) + [(1.0, 1.0)]
    if rising:
        return [(start + u * duration, level * vdd) for u, level in ramp]
    return [(start + (1 - u) * duration, level * vdd) for u, level in reversed(ramp)]


def flop_bench(ctx, workdir, timing):
    """The retiming flop as the settling run places it: its d-pin capacitance and its delay.

    Two flops with d ramped and the clock held low or high give the input capacitance that
    the behavioural ckr flop puts on clk_ref, averaged over both levels. A third, clocked by
    two ck2 edges of the measured shape, loads div with the transistor TDC's stop input as
    the core does, and gives the delay from ck2 to the divided edge. Every node starts at
    0 V under a supply ramp, as in the loop, because the flops' dynamic nodes float at DC.
    """
    workdir = Path(workdir)
    vdd = ctx.vdd
    ramp_at, ramp = 150e-12, 20e-12
    rise, fall = timing["ck2_rise_edge"] * 1e-12, timing["ck2_fall_edge"] * 1e-12
    first = 250e-12
    second = first + 2 * timing["osc_period"] * 1e-12
    stop = second + 80e-12
    clock = ([(0.0, 0.0)] + edge_points(first, rise, timing["ck2_rise_shape"], True, vdd)
             + edge_points(first + 0.5 * (second - first), fall, timing["ck2_fall_shape"],
                           False, vdd)
             + edge_points(second, rise, timing["ck2_rise_shape"], True, vdd))
    level_at = second - 0.5 * (second - first) + 40e-12
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in clock)
    outputs = " ".join(f"q{k}" for k in range(16))
    deck = f"""* retiming flop input and delay
{ctx.header}
.param wire_scale={spice.wire_scale()} mismatch=0
{ctx.netlist}
vsupply vdd 0 PWL(0 0 {POWER_UP:g} {{vdd}})
vlow dlow 0 PWL(0 0 {ramp_at:g} 0 {ramp_at + ramp:g} {{vdd}})
vhigh dhigh 0 PWL(0 0 {ramp_at:g} 0 {ramp_at + ramp:g} {{vdd}})
xlow vdd 0 dlow 0 qlow retime_ff
xhigh vdd 0 dhigh vdd qhigh retime_ff
vclock ck2 0 PWL({pwl})
vterm tc 0 PWL(0 0 {level_at:.6e} 0 {level_at + ramp:.6e} {{vdd}})
xflop vdd 0 tc ck2 div retime_ff
xtdc vdd 0 0 div {outputs} tdc
{"".join(f"c{name} {name} 0 {{cwire*cscale*wire_scale}}{chr(10)}" for name in ("div", "ck2", "tc"))}
{"".join(f"cq{k} q{k} 0 {cosim_map.LOGIC_INPUT_FF:g}f{chr(10)}" for k in range(16))}
.options method=trap
.control
tran 0.1p {stop:.6e} 0 1p uic
set filetype=binary
write flop.raw i(vlow) i(vhigh) v(ck2) v(div)
.endc
.end
"""
    _, cpu = spice.run(deck, workdir, "flop")
    wave = spice.read_raw(workdir / "flop.raw")
    farads = []
    for name in ("vlow", "vhigh"):
        key = f"i({name})"
        if key not in wave:
            raise LoopError(f"the flop run lacks {key}")
        t, current = measure.checked(wave["time"], wave[key])
        inside = (t >= ramp_at - 10e-12) & (t <= first - 10e-12)
        farads.append(-np.trapezoid(current[inside], t[inside]) / vdd)
    farad = float(np.mean(farads))
    if not 0 < farad < 5e-15:
        raise LoopError(f"flop input capacitance {farad * 1e15:.3f} fF is not credible")
    clocks = measure.crossings(wave["time"], wave["v(ck2)"], vdd / 2)
    divs = measure.crossings(wave["time"], wave["v(div)"], vdd / 2)
    divs = divs[divs > clocks[-1]]
    if len(clocks) != 2 or len(divs) != 1:
        raise LoopError(f"the flop run shows {len(clocks)} clock and {len(divs)} divided edges")
    delay = float(divs[0] - clocks[-1]) * 1e12
    if not 0 < delay < 100:
        raise LoopError(f"flop delay {delay:.1f} ps is not credible")
    say(f"retiming flop: d input {farad * 1e15:.3f} fF (clk low {farads[0] * 1e15:.3f}, "
        f"high {farads[1] * 1e15:.3f}), ck2 to div {delay:.2f} ps into the TDC's stop, "
        f"{cpu:.1f} s CPU")
    return {"ckr_farad": farad, "flop_ps": delay, "cpu_s": cpu}


def measure_divider(ctx, workdir, fit, direction=True):
    """Edge timing of the transistor chain run from the DCO at the preset code.

    With direction set, the same run goes on with M one step either side of 13 for the
    direction check (divider.direction_plan), and the timing is read before the first step.
    """
    workdir = Path(workdir)
    period = 1 / fit["frequency_hz"]
    fitted = SETTLED_AFTER + (2 * M + 8) * period + 0.3e-9
    plan = {"ref_edges": [], "m_steps": (), "t_stop": fitted}
    if direction:
        plan = divider.direction_plan(M, fit["frequency_hz"], fitted, cycles=DIRECTION_CYCLES)

    # Run the chain at the loop's own time-step limit, as the DCO fit does, so that the
    # settling run's dividers are fitted to the same discretised circuit
    deck = divider.chain_deck(ctx, M, plan["t_stop"],
                              osc_text=dco.fixed_code_text(fit["band"], fit["fine"]),
                              ref_edges=[SETTLED_AFTER + 0.1e-9] + plan["ref_edges"],
                              m_steps=plan["m_steps"], raw="chain.raw",
                              max_step=MAX_STEP_PS * 1e-12)
    steps = f", M = {M - 1} and then {M + 1} from {fitted * 1e9:.2f} ns" if direction else ""
    say(f"divider: chain from the DCO at band {fit['band']} fine {fit['fine']}, "
        f"{plan['t_stop'] * 1e9:.1f} ns{steps}")
    _, cpu = spice.run(deck, workdir, "chain")
    whole = spice.read_raw(workdir / "chain.raw")
    wave = divider.window(whole, fitted)

    # Fit the timing at M = 13
    timing = behavioural.chain_timing(wave, ctx.vdd, SETTLED_AFTER)
    after_reload = divider.edges(wave["time"], wave["v(div)"], ctx.vdd, True)
    counted = divider.counter_states(wave, ctx.vdd, M, after_reload[after_reload > SETTLED_AFTER][0])
    s_lock = behavioural.lock_state(wave, ctx.vdd, SETTLED_AFTER, timing)
    say(f"divider: delay {timing['delay']:.1f} ps, ck2 {timing['ck2_rise']:.1f} ps up and "
        f"{timing['ck2_fall']:.1f} ps down, tc {timing['tc_rise']:.1f} and "
        f"{timing['tc_fall']:.1f} ps, flop {timing['flop']:.1f} ps, s_lock {s_lock}, "
        f"{len(counted[1])} counts")
    result = {"timing": timing, "delay_ps": timing["delay"], "s_lock": s_lock, "cpu_s": cpu,
              "simulated_s": float(whole["time"][-1])}

    # Read the direction cases
    if direction:
        slow, fast, cases = divider.direction_excess(whole, ctx.vdd, plan, workdir)
        result.update({"direction": (slow, fast), "direction_cases": cases})
    say(f"divider: run of {result['simulated_s'] * 1e9:.2f} ns simulated, {cpu:.0f} s CPU")
    return result


def measure_blocks(ctx, workdir):
    costs = {}
    start = cpu_now()
    result = {"dco": measure_dco(ctx, workdir / "dco")}
    costs["dco"] = cpu_since(start)
    start = cpu_now()
    result["tdc"] = tdc.measure(ctx, workdir / "tdc", maxstep_ps=MAX_STEP_PS)
    costs["tdc"] = cpu_since(start)
    start = cpu_now()
    result["divider"] = measure_divider(ctx, workdir / "divider", result["dco"])
    result["direction"] = result["divider"]["direction"]
    result["flop"] = flop_bench(ctx, workdir / "divider", result["divider"]["timing"])
    costs["divider"] = cpu_since(start)
    result["cpu"] = costs
    return result


# Decks

def logic_nodes(band, fine):
    nodes = cosim.preset_nodes(band, fine)
    nodes.update({
        "tdc_q": [f"tq{k}" for k in range(16)],
        "cnt_q": [f"cq{k}" for k in range(4)],
        "div_m": [f"m{k}" for k in range(4)],
        "lock": "lg_lock",
        "cal_fail": "lg_calfail",
        "fine_code": [f"lg_fc{k}" for k in range(7)],
        "band_code": [f"lg_bc{k}" for k in range(6)],
        "state": [f"lg_st{k}" for k in range(3)],
    })
    return nodes


def _lines(names, width=90):
    lines, line = [], "+"
    for name in names:
        if len(line) + len(name) > width:
            lines.append(line)
            line = "+"
        line += " " + name
    return "\n".join(lines + [line])


BANK = ([f"mt{k}" for k in range(1, 8)] + [f"lb{k}" for k in range(3)]
        + [f"f{k}" for k in range(1, 97)])
TAPS = [f"tq{k}" for k in range(16)]
CAPTURES = [f"cq{k}" for k in range(4)] + ["ctg"]


def core_ports(clk_out=True):
    names = ["vdd_dco", "vdd_div", "vdd_tdc", "vdd_buf", "0", "ref_pad", "clk_ref"] + BANK
    names += [f"m{k}" for k in range(4)] + TAPS + CAPTURES
    return _lines(names + (["clk_out"] if clk_out else []))


def swap_core():
    """A core with only the oscillator behavioural, for swapping the divider to transistors.

    The ring's events drive osc through a ramp and the output buffer through the ring's
    output resistance, as in the transistor core.
    """
    ports = (["vdd_dco", "vdd_div", "vdd_tdc", "vdd_buf", "vss", "ref_pad", "clk_ref"] + BANK
             + [f"m{k}" for k in range(4)] + TAPS + CAPTURES + ["clk_out"])
    text = ["* Core with the DCO behavioural", ".subckt pll_core_swap", _lines(ports),
            "+ params: dco_t0=153.8p dco_tb=2.8p dco_tx=0.074p dco_txx=0 dco_tbx=0 dco_b0=32",
            "+ dco_x0=48 dco_band=32 dco_fine=48 dco_start=100p dco_edge=10p", "",
            "xrefbuf vdd_buf vss ref_pad clk_ref ref_buffer",
            "xdco vdd_dco vss", _lines(BANK + ["oscd"]), "+ dco_behav",
            "+ t0={dco_t0} tb={dco_tb} tx={dco_tx} txx={dco_txx} tbx={dco_tbx} b0={dco_b0}",
            "+ x0={dco_x0} band={dco_band} fine={dco_fine} start={dco_start}",
            "aosc [oscd] [osc] swap_ramp",
            ".model swap_ramp dac_bridge(out_low=0 out_high={vdd} t_rise={dco_edge} "
            "t_fall={dco_edge} input_load=0)",
            "rosc osc oscb {1k*rscale}",
            "xout vdd_buf vss oscb clk_out out_buffer",
            "xdiv2 vdd_div vss osc ck2 ck2b div2",
            "xcount vdd_div vss ck2 m0 m1 m2 m3 tc q0 q1 q2 q3 tg divcount",
            "xrediv vdd_div vss tc ck2 div retime_ff",
            "xreckr vdd_div vss clk_ref ck2b ckr retime_ff"]
    text += [f"xcap{k} vdd_div vss q{k} ckr cq{k} retime_ff" for k in range(4)]
    text += ["xcaptg vdd_div vss tg ckr ctg retime_ff",
             "xtdc vdd_tdc vss clk_ref div", _lines(TAPS), "+ tdc"]
    local = ["osc", "oscb", "ck2", "ck2b", "tc", "q0", "q1", "q2", "q3", "tg", "div", "ckr",
             "clk_ref"] + TAPS + CAPTURES
    text += [f"Cw{net} {net} vss {{cwire*cscale*wire_scale}}" for net in local]
    text += [".ends pll_core_swap", ""]
    return "\n".join(text)


SAVED = (["clk_ref", "xcore.div", "xcore.ck2", "xcore.tc", "lg_lock", "lg_calfail"] + TAPS
         + CAPTURES + [f"lg_fc{k}" for k in range(7)] + [f"lg_bc{k}" for k in range(6)]
         + [f"lg_st{k}" for k in range(3)])


def core_text(kind, params):
    """Netlist and instance of the core of one kind: transistor, settling or swap."""
    if kind == "transistor":
        return (f'.include "{ROOT / "circuits" / "pll_core.sp"}"\n',
                f"xcore\n{core_ports()}\n+ pll_core")
    if kind == "settling":
        return (behavioural.netlist(),
                f"xcore\n{core_ports(clk_out=False)}\n+ pll_core_settling\n"
                + behavioural.param_text(params))
    if kind == "swap":
        return (behavioural.netlist(["dco"]) + swap_core(),
                f"xcore\n{core_ports()}\n+ pll_core_swap\n" + behavioural.param_text(params))
    raise ValueError(f"no core of kind {kind}")


def loop_deck(ctx, kind, band, fine, plan, raw, core_params=None):
    """One closed-loop deck with the logic in d_cosim, which places its own reference.

    The run starts with reset held and one reference pulse, which times the reference
    buffer. It stops on the first terminal count after SETTLED_AFTER, places the reference
    source so that its buffered edge leads the coming divided edge by plan["late"], releases
    reset and resumes. A settling run then stops plan["after_lock"] cycles after lock rises,
    or at plan["cycles"]; any other run stops after plan["cycles"] reference edges.
    """
    library = cosim.require_library()
    netlist, instance = core_text(kind, core_params)
    seed = plan.get("seed")
    header = ctx.header if seed is None else tdc.seeded_header(ctx.header, seed)
    vdd = ctx.vdd
    half = vdd / 2
    period = plan["osc_period"]
    saves = list(SAVED) + ([] if kind == "settling" else ["clk_out"])
    currents = " ".join(f"i({name})" for name in SUPPLIES)
    vectors = " ".join(f"v({name})" for name in saves)
    span = 2 * M * period
    limit = SETTLED_AFTER + 2 * span + plan["cycles"] * PERIOD + TAIL
    if plan.get("after_lock") is not None:
        lock_rule = f"""
* stop once lock has held for its window
stop when v(lg_lock) > {half:g}
resume
let points = length(time)
let locked = v(lg_lock)[points - 1]
if locked > {half:g}
  let lockrise = time[points - 1]
  let finish = lockrise + {plan["after_lock"] * PERIOD + TAIL:.6e}
  echo "lock: $&lockrise"
  delete all
  stop when time > $&finish
  resume
end"""
    else:
        lock_rule = f"""
let finish = delay + {(plan["cycles"] - 1) * PERIOD + TAIL:.6e}
stop when time > $&finish
resume"""
    return f"""* SITAD closed loop, {kind} core
{header}
.param wire_scale={spice.wire_scale()} mismatch={0 if seed is None else 1}
{ctx.netlist}
{netlist}
* supplies, split by block group, ramped over 100 ps from a start at 0 V
vdco vdd_dco 0 PWL(0 0 {POWER_UP:g} {{vdd}})
vdiv vdd_div 0 PWL(0 0 {POWER_UP:g} {{vdd}})
vtdc vdd_tdc 0 PWL(0 0 {POWER_UP:g} {{vdd}})
vbuf vdd_buf 0 PWL(0 0 {POWER_UP:g} {{vdd}})

* reference through its source impedance, one pulse until the control section places it
vref refsource 0 PULSE(0 {{vdd}} {PRE_PULSE:g} {SOURCE_EDGE:g} {SOURCE_EDGE:g} 0.5n 1)
rref refsource ref_pad {SOURCE_OHM}
cpad ref_pad 0 {PAD_FARAD:g}

* reset, held until the control section releases it
vreset rst_n 0 PWL(0 0 1 0)

{instance}
{"" if kind == "settling" else f"cload clk_out 0 {LOAD_FARAD:g}"}

{cosim_map.instance(logic_nodes(band, fine), library)}
.options method=trap
.control
save {vectors} {currents}
stop when time > {SETTLED_AFTER:g} when v(xcore.tc) > {half:g}
tran 1p {limit:.6e} 0 {plan["max_step_ps"]:g}p uic

* place the reference on the coming divided edge
meas tran counted when v(xcore.tc)={half:g} rise=last
meas tran clocked when v(xcore.ck2)={half:g} rise=last
meas tran buffered when v(clk_ref)={half:g} rise=1
let now = time[length(time) - 1]
if clocked > counted
  let divided = clocked + {plan["flop"]:.6e}
else
  let divided = clocked + {2 * period + plan["flop"]:.6e}
end
let delay = divided - {plan["late"]:.6e} - (buffered - {PRE_PULSE + SOURCE_EDGE / 2:.6e}) - {SOURCE_EDGE / 2:.6e}
if delay < now + 100p
  let delay = delay + {span:.6e}
end
let release = now + 20p
let rise = release + 20p
echo "placement: now $&now divided $&divided buffered $&buffered delay $&delay"
alter vref pulse = [ 0 {vdd:g} $&delay {SOURCE_EDGE:g} {SOURCE_EDGE:g} {PERIOD / 2 - SOURCE_EDGE:.6e} {PERIOD:.6e} ]
alter vreset pwl = [ 0 0 $&release 0 $&rise {vdd:g} ]
delete all
{lock_rule}
set filetype=binary
write {raw} {vectors} {currents}
.endc
.end
"""


# Settling deck check

SETTLING_CORE = "pll_core_settling"
MAY_BE_BEHAVIOURAL = {"dco_behav", "divider_behav"}
# Transistor blocks of the settling core and the nets their ports must meet, in port order
ON_TRANSISTORS = {
    "ref_buffer": {"in": "ref_pad", "out": "clk_ref"},
    "tdc": {"start": "clk_ref", "stop": "div"},
    "retime_ff": {"d": "tc", "clk": "ck2", "q": "div"},
}


def deck_cards(text, seen=None):
    """Logical lines of a deck in lower case, its .include files read in, continuation lines
    joined and comments dropped."""
    seen = set() if seen is None else seen
    cards, control = [], False
    for raw in text.splitlines():
        word = raw.strip().split(" ")[0].lower()
        if word in (".control", ".endc"):
            control = word == ".control"
            continue
        if control or raw.lstrip().startswith("*"):
            continue
        line = raw.split("$")[0].rstrip()
        if not line.strip():
            continue
        if line.startswith("+"):
            if not cards:
                raise LoopError("a deck begins with a continuation line")
            cards[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".include":
            path = Path(" ".join(words[1:]).strip("'\""))
            if not path.is_file():
                raise LoopError(f"the deck includes {path}, which does not exist")
            if path.suffix == ".pm":
                continue
            if path.resolve() in seen:
                raise LoopError(f"{path} is included twice")
            seen.add(path.resolve())
            cards += deck_cards(path.read_text(), seen)
            continue
        cards.append(line.strip().lower())
    return cards


def _instance(card):
    """Name, nodes and subcircuit of an X card."""
    words = card.split()
    named = [k for k, word in enumerate(words) if "=" in word or word == "params:"]
    end = named[0] if named else len(words)
    if end < 3:
        raise LoopError(f"cannot read the instance {card[:60]}")
    return words[0], words[1:end - 1], words[end - 1]


def _subcircuits(cards):
    """Definitions by name, each with its ports and cards, and the top-level cards."""
    found, top, current = {}, [], None
    for card in cards:
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise LoopError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            if current in found:
                raise LoopError(f"subcircuit {current} is defined twice")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            found[current] = {"ports": ports, "cards": []}
        elif words[0] == ".ends":
            if current is None:
                raise LoopError("an .ends closes no subcircuit")
            current = None
        elif current is not None:
            found[current]["cards"].append(card)
        else:
            top.append(card)
    if current is not None:
        raise LoopError(f"subcircuit {current} never ends")
    return found, top


def _transistor_errors(name, subcircuits, path=()):
    """Why a subcircuit is not built of the kit's devices, capacitors and resistors alone."""
    if name not in subcircuits:
        return [f"{name} is not defined"]
    errors, devices = [], 0
    for card in subcircuits[name]["cards"]:
        kind = card[0]
        if kind == "n":
            devices += 1
        elif kind == "x":
            inner = _instance(card)[2]
            if inner in path or inner == name:
                return [f"{name} instantiates itself"]
            errors += _transistor_errors(inner, subcircuits, path + (name,))
            devices += 1
        elif kind not in "cr" and not card.startswith((".param", ".model")):
            errors.append(f"{name} holds the element {card.split()[0]}, which is not a device, "
                          "capacitor or resistor")
    if devices == 0:
        errors.append(f"{name} holds no transistor")
    return errors


def settling_deck_errors(text):
    """Every way in which a settling deck breaks the two-run form's settling run.

    Only the DCO, div2, divcount and the ckr and capture flops that read the counter may be
    behavioural. The reference buffer, the TDC and the retiming flop that makes the divided
    edge must be the kit's transistors, wired as in the core, and nothing else may drive the
    divided edge. An empty list means the deck keeps to the form.
    """
    try:
        subcircuits, top = _subcircuits(deck_cards(text))
    except LoopError as error:
        return [str(error)]
    errors = []
    cores = [card for card in top if card[0] == "x" and _instance(card)[2] == SETTLING_CORE]
    if len(cores) != 1:
        return [f"the deck places {len(cores)} instances of {SETTLING_CORE}, one needed"]
    if SETTLING_CORE not in subcircuits:
        return [f"{SETTLING_CORE} is not defined"]

    # Sort the core's elements
    found = {}
    for card in subcircuits[SETTLING_CORE]["cards"]:
        if card[0] == "x":
            name, nodes, block = _instance(card)
            found.setdefault(block, []).append((name, nodes))
        elif card[0] != "c" and not card.startswith(".param"):
            errors.append(f"the core holds the element {card.split()[0]}, a block of its own")
    for block in sorted(set(found) - set(ON_TRANSISTORS) - MAY_BE_BEHAVIOURAL):
        errors.append(f"the core places {block}, which is neither a transistor block of the "
                      "settling run nor the behavioural oscillator or dividers")
    for block in sorted(MAY_BE_BEHAVIOURAL & set(found)):
        if len(found[block]) != 1:
            errors.append(f"the core places {block} {len(found[block])} times")

    # Check each transistor block, its wiring and its make
    for block, wiring in ON_TRANSISTORS.items():
        places = found.get(block, [])
        if len(places) != 1:
            errors.append(f"the core places {block} {len(places)} times, once needed")
            continue
        _, nodes = places[0]
        ports = subcircuits.get(block, {"ports": []})["ports"]
        if len(ports) != len(nodes):
            errors.append(f"{block} has {len(ports)} ports but is placed with {len(nodes)} nodes")
            continue
        joined = dict(zip(ports, nodes))
        for port, net in wiring.items():
            if joined.get(port) != net:
                errors.append(f"{block} port {port} meets {joined.get(port)}, not {net}")
        errors += _transistor_errors(block, subcircuits)

    # Check that the flop alone drives the divided edge
    for block, places in found.items():
        for name, nodes in places:
            if "div" in nodes and block not in ("retime_ff", "tdc"):
                errors.append(f"{name} ({block}) meets the divided edge")
    return errors


def check_settling_deck(text):
    errors = settling_deck_errors(text)
    if errors:
        raise LoopError("the settling deck breaks the two-run form: " + "; ".join(errors))


# Runs

def start_deck(deck, workdir, name):
    """Start ngspice on one deck in its own folder without waiting."""
    return spice.start(deck, workdir, name)


def finish_deck(job):
    """Wait for one started deck; return its log, CPU seconds and wall seconds."""
    return spice.finish(job)


def run_side_by_side(jobs, keep_errors=False):
    """Run (deck, workdir, name) jobs, two at a time; return (log, cpu, wall) of each.

    An ngspice error raises, or with keep_errors stands in that job's place while the other
    jobs run on.
    """
    results = [None] * len(jobs)
    pending = list(enumerate(jobs))
    running = []
    try:
        while pending or running:
            while pending and len(running) < 2:
                index, (deck, workdir, name) = pending.pop(0)
                running.append((index, start_deck(deck, workdir, name)))
            index, job = running.pop(0)
            try:
                results[index] = finish_deck(job)
            except spice.SimulationError as error:
                if not keep_errors:
                    raise
                results[index] = error
    finally:
        for _, job in running:
            job["proc"].kill()
            job["proc"].wait()
            job["log"].close()
    return results


def settling_result(result, make_deck, plan, workdir):
    """The settling run's (log, cpu, wall) and the run_plan settings that it ran with.

    Coarser limits stopped some runs at "timestep too small" (10 ps with gear integration, 6 ps
    on the transistor run), where 3 ps never has, so a run that stops there at a coarser limit
    than MAX_STEP_PS is run again at MAX_STEP_PS from make_deck(settings). Any other error
    raises.
    """
    if not isinstance(result, Exception):
        return result, plan
    if not TOO_SMALL.search(str(result)) or plan["max_step_ps"] <= MAX_STEP_PS:
        raise result
    say(f"settling run stopped at \"timestep too small\" with a {plan['max_step_ps']:g} ps "
        f"limit; running it again at {MAX_STEP_PS:g} ps")
    plan = dict(plan, max_step_ps=MAX_STEP_PS)
    (again,) = run_side_by_side([(make_deck(plan), workdir, "settling")])
    return again, plan


def placement(log):
    """Times that the control section printed when it placed the reference, in seconds."""
    match = re.search(r"placement: now (\S+) divided (\S+) buffered (\S+) delay (\S+)", log)
    if not match:
        raise LoopError("the run never placed its reference")
    values = [float(value) for value in match.groups()]
    result = dict(zip(("stop", "divided", "buffered", "delay"), values))
    lock = re.search(r"lock: (\S+)", log)
    result["lock"] = float(lock.group(1)) if lock else None
    return result


# Waveform readings

def bus(wave, names, when, vdd):
    value = 0
    for bit, name in enumerate(names):
        level = np.interp(when, wave["time"], wave[f"v({name})"])
        value |= int(level > vdd / 2) << bit
    return value


def cycles_of(wave, vdd, first_reference):
    """Per reference edge from first_reference on: edge time, phase error, TDC code, codes."""
    t = wave["time"]
    refs = measure.crossings(t, wave["v(clk_ref)"], vdd / 2)
    divs = measure.crossings(t, wave["v(xcore.div)"], vdd / 2)
    refs = refs[(refs >= first_reference) & (refs < t[-1] - READ_AFTER - 0.2e-9)]
    if len(refs) == 0:
        raise LoopError("no reference edge in the run")
    rows = []
    for edge in refs:
        after = edge + READ_AFTER
        nearest = divs[np.argmin(np.abs(divs - edge))] if len(divs) else math.nan
        error = nearest - edge if abs(nearest - edge) < PERIOD / 2 else math.nan
        ones = sum(int(np.interp(after, t, wave[f"v(tq{k})"]) > vdd / 2) for k in range(16))
        rows.append({
            "edge": edge,
            "error": error,
            "e": ones - 8,
            "fine": bus(wave, [f"lg_fc{k}" for k in range(7)], after, vdd),
            "band": bus(wave, [f"lg_bc{k}" for k in range(6)], after, vdd),
            "state": bus(wave, [f"lg_st{k}" for k in range(3)], after, vdd),
            "count": bus(wave, [f"cq{k}" for k in range(4)], after, vdd),
            "toggle": bus(wave, ["ctg"], after, vdd),
            "lock": bus(wave, ["lg_lock"], after, vdd),
        })
    return rows


def save_cycles(rows, path):
    """Keep the per-cycle readings of a run beside its waveforms, for the plots."""
    clean = [{key: (None if isinstance(value, float) and math.isnan(value) else float(value)
                    if isinstance(value, float) else int(value))
              for key, value in row.items()} for row in rows]
    Path(path).write_text(json.dumps(clean, indent=1))


def run_plan(osc_period, flop_ps, late, cycles, after_lock=None, seed=None,
             max_step_ps=MAX_STEP_PS):
    """What loop_deck needs to place the reference and end the run, the seed of a run with
    mismatch on, and the run's time-step limit."""
    if late < 0 or not 0 < osc_period < 1e-9 or not 0 < flop_ps < 200:
        raise LoopError(f"cannot place a reference {late * 1e12:.1f} ps late with an osc period "
                        f"of {osc_period * 1e12:.1f} ps and a {flop_ps:.1f} ps flop")
    if not 0 < max_step_ps <= 10:
        raise LoopError(f"a {max_step_ps} ps time-step limit is outside 0 to 10 ps")
    return {"osc_period": osc_period, "flop": flop_ps * 1e-12, "late": late, "cycles": cycles,
            "after_lock": after_lock, "seed": seed, "max_step_ps": float(max_step_ps)}


def read_run(ctx, workdir, name, log, cpu, wall):
    """Waveforms, per-cycle rows and costs of a finished loop run."""
    wave = spice.read_raw(workdir / f"{name}.raw")
    placed = placement(log)
    rows = cycles_of(wave, ctx.vdd, placed["delay"])
    save_cycles(rows, workdir / "cycles.json")
    points = len(wave["time"])
    say(f"{name}: {cpu:.0f} s CPU, {wall:.0f} s wall for {points} time points, "
        f"{len(rows)} reference cycles")
    return wave, rows, {"cpu": cpu, "wall": wall, "points": points, "stop": wave["time"][-1],
                        "placement": placed}


# Figures

def settling_figures(rows, wave, vdd, step):
    errors = np.array([row["error"] for row in rows])
    if not any(row["state"] == TRACK for row in rows):
        raise LoopError("the logic never entered TRACK")
    cycle, fell = measure.lock_rise(wave["time"], wave["v(lg_lock)"],
                                    [row["edge"] for row in rows], vdd)
    tail = errors[-10:]
    if np.any(np.isnan(tail)):
        raise LoopError("a divided edge is missing in the last ten cycles")
    quiet = measure.settled(errors, step)
    locked = cycle is not None and not fell and rows[-1]["lock"] == 1 and quiet
    return {"locked": int(locked), "lock_cycle": cycle, "settled": int(quiet),
            "static_phase_error": float(np.mean(tail)), "errors": errors}


def correction_sign(rows, first_track):
    """Whether the first TRACK cycle with |e| of 2 or more moves the fine code against e."""
    for before, after in zip(rows[first_track:], rows[first_track + 1:]):
        if before["state"] == TRACK and after["state"] == TRACK and abs(before["e"]) >= 2:
            say(f"transistor run: e = {before['e']:+d} moved fine {before['fine']} to "
                f"{after['fine']}")
            return (after["fine"] - before["fine"]) * before["e"] < 0
    raise LoopError("no TDC error of 2 or more in TRACK, so the correction sign is not shown")


def step_settles(errors, window=WINDOW, last=3, falls_at=LOCK_FALLS_AT):
    """Whether a phase step is pulled in: every TRACK cycle stays inside the range where lock
    does not fall, and the last cycles read inside the lock window.

    The start is a step of several TDC codes, so the early cycles lie outside the lock window
    by design; the check is that the loop brings the error back into it within the run.
    """
    errors = [int(e) for e in errors]
    if len(errors) < last + 1:
        raise LoopError(f"{len(errors)} TRACK cycles cannot show the step settle")
    inside = all(abs(e) < falls_at for e in errors)
    return inside and all(abs(e) <= window for e in errors[-last:])


def transistor_figures(rows, wave, vdd, first_track):
    """Count, correction sign, step response, power and spur of the transistor run."""
    track = rows[first_track:]
    if len(track) < 4:
        raise LoopError(f"only {len(track)} TRACK cycles in the transistor run")

    # Check the count of every period the logic reads
    states = [row["count"] for row in track]
    toggles = [row["toggle"] for row in track]
    excess = divider.count_excess(states, toggles, M)
    # Count ck2 rising edges between divided edges: in lock a ck2 rising edge sits within a
    # few picoseconds of each reference edge, so a count between reference edges would read
    # 12 or 14 as that edge wanders across, while the divided edge follows ck2 by a fixed delay.
    ck2 = measure.crossings(wave["time"], wave["v(xcore.ck2)"], vdd / 2)
    divs = measure.crossings(wave["time"], wave["v(xcore.div)"], vdd / 2)
    divs = divs[(divs > track[0]["edge"] - PERIOD / 2) & (divs < track[-1]["edge"] + PERIOD / 2)]
    per_period = [int(np.count_nonzero((ck2 > a) & (ck2 <= b))) for a, b in zip(divs, divs[1:])]
    if len(per_period) < len(track) - 2:
        raise LoopError(f"{len(divs)} divided edges over {len(track)} TRACK cycles")
    count_ok = all(x == 0 for x in excess) and all(c == M for c in per_period)

    sign_ok = correction_sign(rows, first_track)
    settles = step_settles([row["e"] for row in track])

    # Read power and spur over the TRACK cycles
    start, stop = track[0]["edge"], track[-1]["edge"]
    parts = {name: measure.power(wave["time"], wave[f"i({name})"], vdd, start, stop)
             for name in SUPPLIES}
    out = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2)
    out = out[(out >= start) & (out <= stop)]
    updates = [row["edge"] for row in track]
    return {"count_ok": int(count_ok), "sign_ok": int(sign_ok), "settles": int(settles),
            "excess": excess, "per_period": per_period, "power": sum(parts.values()),
            "parts": parts, "spur": measure.spur_dbc(out, REFERENCE_HZ, updates)}


def cpu_now():
    """CPU seconds of this process and every simulation it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def cpu_since(start):
    return cpu_now() - start


def first_track_index(rows):
    for k, row in enumerate(rows):
        if row["state"] == TRACK:
            return k
    raise LoopError("the logic never entered TRACK")


# Bench

def settling_params(blocks):
    """pll_core_settling parameters from this corner's block measurements."""
    fit = blocks["dco"]
    ring = behavioural.ring_params(fit["params"], fit["band"], fit["fine"], DCO_START)
    divider_set = behavioural.divider_params(blocks["divider"]["timing"], M,
                                             cref_ff=blocks["flop"]["ckr_farad"] * 1e15)
    return behavioural.core_params(ring, divider_set), ring


def start_lateness(tdc_result, code, least=0.0):
    """Divided-edge lateness in seconds that a run starts from, from the TDC bench's 8-to-9
    boundary and step: the middle of the part of a TDC code above 8 that lies at least `least`
    TDC steps late.

    Code 14 begins about 5.5 steps late, so its middle can fall under the model comparison's
    least step. A code with less than a fifth of a step above `least` is refused.
    """
    if code < 9:
        raise LoopError(f"code {code} does not lie above code 8")
    step = behavioural._number("TDC step", tdc_result["step_ps"])
    if not step > 0:
        raise LoopError(f"a TDC step of {step} ps is not positive")
    high = behavioural._number("8-to-9 boundary", tdc_result["skew_8_9_ps"]) + (code - 8) * step
    low = max(high - step, least * step)
    if high - low < 0.2 * step:
        raise LoopError(f"code {code} ends {high:.1f} ps late, under a fifth of a step past "
                        f"{least} TDC steps ({least * step:.1f} ps)")
    return 0.5 * (low + high) * 1e-12


def transistor_start(tdc_result, least=agreement.LEAST_STEP):
    """The first code from TRANSISTOR_START_CODE to TRANSISTOR_LAST_CODE whose start lateness
    clears `least` TDC steps, and that lateness in seconds."""
    refused = []
    for code in range(TRANSISTOR_START_CODE, TRANSISTOR_LAST_CODE + 1):
        try:
            return code, start_lateness(tdc_result, code, least)
        except LoopError as error:
            refused.append(str(error))
    raise LoopError(f"no code from {TRANSISTOR_START_CODE} to {TRANSISTOR_LAST_CODE} starts "
                    f"the transistor run: {'; '.join(refused)}")


def settling_lateness(tdc_result, code=SETTLING_START_CODE):
    """Divided-edge lateness in seconds that the settling run starts from: a quarter of a TDC
    step into code, from the TDC bench's 8-to-9 boundary and step."""
    if not 9 <= code <= 8 + WINDOW:
        raise LoopError(f"code {code} is not a late code inside the lock window")
    step = behavioural._number("TDC step", tdc_result["step_ps"])
    if not step > 0:
        raise LoopError(f"a TDC step of {step} ps is not positive")
    skew = behavioural._number("8-to-9 boundary", tdc_result["skew_8_9_ps"])
    return (skew + (code - 9 + 0.25) * step) * 1e-12


def block_record(blocks):
    """The block figures that the loop's model takes, as plain numbers."""
    fit, tdc_result, div = blocks["dco"], blocks["tdc"], blocks["divider"]
    return {
        "dco": {"period": dict(fit["params"]), "band": fit["band"], "fine": fit["fine"],
                "frequency_hz": fit["frequency_hz"], "fine_lsb_hz": fit["lsb_hz"],
                "band_step_lsb": fit["band_step_lsb"], "fit_residual_hz": fit["residual_hz"]},
        "tdc": {"step_ps": tdc_result["step_ps"], "skew_7_8_ps": tdc_result["skew_7_8_ps"],
                "skew_8_9_ps": tdc_result["skew_8_9_ps"], "offset_ps": tdc_result["offset_ps"]},
        "divider": {"m": M, "delay_ps": div["delay_ps"], "s_lock": div["s_lock"],
                    "timing_ps": dict(div["timing"])},
    }


def step_record(blocks, rows, first_track, band, fine, late, code=TRANSISTOR_START_CODE):
    """The transistor run's phase-step response with its start and the block figures.

    errors_ps holds the divided-minus-reference error at every reference edge from reset
    release, late positive, and the step is the first of them; codes holds the TDC error e,
    fine the fine code and states the sequencer state read at the same edges, and
    first_track the first edge in TRACK. placed_ps is the lateness the run was placed with.
    """
    step = blocks["tdc"]["step_ps"]
    errors = [None if math.isnan(row["error"]) else row["error"] * 1e12 for row in rows]
    if not errors or errors[0] is None:
        raise LoopError("the first reference edge has no divided edge near it")
    return {
        "start": {"band": band, "fine": fine, "step_ps": errors[0],
                  "step_codes": errors[0] / step, "placed_ps": late * 1e12,
                  "code": code},
        "errors_ps": errors,
        "codes": [row["e"] for row in rows],
        "fine": [row["fine"] for row in rows],
        "states": [row["state"] for row in rows],
        "first_track": first_track,
        "period_s": PERIOD,
        "blocks": block_record(blocks),
    }


def model_measurements(ctx, blocks):
    """The loop bench's block measurements in the form the model comparison takes."""
    fit, div = blocks["dco"], blocks["divider"]
    return {"temperature": ctx.temp,
            "dco": {"codes": [list(code) for code in fit["measured"]["codes"]],
                    "frequencies": list(fit["measured"]["frequencies_hz"])},
            "tdc": blocks["tdc"],
            "divider": {"delay_ps": div["delay_ps"], "ck2_delay_ps": div["timing"]["ck2_rise"],
                        "s_lock": div["s_lock"]}}


def compare_with_model(ctx, blocks, record, workdir):
    """model_error_pct of the model started as the transistor run was, over its edges."""
    edges = record["errors_ps"][:TRANSISTOR_EDGES]
    if len(edges) < TRANSISTOR_EDGES:
        raise LoopError(f"the transistor run holds {len(edges)} reference edges, "
                        f"{TRANSISTOR_EDGES} needed")
    errors = [math.nan if value is None else value * 1e-12 for value in edges]
    start = {"band": record["start"]["band"], "fine": record["start"]["fine"], "n": N}
    return agreement.model_error(model_measurements(ctx, blocks), start, errors, workdir)


def two_run(ctx, workdir):
    start_cpu, start_wall = cpu_now(), time.time()
    blocks = measure_blocks(ctx, workdir)
    fit, tdc_result, div = blocks["dco"], blocks["tdc"], blocks["divider"]
    slow, fast = blocks["direction"]
    band, fine = fit["band"], fit["fine"]

    # Settling run on the behavioural oscillator and dividers, beside the transistor run
    params, ring = settling_params(blocks)
    settling_dir, transistor_dir = workdir / "settling", workdir / "transistor"
    settling_plan = run_plan(behavioural.ring_period(ring, band, fine), blocks["flop"]["flop_ps"],
                             settling_lateness(tdc_result), SETTLING_CYCLES,
                             after_lock=SETTLING_AFTER_LOCK, max_step_ps=SETTLING_MAX_STEP_PS)

    def settling_deck_of(plan):
        deck = loop_deck(ctx, "settling", band, fine, plan, "settling.raw", params)
        check_settling_deck(deck)
        return deck

    # Start the transistor run from the same preset code, a step of several TDC codes
    start_code, late = transistor_start(tdc_result)
    say(f"transistor run: starts in TDC code {start_code}, {late * 1e12:.1f} ps late"
        + ("" if start_code == TRANSISTOR_START_CODE else
           f", since code {TRANSISTOR_START_CODE} ends under a fifth of a step past "
           f"{agreement.LEAST_STEP:g} TDC steps"))
    transistor_plan = run_plan(float(behavioural.dco_period(fit["params"], band, fine)),
                               blocks["flop"]["flop_ps"], late, TRANSISTOR_EDGES)
    transistor_deck = loop_deck(ctx, "transistor", band, fine, transistor_plan, "transistor.raw")
    say(f"settling and transistor runs side by side from band {band} fine {fine}")
    results = run_side_by_side([(settling_deck_of(settling_plan), settling_dir, "settling"),
                                (transistor_deck, transistor_dir, "transistor")],
                               keep_errors=True)
    if isinstance(results[1], Exception):
        raise results[1]
    results[0], settling_plan = settling_result(results[0], settling_deck_of, settling_plan,
                                                settling_dir)

    # Read the settling run
    wave, rows, settle_cost = read_run(ctx, settling_dir, "settling", *results[0])
    settle = settling_figures(rows, wave, ctx.vdd, tdc_result["step_ps"] * 1e-12)
    final = rows[-1]
    say(f"settling run: lock at cycle {settle['lock_cycle']}, last band {final['band']} "
        f"fine {final['fine']}, static phase error {settle['static_phase_error'] * 1e12:.2f} ps")
    say(f"settling run: phase errors {[round(float(e) * 1e12, 1) for e in settle['errors']]}")

    # Read the transistor run
    wave, rows, tr_cost = read_run(ctx, transistor_dir, "transistor", *results[1])
    first = first_track_index(rows)
    tr = transistor_figures(rows, wave, ctx.vdd, first)
    record = step_record(blocks, rows, first, band, fine, late, start_code)
    (transistor_dir / "step_response.json").write_text(json.dumps(record, indent=1))
    say(f"transistor run: excess {tr['excess']}, ck2 per period {tr['per_period']}, "
        f"TDC errors {[row['e'] for row in rows]}, fine {[row['fine'] for row in rows]}")
    say(f"transistor run: phase errors {[round(float(e), 1) for e in record['errors_ps'] if e is not None]}")

    # Compare the model with the transistor run
    model_cpu = cpu_now()
    model = compare_with_model(ctx, blocks, record, transistor_dir / "model")
    model_cpu = cpu_since(model_cpu)
    record["model"] = {"errors_ps": [value * 1e12 for value in model["model_errors_s"]],
                       "model_error_pct": model["model_error_pct"],
                       "worst_cycle": model["worst_cycle"]}
    (transistor_dir / "step_response.json").write_text(json.dumps(record, indent=1))
    say(f"model: phase errors {[round(e, 1) for e in record['model']['errors_ps']]}, "
        f"{model_cpu:.0f} s CPU")

    locked = settle["locked"] and tr["count_ok"] and tr["sign_ok"] and tr["settles"]
    step_cpu = tr_cost["cpu"] / tr_cost["points"]
    full_minutes = step_cpu * tr_cost["points"] / tr_cost["stop"] * (
        FULL_CYCLES * PERIOD + 3e-9) / 60

    note("two-run form: the settling run has the DCO, div2, divcount and the ckr and capture "
         "flops behavioural, fitted at this corner, with ref_buffer, the TDC and the divided-edge "
         "flop on transistors and no output buffer; the transistor run has every block on "
         f"transistors for {TRANSISTOR_EDGES} reference edges from reset release and a phase "
         "step, the two side by side")
    note("locked: settling run lock and settling, transistor run count, sign and step settling")
    report("locked", locked)
    note("settling run")
    report("lock_cycle", settle["lock_cycle"] if settle["lock_cycle"] is not None else -1)
    report("settled", settle["settled"])
    report("static_phase_error_ps", abs(settle["static_phase_error"]) * 1e12)
    report("static_phase_error_signed_ps", settle["static_phase_error"] * 1e12)
    report("settling_start_error_ps", start_error(settle["errors"]))
    report("settling_cycles", len(settle["errors"]))
    report("settling_max_step_ps", settling_plan["max_step_ps"])
    report("settling_cpu_s", settle_cost["cpu"])
    report("settling_wall_s", settle_cost["wall"])
    note("transistor run")
    report("ref_spur_dbc", tr["spur"])
    report("power_mw", tr["power"] * 1e3)
    for name, value in tr["parts"].items():
        report(f"power_{name[1:]}_mw", value * 1e3)
    report("count_ok", tr["count_ok"])
    report("correction_sign_ok", tr["sign_ok"])
    note("step_settles: |e| below 7 in every TRACK cycle and at most 2 in the last three")
    report("step_settles", tr["settles"])
    report("transistor_step_ps", record["start"]["step_ps"])
    report("transistor_step_codes", record["start"]["step_codes"])
    report("transistor_cycles", len(rows) - first)
    report("transistor_cpu_s", tr_cost["cpu"])
    report("transistor_wall_s", tr_cost["wall"])
    report("transistor_step_ms", step_cpu * 1e3)
    report("full_run_estimate_min", full_minutes)
    note(f"model agreement: the model on this corner's block measurements, started as the "
         f"transistor run was, over its {TRANSISTOR_EDGES} edges")
    report("model_error_pct", model["model_error_pct"])
    report("model_worst_cycle", model["worst_cycle"])
    report("model_fit_residual_khz", model["dco_fit_residual_hz"] / 1e3)
    report("model_cpu_s", model_cpu)
    note("block measurements")
    report("preset_band", band)
    report("preset_fine", fine)
    report("fine_lsb_mhz", fit["lsb_hz"] / 1e6)
    report("band_step_lsb", fit["band_step_lsb"])
    report("dco_fit_residual_khz", fit["residual_hz"] / 1e3)
    report("tdc_step_ps", tdc_result["step_ps"])
    report("tdc_skew_7_8_ps", tdc_result["skew_7_8_ps"])
    report("tdc_skew_8_9_ps", tdc_result["skew_8_9_ps"])
    report("tdc_word_settle_ps", tdc_result["word_settle_ps"])
    report("tdc_word_change_ps", tdc_result["word_change_ps"])
    report("divider_delay_ps", div["delay_ps"])
    report("s_lock", div["s_lock"])
    report("count_excess_slow", slow)
    report("count_excess_fast", fast)
    note(f"count excess: the divider run at the preset code with M = {M - 1} and then {M + 1}")
    for name, value in blocks["cpu"].items():
        report(f"{name}_cpu_s", value)
    report("wall_s", time.time() - start_wall)
    report("cpu_s", cpu_since(start_cpu))


def start_error(errors):
    """The first phase error of a run in ps; a run whose first cycle has none fails."""
    if math.isnan(errors[0]):
        raise LoopError("the first cycle of a run has no divided edge near its reference")
    return float(errors[0]) * 1e12


def full_run(ctx, workdir):
    start_cpu, start_wall = cpu_now(), time.time()
    fit = measure_dco(ctx, workdir / "dco")
    tdc_result = tdc.measure(ctx, workdir / "tdc", maxstep_ps=MAX_STEP_PS)
    div = measure_divider(ctx, workdir / "divider", fit, direction=False)
    flop = flop_bench(ctx, workdir / "divider", div["timing"])
    plan = run_plan(float(behavioural.dco_period(fit["params"], fit["band"], fit["fine"])),
                    flop["flop_ps"], FULL_LATE, FULL_CYCLES)
    deck = loop_deck(ctx, "transistor", fit["band"], fit["fine"], plan, "full.raw")
    (result,) = run_side_by_side([(deck, workdir / "full", "full")])
    wave, rows, cost = read_run(ctx, workdir / "full", "full", *result)
    settle = settling_figures(rows, wave, ctx.vdd, tdc_result["step_ps"] * 1e-12)
    tail = rows[-16:]
    start, stop = tail[0]["edge"], tail[-1]["edge"]
    out = measure.crossings(wave["time"], wave["v(clk_out)"], ctx.vdd / 2)
    out = out[(out >= start) & (out <= stop)]
    parts = {name: measure.power(wave["time"], wave[f"i({name})"], ctx.vdd, start, stop)
             for name in SUPPLIES}
    note(f"full run: every block on transistors, the logic in d_cosim, {FULL_CYCLES} "
         "reference cycles")
    report("locked", settle["locked"])
    report("lock_cycle", settle["lock_cycle"] if settle["lock_cycle"] is not None else -1)
    report("settled", settle["settled"])
    report("static_phase_error_ps", abs(settle["static_phase_error"]) * 1e12)
    report("static_phase_error_signed_ps", settle["static_phase_error"] * 1e12)
    report("ref_spur_dbc", measure.spur_dbc(out, REFERENCE_HZ, [row["edge"] for row in tail]))
    report("power_mw", sum(parts.values()) * 1e3)
    report("full_cycles", FULL_CYCLES)
    report("transistor_step_ms", cost["cpu"] / cost["points"] * 1e3)
    report("wall_s", time.time() - start_wall)
    report("cpu_s", cpu_since(start_cpu))
    say(f"phase errors {[round(row['error'] * 1e12, 1) for row in rows]}")
    say(f"fine codes {[row['fine'] for row in rows]}")


def swap_runs(ctx, workdir, cycles=SWAP_CYCLES):
    """The settling run, then the same with the divider chain swapped to transistors."""
    blocks = measure_blocks(ctx, workdir)
    fit, tdc_result, div = blocks["dco"], blocks["tdc"], blocks["divider"]
    band, fine = fit["band"], fit["fine"]
    params, ring = settling_params(blocks)
    swap = {key: value for key, value in params.items() if key.startswith("dco_")}
    swap["dco_edge"] = 10e-12
    period = behavioural.ring_period(ring, band, fine)
    runs = [("swap1", "settling", params), ("swap2", "swap", swap)]
    jobs = []
    for name, kind, core in runs:
        plan = run_plan(period, blocks["flop"]["flop_ps"], settling_lateness(tdc_result),
                        cycles)
        jobs.append((loop_deck(ctx, kind, band, fine, plan, f"{name}.raw", core),
                     workdir / name, name))
    results = run_side_by_side(jobs)
    for index, ((name, kind, *_), result) in enumerate(zip(runs, results), 1):
        wave, rows, cost = read_run(ctx, workdir / name, name, *result)
        figures = settling_figures(rows, wave, ctx.vdd, tdc_result["step_ps"] * 1e-12)
        behavioural_blocks = "dco, div2, divcount, ckr and captures" if kind == "settling" else "dco"
        note(f"swap {index}: {behavioural_blocks} behavioural, the rest on transistors")
        report(f"swap{index}_locked", figures["locked"])
        report(f"swap{index}_lock_cycle",
               figures["lock_cycle"] if figures["lock_cycle"] is not None else -1)
        report(f"swap{index}_static_phase_error_ps", figures["static_phase_error"] * 1e12)
        report(f"swap{index}_cpu_s", cost["cpu"])
        say(f"{name}: phase errors {[round(float(row['error']) * 1e12, 1) for row in rows]}")


def seed_run(ctx, workdir, seed):
    """The settling run alone with mismatch on at one seed.

    The TDC is measured at the same seed, where it draws the device offsets that it draws
    in the settling core, so that the run starts a quarter step into its own code 10.
    """
    start_cpu, start_wall = cpu_now(), time.time()
    fit = measure_dco(ctx, workdir / "dco")
    tdc_result = tdc.measure(ctx, workdir / "tdc", maxstep_ps=MAX_STEP_PS, mismatch=1, seed=seed)
    div = measure_divider(ctx, workdir / "divider", fit, direction=False)
    flop = flop_bench(ctx, workdir / "divider", div["timing"])
    params, ring = settling_params({"dco": fit, "divider": div, "flop": flop})
    band, fine = fit["band"], fit["fine"]
    plan = run_plan(behavioural.ring_period(ring, band, fine), flop["flop_ps"],
                    settling_lateness(tdc_result), SETTLING_CYCLES,
                    after_lock=SETTLING_AFTER_LOCK, seed=seed, max_step_ps=SETTLING_MAX_STEP_PS)

    def deck_of(plan):
        deck = loop_deck(ctx, "settling", band, fine, plan, "settling.raw", params)
        check_settling_deck(deck)
        return deck

    (result,) = run_side_by_side([(deck_of(plan), workdir / "settling", "settling")],
                                 keep_errors=True)
    result, plan = settling_result(result, deck_of, plan, workdir / "settling")
    wave, rows, cost = read_run(ctx, workdir / "settling", "settling", *result)
    settle = settling_figures(rows, wave, ctx.vdd, tdc_result["step_ps"] * 1e-12)
    note(f"settling run at seed {seed}: ref_buffer, the TDC and the divided-edge flop on "
         "transistors with delvtrand from sigma_vt/sqrt(nfin), the DCO and dividers behavioural "
         "and fitted on nominal devices")
    report("seed", seed)
    report("locked", settle["locked"])
    report("lock_cycle", settle["lock_cycle"] if settle["lock_cycle"] is not None else -1)
    report("static_phase_error_ps", abs(settle["static_phase_error"]) * 1e12)
    report("static_phase_error_signed_ps", settle["static_phase_error"] * 1e12)
    report("tdc_skew_7_8_ps", tdc_result["skew_7_8_ps"])
    report("tdc_skew_8_9_ps", tdc_result["skew_8_9_ps"])
    report("tdc_code8_centre_ps", tdc_result["offset_ps"])
    report("settling_cycles", len(settle["errors"]))
    report("settling_max_step_ps", plan["max_step_ps"])
    report("settling_cpu_s", cost["cpu"])
    report("wall_s", time.time() - start_wall)
    report("cpu_s", cpu_since(start_cpu))
    say(f"phase errors {[round(float(e) * 1e12, 1) for e in settle['errors']]}")


def main(argv=None):
    # Keep stdout for figures; the block modules report their progress there too
    with contextlib.redirect_stdout(sys.stderr):
        return run(argv)


def run(argv=None):
    parser = argparse.ArgumentParser(description="SITAD closed-loop bench")
    parser.add_argument("--corner", help="corner to run outside signoff (tt, ss, ff)")
    parser.add_argument("--full", action="store_true",
                        help=f"run all {FULL_CYCLES} cycles on transistors")
    parser.add_argument("--swap", action="store_true",
                        help="swap the divider chain to transistors after the settling run")
    parser.add_argument("--seed", type=int,
                        help="run the settling run alone with mismatch on at this seed")
    parser.add_argument("--workdir", help="run folder outside signoff")
    args = parser.parse_args(argv)
    ctx = spice.Context(args.corner, workdir=args.workdir)
    mode = ("loop_full" if args.full else "loop_swap" if args.swap
            else f"loop_seed{args.seed}" if args.seed is not None else "loop")
    workdir = Path(ctx.workdir) / mode
    say(f"corner {ctx.corner}, run folder {workdir}")
    if args.full:
        full_run(ctx, workdir)
    elif args.swap:
        swap_runs(ctx, workdir)
    elif args.seed is not None:
        seed_run(ctx, workdir, args.seed)
    else:
        two_run(ctx, workdir)
    report_work()
    return 0


if __name__ == "__main__":
    sys.exit(main())
