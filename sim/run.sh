#!/bin/sh
# Design bench runner
#
# Usage: sim/run.sh CELL DECK CORNER... (from the project root)
# Runs sim/CELL/DECK at each corner of sim/corners.py; logs go to sim/CELL/run/DECK_CORNER.log.
# A script sim/CELL/prepare_DECK.py, where there is one, runs first.

set -e
cd "$(dirname "$0")/$1"
deck=$2
shift 2
[ -f "$deck" ] || { echo "run.sh: no deck '$deck'" >&2; exit 1; }

# Find the kit through PDK_ROOT
[ -n "$PDK_ROOT" ] || { echo "run.sh: PDK_ROOT is not set" >&2; exit 1; }
export PDK=ihp-sg13g2
mkdir -p run
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" run/

for corner in "$@"; do
    # Write the corner include read by every deck
    python3 ../corners.py "$corner" > run/corner.inc || exit 1

    name=$(basename "$deck" .sp)
    echo "run.sh: $name at $corner"
    [ -f "prepare_$name.py" ] && python3 "prepare_$name.py" > /dev/null
    (cd run && ngspice -b "../$deck" > "${name}_$corner.log" 2>&1) || {
        echo "run.sh: ngspice failed, see run/${name}_$corner.log" >&2; exit 1; }
    grep -E '^[a-z_0-9]+ = ' "run/${name}_$corner.log" | sed "s/^/  $corner  /"
done
