# ronzgf

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending tools layout layout-png

tools:
	@for tool in ngspice $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool not found, nothing was run" >&2; exit 1; }; \
	done
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || { echo "make: numpy or pytest missing for $(PYTHON)" >&2; exit 1; }
	@test -f signoff/ronzgf.toml || { echo "make: signoff/ronzgf.toml missing" >&2; exit 1; }

# main job: the closed-loop channel and the AGC gain benches at tt
sim: tools
	$(SIGNOFF) sim signoff/ronzgf.toml channel --corner tt
	$(SIGNOFF) sim signoff/ronzgf.toml agc_gain --corner tt

pytest: tools
	$(PYTHON) -m pytest -q measure/tests

signoff: tools
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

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

test: pytest layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status
