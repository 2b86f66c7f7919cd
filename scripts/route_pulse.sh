#!/usr/bin/env bash
# ============================================================================
# scripts/route_pulse.sh   The load pulse after each route of turn-on
# ============================================================================
# Runs figlio_ldo from designs/sky130/figlio_ldo.spice at ss_cold, tt and
# ff_hot of the specification, VIN 3.6 V at the end of each route and C_L 0,
# through the three routes of turn-on (an EN edge, VIN ramping from 0 to 3.6 V
# in 5 us with EN high, a brown-out of VIN to 1 V and back with EN high), each
# followed 10 us after the route's end by load_step's 0-10-0 mA pulse with
# 1 us edges and 6 us plateaus. It prints the latch LS when the pulse starts,
# the undershoot and overshoot of the pulse against VOUT just before it, and
# the highest OTA A output GPD during the pulse's rise, which shows whether
# MGPD is armed. Outside CI: about two minutes a corner.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$root/scripts/corner_lib.sh"

# route: name, VIN's pwl, EN's pwl, the route's end (us)
routes=(
    "en_edge|0 3.6 60u 3.6|0 0 2u 0 2.01u 1.8|2"
    "vin_ramp|0 0 5u 3.6|0 1.8 60u 1.8|5"
    "brown_out|0 3.6 5u 3.6 6u 1 11u 1 12u 3.6|0 1.8 60u 1.8|12"
)

echo "corner route ls_at_pulse_v undershoot_mv overshoot_mv gpd_max_rise_v"
for spec in ss_cold:ss:high:-40 tt:tt:nom:27 ff_hot:ff:low:125; do
    IFS=: read -r name process rc temp <<< "$spec"
    for route in "${routes[@]}"; do
        IFS='|' read -r rname vin_pwl en_pwl stop <<< "$route"
        rise=$((stop + 10)); high=$((rise + 1)); fall=$((high + 6)); low=$((fall + 1)); end=$((low + 6))
        folder="$work/$name/$rname"
        mkdir -p "$folder"
        corner_lib "$process" "$rc" > "$folder/corner.lib"
        cat > "$folder/route.sp" <<DECK
* figlio_ldo, load pulse after route $rname at $name, C_L 0
.include $folder/corner.lib
.include $root/designs/sky130/figlio_ldo.spice
.temp $temp
vin  vin  0 pwl($vin_pwl)
vref vref 0 0.9
ven  en   0 pwl($en_pwl)
xdut vin vout vout vref en 0 figlio_ldo
iload vout 0 pwl(0 0 ${rise}u 0 ${high}u 10m ${fall}u 10m ${low}u 0)
cload vout 0 1e-18
.control
set num_threads=1
tran 5n ${end}u
meas tran settled find v(vout) at=$((rise - 1)).99u
meas tran ls find v(xdut.ls) at=${rise}u
meas tran deepest min v(vout) from=${rise}u to=${fall}u
meas tran highest max v(vout) from=${fall}u to=${end}u
meas tran gpd max v(xdut.gpd) from=${rise}u to=${high}u
let under = (settled - deepest) * 1e3
let over = (highest - settled) * 1e3
echo "row $name $rname \$&ls \$&under \$&over \$&gpd"
.endc
.end
DECK
        (cd "$folder" && ngspice -b route.sp 2> ngspice.err | grep "^row " | cut -d' ' -f2- \
            || echo "$name $rname no result; ngspice said: $(grep -i error ngspice.err | head -3)") &
    done
done
wait
