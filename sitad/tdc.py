"""TDC step, offset and codes."""

import math
import re
from pathlib import Path

import numpy as np

from sitad import cosim_map, junction, spice
from sitad.measure import crossings as level_crossings

BITS = 16
CENTRE = 8
EDGE_PS = 20.0
LOAD_FF = cosim_map.LOGIC_INPUT_FF  # each output drives one logic input
READ_BEFORE_NEXT_PS = 100.0
REFERENCE_HZ = 250e6

# Reference pad source, as in the loop bench: 50 Ohm with 50 ps edges into a 10 fF pad
PAD_OHMS = 50.0
PAD_EDGE_PS = 50.0
PAD_FF = 10.0
LOGIC_CLOCK_FF = cosim_map.LOGIC_INPUT_FF

# ck2 and terminal count sources, and the counter's clock load on ck2
CK2_EDGE_PS = 15.0
CK2_OHMS = 1000.0
COUNTER_CLOCK_FINS = 10
CORE_CK2_CYCLES = 13  # ck2 edges in a reference period at N = 26, as the core runs at 6.5 GHz

# Pair timing
START_HOLD_PS = 150.0
LINE_CLEAR_PS = 220.0
MIN_SLOT_PS = 400.0
LINE_CLEAR_STEPS = 13
START_PULSE_STEPS = 4
START_GAP_STEPS = 3
OUTPUT_SETTLE_STEPS = 17
LEAD_PS = 350.0
LEAD_TAIL_PS = 100.0
FIRST_EDGE_PS = 50.0
DELAY_GUESS = {"start_ps": 15.0, "stop_ps": 35.0}
COARSE_PS = (-12.0, -8.0, -4.0, 0.0, 4.0, 8.0, 12.0)
COARSE_STEP_PS = 4.0
COARSE_AROUND_PS = (-2.4, -0.8, 0.8, 2.4)
EXTEND_STEP_PS = 2.4
EXTEND_COUNT = 2
RESOLUTION_PS = 0.8
FILL_PS = 0.7
MAX_SKEW_PS = 140.0
MAX_EXTENSIONS = 3
FILL_ROUNDS = 3
FILL_MOST = 3
PAIRS_PER_RUN = 40
EARLY_STEPS = (-8.0, -7.0)  # stops at the early end of the line's range, from code 8's centre
# Pairs a reference period apart read both code-8 boundaries 0.61 and 0.76 ps earlier than the
# search's closer pairs at tt, so the pairs at the core's spacing start that far down
CORE_SHIFT_PS = -0.7
CORE_SPACING_PS = 0.6  # leaves 0.1 ps a pair for the placement's miss inside the resolution
CORE_ROUNDS = 5


class TdcError(RuntimeError):
    pass


class BubbleError(TdcError):
    pass


class NotBracketed(TdcError):
    pass


# Word decoding

def bubbles(bits):
    """Positions that break the thermometer pattern (a 1 above a 0)."""
    bits = _checked_bits(bits)
    first_zero = next((index for index, bit in enumerate(bits) if bit == 0), len(bits))
    return [index for index in range(first_zero, len(bits)) if bits[index] == 1]


def is_thermometer(bits):
    return not bubbles(bits)


def code_of(bits, allow_bubbles=False):
    """Number of ones in q0..q15; a bubble raises unless allowed."""
    bits = _checked_bits(bits)
    found = bubbles(bits)
    if found and not allow_bubbles:
        raise BubbleError(f"word {word_text(bits)} has bubbles at {found}")
    return sum(bits)


def word_text(bits):
    return "".join(str(bit) for bit in _checked_bits(bits))


def bits_from_levels(levels, vdd, margin=0.2):
    """Turn output voltages into bits; a level inside the margin band raises."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (BITS,):
        raise TdcError(f"expected {BITS} output levels, got shape {levels.shape}")
    if not vdd > 0:
        raise TdcError(f"bad supply {vdd}")
    if not np.all(np.isfinite(levels)):
        raise TdcError("output levels are not finite")
    ratio = levels / vdd
    unsettled = np.where((ratio > margin) & (ratio < 1 - margin))[0]
    if unsettled.size:
        raise TdcError(f"outputs {unsettled.tolist()} not settled: {np.round(ratio, 2).tolist()}")
    return [int(value) for value in ratio >= 0.5]


def resolved_bits(early, late, vdd, margin=0.2, moved=()):
    """Bits of a word read at two instants, and the output that resolved only at the later one.

    A flop whose stop came within its metastable window of its input crossing is still
    deciding at the read, either inside the margin band or about to cross mid supply (listed
    in moved). Its pair lies on the boundary that the flop decides, within any search
    resolution, so its bit is taken where it has resolved by the later read. Two such outputs
    in one word, or one still unresolved at the later read, raise.
    """
    ratio = np.asarray(early, dtype=float) / vdd
    if ratio.shape != (BITS,) or not np.all(np.isfinite(ratio)) or not vdd > 0:
        return bits_from_levels(early, vdd, margin), None
    unsettled = np.where((ratio > margin) & (ratio < 1 - margin))[0].tolist()
    deciding = sorted(set(unsettled) | {int(k) for k in moved})
    if not deciding:
        return bits_from_levels(early, vdd, margin), None
    if len(deciding) > 1:
        raise TdcError(f"outputs {deciding} still deciding after the read: "
                       f"{np.round(ratio, 2).tolist()}")
    output = deciding[0]
    try:
        bits = bits_from_levels(late, vdd, margin)
    except TdcError as error:
        raise TdcError(f"output {output} never resolved: {error}") from None
    early_bits = [int(value) for value in ratio >= 0.5]
    if [bit for k, bit in enumerate(bits) if k != output] != \
            [bit for k, bit in enumerate(early_bits) if k != output]:
        raise TdcError(f"outputs other than {output} moved between the reads")
    return bits, output


def _window_levels(time, values, vdd, begin, end, margin, what):
    """An output's checked waveform and the low and high margins of the supply."""
    if not vdd > 0 or not 0 < margin < 0.5 or not end > begin:
        raise TdcError(f"bad {what} window {begin} to {end} ps at {vdd} V")
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise TdcError("output levels are not finite")
    return np.asarray(time, dtype=float), values, margin * vdd, (1 - margin) * vdd


def decision_time(time, values, vdd, begin, end, margin=0.2):
    """Last instant inside (begin, end) at which an output lies between the margins of the
    supply, or None if it never does there.

    A flop has decided once its output has left that band for good, which for a plain edge
    is a little after mid supply and for a flop that hovered before falling back is when it
    fell back. An output still inside the band at the end raises.
    """
    time, values, low, high = _window_levels(time, values, vdd, begin, end, margin, "decision")
    if low < np.interp(end, time, values) < high:
        raise TdcError(f"output still between {margin:g} and {1 - margin:g} of the supply "
                       f"at {end:.1f} ps")
    found = crossings(time, values, low, begin, end) + crossings(time, values, high, begin, end)
    if not found and low < np.interp(begin, time, values) < high:
        raise TdcError(f"output between the margins from {begin:.1f} to {end:.1f} ps")
    return max(found) if found else None


def _known_times(times, what):
    """The finite times of a list with None for words that did not change."""
    known = []
    for value in times:
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise TdcError(f"{what} {value!r} is not a finite number")
        known.append(float(value))
    if not known:
        raise TdcError(f"no word changed, so no {what} was read")
    return known


def latest_settle(settles):
    """Latest word settling time of a list with None for words that did not change."""
    return max(_known_times(settles, "settling time"))


def first_change(time, values, vdd, begin, end, margin=0.2):
    """First instant inside (begin, end) at which an output leaves the margin of the rail it
    held at begin, or None if it never does there.

    A glitch that enters the band and falls back counts, since the logic may see it. An
    output inside the band at begin raises, because its change began earlier.
    """
    time, values, low, high = _window_levels(time, values, vdd, begin, end, margin, "change")
    held = np.interp(begin, time, values)
    if low < held < high:
        raise TdcError(f"output at {held / vdd:.2f} of the supply at {begin:.1f} ps, "
                       "already changing")
    if held <= low:
        found = crossings(time, values, low, begin, end, rising=True)
    else:
        found = crossings(time, values, high, begin, end, rising=False)
    return min(found) if found else None


def earliest_change(changes):
    """Earliest word change of a list with None for words that did not change."""
    return min(_known_times(changes, "change time"))


def _checked_bits(bits):
    bits = list(bits)
    if len(bits) != BITS:
        raise TdcError(f"expected {BITS} bits, got {len(bits)}")
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise TdcError(f"bit {bit!r} is not 0 or 1")
    return [int(bit) for bit in bits]


# Boundary search

def sorted_points(skews, codes):
    """Sort (skew, code) pairs and check that the code never falls as the skew grows."""
    skews = [float(skew) for skew in skews]
    codes = list(codes)
    if len(skews) != len(codes) or not skews:
        raise TdcError(f"{len(skews)} skews against {len(codes)} codes")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
                or not 0 <= code <= BITS:
            raise TdcError(f"code {code!r} out of range")
    if not all(math.isfinite(skew) for skew in skews):
        raise TdcError("skews are not finite")
    points = sorted(zip(skews, (int(code) for code in codes)))
    for (skew_a, code_a), (skew_b, code_b) in zip(points, points[1:]):
        if code_b < code_a or (skew_a == skew_b and code_a != code_b):
            raise TdcError(f"code not monotonic in skew: {code_a} at {skew_a:.3f} ps, "
                           f"{code_b} at {skew_b:.3f} ps")
    return points


def bracket(skews, codes, code):
    """Skews (below, above) between which the code first reaches `code`."""
    points = sorted_points(skews, codes)
    below = [skew for skew, value in points if value < code]
    above = [skew for skew, value in points if value >= code]
    if not below or not above:
        raise NotBracketed(f"code {code} is not bracketed by skews "
                           f"{points[0][0]:.2f} to {points[-1][0]:.2f} ps")
    return max(below), min(above)


def fill(low, high, resolution=RESOLUTION_PS):
    """Points inside (low, high) that cut it into pieces no wider than resolution."""
    if not high > low:
        raise TdcError(f"empty bracket {low} to {high}")
    count = max(0, math.ceil((high - low) / resolution - 1e-9) - 1)
    return [low + (high - low) * index / (count + 1) for index in range(1, count + 1)]


def boundary(skews, codes, code):
    """Midpoint and half width of the bracket where the code reaches `code`."""
    low, high = bracket(skews, codes, code)
    return 0.5 * (low + high), 0.5 * (high - low)


def extension(skews, codes, step=COARSE_STEP_PS, count=3):
    """Further skews on whichever side the centre code is not yet reached."""
    points = sorted_points(skews, codes)
    extra = []
    if points[0][1] >= CENTRE:
        extra += [points[0][0] - step * index for index in range(1, count + 1)]
    if points[-1][1] <= CENTRE:
        extra += [points[-1][0] + step * index for index in range(1, count + 1)]
    return extra


def crossings(time, values, level, start, stop, rising=None):
    """Times inside (start, stop) at which values cross level; both ways unless rising is set."""
    ways = [True, False] if rising is None else [rising]
    found = np.concatenate([level_crossings(time, values, level, rising=way) for way in ways])
    return sorted(float(t) for t in found if start < t < stop)


# Bench decks

def slot_timing(skews, step=None, tight=False):
    """Start hold after stop and slot length in ps that keep every pair clear of the next.

    Start falls a hold time after stop rises, so that the flops decide before the falling
    wave reaches them. The slot then leaves time for the outputs to settle before they are
    read and for the falling wave to pass every tap that the next stop samples. Both scale
    with the line step where it is known, and hold at the slow corner otherwise.

    A tight slot, which needs the step, holds start for at least START_PULSE_STEPS and lets
    the next start rise once the falling wave is START_GAP_STEPS ahead of it, so that the
    falling wave still leaves the line before the next stop samples it.
    """
    high = max([0.0] + list(skews))
    low = min([0.0] + list(skews))
    hold = START_HOLD_PS - low
    if step is None:
        if tight:
            raise TdcError("a tight slot needs the line step")
        least, clear = MIN_SLOT_PS, LINE_CLEAR_PS
    else:
        if not step > 0:
            raise TdcError(f"bad line step {step}")
        least = OUTPUT_SETTLE_STEPS * step + READ_BEFORE_NEXT_PS
        clear = LINE_CLEAR_STEPS * step
    if tight:
        hold = max(START_HOLD_PS, START_PULSE_STEPS * step - low)
        span = max(hold + clear, hold + high + START_GAP_STEPS * step)
    else:
        span = hold + high + clear
    period = 2 * math.ceil(max(least, span) / 2)
    return hold, float(period)


def tc_edges(stops, ck2_period):
    """Terminal count edges in ps, high for the ck2 period before each stop's ck2 edge.

    tc moves half a ck2 period after each ck2 source edge. In the core the counter moves tc
    56 ps after ck2 at tt and 79 to 93 ps at ss, and the bench's ck2 period grows with the
    line step, so half of it (80 ps at tt, 98 ps at ss) follows the core across corners and
    wire loads. A fixed 40 ps broke the retiming flop's hold at ss with doubled wires.
    """
    if not ck2_period > 0:
        raise TdcError(f"bad ck2 period {ck2_period}")
    delay = ck2_period / 2
    return {"tc_rises": [stop - ck2_period + delay for stop in stops],
            "tc_falls": [stop + delay for stop in stops]}


def _pwl(points):
    return " ".join(f"{time:.4f}p {'{vdd}' if high else '0'}" for time, high in points)


def _pulses(rises, falls, edge):
    """Source points of pulses whose edges cross mid supply at the given times in ps."""
    half = edge / 2
    points = [(0.0, 0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]
    return points


def pair_layout(skews, lead=True, delays=None, step=None, tight=False, tail_ps=LEAD_TAIL_PS,
                core=False):
    """Source edge times in ps for one transient of start and stop pairs.

    Stop rises on every second edge of a regular ck2, so each slot holds two ck2 periods.
    Start is placed from the source delays of both paths so that the skew, stop minus start,
    falls at the TDC's own pins. A lead slot carries a lone start that crosses the whole line
    before its stop comes.

    At the core's spacing each slot is one reference period, stop rises on one ck2 edge in
    CORE_CK2_CYCLES as it does for N = 26, and start stays high for half the period, as
    clk_ref does.
    """
    for skew in skews:
        if not abs(skew) <= MAX_SKEW_PS:
            raise TdcError(f"skew {skew} ps outside +-{MAX_SKEW_PS} ps")
    delays = dict(DELAY_GUESS if delays is None else delays)
    hold, period = slot_timing(skews, step, tight=tight)
    ck2_period = period / 2
    if core:
        period = 1e12 / REFERENCE_HZ
        ck2_period = period / CORE_CK2_CYCLES
        hold = period / 2
    slots = ([None] if lead else []) + list(skews)
    if not slots:
        raise TdcError("no pairs to place")
    # Let the first stop follow a full ck2 period, so that the div flop is clocked once first
    first = (LEAD_PS if lead else max([0.0] + list(skews))) + delays["start_ps"] - delays["stop_ps"]
    origin = max(first, ck2_period) + FIRST_EDGE_PS
    stops = [origin + index * period for index in range(len(slots))]
    pins = [stop + delays["stop_ps"] for stop in stops]
    starts = [pin - (LEAD_PS if skew is None else skew) for pin, skew in zip(pins, slots)]
    start_falls = [pin + hold - delays["start_ps"] for pin in pins]
    if core:
        start_falls = [start - delays["start_ps"] + hold for start in starts]
    layout = {"origin": origin, "period": period, "ck2_period": ck2_period, "hold": hold,
              "lead": lead, "skews": slots, "ck2_edges": stops, "stop_pins": pins,
              "start_pins": starts,
              "start_rises": [start - delays["start_ps"] for start in starts],
              "start_falls": start_falls,
              "end": origin + len(slots) * period, "delays": delays, "core": core}
    layout.update(tc_edges(stops, ck2_period))

    # End a lone lead once its stop has crossed, since no word is read from it
    if not skews:
        layout["end"] = origin + tail_ps
    return layout


def seeded_header(header, seed):
    """The corner header with its seed replaced, since ngspice keeps the first seed option it
    reads and ignores any later one."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise TdcError(f"seed {seed!r} is not a positive integer")
    lines = [line for line in header.splitlines()
             if not re.match(r"\s*\.options?\s+seed\s*=", line, re.I)]
    return "\n".join(lines + [f".option seed={seed}"]) + "\n"


def drive_deck(ctx, name, layout, saved, mismatch=0, wire_scale=None, seed=None, maxstep_ps=1.0,
               listing=False):
    """Deck of the TDC with its start from ref_buffer and its stop from a retime_ff, as in the core.

    ref_buffer, the divided edge's retime_ff and the TDC come first and in the order of the
    settling core, so that under a seed they draw the same device offsets there as here.
    """
    outputs = " ".join(f"q{k}" for k in range(BITS))
    ck2_period = layout["ck2_period"]
    ck2_first = layout["origin"] - ck2_period * math.floor(
        (layout["origin"] - FIRST_EDGE_PS / 2) / ck2_period)
    wire = "{cwire*cscale*wire_scale}"
    header = ctx.header if seed is None else seeded_header(ctx.header, seed)
    lines = ["* TDC driven as in the core", header.rstrip(),
             f".param mismatch={mismatch} wire_scale={spice.wire_scale(wire_scale)}"]
    lines += [ctx.netlist.rstrip(), "",
              "* supplies, the TDC's own apart from its drivers'",
              "vsupply vdd 0 {vdd}", "vdrive vdrive 0 {vdd}", "",
              "* reference pad",
              f"vref refsource 0 pwl({_pwl(_pulses(layout['start_rises'], layout['start_falls'], PAD_EDGE_PS))})",
              f"rref refsource ref_pad {PAD_OHMS:g}",
              f"cpad ref_pad 0 {PAD_FF:g}f", "",
              "* clk_ref",
              "xrefbuf vdrive 0 ref_pad start ref_buffer", "",
              "* divided edge",
              "xrediv vdrive 0 tc ck2 stop retime_ff",
              f"cwstop stop 0 {wire}", "",
              f"xtdc vdd 0 start stop {outputs} tdc"]
    lines += [f"cq{k} q{k} 0 {LOAD_FF:g}f" for k in range(BITS)]
    lines += ["",
              "* clk_ref's other loads: the ckr flop, the logic clock and the wire",
              "xreckr vdrive 0 start ck2b ckr retime_ff",
              f"clogic start 0 {LOGIC_CLOCK_FF:g}f",
              f"cwstart start 0 {wire}", f"cwckr ckr 0 {wire}", "",
              "* Drive ck2 from a copy of div2's own output buffer, a one-fin inverter into the",
              "* three-fin driver, from a 15 ps edge like that of div2's one-fin dynamic node. It",
              "* carries ck2's loads in the core: the ck2b inverter, the div flop, the clock gates",
              "* of the counter's five flops and the wire.",
              f"vck2 ck2source 0 pulse(0 {{vdd}} {ck2_first - CK2_EDGE_PS / 2:.4f}p "
              f"{CK2_EDGE_PS:g}p {CK2_EDGE_PS:g}p {ck2_period / 2 - CK2_EDGE_PS:.4f}p "
              f"{ck2_period:.4f}p)",
              f"rck2 ck2source ck2x {CK2_OHMS:g}",
              _device("Nyn", "ck2y ck2x 0 0", "nmos_lvt", 1),
              _device("Nyp", "ck2y ck2x vdrive vdrive", "pmos_lvt", 1),
              _device("Nqn", "ck2 ck2y 0 0", "nmos_lvt", 3),
              _device("Nqp", "ck2 ck2y vdrive vdrive", "pmos_lvt", 3),
              _device("Nbn", "ck2b ck2 0 0", "nmos_lvt", 1),
              _device("Nbp", "ck2b ck2 vdrive vdrive", "pmos_lvt", 1),
              _device("Ncn", "0 ck2 0 0", "nmos_lvt", COUNTER_CLOCK_FINS),
              _device("Ncp", "vdrive ck2 vdrive vdrive", "pmos_lvt", COUNTER_CLOCK_FINS),
              f"cwck2x ck2x 0 {wire}", f"cwck2y ck2y 0 {wire}",
              f"cwck2 ck2 0 {wire}", f"cwck2b ck2b 0 {wire}", "",
              "* terminal count, high for the ck2 period before each stop",
              f"vtc tcsource 0 pwl({_pwl(_pulses(layout['tc_rises'], layout['tc_falls'], CK2_EDGE_PS))})",
              f"rtc tcsource tc {CK2_OHMS:g}",
              f"cwtc tc 0 {wire}"]

    # Start the flops' dynamic nodes where ck2 low and tc and start low leave them, since
    # they float at DC and the operating point fails without them
    lines += ["", f".ic v(xrediv.x)={ctx.vdd:g} v(xrediv.c)={ctx.vdd:g} v(xreckr.s1)={ctx.vdd:g}"]
    lines += [".options method=trap",
              ".control"]
    if listing:
        lines.append(f"listing expand > {name}.listing")
    lines += [f"tran 0.5p {layout['end']:.1f}p 0 {maxstep_ps:g}p",
              "set filetype=binary",
              f"write {name}.raw " + " ".join(saved),
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def _device(name, nodes, model, nfin):
    return (f"{name} {nodes} {model} l=20n nfin={nfin} "
            f"delvtrand={{mismatch*agauss(0,sigma_vt/sqrt({nfin}),1)}} "
            + junction.parameters(nfin))


def pair_deck(ctx, skews, name, lead=True, taps=False, inputs=False, delays=None, step=None,
              tight=False, tail_ps=LEAD_TAIL_PS, core=False, **options):
    """Deck with one start edge and one stop edge per skew, optionally led by a lone start.

    taps saves the line and the flop clock, and inputs the complement line beside them.
    """
    layout = pair_layout(skews, lead=lead, delays=delays, step=step, tight=tight, tail_ps=tail_ps,
                         core=core)
    saved = ["v(start)", "v(stop)", "i(vsupply)"] + [f"v(q{k})" for k in range(BITS)]
    if taps or inputs:
        saved += [f"v(xtdc.tap{k})" for k in range(BITS + 1)] + ["v(xtdc.clk)"]
    if inputs:
        saved += [f"v(xtdc.tapc{k})" for k in range(BITS)]
    return drive_deck(ctx, name, layout, saved, **options), layout


def pin_edges(time, wave, vdd, layout):
    """Rising mid-supply crossings of start and stop at the pins, one of each per slot."""
    window = layout["ck2_period"] / 2
    found = {"start": [], "stop": []}
    for net, expected in (("start", layout["start_pins"]), ("stop", layout["stop_pins"])):
        key = f"v({net})"
        if key not in wave:
            raise TdcError(f"{key} was not saved")
        for index, when in enumerate(expected):
            edges = crossings(time, wave[key], vdd / 2, when - window, when + window, rising=True)
            if len(edges) != 1:
                raise TdcError(f"{len(edges)} rising {net} edges in slot {index}, one expected")
            found[net].append(edges[0])
    return found


def run_pairs(ctx, workdir, skews, name="tdc_pairs", lead=False, allow_bubbles=False,
              delays=None, step=None, inputs=False, **options):
    """Run one transient of start and stop pairs, decode every pair's word and read where
    each pair's edges fell at the pins.

    With inputs and a leading pair, its lone start also gives each flop's input crossing
    after the start pin and the flop clock's delay after the stop pin.
    """
    skews = [float(skew) for skew in skews]
    if not skews and not lead:
        raise TdcError("no pairs to run")
    if inputs and not lead:
        raise TdcError("input crossings are read from a lead")
    workdir = Path(workdir)
    deck, layout = pair_deck(ctx, skews, name, lead=lead, delays=delays, step=step,
                             inputs=inputs, **options)
    log, cpu = spice.run(deck, workdir, name)
    wave = spice.read_raw(workdir / f"{name}.raw")
    missing = [key for key in ["time"] + [f"v(q{k})" for k in range(BITS)] if key not in wave]
    if missing:
        raise TdcError(f"{name}: {missing} not in the raw file")
    time = wave["time"] * 1e12
    if time[-1] < layout["end"] - 1.0:
        raise TdcError(f"{name}: transient stopped at {time[-1]:.1f} ps")
    vdd = ctx.vdd
    pins = pin_edges(time, wave, vdd, layout)
    first = 1 if lead else 0
    words, codes, valid, placed, unresolved, settles, changes = [], [], [], [], [], [], []
    for index in range(first, len(layout["skews"])):
        start, stop = pins["start"][index], pins["stop"][index]
        read = stop + layout["period"] - READ_BEFORE_NEXT_PS
        if read > time[-1]:
            raise TdcError(f"{name}: slot {index} ends before its word can be read")
        levels = [np.interp(read, time, wave[f"v(q{k})"]) for k in range(BITS)]
        settled_by = min(stop + layout["period"] - 1.0, time[-1])
        finals = [np.interp(settled_by, time, wave[f"v(q{k})"]) for k in range(BITS)]
        moved = [k for k in range(BITS)
                 if crossings(time, wave[f"v(q{k})"], vdd / 2, read, stop + layout["period"])]
        try:
            bits, late = resolved_bits(levels, finals, vdd, moved=moved)
        except TdcError as error:
            raise TdcError(f"{name}: slot {index}: {error}") from None
        words.append(bits)
        codes.append(code_of(bits, allow_bubbles=allow_bubbles))
        placed.append(stop - start)

        # Mark a pair whose flop was still deciding at the read as lying on its boundary
        if late is not None:
            unresolved.append({"slot": index, "output": late, "placed": stop - start,
                               "code": codes[-1]})
            print(f"tdc: {name} slot {index} at {stop - start:.2f} ps: q{late} unresolved at "
                  f"the read ({levels[late] / vdd:.2f} of the supply), resolved to "
                  f"{bits[late]} by the next stop, so the pair lies on the {late}-to-{late + 1} "
                  f"boundary; code {codes[-1]} taken", flush=True)
        last = stop
        for k in range(BITS):
            if k == late:
                continue
            found = crossings(time, wave[f"v(q{k})"], vdd / 2, stop, read)
            if found:
                last = max(last, found[-1])
        valid.append(last - stop)

        # Time the word from the start pin, the deciding flop included
        end = min(stop + layout["period"], time[-1])
        try:
            decided = [decision_time(time, wave[f"v(q{k})"], vdd, stop, end)
                       for k in range(BITS)]
        except TdcError as error:
            raise TdcError(f"{name}: slot {index}: {error}") from None
        decided = [when for when in decided if when is not None]
        settles.append(max(decided) - start if decided else None)

        # Time the word's first change from the start pin, which may come before it
        try:
            moving = [first_change(time, wave[f"v(q{k})"], vdd, stop, end) for k in range(BITS)]
        except TdcError as error:
            raise TdcError(f"{name}: slot {index}: {error}") from None
        moving = [when for when in moving if when is not None]
        changes.append(min(moving) - start if moving else None)
    delays = {"start_ps": float(np.mean(np.subtract(pins["start"], layout["start_rises"]))),
              "stop_ps": float(np.mean(np.subtract(pins["stop"], layout["ck2_edges"])))}
    result = {"skews": skews, "placed": placed, "codes": codes, "words": words,
              "valid_ps": valid, "settle_ps": settles, "change_ps": changes, "delays": delays,
              "cpu_s": cpu,
              "layout": layout, "unresolved": unresolved}
    if lead:
        result["tap_ps"] = tap_times(wave, vdd, pins["start"][0], LEAD_PS)
    if inputs:
        result["input_ps"] = [when - pins["start"][0]
                              for when in input_crossings(wave, vdd, pins["start"][0], LEAD_PS)]
        result["clock_ps"] = clock_delay(wave, vdd, pins["stop"][0], layout["ck2_period"])
    return result


def run_led(ctx, workdir, skews, name, **options):
    """run_pairs on a batch of pairs led by a lone start.

    The first pair of a transient read a code high up to 0.4 ps inside a boundary, and a
    code out of order at wire_scale 2, so no pair comes first.
    """
    return run_pairs(ctx, workdir, skews, name=name, lead=True, taps=True, **options)


def tap_times(wave, vdd, base, window):
    """Mid-supply crossing times of taps 0 to 16 for a lone start edge at base."""
    time = wave["time"] * 1e12
    times = []
    for k in range(BITS + 1):
        key = f"v(xtdc.tap{k})"
        if key not in wave:
            raise TdcError(f"{key} was not saved")
        found = crossings(time, wave[key], vdd / 2, base - EDGE_PS, base + window,
                          rising=(k % 2 == 0))
        if not found:
            raise TdcError(f"tap {k} did not switch after the lone start edge")
        times.append(found[0])
    return times


def input_crossings(wave, vdd, base, window):
    """Times at which each flop's rising input crosses its falling one, for a lone start at base.

    Even flops take the tap on their rising input and the complement tap on the other, odd
    flops the other way round, so the difference rises through zero for every flop.
    """
    time = wave["time"] * 1e12
    times = []
    for k in range(BITS):
        keys = [f"v(xtdc.tap{k})", f"v(xtdc.tapc{k})"]
        for key in keys:
            if key not in wave:
                raise TdcError(f"{key} was not saved")
        difference = wave[keys[0]] - wave[keys[1]]
        if k % 2:
            difference = -difference
        found = crossings(time, difference, 0.0, base - EDGE_PS, base + window, rising=True)
        if len(found) != 1:
            raise TdcError(f"flop {k} inputs crossed {len(found)} times after the lone start edge")
        times.append(found[0])
    if np.any(np.diff(times) <= 0):
        raise TdcError("flop input crossings do not follow the line")
    return times


def clock_delay(wave, vdd, stop, window):
    """Delay in ps from a stop edge at the pin to the TDC's own flop clock."""
    time = wave["time"] * 1e12
    if "v(xtdc.clk)" not in wave:
        raise TdcError("v(xtdc.clk) was not saved")
    found = crossings(time, wave["v(xtdc.clk)"], vdd / 2, stop, stop + window, rising=True)
    if len(found) != 1:
        raise TdcError(f"{len(found)} rising flop clock edges after the stop edge, one expected")
    return found[0] - stop


def step_of_taps(times):
    """Mean stage delay over stages 2 to 15, an even count of rising and falling stages."""
    times = np.asarray(times, dtype=float)
    if times.shape != (BITS + 1,) or not np.all(np.isfinite(times)):
        raise TdcError(f"expected {BITS + 1} tap times, got {times.shape}")
    if np.any(np.diff(times) <= 0):
        raise TdcError("tap times do not increase along the line")
    return float((times[15] - times[1]) / 14)


def calibrate(ctx, workdir, name="tdc_lead", **options):
    """Source delays of both paths and the line step, from one lone start and its stop."""
    result = run_pairs(ctx, workdir, [], name=name, lead=True, taps=True, **options)
    step = step_of_taps(result["tap_ps"])
    delays = result["delays"]
    print(f"tdc: step {step:.2f} ps, pad to start {delays['start_ps']:.2f} ps, "
          f"ck2 source to stop {delays['stop_ps']:.2f} ps", flush=True)
    return {"step_ps": step, "delays": delays, "cpu_s": result["cpu_s"],
            "tap_ps": result["tap_ps"]}


# Measurements

def codes_for_skews(ctx, workdir, skews, name="tdc_codes", allow_bubbles=False, delays=None,
                    step=None, **options):
    """Codes for a list of stop-minus-start skews in ps, in the order given, with the skews
    as placed at the pins."""
    skews = [float(skew) for skew in skews]
    if not skews:
        raise TdcError("no skews given")
    cpu = 0.0
    if delays is None:
        lead = calibrate(ctx, workdir, name=f"{name}_lead", **options)
        delays, step, cpu = lead["delays"], lead["step_ps"], lead["cpu_s"]
    order = sorted(range(len(skews)), key=lambda index: skews[index])
    codes = [None] * len(skews)
    words = [None] * len(skews)
    valid = [None] * len(skews)
    placed = [None] * len(skews)
    for chunk_index in range(0, len(order), PAIRS_PER_RUN):
        chunk = order[chunk_index:chunk_index + PAIRS_PER_RUN]
        print(f"tdc: {len(chunk)} pairs from {skews[chunk[0]]:.1f} to {skews[chunk[-1]]:.1f} ps",
              flush=True)
        result = run_pairs(ctx, workdir, [skews[index] for index in chunk],
                           name=f"{name}_{chunk_index // PAIRS_PER_RUN}",
                           allow_bubbles=allow_bubbles, delays=delays, step=step, **options)
        cpu += result["cpu_s"]
        for position, index in enumerate(chunk):
            codes[index] = result["codes"][position]
            words[index] = result["words"][position]
            valid[index] = result["valid_ps"][position]
            placed[index] = result["placed"][position]
    return {"skews": skews, "placed": placed, "codes": codes, "words": words,
            "valid_ps": valid, "cpu_s": cpu}


def _answer(answer, skews):
    """Skews as placed and their codes from one evaluation, which may return codes alone."""
    if isinstance(answer, tuple):
        if len(answer) != 2:
            raise TdcError("an evaluation returns codes, or placed skews and codes")
        placed, codes = [float(skew) for skew in answer[0]], list(answer[1])
    else:
        placed, codes = list(skews), list(answer)
    if len(codes) != len(skews) or len(placed) != len(skews):
        raise TdcError(f"{len(codes)} codes and {len(placed)} placed skews returned for "
                       f"{len(skews)} skews")
    return placed, codes


def search_boundaries(evaluate, coarse=COARSE_PS, resolution=RESOLUTION_PS,
                      extensions=MAX_EXTENSIONS, rounds=FILL_ROUNDS, spacing=None,
                      extend_step=COARSE_STEP_PS, extend_count=3):
    """Find where the code reaches 8 and 9.

    evaluate(skews) returns one code per skew, or the skews as they were placed and the
    codes; the boundaries are taken from the placed skews. The brackets are filled at
    spacing, which a placed skew may miss by a little, and again where the resolution is
    not met. A wide bracket takes a few points a round, so that it narrows in steps.
    """
    spacing = resolution if spacing is None else spacing
    skews, codes = _answer(evaluate([float(skew) for skew in coarse]), coarse)
    print(f"tdc: coarse codes {dict(zip(np.round(skews, 2).tolist(), codes))}", flush=True)

    # Extend the coarse sweep until both boundaries are bracketed
    for attempt in range(extensions + 1):
        try:
            brackets = [bracket(skews, codes, CENTRE), bracket(skews, codes, CENTRE + 1)]
            break
        except NotBracketed:
            extra = extension(skews, codes, extend_step, extend_count)
            if attempt == extensions or not extra:
                raise
            print(f"tdc: extending to {np.round(extra, 2).tolist()}", flush=True)
            placed, more = _answer(evaluate(sorted(extra)), extra)
            skews += placed
            codes += more

    # Fill both brackets finer than the resolution, again where a placed skew fell short
    for _ in range(rounds):
        wide = [(low, high) for low, high in brackets if high - low > resolution + 1e-9]
        if not wide:
            break
        fine = sorted({round(point, 6) for low, high in wide
                       for point in fill(low, high, max(min(spacing, resolution),
                                                        (high - low) / (FILL_MOST + 1)))}
                      - set(skews))
        print(f"tdc: fine pairs {[round(point, 2) for point in fine]}", flush=True)
        placed, more = _answer(evaluate(fine), fine)
        skews += placed
        codes += more
        brackets = [bracket(skews, codes, CENTRE), bracket(skews, codes, CENTRE + 1)]
    skew_7_8, error_7_8 = boundary(skews, codes, CENTRE)
    skew_8_9, error_8_9 = boundary(skews, codes, CENTRE + 1)
    if max(error_7_8, error_8_9) > resolution / 2 + 1e-9:
        raise TdcError(f"boundaries found to {max(error_7_8, error_8_9):.2f} ps only")
    return {"skew_7_8_ps": skew_7_8, "skew_8_9_ps": skew_8_9,
            "offset_ps": 0.5 * (skew_7_8 + skew_8_9), "bin_8_ps": skew_8_9 - skew_7_8,
            "resolution_ps": max(error_7_8, error_8_9), "points": sorted_points(skews, codes)}


def read_near(evaluate, guesses, spacing=CORE_SPACING_PS, resolution=RESOLUTION_PS,
              rounds=CORE_ROUNDS):
    """The 7-to-8 and 8-to-9 boundaries from pairs placed around a guess of each.

    Each boundary starts from two pairs a spacing apart about its guess. Where its pairs do
    not yet straddle it, the next pair goes a spacing further out, and a straddle wider than
    the resolution is halved, until both meet the resolution or the rounds run out.
    """
    if len(guesses) != 2 or not all(math.isfinite(guess) for guess in guesses):
        raise TdcError(f"two finite boundary guesses expected, got {guesses!r}")
    if not 0 < spacing <= resolution:
        raise TdcError(f"spacing {spacing} ps outside 0 to the resolution {resolution} ps")
    targets = (CENTRE, CENTRE + 1)
    local = {target: [] for target in targets}
    asked = {target: [guess - spacing / 2, guess + spacing / 2]
             for target, guess in zip(targets, guesses)}
    skews, codes = [], []
    for _ in range(rounds):
        batch = sorted((skew, target) for target, more in asked.items() for skew in more)
        placed, answer = _answer(evaluate([skew for skew, _ in batch]), [skew for skew, _ in batch])
        skews += placed
        codes += answer
        sorted_points(skews, codes)
        for (_, target), skew, code in zip(batch, placed, answer):
            local[target].append((skew, code))

        # Step out from a side that is not yet reached, or halve a wide straddle
        asked = {}
        for target in targets:
            below = [skew for skew, code in local[target] if code < target]
            above = [skew for skew, code in local[target] if code >= target]
            if not below:
                asked[target] = [min(skew for skew, _ in local[target]) - spacing]
            elif not above:
                asked[target] = [max(skew for skew, _ in local[target]) + spacing]
            elif min(above) - max(below) > resolution + 1e-9:
                asked[target] = [0.5 * (max(below) + min(above))]
        if not asked:
            break
    if asked:
        raise TdcError(f"boundaries near {[round(guess, 2) for guess in guesses]} ps not found "
                       f"to {resolution} ps in {rounds} rounds")
    found = []
    for target in targets:
        low = max(skew for skew, code in local[target] if code < target)
        high = min(skew for skew, code in local[target] if code >= target)
        found.append((0.5 * (low + high), 0.5 * (high - low)))
    (skew_7_8, error_7_8), (skew_8_9, error_8_9) = found
    return {"skew_7_8_ps": skew_7_8, "skew_8_9_ps": skew_8_9,
            "offset_ps": 0.5 * (skew_7_8 + skew_8_9), "bin_8_ps": skew_8_9 - skew_7_8,
            "resolution_ps": max(error_7_8, error_8_9), "points": sorted_points(skews, codes)}


def measure(ctx, workdir, **options):
    """Step, the 7-to-8 and 8-to-9 boundary skews, the offset of code 8, and the latest
    settling and earliest change of the word after the start pin over every pair, in ps.

    Start comes from ref_buffer and stop from a retime_ff, and the skews are stop minus start
    at the TDC's own pins.
    """
    workdir = Path(workdir)
    print(f"tdc: corner {ctx.corner}, measuring step and boundaries", flush=True)
    lead = calibrate(ctx, workdir, name="tdc_measure_lead", **options)
    state = {"runs": 1, "cpu_s": lead["cpu_s"], "valid_ps": [], "settle_ps": [],
             "change_ps": [], "delays": lead["delays"]}

    # Run each batch of skews as one transient, placed from the latest source delays
    def evaluate(skews, core=False):
        result = run_led(ctx, workdir, skews, name=f"tdc_measure{state['runs']}",
                         delays=state["delays"], step=lead["step_ps"], core=core, **options)
        state["runs"] += 1
        state["cpu_s"] += result["cpu_s"]
        state["valid_ps"] += result["valid_ps"]
        state["settle_ps"] += result["settle_ps"]
        state["change_ps"] += result["change_ps"]
        state["delays"] = result["delays"]
        miss = max(abs(placed - skew) for placed, skew in zip(result["placed"], skews))
        print(f"tdc: {len(skews)} pairs placed within {miss:.2f} ps, {result['cpu_s']:.1f} s CPU",
              flush=True)
        return result["placed"], result["codes"]

    # Place the coarse pairs around the boundaries of a centred code 8, half a step each way
    half = lead["step_ps"] / 2
    coarse = [centre + offset for centre in (-half, half) for offset in COARSE_AROUND_PS]
    search = search_boundaries(evaluate, coarse=coarse, spacing=FILL_PS,
                               extend_step=EXTEND_STEP_PS, extend_count=EXTEND_COUNT)

    # Read both boundaries again from pairs a reference period apart, as the core sees its
    # stops, with start high for half of it as clk_ref is. The search's closer pairs place
    # them; each transient is led by a lone start a period before its first pair.
    def evaluate_core(skews):
        return evaluate(skews, core=True)

    print("tdc: reading the boundaries at the core's spacing", flush=True)
    result = read_near(evaluate_core, [search[key] + CORE_SHIFT_PS
                                       for key in ("skew_7_8_ps", "skew_8_9_ps")])
    result["search"] = {key: search[key] for key in ("skew_7_8_ps", "skew_8_9_ps", "offset_ps")}
    print(f"tdc: at the core's spacing 7-8 moved {result['skew_7_8_ps'] - search['skew_7_8_ps']:+.2f}"
          f" ps and 8-9 {result['skew_8_9_ps'] - search['skew_8_9_ps']:+.2f} ps from the search's "
          f"pairs", flush=True)

    # Run stops eight and seven steps early, where the word changes soonest after the start.
    # After the leading pair's code 16 the first one turns every output over, the second raises q0.
    early = [result["offset_ps"] + steps * lead["step_ps"] for steps in EARLY_STEPS]
    _, early_codes = evaluate(early)
    print(f"tdc: early stops {np.round(early, 2).tolist()} read codes {early_codes}", flush=True)
    result.update({"corner": ctx.corner, "step_ps": lead["step_ps"],
                   "valid_ps": max(state["valid_ps"]),
                   "word_settle_ps": latest_settle(state["settle_ps"]),
                   "word_change_ps": earliest_change(state["change_ps"]),
                   "transients": state["runs"],
                   "start_delay_ps": lead["delays"]["start_ps"],
                   "stop_delay_ps": lead["delays"]["stop_ps"], "cpu_s": state["cpu_s"]})
    print(f"tdc: 7-8 at {result['skew_7_8_ps']:.2f} ps, 8-9 at {result['skew_8_9_ps']:.2f} ps, "
          f"offset {result['offset_ps']:.2f} ps, word settled {result['word_settle_ps']:.1f} ps "
          f"and first changed {result['word_change_ps']:.1f} ps after start, "
          f"{state['cpu_s']:.0f} s CPU", flush=True)
    return result


def power(ctx, workdir, cycles=2, skew_ps=0.0, name="tdc_power", delays=None, **options):
    """Mean TDC supply power in uW over the last reference cycle, start and stop at 250 MHz.

    Stop rises on one ck2 edge in thirteen, as it does for N = 26.
    """
    if cycles < 2:
        raise TdcError("power needs at least two cycles")
    delays = dict(DELAY_GUESS if delays is None else delays)
    period = 1e12 / REFERENCE_HZ
    ck2_period = period / CORE_CK2_CYCLES
    origin = (ck2_period + FIRST_EDGE_PS
              + max(0.0, skew_ps + delays["start_ps"] - delays["stop_ps"]))
    stops = [origin + index * period for index in range(cycles)]
    starts = [stop + delays["stop_ps"] - skew_ps - delays["start_ps"] for stop in stops]
    layout = {"origin": origin, "period": period, "ck2_period": ck2_period,
              "start_rises": starts, "start_falls": [start + period / 2 for start in starts],
              "end": origin + cycles * period}
    layout.update(tc_edges(stops, ck2_period))
    deck = drive_deck(ctx, name, layout, ["i(vsupply)"], **options)
    log, cpu = spice.run(deck, workdir, name)
    wave = spice.read_raw(Path(workdir) / f"{name}.raw")
    if "i(vsupply)" not in wave:
        raise TdcError(f"{name}: supply current not in the raw file")
    time = wave["time"]
    begin = (layout["end"] - period) * 1e-12
    stop = layout["end"] * 1e-12
    if time[-1] < stop * (1 - 1e-9):
        raise TdcError(f"{name}: transient stopped early")
    mask = (time >= begin) & (time <= stop)
    charge = -np.trapezoid(wave["i(vsupply)"][mask], time[mask])
    watts = charge * ctx.vdd / (time[mask][-1] - time[mask][0])
    print(f"tdc: {watts * 1e6:.1f} uW over one {period:.0f} ps cycle", flush=True)
    return {"power_uw": watts * 1e6, "cpu_s": cpu}
