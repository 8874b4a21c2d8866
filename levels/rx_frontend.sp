* rx_frontend: the receiver's front end, pad to the slicer input net (a level above the leaf cells;
* .included by the decks, never listed as a cell). Needs cells/rx_term.sp, cells/lvl_shift.sp,
* cells/ctle_stage.sp.
*
* rx_term (50 Ohm a side, pad common mode 0.785 x vdd) -> lvl_shift (common mode to 0.5 V,
* low-frequency gain) -> ctle_stage Xeq1 (code b1_1 b1_0) -> ctle_stage Xeq2 (code b2_1 b2_0) ->
* out_p, out_n, the equaliser output, which is the slicer input net in rx_lane. Bias currents
* ib_ls, ib_eq1, ib_eq2 come from bias_gen (resistor referenced: ib_ls 20.45 uA at tt, 17.20 at
* ss, 25.91 at ff in the operating point of docs/notes/pi-mismatch-sizing.md's third attempt,
* commit 9742768's bias_gen, the others alike; since commit e186332 ib_ls is eight times that, for
* the level shifter's bias diode, which is scaled with its tails).
* Offset trim: fe_trim Xtrim (cells/fe_trim.sp), a 6-bit differential current DAC on the level
* shifter's outputs ls_p, ls_n, code tfe_5 .. tfe_0 (offset binary, zero-trim code 32; a higher
* code lowers v(out_p) - v(out_n)), its unit currents mirrored from the level shifter's own bias
* diode (ib_ls), so no port of bias_gen is added. Calibration condition: the far-end transmitter
* idle, so that the pads' differential is zero (AC-coupled link, rx_term sets their common mode);
* the slicers are calibrated first (their cal high), then the front end with their cal low,
* decided by the calibrated data slicer. Why no switch across the pads does it: cells/fe_trim.sp
* (a switch the pads can afford, about 9 Ohm, leaves about 91 mVppd of a live 600 mVppd
* transmitter across them).
*
* Wires between blocks (explicit capacitors to vss, not scaled by cfac), at about 0.18 fF/um for a
* minimum-width middle-metal wire with its neighbours, the blocks in a row from the pads:
*   pad_p, pad_n: pad to termination and level-shifter gates, ~11 um: 2 fF a side
*   ls_p, ls_n: level shifter to stage 1, ~4 um: 0.7 fF a side
*   e1_p, e1_n: stage 1 to stage 2, ~4 um: 0.7 fF a side, plus stage 1's local output end,
*     0.15 fF (ctle_stage leaves its output wire to this level): 0.85 fF, fixed
*   out_p, out_n: stage 2 to the first slicer, ~4 um: 0.7 fF a side, plus stage 2's local output
*     end, 0.15 fF: 0.85 fF times wsens (the equaliser output; rx_lane adds the slicer input net
*     across the four slicers on top of it)
*
* Band-holding capacitors (design capacitors, times cfac): the level shifter and its trim are
* scaled in impedance by 8 and both stages by 4 for device noise (cells/lvl_shift.sp,
* cells/ctle_stage.sp). A node's own devices scale with its resistors, but the wires above and
* the four slicers do not, and stage 1's input (scaled by 4) sits on the level shifter's node
* (scaled by 8); left alone, each node's time constant would fall, the front end's bandwidth
* would rise and more noise would be passed (tried: 8.9 mV rms at tt, code 1, with no added
* capacitance, against 4.9 mV with it; docs/notes/frontend-noise.md). Each capacitor brings its
* node's fixed part up to the node's scale, from the capacitance looking into the next block
* (ac run at 1 GHz, tt, unit design, benches/design/frontend_node_caps.py: stage 1's input 1.52 fF a side, stage 2's
* 1.52 fF, the four slicers with the lane's slicer-net wire 4.28 fF):
*   Cbw_ls_*: (8 - 1) x (0.7 + 2 x 0.15) fF of wire + (8 - 4) x 1.52 fF = 13.1 fF a side
*   Cbw_e1_*: (4 - 1) x 0.85 fF of wire = 2.55 fF a side
*   Cbw_out_*: (4 - 1) x (0.85 + 4.28) fF = 15.4 fF a side (fixed, not times wsens: the
*     wire-load sweep still doubles the wires alone, which now weigh less on the node)
* Front end's output noise at the slicer input with them (ngspice .noise as kascaderx/noise_meas.py
* runs it, from 15.9 kHz; schematic, commit 3c00939,
* benches/design/frontend_noise_shares.py): 4.92 mV rms at tt
* (code 1), 3.91 mV at ss (code 1), 5.59 mV at ff (code 2), against 11.83 / 9.97 / 12.24 mV before.
*
* Figures of the scaled front end (bench ctle standalone on commit 3c00939,
* benches/ctle.py --corner tt, ss, ff; schematic): 8 GHz peaking at code 3 19.04 / 17.86 / 17.57 dB at tt / ss / ff;
* raw offset over the 20 dies, largest 27.0 / 21.1 / 34.3 mV (the scaled devices' smaller draws);
* trimmed 4.67 / 3.21 / 6.67 mV, no time-out; trim step and reach at boost code 0 4.53 / 133.5,
* 3.37 / 99.9, 5.66 / 165.1 mV; output common mode 0.501 / 0.476 / 0.519 V. The figures below
* are the unit design's, before the scaling.
* Figures (schematic, ngspice; lane load: the four slicers of cells/slicer.sp, clock low, and the
* lane's slicer net wire; bench ctle, benches/ctle.py --corner tt, ss, ff, run standalone on the
* cells of commit a01a4e6, which brought these figures):
*   8 GHz peaking over DC at code 3: 19.0 dB (tt), 18.1 dB (ss), 17.3 dB (ff) (19.0 / 18.4 / 17.2
*   before the long tails and the trim); codes 0..2 and the pulse in cells/ctle_stage.sp and
*   cells/lvl_shift.sp. Low-frequency gain from the pads at code 3: -9.2 dB (tt), -10.5 dB (ss),
*   -8.6 dB (ff); at code 0: -0.3 dB (tt), -2.6 dB (ss), +0.8 dB (ff).
*   Saturation at ss (benches/design/frontend_op.sp, code 3, trim code 32), vds - vdsat: level
*   shifter's tails 75 mV, its pair 95 mV, equaliser tails 69 / 65 mV (stage 1 / 2),
*   negative-capacitance tails 42 mV (the smallest), bias_gen's front-end mirrors 113 mV; the
*   trim's unit sources 150 mV or more (cells/fe_trim.sp).
*   Output common mode, no mismatch, boost code 0, trim code 32: 0.501 V (tt), 0.476 V (ss),
*   0.519 V (ff); over the 20 samples 0.471 to 0.535 V (tt), 0.453 to 0.501 V (ss), 0.484 to
*   0.559 V (ff).
*   Output offset over the 20-sample mismatch run (sample k = die k of kascaderx/mismatch.py, the
*   draws of xfe.* and bias_gen's front-end branch), boost code 0:
*     raw, trim code 32: largest 59.3 / 43.0 / 75.9 mV, sigma 31.1 / 23.5 / 37.0 mV, mean 7.3 /
*     6.0 / 8.3 mV at tt / ss / ff (largest 178.7 / 128.5 / 196.1 mV, sigma 89.9 / 63.5 / 106.3 mV
*     before the tails and the bias mirrors were lengthened: docs/notes/frontend-offset.md);
*     trimmed, at the code the calibration rule finds: largest 4.4 / 4.1 / 6.1 mV, no time-out.
*   The trim with no mismatch (largest adjacent step / smaller reach from code 32), mV:
*     boost code    0              1              2              3
*     tt        4.53 / 133.4   3.75 / 111.7   2.67 / 80.6    1.63 / 49.6
*     ss        3.38 / 100.2   2.86 / 85.4    2.12 / 63.9    1.36 / 41.4
*     ff        5.67 / 165.1   4.64 / 137.4   3.23 / 97.4    1.92 / 58.4
*   every table monotonic; the reach at boost code 0 is 2.2 to 2.3 times the largest raw offset.
.subckt rx_frontend pad_p pad_n out_p out_n b1_0 b1_1 b2_0 b2_1
+ tfe_0 tfe_1 tfe_2 tfe_3 tfe_4 tfe_5 ib_ls ib_eq1 ib_eq2 vdd vss
Xterm pad_p pad_n vdd vss rx_term
Xls pad_p pad_n ls_p ls_n ib_ls vdd vss lvl_shift
Xtrim ls_p ls_n tfe_0 tfe_1 tfe_2 tfe_3 tfe_4 tfe_5 ib_ls vdd vss fe_trim
Xeq1 ls_p ls_n e1_p e1_n b1_0 b1_1 ib_eq1 vdd vss ctle_stage
Xeq2 e1_p e1_n out_p out_n b2_0 b2_1 ib_eq2 vdd vss ctle_stage
Cw_pad_p pad_p vss 2f
Cw_pad_n pad_n vss 2f
Cw_ls_p ls_p vss 0.7f
Cw_ls_n ls_n vss 0.7f
Cw_e1_p e1_p vss 0.85f
Cw_e1_n e1_n vss 0.85f
Cw_out_p out_p vss {0.85f*wsens}
Cw_out_n out_n vss {0.85f*wsens}
Cbw_ls_p ls_p vss {13.1f*cfac}
Cbw_ls_n ls_n vss {13.1f*cfac}
Cbw_e1_p e1_p vss {2.55f*cfac}
Cbw_e1_n e1_n vss {2.55f*cfac}
Cbw_out_p out_p vss {15.4f*cfac}
Cbw_out_n out_n vss {15.4f*cfac}
Cw_tfe_0 tfe_0 vss 0.15f
Cw_tfe_1 tfe_1 vss 0.15f
Cw_tfe_2 tfe_2 vss 0.15f
Cw_tfe_3 tfe_3 vss 0.15f
Cw_tfe_4 tfe_4 vss 0.15f
Cw_tfe_5 tfe_5 vss 0.15f
.ends rx_frontend
