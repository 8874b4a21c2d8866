"""The pulse run's reference window and clock start follow the channel's delay; a channel whose
delay is outside what the benches support, or whose pulse starts before the window ends, fails."""

import math
import pathlib
import types

import numpy as np
import pytest

from kascaderx import channel_check, prbs, pulse, runenv
from kascaderx.measure import MeasureError

UI = prbs.UI


def channel_run(delay_s, width=30e-12, lead=None):
    """A channel_pulse dict: a Gaussian pulse peaking delay_s + UI/2 after the launch, and with
    `lead` (s before the peak) a small early bump of 3 % of the peak."""
    t = np.arange(0.0, 64 * UI + 0.25e-12, pulse.CHANNEL_DT)
    peak = delay_s + UI / 2
    v = 0.2 * np.exp(-0.5 * ((t - peak) / width) ** 2)
    if lead is not None:
        v += 0.006 * np.exp(-0.5 * ((t - peak + lead) / 5e-12) ** 2)
    return {"t": t.tolist(), "v": v.tolist(), "span_ui": 64, "dt_s": pulse.CHANNEL_DT}


def test_the_fixtures_delay_keeps_the_window_and_the_clocks():
    # the bench fixture's measured delay (benches/channel.py, tt): 509.842 ps, 8.16 UI
    assert pulse.ref_end_ui(509.842e-12) == pulse.REF_END_UI == 6
    # the clocks start 5 periods (10 UI) before the single one's launch (4 before the window
    # and the window's 4, less its 6 UI after the launch): bit 0 at 625 ps, the one launched
    # 56 UI later
    assert pulse.clock_start(6) == pytest.approx(625e-12 + 56 * UI - 5 * pulse.PERIOD, abs=1e-18)
    assert pulse.clock_start(6) == pytest.approx(3.5e-9, abs=1e-18)


@pytest.mark.parametrize("delay_ui, end", [(8.0, 6), (7.99, 4), (8.16, 6), (10.0, 8), (2.0, 0),
                                           (6.5, 4), (4.01, 2), (3.99, 0)])
def test_window_end_is_the_even_ui_two_before_the_delay(delay_ui, end):
    assert pulse.ref_end_ui(delay_ui * UI) == end
    pulse.check_timing(end)
    # a shorter delay never moves the window later
    assert pulse.ref_end_ui(delay_ui * UI) <= delay_ui - pulse.REF_GAP_UI


@pytest.mark.parametrize("delay_ui", [1.9, 10.1, 30.0, -1.0, math.nan])
def test_delay_outside_the_range_fails(delay_ui):
    with pytest.raises(runenv.SetupError, match="outside the 2 to 10 UI"):
        pulse.ref_end_ui(delay_ui * UI)
    with pytest.raises(runenv.SetupError):
        channel_check.check_delay(delay_ui * UI)


def test_clocks_in_the_deck_follow_the_window(tmp_path):
    run = types.SimpleNamespace(corner="tt", header=tmp_path / "h.spice", netlist=tmp_path / "c.spice",
                                wsens=1.0, channel=runenv.FIXTURE_CHANNEL)
    for end, start in ((6, 3.5e-9), (4, 3.375e-9)):
        text = pulse.write_deck(run, tmp_path, 1, f"p{end}", pulse.pattern_bits(), ref_end=end)[0].read_text()
        ck0 = next(x for x in text.splitlines() if x.startswith("Vck0 "))
        ck90 = next(x for x in text.splitlines() if x.startswith("Vck90 "))
        assert float(ck0.split()[5]) == pytest.approx(start, abs=1e-14)
        assert float(ck90.split()[5]) == pytest.approx(start + pulse.PERIOD / 4, abs=1e-13)  # printed to 5 digits
    with pytest.raises(MeasureError):
        pulse.check_timing(5)                   # an odd UI puts the clocks half a period off


def test_channel_delay_and_window_from_a_channel_run():
    c = channel_run(6.6 * UI)
    assert pulse.channel_delay_s(c) == pytest.approx(6.6 * UI, abs=0.05e-12)
    pulse.check_window(c, pulse.ref_end_ui(pulse.channel_delay_s(c)))      # ends at 4 UI
    # a 3 % precursor 3.2 UI ahead of the peak (7.1 UI) lies inside a window that ends at 4 UI
    with pytest.raises(MeasureError, match="precursor"):
        pulse.check_window(channel_run(6.6 * UI, lead=3.2 * UI), 4)
    pulse.check_window(channel_run(6.6 * UI, lead=1.5 * UI), 4)           # after the window's end


def test_responses_refuse_a_channel_outside_the_range_before_simulating(tmp_path, monkeypatch):
    def no_run(*a, **k):
        raise AssertionError("no simulation may start")
    monkeypatch.setattr(runenv, "ngspice", no_run)
    run = types.SimpleNamespace(corner="tt", header=tmp_path / "h.spice", netlist=tmp_path / "c.spice",
                                wsens=1.0, channel=runenv.FIXTURE_CHANNEL)
    with pytest.raises(runenv.SetupError, match="outside"):
        pulse.responses(run, tmp_path, [1], channel=channel_run(12 * UI))
    with pytest.raises(MeasureError, match="reference"):
        pulse.responses(run, tmp_path, [1], channel=channel_run(6.6 * UI, lead=3.2 * UI))


def test_channel_delay_outside_the_range_fails(tmp_path, monkeypatch):
    t = np.arange(0, 4e-9, 0.5e-12)
    vin = 0.6 * ((t > 112.5e-12) & (t < 175e-12))
    for delay, ok in ((509.8e-12, True), (700e-12, False), (100e-12, False)):
        vout = 0.1 * np.exp(-0.5 * ((t - 143.75e-12 - delay) / 40e-12) ** 2)
        monkeypatch.setattr(channel_check, "simulate_tran", lambda run, folder: (t, vin, vout))
        run = types.SimpleNamespace(channel=runenv.FIXTURE_CHANNEL)
        if ok:
            assert channel_check.channel_delay(run, tmp_path) == pytest.approx(delay, abs=0.3e-12)
        else:
            with pytest.raises(runenv.SetupError, match="channel.sp: delay"):
                channel_check.channel_delay(run, tmp_path)


def test_a_die_tries_the_plain_start_first(tmp_path, monkeypatch):
    """The matched decks try the gmin-stepping start first (op0) and the plain one after it
    (op1); a die's decks the other way round, each start that fails followed by the next, and
    none left a failure."""
    from kascaderx import mismatch
    tried = []

    def fail(deck, run, log):
        tried.append(pathlib.Path(deck).name)
        raise runenv.SetupError("stand-in: no run")
    monkeypatch.setattr(runenv, "ngspice", fail)
    run = types.SimpleNamespace(corner="tt", header=tmp_path / "h.spice", netlist=tmp_path / "c.spice",
                                wsens=1.0, channel=runenv.FIXTURE_CHANNEL)
    with pytest.raises(runenv.SetupError):
        pulse.responses(run, tmp_path / "m", [1], channel=channel_run(6.6 * UI))
    assert tried == ["op0_b1.sp", "op1_b1.sp"]
    tried.clear()
    with pytest.raises(runenv.SetupError):
        pulse.responses(run, tmp_path / "d", [1], channel=channel_run(6.6 * UI),
                        draws=mismatch.draws(1), tfe={1: 39})
    assert tried == ["op1_b1.sp", "op0_b1.sp"]
    assert ".option noopiter" not in (tmp_path / "d" / "op1_b1.sp").read_text()
