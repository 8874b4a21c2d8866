"""The front end's own figures, from ngspice (schematic): its peaking at each boost code and its
output offset over the mismatch run, for the equaliser bench (benches/ctle.py) and the link model.

What is simulated (both functions): the front end of levels/rx_frontend.sp (rx_term, lvl_shift,
two ctle_stage at the same boost code) with its bias from bias_gen (the bench's 20 uA into iref,
1 MOhm across the source, the lane's 3.5 fF bias-line wires), loaded as in the lane
(levels/rx_lane.sp): the slicer net's wire, 1.5 fF a side times wsens, and the four slicers of
cells/slicer.sp with their input pairs, calibration switches and wires, at the zero-trim code 32,
cal low, each output with the lane's 0.5 fF / 0.2 fF wires. The interpolator bias lines end in
4-fin diodes standing for the interpolators' own. Code inputs come from ideal levels through
1 kOhm, as the lane's bench drives them, with the lane's 2 fF code wires.

Slicer clock state: low (each clock pin through 100 Ohm from 0 V, the bench's clock source held
at its low level). Both runs are operating points or ac runs about one, and an operating point
needs a steady state: with its clock high and no differential input, a StrongARM's only steady
state is its balanced (metastable) latch, which no instant of the lane holds; with the clock low
the slicer is in its precharge state, which each slicer holds half of every clock period. The
slicer's input capacitance is larger with its clock high (its design deck "slicer_cin"), so this
load is the lighter of the two clock states.

peaking(run, folder, code): the specification's ctle.peaking_db (section 4): the front end at
`code`, driven from 50 Ohm per side through the 150 fF pad load, 20 log10(|H(8 GHz)| / |H(DC)|).
The drive is an ideal differential source whose common-mode node floats (two sources of +-0.5 V
ac from one node that nothing else touches), so it draws no DC current from the pads and the
termination alone sets their common mode, as in the AC-coupled lane; H(DC) is then the response
at the sweep's first point, 1 Hz, where every capacitor of the deck is open (the check below
requires the response to be flat there). One ac sweep, 40 points a decade from 1 Hz to 100 GHz;
|H(8 GHz)| is interpolated in log |H| against log f between the two nearest points.

offset_mismatch(run, folder, seeds=20): the output offset (slc_p - slc_n at the operating point,
raw: nothing of it is calibrated away, since calibration trims the slicers only) with a threshold
offset on every transistor of the front end: lvl_shift, both ctle_stage instances (pairs, tails,
negative-capacitance pairs, switches, code inverters) and bias_gen's front-end branch (the PMOS
diode and its three mirror outputs, every device whose gate is that diode's node). rx_term has
no transistor. The slicers and the rest of bias_gen carry none: the slicers' own offsets are
what their calibration cancels (the slicer bench's mismatch run). Each device gets delvtrand
from a normal distribution of sigma = 30 mV x sqrt(20 nm / L) / sqrt(nfin x m), one draw an
instance, numpy default_rng(k) for sample k (k = 0 .. seeds-1), drawn in the order lvl_shift,
stage 1, stage 2, bias branch, each in its file's line order. The boost code is 0, the code of
the largest low-frequency gain, so the offset is the largest of the four codes'. No input
source: in the AC-coupled lane the pads see no differential DC, and sit at the termination's
centre tap through its 50 Ohm a side.
"""

from __future__ import annotations

import math
import pathlib
import re

import numpy as np

from kascaderx import runenv
from kascaderx.measure import MeasureError, read_wrdata

ROOT = runenv.ROOT
CELLS = ["rx_term", "lvl_shift", "ctle_stage", "slicer", "bias_gen"]
IREF = 20e-6
F_NYQ = 8e9
SIGMA_VT = 30e-3            # V, at L = 20 nm and one fin
OFFSET_CODE = 0
TFE_PINS = " ".join(f"tfe_{k}" for k in range(6))   # the front end's trim code pins
# The slicers' NOR latches (both set inputs low while the clock is low) are bistable, and the
# operating point's first Newton attempt from zero, and ngspice's dynamic gmin stepping after it,
# pass through singular matrices (at the slicers' calibration-switch gates) on some corners.
# Skipping both (noopiter, gminsteps=0) converges at once on every corner tried.
OP_OPTIONS = ".option noopiter gminsteps=0"


# --------------------------------------------------------------------------- deck parts

def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 3:
        raise MeasureError(f"boost code must be 0..3, not {code!r}")
    return code & 1, (code >> 1) & 1


def load_lines(code, frontend="rx_frontend"):
    """The front end at `code` (both stages), its bias, and the lane's slicer load (clock low)."""
    b0, b1 = code_bits(code)
    v = "{vdd}"
    out = [
        "Vdd vdd 0 {vdd}",
        f"Iref vdd iref DC {IREF:g}",
        "Rref_src vdd iref 1meg",
        "Xbias iref ib_ls ib_eq1 ib_eq2 ib_slc ib_pid ib_pie vdd 0 bias_gen",
    ]
    for n in ("ls", "eq1", "eq2", "slc", "pid", "pie"):
        out.append(f"Cw_ib_{n} ib_{n} 0 3.5f")
    for n in ("pid", "pie"):
        out.append(f"Nd_{n} ib_{n} ib_{n} 0 0 nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 "
                   "pseo=2.7e-07 pdeo=2.7e-07")
    for name, bit in (("b1_0", b0), ("b1_1", b1), ("b2_0", b0), ("b2_1", b1)):
        out.append(f"V{name} {name}_s 0 {v if bit else 0}")
        out.append(f"R{name} {name}_s {name} 1k")
        out.append(f"Cw_{name} {name} 0 2f")
    # the front end's offset trim at its zero-trim code 32 (tfe_5 high), as the lane's other codes
    for k in range(6):
        out.append(f"Vtfe_{k} tfe_{k}_s 0 {v if k == 5 else 0}")
        out.append(f"Rtfe_{k} tfe_{k}_s tfe_{k} 1k")
        out.append(f"Cw_tfe_{k} tfe_{k} 0 2f")
    out.append(f"Xfe pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 {TFE_PINS} ib_ls ib_eq1 ib_eq2 vdd 0 {frontend}")
    out.append("Cw_slc_p slc_p 0 {1.5f*wsens}")
    out.append("Cw_slc_n slc_n 0 {1.5f*wsens}")
    # slicer static inputs: clock low through 100 Ohm, cal low and trim code 32 through 1 kOhm
    out += ["Vck ck_s 0 0", "Rck ck_s ck 100", "Cw_ck ck 0 3f",
            "Vcal cal_s 0 0", "Rcal cal_s cal 1k", "Cw_cal cal 0 2f",
            "Vthi thi_s 0 {vdd}", "Rthi thi_s thi 1k", "Vtlo tlo_s 0 0", "Rtlo tlo_s tlo 1k"]
    for k, s in enumerate(("de", "do", "ee", "eo")):
        out.append(f"Xs_{s} slc_p slc_n ck cal tlo tlo tlo tlo tlo thi q_{s} qn_{s} ib_slc vdd 0 slicer")
        out.append(f"Cw_q_{s} q_{s} 0 0.5f")
        out.append(f"Cw_qn_{s} qn_{s} 0 0.2f")
    return out


def deck_head(run, title, netlist=None, frontend_text=None):
    """Header, cells (or a replacement netlist), the front-end level (or a replacement text)."""
    lines = [f"* {title}", f".include {run.header}", f".include {netlist or run.netlist}"]
    if frontend_text is None:
        lines.append(f".include {ROOT / 'levels' / 'rx_frontend.sp'}")
    else:
        lines += frontend_text.splitlines()
    lines += [runenv.wsens_param(run), ".option rshunt=1e9 itl1=500 abstol=1e-10 vntol=1e-5", OP_OPTIONS]
    return lines


# --------------------------------------------------------------------------- peaking

def write_peaking_deck(run, folder, code, netlist=None, tag=""):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"peaking{tag}_c{code}.txt"
    deck = folder / f"peaking{tag}_c{code}.sp"
    text = deck_head(run, f"front end ac, boost code {code}, lane load, corner {run.corner}",
                     netlist) + [
        "Vsp src_p src_cm dc 0 ac 0.5",
        "Vsn src_n src_cm dc 0 ac -0.5",
        "Rsp src_p pad_p 50",
        "Rsn src_n pad_n 50",
        "Cpad_p pad_p 0 150f",
        "Cpad_n pad_n 0 150f",
        *load_lines(code),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "ac dec 40 1 1e11",
        "let hd = mag(v(slc_p)-v(slc_n))",
        "let hpad = mag(v(pad_p)-v(pad_n))",
        f"wrdata {out} hd hpad",
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    return deck, out


def read_ac(path):
    """(f, {name: array}) from an ac wrdata file of magnitudes `frequency hd hpad`, through the
    one wrdata reader (measure.read_wrdata: missing file, missing vector, non-numeric or
    non-finite value, frequency not increasing all fail), ten points or more."""
    f, cols = read_wrdata(path, ["hd", "hpad"])
    with open(path) as fh:
        header = fh.readline().split()
    if [h.lower() for h in header] != ["frequency", "hd", "hpad"]:
        raise MeasureError(f"ac file {path}: header {header} is not 'frequency hd hpad'")
    if f.size < 10:
        raise MeasureError(f"ac file {path}: {f.size} rows, not ten or more")
    return f, cols


def peaking_from_ac(f, h, hpad=None, f_nyq=F_NYQ):
    """The peaking figures from an ac sweep: f (Hz, increasing, first point at 10 Hz or below,
    where the response must be flat: DC), h = |H| of the front end's output.

    peaking_db = 20 log10(|H(f_nyq)| / |H(DC)|), |H(f_nyq)| interpolated in log |H| against log f;
    f_peak_ghz, the frequency of the largest |H|; peak_db, that largest |H| over |H(DC)|;
    f3db_ghz, the last frequency where |H| falls through its peak / sqrt 2; with hpad (|pad
    voltage|), dc_gain_db, the low-frequency gain from the pads."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=float)
    if f.ndim != 1 or f.shape != h.shape or f.size < 10:
        raise MeasureError("ac data: f and |H| must be one-dimensional, equal and ten points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(h <= 0) or f[0] <= 0:
        raise MeasureError("ac data: non-finite, zero or negative values")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("ac data: frequency does not increase")
    if f[0] > 10.0:
        raise MeasureError(f"ac sweep starts at {f[0]:.3g} Hz: no point at DC (10 Hz or below)")
    if f[-1] < f_nyq:
        raise MeasureError(f"ac sweep stops at {f[-1]:.3g} Hz, below {f_nyq:.3g} Hz")
    if abs(h[1] / h[0] - 1) > 1e-3:
        raise MeasureError("ac data: the response is not flat at the sweep's first points (not DC)")
    h_dc = h[0]
    lh8 = float(np.interp(math.log(f_nyq), np.log(f), np.log(h)))
    peaking = 20 * (lh8 - math.log(h_dc)) / math.log(10)
    ipk = int(np.argmax(h))
    above = np.nonzero(h >= h[ipk] / math.sqrt(2))[0]
    j = above[-1]
    if j + 1 >= f.size:
        raise MeasureError("ac sweep ends before the response falls to its peak / sqrt 2")
    # linear interpolation of the crossing between the last point above and the next one
    lvl = h[ipk] / math.sqrt(2)
    f3 = f[j] + (lvl - h[j]) * (f[j + 1] - f[j]) / (h[j + 1] - h[j])
    res = {"peaking_db": float(peaking), "f_peak_ghz": float(f[ipk] / 1e9),
           "peak_db": float(20 * math.log10(h[ipk] / h_dc)), "f3db_ghz": float(f3 / 1e9),
           "h_dc": float(h_dc), "h_8g": float(math.exp(lh8))}
    if hpad is not None:
        hpad = np.asarray(hpad, dtype=float)
        if hpad.shape != f.shape or not np.all(np.isfinite(hpad)) or hpad[0] <= 0:
            raise MeasureError("ac data: pad response missing or garbled")
        res["dc_gain_db"] = float(20 * math.log10(h_dc / hpad[0]))
    return res


def peaking(run, folder, code, netlist=None, tag=""):
    """The front end's ac figures at boost `code` (both stages): peaking_db, f_peak_ghz,
    peak_db, f3db_ghz, dc_gain_db (from the pads), h_dc, h_8g."""
    code_bits(code)
    deck, out = write_peaking_deck(run, folder, code, netlist, tag)
    runenv.ngspice(deck, run, deck.with_suffix(".log"))
    f, w = read_ac(out)
    if f[-1] < 1e11 * (1 - 1e-6):
        raise MeasureError(f"the ac sweep stopped at {f[-1]:.4g} Hz, short of 100 GHz")
    res = peaking_from_ac(f, w["hd"], w["hpad"])
    res["code"] = code
    return res


# --------------------------------------------------------------------------- mismatch

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def _num(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not m:
        raise MeasureError(f"cannot read the number '{text}'")
    return float(m.group(1)) * _SI.get(m.group(2), 1.0)


def sigma_vt(line):
    """The threshold sigma (V) of one device line: 30 mV x sqrt(20 nm / L) / sqrt(nfin x m)."""
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
    if "l" not in params or "nfin" not in params:
        raise MeasureError(f"device line without l or nfin: {line.strip()}")
    length = _num(params["l"])
    fins = _num(params["nfin"]) * _num(params.get("m", "1"))
    if length <= 0 or fins <= 0:
        raise MeasureError(f"device line with a non-positive l or fin count: {line.strip()}")
    return SIGMA_VT * math.sqrt(20e-9 / length) / math.sqrt(fins)


def subckt_text(netlist_text, name):
    """The lines of `.subckt name ... .ends` in a netlist (exactly one such block)."""
    pat = re.compile(r"^\.subckt\s+" + re.escape(name) + r"\b.*?^\.ends\b[^\n]*", re.S | re.M | re.I)
    found = pat.findall(netlist_text)
    if len(found) != 1:
        raise MeasureError(f"the netlist holds {len(found)} definitions of {name}, not one")
    return found[0]


def with_mismatch(block, new_name, rng, pick=None, only=None):
    """A copy of a subcircuit's text named new_name, with delvtrand on each device line (lines
    starting with N) that `pick(tokens)` accepts (all if pick is None), drawn from rng in line
    order. With `only` (a regular expression), a device whose "new_name.device" does not match it
    keeps its draw in the sequence but gets delvtrand=0 (to split the offset by device group).
    Returns (text, [(device, sigma, draw)])."""
    lines = block.splitlines()
    head = lines[0].split()
    head[1] = new_name
    out = [" ".join(head)]
    draws = []
    for i, line in enumerate(lines[1:], start=1):
        s = line.strip()
        if s.startswith("+"):
            raise MeasureError(f"continuation line in {head[1]}: one device a line is required")
        if s[:1].upper() == "N" and (pick is None or pick(s.split())):
            sig = sigma_vt(s)
            d = float(rng.normal(0.0, sig))
            draws.append((s.split()[0], sig, d))
            if only is not None and not re.search(only, f"{head[1]}.{s.split()[0]}"):
                d = 0.0
            out.append(f"{s} delvtrand={d:.6e}")
        else:
            out.append(line)
    return "\n".join(out), draws


def mismatch_netlist(netlist_text, frontend_text, seed, only=None):
    """The cells' netlist plus mismatched copies of the front end's blocks for sample `seed`
    (`only`: see with_mismatch). Returns (extra netlist text, front-end level text using the
    copies, draws)."""
    rng = np.random.default_rng(seed)
    draws = []
    ls, d = with_mismatch(subckt_text(netlist_text, "lvl_shift"), "lvl_shift_mm", rng, only=only)
    draws += d
    eq1, d = with_mismatch(subckt_text(netlist_text, "ctle_stage"), "ctle_stage_mm1", rng,
                           only=only)
    draws += d
    eq2, d = with_mismatch(subckt_text(netlist_text, "ctle_stage"), "ctle_stage_mm2", rng,
                           only=only)
    draws += d
    bias_block = subckt_text(netlist_text, "bias_gen")
    pf = _frontend_reference_node(bias_block)
    bg, d = with_mismatch(bias_block, "bias_gen_mm", rng, pick=lambda tok: tok[2].lower() == pf,
                          only=only)
    if not d:
        raise MeasureError("bias_gen: no device on the front-end reference's gate")
    draws += d
    fe = subckt_text(frontend_text, "rx_frontend")
    fe = re.sub(r"^\.subckt\s+rx_frontend\b", ".subckt rx_frontend_mm", fe, flags=re.M | re.I)
    fe, n1 = re.subn(r"^(Xls\s.*\s)lvl_shift\s*$", r"\1lvl_shift_mm", fe, flags=re.M)
    fe, n2 = re.subn(r"^(Xeq1\s.*\s)ctle_stage\s*$", r"\1ctle_stage_mm1", fe, flags=re.M)
    fe, n3 = re.subn(r"^(Xeq2\s.*\s)ctle_stage\s*$", r"\1ctle_stage_mm2", fe, flags=re.M)
    if (n1, n2, n3) != (1, 1, 1):
        raise MeasureError("rx_frontend: Xls, Xeq1, Xeq2 not found once each")
    return "\n".join([ls, eq1, eq2, bg]) + "\n", fe, draws


def _frontend_reference_node(bias_block):
    """The gate node of bias_gen's front-end mirror: the node that drives ib_ls's PMOS."""
    for line in bias_block.splitlines():
        tok = line.split()
        if tok and tok[0][:1].upper() == "N" and len(tok) > 3 and tok[1].lower() == "ib_ls":
            return tok[2].lower()
    raise MeasureError("bias_gen: no device drives ib_ls")


def write_offset_deck(run, folder, seed, code=OFFSET_CODE, only=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    base = run.netlist.read_text()
    extra, fe_text, draws = mismatch_netlist(base, (ROOT / "levels" / "rx_frontend.sp").read_text(),
                                             seed, only)
    net = folder / f"cells_mm{seed}.spice"
    net.write_text(base + "\n* mismatched copies, sample " + str(seed) + "\n" + extra)
    deck = folder / f"offset_s{seed}.sp"
    lines = deck_head(run, f"front end offset, sample {seed}, code {code}, corner {run.corner}",
                      net, fe_text)
    body = load_lines(code, frontend="rx_frontend_mm")
    body = [b.replace("bias_gen", "bias_gen_mm") if b.startswith("Xbias ") else b for b in body]
    lines += ["Cpad_p pad_p 0 150f", "Cpad_n pad_n 0 150f", *body,
              ".control", "op",
              "let voff = v(slc_p)-v(slc_n)",
              "let vcm = (v(slc_p)+v(slc_n))/2",
              'echo "RESULT_OFFSET $&voff $&vcm"',
              "quit", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    return deck, draws


def read_offset(log_text):
    """(offset V, common mode V) from an offset deck's log: exactly one RESULT_OFFSET line."""
    hits = re.findall(r"^RESULT_OFFSET\s+(\S+)\s+(\S+)\s*$", log_text, flags=re.M)
    if len(hits) != 1:
        raise MeasureError(f"offset run printed {len(hits)} RESULT_OFFSET lines, not one")
    try:
        voff, vcm = float(hits[0][0]), float(hits[0][1])
    except ValueError as exc:
        raise MeasureError(f"offset run printed garbled values {hits[0]}") from exc
    if not (math.isfinite(voff) and math.isfinite(vcm)):
        raise MeasureError("offset run printed non-finite values")
    if not 0.3 < vcm < 0.65:
        raise MeasureError(f"output common mode {vcm:.3f} V: the operating point is not the "
                           "front end's (0.45 to 0.55 V by design)")
    return voff, vcm


def offset_stats(offsets_mv):
    """worst_mv (largest magnitude), worst_seed (its index), sigma_mv (sample standard deviation,
    n - 1) and mean_mv of a list of offsets in mV, seed k at index k."""
    x = np.asarray(offsets_mv, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise MeasureError("offsets: need two or more finite values")
    k = int(np.argmax(np.abs(x)))
    return {"worst_mv": float(abs(x[k])), "worst_seed": k, "sigma_mv": float(np.std(x, ddof=1)),
            "mean_mv": float(np.mean(x))}


def offset_mismatch(run, folder, seeds=20, code=OFFSET_CODE, only=None):
    """The front end's output offset over the mismatch run (see the module's text):
    offsets_mv (seed k at index k), worst_mv, sigma_mv, mean_mv, worst_seed, cm_v, code.
    code (default 0) and only (a device group, see with_mismatch) are for design runs; the
    interface's figures are those of the defaults."""
    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < 2:
        raise MeasureError(f"seeds must be a whole number of 2 or more, not {seeds!r}")
    code_bits(code)
    folder = pathlib.Path(folder)
    decks = [write_offset_deck(run, folder, k, code, only)[0] for k in range(seeds)]
    logs = runenv.ngspice_many(decks, run)
    vals = [read_offset(text) for text in logs]
    offs = [v[0] * 1e3 for v in vals]
    res = {"offsets_mv": offs, **offset_stats(offs), "cm_v": [v[1] for v in vals],
           "code": code}
    return res


# --------------------------------------------------------------------------- pulse response

def pd_eye(t, p, ui=62.5e-12, pre=4, post=40, step=0.25e-12):
    """The peak-distortion eye of a full-swing pulse response p(t) (section 4 of the
    specification: p(t0) less the sum of |p(t0 + k UI)| over every k other than 0, k from -pre to
    post), at the phase t0 where it is largest, searched on a grid of `step` over the UI about the
    pulse's peak. Returns {"eye_v", "t0", "cursors_v" (k = -pre .. post), "main_v"}."""
    t = np.asarray(t, dtype=float)
    p = np.asarray(p, dtype=float)
    if t.ndim != 1 or t.shape != p.shape or t.size < 4 or np.any(np.diff(t) <= 0):
        raise MeasureError("pulse: t and p must be equal, one-dimensional, t increasing")
    if not np.all(np.isfinite(p)):
        raise MeasureError("pulse: non-finite values")
    ipk = int(np.argmax(p))
    tpk = t[ipk]
    grid = np.arange(tpk - ui / 2, tpk + ui / 2 + step / 2, step)
    if grid[0] - pre * ui < t[0] or grid[-1] + post * ui > t[-1]:
        raise MeasureError("pulse: the response does not cover the cursors asked for")
    ks = np.arange(-pre, post + 1)
    samples = np.interp(grid[:, None] + ks[None, :] * ui, t, p)  # phase x cursor
    main = samples[:, pre]
    isi = np.sum(np.abs(samples), axis=1) - np.abs(main)
    eye = main - isi
    j = int(np.argmax(eye))
    return {"eye_v": float(eye[j]), "t0": float(grid[j]), "main_v": float(main[j]),
            "cursors_v": [float(x) for x in samples[j]]}
