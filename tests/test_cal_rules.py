"""Tests of the logic's rules in their one Python form (kascaderx/cal_rules.py): known answers of
each rule, and, on fixed cases, the same codes from every caller as each caller's own copy of the
rule gave before (tests/cases/cal_rules_before.json, written by
tests/cases/write_cal_rules_cases.py on a work tree of commit 6b77ec8: the slicer bench's and
bench ctle's calibration, the link model's calibration and CDR on the behavioural lane, the logic
bench's rule with noise)."""
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from kascaderx import cal_rules as cr

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("write_cal_rules_cases",
                                               CASES / "write_cal_rules_cases.py")
writer = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(writer)


@pytest.fixture(scope="module")
def before():
    return json.loads((CASES / "cal_rules_before.json").read_text())


@pytest.fixture(scope="module")
def now():
    return json.loads(json.dumps(writer.record(ROOT)))


# ---------------------------------------------------------------- known answers

def test_trim_step_each_way_and_its_ends():
    assert cr.trim_step(32, True) == ("step", 33)          # high: offset below 0, code up
    assert cr.trim_step(32, False) == ("step", 31)
    assert cr.trim_step(40, False, True) == ("done", 40)   # the decision changed: the result
    assert cr.trim_step(20, True, False) == ("done", 20)
    assert cr.trim_step(40, True, True) == ("step", 41)
    assert cr.trim_step(63, True, True) == ("fail", 63)    # would leave 0..63 upward
    assert cr.trim_step(0, False, None) == ("fail", 0)
    assert cr.trim_step(15, True, True, n_codes=16) == ("fail", 15)   # skew_cal's 16 codes
    assert cr.trim_step(15, True, True) == ("step", 16)


def test_trim_walk_known_answers():
    up = [c < 40 for c in range(64)]
    code, timed_out, steps, trace = cr.trim_walk(lambda c: up[c])
    assert (code, timed_out, steps) == (40, False, 8)
    assert trace[0] == (32, True) and trace[-1] == (40, False) and len(trace) == 9
    assert cr.trim_walk(lambda c: c < 20)[:3] == (19, False, 13)
    assert cr.trim_walk(lambda c: True)[:3] == (63, True, 31)
    assert cr.trim_walk(lambda c: False)[:3] == (0, True, 32)
    assert cr.trim_walk(lambda c: True, max_steps=5)[:3] == (37, True, 5)
    with pytest.raises(ZeroDivisionError):                 # a decision that fails, fails
        cr.trim_walk(lambda c: 1 / 0)


def test_reading_majority_limits_and_ties():
    assert cr.reading_limit(16, 16) == 129 and cr.reading_limit(16, 32) == 257
    assert cr.reading_high(129, 16, 16) and not cr.reading_high(128, 16, 16)   # a tie reads low
    assert cr.reading_high(257, 16, 32) and not cr.reading_high(256, 16, 32)
    assert not cr.reading_high(129, 16, 32)        # 32 a word: a factor of 2 in the limit
    assert cr.reading_high(9, 1, 16) and not cr.reading_high(8, 1, 16)
    for bad in ((0, 16), (2.5, 16), (True, 16), (4, 24)):
        with pytest.raises(ValueError):
            cr.reading_limit(*bad)


def test_alexander_votes_sign_and_garbled():
    # 0 -> 1 with the edge sample still 0 (the older bit): early, +1; 1 -> 0 with the edge at the
    # later bit: late, -1; no transition: 0
    assert cr.alexander_votes([0, 1, 0, 0], [0, 0, 1]).tolist() == [1, -1, 0]
    assert cr.alexander_votes([1, 0], [1]).tolist() == [1]
    with pytest.raises(ValueError):
        cr.alexander_votes([0, 1, 0], [0, 0, 0])
    d = [0, 1, 1, 0, 1, 0, 0, 1]
    e = [0, 1, 0, 1, 1, 0, 1, 0]
    # pairs: 0-1 early, 1-1, 1-0 late, 0-1 late, 1-0 early, 0-0, 0-1 late (e's last unused)
    assert cr.alexander_votes(d, e[:-1]).tolist() == [1, 0, -1, -1, 1, 0, -1]
    assert cr.bbpd_vote(d, e, None) == -1
    # the pair across the boundary: the previous word's 1, then 0; its edge sample still 1 is
    # early (+1), already 0 late (-1); the previous word's 0 before a 0 votes nothing
    assert cr.bbpd_vote(d, e, (1, 1)) == 0 and cr.bbpd_vote(d, e, (1, 0)) == -2
    assert cr.bbpd_vote(d, e, (0, 1)) == -1


def test_cdr_update_known_answer():
    # acc += KP pd + the old integ, modulo 2^(6 + FRAC); integ += KI pd; code = acc >> FRAC
    assert cr.cdr_update((0, 0), 1, 48, 2, 8) == (48, 2, 0)
    assert cr.cdr_update((48, 2), 1, 48, 2, 8) == (98, 4, 0)
    assert cr.cdr_update((300, 10), -1, 48, 2, 8) == (262, 8, 1)
    assert cr.cdr_update((0, 0), -1, 48, 2, 8) == ((1 << 14) - 48, -2, 63)      # wraps below 0


def test_prbs7_self_bad_known_answers():
    from kascaderx.prbs import prbs7
    words = np.array(prbs7(32 * 6)).reshape(6, 32)
    assert not cr.prbs7_self_bad(words).any()            # the pattern passes in every word
    w = words.copy()
    w[3, 10] ^= 1             # mid-word: bits 10, 16 and 17 of word 3 break, word 3 alone fails
    assert list(cr.prbs7_self_bad(w)) == [False, False, False, True, False, False]
    w = words.copy()
    w[3, 30] ^= 1             # near the end: bits 36 and 37 (word 4's 4 and 5) break too
    assert list(cr.prbs7_self_bad(w)) == [False, False, False, True, True, False]
    w = words.copy()
    w[2:] = words[1:5]        # a word repeated: a slip breaks the word after it
    assert list(cr.prbs7_self_bad(w)) == [False, False, True, False, False, False]
    for bad in ([], np.zeros((2, 31)), np.zeros(32)):
        with pytest.raises(ValueError):
            cr.prbs7_self_bad(bad)


LOCK = {"LOCK_UPDATES": 64, "LOCK_SUM": 16, "LOCK_RUN": 24, "LOCK_BAD": 8, "PARK_BAD": 64,
        "UPDATE_WORDS": 2}


def _runs(r, updates):
    # pd in runs of r updates, +1 then -1 then +1 ...
    return [1 if (u // r) % 2 == 0 else -1 for u in range(updates)]


def test_lock_windows_run_limit_known_answers():
    clean = [False] * 512
    # runs of 24: every window's sum within 16 (16, 0, -16, 16), its longest run 24: locked
    got = cr.lock_windows(_runs(24, 256), clean, LOCK)
    assert [g["sum"] for g in got] == [16, 0, -16, 16] and [g["run"] for g in got] == [24] * 4
    assert [g["locked"] for g in got] == [True] * 4 and not any(g["parked"] for g in got)
    # runs of 25: sums 14, 8, -14, -2, balanced, but the runs are one too long: none locked
    got = cr.lock_windows(_runs(25, 256), clean, LOCK)
    assert [g["sum"] for g in got] == [14, 8, -14, -2] and [g["run"] for g in got] == [25] * 4
    assert not any(g["locked"] for g in got)
    # a run counts across windows, and a zero pd neither breaks nor adds to it
    pd = [0] * 40 + [1] * 20 + [0] * 8 + [1] * 5 + [-1] * 10 + [0] * 45
    got = cr.lock_windows(pd, clean, LOCK)
    assert [g["run"] for g in got] == [20, 25] and [g["sum"] for g in got] == [20, -5]
    assert [g["locked"] for g in got] == [False, False]     # sum 20; then the run of 25
    # the sum: 16 locks, 17 and -17 do not
    for n, want in ((16, True), (17, False), (-16, True), (-17, False)):
        pd = [1 if n > 0 else -1] * abs(n) + [0] * (64 - abs(n))
        assert cr.lock_windows(pd, clean[:128], LOCK)[0]["locked"] is want, n


def test_lock_windows_self_check_counts_and_garbled():
    pd = [1, -1] * 32
    for k, locked, parked in ((0, True, False), (8, True, False), (9, False, False),
                              (63, False, False), (64, False, True), (128, False, True)):
        bad = [True] * k + [False] * (128 - k)
        got = cr.lock_windows(pd, bad, LOCK)[0]
        assert (got["locked"], got["parked"], got["bad"]) == (locked, parked, min(k, 64)), k
    # the window's words are its own: 9 failing words in window 1 leave window 0 locked
    got = cr.lock_windows(pd * 2, [False] * 128 + [True] * 9 + [False] * 119, LOCK)
    assert [g["locked"] for g in got] == [True, False]
    # unbalanced votes are neither locked nor parked, whatever the data
    got = cr.lock_windows([1] * 64, [True] * 128, LOCK)[0]
    assert not got["locked"] and not got["parked"]
    assert cr.lock_windows([1] * 63, [False] * 128, LOCK) == []     # no whole window
    with pytest.raises(ValueError):
        cr.lock_windows([2] * 64, [False] * 128, LOCK)
    with pytest.raises(ValueError):
        cr.lock_windows([1] * 64, [False] * 128, {**LOCK, "LOCK_UPDATES": 0})


def test_every_rule_cites_the_rtl_it_mirrors():
    import inspect
    fns = [v for n, v in vars(cr).items() if inspect.isfunction(v) and v.__module__ == cr.__name__]
    assert len(fns) >= 10
    for f in fns:
        assert "rtl/" in f.__doc__, f.__name__


# ---------------------------------------------------------------- every caller as before

def test_trim_rule_every_caller_as_before(before, now):
    """The trim rule: slicer_meas.calibrate, frontend_meas.calibrate and the logic bench's
    fe_rule (codes, time-outs, steps, readings and each decision's calls in order), the rule's
    codes on the slicer and front-end tables, and the one form itself on the same tables."""
    assert now["trim"] == before["trim"]
    assert now["tables"] == before["tables"]
    for name, dec, start, steps in writer.tables():
        code, timed_out, n, trace = cr.trim_walk(lambda c: dec[c], start, steps)
        assert [code, timed_out, n] == before["trim"][name]["frontend"], name
        assert [c for c, _ in trace] == before["trim"][name]["calls"]["slicer"], name


def test_reading_and_rule_with_noise_as_before(before, now):
    """The reading's majority with the rule: the front end's codes without and with noise and
    the Monte Carlo of the rules (the logic bench's model), on fixed cases and seeds."""
    assert now["fe"] == before["fe"]
    assert now["mc"] == before["mc"]


def test_lane_calibration_and_idle_check_as_before(before, now):
    """The link model's calibration on the behavioural lane (four slicers together, then the
    front end with its idle check): every code, flag and trace on three seeded lanes, one of
    them live (the idle check stops it) and one with two slicers beyond the trim."""
    assert now["lane"] == before["lane"]
    assert before["lane"]["live"]["fe_not_idle"] and before["lane"]["beyond"]["failed"] == [
        False, False, True, True]


def test_votes_and_filter_as_before(before, now):
    """The detector's votes over words, the skew step's votes, the idle check's counts, the loop
    filter's updates and the CDR's codes on a seeded lane."""
    assert now["votes"] == before["votes"]
