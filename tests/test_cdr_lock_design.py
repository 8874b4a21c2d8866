"""The design script benches/design/cdr_lock.py on the four nets' tables: scaled() scales every
table it is given, and lock() runs model.lock_runs on the lane of those tables at the skew code."""

import importlib.util
import pathlib

import numpy as np
import pytest

from kascaderx import model
from kascaderx.behav_lane import unwrap_phases

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "design" / "cdr_lock.py"
LSB = 125.0 / 64


def script():
    spec = importlib.util.spec_from_file_location("cdr_lock_design", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def tables():
    c = np.arange(64)
    bump = 1.5 * np.sin(2 * np.pi * c / 16)
    return {"ckd_phase_ps": list(np.mod(14 + LSB * c + bump, 125)),
            "ckd_b_phase_ps": list(np.mod(76.5 + LSB * c - bump, 125)),
            "cke_phase_ps": list(np.mod(45.25 + LSB * c + 0.5 * bump, 125)),
            "cke_b_phase_ps": list(np.mod(105.0 + LSB * c, 125))}


def test_scaled_scales_each_of_the_four_tables():
    cl = script()
    pi = tables()
    flat = cl.scaled(pi, 0.0)
    for k in pi:
        u = unwrap_phases(flat[k])
        assert np.allclose(np.diff(u), LSB), k             # a straight line
        assert np.mean(u - unwrap_phases(pi[k])) == pytest.approx(0.0, abs=1e-9)
    double = cl.scaled(pi, 2.0)
    dev = lambda t: unwrap_phases(t) - np.arange(64) * LSB    # noqa: E731
    for k in pi:
        d0, d2 = dev(pi[k]), dev(double[k])
        assert np.allclose(d2 - d2.mean(), 2 * (d0 - d0.mean())), k
    two = {k: pi[k] for k in ("ckd_phase_ps", "cke_phase_ps")}
    assert set(cl.scaled(two, 0.5)) == set(two)


def test_lock_runs_on_the_tables_at_the_skew_code(monkeypatch):
    cl = script()
    seen = {}

    def fake_lane(R, pi, sl, rj):
        seen["pi"], seen["rj"] = pi, rj
        return {"lane": 1}

    def fake_runs(lane, params, centre, skew_code=8, seed=1, **k):
        seen.update(skew=skew_code, seed=seed, centre=centre)
        return {"cdr_lock_us_p300": 1.5, "cdr_lock_us_m300": 0.75,
                "traces": {300.0: {"start_code": 16, "err_ui": [0.0], "codes": [0]},
                           -300.0: {"start_code": 48, "err_ui": [0.0], "codes": [0]}}}
    monkeypatch.setattr(model, "lock_lane", fake_lane)
    monkeypatch.setattr(model, "lock_runs", fake_runs)
    got = cl.lock(None, None, tables(), {}, 31.0, seed=2, rj=0.3, skew=11)
    assert seen["skew"] == 11 and seen["seed"] == 2 and seen["centre"] == 31.0
    assert seen["pi"]["cke_b_phase_ps"] == tables()["cke_b_phase_ps"]
    assert got[300.0][:2] == (1.5, 16) and got[-300.0][:2] == (0.75, 48)
