# hogback-synth: build, simulate and test.
#   make tables                      gm/ID and inverter-delay tables from the kit (build/tables/)
#   make sim BENCH=loop CORNER=tt    one bench at one corner through signoff (while designing)
#   make loop                        the main job: the whole loop at tt, its figures and a PNG
#   make test                        the project's own tests (pytest)
#   make cases                       regenerate the known-answer records in tests/cases/
#   make signoff                     the whole sign-off on both configurations (long)
PYTHON ?= python3
BENCH ?= loop
CORNER ?= tt

.PHONY: tables sim loop test cases signoff plots

tables:
	$(PYTHON) -m hogback.gmid build/tables

sim:
	signoff sim signoff/hogback.toml $(BENCH) --corner $(CORNER)

loop:
	signoff sim signoff/hogback.toml loop --corner tt | tee build/loop_tt.log
	$(PYTHON) -m hogback.plots loop build/signoff/hogback.sim.loop/spec/loop/tt/loop.txt build/loop_tt.png

test:
	$(PYTHON) -m pytest -q tests

cases:
	$(PYTHON) tests/make_cases.py

signoff:
	signoff run signoff/hogback.toml
	signoff run signoff/cpcore.toml
