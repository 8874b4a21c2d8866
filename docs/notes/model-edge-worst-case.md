# Link model: a worst case from both steps added up their window effects

**Symptom.** The model's first worst case searched every bit pattern with the rising step for
rising edges and the falling step for falling edges (`kascaderx/model.py`, worst_levels). At
tt (model, from the schematic pulse runs) it gave 106.6 mV at boost code 3 and 143.0 mV at code
0, against 139.0 and 203.3 mV from the pulse alone over its 32 UI span, and a PRBS7 eye of
-76 mV: the search had found patterns that no circuit run shows.

**Cause.** The search adds the difference of the two steps at every pair of edges in the
history, thousands of them with the tail. The measured steps differed by what the run's windows
leave, not by the circuit: the fall starts from a run of ones only 32 UI long (4 mV short of
settled), the rise carries the single one's tail, and both carry the slicers' 8 GHz kickback
ripple (spikes of 15 to 19 mV at each slicer's rising clock edge, of the sign that opposes the
last decision). The PRBS7 check also missed the settled state before its oldest edge.

**Fix.** The rise less the single one's tail, the fall taken against the rise carried on (its
smooth tail plus the ones' ripple profile), the ripple averaged out of both steps from 1.5 UI
after the main cursor on (a level of the state, stated as `kickback_ripple_mv`, not an edge
response), and the worst case taken once with the rising step for both kinds of edge and once
with the falling step, the lower kept at each instant (what the two steps still differ by over
one clock period's mean: 1.8 to 2.7 mV at tt). Then at tt: code 0 196.3 mV, code 3 138.0 mV
worst case; over the lane's 295 PRBS7 bits the same responses give 243.5 and 169.8 mV, against
the transistor lane's 173.5 mV at code 3 (the datasheet's lane table as it stood at commit `f97cf9a`).
