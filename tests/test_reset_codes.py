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
        if code in ("cal", "tx_idle"):
            out[code] = str(val)
        elif code == "pi":               # the decoded word at the pins
            w = pi_code.word(val) if isinstance(val, int) else None
            for k, name in enumerate(pi_code.names("pi")):
                out[name] = str((w >> k) & 1) if w is not None else val
        else:
            n = 2 if code in ("b1", "b2") else 6
            for k in range(n):
                out[f"{code}_{k}"] = str((val >> k) & 1) if isinstance(val, int) else val
    return out


def test_code_values_known_answers():
    vals = {"b1": 1, "b2": 2, "cal": 0, "tx_idle": 1, "tde": 32, "tdo": 1, "tee": 62,
            "teo": 5, "pi": 21, "tfe": 48}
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


def rx_logic_outputs():
    """rx_logic's output ports as rtl/rx_logic.sv declares them: {name: width}."""
    text = (ROOT / "rtl" / "rx_logic.sv").read_text()
    m = re.search(r"^module rx_logic \((.*?)^\);", text, re.M | re.S)
    assert m, "rtl/rx_logic.sv has no rx_logic port list"
    ports = {}
    for ln in m.group(1).splitlines():
        p = re.match(r"^\s*output\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*,?\s*(//.*)?$", ln)
        if p:
            ports[p.group(2)] = int(p.group(1)) + 1 if p.group(1) else 1
        else:
            assert not re.match(r"^\s*output\b", ln), f"an output port not read: {ln!r}"
    assert ports, "no output port read from rtl/rx_logic.sv"
    return ports


def test_code_list_is_rx_logic_s_outputs():
    outs = rx_logic_outputs()
    # every output of rx_logic is checked, and every name checked is an output
    assert set(reset_test.OUTPUTS) == set(outs)
    # the codes are the 1-bit outputs: all but the word and the register read data
    assert set(reset_test.CODES) == {n for n, w in outs.items() if w == 1}
    assert set(outs) - set(reset_test.CODES) == {"word", "reg_rdata"}
    # the interpolator's 20 enables among them, none of the binary code's bits
    assert set(pi_code.names("pi")) <= set(reset_test.CODES)
    assert not any(re.fullmatch(r"pi_\d", n) for n in outs)


def test_output_port_reader_on_a_typed_in_port_list(tmp_path, monkeypatch):
    text = ("module rx_logic (\n    input  logic        ck2g,\n    output logic [31:0] word,\n"
            "    output logic        cal,\n    output logic        pi_ip_0\n);\nendmodule\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "rx_logic.sv").write_text(text)
    assert rx_logic_outputs() == {"word": 32, "cal": 1, "pi_ip_0": 1}
