# trowelsize: netlists, layouts and sign-off of the CP integrator

SHELL := /bin/bash
VENV ?= .venv
PYTHON := $(VENV)/bin/python
DESIGN ?= designs/cp_integrator.toml
LAYOUT_CELLS := cap_array input_pair
TIMED := scripts/timed

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv netlist layout check-layout signoff pending test lock clean

all: netlist check-layout signoff pending

# Install the Python packages the code imports
$(VENV)/.installed: pyproject.toml
	$(TIMED) venv bash -c 'python3 -m venv $(VENV) && \
	  $(PYTHON) -m pip install --quiet --upgrade pip && \
	  $(PYTHON) -m pip install --quiet ".[test]"'
	touch $@

venv: $(VENV)/.installed

# Render the schematics
netlist: venv
	$(TIMED) netlist $(PYTHON) -m trowelsize netlist $(DESIGN)

# Build the layouts
layout: venv
	$(TIMED) layout $(PYTHON) -m trowelsize layout --design $(DESIGN) $(LAYOUT_CELLS)

check-layout: layout
	$(TIMED) check-layout $(PYTHON) -m trowelsize check-layout $(DESIGN)

# Sign off both configurations
signoff: layout
	$(TIMED) signoff-cp_integrator signoff run signoff/cp_integrator.toml
	$(TIMED) signoff-quantizer signoff run signoff/quantizer.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: check-layout signoff pending
	$(PYTHON) -m pytest -q tests

# Copy the locked limits into the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
