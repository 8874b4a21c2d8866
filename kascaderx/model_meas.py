"""The link model's block measurements (kascaderx/model.py holds the link they feed): the
ngspice runs of bench model and bench lane at one corner (measure_and_model and the block
functions it calls) and the CDR's loop parameters read from the logic's header. Every block is
measured in the run's own folder; nothing is read from another bench's or run's files.
"""

from __future__ import annotations

import importlib
import pathlib
import re
import resource
import time

import numpy as np

from kascaderx.model_eq import (Q_1E12, RJ_PS, UI_PS, ModelError, _arr, lane_data_dc, lane_tables,
                                noise_margins)

ROOT = pathlib.Path(__file__).resolve().parents[1]
CDR_DEFAULTS = ROOT / "rtl" / "cdr_defaults.svh"
CDR_NAMES = ("CDR_FRAC", "CDR_KP", "CDR_KI", "CDR_UPDATE_WORDS", "CDR_LATENCY_WORDS")


def read_cdr_defaults(path=CDR_DEFAULTS):
    """The five CDR loop parameters from the logic's header, one `localparam int NAME = value;`
    a line (specification, interfaces of the logic). Raises ModelError if the file is missing,
    a name is missing or given twice, or a value is not a whole number in range."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise ModelError(f"CDR defaults: cannot read {path}: {exc}") from exc
    out = {}
    for name in CDR_NAMES:
        hits = re.findall(rf"^\s*localparam\s+int\s+{name}\s*=\s*([^;\s]+)\s*;", text, flags=re.M)
        if len(hits) != 1:
            raise ModelError(f"CDR defaults: {name} found {len(hits)} times in {path}")
        if not re.fullmatch(r"\d+", hits[0]):
            raise ModelError(f"CDR defaults: {name} = {hits[0]!r} is not a whole number")
        out[name] = int(hits[0])
    if not 0 <= out["CDR_FRAC"] <= 24 or out["CDR_UPDATE_WORDS"] < 1 or out["CDR_LATENCY_WORDS"] < 0:
        raise ModelError(f"CDR defaults out of range: {out}")
    if out["CDR_KP"] == 0 and out["CDR_KI"] == 0:
        raise ModelError("CDR defaults: both gains are zero")
    return out



CODES = (0, 1, 2, 3)
DIE_PI = "die_tables"        # a die's interpolators (kascaderx/pi_meas.py): 64 codes, four nets
BLOCKS = (("slicer", "kascaderx.slicer_meas", "light"),
          ("frontend", "kascaderx.frontend_meas", "offset_mismatch"),
          ("pi", "kascaderx.pi_meas", "light"))


class BenchError(ModelError):
    """A block function the bench needs is missing."""


def block_function(module, name):
    try:
        mod = importlib.import_module(module)
    except ImportError as exc:
        raise BenchError(f"{module} cannot be imported: {exc}") from exc
    fn = getattr(mod, name, None)
    if not callable(fn):
        raise BenchError(f"{module}.{name} is missing")
    return fn


def _cpu():
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + ch.ru_utime + ch.ru_stime


def measure_and_model(run, folder, log=None, die=None, **link_args):
    """Measure the blocks at run's corner and run the link model; returns a plain dict:
    the model's figures (see model.link), "boost_code", "pulse_t_s" and "pulse_v" (the pulse at
    the picked code), "ckd_phase_ps", "cke_phase_ps", "ckd_b_phase_ps", "cke_b_phase_ps"
    (None for the matched design: the even nets' + 62.5 ps), "skew_trim_ps" (cke_b's trim table,
    None where the run has none), "aperture_ps", "trim_step_mv",
    "residual_offset_mv", "frontend_offsets_mv", "pi_step_ps", "pi_inl_ps", "cdr_params",
    "responses_summary", and "cpu_s" for each part (this call's own CPU seconds, the channel's
    run among them). Every block is measured here, in `folder`: nothing is read from another
    bench's or run's files.

    Without `die` (bench model): the matched design, every block without mismatch, the budget's
    front-end offset the largest trimmed offset of the 20-sample run (frontend_meas.
    offset_mismatch) and the slicer's figures its light run's (slicer_meas.light).

    With `die` (a die of the mismatch table, kascaderx/mismatch.py; bench lane), the model is
    that die's (specification, sections 5 and 8), each run with the die's own draws by their
    rx_lane instance paths: its front end's trim at each boost code first (frontend_meas.
    die_frontend_trims: the code the calibration rule finds on its output, each decision the
    output's sign); then the pulse and step runs (pulse.responses) and the front end's ac
    (pulse.frontend_ac) and noise (noise_meas, front end's part) at each code with the draws of
    bias_gen, the front end and the four slicers and the front end at that trim; its four
    slicers on the slicer bench (slicer_meas.die_slicers with light: raw offsets, the rule's
    codes, trimmed offsets and steps there, and the data slicers' sensitivity and aperture at
    their codes: die_light), its interpolators as drawn (pi_meas.die_tables: the light load
    with the draws on rx_clocks and bias_gen, all 64 codes on the four clock nets, none folded;
    the model's CDR runs, lane_params and the budget's step and INL, the worst over the two data
    nets, all take these tables; "pi_time_points" and "pi_codes_retried" are its counts), and,
    at the picked code, its front end's output at each of the 64
    trim codes (frontend_meas.die_frontend) for the behavioural lane the logic trains around,
    which carries the four slicers' trim tables from their measured codes
    (slicer_meas.die_lane_slicers: straight through the offsets at 32, at the rule's code and
    the codes on each side of it, steps against the code included, on the slicer's own step
    beyond; shifted as the rule's own decisions with cal high place the threshold, the shift
    taken back in operation as uncal_offsets_mv, so that the lane's rule stops where the
    transistors' did; "die_slicer_table_codes" and "die_slicer_cal_shift_mv" state both), and
    "lane_data_dc_mv", the data's DC term that the lane's symmetric superposition lacks
    (lane_data_dc, Responses on the die's level), and at that code the pulse
    deck with four whole slicers against its slicer load (pulse.load_check: "pulse_load_check",
    which bench lane prints and judges).
    The voltage budget is the die's: the data slicers' larger trimmed offset and sensitivity,
    and the front end's trimmed offset at the rule's trim (the largest of the codes'); the lane
    replaces both offsets with the die's own at the codes it trained (die_budget: the front
    end's table at its trim, the data slicers measured at theirs). Kept matched, and why: the channel
    run (no transistors: the channel, its coupling and the pads are passive), the pulse runs'
    clock buffers (stand-ins for the lane's clock tree, which the deck does not hold), and the
    slicer's noise estimate (noise_meas.measure says why). The result adds "die",
    "die_slicer_offsets_mv" (de, do, ee, eo), "die_slicer_light", "die_frontend_trims" and
    "die_frontend_table_mv" (64 codes)."""
    say = log or (lambda *a: None)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    from kascaderx import pulse
    from kascaderx.model import link
    fns = {key: block_function(mod, name) for key, mod, name in BLOCKS}
    draws = None
    if die is not None:
        from kascaderx import mismatch
        draws = mismatch.draws(die)
    params = read_cdr_defaults()
    cpu = {}

    def timed(name, make):
        c0 = _cpu()
        value = make()
        cpu[name] = _cpu() - c0
        return value

    # The channel's own run first: its delay places the pulse runs' reference window.
    channel = timed("channel", lambda: pulse.channel_pulse(run, folder / "channel"))
    say(f"channel pulse ({channel['span_ui']} UI): {cpu['channel']:.0f} CPU s")
    die_args, trims = {}, None
    if die is not None:
        from kascaderx import frontend_meas
        trims = timed("die_frontend_trims", lambda: frontend_meas.die_frontend_trims(
            run, folder / "die_frontend", die, CODES))
        die_args = {"draws": draws, "tfe": {c: trims[c]["code"] for c in CODES}}
        say(f"die {die} front end's trims by boost code "
            f"{ {c: trims[c]['code'] for c in CODES} }: {cpu['die_frontend_trims']:.0f} CPU s")
    resp = timed("pulse", lambda: pulse.responses(run, folder / "pulse", CODES, channel=channel,
                                                  **die_args))
    say(f"pulse responses: {cpu['pulse']:.0f} CPU s")
    pad_dc_v = pulse.zero_pad_level_v(channel)
    fe_ac = timed("frontend_ac", lambda: pulse.frontend_ac(run, folder / "frontend_ac", CODES,
                                                           pad_dc_v, **die_args))
    say(f"front end ac, pads at {1e3 * pad_dc_v:.1f} mV: {cpu['frontend_ac']:.0f} CPU s")
    blocks = {}
    die_slicers = None
    if die is None:
        for key, _, name in BLOCKS:
            blocks[key] = timed(key, lambda key=key: fns[key](run, folder / key))
            say(f"{key}.{name}: {cpu[key]:.0f} CPU s")
    else:
        from kascaderx import pi_meas, slicer_meas
        # the die's interpolators as drawn: the light load with the draws of the blocks it holds
        # (rx_clocks and bias_gen, by their rx_lane paths), all 64 codes on the four clock nets
        # (pi_meas.die_tables: none folded from another code or net)
        pi_draws = pi_meas.deck_draws(draws, "light")
        blocks["pi"] = timed("pi", lambda: block_function("kascaderx.pi_meas", DIE_PI)(
            run, folder / "pi", draws=pi_draws))
        say(f"pi.{DIE_PI} (die {die}): step {blocks['pi']['step_ps']:.2f} ps on "
            f"{blocks['pi']['step_net']}, INL {blocks['pi']['inl_ps']:.2f} ps on "
            f"{blocks['pi']['inl_net']}, edge skew {blocks['pi']['pi_edge_skew_ps']:+.2f} ps on "
            f"{blocks['pi']['edge_skew_net']}: {cpu['pi']:.0f} CPU s, "
            f"{blocks['pi']['time_points']} time points, {blocks['pi']['codes_retried']} codes "
            "retried")
        # cke_b's skew trim table (16 codes, ps, 0 at the reset code): the die's own, measured
        # on the light load with the same draws at one interpolator code (kascaderx/skew_meas.py)
        from kascaderx import skew_meas
        skew = timed("skew", lambda: skew_meas.die_skew_table(run, folder / "skew", draws=pi_draws))
        blocks["pi"]["skew_trim_ps"] = [float(x) for x in skew["table_ps"]]
        blocks["pi"]["skew_trim"] = {k: skew[k] for k in ("step_ps", "range_ps", "skew_ps")
                                     if k in skew}
        say(f"skew trim (die {die}): range {skew['range_ps']:.2f} ps, largest step "
            f"{skew['step_ps']:.3f} ps, cke_b against cke + 62.5 ps at the reset code "
            f"{skew.get('skew_ps', float('nan')):+.2f} ps: {cpu['skew']:.0f} CPU s")
        got = timed("die_slicers", lambda: slicer_meas.die_slicers(run, folder / "die_slicers",
                                                                   die, light=True))
        slicer_runs = got
        die_slicers = [float(got[s]["raw_mv"]) for s in ("de", "do", "ee", "eo")]
        blocks["slicer"] = got["light"]
        say(f"die {die} slicers' raw offsets {die_slicers} mV, trimmed "
            f"{got['light']['trimmed_mv']} mV: {cpu['die_slicers']:.0f} CPU s")
        # the front end's offset in the budget until the lane has its trained trim (die_budget):
        # the trimmed offset at the rule's trim, the largest of the four boost codes'
        worst = max(CODES, key=lambda c: abs(trims[c]["trimmed_mv"]))
        blocks["frontend"] = {"worst_mv": max(abs(trims[c]["raw_mv"]) for c in CODES),
                              "trimmed_worst_mv": abs(trims[worst]["trimmed_mv"]),
                              "offsets_mv": [trims[c]["raw_mv"] for c in CODES]}
    c0 = _cpu()
    out = link(resp, blocks["slicer"], blocks["frontend"], blocks["pi"], params, log=say,
               channel=channel, frontend_ac=fe_ac, **link_args)
    cpu["model"] = _cpu() - c0
    code = out["boost_code"]
    # the picked code's steps' level as the behavioural lane's symmetric superposition lacks it
    # (Responses, the die's level): half the level less the front end's own offset at the pulse
    # deck's trim, which the lane carries from its table (lane_data_dc)
    deck_fe_mv = float(trims[code]["trimmed_mv"]) if trims is not None else 0.0
    out["lane_data_dc_mv"] = lane_data_dc(out["tail_step_level_mv"], deck_fe_mv)
    say(f"boost code {code}: the steps' settled level {out['tail_step_level_mv']:+.3f} mV against "
        f"the swing, the front end's offset at the deck's trim {deck_fe_mv:+.3f} mV: a data DC "
        f"term of {out['lane_data_dc_mv']:+.3f} mV, which the die's training lane carries "
        "(data_dc_mv; the lock runs' lane leaves it out)")
    # device noise at the decision (kascaderx/noise_meas.py): new figures beside the budget's
    noise = timed("noise", lambda: block_function("kascaderx.noise_meas", "measure")(
        run, folder / "noise", **die_args))
    out.update(block_function("kascaderx.noise_meas", "model_figures")(
        noise, code, out["eye_net_mv"], Q_1E12))
    out["noise"] = {"frontend": {str(c): v for c, v in noise["frontend"].items()},
                    "slicer": noise["slicer"]}
    say(f"noise at boost code {code}: {out['noise_mv_rms']:.2f} mV rms (front end "
        f"{out['noise_frontend_mv_rms']:.2f}, slicer {out['noise_slicer_mv_rms']:.2f}); net eye "
        f"with noise {out['eye_net_noise_mv']:.1f} mV: {cpu['noise']:.0f} CPU s")
    noise_margins(out)
    out.update({
        "corner": run.corner,
        "pulse_t_s": resp[code]["t"],
        "pulse_v": resp[code]["pulse"],
        **lane_tables(blocks["pi"]),
        "residual_offset_mv": float(blocks["slicer"]["residual_offset_mv"]),
        "sensitivity_mv": float(blocks["slicer"]["sensitivity_mv"]),
        "frontend_offsets_mv": list(blocks["frontend"]["offsets_mv"]),
        "frontend_offset_worst_mv": float(blocks["frontend"]["worst_mv"]),
        "frontend_offset_trimmed_worst_mv": float(blocks["frontend"]["trimmed_worst_mv"]),
        "cdr_params": params,
        "responses_summary": {str(c): {k: v for k, v in r.items() if not isinstance(v, list)}
                              for c, r in resp.items()},
        "cpu_s": cpu,
        "sample_phase_ps": float(out["cdr_tau_ps"] % UI_PS),
    })
    # The behavioural lane the logic trains around: the picked code's pulse, the measured phase
    # tables and aperture, the calibrated slicers' step; offsets 0 (the matched design's slicers'
    # raw offsets, about 0; a die's are set below); and the device noise of this corner
    # (noise_mv_rms, the front end's and the slicer's in power) on every decision, from a fixed
    # seed, so that training decides under the noise the lane has (during the slicers' own
    # calibration their inputs are shorted behind the front end, so this overstates their noise).
    out["lane_params"] = {
        "pulse_t": resp[code]["t"], "pulse_v": resp[code]["pulse"], **lane_tables(out),
        "aperture_ps": out["aperture_ps"], "offsets_mv": [0.0, 0.0, 0.0, 0.0],
        "trim_step_mv": out["trim_step_mv"], "ppm": 0.0, "rj_ps": RJ_PS, "seed": 1,
        "noise_mv": float(out["noise_mv_rms"])}
    if die is not None:
        from kascaderx import frontend_meas
        fe = timed("die_frontend", lambda: frontend_meas.die_frontend(
            run, folder / "die_frontend", die, code=code))
        table = [float(x) for x in fe["table_mv"]]
        _arr(table, "the die's front-end trim table", 64)
        say(f"die {die} front end at boost code {code}: {table[32]:+.1f} mV raw: "
            f"{cpu['die_frontend']:.0f} CPU s")
        # the pulse decks' slicer load against whole slicers, at the picked code (bench lane
        # prints and judges it: lane.load_check_figures)
        chk = timed("pulse_load_check", lambda: pulse.load_check(
            run, folder / "pulse_load_check", code, resp[code], channel, table=draws,
            tfe=trims[code]["code"]))
        say(f"slicer load against whole slicers at boost code {code}: {chk['error_mv']:.3f} mV "
            f"(pulse {chk['pulse_error_mv']:.3f} mV): {cpu['pulse_load_check']:.0f} CPU s")
        out["pulse_load_check"] = chk
        out.update(pi_time_points=int(blocks["pi"]["time_points"]),
                   pi_codes_retried=int(blocks["pi"]["codes_retried"]))
        out.update(die=int(die), die_slicer_offsets_mv=die_slicers, die_frontend_table_mv=table,
                   die_slicer_light=blocks["slicer"],
                   die_frontend_trims={str(c): v for c, v in trims.items()},
                   pulse_tfe_code=int(trims[code]["code"]))
        # the die's slicers as measured about their flips (slicer_meas.die_trim_tables), so that
        # training's rule stops where the transistors' rule does across a carry's step
        # (steps against the code, a weak bit's, carried as measured; a table the rule cannot
        # trim refused there)
        from kascaderx import slicer_meas
        # and the rule reads each slicer's threshold with cal high, shifted from the offsets
        # measured with cal low as its own decisions place it (slicer_meas.die_lane_slicers)
        ls = slicer_meas.die_lane_slicers(slicer_runs)
        names = ("de", "do", "ee", "eo")
        back = {s: round(float(min(np.diff(tb))), 3) for s, tb in zip(names, ls["tables_mv"])
                if min(np.diff(tb)) <= 0}
        shifts = {s: (None if v is None else round(v, 3)) for s, v in ls["shift_mv"].items()}
        say(f"die {die} slicers' trim tables: the rule's codes {ls['rule_codes']} (the "
            f"transistors' {ls['codes']}); cal-high shifts {shifts} mV; steps against the code "
            f"(least, mV a code) {back or 'none'}")
        out["die_slicer_table_codes"] = ls["rule_codes"]
        out["die_slicer_cal_shift_mv"] = ls["shift_mv"]
        out["lane_params"].update(offsets_mv=list(die_slicers), fe_table_mv=table,
                                  slicer_tables_mv=ls["tables_mv"],
                                  uncal_offsets_mv=ls["uncal_offsets_mv"],
                                  data_dc_mv=float(out["lane_data_dc_mv"]))
    return out

