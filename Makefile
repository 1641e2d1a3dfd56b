# zaffre-rail: a SKY130 standard-cell library and the XOR leakage study.
#   make        build every view, the Liberty files and the report
#   make test   sign-off: the whole test suite
SHELL := /bin/bash
PY    := .venv/bin/python
export PDK_ROOT ?= /opt/pdk
JOBS  ?= $(shell nproc)

.PHONY: all venv cells views drc lvs pex lib lef verilog datasheets block report test bench clean
# The committed views are regenerated in stages, each stage reading only what
# the ones before it wrote: layouts, the tech LEF and the schematics; then GDS
# and extraction (once: VIEWS_DONE); LEF; Liberty and Verilog (both read the
# LEF's well pins); datasheets and reports (they read the Liberty).  A step
# that reads another step's output in build/ has that step as a prerequisite,
# so it also runs on its own on a fresh clone.  tests/test_build_order.py
# checks both against what each step was measured to read.
all: cells techlef schematics
	$(MAKE) views
	$(MAKE) VIEWS_DONE=1 lef
	$(MAKE) VIEWS_DONE=1 lib verilog
	$(MAKE) VIEWS_DONE=1 datasheets report report-blocks

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# Generated .mag views (committed)
cells: venv
	$(PY) -m zaffre.gen

# GDS, LEF and extracted netlists in build/views/, from the committed .mag
# VIEWS_DONE=1: the caller derived them already (make test's parallel steps
# must not rewrite the netlists another step is reading)
views: venv
	$(if $(VIEWS_DONE),@true,$(PY) -m zaffre.flow.views)

# Extraction with R and C is part of the views (build/views/<cell>/<cell>_rc.spice)
pex: views

# Magic's LEF, published beside each layout (committed)
lef: views
	$(PY) -m zaffre.flow.lef

-include mk/*.mk

# The reports: the simple cells beside the kit, and the XOR study
report: report-simple report-kit study

# Sign-off never rewrites a committed view: it derives into build/ and compares.
# The heavy runs come first, each parallel inside; the blocks (OpenROAD uses
# its threads only part of the time) run beside the simulations, and the
# simulation steps two at a time (the sub-makes share the -j2 job slots).
test: venv views
	$(MAKE) -j2 VIEWS_DONE=1 signoff-blocks signoff-sims
	$(PY) -m pytest -n $(JOBS) -q tests

.PHONY: signoff-blocks signoff-sims
signoff-blocks: views
	$(MAKE) block

signoff-sims: views
	$(MAKE) char-sample energy-sim pcbench nsbench clocked libcheck
	$(PY) -m zaffre.flow.drc --record

# Wall time of every step on this machine (build/bench.md)
bench: venv
	$(PY) -m zaffre.bench

clean:
	rm -rf build
