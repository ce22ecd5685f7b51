#!/usr/bin/env bash
# The controller through the stock OpenROAD flow on ihp-sg13g2: rtl/ to a routed, filled GDS
# (flow/config.mk, flow/controller.sdc), then the kit's DRC decks, main and extra rules, on that
# GDS. It starts afresh each time and writes only under build/flow, the tools' settings too.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
cores=${NUM_CORES:-2}

# The flow's make is a make of its own: flags and a job server inherited from a calling make (make -j3
# test) run ORFS's steps in parallel, which its Makefile does not allow ('No rule to make target
# 2_1_floorplan.sdc' in the CI run of 3f24e75).
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

rm -rf "$work"
mkdir -p "$work/home" "$work/drc"
export HOME=$work/home
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish

# The decks as the kit runs them, flat, one thread each and side by side. Density is left to the
# chip that places the block.
gds=$work/results/ihp-sg13g2/controller/base/6_final.gds
decks=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc
deck() {
  klayout -b -r "$1" -rd input="$gds" -rd topcell=controller -rd run_mode=flat -rd threads=1 \
    -rd report="$work/drc/$2.lyrdb" -rd log="$work/drc/$2.log" > "$work/drc/$2.out" 2>&1
}
deck "$decks/ihp-sg13g2.drc" main &
main=$!
deck "$decks/rule_decks/sg13g2_maximal.drc" extra &
extra=$!
wait "$main"
wait "$extra"
