# Slicer: the threshold DAC at code 0 moved the trim step (its load on ib)

- Symptom: with the threshold DAC in place at code 0 (commit 96f96c2: sources' gates and the
  parks of their source nodes on ib, 4-fin lvt switches onto di_p and di_n), bench slicer at tt
  gave trim_step_mv 1.4054 against 1.3881, trim_range_mv 42.092 against 41.651 and
  offset_trimmed_mv 4.6557 against 4.572 (`make sim BENCH=slicer CORNER=tt`, schematic, the
  unchanged bench of commit 6b77ec8 run side by side in a second worktree): the whole trim sweep
  1.1 % larger, code for code, and the dies' residuals moved with it.
- What moved it (the trim sweep's codes 0, 31, 32, 33, 63 at tt, no mismatch, 0.01 mV:
  `benches/design/slicer_sweep.py tt FOLDER --codes ends`, with `--sub` edits of the netlist;
  reach to code 63 / to code 0):

  | cell | reach 63 | reach 0 |
  |---|---|---|
  | commit 6b77ec8 (no DAC) | 41.653 mV | 43.102 mV |
  | 6b77ec8 with 50 unconnected dummy transistors | 41.653 | 43.102 |
  | commit 96f96c2 | 42.093 | 43.595 |
  | 96f96c2, sources' gates on vss | 42.222 | 43.695 |
  | 96f96c2, sources' gates and parks on vss | 41.501 | 42.943 |
  | the same, the two switches onto di_p, di_n removed | 41.653 | 43.102 |
  | DAC on a gate line hg cut off from ib at code 0, 4-fin lvt switches | 41.501 | 42.943 |
  | the same, 2-fin slvt switches (unit l=54n) | 41.574 | 43.019 |

- Cause: anything of the DAC on ib at code 0 (its 63 source gates, or its six parked source
  nodes with their 126 fins of diffusion) adds capacitance to ib, whose clocked kick from the
  integrating nodes (through the trim sources' gate-drain capacitance) the trim's sources and
  the bias diode share; with more capacitance the kick and its averaging change, and the trim's
  unit current with them, by about 1 %. The two off switches on di_p and di_n take about 0.36 %
  (4-fin lvt) or 0.19 % (2-fin slvt) off it through their drain load.
- Fix (commit f1be705): the sources' gates and the parks sit on a gate line hg, joined to ib by
  a 4-fin switch only at codes other than 0 and pulled to vss at code 0; the switches onto the
  integrating nodes are 2-fin slvt. What is left at code 0 is those two off switches.
