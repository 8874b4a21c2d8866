"""The logic's calibration and loop rules in Python, one form each, as the RTL holds them; each
function cites the RTL module it mirrors.
"""

from __future__ import annotations

import numpy as np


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
    """fe_cal's idle check on a reading's counts over `words` words: live when more than 3/8 of
    the 30 x words pairs differ (t2) and 8 g < 3 r."""
    return 8 * t2 > 90 * words and 8 * g < 3 * r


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
    vote = np.where(d[:-1] != d[1:], np.where(e[:-1] == d[:-1], 1, -1), 0)    # pair k, E[k]
    sign = np.where(np.arange(vote.size) % 2 == 1, 1, -1)                     # eo +, ee -
    per = (vote * sign)[31:]                      # from E[31] of word 0 on: word 1's pairs
    return per[:32 * (dw.shape[0] - 1)].reshape(-1, 32).sum(axis=1)
