# ----------------------------------------------------------------------
# crossings.mk  Block benches at the corner crossings
# ----------------------------------------------------------------------
CROSSINGS_OUT  ?= build/crossings
CROSSINGS_JOBS ?= 4

.PHONY: crossings crossings-div

# Several hours of single-core runs (the div bench alone takes about half an
# hour a crossing), so it stays out of CI. Each of the CROSSINGS_JOBS runs
# at once takes one core. doc/crossings.md keeps the result, failures
# included, and is rewritten after every run.
crossings: netlists simnets
	$(PYTHON) benches/crossings.py --out $(CROSSINGS_OUT) --doc doc/crossings.md --jobs $(CROSSINGS_JOBS)

# Bench div alone on the drawn divider cells; each of its runs holds two ngspice processes.
crossings-div: netlists simnets
	$(PYTHON) benches/crossings.py --bench div --out $(CROSSINGS_OUT)-div --doc doc/crossings_div.md --jobs 3
