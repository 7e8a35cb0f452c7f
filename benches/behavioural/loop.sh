#!/usr/bin/env bash
# usage: eval "$(benches/env.sh tt build/work/NAME/tt)"; benches/behavioural/loop.sh [dco=spice] [divider=spice] [cycles=N]
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
source "$root/benches/corner.sh"

dco=behavioural
divider=behavioural
cycles=60
for argument in "$@"; do
    case $argument in
        dco=behavioural | dco=spice | divider=behavioural | divider=spice) declare "$argument" ;;
        cycles=[0-9]*) declare "$argument" ;;
        *) fail "unknown argument '$argument'" ;;
    esac
done
[ "$divider" = behavioural ] || [ "$dco" = spice ] || fail "the transistor divider needs the transistor oscillator"
(( cycles >= 40 && cycles <= 400 )) || fail "cycles $cycles outside 40..400"

dir=$SIGNOFF_DIR/behavioural-$dco-$divider
[ "$dco" = spice ] || step=1e-12
mkdir -p "$dir"
first_edge=20

# oscillator, gains and the time of the first FB edge
if [ "$dco" = behavioural ]; then
    k_dco=1.0e6
    preset=64
    t_first=1.0e-9
    f_centre=$(calc "$f_target - 0.3 * $k_dco")
    phase=$(calc "$ratio - $f_centre * ($t_first + 10e-12 + $start_lag)")
else
    band_search
    dco_fit
    dco_check
    if [ "$divider" = behavioural ]; then
        fb_first=$(calc "$(result preset start) + ($first_edge - 4) / $f_preset")
    fi
    t_first=$(calc "$fb_first - $start_lag - 10e-12")
fi
kp=$(awk -v a=$alpha -v k="$k_dco" -v f=$f_ref 'BEGIN { printf "%d", a / (20 * k / f) * 64 + 0.5 }')
ki=$(awk -v b=$beta -v k="$k_dco" -v f=$f_ref 'BEGIN { printf "%d", b / (20 * k / f) * 1024 + 0.5 }')
stop=$(calc "$t_first + ($cycles + 0.5) / $f_ref")

"$root/benches/cosim/build.sh" "$dir/loop.vvp" "$kp" "$ki" "$preset" behavioural_top \
    "$root/benches/behavioural/behavioural_top.sv" "$root/benches/behavioural/tdc_model.sv"

# code as rail nodes, LSB first
rail_bits() {
    local value=$1 width=$2 i
    for ((i = 0; i < width; i++)); do
        if (( (value >> i) & 1 )); then printf ' vio'; else printf ' 0'; fi
    done
}

oscillator() {
    if [ "$dco" = behavioural ]; then
        cat <<DECK
* oscillator as a phase integrator, in cycles
bphase 0 phase i = $f_centre + $k_dco * ((v(fine0) + 2 * v(fine1) + 4 * v(fine2) + 8 * v(fine3)
+ + 16 * v(fine4) + 32 * v(fine5) + 64 * v(fine6)) / {vdd} - $preset)
cphase phase 0 1
.ic v(phase)=$phase

* divider
bdiv fb 0 v = {vdd} / 2 * (1 + tanh(100 * sin(2 * pi * v(phase) / $ratio)))
DECK
    else
        cat <<DECK
* oscillator and the blocks it drives in the top
xfine_retime vdd 0 fine_clock fine0 fine1 fine2 fine3 fine4 fine5 fine6 gate0 gate1 gate2 gate3 gate4 gate5
+ gate6 fine_retime
xdco vdd 0$(rail_bits "$band" 6) gate0 gate1 gate2 gate3 gate4 gate5 gate6 out fine_clock dco
Cw3 fine_clock 0 {0.7f*cap_scale}
xoutbuf vdd 0 out clk_out outbuf
Cload clk_out 0 5f
xdiv_n vdd 0 out vio 0 div_rst fb div_n
xdiv4 vdd 0 out clk4 div4
xdiv6 vdd 0 out clk6 div6
Cw1 out 0 {0.15f*cap_scale}
Cw2 fb 0 {0.15f*cap_scale}
vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
rrst rst_source div_rst 100
.ic v(xdco.ring1)=0 v(xdco.ring2)={vdd}
DECK
    fi
}

if [ "$divider" = behavioural ] && [ "$dco" = spice ]; then
    divided="xidco 0 vio out out_b INVx1_ASAP7_75t_R"
    dco_input="~out_d"
    use_divider=vio
else
    divided=""
    dco_input="zero_d"
    use_divider=0
fi

setup loop "" step=$step
cat > "$dir/loop/loop.cir" <<DECK
txpll loop with a $dco oscillator and a $divider divider, N = $ratio
.include setup.spice
.csparam step={step}

vdd vdd 0 {vdd}
vio vio 0 {vdd}

* reference
vref ref_source 0 pulse(0 {vdd} $t_first 20p 20p 1.98n 4n)
rref ref_source ref 100

$(oscillator)

* tdc model and loop filter, cosimulated behind kit inverters
xiref 0 vio ref ref_b INVx1_ASAP7_75t_R
xifb 0 vio fb fb_b INVx1_ASAP7_75t_R
$divided
vrstn rstn 0 pwl(0 0 $(calc "$t_first + 1e-9") 0 $(calc "$t_first + 1.02e-9") {vdd})
ain [ref_b rstn fb_b ${divided:+out_b} $use_divider 0] [ref_d rstn_d fb_d ${divided:+out_d} use_d zero_d] bridge_in
aloop [~ref_d rstn_d ~fb_d $dco_input use_d] [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ~f6 ~f5 ~f4 ~f3 ~f2 ~f1 ~f0] loop
.model loop d_cosim simulation="ivlng" sim_args=["$dir/loop.vvp"] delay=5p
afine [f6 f5 f4 f3 f2 f1 f0] [fine_b6 fine_b5 fine_b4 fine_b3 fine_b2 fine_b1 fine_b0] bridge_out
xif0 0 vio fine_b0 fine0 INVx1_ASAP7_75t_R
xif1 0 vio fine_b1 fine1 INVx1_ASAP7_75t_R
xif2 0 vio fine_b2 fine2 INVx1_ASAP7_75t_R
xif3 0 vio fine_b3 fine3 INVx1_ASAP7_75t_R
xif4 0 vio fine_b4 fine4 INVx1_ASAP7_75t_R
xif5 0 vio fine_b5 fine5 INVx1_ASAP7_75t_R
xif6 0 vio fine_b6 fine6 INVx1_ASAP7_75t_R
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.options method=trap
.control
save v(ref) v(fb) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6)
tran \$&step $stop 0 \$&step uic
let fine = (v(fine0) + 2 * v(fine1) + 4 * v(fine2) + 8 * v(fine3) + 16 * v(fine4) + 32 * v(fine5) + 64 * v(fine6)) / $vdd
set wr_singlescale
set wr_vecnames
wrdata $dir/loop.txt v(ref) v(fb) fine
let stop_time = time[length(time) - 1]
echo stop_time = \$&stop_time
.endc
.end
DECK

simulate loop "$dir/loop/loop.cir" "$stop"
grep '^tdc ' "$dir/loop/run.log" > "$dir/tdc.txt" || fail "no TDC model lines in $dir/loop/run.log"

# figures from the tdc model, one line a reference cycle, settling about the mean of the last cycles
awk -v fine="$(awk 'END { print $NF }' "$dir/loop.txt")" -v kp="$kp" -v ki="$ki" -v k="$k_dco" \
    -v held=$held_cycles -v band="$(calc "1e12 / (20 * $f_target)")" '
    { delay[++n] = $3 }
    END {
        if (n < held + 8) { print "loop.sh: only " n " reference cycles" > "/dev/stderr"; exit 1 }
        low = high = delay[n]
        for (i = n - held + 1; i <= n; i++) {
            if (delay[i] < low) low = delay[i]
            if (delay[i] > high) high = delay[i]
            centre += delay[i] / held
        }
        settled = 1
        for (i = n; i >= 1; i--)
            if (delay[i] - centre > band || centre - delay[i] > band) { settled = i + 1; break }
        printf "k_dco_mhz = %.4g\nkp = %d\nki = %d\n", k / 1e6, kp, ki
        printf "initial_phase_error_ps = %.1f\n", delay[1] - centre
        printf "settle_cycles = %d\n", settled - 1
        printf "phase_pp_ps = %.1f\n", high - low
        printf "phase_mean_ps = %.1f\n", centre
        printf "fine_final = %.2f\n", fine
        if (n - settled + 1 < held) { print "loop.sh: not settled " held " cycles before the end" > "/dev/stderr"; exit 1 }
    }' "$dir/tdc.txt"
