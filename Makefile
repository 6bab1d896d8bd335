# hogback-synth: build, simulate and test.
#   make tables                      gm/ID and inverter-delay tables from the kit (build/tables/)
#   make sim BENCH=loop CORNER=tt    one bench at one corner through signoff (while designing)
#   make loop                        the main job: the whole loop at tt, its figures and a PNG
#   make model CORNER=tt             the loop model at one corner (block runs, then the model)
#   make test                        the project's own tests (pytest)
#   make cases                       regenerate the known-answer records in tests/cases/
#   make layout                      GDS of the pump core (cp, ea) into build/gds/
#   make logic                       the N controller's bench and reset test in Icarus
#   make flow                        the N controller through the kit's OpenROAD flow (build/flow/)
#   make crossings                   the blocks' short benches at the crossings, once (outside CI)
#   make signoff                     the whole sign-off on both configurations (long)
PYTHON ?= python3
BENCH ?= loop
CORNER ?= tt

.PHONY: tables sim loop model test cases signoff plots layout crossings logic flow

tables:
	$(PYTHON) -m hogback.gmid build/tables

sim:
	signoff sim signoff/hogback.toml $(BENCH) --corner $(CORNER)

loop:
	signoff sim signoff/hogback.toml loop --corner tt | tee build/loop_tt.log
	$(PYTHON) -m hogback.plots loop build/signoff/hogback.sim.loop/spec/loop/tt/loop.txt build/loop_tt.png

model: layout
	signoff sim signoff/hogback.toml model --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

cases:
	$(PYTHON) tests/make_cases.py

layout:
	$(PYTHON) layout/cpcore.py build/gds

logic:
	tb/run.sh logic
	tb/run.sh reset

flow:
	flow/run.sh

signoff: layout
	signoff run signoff/hogback.toml
	signoff run signoff/cpcore.toml

CROSSINGS = ss_cold_low,ff_hot_low_supply,sf_low_supply,fs_low_supply,ff_cold_high

crossings: layout
	signoff sim crossings/crossings.toml spo cp ea vco divmax pfd --corner $(CROSSINGS) --samples 0 -j 3 | tee build/crossings.log

plots: layout
	$(PYTHON) -m hogback.plots layout build/gds/cp.gds docs/layout_cp.png
	$(PYTHON) -m hogback.plots layout build/gds/ea.gds docs/layout_ea.png
