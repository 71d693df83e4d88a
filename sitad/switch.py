"""Coarse switch bench"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sitad import dco, junction, measure, spice
from sitad.bench import report_work
from sitad.measure import MeasurementError

WIDTHS = (13, 26, 39, 52, 78, 104)
UNIT = "dco_unit"
STAGE = "dco_stage"
CELLS = {"lb0": "dco_lb0", "mt": "dco_mt"}
WEIGHT = 8  # thermometer cell over LSB cell
TARGET_HZ = 6.5e9
WORKERS = spice.worker_count(2)

# Ring runs. Against a 0.125 ps limit, lsb_weight read 0.24% low at 0.5 ps at tt, and 0.07%
# low at 0.25 ps at tt and 0.09% at ff. Off cells start from 0 V and leak toward their
# settled level, which moves the period at 105 C by up to 10 fs over the window, so the
# window's halves may differ by a ten-thousandth. A ring still starting differs by
# picoseconds.
MAX_STEP_PS = 0.25
SETTLE_PERIODS = 3
WINDOW_PERIODS = 6
SETTLED_SHARE = 1e-4
RUN_PERIODS = 1.05 * (SETTLE_PERIODS + WINDOW_PERIODS + 0.5)

# Lumped load search, from two loads that bracket 6.5 GHz at every corner, the second run
# long enough for the ring at 4 GHz
LOAD_GUESSES_F = (150e-15, 300e-15)
GUESS_STRETCH = 1.7
LOAD_TOLERANCE = 1e-3

# First guesses of a cell's capacitance in units of its nominal capacitor, only to place the
# first of its two runs
GUESS_OFF = 0.14
GUESS_ON = 0.98

# On-resistance: drain held this far either side of the source
PROBE_VOLTS = 0.01


class NetlistError(ValueError):
    pass


def say(text):
    print(f"switch: {text}", file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Netlist reading

def expanded(text, base=None, depth=0):
    """Netlist text with every .include replaced by the file's text."""
    if depth > 8:
        raise NetlistError("includes nest deeper than 8 files")
    lines = []
    for raw in text.splitlines():
        words = raw.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise NetlistError(".include without a file")
            path = Path(words[1].strip().strip("\"'"))
            if not path.is_absolute() and base is not None:
                path = Path(base) / path
            if not path.is_file():
                raise NetlistError(f"included file {path} is missing")
            lines.append(expanded(path.read_text(), path.parent, depth + 1))
        else:
            lines.append(raw)
    return "\n".join(lines)


def subcircuits(text):
    """Each subcircuit's ports and its element lines, continuations joined, comments dropped."""
    found, current = {}, None
    for number, line in junction.logical_lines(text):
        words = junction.tokens(line)
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current}")
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            current = words[1].lower()
            found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word],
                              "lines": []}
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current]["lines"].append(words)
    if current is not None:
        raise NetlistError(f"{current} has no .ends")
    return found


def subcircuit(found, name):
    if name not in found:
        raise NetlistError(f"the netlist defines no {name}")
    return found[name]


def devices(body):
    return [words for words in body["lines"] if words[0].lower().startswith("n")]


def keyword(words, key):
    for word in words:
        name, equals, value = word.partition("=")
        if equals and name.lower() == key:
            return value
    raise NetlistError(f"{words[0]} has no {key}")


def fins(words):
    value = keyword(words, "nfin")
    if not re.fullmatch(r"\d+", value):
        raise NetlistError(f"{words[0]}: nfin {value} is not a whole number")
    return int(value)


def unit_switch(found):
    """The one switch of the coarse unit, checked to follow the junction rule of its fins."""
    switches = devices(subcircuit(found, UNIT))
    if len(switches) != 1 or switches[0][5].lower() != "nmos_lvt":
        raise NetlistError(f"{UNIT} must hold exactly one nmos_lvt switch")
    words = switches[0]
    nfin = fins(words)
    expected = dict(zip(junction.KEYS, [float(value.split("=")[1]) for value
                                        in junction.parameters(nfin).split()]))
    for key, value in expected.items():
        given = float(keyword(words, key))
        if abs(given - value) > junction.RELATIVE_TOLERANCE * value:
            raise NetlistError(f"{UNIT}: {key}={given:g} does not follow {nfin} fins, so its "
                               "variants can't be scaled as the netlist is")
    return words


def nominal_capacitance(found, cscale):
    """The unit's designed capacitor in farads at the corner's cscale."""
    capacitors = [words for words in subcircuit(found, UNIT)["lines"]
                  if words[0].lower().startswith("c")
                  and not words[3].lower().startswith("{cwire")]
    if len(capacitors) != 1:
        raise NetlistError(f"{UNIT} must hold exactly one designed capacitor")
    match = re.fullmatch(r"\{([0-9.]+(?:e-?\d+)?)([afpn]?)\*cscale\}", capacitors[0][3].lower())
    if not match:
        raise NetlistError(f"{UNIT}: capacitor value {capacitors[0][3]} is not NUMBER*cscale")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match.group(2)]
    return float(match.group(1)) * scale * cscale


def variant_name(nfin):
    return f"switch_unit_{nfin}"


def variant(found, nfin):
    """A copy of the coarse unit with its switch given nfin fins and the matching junctions."""
    if isinstance(nfin, bool) or not isinstance(nfin, int) or nfin < 1:
        raise NetlistError(f"nfin {nfin!r} is not a positive whole number")
    body = subcircuit(found, UNIT)
    chosen = unit_switch(found)
    geometry = dict(word.split("=") for word in junction.parameters(nfin).split())
    lines = [f".subckt {variant_name(nfin)} {' '.join(body['ports'])}"]
    for words in body["lines"]:
        if words is chosen:
            old = fins(words)
            changed = []
            for word in words:
                key = word.partition("=")[0].lower()
                if key == "nfin":
                    word = f"nfin={nfin}"
                elif key == "delvtrand":
                    word, count = re.subn(rf"sqrt\(\s*{old}\s*\)", f"sqrt({nfin})", word)
                    if count != 1:
                        raise NetlistError(f"{UNIT}: delvtrand does not scale with sqrt({old})")
                elif key in geometry:
                    word = f"{key}={geometry[key]}"
                changed.append(word)
            words = changed
        lines.append(" ".join(words))
    return "\n".join(lines + [".ends"]) + "\n"


def ring_inverter(found):
    """The ring stage's nmos and pmos, whose drains are out and gates in."""
    pair = {}
    for words in devices(subcircuit(found, STAGE)):
        drain, gate = (node.lower() for node in words[1:3])
        if drain == "out" and gate == "in":
            model = words[5].lower()
            if model in pair:
                raise NetlistError(f"{STAGE} holds more than one {model} from in to out")
            pair[model] = words
    if set(pair) != {"nmos_lvt", "pmos_lvt"}:
        raise NetlistError(f"{STAGE} needs one nmos_lvt and one pmos_lvt from in to out")
    return pair["nmos_lvt"], pair["pmos_lvt"]


def placed(words, name, nodes):
    """A device line renamed and with its four nodes renamed through the nodes map."""
    terminals = [nodes.get(node.lower(), node) for node in words[1:5]]
    return " ".join([name] + terminals + words[5:])


def connected(words, name, terminals):
    """A device line renamed and given the four terminals in order."""
    return " ".join([name] + list(terminals) + words[5:])


# Decks

# Each cell is read in a transient on a ring of the DCO's own inverters at 6.5 GHz, with the
# rest of every node's banks lumped into one capacitor. On the ring's rail-to-rail edges an
# on switch leaves its linear region and an off cell's inner net swings with the node, so a
# small-signal reading at one bias would miss both. The cell sits on all three nodes on one
# control line with its bridge, as in the DCO, where the swings of the three nodes largely
# cancel on the line. With a thermometer cell on one node alone, its gates followed its inner
# nets through the bridge and it read its off capacitance 13% low.
#
# A cell's capacitance is the lumped capacitance that it replaces with the ring held at its
# bare period, so every cell is read at the same edges. Read at a fixed lumped load, a
# thermometer cell slows the ring by a quarter, its units lose less on the slower edges, and
# its step came out 0.4% high against eight LSB steps.

def ring_deck(ctx, found, load_f, cell=None, state=0, raw="ring.raw", stretch=1.0):
    """Three ring inverters of the DCO with the rest of each node's banks lumped into load_f,
    and cell, if any, on every node on one control line at state."""
    nmos, pmos = ring_inverter(found)
    stop_ns = stretch * RUN_PERIODS / TARGET_HZ * 1e9
    deck = [f"* Coarse cell {cell or 'none'} at {state} on a ring node", ctx.header,
            f".param mismatch=0 wire_scale={spice.wire_scale()}", ctx.netlist]
    if cell and cell.startswith("switch_unit_"):
        deck.append(variant(found, int(cell.rsplit("_", 1)[1])))
    deck += ["* Supply", "Vdd vdd 0 {vdd}", "", "* Ring"]
    for stage in range(3):
        node_in, node_out = f"r{stage + 1}", f"r{(stage + 1) % 3 + 1}"
        nodes = {"in": node_in, "out": node_out, "vss": "0", "vdd": "vdd"}
        deck += [placed(nmos, f"Nn{stage + 1}", nodes), placed(pmos, f"Np{stage + 1}", nodes)]
    deck += ["", "* Banks lumped"]
    deck += [f"Cbank{node} r{node} 0 {load_f:.6e}" for node in (1, 2, 3)]
    deck += [f"Cwire{node} r{node} 0 {{cwire*cscale*wire_scale}}" for node in (1, 2, 3)]
    initial = ["v(r1)=0", "v(r2)={vdd}", "v(r3)=0"]
    if cell:
        deck += ["", "* Cells under test"]
        deck += [f"Xcell{node} r{node} ctl 0 {cell}" for node in (1, 2, 3)]
        deck += ["", "* Control line", f"Rctl ctl drive {dco.BRIDGE_OHMS:g}",
                 f"Vctl drive 0 {{vdd*{int(state)}}}", "Cwctl ctl 0 {cwire*cscale*wire_scale}"]
        initial.append(f"v(ctl)={{vdd*{int(state)}}}")
    deck += ["", f".ic {' '.join(initial)}", ".options method=trap",
             f".tran 0.1p {stop_ns:.4f}n 0 {MAX_STEP_PS:g}p uic", ".control",
             "set filetype=binary", "run", f"write {raw} v(r1)", "quit", ".endc", ".end", ""]
    return "\n".join(deck)


def resistance_deck(ctx, found, widths, raw="on.raw"):
    """Each switch width with its gate at vdd and its drain held either side of the source."""
    chosen = unit_switch(found)
    deck = ["* Coarse switch on-resistance", ctx.header,
            f".param mismatch=0 wire_scale={spice.wire_scale()}",
            "Vgate gate 0 {vdd}"]
    for nfin in widths:
        copy = junction.tokens(variant(found, nfin).splitlines()[
            1 + subcircuit(found, UNIT)["lines"].index(chosen)])
        for sign, label in ((1, "p"), (-1, "m")):
            drain = f"d{nfin}{label}"
            deck += [f"Vd{nfin}{label} {drain} 0 {sign * PROBE_VOLTS:g}",
                     connected(copy, f"N{nfin}{label}", (drain, "gate", "0", "0"))]
    deck += [".control", "set filetype=binary", "op", f"write {raw}", "quit", ".endc", ".end", ""]
    return "\n".join(deck)


# Measurements

def ring_period(time, wave, vdd, settle_s, min_periods=WINDOW_PERIODS):
    """Mean period of the rising mid-rail crossings after settle_s, over whole periods. The
    two halves of the window must agree within SETTLED_SHARE of the period."""
    edges = measure.crossings(time, wave, vdd / 2)
    edges = edges[edges >= settle_s]
    if len(edges) < min_periods + 1:
        raise MeasurementError(f"{len(edges)} rising edges after {settle_s * 1e9:.3f} ns, "
                               f"{min_periods + 1} needed")
    periods = np.diff(edges)
    half = len(periods) // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    mean = (edges[-1] - edges[0]) / len(periods)
    if abs(late - early) > SETTLED_SHARE * mean:
        raise MeasurementError(f"the ring period still moves by {abs(late - early) * 1e15:.2f} fs")
    return float(mean)


def read_period(path, vdd, settle_s=SETTLE_PERIODS / TARGET_HZ):
    """The ring period of a written run."""
    wave = spice.read_raw(path)
    if "time" not in wave or "v(r1)" not in wave:
        raise MeasurementError(f"{path} lacks time or v(r1)")
    return ring_period(wave["time"], wave["v(r1)"], vdd, settle_s)


def secant(points, target):
    """The load at which the period meets target, on the line through the last two points."""
    if len(points) < 2:
        raise MeasurementError("two runs are needed")
    (load1, period1), (load2, period2) = points[-2], points[-1]
    if not all(np.isfinite([load1, period1, load2, period2])):
        raise MeasurementError("a run gave no finite period")
    if load1 == load2 or (period2 - period1) / (load2 - load1) <= 0:
        raise MeasurementError("the period did not grow with the load")
    return load1 + (target - period1) * (load2 - load1) / (period2 - period1)


def on_resistance(current_plus, current_minus, volts=PROBE_VOLTS):
    """Resistance from the drain sources' branch currents at +volts and -volts. ngspice counts a
    source's current positive into its plus terminal, so a drain above the source reads
    negative."""
    values = np.array([current_plus, current_minus], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a drain current is not finite")
    conductance = (current_minus - current_plus) / (2 * volts)
    if not conductance > 0 or current_plus >= 0 or current_minus <= 0:
        raise MeasurementError("the drain currents do not follow the drain voltage")
    return 1.0 / conductance


def read_resistances(path, labels):
    """On-resistance of each label's pair of drain sources Vd<label>p and Vd<label>m in a
    written operating point."""
    currents = spice.read_raw(path)
    resistances = {}
    for label in labels:
        names = []
        for side in "pm":
            source = f"vd{label}{side}"
            found = [name for name in (f"i({source})", f"{source}#branch") if name in currents]
            if not found:
                raise MeasurementError(f"{path} lacks the current of {source}")
            names.append(found[0])
        resistances[label] = on_resistance(currents[names[0]][0], currents[names[1]][0])
    return resistances


def weight(lsb_step, msb_step, ratio=WEIGHT):
    """The LSB cell's step times the weight ratio over the thermometer cell's step."""
    if not (np.isfinite(lsb_step) and np.isfinite(msb_step)) or lsb_step <= 0 or msb_step <= 0:
        raise MeasurementError("both steps must be positive")
    return ratio * lsb_step / msb_step


# Runs

class Bench:
    def __init__(self, ctx):
        self.ctx = ctx
        self.found = subcircuits(expanded(ctx.netlist, os.environ.get("SIGNOFF_DIR")))
        unit_switch(self.found)
        self.nominal = nominal_capacitance(self.found, ctx.params["cscale"])
        self.cpu = 0.0
        self.runs = 0

    def period(self, load_f, cell=None, state=0, name="ring", stretch=1.0):
        folder = Path(self.ctx.workdir) / name
        raw = folder / "ring.raw"
        raw.unlink(missing_ok=True)
        spice.run(ring_deck(self.ctx, self.found, load_f, cell, state, stretch=stretch), folder,
                  "ring")
        self.runs += 1
        return read_period(raw, self.ctx.vdd)

    def operating_point(self):
        """The lumped load that runs the bare ring at 6.5 GHz, its period and its slope."""
        target = 1 / TARGET_HZ
        points = [(load, self.period(load, name=f"load_{index}", stretch=GUESS_STRETCH))
                  for index, load in enumerate(LOAD_GUESSES_F)]
        for index in range(2, 6):
            load = secant(points, target)
            points.append((load, self.period(load, name=f"load_{index}")))
            if abs(points[-1][1] - target) < LOAD_TOLERANCE * target:
                (load1, period1), (load2, period2) = points[-2], points[-1]
                return load2, period2, (period2 - period1) / (load2 - load1)
        raise MeasurementError("the bare ring did not reach 6.5 GHz in six runs")

    def equivalent(self, cell, state, guess, load, period, slope, runs=2):
        """The ideal capacitance that the cell replaces on every node with the ring held at
        its period: one run at a guess, corrected by the bare ring's slope, and with two runs
        a second at the corrected load and the line through both."""
        name = f"{cell}_{'on' if state else 'off'}"
        points = [(load - guess, self.period(load - guess, cell, state, f"{name}_0"))]
        corrected = load - guess - (points[0][1] - period) / slope
        if runs == 1:
            return load - corrected
        points.append((corrected, self.period(corrected, cell, state, f"{name}_1")))
        return load - secant(points, period)


def measure_all(ctx):
    start = os.times()
    bench = Bench(ctx)
    say(f"corner {ctx.corner}, nominal unit {bench.nominal * 1e15:.3f} fF, run folder "
        f"{ctx.workdir}")
    load, period, slope = bench.operating_point()
    say(f"lumped load {load * 1e15:.2f} fF a node for {1e-9 / period:.4f} GHz, "
        f"{slope * 1e-3:.3f} ps/fF")

    def one(job):
        cell, state, guess, runs = job
        value = bench.equivalent(cell, state, guess, load, period, slope, runs)
        say(f"{cell} {'on' if state else 'off'}: {value * 1e15:.4f} fF")
        return (cell, state), value

    # Read the LSB cell with two runs a state, then the thermometer cell from eight times its
    # figures with two runs, and each width from the LSB cell's figures with one run
    lsb, msb = CELLS["lb0"], CELLS["mt"]
    first = [(lsb, state, (GUESS_ON if state else GUESS_OFF) * bench.nominal, 2)
             for state in (0, 1)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        values = dict(pool.map(one, first))
        rest = [(msb, state, WEIGHT * values[(lsb, state)], 2) for state in (0, 1)]
        rest += [(variant_name(nfin), state, values[(lsb, state)], 1)
                 for nfin in WIDTHS for state in (0, 1)]
        values.update(pool.map(one, rest))

    # On-resistance at zero drain bias with the gate at the supply
    folder = Path(ctx.workdir) / "on"
    raw = folder / "on.raw"
    raw.unlink(missing_ok=True)
    spice.run(resistance_deck(ctx, bench.found, WIDTHS), folder, "on")
    bench.runs += 1
    resistances = read_resistances(raw, WIDTHS)

    # Count the CPU of every simulation that the workers waited for
    end = os.times()
    bench.cpu = sum(getattr(end, key) - getattr(start, key)
                    for key in ("user", "system", "children_user", "children_system"))
    return bench, values, resistances


def figures(bench, values, resistances):
    """Every printed figure, in femtofarads and ohms."""
    result = {}
    for nfin in WIDTHS:
        off, on = values[(variant_name(nfin), 0)], values[(variant_name(nfin), 1)]
        result[f"off_cap_ff_{nfin}"] = off * 1e15
        result[f"on_ohm_{nfin}"] = resistances[nfin]
        result[f"step_ff_{nfin}"] = (on - off) * 1e15
    steps = {}
    for label, subckt in CELLS.items():
        off, on = values[(subckt, 0)], values[(subckt, 1)]
        steps[label] = on - off
        result[f"{label}_off_cap_ff"] = off * 1e15
        result[f"{label}_step_ff"] = steps[label] * 1e15
    result["lsb_weight"] = weight(steps["lb0"], steps["mt"])
    result["lsb_step_share"] = steps["lb0"] / bench.nominal
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coarse LSB switch width against "
                                     "off-capacitance, on-resistance and effective step")
    parser.add_argument("--corner", help="corner to run outside signoff (tt, ss, ff)")
    parser.add_argument("--workdir", help="run folder outside signoff")
    args = parser.parse_args(argv)
    ctx = spice.Context(args.corner, workdir=args.workdir or (
        None if args.corner is None else spice.ROOT / "runs" / "switch" / args.corner))
    bench, values, resistances = measure_all(ctx)
    for name, value in figures(bench, values, resistances).items():
        report(name, value)
    say(f"{bench.runs} runs, {bench.cpu:.1f} s CPU")
    report_work()
    report("cpu_s", bench.cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
