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
* Topology: four inverters in a row (non-inverting), in -> mid -> n2 -> n3 -> out, and on mid a
* binary-weighted bank of switched MOS capacitors: bit k is an NMOS switch (gate on t_k, m = 2^k)
* from mid to its node c_k, and an NMOS gate capacitor (gate on c_k, source, drain and bulk on vss,
* m = 2^k) from c_k to vss. A switch that is on adds its capacitor to mid and slows mid's edges;
* the first inverter's drive into that load sets the delay. The rising edge of out (the one the
* slicers use) follows mid's falling edge, which the NMOS switch passes strongly (its source is the
* mid side while mid falls, so it stays on as mid falls); on mid's rising edge c_k charges only to
* about vdd less the switch's threshold, the part of the swing below which the falling edge
* crosses the next inverter's threshold.
* Why four stages and not the bank on clk_buf's own middle node: there, the output stage's input
* is the node the bank slows, and its output edge slowed with the code (a scratch sizing deck, tt,
* 1 fin switch + 1 fin capacitor a unit: out's 10-90 % rise 7.03 ps at code 0, 8.54 ps at code 15
* for a range of only 1.97 ps, so about 0.75 ps of edge a ps of range); two restoring inverters
* after the trimmed node give out the same edge at every code (the same deck, 2 + 3 fins a unit:
* rise 6.79 / 6.81 / 6.83 ps at codes 0 / 8 / 15 at tt, schematic).
*
* Sizes:
*   Nan/Nap  6 + 6 fins, as clk_buf's first stage: the same load on the pi_slice output (about
*            0.6 fF of gate, estimated), so the interpolator runs as it did on clk_buf.
*   Ncn/Ncp  2 + 3 fins: the second stage loads mid lightly (5 fins of gate against the bank's 15
*            to 75 fins at codes 0 to 15, switch and capacitor), so the bank's capacitance is most
*            of mid's and the step a code is as large as a small unit can make it.
*   Ndn/Ndp  6 + 6 fins: drives the output stage's 54 fins at fanout 4.5, as clk_buf's first
*            stage drove them.
*   Nbn/Nbp  6 x 4 NMOS + 6 x 5 PMOS fins, clk_buf's output stage for the heaviest net, ckd
*            (about 17 fF with the gates, estimated; cells/clk_buf.sp says why).
*   bank     unit = switch 2 fins + capacitor 3 fins; bit k has 2^k units (m = 2^k). The unit was
*            sized on a scratch sizing deck (schematic, commit 952bea4's cells) (input from a clk_buf on a 12 ps edge, 3 fF of wire
*            and three clk_buf inputs on out) so that the largest step at ss stays under 0.6 ps: 2 + 4
*            fins gave 0.611 ps at ss, 3 + 4 fins 0.720 ps, 1 + 4 fins 0.442 ps (range 6.34 ps), 2 +
*            3 fins 0.554 ps (range 7.57 ps at ss). The steps shrink slowly with the code (the
*            delay grows a little less than linearly with mid's load), so the largest is near code 0.
*   The four devices of clk_buf keep their names (Nan, Nap, Nbn, Nbp), so that a die's draws by
*   instance path (kascaderx/mismatch.py) on the lane's clock buffers, xck.xbd.nan and so on, are
*   the same draws as on clk_buf: the die stays the die it was, with new draws only on the new
*   devices.
* The measured table of the trim in rx_clocks (kascaderx/skew_meas.py, bench pi's
* skew_trim_range_ps and skew_trim_step_ps) and its cost: docs/notes/pi-skew-trim.md.
*
* All devices LVT, l = 20 nm; source/drain geometry from fins and gate pitch; 0.15 fF local wire
* on each net of the chain; on each bank node c_k 0.04 fF a unit (the node runs along its 2^k
* units, about 0.2 um of wire a unit), so that wire keeps the bits binary (a fixed 0.1 fF on each
* node made bit 0 about 1.4 times its share on the sizing deck).
*
.subckt clk_trim in out t0 t1 t2 t3 vdd vss
Nan mid in vss vss nmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nap mid in vdd vdd pmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Ncn n2 mid vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ncp n2 mid vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ndn n3 n2 vss vss nmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Ndp n3 n2 vdd vdd pmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nbn out n3 vss vss nmos_lvt l=20n nfin=6 m=4 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nbp out n3 vdd vdd pmos_lvt l=20n nfin=6 m=5 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nsw0 mid t0 c0 vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsw1 mid t1 c1 vss nmos_lvt l=20n nfin=2 m=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsw2 mid t2 c2 vss nmos_lvt l=20n nfin=2 m=4 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsw3 mid t3 c3 vss nmos_lvt l=20n nfin=2 m=8 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ncap0 vss c0 vss vss nmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncap1 vss c1 vss vss nmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncap2 vss c2 vss vss nmos_lvt l=20n nfin=3 m=4 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Ncap3 vss c3 vss vss nmos_lvt l=20n nfin=3 m=8 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Cw_in in vss 0.15f
Cw_mid mid vss 0.15f
Cw_n2 n2 vss 0.15f
Cw_n3 n3 vss 0.15f
Cw_out out vss 0.15f
Cw_c0 c0 vss 0.04f
Cw_c1 c1 vss 0.08f
Cw_c2 c2 vss 0.16f
Cw_c3 c3 vss 0.32f
.ends clk_trim
