"""Writes tests/cases/cal_rules_before.json: what each Python copy of the logic's calibration and
loop rules gave on fixed cases before the rules had one form (kascaderx/cal_rules.py), for
tests/test_cal_rules.py (a generated case). It calls each caller by its name as it stood then
and stands now, so it runs on either tree:

    build/venv/bin/python tests/cases/write_cal_rules_cases.py [--root TREE] [--out FILE]

The file in the repository was written by this script with --root set to a work tree of commit
6b77ec8 (the copies as they were). The cases:

  trim     the trim rule on seven fixed decision tables (a crossing upward, one downward, none
           either way, a noisy one from a seeded table, a short step limit, a start off code 32):
           slicer_meas.calibrate (code and readings, or the time-out's code and message),
           frontend_meas.calibrate (code, timed out, steps), benches/logic.py's fe_rule (code,
           timed out), each decision function's calls in order;
  tables   slicer_meas.rule_code and frontend_meas.calibrate_table on fixed offset tables;
  fe       benches/logic.py's expected_fe_code and fe_outcomes on fixed front ends;
  mc       benches/logic.py's rule_noise_mc on a fixed seed (its own rule and majority);
  lane     model.calibrate on three seeded behavioural lanes (noise at the slicers; a line
           that does not go idle; a slicer beyond the trim's reach): every returned value;
  votes    model.bbpd_vote, benches/logic.py's skew_votes and idle_counts / idle_live on seeded
           words; model.cdr_update over a fixed vote sequence; model.run_cdr on a seeded lane.
"""

from __future__ import annotations

import argparse
import importlib.util
import json
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent


def tables():
    """The trim cases: (name, decisions by code, start, max_steps)."""
    rng = np.random.default_rng(7)
    noisy = [bool(rng.random() < 1 / (1 + np.exp((c - 41) / 2.5))) for c in range(64)]
    return [("up_to_40", [c < 40 for c in range(64)], 32, 64),
            ("down_to_19", [c < 20 for c in range(64)], 32, 64),
            ("never_low", [True] * 64, 32, 64),
            ("never_high", [False] * 64, 32, 64),
            ("noisy", noisy, 32, 64),
            ("step_limit", [True] * 64, 32, 5),
            ("start_10", [c < 14 for c in range(64)], 10, 64)]


def record(root):
    sys.path.insert(0, str(root))
    from kascaderx import behav_lane, frontend_meas, model, slicer_meas
    spec = importlib.util.spec_from_file_location("logic_bench", root / "benches" / "logic.py")
    logic = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(logic)
    out = {"trim": {}, "tables": {}, "fe": {}, "lane": {}, "votes": {}}
    for name, dec, start, steps in tables():
        calls = {"slicer": [], "frontend": [], "fe_rule": []}

        def decide(who):
            return lambda c: calls[who].append(int(c)) or dec[c]
        try:
            code, trace = slicer_meas.calibrate(decide("slicer"), start=start, max_steps=steps)
            sl = {"code": int(code), "trace": [[int(c), bool(q)] for c, q in trace]}
        except slicer_meas.CalTimeout as exc:
            sl = {"timeout_code": int(exc.last_code), "message": str(exc)}
        fe = frontend_meas.calibrate(decide("frontend"), start=start, max_steps=steps)
        fr = logic.fe_rule(decide("fe_rule"), start=start, max_steps=steps)
        out["trim"][name] = {"slicer": sl, "frontend": [int(fe[0]), bool(fe[1]), int(fe[2])],
                             "fe_rule": [int(fr[0]), bool(fr[1])], "calls": calls}
    for name, t in (("slicer_up", [0.7 * (c - 36.5) for c in range(64)]),
                    ("slicer_down", [1.4 * (c - 21.2) for c in range(64)]),
                    ("slicer_carry", [1.4 * (c - 30.3) - (0.9 if c >= 29 else 0) for c in range(64)])):
        out["tables"][name] = {"rule_code": int(slicer_meas.rule_code(t))}
    for name, t in (("fe_up", [6.0 * (36.2 - c) for c in range(64)]),
                    ("fe_down", [6.0 * (24.6 - c) for c in range(64)]),
                    ("fe_beyond", [200.0 - 6.0 * (c - 32) for c in range(64)])):
        r = frontend_meas.calibrate_table(t)
        out["tables"][name] = {"calibrate_table": [int(r[0]), bool(r[1]), int(r[2]), float(r[3])]}
    for off, offsets, trims in ((40.0, [0.0] * 4, [32] * 4), (-75.0, [-5.0, 5.0, 9.0, -9.0], [32] * 4),
                                (117.0, [9.0, 0.0, 3.0, 1.0], [26, 32, 30, 31]), (-200.0, [0.0] * 4, [32] * 4)):
        t = logic.linear_fe_table(off, 6.0)
        key = f"{off:+.0f}"
        out["fe"][key] = {
            "expected": [int(x) for x in logic.expected_fe_code(t, offsets, trims)],
            "outcomes": sorted([int(c), bool(b)] for c, b in logic.fe_outcomes(t, offsets, trims)),
            "outcomes_words4": sorted([int(c), bool(b)] for c, b in
                                      logic.fe_outcomes(t, offsets, trims, noise_mv=3.0, words=4))}
    out["mc"] = {"default": logic.rule_noise_mc(dies=120, seed=5),
                 "words2": logic.rule_noise_mc(dies=120, words=2, fe_step_mv=6.0, seed=6,
                                               cal_noise_mv=2.1)}
    t_s, v = logic.read_pulse()
    ckd = [c * 125.0 / 64 for c in range(64)]
    cke = [(c * 125.0 / 64 + 31.25) % 125.0 for c in range(64)]
    lanes = {"noise": dict(offsets_mv=[9.0, -6.5, 3.2, -12.7], noise_mv=4.4, seed=3,
                           fe_table_mv=behav_lane.linear_fe_table(40.0, 6.0)),
             "live": dict(offsets_mv=[2.0, -3.0, 1.0, 4.0], noise_mv=2.0, seed=4, idle_ignored=True,
                          fe_table_mv=behav_lane.linear_fe_table(30.0, 6.0)),
             "beyond": dict(offsets_mv=[5.0, -3.0, -58.0, 60.0], noise_mv=1.0, seed=5,
                            fe_table_mv=behav_lane.linear_fe_table(-20.0, 6.0))}
    for name, kw in lanes.items():
        lane = behav_lane.BehavLane(t_s, v, ckd, cke, 5.0, trim_step_mv=1.4, rj_ps=0.3, **kw)
        lane.step(0)
        r = model.calibrate(lane, vote_words=4)
        out["lane"][name] = {k: r[k] for k in ("trims", "failed", "trace", "words", "tfe",
                                                "fe_failed", "fe_not_idle", "fe_trace")}
        out["lane"][name] = json.loads(json.dumps(out["lane"][name], default=int))
    rng = np.random.default_rng(11)
    dw = rng.integers(0, 2, (6, 32))
    ew = rng.integers(0, 2, (6, 32))
    bb = [model.bbpd_vote(list(dw[0]), list(ew[0]), None)]
    for w in range(1, 6):
        bb.append(model.bbpd_vote(list(dw[w]), list(ew[w]), (int(dw[w - 1][-1]), int(ew[w - 1][-1]))))
    out["votes"]["bbpd"] = [int(x) for x in bb]
    out["votes"]["skew"] = [int(x) for x in logic.skew_votes(dw, ew)]
    live = ew.copy()
    live[:, :31] = np.where(dw[:, :31] == dw[:, 1:], dw[:, :31], live[:, :31])
    out["votes"]["idle"] = [[int(x) for x in logic.idle_counts(d, e, 5)] + [bool(
        logic.idle_live(*logic.idle_counts(d, e, 5), 5))] for d, e in ((dw, ew), (dw, live))]
    st, seq = (0, 0), []
    for pd in (1, 1, 0, -1, 1, 1, 1, -1, -1, 0, 1):
        st = model.cdr_update(st, pd, 48, 2, 8)
        seq.append([int(x) for x in st])
        st = st[:2]
    out["votes"]["cdr_update"] = seq
    params = {"CDR_FRAC": 8, "CDR_KP": 48, "CDR_KI": 2, "CDR_UPDATE_WORDS": 2, "CDR_LATENCY_WORDS": 4}
    lane = behav_lane.BehavLane(t_s, v, ckd, cke, 5.0, trim_step_mv=1.4, rj_ps=0.3, ppm=300.0,
                                seed=9, noise_mv=3.0)
    run = model.run_cdr(lane, params, 120, start_code=20, centre_tau_ps=560.0)
    out["votes"]["run_cdr"] = {"codes": [int(c) for c in run["codes"]],
                               "err_ui": [round(float(x), 12) for x in run["err_ui"]]}
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--root", default=str(HERE.parents[1]), help="the work tree whose callers run")
    ap.add_argument("--out", default=str(HERE / "cal_rules_before.json"))
    args = ap.parse_args()
    root = pathlib.Path(args.root).resolve()
    data = record(root)
    import subprocess
    rev = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                         capture_output=True, text=True).stdout.strip()
    data = {"_made": f"tests/cases/write_cal_rules_cases.py --root (a work tree of {rev})", **data}
    pathlib.Path(args.out).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
