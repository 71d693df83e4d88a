"""cocotb entry of the logic bench"""

import json
import os
from pathlib import Path

import cocotb

from model import logic_cases


@cocotb.test()
async def logic_bench(dut):
    job = json.loads(Path(os.environ["SITAD_LOGIC_JOB"]).read_text())
    results = await logic_cases.run_all(dut, job)
    Path(os.environ["SITAD_LOGIC_RESULT"]).write_text(
        json.dumps({"complete": True, "results": results}))
