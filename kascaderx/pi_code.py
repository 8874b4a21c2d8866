"""The interpolator code's decoded word: the 20 current-cell enables of a pi_slice.

A pi_slice's current cells (cells/pi_slice.sp) are five weights (1, 2, 4, 8 and one extra unit
`e`), each with four cells: I+ (`ip`), I- (`im`), Q+ (`qp`) and Q- (`qm`). For each weight exactly
one of the four is enabled, so the word is five one-hot words of four. The logic decodes its
6-bit code into this word and registers it (rtl/pi_decode.sv); the slices take the word at their
enable ports, and this module is the same function for the benches that drive the enables as
static levels (the lane's deck, bench pi's code chains).

For code c = c_5 .. c_0 (c_0 the least significant):

    b_j = c_j xor c_4  (j = 0 .. 3),   b_e = c_4       (the weight goes to Q when b is 1)
    s_i = c_5 xor c_4                                   (I negative)
    s_q = c_5                                           (Q negative)
    en_ip_x = not b_x and not s_i      en_im_x = not b_x and s_i
    en_qp_x = b_x and not s_q          en_qm_x = b_x and s_q

so 16 units are always on, the Q weight is k (c_4 = 0) or 16 - k (c_4 = 1) for k = c_3 .. c_0,
and the quadrants run +I to +Q, +Q to -I, -I to -Q, -Q to +I: the phase grows with the code and
63 wraps to 0 by one step.

The word's bit order (the logic's `pi_en[19:0]`, rx_lane's ports in the same order): bit
5 p + j for pair p of PAIRS and weight j of WEIGHTS, so bit 0 is en_ip_0, bit 4 en_ip_e, bit 5
en_im_0 and bit 19 en_qm_e.
"""

from __future__ import annotations

from kascaderx.errors import KascaderxError

N_CODES = 64
PAIRS = ("ip", "im", "qp", "qm")
WEIGHTS = ("0", "1", "2", "3", "e")
UNITS = {"0": 1, "1": 2, "2": 4, "3": 8, "e": 1}
N_ENABLES = len(PAIRS) * len(WEIGHTS)


class PiCodeError(KascaderxError):
    """An interpolator code outside 0 .. 63, or not a whole number."""


def names(prefix="en"):
    """The 20 enable names in bit order: en_ip_0 .. en_ip_e, en_im_0 .. en_qm_e."""
    return [f"{prefix}_{p}_{w}" for p in PAIRS for w in WEIGHTS]


def _check(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < N_CODES:
        raise PiCodeError(f"interpolator code {code!r} is not a whole number from 0 to 63")


def enables(code):
    """{weight-and-pair name: 0 or 1} for a 6-bit code, as the module docstring defines."""
    _check(code)
    c = [(code >> k) & 1 for k in range(6)]
    b = {str(j): c[j] ^ c[4] for j in range(4)}
    b["e"] = c[4]
    s_i, s_q = c[5] ^ c[4], c[5]
    out = {}
    for w, bw in b.items():
        out[f"en_ip_{w}"] = int(not bw and not s_i)
        out[f"en_im_{w}"] = int(not bw and s_i)
        out[f"en_qp_{w}"] = int(bw and not s_q)
        out[f"en_qm_{w}"] = int(bw and s_q)
    return {n: out[n] for n in names()}


def word(code):
    """The decoded word as an integer, bit 5 p + j as the module docstring orders it."""
    return sum(v << i for i, v in enumerate(enables(code).values()))


def weights(code):
    """(I weight, Q weight) in units, signed: what the enabled cells sum to at this code."""
    en = enables(code)
    i = sum(UNITS[w] * (en[f"en_ip_{w}"] - en[f"en_im_{w}"]) for w in WEIGHTS)
    q = sum(UNITS[w] * (en[f"en_qp_{w}"] - en[f"en_qm_{w}"]) for w in WEIGHTS)
    return i, q


_CODE_OF = None


def code_of(w):
    """The 6-bit code whose decoded word is `w` (the inverse of word): for the benches that read
    the word at rx_logic's pins and need the code. A word that is not one of the 64 codes' words
    (not five one-hot words of four in a pattern the decoder makes), or not a whole number, is a
    PiCodeError."""
    global _CODE_OF
    if _CODE_OF is None:
        _CODE_OF = {word(c): c for c in range(N_CODES)}
        assert len(_CODE_OF) == N_CODES
    if isinstance(w, bool) or not isinstance(w, int):
        raise PiCodeError(f"decoded word {w!r} is not a whole number")
    if w not in _CODE_OF:
        raise PiCodeError(f"decoded word 0x{w:05x} is not the word of any interpolator code"
                          if 0 <= w < 1 << N_ENABLES else
                          f"decoded word {w} is not a {N_ENABLES}-bit word")
    return _CODE_OF[w]
