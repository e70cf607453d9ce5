PYTHON ?= python3
VIN ?= 0.3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl gmid convert test signoff check plots tables clean

all: rtl gmid

rtl: build/rtl/controller.vvp

build/rtl/controller.vvp: rtl/controller.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

gmid:
	$(PYTHON) -m binnacle.gmid build/gmid doc/gmid.png

# One conversion of the whole converter at one corner, printing its code
convert: rtl
	$(PYTHON) -m binnacle.convert --vin $(VIN) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: all test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# Plots for the documents, from the last signoff run
plots:
	$(PYTHON) -m binnacle.plots build/signoff/binnacle/spec/dc_transfer doc/dc_transfer.png

tables:
	$(PYTHON) -m binnacle.tables build/signoff/binnacle/spec/values.csv doc/figures.rst

clean:
	rm -rf build
