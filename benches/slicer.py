#!/usr/bin/env python3
"""Command bench `slicer`: the slicers at signoff's corner (kascaderx/slicer_four.py,
kascaderx/slicer_meas.py).

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; outside it,
`benches/slicer.py CORNER [FOLDER]` writes the same set-up from cells/ (runenv.standalone).

Two decks, both at the equaliser's output common mode (an operating point of bias_gen and
rx_frontend at boost code 3, slicer_meas.frontend_cm):
  - the four first-mode slicers as rx_lane places them (slicer_four.FourBench: de, do, ee, eo on
    bias_gen's shared ib_slc with dfe_bias's gate on it, each on its own clock net from
    rx_clocks, each input through 500 Ohm x rfac a side), for the trim and the mismatch run;
  - one slicer with stand-ins for the other three bias diodes (slicer_meas.Bench: clock through a
    clk_buf from a 100 Ohm, 15 ps-edge 8 GHz source, input through 2 kOhm x rfac a side), for
    the figures of one slicer's decision: sensitivity, aperture, the calibration short's
    residual, and the threshold DAC's sweep.
Runs, side by side up to runenv.jobs(), one ngspice session each:
  - four slicers, no mismatch: the operating point (every session's initial conditions), then
    the regeneration's gain of each slicer from trials at -1 / +1 mV (code 32);
  - four slicers, no mismatch: the 64-code trim sweep of each slicer, in two sessions (codes 32
    up to 63, 32 down to 0), offsets to sm.SWEEP_RESOLUTION_MV (0.01 mV);
  - four slicers, the 20-sample mismatch run: sample k is die k (k = 1 .. 20), with die k's draws
    of the four slicers, bias_gen and dfe_bias (kascaderx/mismatch.py, the lane's instance
    paths); each slicer's raw offset at code 32, the calibration rule with cal high and no input
    difference (the four at once, as the lane's cal line shorts them together), and its offset at
    the code found;
  - one slicer: sensitivity, aperture and the calibration short's residual (no mismatch, code
    32); the threshold DAC's sweep (slicer_meas.h_job: trim at code 32, hs high, codes 0 up to
    63, each offset to H_RESOLUTION_MV; the shift at each code against code 0).
Every run but the threshold sweep has the threshold DACs at code 0 (h_0..h_5 low, hs high).
Prints offset_raw_mv and offset_raw_sigma_mv (over the 80 slicers of the 20 dies),
offset_trimmed_mv (largest magnitude over them), cal_failures (dies on which the calibration of
any of the four timed out), trim_step_mv (the largest step between adjacent codes of the four
slicers' sweeps), trim_range_mv (the smallest of the four slicers' reaches), cal_residual_pct,
sensitivity_mv, aperture_ps, h_step_mv (the threshold DAC's largest step between adjacent codes of
the 63, no mismatch), h_range_mv (its shift at code 63 against code 0), vcm_v and cpu_s (CPU
seconds of the ngspice runs and this script); exits non-zero when a run fails or a figure cannot
be made.
"""
import json
import pathlib
import resource
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from kascaderx import runenv  # noqa: E402
from kascaderx import slicer_four as sf  # noqa: E402
from kascaderx import slicer_meas as sm  # noqa: E402
from kascaderx.measure import MeasureError  # noqa: E402


# The threshold sweep's search resolution: its steps are differences of two offsets, each to
# half of this.
H_RESOLUTION_MV = sm.SWEEP_RESOLUTION_MV


def measure(run, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcm = sm.frontend_cm(run, folder)
    bench = sm.Bench(run, folder, vcm)
    bench.make_nodesets()
    bench.make_gain()
    four = folder / "four"
    ics = sf.FourBench(run, four, vcm).make_ics()
    gains = sf.gains(run, four, vcm, ics)
    # the longest sessions first: the threshold sweep and the two trim sweeps
    calls = [(sm.h_job, (bench, "de", list(range(sm.N_CODES)), None, None, H_RESOLUTION_MV, "h_sweep")),
             (sf.sweep, (run, four, vcm, ics, gains, list(range(32, 64)), "sweep_up")),
             (sf.sweep, (run, four, vcm, ics, gains, list(range(32, -1, -1)), "sweep_down")),
             (sm.misc_job, (bench,))]
    calls += [(sf.die_run, (run, four, vcm, k, gains, ics)) for k in range(1, sm.SAMPLES + 1)]
    results = sm.run_jobs(calls)
    hsw, up, down, misc, dies = results[0], results[1], results[2], results[3], results[4:]
    four_fig, sweeps = sf.figures(up, down, dies)
    h_step, h_range = sm.h_figures(hsw["table"])
    fig = {
        **four_fig,
        "cal_residual_pct": misc["cal_residual_pct"],
        "sensitivity_mv": misc["sensitivity_mv"],
        "aperture_ps": misc["aperture_ps"],
        "h_step_mv": h_step,
        "h_range_mv": h_range,
        "vcm_v": vcm,
    }
    detail = {"figures": fig, "sweeps": sweeps,
              "h_mv": {str(c): v for c, v in hsw["table"]}, "h_trials": hsw["trials"],
              "dies": dies, "misc": misc,
              "four_stops": up["stops"] + down["stops"] + sum(d["stops"] for d in dies),
              "trials": hsw["trials"] + misc["trials"]}
    return fig, detail


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    t0 = time.time()
    run = runenv.from_signoff()
    if run is None:
        if not argv:
            raise runenv.SetupError("usage: benches/slicer.py CORNER [FOLDER] (or run under signoff)")
        folder = pathlib.Path(argv[1] if len(argv) > 1 else runenv.ROOT / "build" / "slicer" / f"bench_{argv[0]}")
        run = runenv.standalone(argv[0], folder)
    folder = run.folder / "slicer"
    fig, detail = measure(run, folder)
    cpu = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
           + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime
           + resource.getrusage(resource.RUSAGE_SELF).ru_utime)
    fig["cpu_s"] = cpu
    detail["cpu_s"], detail["wall_s"] = cpu, time.time() - t0
    (folder / "slicer_results.json").write_text(json.dumps(detail, indent=1))
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("slicer bench", main))
