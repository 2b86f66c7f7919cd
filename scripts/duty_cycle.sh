#!/usr/bin/env bash
# ============================================================================
# scripts/duty_cycle.sh   Five turn-ons in a row at each off time, with a pulse
# ============================================================================
# Runs figlio_ldo from designs/sky130/figlio_ldo.spice as the sensor domain is
# switched: EN high, 8.5 us later the 0-10-0 mA pulse of load_step (1 us edges,
# 6 us at 10 mA, 6 us at 0 mA), EN low 1 us after the pulse, EN low for the off
# time, five times in a row. Off times 0.5, 2, 20 and 200 us, at tt and ss_cold
# of the specification (ss devices with the kit's high resistors and
# capacitors, -40 C), VIN 2.7 V, C_L 0 and 100 pF. It prints, per turn-on, the
# highest VOUT before the pulse above VOUT at the pulse's start (turn-on
# overshoot), VOUT at the pulse's start, and the pulse's undershoot and
# overshoot, as load_step takes them. Outside CI: 16 runs, about 3 minutes
# each on one core; JOBS (default 4) of them at once.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
jobs=${JOBS:-4}

source "$root/scripts/corner_lib.sh"

deck() {   # name process rescap temp off_us cload
    local name=$1 process=$2 rc=$3 temp=$4 off=$5 cload=$6
    local folder="$work/$name-$off-$cload"
    mkdir -p "$folder"
    corner_lib "$process" "$rc" > "$folder/corner.lib"
    local en="0 0" load="0 0" meas="" t=0.5 k
    for k in 1 2 3 4 5; do
        local rise pulse high fall low drop
        rise=$t
        pulse=$(echo "$t + 8.5" | bc -l)
        high=$(echo "$pulse + 1" | bc -l)
        fall=$(echo "$pulse + 7" | bc -l)
        low=$(echo "$pulse + 8" | bc -l)
        drop=$(echo "$pulse + 15" | bc -l)
        en="$en ${rise}u 0 $(echo "$rise + 0.001" | bc -l)u 1.8 ${drop}u 1.8 $(echo "$drop + 0.001" | bc -l)u 0"
        load="$load ${pulse}u 0 ${high}u 10m ${fall}u 10m ${low}u 0"
        meas="$meas
meas tran settled$k find v(vout) at=$(echo "$pulse - 0.01" | bc -l)u
meas tran peak$k max v(vout) from=${rise}u to=${pulse}u
meas tran low$k min v(vout) from=${pulse}u to=${drop}u
meas tran high$k max v(vout) from=${pulse}u to=${drop}u
let on$k = (peak$k - settled$k) * 1e3
let under$k = (settled$k - low$k) * 1e3
let over$k = (high$k - settled$k) * 1e3
echo \"$name off ${off} us C_L $cload turn-on $k: turn_on_overshoot_mv = \$&on$k, settled_v = \$&settled$k, undershoot_mv = \$&under$k, overshoot_mv = \$&over$k\""
        t=$(echo "$drop + $off" | bc -l)
    done
    local end
    end=$(echo "$t" | bc -l)
    local cap=$cload
    [ "$cload" = 0 ] && cap=1e-18
    cat > "$folder/duty.sp" <<DECK
* five turn-ons of figlio_ldo at $name, off $off us, VIN 2.7 V, C_L $cload
.include $folder/corner.lib
.include $root/designs/sky130/figlio_ldo.spice
.temp $temp
vin  vin  0 2.7
vref vref 0 0.9
ven  en   0 pwl($en)
xdut vin vout vout vref en 0 figlio_ldo
iload vout 0 pwl($load)
cload vout 0 $cap
.control
set num_threads=1
tran 5n ${end}u
$meas
.endc
.end
DECK
    echo "$folder"
}

folders=()
for spec in tt:tt:nom:27 ss_cold:ss:high:-40; do
    IFS=: read -r name process rc temp <<< "$spec"
    for off in 0.5 2 20 200; do
        for cload in 0 100p; do
            folders+=("$(deck "$name" "$process" "$rc" "$temp" "$off" "$cload")")
        done
    done
done

printf '%s\n' "${folders[@]}" | xargs -P "$jobs" -I{} sh -c 'cd {} && ngspice -b duty.sp > duty.log 2>&1 || echo "ngspice failed in {}" >&2'
status=0
for folder in "${folders[@]}"; do
    lines=$(grep -c 'turn_on_overshoot_mv = [-0-9.]' "$folder/duty.log" || true)
    if [ "$lines" != 5 ]; then
        echo "duty_cycle: $(head -1 "$folder/duty.sp" | cut -c3-): $lines of 5 turn-ons measured" >&2
        tail -5 "$folder/duty.log" >&2
        status=1
    fi
    grep 'turn_on_overshoot_mv = ' "$folder/duty.log" || true
done
exit $status
