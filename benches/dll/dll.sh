#!/usr/bin/env bash
# locks both DLLs from reset and prints lock time, static error, cell delay and bias of each
# standalone: eval "$(benches/env.sh tt build/work/dll/tt)"; benches/dll/dll.sh [ratio] [1|2]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
ratio=${1:-${SIGNOFF_RATIO:-16}}
which_dlls=${2:-"1 2"}
dir=${SIGNOFF_DIR:-$root/build/work/dll}
stop_ns=${DLL_STOP_NS:-110}
step_ps=${DLL_STEP_PS:-4}
release_ns=20
half=$(awk -v vdd="${SIGNOFF_VDD:-0.7}" 'BEGIN { printf "%.6g", vdd / 2 }')
mkdir -p "$dir"

# one deck a DLL, run side by side, because a deck holding both steps at the edges of either
# (the divider input is the only clock source, as in the loop)
write_deck() {
    local which=$1 cells divide t_dco period tap clock_wire bias_wire bias_reason
    if [ "$which" = 1 ]; then
        cells=5
        divide=4
        clock_wire="Cwire_clk_cnt clk 0 {2.7f*cap_scale*wire_scale}   \$ as in txpll, div4 up to the dll1 buffer and the counter"
        bias_wire=10.6f
        bias_reason="1.5 in txpll through the dither, 9.1 in vdl_tdc along the slow chain"
    else
        cells=8
        divide=6
        clock_wire="Cwire_clk6 clk 0 {1.5f*cap_scale*wire_scale}   \$ as in txpll, div6 up to the dll2 buffer"
        bias_wire=9.9f
        bias_reason="0.8 in txpll to the fast chain, 9.1 in vdl_tdc along it"
    fi
    t_dco=$(awk -v n="$ratio" 'BEGIN { printf "%.9g", 1 / (n * 250e6) }')
    period=$(awk -v n="$ratio" -v d="$divide" 'BEGIN { printf "%.9g", d / (n * 250e6) }')
    tap=xdll.tap$cells
    local waves=""
    [ -n "${DLL_WAVES:-}" ] && waves="write dll${which}_n$ratio.raw v(xdll.vctrl) v(vbp) v(lock) v(xdll.up) v(xdll.dn) v(xdll.line) v($tap) v(xdll.tap1) v(clk)"
    cat <<DECK
dll$which lock from reset, ratio $ratio
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$root/spice/dll$which.sp"
* xmu below one half damps the ringing of the stiff nodes inside the kit cells
.options klu method=trap xmu=0.4 chgtol=1e-17

* supplies ramped from zero, so every dynamic node starts from a power-up state
vsup vdd 0 pwl(0 0 1n {vdd})
vbias vddb 0 pwl(0 0 1n {vdd})
vdrive vddd 0 pwl(0 0 1n {vdd})

* oscillator clock at ratio x 250 MHz through kit inverters, divided by $divide
vdco source 0 pulse(0 {vdd} 0.5n 20p 20p $(awk -v p="$t_dco" 'BEGIN { printf "%.9g", p / 2 - 20e-12 }') $t_dco)
rdco source dco_in 100
xdco1 0 vddd dco_in dco_mid INVx1_ASAP7_75t_R
xdco2 0 vddd dco_mid dco INVx2_ASAP7_75t_R
xdiv vddd 0 dco clk div$divide

* reset released at $release_ns ns
vrst rst_source 0 pwl(0 {vdd} ${release_ns}n {vdd} ${release_ns}.02n 0)
rrst rst_source rst_in 100
xrst1 0 vddd rst_in rst_mid INVx1_ASAP7_75t_R
xrst2 0 vddd rst_mid rst INVx1_ASAP7_75t_R

* blocks, the unused bias output loaded by a diode as in a pump
xbias vddb 0 ib$which spare bias
Nspare spare spare 0 0 nmos_rvt l=20n nfin=2
xdll vdd 0 clk rst ib$which vbn vbp lock dll$which

* estimated wires of the chip outside the dll block
Cwire_dco_out dco 0 {5.5f*cap_scale}   \$ as in txpll, dco to the three dividers and outbuf
$clock_wire
Cwire_vbn vbn 0 {$bias_wire*cap_scale*wire_scale}   \$ $bias_reason
Cwire_vbp vbp 0 {$bias_wire*cap_scale*wire_scale}   \$ as Cwire_vbn

.control
set noaskquit

* a run that stops short is repeated with a shorter step, at most twice
let step = ${step_ps}e-12
let done = 0
while done = 0
  tran \$&step ${stop_ns}n 0 \$&step uic
  let stop_time = time[length(time)-1]
  if stop_time > ${stop_ns}e-9*0.999
    let done = 1
  else
    echo "dll$which: run with step \$&step ended early at \$&stop_time"
    destroy all
    let step = step/2
    if step < 0.9e-12
      quit 1
    end
  end
end

* lock from reset
meas tran release when v(rst)=$half fall=1 td=$((release_ns - 1))n
meas tran locked when v(lock)=$half rise=1 td=${release_ns}.1n
let lock${which}_ns = (locked - release)*1e9
echo "lock${which}_ns = \$&lock${which}_ns"

* static error, line delay from the buffered clock against one period over the last cycles
let period = $period
let count = 12
let index = 0
let sum = 0
while index < count
  let from = ${stop_ns}e-9 - (index + 3)*period
  meas tran edge when v(xdll.line)=$half rise=1 td=\$&from
  let after = edge + period/2
  meas tran last when v($tap)=$half rise=1 td=\$&after
  let sum = sum + last - edge
  let index = index + 1
end
let delta${which}_ps = (sum/count - period)*1e12
let cell${which}_ps = sum/count/$cells*1e12
echo "delta${which}_ps = \$&delta${which}_ps"
echo "cell${which}_ps = \$&cell${which}_ps"

* bias at lock
let final = length(time) - 1
let vctrl${which} = v(xdll.vctrl)[final]
let vbn${which} = v(vbn)[final]
let vbp${which} = v(vbp)[final]
echo "vctrl${which} = \$&vctrl${which}"
echo "vbn${which} = \$&vbn${which}"
echo "vbp${which} = \$&vbp${which}"

* supply power over the last 20 cycles
let from = ${stop_ns}e-9 - 20*period
meas tran dll_current avg i(vsup) from=\$&from to=${stop_ns}n
meas tran bias_current avg i(vbias) from=\$&from to=${stop_ns}n
let power${which}_uw = -dll_current*v(vdd)[final]*1e6
let bias${which}_uw = -bias_current*v(vdd)[final]*1e6
echo "power${which}_uw = \$&power${which}_uw"
echo "bias${which}_uw = \$&bias${which}_uw"
$waves
quit 0
.endc
.end
DECK
}

status=0
for which in $which_dlls; do
    write_deck $which > "$dir/dll${which}_n$ratio.sp"
    (cd "$dir" && ngspice -b "dll${which}_n$ratio.sp" > "dll${which}_n$ratio.log" 2>&1) &
done
for job in $(jobs -p); do
    wait "$job" || status=1
done
for which in $which_dlls; do
    log=$dir/dll${which}_n$ratio.log
    grep -q "^power${which}_uw = [-0-9]" "$log" || { echo "dll.sh: dll$which run failed, see $log" >&2; status=1; }
    grep -E '^[a-z0-9_]+ = ' "$log" || true
done
exit $status
