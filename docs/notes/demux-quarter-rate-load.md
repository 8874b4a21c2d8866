# Demultiplexer: a load register on a local quarter-rate clock

**Why.** The four demultiplexers were 56 % of the transistor lane's device evaluation
(docs/notes/lane-cost.md), and most of each one ran on the 8 GHz clocks: the four shift-register
flip-flops, the four load-register flip-flops behind their 2:1 transmission-gate multiplexers,
the enable's retiming flip-flop ldr (all nine on ckb) and the three enable flip-flops on cksb.
The load register changes once in 500 ps, yet its flip-flops and multiplexers were clocked
and evaluated every 125 ps.

**What changed** (levels/demux_1to4.sp; the cells' names, ports, the lane's wiring of ck and cks
and the groups the four demultiplexers take are as before):
- the load register l0..l3 is clocked by lck, a local 2 GHz clock that rises once every 500 ps,
  a flip-flop and an inverter delay after a rising edge of ck: lck = not ga in demux_1to4 (ga,
  ck2g sampled on cks, is already in the ck domain for de, where cks is ck), lck = not gl in
  demux_1to4_late, where gl = ga sampled on ck. That edge lies half a period from the shift
  register's own (ck's falls), so the load register takes (s3, s2, s1, s0) with no multiplexer
  and no enable;
- gone: the four multiplexers (16 devices), the enable flip-flops gb, gc, ld and ldr, the
  NAND2 and inverters of the enable, and the cksb inverter; the ckb inverter is 3n/4p for four
  flip-flops instead of 6n/8p for nine;
- the flip-flops now clocked at 8 GHz: the four of the shift register and ga (and gl), five or
  six a cell against twelve or thirteen.
Devices: 153 (demux_1to4) and 164 (demux_1to4_late) against 212 and 223; 645 in the lane against
881 (236 fewer, 1540 in the lane instead of 1776). Gate load on the slicer clocks (fins of gate):
ckd 40 to 19, cke_b 40 to 25, ckd_b and cke 14 to 13.

**Timing** (schematic; `benches/design/dig_demux.py CORNER 40 div` at commit ba3dda0 for the
bit order and the boundary figures; the internal margins below from a probe copy of the same
deck that also writes the demultiplexers' internal nodes, each the least over the run of the
time from the last data crossing before a clock's rising vdd/2 crossing (setup) and from the
clock to the next data crossing (hold), both at vdd/2):

| margin, ps (setup / hold) | tt | ss | ff |
|---|---|---|---|
| load register lck against s0..s3, least of the four cells | 61.2 / 50.6 | 59.6 / 46.2 | 61.7 / 53.0 |
| output register ck2gl against l0..l3, least of the four | 294.6 / 98.9 | 296.9 / 90.8 | 293.3 / 103.2 |
| gl (do, ee) against ga on ck | 39.4 / 73.0 | 29.9 / 76.6 | 44.6 / 70.7 |

The ga sampling of ck2g (on ckd for the data cells, cke_b for the edge cells) and the shift
register are the circuits of before. In demux_1to4_late of eo, ga and gl run on one clock net
(cke_b), a shift-register pair like s0 to s1, whose hold is ga's own clock-to-output (10.4 / 14.0 /
8.2 ps at tt / ss / ff, from the clock's crossing to ga's; the shift register's s0 to s1 has
12.3 / 16.6 / 9.5 ps the same way): both clock pins are on one net, so no skew comes off it.

All sixteen streams in order at tt, ss and ff (lag 24, 0 errors on data and edges), the
boundary figures the logic's constraints take unchanged (flow/rx_logic.sdc needs no change: the
output register, its clock buffer and its launch on ck2g's fall are the circuit of before):

| figure, ps (schematic, dig_demux, commit ba3dda0) | tt | ss | ff |
|---|---|---|---|
| tco ck2g fall to streams, min / max | 34.9 / 47.7 | 47.8 / 65.7 | 26.9 / 36.7 |
| td ck2g rise to ck500m rise | 45.2 / 45.3 | 59.6 / 59.7 | 36.7 / 36.8 |
| ck2g 20-80 % rise / fall | 12.6-12.7 / 9.7 | 18.0-18.2 / 13.3-13.4 | 9.8-9.9 / 7.6-7.7 |
| ck500m 20-80 % rise / fall | 7.3 / 5.8 | 10.3-10.4 / 8.1-8.2 | 5.6-5.7 / 4.4-4.6 |
| streams 20-80 % rise / fall | 10.2 / 8.8-8.9 | 15.3 / 12.6 | 7.4-7.5 / 6.5-6.7 |
| mean supply power of the bench, uW | 277.3 (383.9 before) | 235.1 | 358.0 |
| bench CPU s (time -f %U) | 135 (170 before) | 81 | 93 |

Against flow/rx_logic.sdc: tco 26.9 to 65.7 within 26 to 66, td 36.7 to 59.7 within 36 to 60,
clock edges 4.4 to 18.2 within 4 to 19, stream edges 6.5 to 15.3 within 6 to 16.

**Weighed and not taken.**
- Output register sampling the shift register directly (no load register): the shift register
  holds a group for one ck period, 125 ps, at a phase fixed by the slicer's clock, and the
  sampling edge (ck2g's fall) sits at one phase for all four cells. The four groups of one
  8-bit boundary are in their shift registers together for only 31.25 ps (from eo's capture to
  de's next one), less the flip-flop delays; and with the other cells loaded, eo (the last
  stream of a group) would still need ck2g's fall inside its own window, which at these phases
  lies on eo's shift edge. Not possible at any corner.
- Output latches (transparent while ck2g is low) in place of the output flip-flops (5 devices
  fewer each): the load registers would have to change inside ck2g's high phase, but their
  changes span about 95 ps plus the flip-flop delays and can only be placed in 125 ps steps;
  the best placement leaves about 30 ps at tt on one side.
- Flip-flops without the output inverter (qb out) in the shift and load registers: 2 devices
  each, but a dynamic node driving two cells' inputs, and no longer the dff leaf cell that the
  specification's page of blocks names.
