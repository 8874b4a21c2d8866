#!/usr/bin/env python3
"""Command bench `lane`: the whole lane at signoff's corner (kascaderx/lane.py).

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. The lane is
die 1 of the mismatch table (kascaderx/mismatch.py): it measures the blocks and die 1's (its
slicers' and front end's offsets, its interpolators as drawn) and runs the link model of that die,
trains the RTL around the model in Icarus, runs the transistor lane with every transistor's draw
on the codes found, and prints the die, the raw offsets, the codes (code_*), the model's eye
(model_eye_height_mv), bit_errors, bits_checked, eye_height_mv, eye_width_ui, latency_ui,
energy_pj_per_bit and pd_eye_error_pct. The matched blocks the model needs (the channel's pulse,
the pulse runs, the front end's transfer, offset and noise runs, the slicer's light run) it
measures or, when bench model at the same corner measured them first, reads from the run's block
store (kascaderx/blockstore.py: the same circuit, corner and code to the bit). It exits non-zero when a simulation fails or stops short of
its end time, when training fails, or when a figure cannot be made."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kascaderx import lane  # noqa: E402

if __name__ == "__main__":
    sys.exit(lane.entry())
