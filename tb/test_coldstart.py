import os

import cocotb

import harness
from harness import cold_start, summary, write_result
from model.loop import LoopParameters


@cocotb.test()
async def coldstart(dut):
    params = LoopParameters.from_json(os.environ["COLDSTART_PARAMS"])
    bench = await cold_start(dut, params, seed=harness.environment_seed(), periods=int(os.environ["COLDSTART_PERIODS"]))
    if bench.status.get("ready"):
        await bench.run(int(os.environ["COLDSTART_SETTLE"]))
    write_result(os.environ["COLDSTART_RESULT"], summary(bench))
