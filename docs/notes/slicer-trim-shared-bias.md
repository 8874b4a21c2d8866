# Slicer: the trim's shared bias

## What was seen

On the lane's four clock phases the slicers' trim reached about 25 mV, not the 42 to 44 mV that
bench `slicer` gave for one clocked slicer beside static stand-ins, and the calibration of the
lane's mismatch run timed out on some dies at tt (die 13 among them). A deck of the four first-mode
slicers as rx_lane places them (kascaderx/slicer_four.py: bias_gen's shared ib_slc with dfe_bias's
gate on it, each slicer on its own clock net from rx_clocks, each input through 500 Ohm a side;
schematic, tt, no mismatch, the circuits of commit 95d1512), de's offset at trim code 0:

| configuration | offset at code 0 |
|---|---|
| the four clocked on the lane's phases | -26.4 mV (do -27.7, ee -26.8, eo -26.1) |
| only de clocked, the other three real but not clocked | -46.4 mV |
| the four clocked, the trim's parked sources held at vdd instead of ib (only that changed) | -44.4 mV (do -45.7, ee -44.8, eo -45.1) |

(slow input ramps through the slicers' inputs, the flip read to 0.5 mV; scratch decks, not kept.)

## Cause

Two, both in the trim's bias.

1. The parked halves drew current from ib. Each trim cell has a source on di_p and one on di_n;
   the side that is off had its source node held at the ib voltage by a 1-fin park switch. In every
   evaluation di_p and di_n fall to about 0 V, below ib: a parked source (gate on ib, source node at
   ib) then conducts backwards, from ib through its park into di. The 64 parked units of a slicer
   drew about as much as its bias diode carries, for most of the half period its clock is high. On
   the lane's four phases two slicers are evaluating at any time, so bias_gen's fixed current into
   ib_slc was shared between the four diodes and that backward current, the diodes' current (and
   with it the trim's unit current) fell, and the trim lost about 40 % of its reach. One clocked
   slicer beside static stand-ins (bench `slicer` as it was) draws that current for itself only.
2. The line was shared. With the parks moved to vdd the four slicers on one ib_slc still took
   each other's evaluation kicks at their own clock phases: at code 7 (no mismatch, tt) their
   offsets were -35.2 / -40.2 / -37.7 / -38.5 mV (do / de / ee / eo), the trim's gain 14 % apart;
   and one slicer's threshold moved by 0.2 to 0.3 mV with the other three's inputs (de: -40.17 mV
   with the others searching their own offsets, -40.46 with them held at +20 mV, -40.26 at
   -20 mV). Bias_gen's slicer branch itself was small (l = 20 to 63 nm, one to six fins): its
   draws moved each slicer's current by 18 % a sigma over the dies, and the four diodes on one net
   split it by their own draws (6.9 % a sigma more).

Why the project's benches passed: bench `slicer` clocked one slicer with static stand-ins for the
other three diodes and a matched bias_gen, and the model and the logic's training took the trim
tables from it; the transistor lane runs at the codes the logic found on the model and never ran
the calibration on transistors.

## Fix

- The parks hold the off side's source node at vdd (pmos, 1 fin, gate on the other side's code
  line), so a parked source's backward current late in the evaluation comes from vdd and ib carries
  only the diode's current and the gates' charge (cells/slicer.sp; cells/slicer_load.sp follows).
  The threshold DAC's parks had the same fault (its off sources parked at its gate line hg, which
  joins ib at every code but 0) and take the same fix: with them still at hg, the DAC's sweep on
  the fixed bias stepped back 2.45 mV at tt between codes 47 and 48.
- Each first-mode slicer has its own line: bias_gen's branch 3 mirrors its diode into five legs
  (ib_sde, ib_sdo, ib_see, ib_seo, and ib_sdf for dfe_bias), pmos_lvt l = 240 nm, 6 fins each
  (cells/bias_gen.sp); dfe_bias ends its leg in a copy of the slicer's bias diode and mirrors that
  three times for the DFE mode's three slicers (cells/dfe_bias.sp); levels/rx_lane.sp and every deck
  that carries bias_gen wire the five lines (kascaderx/dfe_load.py bias_gen_line). On the four
  slicers' deck at code 7 (tt, no mismatch) de's threshold is then the same to 0.0001 mV whether
  the other three search their own offsets or sit at +20 or -20 mV.
- Each slicer's ib carries a 300 fF decoupling capacitor (Cdec, x cfac). On a line of its own a
  slicer's evaluation kicks ib by about 120 mV (calculated), the bias diode rectifies the kick,
  and the trim's unit current under clocking then hung on the kick: one slicer at tt reached
  31.7 mV from a 2-period transient and 41.8 mV after 6 (the one-slicer deck from its operating
  point); it also moved with the clock's edges (the four-slicer deck's reach came 5 % under the
  one-slicer deck's). With Cdec: 40.77 / 40.17 mV after 2 / 6 periods.
- The branch's devices are long: the replica Nsrep nmos_slvt l = 200 nm 2 fins, the diode Nsprd
  l = 240 nm 16 fins, the legs as above. Without the kick the replica alone left the step at ss
  16 % below tt's and at ff 16 % above; a fixed share of the reference added to the diode's
  current (Nsadd, nmos_lvt l = 80 nm, 4 fins on iref: 5 uA), in place of the share the branch
  took away before, brings the three within 6 % (1.316 / 1.308 / 1.382 mV mean at tt / ss / ff,
  one slicer, codes 0, 32, 63), and the legs' 6 fins with the slicer's diode at 32 units (30
  before) put the largest step under 1.5 mV. Branch 1's mirror to pg, which fed only the share
  taken away, is gone.
- Bench `slicer` (benches/slicer.py): the trim sweep, the mismatch run and the rest on one slicer
  on its own leg (its trials from a clocked steady state: Bench.make_nodesets), the reach on the
  four together on the lane's clocking (kascaderx/slicer_four.py), the mismatch run for each of
  the four first-mode slicers of each die with its die's draws of bias_gen, and the project's row
  `slicer_cal_failures`.

## What the four-slicer deck showed, left open

Its 64-code sweeps, the four set to a code at once and three evaluations left unread after each
change, carried single codes 0.3 to 0.65 mV off the line through their neighbours, in one slicer
or another from run to run (tt, ss, ff design runs before Cdec); each code's decisions were
monotonic in the input, and a slicer held at one code read the same offset to 0.03 mV over many
trials. Cause not established (a settling of ib after a code change that outlasts the three
evaluations is the likeliest; with Cdec the settling is slower and smaller, and the bench now
sets the four to codes 32, 0 and 63 only, for the reach). The trim step therefore comes from one
slicer's sweep.

## Measured after the fix

Bench `slicer`, the sign-off run of commit 98053e3 (schematic, clean clone, eight cores;
docs/results.md):

| figure | tt | ss | ff |
|---|---|---|---|
| dies whose calibration timed out (of 20, four slicers each) | 0 | 0 | 0 |
| largest trimmed offset of the 80 slicers | 5.380 mV | 3.857 mV | 5.255 mV |
| largest raw offset / sigma | 32.26 / 15.72 mV | 33.26 / 16.04 mV | 31.22 / 15.34 mV |
| the four slicers' smallest reach, lane clocking | 37.99 mV | 39.62 mV | 38.34 mV |
| one slicer's reach / largest step | 40.49 / 1.345 mV | 40.27 / 1.334 mV | 42.74 / 1.420 mV |
| threshold DAC shift at code 63 | 161.8 mV | 191.6 mV | 166.8 mV |
| bench cost | 22.0 CPU min | 22.4 CPU min | 24.9 CPU min |

Before the DAC's sources went to 2 fins the ff run stopped on the DAC (its first step ran the wrong
way, -0.21 mV: with the kick's rectified rise gone from ib the 1-fin DAC's unit was smaller than
its turn-on). Dies 3 and 13, which timed out at tt before, calibrate (the four-slicer deck with
every draw: design runs of the intermediate circuits, the parks at vdd and branch 3 resized).
Where the reach now stands: the four slicers together reach 38 to 40 mV, against a largest raw
offset of 33 mV; one slicer beside stand-ins reaches 40 to 43 mV, and its mean step stays 1 to
9 % above the four's (the clock edges differ; not broken down).
