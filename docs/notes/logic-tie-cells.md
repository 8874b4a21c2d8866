# Logic: tie cells on every register's set input

Symptom: the routed rx_logic of commit 60c3b8c held 548 tie-high cells among its 4,428 cells
(flow run `build/power/flow_base/`, 2026-12-20), about one for each of its 546 registers.
Cause: every register had an asynchronous reset, which the kit maps onto its only asynchronous
flip-flop, DFFASRHQNx1, with both a reset and a set input; the unused one is tied high, one tie
cell a pin after the flow's tie repair. Few of the registers need their value before the
clocks run.

Fix (commit 3ac812c): the asynchronous reset stays where a value reaches the lane's pins (the
codes, cal, tx_idle and what selects them: the slicer and front-end trims, the CDR's
accumulator, the training state, the boost codes, the override selects) and on the reset
synchronisers; every other register takes the synchronised reset at its clock edges on a plain
flip-flop, and the stream samples in rx_deser have none. 60 registers keep the asynchronous
flip-flop. The logic bench kept 0 failures over its 7 cases and the reset bench 0 unknown
outputs (`build/power/logic_after/`, `build/power/reset_after/`); the flow's replay compared
every output bit the RTL knew with the routed netlist's over the 0 ppm case (1,002,048 bits,
equal).

Second failure: the mapper's plain flip-flop. Symptom: the first routed run of the fix
(`build/power/flow_after/`, commit 2436b4b) had 62 tie cells and 4,009 cells, but its power
with the trained run's activity rose from 1.30 / 2.16 to 1.38 / 2.30 mW at ss / ff; the
flip-flops' share at ss went from 0.57 to 0.63 mW. Cause: the mapper put the 486 plain
registers on DFFHQx4, the kit's only flip-flop with a true output, a four-times drive whose
clock pin takes about 0.48 fJ a cycle against DFFHQNx1's 0.39 fJ and DFFASRHQNx1's 0.44 fJ
(the slow library's smallest table entry, rise plus fall), and whose area is 0.365 um2 against
0.292 um2. Fix (commit 47b1fb6): DFFHQx4 is on the flow's list of cells not to use
(`flow/config.mk`); the mapper then takes DFFHQNx1 and an inverter where the true output is
needed (synthesised area 509.0 um2, against 528.0 um2 with DFFHQx4 and 511.6 um2 before).

Result (flow run `build/power/flow_nx1/`, commit 47b1fb6 for the layout, its replay and read-back
again with commit 0fd10c0's power-up replay; the 0 ppm case of the logic bench, model lane):

| | before (60c3b8c) | DFFHQx4 (2436b4b) | DFFHQNx1 (47b1fb6) |
| --- | --- | --- | --- |
| cells (fill and tap left out) | 4,428 | 4,009 | 4,210 |
| tie cells | 548 | 62 | 62 |
| design area | 568 um2 | 553 um2 | 531 um2 |
| setup / hold slack, ss | 0.1208 / 0.0495 ns | 0.1163 / 0.0519 ns | 0.1176 / 0.0483 ns |
| setup / hold slack, ff | 0.1794 / 0.0195 ns | 0.1596 / 0.0207 ns | 0.1789 / 0.0192 ns |
| power, default activity, ss / ff | 3.11 / 5.29 mW | 1.74 / 2.91 mW | 2.14 / 3.59 mW |
| power, trained run's activity, ss / ff | 1.30 / 2.16 mW | 1.38 / 2.30 mW | 1.35 / 2.25 mW |
| of it at ss: flip-flops, clock tree, gates | 0.57, 0.47, 0.26 mW | 0.63, 0.51, 0.24 mW | 0.53, 0.55, 0.27 mW |

The flip-flops' share fell by 0.04 mW with DFFHQNx1, but the clock tree that this run's tree
synthesis built takes 0.08 mW more than the first layout's (larger buffers, about as many), so
the power with the real activity is 4 % above the first layout's, not below it. The tie cells
and the area are what the change gains; the tree's power is open.
