"""Channel figures against a single pole behind a pure delay, whose pulse is known in closed form."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kascaderx import channel_check as cc  # noqa: E402

FP = 4e9  # pole
TAU = 300e-12  # pure delay
A = 0.6  # open-circuit differential pulse height
T1, TR, T3 = 100e-12, 25e-12, 162.5e-12  # rise starts, edge time, fall starts (62.5 ps pulse)
TP = 1 / (2 * math.pi * FP)


def s21_model(f, gain=1.0):
    return gain * np.exp(-2j * np.pi * f * TAU) / (1 + 1j * f / FP)


def ac_grid(top=400e9):
    low = np.logspace(0, 7, 71)
    high = np.arange(10e6, top + 1, 20e6)
    return low, high


def ramp_response(s):
    """Response of the pole to a unit-slope ramp starting at s = 0."""
    s = np.asarray(s, float)
    return np.where(s > 0, s - TP * (1 - np.exp(-np.clip(s, 0, None) / TP)), 0.0)


def source(t):
    return np.interp(t, [0, T1, T1 + TR, T3, T3 + TR, 1], [0, 0, A, A, 0, 0])


def exact_output(t):
    """vout = S21 * vin / 2 for the trapezoid, in closed form."""
    s = np.asarray(t) - TAU
    k = A / TR / 2
    return k * (ramp_response(s - T1) - ramp_response(s - T1 - TR) - ramp_response(s - T3) + ramp_response(s - T3 - TR))


def exact_delay():
    a = math.exp(-(T3 - T1 - TR) / TP)
    b = math.exp(-(T3 - T1) / TP)
    u = TP * math.log(1 + a - b)  # the output peaks u after the fall starts
    assert 0 < u < TR
    centre = (T1 + TR / 2 + T3 + TR / 2) / 2
    return TAU + T3 + u - centre


def transient(stop=3e-9, dt=0.5e-12):
    t = np.arange(0, stop + dt / 2, dt)
    return t, source(t), exact_output(t)


def write_ac(path, f, s21):
    rows = "\n".join(f" {a:.12e}  {b.real:.12e}  {b.imag:.12e}" for a, b in zip(f, s21))
    path.write_text(f" frequency  s21  s21\n{rows}\n")
    return path


def write_tran(path, t, vin, vout):
    rows = "\n".join(f" {a:.12e}  {b:.12e}  {c:.12e}" for a, b, c in zip(t, vin, vout))
    path.write_text(f" time  vin  vout\n{rows}\n")
    return path


@pytest.fixture
def files(tmp_path):
    low, high = ac_grid()
    t, vin, vout = transient()
    return (
        [write_ac(tmp_path / "lo.txt", low, s21_model(low)), write_ac(tmp_path / "hi.txt", high, s21_model(high))],
        write_tran(tmp_path / "tran.txt", t, vin, vout),
    )


def test_known_pole_and_delay(files):
    figures = cc.check(*files)
    assert figures["loss_8g_db"] == pytest.approx(10 * math.log10(1 + (8e9 / FP) ** 2), abs=2e-3)
    assert figures["pulse_error_pct"] < 0.1
    assert figures["delay_ps"] == pytest.approx(exact_delay() * 1e12, abs=0.05)
    centre = (T1 + T3 + TR) / 2
    assert figures["peak_v"] == pytest.approx(float(exact_output(exact_delay() + centre)), rel=1e-4)


def test_bulk_delay_is_found():
    low, high = ac_grid()
    f = np.concatenate([low, high])
    # the pole adds TP of group delay at low frequency and less above it
    tau = cc.bulk_delay(f, s21_model(f))
    assert TAU < tau < TAU + TP


def test_factor_of_two_in_s21_moves_the_loss_by_6_db():
    low, high = ac_grid()
    f = np.concatenate([low, high])
    assert cc.loss_db(f, s21_model(f, 0.5)) - cc.loss_db(f, s21_model(f)) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_wrong_gain_sign_or_timing_is_caught():
    low, high = ac_grid()
    f = np.concatenate([low, high])
    t, vin, vout = transient()
    assert cc.check_arrays(f, s21_model(f), t, vin, 2 * vout)["pulse_error_pct"] == pytest.approx(50, abs=0.1)
    assert cc.check_arrays(f, s21_model(f, 2.0), t, vin, vout)["pulse_error_pct"] == pytest.approx(100, abs=0.1)
    assert cc.check_arrays(f, -s21_model(f), t, vin, vout)["pulse_error_pct"] == pytest.approx(200, abs=0.1)
    late = exact_output(t - TR)  # the transient one edge time late
    figures = cc.check_arrays(f, s21_model(f), t, vin, late)
    assert figures["pulse_error_pct"] > 20
    assert figures["delay_ps"] == pytest.approx((exact_delay() + TR) * 1e12, abs=0.05)
    with pytest.raises(ValueError, match="inverted"):
        cc.check_arrays(f, s21_model(f), t, vin, -vout)


def test_largest_difference_either_sign_either_order():
    base = np.array([0.0, 0.2, 1.0, 0.5, 0.2, 0.0])
    for bumps in ([(1, +0.02), (4, -0.03)], [(1, -0.02), (4, +0.03)], [(1, +0.03), (4, -0.02)], [(1, -0.03), (4, +0.02)]):
        pred = base.copy()
        for k, d in bumps:
            pred[k] += d
        assert cc.pulse_error_pct(base, pred) == pytest.approx(3.0)


def test_peak_time_on_uneven_grid():
    t = np.array([0.0, 1.0, 2.5, 3.0, 4.5, 6.0])
    v = -(t - 2.8) ** 2 + 5
    assert cc.peak_time(t, v) == pytest.approx(2.8)
    with pytest.raises(ValueError):
        cc.peak_time(t, t)  # rising to the end: no peak inside the record


def test_half_height_centre_of_an_uneven_pulse():
    t = np.linspace(0, 400e-12, 4001)
    v = np.interp(t, [0, 100e-12, 110e-12, 150e-12, 190e-12, 1], [0, 0, 1, 1, 0, 0])
    assert cc.half_height_centre(t, v) == pytest.approx((105e-12 + 170e-12) / 2, abs=1e-15)
    with pytest.raises(ValueError):
        cc.half_height_centre(t, -v)
    with pytest.raises(ValueError):
        cc.half_height_centre(t, v + np.interp(t, [0, 250e-12, 260e-12, 300e-12, 310e-12, 1], [0, 0, 1, 1, 0, 0]))


def test_short_ac_sweep_or_short_transient_raises():
    low, high = ac_grid(top=20e9)
    f = np.concatenate([low, high])
    t, vin, vout = transient()
    with pytest.raises(ValueError, match="died away"):
        cc.check_arrays(f, s21_model(f), t, vin, vout)
    low, high = ac_grid()
    f = np.concatenate([low, high])
    t, vin, vout = transient(stop=0.5e-9)
    with pytest.raises(ValueError, match="ends before"):
        cc.check_arrays(f, s21_model(f), t, vin, vout)
    with pytest.raises(ValueError, match="does not reach"):
        cc.loss_db(low, s21_model(low))


def test_missing_file_raises(tmp_path, files):
    with pytest.raises(FileNotFoundError):
        cc.check([tmp_path / "nothing.txt"], files[1])
    with pytest.raises(FileNotFoundError):
        cc.check(files[0], tmp_path / "nothing.txt")


@pytest.mark.parametrize("garble", [
    lambda s: s.replace("frequency", "freq", 1),  # wrong header
    lambda s: s.replace("e+00", "e+O0", 1) if "e+00" in s else s[:40] + "x" + s[41:],  # not a number
    lambda s: s.replace("\n", "\n nan  0  0\n", 3).replace(" nan  0  0\n", "", 1),  # not finite
    lambda s: "\n".join(s.split("\n")[:60]) + "\n 1e9 0.5\n",  # a short row
    lambda s: "",  # empty
    lambda s: s.split("\n")[0] + "\n",  # header only
])
def test_garbled_ac_raises(tmp_path, files, garble):
    bad = tmp_path / "bad.txt"
    bad.write_text(garble(files[0][0].read_text()))
    with pytest.raises(ValueError):
        cc.check([bad, files[0][1]], files[1])


def test_garbled_or_unsorted_transient_raises(tmp_path, files):
    lines = files[1].read_text().split("\n")
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join([" time  vout  vin"] + lines[1:]))
    with pytest.raises(ValueError):
        cc.check(files[0], bad)
    bad.write_text("\n".join(lines[:100] + [lines[50]] + lines[100:]))
    with pytest.raises(ValueError):
        cc.check(files[0], bad)
