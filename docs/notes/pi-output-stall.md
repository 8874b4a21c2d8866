# pi_slice: outputs stop toggling when the cell current drops

Symptom: after the current cells were moved to source switches (2-fin sources, 2-fin switches
a unit), the unit current fell from about 9.7 uA to 7.3 uA (the switch takes 19 mV of the
source's small overdrive), 117 uA in all at tt. Then:
- cross-coupled pair at bp/bn, ss (pi_sweep half 0): out_p stuck high, out_n low from power-up;
- cross-coupled pair at cp/cn, tt (pi_sweep half 0): out_p and out_n toggle at codes 0 and 16
  and up, and sit high at codes 1 to 15, where the I and Q weights mix and the swing of
  xp - xn is smallest; at ss nothing toggles.

Cause: the restoring stage is DC-coupled, and the mirror amplifier's output swing (about 0.27 V
at tt with the full current) only just spans the first inverter's threshold; a smaller xp - xn
swing no longer crosses it, and a latch then holds the state.

Second try: 3-fin sources and 3-fin switches a unit (about 11 uA a unit), cross-coupled pair
back at bp/bn. tt: every code toggles (largest step 2.76 ps, duty 52-55 %). ss: codes 7 to 11
and 22 to 27 (mid-quadrant, smallest swing) still do not toggle.

Fix taken: the amplifiers are gone; each of xp, xn drives a 20 fF coupling capacitor into an
inverter held at its own threshold by a 50 kOhm feedback resistor, then three inverters, with
the weak cross-coupled pair after the third. Each side switches at its own node's mean, so no
threshold has to match. pi_sweep half 0: every code toggles at tt and at ss.
