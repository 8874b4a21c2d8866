#!/usr/bin/env python3
"""The design's technique, with and without: the front end's ac response at boost code 3,
loaded with the lane's four real slicers (clock low: an ac run needs a steady state, and a
StrongARM held deciding sits at a balanced latch) and the slicer-input
wire, once with the equaliser stages as they are and once with a copy of ctle_stage.sp whose
negative-capacitance lines (between its marker comments) are taken out.

Prints, for each corner asked, peaking_db (|H(8 GHz)| / |H(1 MHz)|, 1 MHz standing for DC since the
link is AC-coupled) and f3db_ghz (the last frequency where |H| falls through its peak / sqrt 2),
with and without, and writes a PNG of both responses (make negcap-plot)."""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kascaderx import measure, runenv  # noqa: E402

BEGIN = "* --- negative-capacitance begin ---"
END = "* --- negative-capacitance end ---"
CELLS = ["rx_term", "lvl_shift", "ctle_stage", "slicer", "bias_gen"]


def without_negcap(text):
    """ctle_stage.sp with the negative-capacitance block cut out (both markers must be there)."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise runenv.SetupError("ctle_stage.sp must hold exactly one negative-capacitance block")
    return re.sub(re.escape(BEGIN) + r".*?" + re.escape(END), "", text, flags=re.S)


def deck(run, netlist, out):
    slicers = []
    for k in range(4):
        slicers.append(f"Xs{k} slc_p slc_n ckh 0 t0 t0 t0 t0 t0 t5 q{k}p q{k}n ib_slc vdd 0 slicer")
        slicers.append(f"Cq{k}p q{k}p 0 0.5f")
        slicers.append(f"Cq{k}n q{k}n 0 0.2f")
    return "\n".join([
        f"* front end ac, code 3, four slicers as load, corner {run.corner}",
        f".include {run.header}",
        f".include {netlist}",
        f".include {ROOT / 'levels' / 'rx_frontend.sp'}",
        ".param wsens=1",
        "Vdd vdd 0 {vdd}",
        "Vsp src_p 0 dc 0 ac 0.5",
        "Vsn src_n 0 dc 0 ac -0.5",
        "Rsp src_p tx_p 50",
        "Rsn src_n tx_n 50",
        "Cacp tx_p pad_p 100n",
        "Cacn tx_n pad_n 100n",
        "Cpad_p pad_p 0 150f",
        "Cpad_n pad_n 0 150f",
        "Iref vdd iref DC 20u",
        "Rref vdd iref 1meg",
        "Xbias iref ib_ls ib_eq1 ib_eq2 ib_slc ib_pid ib_pie vdd 0 bias_gen",
        "Cpid ib_pid 0 1f",
        "Npid ib_pid ib_pid 0 0 nmos_lvt l=20n nfin=4",
        "Npie ib_pie ib_pie 0 0 nmos_lvt l=20n nfin=4",
        "Vb bs 0 {vdd}",
        "Rb bs b 1k",
        "Vck cks 0 0",
        "Rck cks ckh 100",
        "Vt5 t5s 0 {vdd}",
        "Rt5 t5s t5 1k",
        "Rt0 t0 0 1k",
        "Xfe pad_p pad_n slc_p slc_n b b b b ib_ls ib_eq1 ib_eq2 vdd 0 rx_frontend",
        "Cw_slc_p slc_p 0 {1.5f*wsens}",
        "Cw_slc_n slc_n 0 {1.5f*wsens}",
        *slicers,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 40 1e6 1e11",
        "let hd = mag(v(slc_p)-v(slc_n))",
        f"wrdata {out} hd",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def response(run, variant):
    folder = run.folder
    netlist = folder / f"cells_{variant}.spice"
    text = run.netlist.read_text()
    if variant == "without":
        start = text.index(".subckt ctle_stage")
        stop = text.index(".ends", start)
        text = text[:start] + without_negcap(text[start:stop]) + text[stop:]
    netlist.write_text(text)
    out = folder / f"ac_{variant}.txt"
    d = folder / f"ac_{variant}.sp"
    d.write_text(deck(run, netlist, out))
    runenv.ngspice(d, run, folder / f"ac_{variant}.log")
    f, w = measure.read_wrdata(out, ["hd"])
    return f, w["hd"]


def figures(f, h):
    h_lf = float(np.interp(1e6, f, h))
    h8 = float(np.interp(8e9, f, h))
    pk = h.max()
    above = np.nonzero(h >= pk / np.sqrt(2))[0]
    return 20 * np.log10(h8 / h_lf), f[above[-1]] / 1e9


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--plot")
    args = ap.parse_args()
    curves = {}
    for corner in args.corners.split(","):
        run = runenv.standalone(corner, ROOT / "build" / "negcap" / corner, cells=CELLS)
        for variant in ("with", "without"):
            f, h = response(run, variant)
            pk, f3 = figures(f, h)
            curves[(corner, variant)] = (f, h)
            print(f"{corner}.{variant}.peaking_db = {pk:.2f}")
            print(f"{corner}.{variant}.f3db_ghz = {f3:.2f}")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
        for (corner, variant), (f, h) in curves.items():
            h_lf = np.interp(1e6, f, h)
            ax.semilogx(f / 1e9, 20 * np.log10(h / h_lf),
                        ls="-" if variant == "with" else "--",
                        color="C0" if corner == "tt" else "C3",
                        label=f"{corner}, {variant} negative C")
        ax.axvline(8, color="grey", lw=0.6)
        ax.set_xlim(0.01, 100)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("front end |H| over 1 MHz (dB)")
        ax.set_title("Front end at boost code 3, lane load (schematic, benches/negcap.py)", fontsize=8)
        ax.legend(fontsize=7)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(args.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runenv.SetupError, measure.MeasureError) as exc:
        print(f"negcap: {exc}", file=sys.stderr)
        sys.exit(1)
