* div2: divide-by-two for the clock chain ckd (8 GHz) -> 4 GHz -> 2 GHz (ck2g) -> 1 GHz ->
* 500 MHz (ck500m). Four in a chain (levels/rx_clocks.sp).
*
* Ports: ck q q_b vdd vss. q toggles at each rising edge of ck; q_b is its complement.
*
* Topology: a true single-phase clock (TSPC) flip-flop whose inverted storage node feeds its own
* data input, the usual divider at this clock rate: one clock phase, no local clock inverter, so
* the only delay from ck to q is two evaluating stages and the output inverter.
*   stage 1  x = not qb while ck is low (Np1, Np2 on ck, Nn1)
*   stage 2  y precharged high while ck is low (Np3); y = not x = qb when ck rises (Nn2 over Nn3)
*   stage 3  qb = not y while ck is high (Np4, Nn4 on ck over Nn5); held while ck is low
*   so each rising edge of ck turns qb over. q = not qb (Nq1), q_b = not q (Nq2).
* Power-up: no reset. Whatever state the operating point leaves, the loop holds one inversion
* per clock cycle, so it divides from the first edges (a stage that starts mid-rail resolves
* within a cycle; it cannot stick, as nothing in it is bistable while the clock runs). The phase of
* q against the clock is then set by the first edge: the lane's bit alignment takes any phase.
* Sizes: evaluating stacks 2 fins, Np4 2 fins (it drives stage 1 and the output inverter), the rest 1 fin, as in cells/dff.sp; the output inverter that
* drives q is 10 fins (the next divider's clock pin, and for ck2g four demultiplexers' clock pins,
* about 20 fins of gate, and 4.5 fF of wire); q_b drives only its wire, 1 fin.
* Measured in the lane (kascaderx.lane --codes with the last sign-off run's codes, die 1 as drawn,
* commit 44a03b0, schematic): ck2g's mean period after the first 40 UI 500.002 ps at tt, ss
* and ff, so the chain divides by four from the lane's matched operating point. Earlier, in
* bench `pi` at commit d3963b5 (the chain of four on ckd with the lane's loads of then): 501.3 ps at
* tt and ss over each chain of codes, the 0.2-0.3 % above 500 ps ckd's own phase ramp over the
* codes (half a period over a chain's 32 codes).
* Every internal net carries its 0.15 fF local wire load; the ports' wires are the level above's.
.subckt div2 ck q q_b vdd vss
Np1 xa qb vdd vdd pmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Np2 x ck xa vdd pmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nn1 x qb vss vss nmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Np3 y ck vdd vdd pmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nn2 y x ya vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nn3 ya ck vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Np4 qb y vdd vdd pmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nn4 qb ck qa vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nn5 qa y vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nq1p q qb vdd vdd pmos_lvt l=20n nfin=10 aseo=7.29e-15 adeo=7.29e-15 pseo=5.94e-07 pdeo=5.94e-07
Nq1n q qb vss vss nmos_lvt l=20n nfin=10 aseo=7.29e-15 adeo=7.29e-15 pseo=5.94e-07 pdeo=5.94e-07
Nq2p q_b q vdd vdd pmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nq2n q_b q vss vss nmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Cw_xa xa vss 0.15f
Cw_x x vss 0.15f
Cw_y y vss 0.15f
Cw_ya ya vss 0.15f
Cw_qb qb vss 0.15f
Cw_qa qa vss 0.15f
.ends div2
