# Lane: where the simulation time goes, and what was changed

**Symptom.** The transistor lane (390 UI at tt, 1947 BSIM-CMG devices, the 200-section channel)
cost 3.88 CPU s a simulated UI on this 8-core machine (1512 CPU s; schematic, ngspice 45, one
thread), which makes the lane the longest job of a sign-off run.

**Where the time went** (3 ns of the lane deck at tt with its own options, counted from 1 ns to
3 ns by ngspice's `option acct`; the figures of one run, the machine's load moves CPU time by
12 to 15 %):
- device evaluation 82 % (the OSDI BSIM-CMG model is evaluated at every Newton iteration of every
  time point, for devices whose inputs never move too: there is no bypass), matrix factor and
  solve 13 %, truncation error 2.5 %, output and bookkeeping 2 %;
- 709 time points a ns against the 500 that the 2 ps largest step allows: each corner of a PULSE
  or PWL source is a simulator breakpoint, after which ngspice restarts at a tenth of the step
  (0.2 ps) and doubles back to 2 ps. The four clocks put a corner every 15.6 ps; 383 of 1418
  points lay within 2 ps after a clock corner;
- by block (each removed in a private copy to measure its share, not as a design change): the
  four demultiplexers 56 %, the static decoders, trim DACs and code inverters 29 %, the channel
  nothing measurable (its 2800 unknowns are cheap linear stamps).
Not worth it: KLU instead of Sparse (solve time halves, load time grows by as much), Gear
integration (more iterations; the slicer input moved by 13.5 mV), a looser vntol (2 % fewer
iterations), trtol (once the breakpoints are gone the step sits at its 2 ps limit at 998 of
1001 points, so the truncation error never sets it).

**Changes taken** (none changes what a block does):
1. The bench's clocks and transmitter are B sources of `time` with the same waveforms: the clocks
   the PULSE shape with 15 ps linear edges (`kascaderx/lane.py`, `clock_wave`), the transmitter
   `pwl(time, ...)` with the same corners and a hold point at 1 s (`kascaderx/prbs.py`,
   `write_tx(..., breakpoints=False)`). A B source sets no breakpoints. Time points fall from 709
   to 501 a ns; against the base the slicer input moves by at most 1.1 mV and its zero crossings
   by 0.1 ps; against a run at a 1 ps largest step the B-source run is 3.7 mV / 0.36 ps off and
   the PULSE run 2.8 mV / 0.28 ps. Work (time points x iterations x devices) 0.78 of the base.
2. The demultiplexer's static strap is folded into two cells, `demux_1to4` and
   `demux_1to4_late` (67 fewer devices; all sixteen streams in order at tt, ss and ff in
   `benches/design/dig_demux.py`).
3. The interpolator's decoder is built of transmission-gate multiplexers: 102 devices a slice
   instead of 172, the same function (`cells/pi_slice.sp`).

**Not taken.** Moving the interpolators' decoder and the slicers' code inverters into the
synthesised logic would cut about 400 more devices (a private-copy run of the whole lane with
every change: 2.55 CPU s a UI at tt, 0 errors in 295 bits, eye 173.3 mV against 173.5 mV), but
it changes the ports of `pi_slice`, `slicer` and `rx_lane` that the specification's page "kascaderx blocks and ports" fixes. Note for
anyone who tries: ngspice 45 reads at most 100 nodes on one subcircuit instance; with 101 the
100th (the lane's vdd) became a new node and the lane ran unpowered without an error.

**Measured after the changes:** see the README's benchmark line (the lane's CPU seconds a bit at
each corner from the sign-off run).

**Later: a leaner demultiplexer** (docs/notes/demux-quarter-rate-load.md). The load register on a
local quarter-rate clock, no load multiplexers or enable on the fast clocks: 693 devices in the
four demultiplexers instead of 881, 1588 in the lane instead of 1776. Measured (schematic, die
1, the lane at tt on R5's trained codes, `build/venv/bin/python -m kascaderx.lane --corner tt
--dir DIR --codes boost=2,tde=29,tdo=30,tee=21,teo=42,tfe=47,pi=51`, the former circuit from an
unchanged copy of commit f3e6a2a and the new one at commit 77b72c8 run side by side, so both
saw the same load of a shared machine): the transient's CPU time 911.6 s before, 798.9 s after
(2.34 and 2.05 s a UI, -12 %); the whole command 939 and 823 CPU s. The saving follows the
device count (-10.6 %): the cost is still device evaluation at every point, and the
demultiplexers' share of it fell from 56 % to about the share of their devices. The same
command on the former circuit alone earlier, on a lighter machine: 787.0 s (2.02 s a UI), which
shows how far the machine's load moves these figures. So the lane is at about 2 CPU s a UI, not
the 1.5 aimed at: the rest lies in blocks outside the demultiplexer (the interpolators' decoders,
trim DACs and code inverters, 29 %, whose move into the logic changes fixed ports).

**Later still.** The run's length: docs/notes/lane-settle-tail.md (362 UI in place of 390, the
bits compared kept). The interpolators' decoders moved into the logic, measured and not taken:
docs/notes/lane-decoded-pi-code.md.
