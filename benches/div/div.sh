#!/usr/bin/env bash
# standalone: eval "$(benches/env.sh tt build/work/div/tt)"; benches/div/div.sh [div4] [div6] [div_n]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/work/div}/div
blocks=${*:-"div4 div6 div_n"}
sweep=${DIV_SWEEP:-"1 2 2.5 3 4 5 6 7 8 10 12 14 16"}
mkdir -p "$dir"
rm -f "$dir"/*.log "$dir"/*.time

# supplies and the input, through two kit inverters
stimulus() {
    local supply=$1
    cat <<DECK
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.param period=${period}n
.options method=trap

* supplies, the divider on its own source for its power
vsup vdd 0 $supply
vdiv vdiv 0 $supply

* input, probed at the block for its switched capacitance
vin src 0 pulse(0 {vdd} 200p 20p 20p {period/2-20p} {period})
rin src in0 1k
xi1 0 vdd in0 in1 INVx1_ASAP7_75t_R
xi2 0 vdd in1 drive INVx1_ASAP7_75t_R
cwire drive 0 {0.15f*cap_scale}
Cwire_dco_out drive 0 {5.5f*cap_scale}   \$ as in txpll, dco to the three dividers and outbuf
vprobe drive in 0
DECK
}

# estimated wire on the output of div4 or div6, as in txpll
output_wire() {
    case $1 in
        div4) echo "Cwire_clk_cnt out 0 {2.7f*cap_scale*wire_scale}   \$ div4 up to the dll1 buffer and the counter" ;;
        div6) echo "Cwire_clk6 out 0 {1.5f*cap_scale*wire_scale}   \$ div6 up to the dll2 buffer" ;;
    esac
}

# random start on every internal net of the block, fixed seed
initial() {
    local block=$1 seed=$2
    [ "$seed" -gt 0 ] || return 0
    awk -v seed="$seed" -v vdd="$vdd" '
        BEGIN { srand(seed) }
        /^Cw/ { printf ".ic v(xdiv.%s)=%.3f\n", $2, rand() * vdd }
    ' "$root/spice/$block.sp"
}

# run completion and thresholds
levels() {
    cat <<DECK
let tend = time[length(time)-1]
let complete = tend gt ${stop}e-9*0.999
echo "complete = \$&complete"
meas tran vsupply avg v(vdd) from=150p to=${stop}n
let vhalf = vsupply/2
let vlow = vsupply/10
let vhigh = vsupply*0.9
let period = ${period}e-9
DECK
}

# edge rate of an output rising after time start, and the charge the block takes from its input
edge() {
    local output=$1 start=$2
    cat <<DECK
let edge_from = -1
meas tran edge_from when v($output)=\$&vlow rise=1 from=\$&$start
let edge_to = -1
meas tran edge_to when v($output)=\$&vhigh rise=1 from=\$&$start
let input = -1
meas tran input when v(in)=\$&vhalf rise=1 from=\$&$start
let charge_from = input - period/4
let charge_to = input + period/4
meas tran charge integ i(vprobe) from=\$&charge_from to=\$&charge_to
let rise_ps = (edge_to - edge_from)*1e12
let input_ff = charge/vsupply*1e15
echo "rise_ps = \$&rise_ps"
echo "input_ff = \$&input_ff"
DECK
}

# free-running divider: nine output periods from power-up or a random state, the last five measured
free_deck() {
    local block=$1 ratio=$2 freq=$3 seed=$4 supply
    supply="pwl(0 0 100p {vdd})"
    [ "$seed" -eq 0 ] || supply="{vdd}"
    stop=$(awk -v r="$ratio" -v p="$period" 'BEGIN { printf "%.6g", 0.2 + 9.5 * r * p }')
    echo "$block at $freq GHz, start $seed"
    stimulus "$supply"
    cat <<DECK

* block, loaded by a delay cell input, the phase detector and wire
xdiv vdiv 0 in out $block
cload out 0 {2f+0.15f*cap_scale}
$(output_wire "$block")
$(initial "$block" "$seed")

.tran 0.1p ${stop}n 0 ${tmax}p uic
.control
run
$(levels)
$(for k in 4 5 6 7 8 9; do echo "let rise$k = -1"; echo "meas tran rise$k when v(out)=\$&vhalf rise=$k"; done)
let before = rise8 - period
$(edge out before)
let gaps = vector(5)
let gaps[0] = rise5 - rise4
let gaps[1] = rise6 - rise5
let gaps[2] = rise7 - rise6
let gaps[3] = rise8 - rise7
let gaps[4] = rise9 - rise8
let fall = -1
meas tran fall when v(out)=\$&vhalf fall=1 from=\$&rise8
let cause = -1
meas tran cause when v(in)=\$&vhalf rise=1 from=\$&before
meas tran current avg i(vdiv) from=\$&rise4 to=\$&rise8
let ratio_min = vecmin(gaps)/period
let ratio_max = vecmax(gaps)/period
let ratio = (rise9 - rise4)/period/5
let period_ns = (rise9 - rise8)*1e9
let high_ns = (fall - rise8)*1e9
let duty = (fall - rise8)/(rise9 - rise8)
let delay_ps = (rise8 - cause)*1e12
let power_uw = -current*vsupply*1e6
echo "ratio_min = \$&ratio_min"
echo "ratio_max = \$&ratio_max"
echo "ratio = \$&ratio"
echo "period_ns = \$&period_ns"
echo "high_ns = \$&high_ns"
echo "duty = \$&duty"
echo "delay_ps = \$&delay_ps"
echo "power_uw = \$&power_uw"
.endc
.end
DECK
}

# div_n: free run (none from power-up), rst for width input cycles released phase after an input
# edge, then passes fb edges
count_deck() {
    local freq=$1 ratio=$2 seed=$3 phase=$4 run_cycles=$5 width=$6 passes=$7
    local supply level=0 assert assert_end release release_end
    supply="pwl(0 0 100p {vdd})"
    [ "$seed" -eq 0 ] || supply="{vdd}"
    [ "$run_cycles" -gt 0 ] || level="{vdd}"
    assert=$(awk -v c="$run_cycles" -v p="$period" 'BEGIN { printf "%.6g", 0.2 + (c + 0.55) * p }')
    release=$(awk -v a="$assert" -v p="$period" -v w="$width" -v f="$phase" 'BEGIN { printf "%.6g", a + (w - 0.55 + f) * p }')
    assert_end=$(awk -v a="$assert" 'BEGIN { printf "%.6g", a + 0.02 }')
    release_end=$(awk -v a="$release" 'BEGIN { printf "%.6g", a + 0.02 }')
    stop=$(awk -v a="$release" -v r="$ratio" -v n="$passes" -v p="$period" 'BEGIN { printf "%.6g", a + (n * r + 2) * p }')
    echo "div_n by $ratio at $freq GHz, start $seed"
    stimulus "$supply"
    cat <<DECK

* rst pulse and static sel, through kit inverters
vrst rsrc 0 pwl(0 $level ${assert}n $level ${assert_end}n {vdd} ${release}n {vdd} ${release_end}n 0)
rrst rsrc rst0 1k
xi3 0 vdd rst0 rst1 INVx1_ASAP7_75t_R
xi4 0 vdd rst1 rst INVx1_ASAP7_75t_R
vsel0 selsrc0 0 {vdd*$(( (ratio - 15) % 2 == 0 ))}
xi5 0 vdd selsrc0 sel0 INVx1_ASAP7_75t_R
vsel1 selsrc1 0 {vdd*$(( (ratio - 15) / 2 == 0 ))}
xi6 0 vdd selsrc1 sel1 INVx1_ASAP7_75t_R

* block, fb loaded by the fast chain's first cell, the phase detector and wire
xdiv vdiv 0 in sel0 sel1 rst fb div_n
cload fb 0 {2f+0.15f*cap_scale}
Cwire_fb fb 0 {1.2f*cap_scale*wire_scale}   \$ as in txpll, div_n up to the fast chain
$(initial div_n "$seed")

.tran 0.1p ${stop}n 0 ${tmax}p uic
.control
run
$(levels)
let asserted = -1
meas tran asserted when v(rst)=\$&vhalf rise=1 from=150p
let released = -1
meas tran released when v(rst)=\$&vhalf fall=1 from=150p
$(edge fb released)
$(for k in 2 3; do echo "let free$k = -1"; echo "meas tran free$k when v(fb)=\$&vhalf rise=$k from=150p"; done)
$(for k in $(seq 1 "$passes"); do echo "let rise$k = -1"; echo "meas tran rise$k when v(fb)=\$&vhalf rise=$k from=\$&released"; done)
let first_input = -1
meas tran first_input when v(in)=\$&vhalf rise=1 from=\$&released
let fall = -1
meas tran fall when v(fb)=\$&vhalf fall=1 from=\$&rise$((passes - 1))
let current = 0
meas tran current avg i(vdiv) from=\$&rise1 to=\$&rise$passes
let gaps = vector($((passes - 1)))
$(for k in $(seq 2 "$passes"); do echo "let gaps[$((k - 2))] = rise$k - rise$((k - 1))"; done)
let ratio_min = vecmin(gaps)/period
let ratio_max = vecmax(gaps)/period
let free_ratio = (free3 - free2)/period
if $run_cycles eq 0
  let free_ratio = $ratio
end
if free3 gt asserted
  let free_ratio = 0
end
let ratio = (rise$passes - rise1)/period/$((passes - 1))
let period_ns = (rise$passes - rise$((passes - 1)))*1e9
let high_ns = (fall - rise$((passes - 1)))*1e9
let duty = (fall - rise$((passes - 1)))/(rise$passes - rise$((passes - 1)))
let rst_cycles = floor((rise1 - first_input)/period) + 1
let delay_ps = (rise1 - first_input - (rst_cycles - 1)*period)*1e12
let setup_ps = (first_input - released)*1e12
let power_uw = -current*vsupply*1e6
echo "free_ratio = \$&free_ratio"
echo "ratio_min = \$&ratio_min"
echo "ratio_max = \$&ratio_max"
echo "ratio = \$&ratio"
echo "period_ns = \$&period_ns"
echo "high_ns = \$&high_ns"
echo "duty = \$&duty"
echo "rst_cycles = \$&rst_cycles"
echo "delay_ps = \$&delay_ps"
echo "setup_ps = \$&setup_ps"
echo "power_uw = \$&power_uw"
.endc
.end
DECK
}

# runs a deck, two at a time
launch() {
    local name=$1
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n || true; done
    ( cd "$dir"; TIMEFORMAT=%U; { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2> "$name.time" ) &
}

# same, waiting for the run
simulate() {
    local name=$1
    ( cd "$dir"; TIMEFORMAT=%U; { time ngspice -b "$name.sp" > "$name.log" 2>&1; } 2> "$name.time" )
}

# figure from a log, empty when the run stopped short
figure() {
    local name=$1 key=$2
    awk -v key="$key" '
        $1 == "complete" { complete = $3 + 0 }
        $1 == key && $2 == "=" { value = $3 }
        END { if (complete == 1 && value != "") printf "%.4g\n", value }
    ' "$dir/$name.log"
}

# a run works when every measured period rounds to the ratio
works() {
    local name=$1 ratio=$2 low high
    low=$(figure "$name" ratio_min)
    high=$(figure "$name" ratio_max)
    [ -n "$low" ] && [ -n "$high" ] || return 1
    awk -v l="$low" -v h="$high" -v r="$ratio" 'BEGIN { exit !(l > r - 0.25 && h < r + 0.25) }'
}

# contiguous working range around 4 GHz
edges() {
    local prefix=$1 ratio=$2 low="" high="" f
    for f in $sweep; do
        awk -v f="$f" 'BEGIN { exit !(f <= 4) }' || continue
        if works "${prefix}_sweep_$f" "$ratio"; then [ -n "$low" ] || low=$f; else low=""; fi
    done
    for f in $sweep; do
        awk -v f="$f" 'BEGIN { exit !(f >= 4) }' || continue
        works "${prefix}_sweep_$f" "$ratio" || break
        high=$f
    done
    echo "${prefix}_fmin_ghz = ${low:-0}"
    echo "${prefix}_fmax_ghz = ${high:-0}"
}

setup() {
    local freq=$1
    period=$(awk -v f="$freq" 'BEGIN { printf "%.6g", 1 / f }')
    tmax=$(awk -v p="$period" 'BEGIN { t = p * 1000 / 50; printf "%.3g", t < 5 ? t : 5 }')
    vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$SIGNOFF_HEADER")
}

# release phase at which the first input edge after rst stops counting, six halvings
release_window() {
    local low=0.3 high=0.99 middle step cycles
    setup 4
    for step in 1 2 3 4 5 6; do
        middle=$(awk -v l="$low" -v h="$high" 'BEGIN { printf "%.4f", (l + h) / 2 }')
        count_deck 4 16 0 "$middle" 0 16 2 > "$dir/div_n16_window_$step.sp"
        simulate "div_n16_window_$step"
        cycles=$(figure "div_n16_window_$step" rst_cycles)
        if [ "${cycles:-0}" = 16 ]; then low=$middle; else high=$middle; fi
        echo "$step $middle ${cycles:-0}" >> "$dir/window.txt"
    done
    count_deck 4 16 0 "$low" 0 16 2 > "$dir/div_n16_window.sp"
    simulate div_n16_window
}

# decks
rm -f "$dir/window.txt"
for block in $blocks; do
    case $block in
    div4|div6)
        ratio=${block#div}
        setup 4
        for seed in 0 1 2 3; do
            free_deck "$block" "$ratio" 4 "$seed" > "$dir/${block}_start_$seed.sp"
            launch "${block}_start_$seed"
        done
        for freq in $sweep; do
            setup "$freq"
            free_deck "$block" "$ratio" "$freq" 0 > "$dir/${block}_sweep_$freq.sp"
            launch "${block}_sweep_$freq"
        done
        ;;
    div_n)
        release_window &
        setup 4
        for ratio in 15 16 17; do
            count_deck 4 "$ratio" 0 0.4 $((4 * ratio)) 16 4 > "$dir/div_n${ratio}_start_0.sp"
            launch "div_n${ratio}_start_0"
        done
        seed=0
        for phase in 0.15 0.65 0.4; do
            seed=$((seed + 1))
            ratio=$((14 + seed))
            count_deck 4 "$ratio" "$seed" "$phase" $((4 * ratio)) 4 4 > "$dir/div_n${ratio}_start_$seed.sp"
            launch "div_n${ratio}_start_$seed"
        done
        for freq in $sweep; do
            setup "$freq"
            count_deck "$freq" 17 0 0.4 0 8 3 > "$dir/div_n17_sweep_$freq.sp"
            launch "div_n17_sweep_$freq"
        done
        ;;
    *)
        echo "div.sh: no block $block" >&2
        exit 1
        ;;
    esac
done
wait

# figures
failed=0
for block in $blocks; do
    case $block in
    div4|div6)
        ratio=${block#div}
        for key in ratio period_ns high_ns duty delay_ps rise_ps power_uw input_ff; do
            echo "${block}_$key = $(figure "${block}_start_0" "$key")"
        done
        good=0
        for seed in 0 1 2 3; do
            works "${block}_start_$seed" "$ratio" && good=$((good + 1))
        done
        echo "${block}_starts_good = $good"
        [ "$good" -eq 4 ] || failed=1
        edges "$block" "$ratio"
        ;;
    div_n)
        for ratio in 15 16 17; do
            for key in ratio period_ns high_ns duty rst_cycles delay_ps rise_ps power_uw input_ff; do
                echo "div_n${ratio}_$key = $(figure "div_n${ratio}_start_0" "$key")"
            done
        done
        good=0
        for name in div_n15_start_0 div_n16_start_0 div_n17_start_0 div_n15_start_1 div_n16_start_2 div_n17_start_3; do
            ratio=${name#div_n}
            ratio=${ratio%%_*}
            free=$(figure "$name" free_ratio)
            cycles=$(figure "$name" rst_cycles)
            if works "$name" "$ratio" && [ "${free:-0}" = "$ratio" ] && [ "${cycles:-0}" = "$ratio" ]; then
                good=$((good + 1))
            fi
        done
        echo "div_n_starts_good = $good"
        [ "$good" -eq 6 ] || failed=1
        setup_ps=$(figure div_n16_window setup_ps)
        echo "div_n_rst_setup_ps = $setup_ps"
        [ -n "$setup_ps" ] || failed=1
        edges div_n17 17
        ;;
    esac
done
echo "div_cpu_s = $(cat "$dir"/*.time | awk '{ s += $1 } END { printf "%.0f", s }')"
exit $failed
