# nerpipe build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
COSIM := build/cosim/nerpipe_cosim.so
RTL := rtl/nerpipe_logic.sv rtl/nerpipe_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Benches run python3 from the project's own environment.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup cosim sim test check lint clean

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

lint:
	verilator --lint-only -Wall --top-module nerpipe_cosim $(RTL)

# Follow the deck's progress lines while signoff runs it, because the run takes many minutes
SIM_RUN := build/signoff/nerpipe.sim.converter/spec/converter/tt

sim: setup cosim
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
	$(PYTHON) -m pytest -q tests

check: setup cosim lint test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
