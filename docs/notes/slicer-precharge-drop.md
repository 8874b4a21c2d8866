# Slicer: trim current against the precharge

- Symptom: first cut, +10 mV inputs decided wrong, and di_p/di_n sat near 0.3 V while ck was low.
- Cause: a unit current of 2 uA (10 uA over a 5-unit diode) put 128 uA of trim current through the
  2-fin precharge pmos of di_p/di_n; the nodes never reached vdd and the cross-coupled nmos stayed on.
  The step this gave was also several times the target.
- Fix: unit current 0.263 uA (diode of 38 units), 16.8 uA in all; di precharge pmos 3 fins.
