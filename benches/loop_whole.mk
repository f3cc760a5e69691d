# ----------------------------------------------------------------------
# loop_whole.mk  Phase step on the whole transistor loop at tt
# ----------------------------------------------------------------------
# The whole loop runs at about 2.3 hours a simulated microsecond on one core,
# so the 1.5 us response takes near four hours on two processes. Each run
# rewrites its record every 10 ns of simulated time. LOOP_WHOLE_STOP_US ends
# the runs that long after the step, and LOOP_WHOLE_REPORT=1 reports from the
# records already in LOOP_WHOLE_DIR without simulating.
LOOP_WHOLE_DIR          ?= build/loop_whole/tt
LOOP_WHOLE_STOP_US      ?=
LOOP_WHOLE_REPORT       ?=
LOOP_WHOLE_FLAGS        ?=

# folder holding tune.json, and the behavioural folder of bench loop's settle run at tt
LOOP_WHOLE_TUNE         ?=
LOOP_WHOLE_BEHAVIOURAL  ?=

LOOP_WHOLE_OPTIONS       = --out $(LOOP_WHOLE_DIR) \
    $(if $(LOOP_WHOLE_STOP_US),--stop-us $(LOOP_WHOLE_STOP_US)) \
    $(if $(LOOP_WHOLE_REPORT),--report) \
    $(if $(LOOP_WHOLE_TUNE),--reuse-tune $(LOOP_WHOLE_TUNE)) \
    $(if $(LOOP_WHOLE_BEHAVIOURAL),--behavioural $(LOOP_WHOLE_BEHAVIOURAL)) \
    $(LOOP_WHOLE_FLAGS)

.PHONY: loop-whole-step
loop-whole-step: $(if $(LOOP_WHOLE_REPORT),,all)
	@mkdir -p $(LOOP_WHOLE_DIR)
	$(PYTHON) benches/loop_whole.py $(LOOP_WHOLE_OPTIONS)
