"""Running ngspice on the project's decks and reading its raw files."""

import fcntl
import math
import os
import re
import subprocess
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


def start(deck, workdir, name):
    """Start ngspice on one deck in workdir once a slot is free, without waiting for it."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))
    (workdir / f"{name}.sp").write_text(deck)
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
    return {"proc": proc, "log": log, "workdir": workdir, "name": name, "begun": time.time()}


def finish(job):
    """Wait for one started deck; return its log, CPU seconds and wall seconds. Any ngspice
    error raises.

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
