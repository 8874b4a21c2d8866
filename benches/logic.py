"""Bench `logic`: the self-checking bench of kascaderx's logic. The real RTL (rtl/*.sv) runs in
Icarus 13 under cocotb 2.1 with its calibration and CDR loops closed around the behavioural lane
(kascaderx/behav_lane.py) through kascaderx/train.py, one simulator run a case.

The lane: the pulse response tests/cases/pulse_tt.csv (schematic, ngspice, tt, boost code 1, the
code the link model picks at tt in the sign-off results (lane.code_boost); made by
kascaderx/pulse.py on commit f620813, its first line the command), ideal interpolator tables (125/64 ps a code; the edge clock 31.25 ps
after the data clock), aperture 5 ps, random jitter 0.3 ps rms and device noise of NOISE_MV =
5.85 mV rms at every slicer decision, one Gaussian draw a decision (a stated figure, not read from
a run of this bench: the link model's device noise at the slicer input, lane.model_noise_mv_rms,
is 5.22 / 4.42 / 5.85 mV at tt / ss / ff for die 1, schematic, in the two-core sign-off run of
commit 7994da6, and bench model's matched model gives 4.42 mV at ss; the cases take the largest,
and the cases edge_off_ss and edge_off_ff take NOISE_LOW_MV = 4.42 mV and 5.85 mV) from a fixed
seed a case, trim step 1.4 mV (the specification's limit is 1.5 mV), each slicer's offset as the case
states, and the front end's output offset at the slicer input as a linear table of FE_STEP_MV =
6 mV a code
(a stated figure: cells/fe_trim.sp states no measured step of its final sizing yet; an earlier
sizing's largest steps were 5.4 / 6.9 mV at tt / ff, schematic, bench ctle), each case's offset
at the zero-trim code 32 as it states. With that step the rule reaches offsets from -192 mV
(code 0) to +186 mV (code 63) at code 32.

Cases (offsets: slicers de, do, ee, eo; then the front end's at code 32):
  ppm_0       0 ppm,    front end +40 mV
  ppm_p300    +300 ppm, front end -75 mV
  ppm_m300    -300 ppm, front end +117 mV
  pi_tt_p300, pi_tt_m300, pi_ss_p300, pi_ss_m300, pi_ff_p300, pi_ff_m300
              +300 and -300 ppm on the interpolators as built: in place of the ideal tables,
              each corner's four measured 64-code tables (tests/cases/pi_tables_CORNER.csv:
              schematic, matched, bench pi's next-stage load, every code measured on ckd, ckd_b,
              cke and cke_b: tests/cases/write_pi_tables.py; the data nets' step 2.896 / 2.495 /
              3.748 ps and INL 2.044 / 1.525 / 3.245 ps at tt / ss / ff), the edge clock's skew
              trim as SKEW_TRIM_PS, the bench's tt pulse, noise and jitter; the checks of the
              ppm cases. Their failed checks are counted apart (pi_table_failures)
  ppm_slip    -300 ppm with the sampling aperture at -20 ps (before the clock's edge), ideal
              tables: the acquisition in which the first lock indicator, the votes' sum alone,
              passed while the phase still slipped (docs/notes/logic-cdr-lock-indicator.md)
  cal_fail    0 ppm, slicer ee at -58 mV, beyond the trim's reach (code 32 + 41.4 is past 63);
              front end -20 mV (its step is never reached)
  cal_fail_low  0 ppm, slicer do at +58 mV, beyond the trim's reach downward (code 32 - 41.4 is
              below 0): its calibration fails at code 0
  cal_fail_two  0 ppm, slicers de at -60 mV (fails at code 63) and eo at +60 mV (fails at code 0)
              at once: both flagged in the fail mask, the sequencer naming the first (de)
  skew_early  0 ppm, front end -15 mV, cke_b SKEW_PS = 2.5 ps early against cke + 62.5 ps
              (BehavLane's cke_b_phase_ps, the ideal table + 62.5 - 2.5 ps) and the edge clock's
              skew trim as the stated table SKEW_TRIM_PS (0.43 to 0.60 ps a code, not linear,
              entry 8 zero; a measured-like table: the trim's measured one comes from
              kascaderx/skew_meas.py): the skew step must leave tsk at a code whose residual
              skew (SKEW_PS against the table's entry) is within the table's largest step
  skew_late   the same with cke_b 2.5 ps late (front end +55 mV): the trim steps down
  skew_beyond cke_b SKEW_BEYOND_PS = 5 ps early, beyond the trim's reach (its table's top entry
              is 3.67 ps): the skew step's rule leaves the range at code 15, the time-out flag
              (TRAIN[3]) is set and training goes on to done at code 15 (rtl/skew_cal.sv: a
              time-out does not fail training)
  skew_ovr    cke_b 2.5 ps early, the trim's register override (OVR_TSK, OVR[5]) at code
              SKEW_OVR_CODE = 3, far from the code training would find: the code at the pins
              stays 3 at every word, the sequencer passes over the skew step (no time-out flag,
              the trained code still the reset code 8), and training comes to done
  edge_off_ss, edge_off_ff  0 ppm, both edge slicers EDGE_OFF_MV = +4 mV off in operation (an
              offset their calibration with cal high does not see: BehavLane's
              uncal_offsets_mv), at NOISE_LOW_MV = 4.42 mV and at NOISE_MV = 5.85 mV rms; the
              front end's offset at code 32 chosen so that the rule's last reading falls where
              the data slicers' probability of a one is near 0.28 and the edge slicers' far
              lower, where the idle check before this one (edge decisions taken as likely to be
              ones as the data's) found an idle line live (with it, edge_off_ss stopped with
              not_idle and edge_off_ff passed by its draws; --idle-mc counts the rate over a
              seeded set of calibrations); the front end's calibration must not stop with
              not_idle, and training must come to done
  fe_reach    0 ppm, front end +183 mV, near the trim's reach: the rule stops at code 63
  fe_beyond   0 ppm, front end -200 mV, beyond it: at code 0 the decision is still low
  fe_live     0 ppm, front end +30 mV, and the far-end transmitter does not go idle when the
              logic asks (BehavLane's idle_ignored): the line carries the PRBS during the front
              end's calibration, which must stop with the not-idle reason (TRAIN[2])
  edge_lock   0 ppm, front end -45 mV, the interpolator code held by the register override
              (OVR_PI) at EDGE_CODE, the ideal table's code whose data sampling instant lies
              nearest the data's edge (edge_phase_ui): a phase parked on the data's edge. The
              lock indicator must never read lock (STATUS[12] low at every word), and the CDR
              step must end in its time-out
  hangup      0 ppm, front end +25 mV, both interpolator tables delayed so that code 0 (the
              code the CDR starts from) samples the data HANGUP_UI = 0.02 UI before the data's
              edge (edge_phase_ui: the median instant at which the lane's own transitions cross
              the mid level), the bang-bang loop's unstable equilibrium, and code 63 moved so
              that the step from 63 to 0 goes HANGUP_WRAP_PS = 6.5 ps backwards (as the
              interpolator table of the lane of die 4 at ss does there: -6.5 ps), which puts
              code 63 just past the edge. The loop then stays at codes 0 / 63 with its lock
              votes balanced (with the ideal tables alone it leaves the edge by itself); the
              lock indicator, which also asks for data passing the PRBS7 self-check, must not
              pass there, and the sequencer's retry (train_seq: the code kicked by 16, half a
              UI, and the CDR step run again, taken from the CDR step on a parked window or
              from a failed PRBS step) must bring training to done
The DFE mode (specification, section 11; rtl/dfe_lms.sv), each with the DFE's three slicers ne,
no, xe in the lane (offsets as the case states, dfe_offsets_mv), the threshold DAC's tables a
stated 1.44 to 1.47 mV a code (H_TABLES_MV: not measured; the interface's target), and the
training of the DFE mode (train(..., dfe=True): DFE_CTRL[0]) unless it says otherwise:
  dfe_long    the long channel's stand-in, tests/cases/pulse_dfe_long.csv (a construction from
              the tt pulse, model: tests/cases/write_pulse_dfe.py; p0 107.0 mV, p1 50.9 mV full
              swing at the peak): from h = 0 the loop must bring H(h) (de's table) within
              H1_TOL_PCT = 20 % of p1 / 2 at the trained phase (the CDR's mean sampling phase over
              the last 512 words) and keep it there from update DFE_CONVERGE_UPDATES = 64 or
              sooner (an update a DFE_BLOCK_LEN = 21-word block), without the saturation flag
  dfe_chan    the long bench channel's own pulse, tests/cases/pulse_long_tt.csv (schematic,
              tt, boost code 2, benches/fixtures/channel_long.sp: tests/cases/write_pulse_long.py;
              p0 138.6 mV, p1 28.3 mV at the peak): the checks of dfe_long but the bound on the
              update: its p1 / 2 is 9.5 codes, so the loop's dither of a code (10 %) takes h in
              and out of 20 % until the freeze's mean (rtl/dfe_lms.sv): the update from which it
              stays within is printed, and the frozen h must lie within 20 %
  dfe_bench   the bench channel's pulse (PULSE, p1 / 2 about 0.5 mV): h stays within 2 codes of
              0; the level of a one (165 mV at the slicer) lies above the error slicer's range, so
              dlev pins at 63 with the saturation flag set, and training goes on to done
  dfe_beyond  tests/cases/pulse_dfe_beyond.csv (p1 / 2 = 96.9 mV at the peak, beyond the
              DAC's 91 mV): the loop's codes saturate (dlev 63, the flag set: TRAIN[6]) and
              training goes on to done, its data checked as in every case (rtl/dfe_lms.sv: the
              step passes with the flag, the PRBS step judges the data)
  dfe_stuck   the long stand-in with the error decision stuck at 1 in operation (BehavLane's
              x_stuck, with cal low): the DFE step never settles and training fails at step dfe
              by its time-out (DFE_TIMEOUT words from the step's entry, TRAIN[5])
  dfe_off     the bench channel's pulse, the DFE's devices in the lane, the first mode's
              training (no DFE_CTRL write): dfe_en never high, h and lv 0 and the trims of ne, no,
              xe 32 at every word, and every first-mode check of the cases that train
Checks of each DFE case that trains (dfe_long, dfe_bench, dfe_beyond): every check of the
first mode's trained cases below (the four first slicers, the front end, the CDR, the skew step,
the words after training with no wrong bit, no code off its loop's update: for h and lv
dfe_lms's update, for the trims of ne, no and xe offset_cal's, for dfe_en offset_cal's or
dfe_lms's update, the sequencer's step or its kick), and the trims of ne, no and xe within
TRIM_TOL_MV; the DFE step entered once; dfe_en high from then to the end; h and lv at the pins
those of the H register. dfe_stuck: training failed at dfe by its time-out, the DFE step
DFE_TIMEOUT words long, the seven trims within TRIM_TOL_MV, no code off its loop's update.
Checks of each case that trains (ppm_*, pi_*, fe_reach, edge_off_*, hangup, skew_*): training done; each slicer's residual
offset at its trained code within TRIM_TOL_MV = 5 mV of 0 (with the noise the rule's stop
wanders: the Monte Carlo of the rule, rule_noise_mc, gave at most 4.1 mV over 40,000 slicers at
12.5 mV rms, 16 words a decision and a 1.5 mV step, commit 2334826; docs/notes/logic-cal-noise.md); the front
end's code one that the calibration rule can find on the lane's own decisions (fe_outcomes: the
majority over VOTE_WORDS words of the two data slicers' decisions at their trained codes, the
data zero, each decision's probability from the noise; a reading within FE_Z = 6 standard
deviations of the tie may go either way) and its residual offset within 10 mV of 0 (the
specification's limit for the trimmed front end); the transmitter idled (the logic's tx_idle) during that step
only; the CDR step passed by its lock indicator within the sequencer's time-out; after done,
CHECK_WORDS words each equal to 32 consecutive bits that the lane sent, none lost or repeated,
with no wrong bit; the logic's own PRBS checker counts no wrong bit over at least as many words;
no interpolator code or trim moved other than at its own loop's update (or, for the
interpolator code, at the retry's kick; tsk at skew_cal's); the skew step (entered once after
each CDR step that passed, unless overridden) ended within its rule's bound, SKEW_BOUND_WORDS;
the CDR's updates CDR_UPDATE_WORDS words apart within
each acquisition; and, in each case under a frequency offset (ppm_p300, ppm_m300, ppm_slip,
pi_*), the CDR step's lock indicator passed no earlier than the data sampling phase settled
(phase_settle below: within 0.125 UI of its mean over the last 512 words from then on), which
is what the indicator is for. The ppm_*, pi_*, fe_reach and edge_off_* cases train at the first pass: no retry (the CDR step
entered once, no kick). hangup: the retry was taken once (train_seq's retried set, the CDR step
entered twice, one kick that moved the code by +16 modulo 64) and the second CDR step passed by
its lock indicator within the time-out.
Checks of cal_fail, cal_fail_low and cal_fail_two: training failed at step cal, naming the
first flagged slicer (ee; do; de), the fail mask holding the slicers beyond reach and no other;
each of those at the code where its rule left the range (63 upward, 0 downward); the other trims
within TRIM_TOL_MV; the front end's step never ran (no tx_idle, code 32); no code moved other
than at its loop's update.
Checks of fe_beyond: training failed at step fecal (the front end), with the front end's own
time-out flag set, the not-idle flag clear and no slicer flagged; every slicer trim within
TRIM_TOL_MV; the front end's code where the rule can stop (fe_outcomes); no code moved other
than at its loop's update.
Checks of fe_live: training failed at step fecal with the not-idle flag (TRAIN[2]) set and the
time-out flag clear, no slicer flagged, every slicer trim within TRIM_TOL_MV. (The code where it
stopped is printed: the reading that finds the line live need not be the first. With the data
clock on the data's edge, as at code 0 with this lane's ideal tables, the decisions are the
crossings', and an offset of some 20 mV or more at the slicers biases them to one level: fewer
than 3/8 of a slicer's neighbouring decisions then differ, until the rule's steps bring the
offset down.)
Checks of edge_lock: STATUS never showed the CDR's lock indicator set, and training failed at
step cdr (the time-out); every slicer trim within TRIM_TOL_MV; no trim moved other than at its
loop's update (the interpolator code is the override's).

Activity record: the ppm_0 case writes ppm_0.vcd into the work folder, a VCD of rx_logic's
top-level nets (its ports among them) from reset on, with the marker act_q high over the
activity window: ACTIVITY_WORDS word periods from the word clock edge after the first word
compared after done (benches/logic_tb/tb_rx_logic.sv). The flow (flow/flow.py --activity) replays
its inputs on the routed netlist for the power with that activity. The case fails a check when
the window did not close within the run.

Prints one line a failed check, then failures (the failed checks of every case but pi_*),
pi_table_failures (those of the pi_* cases), cases, words_checked, skew_words_0 (the words the
skew step adds to ppm_0's training: the step's length, from the CDR step's pass to the PRBS
step) and skew_words_max (the longest skew step of any case), for dfe_long (and dfe_chan, under
the tag chan) dfe_h1_error_pct_long (abs(H(h) - p1 / 2) / (p1 / 2) x 100), dfe_updates_long (the
update from which h stays within H1_TOL_PCT) and dfe_step_words_long (the DFE step's words), and for each ppm_* and pi_* case the
time from the CDR step's start to the lock indicator's pass (cdr_lock_us_*), the time after which
the data sampling phase stays within 0.125 UI of its mean over the last 512 words
(phase_settle_us_*) and its largest distance from that mean over those words (phase_dither_ui_*,
jitter included), then cpu_s (the bench's CPU time with its simulator runs). Exits non-zero when the
bench itself cannot run (no simulator, no lane, no pulse, a build that fails).

    build/venv/bin/python benches/logic.py [--dir FOLDER] [--only CASE] [--skew-stats]
--skew-stats prints the skew step's vote statistics on the behavioural lane instead (skew_stats:
eo's votes less ee's a word, their mean and spread, at residual skews of -1 to +1 ps).
Work folder: $SIGNOFF_DIR under signoff, else build/logic/bench."""
import argparse
import os
import resource
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic_tb")]

from kascaderx import model_logic, runenv, train  # noqa: E402
# the rules and the model's side of the checks (kascaderx/cal_rules.py, model_logic.py)
from kascaderx.cal_rules import idle_counts, idle_live, skew_votes  # noqa: E402,F401
from kascaderx.model_logic import (edge_phase_ui, fe_rule, idle_live_before,  # noqa: E402,F401
                                   skew_tables)
from kascaderx.behav_lane import linear_fe_table  # noqa: E402

PULSE = ROOT / "tests" / "cases" / "pulse_tt.csv"
# the interpolators' own phase tables at each corner (schematic, bench pi's next-stage load, all
# 64 codes on the four clock nets): tests/cases/write_pi_tables.py
PI_TABLES = {c: ROOT / "tests" / "cases" / f"pi_tables_{c}.csv" for c in ("tt", "ss", "ff")}
PI_TABLE_HEADER = "code,ckd_ps,ckd_b_ps,cke_ps,cke_b_ps"
# the DFE mode's pulses: constructions from PULSE (model), tests/cases/write_pulse_dfe.py
PULSE_DFE = {"long": ROOT / "tests" / "cases" / "pulse_dfe_long.csv",
             "beyond": ROOT / "tests" / "cases" / "pulse_dfe_beyond.csv",
             # the long bench channel's own pulse (schematic, tt, boost code 2):
             # tests/cases/write_pulse_long.py
             "chan": ROOT / "tests" / "cases" / "pulse_long_tt.csv"}
# The threshold DAC's tables (mV a code, signed as each slicer's wiring: de, do, xe up, ne, no
# down), stated figures, not measured: the interface's target of about 1.5 mV a code and at
# least 90 mV at code 63, with unequal slopes among the five slicers (1.44 to 1.47 mV a code,
# 90.7 to 92.6 mV at code 63) so that a loop that took one slicer's table for another's shows
H_STEP_MV = {"de": 1.45, "do": 1.47, "ne": -1.44, "no": -1.46, "xe": 1.45}
H_TABLES_MV = {s: [round(c * st, 4) for c in range(64)] for s, st in H_STEP_MV.items()}
H1_TOL_PCT = 20.0             # the trained h against half the first post-cursor (dfe_long)
DFE = train.read_dfe_defaults()
DFE_BLOCK_LEN = DFE["DFE_WAIT_WORDS"] + DFE["DFE_BLOCK_WORDS"] + 1     # words an update
DFE_CONVERGE_UPDATES = 64     # dfe_long: h within H1_TOL_PCT of p1 / 2 from this update on
DFE_MAX_WORDS = 14000
NOISE_MV = 5.85               # device noise at the slicer input, rms (lane.model_noise_mv_rms at
                              # ff, the largest of the three corners: see the docstring)
NOISE_LOW_MV = 4.42           # the smallest (ss)
NOISE_CORNERS_MV = {"tt": 5.22, "ss": 4.42, "ff": 5.85}   # the same run's three figures
EDGE_OFF_MV = 4.0             # edge_off_*: both edge slicers this far off in operation
VOTE_WORDS = train.read_vote_words()   # offset_cal's and fe_cal's: words a decision
TRIM_TOL_MV = 5.0             # a slicer's residual offset after calibration with the noise
FE_LIMIT_MV = 10.0            # the specification's limit for the trimmed front end
FE_Z = 6.0                    # a front-end reading this near its tie (in its sd) may go either way
TRIM_STEP_MV = 1.4
FE_STEP_MV = 6.0
APERTURE_PS = 5.0
RJ_PS = 0.3
CHECK_WORDS = 1024
ACTIVITY_CASE = "ppm_0"       # the trained case whose activity the flow's power takes
ACTIVITY_WORDS = 1024         # its window, in word periods (2.048 us)
MAX_WORDS = 8000
CDR_TIMEOUT_WORDS = 2048      # train_seq's CDR_TIMEOUT
WORD_US = 2e-3
SLICERS = train.SLICERS
KICK_CODES = 16               # cdr_filter's KICK_CODES: half a UI
HANGUP_UI = 0.02              # hangup: code 0 this far before the data's edge
HANGUP_WRAP_PS = 6.5          # hangup: the interpolator's step from code 63 to 0, backwards
# The edge clock's skew trim: a stated, measured-like table (cke_b's delay at each code less at
# code 8, ps), built from unequal steps of 0.43 to 0.60 ps
SKEW_STEPS_PS = [0.44, 0.52, 0.47, 0.58, 0.49, 0.55, 0.43, 0.51, 0.56, 0.46, 0.53, 0.60, 0.45,
                 0.50, 0.57]
SKEW_TRIM_PS = [round(sum(SKEW_STEPS_PS[:c]) - sum(SKEW_STEPS_PS[:8]), 4) for c in range(16)]
SKEW_PS = 2.5                 # skew_early / skew_late: cke_b this far off cke + 62.5 ps
SKEW_BEYOND_PS = 5.0          # skew_beyond: cke_b this far early, beyond the trim's reach
SKEW_OVR_CODE = 3             # skew_ovr: the override's code
SKEW = train.read_skew_defaults()
# the skew step's bound: 9 readings (the rule from code 8) of WAIT + VOTE + 1 words each, and
# the step's first clock
SKEW_BOUND_WORDS = 9 * (SKEW["SKEW_WAIT_WORDS"] + SKEW["SKEW_VOTE_WORDS"] + 1) + 2

CASES = [
    {"name": "ppm_0", "ppm": 0.0, "offsets_mv": [9.0, -6.5, 3.2, -12.7], "fe_mv": 40.0,
     "seed": 11},
    {"name": "ppm_p300", "ppm": 300.0, "offsets_mv": [-4.1, 11.3, -8.8, 2.5], "fe_mv": -75.0,
     "seed": 12},
    {"name": "ppm_m300", "ppm": -300.0, "offsets_mv": [14.6, -2.2, 6.9, -10.4], "fe_mv": 117.0,
     "seed": 13},
    # +-300 ppm on the interpolators as built: each corner's four measured 64-code tables
    # (PI_TABLES), the bench's tt pulse, noise and jitter; the checks of ppm_p300 and ppm_m300
    {"name": "pi_tt_p300", "ppm": 300.0, "offsets_mv": [7.2, -3.9, -10.6, 5.8], "fe_mv": -48.0,
     "seed": 41, "pi": "tt"},
    {"name": "pi_tt_m300", "ppm": -300.0, "offsets_mv": [-11.8, 6.4, 2.1, -7.5], "fe_mv": 66.0,
     "seed": 42, "pi": "tt"},
    {"name": "pi_ss_p300", "ppm": 300.0, "offsets_mv": [3.6, 9.7, -5.2, -1.4], "fe_mv": 22.0,
     "seed": 43, "pi": "ss"},
    {"name": "pi_ss_m300", "ppm": -300.0, "offsets_mv": [-6.3, -12.1, 8.5, 4.0], "fe_mv": -91.0,
     "seed": 44, "pi": "ss"},
    {"name": "pi_ff_p300", "ppm": 300.0, "offsets_mv": [10.9, 1.7, -3.3, -8.6], "fe_mv": 104.0,
     "seed": 45, "pi": "ff"},
    {"name": "pi_ff_m300", "ppm": -300.0, "offsets_mv": [-2.8, -7.9, 11.4, 6.7], "fe_mv": -33.0,
     "seed": 46, "pi": "ff"},
    # a cycle slip at the start of an acquisition: -300 ppm with the sampling aperture 20 ps
    # before the clock's edge, where the first lock indicator (the votes' sum alone) passed while
    # the phase still slipped (docs/notes/logic-cdr-lock-indicator.md); ideal tables
    {"name": "ppm_slip", "ppm": -300.0, "offsets_mv": [5.3, -8.7, 1.6, 9.9], "fe_mv": -62.0,
     "seed": 47, "aperture_ps": -20.0},
    {"name": "cal_fail", "ppm": 0.0, "offsets_mv": [5.0, -3.0, -58.0, 7.5], "fe_mv": -20.0,
     "seed": 14, "fails": "ee"},
    {"name": "cal_fail_low", "ppm": 0.0, "offsets_mv": [-4.3, 58.0, 6.6, -2.8], "fe_mv": 35.0,
     "seed": 20, "fails": "do"},
    {"name": "cal_fail_two", "ppm": 0.0, "offsets_mv": [-60.0, 3.9, -7.1, 60.0], "fe_mv": -30.0,
     "seed": 21, "fails": "de,eo"},
    {"name": "fe_reach", "ppm": 0.0, "offsets_mv": [-7.7, 4.4, 10.1, -1.9], "fe_mv": 183.0,
     "seed": 15},
    {"name": "fe_beyond", "ppm": 0.0, "offsets_mv": [3.3, 8.1, -5.6, -9.2], "fe_mv": -200.0,
     "seed": 16, "fails": "fe"},
    {"name": "fe_live", "ppm": 0.0, "offsets_mv": [6.2, -4.8, 2.9, 11.6], "fe_mv": 30.0,
     "seed": 18, "fails": "fe_live"},
    {"name": "edge_lock", "ppm": 0.0, "offsets_mv": [-3.6, 7.4, -1.2, 5.3], "fe_mv": -45.0,
     "seed": 19, "fails": "edge"},
    {"name": "hangup", "ppm": 0.0, "offsets_mv": [-2.4, 6.1, -9.5, 4.7], "fe_mv": 25.0,
     "seed": 17, "hangup": True},
    {"name": "skew_early", "ppm": 0.0, "offsets_mv": [4.4, -8.2, 6.3, -3.1], "fe_mv": -15.0,
     "seed": 24, "skew_ps": -SKEW_PS},
    {"name": "skew_late", "ppm": 0.0, "offsets_mv": [-5.9, 2.6, -4.0, 8.8], "fe_mv": 55.0,
     "seed": 25, "skew_ps": SKEW_PS},
    {"name": "skew_beyond", "ppm": 0.0, "offsets_mv": [7.1, 1.8, -6.6, -2.3], "fe_mv": -60.0,
     "seed": 26, "skew_ps": -SKEW_BEYOND_PS},
    {"name": "skew_ovr", "ppm": 0.0, "offsets_mv": [-1.5, -7.3, 5.2, 3.4], "fe_mv": 10.0,
     "seed": 27, "skew_ps": -SKEW_PS, "ovr_tsk": SKEW_OVR_CODE},
    # the rule steps up from code 32 to its toggle at code 37, where the front end's offset is
    # about -2.6 mV (-3.4 mV) at the data slicers: a probability of a one near 0.28 at 4.42 mV
    # (5.85 mV) rms, the edge slicers' near 0.07, 4 mV higher
    {"name": "edge_off_ss", "ppm": 0.0, "offsets_mv": [2.7, -5.3, 8.4, -6.1], "fe_mv": 27.4,
     "seed": 22, "noise_mv": NOISE_LOW_MV, "uncal_mv": [0.0, 0.0, EDGE_OFF_MV, EDGE_OFF_MV]},
    {"name": "edge_off_ff", "ppm": 0.0, "offsets_mv": [-6.8, 3.5, -2.2, 9.7], "fe_mv": 26.6,
     "seed": 23, "noise_mv": NOISE_MV, "uncal_mv": [0.0, 0.0, EDGE_OFF_MV, EDGE_OFF_MV]},
    # the DFE mode (rtl/dfe_lms.sv): "dfe" names the check, "pulse" the lane's pulse response,
    # dfe_offsets_mv the offsets of ne, no, xe
    {"name": "dfe_long", "ppm": 0.0, "offsets_mv": [6.1, -9.4, 3.7, -4.5], "fe_mv": 35.0,
     "seed": 31, "pulse": "long", "dfe": "long", "dfe_offsets_mv": [-7.3, 10.2, 5.6]},
    {"name": "dfe_chan", "ppm": 0.0, "offsets_mv": [-8.6, 2.4, 7.9, -3.3], "fe_mv": -55.0,
     "seed": 36, "pulse": "chan", "dfe": "long", "dfe_offsets_mv": [4.2, -6.8, -9.5],
     "converge_bound": None},
    {"name": "dfe_bench", "ppm": 0.0, "offsets_mv": [-3.2, 5.5, -8.1, 2.0], "fe_mv": -25.0,
     "seed": 32, "pulse": "bench", "dfe": "bench", "dfe_offsets_mv": [8.8, -4.6, -11.9]},
    {"name": "dfe_beyond", "ppm": 0.0, "offsets_mv": [4.9, 1.3, -6.2, 7.7], "fe_mv": 15.0,
     "seed": 33, "pulse": "beyond", "dfe": "beyond", "dfe_offsets_mv": [-2.5, 6.7, 9.1]},
    {"name": "dfe_stuck", "ppm": 0.0, "offsets_mv": [-5.1, 8.3, 2.2, -6.6], "fe_mv": -40.0,
     "seed": 34, "pulse": "long", "dfe": "stuck", "dfe_offsets_mv": [3.4, -8.9, -1.7]},
    {"name": "dfe_off", "ppm": 0.0, "offsets_mv": [7.4, -2.9, -5.5, 1.1], "fe_mv": 20.0,
     "seed": 35, "pulse": "bench", "dfe": "off", "dfe_offsets_mv": [12.5, -13.0, 9.9]},
]


def hangup_tables(t_s, v, ckd, cke):
    """The interpolator tables of the hangup case: ckd and cke delayed alike (the edge clock
    stays 31.25 ps after the data clock) so that code 0's data sampling instant is HANGUP_UI
    before the data's edge. Returns (ckd, cke, code 0's phase in UI from the peak, the edge's)."""
    from kascaderx.behav_lane import BehavLane, T_CK0_PS

    def code0_phase(lane):       # d[0]'s nominal instant at code 0, in UI from the peak
        return (T_CK0_PS + lane.data_phase_ps(0) + lane.aperture_ps - lane.t_peak_ps) / lane.ui
    probe = BehavLane(t_s, v, ckd, cke, APERTURE_PS)
    edge = edge_phase_ui(probe)
    p0 = code0_phase(probe)
    shift = ((edge - HANGUP_UI - p0) * probe.ui) % 125.0
    ckd2 = [(c + shift) % 125.0 for c in ckd]
    cke2 = [(c + shift) % 125.0 for c in cke]
    # code 63 moved so that the step from it to code 0 is HANGUP_WRAP_PS backwards
    ckd2[63] = (ckd2[0] + HANGUP_WRAP_PS) % 125.0
    cke2[63] = (cke2[0] + HANGUP_WRAP_PS) % 125.0
    p = code0_phase(BehavLane(t_s, v, ckd2, cke2, APERTURE_PS))
    return ckd2, cke2, float((p + 0.5) % 1.0 - 0.5), edge


def edge_code(t_s, v, ckd, cke):
    """The code of the tables (ckd, cke) whose data sampling instant lies nearest the data's edge
    (edge_phase_ui), and its distance from the edge in UI."""
    from kascaderx.behav_lane import BehavLane, T_CK0_PS
    lane = BehavLane(t_s, v, ckd, cke, APERTURE_PS)
    edge = edge_phase_ui(lane)
    dist = []
    for c in range(64):
        p = (T_CK0_PS + lane.data_phase_ps(c) + lane.aperture_ps - lane.t_peak_ps) / lane.ui
        dist.append(abs((p - edge + 0.5) % 1.0 - 0.5))
    c = int(np.argmin(dist))
    return c, float(dist[c])


def read_pi_tables(path):
    """The four clock nets' 64-code phase tables (ps) of a tests/cases/pi_tables_*.csv file, as
    {"ckd": [...], "ckd_b": [...], "cke": [...], "cke_b": [...]}; a missing or unreadable file, a
    header other than PI_TABLE_HEADER, a code out of order, a value that is not finite or outside
    0..125 ps raise runenv.SetupError (one line)."""
    path = Path(path)
    try:
        with open(path) as f:
            lines = [ln.strip() for ln in f if ln.strip() and not ln.startswith("#")]
    except OSError as exc:
        raise runenv.SetupError(f"{path}: the interpolator tables cannot be read "
                                f"({exc.strerror or exc})") from exc
    if not lines or lines[0] != PI_TABLE_HEADER:
        raise runenv.SetupError(f"{path}: header '{PI_TABLE_HEADER}' missing")
    try:
        data = np.array([[float(x) for x in ln.split(",")] for ln in lines[1:]])
    except ValueError as exc:
        raise runenv.SetupError(f"{path}: not five columns of numbers ({exc})") from exc
    if data.shape != (64, 5) or not np.array_equal(data[:, 0], np.arange(64)) \
            or not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0) \
            or np.any(data[:, 1:] >= 125.0):
        raise runenv.SetupError(f"{path}: need codes 0..63 in order, each with four finite "
                                f"phases in 0..125 ps")
    return {net: [float(x) for x in data[:, k + 1]]
            for k, net in enumerate(("ckd", "ckd_b", "cke", "cke_b"))}


def fe_table(case):
    return linear_fe_table(case["fe_mv"], FE_STEP_MV)


def operating_offsets(case):
    """The case's slicer offsets with cal low: its offsets plus those its calibration does not see."""
    return [o + u for o, u in zip(case["offsets_mv"], case.get("uncal_mv", [0.0] * 4))]


def expected_fe_code(table, offsets_mv, trims, step_mv=TRIM_STEP_MV):
    """The front end's code without noise (kascaderx/model_logic.py) at this bench's trim step."""
    return model_logic.expected_fe_code(table, offsets_mv, trims, step_mv)


def fe_outcomes(table, offsets_mv, trims, noise_mv=NOISE_MV, words=VOTE_WORDS, z=FE_Z,
                step_mv=TRIM_STEP_MV):
    """The front end's outcomes with noise (kascaderx/model_logic.py) at this bench's noise, words
    a decision, FE_Z and trim step."""
    return model_logic.fe_outcomes(table, offsets_mv, trims, noise_mv, words, z, step_mv)


def rule_noise_mc(dies=2000, noise_mv=NOISE_MV, words=VOTE_WORDS, slicer_step_mv=1.5,
                  fe_step_mv=6.9, seed=1, cal_noise_mv=None):
    """The Monte Carlo of the calibration rules with noise (kascaderx/model_logic.py) at this
    bench's noise and words a decision."""
    return model_logic.rule_noise_mc(dies, noise_mv, words, slicer_step_mv, fe_step_mv, seed,
                                     cal_noise_mv)


def idle_tables(cals, noise_mv, edge_mv, seed, fe_step_mv=FE_STEP_MV, words=None,
                fe_range_mv=150.0, resid_mv=0.7):
    """An idle line's decisions (kascaderx/model_logic.py) at this bench's front-end step and
    words a decision (VOTE_WORDS when words is None)."""
    words = VOTE_WORDS if words is None else words
    return model_logic.idle_tables(cals, noise_mv, edge_mv, seed, fe_step_mv, words, fe_range_mv,
                                   resid_mv)


def idle_mc(folder, cals, settings, fe_cal_src=None, seed=1000):
    """The idle check's count on the RTL: fe_cal (fe_cal_src, default rtl/fe_cal.sv) and
    rtl/cal_reader.sv in Icarus (benches/logic_tb/idle_mc_tb.sv) run `cals` calibrations of an
    idle line (idle_tables) for each (noise_mv, edge_mv) in settings, seed + the setting's index.
    Every not_idle is false (the line is idle). Returns a list of dicts a setting: noise_mv,
    edge_mv, cals, not_idle, timed_out, above_10mv (the front end's residual at the code where the
    rule stopped, against the data slicers' mean threshold), worst_words."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    src = Path(fe_cal_src) if fe_cal_src else ROOT / "rtl" / "fe_cal.sv"
    if not src.is_file():
        raise runenv.SetupError(f"{src}: no such fe_cal source")
    exe = folder / "idle_mc.vvp"
    import subprocess
    cmd = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-P", f"idle_mc_tb.CALS={int(cals)}",
           "-P", f"idle_mc_tb.VOTE={VOTE_WORDS}", "-s", "idle_mc_tb", "-o", str(exe),
           str(ROOT / "benches" / "logic_tb" / "idle_mc_tb.sv"), str(src),
           str(ROOT / "rtl" / "cal_reader.sv"), str(ROOT / "rtl" / "popcount32.sv")]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0:
        raise runenv.SetupError(f"iverilog failed on the idle check's count: "
                                f"{done.stderr.strip()[-400:]}")
    out = []
    for n, (noise, edge) in enumerate(settings):
        table = folder / f"idle_{n}.hex"
        cal_info = []
        with open(table, "w") as f:
            for f0, thr, packed in idle_tables(cals, noise, edge, seed + n):
                cal_info.append((f0, thr))
                f.write("\n".join(f"{int(x):016x}" for x in packed.ravel()))
                f.write("\n")
        run = subprocess.run(["vvp", "-n", str(exe), f"+table={table}"], capture_output=True,
                             text=True)
        rows = [ln.split()[1:] for ln in run.stdout.splitlines() if ln.startswith("C ")]
        if run.returncode != 0 or len(rows) != cals:
            raise runenv.SetupError(f"the idle check's count ran {len(rows)} of {cals} "
                                    f"calibrations: {(run.stdout + run.stderr).strip()[-400:]}")
        table.unlink()
        ni = to = above = worst = 0
        for (i, code, fail, nid, words), (f0, thr) in zip(
                (tuple(int(x) for x in r) for r in rows), cal_info):
            ni += nid
            to += fail
            resid = f0 - (code - 32) * FE_STEP_MV - 0.5 * (thr[0] + thr[1])
            above += (not nid) and abs(resid) > FE_LIMIT_MV
            worst = max(worst, words)
        out.append({"noise_mv": noise, "edge_mv": edge, "cals": cals, "not_idle": ni,
                    "timed_out": to, "above_10mv": above, "worst_words": worst})
    return out


def idle_stats(t_s, v, noise_mv, fe_mv=(-8.0, -4.0, 0.0, 4.0, 8.0), readings=4, seed=500):
    """The idle check's counts on live data (kascaderx/model_logic.py) at this bench's words a
    decision, aperture and jitter."""
    return model_logic.idle_stats(t_s, v, noise_mv, VOTE_WORDS, APERTURE_PS, RJ_PS, fe_mv,
                                  readings, seed)


def skew_residual_ps(skew_ps, code, table=SKEW_TRIM_PS):
    """The edge clocks' residual skew (ps) at trim code `code`: cke_b's skew at the reset code
    (skew_ps, negative early) plus the trim's delay at the code against code 8."""
    if len(table) != 16 or not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"skew_residual_ps: a 16-code table and a code 0..15, not {code!r}")
    return float(skew_ps) + float(table[int(code)])


def skew_step_ps(table=SKEW_TRIM_PS):
    """The table's largest step between adjacent codes (ps): the tolerance of a trained code."""
    if len(table) != 16:
        raise ValueError("skew_step_ps: a 16-code table")
    return float(np.max(np.abs(np.diff(np.asarray(table, float)))))


def skew_steps(entries):
    """Each skew step's length in words from a training's state entries ([name, word] at each
    change of step): from its entry to the next entry (None for one that did not end)."""
    out = []
    for k, (name, w) in enumerate(entries):
        if name == "skew":
            out.append(entries[k + 1][1] - w if k + 1 < len(entries) else None)
    return out


def skew_stats(t_s, v, skews_ps=(-1.0, -0.5, 0.0, 0.5, 1.0), words=2000, seed=600):
    """The skew step's vote statistics (kascaderx/model_logic.py) at this bench's noise, aperture
    and jitter."""
    return model_logic.skew_stats(t_s, v, NOISE_MV, APERTURE_PS, RJ_PS, skews_ps, words, seed)


def ideal_code(offset_mv, step_mv=TRIM_STEP_MV):
    """The ideal trim code (kascaderx/model_logic.py) at this bench's trim step."""
    return model_logic.ideal_code(offset_mv, step_mv)


def read_pulse(path=PULSE):
    """The bench's pulse response (t_s, v_diff_v) from its CSV; a missing, unreadable or garbled
    file raises runenv.SetupError (one line from run_main, exit 2)."""
    path = Path(path)
    try:
        with open(path) as f:
            lines = [ln for ln in f if not ln.startswith("#")]
    except OSError as exc:
        raise runenv.SetupError(f"{path}: the pulse response the bench closes its loops through "
                                f"cannot be read ({exc.strerror or exc})") from exc
    if not lines or lines[0].strip() != "t_s,v_diff_v":
        raise runenv.SetupError(f"{path}: header 't_s,v_diff_v' missing")
    try:
        data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as exc:
        raise runenv.SetupError(f"{path}: not two columns of numbers ({exc})") from exc
    if data.shape[1] != 2 or data.shape[0] < 16 or not np.all(np.isfinite(data)):
        raise runenv.SetupError(f"{path}: need two columns of finite numbers and at least 16 rows")
    return data[:, 0], data[:, 1]


def settle_words(phase_trace, tail=512, tol=0.125):
    """Words from the start of the trace to the last one whose sampling phase is more than tol UI
    from its mean over the last `tail` words (None when the trace is too short)."""
    p = np.asarray(phase_trace, float)
    if p.size < 2 * tail:
        return None
    ref = np.mean(p[-tail:])
    bad = np.nonzero(np.abs((p - ref + 0.5) % 1.0 - 0.5) > tol)[0]
    return int(bad[-1] + 1) if bad.size else 0


def dither_ui(phase_trace, tail=512):
    """Largest distance (UI) of the sampling phase from its mean over the last `tail` words."""
    p = np.asarray(phase_trace[-tail:], float)
    if p.size < tail:
        return None
    ref = np.mean(p)
    return float(np.max(np.abs((p - ref + 0.5) % 1.0 - 0.5)))


def check_case(case, r, defaults):
    """The failed checks of one case, as strings."""
    fails = []
    name = case["name"]
    tr = r["trace"]
    ideal = [ideal_code(o) for o in case["offsets_mv"]]
    bad = case.get("fails")
    flagged = bad.split(",") if bad and all(b in SLICERS for b in bad.split(",")) else []
    noise = case.get("noise_mv", NOISE_MV)
    for s, (got, want) in enumerate(zip(r["trims"], ideal)):
        if SLICERS[s] in flagged:
            continue
        res = case["offsets_mv"][s] + (got - 32) * TRIM_STEP_MV
        if abs(res) > TRIM_TOL_MV:
            fails.append(f"{name}: trim {SLICERS[s]} = {got} leaves {res:+.1f} mV, more than "
                         f"{TRIM_TOL_MV} mV (ideal code {want})")
    if tr["code_violations"]:
        fails.append(f"{name}: {tr['code_violations']} code changes off their loop's update, "
                     f"first {tr['first_violations']}")
    if flagged:
        if r["status"] != "failed" or r["failed_step"] != "cal":
            fails.append(f"{name}: training ended {r['status']} at step {r['failed_step']}, not failed at cal")
        want = sorted(flagged, key=SLICERS.index)
        if r["failed_slicer"] != want[0] or tr["fail_mask"] != want:
            fails.append(f"{name}: named slicer {r['failed_slicer']} (mask {tr['fail_mask']}), not "
                         f"{want[0]} (mask {want})")
        for b in flagged:
            k = SLICERS.index(b)
            edge = 0 if case["offsets_mv"][k] > 0 else 63    # the way its rule walks
            if r["trims"][k] != edge:
                fails.append(f"{name}: slicer {b} beyond reach left at code {r['trims'][k]}, not "
                             f"at {edge} where its rule leaves the range")
        if tr["idle_words"] is not None or r["tfe_code"] != 32:
            fails.append(f"{name}: the front end's step ran (idle words {tr['idle_words']}, "
                         f"tfe {r['tfe_code']}) after the slicers' calibration failed")
        return fails
    table = fe_table(case)
    if tr["idle_words"] is None:
        fails.append(f"{name}: tx_idle never high: the front end's step did not run")
    if bad == "fe_live":
        if r["status"] != "failed" or r["failed_step"] != "fecal" or not r["fe_not_idle"] \
                or r["fe_timed_out"]:
            fails.append(f"{name}: training ended {r['status']} at step {r['failed_step']} "
                         f"(not idle {r['fe_not_idle']}, timed out {r['fe_timed_out']}), not "
                         f"failed at fecal for a line not idle")
        if tr["fail_mask"]:
            fails.append(f"{name}: slicers flagged {tr['fail_mask']}, none expected")
        return fails
    if r["fe_not_idle"]:
        fails.append(f"{name}: the front end's calibration found the idle line not idle")
    outcomes = fe_outcomes(table, operating_offsets(case), r["trims"], noise_mv=noise)
    if (r["tfe_code"], r["fe_timed_out"]) not in outcomes:
        fails.append(f"{name}: front end's code {r['tfe_code']} (timed out {r['fe_timed_out']}), "
                     f"the rule can find {sorted(outcomes)}")
    if bad == "fe":
        if r["status"] != "failed" or r["failed_step"] != "fecal" or not r["fe_timed_out"]:
            fails.append(f"{name}: training ended {r['status']} at step {r['failed_step']} "
                         f"(front end timed out {r['fe_timed_out']}), not failed at fecal")
        if tr["fail_mask"]:
            fails.append(f"{name}: slicers flagged {tr['fail_mask']}, none expected")
        return fails
    if bad == "edge":
        if tr["lock_seen_words"]:
            fails.append(f"{name}: the lock indicator read lock in {tr['lock_seen_words']} words "
                         f"with the phase parked on the data's edge")
        if r["status"] != "failed" or r["failed_step"] != "cdr":
            fails.append(f"{name}: training ended {r['status']} at step {r['failed_step']}, not "
                         f"failed at cdr (the phase is held on the edge)")
        return fails
    if abs(table[r["tfe_code"]]) > FE_LIMIT_MV:
        fails.append(f"{name}: front end's residual offset {table[r['tfe_code']]:.1f} mV at code "
                     f"{r['tfe_code']}, more than {FE_LIMIT_MV} mV")
    sw = tr["state_words"]
    if tr["idle_words"] is not None and "cdr" in sw and tr["idle_words"][1] >= sw["cdr"]:
        fails.append(f"{name}: tx_idle high at word {tr['idle_words'][1]}, after the CDR step "
                     f"began (word {sw['cdr']})")
    if r["status"] != "done":
        fails.append(f"{name}: training {r['status']} at step {r['failed_step']} "
                     f"(slicer {r['failed_slicer']})")
    lock = tr["cdr_lock_words"]
    if lock is None or lock > CDR_TIMEOUT_WORDS:
        fails.append(f"{name}: no CDR lock within the time-out of {CDR_TIMEOUT_WORDS} words (got {lock})")
    elif case["ppm"] != 0:
        # the indicator's purpose under a frequency offset: no lock while the phase still slips
        settle = settle_words(tr["phase_trace"][sw["cdr"]:]) if "cdr" in sw else None
        if settle is None or lock < settle:
            fails.append(f"{name}: the lock indicator passed {lock} words into the CDR step, "
                         f"before the sampling phase settled ({settle} words)")
    ck = tr["check"]
    if ck["words"] < CHECK_WORDS or not ck["alignment_ok"] or ck["wrong_bits"]:
        fails.append(f"{name}: words after training {ck['words']} of {CHECK_WORDS}, aligned "
                     f"{ck['alignment_ok']}, wrong bits {ck['wrong_bits']}")
    if tr["rtl_err_count"] != 0 or tr["rtl_word_count"] < CHECK_WORDS:
        fails.append(f"{name}: the logic's checker counted {tr['rtl_err_count']} wrong bits over "
                     f"{tr['rtl_word_count']} words")
    if tr["update_gaps_bad"] or tr["cdr_updates"] < 2:
        fails.append(f"{name}: {tr['update_gaps_bad']} CDR updates not {defaults['CDR_UPDATE_WORDS']} "
                     f"words apart ({tr['cdr_updates']} updates)")
    kicks = tr["kicks"]
    if case.get("hangup"):
        moved = [(k[2] - k[1]) % 64 for k in kicks if k[1] is not None]
        entries = 1 if tr["retry_cdr"] else 2    # from the CDR step, or after a PRBS failure
        if not tr["retried"] or tr["cdr_entries"] != entries or len(kicks) != 1 \
                or moved != [KICK_CODES]:
            fails.append(f"{name}: the retry: retried {tr['retried']} (from the CDR step "
                         f"{tr['retry_cdr']}), CDR step entered {tr['cdr_entries']} times, kicks "
                         f"{kicks} (one kick of +{KICK_CODES} codes expected)")
        last = tr["cdr_lock_words_last"]
        if last is None or last > CDR_TIMEOUT_WORDS:
            fails.append(f"{name}: the second CDR step did not lock within {CDR_TIMEOUT_WORDS} "
                         f"words (got {last})")
    elif tr["retried"] or tr["cdr_entries"] != 1 or kicks:
        fails.append(f"{name}: the retry was taken (retried {tr['retried']}, CDR step entered "
                     f"{tr['cdr_entries']} times, kicks {kicks}); the first pass should train")
    fails += check_skew(case, r)
    return fails


def check_skew(case, r):
    """The failed checks of a trained case's skew step, as strings."""
    fails = []
    name = case["name"]
    tr = r["trace"]
    steps = skew_steps(tr["state_entries"])
    passed = sum(1 for k, (n, _) in enumerate(tr["state_entries"])
                 if n == "cdr" and k + 1 < len(tr["state_entries"])
                 and tr["state_entries"][k + 1][0] in train.PASSED_CDR)
    ovr = case.get("ovr_tsk")
    if ovr is not None:
        held = {c for _, c in tr["tsk_trace"]}
        if steps or held != {ovr} or r["skew_timed_out"] or r["tsk_code"] != SKEW["SKEW_RESET"]:
            fails.append(f"{name}: the override at code {ovr}: codes at the pins {sorted(held)}, "
                         f"skew steps {steps}, timed out {r['skew_timed_out']}, trained code "
                         f"{r['tsk_code']} (the step passed over: the reset code expected)")
        return fails
    if len(steps) != passed or any(s is None or s > SKEW_BOUND_WORDS for s in steps):
        fails.append(f"{name}: skew steps of {steps} words after {passed} CDR steps that passed "
                     f"(each within {SKEW_BOUND_WORDS} words expected)")
    if tr["tsk_at_pins"] != r["tsk_code"]:
        fails.append(f"{name}: tsk {tr['tsk_at_pins']} at the pins, {r['tsk_code']} in the TSK "
                     f"register")
    sk = case.get("skew_ps")
    if sk is None:
        return fails
    if abs(sk) > max(abs(SKEW_TRIM_PS[0]), abs(SKEW_TRIM_PS[15])):
        want = 15 if sk < 0 else 0
        if not r["skew_timed_out"] or r["tsk_code"] != want:
            fails.append(f"{name}: skew {sk:+.2f} ps beyond the trim: tsk {r['tsk_code']} (timed "
                         f"out {r['skew_timed_out']}), not the time-out at code {want}")
        return fails
    res = skew_residual_ps(sk, r["tsk_code"])
    if r["skew_timed_out"] or abs(res) > skew_step_ps():
        fails.append(f"{name}: tsk {r['tsk_code']} leaves {res:+.2f} ps of skew, more than the "
                     f"trim's step {skew_step_ps():.2f} ps (timed out {r['skew_timed_out']})")
    return fails


def dfe_lane_args(case):
    """The DFE mode's dict of a case's lane (BehavLane's dfe), or None for a first-mode case."""
    if "dfe" not in case:
        return None
    out = {"offsets_mv": case["dfe_offsets_mv"], "h_tables_mv": H_TABLES_MV}
    if case["dfe"] == "stuck":
        out["x_stuck"] = 1
    return out


def half_post_cursor_mv(t_s, v, phase_ui):
    """Half the first post-cursor, p(t0 + UI) / 2 in mV, of the pulse (t_s, v) at the sampling
    phase phase_ui (UI from the pulse's peak, as the trace's phase_trace): t0 = the peak's time
    plus phase_ui UI (the BehavLane's peak: the largest magnitude)."""
    t_ps = np.asarray(t_s, float) * 1e12
    vv = np.asarray(v, float)
    if t_ps.size < 16 or vv.shape != t_ps.shape or not np.all(np.isfinite(vv)):
        raise ValueError("half_post_cursor_mv: a pulse of 16 or more finite points")
    if not np.isfinite(phase_ui) or abs(phase_ui) > 0.5:
        raise ValueError(f"half_post_cursor_mv: phase {phase_ui!r} UI is not within half a UI")
    t0 = t_ps[int(np.argmax(np.abs(vv)))] + phase_ui * 62.5
    return float(np.interp(t0 + 62.5, t_ps, vv)) * 1e3 / 2


def converge_updates(h_trace, entry_word, target_mv, tol_pct, table=H_TABLES_MV["de"],
                     block=DFE_BLOCK_LEN):
    """The updates of the DFE step (block words each, from its entry word) after which h at the
    pins stays within tol_pct of target_mv (by table, mV a code) to the trace's end; None if the
    last h is not within it. h_trace: (word, h) at each change."""
    if not target_mv > 0:
        raise ValueError(f"converge_updates: target {target_mv!r} mV must be above 0")
    ok_from = None
    for w, h in h_trace:
        inside = abs(table[h] - target_mv) <= tol_pct / 100 * target_mv
        if inside and ok_from is None:
            ok_from = w
        elif not inside:
            ok_from = None
    if ok_from is None:
        return None
    return max(0, -(-(ok_from - entry_word) // block))


def check_dfe(case, r, defaults, t_s, v):
    """The failed checks of a DFE case, as strings (the first mode's checks of check_case for the
    cases that train, then the DFE's)."""
    name = case["name"]
    kind = case["dfe"]
    tr = r["trace"]
    fails = []
    entries = tr["state_entries"]
    dfe_at = [w for n, w in entries if n == "dfe"]
    for k, off in enumerate(case["dfe_offsets_mv"]):
        got = r["dfe_trims"][k]
        res = off + (got - 32) * TRIM_STEP_MV
        if kind == "off":
            if got != 32:
                fails.append(f"{name}: the first mode left trim {('ne', 'no', 'xe')[k]} at "
                             f"{got}, not 32")
        elif abs(res) > TRIM_TOL_MV:
            fails.append(f"{name}: trim {('ne', 'no', 'xe')[k]} = {got} leaves {res:+.1f} mV, "
                         f"more than {TRIM_TOL_MV} mV (ideal code {ideal_code(off)})")
    if kind == "stuck":
        if r["status"] != "failed" or r["failed_step"] != "dfe" or not r["dfe_timed_out"]:
            fails.append(f"{name}: training ended {r['status']} at step {r['failed_step']} "
                         f"(DFE timed out {r['dfe_timed_out']}), not failed at dfe by its "
                         f"time-out")
        tail = [w for n, w in entries if n == "failed"]
        if len(dfe_at) != 1 or not tail or \
                not DFE["DFE_TIMEOUT"] - 2 <= tail[0] - dfe_at[0] <= DFE["DFE_TIMEOUT"] + 2:
            fails.append(f"{name}: the DFE step from word {dfe_at} to the failure {tail}, not "
                         f"its time-out of {DFE['DFE_TIMEOUT']} words")
        for s, got in enumerate(r["trims"]):
            res = case["offsets_mv"][s] + (got - 32) * TRIM_STEP_MV
            if abs(res) > TRIM_TOL_MV:
                fails.append(f"{name}: trim {SLICERS[s]} = {got} leaves {res:+.1f} mV")
        if tr["code_violations"]:
            fails.append(f"{name}: {tr['code_violations']} code changes off their loop's "
                         f"update, first {tr['first_violations']}")
        return fails
    fails += check_case(case, r, defaults)
    if kind == "off":
        if tr["dfe_en_words"] is not None or dfe_at or r["h_code"] != 0 or tr["h_trace"] or \
                tr["lv_trace"] or tr["dtrim_trace"] or tr["dfe_at_pins"][:3] != [0, 0, 0]:
            fails.append(f"{name}: the first mode moved the DFE's pins: dfe_en words "
                         f"{tr['dfe_en_words']}, DFE steps at {dfe_at}, h {r['h_code']}, h trace "
                         f"{tr['h_trace'][:4]}, lv trace {tr['lv_trace'][:4]}, trims of ne, no, "
                         f"xe {tr['dtrim_trace'][:4]}, at the pins {tr['dfe_at_pins']}")
        return fails
    if len(dfe_at) != 1:
        fails.append(f"{name}: the DFE step entered at words {dfe_at}, once expected")
        return fails
    en = tr["dfe_en_words"]
    if en is None or en[1] < r["words"] - 2:
        fails.append(f"{name}: dfe_en high over words {en}, not to the end (word {r['words']})")
    if tr["dfe_at_pins"][1] != r["h_code"] or tr["dfe_at_pins"][2] != r["lv_code"]:
        fails.append(f"{name}: h, lv at the pins {tr['dfe_at_pins'][1:3]}, the registers "
                     f"{r['h_code']}, {r['lv_code']}")
    phase = float(np.mean(tr["phase_trace"][-512:]))
    h1 = half_post_cursor_mv(t_s, v, phase)
    h_mv = H_TABLES_MV["de"][r["h_code"]]
    r["h1_model_mv"], r["h_mv"] = h1, h_mv
    if kind == "long":
        err = abs(h_mv - h1) / h1 * 100
        r["h1_error_pct"] = err
        upd = converge_updates(tr["h_trace"], dfe_at[0], h1, H1_TOL_PCT)
        r["converge_updates"] = upd
        if err > H1_TOL_PCT or r["dfe_saturated"]:
            fails.append(f"{name}: h code {r['h_code']} ({h_mv:.1f} mV) against p1 / 2 = "
                         f"{h1:.1f} mV: {err:.1f} % (at most {H1_TOL_PCT} %), saturated "
                         f"{r['dfe_saturated']}")
        bound = case.get("converge_bound", DFE_CONVERGE_UPDATES)
        if upd is None or (bound is not None and upd > bound):
            fails.append(f"{name}: h within {H1_TOL_PCT} % of p1 / 2 from update {upd}, not "
                         f"within {bound}")
    elif kind == "bench":
        if r["h_code"] > 2 or not r["dfe_saturated"] or r["dlev_code"] != 63:
            fails.append(f"{name}: the bench channel (p1 / 2 = {h1:.2f} mV): h code "
                         f"{r['h_code']} (at most 2 expected), dlev {r['dlev_code']} and "
                         f"saturated {r['dfe_saturated']} (the level beyond xe's range: 63, "
                         f"True expected)")
    elif kind == "beyond":
        if not r["dfe_saturated"] or r["dlev_code"] != 63:
            fails.append(f"{name}: p1 / 2 = {h1:.1f} mV beyond the DAC's range: dlev "
                         f"{r['dlev_code']}, saturated {r['dfe_saturated']} (63, True "
                         f"expected)")
    return fails


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic" / "bench")))
    ap.add_argument("--only", default=None, help="run one case")
    ap.add_argument("--mc", type=int, default=0, metavar="DIES",
                    help="only print the Monte Carlo of the calibration rule with noise "
                    "(rule_noise_mc) over DIES dies, at the front end's steps 5.4, 6.1 and 6.9 mV, with 1, 8 and 16 "
                    "words a decision, and with the slicers' own noise (2.1 mV) in their calibration")
    ap.add_argument("--pulse", default=str(PULSE), help="the pulse response (CSV)")
    ap.add_argument("--idle-mc", type=int, default=0, metavar="CALS",
                    help="only count the idle check's false not_idle on the RTL (idle_mc): CALS "
                    "calibrations of an idle line at each of the three corners' noise, with both "
                    "edge slicers EDGE_OFF_MV above, below and level with the data slicers")
    ap.add_argument("--fe-cal", default=None, metavar="FILE",
                    help="with --idle-mc: the fe_cal source to count (default rtl/fe_cal.sv; an "
                    "earlier one by `git show REV:rtl/fe_cal.sv > FILE`)")
    ap.add_argument("--skew-stats", action="store_true",
                    help="only print the skew step's vote statistics on the behavioural lane "
                    "(skew_stats)")
    ap.add_argument("--idle-stats", action="store_true",
                    help="only print the idle check's counts on live data (idle_stats) at "
                    "NOISE_LOW_MV and NOISE_MV")
    args = ap.parse_args()
    if args.idle_mc:
        settings = [(nz, ed) for ed in (EDGE_OFF_MV, -EDGE_OFF_MV, 0.0)
                    for nz in sorted(NOISE_CORNERS_MV.values())]
        src = args.fe_cal or str(ROOT / "rtl" / "fe_cal.sv")
        for m in idle_mc(Path(args.dir) / "idle_mc", args.idle_mc, settings, args.fe_cal):
            print(f"# idle line, {m['cals']} calibrations (seeded), {m['noise_mv']} mV rms, edge "
                  f"slicers {m['edge_mv']:+.1f} mV off, front end uniform in +-150 mV at "
                  f"{FE_STEP_MV} mV a code, RTL {src} in Icarus: false not_idle {m['not_idle']} "
                  f"({100 * m['not_idle'] / m['cals']:.1f} %), timed out {m['timed_out']}, "
                  f"above {FE_LIMIT_MV} mV {m['above_10mv']}, longest {m['worst_words']} words")
        return
    if args.skew_stats:
        t_s, v = read_pulse(args.pulse)
        for m in skew_stats(t_s, v):
            print(f"# skew step's votes, behavioural lane (model, the bench's pulse, ideal tables, "
                  f"{NOISE_MV} mV rms, {RJ_PS} ps rms): cke_b {m['skew_ps']:+.2f} ps, code "
                  f"{m['code']}: eo's votes less ee's {m['mean']:+.3f} a word, sd {m['sd']:.2f}")
        return
    if args.idle_stats:
        t_s, v = read_pulse(args.pulse)
        for nz in (NOISE_LOW_MV, NOISE_MV):
            m = idle_stats(t_s, v, nz)
            print(f"# live data, behavioural lane (model, the bench's pulse, ideal tables), {nz} mV "
                  f"rms, every code, front end -8 to +8 mV, {m['readings']} readings: t2 at "
                  f"least {m['t2_min']:.3f} of its pairs, g at most {m['g_max']:.3f} of its "
                  f"triples, g / r at most {m['ratio_max']:.3f}; found live {m['live']} "
                  f"(by the check before: {m['live_before']})")
        return
    if args.mc:
        runs = [(f, w, None) for f in (5.4, 6.1, 6.9) for w in (1, 8, VOTE_WORDS)]
        runs += [(f, VOTE_WORDS, 2.1) for f in (5.4, 6.1, 6.9)]
        for fe_step, words, cal_noise in runs:
            m = rule_noise_mc(dies=args.mc, words=words, fe_step_mv=fe_step, cal_noise_mv=cal_noise)
            print(f"# rule with {NOISE_MV} mV rms (slicers' own calibration at "
                  f"{NOISE_MV if cal_noise is None else cal_noise} mV), {words} words a decision, "
                  f"front-end step {fe_step} mV, {args.mc} dies (model): slicers worst "
                  f"{m['slicer_worst_mv']:.2f} mV (99.9 % {m['slicer_q999_mv']:.2f}), front end "
                  f"worst {m['fe_worst_mv']:.2f} mV (99.9 % {m['fe_q999_mv']:.2f}), "
                  f"{100 * m['fe_above_10mv']:.3f} % above 10 mV")
        return
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise runenv.SetupError(f"{tool} (Icarus Verilog) is not installed")
    from kascaderx.behav_lane import BehavLane
    t_s, v = read_pulse(args.pulse)
    defaults = train.read_defaults()
    ckd = [c * 125.0 / 64 for c in range(64)]
    cke = [(c * 125.0 / 64 + 31.25) % 125.0 for c in range(64)]
    hang_ckd, hang_cke, hang_p0, hang_edge = hangup_tables(t_s, v, ckd, cke)
    e_code, e_dist = edge_code(t_s, v, ckd, cke)
    print(f"# edge_lock: interpolator code held at {e_code}, its data sampling instant "
          f"{e_dist:.4f} UI from the data's edge; noise {NOISE_MV} mV rms at every decision "
          f"(edge_off_ss: {NOISE_LOW_MV} mV)")
    print(f"# hangup: tables delayed so that code 0 samples at {hang_p0:+.4f} UI from the pulse's "
          f"peak, the data's edge at {hang_edge:+.4f} UI ({hang_edge - hang_p0:+.4f} UI away)")
    t0 = time.process_time()
    runner = train.build(folder)
    cases = [c for c in CASES if args.only in (None, c["name"])]
    if not cases:
        raise runenv.SetupError(f"no case {args.only!r}")
    failures = []
    pi_failures = []              # the cases on the interpolators' measured tables
    figures = {}
    words_checked = 0
    skew_max = 0
    pulses = {"bench": (t_s, v)}
    for key, path in PULSE_DFE.items():
        pulses[key] = read_pulse(path)
    pi_tables = {c: read_pi_tables(p) for c, p in PI_TABLES.items()
                 if any(case.get("pi") == c for case in cases)}
    for case in cases:
        tables = (hang_ckd, hang_cke) if case.get("hangup") else (ckd, cke)
        c_t, c_v = pulses[case.get("pulse", "bench")]
        skew = {}
        if "pi" in case:
            m = pi_tables[case["pi"]]
            tables = (m["ckd"], m["cke"])
            skew = {"ckd_b_phase_ps": m["ckd_b"], "cke_b_phase_ps": m["cke_b"],
                    "skew_trim_ps": SKEW_TRIM_PS}
        if "skew_ps" in case:
            skew = {"cke_b_phase_ps": skew_tables(case["skew_ps"], tables[1]),
                    "skew_trim_ps": SKEW_TRIM_PS}
        lane = BehavLane(c_t, c_v, *tables, case.get("aperture_ps", APERTURE_PS),
                         offsets_mv=case["offsets_mv"],
                         trim_step_mv=TRIM_STEP_MV, ppm=case["ppm"], rj_ps=RJ_PS, seed=case["seed"],
                         noise_mv=case.get("noise_mv", NOISE_MV), fe_table_mv=fe_table(case),
                         idle_ignored=case.get("fails") == "fe_live",
                         uncal_offsets_mv=case.get("uncal_mv", [0.0] * 4), dfe=dfe_lane_args(case),
                         **skew)
        dfe_mode = case.get("dfe") not in (None, "off")
        act = case["name"] == ACTIVITY_CASE
        try:
            r = train.run_case(runner, folder, lane, name=case["name"], boost_code=2,
                               max_words=DFE_MAX_WORDS if dfe_mode else MAX_WORDS,
                               check_words=CHECK_WORDS, dfe=dfe_mode,
                               vcd=folder / f"{case['name']}.vcd" if act else None,
                               activity_words=ACTIVITY_WORDS if act else 0,
                               ovr_pi=e_code if case.get("fails") == "edge" else None,
                               ovr_tsk=case.get("ovr_tsk"))
        except Exception as exc:       # a case that cannot finish is a failed check
            (pi_failures if "pi" in case else failures).append(
                f"{case['name']}: the run did not finish: {exc}")
            continue
        tr = r["trace"]
        f = check_dfe(case, r, defaults, c_t, c_v) if "dfe" in case else \
            check_case(case, r, defaults)
        if act:
            aw = tr.get("activity_window")
            if aw is None or aw[1] != ACTIVITY_WORDS:
                f.append(f"{case['name']}: the activity window was not recorded ({aw})")
            else:
                print(f"# activity: {folder / (case['name'] + '.vcd')}, {aw[1]} word periods "
                      f"from word {aw[0] + 1} after the start of training (trained, 0 ppm)")
        if "pi" in case:
            pi_failures += f
        else:
            failures += f
        words_checked += tr["check"]["words"]
        sw = [s for s in skew_steps(tr["state_entries"]) if s is not None]
        if sw:
            skew_max = max([skew_max] + sw)
            if case["name"] == "ppm_0":
                figures["skew_words_0"] = sw[0]
        print(f"# {case['name']}: {r['status']}" + (f" at {r['failed_step']} ({r['failed_slicer']})"
              if r["status"] == "failed" else "") +
              f", trims {r['trims']} (ideal {[ideal_code(o) for o in case['offsets_mv']]}), "
              f"front end {case['fe_mv']:+.0f} mV: tfe {r['tfe_code']} (rule "
              f"{'-' if r['failed_step'] == 'cal' else sorted(c for c, _ in fe_outcomes(fe_table(case), operating_offsets(case), r['trims'], noise_mv=case.get('noise_mv', NOISE_MV)))}, "
              f"residual {fe_table(case)[r['tfe_code']]:+.1f} mV, not idle {r['fe_not_idle']}), "
              f"pi {r['pi_code']}, steps at words {tr['state_words']}, "
              f"checked {tr['check']['words']} words / {tr['check']['wrong_bits']} wrong bits, "
              f"logic's checker {tr['rtl_err_count']} over {tr['rtl_word_count']} words, "
              f"tsk {r['tsk_code']} (at the pins {tr['tsk_at_pins']}, timed out "
              f"{r['skew_timed_out']}"
              + (f", residual {skew_residual_ps(case['skew_ps'], tr['tsk_at_pins']):+.2f} ps of "
                 f"{case['skew_ps']:+.2f}" if "skew_ps" in case else "")
              + f", skew steps {skew_steps(tr['state_entries'])} words), "
              f"integ {tr['integ']}, retried {tr['retried']} (from the CDR step "
              f"{tr['retry_cdr']}, kicks {tr['kicks']}), lock read in {tr['lock_seen_words']} "
              f"words, "
              f"{len(f)} failed checks")
        if "dfe" in case:
            ent = tr["state_entries"]
            dw = [ent[k + 1][1] - w for k, (n, w) in enumerate(ent) if n == "dfe" and k + 1 < len(ent)]
            print(f"# {case['name']} (DFE mode, {case['dfe']}): h {r['h_code']}"
                  + (f" ({r['h_mv']:.1f} mV against p1 / 2 = {r['h1_model_mv']:.1f} mV at the "
                     f"trained phase)" if "h_mv" in r else "")
                  + f", dlev {r['dlev_code']}, lv {r['lv_code']}, saturated "
                  f"{r['dfe_saturated']}, timed out {r['dfe_timed_out']}, trims ne, no, xe "
                  f"{r['dfe_trims']} (ideal {[ideal_code(o) for o in case['dfe_offsets_mv']]}), "
                  f"DFE step words {dw}, h changes {len(tr['h_trace'])}"
                  + (f", within {H1_TOL_PCT:.0f} % from update {r['converge_updates']}"
                     if "converge_updates" in r else ""))
            if case["dfe"] == "long":
                tag = case["pulse"]             # long: the stand-in; chan: the long channel's
                if "h1_error_pct" in r:
                    figures[f"dfe_h1_error_pct_{tag}"] = r["h1_error_pct"]
                if r.get("converge_updates") is not None:
                    figures[f"dfe_updates_{tag}"] = r["converge_updates"]
                if dw:
                    figures[f"dfe_step_words_{tag}"] = dw[0]
        if case["name"].startswith(("ppm_", "pi_")):
            tag = case["name"].replace("ppm_", "")
            if tr["cdr_lock_words"] is not None:
                figures[f"cdr_lock_us_{tag}"] = tr["cdr_lock_words"] * WORD_US
            cdr_at = tr["state_words"].get("cdr")
            if cdr_at is not None and tr["phase_trace"]:
                sw = settle_words(tr["phase_trace"][cdr_at:])
                if sw is not None:
                    figures[f"phase_settle_us_{tag}"] = sw * WORD_US
                dt = dither_ui(tr["phase_trace"])
                if dt is not None:
                    figures[f"phase_dither_ui_{tag}"] = dt
    for line in failures + pi_failures:
        print(f"FAILED {line}")
    cpu = time.process_time() - t0 + sum(getattr(resource.getrusage(resource.RUSAGE_CHILDREN), a)
                                         for a in ("ru_utime", "ru_stime"))
    print("# RTL in Icarus, loops closed around the behavioural lane (model), tt pulse (schematic)")
    print(f"failures = {len(failures)}")
    print(f"pi_table_failures = {len(pi_failures)}")
    print(f"cases = {len(cases)}")
    print(f"words_checked = {words_checked}")
    print(f"skew_words_max = {skew_max}")
    for k, val in figures.items():
        print(f"{k} = {val:.3f}" if isinstance(val, float) else f"{k} = {val}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    from kascaderx.errors import run_main  # noqa: E402
    sys.exit(run_main("logic", main))
