* inv_3n4p: static CMOS clock inverter, 3 nmos and 4 pmos fins, for the 1:4 demultiplexer's
* local clocks (levels/demux_1to4.sp): ckb = not ck, which clocks the four shift-register
* flip-flops, and lck = not gl (or gl2), which clocks the four load-register flip-flops.
*
* Ports: a y vdd vss. y = not a.
*
* Size: four TSPC clock pins (cells/dff.sp: 2 pmos and 4 nmos fins each, 24 fins of gate) and
* their wire, a fan-out of about 3.5 for a sharp edge. Regular threshold, l = 20 nm, like the
* flip-flops. The cell has no internal net; its ports' wires are the level above's.
.subckt inv_3n4p a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nn y a vss vss nmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
.ends inv_3n4p
