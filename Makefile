# Monitor ADC
PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: all setup rtl tables layout conversion test signoff pytest pending back-to-back plots clean

all: rtl

setup:
	bash tools/setup.sh

# controller for d_cosim
rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv rtl/adc_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# gm/ID and delay tables from ngspice sweeps
tables: build/sizing/.done

build/sizing/.done: sizing/build_tables.py sizing/tables.py
	$(PYTHON) sizing/build_tables.py build/sizing
	touch $@

# integrator core GDS from Magic's device cells, and its picture
layout: setup
	$(PYTHON) layout/core.py

# one conversion at each of the seven inputs, typical corner
conversion: setup rtl
	$(SIGNOFF) sim signoff/adc.toml conversion --corner $(CORNER)

# two conversions with enable held high, +220 mV then 0 mV
back-to-back: setup rtl
	$(SIGNOFF) sim signoff/adc.toml back_to_back --corner $(CORNER)

# datasheet plots from the conversion runs of the last signoff run
plots: setup
	$(PYTHON) doc/plots/make_plots.py build/signoff/adc/spec/conversion

signoff: rtl layout
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run signoff/adc.toml

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# CI: sign-off run, own tests, then the open items whatever the outcome
test: setup rtl tables layout
	status=0; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	$(SIGNOFF) run signoff/adc.toml || status=1; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
