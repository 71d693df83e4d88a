"""cocotb entry: run the job named in SITAD_MODEL_JOB and write SITAD_MODEL_RESULT."""

import json
import os
from pathlib import Path

import cocotb

from model import scenarios


@cocotb.test()
async def model_runs(dut):
    job = json.loads(Path(os.environ["SITAD_MODEL_JOB"]).read_text())
    results = await scenarios.run_all(dut, job)
    Path(os.environ["SITAD_MODEL_RESULT"]).write_text(
        json.dumps({"complete": True, "results": results}))
