# a failing stage of a piped recipe fails the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
CONFIG := signoff/heastep.toml
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
RTL := rtl/heastep_sequencer.sv rtl/heastep_sequencer_cosim.sv
COMPARATOR_GDS := build/gds/heastep_comparator.gds

.PHONY: all rtl cdac gds layout-png test test-python test-rtl convert-tt check-rules signoff crossings mismatch delay-check clean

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

check-rules: gds
	$(PYTHON) scripts/check_rules.py $(COMPARATOR_GDS)

signoff: rtl gds
	$(SIGNOFF) run $(CONFIG)

# sweeps outside CI; their figures are recorded in doc/crossings.md and doc/failures.md
CROSSING_BENCHES := decision offset preamp memory sampled

crossings: rtl gds
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim sweeps/heastep_crossings.toml $$bench -j 4 2>&1 | tee build/crossings/$$bench.log; \
	done

MISMATCH_CORNER := ss_cold
MISMATCH_NAMED_SEEDS := 1,2
MISMATCH_LARGEST := 2

mismatch: rtl gds
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) offset --corner $(MISMATCH_CORNER) -j 4 | tee build/mismatch/offset.log
	$(SIGNOFF) sim $(CONFIG) convert --corner $(MISMATCH_CORNER) --at fclk=100e6 | tee build/mismatch/nominal.log
	$(PYTHON) scripts/mismatch_convert.py build/signoff/heastep.sim.offset/spec/offset \
		build/signoff/heastep.sim.convert/spec/convert/$(MISMATCH_CORNER)_fclk_100000000.0 \
		$(MISMATCH_CORNER) $(MISMATCH_NAMED_SEEDS) $(MISMATCH_LARGEST) | tee build/mismatch/convert.log

# the convert bench at tt with the sequencer's output delay at both ends of its range
DELAYS := 0.05n 0.5n

delay-check: rtl gds
	for delay in $(DELAYS); do \
		( rm -rf build/delay/$$delay && mkdir -p build/delay/$$delay/build && \
		git ls-files | tar -cf - -T - | tar -xf - -C build/delay/$$delay && \
		cp -r build/rtl build/delay/$$delay/build/ && \
		if [ -d build/gds ]; then cp -r build/gds build/delay/$$delay/build/; fi && \
		sed -i "s/^.param seqdelay=.*/.param seqdelay=$$delay/" build/delay/$$delay/spice/heastep_sequencer_cosim.spice && \
		cd build/delay/$$delay && $(SIGNOFF) sim $(CONFIG) convert --corner tt --at fclk=100e6 > convert.log 2>&1 ) & \
	done; wait
	for delay in $(DELAYS); do \
		echo "seqdelay $$delay:"; grep -E "^row|range_v|code_low_end|code_high_end" build/delay/$$delay/convert.log | tr ',' '\n' | grep -E "row|range_v|code_low_end|code_high_end"; \
	done

clean:
	rm -rf build
