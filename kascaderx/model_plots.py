"""The link model's plots (kascaderx/model.py holds the link whose results they draw): the
bathtub and the behavioural training run of a bench model result, and a die's bathtub with
and without device noise, drawn by kascaderx/run_plots.py (model).
"""

from __future__ import annotations

import pathlib

from kascaderx.model_eq import calibrate, lane_tables, run_cdr

def training_run(out, offsets_mv=(9.0, -6.0, 3.0, -12.0), ppm=300.0, words=2500, seed=1):
    """The model's behavioural training run for the plot (model): offset calibration by the
    calibration rule on slicers with the raw offsets given (illustrative values, stated in the
    plot), then the CDR from code 0 at ppm, on the behavioural lane of the picked code."""
    from kascaderx.behav_lane import BehavLane
    lane = BehavLane(out["pulse_t_s"], out["pulse_v"], aperture_ps=out["aperture_ps"],
                     **lane_tables(out), offsets_mv=list(offsets_mv),
                     trim_step_mv=out["trim_step_mv"], ppm=ppm, rj_ps=out["rj_ps"], seed=seed)
    lane.step(0)
    cal = calibrate(lane)
    params = {k: int(v) for k, v in out["cdr_params"].items()}
    cdr = run_cdr(lane, params, words, start_code=0, trims=cal["trims"],
                  centre_tau_ps=out.get("data_centre_tau_ps", out["eye_centre_tau_ps"]),
                  fe_code=cal["tfe"])
    return {"cal": cal, "cdr": cdr, "offsets_mv": list(offsets_mv), "ppm": ppm}


def plots(out, folder, label=None):
    """bathtub_<corner>.png and training_<corner>.png of a bench result (model) in `folder`,
    drawn by kascaderx/run_plots.py from the same data that bench model leaves in its run folder
    (run_plots.model_bathtub_data, training_data); `label` names the run (default the tree's
    commit, run_plots.design_label). Returns the two data dicts."""
    from kascaderx import run_plots
    folder = pathlib.Path(folder)
    label = label or run_plots.design_label(f"benches/model.py --corner {out['corner']}")
    bath = run_plots.model_bathtub_data(out)
    train = run_plots.training_data(out, training_run(out))
    run_plots.draw_model_bathtub(run_plots.read_back(bath), folder / f"bathtub_{out['corner']}.png", label)
    run_plots.draw_training(run_plots.read_back(train), folder / f"training_{out['corner']}.png", label)
    return bath, train


def plot_bathtub_noise(out, margins, path, die, label=None):
    """One small PNG: the bathtub of a die's model result (measure_and_model's, with its
    "_detail") without and with device noise in its voltage axis, and the openings and timing
    margins that bench lane prints of it (`margins`: lane.die_margin_figures), drawn by
    kascaderx/run_plots.py (model)."""
    from kascaderx import run_plots
    data = run_plots.die_bathtub_data(out, margins, die)
    return run_plots.draw_die_bathtub(run_plots.read_back(data), path,
                                      label or run_plots.design_label(f"die {die}"))

