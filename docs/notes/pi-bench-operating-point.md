# pi_slice bench: operating point does not converge

Symptom: the pi_slice bench (two slices, four clk_buf, the clock-load stand-ins, clocks through
100 Ohm) stops before the transient in ngspice 45 (tt): direct Newton, dynamic and true gmin
stepping and source stepping all fail, node voltages NaN; the transient op fallback ends with
"timestep too small". `.options klu` and `rshunt=1e10` did not help with the loads in.

What was found: one pi_slice alone with static clocks converges at once; two slices with two
clk_buf converge after gmin stepping (18 s); adding the load inverters on the clk_buf outputs
makes it fail. The first design (AC-coupled self-biased inverters after the integrator) also
had every inverter of the restoring chain at its switching threshold at DC, a long high-gain
chain with no defined level. The cause inside ngspice was not isolated further.

Fix: the benches ramp every supply and the bias current from 0 in 50 ps and start the
transient from zero (`uic`), as a power-up; the outputs settle to 0.1 ps within about 0.9 ns.
A DC-coupled restoring stage was tried so that the outputs would rest at logic levels, but it
did not by itself make the bench's operating point converge, and it stalled at ss
(pi-output-stall.md); the cell is AC-coupled again. A deck that includes these blocks (the
lane) should start the same way or expect the same failure.
