# Decks: paths with spaces, named in quotes

- Symptom: every deck named its files bare (`.include PATH`, `wrdata PATH`, the start-up file's
  `osdi PATH`), and ngspice ends a bare name at a space. A run folder with a space was refused
  in one line outside signoff (old code, commit 44a03b0, from a copy of the tree in
  `build/space run/old copy`: `benches/channel.py --standalone --dir "…/channel tt"` and
  `python -m kascaderx.pulse --dir "…/pulse runs"` both stopped with "its path holds a space,
  which ngspice's .include cannot take"), but nothing checked the project's own root or signoff's
  `SIGNOFF_DIR`, `SIGNOFF_HEADER` and `SIGNOFF_NETLIST`: a clone in a folder with a space would
  have failed inside the first ngspice run. A channel file with a space went through a wrapper
  file of its own.
- What ngspice 45 reads (each case is a test in tests/test_spice_paths.py that runs ngspice): a
  name in single quotes is read whole by `.include`, `wrdata` and `osdi`, with spaces, `; ( ) # &
  * [ ] ? !` and non-ASCII letters. In double quotes only `.include` reads it; `osdi` keeps the
  quotes in the name ("couldn't be loaded") and so does `wrdata`, which then writes nothing,
  prints only "No such file or directory" and exits 0. Even in single quotes the control block
  expands `$NAME` and a command in backquotes, drops `{` and `}`, and ends the name at a tab:
  `wrdata` writes no file.
- Fix: `runenv.spice_path` gives every path the decks name (bare when it holds only letters,
  digits and `_ . / + -`, which leaves every deck of a plain folder as it was; else in single
  quotes), and `runenv.include` the `.include` line. A path with a character that no quote
  protects (`$`, a backquote, `{`, `}`, a quote, a tab or another control character) is refused
  in one line before anything runs: in `runenv.standalone` (the run folder, the project's root,
  the kit's model and OSDI files, the channel), `runenv.from_signoff` (signoff's three paths and
  the root), `lane.run_folder` and `touchstone.fit_file` (its output folder; a source whose path
  holds a line break, which the fit's header names in a comment). The channel's wrapper file is
  gone: the channel is named in quotes like the rest. Changed: runenv, lane (its `.include` lines
  and wrdata), touchstone, channel_check, pulse, frontend_meas, noise_meas, pi_meas, slicer_meas
  (their `.include` and `wrdata` lines).
- Runs with the fix (commit 2a30630, tree copied to `build/space run/kascaderx copy`, so the
  project's root, the run folder and the channel file, a copy of the bench fixture in
  `build/space run/my channels/bench channel.sp`, all hold a space; tt, KASCADERX_JOBS=1):
  - `benches/channel.py --standalone --corner tt --dir "…/build/channel tt" --channel "…/bench
    channel.sp"`: exit 0, loss_8g_db 15.1501, pulse_error_pct 0.0621, delay_ps 509.842 (the
    sign-off run in docs/results.md: 15.15 dB, 0.0621 %); 28.8 CPU s.
  - `python -m kascaderx.pulse --corner tt --codes 1 --dir "…/build/pulse runs" --channel "…"`:
    exit 0, pulse peak 330.7 mV at 544.2 ps, zero level -195.90 mV; 98.9 CPU s. The same run in
    a plain folder on the fixture (`--dir build/pulse_plain`, same commit): the same figures and
    a byte-identical waveform file (pulse_b1.txt, 6326 lines); 94.5 CPU s.
  - `python -m kascaderx.touchstone "build/space run/my channels/bench channel.s4p" --out
    "build/space run/fit out"` (a copy of tests/cases/channel_bench.s4p; commit 2a30630's code,
    the old code refusing such an output folder): exit 0, 20 pole pairs, loss at 8 GHz 15.1521 dB
    against the file's 15.1501, pulse_error_pct 0.0391, written as bench_channel_fit.sp; 9.1 CPU s.
- Not changed: benches/design/frontend_pulse.py and benches/design/dig_demux.py (design scripts)
  still write bare `.include` and `wrdata` lines, and kascaderx/blockstore.py's fingerprint reads
  an include's name only up to a space.
