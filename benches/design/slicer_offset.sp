* slicer_offset: input-referred offset of one slicer at a list of trim codes, no mismatch (design deck).
*
* Corner block: tt below. ss: 7nm_SS.pm, .temp 100, vdd=0.665, rfac=cfac=1.15.
* ff: 7nm_FF.pm, .temp 0, vdd=0.735, rfac=cfac=0.85.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1 cfac=1 wsens=1
*
* Method. The clock runs at 8 GHz (the same 15 ps-edge source, 100 Ohm and two-inverter buffer as
* slicer_tran), the input is DC through 1 kOhm and 5 fF per side at a common mode of 0.5 V (the
* equaliser's output common mode), and the outputs carry the demultiplexer's input. For each code the
* differential input is found by bisection: a transient of five clock cycles is run at each trial value
* and the decisions of cycles 2 to 5 are read 100 ps after each rising clock edge; three or four of
* them with q_p high mean the input lies above the offset. 14 bisections of +-100 mV leave 0.012 mV.
* A run that stops early, a measure that fails, an output that is not at a rail, or a search that ends
* at a bound of the window is counted in search_failures, and its offset must not be used.
*
* Printed: offset_mv_code_<c> for each code (the differential input, in_p minus in_n, at which the
* decisions flip), and search_failures.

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

* data: DC, set by the search
Vsp sp 0 0.5
Vsn sn 0 0.5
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
op
let vsup = v(vdds)
set vs = "$&vsup"
destroy all
compose codes values 0 16 31 32 33 48 63 99
let ncode = length(codes) - 1
let vcm = 0.5
let nfail = 0
let ic = 0
while ic < ncode
  let cx = codes[ic]
  let b = 0
  let rem = cx
  while b < 6
    let bit = rem - 2*floor(rem/2)
    let rem = floor(rem/2)
    let vb = bit*$vs
    if b = 0
      alter vt0 dc = $&vb
    end
    if b = 1
      alter vt1 dc = $&vb
    end
    if b = 2
      alter vt2 dc = $&vb
    end
    if b = 3
      alter vt3 dc = $&vb
    end
    if b = 4
      alter vt4 dc = $&vb
    end
    if b = 5
      alter vt5 dc = $&vb
    end
    let b = b + 1
  end
  let lo = -0.1
  let hi = 0.1
  let it = 0
  while it < 14
    let mid = (lo + hi)/2
    let vp = vcm + mid/2
    let vn = vcm - mid/2
    alter vsp dc = $&vp
    alter vsn dc = $&vn
    tran 0.5p 720p 0 1p
    let tend = time[length(time)-1]
    if tend < 719p
      let nfail = nfail + 1
    end
    let vddv = v(vdds)[0]
    let nup = 0
    let k = 1
    while k < 5
      let ts = 100p + k*125p + 112p
      let qp = -1
      let qn = -1
      meas tran qp find v(q_p) at=$&ts
      meas tran qn find v(q_n) at=$&ts
      if qp < -0.5
        let nfail = nfail + 1
      end
      if qn < -0.5
        let nfail = nfail + 1
      end
      if abs(qp - qn) < 0.8*vddv
        let nfail = nfail + 1
      end
      if qp > qn
        let nup = nup + 1
      end
      let k = k + 1
    end
    if nup > 2
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  if lo < -0.0999
    let nfail = nfail + 1
  end
  if hi > 0.0999
    let nfail = nfail + 1
  end
  let off = (lo + hi)/2*1000
  echo "offset_mv_code_$&cx = $&off"
  let ic = ic + 1
end
echo "search_failures = $&nfail"
.endc
.end
