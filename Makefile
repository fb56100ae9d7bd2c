SYSTEM_PYTHON ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
WORKERS ?= $(shell nproc)
CORNER ?= tt_025C_1v80
LIBRARY = odspreadbench__$(CORNER).lib
ODS = ODS_WORKERS=$(WORKERS) $(PYTHON) -m odspreadbench

.PHONY: deps lib method-c device ci-device test check check-start ci-lib check-sigma check-between check-seeds methods map check-paths signoff report lock clean

deps: $(VENV)/.deps

# every target runs in the project's own environment, never in the first python on PATH
$(VENV)/.deps: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -e .
	touch $@

# full library of every listed cell, then the score against seeds the tables never saw
lib: deps
	$(ODS) lib --corner $(CORNER) --out lib
	$(MAKE) check-seeds

# sigma tables against a monte carlo with seeds 201 to 400; a score, not a gate
check-seeds: deps
	$(ODS) check-sigma lib/$(LIBRARY) --seeds 201-400 --score --report build/verify/sigma_seeds

# method b against corrected method a, from the last make lib and make check-sigma
methods: deps
	$(ODS) methods --corner $(CORNER)

# method c on the table grid of every cell, beside the tables of the last make lib
method-c: deps
	$(ODS) method-c --corner $(CORNER)

# single-device sweeps, acm parameters, monte carlo, fits, series pairs and the low supply; nothing is renamed into place unless all pass
device: deps
	$(ODS) device --out reports/device.md

# one geometry a type at three levels
ci-device: deps
	$(ODS) device --subset ci

test: deps
	$(PYTHON) -m pytest -q

# ci sample, rebuilt by the same code as the full library
ci-lib: deps
	$(ODS) lib --corner $(CORNER) --cells sky130_fd_sc_hd__inv_1 --out build/ci/lib

check-sigma: ci-lib
	$(ODS) check-sigma lib/$(LIBRARY) --sample build/ci/lib/$(LIBRARY)

# every nominal table of the committed library at the middles of every table cell and of its sides and at the rows of verify/between.toml
check-between: deps
	$(ODS) check-between lib/$(LIBRARY)

map: ci-lib
	$(ODS) map lib/$(LIBRARY) build/ci/lib/$(LIBRARY)

check-paths: map
	$(ODS) check-paths lib/$(LIBRARY) build/ci/lib/$(LIBRARY) --monte-carlo

signoff: deps
	signoff run signoff/odspreadbench.toml

# the stamp lets the report refuse figures that an earlier run left behind
check-start:
	mkdir -p build/verify && (git describe --always --dirty 2>/dev/null || echo unknown) > build/verify/check.started

check: check-start ci-device ci-lib check-sigma check-between map check-paths signoff

report: deps
	$(ODS) report

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
