* slicer: StrongARM comparator with an SR latch, a 6-bit current trim, a 6-bit threshold DAC
* with a sign, and an input short for offset calibration. One of four in the first mode's lane
* (de, do, ee, eo); the DFE mode adds the -h slicers ne, no and the error slicer xe.
*
* Ports: in_p in_n (data, differential, common mode 0.45-0.55 V from the equaliser), ck (rail-to-rail
* clock from clk_buf), cal (high: in_p shorted to in_n), t_0..t_5 (trim code, t_0 the least
* significant bit, static 0/vdd), h_0..h_5 (threshold code, h_0 the least significant bit, static
* 0/vdd), hs (the threshold's sign, static: high, the code moves the threshold, the in_p - in_n
* at which the decisions flip, up by H(code); low, down by H(code); code 0: no shift), q_p q_n
* (decision, rail to rail), ib (bias current in), vdd, vss.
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
* Calibration: cal high shorts in_p to in_n through the switch below; the four slicers of the lane
* share the cal line, so their four switches short the equaliser output together. What the
* calibration cancels is the slicer's own offset (input pair, cross-coupled pair, trim sources, the
* load on its outputs); the equaliser's own output offset is shorted out of the measurement, except
* for the residual figure below, and is not cancelled.
*
* Bias: ib, the slicer's own line from bias_gen (one mirror leg of branch 3 for each first-mode
* slicer: ib_sde, ib_sdo, ib_see, ib_seo in rx_lane; 10.05 / 6.98 / 14.10 uA at tt / ss / ff,
* below), ends in its own diode here, decoupled by Cdec. The leg carries a replica of the input pair's device plus a
* share of the bench's reference, so the trim's unit current follows the pair's gain (design note
* "Slicer: trim step over corners"). Why a line of its own: the trim sources' gates sit on ib, and
* each evaluation kicks them; on a line shared by the four, each slicer's trim took the others'
* kicks at its own clock phase, and the four trims' gains differed by up to 14 % (tt, code 7, no
* mismatch: -35.2 to -40.2 mV, the lane's four clock phases, bench `slicer`'s four-slicer deck;
* design note "Slicer: the trim's shared bias"). Static current of the trim DAC: 64 units of
* ib / 32, whatever the code, from vdd through di_p/di_n.
*
* Input capacitance on the equaliser output (benches/design/slicer_cin.sp, schematic, tt, one
* input, wire, input device and switch; this cell at commit 5a1d088): 0.64 fF with ck low, 1.35 fF
* with ck high (first cut 0.33 / 0.68 fF), so the lane's four slicers add about 1.3 to 2.7 fF a
* side to the equaliser output against the first cut.
* Bias current (operating point of bias_gen with each leg into one of these diodes, schematic,
* no mismatch): 10.049 / 6.982 / 14.103 uA at tt / ss / ff.
* Clock load: 12 nmos fins (tail) and 12 pmos fins (precharge and equalisers) of gate, plus 0.15 fF.
*
* Figures, bench `slicer` (benches/slicer.py, schematic), the sign-off run of commit 98053e3 on a
* clean clone, eight cores (docs/results.md):
*                                              tt        ss        ff
*   raw offset, largest of 80 (20 dies x 4)   32.26     33.26     31.22 mV
*   raw offset, sigma                         15.72     16.04     15.34 mV
*   trimmed offset, largest of 80             5.380     3.857     5.255 mV   (at most 10)
*   dies whose calibration timed out          0         0         0          (at most 0)
*   trim step, largest of 63 (one slicer)     1.345     1.334     1.420 mV   (at most 1.5)
*   trim range, smallest of the four          37.99     39.62     38.34 mV   (at least 45: out
*     on the lane's clocking                                                  of reach)
*   trim range, one slicer                    40.49     40.27     42.74 mV
*   mean step, the four's largest             1.249     1.289     1.261 mV
*   mean step, one slicer                     1.307     1.300     1.379 mV
*   calibration residual                      5.97      7.44      4.90 %
*   sensitivity                               0.030     0.021     0.031 mV   (below the 0.1 mV
*                                                                             search)
*   aperture                                  2.88      3.76      2.13 ps
*   threshold DAC: shift at code 63           161.8     191.6     166.8 mV
*   threshold DAC: largest step               4.15      8.69      3.68 mV
*   bench cost                                22.0      22.4      24.9 CPU minutes
* The sensitivity lies below the 0.1 mV to which the offsets of the mismatch run are found
* (ngspice's devices are noiseless): read it as "under 0.1 mV".
* Not re-run on this cell: clock-to-q and supply current (slicer_tran), kickback (slicer_kick),
* wsens = 2 and input common modes 0.45 / 0.55 V; the step at the cross-points of
* benches/design/slicer_sweep.py.
*
* Left for later:
* - Threshold DAC: its steps grow from the major carry's 0.25 to 0.72 mV to 3.7 to 8.7 mV at the
*   top codes (above); under mismatch a die's bit 5 against bits 0..4 can step back at the major
*   carry (design note "Slicer: the threshold DAC's major carry under mismatch"); the DAC is
*   the DFE mode's, whose rows stand in signoff/pending.
* - Trim range against the 45 mV row: out of reach with this trim (the listed row's three
*   recorded attempts; the step and range rows leave every step within 3 % of 1.452 to 1.5 mV at
*   every corner). A seventh trim bit would meet it.
* - The four-slicer deck's trim on the lane's clocking sits 1 to 9 % under one slicer's beside
*   stand-ins (mean step 1.249 / 1.289 / 1.261 against 1.307 / 1.300 / 1.379 mV at tt / ss / ff):
*   the clock edges differ (rx_clocks against one clk_buf from an ideal source), cause not
*   broken down; its 64-code sweep had single codes off the line through their neighbours
*   (design note "Slicer: the trim's shared bias"), so the step row comes from one slicer.
* - Bench cost: about 22 to 25 CPU minutes a corner against 7 for the bench before the
*   four-slicer deck and the mismatch run of all four slicers (80 slicer runs a corner, not 20).
* - The front end was re-tuned to this cell's larger input capacitance (cells/ctle_stage.sp: the
*   negative capacitance raised from 1.3 to 1.6 fF).
*
.subckt slicer in_p in_n ck cal t_0 t_1 t_2 t_3 t_4 t_5 h_0 h_1 h_2 h_3 h_4 h_5 hs q_p q_n ib vdd vss

* StrongARM core. Input pair slvt 16 fins: the lowest threshold gives the most overdrive at a
* 0.45-0.55 V input common mode; 16 fins (sigma 7.5 mV a device) because the pair carries the raw
* offset one to one (design runs at tt, commit 5a1d088: +10 mV of delvtrand on one input device moves the offset by
* 10.1 mV, on one cross-coupled nmos by 5.6 mV, on a trim source of 32 units by 7.5 mV, on the
* cross-coupled pmos, precharge and output inverters by 0.5 mV or less; with 8 fins on the pair and 4
* on the cross-coupled nmos the 20-seed sigma was 22.6 mV). Clocked tail 12 fins (8 before, scaled
* with the pair but less, to hold the clock load). Cross-coupled nmos 10 fins (4 before), pmos
* 3 fins. Precharge pmos: 2 fins on the outputs, 3 fins on the integrating nodes di_p/di_n (they
* also carry the trim current while ck is low), and a 1-fin equaliser across each pair so that
* nothing of the last decision is left at the next one.
Ntail tl ck vss vss nmos_lvt l=20n nfin=12 aseo=8.748e-15 adeo=8.748e-15 pseo=7.02e-07 pdeo=7.02e-07
Nin_p di_p in_p tl vss nmos_slvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Nin_n di_n in_n tl vss nmos_slvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Ncc_p so_p so_n di_p vss nmos_lvt l=20n nfin=10 aseo=7.29e-15 adeo=7.29e-15 pseo=5.94e-07 pdeo=5.94e-07
Ncc_n so_n so_p di_n vss nmos_lvt l=20n nfin=10 aseo=7.29e-15 adeo=7.29e-15 pseo=5.94e-07 pdeo=5.94e-07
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

* Calibration short: a transmission gate across in_p/in_n, nmos_slvt 8 fins (the lowest threshold,
* since its gate overdrive is only vdd minus the 0.5 V common mode) and pmos_lvt 8 fins, on while cal
* is high; its inverter makes calb. 1.02 kOhm at tt (slicer_cin, commit 5a1d088; the first cut's 1-fin gate was 9.9 kOhm and
* left 71 % of the drive from 2 kOhm a side). The lane's four slicers share one cal line, so their four
* switches short the equaliser output together: about 250 Ohm (calculated) against the equaliser's
* 1 kOhm differential output resistance (2 Rl, cells/ctle_stage.sp's present sizes). A short at the input pair's gates behind series gates was tried
* first and dropped (design note "Slicer: the calibration short did not short").
Ncal_in calb cal vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncal_ip calb cal vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ncal_sn in_p cal in_n vss nmos_slvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ncal_sp in_p calb in_n vdd pmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07

* Bias: the ib current (about 11 uA at tt; it follows the input pair's gain, see bias_gen) ends in a
* diode of 32 units (nmos_lvt l=80n nfin=1) with a 1-fin switch a unit under it, so that the diode
* sees the same source drop as every trim cell. The trim sources' gates sit on ib itself: the
* 200 kOhm / 200 fF filter of the first cut (40 ns, commit 5441c6c) made the trim step depend on how long the slicer
* had been clocked (its gate settled 10 mV below the operating point, a third less step); with the
* gates on the diode the clocked kick on them settles within a clock cycle, and the diode and the
* sources see the same gate waveform, so their average currents stay in ratio.
Nib ib ib e_d vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nib_s e_d vdd vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
* Cdec, 300 fF on ib (a designed capacitor, x cfac): each evaluation's swing of di_p/di_n reaches
* ib through the trim sources' gate-drain capacitance (about 120 mV a kick on ib's own 37 fF,
* calculated), and
* the diode rectifies it: under clocking ib stood 23 mV above its operating point, the trim's
* unit current with it, by an amount that moved with the code and the clock's edges and settled
* over 6 periods (one slicer at tt without Cdec: reach 31.7 mV from a 2-period transient, 41.8
* after 6; design runs, schematic). With Cdec the kick is about a tenth, and the same runs read
* 40.77 / 40.17 mV after 2 / 6 periods.
Cdec ib vss {300f*cfac}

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

* Trim DAC: unit current Iu = ib / 32. Every cell has a source on di_p and one on di_n
* (units m = weight, both always present, so the capacitance on di_p and di_n does not depend on the
* code), each with a unit-scaled switch to vss below it (Ntr_s*), and a 1-fin pmos park switch
* (Ntr_k*, gate on the other side's code line) that holds the source node of the side that is off
* at vdd, so no node floats and no charge moves with the code. Why vdd and not ib, where the first
* form of this cell parked them: in each evaluation di_p and di_n fall below the ib voltage, and a
* parked source, its gate on ib and its source node held at ib, then conducts backwards, from ib
* through the park into di: the 64 parked units drew about as much from ib as the bias diode
* carries, so the clocked slicers' diodes got a third to two fifths less of bias_gen's current,
* and the trim a third less reach (design note "Slicer: the trim's shared bias"). With the source
* node at vdd the parked source's backward current comes from vdd, late in the evaluation, after
* the decision, and ib carries only the diode's and the gates' charge. Bit k sinks 2^k Iu from di_n when t_k is high and from di_p when it is
* low; the fixed cell f always sinks 1 Iu from di_p. Difference (di_n minus di_p) = (2*code - 64) Iu:
* zero at code 32, -64 Iu at code 0, +62 Iu at code 63, and the total is 64 Iu whatever the code.
Ntr_fp di_p ib e_fp vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_fn di_n ib e_fn vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_sfp e_fp vdd vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_sfn e_fn vss vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_kfp e_fp vdd vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_kfn e_fn vss vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_0p di_p ib e_0p vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_0n di_n ib e_0n vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s0p e_0p tb_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s0n e_0n t_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k0p e_0p tb_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k0n e_0n t_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_1p di_p ib e_1p vss nmos_lvt l=80n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_1n di_n ib e_1n vss nmos_lvt l=80n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s1p e_1p tb_1 vss vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s1n e_1n t_1 vss vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k1p e_1p tb_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k1n e_1n t_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_2p di_p ib e_2p vss nmos_lvt l=80n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_2n di_n ib e_2n vss nmos_lvt l=80n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s2p e_2p tb_2 vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s2n e_2n t_2 vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k2p e_2p tb_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k2n e_2n t_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_3p di_p ib e_3p vss nmos_lvt l=80n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_3n di_n ib e_3n vss nmos_lvt l=80n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s3p e_3p tb_3 vss vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s3n e_3n t_3 vss vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k3p e_3p tb_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k3n e_3n t_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_4p di_p ib e_4p vss nmos_lvt l=80n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_4n di_n ib e_4n vss nmos_lvt l=80n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s4p e_4p tb_4 vss vss nmos_lvt l=20n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s4n e_4n t_4 vss vss nmos_lvt l=20n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k4p e_4p tb_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k4n e_4n t_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_5p di_p ib e_5p vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_5n di_n ib e_5n vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s5p e_5p tb_5 vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s5n e_5n t_5 vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k5p e_5p tb_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k5n e_5n t_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Threshold DAC (the DFE's speculative +-h and the error slicer's level): one set of current
* sources whose sum the sign steers onto one integrating node. hs high sinks it from di_n, which
* moves the threshold up (as a higher trim code does), hs low from di_p (down); code 0 draws
* nothing and the DAC is cut off from di_p, di_n and ib.
* - Sources: bit k is Nh_k, nmos_lvt l=60n nfin=1 m=2^k, drain on the DAC's node hd, gate on the
*   DAC's gate line hg; under it its switch Nh_mk (gate h_k, 1 fin a unit, l=20n, as the trim's)
*   to vss and its park Nh_bk (pmos 1 fin, gate h_k), which holds the source node at vdd while
*   the bit is off (design note "Slicer: trim DAC floating source node"), for the reason the
*   trim's parks hold theirs at vdd (below): with the source node parked at hg (the form
*   before), an off source conducted backwards from hg, that is from ib, whenever di fell below
*   ib in an evaluation, and on the slicer's own bias line the current it took moved with the
*   code: the DAC's sweep stepped back at its carries (2.45 mV at tt between codes 47 and 48,
*   bench slicer on the circuits of this change with the parks still at hg).
* - Gate line: hg is joined to ib by Nhg_t (4 fins, gate en) at every code but 0, where Nhg_d
*   pulls it to vss: at code 0 ib carries one off switch instead of the DAC's gates and parked
*   nodes, which, on ib, made the trim step 1.1 % larger (the clocked kick on ib that the trim's
*   sources and the diode share is smaller with more capacitance on it; bench slicer at tt,
*   schematic, run with the gates and parks on ib on the working tree of commit 6b77ec8 with
*   the cell changed: trim_step_mv 1.4054 against 1.3881, trim_range_mv 42.092 against 41.651,
*   offset_trimmed_mv 4.6557 against 4.572, main's unchanged bench run side by side).
* - Steering: hd to hxn through Nh_gn (gate hs, 4 fins) and to hxp through Nh_gp (gate hsb); hxn
*   to di_n through Nh_an and hxp to di_p through Nh_ap (nmos_slvt 2 fins, gate en, the OR of
*   the six bits: a static NOR6 Nhz_* and the inverter Nhe_*). At code 0 both are off: di_p and
*   di_n each carry one off 2-fin switch (a 4-fin lvt one there took 0.36 % off the trim step,
*   2-fin slvt 0.19 %, design runs below). At every other code both are on, so what joins each
*   integrating node to the DAC does not change with the code (design note "Slicer: the threshold
*   DAC's switches onto the integrating nodes, one a bit"); the selected side also carries hd.
*   slvt for the most drive a fin: they carry the DAC's whole current (about 30 uA at code 63).
* - Unit: a 2-fin l=60n source (1 fin until the slicer's bias line was decoupled: without the
*   kick's rectified rise on ib the 1-fin DAC reached 60 mV at tt and its first step at ff ran
*   the wrong way). The threshold grows faster than the current: a current sunk from one node
*   also lowers that node's precharge level (design note "Slicer: the threshold DAC's first
*   cut"), so the steps grow towards the top codes: the shift at code 63 is 161.8 / 191.6 /
*   166.8 mV at tt / ss / ff, the largest step 4.15 / 8.69 / 3.68 mV and every step a step up,
*   the major carry 31 to 32 the weakest (0.39 / 0.25 / 0.72 mV) (one slicer, no mismatch,
*   0.01 mV; the shifts and largest steps are the sign-off run's, the carries a design run's). A DAC that moves a standing current between the nodes
*   (as the trim) was tried and not kept (design note "Slicer: a threshold DAC with a standing
*   current").
* Static current: 0 at code 0; at code c about c x 0.6 uA at tt (estimated: twice the unit of the
* 1-fin DAC, not measured on this cell),
* from vdd through the selected node's precharge pmos while ck is low and through the input pair
* while it is high. Devices: 40 (the cell 125 against 85 before the DAC).
Nhs_n hsb hs vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhs_p hsb hs vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_gn hxn hs hd vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nh_gp hxp hsb hd vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nh_an di_n en hxn vss nmos_slvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nh_ap di_p en hxp vss nmos_slvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nhz_n0 enb h_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_n1 enb h_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_n2 enb h_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_n3 enb h_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_n4 enb h_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_n5 enb h_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_p0 hz_1 h_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_p1 hz_2 h_1 hz_1 vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_p2 hz_3 h_2 hz_2 vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_p3 hz_4 h_3 hz_3 vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_p4 hz_5 h_4 hz_4 vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhz_p5 enb h_5 hz_5 vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhe_n en enb vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhe_p en enb vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhg_t ib en hg vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nhg_d hg enb vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_0 hd hg ha_0 vss nmos_lvt l=60n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nh_m0 ha_0 h_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b0 ha_0 h_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_1 hd hg ha_1 vss nmos_lvt l=60n nfin=2 m=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nh_m1 ha_1 h_1 vss vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b1 ha_1 h_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_2 hd hg ha_2 vss nmos_lvt l=60n nfin=2 m=4 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nh_m2 ha_2 h_2 vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b2 ha_2 h_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_3 hd hg ha_3 vss nmos_lvt l=60n nfin=2 m=8 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nh_m3 ha_3 h_3 vss vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b3 ha_3 h_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_4 hd hg ha_4 vss nmos_lvt l=60n nfin=2 m=16 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nh_m4 ha_4 h_4 vss vss nmos_lvt l=20n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b4 ha_4 h_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_5 hd hg ha_5 vss nmos_lvt l=60n nfin=2 m=32 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nh_m5 ha_5 h_5 vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b5 ha_5 h_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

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
Cw_hs hs vss 0.15f
Cw_hsb hsb vss 0.15f
Cw_hd hd vss 0.3f
Cw_hxn hxn vss 0.15f
Cw_hxp hxp vss 0.15f
Cw_hg hg vss 0.15f
Cw_en en vss 0.15f
Cw_enb enb vss 0.15f
Cw_hz_1 hz_1 vss 0.15f
Cw_hz_2 hz_2 vss 0.15f
Cw_hz_3 hz_3 vss 0.15f
Cw_hz_4 hz_4 vss 0.15f
Cw_hz_5 hz_5 vss 0.15f
Cw_h_0 h_0 vss 0.15f
Cw_ha_0 ha_0 vss 0.15f
Cw_h_1 h_1 vss 0.15f
Cw_ha_1 ha_1 vss 0.15f
Cw_h_2 h_2 vss 0.15f
Cw_ha_2 ha_2 vss 0.15f
Cw_h_3 h_3 vss 0.15f
Cw_ha_3 ha_3 vss 0.15f
Cw_h_4 h_4 vss 0.15f
Cw_ha_4 ha_4 vss 0.15f
Cw_h_5 h_5 vss 0.15f
Cw_ha_5 ha_5 vss 0.15f
.ends slicer
