"""Measurements of the transistor lane: waveform reading, eye folding, bit alignment and
comparison, latency and energy. Each function implements one definition of the datasheet's
section "How each figure is measured"; each raises MeasureError on an input it cannot measure,
never returns a default.

Times are in seconds, voltages in volts. Sampled waveforms are (t, v) numpy arrays with t
strictly increasing (ngspice's own, uneven time points are fine: every reader interpolates).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

from kascaderx.errors import KascaderxError

UI = 62.5e-12  # one unit interval at 16 Gb/s


class MeasureError(KascaderxError, ValueError):
    """An input that the measurement cannot use: missing, garbled or too short."""


# --------------------------------------------------------------------------- waveforms

def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns (t, {name: v}) for the vectors listed in `names` (matched case-insensitively against
    the header). Raises MeasureError on a missing file, a missing vector, a non-numeric or
    non-finite value or a time axis that does not increase.
    """
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as exc:
        raise MeasureError(f"cannot read waveform file {path}: {exc}") from exc
    if not header or not rows:
        raise MeasureError(f"waveform file {path} is empty")
    cols = [h.lower() for h in header]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"waveform file {path} has a non-numeric row") from exc
    if data.ndim != 2 or data.shape[1] != len(cols):
        raise MeasureError(f"waveform file {path}: {data.shape} does not match its header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform file {path} holds a value that is not finite")
    t = data[:, 0]
    keep = np.concatenate(([True], np.diff(t) > 0))  # ngspice repeats a point at breakpoints
    t = t[keep]
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError(f"waveform file {path}: time does not increase")
    out = {}
    for name in names:
        key = name.lower()
        if key not in cols:
            raise MeasureError(f"waveform file {path} has no vector {name}")
        out[name] = data[keep, cols.index(key)]
    return t, out


def crossings(t, v, level, direction):
    """Times where v crosses `level`, linearly interpolated. direction: +1 rising, -1 falling."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    s = np.sign(np.asarray(v) - level) * direction
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# --------------------------------------------------------------------------- bits

def sample_streams(t, streams, launch_edges, vdd, settle=12e-12):
    """Read the bits of the stream outputs.

    `streams` is a list of arrays, stream k holding bits 8n+k for 8 streams (or 4n+k for any
    count). `launch_edges` are the stream clock's edges that launch the outputs (the lane passes
    ck2g's falling edges); each output is read just before the next launch edge (the end of its
    valid window, less `settle`, which must lie after the output has settled). Returns the
    interleaved bits as an array.
    """
    if len(launch_edges) < 2:
        raise MeasureError("fewer than two stream clock edges")
    nstr = len(streams)
    if nstr == 0:
        raise MeasureError("no streams")
    bits = []
    for e0, e1 in zip(launch_edges[:-1], launch_edges[1:]):
        ts = e1 - settle
        for v in streams:
            x = float(np.interp(ts, t, v))
            bits.append(1 if x > vdd / 2 else 0)
    return np.array(bits, dtype=int)


def align(received, sent, skip, min_bits, max_lag=127):
    """Find the bit offset L with received[i] == sent[i - L], over received bits from index
    `skip` on (the bits before it fall in the settling time).

    Returns (L, errors, compared): the offset, the bit errors over the compared window and the
    count of bits compared. L is searched over 0 <= L < max_lag (a PRBS7 repeats every 127 bits,
    so a longer search would find its period). A tie in errors is an undecided alignment and
    raises, as does a compared window shorter than `min_bits`.
    """
    r = np.asarray(received, dtype=int)
    s = np.asarray(sent, dtype=int)
    if skip < 0 or r.size - skip < min_bits:
        raise MeasureError(f"need at least {min_bits} bits after settling, have {r.size - skip}")
    trials = []
    for lag in range(0, max_lag):
        lo = max(skip, lag)
        hi = min(r.size, s.size + lag)
        if hi - lo < min_bits:
            continue
        err = int(np.count_nonzero(r[lo:hi] != s[lo - lag:hi - lag]))
        trials.append((err, lag, hi - lo, lo))
    if not trials:
        raise MeasureError("no alignment leaves enough bits to compare")
    trials.sort()
    err, lag, n, lo = trials[0]
    if len(trials) > 1 and trials[1][0] == err:
        raise MeasureError(f"alignment undecided: lags {lag} and {trials[1][1]} both give {err} errors")
    if lo != skip:
        raise MeasureError(f"lag {lag} leaves received bits {skip}..{lo - 1} with no bit sent")
    return lag, err, n


# --------------------------------------------------------------------------- eye

@dataclass
class Eye:
    height: float       # V, the largest over phase of (lowest one - highest zero)
    width_ui: float     # the longest span of phases with every one > 0 and every zero < 0
    best_phase: float   # s, phase of the largest height, from the fold's origin
    phases: np.ndarray  # s, the phase grid
    low_one: np.ndarray  # V, lowest one at each phase
    high_zero: np.ndarray  # V, highest zero at each phase


def fold_eye(t, v, bits, t_first, step=0.5e-12, ui=UI):
    """Fold the differential waveform v(t) at one UI over the bits `bits`.

    Bit j occupies [t_first + j*ui, t_first + (j+1)*ui). At each phase of a grid of `step` (at most
    0.5 ps), the lowest voltage of the ones less the highest of the zeros. The height is the
    largest over phase; the width the longest run of phases (taken round the UI, since the fold
    is periodic) over which every one lies above 0 V and every zero below it.
    """
    if step > 0.5e-12 + 1e-18:
        raise MeasureError("phase grid coarser than 0.5 ps")
    b = np.asarray(bits, dtype=int)
    if b.size < 8 or np.all(b == b[0]):
        raise MeasureError("the eye needs both ones and zeros")
    t_end = t_first + b.size * ui
    if t_first < t[0] or t_end > t[-1]:
        raise MeasureError("the folded window runs outside the waveform")
    nph = int(round(ui / step))
    phases = np.arange(nph) * (ui / nph)
    times = t_first + np.arange(b.size)[:, None] * ui + phases[None, :]
    vs = np.interp(times.ravel(), t, v).reshape(times.shape)
    ones = vs[b == 1]
    zeros = vs[b == 0]
    low_one = ones.min(axis=0)
    high_zero = zeros.max(axis=0)
    opening = low_one - high_zero
    k = int(np.argmax(opening))
    ok = (low_one > 0) & (high_zero < 0)
    if ok.all():
        width = nph
    else:
        # longest circular run of True
        roll = np.roll(ok, -int(np.argmin(ok)))  # start at a False
        width = run = 0
        for x in roll:
            run = run + 1 if x else 0
            width = max(width, run)
    return Eye(float(opening[k]), width / nph, float(phases[k]), phases, low_one, high_zero)


@dataclass
class DfeEye:
    height: float        # V, the smaller of the two subsets' largest openings (negative: shut)
    width_ui: float      # the smaller of the two subsets' widths
    after_one: Eye       # the subset whose previous bit is 1, about +h (Eye's fields as fold_eye's
    after_zero: Eye      # but height / width against the subset's threshold); after 0, about -h
    h: float             # V, the threshold offset the subsets were read against


def _subset_eye(vs, cur, th, phases, nph):
    """One subset's Eye about its threshold `th`: at each phase twice the smaller of (lowest one
    less th) and (th less highest zero); the height the largest over phase, the width the longest
    circular run of phases with every one above th and every zero below it."""
    ones, zeros = vs[cur == 1], vs[cur == 0]
    low_one, high_zero = ones.min(axis=0), zeros.max(axis=0)
    opening = 2.0 * np.minimum(low_one - th, th - high_zero)
    k = int(np.argmax(opening))
    ok = (low_one > th) & (high_zero < th)
    if ok.all():
        width = nph
    elif not ok.any():
        width = 0
    else:
        roll = np.roll(ok, -int(np.argmin(ok)))
        width = run = 0
        for x in roll:
            run = run + 1 if x else 0
            width = max(width, run)
    return Eye(float(opening[k]), width / nph, float(phases[k]), phases, low_one, high_zero)


def fold_dfe_eye(t, v, bits, t_first, h, step=0.5e-12, ui=UI):
    """The DFE mode's eye (specification, section 11, dfe.eye_height_mv and dfe.eye_width_ui):
    the differential waveform v(t) folded at one UI over `bits` (bit j in [t_first + j*ui,
    t_first + (j+1)*ui)) and split by the previous bit. Bit 0 serves only as bit 1's previous
    bit; bits 1.. are folded. The subset after a 1 is read about the threshold +h, the subset
    after a 0 about -h (h in V, signed as trained: positive where the first post-cursor is).
    For each subset, at each phase of a grid of `step` (at most 0.5 ps), twice the smaller of
    (lowest one less the threshold) and (the threshold less the highest zero): its height the
    largest over phase; its width the longest span of phases (round the UI) over which its ones
    all lie above the threshold and its zeros below. The eye is the smaller of the two subsets'
    heights (negative where a threshold lies outside its subset's eye) and of their widths.
    A subset without both ones and zeros, a window outside the waveform, a value that is not
    finite or a grid coarser than 0.5 ps raises MeasureError."""
    if step > 0.5e-12 + 1e-18:
        raise MeasureError("phase grid coarser than 0.5 ps")
    if not math.isfinite(float(h)):
        raise MeasureError(f"the DFE eye's threshold offset is not finite ({h!r})")
    b = np.asarray(bits, dtype=int)
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if b.size < 9:
        raise MeasureError("the DFE eye needs at least nine bits")
    if t.size != v.size or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the DFE eye's waveform is empty, of unequal length or not finite")
    t_end = t_first + b.size * ui
    if t_first + ui < t[0] or t_end > t[-1]:
        raise MeasureError("the folded window runs outside the waveform")
    prev, cur = b[:-1], b[1:]
    for p in (1, 0):
        sub = cur[prev == p]
        if sub.size == 0 or np.all(sub == sub[0]):
            raise MeasureError(f"the subset after a {p} needs both ones and zeros")
    nph = int(round(ui / step))
    phases = np.arange(nph) * (ui / nph)
    times = t_first + np.arange(1, b.size)[:, None] * ui + phases[None, :]
    vs = np.interp(times.ravel(), t, v).reshape(times.shape)
    one = _subset_eye(vs[prev == 1], cur[prev == 1], float(h), phases, nph)
    zero = _subset_eye(vs[prev == 0], cur[prev == 0], -float(h), phases, nph)
    return DfeEye(min(one.height, zero.height), min(one.width_ui, zero.width_ui), one, zero,
                  float(h))


def delay_by_correlation(t, v, bits, t_bit0, ui=UI, search=(0.0, 1e-9), step=0.25e-12):
    """Delay that best lines the waveform up with the ideal NRZ of `bits` launched with bit 0
    starting at t_bit0: the lag of the largest cross-correlation within `search`, the waveform
    read at 16 points a UI (so the correlation peaks where the edges line up)."""
    b = 2 * np.asarray(bits, dtype=float) - 1
    if b.size < 16:
        raise MeasureError("too few bits to correlate")
    sub = 16
    ref = np.repeat(b, sub)
    grid = t_bit0 + (np.arange(b.size * sub) + 0.5) * (ui / sub)
    best = None
    for lag in np.arange(search[0], search[1], step):
        tc = grid + lag
        m = (tc >= t[0]) & (tc <= t[-1])
        if m.sum() < 16 * sub:
            continue
        c = float(np.dot(np.interp(tc[m], t, v), ref[m])) / m.sum()
        if best is None or c > best[0]:
            best = (c, lag)
    if best is None or best[0] <= 0:
        raise MeasureError("no positive correlation with the bits sent")
    return float(best[1])


# --------------------------------------------------------------------------- latency

def latency(bit_centre_pad, out_events):
    """Largest latency over bits.

    `bit_centre_pad[i]`: time of the centre of bit i's UI at the receiver pad.
    `out_events[i]`: time the stream output holding bit i crosses vdd/2, or, where it holds the
    same level, the stream clock edge that launched it plus that output's clock-to-output delay.
    Returns the largest difference, in seconds. A latency that is not positive is garbled input.
    """
    a = np.asarray(bit_centre_pad, dtype=float)
    b = np.asarray(out_events, dtype=float)
    if a.size == 0 or a.size != b.size or not np.all(np.isfinite(b)):
        raise MeasureError("latency needs one output time per compared bit")
    lat = b - a
    if np.any(lat <= 0):
        raise MeasureError("an output event comes before its bit reached the pad")
    return float(lat.max())


def output_events(t, v, launch_edges, vdd, window=None):
    """For one stream output: for each launch edge, the vdd/2 crossing that follows it (before
    the next edge), or None where the output held its level. Returns (events, clk_to_q) where
    events[n] is the crossing time or, for a held level, edge + clk_to_q, and clk_to_q is the
    mean delay of this output's own crossings after their launch edges."""
    rise = crossings(t, v, vdd / 2, +1)
    fall = crossings(t, v, vdd / 2, -1)
    allx = np.sort(np.concatenate((rise, fall)))
    ev = []
    delays = []
    for e0, e1 in zip(launch_edges[:-1], launch_edges[1:]):
        x = allx[(allx > e0) & (allx <= e1)]
        if x.size > 1:
            raise MeasureError(f"output crosses vdd/2 {x.size} times in one stream clock cycle")
        if x.size == 1:
            ev.append(float(x[0]))
            delays.append(float(x[0] - e0))
        else:
            ev.append(None)
    if not delays:
        raise MeasureError("output never switches")
    tcq = float(np.mean(delays))
    events = np.array([e if e is not None else edge + tcq
                       for e, edge in zip(ev, launch_edges[:-1])])
    return events, tcq


# --------------------------------------------------------------------------- energy

def energy_per_bit(t, i_supply, vdd, t0, t1, rate=16e9):
    """Charge drawn from the supply between t0 and t1 (the source's current as ngspice gives it:
    negative while it delivers), times vdd, over the bits in the window."""
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError("energy window outside the waveform")
    m = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[m], [t1]))
    ii = np.interp(tt, t, i_supply)
    charge = -float(np.trapezoid(ii, tt))
    if charge <= 0:
        raise MeasureError("the supply delivered no charge: sign or probe wrong")
    nbits = (t1 - t0) * rate
    return charge * vdd / nbits


def whole_cycles(edges, t0, t1):
    """The first and last of `edges` inside [t0, t1]: a window of whole clock cycles."""
    e = np.asarray(edges)
    e = e[(e >= t0) & (e <= t1)]
    if e.size < 2:
        raise MeasureError("fewer than two clock edges in the window")
    return float(e[0]), float(e[-1])


# --------------------------------------------------------------------------- clock timing
# The timing of the lane's digital streams at the boundary to the synthesised logic: clock to
# output of the streams, the delay from one clock to another and the transition times, all read
# on the waveform at vdd/2 (delays) or at 20 % and 80 % of vdd (transitions).

def _wave(t, v, what):
    """t and v as float arrays of one length, at least two points, finite, t increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size < 2 or t.size != v.size:
        raise MeasureError(f"{what}: need t and v of one length, at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{what}: time does not increase")
    return t, v


def _edges(t, v, level, direction, what):
    e = crossings(t, v, level, direction)
    if e.size < 2:
        raise MeasureError(f"{what} has fewer than two {'rising' if direction > 0 else 'falling'} "
                           f"crossings of {level:.3f} V")
    return e


def clock_to_output(t, v_clk, v_out, vdd, clk_edge=-1, out_edge=0):
    """Clock-to-output delays of one output: for each cycle of the clock between two of its
    vdd/2 crossings in direction `clk_edge` (-1 falling, +1 rising), the output's vdd/2 crossing
    in that cycle, after the edge that opens it and no later than the next; its delay from the
    opening edge. `out_edge` keeps the output's crossings of either direction (0), or only its
    rising (+1) or falling (-1) ones. Cycles where the output holds are skipped; crossings before
    the first clock edge or after the last are outside every whole cycle and not counted.

    Returns the delays (s) in time order. Raises MeasureError on a clock with fewer than two
    edges, an output that never switches (in direction `out_edge`) inside a cycle, or one that
    crosses vdd/2 more than once in a cycle, in either direction (a glitch, or an output slower
    than the clock).
    """
    if clk_edge not in (1, -1) or out_edge not in (0, 1, -1):
        raise MeasureError("clk_edge must be +1 or -1, out_edge 0, +1 or -1")
    t, vc = _wave(t, v_clk, "clock")
    _, vo = _wave(t, v_out, "output")
    edges = _edges(t, vc, vdd / 2, clk_edge, "the clock")
    up = crossings(t, vo, vdd / 2, +1)
    down = crossings(t, vo, vdd / 2, -1)
    outx = np.concatenate((up, down))
    rising = np.concatenate((np.ones(up.size, bool), np.zeros(down.size, bool)))
    order = np.argsort(outx)
    outx, rising = outx[order], rising[order]
    # cycle k is (edges[k], edges[k+1]]: searchsorted(side='left') - 1 puts a crossing at
    # edges[k+1] itself in cycle k
    k = np.searchsorted(edges, outx, side="left") - 1
    inside = (k >= 0) & (k < edges.size - 1)
    outx, k, rising = outx[inside], k[inside], rising[inside]
    if np.any(np.diff(k) == 0):
        c = int(k[np.nonzero(np.diff(k) == 0)[0][0]])
        raise MeasureError(f"the output crosses vdd/2 more than once in the clock cycle "
                           f"from {edges[c]:.4e} s")
    if out_edge:
        keep = rising if out_edge > 0 else ~rising
        outx, k = outx[keep], k[keep]
    if outx.size == 0:
        raise MeasureError("the output never crosses vdd/2 inside a clock cycle"
                           + {0: "", 1: " rising", -1: " falling"}[out_edge])
    return outx - edges[k]


def edge_delay(t, v_ref, v_tgt, vdd, ref_edge=+1, tgt_edge=+1, ratio=None):
    """Delay from a reference clock's edge to a target clock's edge that follows it within the
    same reference cycle: for each cycle of the reference between two of its vdd/2 crossings in
    direction `ref_edge`, the target's vdd/2 crossing in direction `tgt_edge` in that cycle
    (after the opening edge, no later than the next), less the opening edge. Reference cycles
    with no target edge are skipped; target edges outside every whole reference cycle are not
    counted.

    With `ratio` (a whole number), the target must have exactly one such edge every `ratio`
    reference cycles over the whole run: consecutive target edges `ratio` cycles apart, and
    fewer than `ratio` whole cycles before the first and after the last (a divided clock).

    Returns the delays (s) in time order. Raises MeasureError on a reference with fewer than two
    edges, a target with no edge inside a cycle, two target edges in one cycle, or (with
    `ratio`) a target that does not divide the reference by `ratio`.
    """
    if ref_edge not in (1, -1) or tgt_edge not in (1, -1):
        raise MeasureError("ref_edge and tgt_edge must be +1 or -1")
    t, vr = _wave(t, v_ref, "reference clock")
    _, vt = _wave(t, v_tgt, "target clock")
    edges = _edges(t, vr, vdd / 2, ref_edge, "the reference clock")
    x = crossings(t, vt, vdd / 2, tgt_edge)
    k = np.searchsorted(edges, x, side="left") - 1
    inside = (k >= 0) & (k < edges.size - 1)
    x, k = x[inside], k[inside]
    if x.size == 0:
        raise MeasureError("the target clock has no edge inside a reference cycle")
    if np.any(np.diff(k) == 0):
        raise MeasureError("the target clock has two edges in one reference cycle")
    if ratio is not None:
        ncyc = edges.size - 1
        if not (isinstance(ratio, (int, np.integer)) and ratio >= 1):
            raise MeasureError(f"ratio {ratio!r} is not a whole number of cycles")
        if x.size < 2:
            raise MeasureError(f"one target edge in {ncyc} reference cycles: cannot check "
                               f"a ratio of {ratio}")
        gaps = np.diff(k)
        if np.any(gaps != ratio):
            raise MeasureError(f"target edges {sorted(set(int(g) for g in gaps))} reference "
                               f"cycles apart, not {ratio}")
        if k[0] >= ratio or (ncyc - 1 - k[-1]) >= ratio:
            raise MeasureError(f"{int(k[0])} whole reference cycles before the first target edge "
                               f"and {int(ncyc - 1 - k[-1])} after the last: a target edge is "
                               f"missing (at most {ratio - 1})")
    return x - edges[k]


def transition_times(t, v, vdd, lo=0.2, hi=0.8):
    """Rise and fall times between lo*vdd and hi*vdd (20-80 % of the rail by default).

    A rise is timed from the last upward crossing of lo*vdd to the first upward crossing of
    hi*vdd after it, and counts only if the waveform did not fall back below lo*vdd in between;
    a fall from the last downward crossing of hi*vdd to the next downward crossing of lo*vdd,
    likewise. Excursions that do not span both levels are not transitions.

    Returns (rise, fall), arrays of times (s) in time order; one of them is empty where the
    waveform switched only one way (a stream output that changed once). Raises MeasureError on
    a waveform with no full transition at all.
    """
    if not (0.0 < lo < hi < 1.0):
        raise MeasureError(f"levels {lo}, {hi} must satisfy 0 < lo < hi < 1")
    t, v = _wave(t, v, "waveform")
    vlo, vhi = lo * vdd, hi * vdd
    ev = [(x, "r_lo") for x in crossings(t, v, vlo, +1)] + [(x, "r_hi") for x in crossings(t, v, vhi, +1)]
    ev += [(x, "f_hi") for x in crossings(t, v, vhi, -1)] + [(x, "f_lo") for x in crossings(t, v, vlo, -1)]
    ev.sort()
    rise, fall = [], []
    left_low = left_high = None  # times the waveform last left the low / high band
    for x, kind in ev:
        if kind == "r_lo":
            left_low = x
        elif kind == "f_lo":
            if left_high is not None:
                fall.append(x - left_high)
            left_high = left_low = None
        elif kind == "f_hi":
            left_high = x
        else:  # r_hi
            if left_low is not None:
                rise.append(x - left_low)
            left_low = left_high = None
    if not rise and not fall:
        raise MeasureError(f"the waveform has no full rise or fall between {vlo:.3f} V and "
                           f"{vhi:.3f} V")
    return np.array(rise), np.array(fall)


def mean_period(t, v, vdd, edge=+1):
    """Mean period of a clock: the span of its vdd/2 crossings in direction `edge`, over the
    number of whole cycles between them. Raises MeasureError on fewer than two crossings."""
    if edge not in (1, -1):
        raise MeasureError("edge must be +1 or -1")
    t, v = _wave(t, v, "clock")
    e = _edges(t, v, vdd / 2, edge, "the clock")
    return float((e[-1] - e[0]) / (e.size - 1))


def setup_hold(t, v_clk, v_data, vdd, t0=None):
    """Set-up and hold of one flip-flop input against the rising edges of its clock, read at
    vdd/2: for each rising vdd/2 crossing of the clock at or after `t0` (default: the whole
    run), the set-up is the time from the data's last vdd/2 crossing before the edge (either
    direction) to the edge, and the hold the time from the edge to the data's first crossing at
    or after it. An edge with no data crossing before it has no set-up, and one with none after
    it no hold; those drop out of that array.

    Returns (setup, hold), arrays (s) in time order. Raises MeasureError on a clock with fewer
    than two rising crossings after t0, or data with no crossing on either side of any of them
    (a net that never switches: nothing is timed)."""
    t, vc = _wave(t, v_clk, "clock")
    _, vd = _wave(t, v_data, "data")
    edges = crossings(t, vc, vdd / 2, +1)
    if t0 is not None:
        edges = edges[edges >= t0]
    if edges.size < 2:
        raise MeasureError("the clock has fewer than two rising crossings of vdd/2"
                           + ("" if t0 is None else f" after {t0:.4e} s"))
    x = np.sort(np.concatenate((crossings(t, vd, vdd / 2, +1), crossings(t, vd, vdd / 2, -1))))
    # for each edge, the index of the first data crossing at or after it
    k = np.searchsorted(x, edges, side="left")
    before = k > 0
    after = k < x.size
    setup = edges[before] - x[k[before] - 1]
    hold = x[k[after]] - edges[after]
    if setup.size == 0 and hold.size == 0:
        raise MeasureError("the data never crosses vdd/2: no set-up or hold to time")
    return setup, hold


def span(values):
    """(smallest, largest) over one array or a list of arrays of measured values. Raises
    MeasureError on no value at all, an empty array in the list, or a value that is not finite."""
    parts = values if isinstance(values, (list, tuple)) else [values]
    arrs = [np.asarray(p, dtype=float).ravel() for p in parts]
    if not arrs or any(a.size == 0 for a in arrs):
        raise MeasureError("no value to take the smallest and largest of")
    allv = np.concatenate(arrs)
    if not np.all(np.isfinite(allv)):
        raise MeasureError("a measured value that is not finite")
    return float(allv.min()), float(allv.max())


def read_op_print(text, min_nodes=100):
    """{node: volts} from ngspice's `print all` after `op` (lines `name = value`; branch currents,
    named with '#', are left out), for a transient that starts from them (`.ic`, `uic`). Fewer
    than min_nodes nodes is an error: the print is not the circuit's (a `.save` limits it)."""
    out = {}
    for m in re.finditer(r"^\s*(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        name, word = m.groups()
        if "#" in name:
            continue
        try:
            val = float(word)
        except ValueError as exc:
            raise MeasureError(f"the operating point's node {name} reads '{word}'") from exc
        if not math.isfinite(val):
            raise MeasureError(f"the operating point's node {name} is not finite")
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        out[name] = val
    if len(out) < min_nodes:
        raise MeasureError(f"the operating point printed {len(out)} nodes, fewer than {min_nodes}")
    return out
