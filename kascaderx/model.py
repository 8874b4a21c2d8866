"""The link model of kascaderx: a peak-distortion analysis with a voltage and a timing budget
(specification, section 1, the model's paragraph, and section 4, rows model.* and
lane.pd_eye_error_pct). Every figure it makes is a **model** figure; its inputs are schematic
figures that the bench `model` measures at the same corner (benches/model.py):

- the pulse and the full-swing rising and falling step responses of channel and front end at
  each boost code (kascaderx/pulse.py, ngspice) over 32 UI, carried past that span by the front
  end's small-signal transfer at each code (pulse.frontend_ac, ngspice .ac) applied to the
  channel's own pulse response over 512 UI (pulse.channel_pulse) (LinearTail),
- the slicer's trim step, residual offset after calibration, sensitivity and aperture
  (kascaderx/slicer_meas.py light),
- the front end's output offset over the mismatch run (kascaderx/frontend_meas.py),
- the interpolator's phase at each code, step and INL (kascaderx/pi_meas.py light),
- the CDR's loop parameters (rtl/cdr_defaults.svh, read by read_cdr_defaults; the model fails
  when it is missing or garbled),
and it assumes 0.3 ps rms random jitter on every sampling instant.

Device noise (kascaderx/noise_meas.py, measured by measure_and_model at the same corner) enters
new figures only, never the eye, the budgets or the timing margin above (eye_net_noise_mv, the
bathtub's opening with noise bathtub_opening_noise_1e12_ui and the timing margin with noise
timing_margin_noise_ui, whose bathtub has the noise in its voltage axis): the front end's output
noise at the slicer input (ngspice `.noise` at each boost code, the lane's load, driven from the
channel's 50 Ohm a side through the AC coupling) and the slicer's input-referred noise (an
estimate from its integration: the pair's noise over the integration window and the integrating
nodes' kT/C), added in power; eye_net_noise_mv is the voltage budget's net eye less 2 Q sigma
(each level moves by Q sigma at an estimated 1e-12, Q = 7.03). Still left out: supply and
substrate noise, crosstalk (the channel has no aggressor), the clock's own noise beyond the
0.3 ps of random jitter, the interpolators' and the bias network's noise on the sampling instant,
and any noise of the logic.

This module holds the link (link: the eyes at each boost code, the pick, the budgets, the CDR's
settling, dither and lock runs on the behavioural lane) and the command that redraws a result's
plots (main). The equations it uses are in kascaderx/model_eq.py (each citing the source it
follows), the block measurements that feed it in kascaderx/model_meas.py (measure_and_model), and
its plots in kascaderx/model_plots.py; every one of their names is importable from here too.
"""

from __future__ import annotations

import pathlib
import time

import numpy as np

from kascaderx.behav_lane import SKEW_RESET

# Every name the model's modules hold stays importable as kascaderx.model.NAME: the
# equations (model_eq), the block measurements (model_meas) and the plots (model_plots).
from kascaderx.errors import KascaderxError  # noqa: F401
from kascaderx.model_eq import (  # noqa: F401
    UI_PS, PERIOD_PS, RJ_PS, Q_1E12, LOCK_TOL_UI, LOCK_HOLD_US, LOCK_BOUND_MIN_US, WORD_PS,
    T_CK0_PS, PHASE_GRID_PS, TAIL_UI, ModelError, _arr, SYM_UI, TAIL_CHECK_UI, MAIN_UI,
    TAIL_MISFIT_MV, Responses, MAIN_GAIN_RANGE, main_gain, MEMORY_FLOOR_MV,
    MEMORY_TAU_MAX_PS, step_memory, SETTLED_TOL, ALIAS_TOL, SPECTRUM_LEFT, fe_convolve,
    LinearTail, cursors, pd_eye, pd_eye_vs_phase, worst_levels, edge_eye_vs_phase,
    prbs_eye_vs_phase, data_centre_ps, open_span, pick_code, voltage_budget,
    bathtub_opening, bathtub, timing_margin_ui, _finite, noise_opening_ps,
    timing_margin_noise_ui, sampling_instant_ps, tau_of_phase, bbpd_vote, cdr_update,
    run_cdr, lock_time_us, calibrate, code_eyes, tail_figures, beyond_prbs7, PI_TABLES,
    PI_ODD_TABLES, SKEW_TABLE, lane_tables, lane_data_dc, noise_margins, die_budget
)
from kascaderx.model_meas import (  # noqa: F401
    ROOT, CDR_DEFAULTS, CDR_NAMES, read_cdr_defaults, CODES, DIE_PI, BLOCKS, BenchError,
    block_function, _cpu, measure_and_model
)
from kascaderx.model_plots import (  # noqa: F401
    training_run, plots, plot_bathtub_noise
)


def _need(d, keys, what):
    if not isinstance(d, dict):
        raise ModelError(f"{what}: not a dict")
    for k in keys:
        if k not in d:
            raise ModelError(f"{what}: no '{k}'")
    return d


def cdr_settle(resp, pi, slicer, params, ppm=0.0, words=1500, start_code=0, seed=1,
               rj_ps=RJ_PS, centre_tau=None):
    """A CDR run on the behavioural lane of one code (its pulse, the interpolator tables, the
    aperture, calibrated slicers; the skew trim at its reset code): returns the run and the
    lane."""
    from kascaderx.behav_lane import BehavLane
    lane = BehavLane(resp.t_meas * 1e-12, resp.p_meas * 1e-3, aperture_ps=slicer["aperture_ps"],
                     offsets_mv=[0, 0, 0, 0], trim_step_mv=slicer["trim_step_mv"], ppm=ppm,
                     rj_ps=rj_ps, seed=seed, **lane_tables(pi))
    run = run_cdr(lane, params, words, start_code=start_code, centre_tau_ps=centre_tau)
    return run, lane


LOCK_STARTS = (0, 16, 32, 48)
LOCK_WORDS = (3000, 7500)
LOCK_SEED = 1


def lock_lane(resp, pi, slicer, rj_ps=RJ_PS):
    """The behavioural lane of the model's lock runs as BehavLane's keyword arguments (plain
    lists, without ppm and seed, which each run sets): the picked code's pulse as the model
    carries it over the measured span (Responses' t_meas and p_meas, in s and V), the
    interpolator's tables and skew trim table (lane_tables), the aperture, the calibrated
    slicers (offsets 0, the slicer's trim step) and the random jitter; no device noise."""
    return {"pulse_t": (np.asarray(resp.t_meas) * 1e-12).tolist(),
            "pulse_v": (np.asarray(resp.p_meas) * 1e-3).tolist(),
            **lane_tables(pi), "aperture_ps": float(slicer["aperture_ps"]),
            "offsets_mv": [0.0, 0.0, 0.0, 0.0], "trim_step_mv": float(slicer["trim_step_mv"]),
            "rj_ps": float(rj_ps)}


def lock_runs(lane_args, params, centre_tau_ps, skew_code=SKEW_RESET, starts=LOCK_STARTS,
              words=LOCK_WORDS, seed=LOCK_SEED, log=None):
    """The CDR's lock at +300 and -300 ppm (specification, section 4, model.cdr_lock_us) on the
    behavioural lane of `lane_args` (BehavLane's keyword arguments without ppm and seed:
    lock_lane's, or a trained lane's) with the edge clock's skew trim at `skew_code` (held
    through every run): from each start code, a run of words[0] words, then of each longer
    length in turn until one locks (lock_time_us against the data's centre centre_tau_ps), each
    with jitter seed `seed`; the worst over the starts at each offset. A start that never locks
    stands at its longest run's length less the hold (a bound that misses any limit below it,
    never passes one), counted in cdr_unlocked_runs; a bound under LOCK_BOUND_MIN_US raises.
    Returns cdr_lock_us (the worse offset), cdr_lock_us_p300, cdr_lock_us_m300,
    cdr_unlocked_runs, cdr_lock_skew_code and "traces" {ppm: the worst start's run}."""
    from kascaderx.behav_lane import BehavLane
    say = log or (lambda *a: None)
    if "ppm" in lane_args or "seed" in lane_args:
        raise ModelError("the lock runs set ppm and seed themselves: lane_args must not hold them")
    lock, traces, unlocked = {}, {}, []
    for ppm in (300.0, -300.0):
        worst = 0.0
        for start in starts:
            t_lock = None
            for n in words:
                lane = BehavLane(**lane_args, ppm=ppm, seed=seed)
                run = run_cdr(lane, params, n, start_code=start, centre_tau_ps=centre_tau_ps,
                              skew_code=skew_code)
                t_lock = lock_time_us(run["err_ui"])
                if t_lock is not None:
                    break
            if t_lock is None:
                # Not locked within the longest run: the lock time is longer than the run less
                # its hold time, so that bound stands as the figure (a miss of any limit below
                # it, never a pass), and unlocked records it.
                t_lock = n * WORD_PS * 1e-6 - LOCK_HOLD_US
                if t_lock < LOCK_BOUND_MIN_US:
                    raise ModelError(f"the CDR does not lock at {ppm:+.0f} ppm in a run too short "
                                     f"to bound its lock time above {LOCK_BOUND_MIN_US:g} us")
                unlocked.append((ppm, start))
                say(f"the CDR does not lock at {ppm:+.0f} ppm from code {start} in "
                    f"{n * WORD_PS * 1e-6:.0f} us (skew code {skew_code}): lock time above "
                    f"{t_lock:.0f} us")
            if t_lock >= worst:
                worst = t_lock
                traces[ppm] = {"start_code": start, "err_ui": run["err_ui"], "codes": run["codes"]}
        lock[ppm] = worst
    return {"cdr_lock_us": max(lock.values()), "cdr_lock_us_p300": lock[300.0],
            "cdr_lock_us_m300": lock[-300.0], "cdr_unlocked_runs": len(unlocked),
            "cdr_lock_skew_code": int(skew_code), "traces": traces}


LOCK_KEYS = ("cdr_lock_us", "cdr_lock_us_p300", "cdr_lock_us_m300", "cdr_unlocked_runs",
             "cdr_lock_skew_code")


def lock_at_skew(out, skew_code, log=None):
    """A model result's lock figures (LOCK_KEYS) made again at the edge clock's skew trim code
    `skew_code` on the result's own lock lane ("lock_lane", with the interpolator's tables and
    skew trim table) and data centre, with the result's lock runs' starts, lengths and seed
    ("lock_runs"): for the lane as trained (the trim code that training leaves). The runs are seeded, so at the code
    the result's runs were made at (cdr_lock_skew_code) they would give the same figures: those
    are kept without a run. A result whose lock runs were left out (link with lock False: "cdr_lock_skew_code"
    None) gets them here. Sets the figures and the traces in `out` and returns `out`."""
    need = ("lock_lane", "lock_runs", "cdr_params", "data_centre_tau_ps", "_detail")
    if "cdr_lock_skew_code" not in out:
        raise ModelError("the lock at a skew code: the model result lacks cdr_lock_skew_code")
    missing = [k for k in need if out.get(k) is None]
    if missing:
        raise ModelError(f"the lock at a skew code: the model result lacks {', '.join(missing)}")
    if isinstance(skew_code, bool) or not isinstance(skew_code, (int, np.integer)):
        raise ModelError(f"skew_code must be a whole number, not {skew_code!r}")
    made = out["cdr_lock_skew_code"]
    if made is not None and int(skew_code) == int(made):
        return out
    params = {k: int(v) for k, v in out["cdr_params"].items()}
    how = out["lock_runs"]
    got = lock_runs(out["lock_lane"], params, float(out["data_centre_tau_ps"]),
                    skew_code=int(skew_code), starts=tuple(how["starts"]),
                    words=tuple(how["words"]), seed=int(how["seed"]), log=log)
    out["_detail"]["traces"] = {str(k): v for k, v in got.pop("traces").items()}
    out.update(got)
    return out


def link(responses, slicer, frontend, pi, params, rj_ps=RJ_PS, log=None,
         lock_starts=LOCK_STARTS, settle_words=1500, lock_words=LOCK_WORDS, channel=None,
         frontend_ac=None, span_only=False, lock=True):
    """The whole link model at one corner (every figure a model figure). responses: pulse.py's
    {code: {...}}; slicer: slicer_meas.light's; frontend: frontend_meas.offset_mismatch's; pi:
    pi_meas.light's; params: read_cdr_defaults'; channel: pulse.channel_pulse's; frontend_ac:
    pulse.frontend_ac's, a transfer for every code of responses (the two make each code's
    LinearTail). Without them it fails, unless span_only (the responses then end at their
    span: for synthetic pulses that end within it). The interpolator's tables are the two even
    nets' (light: the odd nets 62.5 ps behind them) or the four nets' as measured (die_tables),
    with cke_b's skew trim table where pi gives one (skew_trim_ps): every CDR run (the settling,
    the dither, the lock runs) is on the lane of those tables, the lock runs at the trim's reset
    code (lock_runs; lock_at_skew makes them again at another code). With lock False the lock
    runs are left to lock_at_skew (bench lane makes them once, at the code that training leaves):
    LOCK_KEYS stand at None and the result holds no lock traces. Returns a plain dict (see
    benches/model.py), with "lock_lane", the lock runs' lane."""
    t_cpu = time.process_time()
    say = log or (lambda *a: None)
    _need(slicer, ("trim_step_mv", "residual_offset_mv", "sensitivity_mv", "aperture_ps"), "slicer")
    _need(frontend, ("worst_mv", "trimmed_worst_mv"), "front end offset")
    _need(pi, ("ckd_phase_ps", "cke_phase_ps", "step_ps", "inl_ps"), "interpolator")
    lane_tables(pi)
    if not responses:
        raise ModelError("no pulse responses")
    if not span_only and (channel is None or frontend_ac is None):
        raise ModelError("the tail needs the channel's run and the front end's ac transfer")
    budget = voltage_budget(slicer["residual_offset_mv"], frontend["trimmed_worst_mv"],
                            slicer["sensitivity_mv"])
    ap = float(slicer["aperture_ps"])
    codes = {}
    for code in sorted(int(c) for c in responses):
        r = responses[code] if code in responses else responses[str(code)]
        tail = None
        try:
            if not span_only:
                ac = frontend_ac.get(code, frontend_ac.get(str(code)))
                if ac is None:
                    raise ModelError("no front end ac transfer for this code")
                tail = LinearTail(channel, ac)
            R = Responses(r["t"], r["pulse"], r["rise"], r["fall"], r["zero_level_v"],
                          r.get("ones_level_v"), r.get("after_pulse_ui"), r.get("step_ui"),
                          tail=tail, zero_start_ui=r.get("zero_start_ui"),
                          ref_window_ui=r.get("ref_window_ui"))
        except ModelError as exc:
            raise ModelError(f"boost code {code}: {exc}") from exc
        if tail is not None:
            say(f"code {code}: tail overlap misfit {R.tail_pulse_misfit_mv:.3f} mV (pulse), "
                f"{R.tail_step_misfit_mv:.3f} mV (steps), bound {TAIL_MISFIT_MV:g} mV (the "
                f"rise's memory at the span's end "
                f"{R.r_memory_mv:.3f} mV, decaying in {R.memory_tau_ps or 0:.0f} ps); the "
                f"steps' settled level {R.r_level_mv:+.3f} mV (rise), {R.F_level_mv:+.3f} mV "
                f"(fall) against the swing {R.swing:.1f} mV; front end's small-signal DC gain "
                f"{tail.fe_dc_gain:.4f}")
            if R.step_misfit_over_bound:
                say(f"code {code}: the steps' misfit {R.tail_step_misfit_mv:.3f} mV is above "
                    f"the {TAIL_MISFIT_MV:g} mV bound: what the model's form of the steps (the "
                    "linear step, a level and one decaying mode) leaves; carried (the transistor "
                    "run judges the die)")
        taus, eye, pd_ext, pd_span = code_eyes(R)
        a, b, w = open_span(taus, eye)
        if w == 0:
            centre = float(taus[int(np.argmax(eye))])
        else:
            centre = (a + b) / 2
        dcentre = data_centre_ps(R)
        # where the CDR settles at 0 ppm
        run, lane = cdr_settle(R, pi, slicer, params, 0.0, words=settle_words, start_code=0,
                               rj_ps=rj_ps, centre_tau=dcentre)
        err = np.array(run["err_ui"][-settle_words // 3:])
        off_ps = float(np.mean(err)) * UI_PS
        tau_cdr = dcentre + off_ps
        eye_cdr = float(np.interp(tau_cdr, taus, eye))
        ripple = R.ripple_mv
        codes[code] = {
            "resp": R, "taus": taus, "eye": eye, "pd_ext": pd_ext, "pd_span": pd_span,
            "span": (a, b, w), "centre_tau_ps": centre, "cdr_tau_ps": tau_cdr,
            "data_centre_tau_ps": dcentre,
            "eye_cdr_mv": eye_cdr, "eye_best_mv": float(eye.max()),
            "eye_net_mv": eye_cdr - budget["total_mv"],
            "cdr_codes_tail": run["codes"][-settle_words // 3:], "cdr_err_tail": err.tolist(),
            "ripple_mv": ripple,
        }
        say(f"code {code}: worst-case eye {eye.max():.1f} mV best, {eye_cdr:.1f} mV at the CDR's "
            f"instant ({tau_cdr:.1f} ps), open {w:.1f} ps; pulse alone {pd_ext.max():.1f} mV")
    pick = pick_code({c: v["eye_net_mv"] for c, v in codes.items()})
    P = codes[pick]
    R = P["resp"]
    taus, eye = P["taus"], P["eye"]
    a, b, w = P["span"]
    centre = P["centre_tau_ps"]
    dcentre = P["data_centre_tau_ps"]
    opening, _, _ = bathtub_opening(taus, eye, rj_ps)
    # the CDR: dither at 0 ppm, lock at +-300 ppm from four starting codes a quarter apart
    run0, _ = cdr_settle(R, pi, slicer, params, 0.0, words=2 * settle_words, start_code=0,
                         rj_ps=rj_ps, centre_tau=dcentre)
    e0 = np.array(run0["err_ui"][-settle_words:]) * UI_PS
    dither_peak = float(np.max(np.abs(e0 - e0.mean())))
    mean_off = float(e0.mean())
    lane_args = lock_lane(R, pi, slicer, rj_ps)
    if lock:
        locked = lock_runs(lane_args, params, dcentre, SKEW_RESET, lock_starts, lock_words, log=say)
        traces = locked.pop("traces")
    else:
        locked, traces = {k: None for k in LOCK_KEYS}, {}
    inl, step = float(pi["inl_ps"]), float(pi["step_ps"])
    # The interpolator's worst code-change excursion (the light run's codes 0 to 15, which hold a
    # mid-quadrant change, or a die's 64 codes on the four nets), taken as if every sample saw
    # it: pessimistic, since it settles within code_change_settle_ns of a change and the loop
    # changes the code at most once an update.
    transient = float(pi["code_change_transient_ps"])
    margin = timing_margin_ui(opening, dither_peak + transient, inl, step)
    # the phase chain: the code whose data clock samples at the model eye's centre
    ckd = np.array(pi["ckd_phase_ps"], float)
    inst = np.array([sampling_instant_ps(x, ap) for x in ckd])
    d = (inst - centre % UI_PS + UI_PS / 2) % UI_PS - UI_PS / 2
    code_centre = int(np.argmin(np.abs(d)))
    cdr_code = int(np.bincount(P["cdr_codes_tail"]).argmax())
    out = {
        "boost_code": pick,
        "eye_height_mv": P["eye_cdr_mv"],
        "eye_height_best_mv": P["eye_best_mv"],
        "eye_width_ui": w / UI_PS,
        "eye_centre_tau_ps": centre,
        "cdr_tau_ps": P["cdr_tau_ps"],
        "cdr_phase_offset_ps": P["cdr_tau_ps"] - centre,
        "data_centre_tau_ps": dcentre,
        "cdr_offset_from_data_centre_ps": P["cdr_tau_ps"] - dcentre,
        "cdr_settled_code": cdr_code,
        "code_for_centre": code_centre,
        "timing_margin_ui": margin,
        "bathtub_opening_1e12_ui": opening / UI_PS,
        **locked,
        "cdr_dither_peak_ps": dither_peak,
        "cdr_mean_offset_ps": mean_off,
        "pi_step_ps": step, "pi_inl_ps": inl, "pi_transient_ps": transient,
        "rj_ps": rj_ps,
        "budget_residual_offset_mv": budget["residual_offset_mv"],
        "budget_frontend_offset_mv": budget["frontend_offset_mv"],
        "budget_sensitivity_mv": budget["sensitivity_mv"],
        "kickback_ripple_mv": P["ripple_mv"],
        "budget_total_mv": budget["total_mv"],
        "eye_net_mv": P["eye_net_mv"],
        "aperture_ps": ap,
        "trim_step_mv": float(slicer["trim_step_mv"]),
        "swing_mv": R.swing,
        "compression_pct": 100 * (1 - float(np.sum(R.at("p", P["cdr_tau_ps"] + UI_PS * np.arange(-16, TAIL_UI + 1)))) / R.swing),
        "rise_fall_diff_mv": R.rise_fall_diff_mv,
        **tail_figures(R, P["cdr_tau_ps"]),
        "beyond_prbs7_mv": beyond_prbs7(R, P["cdr_tau_ps"]),
        "pulse_alone_eye_mv": float(np.interp(P["cdr_tau_ps"], taus, P["pd_ext"])),
        "pulse_alone_span_eye_mv": float(np.interp(P["cdr_tau_ps"], taus, P["pd_span"])),
    }
    for c, v in codes.items():
        out[f"eye_code{c}_mv"] = v["eye_cdr_mv"]
        out[f"eye_best_code{c}_mv"] = v["eye_best_mv"]
        out[f"eye_net_code{c}_mv"] = v["eye_net_mv"]
        out[f"eye_width_code{c}_ui"] = v["span"][2] / UI_PS
        out[f"pulse_alone_eye_code{c}_mv"] = float(np.interp(v["cdr_tau_ps"], v["taus"], v["pd_ext"]))
        out[f"tail_misfit_code{c}_mv"] = v["resp"].tail_misfit_mv
        out[f"tail_step_level_code{c}_mv"] = v["resp"].step_level_mv
    out["lock_lane"] = lane_args
    out["lock_runs"] = {"starts": [int(c) for c in lock_starts], "words": [int(n) for n in lock_words],
                        "seed": LOCK_SEED}
    out["_detail"] = {"taus": taus.tolist(), "eye": eye.tolist(), "pd_ext": P["pd_ext"].tolist(),
                      "traces": {str(k): v for k, v in traces.items()},
                      "run0_err_ui": run0["err_ui"], "run0_codes": run0["codes"]}
    out["model_cpu_s"] = time.process_time() - t_cpu
    return out



def main(argv=None):
    import argparse
    import json
    ap = argparse.ArgumentParser(description="redraw the model's plots from a bench result")
    ap.add_argument("--from", dest="src", required=True,
                    help="a result that benches/model.py wrote (model_<corner>.json)")
    ap.add_argument("--plots", default=str(ROOT / "docs" / "plots"))
    args = ap.parse_args(argv)
    out = json.loads(pathlib.Path(args.src).read_text())
    plots(out, args.plots)
    return 0


if __name__ == "__main__":
    import sys
    from kascaderx.errors import run_main
    sys.exit(run_main("model", main))