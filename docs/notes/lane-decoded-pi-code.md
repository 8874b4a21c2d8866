# Lane: the interpolator code decoded in the logic (fewer devices a time point)

An attempt at the transistor lane's cost (docs/notes/lane-cost.md): the cost a UI, set by
device evaluation at every Newton iteration of every time point (82 % of the run), for devices
whose inputs never move too.

**Which static devices cost what.** By device count (the cost follows it: docs/notes/lane-cost.md,
the lean demultiplexer), of the lane's 1588 transistors (kascaderx/mismatch.py's table,
commit `44a03b0`): the two interpolator slices' decoders 204 (102 a slice: code inverters,
XOR multiplexers and cell enables; 12.8 %), the four slicers' trim-code inverters 48 (3.0 %),
the four slicers' trim DACs 168 (their sources, switches and park switches, which steer the
current and stay), the front-end trim's and the boost codes' inverters a few more. A private
copy of the lane at tt (matched, the tt codes, 48 UI from its own operating point; the
decoders' 204 devices taken out and their enables held at the code's levels by 1 kOhm to a
rail; build/lc/prof, not committed) took 124.8 CPU s against 159.3 s for the same deck with
the decoders (operating point included, one after the other on the shared machine).
Taking the interpolators' decoders out is the largest saving for the least ripple: the slices'
ports grow from 6 to 20 and rx_lane's instance from 68 to 82 nodes, under ngspice's 100, so
the instance needs no split. The slicers' 48 inverters (3 %) would add 24 ports (106 nodes:
the instance split in two) and change bench slicer, bench ctle's slicer loads and the model's
decks for 3 %: not taken.

**The change** (built and measured, not taken: kept on the branch lanecost-decode, on top of the
commit that adds this note): cells/pi_slice.sp
takes 20 enables (en_ip_0..3, en_ip_e and the same for im, qp, qm: one a current cell, a one-hot
word of four a weight) in place of c_0..c_5, its decoder gone (203 to 101 devices); rx_clocks
and rx_lane carry the 20 lines (2 fF of wire each); kascaderx/lane.py drives them from
pi_enables, the decoder's function; rtl/pi_decode.sv is the logic's decoder, tested against
pi_enables for the 64 codes in Icarus (tests/test_pi_decode.py). The committed cell's own
decoder gave the same 1280 enables for the 64 codes (an operating point of one slice a code at
tt, build/dec/equiv.py, not committed). The lane: 1384 transistors.

**Measured** (kascaderx.lane --codes with the last sign-off codes, die 1 as drawn, 362 UI,
schematic; the branch's tree in build/dec/tree):

| corner | run | bits | errors | eye (mV) | width (UI) | latency (UI) | energy (pJ/b) | ckd phase (ps) | lane_cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | binary code (commit `36f8c18`) | 304 | 0 | 272.305 | 0.872 | 13.6787 | 0.186176 | 44.7935 | 1038.1 |
| tt | decoded | 304 | 0 | 272.305 | 0.872 | 13.6787 | 0.186171 | 44.7924 | 863.1 |
| ss | binary code | 296 | 0 | 235.420 | 0.864 | 14.3649 | 0.150576 | 51.2089 | 954.2 |
| ss | decoded | 296 | 0 | 235.419 | 0.864 | 14.3649 | 0.150561 | 51.2068 | 757.4 |

The same 11325 time points at tt and at ss; the eye within 0.001 mV, the data clock within
0.002 ps, the energy 0.003 to 0.01 % lower (the decoders' leakage). The CPU seconds of the full
runs are not comparable (they ran at different times on the shared machine, load 10 to 14).
Side by side: the first 100 UI of each tt deck (the same .ic state, `tran` cut to 6.25 ns,
`rusage all`; build/lc/pair, not committed), the two started together, twice:

| pair | binary code: transient / load (CPU s) | decoded: transient / load (CPU s) | decoded against binary |
|---|---|---|---|
| 1 | 191.8 / 164.4 | 169.7 / 145.5 | -11.5 % |
| 2 | 189.5 / 162.0 | 156.2 / 134.8 | -17.6 % |

The same 3140 time points and 12898 / 12900 iterations in each; circuit equations 6721 against
7159. So the decoded code saves about 14 % of the cost a UI (11.5 to 17.6 %), a little more
than its 12.8 % of the devices: from the sign-off run's 1.9 to 2.0 CPU s a UI to about 1.65.
With the shorter run (docs/notes/lane-settle-tail.md, -7.2 %) the transistor run would fall by
about 20 % in all. The aim of 1.3 CPU s a UI is not reached by either: what is left is the
devices that switch (the demultiplexers, slicers, interpolators' current cells and restoring
stages, dividers) and the front end, evaluated at every point.

**Not done** (so the change is not taken): the logic's top (rtl/rx_logic.sv) still puts out the
binary code pi_0..pi_5, and pi_decode is not instantiated in it; the flow (its pins, the
activity record of flow/activity_tb.v and tests/cases/activity_record.vcd, OUT_BITS), the logic
bench's testbench, kascaderx/pi_meas.py (the decks of bench pi and of the light run that the
lane's training and make dies read: they drive c_0..c_5 and ramp each bit at a code change;
decoded, 20 lines would ramp) and benches/design/pi_sweep.sp still take the binary code, so on
the branch only a lane on given codes (kascaderx.lane --codes) runs; the flow, sdc, logic,
reset and pi benches were not run on the change. With bench pi the code-change
transient (code_change_peak_ps) would need measuring again, as the enables would switch in the
logic, not in the cell.
