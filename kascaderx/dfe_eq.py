"""The link model's equations of the DFE mode (pure functions; every figure they make is a
**model** figure). Each cites the section of the specification it follows:

  [S4]  section 4, model.eye_height_mv: the peak-distortion worst-case eye of the full-swing
        pulse response p, p(t0) - sum over k != 0 of abs(p(t0 + k UI)).
  [S9]  section 9, model.eye_net_noise_mv: the voltage budget's net eye less 2 x 7.03 x the
        device noise (kascaderx/noise_meas.py eye_net_noise_mv, called here).
  [S11] section 11, lane.dfe_model_eye_height_mv and dfe.h1_error_pct: the DFE eye about the
        speculative slicers' thresholds, p(t0) - sum over k other than 0 and 1 of
        abs(p(t0 + k UI)) - abs(p(t0 + UI) - 2 h), and the threshold h against half the first
        post-cursor.
  [T4]  "Multi-Gbps Equalizer Technology for Serial Link System", thesis, National Chiao Tung
        University, 2008, chapter 4 (the half-rate DFE with its first tap loop-unrolled, which
        section 11 asks for): each half decides at +h and at -h and the other half's previous
        decision selects one.

Conventions (the link model's, kascaderx/model.py): c is a pulse's cursor array, c[main] the main
cursor p(t0), c[main + k] = p(t0 + k UI) (k > 0 the post-cursors, k < 0 the precursors), in mV
differential at the slicer input, the pulse the full-swing one of section 4. h is the +h slicer's
threshold offset in the same units (positive: its threshold above the mid level); the -h slicer's
is -h. With the previous bit 1 the data about bit 0 sit at mid + p1 / 2 and the +h slicer decides;
with it 0 they sit at mid - p1 / 2 and the -h slicer decides; each subset's eye is the first
mode's eye without the first post-cursor, less twice the distance of its threshold from its
centre, abs(p1 / 2 - h): so the optimum is h = p1 / 2.

An h table (the threshold DAC's shift at each code against code 0, a list of (code, mV) pairs,
kascaderx/slicer_meas.py h_table) is checked by check_h_table; every function refuses a missing,
garbled or non-finite input with DfeModelError (a model.ModelError), one line.
"""

from __future__ import annotations

import math

import numpy as np

from kascaderx.model import ModelError, Q_1E12, pd_eye, pick_code

H_CODES = 64               # the h code's range 0..63 (a 6-bit code)
ISI_GRID_MV = 0.02         # the residual ISI's distribution grid (error_propagation)
ISI_EXACT_MV = 0.05        # cursors at least this large enter that distribution one by one; the
                           # smaller ones (the long tail) as one Gaussian of their variance


class DfeModelError(ModelError):
    """An input the DFE model cannot use: missing, garbled, or a figure it cannot make."""


def _cursors(c, main, what="cursors"):
    try:
        a = np.asarray(c, dtype=float)
    except (TypeError, ValueError):
        raise DfeModelError(f"{what}: not an array of numbers") from None
    if isinstance(main, bool) or not isinstance(main, (int, np.integer)):
        raise DfeModelError(f"{what}: the main cursor's index {main!r} is not a whole number")
    if a.ndim not in (1, 2) or a.shape[-1] < 2 or not np.all(np.isfinite(a)):
        raise DfeModelError(f"{what}: need finite cursors (one row, or one row a phase), got shape "
                            f"{a.shape}")
    if not 0 <= int(main) < a.shape[-1] - 1:
        raise DfeModelError(f"{what}: the main cursor's index {main} leaves no first post-cursor "
                            f"in {a.shape[-1]} cursors")
    return a, int(main)


def _number(name, v, what):
    if isinstance(v, bool) or v is None:
        raise DfeModelError(f"{what}: {name} {v!r} is not a number")
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise DfeModelError(f"{what}: {name} {v!r} is not a number") from None
    if not math.isfinite(x):
        raise DfeModelError(f"{what}: {name} is not finite ({x})")
    return x


def dfe_eye_mv(c, main, h_mv):
    """The DFE eye [S11]: p0 - sum over k not 0 or 1 of abs(p_k) - abs(p_1 - 2 h) (mV). c may be
    one cursor row or one row a sampling phase (then an array, one eye a phase). A swapped sign
    of h (the -h slicer deciding where the +h one should) gives p0 - sum - abs(p1 + 2 h): the eye
    after a wrong decision (error_propagation)."""
    a, m = _cursors(c, main)
    h = _number("h_mv", h_mv, "the DFE eye")
    rest = np.sum(np.abs(a), axis=-1) - np.abs(a[..., m]) - np.abs(a[..., m + 1])
    eye = a[..., m] - rest - np.abs(a[..., m + 1] - 2.0 * h)
    return float(eye) if a.ndim == 1 else eye


def off_eye_mv(c, main):
    """The first mode's eye of the same cursors [S4], the DFE off (model.pd_eye)."""
    a, m = _cursors(c, main)
    if a.ndim != 1:
        return np.array([pd_eye(row, m) for row in a])
    return pd_eye(a, m)


def check_h_table(table):
    """The h table as a list of (code, mV), codes ascending: each entry a pair of a whole code
    in 0..63 (each code once) and a finite shift; code 0 present with a shift of 0 (the table is
    each code's shift against code 0); at least two codes."""
    what = "the h table"
    if table is None:
        raise DfeModelError(f"{what} is missing")
    try:
        rows = list(table)
    except TypeError:
        raise DfeModelError(f"{what}: not a list of (code, mV) pairs") from None
    out = {}
    for row in rows:
        try:
            code, mv = row
        except (TypeError, ValueError):
            raise DfeModelError(f"{what}: {row!r} is not a (code, mV) pair") from None
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < H_CODES:
            raise DfeModelError(f"{what}: code {code!r} is not a whole number in 0..{H_CODES - 1}")
        if int(code) in out:
            raise DfeModelError(f"{what}: code {int(code)} appears twice")
        out[int(code)] = _number(f"the shift at code {int(code)}", mv, what)
    if len(out) < 2:
        raise DfeModelError(f"{what}: {len(out)} codes, at least two needed")
    if 0 not in out or out[0] != 0.0:
        raise DfeModelError(f"{what}: code 0 must be there with a shift of 0 (each shift is "
                            "against code 0)")
    return sorted(out.items())


def straight_h_table(step_mv, codes=H_CODES):
    """A straight table, code x step_mv, for design runs and tests before a measured one (never a
    bench's figure)."""
    step = _number("step_mv", step_mv, "a straight h table")
    if step <= 0:
        raise DfeModelError(f"a straight h table: step {step} mV is not positive")
    return [(k, k * step) for k in range(codes)]


def best_h(p1_mv, table):
    """The table's code whose shift h makes abs(p1 - 2 h) least [S11] (the eye's only term in h):
    (code, h mV); on a tie the lower code."""
    rows = check_h_table(table)
    p1 = _number("p1_mv", p1_mv, "the h pick")
    best = min(rows, key=lambda r: (abs(p1 - 2.0 * r[1]), r[0]))
    return best[0], best[1]


def pick(candidates, table):
    """The boost code, h code and sampling phase that maximise the DFE eye [S11]. candidates:
    {boost code: {"taus": sampling instants (ps), "rows": cursors at each (n_tau x n_k), "main":
    the main cursor's index}}. At each code and instant the h code is best_h's for that instant's
    p1 (the eye's other terms do not hold h); the instant is the eye's largest (on a tie the
    earliest); the code is model.pick_code's over the codes' largest eyes (on a tie the lower).
    Returns {"boost_code", "h_code", "h_mv", "tau_ps", "eye_mv", "cursors" (the picked row),
    "main", "code_eyes_mv" {code: its largest eye}, "code_h" {code: (h code, h mV) at its
    instant}, "code_tau_ps" {code: its instant}}."""
    if not isinstance(candidates, dict) or not candidates:
        raise DfeModelError("the DFE pick: no boost code to pick from")
    ideal = table is None
    rows_h = None if ideal else check_h_table(table)
    hs = None if ideal else np.array([h for _, h in rows_h])
    per = {}
    for code, cand in candidates.items():
        if not isinstance(cand, dict) or any(k not in cand for k in ("taus", "rows", "main")):
            raise DfeModelError(f"the DFE pick: boost code {code} lacks taus, rows or main")
        a, m = _cursors(cand["rows"], cand["main"], f"boost code {code}'s cursors")
        a = np.atleast_2d(a)
        taus = np.asarray(cand["taus"], float).ravel()
        if taus.size != a.shape[0] or not np.all(np.isfinite(taus)):
            raise DfeModelError(f"the DFE pick: boost code {code} has {taus.size} instants for "
                                f"{a.shape[0]} cursor rows")
        p1 = a[:, m + 1]
        if ideal:
            hrow = [(-1, float(x) / 2) for x in p1]
        else:
            k = np.argmin(np.abs(p1[:, None] - 2.0 * hs[None, :]), axis=1)   # first: lower code
            hrow = [rows_h[int(j)] for j in k]
        eyes = np.array([dfe_eye_mv(a[i], m, hrow[i][1]) for i in range(a.shape[0])])
        i = int(np.argmax(eyes))
        per[int(code)] = {"eye": float(eyes[i]), "i": i, "h": hrow[i], "taus": taus,
                          "rows": a, "main": m, "eyes": eyes}
    code = pick_code({c: v["eye"] for c, v in per.items()})
    P = per[code]
    return {"boost_code": code, "h_code": int(P["h"][0]), "h_mv": float(P["h"][1]),
            "tau_ps": float(P["taus"][P["i"]]), "eye_mv": P["eye"],
            "cursors": P["rows"][P["i"]].copy(), "main": P["main"],
            "eyes_mv": P["eyes"].copy(), "taus_ps": P["taus"].copy(),
            "code_eyes_mv": {c: v["eye"] for c, v in per.items()},
            "code_h": {c: (int(v["h"][0]), float(v["h"][1])) for c, v in per.items()},
            "code_tau_ps": {c: float(v["taus"][v["i"]]) for c, v in per.items()}}


def net_eye_noise_mv(dfe_eye, budget_total_mv, noise_mv_rms, q=Q_1E12):
    """The DFE eye's net eye with device noise [S9]: the DFE eye less the voltage budget's total
    (budget_total_mv: twice the slicer's residual offset, the front end's trimmed offset and the
    sensitivity, model.voltage_budget) less 2 q sigma, by noise_meas.eye_net_noise_mv."""
    from kascaderx import noise_meas
    from kascaderx.measure import MeasureError
    what = "the DFE net eye"
    eye = _number("the DFE eye", dfe_eye, what)
    bud = _number("budget_total_mv", budget_total_mv, what)
    if bud < 0:
        raise DfeModelError(f"{what}: budget_total_mv is negative ({bud})")
    try:
        return noise_meas.eye_net_noise_mv(eye - bud, _number("noise_mv_rms", noise_mv_rms, what), q)
    except MeasureError as exc:
        raise DfeModelError(f"{what}: {exc}") from None


def h1_error_pct(h_mv, p1_mv):
    """abs(h - p1 / 2) / (p1 / 2) x 100 [S11, dfe.h1_error_pct]; p1 must be positive."""
    h = _number("h_mv", h_mv, "h1 error")
    p1 = _number("p1_mv", p1_mv, "h1 error")
    if p1 <= 0:
        raise DfeModelError(f"h1 error: the first post-cursor {p1} mV is not positive")
    return abs(h - p1 / 2) / (p1 / 2) * 100.0


def isi_exceed(cursors, margin_mv, sigma_mv, grid=ISI_GRID_MV, exact=ISI_EXACT_MV):
    """P(X + N < -margin_mv), X = the sum of a_k c_k over the given cursors with each symbol a_k
    +1/2 or -1/2 with probability 1/2, independent (random data), N Gaussian of sigma_mv (model,
    derived here: the statistical eye of the residual ISI). Cursors of magnitude at least `exact`
    enter one by one (each splits the distribution into two shifted halves, on a grid of `grid`
    mV); the rest are taken as one Gaussian of their variance sum c_k^2 / 4, added to the
    noise's."""
    c = np.abs(np.asarray(cursors, float).ravel())
    if c.size and not np.all(np.isfinite(c)):
        raise DfeModelError("the residual ISI: a cursor is not finite")
    m = _number("margin_mv", margin_mv, "the residual ISI")
    s = _number("sigma_mv", sigma_mv, "the residual ISI")
    if s < 0:
        raise DfeModelError(f"the residual ISI: sigma {s} is negative")
    big = c[c >= exact]
    var = s * s + float(np.sum(c[c < exact] ** 2)) / 4
    half = float(np.sum(big)) / 2
    n = int(math.ceil(half / grid)) + 2
    x = np.arange(-n, n + 1) * grid
    pdf = np.zeros(x.size)
    pdf[n] = 1.0
    for ck in big:
        shift = ck / 2 / grid
        lo = int(math.floor(shift))
        fr = shift - lo
        up = np.zeros_like(pdf)
        dn = np.zeros_like(pdf)
        # +ck/2 and -ck/2, each split linearly between the two grid points around it
        up[lo:] += (1 - fr) * pdf[:pdf.size - lo]
        up[lo + 1:] += fr * pdf[:pdf.size - lo - 1]
        dn[:pdf.size - lo] += (1 - fr) * pdf[lo:]
        dn[:pdf.size - lo - 1] += fr * pdf[lo + 1:]
        pdf = 0.5 * (up + dn)
    if var == 0:
        return float(np.sum(pdf[x < -m]) + 0.5 * np.sum(pdf[np.isclose(x, -m)]))
    sd = math.sqrt(var)
    tail = np.array([0.5 * math.erfc((m + xi) / (sd * math.sqrt(2))) for xi in x])
    return float(np.sum(pdf * tail))


def error_propagation(c, main, h_mv, sigma_mv, budget_total_mv):
    """What one wrong decision does in the loop-unrolled DFE [T4]: the other half's wrong
    decision selects the wrong slicer for the next bit, whose threshold then sits 2 h from the
    right one (mV, model):
      eye_after_error_mv  the next bit's worst-case eye about that threshold, dfe_eye_mv with the
                          sign of h swapped: p0 - sum over k not 0 or 1 of abs(p_k) - abs(p1 + 2 h);
      margin_after_error_mv  the endangered side's margin without residual ISI, p0 / 2 - abs(p1 / 2
                          + h) less half the budget (budget_total_mv / 2: the offsets and the
                          sensitivity on one side); only the bits that differ from the true
                          previous bit are endangered (the threshold moved towards them), half of
                          random data;
      p_second_error      the estimate of a second error given the first: 1/2 x P(residual ISI +
                          noise < -margin_after_error), the residual ISI every cursor but the main
                          and the first post-cursor, with random symbols (isi_exceed), the noise
                          Gaussian of sigma_mv (the device noise at the decision);
      p_error             the same estimate with the right slicer (margin p0 / 2 - abs(p1 / 2 - h)
                          less half the budget; both sides endangered alike), for comparison;
      burst_mean_bits     1 / (1 - p_second_error), the mean length of an error burst that this
                          estimate gives (each further error taken with the same probability).
    Left out: that the first error makes its own pattern likelier (its ISI was adverse), and the
    errors' correlation through the CDR."""
    a, m = _cursors(c, main)
    if a.ndim != 1:
        raise DfeModelError("error propagation: one cursor row")
    h = _number("h_mv", h_mv, "error propagation")
    sig = _number("sigma_mv", sigma_mv, "error propagation")
    bud = _number("budget_total_mv", budget_total_mv, "error propagation")
    if sig < 0 or bud < 0:
        raise DfeModelError("error propagation: sigma and the budget must not be negative")
    p0, p1 = a[m], a[m + 1]
    rest = np.delete(a, [m, m + 1])
    after = p0 / 2 - abs(p1 / 2 + h) - bud / 2
    right = p0 / 2 - abs(p1 / 2 - h) - bud / 2
    p2 = 0.5 * isi_exceed(rest, after, sig)
    return {"eye_after_error_mv": dfe_eye_mv(a, m, -h),
            "margin_after_error_mv": float(after),
            "p_second_error": float(p2),
            "p_error": float(isi_exceed(rest, right, sig)),
            "burst_mean_bits": float(1.0 / (1.0 - p2))}


def cursor_figures(c, main):
    """The cursors that the DFE's design reads [S11]: p0, p1 (the tap that h cancels), h2 and h3
    (the second and third post-cursors, which the one-tap DFE leaves), the first precursor
    (pre1_mv, p(t0 - UI)), and the residual ISI: the sum of abs(p_k) over k not 0 or 1
    (isi_rest_mv), of which the precursors' part (isi_pre_mv) and the post-cursors' beyond the
    third (isi_tail_mv). mV."""
    a, m = _cursors(c, main)
    if a.ndim != 1:
        raise DfeModelError("cursor figures: one cursor row")
    if m < 1 or m + 3 >= a.size:
        raise DfeModelError("cursor figures: need a precursor and three post-cursors")
    rest = float(np.sum(np.abs(a)) - abs(a[m]) - abs(a[m + 1]))
    return {"p0_mv": float(a[m]), "p1_mv": float(a[m + 1]), "h2_mv": float(a[m + 2]),
            "h3_mv": float(a[m + 3]), "pre1_mv": float(a[m - 1]), "isi_rest_mv": rest,
            "isi_pre_mv": float(np.sum(np.abs(a[:m]))),
            "isi_tail_mv": float(np.sum(np.abs(a[m + 4:])))}
