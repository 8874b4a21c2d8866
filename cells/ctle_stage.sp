* ctle_stage: one equaliser stage, a source-degenerated NMOS pair with an RC zero and a 2-bit boost
* register, with a negative-capacitance pair on its output. Two identical instances in series
* (rx_frontend); the second one drives the slicer input net.
*
* Signal path: Nin_p, Nin_n (nmos_slvt, 32 fins, 2.5 uA a fin: gm 1.56 mS at tt, gm/Id 20 /V)
* with Rl_p, Rl_n = 2 kOhm to vdd. Each source has its own tail (Ntail_p, Ntail_n, nmos_lvt
* 16 fins, 4:1 from the 4-fin diode Nbias on ib: 79 uA each at tt from ib = 20 uA). Between the two
* sources: Rs3 2.62 kOhm in parallel with Cs 30 fF, and two switched branches. Half circuit:
* H = gm Rl (1 + s Rs Cs) / (1 + gm Rs/2 + s Rs Cs) x (output pole), so the zero sits at
* 1 / (2 pi Rs Cs) (2.0 GHz at code 3, tt) and the boost is about 1 + gm Rs/2 until the output
* pole. Cs was taken large enough that 8 GHz lies on the flat top of the boost at every corner
* (the RC product moves by 0.72x to 1.32x over rfac and cfac; with 9.5 fF the zero sat near 3.5 GHz
* and the fast corner lost 4 dB at 8 GHz). Rs carries no dc current, so no code moves a dc level.
* Boost register (code = 2 b_1 + b_0, 3 the most boost): branch k is Rbk_p + switch Nswk + Rbk_n
* across the sources, the switch (nmos_lvt, 4 fins) in the middle, where the differential signal is
* at virtual ground, so its capacitance loads nothing. Nswk's gate is bn_k, the inverse of b_k (a
* minimum CMOS inverter from vdd), so b_k = 1 opens branch k and raises Rs:
*   code 3: Rs3 alone (2.62 kOhm); code 2: Rs3 || 11.5 kOhm branch 0; code 1: Rs3 || 4.76 kOhm
*   branch 1; code 0: both branches (each branch value plus its switch's on-resistance).
* Front end at tt (frontend_ac.sp; termination, level shifter, both stages at the same code, lane
* load), 20 log10(|H(8 GHz)| / |H(1 MHz)|): 10.2, 11.6, 13.2, 15.3 dB at codes 0..3;
* ss: 10.7, 11.9, 13.2, 14.9 dB; ff: 8.1, 9.6, 11.4, 13.6 dB.
* Low-frequency gain of one stage at tt: +2.5 dB at code 0 down to +0.3 dB at code 3.
* Output common mode: vdd - (79 + 19) uA x 2 kOhm = 0.50 V at tt, 0.48 V at ss, 0.52 V at ff
* (ib tracks (vdd - Vsg) / R, see bias_gen). Input common mode 0.50 V (from lvl_shift or stage 1).
* Saturation at ss, 0.665 V (frontend_op.sp): tails 124 mV, pair 116 mV, negative-capacitance pair
* 141 mV and its tails 81 mV above vdsat.
*
* Negative capacitance (the design's technique): Nnc_p, Nnc_n (nmos_slvt, 4 fins) cross-coupled on
* out_p, out_n, each source with its own tail (Nnct_p, Nnct_n, 4 fins, 19 uA at tt from the same
* diode), and Cnc between the two sources. Looking into the drains, the pair is -(2/gm + 1/(s Cnc))
* differentially: about -2 Cnc a side to ground, in series with -2/gm. Cnc blocks dc, so the pair
* cannot latch at dc; its gm x Rl is 0.55 at tt (gm 0.28 mS), 0.46 at ss and 0.62 at ff, below 1,
* so its negative conductance at high frequency (at most gm a side) stays below the 1/Rl of the load
* and the node's real part stays positive at every frequency. Sizing: both stages are identical,
* and stage 1's output node (stage 2's input, wire and its own drains: 3.5 fF a side without the
* block, 1 MHz to 1 GHz, tt) is the lighter of the two, so Cnc is set by it: Cnc = 1.3 fF
* cancels 2.1 fF a side there (61 %; 37 % at 8 GHz) and 2.3 fF of the 7.1 fF slicer input node
* (32 %; 23 % at 8 GHz), never more than either node's own (frontend_zout.sp, tt; at ss, where
* Cnc grows with cfac, 67 % of stage 1's node and 36 % of the slicer node). The lowest real part
* of either node's admittance, 1 MHz to 100 GHz, is 0.44 mS a side at tt (0.51 mS at 1 MHz) and
* 0.38 mS at ss.
* Its effect (frontend_ac.sp with frontend_cells.sp against frontend_cells_nonegc.sp), code 3:
* 8 GHz peaking 15.3 dB with, 12.9 dB without at tt; 14.9 / 11.9 dB at ss; bandwidth above the
* peak (|H| down to peak / sqrt 2) 17.3 / 16.1 GHz at tt. See
* docs/notes/frontend-negative-capacitance.md.
* The block's lines are between the two marker comments so a bench can make a copy without it.
*
* Current at tt: 2 x 79 uA (pair) + 2 x 19 uA (negative capacitance) = 197 uA from vdd, plus the
* 20 uA of ib (from bias_gen).
* Left for later: code 0 still boosts 8 to 11 dB (the codes span about 5 dB); a switched Cs to keep
* the zero fixed as Rs changes; a wider-band negative capacitance (more gm at the same gm x Rl needs
* a lower Rl and more current); the fast corner's 13.6 dB at code 3 is the lowest of the three.
.subckt ctle_stage in_p in_n out_p out_n b_0 b_1 ib vdd vss
Nbias ib ib vss vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Ntail_p sp ib vss vss nmos_lvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Ntail_n sn ib vss vss nmos_lvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Nin_p out_n in_p sp vss nmos_slvt l=20n nfin=32 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Nin_n out_p in_n sn vss nmos_slvt l=20n nfin=32 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Rl_p vdd out_p {2000*rfac}
Rl_n vdd out_n {2000*rfac}
Rs3 sp sn {2620*rfac}
Cs sp sn {30f*cfac}
Rb0_p sp xb0_p {5750*rfac}
Nsw0 xb0_p bn_0 xb0_n vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Rb0_n xb0_n sn {5750*rfac}
Ninv0_n bn_0 b_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv0_p bn_0 b_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Rb1_p sp xb1_p {2380*rfac}
Nsw1 xb1_p bn_1 xb1_n vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Rb1_n xb1_n sn {2380*rfac}
Ninv1_n bn_1 b_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv1_p bn_1 b_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
* --- negative-capacitance begin ---
Nnc_p out_p out_n cp vss nmos_slvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nnc_n out_n out_p cn vss nmos_slvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nnct_p cp ib vss vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nnct_n cn ib vss vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Cnc cp cn {1.3f*cfac}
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
Cw_out_p out_p vss {0.15f*wsens}
Cw_out_n out_n vss {0.15f*wsens}
.ends ctle_stage
