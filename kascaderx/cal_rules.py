"""The logic's calibration and loop rules in Python, one form each, as the RTL holds them. Every
Python user calls these: the slicer bench's and bench ctle's calibration on their transistor
runs (kascaderx/slicer_meas.py, kascaderx/frontend_meas.py), the link model's calibration and
CDR on the behavioural lane (kascaderx/model_eq.py), and the model of the rules with noise that
the logic bench checks its cases against (kascaderx/model_logic.py). Each function cites the RTL
module it mirrors; tests/test_cal_rules.py holds each rule's known answers and the codes each
of its callers had before on fixed cases.

- trim_step, trim_walk: the trim rule (rtl/offset_cal.sv, the slicers; rtl/fe_cal.sv, the front
  end; rtl/skew_cal.sv holds the same rule on its 16 codes);
- reading_limit, reading_high: a reading's majority over its words (rtl/cal_reader.sv);
- idle_counts, idle_live: the front end's idle check on a reading (rtl/fe_cal.sv);
- alexander_votes, bbpd_vote: the Alexander detector's votes (rtl/cdr_bbpd.sv);
- skew_votes: the skew step's votes, eo's less ee's (rtl/skew_cal.sv);
- cdr_update: the loop filter's update (rtl/cdr_filter.sv);
- prbs7_self_bad, lock_windows: the CDR's lock indicator, its windows over the loop's pd and the
  words' PRBS7 self-check (rtl/cdr_filter.sv, rtl/prbs7_chk.sv).
"""

from __future__ import annotations

import numpy as np

ZERO_CODE = 32           # the trims' zero-trim code, where the rule starts
N_CODES = 64             # a 6-bit trim's codes


# --------------------------------------------------------------------------- the trim rule

def trim_step(code, q, q_prev=None, n_codes=N_CODES):
    """One reading of the trim rule (rtl/offset_cal.sv; rtl/fe_cal.sv the same): q, the reading's
    decision at `code` (true: high, the offset below zero for a slicer with cal high, the output
    above zero for the front end), and q_prev the decision at the code before (None at the first
    reading, at the start code). Returns ("done", code) when q differs from q_prev (that code is
    the result), ("fail", code) when the step q asks for would leave 0..n_codes-1 (a time-out:
    the code stays), else ("step", code + 1 if q is high, code - 1 if low)."""
    if q_prev is not None and bool(q) != bool(q_prev):
        return "done", code
    if (q and code == n_codes - 1) or (not q and code == 0):
        return "fail", code
    return "step", code + 1 if q else code - 1


def trim_walk(decide, start=ZERO_CODE, max_steps=N_CODES, n_codes=N_CODES):
    """The trim rule (rtl/offset_cal.sv, rtl/fe_cal.sv) on decide(code) -> true for a high
    decision: from `start`, one reading a code, each one trim_step, until a reading differs from
    the one before (the result) or the code would leave 0..n_codes-1; a reading after max_steps
    steps that does not end the rule is a time-out too (the RTL needs no counter: from code 32
    the rule is monotonic and leaves 0..63 within 33 steps). decide is called once a reading, in
    the rule's order. Returns (code, timed_out, steps, trace): the code where the rule stopped,
    whether it timed out, the steps taken and the readings [(code, decision), ...]."""
    code, prev, steps, trace = start, None, 0, []
    while True:
        q = bool(decide(code))
        trace.append((code, q))
        state, nxt = trim_step(code, q, prev, n_codes)
        if state == "done":
            return code, False, steps, trace
        if state == "fail" or steps >= max_steps:
            return code, True, steps, trace
        prev, code, steps = q, nxt, steps + 1


# --------------------------------------------------------------------------- the reading

def reading_limit(words, per_word):
    """The least count of ones that reads high (rtl/cal_reader.sv's N_LIM and W_LIM): more than
    half of the reading's per_word x words decisions (16 a word for one slicer, offset_cal; 32 a
    word for the two data slicers, fe_cal), a tie low."""
    if isinstance(words, bool) or int(words) != words or words < 1 or per_word not in (16, 32):
        raise ValueError(f"a reading of {words!r} words of {per_word!r} decisions")
    return int(per_word) * int(words) // 2 + 1


def reading_high(ones, words, per_word):
    """A reading's decision (rtl/cal_reader.sv): high when its ones reach reading_limit."""
    return bool(ones >= reading_limit(words, per_word))


# --------------------------------------------------------------------------- the idle check

def idle_counts(dw, ew, words):
    """The idle check's counts of fe_cal over a reading (rtl/fe_cal.sv): dw and ew are the
    reading's data and edge words as (n, 32) arrays of 0 / 1 (bit k of word w at [w, k]); the
    counts take the first `words` of them. Returns (t2, g, r): pairs (d[k], d[k+2]) that
    differ; triples with d[k] = d[k+1] != e[k]; the same with the data pair two bits on,
    d[k+2] = d[k+3] != e[k] (indices modulo 32), k = 0..30."""
    dw = np.asarray(dw, dtype=int)[:words]
    ew = np.asarray(ew, dtype=int)[:words]
    if dw.shape != (words, 32) or ew.shape != (words, 32):
        raise ValueError(f"idle_counts: need {words} data and edge words of 32 bits")
    k = np.arange(31)
    t2 = int(np.sum(dw[:, :30] != dw[:, 2:32]))
    g = int(np.sum((dw[:, k] == dw[:, k + 1]) & (ew[:, k] != dw[:, k])))
    a, b = dw[:, (k + 2) % 32], dw[:, (k + 3) % 32]
    r = int(np.sum((a == b) & (ew[:, k] != a)))
    return t2, g, r


def idle_live(t2, g, r, words):
    """fe_cal's idle check on a reading's counts over `words` words (rtl/fe_cal.sv): live when
    more than 3/8 of the 30 x words pairs differ (t2) and 8 g < 3 r."""
    return 8 * t2 > 90 * words and 8 * g < 3 * r


# --------------------------------------------------------------------------- the votes

def alexander_votes(d, e):
    """The Alexander detector's vote of each pair of neighbouring bits (rtl/cdr_bbpd.sv): d, n
    data bits in time order, e the n - 1 edge samples between them (e[k] between d[k] and
    d[k+1]); per pair +1 (clock early) where the bits differ and e[k] equals the older bit d[k],
    -1 (late) where they differ and it does not, 0 with no transition. An array of n - 1."""
    d = np.asarray(d, dtype=int)
    e = np.asarray(e, dtype=int)
    if d.ndim != 1 or e.shape != (d.size - 1,):
        raise ValueError(f"alexander_votes: {d.shape} bits need {d.size - 1} edge samples, "
                         f"not {e.shape}")
    return np.where(d[:-1] != d[1:], np.where(e == d[:-1], 1, -1), 0)


def bbpd_vote(d_word, e_word, d_prev_last):
    """Alexander detector over one word [A] (specification's rule; rtl/cdr_bbpd.sv): for each k
    with D[k] != D[k+1] (D[-1] is the previous word's last bit, taken with this word's first),
    the edge sample between them votes +1 (clock early) when it equals D[k], else -1. Returns the
    vote sum. e_word[k] is the edge sample between d_word[k] and d_word[k+1]; the edge sample
    between the previous word's last bit and d_word[0] is the previous word's last one,
    passed as d_prev_last = (last data bit, last edge sample) or None."""
    d, e = list(d_word), list(e_word)[:len(d_word) - 1]
    if d_prev_last is not None:
        dl, el = d_prev_last
        d, e = [dl] + d, [el] + e
    return int(np.sum(alexander_votes(d, e)))


def skew_votes(dw, ew):
    """The skew step's votes (rtl/skew_cal.sv) of consecutive words: dw and ew are (n, 32) arrays
    of 0 / 1 (bit k of word w at [w, k]), the pairs running on across the words' boundaries.
    Returns (n - 1) values, one a word from the second on (its pairs with the boundary pair
    before it): the Alexander votes (+1 early: the edge sample equal to the older bit; -1 late)
    of eo's samples (odd k) less those of ee's (even k)."""
    dw = np.asarray(dw, dtype=int)
    ew = np.asarray(ew, dtype=int)
    if dw.ndim != 2 or dw.shape[1] != 32 or ew.shape != dw.shape or dw.shape[0] < 2:
        raise ValueError("skew_votes: two or more data and edge words of 32 bits")
    d = dw.ravel()
    e = ew.ravel()
    vote = alexander_votes(d, e[:-1])                                         # pair k, E[k]
    sign = np.where(np.arange(vote.size) % 2 == 1, 1, -1)                     # eo +, ee -
    per = (vote * sign)[31:]                      # from E[31] of word 0 on: word 1's pairs
    return per[:32 * (dw.shape[0] - 1)].reshape(-1, 32).sum(axis=1)


# --------------------------------------------------------------------------- the loop filter

def cdr_update(state, pd, kp, ki, frac):
    """One loop update (the specification's cdr_filter equations; rtl/cdr_filter.sv):
        integ <= integ + KI pd;  acc <= (acc + KP pd + integ) mod 2^(6 + FRAC)  (the old integ);
        code = acc >> FRAC.
    state = (acc, integ); returns (acc, integ, code)."""
    acc, integ = state
    acc_new = (acc + kp * pd + integ) % (1 << (6 + frac))
    integ_new = integ + ki * pd
    return acc_new, integ_new, acc_new >> frac


# --------------------------------------------------------------------------- the lock indicator

def prbs7_self_bad(words):
    """The PRBS7 self-check of each word (rtl/prbs7_chk.sv's self_bad, before its register):
    words, an (n, 32) array of 0 / 1 (bit k of word w at [w, k], in time order); word w fails
    when some bit n of it differs from bit(n - 7) xor bit(n - 6), the previous word's last seven
    bits taken before it. Word 0, with no word before it, is checked on its own bits 7 to 31.
    Returns n booleans."""
    w = np.asarray(words, dtype=int)
    if w.ndim != 2 or w.shape[1] != 32 or w.shape[0] < 1:
        raise ValueError("prbs7_self_bad: one or more words of 32 bits")
    b = w.ravel()
    bad_bit = np.zeros(b.size, dtype=bool)
    bad_bit[7:] = b[7:] != (b[:-7] ^ b[1:-6])
    return bad_bit.reshape(-1, 32).any(axis=1)


def lock_windows(pd, bad, p):
    """The lock indicator of rtl/cdr_filter.sv over a CDR acquisition: pd, the loop's pd at each
    update from the enable (-1, 0, +1); bad, the self-check input (dbad) at each word from the
    enable, UPDATE_WORDS words an update; p, the parameters LOCK_UPDATES, LOCK_SUM, LOCK_RUN,
    LOCK_BAD, PARK_BAD and UPDATE_WORDS. Per whole window of LOCK_UPDATES updates, a dict:
    sum (the window's pd summed), run (the longest run of equal non-zero pd that ended in it,
    runs counted across windows, a zero pd neither breaking nor adding to a run, saturating at
    63), bad (its words' failing self-checks, saturating at PARK_BAD), locked (|sum| <= LOCK_SUM
    and run <= LOCK_RUN: balanced; and bad <= LOCK_BAD) and parked (balanced and bad >=
    PARK_BAD)."""
    pd = [int(x) for x in pd]
    if any(x not in (-1, 0, 1) for x in pd):
        raise ValueError("lock_windows: pd must be -1, 0 or +1")
    n, uw = int(p["LOCK_UPDATES"]), int(p["UPDATE_WORDS"])
    if n < 1 or uw < 1:
        raise ValueError("lock_windows: LOCK_UPDATES and UPDATE_WORDS must be at least 1")
    bad = [bool(x) for x in bad]
    windows = min(len(pd) // n, len(bad) // (n * uw))
    out, run, last = [], 0, 0
    for k in range(windows):
        longest = 0
        for x in pd[k * n:(k + 1) * n]:
            if x != 0:
                run = min(run + 1, 63) if x == last else 1
                last = x
            longest = max(longest, run)
        total = sum(pd[k * n:(k + 1) * n])
        nbad = min(sum(bad[k * n * uw:(k + 1) * n * uw]), int(p["PARK_BAD"]))
        balanced = abs(total) <= p["LOCK_SUM"] and longest <= p["LOCK_RUN"]
        out.append({"sum": total, "run": longest, "bad": nbad,
                    "locked": balanced and nbad <= p["LOCK_BAD"],
                    "parked": balanced and nbad >= p["PARK_BAD"]})
    return out
