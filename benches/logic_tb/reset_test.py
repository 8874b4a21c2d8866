"""cocotb test module of the reset bench: rx_logic alone in Icarus. First the codes before the
clocks run: both clocks held low, every input known (0), rst_n driven low, and after
IN_RESET_PS every code output (the boost codes, cal, tx_idle, the four slicer trims, the
interpolator code's 20 decoded enables, the front end's trim, the edge clock's skew trim tsk,
and the DFE mode's dfe_en, h, lv and the trims of ne, no and xe: what reaches the lane's pins) is
read once, each bit that is x or z counted, and each code compared with its reset value
(RESET_CODES). The word and the register read data are taken on the word clock and need no value before it runs: they are
read there too and reported, not counted. Then the clocks start with rst_n still low; after ten
word clocks reset is released, the inputs go random from a fixed seed (streams every ck2g cycle,
register accesses every word, training restarts among them), and every output bit is read at
every rising and falling edge of ck2g and ck500m, each bit ever x or z counted once. At every
falling edge of ck500m after release the interpolator's decoded word at the pins is compared
with pi_code.word of the code the registers hold (the override's when OVR[1] is set, else the
CDR's).
The counts go as JSON to KASCADERX_RESULT."""
import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from kascaderx import pi_code

# the interpolator code reaches the pins decoded: its 20 enables pi_ip_0 .. pi_qm_e
PI_BITS = pi_code.names("pi")
CODES = (["b1_0", "b1_1", "b2_0", "b2_1", "cal", "tx_idle"]
         + [f"{t}_{k}" for t in ("tde", "tdo", "tee", "teo") for k in range(6)]
         + PI_BITS + [f"tfe_{k}" for k in range(6)] + [f"tsk_{k}" for k in range(4)]
         + ["dfe_en"] + [f"{t}_{k}" for t in ("h", "lv", "tne", "tno", "txe") for k in range(6)])
OUTPUTS = ["word", "reg_rdata"] + CODES
IN_RESET_PS = 1000
# the codes' values in reset (rtl/rx_logic.sv): boost 3 on both stages, cal and tx_idle low,
# every trim 32 (the front end's too), interpolator code 0 (its decoded word: pi_ip_0 .. pi_ip_e
# high, the other 15 enables low), the skew trim tsk 8 (SKEW_RESET, rtl/skew_defaults.svh); the
# DFE mode's pins as in the first mode: dfe_en low, h and lv 0, the trims of ne, no, xe 32
RESET_CODES = {"b1": 3, "b2": 3, "cal": 0, "tx_idle": 0, "tde": 32, "tdo": 32, "tee": 32,
               "teo": 32, "pi": 0, "tfe": 32, "tsk": 8, "dfe_en": 0, "h": 0, "lv": 0,
               "tne": 32, "tno": 32, "txe": 32}
CODE_BITS = {"b1": 2, "b2": 2, "tsk": 4}      # the others' bits: 6 (cal and tx_idle one each)


def _bit_names(code, bits):
    if code in bits:
        return [code]
    if code == "pi":
        return PI_BITS
    return [f"{code}_{k}" for k in range(CODE_BITS.get(code, 6))]


def code_values(bits):
    """The codes from their bits ({name: '0' / '1' / 'x' / 'z'}): {code: int, or None when a bit
    is not 0 or 1}. The interpolator code is read back from its decoded word (bit k the k-th of
    PI_BITS) by pi_code.code_of; a word that is no code's reads as the string 'word 0x.....',
    which is no code's reset value."""
    out = {}
    for code in RESET_CODES:
        names = _bit_names(code, bits)
        if any(n not in bits for n in names):
            raise KeyError(f"code {code}: bits {names} not all read")
        vals = [bits[n] for n in names]
        if any(v not in "01" for v in vals):
            out[code] = None
            continue
        val = sum(int(v) << k for k, v in enumerate(vals))
        if code == "pi":
            try:
                val = pi_code.code_of(val)
            except pi_code.PiCodeError:
                val = f"word 0x{val:05x}"
        out[code] = val
    return out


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
    for k in range(4):
        getattr(dut, f"x_{k}").value = 0
    dut.reg_wr.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.ck2g.value = 0
    dut.ck500m.value = 0
    # in reset, before any clock edge: the codes at the pins
    await Timer(IN_RESET_PS, unit="ps")
    in_reset_unknown = []
    bits = {}
    for name in CODES:
        v = str(getattr(dut, name).value)
        bits[name] = v
        if v not in ("0", "1"):
            in_reset_unknown.append(name)
    codes = code_values(bits)
    wrong = sorted(c for c, v in codes.items() if v is not None and v != RESET_CODES[c])
    not_clocked = {n: str(getattr(dut, n).value) for n in ("word", "reg_rdata")}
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

    # The decoded word at the pins against the code the registers hold, at every falling edge of
    # ck500m after release (mid-word, everything settled): word(OVR[1] ? OVR_PI : the CDR's
    # code), so that the decode of the code's next value (rtl/pi_decode.sv) is checked through
    # the random register writes, the override's among them.
    pi_handles = [getattr(dut, n) for n in PI_BITS]
    pi_check = {"checked": 0, "with_override": 0, "codes": set(), "mismatches": 0, "first": None}

    async def watch_pi():
        while True:
            await FallingEdge(dut.ck500m)
            if not released[0]:
                continue
            bits = [str(h.value) for h in pi_handles]
            regs = (str(dut.u_regs.ovr.value), str(dut.u_regs.ovr_pi_code.value),
                    str(dut.u_filt.code.value))
            if any(b not in "01" for b in bits) or any(set(r) - {"0", "1"} for r in regs):
                continue                          # counted as unknown above
            got = sum(int(b) << k for k, b in enumerate(bits))
            ovr = (int(regs[0], 2) >> 1) & 1
            code = int(regs[1], 2) if ovr else int(regs[2], 2)
            pi_check["checked"] += 1
            pi_check["with_override"] += ovr
            pi_check["codes"].add(code)
            if got != pi_code.word(code):
                pi_check["mismatches"] += 1
                if pi_check["first"] is None:
                    pi_check["first"] = (f"at {get_sim_time('ps')} ps: code {code} "
                                         f"(override {ovr}), word 0x{got:05x}")

    cocotb.start_soon(watch_pi())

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
        for k in range(4):
            getattr(dut, f"x_{k}").value = rng.getrandbits(1)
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
                   "unknown": sorted(f"{a}[{b}]" for a, b in unknown)[:50],
                   "pi_word": {"checked": pi_check["checked"],
                               "with_override": pi_check["with_override"],
                               "codes": len(pi_check["codes"]),
                               "mismatches": pi_check["mismatches"],
                               "first": pi_check["first"]},
                   "in_reset": {"ps": IN_RESET_PS, "code_bits": len(CODES),
                                "unknown": in_reset_unknown, "codes": codes,
                                "expected": RESET_CODES, "wrong": wrong,
                                "not_clocked": not_clocked}}, f)
