# pi_slice: duty cycle 59 % from the amplifier-to-inverter threshold

Symptom (tt, code 0, scratch bench): out_p and out_n each high for 58.9 % of the period
(ckd 58.0 %), though their rising edges were still 62.5 ps apart.

Cause: the mirror-loaded amplifier's output rests near its PMOS diode voltage (about 0.42 V)
while the first inverter (1 NMOS fin, 2 PMOS fins) switched at a different level, so the high
and low times split unevenly; each side did so in the same sense, so out_p and out_n overlapped.

Fix: equal inverter sizes and weak cross-coupled inverters (1 fin) between the two first
inverter outputs, so the two sides switch together when the two amplifier outputs cross, which
does not depend on the inverter threshold. Result at tt, code 0: out_p 50.1 %, ckd 50.0 %.

Follow-up: with the cross-coupled pair at bp/bn and the current cells switched at their sources,
the ss run (pi_sweep half 0, SS, 0.665 V, 100 C, rfac = cfac = 1.15) never toggled: out_p sat
at vdd and out_n at 0 from power-up. The first inverters, driven by the amplifier's partial
swing, could not overturn the 1-fin latch, which sees full-swing inputs. The pair now sits at
cp/cn, after the second inverters, where its drivers have rail-to-rail inputs.

Final form: the amplifiers were removed (pi-output-stall.md); each side is AC-coupled into a
self-biased inverter, so it switches at the mean of its own node, which for a node whose second
half-period mirrors the first gives 50 %. pi_sweep half 0: out_p 48.6-50.1 % at tt,
48.3-50.6 % at ss over codes 0-31.
