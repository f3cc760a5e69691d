# ----------------------------------------------------------------------
# runs.mk  Behavioural runs beside the model bench
# ----------------------------------------------------------------------
# Each corner runs bench model with six more behavioural runs at other
# calibration draws, two at a time. A corner takes 15 to 35 minutes on two
# cores, depending on the load of the machine. A corner that fails is
# recorded in the table, not skipped.

MODEL_RUNS_DIR     ?= build/model_runs
MODEL_RUNS_CORNERS ?= tt ss ff
MODEL_EXTRA_RUNS   ?= 6

.PHONY: model-runs

model-runs: all
	@mkdir -p $(MODEL_RUNS_DIR)
	@for corner in $(MODEL_RUNS_CORNERS); do \
	    echo "---- model runs at $$corner"; \
	    MODEL_EXTRA_RUNS=$(MODEL_EXTRA_RUNS) signoff sim signoff/hutch-tone.toml model --corner $$corner \
	        --out $(MODEL_RUNS_DIR)/$$corner -j 1 > $(MODEL_RUNS_DIR)/$$corner.log 2>&1; \
	    echo $$? > $(MODEL_RUNS_DIR)/$$corner.status; \
	done
	$(PYTHON) model/model_runs.py $(MODEL_RUNS_DIR) doc/model_runs.md $(MODEL_RUNS_CORNERS)
