* lvl_shift: the level shifter after the termination, a resistor-loaded NMOS differential pair
* that sets its own output common mode whatever the pads' common mode, and gives the front end's
* low-frequency gain (set below 1 here: the pads carry up to 600 mVppd on long runs, and the gain
* that the equaliser stages add at 8 GHz must not clip the later stages).
*
* Noise scaling (the present sizes): this cell is the unit design described below, scaled in
* impedance by 8 for device noise: every transistor carries m=8 (the tails 8 x 34 fins, the pair
* 8 x 20 fins, the bias diode 8 x 8 fins on eight times the unit design's bias current, bias_gen's
* Npls), Rl 250 Ohm, Rda 450 Ohm, Rdb 594 Ohm, Cdb 1.26 pF. Each device runs at the unit design's
* current density (tails 8 x 84.5 uA = 676 uA a side at tt, mirrored 4.25:1 from the diode's
* 8 x 20.4 uA), so every dc level, vdsat and gain is the unit design's;
* every noise current grows by 8 in power and every impedance falls by 8, so the noise voltage
* that the stage leaves at its outputs falls by 8 in power. The fixed capacitance on the outputs
* (the wires, stage 1's input, which is scaled by 4 only) is made up to 8 times by
* Cbw_ls_p, Cbw_ls_n in levels/rx_frontend.sp, so the node's time constant, and the front end's
* peaking and pulse, stay the unit design's (ctle peaking at tt 9.10 / 10.92 / 14.24 / 19.04 dB
* at codes 0..3 against 8.9 / 10.8 / 14.1 / 19.0; bench ctle standalone,
* benches/ctle.py --corner tt, commit 3c00939). Why: the front end's output noise at the slicer input was 11.8 / 10.0 / 12.2 mV rms
* at tt / ss / ff (model.noise_frontend_mv_rms), two thirds of it this stage's (its split tails,
* whose noise a degenerated pair passes to the loads, its 2 kOhm loads, its degeneration),
* against the 6 mV (front end and slicer in power) that the margin at an estimated 1e-12 was
* given. The lane's energy (0.077 pJ/b against 1.0) had room for the current; a quieter topology
* (less degeneration, so that the tails' noise stays common mode) was weighed and not taken: the
* degeneration is what keeps the stage linear at full swing, on which the link model's
* superposition rests (docs/notes/frontend-noise.md).
* Noise shares now (ngspice .noise, each device's integrated output noise from 15.9 kHz to
* 1 THz, lane load, trim code 32, benches/design/frontend_noise_shares.py, commit 3c00939; schematic): this stage
* 52.4 % at tt (code 1; its tails 21.8 %, its loads 21.2 %, its degeneration 7.7 %), 39.5 % at ss
* (code 1), 57.0 % at ff (code 2); stage 1 30.9 / 32.0 / 29.7 %, stage 2 10.9 / 24.4 / 6.6 %, the
* trim 5.3 / 3.7 / 6.2 %. Before the scaling (commit a92e10c, tt, code 1): this stage 64.1 %,
* stage 1 20.1 %, the trim 8.3 %, stage 2 7.3 %. The figures for the unit design below (sizes,
* operating points, the shelf's sizing runs) hold for this cell divided by 8, except where a
* figure is given for the present sizes.
* Power: 1.35 mA in the tails and 0.20 mA in the trim from vdd at tt (0.19 mA before).
* Headroom at the transmitter's full swing (bench ctle's dc sweep, +-600 mV open circuit behind
* 50 Ohm a side, +-321 mV at the pads at ss, boost code 1): at ss the tails fall 50 mV below
* vdsat and the pair 78 mV below it at the sweep's ends (75 and 95 mV above it at rest); least
* margins of tails / pair at tt 0 / -56 mV, at ff +46 / -50 mV (at rest 124 / 115 and 162 / 111
* mV). The scaling moved none of them. Kept as a stated compression:
* docs/notes/frontend-headroom-full-swing.md.
*
* Topology: Nbias (nmos_lvt, l=80n, 8 fins) ends the bias line ib in a diode; Ntail_p, Ntail_n
* (l=80n, 34 fins each) mirror it 4.25:1 into one tail a side (84.5 uA each at tt from ib =
* 20.4 uA; in this cell, eight units of each, 163 uA in the diode).
* Bias node ib (the tails' and the trim's gates, cells/fe_trim.sp): with the diode and its current
* scaled by 8 with the tails, its conductance is eight times the unit design's and the node's pole
* 1.49 / 1.35 / 1.55 GHz at tt / ss / ff (time constant 1.7 UI at tt; bench ctle's
* bias_ls_pole_ghz, an ac probe into the node, boost code 0, schematic), against 0.203 / 0.185 /
* 0.208 GHz (12.6 UI at tt: 240 fF on 3.26 kOhm) with the unscaled 8-fin diode on 20 uA, whose
* pole was a full-swing step's memory over about 12 UI. Nin_p, Nin_n (nmos_slvt, 20 fins, about 4 uA a fin, gm 1.28 mS at tt) with Rl_p, Rl_n
* = 2 kOhm to vdd. The front end's offset trim (cells/fe_trim.sp) sinks its 64 units from these
* loads, half from each at the zero-trim code (12.5 uA a side at tt), from this cell's ib net.
* Tails and diode, why l=80n and 34 fins: the split tails' threshold difference is a current
* difference in the loads, the largest part of the front end's output offset
* (docs/notes/frontend-offset.md: 20 fins at l=20n left 65 mV of the 87 mV sigma at the slicer
* input from this stage). Four times the length and twice the fins (8 for the diode) leave gm/Id
* about where it was (14.4 against 14.1 /V, operating points of the two forms at tt, 20 uA into
* the diode), and cut each tail's threshold sigma from 6.7 mV to 2.6 mV; each tail's drain puts
* 2.27 fF on its source node against 1.31 fF (benches/design/frontend_tailcap.sp, tt, 1 GHz), and
* the bias node ib holds 153 fF with the trim's units (cells/fe_trim.sp). Tails 34 fins rather
* than 40 (85 rather than 100 uA) because the trim's 12.5 uA a side now flows in the loads too:
* the output common mode stays at 0.51 V.
* Between the two sources, in series: Rda_p 3.6 kOhm, Rdb 4.75 kOhm with Cdb 158 fF across it,
* Rda_n 3.6 kOhm (no dc current flows in them, so the sources sit at the same dc level and they
* change no operating point). Each half of it is in parallel with its tail's output resistance,
* which the longer tails raised from about 28 kOhm to 43 kOhm (from the stage's DC gain at code
* 3, frontend_op.sp's transfer at 50 mV: 0.331 with the first tails, 0.309 with the long ones on
* the first cut's Rda 4.05 kOhm, Rdb 5 kOhm, Cdb 150 fF, 0.330 with these); the resistors were
* scaled back for it, Rdb Cdb kept at 0.75 ns and Rda + Rdb / 2 at 5.975 kOhm for the low-frequency
* gain. Rda 3.8 kOhm with Rdb 4.35 kOhm, Cdb 172 fF, the first try, held that gain but left the
* pulse's main cursor 3.5 % low, a loss at high frequency (where the trim's capacitance on these
* outputs and the pair's 7 % lower gm at 85 uA act; the two not run apart); 3.6 kOhm takes it
* back. Above about 1 GHz Cdb shorts Rdb
* and the pair sees 7.2 kOhm, at low frequency 12 kOhm (each with the tails' output resistance
* across its halves). The full-swing pulse at tt (kascaderx/pulse.py responses, lane load;
* peak-distortion eye over cursors -2 .. +20 at the best phase; schematic): before the trim and
* the long tails (the cells of commit 049afa2) / Rda 3.8 kOhm (the cells of commit 6984236, which
* brought the first two columns) / these values (commit a01a4e6, which brought the third), code
* 1: eye 269.3 / 257.4 / 272.6 mV, main cursor 323.4 / 312.2 / 323.7 mV, settled swing 397.7 /
* 392.2 / 391.2 mV; code 2: eye 247.3 / 242.0 / 250.2 mV, main cursor 281.3 / 275.4 / 285.5 mV
* (the long tails on the first cut's resistors: 249.0 and 235.2 mV, run not recorded); the runs'
* exact commands not recorded. So the stage is a
* low-frequency shelf, zero 1 / (2 pi Rdb Cdb) = 0.21 GHz, pole 0.33 GHz at tt (calculated for
* the first cut): it
* takes off the pulse the slowly decaying part of its tail that the two 2 GHz equaliser zeros
* leave (the channel's skin-effect tail, about 2 to 30 UI after the main cursor). That tail is
* what the peak-distortion worst case sums at the closing sign and a PRBS7 run does not set.
* Sizing (pulse runs of kascaderx/pulse.py with the lane's slicers, boost code 2, tt, link model's
* worst case at the data's centre against its PRBS7 eye over the lane's bits, schematic inputs):
*   no Rdb: 183 / 244 mV (25 % apart), cursors beyond PRBS7's seven-bit reach 47 mV;
*   Rdb 2.2 kOhm, Cdb 320 fF: 223 / 264 mV (16 %), 26 mV;
*   Rdb 4 kOhm, Cdb 180 fF: 242 / 271 mV (11 %), 13 mV;
*   Rdb 5 kOhm, Cdb 100 fF: 230 / 252 mV (9 %), 11 mV (Rdb Cdb too short);
*   Rdb 5 kOhm, Cdb 150 fF: 248 / 272 mV (9 %), 7 mV: the values taken then;
*   Rdb 6 kOhm, Cdb 120 fF: 244 / 263 mV (7 %), 3 mV, the PRBS7 eye already falling
*   (these with the first tails, l=20n, and Rda 4.05 kOhm: see above for the values now).
* With the values taken, ss and ff (Rdb Cdb moves by 0.72x to 1.32x over rfac and cfac): 212 / 228
* mV (7 %) and 223 / 238 mV (6 %). The settled swing at the slicer input falls 2.0 dB (379 to 302 mV
* at tt, code 2: the later stages compress less). The front end's gain from the pads at DC falls
* 2.8 dB (code 3, tt: -9.1 dB), so its 8 GHz peaking over DC rises as much: code 3 19.0 / 18.4 /
* 17.2 dB at tt / ss / ff (kascaderx/frontend_meas.py peaking, lane load); with the boost switch's
* gate on its code bit instead of its inverse (code 3 boosting as code 1), 11.3 dB at ss.
* At 600 mVppd of dc input the gain is below its small-signal gain (0.7 dB at tt, 0.9 dB at ff,
* first cut without Rdb).
* Output common mode: vdd - (I_tail + I_trim / 2) x Rl = 0.506 V at tt (0.480 V at ss, 0.524 V
* at ff; benches/design/frontend_op.sp, trim code 32; 0.501 / 0.479 / 0.515 V before the trim). ib comes from
* bias_gen's resistor-referenced source, I ~ (vdd - Vsg) / R, so I_tail x Rl scales with
* vdd - Vsg and not with rfac: that is what holds the common mode over corners.
* Input common mode from rx_term (0.55 V at tt); the output common mode moves 0.10 V for each 1 V
* of input common mode (sweep 0.35 V to 0.70 V, frontend_op.sp at tt, ss and ff).
* Saturation at ss, 0.665 V: tails 75 mV and pair 95 mV above vdsat (frontend_op.sp; 120 and
* 99 mV with the tails at l=20n).
* Current at tt: 2 x 84.5 uA in the tails and 25 uA in the trim from vdd through the loads (plus
* the 20 uA of ib, drawn through bias_gen).
* Left for later: a small capacitor across Rda_p and Rda_n to lift the stage's own roll-off at
* 8 GHz.
.subckt lvl_shift in_p in_n out_p out_n ib vdd vss
Nbias ib ib vss vss nmos_lvt l=80n nfin=8 m=8 aseo=5.832e-15 adeo=5.832e-15 pseo=4.86e-07 pdeo=4.86e-07
Ntail_p sp ib vss vss nmos_lvt l=80n nfin=34 m=8 aseo=2.479e-14 adeo=2.479e-14 pseo=1.89e-06 pdeo=1.89e-06
Ntail_n sn ib vss vss nmos_lvt l=80n nfin=34 m=8 aseo=2.479e-14 adeo=2.479e-14 pseo=1.89e-06 pdeo=1.89e-06
Nin_p out_n in_p sp vss nmos_slvt l=20n nfin=20 m=8 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Nin_n out_p in_n sn vss nmos_slvt l=20n nfin=20 m=8 aseo=1.458e-14 adeo=1.458e-14 pseo=1.134e-06 pdeo=1.134e-06
Rl_p vdd out_p {250*rfac}
Rl_n vdd out_n {250*rfac}
Rda_p sp xd_p {450*rfac}
Rdb xd_p xd_n {593.75*rfac}
Cdb xd_p xd_n {1264f*cfac}
Rda_n xd_n sn {450*rfac}
Cw_in_p in_p vss 0.15f
Cw_in_n in_n vss 0.15f
Cw_out_p out_p vss 0.15f
Cw_out_n out_n vss 0.15f
Cw_ib ib vss 0.15f
Cw_sp sp vss 0.15f
Cw_sn sn vss 0.15f
Cw_xd_p xd_p vss 0.15f
Cw_xd_n xd_n vss 0.15f
.ends lvl_shift
