#!/usr/bin/env python3
"""kascaderx front end: full-swing pulse response through the channel at each boost code, and its
peak-distortion eye (a design deck, schematic; not a sign-off bench).

At one corner and each boost code asked (both stages at the same code): the bench transmitter
(kascaderx/prbs.py write_tx: 600 mVppd into a matched 100 Ohm load, 50 Ohm a side, 25 ps linear
edges, the lane's 8 UI of mid level first) -> the channel (benches/fixtures/channel.sp, AC
coupling, the 150 fF pads; --channel FILE another) -> the front end loaded as in the lane
(kascaderx/frontend_meas.py load_lines: the slicer net's wire and the four slicers of
cells/slicer.sp, clock low; see that module for why), two transients a code:
  zeros:   57 bits of zero;
  pattern: 24 zeros, one bit of one, 32 zeros.
The pulse response is pattern less zeros at the slicer input (differential), from the
transmitter's launch of the single one (section 4 of the specification), on a 0.25 ps grid. From
it: the peak-distortion eye p(t0) - sum |p(t0 + k UI)| (k = -4 .. 26, k != 0) at the phase t0
where it is largest (kascaderx/frontend_meas.py pd_eye), the main cursor and the cursors k = -1,
+1, +2, +3, and the first post-cursor's trough (the lowest p within 0.5 to 1.5 UI after the
peak).

    build/venv/bin/python benches/design/frontend_pulse.py --corner tt [--codes 0,1,2,3]
    build/venv/bin/python benches/design/frontend_pulse.py --corner tt --rs3 1500
(--rs3: the stage's degeneration swept, code 3 with Rs3 set to that value in ohms, the branches
open; the run that placed the codes. --clocked: the slicers clocked at 8 GHz from the bench's
sources instead of held low, to see what the clock state moves.)
Writes build/ctle/pulse_CORNER/ (decks, logs, waveforms, pulse_CORNER.json) and prints one line
a code. One ngspice run at a time (KASCADERX_JOBS, default here 1).
"""

import argparse
import json
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kascaderx import frontend_meas as fm  # noqa: E402
from kascaderx import measure, prbs, runenv  # noqa: E402

UI = prbs.UI
LEAD_UI = 8
PRE_BITS = 24
POST_BITS = 32
PRE, POST = 4, 26
DT = 0.25e-12


def clocked(lines):
    """The load with each slicer clocked from its own bench source instead of held low: 8 GHz,
    0 to vdd, 15 ps edges, through 100 Ohm with a 3 fF wire (de ck0, do ck180, ee ck90, eo ck270;
    the lane puts a clk_buf between, which this design run leaves out)."""
    out = []
    per = 125e-12
    for ln in lines:
        if ln.split()[0] in ("Vck", "Rck", "Cw_ck"):
            continue
        if ln.startswith("Xs_"):
            s = ln.split()[0][3:]
            tok = ln.split()
            tok[3] = f"ck_{s}"
            ln = " ".join(tok)
        out.append(ln)
    for s, ph in (("de", 0), ("do", 180), ("ee", 90), ("eo", 270)):
        d = per * ph / 360
        out += [f"Vck_{s} cks_{s} 0 PULSE(0 {{vdd}} {d:.4e} 15p 15p {per / 2 - 15e-12:.4e} {per:.4e})",
                f"Rck_{s} cks_{s} ck_{s} 100", f"Cw_ck_{s} ck_{s} 0 3f"]
    return out


def write_deck(run, folder, code, name, bits, netlist=None, clock=False):
    tx = prbs.write_tx(folder / f"tx_{name}_c{code}.sp", bits, lead_ui=LEAD_UI)
    tstop = tx.t_end + 8 * UI
    out = folder / f"{name}_c{code}.txt"
    load = fm.load_lines(code)
    if clock:
        load = clocked(load)
    lines = fm.deck_head(run, f"front end pulse ({name}), code {code}, corner {run.corner}", netlist)
    lines += [runenv.include(tx.path), runenv.channel_include(run),
              "Xtx tx_p tx_n tx_prbs7", "Xch tx_p tx_n pad_p pad_n channel",
              *load,
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"tran 1p {tstop:.6e} 0 2p",
              "let vd = v(slc_p)-v(slc_n)",
              f"wrdata {runenv.spice_path(out)} vd",
              "quit", ".endc", ".end"]
    deck = folder / f"{name}_c{code}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, out, tx, tstop


def pulse(run, folder, code, netlist=None, clock=False):
    """(t from the launch of the one, p(t)) at `code`, and the zeros run's settled level."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nb = PRE_BITS + 1 + POST_BITS
    pat = [0] * PRE_BITS + [1] + [0] * POST_BITS
    dz, oz, txz, tstop = write_deck(run, folder, code, "zeros", [0] * nb, netlist, clock)
    dp, op, txp, _ = write_deck(run, folder, code, "pattern", pat, netlist, clock)
    runenv.ngspice_many([dz, dp], run, workers=int(os.environ.get("KASCADERX_JOBS", "1")))
    waves = []
    for o in (oz, op):
        t, w = measure.read_wrdata(o, ["vd"])
        if t[-1] < tstop * (1 - 1e-6):
            raise measure.MeasureError(f"{o.name}: the run stopped at {t[-1]:.4e} s, not {tstop:.4e} s")
        waves.append((t, w["vd"]))
    t_launch = txp.start(PRE_BITS)
    grid = np.arange(t_launch, tstop, DT)
    vz = np.interp(grid, *waves[0])
    vp = np.interp(grid, *waves[1])
    return grid - t_launch, vp - vz, float(vz[-1])


def figures(t, p):
    r = fm.pd_eye(t, p, UI, pre=PRE, post=POST)
    ipk = int(np.argmax(p))
    win = (t > t[ipk] + 0.5 * UI) & (t < t[ipk] + 1.5 * UI)
    c = r["cursors_v"]
    return {"eye_mv": r["eye_v"] * 1e3, "main_mv": r["main_v"] * 1e3, "t0_ps": r["t0"] * 1e12,
            "peak_mv": float(p[ipk]) * 1e3, "trough_mv": float(p[win].min()) * 1e3,
            "cursors_mv": {k: c[PRE + k] * 1e3 for k in (-1, 1, 2, 3)}}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--codes", default="0,1,2,3")
    ap.add_argument("--dir")
    ap.add_argument("--rs3", type=float, help="code 3 with Rs3 set to this value (ohms)")
    ap.add_argument("--clocked", action="store_true", help="slicers clocked (see clocked())")
    ap.add_argument("--channel", help="the channel file (default the bench fixture)")
    args = ap.parse_args()
    name = f"pulse_{args.corner}" + (f"_rs{args.rs3:g}" if args.rs3 else "") + \
        ("_clocked" if args.clocked else "")
    folder = pathlib.Path(args.dir or ROOT / "build" / "ctle" / name).resolve()
    run = runenv.standalone(args.corner, folder, cells=fm.CELLS, channel=args.channel)
    netlist = None
    codes = [int(c) for c in args.codes.split(",")]
    if args.rs3:
        text = run.netlist.read_text()
        old = "Rs3 sp sn {2620*rfac}"
        if text.count(old) != 1:
            raise runenv.SetupError("ctle_stage: Rs3 line not found once")
        netlist = folder / "cells_rs3.spice"
        netlist.write_text(text.replace(old, f"Rs3 sp sn {{{args.rs3:g}*rfac}}"))
        codes = [3]
    res = {}
    for code in codes:
        t, p, zl = pulse(run, folder, code, netlist, args.clocked)
        fig = figures(t, p)
        fig["zero_level_mv"] = zl * 1e3
        res[code] = fig
        np.savetxt(folder / f"pulse_c{code}.txt", np.column_stack([t, p]), header="t p")
        cm = fig["cursors_mv"]
        print(f"{args.corner} code {code}: pd_eye {fig['eye_mv']:.1f} mV, main {fig['main_mv']:.1f}, "
              f"cursors -1 {cm[-1]:.1f} +1 {cm[1]:.1f} +2 {cm[2]:.1f} +3 {cm[3]:.1f}, "
              f"peak {fig['peak_mv']:.1f}, trough {fig['trough_mv']:.1f} mV, zeros {zl*1e3:.1f} mV",
              flush=True)
    (folder / f"{name}.json").write_text(json.dumps(res, indent=1))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (runenv.SetupError, measure.MeasureError) as exc:
        print(f"frontend_pulse: {exc}", file=sys.stderr)
        sys.exit(1)
