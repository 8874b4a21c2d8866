#!/usr/bin/env python3
"""kascaderx slicers: the 20-sample mismatch run on the four first-mode slicers together, as
rx_lane places them (kascaderx/slicer_four.py: each on its own clock net from rx_clocks, each die
with its draws of the four slicers, bias_gen and dfe_bias), a design run, not a sign-off bench.

For each die: every slicer's raw offset at code 32 (cal low), the calibration rule walked on the
four at once with cal high (slicer_four.walk) and the offset at the rule's code (cal low). Bench
`slicer` runs the mismatch run on one slicer at a time with its own bias leg and the die's draws
of bias_gen (slicer_meas.die_job) at less CPU; this run is its cross-check at the
lane's clocking.

    build/venv/bin/python benches/design/slicer_four_dies.py CORNER [FIRST LAST]

Works in build/design/slicer_four_dies/CORNER/; runs up to runenv.jobs() dies side by side
(KASCADERX_JOBS). Prints one line a slicer and die, then the largest raw and trimmed offsets, the
dies whose calibration timed out and the CPU seconds; writes dies.json there. Exits 1 when a run
fails or a die's calibration timed out."""
import json
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kascaderx import runenv, slicer_four as sf, slicer_meas as sm  # noqa: E402
from kascaderx.errors import KascaderxError  # noqa: E402


def main(argv):
    if len(argv) not in (1, 3):
        print(__doc__.split("\n\n")[2], file=sys.stderr)
        return 2
    corner = argv[0]
    first, last = (int(argv[1]), int(argv[2])) if len(argv) == 3 else (1, sm.SAMPLES)
    folder = ROOT / "build" / "design" / "slicer_four_dies" / corner
    try:
        run = runenv.standalone(corner, folder)
        vcm = sm.frontend_cm(run, folder)
        ics = sf.FourBench(run, folder, vcm).make_ics()
        gains = sf.gains(run, folder, vcm, ics)
        dies = sm.run_jobs([(sf.die_run, (run, folder, vcm, k, gains, ics))
                            for k in range(first, last + 1)])
    except KascaderxError as exc:
        print(f"FAIL: {exc}", file=sys.stderr)
        return 1
    failed = []
    for d in dies:
        for sl in sf.SLICERS:
            r = d[sl]
            note = " (calibration timed out)" if r["cal_failed"] else ""
            print(f"{corner} die {r['die']:2d} {sl}: raw {r['raw_mv']:+8.3f} mV, code {r['code']:2d}, "
                  f"trimmed {r['trimmed_mv']:+7.3f} mV{note}")
        if any(d[sl]["cal_failed"] for sl in sf.SLICERS):
            failed.append(d["de"]["die"])
    raw = [d[sl]["raw_mv"] for d in dies for sl in sf.SLICERS]
    trimmed = [d[sl]["trimmed_mv"] for d in dies for sl in sf.SLICERS]
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"largest raw offset {abs(sm.worst_abs(raw)):.3f} mV, largest trimmed "
          f"{abs(sm.worst_abs(trimmed)):.3f} mV, calibration timed out on dies {failed or 'none'}")
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    (folder / "dies.json").write_text(json.dumps({"corner": corner, "vcm_v": vcm, "dies": dies},
                                                 indent=1))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
