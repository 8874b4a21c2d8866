"""Slicer measurements: the offset search, the offset calibration rule, die k's draws of a lane
slicer, the slicer's bench circuit, and light(run, folder) for the link model.

The search and the calibration are plain functions of a decision function, so that the tests can
drive them with a fake slicer of known offset and step; on the transistors the decision function
is one ngspice session (pipe mode) kept open for a whole sample, which takes `alter` and `tran`
commands and keeps its netlist between them. The bench's searches (search_hinted) also read each
trial's regeneration waveform to place the next input close to the flip, so that fewer trials
close the same interval (docs/notes/slicer-bench-cost.md); the answer rests on decisions alone.

Definitions (the specification's section 4, "Figures: how each row is measured"):
  offset    the DC differential input in_p - in_n at which the slicer's decisions flip, found to
            0.1 mV, clock at 8 GHz, input common mode at the equaliser's output common mode.
  trim step the largest step between the offsets of adjacent trim codes, no mismatch (this
            sweep's offsets are found to SWEEP_RESOLUTION_MV, finer than 0.1 mV).
  range     the smaller of the two reaches |offset(0) - offset(32)| and |offset(63) - offset(32)|.
The calibration rule (the same as the logic's offset calibration and the link model's): with cal
high start at the zero-trim code 32 and read the decision q_p; if it is high the offset is below
zero, so step the code up by one, otherwise down by one; stop at the first code whose decision
differs from the previous code's: that code is the result. If the code would leave 0..63, or after
64 steps, the calibration has failed (time-out).
Mismatch (the specification, sections 2 and 8): sample k of the bench's 20-sample mismatch run
is die k, k = 1 .. 20, and carries die k's draws of the lane's slicer Xsde from the draw table
(kascaderx/mismatch.py), altered onto the bench's slicer Xs; die k's other slicers (Xsdo, Xsee,
Xseo) are measured the same way for the lane (kascaderx/die.py).
"""

from __future__ import annotations

import math
import pathlib
import re
import queue
import subprocess
import threading

import numpy as np

from kascaderx import cal_rules, measure, mismatch, runenv

ZERO_CODE = 32
N_CODES = 64
RESOLUTION_MV = 0.1
# The no-mismatch trim sweep is searched finer: a step is the difference of two offsets, so at
# 0.1 mV each step carries up to 0.1 mV of search error (7 % of a 1.45 mV step); at 0.01 mV, 0.01.
SWEEP_RESOLUTION_MV = 0.01
SAMPLES = 20                       # the mismatch run: sample k is die k, k = 1 .. 20
PERIOD = 125e-12
LATE_READ = 15e-12                 # the second read of a trial whose outputs were still settling
T_EDGE = 60e-12                    # the clock source's first rising vdd/2 crossing (bench_circuit)
READ_AT = 105e-12                  # a decision is read this long after its cycle's source edge
# A decision's transient ends this long after its last read (SlicerSim): the time steps up to the
# read are those of a longer run (the next breakpoint, the clock's corner at 302.5 ps, lies beyond
# it), so every decision and waveform is the same as with the 2 cycles run whole, for 15 ps less
# (docs/notes/slicer-bench-cost.md).
READ_TAIL = 5e-12
# Bench.make_nodesets: the periods of clocking from the operating point before the state that
# every transient starts from is taken, and where in the period (the clock is low there).
CLOCKED_PERIODS = 24
CLOCKED_PHASE_PS = 20.0
# The vectors that the sessions' transients keep (Bench.open: ngspice's `save`), every one that a
# SlicerSim reads: the outputs, the StrongARM's outputs (wave, resolves), the clock pin and the
# inputs (misc_job); the other nodes' waveforms are not stored.
SAVED = ("v(q_p)", "v(q_n)", "v(xs.so_p)", "v(xs.so_n)", "v(ck)", "v(in_p)", "v(in_n)")


class MeasureError(measure.MeasureError):
    """A figure that cannot be made: a failed run, a garbled output, a search that fails (a kind
    of the measurement code's one MeasureError, kascaderx/measure.py)."""


class NotAtRails(MeasureError):
    """The slicer's outputs were not at opposite rails when read."""


class CalTimeout(MeasureError):
    """The calibration rule left the code range or ran out of steps; last_code is the code it
    stopped at."""

    def __init__(self, msg, last_code):
        super().__init__(msg)
        self.last_code = last_code


# ------------------------------------------------------------------------------------------
# Search and calibration (pure functions of a decision function)

def search_offset(decide, lo_mv, hi_mv, resolution_mv=RESOLUTION_MV):
    """Offset (mV) of a slicer whose decide(v_mv) is True when in_p - in_n = v_mv lies above its
    offset. The window [lo_mv, hi_mv] must hold the offset: decide(lo) False and decide(hi) True
    are checked, and a window that does not hold it raises. Bisection until the interval is at
    most `resolution_mv`; returns the interval's middle, so the error is at most half of it."""
    if not hi_mv > lo_mv or resolution_mv <= 0:
        raise MeasureError(f"bad search window {lo_mv} .. {hi_mv} mV")
    if decide(lo_mv):
        raise MeasureError(f"offset below the search window ({lo_mv} mV decides high)")
    if not decide(hi_mv):
        raise MeasureError(f"offset above the search window ({hi_mv} mV decides low)")
    return _bisect(decide, float(lo_mv), float(hi_mv), resolution_mv)


def search_near(decide, guess_mv, half_mv, resolution_mv=RESOLUTION_MV, widen=4):
    """Offset (mV) searched around guess_mv: first a bisection of [guess - half, guess + half]
    without its ends (fewest decisions when the guess is good); if its decisions were all of one
    side, the offset may lie outside, and the search starts again with both ends checked, the
    window widened x4 each time (up to `widen` times) until it holds the offset. Returns the
    middle of the last interval, which is at most `resolution_mv` wide."""
    lo, hi = guess_mv - half_mv, guess_mv + half_mv
    seen = set()
    while hi - lo > resolution_mv:
        mid = 0.5 * (lo + hi)
        d = bool(decide(mid))
        seen.add(d)
        if d:
            hi = mid
        else:
            lo = mid
    if seen == {True, False}:
        return 0.5 * (lo + hi)
    half = float(half_mv)
    for _ in range(widen + 1):
        lo, hi = guess_mv - half, guess_mv + half
        if decide(lo) or not decide(hi):
            half *= 4
            continue
        return _bisect(decide, lo, hi, resolution_mv)
    raise MeasureError(f"offset not within {half / 4:.1f} mV of {guess_mv:.1f} mV")


X_LIN = 0.07                       # |x| (of the swing) below which the regeneration is still linear
X_PAIR = 0.3                       # |x| (of the swing) up to which two trials either side of the
                                   # flip are read on a die with mismatch: later times carry the
                                   # offset of the latch's own devices (X_LIN without mismatch)
HINTED_TRIALS = 8                  # trials placed by the estimate before plain bisection takes over


def pair_root(pair, x_pair=X_PAIR):
    """The input (mV) at which x would be zero, interpolated between two trials either side of
    the flip ((v_mv, wave), (v_mv, wave)) at the latest grid time at which neither |x| exceeds
    x_pair of the swing: the waveforms' early part follows the input pair alone, and the offset
    of the latch's own devices shows only as the regeneration grows. None if no such time."""
    (va, xa), (vb, xb) = pair
    xa, xb = np.asarray(xa, float), np.asarray(xb, float)
    if xa.shape != xb.shape:
        raise MeasureError("two trials' waveforms are not on the same grid")
    swing = max(float(np.max(np.abs(xa))), float(np.max(np.abs(xb))), 0.5)
    ok = (np.abs(xa) <= x_pair * swing) & (np.abs(xb) <= x_pair * swing) \
        & ((xb - xa) * (vb - va) > 0) & (np.abs(xb - xa) > 1e-6)
    idx = np.flatnonzero(ok)
    if not len(idx):
        return None
    k = idx[-1]
    return float(vb - xb[k] * (vb - va) / (xb[k] - xa[k]))


def regen_gain(pair):
    """dx/dv (V a mV) at each grid time from two trials ((v_mv, wave), (v_mv, wave)) at different
    inputs, NaN where either wave has left the linear range or the two do not differ; None when
    a wave is missing. The waves are x = so_n - so_p on one time grid (SlicerSim.trial)."""
    (va, xa), (vb, xb) = pair
    if xa is None or xb is None or va == vb:
        return None
    xa, xb = np.asarray(xa, float), np.asarray(xb, float)
    if xa.shape != xb.shape or xa.ndim != 1 or not (np.all(np.isfinite(xa)) and np.all(np.isfinite(xb))):
        raise MeasureError("a trial's waveform is garbled (not finite, or not on the common grid)")
    g = (xb - xa) / (vb - va)
    ok = (np.abs(xa) <= _xlin(xa)) & (np.abs(xb) <= _xlin(xb)) & (g > 0) & (np.abs(xb - xa) > 1e-7)
    return np.where(ok, g, np.nan)


def _xlin(x):
    # the waves are in volts; the linear range a fraction of the swing they end at
    swing = float(np.max(np.abs(x))) if len(x) else 0.0
    return X_LIN * max(swing, 0.5)


def estimate_offset(points, gain=None, x_pair=X_PAIR, nearest=False):
    """An estimate (mV) of the input at which the decisions flip, from trials `points` (lists of
    (v_mv, decision, wave)). With decisions on both sides: the root of x(v) between the two
    trials nearest the flip, at the latest grid time at which both are still in the linear part
    of the regeneration (x then proportional to v - offset). With decisions on one side only:
    from the trial nearest the flip and `gain` (dx/dv at each grid time), or without a gain by
    extrapolation from the two nearest. With `nearest` (and a gain): from one trial alone, the
    nearer to the flip of the two nearest on each side (the one whose own estimate lies closer
    to it), so that a far trial's waveform, whose linear part ends early, does not pull the
    estimate (the threshold sweep: sweep_job). None when the waves give nothing. Only a hint:
    the search's answer rests on decisions alone."""
    pts = [p for p in points if p[2] is not None]
    if not pts:
        return None
    low = sorted((p for p in pts if not p[1]), key=lambda p: p[0])
    high = sorted((p for p in pts if p[1]), key=lambda p: p[0])
    if nearest and gain is not None:
        got = [(abs(e - p[0]), e) for p in (low[-1:] + high[:1])
               for e in [_gain_estimate(p[0], p[2], gain)] if e is not None]
        if got:
            return min(got)[1]
    pair = None
    if low and high:
        e = pair_root([(low[-1][0], low[-1][2]), (high[0][0], high[0][2])], x_pair)
        if e is not None:
            return e
        pair = [low[-1], high[0]]
    elif gain is None and len(low) >= 2:
        pair = low[-2:]
    elif gain is None and len(high) >= 2:
        pair = high[:2]
    if pair is not None:
        g = regen_gain([(pair[0][0], pair[0][2]), (pair[1][0], pair[1][2])])
        idx = np.flatnonzero(np.isfinite(g)) if g is not None else []
        if len(idx):
            k = idx[-1]
            v, x = pair[1][0], np.asarray(pair[1][2], float)
            return float(v - x[k] / g[k])
        if low and high:
            return None
    if gain is None:
        return None
    v, _, x = (low[-1] if low else high[0])
    return _gain_estimate(v, x, gain)


def _gain_estimate(v, x, gain):
    """The flip estimated from one trial (input v mV, waveform x) and the gain dx/dv: v - x / g
    at the latest grid time at which x is still in the linear part; None if no such time."""
    x = np.asarray(x, float)
    gain = np.asarray(gain, float)
    if x.shape != gain.shape:
        raise MeasureError("a trial's waveform and the gain are not on the same grid")
    ok = np.isfinite(gain) & (gain > 0) & (np.abs(x) <= _xlin(x)) & (np.abs(x) > 1e-6)
    idx = np.flatnonzero(ok)
    if not len(idx):
        return None
    k = idx[-1]
    return float(v - x[k] / gain[k])


def search_hinted(trial, guess_mv, half_mv, resolution_mv=RESOLUTION_MV, widen=4, gain=None,
                  estimate=None, overshoot=0.0, x_pair=X_PAIR, nearest=False):
    """The offset (mV) as search_near defines it, in fewer decisions: trial(v_mv) returns
    (decision, wave), the decision True when v lies above the offset and the wave the read
    cycle's so_n - so_p on a fixed time grid (None if not known). Each next input is placed at
    +-0.45 x resolution about an estimate of the flip (estimate_offset: the regeneration's linear
    part, from the trials so far, or `estimate` before any), so that two decisions often close
    the interval; the estimate only places the trials. The answer is the middle of an interval at
    most `resolution_mv` wide whose lower end decided low and upper end high, as the bisection's.
    After HINTED_TRIALS placed trials without closing, plain bisection of the known interval.
    The offset must lie within half_mv x 4**widen of the guess (else MeasureError). `nearest`:
    the estimates from the trial nearest the flip alone (estimate_offset's `nearest`), and a
    bound up to 1.08 x resolution from the estimate is closed by one trial at 0.98 x resolution
    from that bound.
    Returns (offset_mv, info) with info {"trials": n, "gain": the gain from the last interval's
    ends (or the given one), "lo": lower end, "hi": upper end}."""
    if not half_mv > 0 or not resolution_mv > 0:
        raise MeasureError(f"bad search window {half_mv} mV or resolution {resolution_mv} mV")
    span = float(half_mv) * 4 ** widen
    wmin, wmax = guess_mv - span, guess_mv + span
    points = []                                  # (v, decision, wave)
    lo = hi = None                               # (v, wave) nearest the flip on each side
    r_in, r_max = 0.45 * resolution_mv, 0.98 * resolution_mv
    # with `nearest`, a bound within r_max + r_near of the estimate is closed by one trial at
    # r_max from it (the estimate from a trial that near is good to a few uV); a trial that
    # decides the other way than the estimate says only moves that bound
    r_near = 0.1 * resolution_mv
    n_hint = 0

    def run(v):
        nonlocal lo, hi
        if any(abs(v - p[0]) < 1e-12 for p in points):
            raise MeasureError(f"the search repeated the input {v} mV")
        d, w = trial(v)
        d = bool(d)
        if w is not None:
            w = np.asarray(w, float)
            if w.ndim != 1 or not len(w) or not np.all(np.isfinite(w)):
                raise MeasureError("a trial's waveform is garbled")
        points.append((v, d, w))
        if d and (hi is None or v < hi[0]):
            hi = (v, w)
        if not d and (lo is None or v > lo[0]):
            lo = (v, w)
        return d

    def clamp(v):
        return min(max(v, wmin), wmax)

    n_expand, n_behind = 0, [0, 0]
    while len(points) < 200:
        if lo is not None and hi is not None:
            if hi[0] <= lo[0]:
                raise MeasureError(f"decisions not monotonic in the input: {lo[0]:.4f} mV decides low, "
                                   f"{hi[0]:.4f} mV high")
            if hi[0] - lo[0] <= resolution_mv:
                break
        e = None
        if n_hint < HINTED_TRIALS:
            e = estimate_offset(points, gain, x_pair, nearest) if points else estimate
            if e is not None and not math.isfinite(e):
                e = None
            # an estimate at or behind a bound that decided (the waves' noise near the flip, or
            # a far trial's nonlinear waveform) is put just inside the bound, by steps that grow
            # x4 each time it happens again on that side
            if e is not None and hi is not None and e > hi[0]:
                e = hi[0] - r_max * 4 ** n_behind[1]
                n_behind[1] += 1
            elif e is not None and lo is not None and e < lo[0]:
                e = lo[0] + r_max * 4 ** n_behind[0]
                n_behind[0] += 1
            if e is not None and lo is not None and hi is not None and not lo[0] < e < hi[0]:
                e = 0.5 * (lo[0] + hi[0])
        if e is None:
            # no estimate: the old search's steps (its guess, then widening x4, then bisection)
            if lo is not None and hi is not None:
                v = 0.5 * (lo[0] + hi[0])
            elif not points:
                v = guess_mv
            else:
                step = float(half_mv) * 4 ** n_expand
                n_expand += 1
                if step > 2 * span:
                    break
                v = clamp(lo[0] + step) if lo is not None else clamp(hi[0] - step)
                if (lo is not None and v <= lo[0]) or (hi is not None and v >= hi[0]):
                    break
        else:
            n_hint += 1
            if lo is not None:
                e = max(e, lo[0])
            if hi is not None:
                e = min(e, hi[0])
            e = clamp(e)
            if lo is not None and e + r_in - lo[0] <= r_max:
                v = min(e + r_in, lo[0] + r_max)         # high here closes the interval
            elif hi is not None and hi[0] - (e - r_in) <= r_max:
                v = max(e - r_in, hi[0] - r_max)         # low here closes it
            elif nearest and lo is not None and lo[0] + r_max >= e + r_near:
                v = lo[0] + r_max                        # high here, within r_near, closes it
            elif nearest and hi is not None and hi[0] - r_max <= e - r_near:
                v = hi[0] - r_max
            elif lo is not None and hi is not None:
                # aim at the side the last trial did not reach; each time that fails again,
                # aim twice as far past the estimate (an estimate biased to one end)
                last_high = points[-1][1]
                same = 0
                while same < len(points) and points[-1 - same][1] == last_high:
                    same += 1
                m = r_in * 2 ** max(0, same - 1)
                v = e - m if last_high else e + m
                if not lo[0] < v < hi[0]:
                    v = 0.5 * (lo[0] + hi[0])
            elif lo is not None:
                # all decisions low so far: an estimate from one side misses the latch's own
                # offset, so it aims past the estimate by `overshoot` of the distance to go
                # (a quarter at least once one such estimate has fallen short)
                f = max(overshoot, 0.25) if len(points) >= 2 else overshoot
                v = e + r_in + f * (e - lo[0])
            elif hi is not None:
                f = max(overshoot, 0.25) if len(points) >= 2 else overshoot
                v = e - r_in - f * (hi[0] - e)
            else:
                v = e - r_in                              # the first trial, at the given estimate
            v = clamp(v)
            if any(abs(v - p[0]) < 1e-12 for p in points) or (lo is not None and v <= lo[0]) \
                    or (hi is not None and v >= hi[0]):
                n_hint = HINTED_TRIALS           # the estimate is stuck: the old steps from here
                continue
        run(v)
        # three placed trials in a row of one decision, each within a resolution of the last:
        # the estimate creeps; the old steps (bisection of the interval) from here
        if e is not None and len(points) >= 3 and len({p[1] for p in points[-3:]}) == 1 \
                and max(abs(points[-1][0] - points[-2][0]), abs(points[-2][0] - points[-3][0])) \
                <= resolution_mv:
            n_hint = HINTED_TRIALS
    if lo is None or hi is None or hi[0] - lo[0] > resolution_mv:
        raise MeasureError(f"offset not within {span:.1f} mV of {guess_mv:.1f} mV")
    g = regen_gain([lo, hi])
    if g is not None and gain is not None:
        g = np.where(np.isfinite(g), g, np.asarray(gain, float))
    return 0.5 * (lo[0] + hi[0]), {"trials": len(points), "gain": g if g is not None else gain,
                                   "lo": lo[0], "hi": hi[0]}


def _bisect(decide, lo, hi, resolution_mv):
    while hi - lo > resolution_mv:
        mid = 0.5 * (lo + hi)
        if decide(mid):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def calibrate(decide_at_code, start=ZERO_CODE, n_codes=N_CODES, max_steps=N_CODES):
    """The calibration rule (kascaderx/cal_rules.py trim_walk; rtl/offset_cal.sv) on
    decide_at_code(code) -> q_p (True high). Returns (code, trace) with trace the list of (code,
    decision) read; raises CalTimeout when the code would leave 0..n_codes-1 or after max_steps
    steps."""
    code, timed_out, steps, trace = cal_rules.trim_walk(decide_at_code, start, max_steps, n_codes)
    if timed_out and steps < max_steps:
        raise CalTimeout(f"calibration left the code range at code {code}", code)
    if timed_out:
        raise CalTimeout(f"calibration did not end within {max_steps} steps", code)
    return code, trace


def trim_figures(offsets_mv):
    """From the 64 offsets of a code sweep (code 0 first): (largest adjacent step, range), the
    range the smaller of the reaches of code 0 and code 63 from the zero-trim code."""
    off = np.asarray(offsets_mv, dtype=float)
    if off.shape != (N_CODES,) or not np.all(np.isfinite(off)):
        raise MeasureError(f"a trim sweep needs {N_CODES} finite offsets, got {off.shape}")
    steps = np.diff(off)
    if np.any(steps <= 0):
        bad = int(np.argmin(steps))
        raise MeasureError(f"trim sweep not monotonic: code {bad} to {bad + 1} steps {steps[bad]:.3f} mV")
    reach = min(abs(off[0] - off[ZERO_CODE]), abs(off[-1] - off[ZERO_CODE]))
    return float(np.max(steps)), float(reach)


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    v = [float(x) for x in values]
    if not v or not all(math.isfinite(x) for x in v):
        raise MeasureError("no finite values to take the worst of")
    return max(v, key=abs)


# ------------------------------------------------------------------------------------------
# Mismatch: die k's draws of one of the lane's slicers (kascaderx/mismatch.py)

LANE_SLICERS = {"de": "xsde.", "do": "xsdo.", "ee": "xsee.", "eo": "xseo."}
# The DFE mode's slicers (rx_lane's Xsne, Xsno, Xsxe): the -h slicers of the two halves and the
# error slicer; their draws exist once the lane holds them.
DFE_SLICERS = {"ne": "xsne.", "no": "xsno.", "xe": "xsxe."}
ALL_SLICERS = {**LANE_SLICERS, **DFE_SLICERS}
# The sign each slicer's threshold DAC is wired with (hs high: the code moves the threshold up):
# the +h slicers de, do and the error slicer xe high, the -h slicers ne, no low; the edge
# slicers' hs is high and their code 0.
H_SIGN = {"de": True, "do": True, "ee": True, "eo": True, "ne": False, "no": False, "xe": True}
BENCH_SLICER = "xs."               # the bench's slicer instance Xs


def subckt_text(netlist_text, name):
    """The lines of subcircuit `name` (.subckt to .ends) from a netlist's text."""
    lines = netlist_text.splitlines()
    out, inside = [], False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt") and low.split()[1:2] == [name.lower()]:
            inside = True
        if inside:
            out.append(line)
            if low.startswith(".ends"):
                return out
    raise MeasureError(f"subcircuit {name} not found (or not ended) in the netlist")


def slicer_draws(netlist_text, die, slicer="de", table=None):
    """Die `die`'s draws (V) of the lane's slicer `slicer` (de, do, ee or eo: rx_lane's Xsde,
    Xsdo, Xsee, Xseo) renamed onto the bench's slicer Xs: {"xs.<device>": delvtrand}.
    `table` is die `die`'s whole draw table when the caller has it (mismatch.draws(die)).
    The devices must be those of subcircuit `slicer` in the bench's netlist, one for one: a
    netlist whose slicer differs from the draw table's raises."""
    if slicer not in ALL_SLICERS:
        raise MeasureError(f"no lane slicer {slicer!r} (one of {', '.join(ALL_SLICERS)})")
    try:
        table = mismatch.draws(die) if table is None else table
        got = mismatch.subset(table, ALL_SLICERS[slicer], BENCH_SLICER)
    except mismatch.MeasureError as exc:
        raise MeasureError(str(exc)) from exc
    want = set()
    for line in subckt_text(netlist_text, "slicer"):
        st = line.strip()
        if st[:1].upper() == "N":
            if "delvtrand" in st.lower():
                raise MeasureError(f"device already carries delvtrand: {st}")
            want.add(BENCH_SLICER + st.split()[0].lower())
    if set(got) != want:
        raise MeasureError("the bench's slicer and the draw table's differ: "
                           f"only in the netlist {sorted(want - set(got))[:5]}, "
                           f"only in the table {sorted(set(got) - want)[:5]}")
    return got


def bias_draws(table):
    """A die's draws of bias_gen (rx_lane's Xbias, the same instance name in the slicer bench's
    deck): {"xbias.<device>": delvtrand}. A table without them raises."""
    try:
        return mismatch.subset(table, "xbias.", "xbias.")
    except mismatch.MeasureError as exc:
        raise MeasureError(str(exc)) from exc


# ------------------------------------------------------------------------------------------
# The bench circuit and an ngspice session on it

def bits_of(code, width=6):
    return [(code >> k) & 1 for k in range(width)]


def bias_diode_units(netlist_text):
    """The units of the slicer's bias diode Nib (its m), read from the netlist, so that the
    bench's stand-ins for the other slicers' bias diodes on bias_gen's other legs match it."""
    for line in subckt_text(netlist_text, "slicer"):
        if line.split()[:1] == ["Nib"]:
            m = re.search(r"\bm=(\d+)", line)
            return int(m.group(1)) if m else 1
    raise MeasureError("the slicer has no bias diode Nib")


def cal_switch_standins(netlist_text, copies=3):
    """Lines for `copies` stand-ins of the slicer's calibration switch (its Ncal_sn and Ncal_sp
    lines, as the netlist has them, times `copies`) across the bench's input net, their gates on
    the bench's cal and calb_x: the lane's other slicers' switches, which share the cal line."""
    out = []
    for line in subckt_text(netlist_text, "slicer"):
        parts = line.split()
        if parts[:1] in (["Ncal_sn"], ["Ncal_sp"]):
            if parts[1:4] not in (["in_p", "cal", "in_n"], ["in_p", "calb", "in_n"]):
                raise MeasureError(f"calibration switch not as expected: {line}")
            gate = "cal" if parts[2] == "cal" else "calb_x"
            rest = [p for p in parts[5:] if not p.startswith("m=")]
            out.append(" ".join([parts[0] + "_x", "in_p", gate, "in_n", parts[4]] + rest + [f"m={copies}"]))
    if len(out) != 2:
        raise MeasureError("the slicer's calibration switch (Ncal_sn, Ncal_sp) was not found")
    return out


def other_slicer_legs(units, supply="vdd"):
    """bias_gen's four other slicer legs (the lane's do, ee, eo and dfe_bias's, b_sdo .. b_sdf),
    each into a stand-in of one slicer's bias diode (`units` of the cell's Nib over Nib_s), with
    its 3.5 fF wire; the bench's slicer takes the first leg (de's) on ib."""
    out = []
    for n in ("sdo", "see", "seo", "sdf"):
        out += [f"Nld_{n} b_{n} b_{n} b_{n}_e 0 nmos_lvt l=80n nfin=1 m={units}",
                f"Nld_{n}s b_{n}_e {supply} 0 0 nmos_lvt l=20n nfin=1 m={units}",
                f"Cw_b_{n} b_{n} 0 3.5f"]
    return out


def bench_circuit(run, vcm, slicer="slicer", code=ZERO_CODE, cal=0, extra=(), diode_units=38,
                  cal_standins=(), h_code=0, hs=1):
    """Deck lines (after runenv.deck_head) of one slicer as in the lane: clock from a 100 Ohm,
    15 ps-edge 8 GHz source through a clk_buf onto the lane's 3 fF clock wire; input from DC
    sources through the equaliser's output resistance, 2 kOhm x rfac a side, onto the equaliser
    output and slicer net wires (0.85 + 1.5 fF a side, x wsens: levels/rx_frontend.sp, rx_lane.sp); q_p into a dff's d pin (the
    demultiplexer's first flip-flop, clocked on the falling edge as there) with the lane's 0.5 fF
    wire, q_n with 0.2 fF; ib from bias_gen's first slicer leg (the lane's ib_sde; its reference
    20 uA from an ideal source with 1 MOhm across it) on the lane's 3.5 fF wire, its four other
    slicer legs each into a stand-in of a slicer's bias diode (`diode_units`, other_slicer_legs),
    bias_gen's other outputs into 4-fin diodes;
    `cal_standins`, the three other slicers' calibration switches on the input net; cal and the
    trim bits from ideal levels through 1 kOhm with 2 fF of wire, and so are the threshold DAC's
    code h_0..h_5 (`h_code`, 0 unless given) and its sign hs (`hs`, high unless given: the
    data slicer de's). Source rising edge (50 %) at 60 ps + k x 125 ps."""
    L = [runenv.wsens_param(run),
         "Vdds vdds 0 {vdd}", "Vddb vddb 0 {vdd}",
         "Vckg ckg 0 pulse(0 {vdd} 52.5p 15p 15p 47.5p 125p)", "Rckg ckg ckin 100",
         "Xcb ckin ck vddb 0 clk_buf", "Cw_ck ck 0 3f",
         "Vckl cklg 0 pulse({vdd} 0 52.5p 15p 15p 47.5p 125p)", "Rckl cklg ckl 100",
         f"Vsp sp0 0 {vcm}", f"Vsn sn0 0 {vcm}",
         "Vstp sp sp0 pulse(0 0 1n 5p 5p 1n 2n)", "Vstn sn sn0 pulse(0 0 1n 5p 5p 1n 2n)",
         "Rsp sp in_p {2000*rfac}", "Rsn sn in_n {2000*rfac}",
         "Cw_in_p in_p 0 {2.35f*wsens}", "Cw_in_n in_n 0 {2.35f*wsens}",
         "Iref vddb iref 20u", "Rref vddb iref 1meg",
         "Xbias iref b_ls b_eq1 b_eq2 ib b_sdo b_see b_seo b_sdf b_pid b_pie vddb 0 bias_gen",
         "Nld_ls b_ls b_ls 0 0 nmos_lvt l=20n nfin=4", "Nld_eq1 b_eq1 b_eq1 0 0 nmos_lvt l=20n nfin=4",
         "Nld_eq2 b_eq2 b_eq2 0 0 nmos_lvt l=20n nfin=4", "Nld_pid b_pid b_pid 0 0 nmos_lvt l=20n nfin=4",
         "Nld_pie b_pie b_pie 0 0 nmos_lvt l=20n nfin=4",
         *other_slicer_legs(diode_units, "vddb"),
         "Cw_ib ib 0 3.5f",
         f"Vcal cal_s 0 {'{vdd}' if cal else 0}", "Rcal cal_s cal 1k", "Cw_cal cal 0 2f",
         f"Vcalb calb_s 0 {0 if cal else '{vdd}'}", "Rcalb calb_s calb_x 1k", "Cw_calb calb_x 0 0.5f"]
    L += list(cal_standins)
    for k, b in enumerate(bits_of(code)):
        L += [f"Vt{k} t{k}_s 0 {'{vdd}' if b else 0}", f"Rt{k} t{k}_s t_{k} 1k", f"Cw_t{k} t_{k} 0 2f"]
    for k, b in enumerate(bits_of(h_code)):
        L += [f"Vh{k} h{k}_s 0 {'{vdd}' if b else 0}", f"Rh{k} h{k}_s h_{k} 1k", f"Cw_h{k} h_{k} 0 2f"]
    L += [f"Vhs hs_s 0 {'{vdd}' if hs else 0}", "Rhs hs_s hs 1k", "Cw_hs hs 0 2f"]
    L += [f"Xs in_p in_n ck cal t_0 t_1 t_2 t_3 t_4 t_5 h_0 h_1 h_2 h_3 h_4 h_5 hs q_p q_n ib vdds 0 {slicer}",
          "Cw_qp q_p 0 0.5f", "Cw_qn q_n 0 0.2f",
          "Xld q_p ckl qld vddb 0 dff", "Cw_qld qld 0 0.15f"]
    L += list(extra)
    return L


ERROR_WORDS = ("error", "timestep too small", "aborted", "no convergence", "not found",
               "no such vector")


def op_nodes(text):
    """The node voltages of ngspice's `print all` after `op`: [(node, value text)] in its order,
    `v(...)` unwrapped, branch currents (names with '#') left out."""
    out = []
    for m in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        n = m.group(1)
        if "#" in n:
            continue
        out.append((n[2:-1] if n.startswith("v(") else n, m.group(2)))
    return out


def check_output(text, where=""):
    """Raise MeasureError on any ngspice error line in `text`."""
    for ln in text.splitlines():
        low = ln.lower()
        if any(w in low for w in ERROR_WORDS) and "no error" not in low:
            raise MeasureError(f"ngspice: {ln.strip()} ({where})")


def parse_values(text, names):
    """The values of `names` from ngspice's `print` output (lines `name = number`); raises when
    one is missing or is not a number."""
    got = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", ln)
        if m:
            try:
                got[m.group(1).lower()] = float(m.group(2))
            except ValueError as exc:
                raise MeasureError(f"not a number: {ln.strip()!r}") from exc
    out = []
    for n in names:
        if n.lower() not in got:
            raise MeasureError(f"ngspice printed no value for {n} in: {text[-300:]!r}")
        if not math.isfinite(got[n.lower()]):
            raise MeasureError(f"{n} is not finite")
        out.append(got[n.lower()])
    return out


WAVE_GRID_PS = np.arange(5.0, 60.01, 0.5)     # after the read cycle's rising source edge


def read_wave(path, edge_s):
    """The waveform ngspice's wrdata wrote to `path` (time, value), interpolated onto
    edge_s + WAVE_GRID_PS; raises on a missing, empty or garbled file or one that does not
    cover the grid."""
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"no readable waveform in {path}: {exc}") from exc
    if a.shape[0] < 10 or a.shape[1] < 2 or not np.all(np.isfinite(a[:, :2])):
        raise MeasureError(f"garbled waveform in {path} ({a.shape})")
    t, x = a[:, 0], a[:, 1]
    grid = edge_s + WAVE_GRID_PS * 1e-12
    if np.any(np.diff(t) < 0) or t[0] > grid[0] or t[-1] < grid[-1]:
        raise MeasureError(f"the waveform in {path} does not cover the read cycle")
    return np.interp(grid, t, x)


class Session:
    """One ngspice process in pipe mode on one deck: commands in, their output back. Raises
    MeasureError on an error line, on the process ending, or on output it cannot read."""

    SYNC = "@@SYNC@@"

    def __init__(self, deck, run, log, timeout=600):
        self.deck = pathlib.Path(deck).resolve()
        self.log = open(log, "w", buffering=1)
        self.timeout = timeout
        self.proc = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=self.deck.parent,
                                     env=run.env, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._reader, daemon=True).start()
        self.cmd(f"set mk={self.SYNC}")
        self.cmd("set noaskquit")

    def cmd(self, text):
        self.log.write(f">>> {text}\n")
        self.proc.stdin.write(text + "\necho $mk\n")
        self.proc.stdin.flush()
        out = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout)
            except queue.Empty as exc:
                raise MeasureError(f"ngspice did not answer '{text}' ({self.deck})") from exc
            if line is None:
                raise MeasureError(f"ngspice ended on '{text}' ({self.deck})")
            self.log.write(line)
            if line.strip() == self.SYNC:
                break
            out.append(line)
        text_out = "".join(out)
        if not text.startswith("set mk"):
            check_output(text_out, f"on '{text}', {self.deck}")
        return text_out

    def _reader(self):
        for line in self.proc.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def values(self, names):
        """Print scalar vectors `names` and return them as floats; raises on a missing one."""
        return parse_values(self.cmd("print " + " ".join(names)), names)

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(30)
        except Exception:
            self.proc.kill()
        self.log.close()


class SlicerSim:
    """Decisions of one slicer in a Session: set the input, the code and cal, run a short
    transient of `cycles` clock periods from the precharge state (see Bench), ending READ_TAIL
    after its last read, and read q_p and q_n READ_AT (105 ps) after each of the last `read`
    rising source edges (the trim bias settles within the
    first cycle: see the cell's header and benches/design/slicer_settle.py). decide() returns True when q_p is high on most of
    them; an output off its rails, a run that stops short or a missing value raises."""

    def __init__(self, session, run, vcm, cycles=2, read=1, tstep="0.5p", tmax="2p", uic=True):
        self.s, self.vcm, self.vdd, self.uic = session, vcm, run.vdd, uic
        self.cycles, self.read, self.tstep, self.tmax = cycles, read, tstep, tmax
        self.tstop = T_EDGE + (cycles - 1) * PERIOD + READ_AT + READ_TAIL
        self.trials = 0
        self.code = None
        self.cal = None
        self.h_code = 0            # the deck's own levels (bench_circuit): code 0, hs high
        self.hs = True

    def set_code(self, code):
        if code == self.code:
            return
        for k, b in enumerate(bits_of(code)):
            self.s.cmd(f"alter vt{k} dc = {self.vdd if b else 0}")
        self.code = code

    def set_h(self, code, hs=None):
        """The threshold DAC's code (0..63) and, where given, its sign hs (True high: up)."""
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < N_CODES:
            raise MeasureError(f"threshold code {code!r} is not 0..63")
        if code != self.h_code:
            for k, b in enumerate(bits_of(int(code))):
                self.s.cmd(f"alter vh{k} dc = {self.vdd if b else 0}")
            self.h_code = int(code)
        if hs is not None and bool(hs) != self.hs:
            self.s.cmd(f"alter vhs dc = {self.vdd if hs else 0}")
            self.hs = bool(hs)

    def set_cal(self, cal):
        if cal == self.cal:
            return
        self.s.cmd(f"alter vcal dc = {self.vdd if cal else 0}")
        self.s.cmd(f"alter vcalb dc = {0 if cal else self.vdd}")
        self.cal = cal

    def set_input(self, v_mv):
        self.s.cmd(f"alter vsp dc = {self.vcm + 0.5e-3 * v_mv:.9f}")
        self.s.cmd(f"alter vsn dc = {self.vcm - 0.5e-3 * v_mv:.9f}")

    def run_tran(self):
        self.s.cmd("destroy all")
        self.s.cmd(f"tran {self.tstep} {self.tstop:.6e} 0 {self.tmax}" + (" uic" if self.uic else ""))
        self.trials += 1
        (tend,) = self._tend()
        if tend < self.tstop * 0.999:
            raise MeasureError(f"transient stopped at {tend:.4e} s of {self.tstop:.4e} s")

    def _tend(self):
        self.s.cmd("let tend_ = time[length(time)-1]")
        return self.s.values(["tend_"])

    def decisions(self, late=0.0):
        """q_p high (True) or not, read `late` seconds after the usual 105 ps past each read
        cycle's rising source edge; NotAtRails when an output is off its rail there."""
        ups = []
        for k in range(self.cycles - self.read + 1, self.cycles + 1):
            t = T_EDGE + (k - 1) * PERIOD + READ_AT + late
            self.s.cmd(f"meas tran qp_{k} find v(q_p) at={t:.6e}")
            self.s.cmd(f"meas tran qn_{k} find v(q_n) at={t:.6e}")
            qp, qn = self.s.values([f"qp_{k}", f"qn_{k}"])
            if abs(qp - qn) < 0.8 * self.vdd:
                raise NotAtRails(f"outputs not at their rails: q_p {qp:.3f} V, q_n {qn:.3f} V")
            ups.append(qp > qn)
        return ups

    def decide(self, v_mv):
        """True when q_p is high on most read cycles. An input within a few hundredths of a mV
        of the offset can leave the latch still settling at the usual read (the slowest corner);
        such a trial is run again 15 ps longer and read 15 ps later, still before the next
        evaluation can reach the outputs (the next source edge plus the clock buffer and the
        clock-to-q delay); off the rails then too, it raises."""
        self.set_input(v_mv)
        self.run_tran()
        try:
            ups = self.decisions()
        except NotAtRails:
            tstop = self.tstop
            self.tstop = tstop + LATE_READ
            try:
                self.run_tran()
                ups = self.decisions(late=LATE_READ)
            finally:
                self.tstop = tstop
        return sum(ups) * 2 > len(ups)

    def decide_code(self, code, v_mv=0.0):
        self.set_code(code)
        return self.decide(v_mv)

    def trial(self, v_mv):
        """(decide(v_mv), wave()): the decision and the read cycle's regeneration."""
        d = self.decide(v_mv)
        return d, self.wave()

    def wave(self):
        """so_n - so_p (V) of the last transient at WAVE_GRID_PS after the read cycle's rising
        source edge (x > 0 where q_p goes high), the waveform that search_hinted reads its
        estimates from; a missing or garbled file raises."""
        path = pathlib.Path(self.s.deck).resolve().with_suffix(".wave")
        if path.exists():
            path.unlink()
        self.s.cmd(f"wrdata {runenv.spice_path(path)} v(xs.so_n)-v(xs.so_p)")
        return read_wave(path, T_EDGE + (self.cycles - 1) * PERIOD)

    # -- figures beyond the offset -----------------------------------------------------------

    def clock_edges(self):
        """Rising vdd/2 crossings of the slicer's clock pin in the last transient."""
        out = []
        for k in range(1, self.cycles + 1):
            self.s.cmd(f"meas tran tck_{k} when v(ck)={0.5 * self.vdd} rise={k}")
            out.append(self.s.values([f"tck_{k}"])[0])
        return out

    def resolves(self, v_mv):
        """True when, with a DC input v_mv, the StrongARM output that must fall (so_p when q_p
        is to go high) is at least vdd/2 below the other one half a clock period after each
        read cycle's rising clock edge, and the decision is the input's side of the offset
        `self.ref_mv`."""
        self.set_input(v_mv)
        self.run_tran()
        edges = self.clock_edges()
        want_up = v_mv > self.ref_mv
        for k in range(self.cycles - self.read + 1, self.cycles + 1):
            t = edges[k - 1] + 0.5 * PERIOD
            self.s.cmd(f"meas tran sop_{k} find v(xs.so_p) at={t:.6e}")
            self.s.cmd(f"meas tran son_{k} find v(xs.so_n) at={t:.6e}")
            sop, son = self.s.values([f"sop_{k}", f"son_{k}"])
            diff = son - sop if want_up else sop - son
            if diff < 0.5 * self.vdd:
                return False
        return True

    def sampling_instant(self, offset_mv, amp_mv=10.0, span_ps=(-45.0, 25.0), res_ps=0.25):
        """Aperture: the input steps from offset - amp to offset + amp (5 ps source edges, through
        the source resistance); the step's instant is searched until the decision of the second
        clock edge flips; returns (pin crossing - clock pin's rising vdd/2 crossing) in ps at
        that instant, the pin crossing being where in_p - in_n passes the offset."""
        self.set_input(offset_mv - amp_mv)
        self.run_tran()
        edges = self.clock_edges()
        t_edge = edges[1]

        def high_if_step_at(td):
            self.s.cmd(f"alter @vstp[pulse] = [ 0 {amp_mv * 1e-3:.6e} {td:.6e} 5p 5p 1n 2n ]")
            self.s.cmd(f"alter @vstn[pulse] = [ 0 {-amp_mv * 1e-3:.6e} {td:.6e} 5p 5p 1n 2n ]")
            self.run_tran()
            t = t_edge + 105e-12
            self.s.cmd(f"meas tran aqp find v(q_p) at={t:.6e}")
            self.s.cmd(f"meas tran aqn find v(q_n) at={t:.6e}")
            qp, qn = self.s.values(["aqp", "aqn"])
            if abs(qp - qn) < 0.8 * self.vdd:
                raise MeasureError(f"outputs not at their rails in the aperture run ({qp:.3f}, {qn:.3f} V)")
            return qp > qn

        lo = t_edge + span_ps[0] * 1e-12        # a step this early is sampled: decision high
        hi = t_edge + span_ps[1] * 1e-12        # a step this late is missed: decision low
        if not high_if_step_at(lo) or high_if_step_at(hi):
            raise MeasureError("the sampling instant lies outside the aperture search span")
        while hi - lo > res_ps * 1e-12:
            mid = 0.5 * (lo + hi)
            if high_if_step_at(mid):
                lo = mid
            else:
                hi = mid
        td = 0.5 * (lo + hi)
        high_if_step_at(td)
        self.s.cmd("let vdin_ = v(in_p) - v(in_n)")
        self.s.cmd(f"meas tran tpin when vdin_={offset_mv * 1e-3:.6e} rise=1")
        (t_pin,) = self.s.values(["tpin"])
        self.s.cmd("alter @vstp[pulse] = [ 0 0 1n 5p 5p 1n 2n ]")
        self.s.cmd("alter @vstn[pulse] = [ 0 0 1n 5p 5p 1n 2n ]")
        return (t_pin - t_edge) * 1e12

    def cal_residual(self, drive_mv=20.0):
        """With cal high and drive_mv across the sources (the equaliser's output resistance a
        side): the difference left across the slicer's inputs, as a % of drive_mv; the larger of
        its average over the last clock cycle and its value at the last rising clock edge."""
        self.set_cal(1)
        self.set_input(drive_mv)
        self.run_tran()
        edges = self.clock_edges()
        t1, t2 = edges[-2], edges[-1]
        self.s.cmd("let vdin_ = v(in_p) - v(in_n)")
        self.s.cmd(f"meas tran dav avg vdin_ from={t1:.6e} to={t2:.6e}")
        self.s.cmd(f"meas tran ded find vdin_ at={t2:.6e}")
        dav, ded = self.s.values(["dav", "ded"])
        self.set_cal(0)
        res = max(abs(dav), abs(ded)) / (drive_mv * 1e-3) * 100.0
        return res, ded * 1e3


# ------------------------------------------------------------------------------------------
# Decks and jobs

def frontend_cm(run, folder):
    """The equaliser's output common mode at this corner: operating point of bias_gen and
    rx_frontend (boost code 3 on both stages), its outputs on the lane's slicer-net wire."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "frontend_cm.sp"
    lines = runenv.deck_head(run, "equaliser output common mode", levels=["rx_frontend"])
    lines += [runenv.wsens_param(run), "Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Rref vdd iref 1meg",
              "Xbias iref b_ls b_eq1 b_eq2 b_sde b_sdo b_see b_seo b_sdf b_pid b_pie vdd 0 bias_gen",
              *[f"Nld_{n} b_{n} b_{n} 0 0 nmos_lvt l=20n nfin=1" for n in ("sde", "sdo", "see", "seo", "sdf")],
              "Nld_pid b_pid b_pid 0 0 nmos_lvt l=20n nfin=4",
              "Nld_pie b_pie b_pie 0 0 nmos_lvt l=20n nfin=4",
              "Vb0 b_0 0 {vdd}", "Vb1 b_1 0 {vdd}", "Vtf0 tf_lo 0 0",
              # the front end's offset trim at its zero-trim code 32 (tfe_5 high)
              "Xfe pad_p pad_n out_p out_n b_0 b_1 b_0 b_1 tf_lo tf_lo tf_lo tf_lo tf_lo b_1 "
              "b_ls b_eq1 b_eq2 vdd 0 rx_frontend",
              "Cw_out_p out_p 0 1.5f", "Cw_out_n out_n 0 1.5f",
              ".control", "op", "let cm = (v(out_p) + v(out_n)) / 2", "echo CM_RESULT $&cm", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    text = runenv.ngspice(deck, run, folder / "frontend_cm.log")
    m = re.search(r"^CM_RESULT\s+([-+0-9.eE]+)\s*$", text, re.M)
    if not m:
        raise MeasureError("no common mode in the front end's operating point")
    cm = float(m.group(1))
    if not 0.3 < cm < run.vdd:
        raise MeasureError(f"front end output common mode {cm:.3f} V is not plausible")
    return cm


class Bench:
    """One slicer bench deck (bench_circuit) in `folder`. make_nodesets() takes the operating
    point once (code 32, no input difference, ck low: the precharge state) and writes it into the
    deck as initial conditions; every transient then starts from it (tran ... uic) instead of
    solving its own operating point: the code's and the input's own nodes move to their values
    within picoseconds through their 1 kOhm and 2 kOhm sources, and the decisions are read from the
    second clock cycle on (benches/design/slicer_settle.py compares them with 40-cycle runs)."""

    def __init__(self, run, folder, vcm, nodesets=None):
        self.run, self.folder, self.vcm = run, pathlib.Path(folder), vcm
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist_text = pathlib.Path(run.netlist).read_text()
        self.units = bias_diode_units(self.netlist_text)
        self.nodesets = nodesets
        self.gain = None

    def lines(self):
        L = runenv.deck_head(self.run, "slicer bench") + bench_circuit(
            self.run, self.vcm, diode_units=self.units,
            cal_standins=cal_switch_standins(self.netlist_text))
        return L + list(self.nodesets or []) + [".end"]

    def open(self, name, save=True, **kw):
        """A session on the bench's deck and its SlicerSim; `save`: its transients keep only the
        vectors that a SlicerSim reads (SAVED)."""
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(self.lines()) + "\n")
        s = Session(deck, self.run, self.folder / f"{name}.log")
        if save:
            s.cmd("save " + " ".join(SAVED))
        return s, SlicerSim(s, self.run, self.vcm, **kw)

    def make_nodesets(self, kind="ic", clocked=CLOCKED_PERIODS):
        """The initial conditions every transient starts from (`.ic` a node): the operating
        point (code 32, no input difference, ck low), then, with `clocked` periods, the state
        after that many periods of clocking from it, taken CLOCKED_PHASE_PS after a period
        boundary, where the bench's clock is low (its source rises 52.5 ps after each boundary):
        the clocked steady state. Why not the operating point itself: the slicer's bias line is
        its own (one leg of bias_gen) and decoupled (cells/slicer.sp, Cdec, about a nanosecond
        with the diode), and its level under clocking, which sets the trim's unit current,
        differs from the operating point's by the rectified part of each evaluation's kick."""
        s, _ = self.open("nodeset", save=False)
        try:
            s.cmd("op")
            out = s.cmd("print all")
        finally:
            s.close()
        nodes = op_nodes(out)
        names, values = [n for n, _ in nodes], dict(nodes)
        if len(names) < 20:
            raise MeasureError(f"operating point printed only {len(names)} nodes")
        self.nodesets = [f".ic v({n})={values[n]}" for n in names]
        if clocked:
            values = self._clocked_state(names, clocked)
        self.nodesets = [f".{kind} v({n})={values[n]}" for n in names]
        return self.nodesets

    def _clocked_state(self, names, periods):
        """Every node's voltage after `periods` of clocking from the operating point's
        initial conditions, at CLOCKED_PHASE_PS past the last period boundary."""
        s, _ = self.open("clocked", save=False)
        t = periods * PERIOD + CLOCKED_PHASE_PS * 1e-12
        path = (self.folder / "clocked.txt").resolve()
        got = {}
        try:
            s.cmd(f"tran 0.5p {t:.6e} {t - 2e-12:.6e} 2p uic")
            for i in range(0, len(names), 40):
                chunk = names[i:i + 40]
                if path.exists():
                    path.unlink()
                s.cmd("wrdata " + runenv.spice_path(path) + " " + " ".join(f"v({n})" for n in chunk))
                try:
                    a = np.loadtxt(path, ndmin=2)
                except (OSError, ValueError) as exc:
                    raise MeasureError(f"no readable clocked state in {path}: {exc}") from exc
                if a.shape[1] < 2 * len(chunk) or not abs(a[-1, 0] - t) < 1e-15 * 1e3:
                    raise MeasureError(f"the clocked state in {path} is garbled ({a.shape})")
                for j, n in enumerate(chunk):
                    got[n] = f"{a[-1, 2 * j + 1]:.9g}"
        finally:
            s.close()
        return got

    def make_gain(self, dv_mv=1.0):
        """The regeneration's gain dx/dv at each grid time (regen_gain) from two trials at
        -+dv_mv, no mismatch, code 32, cal low, before any job starts, so that every session's
        first search can place its second trial from its first (the same for every session, so
        the trials each job runs do not depend on the order the jobs run in)."""
        s, sim = self.open("gain")
        try:
            sim.set_cal(0)
            sim.set_code(ZERO_CODE)
            a = sim.trial(-dv_mv)
            b = sim.trial(dv_mv)
        finally:
            s.close()
        if a[0] or not b[0]:
            raise MeasureError(f"the no-mismatch offset at code {ZERO_CODE} is beyond +-{dv_mv} mV")
        g = regen_gain([(-dv_mv, a[1]), (dv_mv, b[1])])
        if g is None or not np.any(np.isfinite(g)):
            raise MeasureError("no linear part in the regeneration of the gain trials")
        self.gain = g
        return g


def apply_draws(session, draws):
    """The draws ({"xs.<device>": V}) into the session's deck, one alter a device."""
    try:
        lines = mismatch.alter_lines(draws)
    except mismatch.MeasureError as exc:
        raise MeasureError(str(exc)) from exc
    for line in lines:
        session.cmd(line)


def trial_of(sim):
    """sim.trial, or for a simulator that gives decisions only, (decision, None)."""
    if hasattr(sim, "trial"):
        return sim.trial
    return lambda v: (sim.decide(v), None)


def raw_offset(sim, gain=None, overshoot=0.5):
    """The raw offset (mV) at the zero-trim code, cal low: the bench's search, to 0.1 mV, within
    +-256 mV of zero. Returns (offset, search info)."""
    sim.set_cal(0)
    sim.set_code(ZERO_CODE)
    return search_hinted(trial_of(sim), 0.0, 16.0, RESOLUTION_MV, widen=2, gain=gain,
                         overshoot=overshoot)


def die_job(bench, die, slicer="de", trimmed=True, table=None, step=False):
    """Die `die`'s slicer `slicer` (its draws from the table, onto the bench's Xs): raw offset at
    code 32, the calibration rule with cal high and no input difference, and (`trimmed`) the
    offset at the code found; with `step` (and `trimmed`) also the offset at the code the rule
    read before it (step_code; the next code towards 32 where the rule failed) and step_mv, the
    trim step between the two a code (the flip step, which bounds the rule's residual: at a
    carry of the trim's bits it is the difference of two groups of sources, each with its own
    draws, docs/notes/slicer-trim-carry-mismatch.md), and the offset at the code on the other
    side of the one found (lsb_code) and lsb_step_mv, the step between those two a code.
    `table`: die `die`'s draw table when the caller has it. The die's draws of bias_gen (rx_lane's
    xbias., the bench's Xbias) go in with the slicer's: the slicer's unit current is its own leg
    of bias_gen's branch 3, whose draws move it (bias_draws).
    Returns a dict (calibration failure noted, the code where the rule stopped kept)."""
    die = die_number(die)
    if table is None:
        try:
            table = mismatch.draws(die)
        except mismatch.MeasureError as exc:
            raise MeasureError(str(exc)) from exc
    draws = slicer_draws(bench.netlist_text, die, slicer, table)
    draws.update(bias_draws(table))
    s, sim = bench.open(f"die{die:02d}_{slicer}")
    trial = trial_of(sim)
    try:
        apply_draws(s, draws)
        raw, info = raw_offset(sim, getattr(bench, "gain", None), overshoot=0.5)
        gain = info["gain"]
        res = {"die": die, "slicer": slicer, "raw_mv": raw, "cal_failed": False}
        sim.set_cal(1)
        last = {}

        def decide_at_code(c):
            # the rule's decision at code c, cal high, no input difference; the last one's
            # waveform is kept as the trimmed search's first estimate
            sim.set_code(c)
            d, w = trial(0.0)
            last["point"] = (0.0, d, w)
            return d

        try:
            code, trace = calibrate(decide_at_code)
        except CalTimeout as exc:
            # the slicer is left at the code where the rule stopped (an end of the range)
            code = exc.last_code
            res.update(cal_failed=True, cal_error=str(exc))
            trace = None
        sim.set_cal(0)
        sim.set_code(code)
        res.update(code=code, cal_trace=trace)
        if trimmed:
            guess = estimate_offset([last["point"]], gain) if "point" in last else None
            res["trimmed_mv"], _ = search_hinted(trial, 0.0, 2.0 if not res["cal_failed"] else 16.0,
                                                 RESOLUTION_MV, widen=3, gain=gain, estimate=guess,
                                                 overshoot=0.5)
            if step:
                if trace is not None and len(trace) >= 2:
                    other = trace[-2][0]
                else:
                    other = code + 1 if code < ZERO_CODE else code - 1
                sim.set_code(other)
                # the trim's offset rises with the code (trim_figures): about a step a code
                # from the trimmed offset, searched as the bench's sweep searches a code
                near = res["trimmed_mv"] + (other - code) * STEP_GUESS_MV
                off, _ = search_hinted(trial, near, 1.0, RESOLUTION_MV, widen=3, gain=gain,
                                       overshoot=0.5)
                res["step_code"] = other
                res["step_code_mv"] = off
                res["step_mv"] = (res["trimmed_mv"] - off) / (code - other)
                # the code on the far side of the one found (at an end of the range, the one
                # beyond the flip's other code instead)
                ref_code, ref_mv = code, res["trimmed_mv"]
                far = code + (code - other)
                if not 0 <= far < N_CODES:
                    ref_code, ref_mv, far = other, off, other + (other - code)
                sim.set_code(far)
                near = ref_mv + (far - ref_code) * STEP_GUESS_MV
                off_far, _ = search_hinted(trial, near, 1.0, RESOLUTION_MV, widen=3, gain=gain,
                                           overshoot=0.5)
                res["lsb_code"] = far
                res["lsb_code_mv"] = off_far
                res["lsb_step_mv"] = (off_far - ref_mv) / (far - ref_code)
                # a step against the code (a weak bit at a carry) is the die's, carried as
                # measured: the trim table (die_trim_table) judges what the rule can trim
                for k, v in (("step_mv", res["step_mv"]), ("lsb_step_mv", res["lsb_step_mv"])):
                    if not math.isfinite(v):
                        raise MeasureError(f"die {die} slicer {slicer}: its {k} is not finite")
                sim.set_code(code)
        res["trials"] = sim.trials
        return res
    finally:
        s.close()


def die_number(die):
    """A die is a whole number of 1 or more (sample k of a mismatch run is die k)."""
    if isinstance(die, bool) or not isinstance(die, (int, np.integer)) or die < 1:
        raise MeasureError(f"a die is a whole number of 1 or more, not {die!r}")
    return int(die)


def _die_bench(run, folder, die):
    """Die `die`'s draws (mismatch.draws), the slicer bench in `folder` with its nodesets and gain
    run made, and the front end's common mode it runs at (frontend_cm), for the die's slicer
    runs."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        table = mismatch.draws(die)
    except mismatch.MeasureError as exc:
        raise MeasureError(str(exc)) from exc
    vcm = frontend_cm(run, folder)
    bench = Bench(run, folder, vcm)
    bench.make_nodesets()
    bench.make_gain()
    return table, bench, vcm


def die_slicers(run, folder, die, light=False):
    """Die `die`'s four slicers, each on the slicer bench with its own draws (rx_lane's Xsde,
    Xsdo, Xsee, Xseo onto the bench's Xs), four sessions side by side up to runenv.jobs(): for
    each, the raw input-referred offset at code 32 (the bench's search, to 0.1 mV) and the code
    that the calibration rule finds (a cross-check of the logic's training; cal_failed when it
    times out). Returns {"de": {...}, "do": ..., "ee": ..., "eo": ...}, each die_job's dict
    without the trimmed offset, and writes it to folder/die_slicers.json.

    With `light` (the link model of the die, in place of the matched slicer's light run), each
    also carries its trimmed offset at the rule's code and its trim step there (die_job with
    trimmed and step), and the two data slicers (de, do) each get misc_job at their own code with
    their own draws (sensitivity, aperture, the calibration short's residual); the result adds
    "light": die_light's figures."""
    import json
    die = die_number(die)
    folder = pathlib.Path(folder)
    table, bench, vcm = _die_bench(run, folder, die)
    got = run_jobs([(die_job, (bench, die, s, light, table, light)) for s in LANE_SLICERS])
    out = dict(zip(LANE_SLICERS, got))
    if light:
        misc = run_jobs([(misc_job, (bench, out[s]["trimmed_mv"], out[s]["code"],
                                     slicer_draws(bench.netlist_text, die, s, table), f"misc_{s}"))
                         for s in DATA_SLICERS])
        for s, m in zip(DATA_SLICERS, misc):
            out[s]["misc"] = m
        out["light"] = die_light(out)
    (folder / "die_slicers.json").write_text(json.dumps({"die": die, "corner": run.corner,
                                                         "vcm_v": vcm, "slicers": out}, indent=1))
    return out


DATA_SLICERS = ("de", "do")        # the data slicers: the voltage budget's decision
STEP_GUESS_MV = 1.4                # where the next code's offset is first sought (about the
                                   # trim step at every corner: the slicer bench's trim_step_mv)


def die_light(slicers):
    """The link model's slicer figures of a die (what light() gives for the matched slicer),
    from die_slicers(light=True)'s per-slicer results: trim_step_mv, the largest of the four
    slicers' steps beside their codes away from the flip (lsb_step_mv: the step the behavioural
    lane's trim takes, equal steps from the raw offset), flip_step_mv, the largest of their flip
    steps (step_mv, which can be a carry's); residual_offset_mv, the larger trimmed offset
    (magnitude) at the rule's code of the two data slicers, which the voltage budget's decision
    is (the lane replaces it with their offsets at its trained codes: die_budget);
    sensitivity_mv, the larger of theirs; aperture_ps, de's (the slicer on ckd, whose
    interpolator table the model places the instant with; do's beside it as aperture_do_ps). A
    slicer's own step may be against the code (a weak bit at a carry: die 5's de at ff); the
    largest of the four must still be a step up. A missing or non-finite figure raises."""
    try:
        flips = [float(slicers[s]["step_mv"]) for s in LANE_SLICERS]
        steps = [float(slicers[s]["lsb_step_mv"]) for s in LANE_SLICERS]
        res = [abs(float(slicers[s]["trimmed_mv"])) for s in DATA_SLICERS]
        sens = [float(slicers[s]["misc"]["sensitivity_mv"]) for s in DATA_SLICERS]
        ap = {s: float(slicers[s]["misc"]["aperture_ps"]) for s in DATA_SLICERS}
    except (KeyError, TypeError, ValueError) as exc:
        raise MeasureError(f"the die's slicer figures are incomplete ({exc!r})") from None
    vals = steps + flips + res + sens + list(ap.values())
    # a slicer's step may run against the code (measured so, carried in its trim table); the
    # largest of the four is the behavioural lane's trim step and must be a step up
    if (not all(math.isfinite(v) for v in vals) or max(steps) <= 0 or max(flips) <= 0
            or min(sens) <= 0):
        raise MeasureError(f"the die's slicer figures are not finite, or no step and no "
                           f"sensitivity is positive: {vals}")
    return {"trim_step_mv": max(steps), "flip_step_mv": max(flips), "residual_offset_mv": max(res),
            "sensitivity_mv": max(sens), "aperture_ps": ap["de"], "aperture_do_ps": ap["do"],
            "cal_residual_pct": max(float(slicers[s]["misc"]["cal_residual_pct"]) for s in DATA_SLICERS),
            "trimmed_mv": {s: float(slicers[s]["trimmed_mv"]) for s in LANE_SLICERS},
            "steps_mv": dict(zip(LANE_SLICERS, steps)),
            "codes": {s: int(slicers[s]["code"]) for s in LANE_SLICERS}}


def die_trim_table(points_mv, step_mv):
    """A slicer's trim table (64 offsets in mV, index = code) from the offsets measured at a few
    codes ({code: mV}, at least two): straight between the measured codes, each segment as
    measured (a step against the code included: a weak bit at a carry of the trim, as die 5's de
    at ff, +0.517 to +0.451 mV between codes 43 and 44, schematic, the slicer bench with the
    die's draws on commit 0d98b8b), and beyond the lowest and the highest
    on `step_mv` a code (the slicer's step away from the flip) where that is a step up, else on
    the measured codes' mean step (the highest code's offset less the lowest's, a code). What
    the behavioural lane trains on for a die's slicer: the codes the calibration rule reads
    about its flip are measured, so the lane's rule (rule_code: the first code whose decision
    differs, rtl/offset_cal.sv) stops where the transistors' rule does.

    Refused (MeasureError, one line): fewer than two points, a code outside 0..63, a value
    that is not a finite number, no step up to extend the table on, and a table the rule cannot
    trim (rule_code: from code 32 it never reaches the other sign within 0..63)."""
    try:
        pts = sorted((int(c), float(v)) for c, v in points_mv.items())
        step = float(step_mv)
    except (AttributeError, TypeError, ValueError) as exc:
        raise MeasureError(f"a trim table's points: {exc}") from None
    if len(pts) < 2 or any(not 0 <= c < N_CODES for c, _ in pts):
        raise MeasureError(f"a trim table needs two or more codes within 0..63, not {pts}")
    xs = np.array([c for c, _ in pts], float)
    ys = np.array([v for _, v in pts], float)
    if not np.all(np.isfinite(ys)) or not math.isfinite(step):
        raise MeasureError(f"a trim table's offsets or step are not finite: {pts}, {step}")
    if not step > 0:
        step = float((ys[-1] - ys[0]) / (xs[-1] - xs[0]))
    if not step > 0:
        raise MeasureError(f"a trim table's offsets fall from its lowest code to its highest "
                           f"and its step is not positive: no step to extend it on: {pts}")
    codes = np.arange(N_CODES, dtype=float)
    table = np.interp(codes, xs, ys)
    table = np.where(codes < xs[0], ys[0] + (codes - xs[0]) * step, table)
    table = np.where(codes > xs[-1], ys[-1] + (codes - xs[-1]) * step, table)
    table = [float(v) for v in table]
    rule_code(table)
    return table


def rule_code(table_mv, start=ZERO_CODE):
    """The code the calibration rule (calibrate; rtl/offset_cal.sv) finds on a trim table (64
    offsets, mV, index = code), each decision as the behavioural lane makes it with cal high and
    no noise: high when the offset is below 0. From `start` the rule steps the way of the first
    decision to the first code whose decision differs, steps against the code on the way
    included. A table on which the rule leaves 0..63 (it never crosses zero that way) cannot be
    trimmed, and raises MeasureError."""
    try:
        tab = None if isinstance(table_mv, (dict, str)) else np.asarray(table_mv, float).ravel()
    except (TypeError, ValueError):
        tab = None
    if tab is None or tab.size != N_CODES or not np.all(np.isfinite(tab)):
        raise MeasureError(f"a trim table needs {N_CODES} finite offsets")
    try:
        code, _ = calibrate(lambda c: bool(tab[c] < 0), start=start)
    except CalTimeout as exc:
        raise MeasureError(f"a trim table the rule cannot trim: from code {start} "
                           f"({tab[start]:+.2f} mV) it never crosses zero within 0..63 "
                           f"({tab[0]:+.2f} mV at code 0, {tab[-1]:+.2f} mV at 63)") from exc
    return code


def die_trim_tables(slicers):
    """The four slicers' trim tables (die_trim_table) from die_slicers(light=True)'s results:
    each from its offsets at code 32 (raw), at the rule's code (trimmed), at the code read before
    it and at the one beyond (step_code, lsb_code), as measured, on its own lsb step beyond
    where that is a step up. [de, do, ee, eo]. A slicer's table refused names the slicer."""
    if not isinstance(slicers, dict):
        raise MeasureError("the die's slicers for their trim tables: not a dict by slicer")
    out = []
    for s in LANE_SLICERS:
        r = slicers.get(s) or {}
        try:
            pts = {ZERO_CODE: r["raw_mv"], r["code"]: r["trimmed_mv"],
                   r["step_code"]: r["step_code_mv"], r["lsb_code"]: r["lsb_code_mv"]}
            step = r["lsb_step_mv"]
        except KeyError as exc:
            raise MeasureError(f"slicer {s}: no {exc} for its trim table") from None
        except TypeError:
            raise MeasureError(f"slicer {s}: its results are not a dict of figures") from None
        try:
            out.append(die_trim_table(pts, step))
        except MeasureError as exc:
            raise MeasureError(f"slicer {s}: {exc}") from None
    return out


def cal_shift_mv(r):
    """How far a die slicer's threshold with cal high (its inputs shorted by the calibration
    switch, where the rule reads it) sits from its measured offset with cal low (mV), as the
    rule's own decisions bound it: die_job's result r, its trace of (code, decision) read with
    cal high and its offsets measured with cal low at code 32, at the code read before the last
    and at the rule's code. A decision high says the threshold with cal high is below 0 there,
    low says above, so each bounds the shift on one side. 0 where 0 meets every bound (the
    offsets already have the decisions' signs); else the middle of the bounds, the shift with
    the most room on both sides (die 2's eo at ff, schematic, the slicer bench with the die's
    draws on commit 0d98b8b: +1.51 mV measured at code 48 where the rule read high, +2.82 at 49 where it read low, so
    the shift lies between -2.82 and -1.51 mV: -2.17). None where no shift meets them all (no
    trace, or decisions a constant shift cannot give)."""
    try:
        trace = r.get("cal_trace")
        pts = {ZERO_CODE: float(r["raw_mv"]), int(r["step_code"]): float(r["step_code_mv"]),
               int(r["code"]): float(r["trimmed_mv"])}
    except (AttributeError, KeyError, TypeError, ValueError) as exc:
        raise MeasureError(f"a slicer's rule and offsets for its cal shift: {exc!r}") from None
    if not trace:
        return None
    lo, hi = -math.inf, math.inf
    try:
        for c, d in trace:
            if int(c) in pts:
                if d:
                    hi = min(hi, -pts[int(c)])
                else:
                    lo = max(lo, -pts[int(c)])
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"a slicer's rule trace is garbled: {exc!r}") from None
    if not all(math.isfinite(v) for v in pts.values()) or not lo < hi:
        return None
    if lo < 0.0 < hi:
        return 0.0
    return 0.5 * (lo + hi)


def die_lane_slicers(slicers):
    """The behavioural lane's slicers for a die, from die_slicers(light=True)'s results, so that
    its calibration rule meets the transistors' and its operation the measured offsets: for
    each slicer its measured trim table (die_trim_tables, cal low) shifted by cal_shift_mv
    (the threshold the rule reads, cal high: the lane's slicer_tables_mv) and minus that shift as
    the offset the calibration does not see (uncal_offsets_mv, added in operation only), so
    that in operation the lane's threshold is the measured table. Returns {"tables_mv": [de,
    do, ee, eo], "uncal_offsets_mv": [...], "shift_mv": {slicer: mV or None}, "rule_codes":
    {slicer: the rule's code on the lane's table}, "codes": {slicer: the transistors' rule's
    code}}. A shift None (no constant shift gives the trace's decisions) is carried as 0, its
    rule's code then stated beside the transistors'."""
    tables = die_trim_tables(slicers)
    out = {"tables_mv": [], "uncal_offsets_mv": [], "shift_mv": {}, "rule_codes": {}, "codes": {}}
    for s, tb in zip(LANE_SLICERS, tables):
        shift = cal_shift_mv(slicers[s])
        d = shift or 0.0
        lane = [v + d for v in tb]
        try:
            out["rule_codes"][s] = rule_code(lane)
        except MeasureError as exc:
            raise MeasureError(f"slicer {s}: {exc}") from None
        out["tables_mv"].append(lane)
        out["uncal_offsets_mv"].append(-d)
        out["shift_mv"][s] = shift
        out["codes"][s] = int(slicers[s]["code"])
    return out


def die_slicer_offsets_at(run, folder, die, codes):
    """Die `die`'s slicers' input-referred offsets (mV, cal low, the bench's search to 0.1 mV) at
    the trim codes given ({"de": code, ...}, any of the four): the residual each keeps at the
    codes the lane runs with. One session a slicer, side by side up to runenv.jobs()."""
    die = die_number(die)
    bad = [s for s in codes if s not in LANE_SLICERS]
    if not codes or bad:
        raise MeasureError(f"slicers to read at their codes: {sorted(codes)} ({', '.join(LANE_SLICERS)})")
    for s, c in codes.items():
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c < N_CODES:
            raise MeasureError(f"slicer {s}: trim code {c!r} is not 0..63")
    folder = pathlib.Path(folder)
    table, bench, vcm = _die_bench(run, folder, die)

    def one(s, code):
        draws = slicer_draws(bench.netlist_text, die, s, table)
        sess, sim = bench.open(f"die{die:02d}_{s}_at{code}")
        try:
            apply_draws(sess, draws)
            sim.set_cal(0)
            sim.set_code(int(code))
            off, _ = search_hinted(trial_of(sim), 0.0, 2.0, RESOLUTION_MV, widen=3,
                                   gain=getattr(bench, "gain", None), overshoot=0.5)
            return off
        finally:
            sess.close()
    got = run_jobs([(one, (s, c)) for s, c in codes.items()])
    return dict(zip(codes, got))


def die_slicer_offsets(run, folder, die):
    """Die `die`'s four slicers' raw input-referred offsets (mV) at code 32:
    {"de": mV, "do": mV, "ee": mV, "eo": mV} (die_slicers; the codes the calibration rule finds
    are in its result and in folder/die_slicers.json)."""
    return {s: float(r["raw_mv"]) for s, r in die_slicers(run, folder, die).items()}


def _trailing_zeros(n):
    k = 0
    while n and not n & 1:
        n >>= 1
        k += 1
    return k


def h_guess(known, code):
    """Where the threshold sweep first tries code `code`'s offset, from the offsets `known`
    ({code: mV}) of the codes measured before it; None when it has nothing to go on (sweep_job
    then extrapolates). The codes are on a grid of stride d (the last code measured, code - d):
    the step into `code` turns on the same bits as the step into code - p, p = d x 2^(t + 1)
    with t the trailing zeros of code / d, so it is guessed as that step carried on by its
    change over p (2 s(code - p) - s(code - 2p), s(k) the step from k - d to k), or that step
    alone where only one of that kind is known. A step out of code 0 (the DAC's turn-on, design
    note "Slicer: the threshold DAC's first cut") is not used. Only a guess: every code is
    searched to the sweep's resolution from it. A known offset that is not finite raises."""
    for c, v in known.items():
        if not math.isfinite(float(v)):
            raise MeasureError(f"the threshold sweep's offset at code {c} is not finite")
    if not known:
        return None
    last = max(c for c in known if c < code) if any(c < code for c in known) else None
    if last is None:
        return None
    d = code - last
    if code % d:
        return None
    p = d * 2 ** (_trailing_zeros(code // d) + 1)

    def step(k):
        # the step from k - d to k, if both are known and k - d is not code 0
        if k - d >= d and k in known and k - d in known:
            return float(known[k]) - float(known[k - d])
        return None

    s1, s2 = step(code - p), step(code - 2 * p)
    if s1 is not None and s2 is not None:
        return float(known[last]) + 2 * s1 - s2
    if s1 is not None:
        return float(known[last]) + s1
    return None


def sweep_job(bench, codes, name, half_mv=0.3, resolution_mv=RESOLUTION_MV, placed=True,
              knob="trim", hs=True, draws=None):
    """Offsets (no mismatch unless `draws`, a die's slicer as slicer_draws gives it) at `codes`,
    in order, each searched near the straight-line guess through the two before it (its window
    `half_mv` a code of distance), to `resolution_mv` (the bench's sweep uses
    SWEEP_RESOLUTION_MV); placed: search_hinted, else the bisection (search_near) as before.
    knob "trim": the codes are trim codes (threshold DAC at code 0); "h": they are threshold DAC
    codes with sign `hs`, the trim at the zero-trim code 32, each code first tried at h_guess
    (the step of the same bits before it) where it has one, and its search's estimates taken
    from the trial nearest the flip (search_hinted's `nearest`): the same definition and
    resolution, fewer transients (docs/notes/slicer-threshold-sweep-cost.md)."""
    if knob not in ("trim", "h"):
        raise MeasureError(f"a sweep is of the trim or of the threshold DAC, not {knob!r}")
    s, sim = bench.open(name)
    trial = trial_of(sim)
    gain = getattr(bench, "gain", None)
    out = {}
    try:
        if draws:
            apply_draws(s, draws)
        sim.set_cal(0)
        if knob == "h":
            sim.set_code(ZERO_CODE)
            sim.set_h(0, hs)
            setter = sim.set_h
        else:
            setter = sim.set_code
        prev = []
        for c in codes:
            if len(prev) >= 2:
                (c1, o1), (c2, o2) = prev[-2], prev[-1]
                gap = abs(c - c2)               # 1 in a sweep of adjacent codes
                guess = o2 + (c - c2) * (o2 - o1) / (c2 - c1)
                half = half_mv * max(1, gap)
            elif prev:
                guess, half = prev[-1][1], 2.0
            else:
                guess, half = 0.0, 8.0
            if knob == "h" and placed:
                g = h_guess(dict(prev), c)
                if g is not None:
                    guess = g
            setter(c)
            # no mismatch: the latch's own part of the offset is nil, and the waveforms read at
            # the end of their linear part place the trials best (docs/notes/slicer-bench-cost.md)
            if placed:
                off, info = search_hinted(trial, guess, half, resolution_mv, widen=3, gain=gain,
                                          x_pair=X_LIN, nearest=knob == "h")
                gain = info["gain"]
            else:
                off = search_near(sim.decide, guess, half, resolution_mv, widen=3)
            out[c] = off
            prev.append((c, off))
        return {"offsets": out, "trials": sim.trials}
    finally:
        s.close()


def h_shifts(offsets_mv, sign):
    """The threshold DAC's table from the offsets measured at its codes ({code: mV}, code 0
    among them): [(code, offset(code) - offset(0))] by code. `sign` True (hs high) wants every
    shift at or above 0, False at or below: a shift of the other sign by more than the search's
    own spread (0.05 mV) says the DAC is wired the other way, and raises, as do a code outside
    0..63, a missing code 0 and a value that is not a finite number."""
    try:
        pts = sorted((int(c), float(v)) for c, v in dict(offsets_mv).items())
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"the threshold DAC's offsets: {exc}") from None
    if not pts or any(not 0 <= c < N_CODES for c, _ in pts) or pts[0][0] != 0:
        raise MeasureError(f"the threshold DAC's offsets need code 0 and codes within 0..63: "
                           f"{[c for c, _ in pts]}")
    if not all(math.isfinite(v) for _, v in pts):
        raise MeasureError("an offset of the threshold DAC is not finite")
    base = pts[0][1]
    out = [(c, v - base) for c, v in pts]
    bad = [(c, d) for c, d in out if (d < -0.05 if sign else d > 0.05)]
    if bad:
        raise MeasureError(f"the threshold moves the wrong way for hs {'high' if sign else 'low'}: "
                           f"code {bad[0][0]} shifts it {bad[0][1]:+.3f} mV")
    return out


def h_figures(table):
    """From the threshold DAC's table at all 64 codes (h_shifts' list, no mismatch): (the
    largest step between adjacent codes, the shift at code 63), both as magnitudes. A table
    that is not the 64 codes, or whose shift does not grow with the code, raises."""
    try:
        codes = [int(c) for c, _ in table]
        vals = np.array([float(v) for _, v in table])
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"a threshold table is garbled: {exc}") from None
    if codes != list(range(N_CODES)) or not np.all(np.isfinite(vals)):
        raise MeasureError(f"a threshold table needs the {N_CODES} codes in order, finite")
    mag = vals * (1.0 if vals[-1] >= 0 else -1.0)
    steps = np.diff(mag)
    if np.any(steps <= 0):
        bad = int(np.argmin(steps))
        raise MeasureError(f"threshold DAC not monotonic: code {bad} to {bad + 1} steps "
                           f"{steps[bad]:.3f} mV")
    return float(np.max(steps)), float(mag[-1])


# A subset of threshold codes for a cheaper table (h_table's codes): every fourth code and 63.
LANE_H_CODES = tuple(range(0, N_CODES, 4)) + (N_CODES - 1,)


def h_job(bench, slicer="de", codes=range(N_CODES), die=None, table=None,
          resolution_mv=SWEEP_RESOLUTION_MV, name=None, half_mv=0.3):
    """One slicer's threshold table on the slicer bench: the bench's sweep (sweep_job, knob
    "h") at `codes` in rising order, code 0 first (added where not given: the shifts are
    against it), trim at the zero-trim code 32, cal low, the sign as the slicer is wired
    (H_SIGN), with die `die`'s draws of that slicer (slicer_draws) where a die is given.
    Returns {"table": h_shifts' list at the codes asked, "offsets": {code: mV},
    "trials": n}."""
    if slicer not in H_SIGN:
        raise MeasureError(f"no slicer {slicer!r} (one of {', '.join(H_SIGN)})")
    try:
        given = list(codes)
    except TypeError:
        raise MeasureError(f"threshold codes: not a list of codes: {codes!r}") from None
    if not given or any(isinstance(c, bool) or not isinstance(c, (int, np.integer))
                        or not 0 <= c < N_CODES for c in given):
        raise MeasureError(f"threshold codes must be whole numbers within 0..63, not {given!r}")
    want = sorted({int(c) for c in given})
    draws = None
    if die is not None:
        draws = slicer_draws(bench.netlist_text, die_number(die), slicer, table)
    run_codes = want if want[0] == 0 else [0] + want
    tag = name or (f"h_{slicer}" + (f"_die{die:02d}" if die is not None else ""))
    got = sweep_job(bench, run_codes, tag, half_mv, resolution_mv, True, "h", H_SIGN[slicer], draws)
    tab = h_shifts(got["offsets"], H_SIGN[slicer])
    return {"table": [(c, v) for c, v in tab if c in want], "offsets": got["offsets"],
            "trials": got["trials"]}


def h_table(run, folder, slicer="de", die=None, codes=range(N_CODES), corner=None,
            resolution_mv=SWEEP_RESOLUTION_MV):
    """The threshold shift (mV, signed as the slicer's hs makes it: de, do, xe up, ne, no
    down) that the threshold DAC makes at each code of `codes` against code 0, the slicer
    alone as bench slicer runs it (bench_circuit at the corner's equaliser common mode, trim at
    code 32), by the bench's offset search to `resolution_mv` (0.01 mV, as its trim sweep),
    with die `die`'s draws of that slicer where a die is given (k = 1, 2, ...).
    Returns [(code, mV)] by code, code 0's entry 0 where code 0 is asked for; each code given
    is measured (no interpolation). `run` None: a run of its own for `corner` in `folder`;
    a run and a corner that differ raise. Cost: the 64 codes take 190 transients at tt and 198
    at ss (95.2 / 90.0 CPU s, this call on commit de8b6b7, schematic; 229 / 389 before h_guess
    and the nearest-trial estimates, docs/notes/slicer-threshold-sweep-cost.md), besides the
    bench's set-up (common mode, operating point, two gain trials). LANE_H_CODES is a measured
    subset of 17 codes (every fourth and 63) from which a model may pick a code; its searches
    start further from their offsets, so they take more transients a code."""
    if run is None:
        if not corner:
            raise MeasureError("a threshold table needs a run or a corner")
        run = runenv.standalone(corner, pathlib.Path(folder) / "run")
    elif corner is not None and corner != run.corner:
        raise MeasureError(f"the run is at corner {run.corner}, not {corner}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = _h_bench(run, folder)
    return h_job(bench, slicer, codes, die, None, resolution_mv)["table"]


def _h_bench(run, folder):
    bench = Bench(run, folder, frontend_cm(run, folder))
    bench.make_nodesets()
    bench.make_gain()
    return bench


def misc_job(bench, offset32_mv=None, code=ZERO_CODE, draws=None, name="misc"):
    """Sensitivity, aperture and the calibration residual at trim `code` (32), no mismatch unless
    `draws` (a die's slicer, slicer_draws' result) are given; the offset at that code searched
    here when not given (offset32_mv)."""
    s, sim = bench.open(name, cycles=3, read=2)
    sim.tstop = 60e-12 + 3 * PERIOD
    try:
        if draws:
            apply_draws(s, draws)
        sim.set_cal(0)
        sim.set_code(code)
        if offset32_mv is None:
            # the bisection as before: sensitivity and aperture are taken about this offset,
            # and their figures (of a few tens of uV for the sensitivity) move with its path
            offset32_mv = search_near(sim.decide, 0.0, 8.0, widen=2)
        sim.ref_mv = offset32_mv
        sens = []
        for sign in (1, -1):
            lo, hi = 0.001, 40.0                # geometric bisection on the margin
            if not sim.resolves(offset32_mv + sign * hi):
                raise MeasureError(f"the slicer does not resolve {hi} mV beyond its offset in its clock phase")
            while hi / lo > 1.05:
                mid = math.sqrt(lo * hi)
                if sim.resolves(offset32_mv + sign * mid):
                    hi = mid
                else:
                    lo = mid
            sens.append(hi)
        aperture = sim.sampling_instant(offset32_mv)
        sim.cycles, sim.read = 3, 2
        cal_pct, pins_mv = sim.cal_residual()
        return {"sensitivity_mv": max(sens), "sensitivity_pos_mv": sens[0],
                "sensitivity_neg_mv": sens[1], "aperture_ps": aperture,
                "cal_residual_pct": cal_pct, "cal_pins_mv": pins_mv, "offset32_mv": offset32_mv,
                "trials": sim.trials}
    finally:
        s.close()


def run_jobs(calls, workers=None):
    """Run (function, args) pairs side by side, up to runenv.jobs(); results in order; the first
    failure raises."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers or runenv.jobs()) as pool:
        futures = [pool.submit(f, *a) for f, a in calls]
        return [f.result() for f in futures]


def light(run, folder):
    """For the link model, at the run's corner: the trim step around the zero-trim code (codes 30
    to 34, bias at its clocked steady state), the residual the calibration leaves (one step),
    sensitivity, aperture and the calibration short's residual. About 100 trials."""
    folder = pathlib.Path(folder)
    vcm = frontend_cm(run, folder)
    bench = Bench(run, folder, vcm)
    bench.make_nodesets()
    # the bisection as before (placed=False): the link model reads these figures, and the
    # sensitivity is taken about the code-32 offset found here
    up, down = run_jobs([(sweep_job, (bench, [32, 33, 34], "light_up", 0.3, RESOLUTION_MV, False)),
                         (sweep_job, (bench, [32, 31, 30], "light_down", 0.3, RESOLUTION_MV, False))])
    m = misc_job(bench, up["offsets"][32])
    offs = dict(down["offsets"])
    offs.update(up["offsets"])
    codes = sorted(offs)
    steps = [offs[b] - offs[a] for a, b in zip(codes, codes[1:])]
    if min(steps) <= 0:
        raise MeasureError(f"trim not monotonic around code 32: {offs}")
    return {"trim_step_mv": max(steps), "residual_offset_mv": max(steps),
            "sensitivity_mv": m["sensitivity_mv"], "aperture_ps": m["aperture_ps"],
            "cal_residual_pct": m["cal_residual_pct"], "vcm_v": vcm,
            "offsets_mv": {str(c): offs[c] for c in codes}}


def main(argv=None):
    """`python -m kascaderx.slicer_meas --die K CORNER [FOLDER]`: die K's four slicers (raw
    offset at code 32 and the calibration rule's code), printed, with the CPU seconds."""
    import argparse
    import resource
    import sys
    ap = argparse.ArgumentParser(prog="python -m kascaderx.slicer_meas")
    ap.add_argument("--die", type=int, required=True)
    ap.add_argument("corner")
    ap.add_argument("folder", nargs="?")
    a = ap.parse_args(argv)
    folder = pathlib.Path(a.folder or runenv.ROOT / "build" / "slicer" / f"die{a.die}_{a.corner}")
    try:
        run = runenv.standalone(a.corner, folder)
        res = die_slicers(run, folder / "die_slicers", a.die)
    except (MeasureError, runenv.SetupError) as exc:
        print(f"die slicers failed: {exc}", file=sys.stderr)
        return 1
    ru_c, ru_s = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    for s, r in res.items():
        code = f"{r['code']}" + (" (calibration timed out)" if r["cal_failed"] else "")
        print(f"die {a.die} {a.corner} slicer {s}: raw offset {r['raw_mv']:+.2f} mV at code {ZERO_CODE}, "
              f"calibration rule's code {code}, {r['trials']} trials")
    print(f"cpu_s = {ru_c.ru_utime + ru_c.ru_stime + ru_s.ru_utime + ru_s.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main
    raise SystemExit(run_main("slicer", main))
