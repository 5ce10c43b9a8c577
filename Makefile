SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff pending cases crossings mismatch clock noise-split clean layout extracted layout-plot \
        rc-check

all: test

sim: extracted
	$(SIGNOFF) sim signoff/humiq.toml rx --corner tt

unit:
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole; a SIGNOFF FAIL or ERROR exits non-zero and fails the target after the
# others have run, so one failure does not hide another.
signoff: extracted
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: unit
	@$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# tia_core's layout, drawn by KLayout with the kit's PCells; no GDS is committed.
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz

layout: build/gds/tia_core.gds

build/gds/tia_core.gds: layout/tia_core.py
	$(KLAYOUT_RUN) -r layout/tia_core.py

# Magic's netlist from the sign-off's own extraction, reduced to the schematic's units for simulation.
extracted: build/extracted/tia_core_reduced.spice

build/extracted/tia_core_reduced.spice: build/gds/tia_core.gds cells/tia_core.sp cells/tia.sp layout/reduce.py
	$(SIGNOFF) extract signoff/tia_core.toml tia_core -D reduced= --out build/signoff/extract
	$(PYTHON) layout/reduce.py build/extracted/tia_core.spice cells/tia_core.sp $@

layout-plot: build/gds/tia_core.gds
	$(KLAYOUT_RUN) -r layout/plot.py

# tia_core extracted once with wire resistance (crossings/tia_core_rc.toml), simulated as Magic wrote it,
# against the reduced capacitance-only netlist that the sign-off simulates: gain and S11 (rx), noise
# figure (noise) and the loop margins (tia_loop). Writes doc/rc_check.md and fails on a gap above 0.2 dB
# of gain or 1 dB of S11. CI never runs it: six rx runs, those on the rc netlist several times as long
# (crossings/humiq_rc.toml lengthens the time-outs).
RC_CORNERS ?= tt,slow,fast
RC_BENCHES  = rx noise tia_loop
RC_NETLIST  = build/extracted/tia_core_rc.spice
RC_SIM_C    = $(SIGNOFF) sim signoff/humiq.toml $(RC_BENCHES) --corner $(RC_CORNERS) -j $(JOBS) --out build/rc/c
RC_SIM_RC   = $(SIGNOFF) sim crossings/humiq_rc.toml $(RC_BENCHES) --corner $(RC_CORNERS) -j $(JOBS) \
              -D tia_netlist=$(RC_NETLIST) --out build/rc/rc

$(RC_NETLIST): build/gds/tia_core.gds cells/tia_core.sp cells/tia.sp crossings/tia_core_rc.toml
	$(SIGNOFF) extract crossings/tia_core_rc.toml tia_core -D reduced= --out build/rc/extract
	mv build/extracted/tia_core.spice $@

# A row missed at a corner where it is not judged (power at fast) makes signoff sim exit 1, so its exit
# is not taken: rc_check.py judges the records, and fails on any that is missing.
build/rc/c/spec/values.csv: build/extracted/tia_core_reduced.spice
	-$(RC_SIM_C)

build/rc/rc/spec/values.csv: $(RC_NETLIST) crossings/humiq_rc.toml
	-$(RC_SIM_RC)

rc-check: build/rc/c/spec/values.csv build/rc/rc/spec/values.csv
	$(PYTHON) layout/rc_check.py $(RC_NETLIST) build/rc/c build/rc/rc --corners $(RC_CORNERS) \
	  --command "make rc-check" --command "$(RC_SIM_C)" --command "$(RC_SIM_RC)" > build/rc/rc_check.md
	cp build/rc/rc_check.md doc/rc_check.md

# The bad-record cases of tests/cases are generated; this writes them again.
cases:
	$(PYTHON) tests/cases/make_cases.py

# Crossings of the locked corners, from crossings/humiq.toml, which CI never runs. Each block's shortest
# benches run once at each crossing (no mismatch); the test buffer's at both ends of VDDIO too. A failing
# bench does not stop the others; the target fails at the end.
CROSSINGS := cold,fast_hot,slow_bcs,fast_wcs
JOBS      ?= 2
XSIM       = $(SIGNOFF) sim crossings/humiq.toml
VDDIO_ENDS = --at vddio=3.0,3.6

crossings: extracted
	@mkdir -p build/crossings; status=0; \
	run() { out=build/crossings/$$1; shift; echo "== $$*"; \
	  $(XSIM) "$$@" --corner $(CROSSINGS) --out $$out -j $(JOBS) 2>&1 | tee $$out.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; }; \
	run lo_mc lo_mc --samples 0; \
	run lo_skew lo_skew; \
	run path_mc path_mc --samples 0; \
	run tia_loop tia_loop; \
	run tia_offset tia_offset --samples 0; \
	run tia_recover tia_recover; \
	run noise noise; \
	run startup startup; \
	run buf buf --samples 0 --at vin=0.1,0.6,vdd-0.1 $(VDDIO_ENDS); \
	run buf_loop buf_loop $(VDDIO_ENDS); \
	run buf_wake buf_wake $(VDDIO_ENDS); \
	exit $$status

# Mismatch at tt with more samples than the rows' 30, to check the sigmas that the imbalance goals rest
# on; the 30-sample runs are made alike for the comparison. lo_mc takes about 35 s a sample.
MISMATCH_BENCHES ?= lo_mc path_mc tia_offset
MISMATCH_SAMPLES ?= 300 30

mismatch: extracted
	@mkdir -p build/mismatch; status=0; \
	for bench in $(MISMATCH_BENCHES); do for n in $(MISMATCH_SAMPLES); do \
	  out=build/mismatch/$${bench}_$$n; echo "== $$bench, $$n samples at tt"; \
	  $(SIGNOFF) sim signoff/humiq.toml $$bench --corner tt --samples $$n --out $$out -j $(JOBS) 2>&1 | tee $$out.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; done; exit $$status

# The clock's allowances for the datasheet: the whole receiver at tt with CLKP's duty at 49 % and 51 %,
# and with CLKN 5 ps late and 5 ps early. Four rx runs of about 9 CPU-minutes each.
clock: extracted
	@mkdir -p build/clock; status=0; \
	for case in duty=0.49,0.51 skew=5p,-5p; do \
	  out=build/clock/$${case%%=*}; echo "== rx at tt, $$case"; \
	  $(SIGNOFF) sim signoff/humiq.toml rx --corner tt --at $$case --out $$out -j $(JOBS) 2>&1 | tee $$out.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; exit $$status

# The noise shares of the schematic's devices, which the extracted core no longer names.
noise-split:
	$(SIGNOFF) sim crossings/humiq.toml noise_split --corner tt,slow,cold,fast --schematic --out build/noise_split

clean:
	rm -rf build
