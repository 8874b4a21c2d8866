"""Tests of a long channel's path (no ngspice): the delay known from S21dd alone
(channel_check.flight_delay) and the transient's length that follows (tran_stop); the run's
lines (touchstone.run_lines, shifted); the far-end gate (after_part, gated, late_share); the
fit's relative error (rel_error); the transfer into a mismatched load (loaded_s21); the
measured-like file tests/cases/channel_long.s4p against its own header; and the lane's route for
a long SPICE channel (lane.long_subcircuit) with its runs stood in."""

import sys
import types
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
from kascaderx import channel_check as cc  # noqa: E402
from kascaderx import lane  # noqa: E402
from kascaderx import touchstone as ts  # noqa: E402
from kascaderx.measure import UI  # noqa: E402

LONG = ROOT / "tests" / "cases" / "channel_long.s4p"


def grid(top=40e9, step=20e6):
    return np.arange(10e6, top + 1, step)


def pole(f, fp=5e9):
    """A one-pole low-pass under a Gaussian roll-off (which takes it below the source's spectrum
    well inside 40 GHz, as predict asks of a channel)."""
    return np.exp(-(f / 12e9) ** 2) / (1 + 1j * f / fp)


# --- the delay from S21dd alone ---------------------------------------------------------------------

def test_flight_delay_follows_a_pure_delay_both_ways():
    f = grid()
    base = cc.flight_delay(f, pole(f))
    for tau in (0.5e-9, 8e-9):
        got = cc.flight_delay(f, pole(f) * np.exp(-2j * np.pi * f * tau))
        assert got - base == pytest.approx(tau, abs=0.5e-12)
    # the pole alone: its peak lies a little after the source's centre, never before it
    assert 0 < base < 40e-12
    # the longer of two channels is the later, whichever is given first
    a = cc.flight_delay(f, pole(f) * np.exp(-2j * np.pi * f * 2e-9))
    b = cc.flight_delay(f, pole(f) * np.exp(-2j * np.pi * f * 3e-9))
    assert b - a == pytest.approx(1e-9, abs=0.5e-12)


def test_flight_delay_refuses_an_inverted_or_thin_channel():
    f = grid()
    with pytest.raises(cc.ChannelDataError, match="not a positive pulse"):
        cc.flight_delay(f, -pole(f))
    with pytest.raises(cc.ChannelDataError, match="too few"):
        cc.flight_delay(f[:2], pole(f[:2]))


@pytest.mark.parametrize("garble", ["short S21", "nan", "falling f", "words"])
def test_flight_delay_refuses_a_garbled_sweep_with_the_projects_error(garble):
    """What the lane hands flight_delay (a user's channel's sweep) fails as the project's error,
    which the entry point prints as one line (errors.run_main), never a bare ValueError."""
    from kascaderx.errors import KascaderxError, run_main
    f, s21 = grid(), pole(grid())
    if garble == "short S21":
        s21 = s21[:-1]
    elif garble == "nan":
        s21 = s21.copy(); s21[10] = np.nan
    elif garble == "falling f":
        f, s21 = f[::-1], s21[::-1]
    else:
        f = ["ten", "MHz"]
    with pytest.raises(KascaderxError):
        cc.flight_delay(f, s21)
    assert run_main("lane", lambda: cc.flight_delay(f, s21)) == 2


def test_tran_stop_keeps_the_fixture_and_grows_with_the_delay():
    assert cc.tran_stop(509.8e-12) == cc.T_STOP                   # the bench fixture: 4 ns as before
    assert cc.tran_stop(475e-12) == cc.T_STOP
    assert cc.tran_stop(8e-9) == pytest.approx(11.5e-9)           # 0.14 + 8 + 3.3 ns, up to 0.5 ns
    assert cc.tran_stop(8e-9) - cc.tran_stop(4e-9) == pytest.approx(4e-9)


# --- the run's lines ---------------------------------------------------------------------------------

def test_run_lines_within_the_range_are_the_file_s():
    assert ts.run_lines(420e-12, 509.8e-12) == (420e-12, 509.8e-12)


def test_run_lines_of_a_long_channel_put_its_delay_at_the_run_s():
    line, delay = 7880e-12, 7975e-12
    run, run_delay = ts.run_lines(line, delay)
    assert run_delay == pytest.approx(ts.RUN_DELAY_UI * UI)
    assert line - run == pytest.approx(delay - ts.RUN_DELAY_UI * UI)


def test_run_lines_of_a_short_channel_add_line():
    run, run_delay = ts.run_lines(30e-12, 60e-12)            # 0.96 UI: below the range
    assert run_delay == pytest.approx(ts.RUN_DELAY_UI * UI)
    assert run == pytest.approx(30e-12 + ts.RUN_DELAY_UI * UI - 60e-12)


def test_run_lines_of_a_channel_peaking_long_after_its_front():
    run, run_delay = ts.run_lines(100e-12, 100e-12 + 12 * UI)   # 12 UI from front to peak
    assert run == 0 and run_delay is None


def test_shifted_moves_the_through_and_the_transmitter_end():
    f = grid()
    s = np.zeros((len(f), 4, 4), complex)
    s[:, 2, 0] = s[:, 0, 2] = np.exp(-2j * np.pi * f * 1e-9)
    s[:, 0, 0] = 0.1 * np.exp(-2j * np.pi * f * 2e-9)
    s[:, 2, 2] = 0.2
    out = ts.shifted(cc.network(f, s), 0.4e-9)
    assert np.allclose(out.s[:, 2, 0], np.exp(-2j * np.pi * f * 0.6e-9))
    assert np.allclose(out.s[:, 0, 0], 0.1 * np.exp(-2j * np.pi * f * 1.2e-9))
    assert np.allclose(out.s[:, 2, 2], 0.2)


# --- the gate ---------------------------------------------------------------------------------------

def echo_pair(f, main=0.6, echo=0.05, t_echo=16e-9):
    w = 2 * np.pi * f
    return main * np.exp(-1j * w * 0.1e-9) * pole(f, 10e9), echo * np.exp(-1j * w * t_echo) * pole(f, 10e9)


@pytest.mark.parametrize("first, step, tol, low", [(10e6, 20e6, 2e-3, 0),      # half a step off 0 Hz
                                                   (10e6, 10e6, 2e-3, 0),      # whole steps
                                                   # neither: resampled, and near the band's
                                                   # bottom (its first 100 MHz) not held so
                                                   (12e6, 5e6, 5e-3, 100e6)])
def test_after_part_is_the_echo_on_any_grid(first, step, tol, low):
    f = np.arange(first, 40e9 + 1, step)
    main, echo = echo_pair(f)
    band = (f <= ts.TAPER_START * f[-1]) & (f >= low)
    assert np.abs(ts.after_part(f, main + echo, 8e-9) - echo)[band].max() < tol


def test_after_part_fades_to_nothing_below_the_band():
    f = np.concatenate([np.logspace(0, 7, 71)[:-1], grid(step=10e6)])
    main, echo = echo_pair(f)
    got = ts.after_part(f, main + echo, 8e-9)
    k = np.searchsorted(f, 10e6)
    assert abs(got[0]) < 1e-8 and abs(got[k - 1]) <= abs(got[k]) * 1.001
    assert abs(got[k] - echo[k]) < 2e-3


def test_after_part_is_the_echo_and_nothing_else():
    f = grid()
    main, echo = echo_pair(f)
    band = f <= ts.TAPER_START * f[-1]
    got = ts.after_part(f, main + echo, 8e-9)
    assert np.abs(got - echo)[band].max() < 2e-3
    # a gate after the echo leaves nothing; one before the main takes all of it
    assert np.abs(ts.after_part(f, main + echo, 18e-9))[band].max() < 2e-3
    assert np.abs(ts.after_part(f, main + echo, 0.05e-9) - (main + echo))[band].max() < 2e-2


def test_after_part_refuses_a_gate_past_the_record():
    f = grid()
    with pytest.raises(ValueError, match="record"):
        ts.after_part(f, pole(f), 20e-9)   # the 20 MHz step's record is 25 ns; 3/4 of it is 18.75


def four_port(f, main, echo, rx=0.1):
    s = np.zeros((len(f), 4, 4), complex)
    for a, b in ((2, 0), (3, 1)):
        s[:, a, b] = s[:, b, a] = main + echo
    s[:, 2, 2] = s[:, 3, 3] = rx * pole(f, 20e9) + 0.5 * echo
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=50, port_names=list(cc.PORTS))


def test_gated_cuts_the_echo_from_every_response_and_stays_reciprocal():
    f = grid()
    main, echo = echo_pair(f)
    net = four_port(f, main, echo)
    out, cut = ts.gated(net, 8e-9)
    band = f <= ts.TAPER_START * f[-1]
    assert np.abs(out.s[:, 2, 0] - main)[band].max() < 2e-3
    assert np.allclose(out.s, np.transpose(out.s, (0, 2, 1)))
    assert cut == pytest.approx(0.05, abs=5e-3)
    # late_share, the larger of the two blocks' shares: the receiver end's 0.025 of echo against
    # its largest |S| of 0.125, over the through's 0.05 against 0.65
    assert ts.late_share(net, 8e-9) == pytest.approx(0.025 / 0.125, rel=0.05)
    net_rx = four_port(f, main, echo, rx=0.5)
    assert ts.late_share(net_rx, 8e-9) == pytest.approx(0.05 / 0.65, rel=0.05)
    assert ts.late_share(four_port(f, main, 0 * echo), 8e-9) < 2e-3


# --- the fit's errors -------------------------------------------------------------------------------

def test_rel_error_known_answers():
    target = np.zeros((3, 4, 4), complex)
    target[:, 2, 0] = 0.5
    target[:, 2, 2] = 0.1
    model = target.copy()
    model[:, 2, 0] += 0.005                      # 1 % of the through
    assert ts.rel_error(model, target, ts.THROUGH) == pytest.approx(0.01)
    assert ts.rel_error(model, target, ts.RX_END) == 0
    # the same change on the smaller response is five times the share of it
    other = target.copy()
    other[:, 2, 2] += 0.005
    assert ts.rel_error(other, target, ts.RX_END) == pytest.approx(0.05)
    assert ts.rel_error(other, target) == pytest.approx(0.005 / np.sqrt(0.26))
    with pytest.raises(ValueError, match="zero"):
        ts.rel_error(model, np.zeros_like(target))


def test_badness_is_the_worst_bound_either_way():
    a = {"rel_error": 0.5 * ts.REL_MAX, "rel_error_through": 2 * ts.REL_THROUGH_MAX, "rel_error_rx": 0.0}
    b = {"rel_error": 0.5 * ts.REL_MAX, "rel_error_through": 0.0, "rel_error_rx": 2 * ts.REL_RX_MAX}
    assert ts.badness(a) == pytest.approx(2) and ts.badness(b) == pytest.approx(2)
    assert not ts.within(dict(a, rms_error=0.0)) and not ts.within(dict(b, rms_error=0.0))
    assert ts.within({"rel_error": 0.0, "rel_error_through": 0.0, "rel_error_rx": 0.0, "rms_error": 1.0})
    assert not ts.within({"rel_error": float("nan"), "rel_error_through": 0.0, "rel_error_rx": 0.0, "rms_error": 0.0})


# --- into a mismatched receiver ---------------------------------------------------------------------

def through(f, rx=0.0):
    s = np.zeros((len(f), 4, 4), complex)
    for a, b in ((2, 0), (3, 1)):
        s[:, a, b] = s[:, b, a] = 1.0
    s[:, 2, 2] = s[:, 3, 3] = rx
    return cc.network(f, s)


def test_loaded_s21_of_an_ideal_through():
    f = grid()
    assert np.allclose(ts.loaded_s21(through(f), 50.0), cc.differential_s21(through(f))[1])
    # 75 Ohm loads on a matched through: 75 / (50 + 75) of each side's open-circuit source, so
    # vout = 0.6 vin, which is H vin / 2 with H = 1.2
    assert np.allclose(ts.loaded_s21(through(f), 75.0), 1.2)
    assert np.allclose(ts.loaded_s21(through(f), 25.0), 2 / 3)


def test_loaded_s21_counts_the_receiver_end_reflection():
    f = grid()
    g = (75.0 - 50) / (75.0 + 50)
    for rx in (0.3, -0.3):
        assert np.allclose(ts.loaded_s21(through(f, rx), 75.0), (1 + g) / (1 - g * rx))


# --- the measured-like file ---------------------------------------------------------------------------

def test_measured_like_file_holds_its_header_figures():
    net = ts.read(LONG)
    head = {k.strip("! ").strip(): float(v) for k, v in
            (line.split(" = ") for line in LONG.read_text().splitlines()[:20] if line.startswith("!   "))}
    f, s21 = cc.differential_s21(net)
    assert net.f[0] == pytest.approx(10e6) and net.f[-1] == pytest.approx(39.99e9) and len(f) == 2000
    assert cc.loss_db(f, s21) == pytest.approx(head["loss_8g_db"], abs=0.05)    # 8 GHz between points
    assert cc.flight_delay(f, s21) == pytest.approx(head["delay_ps"] * 1e-12, abs=1e-12)
    assert head["delay_ps"] > 100 * UI * 1e12                                  # more than 100 UI
    # the noise: the two sides are uncoupled, so S41 holds the analyser's floor alone
    floor = np.sqrt(np.mean(np.abs(net.s[:, 3, 0]) ** 2) / 2)
    assert floor == pytest.approx(2e-4, rel=0.1)


def test_measured_like_noise_is_seeded_and_sized():
    import write_channel_long_s4p as w
    f = np.arange(0, 40e9 + 1, 10e6) + 10e6
    s = np.zeros((len(f), 4, 4), complex)
    s[:, 2, 0] = 0.5
    f1, s1 = w.measured_like(f, s)
    f2, s2 = w.measured_like(f, s)
    assert np.array_equal(s1, s2) and len(f1) == 2000
    assert np.diff(f1).max() == pytest.approx(20e6)
    rel = np.std((s1[:, 2, 0] - 0.5) / 0.5)
    assert rel == pytest.approx(np.sqrt(2) * np.hypot(w.NOISE_TRACE, w.NOISE_FLOOR / 0.5), rel=0.1)


# --- the lane's route for a long SPICE channel ----------------------------------------------------------

def test_long_subcircuit_runs_the_fit_of_its_ac_run(tmp_path, monkeypatch, capsys):
    f = np.concatenate([[1.0, 1e6], grid()])
    s = np.zeros((len(f), 4, 4), complex)
    for a, b in ((2, 0), (3, 1)):
        s[:, a, b] = s[:, b, a] = pole(f) * np.exp(-2j * np.pi * f * 8e-9)
    net = cc.network(f, s)
    seen = {}
    monkeypatch.setattr(cc, "simulate_ac", lambda run, folder: net)
    monkeypatch.setattr(lane, "user_channel", lambda path, folder, gate, delay_name: seen.update(
        path=path, gate=gate, name=delay_name) or tmp_path / "fit_run.sp")
    monkeypatch.setattr(lane.runenv, "bench_run", lambda corner, folder, wsens, channel: types.SimpleNamespace(
        channel=channel))
    args = types.SimpleNamespace(channel=str(tmp_path / "cable.sp"), channel_gate_ns=7.5, corner="tt", wsens=1.0)
    out = lane.long_subcircuit(types.SimpleNamespace(channel=tmp_path / "cable.sp"), args, tmp_path)
    assert out.channel == tmp_path / "fit_run.sp"
    assert seen["path"].name == "cable_ac.s4p" and seen["path"].is_file() and seen["gate"] == 7.5
    assert seen["name"] == "channel_ac_delay_ps"
    printed = capsys.readouterr().out
    assert "channel_delay_ps = 80" in printed                 # 8 ns and the pole's few ps


def test_long_subcircuit_passes_a_channel_within_the_range(tmp_path, monkeypatch):
    f = np.concatenate([[1.0, 1e6], grid()])
    s = np.zeros((len(f), 4, 4), complex)
    for a, b in ((2, 0), (3, 1)):
        s[:, a, b] = s[:, b, a] = pole(f) * np.exp(-2j * np.pi * f * 0.5e-9)
    monkeypatch.setattr(cc, "simulate_ac", lambda run, folder: cc.network(f, s))
    monkeypatch.setattr(lane, "user_channel", lambda *a, **k: pytest.fail("no fit for a channel in range"))
    run = types.SimpleNamespace(channel=tmp_path / "short.sp")
    args = types.SimpleNamespace(channel=str(tmp_path / "short.sp"), channel_gate_ns=None, corner="tt", wsens=1.0)
    assert lane.long_subcircuit(run, args, tmp_path) is run


# --- the AC coupling a file from 10 MHz is given ------------------------------------------------------

def test_series_at_known_answers():
    f = grid()
    s = through(f, rx=0.2).s
    assert np.allclose(ts.series_at(s, 0, np.zeros(len(f))), s)            # nothing in series
    openp = ts.series_at(s, 0, np.full(len(f), 1e12))                        # an open at port 1
    assert np.allclose(openp[:, 0, 0], 1.0, atol=1e-9) and np.allclose(openp[:, 2, 0], 0.0, atol=1e-9)
    # with port 1 open, port 3 sees the through's far end open: 0.2 + 1 * 1 / (1 - 0)
    assert np.allclose(openp[:, 2, 2], 1.2, atol=1e-9)
    # 50 Ohm in series with a matched through: S11 = 50 / 150, S31 = 100 / 150
    r = ts.series_at(through(f).s, 0, np.full(len(f), 50.0))
    assert np.allclose(r[:, 0, 0], 1 / 3) and np.allclose(r[:, 2, 0], 2 / 3) and np.allclose(r[:, 0, 2], 2 / 3)


def test_with_coupling_blocks_dc_and_keeps_the_band():
    f = grid()
    s = np.zeros((len(f), 4, 4), complex)
    line = 2e-9
    for a, b in ((2, 0), (3, 1)):
        s[:, a, b] = s[:, b, a] = 0.9 * pole(f) * np.exp(-2j * np.pi * f * line)
    s[:, 2, 2] = s[:, 3, 3] = 0.1
    out = ts.with_coupling(cc.network(f, s), line)
    assert out.f[0] == pytest.approx(1.0) and np.all(np.diff(out.f) > 0)
    band = out.f >= 10e6
    assert np.abs(out.s[band] - s).max() < 2e-3                       # 0.16 Ohm at 10 MHz
    assert abs(out.s[0, 2, 0]) < 1e-3 and abs(out.s[0, 0, 0]) > 0.999  # 1 Hz: the caps are open
    assert ts.sigma_max(out.s).max() <= 1 + 1e-9
    # below the band the through is real with the lines' delay out, at the first point's level
    k = np.searchsorted(out.f, 5e6)          # where the coupling adds 0.3 Ohm
    held = out.s[k, 2, 0] * np.exp(2j * np.pi * out.f[k] * line)
    assert held.real == pytest.approx(0.9 * abs(pole(f[:1])[0]), rel=0.01) and abs(held.imag) < 0.01
