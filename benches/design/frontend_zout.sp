* kascaderx front end: output admittance of each equaliser stage (e1 = stage 1 output, slc = stage 2
* output, the slicer input net), boost code 3, lane load, input driven from 50 Ohm through the pad
* load but with no ac drive. A differential ac current of 1 A is put into one stage's output pair
* at a time; Yd = 1 / (v_p - v_n). Printed per side (a differential node's half circuit):
* c_se = 2 Im(Yd) / (2 pi f) in fF at 0.1, 1, 4, 8 and 16 GHz, and g_min, the lowest 2 Re(Yd) from 1 MHz
* to 100 GHz (it must stay positive: a negative real part is a node that can oscillate).
* Run with frontend_cells.sp (with the negative-capacitance block) or frontend_cells_nonegc.sp:
*   ngspice -b benches/design/frontend_corner_tt.sp benches/design/frontend_cells.sp benches/design/frontend_zout.sp
.param cb0=1 cb1=1
Vdd vdd 0 {vdd}
Vdd_bg vdd_bg 0 {vdd}
Vsp src_p 0 dc 0
Vsn src_n 0 dc 0
Rsp src_p tx_p 50
Rsn src_n tx_n 50
Cacp tx_p pad_p 100n
Cacn tx_n pad_n 100n
Cpad_p pad_p 0 150f
Cpad_n pad_n 0 150f
Vb0 bsrc0 0 {vdd*cb0}
Vb1 bsrc1 0 {vdd*cb1}
Rb10 bsrc0 b1_0 100
Rb11 bsrc1 b1_1 100
Rb20 bsrc0 b2_0 100
Rb21 bsrc1 b2_1 100
X1 pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 vdd vdd_bg 0 fe_fixture
Iz2 slc_n slc_p dc 0 ac 1
Iz1 x1.xfe.e1_n x1.xfe.e1_p dc 0 ac 0
.control
set noaskquit
foreach node 2 1
  if $node = 1
    alter @iz2[acmag] = 0
    alter @iz1[acmag] = 1
  end
  ac dec 50 1e6 1e11
  if $node = 2
    let yd = 1/(v(slc_p)-v(slc_n))
  else
    let yd = 1/(v(x1.xfe.e1_p)-v(x1.xfe.e1_n))
  end
  let cse = 2*imag(yd)/(2*pi*frequency)*1e15
  let gse = 2*real(yd)
  meas ac c100m find cse at=1e8
  meas ac c1g find cse at=1e9
  meas ac c4g find cse at=4e9
  meas ac c8g find cse at=8e9
  meas ac c16g find cse at=16e9
  meas ac g_min min gse
  meas ac g_lf find gse at=1e6
  echo "RESULT node=$node"
  print c100m c1g c4g c8g c16g g_min g_lf
end
.endc
.end
