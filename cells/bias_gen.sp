* bias_gen: every bias current of kascaderx, each sourced by a PMOS mirror output into its block's
* ib pin, where the block ends it in a diode NMOS to vss.
*
* Two references:
*  1. The bench's 20 uA into iref (1 MOhm across the bench's source): Nref, a diode nmos_lvt
*     (l=80n, 16 fins); Nmir (the same) mirrors it 1:1 into the PMOS diode Npdio (pmos_lvt, l=80n,
*     12 fins), whose gate pg drives branch 3's Npsub; Nmii (the same as Nmir) mirrors it 1:1
*     into a second PMOS diode Npdii (pmos_lvt, l=80n, 48 fins), whose gate pgi drives Nppid and
*     Nppie (the same as Npdii; about 20 uA each into ib_pid, ib_pie, the two interpolator
*     slices). Why a diode of their own at 48 fins: the slices' bias diodes hold ib_pid and
*     ib_pie at 0.43 V at ss, so the mirrors have 0.22 V across them there; at 12 fins (on pg)
*     their vdsat was 0.243 V, 11 mV out of saturation at ss (a 7 % current loss) and 42 mV in it
*     at ss and 0 C. At 48 fins the current density is a quarter and vdsat 0.159 V at ss: 62.9 mV
*     of margin, the least over tt, ss and ff at their own temperatures and at 0 and 100 C
*     (benches/design/bias_sat.py; docs/notes/bias-gen-pi-mirror-saturation.md). pg stays on its
*     12-fin diode, so Npsub's current and the slicers' bias do not move. Why l=80n: these mirrors set each slice's current, and
*     a slice's phase follows its current (about 0.05 ps a %). At l=20n and 4 fins (the first cut)
*     their 15 mV of threshold sigma a device moved a slice's current by 15 to 20 % a sigma, and
*     the difference between Nppid and Nppie is a constant phase offset between the data and edge
*     slices, which a die's light run folds into steps at codes 15->16, 31->32, 47->48 and 63->0
*     (docs/notes/pi-mismatch-sizing.md, third attempt, where the figures are).
*     At l=80n the sigma is 3.75 mV (16 fins), 4.33 mV (12 fins) and 2.17 mV (48 fins). Why 12 fins and not 16 for
*     the PMOS: pg also drives branch 3's Npsub (l=20n), and at 16 fins (the first cut's W/L) the
*     longer diode's Vsg fell by 18 mV at tt, so Npsub lost 19 % of its 5.2 uA and the slicers'
*     current would have moved by about 4 %; at 12 fins pg is within 3.1 mV of the first cut's at tt,
*     ss and ff and ib_slc's diode current within 0.6 %. Nref and Nmir (NMOS, not on pg) keep the
*     same W/L as before at four times the length.
*  3. For the slicers (ib_slc, the net the four slicers share), a current that follows the slicer's
*     input-pair gain, so that the trim step (trim current over the pair's transconductance) moves
*     less over corners. Two parts meet at the PMOS diode Nsprd (3 fins), mirrored 2:1 by Npslc
*     (6 fins) into ib_slc: Nsrep, an nmos_slvt of the input pair's flavour (l=63n, nfin=1; longer
*     than the pair so that its own mismatch is smaller) with its gate at vdd, sinks a replica
*     current from the node pr, and Npsub (pmos_lvt, 1 fin on branch 1's pg, a quarter of the
*     bench's exact 20 uA) sources into the same node, so the diode carries the replica current
*     less that share: 26.8 - 5.2 = 21.6 uA at tt, 18.7 - 5.0 = 13.7 uA at ss, 37.3 - 5.4 =
*     31.9 uA at ff (operating point into four slicer diodes; ib_slc 44.1 / 28.4 / 65.4 uA).
*     Why: the step is the unit current over the pair's transconductance, whose inverse rises by
*     64 % from tt to ss and falls by 29 % to ff. The first form of this branch (a replica alone,
*     l=80n, gate at 0.718 x vdd from a divider) left the step's mean over the sweep 7.0 % (ss) and
*     8.2 % (ff) above tt. With the gate at vdd the replica alone would leave ss about 12 % and ff
*     about 1 % above tt (from the operating points); taking a fixed current away lowers the
*     step at ss, where the replica current is smallest, more than at ff, and this share and
*     length leave ss 4.7 % and ff 5.3 % above tt, measured. A share of branch 2's
*     resistor-referenced current instead did a little better at the three corners (3.8 / 4.3 %)
*     but rested on rfac moving with the devices: with ff devices and rfac 1.15 the step grew
*     7.7 % and passed 1.5 mV. Here no resistor sets ib_slc (design note "Slicer: trim step over
*     corners", where the attempts and figures are). Static current at tt: 26.8 uA in Nsprd and
*     Npsub. Npsub's gate only loads pg; branch 1's currents do not change.
*  2. For the front end (ib_ls, ib_eq1, ib_eq2), a resistor-referenced current: the PMOS diode Npfe
*     (pmos_lvt, l=80n, 20 fins) into Rref = 18.2 kOhm to vss, I = (vdd - Vsg) / Rref = 20.4 uA at
*     tt (17.1 uA at ss, 25.8 uA at ff, measured at lvl_shift's diode in bench ctle's deck),
*     mirrored 1:1 by Npeq1 and Npeq2 (the same size) and 8:1 by Npls (eight units of the same
*     size: lvl_shift's bias diode is scaled by 8 with its tails, so that the bias node ib_ls,
*     which the tails' and the trim's gates load, has its pole at 1.49 GHz at tt rather than
*     0.203 GHz; bench ctle's bias_ls_pole_ghz, docs/notes/frontend-bias-pole.md). Why l=80n and 20 fins (5 fins at
*     l=20n and Rref = 17.5 kOhm in the first cut): a threshold difference between Npfe and one
*     mirror moves that block's whole current, its output common mode and its gain, and the front
*     end's offset trim (cells/fe_trim.sp) steps in proportion to ib_ls: with 13.4 mV of threshold
*     sigma a device, one die of the 20-sample run (die 14, Npfe drawn 2.4 sigma) carried 28 % more
*     current in the equaliser tails at ff and trim steps of 13.8 mV against 6.9 mV (bench ctle's
*     mismatch run, draws on bias_gen alone), beyond the 10 mV that the trim must leave. At l=80n
*     and 20 fins the sigma is 3.4 mV; Rref went from 17.5 to 18.2 kOhm to keep the current (the
*     longer diode's Vsg is lower). Saturation margin of the mirror outputs at ss: 113 mV
*     (frontend_op.sp; 113.5 mV for Npls, Npeq1 and Npeq2 in benches/design/bias_sat.py ss on
*     commit afb50ba, schematic). Why not the bench's reference: the
*     front-end stages are resistor loaded, and their output common mode is vdd - I x Rl. With a
*     fixed I, the slow corner (vdd -5 %, Rl +15 %) and the fast one (vdd +5 %, Rl -15 %) cannot both
*     stay in the 0.45 V to 0.55 V that the slicers need: an I x Rl drop of D gives 0.665 - 1.15 D at
*     ss and 0.735 - 0.85 D at ff, which asks for D <= 0.187 V and D >= 0.218 V at once. With
*     I ~ (vdd - Vsg) / Rref, I x Rl is a ratio of resistors times vdd - Vsg, and the equaliser output
*     common mode stays at 0.48 V (ss) to 0.52 V (ff). The stages' gm x Rl, and so their gain and
*     boost, then hardly move with rfac either.
* Measured on the first cut (benches/design/frontend_op.sp, commit 448d294, schematic: the front
* end loaded as in the lane, the slicer and interpolator lines ended in stand-in diodes, before
* the slicer branch 3 was added): ib_pid and ib_pie 19.7 uA at tt; 18.8 uA at ss; 20.9 uA at ff;
* saturation margins at ss (|vds| - |vdsat|) 101 mV or more in that deck. Its stand-in diodes are
* not the slices' own: on those, the interpolator mirrors on pg (l=80n, 12 fins, circuit of commit
* e186332) were 11 mV out of saturation at ss (above). The cell as it is: 62.9 mV or more at tt,
* ss and ff at their own temperatures and at the temperature ends (tt at 0 and 100 C, ss at 0 C,
* ff at 100 C), Nppid the least at ss (benches/design/bias_sat.py CORNER [TEMP_C], each device
* read on the blocks' own diodes, commit fdc1ed6, schematic; design note "bias_gen: the
* interpolator mirrors out of saturation at ss"; the seven runs repeated on commit afb50ba give
* the same least margins, 165.0 / 62.9 / 242.9 mV at tt / ss / ff).
* With branch 1 at l=80n (operating point of pi_meas's light deck, code 0, the slices' own bias
* diodes on ib_pid and ib_pie): Nppid and Nppie 20.0 / 18.8 / 20.8 uA at tt / ss / ff on pg's
* 12-fin diode, 20.9 / 20.5 / 21.4 uA on pgi's 48-fin diode (benches/design/bias_sat.py), against
* 19.4 / 17.9 / 20.8 uA with the l=20n mirrors in the same deck; Npsub 5.34 / 5.02 / 5.64 uA
* (5.17 / 4.95 / 5.41), Nsprd 21.5 / 13.7 / 31.7 uA (21.6 / 13.7 / 31.9); the front-end branch
* unchanged (Npls 20.45 / 17.20 / 25.91 uA).
* Current from vdd at tt: about 378 uA (the sum of the branch currents that
* benches/design/bias_sat.py prints at tt), of which 86 uA leaves on ib_slc, ib_pid, ib_pie and
* 204 uA on ib_ls, ib_eq1, ib_eq2 (the bench's 20 uA into iref comes from the bench).
* Left for later: the 1:1 mirrors' currents still follow their drain voltage (vds mismatch between
* the diodes and the outputs, with the channel's output conductance): Nppid carries 20.5 / 20.9 /
* 21.4 uA at ss / tt / ff for the bench's 20 uA; cascoded or vds-matched outputs if a block needs
* its current closer.
.subckt bias_gen iref ib_ls ib_eq1 ib_eq2 ib_slc ib_pid ib_pie vdd vss
Nref iref iref vss vss nmos_lvt l=80n nfin=16 aseo=1.1664e-14 adeo=1.1664e-14 pseo=9.18e-07 pdeo=9.18e-07
Nmir pg iref vss vss nmos_lvt l=80n nfin=16 aseo=1.1664e-14 adeo=1.1664e-14 pseo=9.18e-07 pdeo=9.18e-07
Npdio pg pg vdd vdd pmos_lvt l=80n nfin=12 aseo=8.748e-15 adeo=8.748e-15 pseo=7.02e-07 pdeo=7.02e-07
Nsrep pr vdd vss vss nmos_slvt l=63n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Npsub pr pg vdd vdd pmos_lvt l=20n nfin=1 aseo=7.29e-16 adeo=7.29e-16 pseo=1.08e-07 pdeo=1.08e-07
Nsprd pr pr vdd vdd pmos_lvt l=20n nfin=3 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Npslc ib_slc pr vdd vdd pmos_lvt l=20n nfin=3 m=2 aseo=2.187e-15 adeo=2.187e-15 pseo=2.16e-07 pdeo=2.16e-07
Nmii pgi iref vss vss nmos_lvt l=80n nfin=16 aseo=1.1664e-14 adeo=1.1664e-14 pseo=9.18e-07 pdeo=9.18e-07
Npdii pgi pgi vdd vdd pmos_lvt l=80n nfin=48 aseo=3.499e-14 adeo=3.499e-14 pseo=2.646e-06 pdeo=2.646e-06
Nppid ib_pid pgi vdd vdd pmos_lvt l=80n nfin=48 aseo=3.499e-14 adeo=3.499e-14 pseo=2.646e-06 pdeo=2.646e-06
Nppie ib_pie pgi vdd vdd pmos_lvt l=80n nfin=48 aseo=3.499e-14 adeo=3.499e-14 pseo=2.646e-06 pdeo=2.646e-06
Npfe pf pf vdd vdd pmos_lvt l=80n nfin=20 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Rref pf vss {18200*rfac}
Npls ib_ls pf vdd vdd pmos_lvt l=80n nfin=20 m=8 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Npeq1 ib_eq1 pf vdd vdd pmos_lvt l=80n nfin=20 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Npeq2 ib_eq2 pf vdd vdd pmos_lvt l=80n nfin=20 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Cw_iref iref vss 0.15f
Cw_pg pg vss 0.15f
Cw_pgi pgi vss 0.15f
Cw_pf pf vss 0.15f
Cw_ib_ls ib_ls vss 0.15f
Cw_ib_eq1 ib_eq1 vss 0.15f
Cw_ib_eq2 ib_eq2 vss 0.15f
Cw_ib_slc ib_slc vss 0.15f
Cw_pr pr vss 0.15f
Cw_ib_pid ib_pid vss 0.15f
Cw_ib_pie ib_pie vss 0.15f
.ends bias_gen
