# bias_gen: the interpolator mirrors out of saturation at ss

- Symptom: bias_gen's Nppid and Nppie (the 1:1 mirrors into the interpolator slices' bias
  diodes) had |vds| 0.232 V against |vdsat| 0.243 V at ss, 11 mV out of saturation, and carried
  7 % less than their diode. Now checked by `benches/design/bias_sat.py CORNER [TEMP_C]`: every
  mirror output of bias_gen (a device whose gate is one of the cell's diodes), at the operating
  point of the blocks it feeds on their own diodes (the interpolators' light chain deck for
  ib_pid and ib_pie, the front-end deck for the rest), held to 50 mV; it exits 1 below that.
  Before (circuit of commit e186332, schematic), Nppid's margin, mV: tt 109.1, ss -10.6, ff 199.0;
  tt at 0 / 100 C 121.2 / 75.0; ss at 0 C 42.0; ff at 100 C 159.7.
- Cause: the slices' diodes hold ib_pid and ib_pie at about 0.43 V at ss (0.665 V supply), so
  the mirrors have 0.22 V; at 12 fins on 20 uA (l=80n) their overdrive, and so vdsat, is too
  large for it. Widening them alone would have widened their diode Npdio too, whose gate pg also
  sets branch 3's Npsub (the slicers' bias share): its Vsg would fall and the slicers' current
  move (the cell's own note: 16 fins cost Npsub 19 % of its current).
- Fix (cells/bias_gen.sp): the interpolator mirrors get a diode of their own. Nmii (a copy of
  Nmir) mirrors iref 1:1 into Npdii (pmos_lvt, l=80n, 48 fins), whose gate pgi drives Nppid and
  Nppie, now 48 fins each: a quarter of the current density. pg keeps its 12-fin diode for
  Npsub. 2 devices and 20 uA more. 36 fins gave 51.3 mV at ss, too close; 24 fins 32.0 mV.
- After (`benches/design/bias_sat.py`, this commit), least margin over bias_gen's mirror
  outputs (Nppid in each case but ff at 100 C, where it is Npsub), mV: tt 165.0, ss 62.9, ff
  242.9; tt at 0 / 100 C 174.0 / 139.8; ss at 0 C 102.2; ff at 100 C 199.5. Nppid's current
  20.9 / 20.5 / 21.4 uA at tt / ss / ff (20.0 / 18.8 / 20.8 before). The slicer replica Nsrep
  (gate at vdd, below saturation by design) is printed and not held.
- Bench pi (`make sim BENCH=pi CORNER=ss`, schematic), before (the last sign-off run of the main
  line, the eight-core clean-clone sign-off run of commit 44a03b0) / after (commit 131ecd2, KASCADERX_JOBS=1): step 2.454 / 2.454 ps, INL
  1.605 / 1.537 ps, edge spacing 30.37 to 30.55 / 30.38 to 30.54 ps, worst code-change transient
  6.86 / 6.76 ps settling in 0.581 / 0.581 ns, settled spread 0.094 / 0.086 ps, phase at code 0
  75.23 / 74.97 ps, clk_buf delay 17.13 / 17.13 ps, ckd rise / fall 11.38 / 10.89 and 11.35 /
  10.86 ps, ck2g period 501.22 / 501.19 ps, load shift at most 0.0019 / 0.0022 ps, windows at
  most 8 / 10 periods (mean 6.52 / 6.66); no code retried. Bench CPU 964.7 / 1212.6 s (the
  after run shared the machine with a lane run).
- The lane's energy at tt rose from 0.1861 to 0.1980 pJ/b with this and the level shifter's bias
  diode (docs/notes/frontend-bias-pole.md), given codes, die 1 (docs/notes/demux-do-crossing.md).
- Bench pi at tt, before (the eight-core clean-clone sign-off run of commit 44a03b0) / after (commit 131ecd2): step 2.846 / 2.862 ps, INL
  1.964 / 1.948 ps, edge spacing 30.50 to 30.75 / 30.51 to 30.75 ps, worst code-change transient
  7.47 / 7.45 ps settling in 0.500 / 0.500 ns, settled spread 0.096 / 0.089 ps, phase at code 0
  55.23 / 55.24 ps, clk_buf delay 13.10 / 13.10 ps, ck2g period 501.35 / 501.36 ps, load shift at
  most 0.0008 / 0.0008 ps, windows at most 8 / 8 periods; no code retried.
- Bench pi at ff, before (the eight-core clean-clone sign-off run of commit 44a03b0) / after (commit a75de20's circuit, which is 131ecd2's,
  KASCADERX_JOBS=2): step 3.787 / 3.777 ps (the stretch row at ff, already pending at 3.79 ps,
  stays missed), INL 3.236 / 3.224 ps, edge spacing 30.56 to 30.82 / 30.59 to 30.81 ps, worst
  code-change transient 7.62 / 7.50 ps settling in 0.392 / 0.392 ns, settled spread 0.092 /
  0.091 ps, phase at code 0 40.57 / 40.65 ps, load shift at most 0.0006 / 0.0006 ps, windows at
  most 6 / 6 periods; no code retried.
