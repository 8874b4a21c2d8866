"""Writes tests/cases/channel_long.s4p, the project's measured-like Touchstone file: the channel
bench (benches/channel.py --standalone, corner tt) run on tests/cases/channel_long.sp (a 7.5 ns
cable between two board routes, a via stub's notch near 11 GHz, about 8 ns of flight), its
4-port (channel_check.write_touchstone) kept as a vector network analyser would give it, and
measurement noise added to every point:

  band    10 MHz to 40 GHz, every second point of the bench's 10 MHz sweep (a 20 MHz step,
          1996 points): no points below 10 MHz, as a VNA has none; the step resolves the
          flight (8 ns) and the cable's echo (15 ns later) with a 50 ns record.
  noise   on every S-parameter at every point, from numpy's default generator with seed
          NOISE_SEED: an additive complex Gaussian of NOISE_FLOOR rms in each of its real and
          imaginary parts (the analyser's noise floor, -74 dB) and a multiplicative one of
          NOISE_TRACE rms (trace noise, 0.009 dB and 0.06 degrees), the reciprocal pairs drawn
          apart, as two sweeps of a real analyser are.
  digits  six significant digits (the noise is far above their last).

The file is written with a header that says how it was made and gives the bench's figures of
that run (its transient and its clean sweep) as known answers.

    build/venv/bin/python tests/cases/write_channel_long_s4p.py [--dir build/cases_long]
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kascaderx import channel_check as cc  # noqa: E402

SOURCE = ROOT / "tests" / "cases" / "channel_long.sp"
OUT = ROOT / "tests" / "cases" / "channel_long.s4p"
F_FIRST, F_LAST, STEP = 10e6, 40e9, 20e6
NOISE_SEED = 20261221
NOISE_FLOOR = 2e-4
NOISE_TRACE = 1e-3


def measured_like(f, s, seed=NOISE_SEED):
    """(f, s) kept to F_FIRST .. F_LAST on the STEP grid, with the noise of the module's text."""
    keep = (f >= F_FIRST * (1 - 1e-6)) & (f <= F_LAST * (1 + 1e-6))
    on_grid = np.abs((f - F_FIRST) / STEP - np.round((f - F_FIRST) / STEP)) < 1e-3
    keep &= on_grid
    f, s = f[keep], s[keep]
    rng = np.random.default_rng(seed)
    shape = s.shape

    def gauss():
        return rng.normal(size=shape) + 1j * rng.normal(size=shape)
    noisy = s * (1 + NOISE_TRACE * gauss()) + NOISE_FLOOR * gauss()
    return f, noisy


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=str(ROOT / "build" / "cases_long"), help="the bench run's folder")
    args = parser.parse_args()
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py"), "--standalone", "--dir", args.dir,
                          "--channel", str(SOURCE)], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        sys.exit(f"the channel bench failed: {run.stderr.strip()}")
    figures = [line for line in run.stdout.splitlines() if " = " in line]
    net = cc.read_touchstone(Path(args.dir) / "channel.s4p")
    f, s = measured_like(net.f, net.s)
    noisy = cc.network(f, s, name="channel_long")
    written = cc.write_touchstone(noisy, OUT.parent, name=OUT.stem, source="tests/cases/channel_long.sp")
    body = [line for line in written.read_text().splitlines() if not line.startswith("!")]
    rows = []
    for line in body:
        parts = line.split()
        if parts and not parts[0].startswith("#"):
            rows.append(" ".join(f"{float(x):.6g}" for x in parts))
        else:
            rows.append(line)
    head = ["! Generated file, do not edit: written by tests/cases/write_channel_long_s4p.py (the channel",
            "! bench, benches/channel.py --standalone, corner tt, on tests/cases/channel_long.sp; ngspice ac",
            f"! runs), kept to {F_FIRST / 1e6:g} MHz to {F_LAST / 1e9:g} GHz every {STEP / 1e6:g} MHz, with measurement",
            f"! noise on every point (seed {NOISE_SEED}: {NOISE_FLOOR:g} rms additive in real and imaginary parts,",
            f"! {NOISE_TRACE:g} rms multiplicative): a measured-like file, not a measurement.",
            "! Ports: 1 in_p, 2 in_n (transmitter end), 3 out_p, 4 out_n (receiver end, pads); 50 Ohm.",
            "! The bench's figures of that run (its own transient and its clean 10 MHz sweep):"]
    head += [f"!   {line}" for line in figures]
    head += [f"! Port[{k}] = {name}" for k, name in enumerate(cc.PORTS, start=1)]
    written.write_text("\n".join(head + rows) + "\n")
    print(f"{written}: {len(f)} frequencies")


if __name__ == "__main__":
    main()
