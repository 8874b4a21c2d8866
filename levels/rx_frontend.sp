* rx_frontend: the receiver's front end, pad to the slicer input net (a level above the leaf cells;
* .included by the decks, never listed as a cell). Needs cells/rx_term.sp, cells/lvl_shift.sp,
* cells/ctle_stage.sp.
*
* rx_term (50 Ohm a side, pad common mode 0.785 x vdd) -> lvl_shift (common mode to 0.5 V,
* low-frequency gain) -> ctle_stage Xeq1 (code b1_1 b1_0) -> ctle_stage Xeq2 (code b2_1 b2_0) ->
* out_p, out_n, the equaliser output, which is the slicer input net in rx_lane. Bias currents
* ib_ls, ib_eq1, ib_eq2 come from bias_gen (about 20 uA each at tt, resistor referenced).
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
* Figures (schematic, ngspice; lane load: the four slicers of cells/slicer.sp, clock low, and the
* lane's slicer net wire). 8 GHz peaking over DC at code 3 (benches/ctle.py, with the level
* shifter's low-frequency shelf): 19.0 dB (tt), 18.4 dB (ss), 17.2 dB (ff); at codes 0..2, and the
* full-swing pulse's peak-distortion eye at
* each code, in cells/ctle_stage.sp. Low-frequency gain from the pads (benches/ctle.py) at code 3:
* -9.1 dB (tt), -10.6 dB (ss), -8.2 dB (ff); at code 0: -0.2 dB (tt), -2.8 dB (ss), +1.2 dB (ff).
* Output common mode 0.50 V (tt), 0.48 V (ss), 0.52 V (ff) (benches/design/frontend_op.sp, first
* cut; the offset runs of kascaderx/frontend_meas.py read 0.51 V at tt). Output offset over the
* 20-seed mismatch run at code 0 (benches/ctle.py): largest 178.7, 128.5, 196.1 mV and sigma
* 89.9, 63.5, 106.3 mV at tt, ss, ff, far above what the slicers' calibration can see
* (docs/notes/frontend-offset.md).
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
Cw_tfe_0 tfe_0 vss 0.15f
Cw_tfe_1 tfe_1 vss 0.15f
Cw_tfe_2 tfe_2 vss 0.15f
Cw_tfe_3 tfe_3 vss 0.15f
Cw_tfe_4 tfe_4 vss 0.15f
Cw_tfe_5 tfe_5 vss 0.15f
.ends rx_frontend
