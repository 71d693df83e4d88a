"""Logic bench"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from model.blocks import BANDS, BlockError
from model.logic import decode
from model.plant import REFERENCE_HZ
from model.scenarios import START_M
from sitad import cases
from sitad.bench import report_cycles

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "rtl"
WRAPPER = ROOT / "model" / "hdl" / "sitad_model.sv"
TOP = "sitad_model"

N_VALUES = (22, 24, 26, 28)
PERIOD_S = 1 / REFERENCE_HZ
RESET_N = 26
LOCK_LIMIT = 750
HOLD_CYCLES = 250
FAIL_CYCLES = 750
FAIL_STATE = 5
FINE_MID = 48
SETTLE_CYCLES = 50

# Targets at the ends of the bank, in fine LSB past the rail code of band 0 (fine 0) or band
# 63 (fine 96): three inside must lock, one and forty beyond must fail
REACH_INSIDE = 3
REACH_BEYOND = (1, 40)
REACH_N = {0: 28, 63: 22}
REACH_CORNERS = ("ss", "ff")

# Stall: lock falls within four still cycles and the pipeline behind them
STALL_CYCLES = 200
STALL_GRACE = 8

# Writes of N in lock and reset in mid-run
REFUSED_N = (27, 30, 20, 255)
REFUSED_HOLD = 100
LEGAL_N = (22, 28)
MID_RUN_N = 22
RESET_HELD = 3

# Fast starts at N = 26 with the divided edge in the half-period window, where a stop near
# the reference's falling edge leaves the first taps low and the rest high: 4 steps before
# the window's centre (reads +4), on it (reads 0, a point the loop must leave) and 4 after
# (reads -4). Lock must come with the divided edge by the rising edge, within the TDC's range.
WINDOW_STEPS = (-4, 0, 4)
WINDOW_RANGE_STEPS = 8

# Drift at the specification's rate, 0 to 105 C and back in 1 ms: the whole ramp at tt, and to
# spare CPU one half of it at ss (heating) and at ff (cooling)
RAMPS = {"tt": ([0.0, 105.0, 0.0], 1e-3, 26), "ss": ([0.0, 105.0], 0.5e-3, 28),
         "ff": ([105.0, 0.0], 0.5e-3, 22)}
RAMP_SETTLE = 300
HOP_WINDOW = 64
HOP_LIMIT_UI = 0.25

# Target sweep at N = 22 on the fast-corner curves, where a search that ended a band off once
# left the fine code on its rail: sixteen even steps from the mid code of the band below N to
# the mid code of the next, each at two count phases half a ck2 period apart
SWEEP_CORNER = "ff"
SWEEP_N = 22
SWEEP_STEPS = 16
SWEEP_PHASES = (0.0, 0.5)
ACQUIRE_STATE = 2
FINE_TOP = 96
AVERAGE_CYCLES = 32

# The stored offset must lie within 1.5 LSB of the band step. At ss and N = 28 a hop reaches
# the specification's 0.25 UI with about 2.5 LSB of offset error (0.19 UI at 2 LSB and 0.30 UI
# at 3 in the forced-offset ramps), and the band_step_deviation row lets a carry take one LSB.
OFFSET_TOLERANCE = 1.5

# Ramps with the stored offset forced off by whole LSB at ss and N = 28, heating at the
# specification's rate. At 0 C the curves are shifted to put N at band 7 fine 54: the search
# keeps band 7, OFFSET hops up to band 8 near fine 20 with the offset measured across the
# carry, and the first drift hop comes back down across it. Error 0 is the unforced ramp.
FORCED_CORNER = "ss"
FORCED_N = 28
FORCED_TARGET = (7, 54)
FORCED_RAMP = ([0.0, 105.0], 0.5e-3)
FORCED_ERRORS = (0, -1, 1, -2, 2, -3, 3)

# Hold the hop to 0.25 UI within 2 LSB of offset error, the carry's 1 LSB under the
# band_step_deviation row and 1 LSB of measurement. The ramps at 3 LSB show the margin past
# that budget and are listed misses, printed and not counted.
FORCED_BUDGET_LSB = 2
FORCED_BLOCK = 500
FORCED_AFTER = 1000
CARRY_EVERY = 8


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"# {text}", flush=True)


def cpu_now():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# Status words

def words(statuses):
    return [decode(int(status)) for status in statuses]


def first(items, start=0, end=None, key="lock", value=1):
    """Index of the first word from start (to end) whose key holds value, or None."""
    end = len(items) if end is None else min(end, len(items))
    return next((k for k in range(start, end) if items[k][key] == value), None)


def drops(items, start=0, end=None):
    """Falls of lock within [start, end)."""
    end = len(items) if end is None else min(end, len(items))
    return sum(1 for k in range(max(start, 1), end) if items[k - 1]["lock"] and not items[k]["lock"])


def relock(items, at, limit, end=None):
    """Cycles from a write or release at index `at` to lock, after lock has first fallen
    (or was low), and the lock drops after it up to end. None when lock never rose again."""
    low = first(items, at, end, "lock", 0)
    if low is None:
        return None, 0
    rise = first(items, low, end)
    if rise is None:
        return None, 0
    return rise - at, drops(items, rise, end)


# Checks, each (passed, detail)

def check_lock(statuses, limit=LOCK_LIMIT):
    """Lock from reset within limit cycles, held to the end with no fall, cal_fail never."""
    items = words(statuses)
    if not items:
        return False, "no cycles"
    rise = first(items)
    if rise is None:
        return False, f"no lock in {len(items)} cycles, state {items[-1]['state']}"
    cycles = rise + 1
    fails = sum(item["cal_fail"] for item in items)
    fell = drops(items, rise)
    detail = (f"lock at cycle {cycles}, {fell} drops in {len(items) - rise} cycles after, "
              f"band {items[-1]['band']} fine {items[-1]['fine']}")
    passed = cycles <= limit and fell == 0 and fails == 0 and items[-1]["lock"] == 1
    if fails:
        detail += f", cal_fail in {fails} cycles"
    return passed, detail


def check_failure(statuses):
    """Lock never high and the run ends in the failure state with cal_fail."""
    items = words(statuses)
    if not items:
        return False, "no cycles"
    highs = sum(item["lock"] for item in items)
    raised = first(items, key="cal_fail")
    last = items[-1]
    detail = (f"lock high in {highs} cycles, cal_fail from cycle "
              f"{'never' if raised is None else raised + 1}, ends in state {last['state']} "
              f"at band {last['band']} fine {last['fine']}")
    passed = highs == 0 and last["cal_fail"] == 1 and last["state"] == FAIL_STATE
    return passed, detail


def check_stall(result, from_reset, limit=LOCK_LIMIT):
    """No lock through the stall beyond the detection delay, the failure state at its end,
    and lock again within limit after a valid write of N."""
    items = words(result["statuses"])
    stall_at, write_at = result.get("stall_at"), result.get("write_at")
    if stall_at is None or write_at is None or write_at > len(items):
        return False, "no lock before the stall"
    if not from_reset and not (stall_at and items[stall_at - 1]["lock"]):
        return False, "lock was not high when the divider stopped"
    grace = stall_at if from_reset else stall_at + STALL_GRACE
    highs = sum(item["lock"] for item in items[grace:write_at])
    end = items[write_at - 1]
    back, fell = relock(items, write_at, limit)
    detail = (f"lock high in {highs} stalled cycles past the detection delay, ends in state "
              f"{end['state']} with cal_fail {end['cal_fail']}; after a write of N, lock "
              f"{'never' if back is None else f'in {back} cycles'} with {fell} drops")
    passed = (highs == 0 and end["state"] == FAIL_STATE and end["cal_fail"] == 1
              and back is not None and back <= limit and fell == 0
              and items[-1]["cal_fail"] == 0 and items[-1]["lock"] == 1)
    return passed, detail


def check_refused(result, hold, n=RESET_N):
    """Each refused write leaves N (read back), M and lock as they were, and sets the error
    flag (control bit 6)."""
    items = words(result["statuses"])
    refused = result.get("refused", [])
    if not refused:
        return False, "no lock before the writes"
    lines, passed = [], True
    for entry in refused:
        at = entry["at"]
        span = items[at:at + hold]
        if len(span) < hold or at == 0:
            return False, f"the write of {entry['value']} lies outside the run"
        read, control = entry.get("n_read"), entry.get("control_read")
        kept = all(item["m"] == n // 2 for item in span)
        held = items[at - 1]["lock"] == 1 and all(item["lock"] for item in span)
        flagged = control is not None and (control >> 6) & 1 == 1
        ok = read == n and kept and held and flagged
        passed = passed and ok
        lines.append(f"{entry['value']}: N reads {read}, M {'kept' if kept else 'moved'}, "
                     f"lock {'held' if held else 'fell'}, error flag "
                     f"{'set' if flagged else 'clear'}")
    return passed, "; ".join(lines)


def check_legal(result, limit=LOCK_LIMIT):
    """Each legal write in lock sets M = N/2 and relocks within limit with no later drop."""
    items = words(result["statuses"])
    legal = result.get("legal", [])
    if not legal:
        return False, "no lock before the writes"
    lines, passed = [], True
    for index, entry in enumerate(legal):
        at = entry["at"]
        end = legal[index + 1]["at"] if index + 1 < len(legal) else len(items)
        if not 0 < at < end or not items[at - 1]["lock"]:
            return False, f"lock was not high at the write of {entry['value']}"
        back, fell = relock(items, at, limit, end)
        m_ok = items[end - 1]["m"] == entry["value"] // 2
        ok = back is not None and back <= limit and fell == 0 and m_ok and items[end - 1]["lock"]
        passed = passed and ok
        lines.append(f"N = {entry['value']}: M {items[end - 1]['m']}, lock "
                     f"{'never' if back is None else f'in {back} cycles'}, {fell} drops")
    return passed, "; ".join(lines)


def check_reset(result, limit=LOCK_LIMIT):
    """Outputs at their reset values while reset is held, then a lock at N = 26 within limit."""
    items = words(result["statuses"])
    reset_at, release_at = result.get("reset_at"), result.get("release_at")
    if reset_at is None or release_at is None or release_at >= len(items):
        return False, "no lock before the reset"
    held = items[reset_at + 1:release_at + 1]
    quiet = bool(held) and all(item["lock"] == 0 and item["cal_fail"] == 0 and item["state"] == 0
                               and item["m"] == RESET_N // 2 for item in held)
    back, fell = relock(items, release_at, limit)
    last = items[-1]
    detail = (f"reset {'quiet' if quiet else 'not quiet'} for {len(held)} cycles, lock "
              f"{'never' if back is None else f'in {back} cycles'} after release with "
              f"{fell} drops, M {last['m']}")
    passed = (quiet and back is not None and back <= limit and fell == 0 and last["lock"] == 1
              and last["m"] == RESET_N // 2 and not any(item["cal_fail"] for item in items))
    return passed, detail


def check_ramp(result, slower_hot, legs, limit=LOCK_LIMIT, hop_limit=HOP_LIMIT_UI):
    """Lock before the ramp and held through it, a hop or more on each leg with the band
    lower where the DCO is slower, and every hop within hop_limit."""
    lock_cycles = result.get("lock_cycles")
    if lock_cycles is None:
        return False, "no lock before the ramp"
    moved = result["band_cold"] - result["band_hot"]
    toward = moved > 0 if slower_hot else moved < 0
    detail = (f"lock at cycle {lock_cycles}, {result['hops']} hops, band {result['band_cold']} "
              f"cold and {result['band_hot']} hot, {result['drops']} drops, "
              f"{result['lock_low']} cycles without lock, worst hop {result['hop_error_ui']:.3f} UI")
    passed = (lock_cycles <= limit and result["drops"] == 0 and result["lock_low"] == 0
              and result["cal_fail"] == 0 and result["hops"] >= legs and toward
              and result["hop_error_ui"] <= hop_limit)
    return passed, detail


def check_window(result, steps, step_s, limit=LOCK_LIMIT, range_steps=WINDOW_RANGE_STEPS):
    """The first word reads the window's count, 8 - steps; lock as check_lock; and from the
    cycle that raised lock on, a divided edge within range_steps TDC steps of every
    reference rising edge."""
    codes = result.get("first_codes") or []
    errors = result.get("errors_s")
    locked, detail = check_lock(result["statuses"], limit)
    if not step_s > 0 or errors is None:
        return False, f"{detail}; no TDC step or no phase errors to read"
    expected = 8 - steps
    started = bool(codes) and codes[0] == expected
    detail = (f"first TDC counts {codes[:4]} (window gives {expected} first), {detail}")
    rise = first(words(result["statuses"]))
    if rise is None:
        return False, detail
    after = errors[rise:]
    if not after or any(error is None for error in after):
        return False, f"{detail}; no divided edge near a rising edge after lock"
    worst = max(abs(error) for error in after)
    detail += (f", worst divided edge after lock {worst * 1e12:.1f} ps from the rising edge "
               f"({worst / step_s:.2f} steps)")
    return locked and started and worst <= range_steps * step_s, detail


def band_step_lsb(blocks, band, other, fine, temperature):
    """Fine LSB between (band, fine) and the code of the same period in the other band,
    read from the curve beyond the bank where need be."""
    target = blocks.period(band, fine, temperature)
    low, high = -float(FINE_TOP), 2.0 * FINE_TOP
    if not blocks.period(other, low, temperature) <= target <= blocks.period(other, high,
                                                                             temperature):
        raise BenchError(f"band {other} holds no code of the period of band {band} "
                         f"fine {fine:g}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if blocks.period(other, middle, temperature) < target:
            low = middle
        else:
            high = middle
    return abs(0.5 * (low + high) - fine)


def read_sweep(result, blocks, temperature):
    """Lock, rail cycles from the last averaging block of ACQUIRE to the end, and the stored
    offset against the band step that the curves give between the bands of the OFFSET hop
    at the mean lock code. problem names what could not be read."""
    statuses = result["statuses"]
    locked, detail = check_lock(statuses)
    items = words(statuses)
    rise = first(items)
    reading = {"locked": locked, "detail": detail, "problem": None, "rails": None,
               "error": None, "lock_cycles": None if rise is None else rise + 1}
    acquiring = [k for k, item in enumerate(items) if item["state"] == ACQUIRE_STATE]
    if not acquiring or len(items) < acquiring[-1] + AVERAGE_CYCLES:
        reading["problem"] = f"no ACQUIRE and {AVERAGE_CYCLES} cycles after it"
        return reading
    end = acquiring[-1]
    reading["rails"] = sum(1 for item in items[max(0, end + 1 - AVERAGE_CYCLES):]
                           if item["fine"] in (0, FINE_TOP))
    before, after = items[end]["band"], items[-1]["band"]
    stored, read = result.get("offset_stored"), result.get("offset_read")
    if before == after or stored is None or read is None:
        reading["problem"] = "no OFFSET hop" if before == after else "no offset read"
        return reading
    if abs(after - before) != 1:
        reading["problem"] = f"the run ended in band {after}, not next to band {before}"
        return reading
    fine = sum(item["fine"] for item in items[-AVERAGE_CYCLES:]) / AVERAGE_CYCLES
    try:
        step = band_step_lsb(blocks, after, before, fine, temperature)
    except BenchError as error:
        reading["problem"] = str(error)
        return reading
    reading.update(stored=stored, read=read, step=step, error=stored - step,
                   bands=(before, after))
    return reading


def check_sweep(reading, tolerance=OFFSET_TOLERANCE):
    """Lock as check_lock, no fine code on a rail, and the stored offset within tolerance
    of the band step."""
    detail = reading["detail"]
    if reading["rails"] is not None:
        detail += f"; {reading['rails']} cycles on a rail"
    if reading["problem"]:
        return False, f"{detail}; {reading['problem']}"
    before, after = reading["bands"]
    rounded = math.floor(reading["stored"] + 0.5)
    detail += (f", offset {reading['stored']:.2f} LSB (MEASURED reads {reading['read']}) against "
               f"a band step of {reading['step']:.2f} from band {before} to {after} "
               f"({reading['error']:+.2f})")
    passed = (reading["locked"] and reading["rails"] == 0 and reading["read"] == rounded
              and abs(reading["error"]) <= tolerance)
    return passed, detail


def check_forced(result, hop_limit=HOP_LIMIT_UI, limit=LOCK_LIMIT):
    """Lock before the ramp, the forced offset read back, a first hop across a carry, lock
    held through the ramp and every hop within hop_limit."""
    lock_cycles = result.get("lock_cycles")
    if lock_cycles is None or lock_cycles > limit:
        return False, f"no lock within {limit} cycles before the ramp"
    expected = math.floor(result["forced_lsb"] + 0.5)
    pairs = result["hop_bands"]
    worst = max(result["hop_errors_ui"], default=0.0)
    crossed = bool(pairs) and min(pairs[0]) % CARRY_EVERY == CARRY_EVERY - 1 \
        and abs(pairs[0][0] - pairs[0][1]) == 1
    detail = (f"offset {result['measured_lsb']:.2f} LSB forced to {result['forced_lsb']:.2f} "
              f"(MEASURED reads {result['offset_read']}), "
              f"{'first hop ' + ' to '.join(map(str, pairs[0])) if pairs else 'no hop'} "
              f"in {result['cycles']} cycles, {result['drops']} drops, "
              f"{result['lock_low']} cycles without lock, worst hop {worst:.3f} UI")
    passed = (result["offset_read"] == expected and crossed and result["drops"] == 0
              and result["lock_low"] == 0 and result["cal_fail"] == 0 and worst <= hop_limit)
    return passed, detail


def colder_band_higher(blocks, band, fine, low, high):
    """True when the DCO runs slower hot, so that the band falls as the die heats."""
    return blocks.period(band, fine, high) > blocks.period(band, fine, low)


# The Icarus reset test

def unknown_outputs(text):
    """The count on the one unknown_outputs line of the reset test."""
    found = [line.strip() for line in text.splitlines() if line.startswith("unknown_outputs")]
    if len(found) != 1:
        raise BenchError(f"{len(found)} unknown_outputs lines, 1 expected")
    match = re.fullmatch(r"unknown_outputs = (\d+)", found[0])
    if not match:
        raise BenchError(f"unparsed line: {found[0]!r}")
    return int(match.group(1))


def reset_test(folder, sources, clock_in_reset, plant=False):
    """Compile and run tb_reset from the copied sources; the unknown output bits it counts.
    plant forces an X and a Z onto two outputs."""
    image = folder / f"tb_reset_{clock_in_reset}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(BENCHES), "-s",
               "tb_reset", "-o", str(image), f"-Ptb_reset.CLOCK_IN_RESET={clock_in_reset}",
               f"-Ptb_reset.PLANT={int(plant)}"]
    built = subprocess.run(command + [str(path) for path in sources]
                           + [str(BENCHES / "tb_reset.sv")], capture_output=True, text=True)
    if built.returncode != 0 or built.stderr.strip():
        raise BenchError(f"tb_reset did not compile: {built.stderr.strip()[:2000]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"tb_reset_{clock_in_reset}.log").write_text(ran.stdout + ran.stderr)
    count = unknown_outputs(ran.stdout)
    finished = any(line.startswith("PASS tb_reset") for line in ran.stdout.splitlines())
    if count == 0 and (ran.returncode != 0 or not finished):
        raise BenchError(f"tb_reset with CLOCK_IN_RESET={clock_in_reset} did not finish "
                         f"(exit {ran.returncode})")
    return count


# Records

def read_records(netlist_files=None):
    """Each corner's record, or the reason it can't serve; a stale record is kept for the
    runs and reported as a failed check."""
    records, problems = {}, {}
    for corner in cases.CORNERS:
        try:
            records[corner] = cases.load(cases.record_path(corner))
        except (cases.RecordError, BlockError) as error:
            problems[corner] = str(error)
            continue
        if records[corner]["corner"] != corner:
            problems[corner] = f"the {corner} record holds corner {records[corner]['corner']}"
            del records[corner]
    return records, problems


def netlist_files(text):
    """The circuit files that a netlist includes, as (path under circuits/, bytes)."""
    files = []
    for match in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', text, flags=re.M | re.I):
        path = Path(match.group(1))
        path = (path if path.is_absolute() else ROOT / path).resolve()
        if not path.is_relative_to(cases.CIRCUITS.resolve()):
            raise BenchError(f"the netlist includes {path}, which is no file of circuits/")
        if not path.is_file():
            raise BenchError(f"the netlist includes {path}, which does not exist")
        files.append((path.relative_to(cases.CIRCUITS.resolve()).as_posix(), path.read_bytes()))
    if not files:
        raise BenchError("the netlist includes no circuit")
    return files


def circuits_given(text):
    """Every circuit file for the digest, those that the netlist includes read from where
    it names them."""
    given = dict(netlist_files(text))
    entries = []
    for path in cases.circuit_files():
        name = path.relative_to(cases.CIRCUITS).as_posix()
        entries.append((name, given.pop(name) if name in given else path.read_bytes()))
    if given:
        raise BenchError(f"the netlist includes {', '.join(sorted(given))}, not found as "
                         "circuits/**/*.sp")
    return entries


# Logic under cocotb

def build(folder, sources):
    from cocotb_tools.runner import get_runner

    runner = get_runner("verilator")

    # Compile Verilator's runtime unoptimised and the logic at -O2
    # The runtime is most of the build's CPU and hardly moves the speed of a run, while
    # the logic's own code at -O0 makes a run three times slower.
    saved = os.environ.get("MAKEFLAGS")
    os.environ["MAKEFLAGS"] = "OPT_GLOBAL=-O0 OPT_SLOW=-O0 OPT_FAST=-O2"
    try:
        runner.build(sources=[WRAPPER] + sources, hdl_toplevel=TOP, build_dir=folder / "build",
                     timescale=("1ps", "1ps"), build_args=["--x-initial-edge"],
                     log_file=folder / "build.log")
    finally:
        if saved is None:
            del os.environ["MAKEFLAGS"]
        else:
            os.environ["MAKEFLAGS"] = saved
    return runner


def run_job(runner, folder, job, name):
    job_path, result_path = folder / f"{name}_job.json", folder / f"{name}_result.json"
    job_path.write_text(json.dumps(job))
    result_path.unlink(missing_ok=True)
    path = os.pathsep.join([str(ROOT)] + [entry for entry in sys.path if entry])
    runner.test(test_module="model.logic_cocotb", hdl_toplevel=TOP, build_dir=folder / "build",
                test_dir=folder, seed=1, results_xml=str(folder / f"{name}_results.xml"),
                log_file=folder / f"{name}.log",
                extra_env={"SITAD_LOGIC_JOB": str(job_path),
                           "SITAD_LOGIC_RESULT": str(result_path), "PYTHONPATH": path})
    if not result_path.exists():
        raise BenchError(f"the logic run {name} wrote no result; see {folder / (name + '.log')}")
    data = json.loads(result_path.read_text())
    if not data.get("complete"):
        raise BenchError(f"the logic run {name} did not complete")
    return {result["name"]: result for result in data["results"]}


# Cases

def case_runs(records):
    """Every run, each with the check that reads its result into (label, passed, detail)
    lines."""
    runs = []

    def add(run, check):
        run["check"] = check
        runs.append(run)

    def single(check):
        return lambda result: [("", *check(result))]

    def temperature(corner):
        return records[corner]["temperature"] if corner in records else None

    # Lock from reset at every N
    for corner in cases.CORNERS:
        for index, n in enumerate(N_VALUES):
            add({"kind": "acquire", "name": f"lock {corner} N = {n}", "corner": corner, "n": n,
                 "temperature": temperature(corner), "phase": index / len(N_VALUES),
                 "cycles": LOCK_LIMIT + HOLD_CYCLES},
                single(lambda result: check_lock(result["statuses"])))

    # Targets at both ends of the bank
    for corner in REACH_CORNERS:
        for band, n in REACH_N.items():
            rail, away = (0, -1) if band == 0 else (96, 1)
            common = {"kind": "acquire", "corner": corner, "n": n,
                      "temperature": temperature(corner)}
            add(dict(common, name=f"reach {corner} band {band} {REACH_INSIDE} LSB inside",
                     target=[band, rail - away * REACH_INSIDE], cycles=LOCK_LIMIT + HOLD_CYCLES),
                single(lambda result: check_lock(result["statuses"])))
            for beyond in REACH_BEYOND:
                add(dict(common, name=f"reach {corner} band {band} {beyond} LSB beyond",
                         target=[band, rail + away * beyond], cycles=FAIL_CYCLES),
                    single(lambda result: check_failure(result["statuses"])))

    # Stall, writes of N and reset at tt
    common = {"corner": "tt", "temperature": temperature("tt"), "limit": LOCK_LIMIT,
              "settle": SETTLE_CYCLES, "cycles": LOCK_LIMIT + HOLD_CYCLES}
    for from_reset in (False, True):
        add(dict(common, kind="stall", n=RESET_N, from_reset=from_reset,
                 name=f"stalled divider {'from reset' if from_reset else 'in lock'}",
                 stall_cycles=STALL_CYCLES),
            single(lambda result, from_reset=from_reset: check_stall(result, from_reset)))
    add(dict(common, kind="writes", name="writes of N in lock", n=RESET_N,
             refused=list(REFUSED_N), legal=list(LEGAL_N), hold=REFUSED_HOLD),
        lambda result: [("refused", *check_refused(result, REFUSED_HOLD)),
                        ("legal", *check_legal(result))])
    add(dict(common, kind="reset", name="reset in mid-run", n=MID_RUN_N,
             reset_cycles=RESET_HELD),
        single(check_reset))

    # Fast starts in the half-period window
    for corner in cases.CORNERS:
        record = records.get(corner)
        preset, step = None, 0.0
        if record:
            # Leave a record with no code for N without a preset, so that its runs fail
            try:
                preset = list(preset_code(record["blocks"], RESET_N, record["temperature"]))
            except RuntimeError as error:
                say(f"no fast-start code on the {corner} record: {error}")
            step = record["blocks"].tdc_at(record["temperature"])["step"]
        for steps in WINDOW_STEPS:
            add({"kind": "window_start", "corner": corner, "n": RESET_N,
                 "name": f"half-period window {corner} {steps:+d} steps",
                 "temperature": temperature(corner), "preset": preset, "steps": steps,
                 "limit": LOCK_LIMIT, "settle": SETTLE_CYCLES},
                single(lambda result, steps=steps, step=step: check_window(result, steps, step)))

    # Drift ramps
    for corner, (temperatures, duration, n) in RAMPS.items():
        def ramp_check(result, corner=corner, temperatures=temperatures):
            legs = len(temperatures) - 1
            if result.get("lock_cycles") is None:
                return check_ramp(result, True, legs)
            slower_hot = colder_band_higher(records[corner]["blocks"], result["band_start"],
                                            FINE_MID, min(temperatures), max(temperatures))
            return check_ramp(result, slower_hot, legs)

        add({"kind": "ramp", "name": f"drift ramp {corner}", "corner": corner, "n": n,
             "temperatures": temperatures, "duration_s": duration, "limit": LOCK_LIMIT,
             "settle": RAMP_SETTLE, "hop_window": HOP_WINDOW},
            single(ramp_check))
    return runs


def preset_code(blocks, n, temperature):
    """The code for N times the reference that a fast start takes, as the model bench
    chooses it."""
    from sitad.model_bench import nearest_code

    return nearest_code(lambda band, fine: blocks.period(band, fine, temperature),
                        n * REFERENCE_HZ)


def sweep_band(blocks, n, temperature):
    """The highest band whose mid code runs at N times the reference or faster, so that N
    lies between its mid code and the next band's."""
    goal = 1 / (n * REFERENCE_HZ)
    return max((band for band in range(BANDS - 1)
                if blocks.period(band, FINE_MID, temperature) <= goal), default=0)


def sweep_runs(records):
    """The target sweep across one band, each run with its check."""
    record = records.get(SWEEP_CORNER)
    temperature = record["temperature"] if record else None
    scales = [None] * SWEEP_STEPS
    if record:
        blocks = record["blocks"]
        band = sweep_band(blocks, SWEEP_N, temperature)
        low = blocks.period(band, FINE_MID, temperature)
        high = blocks.period(band + 1, FINE_MID, temperature)
        goal = 1 / (SWEEP_N * REFERENCE_HZ)
        scales = [goal / (low + step / SWEEP_STEPS * (high - low)) for step in range(SWEEP_STEPS)]

    def check(result):
        reading = read_sweep(result, record["blocks"], temperature)
        return [("", *check_sweep(reading))]

    runs = []
    for phase in SWEEP_PHASES:
        for step, scale in enumerate(scales):
            # Shift the start by the phase in ck2 counts, two osc periods each, at the M
            # held in reset
            run = {"kind": "acquire", "corner": SWEEP_CORNER, "n": SWEEP_N,
                   "name": f"sweep {SWEEP_CORNER} N = {SWEEP_N} step {step}/{SWEEP_STEPS} "
                           f"count phase {phase:g}",
                   "temperature": temperature, "phase": phase / START_M,
                   "cycles": LOCK_LIMIT + HOLD_CYCLES, "read_offset": True, "check": check}
            if scale is not None:
                run["scale"] = scale
            runs.append(run)
    return runs


def forced_runs(records):
    """The ramps with forced offset errors, each run with its check."""
    temperatures, duration = FORCED_RAMP
    return [{"kind": "forced_ramp", "corner": FORCED_CORNER, "n": FORCED_N,
             "name": f"forced offset {error:+d} LSB {FORCED_CORNER} N = {FORCED_N}",
             "target": list(FORCED_TARGET), "temperatures": list(temperatures),
             "duration_s": duration, "limit": LOCK_LIMIT, "settle": RAMP_SETTLE,
             "hop_window": HOP_WINDOW, "error_lsb": error, "block": FORCED_BLOCK,
             "after": FORCED_AFTER, "check": lambda result: [("", *check_forced(result))]}
            for error in FORCED_ERRORS]


def sweep_figures(runs, results, records):
    """Targets, targets locked within the limit, the worst lock time of those, the worst
    stored-offset error and the rail cycles over the sweep."""
    record = records.get(SWEEP_CORNER)
    readings = []
    for run in runs:
        result = results.get(run["name"])
        if record and result is not None and "error" not in result:
            readings.append(read_sweep(result, record["blocks"], record["temperature"]))
    locked = [reading for reading in readings if reading["locked"]]
    errors = [abs(reading["error"]) for reading in readings if reading["error"] is not None]
    return {"targets": len(runs), "locked": len(locked),
            "lock_us": (max(reading["lock_cycles"] for reading in locked) * PERIOD_S * 1e6
                        if locked else None),
            "offset_error_lsb": max(errors, default=None),
            "rail_cycles": sum(reading["rails"] or 0 for reading in readings)}


def forced_figures(runs, results):
    """The worst hop error and the lock drops over the forced ramps, and the worst hop
    error at each forced error."""
    worst, drops, by_error = 0.0, 0, {}
    for run in runs:
        result = results.get(run["name"])
        if result is None or "error" in result or result.get("lock_cycles") is None:
            continue
        peak = max(result["hop_errors_ui"], default=0.0)
        worst = max(worst, peak)
        drops += result["drops"]
        by_error[run["error_lsb"]] = peak
    return {"hop_error_ui": worst, "drops": drops, "by_error": by_error}


def split_budget(runs, budget=FORCED_BUDGET_LSB):
    """The forced ramps within the offset budget and those beyond it."""
    within = [run for run in runs if abs(run["error_lsb"]) <= budget]
    beyond = [run for run in runs if abs(run["error_lsb"]) > budget]
    return within, beyond


def read_runs(runs, results, problems):
    """One line a check of each run; returns the count of failed checks, a run that did
    not run counting as one."""
    failed = 0
    for run in runs:
        result = results.get(run["name"])
        if result is None or "error" in result:
            reason = problems.get(run["corner"], "no result") if result is None else result["error"]
            print(f"case {run['name']}: FAIL, did not run ({reason})", flush=True)
            failed += 1
            continue
        for label, passed, detail in run["check"](result):
            failed += not passed
            print(f"case {run['name']}{', ' + label if label else ''}: "
                  f"{'pass' if passed else 'FAIL'}, {detail}", flush=True)
    return failed


def judge(runs, results, records, problems, netlist=None):
    """One line a check; returns the count of failed checks. netlist, the text of the
    cells that signoff gives, stands in for circuits/ in the record digests."""
    failed = 0

    def line(name, passed, detail):
        nonlocal failed
        failed += not passed
        print(f"case {name}: {'pass' if passed else 'FAIL'}, {detail}", flush=True)

    # Hold each record to the circuits
    for corner in cases.CORNERS:
        if corner in problems:
            line(f"record {corner}", False, problems[corner])
            continue
        try:
            files = cases.circuit_files() if netlist is None else circuits_given(netlist)
            cases.check_current(records[corner], files=files)
            line(f"record {corner}", True, f"digest {records[corner]['digest'][:12]} matches "
                 f"the circuits{'' if netlist is None else ' that signoff gives'}")
        except (cases.RecordError, BenchError, OSError) as error:
            line(f"record {corner}", False, str(error))

    # Read every run, counting one that did not run as failed
    return failed + read_runs(runs, results, problems)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SITAD logic bench")
    parser.add_argument("--workdir", help="run folder outside signoff (runs/logic by default)")
    args = parser.parse_args(argv)
    began, wall = cpu_now(), time.perf_counter()
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.workdir or ROOT / "runs" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    say(f"run folder {folder}")

    # Copy the logic, so that the copy in the run folder is what runs
    rtl = folder / "rtl"
    shutil.rmtree(rtl, ignore_errors=True)
    rtl.mkdir()
    sources = []
    for path in sorted((ROOT / "rtl").glob("*.sv")):
        shutil.copy2(path, rtl / path.name)
        sources.append(rtl / path.name)
    if not sources:
        raise BenchError(f"no logic sources in {ROOT / 'rtl'}")

    # Run the reset test in Icarus
    unknown = 0
    for clock_in_reset in (0, 1):
        count = reset_test(folder, sources, clock_in_reset)
        say(f"tb_reset, clock {'running' if clock_in_reset else 'stopped'} in reset: "
            f"{count} unknown output bits")
        unknown += count

    # Build and run the cases
    records, problems = read_records()
    runs = case_runs(records)
    sweep, forced = sweep_runs(records), forced_runs(records)
    ready = [{key: value for key, value in run.items() if key != "check"}
             for run in runs + sweep + forced if run["corner"] in records]
    say(f"building the logic for cocotb from {rtl}")
    built = cpu_now()
    runner = build(folder, sources)
    build_cpu = cpu_now() - built
    say(f"{len(ready)} runs of {len(runs) + len(sweep) + len(forced)} on the records of "
        f"{', '.join(records) or 'no corner'}")
    job = {"corners": {corner: record["blocks"].to_dict() for corner, record in records.items()},
           "runs": ready}
    results = run_job(runner, folder, job, "cases") if ready else {}
    for name, result in results.items():
        say(f"{name}: {result['wall_s']:.1f} s")

    netlist = os.environ.get("SIGNOFF_NETLIST")
    failed = judge(runs, results, records, problems, Path(netlist).read_text() if netlist else None)
    sweep_failed = read_runs(sweep, results, problems)
    within, beyond = split_budget(forced)
    forced_failed = read_runs(within, results, problems)
    beyond_failed = read_runs(beyond, results, problems)
    note("logic from rtl/ under cocotb (Verilator) against the model on the tests/cases records "
         "(schematic block figures); reset test in Icarus")
    report("failures", failed)
    report("unknown_outputs", unknown)

    # Print the sweep and the forced ramps, whose checks are counted apart
    found = sweep_figures(sweep, results, records)
    note(f"target sweep: N = {SWEEP_N} on the {SWEEP_CORNER} record, {SWEEP_STEPS} targets "
         f"across one band at {len(SWEEP_PHASES)} count phases; the worst lock time of the "
         f"targets that locked and the worst stored offset against the curves' band step")
    report("target_sweep_failures", sweep_failed)
    report("target_sweep_targets", found["targets"])
    report("target_sweep_locked", found["locked"])
    if found["lock_us"] is None:
        note("no target of the sweep locked")
    else:
        report("target_sweep_lock_us", found["lock_us"])
    if found["offset_error_lsb"] is None:
        note("no stored offset of the sweep could be read")
    else:
        report("target_sweep_offset_error_lsb", found["offset_error_lsb"])
    report("target_sweep_rail_cycles", found["rail_cycles"])
    found = forced_figures(within, results)
    note(f"forced offsets: ramps at {FORCED_CORNER}, N = {FORCED_N}, across the carry of band "
         f"{FORCED_TARGET[0]} to {FORCED_TARGET[0] + 1} with the stored offset moved by "
         + ", ".join(f"{error:+d}" for error in FORCED_ERRORS) + " LSB (model)")
    for error, peak in sorted(forced_figures(forced, results)["by_error"].items()):
        note(f"forced offset {error:+d} LSB: worst hop {peak:.3f} UI")
    note(f"{beyond_failed} check(s) of the {len(beyond)} ramps past the {FORCED_BUDGET_LSB} LSB "
         f"budget failed; they are listed misses, not counted in forced_offset_failures")
    report("forced_offset_failures", forced_failed)
    if found["by_error"]:
        report("forced_hop_error_ui", found["hop_error_ui"])
        report("forced_lock_drops", found["drops"])
    else:
        note("no forced ramp within the budget locked before its ramp")
    report_cycles(list(results.values()))
    report("build_cpu_s", build_cpu)
    report("cpu_s", cpu_now() - began)
    report("wall_s", time.perf_counter() - wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
