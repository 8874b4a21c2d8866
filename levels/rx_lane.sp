* rx_lane: the whole kascaderx receive lane, pad to the eight 2 Gb/s data streams and eight edge
* streams (a level above the leaf cells; .included by the decks, never listed as a cell).
* Needs levels/rx_frontend.sp and levels/rx_clocks.sp.
*
* rx_frontend (termination, level shifter, two equaliser stages) drives the slicer input net
* slc_p/slc_n, on which the four slicers sit: de (data even, ckd), do (data odd, ckd_b), ee (edge
* even, cke) and eo (edge odd, cke_b). Each slicer's q_p feeds one demux_1to4. bias_gen turns the
* bench's reference current into every block's bias.
*
* demux_1to4 has one input more than the specification's page "kascaderx blocks and ports" lists
* (see levels/demux_1to4.sp): cks, the clock whose rising edge samples ck2g, ckd for all four
* demultiplexers (ck2g comes from ckd through the divider chain, so its edges keep their distance
* from ckd's at every interpolator code, which the other three clocks do not). It comes in four
* versions, one for each way from ckd into the slicer's own clock: demux_1to4 (de),
* demux_1to4_late (ee), demux_1to4_do (do) and demux_1to4_eo (eo), so that the four
* demultiplexers cut the bit stream at the same 8-bit boundary (the former static strap `late`,
* folded into cells so that no static logic is simulated at every time point).
*
* The interpolator code arrives from the logic decoded: the 20 enables pi_ip_0 .. pi_qm_e
* (kascaderx/pi_code.py's order and function) stand where the binary code's pi_0 .. pi_5 stood, as
* the page "kascaderx blocks and ports" allows for a decoded code (cells/pi_slice.sp says why). This
* subcircuit then has 86 ports (82 before the skew trim's tsk_0 .. tsk_3, 68 with the binary code),
* under the 100 nodes that ngspice reads on one instance; their wires (2 fF each) are in
* levels/rx_clocks.sp.
*
* The edge clock's skew trim arrives from the logic as tsk_0 .. tsk_3 (tsk_0 the LSB, reset code 8,
* static), on the edge slice's clk_trim on cke_b in rx_clocks (cells/clk_trim.sp); their wires
* (2 fF each) are in levels/rx_clocks.sp.
*
* Transistors: 1642 (kascaderx/mismatch.py's table of this subcircuit): 1386 with clk_buf on the
* four clock nets, 48 more with the four clk_trim cells (16 devices each against clk_buf's 4),
* 208 more with the slicers' threshold DACs (52 devices each).
*
* The slicers' threshold DACs (cells/slicer.sp, ports h_0..h_5 hs) are held at code 0 here, h_0..h_5
* tied to vss and hs to vdd: the first mode's lane, with the DACs' devices in place (their two
* off switches on each slicer's integrating nodes, the rest of each DAC behind them and cut off
* from ib_slc). This lane at tt (`make sim BENCH=lane CORNER=tt` on commit 595dbac, schematic,
* die 1): 0 bit errors of 296, eye 274.842 mV and 0.864 UI against 274.52 mV and 0.864 UI in
* docs/results.md (sign-off run of d3ebbf5), energy 0.201955 against 0.20209 pJ/bit, latency
* 13.655 against 13.633 UI; 1233.9 CPU s, 1.298 CPU s a UI against 1.229.
*
* Stream order: d_k carries bits 8n+k. The even data demultiplexer gives d_0 d_2 d_4 d_6 on its
* q_0..q_3 and the odd one d_1 d_3 d_5 d_7; e_k is the edge sample between bits 8n+k and 8n+k+1.
*
* Wires between blocks (explicit capacitors to vss, not scaled by cfac), at about 0.18 fF/um:
*   slicer input net slc_p/slc_n: the equaliser output across four slicers, ~8 um: 1.5 fF a side,
*     times wsens (the net the specification names most sensitive to parasitics)
*   slicer q_p to its demultiplexer ~3 um: 0.5 fF; q_n (no load but its wire) ~1 um: 0.2 fF
*   bias lines from bias_gen to each block ~20 um: 3.5 fF each (static; they decouple the bias)
*   trim and boost code bits (static) ~10 um: 2 fF each
.subckt rx_lane pad_p pad_n ck0 ck90 ck180 ck270 iref b1_0 b1_1 b2_0 b2_1 cal
+ tde_0 tde_1 tde_2 tde_3 tde_4 tde_5 tdo_0 tdo_1 tdo_2 tdo_3 tdo_4 tdo_5
+ tee_0 tee_1 tee_2 tee_3 tee_4 tee_5 teo_0 teo_1 teo_2 teo_3 teo_4 teo_5
+ tfe_0 tfe_1 tfe_2 tfe_3 tfe_4 tfe_5 tsk_0 tsk_1 tsk_2 tsk_3
+ pi_ip_0 pi_ip_1 pi_ip_2 pi_ip_3 pi_ip_e pi_im_0 pi_im_1 pi_im_2 pi_im_3 pi_im_e
+ pi_qp_0 pi_qp_1 pi_qp_2 pi_qp_3 pi_qp_e pi_qm_0 pi_qm_1 pi_qm_2 pi_qm_3 pi_qm_e
+ d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 e_0 e_1 e_2 e_3 e_4 e_5 e_6 e_7 ck2g ck500m vdd vss
Xbias iref ib_ls ib_eq1 ib_eq2 ib_slc ib_pid ib_pie vdd vss bias_gen
Cw_ib_ls  ib_ls  vss 3.5f
Cw_ib_eq1 ib_eq1 vss 3.5f
Cw_ib_eq2 ib_eq2 vss 3.5f
Cw_ib_slc ib_slc vss 3.5f
Cw_ib_pid ib_pid vss 3.5f
Cw_ib_pie ib_pie vss 3.5f
Xfe pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 tfe_0 tfe_1 tfe_2 tfe_3 tfe_4 tfe_5
+ ib_ls ib_eq1 ib_eq2 vdd vss rx_frontend
Cw_slc_p slc_p vss {1.5f*wsens}
Cw_slc_n slc_n vss {1.5f*wsens}
Xck ck0 ck90 ck180 ck270
+ pi_ip_0 pi_ip_1 pi_ip_2 pi_ip_3 pi_ip_e pi_im_0 pi_im_1 pi_im_2 pi_im_3 pi_im_e
+ pi_qp_0 pi_qp_1 pi_qp_2 pi_qp_3 pi_qp_e pi_qm_0 pi_qm_1 pi_qm_2 pi_qm_3 pi_qm_e
+ tsk_0 tsk_1 tsk_2 tsk_3 ib_pid ib_pie ckd ckd_b cke cke_b ck2g ck500m vdd vss rx_clocks
Xsde slc_p slc_n ckd   cal tde_0 tde_1 tde_2 tde_3 tde_4 tde_5 vss vss vss vss vss vss vdd qde qde_n ib_slc vdd vss slicer
Xsdo slc_p slc_n ckd_b cal tdo_0 tdo_1 tdo_2 tdo_3 tdo_4 tdo_5 vss vss vss vss vss vss vdd qdo qdo_n ib_slc vdd vss slicer
Xsee slc_p slc_n cke   cal tee_0 tee_1 tee_2 tee_3 tee_4 tee_5 vss vss vss vss vss vss vdd qee qee_n ib_slc vdd vss slicer
Xseo slc_p slc_n cke_b cal teo_0 teo_1 teo_2 teo_3 teo_4 teo_5 vss vss vss vss vss vss vdd qeo qeo_n ib_slc vdd vss slicer
Cw_qde qde vss 0.5f
Cw_qdo qdo vss 0.5f
Cw_qee qee vss 0.5f
Cw_qeo qeo vss 0.5f
Cw_qde_n qde_n vss 0.2f
Cw_qdo_n qdo_n vss 0.2f
Cw_qee_n qee_n vss 0.2f
Cw_qeo_n qeo_n vss 0.2f
Xdde qde ckd   ckd   ck2g d_0 d_2 d_4 d_6 vdd vss demux_1to4
Xddo qdo ckd_b ckd   ck2g d_1 d_3 d_5 d_7 vdd vss demux_1to4_do
Xdee qee cke   ckd   ck2g e_0 e_2 e_4 e_6 vdd vss demux_1to4_late
Xdeo qeo cke_b ckd   ck2g e_1 e_3 e_5 e_7 vdd vss demux_1to4_eo
Cw_cal cal vss 2f
Cw_b1_0 b1_0 vss 2f
Cw_b1_1 b1_1 vss 2f
Cw_b2_0 b2_0 vss 2f
Cw_b2_1 b2_1 vss 2f
Cw_tde_0 tde_0 vss 2f
Cw_tde_1 tde_1 vss 2f
Cw_tde_2 tde_2 vss 2f
Cw_tde_3 tde_3 vss 2f
Cw_tde_4 tde_4 vss 2f
Cw_tde_5 tde_5 vss 2f
Cw_tdo_0 tdo_0 vss 2f
Cw_tdo_1 tdo_1 vss 2f
Cw_tdo_2 tdo_2 vss 2f
Cw_tdo_3 tdo_3 vss 2f
Cw_tdo_4 tdo_4 vss 2f
Cw_tdo_5 tdo_5 vss 2f
Cw_tee_0 tee_0 vss 2f
Cw_tee_1 tee_1 vss 2f
Cw_tee_2 tee_2 vss 2f
Cw_tee_3 tee_3 vss 2f
Cw_tee_4 tee_4 vss 2f
Cw_tee_5 tee_5 vss 2f
Cw_teo_0 teo_0 vss 2f
Cw_teo_1 teo_1 vss 2f
Cw_teo_2 teo_2 vss 2f
Cw_teo_3 teo_3 vss 2f
Cw_teo_4 teo_4 vss 2f
Cw_teo_5 teo_5 vss 2f
Cw_tfe_0 tfe_0 vss 2f
Cw_tfe_1 tfe_1 vss 2f
Cw_tfe_2 tfe_2 vss 2f
Cw_tfe_3 tfe_3 vss 2f
Cw_tfe_4 tfe_4 vss 2f
Cw_tfe_5 tfe_5 vss 2f
.ends rx_lane
