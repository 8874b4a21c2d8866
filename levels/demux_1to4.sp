* demux_1to4 (a level above its leaf cells, the dff flip-flops and the clock inverters inv_3n4p,
* inv_2n3p and ckbuf_inv3; it holds instances and its nets' wires only, no device of its own;
* .included by the decks, never listed as a cell): CMOS 1:4 demultiplexer from one slicer's 8 Gb/s output to four 2 Gb/s streams,
* outputs launched by the falling edge of ck2g. Four in the lane (levels/rx_lane.sp): de, do, ee, eo.
*
* Ports: d       the slicer's q_p (rail to rail, held for its whole clock period)
*        ck      that slicer's clock (ckd, ckd_b, cke or cke_b); the slicer decides on its rise
*        cks     the clock whose rising edge samples ck2g: one port more than the specification's
*                page "kascaderx blocks and ports" lists. The lane gives ckd to all four: ck2g
*                comes from ckd through the divider chain, so its edges lie a fixed E = 35 to
*                65 ps after ckd's rise at every interpolator code, while the other three clocks
*                move against ckd with the code (in the lane at ss, code 13: cke 23.7, ckd_b
*                51.7 and cke_b 82.0 ps after ckd instead of 31.25, 62.5 and 93.75), so that no
*                other clock's edge stays clear of ck2g's (cke_b, which the edge cells used
*                before, came 19 ps after ck2g's fall there and missed it).
*        ck2g    the 2 GHz stream clock from the divider chain
*        q_0..q_3  the streams, q_0 the earliest bit of each group of four
* Four versions, one for each way from ckd to the cell's own clock: demux_1to4 (de, ck = ckd),
* demux_1to4_late (ee, cke, about a quarter of a period after ckd), demux_1to4_do (do, ckd_b,
* half a period after ckd) and demux_1to4_eo (eo, cke_b, about three quarters of a period after
* ckd). They differ only in the one or two flip-flops of step 2.
*
* Topology (every flip-flop a cells/dff.sp, positive-edge, single-phase clock; 14 flip-flops in
* demux_1to4 and 15 in the others, against 16 and 17 with the load multiplexers before):
*   1. ckb = not ck. A 4-deep shift register on ckb (the falling edge of ck, the middle of the
*      slicer output's valid window): s0 the newest bit, s3 the oldest. In demux_1to4 and
*      demux_1to4_do (the data halves, behind dfe_sel, and the error slicer xe) ckb comes from ck
*      through seven inverters (six inv_2n3p, then inv_3n4p) instead of one: the selected
*      decision settles the slicer's clock-to-output plus dfe_sel after ck's rise (67 ps at ss)
*      and holds to the other half's next decision plus dfe_sel's select path (124 ps after
*      ck's rise at ff, 166 at ss), and the flip-flop's set-up for falling data is 17 to 23 ps,
*      so the capture sits six inverters later than ck's fall, about the window's middle
*      (design notes "DFE selection timing" and "DFE selection: the shift register took the
*      selected decision too early at ss").
*   2. Local quarter-rate load clock lck, rising once every 500 ps a flip-flop delay and an
*      inverter after a rising edge of ck. ga = ck2g sampled on cks (ckd): a 2 GHz square wave
*      in the ckd domain. Then into the cell's own clock, each step with at least about half a
*      period less a flip-flop delay of set-up and more of hold, whatever the code:
*        demux_1to4:      gl = ga on ck (ckd itself, a plain shift pair);      lck = not gl
*        demux_1to4_late: gl = ga on cksb = not cks (local inverter, so the step is ckd's own
*                         high time, not the skew of two interpolator outputs), gl2 = gl on ck
*                         (cke, about 94 ps after cksb); lck = not gl2
*        demux_1to4_do:   gl = ga on cksb, gl2 = gl on cksb (a plain shift pair on one net);
*                         lck = not gl2. ckd_b, do's own clock, rises at nominally the instant
*                         cksb does, so gl2 on ckd_b (this cell's former form, demux_1to4_late)
*                         crossed between two clocks with no set-up or hold of its own: its hold
*                         was the flip-flop's clock-to-output and cksb's delay less the skew of
*                         ckd_b against ckd's fall. Now the one crossing into ck's domain is the
*                         load register's (step 3), half a period from the shift register's
*                         edges (docs/notes/demux-do-crossing.md).
*        demux_1to4_eo:   gl = ga on ck (cke_b, three quarters of a period after ckd),
*                         gl2 = gl on ck (a plain shift pair);                  lck = not gl2
*   3. Load register l0..l3: four flip-flops clocked by lck, taking (s3, s2, s1, s0). lck rises
*      half a period from the shift register's own edges (ck's falls; in demux_1to4_do cksb's
*      rises, ckd's falls, stand for ck's rises, so a skew of ckd_b against ckd moves lck against
*      the shift register by as much, out of about 45 ps on either side), so the shift register has
*      held its value for about 60 ps before and holds it 45 to 55 ps after (40 ps or more in
*      the lane at ss, where the clocks are unevenly spaced; in demux_1to4_do, whose lck follows
*      cksb's inverter rather than ckd_b's buffer, 68 to 72 ps before and 35 to 47 ps after at
*      tt, ss and ff, benches/design/dig_demux.py CORNER 40 div, commit 3af570b): no multiplexer, no enable and no
*      fast-clock toggling in the load register; it changes once in 500 ps.
*   4. Output register: q_k = l_k sampled on the falling edge of ck2g (the rising edge of ck2gl,
*      ck2g through a local three-inverter buffer, so the ck2g pin sees one small gate). The load
*      registers change 210 to 325 ps after that edge and settle 165 ps or more before the next.
* Timing (source phases, ckd rising at 0 mod 125 ps, ck2g rising E after ckd and falling at
* E + 250): ga falls after R = 375 ps, the first ckd rise after ck2g's fall. The load clocks
* rise after 500 (de: R + 125), 531.25 (ee: cksb at R + 62.5, then cke), 562.5 (do: cksb, then
* cksb again) and 593.75 ps (eo: cke_b at R + 93.75, then cke_b), so the groups taken hold the
* decisions up to 375 (de), 406.25 (ee), 437.5 (do) and 468.75 ps (eo): de, ee, do, eo in the
* order bits and edges arrive, and d_0..d_7 carry bits 8n..8n+7, e_k the edge between bits 8n+k
* and 8n+k+1 (checked at tt, ss and ff with the real divider chain,
* benches/design/dig_demux.py, and in the lane at ss, where the clocks are unevenly spaced).
* The output register samples them at E + 750: one ck period (2 UI) less latency than the
* former circuit, whose groups waited from 437.5 to 531.25 ps for the same edge.
* Sizes: flip-flops as in cells/dff.sp. The delay inverters before ckb in demux_1to4 and
* demux_1to4_do: inv_2n3p six times (5 fins on ck, lighter than the single inv_3n4p before;
* each drives the next's 5 or 7 fins, for about 4 to 7 ps a stage). ckb inverter cells/inv_3n4p.sp (3n/4p): it clocks four
* flip-flops (about 24 fins of gate and their wire), an inverter fan-out of about 3.5 for a sharp
* edge (the former 6n/8p clocked nine). lck inverter inv_3n4p for the same four-flop load; it is
* the only load on gl or gl2, whose 2-fin output inverter so sees 7 fins. cksb inverter
* cells/inv_2n3p.sp (2n/3p) for one flip-flop's clock (6 fins; two in demux_1to4_do, 12 fins),
* fan-out 1.2 (2.4), so its edge is about as sharp as the clock nets'. ck2g buffer cells/ckbuf_inv3.sp: 1n/2p (the pin's one small gate),
* 2n/3p, then 4n/6p (four flip-flops). All regular-threshold, l = 20 nm.
* Every internal net of the level carries its 0.15 fF local wire load (the leaf cells carry their
* own internal nets'); the ports' wires are the level above's.
.subckt demux_1to4 d ck cks ck2g q_0 q_1 q_2 q_3 vdd vss
Xckd1 ck ckd1 vdd vss inv_2n3p
Xckd2 ckd1 ckd2 vdd vss inv_2n3p
Xckd3 ckd2 ckd3 vdd vss inv_2n3p
Xckd4 ckd3 ckd4 vdd vss inv_2n3p
Xckd5 ckd4 ckd5 vdd vss inv_2n3p
Xckd6 ckd5 ckd6 vdd vss inv_2n3p
Xckb ckd6 ckb vdd vss inv_3n4p
Xs0 d ckb s0 vdd vss dff
Xs1 s0 ckb s1 vdd vss dff
Xs2 s1 ckb s2 vdd vss dff
Xs3 s2 ckb s3 vdd vss dff
Xga ck2g cks ga vdd vss dff
Xgl ga ck gl vdd vss dff
Xlck gl lck vdd vss inv_3n4p
Xck2g ck2g ck2gl vdd vss ckbuf_inv3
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
Cw_ckd1 ckd1 vss 0.15f
Cw_ckd2 ckd2 vss 0.15f
Cw_ckd3 ckd3 vss 0.15f
Cw_ckd4 ckd4 vss 0.15f
Cw_ckd5 ckd5 vss 0.15f
Cw_ckd6 ckd6 vss 0.15f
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
.ends demux_1to4


.subckt demux_1to4_late d ck cks ck2g q_0 q_1 q_2 q_3 vdd vss
Xckb ck ckb vdd vss inv_3n4p
Xs0 d ckb s0 vdd vss dff
Xs1 s0 ckb s1 vdd vss dff
Xs2 s1 ckb s2 vdd vss dff
Xs3 s2 ckb s3 vdd vss dff
Xga ck2g cks ga vdd vss dff
Xcksb cks cksb vdd vss inv_2n3p
Xgl ga cksb gl vdd vss dff
Xgl2 gl ck gl2 vdd vss dff
Xlck gl2 lck vdd vss inv_3n4p
Xck2g ck2g ck2gl vdd vss ckbuf_inv3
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
Cw_ck2gl ck2gl vss 0.15f
Cw_s0 s0 vss 0.15f
Cw_s1 s1 vss 0.15f
Cw_s2 s2 vss 0.15f
Cw_s3 s3 vss 0.15f
Cw_ga ga vss 0.15f
Cw_gl gl vss 0.15f
Cw_cksb cksb vss 0.15f
Cw_gl2 gl2 vss 0.15f
Cw_lck lck vss 0.15f
Cw_l0 l0 vss 0.15f
Cw_l1 l1 vss 0.15f
Cw_l2 l2 vss 0.15f
Cw_l3 l3 vss 0.15f
.ends demux_1to4_late


.subckt demux_1to4_do d ck cks ck2g q_0 q_1 q_2 q_3 vdd vss
Xckd1 ck ckd1 vdd vss inv_2n3p
Xckd2 ckd1 ckd2 vdd vss inv_2n3p
Xckd3 ckd2 ckd3 vdd vss inv_2n3p
Xckd4 ckd3 ckd4 vdd vss inv_2n3p
Xckd5 ckd4 ckd5 vdd vss inv_2n3p
Xckd6 ckd5 ckd6 vdd vss inv_2n3p
Xckb ckd6 ckb vdd vss inv_3n4p
Xs0 d ckb s0 vdd vss dff
Xs1 s0 ckb s1 vdd vss dff
Xs2 s1 ckb s2 vdd vss dff
Xs3 s2 ckb s3 vdd vss dff
Xga ck2g cks ga vdd vss dff
Xcksb cks cksb vdd vss inv_2n3p
Xgl ga cksb gl vdd vss dff
Xgl2 gl cksb gl2 vdd vss dff
Xlck gl2 lck vdd vss inv_3n4p
Xck2g ck2g ck2gl vdd vss ckbuf_inv3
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
Cw_ckd1 ckd1 vss 0.15f
Cw_ckd2 ckd2 vss 0.15f
Cw_ckd3 ckd3 vss 0.15f
Cw_ckd4 ckd4 vss 0.15f
Cw_ckd5 ckd5 vss 0.15f
Cw_ckd6 ckd6 vss 0.15f
Cw_ck2gl ck2gl vss 0.15f
Cw_s0 s0 vss 0.15f
Cw_s1 s1 vss 0.15f
Cw_s2 s2 vss 0.15f
Cw_s3 s3 vss 0.15f
Cw_ga ga vss 0.15f
Cw_gl gl vss 0.15f
Cw_cksb cksb vss 0.15f
Cw_gl2 gl2 vss 0.15f
Cw_lck lck vss 0.15f
Cw_l0 l0 vss 0.15f
Cw_l1 l1 vss 0.15f
Cw_l2 l2 vss 0.15f
Cw_l3 l3 vss 0.15f
.ends demux_1to4_do


.subckt demux_1to4_eo d ck cks ck2g q_0 q_1 q_2 q_3 vdd vss
Xckb ck ckb vdd vss inv_3n4p
Xs0 d ckb s0 vdd vss dff
Xs1 s0 ckb s1 vdd vss dff
Xs2 s1 ckb s2 vdd vss dff
Xs3 s2 ckb s3 vdd vss dff
Xga ck2g cks ga vdd vss dff
Xgl ga ck gl vdd vss dff
Xgl2 gl ck gl2 vdd vss dff
Xlck gl2 lck vdd vss inv_3n4p
Xck2g ck2g ck2gl vdd vss ckbuf_inv3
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
Cw_ck2gl ck2gl vss 0.15f
Cw_s0 s0 vss 0.15f
Cw_s1 s1 vss 0.15f
Cw_s2 s2 vss 0.15f
Cw_s3 s3 vss 0.15f
Cw_ga ga vss 0.15f
Cw_gl gl vss 0.15f
Cw_gl2 gl2 vss 0.15f
Cw_lck lck vss 0.15f
Cw_l0 l0 vss 0.15f
Cw_l1 l1 vss 0.15f
Cw_l2 l2 vss 0.15f
Cw_l3 l3 vss 0.15f
.ends demux_1to4_eo
