# Interpolator chains: the script's stops lost with breakpoint-free clocks

**Symptom.** With the bench clocks of the `pi` decks changed from PULSE sources to behavioural
sources of the same waveform (kascaderx/pi_meas.py `clock_source`, "ramp"), the load check's
lane-load chains at tt (`build/exp/lcheck.py tt build/exp/lc_tt`, schematic, 2026-12-21) ran every
code to its 12-period limit, and every code read the start code's phase (code 32 and 31 both at
51.555 ps on ckd, where 32 sits 62.5 ps from 0). The log showed the same `meas` crossing at every
stop, 3.684 ns: the first `tran` had run to the stop time of the whole chain.

**Cause.** ngspice-45 honoured the first `stop when time = T` (set before `tran`) but none set
after a `resume`, unless some source set a breakpoint between the resume and T. With the PULSE
clocks their corners always did; with no breakpoint in the deck the transient ran straight
through. Found on a five-line deck (a behavioural sine into an RC, six stops 125 ps apart,
`/tmp` scratch): no source, a PWL source with a corner at each stop, and PULSE sources whose every
corner falls on a stop all ran through; a PULSE source with a corner between each pair of stops
stopped at each to the digit. The deck's own script did not see it: it compares the time it
reached with the boundary only for a transient that stopped short (PI_STALLED).

**Fix.** A stop source (`stop_source`): one PULSE source on its own 1 kOhm resistor, connected to
nothing else, a triangle of 125 ps up, 125 ps flat and 125 ps down, so its corners come one a
period, half a period from the stops (one step cut a period, against the clocks' eight). And the
script now ends the deck when the transient ran past a stop (PI_OVERRAN, refused by
`parse_windows`), so a deck that loses its stops fails instead of measuring the start code. With
both, the same chains at tt took 5 to 6 periods a code and none was retried.
