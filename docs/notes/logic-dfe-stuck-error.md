# The logic bench's stuck error decision failed the calibration, not the DFE step

**Symptom.** The logic bench's first dfe_stuck case (the behavioural lane's error decision x
stuck at 1 at every call) ended failed at step cal naming xe, its trim at code 63 (+41.7 mV
left), not failed at step dfe by its time-out (`build/venv/bin/python benches/logic.py --dir
build/logic_d2` on the tree of commit 9c29230 with the DFE cases added; model).

**Cause.** The stand-in stuck the decision with cal high too, so xe's own calibration (which reads
xe's 16 decisions a word with its input shorted) saw ones at every code, stepped up to 63 and
flagged xe: right for a slicer whose latch is stuck, but not the case the bench means to hold,
a decision that is right in calibration and stuck in operation.

**Fix.** BehavLane's x_stuck now acts with cal low only: xe's input path from the front end open
or shorted beyond the calibration's short (the short sits at the slicer's input, after that
path), so that xe calibrates as any slicer and its decisions are stuck once data run. The case
is then caught where it is meant to be (same command, `--only dfe_stuck`, build/logic_d3): all
seven trims calibrated, the DFE step entered at word 1,560 and failed by its time-out after
4,096 words (dlev run to 63, h dithering at 0 and 1, the saturation flag set, the error slicer's
check on the zeros failing every block). A slicer stuck in calibration as well is the
calibration's case (cal_fail and its kin).
