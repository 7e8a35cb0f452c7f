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
[ -f "$params" ] || fail "no $params for the TDC figures"
for value in "$kp" "$ki" "$preset" "$held"; do
    [[ $value =~ ^[0-9]+$ ]] || fail "'$value' is not a whole number"
done

# .param value that the lock bench wrote for the settling run
param() {
    awk -v key="$1" '$1 == ".param" { split($2, pair, "="); if (pair[1] == key) value = pair[2] }
        END { if (value == "") exit 1; print value }' "$folder/setup.spice" || fail "no .param $1 in $folder/setup.spice"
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

echo "note: agreement_pct is the larger of the differences in 10-90% rise time and in peak phase move between the settling run and the model (txpll_model step) of the same loop, dithered through the same levels, started at the same first lag ($(awk -v t="$start_lag" 'BEGIN { printf "%.2f", t * 1e12 }') ps, less the dither block's latency of $(awk -v t="$latency" 'BEGIN { printf "%.2f", t * 1e12 }') ps in that cycle) with the fitted DCO and the TDC of tests/cases/model/$corner.params, each lag series through a three-cycle median"
cat "$out/agreement.log"
