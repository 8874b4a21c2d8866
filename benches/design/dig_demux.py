"""Design bench of the digital clock path: four 1:4 demultiplexers fed by CMOS-driven data that
changes 25 ps after each slicer clock rises (a seeded random pattern, one per slicer), their clocks
ckd, ckd_b, cke, cke_b from clk_buf cells driven by 15 ps-edge sources through 100 Ohm, and ck2g
from a chain of four div2 on ckd (or, with no third argument, from a source E ps after ckd's
source edge). Checks that all sixteen streams carry the bits in order: d_k bit 8n+k and e_k the
edge value between bits 8n+k and 8n+k+1, at one alignment. The chain's last stage drives ck500m
(the 500 MHz clock, rx_clocks' ck500m, with its 2 fF of wire).

It prints, from the schematic's waveform of this run:
  - the bit-order checks: the data streams' lag and bit errors, the edge streams' errors at the
    same lag (all, then by stream), and the mean supply power;
  - then the timing at the boundary to the synthesised logic, in ps (kascaderx/measure.py), the
    outputs over whole ck2g cycles from T0 (1 ns, when the data sources start) to the end of
    the run, the clocks over whole cycles of the whole run:
    tco, clock to output: from each falling vdd/2 crossing of ck2g (the output registers launch
    on it) to the vdd/2 crossing of an output in that ck2g cycle, min and max over d0..d7,
    e0..e7 and every crossing (with the outputs where they occur), then for d and e apart and
    for rising and falling outputs apart;
    td (with div): from each rising vdd/2 crossing of ck2g to the rising crossing of ck500m in
    that ck2g cycle, min and max, and the check that ck500m rises in exactly one ck2g cycle in
    four over the whole run (FAIL and exit status 1 otherwise);
    20-80 % rise and fall times (of vdd), min and max: ck2g, ck500m (with div) and the sixteen
    stream outputs pooled;
    the mean period of ck2g and of ck500m (with div), from their rising vdd/2 crossings.

  - then the set-up and hold of every flip-flop input of the four demultiplexers, read at vdd/2
    against its clock's rising crossings over the run from T0 (kascaderx/measure.py setup_hold):
    the flip-flops and their nets are read from levels/demux_1to4.sp itself, so that a change of
    the cells follows; the least set-up and hold of each register (shift register s, ga, gl,
    gl2, load register l, output register o) in each cell, then the least over the crossings
    from one clock to another (ga, gl, gl2 and the load register).

    python benches/design/dig_demux.py CORNER [E_PS] [div] [skew=PS] [remeasure]
`skew=PS` delays ckd_b's source (and the odd data slicer's data, which follows its clock) by PS
ps against the other three clocks' sources (negative: earlier).
`remeasure` reads the run folder's waveform (w.txt) again and simulates nothing.
The run exits with status 1 where a data or edge stream is out of order or a bit is wrong.
Work folder: build/design/dig_demux/CORNER_E[d][_sPS] (d with div, _sPS with a skew)."""
import pathlib, sys, numpy as np
ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kascaderx import runenv, measure
args = sys.argv[1:]
REMEASURE = 'remeasure' in args  # read the run folder's waveform again, no new simulation
args = [a for a in args if a != 'remeasure']
SKEW = 0.0  # ckd_b's source against the others' (s)
for a in [a for a in args if a.startswith('skew=')]:
    SKEW = float(a.split('=', 1)[1]) * 1e-12
args = [a for a in args if not a.startswith('skew=')]
corner = args[0] if len(args) > 0 else 'tt'
E = float(args[1]) * 1e-12 if len(args) > 1 else 40e-12
DIV = len(args) > 2
TAG = f"{corner}_{int(round(E*1e12))}" + ("d" if DIV else "") + (f"_s{SKEW*1e12:g}" if SKEW else "")
WORK = ROOT / 'build' / 'design' / 'dig_demux' / TAG
run = runenv.standalone(corner, WORK, cells=['clk_buf', 'dff', 'div2', 'inv_3n4p', 'inv_2n3p', 'ckbuf_inv3'])
rng = np.random.default_rng(3)
NB = 96
b = rng.integers(0, 2, NB); ev = rng.integers(0, 2, NB)
vdd = run.vdd
def pwl(times_vals):
    pts = []
    last = times_vals[0][1]
    pts.append((0, last))
    for t, v in times_vals:
        if v != last:
            pts.append((t, last)); pts.append((t + 10e-12, v)); last = v
    return " ".join(f"{t:.5e} {v*vdd:.4f}" for t, v in pts)
T0 = 1e-9
srcs = []
for name, bits, off in (("dde", b[0::2], 0), ("ddo", b[1::2], 62.5e-12 + SKEW), ("dee", ev[0::2], 31.25e-12), ("deo", ev[1::2], 93.75e-12)):
    tv = [(T0 + off + 125e-12 * k + 25e-12, int(x)) for k, x in enumerate(bits)]
    srcs.append(f"V{name} {name} 0 PWL({pwl(tv)})")
per = 125e-12
for name, ph in (("ckd", 0), ("cke", 90), ("ckd_b", 180), ("cke_b", 270)):
    srcs.append(f"V{name} {name}_s 0 PULSE(0 {{vdd}} {per*ph/360 + (SKEW if name == 'ckd_b' else 0):.4e} 15p 15p {per/2-15e-12:.4e} {per:.4e})")
    srcs.append(f"R{name} {name}_s {name}_r 100")
    srcs.append(f"X{name} {name}_r {name} vdd 0 clk_buf")
    srcs.append(f"C{name} {name} 0 3f")
if DIV:
    srcs += ["Xv1 ckd c4 c4b vdd 0 div2", "Xv2 c4 ck2g c2b vdd 0 div2", "Xv3 ck2g c1 c1b vdd 0 div2", "Xv4 c1 ck500m c5b vdd 0 div2",
             "Cc4 c4 0 0.5f", "Cc2 ck2g 0 4.5f", "Cc1 c1 0 0.5f", "Cc5 ck500m 0 2f", "Cc4b c4b 0 0.15f", "Cc2b c2b 0 0.15f", "Cc1b c1b 0 0.15f", "Cc5b c5b 0 0.15f"]
else:
    srcs.append(f"Vck2g ck2g_s 0 PULSE(0 {{vdd}} {E-7.5e-12:.4e} 15p 15p {250e-12-15e-12:.4e} 500e-12)")
    srcs.append("Rck2g ck2g_s ck2g 100")
# The four demultiplexers as levels/rx_lane.sp wires them: (instance, data, ck, cks, cell, outputs).
DEMUXES = (("xde", "dde", "ckd", "ckd", "demux_1to4", "d0 d2 d4 d6"),
           ("xdo", "ddo", "ckd_b", "ckd", "demux_1to4_do", "d1 d3 d5 d7"),
           ("xee", "dee", "cke", "ckd", "demux_1to4_late", "e0 e2 e4 e6"),
           ("xeo", "deo", "cke_b", "ckd", "demux_1to4_eo", "e1 e3 e5 e7"))


def level_flops(path=ROOT / 'levels' / 'demux_1to4.sp'):
    """{cell: (ports, [(flip-flop, data net, clock net, output net)])} of every subcircuit of the level file
    that holds dff instances, read from its X lines (continuation lines joined)."""
    lines = []
    for raw in pathlib.Path(path).read_text().splitlines():
        x = raw.strip()
        if x.startswith('+') and lines:
            lines[-1] += ' ' + x[1:]
        elif x and not x.startswith('*'):
            lines.append(x)
    out, cur = {}, None
    for x in lines:
        tok = x.split()
        if tok[0].lower() == '.subckt':
            cur = tok[1].lower()
            out[cur] = (tok[2:], [])
        elif tok[0].lower() == '.ends':
            cur = None
        elif cur and tok[0][0] in 'xX' and tok[-1].lower() == 'dff':
            if len(tok) != 7:
                sys.exit(f"FAIL: {path}: a dff line that is not 'X d ck q vdd vss dff': {x}")
            out[cur][1].append((tok[0].lower(), tok[1].lower(), tok[2].lower(), tok[3].lower()))
    return out


FLOPS = level_flops()
def flop_nets(inst, data, ck, cks, cell, outs):
    """[(register, flip-flop, data net, clock net, launching clock net)] of one instance, as the
    deck names its nets (a port by the deck's net, an internal net as inst.net); the register is
    the flip-flop's name less its digits (xs0 -> s, xgl2 -> gl2, xl3 -> l); the launching clock
    is the clock of the flip-flop whose output is the data net, or None for data from a port
    (the slicer's output, ck2g)."""
    if cell not in FLOPS or not FLOPS[cell][1]:
        sys.exit(f"FAIL: levels/demux_1to4.sp has no flip-flops in {cell}")
    ports, flops = FLOPS[cell]
    wired = [data, ck, cks, 'ck2g', *outs.split(), 'vdd', '0']
    if len(ports) != len(wired):
        sys.exit(f"FAIL: {cell} has ports {ports}, the bench wires {len(wired)}")
    pmap = dict(zip([p.lower() for p in ports], wired))
    net = lambda n: pmap.get(n, f"{inst}.{n}")
    launch = {q_: c_ for _, _, c_, q_ in flops}
    out = []
    for f, d_, c_, _ in flops:
        reg = f[1:].rstrip('0123456789') if not f[1:].startswith('g') else f[1:]
        out.append((reg, f, net(d_), net(c_), net(launch[d_]) if d_ in launch else None))
    return out


TIMED = {d[0]: flop_nets(*d) for d in DEMUXES}
TIMED_NETS = sorted({n for fl in TIMED.values() for _, _, d_, c_, _ in fl for n in (d_, c_)})

deck = f"""* demux test
{runenv.include(run.header)}
{runenv.include(run.netlist)}
{runenv.include(ROOT / 'levels' / 'demux_1to4.sp')}
.option rshunt=1e9 itl1=500
Vdd vdd 0 {{vdd}}
{chr(10).join(srcs)}
{chr(10).join(f"{i} {d_} {c_} {s_} ck2g {o_} vdd 0 {cell}" for i, d_, c_, s_, cell, o_ in DEMUXES)}
{chr(10).join(f'Cl{n} {n} 0 1f' for n in ['d%d'%k for k in range(8)]+['e%d'%k for k in range(8)])}
.control
set wr_singlescale
set wr_vecnames
tran 2p {T0 + NB/2*125e-12:.4e} 0 2p
wrdata {runenv.spice_path(WORK / 'w.txt')} v(ck2g) {'v(ck500m) ' if DIV else ''}{' '.join('v(d%d)'%k for k in range(8))} {' '.join('v(e%d)'%k for k in range(8))} i(vdd)
wrdata {runenv.spice_path(WORK / 'ff.txt')} {' '.join(f'v({n})' for n in TIMED_NETS)}
quit
.endc
.end
"""
open(f'{WORK}/tb.sp', 'w').write(deck)
import time; t0 = time.time()
if not REMEASURE:
    runenv.ngspice(f'{WORK}/tb.sp', run, f'{WORK}/tb.log')
    print('sim s', round(time.time() - t0))
names = ['v(ck2g)'] + (['v(ck500m)'] if DIV else []) + ['v(d%d)'%k for k in range(8)] + ['v(e%d)'%k for k in range(8)] + ['i(vdd)']
t, w = measure.read_wrdata(f'{WORK}/w.txt', names)
edges = measure.crossings(t, w['v(ck2g)'], vdd/2, +1)
rd = measure.sample_streams(t, [w['v(d%d)'%k] for k in range(8)], edges, vdd)
re_ = measure.sample_streams(t, [w['v(e%d)'%k] for k in range(8)], edges, vdd)
lag, err, n = measure.align(rd, b, 40, 40, max_lag=60)
print('data lag', lag, 'err', err, 'n', n)
lo = 40; hi = min(len(re_), NB + lag)
print('edge errors at same lag', int(np.count_nonzero(re_[lo:hi] != ev[lo-lag:hi-lag])), 'of', hi-lo)
# per-stream edge check
for k in range(8):
    idx = np.arange(lo, hi); idx = idx[idx % 8 == k]
    print('e', k, int(np.count_nonzero(re_[idx] != ev[idx - lag])), end='; ')
print()
print('power uW', -np.mean(w['i(vdd)'])*vdd*1e6)

# --- timing at the boundary to the synthesised logic (schematic, this run's waveform). The
# outputs are read over whole ck2g cycles from T0, when the data sources start (before it they
# only leave the operating point's state); the clocks over whole cycles of the whole run (the
# chain divides from its first edges).
ps = lambda x: f"{x*1e12:.1f}"
win = t >= T0
tw = t[win]
ck2g = w['v(ck2g)']
outs = ['d%d' % k for k in range(8)] + ['e%d' % k for k in range(8)]
# 1. clock to output: from each falling vdd/2 crossing of ck2g (the demultiplexers' output
# registers launch on it) to the output's vdd/2 crossing in that ck2g cycle
tco = {o: measure.clock_to_output(tw, ck2g[win], w['v(%s)' % o][win], vdd, clk_edge=-1) for o in outs}
lo_, hi_ = measure.span(list(tco.values()))
o_lo = min(outs, key=lambda o: tco[o].min()); o_hi = max(outs, key=lambda o: tco[o].max())
print(f"tco ck2g fall to d0..d7, e0..e7 (ps): min {ps(lo_)} ({o_lo}) max {ps(hi_)} ({o_hi}) "
      f"over {sum(v.size for v in tco.values())} output crossings")
for grp in ('d', 'e'):
    a, z = measure.span([tco[o] for o in outs if o[0] == grp])
    print(f"  {grp}0..{grp}7: min {ps(a)} max {ps(z)}")
def tco_one_way(o, d_):
    # this output passed clock_to_output above, so the only refusal left is an output that
    # switched only the other way in the window (some streams change once): none of this way
    try:
        return measure.clock_to_output(tw, ck2g[win], w['v(%s)' % o][win], vdd, clk_edge=-1, out_edge=d_)
    except measure.MeasureError:
        return np.array([])
for d_, label in ((+1, 'rising'), (-1, 'falling')):
    part = [tco_one_way(o, d_) for o in outs]
    a, z = measure.span(np.concatenate(part))
    print(f"  {label} outputs: min {ps(a)} max {ps(z)} over {sum(x.size for x in part)} crossings")
ratio_fail = None
if DIV:
    ck500m = w['v(ck500m)']
    # 2. td: from each rising crossing of ck2g to the rising crossing of ck500m that follows it
    # in the same ck2g cycle (ck500m rises two div2 delays after the ck2g rise that clocks the
    # chain's third stage; in the other three cycles of four it does not rise); ck500m must rise
    # in exactly one ck2g cycle in four
    td = measure.edge_delay(t, ck2g, ck500m, vdd, ref_edge=+1, tgt_edge=+1)
    a, z = measure.span(td)
    print(f"td ck2g rise to ck500m rise (ps): min {ps(a)} max {ps(z)} over {td.size} ck500m rises")
    n2 = measure.crossings(t, ck2g, vdd/2, +1).size
    try:
        measure.edge_delay(t, ck2g, ck500m, vdd, ratio=4)
        print(f"ck500m rises once every 4 ck2g rises: ok ({n2} ck2g rises, "
              f"{measure.crossings(t, ck500m, vdd/2, +1).size} ck500m rises in the run)")
    except measure.MeasureError as exc:
        ratio_fail = str(exc)
        print(f"ck500m rises once every 4 ck2g rises: FAIL ({exc})")
# 3. 20-80 % transition times (of vdd); the sixteen outputs pooled (some change only one way)
def trans(label, tt_, waves):
    rf = [measure.transition_times(tt_, v, vdd) for v in waves]
    r0, r1 = measure.span(np.concatenate([x[0] for x in rf]))
    f0, f1 = measure.span(np.concatenate([x[1] for x in rf]))
    print(f"20-80 % {label} (ps): rise min {ps(r0)} max {ps(r1)}, fall min {ps(f0)} max {ps(f1)}"
          f" ({sum(x[0].size for x in rf)} rises, {sum(x[1].size for x in rf)} falls)")
trans('ck2g', t, [ck2g])
if DIV:
    trans('ck500m', t, [ck500m])
trans('d0..d7, e0..e7', tw, [w['v(%s)' % o][win] for o in outs])
# 4. mean periods, from the rising vdd/2 crossings over the run
print(f"period ck2g (ps): mean {ps(measure.mean_period(t, ck2g, vdd))}")
if DIV:
    print(f"period ck500m (ps): mean {ps(measure.mean_period(t, ck500m, vdd))}")
# 5. set-up and hold of every flip-flop input of the four cells, at vdd/2, over the run from T0
tf, wf = measure.read_wrdata(f'{WORK}/ff.txt', [f'v({n})' for n in TIMED_NETS])
keep = tf >= T0
least = {}   # (cell instance, register) -> [set-up, hold, flip-flop of each, data, clock, launch]
for inst, fl in TIMED.items():
    for reg, f, d_, c_, l_ in fl:
        su, ho = measure.setup_hold(tf, wf[f'v({c_})'], wf[f'v({d_})'], vdd, t0=T0 + 125e-12)
        cur = least.setdefault((inst, reg), [np.inf, np.inf, '', '', d_, c_, l_])
        if su.size and su.min() < cur[0]:
            cur[0], cur[2] = float(su.min()), f
        if ho.size and ho.min() < cur[1]:
            cur[1], cur[3] = float(ho.min()), f
print(f"flip-flop set-up / hold at vdd/2, least over the run from {(T0 + 125e-12)*1e9:g} ns (ps)"
      f"{'' if not SKEW else f', ckd_b skewed by {SKEW*1e12:+g} ps'}:")
short = lambda x: x.split('.')[-1] if x else 'port'
for (inst, reg), (su, ho, fs, fh, d_, c_, l_) in least.items():
    if not (np.isfinite(su) and np.isfinite(ho)):
        sys.exit(f"FAIL: {inst} register {reg}: no set-up or no hold timed ({d_} on {c_})")
    print(f"  {inst[1:]} {reg:4s} {short(d_) if reg not in ('s', 'l', 'o') else '':>5s}"
          f" on {short(c_):6s} setup {ps(su):>6s} hold {ps(ho):>6s}   (launched on {short(l_)})")
# a crossing: data launched on another clock net than the one that samples it (or from a port
# other than the slicer's output, which the slicer launches on the cell's own ck)
cross = [(su, ho, inst, reg) for (inst, reg), (su, ho, fs, fh, d_, c_, l_) in least.items()
         if l_ != c_ and reg != 's']
plain = [(su, ho, inst, reg) for (inst, reg), (su, ho, fs, fh, d_, c_, l_) in least.items()
         if l_ == c_]
for label, group in (("crossings between clocks", cross), ("shift pairs on one clock net", plain)):
    su_min = min(group); ho_min = min(group, key=lambda c: c[1])
    print(f"{label} ({', '.join(sorted({g[3] for g in group}))}): least set-up {ps(su_min[0])} "
          f"({su_min[2][1:]} {su_min[3]}), least hold {ps(ho_min[1])} ({ho_min[2][1:]} {ho_min[3]})")
fails = []
if err or n == 0:
    fails.append(f"data streams: {err} errors in {n} bits at lag {lag}")
edge_err = int(np.count_nonzero(re_[lo:hi] != ev[lo-lag:hi-lag]))
if edge_err:
    fails.append(f"edge streams: {edge_err} errors at the data streams' lag")
if ratio_fail:
    fails.append(f"ck500m does not divide ck2g by 4: {ratio_fail}")
if fails:
    sys.exit("FAIL: " + "; ".join(fails))
print("all sixteen streams in order: 0 errors")
