"""The interpolators' phase measurements: the decks of the `pi` bench and of the link model's light
run, and the figures of the specification's section 4 (`pi.step_ps`, `pi.inl_ps`, the edge slice's
spacing) with the settling of each code and the transient that a code change leaves.

Phases are in ps: the rising vdd/2 crossing of a clock net after the rising vdd/2 crossing of the
bench's 0-degree clock source, modulo 125 ps. The bench's clock sources have 15 ps linear edges
(0 to 100 %), so the source's vdd/2 crossing is exactly T0_PS after each period start: in the
decks of every load (bench `pi`'s and the light run's) behavioural sources of time with that
waveform (clock_source "ramp", BENCH_CLOCKS), which set no simulator breakpoints, with a stop
source (stop_source) for the script's stops. The codes go in CHAINS chains whatever the number
of runs side by side, so that no figure depends on KASCADERX_JOBS.

Decks (one chain of codes a deck): rx_clocks with both interpolator slices, their four clk_buf and
the div2 chain, fed by the bench's four 8 GHz clocks through 100 Ohm each and biased from bias_gen
(20 uA into iref); the interpolator code decoded as the logic gives it (cells/pi_slice.sp): the
20 enables pi_ip_0 .. pi_qm_e of kascaderx/pi_code.py, each from an ideal source through 1 kOhm
(the logic's drive), each enable that a code change moves a 20 ps linear edge (word_levels). The
run starts from the DC operating point (`.option rshunt=1e9`, as the lane) at the code before the
chain's first, which holds for T_START_PS; then each code holds until it is settled: the deck's
own script (until_control) stops the transient at each period boundary, tests the last
crossings, and changes the code when they agree (or after a fixed window of dwell() without it:
write_deck with rows alone). The loads:
  "next"   each clock net with its next stage as in the lane (the specification's section 2):
           one slicer's clock pin, as the slicer's clock-pin stand-in (slicer_clock_pins,
           generated from cells/slicer.sp: the cell's devices on ck and the StrongARM core whose
           nodes they precharge, inputs at a fixed +150 mV about a 0.5 V common mode, the bias
           diode on the slicer's own bias line; NEXT_SLICERS "cell" puts the whole cell there, trim code 32, cal low),
           and the demultiplexers' clock-pin gates (DEMUX_PINS_SUBCKT: the gates that
           levels/demux_1to4.sp puts on ck, cks and ck2g, each driving the gate fins it drives
           there); the demultiplexers' flip-flop chains and the slicers' latches, trim and
           outputs, which load only the slicers' own decisions, are left out. Bench `pi`.
  "lane"   the lane's whole load: the slicers and the four demultiplexers (levels/demux_1to4.sp,
           cell and cks as in levels/rx_lane.sp), ck2g the four demultiplexers. Bench `pi`'s
           load check.
  "light"  the slicers and demultiplexers left out (the clock nets keep their wires and the
           divider chain; the slicers' bias line ends in a stand-in diode). The link model's
           light run (light()).

Settled: a code's last three rising crossings in its window (two periods) agree within
SETTLED_PS. Code-change transient of a window: the largest |phase - settled phase| over its
crossings, and the time from the change to the crossing after which the phase stays within
SETTLE_TOL_PS of the settled phase.
"""

from __future__ import annotations

import os
import pathlib
from dataclasses import dataclass

import numpy as np

from kascaderx import dfe_load, mismatch, pi_code, runenv, skew_code
from kascaderx.measure import MeasureError, crossings, read_op_print, read_wrdata

PERIOD_PS = 125.0
N_CODES = 64
LSB_PS = PERIOD_PS / N_CODES          # 1.953125 ps, the ideal step
EDGE_PS = 15.0                        # the bench clocks' linear edges
T0_PS = EDGE_PS / 2                   # ck0 source crosses vdd/2 7.5 ps into each period
SPACING_PS = PERIOD_PS / 4            # edge slice behind the data slice: 31.25 ps
SETTLED_PS = 0.1                      # a code is settled when its last 3 crossings agree to this
SETTLE_TOL_PS = 0.2                   # code-change settling: back within this of the final phase
CODE_EDGE_PS = 20.0                   # code bits' source edges
NETS = ("ckd", "ckd_b", "cke", "cke_b")
EXTRA = ("xck.pid_p", "ck2g")          # for the clk_buf delay and the divider chain's period


def prev_code(code):
    return (code - 1) % N_CODES


# The decoded code word on rx_clocks' ports (kascaderx/pi_code.py's order): source and node names
# pi_ip_0 .. pi_qm_e; WORD_KEYS their suffixes (ip_0 .. qm_e) for the sources' own names.
WORD = tuple(pi_code.names("pi"))
WORD_KEYS = tuple(n[len("pi_"):] for n in WORD)


def word_levels(code):
    """The 20 enables of `code` (0 or 1) in WORD's order, as the logic's decoder gives them."""
    return list(pi_code.enables(code).values())


# --------------------------------------------------------------------------- decks

def schedule(codes, t_start_ps, dwell_ps):
    """The code schedule of one chain: (code, t_on_ps, t_off_ps) for the start code (the code
    before the chain's first) and each code; `dwell_ps` is a function of the code."""
    rows = [(prev_code(codes[0]), 0.0, float(t_start_ps))]
    t = float(t_start_ps)
    for c in codes:
        d = float(dwell_ps(c))
        rows.append((c, t, t + d))
        t += d
    return rows


# The lane's instances that a deck holds, named as in levels/rx_lane.sp (instance, subcircuit):
# a draw keyed by its path in rx_lane (kascaderx/mismatch.py) lands on the same device here.
LANE_INSTANCES = (("xbias", "bias_gen"), ("xck", "rx_clocks"))
# The lane's seven slicers (the first mode's four and the DFE mode's ne, no, xe), its five
# demultiplexers (xe's a demux_1to4 on ckd, as de's) and the DFE slicers' bias copy.
SLICER_INSTANCES = (("xsde", "slicer"), ("xsdo", "slicer"), ("xsee", "slicer"),
                    ("xseo", "slicer"), ("xsne", "slicer"), ("xsno", "slicer"), ("xsxe", "slicer"))
BIAS_COPY_INSTANCES = (("xdbias", "dfe_bias"),)
LANE_LOAD_INSTANCES = SLICER_INSTANCES + (("xdde", "demux_1to4"), ("xddo", "demux_1to4_do"),
                                          ("xdee", "demux_1to4_late"), ("xdeo", "demux_1to4_eo"),
                                          ("xdxe", "demux_1to4")) + BIAS_COPY_INSTANCES


# With load "next" the slicers are the lane's instances: whole (NEXT_SLICERS "cell") or as their
# clock-pin stand-in (NEXT_SLICERS "pins", slicer_clock_pins), whose devices kept as the cell writes
# them take their draws by the same paths; the demultiplexers' clock-pin gates
# (DEMUX_PINS_SUBCKT) are a part of the demultiplexers only and take no draw. The DFE slicers'
# bias copy is whole in both.
NEXT_LOAD_INSTANCES = SLICER_INSTANCES + BIAS_COPY_INSTANCES
# The lane's slicers and their clock nets (levels/rx_lane.sp).
LANE_SLICER_CLOCKS = (("de", "ckd"), ("do", "ckd_b"), ("ee", "cke"), ("eo", "cke_b"),
                      ("ne", "ckd"), ("no", "ckd_b"), ("xe", "ckd"))
DFE_SLICERS = ("ne", "no", "xe")


def _load_instances(load):
    """The lane's instances that a deck of `load` holds whole, and the paths of the slicer
    devices that it holds as the cell writes them without the rest of the cell."""
    if load not in LOADS:
        raise MeasureError(f"unknown load '{load}'")
    if load == "lane":
        return LANE_INSTANCES + LANE_LOAD_INSTANCES, set()
    if load == "next" and NEXT_SLICERS == "cell":
        return LANE_INSTANCES + NEXT_LOAD_INSTANCES, set()
    if load == "next":
        kept = slicer_clock_pins()[1]
        return LANE_INSTANCES + BIAS_COPY_INSTANCES, {f"{name}.{d}" for name, _ in SLICER_INSTANCES
                                                      for d in kept}
    return LANE_INSTANCES, set()


def deck_devices(load, root=None):
    """The transistor paths (relative to rx_lane, lower case, as the draw table names them) of
    the lane's instances that a deck of `load` holds: bias_gen and rx_clocks, with load "lane"
    the four slicers and four demultiplexers, with load "next" the four slicers' devices that
    it holds (all of them, or the stand-in's devices kept as the cell writes them). The bench's
    own stand-ins (the diodes that end the bias lines, the stand-in's gate loads and merged trim
    devices) are not the lane's and take no draw."""
    inst, paths = _load_instances(load)
    out = set()
    for name, sub in inst:
        devs = mismatch.instances(root, sub) if root is not None else mismatch.instances(top=sub)
        out.update(f"{name}.{d.path}" for d in devs)
    if paths:
        cell = {d.path for d in (mismatch.instances(root, "slicer") if root is not None
                                 else mismatch.instances(top="slicer"))}
        bad = sorted(p for p in paths if p.split(".", 1)[1] not in cell)
        if bad:
            raise MeasureError(f"the slicers' stand-in names devices the cell lacks: {bad[:5]}")
        out |= paths
    return out


def deck_draws(table, load="light"):
    """The draws of a die's table ({path in rx_lane: V}, mismatch.draws) that land on a deck of
    `load`: those under the instances it holds, and those of the slicer devices it holds (the
    others belong to blocks, or parts of blocks, that the deck leaves out)."""
    inst, paths = _load_instances(load)
    pre = tuple(f"{name}." for name, _ in inst)
    out = {p: v for p, v in table.items() if p.startswith(pre) or p in paths}
    if not out:
        raise MeasureError(f"no draw of the table lands on the {load} deck")
    return out


def draw_lines(draws, load, root=None):
    """The alter lines of `draws` ({path in rx_lane: delvtrand in V}) for a deck of `load`; a
    path that names no transistor of the deck raises (it would otherwise be lost), and so does a
    value that is not a finite number."""
    if not draws:
        return []
    known = deck_devices(load, root)
    bad = sorted(p for p in draws if p.lower() != p or p not in known)
    if bad:
        raise MeasureError(f"{len(bad)} draw(s) name no transistor of the {load} deck: {bad[:5]}")
    for p, v in draws.items():
        if isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) or not np.isfinite(v):
            raise MeasureError(f"draw of {p} is not a finite number: {v!r}")
    return mismatch.alter_lines({p: float(v) for p, v in draws.items()})


LOADS = ("lane", "next", "light")


# --------------------------------------------------------------------------- windows by settling

@dataclass(frozen=True)
class Until:
    """How a deck's own script ends each code's window (until_control): at the first period
    boundary, at least `min_periods` after the change, at which the last three rising crossings
    of every net of `nets` since the change agree within `stop_ps`; or, unsettled, after
    `max_periods` (the bench then retries the code or fails)."""
    nets: tuple = NETS
    stop_ps: float = SETTLED_PS - 0.01
    min_periods: int = 3
    max_periods: int = 12

    def __post_init__(self):
        if not self.nets or any(n not in NETS for n in self.nets):
            raise MeasureError(f"nets must be some of {NETS}: {self.nets}")
        if not (0 < self.stop_ps <= SETTLED_PS):
            raise MeasureError(f"stop_ps must lie in (0, {SETTLED_PS}]: {self.stop_ps}")
        if not (3 <= self.min_periods <= self.max_periods):
            raise MeasureError("need 3 <= min_periods <= max_periods")


def until_control(until, codes, t_start_ps, vdd, tran, levels=None, sources=("vold", "vnew"),
                  what="code"):
    """The .control lines that run `tran` and change the code word itself: `codes[0]` holds from
    the start (the deck's sources start at it) to t_start_ps, then each later code from one
    period boundary (t_start_ps + j * 125 ps) to the boundary at which its window ends (Until).
    The transient stops at each boundary (`stop when time`, `resume`; a transient that stopped
    short of it or ran past it ends the deck, PI_STALLED or PI_OVERRAN); there the script reads
    the last rising vdd/2 crossing of each net (`meas ... rise=last`), keeps the last three
    since the change, and tests their spread, max(|d1|, |d2|, |d1 + d2|) with d1 and d2 the
    two period-to-period phase moves. Each window is printed as
    `PI_WINDOW <index> <code> <first boundary> <last boundary> <settled 0/1>` (parse_windows).
    `levels(code)` gives the code's sources as {key: 0 or 1} (default: the 20 enables,
    word_levels by WORD_KEYS), ramped by the sources named sources[0]_key (old) and
    sources[1]_key (new) of write_deck; `what` names the code in the deck's comments (another
    static code run this way, the skew trim's: kascaderx/skew_meas.py)."""
    if levels is None:
        levels = lambda c: dict(zip(WORD_KEYS, word_levels(c)))   # noqa: E731
    if len(codes) < 2:
        raise MeasureError(f"need the start {what} and at least one {what}")
    if t_start_ps % 25 or t_start_ps <= 0:
        raise MeasureError("t_start_ps must be a positive multiple of 25 ps (stop times that "
                         "ngspice's six-digit substitution keeps exact)")
    vh = vdd / 2
    per = PERIOD_PS * 1e-12
    tol = until.stop_ps * 1e-12
    # a transient that ran past its stop (the simulator did not stop there: stop_source) ends
    # the deck at once, as does one that stopped short of it
    overran = ["let tnow = time[length(time) - 1]", "if tnow > tb + 1e-13",
               "echo PI_OVERRAN $&tnow", "quit", "end"]
    out = [f"let per = {per:g}", f"let t0 = {t_start_ps * 1e-12:g}", "let jb = 0", "let tb = t0",
           "stop when time = $&tb", tran] + overran
    prev = codes[0]
    src_old, src_new = sources
    # each source's (old, new) pair as the deck holds it: it starts with both at codes[0]
    state = {k: (b, b) for k, b in levels(prev).items()}
    for i, code in enumerate(codes[1:]):
        out.append(f"* {what} {code} (from {prev})")
        # a source that the change moves ramps from its old to its new level; one that an
        # earlier change moved is set to hold its level (old = new), the others are left alone
        before, after = levels(prev), levels(code)
        for k in state:
            old, new = before[k], after[k]
            if state[k][0] != old:
                out.append(f"alter {src_old}_{k} dc = {vdd * old:g}")
            if state[k][1] != new:
                out.append(f"alter {src_new}_{k} dc = {vdd * new:g}")
            state[k] = (old, new)
        out += ["let tn = tb * 1e9", "alter vtch dc = $&tn", "let jon = jb", "let ton = tb",
                "let np = 0", "let done = 0"]
        for n in until.nets:
            out += [f"let {n}_t1 = 0", f"let {n}_t2 = 0", f"let {n}_t3 = 0", f"let {n}_c = 0"]
        # a transient that stopped short of the boundary (aborted) ends the deck at once
        out += ["while done = 0", "let jb = jb + 1", "let tb = t0 + jb * per",
                "stop when time = $&tb", "resume", "let tnow = time[length(time) - 1]",
                "if tnow < tb - 1e-13", "echo PI_STALLED $&tnow", "quit", "end"] + overran[1:] + [
                "let np = np + 1", "let ok = 1"]
        for n in until.nets:
            out += [f"meas tran {n}_x when v({n})={vh:.6g} rise=last",
                    f"if ({n}_x >= ton) & ({n}_x > {n}_t3 + 60e-12)",
                    f"let {n}_t1 = {n}_t2", f"let {n}_t2 = {n}_t3", f"let {n}_t3 = {n}_x",
                    f"let {n}_c = {n}_c + 1", "end",
                    f"if {n}_c < 3", "let ok = 0", "else",
                    f"let d1 = abs({n}_t2 - {n}_t1 - per)", f"let d2 = abs({n}_t3 - {n}_t2 - per)",
                    f"let d3 = abs({n}_t3 - {n}_t1 - 2 * per)",
                    "let m1 = (d1 + d2 + abs(d1 - d2)) / 2", "let sp = (m1 + d3 + abs(m1 - d3)) / 2",
                    f"if sp > {tol:g}", "let ok = 0", "end", "end"]
        out += [f"if (ok = 1) & (np >= {until.min_periods})", "let done = 1", "end",
                f"if np >= {until.max_periods}", "let done = 1", "end", "end",
                f"echo PI_WINDOW {i} {code} $&jon $&jb $&ok"]
        prev = code
    out.append("echo PI_END $&jb")
    return out


def parse_windows(text, codes, t_start_ps):
    """The schedule that a deck's script (until_control) ran, from its log `text`: rows as
    schedule() gives them, (code, t_on_ps, t_off_ps), the start code first, and the list of the
    windows that the script found settled. Raises MeasureError on a window missing, out of order,
    of another code or not contiguous with the one before, or on no end line."""
    wins = []
    end = None
    for line in text.splitlines():
        f = line.split()
        if f[:1] == ["PI_WINDOW"]:
            if len(f) != 6:
                raise MeasureError(f"garbled window line: {line!r}")
            try:
                wins.append(tuple(int(float(x)) for x in f[1:]))
            except ValueError:
                raise MeasureError(f"garbled window line: {line!r}") from None
        elif f[:1] == ["PI_END"]:
            end = line
    if end is None:
        raise MeasureError("the deck's log has no end line (PI_END): the chain did not finish")
    if "PI_STALLED" in text:
        raise MeasureError("the deck's transient stopped short of a period boundary")
    if "PI_OVERRAN" in text:
        raise MeasureError("the deck's transient ran past a period boundary without stopping")
    if len(wins) != len(codes) - 1:
        raise MeasureError(f"{len(wins)} windows in the log for {len(codes) - 1} codes")
    rows = [(codes[0], 0.0, float(t_start_ps))]
    settled = []
    j_prev = 0
    for i, (idx, code, j_on, j_off, ok) in enumerate(wins):
        if idx != i or code != codes[i + 1]:
            raise MeasureError(f"window {i}: code {code} (index {idx}), expected {codes[i + 1]}")
        if j_on != j_prev or j_off <= j_on or ok not in (0, 1):
            raise MeasureError(f"window {i} (code {code}): boundaries {j_on}-{j_off} after {j_prev}")
        rows.append((code, t_start_ps + PERIOD_PS * j_on, t_start_ps + PERIOD_PS * j_off))
        if ok:
            settled.append(code)
        j_prev = j_off
    return rows, settled


# The demultiplexers' gates that sit on the clock nets, cell by cell as levels/demux_1to4.sp draws
# them: on ck the ckb inverter (4 + 3 fins; in demux_1to4 and demux_1to4_do the first of six
# delay inverters, 3 + 2 fins each, before it) and the clock pins of the load-clock flip-flops that
# run on ck (gl in demux_1to4, gl2 in demux_1to4_late, both in demux_1to4_eo); on cks the ga
# flip-flop's clock pin, and in demux_1to4_late the cksb inverter (3 + 2 fins) with gl's pin behind
# it (in demux_1to4_do with gl's and gl2's pins behind it); on ck2g the first buffer inverter
# (2 + 1 fins). These are the demultiplexer's own devices, the load-clock chain (ga, gl, gl2,
# the lck inverter) whole, so each clock net sees the same gates switching into the same load. The inverters' own loads inside the cell, the clock pins of the
# flip-flops they drive (four on ckb, the shift register; four on lck, the load register; a dff
# clock pin is 2 pmos and 4 nmos fins, cells/dff.sp), and the second ck2g buffer stage (3 + 2
# fins), are that many fins of gate here, each device's source and drain on its rail: gate
# capacitance without a switching output. (Inverters with only a 0.15 fF wire on their outputs
# made nodes fast enough that the ff chains stopped on "timestep too small":
# docs/notes/pi-stop-resume-ff.md.) The flip-flops' data paths, which load only the slicers'
# outputs, are left out.
def _mos(name, d, g, rail, kind, nfin):
    """One regular-threshold device of `nfin` fins, its source on `rail` (the kit's 0.729 fF a fin
    of diffusion area and 54 nm of perimeter a fin and one more, as the cells write them)."""
    area, perim = 0.729e-15 * nfin, 0.54e-07 * (nfin + 1)
    return (f"{name} {d} {g} {rail} {rail} {kind}_rvt l=20n nfin={nfin} aseo={area:.4g} "
            f"adeo={area:.4g} pseo={perim:.4g} pdeo={perim:.4g}")


def _inverter(name, out, inp, p_fins, n_fins):
    return [_mos(f"N{name}p", out, inp, "vdd", "pmos", p_fins),
            _mos(f"N{name}n", out, inp, "vss", "nmos", n_fins)]


def _pin_gates(name, net, pins):
    """`pins` TSPC clock pins on `net` as gate capacitance (cells/dff.sp: 2 pmos and 4 nmos fins
    a pin), each device's source and drain on its rail."""
    return [_mos(f"Ng{name}p", "vdd", net, "vdd", "pmos", 2 * pins),
            _mos(f"Ng{name}n", "vss", net, "vss", "nmos", 4 * pins)]


# the delay inverters before ckb in demux_1to4 and demux_1to4_do (levels/demux_1to4.sp)
DEMUX_DELAY_STAGES = 6


def _clock_pins_subckt(cell, control, lck_from, wires, ckb_delayed=False):
    """The clock-side subcircuit of one demultiplexer cell: its load-clock chain `control` (the
    ga, gl, gl2 flip-flops and cksb as the cell draws them), then what every cell shares: the
    first ck2g inverter with the second's gates, the lck inverter on `lck_from` with the load
    register's four pins, the ckb inverter with the shift register's four pins; with
    `ckb_delayed` (demux_1to4 and demux_1to4_do) ckb's inverter behind the cell's six delay
    inverters (3 + 2 fins each) on ck."""
    ckb_in = f"ckd{DEMUX_DELAY_STAGES}" if ckb_delayed else "ck"
    delay = ([x for k in range(1, DEMUX_DELAY_STAGES + 1) for x in _inverter(f"ckd{k}", f"ckd{k}",
                                                         "ck" if k == 1 else f"ckd{k - 1}", 3, 2)]
             if ckb_delayed else [])
    body = (control + _inverter("c2a", "ck2ga", "ck2g", 2, 1)
            + [_mos("Ngc2p", "vdd", "ck2ga", "vdd", "pmos", 3),
               _mos("Ngc2n", "vss", "ck2ga", "vss", "nmos", 2)]
            + _inverter("lck", "lck", lck_from, 4, 3) + _pin_gates("lck", "lck", 4)
            + delay + _inverter("ckb", "ckb", ckb_in, 4, 3) + _pin_gates("ckb", "ckb", 4)
            + [f"Cw_{n} {n} vss 0.15f" for n in ("ckb", "lck", "ck2ga", "ga", "gl", *wires,
                                                  *((f"ckd{k}" for k in range(1, DEMUX_DELAY_STAGES + 1))
                                                    if ckb_delayed else ()))])
    name = f"{cell}_clock_pins"
    return "\n".join([f".subckt {name} ck cks ck2g vdd vss", *body, f".ends {name}"])


DEMUX_PINS_SUBCKT = "\n\n".join([
    _clock_pins_subckt("demux_1to4", ["Xga ck2g cks ga vdd vss dff", "Xgl ga ck gl vdd vss dff"],
                       "gl", [], ckb_delayed=True),
    _clock_pins_subckt("demux_1to4_late",
                       ["Xga ck2g cks ga vdd vss dff", *_inverter("cksb", "cksb", "cks", 3, 2),
                        "Xgl ga cksb gl vdd vss dff", "Xgl2 gl ck gl2 vdd vss dff"],
                       "gl2", ["cksb", "gl2"]),
    _clock_pins_subckt("demux_1to4_do",
                       ["Xga ck2g cks ga vdd vss dff", *_inverter("cksb", "cksb", "cks", 3, 2),
                        "Xgl ga cksb gl vdd vss dff", "Xgl2 gl cksb gl2 vdd vss dff"],
                       "gl2", ["cksb", "gl2"], ckb_delayed=True),
    _clock_pins_subckt("demux_1to4_eo", ["Xga ck2g cks ga vdd vss dff", "Xgl ga ck gl vdd vss dff",
                                         "Xgl2 gl ck gl2 vdd vss dff"], "gl2", ["gl2"]),
])
NEXT_DEMUX_PINS = True

# The slicers' clock pins (load "next" with NEXT_SLICERS = "pins"), generated from cells/slicer.sp
# itself so that a change of the cell follows: every device whose gate is on ck (the StrongARM's
# clocked tail, the four precharge devices and the two equalisers), as the cell writes it; the
# nodes their channels touch (tl, di_p, di_n, so_p, so_n) at the state and capacitance the clock
# pin's charge depends on, so the devices whose channel lies wholly on those nodes and the rails
# (the input pair, on the bench's fixed +150 mV, and the cross-coupled pairs) as the cell writes
# them: the nodes precharge while ck is low and discharge and regenerate on its rising edge as in
# the cell, so each clock device's gate-drain and gate-source charge moves as it does there; the
# devices whose gate is on those nodes (the output inverters) as gate capacitance, source and
# drain on their bulk's rail (nothing switches behind them: the latch and the outputs load only
# the slicer's own decision); the devices with one channel end on those nodes (the trim DAC's
# sources on di_p and di_n) merged by node into one device of their summed multiplier, its
# source on its gate (ib), so each node keeps the junction and overlap capacitance of all 64
# units; and the cell's bias diode on ib as the cell writes it, so that each slicer's bias line
# is loaded as in the lane (its diode and the trim sources' gates). Left out: the trim DAC's current (64 units of
# ib / 32 from di_p and di_n, about 5 % of the input pair's), the NOR latch, the calibration
# switch and the trim inverters, none of them on ck. The wire capacitances of the nodes kept are
# the cell's own. The bench's load check (benches/pi.py, the lane's whole load) measures what this
# moves.
SLICER_PORTS = ("in_p", "in_n", "ck", "ib", "vdd", "vss")
# the slicers' threshold DAC off in this bench's decks: code 0 (h_0..h_5 low), hs high
SLICER_H_OFF = "0 0 0 0 0 0 vdd"
SLICER_BIAS = ("nib", "nib_s")     # the cell's bias diode, kept whole


def _slicer_lines(path=None):
    """The element lines of cells/slicer.sp's subcircuit (comments dropped, '+' lines joined)."""
    path = pathlib.Path(path) if path else pathlib.Path(__file__).resolve().parents[1] / "cells" / "slicer.sp"
    body, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        low = line.strip().lower()
        if low.startswith(".subckt slicer "):
            inside = True
            continue
        if low.startswith(".ends"):
            if inside:
                return body
            continue
        if inside:
            if line.lstrip().startswith("+") and body:
                body[-1] += " " + line.lstrip()[1:].strip()
            else:
                body.append(line.strip())
    raise MeasureError(f"no subcircuit slicer in {path}")


def slicer_clock_pins(path=None):
    """The slicer's clock-pin stand-in as (subcircuit text, the lower-case names of the devices
    kept as the cell writes them). Raises MeasureError when the cell has no device on ck, or
    lacks a node, a device or the bias diode that the stand-in needs."""
    lines = _slicer_lines(path)
    devs = [l.split() for l in lines if l[0] in "Nn"]
    caps = [l.split() for l in lines if l[0] in "Cc"]
    ck = [d for d in devs if d[2] == "ck"]
    if not ck:
        raise MeasureError("the slicer has no device whose gate is on ck")
    rails = {"vdd", "vss"}
    inner = {n for d in ck for n in (d[1], d[3])} - rails
    if not inner:
        raise MeasureError("the slicer's clock devices touch no internal node")
    on_inner = lambda n: n in inner or n in rails   # noqa: E731
    core = [d for d in devs if d[2] != "ck" and on_inner(d[1]) and on_inner(d[3])]
    gates = [d for d in devs if d[2] in inner and d not in ck and d not in core]
    halves = [d for d in devs if d not in ck and d not in core and d not in gates
              and (d[1] in inner) != (d[3] in inner)]
    bias = [d for d in devs if d[0].lower() in SLICER_BIAS]
    if len(bias) != len(SLICER_BIAS):
        raise MeasureError("the slicer's bias diode (Nib, Nib_s) is not in the cell")
    if not core:
        raise MeasureError("the slicer has no device between its clock devices' nodes")
    kept = ck + core + bias
    out = [" ".join(d) for d in kept]
    for d in gates:
        rail = d[4]
        out.append(" ".join([f"Ng{d[0][1:]}", rail, d[2], rail, rail] + d[5:]))
    merged = {}
    for d in halves:
        node = d[1] if d[1] in inner else d[3]
        params = [t for t in d[5:] if not t.lower().startswith("m=")]
        mult = next((int(t.split("=")[1]) for t in d[5:] if t.lower().startswith("m=")), 1)
        key = (node, d[2], d[4], " ".join(params))
        merged[key] = merged.get(key, 0) + mult
    for k, ((node, g, b, params), m) in enumerate(sorted(merged.items())):
        out.append(f"Nm{k}_{node} {node} {g} {g} {b} {params} m={m}")
    nodes = {n for l in out for n in l.split()[1:5]}
    out += [" ".join(c) for c in caps if c[1] in nodes]
    missing = [p for p in SLICER_PORTS if p not in nodes]
    if missing:
        raise MeasureError(f"the slicer's clock-pin stand-in lacks ports {missing}")
    text = "\n".join([f".subckt slicer_clock_pins {' '.join(SLICER_PORTS)}", *out,
                       ".ends slicer_clock_pins"])
    return text, tuple(d[0].lower() for d in kept)


# "cell": the four slicers whole on the clock nets; "pins": their clock-pin stand-in above.
NEXT_SLICERS = "pins"

# The four demultiplexers as levels/rx_lane.sp wires them: (slicer, its clock ck, cks, cell).
LANE_DEMUX = (("de", "ckd", "ckd", "demux_1to4"), ("do", "ckd_b", "ckd", "demux_1to4_do"),
              ("ee", "cke", "ckd", "demux_1to4_late"), ("eo", "cke_b", "ckd", "demux_1to4_eo"),
              ("xe", "ckd", "ckd", "demux_1to4"))


def next_stage_lines():
    """The clock nets' load besides the slicers in a deck of load "next": the demultiplexers'
    clock-pin gates (DEMUX_PINS_SUBCKT), as the lane wires them (levels/rx_lane.sp)."""
    if not NEXT_DEMUX_PINS:
        return []
    out = DEMUX_PINS_SUBCKT.splitlines()
    for sl, ck, cks, cell in LANE_DEMUX:
        out.append(f"Xd{sl} {ck} {cks} ck2g vdd 0 {cell}_clock_pins")
    return out


def clock_source(name, delay_s, clocks):
    """The deck line of one 8 GHz bench clock (0 to vdd, 15 ps edges, high from its rise to half a
    period later, `delay_s` after time 0), before its 100 Ohm: "pulse", a PULSE source with
    linear edges (each of its corners a simulator breakpoint); "ramp", the same waveform as a
    behavioural source of time (no breakpoint; kascaderx/lane.py's clock_wave); "smooth", a
    behavioural source whose edges are raised cosines over the same 15 ps, 0 to 100 % (10-90 %
    in 8.85 ps), which cross vdd/2 exactly half way, 7.5 ps after the edge starts, as the PULSE
    does (T0_PS), with no kink for the step control to step over."""
    per = PERIOD_PS * 1e-12
    tr = EDGE_PS * 1e-12
    if clocks == "pulse":
        return (f"V{name} {name}_s 0 PULSE(0 {{vdd}} {delay_s:.6e} 15p 15p "
                f"{per / 2 - tr:.6e} {per:.6e})")
    if clocks not in CLOCKS:
        raise MeasureError(f"unknown clocks '{clocks}'")
    tau = f"((time-{delay_s:.6e})-{per:.6e}*floor((time-{delay_s:.6e})/{per:.6e}))"
    lin = f"max(0,min(min(1,{tau}/{tr:g}),({per / 2 + tr:.6e}-{tau})/{tr:g}))"
    wave = lin if clocks == "ramp" else f"0.5*(1-cos(pi*{lin}))"
    gate = f"u(time-{delay_s:.6e})*" if delay_s > 0 else ""
    return f"B{name} {name}_s 0 V = {gate}{{vdd}}*{wave}"


def stop_source(t_start_ps):
    """The lines of the deck's stop source: a PULSE source on its own resistor, connected to
    nothing else, whose only corners lie half a period from the script's stops (until_control:
    t_start_ps + j * 125 ps), one a period. ngspice-45 honours a `stop when time = T` set after
    a `resume` only if some source sets a breakpoint between the resume and T: with the bench
    clocks as PULSE sources their corners did; with clocks that set none, the transient ran
    through every stop to the end at the first code (measured on the load check's chains, tt,
    and on a five-line deck: a stop source whose corners fall on the stops themselves, or a PWL
    source, does not do it). Its triangle, 125 ps up and 125 ps down with 125 ps flat, puts a
    corner every 125 ps and no two corners close together, so each costs one step cut."""
    per = PERIOD_PS
    td = (t_start_ps + per / 2) % per
    return [f"Vstop stop_s 0 PULSE(0 1 {td:g}p {per:g}p {per:g}p {per:g}p {3 * per:g}p)",
            "Rstop stop_s 0 1k"]


CLOCKS = ("pulse", "ramp", "smooth")
BENCH_CLOCKS = "ramp"       # the clocks of every chain deck (loads "next", "lane" and "light")


def write_deck(run, path, rows, load="lane", tstep_ps=1.0, draws=None, ic=None, op_only=False,
               until=None, clocks=None, slicers=None, tsk=skew_code.RESET, script=None):
    """One chain's deck at `path`; returns (deck, waveform file, stop time in s, vector names).
    With `until` (an Until) each code of rows[1:] holds until it is settled (until_control: the
    deck's own script changes the code), rows[0] is the start code and its lead-in, the other
    rows' times are not used, and the stop time returned is the longest the chain can run.
    `draws` ({path in rx_lane: delvtrand in V}) are altered onto their devices before the
    transient (draw_lines). `ic` ({node: V}) starts the transient from those node voltages
    (`.ic`, `tran ... uic`) instead of its own operating point; `op_only` writes the operating
    point alone with every node printed (for the matched state a drawn chain starts from).
    `tsk`: the edge clock's skew trim code on rx_clocks' tsk_0 .. tsk_3 (static, each bit from a
    source through 1 kOhm as the enables; reset code 8 unless told), or a list of skew codes, the
    first the start code, whose bits ramp over CODE_EDGE_PS from v(told_k) to v(tnew_k) at v(tch)
    ns, as the enables' do (needs `until`; kascaderx/skew_meas.py's chains). `script`: a function
    of the transient line that returns the deck's .control body in place of until_control's
    (with `until`; the chains of skew codes change the trim, not the interpolator code)."""
    if load not in LOADS:
        raise MeasureError(f"unknown load '{load}'")
    alters = draw_lines(draws, load)
    path = pathlib.Path(path)
    out = path.with_suffix(".txt")
    v = "{vdd}"
    levels = ["rx_clocks"] + (["demux_1to4"] if load == "lane" else [])
    lines = runenv.deck_head(run, f"pi chain ({load} load), corner {run.corner}", levels)
    # Tighter current and voltage tolerances than deck_head's (this later line overrides them):
    # with 1e-10 A / 1e-5 V the operating point of a chain that starts at code 7 (light load, ss,
    # signoff's header) fails at the transient's first point on an interpolator slice's internal
    # node (docs/notes/pi-chain-operating-point.md). KLU for the matrix: the same solution as
    # Sparse 1.3 on these decks, 6 % less CPU (docs/notes/pi-bench-cost.md).
    lines += [PI_OPTIONS, runenv.wsens_param(run), "Vdd vdd 0 {vdd}"]
    per = PERIOD_PS * 1e-12
    if clocks is None:
        clocks = BENCH_CLOCKS
    if slicers is None:
        slicers = NEXT_SLICERS if load == "next" else "cell"
    if slicers not in ("cell", "pins") or (slicers == "pins" and load != "next"):
        raise MeasureError(f"slicers '{slicers}' with load '{load}'")
    if clocks != "pulse":
        lines += ["* The bench clocks: 0 to vdd, 15 ps edges, through 100 Ohm, as behavioural sources of",
                  "* time (pi_meas.clock_source), which set no simulator breakpoints: a PULSE source's",
                  "* corners cut the step to a tenth eight times a period (docs/notes/pi-bench-cost.md)."]
    for name, ph in (("ck0", 0), ("ck90", 90), ("ck180", 180), ("ck270", 270)):
        lines.append(clock_source(name, per * ph / 360, clocks))
        lines.append(f"R{name} {name}_s {name} 100")
    lines += ["Iref vdd iref DC 20u", "Rref vdd iref 1meg",
              dfe_load.bias_gen_line()]
    for n in ("ib_ls", "ib_eq1", "ib_eq2", *dfe_load.SLICER_BIAS_NETS, "ib_pid", "ib_pie"):
        lines.append(f"Cw_{n} {n} 0 3.5f")
    # the front end's bias lines end in stand-in diodes (the front end is not in this bench)
    # (ib_ls carries eight times the others' current, into eight times the diode)
    for n in ("ib_ls", "ib_eq1", "ib_eq2"):
        mult = " m=8" if n == "ib_ls" else ""
        lines.append(f"Nd_{n} {n} {n} 0 0 nmos_lvt l=20n nfin=4{mult} aseo=2.916e-15 adeo=2.916e-15 "
                     "pseo=2.7e-07 pdeo=2.7e-07")
    if load == "light":
        # without the slicers, each of their five bias lines (about 11 uA at tt) ends in a
        # stand-in diode
        for n in dfe_load.SLICER_BIAS_NETS:
            lines.append(f"Nd_{n} {n} {n} 0 0 nmos_lvt l=20n nfin=2 aseo=1.458e-15 "
                         "adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07")
    if until is None:
        # the decoded code word: PWL through 1 kOhm an enable, each that a change moves a
        # CODE_EDGE_PS linear edge
        tr = CODE_EDGE_PS * 1e-12
        for j, name in enumerate(WORD):
            pts = []
            level = None
            for code, t_on, _ in rows:
                b = word_levels(code)[j]
                t_on_s = t_on * 1e-12
                if level is None:
                    pts.append((0.0, b))
                elif b != level:
                    pts.append((t_on_s, level))
                    pts.append((t_on_s + tr, b))
                level = b
            pwl = " ".join(f"{t:.6e} {'{vdd}' if b else 0}" for t, b in pts)
            lines.append(f"V{name} {name}_s 0 PWL({pwl})")
            lines.append(f"R{name} {name}_s {name} 1k")
    else:
        # the decoded code word: each enable from a behavioural source that ramps linearly over
        # CODE_EDGE_PS from v(old_x) to v(new_x), starting at v(tch) ns; the deck's script alters
        # the DC sources of the enables that a change moves at the stop where it changes the code
        # (until_control), so each is continuous there and ramps as the PWL does. Through 1 kOhm
        # an enable, as the PWL.
        start = rows[0][0]
        lines.append("Vtch tch 0 DC 0")
        for k, name, b in zip(WORD_KEYS, WORD, word_levels(start)):
            lvl = "{vdd}" if b else "0"
            lines += [f"Vold_{k} old_{k} 0 DC {lvl}", f"Vnew_{k} new_{k} 0 DC {lvl}",
                      f"B{name} {name}_s 0 V = v(old_{k}) + (v(new_{k}) - v(old_{k})) * "
                      f"min(max((time * 1e9 - v(tch)) / {CODE_EDGE_PS * 1e-3:g}, 0), 1)",
                      f"R{name} {name}_s {name} 1k"]
    if isinstance(tsk, (list, tuple)):
        # a chain of skew codes: each bit ramps between the levels that the script sets
        if until is None or script is None or not tsk:
            raise MeasureError("a chain of skew codes needs until, a script and a start code")
        for k, b in enumerate(skew_code.bits(tsk[0])):
            lvl = "{vdd}" if b else "0"
            lines += [f"Vtold_{k} told_{k} 0 DC {lvl}", f"Vtnew_{k} tnew_{k} 0 DC {lvl}",
                      f"Btsk_{k} tsk_{k}_s 0 V = v(told_{k}) + (v(tnew_{k}) - v(told_{k})) * "
                      f"min(max((time * 1e9 - v(tch)) / {CODE_EDGE_PS * 1e-3:g}, 0), 1)",
                      f"Rtsk_{k} tsk_{k}_s tsk_{k} 1k"]
    else:
        # the skew trim's code, static, driven as the enables are (through 1 kOhm a bit)
        for k, b in enumerate(skew_code.bits(tsk)):
            lines += [f"Vtsk_{k} tsk_{k}_s 0 DC {'{vdd}' if b else 0}", f"Rtsk_{k} tsk_{k}_s tsk_{k} 1k"]
    if until is not None and clocks != "pulse":
        lines += stop_source(rows[0][2])
    lines.append("Xck ck0 ck90 ck180 ck270 " + " ".join(WORD) + " " + " ".join(skew_code.names())
                 + " ib_pid ib_pie "
                 "ckd ckd_b cke cke_b ck2g ck500m vdd 0 rx_clocks")
    lines += ["Cl_ck2g ck2g 0 1f", "Cl_ck500m ck500m 0 1f"]
    if slicers == "pins":
        # the slicers' clock-pin stand-in (slicer_clock_pins) on the slicers' own instance
        # names, so that a die's draws land on the devices it keeps as the cell writes them
        lines += ["Vslp slp_s 0 DC 0.575", "Rslp slp_s slc_p 1k",
                  "Vsln sln_s 0 DC 0.425", "Rsln sln_s slc_n 1k",
                  *dfe_load.slc_wire_lines()]
        lines += ["* The slicers' clock pins (kascaderx/pi_meas.py slicer_clock_pins, generated from",
                  "* cells/slicer.sp): the cell's devices on ck and the StrongARM core whose nodes they",
                  "* precharge, as the cell writes them, so the clock pin's charge follows those nodes as",
                  "* in the cell; the output inverters as gate capacitance, the trim DAC's sources merged",
                  "* as off devices (their capacitance on di_p/di_n), the bias diode on its bias line as in",
                  "* the lane. The latch, trim current and calibration switch load only the decision. The",
                  "* phases sit within about 0.001 ps of the whole cell's (bench pi's load check)."]
        lines += slicer_clock_pins()[0].splitlines()
        for sl, ck in (("de", "ckd"), ("do", "ckd_b"), ("ee", "cke"), ("eo", "cke_b")):
            lines.append(f"Xs{sl} slc_p slc_n {ck} {dfe_load.SLICER_BIAS[sl]} vdd 0 slicer_clock_pins")
        # the DFE mode's three on their bias copy (kascaderx/dfe_load.py), as rx_lane has them
        lines += dfe_load.bias_lines()
        for sl, ck in LANE_SLICER_CLOCKS[4:]:
            lines.append(f"Xs{sl} slc_p slc_n {ck} ib_dfe vdd 0 slicer_clock_pins")
    elif load in ("lane", "next"):
        # slicer input: a fixed +150 mV (about the eye of the lane) at 0.5 V common mode through 1 kOhm a side
        lines += ["Vslp slp_s 0 DC 0.575", "Rslp slp_s slc_p 1k",
                  "Vsln sln_s 0 DC 0.425", "Rsln sln_s slc_n 1k",
                  *dfe_load.slc_wire_lines(),
                  "Vcal cal_s 0 DC 0", "Rcal cal_s cal 1k", "Cw_cal cal 0 2f",
                  "Vtlo tlo_s 0 DC 0", "Rtlo tlo_s tlo 1k", "Cw_tlo tlo 0 2f",
                  f"Vthi thi_s 0 DC {v}", "Rthi thi_s thi 1k", "Cw_thi thi 0 2f"]
        trim = "tlo tlo tlo tlo tlo thi"   # code 32
        for sl, ck in (("de", "ckd"), ("do", "ckd_b"), ("ee", "cke"), ("eo", "cke_b")):
            lines.append(f"Xs{sl} slc_p slc_n {ck} cal {trim} {SLICER_H_OFF} q{sl} q{sl}_n "
                         f"{dfe_load.SLICER_BIAS[sl]} vdd 0 slicer")
            lines.append(f"Cw_q{sl} q{sl} 0 0.5f")
            lines.append(f"Cw_q{sl}_n q{sl}_n 0 0.2f")
        # the DFE mode's three whole, on their bias copy, DAC code 0 (kascaderx/dfe_load.py)
        lines += dfe_load.bias_lines()
        lines += dfe_load.whole_slicer_lines(dict(LANE_SLICER_CLOCKS[4:]), trim=trim)
    if load in ("lane", "next"):
        # the clock wire that the DFE slicers' and xe demultiplexer's pins add (rx_lane)
        lines += [f"Cw_{n}_dfe {n} 0 {c}" for n, c in dfe_load.CLOCK_WIRE.items()]
    if load == "next":
        lines += next_stage_lines()
    if load == "lane":
        for sl, ck, cks, cell in LANE_DEMUX:
            qs = " ".join(f"o{sl}_{k}" for k in range(4))
            lines.append(f"Xd{sl} q{sl} {ck} {cks} ck2g {qs} vdd 0 {cell}")
            lines += [f"Cl_o{sl}_{k} o{sl}_{k} 0 1f" for k in range(4)]
    if until is None:
        tstop = rows[-1][2] * 1e-12
    else:
        tstop = (rows[0][2] + PERIOD_PS * until.max_periods * (len(rows) - 1)) * 1e-12
    vecs = [f"v({n})" for n in NETS] + [f"v({n})" for n in EXTRA]
    if op_only:
        lines += [".control"] + alters + ["op", "print all", "quit", ".endc", ".end"]
        path.write_text("\n".join(lines) + "\n")
        return path, out, tstop, vecs
    lines += [f".save {' '.join(vecs)}"]
    lines += [f".ic v({node})={val:.9g}" for node, val in (ic or {}).items()]
    tran = f"tran {tstep_ps:g}p {tstop:.6e} 0 {tstep_ps:g}p" + (" uic" if ic else "")
    if until is None:
        body = [tran]
    elif script is not None:
        body = script(tran)
    else:
        body = until_control(until, [r[0] for r in rows], rows[0][2], run.vdd, tran)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"] + alters + \
        body + [f"wrdata {runenv.spice_path(out)} {' '.join(vecs)}", "quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path, out, tstop, vecs


# --------------------------------------------------------------------------- phases

def rising_phases(t, v, vdd):
    """Rising vdd/2 crossings of v as (absolute time in ps, phase in ps modulo 125)."""
    tc = crossings(np.asarray(t), np.asarray(v), vdd / 2, +1) * 1e12
    return tc, np.mod(tc - T0_PS, PERIOD_PS)


def unwrap_near(phases, ref):
    """Each phase moved by whole periods to lie within half a period of `ref`."""
    p = np.asarray(phases, dtype=float)
    return p - PERIOD_PS * np.round((p - ref) / PERIOD_PS)


def code_window(tc, ph, t_on, t_off, tol=SETTLED_PS):
    """The crossings of one code's window [t_on, t_off) (ps): its settled phase (the mean of the
    last three crossings, two periods), whether they agree within `tol`, and the window's
    crossings unwrapped around the settled phase. Raises MeasureError on fewer than 3 crossings."""
    sel = (tc >= t_on) & (tc < t_off)
    if np.count_nonzero(sel) < 3:
        raise MeasureError(f"fewer than 3 rising crossings in the window {t_on:.1f}-{t_off:.1f} ps")
    t_w, p_w = tc[sel], ph[sel]
    last = p_w[-3:]
    ref = last[-1]
    last = unwrap_near(last, ref)
    final = float(np.mean(last))
    spread = float(np.max(last) - np.min(last))
    p_w = unwrap_near(p_w, final)
    return {"phase": final % PERIOD_PS, "spread": spread, "settled": spread <= tol,
            "t": t_w, "p": p_w}


def transient(t_w, p_w, final, t_on, tol=SETTLE_TOL_PS):
    """The code-change transient in one window: the largest |phase - final| over its crossings
    (ps) and the time (ns) from the change at t_on to the first crossing after which every one
    stays within `tol` of the final phase."""
    dev = np.abs(np.asarray(p_w) - final)
    if len(dev) == 0:
        raise MeasureError("no crossings after the code change")
    peak = float(np.max(dev))
    out = np.nonzero(dev > tol)[0]
    if len(out) == 0:
        settle = 0.0
    else:
        k = out[-1] + 1
        if k >= len(dev):
            raise MeasureError("the phase does not settle within the window")
        settle = (t_w[k] - t_on) / 1e3
    return peak, float(settle)


def unwrap_codes(phases):
    """The 64 phases (code order) unwrapped into a monotonic-looking sequence: each code's phase
    moved by whole periods to lie within half a period of the previous code's."""
    p = np.asarray(phases, dtype=float)
    if p.shape != (N_CODES,) or not np.all(np.isfinite(p)):
        raise MeasureError(f"need {N_CODES} finite phases, got {p.shape}")
    u = p.copy()
    for k in range(1, N_CODES):
        u[k] = unwrap_near(u[k], u[k - 1])
    return u


def step_inl(phases):
    """(largest step, INL) in ps over the 64 codes as section 4 defines them: the phases
    unwrapped, the largest adjacent step by magnitude with the wrap 63 -> 0 included (the phase at
    code 0 one period later), and the largest magnitude against the ideal line of 125/64 ps a code
    with the mean difference removed. The steps' sign is checked: the phase must grow with the
    code over the whole span (one period from code 0 back to code 0); a span that is not one
    period (a code run backwards or a quadrant lost) raises."""
    u = unwrap_codes(phases)
    wrap = unwrap_near(u[0] + PERIOD_PS, u[-1])
    span = wrap - u[0]
    if abs(span - PERIOD_PS) > PERIOD_PS / 4:
        raise MeasureError(f"the phases do not span one period over the codes (span {span:.2f} ps)")
    steps = np.diff(np.append(u, wrap))
    step = float(np.max(np.abs(steps)))
    ideal = np.arange(N_CODES) * LSB_PS
    err = u - ideal
    err -= np.mean(err)
    inl = float(np.max(np.abs(err)))
    return step, inl, steps


def spacing(ckd_phase, cke_phase):
    """Edge slice against data slice: cke's phase less ckd's, modulo 125 ps, at each code (ps)."""
    d = np.mod(np.asarray(cke_phase, float) - np.asarray(ckd_phase, float), PERIOD_PS)
    return d


# --------------------------------------------------------------------------- runs

def chains(n):
    """The 64 codes split into n contiguous chains."""
    n = max(1, min(n, N_CODES))
    edges = np.linspace(0, N_CODES, n + 1).round().astype(int)
    return [list(range(edges[i], edges[i + 1])) for i in range(n)]


def run_decks(run, folder, n, write, parse, workers, drawn):
    """Write and run n chain decks side by side and read them back: write(i, path, ic, op_only)
    returns write_deck's (deck, out, tstop, vecs) for chain i; parse(i, text) its (rows, tstop
    in s) from the run's log (None: the rows and tstop it was written with). A drawn chain
    (`drawn`) starts from the matched chain's operating point at its first code: its own does
    not converge (the clock buffers' inputs sit near their threshold:
    docs/notes/lane-die-operating-point.md), and it settles to its own state in its lead-in
    window (rows[0], which no figure reads). Returns per chain (rows, t, vectors) and the CPU
    seconds that the ngspice runs took (children's user + system time); a run that stops short
    of its tstop raises."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    c0 = os.times()
    ics = [None] * n
    subs = []
    for i in range(n):
        subs.append(folder / f"chain{i}")
        subs[-1].mkdir(exist_ok=True)
    if drawn:
        ops = [write(i, subs[i] / f"chain{i}_op.sp", None, True)[0] for i in range(n)]
        texts = runenv.ngspice_many(ops, run, workers)
        ics = [read_op_print(text, min_nodes=50) for text in texts]
    decks = [write(i, subs[i] / f"chain{i}.sp", ics[i], False) for i in range(n)]
    texts = runenv.ngspice_many([d[0] for d in decks], run, workers)
    parsed = [parse(i, text) for i, text in enumerate(texts)]
    c1 = os.times()
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    results = []
    for (deck, out, tstop, vecs), (rows, stop) in zip(decks, parsed):
        t, w = read_wrdata(out, vecs)
        stop = tstop if stop is None else stop
        if t[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{deck.name} stopped at {t[-1]:.4e} s, short of {stop:.4e} s")
        results.append((rows, t, w))
    return results, cpu


def run_chains(run, folder, rows_list, load, workers, tstep_ps=1.0, draws=None, until=None):
    """Write and run one deck a chain, side by side (each with `draws`, write_deck; run_decks);
    returns per chain (rows, t, vectors) and the CPU seconds that the ngspice runs took. With
    `until` each chain's windows end where its codes settle (until_control), and the rows
    returned are the ones its script ran (parse_windows)."""
    def write(i, path, ic, op_only):
        if op_only:
            return write_deck(run, path, rows_list[i], load, tstep_ps, op_only=True)
        return write_deck(run, path, rows_list[i], load, tstep_ps, draws, ic, until=until)

    def parse(i, text):
        rows = rows_list[i]
        if until is None:
            return rows, None
        got = parse_windows(text, [r[0] for r in rows], rows[0][2])[0]
        return got, got[-1][2] * 1e-12
    return run_decks(run, folder, len(rows_list), write, parse, workers, bool(draws))


def analyse(results, vdd, nets=NETS, codes=range(N_CODES)):
    """Per code and net: settled phase, spread of its last three crossings, and the code-change
    transient (peak, settling) of each window."""
    table = {}
    for rows, t, w in results:
        for code, t_on, t_off in rows[1:]:
            entry = table.setdefault(code, {})
            for net in nets:
                tc, ph = rising_phases(t, w[f"v({net})"], vdd)
                try:
                    win = code_window(tc, ph, t_on, t_off)
                except MeasureError:
                    # too few crossings to tell: not settled (the caller retries or fails)
                    entry[net] = {"phase": float("nan"), "spread": float("inf"),
                                  "settled": False, "peak": float("inf"),
                                  "settle": float("inf")}
                    continue
                final = float(np.mean(win["p"][-3:]))
                try:
                    peak, settle = transient(win["t"], win["p"], final, t_on)
                except MeasureError:
                    # still outside the tolerance at the window's last crossings
                    peak, settle = float(np.max(np.abs(win["p"] - final))), float("inf")
                entry[net] = {"phase": win["phase"], "spread": win["spread"],
                              "settled": win["settled"], "peak": peak, "settle": settle}
    missing = [c for c in codes if c not in table]
    if missing:
        raise MeasureError(f"codes not measured: {missing}")
    return table


PI_OPTIONS = ".option abstol=1e-12 vntol=1e-6 klu"   # see write_deck and docs/notes/pi-bench-cost.md
T_START_PS = 800.0       # from the DC operating point to a chain's first code change
# With a die's draws a chain starts from the matched operating point (run_chains), and the slices'
# bias settles from it to the die's own more slowly: at ss, die 1's code 7 still crept by 0.05 ps
# a period after 800 ps of lead-in and 1 ns of retry (sign-off run, 2026-12-20). A drawn chain
# gets 3 ns of lead-in at its start code before its first code change.
T_START_DRAWN_PS = 3000.0
DWELL_SMALL_PS = 750.0   # fixed windows (write_deck without `until`): six periods a code
DWELL_BIG_PS = 875.0     # codes 0, 8, 16, ...: a change that moves the weight-8 cell
TSTEP_PS = 2.0           # largest time step, as the lane (docs/notes/lane-timestep.md)

# The windows of the chains end where each code has settled (Until, until_control), tested by the
# deck's own script at each period boundary: the last three crossings of all four clock nets
# within STOP_PS, where the bench's settled test reads ckd and cke within SETTLED_PS. STOP_PS is
# 0.01 ps inside SETTLED_PS because the script's crossings (ngspice's meas) and the bench's (the
# waveform file) differ by a few thousandths of a ps: at the bare 0.1 ps, code 60 at tt passed
# the script's test and read 0.104 ps in the bench's, and was retried (commit 80a2da4). At least
# MIN_PERIODS after a change (three crossings), at most MAX_PERIODS (1.5 ns, twice the old
# six-period window); a code not settled by then is retried alone from the code before it for up
# to RETRY_PERIODS (3 ns), and the bench fails if it still is not settled. The windows that this
# gives, against the fixed windows they replaced and against a tighter stop:
# docs/notes/pi-bench-cost.md.
STOP_PS = SETTLED_PS - 0.01
MIN_PERIODS = 3
MAX_PERIODS = 12
RETRY_PERIODS = 24
CHAIN_UNTIL = Until(NETS, STOP_PS, MIN_PERIODS, MAX_PERIODS)
RETRY_UNTIL = Until(NETS, STOP_PS, MIN_PERIODS, RETRY_PERIODS)


def dwell(code):
    return DWELL_BIG_PS if code % 8 == 0 else DWELL_SMALL_PS


def split(codes, n):
    """`codes` (a list) in n contiguous chains (fewer when there are fewer codes)."""
    n = max(1, min(n, len(codes)))
    edges = np.linspace(0, len(codes), n + 1).round().astype(int)
    return [list(codes[edges[i]:edges[i + 1]]) for i in range(n)]


def unsettled(table, codes, nets):
    return [c for c in codes if not all(table[c][n]["settled"] for n in nets)]


# The codes of a measurement go in CHAINS contiguous chains, whatever the number of runs side by
# side (runenv.jobs(), KASCADERX_JOBS): a chain's first code starts from the operating point and
# each later one from the code before it, so the split is part of the measurement, and no figure
# may depend on how many cores ran it.
CHAINS = 2


def measure(run, folder, codes, load, settle_nets, draws=None, chains_of=None, counts=None,
            tstep_ps=TSTEP_PS):
    """Each code of `codes` in CHAINS chains, run runenv.jobs() side by side (`chains_of` gives
    the chains instead), each window ended where the code has settled (CHAIN_UNTIL), then every code that
    is not settled on `settle_nets` once more alone (RETRY_UNTIL); raises if one still is not.
    Returns (table as analyse() gives it, CPU seconds, codes retried, the chains' results).
    `counts` (a dict), when given, receives "time_points": the time points of every transient
    run (the chains' and the retries' waveform files); `tstep_ps` is the decks' largest time
    step."""
    folder = pathlib.Path(folder)
    jobs = runenv.jobs()
    t_start = T_START_DRAWN_PS if draws else T_START_PS
    per = lambda _: PERIOD_PS   # noqa: E731  (the windows' times come from the deck's log)
    groups = chains_of if chains_of is not None else split(list(codes), CHAINS)
    rows_list = [schedule(ch, t_start, per) for ch in groups]
    results, cpu = run_chains(run, folder / "chains", rows_list, load, jobs, tstep_ps, draws,
                              until=CHAIN_UNTIL)
    table = analyse(results, run.vdd, codes=codes)
    points = sum(len(t) for _, t, _ in results)
    retried = unsettled(table, codes, settle_nets)
    if retried:
        rows_list = [schedule([c], t_start, per) for c in retried]
        res2, cpu2 = run_chains(run, folder / "retry", rows_list, load, jobs, tstep_ps, draws,
                                until=RETRY_UNTIL)
        cpu += cpu2
        points += sum(len(t) for _, t, _ in res2)
        table.update(analyse(res2, run.vdd, codes=retried))
        still = unsettled(table, codes, settle_nets)
        if still:
            raise MeasureError(f"codes not settled within {SETTLED_PS} ps after a retry of "
                               f"up to {RETRY_PERIODS} periods: {still}")
    if counts is not None:
        counts["time_points"] = int(points)
    return table, cpu, retried, results


def windows(results):
    """Each code's window in periods (code-change to window end) over a run's chains."""
    return {code: round((t_off - t_on) / PERIOD_PS) for rows, _, _ in results
            for code, t_on, t_off in rows[1:]}


def phase_shift(table_a, table_b, codes, nets=NETS):
    """Per code and net: table_a's settled phase less table_b's (ps), the difference taken
    within half a period (the phases are modulo 125 ps); a phase missing or not finite in
    either raises."""
    out = {}
    for c in codes:
        out[c] = {}
        for n in nets:
            try:
                a, b = float(table_a[c][n]["phase"]), float(table_b[c][n]["phase"])
            except KeyError:
                raise MeasureError(f"no phase of {n} at code {c} in both tables") from None
            if not (np.isfinite(a) and np.isfinite(b)):
                raise MeasureError(f"the phase of {n} at code {c} is not finite")
            out[c][n] = float(unwrap_near(a - b, 0.0))
    return out


def edge_times(t, v, vdd, t_from=0.0):
    """Mean 10-90 % rise and 90-10 % fall times (ps) of a rail-to-rail clock after t_from (s):
    each 90 % rising crossing paired with the last 10 % rising crossing before it, and the same
    for falling edges. Raises when either kind of edge is missing."""
    t = np.asarray(t)
    v = np.asarray(v)
    out = []
    for d, a, b in ((+1, 0.1, 0.9), (-1, 0.9, 0.1)):
        ta = crossings(t, v, a * vdd, d)
        tb = crossings(t, v, b * vdd, d)
        ta, tb = ta[ta >= t_from], tb[tb >= t_from]
        dur = []
        for x in tb:
            before = ta[ta < x]
            if len(before):
                dur.append(x - before[-1])
        if not dur:
            raise MeasureError("no complete edge to time")
        out.append(float(np.mean(dur)) * 1e12)
    return out[0], out[1]


def delay_rising(t, v_in, v_out, vdd, t_from=0.0, max_ps=60.0):
    """Mean delay (ps) from each rising vdd/2 crossing of v_in to the next of v_out (within
    max_ps), after t_from (s)."""
    ti = crossings(np.asarray(t), np.asarray(v_in), vdd / 2, +1)
    to = crossings(np.asarray(t), np.asarray(v_out), vdd / 2, +1)
    ds = []
    for x in ti[ti >= t_from]:
        nxt = to[to > x]
        if len(nxt) and (nxt[0] - x) * 1e12 < max_ps:
            ds.append((nxt[0] - x) * 1e12)
    if not ds:
        raise MeasureError("no input edge followed by an output edge")
    return float(np.mean(ds))


def fold_quadrants(p):
    """The 64-code phase tables of ckd and cke from the four nets at codes 0..15. The edge slice
    is the data slice with its clocks turned by 90 degrees, and code n + 16 is code n with the
    quadrant turned by 90 degrees, so the data slice at n + 16 runs as the edge slice at n; and
    out_n at code n runs as out_p at n + 32 (both signs flipped), so ckd_b at n stands for ckd at
    n + 32. p[net][n] is the phase of net at code n (n = 0..15)."""
    for net in NETS:
        if len(p[net]) != 16:
            raise MeasureError(f"need 16 phases of {net}, got {len(p[net])}")
    ckd = list(p["ckd"]) + list(p["cke"]) + list(p["ckd_b"]) + list(p["cke_b"])
    cke = list(p["cke"]) + list(p["ckd_b"]) + list(p["cke_b"]) + list(p["ckd"])
    return [float(x) for x in ckd], [float(x) for x in cke]


def worst_code_change(table, codes, nets=NETS):
    """The worst code-change transient of a run (as analyse() tabulates it): the largest
    |phase - settled phase| (ps) and the longest settling (ns) over the codes' windows and the
    nets; raises when one never settled."""
    peak = max(float(table[c][n]["peak"]) for c in codes for n in nets)
    settle = max(float(table[c][n]["settle"]) for c in codes for n in nets)
    if not (np.isfinite(peak) and np.isfinite(settle)):
        raise MeasureError("a code change did not settle within its window")
    return peak, settle


def light(run, folder, draws=None):
    """The phases of ckd and cke at all 64 codes for the link model, from the light run: codes
    0..15 only, each settled on all four clock nets, the other codes by the slices' quadrant
    symmetry (fold_quadrants); the slicers and demultiplexers are left out of the clock nets'
    load. `draws`: a die's draws by path in rx_lane ({"xck.xpid.<device>": V, ...}; the deck's
    Xck and Xbias are rx_lane's), each altered onto its device before the transient; a draw
    that names no transistor of the light deck raises (deck_draws(table) picks a whole table's
    share)."""
    codes = list(range(16))
    table, cpu, retried, _ = measure(run, folder, codes, "light", NETS, draws)
    p = {net: [table[c][net]["phase"] for c in codes] for net in NETS}
    ckd, cke = fold_quadrants(p)
    step, inl, _ = step_inl(ckd)
    peak, settle = worst_code_change(table, codes)
    return {"ckd_phase_ps": ckd, "cke_phase_ps": cke, "step_ps": step, "inl_ps": inl,
            "code_change_transient_ps": peak, "code_change_settle_ns": settle,
            "cpu_s": float(cpu), "codes_retried": len(retried), "draws": len(draws or {}),
            "leaves_out": "the slicers and demultiplexers on ckd, ckd_b, cke and cke_b (their "
                          "clock pins); and codes 16 to 63, which are taken from codes 0 to 15 "
                          "of the other three nets by the slices' quadrant symmetry, so the "
                          "difference between the four nets' loads (the div2 chain on ckd only) "
                          "is left out. rx_clocks itself (slices, clk_buf, wires, div2 chain) "
                          "and bias_gen are in."}


# --------------------------------------------------------------------------- a die's four nets

DATA_NETS = ("ckd", "ckd_b")          # the clock nets that sample data (the data clock's phases)
# Each edge net against its data net (the edge slice a quarter period behind the data slice),
# and each odd net against its even net (half a period behind).
EDGE_PAIRS = (("cke", "ckd"), ("cke_b", "ckd_b"))
ODD_PAIRS = (("ckd_b", "ckd"), ("cke_b", "cke"))
TABLE_KEYS = {net: f"{net}_phase_ps" for net in NETS}


def back_step(steps):
    """The largest step against the direction of the others (the direction of the whole span,
    one period forward) in a table's 64 steps (step_inl's, the wrap 63 -> 0 last): (its
    magnitude, the code k whose step to k + 1 it is), (0.0, -1) when every step goes forward."""
    steps = np.asarray(steps, float)
    forward = 1.0 if steps.sum() > 0 else -1.0
    back = np.where(forward * steps < 0, np.abs(steps), 0.0)
    k = int(np.argmax(back))
    if not back[k] > 0:
        return 0.0, -1
    return float(back[k]), k


def net_skew(phases, ref_phases, offset_ps):
    """One net's phase against another's plus `offset_ps` at each of the 64 codes, each taken
    within half a period of 0 (ps): (the signed value of the largest magnitude, its code, the 64
    differences). A positive value is the net late against where the other puts it."""
    a = np.asarray(phases, float)
    b = np.asarray(ref_phases, float)
    if a.shape != (N_CODES,) or b.shape != (N_CODES,):
        raise MeasureError(f"need {N_CODES} phases of each net, got {a.shape} and {b.shape}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasureError("a phase is not finite")
    d = unwrap_near(a - b - offset_ps, 0.0)
    k = int(np.argmax(np.abs(d)))
    return float(d[k]), k, d


def _tables(tables):
    """The four nets' 64-code tables from `tables` ({net: phases} or {net_phase_ps: phases}), as
    arrays; a net missing, short or not finite raises."""
    out = {}
    for net in NETS:
        t = tables.get(net, tables.get(TABLE_KEYS[net]))
        if t is None:
            raise MeasureError(f"no phase table of {net}")
        arr = np.asarray(t, dtype=float)
        if arr.shape != (N_CODES,):
            raise MeasureError(f"the table of {net} holds {arr.size} codes, not {N_CODES}")
        if not np.all(np.isfinite(arr)):
            raise MeasureError(f"the table of {net} has a phase that is not finite")
        out[net] = arr
    return out


def four_net_figures(tables):
    """The figures of the four clock nets' 64-code tables, none folded (specification, section
    9, lane.pi_step_ps and lane.pi_inl_ps; `tables` {net or net_phase_ps: 64 phases, ps}):

      step_ps, inl_ps      over the data nets (DATA_NETS: ckd and ckd_b), each as step_inl
                           defines it on the net's own 64 codes (the wrap 63 -> 0 included), the
                           worst over the two nets, with the net it is on (step_net, inl_net);
      back_step_ps, back_step_code, back_step_net
                           the largest step against the direction of the others over the data
                           nets (back_step): its magnitude, the code it steps from and its net
                           (0.0, -1 and "" when there is none);
      nets                 {net: {"step_ps", "inl_ps", "back_step_ps", "back_step_code"}} of
                           each data net;
      edge_skew_ps, edge_skew_net, edge_skew_code
                           the edge nets against their data nets + 31.25 ps (cke against ckd,
                           cke_b against ckd_b; net_skew): the signed value of the largest
                           magnitude over the codes and both phases, the edge net it is on and
                           its code; edge_skew_even_ps (cke) and edge_skew_odd_ps (cke_b) each;
      odd_skew_ckd_b_ps, odd_skew_cke_b_ps (and _code)
                           each odd net against its even net + 62.5 ps (ckd_b against ckd, cke_b
                           against cke), the signed value of the largest magnitude over codes.

    A table missing, short, not finite or not spanning one period (any of the four) raises
    MeasureError."""
    t = _tables(tables)
    nets = {}
    for net in DATA_NETS:
        step, inl, steps = step_inl(t[net])
        b, k = back_step(steps)
        nets[net] = {"step_ps": float(step), "inl_ps": float(inl), "back_step_ps": b,
                     "back_step_code": k}
    for net in NETS:
        if net not in DATA_NETS:
            step_inl(t[net])        # an edge net's table must span one period too (else raises)
    out = {"nets": nets}
    for key in ("step_ps", "inl_ps", "back_step_ps"):
        # the worst over the data nets; the first of DATA_NETS on a tie
        net = max(DATA_NETS, key=lambda n: (nets[n][key], -DATA_NETS.index(n)))
        out[key] = nets[net][key]
        out[key[:-3] + "_net"] = net
    if out["back_step_ps"] > 0:
        out["back_step_code"] = nets[out["back_step_net"]]["back_step_code"]
    else:
        out.update(back_step_ps=0.0, back_step_code=-1, back_step_net="")
    edge = {}
    for e, d in EDGE_PAIRS:
        edge[e] = net_skew(t[e], t[d], SPACING_PS)[:2]
    worst = max((n for n, _ in EDGE_PAIRS), key=lambda n: (abs(edge[n][0]), n == "cke"))
    out.update(edge_skew_ps=edge[worst][0], edge_skew_net=worst, edge_skew_code=edge[worst][1],
               edge_skew_even_ps=edge["cke"][0], edge_skew_odd_ps=edge["cke_b"][0])
    for o, ev in ODD_PAIRS:
        v, k, _ = net_skew(t[o], t[ev], PERIOD_PS / 2)
        out[f"odd_skew_{o}_ps"] = v
        out[f"odd_skew_{o}_code"] = k
    return out


def die_tables(run, folder, draws=None, counts=None, tstep_ps=TSTEP_PS):
    """A die's interpolators for its link model, from the light load (as light() states it: the
    slicers and demultiplexers left out of the clock nets' load; rx_clocks whole and bias_gen
    in) with `draws` (a die's draws by rx_lane path, as light() takes them; deck_draws(table)
    picks a whole table's share): all 64 codes, each settled on all four clock nets and none
    taken from another code or net. Returns the four tables (ckd_phase_ps, ckd_b_phase_ps,
    cke_phase_ps, cke_b_phase_ps, ps, each net's own rising vdd/2 crossing after the bench's
    0-degree clock's), four_net_figures of them (step_ps and inl_ps the worst over the data
    nets, named; the back step; pi_edge_skew_ps, the edge nets against their data nets + 31.25
    ps; each odd net against its even net + 62.5 ps), the code-change transient over the 64
    codes and four nets (code_change_transient_ps, code_change_settle_ns), and the run's counts:
    cpu_s, codes_retried, time_points (the transients' time points), draws. `tstep_ps`: the
    decks' largest time step (TSTEP_PS, as every chain deck)."""
    codes = list(range(N_CODES))
    got = {}
    table, cpu, retried, _ = measure(run, folder, codes, "light", NETS, draws, counts=got,
                                     tstep_ps=tstep_ps)
    tables = {TABLE_KEYS[net]: [float(table[c][net]["phase"]) for c in codes] for net in NETS}
    fig = four_net_figures(tables)
    peak, settle = worst_code_change(table, codes)
    out = {**tables, **{k: v for k, v in fig.items()}}
    out.update(pi_edge_skew_ps=fig["edge_skew_ps"], code_change_transient_ps=peak,
               code_change_settle_ns=settle, cpu_s=float(cpu), codes_retried=len(retried),
               time_points=int(got["time_points"]), draws=len(draws or {}),
               leaves_out="the slicers and demultiplexers on ckd, ckd_b, cke and cke_b (their "
                          "clock pins). rx_clocks itself (slices, clk_buf, wires, div2 chain) "
                          "and bias_gen are in; every code is measured on every net.")
    if counts is not None:
        counts.update(got)
    return out
