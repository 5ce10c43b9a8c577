PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff pending cases crossings clean layout extracted layout-plot

all: test

sim:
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

# The bad-record cases of tests/cases are generated; this writes them again.
cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
