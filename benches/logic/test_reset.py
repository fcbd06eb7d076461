import json
import os

import cocotb
from cocotb.triggers import ReadOnly, Timer

from harness import OUTPUTS, PERIOD

UNKNOWN = set("XZUWxzuw-")


def unknown_bits(dut):
    """Names of the output bits that are X or Z now, reg_rdata at the address driven."""
    found = set()
    for name in OUTPUTS + ("reg_rdata",):
        text = str(getattr(dut, name).value)
        for index, level in enumerate(reversed(text)):
            if level in UNKNOWN:
                found.add(f"{name}[{index}]")
    return found


async def check_all_addresses(dut, found):
    for address in range(4):
        dut.reg_addr.value = address
        await Timer(1_000, unit="ps")
        await ReadOnly()
        found |= unknown_bits(dut)
        await Timer(1, unit="ps")


async def clock(dut, cycles):
    for _ in range(cycles):
        dut.clk.value = 1
        await Timer(PERIOD // 2, unit="ps")
        dut.clk.value = 0
        await Timer(PERIOD // 2, unit="ps")


@cocotb.test()
async def reset_outputs(dut):
    """Every output bit is known once rst_n is low, before any clock edge, and stays known."""
    dut.reg_we.value = 0
    dut.reg_wdata.value = 0
    dut.reg_addr.value = 0
    dut.fb.value = 0
    dut.phase_ok.value = 0
    dut.clk.value = 0
    dut.rst_n.value = 1
    await Timer(5_000, unit="ps")

    # Unknown power-up state, then the asynchronous reset with no clock
    dut.rst_n.value = 0
    await Timer(1_000, unit="ps")
    found = set()
    await check_all_addresses(dut, found)

    # Clocked in reset, with the divided clock moving
    dut.fb.value = 1
    await clock(dut, 4)
    dut.fb.value = 0
    await check_all_addresses(dut, found)

    # Released
    dut.rst_n.value = 1
    await clock(dut, 4)
    await check_all_addresses(dut, found)

    path = os.environ.get("LOGIC_RESET_RESULT")
    if path:
        with open(path, "w") as handle:
            json.dump({"unknown_outputs": len(found), "bits": sorted(found)}, handle)
    assert not found, f"unknown output bits after reset: {sorted(found)}"
