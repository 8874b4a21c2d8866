# Noise decks: KLU refuses `.noise`, and the operating point needs source stepping

**Symptom.** The front end's noise deck (the ac bench's deck of kascaderx/frontend_meas.py with
the transmitter's 50 Ohm a side through the AC coupling, and a `noise v(slc_p,slc_n) Vsp ...`
line) with `.option klu` printed "Noise simulation is not (yet) supported with 'option KLU'",
"doAnalyses: operation not supported" and "noise simulation(s) aborted", wrote no noise vectors,
and then failed on the missing `onoise_spectrum` (ngspice 45, build/noise/proto, tt).

**Cause.** ngspice 45's noise analysis runs only on its Sparse 1.3 solver; a deck that asks for
KLU (as the interpolator decks do, kascaderx/pi_meas.py PI_OPTIONS) gets no noise run at all.

**Fix.** Every noise deck writes `.option sparse` (kascaderx/noise_meas.py NOISE_OPTIONS; a test
checks that the front end's deck carries it and no `klu`). The reader fails on a missing or
garbled noise file, so a deck whose noise run was refused cannot pass as a zero.

**Seen on the way, not a failure.** With Sparse 1.3 and the front-end decks' `noopiter
gminsteps=0` (docs/notes/frontend-deck-pitfalls.md), the operating point's direct Newton attempt
does not converge and ngspice goes on to source stepping, which completes: the slicer net's common
mode is 0.501273 V at tt, boost code 0, as in the KLU trim deck's 0.501 V (the ctle bench), and
the noise deck checks that common mode on every run (0.3 to 0.65 V).

**A pitfall of the noise summary.** With a summary asked for (`noise ... pts_per_summary`),
ngspice 45 lists each OSDI (BSIM-CMG) device's total beside its parts (`_id`, `_1overf`, `_rs`,
`_rd`, `_igs`, ...), and that total is not the parts' power sum: at tt, boost code 1, the level
shifter's tail `n.xfe.xls.ntail_n` showed 151.9 mV against 4.55 mV from its parts, and the
devices' totals added to 347 mV against the run's onoise_total of 11.83 mV. The parts' power sum
over every device gives 11.833 mV, the run's total. Read a device's share from its parts only.
kascaderx/noise_meas.py takes no summary; it integrates onoise_spectrum itself.
