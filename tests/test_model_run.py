"""Model run: arguments, trace reading and one short run"""

import json
import math
import subprocess
import sys

import pytest

from model import run, sequences
from model.logic import FAIL_SHIFT, FINE_SHIFT, LOCK_SHIFT, M_SHIFT, STATE_SHIFT

ROOT = run.ROOT


def word(state=4, band=19, fine=34, m=13, lock=0, fail=0):
    return (band | fine << FINE_SHIFT | m << M_SHIFT | lock << LOCK_SHIFT | fail << FAIL_SHIFT
            | state << STATE_SHIFT)


@pytest.mark.parametrize("argv,message", [
    (["--n", "25"], "N = 25 is odd"),
    (["--n", "30"], "N = 30 lies outside 22 to 28"),
    (["--n", "20"], "N = 20 lies outside 22 to 28"),
    (["--n", "twenty"], "is not a whole number"),
    (["--corner", "sf"], "CORNER = sf has no block record"),
    (["--ramp", "0:105"], "needs two or more temperatures and a duration"),
    (["--ramp", "0:105:200"], "is no time with a unit"),
    (["--ramp", "0:hot:200us"], "is not a number"),
    (["--ramp", "0:150:200us"], "150 C lies outside the tt record's 0 to 105 C"),
    (["--ramp", "0:105:0us"], "has no duration"),
    (["--ramp", "0:105:1s"], "longer than"),
    (["--temperature", "-20"], "-20 C lies outside"),
    (["--sequence", "warm-up"], "SEQUENCE = warm-up is none of"),
    (["--sequence", "change-n", "--ramp", "0:105:1us"], "RAMP applies to the lock sequence"),
    (["--sequence", "refused-write", "--write", "24"], "is a valid N"),
    (["--sequence", "change-n", "--write", "23"], "WRITE = 23 is odd"),
    (["--write", "22"], "WRITE applies to"),
    (["--sequence", "fast-start", "--phase", "1.5"], "PHASE = 1.5 lies outside 0 to 1"),
    (["--phase", "0.5"], "PHASE applies to fast-start"),
    (["--hold", "2 weeks"], "HOLD = '2 weeks' is no time"),
    (["--speed", "2"], "unrecognized arguments"),
])
def test_bad_argument_fails_with_one_line(argv, message, capsys):
    print(f"{' '.join(argv)} must fail with '{message}'")
    assert run.main(argv) == 2
    error = capsys.readouterr().err
    assert message in error
    assert error.count("\n") == 1 and error.startswith("model-run: error: ")


def test_good_arguments_parse():
    print("N = 24 at ss with a 0 to 105 C ramp in 200 us, and the defaults of each sequence")
    settings = run.parse(["--n", "24", "--corner", "ss", "--ramp", "0:105:200us",
                          "--sequence", "lock"])
    assert (settings.n, settings.corner, settings.sequence) == (24, "ss", "lock")
    assert settings.temperatures == [0.0, 105.0] and settings.ramp
    assert settings.duration_s == pytest.approx(200e-6)
    settings = run.parse(["--ramp", "105:0:105:1ms"])
    assert settings.temperatures == [105.0, 0.0, 105.0]
    assert settings.duration_s == pytest.approx(1e-3)
    settings = run.parse(["--corner", "ff", "--hold", "500ns"])
    assert settings.temperatures == [0.0, 0.0] and not settings.ramp
    assert settings.hold_s == pytest.approx(500e-9) and settings.duration_s == settings.hold_s
    assert run.parse(["--sequence", "change-n"]).write == 22
    assert run.parse(["--sequence", "change-n", "--n", "22"]).write == 28
    assert run.parse(["--sequence", "refused-write"]).write == 27
    assert run.parse(["--sequence", "refused-write", "--write", "255"]).write == 255
    assert run.parse(["--sequence", "cal-fail", "--n", "22"]).write == 28
    assert run.parse(["--sequence", "cal-fail", "--n", "28"]).write == 22
    assert run.parse(["--sequence", "fast-start", "--phase", "0.25"]).phase == 0.25


def test_bad_argument_gives_no_traceback():
    print("python -m model.run --n 27 exits 2 with one line and no traceback")
    done = subprocess.run([sys.executable, "-m", "model.run", "--n", "27"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert "Traceback" not in done.stderr and done.stderr.strip().count("\n") == 0
    assert "N = 27 is odd" in done.stderr


def test_watch_reads_lock_hops_and_errors():
    print("a known trace: release at 2, lock at 5, a hop up and one down, errors 3 and -7 ps")
    said = []
    watch = sequences.Watch(said.append, every=1000)
    statuses = [word(0, 32, 48), word(0, 32, 48), word(0, 32, 48), word(1), word(4),
                word(4, lock=1), word(4, band=20, fine=2, lock=1), word(4, band=19, fine=90, lock=1),
                word(4, band=19, fine=90), word(5, fail=1)]
    errors = [None, None, math.nan, 1e-9, 2e-12, 3e-12, -7e-12, 1e-12, 50e-12, None]
    watch.release(2)
    for index, (status, error) in enumerate(zip(statuses, errors)):
        watch.feed(index, status, error)
    summary = watch.summary()
    assert summary["rises"] == [5] and summary["falls"] == [8]
    assert summary["hops"] == [[6, 19, 20], [7, 20, 19]]
    assert summary["cal_fail_at"] == 9
    assert summary["peak_locked_s"] == pytest.approx(7e-12)
    assert [state for state, _ in summary["states"]] == [0, 1, 4, 5]
    assert run.lock_time_us(summary) == pytest.approx(4 * 0.004 - 1e-6)
    assert run.lock_time_us(summary, after=3) == pytest.approx(1 * 0.004)
    spans = run.state_spans(summary)
    assert [span[0] for span in spans] == ["START", "SEARCH", "TRACK", "FAIL"]
    assert spans[0][1] == 0.0 and spans[1][1] == pytest.approx(0.008)
    assert any("hop up to band 20" in line for line in said)
    assert any("hop down to band 19" in line for line in said)

    # The same errors in the other order pick the same peak
    other = sequences.Watch(said.append)
    for index, error in enumerate([-7e-12, 3e-12]):
        other.feed(index, word(4, lock=1), error)
    assert other.summary()["peak_locked_s"] == pytest.approx(7e-12)


@pytest.mark.parametrize("status", [-1, 1 << 22, word(6), 1.5, True])
def test_watch_refuses_a_garbled_status(status):
    print(f"status {status!r} is refused")
    with pytest.raises(ValueError):
        sequences.Watch(lambda text: None).feed(0, status, 0.0)


def test_short_lock_run(tmp_path, capsys):
    print("lock from reset at N = 26 on the tt record, held 0.5 us, with its plot")
    plot = tmp_path / "copy.png"
    assert run.main(["--n", "26", "--corner", "tt", "--hold", "500ns",
                     "--workdir", str(tmp_path / "run"), "--plot", str(plot)]) == 0
    out = capsys.readouterr().out
    assert "SEARCH" in out and "lock rose" in out and "lock time:" in out
    summary = json.loads((tmp_path / "run" / "summary.json").read_text())
    lock_time = run.lock_time_us(summary["summary"])
    print(f"lock after {lock_time:.3f} us")
    assert lock_time is not None and 0.5 < lock_time < 3.0
    assert summary["summary"]["falls"] == [] and summary["summary"]["cal_fail_at"] is None
    assert plot.stat().st_size > 10000 and (tmp_path / "run" / "trace.png").exists()
