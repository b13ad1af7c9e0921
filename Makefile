# ----------------------------------------------------------------------
# Makefile  build, test and sign-off of crux-ladder
# ----------------------------------------------------------------------
PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/ladder_filter.toml
TYPICAL     := ac noise thd power function

.PHONY: all venv typical plots test signoff device-data layout layout-plots crossings clean

all: typical plots

# ----------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------
# Filter at the typical corner
# ----------------------------------------------------------------------
typical: venv layout
	@for bench in $(TYPICAL); do signoff sim $(CONFIG) $$bench --corner tt > /dev/null || exit 1; \
	    cat build/signoff/ladder_filter.sim.$$bench/spec/table.md; done

plots: venv
	$(PYTHON) scripts/plot_response.py doc/ac_response.png

# datasheet curves from the run that make signoff leaves in build/
.PHONY: datasheet-plots

datasheet-plots: venv
	$(PYTHON) scripts/plot_datasheet.py

device-data: venv
	$(PYTHON) sizing/device_data.py

layout-plots: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r scripts/plot_layout.py

# records of the model at the corners, outside CI
.PHONY: model-records

model-records: venv layout
	$(PYTHON) scripts/write_model_records.py

# each block's shortest bench at the crossings, outside CI
crossings: venv layout
	$(PYTHON) scripts/crossings.py doc/crossings.rst

# operating points of every branch at tt, slow and ss_hot_low, outside CI
.PHONY: op-records

op-records: venv
	$(PYTHON) scripts/write_operating_points.py doc/operating_points.rst

# ----------------------------------------------------------------------
# Layout of the filter core
# ----------------------------------------------------------------------
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b \
	    -rm $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/pymacros/autorun.lym -r layout/core.py

# ----------------------------------------------------------------------
# trim_control for co-simulation in ngspice
# ----------------------------------------------------------------------
LOGIC_COSIM := build/logic/trim_control_cosim.vvp

.PHONY: logic-cosim

logic-cosim: $(LOGIC_COSIM)

$(LOGIC_COSIM): rtl/trim_control.sv rtl/trim_control_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s trim_control_cosim -o $@ $^

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	signoff run $(CONFIG)

clean:
	rm -rf build
