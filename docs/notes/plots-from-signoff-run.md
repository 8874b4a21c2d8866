# The README's and datasheet's plots showed other runs' figures

- Symptom: the tables of the README and docs/results.md are written by kascaderx/results.py from
  one sign-off run, but the plots beside them were drawn by make targets from design runs: the
  eye at tt said 259 mV and 0.88 UI where the table of the sign-off run on commit `30dc58d`
  holds 274.73 mV and 0.864 UI (schematic, bench lane at tt), and the die-1 bathtub at ff said
  "margin 0.44 UI, 0.26 UI with noise" where that run's `lane.timing_margin_noise_ui` at ff is
  0.161 UI (model). No plot named the run that drew it.
- Cause: no bench left its plot's data under signoff (bench lane and bench model drew only
  outside it, with `--plot`, `--plot-bathtub`, `--plots`), so the plots could only come from
  separate runs; and the die bathtub's title took its margin with noise from the die's model
  result (model.noise_margins, on the interpolator step and INL of the model's own light-run
  figures), which need not be the figure bench lane prints (lane.die_interpolator: step and INL
  as pi.step_ps and pi.inl_ps define them, the wrap from 63 to 0 included).
- Fix: each bench leaves the small data file of its plot in its own run folder (bench lane:
  `plot_eye.json` and `plot_bathtub_die.json` at each corner; bench model: `plot_bathtub.json`
  and `plot_training.json`; bench channel: `plot_channel_loss.json`), holding the figures the
  plot shows under the names the bench prints them by; `python -m kascaderx.results` checks
  each against that run's own log and values.csv, draws the plots into docs/plots with the
  run's commit in each title (kascaderx/run_plots.py) and prints the figures it wrote on each. A
  missing, garbled or other run's data file stops it with one line. The die bathtub's margin
  with noise is now the one bench lane prints. The make targets' design runs draw into build/,
  each plot naming its commit (`design run ... on commit X`, `+ changes` for a tree that
  differs from it). The datasheet's first page gets the key rows from the same run, between
  marker lines (`--datasheet`). Tests: tests/test_run_plots.py on the made-up run folder
  tests/cases/results_run (tests/cases/write_results_run.py).
