#!/usr/bin/env bash
# usage: benches/cosim/build.sh OUTPUT KP KI PRESET [TOP SOURCE...]
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
output=$1
kp=$2
ki=$3
preset=$4
shift 4
top=${1:-loop_filter_cosim}
[ $# -gt 0 ] && shift

for value in "$kp" "$ki" "$preset"; do
    [[ $value =~ ^[0-9]+$ ]] || { echo "build.sh: gain or preset '$value' is not a whole number" >&2; exit 1; }
done
(( kp <= 255 && ki <= 255 && preset <= 127 )) || { echo "build.sh: kp $kp, ki $ki or preset $preset out of range" >&2; exit 1; }

# Only the lock decks place the dither block ahead of the converter, so the levels are
# enabled under their two tops and stay off under another.
dither=()
case $top in
    loop_filter_cosim|capture_filter_cosim) dither=(-P "$top.DITHER=1") ;;
esac

# the timescale of the first file carries into the filter
iverilog -g2012 -Wall -Wno-timescale -s "$top" \
    -P "$top.KP=$kp" -P "$top.KI=$ki" -P "$top.PRESET=$preset" "${dither[@]}" \
    -o "$output" "$@" "$root/benches/cosim/loop_filter_cosim.sv" "$root/rtl/loop_filter.sv" "$root/rtl/code_select.sv" \
    "$root/rtl/dither_generator.sv" "$root/rtl/reset_synchronizer.sv"
