"""Bench dfe: the DFE lane at one corner (specification, section 11; CI runs it at ss alone), die 1
(the sign-off die) in the DFE mode on the long bench channel, trained around the model of that
die. Every run is this bench's own, in its own folder (nothing is read from bench lane's or any
other run's files):

  model/       die 1's block runs on the long channel (model.measure_and_model with the die on
               runenv.long_channel_run: the channel's run, the pulse and step runs and the front
               end's ac at boost codes 0 to 3 with the die's draws and trims, its four first
               slicers, its interpolators as drawn, the skew trim's table, the noise, the front
               end's trim table at the picked code), schematic;
  dfe_slicers/ die 1's slicers ne, no and xe on the slicer bench with their draws (raw offset,
               the calibration rule's code, the offsets about it: their trim tables), schematic;
  h_table/     die 1's threshold DAC tables of de, do, ne, no and xe (slicer_meas.h_table with
               the die's draws) at the codes of H_GRID, and after training at the trained h code
               where the grid lacks it, schematic;
  train/       the RTL in Icarus around the behavioural lane of that die in the DFE mode
               (train.train(..., dfe=True));
  lane/        the transistor lane (levels/rx_lane.sp) of die 1, every transistor with its draw,
               in the DFE mode on the long channel at the trained codes (lane.run_dfe_lane).

The h tables. The behavioural lane takes a 64-entry table for each of the five slicers; the
bench measures each at the codes of H_GRID (every code up to 10, then wider apart: the DAC's
shift grows faster than its code, slicer design note) and takes the codes between them on the
straight line between their measured neighbours (grid_table). The figures read measured codes
only: the model's pick of the h code runs on de's measured codes alone (measured_pairs), and
the trained h code, where the grid lacks it, is measured on de before the figures take it.

Figures (section 11), printed as `name = number`:
  bit_errors, bits_checked   the selected decisions at d_0..d_7 against the bits sent, after
                             settling (lane.measure_lane's, as lane.bit_errors);
  eye_height_mv, eye_width_ui  the transistor eye at the slicer input split by the previous bit
                             sent, about +h and -h (h: de's measured shift at the trained h code)
                             (measure.fold_dfe_eye through lane.measure_lane);
  latency_ui, energy_pj_per_bit  as lane.latency_ui and lane.energy_pj_per_bit, in DFE mode;
  pd_eye_error_pct           abs(model DFE eye - transistor DFE eye) / transistor DFE eye x 100,
                             the model's eye at the trained boost code and h, the largest over
                             the sampling phase as the transistor eye is (model_eye_trained);
  h1_error_pct               de's h at the trained code against p1 / 2 of die 1's long-channel
                             pulse at the trained boost code and phase (trained_tau_ps: where
                             the behavioural lane samples at the trained interpolator code);
and beside them (dfe_ before the names): the codes (dfe_code_*), h, p1, the model's DFE figures
(dfe_model_*: kascaderx/dfe_model.py figures on the same runs, with de's measured table), the
model's eye at the trained codes, training's words and flags, the first mode's eye about 0 in
the same window (dfe_lane_eye_zero_height_mv), each part's CPU seconds (dfe_cpu_PART_s) and
the counts (time points of the transient, the h tables' codes measured).
It exits non-zero (the project's errors as one line, code 2) when a run fails, training fails,
or a figure cannot be made.
"""

from __future__ import annotations

import argparse
import math
import pathlib
import resource
import sys

import numpy as np

from kascaderx import dfe_eq, model, runenv
from kascaderx.measure import MeasureError, UI

DIE = 1
UI_PS = UI * 1e12
H_SLICERS = ("de", "do", "ne", "no", "xe")       # behav_lane.H_SIGNS' five, in its order
DFE_SLICERS = ("ne", "no", "xe")
H_SIGN = {"de": 1, "do": 1, "xe": 1, "ne": -1, "no": -1}
# The h codes measured (every code that training's loop can visit, measured, since a die's DAC
# need not step evenly nor always up: slicer design note). The speculative slicers (de, do, ne,
# no): every code 0 to 16 (h about p1 / 2, 5 to 8 mV on the long channel, model,
# kascaderx/dfe_model.py at tt and ss, within the first 16 codes of the DAC at every corner) and
# 63. The error slicer xe: every code 20 to 56 (its level lv = dlev + or - h about p0 / 2, 50 to
# 65 mV on the long channel, from the loop's start at code 32) and 0 and 63. The codes between
# (17 to 62 on the speculative slicers, 1 to 19 and 57 to 62 on xe) only carry the behavioural
# lane's table between its measured ends, straight (grid_table); a trained h code among them
# is measured before a figure reads it.
H_CODES_SPEC = tuple(range(0, 17)) + (63,)
H_CODES_XE = (0,) + tuple(range(20, 57)) + (63,)
H_CODES_OF = {"de": H_CODES_SPEC, "do": H_CODES_SPEC, "ne": H_CODES_SPEC, "no": H_CODES_SPEC,
              "xe": H_CODES_XE}
H_GRID = H_CODES_SPEC      # the codes of every slicer's table where one set is asked for
# The offset search's resolution on the h tables (mV): a twentieth of the DAC's step near its
# low codes (about 1 mV, slicer design note), 0.7 % of an h of 7 mV; the slicer bench's own
# sweep searches to 0.01 mV, which costs more trials a code.
H_RESOLUTION_MV = 0.05
H_CODES = 64
T_CK0_PS = 7.5           # the bench's 0-degree clock's vdd/2 crossing (behav_lane.T_CK0_PS)


def _cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime + s.ru_utime + s.ru_stime


def _finite(name, v):
    if v is None or isinstance(v, bool):
        raise MeasureError(f"{name} is missing")
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number ({v!r})") from None
    if not math.isfinite(x):
        raise MeasureError(f"{name} is not finite ({x})")
    return x


# --------------------------------------------------------------------------- h tables
def measured_pairs(points, slicer="de"):
    """A slicer's measured h codes as dfe_eq's table, [(code, mV)] by code: {code: mV} (or
    pairs), each code a whole number 0..63 once, code 0 there at 0 mV, each shift finite, and
    the highest code's shift signed as the slicer moves (H_SIGN: de, do, xe up; ne, no down),
    as the behavioural lane asks of code 63. A lower code may shift the other way (a die's
    draws on the DAC's switches onto the integrating nodes, which every code but 0 turns on:
    wrong_way_codes counts them) and is carried as measured."""
    what = f"slicer {slicer}'s h table"
    if slicer not in H_SIGN:
        raise MeasureError(f"no slicer {slicer!r} with a threshold DAC (one of {', '.join(H_SIGN)})")
    if points is None:
        raise MeasureError(f"{what} is missing")
    try:
        items = list(points.items()) if isinstance(points, dict) else list(points)
        rows = [(c, v) for c, v in items]
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: not (code, mV) pairs") from None
    out = {}
    for c, v in rows:
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c < H_CODES:
            raise MeasureError(f"{what}: code {c!r} is not a whole number in 0..63")
        if int(c) in out:
            raise MeasureError(f"{what}: code {int(c)} measured twice")
        out[int(c)] = _finite(f"{what} at code {int(c)}", v)
    if out.get(0) != 0.0:
        raise MeasureError(f"{what}: code 0 must be there at 0 mV (each shift is against it)")
    if len(out) < 2:
        raise MeasureError(f"{what}: one code measured, at least two needed")
    top = max(out)
    if not out[top] * H_SIGN[slicer] > 0:
        raise MeasureError(f"{what}: its highest code {top} shifts the wrong way "
                           f"({out[top]:+.3f} mV; {slicer} moves "
                           f"{'up' if H_SIGN[slicer] > 0 else 'down'})")
    return sorted(out.items())


def wrong_way_codes(points, slicer):
    """The measured codes (0 aside) whose shift has the other sign than the slicer's (H_SIGN)."""
    return [c for c, v in measured_pairs(points, slicer) if c and not v * H_SIGN[slicer] > 0]


def grid_table(points, slicer="de"):
    """The 64-entry table the behavioural lane takes (mV by code) from a slicer's measured codes
    (measured_pairs; codes 0 and 63 both needed): each measured code as measured, each code
    between two measured ones on the straight line between them (a stand-in for the lane's
    training, never a figure)."""
    rows = measured_pairs(points, slicer)
    codes = [c for c, _ in rows]
    if codes[-1] != H_CODES - 1:
        raise MeasureError(f"slicer {slicer}'s h table: code 63 is not measured, so the codes "
                           "above its highest cannot be placed")
    return [float(x) for x in np.interp(np.arange(H_CODES), codes, [v for _, v in rows])]


def h_tables(run, folder, die, codes, slicers=H_SLICERS, measure=None):
    """Die `die`'s threshold tables of `slicers` (slicer_meas.h_table with the die's draws, each
    in folder/SLICER, side by side up to runenv.jobs()): {slicer: {code: mV}}. `codes`: one set
    of codes for every slicer, or {slicer: codes}."""
    from kascaderx import slicer_meas
    fn = measure or getattr(slicer_meas, "h_table", None)
    if fn is None:
        raise MeasureError("the tree has no threshold DAC measurement (kascaderx/slicer_meas.py "
                           "h_table): the DFE lane's h tables cannot be made")
    folder = pathlib.Path(folder)
    def of(s):
        c = codes.get(s) if isinstance(codes, dict) else codes
        if c is None:
            raise MeasureError(f"no h codes given for slicer {s}")
        return list(c)
    calls = [(fn, (run, folder / s, s, die, of(s), run.corner, H_RESOLUTION_MV))
             for s in slicers]
    got = slicer_meas.run_jobs(calls)
    out = {}
    for s, table in zip(slicers, got):
        out[s] = dict(measured_pairs(table, s))
    return out


# --------------------------------------------------------------------------- DFE slicers
def dfe_slicer_runs(run, folder, die):
    """Die `die`'s slicers ne, no and xe on the slicer bench, each with its draws (slicer_meas
    die_job with the rule's trimmed offset and steps, as die_slicers runs de, do, ee, eo for
    the die's model), side by side up to runenv.jobs(): {slicer: die_job's dict}."""
    from kascaderx import slicer_meas
    folder = pathlib.Path(folder)
    table, bench, _ = slicer_meas._die_bench(run, folder, die)
    got = slicer_meas.run_jobs([(slicer_meas.die_job, (bench, die, s, True, table, True))
                                for s in DFE_SLICERS])
    return dict(zip(DFE_SLICERS, got))


def dfe_lane_slicers(runs):
    """The behavioural lane's ne, no, xe from their die runs, as slicer_meas.die_lane_slicers
    makes de, do, ee, eo: each slicer's measured trim table (die_trim_table on its offsets at
    code 32, the rule's code, the code read before it and the one beyond, its lsb step beyond)
    shifted by its cal-high shift (cal_shift_mv; None carried as 0), and minus that shift as the
    offset the calibration does not see. Returns {"offsets_mv": raw offsets, "tables_mv",
    "uncal_offsets_mv", "codes": the transistors' rule codes, "rule_codes": the lane's}."""
    from kascaderx import slicer_meas
    out = {"offsets_mv": [], "tables_mv": [], "uncal_offsets_mv": [], "codes": {},
           "rule_codes": {}}
    for s in DFE_SLICERS:
        r = runs.get(s) if isinstance(runs, dict) else None
        if not isinstance(r, dict):
            raise MeasureError(f"slicer {s}: no die run")
        try:
            pts = {slicer_meas.ZERO_CODE: r["raw_mv"], r["code"]: r["trimmed_mv"],
                   r["step_code"]: r["step_code_mv"], r["lsb_code"]: r["lsb_code_mv"]}
            table = slicer_meas.die_trim_table(pts, r["lsb_step_mv"])
        except KeyError as exc:
            raise MeasureError(f"slicer {s}: no {exc} for its trim table") from None
        except MeasureError as exc:
            raise MeasureError(f"slicer {s}: {exc}") from None
        shift = slicer_meas.cal_shift_mv(r) or 0.0
        lane = [float(v) + shift for v in table]
        out["offsets_mv"].append(_finite(f"slicer {s}'s raw offset", r["raw_mv"]))
        out["tables_mv"].append(lane)
        out["uncal_offsets_mv"].append(-shift)
        out["codes"][s] = int(r["code"])
        try:
            out["rule_codes"][s] = slicer_meas.rule_code(lane)
        except MeasureError as exc:
            raise MeasureError(f"slicer {s}: {exc}") from None
    return out


def lane_dfe_dict(slicers, tables):
    """BehavLane's dfe dict: dfe_lane_slicers' ne, no, xe and the five grid tables
    ({slicer: 64 values})."""
    missing = [s for s in H_SLICERS if s not in tables]
    if missing:
        raise MeasureError(f"no h table for {', '.join(missing)}")
    return {"offsets_mv": list(slicers["offsets_mv"]),
            "uncal_offsets_mv": list(slicers["uncal_offsets_mv"]),
            "slicer_tables_mv": [list(t) for t in slicers["tables_mv"]],
            "h_tables_mv": {s: list(tables[s]) for s in H_SLICERS}}


# --------------------------------------------------------------------------- figures
def trained_tau_ps(ckd_phase_ps, pi, aperture_ps, t_peak_ps, t_ck0_ps=T_CK0_PS):
    """Where the data clock ckd samples at interpolator code `pi`, as an instant of the pulse
    (ps after its bit's launch) within half a UI of its peak t_peak_ps: the behavioural lane's
    sampling instant (the 0-degree clock's crossing, ckd's phase at the code, the aperture;
    behav_lane.sample_time_ps) taken modulo the UI about the peak, as training's phase_trace
    places it."""
    if isinstance(pi, bool) or not isinstance(pi, (int, np.integer)) or not 0 <= pi < 64:
        raise MeasureError(f"the interpolator code must be a whole number 0..63, not {pi!r}")
    try:
        tab = [float(x) for x in ckd_phase_ps]
    except (TypeError, ValueError):
        raise MeasureError("ckd's phase table is not a list of numbers") from None
    if len(tab) != 64:
        raise MeasureError(f"ckd's phase table has {len(tab)} codes, not 64")
    s = t_ck0_ps + _finite("ckd's phase", tab[int(pi)]) + _finite("the aperture", aperture_ps)
    peak = _finite("the pulse's peak", t_peak_ps)
    frac = (s - peak) / UI_PS
    return peak + (frac - round(frac)) * UI_PS


def cursors_at(R, tau):
    """The full-swing pulse's cursors at instant tau (model.cursors of R.at("p"))."""
    return model.cursors(lambda x: R.at("p", x), float(tau))


def model_eye_trained(cand, h_mv):
    """The model's DFE eye at one boost code and h (mV): dfe_eq.dfe_eye_mv at each instant of
    the code's candidates (dfe_model.candidates: one UI about the pulse's peak), the largest
    over the instants, as the transistor eye takes its best phase. Returns (eye mV, instant ps)."""
    if not isinstance(cand, dict) or any(k not in cand for k in ("taus", "rows", "main")):
        raise MeasureError("the model's candidates at the trained code lack taus, rows or main")
    try:
        eyes = np.atleast_1d(dfe_eq.dfe_eye_mv(cand["rows"], cand["main"], h_mv))
    except dfe_eq.DfeModelError as exc:
        raise MeasureError(f"the model's DFE eye at the trained codes: {exc}") from None
    taus = np.asarray(cand["taus"], float).ravel()
    if taus.size != eyes.size:
        raise MeasureError(f"{taus.size} instants for {eyes.size} cursor rows")
    i = int(np.argmax(eyes))
    return float(eyes[i]), float(taus[i])


def h1_error(h_mv, p1_mv):
    """(dfe.h1_error_pct, the signed error h - p1 / 2 in mV): dfe_eq.h1_error_pct (p1 must be
    positive)."""
    h = _finite("the trained h", h_mv)
    p1 = _finite("the first post-cursor", p1_mv)
    try:
        return dfe_eq.h1_error_pct(h, p1), h - p1 / 2
    except dfe_eq.DfeModelError as exc:
        raise MeasureError(str(exc)) from None


def pd_eye_error_pct(model_mv, lane_mv):
    """dfe.pd_eye_error_pct: abs(model DFE eye - transistor DFE eye) / transistor DFE eye x 100
    (lane.pd_eye_error_pct's form; no transistor eye, or a shut one, fails)."""
    from kascaderx import lane
    return lane.pd_eye_error_pct(_finite("the model's DFE eye", model_mv),
                                 _finite("the transistor DFE eye", lane_mv))


def lane_codes(res, tr):
    """The transistor lane's codes from the die's model result and the DFE training: boost (the
    DFE model's pick, which the training lane was built at), the four first trims, tfe, pi, tsk,
    dfe_en 1, h, lv and the trims of ne, no, xe as training left them."""
    need = ("trims", "dfe_trims", "pi_code", "tsk_code", "h_code", "lv_code")
    missing = [k for k in need if tr.get(k) is None]
    if missing:
        raise MeasureError(f"training's result lacks {', '.join(missing)}")
    codes = {"boost": int(res["boost_code"]), "pi": int(tr["pi_code"]),
             "tfe": int(tr.get("tfe_code", 32)), "tsk": int(tr["tsk_code"]), "dfe_en": 1,
             "h": int(tr["h_code"]), "lv": int(tr["lv_code"])}
    codes.update({k: int(c) for k, c in zip(("tde", "tdo", "tee", "teo"), tr["trims"])})
    codes.update({k: int(c) for k, c in zip(("tne", "tno", "txe"), tr["dfe_trims"])})
    for k, v in codes.items():
        top = {"boost": 3, "tsk": 15, "dfe_en": 1}.get(k, 63)
        if not 0 <= v <= top:
            raise MeasureError(f"code {k} = {v} outside 0..{top}")
    return codes


# --------------------------------------------------------------------------- the bench
def run_bench(run, folder, die=DIE, say=print):
    """Bench dfe's whole run at `run`'s corner in `folder` (see the module's text); returns the
    figures {name: value} in print order."""
    from kascaderx import behav_lane, dfe_model, lane, train
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    long_run = runenv.long_channel_run(run, folder)
    say(f"# channel file: {long_run.channel}")
    cpu = {}

    def timed(name, make):
        c0 = _cpu()
        value = make()
        cpu[name] = _cpu() - c0
        say(f"# {name}: {cpu[name]:.1f} CPU s")
        return value

    # 1. die 1's block runs on the long channel and its model there (the DFE off)
    runs = {}
    res = timed("model", lambda: model.measure_and_model(long_run, folder / "model", die=die,
                                                         lock=False, runs_out=runs))
    # 2. its DFE slicers and the five threshold tables at the grid's codes
    dsl = timed("dfe_slicers", lambda: dfe_slicer_runs(long_run, folder / "dfe_slicers", die))
    meas = timed("h_tables", lambda: h_tables(long_run, folder / "h_table", die, H_CODES_OF))
    # 3. the model's DFE pick on de's measured codes, on the same runs
    dm_runs = {"channel": runs["channel"], "responses": runs["responses"],
               "frontend_ac": runs["frontend_ac"], "cpu_s": {},
               "points": int(sum(int(r["points"]) for r in runs["responses"].values()))}
    c0 = _cpu()
    # the boost codes whose long-channel responses the model can carry (dfe_model.modelled_runs)
    dm_runs, refused = dfe_model.modelled_runs(dm_runs)
    for c_ref, why in sorted(refused.items()):
        say(f"# boost code {c_ref} left out of the DFE model: {why}")
    resps = dfe_model.responses_of(dm_runs)
    cands = dfe_model.candidates(resps)
    for s in H_SLICERS:
        say(f"# h table of {s} (die {die}, mV by code): "
            + ", ".join(f"{c}: {v:+.3f}" for c, v in sorted(meas[s].items())))
    pick = dfe_eq.pick(cands, measured_pairs(meas["de"], "de"))
    cpu["dfe_pick"] = _cpu() - c0
    say(f"# the DFE model's pick: boost {pick['boost_code']}, h code {pick['h_code']} "
        f"({pick['h_mv']:.3f} mV), eye {pick['eye_mv']:.2f} mV")
    code = int(pick["boost_code"])
    if code != int(res["boost_code"]):
        # the die's training lane (its pulse, front-end table and data level) is built at the
        # code the die's model picked with the DFE off
        raise MeasureError(f"the DFE model picks boost code {code}, the die's model with the DFE "
                           f"off {res['boost_code']}: the training lane is built at the latter")
    # 4. training around the die's behavioural lane in the DFE mode
    sl = dfe_lane_slicers(dsl)
    grids = {s: grid_table(meas[s], s) for s in H_SLICERS}
    bl = behav_lane.BehavLane(**res["lane_params"], dfe=lane_dfe_dict(sl, grids))
    tr = timed("train", lambda: train.train(bl, folder / "train", boost_code=code, dfe=True))
    if tr.get("status") != "done":
        raise MeasureError(f"DFE training failed at step {tr.get('failed_step')} (slicer "
                           f"{tr.get('failed_slicer')}, DFE time-out {tr.get('dfe_timed_out')})")
    codes = lane_codes(res, tr)
    say("# trained codes: " + ", ".join(f"{k} {v}" for k, v in codes.items())
        + f"; dlev {tr.get('dlev_code')}, {tr.get('words')} words")
    # 5. the trained h code measured on de where the grid lacks it
    hc = codes["h"]
    say(f"# h code {hc}: measured on de {'already' if hc in meas['de'] else 'now'}")
    if hc not in meas["de"]:
        more = timed("h_trained", lambda: h_tables(long_run, folder / "h_trained", die, [hc],
                                                   slicers=("de",)))
        meas["de"][hc] = more["de"][hc]
    h_mv = float(meas["de"][hc])
    # 6. the model at the trained codes
    R = resps[code]
    tau = trained_tau_ps(res["ckd_phase_ps"], codes["pi"], res["aperture_ps"], R.t_peak)
    c, main = cursors_at(R, tau)
    p1 = float(c[main + 1])
    h1_pct, h1_signed = h1_error(h_mv, p1)
    eye_tr, tau_best = model_eye_trained(cands[code], h_mv)
    eye_at_tau = dfe_eq.dfe_eye_mv(c, main, h_mv)
    dm = dfe_model.figures(dm_runs, res, measured_pairs(meas["de"], "de"))
    # 7. the transistor lane in the DFE mode on the long channel at the trained codes
    run_dfe = getattr(lane, "run_dfe_lane", None)
    if run_dfe is None:
        raise MeasureError("the tree's lane has no DFE mode (kascaderx/lane.py run_dfe_lane)")
    fig = timed("lane", lambda: run_dfe(long_run, folder / "lane", codes, h_mv, die=die))
    out = {
        "die": int(die),
        "bit_errors": int(fig["bit_errors"]),
        "bits_checked": int(fig["bits_checked"]),
        "eye_height_mv": float(fig["dfe_eye_height_mv"]),
        "eye_width_ui": float(fig["dfe_eye_width_ui"]),
        "latency_ui": float(fig["latency_ui"]),
        "energy_pj_per_bit": float(fig["energy_pj_per_bit"]),
        "pd_eye_error_pct": pd_eye_error_pct(eye_tr, fig["dfe_eye_height_mv"]),
        "h1_error_pct": h1_pct,
    }
    for k, v in codes.items():
        out[f"dfe_code_{k}"] = int(v)
    out.update({
        "dfe_h_mv": h_mv, "dfe_h_minus_half_p1_mv": h1_signed, "dfe_p1_mv": p1,
        "dfe_p0_mv": float(c[main]), "dfe_trained_tau_from_peak_ps": tau - R.t_peak,
        "dfe_model_eye_trained_mv": eye_tr,
        "dfe_model_eye_trained_tau_from_peak_ps": tau_best - R.t_peak,
        "dfe_model_eye_at_trained_phase_mv": eye_at_tau,
        "dfe_dlev_code": int(tr.get("dlev_code", -1)),
        "dfe_train_words": int(tr["words"]),
        "dfe_train_timed_out": int(bool(tr.get("dfe_timed_out"))),
        "dfe_train_saturated": int(bool(tr.get("dfe_saturated"))),
        "dfe_train_h_changes": len(tr.get("trace", {}).get("h_trace", []) or []),
    })
    for s in DFE_SLICERS:
        out[f"dfe_slicer_raw_{s}_mv"] = float(dsl[s]["raw_mv"])
        out[f"dfe_slicer_rule_code_{s}"] = int(dsl[s]["code"])
    for s in H_SLICERS:
        out[f"dfe_h_table_{s}_code63_mv"] = float(meas[s][63])
        out[f"dfe_h_table_{s}_wrong_way_codes"] = len(wrong_way_codes(meas[s], s))
        out[f"dfe_h_table_{s}_trained_mv"] = float(grids[s][hc]) if s != "de" else h_mv
        out[f"dfe_h_table_{s}_trained_measured"] = int(hc in meas[s])
    out["dfe_h_codes_measured"] = int(sum(len(v) for v in meas.values()))
    out["dfe_model_codes_refused"] = len(refused)
    for k, v in dm.items():
        out[f"dfe_model_{k}"] = v
    for k, v in fig.items():
        if k in ("bit_errors", "bits_checked", "latency_ui", "energy_pj_per_bit",
                 "dfe_eye_height_mv", "dfe_eye_width_ui"):
            continue
        name = k if k.startswith("dfe_") else f"dfe_lane_{k}"
        if k in ("eye_height_mv", "eye_width_ui"):
            name = f"dfe_lane_{k.replace('eye_', 'eye_zero_')}"    # about 0, the first mode's
        if name not in out:
            out[name] = v
    for part, sec in res.get("cpu_s", {}).items():
        out[f"dfe_cpu_model_{part}_s"] = float(sec)
    for part, sec in cpu.items():
        out[f"dfe_cpu_{part}_s"] = float(sec)
    for k, v in out.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise MeasureError(f"figure {k} is not finite ({v})")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="corner for a run outside signoff")
    ap.add_argument("--dir", help="run folder for a run outside signoff")
    ap.add_argument("--die", type=int, default=DIE,
                    help=f"the die of the mismatch table (default {DIE}, the sign-off die)")
    args = ap.parse_args(argv)
    if args.die < 1:
        ap.error("--die must be a whole number of 1 or more")
    signoff = runenv.from_signoff()
    if signoff is not None and args.die != DIE:
        raise runenv.SetupError(f"under signoff bench dfe runs the sign-off die {DIE}")
    folder = pathlib.Path(args.dir or runenv.ROOT / "build" / "dfe" / f"{args.corner}")
    run = runenv.bench_run(args.corner, folder)
    folder = run.folder
    def say(line):
        print(line, flush=True)         # the parts' lines as they are made, for a long run's log
    for k, v in run_bench(run, folder, die=args.die, say=say).items():
        print(f"{k} = {v}" if isinstance(v, (int, np.integer)) else f"{k} = {v:.6g}")
    return 0


def entry(argv=None):
    """main() with the project's errors as one line on stderr and exit code 2."""
    from kascaderx.errors import run_main
    return run_main("dfe", main, argv if argv is not None else sys.argv[1:])


if __name__ == "__main__":
    sys.exit(entry())
