"""Device noise at the slicer's decision, for the link model's voltage budget (schematic runs in
ngspice, the arithmetic here). Two parts, added in power:

Front end (frontend_noise): the differential output noise of the front end at the slicer input
net, from ngspice `.noise` at each boost code. The deck is the front end of the ac bench
(kascaderx/frontend_meas.py: rx_term, lvl_shift, fe_trim at code 32, two ctle_stage, bias_gen
with the bench's 20 uA reference, the four slicers of the lane as its load, clock low, and the
lane's wires), driven as in the lane: the channel is a matched line, so the pads see the
transmitter's 50 Ohm a side (whose thermal noise is the line's, at the run's temperature) through
the link's 100 nF AC coupling a side (benches/fixtures/channel.sp), and rx_term's 50 Ohm a side
to its centre tap sets the pads' common mode. The sweep runs from 1 Hz to 1 THz, 20 points a
decade. The deck keeps ngspice's Sparse 1.3 solver (`.option sparse`): KLU refuses `.noise`
("not (yet) supported"), so a deck that asks for KLU has no noise run.

The band the slicer sees, [F_LO, the sweep's end]:
  low bound  F_LO = 1 / (2 pi (50 + 50 Ohm) 100 nF) = 15.9 kHz, the AC coupling's corner: below
             it the source's noise is blocked, and what the front end adds there (its devices'
             flicker noise) moves as slowly as the offset it trims. The run from the sweep's
             start (1 Hz) is kept beside it (rms_from_start_mv) to show how little it is.
  high bound the density's own fall above the front end's peaking: the slicer's aperture (about
             3 ps, kascaderx/slicer_meas.py) passes far more than the front end, so no sampling
             filter is applied (the estimate errs high). f_hi_hz is the lowest frequency above
             which the rest of the band adds less than 1 % to the rms; the run fails unless the
             last decade of the sweep adds less than 1 % (the density has fallen before its end).

Slicer (slicer_noise): an estimate, not a `.noise` of the whole cell: the StrongARM's decision
is a transient, and with its clock high its only steady state is the balanced latch, whose loop
gain above one leaves no noise analysis to run. What it is made of:
  - the integration: one transient of the slicer bench of kascaderx/slicer_meas.py (one slicer as
    in the lane, its clock through clk_buf, inputs at the front end's output common mode) at
    +0.5 and -0.5 mV differential. The integration starts at the clock pin's vdd/2 rise (t0) and
    ends at the peak of the integrating nodes' differential gain A(t) = d(v(di_n) - v(di_p)) /
    d(v_in) (t1), after which the cross-coupled pair takes over; T = t1 - t0, A = A(t1).
  - the pair's noise over the integration: `.noise` of the cell with its clock pin held at its
    mid-integration voltage, the inputs at the common mode, and the integrating nodes di_p, di_n
    and the latch nodes so_p, so_n held by sources at their mid-integration voltages (the
    balanced point: a copy of the cell with those nodes as ports, slicer_probe). The output is the
    difference of the two di sources' currents (what the pair, the tail and the trim sources put
    on the integrating nodes); ngspice refers it to the input: S_in(f). Integrating for T is a
    boxcar, so sigma_int^2 = integral of S_in(f) sinc^2(pi f T) df (S_in / (2 T) for a white
    density).
  - the reset: each integrating node is left at vdd with kT/C by its precharge switch (C from an
    ac run of the same bias, the di node's capacitance at 10 GHz); the two nodes' difference,
    2 kT / C, referred to the input through A: sigma_reset^2 = 2 kT / (C A^2).
  sigma_slicer = sqrt(sigma_int^2 + sigma_reset^2). Left out: the cross-coupled pair's noise
  after t1 (divided by the gain built up by then), the latch nodes' own reset, the clock's edge
  noise (timing, not voltage).

For the model (pure functions): total_rms_mv (the two parts in power) and eye_net_noise_mv (the
voltage budget's net eye less 2 Q sigma: at an estimated 1e-12 each of the two levels moves by
Q sigma toward the threshold, Q = Q_1E12 = 7.03, the link model's).

Standalone: build/venv/bin/python -m kascaderx.noise_meas --corner tt --dir build/noise/tt
"""

from __future__ import annotations

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from kascaderx import runenv
from kascaderx import frontend_meas as fm
from kascaderx import slicer_meas as sm
from kascaderx.measure import MeasureError, crossings, read_wrdata

K_B = 1.380649e-23
Q_1E12 = 7.03            # the link model's Gaussian tail at 1e-12 (kascaderx/model.py)
R_SOURCE = 50.0          # the transmitter's source a side (the matched channel's impedance)
R_TERM = 50.0            # rx_term a side
C_AC = 100e-9            # the link's AC coupling a side (benches/fixtures/channel.sp)
F_LO = 1.0 / (2 * math.pi * (R_SOURCE + R_TERM) * C_AC)
SWEEP = (1.0, 1e12, 20)  # the front end's sweep: start, stop (Hz), points a decade
SLICER_SWEEP = (1e6, 1e12, 20)
SETTLE_PCT = 1.0         # the band's top: the rest adds less than this to the rms
F_CAP = 10e9             # the integrating node's capacitance is read at this frequency
DV_IN = 1e-3             # the slicer runs' differential input step (V), +-DV_IN / 2
CODES = (0, 1, 2, 3)
NOISE_OPTIONS = ".option sparse"


# --------------------------------------------------------------------------- arithmetic

def _check_density(f, density, what):
    f = np.asarray(f, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != d.shape or f.size < 2:
        raise MeasureError(f"{what}: frequency and density must be one-dimensional and equal")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))):
        raise MeasureError(f"{what}: a value is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{what}: frequency must be positive and increasing")
    if np.any(d < 0):
        raise MeasureError(f"{what}: a noise density is negative")
    return f, d


def band_power(f, density, f_lo=None, f_hi=None):
    """The integral of density^2 over [f_lo, f_hi] (V^2 for a density in V/sqrt(Hz), as ngspice
    writes onoise_spectrum). Each interval of the sweep is taken as a power law through its two
    ends (exact for a flat density and for a density falling as a power of f; a log-spaced sweep
    of a smooth density is near one on each interval); a bound inside an interval cuts it on that
    law. Bounds default to the sweep's ends and must lie within it."""
    f, d = _check_density(f, density, "noise density")
    lo = f[0] if f_lo is None else float(f_lo)
    hi = f[-1] if f_hi is None else float(f_hi)
    if not f[0] * (1 - 1e-12) <= lo < hi <= f[-1] * (1 + 1e-12):
        raise MeasureError(f"band {lo:.4g} to {hi:.4g} Hz is not within the sweep "
                           f"{f[0]:.4g} to {f[-1]:.4g} Hz")
    s = d * d
    total = 0.0
    for k in range(f.size - 1):
        a, b = max(f[k], lo), min(f[k + 1], hi)
        if b <= a:
            continue
        total += _segment(f[k], f[k + 1], s[k], s[k + 1], a, b)
    return total


def _segment(f1, f2, s1, s2, a, b):
    """Integral over [a, b] within [f1, f2] of the power law through (f1, s1) and (f2, s2)."""
    if s1 <= 0 or s2 <= 0:
        # a zero end: linear in f on this interval
        sa = s1 + (s2 - s1) * (a - f1) / (f2 - f1)
        sb = s1 + (s2 - s1) * (b - f1) / (f2 - f1)
        return 0.5 * (sa + sb) * (b - a)
    n = math.log(s2 / s1) / math.log(f2 / f1)
    sa = s1 * (a / f1) ** n
    if abs(n + 1) < 1e-9:
        return sa * a * math.log(b / a)
    return sa * a * ((b / a) ** (n + 1) - 1) / (n + 1)


def band_rms(f, density, f_lo=None, f_hi=None):
    """sqrt(band_power): the rms (V) of the noise over the band."""
    return math.sqrt(band_power(f, density, f_lo, f_hi))


def settled_top(f, density, f_lo, pct=SETTLE_PCT):
    """The band's top: the lowest sweep frequency f_hi at which the rms over [f_lo, f_hi] is
    within pct % of the rms to the sweep's end. Raises when the sweep's last decade still adds
    pct % or more (the density has not fallen before the sweep ends) or when the band holds no
    noise."""
    f, d = _check_density(f, density, "noise density")
    full = band_rms(f, d, f_lo)
    if not full > 0:
        raise MeasureError("the noise band holds no noise (a zero density)")
    last = f[-1] / 10
    if last <= f_lo or band_rms(f, d, f_lo, last) < (1 - pct / 100) * full:
        raise MeasureError(f"the noise density has not fallen by the sweep's end ({f[-1]:.3g} Hz): "
                           f"its last decade adds {pct:g} % or more to the rms")
    for fk in f[f > f_lo]:
        if band_rms(f, d, f_lo, fk) >= (1 - pct / 100) * full:
            return float(fk)
    return float(f[-1])


def boxcar_power(f, density, t_int):
    """The variance (V^2) of a density (V/sqrt(Hz), one-sided) averaged over a window of t_int
    seconds: the integral of density^2 |sinc(pi f t_int)|^2 df over the sweep, with the part above
    the sweep's end taken at its last density (white) and the window's mean fall, 1 / (2 (pi f
    t_int)^2): S_end / (2 pi^2 t_int^2 f_end). For a white density S the whole is S / (2 t_int)."""
    f, d = _check_density(f, density, "noise density")
    if not (isinstance(t_int, (int, float)) and math.isfinite(t_int) and t_int > 0):
        raise MeasureError(f"integration time {t_int!r} is not a positive time")
    # a fine grid within each decade: the sinc's nulls are narrow against the sweep's points
    g = np.geomspace(f[0], f[-1], max(2000, int(400 * math.log10(f[-1] / f[0]))))
    logd = np.interp(np.log(g), np.log(f), np.log(np.maximum(d, 1e-300)))
    s = np.exp(2 * logd) * np.sinc(g * t_int) ** 2       # numpy's sinc(x) = sin(pi x) / (pi x)
    inside = float(np.trapezoid(s, g))
    tail = d[-1] ** 2 / (2 * math.pi ** 2 * t_int ** 2 * f[-1])
    return inside + tail


def total_rms_mv(frontend_mv, slicer_mv):
    """The two parts of the noise at the decision, independent, added in power (mV rms)."""
    vals = []
    for name, v in (("front end", frontend_mv), ("slicer", slicer_mv)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise MeasureError(f"the {name}'s noise {v!r} is not a non-negative rms")
        vals.append(float(v))
    return math.hypot(*vals)


def eye_net_noise_mv(eye_net_mv, sigma_mv, q=Q_1E12):
    """The voltage budget's net eye less the noise at an estimated 1e-12: each of the two levels
    moves toward the threshold by q sigma, so the eye loses 2 q sigma (mV; model). Negative when
    the noise closes it."""
    for name, v in (("net eye", eye_net_mv), ("sigma", sigma_mv), ("q", q)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise MeasureError(f"{name} {v!r} is not a number")
    if sigma_mv < 0 or q <= 0:
        raise MeasureError("sigma must be non-negative and q positive")
    return float(eye_net_mv) - 2 * float(q) * float(sigma_mv)


# --------------------------------------------------------------------------- reading

def read_noise(path, names=("onoise_spectrum",)):
    """(f, {name: density}) from an ngspice noise wrdata file (`set wr_singlescale`,
    `set wr_vecnames`: a header `frequency NAME ...`, then rows): a missing file, a header that is
    not that, fewer than ten rows, a non-numeric or non-finite value, a frequency that does not
    increase, or a negative density fails."""
    path = pathlib.Path(path)
    try:
        lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    except OSError as exc:
        raise MeasureError(f"cannot read noise file {path}: {exc}") from exc
    if not lines:
        raise MeasureError(f"noise file {path} is empty")
    header = [h.lower() for h in lines[0]]
    if header != ["frequency", *[n.lower() for n in names]]:
        raise MeasureError(f"noise file {path}: header {lines[0]} is not "
                           f"'frequency {' '.join(names)}'")
    rows = lines[1:]
    if len(rows) < 10:
        raise MeasureError(f"noise file {path}: {len(rows)} rows, not ten or more")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise MeasureError(f"noise file {path} has a non-numeric row") from exc
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"noise file {path}: a row does not match its header")
    f = data[:, 0]
    out = {}
    for k, n in enumerate(names, start=1):
        _check_density(f, data[:, k], f"noise file {path}")
        out[n] = data[:, k]
    return f, out


# --------------------------------------------------------------------------- front end

# The operating point's starts of the front end's noise deck, tried in this order: the front
# end's own (frontend_meas.OP_OPTIONS: no plain Newton try, no gmin stepping), then the same with
# gmin stepping. Under Sparse 1.3 (NOISE_OPTIONS) the first fails on some dies where KLU's runs of
# the same circuit converge (die 8 at ss, boost code 3: source stepping failed); with gmin
# stepping it converges to the same point (v(slc_p), v(slc_n) within 0.1 uV; design run on
# commit d3ebbf5's deck, ngspice 45).
NOISE_STARTS = (fm.OP_OPTIONS, ".option noopiter")


def write_frontend_deck(run, folder, code, sweep=SWEEP, tfe=None, draws=None, start=0):
    """The front end's noise deck at boost `code` (see the module's text), its trim at `tfe`
    (default 32) and `draws` (a die's, frontend_meas.load_draws' result) on by `alter`, the
    operating point from NOISE_STARTS[start] (a later start's deck and output are named
    _start<k>); returns (deck, out)."""
    fm.code_bits(code)
    if isinstance(start, bool) or start not in range(len(NOISE_STARTS)):
        raise MeasureError(f"start must be 0..{len(NOISE_STARTS) - 1}, not {start!r}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"frontend_c{code}" + (f"_start{start}" if start else "")
    deck = folder / f"{stem}.sp"
    out = folder / f"{stem}.txt"
    f0, f1, ppd = sweep
    head = fm.deck_head(run, f"front end output noise, boost code {code}, lane load, "
                             f"corner {run.corner}")
    if head.count(fm.OP_OPTIONS) != 1:
        raise MeasureError("the front end's deck head does not hold its operating-point options once")
    head = [NOISE_STARTS[start] if line == fm.OP_OPTIONS else line for line in head]
    lines = head + [
        NOISE_OPTIONS,
        # the transmitter's source a side (the noise input; its common node floats, as in the
        # ac bench) through the link's AC coupling onto the pads
        "Vsp src_p src_cm dc 0 ac 0.5",
        "Vsn src_n src_cm dc 0 ac -0.5",
        f"Rsp src_p ac_p {R_SOURCE:g}",
        f"Rsn src_n ac_n {R_SOURCE:g}",
        f"Cacp ac_p pad_p {C_AC:g}",
        f"Cacn ac_n pad_n {C_AC:g}",
        *fm.pads_load_control(code, tfe=tfe, draws=draws),
        "op",
        "print v(slc_p) v(slc_n)",
        f"noise v(slc_p,slc_n) Vsp dec {ppd} {f0:g} {f1:g}",
        "setplot noise1",
        f"wrdata {runenv.spice_path(out)} onoise_spectrum",
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    return deck, out


def _density_at(f, density, fx):
    """The density at fx, interpolated in log density against log f."""
    f = np.asarray(f, float)
    d = np.maximum(np.asarray(density, float), 1e-300)
    if not f[0] <= fx <= f[-1]:
        raise MeasureError(f"{fx:.3g} Hz is outside the sweep")
    return float(np.exp(np.interp(math.log(fx), np.log(f), np.log(d))))


def frontend_figures(f, density, f_lo=F_LO):
    """The front end's figures from its output density (V/sqrt(Hz)): rms_mv over [f_lo, the
    sweep's end], f_hi_hz (settled_top), rms_from_start_mv (from the sweep's first point), and
    the density at 8 GHz, density_8g_nv (nV/sqrt(Hz))."""
    f, d = _check_density(f, density, "front end noise")
    if not f[0] < f_lo < f[-1]:
        raise MeasureError(f"the sweep {f[0]:.3g} to {f[-1]:.3g} Hz does not hold the low bound "
                           f"{f_lo:.3g} Hz")
    try:
        top, settled = settled_top(f, d, f_lo), True
    except MeasureError as exc:
        if "has not fallen" not in str(exc):
            raise
        # The density is still flat at the sweep's end (a front end with a broken high-frequency
        # roll-off, e.g. its zero capacitor missing): the plain band has no top, and measure()
        # takes the slicer's sampling window as the band instead (window_rms_mv: its sinc^2
        # falls as 1/f^2, so the rms is bounded); band_settled says which.
        top, settled = float(f[-1]), False
    return {"rms_mv": 1e3 * band_rms(f, d, f_lo), "f_lo_hz": float(f_lo), "f_hi_hz": top,
            "band_settled": settled, "rms_from_start_mv": 1e3 * band_rms(f, d),
            "density_8g_nv": 1e9 * _density_at(f, d, fm.F_NYQ)}


def frontend_noise(run, folder, codes=CODES, draws=None, tfe=None):
    """The front end's output noise at the slicer input at each boost code: {code: figures}
    (frontend_figures, plus the operating point's common mode cm_v). A die's runs: `draws` (its
    table, mismatch.draws; frontend_meas.load_draws picks the deck's devices) and `tfe`
    ({boost code: trim code}, every code asked)."""
    folder = pathlib.Path(folder)
    if draws is not None:
        draws = fm.load_draws(draws)
    if tfe is not None and any(c not in tfe for c in codes):
        raise MeasureError(f"no front-end trim code for boost codes {[c for c in codes if c not in tfe]}")
    def one(c):
        """Code c's deck run from its first start that finds an operating point: (deck, out,
        log, start). A failure that is not the operating point's, or the last start's, raises."""
        for start in range(len(NOISE_STARTS)):
            deck, path = write_frontend_deck(run, folder, c, tfe=None if tfe is None else
                                             int(tfe[c]), draws=draws, start=start)
            try:
                return deck, path, runenv.ngspice(deck, run, deck.with_suffix(".log")), start
            except runenv.SetupError as exc:
                if start + 1 == len(NOISE_STARTS) or "operating point" not in str(exc).lower():
                    raise
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=runenv.jobs()) as pool:
        runs = dict(zip(codes, pool.map(one, codes)))
    out = {}
    for c, (deck, path, log, start) in runs.items():
        vp, vn = _values(log, ["v(slc_p)", "v(slc_n)"])
        cm = (vp + vn) / 2
        if not 0.3 < cm < 0.65:
            raise MeasureError(f"{deck.name}: output common mode {cm:.3f} V is not the front end's")
        f, cols = read_noise(path)
        if f[0] > SWEEP[0] * 1.001 or f[-1] < SWEEP[1] * 0.999:
            raise MeasureError(f"{path}: the sweep stops short ({f[0]:.3g} to {f[-1]:.3g} Hz)")
        out[c] = {**frontend_figures(f, cols["onoise_spectrum"]), "cm_v": cm, "op_start": start,
                  "spectrum": {"f_hz": f.tolist(), "v_per_rthz": cols["onoise_spectrum"].tolist()}}
    return out


# --------------------------------------------------------------------------- slicer

PROBE_NODES = ("di_p", "di_n", "so_p", "so_n")


def probe_subckt(netlist_text):
    """The slicer cell as slicer_probe: its own lines, with its integrating and latch nodes
    (PROBE_NODES) added to its ports, so that a deck can hold them."""
    lines = sm.subckt_text(netlist_text, "slicer")
    head = lines[0].split()
    body = "\n".join(lines[1:-1])
    for n in PROBE_NODES:
        if not re.search(rf"\s{n}\s", " " + body + " "):
            raise MeasureError(f"the slicer cell has no node {n}")
    return [" ".join([".subckt", "slicer_probe", *head[2:], *PROBE_NODES]), *lines[1:-1],
            ".ends slicer_probe"]


def integration_window(t, ck, dv_plus, dv_minus, vdd, dv_in=DV_IN, span=15e-12):
    """The integration from one slicer run pair: t (s), the clock pin's voltage, and the
    differential v(di_n) - v(di_p) of the +dv_in/2 and -dv_in/2 runs on the same time points.
    t0 = the clock's last vdd/2 rise before the last span; t1 = the peak of A(t) =
    (dv_plus - dv_minus) / dv_in within span after t0. Returns t0, t1, t_int = t1 - t0, gain = A(t1).
    Raises when there is no clock edge, when A is not positive there (a swapped input or a node
    read the wrong way), or when its peak sits at the window's end (the integration not over)."""
    t = np.asarray(t, float)
    up = crossings(t, np.asarray(ck, float), 0.5 * vdd, 1)
    up = up[up < t[-1] - span]
    if up.size == 0:
        raise MeasureError("no rising clock edge with the integration after it")
    t0 = float(up[-1])
    a = (np.asarray(dv_plus, float) - np.asarray(dv_minus, float)) / dv_in
    m = (t >= t0) & (t <= t0 + span)
    if m.sum() < 10:
        raise MeasureError("too few time points in the integration window")
    k = int(np.argmax(np.where(m, a, -np.inf)))
    if not a[k] > 0.2:
        raise MeasureError(f"the integrating nodes' gain peaks at {a[k]:.3f}: a positive input "
                           "must pull di_p below di_n")
    if t[k] >= t0 + span * 0.98:
        raise MeasureError("the integrating nodes' gain still grows at the window's end")
    return {"t0_s": t0, "t1_s": float(t[k]), "t_int_s": float(t[k]) - t0, "gain": float(a[k])}


def _tran_lines(bench, dv, out):
    """The slicer bench's deck (kascaderx/slicer_meas.py Bench, from its precharge state) with its
    input sources at vcm +- dv / 2, one transient of two clock periods written to `out`."""
    lines = bench.lines()[:-1]
    level = {"Vsp": bench.vcm + dv / 2, "Vsn": bench.vcm - dv / 2}
    got = 0
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) == 4 and tok[0] in level and tok[2] == "0":
            lines[i] = f"{tok[0]} {tok[1]} 0 {level[tok[0]]:.9f}"
            got += 1
    if got != 2:
        raise MeasureError("the slicer bench has no input sources Vsp, Vsn to set")
    tstop = 60e-12 + 2 * sm.PERIOD
    return lines + [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                    f"tran 0.05p {tstop:.6e} 0 0.1p uic",
                    f"wrdata {runenv.spice_path(out)} v(ck) v(xs.di_p) v(xs.di_n) v(xs.so_p) v(xs.so_n)",
                    "quit", ".endc", ".end"]


def _values(text, names):
    """sm.parse_values with its failure raised as measure.MeasureError."""
    try:
        return sm.parse_values(text, names)
    except sm.MeasureError as exc:
        raise MeasureError(str(exc)) from exc


def _probe_lines(run, netlist_text, vcm, units, bias, ac_cap=False, sweep=SLICER_SWEEP, out=None):
    """The frozen-integration deck: slicer_probe with its clock pin at bias['ck'], inputs at vcm
    (in_p from Vinp, the noise input), di and so held at their mid-integration voltages, the
    difference of the di sources' currents as the output (Hp, Hn: 1 V per A). ac_cap: instead of
    the noise run, an ac run at F_CAP with 1 V ac on di_p's source (its current's imaginary part is
    the node's capacitance)."""
    lines = runenv.deck_head(run, "slicer noise about the integration's balanced point")
    lines += [runenv.wsens_param(run), NOISE_OPTIONS, *probe_subckt(netlist_text),
              "Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "Rref vdd iref 1meg",
              "Xbias iref b_ls b_eq1 b_eq2 ib b_sdo b_see b_seo b_sdf b_pid b_pie vdd 0 bias_gen",
              *[f"Nld_{n} b_{n} b_{n} 0 0 nmos_lvt l=20n nfin=4" for n in ("ls", "eq1", "eq2", "pid", "pie")],
              # bias_gen's other slicer legs (the lane's other slicers' own lines) into stand-ins
              # of a slicer's bias diode; this slicer's ib is de's leg
              *sm.other_slicer_legs(units),
              "Cw_ib ib 0 3.5f",
              f"Vck ck 0 dc {bias['ck']:.6f}", "Vcal cal 0 0",
              *[f"Vt{k} t_{k} 0 {'{vdd}' if b else 0}" for k, b in enumerate(sm.bits_of(sm.ZERO_CODE))],
              f"Vinp in_p 0 dc {vcm:.6f}" + ("" if ac_cap else " ac 1"),
              f"Vinn in_n 0 dc {vcm:.6f}",
              f"Vdp hdp 0 dc {bias['di']:.6f}" + (" ac 1" if ac_cap else ""),
              f"Vdn hdn 0 dc {bias['di']:.6f}",
              f"Vsop hsp 0 dc {bias['so']:.6f}", f"Vson hsn 0 dc {bias['so']:.6f}",
              "Xs in_p in_n ck cal t_0 t_1 t_2 t_3 t_4 t_5 0 0 0 0 0 0 vdd q_p q_n ib vdd 0 hdp hdn hsp hsn slicer_probe",
              "Cw_qp q_p 0 0.5f", "Cw_qn q_n 0 0.2f",
              "Hp hp 0 Vdp 1", "Hn hn 0 Vdn 1",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "op",
              "print i(vdp) i(vdn)"]
    if ac_cap:
        lines += [f"ac lin 1 {F_CAP:g} {F_CAP:g}", "let cdi = abs(imag(i(vdp))) / (2 * pi * real(frequency))",
                  "print cdi"]
    else:
        f0, f1, ppd = sweep
        lines += [f"noise v(hp,hn) Vinp dec {ppd} {f0:g} {f1:g}", "setplot noise1",
                  f"wrdata {runenv.spice_path(out)} inoise_spectrum onoise_spectrum"]
    return lines + ["quit", ".endc", ".end"]


def slicer_figures(f, inoise, t_int, gain, c_di, temp_c):
    """The slicer's input-referred noise (mV rms) from its parts: the pair's input-referred density
    (V/sqrt(Hz)) averaged over the integration of t_int seconds (boxcar_power), and the
    integrating nodes' reset, 2 kT / C (C in F, at temp_c Celsius) referred through the gain.
    Returns sigma_mv, int_mv, reset_mv and the density at 10 GHz (density_10g_nv)."""
    for name, v in (("integration time", t_int), ("gain", gain), ("capacitance", c_di)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise MeasureError(f"slicer noise: {name} {v!r} is not positive")
    p_int = boxcar_power(f, inoise, t_int)
    p_reset = 2 * K_B * (temp_c + 273.15) / (c_di * gain ** 2)
    return {"sigma_mv": 1e3 * math.sqrt(p_int + p_reset), "int_mv": 1e3 * math.sqrt(p_int),
            "reset_mv": 1e3 * math.sqrt(p_reset), "density_10g_nv": 1e9 * _density_at(f, inoise, 1e10)}


def slicer_noise(run, folder):
    """The slicer's input-referred noise estimate (see the module's text) at the run's corner:
    sigma_mv and its parts, with the run's figures (t_int_ps, gain, c_di_ff, the bias)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vcm = sm.frontend_cm(run, folder)
    bench = sm.Bench(run, folder, vcm)
    bench.make_nodesets()
    decks = []
    for name, dv in (("plus", DV_IN), ("minus", -DV_IN)):
        deck = folder / f"tran_{name}.sp"
        deck.write_text("\n".join(_tran_lines(bench, dv, folder / f"tran_{name}.txt")) + "\n")
        decks.append(deck)
    runenv.ngspice_many(decks, run)
    names = ["v(ck)", "v(xs.di_p)", "v(xs.di_n)", "v(xs.so_p)", "v(xs.so_n)"]
    runs = [read_wrdata(folder / f"tran_{n}.txt", names) for n in ("plus", "minus")]
    t_end = 60e-12 + 2 * sm.PERIOD
    for t, _ in runs:
        if t[-1] < t_end * 0.999:
            raise MeasureError(f"the slicer transient stopped at {t[-1]:.4e} s")
    tg = np.arange(runs[0][0][0], t_end, 0.02e-12)
    w = [{k: np.interp(tg, t, v) for k, v in c.items()} for t, c in runs]
    dpl = w[0]["v(xs.di_n)"] - w[0]["v(xs.di_p)"]
    dmi = w[1]["v(xs.di_n)"] - w[1]["v(xs.di_p)"]
    win = integration_window(tg, w[0]["v(ck)"], dpl, dmi, run.vdd)
    tm = 0.5 * (win["t0_s"] + win["t1_s"])

    def at(name):
        return float(np.mean([np.interp(tm, tg, x[name]) for x in w]))

    bias = {"ck": at("v(ck)"), "di": 0.5 * (at("v(xs.di_p)") + at("v(xs.di_n)")),
            "so": 0.5 * (at("v(xs.so_p)") + at("v(xs.so_n)"))}
    netlist_text = pathlib.Path(run.netlist).read_text()
    units = sm.bias_diode_units(netlist_text)
    nz_out = folder / "probe_noise.txt"
    nz = folder / "probe_noise.sp"
    nz.write_text("\n".join(_probe_lines(run, netlist_text, vcm, units, bias, out=nz_out)) + "\n")
    cp = folder / "probe_cap.sp"
    cp.write_text("\n".join(_probe_lines(run, netlist_text, vcm, units, bias, ac_cap=True)) + "\n")
    log_nz, log_cp = runenv.ngspice_many([nz, cp], run)
    i_p, i_n = _values(log_nz, ["i(vdp)", "i(vdn)"])
    (c_di,) = _values(log_cp, ["cdi"])
    f, cols = read_noise(nz_out, ("inoise_spectrum", "onoise_spectrum"))
    # the pair's transconductance into the integrating nodes (the deck's output is 1 V per A),
    # and the window it implies, A C / gm: the shorter of it and the run's window is used (the
    # shorter window averages less of the pair's noise away)
    gm = _density_at(f, cols["onoise_spectrum"], 1e9) / _density_at(f, cols["inoise_spectrum"], 1e9)
    t_eff = win["gain"] * c_di / gm
    t_use = min(win["t_int_s"], t_eff)
    fig = slicer_figures(f, cols["inoise_spectrum"], t_use, win["gain"], c_di, run.temp)
    return {**fig, "t_int_ps": 1e12 * t_use, "t_window_ps": 1e12 * win["t_int_s"],
            "t_gain_ps": 1e12 * t_eff, "gm_ms": 1e3 * gm, "gain": win["gain"], "c_di_ff": 1e15 * c_di,
            "vcm_v": vcm, "bias_ck_v": bias["ck"], "bias_di_v": bias["di"], "bias_so_v": bias["so"],
            "i_di_ua": 1e6 * 0.5 * (abs(i_p) + abs(i_n))}


# --------------------------------------------------------------------------- for the model

def measure(run, folder, codes=CODES, draws=None, tfe=None):
    """Both parts at the run's corner: {"frontend": {code: figures}, "slicer": figures}. With a
    die's `draws` and front-end trims `tfe` (frontend_noise) the front end's part is that die's;
    the slicer's estimate stays the matched slicer's (its frozen integration is taken about the
    matched slicer's balanced point, from transients at +-0.5 mV about zero input, which a die's
    offset of several mV would leave on one side)."""
    folder = pathlib.Path(folder)
    fe = frontend_noise(run, folder / "frontend", codes, draws=draws, tfe=tfe)
    sl = slicer_noise(run, folder / "slicer")
    for v in fe.values():
        v["rms_slicer_window_mv"] = window_rms_mv(v["spectrum"]["f_hz"],
                                                  v["spectrum"]["v_per_rthz"], 1e-12 * sl["t_int_ps"])
        if not v["band_settled"]:
            # no top to the plain band (frontend_figures): the slicer's window sets it
            v["rms_band_mv"] = v["rms_mv"]
            v["rms_mv"] = v["rms_slicer_window_mv"]
    return {"frontend": fe, "slicer": sl}


def window_rms_mv(f, density, t_int, f_lo=F_LO):
    """The front end's rms (mV) over the band from f_lo with the slicer's own averaging counted:
    its density weighted by the integration window's sinc^2 (boxcar_power). Not the figure the
    model takes (that one applies no sampling filter and errs high): it shows how much the
    choice of the band's top weighs."""
    f = np.asarray(f, float)
    d = np.asarray(density, float)
    m = f >= f_lo
    return 1e3 * math.sqrt(boxcar_power(f[m], d[m], t_int))


def model_figures(noise, code, eye_net_mv, q=Q_1E12):
    """The link model's noise figures at its picked boost code from measure()'s result: the two
    parts, their total and the net eye with noise (mV), and each code's front-end rms."""
    fe = noise["frontend"]
    key = code if code in fe else str(code)
    if key not in fe:
        raise MeasureError(f"no front-end noise at boost code {code}")
    f_mv = float(fe[key]["rms_mv"])
    s_mv = float(noise["slicer"]["sigma_mv"])
    tot = total_rms_mv(f_mv, s_mv)
    out = {"noise_mv_rms": tot, "noise_frontend_mv_rms": f_mv, "noise_slicer_mv_rms": s_mv,
           "eye_net_noise_mv": eye_net_noise_mv(eye_net_mv, tot, q),
           "noise_band_lo_hz": float(fe[key]["f_lo_hz"]), "noise_band_hi_hz": float(fe[key]["f_hi_hz"]),
           "noise_band_settled": int(bool(fe[key].get("band_settled", True)))}
    if "rms_slicer_window_mv" in fe[key]:
        out["noise_frontend_window_mv_rms"] = float(fe[key]["rms_slicer_window_mv"])
    for c, v in fe.items():
        out[f"noise_frontend_code{c}_mv_rms"] = float(v["rms_mv"])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="device noise at the slicer's decision (schematic)")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--dir", required=True)
    args = ap.parse_args(argv)
    run = runenv.bench_run(args.corner, args.dir)
    res = measure(run, run.folder / "noise")
    for c, v in res["frontend"].items():
        for k, x in v.items():
            if isinstance(x, (int, float)):
                print(f"frontend_code{c}_{k} = {x:.6g}")
    for k, x in res["slicer"].items():
        print(f"slicer_{k} = {x:.6g}")
    for c, v in res["frontend"].items():
        print(f"total_code{c}_mv_rms = {total_rms_mv(v['rms_mv'], res['slicer']['sigma_mv']):.6g}")
    return 0


if __name__ == "__main__":
    from kascaderx.errors import run_main
    sys.exit(run_main("noise", main))
