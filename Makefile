# ----------------------------------------------------------------------
# Makefile  hutch-tone build, tests and sign-off
# ----------------------------------------------------------------------
SHELL       := /bin/bash
PYTHON      ?= python3
PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
export PDK  := ihp-sg13g2

SCHEMATICS  := $(wildcard blocks/*.sch)
SYMBOLS     := $(wildcard blocks/*.sym)
NETLISTS    := $(patsubst blocks/%.sch,blocks/%.spice,$(SCHEMATICS))
VA          := $(wildcard model/*.va)
OSDI        := $(patsubst model/%.va,build/osdi/%.osdi,$(VA))

.PHONY: all deps netlists osdi demo test pytest signoff flow layout simnets clean

all: netlists osdi layout simnets

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	@mkdir -p "$${HOME:-/tmp}/.xschem"

# ----------------------------------------------------------------------
# generated views
# ----------------------------------------------------------------------
netlists: $(NETLISTS)

$(NETLISTS) &: $(SCHEMATICS) $(SYMBOLS) blocks/netlist.sh
	bash blocks/netlist.sh

osdi: $(OSDI)

build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@

# ----------------------------------------------------------------------
# main job: transistor loop from preset codes to lock at typical
# ----------------------------------------------------------------------
demo: deps all
	$(PYTHON) benches/loop.py --corner tt --plot doc/lock_transient.png

# ----------------------------------------------------------------------
# logic through the kit's stock flow (about 40 minutes on two cores)
# ----------------------------------------------------------------------
flow:
	bash flow/run_flow.sh build/flow

# ----------------------------------------------------------------------
# drawn cells: every layout/*.tcl through Magic in batch
# ----------------------------------------------------------------------
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE  ?= python3
LAYOUTS     := $(wildcard layout/*.tcl)

layout:
	@mkdir -p build/layout
	@set -e; for script in $(LAYOUTS); do \
	    cell=$$(basename $$script .tcl); \
	    rm -f build/layout/$$cell.gds; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $$script </dev/null \
	        >build/layout/$$cell.log 2>&1 || true; \
	    if grep -q '^Error' build/layout/$$cell.log || [ ! -s build/layout/$$cell.gds ]; then \
	        tail -n 20 build/layout/$$cell.log; echo "layout: $$script failed"; exit 1; \
	    fi; \
	    if [ -f layout/$${cell}_fix.py ]; then \
	        $(PYTHON_EXE) layout/$${cell}_fix.py build/layout/$$cell.gds; \
	    fi; \
	    echo "layout: build/layout/$$cell.gds"; \
	done

# the netlists that the benches of signoff/hutch-tone.toml simulate: Magic's
# extraction of each drawn cell, as signoff extracts it from its own
# configuration, with each transistor's parallel fingers as one device
# (layout/merge_fingers.py says why and how)
DRAWN       := $(patsubst layout/%.tcl,%,$(LAYOUTS))

simnets: layout
	@set -e; for cell in $(DRAWN); do \
	    signoff extract signoff/$$cell.toml $$cell; \
	    $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/layout/$${cell}_sim.spice; \
	done

# ----------------------------------------------------------------------
# tests and sign-off
# ----------------------------------------------------------------------
# pytest runs beside the sign-off run, on one of its cores, and its log is
# printed when both have ended
test: all
	@mkdir -p build
	@$(PYTHON) -m pytest -q -p no:cacheprovider tests >build/pytest.log 2>&1 & tests=$$!; \
	    $(MAKE) --no-print-directory signoff; judged=$$?; \
	    wait $$tests; tested=$$?; \
	    echo "---- pytest"; cat build/pytest.log; \
	    [ $$judged -eq 0 ] && [ $$tested -eq 0 ]

pytest: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# drawn cells first, since their configurations are short
CONFIGS      := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELL_CONFIGS := $(filter-out signoff/hutch-tone.toml,$(CONFIGS))

signoff: all
	@echo "---- signoff/pending"
	@grep -v '^#' signoff/pending
	@status=0; for config in $(CELL_CONFIGS) signoff/hutch-tone.toml; do \
	    echo "---- signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------
# sweeps outside CI, with recorded results
# ----------------------------------------------------------------------
include model/runs.mk
include model/channel_sweep.mk
include benches/crossings.mk
include benches/loop_whole.mk
