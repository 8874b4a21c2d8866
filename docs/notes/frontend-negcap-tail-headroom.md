# Front end: negative-capacitance tails near the edge of saturation at ss (long tails)

- Symptom: with every tail of ctle_stage and its diode moved to l=80n (twice the fins) to cut
  the front end's offset, the negative-capacitance tails Nnct_p, Nnct_n (l=80n, 8 fins) were
  23 mV above vdsat at ss (benches/design/frontend_op.sp, code 3; 81 mV in the first cut at
  l=20n, 4 fins). Their source node sits a pair's Vgs below the output common mode, and the
  longer device's vdsat is about 50 mV higher at the same current.
- Cause: the mirror ratio was kept by length and fins together (W/L), which keeps the current
  but not the saturation voltage: at l=80n the diode's 8 fins set a higher overdrive for the
  same current density than the first cut's 4 fins at l=20n did.
- Fix: the negative-capacitance tails at l=40n, 5 fins (the same W/L as the 8-fin l=80n diode,
  20.4 uA at tt against 19.3 uA in the first cut): 42 mV at ss, 84 mV at tt, 111 mV at ff. Their
  threshold sigma is 9.5 mV (15 mV in the first cut). The pair's gm x Rl, 0.56 at tt, 0.47 at
  ss, 0.63 at ff, stays below 1 (cells/ctle_stage.sp).
