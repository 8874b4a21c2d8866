#!/usr/bin/env python3
"""Bench `model`: the link model at one corner (specification, sections 4 and 5).

It measures its blocks itself at the corner (schematic, ngspice): the pulse and step responses
of channel and front end at boost codes 0 to 3 (kascaderx/pulse.py; the front end loaded by the
slicers' input sides, cells/slicer_load.sp), the channel's own pulse
response over 512 UI (pulse.channel_pulse) and the front end's small-signal transfer at each
code (pulse.frontend_ac, ngspice .ac: with the channel's pulse it makes the tail the model
carries past the front end's measured span), the slicer's trim step, residual offset, sensitivity and aperture
(kascaderx/slicer_meas.py light), the front end's
output offset over the mismatch run (kascaderx/frontend_meas.py offset_mismatch), the
interpolator's phases, step and INL (kascaderx/pi_meas.py light);
reads the CDR's loop parameters from rtl/cdr_defaults.svh; and runs the link model
(kascaderx/model.py link): every figure it prints is a model figure, `name = number`.
Device noise at the decision (kascaderx/noise_meas.py, schematic .noise runs and the slicer's
estimate at the corner): noise_mv_rms at the picked boost code and its parts
noise_frontend_mv_rms and noise_slicer_mv_rms, the front end's at each code
(noise_frontend_codeC_mv_rms), the band it is integrated over (noise_band_lo_hz, _hi_hz), and
eye_net_noise_mv, eye_net_mv less 2 x 7.03 x noise_mv_rms (an estimated 1e-12);
noise_frontend_window_mv_rms, the front end's with the slicer's integration window counted (a
check of the band's top, not in the total). The matched design's timing margin with the noise
(no row; bench lane's timing_margin_noise_ui is die 1's): bathtub_opening_noise_1e12_ui, the
bathtub's opening at an estimated 1e-12 with the voltage budget (budget_total_mv) and
2 x 7.03 x noise_mv_rms off the worst-case eye and 7.03 x 0.3 ps of random jitter off each
side, and timing_margin_noise_ui, that opening less the same deductions as timing_margin_ui
(model.timing_margin_noise_ui; no new run). Its plots' data stay in its run folder
(plot_bathtub.json, plot_training.json: kascaderx/run_plots.py), with the training plot's lock
time printed beside the figures (training_plot_lock_us, and training_plot_locked: 1 when that
behavioural run locked, 0 when it did not and the figure is its length).

It measures every block itself, in its own folder, and reads nothing that another bench or
run wrote; under signoff it runs at the slow corner alone (its one row, model_eye_height_ss);
the model's rows at every corner are the sign-off die's, printed by bench lane from its own
runs of that die's blocks.

kascaderx.model.measure_and_model(run, folder) -> dict is what this bench calls (the picked code,
the pulse at that code, the phase tables, the aperture, the offsets and trim step, the model's
eye, and lane_params: the behavioural lane's arguments); bench lane calls it with its die.

Run under signoff (`signoff sim signoff/kascaderx.toml model --corner tt`) or standalone:
    build/venv/bin/python benches/model.py --corner tt [--plots docs/plots] [--channel FILE]
(--channel, outside signoff only: another channel file, a `.subckt channel in_p in_n out_p
out_n`, in place of the bench fixture benches/fixtures/channel.sp that every sign-off run uses.)
Exits non-zero when a simulation fails, a block function is missing, the channel file is
missing or defines no four-port `channel`, or a figure cannot be made.
"""

from __future__ import annotations

import argparse
import json
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kascaderx import model, runenv  # noqa: E402
from kascaderx.measure import MeasureError  # noqa: E402
from kascaderx.model import BenchError, measure_and_model  # noqa: E402,F401

PRINT = ["eye_height_mv", "eye_width_ui", "timing_margin_ui", "cdr_lock_us", "boost_code",
         "eye_height_best_mv", "eye_net_mv", "bathtub_opening_1e12_ui",
         "cdr_lock_us_p300", "cdr_lock_us_m300", "cdr_unlocked_runs", "cdr_dither_peak_ps", "cdr_mean_offset_ps",
         "cdr_phase_offset_ps", "cdr_settled_code", "code_for_centre", "eye_centre_tau_ps",
         "cdr_tau_ps", "budget_residual_offset_mv", "budget_frontend_offset_mv",
         "budget_sensitivity_mv", "budget_total_mv", "pi_step_ps", "pi_inl_ps",
         "pi_transient_ps", "rj_ps", "aperture_ps", "trim_step_mv", "swing_mv",
         "compression_pct", "rise_fall_diff_mv", "kickback_ripple_mv",
         "beyond_prbs7_mv", "pulse_alone_eye_mv", "pulse_alone_span_eye_mv",
         "tail_beyond_span_mv", "tail_misfit_mv", "tail_pulse_misfit_mv", "tail_step_misfit_mv",
         "tail_step_memory_mv", "tail_step_memory_tau_ps", "tail_fe_dc_gain", "tail_input_vs_termination_pct", "tail_term_ohm",
         "swing_settling_mv", "coupling_mv_per_ui", "ref_drift_model_mv_per_ns",
         "noise_mv_rms", "noise_frontend_mv_rms", "noise_slicer_mv_rms", "eye_net_noise_mv",
         "noise_band_lo_hz", "noise_band_hi_hz", "noise_band_settled", "noise_frontend_window_mv_rms",
         "bathtub_opening_noise_1e12_ui", "timing_margin_noise_ui"]


def print_figures(out):
    keys = PRINT + sorted(k for k in out if k.startswith(("eye_code", "eye_best_code",
                                                          "eye_net_code", "eye_width_code",
                                                          "pulse_alone_eye_code",
                                                          "noise_frontend_code", "tail_misfit_code")))
    for k in keys:
        v = out[k]
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}")
    for k, v in out["cpu_s"].items():
        print(f"cpu_{k}_s = {v:.1f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="corner for a run outside signoff")
    ap.add_argument("--dir", help="run folder outside signoff")
    ap.add_argument("--plots", help="write bathtub_<corner>.png and training_<corner>.png here")
    ap.add_argument("--json", help="write the whole result here")
    ap.add_argument("--channel", help="the channel file, outside signoff only (default the bench "
                    "fixture benches/fixtures/channel.sp)")
    args = ap.parse_args(argv)
    run = runenv.bench_run(args.corner, args.dir or ROOT / "build" / "model" / "bench" / f"{args.corner}",
                           channel=args.channel)
    folder = run.folder
    print(f"# channel file: {run.channel}")
    out = measure_and_model(run, folder / "model",
                            log=lambda *a: print("#", *a, file=sys.stderr, flush=True))
    detail = out.pop("_detail")
    (folder / "model" / f"model_{run.corner}.json").write_text(json.dumps({**out, "_detail": detail}))
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps({**out, "_detail": detail}))
    print_figures(out)
    # the plots' data, report artefacts of this run (kascaderx/run_plots.py; kascaderx.results
    # draws the sign-off run's plots from them): the bathtub, and the behavioural training run
    from kascaderx import run_plots
    full = {**out, "_detail": detail}
    bath = run_plots.model_bathtub_data(full)
    train = run_plots.training_data(full, model.training_run(full))
    run_plots.write_data(folder / run_plots.MODEL_BATHTUB_FILE, bath)
    run_plots.write_data(folder / run_plots.TRAINING_FILE, train)
    for k in ("training_plot_lock_us", "training_plot_locked"):
        v = train["figures"][k]
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}")
    if args.plots:
        label = run_plots.design_label(f"benches/model.py --corner {run.corner}")
        run_plots.draw_model_bathtub(run_plots.read_back(bath),
                                     pathlib.Path(args.plots) / f"bathtub_{run.corner}.png", label)
        run_plots.draw_training(run_plots.read_back(train),
                                pathlib.Path(args.plots) / f"training_{run.corner}.png", label)
    if not all(map(math.isfinite, (out["cdr_lock_us_p300"], out["cdr_lock_us_m300"]))):
        print("model: the CDR's lock time is not a number (cdr_lock_us)", file=sys.stderr)
        return 1
    if out["cdr_unlocked_runs"]:
        print(f"# the model's CDR did not lock in {out['cdr_unlocked_runs']} of its +-300 ppm runs "
              "within their length: cdr_lock_us is then the run's length less its 2 us hold, a "
              "lower bound of the lock time")
    return 0


def entry(argv=None):
    """main() with the project's errors as one line on stderr and exit code 2 (kascaderx/errors.py)."""
    from kascaderx.errors import run_main
    return run_main("model", main, argv if argv is not None else sys.argv[1:])


if __name__ == "__main__":
    sys.exit(entry())
