* kascaderx front end's offset trim (cells/fe_trim.sp) alone: its operating point and the
* capacitance it adds on the level shifter's outputs. The outputs held at the level shifter's
* output common mode (0.50 V) by sources, ib from 20 uA (
* the same at every corner: the unit current's spread over corners comes from ib) into a copy of
* lvl_shift's bias diode (nmos_lvt l=80n nfin=8). Codes 32 and 0 (at code 0 every switch on out_n conducts: the
* largest load on one side; code 63 is its mirror image on out_p). Printed: the drain-source margin of each current source above its vdsat at the code given (mV), the current into out_p and
* out_n, and the capacitance looking into out_p and into out_n at 1 GHz (fF, ac on one side, the other
* held).
*   ngspice -b benches/design/frontend_corner_ss.sp benches/design/frontend_trim.sp
.include ../../cells/fe_trim.sp
.param vcm=0.5 ibias=20u
Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Nd ib ib 0 0 nmos_lvt l=80n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Vop op 0 dc {vcm} ac 1
Von on 0 dc {vcm}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}
X1 op on t0 t1 t2 t3 t4 t5 ib vdd 0 fe_trim
.control
set noaskquit
foreach code 32 0
  if $code = 0
    alter vt5 dc = 0
  end
  op
  echo "RESULT code $code"
  let i_u0 = @n.x1.nu0[ids]*1e6
  let i_u5 = @n.x1.nu5[ids]*1e6
  let i_out_p = -i(vop)*1e6
  let i_out_n = -i(von)*1e6
  print i_u0 i_u5 i_out_p i_out_n
  let m_u0 = (v(x1.d0) - @n.x1.nu0[vdssat])*1e3
  let m_u3 = (v(x1.d3) - @n.x1.nu3[vdssat])*1e3
  let m_u4 = (v(x1.d4) - @n.x1.nu4[vdssat])*1e3
  let m_u5 = (v(x1.d5) - @n.x1.nu5[vdssat])*1e3
  let m_uz = (v(x1.dz) - @n.x1.nuz[vdssat])*1e3
  print m_u0 m_u3 m_u4 m_u5 m_uz
  alter vop ac = 1
  alter von ac = 0
  ac lin 1 1e9 1e9
  let c_out_p_ff = imag(-i(vop))/(2*pi*1e9)*1e15
  print c_out_p_ff
  alter vop ac = 0
  alter von ac = 1
  ac lin 1 1e9 1e9
  let c_out_n_ff = imag(-i(von))/(2*pi*1e9)*1e15
  print c_out_n_ff
  alter vop ac = 1
  alter von ac = 0
end
.endc
.end
