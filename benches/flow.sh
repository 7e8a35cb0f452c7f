#!/usr/bin/env bash
# usage: benches/flow.sh, from signoff as a bench with no corners or by hand
set -euo pipefail

renice -n 10 -p $$ > /dev/null || echo "note: the bench runs at its normal priority, because renice failed"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
command -v openroad > /dev/null || fail "openroad is not installed"

# Stock flow on four threads. The routed layout (6_final.def) is the same byte for byte as on two
# threads, and the detailed router, most of the flow's time, ends sooner.
status=0
/usr/bin/time -f "%e %U %S" -o "$dir/flow.time" "$root/flow/run.sh" "$dir" NUM_CORES="${NUM_CORES:-4}" \
    > "$dir/flow.log" 2>&1 || status=$?
[ $status = 0 ] || fail "the flow stopped with exit $status, see $dir/flow.log"
read -r wall user system < <(tail -n 1 "$dir/flow.time")
awk -v wall="$wall" -v user="$user" -v kernel="$system" \
    'BEGIN { printf "note: flow took %.0f CPU seconds and %.0f wall seconds\n", user + kernel, wall }'

results=$dir/results/asap7/txpll_ctrl/base
logs=$dir/logs/asap7/txpll_ctrl/base
reports=$dir/reports/asap7/txpll_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "the flow left no $file"
done
# the router's marker file is empty when the layout is clean
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow left no $reports/5_route_drc.rpt"

# libraries of each corner, as the platform lists them
libraries() {
    make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$dir" \
        "print-$1_NLDM_LIB_FILES" | sed -n "s/^$1_NLDM_LIB_FILES: //p"
}

report() {
    local role=$1 corner=$2 list
    list=$(libraries "$corner")
    [ -n "$list" ] || fail "no $corner libraries from the platform"
    REPORT_ROLE=$role REPORT_LIBS=$list REPORT_ODB=$results/6_final.odb REPORT_SPEF=$results/6_final.spef \
        TXPLL_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$dir/$role.$corner.log" 2>&1 \
        || fail "openroad stopped in the $role report at $corner, see $dir/$role.$corner.log"
}

# one number from a log, or a failure
pick() {
    local pattern=$1 file=$2 value
    value=$(sed -n "$pattern" "$file")
    [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single match for '$pattern' in $file"
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?(e-?[0-9]+)?$ ]] || fail "'$value' from $file is not a number"
    echo "$value"
}

# timing at the slow and fast corners, in ps from the platform
setup_ps=""
hold_ps=""
electrical=0
for corner in WC BC; do
    report timing $corner
    log=$dir/timing.$corner.log
    setup=$(pick 's/^worst slack max \(.*\)$/\1/p' "$log")
    hold=$(pick 's/^worst slack min \(.*\)$/\1/p' "$log")
    for kind in slew capacitance; do
        count=$(pick "s/^${kind}_violations \\([0-9]*\\)$/\\1/p" "$log")
        electrical=$((electrical + count))
    done
    echo "note: $corner library corner, setup slack $setup ps, hold slack $hold ps"
    setup_ps=$(awk -v a="$setup" -v b="${setup_ps:-$setup}" 'BEGIN { print (a < b ? a : b) }')
    hold_ps=$(awk -v a="$hold" -v b="${hold_ps:-$hold}" 'BEGIN { print (a < b ? a : b) }')
done

# routing, antenna and electrical violations
markers=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
grep 'Number of violations = [0-9]*\.$' "$logs/5_2_route.log" | tail -n 1 > "$dir/route.log"
drc=$(pick 's/^.*Number of violations = \([0-9]*\)\.$/\1/p' "$dir/route.log")
[ "$markers" -le "$drc" ] || drc=$markers
# the router checks antennas after each repair pass, so the last check counts
grep '^\[INFO ANT-0002\] Found [0-9]* net violations\.$' "$logs/5_2_route.log" | tail -n 1 > "$dir/antenna.log"
antenna=$(pick 's/^\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p' "$dir/antenna.log")
echo "note: $drc routing DRC, $antenna antenna and $electrical slew or capacitance violations"
echo "violations = $((drc + antenna + electrical))"
awk -v setup="$setup_ps" -v hold="$hold_ps" \
    'BEGIN { printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", setup / 1000, hold / 1000 }'

# power at the typical corner, in W from OpenSTA
report power TC
power=$(pick 's/^Total  *[^ ]*  *[^ ]*  *[^ ]*  *\([^ ]*\) .*$/\1/p' "$dir/power.TC.log")
awk -v power="$power" 'BEGIN { printf "power_mw = %.4f\n", power * 1000 }'
