"""Running ngspice on the project's decks and reading its raw files."""

import fcntl
import math
import os
import re
import subprocess
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sitad.limits.toml"
CELLS = ["ref_buffer", "dco", "div2", "divcount", "retime_ff", "tdc", "out_buffer"]

MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


# Corners and their crossings (corner, temperature, supply, cscale, rscale); None keeps the
# corner's own value
CONDITIONS = {
    "tt": ("tt", None, None, None, None),
    "ss": ("ss", None, None, None, None),
    "ff": ("ff", None, None, None, None),
    "ss_cold": ("ss", 0, None, None, None),
    "ff_hot_low": ("ff", 105, 0.665, None, None),
    "ss_small_c": ("ss", None, None, 0.9, 0.85),
    "ff_large_c": ("ff", None, None, 1.1, 1.15),
}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corners():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data["corner"]}


def corner_header(name, temp=None, vdd=None, seed=None):
    """Write the same header that signoff gives a bench, for runs outside signoff."""
    corner = corners()[name]
    model = pdk_root() / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [f"* {name}", f".include {model}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd'] if vdd is None else vdd}")
    for key, value in corner["params"].items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cells_netlist(cells=CELLS):
    return "".join(f'.include "{ROOT / "circuits" / (cell + ".sp")}"\n' for cell in cells)


class Context:
    """Header, netlist and corner of one bench run, from signoff or from a corner name."""

    def __init__(self, corner=None, workdir=None, temp=None, vdd=None):
        if corner is None and "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.params = {key: float(os.environ[f"SIGNOFF_{key.upper()}"])
                           for key in ("cscale", "rscale", "cwire", "sigma_vt")}
        else:
            corner = corner or "tt"
            data = corners()[corner]
            self.corner = corner
            self.header = corner_header(corner, temp=temp, vdd=vdd)
            self.netlist = cells_netlist()
            self.workdir = Path(workdir or ROOT / "runs" / corner)
            self.vdd = float(data["vdd"] if vdd is None else vdd)
            self.temp = float(data["temp"] if temp is None else temp)
            self.params = dict(data["params"])
        self.workdir.mkdir(parents=True, exist_ok=True)


def with_params(header, values):
    """The header with each named .param line set to a new value; a name it lacks raises."""
    lines = header.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=")
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ValueError(f"the header holds {len(found)} .param {name} lines, one expected")
        lines[found[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


def condition_context(name, workdir, cells=None):
    """Build a Context for a corner or one of its crossings, with the given cells only."""
    corner, temp, vdd, cscale, rscale = CONDITIONS[name]
    ctx = Context(corner, workdir=workdir, temp=temp, vdd=vdd)
    if cells is not None:
        ctx.netlist = cells_netlist(cells)
    passives = {key: value for key, value in (("cscale", cscale), ("rscale", rscale))
                if value is not None}
    ctx.header = with_params(ctx.header, passives)
    ctx.params.update(passives)
    ctx.condition = name
    return ctx


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""

# A recovered singular matrix at the operating point (a floating thermal node of
# BSIM-CMG, cleared by gmin stepping) is not an error; a failed stepping is.
FATAL = re.compile(r"(?i)(^error|\berror:|timestep too small|stepping failed|\bfailed\b|"
                   r"aborted|fatal|cannot|can't find|unknown subckt|could not find|no such)")


def wire_scale(given=None):
    """The wire scale of a deck: given, or else this run's SITAD_WIRE_SCALE (1 when unset)."""
    if given is not None:
        return given
    text = os.environ.get("SITAD_WIRE_SCALE")
    if text is None:
        return 1
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"SITAD_WIRE_SCALE={text!r} is not a positive finite number")
    return int(value) if value.is_integer() else value


def slot_count():
    """Simulations that may run at once: one a core that this process may use."""
    count = os.environ.get("SITAD_SLOT_COUNT")
    return int(count) if count else max(1, len(os.sched_getaffinity(0)))


def worker_count(most):
    """Workers for a pool that starts simulations or Python work: at most one a core that
    this process may use, and never more than most."""
    return max(1, min(int(most), slot_count()))


def take_slot(folder=None, count=None, poll=0.2):
    """Lock one of count slot files and return its descriptor, waiting while all are held.

    Every bench of a run shares the slots in build/slots, so the simulations of all of them
    together never outnumber the cores. The descriptor goes to the ngspice process, whose
    exit frees the slot.
    """
    folder = Path(folder or os.environ.get("SITAD_SLOTS") or ROOT / "build" / "slots")
    folder.mkdir(parents=True, exist_ok=True)
    count = count or slot_count()
    while True:
        for index in range(count):
            descriptor = os.open(folder / f"slot{index}", os.O_RDWR | os.O_CREAT, 0o644)
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return descriptor
            except BlockingIOError:
                os.close(descriptor)
        time.sleep(poll)


# Counted work
# A run's work is its time points times its BSIM-CMG devices, which sets most of its CPU and,
# unlike seconds, does not move with the load on the host.

ANALYSES = {"ac", "dc", "disto", "noise", "op", "pz", "resume", "run", "sens", "sp", "tf", "tran"}
READING = "rusage accept"
ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\S*)\s*$")
ACCEPTED = re.compile(r"Accepted timepoints\s*=\s*(\S*)\s*$")


def with_readings(deck):
    """The deck with ngspice's count of accepted time points printed after every analysis.

    .option acct prints the count once at the end of a deck without a control section, but
    not in one, so a control section gets a rusage reading after each analysis command. reset
    clears the count, so a reading follows each reset too.
    """
    lines, control, found = [], False, False
    for line in deck.splitlines():
        lines.append(line)
        word = line.split()[0].lower() if line.strip() else ""
        if word == ".control":
            control = found = True
        elif word == ".endc":
            control = False
        elif control and (word in ANALYSES or word == "reset"):
            lines.append(READING)
    if not found:
        ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
        lines.insert(ends[-1] if ends else len(lines), ".option acct")
    return "\n".join(lines) + "\n"


def _count(text, what):
    try:
        value = int(text)
    except ValueError:
        raise SimulationError(f"the log gives {what} as {text!r}") from None
    if value < 0:
        raise SimulationError(f"the log gives {value} {what}")
    return value


def time_points(log_text):
    """Points a run computed: the accepted time points of its transients, and the data rows
    of every other analysis (an operating point, each frequency of a .noise).

    Each analysis is followed by a reading of the accepted points, which grows from one
    reading to the next over a transient and starts again from zero after a reset. A log with
    no reading, with an analysis after the last reading, or with no point raises.
    """
    points, rows, last, readings = 0, [], 0, 0
    for line in log_text.splitlines():
        line = line.strip()
        if line.startswith("No. of Data Rows"):
            match = ROWS.match(line)
            rows.append(_count(match.group(1) if match else line, "data rows"))
        elif line.startswith("Accepted timepoints"):
            match = ACCEPTED.match(line)
            value = _count(match.group(1) if match else line, "accepted time points")
            accepted = value - last if value >= last else value
            points += accepted if accepted else sum(rows)
            last, rows, readings = value, [], readings + 1
    if readings == 0:
        raise SimulationError("the log gives no count of accepted time points")
    if rows:
        raise SimulationError("an analysis ends after the last count of accepted time points")
    if points == 0:
        raise SimulationError("the log gives no time point")
    return points


def _cards(text, folder, top, seen):
    """Logical netlist lines in lower case, includes read in, comments and control dropped."""
    cards, control = [], False
    lines = text.splitlines()[1 if top else 0:]
    for raw in lines:
        line = re.split(r"[$;]", raw)[0].strip()
        word = line.split()[0].lower() if line else ""
        if word in (".control", ".endc"):
            control = word == ".control"
            continue
        if control or not line or line.startswith("*"):
            continue
        if word == ".end":
            break
        if line.startswith("+"):
            if not cards:
                raise SimulationError(f"a continuation line opens a netlist in {folder}")
            cards[-1] += " " + line[1:].strip()
            continue
        if word == ".lib":
            raise SimulationError(f"{line[:60]}: .lib is not read by the device count")
        if word == ".include":
            path = Path(line.split(None, 1)[1].strip().strip("'\""))
            path = path if path.is_absolute() else folder / path
            if not path.is_file():
                raise SimulationError(f"the netlist includes {path}, which does not exist")
            if path.resolve() in seen:
                raise SimulationError(f"{path} includes itself")
            cards += _cards(path.read_text(errors="replace"), path.parent, False,
                            seen | {path.resolve()})
            continue
        cards.append(re.sub(r"\s*=\s*", "=", line.lower()))
    return cards


def _subcircuit_of(card):
    words = card.split()
    named = [index for index, word in enumerate(words) if "=" in word or word == "params:"]
    end = named[0] if named else len(words)
    if end < 2:
        raise SimulationError(f"cannot read the instance {card[:60]}")
    return words[end - 1]


def count_devices(deck, folder):
    """BSIM-CMG devices (N cards) of a deck once every subcircuit is expanded, its .include
    files read from folder, where ngspice runs it."""
    bodies, top, current = {}, [], None
    for card in _cards(deck, Path(folder), True, frozenset()):
        word = card.split()[0]
        if word == ".subckt":
            if current is not None:
                raise SimulationError(f"subcircuit {card.split()[1]} opens inside {current}")
            current, body = card.split()[1], []
        elif word == ".ends":
            if current is None:
                raise SimulationError("an .ends closes no subcircuit")
            if bodies.get(current, body) != body:
                raise SimulationError(f"subcircuit {current} is defined twice, differently")
            bodies[current], current = body, None
        elif current is not None:
            body.append(card)
        else:
            top.append(card)
    if current is not None:
        raise SimulationError(f"subcircuit {current} never ends")

    known = {}

    def count(cards, path):
        total = 0
        for card in cards:
            if card[0] == "n":
                total += 1
            elif card[0] == "x":
                name = _subcircuit_of(card)
                if name not in bodies:
                    raise SimulationError(f"no subcircuit {name} for {card.split()[0]}")
                if name in path:
                    raise SimulationError(f"subcircuit {name} instantiates itself")
                if name not in known:
                    known[name] = count(bodies[name], path + (name,))
                total += known[name]
        return total

    return count(top, ())


_work_lock = threading.Lock()
_work = {"runs": 0, "points": 0, "point_devices": 0}


def record_work(points, devices):
    with _work_lock:
        _work["runs"] += 1
        _work["points"] += points
        _work["point_devices"] += points * devices


def work():
    """Runs, time points, and time points times devices of this process's ngspice runs."""
    with _work_lock:
        return dict(_work)


def add_work(counts):
    """Add the work of runs made elsewhere, such as in a worker process."""
    with _work_lock:
        for key in _work:
            _work[key] += counts[key]


def counted(function, *args, **kwargs):
    """Call function and return its result with the work of the runs it made meanwhile.

    A pool's worker process starts with a copy of its parent's work, so it returns what its
    own calls added, for the parent to add with add_work.
    """
    before = work()
    result = function(*args, **kwargs)
    after = work()
    return result, {key: after[key] - before[key] for key in after}


def start(deck, workdir, name):
    """Start ngspice on one deck in workdir once a slot is free, without waiting for it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    deck = with_readings(deck)
    (workdir / f"{name}.sp").write_text(deck)
    devices = count_devices(deck, workdir)
    slot = take_slot()
    try:
        log = open(workdir / f"{name}.log", "w")
        try:
            proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                    stderr=subprocess.STDOUT, pass_fds=(slot,),
                                    env={**os.environ, "OMP_NUM_THREADS": "1"})
        except OSError:
            log.close()
            raise
    finally:
        os.close(slot)
    return {"proc": proc, "log": log, "workdir": workdir, "name": name, "begun": time.time(),
            "devices": devices}


def finish(job):
    """Wait for one started deck; return its log, CPU seconds and wall seconds, and add its
    time points and devices to this process's work. Any ngspice error raises, as does a log
    without its time points.

    The CPU is read from this ngspice process's own resource usage, because a bench's thread
    pool may finish other simulations while this one runs.
    """
    _, status, usage = os.wait4(job["proc"].pid, 0)
    job["proc"].returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - job["begun"]
    job["log"].close()
    deck_path = job["workdir"] / f"{job['name']}.sp"
    text = (job["workdir"] / f"{job['name']}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if job["proc"].returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck_path} (exit {job['proc'].returncode}): "
                              + "; ".join(bad[:5]))
    try:
        job["points"] = time_points(text)
    except SimulationError as error:
        raise SimulationError(f"{deck_path}: {error}") from None
    record_work(job["points"], job["devices"])
    return text, usage.ru_utime + usage.ru_stime, wall


def run(deck, workdir, name):
    """Run one deck in workdir; return (log text, seconds of CPU). Any ngspice error raises."""
    text, cpu, _ = finish(start(deck, workdir, name))
    return text, cpu


def read_raw(path):
    """Read a binary or ASCII ngspice raw file of one real plot into a dict of arrays."""
    path = Path(path)
    data = path.read_bytes()
    if not data:
        raise ValueError(f"{path} is empty")
    names, npoints, nvars, flags = [], None, None, ""
    offset = 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise ValueError(f"{path}: no data section")
        line = data[offset:end].decode("latin-1")
        offset = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = value.strip().lower()
        elif key == "no. variables":
            nvars = int(value)
        elif key == "no. points":
            npoints = int(value)
        elif key == "variables":
            if nvars is None:
                raise ValueError(f"{path}: variables before their count")
            for _ in range(nvars):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("latin-1").split()
                offset = end + 1
                if len(fields) < 3:
                    raise ValueError(f"{path}: bad variable line {fields}")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if npoints is None or nvars is None or len(names) != nvars:
        raise ValueError(f"{path}: incomplete header")
    if "complex" in flags:
        raise ValueError(f"{path}: complex plots are not read here")
    if key == "binary":
        count = npoints * nvars
        if len(data) - offset < 8 * count:
            raise ValueError(f"{path}: data section is short")
        values = np.frombuffer(data, dtype="<f8", count=count, offset=offset)
        values = values.reshape(npoints, nvars)
    else:
        numbers = data[offset:].decode("latin-1").split()
        rows = []
        position = 0
        for _ in range(npoints):
            position += 1
            rows.append([float(numbers[position + i]) for i in range(nvars)])
            position += nvars
        values = np.array(rows)
    result = {name: values[:, index].copy() for index, name in enumerate(names)}
    if "time" in result and np.any(np.diff(result["time"]) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    return result


def cpu_seconds_of(log_text):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    return float(match.group(1)) if match else None


def timer():
    return time.process_time()
