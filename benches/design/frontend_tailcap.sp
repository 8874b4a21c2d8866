* kascaderx front end: the capacitance that the long tails (l=80n) and the offset trim add, device
* by device, against the first cut's tails (l=20n). Each device alone, its gate at the bias it has
* in the front end (a diode of its own block's kind on 20 uA), its drain held at the voltage of
* its node at tt (level shifter's sources 0.25 V, equaliser stages' 0.20 V); printed, at 1 GHz:
* the capacitance looking into the drain (fF, the node the tail shares with its pair and
* degeneration), and the capacitance looking into lvl_shift's bias node ib (fF): now, its diode,
* its two tails and the trim's units (outputs at 0.5 V, code 32); in the first cut, its diode and
* two tails at l=20n.
*   ngspice -b benches/design/frontend_corner_tt.sp benches/design/frontend_tailcap.sp
.include ../../cells/fe_trim.sp
Vdd vdd 0 {vdd}
* the first cut: l=20n, diode 4 fins
Ib1 vdd g1 20u
Nd1 g1 g1 0 0 nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
* now: l=80n, diode 8 fins
Ib2 vdd g2 20u
Nd2 g2 g2 0 0 nmos_lvt l=80n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Vls1 dls1 0 dc 0.25 ac 1
Nls1 dls1 g1 0 0 nmos_lvt l=20n nfin=20 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Vls2 dls2 0 dc 0.25 ac 0
Nls2 dls2 g2 0 0 nmos_lvt l=80n nfin=34 aseo=2.479e-14 adeo=2.479e-14 pseo=1.89e-06 pdeo=1.89e-06
Veq1 deq1 0 dc 0.20 ac 0
Neq1 deq1 g1 0 0 nmos_lvt l=20n nfin=16 aseo=1.166e-14 adeo=1.166e-14 pseo=9.18e-07 pdeo=9.18e-07
Veq2 deq2 0 dc 0.20 ac 0
Neq2 deq2 g2 0 0 nmos_lvt l=80n nfin=32 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
* bias node of the level shifter now: its diode and tails, with the trim (outputs at 0.5 V, code 32)
Ib3 vdd g3 dc 20u ac 0
Nd3 g3 g3 0 0 nmos_lvt l=80n nfin=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Nt3p s3 g3 0 0 nmos_lvt l=80n nfin=34 aseo=2.479e-14 adeo=2.479e-14 pseo=1.89e-06 pdeo=1.89e-06
Nt3n s3 g3 0 0 nmos_lvt l=80n nfin=34 aseo=2.479e-14 adeo=2.479e-14 pseo=1.89e-06 pdeo=1.89e-06
Vs3 s3 0 0.25
Vo3 o3 0 0.5
Vt5 t5 0 {vdd}
X3 o3 o3 0 0 0 0 0 t5 g3 vdd 0 fe_trim
* the same node in the first cut: diode 4 fins and two 20-fin tails at l=20n
Ib4 vdd g4 dc 20u ac 0
Nd4 g4 g4 0 0 nmos_lvt l=20n nfin=4 aseo=2.916e-15 adeo=2.916e-15 pseo=2.7e-07 pdeo=2.7e-07
Nt4p s4 g4 0 0 nmos_lvt l=20n nfin=20 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Nt4n s4 g4 0 0 nmos_lvt l=20n nfin=20 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Vs4 s4 0 0.25
.control
set noaskquit
op
ac lin 1 1e9 1e9
let c_ls_tail_20n_ff = imag(-i(vls1))/(2*pi*1e9)*1e15
print c_ls_tail_20n_ff
alter vls1 ac = 0
alter vls2 ac = 1
ac lin 1 1e9 1e9
let c_ls_tail_80n_ff = imag(-i(vls2))/(2*pi*1e9)*1e15
print c_ls_tail_80n_ff
alter vls2 ac = 0
alter veq1 ac = 1
ac lin 1 1e9 1e9
let c_eq_tail_20n_ff = imag(-i(veq1))/(2*pi*1e9)*1e15
print c_eq_tail_20n_ff
alter veq1 ac = 0
alter veq2 ac = 1
ac lin 1 1e9 1e9
let c_eq_tail_80n_ff = imag(-i(veq2))/(2*pi*1e9)*1e15
print c_eq_tail_80n_ff
alter veq2 ac = 0
* the bias nodes: an ac current into each, the capacitance from the node's admittance less the
* diode's conductance (its real part)
alter ib3 ac = 1
ac lin 1 1e9 1e9
let c_ib_ls_now_ff = imag(1/v(g3))/(2*pi*1e9)*1e15
print c_ib_ls_now_ff
alter ib3 ac = 0
alter ib4 ac = 1
ac lin 1 1e9 1e9
let c_ib_ls_first_ff = imag(1/v(g4))/(2*pi*1e9)*1e15
print c_ib_ls_first_ff
.endc
.end
