#!/usr/bin/env bash
# delay cell against vctrl: rising and falling delay of a mid-chain cell, and the width of a 1 ns pulse after 12 cells
# standalone: eval "$(benches/env.sh tt build/work/dll/tt)"; benches/dll/cell.sh ["vctrl list" [clock period]]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/work/dll}
points=${1:-"0.28 0.30 0.32 0.34 0.36 0.40 0.50 0.70"}
period=${2:-}
if [ -n "$period" ]; then
    source="pulse(0 {vdd} 10n 20p 20p {$period/2-20p} $period)"
    after=13.9n
else
    source="pulse(0 {vdd} 10n 20p 20p 0.98n 20n)"
    after=9.9n
fi
mkdir -p "$dir"
deck=$dir/cell.sp
log=$dir/cell.log

{
    echo "delay cell against vctrl"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo "* xmu below one half damps the ringing of the stiff nodes inside the kit cells"
    echo ".options klu method=trap xmu=0.4 chgtol=1e-17"
    echo
    echo "* supply ramped from zero, bias from the pump block with vctrl forced, pulse once vbp has settled"
    echo "vsup vdd 0 pwl(0 0 0.5n {vdd})"
    echo "vctrl vctrl 0 pwl(0 0 0.5n 0.4)"
    echo "xbias vdd 0 ib1 ib2 bias"
    echo "xcp vdd 0 ib1 0 0 0 vctrl vbn vbp dll_cp"
    echo "Cwire_vbn vbn 0 {15.3f*cap_scale*wire_scale}   \$ whole vbn1 wire, 4.7 in dll1, 1.5 in txpll, 9.1 in vdl_tdc"
    echo "Cwire_vbp vbp 0 {15.3f*cap_scale*wire_scale}   \$ as Cwire_vbn"
    echo "Nspare ib2 ib2 0 0 nmos_rvt l=20n nfin=2"
    echo
    echo "* a 1 ns pulse, or a clock at the given period, through kit inverters"
    echo "vin src 0 $source"
    echo "rin src in 100"
    echo "xi1 0 vdd in mid INVx1_ASAP7_75t_R"
    echo "xi2 0 vdd mid tap0 INVx1_ASAP7_75t_R"
    echo "Cwire_start tap0 0 {0.35f*cap_scale*wire_scale}   \$ as in vdl_tdc, on to the first slow cell"
    echo
    echo "* chain loaded as a vernier stage"
    for k in $(seq 1 12); do
        echo "x$k vdd 0 tap$((k - 1)) vbn vbp tap$k delay_cell"
        echo "xa$k vdd 0 tap$k 0 q$k arbiter"
    done
    echo "x13 vdd 0 tap12 vbn vbp tap13 delay_cell"
    echo
    echo ".control"
    echo "set noaskquit"
    echo "foreach value $points"
    echo "  alter vctrl pwl = [ 0 0 0.5n \$value ]"
    echo "  * a run that stops short is repeated with a shorter step, at most twice"
    echo "  let step = 4e-12"
    echo "  let done = 0"
    echo "  while done = 0"
    echo "    tran \$&step 16n 0 \$&step uic"
    echo "    if time[length(time)-1] > 15.99e-9"
    echo "      let done = 1"
    echo "    else"
    echo "      destroy all"
    echo "      let step = step/2"
    echo "      if step < 0.9e-12"
    echo "        echo \"cell: run at vctrl \$value failed\""
    echo "        quit 1"
    echo "      end"
    echo "    end"
    echo "  end"
    echo "  meas tran rise2 when v(tap2)={vdd/2} rise=1 td=$after"
    echo "  meas tran rise3 when v(tap3)={vdd/2} rise=1 td=$after"
    echo "  meas tran fall2 when v(tap2)={vdd/2} fall=1 td=$after"
    echo "  meas tran fall3 when v(tap3)={vdd/2} fall=1 td=$after"
    echo "  meas tran first when v(tap12)={vdd/2} rise=1 td=$after"
    echo "  meas tran last when v(tap12)={vdd/2} fall=1 td=$after"
    echo "  let rise_ps = (rise3 - rise2)*1e12"
    echo "  let fall_ps = (fall3 - fall2)*1e12"
    echo "  let width_ps = (last - first)*1e12"
    echo "  meas tran vbn_avg avg v(vbn) from=9n to=16n"
    echo "  let vbp_v = v(vbp)[length(time)-1]"
    echo "  echo \"vctrl = \$value vbn = \$&vbn_avg vbp = \$&vbp_v rise_ps = \$&rise_ps fall_ps = \$&fall_ps width12_ps = \$&width_ps\""
    echo "  destroy all"
    echo "end"
    echo "quit 0"
    echo ".endc"
    echo ".end"
} > "$deck"

cd "$dir"
ngspice -b "$deck" > "$log" 2>&1 || { tail -20 "$log" >&2; exit 1; }
grep -E '^vctrl = ' "$log"
