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

device-data: venv
	$(PYTHON) sizing/device_data.py

layout-plots: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r scripts/plot_layout.py

# each block's shortest bench at the crossings, outside CI
crossings: venv layout
	$(PYTHON) scripts/crossings.py doc/crossings.rst

# ----------------------------------------------------------------------
# Layout of the filter core
# ----------------------------------------------------------------------
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b \
	    -rm $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/pymacros/autorun.lym -r layout/core.py

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv layout
	signoff run $(CONFIG)

clean:
	rm -rf build
