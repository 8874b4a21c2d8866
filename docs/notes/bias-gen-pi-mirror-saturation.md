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
