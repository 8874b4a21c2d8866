#!/usr/bin/env python3
"""Bench `ctle`: the equaliser (front end) at one corner, schematic (ngspice).

Prints, as `name = number` lines:
  peaking_db            the specification's ctle.peaking_db: front end at boost code 3 (both
                        stages), loaded as in the lane, driven from 50 Ohm a side through the
                        150 fF pads, 20 log10(|H(8 GHz)| / |H(DC)|)
  peaking_code0_db .. peaking_code3_db   the same at every code
  f_peak_code0_ghz .. f_peak_code3_ghz   the frequency of the response's peak at each code
  dc_gain_code0_db .. dc_gain_code3_db   low-frequency gain from the pads at each code
  frontend_offset_mv    the specification's ctle.frontend_offset_mv: the front end's output offset
                        (raw: trim code 32, boost code 0) over the 20-sample mismatch run (sample k
                        = die k of the draw table, kascaderx/mismatch.py), largest magnitude
  frontend_offset_sigma_mv, frontend_offset_mean_mv   its sample standard deviation and mean
  frontend_offset_trimmed_mv  the specification's ctle.frontend_offset_trimmed_mv: the output at the
                        code the calibration rule finds (each decision the sign of the output),
                        boost code 0, largest magnitude over the same 20 samples
  frontend_cal_timeouts  how many of the 20 samples' calibrations timed out
  frontend_trim_step_mv  the trim's largest adjacent step, no mismatch, boost code 0
  frontend_trim_range_mv the trim's smaller reach from code 32 (to code 0 or to code 63), likewise
  frontend_trim_step_codeB_mv, frontend_trim_range_codeB_mv   the same at every boost code B
  frontend_cm_v          the output common mode, no mismatch, boost code 0, trim code 32
  headroom_least_mv      the least saturation margin (vds - vdsat) of every tail and signal pair of
                        the front end (level shifter, trim unit sources, both stages and their
                        negative-capacitance pairs) over a dc sweep of the transmitter's
                        open-circuit differential from -600 to +600 mV (600 mVppd into the
                        matched load, the full swing) at any boost code; a negative margin is
                        a device out of saturation (the least device and where are printed)
  headroom_least_tail_mv, headroom_least_pair_mv   the same for the tails and for the pairs
  headroom_rest_tail_mv, headroom_rest_pair_mv     the least margin at zero input
  headroom_least_switch_mv  the trim's steering switches (in triode by design; reported only)
  headroom_least_codeB_mv, fullswing_gain_ratio_codeB   at boost code B: the least margin, and
                        the gain at full swing ((out(+end) - out(-end)) over the pads' span) over
                        the small-signal gain at zero
  headroom_pad_reach_mv  the pads' differential at the sweep's end (the termination's 50 Ohm a
                        side times rfac against the source's 50 Ohm)
                        (a comment line names the device, the boost code and the pads'
                        differential where headroom_least_mv falls)
  bias_ls_pole_ghz      the pole of the level shifter's bias node ib_ls (its tails' and the
                        trim's gates on the diode's conductance), from the node's impedance in an
                        ac sweep with the front end at rest, boost code 0 (frontend_meas.bias_pole)
  bias_ls_r_ohm, bias_ls_c_ff, bias_ls_tau_ui   that node's dc resistance, the capacitance the
                        pole implies, and its time constant in unit intervals
  cpu_peaking_s, cpu_offset_s, cpu_trim_s, cpu_headroom_s, cpu_bias_pole_s   ngspice's CPU time of
                        each part
How each is simulated: kascaderx/frontend_meas.py. Exits non-zero when a run fails or a figure
cannot be made. Under signoff it reads signoff's header and netlist; outside it:
    build/venv/bin/python benches/ctle.py --corner tt [--dir build/ctle/bench_tt]
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kascaderx import frontend_meas as fm  # noqa: E402
from kascaderx import runenv  # noqa: E402
from kascaderx.measure import MeasureError  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="corner for a run outside signoff")
    ap.add_argument("--dir", help="run folder for a run outside signoff")
    args = ap.parse_args(argv)
    run = runenv.bench_run(args.corner, args.dir or ROOT / "build" / "ctle" / f"bench_{args.corner}",
                           cells=fm.CELLS)
    folder = run.folder / "ctle"
    fig = {}
    for code in (0, 1, 2, 3):
        r = fm.peaking(run, folder, code)
        fig[f"peaking_code{code}_db"] = r["peaking_db"]
        fig[f"f_peak_code{code}_ghz"] = r["f_peak_ghz"]
        fig[f"dc_gain_code{code}_db"] = r["dc_gain_db"]
    fig["peaking_db"] = fig["peaking_code3_db"]
    fig["cpu_peaking_s"] = fm.cpu_children()
    off = fm.offset_mismatch(run, folder / "mismatch", seeds=fm.SAMPLES)
    fig["frontend_offset_mv"] = off["worst_mv"]
    fig["frontend_offset_sigma_mv"] = off["sigma_mv"]
    fig["frontend_offset_mean_mv"] = off["mean_mv"]
    fig["frontend_offset_trimmed_mv"] = off["trimmed_worst_mv"]
    fig["frontend_cal_timeouts"] = off["timeouts"]
    fig["cpu_offset_s"] = off["cpu_s"]
    sweep = fm.trim_sweep(run, folder / "trim", boosts=(0, 1, 2, 3))
    for code in (0, 1, 2, 3):
        fig[f"frontend_trim_step_code{code}_mv"] = sweep[code]["step_mv"]
        fig[f"frontend_trim_range_code{code}_mv"] = sweep[code]["range_mv"]
    fig["frontend_trim_step_mv"] = sweep[0]["step_mv"]
    fig["frontend_trim_range_mv"] = sweep[0]["range_mv"]
    fig["frontend_cm_v"] = sweep[0]["cm_v"]
    fig["cpu_trim_s"] = sweep["cpu_s"]
    c0 = fm.cpu_children()
    devs = fm.headroom_devices()
    hr = {code: fm.headroom(run, folder / "headroom", code, devs) for code in (0, 1, 2, 3)}
    for role in ("tail", "pair", "switch"):
        fig[f"headroom_least_{role}_mv"] = min(h[f"least_{role}_mv"] for h in hr.values())
    for role in ("tail", "pair"):
        fig[f"headroom_rest_{role}_mv"] = min(h[f"rest_{role}_mv"] for h in hr.values())
    fig["headroom_least_mv"] = min(h["least_mv"] for h in hr.values())
    for code, h in hr.items():
        fig[f"headroom_least_code{code}_mv"] = h["least_mv"]
        fig[f"fullswing_gain_ratio_code{code}"] = h["gain_ratio"]
    fig["headroom_pad_reach_mv"] = hr[0]["pad_reach_mv"]
    worst = fm.headroom_worst(hr)
    fig["cpu_headroom_s"] = fm.cpu_children() - c0
    c0 = fm.cpu_children()
    bp = fm.bias_pole(run, folder / "bias_pole", 0)
    fig["bias_ls_pole_ghz"] = bp["pole_ghz"]
    fig["bias_ls_r_ohm"] = bp["r_ohm"]
    fig["bias_ls_c_ff"] = bp["c_ff"]
    fig["bias_ls_tau_ui"] = bp["tau_ui"]
    fig["cpu_bias_pole_s"] = fm.cpu_children() - c0
    # the samples, for the record (not figures)
    for k, (raw, trimmed, code, to) in enumerate(zip(off["offsets_mv"], off["trimmed_mv"],
                                                    off["codes"], off["timed_out"]), start=1):
        print(f"# die {k}: raw {raw:+.2f} mV, code {code}, trimmed {trimmed:+.2f} mV"
              + (" (timed out)" if to else ""))
    for code in (0, 1, 2, 3):
        s = sweep[code]
        print(f"# boost {code}: trim step {s['step_mv']:.3f} mV (smallest {s['min_step_mv']:.3f}), "
              f"reach {s['reach_down_mv']:.1f} mV (code 0) / {s['reach_up_mv']:.1f} mV (code 63), "
              f"{'monotonic' if s['monotonic'] else 'NOT monotonic'}")
    for code, h in hr.items():
        print(f"# headroom, boost {code}: least {h['least_mv']:+.1f} mV ({h['least_device']}, pads "
              f"{h['least_pad_mv']:+.0f} mV); tails {h['least_tail_mv']:+.1f} mV ({h['least_tail_device']}), "
              f"pairs {h['least_pair_mv']:+.1f} mV ({h['least_pair_device']}); at rest tails "
              f"{h['rest_tail_mv']:+.1f}, pairs {h['rest_pair_mv']:+.1f} mV; gain small {h['gain_small']:.3f}, "
              f"full swing {h['gain_full']:.3f}")
    print(f"# headroom_least_mv: {worst[0]:+.1f} mV, {worst[1]} at boost code {worst[2]}, "
          f"pads {worst[3]:+.0f} mV")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("ctle", main))
