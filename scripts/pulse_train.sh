#!/usr/bin/env bash
# ============================================================================
# scripts/pulse_train.sh   20 load pulses back to back at 0 pF
# ============================================================================
# Runs figlio_ldo from designs/sky130/figlio_ldo.spice at VIN 2.7 V and C_L 0,
# turned on by EN, then 20 pulses of 0-10-0 mA with 1 us edges, each 3 us at
# 10 mA and 3 us at 0 mA, then 6 us at 0 mA, at ss_hot and ff_cold of the specification (ss or ff
# devices with the kit's high or low resistors and capacitors). It prints, per
# corner, the undershoot and overshoot of the first and the last pulse and the
# peak-to-peak VOUT over the last 2 us of the final 6 us at 0 mA, to show whether the two fast paths
# cycle after many releases. Outside CI: about 5 minutes a corner.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$root/scripts/corner_lib.sh"

# the pulse train: first edge at 10 us, period 8 us (1 + 3 + 1 + 3)
pwl="0 0"
for i in $(seq 0 19); do
    t=$((10 + 8 * i))
    pwl="$pwl ${t}u 0 $((t + 1))u 10m $((t + 4))u 10m $((t + 5))u 0"
done
last=$((10 + 8 * 19))

for spec in ss_hot:ss:high:125 ff_cold:ff:low:-40; do
    IFS=: read -r name process rc temp <<< "$spec"
    mkdir -p "$work/$name"
    corner_lib "$process" "$rc" > "$work/$name/corner.lib"
    cat > "$work/$name/train.sp" <<DECK
* 20 load pulses on figlio_ldo at $name, VIN 2.7 V, C_L 0
.include $work/$name/corner.lib
.include $root/designs/sky130/figlio_ldo.spice
.temp $temp
vin  vin  0 2.7
vref vref 0 0.9
ven  en   0 pwl(0 0 0.5u 0 0.501u 1.8)
xdut vin vout vout vref en 0 figlio_ldo
iload vout 0 pwl($pwl)
cload vout 0 1e-18
.control
set num_threads=1
tran 5n $((last + 11))u
meas tran settled find v(vout) at=9.99u
meas tran low_first min v(vout) from=10u to=14u
meas tran high_first max v(vout) from=14u to=18u
meas tran low_last min v(vout) from=${last}u to=$((last + 4))u
meas tran high_last max v(vout) from=$((last + 4))u to=$((last + 8))u
meas tran top_tail max v(vout) from=$((last + 9))u to=$((last + 11))u
meas tran bot_tail min v(vout) from=$((last + 9))u to=$((last + 11))u
let u1 = (settled - low_first) * 1e3
let o1 = (high_first - settled) * 1e3
let u20 = (settled - low_last) * 1e3
let o20 = (high_last - settled) * 1e3
let tail = (top_tail - bot_tail) * 1e3
echo "$name: undershoot_mv first = \$&u1 last = \$&u20, overshoot_mv first = \$&o1 last = \$&o20, tail_ripple_mv = \$&tail"
.endc
.end
DECK
    (cd "$work/$name" && ngspice -b train.sp 2> ngspice.err | grep "^$name: " \
        || echo "$name: no result; ngspice said: $(grep -i error ngspice.err | head -3)") &
done
wait
