#!/usr/bin/env bash
# ============================================================================
# scripts/latch_routes.sh   The start latch on each route of turn-on
# ============================================================================
# Runs figlio_ldo from designs/sky130/figlio_ldo.spice at ss_cold and ff_hot of
# the specification (ss or ff devices with the kit's high or low resistors and
# capacitors), no load and C_L 0, on the three routes by which it turns on: an
# EN edge at VIN 2.7 V, VIN ramping from 0 to 3.6 V in 5 us with EN high, and a
# brown-out of VIN from 3.6 V to 1 V and back with EN high. For each it prints
# when the latch LS clears and FB's distance below VREF then, the highest
# OTA A output GPD (MGPD's gate) and the highest VIN - PU (MPU's source-gate
# voltage) while LS is high, LS at the end, and the highest VOUT after the
# route's start. The latch counts as cleared once LS is below VIN / 2 with
# VIN above 2.4 V. Outside CI: about a minute a corner.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$root/scripts/corner_lib.sh"

# route: name, VIN's pwl, EN's pwl, the start of the route and the run's end (us)
routes=(
    "en_edge|0 2.7 30u 2.7|0 0 2u 0 2.01u 1.8|2|20"
    "vin_ramp|0 0 5u 3.6|0 1.8 30u 1.8|0|20"
    "brown_out|0 3.6 5u 3.6 6u 1 11u 1 12u 3.6|0 1.8 30u 1.8|11|30"
)

echo "corner route clear_us fb_below_vref_mv_at_clear gpd_max_set_v vin_minus_pu_max_set_v ls_end_v vout_max_v"
for spec in ss_cold:ss:high:-40 ff_hot:ff:low:125; do
    IFS=: read -r name process rc temp <<< "$spec"
    for route in "${routes[@]}"; do
        IFS='|' read -r rname vin_pwl en_pwl start end <<< "$route"
        folder="$work/$name/$rname"
        mkdir -p "$folder"
        corner_lib "$process" "$rc" > "$folder/corner.lib"
        cat > "$folder/route.sp" <<DECK
* figlio_ldo on route $rname at $name, no load, C_L 0
.include $folder/corner.lib
.include $root/designs/sky130/figlio_ldo.spice
.temp $temp
vin  vin  0 pwl($vin_pwl)
vref vref 0 0.9
ven  en   0 pwl($en_pwl)
xdut vin vout vout vref en 0 figlio_ldo
cload vout 0 1e-18
.control
set num_threads=1
tran 5n ${end}u
let after = time ge ${start}u
let set = (v(xdut.ls) gt v(vin) / 2) * after
let cleared = (v(xdut.ls) lt v(vin) / 2) * after * (v(vin) gt 2.4)
let tclear = vecmin(time * cleared + 1 * (1 - cleared))
meas tran fbc find v(xdut.fb) at=\$&tclear
let fbbelow = (0.9 - fbc) * 1e3
let gpdmax = vecmax(v(xdut.gpd) * set)
let pumax = vecmax((v(vin) - v(xdut.pu)) * set)
meas tran lsend find v(xdut.ls) at=${end}u
let vmax = vecmax(v(vout) * after)
let tus = tclear * 1e6
echo "row $name $rname \$&tus \$&fbbelow \$&gpdmax \$&pumax \$&lsend \$&vmax"
.endc
.end
DECK
        (cd "$folder" && ngspice -b route.sp 2> ngspice.err | grep "^row " | cut -d' ' -f2- \
            || echo "$name $rname no result; ngspice said: $(grep -i error ngspice.err | head -3)") &
    done
done
wait
