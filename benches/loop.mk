# ----------------------------------------------------------------------
# loop.mk  Whole transistor loop phase step at typical
# ----------------------------------------------------------------------
LOOP_STEP_DIR ?= build/loop_step_tt
LOOP_STEP_DOC ?= doc/loop_step_tt.md

.PHONY: loop-step-tt loop-step-tt-report

# The run takes hours. Its page is written from the progress files even
# when the run fails, and the target then keeps the run's exit status.
loop-step-tt: all
	@status=0; \
	$(PYTHON) benches/loop.py --corner tt --whole-step $(LOOP_STEP_DIR) || status=$$?; \
	$(PYTHON) benches/loop.py --report $(LOOP_STEP_DIR) $(LOOP_STEP_DOC); \
	exit $$status

# page from a run that was stopped
loop-step-tt-report:
	$(PYTHON) benches/loop.py --report $(LOOP_STEP_DIR) $(LOOP_STEP_DOC)
