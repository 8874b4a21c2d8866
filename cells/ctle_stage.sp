* ctle_stage: one equaliser stage, a source-degenerated NMOS pair with an RC zero and a 2-bit boost
* register, with a negative-capacitance pair on its output. Two identical instances in series
* (rx_frontend); the second one drives the slicer input net.
*
* Noise scaling (the present sizes): this cell is the unit design described below scaled in
* impedance by 4 for device noise: every transistor but the bias diode and the code inverters
* carries m=4 (pair 4 x 32 fins, tails 4 x 32, boost switches 4 x 16 and 4 x 32, negative-
* capacitance pair 4 x 4 fins and tails 4 x 5), Rl 500 Ohm, Rs3 655 Ohm, Rb0 550 Ohm, Rb1 250 Ohm,
* Cs 120 fF, Cnc 6.4 fF. Current densities, dc levels, gm x Rl and the boost are the unit
* design's; the tails carry 4 x 79 uA = 316 uA a side at tt. Both stages' fixed loads (the wires,
* the four slicers on stage 2) are made up to 4 times by Cbw_e1_*, Cbw_out_* in
* levels/rx_frontend.sp, so each node's time constant and the negative capacitance's share of
* its node stay the unit design's. Noise: each stage's output noise falls by 4 in power. Shares
* of the front end's output noise now (schematic .noise, lane load, commit 3c00939): stage 1
* 30.9 / 32.0 / 29.7 %, stage 2 10.9 / 24.4 / 6.6 % at tt / ss / ff (codes 1 / 1 / 2); stage 1
* 20.1 % and stage 2 7.3 % at tt before. Peaking (bench ctle, commit 3c00939, benches/ctle.py):
* codes 0..3 tt 9.10, 10.92, 14.24, 19.04 dB; ss 9.15, 10.80, 13.71, 17.86 dB; ff 7.54, 9.23,
* 12.53, 17.57 dB (18.95 / 18.05 / 17.30 dB at code 3 before; the added capacitors scale with
* cfac, the wires they stand beside do not). Power: 2 x 316 uA
* (pairs) + 2 x 82 uA (negative capacitance) = 0.79 mA a stage from vdd at tt (0.20 mA before).
* The figures below are the unit design's and hold for this cell divided by 4 (resistances
* times 4, currents and capacitances a quarter), except where a figure names the present sizes.
*
* Signal path: Nin_p, Nin_n (nmos_slvt, 32 fins, 2.5 uA a fin: gm 1.56 mS at tt, gm/Id 20 /V in the
* unit design's operating point of commit 448d294)
* with Rl_p, Rl_n = 2 kOhm to vdd. Each source has its own tail (Ntail_p, Ntail_n, nmos_lvt
* l=80n, 32 fins, 4:1 from the diode Nbias on ib, l=80n, 8 fins: 79 uA each at tt from ib =
* 20.4 uA, operating point of commit 61180c2). Tails and diode at l=80n with twice the fins of the first cut (l=20n, 16 and 4 fins):
* the split tails' threshold difference is a current difference in the loads, a large part of
* the front end's output offset (docs/notes/frontend-offset.md); this cuts each tail's threshold
* sigma from 7.5 mV to 2.7 mV at about the same gm/Id, moves the saturation margin of the tails
* at ss from 124 mV to 69 mV (stage 1; frontend_op.sp, code 3, commit a7cbe1b), and puts 2.16 fF of tail drain on
* each source node against 0.87 fF (benches/design/frontend_tailcap.sp, tt, 1 GHz; beside Cs,
* 30 fF between the sources, it lowers the zero by about 2 %, calculated). Between the two
* sources: Rs3 2.62 kOhm in parallel with Cs 30 fF, and two switched branches. Half circuit:
* H = gm Rl (1 + s Rs Cs) / (1 + gm Rs/2 + s Rs Cs) x (output pole), so the zero sits at
* 1 / (2 pi Rs Cs) (2.0 GHz at code 3, tt) and the boost is about 1 + gm Rs/2 until the output
* pole. Cs was taken large enough that 8 GHz lies on the flat top of the boost at every corner
* (the RC product moves by 0.72x to 1.32x over rfac and cfac; with 9.5 fF the zero sat near 3.5 GHz
* and the fast corner lost 4 dB at 8 GHz). Rs carries no dc current, so no code moves a dc level.
* Boost register (code = 2 b_1 + b_0, 3 the most boost): branch k is Rbk_p + switch Nswk + Rbk_n
* across the sources, the switch (nmos_lvt) in the middle, where the differential signal is at
* virtual ground, so its capacitance loads nothing. Nswk's gate is bn_k, the inverse of b_k (a
* minimum CMOS inverter from vdd), so b_k = 1 opens branch k and raises Rs. Switch on-resistance
* (an operating point of a 4-fin nmos_lvt alone, gate at vdd, source and drain at 0.2 V, where the
* stage's sources sit; commit 448d294): 1.7 kOhm at tt, 2.5 kOhm at ss, 1.3 kOhm at ff, so about 0.43 kOhm for
* 16 fins and 0.21 kOhm for 32 at tt, a tenth of its branch. Effective Rs at tt (calculated):
*   code 3: Rs3 alone, 2.62 kOhm;
*   code 2: Rs3 || branch 0 (2 x 2.2 kOhm + 16-fin switch, 4.8 kOhm): 1.70 kOhm;
*   code 1: Rs3 || branch 1 (2 x 1.0 kOhm + 32-fin switch, 2.2 kOhm): 1.20 kOhm;
*   code 0: Rs3 || both: 0.96 kOhm.
* Why these codes: the codes are set by the lane's worst-case eye, not by the channel's loss.
* The front end compresses at the transmitter's full swing (the pulse's main cursor sits at
* 215 to 310 mV at the slicer input, near the 2 I Rl = 316 mV that stage 2 can swing at tt), so
* the best code sits well below the one that the small-signal peaking against the channel's
* 15 dB loss suggests: with the first cut's codes (10.2 to 15.3 dB) the eye grew as the code fell
* (docs/notes/frontend-boost-range.md). With a single Rs swept (benches/design/frontend_pulse.py
* --rs3, commit 1d2fbc4, run then with 8 zeros before the one, and the first slicer cell), the eye was largest near
* 1.2 kOhm at ss, 1.3 to 1.4 kOhm at tt and 1.6 kOhm at ff; codes 1 and 2 bracket those, and
* codes 0 and 3 lie beyond them on either side. Code 3 keeps Rs3 = 2.62 kOhm for the 12 dB of
* peaking at 8 GHz that the specification asks of the top code.
* Front end (termination, level shifter, both stages at the same code, lane load: the four
* slicers of cells/slicer.sp as in commit 5a1d088, 16-fin input pair; clock low), schematic,
* ngspice, design figures:
*   8 GHz peaking over DC, codes 0, 1, 2, 3 (benches/ctle.py, kascaderx/frontend_meas.py), with
*   the level shifter's low-frequency shelf (cells/lvl_shift.sp):
*     tt 8.9, 10.8, 14.1, 19.0 dB; ss 9.3, 11.0, 13.9, 18.1 dB; ff 7.1, 8.9, 12.2, 17.3 dB with
*     the long tails and the front end's offset trim (benches/ctle.py --corner tt, ss, ff
*     standalone on the cells of commit a01a4e6, which brought these figures);
*     tt 9.0, 10.9, 14.2, 19.0 dB; ss 9.6, 11.3, 14.2, 18.4 dB; ff 7.1, 8.8, 12.1, 17.2 dB before
*     them (the cells of commit 1cde61e; before the shelf, the cells of commit 1d2fbc4: tt 6.2,
*     8.0, 11.4, 16.2; ss 7.0, 8.6, 11.5, 15.7; ff 4.3, 6.0, 9.3, 14.3; bench ctle at each corner,
*     its folders and exact command not recorded).
*   Full-swing pulse through the channel (benches/design/frontend_pulse.py, commit 1d2fbc4, each corner, before
*   the level shifter's shelf; the link model's own runs give the figures with it),
*   peak-distortion eye p(t0) - sum |p(t0 + k UI)| at the best phase, codes 0, 1, 2, 3:
*     tt 188, 212, 198, 131 mV; ss 168, 186, 168, 129 mV; ff 147, 159, 173, 128 mV:
*     largest at code 1 (tt, ss) and code 2 (ff), with a smaller eye at the codes on both sides.
*     At code 3 the cursor one UI after the main one is -81 mV (tt), -5 mV (ss), -58 mV (ff) and
*     the first trough after the peak -92, -81, -67 mV.
*     With the four slicers clocked at 8 GHz from the bench's sources instead of held low
*     (frontend_pulse.py --clocked, tt only): 178, 198, 198, 134 mV (codes 1 and 2 within 0.5 mV,
*     code 1 the larger); the clock's kickback that the difference of the two runs leaves costs
*     about 14 mV at the best code.
*   Low-frequency gain from the pads (benches/ctle.py, with the shelf, the long tails and the
*   trim): -0.3 dB at code 0 down to -9.2 dB at code 3 (tt); -2.6 to -10.5 dB (ss); +0.8 to -8.6 dB
*   (ff) (before the long tails: -0.2 to -9.1, -2.8 to -10.6, +1.2 to -8.2 dB).
*   Output offset over the 20-sample mismatch run, raw and trimmed: see rx_frontend and
*   docs/notes/frontend-offset.md.
* Negative capacitance (the design's technique): Nnc_p, Nnc_n (nmos_slvt, 4 fins) cross-coupled on
* out_p, out_n, each source with its own tail (Nnct_p, Nnct_n, l=40n, 5 fins, 20.4 uA at tt from
* the same diode; l=80n with 8 fins left 23 mV of saturation margin at ss, l=40n with 5 fins 42 mV,
* the first cut's l=20n, 4 fins 81 mV on the old diode; operating points of commit 61180c2), and Cnc between the two sources. Looking into the drains, the pair is -(2/gm + 1/(s Cnc))
* differentially: about -2 Cnc a side to ground, in series with -2/gm. Cnc blocks dc, so the pair
* cannot latch at dc; its gm x Rl is 0.56 at tt (gm 0.28 mS), 0.47 at ss and 0.63 at ff (unit design's
* operating point, commit 448d294), below 1,
* so its negative conductance at high frequency (at most gm a side) stays below the 1/Rl of the load
* and the node's real part stays positive at every frequency. Sizing: both stages are identical,
* and stage 1's output node (stage 2's input, wire and its own drains: 3.5 fF a side without the
* block, 1 MHz to 1 GHz, tt, benches/design/frontend_zout.sp at commit 1d2fbc4) is the lighter of the two, so Cnc is bounded by it. Cnc = 1.6 fF
* (1.3 fF in the first cut, raised when the slicer's input pair and calibration switch grew and
* the slicer node with them): stage 1's node keeps 0.87 fF a side at 1 GHz at tt, 0.64 fF at ss,
* 1.36 fF at ff, and the lowest real part of either node's admittance, 1 MHz to 100 GHz, is
* 0.42 mS a side at tt, 0.37 mS at ss, 0.52 mS at ff (benches/design/frontend_zout.sp, the four
* real slicers as load, each corner, commit 1d2fbc4). With the slicer cell of 07:18 (its input behind series
* switches, the heaviest load met), code 3's 8 GHz peaking at tt was 14.4 dB at 1.3 fF, 15.1 dB at
* 1.6 fF, 15.9 dB at 2.0 fF (kascaderx/frontend_meas.py peaking on copies of this cell, commit 1d2fbc4); 2.0 fF
* would cancel more than stage 1's node holds.
* Its effect (benches/negcap.py: the front end at code 3 with these cells against a copy without
* the block, the four real slicers as load, with the level shifter's shelf, before the long
* tails and the front end's trim; the unit design, commit 049afa2's cells): 8 GHz peaking
* 19.0 dB with, 15.9 dB without at tt, 18.4 / 14.7 dB at ss; bandwidth above the peak 17.0 /
* 16.3 GHz at tt (before the shelf: 16.2 / 13.1 dB at tt, 15.7 / 12.0 dB at ss).
* See docs/notes/frontend-negative-capacitance.md.
* The block's lines are between the two marker comments so a bench can make a copy without it.
*
* Current at tt (the unit design, from the operating-point figures above): 2 x 79 uA (pair) +
* 2 x 20 uA (negative capacitance) = 198 uA from vdd, plus the 20 uA of ib (from bias_gen).
* Left for later: a switched Cs to keep the zero fixed as Rs changes (at code 0 it sits near
* 5.5 GHz); the stages' compression at full swing, which moves the best code below the one the
* small-signal peaking suggests (a lower level-shifter gain would keep the pulse's main cursor
* further from stage 2's 2 I Rl); a wider-band negative capacitance (more gm at the same gm x Rl
* needs a lower Rl and more current).
.subckt ctle_stage in_p in_n out_p out_n b_0 b_1 ib vdd vss
Nbias ib ib vss vss nmos_lvt l=80n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ntail_p sp ib vss vss nmos_lvt l=80n nfin=32 m=4 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Ntail_n sn ib vss vss nmos_lvt l=80n nfin=32 m=4 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Nin_p out_n in_p sp vss nmos_slvt l=20n nfin=32 m=4 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Nin_n out_p in_n sn vss nmos_slvt l=20n nfin=32 m=4 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Rl_p vdd out_p {500*rfac}
Rl_n vdd out_n {500*rfac}
Rs3 sp sn {655*rfac}
Cs sp sn {120f*cfac}
Rb0_p sp xb0_p {550*rfac}
Nsw0 xb0_p bn_0 xb0_n vss nmos_lvt l=20n nfin=16 m=4 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Rb0_n xb0_n sn {550*rfac}
Ninv0_n bn_0 b_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv0_p bn_0 b_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Rb1_p sp xb1_p {250*rfac}
Nsw1 xb1_p bn_1 xb1_n vss nmos_lvt l=20n nfin=32 m=4 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Rb1_n xb1_n sn {250*rfac}
Ninv1_n bn_1 b_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv1_p bn_1 b_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
* --- negative-capacitance begin ---
Nnc_p out_p out_n cp vss nmos_slvt l=20n nfin=4 m=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nnc_n out_n out_p cn vss nmos_slvt l=20n nfin=4 m=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nnct_p cp ib vss vss nmos_lvt l=40n nfin=5 m=4 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Nnct_n cn ib vss vss nmos_lvt l=40n nfin=5 m=4 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Cnc cp cn {6.4f*cfac}
Cw_cp cp vss 0.15f
Cw_cn cn vss 0.15f
* --- negative-capacitance end ---
Cw_in_p in_p vss 0.15f
Cw_in_n in_n vss 0.15f
Cw_ib ib vss 0.15f
Cw_sp sp vss 0.15f
Cw_sn sn vss 0.15f
Cw_b_0 b_0 vss 0.15f
Cw_b_1 b_1 vss 0.15f
Cw_bn_0 bn_0 vss 0.15f
Cw_bn_1 bn_1 vss 0.15f
Cw_xb0_p xb0_p vss 0.15f
Cw_xb0_n xb0_n vss 0.15f
Cw_xb1_p xb1_p vss 0.15f
Cw_xb1_n xb1_n vss 0.15f
* The output nets' wire (0.15 fF of local end a side) is placed by the level that uses the stage
* (levels/rx_frontend.sp), not here: stage 1's output is the inter-stage net, whose wire is fixed,
* and stage 2's is the equaliser output, whose wire scales with wsens. A wsens inside this cell
* would scale both.
.ends ctle_stage
