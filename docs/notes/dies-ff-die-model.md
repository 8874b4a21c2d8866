# Dies 1 to 8 at ff on the die's own model: four runs stop in the model's checks

**Run.** `build/venv/bin/python -m kascaderx.dies --dies 1-8 --corners ff --parallel 8
--jobs-each 1` on commit `b4defd3` (schematic, 2026-12-22, eight points side by side on eight
cores), the record in docs/dies-ff.md, written by kascaderx/dies.py.

**Seen.** Dies 1, 6, 7 and 8 meet every limit: 0 errors in 304 bits each, eyes 249.0 to 267.6 mV.
So the do demultiplexer's crossing, now on one clock net, holds on four dies at ff. The other four
stop before the transistor lane, in checks of the link model that bench lane now builds from the
die's own block runs:
- dies 2, 3 and 4: the model's tail check. For one boost code each (3, 0 and 1), a step's
  difference from the front end's linear step does not decay to within 5 mV over the span's last
  16 UI. The ends are 0.7 to -0.8, -3.8 to -8.2 and 0.7 to 11.3 mV.
- die 5: its data slicer de's measured trim table is not monotonic between codes 43 and 44
  (-0.07 mV a code), and the table the training uses refuses it.

**Cause.** Not established. Before bench lane's model became the die's own (the pulse runs and the
slicer tables were matched), these checks never saw a die's offsets. What has to be settled:
1. whether a die's offset, carried through the pulse deck with the front end at its trim, leaves
   the front end off its linear region in the tail;
2. whether the die's pulse decks' plain operating-point start, tried first since commit
   `02a175d`, settles a different state;
3. whether a step of -0.07 mV is the measurement's resolution rather than the trim's.

**Fix.** None yet. Dies 1 to 8 at ss were not run again.
