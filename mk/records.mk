# masthead-lna records from the model, outside CI

PYTHON ?= python3

# Parameters come from the model bench's runs (make model-params, run once when a file is
# missing). Any other folder (tests/cases) is a trial:
# its corner defaults to typical and its records go to build/records, never to doc/records.
MODEL_PARAMS ?= build/model
ifeq ($(MODEL_PARAMS),build/model)
RECORD_CORNERS ?= tt ss_hot ss_cold ff_cold
records_dir := doc/records
records_params := $(foreach corner,$(RECORD_CORNERS),build/model/$(corner)/lna_corner.svh)
else
RECORD_CORNERS ?= typical
records_dir := build/records
records_params :=
endif

.PHONY: p1db pulse

# step a 4 GHz tone past 1 dB compression at each corner
p1db: $(records_params)
	@$(PYTHON) scripts/records_model.py p1db --params $(MODEL_PARAMS) --corners "$(RECORD_CORNERS)" \
	  --out $(records_dir)/p1db.txt --work build/records

# run a band group 1 pulse, split into its sub-bands, at each corner
pulse: $(records_params)
	@$(PYTHON) scripts/records_model.py pulse --params $(MODEL_PARAMS) --corners "$(RECORD_CORNERS)" \
	  --out $(records_dir)/pulse.txt --work build/records
