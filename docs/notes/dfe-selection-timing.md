# DFE selection timing

The DFE mode's speculative selection (levels/rx_lane.sp: on each half the +h and -h slicers,
cells/dfe_sel.sp choosing by the other half's selected decision, the half's demultiplexer
behind it) and its budget at tt, ss and ff (specification, section 11: the selecting decision's
clock-to-output, the selection and the next stage's set-up, within the time it has).

**Where the capture falls.** The selected output feeds the demultiplexer's shift register
(levels/demux_1to4.sp, step 1), whose first flip-flop samples it on ckb. No latch is added after
dfe_sel: the selected output for bit n is valid from its slicers' clock-to-output plus dfe_sel
after its own clock's rise until the other half's next decision has come through that half's
dfe_sel and this half's select path, about one UI plus two dfe_sel delays later, and ckb's rise
lies inside that window at every corner with the margins below. ckb comes from the half's clock
through seven inverters (six inv_2n3p and the inv_3n4p) in demux_1to4 and demux_1to4_do: the
capture falls about 97 to 109 ps after the clock's rise (one inverter, as before the DFE, put it
at 70 to 72 ps, too early at ss: design note "DFE selection: the shift register took the
selected decision too early at ss").

**The budget** (benches/design/dfe_sel_timing.py CORNER [skew=PS], schematic, no mismatch, 160
bits of levels -120 / -10 / +10 / +120 mV, the +h slicers at trim code 63 and the -h slicers at
0 as stand-ins for the threshold DAC; 69 bits lie between the two thresholds, so their decisions
are the selection's; read at vdd/2; run on the cells of commit ba44159, the slicer before its
threshold DAC). Times from the half's own clock's rise, in ps; the half's clock period 125 ps.

| | tt | ss | ff, ckd_b 8 ps early | ss, ckd_b 8 ps late |
|---|---|---|---|---|
| slicer clock-to-output (q_n), max / min | 32.2 / 22.5 | 42.4 / 29.4 | 26.0 / 17.3 | 42.4 / 29.0 |
| dfe_sel data path (q_n to q), max / min | 22.3 / 6.9 | 31.0 / 4.4 | 17.2 / 8.6 | 31.2 / 12.3 |
| dfe_sel select path (s to q), max / min | 38.5 / 36.6 | 53.0 / 49.5 | 29.5 / 29.0 | 52.9 / 49.5 |
| selected output settled (latest, even / odd) | 50.0 / 50.1 | 66.5 / 66.7 | 37.4 / 40.1 | 66.6 / 64.9 |
| selected output held to (earliest, even / odd) | 140.1 / 141.2 | 165.5 / 168.6 | 115.7 / 132.4 | 173.4 / 160.4 |
| capture (ckb's rise) | 97.1 | 109.4 | 89.7 | 109.4 |
| set-up there, least (even / odd) | 47.1 / 46.7 | 42.9 / 42.5 | 52.3 / 49.4 | 42.9 / 44.2 |
| hold there, least (even / odd) | 43.0 / 44.3 | 56.1 / 59.4 | 26.0 / 42.9 | 64.0 / 51.3 |
| flip-flop's own set-up / hold need | 16.7 / 5.3 | 22.7 / 7.3 | 13.6 / 4.4 | 22.7 / 7.3 |
| set-up slack, least of both halves | 30.0 | 19.8 | 35.8 | 20.2 |
| hold slack, least of both halves | 37.7 | 48.8 | 21.6 | 43.9 |
| stream errors / bits | 0 / 144 | 0 / 144 | 0 / 144 | 0 / 144 |

(The ff run was made with ckd_b 8 ps early, the worst case for the even half's hold, and the
second ss run with it 8 ps late, the worst for the odd half's. At ff without skew, in the
four-inverter form of the third try, capture 83.0 ps: set-up slack 29.2, hold slack 36.5 ps.)

The flip-flop's need is its own measured set-up and hold (the deck's rows of cells/dff.sp, each
on its own inv_3n4p, data 10 ps edges, 2 ps steps), the worse of rising and falling data: the
TSPC flip-flop takes falling data through two 1-fin pmos in series, so its set-up for falling
data (16.7 / 22.7 / 13.6 ps) is far longer than for rising (-3.3 / -5.3 / -2.4 ps).

**Within the time it has.** The selecting decision (the other half's, on the clock 62.5 ps
before this half's) must reach this half's flip-flop its set-up before the capture: the time it
has is one UI plus the capture's delay after this half's clock, 62.5 + 109.4 = 171.9 ps at ss.
It uses the selecting slicer's clock-to-output, its own dfe_sel's data path (its selected output
is the select), this half's select path and the set-up: 42.4 + 31.0 + 53.0 + 22.7 = 149.1 ps at
ss (slack 22.8 ps), 32.2 + 22.3 + 38.5 + 16.7 = 109.7 ps of 159.6 at tt (49.9), 25.8 + 17.2 +
29.5 + 13.6 = 86.1 of 152.2 at ff (66.1). This half's own data path (clock-to-output, data path,
set-up) has the capture's delay: 42.4 + 31.0 + 22.7 = 96.1 of 109.4 ps at ss (13.3 ps by the
sum of maxima; 19.8 ps as measured, the largest clock-to-output and the largest data-path delay
not falling on one bit). The hold side: the earliest change after the capture is the other
half's next decision through both dfe_sel (the select path), so the hold slack follows the
other half's clock: a data clock spacing error moves it one for one (the dies' clocks: the edge
skew figures of the document "Dies" reach 8.8 ps, and the lane's own ckd_b-to-ckd spacing error
0.9 ps at ss); at ff with ckd_b 8 ps early it is 21.6 ps.

**What the deck does not cover.** Its slicers decide at 32 mV of overdrive or more: a decision
nearer its threshold takes longer (a StrongARM's regeneration, about its time constant for each
halving of the overdrive), which the 19.8 ps of set-up slack at ss covers for about two to three
halvings more. Mismatch of the slicers, dfe_sel and the flip-flops is not drawn here. The table's
runs were made before the slicer's threshold DAC (its two switches on the integrating nodes) was
merged; run again at ss on the DAC's cell (the DAC at code 0, commit e7a449c): clock-to-output
42.4 / 29.5 ps, data path 31.0 / 4.4, select path 53.0 / 49.5, capture 109.4 / 109.2, set-up
slack 19.7 ps, hold slack 48.9 ps, 0 errors in 144: as before to 0.1 ps.
