VENV := build/venv
PYTHON := $(VENV)/bin/python
VIN ?= 0.3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# The sign-off command starts the project's own scripts as python3, so the environment comes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv rtl layout extracted layout-plot gmid convert test signoff check plots tables schematic guesses cost crossed ota-offset controller-bench flow linearity clean

all: venv rtl gmid

# PYTHON ENVIRONMENT
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The script is cheap, so the layout is always drawn again, also after a patch that keeps its date.
layout: venv
	mkdir -p build/gds
	$(PYTHON) layout/ota.py build/gds/ota.gds

# The converter's benches simulate Magic's extraction with the parallel fingers joined, which gives
# the same figures with a third of the OTA's device evaluations. The extraction checks the layout
# against the schematic, so a layout fault stops here and is built by the layout target alone.
extracted: layout
	signoff extract signoff/ota.toml ota
	$(PYTHON) -m binnacle.fingers build/extracted/ota.spice build/extracted/ota_fingers_joined.spice

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/ota.gds doc/ota_layout.png

gmid: venv
	$(PYTHON) -m binnacle.gmid build/gmid doc/gmid.png

# One conversion of the whole converter at one corner, printing its code
convert: venv rtl
	$(PYTHON) -m binnacle.convert --vin $(VIN) --corner $(CORNER)

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv rtl extracted
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: all test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Plots for the documents, from the last signoff run
plots: venv
	$(PYTHON) -m binnacle.plots build/signoff/binnacle/spec doc

# Every bench of the converter with the OTA's schematic, for the documents' comparison with the extracted OTA
BENCHES = ota_ac ota_settle startup dc_transfer offset supply powerup ota_op comparator switches phases dac model
schematic: venv rtl extracted
	signoff sim signoff/binnacle.toml $(BENCHES) --schematic --out build/signoff/schematic

# Each table names its run, for example: make tables CI_RUN="CI run of commit 1234abc" SCHEMATIC_RUN="make schematic of commit 1234abc"
# Without SCHEMATIC_RUN only the sign-off run's table is written.
tables: venv
	$(PYTHON) -m binnacle.tables build/signoff/binnacle/spec/values.csv doc/figures.rst "$(CI_RUN)" \
		$(if $(SCHEMATIC_RUN),build/signoff/schematic/spec/values.csv "$(SCHEMATIC_RUN)")

# Starting guesses of the conversion benches, from the operating points of the five corners
guesses: venv rtl
	$(PYTHON) -m binnacle.guesses benches/guesses.inc

# One conversion at tt and at ff_cold on the extracted OTA (make extracted), with ngspice's resource
# counts, two at once unless COST_JOBS=1. CPU seconds move by up to 30 % with the load beside them,
# so compare iterations and time points.
COST_JOBS ?= 2
cost: venv rtl
	$(PYTHON) -m binnacle.cost --vin $(VIN) --corners tt ff_cold --jobs $(COST_JOBS) --out build/cost

# Short benches at the crossed corners, three ngspice runs at a time, outside CI
crossed: venv
	$(PYTHON) -m binnacle.crossed --jobs 3

# The controller's testbenches around the model in Icarus, as the controller_bench row runs them
controller-bench: venv
	$(PYTHON) -m binnacle.controller build/controller_bench

# Input-referred OTA offset over ten mismatch seeds at ss_hot, three ngspice runs at a time
ota-offset: venv
	$(PYTHON) -m binnacle.seeds benches/ota_op.sp ota_offset_mv --corner ss_hot --seeds 10 --jobs 3 --out build/ota_offset

# The controller through the stock OpenROAD flow, with its slack, routing and power
flow: venv
	$(PYTHON) -m binnacle.flow build/flow --cores 2

# Model INL, DNL and offsets at the five corners, from block runs by hand, three ngspice runs at a time, outside CI
linearity: venv rtl
	$(PYTHON) -m binnacle.linearity doc/model_linearity.png doc/model_linearity.rst --jobs 3 --out build/linearity

clean:
	rm -rf build
