"""Known-answer tests of the clock-timing measurements (kascaderx/measure.py: clock_to_output,
edge_delay, transition_times, mean_period, span) on piecewise-linear waveforms."""

import numpy as np
import pytest

from kascaderx import measure as m
from kascaderx.measure import MeasureError

VDD = 0.7
DT = 0.1e-12
T = np.arange(0, 4.2e-9, DT)


def pwl(points, t=T):
    """A piecewise-linear waveform through (time, volts) points, flat outside them."""
    tx, vx = zip(*points)
    return np.interp(t, tx, vx)


def clock(period, first_rise, t_end, edge=20e-12, rise_edge=None, fall_edge=None, skip=(), t=T):
    """A 50 % clock whose vdd/2 rising crossings lie at first_rise + k*period (linear edges of
    `edge` from rail to rail, unless rise_edge/fall_edge say otherwise); cycles in `skip` stay low."""
    re_ = rise_edge or edge
    fe = fall_edge or edge
    pts = [(0.0, 0.0)]
    k = 0
    while first_rise + k * period < t_end:
        if k not in skip:
            r = first_rise + k * period
            f = r + period / 2
            pts += [(r - re_ / 2, 0.0), (r + re_ / 2, VDD), (f - fe / 2, VDD), (f + fe / 2, 0.0)]
        k += 1
    return pwl(pts, t)


def output(changes, edge=16e-12):
    """An output that toggles with its vdd/2 crossing at each time in `changes`, starting low."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for c in changes:
        nxt = VDD - level
        pts += [(c - edge / 2, level), (c + edge / 2, nxt)]
        level = nxt
    return pwl(pts)


# ------------------------------------------------------------------ clock_to_output

CK = clock(500e-12, 100e-12, 4.2e-9)        # rises 100, 600, ... ps; falls 350, 850, ... ps
FALLS = 350e-12 + 500e-12 * np.arange(8)


def test_clock_to_output_known_delays_falling_edge():
    # crossings 30, 45 and 38 ps after three falling edges; the output holds in the others
    d_in = [30e-12, 45e-12, 38e-12]
    v = output([FALLS[1] + d_in[0], FALLS[2] + d_in[1], FALLS[5] + d_in[2]])
    d = m.clock_to_output(T, CK, v, VDD)
    assert d == pytest.approx(d_in, abs=0.05e-12)  # a rising-edge reader gives 280 to 295 ps
    assert m.span(d) == pytest.approx((30e-12, 45e-12), abs=0.05e-12)


def test_clock_to_output_by_output_direction():
    # starts low: rises 30 ps after fall 1, falls 45 ps after fall 2, rises 38 ps after fall 5
    v = output([FALLS[1] + 30e-12, FALLS[2] + 45e-12, FALLS[5] + 38e-12])
    assert m.clock_to_output(T, CK, v, VDD, out_edge=+1) == pytest.approx([30e-12, 38e-12], abs=0.05e-12)
    assert m.clock_to_output(T, CK, v, VDD, out_edge=-1) == pytest.approx([45e-12], abs=0.05e-12)
    with pytest.raises(MeasureError):
        m.clock_to_output(T, CK, output([FALLS[1] + 30e-12]), VDD, out_edge=-1)  # never falls
    with pytest.raises(MeasureError):
        m.clock_to_output(T, CK, v, VDD, out_edge=2)


def test_clock_to_output_rising_edge_and_order():
    # the same output measured from the rising edges: 250 ps more each
    v = output([FALLS[1] + 45e-12, FALLS[2] + 30e-12])
    d = m.clock_to_output(T, CK, v, VDD, clk_edge=+1)
    assert d == pytest.approx([295e-12, 280e-12], abs=0.05e-12)  # time order, not sorted


def test_clock_to_output_bad_inputs():
    v = output([FALLS[1] + 30e-12])
    with pytest.raises(MeasureError):
        m.clock_to_output(np.array([]), np.array([]), np.array([]), VDD)   # empty
    with pytest.raises(MeasureError):
        m.clock_to_output(T, CK, np.zeros_like(T), VDD)                    # never switches
    with pytest.raises(MeasureError):
        m.clock_to_output(T, np.full_like(T, VDD), v, VDD)                 # clock with no edges
    with pytest.raises(MeasureError):
        m.clock_to_output(T, CK, v[:-5], VDD)                              # lengths differ
    with pytest.raises(MeasureError):
        m.clock_to_output(T, CK, v, VDD, clk_edge=0)
    glitch = output([FALLS[1] + 30e-12, FALLS[1] + 120e-12])               # twice in one cycle
    with pytest.raises(MeasureError):
        m.clock_to_output(T, CK, glitch, VDD)
    nan = v.copy()
    nan[100] = np.nan
    with pytest.raises(MeasureError):
        m.clock_to_output(T, CK, nan, VDD)


# ------------------------------------------------------------------ edge_delay

def test_edge_delay_known_td_and_ratio():
    # reference 500 ps, rising at 100 + 500k ps; target 2000 ps, rising 30 ps after the
    # reference's rises 1 and 5, 42 ps after rise 5 in a second waveform (both orders)
    for tds in ((30e-12, 42e-12), (42e-12, 30e-12)):
        pts = [(0.0, 0.0)]
        for k, td in zip((1, 5), tds):
            r = 100e-12 + 500e-12 * k + td
            pts += [(r - 10e-12, 0.0), (r + 10e-12, VDD), (r + 990e-12, VDD), (r + 1010e-12, 0.0)]
        tgt = pwl(pts)
        ref = clock(500e-12, 100e-12, 4.2e-9)
        # reference rises 100 ... 4100 ps: 9 edges, 8 whole cycles; target in cycles 1 and 5
        d = m.edge_delay(T, ref, tgt, VDD, ratio=4)
        assert d == pytest.approx(list(tds), abs=0.05e-12)  # a next-edge reader gives -470 ps
        assert m.span(d) == pytest.approx((30e-12, 42e-12), abs=0.05e-12)
        # from the reference's falling edges (350 + 500k ps), which come 250 ps before: 250 ps more
        d_f = m.edge_delay(T, ref, tgt, VDD, ref_edge=-1)
        assert d_f == pytest.approx([td + 250e-12 for td in tds], abs=0.05e-12)


def test_edge_delay_wrong_ratio_fails():
    ref = clock(500e-12, 100e-12, 4.2e-9)
    div2 = clock(1000e-12, 130e-12, 4.2e-9)                 # one edge every two cycles
    with pytest.raises(MeasureError):
        m.edge_delay(T, ref, div2, VDD, ratio=4)
    assert m.edge_delay(T, ref, div2, VDD, ratio=2) == pytest.approx([30e-12] * 4, abs=0.05e-12)
    div4_missing = clock(1000e-12, 130e-12, 4.2e-9, skip=(1,))  # gaps 4, 2: not a divide by 4
    with pytest.raises(MeasureError):
        m.edge_delay(T, ref, div4_missing, VDD, ratio=4)
    one = clock(2000e-12, 2630e-12, 4.2e-9)                  # a single edge: no ratio to check
    with pytest.raises(MeasureError):
        m.edge_delay(T, ref, one, VDD, ratio=4)
    # a longer run, reference cycles 0..11 (rises 100 ... 6100 ps): a target 4 cycles apart that
    # starts in cycle 4 (none in 0..3), or stops after cycle 5 (none in 6..11), misses an edge
    t2 = np.arange(0, 6.2e-9, DT)
    ref2 = clock(500e-12, 100e-12, 6.2e-9, t=t2)
    assert m.edge_delay(t2, ref2, clock(2000e-12, 630e-12, 6.2e-9, t=t2), VDD, ratio=4) == \
        pytest.approx([30e-12] * 3, abs=0.05e-12)               # cycles 1, 5, 9
    for first, skip in ((2130e-12, ()), (630e-12, (2,))):
        with pytest.raises(MeasureError):
            m.edge_delay(t2, ref2, clock(2000e-12, first, 6.2e-9, skip=skip, t=t2), VDD, ratio=4)


def test_edge_delay_bad_inputs():
    ref = clock(500e-12, 100e-12, 4.2e-9)
    tgt = clock(2000e-12, 630e-12, 4.2e-9)
    with pytest.raises(MeasureError):
        m.edge_delay(np.array([]), np.array([]), np.array([]), VDD)
    with pytest.raises(MeasureError):
        m.edge_delay(T, np.zeros_like(T), tgt, VDD)          # reference with no edges
    with pytest.raises(MeasureError):
        m.edge_delay(T, ref, np.zeros_like(T), VDD)          # target with no edges
    with pytest.raises(MeasureError):
        m.edge_delay(T, ref, clock(250e-12, 130e-12, 4.2e-9), VDD)  # two edges in one cycle


# ------------------------------------------------------------------ transition_times

def test_transition_times_rise_fall_not_swapped():
    # rail-to-rail edges of 20 ps (rise) and 40 ps (fall): 20-80 % takes 12 ps and 24 ps
    v = clock(500e-12, 100e-12, 2.0e-9, rise_edge=20e-12, fall_edge=40e-12)
    r, f = m.transition_times(T, v, VDD)
    assert r.size == 4 and f.size == 4
    assert r == pytest.approx([12e-12] * 4, abs=0.05e-12)
    assert f == pytest.approx([24e-12] * 4, abs=0.05e-12)


def test_transition_times_both_orders_and_partial_swing():
    for e1, e2 in ((20e-12, 30e-12), (30e-12, 20e-12)):
        pts = [(0.0, 0.0), (100e-12, 0.0), (100e-12 + e1, VDD), (300e-12, VDD), (310e-12, 0.0),
               (500e-12, 0.0), (500e-12 + e2, VDD), (700e-12, VDD), (710e-12, 0.0),
               # a bump to half the rail and a dip to 60 % of it: neither is a transition
               (900e-12, 0.0), (910e-12, 0.35), (920e-12, 0.0),
               (1100e-12, 0.0), (1110e-12, VDD), (1200e-12, VDD), (1210e-12, 0.42),
               (1220e-12, VDD), (1400e-12, VDD), (1410e-12, 0.0)]
        r, f = m.transition_times(T, pwl(pts), VDD)
        assert r == pytest.approx([0.6 * e1, 0.6 * e2, 6e-12], abs=0.05e-12)
        assert f == pytest.approx([6e-12] * 3, abs=0.05e-12)
        assert m.span(r) == pytest.approx((6e-12, 18e-12), abs=0.05e-12)


def test_transition_times_bad_inputs():
    with pytest.raises(MeasureError):
        m.transition_times(np.array([]), np.array([]), VDD)
    with pytest.raises(MeasureError):
        m.transition_times(T, np.full_like(T, VDD / 2), VDD)         # never switches
    # one rise and no fall is measured (an output that changed once); its empty fall list
    # still fails where a smallest and largest is taken
    r, f = m.transition_times(T, pwl([(0, 0), (1e-9, 0), (1.02e-9, VDD)]), VDD)
    assert r == pytest.approx([12e-12], abs=0.05e-12) and f.size == 0
    with pytest.raises(MeasureError):
        m.span(f)
    with pytest.raises(MeasureError):
        m.transition_times(T, clock(500e-12, 100e-12, 2e-9) * 0.5, VDD)  # half swing only
    with pytest.raises(MeasureError):
        m.transition_times(T, clock(500e-12, 100e-12, 2e-9), VDD, lo=0.8, hi=0.2)


# ------------------------------------------------------------------ mean_period, span

def test_mean_period():
    assert m.mean_period(T, clock(500e-12, 100e-12, 4.2e-9), VDD) == pytest.approx(500e-12, abs=0.01e-12)
    assert m.mean_period(T, clock(2000e-12, 130e-12, 4.2e-9), VDD, edge=-1) == pytest.approx(2000e-12, abs=0.01e-12)
    with pytest.raises(MeasureError):
        m.mean_period(T, clock(2000e-12, 2630e-12, 4.2e-9), VDD)     # one rise only
    with pytest.raises(MeasureError):
        m.mean_period(T, np.zeros_like(T), VDD)


def test_span_both_orders_and_bad():
    assert m.span([np.array([3.0, 1.0]), np.array([2.0])]) == (1.0, 3.0)
    assert m.span([np.array([2.0]), np.array([1.0, 3.0])]) == (1.0, 3.0)
    with pytest.raises(MeasureError):
        m.span([np.array([1.0]), np.array([])])
    with pytest.raises(MeasureError):
        m.span(np.array([]))
    with pytest.raises(MeasureError):
        m.span(np.array([1.0, np.nan]))
