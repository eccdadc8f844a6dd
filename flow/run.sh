#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
threads=2
liberty_dir=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
results=$work/results/ihp-sg13g2/sequencer/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the kit and the tools
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME must name the stock flow's directory"
[[ -n ${PDK_ROOT:-} && -d $liberty_dir ]] || fail "no ihp-sg13g2 Liberty under PDK_ROOT"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

# Find a Python with KLayout's module for the kit's DRC script
python_klayout=${PYTHON_EXE:-python3}
"$python_klayout" -c "import klayout.db" 2>/dev/null || fail "$python_klayout lacks the klayout module"

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the stock flow's make, free of the calling make's flags
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=$threads "$@"
}

# Run a step, keeping its log
step() {
    local name=$1
    shift
    echo "flow: $name (build/flow/$name.log)"
    if ! "$@" >"$name.log" 2>&1; then
        tail -n 30 "$name.log" >&2
        fail "$name failed"
    fi
}

# Synthesize, place, build the clock trees, route and fill
step orfs orfs finish

# Run the kit's full KLayout deck on the merged GDS: the main tables, the
# extra rules, the antenna deck and the density deck, one thread each.
# The summary leaves out the density and coverage rules, since they judge
# a whole chip after its fill, and names them.
drc_script=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[[ -f $drc_script ]] || fail "no KLayout DRC run script at $drc_script"
kit_drc() {
    local status=0
    "$python_klayout" "$drc_script" --path="$results/6_final.gds" --topcell=sequencer \
        --run_dir="$work/checks/drc" --mp=1 --density_thr=1 --run_mode=deep --antenna || status=$?

    # Take exit 1 as the deck's verdict of violations, which the summary counts
    (( status <= 1 )) || return "$status"
    [[ -f $work/checks/drc/6_final_sequencer_full.lyrdb ]] || { echo "no merged report"; return 1; }
}
step drc kit_drc

# Time each Liberty corner in a session of its own
export FLOW_RESULTS=$results FLOW_CHECKS=$work/checks FLOW_SDC=$root/flow/constraint.sdc
FLOW_CORNER=slow FLOW_LIBERTY=$liberty_dir/sg13g2_stdcell_slow_1p08V_125C.lib \
    step timing_slow openroad -no_init -threads $threads -exit "$root/flow/timing.tcl"
FLOW_CORNER=fast FLOW_LIBERTY=$liberty_dir/sg13g2_stdcell_fast_1p32V_m40C.lib \
    step timing_fast openroad -no_init -threads $threads -exit "$root/flow/timing.tcl"
grep -h "^timing: .* ns" timing_slow.log timing_fast.log

# Check the routed database
step layout openroad -no_init -threads $threads -exit "$root/flow/layout.tcl"
grep -h "^layout: .* unrouted" layout.log

# Sum up
python3 "$root/flow/summary.py" "$work"
