* pi_slice: current-integrating phase interpolator slice for the 8 GHz half-rate clocks
*
* Ports: ck0 ck90 ck180 ck270   the bench's four quadrature 8 GHz clocks, 0 to vdd (CMOS levels)
*        c_0 .. c_5             interpolator code, static CMOS levels, c_0 the LSB; 64 codes over
*                               the 125 ps period, phase (delay) growing with the code
*        out_p out_n            complementary rail-to-rail clock outputs, each into one clk_buf;
*                               out_n rises half a period after out_p
*        ib                     20 uA bias current in (from bias_gen), terminated in a diode NMOS
*        vdd vss
*
* Topology
*  1. Decoder (static CMOS). The two MSBs pick the quadrant, the four LSBs the weight.
*     b_j = c_j xor c_4 (j = 0..3) and b_e = c_4 for one extra unit cell; a cell of weight 2^j
*     (and the extra unit) goes to the Q pairs when its b is 1 and to the I pairs when it is 0,
*     so 16 units are always on and the Q weight is k (c_4 = 0) or 16 - k (c_4 = 1) for
*     k = c_3..c_0. Sign of I: negative when c_5 xor c_4; sign of Q: negative when c_5.
*     Quadrant 0: +I to +Q, 1: +Q to -I, 2: -I to -Q, 3: -Q to +I: the phase is monotonic and
*     63 wraps to 0 by one step.
*  2. Current cells. For each of the five weights there are four cells (I+, I-, Q+, Q-), each
*     an NMOS pair (1 fin a unit and side), a current source (3 fins a unit, gate at vbn = the
*     ib node at all times) and a switch (3 fins a unit) from its source to vss, driven by the
*     cell's enable. The source gates never move, so a code change does not disturb vbn (a
*     gate-switched version did: see docs/notes). I- and Q- are the I+ and Q+ pairs with their clocks
*     swapped, so every clock sees the same gate load at every code and the clock feedthrough
*     onto xp/xn is the same on both sides.
*  3. Integrating load: 2 kOhm to vdd and 30 fF on each of xp, xn (tau about 70-80 ps with the
*     drains, against the 62.5 ps half period), so each node carries a rounded triangle and
*     the weighted sum of the two clock phases crosses its mean at a time nearly linear in the
*     weight. Common mode about 0.55 V at tt, about 110 mV peak to peak on each node.
*  4. Restoring stage, on each side: 20 fF coupling capacitor into an inverter biased at its
*     own threshold by a 50 kOhm feedback resistor, then three inverters. Each side switches
*     at the mean of its own node, which is what holds the duty cycle near 50 % (xn is xp half
*     a period later, so out_n is out_p half a period later). Weak cross-coupled inverters
*     (1 fin) between dp and dn keep the two sides complementary.
*     Two DC-coupled versions were tried first (a mirror-loaded differential amplifier into
*     inverters, with the cross-coupled pair at either place): both held the outputs stuck at
*     some codes or at ss, where the amplifier's swing no longer spanned the inverter
*     threshold (docs/notes). With the clocks stopped this version rests with its inverters at
*     their thresholds; benches and the lane start it from a supply ramp (uic).
*
* Bias: 20 uA into a 4-fin diode (vbn about 0.34 V at tt); a unit cell (3 fins) is about 11 uA,
* 16 units always on into the interpolator; nothing else draws from vbn. The rest of the
* supply current is the restoring inverters (self-biased first stage and crowbar current).
*
* All devices LVT, l = 20 nm; source/drain geometry from fins and gate pitch on every device;
* every net carries its 0.15 fF local wire load (listed at the end).
*
* Measured (benches/design/pi_sweep.sp, half 0, codes 0-31 from out_p and 32-63 from out_n by
* the slice's symmetry; phase = rising vdd/2 crossing of out_p after the ck0 source's rising
* vdd/2 crossing; 0.5 ns a code; schematic):
*                         tt              ss              ff
*   phase at code 0       52.5 ps         66.8 ps         41.2 ps     (out_p; ckd: 68.9 / 88.7 / 54.3)
*   step, largest         2.57 ps         2.68 ps (a)     2.84 ps
*   step, smallest        1.24 ps         0.77 ps (a)     1.18 ps     (monotonic at all three)
*   INL, mean removed     1.39 ps         1.84 ps (a)     1.89 ps
*   edge slice spacing    31.0-31.9 ps    30.9-32.3 ps    31.0-31.5 ps   (31.25 wanted)
*   out_p duty cycle      48.6-50.1 %     48.3-50.6 %     49.4-50.0 %
*   supply current        231 uA          212 uA          256 uA      (one slice, 8 GHz)
*   input capacitance     about 0.9 fF a clock pin (1.8 fF on each bench clock with both slices, tt)
* (a) ss from out_p alone; with out_n the step 39 -> 40 reads 3.76 ps because out_n had not
*     settled 0.5 ns after 7 -> 8 (its spacing from out_p read 64.6 ps, 62.5 elsewhere).
* Phase grows with the code; quadrant steps are largest early in each quadrant and smallest
* at its end (1.2-1.3 ps at tt).
*
* Left for later: the step and INL rows at ss with about 1 ns a code, and the edge slice
* spacing's spread (up to 1 ps at codes reached through a large-cell change, settling); faster
* settling of the self-biased inverters after a code change (lower feedback resistor);
* mismatch (each cell's pair and source) not yet run; a DC state that the operating point
* finds without the supply ramp.
*
.subckt pi_slice ck0 ck90 ck180 ck270 c_0 c_1 c_2 c_3 c_4 c_5 out_p out_n ib vdd vss

* code decoder (static CMOS): complements, XOR of each LSB with c_4, signs, cell enables
Nic0n cb_0 c_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic0p cb_0 c_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic1n cb_1 c_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic1p cb_1 c_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic2n cb_2 c_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic2p cb_2 c_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic3n cb_3 c_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic3p cb_3 c_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic4n cb_4 c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic4p cb_4 c_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic5n cb_5 c_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nic5p cb_5 c_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb0na1 b_0 c_0 xb0_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb0na2 xb0_na c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb0nb1 b_0 cb_0 xb0_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb0nb2 xb0_nb cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb0pa1 xb0_p c_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb0pa2 xb0_p c_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb0pb1 b_0 cb_0 xb0_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb0pb2 b_0 cb_4 xb0_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb0na1 bb_0 c_0 xbb0_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb0na2 xbb0_na cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb0nb1 bb_0 cb_0 xbb0_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb0nb2 xbb0_nb c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb0pa1 xbb0_p c_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb0pa2 xbb0_p cb_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb0pb1 bb_0 cb_0 xbb0_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb0pb2 bb_0 c_4 xbb0_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb1na1 b_1 c_1 xb1_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb1na2 xb1_na c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb1nb1 b_1 cb_1 xb1_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb1nb2 xb1_nb cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb1pa1 xb1_p c_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb1pa2 xb1_p c_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb1pb1 b_1 cb_1 xb1_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb1pb2 b_1 cb_4 xb1_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb1na1 bb_1 c_1 xbb1_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb1na2 xbb1_na cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb1nb1 bb_1 cb_1 xbb1_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb1nb2 xbb1_nb c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb1pa1 xbb1_p c_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb1pa2 xbb1_p cb_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb1pb1 bb_1 cb_1 xbb1_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb1pb2 bb_1 c_4 xbb1_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb2na1 b_2 c_2 xb2_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb2na2 xb2_na c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb2nb1 b_2 cb_2 xb2_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb2nb2 xb2_nb cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb2pa1 xb2_p c_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb2pa2 xb2_p c_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb2pb1 b_2 cb_2 xb2_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb2pb2 b_2 cb_4 xb2_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb2na1 bb_2 c_2 xbb2_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb2na2 xbb2_na cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb2nb1 bb_2 cb_2 xbb2_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb2nb2 xbb2_nb c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb2pa1 xbb2_p c_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb2pa2 xbb2_p cb_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb2pb1 bb_2 cb_2 xbb2_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb2pb2 bb_2 c_4 xbb2_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb3na1 b_3 c_3 xb3_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb3na2 xb3_na c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb3nb1 b_3 cb_3 xb3_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb3nb2 xb3_nb cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb3pa1 xb3_p c_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb3pa2 xb3_p c_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb3pb1 b_3 cb_3 xb3_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxb3pb2 b_3 cb_4 xb3_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb3na1 bb_3 c_3 xbb3_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb3na2 xbb3_na cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb3nb1 bb_3 cb_3 xbb3_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb3nb2 xbb3_nb c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb3pa1 xbb3_p c_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb3pa2 xbb3_p cb_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb3pb1 bb_3 cb_3 xbb3_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxbb3pb2 bb_3 c_4 xbb3_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsimna1 sim c_5 xsim_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsimna2 xsim_na c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsimnb1 sim cb_5 xsim_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsimnb2 xsim_nb cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsimpa1 xsim_p c_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsimpa2 xsim_p c_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsimpb1 sim cb_5 xsim_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsimpb2 sim cb_4 xsim_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsipna1 sip c_5 xsip_na vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsipna2 xsip_na cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsipnb1 sip cb_5 xsip_nb vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsipnb2 xsip_nb c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsippa1 xsip_p c_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsippa2 xsip_p cb_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsippb1 sip cb_5 xsip_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxsippb2 sip c_4 xsip_p vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip0na en_ip_0 b_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip0nb en_ip_0 sim vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip0pa en_ip0_m b_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip0pb en_ip_0 sim en_ip0_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im0na en_im_0 b_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im0nb en_im_0 sip vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im0pa en_im0_m b_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im0pb en_im_0 sip en_im0_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp0na en_qp_0 bb_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp0nb en_qp_0 c_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp0pa en_qp0_m bb_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp0pb en_qp_0 c_5 en_qp0_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm0na en_qm_0 bb_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm0nb en_qm_0 cb_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm0pa en_qm0_m bb_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm0pb en_qm_0 cb_5 en_qm0_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip1na en_ip_1 b_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip1nb en_ip_1 sim vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip1pa en_ip1_m b_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip1pb en_ip_1 sim en_ip1_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im1na en_im_1 b_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im1nb en_im_1 sip vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im1pa en_im1_m b_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im1pb en_im_1 sip en_im1_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp1na en_qp_1 bb_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp1nb en_qp_1 c_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp1pa en_qp1_m bb_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp1pb en_qp_1 c_5 en_qp1_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm1na en_qm_1 bb_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm1nb en_qm_1 cb_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm1pa en_qm1_m bb_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm1pb en_qm_1 cb_5 en_qm1_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip2na en_ip_2 b_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip2nb en_ip_2 sim vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip2pa en_ip2_m b_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip2pb en_ip_2 sim en_ip2_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im2na en_im_2 b_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im2nb en_im_2 sip vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im2pa en_im2_m b_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im2pb en_im_2 sip en_im2_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp2na en_qp_2 bb_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp2nb en_qp_2 c_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp2pa en_qp2_m bb_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp2pb en_qp_2 c_5 en_qp2_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm2na en_qm_2 bb_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm2nb en_qm_2 cb_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm2pa en_qm2_m bb_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm2pb en_qm_2 cb_5 en_qm2_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip3na en_ip_3 b_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip3nb en_ip_3 sim vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip3pa en_ip3_m b_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ip3pb en_ip_3 sim en_ip3_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im3na en_im_3 b_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im3nb en_im_3 sip vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im3pa en_im3_m b_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_im3pb en_im_3 sip en_im3_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp3na en_qp_3 bb_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp3nb en_qp_3 c_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp3pa en_qp3_m bb_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qp3pb en_qp_3 c_5 en_qp3_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm3na en_qm_3 bb_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm3nb en_qm_3 cb_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm3pa en_qm3_m bb_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qm3pb en_qm_3 cb_5 en_qm3_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ipena en_ip_e c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ipenb en_ip_e sim vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ipepa en_ipe_m c_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_ipepb en_ip_e sim en_ipe_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_imena en_im_e c_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_imenb en_im_e sip vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_imepa en_ime_m c_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_imepb en_im_e sip en_ime_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qpena en_qp_e cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qpenb en_qp_e c_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qpepa en_qpe_m cb_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qpepb en_qp_e c_5 en_qpe_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qmena en_qm_e cb_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qmenb en_qm_e cb_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qmepa en_qme_m cb_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nen_qmepb en_qm_e cb_5 en_qme_m vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* bias: ib into a diode NMOS, vbn shared by every current cell
Nbd ib ib vss vss nmos_lvt l=20n nfin=2 m=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Cbias ib vss {20f*cfac}

* current cells: for each weight and each of the four pairs (I+, I-, Q+, Q-), an NMOS pair, a current source whose gate stays at vbn (= ib), and a switch between its source and vss driven by the enable; the pair pulls current from xn while its first clock is high
Nswip0 s_ip0 en_ip_0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsip0 t_ip0 ib s_ip0 vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaip0 xn ck0 t_ip0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbip0 xp ck180 t_ip0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswim0 s_im0 en_im_0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsim0 t_im0 ib s_im0 vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaim0 xn ck180 t_im0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbim0 xp ck0 t_im0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqp0 s_qp0 en_qp_0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqp0 t_qp0 ib s_qp0 vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqp0 xn ck90 t_qp0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqp0 xp ck270 t_qp0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqm0 s_qm0 en_qm_0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqm0 t_qm0 ib s_qm0 vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqm0 xn ck270 t_qm0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqm0 xp ck90 t_qm0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswip1 s_ip1 en_ip_1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsip1 t_ip1 ib s_ip1 vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaip1 xn ck0 t_ip1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbip1 xp ck180 t_ip1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswim1 s_im1 en_im_1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsim1 t_im1 ib s_im1 vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaim1 xn ck180 t_im1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbim1 xp ck0 t_im1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqp1 s_qp1 en_qp_1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqp1 t_qp1 ib s_qp1 vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqp1 xn ck90 t_qp1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqp1 xp ck270 t_qp1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqm1 s_qm1 en_qm_1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqm1 t_qm1 ib s_qm1 vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqm1 xn ck270 t_qm1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqm1 xp ck90 t_qm1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswip2 s_ip2 en_ip_2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsip2 t_ip2 ib s_ip2 vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaip2 xn ck0 t_ip2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbip2 xp ck180 t_ip2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswim2 s_im2 en_im_2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsim2 t_im2 ib s_im2 vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaim2 xn ck180 t_im2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbim2 xp ck0 t_im2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqp2 s_qp2 en_qp_2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqp2 t_qp2 ib s_qp2 vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqp2 xn ck90 t_qp2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqp2 xp ck270 t_qp2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqm2 s_qm2 en_qm_2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqm2 t_qm2 ib s_qm2 vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqm2 xn ck270 t_qm2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqm2 xp ck90 t_qm2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswip3 s_ip3 en_ip_3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsip3 t_ip3 ib s_ip3 vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaip3 xn ck0 t_ip3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbip3 xp ck180 t_ip3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswim3 s_im3 en_im_3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsim3 t_im3 ib s_im3 vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaim3 xn ck180 t_im3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbim3 xp ck0 t_im3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqp3 s_qp3 en_qp_3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqp3 t_qp3 ib s_qp3 vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqp3 xn ck90 t_qp3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqp3 xp ck270 t_qp3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqm3 s_qm3 en_qm_3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqm3 t_qm3 ib s_qm3 vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqm3 xn ck270 t_qm3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqm3 xp ck90 t_qm3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswipe s_ipe en_ip_e vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsipe t_ipe ib s_ipe vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaipe xn ck0 t_ipe vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbipe xp ck180 t_ipe vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswime s_ime en_im_e vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsime t_ime ib s_ime vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaime xn ck180 t_ime vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbime xp ck0 t_ime vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqpe s_qpe en_qp_e vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqpe t_qpe ib s_qpe vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqpe xn ck90 t_qpe vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqpe xp ck270 t_qpe vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqme s_qme en_qm_e vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqme t_qme ib s_qme vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqme xn ck270 t_qme vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqme xp ck90 t_qme vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* integrating load: resistor to vdd and capacitor on each side
Rlp vdd xp {2000*rfac}
Rln vdd xn {2000*rfac}
Cip xp vss {30f*cfac}
Cin xn vss {30f*cfac}

* restoring stage, on each side: AC coupling into a self-biased inverter (feedback resistor), then three inverters; weak cross-coupled inverters between the two sides after the third inverter
Ccp xp ap {20f*cfac}
Rfp ap bp {50000*rfac}
Ni1pn bp ap vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni1pp bp ap vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni2pn cp bp vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni2pp cp bp vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni3pn dp cp vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni3pp dp cp vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni4pn out_p dp vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ni4pp out_p dp vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ccn xn an {20f*cfac}
Rfn an bn {50000*rfac}
Ni1nn bn an vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni1np bn an vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni2nn cn bn vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni2np cn bn vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni3nn dn cn vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni3np dn cn vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni4nn out_n dn vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ni4np out_n dn vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Nxcpn dn dp vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxcpp dn dp vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxcnn dp dn vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nxcnp dp dn vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* wire loads: 0.15 fF on every net of the block (local nets)
Cw_an an vss 0.15f
Cw_ap ap vss 0.15f
Cw_b_0 b_0 vss 0.15f
Cw_b_1 b_1 vss 0.15f
Cw_b_2 b_2 vss 0.15f
Cw_b_3 b_3 vss 0.15f
Cw_bb_0 bb_0 vss 0.15f
Cw_bb_1 bb_1 vss 0.15f
Cw_bb_2 bb_2 vss 0.15f
Cw_bb_3 bb_3 vss 0.15f
Cw_bn bn vss 0.15f
Cw_bp bp vss 0.15f
Cw_c_0 c_0 vss 0.15f
Cw_c_1 c_1 vss 0.15f
Cw_c_2 c_2 vss 0.15f
Cw_c_3 c_3 vss 0.15f
Cw_c_4 c_4 vss 0.15f
Cw_c_5 c_5 vss 0.15f
Cw_cb_0 cb_0 vss 0.15f
Cw_cb_1 cb_1 vss 0.15f
Cw_cb_2 cb_2 vss 0.15f
Cw_cb_3 cb_3 vss 0.15f
Cw_cb_4 cb_4 vss 0.15f
Cw_cb_5 cb_5 vss 0.15f
Cw_ck0 ck0 vss 0.15f
Cw_ck180 ck180 vss 0.15f
Cw_ck270 ck270 vss 0.15f
Cw_ck90 ck90 vss 0.15f
Cw_cn cn vss 0.15f
Cw_cp cp vss 0.15f
Cw_dn dn vss 0.15f
Cw_dp dp vss 0.15f
Cw_en_im0_m en_im0_m vss 0.15f
Cw_en_im1_m en_im1_m vss 0.15f
Cw_en_im2_m en_im2_m vss 0.15f
Cw_en_im3_m en_im3_m vss 0.15f
Cw_en_im_0 en_im_0 vss 0.15f
Cw_en_im_1 en_im_1 vss 0.15f
Cw_en_im_2 en_im_2 vss 0.15f
Cw_en_im_3 en_im_3 vss 0.15f
Cw_en_im_e en_im_e vss 0.15f
Cw_en_ime_m en_ime_m vss 0.15f
Cw_en_ip0_m en_ip0_m vss 0.15f
Cw_en_ip1_m en_ip1_m vss 0.15f
Cw_en_ip2_m en_ip2_m vss 0.15f
Cw_en_ip3_m en_ip3_m vss 0.15f
Cw_en_ip_0 en_ip_0 vss 0.15f
Cw_en_ip_1 en_ip_1 vss 0.15f
Cw_en_ip_2 en_ip_2 vss 0.15f
Cw_en_ip_3 en_ip_3 vss 0.15f
Cw_en_ip_e en_ip_e vss 0.15f
Cw_en_ipe_m en_ipe_m vss 0.15f
Cw_en_qm0_m en_qm0_m vss 0.15f
Cw_en_qm1_m en_qm1_m vss 0.15f
Cw_en_qm2_m en_qm2_m vss 0.15f
Cw_en_qm3_m en_qm3_m vss 0.15f
Cw_en_qm_0 en_qm_0 vss 0.15f
Cw_en_qm_1 en_qm_1 vss 0.15f
Cw_en_qm_2 en_qm_2 vss 0.15f
Cw_en_qm_3 en_qm_3 vss 0.15f
Cw_en_qm_e en_qm_e vss 0.15f
Cw_en_qme_m en_qme_m vss 0.15f
Cw_en_qp0_m en_qp0_m vss 0.15f
Cw_en_qp1_m en_qp1_m vss 0.15f
Cw_en_qp2_m en_qp2_m vss 0.15f
Cw_en_qp3_m en_qp3_m vss 0.15f
Cw_en_qp_0 en_qp_0 vss 0.15f
Cw_en_qp_1 en_qp_1 vss 0.15f
Cw_en_qp_2 en_qp_2 vss 0.15f
Cw_en_qp_3 en_qp_3 vss 0.15f
Cw_en_qp_e en_qp_e vss 0.15f
Cw_en_qpe_m en_qpe_m vss 0.15f
Cw_ib ib vss 0.15f
Cw_out_n out_n vss 0.15f
Cw_out_p out_p vss 0.15f
Cw_s_im0 s_im0 vss 0.15f
Cw_s_im1 s_im1 vss 0.15f
Cw_s_im2 s_im2 vss 0.15f
Cw_s_im3 s_im3 vss 0.15f
Cw_s_ime s_ime vss 0.15f
Cw_s_ip0 s_ip0 vss 0.15f
Cw_s_ip1 s_ip1 vss 0.15f
Cw_s_ip2 s_ip2 vss 0.15f
Cw_s_ip3 s_ip3 vss 0.15f
Cw_s_ipe s_ipe vss 0.15f
Cw_s_qm0 s_qm0 vss 0.15f
Cw_s_qm1 s_qm1 vss 0.15f
Cw_s_qm2 s_qm2 vss 0.15f
Cw_s_qm3 s_qm3 vss 0.15f
Cw_s_qme s_qme vss 0.15f
Cw_s_qp0 s_qp0 vss 0.15f
Cw_s_qp1 s_qp1 vss 0.15f
Cw_s_qp2 s_qp2 vss 0.15f
Cw_s_qp3 s_qp3 vss 0.15f
Cw_s_qpe s_qpe vss 0.15f
Cw_sim sim vss 0.15f
Cw_sip sip vss 0.15f
Cw_t_im0 t_im0 vss 0.15f
Cw_t_im1 t_im1 vss 0.15f
Cw_t_im2 t_im2 vss 0.15f
Cw_t_im3 t_im3 vss 0.15f
Cw_t_ime t_ime vss 0.15f
Cw_t_ip0 t_ip0 vss 0.15f
Cw_t_ip1 t_ip1 vss 0.15f
Cw_t_ip2 t_ip2 vss 0.15f
Cw_t_ip3 t_ip3 vss 0.15f
Cw_t_ipe t_ipe vss 0.15f
Cw_t_qm0 t_qm0 vss 0.15f
Cw_t_qm1 t_qm1 vss 0.15f
Cw_t_qm2 t_qm2 vss 0.15f
Cw_t_qm3 t_qm3 vss 0.15f
Cw_t_qme t_qme vss 0.15f
Cw_t_qp0 t_qp0 vss 0.15f
Cw_t_qp1 t_qp1 vss 0.15f
Cw_t_qp2 t_qp2 vss 0.15f
Cw_t_qp3 t_qp3 vss 0.15f
Cw_t_qpe t_qpe vss 0.15f
Cw_xb0_na xb0_na vss 0.15f
Cw_xb0_nb xb0_nb vss 0.15f
Cw_xb0_p xb0_p vss 0.15f
Cw_xb1_na xb1_na vss 0.15f
Cw_xb1_nb xb1_nb vss 0.15f
Cw_xb1_p xb1_p vss 0.15f
Cw_xb2_na xb2_na vss 0.15f
Cw_xb2_nb xb2_nb vss 0.15f
Cw_xb2_p xb2_p vss 0.15f
Cw_xb3_na xb3_na vss 0.15f
Cw_xb3_nb xb3_nb vss 0.15f
Cw_xb3_p xb3_p vss 0.15f
Cw_xbb0_na xbb0_na vss 0.15f
Cw_xbb0_nb xbb0_nb vss 0.15f
Cw_xbb0_p xbb0_p vss 0.15f
Cw_xbb1_na xbb1_na vss 0.15f
Cw_xbb1_nb xbb1_nb vss 0.15f
Cw_xbb1_p xbb1_p vss 0.15f
Cw_xbb2_na xbb2_na vss 0.15f
Cw_xbb2_nb xbb2_nb vss 0.15f
Cw_xbb2_p xbb2_p vss 0.15f
Cw_xbb3_na xbb3_na vss 0.15f
Cw_xbb3_nb xbb3_nb vss 0.15f
Cw_xbb3_p xbb3_p vss 0.15f
Cw_xn xn vss 0.15f
Cw_xp xp vss 0.15f
Cw_xsim_na xsim_na vss 0.15f
Cw_xsim_nb xsim_nb vss 0.15f
Cw_xsim_p xsim_p vss 0.15f
Cw_xsip_na xsip_na vss 0.15f
Cw_xsip_nb xsip_nb vss 0.15f
Cw_xsip_p xsip_p vss 0.15f
.ends pi_slice
