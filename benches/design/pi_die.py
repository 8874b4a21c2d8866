#!/usr/bin/env python3
"""Design script: a die's interpolators on the light load at one corner, all 64 codes on the
four clock nets (kascaderx/pi_meas.py die_tables, the die's link model's run), printed as
four_net_figures gives them, with the run's counts; --fold also runs the folded light run
(pi_meas.light: codes 0 to 15 on the four nets, folded into 64 codes by the quadrants'
symmetry) with the same draws and prints its data table's step and INL beside them, and each
code's folded phase against the measured one. Every figure is a schematic figure of this run.

    build/venv/bin/python benches/design/pi_die.py --corner tt --die 1 --dir build/pi_die/tt [--fold]
        [--tstep-ps PS --against build/pi_die/tt/die_tables.json]
"""

from __future__ import annotations

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kascaderx import mismatch, pi_meas, runenv  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--die", type=int, default=1)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--fold", action="store_true", help="also the folded light run")
    ap.add_argument("--tstep-ps", type=float, default=pi_meas.TSTEP_PS,
                    help="the decks' largest time step (default pi_meas.TSTEP_PS)")
    ap.add_argument("--against", help="a die_tables.json of an earlier run: print each net's "
                    "largest phase difference from it")
    args = ap.parse_args(argv)
    folder = pathlib.Path(args.dir).resolve()
    run = runenv.standalone(args.corner, folder)
    draws = pi_meas.deck_draws(mismatch.draws(args.die), "light")
    got = pi_meas.die_tables(run, folder / "die_tables", draws=draws, tstep_ps=args.tstep_ps)
    (folder / "die_tables.json").write_text(json.dumps(got, indent=1))
    print(f"corner = {args.corner}\ndie = {args.die}")
    for net, f in got["nets"].items():
        print(f"step_{net}_ps = {f['step_ps']:.4f}\ninl_{net}_ps = {f['inl_ps']:.4f}\n"
              f"back_step_{net}_ps = {f['back_step_ps']:.4f}\n"
              f"back_step_{net}_code = {f['back_step_code']}")
    print(f"# worst: step on {got['step_net']}, INL on {got['inl_net']}, back step on "
          f"{got['back_step_net'] or 'none'}; edge skew on {got['edge_skew_net']}")
    for k in ("step_ps", "inl_ps", "back_step_ps", "back_step_code", "pi_edge_skew_ps",
              "edge_skew_code", "edge_skew_even_ps", "edge_skew_odd_ps", "odd_skew_ckd_b_ps",
              "odd_skew_ckd_b_code", "odd_skew_cke_b_ps", "odd_skew_cke_b_code",
              "code_change_transient_ps", "code_change_settle_ns", "cpu_s", "codes_retried",
              "time_points", "draws"):
        v = got[k]
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.4f}")
    if args.against:
        ref = json.loads(pathlib.Path(args.against).read_text())
        for net in pi_meas.NETS:
            k = pi_meas.TABLE_KEYS[net]
            d = pi_meas.unwrap_near(np.asarray(got[k]) - np.asarray(ref[k]), 0)
            print(f"against_{net}_max_ps = {np.abs(d).max():.4f}")
    if args.fold:
        lt = pi_meas.light(run, folder / "light", draws=draws)
        (folder / "light.json").write_text(json.dumps(lt, indent=1))
        step, inl, steps = pi_meas.step_inl(lt["ckd_phase_ps"])
        b, k = pi_meas.back_step(steps)
        print(f"fold_step_ps = {step:.4f}\nfold_inl_ps = {inl:.4f}\nfold_back_step_ps = {b:.4f}\n"
              f"fold_back_step_code = {k}\nfold_cpu_s = {lt['cpu_s']:.1f}")
        d = pi_meas.unwrap_near(np.asarray(lt["ckd_phase_ps"]) - np.asarray(got["ckd_phase_ps"]), 0)
        print(f"fold_minus_measured_ckd_max_ps = {np.abs(d).max():.4f}")
        print("# fold - measured, ckd, codes 0..63: " + " ".join(f"{x:+.2f}" for x in d))
    return 0


if __name__ == "__main__":
    sys.exit(main())
