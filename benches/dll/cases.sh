#!/usr/bin/env bash
# usage: benches/dll/cases.sh [start|step|all], after eval "$(benches/env.sh tt build/work/dll/tt)"
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/work/dll}
corner=${SIGNOFF_CORNER:-tt}
ratio=${SIGNOFF_RATIO:-16}
which_cases=${1:-all}

# control voltages near lock at N = 16, from earlier runs of this bench
# DLL2 at ss needs about 60 ns to settle from the kick of the pumps' start-up, so its run is longer.
case $corner in
    ss) preset="0.358 0.367"; start_stop=${DLL_START_STOP:-64e-9} ;;
    ff) preset="0.315 0.319"; start_stop=${DLL_START_STOP:-40e-9} ;;
    *) preset="0.335 0.340"; start_stop=${DLL_START_STOP:-40e-9} ;;
esac
read -r vctrl1 vctrl2 <<< "${DLL_PRESET:-$preset}"

calc() {
    awk "BEGIN { printf \"%.9g\", $1 }"
}

# square wave with 20 ps edges, period t1 up to t_step and t2 after it
clock_pwl() {
    local t1=$1 t2=$2 t_step=$3 stop=$4
    awk -v t1="$t1" -v t2="$t2" -v step="$t_step" -v stop="$stop" 'BEGIN {
        printf "vdco source 0 pwl(0 0"
        t = 0.5e-9
        while (t < stop) {
            period = t < step - 1e-13 ? t1 : t2
            printf "\n+ %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", t, t + 20e-12, t + period / 2, t + period / 2 + 20e-12
            t += period
        }
        print ")"
    }'
}

setup() {
    local name=$1 t_dco=$2 t_before=$3 t_step=$4 stop=$5
    mkdir -p "$dir/$name"
    cp "$root/benches/dll/$name.sp" "$dir/$name/$name.sp"
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$root/spice/dll1.sp\""
        echo ".include \"$root/spice/dll2.sp\""
        echo ".param t_dco=$t_dco vctrl1=$vctrl1 vctrl2=$vctrl2"
        echo ".csparam t_dco=$t_dco t_before=$t_before t_step=$t_step stop=$stop half=$half"
        if [ "$name" = step ]; then
            clock_pwl "$t_before" "$t_dco" "$t_step" "$stop"
        fi
    } > "$dir/$name/setup.spice"
}

half=$(calc "${SIGNOFF_VDD:-0.7} / 2")
t16=$(calc "1 / (16 * 250e6)")
t17=$(calc "1 / (17 * 250e6)")
t_ratio=$(calc "1 / ($ratio * 250e6)")
cases=()
if [ "$which_cases" = start ] || [ "$which_cases" = all ]; then
    setup start "$t_ratio" "$t_ratio" 0 "$start_stop"
    cases+=(start)
fi
if [ "$which_cases" = step ] || [ "$which_cases" = all ]; then
    # the step lands on a cycle boundary once both lines have settled from power-up
    setup step "$t17" "$t16" 32.5e-9 72e-9
    cases+=(step)
fi
[ ${#cases[@]} -gt 0 ] || { echo "cases.sh: unknown case '$which_cases'" >&2; exit 1; }

for name in "${cases[@]}"; do
    (cd "$dir/$name" && ngspice -b "$name.sp" > "$name.log" 2>&1) &
done
status=0
for job in $(jobs -p); do
    wait "$job" || status=1
done

# figure NAME of a log, exactly one number
figure() {
    awk -v key="$1" '$1 == key && $2 == "=" && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { value = $3; count++ }
        END { if (count == 1) print value }' "$2"
}

for name in "${cases[@]}"; do
    log=$dir/$name/$name.log
    if [ "$name" = start ]; then
        names="stop_time delta1_ps delta2_ps vctrl1 vctrl2 vctrl1_min vctrl2_min lock1 lock2 lock1_ns lock2_ns"
        checked="delta1_ps delta2_ps"
        stop=$start_stop
    else
        names="stop_time delta1_before_ps delta1_after_ps delta2_before_ps delta2_after_ps vctrl1 vctrl2 vctrl1_min vctrl2_min lock1 lock2 lock1_min lock2_min"
        checked="delta1_before_ps delta1_after_ps delta2_before_ps delta2_after_ps"
        stop=72e-9
    fi
    verdict=pass
    for key in $names; do
        value=$(figure "$key" "$log")
        if [ -z "$value" ]; then
            echo "$name: no figure $key in $log" >&2
            verdict=fail
            continue
        fi
        echo "${name}_$key = $value"
    done
    if grep -q "failed!" "$log"; then
        echo "$name: a measurement failed in $log" >&2
        verdict=fail
    fi
    [ "$verdict" = pass ] || { echo "$name = fail"; status=1; continue; }

    # ended locked: run complete, both flags high, static errors within 2 ps (dll1) and 3 ps (dll2)
    awk -v t="$(figure stop_time "$log")" -v stop="$stop" 'BEGIN { exit !(t > stop * 0.999) }' || verdict=fail
    for flag in lock1 lock2; do
        awk -v v="$(figure $flag "$log")" -v half="$half" 'BEGIN { exit !(v > half) }' || verdict=fail
    done
    for key in $checked; do
        limit=2
        [[ $key == delta2* ]] && limit=3
        awk -v v="$(figure "$key" "$log")" -v limit="$limit" 'BEGIN { exit !(v <= limit && v >= -limit) }' || verdict=fail
    done
    echo "$name = $verdict"
    [ "$verdict" = pass ] || status=1
done
exit $status
