* kascaderx front end: ac response at boost codes 0..3 (both stages at the same code), lane load.
* Run after a corner file and a circuit file (frontend_cells.sp, or frontend_cells_nonegc.sp for the
* copy without the negative-capacitance block):
*   ngspice -b benches/design/frontend_corner_tt.sp benches/design/frontend_cells.sp benches/design/frontend_ac.sp
* Drive: an ideal differential source of 1 V ac through 50 Ohm per side and the link's 100 nF
* coupling capacitor per side, 150 fF of pad and ESD per side at the pad. The link is AC-coupled, so
* the low-frequency reference is taken at 1 MHz (the coupling corner is 16 kHz): peaking_db =
* 20 log10(|H(8 GHz)| / |H(1 MHz)|), the specification's ctle.peaking_db with 1 MHz standing for DC.
* Also printed: gain_lf_db, the low-frequency gain from the pad (|vout / vpad| at 1 MHz, both
* differential), and its parts ls_lf_db, eq1_lf_db, eq2_lf_db (level shifter, stage 1, stage 2);
* pk_db, the response's peak over its 1 MHz value, and f_pk, the frequency where it first comes
* within 0.01 % of that peak; f_3db, the last frequency where |H| falls through the
* peak / sqrt 2 (the bandwidth above the peak).
.param cb0=1 cb1=1
Vdd vdd 0 {vdd}
Vdd_bg vdd_bg 0 {vdd}
Vsp src_p 0 dc 0 ac 0.5
Vsn src_n 0 dc 0 ac -0.5
Rsp src_p tx_p 50
Rsn src_n tx_n 50
Cacp tx_p pad_p 100n
Cacn tx_n pad_n 100n
Cpad_p pad_p 0 150f
Cpad_n pad_n 0 150f
* boost code bits: static CMOS levels through 100 Ohm
Vb0 bsrc0 0 {vdd*cb0}
Vb1 bsrc1 0 {vdd*cb1}
Rb10 bsrc0 b1_0 100
Rb11 bsrc1 b1_1 100
Rb20 bsrc0 b2_0 100
Rb21 bsrc1 b2_1 100
X1 pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 vdd vdd_bg 0 fe_fixture
.control
set noaskquit
op
print v(slc_p) v(slc_n) v(x1.xfe.ls_p) v(x1.xfe.e1_p) v(pad_p) i(vdd) i(vdd_bg)
foreach code 0 1 2 3
  if $code = 0
    alterparam cb0=0
    alterparam cb1=0
  end
  if $code = 1
    alterparam cb0=1
    alterparam cb1=0
  end
  if $code = 2
    alterparam cb0=0
    alterparam cb1=1
  end
  if $code = 3
    alterparam cb0=1
    alterparam cb1=1
  end
  reset
  ac dec 50 1e6 1e11
  let hd = mag(v(slc_p)-v(slc_n))
  let hp = mag(v(pad_p)-v(pad_n))
  let hls = mag(v(x1.xfe.ls_p)-v(x1.xfe.ls_n))
  let he1 = mag(v(x1.xfe.e1_p)-v(x1.xfe.e1_n))
  meas ac hls_lf find hls at=1e6
  meas ac he1_lf find he1 at=1e6
  meas ac h_lf find hd at=1e6
  meas ac hp_lf find hp at=1e6
  meas ac h_8g find hd at=8e9
  meas ac h_pk max hd
  let lvlp = hd*0 + h_pk*0.9999
  meas ac f_pk when hd=lvlp cross=1
  let lvl = hd*0 + h_pk/sqrt(2)
  meas ac f_3db when hd=lvl fall=last
  let peaking_db = 20*log10(h_8g/h_lf)
  let gain_lf_db = 20*log10(h_lf/hp_lf)
  let pk_db = 20*log10(h_pk/h_lf)
  let ls_lf_db = 20*log10(hls_lf/hp_lf)
  let eq1_lf_db = 20*log10(he1_lf/hls_lf)
  let eq2_lf_db = 20*log10(h_lf/he1_lf)
  echo "RESULT code=$code"
  print peaking_db gain_lf_db pk_db f_pk f_3db ls_lf_db eq1_lf_db eq2_lf_db
end
.endc
.end
