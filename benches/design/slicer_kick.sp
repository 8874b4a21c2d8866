* slicer_kick: kickback of one slicer on an equaliser-like source, 1 kOhm and 5 fF per side
* (design deck).
*
* Corner block: tt below. ss: 7nm_SS.pm, .temp 100, vdd=0.665, rfac=cfac=1.15.
* ff: 7nm_FF.pm, .temp 0, vdd=0.735, rfac=cfac=0.85.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1 cfac=1 wsens=1
*
* Set-up as slicer_tran (clock buffer, demultiplexer loads, code 32, cal low), with a DC input of
* +10 mV differential at a 0.5 V common mode. The first two clock cycles are left out.
*
* Printed: kick_p_pp_mv and kick_n_pp_mv (peak-to-peak of in_p and in_n over clock cycles 3 to 8),
* kick_p_dev_mv (largest deviation of in_p from its source value), kick_diff_pp_mv (peak-to-peak of
* in_p minus in_n), and diff_err_at_edge_mv (in_p minus in_n less the 10 mV applied, at each rising
* clock edge at vdd/2, largest magnitude: what the kickback leaves at the decision).

.include ../../cells/slicer.sp

Vdds vdds 0 {vdd}
Vddb vddb 0 {vdd}

* clock: source rising at 100 ps + k*125 ps (50 % points)
Vck cks 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
Rck cks ck0 100
Nb1n ck1 ck0 0 0 nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nb1p ck1 ck0 vddb vddb pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nb2n ck ck1 0 0 nmos_lvt l=20n nfin=5 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Nb2p ck ck1 vddb vddb pmos_lvt l=20n nfin=5 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Cck1 ck1 0 0.15f
Cck ck 0 1f

* data: DC, +10 mV differential
Vsp sp 0 0.505
Vsn sn 0 0.495
Rsp sp in_p 1k
Rsn sn in_n 1k
Csp in_p 0 5f
Csn in_n 0 5f

Iib vddb ib 10u
Rib vddb ib 1meg
Vcal cal 0 0
Vt0 t_0 0 0
Vt1 t_1 0 0
Vt2 t_2 0 0
Vt3 t_3 0 0
Vt4 t_4 0 0
Vt5 t_5 0 {vdd}

Xs in_p in_n ck cal t_0 t_1 t_2 t_3 t_4 t_5 0 0 0 0 0 0 vdds q_p q_n ib vdds 0 slicer

* demultiplexer input on each output, plus 0.5 fF of wire
Nlpn lp q_p 0 0 nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nlpp lp q_p vddb vddb pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nlnn ln q_n 0 0 nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nlnp ln q_n vddb vddb pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Clp lp 0 0.15f
Cln ln 0 0.15f
Cwqp q_p 0 0.5f
Cwqn q_n 0 0.5f

.control
set noaskquit
tran 0.25p 1250p 0 0.5p
let tend = time[length(time)-1]
let nbad = 0
if tend < 1249p
  let nbad = nbad + 1
end
let vddv = v(vdds)[0]
let vh = vddv/2
let t3 = -1
let t9 = -1
meas tran t3 when v(ck)=$&vh rise=3
meas tran t9 when v(ck)=$&vh rise=9
if t3 < 0
  let nbad = nbad + 1
end
if t9 < 0
  let nbad = nbad + 1
end
let vdiff = v(in_p) - v(in_n)
let pmax = -1
let pmin = -1
let nmax = -1
let nmin = -1
let dmax = -1
let dmin = -1
meas tran pmax max v(in_p) from=$&t3 to=$&t9
meas tran pmin min v(in_p) from=$&t3 to=$&t9
meas tran nmax max v(in_n) from=$&t3 to=$&t9
meas tran nmin min v(in_n) from=$&t3 to=$&t9
meas tran dmax max vdiff from=$&t3 to=$&t9
meas tran dmin min vdiff from=$&t3 to=$&t9
if pmin < 0
  let nbad = nbad + 1
end
if nmin < 0
  let nbad = nbad + 1
end
let kick_p_pp_mv = (pmax - pmin)*1000
let kick_n_pp_mv = (nmax - nmin)*1000
let kick_p_dev_mv = max(abs(pmax - 0.505), abs(pmin - 0.505))*1000
let kick_diff_pp_mv = (dmax - dmin)*1000
let errmax = 0
let k = 3
while k < 9
  let te = -1
  meas tran te when v(ck)=$&vh rise=$&k
  if te < 0
    let nbad = nbad + 1
  end
  let de = -1
  meas tran de find vdiff at=$&te
  let er = abs(de - 0.01)*1000
  if er > errmax
    let errmax = er
  end
  let k = k + 1
end
echo
echo "measure_failures = $&nbad"
echo "kick_p_pp_mv = $&kick_p_pp_mv"
echo "kick_n_pp_mv = $&kick_n_pp_mv"
echo "kick_p_dev_mv = $&kick_p_dev_mv"
echo "kick_diff_pp_mv = $&kick_diff_pp_mv"
echo "diff_err_at_edge_mv = $&errmax"
.endc
.end
