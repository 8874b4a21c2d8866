* clk_trim: clk_buf with a 4-bit digitally switched delay, from one pi_slice output to its clock
* loads; the edge clock's skew trim on cke_b, and on ckd, ckd_b and cke the same cell held at its
* reset code so that the four nets keep their loads, delays and edges matched.
*
* Ports: in    from pi_slice out_p or out_n (rail to rail, 8 GHz)
*        out   clock net to the loads (ckd, ckd_b, cke or cke_b)
*        t0 t1 t2 t3   the trim code, t0 the LSB (static, full 0.7 V swing from the logic's
*              register, or tied to vdd / vss): 16 codes, reset code 8, a higher code later
*        vdd vss
*
* Topology: four inverters in a row (non-inverting), in -> mid -> dl -> n3 -> out, and on dl a
* binary-weighted bank of switched MOS capacitors: bit k is an NMOS switch (gate on t_k, m = 2^k)
* from dl to its node c_k and a PMOS gate capacitor (gate on c_k, source, drain and bulk on vdd,
* m = 2^k). A switch that is on adds its capacitor to dl; the second inverter's pull-up into that
* load sets the delay. out rises (the edge the slicers use) when dl rises: the NMOS switch passes
* dl's rise from 0 V up to about vdd less its threshold, past the next inverter's threshold, and
* the PMOS capacitor is inverted over that whole range (below about vdd - |Vtp|), so each unit
* adds its whole gate capacitance there. On dl's fall the switch passes fully and the capacitor
* slows the falling edge too, so the duty cycle moves little with the code.
*
* Why this form (schematic, scratch runs, commit 952bea4's tree with each form in place of this
* cell; docs/notes/pi-skew-trim.md has the runs):
*   - not the bank on clk_buf's own middle node: there the output stage's input is the slowed
*     node, and out's 10-90 % rise went from 7.03 to 8.54 ps over codes 0 to 15 for a range of
*     1.97 ps at tt (a sizing deck: the cell fed from a clk_buf on a 12 ps edge, 3 fF and three
*     clk_buf inputs on out). Two inverters after the trimmed node give out the same edge at every
*     code.
*   - not the bank on the first inverter's node (mid, an NMOS capacitor there, 2 + 3 fins a
*     unit): that inverter's input is the interpolator's own slower edge, and the delay grew less
*     than linearly with the load (sizing deck, ss: steps from 0.546 ps at code 0 to 0.440 ps at
*     15; with a 2 ps input edge instead, 0.409 to 0.434 ps); for a largest step of 0.585 ps at ss
*     the range was 7.28 ps at ss and 5.72 ps at tt, only +2.7 ps above the reset code
*     (kascaderx/skew_meas.py on rx_clocks, light load, matched, 2 ps time step). Here the
*     trimmed node's driver takes mid's sharp edge (the first inverter drives only 8 fins), and
*     the steps are even (matched, bench pi: 0.822 to 0.865 ps at ff, 1.220 to 1.391 ps at ss).
*
* Sizes:
*   Nan/Nap  6 + 6 fins, as clk_buf's first stage: the same load on the pi_slice output (about
*            0.6 fF of gate, estimated), so the interpolator runs as it did on clk_buf.
*   Ncn/Ncp  3 fins; 4 fins at l = 36 nm. A step goes as a unit's capacitance over the pull-up's
*            current, and with 16 binary codes the reach is 8 steps below the reset code and 7
*            above. The reach must cover the dies' skews plus 1 ps at every corner: below code 8
*            die 4's cke_b, late by +6.19 / +8.94 / +5.78 ps at tt / ss / ff, so 7.2 / 9.9 / 6.8
*            ps, against 8.65 / 11.55 / 7.07 ps on die 4 with this cell; ff binds (the trim's delay falls from ss to ff about as the die's skew does, and
*            the fixed 1 ps is the largest share there). The bank's unit doubled (below) and the
*            pull-up weakened from the first sizing's 5 fins at 28 nm: 4 fins at 28 nm reached
*            6.34 ps below code 8 on die 4 at ff, 4 fins at 32 nm 6.70 ps, short of 6.8; at 36 nm
*            7.07 ps. The step that follows, matched (bench pi, commit 4fc6a13): 1.050 / 1.391 /
*            0.865 ps at tt / ss / ff, range 15.42 / 20.09 / 12.73 ps. A finer step for the
*            same reach needs a fifth bit.
*   Ndn/Ndp  8 + 6 fins: drive the output stage's 54 fins; the wider NMOS pulls n3 down for
*            out's rising edge (rise at code 0, ss, light load: 6.99 ps against 7.55 ps with
*            6 fins, on the first sizing) and lowers the inverter's threshold, which shortened
*            the step by 2 %.
*   Nbn/Nbp  6 x 4 NMOS + 6 x 5 PMOS fins, clk_buf's output stage for the heaviest net, ckd
*            (about 17 fF with the gates, estimated; cells/clk_buf.sp says why).
*   bank     unit = NMOS switch 2 fins + PMOS capacitor 2 fins; bit k has 2^k units (m = 2^k, one
*            instance a bit). Twice the first sizing's 1 + 1 fins: on the 5-fin pull-up at 28 nm
*            that alone gave die 4 -6.06 / -7.96 / -5.05 ps below code 8 at tt / ss / ff, 16 to
*            32 % short; two fins also halve each unit's threshold variance, which sets the
*            steps' spread on a die (the carry 7 -> 8 weighs bit 3 against bits 0 to 2).
*   The four devices of clk_buf keep their names (Nan, Nap, Nbn, Nbp) and places (first and
*   output stage), so that a die's draws by instance path (kascaderx/mismatch.py) on the lane's
*   clock buffers, xck.xbd.nan and so on, are the draws that clk_buf's devices had: the die stays
*   the die it was, with new draws only on the new devices.
* The trim as measured in rx_clocks (kascaderx/skew_meas.py, bench pi's skew_trim_range_ps and
* skew_trim_step_ps), its edges and its cost: docs/notes/pi-skew-trim.md.
*
* All devices LVT, l = 20 nm but Ncp; source/drain geometry from fins and gate pitch; 0.15 fF
* local wire on each net of the chain; on each bank node c_k 0.04 fF a unit (the node runs along
* its 2^k units, about 0.2 um of wire a unit), so that wire keeps the bits binary (a fixed 0.1 fF
* on each node made bit 0 about 1.4 times its share on the sizing deck, with an earlier unit).
* The die tables, the forms and sizes tried (schematic, scratch runs of skew_meas.die_skew_table,
* 0.5 ps time step): docs/notes/pi-skew-trim.md.
*
.subckt clk_trim in out t0 t1 t2 t3 vdd vss
Nan mid in vss vss nmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nap mid in vdd vdd pmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Ncn dl mid vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncp dl mid vdd vdd pmos_lvt l=36n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Ndn n3 dl vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ndp n3 dl vdd vdd pmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nbn out n3 vss vss nmos_lvt l=20n nfin=6 m=4 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nbp out n3 vdd vdd pmos_lvt l=20n nfin=6 m=5 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsw0 dl t0 c0 vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsw1 dl t1 c1 vss nmos_lvt l=20n nfin=2 m=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsw2 dl t2 c2 vss nmos_lvt l=20n nfin=2 m=4 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsw3 dl t3 c3 vss nmos_lvt l=20n nfin=2 m=8 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ncap0 vdd c0 vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ncap1 vdd c1 vdd vdd pmos_lvt l=20n nfin=2 m=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ncap2 vdd c2 vdd vdd pmos_lvt l=20n nfin=2 m=4 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ncap3 vdd c3 vdd vdd pmos_lvt l=20n nfin=2 m=8 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Cw_in in vss 0.15f
Cw_mid mid vss 0.15f
Cw_dl dl vss 0.15f
Cw_n3 n3 vss 0.15f
Cw_out out vss 0.15f
Cw_c0 c0 vss 0.04f
Cw_c1 c1 vss 0.08f
Cw_c2 c2 vss 0.16f
Cw_c3 c3 vss 0.32f
.ends clk_trim
