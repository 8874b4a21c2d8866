# DFE selection: the shift register took the selected decision too early at ss

**Symptom.** The first timing run of the DFE halves (benches/design/dfe_sel_timing.py at ss,
schematic, on commit 2c23982 with the demultiplexers of then: ckb one inverter after the data
clock) put 21 wrong bits in 144 on the eight streams, while every slicer decision and every
selected decision read at the shift register's clock edge was right (the run's waveform read
again). At tt and ff the same deck gave 0 errors in 144.

**Cause.** The selected decision settles the slicer's clock-to-output (42.4 ps at ss, the
decisions at 32 mV of overdrive) plus dfe_sel's AOI stage after the data clock's rise, about
58 ps; the shift register's first flip-flop (cells/dff.sp) sampled it on ckb, one inverter after
the clock's fall, 72 ps after its rise: 7 ps of set-up. The deck's set-up row of then timed only
rising data, which the TSPC flip-flop takes through one nmos; falling data must pull x up
through two 1-fin pmos in series, and at ss (0.665 V, 100 C) that does not fit in 7 ps. The
window itself was wide: it held to about 170 ps after the clock at ss (the other half's next
decision plus dfe_sel's select path).

**Second try.** Two inverters (inv_2n3p) before the ckb inverter moved the capture to 86.1 ps at
ss (79.9 at tt): the deck's rows, now timing both directions of data, gave the flip-flop's
set-up as 22.7 ps at ss for falling data (16.7 at tt; rising data -5.3 and -3.3), against the
19.4 ps that the selected decision left (it settled 66.7 ps after the clock at ss, dfe_sel's
data path up to 31 ps there): 15 errors in 144, set-up slack -3.3 ps, hold slack 72 ps.

**Third try.** Four inverters before ckb: capture 97.7 ps after the clock at ss, set-up slack
8.4 ps (0 errors), hold slack at ff 36.5 ps. The slack at ss was taken as too small for the
lane's decisions nearer their thresholds than the deck's 32 mV (a StrongARM's clock-to-output
grows with the log of the overdrive's inverse), and the hold at ff had room.

**Fix.** In demux_1to4 and demux_1to4_do (the data halves and the error slicer's) ckb comes from
ck through seven inverters (six inv_2n3p, then the inv_3n4p) instead of one, so the capture sits
about six inverter delays later than ck's fall, near the middle of the window: at ss 109.4 ps
after the clock, set-up slack 20.2 ps, hold slack 48.8 ps; at ff with ckd_b 8 ps early (the
worst hold) 89.7 ps, hold slack 21.6 ps. The deck's flip-flop rows time both directions of data
and take the worse. All the figures: design note "DFE selection timing".
