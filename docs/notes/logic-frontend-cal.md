# The front end's offset calibration in the logic: decision, reach and the tie

**What it is.** rtl/fe_cal.sv, started by train_seq's step 2 (FECAL) after the slicers' step:
cal low, tx_idle high (the far-end transmitter is to be idle, the pads' differential zero), the
front end's trim tfe stepped by the calibration rule of the specification's interfaces (zero code
32, decision high -> code + 1, stop at the first toggle, time-out when the code would leave 0..63
or after 64 steps). Its time-out fails training with failed step 2 (the front end) and sets
STATUS[15]; the code is TFE (0x14), with the override OVR[4] / OVR_TFE (0x13). It is a module of
its own because its input condition (cal low, the transmitter idle), its decision (both data
slicers' 32 decisions) and its settling (16 words after start) differ from offset_cal's.

**The decision is biased by one data slicer's residual, not by their mean.** The decision is the
majority of the data word's 32 decisions, 16 from de and 16 from do, and a tie (16) reads low, as
offset_cal reads a slicer. With the data zero and no noise each slicer gives 16 equal decisions,
so the word reads high only when the front end's offset is above both calibrated data slicers'
residual offsets: the rule toggles at the larger of the two, within one slicer step (1.4 mV in the
bench) of zero. With a front-end trim step of several mV this shifts the result by at most one
front-end code, and only where the offset lies between the two residuals. The logic bench
therefore does not accept "within one code of ideal" for the front end's code: it computes the
exact code the rule must find on the lane's own decisions (benches/logic.py, expected_fe_code,
from the slicers' offsets and the trims the logic trained) and requires that code, and then the
residual within one front-end step. tests/test_logic_fecal.py checks the tie reading low (a word
of 16 ones at a positive offset walks the code down to a time-out at 0).

**Reach.** The rule reaches a front-end offset from -(32 x step) (code 0) to +(31 x step)
(code 63) at the zero-trim code; at 6 mV a code (the bench's stated linear table, no measured
table being committed) that is -192 to +186 mV. Bench `logic` (RTL in Icarus around the
behavioural lane, model; `build/venv/bin/python benches/logic.py --dir build/h_logic/logic_final`, 0 failures of 6 cases):
+183 mV calibrates at code 63 (residual -3.0 mV, training done, 1,024 words with no wrong bit);
-200 mV times out at code 0 (residual -8.0 mV) and training fails at step 2 with no slicer
flagged. The specification's section 8 gives the front end's raw offset up to 196 mV at ff
(bench ctle, schematic, boost code 0): the front end's trim step sets whether that is inside.

**Layout.** With fe_cal, its register and the seven new outputs (tfe_0..tfe_5, tx_idle),
`build/venv/bin/python flow/flow.py --work build/h_logic/flow` (stock ORFS asap7 flow, four
threads; layout, OpenROAD timer with 5 % derate): 0 route violations; setup / hold slack
0.1086 / 0.0496 ns at the slow library and 0.1800 / 0.0201 ns at the fast one; 544 registers,
4,394 cells, 564 um2 of cells. The outputs take the other codes' constraints
(flow/rx_logic.sdc: all outputs at half the word period, tfe_* loaded as the codes, tx_idle as the
word).

**Failures met.** None in the design. One test of the first draft counted the update at start,
which the test's own monitor starts after (the count is one a step); the test was corrected.
