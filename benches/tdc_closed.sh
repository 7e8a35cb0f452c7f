#!/usr/bin/env bash
# usage: benches/tdc_closed.sh [sweep], the tdc bench with both DLLs in their own loops, not yet in sign-off;
# by hand, eval "$(benches/env.sh tt build/work/tdc/tt16 ratio=16)" first
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
decks=$root/benches/tdc
measure=$root/build/bin/measure
mode=${1:-check}
dir=${SIGNOFF_DIR:?tdc_closed.sh: SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?tdc_closed.sh: SIGNOFF_VDD is not set}
ratio=${SIGNOFF_RATIO:-16}
wire_scale=${SIGNOFF_WIRE_SCALE:-1}

fail() {
    echo "tdc_closed.sh: $*" >&2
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

[ "$mode" = check ] || [ "$mode" = sweep ] || fail "unknown mode '$mode'"
[ -x "$measure" ] || fail "no $measure, build it first"

# The run at N = 15 with single wire loads locks both DLLs from reset, because its cells are the slowest
# of the corner. TDC_FROM_RESET=1 or 0 forces the choice in a run by hand.
from_reset=0
if awk -v n="$ratio" -v w="$wire_scale" 'BEGIN { exit !(n == 15 && w == 1) }'; then
    from_reset=1
fi
from_reset=${TDC_FROM_RESET:-$from_reset}

t_dco=$(calc "1 / ($ratio * 250e6)")
period1=$(calc "4 * $t_dco")
period2=$(calc "6 * $t_dco")
cell1=$(calc "$period1 / 5")
cell2=$(calc "$period2 / 8")
half=$(calc "$vdd / 2")
lsb=$(calc "$t_dco / 20")

# lock run
release=4e-9
reset_limit=150e-9
settle_after=8e-9

# Converter run. The converter fires every reference cycle from the start, as in the loop, so the DLLs
# settle with its load on their biases; the rows after the warm-up are read. Sign-off reads two captured
# words (codes 5 and 11), the sweep ramps dt 2 ps a cycle across all codes.
first_edge=0.2e-9
ref_period=4e-9
read_delay=3.3e-9
warm_rows=2
warm_dt=$(calc "5.5 * $lsb")
if [ "$mode" = sweep ]; then
    dt_list=$(awk -v lsb="$lsb" 'BEGIN { for (dt = 0.3 * lsb; dt <= 12.5 * lsb * 1.06 + 2e-12; dt += 2e-12) printf "%.6e ", dt }')
else
    dt_list=$(awk -v lsb="$lsb" 'BEGIN { printf "%.6e %.6e", 5.5 * lsb, 11.5 * lsb }')
fi
read -r -a dts <<< "$dt_list"
rows=${#dts[@]}

# A rejected Newton step is fatal with the OSDI models, because the retry starts from the failed
# iterate. A charge tolerance of 1e-17 lets the step control see the small nodes of the kit cells and
# shorten the step before they swing, at about twice the time points. The runs with the 4 GHz clock
# stopped short without it, so only the short characterisation runs try the default first.
quick_attempts="4e-12,1e-14 4e-12,1e-17"
attempts="4e-12,1e-17 3e-12,1e-17"

# params.spice for one run folder: netlists, options and the values the deck reads
params() {
    local folder=$1 step=$2 chgtol=$3 pair name value
    shift 3
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        echo ".include \"$root/spice/dll1.sp\""
        echo ".include \"$root/spice/dll2.sp\""
        echo ".include \"$root/spice/vdl_tdc.sp\""
        echo ".options klu method=trap xmu=0.4 chgtol=$chgtol"
        for pair in "step=$step" "half=$half" "supply=$vdd" "tdco=$t_dco" "period1=$period1" "period2=$period2" "$@"; do
            name=${pair%%=*}
            value=${pair#*=}
            echo ".param $name=$value"
            echo ".csparam $name=$value"
        done
    } > "$folder/params.spice"
}

# One ngspice run in its folder that reaches its stop time, tried at each setting in turn. The stop is a
# number, or "until" for a run that prints its own.
simulate() {
    local folder=$1 deck=$2 stop=$3 attempt step chgtol reached target cpu settings=$attempts
    shift 3
    [ "$deck" = lock ] || [ "$deck" = converter ] || settings=$quick_attempts
    [ "$deck" != pumps ] || settings=${attempts%% *}
    for attempt in $settings; do
        IFS=, read -r step chgtol <<< "$attempt"
        params "$folder" "$step" "$chgtol" "$@"
        (cd "$folder" && /usr/bin/time -f "%U %S" -o "$deck.time" ngspice -b "$decks/$deck.cir" > "$deck.log" 2>&1) || true
        cpu=$(awk 'END { printf "%.1f", $1 + $2 }' "$folder/$deck.time")
        echo "cpu_seconds $cpu" >> "$folder/$deck.log"
        target=$stop
        [ "$stop" != until ] || target=$(awk '$1 == "until" && $2 == "=" { print $3 }' "$folder/$deck.log")
        reached=$(awk '$1 == "stop_time" && $2 == "=" { print $3 }' "$folder/$deck.log")
        if [ -n "$reached" ] && [ -n "$target" ] && awk -v reached="$reached" -v stop="$target" 'BEGIN { exit !(reached >= stop * (1 - 1e-6)) }'; then
            return 0
        fi
        mv "$folder/$deck.log" "$folder/${deck}_${step}_$chgtol.log"
        echo "tdc_closed.sh: $deck at step $step s and chgtol $chgtol stopped short, see $folder/${deck}_${step}_$chgtol.log" >&2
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

# both DLLs from power-up and reset until both lock flags are up and their errors have settled
lock_run() {
    mkdir -p "$dir/lock"
    simulate "$dir/lock" lock until release=$release settle_after=$settle_after limit=$(calc "$release + $reset_limit")
    ! grep -q "Error: measure\|failed!" "$dir/lock/lock.log" || fail "a measurement failed, see $dir/lock/lock.log"
    locked1=$(result "$dir/lock/lock.log" locked1)
    locked2=$(result "$dir/lock/lock.log" locked2)
    released=$(result "$dir/lock/lock.log" released)
    awk -v a="$locked1" -v b="$locked2" -v r="$released" 'BEGIN { exit !(a > r && b > r) }' \
        || fail "a DLL did not lock from reset within $reset_limit s, see $dir/lock/lock.log"
    start1=$(result "$dir/lock/lock.log" vctrl1)
    start2=$(result "$dir/lock/lock.log" vctrl2)
}

# Converter and both DLLs at rest, the DLL control voltages as given. Pumps and bias start from their
# operating point with the control voltages held, so that no inner node of theirs has to settle.
start_state() {
    local which cells volt folder=$3
    mkdir -p "$folder"
    simulate "$folder" pumps 1 hold1="$1" hold2="$2"
    echo ".ic v(vdd)={vdd} v(dco_mid)={vdd} v(rst_mid)={vdd} v(ref_mid)={vdd} v(fb_mid)={vdd}"
    awk '$2 == "=" && $1 !~ /#|^v\(|^i\(/ && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ {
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
    echo ".ic v(xdiv4.out_d)={vdd} v(xdiv4.first_a)={vdd} v(xdiv4.first_b)={vdd} v(xdiv4.second_a)={vdd} v(xdiv4.second_b)={vdd}"
    echo ".ic v(xdiv6.out_d)={vdd} v(xdiv6.first_a)={vdd} v(xdiv6.first_b)={vdd} v(xdiv6.secondb)={vdd}"
    echo ".ic v(xdiv6.secondb_b)={vdd} v(xdiv6.half_a)={vdd} v(xdiv6.half_b)={vdd}"
    rest_state "$(seq -f 'xtdc.xs%g' 1 13) $(seq -f 'xtdc.xf%g' 1 13)" "$(seq -f 'xtdc.xa%g' 1 12)"
}

# warm-up rows, then rows first..last of the list, each its own reference cycle with fb dt behind ref
rows_file() {
    local first=$1 last=$2
    awk -v start="$first_edge" -v period="$ref_period" -v first="$first" -v last="$last" -v list="$dt_list" \
        -v warm="$warm_rows" -v warm_dt="$warm_dt" 'BEGIN {
        split(list, dt, " ")
        for (source = 0; source < 2; source++) {
            line = "0 0"
            for (i = 1 - warm; i <= last - first + 1; i++) {
                t = start + (i + warm - 1) * period + source * (i < 1 ? warm_dt : dt[first + i - 1])
                line = line sprintf(" %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", t, t + 20e-12, t + period / 2, t + period / 2 + 20e-12)
            }
            printf "v%s %s_source 0 pwl(%s)\n", source ? "fb" : "ref", source ? "fb" : "ref", line
        }
    }'
}

# The short run shows how far the start moves the control voltages, and the converter run then begins
# that much lower, so that both DLLs start from the estimate.
converter_run() {
    local folder=$1 first=$2 last=$3 stop total probe_stop kick1 kick2
    mkdir -p "$folder"
    total=$((warm_rows + last - first + 1))
    stop=$(calc "$first_edge + ($total - 1) * $ref_period + $read_delay + 0.05e-9")
    probe_stop=$(calc "0.1e-9 + 3 * $t_dco + 0.6 * $period2")
    rows_file "$first" "$last" > "$folder/rows.spice"
    start_state "$start1" "$start2" "$folder/pumps" > "$folder/start.spice"
    simulate "$folder" converter "$probe_stop" probe=1 probe_stop=$probe_stop limit=$stop rows=$total \
        warm_rows=$warm_rows first_edge=$first_edge ref_period=$ref_period read_delay=$read_delay
    mv "$folder/converter.log" "$folder/probe.log"
    kick1=$(result "$folder/probe.log" kick1)
    kick2=$(result "$folder/probe.log" kick2)
    begin1=$(calc "2 * $start1 - $kick1")
    begin2=$(calc "2 * $start2 - $kick2")
    start_state "$begin1" "$begin2" "$folder/pumps" > "$folder/start.spice"
    simulate "$folder" converter "$stop" probe=0 probe_stop=$probe_stop limit=$stop rows=$total \
        warm_rows=$warm_rows first_edge=$first_edge ref_period=$ref_period read_delay=$read_delay
    ! grep -q "Error: measure\|failed!" "$folder/converter.log" || fail "a measurement failed, see $folder/converter.log"
}

# CPU seconds of every ngspice run under the run folder, stopped-short runs included
cpu_seconds() {
    find "$dir" -name '*.log' -exec awk '$1 == "cpu_seconds" { sum += $2 } END { printf "%.0f\n", sum }' {} + \
        | awk '{ sum += $1 } END { printf "%.0f", sum }'
}

mkdir -p "$dir"
cd "$dir"

# start of the DLLs
replica_table
if (( from_reset )); then
    lock_run
    echo "lock1_ns = $(calc "($locked1 - $released) * 1e9")"
    echo "lock2_ns = $(calc "($locked2 - $released) * 1e9")"
    how="from the control voltages that the DLLs locked from reset in this run settled at"
else
    near_lock
    how="from the control voltages at which one delay cell, loaded as in the line, meets its share of the period"
fi

# converter, in two halves side by side for the sweep
if (( rows > 2 )); then
    half_rows=$(((rows + 1) / 2))
    converter_run "$dir/converter1" 1 "$half_rows" &
    first=$!
    converter_run "$dir/converter2" $((half_rows + 1)) "$rows" &
    second=$!
    status=0
    wait "$first" || status=1
    wait "$second" || status=1
    [ "$status" -eq 0 ] || fail "a converter run failed"
    logs=("$dir/converter1/converter.log" "$dir/converter2/converter.log")
    begin1=$(awk '$1 == ".ic" && $2 ~ /^v\(xdll1.vctrl\)/ { sub(/.*=/, "", $2); print $2 }' "$dir/converter1/start.spice")
    begin2=$(awk '$1 == ".ic" && $2 ~ /^v\(xdll2.vctrl\)/ { sub(/.*=/, "", $2); print $2 }' "$dir/converter1/start.spice")
else
    converter_run "$dir/converter" 1 "$rows"
    logs=("$dir/converter/converter.log")
fi
if (( from_reset )); then
    echo "note: this run (N = $ratio, wire scale $wire_scale) locked both DLLs from reset; the converter run then started them near lock at $begin1 V and $begin2 V, below $start1 V and $start2 V by the kick of its start, $how"
else
    echo "note: this run started both DLLs near lock at $begin1 V and $begin2 V, below $start1 V and $start2 V by the kick of its start, $how; the run at N = 15 with single wire loads locks them from reset"
fi

# Static errors over the reference cycles after the first, so that the pull of every conversion is in the
# mean. The DLLs count as settled when the mean control voltage of the last whole reference cycle is
# within 0.1 mV (about 0.6 ps of line delay) of the one before.
for which in 1 2; do
    during=$(awk -v w="$which" -v from="$(calc "$first_edge + $ref_period")" -v to="$(calc "$first_edge + $warm_rows * $ref_period + $ref_period")" \
        '$1 == "cycle" && $2 == w && $3 >= from && $3 < to { sum += $4; n++ } END { if (n < 2) exit 1; printf "%.3f", sum / n }' "${logs[0]}") \
        || fail "too few dll$which cycles in ${logs[0]}"
    read -r previous last < <(awk -v column=$((which + 2)) '$1 == "window" { previous = last; last = $column; n++ }
        END { if (n < 2) exit 1; printf "%.6f %.6f\n", previous, last }' "${logs[0]}") || fail "no control voltage windows in ${logs[0]}"
    echo "delta${which}_ps = $during"
    echo "note: dll$which mean control voltage $previous V, then $last V over the next reference cycle"
    awk -v a="$previous" -v b="$last" 'BEGIN { exit !((a - b) ^ 2 < 1e-8) }' \
        || fail "dll$which not settled: mean control voltage $previous V, then $last V"
done

# captured words, one row a reference cycle
table=$dir/tdc_n$ratio.txt
{
    printf 'dt'
    for k in $(seq 0 11); do printf ' code%d' "$k"; done
    printf '\n'
    for log in "${logs[@]}"; do awk '$1 == "row" { $1 = $2 = ""; sub(/^ +/, ""); print }' "$log"; done \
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
        if (NR > 2 && count < last) falling++
        last = count
        printf "note: captured word at dt %.2f ps has count %d%s\n", $1 * 1e12, count, clean ? "" : ", not a thermometer code"
    }
    END {
        printf "word_errors = %d\n", bubbles + falling
        printf "unsettled_bits = %d\n", unsettled + 0
    }' "$table"

if [ "$mode" = sweep ]; then
    "$measure" tdc --vdd "$vdd" "$table" || fail "measure tdc failed on $table"
else
    # step from the tap edges of the first row read, where stage k decides at the slow tap time less the fast one
    taps=$dir/taps_n$ratio.txt
    {
        echo "stage slow fast"
        awk -v row="$warm_rows" '$1 == "tap" && $2 == row { print $3, $4, $5 }' "${logs[0]}"
    } > "$taps"
    "$measure" vernier "$taps" || fail "measure vernier failed on $taps"
    echo "note: step_ps from the tap edges of the converter with both DLLs in their loops; make tdc-sweep ramps dt across all codes"
fi
echo "note: CPU seconds of every ngspice run of this bench, $(cpu_seconds)"
