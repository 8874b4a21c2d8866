* fe_trim: the front end's offset trim, a 6-bit differential current DAC that sinks from the
* level shifter's loads (lvl_shift's out_p, out_n: the nets ls_p, ls_n of levels/rx_frontend.sp).
* Code c = t_0 + 2 t_1 + 4 t_2 + 8 t_3 + 16 t_4 + 32 t_5, offset binary, zero-trim code 32; a higher
* code lowers the front end's output offset v(slc_p) - v(slc_n).
*
* Noise scaling (the present sizes): scaled with the level shifter (cells/lvl_shift.sp, by 8 in
* impedance): each unit source is 6 fins at l=450n (2 fins at l=1200n in the unit design: 8 times
* the W/L, 1.1 times the gate area) and each switch 8 times its unit-design fins (8 for bits 0..3
* and the extra unit, 16 for bit 4, 32 for bit 5), so the unit current is 3.1 uA at tt (8 x 0.39
* uA), 200 uA in all, against loads of 250 Ohm: the
* step and reach at the slicer input are the unit design's (bench ctle on commit 3c00939, boost
* code 0, step / smaller reach: 4.53 / 133.5 mV at tt, 3.37 / 99.9 mV at ss, 5.66 / 165.1 mV at
* ff, monotonic at every boost code; trimmed offset over the 20 dies at most 4.67 / 3.21 / 6.67
* mV, no time-out), and the trim's noise voltage on the level shifter's outputs falls by 8 in
* power like the stage's own. Its share of the front end's output noise: 5.3 / 3.7 / 6.2 % at
* tt / ss / ff (codes 1 / 1 / 2, trim code 32, schematic .noise; 8.3 % at tt before), of a total
* that fell from 11.8 to 4.9 mV rms at tt.
* The figures below (operating points, capacitances, the sizing of the unit) are the unit
* design's and hold for this cell divided by 8; the capacitance on the outputs is 8 times those
* figures. Why 6 fins at l=450n and not 16 fins at l=1200n (the plain scaling, tried first): the
* units' gates are most of the bias node ib_ls's capacitance, and the diode that drives it was not
* scaled, so 8 times the gate (about 1.2 pF, calculated from the 153 fF below) put the node's pole
* near 40 MHz (a time constant of about 4 ns, 64 UI); the link model's check of a full-swing
* step's memory failed at ff, boost code 3 (a difference from the linear step that did not decay
* within its 16-UI window; docs/notes/frontend-noise.md). At 6 fins and l=450n the gate area is
* the unit design's (1.1 times), and a unit's threshold sigma is 2.6 mV (30 mV x sqrt(20/450) /
* sqrt(6)), the unit design's 2.7 mV. With the level shifter's eight-times tails also on the node
* and the diode still the unit design's, the node held 240 fF on 3.26 kOhm, a pole at 0.203 GHz
* (12.6 UI; bench ctle's bias_ls_pole_ghz at tt, schematic), not the 0.3 GHz once calculated for
* the trim alone. Now the diode (lvl_shift's Nbias) and its current are scaled by 8 with the tails
* (docs/notes/frontend-bias-pole.md): 262 fF on 408 Ohm, a pole at 1.49 GHz (1.7 UI) at tt.
* Not taken (no time in this step, recorded in docs/notes/frontend-noise.md): a sign-magnitude
* steering inside the cell, whose units at the zero code would sink from neither output (each
* unit dumped to vdd), so that the trim's noise would follow |code - 32|.
*
* Where it acts, and why there: the front end's raw offset is mostly a current difference
* between the split tails of its three stages (docs/notes/frontend-offset.md), and the level
* shifter's loads are the first place where a current cancels it. Trimmed there, the two
* equaliser stages see their inputs centred and run with balanced currents over the whole
* range, and the trim's own noise and capacitance land on the lowest-gain node.
*
* Topology: bit k is a current source Nu_k (nmos_lvt, l=1200n, nfin=2, m=2^k units) whose drain
* dk is steered by two switches, Nsp_k to out_p (gate t_k) and Nsn_k to out_n (gate tb_k, the
* inverse of t_k from a minimum CMOS inverter Ninv_k): t_k = 1 sinks 2^k units from out_p, which
* lowers out_p and so the output, since the level shifter and both equaliser stages are
* non-inverting (each pair's in_p drives its out_n). One more unit, Nuz, always sinks from out_n
* through Nsz (gate at vdd; Nszp, gate at vss, is its off twin on out_p so that both outputs
* carry one switch of it). With I_u the unit current, the current sunk from out_p less that from
* out_n is I_u (2c - 64): zero at code 32, a differential step of 2 I_u x Rl a code at the level
* shifter's outputs, reach -64 .. +62 units. The total, 64 I_u, is the same at every code, so the
* code moves no common mode. No ideal element: the currents come from the level shifter's own
* bias diode, the switches are transistors.
*
* Sizes and their reasons:
*   Unit sources mirror lvl_shift's bias diode (its Nbias, nmos_lvt l=80n nfin=8, in the unit
*   design on 20 uA at tt from bias_gen's resistor-referenced branch; in the cell eight units of
*   it on ib = ib_ls, 163 uA, the same current density). Same flavour and the same gate as
*   the level shifter's tails, so the step follows the tail current, the current whose mismatch
*   it cancels, over corners and over the front-end bias current's own spread: I_u = 0.38 uA
*   from 20 uA (benches/design/frontend_trim.sp, every corner within 1 %; l=1200n, 2 fins is
*   1/60 of the diode's W/L, the long device mirroring a little above that). The unit was set by
*   the step: the residual that the rule leaves is at most one step of the die that is trimmed,
*   and the front-end bias current of one die can sit 30 % off (the mirrors of bias_gen's
*   front-end branch, at l=20n, 5 fins, before they were lengthened), which scales every step
*   with it. l=1000n (0.46 uA) gave largest steps of 5.4 / 6.9 mV (tt / ff) with no mismatch and a
*   trimmed offset of 11.3 mV at ff (die 14: bias current 28 % high, steps of 13.8 mV); l=1200n
*   with the longer bias mirrors gives the figures below. Matching: the unit's threshold sigma
*   is 2.7 mV (30 mV x sqrt(20/1200) / sqrt(2)), about 4 % of its current at gm/Id near 15 /V
*   (operating point, tt), so the step at 31 -> 32, where bit 5's 32 units replace 31 units and
*   the extra one, moves by about a third of a step (1 sigma, calculated); the other steps less.
*   Switches nmos_slvt, l=20n: 1 fin for bits 0..3 and the extra unit, 2 for bit 4, 4 for bit 5
*   (at most 3.7 uA a fin), so that each runs near its threshold as a cascode on its source and
*   keeps dk about a threshold below the output: the unit sources stay saturated. Longer or wider
*   switches only add capacitance on the level shifter's outputs.
*
* Operating point (benches/design/frontend_trim.sp: outputs held at 0.50 V, ib 20 uA into a copy
* of the level shifter's diode; schematic, ngspice):
*   unit current 0.384 / 0.385 / 0.387 uA (tt / ss / ff); 24.4 uA in all, 12.2 uA from each
*   output at code 32. In the front end (bench ctle's deck, boost code 0, code 32): ib_ls 20.4 /
*   17.1 / 25.8 uA, unit 0.391 / 0.327 / 0.507 uA, so the trim carries 25.0 / 20.9 / 32.4 uA in
*   all; the level shifter's tails were cut from 100 uA to 85 uA a side (lvl_shift) so that its
*   output common mode stays where it was.
*   Saturation at ss (0.665 V), vds - vdsat of the unit sources: 132 mV or more in the deck above
*   (bits 3 to 5, the largest currents), 210 mV for bits 0 to 2 and the extra unit; in the front
*   end 150 mV (bit 5) and 212 mV (bit 0).
*   Capacitance looking into the outputs at 1 GHz (the trim alone): at code 32, 0.79 fF on out_p
*   (bit 5's switch conducting) and 1.41 fF on out_n (bits 0..4 and the extra unit) at tt; at
*   code 0 (every conducting switch on out_n) 0.28 fF on out_p and 1.80 fF on out_n at tt, 1.33 fF
*   at ss, 2.66 fF at ff. It lands on ls_p, ls_n, beside stage 1's 32-fin input pair and the
*   0.7 fF wire. On the bias node ib_ls the units' gates (128 fins at l=1200n) with the level
*   shifter's diode and long tails hold 153 fF at 1 GHz (1.7 fF in the first cut's diode and
*   tails; benches/design/frontend_tailcap.sp, tt): with the diode's gm, about 0.29 mS (gm/Id near
*   14 /V at 20 uA, calculated), a pole near 0.3 GHz on a dc bias line, which is what it carries.
*   (The cell as it is: see the pole figures above, measured.)
*
* Step and reach at the slicer input (bench ctle, kascaderx/frontend_meas.py trim_sweep: the
* front end with its lane load, no mismatch, all 64 codes at each boost code; schematic, ngspice,
* benches/ctle.py --corner tt, ss, ff standalone on the cells of commit a01a4e6, which brought
* these figures): largest adjacent step / smaller reach from code 32
* (the reach to code 63; the reach to code 0 is one step more), mV:
*   boost code    0              1              2              3
*   tt        4.53 / 133.4   3.75 / 111.7   2.67 / 80.6    1.63 / 49.6
*   ss        3.38 / 100.2   2.86 / 85.4    2.12 / 63.9    1.36 / 41.4
*   ff        5.67 / 165.1   4.64 / 137.4   3.23 / 97.4    1.92 / 58.4
* Every table monotonic; at boost code 0 the steps run from 3.91 / 2.95 / 4.71 mV (at 7 -> 8, 7 ->
* 8, 0 -> 1) to 4.53 / 3.38 / 5.67 mV (at 32 -> 33, where the stages after the trim, balanced,
* have their highest gain; toward the ends of the range they begin to compress). The
* step falls with the boost code as the low-frequency gain after the level shifter does. Over the
* 20-sample mismatch run at boost code 0 the largest raw offset is 59.3 / 43.0 / 75.9 mV, so the
* reach is 2.2 to 2.3 times it (1.33 times asked), and the rule leaves 4.4 / 4.1 / 6.1 mV at most,
* no sample timing out.
*
* Input condition of its calibration: the far-end transmitter idle. The calibration reads the
* front end's output offset through the calibrated data slicer with the pads' differential at
* zero. The link is AC coupled (the channel's 100 nF at its input) and rx_term sets the pads'
* common mode, so with the transmitter idle (its output at its own common level) the pads'
* differential is zero and the front end's output is its offset alone. A switch across the pads
* was weighed and not taken: with the transmitter live (600 mVppd into 100 Ohm from 50 Ohm a side,
* 1.2 Vppd open circuit behind 100 Ohm differential), a switch of resistance Rsw across the 100
* Ohm termination leaves 1.2 V x (100 || Rsw) / (100 + 100 || Rsw) peak to peak at the pads
* (calculated, the channel's loss below 1 GHz, where PRBS7's runs sit, taken as small). At the
* pads' common mode (0.55 V) an NMOS switch is hardly on (gate 0.7 V: 37.7 kOhm for 32 fins of
* nmos_lvt, tt), so it would be a PMOS or a transmission gate: 32 + 32 fins as a transmission
* gate, 283 Ohm; 1024 fins of pmos_lvt, 8.9 Ohm, with 11.7 fF off (26 fF on) on each pad at
* 1 GHz (benches/design/frontend_padswitch.sp, tt). That one, whose off capacitance adds less
* than a tenth of the pads' 150 fF, is about what the pads can afford; it leaves
* 1.2 V x 8.2 / 108.2 = 91 mVppd at the pads, about +-40 mV at the slicer input through the front end's
* low-frequency gain at boost code 0 (-0.9 dB at tt): the data would set the decisions wherever
* the offset is smaller than that, four times the 10 mV that the trim must reach. Leaving 5 mV
* would take about 1 Ohm, 9000 fins and about 100 fF on each pad, two thirds of the pad load
* again, which the pads' pole and the 8 GHz eye cannot carry. An idle far end costs nothing on
* the signal path: the logic's sequencer runs this step with the slicers' own cal low, after
* their calibration, and the lane's behavioural model takes zero input for that step.
*
* Left for later: a segmented (thermometer) upper part would remove the mid-code step's
* dependence on the matching of 32 units against 31; with a detector that works on live data the
* calibration could also track.
.subckt fe_trim out_p out_n t_0 t_1 t_2 t_3 t_4 t_5 ib vdd vss
Nu0 d0 ib vss vss nmos_lvt l=450n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsp0 out_p t_0 d0 vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsn0 out_n tb_0 d0 vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ninv0_n tb_0 t_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv0_p tb_0 t_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nu1 d1 ib vss vss nmos_lvt l=450n nfin=6 m=2 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsp1 out_p t_1 d1 vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsn1 out_n tb_1 d1 vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ninv1_n tb_1 t_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv1_p tb_1 t_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nu2 d2 ib vss vss nmos_lvt l=450n nfin=6 m=4 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsp2 out_p t_2 d2 vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsn2 out_n tb_2 d2 vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ninv2_n tb_2 t_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv2_p tb_2 t_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nu3 d3 ib vss vss nmos_lvt l=450n nfin=6 m=8 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsp3 out_p t_3 d3 vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsn3 out_n tb_3 d3 vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ninv3_n tb_3 t_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv3_p tb_3 t_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nu4 d4 ib vss vss nmos_lvt l=450n nfin=6 m=16 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsp4 out_p t_4 d4 vss nmos_slvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Nsn4 out_n tb_4 d4 vss nmos_slvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Ninv4_n tb_4 t_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv4_p tb_4 t_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nu5 d5 ib vss vss nmos_lvt l=450n nfin=6 m=32 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsp5 out_p t_5 d5 vss nmos_slvt l=20n nfin=32 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Nsn5 out_n tb_5 d5 vss nmos_slvt l=20n nfin=32 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Ninv5_n tb_5 t_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ninv5_p tb_5 t_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nuz dz ib vss vss nmos_lvt l=450n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsz out_n vdd dz vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nszp out_p vss dz vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Cw_out_p out_p vss 0.15f
Cw_out_n out_n vss 0.15f
Cw_t_0 t_0 vss 0.15f
Cw_t_1 t_1 vss 0.15f
Cw_t_2 t_2 vss 0.15f
Cw_t_3 t_3 vss 0.15f
Cw_t_4 t_4 vss 0.15f
Cw_t_5 t_5 vss 0.15f
Cw_ib ib vss 0.15f
Cw_d0 d0 vss 0.15f
Cw_d1 d1 vss 0.15f
Cw_d2 d2 vss 0.15f
Cw_d3 d3 vss 0.15f
Cw_d4 d4 vss 0.15f
Cw_d5 d5 vss 0.15f
Cw_dz dz vss 0.15f
Cw_tb_0 tb_0 vss 0.15f
Cw_tb_1 tb_1 vss 0.15f
Cw_tb_2 tb_2 vss 0.15f
Cw_tb_3 tb_3 vss 0.15f
Cw_tb_4 tb_4 vss 0.15f
Cw_tb_5 tb_5 vss 0.15f
.ends fe_trim
