"""Writes the logic bench's two DFE-mode pulse responses (tests/cases/pulse_dfe_long.csv and
tests/cases/pulse_dfe_beyond.csv) from the bench channel's tt pulse response,
tests/cases/pulse_tt.csv (schematic, ngspice, tt, boost code 1; kascaderx/pulse.py on commit
f620813, its first line the command), by a stated construction, not a circuit run (model):

    p_long(t)   = G x (p(t) + R x p(t - UI))      G = 10^(-10/20), R = 0.5
    p_beyond(t) = p(t) + R_BEYOND x p(t - UI)      R_BEYOND = 0.6

with p the bench channel's pulse and UI = 62.5 ps (250 of the file's 0.25 ps steps: the shift is
exact). Why. p_long stands in for the long channel of specification section 11 (at least 25 dB
down at 8 GHz against the bench channel's 15 dB) until its own pulse runs exist: G takes the
10 dB more loss as a flat attenuation of the whole pulse, and R x p(t - UI) adds a first
post-cursor of half the main cursor, the tap the DFE cancels (the long channel's slower edge),
leaving the later cursors as the bench channel's (scaled). At the pulse's peak that gives a main
cursor of 107.0 mV and a first post-cursor of 50.9 mV, full swing: half of it (25.5 mV) is the
h1 that the DFE's threshold must find, well within the threshold DAC's range, and the level of a
one after a one at the slicer, (p0 + p1) / 2 = 79 mV, within the error slicer's 90 mV. With the
DFE off the worst-case eye stays open (p0 - p1 - the rest's magnitudes, some 40 mV), so that the
CDR locks before the DFE step as the training order needs. p_beyond keeps the bench channel's
swing and adds a first post-cursor of 0.6 of its main cursor: p0 = 340.2 mV, p1 = 193.7 mV,
p1 / 2 = 96.9 mV, beyond the DAC's range (about 91 mV at 1.45 mV a code), and the level of a one
after a one far beyond the error slicer's: the DFE loop's codes saturate there.

The figures below are the construction's, printed when the file is written (t0: the peak):

    build/venv/bin/python tests/cases/write_pulse_dfe.py
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SRC = ROOT / "tests" / "cases" / "pulse_tt.csv"
UI_PS = 62.5
G = 10 ** (-10 / 20)
R = 0.5
R_BEYOND = 0.6


def read(path=SRC):
    lines = path.read_text().splitlines()
    head = [ln for ln in lines if ln.startswith("#")]
    rows = [ln for ln in lines if not ln.startswith("#")]
    if rows[0] != "t_s,v_diff_v":
        raise SystemExit(f"{path}: header 't_s,v_diff_v' missing")
    data = np.loadtxt(rows[1:], delimiter=",", ndmin=2)
    return head, data[:, 0], data[:, 1]


def shifted(t, v, shift_ps):
    """v delayed by shift_ps (a whole number of the grid's steps), zero before."""
    dt = (t[1] - t[0]) * 1e12
    n = int(round(shift_ps / dt))
    if abs(n * dt - shift_ps) > 1e-6 or not np.allclose(np.diff(t) * 1e12, dt, atol=1e-6):
        raise SystemExit("the pulse's grid does not step evenly to a whole UI")
    out = np.zeros_like(v)
    out[n:] = v[:-n]
    return out


def cursors(t, v, k_max=6):
    tp = t[int(np.argmax(v))] * 1e12
    return [float(np.interp((tp + k * UI_PS) * 1e-12, t, v)) * 1e3 for k in range(k_max)]


def write(path, t, v, how, src_head):
    c = cursors(t, v)
    with open(path, "w") as f:
        f.write(f"# {how}; written by tests/cases/write_pulse_dfe.py (model: a construction "
                f"from the schematic pulse below, not a circuit run)\n")
        f.write(f"# cursors at the peak, mV full swing, k = 0..5: "
                f"{', '.join(f'{x:.2f}' for x in c)}\n")
        for ln in src_head:
            f.write(f"# from: {ln.lstrip('# ')}\n")
        f.write("t_s,v_diff_v\n")
        for a, b in zip(t, v):
            f.write(f"{a:.6e},{b:.6e}\n")
    return c


def main():
    head, t, v = read()
    long_v = G * (v + R * shifted(t, v, UI_PS))
    beyond_v = v + R_BEYOND * shifted(t, v, UI_PS)
    c = write(ROOT / "tests" / "cases" / "pulse_dfe_long.csv", t, long_v,
              f"the long channel's stand-in: {G:.4f} x (p(t) + {R} p(t - UI))", head)
    print("pulse_dfe_long cursors (mV):", [round(x, 2) for x in c])
    c = write(ROOT / "tests" / "cases" / "pulse_dfe_beyond.csv", t, beyond_v,
              f"an h1 beyond the DAC's range: p(t) + {R_BEYOND} p(t - UI)", head)
    print("pulse_dfe_beyond cursors (mV):", [round(x, 2) for x in c])


if __name__ == "__main__":
    sys.exit(main())
