* clk_buf: non-inverting CMOS clock buffer from one pi_slice output to its clock loads
*
* Ports: in    from pi_slice out_p or out_n (rail to rail, 8 GHz)
*        out   clock net to the loads (ckd, ckd_b, cke or cke_b)
*        vdd vss
*
* Two inverters, fanout about 4 each. Sized for the heaviest net, ckd: one slicer clock input
* (StrongARM tail and precharge gates, 8-12 fins), one demultiplexer's clock pins (about 40
* fins), the first div2's clock input (about 8 fins), and 10 fF of wire across the lane, about
* 17 fF in all with the gates (estimates). The second stage has 30 PMOS fins against 24 NMOS fins so that
* the rising edge, which the slicers use, is about as fast as the falling one.
* Input load on the pi_slice output: 6 + 6 fins (about 0.6 fF of gate, estimated) plus its wire.
*
* Measured on ckd in the lane (kascaderx.lane --codes with the last sign-off run's codes, die 1 as
* drawn, commit 44a03b0, schematic; means over every ckd edge after the first 40 UI of the run,
* the simulator's own time points, read by a scratch script): 10-90 % rise tt 8.36, ss 11.43, ff 6.91 ps; fall tt 8.05,
* ss 10.73, ff 6.81 ps; duty cycle at vdd/2 49.80 / 49.64 / 49.61 % at tt / ss / ff.
* Earlier forms (each figure that form's own run): bench `pi` at commit d3963b5 (the 20 kOhm
* restoring stage, the demultiplexer of then on ckd): rise tt 8.0, ss 10.8 ps, fall tt 8.1,
* ss 10.6 ps, delay from pi_slice out_p to ckd (rising vdd/2) tt 13.0, ss 17.0 ps; with the
* stand-in loads of benches/design/pi_sweep.sp (10 fF of wire and gate stand-ins) and the first
* pi_slice (commit 4d16db2): rise / fall 13.1 / 12.9 ps at tt, 18.6 / 17.4 ps at ss, 10.2 / 10.4 ps
* at ff, supply current about 102 / 93 / 115 uA a buffer, delay 16.4 ps at tt and 21.9 ps at ss,
* ckd duty cycle 49.7-51.3 % at tt over codes 0-31.
* Left for later: on the stand-in load the ss edges were above 15 ps; on the lane's ckd load
* they are below it (above); a larger second stage if a later load needs it. The delay from
* pi_slice to ckd is not saved in the lane's run and was not measured on this form.
*
* All devices LVT, l = 20 nm; source/drain geometry from fins and gate pitch; 0.15 fF local
* wire load on each net of the block (the clock net's own wire is in the level above).
*
.subckt clk_buf in out vdd vss
Nan mid in vss vss nmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nap mid in vdd vdd pmos_lvt l=20n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nbn out mid vss vss nmos_lvt l=20n nfin=6 m=4 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Nbp out mid vdd vdd pmos_lvt l=20n nfin=6 m=5 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Cw_in in vss 0.15f
Cw_mid mid vss 0.15f
Cw_out out vss 0.15f
.ends clk_buf
