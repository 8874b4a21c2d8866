"""The transistor lane: PRBS7 from the bench transmitter through the channel and pads into
rx_lane, at one corner, as one die (every transistor with its draw of the mismatch table; die 1
by default, the sign-off lane's), with the codes that training found at that corner (the link
model's boost code; the logic's slicer trims, front-end trim and interpolator code, trained around
the model of that die in Icarus, whose block runs are that die's own: measure_and_model with the
die, benches/lane.py lists them); then the bits
at the eight 2 Gb/s data streams are compared with those sent, and the eye, latency and energy
are measured as the datasheet defines them (docs/datasheet.md, "How each figure is measured"),
and the model's peak-distortion eye is compared with the transistor eye.

From the die's link model result, with no run of its own, it also prints the die's
interpolators as drawn, all 64 codes on each of the four clock nets (die_interpolator:
pi_step_ps, pi_inl_ps, the worst over the data nets ckd and ckd_b, pi_back_step_ps,
pi_back_step_code, each data net's step and INL, pi_edge_skew_ps and the odd nets' skews, and a
comment line naming the nets) and its margins with device noise (die_margin_figures:
timing_margin_noise_ui, eye_net_noise_mv, and the model_* terms beside them) and its CDR lock
at +-300 ppm (model_cdr_lock_us), made once, on the lane at the edge clock's skew trim code that
training left (model.lock_at_skew; the model's link leaves them out, lock=False). It leaves in its run folder the data of its eye plot and of
the die's bathtub with and without the noise (kascaderx/run_plots.py: plot_eye.json,
plot_bathtub_die.json), from which kascaderx.results draws the sign-off run's plots; --plot and
--plot-bathtub draw them for a design run.

Before the transistor lane it also prints the DFE mode's model for the die on the long bench
channel (kascaderx/dfe_model.py: the long channel's block runs with the die's draws, in the
folder dfe/; dfe_model_* figures, specification section 11).

Run as bench `lane` under signoff (benches/lane.py), or by `make lane CORNER=...`; outside
signoff `--channel FILE` runs it on another channel file (a `.subckt channel in_p in_n out_p
out_n`) in place of the bench fixture benches/fixtures/channel.sp.
"""

from __future__ import annotations

import argparse
import hashlib
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from kascaderx import channel_check, measure, mismatch, pi_code, prbs, pulse, runenv, skew_code
from kascaderx.measure import UI, MeasureError

ROOT = runenv.ROOT

# The codes the lane runs with come from training (section "Codes" of the datasheet): the boost
# code that the link model picks at this corner, and the trim and interpolator codes that the
# real logic (rtl/, in Icarus) finds when it trains around the link model built from this
# corner's block runs. SLICERS orders the trim codes as the logic and the model do.
SLICERS = ("tde", "tdo", "tee", "teo")
ZERO_TRIM = 32                 # a slicer trim's zero code (cells/slicer.sp)
# The DFE mode's codes (levels/rx_lane.sp): dfe_en, the speculative threshold code h, the error
# slicer's level code lv and the trims of its three slicers ne, no, xe. The first mode's values
# (dfe_en 0, h 0, lv 0, the trims at their zero code) stand where a code is not given.
DFE_TRIMS = ("tne", "tno", "txe")
FIRST_MODE = {"dfe_en": 0, "h": 0, "lv": 0, **{t: ZERO_TRIM for t in DFE_TRIMS}}

# The sign-off lane is one die: die 1 of the mismatch table (kascaderx/mismatch.py; the
# specification's section 8), every transistor of rx_lane with its own threshold draw, fixed here
# before any run. make dies runs other dies through the same script (--die).
DIE = 1

# The run's length (docs/notes/lane-settle-tail.md). The die's lane starts from the matched
# operating point (matched_ic) and the transmitter from its mid level; the received bits that
# the streams present before SETTLE_UI fall in the settling time: by then the slicer input
# repeats with the PRBS7 period to within 2.5 mV at the sampling instant, against 0.3 to 0.5 mV
# once settled (benches/design/lane_settle.py on runs at tt and ss). The transmitter sends
# until the run stops, RUN_UI after time 0, so that every received bit up to the end is a
# PRBS7 bit: the channel's delay and the lane's pipeline (a bit is read 14 to 21 UI after it
# reaches the pads) take no idle tail. Between SETTLE_UI and RUN_UI the streams present 296
# or 304 bits (whole 2 GHz cycles of 8 bits, as ck2g's phase falls), all compared.
LEAD_UI = 8                 # UIs of mid level before the first bit (defines the operating point)
HOLD_UI = 2                 # prbs.write_tx's default: the first bit's level from LEAD_UI on
RUN_UI = 362                # the transient's length from time 0 (write_deck)
SETTLE_UI = 64              # received bits read before this instant fall in the settling time
N_BITS = RUN_UI - LEAD_UI - HOLD_UI   # PRBS7 bits sent: the transmitter runs to the end
MIN_BITS = 254
SEED = 0x7F
IREF = 20e-6
T_STEP = 2e-12
T_MAX = 2e-12               # largest time step: see docs/notes/lane-timestep.md


CK_PERIOD = 125e-12
CK_EDGE = 15e-12


def clock_wave(delay, per=CK_PERIOD, tr=CK_EDGE, high="{vdd}"):
    """A B-source expression of time with the waveform of PULSE(0 high delay tr tr per/2-tr per):
    0 before `delay`, then a linear rise of tr, high until per/2 after the rise began, a linear
    fall of tr. A PULSE source's corners (eight a period over the four clocks) are simulator
    breakpoints, each restarting the integration at a tenth of the step; a B source sets none,
    and the 2 ps largest step still resolves each 15 ps edge (docs/notes/lane-cost.md)."""
    tau = f"((time-{delay:.6e})-{per:.6e}*floor((time-{delay:.6e})/{per:.6e}))"
    wave = f"{high}*max(0,min(min(1,{tau}/{tr:g}),({per / 2 + tr:.6e}-{tau})/{tr:g}))"
    return f"u(time-{delay:.6e})*{wave}" if delay > 0 else wave


# The deck's supply node. Not `vdd`: on an instance of more than 100 nodes ngspice 45 reads a
# node token from the 101st on as the parameter of that name where one exists (the header's
# .param vdd), so the lane's vdd port (its 120th) became a node named "{vdd}" that nothing
# drove and the whole lane sat at 0 V (docs/notes/lane-deck-param-node.md; tests/
# test_lane_codes.py). A name that no parameter has is read as a node.
SUPPLY = "vsup"


def bits_of(code, width=6):
    return [(code >> k) & 1 for k in range(width)]


def write_deck(run, folder, codes, tstop=None, draws=None, ic=None, op_only=False,
               op_name="lane_op.sp"):
    """The lane's deck for `run`'s corner, wire-load scale (run.wsens) and `codes` (keys boost,
    tde, tdo, tee, teo, tfe, pi; tsk, the edge clock's skew trim, 8 where it is missing; the DFE
    mode's dfe_en, h, lv, tne, tno, txe, FIRST_MODE's where missing);
    `draws` (mismatch.draws of a die: delvtrand by instance path under rx_lane) goes onto every
    transistor of Xlane by `alter` before the analysis; `ic` ({node: volts}) makes the transient
    start from those node voltages (`.ic`, `tran ... uic`) instead of its own operating point;
    `op_only` writes the operating point alone, every node printed (deck `op_name`). Returns
    (deck path, bits sent, tx object, tstop, probes)."""
    folder = pathlib.Path(folder)
    sent = prbs.prbs7(N_BITS, SEED)
    # The transmitter as B sources of time (the same PWL corners, no simulator breakpoints):
    # docs/notes/lane-cost.md
    tx = prbs.write_tx(folder / "tx_prbs7.sp", sent, lead_ui=LEAD_UI, hold_ui=HOLD_UI,
                       breakpoints=False)
    if tstop is None:
        # the transmitter's last bit ends as the run stops: the bits still in the channel (its
        # delay at most 10 UI, channel_check.DELAY_RANGE_UI) and in the lane's pipeline at the
        # end are sent and not compared (see RUN_UI)
        tstop = RUN_UI * UI
    v = "{vdd}"
    src = []
    # Codes: static levels from ideal DC sources, each through 1 kOhm (the logic's drive).
    def code(name, value):
        src.append(f"V{name} {name}_s 0 {v if value else 0}")
        src.append(f"R{name} {name}_s {name} 1k")
    for st in ("b1", "b2"):                      # both stages at the model's code
        for k, b in enumerate(bits_of(codes["boost"], 2)):
            code(f"{st}_{k}", b)
    for sl in SLICERS:
        for k, b in enumerate(bits_of(codes[sl])):
            code(f"{sl}_{k}", b)
    for k, b in enumerate(bits_of(codes["tfe"])):
        code(f"tfe_{k}", b)
    # the edge clock's skew trim (cells/clk_trim.sp on cke_b), reset code 8 unless told
    for name, b in zip(skew_code.names(), skew_code.bits(codes.get("tsk", skew_code.RESET))):
        code(name, b)
    # the DFE mode's codes, the first mode's where not given
    dfe = {k: codes.get(k, v) for k, v in FIRST_MODE.items()}
    code("dfe_en", dfe["dfe_en"])
    for key in ("h", "lv", *DFE_TRIMS):
        for k, b in enumerate(bits_of(dfe[key])):
            code(f"{key}_{k}", b)
    # the interpolator code arrives decoded (cells/pi_slice.sp): its 20 enables as the logic's
    # registered word gives them, each as static as a code bit and driven the same way
    for name, b in zip(pi_code.names("pi"), pi_code.enables(codes["pi"]).values()):
        code(name, b)
    code("cal", 0)
    # Clocks: four 8 GHz squares, 0 to vdd, 15 ps linear edges, through 100 Ohm each.
    for name, ph in (("ck0", 0), ("ck90", 90), ("ck180", 180), ("ck270", 270)):
        src.append(f"B{name} {name}_s 0 V = {clock_wave(CK_PERIOD * ph / 360)}")
        src.append(f"R{name} {name}_s {name} 100")
    # Reference current into iref from vdd, with 1 MOhm across the source.
    src.append(f"Iref {SUPPLY} iref DC {IREF:g}")
    src.append(f"Rref {SUPPLY} iref 1meg")
    ports = (["pad_p", "pad_n", "ck0", "ck90", "ck180", "ck270", "iref", "b1_0", "b1_1",
              "b2_0", "b2_1", "cal"]
             + [f"{s}_{k}" for s in ("tde", "tdo", "tee", "teo") for k in range(6)]
             + [f"tfe_{k}" for k in range(6)]
             + skew_code.names()
             + lane_dfe_ports()
             + pi_code.names("pi")
             + [f"d_{k}" for k in range(8)] + [f"e_{k}" for k in range(8)]
             + [f"x_{k}" for k in range(4)]
             + ["ck2g", "ck500m", SUPPLY, "0"])
    loads = [f"Cl_{n} {n} 0 1f" for n in [f"d_{k}" for k in range(8)] + [f"e_{k}" for k in range(8)]
             + [f"x_{k}" for k in range(4)] + ["ck2g", "ck500m"]]
    probes = ["v(xlane.slc_p)", "v(xlane.slc_n)", "v(ck2g)", "v(xlane.ckd)", "i(vdd)"] + \
        [f"v(d_{k})" for k in range(8)] + [f"v(x_{k})" for k in range(4)]
    deck = folder / (op_name if op_only else "lane.sp")
    text = [
        f"* kascaderx lane, corner {run.corner}, PRBS7 seed {SEED:#x}, {N_BITS} bits",
        runenv.include(run.header),
        runenv.include(run.netlist),
        runenv.include(folder / 'tx_prbs7.sp'),
        runenv.channel_include(run),
        runenv.include(ROOT / 'levels' / 'rx_frontend.sp'),
        runenv.include(ROOT / 'levels' / 'rx_clocks.sp'),
        runenv.include(ROOT / 'levels' / 'demux_1to4.sp'),
        runenv.include(ROOT / 'levels' / 'rx_lane.sp'),
        runenv.wsens_param(run),
        # 1 GOhm from every node to ground (1 nA at 1 V) lets the operating point of the
        # sixty-odd flip-flops converge; with it, current and voltage tolerances of 0.1 nA and
        # 10 uV keep Newton at about 3.5 iterations a time point instead of 10:
        # docs/notes/lane-operating-point.md
        ".option rshunt=1e9 itl1=500 abstol=1e-10 vntol=1e-5",
        f"Vdd {SUPPLY} 0 {{vdd}}",
        "Xtx tx_p tx_n tx_prbs7",
        "Xch tx_p tx_n pad_p pad_n channel",
        *src,
        "Xlane " + " ".join(ports) + " rx_lane",
        *loads,
        # (the operating point alone saves every node, so that `print all` lists them all)
        *([] if op_only else [f".save {' '.join(probes)}"]),
        *(f".ic v({node})={val:.9g}" for node, val in (ic or {}).items()),
        ".control",
        *(mismatch.alter_lines(draws, top="xlane") if draws else []),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        *(["op", "print all"] if op_only else
          [f"tran {T_STEP:g} {tstop:.6e} 0 {T_MAX:g}" + (" uic" if ic else ""),
           f"wrdata {runenv.spice_path(folder / 'lane.txt')} {' '.join(probes)}"]),
        "quit",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(text) + "\n")
    return deck, sent, tx, tstop, probes


def lane_dfe_ports():
    """rx_lane's DFE code ports in their order (after tsk_3): dfe_en, h_0..h_5, lv_0..lv_5,
    tne_0..tne_5, tno_0..tno_5, txe_0..txe_5."""
    return ["dfe_en"] + [f"{key}_{k}" for key in ("h", "lv", *DFE_TRIMS) for k in range(6)]


def matched_ic(run, folder, codes, ngspice=None):
    """The node voltages of the matched lane's operating point (no draws), from a run of
    write_deck(op_only=True): ({node: volts}, the codes it was found on). A die's lane starts its
    transient from them: with every transistor's draw the lane's own operating point does not
    converge (the interpolators' and clock buffers' draws defeat gmin and source stepping), while
    from the matched state the die's circuit settles to its own within the lead-in
    (docs/notes/lane-die-operating-point.md).

    The operating point is first sought on the die's own codes. Where that fails too (die 3 at
    ff, with slicer trims 49 12 15 29: gmin stepping, source stepping and the transient op all
    failed, while the same deck with the four slicer trims at their zero code converged in 17 CPU
    s), it is sought again with the four slicer trims at their zero code and every other code
    the die's; the transient then runs on the die's own codes from that state, and the trims'
    currents settle within the lead-in as the draws do. The second result's codes say so."""
    run_ng = ngspice or runenv.ngspice
    zero = {**codes, **{sl: ZERO_TRIM for sl in SLICERS + DFE_TRIMS if sl in codes or sl in SLICERS}}
    tries = [("lane_op.sp", dict(codes))]
    if zero != codes:
        tries.append(("lane_op_zero_trims.sp", zero))
    errors = []
    for name, use in tries:
        deck = write_deck(run, folder, use, op_only=True, op_name=name)[0]
        try:
            text = run_ng(deck, run, deck.with_suffix(".log"))
        except runenv.SetupError as exc:
            errors.append(str(exc))
            continue
        return measure.read_op_print(text), use
    raise runenv.SetupError("the matched operating point did not converge on the die's codes "
                            "nor with the slicer trims at zero: " + " | ".join(errors))


def settle_bits(edges, settle=SETTLE_UI * UI, read_before=12e-12):
    """How many received bits fall in the settling time: measure.sample_streams reads the 8
    bits that launch edge k presents just before edge k + 1 (`read_before` earlier); those read
    before `settle` are skipped. A whole number of 8-bit groups; MeasureError where no edge is
    read after `settle`."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("fewer than two stream clock edges")
    reads = edges[1:] - read_before
    if not np.any(reads >= settle):
        raise MeasureError(f"no stream output is read after the settling time ({settle:.4e} s)")
    return 8 * int(np.count_nonzero(reads < settle))


def measure_lane(run, folder, sent, tx, tstop, probes, chan_delay, pi_code, plot=None, die=None,
                 h_mv=None):
    """The lane's figures from its waveform file: bit errors, bits compared, eye height and
    width, latency, energy, and where the data clock samples against the eye's centre. With
    `h_mv` (the DFE mode's threshold offset at the slicer input, mV, signed as the h code makes
    it on the +h slicers) the DFE mode's eye too (specification, section 11: dfe_eye_height_mv
    and dfe_eye_width_ui, measure.fold_dfe_eye over the same compared window, split by the
    previous bit sent, about +h and -h), with each subset's height and best phase."""
    t, w = measure.read_wrdata(pathlib.Path(folder) / "lane.txt", probes)
    if t[-1] < tstop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {t[-1]:.4e} s, short of {tstop:.4e} s")
    vdd = run.vdd
    # The demultiplexers launch their outputs on the falling edge of ck2g (levels/demux_1to4.sp).
    edges = measure.crossings(t, w["v(ck2g)"], vdd / 2, -1)
    streams = [w[f"v(d_{k})"] for k in range(8)]
    received = measure.sample_streams(t, streams, edges, vdd)
    skip = settle_bits(edges)
    lag, errors, compared = measure.align(received, sent, skip, MIN_BITS)
    idx = np.arange(skip, skip + compared)       # received index
    sent_idx = idx - lag
    # Latency: pad centre of each compared bit to its stream output event.
    ev = [measure.output_events(t, streams[k], edges, vdd)[0] for k in range(8)]
    out_t = np.array([ev[i % 8][i // 8] for i in idx])
    pad_centre = np.array([tx.centre(j) for j in sent_idx]) + chan_delay
    lat = measure.latency(pad_centre, out_t)
    # Eye at the data slicers' input net over the compared window.
    vd = w["v(xlane.slc_p)"] - w["v(xlane.slc_n)"]
    j0, j1 = int(sent_idx[0]), int(sent_idx[-1])
    # (the search reaches 24 UI: the channel's delay, at most 10 UI, and the front end's)
    d = measure.delay_by_correlation(t, vd, sent[j0:j1 + 1], tx.start(j0), search=(0, 1.5e-9))
    eye = measure.fold_eye(t, vd, sent[j0:j1 + 1], tx.start(j0) + d)
    dfe_eye = None
    if h_mv is not None:
        if j0 < 1:
            raise MeasureError("the compared window's first bit has no bit sent before it")
        # bit j0 - 1 stands as the first compared bit's previous bit
        dfe_eye = measure.fold_dfe_eye(t, vd, sent[j0 - 1:j1 + 1], tx.start(j0 - 1) + d,
                                       float(h_mv) * 1e-3)
        # the first post-cursor as the waveform shows it: at a phase, the mean of the bits
        # after a 1 less the mean after a 0 (the other cursors average out over the PRBS),
        # p(t0 + UI) of the full-swing pulse; h's target is half of it. Read at the DFE eye's
        # phase (the mean of its two subsets' best phases) and at the plain eye's.
        prev = np.asarray(sent[j0 - 1:j1])

        def p1_at(phase):
            at = tx.start(j0) + d + phase + np.arange(j1 - j0 + 1) * UI
            vals = np.interp(at, t, vd)
            return (vals[prev == 1].mean() - vals[prev == 0].mean()) * 1e3
        dfe_phase = 0.5 * (dfe_eye.after_one.best_phase + dfe_eye.after_zero.best_phase)
        p1_mv, p1_plain_mv = p1_at(dfe_phase), p1_at(eye.best_phase)
    # Energy over whole 2 GHz cycles inside the compared window.
    e0, e1 = measure.whole_cycles(edges, pad_centre[0], pad_centre[-1])
    energy = measure.energy_per_bit(t, w["i(vdd)"], vdd, e0, e1)
    fig = {
        "bit_errors": errors,
        "bits_checked": compared,
        "settle_bits": skip,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width_ui,
        "latency_ui": lat / UI,
        "energy_pj_per_bit": energy * 1e12,
        "lag_bits": lag,
        "slicer_delay_ps": d * 1e12,
    }
    if dfe_eye is not None:
        fig.update({
            "dfe_eye_height_mv": dfe_eye.height * 1e3,
            "dfe_eye_width_ui": dfe_eye.width_ui,
            "dfe_eye_after_one_mv": dfe_eye.after_one.height * 1e3,
            "dfe_eye_after_zero_mv": dfe_eye.after_zero.height * 1e3,
            "dfe_eye_after_one_phase_ps": dfe_eye.after_one.best_phase * 1e12,
            "dfe_eye_after_zero_phase_ps": dfe_eye.after_zero.best_phase * 1e12,
            "dfe_h_mv": float(h_mv),
            "dfe_p1_mv": float(p1_mv),
            "dfe_p1_plain_phase_mv": float(p1_plain_mv),
            "eye_best_phase_ps": eye.best_phase * 1e12,
        })
    # Where the data clock samples against the eye's centre, for the interpolator code's rule:
    # both as phases within one UI from t = 0 (the bench's 0 degree clock rises at 0).
    ckd = measure.crossings(t, w["v(xlane.ckd)"], vdd / 2, +1)
    ckd = ckd[(ckd > pad_centre[0]) & (ckd < pad_centre[-1])]
    if ckd.size < 4:
        raise MeasureError("the data clock does not run in the compared window")
    ck_phase = float(np.median(np.mod(ckd, UI)))
    eye_phase = float(np.mod(tx.start(j0) + d + eye.best_phase, UI))
    lead = float(np.mod(eye_phase - ck_phase, UI))   # how much later the clock should rise
    fig["ckd_phase_ps"] = ck_phase * 1e12
    fig["eye_centre_phase_ps"] = eye_phase * 1e12
    fig["pi_code_for_centre"] = int(round(pi_code + lead / (125e-12 / 64))) % 64
    # the eye plot's data, a report artefact of this run (kascaderx/run_plots.py)
    from kascaderx import run_plots
    data = run_plots.eye_data(t, vd, sent[j0:j1 + 1], tx.start(j0) + d, eye, run.corner, die=die)
    run_plots.write_data(pathlib.Path(folder) / run_plots.EYE_FILE, data)
    if plot:
        run_plots.draw_eye(run_plots.read_back(data), plot, run_plots.design_label(f"kascaderx.lane --corner {run.corner}"))
    return fig


def run_dfe_lane(run, folder, codes, h_mv, die=DIE, chan_delay=None):
    """The transistor lane in the DFE mode on `run`'s channel (the long channel's run: runenv's
    bench_run or standalone with channel=...): die `die`'s draws, `codes` (parse_codes' keys,
    dfe_en 1; h, lv and the three DFE trims as given), from the matched operating point, one
    transient of RUN_UI; then measure_lane with `h_mv`, the threshold offset (mV at the slicer
    input) that the h code makes (from the die's h table: slicer_meas.h_table; die None: the
    matched lane, no draws), so that the
    figures hold the DFE eye (dfe_eye_height_mv, dfe_eye_width_ui) beside the bit errors, bits,
    latency and energy of the selected decisions on d_0..d_7. `chan_delay` (s): the channel's
    delay for the latency, measured here (channel_check.channel_delay) where not given. Adds
    lane_cpu_s (the transient's CPU seconds) and lane_op_zero_trims. For bench dfe."""
    if int(codes.get("dfe_en", 0)) != 1:
        raise MeasureError("run_dfe_lane runs the DFE mode: codes need dfe_en=1")
    if h_mv is None or not math.isfinite(float(h_mv)):
        raise MeasureError(f"the DFE eye needs the h code's threshold offset, not {h_mv!r}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chan = channel_check.channel_delay(run, folder) if chan_delay is None else chan_delay
    draws = mismatch.draws(die) if die is not None else None
    ic, op_codes = matched_ic(run, folder, codes)
    deck, sent, tx, tstop, probes = write_deck(run, folder, codes, draws=draws, ic=ic)
    cpu0 = _cpu_children()
    runenv.ngspice(deck, run, folder / "lane.log")
    cpu = _cpu_children() - cpu0
    fig = measure_lane(run, folder, sent, tx, tstop, probes, chan, codes["pi"], die=die, h_mv=h_mv)
    fig["lane_cpu_s"] = cpu
    fig["lane_op_zero_trims"] = int(op_codes != codes)
    fig["channel_delay_ps"] = chan * 1e12
    return fig


def parse_codes(text):
    """'boost=1,tde=32,tdo=32,tee=32,teo=32,tfe=32,pi=11' -> dict, every key present and in
    range (tfe, the front end's trim, 32 where it is left out: its zero-trim code; tsk, the edge
    clock's skew trim, 0 .. 15, 8 where it is left out: its reset code; the DFE mode's dfe_en
    0 .. 1, h, lv, tne, tno, txe 0 .. 63, the first mode's values where left out: FIRST_MODE)."""
    codes = {}
    for item in text.split(","):
        key, _, value = item.partition("=")
        if not value.strip().lstrip("-").isdigit():
            raise runenv.SetupError(f"code '{item}' is not KEY=NUMBER")
        codes[key.strip()] = int(value)
    codes.setdefault("tfe", 32)
    codes.setdefault("tsk", skew_code.RESET)
    for key, v in FIRST_MODE.items():
        codes.setdefault(key, v)
    need = {"boost": 3, **{sl: 63 for sl in SLICERS}, "tfe": 63, "pi": 63,
            "tsk": skew_code.CODES - 1, "dfe_en": 1, "h": 63, "lv": 63,
            **{t: 63 for t in DFE_TRIMS}}
    for key, top in need.items():
        if key not in codes or not 0 <= codes[key] <= top:
            raise runenv.SetupError(f"code {key} missing or outside 0..{top}")
    return codes


def trained_codes(run, folder, die=DIE):
    """Measure die `die`'s blocks and run its link model at this corner
    (model.measure_and_model with the die: every block run that can be the die's is, in this
    run's own folder), then train the real logic around that model in Icarus; the model's
    voltage budget then takes the die's front-end output at the trained trim code (its table,
    model.die_budget), and every figure that takes the budget follows. Returns (codes, model
    result, training)."""
    from kascaderx import behav_lane, model, train
    # the model's lock runs are made once, below, at the skew code that training leaves
    res = model.measure_and_model(run, pathlib.Path(folder) / "model", die=die, lock=False)
    lane = behav_lane.BehavLane(**res["lane_params"])
    tr = train.train(lane, pathlib.Path(folder) / "train", boost_code=res["boost_code"])
    if tr["status"] != "done":
        raise MeasureError(f"training failed at step {tr.get('failed_step')}"
                           f" (slicer {tr.get('failed_slicer')})")
    if not isinstance(tr.get("tsk_code"), int) or isinstance(tr.get("tsk_code"), bool):
        raise MeasureError(f"training gave no skew trim code (tsk_code {tr.get('tsk_code')!r})")
    codes = {"boost": int(res["boost_code"]), "pi": int(tr["pi_code"]),
             "tfe": int(tr.get("tfe_code", 32)), "tsk": int(tr["tsk_code"])}
    codes.update({sl: int(c) for sl, c in zip(SLICERS, tr["trims"])})
    # the budget's offsets at the trained codes: the front end's from its table, the data
    # slicers' measured there (the behavioural lane's equal trim steps can land elsewhere than
    # the transistors' rule: docs/notes/slicer-trim-carry-mismatch.md)
    from kascaderx import slicer_meas
    cpu0 = _cpu_children()
    at = slicer_meas.die_slicer_offsets_at(run, pathlib.Path(folder) / "model" / "die_slicers_trained",
                                           die, {"de": codes["tde"], "do": codes["tdo"]})
    res["cpu_s"]["die_slicers_trained"] = _cpu_children() - cpu0
    res["die_slicer_trained_mv"] = at
    model.die_budget(res, res["die_frontend_table_mv"][codes["tfe"]],
                     max(abs(v) for v in at.values()))
    # the model's lock at +-300 ppm on the lane as trained: the lock runs at the edge clock's
    # skew trim code that training left (the reset code where training sets none)
    cpu0 = _cpu_children()
    c0 = _cpu_self()
    model.lock_at_skew(res, codes["tsk"])
    res["cpu_s"]["lock_trained"] = _cpu_children() - cpu0 + _cpu_self() - c0
    return codes, res, tr


def _cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _cpu_self():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def die_interpolator(tables):
    """The sign-off die's interpolators as drawn (specification, section 9: lane.pi_step_ps,
    lane.pi_inl_ps), from the four clock nets' 64-code tables of the die's light-load run as the
    model holds them (measure_and_model(die=...): ckd_phase_ps, ckd_b_phase_ps, cke_phase_ps,
    cke_b_phase_ps; pi_meas.four_net_figures), in print order: pi_step_ps and pi_inl_ps, the
    worst over the two nets that sample data (ckd and ckd_b), each as pi.step_ps and pi.inl_ps
    define them on the net's own 64 codes (unwrapped, the wrap from 63 to 0 included, the
    largest step by magnitude); the largest step against the direction of the others over both
    (pi_back_step_ps, its magnitude, 0 when every step goes forward, and pi_back_step_code, the
    code k whose step to k + 1 it is, 63 to 0 for the wrap, -1 when there is none); each data
    net's own step and INL (pi_step_ckd_ps, pi_step_ckd_b_ps, pi_inl_ckd_ps, pi_inl_ckd_b_ps);
    pi_edge_skew_ps, the edge nets against their data nets + 31.25 ps (cke against ckd, cke_b
    against ckd_b), the signed value of the largest magnitude over codes and both phases
    (positive: the edge net late), with its code (pi_edge_skew_code) and each phase's
    (pi_edge_skew_cke_ps, pi_edge_skew_cke_b_ps); and each odd net against its even net + 62.5
    ps (pi_odd_skew_ckd_b_ps: ckd_b against ckd; pi_odd_skew_cke_b_ps: cke_b against cke),
    likewise signed. die_interpolator_nets names the nets. A table that is missing, short, not
    finite or does not span one period raises MeasureError."""
    from kascaderx import pi_meas
    if not isinstance(tables, dict):
        raise MeasureError("the die's interpolator tables are missing")
    f = pi_meas.four_net_figures(tables)
    n = f["nets"]
    return {"pi_step_ps": f["step_ps"], "pi_inl_ps": f["inl_ps"],
            "pi_back_step_ps": f["back_step_ps"], "pi_back_step_code": int(f["back_step_code"]),
            "pi_step_ckd_ps": n["ckd"]["step_ps"], "pi_step_ckd_b_ps": n["ckd_b"]["step_ps"],
            "pi_inl_ckd_ps": n["ckd"]["inl_ps"], "pi_inl_ckd_b_ps": n["ckd_b"]["inl_ps"],
            "pi_edge_skew_ps": f["edge_skew_ps"], "pi_edge_skew_code": int(f["edge_skew_code"]),
            "pi_edge_skew_cke_ps": f["edge_skew_even_ps"],
            "pi_edge_skew_cke_b_ps": f["edge_skew_odd_ps"],
            "pi_odd_skew_ckd_b_ps": f["odd_skew_ckd_b_ps"],
            "pi_odd_skew_cke_b_ps": f["odd_skew_cke_b_ps"]}


def die_interpolator_nets(tables):
    """One comment line that names the nets of die_interpolator's worst figures."""
    from kascaderx import pi_meas
    f = pi_meas.four_net_figures(tables)
    back = f"on {f['back_step_net']}" if f["back_step_net"] else "none"
    return (f"# pi_step_ps on {f['step_net']}, pi_inl_ps on {f['inl_net']} (of ckd, ckd_b); "
            f"pi_back_step_ps {back}; pi_edge_skew_ps on {f['edge_skew_net']} (cke against ckd "
            "+ 31.25 ps, cke_b against ckd_b + 31.25 ps); pi_odd_skew_ckd_b_ps is ckd_b against "
            "ckd + 62.5 ps, pi_odd_skew_cke_b_ps cke_b against cke + 62.5 ps")


def trimmed_edge_skew(tables, skew_code):
    """pi_edge_skew_ps with cke_b at the skew trim's code `skew_code` (0..15): cke_b's table moved
    by the die's trim table at that code (skew_trim_ps, 0 at the reset code 8; no table moves
    nothing), as the behavioural lane moves it. Raises MeasureError on a code out of range."""
    from kascaderx import pi_meas
    if isinstance(skew_code, bool) or not isinstance(skew_code, int) or not 0 <= skew_code < 16:
        raise MeasureError(f"the skew trim code must be a whole number 0..15, not {skew_code!r}")
    trim = tables.get("skew_trim_ps")
    move = 0.0
    if trim is not None:
        if len(trim) != 16 or not all(math.isfinite(float(x)) for x in trim):
            raise MeasureError("the die's skew trim table is not 16 finite values")
        move = float(trim[skew_code])
    t = dict(tables)
    t["cke_b_phase_ps"] = [float(x) + move for x in tables["cke_b_phase_ps"]]
    return float(pi_meas.four_net_figures(t)["edge_skew_ps"])


DIE_MODEL_KEYS = ("budget_residual_offset_mv", "budget_frontend_offset_mv",
                  "budget_sensitivity_mv", "trim_step_mv", "aperture_ps", "pulse_tfe_code",
                  "pi_time_points", "pi_codes_retried")
DIE_SLICER_KEYS = ("flip_step_mv", "aperture_do_ps")


def die_model_figures(res):
    """The die's own block figures that its link model took (measure_and_model(die=...), after
    die_budget), printed by bench lane with model_ before each name: the budget's terms (the
    data slicers' larger trimmed offset, the front end's output at the trained trim, the
    data slicers' larger sensitivity), the largest trim step of the four slicers, the aperture,
    the front-end trim its pulse runs carried at the picked code, the interpolators' run's time
    points and codes retried (model_pi_time_points, model_pi_codes_retried); model_slicer_flip_step_mv (the
    largest step at the four slicers' calibration flips, where a carry's shows) and
    model_slicer_aperture_do_ps; the data slicers' offsets at their trained codes
    (model_slicer_de_trained_mv, _do_); then model_cpu_PART_s, each of the model's parts' CPU
    seconds (children's included). A missing or non-finite one raises."""
    out = {}
    for k in DIE_MODEL_KEYS:
        v = res.get(k)
        if v is None:
            raise MeasureError(f"the die's model result lacks {k}")
        out[f"model_{k}"] = int(v) if k.endswith(("_code", "_points", "_retried")) else float(v)
    light = res.get("die_slicer_light") or {}
    for k in DIE_SLICER_KEYS:
        if light.get(k) is None:
            raise MeasureError(f"the die's slicer figures lack {k}")
        out[f"model_slicer_{k}"] = float(light[k])
    for s, v in (res.get("die_slicer_trained_mv") or {}).items():
        out[f"model_slicer_{s}_trained_mv"] = float(v)
    for part, sec in (res.get("cpu_s") or {}).items():
        out[f"model_cpu_{part}_s"] = float(sec)
    for k, v in out.items():
        if not math.isfinite(v):
            raise MeasureError(f"the die's {k} is not finite ({v})")
    return out


def load_check_figures(res):
    """The whole-cell check of the pulse decks' slicer load from the die's model result
    (measure_and_model(die=...): pulse.load_check at the picked boost code), in print order:
    pulse_load_error_mv (the largest difference of the slicer-input waveform, whole slicers
    against the load, over the reference window and the pulse), pulse_load_pulse_error_mv (of
    the pulse read from each), pulse_load_bound_mv, pulse_load_code, pulse_load_points_whole and
    pulse_load_points_load (time points to the whole run's end). A missing or non-finite one
    raises."""
    chk = res.get("pulse_load_check")
    if not isinstance(chk, dict):
        raise MeasureError("the die's model result lacks the slicer load's check")
    out = {}
    for name, key, kind in (("pulse_load_error_mv", "error_mv", float),
                            ("pulse_load_pulse_error_mv", "pulse_error_mv", float),
                            ("pulse_load_bound_mv", "bound_mv", float),
                            ("pulse_load_code", "code", int),
                            ("pulse_load_points_whole", "points_whole", int),
                            ("pulse_load_points_load", "points_load", int)):
        v = chk.get(key)
        if v is None or isinstance(v, bool) or not math.isfinite(float(v)):
            raise MeasureError(f"the slicer load's check lacks {key} or it is not finite")
        out[name] = kind(v)
    return out


def die_margin_figures(res):
    """What bench lane prints of its die's link model result (measure_and_model(die=...), no new
    run), in print order: the die's interpolators as drawn (die_interpolator: the data nets'
    step and INL, the back step, the edge and odd nets' skews) and pi_edge_skew_trimmed_ps (the
    edge skew with cke_b at the skew code the lock runs were made at, trimmed_edge_skew), the
    timing margin with device noise (model.timing_margin_noise_ui: the bathtub with the voltage budget
    (budget_total_mv) and 2 x 7.03 x noise_mv_rms in its voltage axis and 0.3 ps rms random
    jitter, less twice the CDR's peak dither and the interpolator's code-change transient, twice
    the die's INL and one step as drawn) and the voltage budget's net eye with noise
    (eye_net_noise_mv); then, printed beside them, the bathtub's openings with and without the
    budget and noise, the margin without noise, the budget, and the terms; and the
    die's CDR lock at +-300 ppm (model_cdr_lock_us, the worse of the two as model.cdr_lock_us
    defines it, with each and the count of lock runs that never locked, whose bound then stands
    as the figure, and model_cdr_lock_skew_code, the edge clock's skew trim code of the lock
    runs: the trained code once trained_codes has made them again there, model.lock_at_skew),
    from the lock runs on the die's blocks. A missing or non-finite term raises."""
    from kascaderx import model
    need = ("ckd_phase_ps", "ckd_b_phase_ps", "cke_phase_ps", "cke_b_phase_ps", "_detail",
            "noise_mv_rms", "budget_total_mv", "eye_net_noise_mv",
            "cdr_dither_peak_ps", "pi_transient_ps", "rj_ps", "timing_margin_ui",
            "bathtub_opening_1e12_ui",
            "cdr_lock_us", "cdr_lock_us_p300", "cdr_lock_us_m300", "cdr_unlocked_runs",
            "cdr_lock_skew_code")
    missing = [k for k in need if res.get(k) is None]
    if missing:
        raise MeasureError(f"the die's model result lacks {', '.join(missing)}")
    pi = die_interpolator(res)
    det = res["_detail"]
    margin = model.timing_margin_noise_ui(det.get("taus"), det.get("eye"), res["noise_mv_rms"],
                                          res["budget_total_mv"], res["cdr_dither_peak_ps"],
                                          res["pi_transient_ps"], pi["pi_inl_ps"],
                                          pi["pi_step_ps"], res["rj_ps"])
    opening = model.noise_opening_ps(det["taus"], det["eye"], res["noise_mv_rms"],
                                     res["budget_total_mv"], res["rj_ps"])
    out = {**pi, "pi_edge_skew_trimmed_ps": trimmed_edge_skew(res, int(res["cdr_lock_skew_code"])),
           "timing_margin_noise_ui": margin}
    out["eye_net_noise_mv"] = float(res["eye_net_noise_mv"])
    out["model_bathtub_opening_noise_1e12_ui"] = opening / model.UI_PS
    out["model_bathtub_opening_1e12_ui"] = float(res["bathtub_opening_1e12_ui"])
    out["model_timing_margin_ui"] = float(res["timing_margin_ui"])
    out["model_budget_total_mv"] = float(res["budget_total_mv"])
    out["model_noise_mv_rms"] = float(res["noise_mv_rms"])
    out["model_cdr_dither_peak_ps"] = float(res["cdr_dither_peak_ps"])
    out["model_pi_transient_ps"] = float(res["pi_transient_ps"])
    out["model_cdr_lock_us"] = float(res["cdr_lock_us"])
    out["model_cdr_lock_us_p300"] = float(res["cdr_lock_us_p300"])
    out["model_cdr_lock_us_m300"] = float(res["cdr_lock_us_m300"])
    out["model_cdr_unlocked_runs"] = int(res["cdr_unlocked_runs"])
    out["model_cdr_lock_skew_code"] = int(res["cdr_lock_skew_code"])
    for k, v in out.items():
        if not math.isfinite(v):
            raise MeasureError(f"the die's {k} is not finite ({v})")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corner", help="corner for a run outside signoff")
    ap.add_argument("--dir", help="run folder for a run outside signoff")
    ap.add_argument("--wsens", type=float, default=1.0,
                    help="wire-load scale of the equaliser output and slicer input nets, for the "
                    "block runs, the model and the lane (outside signoff only; make wire-sweep)")
    ap.add_argument("--die", type=int, default=DIE,
                    help=f"the die of the mismatch table (default {DIE}, the sign-off lane's; make dies)")
    ap.add_argument("--channel", help="the channel, outside signoff only: a SPICE subcircuit "
                    "(.subckt channel in_p in_n out_p out_n) or a 4-port Touchstone file (.s4p), "
                    "fitted first (kascaderx.touchstone); default the bench fixture "
                    "benches/fixtures/channel.sp; without --dir the run goes to the file's own "
                    "folder (user_folder) and, without --plot, its eye plot too")
    ap.add_argument("--channel-gate-ns", type=float,
                    help="with --channel: the fit's time gate in ns (kascaderx.touchstone --gate-ns), "
                    "asked for where a long channel's far-end reflections keep the fit from holding "
                    "it; default none")
    ap.add_argument("--dfe-h-step-mv", type=float,
                    help="the DFE model on a straight h table of this step (a design run outside "
                    "signoff, before a measured table; kascaderx/dfe_model.py)")
    ap.add_argument("--plot", help="write the eye plot here")
    ap.add_argument("--plot-bathtub", help="write the die's bathtub with and without device noise "
                    "here (a PNG, from the die's model result; not with --codes)")
    ap.add_argument("--codes", help="a design run on these codes instead of trained ones "
                    "(boost=B,tde=T,tdo=T,tee=T,teo=T,pi=P); the bench never uses it")
    ap.add_argument("--h-mv", type=float,
                    help="with --codes: the DFE mode's threshold offset (mV at the slicer input) "
                    "that the h code makes, from its h table; the run then also measures the DFE "
                    "eye split by the previous bit (dfe_eye_height_mv, dfe_eye_width_ui)")
    ap.add_argument("--remeasure", action="store_true",
                    help="with --codes and --dir: measure (and --plot) the waveform that an earlier "
                    "run on those codes left in --dir, without simulating it again")
    args = ap.parse_args(argv)
    if args.h_mv is not None and not args.codes:
        ap.error("--h-mv needs --codes (a design run of the DFE mode)")
    if args.remeasure and not (args.codes and args.dir):
        ap.error("--remeasure needs the earlier run's --codes and --dir")
    if args.plot_bathtub and args.codes:
        ap.error("--plot-bathtub needs the trained lane's model result, not --codes")
    if args.die < 1:
        ap.error("--die must be a whole number of 1 or more")
    if args.channel_gate_ns is not None and not args.channel:
        ap.error("--channel-gate-ns needs --channel")
    folder, args.plot = run_folder(args.dir, args.channel, args.corner, args.plot)
    channel = user_channel(args.channel, folder / "channel_fit", args.channel_gate_ns) if args.channel else None
    run = runenv.bench_run(args.corner, folder, wsens=args.wsens, channel=channel)
    if args.channel and not TOUCHSTONE_NAME.search(pathlib.Path(args.channel).name):
        run = long_subcircuit(run, args, folder)
    folder = run.folder
    model_eye = None
    print(f"# channel file: {run.channel}")
    print(f"wsens = {run.wsens:g}")
    print(f"die = {args.die}")
    # The run's channel delay (for the latency) first, from its pulse transient: the lane's runs
    # are built for channel_check.DELAY_RANGE_UI, and a user's channel outside it runs with its
    # bulk delay out (user_channel, long_subcircuit), its own delay printed apart.
    chan = channel_check.channel_delay(run, folder)
    if not args.channel:
        print(f"channel_delay_ps = {chan * 1e12:.6g}")
    print(f"run_channel_delay_ps = {chan * 1e12:.6g}")
    draws = mismatch.draws(args.die)
    fe_table = None
    if args.codes:
        codes = parse_codes(args.codes)
        print("codes_source = given (a design run, not a trained lane)")
    else:
        codes, res, tr = trained_codes(run, folder, die=args.die)
        # the die's own block runs (schematic), as the model and the training saw them
        for sl, off in zip(SLICERS, res["die_slicer_offsets_mv"]):
            print(f"slicer_raw_{sl[1:]}_mv = {off:.6g}")
        fe_table = res["die_frontend_table_mv"]
        print(f"frontend_raw_mv = {fe_table[32]:.6g}")
        model_eye = float(res["eye_height_mv"])
        # the die's interpolator as drawn and its margins with device noise, from the same model
        # result (specification, section 9; no new run)
        margins = die_margin_figures(res)
        print(die_interpolator_nets(res))
        for k, val in margins.items():
            print(f"{k} = {val}" if isinstance(val, int) else f"{k} = {val:.6g}")
        # the die's bathtub plot's data, a report artefact of this run (kascaderx/run_plots.py)
        from kascaderx import run_plots
        bath = run_plots.die_bathtub_data(res, margins, args.die)
        run_plots.write_data(folder / run_plots.DIE_BATHTUB_FILE, bath)
        if args.plot_bathtub:
            run_plots.draw_die_bathtub(run_plots.read_back(bath), args.plot_bathtub, run_plots.design_label(
                f"kascaderx.lane --corner {run.corner} --die {args.die}"))
        print(f"model_eye_height_mv = {model_eye:.6g}")
        print(f"model_sample_phase_ps = {float(res['sample_phase_ps']):.6g}")
        print(f"model_eye_width_ui = {float(res['eye_width_ui']):.6g}")
        for k, val in die_model_figures(res).items():
            print(f"{k} = {val}" if isinstance(val, int) else f"{k} = {val:.6g}")
        # the pulse decks' slicer load against whole slicers (kascaderx/pulse.py load_check):
        # printed, then judged against its bound (a MeasureError, one line, over it)
        chk = load_check_figures(res)
        for k, val in chk.items():
            print(f"{k} = {val}" if isinstance(val, int) else f"{k} = {val:.6g}")
        pulse.check_load_error(res["pulse_load_check"])
        print(f"train_words = {tr['words']}")
        # 1 when the sequencer's PRBS step failed once and the CDR step was run again after a
        # half-UI kick of the interpolator code (rtl/train_seq.sv), 0 when it trained at once
        print(f"train_cdr_retried = {int(bool(tr['trace'].get('retried', False)))}")
        # 1 when the skew trim's step left its range (rtl/skew_cal.sv: training goes on at the
        # range's end code), 0 when its rule ended inside it
        print(f"train_skew_timed_out = {int(bool(tr['skew_timed_out']))}")
        # the DFE mode's model for the die on the long bench channel (kascaderx/dfe_model.py;
        # specification, section 11): its own block runs, in its own folder
        from kascaderx import dfe_model
        for k, val in dfe_model.lane_figures(run, folder / "dfe", res, args.die,
                                             args.dfe_h_step_mv).items():
            print(f"{k} = {val}" if isinstance(val, int) else f"{k} = {val:.6g}")
    for key in ("boost", *SLICERS, "tfe", "pi", "tsk"):
        print(f"code_{key} = {codes[key]}")
    if args.codes and codes.get("dfe_en"):
        for key in FIRST_MODE:
            print(f"code_{key} = {codes[key]}")
    if fe_table is not None:
        # the front end's output offset at the trained trim code, from the die's front-end run
        print(f"frontend_trimmed_mv = {fe_table[codes['tfe']]:.6g}")
    # The die's transient starts from the matched lane's operating point (see matched_ic).
    ic = None
    if not args.remeasure:
        ic, op_codes = matched_ic(run, folder, codes)
        # 1 where the matched operating point had to be found with the slicer trims at zero
        print(f"lane_op_zero_trims = {int(op_codes != codes)}")
    deck, sent, tx, tstop, probes = write_deck(run, folder, codes, draws=draws, ic=ic)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if args.remeasure:
        # the earlier run's waveform (measure_lane refuses one that is missing or stops short)
        print("remeasured = 1")
    else:
        runenv.ngspice(deck, run, folder / "lane.log")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    fig = measure_lane(run, folder, sent, tx, tstop, probes, chan, codes["pi"], plot=args.plot,
                       die=args.die, h_mv=args.h_mv)
    if model_eye is not None:
        fig["pd_eye_error_pct"] = pd_eye_error_pct(model_eye, fig["eye_height_mv"])
    # The transistor run's own CPU time (a benchmark figure, printed only): seconds a simulated
    # UI over the whole transient.
    if not args.remeasure:
        fig["lane_cpu_s"] = cpu
        fig["lane_cpu_s_per_ui"] = cpu / (tstop / UI)
    for k, val in fig.items():
        print(f"{k} = {val:.6g}" if isinstance(val, float) else f"{k} = {val}")
    return 0


# A Touchstone file's name (.sNp, N ports): the lane fits a 4-port one and refuses the rest
# (kascaderx.touchstone says which).
TOUCHSTONE_NAME = re.compile(r"\.s\d+p$", re.IGNORECASE)


def user_folder(path):
    """The folder of the lane's runs on the user's channel file `path` (make lane CHANNEL=FILE):
    build/lane/user/STEM_SUFFIX_HASH, STEM and SUFFIX the file's (any character but letters,
    digits, `.`, `+` and `-` as `_`), HASH the first 8 hex digits of the sha256 of its resolved
    path: one folder to each file, so that cable.sp and cable.s4p, or a/cable.s4p and
    b/cable.s4p, never share one, and the same file always finds its own."""
    path = pathlib.Path(path).expanduser().resolve()
    def clean(text):
        return re.sub(r"[^A-Za-z0-9.+-]", "_", text) or "_"
    digest = hashlib.sha256(str(path).encode()).hexdigest()[:8]
    suffix = path.suffix.lstrip(".")
    stem = path.stem if suffix else path.name
    return ROOT / "build" / "lane" / "user" / "_".join([clean(stem)] + ([clean(suffix)] if suffix else []) + [digest])


def run_folder(folder, channel, corner, plot):
    """The run's folder and eye plot: --dir and --plot as given; with --channel and no --dir,
    user_folder(channel)/CORNER and (without --plot) user_folder(channel)/eye_CORNER.png, both
    printed; without either, build/lane/CORNER. A folder whose path ngspice cannot name even in
    quotes (runenv.spice_path: a `$`, a quote, a tab, ...) is refused (SetupError) before anything
    runs; one with spaces is named in quotes."""
    if folder is None and channel:
        base = user_folder(channel)
        folder = base / str(corner)
        plot = plot or str(base / f"eye_{corner}.png")
        print(f"# run folder: {folder}")
        print(f"# eye plot: {plot}")
    folder = pathlib.Path(folder or ROOT / "build" / "lane" / f"{corner}")
    runenv.spice_path(folder.resolve())
    return folder, plot


def long_subcircuit(run, args, folder):
    """The run for a user's SPICE channel: its delay first, from its own ac run (channel_check:
    the pulse that its S21dd predicts; no transient), printed as channel_delay_ps; a channel
    whose delay lies outside channel_check.DELAY_RANGE_UI goes through the ac run's 4-port
    (written as folder/channel_fit/STEM_ac.s4p) into the fit (user_channel) and runs as that,
    with its bulk delay out (kascaderx.touchstone.run_lines); a channel within it runs as
    given."""
    net = channel_check.simulate_ac(run, pathlib.Path(folder) / "channel_ac")
    fd, s21 = channel_check.differential_s21(net)
    delay = channel_check.flight_delay(fd, s21)
    print(f"channel_delay_ps = {delay * 1e12:.6g}")
    lo, hi = channel_check.DELAY_RANGE_UI
    if lo <= delay / channel_check.UI_S <= hi:
        return run
    print(f"# channel delay {delay / channel_check.UI_S:.2f} UI, outside the {lo:g} to {hi:g} UI the lane's runs "
          "are built for: the channel runs as the fit of its ac run with its bulk delay out")
    fit_dir = pathlib.Path(folder) / "channel_fit"
    s4p = channel_check.write_touchstone(net, fit_dir, name=f"{pathlib.Path(args.channel).stem}_ac",
                                         source=pathlib.Path(args.channel).resolve())
    channel = user_channel(s4p, fit_dir, args.channel_gate_ns, delay_name="channel_ac_delay_ps")
    return runenv.bench_run(args.corner, folder, wsens=args.wsens, channel=channel)


def user_channel(path, folder, gate_ns=None, delay_name="channel_delay_ps"):
    """The channel file for --channel: a SPICE subcircuit is passed through (runenv checks its
    `.subckt channel`, and the decks name it in quotes where its path holds a space:
    runenv.spice_path); a 4-port Touchstone file (.s4p) is fitted into a
    passive subcircuit in folder by kascaderx.touchstone, whose figures (the fit's loss and pulse
    against the file's, its pole count, passivity, the delay put back as lossless lines) are
    printed here as channel_fit_NAME = value, and the file's channel delay as `delay_name`
    (channel_delay_ps); the lane runs the fit's run subcircuit (its lines shortened where the
    delay lies outside channel_check.DELAY_RANGE_UI), and gate_ns, when given, is the fit's time
    gate. A Touchstone file of another port count (.sNp) is refused by it at once. The fit runs as its own process, where its linear algebra keeps
    one thread (in a process that has already loaded numpy it does not). A refused file is a
    one-line MeasureError (or SetupError) naming it; nothing the lane wrote before is touched,
    and the fit replaces its own output only when every check passed."""
    path = pathlib.Path(path).resolve()
    if not TOUCHSTONE_NAME.search(path.name):
        return path
    folder = pathlib.Path(folder).resolve()     # the fit runs from ROOT, not the caller's folder
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    gate = ["--gate-ns", repr(float(gate_ns))] if gate_ns is not None else []
    done = subprocess.run([sys.executable, "-m", "kascaderx.touchstone", str(path), "--out", str(folder)] + gate,
                          capture_output=True, text=True, env=env, cwd=ROOT)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ["the fit stopped with no message"])[-1]
        # the fit's own line, `touchstone: PATH: fault`, without the file named twice
        last = last.removeprefix(f"touchstone: {path}: ")
        raise MeasureError(f"channel {path}: {last}")
    out = None
    for line in done.stdout.splitlines():
        name, sep, value = (x.strip() for x in line.partition("="))
        if not sep:
            raise MeasureError(f"channel {path}: the fit printed an unparsed line: {line!r}")
        if name == "run_subcircuit":
            out = pathlib.Path(value)
        elif name == "channel_delay_ps":
            print(f"{delay_name} = {value}")
        else:
            print(f"channel_fit_{name} = {value}")
    if out is None or not out.is_file():
        raise MeasureError(f"channel {path}: the fit named no subcircuit file")
    return out


def pd_eye_error_pct(model_mv, lane_mv):
    """abs(model eye - transistor eye) / transistor eye x 100 (section 4, lane.pd_eye_error_pct)."""
    if not (math.isfinite(model_mv) and math.isfinite(lane_mv)) or lane_mv <= 0:
        raise MeasureError(f"no eye to compare (model {model_mv} mV, transistors {lane_mv} mV)")
    return abs(model_mv - lane_mv) / lane_mv * 100.0


def entry(argv=None):
    """main() with the project's errors (kascaderx/errors.py: the measurement code's, the model's,
    the set-up's, the channel fit's) as one line on stderr and exit code 2."""
    from kascaderx.errors import run_main
    return run_main("lane", main, argv if argv is not None else sys.argv[1:])


if __name__ == "__main__":
    sys.exit(entry())
