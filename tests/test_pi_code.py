"""The interpolator code's decoded word (kascaderx/pi_code.py)."""

import math

import pytest

from kascaderx import pi_code


def test_one_hot_a_weight_and_sixteen_units():
    for code in range(64):
        en = pi_code.enables(code)
        for w in pi_code.WEIGHTS:
            assert sum(en[f"en_{p}_{w}"] for p in pi_code.PAIRS) == 1, (code, w)
        i, q = pi_code.weights(code)
        assert abs(i) + abs(q) == 16, code


def test_known_codes():
    # code 0: every unit on I+; 16: every unit on Q+; 32: I-; 48: Q-
    assert pi_code.weights(0) == (16, 0)
    assert pi_code.weights(16) == (0, 16)
    assert pi_code.weights(32) == (-16, 0)
    assert pi_code.weights(48) == (0, -16)
    # code 5: Q weight 5 (cells 1 and 4), the rest on I+
    en = pi_code.enables(5)
    assert en["en_qp_0"] == 1 and en["en_qp_2"] == 1 and en["en_qp_1"] == 0
    assert pi_code.weights(5) == (11, 5)
    # code 21 (quadrant 1, k = 5): Q weight 16 - 5 = 11, I negative 5
    assert pi_code.weights(21) == (-5, 11)
    assert pi_code.word(0) == 0b11111
    assert pi_code.word(63) & 0b11111 == 0b01111   # I+ weights 1..8 at code 63, extra unit on Q-


def test_phase_grows_by_one_step_and_wraps():
    phases = [math.atan2(*reversed(pi_code.weights(c))) for c in range(64)]
    for c in range(64):
        d = (phases[(c + 1) % 64] - phases[c]) % (2 * math.pi)
        assert 0 < d < 2 * math.pi / 16, c


def test_names_order():
    n = pi_code.names()
    assert len(n) == pi_code.N_ENABLES == 20
    assert n[0] == "en_ip_0" and n[4] == "en_ip_e" and n[5] == "en_im_0" and n[19] == "en_qm_e"
    assert pi_code.names("pi")[19] == "pi_qm_e"


@pytest.mark.parametrize("bad", [-1, 64, 3.0, "5", None, True])
def test_bad_code_fails(bad):
    with pytest.raises(pi_code.PiCodeError):
        pi_code.enables(bad)


def test_code_of_inverts_word():
    for code in range(64):
        assert pi_code.code_of(pi_code.word(code)) == code
    assert pi_code.code_of(0b11111) == 0
    # code 5: Q+ on weights 1 and 4 (bits 10, 12), the rest of I+ (bits 1, 3, 4)
    assert pi_code.code_of((1 << 10) | (1 << 12) | (1 << 1) | (1 << 3) | (1 << 4)) == 5


@pytest.mark.parametrize("bad", [
    0,                                   # no cell on
    0b11111 | (1 << 5),                  # two cells of weight 0 (I+ and I-)
    0b11110,                             # weight 0 has no cell
    (1 << 10) | 0b11110 | (1 << 19),     # one-hot per weight but I+ and Q- with Q+: no code
    pi_code.word(5) ^ (1 << 1) ^ (1 << 6),   # weight 1 moved from I+ to I-: mixed signs of I
    1 << 20, -1,
])
def test_code_of_a_word_of_no_code_fails(bad):
    with pytest.raises(pi_code.PiCodeError):
        pi_code.code_of(bad)


@pytest.mark.parametrize("bad", [None, "31", 3.0, True])
def test_code_of_a_word_that_is_not_a_number_fails(bad):
    with pytest.raises(pi_code.PiCodeError):
        pi_code.code_of(bad)
