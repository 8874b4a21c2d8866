* kascaderx test channel: a line of 10 dB at 8 GHz (not IP, off chip, the same at every corner)
*
* .subckt channel in_p in_n out_p out_n
*   in_p, in_n   transmitter end (the bench's 50 Ohm per side source drives these)
*   out_p, out_n receiver end, the pads (rx_term's pad_p, pad_n)
*
* What it is: a shorter, lower-loss route than the bench channel (benches/fixtures/channel.sp),
* for runs outside signoff (--channel tests/cases/channel_10db.sp on benches/model.py,
* benches/channel.py and python -m kascaderx.lane): the same construction as the fixture, a
* differential line with its two sides uncoupled (odd-mode impedance = Z0 of one side, 100 Ohm
* differential), written as a lumped RLGC ladder with skin-effect and dielectric-loss branches
* in every section; 100 nF in series with each side at its input (AC coupling), 150 fF to
* ground on each side at its output (pad and ESD load). Nothing scales with rfac, cfac or
* wsens; no LTRA, TXL or CPL: only R, L and C elements. Its loss at 8 GHz is below the 15 dB
* that the sign-off row channel_loss asks of the bench channel: it is not a sign-off channel.
*
* The line (per side):
*   Z0 = 50 Ohm at 8 GHz, 80 sections of 5 ps: one-way delay 400 ps (6.4 UI; the fixture's
*     100 sections are 500 ps), so the pulse run's reference window moves with it (measured
*     delay 408.1 ps = 6.53 UI: window end 4 UI after the launch, against 6 for the fixture).
*   The same laminate as the fixture, tan(delta) = 0.045; a wider trace than the fixture's:
*     R_s = 64.06 Ohm at 8 GHz over the line (0.8007 Ohm a section, against the fixture's
*     1.108) and R_dc = 2.891 Ohm (0.03613 a section), the fixture's per-section values times
*     0.7227, the factor that puts the insertion loss at 10.0 dB at 8 GHz.
*   Loss at 8 GHz, calculated (the cascade of the section matrices in a scratch script, not
*     simulated; it agrees with the ac run below to 0.001 dB), each with the coupling and the
*     pads (the parts do not add exactly): the ladder without loss 0.41 dB, with R_dc and skin
*     alone 6.07 dB, with the dielectric alone 4.28 dB; all together 10.00 dB.
*
* How the branches were sized: as in benches/fixtures/channel.sp (its text gives the method),
*   with the same corner frequencies and fitted ratios: skin pairs Rk / R_s = 0.2766, 0.2414,
*   0.7478, 3.693 at fk = 0.25, 1.5, 8 and 50 GHz, Lk = Rk / (2 pi fk); dielectric branches
*   (1/Rgk) / G(8 GHz) = 0.06098, 0.2718, 1.736, 15.21 at gk = 0.3, 2, 12 and 80 GHz,
*   Cgk = 1 / (2 pi gk Rgk) (the dielectric branches are the fixture's, the laminate being the
*   same). L_ext (Lx) and C_inf (Cx) are set so that each section is 50 Ohm and 5 ps at 8 GHz
*   with the pairs' inductance and the branches' capacitance there. Values to 4 digits.
*   Section count: 80 a side, 14 unknowns a section.
*
* Measured 2026-12-20, schematic (ngspice), tt, run folder build/chan/10db of branch h/chan:
*   build/venv/bin/python benches/channel.py --standalone --dir build/chan/10db \
*     --channel tests/cases/channel_10db.sp
*   loss_8g_db = 9.9971, pulse_error_pct = 0.0766, delay_ps = 408.088, pulse_peak_mv = 157.825
*   (the fixture in the same way, build/chan/fixture: 15.1501, 0.0621, 509.842, 110.997).
*   |S21dd| (from the run's Touchstone file, 100 Ohm differential): 0.49 dB at 0.1 GHz, 2.63 at
*   1 GHz, 5.94 at 4 GHz, 10.00 at 8 GHz, 13.98 at 12 GHz, 21.93 at 20 GHz; smooth, no notch.
*   Differential return loss at the transmitter end 21.0 dB at 0.5 GHz, 21.7 dB at 8 GHz, at
*   least 16.0 dB to 20 GHz; at the receiver end, with the pads, 11.9 dB at 8 GHz.
*   Pulse response (the bench's 0.6 V open-circuit one-bit pulse, 25 ps edges, into 50 Ohm per
*   side): peak 157.8 mV; cursors at -1, +1, +2, +3, +4, +5 UI from the peak: 13.1, 45.3, 17.3,
*   10.4, 7.1, 5.3 mV; below 0.8 mV beyond 20 UI.
*
* With the receiver (schematic, tt, 2026-12-20; the pulse runs of bench model in run folder
*   build/chan/model_10db, commit fc8ee2e: benches/model.py --corner tt --channel <this file>):
*   the front end's full-swing pulse at the slicer input gives a peak-distortion eye over its
*   measured 32-UI span (cursors -4 to +23, no tail beyond) of 436.7, 386.4, 291.2 and 183.8 mV
*   at boost codes 0 to 3 (the bench fixture at code 2: 199.5 mV, from the logic bench's pulse
*   case as made on commit f97cf9a).
*   The link model itself stops on this channel: its tail fit gives -0.34 (code 0), below the
*   -0.1 it accepts (docs/notes/model-tail-lower-loss-channels.md).
*   The transistor lane on it, a design run on given codes (not trained: the model that training
*   needs stops), die 1, tt, run folder build/chan/lane_10db, commit 86a2e49:
*     build/venv/bin/python -m kascaderx.lane --corner tt --dir build/chan/lane_10db \
*       --channel tests/cases/channel_10db.sp \
*       --codes boost=0,tde=29,tdo=30,tee=21,teo=42,tfe=47,pi=63
*   (boost code 0, the best span eye above; the trims of the sign-off lane at tt; the
*   interpolator code moved from that lane's 51 by this channel's shorter delay to the
*   slicers): 0 bit errors in 298, eye 394.9 mV / 0.904 UI at the slicer input, latency
*   15.65 UI, 0.082 pJ/bit; the data clock sat 2.3 ps after the eye's centre.

* one 5 ps section of one side: a = transmitter side, b = receiver side
.subckt c10_seg a b
Lx a n1 234.0p
Rx n1 n2 36.13m
Rs1 n2 n3 221.5m
Ls1 n2 n3 141.0p
Rs2 n3 n4 193.3m
Ls2 n3 n4 20.51p
Rs3 n4 n5 598.8m
Ls3 n4 n5 11.91p
Rs4 n5 b 2.957
Ls4 n5 b 9.413p
Cx b 0 89.32f
Rg1 b m1 72.50k
Cg1 m1 0 7.318f
Rg2 b m2 16.27k
Cg2 m2 0 4.892f
Rg3 b m3 2.547k
Cg3 m3 0 5.208f
Rg4 b m4 290.7
Cg4 m4 0 6.845f
.ends c10_seg

* ten sections, 50 ps
.subckt c10_ten a b
X1 a c1 c10_seg
X2 c1 c2 c10_seg
X3 c2 c3 c10_seg
X4 c3 c4 c10_seg
X5 c4 c5 c10_seg
X6 c5 c6 c10_seg
X7 c6 c7 c10_seg
X8 c7 c8 c10_seg
X9 c8 c9 c10_seg
X10 c9 b c10_seg
.ends c10_ten

.subckt channel in_p in_n out_p out_n
* AC coupling at the transmitter end
Cacp in_p ap0 100n
Cacn in_n an0 100n
* positive side: 80 sections, 400 ps
Xp1 ap0 p1 c10_ten
Xp2 p1 p2 c10_ten
Xp3 p2 p3 c10_ten
Xp4 p3 p4 c10_ten
Xp5 p4 p5 c10_ten
Xp6 p5 p6 c10_ten
Xp7 p6 p7 c10_ten
Xp8 p7 out_p c10_ten
* negative side: the same
Xn1 an0 n1 c10_ten
Xn2 n1 n2 c10_ten
Xn3 n2 n3 c10_ten
Xn4 n3 n4 c10_ten
Xn5 n4 n5 c10_ten
Xn6 n5 n6 c10_ten
Xn7 n6 n7 c10_ten
Xn8 n7 out_n c10_ten
* pad and ESD load at the receiver end
Cpadp out_p 0 150f
Cpadn out_n 0 150f
.ends channel
