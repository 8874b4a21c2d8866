"""Design run of the transistor lane in the DFE mode on the long bench channel
(benches/fixtures/channel_long.sp through runenv.long_channel_run), on given codes, as
kascaderx/lane.py run_dfe_lane runs it: the schematic lane, PRBS7, one transient of lane.RUN_UI
UI from the matched operating point, then the selected decisions on d_0..d_7 against the bits
sent and the DFE eye at the slicer input split by the previous bit (specification, section 11:
dfe.eye_height_mv, dfe.eye_width_ui) about +h and -h, with the waveform's own first post-cursor
(dfe_p1_mv: mean after a 1 less mean after a 0 at the plain eye's best phase).

    python benches/design/dfe_lane_run.py CORNER --codes boost=B,tde=..,pi=P,dfe_en=1,h=H,...
        --h-mv HMV [--die K] [--dir FOLDER]

HMV is the threshold offset (mV at the slicer input) that code H makes, from the h table of
the slicer (kascaderx/slicer_meas.py h_table) or a stated straight table (H x step). Without
--die the lane is matched (no mismatch draws). Prints name = value lines and the run's CPU.
"""
import argparse
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kascaderx import lane, runenv  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("corner")
    ap.add_argument("--codes", required=True)
    ap.add_argument("--h-mv", type=float, required=True)
    ap.add_argument("--die", type=int)
    ap.add_argument("--dir")
    a = ap.parse_args(argv)
    codes = lane.parse_codes(a.codes)
    folder = pathlib.Path(a.dir or ROOT / "build" / "design" / "dfe_lane" / (a.corner + (f"_die{a.die}" if a.die else "")))
    run = runenv.standalone(a.corner, folder)
    run = runenv.long_channel_run(run, folder)
    print(f"# channel file: {run.channel}")
    for k in ("boost", *lane.SLICERS, "tfe", "pi", "tsk", *lane.FIRST_MODE):
        print(f"code_{k} = {codes[k]}")
    fig = lane.run_dfe_lane(run, folder, codes, a.h_mv, die=a.die)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_children_s = {r.ru_utime + r.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
