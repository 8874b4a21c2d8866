* dff: positive-edge D flip-flop, true single-phase clock (TSPC), for the 1:4 demultiplexer.
*
* Ports: d ck q vdd vss. q takes d at the rising edge of ck.
*
* Topology (nine transistors and an output inverter, one clock phase, no local clock inverters):
*   stage 1  x = not d while ck is low (Np1 from vdd on d, Np2 on ck, Nn1 on d to vss); while ck
*            is high x can only fall, so a change of d after the edge cannot reach y.
*   stage 2  y precharged high while ck is low (Np3); while ck is high y = not x (Nn2 on x over
*            Nn3 on ck), evaluating at the rising edge: y = d.
*   stage 3  qb = not y while ck is high (Np4 on y, Nn4 on ck over Nn5 on y); while ck is low qb
*            holds (Nn4 off, and y is high so Np4 is off).
*   output   q = not qb (inverter, 2 fins each, for one flip-flop input and its wire).
* Why TSPC and not a static master-slave: the lane simulates four demultiplexers of sixteen
* flip-flops each through hundreds of bits; this cell has half the devices of a static
* transmission-gate flip-flop with clocked keepers, and one clock pin of four gates. Its
* dynamic nodes hold for at most half a clock period: 62.5 ps on the 8 GHz clocks and 250 ps on
* the 2 GHz output clock, against node capacitances of about 0.3 fF plus wire (estimated);
* regular-threshold devices keep the leakage over that time small (not measured on this cell: the
* demultiplexer bench, benches/design/dig_demux.py, checks the streams at 100 C, the ss corner).
* Sizes: 1 fin on the data and precharge devices, 2 fins on the stacked evaluation devices
* (Nn2, Nn3, Nn4, Nn5: a stack of two needs twice the width for the same pull-down), and 2 fins
* on the output inverter.
* Every internal net carries its 0.15 fF local wire load; the ports' wires are the level above's.
.subckt dff d ck q vdd vss
Np1 xa d vdd vdd pmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Np2 x ck xa vdd pmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nn1 x d vss vss nmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Np3 y ck vdd vdd pmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nn2 y x ya vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nn3 ya ck vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Np4 qb y vdd vdd pmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nn4 qb ck qa vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nn5 qa y vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq1p q qb vdd vdd pmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq1n q qb vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Cw_xa xa vss 0.15f
Cw_x x vss 0.15f
Cw_y y vss 0.15f
Cw_ya ya vss 0.15f
Cw_qb qb vss 0.15f
Cw_qa qa vss 0.15f
.ends dff
