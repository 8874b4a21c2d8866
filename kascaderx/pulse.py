"""Pulse and step responses of the channel and front end, from ngspice (schematic), for the link
model (kascaderx/model.py) and the behavioural lane (kascaderx/behav_lane.py).

What is simulated, at each boost code asked (both equaliser stages at the same code):
the bench transmitter (kascaderx/prbs.py write_tx: 600 mVppd into a matched 100 Ohm load, 50 Ohm a
side, 25 ps linear edges) -> the run's channel (run.channel: the bench fixture
benches/fixtures/channel.sp, AC coupling and pads, unless a run outside signoff names another)
-> the front end (levels/rx_frontend.sp) with its bias from bias_gen, loaded as in the lane
(levels/rx_lane.sp): the slicer net's wire (2.6 fF a side) and seven slicers' input sides
(cells/slicer_load.sp: the slicer's own transistors without its latch and trim inverters, its
trim DAC merged by state at the zero-trim code 32; that file says what it keeps and why), cal
low, each clocked as in the lane from the bench's 8 GHz clock sources (0 to vdd, 15 ps edges,
100 Ohm) through one clk_buf (ck0 -> de, ck180 -> do, ck90 -> ee, ck270 -> eo; the DFE mode's
ck0 -> ne, ck180 -> no, ck0 -> xe, on their bias copy dfe_bias: kascaderx/dfe_load.py), each
clock net with the lane's 3 fF wire. With the first mode's four slicers alone the deck held 249
transistors against the 649 of four whole slicers
(cells/slicer.sp at trim code 32 and threshold code 0, with their outputs' wires: write_deck's slicers="whole", which
load_check runs at one boost code against the load's run; bench lane prints and judges it).
The interpolators are not in the deck: the slicers' clock phase against the data does not move
what the front end's output does except through the slicers' kickback, which the pulse and the
run of zeros it is taken against (below) see alike, and which their difference cancels to the
extent that it does not depend on the data.

One run a code (the codes side by side, up to runenv.jobs() at once). The transmitter sends
SETTLE zeros (3.5 ns), then one bit of one (bit SETTLE), PULSE_TAIL zeros, STEP ones and STEP
zeros. The slicers' clock sources stay low (slicers precharged, not deciding) until
clock_start(), CLOCK_LEAD_PERIODS = 4 clock periods before the reference window below (with the
bench fixture, 5 clock periods before the single one is launched): the long run of zeros settles
from the transmitter's start (its move from the mid level to the zero level) in the cheaper,
unclocked part of the run, and the slicers then run 4 clock periods before the reference window.
What the run of zeros has still to settle after the window the model takes off with the
channel's and front end's linear response (model.LinearTail.zero_run_bias); 56 zeros and 4
periods instead of 80 and 8 cut a run's time points by 12 % and moved the model's eye by at
most 0.23 mV at tt, ss and ff (docs/notes/model-pulse-cost.md).

A die's runs (the link model of a die, bench lane): the same deck with the die's draws on
bias_gen, the front end, the seven slicers and dfe_bias (deck_draws: the deck names them as
rx_lane does, Xbias, Xfe, Xsde .. Xseo, Xsne, Xsno, Xsxe, Xdbias; each slicer's mapped onto its load by kascaderx/slicer_load.py), put
on by `alter` before the run, and the front end at the trim its
own calibration rule finds at that boost code (frontend_meas.die_frontend_trims); the deck's
clock buffers stand in for the lane's clock tree and carry none.

The run of zeros' response, which the specification's pulse is taken against (section 4: the
response to one bit of one in a long run of zeros at the transmitter's full swing less the
response to the run of zeros), is read from the same run: the clocked run of zeros is periodic
with the 125 ps clock period (the slicers' kickback), so its response at any later time is its
mean profile over REF_PERIODS clock periods just before the single one reaches the receiver,
repeated. The window follows the run's channel: it ends ref_end_ui(delay) UI after the single
one's launch, the even number of UI (whole clock periods, so the clocks keep their phase to the
data) at least 2 UI before the channel's delay (6 UI for the bench fixture's 8.16 UI), and
check_window refuses a channel whose own pulse at the pads has passed 1 % of its peak by then.
The delays supported are channel_check.DELAY_RANGE_UI (2 to 10 UI; a user's channel outside it runs
with its bulk delay out, kascaderx.lane.user_channel). What the reference leaves
is its drift: the long run of zeros is still settling at a fraction of a mV a ns;
`ref_drift_mv_per_ns` gives it (from the two halves of the window).

The responses, each the differential slicer-input voltage less that periodic reference:
  pulse(t) from the launch (start) of the single one at the transmitter, t = 0 .. PULSE_TAIL UI;
  rise(t) from the launch of the first one of the run of ones, t = 0 .. STEP UI (it carries the
  single one's own tail, below 1 mV after 32 UI: `pulse_tail_end_mv` states it);
  fall(t) from the launch of the first zero after the ones, 0 .. STEP UI (settled level -> 0).
Each on one uniform grid of DT seconds (the same t for all three).
Also: zero_level_v, the long run of zeros' settled differential level (absolute, the reference's
mean), and ones_level_v, the level the run of ones reaches at its end (absolute; by the
circuit's mirror symmetry a fully settled run of ones would reach -zero_level_v, so the
difference is the part of the step that comes after STEP UI).
"""

from __future__ import annotations

import math
import pathlib

import numpy as np

from kascaderx import dfe_load, measure, prbs, runenv
from kascaderx.measure import MeasureError

ROOT = runenv.ROOT
UI = prbs.UI
LEAD_UI = 8          # the transmitter's mid level before its first bit (as the lane's bench)
HOLD_UI = 2          # prbs.write_tx's default: bit 0 starts (LEAD_UI + HOLD_UI) UI after 0
SETTLE = 56          # zeros before the single one (3.5 ns; with CLOCK_LEAD_PERIODS the clocks
                     # start 42 UI after the mid level for the shortest supported delay, 2 UI,
                     # where check_timing asks 40)
PULSE_BIT = SETTLE   # index of the single one
PULSE_TAIL = 32      # zeros after the single one, before the run of ones (the pulse's span)
STEP = 32            # ones, then zeros: the rising and the falling step
SPAN = 32 * UI       # length of each returned response from its launch
DT = 0.25e-12        # grid of the returned responses
T_STEP = 2e-12       # ngspice print step and largest step (docs/notes/lane-timestep.md)
T_STEP_RETRY = 1.5e-12  # the largest step of a second try after "timestep too small"
END_UI = 1           # the run stops this far past the last bit (the fall window ends with it)
PERIOD = 125e-12     # the bench's 8 GHz clocks
T0 = (LEAD_UI + HOLD_UI) * UI                  # start of bit 0 (a whole number of periods)
REF_PERIODS = 4
REF_END_UI = 6       # the reference window's end (UI after the single one's launch) for the
                     # bench fixture's delay; ref_end_ui gives it for any channel
REF_GAP_UI = 2       # the window ends at least this long before the channel's delay
CLOCK_LEAD_PERIODS = 4   # the slicers' clocks run this many periods before the window
ONSET_FRAC = 0.01    # the channel's own pulse at the pads stays below this share of its peak up
                     # to the window's end (check_window)
CHANNEL_SHORT_UI = 64    # the channel run that responses() makes itself when given none
IREF = 20e-6
SLICER_CLOCKS = (("de", "ck0"), ("do", "ck180"), ("ee", "ck90"), ("eo", "ck270"))
LOAD_CELL = ROOT / "cells" / "slicer_load.sp"


def pattern_bits():
    """The bits of the "pattern" run (the single one, its tail, the run of ones, the zeros)."""
    return [0] * PULSE_BIT + [1] + [0] * PULSE_TAIL + [1] * STEP + [0] * STEP


def ref_end_ui(delay_s):
    """The reference window's end, in whole UI after the single one's launch, for a channel of
    delay delay_s (channel_check.channel_delay's: pulse peak less the source pulse's centre):
    the largest even number at most delay - REF_GAP_UI. SetupError for a delay outside
    channel_check.DELAY_RANGE_UI."""
    from kascaderx import channel_check
    channel_check.check_delay(delay_s)
    return 2 * int(math.floor((delay_s / UI - REF_GAP_UI) / 2 + 1e-9))


def clock_start(ref_end=REF_END_UI):
    """When the slicers' clock sources start (s): CLOCK_LEAD_PERIODS before the window."""
    return T0 + PULSE_BIT * UI + ref_end * UI - (REF_PERIODS + CLOCK_LEAD_PERIODS) * PERIOD


def check_timing(ref_end=REF_END_UI):
    """The clock start and the reference window lie where the docstring says."""
    start = clock_start(ref_end)
    if (abs(T0 / PERIOD - round(T0 / PERIOD)) > 1e-9 or ref_end % 2
            or abs(start / PERIOD - round(start / PERIOD)) > 1e-9
            or start < LEAD_UI * UI + 40 * UI):
        raise MeasureError("pulse timing: bit 0 or the clocks' start off the clock grid, or the "
                           "clocks start too early")


def channel_delay_s(channel):
    """The delay of a channel run (channel_pulse's dict): its pulse's peak less the source
    pulse's centre, half a UI after the launch."""
    from kascaderx import channel_check
    t, v = np.asarray(channel["t"], float), np.asarray(channel["v"], float)
    return channel_check.peak_time(t, v) - UI / 2


def check_window(channel, ref_end):
    """Raise MeasureError where the channel run's pulse (channel_pulse's dict, from the launch)
    exceeds ONSET_FRAC of its peak at or before ref_end UI: the reference window would hold
    the single one's own response."""
    t, v = np.asarray(channel["t"], float), np.asarray(channel["v"], float)
    early = np.abs(v[t <= ref_end * UI + 1e-15])
    if early.size == 0 or early.max() > ONSET_FRAC * v.max():
        raise MeasureError(f"the channel's pulse reaches {early.max() / v.max():.1%} of its peak "
                           f"by {ref_end} UI after the launch, where the run of zeros' reference "
                           f"window ends (at most {ONSET_FRAC:.0%}): a channel with more precursor "
                           "than this run supports")


def _check_codes(codes):
    codes = list(codes)
    if not codes or any(isinstance(c, bool) or not isinstance(c, int) or not 0 <= c <= 3
                        for c in codes):
        raise MeasureError(f"boost codes must be whole numbers 0..3, not {codes!r}")
    if len(set(codes)) != len(codes):
        raise MeasureError(f"boost codes repeated: {codes!r}")
    return codes


START_OPTIONS = ((".option noopiter",), ())   # operating-point starts, tried in this order


# The deck's instances that carry a die's draws under rx_lane's own names (deck_draws): bias_gen,
# the front end and the four slicers. The deck's clock buffers stand in for the lane's clock
# tree (rx_clocks, not in the deck) and carry none.
DIE_UNDER = ("xbias.", "xfe.", "xsde.", "xsdo.", "xsee.", "xseo.", "xsne.", "xsno.", "xsxe.",
             "xdbias.")


SLICERS = ("load", "whole")   # the pulse deck's slicers: slicer_load (the runs) or slicer


def deck_draws(table, slicers="load"):
    """The draws of a die's table ({rx_lane path: V}, mismatch.draws) that land on the pulse
    deck: those under DIE_UNDER, whose instance names the deck shares with rx_lane. With
    slicers="load" each slicer's draws are mapped onto cells/slicer_load.sp
    (slicer_load.load_draws: kept as they are, merged devices their parts' unit-weighted mean,
    the latch's and the trim inverters' dropped); with "whole", every draw of the cell. A table
    with nothing under one of them raises (it is not a die of this lane)."""
    from kascaderx import slicer_load
    if slicers not in SLICERS:
        raise MeasureError(f"the pulse deck's slicers are one of {SLICERS}, not {slicers!r}")
    out = {}
    for under in DIE_UNDER:
        got = {p: float(v) for p, v in table.items() if p.startswith(under)}
        if not got:
            raise MeasureError(f"the die's table has no draw under {under}")
        if slicers == "load" and under.startswith("xs"):
            try:
                got = {under + n: v for n, v in slicer_load.load_draws(
                    {p[len(under):]: v for p, v in got.items()}).items()}
            except MeasureError as exc:
                raise MeasureError(f"the die's draws under {under}: {exc}") from None
        out.update(got)
    return out


def write_deck(run, folder, code, name, bits, t_max=T_STEP, extra=START_OPTIONS[0], tstop=None,
               ref_end=REF_END_UI, tfe=None, draws=None, slicers="load"):
    """One deck: transmitter sending `bits` -> channel -> front end at boost `code` with the
    lane's slicer load, the clocks starting at clock_start(ref_end); the front end's trim at
    `tfe` (default its zero-trim code 32) and `draws` (deck_draws' result for the same
    `slicers`: a die's) put on by `alter` before the run. The four slicers are slicer_load
    (cells/slicer_load.sp, the slicer's input side at code 32; slicers="load", the pulse runs')
    or whole slicers (slicers="whole", load_check's comparison). Returns (deck path, Tx, tstop,
    waveform file)."""
    from kascaderx import frontend_meas, mismatch
    if slicers not in SLICERS:
        raise MeasureError(f"the pulse deck's slicers are one of {SLICERS}, not {slicers!r}")
    tbits = frontend_meas.trim_bits(32 if tfe is None else tfe)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tag = f"{name}_b{code}"
    txsub = folder / f"tx_{tag}.sp"
    tx = prbs.write_tx(txsub, bits, lead_ui=LEAD_UI, hold_ui=HOLD_UI)
    if abs(tx.t0 - T0) > 1e-15:
        raise MeasureError("the transmitter's bit 0 is not where the pulse run expects it")
    tstop = tx.t_end + END_UI * UI if tstop is None else tstop
    v = "{vdd}"
    lines = runenv.deck_head(run, f"kascaderx pulse response run '{name}', boost code {code}, "
                             f"corner {run.corner}, {slicers} slicers", levels=["rx_frontend"])
    if slicers == "load":
        # a bench load, not a cell of the IP: included here as the levels are, not from the
        # run's cell netlist (cells/slicer_load.sp says why)
        if not LOAD_CELL.is_file():
            raise runenv.SetupError(f"cell file missing: {LOAD_CELL}")
        lines.append(runenv.include(LOAD_CELL))
    lines += [
        runenv.include(txsub),
        runenv.channel_include(run),
        runenv.wsens_param(run),
        "Vdd vdd 0 {vdd}",
        "Xtx tx_p tx_n tx_prbs7",
        "Xch tx_p tx_n pad_p pad_n channel",
        f"Iref vdd iref DC {IREF:g}",
        "Rref vdd iref 1meg",
        dfe_load.bias_gen_line(),
        "Cw_ib_ls ib_ls 0 3.5f",
        "Cw_ib_eq1 ib_eq1 0 3.5f",
        "Cw_ib_eq2 ib_eq2 0 3.5f",
        *[f"Cw_{n} {n} 0 3.5f" for n in dfe_load.SLICER_BIAS_NETS],
        # The interpolators' bias lines end in diodes standing for the slices (not in this deck).
        "Cw_ib_pid ib_pid 0 3.5f",
        "Cw_ib_pie ib_pie 0 3.5f",
        "Npid ib_pid ib_pid 0 0 nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07",
        "Npie ib_pie ib_pie 0 0 nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07",
    ]
    # Static codes from ideal levels through 1 kOhm, with the lane's 2 fF code wires.
    def level(net, high):
        lines.append(f"V{net} {net}_s 0 {v if high else 0}")
        lines.append(f"R{net} {net}_s {net} 1k")
        lines.append(f"Cw_{net} {net} 0 2f")
    for st in ("b1", "b2"):
        level(f"{st}_0", code & 1)
        level(f"{st}_1", (code >> 1) & 1)
    level("cal", 0)
    level("tlo", 0)
    level("thi", 1)
    # the front end's offset trim (its zero-trim code 32, tfe_5 high, unless `tfe` is given)
    trim = " ".join("thi" if b else "tlo" for b in tbits)
    lines.append(f"Xfe pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 {trim} "
                 "ib_ls ib_eq1 ib_eq2 vdd 0 rx_frontend")
    # the slicer net's wire across the lane's seven slicers (kascaderx/dfe_load.py)
    lines += dfe_load.slc_wire_lines()
    for ph, ck in enumerate(("ck0", "ck90", "ck180", "ck270")):
        delay = clock_start(ref_end) + PERIOD * ph / 4
        lines.append(f"V{ck} {ck}_s 0 PULSE(0 {v} {delay:.4e} 15p 15p {PERIOD / 2 - 15e-12:.4e} "
                     f"{PERIOD:.4e})")
        lines.append(f"R{ck} {ck}_s {ck} 100")
        lines.append(f"Cw_{ck} {ck} 0 0.5f")
    for sl, ck in SLICER_CLOCKS:
        lines.append(f"Xb{sl} {ck} ck_{sl} vdd 0 clk_buf")
        lines.append(f"Cw_ck_{sl} ck_{sl} 0 3f")
        if slicers == "load":
            # the slicer's input side at code 32, without the latch and its outputs' wires
            lines.append(f"Xs{sl} slc_p slc_n ck_{sl} cal {dfe_load.SLICER_BIAS[sl]} vdd 0 slicer_load")
        else:
            lines.append(f"Xs{sl} slc_p slc_n ck_{sl} cal tlo tlo tlo tlo tlo thi 0 0 0 0 0 0 vdd q_{sl} qn_{sl} "
                         f"{dfe_load.SLICER_BIAS[sl]} vdd 0 slicer")
            lines.append(f"Cw_q_{sl} q_{sl} 0 0.5f")
            lines.append(f"Cw_qn_{sl} qn_{sl} 0 0.2f")
    # the DFE mode's three slicers (ne, no, xe: kascaderx/dfe_load.py) on their bias copy, each
    # on its own buffer of the phase that stands for its clock, as the four above
    lines += dfe_load.bias_lines()
    for sl, _, ck, _ in dfe_load.SLICERS:
        lines.append(f"Xb{sl} {ck} ck_{sl} vdd 0 clk_buf")
        lines.append(f"Cw_ck_{sl} ck_{sl} 0 3f")
        if slicers == "load":
            lines.append(f"Xs{sl} slc_p slc_n ck_{sl} cal ib_dfe vdd 0 slicer_load")
    if slicers != "load":
        # on rx_lane's instance names (Xsne, ...), as deck_draws keys their draws
        lines += dfe_load.whole_slicer_lines({sl: f"ck_{sl}" for sl in dfe_load.NAMES}, prefix="Xs")
    out = folder / f"{tag}.txt"
    # The operating point's start (start_options): its first plain Newton try can meet a
    # singular matrix at a node that only gates drive (a slicer's calibration inverter), and so
    # can a start with gmin stepping (noopiter) at another corner or code.
    lines += list(extra)
    lines += [
        ".save v(slc_p) v(slc_n)",
        ".control",
        *mismatch.alter_lines(draws or {}),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"tran {t_max:g} {tstop:.6e} 0 {t_max:g}",
        f"wrdata {runenv.spice_path(out)} v(slc_p) v(slc_n)",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / f"{tag}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, tx, tstop, out


def read_diff(path, tstop):
    """The differential slicer-input voltage of one run; raises if the run stopped short."""
    t, w = measure.read_wrdata(path, ["v(slc_p)", "v(slc_n)"])
    if t[-1] < tstop * (1 - 1e-6):
        raise MeasureError(f"{path}: the run stopped at {t[-1]:.4e} s, short of {tstop:.4e} s")
    return t, w["v(slc_p)"] - w["v(slc_n)"]


def window(t, v, t_launch, dt=DT, span=SPAN):
    """v on the grid t_launch + (0, dt, .., span): (grid from launch, values)."""
    grid = np.arange(0.0, span + dt / 2, dt)
    tt = t_launch + grid
    if tt[0] < t[0] or tt[-1] > t[-1]:
        raise MeasureError("response window outside the simulated time")
    return grid, np.interp(tt, t, v)


def periodic_reference(t, v, t_end, periods=REF_PERIODS, period=PERIOD, dt=DT):
    """The mean profile of v over `periods` clock periods ending at t_end, as a function that
    repeats it at any time; and the drift (V/s) between the window's two halves."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    w0 = t_end - periods * period
    if w0 < t[0] or t_end > t[-1]:
        raise MeasureError("reference window outside the simulated time")
    phase = np.arange(0.0, period, dt)
    rows = np.array([np.interp(w0 + k * period + phase, t, v) for k in range(periods)])
    profile = rows.mean(axis=0)
    half = periods // 2
    drift = (rows[half:].mean() - rows[:half].mean()) / (half * period) if half else 0.0

    def ref(times):
        x = np.mod(np.asarray(times, float) - w0, period)
        return np.interp(x, np.append(phase, period), np.append(profile, profile[0]))
    return ref, float(profile.mean()), float(drift)


def extract(t, v, tx, dt=DT, ref_end=REF_END_UI):
    """Pulse, rise and fall of one run (differential slicer-input voltage v at times t, the
    transmitter's bit timing tx), each less the periodic reference of the run of zeros, whose
    window ends ref_end UI after the single one's launch."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    i_rise = PULSE_BIT + 1 + PULSE_TAIL
    i_fall = i_rise + STEP
    if tx.nbits < i_fall + STEP:
        raise MeasureError("the pattern run is shorter than its steps")
    ref, zero_level, drift = periodic_reference(t, v, tx.start(PULSE_BIT) + ref_end * UI)
    d = v - ref(t)
    g, pulse = window(t, d, tx.start(PULSE_BIT), dt, PULSE_TAIL * UI)
    _, rise = window(t, d, tx.start(i_rise), dt, STEP * UI)
    _, fall = window(t, d, tx.start(i_fall), dt, STEP * UI)
    # The run of ones' end level: its mean over one clock period just before the falling step
    # reaches the receiver (the same ref_end UI after its launch as the reference window).
    t_end = tx.start(i_fall) + ref_end * UI
    sel = (t > t_end - PERIOD) & (t <= t_end)
    if sel.sum() < 10:
        raise MeasureError("too few points to read the run of ones' level")
    ones_level = float(np.mean(v[sel]))
    if not ones_level - zero_level > 0:
        raise MeasureError(f"the run of ones ends {1e3 * (ones_level - zero_level):.1f} mV above "
                           "the zeros: no signal through the front end")
    tail = pulse[g >= g[-1] - PERIOD]
    return {"t": g.tolist(), "pulse": pulse.tolist(), "rise": rise.tolist(),
            "fall": fall.tolist(), "zero_level_v": zero_level, "ones_level_v": ones_level,
            "settled_v": ones_level - zero_level,
            "ref_drift_mv_per_ns": drift * 1e3 * 1e-9,
            "after_pulse_ui": PULSE_TAIL + 1, "step_ui": STEP,
            "zero_start_ui": -(HOLD_UI + PULSE_BIT),
            "ref_window_ui": [ref_end - REF_PERIODS * PERIOD / UI, ref_end],
            "pulse_tail_end_mv": float(np.mean(tail)) * 1e3}


def responses(run, folder, codes=(0, 1, 2, 3), channel=None, draws=None, tfe=None):
    """{code: {"t", "pulse", "rise", "fall", "zero_level_v", "ones_level_v", "settled_v",
    "ref_drift_mv_per_ns", "pulse_tail_end_mv", "dt_s", "code", and for load_check "wave_file",
    "t_max_s", "start" (the run's waveform file, largest step and operating-point start) and
    "points" (its time points)}} at run's corner (schematic,
    ngspice), time from the transmitter's launch of the bit, volts. `channel` is the run's
    channel run (channel_pulse's dict), which places the reference window (ref_end_ui,
    check_window); without it, a CHANNEL_SHORT_UI channel run is made first in folder/channel.
    A die's runs: `draws` (its table, mismatch.draws; deck_draws picks the deck's devices) and
    `tfe` ({boost code: front-end trim code}, every code asked; "tfe" in each result)."""
    codes = _check_codes(codes)
    if draws is not None:
        draws = deck_draws(draws)
    if tfe is not None and any(c not in tfe for c in codes):
        raise MeasureError(f"no front-end trim code for boost codes {[c for c in codes if c not in tfe]}")
    trim = (lambda c: None) if tfe is None else (lambda c: int(tfe[c]))
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if channel is None:
        channel = channel_pulse(run, folder / "channel", CHANNEL_SHORT_UI)
    ref_end = ref_end_ui(channel_delay_s(channel))
    check_window(channel, ref_end)
    check_timing(ref_end)

    # A die's decks try the plain start first: with die 1's draws at ff (boost code 0; bench
    # lane at ff on commit fc77de2, build/final-lane-ff) the
    # gmin-stepping start's operating point converged and its 4 ps run then crawled without end
    # (21 CPU minutes without reaching 4 ps; the plain start's run took 4.6 s), while a start
    # that fails is an error the next one follows (docs/notes/lane-die-model.md).
    order = list(enumerate(START_OPTIONS))
    if draws is not None:
        order = order[::-1]

    def start_options(code):
        """The first operating-point start whose short run (the operating point and 4 ps) has
        no failure in its log; raises if none."""
        last = None
        for k, extra in order:
            deck, _, _, _ = write_deck(run, folder, code, f"op{k}", pattern_bits(), extra=extra,
                                       tstop=4e-12, ref_end=ref_end, tfe=trim(code), draws=draws)
            try:
                runenv.ngspice(deck, run, deck.with_suffix(".log"))
                return extra
            except runenv.SetupError as exc:
                last = exc
        raise last

    def one(code):
        extra = start_options(code)
        t_max = T_STEP
        deck, tx, tstop, out = write_deck(run, folder, code, "pulse", pattern_bits(), extra=extra,
                                          ref_end=ref_end, tfe=trim(code), draws=draws)
        try:
            runenv.ngspice(deck, run, deck.with_suffix(".log"))
        except runenv.SetupError as exc:
            if "timestep too small" not in str(exc).lower():
                raise
            # A breakpoint of the transmitter's PWL that the step control cannot get past
            # (docs/notes/lane-timestep.md): a second try with another largest step.
            t_max = T_STEP_RETRY
            deck, tx, tstop, out = write_deck(run, folder, code, "pulse_retry", pattern_bits(),
                                              t_max=t_max, extra=extra, ref_end=ref_end,
                                              tfe=trim(code), draws=draws)
            runenv.ngspice(deck, run, deck.with_suffix(".log"))
        t, v = read_diff(out, tstop)
        r = extract(t, v, tx, ref_end=ref_end)
        r["dt_s"] = DT
        r["code"] = code
        # what load_check needs to run the same deck with whole slicers
        r["wave_file"] = str(out)
        r["t_max_s"] = t_max
        r["start"] = list(extra)
        r["points"] = int(t.size)
        if tfe is not None:
            r["tfe"] = trim(code)
        return r

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=runenv.jobs()) as pool:
        done = {code: pool.submit(one, code) for code in codes}
        return {code: f.result() for code, f in done.items()}


# The whole-cell check of the pulse decks' slicer load (bench lane, at the boost code its model
# picks, at each corner): the same deck with four whole slicers, run from time 0 to the end of
# the single one's pulse (the reference window and the pulse are all the check reads of it; the
# run of ones and zeros after it would double the run), against the load's run of the same code.
# Its bound: the pulse decks' own time-step error is 2.6 to 3.8 mV (the pulse at the decks' 2 ps
# largest step against a 1 ps run: 2.6 mV at ss, boost code 1, 3.80 mV at tt, code 2; design note
# "Link model: what the pulse runs cost, and the cheaper runs that were tried"); a load that
# moves the waveform by a fifth of the smallest of those stays well inside what the decks
# resolve, and is still ten times what the load was measured to move (design note "Pulse decks:
# the slicers' input-side load").
LOAD_BOUND_MV = 0.5
LOAD_CHECK_END_STEPS = 4     # the whole run stops this many largest steps past the pulse's end


def load_window(ref_end=REF_END_UI):
    """(t0, t1), s: the run of zeros' reference window's start to the single one's pulse's end,
    the span of the waveform that the pulse is read from (pattern_bits' single one)."""
    launch = T0 + PULSE_BIT * UI
    return launch + ref_end * UI - REF_PERIODS * PERIOD, launch + PULSE_TAIL * UI


def _wave(tv, what):
    t, v = (np.asarray(x, float) for x in tv)
    if t.ndim != 1 or t.shape != v.shape or t.size < 10 or not np.all(np.isfinite(t)) \
            or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"load check: the {what} waveform is garbled (too few points, a value "
                           "not finite or time not increasing)")
    return t, v


def waveform_error_mv(load, whole, t0, t1, dt=DT):
    """The largest |whole - load| of two waveforms ((t, v) each, volts) over [t0, t1] on a dt
    grid, in mV; raises where a waveform is garbled or does not cover the span."""
    ta, va = _wave(load, "load's")
    tb, vb = _wave(whole, "whole slicers'")
    if not t1 > t0:
        raise MeasureError("load check: an empty window")
    grid = np.arange(t0, t1 + dt / 2, dt)
    for t, what in ((ta, "load's"), (tb, "whole slicers'")):
        if t[0] > t0 + 1e-15 or t[-1] < grid[-1] - 1e-15:
            raise MeasureError(f"load check: the {what} run covers {t[0]:.4e} to {t[-1]:.4e} s, "
                               f"not the window {t0:.4e} to {t1:.4e} s")
    return float(np.max(np.abs(np.interp(grid, tb, vb) - np.interp(grid, ta, va)))) * 1e3


def pulse_of(tv, tx, ref_end=REF_END_UI, dt=DT):
    """The single one's pulse (as extract reads it: the waveform less the run of zeros'
    periodic reference) from a run that reaches the pulse's end: (grid from launch, volts)."""
    t, v = _wave(tv, "run's")
    ref, _, _ = periodic_reference(t, v, tx.start(PULSE_BIT) + ref_end * UI)
    return window(t, v - ref(t), tx.start(PULSE_BIT), dt, PULSE_TAIL * UI)


def load_check(run, folder, code, result, channel, table=None, tfe=None):
    """The load's run at boost `code` (`result`: responses()' dict for that code, with its
    waveform file, largest step and start) against the same deck with whole slicers, from time 0
    to the pulse's end: {"code", "error_mv" (the largest difference of the differential
    slicer-input waveform over load_window), "pulse_error_mv" (the largest difference of the
    pulse read from each), "bound_mv", "points_load", "points_whole" (time points over the
    whole run's span)}. `table` is the die's draw table (mismatch.draws) when the runs are a
    die's, `tfe` its front-end trim at that code. It does not judge: the bench compares error_mv
    and pulse_error_mv with bound_mv."""
    for k in ("wave_file", "t_max_s", "start"):
        if k not in result:
            raise MeasureError(f"load check: the pulse result lacks {k}")
    ref_end = ref_end_ui(channel_delay_s(channel))
    draws = None if table is None else deck_draws(table, slicers="whole")
    bits = pattern_bits()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    t_max = float(result["t_max_s"])
    t0, t1 = load_window(ref_end)
    tstop = t1 + LOAD_CHECK_END_STEPS * t_max
    starts = [tuple(result["start"])] + [s for s in START_OPTIONS if s != tuple(result["start"])]
    last = None
    for extra in starts:
        deck, tx, tstop, out = write_deck(run, folder, code, "whole", bits, t_max=t_max,
                                          extra=extra, tstop=tstop, ref_end=ref_end, tfe=tfe,
                                          draws=draws, slicers="whole")
        try:
            runenv.ngspice(deck, run, deck.with_suffix(".log"))
            break
        except runenv.SetupError as exc:
            last = exc
    else:
        raise last
    whole = read_diff(out, tstop)
    t_load, v_load = read_diff(result["wave_file"], t1)
    load = (t_load, v_load)
    err = waveform_error_mv(load, whole, t0, t1)
    g, p_load = pulse_of(load, tx, ref_end)
    _, p_whole = pulse_of(whole, tx, ref_end)
    return {"code": int(code), "error_mv": err,
            "pulse_error_mv": float(np.max(np.abs(p_whole - p_load))) * 1e3,
            "bound_mv": LOAD_BOUND_MV,
            "points_load": int(np.sum(t_load <= tstop)), "points_whole": int(whole[0].size)}


def check_load_error(chk):
    """Raise MeasureError (one line) where a load_check result is over its bound or garbled."""
    try:
        err, perr, bound = (float(chk[k]) for k in ("error_mv", "pulse_error_mv", "bound_mv"))
    except (KeyError, TypeError, ValueError) as exc:
        raise MeasureError(f"the slicer load's check result is incomplete: {exc}") from None
    if not all(math.isfinite(x) for x in (err, perr, bound)) or not bound > 0:
        raise MeasureError("the slicer load's check result is not finite")
    worst = max(err, perr)
    if worst > bound:
        raise MeasureError(f"the pulse decks' slicer load moves the slicer-input waveform by "
                           f"{worst:.3f} mV against whole slicers at boost code {chk.get('code')}, "
                           f"over its {bound:g} mV bound")


# The channel's own run (linear: R, L and C only), for the tail the model carries past SPAN.
CHANNEL_UI = 512         # its span after the single one's launch (32 ns): past the supported
                         # delays (at most 10 UI, channel_check.DELAY_RANGE_UI) by 500 UI; the
                         # model checks that its last quarter has settled (model.LinearTail)
                         # and refuses a channel whose tail outlasts it
CHANNEL_LAUNCH_UI = 8    # the single one's launch after time 0
CHANNEL_T_STEP = 2e-12   # print step and largest step
CHANNEL_DT = 0.5e-12     # grid of the returned response (UI / 125)
PAD_WIRE_F = 2e-15       # rx_frontend's pad wire, a side
TERM_OHM = 50.0          # rx_term's resistor a side (Rt_p, Rt_n) before the corner's rfac


def term_ohm(run):
    """The receiver's termination a side at run's corner (Ohm): rx_term's TERM_OHM times the
    corner's rfac (the limits file's corner table, which the run's header also comes from).
    SetupError for a corner the table does not hold or one without rfac."""
    table = runenv.corners()
    c = table.get(run.corner)
    rfac = None if c is None else c.get("params", {}).get("rfac")
    if not isinstance(rfac, (int, float)) or not rfac > 0:
        raise runenv.SetupError(f"corner {run.corner!r}: no rfac in the limits file's corner table")
    return TERM_OHM * float(rfac)


def write_channel_deck(run, folder, n_ui=CHANNEL_UI, t_max=CHANNEL_T_STEP):
    """The run's channel alone (run.channel, with its coupling and pads) between the bench
    transmitter's 50 Ohm a side and a stand-in for the front end's input: rx_term's resistor a
    side at the corner (50 Ohm x rfac, so 42.5 Ohm at ff and 57.5 Ohm at ss: the front end's own
    input resistance, which sets how much of each wave the pads reflect back into the channel,
    and so the channel's echoes between the pads and its via or cable ends) with the front
    end's pad wire, sending one bit of one at the transmitter's full swing (each side moves by
    vod_oc / 2 = 0.6 V open circuit, 25 ps edges centred on the bit's boundaries) from a
    differential 0 V that has held since time 0. The channel is linear, so this is its response
    to a single one in any settled run of zeros. Returns (deck, launch time (s), tstop, data file)."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tl = CHANNEL_LAUNCH_UI * UI
    tr = prbs.TR
    tstop = tl + n_ui * UI
    amp = 1.2 / 2             # vod_oc / 2: a side's move from a zero to a one, open circuit

    def src(sign):
        a = sign * amp
        return (f"PWL(0 0 {tl - tr / 2:.6e} 0 {tl + tr / 2:.6e} {a:g} {tl + UI - tr / 2:.6e} "
                f"{a:g} {tl + UI + tr / 2:.6e} 0)")
    out = folder / "channel_pulse.txt"
    lines = runenv.deck_head(run, f"kascaderx channel pulse run, corner {run.corner} (the "
                             "channel does not change with the corner)")
    lines += [
        runenv.channel_include(run),
        "Xch tx_p tx_n pad_p pad_n channel",
        f"Vsp src_p 0 {src(+1)}",
        f"Vsn src_n 0 {src(-1)}",
        "Rsp src_p tx_p 50",
        "Rsn src_n tx_n 50",
        f"Rtp pad_p 0 {{{TERM_OHM:g}*rfac}}",
        f"Rtn pad_n 0 {{{TERM_OHM:g}*rfac}}",
        f"Cwp pad_p 0 {PAD_WIRE_F:g}",
        f"Cwn pad_n 0 {PAD_WIRE_F:g}",
        ".save v(pad_p) v(pad_n)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"tran {t_max:g} {tstop:.6e} 0 {t_max:g}",
        f"wrdata {runenv.spice_path(out)} v(pad_p) v(pad_n)",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "channel_pulse.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, tl, tstop, out


def channel_grid(t, v, t_launch, n_ui, dt=CHANNEL_DT):
    """The channel's pulse on the grid 0, dt, .. n_ui UI from its launch (volts); raises if the
    run does not cover it, if a value is not finite, or if the pulse does not rise above 0."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 10 or t.shape != v.shape or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("channel run: too few points, a value not finite or time not increasing")
    grid = np.arange(0.0, n_ui * UI + dt / 2, dt)
    if t_launch + grid[-1] > t[-1] * (1 + 1e-9) or t_launch < t[0]:
        raise MeasureError(f"channel run: ends at {t[-1]:.4e} s, short of "
                           f"{t_launch + grid[-1]:.4e} s")
    c = np.interp(t_launch + grid, t, v)
    if not c.max() > 0:
        raise MeasureError("channel run: the pulse never rises above 0")
    return grid, c


def channel_pulse(run, folder, n_ui=CHANNEL_UI):
    """The channel's pulse response at the pads (differential, volts) to one bit of one at the
    transmitter's full swing, from its launch, on a CHANNEL_DT grid to n_ui UI (ngspice,
    linear): {"t", "v", "dt_s", "span_ui", "dc_gain", "term_ohm"} (dc_gain: the pulse's sum
    over its span per UI against the 1.2 V open-circuit step; term_ohm: the resistor a side the
    pads were terminated with, term_ohm(run))."""
    term = term_ohm(run)
    deck, tl, tstop, out = write_channel_deck(run, folder, n_ui)
    runenv.ngspice(deck, run, deck.with_suffix(".log"))
    tt, w = measure.read_wrdata(out, ["v(pad_p)", "v(pad_n)"])
    g, c = channel_grid(tt, w["v(pad_p)"] - w["v(pad_n)"], tl, n_ui)
    return {"t": g.tolist(), "v": c.tolist(), "dt_s": CHANNEL_DT, "span_ui": n_ui,
            "dc_gain": float(np.sum(c) * CHANNEL_DT / UI / 1.2), "term_ohm": term}


# The front end's own small-signal transfer, pads to slicer input, for the link model's tail
# (model.LinearTail applies it to the channel's pulse by FFT).
AC_LOW = "ac dec 10 1 1e7"                    # 1 Hz (taken as DC) to 10 MHz
AC_DF = 1e7                                   # then a uniform grid of 10 MHz ...
AC_TOP = 1e11                                 # ... to 100 GHz


def zero_pad_level_v(channel):
    """The pads' differential level in a settled run of zeros (V): the transmitter's zero is
    half its 1.2 V open-circuit step below its mid level, and the channel passes a step at its
    pulse's sum over its span per UI (channel_pulse's dc_gain)."""
    g = float(channel["dc_gain"])
    if not (np.isfinite(g) and 0 < g < 1):
        raise MeasureError(f"channel run: its dc gain {g!r} is not between 0 and 1")
    return -0.6 * g


def write_frontend_ac_deck(run, folder, code, pad_dc_v, tfe=None, draws=None):
    """The front end at boost `code` (both stages), biased and loaded as in the lane (the
    slicers precharged: frontend_meas.load_lines), its pads driven by two ideal sources from a
    node that nothing else touches: a differential pad_dc_v at DC (the run of zeros' level, so
    the operating point is the state a pulse's tail is a small signal about; by the circuit's
    mirror symmetry the run of ones' is its mirror image and has the same transfer) and 1 V
    differential ac. The termination sets the pads' common mode, as in the AC-coupled lane.
    Writes hd = v(slc_p) - v(slc_n) (real and imaginary parts) and the pads' differential input
    current, one file for each sweep. A die's run: the front end's trim at `tfe` (default 32)
    and `draws` (frontend_meas.load_draws' result) by `alter` before the sweeps. Returns (deck,
    [low file, high file])."""
    from kascaderx import frontend_meas, mismatch
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    n_lin = int(round(AC_TOP / AC_DF))
    outs = [folder / f"fe_ac_b{code}_low.txt", folder / f"fe_ac_b{code}_high.txt"]
    lines = frontend_meas.deck_head(run, f"kascaderx front end small-signal transfer, pads to "
                                    f"slicer input, boost code {code}, lane load, corner "
                                    f"{run.corner}, pads at {pad_dc_v * 1e3:.2f} mV")
    lines += [
        f"Vsp pad_p src_cm dc {pad_dc_v / 2:.6e} ac 0.5",
        f"Vsn pad_n src_cm dc {-pad_dc_v / 2:.6e} ac -0.5",
        *frontend_meas.load_lines(code, tfe=tfe),
        ".control",
        *mismatch.alter_lines(draws or {}),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
    ]
    for sweep, out in ((AC_LOW, outs[0]), (f"ac lin {n_lin} {AC_DF:g} {AC_TOP:g}", outs[1])):
        lines += [
            sweep,
            "let hre = real(v(slc_p)-v(slc_n))",
            "let him = imag(v(slc_p)-v(slc_n))",
            "let ire = real(i(vsp))",
            "let iim = imag(i(vsp))",
            f"wrdata {runenv.spice_path(out)} hre him ire iim",
        ]
    lines += ["quit", ".endc", ".end"]
    deck = folder / f"fe_ac_b{code}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, outs


def read_frontend_ac(paths):
    """(f, H, Y) from the two sweeps' files: H the differential transfer pads -> slicer input,
    Y the pads' differential input admittance (A/V); raises on a missing or garbled file, a
    sweep that does not start at 10 Hz or below or stops short of AC_TOP."""
    fs, hs, ys = [], [], []
    for p in paths:
        f, w = measure.read_wrdata(p, ["hre", "him", "ire", "iim"])
        fs.append(f)
        hs.append(w["hre"] + 1j * w["him"])
        # i(vsp) flows into the source's + node (pad_p) through it: the pads draw -i(vsp)
        ys.append(-(w["ire"] + 1j * w["iim"]))
    f = np.concatenate(fs)
    h = np.concatenate(hs)
    y = np.concatenate(ys)
    keep = np.concatenate(([True], np.diff(f) > 0))
    f, h, y = f[keep], h[keep], y[keep]
    if f.size < 20 or np.any(np.diff(f) <= 0):
        raise MeasureError("front end ac: too few points or frequency not increasing")
    if f[0] > 10.0 or f[-1] < AC_TOP * (1 - 1e-6):
        raise MeasureError(f"front end ac: the sweeps cover {f[0]:.3g} to {f[-1]:.3g} Hz, not "
                           f"10 Hz to {AC_TOP:.3g} Hz")
    return f, h, y


def frontend_ac(run, folder, codes, pad_dc_v, draws=None, tfe=None):
    """{code: {"f_hz", "h_re", "h_im", "y_re", "y_im", "pad_dc_v", "code"}}: the front end's
    small-signal transfer from the pads' differential voltage to the slicer input's (H) and
    its differential input admittance (Y) at each boost code (schematic, ngspice .ac), about
    the run of zeros' operating point (write_frontend_ac_deck). One run a code, side by side.
    A die's runs: `draws` (its table, mismatch.draws; frontend_meas.load_draws picks the deck's
    devices) and `tfe` ({boost code: front-end trim code}, every code asked)."""
    from kascaderx import frontend_meas
    codes = _check_codes(codes)
    if draws is not None:
        draws = frontend_meas.load_draws(draws)
    if tfe is not None and any(c not in tfe for c in codes):
        raise MeasureError(f"no front-end trim code for boost codes {[c for c in codes if c not in tfe]}")

    def one(code):
        deck, outs = write_frontend_ac_deck(run, folder, code, pad_dc_v,
                                            tfe=None if tfe is None else int(tfe[code]), draws=draws)
        frontend_meas.run_deck(deck, run)
        f, h, y = read_frontend_ac(outs)
        return {"f_hz": f.tolist(), "h_re": h.real.tolist(), "h_im": h.imag.tolist(),
                "y_re": y.real.tolist(), "y_im": y.imag.tolist(), "pad_dc_v": float(pad_dc_v),
                "code": code}

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=runenv.jobs()) as pool:
        done = {code: pool.submit(one, code) for code in codes}
        return {code: fut.result() for code, fut in done.items()}


def write_csv(path, t, v, comment):
    """A response as t_s,v_diff_v with a first-line comment."""
    path = pathlib.Path(path)
    lines = [f"# {comment}", "t_s,v_diff_v"]
    lines += [f"{a:.6e},{b:.6e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def read_csv(path):
    """(t, v) from a file that write_csv wrote; raises on a missing or garbled file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text().splitlines()
    except OSError as exc:
        raise MeasureError(f"cannot read pulse file {path}: {exc}") from exc
    rows = [r for r in text if r.strip() and not r.startswith("#")]
    if not rows or rows[0].replace(" ", "") != "t_s,v_diff_v":
        raise MeasureError(f"{path}: no 't_s,v_diff_v' header")
    try:
        data = np.array([[float(x) for x in r.split(",")] for r in rows[1:]])
    except ValueError as exc:
        raise MeasureError(f"{path}: a non-numeric row") from exc
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10:
        raise MeasureError(f"{path}: not two columns of at least 10 rows")
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time does not increase or a value is not finite")
    return data[:, 0], data[:, 1]


def main(argv=None):
    import argparse
    import json
    ap = argparse.ArgumentParser(description="pulse responses at one corner (schematic)")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--codes", default="0,1,2,3")
    ap.add_argument("--dir", default=str(ROOT / "build" / "model" / "pulse"))
    ap.add_argument("--csv", help="write the pulse of one code here (t_s,v_diff_v)")
    ap.add_argument("--csv-code", type=int, help="the code --csv writes (default: the first)")
    ap.add_argument("--json", help="write every response here")
    ap.add_argument("--channel", help="the channel file (default the bench fixture)")
    args = ap.parse_args(argv)
    codes = [int(c) for c in args.codes.split(",")]
    folder = pathlib.Path(args.dir) / args.corner
    run = runenv.standalone(args.corner, folder, channel=args.channel)
    res = responses(run, folder, codes)
    for code, r in res.items():
        p = np.array(r["pulse"])
        print(f"code {code}: pulse peak {p.max() * 1e3:.1f} mV at {r['t'][int(p.argmax())] * 1e12:.1f} ps, "
              f"zero level {r['zero_level_v'] * 1e3:.2f} mV, ones level {r['ones_level_v'] * 1e3:.2f} mV, "
              f"reference drift {r['ref_drift_mv_per_ns']:.3f} mV/ns, pulse tail end "
              f"{r['pulse_tail_end_mv']:.2f} mV")
    if args.csv:
        c = codes[0] if args.csv_code is None else args.csv_code
        write_csv(args.csv, res[c]["t"], res[c]["pulse"],
                  f"full-swing pulse response at the slicer input, schematic (ngspice), corner "
                  f"{args.corner}, boost code {c} on both stages, time from the transmitter's launch "
                  f"of the bit (one bit of one after a long run of zeros, less the run of zeros); "
                  f"made by kascaderx/pulse.py: python -m kascaderx.pulse --corner {args.corner} "
                  f"--codes {args.codes} --csv <this file> --csv-code {c}")
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps({str(k): v for k, v in res.items()}))
    return 0


if __name__ == "__main__":
    import sys
    from kascaderx.errors import run_main
    sys.exit(run_main("pulse", main))
