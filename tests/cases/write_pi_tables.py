"""Writes tests/cases/pi_tables_CORNER.csv, the logic bench's interpolator phase tables at one
corner: rx_clocks as bench `pi` runs it (schematic, ngspice, matched devices, bias from bias_gen,
each clk_buf loaded by its next stage as in the lane: one slicer's clock pins and the
demultiplexers' clock-pin gates on its net, ckd also the div2 chain; kascaderx/pi_meas.py, load
"next"), the code driven through the shipped decoded word (pi_meas's chains), all 64 codes each
settled on all four clock nets and none taken from another code or net. One row a code: each
net's rising vdd/2 crossing after the bench's 0-degree clock's, ps modulo 125 (the behavioural
lane's ckd_phase_ps, ckd_b_phase_ps, cke_phase_ps and cke_b_phase_ps). The header's comment line
gives the corner, the command, and the data net's step and INL (pi_meas.four_net_figures).

    build/venv/bin/python tests/cases/write_pi_tables.py --corner tt [--dir build/pi_tables_case]

(about 8 to 10 CPU minutes a corner: bench pi's two 64-code chains, side by side)
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kascaderx import pi_meas, runenv  # noqa: E402

HEADER = "code,ckd_ps,ckd_b_ps,cke_ps,cke_b_ps"


def out_path(corner):
    return ROOT / "tests" / "cases" / f"pi_tables_{corner}.csv"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", default=str(ROOT / "build" / "pi_tables_case"))
    args = ap.parse_args()
    folder = Path(args.dir).resolve() / args.corner
    run = runenv.standalone(args.corner, folder)
    codes = list(range(pi_meas.N_CODES))
    table, cpu, retried, _ = pi_meas.measure(run, folder / "pi", codes, "next", pi_meas.NETS)
    tables = {net: [float(table[c][net]["phase"]) for c in codes] for net in pi_meas.NETS}
    fig = pi_meas.four_net_figures({pi_meas.TABLE_KEYS[n]: tables[n] for n in pi_meas.NETS})
    lines = [f"# interpolator phase tables, schematic (ngspice), corner {args.corner}, matched, "
             f"bench pi's next-stage load (kascaderx/pi_meas.py load 'next'), ps after the "
             f"0-degree clock's rising vdd/2 crossing modulo 125; data nets' step "
             f"{fig['step_ps']:.3f} ps, INL {fig['inl_ps']:.3f} ps; {cpu:.0f} CPU s, codes "
             f"retried {retried}; made by tests/cases/write_pi_tables.py --corner {args.corner}",
             HEADER]
    for c in codes:
        lines.append(f"{c}," + ",".join(f"{tables[n][c]:.4f}" for n in pi_meas.NETS))
    out = out_path(args.corner)
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}: step {fig['step_ps']:.3f} ps, INL {fig['inl_ps']:.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
