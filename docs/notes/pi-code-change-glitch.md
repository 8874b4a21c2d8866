# pi_slice: phase glitch after a code change that moves a large cell

Symptom (tt, scratch deck, code 23 to 24 at 0.9 ns, which moves the weight-8 cell from Q to I
and the 1, 2 and 4 cells the other way): out_p's phase went 110.7 -> 119.6 ps for one period,
then settled to 0.6 ps in 0.45 ns and to 0.2 ps in 0.57 ns. Codes that move one small cell
settle at once.

Cause: newly enabled current sources have their gates at 0 V and are charged from the shared
vbn node (20 fF); vbn dips 16 mV (0.338 -> 0.322 V), all 16 units lose about 10 % for about
100 ps, and the common mode of xp/xn rises about 30 mV, which the amplifiers turn into delay.

Not fixed in the first cut. Fixes to try: current cells that stay on and are steered between
the four pairs (the source gates never move), or a larger vbn capacitor (smaller dip, slower
recovery). The sweep allows 0.5 ns a code and reads the last crossing of each window, so codes
reached by such a change carry up to about 0.5 ps of settling error.

At ss (SS, 0.665 V, 100 C, rfac = cfac = 1.15) the same gate-switched design stopped toggling
altogether after such changes: out_p had no edge for 4 periods after 7 -> 8 and for 2 periods
after two later changes (pi_sweep, half 0). The weak cross-coupled inverters hold their state
while the amplifier's swing is low, so a dip in the cell current loses whole clock pulses.

Fix taken: the current-source gates stay at vbn and each cell is switched by an NMOS in its
source instead (cells/pi_slice.sp as it stands); see the cell's comments for the rerun.
