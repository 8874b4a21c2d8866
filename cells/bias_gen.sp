* bias_gen: every bias current of kascaderx, each sourced by a PMOS mirror output into its block's
* ib pin, where the block ends it in a diode NMOS to vss.
*
* Two references:
*  1. The bench's 20 uA into iref (1 MOhm across the bench's source): Nref, a diode nmos_lvt
*     (l=80n, 16 fins), whose gate iref also drives branch 3's Nsadd; Nmii (the same as Nref)
*     mirrors it 1:1 into a PMOS diode Npdii (pmos_lvt, l=80n, 48 fins), whose gate pgi drives
*     Nppid and Nppie (the same as Npdii; about 20 uA each into ib_pid, ib_pie, the two
*     interpolator slices). Why 48 fins: the slices' bias diodes hold ib_pid and ib_pie at 0.43 V
*     at ss, so the mirrors have 0.22 V across them there; at 12 fins their vdsat was 0.243 V,
*     11 mV out of saturation at ss (a 7 % current loss) and 42 mV in it at ss and 0 C. At 48 fins
*     the current density is a quarter and vdsat 0.159 V at ss: 62.9 mV of margin, the least over
*     tt, ss and ff at their own temperatures and at 0 and 100 C (benches/design/bias_sat.py;
*     docs/notes/bias-gen-pi-mirror-saturation.md). Why l=80n: these mirrors set each slice's
*     current, and a slice's phase follows its current (about 0.05 ps a %). At l=20n and 4 fins
*     (the first cut) their 15 mV of threshold sigma a device moved a slice's current by 15 to
*     20 % a sigma, and the difference between Nppid and Nppie is a constant phase offset between
*     the data and edge slices, which a die's light run folds into steps at codes 15->16,
*     31->32, 47->48 and 63->0 (docs/notes/pi-mismatch-sizing.md, third attempt, where the
*     figures are). At l=80n the sigma is 3.75 mV (16 fins) and 2.17 mV (48 fins).
*  3. For the slicers, a current that follows the slicer's input-pair gain, so that the trim step
*     (trim current over the pair's transconductance) moves less over corners, on one line a
*     slicer: ib_sde, ib_sdo, ib_see, ib_seo (the four first-mode slicers, each its own) and
*     ib_sdf (dfe_bias, which copies it three times for the DFE mode's slicers). Two currents
*     leave the node pr and the PMOS diode Nsprd (l=240n, 16 fins) supplies both: Nsrep, an
*     nmos_slvt of the input pair's flavour (l=200n, 2 fins) with its gate at vdd, a replica of
*     the pair's device, and Nsadd (nmos_lvt l=80n, 4 fins on iref, a quarter of branch 1's
*     Nref: 5 uA of the bench's exact 20 uA). Five legs Npsde .. Npsdf (l=240n, 6 fins each,
*     6/16 of the diode's current) mirror it. Each leg: 10.05 / 6.98 / 14.10 uA at tt / ss / ff;
*     Nsrep 21.98 / 13.82 / 32.55 uA, Nsadd 4.95 / 4.87 / 5.05 uA; the legs 153 / 90 / 208 mV
*     into saturation (operating point, each leg into one slicer bias diode, no mismatch).
*     Why a leg a slicer: the slicer's trim sources take their gates from its ib line, and each
*     evaluation kicks that line; on one line shared by the four (the form before), each slicer's
*     trim took the others' kicks at its own clock phase, so their trims' gains differed by up to
*     14 % and one slicer's threshold moved with the others' inputs (design note "Slicer: the
*     trim's shared bias"). On legs of their own, no slicer's input moves another's threshold.
*     Why these lengths: a current's error is its devices' threshold sigma times gm / Id, and at
*     a fixed current a longer device has less of both; at l=20n (the form before: Nsrep l=63n 1
*     fin, the diode 3 fins and its mirror 6) the branch's draws moved a slicer's current by 18 %
*     a sigma over the 20 dies, and the four diodes on one line split it by their own draws (7 %
*     more); at these lengths bias_gen's part was about 2 % a sigma (operating points of the 20
*     dies' draws, a design run of the lengths with a 1-fin share taken away where Nsadd now
*     adds), and each slicer's diode, on its own leg, no longer takes current from the others.
*     Why a current added and not one taken away: the step is the unit current over the pair's
*     transconductance, whose inverse rises from tt to ss and falls to ff more than the replica's
*     current does; with the slicer's ib decoupled (cells/slicer.sp, Cdec) the replica alone left
*     the step at ss 16 % below tt's and at ff 16 % above (bench slicer's one-slicer deck, codes
*     0, 32 and 63, with the share of the form before taken away), and a fixed current added
*     raises the step most where the replica's current is smallest: with 5 uA the mean steps
*     come to 1.316 / 1.308 / 1.382 mV at tt / ss / ff on that deck (design runs, schematic). The
*     legs' 6 fins (against the diode's 16) and the slicer's 32-unit diode put the largest step
*     under 1.5 mV at every corner. No resistor sets these currents.
*     Static current at tt: 26.9 uA in Nsprd, and the legs' 50 uA.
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
* not the slices' own: on those, the interpolator mirrors of that time (l=80n, 12 fins, circuit of
* commit e186332) were 11 mV out of saturation at ss (above). The cell as it is: 62.9 mV or more at tt,
* ss and ff at their own temperatures and at the temperature ends (tt at 0 and 100 C, ss at 0 C,
* ff at 100 C), Nppid the least at ss (benches/design/bias_sat.py CORNER [TEMP_C], each device
* read on the blocks' own diodes, commit fdc1ed6, schematic; design note "bias_gen: the
* interpolator mirrors out of saturation at ss"; the seven runs repeated on commit afb50ba give
* the same least margins, 165.0 / 62.9 / 242.9 mV at tt / ss / ff).
* With branch 1 at l=80n (operating point of pi_meas's light deck, code 0, the slices' own bias
* diodes on ib_pid and ib_pie): Nppid and Nppie 20.9 / 20.5 / 21.4 uA at tt / ss / ff on pgi's
* 48-fin diode (benches/design/bias_sat.py, the cell before branch 3's legs); the front-end branch
* Npls 20.45 / 17.20 / 25.91 uA.
* Current from vdd at tt: about 378 uA before branch 3's legs (the sum of the branch currents that
* benches/design/bias_sat.py printed at tt, with 86 uA on the slicer line, ib_pid and ib_pie and
* 204 uA on ib_ls, ib_eq1 and ib_eq2); branch 3 now carries 26.9 uA in its diode and 50 uA in its
* five legs, and branch 1's former mirror to pg (20 uA) is gone (the bench's 20 uA into iref
* comes from the bench). Not re-run on this cell: bias_sat.py's margins of the other branches.
* Left for later: the 1:1 mirrors' currents still follow their drain voltage (vds mismatch between
* the diodes and the outputs, with the channel's output conductance): Nppid carries 20.5 / 20.9 /
* 21.4 uA at ss / tt / ff for the bench's 20 uA; cascoded or vds-matched outputs if a block needs
* its current closer.
.subckt bias_gen iref ib_ls ib_eq1 ib_eq2 ib_sde ib_sdo ib_see ib_seo ib_sdf ib_pid ib_pie vdd vss
Nref iref iref vss vss nmos_lvt l=80n nfin=16 aseo=1.1664e-14 adeo=1.1664e-14 pseo=9.18e-07 pdeo=9.18e-07
Nsrep pr vdd vss vss nmos_slvt l=200n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nsadd pr iref vss vss nmos_lvt l=80n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nsprd pr pr vdd vdd pmos_lvt l=240n nfin=16 aseo=1.1664e-14 adeo=1.1664e-14 pseo=9.18e-07 pdeo=9.18e-07
Npsde ib_sde pr vdd vdd pmos_lvt l=240n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Npsdo ib_sdo pr vdd vdd pmos_lvt l=240n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Npsee ib_see pr vdd vdd pmos_lvt l=240n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Npseo ib_seo pr vdd vdd pmos_lvt l=240n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
Npsdf ib_sdf pr vdd vdd pmos_lvt l=240n nfin=6 aseo=4.374e-15 adeo=4.374e-15 pseo=3.78e-07 pdeo=3.78e-07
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
Cw_pgi pgi vss 0.15f
Cw_pf pf vss 0.15f
Cw_ib_ls ib_ls vss 0.15f
Cw_ib_eq1 ib_eq1 vss 0.15f
Cw_ib_eq2 ib_eq2 vss 0.15f
Cw_ib_sde ib_sde vss 0.15f
Cw_ib_sdo ib_sdo vss 0.15f
Cw_ib_see ib_see vss 0.15f
Cw_ib_seo ib_seo vss 0.15f
Cw_ib_sdf ib_sdf vss 0.15f
Cw_pr pr vss 0.15f
Cw_ib_pid ib_pid vss 0.15f
Cw_ib_pie ib_pie vss 0.15f
.ends bias_gen
