"""Loop logic benches in Icarus and lint in Verilator."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
BENCHES = ROOT / "tests" / "rtl"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = BENCHES / "loop_model.sv"

# Bench, extra sources, parameters
CASES = [
    ("tb_regs", [], {}),
    ("tb_fast_start", [], {}),
    ("tb_sign", [], {}),
    ("tb_gains", [], {}),
    ("tb_gain_scale", [], {}),
    ("tb_step_gain", [MODEL], {"FINE_PER_BAND": 34.0}),
    ("tb_step_gain", [MODEL], {"FINE_PER_BAND": 42.0}),
    ("tb_dither", [], {}),
    ("tb_lock", [], {}),
    ("tb_lock", [], {"DITHER": 0}),
    ("tb_window", [], {}),
    ("tb_hop", [], {}),
    ("tb_boost", [], {}),
    ("tb_count", [], {}),
    ("tb_divide", [], {}),
    ("tb_calfail", [MODEL], {}),
    ("tb_search", [MODEL], {"TARGET_BAND": 40.3, "N": 26, "FINE_PER_BAND": 38.0}),
    ("tb_search", [MODEL], {"TARGET_BAND": 40.95, "N": 28, "FINE_PER_BAND": 38.0}),
    ("tb_search", [MODEL], {"TARGET_BAND": 20.05, "N": 22, "FINE_PER_BAND": 38.0}),
    ("tb_search", [MODEL], {"TARGET_BAND": 0.6, "N": 24, "FINE_PER_BAND": 38.0}),
    ("tb_search", [MODEL], {"TARGET_BAND": 62.8, "N": 28, "FINE_PER_BAND": 38.0}),
    ("tb_search", [MODEL], {"TARGET_BAND": 33.05, "N": 26, "FINE_PER_BAND": 28.0}),
    ("tb_search", [MODEL], {"TARGET_BAND": 10.5, "N": 22, "FINE_PER_BAND": 35.0}),
]

# TDC step at each corner (ps), from the CI run in the datasheet's performance table
TDC_STEP_PS = {"tt": 11.04, "ss": 16.47, "ff": 7.80}

# Corner, targets at the band rail of its recorded curve, outcome
# At band 0 at ss a band step is about 5% of frequency, so the search's count overstates the
# codes that a target needs near the fast rail by a few percent, and a target one LSB from that
# rail ends in the failure state; the ss case inside the bank stops at fine 2.
REACH_CASES = [
    ("ff", {"N": 22, "BAND": 63, "FIRST": 50, "LAST": 90, "STEP": 4, "EXPECT_LOCK": 1, "CYCLES": 900}),
    ("ss", {"N": 28, "BAND": 0, "FIRST": 46, "LAST": 26, "STEP": -4, "EXPECT_LOCK": 1, "CYCLES": 900}),
    ("ff", {"N": 22, "BAND": 63, "FIRST": 90, "LAST": 95, "STEP": 1, "EXPECT_LOCK": 1, "CYCLES": 900}),
    ("ff", {"N": 22, "BAND": 63, "FIRST": 97, "LAST": 125, "STEP": 4, "EXPECT_LOCK": 0, "CYCLES": 600}),
    ("ss", {"N": 28, "BAND": 0, "FIRST": 26, "LAST": 2, "STEP": -3, "EXPECT_LOCK": 1, "CYCLES": 900}),
    ("ss", {"N": 28, "BAND": 0, "FIRST": -1, "LAST": -25, "STEP": -4, "EXPECT_LOCK": 0, "CYCLES": 600}),
    ("ff", {"N": 28, "BAND": 0, "FIRST": 1, "LAST": 10, "STEP": 3, "EXPECT_LOCK": 1, "CYCLES": 900}),
    ("ff", {"N": 28, "BAND": 0, "FIRST": -1, "LAST": -13, "STEP": -4, "EXPECT_LOCK": 0, "CYCLES": 600}),
    ("ss", {"N": 22, "BAND": 63, "FIRST": 86, "LAST": 95, "STEP": 3, "EXPECT_LOCK": 1, "CYCLES": 900}),
    ("ss", {"N": 22, "BAND": 63, "FIRST": 97, "LAST": 125, "STEP": 4, "EXPECT_LOCK": 0, "CYCLES": 600}),
]


def band_record(corner):
    return ROOT / "doc" / "runs" / f"dco_bands_{corner}.csv"


def case_id(case):
    name, _, parameters = case
    return "-".join([name] + [f"{key}{value}" for key, value in parameters.items()])


def run_bench(name, extra, parameters, plusargs=(), label=""):
    """Compile one bench with Icarus, run it and return its output."""
    BUILD.mkdir(parents=True, exist_ok=True)
    tag = (label + case_id((name, extra, parameters))).replace(".", "p")
    image = BUILD / f"{tag}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(BENCHES), "-s", name,
               "-o", str(image)]
    command += [f"-P{name}.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in SOURCES + extra + [BENCHES / f"{name}.sv"]]
    print(f"compiling {tag}")
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr
    print(f"running {tag}")
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True,
                            cwd=BUILD)
    for line in result.stdout.splitlines():
        print(line)
    return result


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_bench(case):
    name, extra, parameters = case
    result = run_bench(name, extra, parameters)
    lines = result.stdout.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    assert result.returncode == 0, f"{name} exited with {result.returncode}: {failures or result.stderr}"
    assert not failures, failures
    assert any(line.startswith(f"PASS {name}") for line in lines), f"{name} printed no PASS line"


@pytest.mark.parametrize("target", [(40.3, 26), (20.05, 22), (62.8, 28)], ids=lambda t: f"band{t[0]}-N{t[1]}")
def test_phase_scale_serves_every_corner(target):
    # A ck2 period is 20 to 44 TDC steps over the corners; each scale must give the same run
    band, n = target
    runs = {}
    for scale in (20, 31, 44):
        result = run_bench("tb_search", [MODEL], {"TARGET_BAND": band, "N": n, "FINE_PER_BAND": 38.0,
                                                  "CK2_PERIOD": scale})
        assert result.returncode == 0, result.stdout[-2000:]
        runs[scale] = [line for line in result.stdout.splitlines()
                       if line.startswith("tb_search: lock") or line.startswith("tb_search: cycle")]
        assert any("lock at cycle" in line for line in runs[scale])
    assert runs[20] == runs[31] == runs[44]


def reach_id(case):
    corner, parameters = case
    return corner + "-" + "-".join(f"{key}{value}" for key, value in parameters.items())


def run_reach(corner, parameters, record=None):
    parameters = dict(parameters, TDC_STEP_PS=TDC_STEP_PS[corner])
    plusargs = [f"+bands={record or band_record(corner)}"] if record != "" else []
    return run_bench("tb_reach", [MODEL], parameters, plusargs, label=f"{corner}-")


@pytest.mark.parametrize("case", REACH_CASES, ids=reach_id)
def test_reach(case):
    corner, parameters = case
    result = run_reach(corner, parameters)
    lines = result.stdout.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    assert result.returncode == 0 and not failures, failures or result.stderr
    assert any(line.startswith("PASS tb_reach") for line in lines)
    targets = [line for line in lines if line.startswith("tb_reach:")]
    assert len(targets) == abs(parameters["LAST"] - parameters["FIRST"]) // abs(parameters["STEP"]) + 1


def test_reach_refuses_bad_records(tmp_path):
    # A missing, absent or garbled band record must stop the bench
    rows = band_record("ff").read_text().splitlines()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(rows[:10] + [rows[10].replace(",", ";")] + rows[11:]) + "\n")
    short = tmp_path / "short.csv"
    short.write_text("\n".join(row for row in rows if not row.startswith("ff,17,0,")) + "\n")
    parameters = {"N": 22, "BAND": 63, "FIRST": 60, "LAST": 60, "STEP": 1, "EXPECT_LOCK": 1, "CYCLES": 10}
    for record, message in ((tmp_path / "missing.csv", "cannot open"), (garbled, "line 11"),
                            (short, "band 17 has no fine-0 row"), ("", "a band record is given")):
        result = run_reach("ff", parameters, record)
        assert result.returncode != 0
        assert any(line.startswith("FAIL") and message in line for line in result.stdout.splitlines()), \
            result.stdout


def unknown_outputs(lines):
    """The count of unknown output bits that the reset test printed on its one line."""
    found = [line for line in lines if line.startswith("unknown_outputs")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} unknown_outputs lines, 1 expected")
    match = re.fullmatch(r"unknown_outputs = (\d+)", found[0].strip())
    if not match:
        raise ValueError(f"unparsed line: {found[0]!r}")
    return int(match.group(1))


@pytest.mark.parametrize("clock", [0, 1], ids=["clock_stopped_in_reset", "clock_in_reset"])
def test_reset(clock):
    result = run_bench("tb_reset", [], {"CLOCK_IN_RESET": clock})
    lines = result.stdout.splitlines()
    assert unknown_outputs(lines) == 0
    assert result.returncode == 0 and any(line.startswith("PASS tb_reset") for line in lines)


def test_reset_counts_planted_unknowns():
    # One X and one Z forced onto two outputs from the bench must read 2 and fail
    result = run_bench("tb_reset", [], {"CLOCK_IN_RESET": 0, "PLANT": 1})
    lines = result.stdout.splitlines()
    assert unknown_outputs(lines) == 2
    assert result.returncode != 0
    assert not any(line.startswith("PASS") for line in lines)


def test_unknown_outputs_line():
    print("reading good, missing, doubled and garbled unknown_outputs lines")
    assert unknown_outputs(["tb_reset: 0 samples", "unknown_outputs = 17"]) == 17
    for lines in ([], ["unknown_outputs = 0", "unknown_outputs = 0"], ["unknown_outputs = x"],
                  ["unknown_outputs = -1"], ["unknown_outputs 3"]):
        with pytest.raises(ValueError):
            unknown_outputs(lines)


def test_lint():
    print("linting sitad_logic and sitad_cosim with verilator -Wall")
    for top, files in (("sitad_logic", SOURCES),
                       ("sitad_cosim", [ROOT / "rtl" / "cosim" / "sitad_cosim.sv"] + SOURCES)):
        result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top]
                                + [str(path) for path in files], capture_output=True, text=True)
        warnings = [line for line in result.stderr.splitlines() if line.startswith("%")]
        assert result.returncode == 0 and not warnings, "\n".join(warnings)


def test_failing_bench_is_caught(tmp_path):
    # A bench that fails must fail here, so the harness cannot pass by accident
    bench = tmp_path / "tb_broken.sv"
    bench.write_text("`timescale 1ps/1ps\nmodule tb_broken;\n`include \"harness.svh\"\n"
                     "initial begin\nreset_logic();\ncheck(state == 3'd7, \"impossible state\");\n"
                     "finish_test(\"tb_broken\");\nend\nendmodule\n")
    image = tmp_path / "tb_broken.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(BENCHES), "-s",
                            "tb_broken", "-o", str(image)] + [str(path) for path in SOURCES]
                           + [str(bench)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "FAIL impossible state" in result.stdout
