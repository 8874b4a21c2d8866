"""The edge clock's skew trim as measured: cke_b's phase less cke's at each of the 16 skew codes
(cells/clk_trim.sp on cke_b, code tsk_0 .. tsk_3), at one interpolator code, on the light load
(kascaderx/pi_meas.py's "light" decks: rx_clocks with bias_gen, the slicers and demultiplexers
left out of the clock nets' load), with a die's draws where given.

The chains. The 16 codes go in CHAINS contiguous chains of skew codes ([0..7] and [8..15]), each
a deck of its own, run runenv.jobs() side by side (the split does not follow KASCADERX_JOBS, so no
figure does). A chain starts from the DC operating point at the skew code before its first
(modulo 16: 15 before 0, 7 before 8), held for a lead-in (pi_meas.T_START_PS, or this module's
T_START_DRAWN_PS with a die's draws, whose chains start from the matched operating point at that
code as pi_meas's drawn chains do); then each code holds until it is settled, as pi_meas's chains
settle the interpolator codes: the deck's own script (skew_control, the form of pi_meas.until_control with
the trim's four bits in place of the interpolator's enables) stops the transient at each period
boundary, reads each clock net's last rising vdd/2 crossing, and changes the code once the last
three crossings of all four nets agree within pi_meas.STOP_PS, at least MIN_PERIODS and at most
MAX_PERIODS after the change (pi_meas.CHAIN_UNTIL). A code not settled on cke and cke_b runs
again alone from the code before it for up to RETRY_PERIODS (pi_meas.RETRY_UNTIL); one still not
settled fails. Each bit of the code changes through a 20 ps linear edge (pi_meas.CODE_EDGE_PS)
from a source through 1 kOhm, as the logic's register drives it; the interpolator code stays at
PI_CODE throughout.

The figures (skew_table): at each code c, d(c) = cke_b's settled phase less cke's (ps, taken
within half a period of the reset code's), and table[c] = d(c) - d(8): cke_b's delay at c less
its delay at the reset code (cke does not move with the trim, so the difference takes out what
is common to both). step_ps is the largest |table[c + 1] - table[c]| over the 15 adjacent pairs,
range_ps = table[15] - table[0]. skew_ps is d(8) - 62.5: how far cke_b sits off its place half a
period after cke at the reset code (negative: early); ckd_b_skew_ps the same for ckd_b against
ckd (measured, not trimmed).
"""

from __future__ import annotations

import pathlib

import numpy as np

from kascaderx import pi_meas, runenv, skew_code
from kascaderx.measure import MeasureError

PI_CODE = 8                 # the interpolator code held while the trim's codes are measured
LOAD = "light"
CHAINS = ([0, 1, 2, 3, 4, 5, 6, 7], [8, 9, 10, 11, 12, 13, 14, 15])
SETTLE_NETS = ("cke", "cke_b")
# The chains' largest time step, 0.75 ps against pi_meas's 2 ps: a step of the trim is 0.8 to 1.5
# ps, and at 2 ps the table moved with the code against the time points (the first sizing at ff,
# whose edges are 4 ps: steps of 0.28 to 0.44 ps in a beat of about six codes, 0.33 to 0.37 ps at
# 0.5 ps, docs/notes/pi-skew-trim.md; this cell at ff, matched: entries up to 0.19 ps off the 0.5
# ps table, 0.15 ps with cubic crossings). At 0.75 ps every entry lies within 0.01 ps of the 0.5
# ps table (matched at tt and ff, die 1 at ss and ff) on two thirds of the time points
# (docs/notes/ci-cut-dfe-room.md). At 1 ps the decks lose their stops (PI_OVERRAN, which
# parse_windows refuses): matched at tt and ff, with die 1's draws at tt.
TSTEP_PS = 0.75
# A drawn chain's lead-in at its start code (from the matched operating point, pi_meas.run_decks):
# 1.5 ns, not the interpolator chains' pi_meas.T_START_DRAWN_PS (3 ns, set for the slices' bias
# creeping at an interpolator code change). Die 1 at ss, 0.75 ps step: with 1.5 ns every code
# settles in 3 periods, as with 3 ns, and every entry lies within 0.005 ps of the 3 ns, 0.5 ps
# table; with 0.8 ns codes 0 and 8 took 6 periods and the others 4, the bias still moving
# (docs/notes/ci-cut-dfe-room.md). A matched chain keeps pi_meas.T_START_PS.
T_START_DRAWN_PS = 1500.0
HALF_PS = pi_meas.PERIOD_PS / 2


def prev_code(code):
    return (code - 1) % skew_code.CODES


# --------------------------------------------------------------------------- arithmetic

def skew_table(phases, reset=skew_code.RESET):
    """The trim's table from settled phases: `phases` {code: {"cke": ps, "cke_b": ps}} for each of
    the 16 codes (ps modulo 125). Returns {"table_ps": 16 floats, cke_b less cke at each code less
    at `reset`; "step_ps": the largest |difference| of adjacent codes; "range_ps": table[15] -
    table[0]; "skew_ps": cke_b less cke less 62.5 at `reset`}. A code missing, or a phase missing
    or not finite, raises MeasureError."""
    missing = [c for c in range(skew_code.CODES) if c not in phases]
    if missing:
        raise MeasureError(f"skew codes not measured: {missing}")
    extra = sorted(set(phases) - set(range(skew_code.CODES)), key=str)
    if extra:
        raise MeasureError(f"not skew codes: {extra}")
    d = []
    for c in range(skew_code.CODES):
        try:
            a, b = float(phases[c]["cke_b"]), float(phases[c]["cke"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"no phase of cke and cke_b at skew code {c}") from None
        if not (np.isfinite(a) and np.isfinite(b)):
            raise MeasureError(f"the phase of cke or cke_b at skew code {c} is not finite")
        d.append(a - b)
    d = np.asarray(d)
    # cke_b about half a period after cke: each difference within half a period of the reset
    # code's, which itself is taken within half a period of 62.5 ps
    ref = float(pi_meas.unwrap_near(d[reset], HALF_PS))
    d = pi_meas.unwrap_near(d, ref)
    table = d - d[reset]
    steps = np.diff(table)
    return {"table_ps": [float(x) for x in table], "step_ps": float(np.max(np.abs(steps))),
            "range_ps": float(table[-1] - table[0]), "skew_ps": float(ref - HALF_PS)}


def pair_skew(phases, late, early):
    """`late`'s phase less `early`'s less 62.5 ps (ps, within half a period), from one code's
    {net: ps}: the odd net's place against half a period after the even net's."""
    try:
        a, b = float(phases[late]), float(phases[early])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"no phase of {late} and {early}") from None
    if not (np.isfinite(a) and np.isfinite(b)):
        raise MeasureError(f"the phase of {late} or {early} is not finite")
    return float(pi_meas.unwrap_near(a - b - HALF_PS, 0.0))


# --------------------------------------------------------------------------- the decks

def skew_control(until, codes, t_start_ps, vdd, tran):
    """The .control lines that run `tran` and change the skew code itself: `codes[0]` holds from
    the start (the deck's trim sources start at it, pi_meas.write_deck with tsk a list) to
    t_start_ps, then each later code from one period boundary to the boundary at which its window
    ends (`until`, a pi_meas.Until): pi_meas.until_control with the trim's four bits as the
    sources that ramp at a change (vtold_k, vtnew_k), each window printed as `PI_WINDOW <index>
    <code> <first boundary> <last boundary> <settled 0/1>`, so pi_meas.parse_windows reads the
    log."""
    if len(codes) < 2:
        raise MeasureError("need the start code and at least one skew code")
    for c in codes:
        skew_code.bits(c)
    return pi_meas.until_control(until, codes, t_start_ps, vdd, tran,
                                 levels=lambda c: dict(enumerate(skew_code.bits(c))),
                                 sources=("vtold", "vtnew"), what="skew code")


def write_chain(run, path, codes, t_start_ps, until, draws=None, ic=None, op_only=False,
                pi_code=PI_CODE):
    """One chain's deck (pi_meas.write_deck on the light load at interpolator code `pi_code`):
    `codes` the skew codes, the first the start code that holds to t_start_ps. With `op_only`
    the operating point at the start code alone (static trim sources)."""
    rows = [(pi_code, 0.0, float(t_start_ps))] + [(pi_code, 0.0, 0.0)] * (len(codes) - 1)
    if op_only:
        return pi_meas.write_deck(run, path, rows, LOAD, TSTEP_PS, op_only=True,
                                  tsk=codes[0])
    script = lambda tran: skew_control(until, list(codes), t_start_ps, run.vdd, tran)  # noqa: E731
    return pi_meas.write_deck(run, path, rows, LOAD, TSTEP_PS, draws, ic, until=until,
                              tsk=list(codes), script=script)


def run_chains(run, folder, chains, until, draws=None, workers=None):
    """Each chain of `chains` (lists of skew codes) from the code before its first, side by
    side (pi_meas.run_decks); returns per chain (rows as pi_meas.parse_windows gives them, t,
    vectors) and the CPU seconds of the ngspice runs (children's user + system time)."""
    t_start = T_START_DRAWN_PS if draws else pi_meas.T_START_PS
    lists = [[prev_code(ch[0])] + list(ch) for ch in chains]

    def write(i, path, ic, op_only):
        if op_only:
            return write_chain(run, path, lists[i], t_start, until, op_only=True)
        return write_chain(run, path, lists[i], t_start, until, draws, ic)

    def parse(i, text):
        rows = pi_meas.parse_windows(text, lists[i], t_start)[0]
        return rows, rows[-1][2] * 1e-12
    return pi_meas.run_decks(run, folder, len(lists), write, parse, workers or runenv.jobs(),
                             bool(draws))


def edges(results, vdd, net="cke_b"):
    """{code: (10-90 % rise, 90-10 % fall) in ps} of `net` over each code's window."""
    out = {}
    for rows, t, w in results:
        for code, t_on, t_off in rows[1:]:
            sel = (t >= t_on * 1e-12) & (t < t_off * 1e-12)
            out[code] = pi_meas.edge_times(t[sel], w[f"v({net})"][sel], vdd)
    return out


def die_skew_table(run, folder, draws=None):
    """The trim's measured table at interpolator code PI_CODE on the light load, with `draws` (a
    die's draws by path in rx_lane, pi_meas.deck_draws's share of the light deck) where given:
    {"table_ps", "step_ps", "range_ps", "cpu_s"} as the interface gives them, with "skew_ps"
    (cke_b less cke less 62.5 ps at the reset code), "ckd_b_skew_ps" (ckd_b less ckd less 62.5
    ps there), "codes_retried", "phases" ({code: {net: ps}}) and "cke_b_edges_ps" ({code:
    [rise, fall]})."""
    folder = pathlib.Path(folder)
    codes = list(range(skew_code.CODES))
    results, cpu = run_chains(run, folder / "chains", CHAINS, pi_meas.CHAIN_UNTIL, draws)
    table = pi_meas.analyse(results, run.vdd, codes=codes)
    retried = pi_meas.unsettled(table, codes, SETTLE_NETS)
    every = list(results)
    if retried:
        res2, cpu2 = run_chains(run, folder / "retry", [[c] for c in retried],
                                pi_meas.RETRY_UNTIL, draws)
        cpu += cpu2
        table.update(pi_meas.analyse(res2, run.vdd, codes=retried))
        every += res2
        still = pi_meas.unsettled(table, codes, SETTLE_NETS)
        if still:
            raise MeasureError(f"skew codes not settled within {pi_meas.SETTLED_PS} ps after a "
                               f"retry of up to {pi_meas.RETRY_PERIODS} periods: {still}")
    phases = {c: {n: float(table[c][n]["phase"]) for n in pi_meas.NETS} for c in codes}
    out = skew_table(phases)
    out["ckd_b_skew_ps"] = pair_skew(phases[skew_code.RESET], "ckd_b", "ckd")
    out["cpu_s"] = float(cpu)
    out["codes_retried"] = len(retried)
    out["phases"] = phases
    eds = edges(every, run.vdd)
    out["cke_b_edges_ps"] = {c: list(eds[c]) for c in codes}
    return out
