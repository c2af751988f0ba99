PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all setup test test-python test-rtl tdc sim powerup signoff array layout flow datasheet clean

all: test

$(VENV)/ready: tests/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r tests/requirements.txt
	touch $@

setup: $(VENV)/ready

test: test-python test-rtl

test-python: setup
	$(VENV)/bin/python -m pytest -q tests

build/rtl/tb_ctrl_%.vvp: rtl/puftick_ctrl.sv tests/rtl/tb_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -DPHASE_A=$* -o $@ rtl/puftick_ctrl.sv tests/rtl/tb_ctrl.sv

test-rtl: build/rtl/tb_ctrl_0.vvp build/rtl/tb_ctrl_8.vvp build/rtl/tb_ctrl_20.vvp
	@for image in $^; do vvp -n $$image | tee build/rtl/$$(basename $$image .vvp).log | grep -E '^(FAIL|rtl:)'; \
	  grep -q '^rtl: 1 passed, 0 failed' build/rtl/$$(basename $$image .vvp).log || exit 1; done

# one conversion run at one corner, printing its codes, on the drawn array
tdc: layout
	signoff sim signoff/puftick.toml tdc --corner $(CORNER) --samples 0

sim: layout flow
	signoff sim signoff/puftick.toml $(BENCH) --corner $(CORNER) --samples 0

# the power-up record behind the datasheet's pd hold, at ss_hot, the slower preset of the two slow
# corners; CI does not run it
powerup: layout
	signoff sim benches/powerup.toml powerup --corner ss_hot --samples 0 --out build/signoff/powerup

# the drawn array and bias block and their LVS netlists, into build/
layout:
	$(PYTHON) layout/array.py
	$(PYTHON) layout/bias.py

signoff: layout flow
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the control logic through the kit's OpenROAD flow, into build/flow
flow:
	flow/run.sh build/flow

# datasheet tables and plots from the run folders of a whole signoff run
SPEC ?= build/signoff/puftick/spec
datasheet:
	$(PYTHON) -m venv build/venv-plots
	build/venv-plots/bin/pip install --quiet -r scripts/requirements.txt
	$(PYTHON) scripts/datasheet_tables.py $(SPEC) doc/characteristics.rst
	build/venv-plots/bin/python scripts/datasheet_plots.py $(SPEC) doc

array:
	$(PYTHON) scripts/gen_array.py cells/puftick_array.spice

clean:
	rm -rf build
