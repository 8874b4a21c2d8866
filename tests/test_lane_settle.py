"""The lane's settling figures (benches/design/lane_settle.py): known answers on made-up
waveforms, a worst picked in either order, and inputs that must fail."""
import importlib.util
import pathlib

import numpy as np
import pytest

from kascaderx.measure import UI, MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("lane_settle", ROOT / "benches" / "design" / "lane_settle.py")
ls = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ls)


def test_residual_of_a_decay_on_a_periodic_wave():
    # a 2 UI square-ish periodic wave plus 10 mV decaying with tau = 20 UI
    t = np.arange(0, 400 * UI, 0.25e-12)
    tau = 20 * UI
    v = 0.1 * np.sin(2 * np.pi * t / (2 * UI)) + 0.010 * np.exp(-t / tau)
    starts, r = ls.periodic_residual(t, v, 254 * UI, 8 * UI)
    # largest difference in a window is at its start: 10 mV e^(-s/tau) (1 - e^(-P/tau))
    want = 0.010 * np.exp(-starts / tau) * (1 - np.exp(-254 * UI / tau))
    assert r == pytest.approx(want, rel=2e-3, abs=1e-9)
    assert r[0] == pytest.approx(0.010, rel=1e-3)     # a factor of 2 would show here


def test_window_means_sign_and_size():
    t = np.arange(0, 400 * UI, 0.5e-12)
    v = np.where(t < 100 * UI, 1.0, 3.0)            # steps up by 2 at 100 UI
    starts, d = ls.window_means(t, v, 8 * UI, 256 * UI)
    assert d[0] == pytest.approx(2.0, rel=1e-6)      # later window less this one: +2, not -2
    assert d[-1] == pytest.approx(0.0, abs=1e-9)


def test_settled_from_picks_the_last_excursion_either_order():
    s = np.arange(6.0)
    assert ls.settled_from(s, [5, 0.1, 3, 0.1, 0.1, 0.1], 1.0) == 3.0
    assert ls.settled_from(s, [0.1, 3, 5, 0.1, 0.1, 0.1], 1.0) == 3.0
    assert ls.settled_from(s, [0.1] * 5 + [2.0], 1.0) is None
    assert ls.settled_from(s, [-0.5] * 6, 1.0) == 0.0
    with pytest.raises(MeasureError):
        ls.settled_from([], [], 1.0)


def test_clock_phase_error_known_offset():
    t = np.arange(0, 100 * 125e-12, 0.25e-12)
    # a clock whose rising crossings sit 3 ps late for the first 20 periods, then on time at 40 ps
    shift = np.where(t < 20 * 125e-12, 3e-12, 0.0)
    v = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (t - 40e-12 - shift) / 125e-12))
    x, err = ls.clock_phase_error(t, v, 0.35, 60 * 125e-12)
    late = err[x < 19 * 125e-12]
    assert np.median(late) == pytest.approx(3e-12, abs=0.3e-12)
    assert np.max(np.abs(err[x > 21 * 125e-12])) < 0.3e-12


def test_short_or_garbled_inputs_fail():
    t = np.arange(0, 100 * UI, 1e-12)
    with pytest.raises(MeasureError):
        ls.periodic_residual(t, np.zeros_like(t), 254 * UI, 8 * UI)   # shorter than a period
    with pytest.raises(MeasureError):
        ls.periodic_residual(t, np.zeros(5), 10 * UI, 8 * UI)         # lengths differ
    with pytest.raises(MeasureError):
        ls.window_means(t, np.zeros_like(t), 8 * UI, 256 * UI)
    with pytest.raises(MeasureError):
        ls.clock_phase_error(t, np.zeros_like(t), 0.35, 0.0)          # no crossings


# ---- the lane's settling skip (kascaderx/lane.py settle_bits)

from kascaderx import lane  # noqa: E402


def test_settle_bits_counts_groups_read_before_the_settling_time():
    edges = (9.5 + 8 * np.arange(50)) * UI
    # reads at edges[1:] - 12 ps: 17.5, 25.5, ..., 57.5 UI before 64 UI, six groups of 8
    assert lane.settle_bits(edges, settle=64 * UI) == 48
    assert lane.settle_bits(edges, settle=57.0 * UI) == 40
    # an edge read exactly at the settling time is after it
    at = np.array([0.0, 64 * UI + 12e-12, 72 * UI + 12e-12])
    assert lane.settle_bits(at, settle=64 * UI) == 0
    # the default is the lane's SETTLE_UI
    assert lane.settle_bits(edges) == lane.settle_bits(edges, settle=lane.SETTLE_UI * UI)


def test_settle_bits_fails_without_a_read_after_settling():
    with pytest.raises(MeasureError):
        lane.settle_bits([1e-9])
    with pytest.raises(MeasureError):
        lane.settle_bits((9.5 + 8 * np.arange(5)) * UI, settle=64 * UI)


def test_run_length_sends_to_the_end_and_compares_about_300():
    # the transmitter's last bit ends as the run stops
    assert (lane.LEAD_UI + lane.HOLD_UI + lane.N_BITS) == lane.RUN_UI
    # whole 8-bit groups read between SETTLE_UI and RUN_UI, for any phase of ck2g
    for e0 in np.linspace(0.5, 8.5, 17):
        edges = (e0 + 8 * np.arange(60)) * UI
        edges = edges[edges <= lane.RUN_UI * UI]
        n = 8 * (edges.size - 1) - lane.settle_bits(edges)
        assert 296 <= n <= 304 and n >= lane.MIN_BITS
