# Monitor ADC
PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
SEEDS ?= 30
CORES ?= 8
NETLIST ?= extracted

.PHONY: all setup rtl tables layout dem-leak conversion test signoff pytest pending back-to-back test-mode mismatch crossings model-range inl-transistors plots clean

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

# core leak with dem toggling and held low, and the overlap of the dem crossing, at the
# three corners, recorded in doc/notes/core-dem.md
dem-leak: setup layout
	$(SIGNOFF) sim signoff/adc.toml dem_leak --corner tt,ss_cold,ff_hot --at dem_toggles=0,1 -j 3 --out build/dem-leak
	$(SIGNOFF) sim signoff/adc.toml dem_overlap --corner tt,ss_cold,ff_hot -j 3 --out build/dem-overlap

# one conversion at each of the seven inputs, typical corner
conversion: setup rtl layout
	$(SIGNOFF) sim signoff/adc.toml conversion --corner $(CORNER)

# two conversions with enable held high, +220 mV then 0 mV
back-to-back: setup rtl layout
	$(SIGNOFF) sim signoff/adc.toml back_to_back --corner $(CORNER)

# the whole test mode at n=6 with its serial stream, recorded in doc/notes/test-mode-stream.md
test-mode: setup rtl layout
	$(SIGNOFF) sim signoff/adc.toml test_mode --corner $(CORNER)

# conversion at n=6 and Vnull (the mean of the two dem states) over SEEDS mismatch seeds at tt, recorded in doc/notes
# NETLIST=schematic simulates the core's schematic, about 40 % faster; the devices
# and their mismatch are the same, the wiring capacitance is left out
mismatch: setup rtl layout
	-$(SIGNOFF) sim signoff/adc.toml conversion --corner tt --samples $(SEEDS) --at vin_mv=-180,0,180 -j $(CORES) $(if $(filter schematic,$(NETLIST)),--schematic) --out build/mismatch/conversion
	-$(SIGNOFF) sim signoff/adc.toml core_dc --corner tt --samples $(SEEDS) --at dem_state=0,1 -j $(CORES) $(if $(filter schematic,$(NETLIST)),--schematic) --out build/mismatch/core_dc
	$(PYTHON) tools/mismatch_record.py build/mismatch --seeds $(SEEDS) --command "make mismatch SEEDS=$(SEEDS) NETLIST=$(NETLIST)" $(if $(filter schematic,$(NETLIST)),--netlist "every block as schematic: the core's devices are those of the drawn core with their own mismatch draws and its wiring capacitance is left out")

# block benches and the model at the crossings of the specification's ranges, recorded in
# doc/notes; IB_OTA_UA is ib_ota at tt (bias_startup, doc/datasheet.md), the centre of its budget
IB_OTA_UA ?= 2.025
crossings: setup rtl layout
	-$(SIGNOFF) sim benches/crossings.toml core_dc cmfb mux_dc comparator_tran bias_startup model_blocks -j $(CORES) --out build/crossings
	$(PYTHON) tools/crossings_record.py build/crossings --typical-ib-ua $(IB_OTA_UA) --command "make crossings IB_OTA_UA=$(IB_OTA_UA)"

# input range at n=10 with the raw offset at +-3 sigma, from the model on the tt block
# sweeps of the last signoff run; SIGMA_MV is Vnull's sigma in doc/notes/mismatch-record.md
SIGMA_MV ?= 9.11
model-range:
	$(PYTHON) tools/model_range.py build/signoff/adc/spec/model/tt --sigma-mv $(SIGMA_MV) --command "make model-range"

# transistor conversions at n = 8 and 10 and one model run at each corner, every run in its
# own folder, all side by side on CORES cores, recorded in doc/notes/inl-transistors.md.
# The n = 10 runs are the longest, so they come first.
INL_OUT = build/inl-transistors
INL_CORNERS = tt ss_cold
INL_CONVERSIONS = 10:120 8:-120 8:-60 8:120 8:137.3
INL_RUNS = $(foreach conversion,$(INL_CONVERSIONS),$(foreach corner,$(INL_CORNERS),inl-run/$(corner)/$(subst :,/,$(conversion))))
INL_MODELS = $(foreach corner,$(INL_CORNERS),inl-model/$(corner))
inl_field = $(word $(1),$(subst /, ,$*))

# Runs start from an empty folder, so that the record never reads a run of an earlier
# call. A failed run leaves make going, and the record writes it as failed.
inl-transistors: setup rtl layout
	rm -rf $(INL_OUT)
	$(MAKE) -j $(CORES) $(INL_RUNS) $(INL_MODELS)
	$(PYTHON) tools/inl_transistors_record.py $(INL_OUT) --corners "$(INL_CORNERS)" --conversions "$(INL_CONVERSIONS)" --command "make inl-transistors"

inl-run/%:
	-$(SIGNOFF) sim signoff/adc.toml conversion_long --corner $(call inl_field,1) --at bits=$(call inl_field,2) --at vin_mv=$(call inl_field,3) -j 1 --out $(INL_OUT)/$(call inl_field,1)_n$(call inl_field,2)_$(call inl_field,3)

inl-model/%:
	-$(SIGNOFF) sim signoff/adc.toml model_blocks --corner $* -j 1 --out $(INL_OUT)/model_$*

# datasheet plots from the conversion runs of the last signoff run
plots: setup
	$(PYTHON) doc/plots/make_plots.py build/signoff/adc/spec/conversion build/signoff/adc/spec/model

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
