# make dies and make wire-sweep: every point refused on the lane's first line

**Symptom.** Every point of `make dies` and `make wire-sweep` was recorded as a failure whatever
the lane did: kascaderx/wire_sweep.py's `parse_figures`, which both targets run on each lane run's
stdout, stopped with "line 1 is not 'name = value'".

**Cause.** The script of bench `lane` (kascaderx/lane.py) prints `# channel file: ...` as its
first line, and at the time also the block store's lines where blocks were reused (the store
has since been removed: every bench measures its own blocks); `parse_figures` took only `name = value` and blank lines, so a comment line
failed the whole run. Its tests fed it hand-written lines with no comment, so nothing caught it
when the lane began to print one.

**Fix.** A line whose first character is `#` is a comment and is passed over; any other line that
is not `name = value` (an indented comment, a trailing comment, a bare word) still fails, and a
value that is not finite still fails. tests/test_wire_sweep.py parses the stdout of a real run of
the lane (tests/cases/lane_stdout_tt.txt: the command log of bench `lane` under `signoff sim
signoff/kascaderx.toml lane --corner tt` on commit `363d312`, 2026-12-21, KASCADERX_JOBS=2, die
1, its absolute paths cut to the clone's folders by `dies.repo_relative`), checks its figures, and checks that the run's lines
with a stray character before a `#` fail. The dies and the sweep were not run again here (24 and
6 lane runs, not part of CI).
