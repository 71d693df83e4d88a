"""Start-up and mode-change sequences"""

import math
import time

from model import logic_cases, scenarios
from model.logic import FAIL_SHIFT, FINE_SHIFT, LOCK_SHIFT, M_SHIFT, STATE_SHIFT, Logic
from model.plant import REFERENCE_HZ, Plant

PERIOD = 1 / REFERENCE_HZ
STATES = ("START", "SEARCH", "ACQUIRE", "OFFSET", "TRACK", "FAIL")
TRACK = 4
STATUS_BITS = 22

LOCK_LIMIT = 2500  # cycles to wait for lock, as the model bench waits
SETTLE_CYCLES = 250
FAIL_CYCLES = 750
HOP_WINDOW = 64
BEYOND_LSB = 40
CHUNK = 250
REPORT_EVERY = 2500


class Watch:
    """Reads the status words and phase errors as they come and tells what changed."""

    def __init__(self, say, period=PERIOD, every=REPORT_EVERY):
        self.say = say
        self.period = period
        self.every = every
        self.release_at = 0
        self.previous = None
        self.states = []
        self.rises = []
        self.falls = []
        self.hops = []
        self.m_changes = []
        self.cal_fail_at = None
        self.marks = []
        self.peak_locked = 0.0
        self.missing_locked = 0
        self.window = []
        self.index = -1

    def time_us(self, index):
        """Microseconds from reset release to the edge after which a status was read."""
        return (index - self.release_at + 1) * self.period * 1e6

    def release(self, index):
        self.release_at = index

    def mark(self, index, text):
        self.marks.append([index, text])
        self.say(f"{self.time_us(index):9.3f} us  {text}")

    def feed(self, index, status, error, temperature=None):
        if isinstance(status, bool) or not isinstance(status, int) or not 0 <= status < 1 << STATUS_BITS:
            raise ValueError(f"garbled status word {status!r} at cycle {index}")
        if index <= self.index:
            raise ValueError(f"cycle {index} comes after cycle {self.index}")
        state = (status >> STATE_SHIFT) & 7
        if state >= len(STATES):
            raise ValueError(f"status word {status:#x} at cycle {index} holds state {state}")
        self.index = index
        band, fine = status & 63, (status >> FINE_SHIFT) & 127
        m, lock = (status >> M_SHIFT) & 15, (status >> LOCK_SHIFT) & 1
        fail = (status >> FAIL_SHIFT) & 1
        previous = self.previous
        self.previous = status
        at = self.time_us(index)

        # Note every change of state, lock, failure flag, M and band
        if previous is None or state != (previous >> STATE_SHIFT) & 7:
            self.states.append([state, index])
            self.say(f"{at:9.3f} us  {STATES[state]:<7}  band {band} fine {fine}")
        if previous is not None:
            if lock and not (previous >> LOCK_SHIFT) & 1:
                self.rises.append(index)
                self.say(f"{at:9.3f} us  lock rose, band {band} fine {fine}")
            if not lock and (previous >> LOCK_SHIFT) & 1:
                self.falls.append(index)
                self.say(f"{at:9.3f} us  lock fell")
            if fail and not (previous >> FAIL_SHIFT) & 1 and self.cal_fail_at is None:
                self.cal_fail_at = index
                self.say(f"{at:9.3f} us  cal_fail raised in {STATES[state]}, band {band} fine {fine}")
            if m != (previous >> M_SHIFT) & 15:
                self.m_changes.append([index, m])
                self.say(f"{at:9.3f} us  M {(previous >> M_SHIFT) & 15} -> {m}")
            last_band, last_state = previous & 63, (previous >> STATE_SHIFT) & 7
            if band != last_band and state == TRACK and last_state == TRACK:
                self.hops.append([index, last_band, band])
                self.say(f"{at:9.3f} us  hop {'up' if band > last_band else 'down'} to band "
                         f"{band}, fine {(previous >> FINE_SHIFT) & 127} -> {fine}")

        # Phase error while locked, and over the report window
        finite = error is not None and math.isfinite(error)
        if lock:
            if finite:
                self.peak_locked = max(self.peak_locked, abs(error))
            else:
                self.missing_locked += 1
        self.window.append(error if finite else None)
        if len(self.window) >= self.every:
            self.report(index, band, fine, lock, temperature)

    def report(self, index, band, fine, lock, temperature=None):
        values = [value for value in self.window if value is not None]
        if values:
            peak = max(abs(value) for value in values)
            rms = math.sqrt(sum(value * value for value in values) / len(values))
            error = (f"phase error peak {peak * 1e12:.1f} ps rms {rms * 1e12:.1f} ps over the "
                     f"last {len(self.window) * self.period * 1e6:.1f} us")
        else:
            error = "no divided edge"
        where = "" if temperature is None else f", {temperature:.1f} C"
        self.say(f"{self.time_us(index):9.3f} us  band {band} fine {fine} lock {lock}, {error}, "
                 f"{len(self.hops)} hops{where}")
        self.window = []

    def summary(self):
        return {"release": self.release_at, "states": self.states, "rises": self.rises,
                "falls": self.falls, "hops": self.hops, "m_changes": self.m_changes,
                "cal_fail_at": self.cal_fail_at, "marks": self.marks,
                "peak_locked_s": self.peak_locked, "missing_locked": self.missing_locked,
                "cycles": self.index + 1}


class TracedLogic(Logic):
    """The logic driver, keeping every status word and phase error and feeding the watch."""

    def __init__(self, dut, watch):
        super().__init__(dut)
        self.watch = watch
        self.statuses = []
        self.errors = []
        self.temperatures = []
        self.released = False

    def _record(self, status, error, temperature=None):
        index = len(self.statuses)
        self.statuses.append(status)
        self.errors.append(error if error is not None and math.isfinite(error) else None)
        self.watch.feed(index, status, error, temperature)

    async def reset(self, cycles=2, fast_start=0, band=0, fine=0):
        for _ in range(cycles):
            await super().reset(1, fast_start, band, fine)
            self._record(self.status(), None)

    def release(self):
        super().release()
        if not self.released:
            self.released = True
            self.watch.release(len(self.statuses))

    async def run(self, plant, cycles, events=None, stop_on_lock=False, statuses=None):
        """Logic.run in chunks, so that progress is told while it runs."""
        events = events or {}
        statuses = [] if statuses is None else statuses
        done = 0
        while done < cycles:
            size = min(CHUNK, cycles - done)
            shifted = {k - done: call for k, call in events.items() if done <= k < done + size}
            first, errors_from = len(statuses), len(plant.errors)
            await super().run(plant, size, shifted, stop_on_lock, statuses)
            temperature = plant.temperature(plant.time)
            for status, error in zip(statuses[first:], plant.errors[errors_from:]):
                self._record(status, error, temperature)
            self.temperatures.append([len(self.statuses) - 1, temperature])
            done += len(statuses) - first
            if stop_on_lock and len(statuses) > first and (statuses[-1] >> LOCK_SHIFT) & 1:
                break
        return statuses

    def index_of(self, position):
        """Trace index of a position in a list of statuses that began at reset release."""
        return self.watch.release_at + position


def write_of(n):
    return {0: lambda driver, status: driver.write("N", n), 1: lambda driver, status: driver.idle()}


# Sequences

async def lock(logic, blocks, job):
    """Lock from reset with N written, then hold or ramp the temperature through its points."""
    run = {"n": job["n"], "temperatures": job["temperatures"], "duration_s": job["duration_s"],
           "limit": LOCK_LIMIT, "settle": SETTLE_CYCLES, "hop_window": HOP_WINDOW}
    found = await logic_cases.ramp(logic, blocks, run)
    if found.get("lock_cycles") is None:
        return {"locked": 0}
    return {"locked": 1, "drops": found["drops"], "hop_error_ui": found["hop_error_ui"],
            "ramp_from": logic.index_of(found["lock_cycles"] + SETTLE_CYCLES)}


async def change_n(logic, blocks, job):
    """Lock at N, write another N, and hold once lock has risen again."""
    temperature = job["temperatures"][0]
    plant = Plant(blocks, temperature)
    await logic_cases.start(logic, plant, blocks, temperature)
    statuses = []
    run = {"n": job["n"], "limit": LOCK_LIMIT, "settle": SETTLE_CYCLES}
    if not await logic_cases.lock_then(logic, plant, run, statuses):
        return {"locked": 0}
    at = logic.index_of(len(statuses))
    logic.watch.mark(at, f"write N = {job['write']}")
    await logic.run(plant, 2, write_of(job["write"]), statuses=statuses)
    await logic.run(plant, LOCK_LIMIT, stop_on_lock=True, statuses=statuses)
    await logic.run(plant, job["hold_cycles"], statuses=statuses)
    return {"locked": 1, "write_at": at}


async def refused_write(logic, blocks, job):
    """Lock at N, write a value that the register refuses, read N and control back, hold."""
    temperature = job["temperatures"][0]
    run = {"temperature": temperature, "n": job["n"], "limit": LOCK_LIMIT,
           "settle": SETTLE_CYCLES, "refused": [job["write"]], "legal": [],
           "hold": job["hold_cycles"], "cycles": 0}
    found = await logic_cases.writes(logic, blocks, run)
    if not found["refused"]:
        return {"locked": 0}
    refused = found["refused"][0]
    at = logic.index_of(refused["at"])
    logic.watch.mark(at, f"write N = {job['write']}")
    return {"locked": 1, "write_at": at, "n_read": refused.get("n_read"),
            "control_read": refused.get("control_read")}


async def cal_fail(logic, blocks, job):
    """Run from reset on band curves shifted so that N lies beyond the bank, then leave the
    failure state with a write of an N that the bank reaches."""
    n, temperature = job["n"], job["temperatures"][0]
    target = [63, 96 + BEYOND_LSB] if n <= 24 else [0, -BEYOND_LSB]
    scale = logic_cases.scale_for(blocks, n, *target, temperature)
    shifted = logic_cases.scaled(blocks, scale)
    plant = Plant(shifted, temperature)
    await logic_cases.start(logic, plant, shifted, temperature)
    statuses = await logic.run(plant, FAIL_CYCLES, logic_cases.write_events(n, 2))
    at = logic.index_of(len(statuses))
    logic.watch.mark(at, f"write N = {job['write']}")
    await logic.run(plant, 2, write_of(job["write"]), statuses=statuses)
    await logic.run(plant, LOCK_LIMIT, stop_on_lock=True, statuses=statuses)
    await logic.run(plant, job["hold_cycles"], statuses=statuses)
    return {"target": target, "scale": scale, "write_at": at}


async def fast_start(logic, blocks, job):
    """Start in TRACK from preset codes tied on, with the divided edge a fraction of its
    period after the first reference edge."""
    n, temperature = job["n"], job["temperatures"][0]
    band, fine = job["preset"]
    plant = Plant(blocks, temperature)
    edge = scenarios.start_edge(blocks, temperature, job["phase"], band, fine, scenarios.START_M)
    plant.start(edge, band, fine, scenarios.START_M)
    await logic.reset(scenarios.RESET_CYCLES, fast_start=1, band=band, fine=fine)
    logic.release()
    statuses = []
    events = logic_cases.write_events(n, 2)
    await logic.run(plant, LOCK_LIMIT, events, stop_on_lock=True, statuses=statuses)
    await logic.run(plant, job["hold_cycles"], statuses=statuses)
    return {"preset": [band, fine], "start_edge_s": edge}


SEQUENCES = {"lock": lock, "change-n": change_n, "refused-write": refused_write,
             "cal-fail": cal_fail, "fast-start": fast_start}


async def run_sequence(dut, job, say):
    """Run one sequence and return its trace, the watch's summary and its own figures."""
    from model.blocks import Blocks

    blocks = Blocks.from_dict(job["blocks"])
    watch = Watch(say)
    logic = TracedLogic(dut, watch)
    began = time.process_time()
    found = await SEQUENCES[job["sequence"]](logic, blocks, job)
    if logic.statuses:
        last = logic.statuses[-1]
        watch.report(len(logic.statuses) - 1, last & 63, (last >> FINE_SHIFT) & 127,
                     (last >> LOCK_SHIFT) & 1)
    return {"sequence": found, "summary": watch.summary(), "statuses": logic.statuses,
            "errors": logic.errors, "temperatures": logic.temperatures,
            "cpu_s": time.process_time() - began}
