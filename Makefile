SHELL := /bin/bash
# ardent-pipe build, demo and checks
PYTHON ?= python3
export TMPDIR ?= /tmp

COSIM := build/cosim/output_logic_cosim.so
LOGIC_NETLIST := build/logic/output_logic.spice
LEVELS := tests/cases/ramp_levels.csv

.PHONY: all setup demo test unit signoff clean

all: $(COSIM) $(LOGIC_NETLIST)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

$(COSIM): rtl/output_logic.sv rtl/output_logic_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

$(LOGIC_NETLIST): rtl/output_logic.sv scripts/synth_logic.sh
	bash scripts/synth_logic.sh

# whole converter at tt on one part of the ramp: codes and latency
demo: setup all
	signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4

unit: setup
	$(PYTHON) scripts/make_ramp_levels.py build/ramp_levels.csv
	cmp <(grep -v '^#' build/ramp_levels.csv) <(grep -v '^#' $(LEVELS))
	$(PYTHON) -m pytest -q tests

signoff: setup all
	signoff run signoff/ardent_pipe.toml

test: unit signoff

clean:
	rm -rf build
