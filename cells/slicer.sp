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
* Bias: ib (from bias_gen's ib_slc, shared by the four slicers, 11.0 uA each at tt, below) ends in its own
* diode here. ib_slc is a replica of the input pair's device less a share of the bench's reference
* (bias_gen, branch 3), so the trim's unit current follows the pair's gain (design note "Slicer: trim
* step over corners"). Static current of the trim DAC: 64 units of ib / 30, whatever the code, from
* vdd through di_p/di_n.
*
* Input capacitance on the equaliser output (benches/design/slicer_cin.sp, schematic, tt, one
* input, wire, input device and switch; this cell at commit 5a1d088): 0.64 fF with ck low, 1.35 fF
* with ck high (first cut 0.33 / 0.68 fF), so the lane's four slicers add about 1.3 to 2.7 fF a
* side to the equaliser output against the first cut.
* Bias current (operating point of bias_gen into four of these diodes, schematic, commit 189c67d):
* ib_slc 44.1 uA at tt, 28.4 uA at ss, 65.4 uA at ff (11.0 / 7.1 / 16.3 uA a slicer); bias_gen's
* interpolator mirrors at l = 80 nm (commit 9742768) moved it by under 0.6 % (light deck's
* operating point, docs/notes/pi-mismatch-sizing.md).
* Clock load: 12 nmos fins (tail) and 12 pmos fins (precharge and equalisers) of gate, plus 0.15 fF.
*
* Figures, bench `slicer` (benches/slicer.py: one slicer as in the lane, input through
* 2 kOhm x rfac a side at the equaliser's output common mode from the front end's operating point,
* 20 mismatch samples, sample k = die k; schematic), the sign-off run of commit 7994da6 on a clean
* clone, 2026-12-21 (docs/results.md):
*                                     tt       ss       ff
*   raw offset, largest              26.64    27.23    25.83 mV
*   trimmed offset, largest          4.57     3.77     5.29 mV          (specification: at most 10)
*   trim step, largest of 63         1.388    1.461    1.470 mV         (at most 1.5: met)
*   trim range, smaller reach        41.65    43.57    44.07 mV         (at least 45: missed)
*   bench cost                       6.3      5.6      6.4 CPU minutes
* With the threshold DAC (this cell at commit f1be705), bench `slicer` at tt (`make sim BENCH=slicer
* CORNER=tt`, schematic), side by side with the unchanged bench of commit 6b77ec8 in a second
* worktree started at the same time (the DAC at code 0 in every run but its own sweep):
*                                     f1be705   6b77ec8
*   raw offset, largest              26.588    26.637 mV      (sigma 13.723 against 13.761)
*   trimmed offset, largest          4.5683    4.572 mV
*   trim step, largest of 63         1.3849    1.3881 mV
*   trim range, smaller reach        41.572    41.651 mV      (0.079 mV less: the two off switches
*                                                              on di_p, di_n; design note "Slicer:
*                                                              the threshold DAC at code 0 moved
*                                                              the trim step")
*   calibration residual             5.9699    5.9699 %
*   sensitivity                      0.0223    0.0242 mV      (below the 0.1 mV search: "under 0.1")
*   aperture                         2.8843    2.8835 ps
*   threshold DAC, hs high, no mismatch, trim code 32, its 64 codes to 0.01 mV:
*     shift at code 63 (h_range_mv)  98.26 mV; at codes 1 / 16 / 32 / 48: 1.23 / 17.09 / 38.36 /
*     64.88 mV; largest step (h_step_mv) 2.702 mV (codes 62-63), smallest 0.875 mV (1-2), mean
*     1.560 mV; the first step 1.23 mV holds the DAC's turn-on (the switches onto di_p, di_n and
*     hd joining the selected side); the carry 31-32 1.88 mV against 1.37 / 1.47 mV either side.
*   bench cost                       431.4     229.8 CPU s    (878 transients against 648: the
*                                                              threshold sweep's 229, and 0.49
*                                                              against 0.354 CPU s a transient,
*                                                              the DAC's 52 devices)
* The same bench at ss and ff on commit 595dbac (this cell; `make sim BENCH=slicer CORNER=C`,
* schematic), against the sign-off run of d3ebbf5 in docs/results.md (not side by side):
*                                     ss (595dbac / d3ebbf5)    ff (595dbac / d3ebbf5)
*   raw offset, largest              27.150 / 27.226 mV        25.789 / 25.828 mV
*   trimmed offset, largest          3.7727 / 3.7673 mV        5.3121 / 5.2934 mV
*   trim step, largest of 63         1.4591 / 1.4611 mV        1.4691 / 1.4702 mV
*   trim range, smaller reach        43.510 / 43.561 mV        44.051 / 44.068 mV
*   threshold DAC: h_range_mv 114.08 mV at ss, 98.43 mV at ff (98.26 at tt: the range is at least
*   98 mV at every corner); h_step_mv 3.918 mV at ss (codes 62-63), 2.638 at ff (61-62); first
*   step (code 0 to 1, the turn-on with it) 3.82 mV at ss, 0.12 mV at ff, 1.23 at tt; the steps
*   at the carries 15-16, 31-32, 47-48 are 1.01 / 1.02 / 0.81 mV at ss against about 1.4 / 1.8 /
*   2.4 around them (a set bit adds about 0.1 mV beyond its weight at ss), 1.28 / 1.97 / 2.33 mV
*   at ff against about 1.1 / 1.4 / 1.9 (about 0.14 mV less a set bit at ff and tt); every step is
*   positive at the three corners.
*   bench cost 528.7 CPU s at ss (1034 transients, 388 of them the threshold sweep), 482.9 at ff
*   (960, 309), on a machine shared with other runs (the sign-off run's 216 / 222 CPU s).
* Earlier, this cell in bench `slicer` at commit 189c67d (benches/slicer.py run standalone, 20
* seeds of the mismatch table of then, the front end of then; the offsets of the no-mismatch
* sweep found to 0.01 mV): equaliser output common mode 0.503 / 0.479 / 0.517 V; raw offset
* largest / sigma 37.3/16.9, 37.8/17.5, 37.0/16.5 mV (first cut at tt: 51.9/22.6); trimmed
* 3.41 / 2.47 / 4.59 mV, no seed's calibration failed; trim step 1.405 / 1.477 / 1.477 mV and
* range 42.05 / 44.00 / 44.26 mV; calibration residual 5.98 / 7.49 / 4.88 % (four switches on the
* net); sensitivity 0.024 / 0.026 / 0.021 mV; aperture (after ck's vdd/2 rise) 2.88 / 3.63 /
* 2.13 ps; 717 / 695 / 664 CPU s, at tt / ss / ff.
* The sensitivity lies below the 0.1 mV to which the offsets of the mismatch run are found (ngspice's
* devices are noiseless): read it as "under 0.1 mV". The offset at code 32 without mismatch is 0.01 mV
* or less at every corner (the same run).
* Steps over the 64-code sweep (no mismatch, the same run): smallest / mean / largest 1.321 / 1.358 /
* 1.405 mV at tt, 1.384 / 1.422 / 1.477 at ss, 1.395 / 1.429 / 1.477 at ff (first cut, centre step:
* 1.46 / 2.37 / 1.01).
* The steps at the ends of the code range are about 4 % larger than at its centre (the pair's
* transconductance falls as the trim's difference current grows), and the steps across codes 7-8,
* 15-16, 31-32 and 47-48 about 0.02 to 0.05 mV larger than their neighbours.
* Cross-points (benches/design/slicer_sweep.py --codes ends, schematic, mean step over the 63 codes,
* commit 189c67d):
*   ss devices, supply and temperature with rfac 0.85: 1.469 mV against 1.422 at ss (+3.3 %); ff with
*   rfac 1.15: 1.406 mV against 1.429 at ff (-1.6 %). No resistor sets ib_slc; rfac reaches the step
*   through the equaliser's common mode and the input network. At +3.3 % the largest step there would
*   be about 1.52 mV (estimated from the ss sweep, not measured): the step row held at the three
*   corners with 1.5 % to spare, and not at that cross-point.
* Bias settling (benches/design/slicer_settle.py at corner C, schematic, no mismatch,
* commit 189c67d):
*   2-cycle against 40-cycle transients, offset at codes 0 / 63, to 0.05 mV: tt -43.498 / 42.058
*   against -43.452 / 42.058 mV; ss -45.561 / 44.027 against -45.467 / 44.073; ff -45.795 / 44.261
*   against -45.748 / 44.261. At most 0.094 mV apart (ss), as with the first form of the bias branch.
* Not re-run on this cell: clock-to-q and supply current (slicer_tran), kickback (slicer_kick),
* wsens = 2 and input common modes 0.45 / 0.55 V. First cut (slicer_tran, tt): clock-to-q 28.8 / 38.5 ps.
*
* Left for later:
* - Threshold DAC, steps: about 0.9 mV at the low codes to 2.7 mV at the top at tt (3.9 at ss),
*   against a target of about 1.5 mV (the mean is 1.56 mV at tt); the carries' steps off their
*   neighbours by a per-set-bit amount whose sign turns with the corner (design note "Slicer: the
*   threshold DAC's steps at the carries", cause not established).
* - Threshold DAC under mismatch: a die's bit 5 against bits 0..4 can step back at the major
*   carry (die 1's do at tt: 42.39 mV at code 28, 36.67 mV at code 32; design note "Slicer: the
*   threshold DAC's major carry under mismatch"); a larger unit was not monotonic at ss.
* - Bench cost: bench slicer takes about 1.9 times main's CPU (431.4 against 229.8 CPU s at tt,
*   side by side), against the +25 % asked: the threshold sweep's transients (229 at tt, 388 at
*   ss) and the DAC's 52 devices in every transient (0.49 against 0.354 CPU s a transient).
*   The sweep's searches placed by the step of each code's own bits (slicer_meas.h_guess,
*   commit de8b6b7, `benches/slicer.py C FOLDER` standalone, schematic, side by side with commit
*   e71eff0): 190 / 198 sweep transients at tt / ss against 229 / 389, the bench 433.7 / 427.7
*   CPU s against 459.6 / 515.8; h_step_mv 2.7024 / 3.9151 mV against 2.7021 / 3.9175, h_range_mv
*   98.261 / 114.075 mV as before, every other figure the same (design note "Slicer: the
*   threshold sweep's cost, and what was cut").
* - Trim range 42.05 / 44.00 / 44.26 mV against the 45 mV row: out of reach with this trim (design
*   note "Slicer: trim step over corners": the step's mean still moves 5.2 % over the corners, and
*   inside a sweep the largest step is 1.04 times the mean, against the 3.3 % that the step and
*   range rows leave together). A seventh trim bit would meet it.
* - Raw offset sigma 16.9 mV at tt, above the 15 mV that puts three sigma inside the trim (design note
*   "Slicer: raw offset beyond the trim's reach"); every seed of the twenty now calibrates.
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
* diode of 30 units (nmos_lvt l=80n nfin=1) with a 1-fin switch a unit under it, so that the diode
* sees the same source drop as every trim cell. The trim sources' gates sit on ib itself: the
* 200 kOhm / 200 fF filter of the first cut (40 ns, commit 5441c6c) made the trim step depend on how long the slicer
* had been clocked (its gate settled 10 mV below the operating point, a third less step); with the
* gates on the diode the clocked kick on them settles within a clock cycle, and the diode and the
* sources see the same gate waveform, so their average currents stay in ratio.
Nib ib ib e_d vss nmos_lvt l=80n nfin=1 m=30 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nib_s e_d vdd vss vss nmos_lvt l=20n nfin=1 m=30 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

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

* Trim DAC: unit current Iu = ib / 30. Every cell has a source on di_p and one on di_n
* (units m = weight, both always present, so the capacitance on di_p and di_n does not depend on the
* code), each with a unit-scaled switch to vss below it (Ntr_s*), and a 1-fin park switch (Ntr_k*)
* that holds the source node of the side that is off at the ib voltage, so no node floats and no
* charge moves with the code. Bit k sinks 2^k Iu from di_n when t_k is high and from di_p when it is
* low; the fixed cell f always sinks 1 Iu from di_p. Difference (di_n minus di_p) = (2*code - 64) Iu:
* zero at code 32, -64 Iu at code 0, +62 Iu at code 63, and the total is 64 Iu whatever the code.
Ntr_fp di_p ib e_fp vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_fn di_n ib e_fn vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_sfp e_fp vdd vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_sfn e_fn vss vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_kfp e_fp vss ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_kfn e_fn vdd ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_0p di_p ib e_0p vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_0n di_n ib e_0n vss nmos_lvt l=80n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s0p e_0p tb_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s0n e_0n t_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k0p e_0p t_0 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k0n e_0n tb_0 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_1p di_p ib e_1p vss nmos_lvt l=80n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_1n di_n ib e_1n vss nmos_lvt l=80n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s1p e_1p tb_1 vss vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s1n e_1n t_1 vss vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k1p e_1p t_1 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k1n e_1n tb_1 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_2p di_p ib e_2p vss nmos_lvt l=80n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_2n di_n ib e_2n vss nmos_lvt l=80n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s2p e_2p tb_2 vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s2n e_2n t_2 vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k2p e_2p t_2 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k2n e_2n tb_2 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_3p di_p ib e_3p vss nmos_lvt l=80n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_3n di_n ib e_3n vss nmos_lvt l=80n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s3p e_3p tb_3 vss vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s3n e_3n t_3 vss vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k3p e_3p t_3 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k3n e_3n tb_3 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_4p di_p ib e_4p vss nmos_lvt l=80n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_4n di_n ib e_4n vss nmos_lvt l=80n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s4p e_4p tb_4 vss vss nmos_lvt l=20n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s4n e_4n t_4 vss vss nmos_lvt l=20n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k4p e_4p t_4 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k4n e_4n tb_4 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_5p di_p ib e_5p vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_5n di_n ib e_5n vss nmos_lvt l=80n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s5p e_5p tb_5 vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_s5n e_5n t_5 vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k5p e_5p t_5 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Ntr_k5n e_5n tb_5 ib vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

* Threshold DAC (the DFE's speculative +-h and the error slicer's level): one set of current
* sources whose sum the sign steers onto one integrating node. hs high sinks it from di_n, which
* moves the threshold up (as a higher trim code does), hs low from di_p (down); code 0 draws
* nothing and the DAC is cut off from di_p, di_n and ib.
* - Sources: bit k is Nh_k, nmos_lvt l=60n nfin=1 m=2^k, drain on the DAC's node hd, gate on the
*   DAC's gate line hg; under it its switch Nh_mk (gate h_k, 1 fin a unit, l=20n, as the trim's)
*   to vss and its park Nh_bk (1 fin, gate hbb_k = not h_k), which holds the source node at hg
*   while the bit is off (design note "Slicer: trim DAC floating source node").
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
* - Unit: a 1-fin l=60n source carries about 1.26 trim units (ib / 30) at the operating point,
*   chosen so that the range reaches at least 90 mV at tt, the corner of the smallest steps. The
*   threshold grows faster than the current: a current sunk from one node also lowers that node's
*   precharge level (design note "Slicer: the threshold DAC's first cut"), so the steps grow from
*   about 1 mV at the low codes to about 3 mV at the top. A DAC that moves a standing current
*   between the nodes (as the trim) was tried and not kept (design note "Slicer: a threshold DAC
*   with a standing current").
* Static current: 0 at code 0; at code c about c x 0.46 uA at tt (the unit's share of ib_slc),
* from vdd through the selected node's precharge pmos while ck is low and through the input pair
* while it is high. Devices: 52 (the cell 137 against 85 before the DAC).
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
Nhb_0n hbb_0 h_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_0p hbb_0 h_0 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_0 hd hg ha_0 vss nmos_lvt l=60n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_m0 ha_0 h_0 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b0 ha_0 hbb_0 hg vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_1n hbb_1 h_1 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_1p hbb_1 h_1 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_1 hd hg ha_1 vss nmos_lvt l=60n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_m1 ha_1 h_1 vss vss nmos_lvt l=20n nfin=1 m=2 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b1 ha_1 hbb_1 hg vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_2n hbb_2 h_2 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_2p hbb_2 h_2 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_2 hd hg ha_2 vss nmos_lvt l=60n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_m2 ha_2 h_2 vss vss nmos_lvt l=20n nfin=1 m=4 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b2 ha_2 hbb_2 hg vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_3n hbb_3 h_3 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_3p hbb_3 h_3 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_3 hd hg ha_3 vss nmos_lvt l=60n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_m3 ha_3 h_3 vss vss nmos_lvt l=20n nfin=1 m=8 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b3 ha_3 hbb_3 hg vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_4n hbb_4 h_4 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_4p hbb_4 h_4 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_4 hd hg ha_4 vss nmos_lvt l=60n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_m4 ha_4 h_4 vss vss nmos_lvt l=20n nfin=1 m=16 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b4 ha_4 hbb_4 hg vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_5n hbb_5 h_5 vss vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nhb_5p hbb_5 h_5 vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_5 hd hg ha_5 vss nmos_lvt l=60n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_m5 ha_5 h_5 vss vss nmos_lvt l=20n nfin=1 m=32 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nh_b5 ha_5 hbb_5 hg vss nmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07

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
Cw_hbb_0 hbb_0 vss 0.15f
Cw_ha_0 ha_0 vss 0.15f
Cw_h_1 h_1 vss 0.15f
Cw_hbb_1 hbb_1 vss 0.15f
Cw_ha_1 ha_1 vss 0.15f
Cw_h_2 h_2 vss 0.15f
Cw_hbb_2 hbb_2 vss 0.15f
Cw_ha_2 ha_2 vss 0.15f
Cw_h_3 h_3 vss 0.15f
Cw_hbb_3 hbb_3 vss 0.15f
Cw_ha_3 ha_3 vss 0.15f
Cw_h_4 h_4 vss 0.15f
Cw_hbb_4 hbb_4 vss 0.15f
Cw_ha_4 ha_4 vss 0.15f
Cw_h_5 h_5 vss 0.15f
Cw_hbb_5 hbb_5 vss 0.15f
Cw_ha_5 ha_5 vss 0.15f
.ends slicer
