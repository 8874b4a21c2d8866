#!/usr/bin/env python3
"""Command bench `lane`: the whole lane at signoff's corner (kascaderx/lane.py).

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. The lane is
die 1 of the mismatch table (kascaderx/mismatch.py): it measures the blocks and die 1's (its
slicers' and front end's offsets, its interpolators as drawn) and runs the link model of that die,
trains the RTL around the model in Icarus, runs the transistor lane with every transistor's draw
on the codes found, and prints the die, the raw offsets, the codes (code_*), the model's eye
(model_eye_height_mv), bit_errors, bits_checked, eye_height_mv, eye_width_ui, latency_ui,
energy_pj_per_bit and pd_eye_error_pct. From the die's model result (no new run) it prints the
die's data interpolator as drawn, pi_step_ps and pi_inl_ps (as pi.step_ps and pi.inl_ps define
them, the wrap from 63 to 0 included) with the largest step against the direction of the others
(pi_back_step_ps, its magnitude, 0 when there is none, and pi_back_step_code, the code it steps
from, -1 when there is none); timing_margin_noise_ui (the bathtub at an estimated 1e-12 with the
device noise in its voltage axis at Q = 7.03 and 0.3 ps rms random jitter, less twice the CDR's
peak dither and the interpolator's code-change transient, twice the die's INL and one step);
the voltage budget's net eye with noise (eye_net_noise_mv); and beside them, with model_ before
the model's own names, the openings with and without noise, the margin without noise, the
noise, the dither and the transient; and the die's CDR lock at +-300 ppm from the same model
run (model_cdr_lock_us, the worse of the two as model.cdr_lock_us defines it, each beside it, and
model_cdr_unlocked_runs). Outside signoff --plot-bathtub PATH draws the die's bathtub
with and without the noise. The matched blocks the model needs (the channel's pulse,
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
