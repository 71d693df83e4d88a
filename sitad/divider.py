"""Divider chain decks, edge timing and the counter measurements."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from sitad import cosim_map, spice
from sitad.measure import MeasurementError, checked

REFERENCE_HZ = 250e6
M_VALUES = (11, 12, 13, 14)
CELLS = ["div2", "divcount", "retime_ff"]

# Sources and loads
OSC_EDGE = 12e-12
OSC_OHMS = 1e3
REF_EDGE = 18e-12
REF_OHMS = 1e3
BRIDGE_OHMS = 2.4e3
LOGIC_LOAD = cosim_map.LOGIC_INPUT_FF * 1e-15  # each capture drives one logic input
STOP_LOAD = 2e-15
RAMP_END = 110e-12
START = 300e-12
STEP = 1e-12
M_EDGE = 20e-12
CAPTURE_READ = 1.2e-9  # the logic's input budget for the captures, from the reference edge
SWITCH_MARGIN = 0.1e-9

# Thresholds on logic waveforms, as fractions of the supply
LOW, HIGH = 0.3, 0.7
SETTLED = 0.15

TESTBENCH = spice.ROOT / "tests" / "rtl" / "tb_divider_sequence.sv"
COUNT_RTL = spice.ROOT / "rtl" / "sitad_count.sv"


def condition_context(name, workdir):
    """Build a Context for a corner or one of its crossings, with the divider cells only."""
    return spice.condition_context(name, workdir, CELLS)


# Decks

def _ramp(level):
    return f"pwl(0 0 10p 0 {RAMP_END * 1e12:.0f}p {level})"


def _pulse(high, first, frequency, edge, inverted=False):
    """PULSE text whose first mid-level crossing at the source is at first."""
    period = 1 / frequency
    low, top = (high, 0) if inverted else (0, high)
    return (f"pulse({low} {top} {first - edge / 2:.6e} {edge:.3e} {edge:.3e} "
            f"{period / 2 - edge:.6e} {period:.6e})")


def _reference_pwl(high, edges):
    """PWL text of a reference that crosses mid-level rising at each of edges.

    Each pulse stays high for half a reference period, or for half the time to the next edge
    where that comes sooner, so that the ckr flop sees every edge fall before the next.
    """
    edges = [float(edge) for edge in edges]
    if not edges or edges[0] <= REF_EDGE or np.any(np.diff(edges) <= 4 * REF_EDGE):
        raise ValueError("reference edges must be positive and increasing")
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        spacing = edges[index + 1] - edge if index + 1 < len(edges) else np.inf
        width = min(0.5 / REFERENCE_HZ, spacing / 2)
        points += [(edge - REF_EDGE / 2, 0.0), (edge + REF_EDGE / 2, high),
                   (edge + width - REF_EDGE / 2, high), (edge + width + REF_EDGE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def _ratio_levels(vdd, m, steps):
    """Source text of each M bit, ramped up with the supply and moved at each step."""
    times = [time for time, _ in steps]
    if any(time <= RAMP_END for time in times) or np.any(np.diff(times) <= M_EDGE):
        raise ValueError("M steps must follow the supply ramp in order")
    for _, new in steps:
        _check_m(new)
    texts = []
    for bit in range(4):
        level = (m >> bit) & 1
        points = [(0.0, 0), (10e-12, 0), (RAMP_END, level)]
        for time, new in steps:
            if (new >> bit) & 1 != level:
                points += [(time, level), (time + M_EDGE, (new >> bit) & 1)]
                level = (new >> bit) & 1
        if len(points) == 3 and not level:
            texts.append("0")
        elif len(points) == 3:
            texts.append(_ramp(vdd))
        else:
            texts.append("pwl(" + " ".join(f"{t:.6e} {vdd * v:g}" for t, v in points) + ")")
    return texts


def chain_deck(ctx, m, t_stop, f_osc=None, osc_text=None, f_ck2=None, ref_first=None,
               captures=True, raw="chain.raw", wire_scale=None, mismatch=0, initial_state=None,
               max_step=STEP, ref_edges=None, m_steps=()):
    """Deck of div2, divcount, the div and ckr flops and the five captures.

    The chain is clocked by one of: a PULSE osc at f_osc, osc_text (a deck fragment that
    drives node osc, such as the DCO with its supply and codes), or ck2 and ck2b sources at
    f_ck2 with div2 left out. clk_ref runs at 250 MHz from ref_first on, or rises at each of
    ref_edges (see _reference_pwl); without either it stays low. M starts at m and moves to
    each (time, m) of m_steps. The divider supply ramps up from 0 V, so every node starts
    settled. With initial_state the supply is on from the start and the counter flops start
    in that state instead.
    """
    if m not in M_VALUES:
        raise ValueError(f"M = {m} is outside {M_VALUES}")
    if sum(x is not None for x in (f_osc, osc_text, f_ck2)) != 1:
        raise ValueError("give exactly one of f_osc, osc_text and f_ck2")
    if ref_first is not None and ref_edges is not None:
        raise ValueError("give ref_first or ref_edges, not both")
    vdd = ctx.vdd
    lines = ["* Divider chain", ctx.header.rstrip("\n")]
    for name, value in (("mismatch", mismatch), ("wire_scale", spice.wire_scale(wire_scale))):
        if not re.search(rf"^\.param {name}=", ctx.header, re.M):
            lines.append(f".param {name}={value}")
    lines += [ctx.netlist.rstrip("\n"), ""]

    supply = _ramp(vdd) if initial_state is None else f"{vdd}"
    lines += ["* Supply", f"Vdiv vdd_div 0 {supply}", ""]

    lines.append("* Clock")
    if f_osc is not None:
        lines += [f"Vosc osc_source 0 {_pulse(vdd, START, f_osc, OSC_EDGE)}",
                  f"Rosc osc_source osc {OSC_OHMS:g}"]
    elif osc_text is not None:
        lines.append(osc_text.rstrip("\n"))
    else:
        lines += [f"Vck2 ck2_source 0 {_pulse(vdd, START, f_ck2, OSC_EDGE)}",
                  f"Rck2 ck2_source ck2 {OSC_OHMS:g}",
                  f"Vck2b ck2b_source 0 {_pulse(vdd, START, f_ck2, OSC_EDGE, inverted=True)}",
                  f"Rck2b ck2b_source ck2b {OSC_OHMS:g}"]
    lines.append("")

    lines.append("* Reference")
    if ref_edges is not None:
        lines.append(f"Vref ref_source 0 {_reference_pwl(vdd, ref_edges)}")
    elif ref_first is not None:
        lines.append(f"Vref ref_source 0 {_pulse(vdd, ref_first, REFERENCE_HZ, REF_EDGE)}")
    else:
        lines.append("Vref ref_source 0 0")
    lines += [f"Rref ref_source clk_ref {REF_OHMS:g}", ""]

    lines.append("* Division ratio bridges")
    for bit, level in enumerate(_ratio_levels(vdd, m, m_steps)):
        lines += [f"Vm{bit} m{bit}_source 0 {level}", f"Rm{bit} m{bit}_source m{bit} {BRIDGE_OHMS:g}"]
    lines.append("")

    lines.append("* Divider")
    if f_ck2 is None:
        lines.append("xdiv2 vdd_div 0 osc ck2 ck2b div2")
    lines += ["xcount vdd_div 0 ck2 m0 m1 m2 m3 tc q0 q1 q2 q3 tg divcount",
              "xrediv vdd_div 0 tc ck2 div retime_ff",
              "xreckr vdd_div 0 clk_ref ck2b ckr retime_ff", ""]
    if captures:
        lines.append("* Captures")
        for index, name in enumerate(("q0", "q1", "q2", "q3", "tg")):
            out = "ctg" if name == "tg" else f"cq{index}"
            lines += [f"xcap{name} vdd_div 0 {name} ckr {out} retime_ff",
                      f"Cload{name} {out} 0 {LOGIC_LOAD:g}"]
        lines.append("")

    if initial_state is not None:
        if not 0 <= initial_state <= 15:
            raise ValueError(f"initial state {initial_state} is outside 0..15")
        lines.append("* Start state")
        flops = ["xf0", "xf1", "xf2", "xf3", "xftg"]
        levels = [(initial_state >> bit) & 1 for bit in range(4)] + [0]
        for flop, level in zip(flops, levels):
            lines.append(f".ic v(xcount.{flop}.x)={vdd * level} v(xcount.{flop}.s2)={vdd}")
        lines.append("")

    lines.append("* Loads and wires")
    lines.append(f"Cstop div 0 {STOP_LOAD:g}")
    nets = ["ck2", "ck2b", "tc", "q0", "q1", "q2", "q3", "tg", "div", "ckr"]
    if f_ck2 is None:
        nets.insert(0, "osc")
    lines += [f"Cw{net} {net} 0 {{cwire*cscale*wire_scale}}" for net in nets]
    lines.append("")

    saved = ["ck2", "ck2b", "tc", "q0", "q1", "q2", "q3", "tg", "div", "ckr", "clk_ref"]
    if f_ck2 is None:
        saved.insert(0, "osc")
    if captures:
        saved += ["cq0", "cq1", "cq2", "cq3", "ctg"]
    vectors = " ".join(f"v({net})" for net in saved)
    lines += [".options method=trap", f".tran 1p {t_stop:.6e} 0 {max_step:g} uic", ".control",
              "set filetype=binary", "run", f"write {raw} {vectors} i(vdiv)", "quit", ".endc",
              ".end", ""]
    return "\n".join(lines)


# Waveform reading

def edges(time, values, vdd, rising=True):
    """Mid-supply crossings of a logic waveform that swings from below 30% to above 70%."""
    time, values = checked(time, values)
    if vdd <= 0:
        raise MeasurementError("supply must be positive")
    side = np.where(values < LOW * vdd, -1, np.where(values > HIGH * vdd, 1, 0))
    marked = np.flatnonzero(side)
    if len(marked) < 2:
        return np.array([])
    sides = side[marked]
    mid = vdd / 2
    found = []
    for change in np.flatnonzero(sides[1:] != sides[:-1]):
        if (sides[change + 1] > 0) != rising:
            continue
        start, stop = marked[change], marked[change + 1]
        segment = values[start:stop + 1] - mid
        if rising:
            hits = np.flatnonzero((segment[:-1] < 0) & (segment[1:] >= 0))
        else:
            hits = np.flatnonzero((segment[:-1] > 0) & (segment[1:] <= 0))
        j = start + hits[-1]
        found.append(time[j] + (mid - values[j]) * (time[j + 1] - time[j])
                     / (values[j + 1] - values[j]))
    return np.array(found)


def bit_at(time, values, when, vdd):
    """Logic level of a waveform at one instant; a level that has not settled raises."""
    time, values = checked(time, values)
    if not time[0] <= when <= time[-1]:
        raise MeasurementError(f"{when * 1e9:.3f} ns is outside the waveform")
    level = float(np.interp(when, time, values))
    if level > (1 - SETTLED) * vdd:
        return 1
    if level < SETTLED * vdd:
        return 0
    raise MeasurementError(f"level {level:.3f} V at {when * 1e9:.3f} ns has not settled")


def _wave(wave, net):
    key = f"v({net})"
    if key not in wave:
        raise MeasurementError(f"waveform lacks {key}")
    return wave[key]


def counter_states(wave, vdd, m, t_settle):
    """Counter state, tc and tg after each ck2 rising edge, read half a ck2 period later.

    tc is read halfway from the falling edge to the next rising edge instead, because the
    retiming flop takes it only at that next edge. At ss with doubled wires tc rises about
    124 ps after ck2, at the falling edge itself.

    Returns the rising edge times and a list of (state, tc, tg). A state that is not settled
    at the falling edge, or a sequence that breaks the M, M-1, ..., 1 cycle, raises.
    """
    time = wave["time"]
    rises = edges(time, _wave(wave, "ck2"), vdd, True)
    falls = edges(time, _wave(wave, "ck2"), vdd, False)
    rises = rises[rises > t_settle]
    if len(rises) < 3:
        raise MeasurementError("fewer than three ck2 rising edges after settling")
    readings = []
    for rise, following in zip(rises[:-1], rises[1:]):
        reads = falls[(falls > rise) & (falls < following)]
        if len(reads) != 1:
            raise MeasurementError(f"ck2 edge at {rise * 1e9:.3f} ns has no single falling edge")
        bits = [bit_at(time, _wave(wave, f"q{k}"), reads[0], vdd) for k in range(4)]
        state = sum(bit << k for k, bit in enumerate(bits))
        terminal = bit_at(time, _wave(wave, "tc"), 0.5 * (reads[0] + following), vdd)
        readings.append((state, terminal, bit_at(time, _wave(wave, "tg"), reads[0], vdd)))
    for k, (state, tc, _) in enumerate(readings):
        if not 1 <= state <= m:
            raise MeasurementError(f"state {state} at ck2 edge {k} is outside 1..{m}")
        if tc != (state == 1):
            raise MeasurementError(f"tc is {tc} in state {state}")
    for k in range(1, len(readings)):
        (last, _, tg_last), (now, _, tg_now) = readings[k - 1], readings[k]
        expected = m if last == 1 else last - 1
        if now != expected:
            raise MeasurementError(f"state {last} is followed by {now}, not {expected}")
        if (tg_now != tg_last) != (last == 1):
            raise MeasurementError(f"tg {'moved' if tg_now != tg_last else 'stood'} at the "
                                   f"edge from state {last}")
    return rises[:-1], readings


def analyse_chain(wave, vdd, m, t_settle):
    """Edge timing of the chain after t_settle.

    Every ck2 rising edge must follow exactly two osc rising edges (when osc is present),
    the counter must run its cycle, and each reload edge must give exactly one div rising
    edge within the next ck2 period. Delays are taken from the osc rising edge that makes
    ck2 rise (from the ck2 edge itself without osc).
    """
    time = wave["time"]
    rises, readings = counter_states(wave, vdd, m, t_settle)
    period = float(np.median(np.diff(rises)))
    causes = rises.copy()
    osc_period = period / 2
    if "v(osc)" in wave:
        osc = edges(time, wave["v(osc)"], vdd, True)
        osc_period = float(np.median(np.diff(osc[osc > t_settle])))
        for k in range(1, len(rises)):
            between = osc[(osc > rises[k - 1]) & (osc <= rises[k])]
            if len(between) != 2:
                raise MeasurementError(f"{len(between)} osc edges before the ck2 edge at "
                                       f"{rises[k] * 1e9:.3f} ns, 2 expected")
            causes[k] = between[-1]
        earlier = osc[osc <= rises[0]]
        if len(earlier) == 0:
            raise MeasurementError("no osc edge before the first ck2 edge")
        causes[0] = earlier[-1]
    div = edges(time, _wave(wave, "div"), vdd, True)
    reloads = [k for k in range(1, len(readings)) if readings[k - 1][0] == 1]
    if not reloads:
        raise MeasurementError("no reload edge after settling")
    delays = []
    for k in reloads:
        found = div[(div > rises[k]) & (div < rises[k] + period)]
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} div edges after the reload edge at "
                                   f"{rises[k] * 1e9:.3f} ns, 1 expected")
        delays.append(found[0] - causes[k])
    span = div[(div > rises[1]) & (div < rises[-1] + period)]
    if len(span) != len(reloads):
        raise MeasurementError(f"{len(span)} div edges for {len(reloads)} reloads")
    return {
        "ck2_edges": rises,
        "ck2_period": period,
        "osc_period": osc_period,
        "readings": readings,
        "reload_edges": rises[reloads],
        "div_edges": causes[reloads] + np.array(delays),
        "delays": np.array(delays),
        "ck2_delays": rises - causes,
    }


def captured_sequence(wave, vdd, t_from, read_after=None):
    """Captured (state, tg) per reference rising edge after t_from, read at the falling edge
    or read_after past the rising edge.

    The logic takes the captures at the next rising edge with a 1,200 ps budget, so reading
    them at the falling edge, 2 ns after the reference edge, holds them to a tighter time.
    Each reference edge must be followed by one ckr edge before the read.
    """
    time = wave["time"]
    ref_up = edges(time, _wave(wave, "clk_ref"), vdd, True)
    ref_down = edges(time, _wave(wave, "clk_ref"), vdd, False)
    ckr = edges(time, _wave(wave, "ckr"), vdd, True)
    ref_up = ref_up[ref_up > t_from]
    sequence, ref_times, ckr_delays = [], [], []
    for rise in ref_up:
        falls = ref_down[ref_down > rise]
        if read_after is not None:
            read = rise + read_after
        elif len(falls) == 0:
            break
        else:
            read = falls[0]
        clocks = ckr[(ckr > rise) & (ckr < read)]
        if len(clocks) != 1:
            raise MeasurementError(f"{len(clocks)} ckr edges after the reference edge at "
                                   f"{rise * 1e9:.3f} ns, 1 expected")
        bits = [bit_at(time, _wave(wave, f"cq{k}"), read, vdd) for k in range(4)]
        state = sum(bit << k for k, bit in enumerate(bits))
        sequence.append((state, bit_at(time, _wave(wave, "ctg"), read, vdd)))
        ref_times.append(rise)
        ckr_delays.append(clocks[0] - rise)
    return sequence, np.array(ref_times), np.array(ckr_delays)


def supply_power(wave, vdd, start, stop):
    """Mean power drawn from the divider supply between start and stop."""
    time = wave["time"]
    if "i(vdiv)" not in wave:
        raise MeasurementError("waveform lacks i(vdiv)")
    time, current = checked(time, wave["i(vdiv)"])
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("no supply samples in the power window")
    t, i = time[inside], current[inside]
    energy = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return float(-vdd * energy / (t[-1] - t[0]))


# Counter arithmetic, as the logic does it

def _check_m(m):
    if isinstance(m, bool) or not isinstance(m, (int, np.integer)) or m not in M_VALUES:
        raise ValueError(f"M = {m!r} is outside {M_VALUES}")


def _check_state(state, m, what="state"):
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)):
        raise ValueError(f"{what} {state!r} is not an integer")
    if not 1 <= state <= m:
        raise ValueError(f"{what} {state} is outside 1..{m}")


def count_excess(states, toggles, m):
    """Excess of ck2 cycles over M in each reference period.

    states and toggles are the captured state and tg bit at each reference edge; the result
    has one entry per period. With d = s(k-1) - s(k): d when tg moved, d - M when it stood
    and d > 0, d + M when it stood and d < 0, and 0 when it stood and d = 0. A positive
    excess means the DCO is fast.
    """
    _check_m(m)
    states, toggles = list(states), list(toggles)
    if len(states) != len(toggles):
        raise ValueError(f"{len(states)} states but {len(toggles)} toggle bits")
    if len(states) < 2:
        raise ValueError("at least two reference edges are needed")
    for state in states:
        _check_state(state, m)
    for bit in toggles:
        if bit not in (0, 1) or isinstance(bit, float):
            raise ValueError(f"toggle bit {bit!r} is not 0 or 1")
    excess = []
    for k in range(1, len(states)):
        difference = states[k - 1] - states[k]
        if toggles[k] != toggles[k - 1]:
            excess.append(difference)
        elif difference > 0:
            excess.append(difference - m)
        elif difference < 0:
            excess.append(difference + m)
        else:
            excess.append(0)
    return excess


def stalled(states, toggles, cycles=4):
    """True when each of the last cycles periods has both tg and the state standing still.

    A period with two divided edges leaves tg still but moves the state, so it is no stall.
    """
    states, toggles = list(states), list(toggles)
    if len(states) != len(toggles) or len(toggles) < cycles + 1:
        raise ValueError(f"need {cycles + 1} equal-length captures")
    return all(states[k] == states[k - 1] and toggles[k] == toggles[k - 1]
               for k in range(len(states) - cycles, len(states)))


def integer_phase(state, s_lock, m):
    """Divided-edge position in ck2 periods, wrap(s - s_lock) into -M/2..M/2; late is positive.

    A difference already inside -M/2..M/2 is kept, so for an even M both ends can appear.
    """
    _check_m(m)
    _check_state(state, m)
    _check_state(s_lock, m, "s_lock")
    phase = state - s_lock
    half = m // 2
    while phase > half:
        phase -= m
    while phase < -half:
        phase += m
    return phase


# Logic cross-check

def logic_excess(sequence, m, sign, workdir, name="sequence"):
    """Run a captured (state, tg) sequence through rtl/sitad_count.sv in Icarus.

    The testbench checks every period's excess against count_excess and the sign of their
    sum against sign (+1 fast, -1 slow). Returns the excess read from the logic.
    """
    states = [state for state, _ in sequence]
    toggles = [bit for _, bit in sequence]
    expected = count_excess(states, toggles, m)
    if sign not in (-1, 1):
        raise ValueError("sign must be +1 or -1")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed, so the logic check cannot run")
    if not COUNT_RTL.exists():
        raise MeasurementError(f"{COUNT_RTL} does not exist")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    table = workdir / f"{name}.txt"
    rows = [f"{m} {sign} {len(expected)}"]
    for k, value in enumerate(expected):
        rows.append(f"{states[k]} {toggles[k]} {states[k + 1]} {toggles[k + 1]} {value}")
    table.write_text("\n".join(rows) + "\n")
    binary = workdir / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(COUNT_RTL)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={table}"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    read = [int(x) for x in re.findall(r"^period \d+ excess (-?\d+)", output, re.M)]
    if result.returncode != 0 or "PASS tb_divider_sequence" not in output:
        raise MeasurementError("logic check failed:\n" + output)
    if read != expected:
        raise MeasurementError(f"logic read {read}, expected {expected}")
    return read


# Measurements on transistors

def _run(ctx, workdir, name, deck):
    raw = Path(workdir) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    _, cpu = spice.run(deck, workdir, name)
    return spice.read_raw(raw), cpu


def _settle_time(f_ck2):
    # The counter enters its cycle within 5 ck2 periods from any state; div2 needs 2 more.
    return START + 8 / f_ck2


def measure(ctx, workdir, f_osc, m, cycles=3, osc_text=None, name="divider"):
    """Divider delay, ck2 delay, s_lock and the captured sequence at one osc frequency.

    A first run, without the captures, finds the first divided edge after the counter has
    settled. A second run with the captures places the first reference edge on it, so the
    first capture reads s_lock; the later captures follow the osc frequency. With osc_text,
    f_osc is the expected frequency, which sets the run lengths.
    """
    _check_m(m)
    workdir = Path(workdir)
    f_ck2 = f_osc / 2
    t_settle = _settle_time(f_ck2)
    source = {"osc_text": osc_text} if osc_text else {"f_osc": f_osc}
    cpu = 0.0

    # Find the first divided edge
    t_stop = t_settle + (m + 2) / f_ck2
    deck = chain_deck(ctx, m, t_stop, captures=False, raw=f"{name}_find.raw", **source)
    print(f"divider: {getattr(ctx, 'condition', ctx.corner)} {f_osc / 1e9:.3f} GHz M = {m}, "
          "finding the divided edge", flush=True)
    wave, seconds = _run(ctx, workdir, f"{name}_find", deck)
    cpu += seconds
    target = analyse_chain(wave, ctx.vdd, m, t_settle)["div_edges"][0]

    # Align the reference and measure
    for _ in range(3):
        t_stop = target + (cycles - 0.5) / REFERENCE_HZ + 0.3e-9
        deck = chain_deck(ctx, m, t_stop, ref_first=target, raw=f"{name}.raw", **source)
        print(f"divider: reference on the divided edge at {target * 1e9:.3f} ns, "
              f"{cycles} reference cycles", flush=True)
        wave, seconds = _run(ctx, workdir, name, deck)
        cpu += seconds
        timing = analyse_chain(wave, ctx.vdd, m, t_settle)
        sequence, ref_times, ckr_delays = captured_sequence(wave, ctx.vdd, target - 0.1e-9)
        if len(sequence) != cycles:
            raise MeasurementError(f"{len(sequence)} captures, {cycles} expected")
        nearest = np.argmin(np.abs(timing["div_edges"] - ref_times[0]))
        offset = ref_times[0] - timing["div_edges"][nearest]
        if abs(offset) < 3e-12:
            break
        target = timing["div_edges"][nearest]
    else:
        raise MeasurementError(f"reference stays {offset * 1e12:.1f} ps off the divided edge")

    start, stop = timing["ck2_edges"][0], timing["ck2_edges"][-1]
    result = {
        "osc_ghz": 1e-9 / timing["osc_period"],
        "delay_ps": float(np.mean(timing["delays"]) * 1e12),
        "delay_spread_ps": float(np.ptp(timing["delays"]) * 1e12),
        "ck2_delay_ps": float(np.mean(timing["ck2_delays"]) * 1e12),
        "s_lock": sequence[0][0],
        "alignment_ps": float(offset * 1e12),
        "sequence": sequence,
        "ckr_delay_ps": float(np.mean(ckr_delays) * 1e12),
        "power_mw": supply_power(wave, ctx.vdd, start, stop) * 1e3,
        "cpu_s": cpu,
    }
    print(f"divider: delay {result['delay_ps']:.1f} ps, ck2 delay {result['ck2_delay_ps']:.1f} ps, "
          f"s_lock {result['s_lock']}, sequence {sequence}, {cpu:.0f} s CPU", flush=True)
    return result


def osc_frequency(wave, vdd, t_from, t_to=np.inf):
    """Mean osc frequency over its whole rising periods from t_from to t_to."""
    osc = edges(wave["time"], _wave(wave, "osc"), vdd, True)
    osc = osc[(osc > t_from) & (osc < t_to)]
    if len(osc) < 3:
        raise MeasurementError("fewer than three osc edges to time")
    return (len(osc) - 1) / (osc[-1] - osc[0])


def window(wave, t_stop):
    """The waveform up to t_stop, for a figure that reads one part of a longer run."""
    time = np.asarray(wave["time"])
    if len(time) == 0 or not time[0] < t_stop <= time[-1]:
        raise MeasurementError(f"{t_stop * 1e9:.3f} ns is outside the waveform")
    keep = time <= t_stop
    return {name: np.asarray(values)[keep] for name, values in wave.items()}


# Direction check

def direction_plan(m, f_osc, t_from, cycles=2):
    """Reference edges and M steps that follow a run at M up to t_from with a fast case at
    M - 1 and then a slow case at M + 1, each over cycles whole reference periods.

    osc at f_osc near 2M times the reference gives M ck2 periods a reference period, so
    the counter reads one count over M - 1 and one under M + 1. A step of M only acts at
    a reload, so each case starts two ck2 periods after its step, when a reload that took
    a larger old M has counted down into the new cycle, and the next step waits until the
    case's last capture is taken. Returns the edges, the steps, each case's sign, M and
    edges, and the time to stop the run.
    """
    _check_m(m)
    if cycles < 1:
        raise ValueError("the check needs at least one reference period a case")
    f_osc = float(f_osc)
    if not np.isfinite(f_osc) or f_osc <= 0:
        raise ValueError(f"osc frequency {f_osc!r} is not positive")
    ck2 = 2 / f_osc
    edges, steps, cases = [], [], []
    step = t_from
    for sign, case_m in ((1, m - 1), (-1, m + 1)):
        _check_m(case_m)
        steps.append((step, case_m))
        first = step + M_EDGE + 2 * ck2 + SWITCH_MARGIN
        if edges:
            first = max(first, edges[-1] + CAPTURE_READ + SWITCH_MARGIN)
        case = [first + k / REFERENCE_HZ for k in range(cycles + 1)]
        cases.append({"sign": sign, "m": case_m, "edges": case})
        edges += case
        step = case[-1] + ck2 + SWITCH_MARGIN
    return {"ref_edges": edges, "m_steps": steps, "cases": cases,
            "t_stop": edges[-1] + CAPTURE_READ + SWITCH_MARGIN}


def direction_excess(wave, vdd, plan, workdir, logic=True, name="direction"):
    """Mean count excess of each case of a direction plan from the captures of one run.

    Each case's captures are read CAPTURE_READ after its reference edges. The mean of the
    fast case must lie within 0.5 of +1 and the slow one's within 0.5 of -1. With logic
    set, the same captures also go through the logic's own count module in Icarus, which
    must agree. Returns the slow and the fast mean and each case's readings.
    """
    means, cases = {}, []
    for case in plan["cases"]:
        sign, m, planned = case["sign"], case["m"], np.asarray(case["edges"])
        sequence, ref_times, _ = captured_sequence(wave, vdd, planned[0] - 2 * REF_EDGE,
                                                   read_after=CAPTURE_READ)
        sequence, ref_times = sequence[:len(planned)], ref_times[:len(planned)]
        if len(sequence) != len(planned) or np.any(np.abs(ref_times - planned) > REF_EDGE):
            raise MeasurementError(f"the captures at M = {m} do not follow the planned "
                                   "reference edges")
        excess = count_excess([s for s, _ in sequence], [t for _, t in sequence], m)
        mean = float(np.mean(excess))
        f_osc = osc_frequency(wave, vdd, planned[0], planned[-1])
        kind = "fast" if sign > 0 else "slow"
        print(f"divider: {kind} case at M = {m}, osc at {f_osc / 1e9:.4f} GHz, captured "
              f"{sequence}, excess {excess}, mean {mean:+.2f}", flush=True)
        if logic:
            read = logic_excess(sequence, m, sign, workdir, f"{name}_{kind}")
            print(f"divider: logic reads the same excess {read}", flush=True)
        if np.sign(mean) != sign or abs(mean - sign) > 0.5:
            raise MeasurementError(f"mean excess {mean:+.2f} at M = {m} with osc at "
                                   f"{f_osc / 1e9:.4f} GHz, {sign:+d} expected")
        means[kind] = mean
        cases.append({"sign": sign, "m": m, "sequence": sequence, "excess": excess,
                      "mean": mean, "osc_hz": f_osc})
    return means["slow"], means["fast"], cases


def divides(ctx, workdir, f_osc, m=13, cycles=40, name="div2_check"):
    """True when div2 halves osc at f_osc for cycles osc periods, with its real loads."""
    t_settle = START + 8 / f_osc
    deck = chain_deck(ctx, m, t_settle + cycles / f_osc, f_osc=f_osc, captures=False,
                      raw=f"{name}.raw")
    wave, cpu = _run(ctx, workdir, name, deck)
    time = wave["time"]
    osc = edges(time, _wave(wave, "osc"), ctx.vdd, True)
    ck2 = edges(time, _wave(wave, "ck2"), ctx.vdd, True)
    ck2b = edges(time, _wave(wave, "ck2b"), ctx.vdd, True)
    osc, ck2, ck2b = (x[x > t_settle] for x in (osc, ck2, ck2b))
    if len(ck2) < cycles // 2 - 2 or len(ck2b) < cycles // 2 - 2:
        return False, cpu
    for k in range(1, len(ck2)):
        if np.count_nonzero((osc > ck2[k - 1]) & (osc <= ck2[k])) != 2:
            return False, cpu
        if np.count_nonzero((ck2b > ck2[k - 1]) & (ck2b <= ck2[k])) != 1:
            return False, cpu

        # Require a full swing of ck2 and ck2b in every period
        inside = (time > ck2[k - 1]) & (time <= ck2[k])
        for net in ("ck2", "ck2b"):
            values = wave[f"v({net})"][inside]
            if values.max() < (1 - SETTLED) * ctx.vdd or values.min() > SETTLED * ctx.vdd:
                return False, cpu
    return True, cpu


def counts(ctx, workdir, f_ck2, m, name="count_check"):
    """True when divcount runs its cycle at f_ck2 with settled outputs at each falling edge."""
    t_settle = _settle_time(f_ck2)
    deck = chain_deck(ctx, m, t_settle + (2 * m + 3) / f_ck2, f_ck2=f_ck2, raw=f"{name}.raw")
    wave, cpu = _run(ctx, workdir, name, deck)
    try:
        timing = analyse_chain(wave, ctx.vdd, m, t_settle)
    except MeasurementError:
        return False, cpu
    return len(timing["reload_edges"]) >= 2, cpu


def self_start(ctx, workdir, f_ck2, m, state, name="start_check"):
    """Number of ck2 edges the counter takes from state to its M..1 cycle, then runs it."""
    cycles = 16 + 2 * m + 2
    deck = chain_deck(ctx, m, START + cycles / f_ck2, f_ck2=f_ck2, captures=False,
                      raw=f"{name}.raw", initial_state=state)
    wave, cpu = _run(ctx, workdir, name, deck)
    time = wave["time"]
    rises = edges(time, _wave(wave, "ck2"), ctx.vdd, True)
    falls = edges(time, _wave(wave, "ck2"), ctx.vdd, False)
    before = rises[0] - 20e-12
    first = sum(bit_at(time, _wave(wave, f"q{k}"), before, ctx.vdd) << k for k in range(4))
    if first != state:
        raise MeasurementError(f"the counter started in state {first}, not {state}")
    if 1 <= first <= m:
        counter_states(wave, ctx.vdd, m, rises[0] - 1e-12)
        return 0, cpu
    readings = [sum(bit_at(time, _wave(wave, f"q{k}"), falls[falls > rise][0], ctx.vdd) << k
                    for k in range(4)) for rise in rises[:-1]]
    entered = next((k + 1 for k, s in enumerate(readings) if 1 <= s <= m), None)
    if entered is None:
        raise MeasurementError(f"the counter never entered its cycle from state {state}")
    counter_states(wave, ctx.vdd, m, rises[entered - 1] - 1e-12)
    return entered, cpu


def highest_passing(check, start, stop, resolution, grow=1.25):
    """Highest frequency at which check passes, stepping up from start and then bisecting.

    Returns (frequency, capped) where capped is True when stop still passed.
    """
    if not check(start):
        raise MeasurementError(f"fails already at {start / 1e9:.2f} GHz")
    good, bad = start, None
    while bad is None:
        trial = min(good * grow, stop)
        if check(trial):
            good = trial
            if trial >= stop:
                return good, True
        else:
            bad = trial
    while bad - good > resolution:
        trial = (good + bad) / 2
        if check(trial):
            good = trial
        else:
            bad = trial
    return good, False
