SIGNOFF ?= signoff
CONFIG := signoff/heastep.toml
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RTL := rtl/heastep_sequencer.sv rtl/heastep_sequencer_cosim.sv

.PHONY: all rtl cdac gds layout-png test test-python test-rtl convert-tt signoff clean

all: rtl

rtl: build/rtl/heastep_sequencer_cosim.vvp

build/rtl/heastep_sequencer_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# the DAC netlist is generated; this rewrites it from the weights
cdac:
	$(PYTHON) scripts/gen_cdac.py

# the kit's PCells are registered only inside klayout itself
gds:
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r scripts/draw_comparator.py

layout-png: gds
	GDS=build/gds/heastep_comparator.gds PNG=doc/heastep_comparator_layout.png \
	  KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r scripts/plot_layout.py

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/tb_heastep_sequencer.vvp
	vvp -n $<

build/rtl/tb_heastep_sequencer.vvp: rtl/heastep_sequencer.sv tests/rtl/tb_heastep_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

convert-tt: rtl gds
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

signoff: rtl gds
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
