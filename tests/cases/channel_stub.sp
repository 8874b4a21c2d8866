* kascaderx test channel: a lossy route with a via stub, 12.5 dB at 8 GHz and a notch near
* 11 GHz (not IP, off chip, the same at every corner)
*
* .subckt channel in_p in_n out_p out_n
*   in_p, in_n   transmitter end (the bench's 50 Ohm per side source drives these)
*   out_p, out_n receiver end, the pads (rx_term's pad_p, pad_n)
*
* What it is: a board route that changes layer through a plated through-hole via 90 ps before
* the receiver, the barrel below the inner layer left as an open stub: the stub's quarter-wave
* resonance puts a notch in S21 above 8 GHz, and the via's impedance step and the stub reflect
* (between the via and the pads, and between the via and the transmitter end). For runs outside
* signoff (--channel tests/cases/channel_stub.sp on benches/model.py, benches/channel.py and
* python -m kascaderx.lane). The same construction as the bench channel
* (benches/fixtures/channel.sp): the two sides uncoupled (100 Ohm differential), lumped RLGC
* ladders with skin-effect and dielectric-loss branches in every section, 100 nF in series
* with each side at its input (AC coupling), 150 fF to ground on each side at its output (pad
* and ESD load). Nothing scales with rfac, cfac or wsens; no LTRA, TXL or CPL: only R, L and
* C elements. Its loss at 8 GHz is below the 15 dB that the sign-off row channel_loss asks of
* the bench channel: it is not a sign-off channel.
*
* Topology (per side), transmitter to receiver:
*   AC coupling -> route, 72 sections (360 ps) -> via through part, 2 sections of 40 Ohm
*   (10 ps) -> node v -> route, 18 sections (90 ps) -> pad load.
*   At v, the stub: 18 Ohm in series, then 4 sections of 70 Ohm (20 ps), open at the far end.
*   One-way delay 460 ps of sections (7.36 UI); measured 475.4 ps = 7.61 UI, so the pulse run's
*   reference window ends 4 UI after the launch (6 for the fixture).
*
* How the elements were sized:
*   Route sections: 50 Ohm and 5 ps at 8 GHz, the fixture's laminate (tan(delta) = 0.045) and
*     the fixture's per-section conductor values times 0.5332 (R_s = 0.5908 Ohm at 8 GHz and
*     R_dc = 0.02666 Ohm a section; 53.17 and 2.399 Ohm over the 90 sections), the factor that
*     puts the whole channel's insertion loss at 12.5 dB at 8 GHz.
*   Skin pairs and dielectric branches as in the fixture (its text gives the method), with the
*     same corner frequencies and fitted ratios: Rk / R_s = 0.2766, 0.2414, 0.7478, 3.693 at
*     fk = 0.25, 1.5, 8 and 50 GHz, Lk = Rk / (2 pi fk); (1/Rgk) / G(8 GHz) = 0.06098, 0.2718,
*     1.736, 15.21 at gk = 0.3, 2, 12 and 80 GHz, Cgk = 1 / (2 pi gk Rgk), G = 2 pi f C tan(delta)
*     with C the section's. L_ext (Lx) and C_inf (Cx) set each section's impedance and delay at
*     8 GHz with the pairs' inductance and the branches' capacitance there. The via and stub
*     sections are sized the same way, with the route's conductor values a section, at 40 Ohm
*     (a barrel's lower, capacitive impedance: the impedance step) and at 70 Ohm.
*   The stub's length: 4 lumped sections of 5 ps resonate (quarter wave, lowest |Z| of the open
*     stub: 4.3 Ohm) at 11.1 GHz, where a 20 ps line would at 12.5 GHz (an N-section ladder's
*     first resonance is 2 sin(pi / (4N + 2)) / (2 pi 5 ps)).
*   Its 70 Ohm (high for a via stub) narrows the notch: a 35 Ohm stub of the same depth takes
*     about 2 dB more at 8 GHz. The 18 Ohm in series damps the resonance, standing for what
*     limits a real stub's (the barrel's and the planes' loss, radiation into the plane
*     cavity); it sets the notch to a few dB (below), which the receiver's linear equaliser
*     carries (see "With the receiver").
*   Calculated (the cascade of the section matrices in a scratch script, not simulated; its
*     insertion loss at 8 GHz agrees with the ac run below to 0.001 dB): with 0 Ohm the stub
*     would cut 15.9 dB at 11.1 GHz; with 18 Ohm, against the same route with the via's
*     through part and no stub, S21 dips by 6.4 dB at 10.3 GHz (by half that from 8.2 to
*     14.6 GHz) and by 2.85 dB at 8 GHz (the route and via alone: 9.65 dB at 8 GHz).
*   Section count: 92 a side plus 4 in the stub, 14 unknowns a section.
*
* Measured 2026-12-20, schematic (ngspice), tt, run folder build/chan/stub of branch h/chan:
*   build/venv/bin/python benches/channel.py --standalone --dir build/chan/stub \
*     --channel tests/cases/channel_stub.sp
*   loss_8g_db = 12.4914, pulse_error_pct = 0.0721, delay_ps = 475.418, pulse_peak_mv = 144.749
*   (the fixture in the same way, build/chan/fixture: 15.1501, 0.0621, 509.842, 110.997).
*   |S21dd| (from the run's Touchstone file, 100 Ohm differential): 0.43 dB at 0.1 GHz, 2.48 at
*   1 GHz, 6.33 at 4 GHz, 12.49 at 8 GHz, 15.68 at 9 GHz, 18.35 at 10 GHz, 19.11 at 11.0 GHz
*   (a local minimum: the notch), 18.62 at 12.1 GHz (the next maximum), 19.73 at 14 GHz, 23.00
*   at 20 GHz.
*   Differential return loss at the transmitter end 41.4 dB at 8 GHz, 17.0 dB at 10 GHz, at
*   least 15.8 dB to 20 GHz; at the receiver end, where the via is 90 ps away, 12.0 dB at
*   8 GHz and 4.9 dB at 10 GHz.
*   Pulse response (the bench's 0.6 V open-circuit one-bit pulse, 25 ps edges, into 50 Ohm per
*   side): peak 144.7 mV; cursors at -1, +1, +2, +3, +4, +5 UI from the peak: 22.3, 53.4, 19.4,
*   7.3, 7.3, 5.5 mV (the echo between the via and the pads, 2.9 UI round trip, holds +3 and +4
*   level); at +11 and +12 UI 1.58 and 1.90 mV (the echo between the via and the transmitter
*   end, about 12 UI round trip); below 0.7 mV beyond 20 UI.
*
* With the receiver (schematic, tt, 2026-12-20; the pulse runs of bench model in run folder
*   build/chan/model_stub, commit fc8ee2e: benches/model.py --corner tt --channel <this file>):
*   the front end's full-swing pulse at the slicer input gives a peak-distortion eye over its
*   measured 32-UI span (cursors -4 to +22, no tail beyond) of 365.7, 367.1, 290.0 and 172.1 mV
*   at boost codes 0 to 3 (the bench fixture at code 2: 199.5 mV, from the logic bench's pulse
*   case as made on commit f97cf9a).
*   The link model itself stops on this channel: its tail fit gives -0.37 (code 0), below the
*   -0.1 it accepts (docs/notes/model-tail-lower-loss-channels.md).
*   The transistor lane on it, a design run on given codes (not trained: the model that training
*   needs stops), die 1, tt, run folder build/chan/lane_stub, commit 86a2e49:
*     build/venv/bin/python -m kascaderx.lane --corner tt --dir build/chan/lane_stub \
*       --channel tests/cases/channel_stub.sp \
*       --codes boost=1,tde=29,tdo=30,tee=21,teo=42,tfe=47,pi=33
*   (boost code 1, the best span eye above; the trims of the sign-off lane at tt; the
*   interpolator code moved from that lane's 51 by this channel's 35 ps shorter delay to the
*   slicers): 0 bit errors in 300, eye 332.2 mV / 0.864 UI at the slicer input, latency
*   15.63 UI, 0.082 pJ/bit; the data clock sat 3.8 ps after the eye's centre.

* one 5 ps section of the 50 Ohm route, one side: a = transmitter side, b = receiver side
.subckt cstub_seg a b
Lx a n1 238.2p
Rx n1 n2 26.66m
Rs1 n2 n3 163.4m
Ls1 n2 n3 104.0p
Rs2 n3 n4 142.6m
Ls2 n3 n4 15.13p
Rs3 n4 n5 441.8m
Ls3 n4 n5 8.789p
Rs4 n5 b 2.182
Ls4 n5 b 6.945p
Cx b 0 89.32f
Rg1 b m1 72.50k
Cg1 m1 0 7.318f
Rg2 b m2 16.27k
Cg2 m2 0 4.892f
Rg3 b m3 2.547k
Cg3 m3 0 5.208f
Rg4 b m4 290.7
Cg4 m4 0 6.845f
.ends cstub_seg

* one 5 ps section of the via barrel's through part, 40 Ohm
.subckt cstub_via a b
Lx a n1 188.2p
Rx n1 n2 26.66m
Rs1 n2 n3 163.4m
Ls1 n2 n3 104.0p
Rs2 n3 n4 142.6m
Ls2 n3 n4 15.13p
Rs3 n4 n5 441.8m
Ls3 n4 n5 8.789p
Rs4 n5 b 2.182
Ls4 n5 b 6.945p
Cx b 0 111.6f
Rg1 b m1 58.00k
Cg1 m1 0 9.147f
Rg2 b m2 13.01k
Cg2 m2 0 6.115f
Rg3 b m3 2.037k
Cg3 m3 0 6.510f
Rg4 b m4 232.5
Cg4 m4 0 8.556f
.ends cstub_via

* one 5 ps section of the via's stub, 70 Ohm (its far end is left open)
.subckt cstub_open a b
Lx a n1 338.2p
Rx n1 n2 26.66m
Rs1 n2 n3 163.4m
Ls1 n2 n3 104.0p
Rs2 n3 n4 142.6m
Ls2 n3 n4 15.13p
Rs3 n4 n5 441.8m
Ls3 n4 n5 8.789p
Rs4 n5 b 2.182
Ls4 n5 b 6.945p
Cx b 0 63.80f
Rg1 b m1 101.5k
Cg1 m1 0 5.227f
Rg2 b m2 22.77k
Cg2 m2 0 3.495f
Rg3 b m3 3.565k
Cg3 m3 0 3.720f
Rg4 b m4 406.9
Cg4 m4 0 4.889f
.ends cstub_open

* nine route sections, 45 ps
.subckt cstub_nine a b
X1 a c1 cstub_seg
X2 c1 c2 cstub_seg
X3 c2 c3 cstub_seg
X4 c3 c4 cstub_seg
X5 c4 c5 cstub_seg
X6 c5 c6 cstub_seg
X7 c6 c7 cstub_seg
X8 c7 c8 cstub_seg
X9 c8 b cstub_seg
.ends cstub_nine

* the via of one side: through part a -> v (2 sections, 10 ps), and at v the stub behind
* its 18 Ohm (4 sections, 20 ps, open at s4)
.subckt cstub_viastub a v
X1 a w1 cstub_via
X2 w1 v cstub_via
Rd v s0 18
X3 s0 s1 cstub_open
X4 s1 s2 cstub_open
X5 s2 s3 cstub_open
X6 s3 s4 cstub_open
.ends cstub_viastub

.subckt channel in_p in_n out_p out_n
* AC coupling at the transmitter end
Cacp in_p ap0 100n
Cacn in_n an0 100n
* positive side: 72 route sections (360 ps), the via, 18 route sections (90 ps)
Xp1 ap0 p1 cstub_nine
Xp2 p1 p2 cstub_nine
Xp3 p2 p3 cstub_nine
Xp4 p3 p4 cstub_nine
Xp5 p4 p5 cstub_nine
Xp6 p5 p6 cstub_nine
Xp7 p6 p7 cstub_nine
Xp8 p7 p8 cstub_nine
Xp9 p8 p9 cstub_viastub
Xp10 p9 p10 cstub_nine
Xp11 p10 out_p cstub_nine
* negative side: the same
Xn1 an0 n1 cstub_nine
Xn2 n1 n2 cstub_nine
Xn3 n2 n3 cstub_nine
Xn4 n3 n4 cstub_nine
Xn5 n4 n5 cstub_nine
Xn6 n5 n6 cstub_nine
Xn7 n6 n7 cstub_nine
Xn8 n7 n8 cstub_nine
Xn9 n8 n9 cstub_viastub
Xn10 n9 n10 cstub_nine
Xn11 n10 out_n cstub_nine
* pad and ESD load at the receiver end
Cpadp out_p 0 150f
Cpadn out_n 0 150f
.ends channel
