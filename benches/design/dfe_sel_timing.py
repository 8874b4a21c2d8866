"""Design bench of the DFE's selection timing (schematic): the two halves of the speculative data
path as levels/rx_lane.sp wires them, each half's +h and -h slicers (cells/slicer.sp) on one data
clock, its dfe_sel (cells/dfe_sel.sp) choosing by the other half's selected decision, and the
half's demultiplexer (levels/demux_1to4.sp: demux_1to4 on ckd for the even half, demux_1to4_do
on ckd_b for the odd one), ck2g from the chain of four div2 on ckd, the clocks from clk_buf
cells driven by 15 ps-edge sources through 100 Ohm with 3 fF of wire each.

The slicers' thresholds stand apart by their trims (no DAC is needed to time the path; the
threshold DAC, where the cell has one, at code 0): the +h slicers (de, do) at trim code HI, the
-h slicers (ne, no) at code LO, about +42 and -43 mV at every corner (the slicer's figures). The input net is driven from 1 kOhm with 5 fF a side at a
0.5 V common mode, each bit's level held from a quarter period before its sampling clock's rise
to a quarter period after (10 ps edges), the levels a seeded random choice of -120, -10, +10
and +120 mV: a +-10 mV bit lies between the two thresholds, so its decision is the selected
slicer's, 0 after a 1 and 1 after a 0 (the selection shows in the streams); +-120 mV bits agree
on both. bias_gen's slicer legs feed the four slicers, one each (their design load).

The deck checks that the eight streams carry the expected selected decisions (each bit's
decision by the slicer that the previous selected decision picks) in order at one alignment,
and prints, read at vdd/2 over the run from T0 (ps):
  tcq       the slicers' clock-to-output: own data clock's rise to q_n's crossing (max, min),
            of the +h and -h slicers of both halves;
  tsel_d    dfe_sel's data path: q_n's crossing to q's that follows it within 80 ps where s
            did not cross in that time (max, min);
  tsel_s    dfe_sel's select path: s's crossing to q's within 80 ps where neither q_n crossed;
  t_valid   clock's rise to q's last crossing before the capture (max: the start of the valid
            window) and to its first crossing after it (min: the end);
  capture   the shift register's first flip-flop's clock (the demultiplexer's ckb) rising,
            from the data clock's rise (mean);
  setup / hold  of that flip-flop's input (the selected output) against ckb, least over the run
            (kascaderx/measure.py setup_hold), for each half;
and the flip-flop's own need at that corner (rows of cells/dff.sp flip-flops, each on its own
inv_3n4p clock inverter, each with its data rising or falling a set time before the rise, or
after it: the least set-up and hold at which it still takes the new value, or keeps the old,
2 ps apart, the worse of the two directions).

    python benches/design/dfe_sel_timing.py CORNER [skew=PS] [en=0]
skew=PS delays ckd_b's source by PS ps (negative: earlier), the die's spacing error between the
data clocks; en=0 runs with dfe_en low (the +h slicers' decisions pass).
Work folder build/design/dfe_sel_timing/CORNER[_sPS][_en0]. Exit status 1 where a stream bit is
wrong or a margin is not timed."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kascaderx import measure, runenv  # noqa: E402

args = sys.argv[1:]
SKEW = 0.0
EN = 1
for a in list(args):
    if a.startswith("skew="):
        SKEW = float(a.split("=", 1)[1]) * 1e-12
        args.remove(a)
    elif a == "en=0":
        EN = 0
        args.remove(a)
corner = args[0] if args else "tt"
TAG = corner + (f"_s{SKEW * 1e12:g}" if SKEW else "") + ("_en0" if not EN else "")
WORK = ROOT / "build" / "design" / "dfe_sel_timing" / TAG
run = runenv.standalone(corner, WORK, cells=["slicer", "dfe_sel", "clk_buf", "dff", "div2",
                                             "inv_3n4p", "inv_2n3p", "ckbuf_inv3", "bias_gen"])
vdd = run.vdd
PER = 125e-12
UI = PER / 2
HI, LO = 63, 0
T0 = 1.0e-9
NB = 160                                    # bits from T0
rng = np.random.default_rng(11)
LEVELS_MV = np.array([-120.0, -10.0, 10.0, 120.0])
lev = LEVELS_MV[rng.integers(0, 4, NB)]
TH_P, TH_N = 42.0, -43.0                    # the trims' thresholds (mV), for the expected bits

# expected selected decisions: with dfe_en, bit n's decision is the +h slicer's after a 1 and
# the -h slicer's after a 0; the first bit's predecessor is taken as 0 and the bits before the
# comparison window (below) hold no weight, since the +-120 mV bits reset the chain
exp = np.zeros(NB, dtype=int)
prev = 0
for n, v in enumerate(lev):
    th = TH_P if (prev or not EN) else TH_N
    exp[n] = int(v > th)
    prev = exp[n]


def pwl(vals_mv, cm, sign):
    pts = [(0.0, cm)]
    last = cm
    for n, v in enumerate(vals_mv):
        # bit n is sampled by ckd (n even) or ckd_b (n odd) at T0 + n UI; its level changes a
        # quarter period earlier
        t = T0 + n * UI - UI / 2
        val = cm + sign * v * 1e-3 / 2
        if val != last:
            pts += [(t, last), (t + 10e-12, val)]
            last = val
    return " ".join(f"{t:.5e} {v:.5f}" for t, v in pts)


src = [f"Vsp sp 0 PWL({pwl(lev, 0.5, +1)})", f"Vsn sn 0 PWL({pwl(lev, 0.5, -1)})",
       "Rsp sp slc_p 1k", "Rsn sn slc_n 1k", "Csp slc_p 0 5f", "Csn slc_n 0 5f"]
for name, ph in (("ckd", 0.0), ("ckd_b", 180.0)):
    delay = T0 + PER * ph / 360 - 7.5e-12 - 7 * PER + (SKEW if name == "ckd_b" else 0.0)
    src.append(f"V{name} {name}_s 0 PULSE(0 {{vdd}} {delay:.5e} 15p 15p {PER / 2 - 15e-12:.5e} {PER:.5e})")
    src.append(f"R{name} {name}_s {name}_r 100")
    src.append(f"X{name} {name}_r {name} vdd 0 clk_buf")
    src.append(f"C{name} {name} 0 3f")
src += ["Xv1 ckd c4 c4b vdd 0 div2", "Xv2 c4 ck2g c2b vdd 0 div2", "Xv3 ck2g c1 c1b vdd 0 div2",
        "Xv4 c1 ck500m c5b vdd 0 div2", "Cc4 c4 0 0.5f", "Cc2 ck2g 0 4.5f", "Cc1 c1 0 0.5f",
        "Cc5 ck500m 0 2f", "Cc4b c4b 0 0.15f", "Cc2b c2b 0 0.15f", "Cc1b c1b 0 0.15f",
        "Cc5b c5b 0 0.15f"]
# bias and static codes, each code through 1 kOhm (the logic's drive)
src += ["Iref vdd iref DC 20u", "Rref vdd iref 1meg",
        "Xbias iref ib_ls ib_eq1 ib_eq2 ib_sde ib_sdo ib_see ib_seo ib_sdf ib_pid ib_pie vdd 0 bias_gen",
        *(f"Rb_{n} {n} 0 10k" for n in ("ib_ls", "ib_eq1", "ib_eq2", "ib_pid", "ib_pie")),
        *[f"Cw_ib_s{n} ib_s{n} 0 3.5f" for n in ("de", "do", "ee", "eo", "df")],
        "Nd_sdf ib_sdf ib_sdf 0 0 nmos_lvt l=20n nfin=2",
        "Vhi hi_s 0 {vdd}", "Rhi hi_s hi 1k", "Vlo lo_s 0 0", "Rlo lo_s lo 1k",
        f"Ven en_s 0 {'{vdd}' if EN else 0}", "Ren en_s dfe_en 1k", "Cw_en dfe_en 0 2f"]


def trim(code):
    return " ".join("hi" if (code >> k) & 1 else "lo" for k in range(6))


# the slicer's threshold DAC ports (h_0 .. h_5 hs, after t_5), where the cell has them: code 0
SLICER_PORTS = next(ln.split()[2:] for ln in (ROOT / "cells" / "slicer.sp").read_text().splitlines()
                    if ln.startswith(".subckt slicer "))
DAC = " lo lo lo lo lo lo lo" if "hs" in SLICER_PORTS else ""
SLICERS = (("de", "ckd", HI), ("ne", "ckd", LO), ("do", "ckd_b", HI), ("no", "ckd_b", LO))
# one of bias_gen's four first-mode slicer legs each (this deck carries no dfe_bias)
LEG = {"de": "ib_sde", "ne": "ib_see", "do": "ib_sdo", "no": "ib_seo"}
for s, ck, code in SLICERS:
    src.append(f"Xs{s} slc_p slc_n {ck} lo {trim(code)}{DAC} q{s} q{s}_n {LEG[s]} vdd 0 slicer")
    src.append(f"Cw_q{s} q{s} 0 0.2f")
    src.append(f"Cw_q{s}_n q{s}_n 0 0.5f")
src += ["Xsle qde_n qne_n sel_o dfe_en sel_e vdd 0 dfe_sel",
        "Xslo qdo_n qno_n sel_e dfe_en sel_o vdd 0 dfe_sel",
        "Cw_sel_e sel_e 0 1.2f", "Cw_sel_o sel_o 0 1.2f",
        "Xdde sel_e ckd ckd ck2g d0 d2 d4 d6 vdd 0 demux_1to4",
        "Xddo sel_o ckd_b ckd ck2g d1 d3 d5 d7 vdd 0 demux_1to4_do",
        *(f"Cl{k} d{k} 0 1f" for k in range(8))]

# the flip-flop's own set-up and hold: flip-flops whose data step at dt before the clock's rise
# (set-up rows, dt -20..30 ps of the source, negative: after it) or at dt after it (hold rows,
# dt -10..20 ps, negative: before the rise), each row once rising (0 -> 1) and once falling
# (1 -> 0), so each flop sees one step at one offset; each flop's clock from its own inv_3n4p
# (as the demultiplexer's ckb) loaded with 1 fF more (about three more flip-flops' clock pins,
# as ckb carries four), all inverters on one 10 ps-edge source through 100 Ohm
FF_T = T0 + 4 * PER
SU = list(range(-20, 31, 2))
HO = list(range(-10, 21, 2))
ROWS = (("sr", SU, +1), ("sf", SU, -1), ("hr", HO, +1), ("hf", HO, -1))
src += [f"Vckf ckf_s 0 PULSE({{vdd}} 0 {FF_T - 5e-12 - PER:.5e} 10p 10p {PER / 2 - 10e-12:.5e} {PER:.5e})",
        "Rckf ckf_s ckf 100"]
for row, ks, sense in ROWS:
    for k in ks:
        tag = f"{row}{k + 30}"
        t = FF_T - k * 1e-12 if row[0] == "s" else FF_T + k * 1e-12
        a, b = ("0", "{vdd}") if sense > 0 else ("{vdd}", "0")
        src += [f"Xi{tag} ckf ckb{tag} vdd 0 inv_3n4p", f"Cck{tag} ckb{tag} 0 1.15f",
                f"V{tag} d{tag}_s 0 PWL(0 {a} {t - 5e-12:.5e} {a} {t + 5e-12:.5e} {b})",
                f"R{tag} d{tag}_s d{tag} 100",
                f"X{tag} d{tag} ckb{tag} q{tag} vdd 0 dff", f"Cq{tag} q{tag} 0 0.5f"]

TSTOP = T0 + NB * UI + 4 * PER
probes = (["v(ckd)", "v(ckd_b)", "v(ck2g)", "v(xdde.ckb)", "v(xddo.ckb)", "v(sel_e)", "v(sel_o)"]
          + [f"v(q{s}_n)" for s, _, _ in SLICERS] + [f"v(d{k})" for k in range(8)])
ffprobes = [f"v(ckbsr{SU[0] + 30})"] + [f"v(q{row}{k + 30})" for row, ks, _ in ROWS for k in ks]
deck = "\n".join([
    f"* dfe_sel timing, corner {corner}, ckd_b skew {SKEW * 1e12:+g} ps, dfe_en {EN}",
    runenv.include(run.header), runenv.include(run.netlist),
    runenv.include(ROOT / "levels" / "demux_1to4.sp"), runenv.wsens_param(run),
    ".option rshunt=1e9 itl1=500 abstol=1e-10 vntol=1e-5",
    "Vdd vdd 0 {vdd}", *src,
    ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
    f"tran 1p {TSTOP:.5e} 0 1p",
    f"wrdata {runenv.spice_path(WORK / 'w.txt')} {' '.join(probes)}",
    f"wrdata {runenv.spice_path(WORK / 'ff.txt')} {' '.join(ffprobes)}",
    "quit", ".endc", ".end"]) + "\n"
(WORK / "tb.sp").write_text(deck)
runenv.ngspice(WORK / "tb.sp", run, WORK / "tb.log")
t, w = measure.read_wrdata(WORK / "w.txt", probes)
ps = lambda x: f"{x * 1e12:.1f}"
fails = []

# 1. the streams against the expected selected decisions
edges = measure.crossings(t, w["v(ck2g)"], vdd / 2, -1)
rd = measure.sample_streams(t, [w[f"v(d{k})"] for k in range(8)], edges, vdd)
skip = 8 * int(np.count_nonzero(edges[1:] - 12e-12 < T0 + 24 * UI))
lag, err, n = measure.align(rd, exp, skip, 64, max_lag=60)
print(f"corner {corner}, ckd_b skew {SKEW * 1e12:+g} ps, dfe_en {EN}")
between = int(np.count_nonzero(np.abs(lev) < 50))
print(f"streams: lag {lag} bits, {err} errors in {n} bits ({between} of the {NB} bits between the thresholds)")
if err or n == 0:
    fails.append(f"{err} stream errors in {n} bits")

win = t >= T0 + 8 * UI
tw = t[win]
cross = lambda name: np.sort(np.concatenate([measure.crossings(tw, w[name][win], vdd / 2, d) for d in (+1, -1)]))
ck = {"ckd": measure.crossings(tw, w["v(ckd)"][win], vdd / 2, +1),
      "ckd_b": measure.crossings(tw, w["v(ckd_b)"][win], vdd / 2, +1)}


def after(edges_, xs, limit):
    """For each crossing in xs, its delay from the latest edge before it, where under limit."""
    k = np.searchsorted(edges_, xs, side="right") - 1
    ok = k >= 0
    d = xs[ok] - edges_[k[ok]]
    return d[d < limit]


tcq = np.concatenate([after(ck[c], cross(f"v(q{s}_n)"), UI) for s, c, _ in SLICERS])
a, z = measure.span(tcq)
print(f"tcq  slicer clock rise to q_n (ps): min {ps(a)} max {ps(z)} over {tcq.size} changes")


def follow(src_x, out_x, other_x, limit=80e-12):
    """Delays from each crossing of src_x to the first crossing of out_x after it, within
    limit, where no crossing of other_x falls between."""
    out = []
    for x in src_x:
        j = np.searchsorted(out_x, x, side="right")
        if j >= out_x.size or out_x[j] - x > limit:
            continue
        if other_x.size and np.any((other_x > x - 1e-15) & (other_x < out_x[j]) & (other_x != x)):
            continue
        out.append(out_x[j] - x)
    return np.array(out)


rows = []
for half, sel, (pa, pb), s_net, ckn, ckb in (
        ("even", "sel_e", ("de", "ne"), "sel_o", "ckd", "xdde.ckb"),
        ("odd", "sel_o", ("do", "no"), "sel_e", "ckd_b", "xddo.ckb")):
    q = cross(f"v({sel})")
    qa, qb, s_ = cross(f"v(q{pa}_n)"), cross(f"v(q{pb}_n)"), cross(f"v({s_net})")
    d_path = np.concatenate([follow(qa, q, s_), follow(qb, q, s_)])
    s_path = follow(s_, q, np.concatenate([qa, qb]))
    cap = measure.crossings(tw, w[f"v({ckb})"][win], vdd / 2, +1)
    k = np.searchsorted(ck[ckn], cap, side="right") - 1
    cap_d = cap[k >= 0] - ck[ckn][k[k >= 0]]
    su, ho = measure.setup_hold(tw, w[f"v({ckb})"][win], w[f"v({sel})"][win], vdd)
    # the valid window from the clock's rise: the last crossing of q before each capture and the
    # first after it, each from the data clock's rise before that capture
    kk = np.searchsorted(ck[ckn], cap, side="right") - 1
    good = kk >= 0
    start = (cap[good] - ck[ckn][kk[good]])
    rows.append((half, d_path, s_path, cap_d, su, ho, start))
    if d_path.size == 0 or s_path.size == 0 or su.size == 0 or ho.size == 0:
        fails.append(f"{half}: a path or margin was not timed")
        continue
    print(f"{half} half ({pa}/{pb} on {ckn}, s from {s_net}):")
    print(f"  tsel_d q_n to q (ps): min {ps(d_path.min())} max {ps(d_path.max())} over {d_path.size}")
    print(f"  tsel_s s to q (ps): min {ps(s_path.min())} max {ps(s_path.max())} over {s_path.size}")
    print(f"  capture: ckb rise {ps(np.mean(cap_d))} ps after {ckn}'s rise (min {ps(cap_d.min())} max {ps(cap_d.max())})")
    print(f"  window: q settles {ps(np.mean(cap_d) - su.min())} ps after {ckn}'s rise at the latest, "
          f"holds to {ps(np.mean(cap_d) + ho.min())} ps at the earliest")
    print(f"  setup {ps(su.min())} hold {ps(ho.min())} (least over {su.size} / {ho.size} edges)")

# 3. the flip-flop's own need
tf, wf = measure.read_wrdata(WORK / "ff.txt", ffprobes)
rise = measure.crossings(tf, wf[f"v(ckbsr{SU[0] + 30})"], vdd / 2, +1)
edge = rise[np.argmin(np.abs(rise - (FF_T + 20e-12)))]
read_at = edge + 0.45 * PER
i = int(np.searchsorted(tf, read_at))
off = (edge - FF_T) * 1e12       # the measured edge against the source's nominal instant (ps)
need = {}
for row, ks, sense in ROWS:
    high = [k for k in ks if wf[f"v(q{row}{k + 30})"][i] > vdd / 2]
    # set-up rows: the flop took the new value (high after a rise); hold rows: it kept the old
    ok = [k for k in ks if (k in high) == ((sense > 0) == (row[0] == "s"))]
    good = [k for k in ok if all(j in ok for j in ks if j >= k)]
    if not good or good[0] == ks[0]:
        fails.append(f"the flip-flop's {row} row found no edge of its need inside its range")
        continue
    need[row] = good[0] + off if row[0] == "s" else good[0] - off
if len(need) == 4:
    su_need = max(need["sr"], need["sf"])
    ho_need = max(need["hr"], need["hf"])
    print(f"flip-flop need (cells/dff.sp on an inv_3n4p clock, data 10 ps edges, at vdd/2, steps "
          f"of 2 ps): set-up {su_need:.1f} ps (rising data {need['sr']:.1f}, falling "
          f"{need['sf']:.1f}), hold {ho_need:.1f} ps (rising {need['hr']:.1f}, falling {need['hf']:.1f})")
    for half, d_path, s_path, cap_d, su, ho, _ in rows:
        if su.size and ho.size:
            print(f"  {half}: set-up slack {ps(su.min() - su_need * 1e-12)}, hold slack "
                  f"{ps(ho.min() - ho_need * 1e-12)} ps")
if fails:
    sys.exit("FAIL: " + "; ".join(fails))
print("streams in order and every margin timed")
