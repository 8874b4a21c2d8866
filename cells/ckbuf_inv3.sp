* ckbuf_inv3: three-stage inverting CMOS clock buffer, for the 1:4 demultiplexer's output
* register (levels/demux_1to4.sp: ck2gl = not ck2g, whose rising edge is ck2g's fall).
*
* Ports: a y vdd vss. y = not a.
*
* Stages 1n/2p, 2n/3p, 4n/6p (nmos/pmos fins), a fan-out of about 2.5 a stage: the ck2g pin sees
* one small gate (3 fins), and the last stage drives four TSPC clock pins (cells/dff.sp: 24 fins
* of gate) and their wire. Regular threshold, l = 20 nm, like the flip-flops.
* Every internal net carries its 0.15 fF local wire load; the ports' wires are the level above's.
.subckt ckbuf_inv3 a y vdd vss
Nap ya a vdd vdd pmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nan ya a vss vss nmos_rvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nbp yb ya vdd vdd pmos_rvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Nbn yb ya vss vss nmos_rvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Ncp y yb vdd vdd pmos_rvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Ncn y yb vss vss nmos_rvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Cw_ya ya vss 0.15f
Cw_yb yb vss 0.15f
.ends ckbuf_inv3
