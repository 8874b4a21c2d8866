"""The link model in DFE mode on the long bench channel, for one die (bench lane: die 1, the
sign-off die; specification, section 11, lane.dfe_model_*). Every figure is a **model** figure
made from **schematic** block runs, each with the die's draws, in this run's own folder:

  the long channel's own run (pulse.channel_pulse on runenv.long_channel_run: 512 UI, linear,
      no transistors, so nothing of the die),
  the pulse and step runs of the long channel and the die's front end at boost codes 0 to 3
      (pulse.responses: bias_gen, the front end and the four slicers' input sides with the die's
      draws, the front end at the trim its calibration rule found at each code, the die's
      model's die_frontend_trims, which are the die's and not the channel's),
  the die's front end's small-signal transfer at each code about the long channel's run of
      zeros (pulse.frontend_ac at that channel's pad level: the pads' DC level follows the
      channel's DC gain), which carries the pulse past its 32 UI span (model.LinearTail).

From the die's model result (model.measure_and_model with the die, after lane.trained_codes'
die_budget; no new run) it takes the die's slicer figures, interpolator tables, CDR parameters,
voltage budget and device noise at each boost code (the noise runs drive the front end from the
transmitter's 50 Ohm through the AC coupling, with no channel in the deck, so they hold for any
channel).

The figures (kascaderx/dfe_eq.py for the equations):
  the off eye: model.link on the long channel's responses with the die's blocks, its lock runs
      left out (lock=False): lane.model_eye_height_mv's eye at the boost code that link
      picks there (dfe_model_off_*);
  the DFE eye: at every boost code, the full-swing pulse's cursors (model.cursors of
      Responses.at("p")) at instants 0.25 ps apart over one UI centred on the pulse's peak, and
      dfe_eq.pick over them with the h table (the +h slicer's threshold shift a code), and with
      h = p1 / 2 exactly (the ideal DAC, dfe_model_ideal_*);
  where the CDR's lock phase falls: the model's Alexander lock point is its data centre from
      the mid-level crossings (model.data_centre_ps of the picked code's responses), the eye
      there with the h code best at that instant;
  the net eye with noise (dfe_eq.net_eye_noise_mv: the die's budget_total_mv and the device
      noise at the DFE's boost code) and the error propagation (dfe_eq.error_propagation).

Design runs (outside signoff): python -m kascaderx.dfe_model --corner ss --dir build/dfe/ss
[--h-step-mv 1.5]: die 1's model and training as bench lane makes them (lane.trained_codes),
then this module's runs and figures, without the transistor lane. --h-step-mv runs on a straight
table (code x step), a design run's stand-in before a measured table, never a bench figure.
"""

from __future__ import annotations

import argparse
import math
import pathlib
import sys

import numpy as np

from kascaderx import dfe_eq, model, pulse, runenv

CODES = model.CODES
GRID_PS = model.PHASE_GRID_PS


class DfeRunError(dfe_eq.DfeModelError):
    """A DFE model run that cannot be made (a missing part of the die's model result)."""


def _need(res, keys):
    missing = [k for k in keys if res.get(k) is None]
    if missing:
        raise DfeRunError(f"the die's model result lacks {', '.join(missing)}")


def long_runs(run, folder, res, draws, codes=CODES, fixture=runenv.FIXTURE_CHANNEL_LONG):
    """The long channel's runs for the die whose model result is `res` and whose draws are
    `draws` (mismatch.draws): {"channel", "responses", "frontend_ac", "cpu_s" {part: CPU s},
    "points" (the pulse runs' time points, all codes)} (schematic, ngspice), in `folder`."""
    _need(res, ("die_frontend_trims",))
    trims = res["die_frontend_trims"]
    try:
        tfe = {c: int(trims[str(c)]["code"] if str(c) in trims else trims[c]["code"]) for c in codes}
    except (KeyError, TypeError, ValueError):
        raise DfeRunError("the die's model result holds no front-end trim code for every boost "
                          "code") from None
    folder = pathlib.Path(folder).resolve()
    long_run = runenv.long_channel_run(run, folder, fixture)
    cpu = {}

    def timed(name, make):
        c0 = model._cpu()
        value = make()
        cpu[name] = model._cpu() - c0
        return value

    channel = timed("channel", lambda: pulse.channel_pulse(long_run, folder / "channel"))
    resp = timed("pulse", lambda: pulse.responses(long_run, folder / "pulse", list(codes),
                                                  channel=channel, draws=draws, tfe=tfe))
    pad = pulse.zero_pad_level_v(channel)
    fe_ac = timed("frontend_ac", lambda: pulse.frontend_ac(long_run, folder / "frontend_ac",
                                                           list(codes), pad, draws=draws, tfe=tfe))
    return {"channel": channel, "responses": resp, "frontend_ac": fe_ac, "cpu_s": cpu,
            "points": int(sum(int(r["points"]) for r in resp.values())), "pad_dc_v": pad,
            "tfe": tfe}


def _responses(runs, code):
    r = runs["responses"][code]
    ac = runs["frontend_ac"][code]
    return model.Responses(
        r["t"], r["pulse"], r["rise"], r["fall"], r["zero_level_v"], r.get("ones_level_v"),
        r.get("after_pulse_ui"), r.get("step_ui"),
        tail=model.LinearTail(runs["channel"], ac), zero_start_ui=r.get("zero_start_ui"),
        ref_window_ui=r.get("ref_window_ui"))


def responses_of(runs):
    """{code: model.Responses} of the long runs, each carried past its span by its LinearTail."""
    out = {}
    for code in runs["responses"]:
        try:
            out[int(code)] = _responses(runs, code)
        except model.ModelError as exc:
            raise dfe_eq.DfeModelError(f"long channel, boost code {code}: {exc}") from exc
    return out


def modelled_runs(runs):
    """The long runs split by what the model can carry: (runs of the boost codes whose responses
    pass model.Responses' checks, {code: the check's message} of those refused). A refused code
    (on the long channel with the seven slicers' load: boost code 1 at tt, whose step keeps a
    2.3 ns memory where the check allows 2 ns; schematic, die 1, bench lane at tt on commit 995197e's tree) is
    left out of the DFE pick and of the off eye's link, and the caller prints it (bench lane:
    dfe_model_codes_refused and one comment line a code); the picked eye is then the largest
    over the codes modelled. No code modelled fails."""
    keep, refused = {}, {}
    for code in runs["responses"]:
        try:
            _responses(runs, code)
            keep[code] = True
        except model.ModelError as exc:
            refused[int(code)] = str(exc)
    if not keep:
        raise dfe_eq.DfeModelError("long channel: no boost code's responses pass the model's "
                                   "checks: " + "; ".join(f"code {c}: {m}" for c, m in
                                                         sorted(refused.items())))
    ok = dict(runs)
    ok["responses"] = {c: r for c, r in runs["responses"].items() if c in keep}
    ok["frontend_ac"] = {c: a for c, a in runs["frontend_ac"].items()
                         if c in keep or str(c) in {str(k) for k in keep}}
    return ok, refused


def candidates(resps, grid=GRID_PS):
    """dfe_eq.pick's candidates: at every code, instants `grid` ps apart over one UI centred on
    the pulse's peak, each with its cursors (model.cursors of the full-swing pulse)."""
    out = {}
    for code, R in resps.items():
        taus = R.t_peak - model.UI_PS / 2 + np.arange(0.0, model.UI_PS, grid)
        rows, main = [], None
        for tau in taus:
            c, main = model.cursors(lambda x: R.at("p", x), tau)
            rows.append(c)
        out[code] = {"taus": taus, "rows": np.array(rows), "main": main}
    return out


def off_eye(runs, res):
    """model.link on the long channel's responses with the die's blocks (its slicers, front-end
    offsets, interpolator tables and CDR parameters from res), the lock runs left out
    (lock=False): the DFE off (lane.model_eye_height_mv's eye there)."""
    _need(res, ("die_slicer_light", "frontend_offset_worst_mv", "frontend_offset_trimmed_worst_mv",
                "frontend_offsets_mv", "ckd_phase_ps", "cke_phase_ps", "pi_step_ps", "pi_inl_ps",
                "pi_transient_ps", "cdr_params"))
    frontend = {"worst_mv": res["frontend_offset_worst_mv"],
                "trimmed_worst_mv": res["frontend_offset_trimmed_worst_mv"],
                "offsets_mv": res["frontend_offsets_mv"]}
    pi = {**model.lane_tables(res), "step_ps": res["pi_step_ps"], "inl_ps": res["pi_inl_ps"],
          "code_change_transient_ps": res["pi_transient_ps"]}
    params = {k: int(v) for k, v in res["cdr_params"].items()}
    return model.link(runs["responses"], res["die_slicer_light"], frontend, pi, params,
                      lock=False, channel=runs["channel"], frontend_ac=runs["frontend_ac"])


def noise_at(res, code):
    """The device noise at the decision at boost `code` (mV rms): the die's front end's at that
    code and the slicer's, in power (noise_meas.model_figures)."""
    from kascaderx import noise_meas
    _need(res, ("noise",))
    from kascaderx.measure import MeasureError
    try:
        return float(noise_meas.model_figures(res["noise"], code, 0.0)["noise_mv_rms"])
    except MeasureError as exc:
        raise DfeRunError(str(exc)) from None


def lock_point(R, h_table):
    """The model's Alexander lock point on the DFE's eye: the data centre from the mid-level
    crossings (model.data_centre_ps), the DFE eye there at the h code best at that instant
    (table None: h = p1 / 2), its h. Returns (tau ps, eye mV, h code, h mV)."""
    tau = model.data_centre_ps(R)
    c, main = model.cursors(lambda x: R.at("p", x), tau)
    if h_table is None:
        code, h = -1, float(c[main + 1]) / 2
    else:
        code, h = dfe_eq.best_h(c[main + 1], h_table)
    return tau, dfe_eq.dfe_eye_mv(c, main, h), code, h


def figures(runs, res, h_table=None):
    """The printed figures (names without bench lane's dfe_model_ prefix), in print order; the
    table's figures (eye_height_mv, eye_net_noise_mv, h_code, ...) only where h_table is given,
    the ideal DAC's (ideal_*) always. See the module's text."""
    _need(res, ("budget_total_mv",))
    c0 = model._cpu()
    resps = responses_of(runs)
    cands = candidates(resps)
    off = off_eye(runs, res)
    ideal = dfe_eq.pick(cands, None)
    main_pick = ideal if h_table is None else dfe_eq.pick(cands, h_table)
    code = main_pick["boost_code"]
    R = resps[code]
    cur = dfe_eq.cursor_figures(main_pick["cursors"], main_pick["main"])
    sigma = noise_at(res, code)
    budget = float(res["budget_total_mv"])
    tau_cdr, eye_cdr, h_cdr_code, h_cdr = lock_point(R, h_table)
    prop = dfe_eq.error_propagation(main_pick["cursors"], main_pick["main"], main_pick["h_mv"],
                                    sigma, budget)
    out = {}
    if h_table is not None:
        out["eye_height_mv"] = main_pick["eye_mv"]
        out.update(table_figures(h_table))
    out["off_eye_height_mv"] = float(off["eye_height_mv"])
    if h_table is not None:
        out["eye_net_noise_mv"] = dfe_eq.net_eye_noise_mv(main_pick["eye_mv"], budget, sigma)
    out["ideal_eye_mv"] = ideal["eye_mv"]
    out["ideal_eye_net_noise_mv"] = dfe_eq.net_eye_noise_mv(
        ideal["eye_mv"], budget, noise_at(res, ideal["boost_code"]))
    out["ideal_boost_code"] = ideal["boost_code"]
    out["boost_code"] = code
    if h_table is not None:
        out["h_code"] = main_pick["h_code"]
    out["h_mv"] = main_pick["h_mv"]
    out["h_half_p1_mv"] = cur["p1_mv"] / 2
    out["h_error_pct"] = dfe_eq.h1_error_pct(main_pick["h_mv"], cur["p1_mv"])
    for k in ("p0_mv", "p1_mv", "h2_mv", "h3_mv", "pre1_mv", "isi_rest_mv", "isi_pre_mv",
              "isi_tail_mv"):
        out[k] = cur[k]
    out["tau_from_peak_ps"] = main_pick["tau_ps"] - R.t_peak
    out["sample_phase_ps"] = main_pick["tau_ps"] % model.UI_PS
    out["cdr_tau_from_peak_ps"] = tau_cdr - R.t_peak
    out["cdr_offset_ps"] = tau_cdr - main_pick["tau_ps"]
    out["eye_at_cdr_mv"] = eye_cdr
    if h_table is not None:
        out["h_code_at_cdr"] = h_cdr_code
    out["h_at_cdr_mv"] = h_cdr
    width = model.open_span(main_pick["taus_ps"], main_pick["eyes_mv"])[2]
    out["eye_width_ui"] = width / model.UI_PS
    out["noise_mv_rms"] = sigma
    out["budget_total_mv"] = budget
    for k, v in prop.items():
        out[k] = v
    out["off_boost_code"] = int(off["boost_code"])
    out["off_eye_width_ui"] = float(off["eye_width_ui"])
    for c in sorted(resps):
        out[f"off_eye_code{c}_mv"] = float(off[f"eye_code{c}_mv"])
    for c in sorted(resps):
        sig_c = noise_at(res, c)
        out[f"noise_code{c}_mv_rms"] = sig_c
        if h_table is not None:
            eye_c = dfe_eq.pick({c: cands[c]}, h_table)["eye_mv"]
            out[f"eye_code{c}_mv"] = eye_c
            out[f"eye_net_noise_code{c}_mv"] = dfe_eq.net_eye_noise_mv(eye_c, budget, sig_c)
        ic = dfe_eq.pick({c: cands[c]}, None)
        cc = dfe_eq.cursor_figures(ic["cursors"], ic["main"])
        out[f"ideal_eye_code{c}_mv"] = ic["eye_mv"]
        for k in ("p1_mv", "h2_mv", "h3_mv", "pre1_mv"):
            out[f"{k[:-3]}_code{c}_mv"] = cc[k]
        out[f"tau_from_peak_code{c}_ps"] = ic["tau_ps"] - resps[c].t_peak
    for part, sec in runs["cpu_s"].items():
        out[f"cpu_{part}_s"] = float(sec)
    out["cpu_model_s"] = model._cpu() - c0
    out["cpu_s"] = float(sum(runs["cpu_s"].values())) + out["cpu_model_s"]
    out["pulse_points"] = int(runs["points"])
    for k, v in out.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise dfe_eq.DfeModelError(f"the DFE model's {k} is not finite ({v})")
    return out


def table_figures(h_table):
    """What the h table is (mV, the DAC's shift against code 0): h_table_code1_mv (its first
    step), h_table_step_mv (its largest step between adjacent codes given, by magnitude),
    h_table_range_mv (its shift at its top code) and h_table_top_code."""
    rows = dfe_eq.check_h_table(h_table)
    codes = [c for c, _ in rows]
    mv = [h for _, h in rows]
    first = dict(rows).get(1)
    return {"h_table_code1_mv": float("nan") if first is None else first,
            "h_table_step_mv": max(abs(b - a) for a, b in zip(mv, mv[1:])),
            "h_table_range_mv": mv[-1], "h_table_top_code": codes[-1]}


def h_table_for(run, folder, die, step_mv=None):
    """The h table bench lane uses, and a comment line naming it: with step_mv (a design run
    outside signoff only) a straight table; else die `die`'s measured table of its +h slicer `de`
    (kascaderx/slicer_meas.py h_table, the slicer bench with the die's draws at this corner);
    else, where that measurement is not in the tree, None (the table's figures are then not
    printed, and the line says so). Why de: the section's eye takes h as the +h slicer's
    threshold shift (de and do are the +h slicers; ne and no the -h ones, the same DAC steered
    down), and de is the even half's, on ckd with the error slicer xe, whose error samples are
    the even half's bits: the h code that the logic adapts is read against that half's +h
    slicer. One table for both halves is the model's simplification: do's, ne's and no's
    tables differ from de's by their own draws, which the DFE lane's transistors carry."""
    if step_mv is not None:
        if runenv.from_signoff() is not None:
            raise runenv.SetupError("a straight h table is for design runs outside signoff")
        return (dfe_eq.straight_h_table(step_mv),
                f"# dfe h table: straight, {step_mv:g} mV a code (a design run's stand-in, "
                "not a measured table)")
    from kascaderx import slicer_meas
    fn = getattr(slicer_meas, "h_table", None)
    if fn is None:
        return None, ("# dfe h table: none (no threshold DAC measurement in kascaderx/"
                      "slicer_meas.py): the figures that need one are not made")
    table = fn(run, pathlib.Path(folder), slicer="de", die=die, corner=run.corner)
    return dfe_eq.check_h_table(table), f"# dfe h table: die {die}'s slicer de, measured"


def lane_figures(run, folder, res, die, step_mv=None, say=print, fixture=runenv.FIXTURE_CHANNEL_LONG):
    """Bench lane's DFE part for die `die` (its model result res after trained_codes): the h
    table, the long runs and the figures, as {dfe_model_NAME: value}; the table's comment line
    goes to say."""
    from kascaderx import mismatch
    folder = pathlib.Path(folder)
    c0 = model._cpu()
    table, line = h_table_for(run, folder / "h_table", die, step_mv)
    cpu_table = model._cpu() - c0
    say(line)
    runs = long_runs(run, folder, res, mismatch.draws(die), fixture=fixture)
    runs, refused = modelled_runs(runs)
    for code, why in sorted(refused.items()):
        say(f"# dfe model: boost code {code} left out of the pick: {why}")
    fig = figures(runs, res, table)
    fig["codes_refused"] = len(refused)
    fig["cpu_h_table_s"] = cpu_table
    fig["cpu_s"] += cpu_table
    return {f"dfe_model_{k}": v for k, v in fig.items()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--die", type=int, default=1)
    ap.add_argument("--h-step-mv", type=float, help="a straight h table (design runs only)")
    ap.add_argument("--long-fixture", default=str(runenv.FIXTURE_CHANNEL_LONG),
                    help="another file defining .subckt channel_long (design runs only; default "
                    "the long bench channel)")
    args = ap.parse_args(argv)
    if runenv.from_signoff() is not None:
        raise runenv.SetupError("kascaderx.dfe_model is a design run; under signoff bench lane runs it")
    from kascaderx import lane
    folder = pathlib.Path(args.dir)
    run = runenv.bench_run(args.corner, folder)
    codes, res, _ = lane.trained_codes(run, run.folder, die=args.die)
    print(f"die = {args.die}")
    print(f"model_eye_height_mv = {float(res['eye_height_mv']):.6g}")
    print(f"model_boost_code = {int(res['boost_code'])}")
    print(f"# long channel: {pathlib.Path(args.long_fixture).resolve()}")
    for k, v in lane_figures(run, run.folder / "dfe", res, args.die, args.h_step_mv,
                             fixture=args.long_fixture).items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main
    sys.exit(run_main("dfe_model", main))
