# A long, measured-like channel: refused by the fit, then by its own delay

**Symptom.** `python -m kascaderx.touchstone tests/cases/channel_long.s4p` (the project's
measured-like file: a 7.5 ns cable between two board routes with a via stub, 7975 ps of delay,
12.5 dB at 8 GHz, 10 MHz to 40 GHz in 20 MHz steps, seeded noise on every point) was refused after
the four rungs of the pole ladder, rms errors 0.0229, 0.0223, 0.0247 and 0.0235 against a bound
of 0.002; a channel bench run of its source subcircuit stopped at once ("the transient pulse is
not a positive pulse": its 4 ns transient ended before the pulse came), and every bench refused a
delay over 10 UI.

**Causes.**
1. The error bounds were absolute (2e-3 over the 16 responses, 1e-3 over the 12 the receiver
   sees). The file's noise alone (2e-4 floor and 1e-3 of the response) is 5e-4 to 1.4e-3 on the
   through, so no fit of a measured file could meet the second bound however good; and a reflection
   of a few per cent was held no tighter than the through.
2. The far-end reflections: with the lines out, the receiver end's echo off the cable's far end
   and the through's echo of its two ends sit 16 ns (two flights) inside the delay-free network:
   3.9 % of the receiver end's largest |S| and 1.2 % of the through, which no rational fit of the
   delay-free network holds (the errors did not fall from 20 to 60 pole pairs: through 1.59, 1.21,
   1.20, 1.20 %).
3. A first time gate interpolated the file onto a 10 MHz grid from 0 Hz: a response 16 ns long
   turns by 2 rad in the file's 20 MHz step, and linear interpolation between two points shrank it
   to 77 % there and folded the rest half a record away, where the gate did not cut it.
4. The transmitter-end block's gate (late_part) took its quiet level from the record's second
   quarter, 12.5 to 25 ns for a 10 MHz step: inside a long channel's reflections. On the ac run of
   the source subcircuit that made the delay-free network active at 1 Hz (largest singular value
   1.33).
5. The channel bench's transient was 4 ns long whatever the channel, and the benches refused any
   delay outside 2 to 10 UI.

**Fixes.**
1. Bounds relative to the response (rel_error): 0.5 % over the through, 2 % over the receiver end,
   5 % over all 16; the absolute rms error is stated. The bench channel's file now passes at 20
   pairs (through 0.07 %, pulse 0.04 %), where it passed at 30 before.
2. A gate where the user asks for it (`--gate-ns`, `make lane GATE_NS=`), and a refusal that names
   the far-end reflections and the gate that would cut them; with a gate of 7.8 ns the file passes
   at 20 pairs (before the coupling of docs/notes/fit-dc-coupling.md was added: through 0.21 %,
   receiver end 0.15 %, pulse 0.047 % into 50 Ohm and 0.045 % into 75 Ohm; with it 0.35 %,
   0.85 %, 0.077 % and 0.100 %). Without the gate the refusal now reads "... best try 40 pairs:
   error 2.31 % (1.05 % through, 2.7 % receiver end); 4.2 % of the through's or the receiver
   end's largest |S| arrives one flight (7.88 ns) or more after the front: far-end reflections
   ...; a gate cuts them (--gate-ns 7.8, make lane GATE_NS=7.8)".
3. The gate works on the file's own grid (after_part): the real impulse response whose spectrum is
   the file's points and their mirror images, on whole or half steps from 0 Hz, gated and taken
   back to the same points exactly; a test holds an echo of 0.05 at 16 ns to 2e-3 on both grids.
4. Both gates take the quiet level from the record's last quarter before its wrap.
5. The delay first, from S21dd alone (channel_check.flight_delay), before any run or fit; the
   channel bench's transient as long as that delay asks (tran_stop: 4 ns for the fixture, 11.5 ns
   for this file); the lane runs any channel with its bulk delay out (touchstone.run_lines:
   shorter lines for a Touchstone file, the fit of its own ac run for a long SPICE channel) and
   prints the channel's own delay apart.
