#!/usr/bin/env bash
# usage: benches/tdc.sh [sweep], run by signoff once a corner, ratio and wire_scale;
# by hand, eval "$(benches/env.sh tt build/work/tdc/tt16 ratio=16)" first
set -euo pipefail

# Sign-off starts every run at once (signoff run -j 32), and this bench yields the cores to the
# lock bench, whose settling runs are the longest chain of the run.
renice -n 10 -p $$ > /dev/null || echo "note: the bench runs at its normal priority, because renice failed"

root=$(cd "$(dirname "$0")/.." && pwd)
measure=$root/build/bin/measure
mode=${1:-check}

# DLL line search shared with the lock bench, for the runs that do not lock from reset
source "$root/benches/corner.sh"
ratio=${SIGNOFF_RATIO:-16}
f_target=$(awk -v n="$ratio" 'BEGIN { printf "%.9g", n * 250e6 }')
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
half=$(awk -v vdd="$vdd" 'BEGIN { printf "%.6g", vdd / 2 }')

fail() {
    echo "tdc.sh: $*" >&2
    exit 1
}

# figure NAME from a log, which must hold exactly one number for it
figure() {
    local name=$1 log=$2 value
    value=$(awk -v key="$name" '$1 == key && $2 == "=" { value = $3 } END { print value }' "$log")
    [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no figure $name in $log"
    echo "$value"
}

# lock run timing
t_dco=$(calc "1 / ($ratio * 250e6)")
release=4e-9
lock_window=80e-9
end_cycles=8

# hold run timing
# The converter costs about a CPU minute a reference cycle, so sign-off reads two rows (codes 5 and 11,
# which hold bits 1 to 11 and keep bits 7 and 8 clear) and takes the step from the tap edges, while the
# sweep mode ramps dt 2 ps a cycle across all codes.
t_ref=4e-9
start=1e-9
settle=3.6e-9
lsb=$(calc "$t_dco / 20")
if [ "$mode" = sweep ]; then
    dt_list=$(awk -v lsb="$lsb" 'BEGIN { for (dt = 0.3 * lsb; dt <= 12.5 * lsb * 1.06 + 2e-12; dt += 2e-12) printf "%.6e ", dt }')
else
    [ "$mode" = check ] || fail "unknown mode '$mode'"
    dt_list=$(awk -v lsb="$lsb" 'BEGIN { printf "%.6e %.6e", 5.5 * lsb, 11.5 * lsb }')
fi
read -r -a dts <<< "$dt_list"
rows=${#dts[@]}
half_rows=$(((rows + 1) / 2))

# A rejected Newton step is fatal with the OSDI models, because the retry starts from the failed
# iterate. A charge tolerance of 1e-17 lets the step control see the small internal nodes of the kit
# cells and shorten the step before they swing, at about twice the time points of a plain 4 ps step,
# which stopped short in some of the hold runs. A run that stops short is repeated at the next
# setting (step, charge tolerance). xmu below one half damps the ringing of the stiff nodes.
lock_attempts="4e-12,1e-17 3e-12,1e-17"
hold_attempts="3e-12,1e-17 2e-12,1e-17"

# line of one dll locked from reset, its clock at ratio x 250 MHz through kit inverters and the divider
lock_deck() {
    local which=$1 step=$2 chgtol=$3 cells divide period stop
    if [ "$which" = 1 ]; then
        cells=5
        divide=4
    else
        cells=8
        divide=6
    fi
    period=$(calc "$divide * $t_dco")
    stop=$(calc "$release + $lock_window + ($end_cycles + 1) * $period")
    cat <<DECK
dll$which locked from reset, ratio $ratio
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/dll$which.sp"
.options klu method=trap xmu=0.4 chgtol=$chgtol

* supply
* vctrl starts at the reset level (0.72 vdd) that the pump's divider holds, so the long reset that
* precedes release in the loop need not be simulated.
vsup vdd 0 pwl(0 0 1n {vdd})
.ic v(xdll.vctrl)={0.72*vdd} v(vbn)={0.72*vdd}

* oscillator clock
vdco dco_source 0 pulse(0 {vdd} 1n 20p 20p $(calc "$t_dco / 2 - 20e-12") $t_dco)
rdco dco_source dco_in 100
xdco1 0 vdd dco_in dco_mid INVx1_ASAP7_75t_R
xdco2 0 vdd dco_mid dco INVx2_ASAP7_75t_R
xdiv vdd 0 dco clk div$divide

* reset
vrst rst_source 0 pwl(0 {vdd} $release {vdd} $(calc "$release + 20e-12") 0)
rrst rst_source rst_in 100
xrst1 0 vdd rst_in rst_mid INVx1_ASAP7_75t_R
xrst2 0 vdd rst_mid rst INVx1_ASAP7_75t_R

* blocks, the spare bias output loaded by a diode as in a pump
xbias vdd 0 ib$which spare bias
Nspare spare spare 0 0 nmos_rvt l=20n nfin=2
xdll vdd 0 clk rst ib$which vbn vbp lock dll$which

* sequencer input
xlock 0 vdd lock lockb INVx1_ASAP7_75t_R

.save v(rst) v(lock) v(xdll.line) v(xdll.tap$cells) v(xdll.vctrl) v(vbn) v(vbp)
.tran $step $stop 0 $step uic

.control
run
rusage time
let stop_time = time[length(time) - 1]
echo stop_time = \$&stop_time

* lock from reset
meas tran released when v(rst)=$half fall=1
meas tran locked when v(lock)=$half rise=1 td=$release
let lock${which}_ns = (locked - released) * 1e9
echo lock${which}_ns = \$&lock${which}_ns
meas tran lock_end find v(lock) at=$(calc "$stop - $period")
echo lock_end = \$&lock_end

* static error over the last cycles, line delay against one clock period
let index = 0
let sum = 0
while index < $end_cycles
  let from = $stop - (index + 3) * $period
  meas tran edge when v(xdll.line)=$half rise=1 td=\$&from
  let after = edge + $period / 2
  meas tran last when v(xdll.tap$cells)=$half rise=1 td=\$&after
  let sum = sum + last - edge
  let index = index + 1
end
let delta${which}_ps = (sum / $end_cycles - $period) * 1e12
let cell${which}_ps = sum / $end_cycles / $cells * 1e12
echo delta${which}_ps = \$&delta${which}_ps
echo cell${which}_ps = \$&cell${which}_ps

* bias at lock, averaged over the last cycles against the pump ripple
let from = $stop - $end_cycles * $period
meas tran vctrl${which} avg v(xdll.vctrl) from=\$&from to=$stop
meas tran vbn${which} avg v(vbn) from=\$&from to=$stop
meas tran vbp${which} avg v(vbp) from=\$&from to=$stop
echo vctrl${which} = \$&vctrl${which}
echo vbn${which} = \$&vbn${which}
echo vbp${which} = \$&vbp${which}
quit 0
.endc
.end
DECK
}

# reference and feedback source edges for rows first..last, fb dt behind ref; one more cycle ahead
# of the first row wakes the chains up
edges() {
    local offset=$1 first=$2 last=$3
    awk -v start="$start" -v t_ref="$t_ref" -v first="$first" -v last="$last" -v list="$dt_list" -v offset="$offset" 'BEGIN {
        split(list, dt, " ")
        printf "0 0"
        for (i = 0; i <= last - first + 1; i++) {
            row = first + (i > 0 ? i - 1 : 0)
            t = start + i * t_ref + offset * dt[row]
            printf " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", t, t + 20e-12, t + t_ref / 2, t + t_ref / 2 + 20e-12
        }
    }'
}

# vernier converter on held dll biases, dt ramped a cycle at a time
hold_deck() {
    local first=$1 last=$2 step=$3 chgtol=$4 stop
    stop=$(calc "$start + ($last - $first + 1) * $t_ref + $settle + 0.1e-9")
    cat <<DECK
vernier tdc on held dll biases, ratio $ratio, rows $first to $last
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/vdl_tdc.sp"
.options klu method=trap xmu=0.4 chgtol=$chgtol

* supply and held biases
* Both pumps hold with up, dn and rst low, their capacitors preset to the lock run's mean bias.
vsup vdd 0 {vdd}
.ic v(vdd)={vdd} v(vctrl1)=$vctrl1 v(vbn1)=$vbn1 v(vbp1)=$vbp1 v(vctrl2)=$vctrl2 v(vbn2)=$vbn2 v(vbp2)=$vbp2
xbias vdd 0 ib1 ib2 bias
xcp1 vdd 0 ib1 0 0 0 vctrl1 vbn1 vbp1 dll_cp
xcp2 vdd 0 ib2 0 0 0 vctrl2 vbn2 vbp2 dll_cp

* reference and feedback
vref ref_source 0 pwl($(edges 0 "$first" "$last"))
rref ref_source ref_in 100
xref1 0 vdd ref_in ref_mid INVx1_ASAP7_75t_R
xref2 0 vdd ref_mid ref INVx2_ASAP7_75t_R
vfb fb_source 0 pwl($(edges 1 "$first" "$last"))
rfb fb_source fb_in 100
xfb1 0 vdd fb_in fb_mid INVx1_ASAP7_75t_R
xfb2 0 vdd fb_mid fb INVx2_ASAP7_75t_R

xtdc vdd 0 ref fb vbn1 vbp1 vbn2 vbp2 $(for k in $(seq 0 11); do printf 'code%d ' "$k"; done)vdl_tdc

* logic inputs
$(for k in $(seq 0 11); do echo "xload$k 0 vdd code$k load$k INVx1_ASAP7_75t_R"; done)

.save v(vctrl1) v(vctrl2) $(for k in $(seq 0 11); do printf 'v(code%d) ' "$k"; done)$(for k in $(seq 1 12); do printf 'v(xtdc.slow%d) v(xtdc.fast%d) ' "$k" "$k"; done)
.tran $step $stop 0 $step uic

.control
run
rusage time
let stop_time = time[length(time) - 1]
echo stop_time = \$&stop_time

* bias drift over the run
let final = length(time) - 1
let drift1_mv = (v(vctrl1)[final] - $vctrl1) * 1e3
let drift2_mv = (v(vctrl2)[final] - $vctrl2) * 1e3
echo drift1_mv = \$&drift1_mv
echo drift2_mv = \$&drift2_mv

* captured word, one row a reference cycle
compose dts values $dt_list
let index = 1
while index <= $last - $first + 1
  let at = $start + index * $t_ref + $settle
  let dt = dts[index + $first - 2]
$(for k in $(seq 0 11); do echo "  meas tran bit$k find v(code$k) at=\$&at"; done)
  echo row \$&dt$(for k in $(seq 0 11); do printf ' $&bit%d' "$k"; done)
  let from = $start + index * $t_ref - 0.1n
$(for k in $(seq 1 12); do echo "  meas tran slow$k when v(xtdc.slow$k)=$half rise=1 td=\$&from"; echo "  meas tran fast$k when v(xtdc.fast$k)=$half rise=1 td=\$&from"; done)
$(for k in $(seq 1 12); do echo "  echo tap \$&index $k \$&slow$k \$&fast$k"; done)
  let index = index + 1
end
quit 0
.endc
.end
DECK
}

# one ngspice run that reaches its stop time, tried at each setting in turn
simulate_tdc() {
    local name=$1 attempts=$2 writer=$3 attempt step chgtol reached stop
    shift 3
    for attempt in $attempts; do
        IFS=, read -r step chgtol <<< "$attempt"
        "$writer" "$@" "$step" "$chgtol" > "$dir/$name.cir"
        stop=$(awk '$1 == ".tran" { print $3 }' "$dir/$name.cir")
        if ngspice -b "$dir/$name.cir" > "$dir/$name.log" 2>&1; then
            reached=$(awk '$1 == "stop_time" && $2 == "=" { print $3 }' "$dir/$name.log")
            if [ -n "$reached" ] && awk -v reached="$reached" -v stop="$stop" 'BEGIN { exit !(reached >= stop * (1 - 1e-6)) }'; then
                ! grep -q "Error: measure\|failed!" "$dir/$name.log" || fail "a measurement failed, see $dir/$name.log"
                return 0
            fi
        fi
        mv "$dir/$name.log" "$dir/${name}_${step}_$chgtol.log"
        echo "tdc.sh: $name at step $step s and chgtol $chgtol stopped short, see $dir/${name}_${step}_$chgtol.log" >&2
    done
    fail "no run of $name reached its stop time"
}

mkdir -p "$dir"
cd "$dir"

# DLLs locked from reset for the sweep; sign-off, which runs the bench 18 times, holds each line
# at the control voltage where its delay is one clock period, because a lock from reset costs
# about 12 CPU minutes a DLL
if [ "$mode" = sweep ]; then
    simulate_tdc lock1 "$lock_attempts" lock_deck 1 &
    first=$!
    simulate_tdc lock2 "$lock_attempts" lock_deck 2 &
    second=$!
    status=0
    wait "$first" || status=1
    wait "$second" || status=1
    [ "$status" -eq 0 ] || fail "a lock run failed"

    for which in 1 2; do
        log=$dir/lock$which.log
        lock_end=$(figure lock_end "$log")
        awk -v level="$lock_end" -v vdd="$vdd" 'BEGIN { exit !(level > vdd / 2) }' || fail "dll$which lock flag low at the end of $log"
        lock_ns=$(figure "lock${which}_ns" "$log")
        awk -v lock="$lock_ns" -v window="$lock_window" 'BEGIN { exit !(lock * 1e-9 + 20e-9 <= window) }' \
            || fail "dll$which locked at $lock_ns ns, too late for a settled static error in $log"
        echo "lock${which}_ns = $lock_ns"
        echo "delta${which}_ps = $(figure "delta${which}_ps" "$log")"
        declare "vctrl$which=$(figure "vctrl$which" "$log")"
        declare "vbn$which=$(figure "vbn$which" "$log")"
        declare "vbp$which=$(figure "vbp$which" "$log")"
        echo "cell${which}_ps = $(figure "cell${which}_ps" "$log")"
    done
    echo "note: both DLLs locked from reset on div4 and div6, and the converter holds their mean bias"
else
    dll_search
    echo "note: DLL lines held where their delay is one clock period (errors $dll_error1 and $dll_error2 ps); make tdc-sweep locks them from reset"
fi

# hold run, in two halves side by side for the sweep
if (( rows > 2 )); then
    simulate_tdc hold1 "$hold_attempts" hold_deck 1 "$half_rows" &
    first=$!
    simulate_tdc hold2 "$hold_attempts" hold_deck $((half_rows + 1)) "$rows" &
    second=$!
    status=0
    wait "$first" || status=1
    wait "$second" || status=1
    [ "$status" -eq 0 ] || fail "a hold run failed"
    logs=("$dir/hold1.log" "$dir/hold2.log")
else
    simulate_tdc hold1 "$hold_attempts" hold_deck 1 "$rows"
    logs=("$dir/hold1.log")
fi

# held bias drift, the larger of the runs
for name in drift1_mv drift2_mv; do
    cat "${logs[@]}" > "$dir/hold_all.log"
    echo "$name = $(awk -v key="$name" '$1 == key && $2 == "=" { if ($3 * $3 > worst * worst) worst = $3 } END { print worst + 0 }' "$dir/hold_all.log")"
done

# captured words, one row a reference cycle
table=$dir/tdc_n$ratio.txt
{
    printf 'dt'
    for k in $(seq 0 11); do printf ' code%d' "$k"; done
    printf '\n'
    awk '$1 == "row" { $1 = ""; sub(/^ /, ""); print }' "${logs[@]}"
} > "$table"
found=$(($(wc -l < "$table") - 1))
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
    # step from the tap edges of the lock-point row, where each stage decides at slow minus fast
    taps=$dir/taps_n$ratio.txt
    {
        echo "stage slow fast"
        awk '$1 == "tap" && $2 == 1 { print $3, $4, $5 }' "$dir/hold1.log"
    } > "$taps"
    "$measure" vernier "$taps" || fail "measure vernier failed on $taps"
    echo "note: step_ps from the tap edges of the converter at the lock point; make tdc-sweep ramps dt across all codes"
fi
