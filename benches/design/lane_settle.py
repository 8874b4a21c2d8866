#!/usr/bin/env python3
"""lane_settle (design script): how long the die's lane takes to settle from the matched
operating point, read from the waveform file (lane.txt) that a run of kascaderx.lane left.

The transmitter sends PRBS7, which repeats every 127 bits, and every clock of the lane repeats
every 2 UI (ckd, ckd_b, cke, cke_b at 8 GHz); so once the circuit has settled, the slicer input
net repeats every 254 UI. What has not settled shows as a difference between the waveform at t
and at t + 254 UI. Three figures, each in windows of WINDOW_UI along the run:
- slc_diff_mv: the largest |v(t + P) - v(t)| of the slicer input's differential voltage (P =
  254 UI), and slc_cm_mv the same of its common mode;
- ckd_phase_ps: the data clock's rising vdd/2 crossings, each as its distance from the run's
  last 64 UI's median phase (the clock repeats every 125 ps);
- ivdd_ua: the supply current's mean over each window less the mean over the same window 256 UI
  later (a whole number of the 500 MHz divider's periods, so the dividers' and demultiplexers'
  clocking is the same in both; the data differ by two bits, which sets this figure's floor).

    build/venv/bin/python benches/design/lane_settle.py FOLDER [UNTIL_UI]

FOLDER is a lane run's folder (lane.txt with the bench's probes). UNTIL_UI (default the run's
end): only windows whose shifted copy ends by then, for a run whose transmitter stopped before
the end (the former 40-UI tail: 358 UI, its last bit's end plus the channel's 8.2 UI). Prints one
row a window, each figure's floor (its largest value over the last quarter of the windows) and
the first window from which it stays within 1.5 times that floor.
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from kascaderx import measure  # noqa: E402
from kascaderx.measure import UI, MeasureError  # noqa: E402

PERIOD_UI = 254          # PRBS7's 127 bits twice: a whole number of the 2 UI clock period
IVDD_SHIFT_UI = 256      # a whole number of ck500m's 32 UI period
WINDOW_UI = 8
CK_PERIOD = 125e-12


def periodic_residual(t, v, period, window, step=0.25e-12):
    """For windows [k w, (k + 1) w) from t[0] while t + period stays inside the run: the largest
    |v(t + period) - v(t)| in each, on a grid of `step`. Returns (window starts, residuals)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("the waveform needs matching time and value arrays of two points or more")
    if not (period > 0 and window > 0):
        raise MeasureError("period and window must be positive")
    last = t[-1] - period
    if last <= t[0] + window:
        raise MeasureError("the run is too short for one window and one period after it")
    starts = np.arange(t[0], last - window + 1e-18, window)
    out = []
    for s in starts:
        g = np.arange(s, s + window, step)
        out.append(float(np.max(np.abs(np.interp(g + period, t, v) - np.interp(g, t, v)))))
    return starts, np.array(out)


def window_means(t, v, window, shift):
    """Mean of v over windows [k w, (k + 1) w) less its mean over the window `shift` later.
    Returns (window starts, differences)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("the waveform needs matching time and value arrays of two points or more")
    last = t[-1] - shift
    if not (window > 0 and shift > 0) or last <= t[0] + window:
        raise MeasureError("the run is too short for one window and the shift after it")
    starts = np.arange(t[0], last - window + 1e-18, window)
    tc = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (v[1:] + v[:-1]))))

    def mean(a, b):
        return (np.interp(b, t, tc) - np.interp(a, t, tc)) / (b - a)

    return starts, np.array([mean(s + shift, s + shift + window) - mean(s, s + window)
                             for s in starts])


def settled_from(starts, values, tol):
    """The first window start from which every later |value| is within tol (None if the last
    one is not)."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.size == 0:
        raise MeasureError("no windows")
    bad = np.nonzero(values > tol)[0]
    if bad.size == 0:
        return float(starts[0])
    if bad[-1] == values.size - 1:
        return None
    return float(starts[bad[-1] + 1])


def clock_phase_error(t, v, level, ref_from):
    """Rising crossings of v at `level` and each one's phase (mod CK_PERIOD) less the median
    phase of those after ref_from. Returns (crossing times, phase errors), the errors wrapped
    into (-CK_PERIOD / 2, CK_PERIOD / 2]."""
    x = measure.crossings(np.asarray(t), np.asarray(v), level, +1)
    ref = x[x >= ref_from]
    if ref.size < 4:
        raise MeasureError("fewer than four clock crossings in the reference span")
    # the reference phase taken round the median of the wrapped phases
    ph = np.mod(ref, CK_PERIOD)
    p0 = float(np.median(np.mod(ph - ph[0] + CK_PERIOD / 2, CK_PERIOD))) + ph[0] - CK_PERIOD / 2
    err = np.mod(np.mod(x, CK_PERIOD) - p0 + CK_PERIOD / 2, CK_PERIOD) - CK_PERIOD / 2
    return x, err


def main(folder, until_ui=None):
    folder = pathlib.Path(folder)
    names = ["v(xlane.slc_p)", "v(xlane.slc_n)", "v(xlane.ckd)", "i(vdd)"]
    t, w = measure.read_wrdata(folder / "lane.txt", names)
    if until_ui is not None:
        keep = t <= float(until_ui) * UI
        t = t[keep]
        w = {k: v[keep] for k, v in w.items()}
    ck = w["v(xlane.ckd)"]
    half = ck[t > t[-1] / 2]
    level = 0.5 * (float(np.max(half)) + float(np.min(half)))   # the clock's mid level
    diff = w["v(xlane.slc_p)"] - w["v(xlane.slc_n)"]
    cm = 0.5 * (w["v(xlane.slc_p)"] + w["v(xlane.slc_n)"])
    win = WINDOW_UI * UI
    s1, r_diff = periodic_residual(t, diff, PERIOD_UI * UI, win)
    _, r_cm = periodic_residual(t, cm, PERIOD_UI * UI, win)
    s2, r_i = window_means(t, -w["i(vdd)"], win, IVDD_SHIFT_UI * UI)
    x, err = clock_phase_error(t, ck, level, t[-1] - 64 * UI)
    print(f"# {folder}: {t[-1] / UI:.1f} UI; windows of {WINDOW_UI} UI")
    print("# start_ui  slc_diff_mv  slc_cm_mv  ivdd_ua  ckd_phase_ps(largest |.| in the window)")
    n = min(len(s1), len(s2))
    for k in range(n):
        sel = (x >= s1[k]) & (x < s1[k] + win)
        ph = float(np.max(np.abs(err[sel]))) if sel.any() else float("nan")
        print(f"{s1[k] / UI:8.0f} {r_diff[k] * 1e3:11.3f} {r_cm[k] * 1e3:10.3f} "
              f"{r_i[k] * 1e6:8.2f} {ph * 1e12:10.3f}")
    # the floor of each figure: its largest value over the last quarter of the windows
    for name, s, r, scale in (("slc_diff_mv", s1, r_diff, 1e3), ("slc_cm_mv", s1, r_cm, 1e3),
                              ("ivdd_ua", s2, r_i, 1e6)):
        floor = float(np.max(np.abs(r[(3 * len(r)) // 4:])))
        at = settled_from(s, r, 1.5 * floor)
        print(f"{name}_floor = {floor * scale:.4g}")
        print(f"{name}_within_1.5x_floor_from_ui = {f'{at / UI:.1f}' if at is not None else 'never'}")
    ok = np.abs(err) <= 0.1e-12
    bad = np.nonzero(~ok)[0]
    at = x[bad[-1] + 1] if bad.size and bad[-1] + 1 < x.size else (x[0] if not bad.size else None)
    print(f"ckd_phase_within_0.1ps_from_ui = {f'{at / UI:.1f}' if at is not None else 'never'}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: lane_settle.py FOLDER [UNTIL_UI]")
    main(*sys.argv[1:])
