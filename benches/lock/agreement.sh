#!/usr/bin/env bash
# usage: benches/lock/agreement.sh FOLDER KP KI PRESET HELD
# FOLDER is the settling run's folder (setup.spice, run.log, settling.txt), and KP, KI, PRESET and HELD
# are the gains, fine preset and held cycles of that run. SIGNOFF_VDD and SIGNOFF_CORNER must be set.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
model=$root/build/bin/txpll_model
measure=$root/build/bin/measure

fail() {
    echo "agreement.sh: $*" >&2
    exit 1
}

[ $# -eq 5 ] || fail "usage: agreement.sh FOLDER KP KI PRESET HELD"
folder=$1
kp=$2
ki=$3
preset=$4
held=$5
vdd=${SIGNOFF_VDD:?agreement.sh: SIGNOFF_VDD is not set}
corner=${SIGNOFF_CORNER:?agreement.sh: SIGNOFF_CORNER is not set}
params=$root/tests/cases/model/$corner.params
out=$(dirname "$folder")/agreement

for tool in "$model" "$measure"; do
    [ -x "$tool" ] || fail "no $tool, build it first"
done
for file in setup.spice run.log settling.txt; do
    [ -f "$folder/$file" ] || fail "no $folder/$file"
done
[ -f "$params" ] || fail "no $params for the held figures"
for value in "$kp" "$ki" "$preset" "$held"; do
    [[ $value =~ ^[0-9]+$ ]] || fail "'$value' is not a whole number"
done

# .param value that the lock bench wrote for the settling run
param() {
    awk -v key="$1" '$1 == ".param" { split($2, pair, "="); if (pair[1] == key) value = pair[2] }
        END { if (value == "") exit 1; print value }' "$folder/setup.spice" || fail "no .param $1 in $folder/setup.spice"
}

# header and netlist of the settling run
includes() {
    awk '$1 == ".include" { print }' "$folder/setup.spice" | head -n 2
}

# run finished, one cycle line a reference cycle from 0
awk -v stop="$(param stop)" '$1 == "stop_time" && $2 == "=" { reached = $3 }
    END { exit !(reached != "" && reached >= stop * (1 - 1e-5)) }' "$folder/run.log" \
    || fail "the settling run in $folder did not reach its stop time"
cycles=$(awk '$1 == "cycle" { if ($2 != n++) bad = 1 } END { if (bad) exit 1; print n + 0 }' "$folder/run.log") \
    || fail "cycle lines out of order in $folder/run.log"
(( cycles > held + 2 )) || fail "$cycles cycle lines in $folder/run.log, too few for $held held cycles"
start_lag=$(awk '$1 == "cycle" && $2 == 0 { print $4 }' "$folder/run.log")
[[ $start_lag =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no lag in the first cycle line of $folder/run.log"

# The model's dither is exact and has no latency, so it starts at the first lag that the settling run
# measured less the block's latency in that cycle, REF to the converter's start input at level 0. The
# latency that the lock bench measures on its own deck was 0.7 to 4.8 ps longer than in the run and
# would start the model from a larger error than the converter saw.
read -r latency first_level < <(awk '$1 == "cycle" && $2 == 0 { print $6, $7 }' "$folder/run.log")
[[ ${latency:-} =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no start latency in the first cycle line of $folder/run.log"
awk -v level="${first_level:-}" 'BEGIN { exit !(level != "" && level > -0.5 && level < 0.5) }' \
    || fail "the first cycle of $folder/run.log is not at dither level 0 (level ${first_level:-none})"
model_start=$(awk -v lag="$start_lag" -v latency="$latency" 'BEGIN { printf "%.6e", lag - latency }')
mkdir -p "$out"

# TDC of the settling run's own converter, from the tap edges of two conversions a reference period
# apart on idle pumps at the run's own control voltages, corner and wire loads. The model takes the
# step, offset and transition errors of the second conversion, so that it places the 5/6 edge where
# the settling run's converter has it rather than where the typed-in corner file does.
tdc_transitions() {
    local chains=$out/chains ratio t_dco stop step try reached
    ratio=$(param ratio)
    t_dco=$(awk -v n="$ratio" -v f="$(param f_ref)" 'BEGIN { printf "%.9g", 1 / (n * f) }')
    stop=$(awk -v t="$t_dco" 'BEGIN { printf "%.9g", 0.3e-9 + 4e-9 + 13 * 0.8 * t }')
    mkdir -p "$chains/pumps"
    {
        includes
        echo ".param hold1=$(param vctrl1)"
        echo ".param hold2=$(param vctrl2)"
    } > "$chains/pumps/params.spice"
    (cd "$chains/pumps" && /usr/bin/time -f "%U %S" -o run.time ngspice -b "$root/benches/tdc/pumps.cir" > run.log 2>&1) || true
    awk '$2 == "=" && $1 !~ /#|^v\(|^i\(|^stop_time$/ && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print ".ic v(" $1 ")=" $3 }' \
        "$chains/pumps/run.log" > "$chains/pumps.ic"
    grep -q 'v(xcp1.pgate)' "$chains/pumps.ic" && grep -q 'v(vbp2)' "$chains/pumps.ic" \
        || fail "no operating point of the pumps in $chains/pumps/run.log"

    # a run that stops short is repeated once with the step cut to 0.7 and a charge tolerance of 1e-17
    for try in 1 2; do
        step=$([ "$try" = 1 ] && echo 4e-12 || echo 2.8e-12)
        {
            includes
            echo ".include \"$root/spice/vdl_tdc.sp\""
            [ "$try" = 1 ] || echo ".options chgtol=1e-17"
            for pair in "half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" hold=0 "vbn1=$(param vbn1)" "vbp1=$(param vbp1)" \
                "vbn2=$(param vbn2)" "vbp2=$(param vbp2)" period=4e-9 edge=0.2e-9 step=$step stop=$stop \
                "lag1=$(awk -v t="$t_dco" 'BEGIN { printf "%.9g", 5.5 * t / 20 }')" \
                "lag2=$(awk -v t="$t_dco" 'BEGIN { printf "%.9g", 11.5 * t / 20 }')"; do
                echo ".param $pair"
                echo ".csparam $pair"
            done
        } > "$chains/params.spice"
        (cd "$chains" && /usr/bin/time -f "%U %S" -o run.time ngspice -b "$root/benches/model/chains.cir" > run.log 2>&1) || true
        echo "cpu_seconds = $(awk 'END { printf "%.1f", $1 + $2 }' "$chains/run.time")" >> "$chains/run.log"
        reached=$(awk '$1 == "stop_time" && $2 == "=" { print $3 }' "$chains/run.log")
        [ -n "$reached" ] && awk -v r="$reached" -v s="$stop" 'BEGIN { exit !(r >= s * (1 - 1e-5)) }' && break
        (( try == 2 )) && fail "the chains run in $chains stopped short twice"
        mv "$chains/run.log" "$chains/short.log"
    done

    # transitions dt_k = lag + slow_k - fast_k, the first placing the offset and the rest the errors
    awk -v lag="$(awk -v t="$t_dco" 'BEGIN { printf "%.9g", 11.5 * t / 20 }')" -v n="$ratio" -v t_dco="$t_dco" '
        $1 == "second" && $3 > 0 && $4 > 0 { dt[$2] = lag + $3 - $4; count++ }
        END {
            if (count != 12) exit 1
            lsb = (dt[12] - dt[1]) / 11
            if (!(lsb > 0)) exit 1
            printf "tdc_gain_%d = %.6g\n", n, lsb / (t_dco / 20)
            printf "tdc_arbiter_offset_s = %.6g\n", dt[1] - lsb
            for (k = 0; k < 12; k++) printf "tdc_inl_%d = %.6g\n", k, (dt[k + 1] - dt[1] - k * lsb) / lsb
        }' "$chains/run.log" > "$chains/tdc.params" || fail "tap edges missing in $chains/run.log"
}

tdc_transitions
awk 'FNR == NR { if ($2 == "=") value[$1] = $3; next } $2 == "=" && ($1 in value) { $3 = value[$1] } { print }' \
    "$out/chains/tdc.params" "$params" > "$out/corner.params"
params=$out/corner.params

# dither level of every cycle, which the model runs through from its own LFSR
awk '$1 == "cycle" {
        level = int($7 + 0.5)
        if ($7 - level > 0.1 || level - $7 > 0.1 || level < 0 || level > 3) { print "cycle " $2 ": level " $7 > "/dev/stderr"; exit 1 }
        print level
    }' "$folder/run.log" > "$out/levels.txt" || fail "a dither level in $folder/run.log is not 0 to 3"
{
    echo "ratio = $(param ratio)"
    echo "f_ref_hz = $(param f_ref)"
    echo "f_mid_hz = $(param f_mid)"
    echo "fit_a_hz = $(param fit_a)"
    echo "fit_b_hz = $(param fit_b)"
    echo "div_delay_s = $(param fb_delay)"
    echo "kp = $kp"
    echo "ki = $ki"
    echo "preset = $preset"
    echo "start_lag_s = $model_start"
    echo "cycles = $cycles"
} > "$out/step.params"
"$model" step "$params" "$out/step.params" "$out/model.txt" "$out/levels.txt" > "$out/model.log" 2>&1 \
    || fail "the model failed, see $out/model.log"
"$measure" agreement --ref 'v(ref)' --fb 'v(fb)' --vdd "$vdd" --held "$held" --model "$out/model.txt" \
    "$folder/settling.txt" > "$out/agreement.log" 2>&1 || fail "the comparison failed, see $out/agreement.log"
grep -q '^agreement_pct = ' "$out/agreement.log" || fail "no agreement_pct in $out/agreement.log"

echo "note: agreement_pct is the larger of the differences in 10-90% rise time and in peak phase move between the settling run and the model (txpll_model step) of the same loop, dithered through the same levels, started at the same first lag ($(awk -v t="$start_lag" 'BEGIN { printf "%.2f", t * 1e12 }') ps, less the dither block's latency of $(awk -v t="$latency" 'BEGIN { printf "%.2f", t * 1e12 }') ps in that cycle) with the fitted DCO, the TDC step, offset and transition errors of the converter on idle pumps at the run's own control voltages (gain $(awk '$1 ~ /^tdc_gain_/ { print $3 }' "$out/chains/tdc.params") of T_dco/20, offset $(awk '$1 == "tdc_arbiter_offset_s" { printf "%.2f", $3 * 1e12 }' "$out/chains/tdc.params") ps) and the rest of tests/cases/model/$corner.params, each lag series through a three-cycle median"
echo "note: the converter's chains run for the model's TDC took $(awk '$1 == "cpu_seconds" { sum += $3 } END { printf "%.1f", sum }' "$out"/chains/*.log) CPU seconds"
cat "$out/agreement.log"
