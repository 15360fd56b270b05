import json
import os

import cocotb

from logic_harness import Bench


@cocotb.test()
async def calibrate_model(dut):
    from mimet.chain import ChainModel

    model = ChainModel.from_json(os.environ["MIMET_CHAIN_JSON"])
    bench = Bench(dut, model)
    await bench.start()
    result = await bench.calibrate()
    result["strobe_violations"] = bench.violations
    result["trace"] = [list(strobe) for strobe in bench.strobes]
    with open(os.environ["MIMET_LOGIC_RESULT"], "w") as out:
        json.dump(result, out, indent=1)
    assert not bench.violations, bench.violations
