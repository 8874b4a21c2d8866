* slicer: StrongARM comparator with an SR latch, a 6-bit current trim and an input short for
* offset calibration. One of four in the lane (de, do, ee, eo).
*
* Ports: in_p in_n (data, differential, common mode 0.45-0.55 V from the equaliser), ck (rail-to-rail
* clock from clk_buf), cal (high: in_p shorted to in_n), t_0..t_5 (trim code, t_0 the least
* significant bit, static 0/vdd), q_p q_n (decision, rail to rail), ib (bias current in), vdd, vss.
*
* Operation. While ck is low the four StrongARM nodes (di_p, di_n under the cross-coupled pair, so_p,
* so_n above it) are precharged to vdd and equalised, and the NOR latch holds the last decision. The
* rising edge of ck starts the evaluation: the input pair discharges di_p/di_n, the cross-coupled pair
* regenerates, one of so_p/so_n falls, and the latch takes the decision. q_p high means in_p was above
* in_n at the rising edge; q_p and q_n then hold for the whole clock period, until the next rising edge
* plus the clock-to-q delay.
*
* Trim. Offset binary, zero-trim code 32 (100000). A higher code moves the input-referred offset (the
* in_p minus in_n at which the decisions flip) up. So with cal high (inputs shorted) the calibration
* rule is: q_p high means the offset is below zero, step the code up; q_p low, step it down.
*
* Bias: 10 uA enters at ib (the four slicers share one 40 uA net; each ends it in its own diode here).
* Static current of the trim DAC: 64 units of 0.263 uA = 16.8 uA from vdd through di_p/di_n, whatever
* the code.
*
* Figures, design decks in benches/design (no mismatch, common mode 0.5 V, 8 GHz):
*   slicer_tran  decisions for +-10 mV and +-300 mV alternating: 16 of 16 right at tt, ss and ff.
*                clock-to-q (ck vdd/2 to q vdd/2, falling / rising output, worst over changes):
*                tt 28.8 / 38.5 ps, ss 37.6 / 50.6 ps, ff 23.5 / 31.2 ps.
*                current from vdd: tt 38.8 uA (27.2 uW), ss 35.5 uA, ff 43.4 uA; plus the 10 uA at ib.
*   slicer_offset (mV) code:   0       16      31     32     33     48     63
*                tt        -47.44  -23.42  -1.459  0.006  1.459  23.46  45.97
*                ss        -79.27  -38.32  -2.374  0.006  2.374  38.36  76.67
*                ff        -32.46  -16.13  -1.007  0.006  1.007  16.16  31.48
*                tt steps: 1.459 mV at the centre (31-32-33), 1.538 mV at the ends (0-1, 62-63).
*   slicer_kick  (1 kOhm and 5 fF a side, +10 mV input): per side 25.0 mV peak-to-peak at tt (18.3 ss,
*                32.9 ff), common mode; differential 1.23 mV peak-to-peak at tt (0.83 ss, 1.84 ff);
*                differential error left at the rising clock edge 0.006 mV at tt.
*   slicer_cin   input capacitance a side at tt: 0.33 fF with ck low, 0.68 fF with ck high (ss 0.32 /
*                0.60, ff 0.35 / 0.80). Calibration switch on-resistance 9.9 kOhm at tt.
* Clock load: 8 nmos fins (tail) and 12 pmos fins (precharge and equalisers) of gate, plus 0.15 fF.
*
* Left for later:
* - The trim step moves with the corner (1.46 mV at tt, 2.37 at ss, 1.01 at ff at the centre), since
*   the unit current is fixed by ib while the input pair's gain is not. The specification's step and
*   range rows leave a window of about 1.45 to 1.5 mV at every corner; the unit current must track
*   the input pair (design note "Slicer: trim step over corners").
* - At tt the steps at the ends of the range are 5 % larger than at the centre (input pair compression);
*   the largest step, 1.538 mV, is above 1.5 mV.
* - Mismatch run (delvtrand on every device line) not yet done.
* - The calibration switch is small (9.9 kOhm on): with cal high a differential source of 1 kOhm a side
*   keeps 83 % of its difference, so the short relies on the equaliser having no differential output.
* - wsens = 2 and input common modes 0.45 and 0.55 V not yet run.

.subckt slicer in_p in_n ck cal t_0 t_1 t_2 t_3 t_4 t_5 q_p q_n ib vdd vss

* StrongARM core. Input pair slvt 8 fins: the lowest threshold gives the most overdrive at a
* 0.45-0.55 V input common mode, which keeps the trim steps more uniform (in design runs an lvt pair
* gave steps about 6 % larger at the ends of the range than at its centre, slvt 4 to 5 %); 8 fins keep
* the pair's threshold spread near 10.6 mV a device. Clocked tail 8 fins. Cross-coupled nmos 4 fins,
* pmos 3 fins. Precharge pmos: 2 fins on the outputs, 3 fins on the integrating nodes di_p/di_n (they
* also carry the trim current while ck is low), and a 1-fin equaliser across each pair so that nothing
* of the last decision is left at the next one.
Ntail tl ck vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nin_p di_p in_p tl vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nin_n di_n in_n tl vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ncc_p so_p so_n di_p vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Ncc_n so_n so_p di_n vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Npc_p so_p so_n vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npc_n so_n so_p vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npr_sp so_p ck vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Npr_sn so_n ck vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Npr_dp di_p ck vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npr_dn di_n ck vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Neq_d di_p ck di_n vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Neq_s so_p ck so_n vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Output inverters (1n/2p fins) isolate the StrongARM outputs from the latch, then a NOR SR latch:
* q_n = NOR(sb_p, q_p), q_p = NOR(sb_n, q_n). While ck is low both sb are low and the latch holds.
* A NAND latch straight on so_p/so_n was tried first: its state fed back into the StrongARM outputs
* and gave a 15 mV offset through hysteresis (design note "Slicer: latch hysteresis").
Nbu_pn sb_p so_p vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nbu_pp sb_p so_p vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nbu_nn sb_n so_n vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nbu_np sb_n so_n vdd vdd pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nnr_n1 q_n sb_p vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nnr_n2 q_n q_p vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nnr_n3 la_n sb_p vdd vdd pmos_lvt l=20n nfin=5 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Nnr_n4 q_n q_p la_n vdd pmos_lvt l=20n nfin=5 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Nnr_p1 q_p sb_n vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nnr_p2 q_p q_n vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nnr_p3 la_p sb_n vdd vdd pmos_lvt l=20n nfin=5 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Nnr_p4 q_p q_n la_p vdd pmos_lvt l=20n nfin=5 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07

* Calibration switch: a 1-fin transmission gate from in_p to in_n, on while cal is high; its
* inverter makes calb.
Ncal_in calb cal vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncal_ip calb cal vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncal_sn in_p cal in_n vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncal_sp in_p calb in_n vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Bias: the ib current (10 uA) ends in a diode of 38 units (nmos_lvt l=80n nfin=1) with a 1-fin
* switch a unit under it, so that the diode sees the same source drop as every trim cell. nb feeds the
* trim sources through 200 kOhm and 200 fF: the clocked swing of di_p/di_n kicks the gates of the
* trim sources through their gate-drain capacitance, and the filter also keeps the four slicers that
* share the ib net from disturbing one another.
Nib ib ib e_d vss nmos_lvt l=80n nfin=1 m=38 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nib_s e_d vdd vss vss nmos_lvt l=20n nfin=1 m=38 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Rnb ib nb {200k*rfac}
Cnb nb vss {200f*cfac}

* Trim code inverters (1 fin each).
Ntb_0n tb_0 t_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_0p tb_0 t_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_1n tb_1 t_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_1p tb_1 t_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_2n tb_2 t_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_2p tb_2 t_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_3n tb_3 t_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_3p tb_3 t_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_4n tb_4 t_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_4p tb_4 t_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_5n tb_5 t_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntb_5p tb_5 t_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Trim DAC: unit current Iu = 10 uA / 38 = 0.263 uA. Every cell has a source on di_p and one on di_n
* (units m = weight, both always present, so the capacitance on di_p and di_n does not depend on the
* code), each with a unit-scaled switch to vss below it (Ntr_s*), and a 1-fin park switch (Ntr_k*)
* that holds the source node of the side that is off at the ib voltage, so no node floats and no
* charge moves with the code. Bit k sinks 2^k Iu from di_n when t_k is high and from di_p when it is
* low; the fixed cell f always sinks 1 Iu from di_p. Difference (di_n minus di_p) = (2*code - 64) Iu:
* zero at code 32, -64 Iu at code 0, +62 Iu at code 63, and the total is 64 Iu whatever the code.
Ntr_fp di_p nb e_fp vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_fn di_n nb e_fn vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_sfp e_fp vdd vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_sfn e_fn vss vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_kfp e_fp vss ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_kfn e_fn vdd ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_0p di_p nb e_0p vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_0n di_n nb e_0n vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s0p e_0p tb_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s0n e_0n t_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k0p e_0p t_0 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k0n e_0n tb_0 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_1p di_p nb e_1p vss nmos_lvt l=80n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_1n di_n nb e_1n vss nmos_lvt l=80n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s1p e_1p tb_1 vss vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s1n e_1n t_1 vss vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k1p e_1p t_1 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k1n e_1n tb_1 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_2p di_p nb e_2p vss nmos_lvt l=80n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_2n di_n nb e_2n vss nmos_lvt l=80n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s2p e_2p tb_2 vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s2n e_2n t_2 vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k2p e_2p t_2 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k2n e_2n tb_2 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_3p di_p nb e_3p vss nmos_lvt l=80n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_3n di_n nb e_3n vss nmos_lvt l=80n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s3p e_3p tb_3 vss vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s3n e_3n t_3 vss vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k3p e_3p t_3 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k3n e_3n tb_3 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_4p di_p nb e_4p vss nmos_lvt l=80n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_4n di_n nb e_4n vss nmos_lvt l=80n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s4p e_4p tb_4 vss vss nmos_lvt l=20n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s4n e_4n t_4 vss vss nmos_lvt l=20n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k4p e_4p t_4 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k4n e_4n tb_4 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_5p di_p nb e_5p vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_5n di_n nb e_5n vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s5p e_5p tb_5 vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s5n e_5n t_5 vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k5p e_5p t_5 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k5n e_5n tb_5 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Wire loads: 0.15 fF on every local net; the inputs, the most sensitive nets, scale with wsens.
Cw_in_p in_p vss {0.15f*wsens}
Cw_in_n in_n vss {0.15f*wsens}
Cw_ck ck vss 0.15f
Cw_cal cal vss 0.15f
Cw_calb calb vss 0.15f
Cw_tl tl vss 0.15f
Cw_di_p di_p vss 0.15f
Cw_di_n di_n vss 0.15f
Cw_so_p so_p vss 0.15f
Cw_so_n so_n vss 0.15f
Cw_la_p la_p vss 0.15f
Cw_la_n la_n vss 0.15f
Cw_sb_p sb_p vss 0.15f
Cw_sb_n sb_n vss 0.15f
Cw_q_p q_p vss 0.15f
Cw_q_n q_n vss 0.15f
Cw_ib ib vss 0.15f
Cw_t_0 t_0 vss 0.15f
Cw_t_1 t_1 vss 0.15f
Cw_t_2 t_2 vss 0.15f
Cw_t_3 t_3 vss 0.15f
Cw_t_4 t_4 vss 0.15f
Cw_t_5 t_5 vss 0.15f
Cw_tb_0 tb_0 vss 0.15f
Cw_tb_1 tb_1 vss 0.15f
Cw_tb_2 tb_2 vss 0.15f
Cw_tb_3 tb_3 vss 0.15f
Cw_tb_4 tb_4 vss 0.15f
Cw_tb_5 tb_5 vss 0.15f
Cw_nb nb vss 0.15f
Cw_e_d e_d vss 0.15f
Cw_e_fp e_fp vss 0.15f
Cw_e_fn e_fn vss 0.15f
Cw_e_0p e_0p vss 0.15f
Cw_e_0n e_0n vss 0.15f
Cw_e_1p e_1p vss 0.15f
Cw_e_1n e_1n vss 0.15f
Cw_e_2p e_2p vss 0.15f
Cw_e_2n e_2n vss 0.15f
Cw_e_3p e_3p vss 0.15f
Cw_e_3n e_3n vss 0.15f
Cw_e_4p e_4p vss 0.15f
Cw_e_4n e_4n vss 0.15f
Cw_e_5p e_5p vss 0.15f
Cw_e_5n e_5n vss 0.15f
.ends slicer
