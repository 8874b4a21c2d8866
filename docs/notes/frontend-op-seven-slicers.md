# Front end decks: the operating point with seven slicers

**Symptom.** The first bench lane run at tt with the DFE mode's devices (`make sim BENCH=lane
CORNER=tt` on commit 07d992e) stopped in the die's model runs: the front end's ac deck at boost
code 2 (kascaderx/pulse.py write_frontend_ac_deck) failed its operating point, "Transient op
failed, timestep too small ... trouble with node xbias.pg"; codes 0 and 1 had converged.

**Cause.** The front-end decks carry the lane's load on the slicer net, now seven slicers (the
DFE mode's ne, no, xe beside the first mode's four) and dfe_bias's mirror from ib_slc into
ib_dfe. They start their operating point with `.option noopiter gminsteps=0` (source stepping
alone, chosen when four slicers' bistable latches made gmin stepping pass through singular
matrices: kascaderx/frontend_meas.py OP_OPTIONS). With the added latches and the mirror, source
stepping alone did not reach the solution on that deck. The same deck with `.option noopiter`
(gmin stepping allowed) and with no start option at all both converged (ngspice on the failed
deck, by hand).

**Fix.** frontend_meas.run_deck runs every front-end deck (the offset, trim and ac decks) and,
where the operating point fails and the deck holds OP_OPTIONS, writes it again with
`.option noopiter` in that line's place (NAME_gmin.sp, the same output files) and runs it once
more; any other failure raises as before. Tests: tests/test_frontend_meas.py.
