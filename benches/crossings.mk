# ----------------------------------------------------------------------
# crossings.mk  Block benches at the corner crossings
# ----------------------------------------------------------------------
CROSSINGS_OUT  ?= build/crossings
CROSSINGS_JOBS ?= 4

.PHONY: crossings

# Several hours of single-core runs (the div bench alone takes about half an
# hour a crossing), so it stays out of CI. Each of the CROSSINGS_JOBS runs
# at once takes one core. doc/crossings.md keeps the result, failures
# included, and is rewritten after every run.
crossings: netlists
	$(PYTHON) benches/crossings.py --out $(CROSSINGS_OUT) --doc doc/crossings.md --jobs $(CROSSINGS_JOBS)
