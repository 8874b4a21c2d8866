#!/usr/bin/env python3
"""slicer_settle (design script): does the trim bias reach its clocked steady state within the
slicer bench's short transients? The offset at trim codes 0 and 63 (the largest trim currents
one way and the other) is searched twice in the slicer bench circuit (kascaderx/slicer_meas.py),
no mismatch: with the bench's own transients (2 clock cycles from the precharge state, the decision
of cycle 2) and with transients of 40 cycles (decisions of cycles 39 and 40), so the bias
has had 5 ns of clocking. The two must agree to the search's resolution.

    build/venv/bin/python benches/design/slicer_settle.py CORNER [rfac] [--dir=FOLDER]

Prints offset_mv_code_<c>_short, offset_mv_code_<c>_long and their difference; the optional rfac
overrides the corner's (the cross-point runs of the trim-step design note).
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kascaderx import runenv  # noqa: E402
from kascaderx import slicer_meas as sm  # noqa: E402


def main(corner, rfac=None, folder=None):
    name = f"settle_{corner}" + (f"_r{rfac}" if rfac else "")
    folder = pathlib.Path(folder).resolve() if folder else runenv.ROOT / "build" / "slicer" / "design" / name
    run = runenv.standalone(corner, folder)
    if rfac:
        h = [l for l in run.header.read_text().splitlines() if not l.startswith(".param rfac")]
        run.header.write_text("\n".join(h + [f".param rfac={rfac}"]) + "\n")
    vcm = sm.frontend_cm(run, folder)
    bench = sm.Bench(run, folder, vcm)
    bench.make_nodesets()

    def job(cycles, read, name):
        s, sim = bench.open(name, cycles=cycles, read=read)
        try:
            out = {}
            for code in (0, 63):
                sim.set_code(code)
                guess = (code - 32) * 1.3
                out[code] = sm.search_near(sim.decide, guess, 6.0, 0.05, widen=3)
            return out
        finally:
            s.close()

    short, long_ = sm.run_jobs([(job, (2, 1, "short")), (job, (40, 2, "long"))])
    print(f"vcm_v = {vcm:.4f}")
    for code in (0, 63):
        print(f"offset_mv_code_{code}_short = {short[code]:.3f}")
        print(f"offset_mv_code_{code}_long = {long_[code]:.3f}")
        print(f"difference_mv_code_{code} = {long_[code] - short[code]:.3f}")


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--dir=")]
    dirs = [a[len("--dir="):] for a in sys.argv[1:] if a.startswith("--dir=")]
    main(args[0], args[1] if len(args) > 1 else None, dirs[0] if dirs else None)
