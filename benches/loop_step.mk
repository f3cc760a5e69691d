# ----------------------------------------------------------------------
# loop_step.mk  Phase-step runs of the loop bench beside CI
# ----------------------------------------------------------------------
# The step and the identical run without it take about 25 minutes a corner
# on two processes, so CI leaves them out. The logs under LOOP_STEP_DIR hold
# the figures that doc/model_match.md records. A corner that fails or prints
# no figure is listed and fails the target once every corner has run.
LOOP_STEP_DIR     ?= build/loop_step
LOOP_STEP_CORNERS ?= tt ss ff
.PHONY: loop-step
loop-step: all
	@mkdir -p $(LOOP_STEP_DIR)
	@rm -f $(LOOP_STEP_DIR)/status
	@failed=""; for corner in $(LOOP_STEP_CORNERS); do \
	    echo "---- loop step run at $$corner"; \
	    $(PYTHON) benches/loop.py --corner $$corner --out $(LOOP_STEP_DIR)/$$corner --runs step --jobs 3 \
	        > $(LOOP_STEP_DIR)/$$corner.log 2>&1; \
	    status=$$?; echo "$$corner exit $$status" >> $(LOOP_STEP_DIR)/status; \
	    grep -H "^model_error_pct = " $(LOOP_STEP_DIR)/$$corner.log || { echo "$$corner: no model_error_pct"; failed="$$failed $$corner"; }; \
	    [ $$status -eq 0 ] || failed="$$failed $$corner"; \
	done; \
	cat $(LOOP_STEP_DIR)/status; \
	[ -z "$$failed" ] || { echo "loop-step failed at:$$failed"; exit 1; }
