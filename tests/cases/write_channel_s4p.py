"""Writes tests/cases/channel_bench.s4p, the known-answer Touchstone file of tests/test_touchstone.py:
the channel bench (benches/channel.py --standalone, corner tt) run on benches/fixtures/channel.sp,
its 4-port (channel_check.write_touchstone) thinned to every point below 10 MHz and every 50 MHz
from 10 MHz to 50 GHz (the bench sweeps 10 MHz steps; the thinning keeps the file small and 8 GHz
on the grid), with a header that says so. The bench's own figures of that run are written into
the header too, as the known answers.

    build/venv/bin/python tests/cases/write_channel_s4p.py [--dir build/cases_s4p]
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kascaderx import channel_check as cc  # noqa: E402

OUT = ROOT / "tests" / "cases" / "channel_bench.s4p"
STEP = 50e6


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=str(ROOT / "build" / "cases_s4p"), help="the bench run's folder")
    args = parser.parse_args()
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py"), "--standalone", "--dir", args.dir],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"the channel bench failed: {run.stderr.strip()}")
    figures = [line for line in run.stdout.splitlines() if " = " in line]
    net = cc.read_touchstone(Path(args.dir) / "channel.s4p")
    f = net.f
    keep = (f < 10e6) | (np.abs(f / STEP - np.round(f / STEP)) < 1e-6) | (f == 10e6)
    thin = cc.network(f[keep], net.s[keep], name="channel_bench")
    written = cc.write_touchstone(thin, OUT.parent, name=OUT.stem)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = ["! Generated file, do not edit: written by tests/cases/write_channel_s4p.py (the channel bench,",
            "! benches/channel.py --standalone, corner tt, on benches/fixtures/channel.sp; ngspice ac runs) at",
            f"! commit {commit}, thinned to every point below 10 MHz and every 50 MHz from 10 MHz to 50 GHz.",
            "! The bench's figures of that run (its own transient and its full 10 MHz sweep):"]
    head += [f"!   {line}" for line in figures]
    written.write_text("\n".join(head) + "\n" + written.read_text())
    print(f"{written}: {int(keep.sum())} frequencies")


if __name__ == "__main__":
    main()
