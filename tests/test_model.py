"""Tests of the link model (kascaderx/model.py): known-answer cursors, the edge form against
the pulse form, worst-pickers in both orders, budgets, the CDR equations by hand, the phase
chain with known numbers, and missing or garbled inputs."""

import math
import pathlib

import numpy as np
import pytest

from kascaderx import model, model_meas
from kascaderx.behav_lane import BehavLane, T_CK0_PS

CASES = pathlib.Path(__file__).parent / "cases"
UI = 62.5


# ---------------------------------------------------------------- peak distortion

def test_pd_eye_two_known_cursors():
    c = np.array([0.0, -10.0, 100.0, 20.0, 0.0])       # main 100, pre -10, post +20
    assert model.pd_eye(c, 2) == pytest.approx(70.0)
    # a swapped sign on a cursor leaves the worst case, a factor of 2 doubles it
    assert model.pd_eye(np.array([0.0, 10.0, 100.0, -20.0, 0.0]), 2) == pytest.approx(70.0)
    assert model.pd_eye(2 * c, 2) == pytest.approx(140.0)
    # the main cursor's own sign matters
    assert model.pd_eye(np.array([0.0, -10.0, -100.0, 20.0, 0.0]), 2) == pytest.approx(-130.0)


def linear_steps(p_at, t):
    """Rising step of a linear system from its pulse: sum of pulses one UI apart."""
    r = np.zeros_like(t)
    for k in range(0, 200):
        r += p_at(t - k * UI)
    return r


def test_edge_form_equals_pd_for_a_linear_front_end():
    # pulse with a main cursor of 100 mV and two known cursors, samples at UI spacing
    cur = {8: 100.0, 9: -30.0, 7: 12.0}
    def p_at(x):
        x = np.asarray(x, float)
        out = np.zeros_like(x)
        for k, a in cur.items():
            out += a * np.clip(1 - np.abs(x - k * UI) / UI, 0, None)   # triangles
        return out
    taus = np.array([8 * UI])
    n = np.arange(-100, 17)
    x = taus[:, None] - n[None, :] * UI
    r = linear_steps(p_at, x)
    swing = sum(cur.values())
    lo, hi = model.worst_levels(r, r, n, swing)
    assert (lo - hi)[0] == pytest.approx(100 - 30 - 12)
    # lowest one: v_L + 100 - 30 - 12 relative to the zero level, with +-1/2 symbols about mid
    assert lo[0] == pytest.approx(swing / 2 + (100 - 42) / 2)


def test_worst_levels_takes_the_worse_edge():
    # rising step 0 -> 100 in one UI; falling step slower: the zero after a one is higher
    n = np.arange(-3, 2)
    r = np.array([[100.0, 100.0, 100.0, 100.0, 0.0]])
    F = np.array([[100.0, 100.0, 100.0, 60.0, 0.0]])     # a falling edge one UI ago: 60 of 100
    lo, hi = model.worst_levels(r, F, n, 100.0)
    assert lo[0] == pytest.approx(100.0)                   # a one is always fully up
    assert hi[0] == pytest.approx(40.0)                    # 100 - 60: a one just before
    lo2, hi2 = model.worst_levels(F, r, n, 100.0)          # swapped: the one is the worse now
    assert hi2[0] == pytest.approx(0.0)
    assert lo2[0] == pytest.approx(60.0)


def test_open_span_longest_run_both_orders():
    taus = np.arange(10.0)
    a = np.array([1, 1, -1, 1, 1, 1, 1, -1, 1, -1.0])
    assert model.open_span(taus, a)[:2] == (3.0, 6.0)
    assert model.open_span(taus, a[::-1])[:2] == (3.0, 6.0)
    assert model.open_span(taus, -np.abs(a))[2] == 0.0


def test_pick_code_both_orders():
    assert model.pick_code({0: 10.0, 1: 30.0, 2: 20.0}) == 1
    assert model.pick_code({0: 20.0, 1: 30.0, 2: 10.0}) == 1
    assert model.pick_code({3: 5.0, 2: 7.0}) == 2
    with pytest.raises(model.ModelError):
        model.pick_code({})


# ---------------------------------------------------------------- budgets

def test_voltage_budget_and_timing_margin_known():
    b = model.voltage_budget(1.5, -4.0, 2.0)
    assert b["total_mv"] == pytest.approx(2 * (1.5 + 4.0 + 2.0))
    # opening 40 ps, dither 2, INL 1.5, step 2.5: (40 - 4 - 3 - 2.5) / 62.5
    assert model.timing_margin_ui(40.0, 2.0, 1.5, 2.5) == pytest.approx(30.5 / 62.5)
    with pytest.raises(model.ModelError):
        model.timing_margin_ui(40.0, math.nan, 1.5, 2.5)


def test_bathtub_opening_known():
    taus = np.arange(0, 62.5, 0.25)
    eye = np.where((taus >= 10) & (taus < 50), 1.0, -1.0)     # open 40 ps
    op, a, b = model.bathtub_opening(taus, eye, rj_ps=0.3)
    assert op == pytest.approx(40.0 - 2 * 7.03 * 0.3)
    assert (a, b) == (10.0, 49.75)


def triangle_eye():
    """An eye of 100 mV at 30 ps falling 5 mV a ps either way: open from 10 to 50 ps."""
    taus = np.arange(0, 62.5, 0.25)
    return taus, 100.0 - 5.0 * np.abs(taus - 30.0)


def test_noise_opening_known():
    taus, eye = triangle_eye()
    # without noise or budget: open 10.25 .. 49.75 (the eye is 0 at 10 and 50), 39.75 ps less
    # 2 x 7.03 x 0.3
    assert model.noise_opening_ps(taus, eye, 0.0, 0.0) == pytest.approx(39.75 - 4.218)
    assert model.noise_opening_ps(taus, eye, 0.0, 0.0) == pytest.approx(model.bathtub_opening(taus, eye)[0])
    # 2 mV rms: the eye less 28.12 mV is open where |t - 30| < 14.376: 15.75 .. 44.25, 28.75 ps
    assert model.noise_opening_ps(taus, eye, 2.0, 0.0) == pytest.approx(28.75 - 4.218)
    # twice the noise: |t - 30| < 8.752, 21.25 .. 38.75, 17.75 ps
    assert model.noise_opening_ps(taus, eye, 4.0, 0.0) == pytest.approx(17.75 - 4.218)
    # the jitter's share: 0.6 ps rms takes 2 x 7.03 x 0.6 off the same eye
    assert model.noise_opening_ps(taus, eye, 2.0, 0.0, rj_ps=0.6) == pytest.approx(28.75 - 8.436)
    # noise that shuts the eye leaves no opening
    assert model.noise_opening_ps(taus, eye, 8.0, 0.0) == 0.0


def test_noise_opening_takes_the_voltage_budget_off_the_eye():
    taus, eye = triangle_eye()
    # a 40 mV budget and 2 mV rms: the eye less 68.12 mV is open where |t - 30| < 6.376:
    # 23.75 .. 36.25, 12.75 ps, less 2 x 7.03 x 0.3 (not the 28.75 ps of the noise alone)
    assert model.noise_opening_ps(taus, eye, 2.0, 40.0) == pytest.approx(12.75 - 4.218)
    # the budget alone, 40 mV: |t - 30| < 12, 18.25 .. 41.75, 23.75 ps
    assert model.noise_opening_ps(taus, eye, 0.0, 40.0) == pytest.approx(23.75 - 4.218)
    # budget and noise weigh alike in mV: 28.12 mV of budget is 2 mV rms of noise
    assert model.noise_opening_ps(taus, eye, 0.0, 2 * 7.03 * 2.0) == pytest.approx(
        model.noise_opening_ps(taus, eye, 2.0, 0.0))
    # a budget as large as the eye shuts it
    assert model.noise_opening_ps(taus, eye, 0.0, 100.0) == 0.0
    for bad in (None, math.nan, -1.0, "x"):
        with pytest.raises(model.ModelError):
            model.noise_opening_ps(taus, eye, 2.0, bad)


def test_timing_margin_noise_known():
    taus, eye = triangle_eye()
    # opening 24.532 ps less 2 x (1 + 0.5) dither and transient, 2 x 2 INL and a 3 ps step
    got = model.timing_margin_noise_ui(taus, eye, 2.0, 0.0, 1.0, 0.5, 2.0, 3.0)
    assert got == pytest.approx((24.532 - 3.0 - 4.0 - 3.0) / 62.5)
    # each term moves it by its own weight, whatever its sign
    assert model.timing_margin_noise_ui(taus, eye, 2.0, 0.0, -1.0, 0.5, 2.0, -3.0) == pytest.approx(got)
    assert model.timing_margin_noise_ui(taus, eye, 2.0, 0.0, 2.0, 0.5, 2.0, 3.0) == pytest.approx(got - 2 / 62.5)
    assert model.timing_margin_noise_ui(taus, eye, 2.0, 0.0, 1.0, 1.5, 2.0, 3.0) == pytest.approx(got - 2 / 62.5)
    assert model.timing_margin_noise_ui(taus, eye, 2.0, 0.0, 1.0, 0.5, 3.0, 3.0) == pytest.approx(got - 2 / 62.5)
    assert model.timing_margin_noise_ui(taus, eye, 2.0, 0.0, 1.0, 0.5, 2.0, 4.0) == pytest.approx(got - 1 / 62.5)
    # the noise narrows it: 4 mV rms takes 11 ps more than 2 mV
    assert model.timing_margin_noise_ui(taus, eye, 4.0, 0.0, 1.0, 0.5, 2.0, 3.0) == pytest.approx(got - 11.0 / 62.5)
    # with no noise and no budget it is timing_margin_ui on the noiseless opening
    op = model.bathtub_opening(taus, eye)[0]
    assert model.timing_margin_noise_ui(taus, eye, 0.0, 0.0, 1.0, 0.5, 2.0, 3.0) == pytest.approx(
        model.timing_margin_ui(op, 1.5, 2.0, 3.0))
    # the budget narrows it: 40 mV with the 2 mV rms, opening 8.532 ps, 16 ps less
    assert model.timing_margin_noise_ui(taus, eye, 2.0, 40.0, 1.0, 0.5, 2.0, 3.0) == pytest.approx(
        (8.532 - 3.0 - 4.0 - 3.0) / 62.5)
    assert model.timing_margin_noise_ui(taus, eye, 2.0, 40.0, 1.0, 0.5, 2.0, 3.0) == pytest.approx(
        got - 16.0 / 62.5)


@pytest.mark.parametrize("change", [
    {"noise_mv_rms": None}, {"noise_mv_rms": math.nan}, {"noise_mv_rms": -1.0},
    {"noise_mv_rms": "x"}, {"budget_mv": None}, {"budget_mv": math.nan}, {"budget_mv": -2.0},
    {"dither_peak_ps": None}, {"transient_ps": math.inf},
    {"inl_ps": math.nan}, {"step_ps": None}, {"taus": None}, {"eye_mv": None},
    {"eye_mv": "short"}, {"eye_mv": "nan"}, {"taus": "one"}])
def test_timing_margin_noise_refuses_a_missing_or_garbled_term(change):
    taus, eye = triangle_eye()
    args = {"taus": taus, "eye_mv": eye, "noise_mv_rms": 2.0, "budget_mv": 10.0,
            "dither_peak_ps": 1.0, "transient_ps": 0.5, "inl_ps": 2.0, "step_ps": 3.0}
    for k, v in change.items():
        if v == "short":
            v = eye[:-1]
        elif v == "nan":
            v = np.where(taus == 30.0, math.nan, eye)
        elif v == "one":
            v = taus[:1]
        args[k] = v
    with pytest.raises(model.ModelError):
        model.timing_margin_noise_ui(**args)
    if change == {"budget_mv": None}:
        del args["budget_mv"]
        with pytest.raises(TypeError):          # no default: the budget must be given
            model.timing_margin_noise_ui(**args)


# ---------------------------------------------------------------- CDR

def test_cdr_defaults_standin_and_failures(tmp_path):
    p = model.read_cdr_defaults(CASES / "cdr_defaults_standin.svh")
    assert p == {"CDR_FRAC": 8, "CDR_KP": 48, "CDR_KI": 2, "CDR_UPDATE_WORDS": 2,
                 "CDR_LATENCY_WORDS": 4}
    with pytest.raises(model.ModelError):
        model.read_cdr_defaults(tmp_path / "missing.svh")
    text = (CASES / "cdr_defaults_standin.svh").read_text()
    bad = tmp_path / "bad.svh"
    bad.write_text(text.replace("CDR_KI = 2", "CDR_KI = two"))
    with pytest.raises(model.ModelError):
        model.read_cdr_defaults(bad)
    bad.write_text(text.replace("localparam int CDR_KP = 48;\n", ""))
    with pytest.raises(model.ModelError):
        model.read_cdr_defaults(bad)
    bad.write_text(text + "localparam int CDR_KP = 40;\n")
    with pytest.raises(model.ModelError):
        model.read_cdr_defaults(bad)


def test_cdr_update_by_hand():
    # KP 48, KI 2, FRAC 8: pd +1, +1, -1 from acc 0, integ 0
    s = (0, 0)
    acc, integ, code = model.cdr_update(s, +1, 48, 2, 8)
    assert (acc, integ, code) == (48, 2, 0)
    acc, integ, code = model.cdr_update((acc, integ), +1, 48, 2, 8)
    assert (acc, integ, code) == (48 + 48 + 2, 4, 0)
    acc, integ, code = model.cdr_update((acc, integ), -1, 48, 2, 8)
    assert (acc, integ, code) == (98 - 48 + 4, 2, 0)
    # wrap: acc near the top of 2^14
    acc, integ, code = model.cdr_update(((63 << 8) + 250, 0), +1, 48, 2, 8)
    assert (acc, code) == (250 + 48 - 256, 0)
    acc, integ, code = model.cdr_update((10, 0), -1, 48, 2, 8)
    assert (acc, code) == ((1 << 14) + 10 - 48, 63)


def test_bbpd_vote_rule():
    # D: 0 1 1 0; edge between 0 and 1 equals the first (0): +1 (early); between 1 and 0 the
    # edge sample is 0 = the second: -1 (late)
    assert model.bbpd_vote([0, 1, 1, 0], [0, 1, 0, 0], None) == 0
    assert model.bbpd_vote([0, 1, 1, 0], [0, 1, 1, 0], None) == 2
    assert model.bbpd_vote([0, 1, 1, 0], [1, 1, 0, 0], None) == -2
    # the previous word's last bit and edge sample
    assert model.bbpd_vote([1, 1], [1, 1], (0, 0)) == 1
    assert model.bbpd_vote([1, 1], [1, 1], (0, 1)) == -1


def test_lock_time():
    e = [0.4] * 10 + [0.05] * 1000 + [0.2] + [0.0] * 1500
    assert model.lock_time_us(e) == pytest.approx(1011 * 0.002)
    assert model.lock_time_us([0.4] * 1200) is None
    assert model.lock_time_us([0.0] * 999) is None            # the run is shorter than 2 us


# ---------------------------------------------------------------- phase chain

def test_sampling_instant_known():
    assert model.sampling_instant_ps(23.0, 10.0) == pytest.approx(40.5)
    assert model.sampling_instant_ps(120.0, 10.0) == pytest.approx((7.5 + 130.0) % 62.5)
    assert model.tau_of_phase(40.5, 560.0) == pytest.approx(540.5)
    assert model.tau_of_phase(10.0, 560.0) == pytest.approx(572.5)


def test_phase_chain_cdr_lands_on_the_eye():
    """A symmetric pulse peaking 560 ps after launch, a linear interpolator table starting at
    14 ps, aperture 10 ps: the data sample at code c falls at (7.5 + 14 + c 125/64 + 10) mod
    62.5 into the bit. The 0 ppm loop must settle with the data clock near the pulse's peak
    (560 mod 62.5 = 60 ps into the bit, the eye's centre for a symmetric pulse), i.e. near code
    (60 - 31.5) / (125/64) = 14.6 (or 14.6 + 32)."""
    t = np.arange(0, 2000e-12, 0.25e-12)
    v = 0.2 * np.exp(-0.5 * ((t - 560e-12) / 30e-12) ** 2)
    ckd = [(14 + c * 125 / 64) % 125 for c in range(64)]
    cke = [(14 + 31.25 + c * 125 / 64) % 125 for c in range(64)]
    lane = BehavLane(t, v, ckd, cke, 10.0, offsets_mv=[0, 0, 0, 0], trim_step_mv=1.5, rj_ps=0.3)
    p = model.read_cdr_defaults(CASES / "cdr_defaults_standin.svh")
    run = model.run_cdr(lane, p, 1500, start_code=40, centre_tau_ps=560.0)
    tail = np.array(run["err_ui"][-500:])
    assert np.max(np.abs(tail)) < 0.125
    code = run["codes"][-1]
    assert min(abs(code - 14.6), abs(code - 46.6)) < 4
    assert model.sampling_instant_ps(ckd[code], 10.0) == pytest.approx(560 % 62.5, abs=8)


# ---------------------------------------------------------------- responses

def synthetic_responses(scale=1.0):
    t = np.arange(0, 32 * UI + 0.25, 0.25) * 1e-12
    tp = t * 1e12
    def p_at(x):
        return scale * (100 * np.exp(-0.5 * ((x - 540) / 20) ** 2)
                        + 2.0 * np.where(x > 600, ((np.maximum(x, 600)) / UI / 10) ** -2.3, 0))
    p = p_at(tp)
    rise = linear_steps(p_at, tp)
    return t, p * 1e-3, rise * 1e-3


def test_responses_known_and_garbled():
    t, p, rise = synthetic_responses()
    swing = rise[-1] * 1e3 + 3.0
    fall = np.zeros_like(p)
    R = model.Responses(t, p, rise, fall, -swing / 2e3)
    assert R.swing == pytest.approx(swing)
    assert R.t_peak == pytest.approx(540.0)
    # without a tail the responses end at their span: the pulse at 0, the steps at the swing
    assert R.at("p", 3000.0) == 0.0 and R.at("r", 3000.0) == pytest.approx(swing)
    assert math.isnan(R.tail_misfit_mv)
    with pytest.raises(model.ModelError):
        model.Responses(t, p, rise, fall, -0.1, tail={"t": [0.0], "v": [0.0]})   # not a tail
    with pytest.raises(model.ModelError):
        model.Responses(t, p, rise, fall, +0.1)              # zero level above 0
    with pytest.raises(model.ModelError):
        model.Responses(t[::-1], p, rise, fall, -0.1)
    bad = p.copy()
    bad[10] = np.nan
    with pytest.raises(model.ModelError):
        model.Responses(t, bad, rise, fall, -0.1)


# ---------------------------------------------------------------- the bench, with fake blocks

def fake_responses():
    t, p, rise = synthetic_responses()
    swing = rise[-1] + 0.002
    # the fall: the settled ones (the rise carried on) less a step
    fall = (rise[-1] - rise)
    r = {"t": t.tolist(), "pulse": p.tolist(), "rise": rise.tolist(), "fall": fall.tolist(),
         "zero_level_v": -swing / 2, "ones_level_v": swing / 2 - 0.001}
    return {0: r, 1: {**r, "pulse": (0.8 * p).tolist(), "rise": (0.8 * rise).tolist(),
                      "fall": (0.8 * fall).tolist(), "zero_level_v": -0.8 * swing / 2}}


FAKE_SLICER = {"trim_step_mv": 1.46, "residual_offset_mv": 1.46, "sensitivity_mv": 1.0,
               "aperture_ps": 10.0}
FAKE_FE = {"offsets_mv": [1.0, -2.0], "worst_mv": 2.0, "trimmed_worst_mv": 0.5}
FAKE_PI = {"ckd_phase_ps": [(14 + c * 125 / 64) % 125 for c in range(64)],
           "cke_phase_ps": [(45.25 + c * 125 / 64) % 125 for c in range(64)],
           "step_ps": 2.5, "inl_ps": 1.5, "code_change_transient_ps": 4.0}
# A die's four nets (pi_meas.die_tables): cke_b 2.5 ps early over codes 48 to 63
FAKE_DIE_PI = {**FAKE_PI,
               "ckd_b_phase_ps": [(76.5 + c * 125 / 64) % 125 for c in range(64)],
               "cke_b_phase_ps": [(107.75 + c * 125 / 64 - 2.5 * (c >= 48)) % 125 for c in range(64)],
               "step_ps": 2.75, "inl_ps": 1.25, "step_net": "ckd_b", "inl_net": "ckd",
               "pi_edge_skew_ps": -2.5, "edge_skew_net": "cke_b", "time_points": 4321,
               "codes_retried": 2}


def test_link_with_fake_blocks_picks_the_larger_eye():
    p = model.read_cdr_defaults(CASES / "cdr_defaults_standin.svh")
    out = model.link(fake_responses(), FAKE_SLICER, FAKE_FE, FAKE_PI, p,
                     lock_starts=(0,), settle_words=600, lock_words=(1600,), span_only=True)
    assert out["boost_code"] == 0                    # code 1 is the same pulse at 0.8 times
    assert out["eye_code1_mv"] == pytest.approx(0.8 * out["eye_code0_mv"], rel=0.03)
    # the front end's term is its trimmed offset (0.5 mV), not the raw 2.0 mV
    assert out["budget_total_mv"] == pytest.approx(2 * (1.46 + 0.5 + 1.0))
    assert out["budget_frontend_offset_mv"] == pytest.approx(0.5)
    assert 0 < out["eye_width_ui"] < 1
    assert out["cdr_lock_us"] < 3.2


def test_link_needs_the_tail_inputs():
    p = model.read_cdr_defaults(CASES / "cdr_defaults_standin.svh")
    ch = linear_case()["channel"]
    for channel, ac in ((None, None), (ch, None), (None, {0: {}})):
        with pytest.raises(model.ModelError):
            model.link(fake_responses(), FAKE_SLICER, FAKE_FE, FAKE_PI, p, channel=channel,
                       frontend_ac=ac, lock_starts=(0,), settle_words=600, lock_words=(1600,))
    case = linear_case()
    with pytest.raises(model.ModelError, match="boost code 1"):        # code 1 has no transfer
        model.link({0: case["resp"], 1: case["resp"]}, FAKE_SLICER, FAKE_FE, FAKE_PI, p,
                   channel=ch, frontend_ac={0: case["ac"]}, lock_starts=(0,), settle_words=600,
                   lock_words=(1600,))


def test_bench_fails_plainly_without_a_block():
    with pytest.raises(model.BenchError):
        model.block_function("kascaderx.no_such_module", "light")
    with pytest.raises(model.BenchError):
        model.block_function("kascaderx.pulse", "no_such_function")


FAKE_NOISE = {"frontend": {c: {"rms_mv": (3.0, 5.0, 7.0, 9.0)[c], "f_lo_hz": 1.6e4,
                                 "f_hi_hz": 5e10, "rms_slicer_window_mv": 2.5} for c in range(4)},
              "slicer": {"sigma_mv": 4.0}}


def test_measure_and_model_plumbing(monkeypatch, tmp_path):
    from kascaderx import pulse
    from kascaderx.behav_lane import BehavLane
    fakes = {"light": lambda run, folder: FAKE_SLICER, "offset_mismatch": lambda run, folder: FAKE_FE,
             "measure": lambda run, folder: FAKE_NOISE}
    real_block = model.block_function
    def fake_block(module, name):
        if module.endswith("pi_meas"):
            return lambda run, folder: FAKE_PI
        if name == "model_figures":
            return real_block(module, name)
        return fakes[name]
    monkeypatch.setattr(model_meas, "block_function", fake_block)
    case = linear_case()
    r0 = case["resp"]
    # code 1: the same front end at 0.8 times the gain, its transient and its transfer alike
    r1 = {**r0, **{k: (0.8 * np.array(r0[k])).tolist() for k in ("pulse", "rise", "fall")},
          "zero_level_v": 0.8 * r0["zero_level_v"], "ones_level_v": 0.8 * r0["ones_level_v"]}
    ac1 = {**case["ac"], "h_re": (0.8 * np.array(case["ac"]["h_re"])).tolist(),
           "h_im": (0.8 * np.array(case["ac"]["h_im"])).tolist()}
    monkeypatch.setattr(pulse, "responses", lambda run, folder, codes, channel: {0: r0, 1: r1})
    seen = {}

    def fake_ac(run, folder, codes, pad_dc_v):
        seen["pad_dc_v"] = pad_dc_v
        return {0: case["ac"], 1: ac1}
    monkeypatch.setattr(pulse, "frontend_ac", fake_ac)

    def fake_check(run, folder, code, result, channel, table=None, tfe=None):
        calls["load_check"] = (code, table, tfe)
        return {"code": code, "error_mv": 0.03, "pulse_error_mv": 0.04, "bound_mv": 0.5,
                "points_load": 10, "points_whole": 11}
    monkeypatch.setattr(pulse, "load_check", fake_check)
    monkeypatch.setattr(pulse, "channel_pulse",
                        lambda run, folder: {**case["channel"], "span_ui": 512, "dc_gain": 0.45})
    real = model.read_cdr_defaults
    monkeypatch.setattr(model_meas, "read_cdr_defaults",
                        lambda: real(CASES / "cdr_defaults_standin.svh"))
    class Run:
        corner = "tt"
    out = model.measure_and_model(Run(), tmp_path, lock_starts=(0,), settle_words=600,
                                  lock_words=(1600,))
    assert out["boost_code"] == 0
    lane = BehavLane(**out["lane_params"])
    d, e = lane.step(0)
    assert len(d) == 8 and len(e) == 8
    assert 0 <= out["sample_phase_ps"] < 62.5
    # the linear tail is used: the pads at the run of zeros' level, the overlap checked
    assert seen["pad_dc_v"] == pytest.approx(-0.6 * 0.45)
    assert out["tail_fe_dc_gain"] == pytest.approx(G_FE)
    assert out["tail_misfit_code0_mv"] < 0.1 and out["tail_misfit_mv"] < 0.1
    assert out["tail_beyond_span_mv"] > 1.0
    # the noise figures at the picked code: 3 and 4 mV in power, the net eye less 2 x 7.03 x 5
    assert out["noise_frontend_mv_rms"] == pytest.approx(3.0)
    assert out["noise_slicer_mv_rms"] == pytest.approx(4.0)
    assert out["noise_mv_rms"] == pytest.approx(5.0)
    assert out["eye_net_noise_mv"] == pytest.approx(out["eye_net_mv"] - 70.3)
    assert out["noise_frontend_code3_mv_rms"] == pytest.approx(9.0)
    # the margin with noise: the picked code's eye less 2 x 7.03 x 5 mV in the bathtub
    det = out["_detail"]
    assert out["bathtub_opening_noise_1e12_ui"] == pytest.approx(
        model.bathtub_opening(det["taus"], np.array(det["eye"]) - out["budget_total_mv"] - 70.3)[0] / UI)
    # the budget: 2 x (1.46 residual + 0.5 front end + 1.0 sensitivity)
    assert out["budget_total_mv"] == pytest.approx(2 * (1.46 + 0.5 + 1.0))
    assert out["bathtub_opening_noise_1e12_ui"] < out["bathtub_opening_1e12_ui"]
    assert out["timing_margin_noise_ui"] == pytest.approx(out["bathtub_opening_noise_1e12_ui"] - (
        2 * (out["cdr_dither_peak_ps"] + out["pi_transient_ps"]) + 2 * out["pi_inl_ps"]
        + out["pi_step_ps"]) / UI)
    import json
    json.dumps({k: v for k, v in out.items()})      # plain, serialisable


def test_worst_levels_against_brute_force():
    """The dynamic programme against every pattern of 9 bits (settled history before them)."""
    import itertools
    rng = np.random.default_rng(3)
    n = np.arange(-6, 3)
    swing = 100.0
    for _ in range(5):
        r = rng.uniform(0, 120, n.size)
        F = rng.uniform(0, 120, n.size)
        lo_bf, hi_bf = np.inf, -np.inf
        for first in (0, 1):
            for bits in itertools.product((0, 1), repeat=n.size):
                prev = first
                v = swing * first
                for i, b in enumerate(bits):
                    if prev == 0 and b == 1:
                        v += r[i]
                    elif prev == 1 and b == 0:
                        v -= F[i]
                    prev = b
                if bits[6] == 1:                 # n == 0 is index 6
                    lo_bf = min(lo_bf, v)
                else:
                    hi_bf = max(hi_bf, v)
        lo, hi = model.worst_levels(r, F, n, swing)
        assert lo[0] == pytest.approx(lo_bf) and hi[0] == pytest.approx(hi_bf)


def test_link_unlocked_cdr_gives_a_lower_bound_or_fails(monkeypatch):
    p = model.read_cdr_defaults(CASES / "cdr_defaults_standin.svh")
    monkeypatch.setattr(model, "lock_time_us", lambda err_ui, **kw: None)    # never locks
    with pytest.raises(model.ModelError):                                    # 3.2 us: no bound
        model.link(fake_responses(), FAKE_SLICER, FAKE_FE, FAKE_PI, p,
                   lock_starts=(0,), settle_words=600, lock_words=(1600,), span_only=True)
    out = model.link(fake_responses(), FAKE_SLICER, FAKE_FE, FAKE_PI, p,
                     lock_starts=(0,), settle_words=600, lock_words=(3200,), span_only=True)
    assert out["cdr_lock_us"] == pytest.approx(3200 * 2e-3 - 2.0)             # 6.4 us - 2 us hold
    assert out["cdr_lock_us"] > 4.0 and out["cdr_unlocked_runs"] == 2


# ---------------------------------------------------------------- the linear tail
#
# A channel and a front end whose convolution is known in closed form. The channel's pulse: a
# one-UI main part of A_MAIN centred on T0 with Gaussian edges (sigma SIG), a smoothed
# exponential tail (B_TAIL mV, TAU_C) and a smoothed step to the coupling's level K_CPL (both
# smoothed by SIG_T). The front end: DC gain G_FE, delay
# D_FE, a fast pole TAU_1 and a slow shelf TAU_2 of weight SHELF:
#   H(f) = G e^(-j w D) [(1 - a) / (1 + j w TAU_1) + a / (1 + j w TAU_2)].
# Each part of the channel through each pole is a Gaussian convolved with exponentials, written
# with the exponentially modified Gaussian emg(x, tau) = N(sigma) * (1/tau) e^(-x/tau) u(x).

SIG, T0, A_MAIN, B_TAIL, TAU_C, K_CPL = 15.0, 540.0, 200.0, 8.0, 14 * UI, -0.004
SIG_T = 60.0             # the tail's and the coupling's smoother onset: their steps do not ripple
G_FE, D_FE, TAU_1, TAU_2, SHELF = 0.6, 15.0, 20.0, 500.0, -0.5
H_PS = 0.5


def emg(x, tau, sig=SIG):
    from scipy.special import erfc
    x = np.asarray(x, float)
    return 0.5 / tau * np.exp(np.minimum(sig ** 2 / (2 * tau ** 2) - x / tau, 700.0)) * erfc(
        (sig / tau - x / sig) / np.sqrt(2))


def phi(x, sig=SIG):
    from scipy.special import ndtr
    return ndtr(np.asarray(x, float) / sig)


def channel_mv(t, b=B_TAIL, tau_c=TAU_C):
    x = np.asarray(t, float) - T0
    return (A_MAIN * (phi(x + UI / 2) - phi(x - UI / 2)) + b * tau_c * emg(x, tau_c, SIG_T)
            + K_CPL * phi(x, SIG_T))


def smooth_rise(x, tau, sig=SIG):
    """A smoothed unit step through the pole tau: N(sig) * (1 - e^(-x/tau)) u(x)."""
    return phi(x, sig) - tau * emg(x, tau, sig)


def fe_out_mv(t, b=B_TAIL, tau_c=TAU_C):
    """The front end's output to channel_mv, in closed form."""
    x = np.asarray(t, float) - T0 - D_FE
    out = np.zeros_like(x)
    for w, tau in ((1 - SHELF, TAU_1), (SHELF, TAU_2)):
        main = A_MAIN * (smooth_rise(x + UI / 2, tau) - smooth_rise(x - UI / 2, tau))
        tail = b * tau_c / (tau_c - tau) * (tau_c * emg(x, tau_c, SIG_T) - tau * emg(x, tau, SIG_T))
        out += w * (main + tail + K_CPL * smooth_rise(x, tau, SIG_T))
    return G_FE * out


def fe_ac(f, conj=False):
    wt = 2j * np.pi * np.asarray(f, float) * 1e-12
    H = G_FE * np.exp(-wt * D_FE) * ((1 - SHELF) / (1 + wt * TAU_1) + SHELF / (1 + wt * TAU_2))
    return np.conj(H) if conj else H


def ac_grid(top=1e11, df=1e7):
    return np.concatenate([[1.0, 1e2, 1e4, 1e6, 3e6], np.arange(df, top + df / 2, df)])


def ac_dict(f=None, conj=False):
    f = ac_grid() if f is None else f
    H = fe_ac(f, conj)
    return {"f_hz": f.tolist(), "h_re": H.real.tolist(), "h_im": H.imag.tolist(),
            "y_re": [0.01] * f.size, "y_im": (2 * np.pi * f * 1e-15).tolist()}


def linear_steps_of(fun, t, n=48):
    """A linear system's rising step from its pulse: the pulse's sum one UI apart."""
    return sum(fun(np.asarray(t) - k * UI) for k in range(n))


SWING = G_FE * (A_MAIN * UI + B_TAIL * TAU_C) / UI   # the settled step


def dc_coupling(u):
    """The coupling's level at the front end's output (closed form)."""
    x = np.asarray(u, float) - T0 - D_FE
    return G_FE * K_CPL * ((1 - SHELF) * smooth_rise(x, TAU_1, SIG_T)
                           + SHELF * smooth_rise(x, TAU_2, SIG_T))


def rest_true(x):
    """The linear step still to come (without the coupling's level) at x ps."""
    dc = lambda u: fe_out_mv(u) - dc_coupling(u)
    n = int(np.max(x) / UI) + 2
    return SWING - linear_steps_of(dc, x, n)


def linear_case(b=B_TAIL, tau_c=TAU_C, n_ui=512, memory=None):
    ct = np.arange(0.0, n_ui * UI + H_PS / 2, H_PS)
    t = np.arange(0.0, 32 * UI + 0.125, 0.25)
    p = fe_out_mv(t)
    rise = linear_steps_of(fe_out_mv, t)
    if memory is not None:
        rise = rise + memory(t)
    resp = {"t": (t * 1e-12).tolist(), "pulse": (p * 1e-3).tolist(),
            "rise": (rise * 1e-3).tolist(), "fall": ((SWING - rise) * 1e-3).tolist(),
            "zero_level_v": -SWING / 2e3, "ones_level_v": SWING / 2e3}
    return {"channel": {"t": (ct * 1e-12).tolist(), "v": (channel_mv(ct, b, tau_c) * 1e-3).tolist(),
                        "term_ohm": 50.0},
            "ac": ac_dict(), "resp": resp}


def responses_of(case, **kw):
    r = case["resp"]
    tail = model.LinearTail(case["channel"], case["ac"])
    return model.Responses(r["t"], r["pulse"], r["rise"], r["fall"], r["zero_level_v"],
                           r["ones_level_v"], tail=tail, **kw), tail


def test_fe_convolve_known_answer():
    ct = np.arange(0.0, 512 * UI + H_PS / 2, H_PS)
    y, g0 = model.fe_convolve(channel_mv(ct), H_PS, ac_grid(), fe_ac(ac_grid()))
    want = fe_out_mv(ct)
    assert g0 == pytest.approx(G_FE, rel=1e-9)
    assert np.max(np.abs(y - want)) < 1e-3 * want.max()
    # the tail itself, where a factor of 2 or a sign would show (about 2.6 mV at 1500 ps)
    at = np.array([1500.0, 2500.0, 4000.0, 8000.0])
    i = np.round(at / H_PS).astype(int)
    assert np.allclose(y[i], want[i], rtol=2e-3, atol=2e-4)
    assert want[i[0]] > 0.2


def test_fe_convolve_refuses_a_garbled_transfer():
    ct = np.arange(0.0, 512 * UI + H_PS / 2, H_PS)
    c = channel_mv(ct)
    f = ac_grid()
    cases = [
        (f, fe_ac(f, conj=True)),                      # time reversed: not causal
        (f[3:], fe_ac(f[3:])),                         # no point at DC
        (f[f <= 2e10], fe_ac(f[f <= 2e10])),           # stops where the channel's spectrum lives
        (f[::20], fe_ac(f[::20])),                     # 200 MHz gaps: coarser than the FFT's
        (f, np.where(np.arange(f.size) == 50, np.nan, fe_ac(f))),
        (f[::-1], fe_ac(f[::-1])),
    ]
    for ff, H in cases:
        with pytest.raises(model.ModelError):
            model.fe_convolve(c, H_PS, ff, H)


def test_linear_tail_carries_the_known_tail():
    R, T = responses_of(linear_case())
    assert T.fe_dc_gain == pytest.approx(G_FE)
    assert T.coupling_mv == pytest.approx(K_CPL, rel=1e-3)
    assert T.input_vs_termination_pct == pytest.approx(0.0, abs=1e-9)
    # the transient and the linear response agree on the overlap: no misfit, no memory
    assert R.tail_pulse_misfit_mv < 0.002 and R.tail_step_misfit_mv < 0.1
    assert abs(R.r_memory_mv) < 0.02 and abs(R.F_memory_mv) < 0.02
    x = np.array([2100.0, 3000.0, 5000.0, 8000.0])              # past the 2000 ps span
    want_p = fe_out_mv(x) - G_FE * K_CPL                        # without the coupling's level
    assert np.allclose(R.at("p", x), want_p, rtol=3e-3, atol=2e-4)
    assert want_p[0] > 0.1
    assert np.allclose(R.at("r", x), SWING - rest_true(x), atol=0.02)
    assert np.allclose(R.at("F", x), SWING - rest_true(x), atol=0.02)
    assert rest_true(x)[0] > 2.0                                # the rest at 2100 ps: 3.5 mV
    assert R.at("p", 40000.0) == 0.0                            # past the channel's run: none
    # the pulse's sum past the span against the closed form's
    k = np.arange(0, 4000)
    got = np.sum(R.at("p", 2000.0 + UI / 2 + k * UI))
    want = np.sum(fe_out_mv(2000.0 + UI / 2 + k[:500] * UI) - G_FE * K_CPL)
    assert got == pytest.approx(want, rel=1e-2)


def test_input_vs_termination_against_the_corners_stand_in():
    """The front end's input (the case's ac: 100 Ohm differential and the pad wire) against the
    channel run's stand-in at term_ohm a side: 0 at 50 Ohm; against ff's 42.5 Ohm the stand-in
    draws 100 / 85 of the input's current at low frequency, so the input differs by 15 %
    (42.5 Ohm taken as the differential resistor, a factor 2 off, would give 57.5 %)."""
    case = linear_case()
    T50 = model.LinearTail(case["channel"], case["ac"])
    assert T50.term_ohm == 50.0 and T50.input_vs_termination_pct == pytest.approx(0.0, abs=1e-9)
    T42 = model.LinearTail({**case["channel"], "term_ohm": 42.5}, case["ac"])
    assert T42.term_ohm == 42.5
    assert T42.input_vs_termination_pct == pytest.approx(15.0, abs=0.01)
    R, _ = responses_of({**case, "channel": {**case["channel"], "term_ohm": 57.5}})
    assert model.tail_figures(R, 560.0)["tail_term_ohm"] == 57.5


def test_tail_check_fails_on_a_foreign_tail():
    case = linear_case()
    r = case["resp"]
    t = np.array(r["t"]) * 1e12
    p = np.array(r["pulse"])
    late = t > 12 * UI
    # the misfit is the pulse's own clock-period means over the overlap (closed form) for a
    # tail twice as large, twice them for one of the other sign
    k = int(round(model.PERIOD_PS / 0.25))
    w = fe_out_mv(t[t >= 16 * UI - 1e-9][-(16 * 250 // k * k):]).reshape(-1, k).mean(axis=1)
    one = float(np.max(np.abs(w)))
    assert one > 0.1
    for factor, want in ((-1.0, 2 * one), (2.0, one)):
        bad = np.where(late, factor * p, p).tolist()
        R, _ = responses_of({**case, "resp": {**r, "pulse": bad}}, misfit_bound_mv=10.0)
        assert R.tail_pulse_linear_misfit_mv == pytest.approx(want, rel=0.01)
        if factor < 0:
            # the other sign is no compression of the main part: nothing is taken up
            assert R.pulse_main_gain == 1.0 and R.tail_pulse_misfit_mv == pytest.approx(want, rel=0.01)
        else:
            # twice the tail: the main part's gain (main_gain) takes up part of it, not half
            assert R.pulse_main_gain < 1.0 and R.tail_pulse_misfit_mv > 0.5 * want
        with pytest.raises(model.ModelError, match="tail check"):
            responses_of({**case, "resp": {**r, "pulse": bad}}, misfit_bound_mv=0.5 * one)
    # the transient of another channel (a tail twice as strong) fails the default bounds
    with pytest.raises(model.ModelError, match="tail check"):
        responses_of({**case, "channel": linear_case(b=2 * B_TAIL)["channel"]})


def test_step_memory_carried_as_it_decays():
    # the rise left short of the linear step by a full-swing edge: 3 mV at 600 ps, decaying in
    # 700 ps (not the front end's small-signal 500 ps)
    tau = 700.0
    mem = lambda t: -3.0 * np.exp(-(np.asarray(t) - 600.0) / tau) * (np.asarray(t) > 600.0)
    R, T = responses_of(linear_case(memory=mem))
    s_end = 2000.0 - UI
    assert R.r_memory_mv == pytest.approx(-mem(s_end), abs=0.02)      # 0.45 mV, short: +
    assert R.memory_tau_ps == pytest.approx(tau, rel=0.02)
    assert R.tail_step_misfit_mv < 0.05
    assert R.tail_step_linear_misfit_mv > 1.0                           # 16 UI back: 1.9 mV
    x = np.array([2100.0, 2500.0, 3000.0, 4000.0])
    assert np.allclose(R.at("r", x), SWING - rest_true(x) + mem(x), atol=0.02)
    # the carried memory at 2100 ps is the step's own, not held and not dropped
    assert abs(mem(2100.0)) > 0.3
    # a step with no difference from the linear form carries none
    R0, _ = responses_of(linear_case())
    assert R0.memory_tau_ps is None and abs(R0.r_memory_mv) < 0.02
    # a difference that grows toward the span's end, or changes sign, is no memory of an edge
    grow = lambda t: 0.5 * np.exp((np.asarray(t) - 2000.0) / 150.0)
    turn = lambda t: 2.0 * np.cos(np.pi * (np.asarray(t) - 1000.0) / 1000.0)
    for bad in (grow, turn):
        with pytest.raises(model.ModelError, match="does not settle"):
            responses_of(linear_case(memory=bad))
    # a memory of the right kind that the exponential does not follow leaves a misfit above the
    # bound: stated (step_misfit_over_bound, which link prints), carried, not refused
    kink = lambda t: mem(t) + 3.0 * np.exp(-((np.asarray(t) - 1500.0) / 150.0) ** 2)
    Rk, _ = responses_of(linear_case(memory=kink))
    assert Rk.tail_step_misfit_mv > model.TAIL_MISFIT_MV and Rk.step_misfit_over_bound
    assert not R.step_misfit_over_bound
    assert model.tail_figures(Rk, 560.0)["tail_step_misfit_mv"] == Rk.tail_step_misfit_mv


def test_main_part_compressed_is_read_and_carried():
    # the measured pulse with the slow response to its main part at 0.65 of the linear one (the
    # long test channel's kind at tt): read, and carried past the span so
    case = linear_case()
    tail = model.LinearTail(case["channel"], case["ac"])
    r = case["resp"]
    t = np.array(r["t"]) * 1e12
    squeezed = (np.array(r["pulse"]) * 1e3 - 0.35 * tail.pulse_main(t)) * 1e-3
    R, T = responses_of({**case, "resp": {**r, "pulse": squeezed.tolist()}})
    assert R.pulse_main_gain == pytest.approx(0.65, abs=0.01)
    assert R.tail_pulse_misfit_mv < 0.02 < R.tail_pulse_linear_misfit_mv
    x = np.array([2100.0, 2600.0])
    assert np.allclose(R.at("p", x), T.pulse(x, dc_only=True) - 0.35 * T.pulse_main(x), atol=0.01)
    assert abs(T.pulse_main(x)[0]) > 0.05                     # the main part's tail is there to see
    # the linear case as it is: gain 1, nothing changed
    R0, _ = responses_of(linear_case())
    assert R0.pulse_main_gain == pytest.approx(1.0, abs=0.01)


def test_main_gain_known_answers_and_refusals():
    t = np.arange(0.0, 2000.0 + 0.125, 0.25)
    k = 500
    main = -2.0 * np.exp(-t / 500.0)
    rest = 0.8 * np.cos(2 * np.pi * t / 700.0) * np.exp(-t / 3000.0) + 0.3
    lin = main + rest
    g, mis, lin_mis = model.main_gain(t, rest + 0.6 * main, lin, main, k, t[-1])
    assert g == pytest.approx(0.6, abs=1e-6) and mis < 1e-6 and lin_mis > 0.05
    # the main part's slow response twice as large, or of the other sign, is no compression:
    # gain 1, the misfit as without it
    for bad in (rest + 2 * main, rest - 0.5 * main):
        g, mis, lin_mis = model.main_gain(t, bad, lin, main, k, t[-1])
        sel = t >= t[-1] - 16 * model.UI_PS - 1e-9
        n = int(sel.sum()) // k * k
        assert g == 1.0 and mis == lin_mis == pytest.approx(np.max(np.abs(
            (bad - lin)[sel][-n:].reshape(-1, k).mean(axis=1))))
    with pytest.raises(model.ModelError, match="too short"):
        model.main_gain(t[:600], lin[:600], lin[:600], main[:600], k, t[599])


def test_step_memory_known_decay_and_floor():
    t = np.arange(0.0, 32 * UI + 0.125, 0.25)
    d = 4.0 * np.exp(-(t - 1000.0) / 600.0)
    d_end, tau, mis = model.step_memory(t, d, 500, t[-1])
    assert tau == pytest.approx(600.0, rel=1e-3) and mis < 1e-3
    assert d_end == pytest.approx(np.mean(d[-500:]), rel=1e-9)
    # below the floor: no memory, the misfit is the difference itself
    d_end, tau, mis = model.step_memory(t, 0.05 * np.ones_like(t), 500, t[-1])
    assert tau is None and mis == pytest.approx(0.05)
    with pytest.raises(model.ModelError):
        model.step_memory(t[:1000], d[:1000], 500, t[999])       # no overlap to read


def test_zero_run_bias_and_rest_known():
    R, T = responses_of(linear_case())
    S = lambda u: linear_steps_of(fe_out_mv, u, 100)
    z = lambda t: -0.5 * S(np.asarray(t) + 40 * UI)
    w = np.arange(-2 * UI, 6 * UI, H_PS)
    t = np.array([0.0, 500.0, 1500.0, 4000.0])
    got = T.zero_run_bias(t, -40, (-2, 6))
    want = z(t) - np.mean(z(w))
    assert np.allclose(got, want, atol=5e-3)
    assert np.max(np.abs(want)) > 0.3                  # the run of zeros still falls: -1.7 mV
    # what the run of zeros still had to fall after its window, twice: the swing's share
    # (the coupling's return over the run is in the window's level, and the swing leaves it out)
    want = SWING - np.mean(S(w + 40 * UI))
    assert T.zero_run_rest(-40, (-2, 6)) == pytest.approx(want, abs=0.02)
    assert want > 0.1
    drift = T.ref_drift_mv_per_ns(-40, (-2, 6))
    half = lambda a, b: np.mean(z(np.arange(a * UI, b * UI, H_PS)))
    assert drift == pytest.approx((half(2, 6) - half(-2, 2)) / (4 * UI) * 1e3, rel=0.02)
    with pytest.raises(model.ModelError):
        T.zero_run_bias(np.array([40000.0]), -40, (-2, 6))   # past the channel's run
    with pytest.raises(model.ModelError):
        T.zero_run_bias(t, -40, (6, -2))                     # a window that ends first


def test_linear_tail_refuses_missing_or_garbled_inputs():
    case = linear_case()
    ch, ac = case["channel"], case["ac"]
    bad_v = np.array(ch["v"])
    bad_v[100] = np.nan
    unsettled = linear_case(tau_c=200 * UI, n_ui=256)["channel"]
    no_term = {k: v for k, v in ch.items() if k != "term_ohm"}
    for c in ({"t": ch["t"], "v": bad_v}, {"t": ch["t"][:2000], "v": ch["v"][:2000]},
              {"t": ch["t"][::-1], "v": ch["v"]}, {"t": ch["t"]}, None, unsettled,
              {"t": ch["t"], "v": (-np.array(ch["v"])).tolist()},
              no_term, {**ch, "term_ohm": "fifty"}, {**ch, "term_ohm": 0.0},
              {**ch, "term_ohm": float("nan")}):
        with pytest.raises(model.ModelError):
            model.LinearTail(c, ac)
    for a in ({k: v for k, v in ac.items() if k != "h_im"}, {**ac, "h_re": ac["h_re"][:-1]},
              ac_dict(conj=True), None, {**ac, "h_re": [-x for x in ac["h_re"]]}):
        with pytest.raises(model.ModelError):
            model.LinearTail(ch, a)

def _cal_lane(fe_offset_mv, step_mv=6.0, slicer_mv=(0.0, 0.0, 0.0, 0.0)):
    from kascaderx.behav_lane import BehavLane, linear_fe_table
    t = np.arange(0, 40 * 62.5, 0.5) * 1e-12
    p = 0.2 * np.exp(-((t * 1e12 - 100.0) / 20.0) ** 2)
    ph = [(c * 125.0 / 64) % 125.0 for c in range(64)]
    return BehavLane(t, p, ph, [(x + 31.25) % 125.0 for x in ph], 5.0,
                     offsets_mv=list(slicer_mv), trim_step_mv=1.46, rj_ps=0.0,
                     fe_table_mv=linear_fe_table(fe_offset_mv, step_mv))


@pytest.mark.parametrize("fe_mv, want", [(40.0, 39), (-75.0, 19), (0.0 + 3.0, 33), (-3.0, 31)])
def test_calibrate_front_end_after_the_slicers(fe_mv, want):
    """The front end's step (idle input, the data slicers' majority, the rule from 32): a
    positive offset walks the code up, a negative one down, to the first toggle (6 mV a code:
    +40 mV crosses zero between codes 38 and 39)."""
    lane = _cal_lane(fe_mv)
    lane.step(0)
    cal = model.calibrate(lane)
    assert cal["tfe"] == want and not cal["fe_failed"]
    assert cal["fe_trace"][0] == 32 and cal["fe_trace"][-1] == want


def test_calibrate_front_end_beyond_its_reach_times_out():
    lane = _cal_lane(-250.0)
    lane.step(0)
    cal = model.calibrate(lane)
    assert cal["fe_failed"] and cal["tfe"] == 0


def test_step_memory_mode_on_a_level_known():
    """A difference that crosses zero inside the window (the ff case): a level plus one decaying
    mode, both read back; either sign of the level, and levels of a mismatched die's size
    (+13.7 mV, and -8.6 mV as die 3's at ff, code 0) read as well as small ones."""
    t = np.arange(0.0, 32 * UI + 0.125, 0.25)
    for lev in (-1.5, 2.5, 13.7, -8.6):
        d = lev - lev / 3 * np.exp(-(t - t[-1]) / 300.0)     # crosses zero in the window
        (lv, a), tau, mis = model.step_memory(t, d, 500, t[-1])
        assert lv == pytest.approx(lev, abs=max(0.1, 0.03 * abs(lev))) and tau == pytest.approx(300.0, rel=0.05)
        # a: the mode at the last clock period's centre, 62.5 ps before the end
        assert a == pytest.approx(-lev / 3 * np.exp(62.5 / 300.0), rel=0.03)
        assert mis < 0.03 * abs(lev)


def test_step_memory_mode_decayed_before_the_window_ends():
    """Die 2 at ff's kind (its rise at code 3, model, model.measure_and_model with die 2 at ff
    on commit 0d98b8b): a level of -0.94 mV and a 1.63 mV mode (at the window's first clock
    period) decaying in 306 ps, which leaves 0.09 mV at its last, below the 0.1 mV floor: the
    floor is the mode's where it starts, so it is read and carried, not refused."""
    t = np.arange(0.0, 32 * UI + 0.125, 0.25)
    t1 = t[-1] - 16 * UI + model.PERIOD_PS / 2             # the first period's centre
    d = -0.94 + 1.63 * np.exp(-(t - t1) / 306.0)
    assert 1.63 * np.exp(-(t[-1] - model.PERIOD_PS / 2 - t1) / 306.0) < model.MEMORY_FLOOR_MV
    (lv, a), tau, mis = model.step_memory(t, d, 500, t[-1])
    assert lv == pytest.approx(-0.94, abs=0.005) and tau == pytest.approx(306.0, rel=0.01)
    assert a * np.exp(14 * UI / tau) == pytest.approx(1.63, rel=0.01) and mis < 0.005
    # a settled level with no mode on it: the level alone, no decay
    (lv, a), tau, mis = model.step_memory(t, np.full_like(t, 13.7), 500, t[-1])
    assert lv == pytest.approx(13.7) and a == 0.0 and tau is None and mis < 1e-9


@pytest.mark.parametrize("what, d", [
    ("grows toward the end", lambda t: 0.5 * np.exp((t - t[-1]) / 150.0)),
    ("drifts without settling", lambda t: 0.5 + 2.0 * (t - t[-1] + 16 * UI) / (16 * UI)),
    ("a mode slower than the window", lambda t: 3.0 - 2.0 * np.exp(-(t - t[-1]) / 4000.0)),
])
def test_step_memory_refuses_a_difference_that_does_not_settle(what, d):
    t = np.arange(0.0, 32 * UI + 0.125, 0.25)
    with pytest.raises(model.ModelError, match="does not settle"):
        model.step_memory(t, d(t), 500, t[-1])


def test_step_memory_refuses_garbled_input():
    t = np.arange(0.0, 32 * UI + 0.125, 0.25)
    d = np.exp(-(t - t[-1]) / 300.0)
    d[-100] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.step_memory(t, d, 500, t[-1])


def test_a_die_like_level_is_carried_in_the_steps():
    """A die-like step: the rise settles 13.7 mV above the zeros' mirror
    image, reached through a mode decaying in 300 ps from the edge. It passes, and the steps
    carry that level past the span, in their settled state and in the eye's settled ones; the
    lane's DC term is half of it less the front end's offset at the deck's trim. A level taken
    at twice its size or with its sign swapped fails every check here (13.7 mV and more off)."""
    lev, tau = 13.7, 300.0
    mem = lambda t: (lev - 10.0 * np.exp(-(np.asarray(t) - 600.0) / tau)) * (np.asarray(t) > 600.0)
    R, T = responses_of(linear_case(memory=mem))
    assert R.r_level_mv == pytest.approx(lev, abs=0.05)
    assert R.F_level_mv == pytest.approx(lev, abs=0.05) and R.step_level_mv == pytest.approx(lev, abs=0.05)
    assert R.memory_tau_ps == pytest.approx(tau, rel=0.03)
    assert R.tail_step_misfit_mv < 0.05 and not R.step_misfit_over_bound
    x = np.array([2100.0, 2500.0, 3000.0, 8000.0])
    assert np.allclose(R.at("r", x), SWING - rest_true(x) + mem(x), atol=0.05)
    assert np.allclose(R.at("F", x), SWING - rest_true(x) + mem(x), atol=0.05)
    assert R.r_settled_mv == pytest.approx(R.swing + lev, abs=0.05)
    assert R.at("r", 1e7) == R.r_settled_mv                  # past the worst case's horizon
    fig = model.tail_figures(R, 560.0)
    assert fig["tail_step_level_mv"] == pytest.approx(lev, abs=0.05)
    assert fig["tail_step_level_rise_mv"] == pytest.approx(lev, abs=0.05)
    # the worst case's settled ones' state is the step's: all ones at bit 0's instant from a
    # settled run of ones is the level, with no edge in the history
    n = np.arange(-4, 1)
    lo, hi = model.worst_levels(np.full((1, n.size), 1e6), np.full((1, n.size), -1e6), n,
                                R.r_settled_mv)
    assert lo[0] == pytest.approx(R.swing + lev, abs=0.05)
    # without the level (the matched form) the same case sits 13.7 mV lower
    R0, _ = responses_of(linear_case())
    assert R0.r_level_mv == 0.0 and R.r_settled_mv - R0.r_settled_mv == pytest.approx(lev, abs=0.1)
    assert model.lane_data_dc(lev, 2.0) == pytest.approx(4.85)
    assert model.lane_data_dc(-8.6, -2.4) == pytest.approx(-1.9)
    with pytest.raises(model.ModelError):
        model.lane_data_dc(lev, float("nan"))


def test_a_mode_decayed_before_the_window_ends_passes_in_the_steps():
    """Die 2 at ff's step in Responses: a level of -0.94 mV and a mode that has decayed to
    below the floor by the window's end; carried, the level in the settled steps."""
    t1 = 2000.0 - 16 * UI + model.PERIOD_PS / 2
    mem = lambda t: (-0.94 + 1.63 * np.exp(-(np.asarray(t) - t1) / 306.0)) * (np.asarray(t) > 600.0)
    R, _ = responses_of(linear_case(memory=mem))
    assert R.r_level_mv == pytest.approx(-0.94, abs=0.02)
    assert R.memory_tau_ps == pytest.approx(306.0, rel=0.03)
    x = np.array([2100.0, 3000.0])
    assert np.allclose(R.at("r", x), SWING - rest_true(x) + mem(x), atol=0.02)


def test_measure_and_model_with_a_die_runs_the_die_blocks(monkeypatch, tmp_path):
    """With a die (bench lane) every block run that can be the die's gets the die's draws (and
    the front end the trim its rule finds at each code); the matched 20-sample offset run and
    the matched slicer light run are not run; the budget is the die's, and die_budget moves it
    to the trained trim's offset with every figure that takes it."""
    from kascaderx import frontend_meas, mismatch, pulse, slicer_meas
    calls = {}

    def refuse(name):
        def fn(*a, **k):
            raise AssertionError(f"the matched {name} ran for a die")
        return fn
    fakes = {"light": refuse("slicer light run"), "offset_mismatch": refuse("20-sample offset run")}

    def fake_noise(run, folder, draws=None, tfe=None):
        calls["noise"] = (draws, tfe)
        return FAKE_NOISE

    def fake_pi(run, folder, draws=None):
        calls["pi"] = draws
        return dict(FAKE_DIE_PI)
    real_block = model.block_function

    def fake_block(module, name):
        if module.endswith("pi_meas"):
            calls["pi_function"] = name
            return fake_pi
        if name == "model_figures":
            return real_block(module, name)
        if name == "measure":
            return fake_noise
        return fakes[name]
    monkeypatch.setattr(model_meas, "block_function", fake_block)
    monkeypatch.setattr(model_meas, "CODES", (0, 1))
    case = linear_case()
    r0 = case["resp"]
    r1 = {**r0, **{k: (0.8 * np.array(r0[k])).tolist() for k in ("pulse", "rise", "fall")},
          "zero_level_v": 0.8 * r0["zero_level_v"], "ones_level_v": 0.8 * r0["ones_level_v"]}
    ac1 = {**case["ac"], "h_re": (0.8 * np.array(case["ac"]["h_re"])).tolist(),
           "h_im": (0.8 * np.array(case["ac"]["h_im"])).tolist()}
    trims = {0: {"raw_mv": 16.0, "code": 39, "timed_out": False, "steps": 7, "trimmed_mv": -1.5},
             1: {"raw_mv": 14.0, "code": 38, "timed_out": False, "steps": 6, "trimmed_mv": 0.75}}

    def fake_trims(run, folder, die, codes):
        calls["trims"] = (die, tuple(codes))
        return trims

    def fake_resp(run, folder, codes, channel=None, draws=None, tfe=None):
        calls["pulse"] = (draws, tfe)
        return {0: r0, 1: r1}

    def fake_ac(run, folder, codes, pad_dc_v, draws=None, tfe=None):
        calls["ac"] = (draws, tfe)
        return {0: case["ac"], 1: ac1}
    light = {"trim_step_mv": 1.5, "residual_offset_mv": 0.4, "sensitivity_mv": 0.2,
             "aperture_ps": 4.0, "trimmed_mv": {"de": 0.4, "do": -0.1, "ee": 0.3, "eo": 0.2}}

    def fake_slicers(run, folder, die, light=False):
        calls["slicers"] = (die, light)
        out = {s: {"raw_mv": raw, "code": code, "trimmed_mv": raw + (code - 32) * 1.5,
                   "step_code": code + (1 if code < 32 else -1),
                   "step_code_mv": raw + (code + (1 if code < 32 else -1) - 32) * 1.5,
                   "lsb_code": code - (1 if code < 32 else -1),
                   "lsb_code_mv": raw + (code - (1 if code < 32 else -1) - 32) * 1.5,
                   "lsb_step_mv": 1.5}
               for s, raw, code in (("de", 4.0, 29), ("do", 2.5, 30), ("ee", 15.0, 22),
                                    ("eo", -13.0, 41))}
        out["de"]["trimmed_mv"] = -4.0          # a carry's step between 30 and 29
        out["de"]["lsb_code_mv"] = -5.5
        return {**out, "light": dict(LIGHT)}
    LIGHT = light
    table = [0.5 * (c - 40) for c in range(64)]

    def fake_fe(run, folder, die, code=0):
        calls["die_frontend"] = (die, code)
        return {"table_mv": table}
    monkeypatch.setattr(frontend_meas, "die_frontend_trims", fake_trims)
    monkeypatch.setattr(frontend_meas, "die_frontend", fake_fe)
    monkeypatch.setattr(slicer_meas, "die_slicers", fake_slicers)
    monkeypatch.setattr(pulse, "responses", fake_resp)
    monkeypatch.setattr(pulse, "frontend_ac", fake_ac)

    def fake_check(run, folder, code, result, channel, table=None, tfe=None):
        calls["load_check"] = (code, table, tfe)
        return {"code": code, "error_mv": 0.03, "pulse_error_mv": 0.04, "bound_mv": 0.5,
                "points_load": 10, "points_whole": 11}
    monkeypatch.setattr(pulse, "load_check", fake_check)
    monkeypatch.setattr(pulse, "channel_pulse",
                        lambda run, folder: {**case["channel"], "span_ui": 512, "dc_gain": 0.45})
    real = model.read_cdr_defaults
    monkeypatch.setattr(model_meas, "read_cdr_defaults",
                        lambda: real(CASES / "cdr_defaults_standin.svh"))
    from kascaderx import skew_meas
    skew_table = [0.4 * (c - 8) + (0.05 if c == 12 else 0.0) for c in range(16)]

    def fake_skew(run, folder, draws=None):
        calls["skew"] = draws
        return {"table_ps": list(skew_table), "step_ps": 0.45, "range_ps": 6.0, "skew_ps": -2.1,
                "cpu_s": 1.0}
    monkeypatch.setattr(skew_meas, "die_skew_table", fake_skew)

    class Run:
        corner = "tt"
    out = model.measure_and_model(Run(), tmp_path, die=3, lock_starts=(0,), settle_words=600,
                                  lock_words=(1600,))
    want = mismatch.draws(3)
    assert calls["trims"] == (3, (0, 1))
    for k in ("pulse", "ac", "noise"):
        assert calls[k][0] == want, k                       # the die's own table
        assert calls[k][1] == {0: 39, 1: 38}, k             # the front end at the rule's trims
    assert calls["pi"] and all(p in want for p in calls["pi"])
    # the die's interpolators: all 64 codes on the four nets, every table on to the lanes
    assert calls["pi_function"] == "die_tables"
    for k in ("ckd_phase_ps", "ckd_b_phase_ps", "cke_phase_ps", "cke_b_phase_ps"):
        assert out[k] == pytest.approx(FAKE_DIE_PI[k]), k
        assert out["lane_params"][k] == pytest.approx(FAKE_DIE_PI[k]), k
        assert out["lock_lane"][k] == pytest.approx(FAKE_DIE_PI[k]), k
    # the die's own skew trim table, measured with the interpolators' draws, on to the lanes
    assert calls["skew"] == calls["pi"]
    assert out["skew_trim_ps"] == skew_table and out["lane_params"]["skew_trim_ps"] == skew_table
    assert out["lock_lane"]["skew_trim_ps"] == skew_table
    assert out["pi_step_ps"] == FAKE_DIE_PI["step_ps"] and out["pi_inl_ps"] == FAKE_DIE_PI["inl_ps"]
    assert out["pi_time_points"] == 4321 and out["pi_codes_retried"] == 2
    assert out["cdr_lock_skew_code"] == 8
    assert calls["slicers"] == (3, True)
    assert calls["die_frontend"] == (3, out["boost_code"])
    # the slicer load's check at the picked code, with the die's table and that code's trim
    assert calls["load_check"] == (out["boost_code"], want, {0: 39, 1: 38}[out["boost_code"]])
    assert out["pulse_load_check"]["error_mv"] == 0.03 and "pulse_load_check" in out["cpu_s"]
    assert out["die"] == 3 and out["die_slicer_offsets_mv"] == [4.0, 2.5, 15.0, -13.0]
    assert out["lane_params"]["offsets_mv"] == [4.0, 2.5, 15.0, -13.0]
    assert out["lane_params"]["fe_table_mv"] == table
    # the data's DC term that the symmetric superposition lacks goes into the training lane
    assert out["lane_params"]["data_dc_mv"] == out["lane_data_dc_mv"]
    # the behavioural lane's slicers: each die slicer's table through its measured codes
    tabs = out["lane_params"]["slicer_tables_mv"]
    assert len(tabs) == 4 and tabs[0][32] == 4.0 and tabs[0][29] == -4.0 and tabs[0][28] == -5.5
    assert tabs[3][41] == pytest.approx(-13.0 + 9 * 1.5) and tabs[3][63] == pytest.approx(-13.0 + 31 * 1.5)
    assert out["trim_step_mv"] == 1.5 and out["aperture_ps"] == 4.0
    assert out["pulse_tfe_code"] == trims[out["boost_code"]]["code"]
    # the die's budget: its data slicers' residual and sensitivity, and until training the
    # larger of the codes' trimmed front-end offsets (1.5 mV at code 0, not code 1's 0.75)
    assert out["budget_residual_offset_mv"] == 0.4 and out["budget_sensitivity_mv"] == 0.2
    assert out["budget_frontend_offset_mv"] == 1.5
    assert out["budget_total_mv"] == pytest.approx(2 * (0.4 + 1.5 + 0.2))
    assert "frontend" not in out["cpu_s"] and "slicer" not in out["cpu_s"]
    assert set(out["cpu_s"]) >= {"channel", "die_frontend_trims", "pulse", "frontend_ac", "pi",
                                 "skew", "die_slicers", "model", "noise", "die_frontend"}
    # the lane's trained trim 42: the table gives +1.0 mV there, and its data slicers keep
    # 0.9 mV at their trained codes; every budget figure follows
    before = dict(out)
    det = out["_detail"]
    model.die_budget(out, table[42], 0.9)
    assert out["budget_frontend_offset_mv"] == pytest.approx(1.0)
    assert out["budget_residual_offset_mv"] == pytest.approx(0.9)
    assert out["budget_total_mv"] == pytest.approx(2 * (0.9 + 1.0 + 0.2))
    # 2 x (0.9 + 1.0) against 2 x (0.4 + 1.5): the same total, so the same figures
    assert out["eye_net_mv"] == pytest.approx(before["eye_net_mv"])
    model.die_budget(out, table[42], 0.4)
    assert out["eye_net_mv"] == pytest.approx(before["eye_net_mv"] + 1.0)
    for c in (0, 1):
        assert out[f"eye_net_code{c}_mv"] == pytest.approx(before[f"eye_net_code{c}_mv"] + 1.0)
    assert out["eye_net_noise_mv"] == pytest.approx(out["eye_net_mv"] - 2 * 7.03 * 5.0)
    assert out["timing_margin_noise_ui"] == pytest.approx(model.timing_margin_noise_ui(
        det["taus"], det["eye"], 5.0, 2 * (0.4 + 1.0 + 0.2), out["cdr_dither_peak_ps"],
        out["pi_transient_ps"], out["pi_inl_ps"], out["pi_step_ps"], out["rj_ps"]))
    assert out["timing_margin_noise_ui"] > before["timing_margin_noise_ui"]
    assert out["boost_code"] == before["boost_code"]
    # a larger residual at the trained codes narrows it again
    model.die_budget(out, table[42], 3.0)
    assert out["eye_net_mv"] == pytest.approx(before["eye_net_mv"] - 4.2)
    # a negative trained offset counts by its size; a missing or garbled one fails
    model.die_budget(out, -1.0, -0.4)
    assert out["budget_frontend_offset_mv"] == pytest.approx(1.0)
    assert out["budget_residual_offset_mv"] == pytest.approx(0.4)
    for bad in (None, math.nan, "x"):
        with pytest.raises(model.ModelError):
            model.die_budget(dict(out), bad, 0.4)
        with pytest.raises(model.ModelError):
            model.die_budget(dict(out), 1.0, bad)
    with pytest.raises(model.ModelError):
        model.die_budget({k: v for k, v in out.items() if k != "budget_total_mv"}, 1.0, 0.4)


def test_calibrate_majority_matches_the_logic_and_holds_under_noise():
    """The model's rule takes offset_cal's and fe_cal's VOTE_WORDS; with 12.5 mV rms of noise at
    every decision the slicers stop within 5 mV and the front end within one step plus 4 mV."""
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    for f in ("offset_cal.sv", "fe_cal.sv", "cal_reader.sv"):
        m = re.findall(r"parameter int VOTE_WORDS\s*=\s*(\S+)", (root / "rtl" / f).read_text())
        assert m == ["`CAL_VOTE_WORDS"], f
    import inspect
    from kascaderx import train
    assert inspect.signature(model.calibrate).parameters["vote_words"].default is None
    assert train.read_vote_words() == 16
    lane = _cal_lane(40.0, slicer_mv=(9.0, -6.5, 3.2, -12.7))
    lane.noise_mv = 12.5
    lane.step(0)
    cal = model.calibrate(lane)
    res = [o + (c - 32) * 1.46 for o, c in zip((9.0, -6.5, 3.2, -12.7), cal["trims"])]
    assert max(abs(r) for r in res) < 5.0 and not any(cal["failed"])
    assert abs(40.0 - (cal["tfe"] - 32) * 6.0) <= 10.0 and not cal["fe_failed"]
    assert len(cal["fe_trace"]) % 16 == 0 and len(cal["trace"]) % 16 == 0
    with pytest.raises(ValueError):
        model.calibrate(lane, vote_words=0)


def test_calibrate_live_line_is_not_idle():
    """A transmitter that does not go idle: the front end's step stops with fe_not_idle."""
    lane = _cal_lane(10.0)
    lane.idle_ignored = True
    lane.step(0)
    cal = model.calibrate(lane)
    assert cal["fe_not_idle"] and cal["fe_failed"]
    lane = _cal_lane(10.0)
    lane.step(0)
    cal = model.calibrate(lane)
    assert not cal["fe_not_idle"] and not cal["fe_failed"]


def test_step_memory_takes_the_level_where_the_decay_to_nothing_does_not_fit():
    """Die 4's rise at ff (code 0; model, model.measure_and_model with die 4 at ff on commit
    0d98b8b) in kind: 6.9 mV at the window's start falling to 2.6 mV, a level of +2.29 mV with
    a 300 ps mode. A decay to nothing through the first and last means
    (900 ps) leaves about 1 mV; the level with its mode is taken. A plain decay (the matched die
    at ss: 663 ps) is still read as one, its level 0."""
    t = np.arange(0.0, 32 * UI + 0.125, 0.25)
    t1 = t[-1] - 16 * UI + model.PERIOD_PS / 2
    d = 2.29 + 4.6 * np.exp(-(t - t1) / 300.0)
    (lv, a), tau, mis = model.step_memory(t, d, 500, t[-1])
    assert lv == pytest.approx(2.29, abs=0.03) and tau == pytest.approx(300.0, rel=0.03)
    assert mis < 0.02
    d = 2.8 * np.exp(-(t - t1) / 663.0)
    d_end, tau, mis = model.step_memory(t, d, 500, t[-1])
    assert not isinstance(d_end, tuple) and tau == pytest.approx(663.0, rel=1e-3)
    assert d_end == pytest.approx(2.8 * np.exp(-14 * UI / 663.0), rel=3e-3)


# ---------------------------------------------------------------- the lock runs at a skew code

def _linked(pi=None, **kw):
    p = model.read_cdr_defaults(CASES / "cdr_defaults_standin.svh")
    out = model.link(fake_responses(), FAKE_SLICER, FAKE_FE, pi or FAKE_PI, p, lock_starts=(0, 32),
                     settle_words=600, lock_words=(1600,), span_only=True, **kw)
    out["cdr_params"] = p
    return out, p


def test_link_lock_is_lock_runs_on_its_lock_lane_at_the_reset_code():
    out, p = _linked()
    got = model.lock_runs(out["lock_lane"], p, out["data_centre_tau_ps"], 8, starts=(0, 32),
                          words=(1600,))
    for k in model.LOCK_KEYS:
        assert got[k] == out[k], k
    assert out["cdr_lock_skew_code"] == 8
    assert out["lock_lane"]["ckd_b_phase_ps"] is None and out["lock_lane"]["skew_trim_ps"] is None
    assert "ppm" not in out["lock_lane"] and "seed" not in out["lock_lane"]
    with pytest.raises(model.ModelError, match="ppm and seed"):
        model.lock_runs({**out["lock_lane"], "ppm": 300.0}, p, out["data_centre_tau_ps"])


def test_link_without_lock_leaves_the_runs_to_lock_at_skew():
    """lock=False: no lock runs in link (its figures None, no traces); lock_at_skew then makes
    them, and at the reset code gives link's own figures to the digit, at another code the
    lock_runs of that code."""
    full, p = _linked()
    out, _ = _linked(lock=False)
    assert all(out[k] is None for k in model.LOCK_KEYS) and out["_detail"]["traces"] == {}
    for k in ("eye_height_mv", "timing_margin_ui", "cdr_dither_peak_ps", "data_centre_tau_ps"):
        assert out[k] == full[k], k
    model.lock_at_skew(out, 8)
    for k in model.LOCK_KEYS:
        assert out[k] == full[k], k
    assert out["_detail"]["traces"].keys() == full["_detail"]["traces"].keys()
    other, _ = _linked(lock=False)
    model.lock_at_skew(other, 3)
    got = model.lock_runs(other["lock_lane"], p, other["data_centre_tau_ps"], 3, starts=(0, 32),
                          words=(1600,))
    assert other["cdr_lock_skew_code"] == 3
    for k in model.LOCK_KEYS:
        assert other[k] == got[k], k


def test_link_carries_the_four_nets_and_the_trim_to_every_cdr_run(monkeypatch):
    trim = [0.4 * (c - 8) for c in range(16)]
    pi = {**FAKE_PI, "ckd_b_phase_ps": [(76.5 + c * 125 / 64) % 125 for c in range(64)],
          "cke_b_phase_ps": [(104.0 + c * 125 / 64) % 125 for c in range(64)], "skew_trim_ps": trim}
    from kascaderx import behav_lane
    made = []
    real = behav_lane.BehavLane

    def spy(*a, **k):
        made.append(k)
        return real(*a, **k)
    monkeypatch.setattr(behav_lane, "BehavLane", spy)
    out, _ = _linked(pi)
    assert made and all(k["cke_b_phase_ps"] == pytest.approx(pi["cke_b_phase_ps"]) and
                        k["ckd_b_phase_ps"] == pytest.approx(pi["ckd_b_phase_ps"]) and
                        k["skew_trim_ps"] == pytest.approx(trim) for k in made)
    assert out["lock_lane"]["skew_trim_ps"] == pytest.approx(trim)
    with pytest.raises(model.ModelError):
        _linked({**pi, "cke_b_phase_ps": pi["cke_b_phase_ps"][:63]})
    with pytest.raises(model.ModelError):
        _linked({**pi, "skew_trim_ps": trim[:15]})


def test_lock_runs_hold_the_skew_code_through_every_step(monkeypatch):
    out, p = _linked()
    seen = []
    real = model.run_cdr

    def spy(lane, params, words, **k):
        seen.append(k["skew_code"])
        return real(lane, params, words, **k)
    monkeypatch.setattr(model, "run_cdr", spy)
    model.lock_runs(out["lock_lane"], p, out["data_centre_tau_ps"], 3, starts=(0,), words=(1600,))
    assert seen == [3, 3]                       # +300 and -300 ppm
    # a trim that moves cke_b by a quarter UI at code 3: the loop sees it
    lane = {**out["lock_lane"], "skew_trim_ps": [6.0 * (c == 3) for c in range(16)]}
    monkeypatch.setattr(model, "run_cdr", real)
    at8 = model.lock_runs(lane, p, out["data_centre_tau_ps"], 8, starts=(0,), words=(3200,))
    at3 = model.lock_runs(lane, p, out["data_centre_tau_ps"], 3, starts=(0,), words=(3200,))
    assert at8["traces"][300.0]["codes"] != at3["traces"][300.0]["codes"]
    assert at3["cdr_lock_skew_code"] == 3


def test_lock_at_skew_reruns_only_at_another_code(monkeypatch):
    out, p = _linked()
    calls = []

    def fake_lock_runs(lane_args, params, centre, skew_code=8, **k):
        calls.append((skew_code, centre, k))
        return {"cdr_lock_us": 2.5, "cdr_lock_us_p300": 2.5, "cdr_lock_us_m300": 1.0,
                "cdr_unlocked_runs": 0, "cdr_lock_skew_code": skew_code,
                "traces": {300.0: {"start_code": 0, "err_ui": [], "codes": []}}}
    monkeypatch.setattr(model, "lock_runs", fake_lock_runs)
    before = {k: out[k] for k in model.LOCK_KEYS}
    model.lock_at_skew(out, 8)
    assert calls == [] and {k: out[k] for k in model.LOCK_KEYS} == before
    model.lock_at_skew(out, 11)
    assert [c[0] for c in calls] == [11] and calls[0][1] == out["data_centre_tau_ps"]
    # the result's own lock runs' starts, lengths and seed
    assert calls[0][2] == {"starts": (0, 32), "words": (1600,), "seed": 1, "log": None}
    assert (out["cdr_lock_us_p300"], out["cdr_lock_skew_code"]) == (2.5, 11)
    assert list(out["_detail"]["traces"]) == ["300.0"]
    for bad in ({"lock_lane": None}, {"lock_runs": None}, {"cdr_params": None}):
        with pytest.raises(model.ModelError):
            model.lock_at_skew({**out, **bad}, 3)
    with pytest.raises(model.ModelError):
        model.lock_at_skew({k: v for k, v in out.items() if k != "cdr_lock_skew_code"}, 3)
    # a result whose link left the lock runs out (lock=False) gets them at any code, 8 too
    calls.clear()
    left = {**out, **{k: None for k in model.LOCK_KEYS}}
    model.lock_at_skew(left, 8)
    assert [c[0] for c in calls] == [8] and left["cdr_lock_skew_code"] == 8
    with pytest.raises(model.ModelError):
        model.lock_at_skew(out, 3.0)
