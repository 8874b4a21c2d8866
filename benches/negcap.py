#!/usr/bin/env python3
"""The design's technique, with and without: the front end's ac response at boost code 3, loaded
as in the lane (the four real slicers, clock low, and the slicer-input wire: the load and drive
of kascaderx/frontend_meas.py peaking), once with the equaliser stages as they are and once with
a copy of ctle_stage.sp whose negative-capacitance lines (between its marker comments) are taken
out.

Prints, for each corner asked, peaking_db (20 log10 |H(8 GHz)| / |H(DC)|), f3db_ghz (the last
frequency where |H| falls through its peak / sqrt 2), f_peak_ghz and dc_gain_db (from the pads),
with and without, and writes a PNG of both responses (make negcap-plot). One ngspice run at a
time."""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kascaderx import frontend_meas, measure, runenv  # noqa: E402

BEGIN = "* --- negative-capacitance begin ---"
END = "* --- negative-capacitance end ---"
CELLS = frontend_meas.CELLS


def without_negcap(text):
    """ctle_stage.sp with the negative-capacitance block cut out (both markers must be there)."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise runenv.SetupError("ctle_stage.sp must hold exactly one negative-capacitance block")
    return re.sub(re.escape(BEGIN) + r".*?" + re.escape(END), "", text, flags=re.S)


def response(run, variant):
    """The front end's ac figures and |H(f)| at boost code 3 (kascaderx/frontend_meas.py
    peaking: the lane's load, 50 Ohm a side through the 150 fF pads), with the cells as they are
    ("with") or with ctle_stage's negative-capacitance block cut out ("without")."""
    folder = run.folder
    netlist = folder / f"cells_{variant}.spice"
    text = run.netlist.read_text()
    if variant == "without":
        start = text.index(".subckt ctle_stage")
        stop = text.index(".ends", start)
        text = text[:start] + without_negcap(text[start:stop]) + text[stop:]
    netlist.write_text(text)
    fig = frontend_meas.peaking(run, folder, 3, netlist=netlist, tag=f"_{variant}")
    f, w = frontend_meas.read_ac(folder / f"peaking_{variant}_c3.txt")
    return fig, f, w["hd"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--plot")
    args = ap.parse_args()
    curves = {}
    for corner in args.corners.split(","):
        run = runenv.standalone(corner, ROOT / "build" / "negcap" / corner, cells=CELLS)
        for variant in ("with", "without"):
            fig, f, h = response(run, variant)
            curves[(corner, variant)] = (f, h)
            print(f"{corner}.{variant}.peaking_db = {fig['peaking_db']:.2f}")
            print(f"{corner}.{variant}.f3db_ghz = {fig['f3db_ghz']:.2f}")
            print(f"{corner}.{variant}.f_peak_ghz = {fig['f_peak_ghz']:.2f}")
            print(f"{corner}.{variant}.dc_gain_db = {fig['dc_gain_db']:.2f}")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
        for (corner, variant), (f, h) in curves.items():
            ax.semilogx(f / 1e9, 20 * np.log10(h / h[0]),
                        ls="-" if variant == "with" else "--",
                        color="C0" if corner == "tt" else "C3",
                        label=f"{corner}, {variant} negative C")
        ax.axvline(8, color="grey", lw=0.6)
        ax.set_xlim(0.01, 100)
        ax.set_ylim(-15, 20)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("front end |H| over DC (dB)")
        ax.set_title("Front end at boost code 3, lane load (schematic, benches/negcap.py)", fontsize=8)
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(args.plot)
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("negcap", main))
