#!/usr/bin/env python3
"""kascaderx front end: the small-signal capacitance a side on the front end's three inner nets
(the level shifter's output ls, stage 1's output e1, stage 2's output out) at 1 GHz, with the
lane's load (a design script, schematic; not a sign-off bench). Each net's driver is cut off and a
probe source at the net's rest level drives it alone; the capacitance is the imaginary part of
the probe's current over 2 pi f v. The probe is a measurement device of this script only.

    build/venv/bin/python benches/design/frontend_node_caps.py CORNER TAG

Runs in build/design/node_caps_TAG_CORNER/."""
import sys, pathlib, re
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kascaderx import runenv, frontend_meas as fm
corner = sys.argv[1]; tag = sys.argv[2]
folder = runenv.ROOT / "build" / "design" / f"node_caps_{tag}_{corner}"
run = runenv.bench_run(corner, folder, cells=fm.CELLS)
fe = (runenv.ROOT / "levels" / "rx_frontend.sp").read_text()
res = {}
for node, cm in (("ls", 0.50), ("e1", 0.50), ("out", 0.50)):
    txt = fe
    # cut the net: rename the driver's output so the probe source alone drives the net
    if node == "ls":
        txt = txt.replace("Xls pad_p pad_n ls_p ls_n", "Xls pad_p pad_n lsx_p lsx_n").replace("Xtrim ls_p ls_n", "Xtrim lsx_p lsx_n")
        txt = txt.replace("Cw_ls_p ls_p", "Cw_ls_p lsx_p").replace("Cw_ls_n ls_n", "Cw_ls_n lsx_n")
        drv = ("ls_p", "ls_n")
    elif node == "e1":
        txt = txt.replace("Xeq1 ls_p ls_n e1_p e1_n", "Xeq1 ls_p ls_n e1x_p e1x_n")
        txt = txt.replace("Cw_e1_p e1_p", "Cw_e1_p e1x_p").replace("Cw_e1_n e1_n", "Cw_e1_n e1x_n")
        drv = ("e1_p", "e1_n")
    else:
        txt = txt.replace("Xeq2 e1_p e1_n out_p out_n", "Xeq2 e1_p e1_n outx_p outx_n")
        txt = txt.replace("Cw_out_p out_p", "Cw_out_p outx_p").replace("Cw_out_n out_n", "Cw_out_n outx_n")
        drv = ("out_p", "out_n")
    # the probe: sources inside the level at the net's own dc level
    txt = txt.replace(".ends rx_frontend", f"Vpr_p {drv[0]} prb_p dc 0 ac 0.5\nVpr_n {drv[1]} prb_n dc 0 ac -0.5\n"
                      f"Vcm_p prb_p vss {cm}\nVcm_n prb_n vss {cm}\n.ends rx_frontend")
    lines = fm.deck_head(run, f"cap at {node}", frontend_text=txt) + fm.load_lines(1) + [
        "Vsp pad_p pcm dc 0", "Vsn pad_n pcm dc 0", "Rpcm pcm 0 1e9",
        ".control", "op", "ac lin 1 1e9 1e9",
        "let cp = imag(v.xfe.vpr_p#branch) / (2 * pi * 1e9 * 0.5)", "let cn = -imag(v.xfe.vpr_n#branch) / (2 * pi * 1e9 * 0.5)",
        "print cp cn", "quit", ".endc", ".end"]
    deck = folder / f"cap_{node}.sp"; folder.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    log = runenv.ngspice(deck, run, folder / f"cap_{node}.log")
    print(node, [l for l in log.splitlines() if re.match(r"\s*c[pn]\s*=", l)])
