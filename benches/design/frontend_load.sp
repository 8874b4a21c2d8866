* Front-end design decks: the parts every deck shares (not IP).
*
* fe_fixture: bias_gen on its own supply pin vdd_bg (so a deck can read its current apart), the
* bench's reference current into bias_gen (20 uA into iref with 1 MOhm across it), the bias lines
* with the lane's 3.5 fF wires, the front end, the lane's slicer-input wire (1.5 fF a side times
* wsens, as levels/rx_lane.sp states it) and the slicer load.
*
* Slicer load: until cells/slicer.sp exists, a stand-in of four slicer input pairs: per side four
* nmos_lvt gates of nfin=8 with source and drain tied to vss, plus 4 x 0.3 fF for the slicers'
* input-short switches and kickback.
.subckt fe_slicer_stub in_p in_n vss
Nsl1p vss in_p vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsl2p vss in_p vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsl3p vss in_p vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsl4p vss in_p vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsl1n vss in_n vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsl2n vss in_n vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsl3n vss in_n vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nsl4n vss in_n vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Csk_p in_p vss 1.2f
Csk_n in_n vss 1.2f
.ends fe_slicer_stub

.subckt fe_fixture pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 vdd vdd_bg vss
Iref vss iref 20u
Rref_src iref vss 1meg
Xbias iref ib_ls ib_eq1 ib_eq2 ib_slc ib_pid ib_pie vdd_bg vss bias_gen
Cw_ib_ls  ib_ls  vss 3.5f
Cw_ib_eq1 ib_eq1 vss 3.5f
Cw_ib_eq2 ib_eq2 vss 3.5f
Cw_ib_slc ib_slc vss 3.5f
Cw_ib_pid ib_pid vss 3.5f
Cw_ib_pie ib_pie vss 3.5f
* the slicer and interpolator bias lines end in their blocks' diode NMOS (stand-ins of the
* diodes those blocks terminate them in)
Nd_slc ib_slc ib_slc vss vss nmos_lvt l=20n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nd_pid ib_pid ib_pid vss vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nd_pie ib_pie ib_pie vss vss nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Xfe pad_p pad_n slc_p slc_n b1_0 b1_1 b2_0 b2_1 ib_ls ib_eq1 ib_eq2 vdd vss rx_frontend
Cw_slc_p slc_p vss {1.5f*wsens}
Cw_slc_n slc_n vss {1.5f*wsens}
Xld slc_p slc_n vss fe_slicer_stub
.ends fe_fixture
