# ============================================================================
# test_lock.py  cold-start lock cases for the model bench
# ============================================================================

import json
import os

import cocotb

from harness import (BLEED, CTRL, DCC, DITHER, ENABLE, FRAC_BITS, NDIV, Apb, Loop, model,
                     params_path, reset, write_result)

RUN_S = 16e-6


@cocotb.test()
async def lock_cases(dut):
    params = model.load_params(params_path())
    for case in json.loads(os.environ["LOGIC_CASES"]):
        word = (int(case["n_int"]) << FRAC_BITS) | int(case["frac"])
        ratio = int(case["n_int"]) + int(case["frac"]) / (1 << FRAC_BITS)
        loop = Loop(dut, params).start()
        await reset(dut)
        apb = Apb(dut)
        await apb.write(NDIV, word)
        await apb.write(CTRL, ENABLE | BLEED | DITHER | DCC)
        await loop.wait(RUN_S)
        lock_time = loop.lock_time(ratio)
        pin = loop.lock_pin_time()
        locked = lock_time is not None and dut.lock.value == 1
        write_result(case["name"], {
            "locked": bool(locked),
            "lock_time_us": None if lock_time is None else lock_time * 1e6,
            "lock_pin_us": None if pin is None else pin * 1e6,
            "band": int(dut.band.value),
            "icp_code": int(dut.icp.value),
            "cal_fail": bool(dut.cal_fail.value == 1),
        })
        dut._log.info(f"{case['name']}: ratio {ratio:.6f}\n{loop.trace()}")
        loop.stop()
