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


def four(ckd, ckd_b=None, cke_b_dips=None):
    """The four nets' tables: ckd as given, ckd_b as given or ckd + 62.5 ps, cke ckd + 31.25 ps,
    cke_b ckd_b + 31.25 ps with {code: ps} added."""
    ckd = np.asarray(ckd, float)
    ckd_b = np.mod(ckd + 62.5, 125.0) if ckd_b is None else np.asarray(ckd_b, float)
    cke_b = ckd_b + 31.25
    for k, d in (cke_b_dips or {}).items():
        cke_b[k] += d
    return {"ckd_phase_ps": list(ckd), "ckd_b_phase_ps": list(ckd_b),
            "cke_phase_ps": list(np.mod(ckd + 31.25, 125.0)),
            "cke_b_phase_ps": list(np.mod(cke_b, 125.0))}


def test_forward_line_has_no_back_step():
    got = lane.die_interpolator(four(table()))
    assert got["pi_step_ps"] == pytest.approx(LSB)
    assert got["pi_inl_ps"] == pytest.approx(0.0, abs=1e-9)
    assert got["pi_back_step_ps"] == 0.0 and got["pi_back_step_code"] == -1


def test_one_step_backwards_known():
    # code 21 3 ps early: 20 -> 21 goes back 3 - LSB, 21 -> 22 forward LSB + 3
    got = lane.die_interpolator(four(table({21: -3.0})))
    assert got["pi_step_ps"] == pytest.approx(LSB + 3.0)
    assert got["pi_back_step_ps"] == pytest.approx(3.0 - LSB)
    assert got["pi_back_step_code"] == 20
    assert got["pi_inl_ps"] == pytest.approx(3.0 - 3.0 / 64)
    # 3 ps late instead: the step back is the next one, 21 -> 22
    late = lane.die_interpolator(four(table({21: 3.0})))
    assert late["pi_back_step_code"] == 21 and late["pi_step_ps"] == pytest.approx(LSB + 3.0)
    assert late["pi_back_step_ps"] == pytest.approx(3.0 - LSB)
    # a step forward of more than the others is no step back
    wide = lane.die_interpolator(four(table({k: 1.0 for k in range(21, 64)})))
    assert wide["pi_back_step_code"] == -1 and wide["pi_step_ps"] == pytest.approx(LSB + 1.0)


@pytest.mark.parametrize("dips,code,size", [({11: -2.5, 41: -3.5}, 40, 3.5 - LSB),
                                            ({11: -3.5, 41: -2.5}, 10, 3.5 - LSB)])
def test_largest_back_step_in_both_orders(dips, code, size):
    got = lane.die_interpolator(four(table(dips)))
    assert got["pi_back_step_code"] == code
    assert got["pi_back_step_ps"] == pytest.approx(size)


def test_back_step_at_the_wrap():
    # code 63 3 ps late: 62 -> 63 forward LSB + 3, the wrap 63 -> 0 back 3 - LSB
    got = lane.die_interpolator(four(table({63: 3.0}, start=100.0)))
    assert got["pi_back_step_code"] == 63
    assert got["pi_back_step_ps"] == pytest.approx(3.0 - LSB)
    assert got["pi_step_ps"] == pytest.approx(LSB + 3.0)


@pytest.mark.parametrize("bad", [None, table()[:63], table()[:31] + [math.nan] + table()[32:],
                                 [14.0] * 64])
@pytest.mark.parametrize("net", ["ckd_phase_ps", "ckd_b_phase_ps", "cke_b_phase_ps"])
def test_interpolator_table_missing_or_garbled_fails(bad, net):
    t = four(table())
    t[net] = bad
    with pytest.raises(MeasureError):
        lane.die_interpolator(t)
    with pytest.raises(MeasureError):
        lane.die_interpolator(None)


@pytest.mark.parametrize("a,b,net", [(3.0, 2.0, "ckd"), (2.0, 3.0, "ckd_b")])
def test_the_worst_data_net_in_both_orders(a, b, net):
    # ckd's code 21 and ckd_b's code 41 early: the step, the INL and the back step are the
    # larger's, and the comment line names its net
    ckd_b = np.mod(np.asarray(table({41: -b})) + 62.5, 125.0)
    t = four(table({21: -a}), ckd_b)
    got = lane.die_interpolator(t)
    assert got["pi_step_ps"] == pytest.approx(LSB + max(a, b))
    assert got["pi_inl_ps"] == pytest.approx(max(a, b) * (1 - 1 / 64))
    assert got["pi_back_step_code"] == (20 if net == "ckd" else 40)
    assert got["pi_step_ckd_ps"] == pytest.approx(LSB + a)
    assert got["pi_step_ckd_b_ps"] == pytest.approx(LSB + b)
    assert got["pi_inl_ckd_b_ps"] == pytest.approx(b * (1 - 1 / 64))
    line = lane.die_interpolator_nets(t)
    assert line.startswith("#") and f"pi_step_ps on {net}," in line
    assert f"pi_back_step_ps on {net};" in line


def test_edge_and_odd_skews_signed():
    # cke_b 2.5 ps early over codes 48 to 63: the edge skew and cke_b against cke
    got = lane.die_interpolator(four(table(), cke_b_dips={c: -2.5 for c in range(48, 64)}))
    assert got["pi_edge_skew_ps"] == pytest.approx(-2.5) and 48 <= got["pi_edge_skew_code"] <= 63
    assert got["pi_edge_skew_cke_b_ps"] == pytest.approx(-2.5)
    assert got["pi_edge_skew_cke_ps"] == pytest.approx(0.0, abs=1e-9)
    assert got["pi_odd_skew_cke_b_ps"] == pytest.approx(-2.5)
    assert got["pi_odd_skew_ckd_b_ps"] == pytest.approx(0.0, abs=1e-9)
    # ckd_b 1.5 ps late: cke_b reads 1.5 ps early against it, and ckd_b late against ckd
    ckd_b = np.mod(np.asarray(table()) + 64.0, 125.0)
    got = lane.die_interpolator(four(table(), ckd_b))
    assert got["pi_odd_skew_ckd_b_ps"] == pytest.approx(1.5)
    assert got["pi_edge_skew_cke_b_ps"] == pytest.approx(0.0, abs=1e-9)   # cke_b follows ckd_b here
    got = lane.die_interpolator({**four(table(), ckd_b), "cke_b_phase_ps": four(table())["cke_b_phase_ps"]})
    assert got["pi_edge_skew_ps"] == pytest.approx(-1.5)


def test_trimmed_edge_skew_moves_cke_b_by_the_trim_at_the_code():
    t = four(table(), cke_b_dips={c: -2.5 for c in range(48, 64)})
    trim = [0.75 * (c - 8) for c in range(16)]
    assert lane.trimmed_edge_skew(t, 8) == pytest.approx(-2.5)         # no table: no move
    assert lane.trimmed_edge_skew({**t, "skew_trim_ps": trim}, 8) == pytest.approx(-2.5)
    # code 10 delays cke_b 1.5 ps: codes 48..63 are -1.0, the rest +1.5 late
    assert lane.trimmed_edge_skew({**t, "skew_trim_ps": trim}, 10) == pytest.approx(1.5)
    assert lane.trimmed_edge_skew({**t, "skew_trim_ps": trim}, 6) == pytest.approx(-4.0)
    for bad in (16, -1, 8.0, True):
        with pytest.raises(MeasureError):
            lane.trimmed_edge_skew({**t, "skew_trim_ps": trim}, bad)
    with pytest.raises(MeasureError):
        lane.trimmed_edge_skew({**t, "skew_trim_ps": trim[:15]}, 8)


def die_result(**over):
    taus = np.arange(0, 62.5, 0.25)
    eye = 100.0 - 5.0 * np.abs(taus - 30.0)          # open 10 .. 50 ps
    res = {**four(table({21: -3.0}), cke_b_dips={c: -2.5 for c in range(48, 64)}),
           "skew_trim_ps": [0.5 * (c - 8) for c in range(16)], "cdr_lock_skew_code": 11,
           "_detail": {"taus": taus.tolist(), "eye": eye.tolist()},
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
    assert got["model_cdr_lock_skew_code"] == 11
    assert list(got)[:4] == ["pi_step_ps", "pi_inl_ps", "pi_back_step_ps", "pi_back_step_code"]
    assert list(got)[8:17] == ["pi_edge_skew_ps", "pi_edge_skew_code", "pi_edge_skew_cke_ps",
                               "pi_edge_skew_cke_b_ps", "pi_odd_skew_ckd_b_ps",
                               "pi_odd_skew_cke_b_ps", "pi_edge_skew_trimmed_ps",
                               "timing_margin_noise_ui", "eye_net_noise_mv"]
    # the edge skew as measured and with cke_b at the lock runs' skew code (11: +1.5 ps)
    assert got["pi_edge_skew_ps"] == pytest.approx(-2.5)
    assert got["pi_edge_skew_trimmed_ps"] == pytest.approx(1.5)
    # more noise, less margin: 4 mV rms takes 11 ps more
    more = lane.die_margin_figures(die_result(noise_mv_rms=4.0))
    assert more["timing_margin_noise_ui"] == pytest.approx(got["timing_margin_noise_ui"] - 11.0 / UI)


@pytest.mark.parametrize("over", [{"noise_mv_rms": None}, {"noise_mv_rms": math.nan},
                                  {"budget_total_mv": None}, {"budget_total_mv": math.nan},
                                  {"cdr_dither_peak_ps": math.inf}, {"pi_transient_ps": None},
                                  {"_detail": {"taus": [0.0, 0.25]}}, {"ckd_phase_ps": None},
                                  {"eye_net_noise_mv": math.nan}, {"cdr_lock_us": None},
                                  {"cdr_lock_us_m300": math.nan}, {"cdr_unlocked_runs": None},
                                  {"ckd_b_phase_ps": None}, {"cke_b_phase_ps": table()[:60]},
                                  {"cdr_lock_skew_code": None}])
def test_die_margin_figures_refuse_a_missing_or_garbled_term(over):
    with pytest.raises(KascaderxError):
        lane.die_margin_figures(die_result(**over))


# log10 of the one-sided Gaussian tail 0.5 erfc(Q / sqrt 2), typed in (tables of the normal
# distribution): Q = 2.5 gives 6.2097e-3, Q = 5 2.8665e-7, Q = 7.03 1.0327e-12 (the 1e-12 point of
# the model's Q_1E12), Q = 7.5 3.1909e-14
LOG10_TAIL = {2.5: -2.20693, 5.0: -6.54265, 7.03: -11.98604, 7.5: -13.49609}


def at(taus, y, t):
    """y at the grid instant t (ps)."""
    (k,), = np.nonzero(np.isclose(taus, t))
    return y[k]


def check_bathtub(taus, y, a, b, rj):
    """The bathtub of an eye open from a to b ps (grid instants) with rj ps rms: log10 1 = 0 at
    and outside the ends; 2.5, 5 and 7.5 sigma inside either end the typed-in tails; far inside
    below 1e-16 (the other side's tail no longer adds)."""
    assert np.all(y[(taus <= a + 1e-9) | (taus >= b - 1e-9)] == 0.0)
    for q in (2.5, 5.0, 7.5):
        assert at(taus, y, a + q * rj) == pytest.approx(LOG10_TAIL[q], abs=1e-4), (q, "left")
        assert at(taus, y, b - q * rj) == pytest.approx(LOG10_TAIL[q], abs=1e-4), (q, "right")
    assert at(taus, y, (a + b) / 2) < -16


def test_bathtub_known_answers_in_both_directions():
    """model.bathtub on the eye 100 - 5 |t - 30| mV (open 10.25 to 49.75 ps on the 0.25 ps
    grid): at 0.3 ps rms the tails above; at 0.75 / 7.03 ps rms the instant 0.75 ps inside an
    end is 7.03 sigma from it, 1.03e-12 (log10 -11.986); an eye skewed to one side moves its
    bathtub with it."""
    taus = np.arange(0, 62.5, 0.25)
    eye = 100.0 - 5.0 * np.abs(taus - 30.0)
    check_bathtub(taus, model.bathtub(taus, eye, 0.3), 10.25, 49.75, 0.3)
    y = model.bathtub(taus, eye, 0.75 / 7.03)
    assert at(taus, y, 11.0) == pytest.approx(LOG10_TAIL[7.03], abs=1e-4)
    assert at(taus, y, 49.0) == pytest.approx(LOG10_TAIL[7.03], abs=1e-4)
    skew = np.where(taus < 30.0, 100.0 - 5.0 * (30.0 - taus), 100.0 - 10.0 * (taus - 30.0))
    check_bathtub(taus, model.bathtub(taus, skew, 0.3), 10.25, 39.75, 0.3)     # open 10 .. 40 ps
    check_bathtub(taus, model.bathtub(taus, skew[::-1], 0.3), 62.25 - 39.75, 62.25 - 10.25, 0.3)


def bathtub_result(noise_mv_rms=2.0):
    res = die_result(corner="tt", boost_code=1, eye_centre_tau_ps=30.0, cdr_tau_ps=28.0,
                     noise_mv_rms=noise_mv_rms)
    res.update(bathtub_opening_noise_1e12_ui=0.39, timing_margin_noise_ui=0.1)
    return res


def test_die_bathtub_plot_shows_both_curves_and_the_cdrs_instant(tmp_path, monkeypatch):
    """The eye 100 - 5 |t - 30| mV on a 0.25 ps grid is open (above 0) from 10.25 to 49.75 ps;
    with the result's 10 mV budget and 2 mV rms of noise, 10 + 2 x 7.03 x 2 = 38.12 mV off it,
    from 17.75 to 42.25 ps (the open span's ends are grid instants: model.open_span). x is in UI from the eye's centre (30 ps),
    the CDR's instant at 28 ps is -0.032 UI. The title holds the margins that bench lane prints
    (die_margin_figures: the die's interpolator as drawn), not the result's own."""
    kept = plotcheck.capture(monkeypatch)
    res = bathtub_result()
    margins = lane.die_margin_figures(res)
    path = tmp_path / "sub" / "bathtub_die1_tt.png"
    model.plot_bathtub_noise(res, margins, path, 1, label="design run of commit abc1234")
    assert plotcheck.png_size(path) == (500, 360)          # 5.0 x 3.6 in at 100 dpi
    (ax,) = kept[-1].axes
    got = plotcheck.curves(ax)
    taus = np.array(res["_detail"]["taus"])
    x_without, y_without = got["without device noise"]
    (x_with, y_with), = [v for k, v in got.items() if k.startswith("with the budget (10.0 mV) and device noise (2.0 mV rms")]
    np.testing.assert_allclose(x_without, (taus - 30.0) / UI)
    np.testing.assert_allclose(x_with, x_without)
    check_bathtub(taus, np.asarray(y_without), 10.25, 49.75, 0.3)
    check_bathtub(taus, np.asarray(y_with), 17.75, 42.25, 0.3)
    # the noise narrows the bathtub, never widens it
    assert np.all(y_with >= y_without - 1e-12) and np.any(y_with > y_without + 1)
    cdr, = [v for k, v in got.items() if k == "CDR's sampling instant"]
    assert np.allclose(cdr[0], -2.0 / UI)
    assert any(np.allclose(y, -12.0) and len(set(y)) == 1 for k, (x, y) in got.items() if k.startswith("_"))
    title = ax.get_title()
    opening = (24.75 - 2 * 7.03 * 0.3) / UI
    inl, step = 3.0 - 3.0 / 64, LSB + 3.0
    margin = (24.75 - 2 * 7.03 * 0.3 - 3.0 - 2 * inl - step) / UI
    assert "die 1" in title and "tt" in title and "0.57 UI" in title
    assert f"{opening:.5g} UI with noise" in title
    assert f"margin 0.4 UI, {margin:.5g} UI with noise" in title
    assert "commit abc1234" in title


def test_die_bathtub_plot_differs_with_the_noise_and_refuses_a_missing_term(tmp_path):
    a, b, c = tmp_path / "a.png", tmp_path / "b.png", tmp_path / "c.png"
    for path, noise in ((a, 2.0), (b, 4.0), (c, 2.0)):
        res = bathtub_result(noise)
        model.plot_bathtub_noise(res, lane.die_margin_figures(res), path, 1, label="x")
    assert a.read_bytes() != b.read_bytes() and a.read_bytes() == c.read_bytes()
    res = bathtub_result()
    margins = lane.die_margin_figures(res)
    with pytest.raises(KeyError):
        model.plot_bathtub_noise({k: v for k, v in res.items() if k != "noise_mv_rms"}, margins,
                                 tmp_path / "x.png", 1, label="x")
    with pytest.raises(KascaderxError, match="timing_margin_noise_ui"):
        model.plot_bathtub_noise(res, {**margins, "timing_margin_noise_ui": float("nan")},
                                 tmp_path / "x.png", 1, label="x")
    assert not (tmp_path / "x.png").exists()


def test_die_model_figures_known_and_refused():
    res = {"budget_residual_offset_mv": 0.4, "budget_frontend_offset_mv": 1.8,
           "budget_sensitivity_mv": 0.03, "trim_step_mv": 1.5, "aperture_ps": 3.6,
           "pulse_tfe_code": 39, "pi_time_points": 25242, "pi_codes_retried": 1, "cpu_s": {"pulse": 120.0, "die_slicers": 95.5},
           "die_slicer_light": {"flip_step_mv": 8.0, "aperture_do_ps": 3.0},
           "die_slicer_trained_mv": {"de": -7.5, "do": 0.6}}
    got = lane.die_model_figures(res)
    assert got == {"model_budget_residual_offset_mv": 0.4, "model_budget_frontend_offset_mv": 1.8,
                   "model_budget_sensitivity_mv": 0.03, "model_trim_step_mv": 1.5,
                   "model_aperture_ps": 3.6, "model_pulse_tfe_code": 39,
                   "model_pi_time_points": 25242, "model_pi_codes_retried": 1,
                   "model_slicer_flip_step_mv": 8.0, "model_slicer_aperture_do_ps": 3.0,
                   "model_slicer_de_trained_mv": -7.5, "model_slicer_do_trained_mv": 0.6,
                   "model_cpu_pulse_s": 120.0, "model_cpu_die_slicers_s": 95.5}
    assert isinstance(got["model_pulse_tfe_code"], int) and isinstance(got["model_pi_time_points"], int)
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


@pytest.mark.parametrize("tr_extra,code", [({"tsk_code": 11}, 11), ({}, None), ({"tsk_code": 3}, 3),
                                           ({"tsk_code": "3"}, None)])
def test_trained_codes_make_the_lock_at_the_trained_skew_code(monkeypatch, tmp_path, tr_extra, code):
    """The lock figures bench lane prints are the lane's as trained: trained_codes makes the
    model's lock runs again at the skew code training left, and the transistor lane's codes carry
    it; a training result without one fails."""
    from kascaderx import behav_lane, slicer_meas, train
    res = {"lane_params": {}, "boost_code": 1, "cpu_s": {}, "die_frontend_table_mv": [0.0] * 64}
    asked = []
    monkeypatch.setattr(model, "measure_and_model",
                        lambda run, folder, die, **k: asked.append(k) or res)
    monkeypatch.setattr(behav_lane, "BehavLane", lambda **k: "lane")
    monkeypatch.setattr(train, "train", lambda lane_, folder, boost_code: {
        "status": "done", "pi_code": 20, "trims": [30, 31, 32, 33], "tfe_code": 35, **tr_extra})
    monkeypatch.setattr(slicer_meas, "die_slicer_offsets_at", lambda *a: {"de": 0.5, "do": -0.25})
    monkeypatch.setattr(model, "die_budget", lambda out, fo, ro: out)
    seen = []
    monkeypatch.setattr(model, "lock_at_skew", lambda out, skew_code, log=None: seen.append(skew_code))
    if code is None:
        # a training result without a whole skew trim code fails (one line), never a default
        with pytest.raises(MeasureError):
            lane.trained_codes(None, tmp_path, die=1)
        return
    codes, got, tr = lane.trained_codes(None, tmp_path, die=1)
    # the link's own lock runs (at the reset code) left out: one pass, at the trained code
    assert asked == [{"lock": False}]
    assert seen == [code] and type(seen[0]) is int
    assert codes["tsk"] == code
    assert "lock_trained" in got["cpu_s"]
    assert codes["pi"] == 20 and codes["tfe"] == 35
