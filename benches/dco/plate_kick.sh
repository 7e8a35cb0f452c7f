#!/usr/bin/env bash
# usage: benches/dco/plate_kick.sh, after eval "$(benches/env.sh CORNER DIR)"
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
kick_deck=$root/benches/dco/plate_kick.cir
bits=${PLATE_KICK_BITS:-2 6}
# The fine lines pass through the registers of fine_retime, so the plateau at which a line changes
# only picks the cycle in which the switch moves, and one level covers the design.
levels=${PLATE_KICK_LEVELS:-high}
fine=59
off_time=40e-9
settle_cycles=3
after_cycles=8

# band search, oscillator runs and plate start from the lock bench
source "$root/benches/corner.sh"
plate_start=$(calc "$plate_fraction * $vdd")

# both oscillators in one run, the switched one taking off_code from t_off to t_on
# usage: kick_run NAME BIT T_OFF T_ON STOP
kick_run() {
    local name=$1 bit=$2
    setup "$name" "" band="$band" fine=$fine off_code=$((fine | 1 << bit)) plate_start="$plate_start" \
        t_off="$3" t_on="$4" step=$step stop="$5"
    simulate "$name" "$kick_deck" "$5"
}

# ring crossings of vdd/2 from a run's table, one line each: time, node (1 ring1, 2 ring2 of
# each oscillator, ref or kick) and sense
crossings() {
    awk -v half="$(calc "$vdd / 2")" '
        NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
        {
            t = $1
            split("xref.ring2 xkick.ring2 xkick.ring1", names, " ")
            for (n = 1; n <= 3; n++) {
                v = $(column["v(" names[n] ")"])
                if (NR > 2 && (last[n] - half) * (v - half) < 0) {
                    at = last_t + (t - last_t) * (half - last[n]) / (v - last[n])
                    printf "%.12e %s %s\n", at, names[n], (v > last[n] ? "rise" : "fall")
                }
                last[n] = v
            }
            last_t = t
        }' "$dir/$1/edges.txt"
}

# middle of the first plateau of the switched ring1 after a time, high or low
plateau() {
    crossings "$1" | awk -v after="$2" -v level="$3" '
        $2 == "xkick.ring1" {
            if (start != "") { printf "%.6e\n", (start + $1) / 2; found = 1; exit }
            if ($1 > after && ((level == "high" && $3 == "rise") || (level == "low" && $3 == "fall"))) start = $1
        }
        END { if (!found) exit 1 }' || fail "$1: no $3 plateau of ring1 after $2"
}

# value of one column at a time, interpolated
column_at() {
    awk -v name="$2" -v at="$3" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) column = i; next }
        $1 >= at { printf "%.4f\n", last + ($column - last) * (at - last_t) / ($1 - last_t); found = 1; exit }
        { last = $column; last_t = $1 }
        END { if (!found || !column) exit 1 }' "$dir/$1/edges.txt" || fail "$1: no $2 at $3"
}

# Phase of the switched ring against the held one, edge for edge on ring2. The kick is the phase
# a few cycles after the switch's gate edge less the phase at ring2's last edge before it. The bit's load acts on
# ring1's edges and, through their slope, on ring2's next one, which falls before the middle of a
# ring1 plateau, so with no charge shared the two are equal.
kick_of() {
    crossings "$1" | awk -v on="$2" -v settle=$settle_cycles -v count=$after_cycles '
        $2 == "xref.ring2" { ref[++r] = $1 }
        $2 == "xkick.ring2" { kick[++k] = $1 }
        END {
            n = (r < k ? r : k)
            for (i = 1; i <= n; i++) if (kick[i] < on) last = i
            if (last == "" || last + 2 * (settle + count) > n) exit 1
            before = kick[last] - ref[last]
            for (i = last + 2 * settle + 1; i <= last + 2 * (settle + count); i++) {
                phase = kick[i] - ref[i]
                sum += phase
                if (low == "" || phase < low) low = phase
                if (high == "" || phase > high) high = phase
            }
            printf "%.4f %.4f\n", (sum / (2 * count) - before) * 1e12, (high - low) * 1e12
        }' || fail "$1: too few ring2 edges around $2"
}

# delay of the switch's gate edge after ring1's last rise, the length of that ring1 plateau and the
# time of the edge
switch_delay() {
    awk -v half="$(calc "$vdd / 2")" -v after="$2" -v gate="v(kick_gate$3)" '
        NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
        {
            t = $1
            ring = $(column["v(xkick.ring1)"])
            level = $(column[gate])
            if (NR > 2) {
                cross = last_t + (t - last_t) * (half - last_ring) / (ring - last_ring)
                if ((last_ring - half) * (ring - half) < 0 && ring > last_ring) rise = cross
                if ((last_ring - half) * (ring - half) < 0 && ring < last_ring && edge != "") {
                    printf "%.1f %.1f %.6e\n", (edge - rise) * 1e12, (cross - rise) * 1e12, edge
                    found = 1
                    exit
                }
                if (edge == "" && t > after && (last_level - half) * (level - half) < 0)
                    edge = last_t + (t - last_t) * (half - last_level) / (level - last_level)
            }
            last_ring = ring
            last_level = level
            last_t = t
        }
        END { if (!found) exit 1 }' "$dir/$1/edges.txt" || fail "$1: no gate edge of bit $3 after $2"
}

# Kick of the whole toggle, from a run in which the bit goes off and comes back at the same point
# of the cycle: the phase after the bit comes on, less the phase before it went off and less the
# cycles off times the phase a cycle, fitted over the off time. The load's share of the cycles in
# which the switch moves then cancels, and the charge shared is left.
toggle_kick_of() {
    crossings "$1" | awk -v off="$2" -v on="$3" -v settle=$settle_cycles -v count=$after_cycles '
        $2 == "xref.ring2" && $3 == "rise" { ref[++r] = $1 }
        $2 == "xkick.ring2" && $3 == "rise" { kick[++k] = $1 }
        END {
            n = (r < k ? r : k)
            for (i = 1; i <= n; i++) {
                if (kick[i] < off) off_last = i
                if (kick[i] < on) on_last = i
                if (kick[i] < off + 5e-9 || kick[i] > on - 1e-9) continue
                y = kick[i] - ref[i]
                sx += i; sy += y; sxx += i * i; sxy += i * y; m++
            }
            if (off_last == "" || m < 20 || on_last + settle + count > n) exit 1
            slope = (m * sxy - sx * sy) / (m * sxx - sx * sx)
            for (i = on_last + settle + 1; i <= on_last + settle + count; i++) after += kick[i] - ref[i]
            printf "%.4f\n", (after / count - (kick[off_last] - ref[off_last]) - slope * (on_last - off_last)) * 1e12
        }' || fail "$1: too few ring2 edges for the toggle kick"
}

# change of ring2's period with the bit off, from the edges in the middle of the off time
bit_phase_of() {
    crossings "$1" | awk -v from="$2" -v to="$3" '
        $2 == "xref.ring2" && $3 == "rise" { ref[++r] = $1 }
        $2 == "xkick.ring2" && $3 == "rise" { kick[++k] = $1 }
        END {
            for (i = 1; i <= r && i <= k; i++) {
                if (kick[i] < from || kick[i] > to) continue
                if (first == "") first = i
                last = i
            }
            if (first == "" || last - first < 20) exit 1
            printf "%.5f\n", -((kick[last] - ref[last]) - (kick[first] - ref[first])) / (last - first) * 1e12
        }' || fail "$1: too few ring2 edges in the off time"
}

[ -n "${PLATE_KICK_BAND:-}" ] && band=$PLATE_KICK_BAND || band_search
echo "band = $band"
echo "fine = $fine"
echo "plate_start = $plate_start"
declare -A off_at

for bit in $bits; do
    (( (fine >> bit & 1) == 0 )) || fail "bit $bit is off in fine code $fine"

    # plateaus for the switching instants, the switch driven 15 ps ahead of the middle
    kick_run bit${bit}_plan "$bit" 1 2 7e-9
    for level in high low; do
        middle=$(plateau bit${bit}_plan 5.5e-9 $level)
        off_at[$level]=$(calc "$middle - 15e-12")
    done
    for level in $levels; do
        stop=$(calc "${off_at[$level]} + $off_time + 1.5e-9")
        kick_run bit${bit}_off_$level "$bit" "${off_at[$level]}" 1 "$stop"
        bit_phase=$(bit_phase_of bit${bit}_off_$level "$(calc "${off_at[$level]} + 5e-9")" "$(calc "${off_at[$level]} + $off_time - 1e-9")")
        read -r delay plateau_length edge <<< "$(switch_delay bit${bit}_off_$level "${off_at[$level]}" "$bit")"
        echo "bit${bit}_off_${level}_switch_after_rise_ps = $delay"
        echo "bit${bit}_off_${level}_ring1_high_ps = $plateau_length"
        for on_level in $levels; do
            middle=$(plateau bit${bit}_off_$level "$(calc "${off_at[$level]} + $off_time")" $on_level)
            on_at=$(calc "$middle - 15e-12")
            name=bit${bit}_off_${level}_on_$on_level
            # the held ring lags by the phase gained while the bit was off, so its run is longer by as much
            stop=$(calc "$on_at + ($settle_cycles + $after_cycles + 3) / $f_target + 1.5 * $off_time * $f_target * $bit_phase * 1e-12")
            kick_run "$name" "$bit" "${off_at[$level]}" "$on_at" "$stop"
            read -r delay plateau_length edge <<< "$(switch_delay "$name" "$on_at" "$bit")"
            line=$(kick_of "$name" "$edge")
            read -r kick spread <<< "$line"
            plate_v=$(column_at "$name" "v(xkick.finecap$bit)" "$edge")
            ring_v=$(column_at "$name" "v(xkick.ring1)" "$edge")
            echo "${name}_switch_after_rise_ps = $delay"
            echo "${name}_plate_v = $plate_v"
            echo "${name}_ring1_v = $ring_v"
            echo "${name}_kick_ps = $kick"
            read -r _ _ off_edge <<< "$(switch_delay "$name" "${off_at[$level]}" "$bit")"
            echo "${name}_toggle_kick_ps = $(toggle_kick_of "$name" "$off_edge" "$edge")"
            echo "${name}_phase_spread_ps = $spread"
        done
        echo "bit${bit}_off_${level}_bit_phase_ps = $bit_phase"
    done
    echo "bit${bit}_tenth_step_ps = $(calc "0.1 * $bit_phase / (2 ^ $bit)")"
done
echo "cpu_seconds = $(cpu $(cd "$dir" && ls -d band[0-9]* bit[0-9]* 2> /dev/null))"
