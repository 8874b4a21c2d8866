"""What bench lane prints of its die's link model result (kascaderx/lane.py die_interpolator and
die_margin_figures): known interpolator tables (a forward line, a step backwards, two in both
orders, one at the wrap), the margin with noise by hand, and missing or garbled inputs."""

import math

import numpy as np
import pytest

from kascaderx import lane, model

import plotcheck
from kascaderx.errors import KascaderxError
from kascaderx.measure import MeasureError

LSB = 125.0 / 64
UI = 62.5


def table(dips=None, start=14.0):
    """ckd phases modulo 125 ps: the ideal line from `start` with {code: ps} added."""
    u = start + LSB * np.arange(64)
    for k, d in (dips or {}).items():
        u[k] += d
    return list(np.mod(u, 125.0))


def test_forward_line_has_no_back_step():
    got = lane.die_interpolator(table())
    assert got["pi_step_ps"] == pytest.approx(LSB)
    assert got["pi_inl_ps"] == pytest.approx(0.0, abs=1e-9)
    assert got["pi_back_step_ps"] == 0.0 and got["pi_back_step_code"] == -1


def test_one_step_backwards_known():
    # code 21 3 ps early: 20 -> 21 goes back 3 - LSB, 21 -> 22 forward LSB + 3
    got = lane.die_interpolator(table({21: -3.0}))
    assert got["pi_step_ps"] == pytest.approx(LSB + 3.0)
    assert got["pi_back_step_ps"] == pytest.approx(3.0 - LSB)
    assert got["pi_back_step_code"] == 20
    assert got["pi_inl_ps"] == pytest.approx(3.0 - 3.0 / 64)
    # 3 ps late instead: the step back is the next one, 21 -> 22
    late = lane.die_interpolator(table({21: 3.0}))
    assert late["pi_back_step_code"] == 21 and late["pi_step_ps"] == pytest.approx(LSB + 3.0)
    assert late["pi_back_step_ps"] == pytest.approx(3.0 - LSB)
    # a step forward of more than the others is no step back
    wide = lane.die_interpolator(table({k: 1.0 for k in range(21, 64)}))
    assert wide["pi_back_step_code"] == -1 and wide["pi_step_ps"] == pytest.approx(LSB + 1.0)


@pytest.mark.parametrize("dips,code,size", [({11: -2.5, 41: -3.5}, 40, 3.5 - LSB),
                                            ({11: -3.5, 41: -2.5}, 10, 3.5 - LSB)])
def test_largest_back_step_in_both_orders(dips, code, size):
    got = lane.die_interpolator(table(dips))
    assert got["pi_back_step_code"] == code
    assert got["pi_back_step_ps"] == pytest.approx(size)


def test_back_step_at_the_wrap():
    # code 63 3 ps late: 62 -> 63 forward LSB + 3, the wrap 63 -> 0 back 3 - LSB
    got = lane.die_interpolator(table({63: 3.0}, start=100.0))
    assert got["pi_back_step_code"] == 63
    assert got["pi_back_step_ps"] == pytest.approx(3.0 - LSB)
    assert got["pi_step_ps"] == pytest.approx(LSB + 3.0)


@pytest.mark.parametrize("bad", [None, table()[:63], table()[:31] + [math.nan] + table()[32:],
                                 [14.0] * 64])
def test_interpolator_table_missing_or_garbled_fails(bad):
    with pytest.raises(MeasureError):
        lane.die_interpolator(bad)


def die_result(**over):
    taus = np.arange(0, 62.5, 0.25)
    eye = 100.0 - 5.0 * np.abs(taus - 30.0)          # open 10 .. 50 ps
    res = {"ckd_phase_ps": table({21: -3.0}), "_detail": {"taus": taus.tolist(), "eye": eye.tolist()},
           "noise_mv_rms": 2.0, "budget_total_mv": 10.0, "eye_net_noise_mv": -12.5, "cdr_dither_peak_ps": 1.0,
           "pi_transient_ps": 0.5, "rj_ps": 0.3, "timing_margin_ui": 0.4,
           "bathtub_opening_1e12_ui": 0.57, "cdr_lock_us": 1.25, "cdr_lock_us_p300": 0.75,
           "cdr_lock_us_m300": 1.25, "cdr_unlocked_runs": 0}
    res.update(over)
    return res


def test_die_margin_figures_known():
    got = lane.die_margin_figures(die_result())
    # the opening with a 10 mV budget and 2 mV rms (tests/test_model.py's eye): the eye less
    # 38.12 mV is open where |t - 30| < 12.376, 17.75 .. 42.25 ps, 24.75 ps, less 2 x 7.03 x 0.3
    opening = 24.75 - 2 * 7.03 * 0.3
    inl, step = 3.0 - 3.0 / 64, LSB + 3.0
    assert got["model_bathtub_opening_noise_1e12_ui"] == pytest.approx(opening / UI)
    assert got["timing_margin_noise_ui"] == pytest.approx((opening - 3.0 - 2 * inl - step) / UI)
    assert got["pi_step_ps"] == pytest.approx(step) and got["pi_inl_ps"] == pytest.approx(inl)
    assert got["pi_back_step_code"] == 20
    assert got["eye_net_noise_mv"] == -12.5
    assert got["model_timing_margin_ui"] == 0.4
    assert got["model_budget_total_mv"] == 10.0
    # the budget counts: without it the opening is the noise's alone, 28.75 ps
    free = lane.die_margin_figures(die_result(budget_total_mv=0.0))
    assert free["model_bathtub_opening_noise_1e12_ui"] == pytest.approx((28.75 - 4.218) / UI)
    assert free["timing_margin_noise_ui"] == pytest.approx(got["timing_margin_noise_ui"] + 4.0 / UI)
    # the die's CDR lock: the worse of +300 and -300 ppm, as the model gave it, each beside it
    assert (got["model_cdr_lock_us"], got["model_cdr_lock_us_p300"],
            got["model_cdr_lock_us_m300"], got["model_cdr_unlocked_runs"]) == (1.25, 0.75, 1.25, 0)
    assert list(got)[:6] == ["pi_step_ps", "pi_inl_ps", "pi_back_step_ps", "pi_back_step_code",
                             "timing_margin_noise_ui", "eye_net_noise_mv"]
    # more noise, less margin: 4 mV rms takes 11 ps more
    more = lane.die_margin_figures(die_result(noise_mv_rms=4.0))
    assert more["timing_margin_noise_ui"] == pytest.approx(got["timing_margin_noise_ui"] - 11.0 / UI)


@pytest.mark.parametrize("over", [{"noise_mv_rms": None}, {"noise_mv_rms": math.nan},
                                  {"budget_total_mv": None}, {"budget_total_mv": math.nan},
                                  {"cdr_dither_peak_ps": math.inf}, {"pi_transient_ps": None},
                                  {"_detail": {"taus": [0.0, 0.25]}}, {"ckd_phase_ps": None},
                                  {"eye_net_noise_mv": math.nan}, {"cdr_lock_us": None},
                                  {"cdr_lock_us_m300": math.nan}, {"cdr_unlocked_runs": None}])
def test_die_margin_figures_refuse_a_missing_or_garbled_term(over):
    with pytest.raises(KascaderxError):
        lane.die_margin_figures(die_result(**over))


def ber_log10(taus, a, b, rj):
    """log10 of Q((t - a) / rj) + Q((b - t) / rj), each 1 outside (a, b): the bathtub of an eye
    open from a to b ps, written out here, apart from the model's code."""
    out = []
    for t in taus:
        pl = 0.5 * math.erfc((t - a) / (rj * math.sqrt(2))) if t > a else 1.0
        pr = 0.5 * math.erfc((b - t) / (rj * math.sqrt(2))) if t < b else 1.0
        out.append(math.log10(max(min(pl + pr, 1.0), 1e-300)))
    return np.array(out)


def bathtub_result(noise_mv_rms=2.0):
    res = die_result(corner="tt", boost_code=1, eye_centre_tau_ps=30.0, cdr_tau_ps=28.0,
                     noise_mv_rms=noise_mv_rms)
    res.update(bathtub_opening_noise_1e12_ui=0.39, timing_margin_noise_ui=0.1)
    return res


def test_die_bathtub_plot_shows_both_curves_and_the_cdrs_instant(tmp_path, monkeypatch):
    """The eye 100 - 5 |t - 30| mV on a 0.25 ps grid is open (above 0) from 10.25 to 49.75 ps;
    with the result's 10 mV budget and 2 mV rms of noise, 10 + 2 x 7.03 x 2 = 38.12 mV off it,
    from 17.75 to 42.25 ps (the open span's ends are grid instants: model.open_span). x is in UI from the eye's centre (30 ps),
    the CDR's instant at 28 ps is -0.032 UI."""
    kept = plotcheck.capture(monkeypatch)
    res = bathtub_result()
    path = tmp_path / "sub" / "bathtub_die1_tt.png"
    model.plot_bathtub_noise(res, path, who="die 1")
    assert plotcheck.png_size(path) == (500, 340)          # 5.0 x 3.4 in at 100 dpi
    (ax,) = kept[-1].axes
    got = plotcheck.curves(ax)
    taus = np.array(res["_detail"]["taus"])
    x_without, y_without = got["without device noise"]
    (x_with, y_with), = [v for k, v in got.items() if k.startswith("with the budget (10.0 mV) and device noise (2.0 mV rms")]
    np.testing.assert_allclose(x_without, (taus - 30.0) / UI)
    np.testing.assert_allclose(x_with, x_without)
    np.testing.assert_allclose(y_without, ber_log10(taus, 10.25, 49.75, 0.3), atol=1e-9)
    np.testing.assert_allclose(y_with, ber_log10(taus, 17.75, 42.25, 0.3), atol=1e-9)
    # the noise narrows the bathtub, never widens it
    assert np.all(y_with >= y_without - 1e-12) and np.any(y_with > y_without + 1)
    cdr, = [v for k, v in got.items() if k == "CDR's sampling instant"]
    assert np.allclose(cdr[0], -2.0 / UI)
    assert any(np.allclose(y, -12.0) and len(set(y)) == 1 for k, (x, y) in got.items() if k.startswith("_"))
    title = ax.get_title()
    assert "die 1" in title and "tt" in title and "0.57 UI" in title and "0.39 UI with noise" in title
    assert "margin 0.40 UI, 0.10 UI with noise" in title


def test_die_bathtub_plot_differs_with_the_noise_and_refuses_a_missing_term(tmp_path):
    a, b, c = tmp_path / "a.png", tmp_path / "b.png", tmp_path / "c.png"
    model.plot_bathtub_noise(bathtub_result(2.0), a, who="die 1")
    model.plot_bathtub_noise(bathtub_result(4.0), b, who="die 1")
    model.plot_bathtub_noise(bathtub_result(2.0), c, who="die 1")
    assert a.read_bytes() != b.read_bytes() and a.read_bytes() == c.read_bytes()
    res = bathtub_result()
    with pytest.raises(KeyError):
        model.plot_bathtub_noise({k: v for k, v in res.items() if k != "noise_mv_rms"},
                                 tmp_path / "x.png")
    assert not (tmp_path / "x.png").exists()


def test_die_model_figures_known_and_refused():
    res = {"budget_residual_offset_mv": 0.4, "budget_frontend_offset_mv": 1.8,
           "budget_sensitivity_mv": 0.03, "trim_step_mv": 1.5, "aperture_ps": 3.6,
           "pulse_tfe_code": 39, "cpu_s": {"pulse": 120.0, "die_slicers": 95.5},
           "die_slicer_light": {"flip_step_mv": 8.0, "aperture_do_ps": 3.0},
           "die_slicer_trained_mv": {"de": -7.5, "do": 0.6}}
    got = lane.die_model_figures(res)
    assert got == {"model_budget_residual_offset_mv": 0.4, "model_budget_frontend_offset_mv": 1.8,
                   "model_budget_sensitivity_mv": 0.03, "model_trim_step_mv": 1.5,
                   "model_aperture_ps": 3.6, "model_pulse_tfe_code": 39,
                   "model_slicer_flip_step_mv": 8.0, "model_slicer_aperture_do_ps": 3.0,
                   "model_slicer_de_trained_mv": -7.5, "model_slicer_do_trained_mv": 0.6,
                   "model_cpu_pulse_s": 120.0, "model_cpu_die_slicers_s": 95.5}
    assert isinstance(got["model_pulse_tfe_code"], int)
    for over in ({"trim_step_mv": None}, {"aperture_ps": math.nan}, {"cpu_s": {"pulse": math.inf}},
                 {"die_slicer_light": {"flip_step_mv": 8.0}}, {"die_slicer_light": None}):
        with pytest.raises(MeasureError):
            lane.die_model_figures({**res, **over})


def test_load_check_figures_known_and_refused():
    chk = {"code": 1, "error_mv": 0.031, "pulse_error_mv": 0.044, "bound_mv": 0.5,
           "points_load": 5100, "points_whole": 5230}
    got = lane.load_check_figures({"pulse_load_check": chk})
    assert got == {"pulse_load_error_mv": 0.031, "pulse_load_pulse_error_mv": 0.044,
                   "pulse_load_bound_mv": 0.5, "pulse_load_code": 1,
                   "pulse_load_points_whole": 5230, "pulse_load_points_load": 5100}
    assert isinstance(got["pulse_load_code"], int)
    for over in ({"error_mv": None}, {"pulse_error_mv": math.nan}, {"code": True}):
        with pytest.raises(MeasureError):
            lane.load_check_figures({"pulse_load_check": {**chk, **over}})
    with pytest.raises(MeasureError):
        lane.load_check_figures({})
