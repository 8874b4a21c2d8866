"""The reset bench's reading of the codes in reset (benches/logic_tb/reset_test.py): each code's
value from its bits, least significant bit first (the interpolator code from its decoded word),
one not known when a bit is x or z, a code whose bits were not all read refused, and its list of
the outputs checked equal to rx_logic's output ports as rtl/rx_logic.sv declares them."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic_tb"))

import reset_test  # noqa: E402
from kascaderx import pi_code  # noqa: E402


def _bits(**codes):
    out = {}
    for code, val in codes.items():
        if code in ("cal", "tx_idle", "dfe_en"):
            out[code] = str(val)
        elif code == "pi":               # the decoded word at the pins
            w = pi_code.word(val) if isinstance(val, int) else None
            for k, name in enumerate(pi_code.names("pi")):
                out[name] = str((w >> k) & 1) if w is not None else val
        else:
            n = {"b1": 2, "b2": 2, "tsk": 4}.get(code, 6)
            for k in range(n):
                out[f"{code}_{k}"] = str((val >> k) & 1) if isinstance(val, int) else val
    return out


def test_code_values_known_answers():
    vals = {"b1": 1, "b2": 2, "cal": 0, "tx_idle": 1, "tde": 32, "tdo": 1, "tee": 62,
            "teo": 5, "pi": 21, "tfe": 48, "tsk": 13, "dfe_en": 1, "h": 17, "lv": 54, "tne": 3,
            "tno": 60, "txe": 33}
    got = reset_test.code_values(_bits(**vals))
    assert got == vals
    # the reset values themselves read back as such
    assert reset_test.code_values(_bits(**reset_test.RESET_CODES)) == reset_test.RESET_CODES


def test_code_values_unknown_bit_and_missing_bit():
    b = _bits(**reset_test.RESET_CODES)
    b["tdo_3"] = "x"
    b["cal"] = "z"
    got = reset_test.code_values(b)
    assert got["tdo"] is None and got["cal"] is None and got["tde"] == 32
    b["pi_qm_e"] = "x"
    assert reset_test.code_values(b)["pi"] is None
    del b["pi_qm_e"]
    with pytest.raises(KeyError):
        reset_test.code_values(b)


def test_interpolator_word_of_no_code_is_wrong():
    # code 0's word with a second cell of weight 0 on (pi_im_0): no code's word, not code 0
    b = _bits(**reset_test.RESET_CODES)
    b["pi_im_0"] = "1"
    got = reset_test.code_values(b)["pi"]
    assert got == "word 0x0003f" and got != reset_test.RESET_CODES["pi"]
    # and the reset word itself reads as code 0, the word of code 16 as 16
    assert reset_test.code_values(_bits(**{**reset_test.RESET_CODES, "pi": 16}))["pi"] == 16


def module_ports(text, module="rx_logic"):
    """{direction: [port names]} of an ANSI-style SystemVerilog module header in `text` (comments
    dropped; a direction keyword carries over to the names after it, as in the language)."""
    import re
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    head = re.search(rf"\bmodule\s+{module}\b\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, flags=re.S)
    assert head, f"no ANSI header of module {module}"
    ports, direction = {}, None
    for item in head.group(1).split(","):
        words = re.sub(r"\[[^\]]*\]", " ", item).split()
        assert words, f"an empty port in {module}'s header"
        if words[0] in ("input", "output", "inout"):
            direction = words[0]
        assert direction, f"{module}: a port before any direction"
        ports.setdefault(direction, []).append(words[-1])
    return ports


def test_module_ports_known_answer():
    text = """// module rx_logic (input logic not_this);
    module rx_logic (
        input  logic        ck,   // clock
        output logic [31:0] word,
        output logic        a_0, a_1,
        /* output logic gone, */
        input  logic [4:0]  addr,
        output logic        b
    );"""
    assert module_ports(text) == {"input": ["ck", "addr"], "output": ["word", "a_0", "a_1", "b"]}


def test_code_list_covers_every_code_bit():
    """Every output port of rx_logic (rtl/rx_logic.sv, read from its header, whatever its ports
    are named) is read by the reset bench: the codes, each in CODES, and the word and register
    read data that it reads on the word clock; and the bench reads no port that rx_logic lacks."""
    outputs = module_ports((ROOT / "rtl" / "rx_logic.sv").read_text())["output"]
    assert len(outputs) == len(set(outputs)) and len(outputs) > 2
    clocked = {"word", "reg_rdata"}
    assert clocked <= set(outputs)
    missing = [p for p in outputs if p not in clocked and p not in reset_test.CODES]
    assert not missing, f"code ports of rx_logic the reset bench does not read: {missing}"
    assert set(reset_test.OUTPUTS) == set(outputs), set(reset_test.OUTPUTS) ^ set(outputs)
    assert len(reset_test.OUTPUTS) == len(set(reset_test.OUTPUTS))
    # the interpolator's 20 enables among the codes, none of the binary code's bits
    assert set(pi_code.names("pi")) <= set(reset_test.CODES)
    assert not any(re.fullmatch(r"pi_\d", n) for n in outputs)
