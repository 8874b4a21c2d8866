"""cocotb test module of the reset bench: rx_logic alone in Icarus. Inputs known (0) through
reset, then random from a fixed seed (streams every ck2g cycle, register accesses every word,
training restarts among them); every output bit is read at every rising and falling edge of
ck2g and ck500m from reset's release on, and each bit ever x or z is counted once.
The count goes as JSON to KASCADERX_RESULT."""
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

OUTPUTS = (["word", "reg_rdata", "b1_0", "b1_1", "b2_0", "b2_1", "cal", "tx_idle"]
           + [f"{t}_{k}" for t in ("tde", "tdo", "tee", "teo", "pi", "tfe") for k in range(6)])


def _unknown_bits(handle):
    s = str(handle.value)                    # MSB first, one character a bit
    return {len(s) - 1 - j for j, ch in enumerate(s) if ch not in "01"}


@cocotb.test()
async def reset_outputs_known(dut):
    words = int(os.environ.get("KASCADERX_RESET_WORDS", "3000"))
    seed = int(os.environ.get("KASCADERX_RESET_SEED", "7"))
    rng = random.Random(seed)
    dut.rst_n.value = 0
    for k in range(8):
        getattr(dut, f"d_{k}").value = 0
        getattr(dut, f"e_{k}").value = 0
    dut.reg_wr.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    cocotb.start_soon(Clock(dut.ck2g, 500, unit="ps").start(start_high=False))
    await Timer(40, unit="ps")
    cocotb.start_soon(Clock(dut.ck500m, 2000, unit="ps").start(start_high=False))

    handles = {name: getattr(dut, name) for name in OUTPUTS}
    bits_total = sum(len(h) for h in handles.values())
    unknown = set()
    edges = [0]
    released = [False]

    def check():
        if released[0]:
            edges[0] += 1
            for name, h in handles.items():
                for b in _unknown_bits(h):
                    unknown.add((name, b))

    async def watch(clk):
        while True:
            await RisingEdge(clk)
            check()
            await FallingEdge(clk)
            check()

    cocotb.start_soon(watch(dut.ck2g))
    cocotb.start_soon(watch(dut.ck500m))

    for _ in range(10):
        await FallingEdge(dut.ck500m)
    dut.rst_n.value = 1
    released[0] = True
    n = 0
    while n < 4 * words:
        await FallingEdge(dut.ck2g)
        for k in range(8):
            getattr(dut, f"d_{k}").value = rng.getrandbits(1)
            getattr(dut, f"e_{k}").value = rng.getrandbits(1)
        if n % 4 == 0:
            r = rng.random()
            if r < 0.02:
                dut.reg_wr.value, dut.reg_addr.value, dut.reg_wdata.value = 1, 1, 1   # start
            elif r < 0.30:
                dut.reg_wr.value = 1
                dut.reg_addr.value = rng.randrange(32)
                dut.reg_wdata.value = rng.getrandbits(16)
            else:
                dut.reg_wr.value = 0
                dut.reg_addr.value = rng.randrange(32)
                dut.reg_wdata.value = rng.getrandbits(16)
        n += 1
    with open(os.environ["KASCADERX_RESULT"], "w") as f:
        json.dump({"unknown_outputs": len(unknown), "output_bits": bits_total,
                   "edges_checked": edges[0], "words": words, "seed": seed,
                   "unknown": sorted(f"{a}[{b}]" for a, b in unknown)[:50]}, f)
