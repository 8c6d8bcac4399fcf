#!/usr/bin/env bash
# Integrated gm of the late comparator's input pair at each corner and common
# mode, and the input noise it gives with a noise factor of 1.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/integration
mkdir -p "$work"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
export PDK=ihp-sg13g2

printf 'corner\tvcm_v\tvdd_v\ttemp_c\twindow_ps\tgm_integral_ff\tgm_over_id\tnoise_uv\n'
for corner in "tt 1.2 27" "ss 1.08 125" "ff 1.32 -40"; do
    read -r process vdd temp <<< "$corner"
    for vcm in 0.48 0.72; do
        deck=$work/${process}_$vcm.sp
        {
            echo "* late comparator integration gain at $process, vcm $vcm"
            echo ".lib cornerMOSlv.lib mos_$process"
            echo ".temp $temp"
            echo ".param vdd=$vdd vcm=$vcm"
            awk -v vdd="$vdd" -v temp="$temp" \
                'BEGIN { printf ".csparam vdd=%s half=%g kelvin=%g\n", vdd, vdd / 2, temp + 273.15 }'
            echo ".include $root/cells/comparator_late.spice"
            tail -n +2 "$root/benches/comparator_late_integration.sp"
        } > "$deck"
        log=$work/${process}_$vcm.log
        ( cd "$work" && ngspice -b "$deck" > "$log" 2>&1 ) || { tail "$log" >&2; exit 1; }
        line=$(grep '^result ' "$log") || { echo "integration: no result at $process $vcm" >&2; exit 1; }
        echo "$line" | awk -v p="$process" -v c="$vcm" -v v="$vdd" -v t="$temp" '
            NF != 5 { exit 1 }
            { printf "%s\t%s\t%s\t%s\t%.0f\t%.1f\t%.1f\t%.0f\n", p, c, v, t, $2, $3 * 1e15, $4, $5 }' \
            || { echo "integration: garbled result at $process $vcm: $line" >&2; exit 1; }
    done
done
