# a failing stage of a piped recipe fails the target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

SIGNOFF ?= signoff
CONFIG := signoff/heastep.toml
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes a module to the temporary folder while it loads and removes it
# after, so two trees drawing at once (planted faults run side by side) need folders of their own.
KLAYOUT_RUN := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PYTHONPATH=layout KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r
RTL := rtl/heastep_sequencer.sv rtl/heastep_sequencer_cosim.sv
DRAWN := $(patsubst layout/draw_%.py,heastep_%,$(wildcard layout/draw_*.py))

.PHONY: all python-packages rtl cdac gds plots layout-png test test-python test-rtl logic convert-tt check-rules flow flow-table signoff crossings mismatch delay-check memory-120 dac-corners clean

all: rtl

# the Python packages that the scripts import, pinned; installed where one is missing or another version
python-packages:
	@$(PYTHON) scripts/requirements_met.py requirements.txt || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

rtl: build/rtl/heastep_sequencer_cosim.vvp

build/rtl/heastep_sequencer_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# the DAC netlist is generated; this rewrites it from the weights
cdac:
	$(PYTHON) scripts/gen_cdac.py

# the kit's PCells are registered only inside klayout itself
gds:
	mkdir -p build/tmp
	for cell in $(DRAWN); do $(KLAYOUT_RUN) layout/draw_$${cell#heastep_}.py || exit 1; done

# datasheet plots from the last `signoff run` (model corners and the energy run at tt)
plots:
	$(PYTHON) scripts/plots.py build/signoff/heastep/spec/model build/signoff/heastep/spec/energy/tt doc

layout-png: gds
	mkdir -p build/tmp
	for cell in $(DRAWN); do \
	  GDS=build/gds/$$cell.gds PNG=doc/$${cell}_layout.png $(KLAYOUT_RUN) layout/plot_layout.py || exit 1; \
	done

test: test-python test-rtl

test-python: python-packages
	$(PYTHON) -m pytest -q tests

test-rtl: build/rtl/tb_heastep_sequencer.vvp build/rtl/tb_heastep_model.vvp
	vvp -n build/rtl/tb_heastep_sequencer.vvp
	vvp -n build/rtl/tb_heastep_model.vvp

build/rtl/tb_%.vvp: rtl/heastep_sequencer.sv tests/rtl/tb_%.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# both testbenches, as the logic bench of signoff runs them
logic:
	$(PYTHON) scripts/logic_bench.py

convert-tt: python-packages rtl gds
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

check-rules: gds
	for cell in $(DRAWN); do echo "$$cell:"; $(PYTHON) layout/check_rules.py build/gds/$$cell.gds || exit 1; done

# the sequencer through the kit's OpenROAD flow; flow-table rewrites the committed delay table
flow:
	$(PYTHON) scripts/flow_bench.py

flow-table:
	$(PYTHON) scripts/flow_bench.py --write-table

signoff: python-packages rtl gds
	$(SIGNOFF) run $(CONFIG)

# sweeps outside CI; their figures are recorded in doc/crossings.md and doc/failures.md
CROSSING_BENCHES := decision offset preamp memory sampled window steering

crossings: rtl gds
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim sweeps/heastep_crossings.toml $$bench -j 4 2>&1 | tee build/crossings/$$bench.log; \
	done

MISMATCH_CORNER := ss_cold
MISMATCH_NAMED_SEEDS := 1,2
MISMATCH_LARGEST := 2
MISMATCH_STRADDLING := 3

mismatch: rtl gds
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) offset --corner $(MISMATCH_CORNER) -j 4 | tee build/mismatch/offset.log
	$(SIGNOFF) sim $(CONFIG) convert --corner $(MISMATCH_CORNER) --at fclk=100e6 | tee build/mismatch/nominal.log
	$(PYTHON) scripts/mismatch_convert.py build/signoff/heastep.sim.offset/spec/offset \
		build/signoff/heastep.sim.convert/spec/convert/$(MISMATCH_CORNER)_fclk_100000000.0 \
		$(MISMATCH_CORNER) $(MISMATCH_NAMED_SEEDS) $(MISMATCH_LARGEST) $(MISMATCH_STRADDLING) | tee build/mismatch/convert.log

# the memory bench at the 120 MHz clock of the stretch row, at each locked corner in turn
memory-120: rtl gds
	mkdir -p build/memory120
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) memory --corner $$corner --at fclk=120e6 | tee build/memory120/$$corner.log; \
	done

# the extracted DAC's 30 mismatch seeds at the two extreme corners, which signoff's row takes at tt only
dac-corners: gds
	mkdir -p build/dac-corners
	for corner in ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/heastep_cdac.toml dac --corner $$corner -j 2 | tee build/dac-corners/$$corner.log; \
	done

# the convert bench with every output of the sequencer at the earliest and a late delay, in ns, as
# corner:delay; d_cosim takes no delay under 1 ps, which stands for a sequencer output at 0 ns
DELAY_CASES := tt:0.001 ss_cold:0.001 ff_hot:0.001 tt:1.0

delay-check: rtl gds
	for case in $(DELAY_CASES); do \
		corner=$${case%%:*}; delay=$${case##*:}; folder=build/delay/$$corner-$$delay; \
		( rm -rf $$folder && mkdir -p $$folder/build && \
		git ls-files | tar -cf - -T - | tar -xf - -C $$folder && \
		cp -r build/rtl $$folder/build/ && \
		if [ -d build/gds ]; then cp -r build/gds $$folder/build/; fi && \
		sed -i -E "s/^(tt|ss_cold|ff_hot)( +)[0-9.]+$$/\1\2$$delay/" $$folder/flow/heastep_sequencer/clock_to_output.txt && \
		cd $$folder && $(SIGNOFF) sim $(CONFIG) convert --corner $$corner --at fclk=100e6 > convert.log 2>&1 ) & \
	done; wait
	for case in $(DELAY_CASES); do \
		corner=$${case%%:*}; delay=$${case##*:}; \
		echo "sequencer delay $$delay ns at $$corner:"; grep -E "^row" build/delay/$$corner-$$delay/convert.log; \
		grep -E "range_v|code_low_end|code_high_end" build/delay/$$corner-$$delay/convert.log | tr ',' '\n' | grep -E "range_v|code_low_end|code_high_end"; \
	done

clean:
	rm -rf build
