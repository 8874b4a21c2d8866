"""The reset bench's reading of the codes in reset (benches/logic_tb/reset_test.py): each code's
value from its bits, least significant bit first, one not known when a bit is x or z, and a code
whose bits were not all read refused."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic_tb"))

import reset_test  # noqa: E402


def _bits(**codes):
    out = {}
    for code, val in codes.items():
        if code in ("cal", "tx_idle"):
            out[code] = str(val)
        else:
            n = 2 if code in ("b1", "b2") else 6
            for k in range(n):
                out[f"{code}_{k}"] = str((val >> k) & 1) if isinstance(val, int) else val
    return out


def test_code_values_known_answers():
    vals = {"b1": 1, "b2": 2, "cal": 0, "tx_idle": 1, "tde": 32, "tdo": 1, "tee": 62,
            "teo": 5, "pi": 0, "tfe": 48}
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
    del b["pi_5"]
    with pytest.raises(KeyError):
        reset_test.code_values(b)


def test_code_list_covers_every_code_bit():
    assert len(reset_test.CODES) == 4 + 2 + 6 * 6
    assert set(reset_test.OUTPUTS) - set(reset_test.CODES) == {"word", "reg_rdata"}
