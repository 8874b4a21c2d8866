# Transient stopped with "timestep too small" at a transmitter corner

**Symptom.** The transmitter and channel alone (50 Ohm a side at the pads), 300 PRBS7 bits,
`tran 1p` (largest step 1 ps by default): ngspice stopped at 8.9875 ns with "Timestep too
small; timestep = 3.1e-24", at the start of one 25 ps transmitter edge; the same deck with the
front end stopped at the same instant. Gear integration, or looser reltol and chgtol, stopped at
the same point.

**Cause.** A breakpoint of the PWL source (edge corners at multiples of 12.5 ps, off the 1 ps
grid) that the time-step control, with a 1 ps largest step, approaches in a step it then cannot
shrink past; it depends on where the corners fall, not on the circuit.

**Fix.** A largest time step of 0.8 ps (`tran 1p TSTOP 0 0.8p`): the same 300-bit run, and a
20 ns channel run, finish (0.5 ps also does, at more cost). The lane uses 0.8 ps.
