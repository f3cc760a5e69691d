# ----------------------------------------------------------------------
# loop_step.mk  Phase-step runs of the loop bench beside CI
# ----------------------------------------------------------------------
# The step and the identical run without it take about 25 minutes a corner
# on two processes, so CI leaves them out and this target records them in
# doc/model_match.md. A corner that fails is recorded, not skipped.
LOOP_STEP_DIR     ?= build/loop_step
LOOP_STEP_CORNERS ?= tt ss ff
.PHONY: loop-step
loop-step: all
	@mkdir -p $(LOOP_STEP_DIR)
	@for corner in $(LOOP_STEP_CORNERS); do \
	    echo "---- loop step run at $$corner"; \
	    $(PYTHON) benches/loop.py --corner $$corner --out $(LOOP_STEP_DIR)/$$corner --runs step --jobs 3 \
	        > $(LOOP_STEP_DIR)/$$corner.log 2>&1; \
	    echo "$$corner exit $$?" >> $(LOOP_STEP_DIR)/status; \
	done
	@cat $(LOOP_STEP_DIR)/status
	@grep -H "model_error_pct" $(LOOP_STEP_DIR)/*.log || echo "no model_error_pct printed"
