# ronzgf

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending tools ranking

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

# mismatch ranking, outside CI: one-sigma steps by device group, about 20 runs two at a time
ranking:
	@command -v ngspice >/dev/null 2>&1 || { echo "make: ngspice not found, nothing was run" >&2; exit 1; }
	@$(PYTHON) -c "import numpy" 2>/dev/null || { echo "make: numpy missing for $(PYTHON)" >&2; exit 1; }
	$(PYTHON) scripts/ranking.py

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

test: pytest
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; exit $$status
