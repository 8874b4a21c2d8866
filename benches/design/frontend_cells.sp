* Front-end design decks: the circuit files, with the equaliser's negative-capacitance block.
* Give it second on the ngspice command line, between a corner file and a deck:
*   ngspice -b benches/design/frontend_corner_tt.sp benches/design/frontend_cells.sp benches/design/frontend_ac.sp
.include ../../cells/rx_term.sp
.include ../../cells/lvl_shift.sp
.include ../../cells/fe_trim.sp
.include ../../cells/ctle_stage.sp
.include ../../cells/bias_gen.sp
.include ../../cells/slicer.sp
.option noopiter gminsteps=0
.include ../../levels/rx_frontend.sp
.include frontend_load.sp
