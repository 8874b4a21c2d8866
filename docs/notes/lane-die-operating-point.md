# The die's lane did not find its operating point

**Symptom.** The lane's deck with every transistor's draw of die 1 (kascaderx/mismatch.py, an
`alter` a device before the transient; 1776 devices) stopped before its first time point at tt:
"Transient op failed, timestep too small" after dynamic gmin stepping, true gmin stepping and
source stepping had all failed. The same deck without the draws found its operating point by
dynamic gmin stepping in 28 s; with every draw scaled by 0.01 it needed source stepping (93 to
115 s). Design runs in build/me/ (not committed), 2026-12-20, each a 100 ps transient.

**Where.** The draws of one group of blocks at a time, the rest matched: the demultiplexers
(881 devices) 87 s, the front end and bias 89 s, the four slicers 110 s, each converged; rx_clocks
failed, and within it both the interpolator slices alone and the four clock buffers alone (16
devices) failed, while the div2 chain alone converged. The clock buffers' inputs sit near their
switching threshold at the operating point (the slices' outputs at the instant t = 0), a
high-gain point where a threshold draw of a few millivolts moves the solution far, and gmin
stepping cannot follow it there.

**Fix.** A die's transient starts from the matched lane's operating point on the same codes:
one `op` of the matched deck (every node printed, lane.matched_ic), its node voltages as `.ic`,
and `tran ... uic`. The draws then move each block to its own state within the lead-in (8 UI of
mid level and 64 settling bits before the compared window): at tt the die's run of 600 ps from
the matched state showed the slicer input's offset settled by 200 ps, and its clock running.
The matched operating point costs about 25 CPU s a lane.

## A die's codes where the matched operating point fails too

**Symptom.** In make dies on commit 5f674b8, die 3 at ff stopped before its transient: the
matched lane's operating point on die 3's trained codes (boost 2, slicer trims 49 12 15 29, front
end 33, interpolator 59) failed dynamic gmin stepping, true gmin stepping, source stepping and
the transient op ("trouble with node tx_p", every node NaN), after about 14 CPU minutes. The other
23 points found it on their own codes.

**Where.** The same matched deck with the four slicer trims at their zero code 32 and every other
code die 3's converged in 17 CPU s (a design run in /work, not committed). So the trims' far
codes (49 and 12 are 17 and 20 codes from zero) are what gmin and source stepping cannot follow
at ff; which slicer's was not split out.

**Fix.** lane.matched_ic now seeks the matched operating point on the die's own codes first and,
where that fails, again with the four slicer trims at their zero code (deck
lane_op_zero_trims.sp), every other code the die's; the transient runs on the die's own codes
from that state, and the trims' currents settle within the lead-in as the draws do. The lane
bench prints `lane_op_zero_trims` (1 where the fallback was taken). Tested with a stand-in
simulator (tests/test_lane_codes.py): the die's codes first, the fallback changing the four
trims and nothing else, both failing raising, no second identical run.

**Checks.** Design runs of the two points on the mended bench (2026-12-20, beside CI): die 3 at
ff (commit `cd19824`) took the fallback and ran its lane, 0 bit errors in 300, eye 238.5 mV /
0.928 UI; die 4 at ss (commit `47eeaa4`, after the sequencer's retry) took the fallback too (its
trims 18 34 30 49), 0 bit errors in 303, eye 230.9 mV / 0.856 UI. The failed first try costs
about 10 to 14 CPU minutes before the fallback starts.

