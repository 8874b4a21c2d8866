* pi_sweep: pi_slice code sweep at tt (design deck, plain ngspice)
*
* An early design deck, kept as it was run for the first cut of the cell (stand-in clock loads,
* supply ramp and uic). The figures of the cell as it stands come from bench `pi`
* (benches/pi.py), which starts from the DC operating point with the lane's real loads.
*
* Bench as in the lane: the four 8 GHz clocks (0 to vdd, 15 ps linear edges, no jitter) each
* from an ideal source through 100 Ohm; two pi_slice instances on the same code, data (ck0..ck270
* in order) and edge (inputs turned by 90 degrees); each output into one clk_buf with 1 fF of
* wire between them (abutted); each clk_buf output loaded with gate loads standing in for the
* slicer, demultiplexer and divider clock pins plus 10 fF of clock wire. 20 uA into each ib
* from an ideal source with 1 MOhm across it.
*
* The supplies ramp from 0 in 50 ps and the run starts from zero (uic): the operating point of
* the whole bench does not converge from a cold start in ngspice 45 (see docs/notes).
* Codes: the slice takes its code decoded (cells/pi_slice.sp), so the deck drives the 20 enables
* en_ip_0 .. en_qm_e with kascaderx/pi_code.py's word for each code (PWL sources, 10 ps edges on
* each enable that a code change moves; written from pi_code for the decoded slice, in place of
* the pulse sources of the six code bits, c_0..c_4 counting up and c_5 = half, that the first
* cut was run with). half = 0 sweeps codes 0..31, half = 1 sweeps 32..63 (run the deck twice;
* code n + 32 is code n with both signs flipped, so an enable at half = 1 takes its sign
* partner's level: ip with im, qp with qm). Code n holds from tsw + (n mod 32)*tc for tc. By the slice's symmetry out_n at code n is out_p at code n + 32
* (both signs flipped swaps xp and xn), so half 0 with pd_n gives all 64 codes; this held to
* 0.01 ps against a half-1 run of an earlier version of the cell at tt.
* Output: pi_sweep_out.txt (time and the saved nets) in the working directory. The phase (rising
* vdd/2 crossing of pd_p against the vdd/2 crossing of the ck0 source, modulo 125 ps), the edge
* slice's spacing, duty cycles, ckd edges and supply currents were read from it with a scratch
* script that is not part of the project; the last crossing of each code's window is used.
* Limitation: after a code change that moves a large cell (7 -> 8, 23 -> 24) the slice needs
* more than the 0.5 ns allowed here at ss to settle its out_n side fully; the
* sign-off bench should allow about 1 ns a code.
* Corner: tt as written; for ss/ff change the model file, .temp, vdd, rfac, cfac.
*
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1 cfac=1 wsens=1
.param half=0
.param tck=125p tedge=15p td0=100p tsw=0.75n tc=0.5n
.include ../../cells/pi_slice.sp
.include ../../cells/clk_buf.sp

* stand-ins for the clock loads on one clk_buf output (gate fins estimated for the lane: slicer, demultiplexer, div2)
.subckt pi_tb_ckload in vdd vss
* one slicer clock input, about 10 fins (tail NMOS and precharge PMOS)
Nsn s1 in vss vss nmos_lvt l=20n nfin=5 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Nsp s1 in vdd vdd pmos_lvt l=20n nfin=5 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
* one demultiplexer, about 12 flip-flop clock pins, about 40 fins
Ndn s2 in vss vss nmos_lvt l=20n nfin=5 m=4 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
Ndp s2 in vdd vdd pmos_lvt l=20n nfin=5 m=4 aseo=3.645e-15 adeo=3.645e-15 pseo=3.24e-07 pdeo=3.24e-07
C1 s1 vss 1f
C2 s2 vss 4f
* clock net across the lane
Cwire in vss 10f
.ends pi_tb_ckload
* the first div2's clock input, about 8 fins (on ckd only)
.subckt pi_tb_divload in vdd vss
Nvn s3 in vss vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nvp s3 in vdd vdd pmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
C3 s3 vss 1f
.ends pi_tb_divload

Vsup vdd 0 pwl(0 0 50p {vdd})
Vpid vdd_pid 0 pwl(0 0 50p {vdd})
Vpie vdd_pie 0 pwl(0 0 50p {vdd})
Vcb vdd_cb 0 pwl(0 0 50p {vdd})
Vld vdd_ld 0 pwl(0 0 50p {vdd})
Iibd vdd ibd pwl(0 0 50p 20u)
Ribd vdd ibd 1meg
Iibe vdd ibe pwl(0 0 50p 20u)
Ribe vdd ibe 1meg
Vk0 k0s 0 pulse(0 {vdd} {td0} {tedge} {tedge} {tck/2-tedge} {tck})
Vk1 k1s 0 pulse(0 {vdd} {td0+tck/4} {tedge} {tedge} {tck/2-tedge} {tck})
Vk2 k2s 0 pulse({vdd} 0 {td0} {tedge} {tedge} {tck/2-tedge} {tck})
Vk3 k3s 0 pulse({vdd} 0 {td0+tck/4} {tedge} {tedge} {tck/2-tedge} {tck})
Rk0 k0s ck0 100
Rk1 k1s ck90 100
Rk2 k2s ck180 100
Rk3 k3s ck270 100
* the decoded code word (kascaderx/pi_code.py): an enable's level at half = 1 is its sign partner's
Ven_ip_0 en_ip_0 0 pwl(0 {vdd*(1-half)} 1.25n {vdd*(1-half)} 1.26n 0 1.75n 0 1.76n
+ {vdd*(1-half)} 2.25n {vdd*(1-half)} 2.26n 0 2.75n 0 2.76n {vdd*(1-half)} 3.25n {vdd*(1-half)}
+ 3.26n 0 3.75n 0 3.76n {vdd*(1-half)} 4.25n {vdd*(1-half)} 4.26n 0 4.75n 0 4.76n {vdd*(1-half)}
+ 5.25n {vdd*(1-half)} 5.26n 0 5.75n 0 5.76n {vdd*(1-half)} 6.25n {vdd*(1-half)} 6.26n 0 6.75n 0
+ 6.76n {vdd*(1-half)} 7.25n {vdd*(1-half)} 7.26n 0 7.75n 0 7.76n {vdd*(1-half)} 8.25n
+ {vdd*(1-half)} 8.26n 0 9.25n 0 9.26n {vdd*half} 9.75n {vdd*half} 9.76n 0 10.25n 0 10.26n
+ {vdd*half} 10.75n {vdd*half} 10.76n 0 11.25n 0 11.26n {vdd*half} 11.75n {vdd*half} 11.76n 0
+ 12.25n 0 12.26n {vdd*half} 12.75n {vdd*half} 12.76n 0 13.25n 0 13.26n {vdd*half} 13.75n
+ {vdd*half} 13.76n 0 14.25n 0 14.26n {vdd*half} 14.75n {vdd*half} 14.76n 0 15.25n 0 15.26n
+ {vdd*half} 15.75n {vdd*half} 15.76n 0 16.25n 0 16.26n {vdd*half})
Ven_ip_1 en_ip_1 0 pwl(0 {vdd*(1-half)} 1.75n {vdd*(1-half)} 1.76n 0 2.75n 0 2.76n
+ {vdd*(1-half)} 3.75n {vdd*(1-half)} 3.76n 0 4.75n 0 4.76n {vdd*(1-half)} 5.75n {vdd*(1-half)}
+ 5.76n 0 6.75n 0 6.76n {vdd*(1-half)} 7.75n {vdd*(1-half)} 7.76n 0 9.75n 0 9.76n {vdd*half}
+ 10.75n {vdd*half} 10.76n 0 11.75n 0 11.76n {vdd*half} 12.75n {vdd*half} 12.76n 0 13.75n 0
+ 13.76n {vdd*half} 14.75n {vdd*half} 14.76n 0 15.75n 0 15.76n {vdd*half})
Ven_ip_2 en_ip_2 0 pwl(0 {vdd*(1-half)} 2.75n {vdd*(1-half)} 2.76n 0 4.75n 0 4.76n
+ {vdd*(1-half)} 6.75n {vdd*(1-half)} 6.76n 0 10.75n 0 10.76n {vdd*half} 12.75n {vdd*half}
+ 12.76n 0 14.75n 0 14.76n {vdd*half})
Ven_ip_3 en_ip_3 0 pwl(0 {vdd*(1-half)} 4.75n {vdd*(1-half)} 4.76n 0 12.75n 0 12.76n {vdd*half})
Ven_ip_e en_ip_e 0 pwl(0 {vdd*(1-half)} 8.75n {vdd*(1-half)} 8.76n 0)
Ven_im_0 en_im_0 0 pwl(0 {vdd*half} 1.25n {vdd*half} 1.26n 0 1.75n 0 1.76n {vdd*half} 2.25n
+ {vdd*half} 2.26n 0 2.75n 0 2.76n {vdd*half} 3.25n {vdd*half} 3.26n 0 3.75n 0 3.76n {vdd*half}
+ 4.25n {vdd*half} 4.26n 0 4.75n 0 4.76n {vdd*half} 5.25n {vdd*half} 5.26n 0 5.75n 0 5.76n
+ {vdd*half} 6.25n {vdd*half} 6.26n 0 6.75n 0 6.76n {vdd*half} 7.25n {vdd*half} 7.26n 0 7.75n 0
+ 7.76n {vdd*half} 8.25n {vdd*half} 8.26n 0 9.25n 0 9.26n {vdd*(1-half)} 9.75n {vdd*(1-half)}
+ 9.76n 0 10.25n 0 10.26n {vdd*(1-half)} 10.75n {vdd*(1-half)} 10.76n 0 11.25n 0 11.26n
+ {vdd*(1-half)} 11.75n {vdd*(1-half)} 11.76n 0 12.25n 0 12.26n {vdd*(1-half)} 12.75n
+ {vdd*(1-half)} 12.76n 0 13.25n 0 13.26n {vdd*(1-half)} 13.75n {vdd*(1-half)} 13.76n 0 14.25n 0
+ 14.26n {vdd*(1-half)} 14.75n {vdd*(1-half)} 14.76n 0 15.25n 0 15.26n {vdd*(1-half)} 15.75n
+ {vdd*(1-half)} 15.76n 0 16.25n 0 16.26n {vdd*(1-half)})
Ven_im_1 en_im_1 0 pwl(0 {vdd*half} 1.75n {vdd*half} 1.76n 0 2.75n 0 2.76n {vdd*half} 3.75n
+ {vdd*half} 3.76n 0 4.75n 0 4.76n {vdd*half} 5.75n {vdd*half} 5.76n 0 6.75n 0 6.76n {vdd*half}
+ 7.75n {vdd*half} 7.76n 0 9.75n 0 9.76n {vdd*(1-half)} 10.75n {vdd*(1-half)} 10.76n 0 11.75n 0
+ 11.76n {vdd*(1-half)} 12.75n {vdd*(1-half)} 12.76n 0 13.75n 0 13.76n {vdd*(1-half)} 14.75n
+ {vdd*(1-half)} 14.76n 0 15.75n 0 15.76n {vdd*(1-half)})
Ven_im_2 en_im_2 0 pwl(0 {vdd*half} 2.75n {vdd*half} 2.76n 0 4.75n 0 4.76n {vdd*half} 6.75n
+ {vdd*half} 6.76n 0 10.75n 0 10.76n {vdd*(1-half)} 12.75n {vdd*(1-half)} 12.76n 0 14.75n 0
+ 14.76n {vdd*(1-half)})
Ven_im_3 en_im_3 0 pwl(0 {vdd*half} 4.75n {vdd*half} 4.76n 0 12.75n 0 12.76n {vdd*(1-half)})
Ven_im_e en_im_e 0 pwl(0 {vdd*half} 8.75n {vdd*half} 8.76n 0)
Ven_qp_0 en_qp_0 0 pwl(0 0 1.25n 0 1.26n {vdd*(1-half)} 1.75n {vdd*(1-half)} 1.76n 0 2.25n 0
+ 2.26n {vdd*(1-half)} 2.75n {vdd*(1-half)} 2.76n 0 3.25n 0 3.26n {vdd*(1-half)} 3.75n
+ {vdd*(1-half)} 3.76n 0 4.25n 0 4.26n {vdd*(1-half)} 4.75n {vdd*(1-half)} 4.76n 0 5.25n 0 5.26n
+ {vdd*(1-half)} 5.75n {vdd*(1-half)} 5.76n 0 6.25n 0 6.26n {vdd*(1-half)} 6.75n {vdd*(1-half)}
+ 6.76n 0 7.25n 0 7.26n {vdd*(1-half)} 7.75n {vdd*(1-half)} 7.76n 0 8.25n 0 8.26n {vdd*(1-half)}
+ 9.25n {vdd*(1-half)} 9.26n 0 9.75n 0 9.76n {vdd*(1-half)} 10.25n {vdd*(1-half)} 10.26n 0
+ 10.75n 0 10.76n {vdd*(1-half)} 11.25n {vdd*(1-half)} 11.26n 0 11.75n 0 11.76n {vdd*(1-half)}
+ 12.25n {vdd*(1-half)} 12.26n 0 12.75n 0 12.76n {vdd*(1-half)} 13.25n {vdd*(1-half)} 13.26n 0
+ 13.75n 0 13.76n {vdd*(1-half)} 14.25n {vdd*(1-half)} 14.26n 0 14.75n 0 14.76n {vdd*(1-half)}
+ 15.25n {vdd*(1-half)} 15.26n 0 15.75n 0 15.76n {vdd*(1-half)} 16.25n {vdd*(1-half)} 16.26n 0)
Ven_qp_1 en_qp_1 0 pwl(0 0 1.75n 0 1.76n {vdd*(1-half)} 2.75n {vdd*(1-half)} 2.76n 0 3.75n 0
+ 3.76n {vdd*(1-half)} 4.75n {vdd*(1-half)} 4.76n 0 5.75n 0 5.76n {vdd*(1-half)} 6.75n
+ {vdd*(1-half)} 6.76n 0 7.75n 0 7.76n {vdd*(1-half)} 9.75n {vdd*(1-half)} 9.76n 0 10.75n 0
+ 10.76n {vdd*(1-half)} 11.75n {vdd*(1-half)} 11.76n 0 12.75n 0 12.76n {vdd*(1-half)} 13.75n
+ {vdd*(1-half)} 13.76n 0 14.75n 0 14.76n {vdd*(1-half)} 15.75n {vdd*(1-half)} 15.76n 0)
Ven_qp_2 en_qp_2 0 pwl(0 0 2.75n 0 2.76n {vdd*(1-half)} 4.75n {vdd*(1-half)} 4.76n 0 6.75n 0
+ 6.76n {vdd*(1-half)} 10.75n {vdd*(1-half)} 10.76n 0 12.75n 0 12.76n {vdd*(1-half)} 14.75n
+ {vdd*(1-half)} 14.76n 0)
Ven_qp_3 en_qp_3 0 pwl(0 0 4.75n 0 4.76n {vdd*(1-half)} 12.75n {vdd*(1-half)} 12.76n 0)
Ven_qp_e en_qp_e 0 pwl(0 0 8.75n 0 8.76n {vdd*(1-half)})
Ven_qm_0 en_qm_0 0 pwl(0 0 1.25n 0 1.26n {vdd*half} 1.75n {vdd*half} 1.76n 0 2.25n 0 2.26n
+ {vdd*half} 2.75n {vdd*half} 2.76n 0 3.25n 0 3.26n {vdd*half} 3.75n {vdd*half} 3.76n 0 4.25n 0
+ 4.26n {vdd*half} 4.75n {vdd*half} 4.76n 0 5.25n 0 5.26n {vdd*half} 5.75n {vdd*half} 5.76n 0
+ 6.25n 0 6.26n {vdd*half} 6.75n {vdd*half} 6.76n 0 7.25n 0 7.26n {vdd*half} 7.75n {vdd*half}
+ 7.76n 0 8.25n 0 8.26n {vdd*half} 9.25n {vdd*half} 9.26n 0 9.75n 0 9.76n {vdd*half} 10.25n
+ {vdd*half} 10.26n 0 10.75n 0 10.76n {vdd*half} 11.25n {vdd*half} 11.26n 0 11.75n 0 11.76n
+ {vdd*half} 12.25n {vdd*half} 12.26n 0 12.75n 0 12.76n {vdd*half} 13.25n {vdd*half} 13.26n 0
+ 13.75n 0 13.76n {vdd*half} 14.25n {vdd*half} 14.26n 0 14.75n 0 14.76n {vdd*half} 15.25n
+ {vdd*half} 15.26n 0 15.75n 0 15.76n {vdd*half} 16.25n {vdd*half} 16.26n 0)
Ven_qm_1 en_qm_1 0 pwl(0 0 1.75n 0 1.76n {vdd*half} 2.75n {vdd*half} 2.76n 0 3.75n 0 3.76n
+ {vdd*half} 4.75n {vdd*half} 4.76n 0 5.75n 0 5.76n {vdd*half} 6.75n {vdd*half} 6.76n 0 7.75n 0
+ 7.76n {vdd*half} 9.75n {vdd*half} 9.76n 0 10.75n 0 10.76n {vdd*half} 11.75n {vdd*half} 11.76n
+ 0 12.75n 0 12.76n {vdd*half} 13.75n {vdd*half} 13.76n 0 14.75n 0 14.76n {vdd*half} 15.75n
+ {vdd*half} 15.76n 0)
Ven_qm_2 en_qm_2 0 pwl(0 0 2.75n 0 2.76n {vdd*half} 4.75n {vdd*half} 4.76n 0 6.75n 0 6.76n
+ {vdd*half} 10.75n {vdd*half} 10.76n 0 12.75n 0 12.76n {vdd*half} 14.75n {vdd*half} 14.76n 0)
Ven_qm_3 en_qm_3 0 pwl(0 0 4.75n 0 4.76n {vdd*half} 12.75n {vdd*half} 12.76n 0)
Ven_qm_e en_qm_e 0 pwl(0 0 8.75n 0 8.76n {vdd*half})
Xpid ck0 ck90 ck180 ck270
+ en_ip_0 en_ip_1 en_ip_2 en_ip_3 en_ip_e en_im_0 en_im_1 en_im_2 en_im_3 en_im_e
+ en_qp_0 en_qp_1 en_qp_2 en_qp_3 en_qp_e en_qm_0 en_qm_1 en_qm_2 en_qm_3 en_qm_e
+ pd_p pd_n ibd vdd_pid 0 pi_slice
Xpie ck90 ck180 ck270 ck0
+ en_ip_0 en_ip_1 en_ip_2 en_ip_3 en_ip_e en_im_0 en_im_1 en_im_2 en_im_3 en_im_e
+ en_qp_0 en_qp_1 en_qp_2 en_qp_3 en_qp_e en_qm_0 en_qm_1 en_qm_2 en_qm_3 en_qm_e
+ pe_p pe_n ibe vdd_pie 0 pi_slice
* pi_slice to clk_buf: abutted, 1 fF each
Cwpd1 pd_p 0 1f
Cwpd2 pd_n 0 1f
Cwpe1 pe_p 0 1f
Cwpe2 pe_n 0 1f
Xbd1 pd_p ckd vdd_cb 0 clk_buf
Xbd2 pd_n ckd_b vdd_cb 0 clk_buf
Xbe1 pe_p cke vdd_cb 0 clk_buf
Xbe2 pe_n cke_b vdd_cb 0 clk_buf
Xl1 ckd vdd_ld 0 pi_tb_ckload
Xl1v ckd vdd_ld 0 pi_tb_divload
Xl2 ckd_b vdd_ld 0 pi_tb_ckload
Xl3 cke vdd_ld 0 pi_tb_ckload
Xl4 cke_b vdd_ld 0 pi_tb_ckload
.options method=gear reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save k0s ck0 pd_p pd_n pe_p pe_n ckd ckd_b cke en_qp_0 en_qp_e vpid#branch vpie#branch vcb#branch vk0#branch
tran 0.5p 16.75n uic
wrdata pi_sweep_out.txt k0s ck0 pd_p pd_n pe_p pe_n ckd ckd_b cke en_qp_0 en_qp_e vpid#branch vpie#branch vcb#branch vk0#branch
.endc
.end
