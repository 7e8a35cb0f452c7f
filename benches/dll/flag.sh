#!/usr/bin/env bash
# lock flag of one DLL with threshold offsets of 15 mV/sqrt(nfin) on the flag devices, over fixed seeds
# standalone: eval "$(benches/env.sh ss build/work/dll/flag_ss ratio=17)"; benches/dll/flag.sh [1|2] [error_ps] [seeds] [high|low]
# fails unless the flag of every seed ends the run as expected, high by default
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/work/dll}
vdd=${SIGNOFF_VDD:?flag.sh: SIGNOFF_VDD is not set}
ratio=${SIGNOFF_RATIO:-17}
which=${1:-1}
error_ps=${2:-0}
seeds=${3:-16}
expect=${4:-high}
jobs=${FLAG_JOBS:-3}
mkdir -p "$dir"

fail() {
    echo "flag.sh: $*" >&2
    exit 1
}

# The tap edge trails the line edge by the static error. The filter starts at half the supply, and
# the run ends after 96 clock periods, about five time constants of the filter at ss.
divide=$((which == 1 ? 4 : 6))
period=$(awk -v n="$ratio" -v d="$divide" 'BEGIN { printf "%.9g", int(1e15 / (n * 250e6) + 0.5) * 1e-15 * d }')
stop=$(awk -v p="$period" 'BEGIN { printf "%.9g", 1e-9 + 96 * p }')

# flag devices in dll_pd and their offset sigma in volts
devices=$(awk '/^\* lock flag/ { inside = 1 } /^\* wire load/ { inside = 0 }
    inside && /^N/ { for (i = 1; i <= NF; i++) if ($i ~ /^nfin=/) { split($i, pair, "="); printf "%s %.6g\n", tolower($1), 0.015 / sqrt(pair[2]) } }' \
    "$root/spice/dll_pd.sp")
[ "$(wc -l <<< "$devices")" -eq 8 ] || fail "expected 8 flag devices in spice/dll_pd.sp"

# seed 0 has no offsets, seeds 1 on draw gaussian offsets from a fixed generator seed
offsets() {
    awk -v seed="$1" -v list="$devices" 'BEGIN {
        srand(11)
        count = split(list, field, /[ \n]/)
        for (s = 1; s <= seed; s++) for (i = 1; i < count; i += 2) {
            u1 = rand(); u2 = rand()
            if (u1 < 1e-12) u1 = 1e-12
            value[field[i]] = field[i + 1] * sqrt(-2 * log(u1)) * cos(6.283185307 * u2)
        }
        for (i = 1; i < count; i += 2) printf "%s=%.6g\n", field[i], value[field[i]] + 0
    }'
}

run() {
    local seed=$1 folder=$dir/flag$which/seed$1 pair
    mkdir -p "$folder"
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".options klu method=trap xmu=0.4 chgtol=1e-16"
        for pair in "supply=$vdd" "half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" "period=$period" \
            "error=${error_ps}e-12" "hold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" "step=4e-12" "stop=$stop" \
            $(offsets "$seed"); do
            echo ".param $pair"
            echo ".csparam $pair"
        done
    } > "$folder/params.spice"
    (cd "$folder" && /usr/bin/time -f "%U %S" -o flag.time ngspice -b "$root/benches/dll/flag.sp" > flag.log 2>&1) || true
    echo "cpu_seconds $(awk 'END { printf "%.1f", $1 + $2 }' "$folder/flag.time")" >> "$folder/flag.log"
}

running=0
for seed in $(seq 0 "$seeds"); do
    run "$seed" &
    running=$((running + 1))
    if [ "$running" -ge "$jobs" ]; then
        wait -n
        running=$((running - 1))
    fi
done
wait

# one line a seed, the worst margin last
for seed in $(seq 0 "$seeds"); do
    log=$dir/flag$which/seed$seed/flag.log
    ! grep -q "Error: measure\|failed!" "$log" || fail "a measurement failed in $log"
    awk -v seed="$seed" -v stop="$stop" -v vdd="$vdd" '
        $2 == "=" { value[$1] = $3 }
        $1 == "cpu_seconds" { cpu = $2 }
        END {
            if (!("trip" in value) || !("filter" in value) || !("flag_low" in value) || value["stop_time"] < stop * (1 - 1e-6)) {
                print "flag.sh: seed " seed " did not finish" > "/dev/stderr"; exit 1
            }
            printf "seed %d trip %.4f filter %.4f low %.4f margin_mv %.1f flag %s cpu %s\n", seed, value["trip"], value["filter"],
                value["filter_low"], (value["filter"] - value["trip"]) * 1e3,
                (value["flag_low"] > vdd / 2 ? "high" : (value["flag_high"] < vdd / 2 ? "low" : "toggles")), cpu
        }' "$log"
done | tee "$dir/flag$which/seeds.txt"
awk -v seeds="$seeds" '$1 == "seed" && $2 > 0 {
        if (n++ == 0 || $10 < low) low = $10
        if (n == 1 || $10 > high) high = $10
        if ($12 == "high") up++
    }
    $1 == "seed" && $2 == 0 { printf "flag_margin_nominal_mv = %.1f\n", $10 }
    END {
        if (n != seeds) exit 1
        printf "flag_margin_lowest_mv = %.1f\n", low
        printf "flag_margin_highest_mv = %.1f\n", high
        printf "flag_high_seeds = %d\n", up
        printf "seeds = %d\n", n
    }' "$dir/flag$which/seeds.txt" || fail "seeds missing in $dir/flag$which/seeds.txt"
wrong=$(awk -v expect="$expect" '$1 == "seed" && $12 != expect' "$dir/flag$which/seeds.txt" | wc -l)
echo "flag_wrong_seeds = $wrong"
[ "$wrong" -eq 0 ] || fail "$wrong runs end with the flag other than $expect, see $dir/flag$which/seeds.txt"
