# Demultiplexer: a load register on a local quarter-rate clock

**Why.** The four demultiplexers were 56 % of the transistor lane's device evaluation
(docs/notes/lane-cost.md), and most of each one ran on the 8 GHz clocks: the four shift-register
flip-flops, the four load-register flip-flops behind their 2:1 transmission-gate multiplexers,
the enable's retiming flip-flop ldr (all nine on ckb) and the enable flip-flops on cksb. The
load register changes once in 500 ps, yet its flip-flops and multiplexers were clocked and
evaluated every 125 ps.

**What changed** (levels/demux_1to4.sp, levels/rx_lane.sp; ports, the shift register and the
output register are as before):
- the load register l0..l3 is clocked by lck, a local 2 GHz clock that rises once every 500 ps,
  a flip-flop and an inverter delay after a rising edge of the cell's own ck, half a period from
  the shift register's edges, so it takes (s3, s2, s1, s0) with no multiplexer and no enable;
- lck comes from ga (ck2g sampled on ckd, now in all four cells: the lane's cks of ee and eo
  moves from cke_b to ckd) through one or two flip-flops into the cell's clock: demux_1to4 (de)
  gl on ckd; demux_1to4_late (do, ee) gl on cksb = not cks, then gl2 on ck; the new cell
  demux_1to4_eo (eo) gl and gl2 on cke_b;
- gone: the four multiplexers (16 devices), the enable flip-flops gb, gc, ld and ldr and the
  enable's gates; the ckb inverter is 3n/4p for four flip-flops instead of 6n/8p for nine;
- flip-flops clocked at 8 GHz: six or seven a cell (shift register, ga, gl, gl2) against twelve
  or thirteen.
Devices: 164 (de), 177 (do, ee) and 175 (eo) against 212 and 223: 693 in the lane against 881
(188 fewer, 1588 in the lane instead of 1776). Gate load on the slicer clocks, fins of gate (a
flip-flop's clock pin is 6, the ckb inverter 7, cksb 5): ckd 40 to 47 (the four ga and two cksb
now on it), cke_b 40 to 19, ckd_b and cke 14 to 13.
Latency: the groups now wait less for the output register's edge (they are loaded 500 to 594 ps
after the ckd edge before ck2g's rise, against 437.5 to 531.25 ps before, sampled on the same
edge at E + 750), so the streams come one ck period, 2 UI, earlier: dig_demux's lag is 22
against 24.

**Failure on the way (cause and fix).** A first version (commit ba3dda0) kept the lane's cks
(ckd for the data cells, cke_b for the edge cells) and crossed from ga to the cell's clock with
one flip-flop on ck; de took ga itself. It passed dig_demux at tt, ss and ff and the lane at tt
(0 errors in 300 bits), but the lane at ss (codes of R5) gave 76 errors in 297 bits: every odd
stream one group late. In the lane the interpolator's four clocks are not 31.25 ps apart: at ss,
code 13, cke, ckd_b and cke_b rise 23.7, 51.7 and 82.0 ps after ckd (a probe copy of the lane
deck, 7 ns, with the cells' internal nodes written). So do's gl, sampling ga on ckd_b, had 19.1 ps
from ga's change at its pins and missed it by one cycle; and the edge cells' ga, sampling
ck2g's fall on cke_b, had 15.7 ps and missed too (the edge streams, which lane.py does not
compare, were one group late). Fix (commit 77b72c8): ck2g is sampled on ckd in every cell (ck2g
comes from ckd through the dividers, so their distance does not move with the code), and every
step between two clocks has about half a period or more: do and ee step through cksb, ckd's own
local inverse, so that step is ckd's high time, not the skew of two interpolator outputs.
The former circuit in the same probe at ss: its edge cells' ga saw ck2g's rise 18.4 ps before
cke_b's and caught it (edge streams in order), so it held, with 18 ps.

**Timing margins** (schematic; setup / hold in ps, each the least over the run of the time from
the last data crossing before a clock's rising vdd/2 crossing, and from that crossing to the next
data crossing, at vdd/2; least over the cells that have the path. Bench: a probe copy of the
dig_demux deck of commit 77b72c8, CORNER 40 div, nominal clock phases; lane ss: the probe copy of
the lane deck above, codes of R5, die 1):

| path | tt | ss | ff | lane ss |
|---|---|---|---|---|
| ga: ck2g on ckd | 74.9 / 46.2 | 58.1 / 60.7 | 84.8 / 37.8 | 58.2 / 63.7 |
| gl: ga on cksb (do, ee) | 45.5 / 67.1 | 39.2 / 68.4 | 49.5 / 65.9 | 30.1 / 76.4 |
| gl: ga on cke_b (eo) | 70.1 / 42.5 | 61.4 / 46.3 | 75.3 / 40.1 | 47.0 / 59.7 |
| gl2: gl on ckd_b (do) | 95.6 / 16.8 | 84.9 / 23.0 | 102.1 / 13.3 | 80.7 / 26.8 |
| gl2: gl on cke (ee) | 64.3 / 48.1 | 53.6 / 54.2 | 70.8 / 44.5 | 51.9 / 53.5 |
| load register: s0..s3 on lck | 61.2 / 50.6 | 60.3 / 46.2 | 61.6 / 53.0 | 42.5 / 38.1 |
| output register: l0..l3 on ck2gl | 170.6 / 223.7 | 173.2 / 216.0 | 169.0 / 228.3 | 185.9 / 212.3 |
| for scale: shift register s0 to s1 on ckb | 100.3 / 12.3 | 91.0 / 16.5 | 105.9 / 9.5 | |

de's gl (ga on ckd) and eo's gl2 (gl on cke_b) are plain shift pairs on one clock net, like s0
to s1: their hold is the first flip-flop's own clock-to-output (8.1 to 14.4 ps). do's gl2 hold
is cksb's inverter and gl's clock-to-output less the distance from ckd's fall to ckd_b's rise
(0 in the bench, -5.9 ps in the lane at ss): it would fail if ckd_b rose some 13 ps (ff) to
20 ps (ss) after ckd fell.

**Boundary to the logic** (schematic, `benches/design/dig_demux.py CORNER 40 div`, commit 77b72c8;
all sixteen streams in order, 0 errors on data and edges, lag 22 at each corner):

| figure, ps | tt | ss | ff |
|---|---|---|---|
| tco ck2g fall to streams, min / max | 35.0 / 47.6 | 47.8 / 65.6 | 27.0 / 36.7 |
| of which rising / falling outputs | 35.0-35.4 / 47.3-47.6 | 47.8-48.4 / 65.2-65.6 | 27.0-27.3 / 36.4-36.7 |
| td ck2g rise to ck500m rise | 45.1 / 45.3 | 59.6 / 59.6 | 36.7 / 36.8 |
| ck2g 20-80 % rise / fall | 12.6-12.8 / 9.7 | 18.0-18.1 / 13.3-13.4 | 9.7-9.8 / 7.6-7.7 |
| ck500m 20-80 % rise / fall | 7.4 / 5.7-5.9 | 10.4 / 8.2 | 5.6-5.7 / 4.4-4.6 |
| streams 20-80 % rise / fall | 10.2-10.3 / 8.8 | 15.3-15.4 / 12.6 | 7.4-7.5 / 6.6-6.7 |
| bench mean supply power, uW | 297.3 (383.9 before) | 252.5 | 380.4 |

Against flow/rx_logic.sdc: tco 27.0 to 65.6 within 26 to 66, td 36.7 to 59.6 within 36 to 60,
clock edges 4.4 to 18.1 within 4 to 19, stream edges 6.6 to 15.4 within 6 to 16. The launch
edge (ck2g's fall, through the same buffer and output flip-flops) is unchanged, so flow/ needs
no change.

**The whole lane** (schematic, die 1, `build/venv/bin/python -m kascaderx.lane --corner C --dir
DIR --codes ...` with R5's trained codes of each corner; after: commit 77b72c8; before at tt:
an unchanged copy of commit f3e6a2a run side by side with it; before at ss and ff: R5):

| figure | tt before | tt after | ss before (R5) | ss after | ff before (R5) | ff after |
|---|---|---|---|---|---|---|
| bit errors / bits checked | 0 / 300 | 0 / 298 | 0 / 299 | 0 / 297 | 0 / 300 | 0 / 298 |
| eye height, mV | 258.97 | 258.92 | 220.6 | 220.14 | 188.4 | 187.53 |
| eye width, UI | 0.88 | 0.88 | | 0.872 | | 0.808 |
| latency, UI | 15.65 | 13.65 | 16.47 | 14.46 | 15.31 | 13.31 |
| energy, pJ/bit | 0.0824 | 0.0769 | 0.068 | 0.0640 | 0.104 | 0.0967 |
| transient CPU s (a UI) | 911.6 (2.34) | 798.9 (2.05) | (2.65) | 792.5 (2.03) | (2.84) | 856.2 (2.20) |

The ss and ff CPU figures before are R5's, from another machine state, and compare only
loosely; the tt pair shared one. The lane compares the data streams only; the edge streams'
order in the lane is from the probe runs (7 ns, 40 ck2g cycles, the same decks with every
internal node written): in order at tt, ss and ff (each e_k read where bits 8n+k and
8n+k+1 are equal, so the edge sample must equal them: 0 of 41 wrong at the data streams'
lag, 11 to 21 wrong with the edges one group either way). In those probes the crossings keep
at least 40.6 (tt) and 45.5 ps (ff) of set-up, do's gl2 17.9 and 16.5 ps of hold, and the load
register 52.2 / 46.2 (tt) and 50.7 / 49.6 ps (ff) or more, with the clocks at cke 25.8, ckd_b
57.5 and cke_b 85.2 ps after ckd at tt (code 51) and 28.2, 55.8 and 88.0 ps at ff (code 58).

**Weighed and not taken.**
- Output register sampling the shift register directly (no load register): the shift register
  holds a group for one ck period at a phase fixed by the slicer's clock, and the output edge
  (ck2g's fall) sits at one phase for all four cells. The four cells' parts of one 8-bit group
  are in their shift registers together for only 31.25 ps less the flip-flop delays, and eo (the
  last of a group) cannot be read directly with the others loaded, since ck2g's fall lies on its
  shift edge. Not possible at any corner.
- Output latches (transparent while ck2g is low) for the output flip-flops (5 devices fewer
  each): the load registers would have to change inside ck2g's high phase, but their changes
  span about 95 ps plus flip-flop delays and can only be placed in 125 ps steps; the best
  placement leaves about 30 ps at tt on one side.
- Flip-flops without the output inverter (qb out) in the shift and load registers: 2 devices
  each, but a dynamic node driving two cells' inputs, and no longer the dff leaf cell that the
  specification's page of blocks names.
- Keeping two cells: the three ways from ckd into de's, do's and ee's, and eo's clock need
  different retiming (half a period through cksb for do and ee, three quarters on cke_b for eo);
  one cell for do, ee and eo would put one of them on a crossing of about 10 ps.
