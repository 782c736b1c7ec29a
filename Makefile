SHELL := /bin/bash
# ardent-pipe build, demo and checks
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

COSIM := build/cosim/output_logic_cosim.so
LOGIC_NETLIST := build/logic/output_logic.spice
LEVELS := tests/cases/ramp_levels.csv

.PHONY: all setup layout demo test unit signoff plots crossings plateau drift idle flow clean

LAYOUT := build/layout/residue_core.mag
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: $(COSIM) $(LOGIC_NETLIST) $(LAYOUT)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

$(COSIM): rtl/output_logic.sv rtl/output_logic_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

$(LOGIC_NETLIST): rtl/output_logic.sv scripts/synth_logic.sh scripts/synth_spice_pins.py
	bash scripts/synth_logic.sh

# the residue core, drawn from the kit's generators; the folder is rebuilt whole because the
# generated device cells get new names on every run
layout: $(LAYOUT)

$(LAYOUT): layout/residue_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	LAYOUT_DIR=build/layout $(MAGIC) layout/residue_core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	grep -q '^residue_core drawn' build/layout.log

# whole converter at tt on one part of the ramp: codes and latency
# signoff sim exits non-zero while the model_agreement row has no figure, so the demo
# stands on the bench's own log, which must hold the part's figures.
DEMO_LOG = build/signoff/ardent_pipe.sim.ramp/spec/ramp/tt_part_4*/command.log

demo: setup all
	signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4 || true
	cat $(DEMO_LOG)
	grep -q '^local_inl_lsb = ' $(DEMO_LOG)

unit: setup $(COSIM)
	mkdir -p build
	$(PYTHON) scripts/make_ramp_levels.py build/ramp_levels.csv
	cmp <(grep -v '^#' build/ramp_levels.csv) <(grep -v '^#' $(LEVELS))
	ngspice -b tests/cosim_smoke.sp > build/cosim_smoke.log 2>&1 || (cat build/cosim_smoke.log; exit 1)
	grep -q '^cosim_smoke failures = 0$$' build/cosim_smoke.log
	$(PYTHON) -m pytest -q tests

signoff: setup all
	@echo "Open items, signoff/pending:"
	@cat signoff/pending
	status=0; \
	signoff run signoff/residue_core.toml || status=1; \
	signoff run signoff/ardent_pipe.toml || status=1; \
	exit $$status

test: unit signoff

# block benches, one ramp part and the model's SNDR at the corner crossings, outside CI
# Both halves always run, so that a miss in the blocks still leaves the ramp's figures.
CROSSINGS := ss_hot,ff_cold,ff_low_hot,tt_rc_high,tt_rc_low
CROSSING_BENCHES := residue overrange trial_polarity

crossings: setup all
	mkdir -p build
	set -o pipefail; status=0; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 | tee build/crossings_blocks.log || status=1; \
	signoff sim benches/crossings.toml ramp --corner $(CROSSINGS) --at part=4 | tee build/crossings_ramp.log || status=1; \
	signoff sim benches/crossings.toml model --corner ss_hot,ff_low_hot --samples 0 | tee build/crossings_model.log || status=1; \
	exit $$status

# datasheet plots from the last whole sign-off run, and the drawn core
PYTHON_EXE ?= python3
plots: $(LAYOUT)
	$(PYTHON) scripts/plot_datasheet.py build/signoff/ardent_pipe/spec
	cd build/layout && echo 'load residue_core; select top cell; gds write residue_core.gds; quit -noprompt' > gds.tcl && $(MAGIC) gds.tcl > gds.log 2>&1
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/residue_core.gds doc/img/residue_core_layout.png

# residue gain against time with done held low, and its drift; both outside CI
# The windows span the done times seen at each corner, in ns after handover.
plateau:
	$(PYTHON) scripts/residue_plateau.py --window tt:7.5:9.3,ss:13.8:18.4,ff:4.2:4.8

drift:
	$(PYTHON) scripts/residue_drift.py

# clock_gen's idle timer with a late backend done, outside CI
idle:
	$(PYTHON) tests/clock_gen_idle.py

# output logic through the stock OpenROAD flow, with slack at both corners and the route's DRC count
flow:
	bash flow/run_flow.sh

clean:
	rm -rf build
