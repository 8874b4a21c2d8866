# Slicer: the threshold DAC's switches onto the integrating nodes, one a bit (tried, replaced)

- Tried: one set of sources for both signs (bit k: nmos_lvt l=42n, m = 2^k, gate ib, its
  magnitude switch and park below it, all drains on one node hd), hd steered by a 4-fin sign
  switch (hs or hsb) to a node hxn or hxp, and each of those joined to its integrating node by
  six 2-fin switches in parallel, gated by the six code bits, so that at code 0 both sides see
  only their off switches (an OR of the bits without logic).
- Symptom: steps of 4.74 mV at the carry 15 to 16, 5.41 mV at 31 to 32 and 0.28 mV at 32 to 33
  against about 1.3 mV around them, with hs high and low alike (schematic, tt, no mismatch,
  trim code 32, a scratch script running the bench's threshold sweep (as `benches/design/slicer_sweep.py tt FOLDER --knob h --codes ...` now does) on the working tree of commit 6b77ec8 with the cell
  changed).
- Cause: the number of parallel switches that conduct is the number of set bits, so the
  resistance between each integrating node and the DAC (and how much of the shared node's
  capacitance the selected side carries, and the switches' own channel charge) changed with the
  code's bit count, not with its value: a step that turns four bits off and one on (15 to 16)
  moved the threshold by 3.4 mV more than its current did.
- Fix: one 4-fin switch a side gated by en, the OR of the six bits (a static NOR and an
  inverter), so that what joins each integrating node to the DAC is the same at every code but 0.
