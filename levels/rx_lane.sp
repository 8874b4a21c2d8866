* rx_lane: the whole kascaderx receive lane, pad to the eight 2 Gb/s data streams and eight edge
* streams (a level above the leaf cells; .included by the decks, never listed as a cell).
* Needs levels/rx_frontend.sp and levels/rx_clocks.sp.
*
* rx_frontend (termination, level shifter, two equaliser stages) drives the slicer input net
* slc_p/slc_n, on which the seven slicers sit: de (data even, ckd), do (data odd, ckd_b), ee (edge
* even, cke) and eo (edge odd, cke_b), and the DFE mode's ne (ckd), no (ckd_b) and xe (ckd). bias_gen
* turns the bench's reference current into every block's bias.
*
* The DFE mode (specification, section 11; the page "kascaderx blocks and ports", "Beyond the
* first release: the DFE mode"): half rate, one tap, loop-unrolled. On each half the +h slicer
* (de / do: the h code, threshold moved up by H(h), hs tied high) and the -h slicer (ne / no: the
* same code, moved down, hs tied low) take the half's decision; the half's dfe_sel
* (cells/dfe_sel.sp: xsle, xslo) passes the +h slicer's where the other half's selected decision,
* the previous bit, is 1 and the -h slicer's where it is 0, and that selected output feeds the
* half's demultiplexer and the other half's dfe_sel. With dfe_en low dfe_sel passes the +h slicer
* and the logic holds h at 0: the first mode, with the DFE's devices in place. The error slicer
* xe (on ckd, threshold up by H(lv), hs tied high, its own trim txe) feeds a demux_1to4 like de's
* into x_0 .. x_3 (x_k the error sample of bit 8n+2k, as d_{2k} holds its data). The edge slicers'
* DAC codes are tied to 0 (no shift). The selection's timing budget: design note "DFE selection
* timing".
*
* The slicers' bias: each first-mode slicer has its own line from bias_gen (ib_sde, ib_sdo,
* ib_see, ib_seo: one mirror leg each, cells/bias_gen.sp branch 3), so that no slicer's
* evaluation reaches another's trim sources through a shared gate line. The three DFE slicers'
* bias: ib_dfe from dfe_bias (cells/dfe_bias.sp), which ends bias_gen's fifth leg ib_sdf in a
* copy of a slicer's bias diode and mirrors that current three times, so that every one of the
* seven slicers gets the same current.
*
* demux_1to4 has one input more than the specification's page "kascaderx blocks and ports" lists
* (see levels/demux_1to4.sp): cks, the clock whose rising edge samples ck2g, ckd for all four
* demultiplexers (ck2g comes from ckd through the divider chain, so its edges keep their distance
* from ckd's at every interpolator code, which the other three clocks do not). It comes in four
* versions, one for each way from ckd into the slicer's own clock: demux_1to4 (de and xe),
* demux_1to4_late (ee), demux_1to4_do (do) and demux_1to4_eo (eo), so that the four
* demultiplexers cut the bit stream at the same 8-bit boundary (the former static strap `late`,
* folded into cells so that no static logic is simulated at every time point).
*
* The interpolator code arrives from the logic decoded: the 20 enables pi_ip_0 .. pi_qm_e
* (kascaderx/pi_code.py's order and function) stand where the binary code's pi_0 .. pi_5 stood, as
* the page "kascaderx blocks and ports" allows for a decoded code (cells/pi_slice.sp says why). With
* the DFE mode's 31 static code ports after tsk_3 and its four x streams after e_7, this
* subcircuit has 121 ports (86 before the DFE, 82 before the skew trim's tsk_0 .. tsk_3). ngspice
* 45 reads them on one instance, but a node from the 101st on that has a parameter's name is read
* as that parameter: the deck's supply node is not called vdd (kascaderx/lane.py SUPPLY; design
* note "Lane deck: the supply port read as a parameter past the hundredth node"). The interpolator code's and the skew trim's wires (2 fF each) are in levels/rx_clocks.sp.
*
* DFE codes (static, from the logic's registers, each bit's wire 2 fF here): dfe_en; h_0 .. h_5
* (the speculative threshold offset, h_0 the LSB) to de, do (hs high) and ne, no (hs low); lv_0 ..
* lv_5 (the error slicer's level) to xe; tne_0 .. tne_5, tno_0 .. tno_5, txe_0 .. txe_5 the three
* new slicers' offset trims, as tde_* are de's.
*
* The edge clock's skew trim arrives from the logic as tsk_0 .. tsk_3 (tsk_0 the LSB, reset code 8,
* static), on the edge slice's clk_trim on cke_b in rx_clocks (cells/clk_trim.sp); their wires
* (2 fF each) are in levels/rx_clocks.sp.
*
* Transistors: 2289 (kascaderx/mismatch.py's table of this subcircuit): 1434 before the DFE mode
* (1386 with clk_buf on the four clock nets, 48 more with the four clk_trim cells), 1642 with the
* four slicers' threshold DACs (52 devices each, 137 a slicer), then the DFE mode's: three slicers
* (411), two dfe_sel (32), xe's demux_1to4 (176, its ckb delay inverters included), dfe_bias (4)
* and the ckb delay inverters of the de and do demultiplexers (12 each, levels/demux_1to4.sp).
*
* Stream order: d_k carries bits 8n+k. The even data demultiplexer gives d_0 d_2 d_4 d_6 on its
* q_0..q_3 and the odd one d_1 d_3 d_5 d_7; e_k is the edge sample between bits 8n+k and 8n+k+1;
* x_k the error slicer's decision on bit 8n+2k.
*
* Wires between blocks (explicit capacitors to vss, not scaled by cfac), at about 0.18 fF/um:
*   slicer input net slc_p/slc_n: the equaliser output across seven slicers, ~14 um: 2.6 fF a
*     side, times wsens (the net the specification names most sensitive to parasitics; 1.5 fF
*     across the first four, ~8 um)
*   edge and error slicers' q_p to the demultiplexer ~3 um: 0.5 fF; q_n (no load but its wire)
*     ~1 um: 0.2 fF
*   data slicers' q_n to their half's dfe_sel ~3 um: 0.5 fF; q_p (no load) ~1 um: 0.2 fF
*   dfe_sel output to its demultiplexer and across to the other half's dfe_sel ~7 um: 1.2 fF
*   the DFE slicers' and demultiplexer's clock pins on ckd / ckd_b, beside the first mode's:
*     ~5 um more on ckd (ne, xe and xe's demultiplexer), ~3 um on ckd_b (no): 1.0 / 0.5 fF
*   bias lines from bias_gen to each block ~20 um: 3.5 fF each (static; they decouple the bias)
*   trim and boost code bits (static) ~10 um: 2 fF each
.subckt rx_lane pad_p pad_n ck0 ck90 ck180 ck270 iref b1_0 b1_1 b2_0 b2_1 cal
+ tde_0 tde_1 tde_2 tde_3 tde_4 tde_5 tdo_0 tdo_1 tdo_2 tdo_3 tdo_4 tdo_5
+ tee_0 tee_1 tee_2 tee_3 tee_4 tee_5 teo_0 teo_1 teo_2 teo_3 teo_4 teo_5
+ tfe_0 tfe_1 tfe_2 tfe_3 tfe_4 tfe_5 tsk_0 tsk_1 tsk_2 tsk_3
+ dfe_en h_0 h_1 h_2 h_3 h_4 h_5 lv_0 lv_1 lv_2 lv_3 lv_4 lv_5
+ tne_0 tne_1 tne_2 tne_3 tne_4 tne_5 tno_0 tno_1 tno_2 tno_3 tno_4 tno_5
+ txe_0 txe_1 txe_2 txe_3 txe_4 txe_5
+ pi_ip_0 pi_ip_1 pi_ip_2 pi_ip_3 pi_ip_e pi_im_0 pi_im_1 pi_im_2 pi_im_3 pi_im_e
+ pi_qp_0 pi_qp_1 pi_qp_2 pi_qp_3 pi_qp_e pi_qm_0 pi_qm_1 pi_qm_2 pi_qm_3 pi_qm_e
+ d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 e_0 e_1 e_2 e_3 e_4 e_5 e_6 e_7 x_0 x_1 x_2 x_3
+ ck2g ck500m vdd vss
Xbias iref ib_ls ib_eq1 ib_eq2 ib_sde ib_sdo ib_see ib_seo ib_sdf ib_pid ib_pie vdd vss bias_gen
Cw_ib_ls  ib_ls  vss 3.5f
Cw_ib_eq1 ib_eq1 vss 3.5f
Cw_ib_eq2 ib_eq2 vss 3.5f
Cw_ib_sde ib_sde vss 3.5f
Cw_ib_sdo ib_sdo vss 3.5f
Cw_ib_see ib_see vss 3.5f
Cw_ib_seo ib_seo vss 3.5f
Cw_ib_sdf ib_sdf vss 3.5f
Cw_ib_pid ib_pid vss 3.5f
Cw_ib_pie ib_pie vss 3.5f
Xdbias ib_sdf ib_dfe vdd vss dfe_bias
Cw_ib_dfe ib_dfe vss 3.5f
Xfe pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 tfe_0 tfe_1 tfe_2 tfe_3 tfe_4 tfe_5
+ ib_ls ib_eq1 ib_eq2 vdd vss rx_frontend
Cw_slc_p slc_p vss {2.6f*wsens}
Cw_slc_n slc_n vss {2.6f*wsens}
Xck ck0 ck90 ck180 ck270
+ pi_ip_0 pi_ip_1 pi_ip_2 pi_ip_3 pi_ip_e pi_im_0 pi_im_1 pi_im_2 pi_im_3 pi_im_e
+ pi_qp_0 pi_qp_1 pi_qp_2 pi_qp_3 pi_qp_e pi_qm_0 pi_qm_1 pi_qm_2 pi_qm_3 pi_qm_e
+ tsk_0 tsk_1 tsk_2 tsk_3 ib_pid ib_pie ckd ckd_b cke cke_b ck2g ck500m vdd vss rx_clocks
Cw_ckd_dfe   ckd   vss 1.0f
Cw_ckd_b_dfe ckd_b vss 0.5f
* the slicers: de, do at +H(h) (hs high), ne, no at -H(h) (hs low), xe at +H(lv), ee, eo code 0
Xsde slc_p slc_n ckd   cal tde_0 tde_1 tde_2 tde_3 tde_4 tde_5 h_0 h_1 h_2 h_3 h_4 h_5 vdd
+ qde qde_n ib_sde vdd vss slicer
Xsdo slc_p slc_n ckd_b cal tdo_0 tdo_1 tdo_2 tdo_3 tdo_4 tdo_5 h_0 h_1 h_2 h_3 h_4 h_5 vdd
+ qdo qdo_n ib_sdo vdd vss slicer
Xsee slc_p slc_n cke   cal tee_0 tee_1 tee_2 tee_3 tee_4 tee_5 vss vss vss vss vss vss vss
+ qee qee_n ib_see vdd vss slicer
Xseo slc_p slc_n cke_b cal teo_0 teo_1 teo_2 teo_3 teo_4 teo_5 vss vss vss vss vss vss vss
+ qeo qeo_n ib_seo vdd vss slicer
Xsne slc_p slc_n ckd   cal tne_0 tne_1 tne_2 tne_3 tne_4 tne_5 h_0 h_1 h_2 h_3 h_4 h_5 vss
+ qne qne_n ib_dfe vdd vss slicer
Xsno slc_p slc_n ckd_b cal tno_0 tno_1 tno_2 tno_3 tno_4 tno_5 h_0 h_1 h_2 h_3 h_4 h_5 vss
+ qno qno_n ib_dfe vdd vss slicer
Xsxe slc_p slc_n ckd   cal txe_0 txe_1 txe_2 txe_3 txe_4 txe_5 lv_0 lv_1 lv_2 lv_3 lv_4 lv_5 vdd
+ qxe qxe_n ib_dfe vdd vss slicer
Cw_qde qde vss 0.2f
Cw_qdo qdo vss 0.2f
Cw_qne qne vss 0.2f
Cw_qno qno vss 0.2f
Cw_qee qee vss 0.5f
Cw_qeo qeo vss 0.5f
Cw_qxe qxe vss 0.5f
Cw_qde_n qde_n vss 0.5f
Cw_qdo_n qdo_n vss 0.5f
Cw_qne_n qne_n vss 0.5f
Cw_qno_n qno_n vss 0.5f
Cw_qee_n qee_n vss 0.2f
Cw_qeo_n qeo_n vss 0.2f
Cw_qxe_n qxe_n vss 0.2f
* the selection: each half's decision by the other half's selected one (dfe_en low: de / do)
Xsle qde_n qne_n sdo dfe_en sde vdd vss dfe_sel
Xslo qdo_n qno_n sde dfe_en sdo vdd vss dfe_sel
Cw_sde sde vss 1.2f
Cw_sdo sdo vss 1.2f
Xdde sde ckd   ckd   ck2g d_0 d_2 d_4 d_6 vdd vss demux_1to4
Xddo sdo ckd_b ckd   ck2g d_1 d_3 d_5 d_7 vdd vss demux_1to4_do
Xdee qee cke   ckd   ck2g e_0 e_2 e_4 e_6 vdd vss demux_1to4_late
Xdeo qeo cke_b ckd   ck2g e_1 e_3 e_5 e_7 vdd vss demux_1to4_eo
Xdxe qxe ckd   ckd   ck2g x_0 x_1 x_2 x_3 vdd vss demux_1to4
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
Cw_dfe_en dfe_en vss 2f
Cw_h_0 h_0 vss 2f
Cw_h_1 h_1 vss 2f
Cw_h_2 h_2 vss 2f
Cw_h_3 h_3 vss 2f
Cw_h_4 h_4 vss 2f
Cw_h_5 h_5 vss 2f
Cw_lv_0 lv_0 vss 2f
Cw_lv_1 lv_1 vss 2f
Cw_lv_2 lv_2 vss 2f
Cw_lv_3 lv_3 vss 2f
Cw_lv_4 lv_4 vss 2f
Cw_lv_5 lv_5 vss 2f
Cw_tne_0 tne_0 vss 2f
Cw_tne_1 tne_1 vss 2f
Cw_tne_2 tne_2 vss 2f
Cw_tne_3 tne_3 vss 2f
Cw_tne_4 tne_4 vss 2f
Cw_tne_5 tne_5 vss 2f
Cw_tno_0 tno_0 vss 2f
Cw_tno_1 tno_1 vss 2f
Cw_tno_2 tno_2 vss 2f
Cw_tno_3 tno_3 vss 2f
Cw_tno_4 tno_4 vss 2f
Cw_tno_5 tno_5 vss 2f
Cw_txe_0 txe_0 vss 2f
Cw_txe_1 txe_1 vss 2f
Cw_txe_2 txe_2 vss 2f
Cw_txe_3 txe_3 vss 2f
Cw_txe_4 txe_4 vss 2f
Cw_txe_5 txe_5 vss 2f
.ends rx_lane
