* kascaderx front-end design decks, corner tt (typical, 0.700 V, 25 C, rfac = cfac = 1)
* Give this file first and a frontend_*.sp deck second on one ngspice command line:
*   ngspice -b benches/design/frontend_corner_tt.sp benches/design/frontend_ac.sp
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1 cfac=1 wsens=1
