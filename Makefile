# nerpipe build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
COSIM := build/cosim/nerpipe_cosim.so
RTL := rtl/nerpipe_logic.sv rtl/nerpipe_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUT_PYTHON := $(or $(PYTHON_EXE),/usr/bin/python3)
LAYOUTS := build/layout/opamp.gds build/layout/sccore.gds
EXTRACTED := build/extracted/joined/opamp.spice build/extracted/joined/sccore.spice
WIRED := $(patsubst cells/%,build/wired/%,$(wildcard cells/*.spice))

# Benches run python3 from the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim sim test check lint clean crossings layout extracted wired pictures model logic flow

all: setup cosim

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM)

# vlnggen names its library after the first .v file, so link the sources under that suffix.
$(COSIM): $(RTL)
	mkdir -p build/cosim
	ln -sf ../../rtl/nerpipe_cosim.sv build/cosim/nerpipe_cosim.v
	ln -sf ../../rtl/nerpipe_logic.sv build/cosim/nerpipe_logic.v
	cd build/cosim && ngspice vlnggen -- -sv nerpipe_cosim.v nerpipe_logic.v
	test -f $@

# Draw the stage's opamp and core with the kit's PCells
layout: $(LAYOUTS)

$(LAYOUTS) &: $(wildcard layout/*.py)
	$(LAYOUT_PYTHON) layout/stage.py build/layout

# Extract the drawn cells and join the fingers of each transistor, which the benches simulate
extracted: $(EXTRACTED)

build/extracted/joined/%.spice: build/layout/%.gds nerpipe/fingers.py
	signoff extract layout/extract.toml $*
	python3 -m nerpipe.fingers build/extracted/$*.spice $@

# Copy the cells with their estimated wire loads, which the converter's benches simulate
wired: $(WIRED)

build/wired/%.spice: cells/%.spice nerpipe/wires.py
	python3 -m nerpipe.wires $< $@

# Redraw the datasheet's layout pictures, which are committed
pictures: layout
	$(LAYOUT_PYTHON) layout/render.py build/layout/opamp.gds doc/layout_opamp.png
	$(LAYOUT_PYTHON) layout/render.py build/layout/sccore.gds doc/layout_sccore.png

# Take the logic through the kit's OpenROAD flow and print its figures
flow:
	bash flow/run.sh build/flow

lint:
	verilator --lint-only -Wall --top-module nerpipe_cosim $(RTL)

# Run the logic bench in Verilator and the reset test in Icarus
logic:
	python3 -m nerpipe.logic build/logic

# Follow the deck's progress lines while signoff runs it, because the run takes many minutes
SIM_RUN := build/signoff/nerpipe.sim.converter/spec/converter/tt

sim: setup cosim wired
	@echo "sim: whole converter at tt, 16 held inputs, 8.7 us of simulated time"
	@signoff sim signoff/nerpipe.toml converter --corner tt > build/sim.log 2>&1 & job=$$!; \
	shown=""; \
	while kill -0 $$job 2>/dev/null; do \
	  sleep 5; \
	  now=$$(grep '^progress' $(SIM_RUN)/run.log 2>/dev/null | tail -n 1); \
	  if [ -n "$$now" ] && [ "$$now" != "$$shown" ]; then echo "sim: $$now"; shown=$$now; fi; \
	done; \
	wait $$job; status=$$?; \
	cat build/sim.log; \
	grep '^conversion:\|_lsb\|power' $(SIM_RUN)/post.log $(SIM_RUN)/run.log; \
	grep 'Total iterations\|Accepted timepoints\|half_phases' $(SIM_RUN)/run.log; \
	exit $$status

test: setup
	$(PYTHON) -m pytest -q -rx tests

# Judge every configuration, so that one failure leaves the others' reports for the budget
check: setup cosim lint test wired extracted
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || status=1; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# Run the block benches at the crossings of the ranges, two runs at a time, outside check
CROSSING_CASES := ff_cold ff_hot_low sf fs ss_hot_bcs ff_cold_wcs
CROSSING_BLOCKS := opamp sccore comparator refsel clockgen

crossings:
	@echo "crossings: $(CROSSING_BLOCKS) at $(CROSSING_CASES)"
	@mkdir -p build/crossings
	@for block in $(CROSSING_BLOCKS); do for name in $(CROSSING_CASES); do echo $$name $$block; done; done | \
	  xargs -n 2 -P 2 bash benches/crossings/run.sh; status=$$?; \
	echo "crossings: results"; \
	for block in $(CROSSING_BLOCKS); do for name in $(CROSSING_CASES); do \
	  cat build/crossings/$$name/$$block/judged.txt 2>/dev/null || echo "crossing $$name $$block: no result"; \
	done; done | tee build/crossings/results.txt; \
	if grep -q ': no result' build/crossings/results.txt; then status=1; fi; \
	echo "crossings: $$(grep -c ': MISS' build/crossings/results.txt) figures missed their limits"; \
	exit $$status

clean:
	rm -rf build

# Run the model on the slow and hot corner's block simulations, list every code and redraw its plots
MODEL_RUN := build/signoff/nerpipe.sim.model/spec/model/ss_hot

model: setup wired
	signoff sim signoff/nerpipe.toml model --corner ss_hot
	$(PYTHON) -m nerpipe.model $(MODEL_RUN)/params.json --seed 1 --codes --plots doc
	$(PYTHON) -m nerpipe.figures $(MODEL_RUN)/stage/stage.txt doc/stage_settling.png \
	  --title "Stage output at ss_hot, schematic, half-phases 29 to 36"
