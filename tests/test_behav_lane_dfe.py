"""Tests of the behavioural lane's DFE mode (kascaderx/behav_lane.py, dfe=...): known answers from
rectangular cursors. A pulse of known first post-cursor: h = p1/2 opens the eye that h = 0 leaves
closed, and h = p1 (a factor of 2) closes it again; the selection by the other half's previous
selected decision (even from odd, odd from even, across the call's boundary); the threshold DAC's
sign on ne and no (down) against de and do (up); the error slicer's decisions in lane.x; the first
mode unchanged with dfe=None; garbled DFE arguments."""

import numpy as np
import pytest

from kascaderx.behav_lane import BehavLane, T_CK0_PS

UI = 62.5
STEP = 125 / 64
T_ON = 500.0


def table(start):
    return [(start + c * STEP) % 125 for c in range(64)]


def cursor_pulse(cursors_mv):
    """A full-swing pulse whose k-th UI after T_ON holds cursors_mv[k] (mV), 0 elsewhere."""
    t = np.arange(0, 1500.0, 0.05)
    v = np.zeros_like(t)
    for k, c in enumerate(cursors_mv):
        v[(t >= T_ON + k * UI) & (t < T_ON + (k + 1) * UI)] = c * 1e-3
    return t * 1e-12, v


def h_tables(step_mv=2.5):
    up = [c * step_mv for c in range(64)]
    down = [-x for x in up]
    return {"de": up, "do": up, "xe": up, "ne": down, "no": down}


def dfe_lane(cursors_mv=(200.0,), offsets_mv=(0, 0, 0, 0), dfe_offsets_mv=(0, 0, 0), **kw):
    """A lane whose data slicers sample 20 ps into each bit's UI (code 0), no noise or jitter."""
    t, v = cursor_pulse(cursors_mv)
    aperture = 10.0
    ckd0 = (T_ON + 20.0 - T_CK0_PS - aperture) % 125
    dfe = {"offsets_mv": list(dfe_offsets_mv), "h_tables_mv": h_tables()}
    dfe.update(kw.pop("dfe", {}))
    args = dict(offsets_mv=list(offsets_mv), trim_step_mv=1.5, rj_ps=0.0, dfe=dfe)
    args.update(kw)
    return BehavLane(t, v, table(ckd0), table(ckd0 + 31.25), aperture, **args)


def errors(lane, calls=40, **step):
    wrong = 0
    for _ in range(calls):
        d, _ = lane.step(0, **step)
        i = lane.bit_index
        wrong += sum(a != b for a, b in zip(d, lane.sent[i:i + 8]))
    return wrong


# cursors 200, 150, 60 mV full swing: at the slicer +-100 from the bit, +-75 from the bit before,
# +-30 from the one before that. With thresholds at 0 the worst one is 100 - 75 - 30 < 0 (closed);
# about +-75 (h = p1 / 2) the worst is 100 - 30 = 70 mV (open); about +-150 (h = p1) a one after
# a one can be 100 + 75 - 30 = 145 mV, below 150 (closed again).
CURSORS = (200.0, 150.0, 60.0)


def test_h_half_p1_opens_the_eye_that_h_zero_leaves_closed():
    assert errors(dfe_lane(CURSORS), dfe_en=False) > 0
    assert errors(dfe_lane(CURSORS), dfe_en=True, h_code=0) > 0
    assert errors(dfe_lane(CURSORS), dfe_en=True, h_code=30) == 0        # 75 mV = p1 / 2
    assert errors(dfe_lane(CURSORS), dfe_en=True, h_code=60) > 0         # 150 mV = p1
    # with the DFE off the +h slicer alone at +75 mV: wrong after every zero that precedes a one
    assert errors(dfe_lane(CURSORS), dfe_en=False, h_code=30) > 0


def _chain(bits, start):
    """The selection with de always 1, ne the bit, do the bit, no always 1: even bit = 1 if the
    odd bit before was selected 1, else the bit; odd bit = the bit if the even bit before was
    selected 1, else 1."""
    out, sel = [], start
    for k, b in enumerate(bits):
        if k % 2 == 0:
            sel = 1 if sel else b
        else:
            sel = b if sel else 1
        out.append(sel)
    return out


def test_selection_by_the_other_halfs_previous_selected_decision():
    # de and no decide 1 whatever the input (threshold -500 mV), ne and do decide the bit
    lane = dfe_lane(offsets_mv=(-500, 0, 0, 0), dfe_offsets_mv=(0, -500, 0))
    got, sent = [], []
    for _ in range(30):
        d, _ = lane.step(0, dfe_en=True)
        i = lane.bit_index
        got += d
        sent += lane.sent[i:i + 8]
    want = _chain(sent, 0)
    assert got == want
    # the answer tells the selection apart: each call starting from 0, or a half selected by its
    # own previous decision, would give other decisions
    per_call = sum((_chain(sent[8 * c:8 * c + 8], 0) for c in range(30)), [])
    assert per_call != want
    own = []
    prev = [0, 0]
    for k, b in enumerate(sent):
        h = k % 2
        prev[h] = (1 if prev[h] else b) if h == 0 else (b if prev[h] else 1)
        own.append(prev[h])
    assert own != want


def test_selection_starts_from_the_last_decision_before_dfe_en():
    # a call with dfe_en low whose last decision (do) is 1 leaves the select at 1: with de at
    # -500 mV (always 1) the first selected even bit of the next call is then de's 1
    lane = dfe_lane(offsets_mv=(-500, -500, 0, 0), dfe_offsets_mv=(500, 500, 0))
    d, _ = lane.step(0, dfe_en=False)
    assert d == [1] * 8
    # now do and de always 1, ne and no always 0: once 1, the selected stream stays 1
    d, _ = lane.step(0, dfe_en=True)
    assert d == [1] * 8
    lane = dfe_lane(offsets_mv=(-500, 500, 0, 0), dfe_offsets_mv=(500, 500, 0))
    d, _ = lane.step(0, dfe_en=False)                # do always 0: the select is left at 0
    assert d == [1, 0] * 4
    d, _ = lane.step(0, dfe_en=True)                 # ne chosen at once: 0, then no: 0, ...
    assert d == [0] * 8


def test_threshold_dac_moves_de_up_and_ne_down():
    # cal high: every input 0. ne at +10 mV decides 0; with h code 8 (-20 mV) it decides 1. de at
    # -10 mV decides 1; with +20 mV it decides 0. do and no held at 0 (+500 mV) so that every
    # even bit is ne's with dfe_en (the odd bits select ne), de's without.
    lane = dfe_lane(offsets_mv=(-10, 500, 0, 0), dfe_offsets_mv=(10, 500, 0))
    d, _ = lane.step(0, cal=True, dfe_en=True, h_code=0)
    assert d[0::2] == [0] * 4
    d, _ = lane.step(0, cal=True, dfe_en=True, h_code=8)
    assert d[0::2] == [1] * 4
    d, _ = lane.step(0, cal=True, dfe_en=False, h_code=0)
    assert d[0::2] == [1] * 4
    d, _ = lane.step(0, cal=True, dfe_en=False, h_code=8)
    assert d[0::2] == [0] * 4
    # 2.5 mV a code: code 4 (10 mV) leaves ne at its trip (+10 - 10 = 0, input 0 not above it)
    # and code 5 (12.5 mV) passes it: a factor of 2 on the table would move the trip to code 2
    d, _ = lane.step(0, cal=True, dfe_en=True, h_code=3)
    assert d[0::2] == [0] * 4
    d, _ = lane.step(0, cal=True, dfe_en=True, h_code=5)
    assert d[0::2] == [1] * 4


def test_dfe_trims_move_the_three_slicers_as_the_first_four():
    # ne at +10 mV: trim code 25 (10 - 7 x 1.5 = -0.5 mV) decides 1 with the input shorted, 26 not
    lane = dfe_lane(offsets_mv=(0, 500, 0, 0), dfe_offsets_mv=(10, 500, -4))
    d, _ = lane.step(0, cal=True, dfe_en=True, dfe_trims=(26, 32, 32))
    assert d[0::2] == [0] * 4 and lane.x == [1] * 4          # xe at -4 mV: 1
    d, _ = lane.step(0, cal=True, dfe_en=True, dfe_trims=(25, 32, 35))
    assert d[0::2] == [1] * 4 and lane.x == [0] * 4          # xe at -4 + 4.5 mV: 0


def test_error_slicer_decisions_in_x():
    lane = dfe_lane()                                         # +-100 mV at the slicer
    for lv, want in ((0, "bits"), (20, "bits"), (39, "bits"), (41, "zeros")):
        lane.step(0, lv_code=lv)
        i = lane.bit_index
        bits = lane.sent[i:i + 8:2]
        assert lane.x == (bits if want == "bits" else [0] * 4), lv
    # x[k] is bit 8n + 2k's: the odd bits never appear in it
    lane = dfe_lane()
    for _ in range(10):
        lane.step(0)
        i = lane.bit_index
        assert lane.x == lane.sent[i:i + 8:2]


def test_first_mode_unchanged_without_dfe():
    t, v = cursor_pulse(CURSORS)
    ckd0 = (T_ON + 20.0 - T_CK0_PS - 10.0) % 125
    args = dict(offsets_mv=[1.0, -2.0, 0.5, 3.0], rj_ps=0.3, noise_mv=5.0, seed=5)
    a = BehavLane(t, v, table(ckd0), table(ckd0 + 31.25), 10.0, **args)
    b = BehavLane(t, v, table(ckd0), table(ckd0 + 31.25), 10.0, **args)
    for _ in range(20):
        assert a.step(3) == b.step(3, dfe_en=False, h_code=0, lv_code=0)
        assert b.x == [0, 0, 0, 0]
    with pytest.raises(ValueError):
        b.step(3, h_code=1)
    with pytest.raises(ValueError):
        b.step(3, dfe_en=True)


def test_noise_reaches_each_dfe_decision():
    # inputs shorted, every threshold 0 and 5 mV rms: ne, no and xe each near half ones, drawn
    # apart from de's and do's (their decisions differ somewhere)
    lane = dfe_lane(noise_mv=5.0, seed=3)
    ne, de, xs = [], [], []
    for _ in range(200):
        d, _ = lane.step(0, cal=True, dfe_en=False)
        de += d[0::2]
        xs += lane.x
    assert 0.4 < np.mean(de) < 0.6 and 0.4 < np.mean(xs) < 0.6
    assert de != xs


@pytest.mark.parametrize("bad", [
    {"offsets_mv": [0, 0]},
    {"h_tables_mv": {**h_tables(), "ne": [0.0] + [1.0] * 63}},          # ne moving up
    {"h_tables_mv": {**h_tables(), "de": [0.5] + [1.0] * 63}},          # entry 0 not 0
    {"h_tables_mv": {k: v for k, v in h_tables().items() if k != "xe"}},
    {"h_tables_mv": {**h_tables(), "do": [0.0] * 63}},
    {"slicer_tables_mv": [[0.0] * 64] * 2},
    {"colour": 1},
    {"x_stuck": 2},
    {"x_stuck": True},
])
def test_garbled_dfe_arguments_raise(bad):
    with pytest.raises(ValueError):
        dfe_lane(dfe=bad)


def test_bad_dfe_codes_raise():
    lane = dfe_lane()
    for kw in ({"h_code": 64}, {"lv_code": -1}, {"dfe_trims": (32, 32)}, {"dfe_en": 1},
               {"dfe_trims": (32, 32, 64)}):
        with pytest.raises(ValueError):
            lane.step(0, **kw)


def test_error_slicer_stuck():
    for level in (0, 1):
        lane = dfe_lane(dfe={"x_stuck": level})
        for lv in (0, 63):
            lane.step(0, lv_code=lv)
            assert lane.x == [level] * 4
    # with cal high xe decides by its offset as any slicer: -4 mV decides 1, +4 mV 0
    for off, want in ((-4.0, 1), (4.0, 0)):
        lane = dfe_lane(dfe_offsets_mv=(0, 0, off), dfe={"x_stuck": 1 - want})
        lane.step(0, cal=True)
        assert lane.x == [want] * 4
