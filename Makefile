# Hoksam build and checks

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
# Python with the klayout module
PYTHON_EXE ?= /opt/eda/bin/python

# Trim defaults
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.8
SEED ?= 1

.PHONY: all rtl layout layout_png test unit signoff sim trim pending clean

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

# OTA layout, drawn again every time as it takes a second
layout:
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
signoff: rtl layout
	@for config in $(SIGNOFF_CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "make: signoff run $$config"; \
		start=$$(date +%s); \
		signoff run $$config || exit 1; \
		end=$$(date +%s); \
		echo "make: signoff run $$config took $$(( (end - start) / 60 )) min $$(( (end - start) % 60 )) s"; \
	done

pending:
	@echo "make: rows and parts still pending (signoff/pending)"
	@cat signoff/pending

test: rtl unit signoff pending

# Whole stage at tt on the full-scale sine
sim: rtl
	signoff sim signoff/hoksam.toml stage_sine --corner tt
	$(PYTHON) benches/stage_plot.py build/signoff/hoksam.sim.stage_sine/spec/stage_sine/tt/stage_sine.dat doc/stage_sine.png

# Production trim of the gain ratio
trim: rtl
	$(PYTHON) benches/trim.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --seed $(SEED) --mismatch

clean:
	rm -rf build
