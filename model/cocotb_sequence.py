"""cocotb entry of the model's sequence runs"""

import json
import os
from pathlib import Path

import cocotb

from model import sequences


@cocotb.test()
async def sequence_run(dut):
    job = json.loads(Path(os.environ["SITAD_MODEL_JOB"]).read_text())
    with open(os.environ["SITAD_MODEL_PROGRESS"], "a") as progress:
        def say(text):
            progress.write(text + "\n")
            progress.flush()

        result = await sequences.run_sequence(dut, job, say)
    Path(os.environ["SITAD_MODEL_RESULT"]).write_text(
        json.dumps({"complete": True, "results": result}))
