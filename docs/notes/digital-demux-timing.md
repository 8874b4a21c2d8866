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
