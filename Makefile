# YANTOR build.  Run from the project's root.
#   make rtl    Icarus image of the sequencer's d_cosim shell (build/seq_cosim.vvp)
#   make layout the drawn core, build/layout/rcg.gds and tia.gds (layout/core.py)
#   make layout-plots  doc/plots/core_rcg.png and core_tia.png from those GDS
#   make test   unit tests of the measurement code (tools/)
#   make estimate  the main job: input resistance, slope, .noise output noise
#               and jitter at the typical corner, labelled as an estimate
#   make check  the tests and `signoff run` on each configuration in signoff/
#   make clean  removes what these targets build

IVERILOG ?= iverilog
PYTHON   ?= python3
# a Python with the klayout module (the machine's PYTHON_EXE), and KLayout
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT  ?= klayout

RTL_SRC   := rtl/seq.sv
COSIM_SRC := benches/cosim/seq_cosim.sv
COSIM_VVP := build/seq_cosim.vvp

.PHONY: all rtl layout layout-plots pydeps test estimate check clean

all: rtl layout

rtl: $(COSIM_VVP)

# The shell comes first: its `timescale then covers rtl/seq.sv too (hence
# -Wno-timescale: the inherited timescale is meant).
$(COSIM_VVP): $(COSIM_SRC) $(RTL_SRC)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s seq_cosim -o $@ $(COSIM_SRC) $(RTL_SRC)

# The drawn core: one klayout.db script draws both cells.
LAYOUT_GDS := build/layout/rcg.gds build/layout/tia.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.py
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/core.py build/layout

# Small pictures of the drawn cells for the docs (committed).
layout-plots: $(LAYOUT_GDS)
	@mkdir -p doc/plots
	for c in rcg tia; do $(KLAYOUT) -zz -r layout/plot.py -rd gds=build/layout/$$c.gds -rd png=doc/plots/core_$$c.png; done

# Python packages the tools and tests import (numpy, pytest), installed only
# when missing
pydeps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

test: pydeps
	$(PYTHON) -m pytest -q tests

# The main job: the rin and jitter benches at tt, run by ngspice in
# build/estimate/ (the decks carry the typical corner's models), then read.
estimate: rtl pydeps
	@mkdir -p build/estimate/rin build/estimate/jitter
	cd build/estimate/rin && SPICE_USERINIT_DIR=$(CURDIR)/tools/spiceinit ngspice -b ../../../benches/rin.sp > run.log 2>&1
	cd build/estimate/jitter && SPICE_USERINIT_DIR=$(CURDIR)/tools/spiceinit ngspice -b ../../../benches/jitter.sp > run.log 2>&1
	$(PYTHON) tools/estimate.py build/estimate

# The README's test command: unit tests, then signoff run, whole, on each
# configuration in signoff/ (not the included limits files). Only a last
# line of SIGNOFF PASS is signed off.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
check: rtl pydeps
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending (figures not met, parts not built) ----"
	@cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "---- signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build
