"""The DFE model's runs and figures (kascaderx/dfe_model.py) with the runs stood in: the long
runs' plumbing (the long channel's file, the die's trims and draws), the figures on a linear
case whose cursors the test makes itself (tests/test_model.py linear_case), the h table's
sources, and missing inputs, which fail in one line."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import test_model as tm  # noqa: E402

from kascaderx import dfe_eq, dfe_model, model, runenv  # noqa: E402


def fake_runs():
    case = tm.linear_case()
    return {"channel": case["channel"], "responses": {0: case["resp"]},
            "frontend_ac": {0: case["ac"]}, "cpu_s": {"channel": 1.0, "pulse": 2.0,
                                                      "frontend_ac": 0.5},
            "points": 1234}


def fake_res():
    return {"budget_total_mv": 8.0, "noise": tm.FAKE_NOISE, "die_slicer_light": tm.FAKE_SLICER,
            "frontend_offset_worst_mv": 2.0, "frontend_offset_trimmed_worst_mv": 0.5,
            "frontend_offsets_mv": [1.0, -2.0], **model.lane_tables(tm.FAKE_DIE_PI),
            "pi_step_ps": 2.75, "pi_inl_ps": 1.25, "pi_transient_ps": 4.0,
            "cdr_params": model.read_cdr_defaults(tm.CASES / "cdr_defaults_standin.svh"),
            "die_frontend_trims": {str(c): {"code": 30 + c} for c in range(4)}}


def own_pick(runs, table):
    """The test's own DFE pick: cursors of the carried pulse at each instant, the eye of section
    11 at the nearest table code to p1 / 2, the largest."""
    r = runs["responses"][0]
    R = model.Responses(r["t"], r["pulse"], r["rise"], r["fall"], r["zero_level_v"],
                        r["ones_level_v"], tail=model.LinearTail(runs["channel"], runs["frontend_ac"][0]))
    best = None
    for tau in R.t_peak - 31.25 + np.arange(0.0, 62.5, 0.25):
        c, m = model.cursors(lambda x: R.at("p", x), tau)
        hs = [h for _, h in table]
        h = min(hs, key=lambda v: abs(c[m + 1] - 2 * v))
        eye = c[m] - (np.abs(c).sum() - abs(c[m]) - abs(c[m + 1])) - abs(c[m + 1] - 2 * h)
        if best is None or eye > best[0]:
            best = (eye, tau, h, c[m + 1], R)
    return best


def test_the_figures_on_a_linear_case():
    runs, res = fake_runs(), fake_res()
    table = dfe_eq.straight_h_table(1.5)
    fig = dfe_model.figures(runs, res, table)
    eye, tau, h, p1, R = own_pick(runs, table)
    assert fig["eye_height_mv"] == pytest.approx(eye, abs=1e-9)
    assert fig["h_mv"] == pytest.approx(h) and fig["h_code"] == round(h / 1.5)
    assert fig["p1_mv"] == pytest.approx(p1) and fig["h_half_p1_mv"] == pytest.approx(p1 / 2)
    assert p1 > 10                                   # a real first post-cursor to cancel
    assert fig["tau_from_peak_ps"] == pytest.approx(tau - R.t_peak)
    # the off eye is link's on the same responses and blocks
    off = model.link(runs["responses"], tm.FAKE_SLICER, {"worst_mv": 2.0, "trimmed_worst_mv": 0.5,
                     "offsets_mv": [1.0, -2.0]}, {**model.lane_tables(tm.FAKE_DIE_PI), "step_ps": 2.75,
                     "inl_ps": 1.25, "code_change_transient_ps": 4.0}, res["cdr_params"],
                     lock=False, channel=runs["channel"], frontend_ac=runs["frontend_ac"])
    assert fig["off_eye_height_mv"] == pytest.approx(off["eye_height_mv"])
    assert fig["eye_height_mv"] > fig["off_eye_height_mv"]
    # the ideal DAC's eye bounds the table's, and the net eye takes the budget and the noise
    assert fig["ideal_eye_mv"] >= fig["eye_height_mv"] - 1e-9
    sigma = math.hypot(3.0, 4.0)                   # boost code 0's front end and the slicer
    assert fig["noise_mv_rms"] == pytest.approx(sigma)
    assert fig["eye_net_noise_mv"] == pytest.approx(eye - 8.0 - 2 * 7.03 * sigma)
    # the lock point is the model's data centre; the error propagation at the picked h
    assert fig["cdr_tau_from_peak_ps"] == pytest.approx(model.data_centre_ps(R) - R.t_peak)
    assert fig["eye_after_error_mv"] == pytest.approx(eye + abs(p1 - 2 * h) - abs(p1 + 2 * h))
    assert fig["cpu_s"] >= 3.5 and fig["pulse_points"] == 1234
    assert fig["noise_code0_mv_rms"] == pytest.approx(sigma)
    assert fig["eye_net_noise_code0_mv"] == pytest.approx(fig["eye_net_noise_mv"])


def test_the_tables_own_figures():
    got = dfe_model.table_figures([(0, 0.0), (1, 6.5), (2, 7.0), (3, 9.5), (63, 40.0)])
    assert got == {"h_table_code1_mv": 6.5, "h_table_step_mv": 30.5, "h_table_range_mv": 40.0,
                   "h_table_top_code": 63}
    got = dfe_model.table_figures([(3, 9.5), (0, 0.0), (1, -2.0), (2, -7.0)])   # down, unsorted
    assert got["h_table_step_mv"] == 16.5 and got["h_table_code1_mv"] == -2.0


def test_without_a_table_only_the_ideal_figures():
    fig = dfe_model.figures(fake_runs(), fake_res(), None)
    for name in ("eye_height_mv", "eye_net_noise_mv", "h_code", "h_code_at_cdr",
                 "h_table_step_mv"):
        assert name not in fig
    assert fig["h_error_pct"] == pytest.approx(0.0) and fig["ideal_eye_mv"] > 0


def test_missing_parts_of_the_result_fail_in_one_line():
    for key in ("budget_total_mv", "noise", "die_slicer_light", "cdr_params"):
        res = fake_res()
        del res[key]
        with pytest.raises(dfe_eq.DfeModelError) as err:
            dfe_model.figures(fake_runs(), res, dfe_eq.straight_h_table(1.5))
        assert "\n" not in str(err.value)


def test_long_runs_use_the_long_channel_and_the_dies_trims(tmp_path, monkeypatch):
    run = runenv.standalone("tt", tmp_path / "run", cells=["rx_term"])
    seen = {}

    def channel_pulse(r, folder):
        seen["channel"] = r.channel
        return {"dc_gain": 0.5}

    def responses(r, folder, codes, channel, draws, tfe):
        seen.update(resp_channel=r.channel, codes=codes, draws=draws, tfe=tfe)
        return {c: {"points": 10 + c} for c in codes}

    def frontend_ac(r, folder, codes, pad, draws, tfe):
        seen.update(pad=pad, ac_tfe=tfe)
        return {c: {} for c in codes}
    monkeypatch.setattr(dfe_model.pulse, "channel_pulse", channel_pulse)
    monkeypatch.setattr(dfe_model.pulse, "responses", responses)
    monkeypatch.setattr(dfe_model.pulse, "frontend_ac", frontend_ac)
    got = dfe_model.long_runs(run, tmp_path / "dfe", fake_res(), {"x": 1})
    assert seen["channel"].name == runenv.LONG_FILE == seen["resp_channel"].name
    assert run.channel == runenv.FIXTURE_CHANNEL
    assert seen["tfe"] == {0: 30, 1: 31, 2: 32, 3: 33} == seen["ac_tfe"]
    assert seen["draws"] == {"x": 1} and seen["pad"] == pytest.approx(-0.3)
    assert got["points"] == 10 + 11 + 12 + 13
    # another channel_long file (a design run's) goes into the run's wrapper instead
    other = tmp_path / "other_long.sp"
    other.write_text(".subckt channel_long in_p in_n out_p out_n\nr1 in_p out_p 1\n"
                     "r2 in_n out_n 1\n.ends\n")
    dfe_model.long_runs(run, tmp_path / "dfe3", fake_res(), {}, fixture=other)
    assert f".include {other}" in seen["channel"].read_text().splitlines()
    res = fake_res()
    res["die_frontend_trims"] = {"0": {"code": 30}}
    with pytest.raises(dfe_model.DfeRunError):
        dfe_model.long_runs(run, tmp_path / "dfe2", res, {})


def test_the_h_tables_source(tmp_path, monkeypatch):
    run = runenv.standalone("tt", tmp_path / "run", cells=["rx_term"])
    table, line = dfe_model.h_table_for(run, tmp_path, 1, step_mv=1.5)
    assert table[10] == (10, 15.0) and "straight" in line
    from kascaderx import slicer_meas
    monkeypatch.delattr(slicer_meas, "h_table", raising=False)
    table, line = dfe_model.h_table_for(run, tmp_path, 1)
    assert table is None and "none" in line
    calls = {}

    def h_table(r, folder, slicer, die, corner):
        calls.update(slicer=slicer, die=die, corner=corner)
        return [(k, 1.4 * k) for k in range(64)]
    monkeypatch.setattr(slicer_meas, "h_table", h_table, raising=False)
    table, line = dfe_model.h_table_for(run, tmp_path, 1)
    assert calls == {"slicer": "de", "die": 1, "corner": "tt"} and table[63][1] == pytest.approx(88.2)
    monkeypatch.setattr(slicer_meas, "h_table", lambda *a, **k: [(0, 1.0), (1, 2.0)], raising=False)
    with pytest.raises(dfe_eq.DfeModelError):
        dfe_model.h_table_for(run, tmp_path, 1)
    monkeypatch.setenv("SIGNOFF_HEADER", str(run.header))
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(key, str(tmp_path))
    for key, val in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.7"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(key, val)
    with pytest.raises(runenv.SetupError):
        dfe_model.h_table_for(run, tmp_path, 1, step_mv=1.5)


def test_modelled_runs_leaves_out_a_refused_code_and_names_it(monkeypatch):
    from kascaderx import dfe_model, model

    def fake(runs, code):
        if int(code) == 1:
            raise model.ModelError("tail check: the step response has not settled in the span")
        return object()

    monkeypatch.setattr(dfe_model, "_responses", fake)
    runs = {"responses": {0: "r0", 1: "r1", 3: "r3"}, "frontend_ac": {0: "a0", 1: "a1", 3: "a3"},
            "channel": "ch", "cpu_s": {}}
    ok, refused = dfe_model.modelled_runs(runs)
    assert sorted(ok["responses"]) == [0, 3] and sorted(ok["frontend_ac"]) == [0, 3]
    assert list(refused) == [1] and "not settled" in refused[1]
    assert sorted(runs["responses"]) == [0, 1, 3]          # the caller's runs are not changed


def test_modelled_runs_fails_when_no_code_is_modelled(monkeypatch):
    import pytest
    from kascaderx import dfe_eq, dfe_model, model

    def fake(runs, code):
        raise model.ModelError("tail check: refused")

    monkeypatch.setattr(dfe_model, "_responses", fake)
    runs = {"responses": {2: "r2", 3: "r3"}, "frontend_ac": {2: "a2", 3: "a3"}}
    with pytest.raises(dfe_eq.DfeModelError, match="no boost code"):
        dfe_model.modelled_runs(runs)
