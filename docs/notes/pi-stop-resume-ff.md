# Interpolator chains: "timestep too small" at ff on the next-stage load

**Symptom.** The first bench `pi` on the next-stage load (commit f41aae9,
`benches/pi.py --corner ff --dir build/runs/pi_ff`, schematic) ran at tt and ss, but at ff both
64-code chains aborted in their fourth code's window: `doAnalyses: TRAN: Timestep too small;
time = 2.9615e-09, timestep = 2.5e-24: trouble with node "ck0"` (chain 1 at 3.024 ns). The deck's
script then kept stopping at boundaries that the aborted transient never reached, read the same
last crossings at each, and ran every later code to its 12-period limit before the deck ended.

**Cause.** The demultiplexers' clock-pin gates (kascaderx/pi_meas.py `DEMUX_PINS_SUBCKT`) then
loaded their ckb, cksb and ck2ga outputs with inverters of the flip-flop clock pins' fins (18 + 36
fins on ckb) whose own outputs carried only a 0.15 fF wire: nodes that switch far faster than any
node of the lane. At ff they stopped the step. Found by elimination at ff on chain 1's first
codes (31 -> 32 ... 35, build/runs/exp): the same codes with fixed windows and PWL code sources,
no stop or resume, aborted the same way (2.899 ns, the same 24 ps into a period as 3.024 ns);
with the slicers alone on the clock nets, and with the fix below, they ran to the end. A lead-in
of 750 ps (stops on the ck0 source's period start) had let chain 0 through but not chain 1, and
`.option itl4=100` or `method=gear` did not help.

**Fix.** Those loads are now gate capacitance alone: the same fins, each device's source and
drain on its rail, so nothing switches behind the demultiplexers' inverters, which stay the
demultiplexers' own devices on the clock nets. The lane check of bench `pi` (codes 0, 1, 32, 33
with the lane's whole load) measures what the stand-in moves. The script also checks after each
`resume` that the transient reached the boundary and ends the deck at once if it did not
(`PI_STALLED`, refused by `parse_windows`), so an abort costs no more runs.
