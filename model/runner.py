"""Build the logic for cocotb and run model jobs in it."""

import fcntl
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "model" / "hdl" / "sitad_model.sv"
BUILD = ROOT / "build" / "model"
TOP = "sitad_model"


class ModelRunError(RuntimeError):
    pass


def sources():
    """The wrapper and the same rtl/ sources as the d_cosim library."""
    found = sorted((ROOT / "rtl").glob("*.sv"))
    if not found:
        raise ModelRunError(f"no logic sources in {ROOT / 'rtl'}")
    return [WRAPPER] + found


def _runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise ModelRunError(f"cocotb is not installed ({error}); run make setup") from None
    return get_runner("verilator")


def build(log=None):
    """Build the Verilator model once; other processes wait on the lock meanwhile."""
    BUILD.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    with open(BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=BUILD,
                     timescale=("1ps", "1ps"), build_args=["--x-initial-edge"],
                     log_file=log or BUILD / "build.log")
    return runner


def run(job, workdir, name="model", module="model.cocotb_main", extra_env=None):
    """Run one job (block figures and a list of runs) in the logic; return its results."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    job_path = workdir / f"{name}_job.json"
    result_path = workdir / f"{name}_result.json"
    job_path.write_text(json.dumps(job))
    result_path.unlink(missing_ok=True)
    runner = build()
    path = os.pathsep.join([str(ROOT)] + [entry for entry in sys.path if entry])
    began = time.perf_counter()
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=BUILD,
                test_dir=workdir, seed=1, results_xml=str(workdir / f"{name}_results.xml"),
                log_file=workdir / f"{name}.log",
                extra_env={"SITAD_MODEL_JOB": str(job_path), "SITAD_MODEL_RESULT": str(result_path),
                           "PYTHONPATH": path, **(extra_env or {})})
    if not result_path.exists():
        log = workdir / f"{name}.log"
        tail = log.read_text(errors="replace")[-3000:] if log.exists() else "(no log)"
        raise ModelRunError(f"the model run {name} wrote no result:\n{tail}")
    data = json.loads(result_path.read_text())
    if not data.get("complete"):
        raise ModelRunError(f"the model run {name} did not complete")
    return data["results"], time.perf_counter() - began
