# masthead-lna runs outside CI

PYTHON ?= python3
SIGNOFF ?= signoff
CROSSINGS := mk/crossings.toml
STABILITY_CORNERS := tt ss_hot ss_cold ff_cold

# Keep the default goal of a Makefile that includes this one.
extra_saved_goal := $(.DEFAULT_GOAL)

.PHONY: stability

# run the 40 GHz stability sweep at each corner, one at a time
stability: netlists
	@mkdir -p build/stability
	@for corner in $(STABILITY_CORNERS); do \
	  echo "== stability, $$corner corner"; \
	  rm -f build/stability/$$corner.log; \
	  $(SIGNOFF) sim $(CROSSINGS) stability --corner $$corner > build/stability/$$corner.log 2>&1 \
	    || { tail -20 build/stability/$$corner.log; exit 1; }; \
	done
	@$(PYTHON) scripts/stability_table.py build/stability $(STABILITY_CORNERS)

.DEFAULT_GOAL := $(extra_saved_goal)
