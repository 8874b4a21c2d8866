"""The link model of the logic's rules with noise, and the behavioural lane's statistics that
the logic bench (benches/logic.py) checks its cases against and prints (model): where the data's
transitions cross the mid level (edge_phase_ui), the codes the front end's calibration can end
with (expected_fe_code without noise, fe_outcomes with it), the ideal trim code of an offset
(ideal_code), a Monte Carlo of the calibration rules with noise (rule_noise_mc), an idle line's
decisions for the idle check's count on the RTL (idle_tables), the idle check's counts on live
data (idle_stats, with the check that stood before it, idle_live_before), and the skew step's
vote statistics (skew_stats, on cke_b tables skew_tables makes). The rules themselves are
kascaderx/cal_rules.py's. Every figure a function needs (the noise, the words a decision, the
trim step, the aperture, the jitter) is its argument: the bench passes its own stated figures.
"""

from __future__ import annotations

import numpy as np

from kascaderx import runenv
from kascaderx.cal_rules import (alexander_votes, idle_counts, idle_live, reading_high,
                                 reading_limit, skew_votes, trim_step, trim_walk)


def edge_phase_ui(lane, words=64):
    """Where the data's transitions cross the mid level on lane (a fresh BehavLane at 0 ppm, its
    own superposition of the pulse), in UI from the pulse's peak in [-0.5, 0.5): the median over
    `words` words' worth of PRBS7 bits. A bang-bang loop's unstable equilibrium samples the data
    there (its edge clock then sits in the eye's centre)."""
    ui = lane.ui
    t = np.arange(0.0, words * 32 * ui, 0.25) + 64 * ui
    v = lane.voltage_mv(t)
    k = np.nonzero(np.sign(v[:-1]) != np.sign(v[1:]))[0]
    tc = t[k] + 0.25 * v[k] / (v[k] - v[k + 1])
    x = (tc - lane.t_peak_ps) / ui
    x = (x + 0.5) % 1.0 - 0.5
    # the crossings gather near +-0.5: take them around the circle's point opposite the peak
    return float((np.median(x % 1.0) + 0.5) % 1.0 - 0.5)


def fe_rule(decide, start=32, max_steps=64):
    """The calibration rule (interfaces: the same as the slicers'; cal_rules.trim_walk) on a
    decision function of the code: (code where it stops, timed out). decide(code) is True for a
    high decision."""
    code, timed_out, _, _ = trim_walk(decide, start, max_steps)
    return code, timed_out


def expected_fe_code(table, offsets_mv, trims, step_mv):
    """The code the front end's calibration should find on the behavioural lane: the data zero
    (transmitter idle), no noise, the data slicers de and do at their trained codes; the decision
    is the majority of the word's 32 data decisions (16 from each slicer; a tie reads low), so it
    is high only when the front end's offset is above both slicers' thresholds."""
    if len(table) != 64 or len(offsets_mv) != 4 or len(trims) != 4:
        raise ValueError("expected_fe_code: a 64-code table, four offsets and four trims")
    thr = [offsets_mv[s] + (trims[s] - 32) * step_mv for s in (0, 1)]

    def decide(code):
        ones = sum(16 for t in thr if table[code] > t)
        return reading_high(ones, 1, 32)
    return fe_rule(decide)


def _phi(x):
    from math import erf, sqrt
    return 0.5 * (1.0 + erf(x / sqrt(2.0)))


def fe_outcomes(table, offsets_mv, trims, noise_mv, words, z, step_mv):
    """The set of (code, timed out) that the front end's calibration can end with on the
    behavioural lane with noise: the data zero, the data slicers de and do at their trained codes,
    each decision a one with probability Phi((table[code] - threshold) / noise) (1 or 0 with no
    noise); the reading's decision is high when more than 16 x words of its 32 x words decisions
    are ones. A reading whose expected count of ones lies within z standard deviations (and half
    a count) of the tie may read either way: every such branch of the rule is followed."""
    if len(table) != 64 or len(offsets_mv) != 4 or len(trims) != 4:
        raise ValueError("fe_outcomes: a 64-code table, four offsets and four trims")
    if not noise_mv >= 0 or int(words) != words or words < 1:
        raise ValueError(f"fe_outcomes: noise_mv {noise_mv!r} and words {words!r}")
    thr = [offsets_mv[s] + (trims[s] - 32) * step_mv for s in (0, 1)]
    n = 16 * words                  # decisions of one slicer in a reading

    def readings(code):             # the decisions the reading at code can give
        if noise_mv == 0:
            ps = [1.0 if table[code] > t else 0.0 for t in thr]
        else:
            ps = [_phi((table[code] - t) / noise_mv) for t in thr]
        mean = n * sum(ps)
        sd = (n * sum(p * (1 - p) for p in ps)) ** 0.5
        tie = reading_limit(words, 32) - 0.5
        if abs(mean - tie) <= z * sd + 0.5 * (sd > 0):
            return (True, False)
        return (mean > tie,)

    out = set()

    def walk(code, prev, steps):
        for q in readings(code):
            state, nxt = trim_step(code, q, prev)
            if state == "done":
                out.add((code, False))
            elif state == "fail" or steps == 64:
                out.add((code, True))
            else:
                walk(nxt, q, steps + 1)
    walk(32, None, 0)
    return out


def rule_noise_mc(dies, noise_mv, words, slicer_step_mv=1.5, fe_step_mv=6.9, seed=1,
                  cal_noise_mv=None):
    """A Monte Carlo of the calibration rule with noise (model): for each die, two data slicers
    with raw offsets uniform in +-40 mV trimmed by offset_cal's rule at slicer_step_mv a code,
    then a front end with a raw offset uniform in +-150 mV and a linear table of fe_step_mv a code
    trimmed by fe_cal's rule, decided by those two slicers; every decision a Gaussian draw of
    noise_mv rms (cal_noise_mv, if given, for the slicers' own calibration: with their inputs
    shorted after the front end, only the slicer's own noise reaches them), a reading the
    majority of its 16 x words (slicer) or 32 x words (front end) decisions, ties low. Returns the
    largest and the 99.9th-percentile magnitudes of the slicers' and of the front end's residual
    offsets, and the fraction of dies whose front end is left above 10 mV."""
    rng = np.random.default_rng(seed)

    def rule(decide):
        return trim_walk(decide, 32, 64)[0]

    def p_one(x, sigma=noise_mv):
        return (1.0 if x > 0 else 0.0) if sigma == 0 else _phi(x / sigma)
    sc = noise_mv if cal_noise_mv is None else cal_noise_mv
    sl, fe = [], []
    for _ in range(int(dies)):
        thr = []
        for _s in range(2):
            o = rng.uniform(-40, 40)
            c = rule(lambda c: reading_high(
                rng.binomial(16 * words, p_one(-(o + (c - 32) * slicer_step_mv), sc)), words, 16))
            thr.append(o + (c - 32) * slicer_step_mv)
            sl.append(abs(thr[-1]))
        f0 = rng.uniform(-150, 150)

        def fe_out(c):
            return f0 - (c - 32) * fe_step_mv
        c = rule(lambda c: reading_high(
            sum(rng.binomial(16 * words, p_one(fe_out(c) - t)) for t in thr), words, 32))
        fe.append(abs(fe_out(c)))
    sl, fe = np.array(sl), np.array(fe)
    return {"slicer_worst_mv": float(sl.max()), "slicer_q999_mv": float(np.quantile(sl, 0.999)),
            "fe_worst_mv": float(fe.max()), "fe_q999_mv": float(np.quantile(fe, 0.999)),
            "fe_above_10mv": float(np.mean(fe > 10.0))}


def idle_live_before(t2, g, words):
    """The idle check that stood before (commit 44a03b0): t2 > 3/8 of its pairs and g below 1/8
    of its 31 x words triples, both over all the reading's words."""
    return 8 * t2 > 90 * words and 8 * g < 31 * words


def idle_tables(cals, noise_mv, edge_mv, seed, fe_step_mv, words, fe_range_mv=150.0,
                resid_mv=0.7):
    """Decisions of an idle line for the idle check's count (idle_mc): for each of `cals`
    calibrations, a front end whose offset at the slicer input is f0 - (code - 32) x fe_step_mv
    (f0 uniform in +-fe_range_mv) and four slicer thresholds, the data slicers' uniform in
    +-resid_mv (half a trim step: what the calibration leaves) and the edge slicers' edge_mv
    higher (each with its own +-resid_mv); every decision the offset plus a Gaussian draw of
    noise_mv rms against its slicer's threshold (data bit k from de for k even, do for k odd; edge
    bit k from ee, eo alike). Yields, a calibration at a time, (f0, thresholds, words) with words
    a (64, words) array of {e, d} as 64-bit integers (bit k of d at k, of e at 32 + k)."""
    if int(cals) != cals or cals < 1 or not noise_mv > 0:
        raise ValueError(f"idle_tables: cals {cals!r} and noise_mv {noise_mv!r}")
    rng = np.random.default_rng(seed)
    sl = np.arange(32) % 2
    fe_code = np.arange(64)
    for _ in range(int(cals)):
        f0 = rng.uniform(-fe_range_mv, fe_range_mv)
        thr = rng.uniform(-resid_mv, resid_mv, 4)
        thr[2:] += edge_mv
        fe = f0 - (fe_code - 32) * fe_step_mv                        # (64,)
        vd = fe[:, None, None] + rng.normal(0.0, noise_mv, (64, words, 32))
        ve = fe[:, None, None] + rng.normal(0.0, noise_mv, (64, words, 32))
        d = (vd > thr[sl]).astype(np.uint64)
        e = (ve > thr[2 + sl]).astype(np.uint64)
        sh = np.arange(32, dtype=np.uint64)
        packed = (np.sum(d << sh, axis=-1, dtype=np.uint64)
                  | np.sum(e << (sh + np.uint64(32)), axis=-1, dtype=np.uint64))
        yield f0, thr, packed


def idle_stats(t_s, v, noise_mv, words, aperture_ps, rj_ps, fe_mv=(-8.0, -4.0, 0.0, 4.0, 8.0),
               readings=4, seed=500):
    """The idle check's counts on live data: the behavioural lane (the bench's pulse, ideal
    tables, the bench's jitter and aperture, noise_mv rms) at every interpolator code and each
    front-end offset in fe_mv, `readings` readings of words words each, counted over their
    first words - 1 words as fe_cal counts them. Returns the smallest t2 fraction, the
    largest g fraction, the largest g / r, and the readings that the check finds live against
    all readings (now, and by the check before)."""
    from kascaderx.behav_lane import BehavLane
    ckd = [c * 125.0 / 64 for c in range(64)]
    cke = [(c * 125.0 / 64 + 31.25) % 125.0 for c in range(64)]
    iw = words - 1
    t2_min, g_max, ratio_max, live, live_before, n = 1.0, 0.0, 0.0, 0, 0, 0
    for code in range(64):
        for j, fe in enumerate(fe_mv):
            lane = BehavLane(t_s, v, ckd, cke, aperture_ps, rj_ps=rj_ps, noise_mv=noise_mv,
                             seed=seed + 64 * j + code, fe_table_mv=[fe] * 64)
            for _ in range(readings):
                dw = np.zeros((words, 32), int)
                ew = np.zeros((words, 32), int)
                for w in range(words):
                    for c in range(4):
                        d, e = lane.step(code)
                        dw[w, 8 * c:8 * c + 8] = d
                        ew[w, 8 * c:8 * c + 8] = e
                t2, g, r = idle_counts(dw, ew, iw)
                t2b, gb, _ = idle_counts(dw, ew, words)
                n += 1
                live += idle_live(t2, g, r, iw)
                live_before += idle_live_before(t2b, gb, words)
                t2_min = min(t2_min, t2 / (30 * iw))
                g_max = max(g_max, g / (31 * iw))
                ratio_max = max(ratio_max, g / r if r else float("inf"))
    return {"t2_min": t2_min, "g_max": g_max, "ratio_max": ratio_max, "live": live,
            "live_before": live_before, "readings": n}


def skew_tables(skew_ps, cke):
    """cke_b's table for a case whose cke_b lies skew_ps off cke + 62.5 ps (negative: early), on
    the edge clock's table cke (ps, modulo 125)."""
    if not abs(float(skew_ps)) < 31.25 or len(cke) != 64:
        raise ValueError(f"skew_tables: skew {skew_ps!r} ps and a 64-code table")
    return [(c + 62.5 + float(skew_ps)) % 125.0 for c in cke]


def skew_stats(t_s, v, noise_mv, aperture_ps, rj_ps, skews_ps=(-1.0, -0.5, 0.0, 0.5, 1.0),
               words=2000, seed=600):
    """The skew step's vote statistics on the behavioural lane (the bench's pulse, ideal tables,
    jitter, aperture and noise_mv): for each residual skew of cke_b (skew_tables), at the
    interpolator code where the votes of both edge slicers together change from early to late
    (the CDR's lock point, found over 160 words a code) and at the code after it, `words`
    words of skew_votes. Returns a list of dicts: skew_ps, code, mean and sd a word."""
    from kascaderx.behav_lane import BehavLane
    ckd = [c * 125.0 / 64 for c in range(64)]
    cke = [(c * 125.0 / 64 + 31.25) % 125.0 for c in range(64)]

    def run(ckeb, code, n, s):
        lane = BehavLane(t_s, v, ckd, cke, aperture_ps, rj_ps=rj_ps, seed=s, noise_mv=noise_mv,
                         cke_b_phase_ps=ckeb)
        d, e = [], []
        for _ in range(4 * n):
            a, b = lane.step(code)
            d.append(a)
            e.append(b)
        return np.array(d).reshape(n, 32), np.array(e).reshape(n, 32)
    out = []
    for sk in skews_ps:
        ckeb = skew_tables(sk, cke)
        tot = []
        for code in range(64):
            dw, ew = run(ckeb, code, 40, seed)
            dd, ee = dw.ravel(), ew.ravel()
            tot.append(int(np.sum(alexander_votes(dd, ee[:-1]))))
        lock = [c for c in range(64) if tot[c] > 0 and tot[(c + 1) % 64] <= 0]
        if not lock:
            raise runenv.SetupError(f"skew_stats: no lock point at a skew of {sk} ps")
        for code in (lock[0], (lock[0] + 1) % 64):
            dw, ew = run(ckeb, code, words + 1, seed + 1)
            x = skew_votes(dw, ew)
            out.append({"skew_ps": sk, "code": code, "mean": float(x.mean()),
                        "sd": float(x.std())})
    return out


def ideal_code(offset_mv, step_mv):
    """The trim code whose offset, offset_mv + (code - 32) step, is nearest 0 (within 0..63)."""
    codes = np.arange(64)
    return int(codes[np.argmin(np.abs(offset_mv + (codes - 32) * step_mv))])
