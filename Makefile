# ----------------------------------------------------------------------
# Makefile  build, test and sign-off of crux-ladder
# ----------------------------------------------------------------------
PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
CONFIG      := signoff/ladder_filter.toml
TYPICAL     := ac noise thd power function

.PHONY: all venv typical plots test signoff device-data clean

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
typical: venv
	@for bench in $(TYPICAL); do signoff sim $(CONFIG) $$bench --corner tt > /dev/null || exit 1; \
	    cat build/signoff/ladder_filter.sim.$$bench/spec/table.md; done

plots: venv
	$(PYTHON) scripts/plot_response.py doc/ac_response.png

device-data: venv
	$(PYTHON) sizing/device_data.py

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

clean:
	rm -rf build
