# Front end: output common mode cannot hold with a fixed bias current

**Symptom.** Every front-end stage is resistor loaded, so its output common mode is
vdd - I x Rl. With I fixed (mirrored from the bench's 20 uA), no drop D = I x Rl keeps the
equaliser output inside 0.45 V to 0.55 V at both ends: 0.665 - 1.15 D at ss asks for
D <= 0.187 V, 0.735 - 0.85 D at ff asks for D >= 0.218 V. This was found by that arithmetic before
the first run; no fixed-current version was simulated.

**Cause.** Supply (+-5 %) and resistor spread (+-15 %) move the drop and the supply the same way
at each corner.

**Fix.** bias_gen makes the front end's three bias currents from a PMOS diode into a resistor,
I = (vdd - Vsg) / Rref, so I x Rl is a resistor ratio times (vdd - Vsg). Measured
(benches/design/frontend_op.sp): equaliser output common mode 0.503 V (tt), 0.479 V (ss),
0.517 V (ff). The slicer and interpolator currents still come from the bench's reference.
