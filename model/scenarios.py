"""Runs of the model against the logic: lock, ramp, jitter transfer, mode changes, step."""

import math
import time

from model import figures
from model.logic import FAIL_SHIFT, FINE_SHIFT, LOCK_SHIFT, STATE_SHIFT, Logic, decode
from model.plant import REFERENCE_HZ, Noise, Plant

PERIOD = 1 / REFERENCE_HZ
RESET_CYCLES = 2
RELEASE_OFFSET = 1e-12  # reset rises 1 ps after a rising edge
START_BAND, START_FINE, START_M = 32, 48, 13  # the codes and ratio the logic holds in reset
RESET_N = 26
SETTLE_CYCLES = 300


def locks_of(statuses):
    return [(status >> LOCK_SHIFT) & 1 for status in statuses]


def states_of(statuses):
    return [(status >> STATE_SHIFT) & 7 for status in statuses]


def start_edge(blocks, temperature, phase, band=START_BAND, fine=START_FINE, m=START_M):
    """Divided-edge time that puts the reload edge a fraction `phase` of a divided period
    after reference edge 0, at the codes held in reset."""
    period = blocks.period(band, fine, temperature)
    divider = blocks.divider_at(temperature)
    return divider["delay"] + phase * 2 * m * period


def _noise(run):
    cycles = run.get("limit", 0) + run.get("settle_cycles", 0) + run.get("cycles", 0)
    return Noise(run.get("seed", 1), run.get("dco_noise_s", 0.0), run.get("tdc_noise_s", 0.0),
                 run.get("flicker", 0.0), cycles)


async def acquire(logic, plant, n, limit, statuses):
    """Release reset before edge 0, write N when it is not the reset value, and run until
    lock rises. Returns the lock time in seconds, or None."""
    writes = {}
    if n != RESET_N:
        # Present the write once the synchroniser has let the registers out of reset
        writes[2] = lambda driver, status: driver.write("N", n)
        writes[3] = lambda driver, status: driver.idle()
    logic.release()
    await logic.run(plant, limit, writes, stop_on_lock=True, statuses=statuses)
    return figures.lock_time(locks_of(statuses), 0, PERIOD, RELEASE_OFFSET - PERIOD)


async def lock(logic, blocks, run):
    """Lock from reset with the registers at their reset values and N written."""
    temperature = run["temperature"]
    plant = Plant(blocks, temperature, noise=_noise(run))
    plant.start(start_edge(blocks, temperature, run["phase"]), START_BAND, START_FINE, START_M)
    await logic.reset(RESET_CYCLES)
    statuses = []
    seconds = await acquire(logic, plant, run["n"], run["limit"], statuses)
    last = decode(statuses[-1])
    return {"lock_time_s": seconds, "cycles": len(statuses), "band": last["band"],
            "fine": last["fine"], "cal_fail": last["cal_fail"], "state": last["state"]}


def triangle(low, high, duration):
    """Temperature from low to high and back over duration seconds, low outside."""
    def profile(t):
        if t <= 0 or t >= duration:
            return low
        half = duration / 2
        return low + (high - low) * (t / half if t < half else (duration - t) / half)
    return profile


async def ramp(logic, blocks, run):
    """Lock at the ramp's start temperature, settle, then ramp and watch lock and hops."""
    low, high, duration = run["low"], run["high"], run["duration_s"]
    profile = triangle(low, high, duration)
    ramp_start = [math.inf]
    plant = Plant(blocks, lambda t: profile(t - ramp_start[0]), noise=_noise(run))
    plant.start(start_edge(blocks, low, run.get("phase", 0.0)), START_BAND, START_FINE, START_M)
    await logic.reset(RESET_CYCLES)
    statuses = []
    seconds = await acquire(logic, plant, run["n"], run["limit"], statuses)
    result = {"lock_time_s": seconds}
    if seconds is None:
        result.update(locked=0, drops=0, hops=0, hop_errors_s=[], wall_s=0.0)
        return result
    await logic.run(plant, SETTLE_CYCLES, statuses=statuses)

    # Ramp from the next edge on
    first = len(statuses)
    ramp_start[0] = plant.reference_time(plant.cycle_index)
    cycles = int(round(duration / PERIOD)) + 1
    began = time.perf_counter()
    await logic.run(plant, cycles, statuses=statuses)
    wall = time.perf_counter() - began

    ramp_statuses = statuses[first:]
    locks = locks_of(statuses)
    bands = [status & 63 for status in ramp_statuses]
    at_hops = figures.hops(bands, states_of(ramp_statuses))
    errors = plant.errors[first:]
    peaks = figures.hop_errors(errors, at_hops, run["hop_window"])
    result.update(locked=1, drops=figures.lock_drops(locks, first),
                  locked_at_end=locks[-1], hops=len(at_hops), hop_errors_s=peaks,
                  hop_cycles=at_hops, peak_error_s=figures.peak_error(errors),
                  bands=[min(bands), max(bands)], wall_s=wall,
                  cycles=cycles)
    return result


async def fast_restart(logic, plant, run, statuses):
    """Read the band, fine code and measured offset back from the lock in force, reset, and
    start fast from them with the offset register filled, as the start-up guide tells the user.
    Returns the read-back, the lock time from the write of N in seconds (or None) and the
    index of the edge that took that write."""
    found = {}
    names = ("BAND", "FINE", "MEASURED")
    events = {}
    for k, name in enumerate(names):
        events[2 * k] = lambda driver, status, name=name: driver.address(name)
        events[2 * k + 1] = lambda driver, status, name=name: found.update({name: driver.rdata()})
    await logic.run(plant, 2 * len(names), events, statuses=statuses)

    # Reset with the plant running at the codes held in reset
    await logic.reset(RESET_CYCLES)
    for _ in range(RESET_CYCLES):
        plant.cycle(START_BAND, START_FINE, START_M)
    logic.release()

    # Write the offset, the codes and fast start, and then N, which restarts in TRACK
    writes = [("OFFSET", found["MEASURED"]), ("BAND", found["BAND"]), ("FINE", found["FINE"]),
              ("CONTROL", 1), ("N", run["n"])]
    events = {2 + k: (lambda driver, status, name=name, data=data: driver.write(name, data))
              for k, (name, data) in enumerate(writes)}
    events[2 + len(writes)] = lambda driver, status: driver.idle()
    first = len(statuses)
    await logic.run(plant, 3 + len(writes), events, statuses=statuses)
    await logic.run(plant, run["limit"], stop_on_lock=True, statuses=statuses)
    written = first + 2 + len(writes)
    return found, figures.lock_time(locks_of(statuses), written, PERIOD), written


async def transfer(logic, blocks, run):
    """Jitter transfer: sinusoidal phase modulation of the reference, one tone at a time.

    With run['fast_start'] the loop locks by a search first and then starts fast from its
    read-back, and the tones run after the fast start.
    """
    temperature = run["temperature"]
    amplitude = run["amplitude_s"]
    tone = {"frequency": 0.0, "first": 0}

    def offsets(k):
        if tone["frequency"] == 0.0 or k < tone["first"]:
            return 0.0
        return amplitude * math.sin(2 * math.pi * tone["frequency"] * (k - tone["first"]) * PERIOD)

    plant = Plant(blocks, temperature, noise=_noise(run), reference_offsets=offsets)
    plant.start(start_edge(blocks, temperature, run.get("phase", 0.0)),
                START_BAND, START_FINE, START_M)
    await logic.reset(RESET_CYCLES)
    statuses = []
    result = {"fast_start": int(bool(run.get("fast_start")))}
    seconds = await acquire(logic, plant, run["n"], run["limit"], statuses)
    if seconds is None:
        return dict(result, lock_time_s=None, frequencies=[], gains=[])
    await logic.run(plant, SETTLE_CYCLES, statuses=statuses)
    watched = 0
    if result["fast_start"]:
        found, fast_seconds, watched = await fast_restart(logic, plant, run, statuses)
        result.update(read_back=found, fast_lock_time_s=fast_seconds)
        if fast_seconds is None:
            return dict(result, lock_time_s=seconds, frequencies=[], gains=[])
        await logic.run(plant, SETTLE_CYCLES, statuses=statuses)

    gains = []
    for frequency in run["frequencies"]:
        cycles_per_period = REFERENCE_HZ / frequency
        periods = max(run["periods"], math.ceil(run["least_cycles"] / cycles_per_period))
        measured = int(round(periods * cycles_per_period))
        tone.update(frequency=frequency, first=plant.cycle_index)
        await logic.run(plant, run["settle_cycles"], statuses=statuses)
        first = plant.cycle_index
        await logic.run(plant, measured, statuses=statuses)
        inputs = [offsets(k) for k in range(first, first + measured)]
        # Output timing: the divided edge against the unmodulated reference grid
        outputs = [error + offset for error, offset in
                   zip(plant.errors[first:first + measured], inputs)]
        gains.append(figures.transfer_gain(inputs, outputs, cycles_per_period))
    locks = locks_of(statuses)
    return dict(result, lock_time_s=seconds, frequencies=list(run["frequencies"]), gains=gains,
                drops=figures.lock_drops(locks, watched))


async def mode(logic, blocks, run):
    """Lock, change N by a register write, try a refused N, then reset in mid-run."""
    temperature = run["temperature"]
    plant = Plant(blocks, temperature, noise=_noise(run))
    plant.start(start_edge(blocks, temperature, 0.0), START_BAND, START_FINE, START_M)
    await logic.reset(RESET_CYCLES)
    statuses = []
    first_lock = await acquire(logic, plant, run["first_n"], run["limit"], statuses)
    result = {"first_lock_s": first_lock}
    if first_lock is None:
        return result
    await logic.run(plant, 50, statuses=statuses)

    # Change N and wait for lock again
    start = len(statuses)
    await logic.run(plant, 2, {0: lambda d, s: d.write("N", run["second_n"]),
                               1: lambda d, s: d.idle()}, statuses=statuses)
    await logic.run(plant, run["limit"], stop_on_lock=True, statuses=statuses)
    result["relock_after_write_s"] = figures.lock_time(locks_of(statuses), start + 1, PERIOD)
    result["m_after_write"] = decode(statuses[-1])["m"]

    # Write an odd N, which must be refused with lock held
    start = len(statuses)
    readback = {}
    await logic.run(plant, 4, {0: lambda d, s: d.write("N", run["refused_n"]),
                               1: lambda d, s: d.address("N"),
                               3: lambda d, s: readback.update(n=d.rdata())},
                    statuses=statuses)
    logic.idle()
    await logic.run(plant, run["hold_cycles"], statuses=statuses)
    result["refused_drops"] = figures.lock_drops(locks_of(statuses[start - 1:]))
    result["n_after_refused"] = readback.get("n")

    # Reset in mid-run and lock again at the reset values
    await logic.reset(RESET_CYCLES)
    for _ in range(RESET_CYCLES):
        plant.cycle(START_BAND, START_FINE, START_M)
    statuses = []
    result["relock_after_reset_s"] = await acquire(logic, plant, RESET_N, run["limit"], statuses)
    return result


GAIN_CYCLES = 32  # a gain write reaches the loop within 24 cycles


async def scale_kp(logic, blocks, run, scale, found):
    """Write Kp scaled on a plant held at the preset codes and wait until the loop uses it.
    Returns the events that restart the loop fast from the preset codes by a write of N on
    the step's first edge. The loop then corrects one edge earlier than after a release from
    reset, so compare such runs with one of kp_scale 1."""
    def write(driver, status):
        found["kp"] = driver.rdata()
        driver.write("KP", max(1, min(255, int(round(found["kp"] * scale)))))

    holder = Plant(blocks, run["temperature"])
    holder.start(0.0, run["band"], run["fine"], START_M)
    events = {0: lambda d, s: d.address("KP"), 1: write, 2: lambda d, s: d.idle()}
    await logic.run(holder, GAIN_CYCLES, events)

    # Set up a fast start from the preset codes
    writes = [("BAND", run["band"]), ("FINE", run["fine"]), ("CONTROL", 1)]
    events = {k: (lambda driver, status, name=name, data=data: driver.write(name, data))
              for k, (name, data) in enumerate(writes)}
    events[len(writes)] = lambda driver, status: driver.idle()
    await logic.run(holder, len(writes) + 1, events)
    return {0: lambda driver, status: driver.write("N", run["n"]),
            1: lambda driver, status: driver.idle()}


async def step(logic, blocks, run):
    """Phase-step response from a preset code in TRACK, as the transistor loop run starts.

    Reset is released before edge 0 with fast start tied on; the divided edge sits
    run['step_s'] from reference edge 0. With kp_scale the proportional gain register is
    read and written back scaled, and the loop restarts fast once the gain is in use.
    """
    temperature = run["temperature"]
    if run["n"] != RESET_N:
        raise ValueError("the step run starts at the reset value of N")
    await logic.reset(RESET_CYCLES, fast_start=1, band=run["band"], fine=run["fine"])
    logic.release()
    found = {}
    events = {}
    scale = run.get("kp_scale")
    if scale is not None:
        events = await scale_kp(logic, blocks, run, scale, found)
    plant = Plant(blocks, temperature, noise=_noise(run))
    plant.start(run["step_s"], run["band"], run["fine"], START_M)
    statuses = await logic.run(plant, run["cycles"], events)
    return {"errors_s": plant.errors[:run["cycles"]], "states": states_of(statuses),
            "fine": [(s >> FINE_SHIFT) & 127 for s in statuses], "kp_read": found.get("kp"),
            "cal_fail": max((s >> FAIL_SHIFT) & 1 for s in statuses)}


async def tracking(logic, blocks, run):
    """A fast start from a preset code with the divided edge run['step_s'] from reference
    edge 0, as the step run, for long enough to pass the boosted gains. The boost's length
    is read from its register."""
    temperature = run["temperature"]
    if run["n"] != RESET_N:
        raise ValueError("the tracking run starts at the reset value of N")
    plant = Plant(blocks, temperature, noise=_noise(run))
    plant.start(run["step_s"], run["band"], run["fine"], START_M)
    await logic.reset(RESET_CYCLES, fast_start=1, band=run["band"], fine=run["fine"])
    logic.release()
    found = {}
    events = {0: lambda d, s: d.address("BOOST"), 3: lambda d, s: found.update(boost=d.rdata()),
              4: lambda d, s: d.idle()}
    statuses = await logic.run(plant, run["cycles"], events)
    return {"errors_s": plant.errors[:run["cycles"]], "states": states_of(statuses),
            "locks": locks_of(statuses), "bands": [status & 63 for status in statuses],
            "boost": found.get("boost"), "cal_fail": max((s >> FAIL_SHIFT) & 1 for s in statuses)}


async def noise(logic, blocks, run):
    """Lock with the DCO's noise on, settle, turn the dither off if asked, and record the
    divided edge against the reference for run['cycles'] cycles."""
    began = time.process_time()
    temperature = run["temperature"]
    plant = Plant(blocks, temperature, noise=_noise(run))
    plant.start(start_edge(blocks, temperature, 0.0), START_BAND, START_FINE, START_M)
    await logic.reset(RESET_CYCLES)
    statuses = []
    seconds = await acquire(logic, plant, run["n"], run["limit"], statuses)
    if seconds is None:
        return {"lock_time_s": None, "errors_s": []}
    events = {}
    if not run.get("dither", 1):
        events = {0: lambda d, s: d.write("DITHER", 0), 1: lambda d, s: d.idle()}
    await logic.run(plant, run["settle_cycles"], events, statuses=statuses)
    first = plant.cycle_index
    await logic.run(plant, run["cycles"], statuses=statuses)
    return {"lock_time_s": seconds, "errors_s": plant.errors[first:first + run["cycles"]],
            "drops": figures.lock_drops(locks_of(statuses)),
            "cpu_s": time.process_time() - began}


RUNS = {"lock": lock, "ramp": ramp, "transfer": transfer, "mode": mode, "step": step,
        "noise": noise, "tracking": tracking}


async def run_all(dut, job):
    """Run every run of a job against one instance of the logic."""
    from model.blocks import Blocks

    blocks = Blocks.from_dict(job["blocks"])
    logic = Logic(dut)
    results = []
    for run in job["runs"]:
        began, cycles = time.perf_counter(), logic.cycles
        result = await RUNS[run["kind"]](logic, blocks, run)
        result.update(kind=run["kind"], wall_total_s=time.perf_counter() - began,
                      reference_cycles=logic.cycles - cycles)
        for key in ("n", "phase", "label"):
            if key in run:
                result[key] = run[key]
        results.append(result)
        dut._log.info(f"model: {run['kind']} {run.get('label', '')} done")
    return results
