#!/usr/bin/env bash
# usage: benches/dither/dither.sh [levels] [window] [tap], after eval "$(benches/env.sh CORNER DIR)"
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$root/benches/dither/dither.cir
replica_deck=$root/benches/dither/replica.cir
window_deck=$root/benches/dither/window.cir
tap_deck=$root/benches/dither/tap.cir
dir=${SIGNOFF_DIR:?dither.sh: SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?dither.sh: SIGNOFF_VDD is not set}
targets="170 197.5 225"
middle=197.5
tolerance=0.5
window_offsets="-1000 -500 -250 -150 -100 -50 0 50 100 150 200 300"
clean=0.02
step=0.5e-12

fail() {
    echo "dither.sh: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.9g\", $1 }"
}

# figure a run printed as name = number
result() {
    local value
    value=$(awk -v key="$2" '$1 == key && $2 == "=" { value = $3 } END { print value }' "$dir/$1/run.log")
    [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "$1: no figure $2 in $dir/$1/run.log"
    echo "$value"
}

# includes for a deck, which reads setup.spice from the folder it runs in
setup() {
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    grep -qi '^\.subckt dither ' "$SIGNOFF_NETLIST" || echo ".include \"$root/spice/dither.sp\""
}

# vbp against vctrl from a DC sweep of the pump replica, the start point of every bias line
replica() {
    mkdir -p "$dir/replica"
    setup > "$dir/replica/setup.spice"
    (cd "$dir/replica" && /usr/bin/time -f "%U %S" -o time.txt ngspice -b "$replica_deck" > run.log 2>&1) ||
        fail "replica: ngspice failed, see $dir/replica/run.log"
    cpu_total=$(calc "$cpu_total + $(awk 'END { print $1 + $2 }' "$dir/replica/time.txt")")
    [ "$(awk '$1 == "points" && $2 == "=" { print $3 }' "$dir/replica/run.log")" -gt 100 ] 2>/dev/null ||
        fail "replica: sweep stopped short, see $dir/replica/run.log"
}

vbp_at() {
    awk -v want="$1" 'NR > 1 {
        if (NR > 2 && $1 >= want) { printf "%.5f", last + ($2 - last) * (want - x) / ($1 - x); found = 1; exit }
        x = $1; last = $2
    } END { if (!found) exit 1 }' "$dir/replica/replica.txt" || fail "vctrl $1 outside the replica table"
}

# one deck in a folder of its own, with its .param lines
# A run that stops short is repeated once at half the step.
simulate() {
    local name=$1 deck=$2 vctrl=$3 try this_step=$step reached stop vbp
    shift 3
    mkdir -p "$dir/$name"
    vbp=$(vbp_at "$vctrl")
    for try in 1 2; do
        {
            setup
            echo ".param vctrl=$vctrl vbp_start=$vbp step=$this_step"
            for pair in "$@"; do
                echo ".param $pair"
            done
        } > "$dir/$name/setup.spice"
        (cd "$dir/$name" && /usr/bin/time -f "%U %S" -o time.txt ngspice -b "$deck" > run.log 2>&1) ||
            fail "$name: ngspice failed, see $dir/$name/run.log"
        echo "cpu_seconds = $(awk 'END { printf "%.1f", $1 + $2 }' "$dir/$name/time.txt")" >> "$dir/$name/run.log"
        cpu_total=$(calc "$cpu_total + $(result "$name" cpu_seconds)")
        stop=$(awk '$1 == "stop" && $2 == "=" { print $3 }' "$dir/$name/run.log")
        reached=$(awk '$1 == "stop_time" && $2 == "=" { print $3 }' "$dir/$name/run.log")
        if [ -n "$reached" ] && [ -n "$stop" ] && awk -v t="$reached" -v s="$stop" 'BEGIN { exit !(t >= s * (1 - 1e-6)) }'; then
            break
        fi
        [ $try = 1 ] || fail "$name: stopped short twice, see $dir/$name/run.log"
        mv "$dir/$name/run.log" "$dir/$name/first.log"
        this_step=$(calc "$this_step / 2")
    done
    if grep -qE 'Error|meas.*failed' "$dir/$name/run.log"; then
        [ -z "${lenient:-}" ] || return 2
        fail "$name: a measurement failed, see $dir/$name/run.log"
    fi
}

# one bias point of the level search
# The deck's period and tail hold two cells of up to about 340 ps. A point whose second edge
# runs past the stop is repeated once with both stretched by the cell delay of its first edge,
# because the start points give cells of some 480 ps at ss and -20 C.
run() {
    local name=$1 vctrl=$2 status=0 cell
    lenient=1 simulate "$name" "$deck" "$vctrl" period=2e-9 tail=0.7e-9 || status=$?
    if [ $status = 2 ]; then
        cell=$(result "$name" cell0_1)
        mv "$dir/$name/run.log" "$dir/$name/short.log"
        simulate "$name" "$deck" "$vctrl" period="$(calc "($cell * 5 > 2e-9 ? $cell * 5 : 2e-9)")" \
            tail="$(calc "($cell * 3 > 0.7e-9 ? $cell * 3 : 0.7e-9)")"
    fi
    echo "$name $vctrl $(calc "($(result "$name" cell0_2) + $(result "$name" cell1_2) + $(result "$name" cell2_2) + $(result "$name" cell3_2)) / 4 * 1e12")" >> "$dir/points.txt"
}

# vctrl for a cell delay, by the secant on the log of the delay through the two nearest points
search() {
    local target=$1 count name vctrl cell
    for count in 1 2 3 4 5 6; do
        read -r name cell < <(awk -v t="$target" '{ d = $3 - t; if (d < 0) d = -d; if (best == "" || d < best) { best = d; line = $1 " " $3 } } END { print line }' "$dir/points.txt")
        if awk -v c="$cell" -v t="$target" -v tol=$tolerance 'BEGIN { exit !(c - t <= tol && t - c <= tol) }'; then
            chosen+=("$name")
            return 0
        fi
        vctrl=$(sort -k3,3g "$dir/points.txt" | awk -v t="$target" '
            { v[NR] = $2; c[NR] = log($3) }
            END {
                for (i = 1; i < NR && exp(c[i + 1]) < t; i++) ;
                if (i == NR) i = NR - 1
                x = v[i] + (log(t) - c[i]) * (v[i + 1] - v[i]) / (c[i + 1] - c[i])
                if (x > v[i] + 0.03 && x > v[i + 1] + 0.03) x = (v[i] > v[i + 1] ? v[i] : v[i + 1]) + 0.03
                if (x < v[i] - 0.03 && x < v[i + 1] - 0.03) x = (v[i] < v[i + 1] ? v[i] : v[i + 1]) - 0.03
                printf "%.5f", x
            }')
        run "point$((++points))" "$vctrl"
    done
    fail "no bias within $tolerance ps of a $target ps cell delay"
}

# figures of one point, second edge, where block k holds code 3 - k after holding code k
figures() {
    awk -v vctrl="$2" '
        $2 == "=" { value[$1] = $3 * 1e12 }
        END {
            for (k = 0; k < 4; k++)
                if (!(("delay" k "_1") in value) || !(("delay" k "_2") in value) || !(("cell" k "_2") in value)) {
                    print "dither.sh: figures missing in the run of block " k > "/dev/stderr"
                    exit 1
                }
            cell = (value["cell0_2"] + value["cell1_2"] + value["cell2_2"] + value["cell3_2"]) / 4
            unit = cell / 64
            lsb = cell / 16
            for (k = 0; k < 4; k++) {
                level[k] = value["delay" (3 - k) "_2"] - value["delay3_2"]
                earlier[k] = value["delay" k "_1"] - value["delay0_1"]
            }
            line = sprintf("vctrl = %s cell1_ps = %.2f latency_ps = %.2f", vctrl, cell, value["delay3_2"])
            for (k = 1; k < 4; k++)
                line = line sprintf(" level%d_ps = %.3f level%d_units = %.4f", k, level[k], k, level[k] / unit)
            for (k = 1; k < 4; k++) {
                error = (level[k] - k * unit) / lsb * 100
                if (error < 0) error = -error
                if (error > worst_level) worst_level = error
                error = (level[k] - level[k - 1] - unit) / lsb * 100
                if (error < 0) error = -error
                if (error > worst_spacing) worst_spacing = error
                error = level[k] - earlier[k]
                if (error < 0) error = -error
                if (error > history) history = error
            }
            line = line sprintf(" level_error_pct = %.3f spacing_error_pct = %.3f history_ps = %.4f", worst_level, worst_spacing, history)
            line = line sprintf(" out_edge_ps = %.2f tap_edge_ps = %.2f", value["out_edge_2"], value["tap_edge_2"])
            print line
        }' "$dir/$1/run.log"
}

# code changed from one level to another at each offset from the rising edge, four blocks a run
# A change is clean when the level lands within $clean of a quarter step of the new or the old one.
window() {
    local vctrl=$1 from=$2 to=$3 name offsets count=0 k first table=$dir/window$2$3.txt
    local -a list=($window_offsets)
    : > "$table"
    for ((first = 0; first < ${#list[@]}; first += 4)); do
        name="window${from}${to}_$((++count))"
        offsets=()
        for k in 0 1 2 3; do
            offsets+=("shift$k=${list[first + k]:-${list[first]}}e-12")
        done
        simulate "$name" "$window_deck" "$vctrl" "${offsets[@]}" \
            "code_from0=$((from % 2)) code_from1=$((from / 2)) code_to0=$((to % 2)) code_to1=$((to / 2))"
        awk -v from=$from -v to=$to -v clean=$clean '
            $2 == "=" { value[$1] = $3 * 1e12 }
            END {
                for (k = 0; k < 4; k++) {
                    unit = value["cell" k] / 64
                    seen = (value["after" k] - value["before" k]) / unit
                    state = "mixed"
                    if (seen - (to - from) <= clean && (to - from) - seen <= clean) state = "new"
                    if (seen <= clean && -seen <= clean) state = "old"
                    printf "change %d to %d offset_ps = %.1f level_change_units = %.4f state %s\n", from, to, value["offset" k], seen, state
                }
            }' "$dir/$name/run.log" >> "$table"
    done
    sort -t= -k2,2g "$table" | uniq
}

# window edges from the change table: latest offset up to which every change gives the new level,
# and earliest from which every change gives the old one
window_edges() {
    awk '{ for (i = 1; i < NF; i++) if ($(i + 1) == "=") value[$i] = $(i + 2)
           n++; offset[n] = value["offset_ps"]; state[n] = $NF }
         END {
             for (i = 1; i <= n && state[i] == "new"; i++) early = offset[i]
             for (i = n; i >= 1 && state[i] == "old"; i--) late = offset[i]
             if (early == "" || late == "") { print "dither.sh: window not bounded by the offsets run" > "/dev/stderr"; exit 1 }
             printf "window_ps = %.1f to %.1f\n", early, late
         }'
}

# levels at the first slow tap, the block and the chain on one bias, codes 3 0 1 2 3 0 on six edges
tap() {
    local vctrl=$1
    simulate tap "$tap_deck" "$vctrl"
    awk -v vctrl="$vctrl" '
        $2 == "=" { value[$1] = $3 * 1e12 }
        END {
            for (edge = 2; edge <= 6; edge++)
                if (value["tap" edge] <= 0 || value["block" edge] <= 0 || value["cell" edge] <= 0) {
                    print "dither.sh: tap run has no figure for edge " edge > "/dev/stderr"
                    exit 1
                }
            for (edge = 2; edge <= 6; edge++) cell += value["cell" edge] / 5
            unit = cell / 64
            tap0 = (value["tap2"] + value["tap6"]) / 2
            block0 = (value["block2"] + value["block6"]) / 2
            line = sprintf("vctrl = %s cell1_ps = %.2f latency_ps = %.2f tap_latency_ps = %.2f", vctrl, cell, block0, tap0)
            for (k = 1; k < 4; k++)
                line = line sprintf(" tap_level%d_units = %.4f block_level%d_units = %.4f", \
                    k, (value["tap" (k + 2)] - tap0) / unit, k, (value["block" (k + 2)] - block0) / unit)
            line = line sprintf(" code0_repeat_ps = %.4f", value["tap6"] - value["tap2"])
            print line
        }' "$dir/tap/run.log"
}

# vctrl of the middle target, or DITHER_VCTRL when set
middle_vctrl() {
    local name
    [ -z "${vctrl_middle:-}" ] || return 0
    if [ ${#chosen[@]} = 0 ]; then
        [ -f "$dir/points.txt" ] || {
            run "point$((++points))" "$(calc "0.48 * $vdd")"
            run "point$((++points))" "$(calc "0.52 * $vdd")"
        }
        search "$middle"
        name=${chosen[0]}
    else
        name=${chosen[1]}
    fi
    vctrl_middle=$(awk -v n="$name" '$1 == n { print $2 }' "$dir/points.txt")
}

parts=${*:-levels}
for part in $parts; do
    case $part in levels|window|tap) ;; *) fail "unknown part '$part'" ;; esac
done
mkdir -p "$dir"
rm -rf "$dir"/point* "$dir/points.txt" "$dir/replica" "$dir"/window* "$dir"/tap*
cpu_total=0
points=0
chosen=()
vctrl_middle=${DITHER_VCTRL:-}
replica

if [[ " $parts " == *" levels "* ]]; then
    # two starting points, then each target
    run "point$((++points))" "$(calc "0.48 * $vdd")"
    run "point$((++points))" "$(calc "0.52 * $vdd")"
    for target in $targets; do
        search "$target"
    done

    for name in "${chosen[@]}"; do
        figures "$name" "$(awk -v n="$name" '$1 == n { print $2 }' "$dir/points.txt")"
    done > "$dir/figures.txt"
    cat "$dir/figures.txt"
    echo "note: $points runs at corner ${SIGNOFF_CORNER:-unnamed}, level and cell delays from the schematic, second edge after a code change"
    awk '{ for (i = 1; i < NF; i++) if ($(i + 1) == "=") value[$i] = $(i + 2)
           for (k = 1; k < 4; k++) { e = value["level" k "_units"] / k - 1; if (e < 0) e = -e; if (e > units) units = e }
           if (value["spacing_error_pct"] > spacing) spacing = value["spacing_error_pct"]
           if (value["level_error_pct"] > level) level = value["level_error_pct"]
           if (value["history_ps"] > history) history = value["history_ps"]
           if (value["out_edge_ps"] > edge) edge = value["out_edge_ps"] }
         END { printf "worst_units_error_pct = %.3f\nworst_level_error_pct = %.3f\nworst_spacing_error_pct = %.3f\nworst_history_ps = %.4f\nworst_out_edge_ps = %.2f\n", units * 100, level, spacing, history, edge }' "$dir/figures.txt"
fi

if [[ " $parts " == *" window "* ]]; then
    middle_vctrl
    window "$vctrl_middle" 0 3 > "$dir/window.txt"
    window "$vctrl_middle" 3 0 >> "$dir/window.txt"
    cat "$dir/window.txt"
    echo "note: window runs at corner ${SIGNOFF_CORNER:-unnamed}, vctrl $vctrl_middle, offset of the dither0 pin crossing from the block input crossing, both bits changing"
    grep "change 0 to 3" "$dir/window.txt" | window_edges | sed 's/^window_ps/window_0_to_3_ps/'
    grep "change 3 to 0" "$dir/window.txt" | window_edges | sed 's/^window_ps/window_3_to_0_ps/'
fi

if [[ " $parts " == *" tap "* ]]; then
    middle_vctrl
    tap "$vctrl_middle" > "$dir/tap.txt"
    cat "$dir/tap.txt"
    echo "note: tap run at corner ${SIGNOFF_CORNER:-unnamed}, block and four slow cells with arbiters on one bias, levels against code 0 on edges 2 and 6"
fi
echo "cpu_seconds = $cpu_total"
