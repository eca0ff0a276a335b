# masthead-lna

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lna.toml
BENCHES := op sparam noise twotone function

include mk/xschem.mk

.PHONY: all typical op test check pending clean

all: typical

# run every bench at the typical corner
typical: netlists
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  echo "== $$bench, typical corner"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/typical/$$bench.log 2>&1 \
	    || { tail -20 build/typical/$$bench.log; exit 1; }; \
	done
	@$(PYTHON) scripts/typical_table.py build/typical $(BENCHES)

op: netlists
	@$(SIGNOFF) sim $(CONFIG) op --corner tt

test:
	$(PYTHON) -m pytest -v tests

# the project's test command
check: netlists test
	$(SIGNOFF) run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

pending:
	@cat signoff/pending

clean:
	rm -rf build
