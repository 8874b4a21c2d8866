* Front-end design decks: the parts every deck shares (not IP).
*
* fe_fixture: bias_gen on its own supply pin vdd_bg (so a deck can read its current apart), the
* bench's reference current into bias_gen (20 uA into iref with 1 MOhm across it), the bias lines
* with the lane's 3.5 fF wires, the front end, the lane's slicer-input wire (1.5 fF a side times
* wsens, as levels/rx_lane.sp states it) and the slicer load (vdd here is the front end's supply pin).
*
* Slicer load: the four slicers of cells/slicer.sp (input pairs, calibration switches, wires) as
* in the lane, at the zero-trim code 32, cal low, clock low (each clock pin through 100 Ohm from
* 0 V), each output with the lane's 0.5 fF / 0.2 fF wires: the same load as the equaliser bench
* (kascaderx/frontend_meas.py, which gives the reason for the clock state). They end bias_gen's
* four first-mode slicer legs themselves, one each. The decks need cells/slicer.sp (frontend_cells.sp includes it) and
* `.option noopiter gminsteps=0` for their operating point (the slicers' latches; see that module).
.subckt fe_slicer_load in_p in_n ib_de ib_do ib_ee ib_eo vdd vss
Vck ck_s vss 0
Rck ck_s ck 100
Cw_ck ck vss 3f
Vcal cal_s vss 0
Rcal cal_s cal 1k
Cw_cal cal vss 2f
Vthi thi_s vss {vdd}
Rthi thi_s thi 1k
Vtlo tlo_s vss 0
Rtlo tlo_s tlo 1k
Xs_de in_p in_n ck cal tlo tlo tlo tlo tlo thi vss vss vss vss vss vss vdd q_de qn_de ib_de vdd vss slicer
Xs_do in_p in_n ck cal tlo tlo tlo tlo tlo thi vss vss vss vss vss vss vdd q_do qn_do ib_do vdd vss slicer
Xs_ee in_p in_n ck cal tlo tlo tlo tlo tlo thi vss vss vss vss vss vss vdd q_ee qn_ee ib_ee vdd vss slicer
Xs_eo in_p in_n ck cal tlo tlo tlo tlo tlo thi vss vss vss vss vss vss vdd q_eo qn_eo ib_eo vdd vss slicer
Cw_q_de q_de vss 0.5f
Cw_q_do q_do vss 0.5f
Cw_q_ee q_ee vss 0.5f
Cw_q_eo q_eo vss 0.5f
Cw_qn_de qn_de vss 0.2f
Cw_qn_do qn_do vss 0.2f
Cw_qn_ee qn_ee vss 0.2f
Cw_qn_eo qn_eo vss 0.2f
.ends fe_slicer_load

.subckt fe_fixture pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 vdd vdd_bg vss
Iref vss iref 20u
Rref_src iref vss 1meg
Xbias iref ib_ls ib_eq1 ib_eq2 ib_sde ib_sdo ib_see ib_seo ib_sdf ib_pid ib_pie vdd_bg vss bias_gen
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
* the interpolator bias lines end in 4-fin diode NMOS (stand-ins of the diodes the interpolators
* terminate them in), and so does dfe_bias's leg ib_sdf; the slicers end their own legs
Nd_pid ib_pid ib_pid vss vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nd_pie ib_pie ib_pie vss vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nd_sdf ib_sdf ib_sdf vss vss nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
* the front end's offset trim at its zero-trim code 32 (tfe_5 high)
Vtflo tflo vss 0
Xfe pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 tflo tflo tflo tflo tflo vdd
+ ib_ls ib_eq1 ib_eq2 vdd vss rx_frontend
Cw_slc_p slc_p vss {1.5f*wsens}
Cw_slc_n slc_n vss {1.5f*wsens}
Xld slc_p slc_n ib_sde ib_sdo ib_see ib_seo vdd vss fe_slicer_load
.ends fe_fixture
