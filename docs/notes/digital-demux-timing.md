# Demultiplexer: three timing slips on the way to a right bit order

**1. Same-edge race in the load enable.** First cut: ga (ck2g sampled on cks) was retimed by a
flip-flop on the demultiplexer's own ckb. For the odd data demultiplexer (ck = ckd_b, cks = ckd),
ckb rises with ckd, the edge that clocks ga: the retiming flop caught ga's new value or its old one
depending on a few picoseconds of skew, and do loaded its group one cycle early (d_1 held the bit
before d_0's). Fix: the retiming flip-flops run on cksb = not cks, half a period after ga, for
every instance; the strap `late` picks the window one cycle later where an instance needs it.

**2. Set-up of the load multiplexer.** With the load enable in the cksb domain, do and ee sampled
it 22 ps after it fell: the multiplexer and the flip-flop's set-up did not fit, and l3 took a bit
it should have held. Fix: the enable is retimed once more on the load register's own clock (ldr),
so it changes just after that clock's edge and has a whole cycle of set-up.

**3. Output register sampled the load register in transition.** With ldr the four load registers
change within about 100 ps just before ck2g's rising edge, where the output register sampled:
do and eo streams took wrong bits. Fix: the output register runs on ck2g's falling edge, 250 ps
from ck2g's rising edge, through a local inverting buffer.

**Since: the load register on a local quarter-rate clock** (docs/notes/demux-quarter-rate-load.md).
The enable of slips 1 and 2 (gb, gc, ld, ldr and the load multiplexers) is gone: the load
register is clocked by lck, which rises once in 500 ps half a period from the shift register's
edges. Slip 1's lesson came back in a new form in the lane at ss, where the interpolator's four
clocks are unevenly spaced (cke_b 82 ps after ckd, not 93.75): a flip-flop sampling a signal of
another interpolator clock's domain half a period later had 16 to 19 ps and missed by a cycle.
Now ck2g is sampled on ckd in every cell and each step into the cell's own clock has about half
a period or more, through ckd's local inverse where the two clocks are half a period apart.
Slip 3's fix is kept unchanged: the output register runs on ck2g's falling edge through the same
buffer; the load registers now change 210 to 325 ps after its clock edge (ck2gl rising) and
settle 165 ps or more before the next (schematic, dig_demux probe at tt, ss, ff and a lane probe
at ss).
