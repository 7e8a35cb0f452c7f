#!/usr/bin/env bash
# usage: benches/tdc.sh [sweep|lock], run by signoff once a corner, ratio and wire_scale;
# by hand, eval "$(benches/env.sh tt build/work/tdc/tt16 ratio=16)" first
# lock: both DLLs from reset until both flags are up, lock times and missed flags only
set -euo pipefail

# Sign-off starts every run at once (signoff run -j 48), and this bench yields the cores to the
# lock bench, whose settling runs are the longest chain of the run.
renice -n 10 -p $$ > /dev/null || echo "note: the bench runs at its normal priority, because renice failed"

root=$(cd "$(dirname "$0")/.." && pwd)
decks=$root/benches/tdc
measure=$root/build/bin/measure
mode=${1:-check}
dir=${SIGNOFF_DIR:?tdc.sh: SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?tdc.sh: SIGNOFF_VDD is not set}
ratio=${SIGNOFF_RATIO:-16}
wire_scale=${SIGNOFF_WIRE_SCALE:-1}

fail() {
    echo "tdc.sh: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.9g\", $1 }"
}

# figure a run printed as name = number
result() {
    local log=$1 key=$2 value
    value=$(awk -v key="$key" '$1 == key && $2 == "=" { value = $3 } END { print value }' "$log")
    [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure $key in $log"
    echo "$value"
}

[ "$mode" = check ] || [ "$mode" = sweep ] || [ "$mode" = lock ] || fail "unknown mode '$mode'"
[ -x "$measure" ] || fail "no $measure, build it first"
command -v python3 > /dev/null || fail "no python3 for the state hand-over"

# Every run locks both DLLs from reset and reads their lock flags. TDC_FROM_RESET=0 starts them near
# lock instead, for a run by hand that needs no flags.
from_reset=${TDC_FROM_RESET:-1}

# Every period comes from one t_dco rounded to 1 fs. Periods computed apart left a clk1 fall and a
# clk2 rise 2e-18 s apart at 1.41176 ns for N = 17, where KLU stopped on a time step too small.
t_dco=$(awk -v n="$ratio" 'BEGIN { printf "%.9g", int(1e15 / (n * 250e6) + 0.5) * 1e-15 }')
period1=$(calc "4 * $t_dco")
period2=$(calc "6 * $t_dco")
cell1=$(calc "$period1 / 5")
cell2=$(calc "$period2 / 8")
half=$(calc "$vdd / 2")
lsb=$(calc "$t_dco / 20")

# Settling. Both clocks repeat every 12 oscillator periods (three dll1 cycles, two dll2 cycles), and
# the runs hand over on such a window. The loops are checked at the end of every window, and they count
# as settled once the drift still to come, bounded from the last two changes of their mean error, is
# under 0.5 ps for both. That moves the step by less than 0.1 ps. A run that has not settled after
# settle_windows checks fails.
window=$(calc "12 * $t_dco")
settle_windows=24
settle_bound=0.5
release=4e-9
reset_limit=150e-9
flag_limit=$(calc "$release + $reset_limit")

# Converter run. The loops first run alone for two reference cycles, and the second gives the baseline
# of their cycle errors. The converter then fires once a reference cycle, on the first reading the
# first row, and every later cycle reads one more, so each row after the first sees the pull of the
# conversion before it, as in the loop. Sign-off reads two captured words, dt of 11.5 and then 5.5
# steps, so that code bits rise from rest and then fall, and takes the step from the tap edges of the
# second. The sweep ramps dt 2 ps a cycle across all codes.
# The run starts under uic with the inner nodes of the models at zero, which moves both lines by up to
# 5 ps, so the first idle cycle lets that settle.
first_edge=8.2e-9
ref_period=4e-9
idle_from=$(calc "$first_edge - $ref_period")
read_delay=$(calc "10.4 * $t_dco + 0.3e-9")
if [ "$mode" = sweep ]; then
    dt_list=$(awk -v lsb="$lsb" 'BEGIN { for (dt = 0.3 * lsb; dt <= 12.5 * lsb * 1.06 + 2e-12; dt += 2e-12) printf "%.6e ", dt }')
else
    dt_list=$(awk -v lsb="$lsb" 'BEGIN { printf "%.6e %.6e", 11.5 * lsb, 5.5 * lsb }')
fi
read -r -a dts <<< "$dt_list"
rows=${#dts[@]}

# A rejected Newton step is fatal with the OSDI models, because the retry starts from the failed
# iterate. The charge tolerance lets the step control see the small nodes of the kit cells and shorten
# the step before they swing, and 1e-16 takes about 60% of the time of 1e-17. With a 4 ps step the
# loops alone ran through at tt but stopped short after 2 ns at ff, and the converter runs stopped
# short at tt and ff, each time at a clock driver input. With a 2 ps step the converter ran through at
# tt in less time than at 4 ps (fewer rejected steps), and at ff only with Sparse 1.3 and 1e-17. Each
# run tries the settings in turn (solver, step, charge tolerance). At ff and N = 17, where KLU stopped
# short, Sparse 1.3 also ran through at 1e-16, in about two thirds of the time at 1e-17, and the step
# and the static errors came within 0.08 and 0.1 ps of the run at 1e-17.
quick_attempts="klu,4e-12,1e-14 klu,4e-12,1e-17"
loop_attempts="klu,4e-12,1e-16 klu,2e-12,1e-16 sparse,2e-12,1e-17"
converter_attempts="klu,2e-12,1e-16 sparse,2e-12,1e-16 sparse,2e-12,1e-17"

# At ff the 4 ps lock and settling runs stopped short at a clock driver input within their first 7 ns,
# which cost up to 52 CPU seconds a run, so they start at 2 ps there.
fine_corners=${TDC_FINE_CORNERS:-ff}
long_attempts=$loop_attempts
[[ " $fine_corners " != *" ${SIGNOFF_CORNER:-none} "* ]] || long_attempts=${loop_attempts#* }

# From the settled state of a run from reset, every ff converter run stopped short on KLU at a 2 ps step
# and most on Sparse at 1e-16 as well. At ff and N = 15 KLU at a 1 ps step and 1e-16 ran through in 723
# CPU seconds, against 946 on Sparse at a 2 ps step and 1e-17, so at ff the converter starts there.
fine_converter_attempts="klu,1e-12,1e-16 sparse,2e-12,1e-17"
[[ " $fine_corners " != *" ${SIGNOFF_CORNER:-none} "* ]] || converter_attempts=$fine_converter_attempts

# params.spice for one run folder: netlists, options and the values the deck reads
params() {
    local folder=$1 solver=$2 step=$3 chgtol=$4 pair name value
    shift 4
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$root/spice/dll1.sp\""
        echo ".include \"$root/spice/dll2.sp\""
        echo ".include \"$root/spice/vdl_tdc.sp\""
        echo ".options $solver method=trap xmu=0.4 chgtol=$chgtol"
        for pair in "step=$step" "half=$half" "supply=$vdd" "tdco=$t_dco" "period1=$period1" "period2=$period2" \
            "window=$window" "$@"; do
            name=${pair%%=*}
            value=${pair#*=}
            echo ".param $name=$value"
            echo ".csparam $name=$value"
        done
    } > "$folder/params.spice"
}

# One ngspice run in its folder that reaches its stop time, tried at each setting in turn. The stop is a
# number, or "until" for a run that prints its own. A caller can set attempts, and the label that names
# the logs of the attempts that stopped short, for one run.
simulate() {
    local folder=$1 deck=$2 stop=$3 name=${label:-$2} attempt solver step chgtol reached target cpu
    local settings=$long_attempts
    shift 3
    case $deck in
        stage) settings=$quick_attempts ;;
        replica | pumps | trip) settings=${loop_attempts%% *} ;;
        converter) settings=$converter_attempts ;;
    esac
    settings=${attempts:-$settings}
    for attempt in $settings; do
        IFS=, read -r solver step chgtol <<< "$attempt"
        params "$folder" "$solver" "$step" "$chgtol" "$@"
        (cd "$folder" && /usr/bin/time -f "%U %S" -o "$deck.time" ngspice -b "$decks/$deck.cir" > "$deck.log" 2>&1) || true
        cpu=$(awk 'END { printf "%.1f", $1 + $2 }' "$folder/$deck.time")
        echo "cpu_seconds $cpu" >> "$folder/$deck.log"
        target=$stop
        [ "$stop" != until ] || target=$(awk '$1 == "until" && $2 == "=" { print $3 }' "$folder/$deck.log")
        reached=$(awk '$1 == "stop_time" && $2 == "=" { print $3 }' "$folder/$deck.log")
        # within one step, because tran takes its stop from a six-digit substitution
        if [ -n "$reached" ] && [ -n "$target" ] && awk -v reached="$reached" -v stop="$target" -v step="$step" \
            'BEGIN { exit !(reached >= stop - step) }'; then
            # the stage table's lowest voltages leave the cell unswitched, and the table skips them
            [ "$deck" = stage ] || ! grep -q "Error: measure\|failed!" "$folder/$deck.log" \
                || fail "a measurement failed, see $folder/$deck.log"
            return 0
        fi
        mv "$folder/$deck.log" "$folder/${name}_${solver}_${step}_$chgtol.log"
        echo "tdc.sh: $name with $solver, step $step s and chgtol $chgtol stopped short, see $folder/${name}_${solver}_${step}_$chgtol.log" >&2
    done
    fail "no run of $deck in $folder reached its stop time"
}

# rest state of delay cells and arbiters, inputs low
rest_state() {
    local cells=$1 arbiters=$2 cell
    for cell in $cells; do
        echo ".ic v($cell.rise)={vdd} v($cell.fall)={vdd} v($cell.head)={vdd}"
    done
    for cell in $arbiters; do
        echo ".ic v($cell.set)={vdd} v($cell.reset)={vdd} v($cell.qb)={vdd}"
    done
}

# replica bias table, vbp of each pump against the control voltage
replica_table() {
    mkdir -p "$dir/replica"
    simulate "$dir/replica" replica 1
    [ "$(wc -l < "$dir/replica/replica.txt")" -gt 100 ] || fail "no replica bias table in $dir/replica"
}

replica() {
    awk -v want="$1" -v column="$(($2 + 1))" 'NR > 1 {
        if (NR > 2 && $1 >= want) { printf "%.5f", last + ($column - last) * (want - x) / ($1 - x); found = 1; exit }
        x = $1; last = $column
    } END { if (!found) exit 1 }' "$dir/replica/replica.txt" || fail "control voltage $1 outside the replica table"
}

# Rising delay of one cell against the control voltage, a copy a voltage, the cell loaded by the next
# one and a dummy arbiter as in dll1. Biases are held from the replica table. The dummy arbiters of
# dll2 load the taps at their other input, which moves the delay by less than 0.5 ps.
stage_run() {
    local folder=$1 volts=$2 volt j=0 node
    mkdir -p "$folder"
    : > "$folder/stage_copies.spice"
    echo "*ng_script" > "$folder/stage.ngs"
    for volt in $volts; do
        {
            echo "vbn$j nb$j 0 $volt"
            echo "vbp$j pb$j 0 $(replica "$volt" 1)"
            echo "xa$j vdd 0 in nb$j pb$j first$j delay_cell"
            echo "xb$j vdd 0 first$j nb$j pb$j timed$j delay_cell"
            echo "xc$j vdd 0 timed$j nb$j pb$j next$j delay_cell"
            for node in first timed next; do
                echo "xd$node$j vdd 0 $node$j 0 dummy$node$j arbiter"
                echo "Cd$node$j dummy$node$j 0 {0.15f*cap_scale*wire_scale}"
            done
            rest_state "xa$j xb$j xc$j" "xdfirst$j xdtimed$j xdnext$j"
        } >> "$folder/stage_copies.spice"
        {
            echo "let in$j = 0"
            echo "let out$j = 0"
            echo "meas tran in$j when v(first$j)=$half rise=1"
            echo "meas tran out$j when v(timed$j)=$half rise=1"
            echo "echo stage $volt \$&in$j \$&out$j"
        } >> "$folder/stage.ngs"
        j=$((j + 1))
    done
    simulate "$folder" stage 1.8e-9 stop=1.8e-9
}

# control voltage where the cell delay meets its target, by interpolation in 1 / delay between the
# two table points around it
crossing() {
    local target=$1
    shift
    cat "$@" | awk -v target="$target" '
        $1 == "stage" && $4 > $3 && $3 > 0 { volt[++n] = $2; rate[n] = 1 / ($4 - $3) }
        END {
            for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (volt[j] < volt[i]) {
                v = volt[i]; volt[i] = volt[j]; volt[j] = v; r = rate[i]; rate[i] = rate[j]; rate[j] = r
            }
            want = 1 / target
            for (i = 1; i < n; i++) if (rate[i] <= want && rate[i + 1] >= want) {
                printf "%.6f %.6f %.6f\n", volt[i] + (volt[i + 1] - volt[i]) * (want - rate[i]) / (rate[i + 1] - rate[i]), volt[i], volt[i + 1]
                exit
            }
            exit 1
        }'
}

# coarse table over the control range, then a finer one around both targets
near_lock() {
    local which target low high estimate volts=""
    stage_run "$dir/stage1" "$(awk -v v="$vdd" 'BEGIN { for (i = 0; i < 8; i++) printf "%.5f ", (0.30 + 0.06 * i) * v }')"
    for which in 1 2; do
        target=$(eval echo "\$cell$which")
        read -r estimate low high < <(crossing "$target" "$dir/stage1/stage.log") \
            || fail "no control voltage gives a cell delay of $target s in $dir/stage1/stage.log"
        volts+=$(awk -v a="$low" -v b="$high" 'BEGIN { for (i = 1; i <= 3; i++) printf "%.5f ", a + (b - a) * i / 4 }')
    done
    stage_run "$dir/stage2" "$(printf '%s\n' $volts | sort -u | tr '\n' ' ')"
    for which in 1 2; do
        target=$(eval echo "\$cell$which")
        read -r estimate low high < <(crossing "$target" "$dir/stage1/stage.log" "$dir/stage2/stage.log") \
            || fail "no control voltage gives a cell delay of $target s in $dir/stage2/stage.log"
        declare -g "start$which=$estimate"
    done
}

# Both DLLs at rest with the control voltages as given. Pumps and bias start from their operating
# point with the control voltages held, so that no inner node of theirs has to settle.
start_state() {
    local which cells folder=$3
    mkdir -p "$folder"
    simulate "$folder" pumps 1 hold1="$1" hold2="$2"
    echo ".ic v(vdd)={vdd} v(clk1_mid)={vdd} v(clk2_mid)={vdd} v(rst_mid)={vdd} v(ref_mid)={vdd} v(fb_mid)={vdd}"
    awk '$2 == "=" && $1 != "stop_time" && $1 !~ /#|^v\(|^i\(/ && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {
            name = $1
            if (name ~ /^xcp[12]\./) name = "xdll" substr(name, 4, 1) ".xcp." substr(name, 6)
            else if (name ~ /^vctrl[12]$/) name = "xdll" substr(name, 6, 1) ".vctrl"
            print ".ic v(" name ")=" $3
        }' "$folder/pumps.log"
    for which in 1 2; do
        echo ".ic v(xdll$which.clkb)={vdd}"
        cells=$((which == 1 ? 5 : 8))
        rest_state "$(seq -f "xdll$which.x%g" 1 $cells)" "$(seq -f "xdll$which.xa%g" 1 $cells)"
    done
}

# Both DLLs from the near-lock estimate until they settle, converter idle. The first clock edge finds
# no tap edge and the late-up filter ends its up pulse, which leaves each line 20 to 40 mV fast. The run
# starts at the estimate and lets the loops take that out. Started lower by the kick, the first cycles
# ran slower than the late-up clear at ff, and both lines ran away to the slow end.
settle_run() {
    local folder=$dir/settle stop
    mkdir -p "$folder"
    stop=$(calc "($settle_windows + 2) * $window")
    start_state "$start1" "$start2" "$folder/pumps" > "$folder/start.spice"
    simulate "$folder" settle until limit=$stop settle_windows=$settle_windows settle_bound=$settle_bound
}

# Both DLLs from power-up and reset until both lock flags are up, then until they settle. A flag that
# has not risen by flag_limit is counted as missed, and the lines settle all the same.
lock_run() {
    local windows=$1 limit which
    mkdir -p "$dir/lock"
    limit=$(calc "$flag_limit + ($windows + 1) * $window")
    simulate "$dir/lock" lock until release=$release flag_limit=$flag_limit settle_windows="$windows" \
        settle_bound=$settle_bound limit="$limit"
    released=$(result "$dir/lock/lock.log" released)
    missed=$(result "$dir/lock/lock.log" flags_missed)
    for which in 1 2; do
        if grep -q "^locked$which = " "$dir/lock/lock.log"; then
            echo "lock${which}_ns = $(calc "($(result "$dir/lock/lock.log" "locked$which") - $released) * 1e9")"
        else
            echo "note: the dll$which lock flag did not rise within $(calc "$reset_limit * 1e9") ns of the release"
        fi
        echo "note: the dll$which lock flag ends the run at $(result "$dir/lock/lock.log" "flag${which}_end") V"
    done
    echo "dll_flags_missed = $missed"
}

# trip point of the flag's first inverter, filter node forced
trip_point() {
    mkdir -p "$dir/trip"
    simulate "$dir/trip" trip 42e-9
    result "$dir/trip/trip.log" trip
}

# filter over the last two windows and the level it heads for, against the trip point
flag_margins() {
    local trip which filter heading
    trip=$(trip_point)
    echo "flag_trip_v = $trip"
    for which in 1 2; do
        filter=$(result "$dir/lock/lock.log" "filter$which")
        heading=$(result "$dir/lock/lock.log" "heading$which")
        echo "dll${which}_filter_v = $filter"
        echo "dll${which}_filter_heading_v = $heading"
        echo "dll${which}_flag_margin_mv = $(calc "($heading - $trip) * 1e3")"
    done
    echo "note: the flag margins are the levels the filters head for in lock, less the trip point"
}

# line error of the cycle that starts nearest the rise of each flag
flag_errors() {
    local which
    for which in 1 2; do
        grep -q "^locked$which = " "$dir/lock/lock.log" || continue
        awk -v w="$which" -v at="$(result "$dir/lock/lock.log" "locked$which")" '
            $1 == "cycle" && $2 == w { gap = $3 - at; if (gap < 0) gap = -gap; if (n++ == 0 || gap < best) { best = gap; error = $4 } }
            END { if (n) printf "note: dll%d line error at the rise of its flag %.2f ps\n", w, error }' "$dir/lock/lock.log"
    done
}

# hand-over: every node of the settled loops at the end of their run, the converter at rest
state_file() {
    python3 "$decks/state.py" "$base/state.raw" > "$dir/state.spice" || fail "no state in $base/state.raw"
    rest_state "$(seq -f 'xtdc.xs%g' 1 13) $(seq -f 'xtdc.xf%g' 1 13)" "$(seq -f 'xtdc.xa%g' 1 12)" >> "$dir/state.spice"
    rm "$base/state.raw"
}

# reference and feedback sources for rows first..last of the list, each its own reference cycle with
# fb dt behind ref, after the given warm-up rows at the first row's dt
rows_file() {
    local first=$1 last=$2 warm=$3
    awk -v start="$first_edge" -v period="$ref_period" -v first="$first" -v last="$last" -v list="$dt_list" \
        -v warm="$warm" 'BEGIN {
        split(list, dt, " ")
        for (source = 0; source < 2; source++) {
            line = "0 0"
            for (i = 1 - warm; i <= last - first + 1; i++) {
                t = start + (i + warm - 1) * period + source * dt[first + (i < 1 ? 0 : i - 1)]
                line = line sprintf(" %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", t, t + 20e-12, t + period / 2, t + period / 2 + 20e-12)
            }
            printf "v%s %s_source 0 pwl(%s)\n", source ? "fb" : "ref", source ? "fb" : "ref", line
        }
    }'
}

converter_run() {
    local folder=$1 first=$2 last=$3 warm=$4 total stop
    mkdir -p "$folder"
    total=$((warm + last - first + 1))
    stop=$(calc "$first_edge + ($total - 1) * $ref_period + $read_delay + 0.35e-9")
    rows_file "$first" "$last" "$warm" > "$folder/rows.spice"
    cp "$dir/state.spice" "$folder/state.spice"
    simulate "$folder" converter "$stop" stop="$stop" rows=$total first_edge=$first_edge ref_period=$ref_period \
        read_delay=$read_delay
}

# CPU seconds of every ngspice run under the run folder, stopped-short runs included
cpu_seconds() {
    find "$dir" -name '*.log' -exec awk '$1 == "cpu_seconds" { sum += $2 } END { printf "%.0f\n", sum }' {} + \
        | awk '{ sum += $1 } END { printf "%.0f", sum }'
}

mkdir -p "$dir"
cd "$dir"

# lock flags only
if [ "$mode" = lock ]; then
    lock_run 0
    flag_errors
    echo "note: both DLLs from reset (N = $ratio, wire scale $wire_scale), CPU seconds of every ngspice run $(cpu_seconds)"
    exit 0
fi

# settled loops
replica_table
if (( from_reset )); then
    lock_run "$settle_windows"
    flag_errors
    flag_margins
    base=$dir/lock
    how="locked from reset and settled at $(calc "$(result "$base/lock.log" until) * 1e9") ns"
else
    near_lock
    settle_run
    base=$dir/settle
    how="started at $start1 V and $start2 V (where one delay cell loaded as in the line meets its share of the period) and settled at $(calc "$(result "$base/settle.log" until) * 1e9") ns"
fi
log=$base/$(basename "$base").log
for which in 1 2; do
    idle=$(result "$log" "idle$which")
    drift=$(result "$log" "drift$which")
    echo "dll${which}_idle_error_ps = $idle"
    echo "dll${which}_drift_ps = $drift"
    awk -v d="$drift" -v b="$settle_bound" 'BEGIN { exit !(d <= b) }' \
        || fail "dll$which not settled after $settle_windows windows: drift still to come up to $drift ps, see $log"
    declare "idle$which=$idle"
done

# Ratio of successive cycle errors, both taken from the settled error, while the loops settle. It is the
# least-squares fit over the pairs whose first error lies between 2 and 40 ps, where the detector and
# pump are linear and the error stands above the cycle-to-cycle spread. The settling run skips its first
# cycle, which the start kick sets. The run from reset counts from the end of reset, because by its
# lock flag the error is under 2 ps at ss.
for which in 1 2; do
    if (( from_reset )); then
        from=$released
        skip=0
    else
        from=0
        skip=1
    fi
    ratio_fit=$(awk -v w="$which" -v from="$from" -v skip="$skip" -v settled="$(eval echo "\$idle$which")" '
        $1 == "cycle" && $2 == w && $3 >= from { n++; if (n > skip) error[++k] = $4 - settled }
        END {
            for (i = 1; i < k; i++) if (abs(error[i]) >= 2 && abs(error[i]) <= 40) {
                cross += error[i + 1] * error[i]; square += error[i] ^ 2; pairs++
            }
            if (pairs < 1) exit 1
            printf "%.3f %d\n", cross / square, pairs
        }
        function abs(x) { return x < 0 ? -x : x }' "$log") \
        || fail "no dll$which cycle error between 2 and 40 ps while settling in $log"
    read -r fit pairs <<< "$ratio_fit"
    echo "dll${which}_error_ratio = $fit"
    echo "note: dll$which error ratio from $pairs pairs of cycles"
done
echo "note: both DLLs in their own loops, $how (N = $ratio, wire scale $wire_scale), clocked at 4 and 6 oscillator periods by sources through kit inverters"

# converter, in two parts side by side for the sweep, each from the settled state with a warm-up row
state_file
if [ "$mode" = sweep ]; then
    half_rows=$(((rows + 1) / 2))
    converter_run "$dir/converter1" 1 "$half_rows" 1 &
    first=$!
    converter_run "$dir/converter2" $((half_rows + 1)) "$rows" 1 &
    second=$!
    status=0
    wait "$first" || status=1
    wait "$second" || status=1
    [ "$status" -eq 0 ] || fail "a converter run failed"
    logs=("$dir/converter1/converter.log" "$dir/converter2/converter.log")
    skip=1
else
    converter_run "$dir/converter" 1 "$rows" 0
    logs=("$dir/converter/converter.log")
    skip=0
fi

# Static errors. The baseline is the mean over the idle cycles that end before the first firing, and
# the pull is the mean over the first firing cycle less that baseline, so the start transient of the
# run drops out. The error while firing is the settled idle error plus the pull.
cycles() {
    awk -v w="$1" -v from="$2" -v to="$3" -v period="$4" '$1 == "cycle" && $2 == w && $3 >= from && $3 + period <= to {
            sum += $4; n++
            if (n == 1 || $4 < low) low = $4
            if (n == 1 || $4 > high) high = $4
        }
        END { if (n < 2) exit 1; printf "%.3f %.3f %.3f %d\n", sum / n, low, high, n }' "$5"
}
for which in 1 2; do
    period=$(eval echo "\$period$which")
    read -r baseline low high count < <(cycles "$which" "$idle_from" "$first_edge" "$period" "${logs[0]}") \
        || fail "fewer than two idle dll$which cycles before the first firing in ${logs[0]}"
    echo "dll${which}_baseline_ps = $baseline"
    echo "note: $count idle dll$which cycles before the first firing range from $low to $high ps"
    read -r mean low high count < <(cycles "$which" "$first_edge" "$(calc "$first_edge + $ref_period")" 0 "${logs[0]}") \
        || fail "too few dll$which cycles in the first firing cycle in ${logs[0]}"
    pull=$(calc "$mean - $baseline")
    echo "dll${which}_pull_ps = $pull"
    echo "dll${which}_error_ps = $(calc "$(eval echo "\$idle$which") + $pull")"
    echo "note: $count dll$which cycles while the converter fires range from $low to $high ps, $(calc "$low - $baseline") to $(calc "$high - $baseline") ps from the baseline"
done
for name in swing_vbn1_mv swing_vbp1_mv swing_vbn2_mv swing_vbp2_mv; do
    echo "$name = $(result "${logs[0]}" "$name")"
done

# captured words, one row a reference cycle
table=$dir/tdc_n$ratio.txt
{
    printf 'dt'
    for k in $(seq 0 11); do printf ' code%d' "$k"; done
    printf '\n'
    for log in "${logs[@]}"; do awk -v skip="$skip" '$1 == "row" && $2 >= skip { $1 = $2 = ""; sub(/^ +/, ""); print }' "$log"; done \
        | paste -d ' ' <(printf '%s\n' "${dts[@]}") -
} > "$table"
found=$(awk 'NR > 1 && NF == 13' "$table" | wc -l)
[ "$found" -eq "$rows" ] || fail "$found of $rows rows in $table"

# each word a clean thermometer code, counts rising with dt
awk -v vdd="$vdd" 'NR > 1 {
        count = 0; clean = 1; seen_off = 0
        for (k = 2; k <= NF; k++) {
            if ($k > 0.1 * vdd && $k < 0.9 * vdd) unsettled++
            on = $k > vdd / 2
            if (on && seen_off) clean = 0
            if (!on) seen_off = 1
            count += on
        }
        if (!clean) bubbles++
        n++; dt[n] = $1; counts[n] = count
        printf "note: captured word at dt %.2f ps has count %d%s\n", $1 * 1e12, count, clean ? "" : ", not a thermometer code"
    }
    END {
        for (i = 1; i <= n; i++) for (j = 1; j <= n; j++) if (dt[i] < dt[j] && counts[i] > counts[j]) falling++
        printf "word_errors = %d\n", bubbles + falling
        printf "unsettled_bits = %d\n", unsettled + 0
    }' "$table"

# step the settled lines give before the converter fires
step_idle=$(calc "($period1 * 1e12 + $idle1) / 5 - ($period2 * 1e12 + $idle2) / 8")
echo "step_idle_ps = $step_idle"

if [ "$mode" = sweep ]; then
    "$measure" tdc --vdd "$vdd" "$table" || fail "measure tdc failed on $table"
else
    # Step from the tap edges of the second row, which follows one conversion as every row in the loop
    # does. Stage k decides at the slow tap time less the fast one.
    for row in 0 1; do
        {
            echo "stage slow fast"
            awk -v row="$row" '$1 == "tap" && $2 == row { print $3, $4, $5 }' "${logs[0]}"
        } > "$dir/taps_n${ratio}_row$row.txt"
    done
    first_step=$("$measure" vernier "$dir/taps_n${ratio}_row0.txt" | awk '$1 == "step_ps" { print $3 }') \
        || fail "measure vernier failed on $dir/taps_n${ratio}_row0.txt"
    echo "note: step of the first row, on loops the converter had not fired on before, $first_step ps"
    "$measure" vernier "$dir/taps_n${ratio}_row1.txt" > "$dir/vernier.txt" || fail "measure vernier failed on $dir/taps_n${ratio}_row1.txt"
    cat "$dir/vernier.txt"
    echo "step_pull_ps = $(calc "$(result "$dir/vernier.txt" step_ps) - $step_idle")"
    echo "step_error_pct = $(calc "($(result "$dir/vernier.txt" step_ps) / ($lsb * 1e12) - 1) * 100")"
    awk '$1 == "tap" && $2 == 1 { t[$3] = ($4 - $5) * 1e12 }
        END { printf "note: stage steps along the chain, tap edges of the second row:"
              for (k = 2; k <= 12; k++) printf " %.2f", t[k] - t[k - 1]
              printf " ps\n" }' "${logs[0]}"

    # Code arrival against the input delays of code[*] in the logic's constraints. REF is taken at the
    # start input (ref), which stands for the REF net at the edge of txpll_ctrl where clk_ref enters.
    # The deck has no dither delay in front of the start input, so the figures leave out its latency
    # and its three quarter steps, and the max input delay must hold margin for them. A bit has
    # changed once it leaves its old rail by 10% of the supply and settled once it comes within 10% of
    # its new one.
    sdc=$root/flow/constraint.sdc
    input_delay() {
        awk -v which="-$1" '$1 == "set_input_delay" && /code\[\*\]/ {
                for (i = 2; i < NF; i++) if ($i == which) { value = $(i + 1); found++ }
            }
            END { if (found != 1 || value !~ /^[0-9.]+$/) exit 1; print value }' "$sdc" \
            || fail "no single numeric $1 input delay of code[*] in $sdc"
    }
    max_delay=$(input_delay max)
    min_delay=$(input_delay min)
    read -r settled changed rises falls < <(awk -v vdd="$vdd" -v rows="$rows" '
        NF != 14 { bad++; next }
        { n++; t[n] = $1; for (k = 2; k <= 14; k++) v[n, k] = $k }
        END {
            if (bad || n < 100) { print "short or unparsed code_edges.txt" > "/dev/stderr"; exit 1 }
            for (i = 2; i <= n; i++) if (v[i - 1, 2] < vdd / 2 && v[i, 2] >= vdd / 2)
                edge[++edges] = t[i - 1] + (t[i] - t[i - 1]) * (vdd / 2 - v[i - 1, 2]) / (v[i, 2] - v[i - 1, 2])
            if (edges != rows) { printf "%d REF edges at the start input for %d rows\n", edges, rows > "/dev/stderr"; exit 1 }
            band = 0.1 * vdd
            settled = -1; changed = -1
            for (r = 1; r <= rows; r++) {
                to = r < rows ? edge[r + 1] : t[n]
                for (first = 1; t[first] < edge[r]; first++);
                for (last = n; t[last] > to; last--);
                early = -1; late = -1
                for (k = 3; k <= 14; k++) {
                    old = v[first - 1, k] > vdd / 2 ? vdd : 0
                    new = v[last, k] > vdd / 2 ? vdd : 0
                    if (abs(v[first - 1, k] - old) > band || abs(v[last, k] - new) > band) {
                        printf "code%d off its rail at a REF edge or at the end of row %d\n", k - 3, r - 1 > "/dev/stderr"; exit 1
                    }
                    rises += new > old; falls += new < old
                    for (i = first; i <= last; i++) if (abs(v[i, k] - old) > band) {
                        at = cross(i - 1, i, k, old ? vdd - band : band)
                        if (early < 0 || at < early) early = at
                        break
                    }
                    for (i = last; i >= first; i--) if (abs(v[i, k] - new) > band) {
                        at = cross(i, i + 1, k, new ? vdd - band : band)
                        if (at > late) late = at
                        break
                    }
                }
                if (early < 0) { printf "note: no code bit changed in row %d\n", r - 1 > "/dev/stderr"; continue }
                printf "note: row %d, code changed %.3f ns and settled %.3f ns after REF\n", r - 1, (early - edge[r]) * 1e9, (late - edge[r]) * 1e9 > "/dev/stderr"
                if (late - edge[r] > settled) settled = late - edge[r]
                if (changed < 0 || early - edge[r] < changed) changed = early - edge[r]
            }
            if (settled < 0) exit 1
            printf "%.6g %.6g %d %d\n", settled * 1e9, changed * 1e9, rises, falls
        }
        function abs(x) { return x < 0 ? -x : x }
        function cross(a, b, k, level) {
            if (v[b, k] == v[a, k]) return t[b]
            return t[a] + (t[b] - t[a]) * (level - v[a, k]) / (v[b, k] - v[a, k])
        }' "$dir/converter/code_edges.txt" 2> "$dir/arrival.txt") \
        || fail "no code arrival from $dir/converter/code_edges.txt: $(cat "$dir/arrival.txt")"
    sed 's/^/tdc.sh: /; s/^tdc.sh: note:/note:/' "$dir/arrival.txt"
    [ "$rises" -gt 0 ] && [ "$falls" -gt 0 ] || fail "the code bits did not both rise and fall ($rises rises, $falls falls)"
    echo "note: REF at the start input, from a $(calc "100 * ${SIGNOFF_RES_SCALE:?}") ohm source through a kit INVx1 and INVx2 with 0.15 fF of wire; no dither delay; $rises bit rises and $falls falls"
    echo "code_settled_ns = $settled"
    echo "code_change_ns = $changed"
    echo "code_max_delay_ns = $(calc "$max_delay / 1000")"
    echo "code_min_delay_ns = $(calc "$min_delay / 1000")"
    echo "code_arrival_margin_ps = $(awk -v s="$settled" -v c="$changed" -v hi="$max_delay" -v lo="$min_delay" \
        'BEGIN { late = hi - s * 1000; early = c * 1000 - lo; printf "%.1f", late < early ? late : early }')"
fi
echo "note: CPU seconds of every ngspice run of this bench, $(cpu_seconds)"
