# kascaderx: make targets. `make lane` is the main job; `make test` is what CI runs first.
#   make lane [CORNER=tt]            the lane at one corner, as bench `lane` runs it: the block runs
#                                    and the link model, the logic trained around the model in
#                                    Icarus, then the transistor lane on the codes found: bit errors,
#                                    bits compared, eye, latency, energy, model against transistors;
#                                    build/lane/eye_CORNER.png and bathtub_die1_CORNER.png (a design
#                                    run's, naming its commit; docs/plots holds the sign-off run's,
#                                    make results)
#   make lane CHANNEL=FILE [CORNER=tt] [GATE_NS=T]  the same on a user's channel: FILE is either
#                                    a SPICE subcircuit (.sp/.cir/.lib holding `.subckt channel
#                                    in_p in_n out_p out_n`), used as it is when its delay lies
#                                    within 2 to 10 UI and through the fit of its own ac run
#                                    otherwise, or a 4-port Touchstone file (.s4p, ports 1 in_p,
#                                    2 in_n, 3 out_p, 4 out_n, 50 Ohm), fitted first into a passive
#                                    subcircuit by kascaderx.touchstone (its figures, and the
#                                    refusals of a file it cannot hold, there); a channel of any
#                                    delay runs with its bulk delay out, printed apart as
#                                    channel_delay_ps; GATE_NS=T asks the fit to cut the far-end
#                                    reflections from T ns after the front (a long cable's)
#   build/venv/bin/python -m kascaderx.touchstone FILE.s4p --out DIR [--gate-ns T]
#                                    the fit alone: DIR/FILE_fit.sp (and DIR/FILE_run.sp, the
#                                    lane's, for a delay outside 2 to 10 UI) and its figures
#   make model [CORNER=tt]           bench `model` alone; build/model/CORNER/plots/bathtub_CORNER.png
#                                    and training_CORNER.png from its run (naming its commit)
#   make test                        the measurement code's tests
#   make wire-sweep                  the lane at wsens = 1 and 2 at every corner (six runs of the
#                                    script of bench `lane`, side by side): docs/wire_sweep.md and
#                                    docs/plots/wire_sweep.png (not part of CI)
#   make dies                        the lane as dies 1 to 8 at every corner (24 runs of the script of
#                                    bench `lane`, side by side): docs/dies.md and docs/plots/dies.png
#                                    (not part of CI; 414 CPU minutes, 77 minutes with six points
#                                    side by side, its recorded run)
#   make sim BENCH=name CORNER=tt    one signoff bench at one corner (signoff sim)
#   make channel-plot                build/channel_loss.png from a run of the channel bench (naming
#                                    its commit)
#   make results                     from the sign-off run (build/signoff/kascaderx) and .ci/run's
#                                    record (build/ci-run.txt, ci-times.txt): docs/results.md, the
#                                    README's tables, the datasheet's key figures and the plots of
#                                    the sign-off figures in docs/plots (kascaderx/results.py)
#   make negcap-plot                 the technique with and without: docs/plots/negcap_effect.png
#   make flow                        bench `flow`: rx_logic through the stock OpenROAD flow (asap7) into
#                                    build/flow, its figures read back from the timer after routing
#   make layout-plot                 docs/plots/layout.png from build/flow's GDS (KLayout)
#   make signoff                     signoff run on every configuration in signoff/
SHELL := /bin/bash
CORNER ?= tt
CHANNEL ?=
GATE_NS ?=
BENCH ?=
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/kascaderx.toml
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= python3

.PHONY: venv test lane dfe dfe-corners model results sim wire-sweep dies channel-plot negcap-plot flow layout-plot signoff check-corner check-kit clean

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	@mkdir -p build
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

check-kit:
	@[ -f "$(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi" ] || { echo "error: the ASAP7 kit is not under PDK_ROOT=$(PDK_ROOT) (need asap7/models/osdi/bsimcmg.osdi)"; exit 2; }

check-corner: venv
	@$(PY) -c 'import sys; from kascaderx import runenv; c = runenv.corners(); sys.exit(0 if "$(CORNER)" in c else "error: unknown corner \"$(CORNER)\"; corners: " + " ".join(c))'

# With CHANNEL the run goes to build/lane/user/STEM_SUFFIX_HASH/CORNER, one folder to each file
# (kascaderx.lane.user_folder, which the run prints), and its eye stays there (the datasheet's
# plots are the bench fixture's). CHANNEL stays one quoted word: a name may hold spaces.
lane: check-kit check-corner
ifeq ($(strip $(CHANNEL)),)
	$(PY) -m kascaderx.lane --corner $(CORNER) --dir build/lane/$(CORNER) --plot build/lane/eye_$(CORNER).png \
		--plot-bathtub build/lane/bathtub_die1_$(CORNER).png
else
	@[ -f "$(CHANNEL)" ] || { echo "error: no channel file \"$(CHANNEL)\""; exit 2; }
	$(PY) -m kascaderx.lane --corner $(CORNER) --channel "$(CHANNEL)" $(if $(strip $(GATE_NS)),--channel-gate-ns $(GATE_NS))
endif

# The DFE lane (bench dfe's script) at ss, tt and ff outside signoff, one after another
# (specification, section 11; not in CI yet: signoff/kascaderx.toml says why), each corner's
# figures and CPU seconds, failures too, in build/dfe/CORNER.log; a corner that fails is named
# and the others still run; the target fails when one did. `make dfe` and `make dfe-corners`
# are the same target.
dfe: dfe-corners

dfe-corners: check-kit venv
	@mkdir -p build/dfe
	@fail=""; for c in ss tt ff; do \
	  $(PY) -m kascaderx.benchcpu benches/dfe.py --corner $$c --dir build/dfe/$$c > build/dfe/$$c.log 2>&1 \
	    || { echo "dfe $$c: failed (build/dfe/$$c.log)"; fail="$$fail $$c"; }; done; \
	[ -z "$$fail" ] || { echo "dfe-corners: failed at$$fail"; exit 1; }

wire-sweep: check-kit venv
	$(PY) -m kascaderx.wire_sweep

dies: check-kit venv
	$(PY) -m kascaderx.dies

model: check-kit check-corner
	$(PY) benches/model.py --corner $(CORNER) --dir build/model/$(CORNER) --plots build/model/$(CORNER)/plots

sim: check-kit check-corner
	@$(PY) -c 'import sys, tomllib; b = [x["name"] for x in tomllib.load(open("$(CONFIG)", "rb")).get("bench", [])]; sys.exit(0 if "$(BENCH)" in b else "error: unknown bench \"$(BENCH)\"; benches: " + " ".join(b))'
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

channel-plot: check-kit venv
	$(PY) benches/channel.py --standalone --plot build/channel_loss.png

results: venv
	$(PY) -m kascaderx.results --readme README.md --datasheet docs/datasheet.md

negcap-plot: check-kit venv
	$(PY) benches/negcap.py --corners tt,ss --plot build/negcap_effect.png
	@mkdir -p docs/plots && cp build/negcap_effect.png docs/plots/negcap_effect.png

flow: venv
	$(PY) flow/flow.py --work build/flow

layout-plot:
	$(PYTHON_EXE) flow/layout_png.py build/flow/results/asap7/rx_logic/base/6_final.gds docs/plots/layout.png

signoff: venv
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c ;; esac; done

clean:
	rm -rf build
