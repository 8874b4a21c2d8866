#!/usr/bin/env python3
"""Design script: the CDR lock indicator's windows on the behavioural lane, for its run limit
(LOCK_RUN of rtl/cdr_filter.sv). Every figure it prints is a model figure.

The loop is the link model's (model_eq.run_cdr with record: the logic's loop equations and
defaults, rtl/cdr_defaults.svh), the lane the logic bench's (its tt pulse response
tests/cases/pulse_tt.csv, its noise of 5.85 mV rms at every decision, 0.3 ps rms jitter, no
slicer offset) on the interpolator tables named, and the indicator cal_rules.lock_windows with
the RTL's parameters (train.read_lock_params). Each run starts the CDR at code 0 and runs WORDS
words; its sampling phase has settled at the first word after which it stays within 0.125 UI of
its mean over the last 512 words (the logic bench's phase_settle).

For each set of tables and frequency offset, over the seeds and apertures given:
  - tracked: the windows that begin at least one window after the phase settled, and the
    longest run of equal pd in any of them (what the run limit must let pass);
  - acquisition: the windows that end before the phase settled whose votes' sum is within
    LOCK_SUM and whose self-check failures are at most LOCK_BAD, and their longest runs (what
    only the run limit refuses);
  - for each LOCK_RUN asked: the runs whose indicator (two locked windows in a row, as
    train_seq asks) did not pass within the CDR step's 2,048 words, those that passed before the
    phase settled, and the latest pass (words).

Tables: ideal (125/64 ps a code, the edge nets 31.25 ps after the data nets, the odd nets 62.5 ps
after the even), or a corner's measured tables (tt, ss, ff: tests/cases/pi_tables_CORNER.csv,
the logic bench's), each net's deviation from its straight line (its mean removed) scaled by the
scale given (1: as measured).

    build/venv/bin/python benches/design/cdr_lock_runs.py [--tables ideal:1,tt:1,ss:1,ff:1,tt:2]
        [--ppm 300,-300,0] [--seeds 4] [--apertures 5,-20,40,80] [--words 3000]
        [--lock-run 12,16,24,32] [--jobs N]

(about 0.3 CPU s a run of 3,000 words; --jobs, default KASCADERX_JOBS or 2, runs side by side)
"""

from __future__ import annotations

import argparse
import importlib.util
import multiprocessing
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kascaderx import cal_rules, model_eq, pi_meas, runenv, train  # noqa: E402
from kascaderx.behav_lane import BehavLane  # noqa: E402

def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


logic = _load("logic_bench", ROOT / "benches" / "logic.py")        # the bench's lane and tables
cdr_lock = _load("cdr_lock", ROOT / "benches" / "design" / "cdr_lock.py")  # its INL scaling

TIMEOUT_WORDS = logic.CDR_TIMEOUT_WORDS
WINDOWS_IN_A_ROW = 2          # train_seq's LOCK_WINDOWS
NETS = ("ckd", "ckd_b", "cke", "cke_b")


def tables(name, scale):
    """The four nets' tables (ps) of `name` (ideal, or a corner of logic.PI_TABLES), each net's
    deviation from its straight line scaled by `scale`."""
    if name == "ideal":
        ckd = [c * 125.0 / 64 for c in range(64)]
        return {"ckd": ckd, "ckd_b": [(x + 62.5) % 125 for x in ckd],
                "cke": [(x + 31.25) % 125 for x in ckd], "cke_b": [(x + 93.75) % 125 for x in ckd]}
    if name not in logic.PI_TABLES:
        raise runenv.SetupError(f"no tables {name!r}; tables: ideal {' '.join(logic.PI_TABLES)}")
    m = logic.read_pi_tables(logic.PI_TABLES[name])
    keys = pi_meas.TABLE_KEYS
    got = cdr_lock.scaled({keys[n]: m[n] for n in NETS}, scale)
    return {n: [float(x) for x in got[keys[n]]] for n in NETS}


def one_run(job):
    """One run: job = (tables, ppm, seed, aperture_ps, words, lock_runs). Returns the settle word,
    the windows (cal_rules.lock_windows at the RTL's parameters) and, per LOCK_RUN, the word at
    which the indicator passed (None if never)."""
    tab, ppm, seed, aperture, words, lock_runs = job
    t_s, v = logic.read_pulse(logic.PULSE)
    lane = BehavLane(t_s, v, tab["ckd"], tab["cke"], aperture, offsets_mv=[0.0] * 4,
                     trim_step_mv=logic.TRIM_STEP_MV, ppm=ppm, rj_ps=logic.RJ_PS, seed=seed,
                     noise_mv=logic.NOISE_MV, ckd_b_phase_ps=tab["ckd_b"],
                     cke_b_phase_ps=tab["cke_b"])
    params = train.read_defaults()
    # the sampling phase in UI from the pulse's peak, as the logic bench's phase trace
    run = model_eq.run_cdr(lane, params, words, start_code=0, centre_tau_ps=lane.t_peak_ps,
                           record=True)
    lock = {**train.read_lock_params(), "UPDATE_WORDS": params["CDR_UPDATE_WORDS"]}
    wins = cal_rules.lock_windows(run["pd"], run["self_bad"], lock)
    settle = logic.settle_words(run["err_ui"])
    passes = {}
    span = lock["LOCK_UPDATES"] * lock["UPDATE_WORDS"]
    for lr in lock_runs:
        w = cal_rules.lock_windows(run["pd"], run["self_bad"], {**lock, "LOCK_RUN": lr})
        row, at = 0, None
        for k, x in enumerate(w):
            row = row + 1 if x["locked"] else 0
            if row == WINDOWS_IN_A_ROW:
                at = (k + 1) * span
                break
        passes[lr] = at
    return settle, wins, passes, span


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tables", default="ideal:1,tt:1,ss:1,ff:1,tt:2,ff:1.25,ss:3")
    ap.add_argument("--ppm", default="300,-300,0")
    ap.add_argument("--seeds", type=int, default=4)
    ap.add_argument("--apertures", default="5,-20,40,80")
    ap.add_argument("--words", type=int, default=3000)
    ap.add_argument("--lock-run", default="12,16,24,32")
    ap.add_argument("--jobs", type=int, default=None)
    args = ap.parse_args(argv)
    try:
        sets = [(n, float(s)) for n, s in (x.split(":") for x in args.tables.split(","))]
        ppms = [float(x) for x in args.ppm.split(",")]
        aps = [float(x) for x in args.apertures.split(",")]
        lock_runs = [int(x) for x in args.lock_run.split(",")]
    except ValueError as exc:
        raise runenv.SetupError(f"a list that is not numbers or NAME:SCALE pairs ({exc})") from exc
    if args.seeds < 1 or args.words < 4 * 128 + 512 or not all(1 <= x <= 63 for x in lock_runs):
        raise runenv.SetupError("need --seeds >= 1, --words >= 1024 and LOCK_RUN values 1..63")
    lock = train.read_lock_params()
    print(f"# lock indicator on the behavioural lane (model): the logic bench's tt pulse, "
          f"{logic.NOISE_MV} mV rms, {logic.RJ_PS} ps rms; loop {train.read_defaults()}; "
          f"indicator {lock}; {args.seeds} seeds x apertures {aps} ps a set, {args.words} words")
    with multiprocessing.Pool(args.jobs or runenv.jobs()) as pool:
        for name, scale in sets:
            tab = tables(name, scale)
            fig = pi_meas.four_net_figures({pi_meas.TABLE_KEYS[n]: tab[n] for n in NETS})
            for ppm in ppms:
                jobs = [(tab, ppm, s, a, args.words, lock_runs)
                        for s in range(1, args.seeds + 1) for a in aps]
                res = pool.map(one_run, jobs)
                tracked, acq, settles = [], [], []
                for settle, wins, _, span in res:
                    settles.append(settle)
                    for k, w in enumerate(wins):
                        if k * span >= settle + span:
                            tracked.append(w["run"])
                        elif (k + 1) * span <= settle and abs(w["sum"]) <= lock["LOCK_SUM"] \
                                and w["bad"] <= lock["LOCK_BAD"]:
                            acq.append(w["run"])
                print(f"{name} x{scale:g} (data nets' step {fig['step_ps']:.2f} ps, INL "
                      f"{fig['inl_ps']:.2f} ps), {ppm:+.0f} ppm, {len(res)} runs: settled by "
                      f"word {max(settles)}; tracked windows {len(tracked)}, longest run "
                      f"{max(tracked) if tracked else '-'}; acquisition windows balanced with "
                      f"clean data {len(acq)}, their runs {sorted(acq)}")
                for lr in lock_runs:
                    at = [(r[2][lr], r[0]) for r in res]
                    never = sum(1 for a, _ in at if a is None or a > TIMEOUT_WORDS)
                    early = sum(1 for a, s in at if a is not None and a <= TIMEOUT_WORDS and a < s)
                    late = max((a for a, _ in at if a is not None), default=None)
                    print(f"    LOCK_RUN {lr:2d}: no pass within {TIMEOUT_WORDS} words {never}, "
                          f"passed before the phase settled {early}, latest pass {late}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("cdr lock runs", main))
