* Front-end design decks: the circuit files with the negative-capacitance block taken out of both
* equaliser stages, for the with/without comparison. Make the copy first, in the folder the run
* starts from (never in the project tree):
*   sed '/--- negative-capacitance begin ---/,/--- negative-capacitance end ---/d' \
*       /path/to/kascaderx/cells/ctle_stage.sp > fe_ctle_nonegc.sp
* then run, from that folder:
*   ngspice -b benches/design/frontend_corner_tt.sp benches/design/frontend_cells_nonegc.sp benches/design/frontend_ac.sp
* (fe_ctle_nonegc.sp is not beside this file, so ngspice reads it from the folder the run starts from.)
.include ../../cells/rx_term.sp
.include ../../cells/lvl_shift.sp
.include ../../cells/fe_trim.sp
.include fe_ctle_nonegc.sp
.include ../../cells/bias_gen.sp
.include ../../cells/slicer.sp
.option noopiter gminsteps=0
.include ../../levels/rx_frontend.sp
.include frontend_load.sp
