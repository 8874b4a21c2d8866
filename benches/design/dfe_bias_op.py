"""Design deck of the DFE slicers' bias copy (cells/dfe_bias.sp), schematic, operating point at
one corner: bias_gen (20 uA into iref through 1 MOhm, the lane's 3.5 fF bias wires) with the
first mode's four slicers on their own legs ib_sde .. ib_seo and dfe_bias copying into ib_dfe for the DFE mode's three
(levels/rx_lane.sp), every slicer whole (cells/slicer.sp, clock low, cal low, trim code 32, DAC
code 0), each slicer's ib through a 0 V source so its current is read. The interpolator and
front-end bias lines end in 4-fin diodes (their blocks are not in the deck).

Prints each slicer's bias current (uA) and the DFE three's against the mean of the first four
(%).

    python benches/design/dfe_bias_op.py CORNER
Work folder build/design/dfe_bias_op/CORNER."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kascaderx import runenv  # noqa: E402

corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
WORK = ROOT / "build" / "design" / "dfe_bias_op" / corner
run = runenv.standalone(corner, WORK, cells=["slicer", "bias_gen", "dfe_bias"])
FIRST, DFE = ("de", "do", "ee", "eo"), ("ne", "no", "xe")
lines = [f"* dfe_bias operating point, corner {corner}", runenv.include(run.header),
         runenv.include(run.netlist), runenv.wsens_param(run), ".option rshunt=1e9 itl1=500",
         "Vdd vdd 0 {vdd}",
         "Iref vdd iref DC 20u", "Rref vdd iref 1meg",
         "Xbias iref ib_ls ib_eq1 ib_eq2 ib_sde ib_sdo ib_see ib_seo ib_sdf ib_pid ib_pie vdd 0 bias_gen",
         *(f"Cw_{n} {n} 0 3.5f" for n in ("ib_ls", "ib_eq1", "ib_eq2", "ib_sde", "ib_sdo", "ib_see", "ib_seo", "ib_sdf", "ib_pid", "ib_pie")),
         *(f"Nd_{n} {n} {n} 0 0 nmos_lvt l=20n nfin=4" + (" m=8" if n == "ib_ls" else "")
           for n in ("ib_ls", "ib_eq1", "ib_eq2", "ib_pid", "ib_pie")),
         "Xdbias ib_sdf ib_dfe vdd 0 dfe_bias", "Cw_ib_dfe ib_dfe 0 3.5f",
         "Vinp inp 0 0.5", "Vinn inn 0 0.5", "Vck ck 0 0", "Vlo lo 0 0", "Vhi hi 0 {vdd}"]
for s in FIRST + DFE:
    net = f"ib_s{s}" if s in FIRST else "ib_dfe"
    lines += [f"Vm_{s} {net} ib_{s} 0",
              f"Xs{s} inp inn ck lo lo lo lo lo lo hi lo lo lo lo lo lo {'hi' if s in ('de', 'do', 'xe') else 'lo'}"
              f" q{s} qn{s} ib_{s} vdd 0 slicer"]
lines += [".control", "op", *(f"print i(vm_{s})" for s in FIRST + DFE), "quit", ".endc", ".end"]
deck = WORK / "op.sp"
deck.write_text("\n".join(lines) + "\n")
text = runenv.ngspice(deck, run, WORK / "op.log")
cur = {}
for s in FIRST + DFE:
    m = re.search(rf"i\(vm_{s}\)\s*=\s*(\S+)", text, re.I)
    if not m:
        sys.exit(f"FAIL: no current of slicer {s} in the log")
    cur[s] = float(m.group(1)) * 1e6
mean = sum(cur[s] for s in FIRST) / 4
print(f"corner {corner}: " + ", ".join(f"{s} {cur[s]:.3f}" for s in FIRST + DFE) + " uA")
print("DFE slicers against the first four's mean: " +
      ", ".join(f"{s} {100 * (cur[s] / mean - 1):+.2f} %" for s in DFE))
