#!/usr/bin/env python3
"""kascaderx front end: device noise at the slicer input at one corner and boost code, with each
device's and each block's share of the noise power (a design script, schematic; not a sign-off
bench). It runs kascaderx/noise_meas.py's front-end `.noise` deck with one change, ngspice's
per-device integrated noise over the band that noise_meas integrates (from its F_LO up), and prints
the rms (mV), the blocks' shares and the largest devices' shares (%).

    build/venv/bin/python benches/design/frontend_noise_shares.py CORNER CODE [TAG [N_DEVICES]]

Runs in build/design/noise_shares_TAG_CORNER/."""
import sys, pathlib, re, time
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from kascaderx import runenv, noise_meas as nm, frontend_meas as fm
import numpy as np
corner = sys.argv[1]; code = int(sys.argv[2]); tag = sys.argv[3] if len(sys.argv) > 3 else "base"
folder = runenv.ROOT / "build" / "design" / f"noise_shares_{tag}_{corner}"
run = runenv.bench_run(corner, folder, cells=fm.CELLS)
deck, out = nm.write_frontend_deck(run, folder / "fe", code)
txt = deck.read_text()
# add an integrated-noise print of every device's contribution, from F_LO to 1 THz
txt = txt.replace(f"noise v(slc_p,slc_n) Vsp dec 20 1 1e+12", f"noise v(slc_p,slc_n) Vsp dec 20 {nm.F_LO:.6g} 1e+12 1")
txt = txt.replace("setplot noise1", "setplot noise2\nprint all > contrib.txt\nsetplot noise1\nprint all > spec_all.txt\nsetplot noise1")
deck.write_text(txt)
t = time.time()
log = runenv.ngspice(deck, run, folder / "fe" / "log.txt")
f, cols = nm.read_noise(out)
d = cols["onoise_spectrum"]
print(corner, code, "rms_mv", 1e3 * nm.band_rms(f, d),  "wall", time.time()-t)
c = (folder / "fe" / "contrib.txt").read_text()
vals = {}
for ln in c.splitlines():
    m = re.match(r"\s*onoise_total_(\S+)\s*=\s*(\S+)", ln)
    if m: vals[m.group(1)] = float(m.group(2))
tot = 0.0
devs = {}
for k, v in vals.items():
    base = re.sub(r"_(1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal)$", "", k)
    if base != k: continue
    devs[k] = v * v
tot = sum(devs.values())
print("total from devices mV", 1e3 * tot ** 0.5)
groups = {}
for k, v in devs.items():
    mm = re.match(r"\w\.(xfe\.x\w+|x\w+)", k)
    g = mm.group(1) if mm else k
    groups[g] = groups.get(g, 0) + v
for g, v in sorted(groups.items(), key=lambda x: -x[1])[:6]:
    print(f"  {g:20s} {100*v/tot:6.2f} %")
for k, v in sorted(devs.items(), key=lambda x: -x[1])[:int(sys.argv[4]) if len(sys.argv) > 4 else 25]:
    print(f"    {k:40s} {100*v/tot:6.2f} %")
