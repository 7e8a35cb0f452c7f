#!/usr/bin/env bash
# rising-edge delay sigma of one delay cell: threshold offsets of 15 mV/sqrt(nfin), first one device at a time
# (linear estimate), then all devices together over fixed seeds
# standalone: eval "$(benches/env.sh tt build/work/dll/tt)"; benches/dll/sigma.sh [vctrl] [samples]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
dir=${SIGNOFF_DIR:-$root/build/work/dll}
vctrl=${1:-0.40}
samples=${2:-16}
mkdir -p "$dir"
deck=$dir/sigma.sp
log=$dir/sigma.log

# devices of the cell and their offset sigma in volts
devices=$(awk '/^N/ { for (i = 1; i <= NF; i++) if ($i ~ /^nfin=/) { split($i, pair, "="); printf "%s %.6g\n", tolower($1), 0.015 / sqrt(pair[2]) } }' "$root/spice/delay_cell.sp")

# fixed-seed gaussian offsets, one line a sample
offsets=$(awk -v samples="$samples" -v list="$devices" 'BEGIN {
    srand(7)
    count = split(list, field, /[ \n]/)
    for (s = 1; s <= samples; s++) {
        line = ""
        for (i = 1; i < count; i += 2) {
            u1 = rand(); u2 = rand()
            if (u1 < 1e-12) u1 = 1e-12
            line = line sprintf(" %s %.6g", field[i], field[i + 1] * sqrt(-2 * log(u1)) * cos(6.283185307 * u2))
        }
        print substr(line, 2)
    }
}')

measure() {
    echo "  tran 1p 2.4n"
    echo "  meas tran edge_in when v(tap1)={vdd/2} rise=1"
    echo "  meas tran edge_out when v(tap2)={vdd/2} rise=1"
    echo "  let delay_ps = (edge_out - edge_in)*1e12"
    echo "  echo \"$1 = \$&delay_ps\""
    echo "  destroy all"
}

{
    echo "delay cell sigma from threshold offsets"
    echo ".include \"$SIGNOFF_HEADER\""
    echo ".include \"$SIGNOFF_NETLIST\""
    echo ".options klu method=trap"
    echo
    echo "* supply and bias, pump idle with vctrl forced"
    echo "vsup vdd 0 {vdd}"
    echo "vctrl vctrl 0 $vctrl"
    echo "xbias vdd 0 ib1 ib2 bias"
    echo "xcp vdd 0 ib1 0 0 0 vctrl vbn vbp dll_cp"
    echo "Cwire_vbn vbn 0 {15.3f*cap_scale*wire_scale}   \$ whole vbn1 wire, 4.7 in dll1, 1.5 in txpll, 9.1 in vdl_tdc"
    echo "Cwire_vbp vbp 0 {15.3f*cap_scale*wire_scale}   \$ as Cwire_vbn"
    echo "rload ib2 0 10k"
    echo
    echo "* stimulus"
    echo "vin src 0 pulse(0 {vdd} 0.2n 20p 20p 0.98n 4n)"
    echo "rin src in 100"
    echo "xi1 0 vdd in mid INVx1_ASAP7_75t_R"
    echo "xi2 0 vdd mid tap0 INVx1_ASAP7_75t_R"
    echo "Cwire_start tap0 0 {0.35f*cap_scale*wire_scale}   \$ as in vdl_tdc, on to the first slow cell"
    echo
    echo "* chain, the cell under test is x2"
    for k in 1 2 3; do
        echo "x$k vdd 0 tap$((k - 1)) vbn vbp tap$k delay_cell"
        echo "xa$k vdd 0 tap$k 0 q$k arbiter"
    done
    echo
    echo ".control"
    echo "set noaskquit"
    measure nominal
    while read -r name sigma; do
        echo "  alter @n.x2.$name[delvtrand]=$sigma"
        measure "$name"
        echo "  alter @n.x2.$name[delvtrand]=0"
    done <<< "$devices"
    sample=0
    while read -r line; do
        sample=$((sample + 1))
        set -- $line
        while [ $# -gt 1 ]; do
            echo "  alter @n.x2.$1[delvtrand]=$2"
            shift 2
        done
        measure "sample$sample"
    done <<< "$offsets"
    echo "quit 0"
    echo ".endc"
    echo ".end"
} > "$deck"

cd "$dir"
ngspice -b "$deck" > "$log" 2>&1 || { tail -20 "$log" >&2; exit 1; }
awk -v list="$devices" '
    BEGIN { count = split(list, field, /[ \n]/); for (i = 1; i < count; i += 2) device[field[i]] = 1 }
    $2 == "=" && $3 != "" {
        if ($1 == "nominal") nominal = $3
        else if ($1 in device) { shift = $3 - nominal; linear += shift * shift; printf "%s_ps = %+.3f\n", $1, shift }
        else if ($1 ~ /^sample/) { n++; sum += $3; square += $3 * $3 }
    }
    END {
        if (nominal == "" || n < 2) { print "sigma.sh: measurements missing" > "/dev/stderr"; exit 1 }
        mean = sum / n
        spread = sqrt((square - n * mean * mean) / (n - 1))
        printf "delay_ps = %.2f\n", nominal
        printf "sigma_linear_pct = %.3f\n", 100 * sqrt(linear) / nominal
        printf "sigma_samples_pct = %.3f\n", 100 * spread / mean
        printf "samples = %d\n", n
    }' "$log"
