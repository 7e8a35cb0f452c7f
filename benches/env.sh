#!/usr/bin/env bash
# standalone runs: writes the header, netlist and start-up file that signoff would give a command bench
# usage: eval "$(benches/env.sh CORNER DIR [name=value ...])"
set -euo pipefail

corner=$1
dir=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
leaves=${LEAVES:-"dco fine_retime div_n div4 div6 delay_cell dll_pd dll_cp arbiter bias outbuf dither"}
kit="INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R"
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

# corner from the locked limits
settings=$(awk -v want="$corner" '
    /^\[\[corner\]\]/ { inside = 0 }
    /^name *=/ { gsub(/[" ]/, "", $0); split($0, pair, "="); inside = pair[2] == want }
    inside && /^(process|vdd|temp) *=/ { gsub(/[" ]/, "", $0); print }
    inside && /^params *=/ { sub(/^params *= *\{/, ""); sub(/\}.*/, ""); gsub(/ /, ""); gsub(/,/, "\n"); print }
' "$root/signoff/txpll.limits.toml")
[ -n "$settings" ] || { echo "env.sh: no corner $corner" >&2; exit 1; }
declare -A value
while IFS== read -r name number; do value[$name]=$number; done <<< "$settings"
for pair in "$@"; do value[${pair%%=*}]=${pair#*=}; done

process=${value[process]^^}
{
    echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_${process}.pm"
    echo ".option seed=1"
    echo ".temp ${value[temp]}"
    echo ".param vdd=${value[vdd]}"
    for name in "${!value[@]}"; do
        case $name in process|vdd|temp) ;; *) echo ".param $name=${value[$name]}" ;; esac
    done
} > "$dir/header.spice"

{
    echo "* leaf blocks and kit cells for standalone runs"
    for leaf in $leaves; do
        [ -f "$root/spice/$leaf.sp" ] && cat "$root/spice/$leaf.sp"
    done
    awk -v cells="$kit" -f "$root/benches/kit_cells.awk" "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"
} > "$dir/cells.spice"

cat > "$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT

echo "export SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SPICE_USERINIT_DIR=$dir SIGNOFF_DIR=$dir SIGNOFF_CORNER=$corner"
for name in "${!value[@]}"; do
    echo "export SIGNOFF_${name^^}=${value[$name]}"
done
