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

sim: setup cosim
	signoff sim signoff/nerpipe.toml converter --corner tt
	grep '^conversion:\|_lsb\|power' build/signoff/nerpipe.sim.converter/spec/converter/tt/post.log

test: setup
	$(PYTHON) -m pytest -q tests

check: setup cosim lint test
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
