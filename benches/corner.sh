#!/usr/bin/env bash
# usage: benches/corner.sh lock
# signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and the corner params;
# by hand, eval "$(benches/env.sh tt build/work/NAME/tt)" first
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
decks=$root/benches/lock
measure=$root/build/bin/measure

ratio=16
f_ref=250e6
alpha=0.105
beta=1.9e-3
start_error=60e-12
settle_cycles=16
held_cycles=32
settling_corners=${LOCK_SETTLING_CORNERS:-tt ss ff}
check_cycles=10

# An off fine or band plate settles some 60 mV under the ring's high level through its switch's
# leakage, at 0.76, 0.77 and 0.78 to 0.80 of vdd at ss, tt and ff, and the oscillator decks start it there.
plate_fraction=0.78

# The ring fails to converge at 5 ps steps, so every run with it takes 2.5 ps, 100 a DCO cycle.
# The settling run has no ring, and its step follows the converter edges up to 10 ps.
step=2.5e-12
settling_step=1e-12
line_step=4e-12

# Settling run attempts (solver, vntol, maximum step), tried in turn while a run stops short.
# A node tolerance of 1 mV saves about 6% of the Newton iterations. A larger charge tolerance,
# trtol or maximum step stopped it on a converter edge within the first three cycles at tt.
settling_attempts="klu,1e-3,10e-12 klu,1e-6,8e-12 sparse,1e-6,6e-12"

# A transistor run that stops short is repeated at the same step with a charge tolerance of 1e-15,
# which lets the step control shorten the step to about 1 ps where an arbiter regenerates. The retry
# is kept out of the first run because it costs about 1.6 times as much. At ff the default tolerance
# stopped every run on a time step too small at a converter stop edge (at 9.25 ns with the pumps
# started at rest), so the corners listed here start at 1e-15 and retry with the step cut to 0.8.
transistor_retry="chgtol=1e-15"
transistor_tight_corners=${LOCK_TIGHT_CORNERS:-ff}

# LOCK_RUNS=transistor leaves the settling run out of a design run
lock_runs=${LOCK_RUNS:-settling transistor}

fail() {
    echo "corner.sh: $*" >&2
    exit 1
}

calc() {
    awk "BEGIN { printf \"%.9g\", $1 }"
}

# run folder with the header, the netlist, parent blocks and .param lines for a deck
# usage: setup NAME "PARENTS" NAME=VALUE...
setup() {
    local name=$1 parents=$2 parent pair
    shift 2
    mkdir -p "$dir/$name"
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        for parent in $parents; do
            echo ".include \"$root/spice/$parent.sp\""
        done
        for pair in "$@"; do
            echo ".param $pair"
        done
    } > "$dir/$name/setup.spice"
}

# deck run in its folder that must reach its stop time, with its CPU time appended to the log
# usage: simulate NAME DECK STOP [OPTIONS]
simulate() {
    local name=$1 deck=$2 stop=$3 options=${4:-}
    run_once "$name" "$deck" "$stop" && return 0

    # A rejected Newton step is fatal with the OSDI models, and where it strikes depends on the
    # step sequence, so a run that stops short is repeated with its steps cut to 0.8, or with
    # the options given.
    mv "$dir/$name/run.log" "$dir/$name/first.log"
    cp "$dir/$name/setup.spice" "$dir/$name/setup.first"
    if [ -n "$options" ]; then
        echo "corner.sh: $name stopped short, repeated with $options (first log $dir/$name/first.log)" >&2
        { cat "$dir/$name/setup.first"; echo ".options $options"; } > "$dir/$name/setup.spice"
    else
        echo "corner.sh: $name stopped short, repeated with a finer step (first log $dir/$name/first.log)" >&2
        awk '$1 == ".param" && $2 ~ /^(max_)?step=/ { split($2, pair, "="); $2 = pair[1] "=" pair[2] * 0.8 } { print }' \
            "$dir/$name/setup.first" > "$dir/$name/setup.spice"
    fi
    if run_once "$name" "$deck" "$stop"; then
        awk '$1 == "cpu_seconds" { print }' "$dir/$name/first.log" >> "$dir/$name/run.log"
        return 0
    fi

    fail "$name: stopped short twice, see $dir/$name/run.log"
}

run_once() {
    local name=$1 deck=$2 stop=$3 reached
    (cd "$dir/$name" && /usr/bin/time -f "%U %S" -o run.time ngspice -b "$deck" > run.log 2>&1) || true
    echo "cpu_seconds $(awk 'END { printf "%.1f", $1 + $2 }' "$dir/$name/run.time")" >> "$dir/$name/run.log"
    reached=$(awk '$1 == "stop_time" && $2 == "=" { print $3 }' "$dir/$name/run.log")
    [ -n "$reached" ] && awk -v reached="$reached" -v stop="$stop" 'BEGIN { exit !(reached >= stop * (1 - 1e-5)) }'
}

# CPU seconds of finished runs, summed
cpu() {
    local name total=0
    for name in "$@"; do
        total=$(calc "$total + $(awk '$1 == "cpu_seconds" { sum += $2 } END { print sum + 0 }' "$dir/$name/run.log")")
    done
    echo "$total"
}

# figure a run printed as name = number
result() {
    local name=$1 key=$2 value
    value=$(awk -v key="$key" '$1 == key && $2 == "=" { value = $3 } END { print value }' "$dir/$name/run.log")
    [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "$name: no figure $key in $dir/$name/run.log"
    echo "$value"
}

# bare oscillator for the band search, loaded one for the fit and the preset
dco_bare() {
    setup "$1" "" band="$2" fine="$3" plate_start="$(calc "$plate_fraction * $vdd")" step=$step stop=8e-9
    simulate "$1" "$decks/dco.cir" 8e-9
}

dco_loaded() {
    setup "$1" "" band="$2" fine="$3" plate_start="$(calc "$plate_fraction * $vdd")" release="${4:-1e-9}" \
        step=$step stop=6.5e-9
    simulate "$1" "$decks/dco_loaded.cir" 6.5e-9
}

# band whose fine midpoint lies nearest the target, by bisection
band_search() {
    local low=0 high=63 middle count=0 frequency next
    declare -gA band_frequency=()
    while (( low < high && count < 6 )); do
        middle=$(( (low + high + 1) / 2 ))
        dco_bare band$middle $middle 64
        frequency=$(result band$middle frequency)
        band_frequency[$middle]=$frequency
        if awk -v f="$frequency" -v t="$f_target" 'BEGIN { exit !(f <= t) }'; then
            low=$middle
        else
            high=$((middle - 1))
        fi
        count=$((count + 1))
    done
    band=$low
    if (( band < 63 )); then
        for next in $((band + 1)) $band; do
            [ -n "${band_frequency[$next]:-}" ] && continue
            dco_bare band$next $next 64
            band_frequency[$next]=$(result band$next frequency)
        done
        if awk -v a="${band_frequency[$band]}" -v b="${band_frequency[$((band + 1))]}" -v t="$f_target" \
            'BEGIN { exit !((b - t) < (t - a)) }'; then
            band=$((band + 1))
        fi
    fi
}

# gain and preset from a parabola through three fine codes, f = f_mid + b x + a x^2 with x = fine - 64
dco_fit() {
    local f1 f3 pids=() pid
    dco_loaded fit32 "$band" 32 & pids+=($!)
    dco_loaded fit64 "$band" 64 & pids+=($!)
    dco_loaded fit96 "$band" 96 & pids+=($!)
    for pid in "${pids[@]}"; do
        wait "$pid" || fail "DCO fit runs failed"
    done
    f1=$(result fit32 frequency)
    f_mid=$(result fit64 frequency)
    f3=$(result fit96 frequency)
    fit_a=$(calc "($f3 - 2 * $f_mid + $f1) / (2 * 32 * 32)")
    fit_b=$(calc "($f3 - $f1) / (2 * 32)")
    read -r preset k_dco < <(awk -v a="$fit_a" -v b="$fit_b" -v f2="$f_mid" -v t="$f_target" 'BEGIN {
        x = (t - f2) / b
        for (i = 0; i < 8; i++)
            x = x - (a * x * x + b * x + f2 - t) / (2 * a * x + b)
        preset = int(64 + x + 0.5)
        printf "%d %.6g\n", preset, 2 * a * (preset - 64) + b
    }')
    (( preset >= 24 && preset <= 104 )) || fail "fine preset $preset outside 24..104 at band $band"
    awk -v k="$k_dco" 'BEGIN { exit !(k > 0) }' || fail "DCO gain $k_dco is not positive"
}

# preset checked, the first fb edge after release and the divider delay
# The divider's reset must end well clear of an oscillator edge. At ss with doubled wires the
# release at 1 ns came 65 ps before an edge, which div_n counted in this deck and not in the
# transistor run, so FB came one oscillator period later there than predicted. A release
# more than an eighth of a period from the middle between two edges is moved to the middle.
dco_check() {
    local period gap
    release=1e-9
    dco_loaded preset "$band" "$preset" "$release"
    period=$(calc "1 / $(result preset frequency)")
    gap=$(awk -v t0="$(result preset start)" -v p="$period" -v r="$release" 'BEGIN {
        at = r + 10e-12
        n = int((at - t0) / p) + 1
        printf "%.6g", t0 + n * p - at
    }')
    if awk -v g="$gap" -v p="$period" 'BEGIN { exit !(g < 3 * p / 8 || g > 5 * p / 8) }'; then
        release=$(calc "$release + $gap - $period / 2")
        echo "note: the divider's release moved to $(calc "$release * 1e9") ns, $(calc "$gap * 1e12") ps before an oscillator edge at 1 ns"
        dco_loaded preset "$band" "$preset" "$release"
    fi
    f_preset=$(result preset frequency)
    fb_first=$(result preset fb_first)
    fb_delay=$(result preset fb_delay)
}

# replica bias against the control voltage, pumps idle, for the starting point of each
# line run, because the 200 fF on vbp takes some nanoseconds to charge from zero
dll_bias() {
    setup dll_bias ""
    simulate dll_bias "$decks/dll_bias.cir" 1
    [ "$(wc -l < "$dir/dll_bias/dll_bias.txt")" -gt 100 ] || fail "no replica bias table in $dir/dll_bias/dll_bias.txt"
}

# vbp of one line at a control voltage, from the table
replica() {
    awk -v want="$1" -v column="$(( $2 + 1 ))" 'NR > 1 {
        if (NR > 2 && $1 >= want) { printf "%.5f", last + ($column - last) * (want - x) / ($1 - x); found = 1; exit }
        x = $1; last = $column
    } END { if (!found) exit 1 }' "$dir/dll_bias/dll_bias.txt" || fail "control voltage $1 outside the replica table"
}

# both lines with their control voltages forced, the last tap against one clock period
dll_line() {
    local name=$1 v1=$2 v2=$3 period1 period2 stop
    period1=$(calc "4 / $f_target")
    period2=$(calc "6 / $f_target")
    stop=$(calc "0.1e-9 + 3.6 * $period2")
    setup "$name" "dll1 dll2" vctrl1="$v1" vctrl2="$v2" vbp1="$(replica "$v1" 1)" vbp2="$(replica "$v2" 2)" \
        period1="$period1" period2="$period2" step=$line_step stop="$stop"
    simulate "$name" "$decks/dll_line.cir" "$stop"
}

# Next control voltage of one line from every run so far, as "voltage error" pairs. The
# delay falls as the voltage rises. The secant through the two smallest errors is taken,
# at most 0.1 V from the best point, or the middle of the bracket once a slow and a fast
# point are known and the secant leaves it.
next_control() {
    awk -v v="$vdd" '
        { x[NR] = $1; e[NR] = $2 }
        END {
            a = 1; b = 2
            if (e[b] * e[b] < e[a] * e[a]) { a = 2; b = 1 }
            for (i = 3; i <= NR; i++) {
                if (e[i] * e[i] < e[a] * e[a]) { b = a; a = i }
                else if (e[i] * e[i] < e[b] * e[b]) b = i
            }
            next_x = (e[a] == e[b]) ? x[a] : x[a] - e[a] * (x[a] - x[b]) / (e[a] - e[b])
            if (next_x > x[a] + 0.1) next_x = x[a] + 0.1
            if (next_x < x[a] - 0.1) next_x = x[a] - 0.1
            for (i = 1; i <= NR; i++) {
                if (e[i] > 0 && (slow == "" || x[i] > x[slow])) slow = i
                if (e[i] < 0 && (fast == "" || x[i] < x[fast])) fast = i
            }
            if (slow != "" && fast != "" && (next_x <= x[slow] || next_x >= x[fast]))
                next_x = (x[slow] + x[fast]) / 2
            if (next_x < 0.2 * v) next_x = 0.2 * v
            if (next_x > v) next_x = v
            printf "%.5f", next_x
        }'
}

# Control voltages at lock, searched on both lines at once. The voltage is forced onto each
# pump capacitor, so the pump current goes into the source, and the line delay from the
# buffered clock to the last tap is compared with one clock period.
dll_search() {
    local k pid_a pid_b points1="" points2=""
    local -a v1 v2 e1 e2
    dll_bias
    dll_runs=(dll_bias)
    v1=("$(calc "0.45 * $vdd")" "$(calc "0.5 * $vdd")")
    v2=("${v1[@]}")

    # two starting points side by side
    dll_line dll0 "${v1[0]}" "${v2[0]}" & pid_a=$!
    dll_line dll1 "${v1[1]}" "${v2[1]}" & pid_b=$!
    wait $pid_a || fail "DLL line run dll0 failed"
    wait $pid_b || fail "DLL line run dll1 failed"
    dll_runs+=(dll0 dll1)
    for k in 0 1; do
        e1[k]=$(result dll$k error1)
        e2[k]=$(result dll$k error2)
        points1+="${v1[k]} ${e1[k]}"$'\n'
        points2+="${v2[k]} ${e2[k]}"$'\n'
    done

    for ((k = 2; k < 9; k++)); do
        if awk -v a="${e1[k - 1]}" -v b="${e2[k - 1]}" 'BEGIN { exit !(a * a < 0.25 && b * b < 0.25) }'; then
            break
        fi
        v1[k]=$(printf '%s' "$points1" | next_control)
        v2[k]=$(printf '%s' "$points2" | next_control)
        dll_line dll$k "${v1[k]}" "${v2[k]}"
        dll_runs+=(dll$k)
        e1[k]=$(result dll$k error1)
        e2[k]=$(result dll$k error2)
        points1+="${v1[k]} ${e1[k]}"$'\n'
        points2+="${v2[k]} ${e2[k]}"$'\n'
    done
    k=$((k - 1))
    awk -v a="${e1[k]}" -v b="${e2[k]}" 'BEGIN { exit !(a * a < 0.25 && b * b < 0.25) }' \
        || fail "DLL lines not within 0.5 ps of a period after $((k + 1)) runs (errors ${e1[k]} and ${e2[k]} ps)"
    vctrl1=${v1[k]}
    vctrl2=${v2[k]}
    vbn1=$(result dll$k vbn1)
    vbp1=$(result dll$k vbp1)
    vbn2=$(result dll$k vbn2)
    vbp2=$(result dll$k vbp2)
    dll_error1=${e1[k]}
    dll_error2=${e2[k]}
}

# loop filter gains from the measured DCO gain, with 6 and 10 fractional bits
filter_build() {
    kp=$(awk -v a=$alpha -v k="$k_dco" -v f=$f_ref 'BEGIN { printf "%d", a / (20 * k / f) * 64 + 0.5 }')
    ki=$(awk -v b=$beta -v k="$k_dco" -v f=$f_ref 'BEGIN { printf "%d", b / (20 * k / f) * 1024 + 0.5 }')
    (( kp >= 1 && kp <= 255 && ki >= 1 && ki <= 255 )) || fail "gains kp $kp, ki $ki out of range for K_D $k_dco"
    mkdir -p "$dir/settling" "$dir/transistor"
    "$root/benches/cosim/build.sh" "$dir/transistor/loop_filter.vvp" "$kp" "$ki" "$preset"
    "$root/benches/cosim/build.sh" "$dir/settling/loop_filter.vvp" "$kp" "$ki" "$preset" \
        capture_filter_cosim "$root/benches/cosim/capture_filter_cosim.sv"
}

# The DLLs are not simulated in the settling run. Each pump is idle (up, dn and rst low)
# and its capacitor starts at the control voltage found for lock, so the converter chains
# are biased as in lock. The behavioural phase starts so that the first FB edge lags REF
# by the lock point plus the start error.
# The converter is copied from spice/vdl_tdc.sp without its capture register, which the
# filter's cosimulation holds instead. Its flip-flops were about 70% of the run's equations.
settling_run() {
    local cycles=$((settle_cycles + held_cycles + 2)) t_fb excess_start attempt solver vntol max_step log
    local converter=$dir/settling/vdl_decisions.sp
    local -a stopped=()
    mkdir -p "$dir/settling"
    awk -f "$decks/capture_cut.awk" "$root/spice/vdl_tdc.sp" > "$converter"
    head -n 1 "$converter" | grep -qx '.subckt vdl_decisions vdd vss start stop vbn1 vbp1 vbn2 vbp2 capture q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12' \
        || fail "the converter copy in $converter does not have the ports of the settling deck"
    ! grep -q DFF "$converter" || fail "a flip-flop is left in $converter"
    t_first=2e-9
    t_fb=$(calc "$t_first + 10e-12 + $start_lag")
    stop_settling=$(calc "$t_first + ($cycles + 0.5) / $f_ref")
    excess_start=$(awk -v t="$t_fb" -v fr=$f_ref -v n=$ratio -v d="$fb_delay" -v fp="$f_preset" -v ft="$f_target" 'BEGIN {
        m = int(fr * t) + 1
        printf "%.9g", n * (m - fr * t) + d * ft - (fp - ft) * t
    }')
    for attempt in $settling_attempts; do
        IFS=, read -r solver vntol max_step <<< "$attempt"
        setup settling "" ratio=$ratio f_ref=$f_ref f_target="$f_target" f_mid="$f_mid" fit_a="$fit_a" \
            fit_b="$fit_b" fb_delay="$fb_delay" excess_start="$excess_start" vctrl1="$vctrl1" vbn1="$vbn1" \
            vbp1="$vbp1" vctrl2="$vctrl2" vbn2="$vbn2" vbp2="$vbp2" t_first=$t_first cycles=$((cycles + 1)) \
            latency="$latency" step=$settling_step max_step="$max_step" stop="$stop_settling"
        {
            echo ".include \"$converter\""
            echo ".options $solver vntol=$vntol"
        } >> "$dir/settling/setup.spice"
        if run_once settling "$decks/settling.cir" "$stop_settling"; then
            for log in "${stopped[@]}"; do
                awk '$1 == "cpu_seconds" { print }' "$log" >> "$dir/settling/run.log"
            done
            return 0
        fi
        log=$dir/settling/stopped_${solver}_${vntol}_$max_step.log
        mv "$dir/settling/run.log" "$log"
        stopped+=("$log")
        echo "corner.sh: settling run with $solver, vntol $vntol and maximum step $max_step stopped short, see $log" >&2
    done
    fail "settling run stopped short at every setting, see ${stopped[*]}"
}

# every block on transistors from preset codes and voltages, FB placed at the lock point
# The pumps' matching loops need some 10 to 20 ns from power-up, and from 0 V their source gates
# turn the sources fully on, so every DLL pulse of the first nanoseconds dumps charge into vctrl.
# Their nodes are therefore started where an idle run at the lock voltages leaves them.
pump_rest() {
    setup pump "" vctrl1="$vctrl1" vctrl2="$vctrl2" stop=40e-9
    simulate pump "$decks/pump.cir" 40e-9
}

# Latency of the dither block at level 0 on the DLL1 bias at lock, added to the lock lag. The filter
# adds each sample's level back to the error, so the loop holds FB 5.5 steps after the level-0 edge
# whatever the level.
dither_latency() {
    local stop
    stop=$(calc "1.2e-9 + 1 / $f_ref")
    setup dither_latency "" f_ref=$f_ref vctrl_lock="$vctrl1" vbn_lock="$vbn1" vbp_lock="$vbp1" step=1e-12 stop="$stop"
    simulate dither_latency "$decks/dither_latency.cir" "$stop"
    latency=$(result dither_latency latency0)
}

# transistor deck in its folder with the parameters that both of its runs share
# usage: transistor_setup NAME OPTIONS NAME=VALUE...
transistor_setup() {
    local name=$1 options=$2
    shift 2
    setup "$name" "dll1 dll2 vdl_tdc txpll" band="$band" fine="$preset" plate_start="$(calc "$plate_fraction * $vdd")" \
        release="$release" f_ref=$f_ref t_first="$t_first" \
        cycles=$((check_cycles + 1)) period1="$(calc "4 / $f_target")" period2="$(calc "6 / $f_target")" \
        step=$step pgate1="$(result pump pgate1)" pzero1="$(result pump pzero1)" dummy1="$(result pump dummy1)" \
        pgate2="$(result pump pgate2)" pzero2="$(result pump pzero2)" dummy2="$(result pump dummy2)" "$@"
    [ -z "$options" ] || echo ".options $options" >> "$dir/$name/setup.spice"
}

# The replica-fed pump turns the first edge of each DLL, which finds its line at rest with no tap
# edge to pair with, into a 20 to 46 mV kick, and a start lower by as much leaves the first cycle
# slower than the late-up clear, so the lines run away to the slow end (tdc bench design runs).
# The transistor run therefore starts at the searched control voltages.
transistor_run() {
    local options="" retry=$transistor_retry
    pump_rest
    if [[ " $transistor_tight_corners " == *" ${SIGNOFF_CORNER:-none} "* ]]; then
        options=$transistor_retry
        retry=""
    fi
    t_first=$(calc "$fb_first - $lock_lag - 10e-12")
    stop_transistor=$(calc "$t_first + ($check_cycles + 0.5) / $f_ref")
    transistor_setup transistor "$options" vctrl1="$vctrl1" vbn1="$vbn1" vbp1="$vbp1" \
        vctrl2="$vctrl2" vbn2="$vbn2" vbp2="$vbp2" stop="$stop_transistor"
    simulate transistor "$decks/transistor.cir" "$stop_transistor" "$retry"
}

# settling from the REF to FB time of each cycle, about the mean of the last cycles
# The held cycles are also counted by dither level and count from the filter's samples. Each
# conversion is sampled on the next REF edge, so the last held cycle's falls after the stop.
settling() {
    awk -v held=$held_cycles -v period="$(calc "1 / $f_ref")" -v band="$(calc "1 / (20 * $f_target)")" '
        $1 == "cycle" {
            n++
            if ($2 != n - 1) bad = 1
            edge[n] = $3; delay[n] = $4
            if (n > 1 && (edge[n] - edge[n - 1] < 0.9 * period || edge[n] - edge[n - 1] > 1.1 * period)) bad = 1
            if (delay[n] < -period / 2 || delay[n] > period / 2) bad = 1
        }
        $1 == "filter" { samples++; sample_time[samples] = $2 * 1e-12; sample_count[samples] = $3; sample_level[samples] = $8 }
        END {
            if (bad || n < held + 1) { print "corner.sh: REF or FB edges missing in the settling run" > "/dev/stderr"; exit 1 }
            for (i = n - held + 1; i <= n; i++) centre += delay[i] / held
            settled = 1
            for (i = n; i >= 1; i--)
                if (delay[i] - centre > band || centre - delay[i] > band) { settled = i + 1; break }
            printf "initial_phase_error_ps = %.2f\n", (delay[1] - centre) * 1e12
            printf "settle_cycles = %d\n", settled - 1

            # held cycles by level and count
            for (i = 1; i <= samples; i++) {
                if (sample_time[i] < edge[n - held + 1] + period / 2) continue
                sampled++
                level_cycles[sample_level[i]]++
                count_cycles[sample_count[i]]++
            }
            if (sampled != held - 1) { print "corner.sh: " sampled + 0 " filter samples of the held cycles in the settling run, " held - 1 " expected" > "/dev/stderr"; exit 1 }
            printf "held_sampled_cycles = %d\n", sampled
            for (level = 0; level < 4; level++)
                printf "held_cycles_level%d = %d\n", level, level_cycles[level]
            for (count = 0; count <= 12; count++)
                if (count in count_cycles) printf "held_cycles_count%d = %d\n", count, count_cycles[count]
            if (n - settled + 1 < held) { print "corner.sh: not settled " held " cycles before the end" > "/dev/stderr"; exit 1 }
        }' "$dir/settling/run.log"
}

# figure from the measurement tool
measured() {
    local key=$1 value
    shift
    value=$("$measure" "$@" | awk -v key="$key" '$1 == key && $2 == "=" { print $3 }')
    [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "measure $1 gave no $key"
    echo "$value"
}

# Count and correction of every filter sample in the transistor run. The correction is
# the phase that the fine change against the integrator moves FB in one reference cycle,
# so it must have the opposite sign of the error.
transistor_check() {
    awk -v lsb="$(calc "1e12 / (20 * $f_target)")" -v k="$k_dco" -v tref="$(calc "1 / $f_ref")" \
        -v ft="$f_target" -v want="$((check_cycles - 1))" '
        FNR == NR { if ($1 == "cycle") { fine_at[++cycles] = $5; start_at[cycles] = $6 * 1e12 } next }
        $1 == "filter" {
            n++
            count = $3; error = $4 * lsb / 4
            correction = -($6 - $5) / 4096 * k * tref / ft * 1e12
            seen = fine_at[n + 1]
            printf "note: transistor run, sample %d: count %d, error %+.2f ps, correction %+.3f ps, fine %d, at the DCO %.2f, converter start %.1f ps after REF at level %d\n", \
                n, count, error, correction, $7, seen, start_at[n], $8
            if (count < 4 || count > 7) { print "corner.sh: count " count " at sample " n " is not near the 5/6 edge" > "/dev/stderr"; bad = 1 }
            if (correction * error >= 0) { print "corner.sh: correction " correction " ps at sample " n " has the sign of the error" > "/dev/stderr"; bad = 1 }
            if (seen == "" || seen - $7 > 0.25 || $7 - seen > 0.25) { print "corner.sh: DCO fine code " seen " at sample " n " differs from the filter " $7 > "/dev/stderr"; bad = 1 }
        }
        END {
            if (n < want) { print "corner.sh: " n " filter samples in the transistor run, " want " expected" > "/dev/stderr"; exit 1 }
            exit bad
        }' "$dir/transistor/run.log" "$dir/transistor/run.log"
}

# FB's movement over each reference cycle of the transistor run against the movement that the
# fitted parabola predicts for the fine code applied in that cycle, as the least-squares slope
# about the means. The means take up the offset of the fitted frequency from the ring's own.
gain_ratio() {
    awk -v a="$fit_a" -v b="$fit_b" -v f2="$f_mid" -v n=$ratio -v tref="$(calc "1 / $f_ref")" '
        $1 == "cycle" { lag[++cycles] = $4; fine[cycles] = $5 }
        END {
            for (i = 1; i < cycles; i++) {
                x = fine[i] - 64
                predicted = n / (f2 + b * x + a * x * x) - tref
                moved = lag[i + 1] - lag[i]
                p[i] = predicted; m[i] = moved
                mean_p += predicted / (cycles - 1); mean_m += moved / (cycles - 1)
            }
            for (i = 1; i < cycles; i++) {
                sxy += (p[i] - mean_p) * (m[i] - mean_m)
                sxx += (p[i] - mean_p) * (p[i] - mean_p)
            }
            if (cycles < 4 || sxx < 1e-30) { print "corner.sh: the fine code did not move in the transistor run" > "/dev/stderr"; exit 1 }
            printf "%.3f %.2f\n", sxy / sxx, sqrt(sxx / (cycles - 1)) * 1e12
        }' "$dir/transistor/run.log"
}

lock() {
    local settling_table=$dir/settling/settling.txt transistor_table=$dir/transistor/transistor.txt
    local phase_pp phase_mean freq_error power spur duty settle_lines ratio_line gain_ratio spread agreement_lines
    local pid_dll pid_settling pid_transistor check=0
    [ -x "$measure" ] || fail "no $measure, build it first"

    # characterisation
    # The DLL search needs nothing from the oscillator runs and takes most of the time, so it
    # runs beside them in a subshell, which hands its results back through dll_search.sh.
    (
        dll_search
        declare -p vctrl1 vctrl2 vbn1 vbp1 vbn2 vbp2 dll_error1 dll_error2 dll_runs \
            | sed 's/^declare /declare -g /' > "$dir/dll_search.sh"
    ) & pid_dll=$!
    band_search
    dco_fit
    dco_check
    wait $pid_dll || fail "DLL search failed"
    source "$dir/dll_search.sh"
    dither_latency
    lock_lag=$(calc "$lock_lag + $latency")
    start_lag=$(calc "$lock_lag + $start_error")
    filter_build
    characterisation_cpu=$(cpu $(cd "$dir" && ls -d band[0-9]*) fit32 fit64 fit96 preset "${dll_runs[@]}" dither_latency)

    # Both runs side by side, the transistor run placing FB at the design lock point of 5.5 steps
    # after the dither block.
    # The settling run is made at the corners in settling_corners.
    local settle_here=0
    [[ " $settling_corners " == *" ${SIGNOFF_CORNER:-none} "* ]] && settle_here=1
    [[ " $lock_runs " == *" settling "* ]] || settle_here=0
    if (( settle_here )); then
        settling_run & pid_settling=$!
    fi
    transistor_run & pid_transistor=$!
    if (( settle_here )); then
        wait $pid_settling || fail "settling run failed"
    fi
    wait $pid_transistor || fail "transistor run failed"

    # figures
    if (( settle_here )); then
        settle_lines=$(settling)
        phase_pp=$(measured phase_pp_ps phase --ref 'v(ref)' --fb 'v(fb)' --vdd "$vdd" --cycles $held_cycles "$settling_table")
        phase_mean=$(measured phase_mean_ps phase --ref 'v(ref)' --fb 'v(fb)' --vdd "$vdd" --cycles $held_cycles "$settling_table")
        freq_error=$(measured freq_error_ppm frequency --ref 'v(ref)' --out 'v(fb)' --vdd "$vdd" --cycles $held_cycles --ratio 1 "$settling_table")

        # A failed comparison leaves agreement_pct unprinted, so that row fails alone.
        agreement_lines=$("$root/benches/lock/agreement.sh" "$dir/settling" "$kp" "$ki" "$preset" $held_cycles) \
            || agreement_lines="note: the model comparison of the settling run failed, so agreement_pct is not measured"
    fi
    power=$(measured power_mw power --supply 'i(vdd)' --ref 'v(ref)' --vdd "$vdd" --cycles $((check_cycles - 1)) "$transistor_table")
    spur=$(measured spur_dbc spur --ref 'v(ref)' --out 'v(clk_out)' --vdd "$vdd" --cycles $((check_cycles - 1)) --ratio $ratio "$transistor_table")
    duty=$(measured duty_pct duty --ref 'v(ref)' --out 'v(clk_out)' --vdd "$vdd" --cycles $((check_cycles - 1)) "$transistor_table")
    transistor_check || check=1
    ratio_line=$(gain_ratio) || check=1
    read -r gain_ratio spread <<< "${ratio_line:-}"

    echo "band = $band"
    echo "fine_preset = $preset"
    echo "k_dco_mhz = $(calc "$k_dco / 1e6")"
    echo "divider_delay_ps = $(calc "$fb_delay * 1e12")"
    echo "vctrl1 = $vctrl1"
    echo "vctrl2 = $vctrl2"
    echo "kp = $kp"
    echo "ki = $ki"
    echo "note: the lock lag holds the dither block's latency of $(calc "$latency * 1e12") ps at level 0 on the DLL1 bias at lock"

    if (( settle_here )); then
        echo "note: phase_pp_ps, freq_error_ppm and settle_cycles come from the settling run, a behavioural oscillator and divider with the dither delay, the converter's chains and arbiters and the bias block on transistors, and the capture register, dither LFSR and loop filter cosimulated in Icarus"
        echo "note: the settling run cosimulates the capture register because its twelve kit flip-flops held about 70% of the run's equations while they only sample decisions that the arbiters already hold. Each arbiter output carries a kit inverter as the flip-flop's D-pin load, and the register takes the decisions on the capture node through two kit inverters, as in vdl_tdc. The tdc bench and the transistor run keep the register on transistors and check its timing"
        echo "note: in the settling run both DLL pumps are idle with their capacitors preset at the searched lock voltages, so the DLLs do not act. Clocking them from a behavioural DCO/4 and DCO/6 would add about 460 devices to the 950 of the run and take the bench past its CPU budget"
        echo "phase_pp_ps = $phase_pp"
        echo "freq_error_ppm = $freq_error"
        echo "note: held_cycles_level0 to held_cycles_level3 and held_cycles_countN count the held cycles by the dither level that delayed REF and by the converter's count, from the filter's samples, in which the last held cycle's conversion falls after the stop"
        echo "$settle_lines"
        echo "lock_lag_ps = $phase_mean"
        echo "$agreement_lines"
    else
        echo "note: no settling run at corner ${SIGNOFF_CORNER:-none} in this design run, so phase_pp_ps and freq_error_ppm are not measured here"
    fi

    echo "note: power_mw, spur_dbc and duty_pct come from the transistor run, $check_cycles reference cycles with every block on transistors"
    echo "power_mw = $power"
    echo "spur_dbc = $spur"
    echo "duty_pct = $duty"
    if [ -n "${gain_ratio:-}" ]; then
        echo "note: dco_gain_ratio is FB's movement over each reference cycle of the transistor run against the movement that the fitted DCO gain predicts for the fine code applied, as a least-squares slope (predicted movement spread ${spread} ps rms)"
        echo "dco_gain_ratio = $gain_ratio"
    fi

    echo "note: DLL control voltages at the end of the transistor run, $(result transistor vctrl1_end) V and $(result transistor vctrl2_end) V"
    if (( settle_here )); then
        echo "note: CPU seconds, characterisation $characterisation_cpu, settling run $(cpu settling), transistor run $(cpu transistor), its pump run $(cpu pump)"
    else
        echo "note: CPU seconds, characterisation $characterisation_cpu, transistor run $(cpu transistor), its pump run $(cpu pump)"
    fi
    (( check == 0 )) || fail "transistor run does not show the right count and correction"
}

dir=${SIGNOFF_DIR:?corner.sh: SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?corner.sh: SIGNOFF_VDD is not set}
f_target=$(calc "$ratio * $f_ref")
lock_lag=$(calc "5.5 / (20 * $f_target)")
start_lag=$(calc "$lock_lag + $start_error")

# sourced by the tdc and behavioural benches for their characterisation
[[ ${BASH_SOURCE[0]} == "$0" ]] || return 0
case ${1:-} in
    lock) lock ;;
    *) fail "unknown mode '${1:-}'" ;;
esac
