* rx_term: the receiver's 50 Ohm termination, one resistor a side to a centre tap ct, and the
* input common mode. The link is AC-coupled (100 nF a side at the transmitter end), so this block
* alone sets the pad common mode.
*
* Topology: Rt_p, Rt_n 50 Ohm from each pad to ct (100 Ohm differential). ct is held at the level
* shifter's input common mode by a divider from vdd, Rcm_t 4.3 kOhm over Rcm_b 15.7 kOhm
* (ct = 0.785 x vdd: 0.550 V at tt, 0.522 V at ss, 0.577 V at ff, calculated from the corners'
* vdd; the divider's ratio does not move with rfac), decoupled by Cdec 1 pF to vss (the
* common-mode pole of the divider's 3.4 kOhm and Cdec is at 47 MHz, calculated; above it a common-mode step on the pads meets 25 Ohm to a quiet ct).
* Why 0.785 x vdd: the level shifter's NMOS pair (nmos_slvt) needs about 0.3 V of vgs and its tail
* about 0.12 V of vds above vdsat (design estimates); with +-150 mV per side at the pads for the worst low-frequency
* run, 0.55 V keeps the tail in saturation on the low swing.
* Current: 35 uA from vdd at tt (24.5 uW; calculated, 0.7 V over 20 kOhm).
* Left for later: the ESD and pad model belong to the bench's channel; a split of Cdec between vdd
* and vss to reject supply noise.
.subckt rx_term pad_p pad_n vdd vss
Rt_p pad_p ct {50*rfac}
Rt_n pad_n ct {50*rfac}
Rcm_t vdd ct {4300*rfac}
Rcm_b ct vss {15700*rfac}
Cdec ct vss {1p*cfac}
Cw_pad_p pad_p vss 0.15f
Cw_pad_n pad_n vss 0.15f
Cw_ct ct vss 0.15f
.ends rx_term
