# Touchstone channel: fitting the 4-port into a passive subcircuit

Failures met while building kascaderx/touchstone.py on the channel bench's own 4-port (benches/channel.py
--standalone, tt: 1 Hz to 50 GHz, 15.150 dB at 8 GHz); each with its cause and the fix kept.

1. The phase delay taken out left a fit that missed by 0.2 in |S21dd|. Cause: on a lossy line the slope
   of the through's phase to 8 GHz (510 ps, channel_check.bulk_delay) lies behind the response's front
   (the impulse first reaches 1 % of its peak at 440 ps); the remainder starts 70 ps before t = 0, which
   no rational model with stable poles follows. Fix: the lines carry the front (impulse at 1 % of its
   peak, less one period of the top frequency: 420 ps); the through's remainder then fits to 1e-5 with
   10 pole pairs.

2. With the lines on the transmitter-end ports the transmitter-end reflections could not be fitted (rms
   error 0.24). Cause: taking the lines off moves those reflections 2 line delays early, so their first
   840 ps lands before t = 0. Zeroing that block instead made the target active (largest singular value
   1.12 where the AC-coupled network is near lossless). Fix: a time gate keeps the block's part from
   2 line delays on (late_part); the gate's impulse response needs a taper over the top 20 % of the band,
   else what arrives near t = 0 rings at 50 GHz past the gate (0.68 in |S11| at the top), and the slow
   part (the AC coupling, 10 us) is kept by taking out the record's quiet level before the gate. The
   gated target stays passive (1.000000) and fits to 3e-4.

3. scikit-rf's passivity_enforce left the fit at a singular value of 6e3 near 1 Hz. Cause: it samples
   linearly from 0 Hz, so the residues of the AC coupling's kHz poles are all but unseen. The fit's own
   violations sit above the band (the receiver-end reflection, 0.88 at 50 GHz and rising with the pads,
   overshoots to 1.04 at 80 to 500 GHz). Fix: it is still tried first; then enforce_passivity perturbs
   residues on a logarithmic-then-linear grid with 8 poles added above the band, the change charged at
   the fit's frequencies (and lightly above the band). Some rungs of the ladder still cannot be made
   passive within the error bound; the next rung is tried.

4. The fit's ngspice pulse was 2 to 5 % off while the same model, evaluated in Python to 1 THz, agreed
   with the file's pulse to 0.02 mV. Cause: scikit-rf's netlist puts each state on 1 F, so a pole with
   more than 160 GHz of real part has a resistor below 1e-12 Ohm, and ngspice raises it to 1e-12 Ohm
   with only a warning in the log ("Value of resistor ... is too small"): an ac run showed a constant
   1.7 % error in the through. Fix: every resistor of the fitted netlist is written as the conductance it
   is (a G element across its own nodes); the pulse then agrees to 0.03 %.

5. A fit of 30 pole pairs took over 10 minutes (and two minutes for 20). Cause: numpy's OpenBLAS ran
   several threads on the shared machine. Fix: the module sets OPENBLAS_NUM_THREADS (and OMP, MKL) to 1
   unless the environment sets them, before numpy is imported (so it holds for the CLI; a process that
   imported numpy first keeps its own); the same fit takes 3 s. The tests run the fit through the CLI.

6. On another machine (an AMD EPYC host) the same code refused this file on every rung. Cause: the
   vector fit's pole set depends on rounding (condition numbers near 2e10): at 30 pairs it parked a
   pair at -1.42 + 122.5j GHz, above the band (a singular value of 3.4 there), and enforce_passivity,
   holding only each round's own violations, went round 70 to 150 GHz on the 40-pair fit until it
   was 2.5 times the error bound off. Fix: the enforcement keeps every round's worst samples as
   constraints (a least-distance step), and a failed rung with poles above the band is fitted again
   with them moved into it; the file then passes at 30 pairs (rms 2.7e-4, pulse 0.033 %) with three
   OpenBLAS kernels and two numpy/scipy builds. Details: touchstone-fit-machine.md.
