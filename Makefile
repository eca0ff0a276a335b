# masthead-lna

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lna.toml
BENCHES := op sparam noise twotone function

include mk/xschem.mk
include mk/layout.mk
include mk/extra.mk
include mk/model.mk
include mk/records.mk
include mk/doc.mk
include mk/rf.mk
include mk/margins.mk

.DEFAULT_GOAL := all

.PHONY: all typical op test check pending clean

all: typical

# run every bench at the typical corner, then print the figures and the missed rows;
# signoff sim exits 1 on a missed row too, so the table script tells a miss from a
# failed run, and only a failed run fails the target
typical: netlists layout extracted
	@rm -rf build/typical && mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  echo "== $$bench, typical corner"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/typical/$$bench.log 2>&1; \
	  echo $$? > build/typical/$$bench.status; \
	done
	@$(PYTHON) scripts/typical_table.py build/typical $(BENCHES)

# run op on the extracted core, then devices on the schematic
op: netlists layout extracted
	@$(SIGNOFF) sim $(CONFIG) op --corner tt
	@$(SIGNOFF) sim $(CROSSINGS) devices --corner tt --schematic

test:
	$(PYTHON) -m pytest -v tests

# the project's test command
check: netlists layout extracted test
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/lna_core.toml
	@echo "== signoff/pending"
	@cat signoff/pending

pending:
	@cat signoff/pending

clean:
	rm -rf build
