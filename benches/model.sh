#!/usr/bin/env bash
# standalone: eval "$(benches/env.sh tt build/work/modelbench/tt)"; benches/model.sh
set -euo pipefail

# Sign-off starts every run at once (signoff run -j 48), and this bench yields the cores to the
# lock bench, whose settling runs are the longest chain of the run.
renice -n 10 -p $$ > /dev/null || echo "note: the bench runs at its normal priority, because renice failed"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
decks=$root/benches/model
model=$root/build/bin/txpll_model
measure=$root/build/bin/measure
dir=${SIGNOFF_DIR:?model.sh: SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?model.sh: SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:-corner}
cap_scale=${SIGNOFF_CAP_SCALE:-1}
wire_scale=${SIGNOFF_WIRE_SCALE:-1}
temp=${SIGNOFF_TEMP:?model.sh: SIGNOFF_TEMP is not set}
half=$(awk -v v="$vdd" 'BEGIN { printf "%.6g", v / 2 }')
jobs=2

fail() {
    echo "model.sh: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.9g\", $1 }"
}

number() {
    [[ $1 =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]]
}

# figure a run printed as name = number
result() {
    local log=$1 key=$2 value
    value=$(awk -v key="$key" '$1 == key && $2 == "=" { value = $3 } END { print value }' "$log")
    number "$value" || fail "no figure $key in $log"
    echo "$value"
}

# run folder with params.spice: netlists, parents and the values that the deck reads
setup() {
    local folder=$1 parents=$2 pair parent
    shift 2
    mkdir -p "$folder"
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        for parent in $parents; do
            echo ".include \"$root/spice/$parent.sp\""
        done
        for pair in "half=$half" "$@"; do
            echo ".param $pair"
            echo ".csparam $pair"
        done
    } > "$folder/params.spice"
}

# step cut to 0.7 and a charge tolerance of 1e-17, which lets the step control see the small nodes of
# the kit cells
finer() {
    local folder=$1
    {
        awk '$1 == ".param" || $1 == ".csparam" { if ($2 ~ /^step=/) $2 = "step=" substr($2, 6) * 0.7 } { print }' \
            "$folder/params.spice"
        echo ".options chgtol=1e-17"
    } > "$folder/params.retry"
    mv "$folder/params.retry" "$folder/params.spice"
}

# One deck in its folder, which must reach its stop time. A rejected Newton step is fatal with the
# OSDI models and where it strikes depends on the step sequence, so a run that stops short is
# repeated once at the finer step.
simulate() {
    local folder=$1 deck=$2 stop=$3 reached cpu try
    for try in 1 2; do
        (cd "$folder" && /usr/bin/time -f "%U %S" -o run.time ngspice -b "$decks/$deck.cir" > run.log 2>&1) || true
        cpu=$(awk 'END { printf "%.1f", $1 + $2 }' "$folder/run.time")
        echo "cpu_seconds = $cpu" >> "$folder/run.log"
        reached=$(awk '$1 == "stop_time" && $2 == "=" { print $3 }' "$folder/run.log")
        if [ -n "$reached" ] && awk -v r="$reached" -v s="$stop" 'BEGIN { exit !(r >= s * (1 - 1e-5)) }'; then
            return 0
        fi
        (( try == 2 )) && break
        mv "$folder/run.log" "$folder/short.log"
        echo "model.sh: $deck in $folder stopped short, repeated with a finer step" >&2
        finer "$folder"
    done
    fail "$deck in $folder stopped short twice, see $folder/run.log"
}

# CPU seconds of the logs given
cpu_of() {
    cat "$@" /dev/null | awk '$1 == "cpu_seconds" && $2 == "=" { sum += $3 } END { printf "%.1f", sum }'
}

# commands run $jobs at a time, each a quoted function call
parallel() {
    local -a pids=()
    local job status=0 pid
    for job in "$@"; do
        eval "$job" &
        pids+=($!)
        if (( ${#pids[@]} == jobs )); then
            for pid in "${pids[@]}"; do wait "$pid" || status=1; done
            pids=()
        fi
    done
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    return $status
}

# one oscillator point, from a guess of its frequency that must not lie above it
dco_point() {
    local name=$1 band=$2 fine=$3 guess=$4 divider=${5:-0} period step settle stop
    period=$(calc "1 / $guess")
    step=$(calc "($period / 50 < 2.5e-12) ? $period / 50 : 2.5e-12")
    settle=$(calc "(2 * $period > 0.4e-9) ? 2 * $period : 0.4e-9")
    stop=$(calc "$settle + 9 * $period")
    (( divider )) && stop=$(calc "($stop > 0.5e-9 + 19 * $period) ? $stop : 0.5e-9 + 19 * $period")
    setup "$dir/dco/$name" "" band="$band" fine="$fine" step="$step" stop="$stop" settle="$settle" \
        cycles=6 release=0.5e-9
    simulate "$dir/dco/$name" "$( (( divider )) && echo divider || echo dco)" "$stop"
    result "$dir/dco/$name/run.log" frequency > /dev/null
}

frequency() {
    result "$dir/dco/$1/run.log" frequency
}

# band whose fine midpoint should lie at 4 GHz if the period grew linearly with the switched
# capacitance, one band being about 70 fine codes
band_guess() {
    awk -v low="$1" -v high="$2" 'BEGIN {
        u_max = 63 * 70 + 127
        u = (1 / 4e9 - 1 / high) / (1 / low - 1 / high) * u_max
        band = int(63 - (u - 63) / 70 + 0.5)
        if (band < 1) band = 1
        if (band > 62) band = 62
        print band
    }'
}

# a frequency safely below the point's own, with the period taken as linear in the switched capacitance
guess() {
    awk -v low="$f_min" -v high="$f_max" -v band="$1" -v fine="$2" 'BEGIN {
        u = (63 - band) * 70 + 127 - fine
        printf "%.6g\n", 0.75 / (1 / high + (1 / low - 1 / high) * u / (63 * 70 + 127))
    }'
}

dco_law() {
    local band next low high middle count=0 check points=()
    dco_point b63f127 63 127 2.5e9
    f_max=$(frequency b63f127)
    dco_point b0f0 0 0 "$(calc "$f_max / 4.5")"
    f_min=$(frequency b0f0)
    awk -v a="$f_min" -v b="$f_max" 'BEGIN { exit !(a < 4e9 && b > 4e9) }' \
        || fail "the DCO range $f_min to $f_max Hz does not hold 4 GHz"

    # band nearest 4 GHz at fine 64, by a secant in period from a first guess, with its neighbours
    # for the band step
    band=$(band_guess "$f_min" "$f_max")
    dco_point b${band}f64 "$band" 64 "$(guess "$band" 64)"
    next=$(awk -v f="$(frequency b${band}f64)" -v b="$band" -v low="$f_min" -v high="$f_max" 'BEGIN {
        per_band = 70 * (1 / low - 1 / high) / (63 * 70 + 127)
        b = int(b + (1 / f - 1 / 4e9) / per_band + 100.5) - 100
        print (b < 1) ? 1 : (b > 62) ? 62 : b }')
    if (( next != band )); then
        dco_point b${next}f64 "$next" 64 "$(guess "$next" 64)"
        band=$(awk -v a="$band" -v b="$next" -v fa="$(frequency b${band}f64)" -v fb="$(frequency b${next}f64)" 'BEGIN {
            x = int(a + (b - a) * (1 / fa - 1 / 4e9) / (1 / fa - 1 / fb) + 100.5) - 100
            print (x < 1) ? 1 : (x > 62) ? 62 : x }')
    fi
    while :; do
        count=$((count + 1))
        (( count <= 4 )) || fail "no band found whose fine midpoint lies nearest 4 GHz"
        for b in $((band - 1)) $band $((band + 1)); do
            [ -f "$dir/dco/b${b}f64/run.log" ] || dco_point b${b}f64 "$b" 64 "$(guess "$b" 64)"
        done
        low=$(frequency b$((band - 1))f64)
        high=$(frequency b$((band + 1))f64)
        middle=$(frequency b${band}f64)
        if awk -v m="$middle" -v h="$high" 'BEGIN { exit !((h - 4e9) ^ 2 < (m - 4e9) ^ 2) }' && (( band < 62 )); then
            band=$((band + 1))
        elif awk -v m="$middle" -v l="$low" 'BEGIN { exit !((l - 4e9) ^ 2 < (m - 4e9) ^ 2) }' && (( band > 1 )); then
            band=$((band - 1))
        else
            break
        fi
    done
    band_4ghz=$band
    f_4ghz=$middle
    band_step=$(calc "($high - $low) / 2")
    dco_point divider "$band" 64 "$(guess "$band" 64)" 1
    div_delay=$(result "$dir/dco/divider/run.log" fb_delay)

    # fine step across the band, then the check points held back from the fit
    checks="$((band > 12 ? band - 12 : 0)),100 $((band < 57 ? band + 6 : 63)),20 $((band / 2)),64 $(((band + 63) / 2)),40"
    points=("dco_point b${band}f0 $band 0 $(guess $band 0)" "dco_point b${band}f127 $band 127 $(guess $band 127)")
    for check in $checks; do
        points+=("dco_point check_${check/,/_} ${check/,/ } $(guess ${check/,/ })")
    done
    parallel "${points[@]}"
    fine_step=$(calc "($(frequency b${band}f127) - $(frequency b${band}f0)) / 127")
}

# dll biases

replica() {
    awk -v want="$1" -v column="$(($2 + 1))" 'NR > 1 {
        if (NR > 2 && $1 >= want) { printf "%.5f", last + ($column - last) * (want - x) / ($1 - x); found = 1; exit }
        x = $1; last = $column
    } END { if (!found) exit 1 }' "$dir/bias/bias.txt" || fail "control voltage $1 outside the bias table"
}

# The pump current comes from a ramp rather than a dc sweep, whose operating point with dn high
# fails at the fast corner.
bias_table() {
    setup "$dir/bias" "" vdd="$vdd" low="$(calc "0.15 * $vdd")"
    simulate "$dir/bias" bias 1
    [ "$(wc -l < "$dir/bias/bias.txt")" -gt 100 ] || fail "no bias table in $dir/bias"
    setup "$dir/pump" "" low="$(calc "0.15 * $vdd")" ramp=500e-9 stop=502e-9
    simulate "$dir/pump" pump 502e-9
    [ "$(wc -l < "$dir/pump/pump.txt")" -gt 500 ] || fail "no pump table in $dir/pump"
}

# held biases of both lines, vbp from the replica table
bias_pairs() {
    local which k volt lists=("$1" "$2")
    for which in 1 2; do
        k=0
        for volt in ${lists[which - 1]}; do
            echo "vn${which}_$k=$volt vp${which}_$k=$(replica "$volt" "$which")"
            k=$((k + 1))
        done
    done
}

# one loaded cell of each line against six control voltages for each, for a first estimate
stage_run() {
    setup "$dir/stage" "" $(bias_pairs "$1" "$2") step=3e-12 stop=2e-9
    simulate "$dir/stage" stage 2e-9
}

# Both dll blocks against six control voltages each, timed at the inputs of their own detectors. The
# run lasts long enough for dll2's line at the slow end of its table at N = 15.
lines_run() {
    local stop
    stop=$(calc "0.4e-9 + 1.4 * 6 / (15 * 250e6)")
    setup "$dir/lines" "dll1 dll2" $(bias_pairs "$1" "$2") step=3e-12 stop="$stop"

    # at ff the first try always stops at 1.11 ns
    if [ "$corner" = ff ]; then
        finer "$dir/lines"
    fi
    simulate "$dir/lines" lines "$stop"
}

# Control voltage where a delay meets its target, by interpolation in 1 / delay between the two table
# points around it, with the slope of the delay there. The delay of a record runs from field 4 to 5.
crossing() {
    local log=$1 kind=$2 which=$3 target=$4
    awk -v kind="$kind" -v which="$which" -v target="$target" '
        $1 == kind && $2 == which && $5 > $4 && $4 > 0 { volt[++n] = $3; rate[n] = 1 / ($5 - $4) }
        END {
            for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (volt[j] < volt[i]) {
                v = volt[i]; volt[i] = volt[j]; volt[j] = v; r = rate[i]; rate[i] = rate[j]; rate[j] = r
            }
            want = 1 / target
            for (i = 1; i < n; i++) if (rate[i] <= want && rate[i + 1] >= want) {
                slope = (1 / rate[i + 1] - 1 / rate[i]) / (volt[i + 1] - volt[i])
                printf "%.6f %.6f %.6f %.6g\n", volt[i] + (volt[i + 1] - volt[i]) * (want - rate[i]) / (rate[i + 1] - rate[i]), volt[i], volt[i + 1], slope
                exit
            }
            exit 1
        }' "$log"
}

# Lock voltages of both lines at each ratio. A single cell loaded as in its line places them roughly,
# and the blocks themselves then give the voltage at which the detector of each sees its tap edge one
# clock period after its reference edge (4 T_dco for dll1 on DCO/4, 6 T_dco for dll2 on DCO/6), so
# the clock buffer, the detector inputs and every load of the block take part.
dll_voltages() {
    local which ratio target low high estimate slope list cells
    bias_table
    stage_run "$(awk -v v="$vdd" 'BEGIN { for (i = 0; i < 6; i++) printf "%.5f ", (0.30 + 0.1 * i) * v }')" \
        "$(awk -v v="$vdd" 'BEGIN { for (i = 0; i < 6; i++) printf "%.5f ", (0.30 + 0.1 * i) * v }')"
    for which in 1 2; do
        low=""
        for ratio in 15 17; do
            target=$(calc "($which == 1 ? 0.8 : 0.75) / ($ratio * 250e6)")
            read -r estimate _ _ _ < <(crossing "$dir/stage/run.log" stage "$which" "$target") \
                || fail "no control voltage in $dir/stage gives dll$which a cell delay of $target s"
            if [ -z "$low" ]; then low=$estimate; else high=$estimate; fi
        done
        list=$(awk -v a="$low" -v b="$high" -v v="$vdd" 'BEGIN {
            a -= 0.02 * v; b += 0.02 * v
            for (i = 0; i < 6; i++) printf "%.5f ", a + (b - a) * i / 5 }')
        eval "list$which=\"$list\""
    done
    lines_run "$list1" "$list2"
    {
        for ratio in 15 16 17; do
            for which in 1 2; do
                cells=$((which == 1 ? 5 : 8))
                target=$(calc "($which == 1 ? 4 : 6) / ($ratio * 250e6)")
                read -r estimate _ _ slope < <(crossing "$dir/lines/run.log" line "$which" "$target") \
                    || fail "no control voltage in $dir/lines gives the detector of dll$which a delay of $target s"
                echo "vbn${which}_$ratio = $estimate"
                echo "vbp${which}_$ratio = $(replica "$estimate" "$which")"
                echo "slope${which}_$ratio = $(calc "$slope / $cells")"
            done
        done
    } > "$dir/lines/lock.txt"
}

lock_value() {
    result "$dir/lines/lock.txt" "$1"
}

# Step gain at one ratio from the tap edges, with stop behind start by 5.5 steps. The biases are held,
# and the idle pumps beside them start from an operating point of the pumps alone.
chains_run() {
    local ratio=$1 folder=$dir/chains$1 t_dco stop name pairs=()
    t_dco=$(calc "1 / ($ratio * 250e6)")
    for name in vbn1 vbp1 vbn2 vbp2; do
        pairs+=("$name=$(lock_value "${name}_$ratio")")
    done
    setup "$folder/pumps" "" hold1="$(lock_value "vbn1_$ratio")" hold2="$(lock_value "vbn2_$ratio")"
    (cd "$folder/pumps" && /usr/bin/time -f "%U %S" -o run.time ngspice -b "$root/benches/tdc/pumps.cir" > run.log 2>&1) || true
    echo "cpu_seconds = $(awk 'END { printf "%.1f", $1 + $2 }' "$folder/pumps/run.time")" >> "$folder/pumps/run.log"
    awk '$2 == "=" && $1 !~ /#|^v\(|^i\(|^stop_time$|^cpu_seconds$/ && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print ".ic v(" $1 ")=" $3 }' \
        "$folder/pumps/run.log" > "$folder/pumps.ic"
    grep -q 'v(xcp1.pgate)' "$folder/pumps.ic" && grep -q 'v(vbp2)' "$folder/pumps.ic" \
        || fail "no operating point of the pumps in $folder/pumps/run.log"
    # one conversion, the deck's second falls after the stop
    stop=$(calc "0.3e-9 + 13 * 0.8 * $t_dco")
    setup "$folder" "vdl_tdc" "${pairs[@]}" hold=1 period=1 lag1="$(calc "5.5 * $t_dco / 20")" lag2=0 edge=0.2e-9 \
        step=4e-12 stop="$stop"

    # at ff the first try stops near 0.5 ns at every ratio
    if [ "$corner" = ff ]; then
        finer "$folder"
    fi
    simulate "$folder" chains "$stop"
    {
        echo "stage slow fast"
        awk '$1 == "first" && $3 > 0 && $4 > 0 { print $2, $3, $4 }' "$folder/run.log"
    } > "$folder/taps.txt"
    [ "$(wc -l < "$folder/taps.txt")" -eq 13 ] || fail "tap edges missing in $folder/run.log"
    "$measure" vernier "$folder/taps.txt" > "$folder/vernier.txt" || fail "measure vernier failed on $folder/taps.txt"
}

# Both DLLs from reset on transistors at one ratio, by the tdc bench's lock mode in its own folder, at this
# corner and wire scale. A DLL whose flag did not rise, or is low at the end of the run, is written as
# never.
dll_lock_run() {
    local ratio=$1 folder=$dir/dll_lock$1 log which end nevers=0 missed
    SIGNOFF_RATIO=$ratio SIGNOFF_DIR=$folder "$root/benches/tdc.sh" lock > "$folder/tdc.out" 2> "$folder/tdc.err" \
        || fail "the DLL lock run at N = $ratio failed, see $folder/tdc.err"
    log=$folder/lock/lock.log
    missed=$(result "$folder/tdc.out" dll_flags_missed)
    for which in 1 2; do
        end=$(result "$log" "flag${which}_end")
        if grep -q "^lock${which}_ns = " "$folder/tdc.out" && awk -v v="$end" -v h="$half" 'BEGIN { exit !(v > h) }'; then
            echo "dll${which}_lock_s_$ratio = $(calc "$(result "$folder/tdc.out" "lock${which}_ns") * 1e-9")"
        else
            echo "dll${which}_lock_s_$ratio = never"
            nevers=$((nevers + 1))
        fi
    done > "$folder/lock.txt"
    (( nevers == missed )) || fail "$nevers DLLs without a lock time but $missed missed flags in $folder/tdc.out"
    echo "cpu_seconds = $(find "$folder" -name '*.log' -exec cat {} + | awk '$1 == "cpu_seconds" { sum += $NF } END { printf "%.1f", sum }')" \
        >> "$folder/lock.txt"
}

# lock runs that no branch has taken yet, one at a time, each claimed by its folder
dll_locks() {
    local ratio
    for ratio in 15 16 17; do
        mkdir "$dir/dll_lock$ratio" 2> /dev/null || continue
        dll_lock_run "$ratio"
    done
}

lock_time() {
    awk -v key="$1" '$1 == key && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' \
        "$dir/dll_lock$2/lock.txt" || fail "no $1 in $dir/dll_lock$2/lock.txt"
}

# value of one element of a leaf block in the netlist, such as "dll_cp Cloop", with its scale applied
element() {
    awk -v block="$1" -v name="$2" -v cap="$cap_scale" -v res="${SIGNOFF_RES_SCALE:-1}" '
        $1 == ".subckt" { inside = $2 == block }
        $1 == ".ends" { inside = 0 }
        inside && $1 == name {
            value = $4; gsub(/[{}]/, "", value); split(value, part, "*")
            number = part[1]; unit = substr(number, length(number)); number = substr(number, 1, length(number) - 1)
            scale = (unit == "p") ? 1e-12 : (unit == "f") ? 1e-15 : (unit == "k") ? 1e3 : (unit == "n") ? 1e-9 : 0
            if (scale == 0) exit 1
            number *= scale
            if (part[2] == "cap_scale") number *= cap
            if (part[2] == "res_scale") number *= res
            printf "%.6g\n", number; found = 1; exit
        }
        END { if (!found) exit 1 }' "$SIGNOFF_NETLIST" || fail "no element $2 of $1 in $SIGNOFF_NETLIST"
}

# capacitance that the pump charges, the loop capacitor and the vbn decoupling behind its 100 ohm
loop_capacitance() {
    local decoupling
    decoupling=$(element dll_cp Cbn 2> /dev/null) || decoupling=0
    calc "$(element dll_cp Cloop) + $decoupling"
}

# kicks

isf_run() {
    local name=$1 amplitude=$2
    setup "$dir/$name" "" band="$band_4ghz" fine=64 step="$isf_step" stop="$isf_stop"
    cp "$dir/kicks.spice" "$dir/$name/kicks.spice"
    sed -i "s/KICK/$amplitude/g" "$dir/$name/kicks.spice"
    simulate "$dir/$name" isf "$isf_stop"
    [ "$(wc -l < "$dir/$name/waves.txt")" -gt 1000 ] || fail "no waveforms in $dir/$name"
}

# Impulse sensitivity from 24 kicks of 2 fC on ring node 1, one every 3 cycles and 1/24 of a cycle
# later each time, against the same run with no charge. Each kick's shift is read 2 cycles after it.
isf() {
    local period line j t
    period=$(calc "1 / $f_4ghz")
    isf_step=$(calc "$period / 150")
    kick_charge=2e-15
    kicks=24
    isf_start=1e-9
    isf_spacing=$(calc "3 * $period + $period / $kicks")
    isf_stop=$(calc "$isf_start + ($kicks + 1) * $isf_spacing")
    line="ikick 0 xdco.ring1 pwl(0 0"
    for ((j = 0; j < kicks; j++)); do
        t=$(calc "$isf_start + $j * $isf_spacing")
        line+=" $(calc "$t") 0 $(calc "$t + 1e-12") KICK $(calc "$t + 2e-12") 0"
    done
    echo "$line)" > "$dir/kicks.spice"
    parallel "isf_run isf_kicked $(calc "$kick_charge / 1e-12")" "isf_run isf_quiet 0"

    # shift of each kick, with the ring node voltages at its time for the noise points
    awk -v half="$half" -v start="$isf_start" -v spacing="$isf_spacing" -v kicks="$kicks" -v period="$period" '
        FNR == 1 { file++; n = 0; next }
        {
            if (FNR > 2 && last < half && $2 >= half) edge[file, ++n] = t + (half - last) / ($2 - last) * ($1 - t)
            if (file == 2) { time[FNR] = $1; r1[FNR] = $3; r2[FNR] = $4; r3[FNR] = $5; rows = FNR }
            t = $1; last = $2
        }
        END {
            row = 2
            for (j = 0; j < kicks; j++) {
                tk = start + j * spacing
                before = 0; after = 0
                for (e = 1; edge[2, e] != ""; e++) {
                    if (edge[2, e] < tk) before = e
                    if (!after && edge[2, e] > tk + 2 * period) after = e
                }
                if (!before || !after || edge[1, after] == "") exit 1
                shift = (edge[1, after] - edge[2, after]) - (edge[1, before] - edge[2, before])
                while (row < rows && time[row + 1] <= tk) row++
                share = (tk - time[row]) / (time[row + 1] - time[row])
                printf "kick %d %.6g %.6g %.5f %.5f %.5f\n", j, tk - edge[2, before], shift,
                    r1[row] + share * (r1[row + 1] - r1[row]), r2[row] + share * (r2[row + 1] - r2[row]),
                    r3[row] + share * (r3[row + 1] - r3[row])
            }
            printf "floor %.6g\n", edge[1, 2] - edge[2, 2]
        }' "$dir/isf_kicked/waves.txt" "$dir/isf_quiet/waves.txt" > "$dir/isf.txt" \
        || fail "kicks without edges around them in $dir/isf_kicked"
}

# points file for the noise deck, ring node 1 moved by an offset
noise_points() {
    awk -v offset="$1" -v only="$2" '
        BEGIN { print "*ng_script" }
        $1 == "kick" && (only == "" || index(" " only " ", " " $2 " ")) {
            printf "alter vhold1 dc = %.5f\nalter vhold2 dc = %s\nalter vhold3 dc = %s\n", $5 + offset, $6, $7
            print "noise v(sense) vhold1 dec 1 1e4 1e9"
            print "setplot previous"
            print "let density = onoise_spectrum"
            printf "echo noise %d $&density\n", $2
            print "destroy all"
        }
        END { print "echo stop_time = 1" }' "$dir/isf.txt"
}

# kicks that no log given holds a density for
no_density() {
    awk -v kicks="$kicks" '$1 == "noise" && NF == 8 { found[$2] = 1 }
        END { for (j = 0; j < kicks; j++) if (!(j in found)) printf "%d ", j }' "$@"
}

# Device noise at the bias of every kick, then the white and flicker figures. The operating point
# search can end in NaN on the nodes between two devices that are both off, at ss and -20 C for
# instance, so a point that gives no density is repeated with gmin at 1e-9, which moved the densities
# of points that also solve without it by under 0.01 %. A point still missing is repeated with ring
# node 1 20 mV higher, off the switching point of the output buffer.
dco_noise() {
    local folder=$dir/noise_dco missing logs
    mkdir -p "$folder"
    setup "$folder" "" band="$band_4ghz" fine=64
    noise_points 0 "" > "$folder/points.ngs"
    simulate "$folder" noise_dco 1
    logs=("$folder/run.log")
    missing=$(no_density "${logs[@]}")
    if [ -n "$missing" ]; then
        echo "note: no noise density at kicks ${missing% }, repeated with gmin at 1e-9"
        setup "$folder/gmin" "" band="$band_4ghz" fine=64
        echo ".options gmin=1e-9" >> "$folder/gmin/params.spice"
        noise_points 0 "$missing" > "$folder/gmin/points.ngs"
        simulate "$folder/gmin" noise_dco 1
        logs+=("$folder/gmin/run.log")
        missing=$(no_density "${logs[@]}")
    fi
    if [ -n "$missing" ]; then
        echo "note: no noise density at kicks ${missing% }, repeated with ring node 1 raised by 20 mV"
        setup "$folder/retry" "" band="$band_4ghz" fine=64
        noise_points 0.02 "$missing" > "$folder/retry/points.ngs"
        simulate "$folder/retry" noise_dco 1
        logs+=("$folder/retry/run.log")
    fi
    awk '$1 == "noise" && NF == 8' "${logs[@]}" > "$folder/density.txt"
    [ "$(awk '{ print $2 }' "$folder/density.txt" | sort -u | wc -l)" -eq "$kicks" ] \
        || fail "a noise point is missing in $folder/run.log"

    # White current noise from the density at 1 GHz and flicker from the excess at 10 kHz, both into
    # ring node 1 and taken as the same at nodes 2 and 3 a third of a cycle apart. The lobes of the
    # sensitivity of either sign are taken as uncorrelated, because pull-up and pull-down devices
    # set them, which gives the larger flicker corner.
    read -r white_dbc flicker_corner cycle_jitter < <(awk -v q="$kick_charge" -v f0="$f_4ghz" -v kicks="$kicks" '
        $1 == "kick" { h[$2] = $4 / q }
        $1 == "noise" { white[$2] = $8 ^ 2; flicker[$2] = ($3 ^ 2 - $8 ^ 2) * 1e4; if (flicker[$2] < 0) flicker[$2] = 0 }
        END {
            dt = 1 / f0 / kicks
            for (j = 0; j < kicks; j++) {
                variance += 3 * h[j] ^ 2 * white[j] / 2 * dt
                if (h[j] > 0) up += h[j] * sqrt(flicker[j]) * dt; else down += h[j] * sqrt(flicker[j]) * dt
            }
            g2 = 3 * (up ^ 2 + down ^ 2)
            printf "%.4g %.4g %.4g\n", 10 * log(4e9 ^ 3 * variance / 1e12) / log(10), g2 * f0 / (2 * variance), sqrt(variance)
        }' "$dir/isf.txt" "$folder/density.txt")
    number "$white_dbc" && number "$flicker_corner" || fail "no noise figures from $dir/isf.txt and $folder/run.log"
}

# pump current of one dll at a control voltage, less the loop capacitor's share of the ramp
pump_current() {
    awk -v column="$(($1 + 2))" -v want="$2" -v loop="$(loop_capacitance)" '
        NR > 2 && $1 > 2.5e-9 && $2 >= want { print $column - loop * ($2 - v) / ($1 - t); found = 1; exit }
        NR > 1 { t = $1; v = $2 }
        END { if (!found) exit 1 }' "$dir/pump/pump.txt" || fail "control voltage $2 outside the pump table"
}

# Chain and dll noise on the measured interval at mid code (6 stages), at N = 16. Each DLL's control
# voltage carries kT/C of its loop capacitance, which moves every cell of its line by the cell's slope.
# A line error e leaves (1 - I_pump |dT_line/dV| / C) e one clock cycle later, and that settling ratio
# sets the DLL's own bandwidth, over which the model spreads the noise.
tdc_noise() {
    local folder=$dir/noise_cell which cells clock ratio
    setup "$folder" "" vbn1="$(lock_value vbn1_16)" vbp1="$(lock_value vbp1_16)" \
        vbn2="$(lock_value vbn2_16)" vbp2="$(lock_value vbp2_16)"
    simulate "$folder" noise_cell 1
    read -r chain_noise dll_noise dll1_cell_noise dll2_cell_noise < <(awk -v vdd="$vdd" -v cap="$cap_scale" \
            -v wire="$wire_scale" -v crise="$(element delay_cell Crise)" -v cfall="$(element delay_cell Cfall)" \
            -v kelvin="$(calc "$temp + 273.15")" -v loop="$(loop_capacitance)" -v slope1="$(lock_value slope1_16)" -v slope2="$(lock_value slope2_16)" '
        $1 == "current" { current[$2] = $3 }
        $1 == "noise" && NF == 8 { white[$2] = $8 ^ 2; flicker[$2] = ($3 ^ 2 - $8 ^ 2) * 1e4; if (flicker[$2] < 0) flicker[$2] = 0 }
        END {
            c["rise1"] = c["rise2"] = crise + 0.15e-15 * wire * cap
            c["fall1"] = c["fall2"] = cfall + 0.15e-15 * wire * cap
            for (ramp in c) {
                if (!(ramp in white) || current[ramp] <= 0) exit 1
                t = c[ramp] * vdd / 2 / current[ramp]
                cell += white[ramp] / 2 * t / current[ramp] ^ 2 + (t / current[ramp]) ^ 2 * flicker[ramp] * log(1e4)
            }
            sigma_v = sqrt(1.380649e-23 * kelvin / loop)
            printf "%.4g %.4g %.4g %.4g\n", sqrt(6 * cell), 6 * sigma_v * sqrt(slope1 ^ 2 + slope2 ^ 2),
                sigma_v * (slope1 < 0 ? -slope1 : slope1), sigma_v * (slope2 < 0 ? -slope2 : slope2)
        }' "$folder/run.log") || fail "no cell noise in $folder/run.log"
    tdc_noise=$(calc "sqrt($chain_noise ^ 2 + $dll_noise ^ 2)")

    # A ratio of magnitude 1 or more means that the loop rings, and its noise is then drawn white.
    for which in 1 2; do
        cells=$((which == 1 ? 5 : 8))
        clock=$(calc "($which == 1 ? 4 : 6) / 4e9")
        ratio=$(calc "1 - $(pump_current "$which" "$(lock_value vbn${which}_16)") * $cells * sqrt(($(lock_value slope${which}_16)) ^ 2) / $(loop_capacitance)")
        eval "dll${which}_settling=$ratio"
        eval "dll${which}_bandwidth=$(awk -v r="$ratio" -v clock="$clock" 'BEGIN {
            r = r < 0 ? -r : r
            if (r >= 1) { print 1e12; exit }
            if (r < 1e-6) r = 1e-6
            b = -log(r) / (2 * 3.14159265358979 * clock)
            printf "%.6g\n", (b > 1e12) ? 1e12 : b }')"
    done
}

# Count, mean and standard deviation of the periods between rising edges of v(out) after a time, with
# and without the pattern that the dividers' load repeats every 48 cycles (LCM of 16, 4 and 6). The
# pattern is the mean period at each place in it, which takes 48 degrees of freedom.
periods() {
    awk -v half="$half" -v from="$2" 'NR > 1 {
        if (NR > 2 && last < half && $2 >= half) {
            edge = t + (half - last) / ($2 - last) * ($1 - t)
            if (edge > from) {
                if (previous) period[++n] = edge - previous
                previous = edge
            }
        }
        t = $1; last = $2
    }
    END {
        if (n < 96) exit 1
        for (i = 1; i <= n; i++) { sum += period[i]; place[i % 48] += period[i]; count[i % 48]++ }
        mean = sum / n
        for (i = 1; i <= n; i++) {
            square += (period[i] - mean) ^ 2
            residual += (period[i] - place[i % 48] / count[i % 48]) ^ 2
        }
        printf "%d %.9g %.6g %.6g\n", n, mean, sqrt(residual / (n - 48)), sqrt(square / (n - 1))
    }' "$1"
}

# Density into ring node 1 against the position along the cycle, as the ring deck reads it, from the
# white part of every kick's density. The kicks must go once round in order, either way.
modulation() {
    awk '
        function abs(v) { return v < 0 ? -v : v }
        function turn(x, y) { return x >= 0 ? y / (abs(x) + abs(y)) + 4 * (y < 0) : 2 - y / (abs(x) + abs(y)) }
        $1 == "kick" { where[$2] = turn(2 * $5 - $6 - $7, 1.7320508 * ($6 - $7)); n++ }
        $1 == "noise" { white[$2] = $8 ^ 2 }
        END {
            for (j = 0; j < n; j++) { if (!(j in white)) exit 1; order[j] = j }
            for (i = 0; i < n; i++) for (j = i + 1; j < n; j++) if (where[order[j]] < where[order[i]]) {
                k = order[i]; order[i] = order[j]; order[j] = k
            }
            turning = (order[1] - order[0] + n) % n
            if (turning != 1 && turning != n - 1) exit 1
            for (i = 0; i < n; i++) if ((order[(i + 1) % n] - order[i] + n) % n != turning) exit 1
            first = order[0]; last = order[n - 1]
            printf ".func density(x) {pwl(x, %.6g, %.6g", where[last] - 4, white[last]
            for (i = 0; i < n; i++) printf ",\n+ %.6g, %.6g", where[order[i]], white[order[i]]
            printf ",\n+ %.6g, %.6g)}\n", where[first] + 4, white[first]
        }' "$dir/isf.txt" "$dir/noise_dco/density.txt"
}

# one loaded ring run, with the node sources, the starving pair's sources or neither
ring_run() {
    local name=$1 node_on=$2 supply_on=$3 cycles=$4 folder=$dir/ring/$1 period step stop
    period=$(calc "1 / $f_4ghz")
    step=$(calc "$period / 200")
    stop=$(calc "$ring_settle + ($cycles + 2) * $period")
    setup "$folder" "" band="$band_4ghz" fine=64 step="$step" stop="$stop" settle="$ring_settle" \
        sample="$(calc "4 * $step")" release=0.5e-9 node_on="$node_on" supply_on="$supply_on" \
        head="$head_density" foot="$foot_density"
    cp "$dir/ring/modulation.spice" "$folder/modulation.spice"
    simulate "$folder" ring_noise "$stop"
    periods "$folder/waves.txt" "$ring_settle" > "$folder/periods.txt" || fail "too few periods in $folder/waves.txt"
    gzip -f "$folder/waves.txt"
}

# The loaded ring of the divider deck at the band nearest 4 GHz and fine 64, with white noise currents
# sized from the .noise densities of dco_noise on every ring node and from a .noise of the starving
# pair with vhigh and vlow held at their mean. Each source takes a new sample every 4 steps (T/50),
# which keeps the density within 1.2 % of flat up to the third harmonic. A quiet run gives the numerical floor
# and the rails' mean, and the noisy runs last 2100 cycles from one fixed seed.
ring_check() {
    local vhigh vlow all all_raw supply quiet quiet_raw count r1 r2 r3
    mkdir -p "$dir/ring"
    ring_settle=2e-9
    modulation > "$dir/ring/modulation.spice" || fail "the kicks of $dir/isf.txt do not go once round the ring in order"
    head_density=0
    foot_density=0
    ring_run quiet 0 0 200
    vhigh=$(result "$dir/ring/quiet/run.log" vhigh)
    vlow=$(result "$dir/ring/quiet/run.log" vlow)

    read -r _ _ _ _ r1 r2 r3 < <(awk '$1 == "kick" && $2 == 0' "$dir/isf.txt")
    setup "$dir/ring/supply" "" band="$band_4ghz" fine=64 ring1="$r1" ring2="$r2" ring3="$r3" vhigh="$vhigh" vlow="$vlow"
    simulate "$dir/ring/supply" noise_supply 1
    head_density=$(awk '$1 == "noise" && $2 == "head" && NF == 8 { printf "%.6g", $8 ^ 2 }' "$dir/ring/supply/run.log")
    foot_density=$(awk '$1 == "noise" && $2 == "foot" && NF == 8 { printf "%.6g", $8 ^ 2 }' "$dir/ring/supply/run.log")
    number "$head_density" && number "$foot_density" || fail "no starving pair density in $dir/ring/supply/run.log"

    parallel "ring_run all 1 1 2100" "ring_run pair 0 1 2100" || fail "a noisy ring run failed"
    read -r count _ all all_raw < "$dir/ring/all/periods.txt"
    read -r _ _ supply _ < "$dir/ring/pair/periods.txt"
    read -r _ _ quiet quiet_raw < "$dir/ring/quiet/periods.txt"
    (( count >= 2000 )) || fail "only $count periods in $dir/ring/all"
    echo "ring_cycles = $count"
    echo "ring_floor_fs = $(calc "$quiet * 1e15")"
    echo "ring_pattern_fs = $(calc "sqrt(($quiet_raw ^ 2 > $quiet ^ 2) ? $quiet_raw ^ 2 - $quiet ^ 2 : 0) * 1e15")"
    echo "ring_raw_jitter_fs = $(calc "$all_raw * 1e15")"
    echo "ring_jitter_fs = $(calc "sqrt($all ^ 2 - $quiet ^ 2) * 1e15")"
    echo "ring_pair_jitter_fs = $(calc "sqrt(($supply ^ 2 > $quiet ^ 2) ? $supply ^ 2 - $quiet ^ 2 : 0) * 1e15")"
    echo "estimate_jitter_fs = $(calc "$cycle_jitter * 1e15")"
    echo "ring_jitter_ratio = $(calc "sqrt($all ^ 2 - $quiet ^ 2) / $cycle_jitter")"
    echo "note: ring_jitter_fs is the period jitter of $count cycles of the loaded ring (band $band_4ghz, fine 64, dividers and buffer) with white noise currents on each ring node from the held-node .noise at 1 GHz and on the head and foot pairs (head $head_density, foot $foot_density A^2/Hz at vhigh $vhigh V and vlow $vlow V), with the dividers' 48-cycle pattern taken out of the periods and the quiet run's $(calc "$quiet * 1e15") fs left over from it taken off in quadrature; ring_pair_jitter_fs is the same with the head and foot sources alone. Flicker is left out. estimate_jitter_fs is the white FM a cycle of the estimate from the ISF and the same densities, with no head and foot correlation"
    echo "note: CPU seconds of every ngspice run together, $(cpu_of $(find "$dir" -name run.log -o -name short.log))"
}

mode=${1:-model}
case $mode in
    model) ;;
    ring)
        mkdir -p "$dir"
        dco_law
        isf
        dco_noise
        ring_check
        exit 0
        ;;
    *) fail "unknown mode $mode" ;;
esac

[ -x "$model" ] || fail "no $model, run make model first"
[ -x "$measure" ] || fail "no $measure, run make tools first"
mkdir -p "$dir"

# lock runs of an earlier run in this folder would leave nothing to claim
rm -rf "$dir"/dll_lock15 "$dir"/dll_lock16 "$dir"/dll_lock17

# The oscillator points run one at a time beside the dll and converter runs, so at most two
# simulators run at once. Each branch leaves its figures in a file, and each then takes the DLL lock
# runs from reset that the other has not.
(
    jobs=1
    dco_law
    {
        echo "f_min = $f_min"
        echo "f_max = $f_max"
        echo "band = $band_4ghz"
        echo "f_band = $f_4ghz"
        echo "band_step = $band_step"
        echo "fine_step = $fine_step"
        echo "div_delay = $div_delay"
        echo "ring_current = $(result "$dir/dco/b${band_4ghz}f64/run.log" supply_current)"
        echo "checks = $checks"
    } > "$dir/dco/figures.txt"
    dll_locks
) > "$dir/dco_branch.log" 2>&1 &
dco_branch=$!
(
    dll_voltages
    chains_run 15
    chains_run 16
    chains_run 17
    tdc_noise
    {
        echo "chain_noise = $chain_noise"
        echo "dll_noise = $dll_noise"
        echo "tdc_noise = $tdc_noise"
        echo "dll1_cell_noise = $dll1_cell_noise"
        echo "dll2_cell_noise = $dll2_cell_noise"
        echo "dll1_settling = $dll1_settling"
        echo "dll2_settling = $dll2_settling"
        echo "dll1_bandwidth = $dll1_bandwidth"
        echo "dll2_bandwidth = $dll2_bandwidth"
    } > "$dir/tdc_figures.txt"
    dll_locks
) > "$dir/tdc_branch.log" 2>&1 &
tdc_branch=$!
status=0
wait $dco_branch || status=1
wait $tdc_branch || status=1
cat "$dir/dco_branch.log" "$dir/tdc_branch.log"
(( status == 0 )) || fail "a block run failed"

dco_value() {
    result "$dir/dco/figures.txt" "$1"
}

tdc_value() {
    result "$dir/tdc_figures.txt" "$1"
}

band_4ghz=$(dco_value band)
f_4ghz=$(dco_value f_band)
isf
dco_noise

# parameter file of this corner
params=$dir/$corner.params
typed=$root/tests/cases/model/$corner.params
[ -f "$typed" ] || fail "no $typed for the held parameters"
held() {
    awk -v key="$1" '$1 == key && $2 == "=" { value = $3 } END { if (value == "") exit 1; print value }' "$typed" \
        || fail "no $1 in $typed"
}
{
    echo "# $corner corner, measured by benches/model.sh in this folder"
    echo "dco_fmin_hz = $(dco_value f_min)"
    echo "dco_fmax_hz = $(dco_value f_max)"
    echo "dco_band_step_hz = $(dco_value band_step)"
    echo "dco_fine_step_hz = $(dco_value fine_step)"
    echo "dco_band = $band_4ghz"
    echo "dco_band_hz = $f_4ghz"
    echo "dco_white_dbc_1mhz = $white_dbc"
    echo "dco_flicker_corner_hz = $flicker_corner"
    echo "div_delay_s = $(dco_value div_delay)"
    for ratio in 15 16 17; do
        step=$(result "$dir/chains$ratio/vernier.txt" step_ps)
        echo "tdc_gain_$ratio = $(calc "$step * 1e-12 / (1 / ($ratio * 250e6) / 20)")"
    done
    echo "tdc_noise_s = $(tdc_value chain_noise)"
    echo "dll1_noise_s = $(tdc_value dll1_cell_noise)"
    echo "dll2_noise_s = $(tdc_value dll2_cell_noise)"
    echo "dll1_bandwidth_hz = $(tdc_value dll1_bandwidth)"
    echo "dll2_bandwidth_hz = $(tdc_value dll2_bandwidth)"
    for ratio in 15 16 17; do
        for which in 1 2; do
            echo "dll${which}_lock_s_$ratio = $(lock_time "dll${which}_lock_s_$ratio" "$ratio")"
        done
    done
    echo "# held from tests/cases/model/$corner.params"
    for name in tdc_arbiter_offset_s $(seq -f 'tdc_inl_%g' 0 11) dll_cell_min_s dll_cell_max_s; do
        echo "$name = $(held "$name")"
    done
} > "$params"

# the model's law at the codes held back from its fit
checks=$(awk '$1 == "checks" && $2 == "=" { $1 = ""; $2 = ""; print }' "$dir/dco/figures.txt")
[ -n "$checks" ] || fail "no check points in $dir/dco/figures.txt"
"$model" law "$params" ${checks//,/ } > "$dir/law.txt" 2>&1 || fail "the model gave no DCO law for $params, see $dir/law.txt"
law_error=0
for check in $checks; do
    read -r b f <<< "${check/,/ }"
    predicted=$(calc "$(result "$dir/law.txt" "f_${b}_${f}_ghz") * 1e9")
    measured=$(result "$dir/dco/check_${b}_$f/run.log" frequency)
    error=$(calc "($predicted - $measured) / $measured * 100")
    echo "note: law check at band $b fine $f, measured $(calc "$measured / 1e9") GHz, law $(calc "$predicted / 1e9") GHz ($error %)"
    law_error=$(calc "(($error) * ($error) > ($law_error) * ($law_error)) ? $error : $law_error")
done

# model runs, each timed into its own log
model_run() {
    local log=$1
    shift
    /usr/bin/time -f "%U %S" -o "$log.time" "$model" "$@" > "$log" 2> "$log.err" || return 1
    awk 'END { printf "cpu_seconds = %.1f\n", $1 + $2 }' "$log.time" > "$log.cpu"
}

# loop figures, the worst ratio judged
model_run "$dir/figures.txt" figures "$params" || fail "the model failed on $params, see $dir/figures.txt.err"
# A ratio whose cold start ends unlocked has no loop figures, and then none of the judged figures is
# printed, because a row that can't be checked at every ratio must fail.
awk '
    $2 != "=" { next }
    { value[$1] = $3 }
    END {
        split("dll_fail search_fail cal_fail acq_fail lol", flag_name, " ")
        for (ratio = 15; ratio <= 17; ratio++) {
            if (!(("coldstart_flags_" ratio) in value)) exit 1
            if (("coldstart_us_" ratio) in value) {
                cold = value["coldstart_us_" ratio]; bw = value["bw_mhz_" ratio]
                peak = value["peaking_db_" ratio]; jitter = value["jitter_ps_" ratio]
                if (bw == "" || peak == "" || jitter == "") exit 1
                printf "note: N = %d, cold start %s us, bandwidth %s MHz, peaking %s dB, jitter %s ps (model)\n", ratio, cold, bw, peak, jitter
                if (locked == 0 || cold > worst_cold) worst_cold = cold
                if (locked == 0 || peak > worst_peak) worst_peak = peak
                if (locked == 0 || jitter > worst_jitter) worst_jitter = jitter
                if (locked == 0 || (bw - 6) ^ 2 > (worst_bw - 6) ^ 2) worst_bw = bw
                locked++
            } else {
                flags = value["coldstart_flags_" ratio]; names = ""
                for (bit = 1; bit <= 5; bit++) if (int(flags / 2 ^ (bit - 1)) % 2) names = names (names == "" ? "" : ",") flag_name[bit]
                printf "note: N = %d, no lock, the sequence stopped in failed with flags %s, so this ratio has no cold start time, bandwidth, peaking or jitter (model)\n", ratio, names == "" ? "none" : names
            }
        }
        if (locked == 3)
            printf "bw_mhz = %s\npeaking_db = %s\njitter_ps = %s\ncoldstart_us = %s\n", worst_bw, worst_peak, worst_jitter, worst_cold
        else
            printf "note: bw_mhz, peaking_db, jitter_ps and coldstart_us are not printed, because the loop locked at %d of the three ratios\n", locked
    }' "$dir/figures.txt" || fail "the model printed no cold start result at every ratio, see $dir/figures.txt"

# Spread of the loop figures at the ratios of the judged bandwidth and peaking: the transfer at noise
# seeds 1 to 8, and at the judged figures' own seed with every TDC gain 0.94 and 1.06 times the
# corner's, the spread of the step about T_dco/20 with both DLLs in their loops.
worst_ratios=$(awk '
    $2 != "=" { next }
    $1 ~ /^bw_mhz_/ { n++; if (n == 1 || ($3 - 6) ^ 2 > (bw - 6) ^ 2) { bw = $3; bw_ratio = substr($1, 8) } }
    $1 ~ /^peaking_db_/ { m++; if (m == 1 || $3 > peak) { peak = $3; peak_ratio = substr($1, 12) } }
    END { print bw_ratio; if (peak_ratio != bw_ratio) print peak_ratio }' "$dir/figures.txt")
for scale in 0.94 1.06; do
    awk -v scale="$scale" '$1 ~ /^tdc_gain_1[5-7]$/ && $2 == "=" { $3 = $3 * scale } { print }' "$params" \
        > "$dir/gain_$scale.params"
done
spread_jobs=()
for ratio in $worst_ratios; do
    spread_jobs+=("$(printf '%q ' model_run "$dir/seeds_$ratio.txt" seeds "$params" "$ratio" 2 8)")
done
for ratio in $worst_ratios; do
    for scale in 0.94 1.06; do
        spread_jobs+=("$(printf '%q ' model_run "$dir/gain_${scale}_$ratio.txt" transfer "$dir/gain_$scale.params" "$ratio" 2)")
    done
done
parallel "${spread_jobs[@]}" || fail "a spread run of the model failed, see the .err files in $dir"
for ratio in $worst_ratios; do
    seeds=$dir/seeds_$ratio.txt
    for name in bw_mhz_sigma peaking_db_sigma bw_mhz_mean peaking_db_mean alpha_min alpha_max; do
        value=$(result "$seeds" "$name")
        printf -v "$name" %s "$value"
    done
    echo "bw_sigma_mhz_$ratio = $bw_mhz_sigma"
    echo "peaking_sigma_db_$ratio = $peaking_db_sigma"
    echo "note: N = $ratio, noise seeds 1 to 8 give bandwidth $bw_mhz_mean MHz and peaking $peaking_db_mean dB on average, with the standard deviations above, and the calibration sets alpha from $alpha_min to $alpha_max (model)"
    for side in low high; do
        scale=$([ "$side" = low ] && echo 0.94 || echo 1.06)
        bw=$(result "$dir/gain_${scale}_$ratio.txt" bw_mhz)
        peak=$(result "$dir/gain_${scale}_$ratio.txt" peaking_db)
        echo "bw_${side}_step_mhz_$ratio = $bw"
        echo "peaking_${side}_step_db_$ratio = $peak"
    done
done
echo "note: bandwidth and peaking come from the sampled PI loop fitted to all 19 tones of one noise seed, each tone recorded over 65536 reference cycles; bw_sigma_mhz and peaking_sigma_db are their standard deviations over seeds 1 to 8, and the low_step and high_step figures the judged seed's with the TDC gain 0.94 and 1.06 times the corner's (model)"
echo "note: CPU seconds of the loop model, $(cpu_of "$dir"/*.txt.cpu)"

# block figures, from the schematic at this corner
for ratio in 15 16 17; do
    echo "note: N = $ratio, TDC step $(result "$dir/chains$ratio/vernier.txt" step_ps) ps from the tap edges with the DLL biases held at the voltages where the detector of each DLL block sees its line delay equal to its clock period, so the static errors of the DLL loops are left out"
done
echo "note: DCO $(calc "$(dco_value f_min) / 1e9") to $(calc "$(dco_value f_max) / 1e9") GHz, band $band_4ghz at fine 64 gives $(calc "$f_4ghz / 1e9") GHz with steps of $(calc "$(dco_value band_step) / 1e6") MHz a band and $(calc "$(dco_value fine_step) / 1e6") MHz a code, divider delay $(calc "$(dco_value div_delay) * 1e12") ps"
echo "law_error_pct = $law_error"
echo "note: law_error_pct is the worst error of the model's DCO law at four codes held back from its fit, which passes through band $band_4ghz at fine 64 with exponents $(result "$dir/law.txt" exponent_above) above it and $(result "$dir/law.txt" exponent_below) below"
for which in 1 2; do
    echo "note: DLL$which lock from reset at N = 15, 16 and 17: $(for ratio in 15 16 17; do
        time=$(lock_time "dll${which}_lock_s_$ratio" "$ratio")
        [ "$time" = never ] && printf 'never, ' || printf '%s ns, ' "$(calc "$time * 1e9")"
    done | sed 's/, $//') (both DLLs from reset on the schematic by the tdc bench's lock mode at this corner and wire scale, never for a flag that did not rise or fell again)"
done
ring_power=$(calc "$(dco_value ring_current) * $vdd * 1e3")
echo "ring_power_mw = $ring_power"
echo "ring_fom_db = $(calc "$white_dbc - 20 * log(4e9 / 1e6) / log(10) + 10 * log($ring_power) / log(10)")"
echo "note: ring_power_mw is the supply of the dco block (ring, starving pair and sense buffer, not outbuf) at band $band_4ghz and fine 64, and ring_fom_db the figure of merit of its white FM noise at 1 MHz from 4 GHz, L - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW)"
for which in 1 2; do
    echo "dll${which}_settling_ratio = $(tdc_value dll${which}_settling)"
    echo "dll${which}_bandwidth_mhz = $(calc "$(tdc_value dll${which}_bandwidth) / 1e6")"
done
echo "note: dll1_settling_ratio and dll2_settling_ratio are the share of a line error left one DLL clock cycle later at N = 16, 1 - I_pump N_cells |dT_cell/dV| / C_loop, from the pump current and the cell slope at the lock voltage; a magnitude of 1 or more means that the DLL rings, and the model then draws its noise white (bandwidth 1e6 MHz)"
echo "note: jitter is an estimate, not a simulated random jitter. The DCO's white noise ($white_dbc dBc/Hz at 1 MHz, $(calc "$cycle_jitter * 1e15") fs a cycle) and flicker corner ($(calc "$flicker_corner / 1e6") MHz) come from the impulse sensitivity of $kicks kicks of 2 fC in one transient and .noise at the ring's bias at each kick, with the three ring nodes taken as independent and alike; make ring-noise checks the white part against a transient with seeded noise sources. The chain cells' noise ($(calc "$(tdc_value chain_noise) * 1e12") ps from .noise of both ramps over 6 stages at N = 16) is drawn white at each capture. Each DLL's control voltage noise (kT/C on its loop capacitance, Cloop and Cbn, $(calc "$(tdc_value dll1_cell_noise) * 1e15") and $(calc "$(tdc_value dll2_cell_noise) * 1e15") fs a cell, $(calc "$(tdc_value dll_noise) * 1e12") ps over 6 stages together) is a first-order process with the DLL's own bandwidth that moves every cell of its line. The model adds the TDC quantisation"
echo "note: held from the typed-in corner file, not measured here: the arbiter offset, the stage transition errors and the DLL locked range"
lock_cpu=$(for ratio in 15 16 17; do lock_time cpu_seconds "$ratio"; done | awk '{ sum += $1 } END { printf "%.1f", sum }')
echo "note: CPU seconds of every ngspice run together, $(calc "$(cpu_of $(find "$dir" -name run.log -o -name short.log)) + $lock_cpu"), of which $lock_cpu in the DLL lock runs"

# bring-up code of sw/ over the register port, with this corner's parameters
model_run "$dir/bringup.txt" bringup "$params" || fail "the bring-up run failed, see $dir/bringup.txt.err"
sed -n 's/^case \(.*\)$/note: bring-up case \1 (model)/p' "$dir/bringup.txt"
echo "bringup_failures = $(result "$dir/bringup.txt" bringup_failures)"
echo "note: CPU seconds of the bring-up run, $(result "$dir/bringup.txt" cpu_s) by the model's own clock"
