"""Bench dfe's figure code (kascaderx/dfe_bench.py): known answers tight enough for a factor of 2
or a swapped sign, unequal values in both orders where a worst or best is picked, and missing or
garbled inputs, which must fail with the project's error."""

import math

import numpy as np
import pytest

from kascaderx import dfe_bench, slicer_meas
from kascaderx.measure import MeasureError


# ------------------------------------------------------------------ h tables
def test_measured_pairs_sorted_and_signed():
    assert dfe_bench.measured_pairs({4: 3.0, 0: 0.0, 1: 0.5}, "de") == [(0, 0.0), (1, 0.5), (4, 3.0)]
    assert dfe_bench.measured_pairs([(0, 0.0), (2, -1.0)], "ne") == [(0, 0.0), (2, -1.0)]


@pytest.mark.parametrize("points, slicer", [
    ({0: 0.0, 1: -0.5}, "de"),          # de moves up
    ({0: 0.0, 1: 0.5}, "no"),           # no moves down
    ({0: 0.0, 1: -0.2, 63: -90.0}, "xe"),   # xe moves up: its highest code the wrong way
    ({1: 0.5, 2: 1.0}, "xe"),           # no code 0
    ({0: 0.3, 1: 0.5}, "do"),           # code 0 not 0
    ({0: 0.0}, "de"),                   # one code
    ({0: 0.0, 64: 1.0}, "de"),          # code out of range
    ({0: 0.0, 1: float("nan")}, "de"),  # not finite
    ({0: 0.0, 1: "x"}, "de"),           # garbled
    (None, "de"),                       # missing
    ({0: 0.0, 1: 1.0}, "ee"),           # no threshold DAC on an edge slicer's table here
])
def test_measured_pairs_refuses(points, slicer):
    with pytest.raises(MeasureError):
        dfe_bench.measured_pairs(points, slicer)


def test_a_low_code_the_wrong_way_is_carried_and_counted():
    pts = {0: 0.0, 1: 0.69, 2: 0.2, 4: -1.0, 63: -92.0}
    assert dfe_bench.measured_pairs(pts, "ne")[1] == (1, 0.69)
    assert dfe_bench.wrong_way_codes(pts, "ne") == [1, 2]
    assert dfe_bench.wrong_way_codes({0: 0.0, 1: 0.3, 63: 90.0}, "de") == []
    assert dfe_bench.wrong_way_codes({0: 0.0, 1: -0.3, 63: 90.0}, "de") == [1]


def test_grid_table_straight_between_measured_codes():
    t = dfe_bench.grid_table({0: 0.0, 10: 10.0, 63: 116.0}, "de")
    assert len(t) == 64
    assert t[0] == 0.0 and t[10] == 10.0 and t[63] == 116.0
    assert t[5] == pytest.approx(5.0)
    assert t[20] == pytest.approx(10.0 + 10 * 106.0 / 53)      # 30.0
    tn = dfe_bench.grid_table({0: 0.0, 2: -1.0, 63: -62.0}, "ne")
    assert tn[1] == pytest.approx(-0.5) and tn[3] == pytest.approx(-2.0)


def test_grid_table_needs_code_63():
    with pytest.raises(MeasureError, match="code 63"):
        dfe_bench.grid_table({0: 0.0, 10: 10.0}, "de")


class _Run:
    corner = "ss"


def test_h_tables_calls_each_slicer_with_the_die():
    seen = []

    def fake(run, folder, slicer, die, codes, corner, resolution_mv):
        assert resolution_mv == dfe_bench.H_RESOLUTION_MV
        seen.append((slicer, die, tuple(codes), corner))
        sign = dfe_bench.H_SIGN[slicer]
        return [(c, sign * 1.5 * c) for c in codes]
    got = dfe_bench.h_tables(_Run(), "/tmp/x", 1, (0, 1, 63), measure=fake)
    assert sorted(s for s, *_ in seen) == sorted(dfe_bench.H_SLICERS)
    assert all(d == 1 and c == (0, 1, 63) and k == "ss" for _, d, c, k in seen)
    assert got["de"][63] == pytest.approx(94.5) and got["ne"][63] == pytest.approx(-94.5)
    seen.clear()
    got = dfe_bench.h_tables(_Run(), "/tmp/x", 1, dfe_bench.H_CODES_OF, measure=fake)
    by = {s: c for s, _, c, _ in seen}
    assert by["xe"] == dfe_bench.H_CODES_XE and by["no"] == dfe_bench.H_CODES_SPEC
    assert 40 in got["xe"] and 40 not in got["de"] and 16 in got["ne"]
    with pytest.raises(MeasureError, match="no h codes given for slicer do"):
        dfe_bench.h_tables(_Run(), "/tmp/x", 1, {"de": (0, 63)}, measure=fake)


def test_h_tables_refuses_a_wrong_sign_and_a_missing_measurement(monkeypatch):
    def wrong(run, folder, slicer, die, codes, corner, resolution_mv):
        return [(c, 1.5 * c) for c in codes]          # ne and no moving up at code 63
    with pytest.raises(MeasureError, match="wrong way"):
        dfe_bench.h_tables(_Run(), "/tmp/x", 1, (0, 1, 63), measure=wrong)
    monkeypatch.delattr(slicer_meas, "h_table", raising=False)
    with pytest.raises(MeasureError, match="h_table"):
        dfe_bench.h_tables(_Run(), "/tmp/x", 1, (0, 1, 63))


# ------------------------------------------------------------------ DFE slicers
def _die_run(raw, code, step=1.4, trace=None):
    """A die_job-like result of a slicer whose offset is raw + (c - 32) x step."""
    off = lambda c: raw + (c - 32) * step                                  # noqa: E731
    sgn = 1 if code > 32 else -1
    return {"raw_mv": raw, "code": code, "trimmed_mv": off(code),
            "step_code": code - sgn, "step_code_mv": off(code - sgn),
            "lsb_code": code + sgn, "lsb_code_mv": off(code + sgn), "lsb_step_mv": step,
            "cal_trace": trace}


def test_dfe_lane_slicers_tables_through_the_measured_offsets():
    runs = {"ne": _die_run(-5.6, 36), "no": _die_run(2.8, 30), "xe": _die_run(0.0, 32)}
    got = dfe_bench.dfe_lane_slicers(runs)
    assert got["offsets_mv"] == [-5.6, 2.8, 0.0]
    ne = got["tables_mv"][0]
    assert ne[32] == pytest.approx(-5.6) and ne[36] == pytest.approx(0.0)
    assert ne[40] == pytest.approx(5.6)                       # on its step beyond
    assert got["codes"] == {"ne": 36, "no": 30, "xe": 32}
    assert got["uncal_offsets_mv"] == [0.0, 0.0, 0.0]         # no trace: no cal shift


def test_dfe_lane_slicers_refuses_missing():
    runs = {"ne": _die_run(-5.6, 36), "no": _die_run(2.8, 30)}
    with pytest.raises(MeasureError, match="xe"):
        dfe_bench.dfe_lane_slicers(runs)
    bad = {"ne": _die_run(-5.6, 36), "no": _die_run(2.8, 30), "xe": _die_run(0.0, 32)}
    del bad["no"]["lsb_step_mv"]
    with pytest.raises(MeasureError, match="no"):
        dfe_bench.dfe_lane_slicers(bad)


def test_lane_dfe_dict_needs_all_five_tables():
    sl = {"offsets_mv": [1, 2, 3], "uncal_offsets_mv": [0, 0, 0], "tables_mv": [[0] * 64] * 3}
    tabs = {s: [0.0] * 64 for s in ("de", "do", "ne", "no")}
    with pytest.raises(MeasureError, match="xe"):
        dfe_bench.lane_dfe_dict(sl, tabs)
    tabs["xe"] = [0.0] * 64
    d = dfe_bench.lane_dfe_dict(sl, tabs)
    assert set(d["h_tables_mv"]) == set(dfe_bench.H_SLICERS) and d["offsets_mv"] == [1, 2, 3]


# ------------------------------------------------------------------ figures
def test_trained_tau_known_answers():
    tab = [float(k) * 125 / 64 for k in range(64)]
    # 7.5 + 0 + 10 = 17.5 ps; peak at 80 ps: (17.5 - 80) / 62.5 = -1 -> tau 80 + 0 = 80
    assert dfe_bench.trained_tau_ps(tab, 0, 10.0, 80.0) == pytest.approx(80.0)
    # code 8: 7.5 + 15.625 + 10 = 33.125 -> 95.625 (15.625 ps after the peak)
    assert dfe_bench.trained_tau_ps(tab, 8, 10.0, 80.0) == pytest.approx(95.625)
    # code 56: 7.5 + 109.375 + 10 = 126.875 = 80 + 46.875 -> folds to 80 - 15.625
    assert dfe_bench.trained_tau_ps(tab, 56, 10.0, 80.0) == pytest.approx(64.375)
    # the aperture adds, it does not subtract (a swapped sign moves 20 ps the other way)
    assert dfe_bench.trained_tau_ps(tab, 8, 20.0, 80.0) - dfe_bench.trained_tau_ps(
        tab, 8, 10.0, 80.0) == pytest.approx(10.0)


@pytest.mark.parametrize("tab, code", [([0.0] * 63, 1), ([0.0] * 64, 64), ([0.0] * 64, True),
                                       (None, 1), ([float("nan")] * 64, 3)])
def test_trained_tau_refuses(tab, code):
    with pytest.raises(MeasureError):
        dfe_bench.trained_tau_ps(tab, code, 10.0, 80.0)


def test_h1_error_factor_and_sign():
    assert dfe_bench.h1_error(5.0, 10.0) == (pytest.approx(0.0), pytest.approx(0.0))
    pct, signed = dfe_bench.h1_error(10.0, 10.0)        # h = p1 (a factor 2): 100 %
    assert pct == pytest.approx(100.0) and signed == pytest.approx(5.0)
    pct, signed = dfe_bench.h1_error(4.0, 10.0)
    assert pct == pytest.approx(20.0) and signed == pytest.approx(-1.0)
    pct, signed = dfe_bench.h1_error(6.0, 10.0)
    assert pct == pytest.approx(20.0) and signed == pytest.approx(1.0)
    # h of the wrong sign is far off, not 0 %
    assert dfe_bench.h1_error(-5.0, 10.0)[0] == pytest.approx(200.0)


@pytest.mark.parametrize("h, p1", [(5.0, 0.0), (5.0, -10.0), (None, 10.0), (5.0, None),
                                   (float("nan"), 10.0), ("x", 10.0)])
def test_h1_error_refuses(h, p1):
    with pytest.raises(MeasureError):
        dfe_bench.h1_error(h, p1)


def test_pd_eye_error_known_answers_both_orders():
    assert dfe_bench.pd_eye_error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert dfe_bench.pd_eye_error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert dfe_bench.pd_eye_error_pct(100.0, 80.0) == pytest.approx(25.0)   # over the transistors'
    assert dfe_bench.pd_eye_error_pct(100.0, 50.0) == pytest.approx(100.0)


@pytest.mark.parametrize("m, t", [(80.0, 0.0), (80.0, -5.0), (None, 80.0), (80.0, None),
                                  (float("nan"), 80.0)])
def test_pd_eye_error_refuses(m, t):
    with pytest.raises(MeasureError):
        dfe_bench.pd_eye_error_pct(m, t)


def _cand(rows, taus):
    return {"rows": np.array(rows, float), "taus": np.array(taus, float), "main": 1}


def test_model_eye_trained_best_phase_both_orders():
    # cursors [pre, p0, p1, p2]: eye = p0 - |pre| - |p2| - |p1 - 2h|
    a = [2.0, 100.0, 20.0, 3.0]       # h = 10: 100 - 5 - 0 = 95
    b = [1.0, 90.0, 10.0, 1.0]        # h = 10: 90 - 2 - 10 = 78
    eye, tau = dfe_bench.model_eye_trained(_cand([a, b], [10.0, 20.0]), 10.0)
    assert (eye, tau) == (pytest.approx(95.0), 10.0)
    eye, tau = dfe_bench.model_eye_trained(_cand([b, a], [10.0, 20.0]), 10.0)
    assert (eye, tau) == (pytest.approx(95.0), 20.0)
    # h = p1 (a factor 2 too large) costs abs(p1 - 2 p1) = p1
    eye, _ = dfe_bench.model_eye_trained(_cand([a], [10.0]), 20.0)
    assert eye == pytest.approx(100.0 - 5.0 - 20.0)
    # a swapped sign of h costs 2 p1 more
    eye, _ = dfe_bench.model_eye_trained(_cand([a], [10.0]), -10.0)
    assert eye == pytest.approx(100.0 - 5.0 - 40.0)


def test_model_eye_trained_refuses():
    with pytest.raises(MeasureError):
        dfe_bench.model_eye_trained({"rows": [[1.0, 2.0]]}, 1.0)
    with pytest.raises(MeasureError):
        dfe_bench.model_eye_trained(_cand([[2.0, 100.0, 20.0]], [1.0, 2.0]), 1.0)


def test_lane_codes_from_training():
    tr = {"trims": [30, 31, 20, 40], "dfe_trims": [33, 34, 35], "pi_code": 12, "tsk_code": 9,
          "h_code": 6, "lv_code": 44, "tfe_code": 39}
    c = dfe_bench.lane_codes({"boost_code": 3}, tr)
    assert c == {"boost": 3, "pi": 12, "tfe": 39, "tsk": 9, "dfe_en": 1, "h": 6, "lv": 44,
                 "tde": 30, "tdo": 31, "tee": 20, "teo": 40, "tne": 33, "tno": 34, "txe": 35}
    del tr["h_code"]
    with pytest.raises(MeasureError, match="h_code"):
        dfe_bench.lane_codes({"boost_code": 3}, tr)
    tr["h_code"] = 64
    with pytest.raises(MeasureError, match="h"):
        dfe_bench.lane_codes({"boost_code": 3}, tr)


def test_bench_exits_non_zero_on_a_missing_input(monkeypatch, tmp_path):
    """A run that fails (here the model's, refused at once) ends the bench with one line and
    exit code 2, never with figures."""
    from kascaderx import model

    def refuse(*a, **k):
        raise model.ModelError("no pulse responses")
    monkeypatch.setattr(model, "measure_and_model", refuse)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dfe_bench.entry(["--corner", "ss", "--dir", str(tmp_path / "run")]) == 2
    assert not math.isnan(0.0)
