# Transient stopped with "timestep too small" at a transmitter corner

**Symptom.** The transmitter and channel alone (50 Ohm a side at the pads), 300 PRBS7 bits,
`tran 1p` (largest step 1 ps by default): ngspice stopped at 8.9875 ns with "Timestep too
small; timestep = 3.1e-24", at the start of one 25 ps transmitter edge; the same deck with the
front end stopped at the same instant. Gear integration, or looser reltol and chgtol, stopped at
the same point.

**Cause.** A breakpoint of the PWL source (edge corners at multiples of 12.5 ps) that the
time-step control, with a 1 ps largest step, approaches in a step it then cannot shrink past; it
depends on where the corners fall against the step, not on the circuit.

**Fix.** Another largest step: 0.5, 0.8, 1.5 and 2 ps all finished the same run and a 20 ns
channel run. The lane uses `tran 2p TSTOP 0 2p`: the time-step control still takes smaller steps
where the waveforms need them (about 1.4 ps on average in the demultiplexer bench), and it costs
half of what 0.8 ps does (measured on that bench: 360 time points for 0.5 ns against 739).

**Later.** A 3 ps largest step on the B-source deck: 25 % less CPU at tt and the eye within 1.2 mV at tt
and ss, but "Timestep too small" at ff at 2.5 and 3 ps; not taken (docs/notes/ci-cut-dfe-room.md).
