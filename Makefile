SIGNOFF ?= signoff
CONFIG := signoff/heastep.toml
PYTHON ?= python3
RTL := rtl/heastep_sequencer.sv rtl/heastep_sequencer_cosim.sv
COMPARATOR_GDS := build/gds/heastep_comparator.gds

.PHONY: all rtl cdac test test-python test-rtl convert-tt check-rules signoff clean

all: rtl

rtl: build/rtl/heastep_sequencer_cosim.vvp

build/rtl/heastep_sequencer_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# the DAC netlist is generated; this rewrites it from the weights
cdac:
	$(PYTHON) scripts/gen_cdac.py

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/tb_heastep_sequencer.vvp
	vvp -n $<

build/rtl/tb_heastep_sequencer.vvp: rtl/heastep_sequencer.sv tests/rtl/tb_heastep_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

convert-tt: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

check-rules:
	$(PYTHON) scripts/check_rules.py $(COMPARATOR_GDS)

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
