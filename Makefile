# ============================================================================
# Makefile  sram16x16 set-up, main job, tests and tables
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sram16x16.toml
JOBS    ?= $(shell nproc)

.PHONY: all deps run test pytest signoff tables vddc-table plots generated clean

all: run

# ---------------------------------------------------------------- set-up
deps:
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- main job
# Far row and column written and read at the typical corner.
run: deps
	$(SIGNOFF) sim $(CONFIG) far_corner --corner tt --out build/run -j 1

# ---------------------------------------------------------------- tests
test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) 2>&1 | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off did not end in PASS or OPEN"; exit 1; }

# ---------------------------------------------------------------- generated files
generated:
	$(PYTHON) netlist/make_array.py
	$(PYTHON) -m model.stimulus

tables: deps
	$(PYTHON) tables/make_tables.py devices

vddc-table: deps
	$(PYTHON) tables/make_tables.py vddc_table

# Needs the run folders of a whole sign-off run (make test).
plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	PYTHONPATH=. $(PYTHON) doc/plots.py

clean:
	rm -rf build
