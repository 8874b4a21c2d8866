* kascaderx: a switch across the pads, weighed for the front end's offset calibration and not
* taken (cells/fe_trim.sp, "Input condition"). Both ends of each switch at the pads' common mode
* (0.55 V at tt from rx_term), 1 mV across it. Printed: on-resistance of 32 fins of nmos_lvt (gate
* at vdd), of 32 + 32 fins as a transmission gate, of 1024 fins of pmos_lvt (gate at 0), and that
* PMOS's capacitance looking into one end at 1 GHz, on and off (gate at vdd), the other end held.
*   ngspice -b benches/design/frontend_corner_tt.sp benches/design/frontend_padswitch.sp
Vdd vdd 0 {vdd}
Vcm a 0 0.55
Vd b a dc 1m
Nn1 a vdd b 0 nmos_lvt l=20n nfin=32 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Vcm2 a2 0 0.55
Vd2 b2 a2 dc 1m
Nn2 a2 vdd b2 0 nmos_lvt l=20n nfin=32 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Np2 a2 0 b2 vdd pmos_lvt l=20n nfin=32 aseo=2.333e-14 adeo=2.333e-14 pseo=1.782e-06 pdeo=1.782e-06
Vc a3 0 dc 0.55 ac 1
Vd3 b3 0 dc 0.55
Vg3 g3 0 0
Np3 a3 g3 b3 vdd pmos_lvt l=20n nfin=1024 aseo=7.465e-13 adeo=7.465e-13 pseo=5.535e-05 pdeo=5.535e-05
.control
set noaskquit
op
let r_nmos32 = 1m/(-i(vd))
let r_tg32 = 1m/(-i(vd2))
print r_nmos32 r_tg32
ac lin 1 1e9 1e9
let r_pmos1024 = 1/real(-i(vc))
let c_pmos1024_on_ff = imag(-i(vc))/(2*pi*1e9)*1e15
print r_pmos1024 c_pmos1024_on_ff
alter vg3 dc = 0.7
ac lin 1 1e9 1e9
let c_pmos1024_off_ff = imag(-i(vc))/(2*pi*1e9)*1e15
print c_pmos1024_off_ff
.endc
.end
