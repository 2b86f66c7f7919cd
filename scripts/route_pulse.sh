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
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

corner_lib() {   # process, res/cap (high or low)
    cat <<LIB
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$1.spice
.include $kit/continuous/parameters_res_$2.spice
.include $kit/continuous/parameters_cap_$2.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$1.spice
.include $kit/corners/$1/specialized_cells.spice
.include $kit/rescap/res_$2__cap_$2.spice
.include $kit/rescap/res_$2__cap_$2__lin.spice
LIB
}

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
        if [ "$rc" = nom ]; then
            corner_lib "$process" high | sed 's/parameters_res_high/parameters_res_nom/; s/parameters_cap_high/parameters_cap_nom/; s/res_high__cap_high/res_typical__cap_typical/' > "$folder/corner.lib"
        else
            corner_lib "$process" "$rc" > "$folder/corner.lib"
        fi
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
