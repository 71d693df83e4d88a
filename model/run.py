"""Model run outside the benches"""

import argparse
import json
import math
import re
import shutil
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from model.plant import REFERENCE_HZ

ROOT = Path(__file__).resolve().parent.parent
N_VALUES = (22, 24, 26, 28)
SEQUENCES = ("lock", "change-n", "refused-write", "cal-fail", "fast-start")
WRITES_TO = ("change-n", "refused-write", "cal-fail")
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9}
LONGEST_S = 10e-3
DEFAULT_HOLD = "2us"
PERIOD = 1 / REFERENCE_HZ
STATES = ("START", "SEARCH", "ACQUIRE", "OFFSET", "TRACK", "FAIL")
RECORD_TOLERANCE = 0.5  # C, as the block figures accept


class ArgumentError(ValueError):
    pass


@dataclass
class Settings:
    sequence: str
    n: int
    corner: str
    temperatures: list
    duration_s: float
    ramp: bool
    hold_s: float
    write: int | None
    phase: float
    workdir: Path
    plot: Path | None
    name: str
    record: dict = field(repr=False, default=None)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ArgumentError(message)


def parser():
    found = Parser(prog="python -m model.run",
                   description="Run the edge-by-edge model with the logic under cocotb on a "
                               "corner's block record, and draw the trace.")
    found.add_argument("--sequence", default="lock", help=f"one of {', '.join(SEQUENCES)}")
    found.add_argument("--n", default="26", help="division ratio, 22, 24, 26 or 28")
    found.add_argument("--corner", default="tt", help="corner of the block record (tt, ss, ff)")
    found.add_argument("--temperature", help="temperature in C (the record's own by default)")
    found.add_argument("--ramp", help="temperatures through which to ramp after lock and the "
                                      "ramp's duration, e.g. 0:105:200us or 0:105:0:1ms")
    found.add_argument("--write", help="N written in change-n, refused-write and cal-fail")
    found.add_argument("--hold", default=DEFAULT_HOLD, help="time held after lock, e.g. 2us")
    found.add_argument("--phase", help="fast-start: divided edge after the first reference "
                                       "edge, as a fraction of a divided period")
    found.add_argument("--workdir", help="run folder (runs/model_run/SEQUENCE_CORNER_nN by "
                                         "default)")
    found.add_argument("--plot", help="also copy the trace plot to this PNG")
    found.add_argument("--name", help="the run's name in the plot's title")
    return found


def duration(text, what):
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(s|ms|us|ns)\s*", text)
    if not match:
        raise ArgumentError(f"{what} = {text!r} is no time with a unit (s, ms, us or ns), "
                            "e.g. 200us")
    seconds = float(match.group(1)) * UNITS[match.group(2)]
    if seconds > LONGEST_S:
        raise ArgumentError(f"{what} = {text} is longer than {LONGEST_S * 1e3:g} ms")
    return seconds


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ArgumentError(f"{what} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ArgumentError(f"{what} = {text!r} is not a finite number")
    return value


def ratio(text, what="N"):
    if not re.fullmatch(r"\s*[+-]?[0-9]+\s*", str(text)):
        raise ArgumentError(f"{what} = {text!r} is not a whole number")
    value = int(text)
    if value % 2:
        raise ArgumentError(f"{what} = {value} is odd; N must be 22, 24, 26 or 28")
    if value not in N_VALUES:
        raise ArgumentError(f"{what} = {value} lies outside 22 to 28; N must be 22, 24, 26 or 28")
    return value


def ramp_of(text):
    """Temperatures and duration from T1:T2[:T3...]:DURATION."""
    parts = text.split(":")
    if len(parts) < 3:
        raise ArgumentError(f"RAMP = {text!r} needs two or more temperatures and a duration, "
                            "e.g. 0:105:200us")
    temperatures = [number(part, "a RAMP temperature") for part in parts[:-1]]
    seconds = duration(parts[-1], "the RAMP duration")
    if seconds <= 0:
        raise ArgumentError(f"RAMP = {text!r} has no duration")
    return temperatures, seconds


def record_of(corner):
    from sitad import cases

    if corner not in cases.CORNERS or not cases.record_path(corner).exists():
        raise ArgumentError(f"CORNER = {corner} has no block record "
                            f"({cases.record_path(corner).relative_to(ROOT)}); records are "
                            f"kept for {', '.join(cases.CORNERS)}")
    try:
        return cases.load_current(corner)
    except (cases.RecordError, ValueError) as error:
        raise ArgumentError(" ".join(str(error).split())) from None


def write_of(sequence, text, n):
    if sequence not in WRITES_TO:
        if text is not None:
            raise ArgumentError(f"WRITE applies to {', '.join(WRITES_TO)}, not {sequence}")
        return None
    if sequence == "refused-write":
        if text is None:
            return 27
        if not re.fullmatch(r"\s*[0-9]+\s*", text) or not 0 <= int(text) <= 255:
            raise ArgumentError(f"WRITE = {text!r} is no register value (0 to 255)")
        if int(text) in N_VALUES:
            raise ArgumentError(f"WRITE = {text} is a valid N; refused-write needs one that "
                                "the register refuses (odd or outside 22 to 28)")
        return int(text)
    if text is None:
        if sequence == "cal-fail":
            return 28 if n <= 24 else 22
        return 28 if n == 22 else 22
    return ratio(text, "WRITE")


def parse(argv):
    """Settings from the arguments; every bad argument raises ArgumentError with one line."""
    args = parser().parse_args(argv)
    if args.sequence not in SEQUENCES:
        raise ArgumentError(f"SEQUENCE = {args.sequence} is none of {', '.join(SEQUENCES)}")
    n = ratio(args.n)
    record = record_of(args.corner)
    low, high = record["blocks"].span()
    if args.ramp is not None:
        if args.sequence != "lock":
            raise ArgumentError(f"RAMP applies to the lock sequence, not {args.sequence}")
        if args.temperature is not None:
            raise ArgumentError("give TEMP or RAMP, not both; a ramp starts at its first "
                                "temperature")
        temperatures, seconds = ramp_of(args.ramp)
    else:
        start = (record["temperature"] if args.temperature is None
                 else number(args.temperature, "TEMP"))
        temperatures, seconds = [start, start], None
    for value in temperatures:
        if not low - RECORD_TOLERANCE <= value <= high + RECORD_TOLERANCE:
            raise ArgumentError(f"{value:g} C lies outside the {args.corner} record's "
                                f"{low:g} to {high:g} C")
    hold = duration(args.hold, "HOLD")
    if seconds is None:
        seconds = hold
    phase = 0.0
    if args.phase is not None:
        if args.sequence != "fast-start":
            raise ArgumentError(f"PHASE applies to fast-start, not {args.sequence}")
        phase = number(args.phase, "PHASE")
        if not 0 <= phase < 1:
            raise ArgumentError(f"PHASE = {args.phase} lies outside 0 to 1 (a fraction of a "
                                "divided period)")
    write = write_of(args.sequence, args.write, n)
    workdir = Path(args.workdir or ROOT / "runs" / "model_run" / f"{args.sequence}_{args.corner}_n{n}")
    name = args.name or "python -m model.run " + " ".join(argv)
    return Settings(sequence=args.sequence, n=n, corner=args.corner,
                    temperatures=temperatures, duration_s=seconds,
                    ramp=args.ramp is not None, hold_s=hold, write=write, phase=phase,
                    workdir=workdir, plot=Path(args.plot) if args.plot else None, name=name,
                    record=record)


def job_of(settings):
    blocks = settings.record["blocks"]
    job = {"blocks": blocks.to_dict(), "sequence": settings.sequence, "n": settings.n,
           "temperatures": settings.temperatures, "duration_s": settings.duration_s,
           "hold_cycles": int(round(settings.hold_s / PERIOD)), "write": settings.write,
           "phase": settings.phase}
    if settings.sequence == "fast-start":
        from sitad.model_bench import BenchError, nearest_code

        temperature = settings.temperatures[0]
        try:
            job["preset"] = list(nearest_code(lambda band, fine: blocks.period(band, fine, temperature),
                                              settings.n * REFERENCE_HZ))
        except BenchError as error:
            raise ArgumentError(f"no preset code: {error}") from None
    return job


# Reading the trace

def time_us(index, release):
    return (index - release + 1) * PERIOD * 1e6


def lock_time_us(summary, after=None):
    """Microseconds from reset release (or from the edge that took a write at `after`) to
    the edge that raised lock, as the model bench counts it."""
    if after is None:
        rise = next((index for index in summary["rises"] if index >= summary["release"]), None)
        return None if rise is None else time_us(rise, summary["release"]) - 1e-6
    rise = next((index for index in summary["rises"] if index > after), None)
    return None if rise is None else (rise - after - 1) * PERIOD * 1e6


def state_spans(summary):
    """Each state entered, with its start and end in microseconds from release."""
    release, entries = summary["release"], summary["states"]
    spans = []
    for position, (state, index) in enumerate(entries):
        end = entries[position + 1][1] if position + 1 < len(entries) else summary["cycles"]
        if end <= release:
            continue
        start = max(index, release)
        spans.append((STATES[state], max(time_us(index, release), 0.0), time_us(end, release),
                      end - start))
    return spans


def report_lines(settings, result):
    """The closing lines of a run."""
    summary, found = result["summary"], result["sequence"]
    unit = 1 / (settings.n * REFERENCE_HZ)
    lines = ["states, in microseconds from reset release:"]
    for name, start, end, cycles in state_spans(summary):
        lines.append(f"  {name:<7} {start:9.3f} to {end:9.3f} us ({cycles} cycles)")
    first = lock_time_us(summary)
    lines.append("lock time: " + ("lock never rose" if first is None
                                   else f"{first:.3f} us from reset release"))
    if settings.sequence in WRITES_TO and "write_at" in found:
        again = lock_time_us(summary, found["write_at"])
        if settings.sequence == "refused-write":
            control, value = found.get("control_read"), found.get("n_read")
            if control is None or value is None:
                raise ValueError("the refused write was not read back")
            drops = sum(1 for index in summary["falls"] if index > found["write_at"])
            lines.append(f"write of {settings.write} refused: N reads {value}, control reads "
                         f"{control:#04x} (error flag {(control >> 6) & 1}, lock "
                         f"{(control >> 4) & 1}, state {STATES[control & 7]}), lock fell {drops} "
                         "times after it")
        else:
            lines.append(f"relock after the write of N = {settings.write}: "
                         + ("lock never rose" if again is None else f"{again:.3f} us"))
    if summary["cal_fail_at"] is not None:
        lines.append(f"cal_fail raised at {time_us(summary['cal_fail_at'], summary['release']):.3f} us")
    lines.append(f"hops in TRACK: {len(summary['hops'])}, lock drops: {len(summary['falls'])}")
    peak = summary["peak_locked_s"]
    lines.append(f"peak phase error while locked: {peak * 1e12:.2f} ps ({peak / unit:.3f} UI)")
    if summary["hops"] and found.get("hop_error_ui") is not None:
        lines.append(f"worst hop error: {found['hop_error_ui']:.3f} UI")
    return lines


# Plot

def draw(settings, result, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    summary = result["summary"]
    release = summary["release"]
    statuses = result["statuses"]
    if not statuses:
        raise ValueError("the run holds no cycles")
    times = [time_us(index, release) for index in range(len(statuses))]
    state = [(status >> 19) & 7 for status in statuses]
    band = [status & 63 for status in statuses]
    fine = [(status >> 6) & 127 for status in statuses]
    lock = [(status >> 17) & 1 for status in statuses]
    fail = [(status >> 18) & 1 for status in statuses]
    error = [math.nan if value is None else value * 1e12 for value in result["errors"]]

    rows = 5 if settings.ramp else 4
    figure, axes = plt.subplots(rows, 1, figsize=(7, 1.45 * rows + 0.9), sharex=True)
    axes[0].step(times, state, where="post", lw=1)
    axes[0].set_yticks(range(len(STATES)), STATES, fontsize=7)
    axes[0].set_ylim(-0.5, len(STATES) - 0.5)
    axes[0].set_ylabel("state", fontsize=8)
    axes[1].step(times, band, where="post", color="tab:blue", lw=1)
    axes[1].set_ylabel("band", color="tab:blue", fontsize=8)
    twin = axes[1].twinx()
    twin.step(times, fine, where="post", color="tab:orange", lw=0.8)
    twin.set_ylabel("fine code", color="tab:orange", fontsize=8)
    twin.set_ylim(-4, 100)
    twin.tick_params(labelsize=7)
    axes[2].step(times, lock, where="post", label="lock", lw=1)
    axes[2].step(times, [value * 0.9 for value in fail], where="post", label="cal_fail",
                 color="tab:red", lw=1)
    axes[2].set_yticks([0, 1])
    axes[2].set_ylim(-0.2, 1.2)
    axes[2].legend(fontsize=7, loc="center right")
    axes[3].plot(times, error, lw=0.6, marker="." if len(times) < 3000 else None, ms=2)
    axes[3].axhline(0, color="grey", lw=0.5)
    axes[3].set_ylabel("phase error (ps)", fontsize=8)
    if settings.ramp and summary["rises"]:
        # Show the ramp's error at its own scale, which clips acquisition
        span = max(3 * summary["peak_locked_s"] * 1e12, 20.0)
        axes[3].set_ylim(-span, span)
    if settings.ramp:
        points = result["temperatures"]
        axes[4].plot([time_us(index, release) for index, _ in points],
                     [value for _, value in points], lw=1)
        axes[4].set_ylabel("temperature (C)", fontsize=8)
    for index, text in summary["marks"]:
        for axis in axes:
            axis.axvline(time_us(index, release), color="grey", lw=0.8, ls="--")
        axes[0].text(time_us(index, release), len(STATES) - 1, " " + text, fontsize=7, va="center")
    axes[-1].set_xlabel("time from reset release (us)", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
    title = f"model, {settings.sequence} at {settings.corner}, N = {settings.n}: {settings.name}"
    target = result["sequence"].get("target")
    if target:
        title += (f"\nband curves shifted so that N = {settings.n} needs band {target[0]} "
                  f"fine {target[1]}")
    axes[0].set_title(title, fontsize=8)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80, metadata={"Description": f"generated by '{settings.name}' "
                                                         "(python -m model.run)"})
    plt.close(figure)


# Run

def follow(path, stop, say):
    """Print the lines that the run appends to its progress file until it ends."""
    offset = 0
    while True:
        ended = stop.is_set()
        if path.exists():
            with open(path) as handle:
                handle.seek(offset)
                text = handle.read()
                complete = text.rfind("\n") + 1
                for line in text[:complete].splitlines():
                    say(line)
                offset += len(text[:complete].encode())
        if ended:
            return
        stop.wait(0.2)


def execute(settings, say=print):
    from model import runner

    workdir = settings.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    job = job_of(settings)
    ramp = (f", ramp {':'.join(f'{value:g}' for value in settings.temperatures)} C in "
            f"{settings.duration_s * 1e6:g} us" if settings.ramp
            else f" at {settings.temperatures[0]:g} C")
    say(f"model-run: {settings.sequence}, N = {settings.n}, {settings.corner} record{ramp}, "
        f"run folder {workdir}")
    began, cpu = time.perf_counter(), time.process_time()
    say("model-run: building the logic for cocotb")
    runner.build(workdir / "build.log")
    progress = workdir / "progress.txt"
    progress.unlink(missing_ok=True)
    outcome = {}

    def target():
        try:
            outcome["result"], _ = runner.run(job, workdir, "sequence", "model.cocotb_sequence",
                                              {"SITAD_MODEL_PROGRESS": str(progress)})
        except Exception as error:  # handed to the main thread
            outcome["error"] = error

    stop = threading.Event()
    worker = threading.Thread(target=target)
    worker.start()
    reader = threading.Thread(target=follow, args=(progress, stop, say))
    reader.start()
    worker.join()
    stop.set()
    reader.join()
    if "error" in outcome:
        raise outcome["error"]
    result = outcome["result"]
    for line in report_lines(settings, result):
        say(line)
    plot = workdir / "trace.png"
    draw(settings, result, plot)
    if settings.plot:
        settings.plot.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(plot, settings.plot)
    (workdir / "summary.json").write_text(json.dumps(
        {"settings": {"sequence": settings.sequence, "n": settings.n, "corner": settings.corner,
                      "temperatures": settings.temperatures, "duration_s": settings.duration_s,
                      "write": settings.write, "phase": settings.phase, "name": settings.name},
         "summary": result["summary"], "sequence": result["sequence"],
         "model_cpu_s": result["cpu_s"]}, indent=1))
    say(f"model-run: trace plot {plot}" + (f", copied to {settings.plot}" if settings.plot else ""))
    say(f"model-run: {time.perf_counter() - began:.1f} s wall, model {result['cpu_s']:.1f} s "
        f"CPU, this process {time.process_time() - cpu:.1f} s CPU")
    return result


def main(argv=None):
    from model.runner import ModelRunError

    argv = sys.argv[1:] if argv is None else argv
    try:
        settings = parse(argv)
    except ArgumentError as error:
        print(f"model-run: error: {error}", file=sys.stderr)
        return 2
    try:
        execute(settings)
    except ArgumentError as error:
        print(f"model-run: error: {error}", file=sys.stderr)
        return 2
    except (ModelRunError, ValueError) as error:
        print(f"model-run: the run failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
