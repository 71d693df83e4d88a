"""Source and drain junctions of the FinFETs"""

import re
from pathlib import Path

# The kit's BSIM-CMG cards set bulkmod = 1 and leave ASEJ, ADEJ, PSEJ and PDEJ at zero, so a
# device given only l and nfin has no source or drain junction capacitance. Every device
# therefore states its junction geometry. The cards also leave CJS and CJSWS at the BSIM-CMG
# defaults (5e-4 F/m2 and 5e-10 F/m), so the sidewall term dominates the capacitance.
#
# The geometry comes from the ASAP7 PDK Design Rule Manual, Section 3.3 FIN design rules (fin
# pitch 27 nm, FIN.S.1; fin width 7 nm, FIN.W.1) and Section 3.4 GATE design rules (gate pitch
# 54 nm, GATE.S.1; gate width 20 nm, GATE.W.1; gate spacing 34 nm, GATE.S.2). A source or
# drain is a rectangle nfin fin pitches wide along the gate. A diffusion of its own runs the
# 34 nm to the next gate or diffusion break. A diffusion shared inside a series stack gives
# each device on it half of that length. The gate edge is left out of the perimeter because BSIM-CMG takes
# that sidewall from TFIN and NFIN itself. The values are totals for the device, since
# BSIM-CMG does not multiply them by NFIN.
FIN_PITCH = 27e-9
GATE_SPACING = 34e-9
SHARED_LENGTH = GATE_SPACING / 2

MODELS = ("nmos_lvt", "pmos_lvt")
WIRE_LOAD = "{cwire*cscale*wire_scale}"
KEYS = ("asej", "adej", "psej", "pdej")
RELATIVE_TOLERANCE = 1e-6


class JunctionError(ValueError):
    pass


def junction(nfin, shared=False):
    """Area in m2 and perimeter in m of one source or drain of a device with nfin fins."""
    if isinstance(nfin, bool) or not isinstance(nfin, int) or nfin < 1:
        raise JunctionError(f"nfin {nfin!r} is not a positive whole number")
    width = nfin * FIN_PITCH
    if shared:
        return width * SHARED_LENGTH, 2 * SHARED_LENGTH
    return width * GATE_SPACING, width + 2 * GATE_SPACING


def parameters(nfin, source_shared=False, drain_shared=False):
    """Instance parameter text for a device, as it is written in the netlists."""
    source = junction(nfin, source_shared)
    drain = junction(nfin, drain_shared)
    return (f"asej={source[0]:.6g} adej={drain[0]:.6g} "
            f"psej={source[1]:.6g} pdej={drain[1]:.6g}")


# Netlist reading

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, with line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise JunctionError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def tokens(line):
    """Split a line on blanks outside braces and parentheses."""
    found, depth, current = [], 0, ""
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise JunctionError(f"unbalanced brackets in '{line}'")
        if char.isspace() and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise JunctionError(f"unbalanced brackets in '{line}'")
    if current:
        found.append(current)
    return found


class Device:
    def __init__(self, number, name, nodes, model, params):
        self.number = number
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.params = params


class Scope:
    """One subcircuit, or the top level, with its ports and every connection of each node."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = set(ports)
        self.devices = []
        self.links = {}

    def link(self, node, kind):
        self.links.setdefault(node, []).append(kind)


def read_scopes(text):
    """Parse a netlist into scopes; devices are the instances whose names begin with N."""
    scopes = [Scope("(top)", [])]
    current = scopes[0]
    for number, line in logical_lines(text):
        words = tokens(line.lower())
        head = words[0]
        if head == ".subckt":
            if current is not scopes[0]:
                raise JunctionError(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise JunctionError(f"line {number}: .subckt without a name")
            current = Scope(words[1], [word for word in words[2:] if "=" not in word])
            scopes.append(current)
        elif head == ".ends":
            if current is scopes[0]:
                raise JunctionError(f"line {number}: .ends outside a subcircuit")
            current = scopes[0]
        elif head.startswith("."):
            continue
        elif head.startswith("n"):
            _read_device(current, number, words)
        elif head.startswith("c"):
            if len(words) < 4:
                raise JunctionError(f"line {number}: capacitor {head} is incomplete")
            kind = "wire" if words[3] == WIRE_LOAD else "capacitor"
            for node in words[1:3]:
                current.link(node, kind)
        else:
            nodes = words[1:-1] if head.startswith("x") else words[1:3]
            for node in nodes:
                if "=" not in node:
                    current.link(node, "other")
    if current is not scopes[0]:
        raise JunctionError(f"{current.name} has no .ends")
    return scopes


def _read_device(scope, number, words):
    if len(words) < 6:
        raise JunctionError(f"line {number}: device {words[0]} is incomplete")
    nodes, model = words[1:5], words[5]
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise JunctionError(f"line {number}: device {words[0]} has a stray word '{word}'")
        if key in params:
            raise JunctionError(f"line {number}: device {words[0]} gives {key} twice")
        params[key] = value
    device = Device(number, words[0], nodes, model, params)
    scope.devices.append(device)
    drain, gate, source, bulk = nodes
    scope.link(drain, ("sd", model))
    scope.link(source, ("sd", model))
    scope.link(gate, "gate")
    scope.link(bulk, "bulk")


def stack_nodes(scope):
    """Nodes that join only sources and drains of one device type, besides their wire load.

    A node that reaches a gate, a bulk, a designed capacitor, a subcircuit pin, any other
    element or a port of the scope is no stack node.
    """
    found = set()
    for node, kinds in scope.links.items():
        if node in scope.ports or node == "0":
            continue
        terminals = [kind for kind in kinds if kind != "wire"]
        if len(terminals) < 2 or not all(isinstance(kind, tuple) for kind in terminals):
            continue
        if len({model for _, model in terminals}) == 1:
            found.add(node)
    return found


# Checks

def _number(text):
    try:
        return float(text)
    except ValueError:
        raise JunctionError(f"'{text}' is not a literal number") from None


def device_problems(scope, device, stacked):
    """What is wrong with one device's junction parameters; empty when it follows the geometry."""
    where = f"line {device.number}: {scope.name}.{device.name}"
    if device.model not in MODELS:
        return [f"{where}: model {device.model} is not one of {', '.join(MODELS)}"]
    if "nfin" not in device.params:
        return [f"{where}: no nfin"]
    try:
        nfin = int(device.params["nfin"])
    except ValueError:
        return [f"{where}: nfin {device.params['nfin']} is not a whole number"]
    missing = [key for key in KEYS if key not in device.params]
    if missing:
        return [f"{where}: no {', '.join(missing)}"]
    source_shared = device.source in stacked
    drain_shared = device.drain in stacked
    source_area, source_perimeter = junction(nfin, source_shared)
    drain_area, drain_perimeter = junction(nfin, drain_shared)
    expected = {"asej": source_area, "adej": drain_area,
                "psej": source_perimeter, "pdej": drain_perimeter}
    problems = []
    for key in KEYS:
        try:
            value = _number(device.params[key])
        except JunctionError as error:
            problems.append(f"{where}: {key} {error}")
            continue
        if abs(value - expected[key]) > RELATIVE_TOLERANCE * expected[key]:
            node = device.source if key in ("asej", "psej") else device.drain
            geometry = "shared" if node in stacked else "own"
            problems.append(f"{where}: {key}={value:g} but {nfin} fins with the {geometry} "
                            f"diffusion of node {node} give {expected[key]:.6g}")
    return problems


def problems(text):
    """Every junction fault of the devices in a netlist text, and the count of devices."""
    faults, count = [], 0
    for scope in read_scopes(text):
        stacked = stack_nodes(scope)
        for device in scope.devices:
            count += 1
            faults += device_problems(scope, device, stacked)
    return faults, count


def check_files(paths):
    """Junction faults of every file, named by file, and the count of devices read."""
    faults, count = [], 0
    for path in paths:
        found, devices = problems(Path(path).read_text())
        faults += [f"{Path(path).name}: {fault}" for fault in found]
        count += devices
    return faults, count


def annotate(text):
    """The netlist with each device's junction parameters written or rewritten in place.

    Only single-line devices are handled, which is how the project writes them.
    """
    expected = {}
    for scope in read_scopes(text):
        stacked = stack_nodes(scope)
        for device in scope.devices:
            nfin = int(device.params["nfin"])
            expected[device.number] = parameters(nfin, device.source in stacked,
                                                 device.drain in stacked)
    lines = text.splitlines(keepends=True)
    for number, values in expected.items():
        if number < len(lines) and lines[number].lstrip().startswith("+"):
            raise JunctionError(f"line {number}: a device over several lines is not rewritten")
        line = lines[number - 1]
        ending = "\n" if line.endswith("\n") else ""
        body, dollar, comment = line.rstrip("\n").partition("$")
        kept = re.sub(r"\s+(asej|adej|psej|pdej)=\S+", "", body.rstrip())
        gap = body[len(body.rstrip()):] or " "
        lines[number - 1] = f"{kept} {values}" + (f"{gap}${comment}" if dollar else "") + ending
    return "".join(lines)
