#!/usr/bin/env bash
# usage: benches/logic.sh, from signoff as a bench with no corners or by hand
set -euo pipefail

# Sign-off starts every run at once (signoff run -j 48), and this bench yields the cores to the
# lock bench, whose settling runs are the longest chain of the run.
renice -n 10 -p $$ > /dev/null || echo "note: the bench runs at its normal priority, because renice failed"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/logic-bench}
model=$root/build/bin/txpll_model
params=$root/tests/cases/model
cases="cold_start_15 cold_start_16 cold_start_17 ratio_16_to_17 ref_high ref_low dll_never_locks
    dco_gain_low drift_band_change loss_of_lock_restart band_sweep_tt band_sweep_ss band_sweep_ff"
mkdir -p "$dir"

fail() {
    echo "logic.sh: $*" >&2
    exit 1
}

make -s -C "$root" build/bin/txpll_model > "$dir/build.log" 2>&1 || fail "the model does not build, see $dir/build.log"

# cases closing the logic's loops around the model at tt, band sweep at every corner
status=0
"$model" bench "$params/tt.params" "$params/tt.params" "$params/ss.params" "$params/ff.params" \
    > "$dir/bench.out" 2> "$dir/bench.err" || status=$?
grep '^case ' "$dir/bench.out" || true
failures=0
for name in $cases; do
    line=$(grep "^case $name: " "$dir/bench.out" || true)
    if [ -z "$line" ]; then
        echo "case $name: FAIL, no result (model exit $status: $(head -c 300 "$dir/bench.err"))"
        failures=$((failures + 1))
    elif [[ $line != "case $name: pass,"* ]]; then
        failures=$((failures + 1))
    fi
done
echo "failures = $failures"

# Icarus reset test, whose figure passes through as it is printed
make -s -C "$root" logic-reset > "$dir/reset.out" 2>&1 || true
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$dir/reset.out")
[ "$(printf '%s\n' "$unknowns" | grep -c .)" = 1 ] \
    || fail "no single reset_unknowns line from make logic-reset, see $dir/reset.out"
echo "reset_unknowns = $unknowns"

# model figures at tt for the record, printed as notes because the model bench judges them
if "$model" figures "$params/tt.params" > "$dir/figures.out" 2> "$dir/figures.err"; then
    awk '$1 ~ /^coldstart_us_/ && $3 > worst { worst = $3 } END { print "note: model at tt with typed-in parameters, coldstart_us " worst }' "$dir/figures.out"
    grep -E '^((bw_mhz|peaking_db|jitter_ps|spur_dbc)_1[5-7]|speed_us_per_cpu_s) = ' "$dir/figures.out" \
        | sed 's/^\([a-z0-9_]*\) = /note: model at tt with typed-in parameters, \1 /'
    echo "note: jitter and spur rest on placeholder noise parameters and are estimates"
else
    echo "note: model figures at tt did not run: $(head -c 300 "$dir/figures.err")"
fi
