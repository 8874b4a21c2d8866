#!/usr/bin/env python3
"""Bench `ctle`: the equaliser (front end) at one corner, schematic (ngspice).

Prints, as `name = number` lines:
  peaking_db            the specification's ctle.peaking_db: front end at boost code 3 (both
                        stages), loaded as in the lane, driven from 50 Ohm a side through the
                        150 fF pads, 20 log10(|H(8 GHz)| / |H(DC)|)
  peaking_code0_db .. peaking_code3_db   the same at every code
  f_peak_code0_ghz .. f_peak_code3_ghz   the frequency of the response's peak at each code
  dc_gain_code0_db .. dc_gain_code3_db   low-frequency gain from the pads at each code
  frontend_offset_mv    the front end's output offset (raw) over the 20-seed mismatch run,
                        largest magnitude
  frontend_offset_sigma_mv  its sample standard deviation over the 20 seeds
How each is simulated: kascaderx/frontend_meas.py. Exits non-zero when a run fails or a figure
cannot be made. Under signoff it reads signoff's header and netlist; outside it:
    build/venv/bin/python benches/ctle.py --corner tt [--dir build/ctle/bench_tt]
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kascaderx import frontend_meas as fm  # noqa: E402
from kascaderx import runenv  # noqa: E402
from kascaderx.measure import MeasureError  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="corner for a run outside signoff")
    ap.add_argument("--dir", help="run folder for a run outside signoff")
    args = ap.parse_args(argv)
    run = runenv.bench_run(args.corner, args.dir or ROOT / "build" / "ctle" / f"bench_{args.corner}",
                           cells=fm.CELLS)
    folder = run.folder / "ctle"
    fig = {}
    for code in (0, 1, 2, 3):
        r = fm.peaking(run, folder, code)
        fig[f"peaking_code{code}_db"] = r["peaking_db"]
        fig[f"f_peak_code{code}_ghz"] = r["f_peak_ghz"]
        fig[f"dc_gain_code{code}_db"] = r["dc_gain_db"]
    fig["peaking_db"] = fig["peaking_code3_db"]
    off = fm.offset_mismatch(run, folder, seeds=20)
    fig["frontend_offset_mv"] = off["worst_mv"]
    fig["frontend_offset_sigma_mv"] = off["sigma_mv"]
    fig["frontend_offset_mean_mv"] = off["mean_mv"]
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, runenv.SetupError) as exc:
        print(f"ctle: {exc}", file=sys.stderr)
        sys.exit(1)
