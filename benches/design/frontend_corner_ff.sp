* kascaderx front-end design decks, corner ff (fast, 0.735 V, 0 C, rfac = cfac = 0.85)
* Give this file first and a frontend_*.sp deck second on one ngspice command line:
*   ngspice -b benches/design/frontend_corner_ff.sp benches/design/frontend_ac.sp
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.temp 0
.param vdd=0.735 rfac=0.85 cfac=0.85 wsens=1
