"""Known-answer tests of measure.setup_hold, the flip-flop input timing that the demultiplexer's
design bench prints (benches/design/dig_demux.py)."""

import numpy as np
import pytest

from kascaderx import measure as m
from kascaderx.measure import MeasureError

VDD = 0.7
T = np.arange(0.0, 1000e-12, 0.25e-12)


def square(period, t_rise, width=None, edge=2e-12):
    """0 to VDD, rising at t_rise + n * period (linear edges of `edge`, centred there)."""
    width = period / 2 if width is None else width
    ph = np.mod(T - t_rise + edge / 2, period)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - width) / edge, 0, 1)
    return VDD * (up - down)


def steps(times, edge=2e-12):
    """A data net that starts low and toggles at each of `times` (linear edges centred there)."""
    level = np.zeros_like(T)
    for j, tk in enumerate(times):
        ramp = np.clip((T - tk + edge / 2) / edge, 0, 1)
        level = level + (ramp if j % 2 == 0 else -ramp)
    return VDD * level


def test_known_setup_and_hold():
    # clock rises at 100, 300, 500, 700, 900 ps; data changes 30 ps after each edge
    clk = square(200e-12, 100e-12)
    data = steps([130e-12, 330e-12, 530e-12, 730e-12])
    setup, hold = m.setup_hold(T, clk, data, VDD)
    # edge 100: no data crossing before (set-up drops out), hold 30; edges 300..700: set-up 170
    np.testing.assert_allclose(hold * 1e12, [30, 30, 30, 30], atol=0.1)
    np.testing.assert_allclose(setup * 1e12, [170, 170, 170, 170], atol=0.1)


def test_unequal_sides_in_both_orders():
    # the data changes 20 ps before one edge and 45 ps after another: the least of each side
    clk = square(200e-12, 100e-12)
    for times, s_min, h_min in (([280e-12, 545e-12], 20, 45), ([145e-12, 480e-12], 20, 45)):
        setup, hold = m.setup_hold(T, clk, steps(times), VDD)
        assert setup.min() * 1e12 == pytest.approx(s_min, abs=0.1)
        assert hold.min() * 1e12 == pytest.approx(h_min, abs=0.1)


def test_t0_drops_early_edges():
    clk = square(200e-12, 100e-12)
    data = steps([105e-12, 330e-12])
    _, hold_all = m.setup_hold(T, clk, data, VDD)
    _, hold_late = m.setup_hold(T, clk, data, VDD, t0=200e-12)
    assert hold_all.min() * 1e12 == pytest.approx(5, abs=0.1)
    assert hold_late.min() * 1e12 == pytest.approx(30, abs=0.1)


def test_bad_inputs_fail():
    clk = square(200e-12, 100e-12)
    with pytest.raises(MeasureError):               # data that never switches
        m.setup_hold(T, clk, np.zeros_like(T), VDD)
    with pytest.raises(MeasureError):               # a clock with one edge after t0
        m.setup_hold(T, clk, steps([130e-12]), VDD, t0=800e-12)
    with pytest.raises(MeasureError):               # garbled: lengths differ
        m.setup_hold(T, clk[:-5], steps([130e-12]), VDD)
    with pytest.raises(MeasureError):               # a value that is not finite
        bad = clk.copy(); bad[10] = np.nan
        m.setup_hold(T, bad, steps([130e-12]), VDD)
