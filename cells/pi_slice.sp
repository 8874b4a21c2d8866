* pi_slice: current-integrating phase interpolator slice for the 8 GHz half-rate clocks
*
* Ports: ck0 ck90 ck180 ck270   the bench's four quadrature 8 GHz clocks, 0 to vdd (CMOS levels)
*        en_ip_0 .. en_qm_e     the interpolator code decoded: 20 current-cell enables, static
*                               CMOS levels from the logic (rx_logic's registered word, see
*                               "Why the code arrives decoded"), in kascaderx/pi_code.py's order:
*                               en_ip_0 en_ip_1 en_ip_2 en_ip_3 en_ip_e, then the same for im, qp
*                               and qm. Each drives the gate of one cell's switch (no DC current).
*        out_p out_n            complementary rail-to-rail clock outputs, each into one clk_buf;
*                               out_n rises half a period after out_p
*        ib                     20 uA bias current in (from bias_gen), terminated in a diode NMOS
*        vdd vss
*
* The enables. Five weights, 1, 2, 4, 8 units (index 0 to 3) and one extra unit (e), each with
* four cells: I+ (ip: clock ck0 on xn's side, ck180 on xp's), I- (im: the same pair with its
* clocks swapped), Q+ (qp: ck90 / ck270) and Q- (qm: ck270 / ck90). en_<pair>_<weight> high turns
* that cell's current on. Exactly one of each weight's four is high (five one-hot words of four),
* so 16 units are always on and the word sets the signed I and Q weights whose sum sets the phase.
* For the 6-bit code c = c_5..c_0 (what the logic's decoder, rtl/pi_decode.sv, and
* kascaderx/pi_code.py compute): b_j = c_j xor c_4 (j = 0..3), b_e = c_4; a weight goes to Q when
* its b is 1 and to I when it is 0; I is negative when c_5 xor c_4, Q negative when c_5. So the Q
* weight is k (c_4 = 0) or 16 - k (c_4 = 1) for k = c_3..c_0, the quadrants run +I to +Q, +Q to
* -I, -I to -Q, -Q to +I, the phase (delay) grows with the code over the 125 ps period in 64
* codes, and 63 wraps to 0 by one step. Code 0: en_ip_* all high; code 16: en_qp_*; code 32:
* en_im_*; code 48: en_qm_*.
*
* Topology
*  1. Why the code arrives decoded. The code never moves in a lane run, yet every device of a
*     decoder inside the slice was evaluated at every time point: the binary-code form of this
*     cell (commit dae3399) decoded c_0..c_5 itself with 102 devices (code inverters,
*     transmission-gate XOR multiplexers, and a transmission gate and pull-down a cell enable),
*     204 of the lane's 1590 transistors and 204 of bench pi's chain deck's 749 (kascaderx/
*     mismatch.py's table, and the deck flattened, at dae3399). Decoded in the logic (rx_logic
*     registers the word, so all enables that move change on one clock edge), the slice has 101
*     devices instead of 203, the lane 1386 and the chain deck 545 (1434 and 593 since the skew
*     trim's four clk_trim cells replaced the four clk_buf, cells/clk_trim.sp); rx_lane's instance
*     has 82 nodes instead of 68 (86 with the skew trim's four bits; ngspice reads at most 100
*     on one instance). The binary form's decoder gives exactly this word: an operating point of that cell alone for each of the 64 codes
*     (tt, each bit from an ideal DC source, 20 uA into ib) put all 1280 enables at their
*     kascaderx/pi_code.py levels, the highest low at 4.3 uV and the lowest high at 0.6998 V
*     (schematic, ngspice 45, commit dae3399's cell).
*     An earlier run of the same change (on the cells of commit 36f8c18, schematic,
*     kascaderx.lane --codes with the sign-off codes of that time, die 1 as drawn, 362 UI): at tt
*     and ss the same eye within 0.001 mV, the data clock within 0.002 ps and the same 11325 time
*     points, and, side by side on the first 100 UI, 11.5 to 17.6 % less CPU a UI.
*     This form's bench `pi` (make sim BENCH=pi, commit 9c5cf65, schematic, ngspice 45), run
*     side by side with the binary-code form's (commit dae3399), tt / ss: step 2.873 / 2.438 ps
*     against 2.862 / 2.454 ps, INL 1.950 / 1.538 against 1.948 / 1.537 ps, each code's settled
*     phase within 0.075 ps of the binary form's; code-change peak 2.89 / 2.95 ps against 7.45 /
*     6.76 ps and settling 0.38 / 0.52 ns against 0.50 / 0.58 ns (the binary form's worst were
*     23 -> 24 and 55 -> 56, where its decoder passed the low bits' complements and its enables
*     did not all move at once; here every enable that a change moves switches at once, each a
*     20 ps edge, as the logic's register gives them); the same 543.5 time points a simulated ns;
*     the whole bench 324 / 310 CPU s against 431 / 420 s (25 / 26 % less), its 64-code chains
*     249 / 248 s against 348 / 348 s. The lane on the tt codes of docs/results.md (kascaderx.lane
*     --codes, die 1, commit 9c5cf65 against dae3399 side by side): no bit error in either, the
*     same eye (274.728 mV), width and 11325 time points, the data clock 0.0013 ps apart, 1.057
*     against 1.253 CPU s a UI. The counts: docs/notes/lane-decoded-pi-code.md.
*     Each enable's gate load here is one switch (3 fins times the weight's multiplier) and its
*     0.15 fF local wire; the wire from the logic to both slices is rx_clocks'.
*  2. Current cells. For each of the five weights there are four cells (I+, I-, Q+, Q-), each
*     an NMOS pair (1 fin a unit and side), a current source (3 fins a unit, l = 80 nm, gate at
*     vbn = the ib node at all times) and a switch (3 fins a unit) from its source to vss, driven
*     by the cell's enable.
*     Why the sources and the bias diode are 80 nm long: with mismatch (the specification's
*     threshold sigma, 30 mV x sqrt(20 nm / L) / sqrt(nfin x m)) the phase moves most with the
*     slice's current and the weights' currents (docs/notes/pi-mismatch-sizing.md: die 1's draws
*     one group at a time). At l = 20 nm a unit's sigma was 17.3 mV at a gm/Id of 16.4 /V (tt,
*     operating point with ck0 and ck90 held high, 10.8 uA a unit): 28 % of its current; the
*     4-fin diode's 15 mV at 14.0 /V moved all 16 units of the slice together by 21 %. At
*     l = 80 nm with the same fins the sigmas halve (8.7 and 7.5 mV) and the longer devices sit
*     further into inversion at the same current (gm/Id 11.6 and 10.6 /V at tt, 8.8 and 8.6 at
*     ss): 10 % a unit and 8 % for the diode at tt (7.6 % and 6.4 % at ss). The unit current
*     stays 10.9 uA at tt (the mirror ratio is the fins'), the device count and the junction
*     areas (set by the fins) do not change, and the gates' fourfold area lands on vbn, which
*     never moves. Headroom: the source's vds is 0.17 V at ss with all 16 units pulling one node
*     (the same deck), in saturation. (These operating-point figures: commit 89247cb's cells,
*     before bias_gen's mirrors at l = 80 nm raised the slice's 19.4 uA to 20.0 uA at tt,
*     docs/notes/pi-mismatch-sizing.md.) The source gates never move, so a code change does not disturb vbn (a
*     gate-switched version did: see docs/notes). I- and Q- are the I+ and Q+ pairs with their clocks
*     swapped, so every clock sees the same gate load at every code and the clock feedthrough
*     onto xp/xn is the same on both sides.
*  3. Integrating load: 2 kOhm to vdd and 30 fF on each of xp, xn (tau 60 ps from these two
*     alone, more with the drains, against the 62.5 ps half period), so each node carries a rounded triangle and
*     the weighted sum of the two clock phases crosses its mean at a time nearly linear in the
*     weight.
*  4. Restoring stage, on each side: 5 fF coupling capacitor into an inverter biased at its
*     own threshold by a 40 kOhm feedback resistor, then three inverters. Each side switches
*     at the mean of its own node, which is what holds the duty cycle near 50 % (xn is xp half
*     a period later, so out_n is out_p half a period later). Weak cross-coupled inverters
*     (1 fin) between dp and dn keep the two sides complementary.
*     The coupling capacitor and the feedback resistor set how fast each side's bias follows its
*     node's mean after a code change: 40 kOhm x 5 fF = 0.2 ns. With 50 kOhm and 20 fF (1 ns)
*     the phase was still 0.2-0.3 ps off 1 ns after a change at ss
*     (docs/notes/pi-code-change-settling.md). What the coupling costs (calculated): the 5 fF
*     divides the node's swing by about 1.1 against the first inverter's input, about 0.5 fF
*     (1.03 with 20 fF), the coupling's high-pass corner is 0.8 GHz, well below the clock, and its phase lead
*     moves every code earlier; the feedback resistor carries no DC current.
*     Why 40 kOhm (20 kOhm before): the feedback resistor is also the first inverter's load at
*     the clock frequency, so it limits that inverter's gain (gm x Rf, about 4.5 with 20 kOhm
*     at ss, from the devices' gm in an operating point of that form,
*     docs/notes/pi-die-stall-second-inverter.md), and the second inverter switches where the first one's output crosses the second's
*     own threshold. A die's draws put the two thresholds apart by tens of mV (sigma about
*     21 mV for the pair of 2-fin inverters, from the specification's sigma), a constant phase offset on each clock net; where
*     the offset approached the first inverter's output swing, at the quadrant's middle codes
*     (where the summed waveform is smallest) at ss, the second inverter stopped toggling: die
*     104's edge slice gave fewer than three crossings in a window at codes 7 to 11
*     (docs/notes/pi-die-stall-second-inverter.md). Doubling the resistor doubles that gain
*     limit and halves the offsets (die 1 at ss, light run of commit a92e515's cells, before
*     bias_gen's mirrors at l = 80 nm, docs/notes/pi-mismatch-sizing.md: the four nets' offsets
*     +4.4 / +3.2 / +2.6 / -0.7 ps against +6.8 / -0.0 / +2.9 / -1.4 ps with 20 kOhm, and the
*     spread within a quadrant -0.5 to +0.5 ps against -2.1 to +2.6 ps), and the slower coupling
*     sums less square waveforms, which also lowers the matched step and INL (light run at ss,
*     the same note's attempt 5: 2.48 / 1.65 ps against 2.66 / 2.48 ps). Larger first and second inverters (4 or 8 fins) also
*     stopped the stall, but the larger first gate loads the coupled node and raised the matched
*     step at tt to 3.8-4.0 ps (docs/notes/pi-mismatch-sizing.md).
*     Larger coupling capacitors with 20 kOhm (7.5 and 10 fF) had lowered the INL at ff but left
*     codes unsettled at ss after the bench's retry (docs/notes/cdr-lock-ff.md); a larger
*     capacitor leaves the first inverter's gain where it was.
*     Two DC-coupled versions were tried first (a mirror-loaded differential amplifier into
*     inverters, with the cross-coupled pair at either place): both held the outputs stuck at
*     some codes or at ss, where the amplifier's swing no longer spanned the inverter
*     threshold (docs/notes). With the clocks stopped this version rests with its inverters at
*     their thresholds, a defined DC state: the benches (bench `pi`, kascaderx/pi_meas.py) and
*     the lane start it from the DC operating point (`.option rshunt=1e9`, as the lane's deck)
*     and run the transient from there; the outputs toggle before the bench's first code
*     change (kascaderx/pi_meas.py).
*
* Bias: 20 uA into a 4-fin diode, l = 80 nm as the sources (vbn 0.411 V at tt, 0.433 V at ss,
* 0.389 V at ff: the lane's matched operating point, clocks low, kascaderx.lane --codes with the
* last sign-off run's codes, commit 44a03b0, schematic); a unit cell (3 fins) is about 11 uA
* (the fins' ratio), 16 units always on into the interpolator; nothing else draws from vbn. The rest of the
* supply current is the restoring inverters (self-biased first stage and crowbar current).
*
* All devices LVT, l = 20 nm but the current sources and the bias diode (80 nm); source/drain
* geometry from fins and gate pitch on every device;
* every net carries its 0.15 fF local wire load (listed at the end).
*
* Measured, schematic (ngspice 45), bench `pi` (benches/pi.py with the decks of kascaderx/pi_meas.py):
* rx_clocks (both slices, four clk_buf, the div2 chain, the level's wires) with bias_gen (20 uA
* into iref), the bench's four 8 GHz clocks through 100 Ohm, and on each clock net the lane's load.
* From the DC operating point, two chains of codes side by side, a code not settled run again
* alone. Phase = rising vdd/2 crossing of ckd (the data slice's clk_buf output) after the ck0
* source's rising vdd/2 crossing, mod 125 ps; a code is settled when its last three rising
* crossings (two periods) on ckd and cke agree within 0.1 ps. The binary-code form of this cell
* (its own decoder, the same current cells and restoring stage) with bias_gen's interpolator
* mirrors at l = 80 nm (the sign-off run of commit 7994da6 on a clean clone, 2026-12-21,
* docs/results.md):
*                                   tt            ss            ff
*   step, largest, 63->0 incl. (ps) 2.846         2.454         3.787
*   INL, mean removed (ps)          1.964         1.605         3.236
* and, from the same cells' bench `pi` at ss before that sign-off run (docs/notes/pi-mismatch-
* sizing.md, third attempt): code-change peak 6.86 ps, settling 0.58 ns, no code run again; at
* tt and ff no code run again. The light run for the link model (kascaderx/pi_meas.py light():
* codes 0-15, slicers and demultiplexers left out, codes 16-63 by the quadrant symmetry), the
* same cells, matched: step / INL 2.90 / 2.01 ps at tt, 2.46 / 1.62 ps at ss, 3.79 / 3.29 ps at
* ff (the same note). Die 1 and more dies as drawn: the same note and the datasheet's
* interpolator section. The step misses the every-corner stretch row's 3 ps at ff and meets the
* ss row (3 ps, binding at ss).
* Earlier forms of this cell, each figure that form's own run: with the sources and diode at
* l = 20 nm and the 20 kOhm feedback resistor (commit d3963b5, bench `pi`): step 3.26 / 2.67 ps,
* INL 2.99 / 2.42 ps, code-change settling 0.40 / 0.58 ns at tt / ss; with a 50 kOhm / 20 fF
* restoring stage before that (an earlier run at ss, 2 ns a code, not bench `pi`): step 2.27 ps,
* INL 1.13 ps, up to 8 ps off for about 0.9 ns after 39 -> 40. The binary-code form's decoder
* was first NOR/AOI gates (172 devices, the slice 273), then transmission-gate multiplexers (102
* devices, with no node between stacked devices that both inputs turn off: such a node stopped
* the operating point at ss, docs/notes/pi-bench-operating-point.md): CPU of a 2 ns run of
* rx_clocks at tt with the lane's loads (kascaderx/pi_meas.py's lane-load deck, codes 63 then 0,
* the two runs side by side, commit d3963b5's cells) 175.8 s with the first, 157.1 s with the
* second (schematic).
* The largest code-change excursion comes in the first periods after a change that moves the
* weight-8 cell one way and the 1, 2 and 4 cells the other (55 -> 56 on ckd, 23 -> 24 on ckd_b at
* ss, commit d3963b5's bench `pi`, the binary-code form): newly enabled sources charge from vbn.
* With the enables from the logic the four such changes (7 -> 8, 23 -> 24, 39 -> 40, 55 -> 56)
* are the worst and nearly alike, 2.86 to 2.95 ps at tt and ss (commit 9c5cf65's bench `pi`).
* The link model's timing budget carries code_change_peak_ps for code_change_settle_ns after
* each CDR update.
*
* Left for later: a coupling slower than 0.2 ns (a feedback resistor above 40 kOhm was not run)
* to bring the ff step under 3 ps with the settling still well inside one CDR update;
* the first-period excursion after a weight-8 change (make-before-break enables, or a larger vbn
* capacitor); the skew between the logic's 20 enable outputs at a code change (bench `pi` switches
* them together, so its code-change peak leaves it out); the restoring stage's remaining threshold
* offset between its first and second inverters, which sets most of a die's phase offsets between the four clock nets
* (docs/notes/pi-mismatch-sizing.md: larger inverters load the coupled node); duty cycle, supply current and
* input capacitance not remeasured with this restoring stage (bench `pi` does not read them);
* bench `pi`'s cost a corner is in benches/pi.py's header and docs/results.md.
*
.subckt pi_slice ck0 ck90 ck180 ck270
+ en_ip_0 en_ip_1 en_ip_2 en_ip_3 en_ip_e en_im_0 en_im_1 en_im_2 en_im_3 en_im_e
+ en_qp_0 en_qp_1 en_qp_2 en_qp_3 en_qp_e en_qm_0 en_qm_1 en_qm_2 en_qm_3 en_qm_e
+ out_p out_n ib vdd vss

* bias: ib into a diode NMOS, vbn shared by every current cell
Nbd ib ib vss vss nmos_lvt l=80n nfin=2 m=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Cbias ib vss {20f*cfac}

* current cells: for each weight and each of the four pairs (I+, I-, Q+, Q-), an NMOS pair, a current source whose gate stays at vbn (= ib), and a switch between its source and vss driven by the enable; the pair pulls current from xn while its first clock is high
Nswip0 s_ip0 en_ip_0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsip0 t_ip0 ib s_ip0 vss nmos_lvt l=80n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaip0 xn ck0 t_ip0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbip0 xp ck180 t_ip0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswim0 s_im0 en_im_0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsim0 t_im0 ib s_im0 vss nmos_lvt l=80n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaim0 xn ck180 t_im0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbim0 xp ck0 t_im0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqp0 s_qp0 en_qp_0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqp0 t_qp0 ib s_qp0 vss nmos_lvt l=80n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqp0 xn ck90 t_qp0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqp0 xp ck270 t_qp0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqm0 s_qm0 en_qm_0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqm0 t_qm0 ib s_qm0 vss nmos_lvt l=80n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqm0 xn ck270 t_qm0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqm0 xp ck90 t_qm0 vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswip1 s_ip1 en_ip_1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsip1 t_ip1 ib s_ip1 vss nmos_lvt l=80n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaip1 xn ck0 t_ip1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbip1 xp ck180 t_ip1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswim1 s_im1 en_im_1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsim1 t_im1 ib s_im1 vss nmos_lvt l=80n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaim1 xn ck180 t_im1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbim1 xp ck0 t_im1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqp1 s_qp1 en_qp_1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqp1 t_qp1 ib s_qp1 vss nmos_lvt l=80n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqp1 xn ck90 t_qp1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqp1 xp ck270 t_qp1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqm1 s_qm1 en_qm_1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqm1 t_qm1 ib s_qm1 vss nmos_lvt l=80n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqm1 xn ck270 t_qm1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqm1 xp ck90 t_qm1 vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswip2 s_ip2 en_ip_2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsip2 t_ip2 ib s_ip2 vss nmos_lvt l=80n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaip2 xn ck0 t_ip2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbip2 xp ck180 t_ip2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswim2 s_im2 en_im_2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsim2 t_im2 ib s_im2 vss nmos_lvt l=80n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaim2 xn ck180 t_im2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbim2 xp ck0 t_im2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqp2 s_qp2 en_qp_2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqp2 t_qp2 ib s_qp2 vss nmos_lvt l=80n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqp2 xn ck90 t_qp2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqp2 xp ck270 t_qp2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqm2 s_qm2 en_qm_2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqm2 t_qm2 ib s_qm2 vss nmos_lvt l=80n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqm2 xn ck270 t_qm2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqm2 xp ck90 t_qm2 vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswip3 s_ip3 en_ip_3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsip3 t_ip3 ib s_ip3 vss nmos_lvt l=80n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaip3 xn ck0 t_ip3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbip3 xp ck180 t_ip3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswim3 s_im3 en_im_3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsim3 t_im3 ib s_im3 vss nmos_lvt l=80n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaim3 xn ck180 t_im3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbim3 xp ck0 t_im3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqp3 s_qp3 en_qp_3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqp3 t_qp3 ib s_qp3 vss nmos_lvt l=80n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqp3 xn ck90 t_qp3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqp3 xp ck270 t_qp3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqm3 s_qm3 en_qm_3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqm3 t_qm3 ib s_qm3 vss nmos_lvt l=80n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqm3 xn ck270 t_qm3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqm3 xp ck90 t_qm3 vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswipe s_ipe en_ip_e vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsipe t_ipe ib s_ipe vss nmos_lvt l=80n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaipe xn ck0 t_ipe vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbipe xp ck180 t_ipe vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswime s_ime en_im_e vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsime t_ime ib s_ime vss nmos_lvt l=80n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaime xn ck180 t_ime vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbime xp ck0 t_ime vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqpe s_qpe en_qp_e vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqpe t_qpe ib s_qpe vss nmos_lvt l=80n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqpe xn ck90 t_qpe vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqpe xp ck270 t_qpe vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nswqme s_qme en_qm_e vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncsqme t_qme ib s_qme vss nmos_lvt l=80n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npaqme xn ck270 t_qme vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npbqme xp ck90 t_qme vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* integrating load: resistor to vdd and capacitor on each side
Rlp vdd xp {2000*rfac}
Rln vdd xn {2000*rfac}
Cip xp vss {30f*cfac}
Cin xn vss {30f*cfac}

* restoring stage, on each side: AC coupling into a self-biased inverter (feedback resistor), then three inverters; weak cross-coupled inverters between the two sides after the third inverter
Ccp xp ap {5f*cfac}
Rfp ap bp {40000*rfac}
Ni1pn bp ap vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni1pp bp ap vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni2pn cp bp vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni2pp cp bp vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni3pn dp cp vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni3pp dp cp vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ni4pn out_p dp vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ni4pp out_p dp vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ccn xn an {5f*cfac}
Rfn an bn {40000*rfac}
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
Cw_bn bn vss 0.15f
Cw_bp bp vss 0.15f
Cw_ck0 ck0 vss 0.15f
Cw_ck180 ck180 vss 0.15f
Cw_ck270 ck270 vss 0.15f
Cw_ck90 ck90 vss 0.15f
Cw_cn cn vss 0.15f
Cw_cp cp vss 0.15f
Cw_dn dn vss 0.15f
Cw_dp dp vss 0.15f
Cw_en_im_0 en_im_0 vss 0.15f
Cw_en_im_1 en_im_1 vss 0.15f
Cw_en_im_2 en_im_2 vss 0.15f
Cw_en_im_3 en_im_3 vss 0.15f
Cw_en_im_e en_im_e vss 0.15f
Cw_en_ip_0 en_ip_0 vss 0.15f
Cw_en_ip_1 en_ip_1 vss 0.15f
Cw_en_ip_2 en_ip_2 vss 0.15f
Cw_en_ip_3 en_ip_3 vss 0.15f
Cw_en_ip_e en_ip_e vss 0.15f
Cw_en_qm_0 en_qm_0 vss 0.15f
Cw_en_qm_1 en_qm_1 vss 0.15f
Cw_en_qm_2 en_qm_2 vss 0.15f
Cw_en_qm_3 en_qm_3 vss 0.15f
Cw_en_qm_e en_qm_e vss 0.15f
Cw_en_qp_0 en_qp_0 vss 0.15f
Cw_en_qp_1 en_qp_1 vss 0.15f
Cw_en_qp_2 en_qp_2 vss 0.15f
Cw_en_qp_3 en_qp_3 vss 0.15f
Cw_en_qp_e en_qp_e vss 0.15f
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
Cw_xn xn vss 0.15f
Cw_xp xp vss 0.15f
.ends pi_slice
