#!/usr/bin/env bash
# standalone: eval "$(benches/env.sh tt build/work/dco/tt)"; benches/dco.sh
set -euo pipefail

# Sign-off starts every run at once (signoff run -j 32), and this bench yields the cores to the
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

threshold=$(awk -v vdd="$vdd" 'BEGIN { printf "%.6g", vdd / 2 }')

# source level that puts a bit on its inverter output
complement() {
    if (( $1 )); then echo 0; else echo "$vdd"; fi
}

# one point, up to three tries with a shorter step and a longer run
point() {
    local band=$1 fine=$2 bit try
    for ((bit = 0; bit < 6; bit++)); do
        echo "alter vband$bit dc = $(complement $(( (band >> bit) & 1 )))"
    done
    for ((bit = 0; bit < 7; bit++)); do
        echo "alter vfine$bit dc = $(complement $(( (fine >> bit) & 1 )))"
    done
    echo "let found = 0"
    for try in 1 2 3; do
        cat <<POINT
if found = 0
  let step = period / 50 / $try
  if step > 3e-12 / $try
    let step = 3e-12 / $try
  end
  let settle = period * 3
  if settle < 1e-9
    let settle = 1e-9
  end
  let stop = (settle + period * 9) * $try
  tran \$&step \$&stop 0 \$&step uic
  let reached = time[length(time) - 1]
  let first = 0
  let last = 0
  let current = 0
  let high = 0
  let low = 0
  meas tran first when v(out)=$threshold rise=2 td=\$&settle
  meas tran last when v(out)=$threshold rise=8 td=\$&settle
  meas tran current avg i(vdco) from=\$&first to=\$&last
  meas tran high when v(clk_out)=$threshold rise=4 td=\$&settle
  meas tran low when v(clk_out)=$threshold fall=1 td=\$&high
  if reached >= stop * 0.999
    if first > 0
      if last > first
        if low > high
          let found = 1
        end
      end
    end
  end
end
POINT
    done
    cat <<POINT
if found = 1
  let period = (last - first) / 6
  let freq = 1 / period
  let power = -current * $vdd
  let duty = (low - high) / period
  echo row $band $fine \$&freq \$&power \$&duty
else
  echo failed $band $fine
end
set period_text = "\$&period"
destroy all
let period = \$period_text
POINT
}

# one deck for bands first to last, from a guess of the first period
sweep_deck() {
    local name=$1 first=$2 last=$3 guess=$4 bit band
    {
        cat <<DECK
dco band sweep, bands $first to $last
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.options method=trap

* supplies
vdd vdd 0 {vdd}
vdco vdco 0 {vdd}

* codes through kit inverters, each source holding the complement of its bit
DECK
        for ((bit = 0; bit < 6; bit++)); do
            echo "vband$bit band${bit}_n 0 0"
            echo "xband$bit 0 vdd band${bit}_n band$bit INVx1_ASAP7_75t_R"
        done
        for ((bit = 0; bit < 7; bit++)); do
            echo "vfine$bit fine${bit}_n 0 0"
            echo "xfine$bit 0 vdd fine${bit}_n fine$bit INVx1_ASAP7_75t_R"
        done
        cat <<DECK

* oscillator
xdco vdco 0 band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 out dco
Cw1 out 0 {0.15f*cap_scale}

* next stages, divider at 16
xoutbuf vdd 0 out clk_out outbuf
Cserializer clk_out 0 {5f*cap_scale}
xdiv_n vdd 0 out vdd 0 0 fb div_n
xdiv4 vdd 0 out clk4 div4
xdiv6 vdd 0 out clk6 div6
Cw2 clk_out 0 {0.15f*cap_scale}
Cw3 fb 0 {0.15f*cap_scale}
Cw4 clk4 0 {0.15f*cap_scale}
Cw5 clk6 0 {0.15f*cap_scale}

.control
set num_threads=1
* each point starts from all nodes at ground (uic), which kicks the ring and needs no
* operating point (the dividers have none that converges). The period is averaged over
* 6 cycles from the second edge after 3 periods or 1 ns, whichever is longer. By then
* the code lines and the ring amplitude have settled, and the edge clears the step that
* spans td, where meas can misplace a crossing by up to one step. Steps above about
* 4 ps stall the BSIM-CMG Newton iterations on the fast edges, so they are held to
* 3 ps and halved on a retry.
save v(out) v(clk_out) vdco#branch
let period = $guess
DECK
        for ((band = first; band <= last; band++)); do
            point "$band" 0
            point "$band" 127
        done
        cat <<DECK
.endc
.end
DECK
    } > "$dir/$name.cir"
}

# sweep in two parts side by side, split where their run times are about equal
sweep_deck dco_low 0 22 800e-12
sweep_deck dco_high 23 63 550e-12
ngspice -b "$dir/dco_low.cir" > "$dir/dco_low.log" 2>&1 &
low=$!
ngspice -b "$dir/dco_high.cir" > "$dir/dco_high.log" 2>&1 &
high=$!
low_status=0
high_status=0
wait $low || low_status=$?
wait $high || high_status=$?
(( low_status == 0 )) || fail "ngspice failed, see $dir/dco_low.log"
(( high_status == 0 )) || fail "ngspice failed, see $dir/dco_high.log"
for log in "$dir/dco_low.log" "$dir/dco_high.log"; do
    if grep -q '^failed ' "$log"; then
        fail "no steady oscillation at $(grep '^failed ' "$log" | head -1 | cut -d' ' -f2-), see $log"
    fi
done
awk '$1 == "row"' "$dir/dco_low.log" "$dir/dco_high.log" > "$rows"
[ "$(wc -l < "$rows")" -eq 128 ] || fail "$(wc -l < "$rows") of 128 points in $dir/dco_low.log and dco_high.log"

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
