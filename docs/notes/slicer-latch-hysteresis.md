# Slicer: latch hysteresis

- Symptom: with the trim DAC removed, the slicer's offset at 8 GHz (tt, DC input, decisions of four
  cycles) came out at +15 mV instead of about 0, in a circuit that is symmetric.
- Cause: the NAND SR latch sat directly on the StrongARM outputs so_p/so_n. Its gate-drain
  capacitance couples the latch's state back onto the node that must fall, so a decision that
  changes the latch is slowed and one that repeats is helped: hysteresis, which the bisection reads
  as an offset. The integrating nodes di_p/di_n also ended each precharge about 2 mV apart, favouring
  the last decision.
- Fix: an inverter on each StrongARM output, then a NOR SR latch, so the StrongARM sees the same load
  every cycle; di precharge pmos from 2 to 3 fins and a 1-fin pmos equaliser across di_p/di_n and
  across so_p/so_n while ck is low. Offset without the DAC then 0.06 mV (tt, design run with
  0.12 mV resolution).
