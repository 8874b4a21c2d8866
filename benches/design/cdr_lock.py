#!/usr/bin/env python3
"""Design script: the model's CDR lock at one corner, replayed on a saved run of bench `model`
(benches/model.py --dir FOLDER), with the interpolator tables or the loop varied. Every figure it
prints is a model figure.

The run's block results are read back from FOLDER without ngspice (each deck's output is already
there: the pulse and step responses, the channel's run, the slicer's and front end's runs, the
interpolator's light run), so the lane, the data's centre and the lock rule are those of the run.

    KASCADERX_JOBS=N build/venv/bin/python benches/design/cdr_lock.py --corner ff --dir build/x/ff VARIANT ...

(N as the saved run had it: the interpolator's light run split its codes into N chains.)

A VARIANT is a comma-separated list of settings (none: the run as it is):
    inl=S       the interpolator tables' deviation from the straight line (mean removed) scaled
                by S (0: ideal tables at the same mean phase and edge spacing), each table the
                variant holds (two, or the four nets')
    pi=FILE     the tables of an interpolator run: JSON with ckd_phase_ps and cke_phase_ps (a
                light run: the odd nets 62.5 ps behind), or with the four nets' tables as well
                (ckd_b_phase_ps and cke_b_phase_ps: a die's run, pi_meas.die_tables, as
                benches/design/pi_die.py leaves it in die_tables.json), and skew_trim_ps (cke_b's
                trim table, 16 values) where it holds one
    skew=N      the edge clock's skew trim code of the lock runs (default 8, the reset code)
    kp=N ki=N lat=N upd=N   CDR_KP, CDR_KI, CDR_LATENCY_WORDS, CDR_UPDATE_WORDS
    seed=N      the lane's jitter seed (the bench uses 1)
    rj=PS       the random jitter (the bench uses 0.3 ps rms)
For each variant it prints the lock time at +300 and -300 ppm as model.link finds it
(model.lock_runs: the worst of the four starting codes, each run 3000 words, then 7500 if it has
not locked, on the lane of the variant's tables), and, for the
worst start's run at each sign, the part of the sampling phase's error that follows the code
within a quadrant (its mean at each code modulo 16 from 2 us on) against the data clock's INL,
and the rest (dither and jitter) about it.
"""

from __future__ import annotations

import argparse
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kascaderx import frontend_meas, model, pi_meas, pulse, runenv, slicer_meas  # noqa: E402
from kascaderx.behav_lane import unwrap_phases  # noqa: E402

LSB_PS = pi_meas.LSB_PS
PARAM = {"kp": "CDR_KP", "ki": "CDR_KI", "lat": "CDR_LATENCY_WORDS", "upd": "CDR_UPDATE_WORDS"}


def saved_log(deck, run, log):
    """runenv.ngspice's stand-in: the deck's saved log (its data file is beside it)."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise runenv.SetupError(f"no saved run for {deck} ({log} is missing)")
    return log.read_text(errors="replace")


def replay(corner, folder):
    """The saved run's inputs of model.link: (Responses of the picked code with its linear tail,
    slicer, interpolator, the data's centre, the saved result)."""
    folder = pathlib.Path(folder).resolve()
    saved = json.loads((folder / "model" / f"model_{corner}.json").read_text())
    # standalone() writes the run's header and netlist again (from cells/ as they are now):
    # the saved ones are put back afterwards, so the folder keeps the record of its own run
    kept = {p: p.read_bytes() for p in (folder / "header.spice", folder / "cells.spice")
            if p.is_file()}
    real = runenv.ngspice
    runenv.ngspice = saved_log
    try:
        run = runenv.standalone(corner, folder)
        f = folder / "model"
        channel = pulse.channel_pulse(run, f / "channel")
        resp = pulse.responses(run, f / "pulse", model.CODES, channel=channel)
        ac = pulse.frontend_ac(run, f / "frontend_ac", model.CODES,
                               pulse.zero_pad_level_v(channel))
        sl = slicer_meas.light(run, f / "slicer")
        frontend_meas.offset_mismatch(run, f / "frontend")
        pi = pi_meas.light(run, f / "pi")
    finally:
        runenv.ngspice = real
        for p, b in kept.items():
            p.write_bytes(b)
    if pi["ckd_phase_ps"] != saved["ckd_phase_ps"]:
        raise SystemExit("the replayed interpolator table is not the saved run's")
    r = resp[saved["boost_code"]]
    code = saved["boost_code"]
    R = model.Responses(r["t"], r["pulse"], r["rise"], r["fall"], r["zero_level_v"],
                        r.get("ones_level_v"), r.get("after_pulse_ui"), r.get("step_ui"),
                        tail=model.LinearTail(channel, ac.get(code, ac.get(str(code)))),
                        zero_start_ui=r.get("zero_start_ui"), ref_window_ui=r.get("ref_window_ui"))
    return R, sl, pi, saved["data_centre_tau_ps"], saved


def inl_ps(table):
    u = unwrap_phases(table)
    dev = u - np.arange(64) * LSB_PS
    return dev - dev.mean()


TABLES = model.PI_TABLES + model.PI_ODD_TABLES


def scaled(pi, s):
    """pi's tables (two, or the four nets' where it holds them) with each one's deviation from
    the straight line (mean removed) scaled by s."""
    out = dict(pi)
    for k in TABLES:
        if pi.get(k) is None:
            continue
        u = unwrap_phases(pi[k])
        line = np.arange(64) * LSB_PS
        dev = u - line
        m = dev.mean()
        out[k] = list(np.mod(line + m + s * (dev - m), 125.0))
    return out


def lock(R, sl, pi, params, centre, seed=1, rj=0.3, skew=model.SKEW_RESET):
    """As model.link (model.lock_runs on the lane of pi's tables, at skew trim code `skew`): per
    ppm sign (the worst lock time over the starts, that start, its run)."""
    got = model.lock_runs(model.lock_lane(R, pi, sl, rj), params, centre, skew_code=skew,
                          seed=seed)
    return {ppm: (got[f"cdr_lock_us_{tag}"], got["traces"][ppm]["start_code"], got["traces"][ppm])
            for ppm, tag in ((300.0, "p300"), (-300.0, "m300"))}


def profile(run, inl, from_word=1000):
    """The error's mean at each code modulo 16 from from_word on (UI), the rest's rms and peak,
    and the largest |error| there."""
    e = np.asarray(run["err_ui"])[from_word:]
    c = np.asarray(run["codes"])[from_word:] % 16
    prof = np.array([e[c == k].mean() if np.any(c == k) else np.nan for k in range(16)])
    rest = e - prof[c]
    return {"follow_min": float(np.nanmin(prof)), "follow_max": float(np.nanmax(prof)),
            "corr_inl": float(np.corrcoef(prof, inl[:16])[0, 1]),
            "rest_rms": float(rest.std()), "rest_peak": float(np.abs(rest).max()),
            "peak": float(np.abs(e).max()), "prof": prof.tolist()}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", required=True, help="the saved run's folder (benches/model.py --dir)")
    ap.add_argument("--profile", action="store_true", help="print the error's mean at each code")
    ap.add_argument("variants", nargs="*")
    args = ap.parse_args(argv)
    R, sl, pi0, centre, _ = replay(args.corner, args.dir)
    base = model.read_cdr_defaults()
    for v in args.variants or [""]:
        params, pi, seed, rj, skew = dict(base), pi0, 1, 0.3, model.SKEW_RESET
        for part in filter(None, v.split(",")):
            k, _, x = part.partition("=")
            if k == "inl":
                pi = scaled(pi, float(x))
            elif k == "pi":
                pi = json.loads(pathlib.Path(x).read_text())
                model.lane_tables(pi)          # two or four 64-code tables, or it fails here
            elif k == "skew":
                skew = int(x)
            elif k in PARAM:
                params[PARAM[k]] = int(x)
            elif k == "seed":
                seed = int(x)
            elif k == "rj":
                rj = float(x)
            else:
                raise SystemExit(f"unknown setting {part!r}")
        inl = inl_ps(pi["ckd_phase_ps"])
        res = lock(R, sl, pi, params, centre, seed=seed, rj=rj, skew=skew)
        nets = "four nets" if pi.get("ckd_b_phase_ps") is not None else "two nets"
        line = [f"{args.corner} [{v or 'as run'}] ({nets}, skew code {skew}) ckd's INL "
                f"{np.abs(inl).max():.2f} ps:"]
        for ppm in (300.0, -300.0):
            t, s, run = res[ppm]
            p = profile(run, inl)
            line.append(f"{ppm:+.0f} ppm {t:.3f} us (from code {s}; after 2 us: follows the code "
                        f"{p['follow_min']:+.3f}..{p['follow_max']:+.3f} UI, corr with INL "
                        f"{p['corr_inl']:.2f}, rest {p['rest_rms']:.3f} rms / {p['rest_peak']:.3f} "
                        f"peak, |err| up to {p['peak']:.3f} UI)")
            if args.profile:
                line.append("  mean error by code mod 16 (UI): "
                            + " ".join(f"{x:+.3f}" for x in p["prof"]))
        if args.profile:
            line.append("  INL by code mod 16 (UI):        "
                        + " ".join(f"{x / model.UI_PS:+.3f}" for x in inl[:16]))
        print("\n  ".join(line), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
