* inv_2n3p: static CMOS clock inverter, 2 nmos and 3 pmos fins, for the 1:4 demultiplexer's
* local inverse of its sampling clock (levels/demux_1to4.sp: cksb = not cks, ckd's own inverse,
* in the do and ee cells).
*
* Ports: a y vdd vss. y = not a.
*
* Size: one or two TSPC clock pins (cells/dff.sp: 6 fins of gate each) and their wire, a fan-out
* of 1.2 to 2.4, so its edge is about as sharp as the clock nets'; 5 fins on cks itself.
* Regular threshold, l = 20 nm, like the flip-flops. The cell has no internal net; its ports'
* wires are the level above's.
.subckt inv_2n3p a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Nn y a vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
.ends inv_2n3p
