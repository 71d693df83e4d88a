"""Logic bench runs of the model"""

import time

from model import figures, scenarios
from model.blocks import Blocks
from model.logic import LOCK_SHIFT, decode
from model.plant import REFERENCE_DUTY, REFERENCE_HZ, Plant

PERIOD = 1 / REFERENCE_HZ
RESET_N = scenarios.RESET_N


class ScaledCurve:
    """A band curve with every period multiplied by one factor."""

    def __init__(self, base, scale):
        self.base, self.scale = base, float(scale)

    def period(self, band, fine):
        return self.scale * self.base.period(band, fine)


def scaled(blocks, scale):
    return Blocks([(temp, ScaledCurve(curve, scale)) for temp, curve in blocks.curves],
                  blocks.tdc, blocks.divider)


def scale_for(blocks, n, band, fine, temperature):
    """The factor on every period that puts N times the reference at a code, fine codes
    outside 0 to 96 reading the curve beyond the bank."""
    return 1 / (n * REFERENCE_HZ) / blocks.period(band, fine, temperature)


class StallingPlant(Plant):
    """A plant whose divider can stop: while stalled, the logic sees the last TDC word and
    captured state again, as flops with no divided edge hold them."""

    stalled = False

    def start(self, *args, **kwargs):
        super().start(*args, **kwargs)
        self.held = (self.code, *self.capture)

    def cycle(self, band, fine, m):
        found = super().cycle(band, fine, m)
        if self.stalled:
            return self.held
        self.held = found
        return found


class RecordingPlant(Plant):
    """A plant that keeps the count of every TDC word that it gives the logic."""

    def start(self, *args, **kwargs):
        super().start(*args, **kwargs)
        self.codes = []

    def cycle(self, band, fine, m):
        found = super().cycle(band, fine, m)
        self.codes.append(found[0])
        return found


def window_edge(blocks, temperature, steps, duty=REFERENCE_DUTY):
    """Divided-edge time from reference edge 0 that lies `steps` TDC steps after the middle
    of code 8 measured from the reference's falling edge, where the word reads 8 - steps."""
    tdc = blocks.tdc_at(temperature)
    centre = 0.5 * (tdc["skew_7_8"] + tdc["skew_8_9"])
    return duty * PERIOD + centre + steps * tdc["step"]


def write_events(n, at=0):
    if n == RESET_N:
        return {}
    return {at: lambda driver, status: driver.write("N", n),
            at + 1: lambda driver, status: driver.idle()}


async def start(logic, plant, blocks, temperature, phase=0.0):
    plant.start(scenarios.start_edge(blocks, temperature, phase), scenarios.START_BAND,
                scenarios.START_FINE, scenarios.START_M)
    await logic.reset(scenarios.RESET_CYCLES)
    logic.release()


async def read_register(logic, plant, name, statuses):
    """One register's value, read over four cycles with the plant running."""
    found = {}
    await logic.run(plant, 4, {0: lambda d, s: d.address(name),
                               2: lambda d, s: found.update(value=d.rdata()),
                               3: lambda d, s: d.idle()}, statuses=statuses)
    return found["value"]


async def acquire(logic, blocks, run):
    """Lock from reset, with N written once the registers are out of reset, for a fixed
    count of cycles; a target code, or a scale, shifts the curves to put N there. With
    read_offset the stored hop offset (MEASURED) is read after the run."""
    scale = run.get("scale", 1.0)
    if "target" in run:
        scale = scale_for(blocks, run["n"], *run["target"], run["temperature"])
    if scale != 1.0:
        blocks = scaled(blocks, scale)
    plant = Plant(blocks, run["temperature"])
    await start(logic, plant, blocks, run["temperature"], run.get("phase", 0.0))
    statuses = await logic.run(plant, run["cycles"], write_events(run["n"], 2))
    result = {"statuses": statuses, "scale": scale}
    if run.get("read_offset"):
        result["offset_stored"] = int(stored_offset(logic).value) / 256
        result["offset_read"] = await read_register(logic, plant, "MEASURED", [])
    return result


async def lock_then(logic, plant, run, statuses):
    """Run to lock and on for settle cycles; False when lock never rose."""
    await logic.run(plant, run["limit"], write_events(run["n"], 2), stop_on_lock=True,
                    statuses=statuses)
    if not decode(statuses[-1])["lock"]:
        return False
    await logic.run(plant, run["settle"], statuses=statuses)
    return True


async def stall(logic, blocks, run):
    """Stop the divider in lock or from reset, then start it again and write a valid N."""
    plant = StallingPlant(blocks, run["temperature"])
    await start(logic, plant, blocks, run["temperature"])
    statuses = []
    if run["from_reset"]:
        plant.stalled = True
    elif not await lock_then(logic, plant, run, statuses):
        return {"statuses": statuses, "stall_at": None}
    stall_at = len(statuses)
    plant.stalled = True
    await logic.run(plant, run["stall_cycles"], statuses=statuses)
    plant.stalled = False
    write_at = len(statuses)
    await logic.run(plant, run["cycles"], {0: lambda d, s: d.write("N", run["n"]),
                                           1: lambda d, s: d.idle()}, statuses=statuses)
    return {"statuses": statuses, "stall_at": stall_at, "write_at": write_at}


async def window_start(logic, blocks, run):
    """A fast start from a preset code with the divided edge placed in the half-period
    window, run to lock and on for settle cycles. Returns the statuses, the TDC counts of
    the first cycles and the divided edge against each reference edge (None where no
    divided edge lies within half a period)."""
    temperature = run["temperature"]
    band, fine = run["preset"]
    plant = RecordingPlant(blocks, temperature)
    edge = window_edge(blocks, temperature, run["steps"])
    plant.start(edge, band, fine, scenarios.START_M)
    await logic.reset(scenarios.RESET_CYCLES, fast_start=1, band=band, fine=fine)
    logic.release()
    statuses = []
    await lock_then(logic, plant, run, statuses)
    return {"statuses": statuses, "start_edge_s": edge, "first_codes": plant.codes[:8],
            "errors_s": [None if error != error else error for error in plant.errors]}


async def writes(logic, blocks, run):
    """Refused writes of N in lock, each read back, then legal writes that relock."""
    plant = Plant(blocks, run["temperature"])
    await start(logic, plant, blocks, run["temperature"])
    statuses = []
    if not await lock_then(logic, plant, run, statuses):
        return {"statuses": statuses, "refused": [], "legal": []}
    refused = []
    for value in run["refused"]:
        found = {"value": value, "at": len(statuses)}
        events = {0: lambda d, s, v=value: d.write("N", v),
                  1: lambda d, s: d.address("N"),
                  3: lambda d, s: found.update(n_read=d.rdata()),
                  4: lambda d, s: d.address("CONTROL"),
                  6: lambda d, s: found.update(control_read=d.rdata()),
                  7: lambda d, s: d.idle()}
        await logic.run(plant, run["hold"], events, statuses=statuses)
        refused.append(found)
    legal = []
    for value in run["legal"]:
        legal.append({"value": value, "at": len(statuses)})
        await logic.run(plant, run["cycles"], {0: lambda d, s, v=value: d.write("N", v),
                                               1: lambda d, s: d.idle()}, statuses=statuses)
    return {"statuses": statuses, "refused": refused, "legal": legal}


async def reset(logic, blocks, run):
    """Lock at a written N, then pull reset for a few cycles in mid-run and lock again."""
    plant = Plant(blocks, run["temperature"])
    await start(logic, plant, blocks, run["temperature"])
    statuses = []
    if not await lock_then(logic, plant, run, statuses):
        return {"statuses": statuses, "reset_at": None}
    reset_at = len(statuses)
    held = run["reset_cycles"]

    def pull(driver, status):
        driver.dut.rst_n.value = 0

    await logic.run(plant, run["cycles"], {0: pull, held: lambda d, s: d.release()},
                    statuses=statuses)
    return {"statuses": statuses, "reset_at": reset_at, "release_at": reset_at + held}


def profile(temperatures, duration):
    """Temperature through the given points, evenly spaced over duration seconds, held at
    the first point before and the last point after."""
    legs = len(temperatures) - 1
    if legs < 1 or not duration > 0:
        raise ValueError("a ramp needs two temperatures and a positive duration")

    def temperature(t):
        if t <= 0:
            return temperatures[0]
        if t >= duration:
            return temperatures[-1]
        position = t / duration * legs
        leg = min(int(position), legs - 1)
        share = position - leg
        return temperatures[leg] + share * (temperatures[leg + 1] - temperatures[leg])
    return temperature


async def lock_before_ramp(logic, blocks, run):
    """Lock at the ramp's first temperature on a plant whose ramp starts when
    ramp_start[0] is set; returns the plant, ramp_start, the statuses and the cycles to lock
    (None if lock never rose)."""
    temperatures, duration = run["temperatures"], run["duration_s"]
    shape = profile(temperatures, duration)
    ramp_start = [float("inf")]
    plant = Plant(blocks, lambda t: shape(t - ramp_start[0]))
    await start(logic, plant, blocks, temperatures[0])
    statuses = []
    if not await lock_then(logic, plant, run, statuses):
        return plant, ramp_start, statuses, None
    lock_cycles = next(k for k, status in enumerate(statuses) if (status >> LOCK_SHIFT) & 1) + 1
    return plant, ramp_start, statuses, lock_cycles


async def ramp(logic, blocks, run):
    """Lock at the first temperature, then ramp through the others; the figures of the ramp
    are read here, because a ramp holds too many cycles to return."""
    temperatures, duration = run["temperatures"], run["duration_s"]
    plant, ramp_start, statuses, lock_cycles = await lock_before_ramp(logic, blocks, run)
    if lock_cycles is None:
        return {"lock_cycles": None}
    first = len(statuses)
    ramp_start[0] = plant.reference_time(plant.cycle_index)
    cycles = int(round(duration / PERIOD)) + 1
    await logic.run(plant, cycles, statuses=statuses)
    during = statuses[first:]
    words = [decode(status) for status in during]
    bands = [word["band"] for word in words]
    at_hops = figures.hops(bands, [word["state"] for word in words])
    unit = 1 / (run["n"] * REFERENCE_HZ)
    peaks = figures.hop_errors(plant.errors[first:], at_hops, run["hop_window"])

    # Read the band where the ramp is hottest and coldest
    points = [round(index * (cycles - 1) / (len(temperatures) - 1))
              for index in range(len(temperatures))]
    hottest = points[max(range(len(points)), key=lambda index: temperatures[index])]
    coldest = points[min(range(len(points)), key=lambda index: temperatures[index])]
    return {"lock_cycles": lock_cycles,
            "drops": figures.lock_drops(scenarios.locks_of(statuses), first),
            "lock_low": sum(1 for word in words if not word["lock"]),
            "cal_fail": max(word["cal_fail"] for word in words),
            "hops": len(at_hops), "hop_error_ui": max(peaks, default=0.0) / unit,
            "band_start": bands[0], "band_end": bands[-1], "band_hot": bands[hottest],
            "band_cold": bands[coldest], "band_low": min(bands), "band_high": max(bands),
            "cycles": cycles}


def stored_offset(logic):
    """The sequencer's stored hop offset register, in 1/256 LSB."""
    return logic.dut.u_logic.u_seq.offset_stored


async def forced_ramp(logic, blocks, run):
    """Lock at the first temperature on curves shifted to put N at a target code, move the
    stored hop offset by error_lsb, then ramp at the given rate until a drift hop and
    `after` cycles past it, or to the end of the ramp.

    The offset is written into the sequencer's register as a bench stimulus and read back
    through MEASURED before the ramp starts.
    """
    duration = run["duration_s"]
    scale = scale_for(blocks, run["n"], *run["target"], run["temperatures"][0])
    blocks = scaled(blocks, scale)
    plant, ramp_start, statuses, lock_cycles = await lock_before_ramp(logic, blocks, run)
    if lock_cycles is None:
        return {"lock_cycles": None, "scale": scale}

    # Force the stored offset
    register = stored_offset(logic)
    measured = int(register.value)
    forced = measured + int(round(run["error_lsb"] * 256))
    if not 0 <= forced < 1 << 16:
        raise ValueError(f"a stored offset of {measured} moved by {run['error_lsb']} LSB "
                         "leaves the register")
    register.value = forced
    read = await read_register(logic, plant, "MEASURED", statuses)

    # Ramp in blocks until the first hop has run its course
    first = len(statuses)
    ramp_start[0] = plant.reference_time(plant.cycle_index)
    cycles = int(round(duration / PERIOD)) + 1
    at_hops = []
    while len(statuses) - first < cycles:
        await logic.run(plant, min(run["block"], cycles - (len(statuses) - first)),
                        statuses=statuses)
        words = [decode(status) for status in statuses[first:]]
        at_hops = figures.hops([word["band"] for word in words],
                               [word["state"] for word in words])
        if at_hops and len(words) >= at_hops[0] + run["after"]:
            break
    words = [decode(status) for status in statuses[first:]]
    bands = [word["band"] for word in words]
    unit = 1 / (run["n"] * REFERENCE_HZ)
    peaks = figures.hop_errors(plant.errors[first:], at_hops, run["hop_window"])
    return {"lock_cycles": lock_cycles, "scale": scale, "measured_lsb": measured / 256,
            "forced_lsb": forced / 256, "offset_read": read,
            "hop_bands": [[bands[k - 1], bands[k]] for k in at_hops], "hop_cycles": at_hops,
            "hop_errors_ui": [peak / unit for peak in peaks],
            "drops": figures.lock_drops(scenarios.locks_of(statuses), first),
            "lock_low": sum(1 for word in words if not word["lock"]),
            "cal_fail": max(word["cal_fail"] for word in words), "cycles": len(words),
            "band_start": bands[0]}


RUNS = {"acquire": acquire, "stall": stall, "writes": writes, "reset": reset, "ramp": ramp,
        "forced_ramp": forced_ramp, "window_start": window_start}


async def run_all(dut, job):
    """Run every run of a job, each on its corner's block figures, in one instance."""
    from model.logic import Logic

    corners = {name: Blocks.from_dict(data) for name, data in job["corners"].items()}
    logic = Logic(dut)
    results = []
    for run in job["runs"]:
        began, cycles = time.perf_counter(), logic.cycles

        # Keep going past a run that raises, which the bench counts as failed
        try:
            result = await RUNS[run["kind"]](logic, corners[run["corner"]], run)
        except Exception as error:
            result = {"error": f"{type(error).__name__}: {error}"}
        result.update(name=run["name"], wall_s=time.perf_counter() - began,
                      reference_cycles=logic.cycles - cycles)
        results.append(result)
        dut._log.info(f"logic bench: {run['name']} done")
    return results
