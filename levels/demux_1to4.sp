* demux_1to4 (a level above its leaf cells, the dff flip-flops; .included by the decks, never
* listed as a cell): CMOS 1:4 demultiplexer from one slicer's 8 Gb/s output to four 2 Gb/s streams,
* outputs launched by the falling edge of ck2g. Four in the lane (levels/rx_lane.sp): de, do, ee, eo.
*
* Ports: d       the slicer's q_p (rail to rail, held for its whole clock period)
*        ck      that slicer's clock (ckd, ckd_b, cke or cke_b); the slicer decides on its rise
*        cks     the clock whose rising edge samples ck2g: one port more than the specification's
*                page "kascaderx blocks and ports" lists, because the four slicer clocks sit at
*                four phases spread over the 125 ps period, and ck2g's edges come a fixed divider
*                delay after ckd's rise, so no one edge of every slicer's own clock is clear of
*                them. The lane gives ckd to both data demultiplexers and cke_b to both edge ones.
*        ck2g    the 2 GHz stream clock from the divider chain
*        (two versions: demux_1to4_late loads its 4-bit group one clock cycle of ck after the
*        cks edge that sees ck2g fall, demux_1to4 on that edge's own flip-flop delay, so that the
*        four demultiplexers cut the bit stream at one 8-bit boundary: demux_1to4 on de,
*        demux_1to4_late on do, ee and eo)
*        q_0..q_3  the streams, q_0 the earliest bit of each group of four
*
* Topology (every flip-flop a cells/dff.sp, positive-edge, single-phase clock; 13 flip-flops in
* demux_1to4 and 14 in demux_1to4_late, against 16 and 17 with the load multiplexers before):
*   1. ckb = not ck. A 4-deep shift register on ckb (the falling edge of ck, the middle of the
*      slicer output's valid window): s0 the newest bit, s3 the oldest. It is the only part
*      clocked at 8 GHz besides the one or two flip-flops of step 2.
*   2. Local quarter-rate load clock lck. ga = ck2g sampled on the rising edge of cks (a 2 GHz
*      square wave in the cks domain); in demux_1to4_late gl = ga sampled on the rising edge of
*      ck, one more flip-flop. lck = not ga (demux_1to4) or not gl (_late): it rises once every
*      500 ps, a flip-flop delay and an inverter after a rising edge of ck (for de, ck is cks),
*      the edge after ck2g has fallen.
*   3. Load register l0..l3: four flip-flops clocked by lck, taking (s3, s2, s1, s0). lck rises
*      a flip-flop and an inverter delay (about 35 to 70 ps) after ck's rise, half a period
*      from the shift register's own edges (ck's falls), so the shift register has held its
*      value for about 30 to 60 ps before and holds it some 60 ps after: no multiplexer, no
*      enable and no fast-clock toggling in the load register; it changes once in 500 ps.
*   4. Output register: q_k = l_k sampled on the falling edge of ck2g (the rising edge of ck2gl,
*      ck2g through a local three-inverter buffer, so the ck2g pin sees one small gate). The load
*      registers of all four demultiplexers change 100 to 300 ps after that edge (see the timing
*      below), so it samples them settled, with more than 100 ps to spare on either side.
* Timing (source phases, ckd rising at 0 mod 125 ps, ck2g rising E = 20 to 60 ps after ckd, so
* falling at E + 250):
*   ga falls at the first cks edge after ck2g's fall: 375 ps for the data (ckd), 343.75 ps for
*   the edge demultiplexers (cke_b); lck rises a flip-flop delay after 375 ps (de: ga itself),
*   406.25 ps (ee, gl on cke), 437.5 ps (do, gl on ckd_b) and 468.75 ps (eo, gl on cke_b). The
*   groups taken hold the decisions up to 250 (de), 281.25 (ee), 312.5 (do) and 343.75 ps (eo):
*   de, ee, do, eo in the order bits and edges arrive, and d_0..d_7 carry bits 8n..8n+7, e_k the
*   edge between bits 8n+k and 8n+k+1 (the same groups, at the same ck2g edge, as the former
*   load-multiplexer circuit; checked at tt, ss and ff with the real divider chain:
*   benches/design/dig_demux.py). The load registers change from about 425 to 560 ps, the output
*   register samples at E + 250 (+ its buffer) and E + 750: more than 100 ps from either.
* Sizes: flip-flops as in cells/dff.sp. ckb inverter 3n/4p: it clocks four flip-flops (about 24
* fins of gate and their wire), an inverter fan-out of about 3.5 for a sharp edge (the former
* 6n/8p clocked nine). lck inverter 3n/4p for the same four-flop load; it is the only load on ga
* or gl, whose 2-fin output inverter so sees 7 fins. ck2g buffer 1n/2p (the pin's one small
* gate), 2n/3p, then 4n/6p (four flip-flops). All regular-threshold, l = 20 nm.
* Every internal net carries its 0.15 fF local wire load; the ports' wires are the level above's.
.subckt demux_1to4 d ck cks ck2g q_0 q_1 q_2 q_3 vdd vss
Nckbp ckb ck vdd vdd pmos_rvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nckbn ckb ck vss vss nmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Xs0 d ckb s0 vdd vss dff
Xs1 s0 ckb s1 vdd vss dff
Xs2 s1 ckb s2 vdd vss dff
Xs3 s2 ckb s3 vdd vss dff
Xga ck2g cks ga vdd vss dff
Nlckp lck ga vdd vdd pmos_rvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nlckn lck ga vss vss nmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Nc2ap ck2ga ck2g vdd vdd pmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nc2an ck2ga ck2g vss vss nmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nc2bp ck2gb ck2ga vdd vdd pmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Nc2bn ck2gb ck2ga vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nc2cp ck2gl ck2gb vdd vdd pmos_rvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nc2cn ck2gl ck2gb vss vss nmos_rvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Xl0 s3 lck l0 vdd vss dff
Xo0 l0 ck2gl q_0 vdd vss dff
Xl1 s2 lck l1 vdd vss dff
Xo1 l1 ck2gl q_1 vdd vss dff
Xl2 s1 lck l2 vdd vss dff
Xo2 l2 ck2gl q_2 vdd vss dff
Xl3 s0 lck l3 vdd vss dff
Xo3 l3 ck2gl q_3 vdd vss dff
* wire loads, local nets
Cw_ckb ckb vss 0.15f
Cw_ck2ga ck2ga vss 0.15f
Cw_ck2gb ck2gb vss 0.15f
Cw_ck2gl ck2gl vss 0.15f
Cw_s0 s0 vss 0.15f
Cw_s1 s1 vss 0.15f
Cw_s2 s2 vss 0.15f
Cw_s3 s3 vss 0.15f
Cw_ga ga vss 0.15f
Cw_lck lck vss 0.15f
Cw_l0 l0 vss 0.15f
Cw_l1 l1 vss 0.15f
Cw_l2 l2 vss 0.15f
Cw_l3 l3 vss 0.15f
.ends demux_1to4


.subckt demux_1to4_late d ck cks ck2g q_0 q_1 q_2 q_3 vdd vss
Nckbp ckb ck vdd vdd pmos_rvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nckbn ckb ck vss vss nmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Xs0 d ckb s0 vdd vss dff
Xs1 s0 ckb s1 vdd vss dff
Xs2 s1 ckb s2 vdd vss dff
Xs3 s2 ckb s3 vdd vss dff
Xga ck2g cks ga vdd vss dff
Xgl ga ck gl vdd vss dff
Nlckp lck gl vdd vdd pmos_rvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nlckn lck gl vss vss nmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Nc2ap ck2ga ck2g vdd vdd pmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nc2an ck2ga ck2g vss vss nmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nc2bp ck2gb ck2ga vdd vdd pmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Nc2bn ck2gb ck2ga vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nc2cp ck2gl ck2gb vdd vdd pmos_rvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nc2cn ck2gl ck2gb vss vss nmos_rvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Xl0 s3 lck l0 vdd vss dff
Xo0 l0 ck2gl q_0 vdd vss dff
Xl1 s2 lck l1 vdd vss dff
Xo1 l1 ck2gl q_1 vdd vss dff
Xl2 s1 lck l2 vdd vss dff
Xo2 l2 ck2gl q_2 vdd vss dff
Xl3 s0 lck l3 vdd vss dff
Xo3 l3 ck2gl q_3 vdd vss dff
* wire loads, local nets
Cw_ckb ckb vss 0.15f
Cw_ck2ga ck2ga vss 0.15f
Cw_ck2gb ck2gb vss 0.15f
Cw_ck2gl ck2gl vss 0.15f
Cw_s0 s0 vss 0.15f
Cw_s1 s1 vss 0.15f
Cw_s2 s2 vss 0.15f
Cw_s3 s3 vss 0.15f
Cw_ga ga vss 0.15f
Cw_gl gl vss 0.15f
Cw_lck lck vss 0.15f
Cw_l0 l0 vss 0.15f
Cw_l1 l1 vss 0.15f
Cw_l2 l2 vss 0.15f
Cw_l3 l3 vss 0.15f
.ends demux_1to4_late
