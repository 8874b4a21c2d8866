"""The front end's own figures, from ngspice (schematic): its peaking at each boost code and its
output offset over the mismatch run, for the equaliser bench (benches/ctle.py) and the link model.

What is simulated (both functions): the front end of levels/rx_frontend.sp (rx_term, lvl_shift,
two ctle_stage at the same boost code) with its bias from bias_gen (the bench's 20 uA into iref,
1 MOhm across the source, the lane's 3.5 fF bias-line wires), loaded as in the lane
(levels/rx_lane.sp): the slicer net's wire, 2.6 fF a side times wsens, and the seven slicers of
cells/slicer.sp (the first mode's four and the DFE mode's ne, no, xe on their bias copy dfe_bias:
kascaderx/dfe_load.py) with their input pairs, calibration switches and wires, at the zero-trim
code 32, cal low, each output with the lane's 0.5 fF / 0.2 fF wires. The interpolator bias lines end in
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

offset_mismatch(run, folder, seeds=20): the output offset (slc_p - slc_n at the operating point)
over the 20-sample mismatch run, raw (at the zero-trim code 32) and trimmed (at the code that the
calibration rule finds, each decision the sign of that output: calibrate()). Sample k is die k of
the draw table (kascaderx/mismatch.py), k = 1 .. 20: the draws of die k's transistors under xfe.
(rx_term has none; lvl_shift, fe_trim, both ctle_stage instances) and of bias_gen's front-end
branch (the devices whose gate is the front-end reference's node: the PMOS diode and its three
mirror outputs), by their rx_lane paths. The deck names its instances as the lane does (Xfe,
Xbias), so the table's paths are the deck's; the draws go in by `alter` (mismatch.alter_lines) in
one ngspice session a sample (pipe mode, slicer_meas.Session), and each code's operating point
is an `alter` of the code sources and an `op`. The slicers and the rest of bias_gen carry none:
the slicers' own offsets are what their calibration cancels (the slicer bench's run). The boost
code is 0, the code of the largest low-frequency gain, so the offset is the largest of the four
codes'. No input source: in the AC-coupled lane with the far-end transmitter idle (the front
end's calibration condition, cells/fe_trim.sp) the pads see no differential, and sit at the
termination's centre tap through its 50 Ohm a side.

trim_sweep(run, folder): the trim with no mismatch, every trim code at each boost code: its
largest adjacent step and its smaller reach from code 32 (trim_figures).

headroom(run, folder, code): the saturation margin (vds - vdsat, from the device's own vdssat)
of every tail and signal pair of the front end over a dc sweep of the transmitter's open-circuit
differential to its full swing (+-600 mV behind 50 Ohm a side: 600 mVppd into the matched load),
one floating source so that the termination sets the pads' common mode, and the gain at full
swing against small-signal (headroom_devices names the devices from the cells; headroom_figures
is the arithmetic). A cheap sweep: four dc runs a corner, one for each boost code.

die_frontend(run, folder, die, code=0): one die's front end for the lane: its raw offset at the
boost code given and its output at each of the 64 trim codes (mV, index = code).
"""

from __future__ import annotations

import math
import pathlib
import re
import resource

import numpy as np

from kascaderx import cal_rules, dfe_load, mismatch, runenv
from kascaderx.measure import MeasureError, read_wrdata
from kascaderx import slicer_meas

ROOT = runenv.ROOT
CELLS = ["rx_term", "lvl_shift", "fe_trim", "ctle_stage", "slicer", "bias_gen", "dfe_bias"]
IREF = 20e-6
F_NYQ = 8e9
OFFSET_CODE = 0
TFE_PINS = " ".join(f"tfe_{k}" for k in range(6))   # the front end's trim code pins
# The slicers' NOR latches (both set inputs low while the clock is low) are bistable, and the
# operating point's first Newton attempt from zero, and ngspice's dynamic gmin stepping after it,
# pass through singular matrices (at the slicers' calibration-switch gates) on some corners.
# Skipping both (noopiter, gminsteps=0) converges at once on every corner tried.
OP_OPTIONS = ".option noopiter gminsteps=0"
# With the DFE mode's three slicers and dfe_bias on the decks (seven slicers' latches, ib_dfe's
# mirror), source stepping alone failed at tt on the ac deck of boost code 2 ("trouble with node
# xbias.pg"), while the same deck with gmin stepping allowed converged: a deck whose operating
# point fails with OP_OPTIONS is run once more with OP_FALLBACK (run_deck; design note
# "Front end decks: the operating point with seven slicers").
OP_FALLBACK = ".option noopiter"


def run_deck(deck, run):
    """ngspice on a front-end deck (its log beside it): where the operating point fails and the
    deck holds OP_OPTIONS, the deck is written again as NAME_gmin.sp with OP_FALLBACK in its
    place (the same output files) and run once more; its log's text is returned. Any other
    failure, or the second run's, raises as runenv.ngspice does."""
    deck = pathlib.Path(deck)
    try:
        return runenv.ngspice(deck, run, deck.with_suffix(".log"))
    except runenv.SetupError as exc:
        text = deck.read_text()
        if "operating point" not in str(exc).lower() or OP_OPTIONS not in text.splitlines():
            raise
    again = deck.with_name(deck.stem + "_gmin.sp")
    again.write_text("\n".join(OP_FALLBACK if ln == OP_OPTIONS else ln
                               for ln in text.splitlines()) + "\n")
    return runenv.ngspice(again, run, again.with_suffix(".log"))


# --------------------------------------------------------------------------- deck parts

def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 3:
        raise MeasureError(f"boost code must be 0..3, not {code!r}")
    return code & 1, (code >> 1) & 1


def load_lines(code, frontend="rx_frontend", tfe=None):
    """The front end at `code` (both stages), its bias, and the lane's slicer load (clock low);
    its offset trim at `tfe` (default the zero-trim code 32)."""
    b0, b1 = code_bits(code)
    tbits = trim_bits(32 if tfe is None else tfe)
    v = "{vdd}"
    out = [
        "Vdd vdd 0 {vdd}",
        f"Iref vdd iref DC {IREF:g}",
        "Rref_src vdd iref 1meg",
        dfe_load.bias_gen_line(),
    ]
    for n in ("ib_ls", "ib_eq1", "ib_eq2", *dfe_load.SLICER_BIAS_NETS, "ib_pid", "ib_pie"):
        out.append(f"Cw_{n} {n} 0 3.5f")
    for n in ("pid", "pie"):
        out.append(f"Nd_{n} ib_{n} ib_{n} 0 0 nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 "
                   "pseo=2.7e-07 pdeo=2.7e-07")
    for name, bit in (("b1_0", b0), ("b1_1", b1), ("b2_0", b0), ("b2_1", b1)):
        out.append(f"V{name} {name}_s 0 {v if bit else 0}")
        out.append(f"R{name} {name}_s {name} 1k")
        out.append(f"Cw_{name} {name} 0 2f")
    # the front end's offset trim (at its zero-trim code 32 unless `tfe` is given), as the
    # lane's other codes
    for k in range(6):
        out.append(f"Vtfe_{k} tfe_{k}_s 0 {v if tbits[k] else 0}")
        out.append(f"Rtfe_{k} tfe_{k}_s tfe_{k} 1k")
        out.append(f"Cw_tfe_{k} tfe_{k} 0 2f")
    out.append(f"Xfe pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 {TFE_PINS} ib_ls ib_eq1 ib_eq2 vdd 0 {frontend}")
    # the slicer net's wire across the lane's seven slicers (kascaderx/dfe_load.py)
    out += dfe_load.slc_wire_lines()
    # slicer static inputs: clock low through 100 Ohm, cal low and trim code 32 through 1 kOhm
    out += ["Vck ck_s 0 0", "Rck ck_s ck 100", "Cw_ck ck 0 3f",
            "Vcal cal_s 0 0", "Rcal cal_s cal 1k", "Cw_cal cal 0 2f",
            "Vthi thi_s 0 {vdd}", "Rthi thi_s thi 1k", "Vtlo tlo_s 0 0", "Rtlo tlo_s tlo 1k"]
    for k, s in enumerate(("de", "do", "ee", "eo")):
        out.append(f"Xs_{s} slc_p slc_n ck cal tlo tlo tlo tlo tlo thi 0 0 0 0 0 0 vdd q_{s} qn_{s} "
                   f"{dfe_load.SLICER_BIAS[s]} vdd 0 slicer")
        out.append(f"Cw_q_{s} q_{s} 0 0.5f")
        out.append(f"Cw_qn_{s} qn_{s} 0 0.2f")
    # the DFE mode's three slicers (ne, no, xe) on their bias copy, clock low, code 0, trim 32
    out += dfe_load.bias_lines() + dfe_load.whole_slicer_lines("ck", sep="_")
    return out


def pads_load_control(code, tfe=None, draws=None):
    """The lines every front-end deck shares after its source: the pads' 150 fF a side, the lane's
    load at boost `code` and trim `tfe` (load_lines), and the opening of the control block with
    the wrdata settings (one scale, vector names, 8 digits); `draws` (load_draws' result, by the
    deck's instance paths) go in by `alter` there, before any analysis."""
    return ["Cpad_p pad_p 0 150f", "Cpad_n pad_n 0 150f", *load_lines(code, tfe=tfe), ".control",
            *mismatch.alter_lines(draws or {}),
            "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]


# The lane's slicers (rx_lane's Xsde .. Xseo, and the DFE mode's Xsne, Xsno, Xsxe) and their
# instances in load_lines (Xs_de .. Xs_xe); the DFE slicers' bias copy under its own name.
LOAD_SLICERS = {"xsde.": "xs_de.", "xsdo.": "xs_do.", "xsee.": "xs_ee.", "xseo.": "xs_eo.",
                "xsne.": "xs_ne.", "xsno.": "xs_no.", "xsxe.": "xs_xe.", "xdbias.": "xdbias."}


def load_draws(table):
    """The draws of a die's table ({rx_lane path: V}, mismatch.draws) that land on a deck of
    load_lines, by that deck's instance paths: the front end's (xfe.) and bias_gen's (xbias.)
    under their own names, and the four slicers' (rx_lane's xsde. .. xseo.) as the deck's
    xs_de. .. xs_eo.; the rest of the lane (its clocks and demultiplexers) is not in the deck.
    A table with nothing under one of those instances raises (it is not a die of this lane)."""
    out = {}
    for under in (FE_UNDER, BIAS_UNDER):
        got = {p: float(v) for p, v in table.items() if p.startswith(under)}
        if not got:
            raise MeasureError(f"the die's table has no draw under {under}")
        out.update(got)
    for under, as_prefix in LOAD_SLICERS.items():
        try:
            out.update(mismatch.subset(table, under, as_prefix))
        except MeasureError as exc:
            raise MeasureError(f"the die's table: {exc}") from None
    return out


def deck_head(run, title, netlist=None, frontend_text=None):
    """Header, cells (or a replacement netlist), the front-end level (or a replacement text)."""
    lines = [f"* {title}", runenv.include(run.header), runenv.include(netlist or run.netlist)]
    if frontend_text is None:
        lines.append(runenv.include(ROOT / 'levels' / 'rx_frontend.sp'))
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
        *pads_load_control(code),
        "ac dec 40 1 1e11",
        "let hd = mag(v(slc_p)-v(slc_n))",
        "let hpad = mag(v(pad_p)-v(pad_n))",
        f"wrdata {runenv.spice_path(out)} hd hpad",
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
    run_deck(deck, run)
    f, w = read_ac(out)
    if f[-1] < 1e11 * (1 - 1e-6):
        raise MeasureError(f"the ac sweep stopped at {f[-1]:.4g} Hz, short of 100 GHz")
    res = peaking_from_ac(f, w["hd"], w["hpad"])
    res["code"] = code
    return res


# --------------------------------------------------------------------------- mismatch and trim

ZERO_CODE = 32              # the front end's zero-trim code (interfaces: offset binary)
N_CODES = 64
MAX_STEPS = 64              # more steps than this is a time-out (the calibration rule)
SAMPLES = 20                # sample k of the mismatch run is die k, k = 1 .. SAMPLES
FE_UNDER = "xfe."           # the front end's instance in rx_lane and in these decks
BIAS_UNDER = "xbias."       # bias_gen's instance in rx_lane and in these decks


def trim_bits(code):
    """(t_0 .. t_5) of a trim code 0..63, t_0 least significant."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < N_CODES:
        raise MeasureError(f"trim code must be 0..63, not {code!r}")
    return tuple((int(code) >> k) & 1 for k in range(6))


def calibrate(decide, start=ZERO_CODE, max_steps=MAX_STEPS):
    """The calibration rule (the slicers' and the front end's: kascaderx/cal_rules.py trim_walk;
    rtl/fe_cal.sv): start at `start`, read the decision (decide(code) -> True when the output is
    high); high -> code + 1, low -> code - 1; read again; stop at the first code whose decision
    differs from the previous code's. Leaving 0..63, or more steps than max_steps, is a time-out
    and the code stays where the rule stopped. Returns (code, timed_out, steps)."""
    trim_bits(start)
    code, timed_out, steps, _ = cal_rules.trim_walk(decide, start, max_steps, N_CODES)
    return code, timed_out, steps


def calibrate_table(table_mv, start=ZERO_CODE):
    """The rule on a table of outputs (mV, index = code), each decision the sign of that output
    (high when above zero): (code, timed_out, steps, output at that code in mV)."""
    t = np.asarray(table_mv, dtype=float)
    if t.shape != (N_CODES,) or not np.all(np.isfinite(t)):
        raise MeasureError(f"a trim table has {N_CODES} finite values, not {t.shape}")
    code, timed_out, steps = calibrate(lambda c: t[c] > 0, start)
    return code, timed_out, steps, float(t[code])


def trim_figures(table_mv, zero=ZERO_CODE):
    """Step and reach of a trim table (mV, index = code) about the zero-trim code: step_mv, the
    largest adjacent step |t[c+1] - t[c]|; reach_up_mv = t[zero] - t[63] (how far the top code
    lowers the output: positive for the stated polarity), reach_down_mv = t[0] - t[zero];
    range_mv, the smaller of the two (negative when either goes the wrong way); monotonic (each
    step lowers the output)."""
    t = np.asarray(table_mv, dtype=float)
    if t.shape != (N_CODES,) or not np.all(np.isfinite(t)):
        raise MeasureError(f"a trim table has {N_CODES} finite values, not {t.shape}")
    d = np.diff(t)
    up = float(t[zero] - t[-1])
    down = float(t[0] - t[zero])
    return {"step_mv": float(np.max(np.abs(d))), "reach_up_mv": up, "reach_down_mv": down,
            "range_mv": min(up, down), "monotonic": bool(np.all(d < 0)),
            "min_step_mv": float(np.min(-d))}


def _frontend_reference_node(bias_block_lines):
    """The gate node of bias_gen's front-end mirror: the node that drives ib_ls's PMOS."""
    for line in bias_block_lines:
        tok = line.split()
        if tok and tok[0][:1].upper() == "N" and len(tok) > 3 and tok[1].lower() == "ib_ls":
            return tok[2].lower()
    raise MeasureError("bias_gen: no device drives ib_ls")


def frontend_paths(root=ROOT):
    """The instance paths (rx_lane's) whose draws the front end's mismatch run carries: every
    transistor under xfe., and bias_gen's devices whose gate is the front-end reference's node
    (the PMOS diode and its mirror outputs to ib_ls, ib_eq1, ib_eq2)."""
    subs = mismatch.subcircuits(root)
    if "bias_gen" not in subs:
        raise MeasureError("bias_gen is not defined in cells/")
    lines = [s for _, s in subs["bias_gen"]]
    pf = _frontend_reference_node(lines)
    bias = {BIAS_UNDER + s.split()[0].lower() for s in lines
            if s[:1].upper() == "N" and len(s.split()) > 3 and s.split()[2].lower() == pf}
    devs = mismatch.instances(root)
    fe = [d for d in devs if d.path.startswith(FE_UNDER)]
    bg = [d for d in devs if d.path in bias]
    if not fe:
        raise MeasureError("rx_lane has no transistor under xfe.")
    if len(bg) != len(bias):
        raise MeasureError("bias_gen's front-end branch is not found under xbias. in rx_lane")
    return fe + bg


def frontend_draws(die, root=ROOT, devices=None, only=None):
    """Die `die`'s draws (V) of the front end's devices (frontend_paths), by rx_lane path, the
    deck's own instance names being the lane's (Xfe, Xbias). `only` (a regular expression on the
    path): the devices that do not match get 0 (to split the offset by device group; a design
    run)."""
    devs = frontend_paths(root) if devices is None else devices
    table = mismatch.draws(die, devices=devs)
    if only is not None:
        table = {p: (v if re.search(only, p) else 0.0) for p, v in table.items()}
    return table


def write_trim_deck(run, folder, name, code=OFFSET_CODE):
    """The deck of the front end's operating points at boost `code`, trim code 32, for a Session
    (each point an `alter` and an `op`): the lane's instance names Xfe and Xbias."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    lines = deck_head(run, f"front end offset and trim, {name}, boost code {code}, "
                           f"corner {run.corner}")
    lines += ["Cpad_p pad_p 0 150f", "Cpad_n pad_n 0 150f", *load_lines(code), ".end"]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_point(text):
    """(offset V, common mode V) from the `print v(slc_p) v(slc_n)` of one operating point."""
    try:
        vp, vn = slicer_meas.parse_values(text, ["v(slc_p)", "v(slc_n)"])
    except slicer_meas.MeasureError as exc:
        raise MeasureError(str(exc)) from exc
    vcm = (vp + vn) / 2
    if not 0.3 < vcm < 0.65:
        raise MeasureError(f"output common mode {vcm:.3f} V: the operating point is not the "
                           "front end's (0.45 to 0.55 V by design)")
    return vp - vn, vcm


class Session(slicer_meas.Session):
    """slicer_meas.Session (ngspice in pipe mode), its failures raised as measure.MeasureError."""

    def cmd(self, text):
        try:
            return super().cmd(text)
        except slicer_meas.MeasureError as exc:
            raise MeasureError(str(exc)) from exc


class TrimSim:
    """The front end in one ngspice Session: draws applied once by `alter`, then each trim code
    (and boost code) is an `alter` of the code sources and an `op`; outputs in mV, cached by
    (boost, trim) code."""

    def __init__(self, run, deck, log, draws=None, boost=OFFSET_CODE):
        self.run = run
        self.s = Session(deck, run, log)
        self.cache = {}
        self.cm = {}
        self.trim = None
        self.boost = None
        self.gmin_retries = 0     # operating points found only with gmin stepping (output_mv)
        try:
            for line in mismatch.alter_lines(draws or {}):
                self.s.cmd(line)
            self.set_boost(boost)
        except Exception:
            self.s.close()
            raise

    def set_boost(self, code):
        if code == self.boost:
            return
        b0, b1 = code_bits(code)
        for name, bit in (("b1_0", b0), ("b1_1", b1), ("b2_0", b0), ("b2_1", b1)):
            self.s.cmd(f"alter v{name} dc = {self.run.vdd if bit else 0}")
        self.boost = code

    def set_trim(self, code):
        if code == self.trim:
            return
        for k, b in enumerate(trim_bits(code)):
            self.s.cmd(f"alter vtfe_{k} dc = {self.run.vdd if b else 0}")
        self.trim = code

    def output_mv(self, trim, boost=None):
        boost = self.boost if boost is None else boost
        key = (boost, int(trim))
        if key not in self.cache:
            self.set_boost(boost)
            self.set_trim(int(trim))
            # no earlier point's vectors are left to print should this op fail silently
            self.s.cmd("destroy all")
            try:
                self.s.cmd("op")
            except MeasureError as exc:
                # The deck's OP_OPTIONS (source stepping alone) failed at this point: once more
                # with ngspice's own gmin stepping (OP_FALLBACK's, gminsteps=1), then back, as
                # run_deck does for a whole deck (bench ctle's trim sweep at ff, boost code 0,
                # with the seven slicers on the net: "Transient op failed, timestep too small"
                # on its first op, schematic, the sign-off run of commit c21c1df).
                if "op" not in str(exc):
                    raise
                self.gmin_retries += 1
                self.s.cmd("option gminsteps=1")
                self.s.cmd("destroy all")
                try:
                    self.s.cmd("op")
                finally:
                    self.s.cmd("option gminsteps=0")
            voff, vcm = read_point(self.s.cmd("print v(slc_p) v(slc_n)"))
            self.cache[key] = voff * 1e3
            self.cm[key] = vcm
        return self.cache[key]

    def table_mv(self, boost=None):
        return [self.output_mv(c, boost) for c in range(N_CODES)]

    def close(self):
        self.s.close()


def _sample(run, folder, die, code, devices, only):
    """One sample (die) of the mismatch run: raw offset at the zero-trim code and the rule's
    result, each decision the sign of the output."""
    deck = write_trim_deck(run, folder, f"die{die}", code)
    sim = TrimSim(run, deck, folder / f"die{die}.log",
                  frontend_draws(die, devices=devices, only=only), code)
    try:
        raw = sim.output_mv(ZERO_CODE)
        cal, timed_out, steps = calibrate(lambda c: sim.output_mv(c) > 0)
        out = {"die": die, "raw_mv": raw, "code": cal, "timed_out": timed_out, "steps": steps,
               "trimmed_mv": sim.output_mv(cal), "cm_v": sim.cm[(code, ZERO_CODE)],
               "points": len(sim.cache)}
    finally:
        sim.close()
    return out


def cpu_children():
    """CPU seconds (user + system) of this process's finished child processes (the ngspice
    runs and sessions), for the bench's report of each part's cost."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _pool(fn, items, workers=None):
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers or runenv.jobs()) as pool:
        return list(pool.map(fn, items))


def trimmed_stats(samples):
    """The trimmed figures of a list of sample results (each with trimmed_mv, timed_out, die):
    trimmed_worst_mv (largest magnitude), trimmed_worst_die, timeouts (how many timed out)."""
    if not samples:
        raise MeasureError("no samples")
    vals = []
    for s in samples:
        v = s.get("trimmed_mv")
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise MeasureError(f"sample {s.get('die')}: no trimmed output")
        vals.append(float(v))
    k = int(np.argmax(np.abs(vals)))
    return {"trimmed_worst_mv": abs(vals[k]), "trimmed_worst_die": samples[k]["die"],
            "timeouts": sum(1 for s in samples if s["timed_out"])}


def offset_mismatch(run, folder, seeds=SAMPLES, code=OFFSET_CODE, only=None):
    """The front end's output offset over the mismatch run: sample k is die k (k = 1 .. seeds),
    the draws of die k's front-end devices (frontend_paths) applied by `alter` in one ngspice
    session a sample. Raw: at the zero-trim code 32; trimmed: at the code the calibration rule
    finds with each decision the sign of the output. Returns offsets_mv (raw, die k at index
    k - 1), worst_mv, sigma_mv, mean_mv, worst_seed (the die), trimmed_mv (each die's),
    trimmed_worst_mv, trimmed_worst_die, timeouts, codes, cm_v, code, cpu_s (ngspice's, summed).
    code (default 0) and only (a device group, see frontend_draws) are for design runs; the
    specification's figures are those of the defaults."""
    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < 2:
        raise MeasureError(f"seeds must be a whole number of 2 or more, not {seeds!r}")
    code_bits(code)
    folder = pathlib.Path(folder)
    devices = frontend_paths()
    t0 = cpu_children()
    res = _pool(lambda die: _sample(run, folder, die, code, devices, only), range(1, seeds + 1))
    cpu = cpu_children() - t0
    offs = [r["raw_mv"] for r in res]
    st = offset_stats(offs)
    st["worst_seed"] = res[st["worst_seed"]]["die"]
    return {"offsets_mv": offs, **st, **trimmed_stats(res),
            "trimmed_mv": [r["trimmed_mv"] for r in res], "codes": [r["code"] for r in res],
            "timed_out": [r["timed_out"] for r in res], "cm_v": [r["cm_v"] for r in res],
            "code": code, "cpu_s": cpu,
            "points": sum(r["points"] for r in res)}


def trim_sweep(run, folder, boosts=(0, 1, 2, 3)):
    """The trim with no mismatch: the output at every trim code at each boost code (one session
    a boost code), with trim_figures of each. Returns {boost: {table_mv, step_mv, ...}} and
    "cpu_s" (ngspice's CPU time for all of them)."""
    folder = pathlib.Path(folder)

    def one(b):
        deck = write_trim_deck(run, folder, f"sweep_b{b}", b)
        sim = TrimSim(run, deck, folder / f"sweep_b{b}.log", None, b)
        try:
            table = sim.table_mv()
            cm = sim.cm[(b, ZERO_CODE)]
        finally:
            sim.close()
        return {"boost": b, "table_mv": table, "cm_v": cm, **trim_figures(table)}

    t0 = cpu_children()
    out = {r["boost"]: r for r in _pool(one, list(boosts))}
    out["cpu_s"] = cpu_children() - t0
    return out


def die_frontend(run, folder, die, code=OFFSET_CODE, root=ROOT):
    """One die's front end (for the lane): its draws (frontend_paths), at boost `code`: raw_mv,
    its output at the zero-trim code 32, and table_mv, the output at each of the 64 trim codes
    (mV, index = code); cm_v at code 32."""
    code_bits(code)
    folder = pathlib.Path(folder)
    deck = write_trim_deck(run, folder, f"die{die}_b{code}", code)
    sim = TrimSim(run, deck, folder / f"die{die}_b{code}.log",
                  frontend_draws(die, root, devices=frontend_paths(root)), code)
    try:
        table = sim.table_mv()
        cm = sim.cm[(code, ZERO_CODE)]
    finally:
        sim.close()
    return {"die": die, "code": code, "raw_mv": table[ZERO_CODE], "table_mv": table, "cm_v": cm}


def die_frontend_trims(run, folder, die, codes=(0, 1, 2, 3), root=ROOT):
    """One die's front end (its draws, frontend_paths, as die_frontend) at each boost code of
    `codes`, in one session: raw_mv (the output at the zero-trim code 32), code (the trim code the
    calibration rule finds, each decision the sign of the output: calibrate), timed_out and
    trimmed_mv (the output there). {boost code: {...}}: the trim the die's pulse, ac and noise
    runs carry at that boost code (model.measure_and_model with a die)."""
    codes = list(codes)
    for c in codes:
        code_bits(c)
    if not codes:
        raise MeasureError("no boost code for the die's front-end trims")
    folder = pathlib.Path(folder)
    deck = write_trim_deck(run, folder, f"die{die}_trims", codes[0])
    sim = TrimSim(run, deck, folder / f"die{die}_trims.log",
                  frontend_draws(die, root, devices=frontend_paths(root)), codes[0])
    out = {}
    try:
        for c in codes:
            raw = sim.output_mv(ZERO_CODE, c)
            code, timed_out, steps = calibrate(lambda t, c=c: sim.output_mv(t, c) > 0)
            out[c] = {"raw_mv": raw, "code": int(code), "timed_out": bool(timed_out),
                      "steps": steps, "trimmed_mv": sim.output_mv(code, c)}
    finally:
        sim.close()
    return out


def offset_stats(offsets_mv):
    """worst_mv (largest magnitude), worst_seed (its index), sigma_mv (sample standard deviation,
    n - 1) and mean_mv of a list of offsets in mV."""
    x = np.asarray(offsets_mv, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.all(np.isfinite(x)):
        raise MeasureError("offsets: need two or more finite values")
    k = int(np.argmax(np.abs(x)))
    return {"worst_mv": float(abs(x[k])), "worst_seed": k, "sigma_mv": float(np.std(x, ddof=1)),
            "mean_mv": float(np.mean(x))}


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


# --------------------------------------------------------------------------- headroom at full swing

HEADROOM_VMAX = 0.6        # the transmitter's open-circuit level a side of zero (V): 600 mVppd
                           # into a matched 100 Ohm load is 1.2 Vppd open circuit behind 100 Ohm
HEADROOM_STEP = 0.025      # the sweep's step at the source (V)
HEADROOM_CELLS = ("lvl_shift", "fe_trim", "ctle_stage")
HEADROOM_ON_A = 10e-9      # a device carrying less than this at rest is off (a steering switch
                           # on its other side), and has no saturation to keep
ROLES = ("tail", "cascode", "pair", "switch")
HELD = ("tail", "cascode", "pair")   # the roles held to saturation; a switch is reported only


def _subckt_headers(root=ROOT):
    """{name: [port, ...]} of every .subckt in root/cells and root/levels."""
    root = pathlib.Path(root)
    out = {}
    for f in sorted((root / "cells").glob("*.sp")) + sorted((root / "levels").glob("*.sp")):
        for _, s in mismatch._logical_lines(f.read_text(), f.name):
            tok = s.lower().split()
            if tok and tok[0] == ".subckt":
                out[tok[1]] = tok[2:]
    return out


def device_role(cell, name, d, g, s, ports):
    """What the headroom check holds a device of a front-end cell to, or None (not held):
    'tail' (a current source: its gate on the cell's bias pin ib, not a diode), 'pair' (the signal
    pairs: the input pairs and the negative-capacitance pair), 'switch' (the trim's steering
    switches, gate at vdd when on: they stand on the unit sources' drains but run in triode by
    design, so their margin is reported and not held). 'cascode' is a device whose gate is a
    fixed bias other than ib standing on another's drain; the front end has none now. Not
    reported: the bias diodes, the code inverters and the boost switches."""
    n = name.lower()
    if d == g:
        return None
    if g == "ib" and "ib" in ports:
        return "tail"
    if cell == "fe_trim" and re.match(r"ns(p|n)\d|nsz", n):
        return "switch"
    if re.match(r"nin_|nnc_[pn]$", n):
        return "pair"
    return None


def headroom_devices(root=ROOT, top_line=None):
    """The front end's held devices (device_role) as the decks of load_lines name them: a list
    of dicts {path (ngspice instance path, e.g. n.xfe.xls.ntail_p), role, d, s (the drain and
    source as ngspice vector names, '0' for ground)}. top_line: the Xfe instance line (default
    load_lines' own)."""
    heads = _subckt_headers(root)
    subs = mismatch.subcircuits(root)
    if "rx_frontend" not in subs or "rx_frontend" not in heads:
        raise MeasureError("levels/rx_frontend.sp does not define rx_frontend")
    if top_line is None:
        top_line = next(ln for ln in load_lines(0) if ln.split()[0].lower() == "xfe")
    tok = top_line.lower().split()
    fe_ports = heads["rx_frontend"]
    if len(tok) - 2 != len(fe_ports):
        raise MeasureError("the Xfe line does not match rx_frontend's ports")
    top = dict(zip(fe_ports, tok[1:-1]))

    def at_top(net):
        return "0" if net in ("0", "vss", "gnd") else net

    out = []
    for _, line in subs["rx_frontend"]:
        t = line.lower().split()
        if not t[0].startswith("x"):
            continue
        inst, cell = t[0], t[-1]
        if cell not in HEADROOM_CELLS:
            continue
        conn = dict(zip(heads[cell], t[1:-1]))

        def net(n, inst=inst, conn=conn):
            if n in conn:                       # a port of the cell: the level's net
                m = conn[n]
                return at_top(top[m]) if m in top else f"xfe.{m}"
            return f"xfe.{inst}.{n}"

        for _, dl in subs[cell]:
            dt = dl.lower().split()
            if not dt[0].startswith("n") or "pmos" in dl.lower():
                continue
            d, g, s = dt[1], dt[2], dt[3]
            role = device_role(cell, dt[0], d, g, s, heads[cell])
            if role:
                out.append({"path": f"n.xfe.{inst}.{dt[0]}", "role": role,
                            "d": net(d), "s": net(s)})
    if not out:
        raise MeasureError("no held device found in the front end")
    return out


def _vec(node):
    return None if node == "0" else f"v({node})"


def write_headroom_deck(run, folder, code, devices, vmax=HEADROOM_VMAX, step=HEADROOM_STEP):
    """The dc sweep: the transmitter's open-circuit differential from -vmax to +vmax through
    50 Ohm a side (one floating source, so the termination sets the pads' common mode, as the
    AC-coupled link does), the 150 fF pads, the front end at boost `code` with the lane's load;
    written: the pads, the output, and each held device's drain, source, vdssat and current."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"headroom_c{code}.sp"
    out = folder / f"headroom_c{code}.txt"
    vecs = ["v(pad_p)", "v(pad_n)", "v(slc_p)", "v(slc_n)"]
    for dv in devices:
        vecs += [f"@{dv['path']}[vdssat]", f"@{dv['path']}[ids]"]
        vecs += [v for v in (_vec(dv["d"]), _vec(dv["s"])) if v and v not in vecs]
    lines = deck_head(run, f"front end dc sweep at the pads, boost code {code}, corner {run.corner}") + [
        "Vdif src_p src_n dc 0",
        "Rsp src_p pad_p 50",
        "Rsn src_n pad_n 50",
        *pads_load_control(code),
        "save all " + " ".join(v for v in vecs if v.startswith("@")),
        f"dc Vdif {-vmax:g} {vmax:g} {step:g}",
        f"wrdata {runenv.spice_path(out)} " + " ".join(vecs),
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")
    return deck, out


def headroom_figures(vsrc, pad_diff, out_diff, margins, roles, vmax=HEADROOM_VMAX):
    """Figures of one dc sweep. vsrc: the source's sweep (V), symmetric about 0 and through 0;
    pad_diff, out_diff: the pads' and the output's differential (V); margins: {device: vds -
    vdsat (V) over the sweep}; roles: {device: role}.
    Returns least_mv (the least margin of every held device, HELD, over the sweep), least_device,
    least_pad_mv (the pads' differential where it falls), least_<role>_mv and least_<role>_device
    for each role found,
    rest_<role>_mv (the least at zero input), pad_reach_mv (the pads' differential at the sweep's
    ends, the larger magnitude), gain_small (the output over the pads' slope at zero), gain_full
    ((out(+end) - out(-end)) / (pad(+end) - pad(-end))), gain_ratio = gain_full / gain_small."""
    v = np.asarray(vsrc, float)
    pd = np.asarray(pad_diff, float)
    od = np.asarray(out_diff, float)
    if v.ndim != 1 or v.size < 11 or pd.shape != v.shape or od.shape != v.shape:
        raise MeasureError("headroom sweep: the sweep, pads and output must be equal and 11 points or more")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(pd)) and np.all(np.isfinite(od))):
        raise MeasureError("headroom sweep: a value is not finite")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("headroom sweep: the source does not increase")
    if abs(v[0] + v[-1]) > 1e-9 or v[-1] < vmax * (1 - 1e-6):
        raise MeasureError(f"headroom sweep: {v[0]:g} to {v[-1]:g} V is not -{vmax:g} to +{vmax:g} V")
    i0 = int(np.argmin(np.abs(v)))
    if abs(v[i0]) > 1e-9 or i0 == 0 or i0 == v.size - 1:
        raise MeasureError("headroom sweep: no point at zero inside the sweep")
    if not margins or set(margins) != set(roles):
        raise MeasureError("headroom sweep: no device, or devices without a role")
    if np.any(np.diff(pd) <= 0):
        raise MeasureError("headroom sweep: the pads' differential does not follow the source")
    res = {}
    worst = (math.inf, None, None)
    names = {}
    for role in ROLES:
        res[f"least_{role}_mv"] = math.inf
        res[f"rest_{role}_mv"] = math.inf
    for dev, m in margins.items():
        m = np.asarray(m, float)
        if m.shape != v.shape or not np.all(np.isfinite(m)):
            raise MeasureError(f"headroom sweep: {dev}'s margin is missing or garbled")
        role = roles[dev]
        if role not in ROLES:
            raise MeasureError(f"headroom sweep: {dev} has no known role ({role!r})")
        k = int(np.argmin(m))
        if 1e3 * m[k] < res[f"least_{role}_mv"]:
            names[role] = dev
        res[f"least_{role}_mv"] = min(res[f"least_{role}_mv"], 1e3 * m[k])
        res[f"rest_{role}_mv"] = min(res[f"rest_{role}_mv"], 1e3 * m[i0])
        if role in HELD and m[k] < worst[0]:
            worst = (float(m[k]), dev, float(pd[k]))
    res = {k: float(x) for k, x in res.items() if math.isfinite(x)}
    if worst[1] is None:
        raise MeasureError("headroom sweep: no held device (only switches)")
    gs = (od[i0 + 1] - od[i0 - 1]) / (pd[i0 + 1] - pd[i0 - 1])
    gf = (od[-1] - od[0]) / (pd[-1] - pd[0])
    if not gs > 0:
        raise MeasureError(f"headroom sweep: the small-signal gain {gs:.3g} is not positive "
                           "(a swapped output or pad)")
    res.update({f"least_{r}_device": d for r, d in names.items()})
    res.update({"least_mv": 1e3 * worst[0], "least_device": worst[1], "least_pad_mv": 1e3 * worst[2],
                "pad_reach_mv": 1e3 * float(max(abs(pd[0]), abs(pd[-1]))),
                "gain_small": float(gs), "gain_full": float(gf), "gain_ratio": float(gf / gs)})
    return res


def headroom(run, folder, code, devices=None):
    """The front end's saturation margins (vds - vdsat, NMOS) and its gain at full swing over the
    dc sweep of write_headroom_deck at boost `code`: headroom_figures, with the code."""
    code_bits(code)
    devs = headroom_devices() if devices is None else devices
    deck, out = write_headroom_deck(run, folder, code, devs)
    run_deck(deck, run)
    names = ["v(pad_p)", "v(pad_n)", "v(slc_p)", "v(slc_n)"]
    for dv in devs:
        names += [f"@{dv['path']}[vdssat]", f"@{dv['path']}[ids]"]
        names += [x for x in (_vec(dv["d"]), _vec(dv["s"])) if x and x not in names]
    v, w = read_wrdata(out, names)
    if v[-1] < HEADROOM_VMAX * (1 - 1e-6):
        raise MeasureError(f"{out}: the sweep stopped at {v[-1]:.4g} V")
    i0 = int(np.argmin(np.abs(v)))
    margins, roles = {}, {}
    for dv in devs:
        ids = w[f"@{dv['path']}[ids]"]
        if abs(ids[i0]) < HEADROOM_ON_A:
            continue
        vd = w[_vec(dv["d"])] if _vec(dv["d"]) else np.zeros_like(v)
        vs = w[_vec(dv["s"])] if _vec(dv["s"]) else np.zeros_like(v)
        name = dv["path"][2:]
        margins[name] = vd - vs - w[f"@{dv['path']}[vdssat]"]
        roles[name] = dv["role"]
    res = headroom_figures(v, w["v(pad_p)"] - w["v(pad_n)"], w["v(slc_p)"] - w["v(slc_n)"],
                           margins, roles)
    res["code"] = code
    return res


def headroom_worst(per_code):
    """The least held margin over several boost codes' headroom results ({code: headroom()}):
    (least_mv, device, code, least_pad_mv), the device and code where it falls (the first code
    on a tie). No result, or a result without its least, raises."""
    if not per_code:
        raise MeasureError("headroom: no boost code's result to take the least of")
    worst = None
    for code in sorted(per_code):
        h = per_code[code]
        try:
            m, dev, pad = float(h["least_mv"]), h["least_device"], float(h["least_pad_mv"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"headroom at boost code {code}: no least margin") from None
        if not math.isfinite(m) or not dev:
            raise MeasureError(f"headroom at boost code {code}: least margin {m!r} of {dev!r}")
        if worst is None or m < worst[0]:
            worst = (m, dev, code, pad)
    return worst


# --------------------------------------------------------------------------- the level shifter's bias node

BIAS_POLE_NET = "ib_ls"     # the level shifter's and the trim's bias line (rx_frontend's port)


def write_bias_pole_deck(run, folder, code=OFFSET_CODE, net=BIAS_POLE_NET):
    """The front end with its bias and the lane's load at boost `code`, the pads at rest (the
    peaking deck's floating source with no ac), and a 1 A ac probe current into the bias node
    `net` (dc 0, so the operating point is the lane's): the node's impedance from 1 Hz to
    100 GHz, 40 points a decade."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"bias_pole_c{code}.txt"
    deck = folder / f"bias_pole_c{code}.sp"
    text = deck_head(run, f"impedance of the bias node {net}, boost code {code}, lane load, "
                     f"corner {run.corner}") + [
        "Vsp src_p src_cm dc 0",
        "Vsn src_n src_cm dc 0",
        "Rsp src_p pad_p 50",
        "Rsn src_n pad_n 50",
        f"Iprobe 0 {net} dc 0 ac 1",
        *pads_load_control(code),
        "ac dec 40 1 1e11",
        f"let zb = mag(v({net}))",
        f"wrdata {runenv.spice_path(out)} zb",
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    return deck, out


def pole_from_impedance(f, z, ui=62.5e-12):
    """The dominant pole of a node from its impedance magnitude |Z(f)| (Ohm), f (Hz) increasing
    from 10 Hz or below, where |Z| must be flat (its dc resistance): r_ohm = |Z| there; pole_ghz,
    the first frequency where |Z| falls through r / sqrt 2 (log |Z| interpolated against log f);
    c_ff = 1 / (2 pi pole r), the capacitance that the node's resistance sees; tau_ui, the time
    constant 1 / (2 pi pole) in unit intervals `ui`."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=float)
    if f.ndim != 1 or f.shape != z.shape or f.size < 10:
        raise MeasureError("impedance: f and |Z| must be one-dimensional, equal and ten points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(z <= 0) or f[0] <= 0:
        raise MeasureError("impedance: non-finite, zero or negative values")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("impedance: frequency does not increase")
    if f[0] > 10.0:
        raise MeasureError(f"impedance sweep starts at {f[0]:.3g} Hz: no point at DC (10 Hz or below)")
    if abs(z[1] / z[0] - 1) > 1e-3:
        raise MeasureError("impedance: not flat at the sweep's first points (not its dc resistance)")
    r = float(z[0])
    lvl = r / math.sqrt(2)
    below = np.nonzero(z < lvl)[0]
    if below.size == 0:
        raise MeasureError("impedance: the sweep ends before |Z| falls to its dc value / sqrt 2")
    j = int(below[0])
    lf = np.interp(math.log(lvl), [math.log(z[j]), math.log(z[j - 1])],
                   [math.log(f[j]), math.log(f[j - 1])])
    fp = float(math.exp(lf))
    return {"r_ohm": r, "pole_ghz": fp / 1e9, "c_ff": 1e15 / (2 * math.pi * fp * r),
            "tau_ui": 1.0 / (2 * math.pi * fp) / ui}


def bias_pole(run, folder, code=OFFSET_CODE, net=BIAS_POLE_NET):
    """The bias node's dc resistance, pole, capacitance and time constant at boost `code`
    (pole_from_impedance on write_bias_pole_deck's sweep)."""
    code_bits(code)
    deck, out = write_bias_pole_deck(run, folder, code, net)
    run_deck(deck, run)
    f, w = read_wrdata(out, ["zb"])
    if f[-1] < 1e11 * (1 - 1e-6):
        raise MeasureError(f"the ac sweep stopped at {f[-1]:.4g} Hz, short of 100 GHz")
    res = pole_from_impedance(f, w["zb"])
    res["code"] = code
    return res
