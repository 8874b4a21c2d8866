"""Known-answer tests of the DFE mode's eye (kascaderx/measure.py fold_dfe_eye): a waveform
built from a main cursor A and a first post-cursor P1, held over each UI."""

import numpy as np
import pytest

from kascaderx import measure as m
from kascaderx.measure import UI, MeasureError

A, P1 = 0.040, 0.025          # V: main cursor and first post-cursor (P1 > A / 2, so the
                              # plain eye of A - P1 is smaller than the DFE's)
STEP = 0.1e-12


def bits_prbs(n=200, seed=3):
    b = np.random.default_rng(seed).integers(0, 2, n)
    b[:4] = [0, 1, 1, 0]
    return b


def held(bits, values, gap_from=None, gap_value=0.0):
    """A waveform holding values[j] over bit j's UI (bit j from j*UI), sampled every STEP; where
    gap_from is given, the part of each UI from that fraction on holds gap_value instead."""
    n = len(bits)
    t = np.arange(0, (n + 1) * UI, STEP)
    j = np.minimum((t // UI).astype(int), n - 1)
    v = np.asarray(values, dtype=float)[j]
    if gap_from is not None:
        frac = (t - j * UI) / UI
        v = np.where(frac >= gap_from, gap_value, v)
    return t, v


def cursor_values(bits, a=A, p1=P1, extra=None):
    s = 2 * np.asarray(bits) - 1
    prev = np.concatenate(([-1], s[:-1]))
    v = a * s + p1 * prev
    if extra is not None:
        v = v + extra(np.asarray(bits), np.concatenate(([0], np.asarray(bits)[:-1])))
    return v


def eye(bits, t, v, h):
    # the fold starts three waveform samples in, so that no grid point reads across a UI's
    # boundary (the fold's grid runs to 0.5 ps before its UI's end)
    return m.fold_dfe_eye(t, v, bits, 3 * STEP, h)


def test_known_answer_h_at_p1():
    b = bits_prbs()
    t, v = held(b, cursor_values(b))
    e = eye(b, t, v, P1)
    # about +-P1 both subsets open by 2A (twice the smaller distance, not once: a factor of 2)
    assert e.height == pytest.approx(2 * A, abs=1e-9)
    assert e.after_one.height == pytest.approx(2 * A, abs=1e-9)
    assert e.after_zero.height == pytest.approx(2 * A, abs=1e-9)
    assert e.width_ui == pytest.approx(1.0)


def test_h_zero_and_wrong_sign():
    b = bits_prbs()
    t, v = held(b, cursor_values(b))
    # at h = 0 the speculative thresholds coincide: the plain eye 2 (A - P1)
    assert eye(b, t, v, 0.0).height == pytest.approx(2 * (A - P1), abs=1e-9)
    # h of the wrong sign puts each threshold on the other side: 2 (A - 2 P1), shut here
    wrong = eye(b, t, v, -P1)
    assert wrong.height == pytest.approx(2 * (A - 2 * P1), abs=1e-9)
    assert wrong.height < 0
    assert wrong.width_ui == 0.0


def test_split_by_previous_bit_not_next():
    # a waveform whose post-cursor comes from the next bit (a pre-cursor) is not opened by h:
    # the subsets split by the previous bit see the next bit's P1 as a spread, 2 (A - P1) at
    # best; a fold split by the wrong neighbour would give 2A here
    b = bits_prbs()
    s = 2 * b - 1
    nxt = np.concatenate((s[1:], [-1]))
    t, v = held(b, A * s + P1 * nxt)
    e = eye(b[:-1], t, v, P1)
    assert e.height < 2 * A - 1e-3


@pytest.mark.parametrize("worse", ["after_one", "after_zero"])
def test_smaller_subset_in_both_orders(worse):
    # a compression of E on the ones after a 1 (or on the zeros after a 0) shuts that subset
    # alone by 2E; the eye is the smaller subset's, whichever it is
    E = 0.006
    b = bits_prbs()
    if worse == "after_one":
        extra = lambda cur, prev: np.where((cur == 1) & (prev == 1), -E, 0.0)
    else:
        extra = lambda cur, prev: np.where((cur == 0) & (prev == 0), +E, 0.0)
    t, v = held(b, cursor_values(b, extra=extra))
    e = eye(b, t, v, P1)
    other = "after_zero" if worse == "after_one" else "after_one"
    assert getattr(e, worse).height == pytest.approx(2 * (A - E), abs=1e-9)
    assert getattr(e, other).height == pytest.approx(2 * A, abs=1e-9)
    assert e.height == pytest.approx(2 * (A - E), abs=1e-9)


def test_width_known_answer():
    # every UI holds its level for its first 70 % and 0 V after: the subset after a 1 (about
    # +P1) and after a 0 (about -P1) both lose the last 30 % of the UI
    b = bits_prbs()
    t, v = held(b, cursor_values(b), gap_from=0.7)
    e = eye(b, t, v, P1)
    assert e.width_ui == pytest.approx(0.7, abs=0.01)
    assert e.height == pytest.approx(2 * A, abs=1e-9)


def test_width_smaller_subset_in_both_orders():
    # over the last 40 % of the UI, the zeros after a 1 rise just above +P1 (or the ones after
    # a 0 fall just below -P1): that subset alone loses 40 % of its width, in either order
    b = bits_prbs()
    base = cursor_values(b)
    prev = np.concatenate(([0], b[:-1]))
    for p, gap in ((1, P1 + 0.001), (0, -P1 - 0.001)):
        n = len(b)
        t = np.arange(0, (n + 1) * UI, STEP)
        j = np.minimum((t // UI).astype(int), n - 1)
        frac = (t - j * UI) / UI
        v = np.where((frac >= 0.6) & (prev[j] == p) & (b[j] == 1 - p), gap, base[j])
        # after a 1 the zeros rise above +P1 in the last 40 %; after a 0 the ones fall below -P1
        e = eye(b, t, v, P1)
        sub, other = (e.after_one, e.after_zero) if p == 1 else (e.after_zero, e.after_one)
        assert sub.width_ui == pytest.approx(0.6, abs=0.01)
        assert other.width_ui == pytest.approx(1.0)
        assert e.width_ui == pytest.approx(0.6, abs=0.01)


def test_refusals():
    b = bits_prbs()
    t, v = held(b, cursor_values(b))
    with pytest.raises(MeasureError, match="both ones and zeros"):
        ones_after_one = np.array([0] + [1] * 30 + [0, 1] * 5)
        tt, vv = held(ones_after_one, cursor_values(ones_after_one))
        eye(ones_after_one, tt, vv, P1)
    with pytest.raises(MeasureError, match="outside the waveform"):
        m.fold_dfe_eye(t, v, b, 5 * UI, P1)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        eye(b, t, bad, P1)
    with pytest.raises(MeasureError, match="not finite"):
        eye(b, t, v, float("nan"))
    with pytest.raises(MeasureError, match="coarser"):
        m.fold_dfe_eye(t, v, b, 0.0, P1, step=1e-12)
    with pytest.raises(MeasureError, match="nine bits"):
        eye(b[:5], t, v, P1)
