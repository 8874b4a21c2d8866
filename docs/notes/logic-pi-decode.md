# Logic: the interpolator code decoded in rx_logic

**Why.** The two interpolator slices decoded the 6-bit code with static gates of their own
(code inverters, XOR multiplexers and cell enables): 204 of the lane's 1590 transistors (commit dae3399's table), whose
inputs move only when the code does, yet which the transistor lane evaluates at every time
point (docs/notes/lane-decoded-pi-code.md, "Which static devices cost what"). The blocks page
(its interpolator row and rx_lane's ports) lets the code arrive decoded, so the decoder moves
into the synthesised logic and the slices take 20 current-cell enables.

**What the logic does.** rtl/pi_decode.sv decodes the code into the 20-bit word of
kascaderx/pi_code.py (bit 5 p + j for pair p of ip, im, qp, qm and weight j of 0, 1, 2, 3, e;
for each weight one of the four enables high) and registers it: the 20 pins pi_ip_0 .. pi_qm_e
come from 20 flip-flops of ck500m, so the whole word changes at one clock edge and no pin moves
between edges. The register takes the decode of the code's next value: cdr_filter gives its
accumulator's register input (code_next), rx_regs the inputs of the override select and
override code (ovr_pi_next, ovr_pi_code_next), and rx_logic selects between them as the binary
pins did. So the word after each edge is the decode of the code after that edge: no clock of
loop latency is added. Reset is asynchronous (rst500_n), to the decode of code 0 (20'h0001F:
pi_ip_0 .. pi_ip_e high, every unit on I+), as the accumulator it follows; the kit's
asynchronous flip-flop DFFASRHQNx1 has both a set and a reset input, so each of the 20 takes a
tie cell on its unused one (docs/notes/logic-tie-cells.md).

**Checks.** tests/test_pi_decode.py runs rtl/pi_decode.sv in Icarus (tests/cases/pi_decode_tb.v):
the 64 codes in a shuffled order (seed 11), each word after its edge equal to pi_code.word, the
word before the edge still the last code's, the word in reset equal to word(0) with the input at
code 37, and every change of the word at a rising clock edge (one change an edge). The benches
that read the code at the pins (kascaderx/train.py for the logic bench, the reset bench's
reading in benches/logic_tb/reset_test.py) read it back from the word with pi_code.code_of,
which raises for a word that is no code's; tests/test_pi_code.py covers it, and
tests/test_reset_codes.py now takes the list of outputs it checks from rtl/rx_logic.sv's port
list. The reset bench also compares, at every falling edge of ck500m after release (3,000 words
of random inputs and register writes, seed 7), the word at the pins with pi_code.word of the
code the registers hold (the override's when OVR[1] is set, else the CDR's): 0 mismatches, 1,295
of the words with the override selected, 16 codes seen (`make sim BENCH=reset CORNER=tt`).
Planted in a copy (benches/reset.py run on the copy, not kept as a fault patch), an override
path one word late (pi_decode fed from the override's registers rather than their inputs) gives
21 mismatches, the first at 1,501 ns, and fails the bench. The flow's replay (flow/activity.py, flow/activity_tb.v) compares 104 output bits a cycle
(90 before) between the routed netlist and the RTL; tests/cases/activity_record.vcd, a
hand-typed record with no generator, was edited to the 20 enables (code 0 then code 1 at
2040 ps).

**Measured** (RTL in Icarus; the layout from the stock ORFS asap7 flow; `make sim BENCH=... CORNER=tt`,
2026-12-22, on this machine shared with other runs):

| bench | binary code (commit a917436) | decoded (commit a1e8566) |
| --- | --- | --- |
| logic: failures / cases | 0 / 13 | 0 / 13 |
| logic: CDR lock at 0 / +300 / -300 ppm (us) | 1.026 / 1.538 / 1.794 | 1.026 / 1.538 / 1.794 |
| logic: phase settle at 0 / +300 / -300 ppm (us) | 0.16 / 0.632 / 0.92 | 0.16 / 0.632 / 0.92 |
| logic: bench_cpu_s | 55.8 | 54.7 |
| reset: unknown outputs / output bits / code bits | 0 / 90 / 42 | 0 / 104 / 56 (pi_word_mismatches 0, commit a525863) |
| sdc: stream / word clock (ns), bench_cpu_s | 0.5 / 2.0, 17.7 | 0.5 / 2.0, 16.4 |
| flow: cells / registers / tie cells | 4,769 / 575 / 62 | 4,862 / 595 / 82 |
| flow: design area (um2) / core (um2) | 602 / 1,400.4 | 608 / 1,418.6 |
| flow: setup / hold slack at ss (ns) | 0.0780 / 0.0481 | 0.1057 / 0.0470 |
| flow: setup / hold slack at ff (ns) | 0.1781 / 0.0193 | 0.1783 / 0.0161 |
| flow: route violations, derate, clocks | 0, 5 %, 0.5 / 2 ns | 0, 5 %, 0.5 / 2 ns |
| flow: detailed-route markers by iteration | 827 / 99 / 50 / 4 / 4 / 0 | 925 / 91 / 42 / 2 / 2 / 0 |
| flow: stubborn iteration CPU s / detailed router CPU | 106 s / 9:56 | 201 s / 11:31 |
| flow: power with the trained run's activity, ss / ff (mW) | 1.43 / 2.38 | 1.35 / 2.24 |
| flow: bench_cpu_s / wall s | 1,001.9 / 747 | 1,099.5 / 643 |

The logic bench's figures are the same to the last digit: the decoded word follows the code with
no added latency. The flow's worst setup endpoint at ss is now a bit of the word
(u_pidec.en[8], 0.1057 ns), the path from the CDR's adder through the decode; it was a trim
register's before (u_cal.code[5], 0.0780 ns): the new worst path has more slack than the old
one had. The 20 flip-flops and their 20 tie cells are 40 of the 93 cells added; the rest are the
decode's gates and the flow's repairs. The trained run's power is 0.08 / 0.14 mW lower at ss / ff
(one run each; not analysed further). The detailed router needed its stubborn-tiles iteration
again, at a dearer 201 CPU s (docs/notes/flow-route-cost.md).
