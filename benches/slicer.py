#!/usr/bin/env python3
"""Command bench `slicer`: the slicer at signoff's corner (kascaderx/slicer_meas.py).

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; outside it,
`benches/slicer.py CORNER [FOLDER]` writes the same set-up from cells/ (runenv.standalone).

One slicer as in the lane (bench circuit in slicer_meas.bench_circuit: clock through a clk_buf
from a 100 Ohm, 15 ps-edge 8 GHz source; input through the equaliser's output resistance,
2 kOhm x rfac a side, at the equaliser's output common mode, which this bench takes from an
operating point of bias_gen and rx_frontend at boost code 3; q_p into a dff's d pin; ib from
bias_gen's ib_slc shared with stand-ins for the three other slicers' bias diodes).

First two trials at -1 / +1 mV (code 32, no mismatch) give the regeneration's gain with which
every search places its trials (slicer_meas.search_hinted, docs/notes/slicer-bench-cost.md).
Runs, side by side up to runenv.jobs(), one ngspice session each:
  - the 64-code trim sweep, no mismatch, in two sessions (codes 32 up to 63, 32 down to 0),
    its offsets found to sm.SWEEP_RESOLUTION_MV (0.01 mV; the specification's 0.1 mV or finer),
    so that a step carries at most 0.01 mV of search error;
  - the 20-sample mismatch run: sample k is die k (k = 1 .. 20), whose draws of the lane's data
    slicer Xsde (kascaderx/mismatch.py: delvtrand on every transistor, the specification's sigma,
    each instance's draw from its die and its path) are altered onto the bench's slicer Xs: raw
    offset at code 32; the calibration rule with cal high and no input difference; the offset at
    the code found;
  - sensitivity, aperture and the calibration short's residual (no mismatch, code 32);
  - the threshold DAC's sweep (slicer_meas.h_job): no mismatch, trim at code 32, hs high (as
    the +h data slicers and the error slicer are wired), codes 0 up to 63 in one session, each
    offset found to H_RESOLUTION_MV, each code's search first placed at the step of its own bits
    before it (slicer_meas.h_guess); the shift at each code against code 0.
Every run but the threshold sweep has the threshold DAC at code 0 (h_0..h_5 low, hs high).
Prints offset_raw_mv, offset_raw_sigma_mv, offset_trimmed_mv, cal_failures, trim_step_mv,
trim_range_mv, cal_residual_pct, sensitivity_mv, aperture_ps, h_step_mv (the threshold DAC's
largest step between adjacent codes of the 63, no mismatch), h_range_mv (its shift at code 63
against code 0), vcm_v and cpu_s (CPU seconds of the ngspice runs and this script); exits
non-zero when a run fails or a figure cannot be made.
"""
import json
import pathlib
import resource
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from kascaderx import runenv  # noqa: E402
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
    # the threshold sweep, the longest session, first
    calls = [(sm.h_job, (bench, "de", list(range(sm.N_CODES)), None, None, H_RESOLUTION_MV, "h_sweep")),
             (sm.sweep_job, (bench, list(range(32, 64)), "sweep_up", 0.3, sm.SWEEP_RESOLUTION_MV)),
             (sm.sweep_job, (bench, list(range(32, -1, -1)), "sweep_down", 0.3, sm.SWEEP_RESOLUTION_MV)),
             (sm.misc_job, (bench,))]
    calls += [(sm.die_job, (bench, k, "de")) for k in range(1, sm.SAMPLES + 1)]
    results = sm.run_jobs(calls)
    hsw, up, down, misc, samples = results[0], results[1], results[2], results[3], results[4:]
    offs = dict(down["offsets"])
    offs.update(up["offsets"])
    if sorted(offs) != list(range(sm.N_CODES)):
        raise sm.MeasureError("the trim sweep is missing codes")
    step, reach = sm.trim_figures([offs[c] for c in range(sm.N_CODES)])
    h_step, h_range = sm.h_figures(hsw["table"])
    raw = [r["raw_mv"] for r in samples]
    trimmed = [r["trimmed_mv"] for r in samples]
    fig = {
        "offset_raw_mv": abs(sm.worst_abs(raw)),
        "offset_raw_sigma_mv": float(np.std(raw, ddof=1)),
        "offset_trimmed_mv": abs(sm.worst_abs(trimmed)),
        "cal_failures": sum(1 for r in samples if r["cal_failed"]),
        "trim_step_mv": step,
        "trim_range_mv": reach,
        "cal_residual_pct": misc["cal_residual_pct"],
        "sensitivity_mv": misc["sensitivity_mv"],
        "aperture_ps": misc["aperture_ps"],
        "h_step_mv": h_step,
        "h_range_mv": h_range,
        "vcm_v": vcm,
    }
    detail = {"figures": fig, "sweep_mv": {str(c): offs[c] for c in range(sm.N_CODES)},
              "h_mv": {str(c): v for c, v in hsw["table"]}, "h_trials": hsw["trials"],
              "dies": samples, "misc": misc,
              "trials": hsw["trials"] + up["trials"] + down["trials"] + misc["trials"]
              + sum(r["trials"] for r in samples)}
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
