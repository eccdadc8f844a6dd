#!/bin/sh
# Design bench runner
#
# Usage: sim/run.sh CELL DECK CORNER... (from the project root)
# Runs sim/CELL/DECK at each corner (tt, ss_cold, ff_hot); logs go to sim/CELL/run/DECK_CORNER.log.
# A script sim/CELL/prepare_DECK.py, where there is one, runs first.

set -e
cd "$(dirname "$0")/$1"
deck=$2
shift 2
[ -f "$deck" ] || { echo "run.sh: no deck '$deck'" >&2; exit 1; }

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
mkdir -p run
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" run/

for corner in "$@"; do
    case "$corner" in
        tt)      process=tt; res=typ; cap=typ; temp=27;  vdd=1.2 ;;
        ss_cold) process=ss; res=wcs; cap=wcs; temp=-20; vdd=1.08 ;;
        ff_hot)  process=ff; res=bcs; cap=bcs; temp=85;  vdd=1.32 ;;
        *) echo "run.sh: unknown corner '$corner'" >&2; exit 1 ;;
    esac

    # Write the corner include read by every deck
    cat > run/corner.inc <<END
* Corner $corner
.lib $models/cornerMOSlv.lib mos_$process
.lib $models/cornerRES.lib res_$res
.lib $models/cornerCAP.lib cap_$cap
.temp $temp
.param vdd=$vdd
END

    name=$(basename "$deck" .sp)
    echo "run.sh: $name at $corner"
    [ -f "prepare_$name.py" ] && python3 "prepare_$name.py" > /dev/null
    (cd run && ngspice -b "../$deck" > "${name}_$corner.log" 2>&1) || {
        echo "run.sh: ngspice failed, see run/${name}_$corner.log" >&2; exit 1; }
    grep -E '^[a-z_0-9]+ = ' "run/${name}_$corner.log" | sed "s/^/  $corner  /"
done
