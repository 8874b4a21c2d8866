# Link model: the pulse's run of zeros had not settled

**Symptom.** The first cut of `kascaderx/pulse.py` ran two decks a boost code: the pattern
(8 zeros, the single one, zeros, then a run of ones and of zeros) and a run of zeros alone, and
took the pulse as their difference, the single one launched 1.1 ns after the transmitter left its
mid level. At tt, boost code 3 (schematic, ngspice, channel, front end, four clocked slicers):
pulse peak 287.6 mV, zero level -124.9 mV. The run of zeros was still settling when the pulse
came through: its mean over a clock period was -113.4 mV at 1.5 ns, -121.8 mV at 2.5 ns,
-124.8 mV at 5 ns and -124.9 mV at 9 ns (the channel's long skin-effect tail after the
transmitter's move from its mid level to the zero level). The pulse was taken on a baseline
about 9 % short of the long run of zeros that the specification's section 4 names. The two decks
also cost 264 CPU s a code (2 x 9.2 ns with clocked slicers, tt), about 18 CPU minutes for four
codes.

**Fix.** One run a code (`kascaderx/pulse.py`, docstring): 80 zeros (5 ns) first, with the
slicers' clock sources held low until 9 clock periods before the single one (the settling is
cheaper unclocked), then the pattern. The run of zeros' response is read from the same run: the
clocked run of zeros repeats every 125 ps (the slicers' kickback), so its mean profile over the
4 clock periods before the pulse reaches the receiver, repeated, is the reference. What it
leaves is its drift, which the run reports: 0.08 to 0.11 mV/ns with 80 zeros, 0.003 to 0.007
mV/ns with 128 (tt, codes 0 to 3). At tt, code 3 the settled run gives a pulse peak of 279.7 mV
and a zero level of -124.4 mV; the model's worst-case eyes from 80 and from 128 zeros agree
within 1 mV (code 0: 196.3 and 195.7 mV; code 3: 138.0 and 137.6 mV), so the bench uses 80.

**Rejected on the way.** Slicers unclocked for the whole run would cost 4.6 times less, but the
pulse then differs from the clocked one by up to 19.7 mV at its main cursor (the slicers'
kickback on the slicer net), and the PRBS7 eye built from it is 134 mV against 171 mV (tt,
code 3, model over the lane's 295 bits). The unclocked run also stopped with "timestep too
small" at 6.175 ns, at a corner of the transmitter's PWL with a 2 ps largest step
(docs/notes/lane-timestep.md); `pulse.responses` retries a run that stops so with a 1.5 ps
largest step.

**Also met.** With the slicer's calibration inverter (the net calb, which only gates drive),
the operating point's first try can meet a singular matrix: at tt, boost code 2 with the plain
Newton start, and at ff, codes 0 and 2 with a start in gmin stepping (`.option noopiter`).
ngspice then went on and the runs completed, but `runenv.ngspice` rightly counts the warning as
a failure, and a failed full run costs 2.5 CPU minutes. Each code's run now first tries its
operating point alone (the deck stopped at 4 ps) with the gmin-stepping start, then with the
plain one, and runs the pulse with the first that passes; a run stops only if both fail.

**Later.** The run now settles 56 zeros (3.5 ns) and starts the slicers' clocks 4 periods before
the reference window; the model takes the run of zeros' remaining drift off with the channel's
and front end's linear response (docs/notes/model-pulse-cost.md).
