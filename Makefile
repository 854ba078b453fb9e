# ============================================================================
# Makefile  sram16x16 set-up, main job, tests and tables
# ============================================================================

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/sram16x16.toml
CONFIGS := $(sort $(wildcard signoff/*.toml))
LIMITS  := $(wildcard signoff/*.limits.toml)

# The largest run of the sign-off, a whole-macro transient, peaks at
# 2.47 GB, so the parallelism is held to what the machine's memory can
# carry at RUN_MB a run, the peak with a tenth for margin. The sign-off
# prints the peak of each configuration's largest run.
RUN_MB  := 2720
MEM_MB  := $(shell awk '/MemAvailable/ {print int($$2 / 1024)}' /proc/meminfo)
JOBS    ?= $(shell n=$$(nproc); m=$$(( $(MEM_MB) / $(RUN_MB) )); [ $$m -lt 1 ] && m=1; [ $$m -lt $$n ] && n=$$m; echo $$n)

.PHONY: all deps layout run test pytest signoff tables vddc-table margins vmin-check cosim rule-checks plots generated crossings slice-mismatch low-supply clean

all: run

# ---------------------------------------------------------------- set-up
deps:
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------- layout
LEAVES := rowdec wlsense colio sense ctrl inreg sleepctl assist_ref

layout: deps
	$(PYTHON) layout/core.py
	for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py || exit 1; done
	$(PYTHON) layout/macro.py

# The kit's density deck and Magic's antenna check on the drawn cells, which
# the sign-off DRC leaves out.
rule-checks: layout
	$(PYTHON) layout/rule_checks.py

# ---------------------------------------------------------------- main job
# Far row and column written and read at the typical corner, then the clock
# stopped in each register state and a settled sleep.
run: deps layout
	@echo "run: far_corner at tt, 1.8 V, 25 C and at tt, 100 C: the far row and column written"
	@echo "run: and read, the standby current in both register states, then a 40 us sleep;"
	@echo "run: two whole-macro decks at once, about 6 minutes each on one core, which print"
	@echo "run: nothing until they end"
	$(SIGNOFF) sim $(CONFIG) far_corner --corner tt --out build/run -j 2

# ---------------------------------------------------------------- tests
test: deps pytest rule-checks signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in turn, with its wall and CPU time and the total
# The block configurations are short and run side by side, one run each;
# the macro's models configuration then takes every core.
signoff: layout
	@mkdir -p build
	@echo "signoff: $(JOBS) parallel runs ($(MEM_MB) MB available)"
	@rm -f build/signoff.times; start=$$(date +%s); status=0; \
	blocks="$(filter-out $(LIMITS) $(CONFIG),$(CONFIGS))"; \
	run() { name=$$(basename $$1 .toml); \
	    /usr/bin/time -f "%e %U %S %M" -o build/signoff.$$name.time \
	        $(SIGNOFF) run $$1 -j $$2 > build/signoff.$$name.log 2>&1; }; \
	running=0; \
	for config in $$blocks; do \
	    run $$config 1 & running=$$((running + 1)); \
	    if [ $$running -ge $(JOBS) ]; then wait -n; running=$$((running - 1)); fi; \
	done; wait; \
	run $(CONFIG) $(JOBS); \
	for config in $$blocks $(CONFIG); do \
	    name=$$(basename $$config .toml); \
	    cat build/signoff.$$name.log; \
	    set -- $$(tail -n 1 build/signoff.$$name.time); wall=$$1; user=$$2; system=$$3; peak=$$4; \
	    echo "$$name $$wall $$user $$system $$peak" >> build/signoff.times; \
	    awk -v name=$$name -v wall=$$wall -v cpu=$$user -v sys=$$system -v peak=$$peak \
	        'BEGIN { printf "time of %s: %.0f s wall, %.1f CPU-minutes, largest run %.0f MB\n", name, wall, (cpu + sys) / 60, peak / 1024 }'; \
	    tail -n 1 build/signoff.$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	        { echo "sign-off of $$name did not end in PASS or OPEN"; status=1; }; \
	done; \
	awk -v wall=$$(( $$(date +%s) - start )) '{ cpu += $$3 + $$4; if ($$5 > peak) peak = $$5 } END { printf "sign-off total: %.0f s wall, %.1f CPU-minutes, largest run %.0f MB (%d MB reserved a run)\n", wall, cpu / 60, peak / 1024, $(RUN_MB) }' build/signoff.times; \
	exit $$status

# ---------------------------------------------------------------- generated files
generated: layout
	$(PYTHON) netlist/make_array.py
	$(PYTHON) -m measure.stimulus
	for cell in $(LEAVES) core16x16; do $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done
	$(SIGNOFF) extract signoff/macro.toml sram16x16
	$(PYTHON) layout/macro.py --extracted
	mkdir -p lef && cp build/lef/sram16x16.lef lef/sram16x16.lef

tables: deps
	$(PYTHON) tables/make_tables.py devices

vddc-table: deps
	$(PYTHON) tables/make_tables.py vddc_table

# Margins of every code at ss and 100 C for the failure maps, 8 fixed-seed
# samples at each of seven supplies (about 90 CPU-minutes).
MARGINS := model/margins_ss_100c.csv
margins: deps layout
	$(SIGNOFF) sim $(CONFIG) model_margins --corner ss_cold --at temp=100 --out build/margins -j 1
	{ echo "# generated by make margins (bench model_margins, ss and 100 C); do not edit"; \
	  cat build/margins/spec/model_margins/*/margins.csv; } > $(MARGINS)

# The failure model's lowest supply checked on the transistor slice at
# 1.4 V, ss and 100 C, with the slice's mismatch samples at codes 01 and 11.
vmin-check: deps layout
	$(SIGNOFF) sim $(CONFIG) slice_far --corner ss_cold --at temp=100 --at vdd=1.4 \
	    --out build/vmin_check -j $(JOBS)

# ---------------------------------------------------------------- cosimulation
# March C- sequencer in Icarus (d_cosim) on the transistor far-column slice,
# tt, background and first read element. The deck reads its header and
# cells from build/march/cosim.
cosim: deps layout
	rm -rf build/march/cosim
	mkdir -p build/march/cosim
	$(SIGNOFF) sim $(CONFIG) slice_far --corner tt --samples 0 --out build/march/cosim/sim -j 1
	@run=$$(grep -l 'MC_MM_SWITCH=0' build/march/cosim/sim/spec/slice_far/*/run.sp | head -n 1); \
	test -n "$$run" || { echo "cosim: no nominal slice_far run to take the header from"; exit 1; }; \
	sed -n '1,/^\.include cells\.spice$$/p' $$run | sed -e '/^\.param code=/d' \
	    -e 's#^\.include cells\.spice$$#.include build/march/cosim/cells.spice#' > build/march/cosim/header.spice; \
	cp $$(dirname $$run)/cells.spice build/march/cosim/cells.spice
	iverilog -g2012 -o build/march/cosim/march_cosim.vvp rtl/march_seq.sv benches/march/march_cosim.sv
	OMP_NUM_THREADS=1 /usr/bin/time -f "%e %U %S" -o build/march/cosim/cosim.time \
	    ngspice -b benches/march/cosim.sp > build/march/cosim/cosim.log 2>&1
	@tr '\r' '\n' < build/march/cosim/cosim.log | grep '^cosim verdict' || \
	    { echo "cosim: no verdict in build/march/cosim/cosim.log"; exit 1; }
	@awk '{ printf "cosim: %.0f s wall, %.0f s CPU\n", $$1, $$2 + $$3 }' build/march/cosim/cosim.time
	@tr '\r' '\n' < build/march/cosim/cosim.log | \
	    grep -q '^cosim verdict .* fail 0 .* mismatches 0 unknown 0$$' || \
	    { echo "cosim: the sequencer found the slice failing"; exit 1; }

# Needs the run folders of a whole sign-off run (make test).
plots: deps
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	PYTHONPATH=. $(PYTHON) doc/plots.py

# Block benches once at the crossings of the ranges and at the nearest locked
# corners, without mismatch. The results go by hand into doc/crossings.rst.
# The slice runs apart with --at code=1, because its only rows without
# samples are at code 11 and a shared --at would move hold_snm off code 11.
CROSSINGS := ss_cold_high,ff_hot_low,ff_cold_high,ff_rc_high,ss_rc_low
NEAREST   := tt,ss_cold,ff_hot
crossings: deps layout
	status=0; \
	$(SIGNOFF) sim benches/crossings/crossings.toml read_snm write_trip hold_snm vddc_table \
	    unit_colhead unit_colio unit_sense unit_inreg unit_ctrl unit_rowdec \
	    --corner $(CROSSINGS),$(NEAREST) --samples 0 --out build/crossings/blocks -j $(JOBS) || status=1; \
	$(SIGNOFF) sim benches/crossings/crossings.toml slice_far --at code=1 \
	    --corner $(CROSSINGS),$(NEAREST) --samples 0 --out build/crossings/slice_far -j $(JOBS) || status=1; \
	exit $$status

# The slice's mismatch rows with 20 fixed-seed samples a corner; the
# result goes by hand into the README.
slice-mismatch: deps layout
	$(SIGNOFF) sim $(CONFIG) slice_far --samples 20 \
	    --out build/slice_mismatch -j $(JOBS)

# The far column at ss and 100 C from 1.62 V down, at code 01; the result
# goes by hand into doc/low_supply_sensing.rst.
low-supply: deps layout
	$(SIGNOFF) sim $(CONFIG) slice_far --corner ss_cold --samples 0 --at temp=100 \
	    --at vdd=1.62,1.5,1.4,1.3,1.2,1.1,1.0 --at code=1 --out build/low_supply -j $(JOBS)

clean:
	rm -rf build
