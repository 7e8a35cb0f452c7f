#!/usr/bin/env bash
# usage: benches/tdc_mismatch.sh, run by signoff at tt and at tt with wire_scale 2;
# by hand, eval "$(benches/env.sh tt build/work/NAME/tt)" first
set -euo pipefail

# Sign-off starts every run at once, and this bench yields the cores to the lock bench.
renice -n 10 -p $$ > /dev/null || echo "note: the bench runs at its normal priority, because renice failed"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# DLL line search shared with the lock and tdc benches
source "$root/benches/corner.sh"
mismatch_decks=$root/benches/tdc_mismatch

fail() {
    echo "tdc_mismatch.sh: $*" >&2
    exit 1
}

# Mismatch is a threshold offset (delvtrand) on each transistor with sigma 15 mV/sqrt(nfin), drawn
# from fixed seeds. ASAP7 has no mismatch models here, so the bench draws its own samples.
seeds=16
parallel_seeds=4
t_dco=$(calc "1 / $f_target")
lsb=$(calc "$t_dco / 20")
launch=0.2e-9
tap_step=3e-12
bank_step=3e-12
period=0.5e-9
decisions=8

# run folder with the header, the netlist and .param lines for a deck
# usage: folder NAME NAME=VALUE...
folder() {
    local name=$1 pair
    shift
    mkdir -p "$dir/$name"
    {
        echo ".include \"$SIGNOFF_HEADER\""
        echo ".include \"$SIGNOFF_NETLIST\""
        for pair in "$@"; do
            echo ".param $pair"
        done
    } > "$dir/$name/params.spice"
}

# deck run in its folder, repeated at a shorter step if it stops short
# usage: run NAME DECK STOP
run() {
    local name=$1 deck=$2 stop=$3 reached attempt
    for attempt in 1 2; do
        (cd "$dir/$name" && /usr/bin/time -f "%U %S" -o run.time ngspice -b "$deck" > run.log 2>&1) || true
        echo "cpu_seconds $(awk 'END { printf "%.1f", $1 + $2 }' "$dir/$name/run.time")" >> "$dir/$name/run.log"
        reached=$(awk '$1 == "stop_time" && $2 == "=" { print $3 }' "$dir/$name/run.log")
        if [ -n "$reached" ] && awk -v reached="$reached" -v stop="$stop" 'BEGIN { exit !(reached >= stop * (1 - 1e-5)) }'; then
            ! grep -q "Error: measure\|failed!" "$dir/$name/run.log" || fail "a measurement failed in $dir/$name/run.log"
            [ "$attempt" = 1 ] || awk '$1 == "cpu_seconds" { print }' "$dir/$name/first.log" >> "$dir/$name/run.log"
            return 0
        fi
        [ "$attempt" = 1 ] || break
        mv "$dir/$name/run.log" "$dir/$name/first.log"
        echo "tdc_mismatch.sh: $name stopped short, repeated at two thirds of the step" >&2
        sed -i 's/^\(\.param step=\)\(.*\)$/\1{2*(\2)\/3}/' "$dir/$name/params.spice"
    done
    fail "$name stopped short twice, see $dir/$name/run.log"
}

# rest state of the cells and arbiters named, for a run that starts with uic
rest() {
    local path
    for path in "$@"; do
        case $path in
            *.xa*|xa*) echo ".ic v($path.set)={vdd} v($path.reset)={vdd} v($path.qb)={vdd}" ;;
            *) echo ".ic v($path.rise)={vdd} v($path.fall)={vdd} v($path.head)={vdd}" ;;
        esac
    done
}

# threshold shift of delvtrand on one fin
threshold_check() {
    folder threshold offset=0.015
    echo ".csparam supply={vdd}" >> "$dir/threshold/params.spice"
    run threshold "$mismatch_decks/threshold.cir" 1
    shift_n=$(result threshold shift_n_mv)
    shift_p=$(result threshold shift_p_mv)
    awk -v n="$shift_n" -v p="$shift_p" 'BEGIN { exit !(n * n > 14.5 * 14.5 && n * n < 15.5 * 15.5 && p * p > 14.5 * 14.5 && p * p < 15.5 * 15.5) }' \
        || fail "delvtrand of 15 mV moves the threshold by $shift_n mV (nmos) and $shift_p mV (pmos)"
}

# Rising delay of a cell loaded as in dll1 against a one-sigma offset on each transistor. Every unit
# is a chain of three cells and only the middle one is timed.
cell_bank() {
    local units unit k
    folder cells vctrl1="$vctrl1" vbp1="$vbp1" launch=0.1e-9 step=$tap_step stop=0.75e-9
    awk -v leaf=delay_cell -v table="$dir/cells/units.txt" -f "$mismatch_decks/units.awk" "$SIGNOFF_NETLIST" > "$dir/cells/units.spice"
    units=$(($(wc -l < "$dir/cells/units.txt") + 1))
    echo ".param units=$units" >> "$dir/cells/params.spice"
    for ((unit = 0; unit < units; unit++)); do
        echo "rin$unit source in_$unit {100*res_scale}"
        echo "x1_$unit vdd 0 in_$unit vbn1 vbp1 tap1_$unit delay_cell"
        echo "x2_$unit vdd 0 tap1_$unit vbn1 vbp1 tap2_$unit delay_cell_u$unit"
        echo "x3_$unit vdd 0 tap2_$unit vbn1 vbp1 tap3_$unit delay_cell"
        for k in 1 2 3; do
            echo "xa${k}_$unit vdd 0 tap${k}_$unit 0 dummy${k}_$unit arbiter"
            echo "Cd${k}_$unit dummy${k}_$unit 0 {0.15f*cap_scale*wire_scale}"
        done
        rest "x1_$unit" "x2_$unit" "x3_$unit" "xa1_$unit" "xa2_$unit" "xa3_$unit"
    done > "$dir/cells/bank.spice"
    echo ".ic v(vdd)={vdd} v(vbn1)={vctrl1} v(vbp1)={vbp1}" >> "$dir/cells/bank.spice"
    run cells "$mismatch_decks/cells.cir" 0.75e-9
    awk '$1 == "cell" { print $2, $3 }' "$dir/cells/run.log" > "$dir/cells/delays.txt"
    [ "$(wc -l < "$dir/cells/delays.txt")" -eq "$units" ] || fail "cell bank: $units units expected in $dir/cells/run.log"
}

# Arbiter decisions against the lag at its inputs, with a one-sigma offset on each transistor of the
# sense stage, in rounds of eight decisions in one run each. The first two rounds find the bracket
# of the unit with no offset, and the last two that of every unit. Both inputs come from delay cells on
# the converter biases and drive a cell each, so the edges are those of the chains. The hold latch is
# given no offset, because it is written only after the sense stage has decided.
arbiter_bank() {
    local units all_units unit round name offset
    awk -v leaf=arbiter -v table="$dir/arbiter_units.txt" -f "$mismatch_decks/units.awk" "$SIGNOFF_NETLIST" > "$dir/arbiter_units.spice"
    [ "$(awk '$1 <= 9 { printf "%s ", $2 }' "$dir/arbiter_units.txt")" = "nn1 nn2 nn3 nn4 nn5 np1 np2 np3 np4 " ] \
        || fail "the first nine transistors of the arbiter are not its sense stage"
    all_units=10
    for ((round = 1; round <= 4; round++)); do
        name=arbiters$round
        units=$(( round <= 2 ? 1 : all_units ))
        folder "$name" vctrl1="$vctrl1" vctrl2="$vctrl2" vbp1="$vbp1" vbp2="$vbp2" launch=$launch period=$period \
            decisions=$decisions units="$units" step=$bank_step stop="$(calc "$launch + $decisions * $period")"
        cp "$dir/arbiter_units.spice" "$dir/$name/units.spice"
        for ((unit = 0; unit < units; unit++)); do
            echo "rstart$unit start_source start_in_$unit {100*res_scale}"
            echo "xds$unit vdd 0 start_in_$unit vbn1 vbp1 start_$unit delay_cell"
            echo "xls$unit vdd 0 start_$unit vbn1 vbp1 start_next_$unit delay_cell"
            echo "rstop$unit stop_source_$unit stop_in_$unit {100*res_scale}"
            echo "xdf$unit vdd 0 stop_in_$unit vbn2 vbp2 stop_$unit delay_cell"
            echo "xlf$unit vdd 0 stop_$unit vbn2 vbp2 stop_next_$unit delay_cell"
            echo "xa$unit vdd 0 start_$unit stop_$unit q_$unit arbiter_u$unit"
            echo "xr$unit 0 vdd 0 q_$unit qn_$unit DFFHQNx1_ASAP7_75t_R"
            for node in start_$unit stop_$unit start_next_$unit stop_next_$unit q_$unit qn_$unit; do
                echo "C$node $node 0 {0.15f*cap_scale*wire_scale}"
            done
            rest "xds$unit" "xls$unit" "xdf$unit" "xlf$unit" "xa$unit"
        done > "$dir/$name/bank.spice"
        echo ".ic v(vdd)={vdd} v(vbn1)={vctrl1} v(vbp1)={vbp1} v(vbn2)={vctrl2} v(vbp2)={vbp2}" >> "$dir/$name/bank.spice"

        # source lags, a wide grid first, then eight points inside the bracket found so far, widened
        # by 3 ps for the units with an offset
        if ((round == 1)); then
            awk -v lsb="$lsb" 'BEGIN {
                split("-24 24 -16 16 -8 8 0 4", grid, " ")
                for (i = 1; i <= 8; i++) printf "0 %.6e\n", lsb + grid[i] * 1e-12
            }' > "$dir/$name/lags.txt"
        else
            cat "$dir"/arbiters[1-$((round - 1))]/decisions.txt > "$dir/$name/earlier_decisions.txt"
            cat "$dir"/arbiters[1-$((round - 1))]/lags.txt > "$dir/$name/earlier_lags.txt"
            bracket "$dir/$name/earlier_decisions.txt" "$dir/$name/earlier_lags.txt" | awk -v units="$units" -v wide=$((round == 3 ? 3 : 0)) '{
                low[$1] = $2 - wide; high[$1] = $3 + wide
            } END {
                split("1 8 2 7 3 6 4 5", order, " ")
                for (unit = 0; unit < units; unit++) {
                    from = (unit in low) ? unit : 0
                    for (i = 1; i <= 8; i++)
                        printf "%d %.6e\n", unit, (low[from] + (high[from] - low[from]) * order[i] / 9) * 1e-12
                }
            }' > "$dir/$name/lags.txt"
        fi
        awk -v launch="$launch" -v period="$period" '{
            unit = $1; lag = $2; count[unit]++
            t = launch + (count[unit] - 1) * period + lag
            source[unit] = source[unit] sprintf(" %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", t, t + 20e-12, t + period / 2, t + period / 2 + 20e-12)
        } END {
            for (unit in source) printf "vstop%d stop_source_%d 0 pwl(0 0%s)\n", unit, unit, source[unit]
        }' "$dir/$name/lags.txt" > "$dir/$name/stops.spice"

        run "$name" "$mismatch_decks/arbiters.cir" "$(calc "$launch + $decisions * $period")"
        awk -v vdd="$SIGNOFF_VDD" '$1 == "decision" { print $2, $3, $4, ($5 > vdd / 2) ? 1 : 0 }' "$dir/$name/run.log" > "$dir/$name/decisions.txt"
        [ "$(wc -l < "$dir/$name/decisions.txt")" -eq $((units * decisions)) ] || fail "$name: decisions missing in $dir/$name/run.log"
    done
    offset=$(input_offset "$dir/arbiters1/decisions.txt" "$dir/arbiters1/lags.txt") || fail "no input lag in $dir/arbiters1"
    threshold "$dir/arbiters4/decisions.txt" "$dir/arbiters4/lags.txt" \
        | awk -v offset="$offset" '{ print $1, $2 + offset, $3 }' > "$dir/arbiter_thresholds.txt"
}

# Per unit, the largest source lag (ps) that stop won and the smallest that start won. Decisions
# within about 0.2 ps of the threshold can fall either way, as the time step lands, so a bracket
# that overlaps by up to 0.5 ps is widened to the overlap.
bracket() {
    awk 'FNR == NR { lag[$1, ++seen[$1]] = $2 * 1e12; next }
        {
            unit = $1; n = ++count[unit]; value = lag[unit, n]
            if ($4 == 1 && (!(unit in high) || value < high[unit])) high[unit] = value
            if ($4 == 0 && (!(unit in low) || value > low[unit])) low[unit] = value
            units[unit] = 1
        }
        END {
            for (unit in units) {
                if (!(unit in high) || !(unit in low)) { print "tdc_mismatch.sh: arbiter unit " unit " never changed its decision" > "/dev/stderr"; exit 1 }
                if (low[unit] >= high[unit] + 0.5) { print "tdc_mismatch.sh: arbiter unit " unit " decides out of order" > "/dev/stderr"; exit 1 }
                if (low[unit] >= high[unit]) { swap = low[unit]; low[unit] = high[unit] - 0.05; high[unit] = swap + 0.05 }
                printf "%d %.4f %.4f\n", unit, low[unit], high[unit]
            }
        }' "$2" "$1" | sort -n
}

# Per unit, the threshold from the last round of eight evenly spaced lags: the first lag
# plus the number of stop decisions in steps, less half a step.
threshold() {
    awk 'FNR == NR { lag[$1, ++seen[$1]] = $2 * 1e12; next }
        {
            unit = $1; n = ++count[unit]; value = lag[unit, n]
            if (!(unit in least) || value < least[unit]) least[unit] = value
            if (!(unit in most) || value > most[unit]) most[unit] = value
            stops[unit] += $4 == 0
        }
        END {
            for (unit in count) {
                spacing = (most[unit] - least[unit]) / (count[unit] - 1)
                printf "%d %.4f %.4f\n", unit, least[unit] + (stops[unit] - 0.5) * spacing, spacing
            }
        }' "$2" "$1" | sort -n
}

# input lag less the source lag, from the decisions of the unit with no offset more than 10 ps on
# the stop side, so that the thresholds hold for tap edges taken with every stop first
input_offset() {
    awk 'FNR == NR { lag[$1, ++seen[$1]] = $2 * 1e12; next }
        { n = ++count[$1] }
        $1 == 0 && $3 < -10 { sum += $3 - lag[0, n]; found++ }
        END {
            if (found < 1) { print "tdc_mismatch.sh: no arbiter decision 10 ps on the stop side" > "/dev/stderr"; exit 1 }
            printf "%.4f\n", sum / found
        }' "$2" "$1"
}

# tap edges of one seed's converter, one start and stop pair with fb lag behind ref
taps() {
    local seed=$1 lag=$2 name=${3:-seed$1} stop
    stop=$(calc "$launch + $lag + 14 * 0.8 * $t_dco")
    folder "$name" vctrl1="$vctrl1" vctrl2="$vctrl2" vbp1="$vbp1" vbp2="$vbp2" launch=$launch lag="$lag" \
        step=$tap_step stop="$stop"
    awk -v seed="$seed" -v offsets="$dir/$name/offsets.txt" -f "$mismatch_decks/mismatch.awk" "$SIGNOFF_NETLIST" \
        "$root/spice/vdl_tdc.sp" "$root/spice/dll1.sp" "$root/spice/dll2.sp" > "$dir/$name/netlist.spice"
    {
        echo ".ic v(vdd)={vdd} v(vbn1)={vctrl1} v(vbp1)={vbp1} v(vbn2)={vctrl2} v(vbp2)={vbp2}"
        rest $(printf 'xtdc.xs%d ' $(seq 1 13)) $(printf 'xtdc.xf%d ' $(seq 1 13)) $(printf 'xtdc.xa%d ' $(seq 1 12))
    } > "$dir/$name/rest.spice"
    run "$name" "$mismatch_decks/taps.cir" "$stop"
}

# Transition times of every seed from its tap edges, its arbiters' offsets and the bias move of
# each DLL. Code k is set once fb lags ref by more than
# dt_k = slow_k - fast_k + offset_k. Each DLL takes up the mismatch of its own line by a bias move
# that scales every cell on that bias by the same factor, to first order, so each chain's tap
# delays are divided by one plus its line's relative delay error at the nominal lock voltage.
transitions() {
    local seed
    for ((seed = 0; seed <= seeds; seed++)); do
        awk -v seed="$seed" -v lsb="$lsb" -v lag="$lag" -v vdd="$SIGNOFF_VDD" '
            FILENAME ~ /cells\/units.txt$/ { cell_device[$1] = $2; cell_sigma[$2] = $3; next }
            FILENAME ~ /cells\/delays.txt$/ { cell_delay[$1] = $2; next }
            FILENAME ~ /arbiter_units.txt$/ { arbiter_device[$1] = $2; arbiter_sigma[$2] = $3; next }
            FILENAME ~ /arbiter_thresholds.txt$/ { threshold[$1] = $2; next }
            FILENAME ~ /offsets.txt$/ { offset[$1] = $2; next }
            $1 == "tap" { slow[$2] = $3; fast[$2] = $4 }
            $1 == "bit" { bit[$2] = $3 > vdd / 2 }
            END {
                for (unit in cell_device) {
                    device = cell_device[unit]
                    relative[device] = (cell_delay[unit] - cell_delay[0]) / cell_delay[0]
                }
                for (unit in arbiter_device)
                    if (unit in threshold) gain[arbiter_device[unit]] = threshold[unit] - threshold[0]
                error1 = 0; error2 = 0
                for (device in relative) {
                    for (j = 1; j <= 5; j++) error1 += relative[device] * offset["dll1.x" j "." device] / cell_sigma[device] / 5
                    for (j = 1; j <= 8; j++) error2 += relative[device] * offset["dll2.x" j "." device] / cell_sigma[device] / 8
                }
                for (k = 1; k <= 12; k++) {
                    if (!(k in slow) || !(k in fast)) { print "tdc_mismatch.sh: tap " k " missing for seed " seed > "/dev/stderr"; exit 1 }
                    shift = 0
                    for (device in gain) shift += gain[device] * offset["vdl_tdc.xa" k "." device] / arbiter_sigma[device]
                    held = slow[k] - fast[k] + threshold[0] + shift
                    if ((lag - held > 1 && !bit[k - 1]) || (held - lag > 1 && bit[k - 1])) {
                        print "tdc_mismatch.sh: seed " seed " captured bit " k - 1 " against a transition at " held " ps for a lag of " lag " ps" > "/dev/stderr"
                        exit 1
                    }
                    printf "%d %d %.4f %.4f %.4f %.4f %.6f %.6f\n", seed, k, slow[k] / (1 + error1) - fast[k] / (1 + error2) + threshold[0] + shift, slow[k], fast[k], shift, error1, error2
                }
            }' "$dir/cells/units.txt" "$dir/cells/delays.txt" "$dir/arbiter_units.txt" "$dir/arbiter_thresholds.txt" \
            "$dir/seed$seed/offsets.txt" "$dir/seed$seed/run.log" || fail "seed $seed: no transitions"
    done
}

# wait while four seeds are running
throttle() {
    while (( $(jobs -rp | wc -l) >= parallel_seeds )); do
        wait -n || true
    done
}

# loop figures of one seed as "seed bandwidth peaking"
loop_seed() {
    local seed=$1
    /usr/bin/time -f "%U %S" -o "$dir/loop/seed$seed.time" "$model" transfer "$typed" 16 2 "$table" "$seed" \
        > "$dir/loop/seed$seed.txt" 2> "$dir/loop/seed$seed.err" || return 1
    awk -v seed="$seed" '$1 == "bw_mhz" { bw = $3 } $1 == "peaking_db" { peak = $3 }
        END { if (bw == "" || peak == "") exit 1; print seed, bw, peak }' "$dir/loop/seed$seed.txt" > "$dir/loop/seed$seed.figures"
}

# CPU seconds of the loop model runs
cpu_of_model() {
    cat "$dir"/loop/seed*.time | awk '{ sum += $1 + $2 } END { printf "%.1f", sum }'
}

mkdir -p "$dir"
cd "$dir"

# delvtrand on the OSDI devices
threshold_check

# DLL lines at lock, held for every seed
dll_search

# sensitivity banks
cell_bank
arbiter_bank

# One run a seed, seed 0 without mismatch, with fb 3 steps ahead of ref so that every stop edge
# comes first, as in the arbiter thresholds. The runs go four at a time, each in its own folder.
lag=$(calc "-3 * $lsb * 1e12")
declare -A seed_pid=()
for ((seed = 0; seed <= seeds; seed++)); do
    throttle
    taps "$seed" "$(calc "$lag * 1e-12")" &
    seed_pid[$seed]=$!
done
failed_taps=""
for ((seed = 0; seed <= seeds; seed++)); do
    wait "${seed_pid[$seed]}" || failed_taps+=" $seed"
done
[ -z "$failed_taps" ] || fail "tap runs failed for seed$failed_taps, see $dir"
table=$dir/transitions.txt
{
    echo "seed code dt_ps slow_ps fast_ps arbiter_ps dll1_error dll2_error"
    transitions
} > "$table"
[ "$(($(wc -l < "$table") - 1))" -eq $((12 * (seeds + 1))) ] || fail "transitions missing in $table"

# figures
awk -v lsb="$(calc "$lsb * 1e12")" -v seeds="$seeds" '
    NR > 1 { dt[$1, $2] = $3; error1[$1] = $7; error2[$1] = $8 }
    END {
        for (seed = 0; seed <= seeds; seed++) {
            step = (dt[seed, 12] - dt[seed, 1]) / 11
            inl = 0
            for (k = 1; k <= 12; k++) {
                value = (dt[seed, k] - dt[seed, 1] - (k - 1) * step) / lsb
                if (value * value > inl * inl) inl = value
            }
            if (seed == 0) {
                printf "step_nominal_ps = %.3f\n", step
                printf "inl_nominal_lsb = %.3f\n", inl < 0 ? -inl : inl
                continue
            }
            printf "step_seed_%d = %.3f\n", seed, step
            printf "inl_seed_%d = %.3f\n", seed, inl < 0 ? -inl : inl
            printf "note: seed %d, DLL line errors at the nominal lock voltage %+.2f%% and %+.2f%%\n", seed, 100 * error1[seed], 100 * error2[seed]
            if (inl * inl > worst_inl * worst_inl) worst_inl = inl < 0 ? -inl : inl
            if (seed == 1 || (step - lsb) * (step - lsb) > (worst_step - lsb) * (worst_step - lsb)) { worst_step = step; worst_seed = seed }
        }
        printf "worst_step_ps = %.3f\n", worst_step
        printf "worst_step_seed = %d\n", worst_seed
        printf "inl_lsb = %.3f\n", worst_inl
    }' "$table"

# Loop bandwidth and peaking of every seed from the loop model, whose converter takes the seed's
# transitions, at N = 16 where they were measured, with the typed-in oscillator and DLLs of the corner.
# A seed that the model can't run stops the bench after the figures.
model=$root/build/bin/txpll_model
typed=$root/tests/cases/model/${SIGNOFF_CORNER:-tt}.params
[ -x "$model" ] || fail "no $model, run make model first"
[ -f "$typed" ] || fail "no $typed for the loop model"
mkdir -p "$dir/loop"
declare -A loop_pid=()
for ((seed = 0; seed <= seeds; seed++)); do
    throttle
    loop_seed "$seed" &
    loop_pid[$seed]=$!
done
failed_seeds=""
for ((seed = 0; seed <= seeds; seed++)); do
    if wait "${loop_pid[$seed]}"; then
        cat "$dir/loop/seed$seed.figures"
    else
        echo "note: seed $seed, no loop figures from the model: $(tail -n 1 "$dir/loop/seed$seed.err")" >&2
        failed_seeds+=" $seed"
    fi
done > "$dir/loop/figures.txt"
awk '
    $1 == 0 { printf "note: seed 0 without mismatch, bandwidth %s MHz, peaking %s dB (model)\n", $2, $3; next }
    {
        printf "note: seed %d, bandwidth %s MHz, peaking %s dB (model)\n", $1, $2, $3
        if (!n++ || ($2 - 6) ^ 2 > (bw - 6) ^ 2) { bw = $2; bw_peak = $3; bw_seed = $1 }
        if (n == 1 || $3 > peak) { peak = $3; peak_bw = $2; peak_seed = $1 }
    }
    END {
        if (!n) exit
        printf "worst_seed_bw_mhz = %s\nworst_seed_peaking_db = %s\n", bw, peak
        printf "note: worst_seed_bw_mhz is the bandwidth furthest from 6 MHz, at seed %d (peaking %s dB there), and worst_seed_peaking_db the largest peaking, at seed %d (bandwidth %s MHz there)\n", bw_seed, bw_peak, peak_seed, peak_bw
    }' "$dir/loop/figures.txt"
echo "note: the loop figures come from the loop model at N = 16 under 2 ps of phase modulation, with each seed's step, offset and transition errors from $table and the rest of $typed, in $(cpu_of_model) CPU seconds"

echo "note: the arbiter offsets and the DLL bias moves come from one-sigma sensitivities at the nominal lock voltages, and each seed's tap edges from its own run; the transitions of every seed are in $table"
echo "note: delvtrand of 15 mV moves the one-fin threshold by $shift_n mV (nmos) and $shift_p mV (pmos)"
echo "note: DLL lines held at vctrl1 = $vctrl1 V and vctrl2 = $vctrl2 V, where their delay is one clock period (errors $dll_error1 and $dll_error2 ps)"
[ -z "$failed_seeds" ] || fail "the loop model failed with the converter of seed$failed_seeds, see $dir/loop"
echo "cpu_seconds = $(calc "$(cpu_of_model) + $(cpu threshold "${dll_runs[@]}" cells arbiters1 arbiters2 arbiters3 arbiters4 $(for ((seed = 0; seed <= seeds; seed++)); do printf 'seed%d ' "$seed"; done))")"
