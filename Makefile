# ronzgf

SHELL := /bin/bash
SIGNOFF ?= signoff

# Python environment
# numpy and pytest come from PyPI into one virtual environment that every
# target shares. It sits outside the tree because signoff copies the project
# and its build for each planted fault. The benches' post scripts call
# python3, so the environment leads PATH for everything make runs.
BASE_PYTHON ?= python3
VENV ?= $(or $(XDG_CACHE_HOME),$(if $(HOME),$(HOME)/.cache,/tmp))/ronzgf/venv
PYTHON ?= $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := signoff/crossings/ronzgf_crossings.toml
CROSSING_BENCHES := testmode detector testmux power
MISMATCH := signoff/mismatch/ronzgf_mismatch.toml

.PHONY: sim test pytest signoff pending tools venv crossings mismatch-gain ranking layout layout-png inner-nodes

venv:
	@if ! $(VENV)/bin/python -c "import numpy, pytest" >/dev/null 2>&1; then \
	  command -v $(BASE_PYTHON) >/dev/null 2>&1 || { echo "make: $(BASE_PYTHON) not found, nothing was run" >&2; exit 1; }; \
	  echo "== Python environment with numpy and pytest in $(VENV)"; \
	  $(BASE_PYTHON) -m venv $(VENV) || { echo "make: $(BASE_PYTHON) -m venv failed (python3-venv missing?)" >&2; exit 1; }; \
	  $(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy pytest || exit 1; \
	fi
	@python3 -c "import numpy, pytest" || { echo "make: numpy or pytest missing for python3 on PATH" >&2; exit 1; }

tools: venv
	@for tool in ngspice magic $(SIGNOFF); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool not found, nothing was run" >&2; exit 1; }; \
	done
	@test -f signoff/ronzgf.toml || { echo "make: signoff/ronzgf.toml missing" >&2; exit 1; }

# main job: the closed-loop channel and the AGC gain benches at tt, on the drawn 2P1Z
sim: tools layout
	$(SIGNOFF) sim signoff/ronzgf.toml channel --corner tt
	$(SIGNOFF) sim signoff/ronzgf.toml agc_gain --corner tt

# mismatch ranking, outside CI: one-sigma steps by device group, about 20 runs two at a time
ranking: venv
	@command -v ngspice >/dev/null 2>&1 || { echo "make: ngspice not found, nothing was run" >&2; exit 1; }
	$(PYTHON) scripts/ranking.py

# outside CI: the state equations against the cross-coupling factor, about 12 CPU-minutes
.PHONY: state-equations
state-equations: venv
	$(PYTHON) scripts/state_equations.py

pytest: tools
	$(PYTHON) -m pytest -q measure/tests

# times runs in this shell, not in a pipe, because a subshell has no children
# of its own to count. They cover signoff and every simulator it waited for.
signoff: tools
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	record=$$(mktemp); times > $$record; \
	tail -n 1 $$record | tr 'ms' '  ' | \
	  awk '{ printf "== signoff CPU time: %.1f minutes (user %.1f, sys %.1f)\n", $$1 + $$2/60 + $$3 + $$4/60, $$1 + $$2/60, $$3 + $$4/60 }'; \
	rm -f $$record; exit $$status

pending:
	@test -f signoff/pending || { echo "make: signoff/pending missing" >&2; exit 1; }
	@echo "== signoff/pending: not met or not built yet"
	@cat signoff/pending

# drawn biquad: signoff reads this GDS and builds nothing itself
MAGIC_RC ?= $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ronzgf_biquad_2p1z.tcl </dev/null >build/gds/ronzgf_biquad_2p1z.log 2>&1 \
	  || { tail -5 build/gds/ronzgf_biquad_2p1z.log; exit 1; }
	@test -s build/gds/ronzgf_biquad_2p1z.gds || { echo "make: layout wrote no GDS" >&2; exit 1; }
	@grep "^layout:" build/gds/ronzgf_biquad_2p1z.log

# doc/ronzgf_biquad_2p1z.png is generated from the GDS, by a Python that has the klayout module
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) layout/render.py

# outside CI: inner-node capacitance of the extracted biquad against its budget
inner-nodes: venv layout
	$(SIGNOFF) extract signoff/ronzgf_biquad_2p1z.toml
	$(PYTHON) layout/inner_nodes.py

test: pytest model-check layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status

# outside CI: each block's shortest bench at the crossings of the specification's ranges
crossings: tools layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at every crossing"; \
	  $(SIGNOFF) sim $(CROSSINGS) $$bench -j 2 || status=1; \
	done; exit $$status

# outside CI: the closed-loop 50 pA gain over the fixed-seed mismatch samples at tt
mismatch-gain: tools layout
	@status=0; $(SIGNOFF) sim $(MISMATCH) agc_gain --corner tt --samples 5 -j 2 || status=1; \
	values=build/signoff/ronzgf_mismatch.sim.agc_gain/spec/values.csv; \
	test -f $$values || { echo "make: $$values missing" >&2; exit 1; }; \
	echo "== closed-loop gain at 50 pA, each sample"; \
	awk -F, '$$1 == "gain_50pa" { printf "%-14s %s %s\n", $$2, $$3, $$4; found++ } END { exit found != 5 }' $$values || status=1; \
	exit $$status

# real-number model: its testbench, then the run driver on good, garbled and missing parameters
MODEL_BUILD := build/model
MODEL_PARAMS := tests/cases/model_params_typical.txt
MODEL_GARBLED := tests/cases/model_params_garbled.txt

.PHONY: model-check sweeps

model-check:
	@for tool in iverilog vvp; do \
	  command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool not found, nothing was run" >&2; exit 1; }; \
	done
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $(MODEL_BUILD)/ronzgf_tb.vvp model/ronzgf.sv model/ronzgf_tb.sv
	iverilog -g2012 -o $(MODEL_BUILD)/ronzgf_run.vvp model/ronzgf.sv model/ronzgf_run.sv
	@status=0; vvp -n $(MODEL_BUILD)/ronzgf_tb.vvp +params=$(MODEL_PARAMS) >$(MODEL_BUILD)/tb.log 2>&1 || status=1; \
	cat $(MODEL_BUILD)/tb.log; \
	test $$status -eq 0 && grep -q "^model-check: [0-9]* checks passed" $(MODEL_BUILD)/tb.log \
	  || { echo "make: model testbench failed" >&2; exit 1; }
	@vvp -n $(MODEL_BUILD)/ronzgf_run.vvp +params=$(MODEL_PARAMS) +freq=3275 +level=3e-9 >$(MODEL_BUILD)/run.log 2>&1 \
	  || { cat $(MODEL_BUILD)/run.log; echo "make: run driver failed on $(MODEL_PARAMS)" >&2; exit 1; }
	@for name in gain_db ipd q f0_hz; do \
	  grep -Eq "^$$name = [-+0-9.eE]+$$" $(MODEL_BUILD)/run.log || { cat $(MODEL_BUILD)/run.log; echo "make: run driver printed no $$name" >&2; exit 1; }; \
	done
	@echo "run driver on $(MODEL_PARAMS) at 3 nA: $$(tr '\n' ' ' <$(MODEL_BUILD)/run.log)"
	@rm -f $(MODEL_BUILD)/missing_params.txt
	@for params in $(MODEL_GARBLED) $(MODEL_BUILD)/missing_params.txt; do \
	  if vvp -n $(MODEL_BUILD)/ronzgf_run.vvp +params=$$params +freq=3275 +level=3e-9 >$(MODEL_BUILD)/refused.log 2>&1; then \
	    echo "make: run driver accepted $$params" >&2; exit 1; \
	  fi; \
	  grep -q "^Error:" $(MODEL_BUILD)/refused.log || { echo "make: run driver gave no Error line for $$params" >&2; exit 1; }; \
	  echo "run driver refused $$params: $$(grep -m1 '^Error:' $(MODEL_BUILD)/refused.log)"; \
	done

# outside CI: the model's level, frequency and step sweeps into build/sweeps
sweeps: venv
	@test -n "$(PARAMS)" || { echo "make: pass PARAMS=FILE, a model parameter file (tests/cases/model_params_typical.txt is a test input)" >&2; exit 1; }
	@test -f "$(PARAMS)" || { echo "make: $(PARAMS) not found" >&2; exit 1; }
	@for tool in iverilog vvp $(PYTHON); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool not found, nothing was run" >&2; exit 1; }; \
	done
	$(PYTHON) scripts/model_sweeps.py $(PARAMS)

# datasheet, outside CI: the transistor THD sweep, the plots and the generated tables
# Each figure names its run, so RUN (and MODEL_RUN for the model's curves) must
# say which run made the files given here.
THD_SWEEP := signoff/sweeps/ronzgf_sweeps.toml
THD_CORNER ?= tt
SWEEPS ?= build/sweeps
RUN ?=
MODEL_RUN ?=
THD_RUN ?=
VALUES ?= build/signoff/ronzgf/spec/values.csv
PSR_DIR ?= build/signoff/ronzgf.sim.psr/spec/psr/tt
NOISE_DIR ?= build/signoff/ronzgf.sim.noise/spec/noise/tt
STEP_DIR ?=
STEP_RUN ?=
PLOT_PYTHON ?= $(PYTHON)

.PHONY: sweep-thd plots datasheet

sweep-thd: tools layout
	@status=0; $(SIGNOFF) sim $(THD_SWEEP) thd_sweep --corner $(THD_CORNER) || status=1; \
	table=build/signoff/ronzgf_sweeps.sim.thd_sweep/spec/thd_sweep/$(THD_CORNER)/thd.csv; \
	if [ -s $$table ]; then \
	  mkdir -p $(SWEEPS) && cp $$table $(SWEEPS)/thd.csv; \
	  echo "== THD and gain at each level, $(THD_CORNER), into $(SWEEPS)/thd.csv"; \
	  awk -F, '{ printf "%-12s %-12s %-5s %-9s %s\n", $$1, $$2, $$3, $$4, $$5 }' $(SWEEPS)/thd.csv; \
	else echo "make: the sweep wrote no thd.csv" >&2; status=1; fi; \
	record=$$(mktemp); times > $$record; \
	tail -n 1 $$record | tr 'ms' '  ' | \
	  awk '{ printf "== sweep CPU time: %.1f minutes (user %.1f, sys %.1f)\n", $$1 + $$2/60 + $$3 + $$4/60, $$1 + $$2/60, $$3 + $$4/60 }'; \
	rm -f $$record; exit $$status

plots:
	@test -n "$(RUN)" -a -n "$(MODEL_RUN)" || { echo "make: plots needs RUN and MODEL_RUN, the runs that made its inputs" >&2; exit 1; }
	$(PLOT_PYTHON) scripts/plots.py response --csv $(SWEEPS)/response.csv --run "$(MODEL_RUN)" --out doc/response.png
	$(PLOT_PYTHON) scripts/plots.py level --agc $(SWEEPS)/agc_curve.csv --thd $(SWEEPS)/thd.csv \
	  --run "$(MODEL_RUN)" --thd-run "$(or $(THD_RUN),$(RUN))" --out doc/level.png
	$(PLOT_PYTHON) scripts/plots.py step --csv $(SWEEPS)/step.csv --run "$(MODEL_RUN)" --out doc/step.png \
	  $(if $(STEP_DIR),--transistors $(STEP_DIR) --transistor-run "$(or $(STEP_RUN),$(RUN))")
	$(PLOT_PYTHON) scripts/plots.py psr --folder $(PSR_DIR) --run "$(RUN)" --out doc/psr.png
	$(PLOT_PYTHON) scripts/plots.py noise --folder $(NOISE_DIR) --run "$(RUN)" --out doc/noise.png

datasheet: venv
	@test -n "$(RUN)" || { echo "make: datasheet needs RUN, the name of the run that wrote $(VALUES)" >&2; exit 1; }
	$(PYTHON) scripts/datasheet.py --values $(VALUES) --run "$(RUN)" \
	  $(if $(THD_RUN),--thd $(SWEEPS)/thd.csv --thd-run "$(THD_RUN)")
