"""Sizing of the long bench channel (benches/fixtures/channel_long.sp): element values of one
section from the line's targets, and the insertion loss that the elements give, calculated by a
cascade of the sections' ABCD matrices (not simulated; the channel bench measures the file).

The construction is the bench channel's (benches/fixtures/channel.sp, its header): per side N
sections of tau each, Z0 per side, a series path L_ext - R_dc - four parallel R-L pairs (corner
frequencies FK, resistances in the ratios SKIN of the skin resistance R_s at 8 GHz) and a shunt
path C_inf with four series R-C branches (corners GK, conductances in the ratios DIEL of
G(8 GHz) = 2 pi 8 GHz C tan(delta), C = N tau / Z0). L_ext and C_inf are set so that, with the
pairs' inductance and the branches' capacitance at 8 GHz added, each section is Z0 and tau at
8 GHz. The ratios are the bench channel's fitted ones (its header gives the fits).

Usage: python benches/design/channel_long_sizing.py [--rdc OHM] [--rs OHM] [--tand T]
prints the section's elements and the loss at 8 GHz with the 100 nF coupling and 150 fF pads.
"""

import argparse
import math

import numpy as np

N = 100
TAU = 5e-12
Z0 = 50.0
F0 = 8e9
FK = (0.25e9, 1.5e9, 8e9, 50e9)
SKIN = (0.2766, 0.2414, 0.7478, 3.693)
GK = (0.3e9, 2e9, 12e9, 80e9)
DIEL = (0.06098, 0.2718, 1.736, 15.21)
C_AC = 100e-9
C_PAD = 150e-15


def section(rdc, rs, tand):
    """The elements of one section (ohm, henry, farad) as a dict."""
    w0 = 2 * math.pi * F0
    el = {"rx": rdc / N}
    l_pairs = 0.0
    for k, (fk, a) in enumerate(zip(FK, SKIN), start=1):
        r = a * rs / N
        lk = r / (2 * math.pi * fk)
        el[f"rs{k}"], el[f"ls{k}"] = r, lk
        z = r * (1j * F0 / fk) / (1 + 1j * F0 / fk)
        l_pairs += z.imag / w0
    c_line = N * TAU / Z0
    g0 = w0 * c_line * tand / N
    c_br = 0.0
    for k, (gk, a) in enumerate(zip(GK, DIEL), start=1):
        rg = 1 / (a * g0)
        cg = 1 / (2 * math.pi * gk * rg)
        el[f"rg{k}"], el[f"cg{k}"] = rg, cg
        y = (1 / rg) * (1j * F0 / gk) / (1 + 1j * F0 / gk)
        c_br += y.imag / w0
    el["lx"] = Z0 * TAU - l_pairs
    el["cx"] = TAU / Z0 - c_br
    return el


def abcd_section(el, f):
    s = 2j * math.pi * f
    z = s * el["lx"] + el["rx"]
    for k in range(1, 5):
        r, lk = el[f"rs{k}"], el[f"ls{k}"]
        z = z + r * s * lk / (r + s * lk)
    y = s * el["cx"]
    for k in range(1, 5):
        y = y + 1 / (el[f"rg{k}"] + 1 / (s * el[f"cg{k}"]))
    return np.array([[1, z], [0, 1]]) @ np.array([[1, 0], [y, 1]])


def abcd(el, f):
    """The side's ABCD matrix: coupling, N sections, pad."""
    s = 2j * math.pi * f
    m = np.array([[1, 1 / (s * C_AC)], [0, 1]])
    m = m @ np.linalg.matrix_power(abcd_section(el, f), N)
    return m @ np.array([[1, 0], [s * C_PAD, 1]])


def s21(el, f):
    """Single-ended S21 of one side in Z0 with the coupling and the pad; the sides are
    uncoupled, so this is S21dd in the 100 Ohm differential reference."""
    a, b, c, d = abcd(el, f).ravel()
    return 2 / (a + b / Z0 + c * Z0 + d)


def s11(el, f):
    """Single-ended S11 of one side (the transmitter end) in Z0: S11dd likewise."""
    a, b, c, d = abcd(el, f).ravel()
    return (a + b / Z0 - c * Z0 - d) / (a + b / Z0 + c * Z0 + d)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--rdc", type=float, default=5.0)
    ap.add_argument("--rs", type=float, default=110.8)
    ap.add_argument("--tand", type=float, default=0.045)
    args = ap.parse_args()
    el = section(args.rdc, args.rs, args.tand)
    for k, v in el.items():
        print(f"{k} = {v:.4g}")
    full = -20 * math.log10(abs(s21(el, F0)))
    no_g = -20 * math.log10(abs(s21(section(args.rdc, args.rs, 1e-12), F0)))
    bare = -20 * math.log10(abs(s21(section(0.0, 1e-9, 1e-12), F0)))
    print(f"loss_8g_db = {full:.3f} (coupling and pads alone {bare:.3f}, with R_dc and skin "
          f"{no_g:.3f}, the dielectric adds {full - no_g:.3f})")
    for f in (0.1e9, 0.5e9, 1e9, 4e9, 8e9, 16e9, 20e9):
        print(f"at {f / 1e9:g} GHz: loss {-20 * math.log10(abs(s21(el, f))):.3f} dB, return loss "
              f"{-20 * math.log10(abs(s11(el, f))):.1f} dB")


if __name__ == "__main__":
    main()
