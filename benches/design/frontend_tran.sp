* kascaderx front end: differential step response, boost code 3, lane load; a stability check of
* the equaliser with its negative-capacitance block (no ringing, no oscillation, no latch-up).
* Drive: ideal source, 25 ps linear edges, through 50 Ohm per side and the link's 100 nF coupling
* capacitors, 150 fF of pad and ESD per side. Two steps: a small one (50 mVppd at the pads, linear)
* and the full transmitter swing (600 mVppd at the pads, with no channel: the hardest case).
* Printed for each: the settled output v_fin (mean of 1.9 to 2.0 ns), the peak after the edge and
* its time, undershoot_pct = (v_fin - lowest value from the peak to 2.0 ns) / (peak - v_fin) x 100
* and the time of that low point,
* ring2_pct = (highest value after that low point, to 2.0 ns, less v_fin) / (peak - v_fin) x 100 (a
* second overshoot: ringing), and pp_ret, the output's peak-to-peak over 3.0 to 3.5 ns, after the
* return step (it must be near 0: no oscillation, no latch).
*   ngspice -b benches/design/frontend_corner_tt.sp benches/design/frontend_cells.sp benches/design/frontend_tran.sp
.param amp=0.05
Vdd vdd 0 {vdd}
Vdd_bg vdd_bg 0 {vdd}
* open-circuit source swing is twice the pad swing (50 Ohm into the 50 Ohm termination)
Vsp src_p 0 pulse({-amp/2} {amp/2} 100p 25p 25p 1.9n 4n)
Vsn src_n 0 pulse({amp/2} {-amp/2} 100p 25p 25p 1.9n 4n)
Rsp src_p tx_p 50
Rsn src_n tx_n 50
Cacp tx_p pad_p 100n
Cacn tx_n pad_n 100n
Cpad_p pad_p 0 150f
Cpad_n pad_n 0 150f
Vb bsrc 0 {vdd}
Rb10 bsrc b1_0 100
Rb11 bsrc b1_1 100
Rb20 bsrc b2_0 100
Rb21 bsrc b2_1 100
X1 pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 vdd vdd_bg 0 fe_fixture
.control
set noaskquit
foreach a 0.05 0.6
  alterparam amp=$a
  reset
  tran 0.5p 3.5n 0 1p
  let vo = v(slc_p)-v(slc_n)
  meas tran v_fin avg vo from=1.9n to=2.0n
  meas tran v_pk max vo from=0.1n to=1.9n
  let lvl_pk = v_pk*0.999
  meas tran t_pk when vo=lvl_pk cross=1
  meas tran v_lo min vo from=$&t_pk to=2.0n
  let lvl_lo = v_lo + 0.001*(v_pk - v_lo)
  meas tran t_lo when vo=lvl_lo td=$&t_pk fall=1
  meas tran v_hi2 max vo from=$&t_lo to=2.0n
  meas tran pp_ret pp vo from=3.0n to=3.5n
  meas tran t_end when vo=0 cross=last
  let undershoot_pct = (v_fin - v_lo)/(v_pk - v_fin)*100
  let ring2_pct = (v_hi2 - v_fin)/(v_pk - v_fin)*100
  echo "RESULT step_pad_vpp=$a"
  print v_fin v_pk t_pk undershoot_pct t_lo ring2_pct pp_ret
end
.endc
.end
