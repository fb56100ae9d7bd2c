PYTHON ?= python3
WORKERS ?= $(shell nproc)
CORNER ?= tt_025C_1v80
LIBRARY = odspreadbench__$(CORNER).lib
ODS = ODS_WORKERS=$(WORKERS) $(PYTHON) -m odspreadbench

.PHONY: deps lib test check ci-lib check-sigma map check-paths signoff report lock clean

deps: build/.deps

build/.deps: pyproject.toml
	$(PYTHON) -m pip install -q -e .
	mkdir -p build && touch $@

# full library of every listed cell
lib: deps
	$(ODS) lib --corner $(CORNER) --out lib

test: deps
	$(PYTHON) -m pytest -q

# ci sample, rebuilt by the same code as the full library
ci-lib: deps
	$(ODS) lib --corner $(CORNER) --cells sky130_fd_sc_hd__inv_1 --out build/ci/lib

check-sigma: ci-lib
	$(ODS) check-sigma lib/$(LIBRARY) build/ci/lib/$(LIBRARY)

map: ci-lib
	$(ODS) map lib/$(LIBRARY) build/ci/lib/$(LIBRARY)

check-paths: map
	$(ODS) check-paths lib/$(LIBRARY) build/ci/lib/$(LIBRARY) --monte-carlo

signoff: deps
	signoff run signoff/odspreadbench.toml

check: ci-lib check-sigma map check-paths signoff

report:
	$(ODS) report

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
