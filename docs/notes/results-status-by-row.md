# Results tables: each row's status taken from its own line

- Symptom: kascaderx/results.py read signoff's `spec/table.md` and gave the n-th status to the
  n-th row of the limits file. A table in another order, or with one row left out and another
  added, would have put each status beside the wrong row without a complaint; only the count
  of lines was checked.
- Cause: signoff's table names each row in its first column by the row's `about` (its name where
  it has none; signoff writes a `|` in it as `\|`), and the code did not read that column.
- Fix: `results.read_status` matches each line to its row by that label (`table_label`) and
  returns the status by row name. A line of no row, a row given twice or not at all, a unit that
  is not the row's, a line that is not the table's eight cells, a missing header or rule, or two
  rows of one label stop it with one line (exit 2), and nothing is written. The 62 rows of the
  limits file have 62 different labels. Tests: a reordered table (with a status changed on one
  row) gives each row its own; each fault above fails; and the table that
  `signoff sim signoff/kascaderx.toml sdc` wrote (commit 2a30630, build/signoff/kascaderx.sim.sdc,
  both rows met, 33.7 CPU s), its lines swapped, is matched to the limits file's two sdc rows.
- Also: the run line no longer says the run was on a clean clone, which `.ci/run`'s record
  (build/ci-run.txt: commit, date, cores, wall times) does not say; it names the commit, date and
  cores that the record holds.
