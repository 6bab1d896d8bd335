# hogback-synth
PYTHON ?= python3
# a failing simulation must fail the recipe, tee or not
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
BENCH ?= loop
CORNER ?= tt

.PHONY: deps tables sim loop model test cases signoff plots layout crossings logic flow

# Python packages the project imports (CI uses this target too)
PACKAGES = numpy scipy pytest matplotlib gdstk

deps: build/.deps

build/.deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# gm/ID and inverter-delay tables
tables: deps
	$(PYTHON) -m hogback.gmid build/tables

# one bench at one corner
sim: deps layout
	signoff sim signoff/hogback.toml $(BENCH) --corner $(CORNER)

# whole loop at tt
loop: deps layout
	signoff sim signoff/hogback.toml loop --corner tt | tee build/loop_tt.log
	$(PYTHON) -m hogback.plots loop build/signoff/hogback.sim.loop/spec/loop/tt/loop.txt build/loop_tt.png

# loop model at one corner
model: deps layout
	signoff sim signoff/hogback.toml model --corner $(CORNER)

# pytest suite
test: deps
	$(PYTHON) -m pytest -q tests

# known-answer records in tests/cases
cases:
	$(PYTHON) tests/make_cases.py

# pump core GDS
layout:
	$(PYTHON) layout/cpcore.py build/gds

# N controller in Icarus
logic:
	tb/run.sh logic
	tb/run.sh reset

# N controller through OpenROAD
flow:
	flow/run.sh

# whole sign-off, both configurations
signoff: deps layout
	signoff run signoff/hogback.toml
	signoff run signoff/cpcore.toml

# short benches at the crossings
CROSSINGS = ss_cold_low,ff_hot_low_supply,sf_low_supply,fs_low_supply,ff_cold_high

crossings: deps layout
	signoff sim crossings/crossings.toml spo cp ea vco divmax pfd model --corner $(CROSSINGS) --samples 0 -j 3 | tee build/crossings.log

# layout PNGs for docs
plots: deps layout
	$(PYTHON) -m hogback.plots layout build/gds/cp.gds docs/layout_cp.png
	$(PYTHON) -m hogback.plots layout build/gds/ea.gds docs/layout_ea.png
