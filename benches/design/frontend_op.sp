* kascaderx front end: DC operating point, boost code 3, lane load; for the slow corner check
* (0.665 V) and every other corner. Printed:
*  - the common mode of every stage's output, the pad common mode and the supply currents (front
*    end on vdd, bias_gen on vdd_bg; bias_gen's current includes the 80 uA it sends to the slicer and
*    interpolator bias lines, ended here in stand-in diodes);
*  - for each transistor that must be saturated, the margin vds - vdsat in mV (|vds| - |vdsat| for a
*    PMOS): every margin must be positive;
*  - the bias currents into each block;
*  - a sweep of the level shifter's input common mode (the pads forced from 0.35 V to 0.70 V by a
*    DC source in series with a 1 Ohm wire: a test of the level shifter alone) against its output
*    common mode, and the front end's DC transfer for a differential pad voltage of -0.4 V to 0.4 V.
*   ngspice -b benches/design/frontend_corner_ss.sp benches/design/frontend_cells.sp benches/design/frontend_op.sp
Vdd vdd 0 {vdd}
Vdd_bg vdd_bg 0 {vdd}
* the differential DC drive: a floating source across the pads (rx_term holds the common mode)
Vdif pad_p pad_n dc 0
Cpad_p pad_p 0 150f
Cpad_n pad_n 0 150f
* common-mode forcing for the level-shifter sweep: open (1 TOhm) until the sweep sets 1 Ohm
Vcmf cmf 0 dc 0.5
Rcmf_p cmf pad_p 1e12
Rcmf_n cmf pad_n 1e12
Vb bsrc 0 {vdd}
Rb10 bsrc b1_0 100
Rb11 bsrc b1_1 100
Rb20 bsrc b2_0 100
Rb21 bsrc b2_1 100
X1 pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 vdd vdd_bg 0 fe_fixture
.control
set noaskquit
op
echo "RESULT op"
let cm_pad = (v(pad_p)+v(pad_n))/2
let cm_ls = (v(x1.xfe.ls_p)+v(x1.xfe.ls_n))/2
let cm_e1 = (v(x1.xfe.e1_p)+v(x1.xfe.e1_n))/2
let cm_out = (v(slc_p)+v(slc_n))/2
let i_fe_ua = -i(vdd)*1e6
let i_bg_ua = -i(vdd_bg)*1e6
let p_uw = (i_fe_ua + i_bg_ua)*v(vdd)
print cm_pad cm_ls cm_e1 cm_out i_fe_ua i_bg_ua p_uw
* bias currents (drain currents of each block's diode and of bias_gen's outputs), in uA
let ib_ls_ua = @n.x1.xfe.xls.nbias[ids]*1e6
let ib_eq1_ua = @n.x1.xfe.xeq1.nbias[ids]*1e6
let ib_eq2_ua = @n.x1.xfe.xeq2.nbias[ids]*1e6
let ib_slc_ua = @n.x1.xld.xs_de.nib[ids]*1e6
let ib_pid_ua = @n.x1.nd_pid[ids]*1e6
let ib_pie_ua = @n.x1.nd_pie[ids]*1e6
let ls_tail_ua = @n.x1.xfe.xls.ntail_p[ids]*1e6
let eq1_tail_ua = @n.x1.xfe.xeq1.ntail_p[ids]*1e6
let eq1_nc_ua = @n.x1.xfe.xeq1.nnct_p[ids]*1e6
let eq2_tail_ua = @n.x1.xfe.xeq2.ntail_p[ids]*1e6
let eq2_nc_ua = @n.x1.xfe.xeq2.nnct_p[ids]*1e6
print ib_ls_ua ib_eq1_ua ib_eq2_ua ib_slc_ua ib_pid_ua ib_pie_ua
print ls_tail_ua eq1_tail_ua eq1_nc_ua eq2_tail_ua eq2_nc_ua
* transconductances (mS) of the signal pairs and of the negative-capacitance pair
let gm_ls_ms = @n.x1.xfe.xls.nin_p[gm]*1e3
let gm_eq2_ms = @n.x1.xfe.xeq2.nin_p[gm]*1e3
let gm_nc2_ms = @n.x1.xfe.xeq2.nnc_p[gm]*1e3
print gm_ls_ms gm_eq2_ms gm_nc2_ms
* saturation margins, mV
let bg_nmir = (v(x1.xbias.pg) - @n.x1.xbias.nmir[vdssat])*1e3
let bg_pslc = (v(vdd_bg) - v(x1.ib_sde) - abs(@n.x1.xbias.npsde[vdssat]))*1e3
let bg_ppid = (v(vdd_bg) - v(x1.ib_pid) - abs(@n.x1.xbias.nppid[vdssat]))*1e3
let bg_ppie = (v(vdd_bg) - v(x1.ib_pie) - abs(@n.x1.xbias.nppie[vdssat]))*1e3
let bg_pls = (v(vdd_bg) - v(x1.ib_ls) - abs(@n.x1.xbias.npls[vdssat]))*1e3
let bg_peq1 = (v(vdd_bg) - v(x1.ib_eq1) - abs(@n.x1.xbias.npeq1[vdssat]))*1e3
let bg_peq2 = (v(vdd_bg) - v(x1.ib_eq2) - abs(@n.x1.xbias.npeq2[vdssat]))*1e3
print bg_nmir bg_pslc bg_ppid bg_ppie bg_pls bg_peq1 bg_peq2
let ls_tail_p = (v(x1.xfe.xls.sp) - @n.x1.xfe.xls.ntail_p[vdssat])*1e3
let ls_tail_n = (v(x1.xfe.xls.sn) - @n.x1.xfe.xls.ntail_n[vdssat])*1e3
let ls_in_p = (v(x1.xfe.ls_n) - v(x1.xfe.xls.sp) - @n.x1.xfe.xls.nin_p[vdssat])*1e3
let ls_in_n = (v(x1.xfe.ls_p) - v(x1.xfe.xls.sn) - @n.x1.xfe.xls.nin_n[vdssat])*1e3
print ls_tail_p ls_tail_n ls_in_p ls_in_n
let eq1_tail_p = (v(x1.xfe.xeq1.sp) - @n.x1.xfe.xeq1.ntail_p[vdssat])*1e3
let eq1_tail_n = (v(x1.xfe.xeq1.sn) - @n.x1.xfe.xeq1.ntail_n[vdssat])*1e3
let eq1_in_p = (v(x1.xfe.e1_n) - v(x1.xfe.xeq1.sp) - @n.x1.xfe.xeq1.nin_p[vdssat])*1e3
let eq1_in_n = (v(x1.xfe.e1_p) - v(x1.xfe.xeq1.sn) - @n.x1.xfe.xeq1.nin_n[vdssat])*1e3
let eq1_nc_p = (v(x1.xfe.e1_p) - v(x1.xfe.xeq1.cp) - @n.x1.xfe.xeq1.nnc_p[vdssat])*1e3
let eq1_nc_n = (v(x1.xfe.e1_n) - v(x1.xfe.xeq1.cn) - @n.x1.xfe.xeq1.nnc_n[vdssat])*1e3
let eq1_nct_p = (v(x1.xfe.xeq1.cp) - @n.x1.xfe.xeq1.nnct_p[vdssat])*1e3
let eq1_nct_n = (v(x1.xfe.xeq1.cn) - @n.x1.xfe.xeq1.nnct_n[vdssat])*1e3
print eq1_tail_p eq1_tail_n eq1_in_p eq1_in_n eq1_nc_p eq1_nc_n eq1_nct_p eq1_nct_n
let eq2_tail_p = (v(x1.xfe.xeq2.sp) - @n.x1.xfe.xeq2.ntail_p[vdssat])*1e3
let eq2_tail_n = (v(x1.xfe.xeq2.sn) - @n.x1.xfe.xeq2.ntail_n[vdssat])*1e3
let eq2_in_p = (v(slc_n) - v(x1.xfe.xeq2.sp) - @n.x1.xfe.xeq2.nin_p[vdssat])*1e3
let eq2_in_n = (v(slc_p) - v(x1.xfe.xeq2.sn) - @n.x1.xfe.xeq2.nin_n[vdssat])*1e3
let eq2_nc_p = (v(slc_p) - v(x1.xfe.xeq2.cp) - @n.x1.xfe.xeq2.nnc_p[vdssat])*1e3
let eq2_nc_n = (v(slc_n) - v(x1.xfe.xeq2.cn) - @n.x1.xfe.xeq2.nnc_n[vdssat])*1e3
let eq2_nct_p = (v(x1.xfe.xeq2.cp) - @n.x1.xfe.xeq2.nnct_p[vdssat])*1e3
let eq2_nct_n = (v(x1.xfe.xeq2.cn) - @n.x1.xfe.xeq2.nnct_n[vdssat])*1e3
print eq2_tail_p eq2_tail_n eq2_in_p eq2_in_n eq2_nc_p eq2_nc_n eq2_nct_p eq2_nct_n
let sat_min = vecmin(bg_nmir)
foreach mv bg_pslc bg_ppid bg_ppie bg_pls bg_peq1 bg_peq2 ls_tail_p ls_tail_n ls_in_p ls_in_n eq1_tail_p eq1_tail_n eq1_in_p eq1_in_n eq1_nc_p eq1_nc_n eq1_nct_p eq1_nct_n eq2_tail_p eq2_tail_n eq2_in_p eq2_in_n eq2_nc_p eq2_nc_n eq2_nct_p eq2_nct_n
  if $mv < sat_min
    let sat_min = $mv
  end
end
print sat_min
* differential DC transfer, -0.4 V to 0.4 V across the pads
dc Vdif -0.4 0.4 0.01
echo "RESULT dc_transfer"
let vo = v(slc_p)-v(slc_n)
let vls = v(x1.xfe.ls_p)-v(x1.xfe.ls_n)
meas dc vo_p150 find vo at=0.15
meas dc vo_p300 find vo at=0.3
meas dc vo_p050 find vo at=0.05
meas dc vls_p300 find vls at=0.3
meas dc vls_p050 find vls at=0.05
* compression at 0.3 V (600 mVppd) against the small-signal slope at 50 mV, in dB
let compr_300_db = 20*log10((vo_p300/0.3)/(vo_p050/0.05))
let compr_ls_300_db = 20*log10((vls_p300/0.3)/(vls_p050/0.05))
print vo_p050 vo_p150 vo_p300 compr_300_db compr_ls_300_db
* level shifter: its output common mode against its input common mode
alter rcmf_p = 1
alter rcmf_n = 1
dc Vcmf 0.35 0.70 0.05
echo "RESULT cm_sweep"
let cm_in = (v(pad_p)+v(pad_n))/2
let cm_ls = (v(x1.xfe.ls_p)+v(x1.xfe.ls_n))/2
let cm_out = (v(slc_p)+v(slc_n))/2
print cm_in cm_ls cm_out
meas dc cmls_045 find cm_ls at=0.45
meas dc cmls_060 find cm_ls at=0.60
let cm_slope = (cmls_060 - cmls_045)/0.15
print cm_slope
.endc
.end
