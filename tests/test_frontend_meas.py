"""Known-answer tests of the front end's measurement code (kascaderx/frontend_meas.py)."""

import math
import re

import numpy as np
import pytest

from kascaderx import frontend_meas as fm
from kascaderx.measure import MeasureError

ROOT = fm.ROOT


def ctle_response(f, fz=2e9, fp1=12e9, fp2=30e9, k=0.25):
    """|H| of k (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)): a zero and two poles."""
    s = 1j * np.asarray(f) / 1.0
    return np.abs(k * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2)))


def sweep():
    return np.logspace(0, 11, 11 * 40 + 1)  # 1 Hz to 100 GHz, 40 points a decade


# ------------------------------------------------------------------ peaking arithmetic

def test_peaking_known_answer():
    f = sweep()
    h = ctle_response(f)
    r = fm.peaking_from_ac(f, h)
    exact = 20 * math.log10(ctle_response([8e9])[0] / 0.25)
    assert r["peaking_db"] == pytest.approx(exact, abs=0.01)
    # the peak of |H| from a fine grid
    fine = np.logspace(9, 11, 20001)
    hf = ctle_response(fine)
    assert r["f_peak_ghz"] == pytest.approx(fine[np.argmax(hf)] / 1e9, rel=0.06)
    assert r["peak_db"] == pytest.approx(20 * math.log10(hf.max() / 0.25), abs=0.02)
    # -3 dB above the peak: the last frequency where |H| falls through peak / sqrt 2
    f3 = fine[np.nonzero(hf >= hf.max() / math.sqrt(2))[0][-1]]
    assert r["f3db_ghz"] == pytest.approx(f3 / 1e9, rel=0.01)
    assert r["h_dc"] == pytest.approx(0.25)


def test_peaking_sign_and_gain():
    f = sweep()
    low = ctle_response(f, fz=20e9, fp1=3e9)   # a low-pass: 8 GHz below DC
    r = fm.peaking_from_ac(f, low)
    assert r["peaking_db"] < -5
    pad = np.full_like(f, 0.5)
    r = fm.peaking_from_ac(f, ctle_response(f), hpad=pad)
    assert r["dc_gain_db"] == pytest.approx(20 * math.log10(0.25 / 0.5), abs=1e-9)


def test_peaking_needs_dc_point():
    f = np.logspace(6, 11, 201)
    with pytest.raises(MeasureError):
        fm.peaking_from_ac(f, ctle_response(f))


def test_peaking_not_flat_at_first_point():
    f = sweep()
    h = ctle_response(f) * (1 + 1.0 / (1 + f))  # still moving at 1 Hz: not DC
    with pytest.raises(MeasureError):
        fm.peaking_from_ac(f, h)


def test_peaking_short_or_bad_sweep():
    f = np.logspace(0, 9, 361)
    with pytest.raises(MeasureError):
        fm.peaking_from_ac(f, ctle_response(f))  # stops at 1 GHz
    f = sweep()
    h = ctle_response(f)
    h[100] = np.nan
    with pytest.raises(MeasureError):
        fm.peaking_from_ac(f, h)
    with pytest.raises(MeasureError):
        fm.peaking_from_ac(f[::-1], ctle_response(f[::-1]))


def test_read_ac_good_and_garbled(tmp_path):
    f = sweep()
    h = ctle_response(f)
    good = tmp_path / "ac.txt"
    good.write_text("frequency hd hpad\n" + "".join(f"{a:.9e} {b:.9e} 0.5\n" for a, b in zip(f, h)))
    ff, w = fm.read_ac(good)
    assert fm.peaking_from_ac(ff, w["hd"], w["hpad"])["peaking_db"] == pytest.approx(
        fm.peaking_from_ac(f, h)["peaking_db"], abs=1e-6)
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency hd hpad\n1 0.25 0.5\n2 garbage 0.5\n" + "3 0.25 0.5\n" * 10)
    with pytest.raises(MeasureError):
        fm.read_ac(bad)
    short = tmp_path / "short.txt"
    short.write_text("frequency hd hpad\n1 0.25 0.5\n")
    with pytest.raises(MeasureError):
        fm.read_ac(short)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("frequency hd\n" + "1 0.25\n" * 20)
    with pytest.raises(MeasureError):
        fm.read_ac(wrong)
    with pytest.raises(MeasureError):
        fm.read_ac(tmp_path / "missing.txt")


# ------------------------------------------------------------------ offsets

def test_offset_worst_both_orders():
    a = fm.offset_stats([1.0, -3.0, 2.0])
    assert a["worst_mv"] == 3.0 and a["worst_seed"] == 1
    b = fm.offset_stats([2.0, -3.0, 1.0][::-1])
    assert b["worst_mv"] == 3.0 and b["worst_seed"] == 1
    c = fm.offset_stats([-4.0, 3.0, 1.0])
    assert c["worst_mv"] == 4.0 and c["worst_seed"] == 0
    d = fm.offset_stats([1.0, 3.0, -4.0])
    assert d["worst_mv"] == 4.0 and d["worst_seed"] == 2
    e = fm.offset_stats([1.0, -1.0, 3.0, -3.0])
    assert e["sigma_mv"] == pytest.approx(math.sqrt(20 / 3))
    assert e["mean_mv"] == 0.0


def test_offset_stats_garbled():
    with pytest.raises(MeasureError):
        fm.offset_stats([1.0])
    with pytest.raises(MeasureError):
        fm.offset_stats([1.0, float("nan")])


# ------------------------------------------------------------------ peak-distortion eye

def test_pd_eye_known_answer():
    ui = 62.5e-12
    t = np.arange(0, 60 * ui, 0.25e-12)
    tpk = 10 * ui
    # main cursor 0.3 V, cursors +1 = -0.08, +2 = +0.02, -1 = 0.01, as triangles 0.6 UI wide at
    # the base (so the eye is largest at the main cursor's peak, where it is exactly
    # 0.3 - 0.08 - 0.02 - 0.01)
    def tri(tc, a):
        return a * np.clip(1 - np.abs(t - tc) / (0.3 * ui), 0, None)
    p = tri(tpk, 0.3) + tri(tpk + ui, -0.08) + tri(tpk + 2 * ui, 0.02) + tri(tpk - ui, 0.01)
    r = fm.pd_eye(t, p)
    assert r["eye_v"] == pytest.approx(0.3 - 0.08 - 0.02 - 0.01, abs=1e-9)
    assert r["t0"] == pytest.approx(tpk, abs=0.3e-12)
    # a cursor's sign does not matter, its size does
    r2 = fm.pd_eye(t, tri(tpk, 0.3) + tri(tpk + ui, 0.08))
    assert r2["eye_v"] == pytest.approx(0.22, abs=1e-9)


def test_pd_eye_short_response():
    ui = 62.5e-12
    t = np.arange(0, 10 * ui, 0.25e-12)
    with pytest.raises(MeasureError):
        fm.pd_eye(t, np.exp(-((t - 5 * ui) / ui) ** 2))


# ------------------------------------------------------------------ offsets at one point

def test_read_point():
    v, cm = fm.read_point("v(slc_p) = 5.010000e-01\nv(slc_n) = 4.990000e-01\n")
    assert v == pytest.approx(2e-3) and cm == pytest.approx(0.5)
    v, cm = fm.read_point("v(slc_p) = 4.990000e-01\nv(slc_n) = 5.010000e-01\n")
    assert v == pytest.approx(-2e-3)
    for text in ("nothing here\n", "v(slc_p) = x\nv(slc_n) = 0.5\n",
                 "v(slc_p) = 0.5\n",                                   # one side missing
                 "v(slc_p) = 0.05\nv(slc_n) = 0.05\n"):              # not the front end's point
        with pytest.raises(MeasureError):
            fm.read_point(text)


# ------------------------------------------------------------------ the calibration rule

def linear_table(raw_mv, step_mv=5.0):
    """Output at each code of a trim that lowers it by step_mv a code, raw_mv at code 32."""
    return [raw_mv - step_mv * (c - 32) for c in range(64)]


def test_rule_positive_offset():
    # +23 mV raw, 5 mV a code: 32 -> 33 (18) -> 34 (13) -> 35 (8) -> 36 (3) -> 37 (-2): stops at 37
    code, timed_out, steps, out = fm.calibrate_table(linear_table(23.0))
    assert (code, timed_out, steps) == (37, False, 5)
    assert out == pytest.approx(-2.0)


def test_rule_negative_offset():
    # -23 mV raw: decisions low, the code falls: 31 (-18) .. 27 (2): stops at 27
    code, timed_out, steps, out = fm.calibrate_table(linear_table(-23.0))
    assert (code, timed_out, steps) == (27, False, 5)
    assert out == pytest.approx(2.0)


def test_rule_residual_within_one_step():
    for raw in np.linspace(-150, 150, 61):
        code, timed_out, _, out = fm.calibrate_table(linear_table(float(raw), 5.0))
        assert not timed_out and abs(out) <= 5.0 + 1e-9


def test_rule_times_out_beyond_reach():
    # +200 mV raw, 5 mV a code: code 63 still leaves +45 mV; the rule stops at 63, timed out
    code, timed_out, steps, out = fm.calibrate_table(linear_table(200.0))
    assert timed_out and code == 63 and steps == 31
    assert out == pytest.approx(200.0 - 5.0 * 31)
    code, timed_out, steps, out = fm.calibrate_table(linear_table(-200.0))
    assert timed_out and code == 0 and steps == 32
    assert out == pytest.approx(-200.0 + 5.0 * 32)


def test_rule_crossed_polarity_walks_away():
    # a trim that raises the output with the code: the rule walks to the end and times out
    table = [10.0 + 5.0 * (c - 32) for c in range(64)]
    code, timed_out, _, out = fm.calibrate_table(table)
    assert timed_out and code == 63 and out == pytest.approx(165.0)


def test_rule_step_budget():
    seen = []
    def decide(c):
        seen.append(c)
        return True
    code, timed_out, steps = fm.calibrate(decide, max_steps=5)
    assert timed_out and code == 37 and steps == 5 and seen == [32, 33, 34, 35, 36, 37]


def test_rule_garbled_table():
    with pytest.raises(MeasureError):
        fm.calibrate_table([1.0] * 63)
    bad = linear_table(10.0)
    bad[33] = float("nan")
    with pytest.raises(MeasureError):
        fm.calibrate_table(bad)
    with pytest.raises(MeasureError):
        fm.calibrate(lambda c: True, start=64)


def test_trim_bits():
    assert fm.trim_bits(32) == (0, 0, 0, 0, 0, 1)
    assert fm.trim_bits(1) == (1, 0, 0, 0, 0, 0)
    assert fm.trim_bits(45) == (1, 0, 1, 1, 0, 1)
    for bad in (-1, 64, 3.0, True):
        with pytest.raises(MeasureError):
            fm.trim_bits(bad)


def test_trim_figures():
    t = linear_table(3.0, 5.0)
    t[40] -= 2.0                   # one step of 7 mV, the next of 3 mV
    r = fm.trim_figures(t)
    assert r["step_mv"] == pytest.approx(7.0) and r["min_step_mv"] == pytest.approx(3.0)
    assert r["reach_up_mv"] == pytest.approx(5.0 * 31)
    assert r["reach_down_mv"] == pytest.approx(5.0 * 32)
    assert r["range_mv"] == pytest.approx(5.0 * 31) and r["monotonic"]
    # unequal reaches in the other order: the smaller one is the range
    t2 = [v * (0.5 if c < 32 else 1.0) for c, v in enumerate(linear_table(0.0, 5.0))]
    r2 = fm.trim_figures(t2)
    assert r2["reach_down_mv"] == pytest.approx(80.0) and r2["range_mv"] == pytest.approx(80.0)
    # a crossed trim: negative reaches, not monotonic
    r3 = fm.trim_figures(list(reversed(linear_table(0.0, 5.0))))
    assert r3["range_mv"] < 0 and not r3["monotonic"]
    with pytest.raises(MeasureError):
        fm.trim_figures([0.0] * 10)


def test_trimmed_stats_worst_both_orders():
    a = [{"die": 1, "trimmed_mv": 2.0, "timed_out": False},
         {"die": 2, "trimmed_mv": -4.5, "timed_out": False},
         {"die": 3, "trimmed_mv": 3.0, "timed_out": True}]
    r = fm.trimmed_stats(a)
    assert r["trimmed_worst_mv"] == 4.5 and r["trimmed_worst_die"] == 2 and r["timeouts"] == 1
    r = fm.trimmed_stats(list(reversed(a)))
    assert r["trimmed_worst_mv"] == 4.5 and r["trimmed_worst_die"] == 2
    b = [{"die": 1, "trimmed_mv": -6.0, "timed_out": False},
         {"die": 2, "trimmed_mv": 5.0, "timed_out": False}]
    assert fm.trimmed_stats(b)["trimmed_worst_die"] == 1
    assert fm.trimmed_stats(list(reversed(b)))["trimmed_worst_die"] == 1
    with pytest.raises(MeasureError):
        fm.trimmed_stats([{"die": 1, "trimmed_mv": None, "timed_out": False}])
    with pytest.raises(MeasureError):
        fm.trimmed_stats([])


# ------------------------------------------------------------------ the draws

def test_frontend_paths_and_draws():
    devs = fm.frontend_paths()
    paths = [d.path for d in devs]
    assert all(p.startswith("xfe.") or p.startswith("xbias.") for p in paths)
    bias = sorted(p for p in paths if p.startswith("xbias."))
    assert bias == ["xbias.npeq1", "xbias.npeq2", "xbias.npfe", "xbias.npls"]
    for need in ("xfe.xls.ntail_p", "xfe.xeq1.nin_n", "xfe.xeq2.nnc_p", "xfe.xtrim.nu5"):
        assert need in paths
    d1 = fm.frontend_draws(1, devices=devs)
    # the same as the lane's table for die 1, and another die draws others
    from kascaderx import mismatch
    lane = mismatch.draws(1)
    assert all(d1[p] == lane[p] for p in d1)
    assert fm.frontend_draws(2, devices=devs) != d1
    only = fm.frontend_draws(1, devices=devs, only=r"\.ntail")
    assert set(only) == set(d1)
    assert all((v == d1[p]) if ".ntail" in p else v == 0.0 for p, v in only.items())


def test_deck_names_like_the_lane(tmp_path):
    class R:
        header = tmp_path / "h.spice"
        netlist = tmp_path / "n.spice"
        corner = "tt"
        wsens = 1.0
    deck = fm.write_trim_deck(R, tmp_path, "x", 0).read_text()
    assert "\nXfe pad_p pad_n slc_p slc_n" in deck and "\nXbias iref" in deck
    assert "Vtfe_5 tfe_5_s 0 {vdd}" in deck and "Vtfe_0 tfe_0_s 0 0" in deck


# ------------------------------------------------------------------ the session logic, on a stand-in

class FakeSession:
    """Stands in for ngspice: the output is 10 x the sum of the altered draws (V) less 5 mV a
    trim code above 32 (a linear trim of the stated polarity), common mode 0.5 V."""

    step_v = 5e-3

    def __init__(self, deck, run, log, timeout=600):
        self.draw_sum = 0.0
        self.bits = {}
        self.ops = 0
        self.have = False

    def cmd(self, text):
        import re as _re
        m = _re.match(r"alter @n\.\S+\[delvtrand\] = (\S+)$", text)
        if m:
            self.draw_sum += float(m.group(1))
            return ""
        m = _re.match(r"alter vtfe_(\d) dc = (\S+)$", text)
        if m:
            self.bits[int(m.group(1))] = float(m.group(2)) > 0.3
            return ""
        if text.startswith("alter v"):
            return ""
        if text == "destroy all":
            self.have = False
            return ""
        if text == "op":
            self.ops += 1
            self.have = True
            return ""
        if text.startswith("print v(slc_p) v(slc_n)"):
            if not self.have:
                return "Warning: vector slc_p is not available\n"
            code = sum(1 << k for k, b in self.bits.items() if b)
            off = 10 * self.draw_sum - self.step_v * (code - 32)
            return f"v(slc_p) = {0.5 + off / 2:.9e}\nv(slc_n) = {0.5 - off / 2:.9e}\n"
        raise AssertionError(f"unexpected command {text}")

    def close(self):
        pass


class FakeRun:
    def __init__(self, tmp_path):
        self.header = tmp_path / "h.spice"
        self.netlist = tmp_path / "n.spice"
        self.corner = "tt"
        self.wsens = 1.0
        self.vdd = 0.7


def test_offset_mismatch_on_a_stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(fm, "Session", FakeSession)
    res = fm.offset_mismatch(FakeRun(tmp_path), tmp_path, seeds=6)
    devs = fm.frontend_paths()
    for k in range(6):          # die k + 1 at index k, its raw offset 10 x the sum of its draws
        want = 10e3 * sum(fm.frontend_draws(k + 1, devices=devs).values())
        assert res["offsets_mv"][k] == pytest.approx(want, abs=1e-3)
        code, timed_out, _, out = fm.calibrate_table([want - 5.0 * (c - 32) for c in range(64)])
        assert res["codes"][k] == code and res["timed_out"][k] == timed_out
        assert res["trimmed_mv"][k] == pytest.approx(out, abs=1e-3)
    worst = int(np.argmax(np.abs(res["offsets_mv"])))
    assert res["worst_seed"] == worst + 1          # the die, not the index
    assert res["worst_mv"] == pytest.approx(abs(res["offsets_mv"][worst]))
    assert res["trimmed_worst_mv"] == pytest.approx(max(abs(v) for v in res["trimmed_mv"]))


def test_trim_sweep_and_die_on_a_stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(fm, "Session", FakeSession)
    sw = fm.trim_sweep(FakeRun(tmp_path), tmp_path, boosts=(0, 3))
    assert sw[0]["step_mv"] == pytest.approx(5.0) and sw[0]["range_mv"] == pytest.approx(155.0)
    assert sw[0]["monotonic"] and sw[3]["table_mv"][32] == pytest.approx(0.0, abs=1e-9)
    d = fm.die_frontend(FakeRun(tmp_path), tmp_path, 4, code=1)
    want = 10e3 * sum(fm.frontend_draws(4).values())
    assert d["raw_mv"] == pytest.approx(want, abs=1e-3) and len(d["table_mv"]) == 64
    assert d["table_mv"][63] == pytest.approx(want - 5.0 * 31, abs=1e-3)


def test_a_point_that_prints_nothing_fails(tmp_path, monkeypatch):
    class Silent(FakeSession):
        def cmd(self, text):
            if text == "op":
                return ""              # the op "ran" but left no vectors
            return super().cmd(text)
    monkeypatch.setattr(fm, "Session", Silent)
    with pytest.raises(MeasureError):
        fm.die_frontend(FakeRun(tmp_path), tmp_path, 1)


# ------------------------------------------------------------------ headroom at full swing

def headroom_sweep(a=0.8, b=0.25):
    v = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.025), 12)
    pad = 0.5 * v
    out = a * b * np.tanh(pad / b)        # small-signal gain a, compressing toward a b
    return v, pad, out


def test_headroom_known_answer():
    v, pad, out = headroom_sweep()
    m1 = 0.05 - 0.4 * np.abs(v)           # least -0.19 V at either end
    m2 = 0.08 - 0.1 * v                   # least 0.02 V at +0.6 V
    r = fm.headroom_figures(v, pad, out, {"a": m1, "b": m2}, {"a": "tail", "b": "pair"})
    assert r["least_mv"] == pytest.approx(-190.0)
    assert r["least_device"] == "a"
    assert r["least_tail_mv"] == pytest.approx(-190.0)
    assert r["least_pair_mv"] == pytest.approx(20.0)
    assert r["least_pair_device"] == "b"
    assert r["rest_tail_mv"] == pytest.approx(50.0)
    assert r["rest_pair_mv"] == pytest.approx(80.0)
    assert r["pad_reach_mv"] == pytest.approx(300.0)
    # central difference of tanh over +-12.5 mV: within 0.2 % of the slope 0.8
    assert r["gain_small"] == pytest.approx(0.8, rel=2e-3)
    full = 0.8 * 0.25 * math.tanh(0.3 / 0.25) / 0.3
    assert r["gain_full"] == pytest.approx(full, rel=1e-9)
    assert r["gain_ratio"] == pytest.approx(full / 0.8, rel=2e-3)
    assert r["gain_ratio"] < 0.9


def test_headroom_worst_both_orders():
    v, pad, out = headroom_sweep()
    lo = 0.03 - 0.2 * np.abs(v)           # least -0.09 V
    hi = 0.03 - 0.1 * np.abs(v)           # least -0.03 V
    for names in (("x", "y"), ("y", "x")):
        margins = {names[0]: lo, names[1]: hi}
        r = fm.headroom_figures(v, pad, out, margins, {names[0]: "tail", names[1]: "tail"})
        assert r["least_device"] == names[0]
        assert r["least_mv"] == pytest.approx(-90.0)
        margins = {names[0]: hi, names[1]: lo}
        r = fm.headroom_figures(v, pad, out, margins, {names[0]: "tail", names[1]: "tail"})
        assert r["least_device"] == names[1]


def test_headroom_switch_is_reported_not_held():
    v, pad, out = headroom_sweep()
    r = fm.headroom_figures(v, pad, out, {"t": 0.05 + 0 * v, "s": -0.1 + 0 * v},
                            {"t": "tail", "s": "switch"})
    assert r["least_mv"] == pytest.approx(50.0)
    assert r["least_switch_mv"] == pytest.approx(-100.0)
    with pytest.raises(MeasureError):
        fm.headroom_figures(v, pad, out, {"s": -0.1 + 0 * v}, {"s": "switch"})


def test_headroom_garbled():
    v, pad, out = headroom_sweep()
    good = {"a": 0.05 + 0 * v}
    roles = {"a": "tail"}
    with pytest.raises(MeasureError):                      # swapped output: negative gain
        fm.headroom_figures(v, pad, -out, good, roles)
    with pytest.raises(MeasureError):                      # swapped pads
        fm.headroom_figures(v, -pad, out, good, roles)
    with pytest.raises(MeasureError):                      # not up to the full swing
        fm.headroom_figures(v[4:-4], pad[4:-4], out[4:-4], {"a": good["a"][4:-4]}, roles)
    with pytest.raises(MeasureError):                      # no point at zero
        w = v + 0.0125
        fm.headroom_figures(w, pad, out, good, roles)
    with pytest.raises(MeasureError):                      # a margin of the wrong length
        fm.headroom_figures(v, pad, out, {"a": good["a"][:-1]}, roles)
    bad = out.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        fm.headroom_figures(v, pad, bad, good, roles)
    with pytest.raises(MeasureError):                      # no device
        fm.headroom_figures(v, pad, out, {}, {})
    with pytest.raises(MeasureError):                      # unknown role
        fm.headroom_figures(v, pad, out, good, {"a": "mirror"})


def test_headroom_devices_of_the_front_end():
    devs = {d["path"]: d for d in fm.headroom_devices()}
    assert devs["n.xfe.xls.ntail_p"]["role"] == "tail"
    assert devs["n.xfe.xls.ntail_p"]["d"] == "xfe.xls.sp"
    assert devs["n.xfe.xls.ntail_p"]["s"] == "0"
    assert devs["n.xfe.xeq2.nin_p"]["role"] == "pair"
    assert devs["n.xfe.xeq2.nin_p"]["d"] == "slc_n"        # stage 2's drain is the slicer net
    assert devs["n.xfe.xeq1.nnct_n"]["role"] == "tail"
    assert devs["n.xfe.xtrim.nu5"]["role"] == "tail"
    assert devs["n.xfe.xtrim.nsp5"]["role"] == "switch"
    assert devs["n.xfe.xtrim.nsp5"]["d"] == "xfe.ls_p"
    for p in devs:                                          # no diode, inverter or boost switch
        assert not re.search(r"nbias|ninv|nsw", p)


def test_load_draws_rename_the_lane_slicers():
    from kascaderx import mismatch
    table = mismatch.draws(5)
    d = fm.load_draws(table)
    for lane_name, deck_name in fm.LOAD_SLICERS.items():
        lane_devs = {p[len(lane_name):]: v for p, v in table.items() if p.startswith(lane_name)}
        deck_devs = {p[len(deck_name):]: v for p, v in d.items() if p.startswith(deck_name)}
        assert lane_devs == deck_devs and lane_devs
    assert {p: v for p, v in d.items() if p.startswith(("xfe.", "xbias."))} == {
        p: v for p, v in table.items() if p.startswith(("xfe.", "xbias."))}
    assert not any(p.startswith(("xsde.", "xck.", "xdde.")) for p in d)
    with pytest.raises(MeasureError):
        fm.load_draws({p: v for p, v in table.items() if not p.startswith("xseo.")})
    with pytest.raises(MeasureError):
        fm.load_draws({p: v for p, v in table.items() if not p.startswith("xbias.")})


def test_die_frontend_trims_on_a_stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(fm, "Session", FakeSession)
    got = fm.die_frontend_trims(FakeRun(tmp_path), tmp_path, 4, codes=(0, 2))
    want = 10e3 * sum(fm.frontend_draws(4).values())
    code, timed_out, _, out = fm.calibrate_table([want - 5.0 * (c - 32) for c in range(64)])
    assert sorted(got) == [0, 2]
    for c in (0, 2):
        assert got[c]["raw_mv"] == pytest.approx(want, abs=1e-3)
        assert got[c]["code"] == code and got[c]["timed_out"] == timed_out
        assert got[c]["trimmed_mv"] == pytest.approx(out, abs=1e-3)
        assert got[c]["timed_out"] or abs(got[c]["trimmed_mv"]) <= 5.0 + 1e-6
    with pytest.raises(MeasureError):
        fm.die_frontend_trims(FakeRun(tmp_path), tmp_path, 4, codes=(0, 4))
    with pytest.raises(MeasureError):
        fm.die_frontend_trims(FakeRun(tmp_path), tmp_path, 4, codes=())


def test_run_deck_retries_the_operating_point_with_gmin_stepping(tmp_path, monkeypatch):
    from kascaderx import frontend_meas as fm, runenv
    deck = tmp_path / "fe.sp"
    deck.write_text("* deck\n" + fm.OP_OPTIONS + "\nR1 a 0 1\n.end\n")
    seen = []

    def fake(d, run, log):
        seen.append(d.name)
        if fm.OP_OPTIONS in d.read_text().splitlines():
            raise runenv.SetupError("ngspice failed on fe.sp: The operating point could not be simulated")
        return "ok " + d.name
    monkeypatch.setattr(runenv, "ngspice", fake)
    assert fm.run_deck(deck, None) == "ok fe_gmin.sp"
    assert seen == ["fe.sp", "fe_gmin.sp"]
    again = (tmp_path / "fe_gmin.sp").read_text().splitlines()
    assert fm.OP_FALLBACK in again and fm.OP_OPTIONS not in again and "R1 a 0 1" in again


def test_run_deck_raises_other_failures_and_a_second_failure(tmp_path, monkeypatch):
    from kascaderx import frontend_meas as fm, runenv
    deck = tmp_path / "fe.sp"
    deck.write_text(fm.OP_OPTIONS + "\n.end\n")

    def other(d, run, log):
        raise runenv.SetupError("ngspice failed: unknown subckt")
    monkeypatch.setattr(runenv, "ngspice", other)
    with pytest.raises(runenv.SetupError, match="unknown subckt"):
        fm.run_deck(deck, None)

    def always_op(d, run, log):
        raise runenv.SetupError(f"ngspice failed on {d.name}: The operating point could not be simulated")
    monkeypatch.setattr(runenv, "ngspice", always_op)
    with pytest.raises(runenv.SetupError, match="fe_gmin.sp"):
        fm.run_deck(deck, None)
    # a deck without the options line is not rewritten
    plain = tmp_path / "plain.sp"
    plain.write_text(".end\n")
    with pytest.raises(runenv.SetupError, match="plain.sp"):
        fm.run_deck(plain, None)
    assert not (tmp_path / "plain_gmin.sp").exists()


def _trim_sim_with(monkeypatch, fail_first_op):
    """A TrimSim on a stand-in session: the first `op` fails (as ngspice's source stepping alone
    did at ff) when fail_first_op, later ones give 0.52 V and 0.50 V."""
    from kascaderx import frontend_meas as fm
    seen = []

    class FakeSession:
        def __init__(self, deck, run, log):
            self.ops = 0

        def cmd(self, text):
            seen.append(text)
            if text == "op":
                self.ops += 1
                if fail_first_op and self.ops == 1:
                    raise fm.MeasureError("ngspice: Error: Transient op failed, timestep too "
                                          "small (on 'op', deck.sp)")
            if text.startswith("print"):
                return "v(slc_p) = 5.200000e-01\nv(slc_n) = 5.000000e-01\n"
            return ""

        def close(self):
            pass

    class Run:
        vdd = 0.7

    monkeypatch.setattr(fm, "Session", FakeSession)
    return fm.TrimSim(Run(), "deck.sp", "deck.log", None, 0), seen


def test_trim_sim_retries_a_failed_operating_point_with_gmin_stepping(monkeypatch):
    sim, seen = _trim_sim_with(monkeypatch, True)
    assert abs(sim.output_mv(32) - 20.0) < 1e-9
    assert sim.gmin_retries == 1
    i = seen.index("option gminsteps=1")
    assert seen[i + 1:i + 4] == ["destroy all", "op", "option gminsteps=0"]


def test_trim_sim_without_a_failure_keeps_source_stepping(monkeypatch):
    sim, seen = _trim_sim_with(monkeypatch, False)
    assert abs(sim.output_mv(32) - 20.0) < 1e-9
    assert sim.gmin_retries == 0 and not any(c.startswith("option") for c in seen)
