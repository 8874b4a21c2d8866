# Touchstone fit: the known-answer file refused on another machine

Failure: on the AMD EPYC host of this session `python -m kascaderx.touchstone
tests/cases/channel_bench.s4p --out build/fit` (commit 91db1dc, numpy 2.4.6, scipy 1.17.1,
scikit-rf 2.3.0, OpenBLAS 0.3.31, one thread) refused the channel bench's own file: "no fit passes
... 10 pairs: rms 0.004; 20 pairs: made passive only at an rms error of 0.00168; 30 pairs: not
passive (77.46-124.9 GHz) and could not be made so; 40 pairs: not passive (80.65-166.6 GHz) and
could not be made so". On an earlier machine the same code and file passed at 30 pairs (rms 4.6e-4).
All figures below are from the model (Python, the fit's own steps; build/ts_run/diag.py,
proto.py and noise.py, scratch scripts, not committed), except the pulse, which is ngspice on the
written subcircuit (the CLI's own transient).

## Cause

Two things, both in the fit rather than in the file.

1. The pole relocation's result is not stable against rounding. scikit-rf's vector fit converges
   (17 to 25 iterations, last change below 1e-6) on least-squares systems with condition numbers of
   2e10 to 2.7e10, so which pole set it ends on depends on the last bits of the linear algebra. At
   30 pairs it put a lightly damped pair above the file's top frequency (50 GHz), where no sample
   holds it: -1.42 + 122.5j GHz (Q 43), largest singular value 3.36 at 122 GHz (in the band the fit
   was good: rms 2.9e-4). The pair moves with OpenBLAS's kernel on this one machine
   (OPENBLAS_CORETYPE): 122.5 GHz and 3.36 with the default and Haswell kernels, 121.7 GHz and 4.29
   with Sandybridge's, 124.8 GHz and 2.20 with Prescott's. numpy 2.2.6 with scipy 1.15.3 (OpenBLAS
   0.3.29, a private venv in /tmp) gave the same refusal, figure for figure. A relative change of
   1e-10 in the file's S (seeded noise, seeds 0 to 15) flips it too: the old code passed on 12 of
   16 such files (at 40 pairs, rms 4.5e-4 to 5.5e-4) and refused the other 4 on every rung. For
   two of those 4 (seeds 4 and 9) the 30-pair fit's violations were milder (72 to 106 GHz); with
   the fix they pass at 30 pairs as fitted, rms 4.8e-4 and 8.8e-4, of the kind of the earlier
   machine's 4.6e-4. No residue change removes a resonance of 3.4 within the error bound
   (enforce_passivity's first step from it went to rms 0.07).
2. enforce_passivity went in circles. Each round held only that round's violating samples at
   1 - margin, so the change made for them lifted the neighbouring frequencies above 1: on the
   40-pair fit (largest singular value 1.022 at 107 GHz, the pads' reflection S33, S44 rising past
   1 above the band) the worst sample moved between 70 and 150 GHz for 12 rounds and the fit ended
   at rms 5.0e-3, two and a half times the bound, so the rung that should have carried the file
   was lost too. Those violations are all in the receiver-end reflections at 75 to 500 GHz (the
   file's |S33| is 0.881 at 50 GHz; the fits' reach 1.02 to 1.05 above the band), where the file
   says nothing.

## Fix (commit 969c64a)

1. enforce_passivity keeps every round's worst samples (each local maximum of the largest
   singular value above 1 - margin / 10, and up to 100 more spread evenly) as constraint points in
   all the rounds after it, holds every singular value above 1 - 10 margin at those points at or
   below 1 - margin to first order, and takes the least-norm change that meets all of them (a
   least-distance programme, solved with scipy's NNLS) under the same charge as before. The 40-pair
   fit is now made passive at rms 3.6e-4 (through and receiver end 3.4e-4), with each of the three
   kernels above. (The 20-pair fit still costs 1.5e-3 in the through and receiver end, above its
   bound of 1e-3: a 1.05 overshoot there is more than the bound lets be bent away.)
2. A rung whose fit fails and has complex poles above the band is fitted once more, from its own
   poles with those moved into the band (restart_poles: the n of them to k / (n + 1) of the top
   frequency, damped 1 %). At 30 pairs the 122.5 GHz pair goes to 25 GHz and the relocation ends
   on a fit with its largest singular value 1.011 (at 101 GHz), which the enforcement brings to
   0.9999.

The bounds are the same (rms 2e-3, through and receiver end 1e-3, passive, 0.1 dB at 8 GHz, pulse
1 %).

## Results (commit 969c64a, this host, one thread)

`OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 build/venv/bin/python -m kascaderx.touchstone
tests/cases/channel_bench.s4p --out build/ts_run/fit`: 30 pairs (restarted), rms 2.683e-4, through
and receiver end 2.366e-4, largest singular value 0.9999, loss at 8 GHz 15.1487 dB against the
file's 15.1501 dB (-0.0014 dB), pulse (ngspice, the written subcircuit) 0.0327 % of its peak from
the file's, peak 110.997 mV, delay 509.816 ps. The same figures to the last digit printed but rms
(2.684e-4) with the Prescott and Sandybridge kernels, with numpy 2.2.6 and scipy 1.15.3, and with
those and scikit-rf 2.2.0 (the /tmp venv). CPU:
14.3 s (user and system) for the CLI; the refusal before took 29.4 s.

Inputs perturbed by 1e-10 (seeds 0 to 15, transient left out: convert(..., transient=False)):
16 of 16 pass, 14 at 30 pairs restarted (rms 2.7e-4), 2 at 30 pairs as fitted (rms 4.8e-4 and
8.8e-4, through and receiver end 4.7e-4 and 8.7e-4); those two, run with the transient as well,
pass it at 0.029 % and 0.047 % of the peak. The old code on the same 16: 12 pass.

`build/venv/bin/python -m pytest -q tests/test_touchstone.py tests/test_lane_channel.py`: 27 passed.

Not run: another CPU (an Intel host); the lane with a fitted channel; `make test` as a whole.
