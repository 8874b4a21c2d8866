# The stock flow's synthesis with no library under `make sim`

**Symptom.** `make sim BENCH=sdc CORNER=tt` (signoff sim of the new constraints bench) ended at
once: the stock flow's synthesis stopped in Yosys with `read_liberty -overwrite -setattr
liberty_cell -lib` and no file name, and the bench exited 2. The same bench, run directly
(`python flow/sdc.py`), synthesised in 25 CPU s.

**Cause.** `make sim` is a target of the project's Makefile, whose own variable `CORNER` (the
transistor corner, tt) was given on its command line. GNU make hands command-line assignments to
every make below it through `MAKEFLAGS` (`-- CORNER=tt BENCH=sdc`), and a command-line
assignment overrides a makefile's: the stock flow's make, started by the bench, took CORNER=tt
over flow/config.mk's `export CORNER = WC` (the slow library). The platform picks its Liberty
files by that name (`$(CORNER)_LIB_FILES`), and no `tt_LIB_FILES` exists, so the list was empty.
Bench `flow` has the same exposure: `make sim BENCH=flow` would have failed the same way.
`signoff run` under `.ci/run` is not started from make, so CI never saw it.

**Fix.** The stock flow's make runs in an environment without `MAKEFLAGS`, `MFLAGS`,
`MAKELEVEL` and `MAKEOVERRIDES` (`flow/flow.py`, `make_env`, used by bench `flow` and bench
`sdc` alike), with a test (tests/test_flow.py). `make sim BENCH=sdc CORNER=tt` then synthesised
and read back both clocks (0.5 and 2 ns, 29 CPU s).
