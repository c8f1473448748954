import json
import os

import cocotb

from harness import check, load_params, locked_now, power_up, wait_until

LIMIT_US = 60


@cocotb.test()
async def lock_from_power_up(dut):
    params = load_params()
    n = int(os.environ["LOCK_N"])
    code = int(os.environ["LOCK_F"])
    closed, apb = await power_up(dut, params, n, code)
    found = await wait_until(dut, closed, lambda: locked_now(dut), LIMIT_US)
    status = await apb.status()
    check(found, f"no lock within {LIMIT_US} us of power-up, state {status['state']}, "
                 f"cal_fail {status['cal_fail']}")
    check(status["cal_fail"] == 0, "cal_fail set")
    lock_s = closed.lock_rises[0]
    closed.stop()
    with open(os.environ["LOCK_RESULT"], "w") as result:
        json.dump({"lock_time_us": lock_s * 1e6, "band": status["band"], "vctrl": closed.loop.vctrl}, result)
