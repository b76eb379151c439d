#!/bin/bash
set -eu -o pipefail
trap 'echo "run.sh: stopped at line $LINENO: $BASH_COMMAND" >&2' ERR
cd "$(dirname "$0")/../.."

flow=flow/heastep_sequencer
work=build/flow
results=$work/results/ihp-sg13g2/heastep_sequencer/base
checks=$work/checks
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

cores=$(nproc)
if [ "$cores" -gt 4 ]; then
  cores=4
fi

# a fresh run each time, because the flow's targets do not depend on its configuration
rm -rf "$work"
mkdir -p "$checks"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=$flow/config.mk WORK_HOME=$work NUM_CORES=$cores \
  finish > $work/flow.log 2>&1

# the kit's decks without density, which is judged on the chip after its fill
kit_deck() {
  klayout -b -r "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/$2" \
    -rd input=$results/6_final.gds -rd topcell=heastep_sequencer -rd report="$PWD/$checks/drc_$1.lyrdb" \
    -rd run_mode=flat -rd threads=1 -rd no_recommended=false > "$checks/drc_$1.log" 2>&1
}
kit_deck main ihp-sg13g2.drc
kit_deck extra rule_decks/sg13g2_maximal.drc

RESULTS=$results openroad -no_init -threads 1 -exit $flow/routed_checks.tcl > $checks/routed.log 2>&1

for corner in typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C; do
  CORNER_LIB=$lib/sg13g2_stdcell_$corner.lib RESULTS=$results \
    sta -no_init -no_splash -exit $flow/corner_timing.tcl > "$checks/timing_$corner.log" 2>&1
done
