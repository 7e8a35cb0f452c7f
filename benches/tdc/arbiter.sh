#!/usr/bin/env bash
# usage: benches/tdc/arbiter.sh, after eval "$(benches/env.sh CORNER build/work/NAME/CORNER)"
set -euo pipefail

dir=$SIGNOFF_DIR
half=$(awk -v vdd="$SIGNOFF_VDD" 'BEGIN { printf "%.6g", vdd / 2 }')

fail() {
    echo "arbiter.sh: $*" >&2
    exit 1
}

# Each run takes one decision at dt = 30 ps of the wrong sign, then the decision under test, so the
# hold latch is written in both directions. The second stop edge is at 5.5 ns plus dt.
run() {
    local name=$1 first=$2 dt=$3
    cat > "$dir/$name.cir" <<DECK
arbiter decision at dt = $dt
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.options klu method=trap

* supply ramped from zero, because the operating point of the latch fails to converge when cold
vsup vdd 0 pwl(0 0 0.2n {vdd})

* start at 0.5 ns and 5.5 ns, stop at 0.5 ns + first and 5.5 ns + dt
vstart start_source 0 pwl(0 0 0.5n 0 0.52n {vdd} 2.5n {vdd} 2.52n 0 5.5n 0 5.52n {vdd} 7.5n {vdd} 7.52n 0)
vstop stop_source 0 pwl(0 0 {0.5n+($first)} 0 {0.52n+($first)} {vdd} {1.5n+($first)} {vdd} {1.52n+($first)} 0
+ {5.5n+($dt)} 0 {5.52n+($dt)} {vdd} {6.5n+($dt)} {vdd} {6.52n+($dt)} 0)
rstart start_source start_in 100
xstart1 0 vdd start_in start_mid INVx1_ASAP7_75t_R
xstart2 0 vdd start_mid start INVx2_ASAP7_75t_R
rstop stop_source stop_in 100
xstop1 0 vdd stop_in stop_mid INVx1_ASAP7_75t_R
xstop2 0 vdd stop_mid stop INVx2_ASAP7_75t_R

xarbiter vdd 0 start stop q arbiter
xload 0 vdd 0 q qn DFFHQNx1_ASAP7_75t_R

.tran 1p 9n 0 1p uic
.control
set numdgt=12
run
let stop_time = time[length(time) - 1]
print stop_time
meas tran first find v(q) at=4n
meas tran edge when v(stop)=$half rise=2
meas tran held find v(q) at=8.9n
let resolve = 0
if abs(held - first) > $half
  meas tran change when v(q)=$half cross=LAST
  let resolve = change - edge
end
echo first = \$&first
echo held = \$&held
echo resolve = \$&resolve
quit 0
.endc
.end
DECK
    ngspice -b "$dir/$name.cir" > "$dir/$name.log" 2>&1 || fail "ngspice failed, see $dir/$name.log"
    awk '$1 == "stop_time" && $2 == "=" { reached = $3 } END { exit !(reached >= 9e-9 - 1e-12) }' "$dir/$name.log" \
        || fail "$name stopped short, see $dir/$name.log"
    ! grep -q "Error: measure" "$dir/$name.log" || fail "a measurement failed, see $dir/$name.log"
}

value() {
    awk -v key="$2" '$1 == key && $2 == "=" { value = $3 } END { print value }' "$dir/$1.log"
}

high() {
    awk -v v="$(value "$1" held)" -v half="$half" 'BEGIN { exit !(v > half) }'
}

# threshold, by bisection
low=-20e-12
upper=20e-12
for step in $(seq 1 14); do
    middle=$(awk -v a="$low" -v b="$upper" 'BEGIN { printf "%.6e", (a + b) / 2 }')
    run arbiter_search 30e-12 "$middle"
    if high arbiter_search; then upper=$middle; else low=$middle; fi
done
threshold=$(awk -v a="$low" -v b="$upper" 'BEGIN { printf "%.6e", (a + b) / 2 }')

# 1 ps either side, from the opposite decision
run arbiter_early -30e-12 "$(awk -v t="$threshold" 'BEGIN { printf "%.6e", t + 1e-12 }')"
run arbiter_late 30e-12 "$(awk -v t="$threshold" 'BEGIN { printf "%.6e", t - 1e-12 }')"
high arbiter_early || fail "start 1 ps early did not set q"
! high arbiter_late || fail "start 1 ps late did not clear q"

awk -v t="$threshold" 'BEGIN { printf "threshold_ps = %.4g\n", t * 1e12 }'
awk -v t="$(value arbiter_early resolve)" 'BEGIN { printf "set_ps = %.4g\n", t * 1e12 }'
awk -v t="$(value arbiter_late resolve)" 'BEGIN { printf "clear_ps = %.4g\n", t * 1e12 }'
