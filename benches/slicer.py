#!/usr/bin/env python3
"""Command bench `slicer`: the slicers at signoff's corner (kascaderx/slicer_meas.py,
kascaderx/slicer_four.py).

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; outside it,
`benches/slicer.py CORNER [FOLDER]` writes the same set-up from cells/ (runenv.standalone).

Two decks, both at the equaliser's output common mode (an operating point of bias_gen and
rx_frontend at boost code 3, slicer_meas.frontend_cm):
  - one slicer (slicer_meas.Bench: clock through a clk_buf from a 100 Ohm, 15 ps-edge 8 GHz
    source, input through 2 kOhm x rfac a side, q_p into a dff's d pin), its ib on its own leg of
    bias_gen as each slicer's is in the lane, bias_gen's other slicer legs into stand-ins of a
    slicer's bias diode;
  - the four first-mode slicers together as rx_lane places them (slicer_four.FourBench: each on
    its own leg of bias_gen, dfe_bias on the fifth, each on its own clock net from rx_clocks on
    the bench's quadrature clocks, each input through 500 Ohm x rfac a side).
Runs, side by side up to runenv.jobs(), one ngspice session each:
  - one slicer, no mismatch: the 64-code trim sweep in two sessions (codes 32 up to 63, 32 down
    to 0), offsets to sm.SWEEP_RESOLUTION_MV (0.01 mV): trim_step_mv, its largest step between
    adjacent codes;
  - the four slicers, no mismatch: the operating point (their sessions' initial conditions),
    each slicer's regeneration gain at code 32, and each slicer's offset at codes 32, 0 and 63
    (the four set to a code at once, three evaluations left to settle, then each searched to
    0.01 mV on its own input): trim_range_mv, the smallest over the four of each slicer's smaller
    reach from code 32 to code 0 and to code 63, on the lane's clocking;
  - one slicer, the 20-sample mismatch run of each of the four first-mode slicers: sample k is
    die k (k = 1 .. 20), with die k's draws of that slicer (rx_lane's Xsde, Xsdo, Xsee or Xseo,
    altered onto the bench's Xs) and of bias_gen (kascaderx/mismatch.py, the lane's paths): raw
    offset at code 32; the calibration rule with cal high and no input difference; the offset at
    the code found;
  - one slicer: sensitivity, aperture and the calibration short's residual (no mismatch, code
    32); the threshold DAC's sweep (slicer_meas.h_job: trim at code 32, hs high, codes 0 up to
    63, each offset to H_RESOLUTION_MV; the shift at each code against code 0).
Every run but the threshold sweep has the threshold DACs at code 0 (h_0..h_5 low, hs high).
Why the trim step from one slicer and not from the four: the four-slicer deck's 64-code sweeps
carried single codes 0.3 to 0.65 mV off the line through their neighbours, in one slicer or
another from run to run (design runs of this bench's circuits; cause not established: docs/notes/
slicer-trim-shared-bias.md), where one slicer's sweep is smooth to 0.01 mV; the four's mean steps
(trim_mean_step_four_mv, the largest of the four) stand beside one slicer's
(trim_mean_step_one_mv) and its reach (trim_range_one_mv).
Prints offset_raw_mv and offset_raw_sigma_mv (over the 80 slicers of the 20 dies),
offset_trimmed_mv (largest magnitude over them), cal_failures (dies on which the calibration of
any of the four timed out), trim_step_mv, trim_range_mv, trim_range_one_mv,
trim_mean_step_four_mv, trim_mean_step_one_mv, cal_residual_pct, sensitivity_mv, aperture_ps,
h_step_mv (the threshold DAC's largest step between adjacent codes of the 63, no mismatch),
h_range_mv (its shift at code 63 against code 0), vcm_v and cpu_s (CPU seconds of the ngspice
runs and this script); exits non-zero when a run fails or a figure cannot be made.
"""
import json
import pathlib
import resource
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from kascaderx import mismatch, runenv  # noqa: E402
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
    tables = {k: mismatch.draws(k) for k in range(1, sm.SAMPLES + 1)}
    # the longest sessions first: the threshold sweep and the two trim sweeps
    calls = [(sm.h_job, (bench, "de", list(range(sm.N_CODES)), None, None, H_RESOLUTION_MV, "h_sweep")),
             (sm.sweep_job, (bench, list(range(32, 64)), "sweep_up", 0.3, sm.SWEEP_RESOLUTION_MV)),
             (sm.sweep_job, (bench, list(range(32, -1, -1)), "sweep_down", 0.3, sm.SWEEP_RESOLUTION_MV)),
             (sf.sweep, (run, four, vcm, ics, gains, [32, 0, 63], "reach")),
             (sm.misc_job, (bench,))]
    calls += [(sm.die_job, (bench, k, sl, True, tables[k])) for k in tables for sl in sf.SLICERS]
    results = sm.run_jobs(calls)
    hsw, up, down, ends, misc, runs = (results[0], results[1], results[2], results[3], results[4],
                                       results[5:])
    offs = dict(down["offsets"])
    offs.update(up["offsets"])
    if sorted(offs) != list(range(sm.N_CODES)):
        raise sm.MeasureError("the trim sweep is missing codes")
    step, reach_one = sm.trim_figures([offs[c] for c in range(sm.N_CODES)])
    reaches, reach = sf.reach_figures(ends)
    dies = [{sl: runs[4 * i + j] for j, sl in enumerate(sf.SLICERS)} for i in range(len(tables))]
    h_step, h_range = sm.h_figures(hsw["table"])
    fig = {
        **sf.die_figures(dies),
        "trim_step_mv": step,
        "trim_range_mv": reach,
        "trim_range_one_mv": reach_one,
        "trim_mean_step_four_mv": max(v["mean_step_mv"] for v in reaches.values()),
        "trim_mean_step_one_mv": (offs[sm.N_CODES - 1] - offs[0]) / (sm.N_CODES - 1),
        "cal_residual_pct": misc["cal_residual_pct"],
        "sensitivity_mv": misc["sensitivity_mv"],
        "aperture_ps": misc["aperture_ps"],
        "h_step_mv": h_step,
        "h_range_mv": h_range,
        "vcm_v": vcm,
    }
    detail = {"figures": fig, "sweep_mv": {str(c): offs[c] for c in range(sm.N_CODES)},
              "four_reach": reaches, "h_mv": {str(c): v for c, v in hsw["table"]},
              "h_trials": hsw["trials"], "dies": dies, "misc": misc, "four_stops": ends["stops"],
              "trials": hsw["trials"] + up["trials"] + down["trials"] + misc["trials"]
              + sum(r["trials"] for r in runs)}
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
