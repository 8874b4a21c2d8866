"""PRBS7 generator and bench transmitter: known sequences, levels, edges, and bad inputs."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kascaderx import prbs  # noqa: E402

# Worked by hand from the recurrence bit n = bit (n-7) xor bit (n-6), seed bits first (top bit first).
FIRST_7F = "1111111" "000000" "1" "00000" "11" "0000" "1" "0" "1" "0"
FIRST_01 = "0000001" "00000" "11"


def text(bits):
    return "".join(map(str, bits))


def test_first_bits_against_hand_worked_sequences():
    assert text(prbs.prbs7(len(FIRST_7F))) == FIRST_7F
    assert text(prbs.prbs7(len(FIRST_7F), 0x7F)) == FIRST_7F
    assert text(prbs.prbs7(len(FIRST_01), 0x01)) == FIRST_01


def test_recurrence_holds_and_the_reverse_polynomial_does_not():
    bits = prbs.prbs7(400)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 400))
    # x^7 + x + 1 (taps swapped) would give bit n = bit (n-7) xor bit (n-1): not this sequence
    assert not all(bits[n] == bits[n - 7] ^ bits[n - 1] for n in range(7, 400))


def test_period_is_127_and_maximal():
    bits = prbs.prbs7(3 * 127)
    assert bits[127:254] == bits[:127] and bits[254:] == bits[:127]
    assert sum(bits[:127]) == 64  # a maximal-length sequence has 64 ones and 63 zeros
    windows = {text(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127 and "0000000" not in windows
    assert prbs.PERIOD == 127


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, "7F", True])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed)


@pytest.mark.parametrize("nbits", [-1, 2.0, "8", None])
def test_bad_count_raises(nbits):
    with pytest.raises(ValueError):
        prbs.prbs7(nbits)


def test_zero_bits_is_empty():
    assert prbs.prbs7(0) == []


def read_pwl(path):
    """{side: [(t, v)]} and {side: ohms} from a file written by write_tx."""
    body = path.read_text()
    sources = {}
    for side, points in re.findall(r"(?ms)^Vtx([pn]) src_\1 0 PWL\((.*?)\+ \)", body):
        words = points.replace("+", " ").split()
        times = [float(w.rstrip("p")) * 1e-12 for w in words[0::2]]
        volts = [float(w) for w in words[1::2]]
        sources[side] = list(zip(times, volts))
    resistors = dict(re.findall(r"(?m)^Rtx([pn]) src_\1 tx_\1 (\S+)$", body))
    return sources, {k: float(v) for k, v in resistors.items()}


def level_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def has_corner(points, t, v):
    return any(abs(tp - t) < 1e-16 and abs(vp - v) < 1e-9 for tp, vp in points)


def test_transmitter_levels_edges_and_centres(tmp_path):
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    path = prbs.write_tx(tmp_path / "tx.sp", bits, vod_oc=1.2, vcm=0.35).path
    body = path.read_text()
    assert ".subckt tx_prbs7 tx_p tx_n" in body and ".ends" in body
    sources, ohms = read_pwl(path)
    assert ohms == {"p": 50.0, "n": 50.0}
    p, n = sources["p"], sources["n"]
    assert all(b[0] > a[0] for a, b in zip(p, p[1:]))
    # time 0: both sides at the common mode, so the operating point sees no differential
    assert p[0] == (0.0, pytest.approx(0.35)) and n[0] == (0.0, pytest.approx(0.35))
    ui, tr = prbs.UI, prbs.TR
    for i, bit in enumerate(bits):
        c = prbs.bit_centre(i)
        assert c == pytest.approx(prbs.DEFAULT_T0 + (i + 0.5) * ui)
        high, low = (0.65, 0.05) if bit else (0.05, 0.65)
        # the flat part spans the centre +- (ui - tr)/2, on both sides, complementary
        for t in (c, c - (ui - tr) / 2 + 1e-15, c + (ui - tr) / 2 - 1e-15):
            assert level_at(p, t) == pytest.approx(high, abs=1e-9)
            assert level_at(n, t) == pytest.approx(low, abs=1e-9)
        # open-circuit differential +-0.6 V: 1.2 Vppd, 0.6 Vppd into 100 Ohm
        assert level_at(p, c) - level_at(n, c) == pytest.approx(0.6 if bit else -0.6)
    # edges: 25 ps, centred on the boundary, through the common mode at the boundary
    for i in range(1, len(bits)):
        edge = prbs.DEFAULT_T0 + i * ui
        if bits[i] != bits[i - 1]:
            assert level_at(p, edge) == pytest.approx(0.35, abs=1e-9)
            assert has_corner(p, edge - tr / 2, 0.65 if bits[i - 1] else 0.05)
            assert has_corner(p, edge + tr / 2, 0.65 if bits[i] else 0.05)
    # the common mode for two UI, then the first bit's level for two UI before bit 0
    hold = prbs.DEFAULT_T0 - 2 * ui
    assert prbs.DEFAULT_T0 == pytest.approx(4 * ui)
    assert level_at(p, hold - tr / 4) == pytest.approx(0.35) and level_at(n, hold - tr / 4) == pytest.approx(0.35)
    assert level_at(p, hold) == pytest.approx(0.5)
    assert level_at(p, hold + tr / 4) == pytest.approx(0.65) and level_at(n, hold + tr / 4) == pytest.approx(0.05)


def test_returned_timing_matches_the_file(tmp_path):
    bits = prbs.prbs7(20)
    tx = prbs.write_tx(tmp_path / "tx.sp", bits, lead_ui=8)
    assert tx.path == tmp_path / "tx.sp" and open(tx).read().startswith("* kascaderx")
    assert tx.t0 == pytest.approx(10 * prbs.UI) and tx.nbits == 20
    assert tx.start(0) == pytest.approx(tx.t0) and tx.centre(3) == pytest.approx(tx.t0 + 3.5 * prbs.UI)
    assert tx.centre(3) == pytest.approx(prbs.bit_centre(3, t0=tx.t0))
    assert tx.t_end == pytest.approx(tx.t0 + 20 * prbs.UI)
    sources, _ = read_pwl(tx.path)
    assert level_at(sources["p"], 8 * prbs.UI - prbs.TR / 4) == pytest.approx(0.35)
    for i, bit in enumerate(bits):
        assert level_at(sources["p"], tx.centre(i)) == pytest.approx(0.65 if bit else 0.05)
    with pytest.raises(ValueError):
        tx.centre(20)
    with pytest.raises(ValueError):
        tx.start(-1)


def test_transmitter_scales_swing_and_common_mode(tmp_path):
    sources, _ = read_pwl(prbs.write_tx(tmp_path / "tx.sp", [0, 1], vod_oc=0.8, vcm=0.5).path)
    assert level_at(sources["p"], prbs.bit_centre(0)) == pytest.approx(0.3)
    assert level_at(sources["p"], prbs.bit_centre(1)) == pytest.approx(0.7)
    assert level_at(sources["n"], prbs.bit_centre(1)) == pytest.approx(0.3)


@pytest.mark.parametrize("bits, options", [
    ([], {}),
    ([0, 2, 1], {}),
    ([0, 1], {"tr": 70e-12}),
    ([0, 1], {"t0": 100e-12}),
    ([0, 1], {"vod_oc": -1}),
])
def test_transmitter_bad_input_raises(tmp_path, bits, options):
    with pytest.raises(ValueError):
        prbs.write_tx(tmp_path / "tx.sp", bits, **options)


def test_bit_centre_bad_index_raises():
    with pytest.raises(ValueError):
        prbs.bit_centre(-1)
