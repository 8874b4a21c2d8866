"""Bench `pi`: the interpolators at one corner, all 64 codes, each settled, both slices loaded with
their next stage (the specification's section 2, "Loads"): each output through its clk_buf to one
slicer's clock pin and to the demultiplexers' clock-pin gates on that net, ckd also to the div2
chain, with the wires of rx_clocks; the decks are kascaderx/pi_meas.py's (load "next"). A check
at four codes against the lane's whole load is printed with the figures.

Prints, as `name = number`:
  step_ps, inl_ps              section 4 of the specification on ckd (the data slice's clk_buf
                               output): largest adjacent step with the wrap 63 -> 0, INL against
                               125/64 ps a code with the mean removed
  edge_spacing_min_ps, _max_ps cke's phase less ckd's at each code (31.25 ps wanted)
  code_change_peak_ps          worst over the 64 code changes n-1 -> n (63 -> 0 included) and over
                               ckd, ckd_b, cke, cke_b: largest |phase - settled phase| of a rising
                               crossing after the change
  code_change_settle_ns        worst time from a code change to the crossing after which the phase
                               stays within 0.2 ps of its settled value
  settled_spread_max_ps        worst spread of the last three crossings (two periods) of a code on
                               ckd and cke: each code is settled when this is 0.1 ps or less
  phase_code0_ps               ckd's phase at code 0
  ckd_rise_ps, ckd_fall_ps, clk_buf_delay_ps, ck2g_period_ps   the clk_buf's and div2's figures
  window_periods_mean, _max    the codes' windows, in periods from the code change
  load_shift_max_ps            the load check: the largest |phase with the lane's whole load less
  load_shift_<net>_ps          the phase with the next-stage load| over codes 0, 1, 32 and 33 and
                               the four nets (per net: the signed value of largest magnitude)
  load_check_peak_diff_ps      the same for the code-change peak
  cpu_s, load_check_cpu_s      CPU seconds of the 64-code chains (retries included) and of the check
  skew_trim_range_ps           the edge clock's skew trim (cells/clk_trim.sp on cke_b, kascaderx/
  skew_trim_step_ps            skew_meas.py die_skew_table, matched): cke_b's phase less cke's at
  skew_trim_skew_ps            each of the 16 skew codes at interpolator code 8 on the light load,
  skew_trim_ckd_b_skew_ps      less at the reset code 8; range = code 15 less code 0, step the
  skew_trim_cpu_s              largest |difference| of adjacent codes; skew = cke_b less cke less
  skew_trim_codes_retried      62.5 ps at code 8 (ckd_b's against ckd beside it, not trimmed);
                               printed figures, no limits (the table with them)
  light_step_ps, light_inl_ps  only with --light: the link model's light run (pi_meas.light,
                               slicers and demultiplexers left out). Bench `model` runs it for the
                               model's interpolator table and bench `lane` with die 1's draws, and
                               no row reads it from this bench, so this bench leaves it out.

The load. The interpolator slice's next stage is its clk_buf; the clk_buf's next stage is every
gate on its clock net in the lane (levels/rx_lane.sp): one slicer's clock input, the first div2 on
ckd, and the demultiplexers' clock pins: the ckb inverter on ck, the cksb inverter and the ga
flip-flop on cks, the first ck2g buffer inverter on ck2g, each of those inverters driving the
gate fins that it drives in levels/demux_1to4.sp (pi_meas.DEMUX_PINS_SUBCKT). The slicer's clock
input is its clock-pin stand-in (pi_meas.slicer_clock_pins, generated from cells/slicer.sp): the
cell's seven devices on ck (clocked tail, precharge, equalisers) and the StrongARM core whose
nodes they drain and source (input pair at the fixed +150 mV, cross-coupled pairs), so that those
nodes precharge, discharge and regenerate as in the cell and the clock pin's charge with them;
the output inverters as their gate capacitance, the trim DAC's 64 units a side as their junction
and overlap capacitance on di_p and di_n, and the cell's bias diode and its decoupling capacitor,
so that each slicer's bias line is loaded as in the lane. What is left out (the latch, the trim current, the calibration switch) is not on the
clock, and loads only the slicer's decision. The demultiplexers' flip-flop chains likewise load
only the slicers' outputs, two stages away. The slicers alone on the clock nets (without the
demultiplexers' pins) put ckd 0.7 ps and ckd_b 0.3 ps early against the lane's load (tt, codes 8
and 9, a scratch run); the stand-in against the whole slicer cell moves the phases by 0.0008 ps at
most (tt, codes 8 to 11, a scratch run), and the bench's load check (load_check) runs codes 0, 1
and 32, 33 with the lane's whole load, the slicers and demultiplexers whole, at every corner and
prints how far the phases move (0.0008 / 0.0012 / 0.0006 ps at tt / ss / ff;
docs/notes/pi-bench-cost.md).

The clocks. The bench's four 8 GHz clocks have 15 ps linear edges, 0 to vdd, through 100 Ohm
(section 2), written as behavioural sources of time (pi_meas.clock_source "ramp"), which set no
simulator breakpoints: as PULSE sources their eight corners a period each cut the step to a
tenth, 681 time points a ns against 508 (tt, a scratch chain), and the phases' error against a
0.5 ps step varied from code to code by 0.19 ps (0.04 ps with the ramps; the ramps' error is
0.17 to 0.21 ps, nearly common to the codes, which the step and INL do not read). A stop source
(pi_meas.stop_source) gives the deck's script its stops (docs/notes/pi-stops-without-breakpoints.md).

The chains (pi_meas.measure): pi_meas.CHAINS (2) decks, run runenv.jobs() side by side (the split
does not follow KASCADERX_JOBS, so no figure does), each a contiguous run of codes,
starting from the DC operating point at the code before its first, which holds 800 ps. Each code
then holds until it is settled, as the deck's own .control script finds it (pi_meas.Until,
until_control): the transient stops at each period boundary, reads each clock net's last rising
crossing, and changes the code once the last three crossings of all four nets agree within
0.09 ps, 0.01 ps inside the bench's settled test (the last three crossings of ckd and cke within
0.1 ps), at least 3 and at most 12 periods after the change. A code not settled in its chain runs
again alone, from the code before it, for up to 24 periods (one retry); a code still not settled
fails the bench.

Cost (schematic, ngspice, KASCADERX_JOBS=2, on this 8-core machine shared with other runs;
`bench_cpu_s`, the CPU of the whole bench): 10.6 / 10.2 / 9.6 CPU minutes at tt / ss / ff (chains
501 / 456 / 480 s, load check 136 / 154 / 93 s; commit cd9486f's measurement code, 2026-12-21),
against 18.5 / 22.0 / 17.8 in the two-core sign-off run of d5c8c43 (chains 995 / 1149 / 911 s) with
the slicers whole and PULSE clocks; no code retried at any corner. Where it goes: 64 codes of five
to six periods on the deck's 666 transistors (the two slices alone are 406) at 508 time points a
simulated ns, and the load check's four codes on the lane's 1708. With the interpolator code
decoded in the logic (cells/pi_slice.sp: 101 devices a slice, its decoder gone) the chain deck has
545 transistors against 749 on commit dae3399 (each counted by flattening the deck), and the bench
took 324 / 310 CPU s at tt / ss (chains 249 / 248 s, load check 74 / 61 s; commit 9c5cf65) against
431 / 420 s (348 / 348, 83 / 72 s) for dae3399's bench run side by side with it, at the same 543.5
time points a simulated ns (docs/notes/lane-decoded-pi-code.md). What was measured, tried and
not taken (a larger step, raised-cosine edges, the load check in one chain, a tighter stop):
docs/notes/pi-bench-cost.md.

Run under signoff (`signoff sim signoff/kascaderx.toml pi --corner ss`) or alone:
    build/venv/bin/python benches/pi.py --corner ss [--dir build/pi/bench/ss] [--light]
"""

from __future__ import annotations

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kascaderx import pi_meas, runenv, skew_meas  # noqa: E402
from kascaderx.measure import MeasureError  # noqa: E402



def full_run(run, folder):
    return pi_meas.measure(run, folder, list(range(pi_meas.N_CODES)), "next", ("ckd", "cke"))


# The load check: these codes again with the lane's whole load, each chain from the DC operating
# point at the code before its first, as the two 64-code chains start (63 -> 0 and 31 -> 32 flip
# every bit: the largest code changes), so that phase, peak and settling compare window by window
# with the same history. (A chain 0, 1, 32, 33 at ss (commit f41aae9's bench) read 0.067 ps at 32
# and 0.010 ps at 33 after the 60.5 ps jump 1 -> 32, against 0.001 ps at 0 and 1: the settling
# left within the 0.1 ps test after a jump that the 64-code chains never make, not the load.)
LOAD_CHECK_CHAINS = ([0, 1], [32, 33])


def load_check(run, folder, table):
    """The codes of LOAD_CHECK_CHAINS with load "lane": per code and net the phase with the
    lane's load less the phase with the next-stage load (ps), the largest magnitude over them
    (and per net), the CPU seconds, and the lane-load table."""
    codes = [c for ch in LOAD_CHECK_CHAINS for c in ch]
    lane, cpu, retried, _ = pi_meas.measure(run, folder, codes, "lane", ("ckd", "cke"),
                                            chains_of=[list(ch) for ch in LOAD_CHECK_CHAINS])
    shift = pi_meas.phase_shift(lane, table, codes)
    out = {"load_shift_max_ps": max(abs(shift[c][n]) for c in codes for n in pi_meas.NETS)}
    for n in pi_meas.NETS:
        out[f"load_shift_{n}_ps"] = max((shift[c][n] for c in codes), key=abs)
    # the peaks compare where the lane chain comes to the code from the code before it, as the
    # 64-code chains do (63 -> 0, 0 -> 1, 32 -> 33; not 1 -> 32)
    same = [c for ch in LOAD_CHECK_CHAINS for i, c in enumerate(ch)
            if (ch[i - 1] if i else pi_meas.prev_code(ch[0])) == pi_meas.prev_code(c)]
    out["load_check_peak_diff_ps"] = max(abs(lane[c][n]["peak"] - table[c][n]["peak"])
                                         for c in same for n in pi_meas.NETS)
    return out, shift, cpu, retried, lane


def figures(table):
    ckd = [table[c]["ckd"]["phase"] for c in range(pi_meas.N_CODES)]
    cke = [table[c]["cke"]["phase"] for c in range(pi_meas.N_CODES)]
    step, inl, steps = pi_meas.step_inl(ckd)
    sp = pi_meas.spacing(ckd, cke)
    peak = max(table[c][n]["peak"] for c in table for n in pi_meas.NETS)
    settle = max(table[c][n]["settle"] for c in table for n in pi_meas.NETS)
    spread = max(table[c][n]["spread"] for c in table for n in ("ckd", "cke"))
    if not np.isfinite(settle):
        raise MeasureError("a code change did not settle within its window")
    worst = max(((c, n) for c in table for n in pi_meas.NETS), key=lambda k: table[k[0]][k[1]]["peak"])
    return {"step_ps": step, "inl_ps": inl, "edge_spacing_min_ps": float(np.min(sp)),
            "edge_spacing_max_ps": float(np.max(sp)), "code_change_peak_ps": peak,
            "code_change_settle_ns": settle, "settled_spread_max_ps": spread,
            "phase_code0_ps": ckd[0]}, ckd, cke, steps, worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--light", action="store_true",
                    help="also run the link model's light run (bench model runs it; off by default)")
    ap.add_argument("--dir", help="run folder for a run outside signoff (default build/pi/bench/CORNER)")
    args = ap.parse_args(argv)
    where = pathlib.Path(args.dir) if args.dir else ROOT / "build" / "pi" / "bench" / args.corner
    run = runenv.bench_run(args.corner, where.resolve())
    folder = pathlib.Path(run.folder) / "pi_bench"
    folder.mkdir(parents=True, exist_ok=True)
    table, cpu, retried, results = full_run(run, folder)
    fig, ckd, cke, steps, worst = figures(table)
    # the clock buffer's edges and delay, and the divider chain's period, over every chain
    # after its start (the figures of the clk_buf and div2 headers)
    t_from = pi_meas.T_START_PS * 1e-12
    rises, falls, delays, periods = [], [], [], []
    for _, t, w in results:
        r, f = pi_meas.edge_times(t, w["v(ckd)"], run.vdd, t_from)
        rises.append(r)
        falls.append(f)
        delays.append(pi_meas.delay_rising(t, w["v(xck.pid_p)"], w["v(ckd)"], run.vdd, t_from))
        tc = pi_meas.crossings(t, w["v(ck2g)"], run.vdd / 2, +1)
        tc = tc[tc >= t_from]
        if len(tc) < 3:
            raise MeasureError("ck2g toggles fewer than 3 times")
        periods.append(float(np.mean(np.diff(tc))) * 1e12)
    fig["ckd_rise_ps"] = float(np.mean(rises))
    fig["ckd_fall_ps"] = float(np.mean(falls))
    fig["clk_buf_delay_ps"] = float(np.mean(delays))
    fig["ck2g_period_ps"] = float(np.mean(periods))
    win = pi_meas.windows(results)
    fig["window_periods_mean"] = float(np.mean(list(win.values())))
    fig["window_periods_max"] = max(win.values())
    fig["cpu_s"] = cpu
    fig["codes_retried"] = len(retried)
    check, shift, check_cpu, check_retried, lane = load_check(run, folder / "lane_check", table)
    fig.update(check)
    fig["load_check_cpu_s"] = check_cpu
    fig["load_check_codes_retried"] = len(check_retried)
    skew = skew_meas.die_skew_table(run, folder / "skew")
    fig["skew_trim_range_ps"] = skew["range_ps"]
    fig["skew_trim_step_ps"] = skew["step_ps"]
    fig["skew_trim_skew_ps"] = skew["skew_ps"]
    fig["skew_trim_ckd_b_skew_ps"] = skew["ckd_b_skew_ps"]
    fig["skew_trim_cpu_s"] = skew["cpu_s"]
    fig["skew_trim_codes_retried"] = skew["codes_retried"]
    light = None
    if args.light:
        light = pi_meas.light(run, folder / "light")
        fig["light_step_ps"] = light["step_ps"]
        fig["light_inl_ps"] = light["inl_ps"]
        fig["light_cpu_s"] = light["cpu_s"]
    print(f"# pi bench, corner {run.corner}: phases in ps after the ck0 source's rising vdd/2 "
          "crossing, mod 125 (schematic)")
    print("# code  ckd      cke      spacing  step_to_next  spread  peak   settle_ns")
    for c in range(pi_meas.N_CODES):
        e = table[c]
        print(f"# {c:2d}  {ckd[c]:8.3f} {cke[c]:8.3f} {(cke[c] - ckd[c]) % 125:8.3f} "
              f"{steps[c]:8.3f}  {e['ckd']['spread']:6.3f} {e['ckd']['peak']:6.2f} "
              f"{e['ckd']['settle']:6.3f}")
    print(f"# worst code-change transient: code {worst[0]} (from {pi_meas.prev_code(worst[0])}) "
          f"on {worst[1]}; codes retried: {retried}")
    print("# windows in periods from each code change (code: periods): "
          + " ".join(f"{c}:{win[c]}" for c in sorted(win)))
    print("# load check: phase with the lane's whole load less the phase with the next-stage "
          "load, ps (code: ckd ckd_b cke cke_b; peak with lane, next)")
    for c in sorted(shift):
        print(f"#   {c:2d}: " + " ".join(f"{shift[c][n]:+.4f}" for n in pi_meas.NETS)
              + f"; {max(lane[c][n]['peak'] for n in pi_meas.NETS):.3f}, "
              f"{max(table[c][n]['peak'] for n in pi_meas.NETS):.3f}")
    print(f"# skew trim (light load, interpolator code {skew_meas.PI_CODE}): cke_b less cke at each "
          "skew code less at code 8, ps; cke_b's 10-90 % rise and fall in the code's window, ps")
    for c in range(len(skew["table_ps"])):
        r, f = skew["cke_b_edges_ps"][c]
        nxt = (f"{skew['table_ps'][c + 1] - skew['table_ps'][c]:+.3f}"
               if c + 1 < len(skew["table_ps"]) else "")
        print(f"#   {c:2d}: {skew['table_ps'][c]:+8.3f}  step to next {nxt:>7s}  rise {r:.2f} fall {f:.2f}")
    (folder / "pi_result.json").write_text(json.dumps(
        {"corner": run.corner, "figures": fig, "ckd_phase_ps": ckd, "cke_phase_ps": cke,
         "table": {str(c): table[c] for c in table}, "windows": {str(c): win[c] for c in win},
         "load_check": {"shift_ps": {str(c): shift[c] for c in shift},
                        "lane_table": {str(c): lane[c] for c in lane}},
         "skew_trim": skew, "light": light}, indent=1, default=float))
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("pi bench", main))
