#!/bin/sh
# Run one design bench at one or more corners
#
# Usage: sim/array_switch/run.sh DECK CORNER... (from the project root or this folder)
# Corners: tt, ss_cold, ff_hot. Logs go to run/DECK_CORNER.log.

set -e
cd "$(dirname "$0")"
deck=$1
shift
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
    (cd run && ngspice -b "../$deck" > "${name}_$corner.log" 2>&1) || {
        echo "run.sh: ngspice failed, see run/${name}_$corner.log" >&2; exit 1; }
    grep -E '^[a-z_0-9]+ = ' "run/${name}_$corner.log" | sed "s/^/  $corner  /"
done
