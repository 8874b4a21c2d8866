* slicer_tran: decisions at 8 GHz for +-10 mV and +-300 mV inputs in alternation, clock-to-q delay and
* supply current of one slicer (design deck, plain ngspice).
*
* Corner block: tt below. ss: 7nm_SS.pm, .temp 100, vdd=0.665, rfac=cfac=1.15.
* ff: 7nm_FF.pm, .temp 0, vdd=0.735, rfac=cfac=0.85.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1 cfac=1 wsens=1
*
* Set-up. The clock comes from a 15 ps-edge source through 100 Ohm and two inverters (2 and 5 fins a
* side), as a CMOS clock buffer would drive it, with 1 fF of clock wire. The data come from a source of
* 1 kOhm with 5 fF per side (the equaliser-like source that the kickback figure also uses), common mode
* 0.5 V; each value is applied at a falling clock edge, 10 ps edges, so it has settled by the next rising
* edge. The sixteen values (mV, in_p minus in_n) are
*   +300 -10 +10 -300 +10 +300 -10 -300 -10 +10 -10 +300 +10 -300 +300 -10
* so each small input follows a large one of either sign. Each output carries the demultiplexer's input
* (a static inverter of 2 nmos + 2 pmos fins) and 0.5 fF of wire. Trim code 32 (zero trim), cal low,
* 10 uA into ib from an ideal source with 1 MOhm across it. The slicer has its own supply source, Vdds,
* so its current is read alone.
*
* Printed: dec_errors (decisions unlike the sign of the input, of 16), tcq_fall_max_ps and
* tcq_rise_max_ps (rising ck at vdd/2 to the falling and the rising output at vdd/2, largest over the
* cycles where the decision changed), tcq_small_ps (the later output, +-10 mV cycles), idd_ua and
* power_uw (average current from Vdds over twelve whole clock cycles, and that times vdd; the 10 uA
* into ib is bench-supplied and listed apart).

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

* data: value k is held from the falling clock edge before decision k
Vsp sp 0 pwl(0p 0.65 162.5p 0.65 172.5p 0.495 287.5p 0.495 297.5p 0.505 412.5p 0.505 422.5p 0.35 537.5p 0.35 547.5p 0.505 662.5p 0.505 672.5p 0.65 787.5p 0.65 797.5p 0.495 912.5p 0.495 922.5p 0.35 1037.5p 0.35 1047.5p 0.495 1162.5p 0.495 1172.5p 0.505 1287.5p 0.505 1297.5p 0.495 1412.5p 0.495 1422.5p 0.65 1537.5p 0.65 1547.5p 0.505 1662.5p 0.505 1672.5p 0.35 1787.5p 0.35 1797.5p 0.65 1912.5p 0.65 1922.5p 0.495)
Vsn sn 0 pwl(0p 0.35 162.5p 0.35 172.5p 0.505 287.5p 0.505 297.5p 0.495 412.5p 0.495 422.5p 0.65 537.5p 0.65 547.5p 0.495 662.5p 0.495 672.5p 0.35 787.5p 0.35 797.5p 0.505 912.5p 0.505 922.5p 0.65 1037.5p 0.65 1047.5p 0.505 1162.5p 0.505 1172.5p 0.495 1287.5p 0.495 1297.5p 0.505 1412.5p 0.505 1422.5p 0.35 1537.5p 0.35 1547.5p 0.495 1662.5p 0.495 1672.5p 0.65 1787.5p 0.65 1797.5p 0.35 1912.5p 0.35 1922.5p 0.505)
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
tran 0.25p 2100p 0 0.5p
let tend = time[length(time)-1]
if tend < 2099p
  echo "slicer_tran: FAILED, transient stopped at $&tend s"
  quit 1
end
compose sgn values 1 0 1 0 1 1 0 0 0 1 0 1 1 0 1 0
compose small values 0 1 1 0 1 0 1 0 1 1 1 0 1 0 0 1
let vddv = v(vdds)[0]
let vh = vddv/2
let nerr = 0
let nbad = 0
let tfall = 0
let trise = 0
let tsmall = 0
let prev = -1
let k = 0
while k < 16
  let kk = k + 1
  let tck = -1
  meas tran tck when v(ck)=$&vh rise=$&kk
  if tck < 0
    let nbad = nbad + 1
  end
  let ts = tck + 100p
  let te = tck + 100p
  let qpv = -1
  let qnv = -1
  meas tran qpv find v(q_p) at=$&ts
  meas tran qnv find v(q_n) at=$&ts
  if qpv < -0.5
    let nbad = nbad + 1
  end
  let d = 0
  if qpv > qnv
    let d = 1
  end
  if abs(qpv - qnv) < 0.8*vddv
    let nbad = nbad + 1
  end
  if d <> sgn[k]
    let nerr = nerr + 1
  end
  if k > 0
    if d <> prev
      let tp = -1
      let tn = -1
      meas tran tp when v(q_p)=$&vh cross=1 from=$&tck to=$&te
      meas tran tn when v(q_n)=$&vh cross=1 from=$&tck to=$&te
      if tp < 0
        let nbad = nbad + 1
      end
      if tn < 0
        let nbad = nbad + 1
      end
      let dp = tp - tck
      let dn = tn - tck
      let tr = dn
      let tf = dp
      if d = 1
        let tr = dp
        let tf = dn
      end
      if tf > tfall
        let tfall = tf
      end
      if tr > trise
        let trise = tr
      end
      if small[k] = 1
        if tr > tsmall
          let tsmall = tr
        end
      end
    end
  end
  let prev = d
  let k = k + 1
end
let t2 = -1
let t14 = -1
meas tran t2 when v(ck)=$&vh rise=3
meas tran t14 when v(ck)=$&vh rise=15
let iavg = -1
meas tran iavg avg i(vdds) from=$&t2 to=$&t14
if t2 < 0
  let nbad = nbad + 1
end
let idd_ua = -iavg*1e6
let power_uw = idd_ua*vddv
let tcq_fall_max_ps = tfall*1e12
let tcq_rise_max_ps = trise*1e12
let tcq_small_ps = tsmall*1e12
echo
echo "measure_failures = $&nbad"
echo "dec_errors = $&nerr"
echo "tcq_fall_max_ps = $&tcq_fall_max_ps"
echo "tcq_rise_max_ps = $&tcq_rise_max_ps"
echo "tcq_small_ps = $&tcq_small_ps"
echo "idd_ua = $&idd_ua"
echo "power_uw = $&power_uw"
.endc
.end
