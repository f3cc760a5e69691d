# ----------------------------------------------------------------------
# crossings.mk  Block benches at the corner crossings
# ----------------------------------------------------------------------
CROSSINGS_OUT ?= build/crossings

.PHONY: crossings

# Several hours on one core (the div bench alone takes about 20 minutes a
# crossing), so it stays out of CI. doc/crossings.md keeps the result,
# failures included, and is rewritten after every run.
crossings: netlists
	$(PYTHON) benches/crossings.py --out $(CROSSINGS_OUT) --doc doc/crossings.md
