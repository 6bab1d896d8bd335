# hogback-synth
PYTHON ?= python3
# a failing simulation must fail the recipe, tee or not
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
BENCH ?= loop
CORNER ?= tt

.PHONY: deps tables sim loop model test cases signoff plots layout crossings ratios rail starts logic flow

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

# the loop at N = 27 and 29 at the slow and fast corners, and from vc = vdda at the crossing where
# the divider is slowest; copies of the loop deck with the pins' or the start's line changed
build/outside/loop%.sp: benches/loop.sp
	mkdir -p build/outside
	sed 's/^\.param nsel=28$$/.param nsel=$*/' $< > $@
	grep -q '^\.param nsel=$*$$' $@

build/outside/loop_rail.sp: benches/loop.sp
	mkdir -p build/outside
	sed 's/^\.param vstart=0$$/.param vstart={vdd}/' $< > $@
	grep -q '^\.param vstart={vdd}$$' $@

ratios: deps layout build/outside/loop27.sp build/outside/loop29.sp
	signoff sim crossings/crossings.toml loop27 loop29 --corner ss_hot,ss_cold,ff_cold -j 6 | tee build/ratios.log

rail: deps layout build/outside/loop_rail.sp
	signoff sim crossings/crossings.toml loop_rail --corner ss_cold_low | tee build/rail.log

# the loop from other start states at ss_cold: the divider's latches complemented, that with DN
# latched high, and UP latched high (copies of the loop deck with another start include)
build/outside/start_flip.inc: benches/start.inc
	mkdir -p build/outside
	sed '/^\.ic v(xdut\.xd/{s/={vddd}/=HIGH/g; s/=0/={vddd}/g; s/=HIGH/=0/g}' $< > $@
	! cmp -s $< $@

build/outside/start_flip_dn.inc: build/outside/start_flip.inc
	(cat $<; echo '.ic v(xdut.xpfd.d)={vddd} v(xdut.xpfd.e)={vddd} v(xdut.xpfd.f)=0') > $@

build/outside/start_up.inc: benches/start.inc
	mkdir -p build/outside
	(cat $<; echo '.ic v(xdut.xpfd.a)={vddd} v(xdut.xpfd.b)={vddd} v(xdut.xpfd.c)=0') > $@

build/outside/loop_start_%.sp: benches/loop.sp build/outside/start_%.inc
	sed 's|^\.include benches/start\.inc$$|.include build/outside/start_$*.inc|' $< > $@
	grep -q '^\.include build/outside/start_$*\.inc$$' $@

STARTS = flip flip_dn up

starts: deps layout $(STARTS:%=build/outside/loop_start_%.sp)
	signoff sim crossings/crossings.toml $(STARTS:%=loop_start_%) --corner ss_cold -j 3 | tee build/starts.log

# layout PNGs for docs
plots: deps layout
	$(PYTHON) -m hogback.plots layout build/gds/cp.gds docs/layout_cp.png
	$(PYTHON) -m hogback.plots layout build/gds/ea.gds docs/layout_ea.png
