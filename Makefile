# Hoksam build and checks

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
SHELL := /bin/bash

# Python environment for the plots, built from requirements.txt
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python

# Python with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python

# Corner package of the real-number model
MODEL_CORNER ?= model/corners/nominal.sv

# Trim defaults
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
SEED ?= 1

.PHONY: all rtl venv layout layout_png test unit signoff sim trim recal crossings logic model model-sweep model-trim model-estimate model-corners datasheet flow flow_png pending clean

all: rtl

# Decoder for ngspice's d_cosim
rtl: build/decoder/decoder.so

# vlnggen names its output after a .v argument, so it is given a link to the source.
build/decoder/decoder.so: rtl/decoder.sv
	@echo "make: building the decoder with Verilator for d_cosim"
	@mkdir -p build/decoder
	ln -sf ../../rtl/decoder.sv build/decoder/decoder.v
	cd build/decoder && ngspice vlnggen -- --top-module decoder decoder.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { echo "make: error: $@ was not built"; exit 1; }

venv: $(VENV)/installed

# Mark the environment complete only after pip has finished, so a failed install is retried.
$(VENV)/installed: requirements.txt
	@echo "make: building the Python environment in $(VENV) from requirements.txt"
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@
	@echo "make: Python environment ready"

# OTA layout, drawn again every time as it takes a second
layout:
	@echo "make: drawing the OTA layout"
	$(PYTHON_EXE) layout/ota.py

# Draw the layout only where it is missing or older than its script, so that runs which start
# side by side all read the same file.
LAYOUT := build/layout/ota.gds

$(LAYOUT): layout/ota.py
	@echo "make: drawing the OTA layout"
	$(PYTHON_EXE) layout/ota.py

# Picture of the OTA layout for the design notes
layout_png:
	@echo "make: drawing the OTA layout and its picture"
	$(PYTHON_EXE) layout/ota.py --png doc/ota_layout.png

# Tests of the project's own scripts
unit:
	@echo "make: running the scripts' tests"
	$(PYTHON) -m unittest discover -s tests -t . -v

# Sign-off on every configuration
# Run the configurations side by side, so that one's planted faults overlap the other's runs.
# Each line carries its configuration's name, and every verdict is printed again at the end.
signoff: rtl $(LAYOUT)
	@mkdir -p build
	@set -o pipefail; status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		echo "make: signoff run $$config started"; \
		( start=$$(date +%s); \
		  signoff run $$config 2>&1 | tee build/$$name.signoff.log | sed -u "s|^|$$name: |"; code=$$?; \
		  end=$$(date +%s); \
		  echo "make: signoff run $$config ended with exit $$code after $$(( (end - start) / 60 )) min $$(( (end - start) % 60 )) s"; \
		  exit $$code ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		echo "make: $$config: $$(tail -n 1 build/$$name.signoff.log)"; \
	done; \
	exit $$status

pending:
	@echo "make: rows and parts still pending (signoff/pending)"
	@cat signoff/pending

test: rtl unit signoff pending

# Whole stage at tt on the full-scale sine
sim: rtl venv $(LAYOUT)
	signoff sim signoff/hoksam.toml stage_sine --corner tt
	$(VENV_PYTHON) benches/stage_plot.py build/signoff/hoksam.sim.stage_sine/spec/stage_sine/tt/stage_sine.dat doc/stage_sine.png

# Production trim of the gain ratio
trim: rtl
	$(PYTHON) calibration/trim.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --seed $(SEED) --mismatch

# Field recalibration of the channel offsets, on the die that make trim trimmed
recal: rtl
	$(PYTHON) calibration/recal.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --seed $(SEED)

# Each block's shortest bench at the crossings, outside CI
crossings: rtl $(LAYOUT)
	$(PYTHON) benches/crossings.py

# Model against the transistors at one corner, on the schematics
# Write the corner's parameter set into model/corners/ for the sweeps and the logic bench.
model: rtl
	$(PYTHON) model/parameters.py --corner $(CORNER) --write-corner model/corners/$(CORNER).sv

# Multi-carrier SNDR with each trim sample of the last sign-off run, outside CI
RUN ?= build/signoff/hoksam
model-sweep:
	$(PYTHON) model/sweep.py --run $(RUN)

# Ideal stage with planted channel errors against the known estimate, outside CI
model-estimate:
	$(PYTHON) model/estimate.py

# Trim search on the model with its noise, over seeded dice, outside CI
model-trim:
	$(PYTHON) model/trim_noise.py

# Corner packages of the model from the last sign-off run, for the sweeps and the logic bench
model-corners:
	@for corner in tt ss_cold ff_hot; do \
		test -f $(RUN)/spec/model/$$corner/hoksam_corner.sv || { echo "make: error: no model corner $$corner in $(RUN)"; exit 1; }; \
		cp $(RUN)/spec/model/$$corner/hoksam_corner.sv model/corners/$$corner.sv; \
		echo "make: model/corners/$$corner.sv from $(RUN)"; \
	done

# Datasheet plots from the last sign-off run
datasheet: venv
	$(VENV_PYTHON) benches/datasheet_plots.py --run $(RUN)

# Decoder bench and reset test in Icarus, as the logic bench runs them
logic:
	@echo "make: running the decoder's logic benches on $(MODEL_CORNER)"
	MODEL_CORNER=$(MODEL_CORNER) bash benches/logic.sh
# Decoder through the OpenROAD flow, in build/flow/decoder
flow:
	$(PYTHON) flow/decoder/run.py

# Picture of the routed decoder for the design notes
flow_png: flow
	@echo "make: drawing the routed decoder's picture"
	$(PYTHON_EXE) flow/decoder/picture.py doc/decoder_layout.png

clean:
	rm -rf build
