#!/usr/bin/env python3
"""Command bench `dfe`: the DFE lane at signoff's corner (specification, section 11; CI holds its
rows at the slow corner), die 1 in the DFE mode on the long bench channel, trained around the
model of that die (kascaderx/dfe_bench.py, whose text lists the runs, all its own, in its own
folder). Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR.
It prints bit_errors, bits_checked, eye_height_mv, eye_width_ui, latency_ui, energy_pj_per_bit,
pd_eye_error_pct and h1_error_pct, and beside them (dfe_ before the names) the codes, h, p1, the
model's DFE figures and each part's CPU seconds; it exits non-zero when a run fails, training
fails or a figure cannot be made."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kascaderx import dfe_bench  # noqa: E402

if __name__ == "__main__":
    sys.exit(dfe_bench.entry())
