* kascaderx front-end design decks, corner ss (slow, 0.665 V, 100 C, rfac = cfac = 1.15)
* Give this file first and a frontend_*.sp deck second on one ngspice command line:
*   ngspice -b benches/design/frontend_corner_ss.sp benches/design/frontend_ac.sp
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.temp 100
.param vdd=0.665 rfac=1.15 cfac=1.15 wsens=1
