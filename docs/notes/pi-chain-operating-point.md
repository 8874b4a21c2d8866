# Interpolator chain: operating point at ss under the sign-off header

- Symptom: in the sign-off run (`.ci/run` on a clean clone), the interpolator's light run at ss
  failed in its second chain (codes 8 to 15, which starts at code 7): "Transient op failed,
  timestep too small; initial timepoint: trouble with node xck.xpid.cp". The benches `pi`,
  `model` and `lane` at ss all stopped on it (each runs the light run). The same light run passed
  in `make wire-sweep` and in standalone model runs at ss, which ran it as one chain from code 63
  (KASCADERX_JOBS=1), and the full `pi` bench's chains passed at every corner.
- Cause: the operating point of the clock chain (both interpolator slices, their clk_buf, the
  dividers, bias_gen) at code 7 and ss does not converge at the transient's first point with
  deck_head's current and voltage tolerances (abstol 1e-10 A, vntol 1e-5 V); the slicer branch of
  bias_gen had just changed (a replica with its gate at vdd, and a PMOS on branch 1's gate), which
  moves that operating point. Reproduced on the run's own deck in 21 s.
- Fix: the interpolator decks (kascaderx/pi_meas.py, `PI_OPTIONS`) set abstol 1e-12 and vntol
  1e-6 after deck_head. The failing deck then runs to its end (4718 points, 72 CPU s), and the
  first chain of the same run takes 67 CPU s against 70 with the old tolerances (the same
  machine, busy). Tried and not taken: itl1 5000, or gmin and source stepping of 50 steps (both
  still fail); rshunt 1e8 (converges, but adds a leak of ten times the one the flip-flops need).
