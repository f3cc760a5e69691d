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

.PHONY: all deps netlists osdi demo test pytest signoff flow clean

all: netlists osdi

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
# tests and sign-off
# ----------------------------------------------------------------------
test: all pytest signoff

pytest: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	@echo "---- signoff/pending"
	@grep -v '^#' signoff/pending
	signoff run signoff/hutch-tone.toml

clean:
	rm -rf build

# ----------------------------------------------------------------------
# sweeps outside CI, with recorded results
# ----------------------------------------------------------------------
include model/runs.mk
include model/channel_sweep.mk
include benches/crossings.mk
include benches/loop_whole.mk
