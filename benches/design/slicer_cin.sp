* slicer_cin: small-signal input capacitance of one slicer input, with the clock held low
* (precharge) and high (after the decision) (design deck).
*
* Corner block: tt below. ss: 7nm_SS.pm, .temp 100, vdd=0.665, rfac=cfac=1.15.
* ff: 7nm_FF.pm, .temp 0, vdd=0.735, rfac=cfac=0.85.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rfac=1 cfac=1 wsens=1
*
* Set-up: in_p driven by an ideal source (0.5 V, ac 1), in_n held at 0.49 V so that with the clock
* high the comparator has decided (q_p low) rather than sitting at its balanced point; code 32, cal
* low, 10 uA into ib, demultiplexer input loads on the outputs. The figure includes the slicer's input
* wire (0.15 fF times wsens), the input transistor and the calibration switch. ac at 1 GHz and 8 GHz.
*
* A second slicer, with cal high, is fed +10 mV differential through 1 kOhm a side: the differential
* voltage left across its inputs gives the on-resistance of its calibration switch (operating point,
* clock low).
*
* Printed: cin_ck_low_ff, cin_ck_high_ff (at 1 GHz), cin_ck_low_8g_ff, cin_ck_high_8g_ff,
* cal_left_fraction (input difference with cal high over the 10 mV applied) and cal_ron_kohm.

.include ../../cells/slicer.sp
Vdds vdds 0 {vdd}
Vddb vddb 0 {vdd}
Vck ck 0 0
Vip in_p 0 dc 0.5 ac 1
Vin in_n 0 0.49
Iib vddb ib 10u
Rib vddb ib 1meg
Vcal cal 0 0
Vt0 t_0 0 0
Vt1 t_1 0 0
Vt2 t_2 0 0
Vt3 t_3 0 0
Vt4 t_4 0 0
Vt5 t_5 0 {vdd}
Xs in_p in_n ck cal t_0 t_1 t_2 t_3 t_4 t_5 0 0 0 0 0 0 vdds q_p q_n ib vdds 0 slicer
Nlpn lp q_p 0 0 nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nlpp lp q_p vddb vddb pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nlnn ln q_n 0 0 nmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Nlnp ln q_n vddb vddb pmos_lvt l=20n nfin=2 aseo=1.458e-15 adeo=1.458e-15 pseo=1.62e-07 pdeo=1.62e-07
Clp lp 0 0.15f
Cln ln 0 0.15f
Cwqp q_p 0 0.5f
Cwqn q_n 0 0.5f

* second slicer: calibration switch on, source of 1 kOhm a side
Vs2p s2p 0 0.505
Vs2n s2n 0 0.495
Rs2p s2p in2_p 1k
Rs2n s2n in2_n 1k
Vcal2 cal2 0 {vdd}
Xs2 in2_p in2_n ck cal2 t_0 t_1 t_2 t_3 t_4 t_5 0 0 0 0 0 0 vdds q2_p q2_n ib vdds 0 slicer
Cq2p q2_p 0 0.5f
Cq2n q2_n 0 0.5f

.control
set noaskquit
op
let vsup = v(vdds)
set vs = "$&vsup"
let cal_left_fraction = (v(in2_p) - v(in2_n))/0.01
let cal_ron_kohm = 2*cal_left_fraction/(1 - cal_left_fraction)
set cf1 = "$&cal_left_fraction"
set cr1 = "$&cal_ron_kohm"
ac lin 8 1e9 8e9
let cin = imag(-i(vip))/(2*pi*frequency)*1e15
let cin_ck_low_ff = cin[0]
let cin_ck_low_8g_ff = cin[7]
set cl1 = "$&cin_ck_low_ff"
set cl8 = "$&cin_ck_low_8g_ff"
alter vck dc = $vs
ac lin 8 1e9 8e9
let cin = imag(-i(vip))/(2*pi*frequency)*1e15
let cin_ck_high_ff = cin[0]
let cin_ck_high_8g_ff = cin[7]
echo
echo "cin_ck_low_ff = $cl1"
echo "cin_ck_low_8g_ff = $cl8"
echo "cin_ck_high_ff = $&cin_ck_high_ff"
echo "cin_ck_high_8g_ff = $&cin_ck_high_8g_ff"
echo "cal_left_fraction = $cf1"
echo "cal_ron_kohm = $cr1"
.endc
.end
