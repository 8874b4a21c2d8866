"""Known-answer tests of the bias node's pole (frontend_meas.pole_from_impedance) and of the least
headroom over the boost codes (frontend_meas.headroom_worst), which bench ctle prints."""

import math

import numpy as np
import pytest

from kascaderx import frontend_meas as fm
from kascaderx.measure import MeasureError

F = np.logspace(0, 11, 441)          # 1 Hz to 100 GHz, 40 points a decade


def rc(r, c, f=F):
    return r / np.sqrt(1 + (2 * math.pi * f * r * c) ** 2)


def test_pole_of_a_known_rc():
    r, c = 3.2e3, 240e-15             # 1 / (2 pi R C) = 207.2 MHz
    res = fm.pole_from_impedance(F, rc(r, c))
    assert res["r_ohm"] == pytest.approx(r, rel=1e-6)
    assert res["pole_ghz"] == pytest.approx(1 / (2 * math.pi * r * c) / 1e9, rel=0.01)
    assert res["c_ff"] == pytest.approx(240, rel=0.01)
    assert res["tau_ui"] == pytest.approx(r * c / 62.5e-12, rel=0.01)     # 12.3 UI


def test_pole_moves_with_the_resistance():
    # eight times the conductance on the same capacitance: eight times the pole
    a = fm.pole_from_impedance(F, rc(3.2e3, 240e-15))
    b = fm.pole_from_impedance(F, rc(400.0, 240e-15))
    assert b["pole_ghz"] / a["pole_ghz"] == pytest.approx(8, rel=0.02)
    assert b["c_ff"] == pytest.approx(a["c_ff"], rel=0.02)


def test_pole_bad_inputs_fail():
    z = rc(3.2e3, 240e-15)
    with pytest.raises(MeasureError):                       # no point at dc
        fm.pole_from_impedance(F[200:], z[200:])
    with pytest.raises(MeasureError):                       # ends before the pole
        fm.pole_from_impedance(F[:300], rc(3.2e3, 240e-18)[:300])
    with pytest.raises(MeasureError):                       # garbled: lengths differ
        fm.pole_from_impedance(F, z[:-1])
    with pytest.raises(MeasureError):                       # a zero or negative magnitude
        bad = z.copy(); bad[5] = 0.0
        fm.pole_from_impedance(F, bad)
    with pytest.raises(MeasureError):                       # frequency not increasing
        fm.pole_from_impedance(F[::-1], z[::-1])
    with pytest.raises(MeasureError):                       # not flat at the start (a zero)
        fm.pole_from_impedance(F, z * (1 + F / 2.0))


def test_headroom_worst_in_both_orders():
    a = {"least_mv": -78.0, "least_device": "xfe.xls.nin_n", "least_pad_mv": -321.0}
    b = {"least_mv": -50.0, "least_device": "xfe.xls.ntail_p", "least_pad_mv": 300.0}
    assert fm.headroom_worst({0: a, 1: b}) == (-78.0, "xfe.xls.nin_n", 0, -321.0)
    assert fm.headroom_worst({0: b, 1: a}) == (-78.0, "xfe.xls.nin_n", 1, -321.0)


def test_headroom_worst_bad_input_fails():
    with pytest.raises(MeasureError):
        fm.headroom_worst({})
    with pytest.raises(MeasureError):
        fm.headroom_worst({0: {"least_device": "x"}})
    with pytest.raises(MeasureError):
        fm.headroom_worst({0: {"least_mv": float("nan"), "least_device": "x", "least_pad_mv": 0}})


def test_bias_pole_deck_runs_in_a_folder_with_a_space(tmp_path):
    """The bias node's deck names its wrdata file as runenv.spice_path gives it (in single quotes
    for a folder with a space, as its .include lines): bench ctle's bias-pole run in such a folder
    writes its sweep there and reads it back (one ac sweep of the front end at tt, under a second)."""
    from kascaderx import runenv
    folder = tmp_path / "my run" / "bias pole"
    run = runenv.standalone("tt", tmp_path / "my run")
    deck, out = fm.write_bias_pole_deck(run, folder, 0)
    lines = [line for line in deck.read_text().splitlines() if line.startswith("wrdata ")]
    assert lines == [f"wrdata {runenv.spice_path(out)} zb"] and lines[0].startswith("wrdata '")
    res = fm.bias_pole(run, folder, 0)
    assert out.is_file()
    assert 0.5 < res["pole_ghz"] < 5 and 100 < res["r_ohm"] < 2000     # 1.49 GHz, 408 Ohm at tt
