# Front end: device noise at the slicer input, and the impedance scaling that cut it

- Symptom: the front end's output noise at the slicer input (ngspice `.noise`,
  kascaderx/noise_meas.py, from 15.9 kHz to 1 THz, lane load; schematic) was 11.83 / 9.97 /
  12.24 mV rms at tt / ss / ff (boost codes 1 / 1 / 2, the model's picks), so
  `model.noise_mv_rms` (with the slicer's 1.7 to 2.1 mV in power) was 12.0 / 10.2 / 12.4 mV,
  against an aim of 6 mV at every corner for the margin at an estimated 1e-12. Referred to the
  pads it was 32 to 54 nV/sqrt(Hz), against 0.9 nV/sqrt(Hz) for the 50 Ohm source and
  termination.
- Cause: the level shifter is a heavily degenerated pair (gain 0.46 at high frequency, 2 kOhm
  loads, split tails): two thirds of the noise power was its own (tt, code 1, each device's
  integrated noise from a `.noise` run with per-device output: tails 26.7 %, loads 25.8 %,
  degeneration 9.4 %, pair 2.1 %), a fifth stage 1's, a twelfth the trim's. The split tails'
  noise is differential: with 7.2 kOhm between the sources at high frequency, about 80 % of a
  tail's noise current goes into its own side's load. 77 % of the noise power lies above 8 GHz
  (the stages' boost and the negative capacitance), so the band is set by the front end's own
  roll-off (50 GHz holds 98 %).
- Fix (commit 0788373, design figures on that commit): impedance scaling. The level shifter and
  its trim by 8 (m=8 on its transistors, resistors an eighth, capacitors 8 times, the trim's units
  16 fins at l=1200n), both equaliser stages by 4 (they are one cell, so they scale together),
  and capacitors on the three inter-stage nets (levels/rx_frontend.sp, Cbw_*) that bring the
  fixed part of each node (wires, the four slicers, stage 1's input on the level shifter's
  node) to the node's scale, so that every time constant stays where it was. Every current
  density, dc level, gain and peaking is the unit design's; each noise voltage falls by the
  scale in power. Front end's noise on that commit: 4.89 / 3.89 / 5.50 mV rms at tt / ss / ff
  (codes 1 / 1 / 2; benches/design/frontend_noise_shares.py, which runs noise_meas's front-end deck
  with per-device output); on the final commit 3c00939 (attempt 3 below) 4.92 / 3.91 / 5.59 mV, shares
  at tt: level shifter 52.4 %, stage 1 30.9 %, stage 2 10.9 %, trim 5.3 %.
  Cost: the front end's current from vdd rises from about 0.59 mA to 3.13 mA at tt (the level
  shifter 1.35 mA, trim 0.20 mA, each stage 0.79 mA): about +0.11 pJ/b at 16 Gb/s (calculated);
  no transistor and no time point is added (m= multiplies within each instance); six capacitors
  are added.
- Attempts:
  1. The same scaling without the band-holding capacitors (level shifter by 8, stages by 3): 8.91
     mV rms at tt, code 1. The low-frequency density fell as expected (43 to 19.7 nV/sqrt(Hz)),
     but the fixed capacitances (wires, slicers) had become small against each scaled node, the
     bandwidth rose and the density's peak moved from about 10 GHz to 12 to 20 GHz (21 % of the
     power below 12 GHz against 47 % before), giving back most of the gain. Not kept.
  2. Level shifter by 8, stages by 4, with the capacitors (commit 0788373), the trim's units at 16 fins and
     l=1200n (the plain scaling of 2 fins): the noise figures above; bench ctle, the lane at ss
     and bench model at tt and ss ran clean. Bench model at ff failed: "tail check: a step's
     difference from the front end's linear step does not decay over the span's last 16 UI"
     (boost code 3; 2.12 mV at the window's start, -0.38 mV at its end). Cause: the trim's unit
     gates are most of the capacitance of the level shifter's bias node ib_ls, whose diode was
     not scaled; 8 times the gate area (about 1.2 pF) put the node's pole near 40 MHz, a 4 ns
     time constant, so a full-swing step's disturbance of the bias line recovered over some 64
     UI, past the model's 2 ns fit. Fix (commit 3c00939): the units at 6 fins and l=450n, 8 times
     the unit design's W/L at 1.1 times its gate area (a unit's threshold sigma 2.6 mV against
     2.7 mV): attempt 3, kept. The node's pole was then taken to be back near 0.3 GHz, a figure
     calculated from the units alone; measured with the level shifter's tails on the node as
     well (bench ctle's `bias_ls_pole_ghz`, circuit of commit a5a0cf0, schematic) it was 0.203 /
     0.185 / 0.208 GHz at tt / ss / ff, a 12-UI memory, and the level shifter's bias diode was
     then scaled with its current (commit e186332): 1.49 / 1.35 / 1.55 GHz (design note "Front
     end: the level shifter's bias node was a 12-UI memory"). The same figures, 1.491 / 1.345 /
     1.549 GHz (408.0 / 561.1 / 304.7 Ohm at dc), from kascaderx/frontend_meas.py bias_pole (the
     function behind `bias_ls_pole_ghz`) called alone at boost code 0 at each corner on commit
     b339a63, schematic, 441 ac points a corner, 0.8 CPU s in all. Bench model at ff then passes (code 3's step memory
     decays in 265 ps), and the trim's step and reach are unchanged (5.66 / 165.1 mV at ff,
     boost code 0).
- Weighed and not taken: a level shifter with little or no degeneration (its tails' noise then
  common mode, lower loads at the same current: about a tenth of its noise power, calculated);
  the degeneration keeps the stage linear at the pads' full swing, which the link model's
  superposition and the pd_eye agreement rest on, and the low-frequency shelf would have to move
  to a large capacitor across a small resistor. A sign-magnitude trim (units dumped to vdd at
  the zero code, so that its noise follows |code - 32|): not built in this step; its share is
  7 % now.
- Slicer: unchanged (1.7 to 2.1 mV in power). Bench model (standalone, `benches/model.py
  --corner C`) on commit 3c00939: `noise_mv_rms` 5.22 mV at tt, 5.85 mV at ff (front end 5.59 at
  boost code 2, slicer 1.73), against 11.97 / 12.37 mV before; 4.42 mV at ss (10.18 before). All within the 6 mV aimed at; ff has the least room (0.15 mV).
