# pi_slice: a die's edge slice stopped toggling at the quadrant's middle codes at ss

**Symptom.** Die 104 (`mismatch.draws(104)`) at ss never trained: its interpolators as drawn
(the light run with the die's draws) left codes 6 to 11 unsettled after the retry ("lane: codes
not settled ..."), where the matched slices settle every code in their chain. Rerun on its own
(light run, codes 6 to 11 in two chains, ss, schematic; the cell with the current sources at
l = 80 nm and the 20 kOhm feedback resistor; a scratch script, not committed, calling
pi_meas.measure as the light run does, 2026-12-21): the
data slice's nets ckd and ckd_b settled at every code (last-three spread 0.001 to 0.026 ps), but
the edge slice's cke had fewer than three rising crossings in the window at codes 6 to 11 and
cke_b at codes 7 to 11: not a slow settling but an output that stopped toggling (or toggled
only now and then), so the bench's test could never pass. All six codes went to the retry.

**Cause.** Each side of the restoring stage is an inverter held at its own threshold by its
feedback resistor (AC-coupled from the integrating node), then a second inverter. The second
inverter switches where the first one's output crosses the second's own threshold, so the
difference of the two thresholds has to be small against the first inverter's output swing.
That swing is the coupled node's (about 100 mV peak to peak) times the first inverter's gain at
8 GHz, which the feedback resistor limits (its load at the clock frequency: gm x Rf, about 4.5 at
ss with 20 kOhm x rfac, the two devices' gm 2e-4 S at 7.6 uA in the operating point). Die 104's edge slice, p side: Ni1 drawn
-14 / +16 mV (NMOS weaker, PMOS stronger: threshold up) and Ni2 +44 / -22 mV (NMOS stronger, PMOS
weaker: threshold down), some 50 mV apart. The summed waveform is smallest at the quadrant's
middle codes (the I and Q weights equal), and at ss it is smallest of all corners: there the
first inverter's output no longer reached the second's threshold on every period. The same
offset, where it is smaller, is the constant phase offset a net of docs/notes/pi-mismatch-sizing.md
(the second inverters' draws moved die 1's nets by -7.6 to +3.4 ps at tt).

**Fix.** The feedback resistor at 40 kOhm (20 kOhm before), the coupling capacitor still 5 fF: the
first inverter's gain limit doubles, and so does its output swing for the same threshold
difference. Die 104 at ss, the same run: every code of 6 to 11 settled in its chain on all four
nets (last-three spread 0.005 to 0.072 ps), none retried. The coupling's time constant is now
0.2 ns (0.26 ns at ss with rfac and cfac): bench `pi`'s code-change settling and the matched
figures are in the cell's comments. Also tried: the first three inverters at 4 fins (2 before),
which halves the threshold sigma: die 104 settled too, but the first inverter's larger gate
loads the coupled node and the matched step rose at tt (3.82 ps against 3.40 ps, light run), so
the resistor was kept instead.

**Check.** Die 104 at ss after the fix: codes 6 to 11 only (the light run's 16 codes and the lane's
training on this die were not run).
