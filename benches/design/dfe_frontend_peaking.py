"""Design run: the front end's 8 GHz peaking (specification, section 4, ctle.peaking_db; both stages
at one boost code, 50 Ohm a side through the 150 fF pad load) with the lane's load as the decks
now carry it, the DFE mode's seven slicers and dfe_bias on the slicer net
(kascaderx/frontend_meas.py peaking), schematic, at the corners given.

    python benches/design/dfe_frontend_peaking.py [CORNER ...] [--code C]
Work folder build/design/dfe_frontend_peaking/CORNER."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kascaderx import frontend_meas, runenv  # noqa: E402

ap = argparse.ArgumentParser()
ap.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
ap.add_argument("--code", type=int, default=3)
a = ap.parse_args()
for c in a.corners:
    folder = ROOT / "build" / "design" / "dfe_frontend_peaking" / c
    run = runenv.standalone(c, folder, cells=frontend_meas.CELLS)
    got = frontend_meas.peaking(run, folder, a.code)
    print(c, {k: (round(v, 4) if isinstance(v, float) else v) for k, v in got.items()})
