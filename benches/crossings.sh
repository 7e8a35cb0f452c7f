#!/usr/bin/env bash
# usage: benches/crossings.sh [--table] [stage:crossing ...], for example dll:ss_cold dco:ff_hot tdc:ff_c12
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${CROSSINGS_DIR:-$root/build/crossings}
slots=${CROSSINGS_JOBS:-2}
measure=$root/build/bin/measure
table_only=0
if [ "${1:-}" = --table ]; then
    table_only=1
    shift
fi
all="dll:ss_cold dll:ff_hot dll:ss_c08 dll:ff_c12 dco:ss_cold dco:ff_hot dco:ss_c08 dco:ff_c12"
for crossing in ss_cold ff_hot ss_c08 ff_c12; do
    all+=" tdc:$crossing dither:$crossing model:$crossing"
done
runs=${*:-$all}
mkdir -p "$out"

# corner and overrides of each crossing
settings() {
    case $1 in
        ss_cold) echo "ss temp=-20 vdd=0.665" ;;
        ff_hot) echo "ff temp=105 vdd=0.665" ;;
        ss_c08) echo "ss cap_scale=0.8 res_scale=0.8" ;;
        ff_c12) echo "ff cap_scale=1.2 res_scale=1.2" ;;
        *) echo "crossings.sh: unknown crossing $1" >&2; return 1 ;;
    esac
}

# DCO band window at each crossing, from the end of the range that the crossing moves towards
# past the bands that give 3.75 to 4.25 GHz
window() {
    case $1 in
        ss_cold) echo "50 63" ;;
        ss_c08) echo "44 63" ;;
        ff_hot | ff_c12) echo "0 40" ;;
        *) echo "crossings.sh: no DCO window for $1" >&2; return 1 ;;
    esac
}

# a figure of a log, "missing" unless it is there exactly once
figure() {
    awk -v key="$1" '$1 == key && $2 == "=" { value = $3; count++ }
        END { print count == 1 ? value : "missing" }' "$2" 2> /dev/null || echo missing
}

# user and system seconds, on the last line when time also noted a failed exit
cpu() {
    awk 'NF == 2 && $1 ~ /^[0-9.]+$/ { value = $1 + $2; count++ }
        END { if (count == 1) printf "%.0f\n", value; else print "missing" }' "$1" 2> /dev/null || echo missing
}

# both DLLs from power-up with preset control voltages, N = 16
run_dll() {
    local crossing=$1 dir=$out/$1
    local -a args
    read -r -a args <<< "$(settings "$crossing")"
    eval "$("$root/benches/env.sh" "${args[0]}" "$dir" "${args[@]:1}")"
    local status=0
    /usr/bin/time -f "%U %S" -o "$dir/dll.time" "$root/benches/dll/cases.sh" start > "$dir/dll.out" 2> "$dir/dll.err" ||
        status=$?
    echo $status > "$dir/dll.rc"
}

figures_dll() {
    local crossing=$1 dir=$out/$1 bench
    bench=$(figure start "$dir/dll.out")
    [ "$(cat "$dir/dll.rc" 2> /dev/null)" = 0 ] || bench=fail
    for key in lock1_ns lock2_ns; do
        echo "dll $crossing $key $(figure "start_$key" "$dir/dll.out") - -"
    done
    echo "dll $crossing delta1_ps $(figure start_delta1_ps "$dir/dll.out") 2 $(verdict "$(figure start_delta1_ps "$dir/dll.out")" -2 2)"
    echo "dll $crossing delta2_ps $(figure start_delta2_ps "$dir/dll.out") 3 $(verdict "$(figure start_delta2_ps "$dir/dll.out")" -3 3)"
    echo "dll $crossing bench $bench - $([ "$bench" = pass ] && echo pass || echo fail)"
    echo "dll $crossing cpu_s $(cpu "$dir/dll.time") - -"
}

# pass within [low, high], fail outside or on a missing figure
verdict() {
    awk -v v="$1" -v low="$2" -v high="$3" 'BEGIN {
        if (v !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) print "fail"
        else print (v + 0 >= low && v + 0 <= high) ? "pass" : "fail"
    }'
}

# the DCO sweep deck over a window of bands
run_dco() {
    local crossing=$1 dir=$out/$1/dco first last
    local -a args
    read -r -a args <<< "$(settings "$crossing")"
    read -r first last <<< "$(window "$crossing")"
    eval "$("$root/benches/env.sh" "${args[0]}" "$dir" "${args[@]:1}")"
    local half
    half=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.6g", vdd / 2 }')
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        for pair in "supply=$SIGNOFF_VDD" "half=$half" first_band=$first last_band=$last cycles=3 settle_time=1.2e-9 \
            settle_cycles=3 switch_rise=2 settle_share=0.004 step_share=0.038 edge=10e-12 edge_delay=30e-12 \
            probe_step=1.8e-12 probe_stop=1.6e-9 probe_start=3 probe_end=5 probe_margin=0.1 band_margin=0.05 \
            overlap_margin=0.02; do
            echo ".param $pair"
            echo ".csparam $pair"
        done
    } > "$dir/params.spice"
    (cd "$dir" && /usr/bin/time -f "%U %S" -o sweep.time ngspice -b "$root/benches/dco/sweep.cir" > sweep.log 2>&1) || true
}

figures_dco() {
    local crossing=$1 dir=$out/$1/dco first last
    read -r first last <<< "$(window "$crossing")"
    if [ ! -f "$dir/sweep.log" ]; then
        echo "dco $crossing run missing - fail"
        return
    fi

    # rows of the window, each band once at fine 0 and 127
    {
        echo "band fine freq"
        awk '$1 == "row" { print $2, $3, $4 }' "$dir/sweep.log" | sort -k1,1n -k2,2n
    } > "$dir/bands.txt"
    local count
    count=$(awk 'NR > 1' "$dir/bands.txt" | wc -l)
    if [ "$count" -ne $((2 * (last - first + 1))) ] || grep -q '^failed' "$dir/sweep.log"; then
        echo "dco $crossing rows $count $((2 * (last - first + 1))) fail"
    elif "$measure" bands "$dir/bands.txt" > "$dir/bands.out"; then
        echo "dco $crossing window $first-$last - -"
        echo "dco $crossing fmin_ghz $(figure fmin_ghz "$dir/bands.out") 3.75 $(verdict "$(figure fmin_ghz "$dir/bands.out")" 0 3.75)"
        echo "dco $crossing fmax_ghz $(figure fmax_ghz "$dir/bands.out") 4.25 $(verdict "$(figure fmax_ghz "$dir/bands.out")" 4.25 1e9)"
        echo "dco $crossing overlap_min $(figure overlap_min "$dir/bands.out") 0.3333 $(verdict "$(figure overlap_min "$dir/bands.out")" 0.3333 1)"
    else
        echo "dco $crossing bands - - fail"
    fi
    echo "dco $crossing cpu_s $(cpu "$dir/sweep.time") - -"
}

# TDC ratio of each crossing, the end of the locked range that it moves towards
ratio() {
    case $1 in
        ss_*) echo 15 ;;
        ff_*) echo 17 ;;
    esac
}

# a bench script at the crossing in its own folder, with its exit status kept
# usage: run_bench STAGE CROSSING "ENV.SH OVERRIDES" SCRIPT [ARGS...]
run_bench() {
    local stage=$1 crossing=$2 extra=$3 script=$4 dir=$out/$2/$1
    shift 4
    local -a args
    read -r -a args <<< "$(settings "$crossing") $extra"
    eval "$("$root/benches/env.sh" "${args[0]}" "$dir" "${args[@]:1}")"
    local status=0
    /usr/bin/time -f "%U %S" -o "$dir/$stage.time" "$root/$script" "$@" > "$dir/$stage.out" 2> "$dir/$stage.err" ||
        status=$?
    echo $status > "$dir/$stage.rc"
}

# pass when the bench script ended well
bench_line() {
    local stage=$1 crossing=$2 verdict=fail
    [ "$(cat "$out/$crossing/$stage/$stage.rc" 2> /dev/null)" = 0 ] && verdict=pass
    echo "$stage $crossing bench $verdict - $verdict"
    echo "$stage $crossing cpu_s $(cpu "$out/$crossing/$stage/$stage.time") - -"
}

# the tdc bench at one ratio, both DLLs in their loops
run_tdc() {
    run_bench tdc "$1" "ratio=$(ratio "$1")" benches/tdc.sh
}

figures_tdc() {
    local crossing=$1 log=$out/$1/tdc/tdc.out key
    echo "tdc $crossing ratio $(ratio "$crossing") - -"
    echo "tdc $crossing step_ps $(figure step_ps "$log") 10.6-14.4 $(verdict "$(figure step_ps "$log")" 10.6 14.4)"
    for key in dll1_idle_error_ps dll2_idle_error_ps dll1_error_ps dll2_error_ps; do
        echo "tdc $crossing $key $(figure "$key" "$log") - -"
    done
    bench_line tdc "$crossing"
}

# the dither delay's four levels at the first slow tap
run_dither() {
    run_bench dither "$1" "" benches/dither/dither.sh levels tap
}

figures_dither() {
    local crossing=$1 log=$out/$1/dither/dither.out key
    echo "dither $crossing worst_level_error_pct $(figure worst_level_error_pct "$log") 2 $(verdict "$(figure worst_level_error_pct "$log")" -2 2)"
    for key in worst_units_error_pct worst_spacing_error_pct; do
        echo "dither $crossing $key $(figure "$key" "$log") - -"
    done
    bench_line dither "$crossing"
}

# the model bench, characterisation at the crossing and the loop model
run_model() {
    run_bench model "$1" "" benches/model.sh
}

figures_model() {
    local crossing=$1 log=$out/$1/model/model.out
    echo "model $crossing bw_mhz $(figure bw_mhz "$log") 4.5-7.5 $(verdict "$(figure bw_mhz "$log")" 4.5 7.5)"
    echo "model $crossing peaking_db $(figure peaking_db "$log") 1.5 $(verdict "$(figure peaking_db "$log")" -1e9 1.5)"
    echo "model $crossing jitter_ps $(figure jitter_ps "$log") 5 $(verdict "$(figure jitter_ps "$log")" 0 5)"
    echo "model $crossing coldstart_us $(figure coldstart_us "$log") 5 $(verdict "$(figure coldstart_us "$log")" 0 5)"
    bench_line model "$crossing"
}

# at most $slots runs at once, one ngspice each
for run in $runs; do
    [ $table_only = 0 ] || break
    stage=${run%%:*}
    crossing=${run#*:}
    settings "$crossing" > /dev/null
    case $stage in dll | dco | tdc | dither | model) ;; *) echo "crossings.sh: unknown stage $stage" >&2; exit 1 ;; esac
    while [ "$(jobs -rp | wc -l)" -ge "$slots" ]; do
        wait -n || true
    done
    ("run_$stage" "$crossing") &
done
wait

# table
status=0
{
    echo "block crossing figure value limit verdict"
    for run in $runs; do
        stage=${run%%:*}
        crossing=${run#*:}
        "figures_$stage" "$crossing"
    done
} > "$out/crossings.txt"
column -t "$out/crossings.txt"
awk '$6 == "fail" || $4 == "missing" { failed = 1 } END { exit failed }' "$out/crossings.txt" ||
    status=1
exit $status
