"""Tests of the link model (kascaderx/model.py): known-answer cursors, the edge form against
the pulse form, worst-pickers in both orders, budgets, the CDR equations by hand, the phase
chain with known numbers, and missing or garbled inputs."""

import math
import pathlib

import numpy as np
import pytest

from kascaderx import model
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
    assert R.alpha == pytest.approx(2.3, abs=0.3)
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


def test_link_with_fake_blocks_picks_the_larger_eye():
    p = model.read_cdr_defaults(CASES / "cdr_defaults_standin.svh")
    out = model.link(fake_responses(), FAKE_SLICER, FAKE_FE, FAKE_PI, p,
                     lock_starts=(0,), settle_words=600, lock_words=(1600,))
    assert out["boost_code"] == 0                    # code 1 is the same pulse at 0.8 times
    assert out["eye_code1_mv"] == pytest.approx(0.8 * out["eye_code0_mv"], rel=0.03)
    # the front end's term is its trimmed offset (0.5 mV), not the raw 2.0 mV
    assert out["budget_total_mv"] == pytest.approx(2 * (1.46 + 0.5 + 1.0))
    assert out["budget_frontend_offset_mv"] == pytest.approx(0.5)
    assert 0 < out["eye_width_ui"] < 1
    assert out["cdr_lock_us"] < 3.2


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
    monkeypatch.setattr(model, "block_function", fake_block)
    monkeypatch.setattr(pulse, "responses", lambda run, folder, codes, channel: fake_responses())
    ch_t, ch_v = synthetic_channel()
    monkeypatch.setattr(pulse, "channel_pulse",
                        lambda run, folder: {"t": ch_t, "v": ch_v, "span_ui": 512})
    real = model.read_cdr_defaults
    monkeypatch.setattr(model, "read_cdr_defaults",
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
    assert out["tail_gain"] > 0 and math.isnan(out["tail_alpha"])    # the channel's tail is used
    # the noise figures at the picked code: 3 and 4 mV in power, the net eye less 2 x 7.03 x 5
    assert out["noise_frontend_mv_rms"] == pytest.approx(3.0)
    assert out["noise_slicer_mv_rms"] == pytest.approx(4.0)
    assert out["noise_mv_rms"] == pytest.approx(5.0)
    assert out["eye_net_noise_mv"] == pytest.approx(out["eye_net_mv"] - 70.3)
    assert out["noise_frontend_code3_mv_rms"] == pytest.approx(9.0)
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
                   lock_starts=(0,), settle_words=600, lock_words=(1600,))
    out = model.link(fake_responses(), FAKE_SLICER, FAKE_FE, FAKE_PI, p,
                     lock_starts=(0,), settle_words=600, lock_words=(3200,))
    assert out["cdr_lock_us"] == pytest.approx(3200 * 2e-3 - 2.0)             # 6.4 us - 2 us hold
    assert out["cdr_lock_us"] > 4.0 and out["cdr_unlocked_runs"] == 2


# ---------------------------------------------------------------- the measured tail

def synthetic_channel(n_ui=512, h=0.5, tau_ui=14.0, a_tail=8.0, coupling=-0.004, peak=220.0):
    """A channel pulse (s, V) with a known tail: a smoothed one-UI main part at 540 ps, an exponential
    tail of a_tail mV and tau_ui UI from 600 ps on, and a constant coupling level from 600 ps."""
    t = np.arange(0.0, n_ui * UI + h / 2, h)
    # the main part: one UI's rectangle smoothed (30 ps), so that its sum one UI apart is a
    # smooth step, as a channel's pulse to a bit is
    from scipy.special import erf
    e = lambda x: 0.5 * (1 + erf(x / (30.0 * np.sqrt(2))))
    c = peak * (e(t - 540.0 + UI / 2) - e(t - 540.0 - UI / 2))
    on = onset(t)
    c += on * (a_tail * np.exp(-(t - 600.0) / (tau_ui * UI)) + coupling)
    return t * 1e-12, c * 1e-3


def onset(t):
    """A smooth start at 600 ps, about 3 UI wide (its sum one UI apart does not ripple)."""
    return 1.0 / (1.0 + np.exp(-(np.asarray(t) - 600.0) / 60.0))


def channel_steps(c_mv, h=0.5):
    m = int(round(UI / h))
    n = int(np.ceil(c_mv.size / m))
    pad = np.zeros(n * m)
    pad[:c_mv.size] = c_mv
    return np.cumsum(pad.reshape(n, m), axis=0).ravel()[:c_mv.size]


def fe_from_channel(ch_t, ch_v, g=0.6, d=10.0, dc_only=True, coupling=-0.004):
    """A linear front end on a 32 UI span: p = g c(t - d), r = F = g (channel step)(t - d)."""
    ct = np.array(ch_t) * 1e12
    cv = np.array(ch_v) * 1e3
    cdc = cv - (coupling if dc_only else 0.0) * onset(ct)
    s = channel_steps(cdc)
    t = np.arange(0.0, 32 * UI + 0.125, 0.25)
    p = g * np.interp(t - d, ct, cdc, left=0.0)
    r = g * np.interp(t - d, ct, s, left=0.0)
    swing = g * s[-1]
    return t, p, r, swing, (lambda x: g * np.interp(np.asarray(x) - d, ct, cdc, left=0.0, right=0.0)), \
        (lambda x: g * np.interp(np.asarray(x) - d, ct, s, left=0.0, right=s[-1]))


def test_channel_tail_known_decaying_tail():
    ch_t, ch_v = synthetic_channel()
    t, p, r, swing, p_true, r_true = fe_from_channel(ch_t, ch_v)
    R = model.Responses(t * 1e-12, p * 1e-3, r * 1e-3, (swing - r) * 1e-3, -swing / 2e3,
                        channel={"t": ch_t, "v": ch_v})
    assert R.alpha is None and R.tail is not None
    assert R.tail.gain == pytest.approx(0.6, rel=0.01)          # a factor of 2 would show
    assert R.tail.coupling_mv == pytest.approx(-0.004, rel=1e-3)
    assert R.tail.d == pytest.approx(10.0, abs=0.5)
    x = np.array([2100.0, 3000.0, 5000.0, 10000.0])             # past the 2000 ps span
    assert np.allclose(R.at("p", x), p_true(x), atol=0.01 * p_true(x[0]))
    assert np.allclose(R.at("r", x), r_true(x), atol=0.3)        # the rest at 2100 ps: 14 mV
    assert np.allclose(R.at("F", x), r_true(x), atol=0.3)
    assert R.tail.step_ratio == pytest.approx(0.6, rel=0.02)
    assert R.at("p", 40000.0) == 0.0                            # past the channel's run: none
    # the tail past the span is the exponential's: its known sum, not a power law's
    tau = 14.0 * UI
    c_end = 0.6 * 8.0 * np.exp(-(2000.0 + UI / 2 - 10.0 - 600.0) / tau)
    known = c_end / (1 - np.exp(-UI / tau))
    k = np.arange(1, 4000)
    got = np.sum(R.at("p", 2000.0 + UI / 2 + (k - 1) * UI))
    assert got == pytest.approx(known, rel=0.02)


def test_channel_tail_non_decaying_and_garbled():
    # a tail still moving at the run's end (tau 200 UI over 256 UI) cannot be carried
    ch_t, ch_v = synthetic_channel(n_ui=256, tau_ui=200.0)
    t, p, r, swing, _, _ = fe_from_channel(*synthetic_channel())
    args = (t * 1e-12, p * 1e-3, r * 1e-3, (swing - r) * 1e-3, -swing / 2e3)
    with pytest.raises(model.ModelError):
        model.Responses(*args, channel={"t": ch_t, "v": ch_v})
    ch_t, ch_v = synthetic_channel()
    bad = np.array(ch_v)
    bad[100] = np.nan
    for ch in ({"t": ch_t, "v": bad}, {"t": ch_t[:2000], "v": ch_v[:2000]},
               {"t": ch_t[::-1], "v": ch_v}, {"t": ch_t}, {"t": ch_t, "v": -np.array(ch_v)}):
        with pytest.raises(model.ModelError):
            model.Responses(*args, channel=ch)
    # a front-end tail of the other sign than the channel's: no positive gain
    with pytest.raises(model.ModelError):
        model.Responses(t * 1e-12, (p - 2 * p * (t > 1200)) * 1e-3, r * 1e-3,
                        (swing - r) * 1e-3, -swing / 2e3, channel={"t": ch_t, "v": ch_v})


def test_zero_run_bias_known():
    """The pulse run's run of zeros, against its frozen reference: known from the channel's step."""
    ch_t, ch_v = synthetic_channel(coupling=0.0)
    T = model.ChannelTail({"t": ch_t, "v": ch_v}, 540.0)
    assert T.d == pytest.approx(0.0, abs=0.5)
    tau = 14.0 * UI
    # past the main part, the step still to come is a_tail e^(-(y - 600)/tau) / (1 - e^(-UI/tau))
    def z(t):
        y = t + 82 * UI
        s_inf = float(T.s_inf)
        return -0.5 * (s_inf - 8.0 * np.exp(-(y - 600.0 + UI) / tau) / (1 - np.exp(-UI / tau)))
    w = np.arange(-2 * UI, 6 * UI, 0.5)
    t = np.array([0.0, 500.0, 1500.0, 4000.0])
    want = z(t) - np.mean(z(w))
    got = T.zero_run_bias(t, -82, (-2, 6))
    assert np.allclose(got, want, rtol=0.02, atol=1e-4)
    assert np.all(np.diff(got) < 0)                 # the zeros go on falling: the bias is negative
    T.gain = 0.5
    drift = T.ref_drift_mv_per_ns(-82, (-2, 6))
    assert drift < 0 and drift == pytest.approx(
        0.5 * (np.mean(z(np.arange(2 * UI, 6 * UI, 0.5))) - np.mean(z(np.arange(-2 * UI, 2 * UI, 0.5))))
        / (4 * UI) * 1e3, rel=0.02)
    with pytest.raises(model.ModelError):
        T.zero_run_bias(np.array([40000.0]), -82, (-2, 6))   # past the channel's run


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


def _tail_case(gain, noise_mv=0.0, seed=3):
    dt = 0.5
    t = np.arange(0, 40 * model.UI_PS, dt)
    u = 20.0 * np.exp(-t / 600.0)                  # a channel's slow tail (mV)
    rng = np.random.default_rng(seed)
    return t, gain * u + noise_mv * rng.standard_normal(t.size), u, dt


def test_fit_tail_gain_known_gain():
    t, p, u, dt = _tail_case(0.5)
    g, rms = model.fit_tail_gain(t, p, u, dt)
    assert g == pytest.approx(0.5, rel=1e-6) and rms < 1e-9
    t, p, u, dt = _tail_case(0.25)
    assert model.fit_tail_gain(t, p, u, dt)[0] == pytest.approx(0.25, rel=1e-6)


def test_fit_tail_gain_over_corrected_tail_and_a_foreign_one():
    # the front end's shelf over-corrects: a small tail of the other sign is fitted as it is
    t, p, u, dt = _tail_case(-0.02)
    g, rms = model.fit_tail_gain(t, p, u, dt)
    assert g == pytest.approx(-0.02, rel=1e-6)
    # a tail clearly of the other sign is no fit
    t, p, u, dt = _tail_case(-0.3, noise_mv=0.2)
    with pytest.raises(model.ModelError):
        model.fit_tail_gain(t, p, u, dt)
    t, p, u, dt = _tail_case(float("nan"))
    with pytest.raises(model.ModelError):
        model.fit_tail_gain(t, p, u, dt)


def test_fit_tail_gain_needs_a_window():
    t, p, u, dt = _tail_case(0.5)
    with pytest.raises(model.ModelError):
        model.fit_tail_gain(t[:100], p[:100], u[:100], dt)
