# pi_slice: the interpolators as drawn, far outside their rows

**Symptom.** With die 1's draws (kascaderx/mismatch.py, the specification's sigma) the light run
(kascaderx/pi_meas.py `light`, codes 0 to 15 on the four clock nets, codes 16 to 63 by the
quadrant fold) gave a step of 8.07 ps and an INL of 9.18 ps at tt, against 3.40 / 3.00 ps with
matched devices; at ss 8.47 / 6.73 ps. (Schematic; commit a92e10c's cells; scratch script
(not committed) calling `pi_meas.measure(run, folder, range(16), "light", NETS, draws)` and
`pi_meas.step_inl`, standalone runs, KASCADERX_JOBS=2, 2026-12-21.)

**Analysis: which draws move the phase.** Die 1's draws on one group of devices at a time, the
rest matched, tt, the same light run. Each net's phase less the matched phase over codes 0 to 15:
its mean, and the spread about that mean (the part that is a step or an INL within a quadrant).

| draws on                                    | ckd mean | ckd_b mean | cke mean | cke_b mean | spread about the mean |
|---|---|---|---|---|---|
| all 474 of rx_clocks and bias_gen's 13      | +8.67    | +3.26      | +2.78    | -0.28      | -2.4 to +3.1 |
| current sources (Ncs*, 40)                  | -0.03    | -0.06      | -0.21    | -0.19      | -0.9 to +0.8 |
| pairs (Npa*, Npb*, 80)                      | +0.01    | -0.09      | +0.01    | +0.05      | within 0.15 |
| switches (Nsw*, 40)                         | +0.01    | -0.02      | +0.00    | +0.03      | within 0.1 |
| restoring stage (Ni1-Ni4, Nxc, 40)          | +1.47    | +0.52      | +1.27    | -0.74      | -0.4 to +0.4 |
| clock buffers (16)                          | +0.06    | +0.15      | -0.02    | -0.68      | within 0.1 |
| bias_gen, bias diodes, decoders, div2       | +5.86    | +5.82      | +1.71    | +1.72      | -0.9 to +0.9 |

Within the last group (codes 0, 4, 8, 12): bias_gen's draws alone +2.2 to +3.3 ps on the data
slice and +1.5 to +2.3 ps on the edge slice (its shared mirror moves both slices' 20 uA); the
decoders' draws at most 0.12 ps (static CMOS levels); one draw of +10 mV on the data slice's bias
diode Nbd +0.38 to +0.71 ps, and -10 mV on bias_gen's Nppid (the data slice's mirror output)
+0.32 to +0.60 ps. So the phase follows the slice's current: about 0.05 ps per % of current
(estimated from the diode's gm/Id of 14 /V), and the slice's current is set by devices of
l = 20 nm, 4 fins: Nbd in the slice (21 % of current a sigma) and Nppid, Nppie and the shared
Nmir, Npdio in bias_gen. The unit current sources' own draws (28 % of a unit's current a
sigma) move the weights, the spread within a quadrant.

Within the restoring stage (die 1 with one subgroup's draws left out, the sources already at
80 nm, codes 0, 4, 8, 12): the second inverters Ni2 carry -7.6 to +3.4 ps a net, the third and
fourth about 1 ps, the cross-coupled pair Nxc 0.15 ps. Each side's first inverter is held at its
own threshold, so the second switches at that threshold plus the difference between the two
inverters' thresholds, referred back to the coupled node through the first's gain: a few mV on a
node that moves about 3 mV a ps. This is a constant offset a net, the same at every code.

**What the fold does with it.** The light run takes ckd at codes 16 to 31 from cke at 0 to 15,
32 to 47 from ckd_b and 48 to 63 from cke_b. A constant offset between two nets (the data slice
against the edge slice, out_p against out_n) then becomes a step at the quadrant boundaries:
die 1 at tt stepped -4.6 ps at 15 -> 16 and +8.1 ps at 63 -> 0 (cke_b at code 15 to ckd at code
0, +8.95 ps of offset between them). On a die these are the edge slice's spacing error and the
data clock's duty-cycle error, static; the data slice's own step at those codes (its quadrant-1
cells against its quadrant-0 cells) is not measured by the fold. Measuring the data slice as
drawn needs its 64 codes (about four times the light run's CPU); not done here.

**Attempts** (light runs, schematic, standalone, each with its own matched run; die 1 unless
said).
1. Current sources and the bias diode at l = 80 nm, the same fins (kept). Unit current 10.9 uA
   at tt (10.8 before); gm/Id 11.6 /V (16.4) and sigma 8.7 mV (17.3): 10 % of a unit's current a
   sigma (28 %); the diode 8 % (21 %). Die 1 at tt: step 5.85 ps, INL 6.26 ps (8.07 / 9.18); the
   spread within a quadrant halved (ckd -1.0 to +1.6 ps). At ss 8.14 / 6.41 ps (8.47 / 6.73):
   within each quadrant every step is 0.5 to 3.2 ps, and the fold's boundary steps carry the
   rest (+8.1 ps at 63 -> 0). Matched at tt 3.36 / 2.97 ps (3.40 / 3.00), at ss 2.66 / 2.48 ps.
   Bench `pi` at ss (matched, this step alone): step 2.680 ps, INL 2.454 ps (the sign-off run of
   48be115: 2.671 / 2.444), no code retried. Time points of the light chains at tt: 542 a
   simulated ns, as before.
2. With 1, the first, second and third restoring inverters at 8, 8 and 4 fins (2, 2, 2): die 1 at
   tt 3.77 / 5.16 ps, the nets' offsets within 1.6 ps; but matched the step grew to 4.03 ps at tt
   (INL 3.88) and to 3.06 ps at ss, over the binding 3 ps: the first inverter's larger gate (and
   its Miller capacitance) loads the coupled node, which changes the waveform that the stage
   sums. Not kept.
3. With 1, the first three at 4 fins: matched step 3.82 ps at tt (INL 3.58); die 104 at ss
   settled (docs/notes/pi-die-stall-second-inverter.md). Not kept, for the matched step.
4. With 1, the second inverter AC-coupled and self-biased as the first (5 fF, 20 kOhm), so that
   the first's threshold no longer sets where the second switches: the chains' operating point
   failed at ss ("trouble with node ck0", every inverter of the chain at its threshold); at tt
   the matched INL rose to 4.43 ps (step 3.49) and die 1 left all 16 codes unsettled in its
   chains. Not kept.
5. With 1, the first inverter's feedback resistor at 40 kOhm (20 kOhm), kept. It is that
   inverter's load at 8 GHz, so its gain limit doubles and the second inverter's threshold
   offset, referred to the coupled node, halves; the coupling's time constant doubles to 0.2 ns.

| light run, step / INL (ps) | tt | ss | ff |
|---|---|---|---|
| matched, before (a92e10c's cells) | 3.40 / 3.00 | 2.68 / 2.46 (the cell's earlier light run) | 4.24 / 4.54 (the same) |
| matched, 1 and 5 | 2.91 / 2.02 | 2.48 / 1.65 | 3.79 / 3.29 |
| die 1, before | 8.07 / 9.18 | 8.47 / 6.73 | 5.70 / 8.84 |
| die 1, 1 alone | 5.85 / 6.26 | 8.14 / 6.41 | not run |
| die 1, 1 and 5 | 4.13 / 4.85 | 5.74 / 4.88 | 4.12 / 4.81 |

With 1 and 5, die 1's four nets sit +3.2 / +2.4 / +1.8 / -0.7 ps (tt) and +4.4 / +3.2 / +2.6 /
-0.7 ps (ss) from the matched phases (ckd, ckd_b, cke, cke_b), within +-1.1 ps of that within a
quadrant: the largest step is the fold's 63 -> 0 (cke_b at code 15 to ckd at code 0), 4.13 ps at
tt, 5.74 ps at ss (at ff 4.12 ps within a quadrant, where the matched step is 3.79 ps), against
3 ps. The INL meets 6 ps at all three corners. Bench `pi` (matched) with 1 and 5: step 2.856 /
2.454 / 3.801 ps, INL 1.977 / 1.628 / 3.236 ps at tt / ss / ff (sign-off run: 3.406 / 2.671 /
4.399 and 3.006 / 2.444 / 4.532 ps).

**Left.** What still sets die 1's step is the constant offset between the four nets: the
restoring stage's threshold offsets (halved, not removed) and the slice current from bias_gen
(not part of the interpolator cell: its Nppid, Nppie, Nmir and Npdio are l = 20 nm, 4 fins,
where the front end's mirrors are l = 80 nm, 20 fins for the same reason). A code map cannot
remove a constant offset between nets; on a die it is the edge slice's spacing error and the
data clock's duty-cycle error, which a calibration of the edge slice's code against the data
slice's (one offset) and of the duty cycle would take out. A faithful drawn table of the data
slice would need its 64 codes on ckd in the light run (about four times its CPU). Not tried for
lack of time: a feedback resistor above 40 kOhm (a slower coupling again), and bias_gen's
mirrors at l = 80 nm (another cell; tried since, the third attempt below).

**Lane check.** Bench `lane` at ss (benches/lane.py --corner ss, die 1, KASCADERX_JOBS=2,
schematic, commit a92e515's cells, 2026-12-21; 1653 CPU s): codes 1 / 29 30 21 41 / 45 / 13 (the
sign-off run's at ss), 0 bit errors in 297, eye 228.2 mV / 0.872 UI (sign-off run of 48be115:
220.1 mV / 0.872 UI), latency 14.39 UI (14.47), 0.0641 pJ/b at ss, model eye 233.7 mV (190.0),
pd_eye_error 2.4 % (13.7 %). The lane at tt and ff was not run.

**Third attempt at die 1's step: bias_gen's interpolator mirrors at l = 80 nm** (kept). What was
left after attempts 1 and 5 included the slices' currents, which bias_gen's branch 1 sets: Nref,
Nmir, Npdio, Nppid and Nppie at l = 20 nm, 4 fins, 15 mV of threshold sigma each (15 to 20 % of
a slice's current a sigma). Nppid against Nppie is a constant offset between the data and the
edge slice; Nref, Nmir and Npdio move both slices' currents together. Change (no new transistor):
Nref and Nmir at l = 80 nm, 16 fins (the same W/L, sigma 3.75 mV); Npdio, Nppid and Nppie at
l = 80 nm, 12 fins (sigma 4.33 mV). Why 12 fins and not 16 for the PMOS: pg also drives the
slicers' branch (Npsub, l = 20 nm); at 16 fins the longer diode's Vsg fell 18 mV at tt, Npsub lost
19 % of its 5.2 uA and the slicers' diode current rose about 4 %; at 12 fins pg is within 3.1 mV
of before and the slicers' diode current within 0.6 % at tt, ss and ff. Operating point (the
light deck at code 0, a scratch script printing bias_gen's device currents, schematic):
Nppid and Nppie 20.0 / 18.8 / 20.8 uA at tt / ss / ff (19.4 / 17.9 / 20.8 before: the longer
outputs lose less to their vds), the front-end mirrors unchanged (Npls 20.45 / 17.20 / 25.91 uA).

| light run, step / INL (ps) | tt | ss | ff |
|---|---|---|---|
| matched, 1 and 5 (before) | 2.91 / 2.02 | 2.48 / 1.65 | 3.79 / 3.29 |
| matched, with the mirrors | 2.90 / 2.01 | 2.46 / 1.62 | 3.79 / 3.29 |
| die 1, 1 and 5 (before) | 4.13 / 4.85 | 5.74 / 4.88 | 4.12 / 4.81 |
| die 1, with the mirrors | 3.55 / 4.20 | 4.91 / 4.41 | 4.00 / 4.55 |

(Schematic; standalone light runs of the worktree's cells on commit 508cac5 with this bias_gen,
KASCADERX_JOBS=2, 2026-12-21, the same scratch script as attempts 1 to 5.) Die 1's largest
backward step: -1.62 / -2.64 / -0.62 ps at 47 -> 48 (-2.10 / -3.07 / -1.01 before). Its nets now
sit +1.5 / +1.4 / +1.3 / -1.2 ps (tt), +2.4 / +2.0 / +1.6 / -1.6 ps (ss) and +0.3 / +0.0 / +0.6 /
-1.7 ps (ff) from the matched phases (ckd, ckd_b, cke, cke_b): the data and edge slices now differ
by at most 0.8 ps at ss (1.8 ps before), and what is left is the offset between each slice's two
outputs (cke against cke_b 3.2 ps at ss), the restoring stage's threshold offsets. The step still
misses 3 ps at every corner: at tt and ss the fold's 63 -> 0 (cke_b at code 15 to ckd at code 0),
at ff 21 -> 22 within a quadrant (the matched step there is 3.79 ps). The matched phases moved by
at most 0.19 ps (ss), the matched light run's step and INL by at most 0.03 ps.
Bench `pi` (matched, the next-stage load; benches/pi.py --corner ss --dir under build/,
schematic, the same cells, KASCADERX_JOBS=2): step 2.454 ps, INL 1.605 ps at ss (2.454 / 1.628
with 1 and 5), code-change peak 6.86 ps, settling 0.58 ns, no code run again, load shift
0.0019 ps: `pi_step_ss` and `pi_inl_ss` stay met. Cost: no transistor added; the chains'
windows 6.52 periods a code at ss (6.44 before, +1.2 %), the light run's chains' simulated
length within -1 to +3 % of before at the three corners. The CPU seconds of these runs (bench
`pi` at ss 694 s against 537 s; the light runs 146 to 159 s against 79 to 122 s) rose with the
machine's load rather than the deck: the bench's load check, the same fixed work on both
cells, took 179 s against 127 s in the same runs; a clean figure needs a quiet machine and was
not taken. Energy: Nppid and Nppie carry about 0.6 uA more each at tt, about 1.2 uA from vdd,
under 0.1 % of the lane's current (0.082 pJ/b stays, to the digits quoted).
Bench `pi` at tt and ff too (the same command and cells): step 2.846 / 3.787 ps, INL 1.964 /
3.236 ps (2.856 / 3.801 and 1.977 / 3.236 with 1 and 5), no code run again: `pi_inl` met at every
corner, `pi_step` met at tt and missed at ff (stretch) as before. Dies 2 and 4 at ss (light run,
the same cells): die 2 8.61 / 5.71 ps (8.45 / 5.63 before), backward -4.76 ps at 15 -> 16; die 4
6.78 / 5.73 ps (6.95 / 5.81), backward -3.37 ps at 63 -> 0. Die 2's data slice sits about 5 ps
from its edge slice, which the mirrors no longer set (the slices' own bias diodes and restoring
stages; not split further), so the change helps a die only as far as its mirror draws mattered.
Dies 3 and 5 to 8 at ss too (the same runs): step 4.55 / 2.83 / 4.61 / 7.22 / 5.15 ps (4.36 /
2.76 / 5.27 / 7.86 / 5.27 before), INL 4.72 / 3.31 / 3.94 / 5.22 / 3.50 ps (4.66 / 3.37 / 4.40 /
5.65 / 3.80): five of the eight dies better, three (2, 3, 5) up 0.07 to 0.19 ps; every die's INL
within 6 ps (3.31 to 5.73 ps).
Found on the way (operating point at ss, not changed here): Nppid's |vds| is 0.232 V against a
|vdsat| of 0.243 V at l = 80 nm (gm/Id 9.0 /V), which is why it carries 7 % less than Npdio at ss;
at tt 0.289 / 0.180 V. A lower slice diode voltage or cascoded outputs would take that out.
