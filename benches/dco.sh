#!/usr/bin/env bash
# standalone: eval "$(benches/env.sh tt build/work/dco/tt)"; benches/dco.sh
set -euo pipefail

# Sign-off starts every run at once (signoff run -j 48), and this bench yields the cores to the
# lock bench, whose settling runs are the longest chain of the run.
renice -n 10 -p $$ > /dev/null || echo "note: the bench runs at its normal priority, because renice failed"

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:?dco.sh: SIGNOFF_DIR is not set}
vdd=${SIGNOFF_VDD:?dco.sh: SIGNOFF_VDD is not set}
measure=$root/build/bin/measure
rows=$dir/dco_rows.txt
table=$dir/dco_bands.txt

fail() {
    echo "dco.sh: $*" >&2
    exit 1
}

half=$(awk -v vdd="$vdd" 'BEGIN { printf "%.6g", vdd / 2 }')

# deck parameters
{
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    for pair in "supply=$vdd" "half=$half" first_band=0 last_band=63 cycles=3 settle_time=1.2e-9 settle_cycles=3 \
        switch_rise=2 settle_share=0.004 step_share=0.038 edge=10e-12 edge_delay=30e-12 probe_step=1.8e-12 \
        probe_stop=1.6e-9 probe_start=3 probe_end=5 probe_margin=0.1 band_margin=0.05 overlap_margin=0.02; do
        echo ".param $pair"
        echo ".csparam $pair"
    done
} > "$dir/params.spice"

(cd "$dir" && /usr/bin/time -f "%U %S" -o sweep.time ngspice -b "$root/benches/dco/sweep.cir" > sweep.log 2>&1) ||
    fail "ngspice failed, see $dir/sweep.log"
echo "dco.sh: the sweep took $(awk '{ printf "%.0f", $1 + $2 }' "$dir/sweep.time") CPU seconds" >&2
if grep -q '^failed' "$dir/sweep.log"; then
    fail "no steady oscillation at $(grep '^failed' "$dir/sweep.log" | head -1), see $dir/sweep.log"
fi
awk '$1 == "row"' "$dir/sweep.log" | sort -k2,2n -k3,3n > "$rows"
awk '$1 == "row" { seen[$2, $3]++ } END {
    for (band = 0; band < 64; band++)
        if (seen[band, 0] != 1 || seen[band, 127] != 1) exit 1
    exit NR == 0
}' "$rows" || fail "$(wc -l < "$rows") rows in $dir/sweep.log, not each band once at fine 0 and 127"

# coverage
{
    echo "band fine freq"
    awk '{ print $2, $3, $4 }' "$rows"
} > "$table"
"$measure" bands "$table" || fail "measure bands failed on $table"

# figures near 4 GHz, from the band whose middle lies nearest
awk -v target=4e9 '
    { freq[$2, $3] = $4; power[$2, $3] = $5; duty[$2, $3] = $6; bands = $2 + 1 }
    END {
        best = -1
        for (b = 1; b < bands - 1; b++) {
            middle = (freq[b, 0] + freq[b, 127]) / 2
            if (best < 0 || (middle - target)^2 < distance) { best = b; distance = (middle - target)^2 }
        }
        b = best
        low = freq[b, 0]; high = freq[b, 127]
        share = (target - low) / (high - low)
        if (share < 0) share = 0
        if (share > 1) share = 1
        printf "fine_range_mhz = %.4g\n", (high - low) / 1e6
        printf "fine_step_mhz = %.4g\n", (high - low) / 127 / 1e6
        printf "band_step_mhz = %.4g\n", ((freq[b + 1, 0] + freq[b + 1, 127]) - (freq[b - 1, 0] + freq[b - 1, 127])) / 4 / 1e6
        printf "band_at_4ghz = %d\n", b
        printf "fine_at_4ghz = %d\n", share * 127 + 0.5
        printf "dco_power_mw = %.4g\n", (power[b, 0] + share * (power[b, 127] - power[b, 0])) * 1e3
        printf "outbuf_duty_pct = %.4g\n", (duty[b, 0] + share * (duty[b, 127] - duty[b, 0])) * 100
    }
' "$rows"
