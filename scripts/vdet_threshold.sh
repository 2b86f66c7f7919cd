#!/usr/bin/env bash
# ============================================================================
# scripts/vdet_threshold.sh   Threshold of the VIN detector
# ============================================================================
# Runs figlio_ldo from designs/sky130/figlio_ldo.spice at tt, ss_cold and
# ff_hot of the specification, EN high, no load and C_L 0, while VIN ramps
# slowly from 0 to 3.6 V in 200 us and back to 0 in 200 us. It prints VIN where
# the detector's VL falls below VIN / 2 on the rise (the threshold at which the
# latch's set by the detector ends) and where VL rises past VIN / 2 again on the
# fall, and their difference. Outside CI: about a minute.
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

echo "corner vin_rising_v vin_falling_v hysteresis_mv"
for spec in tt:tt:nom:27 ss_cold:ss:high:-40 ff_hot:ff:low:125; do
    IFS=: read -r name process rc temp <<< "$spec"
    folder="$work/$name"
    mkdir -p "$folder"
    if [ "$rc" = nom ]; then
        corner_lib "$process" high | sed 's/parameters_res_high/parameters_res_nom/; s/parameters_cap_high/parameters_cap_nom/; s/res_high__cap_high/res_typical__cap_typical/' > "$folder/corner.lib"
    else
        corner_lib "$process" "$rc" > "$folder/corner.lib"
    fi
    cat > "$folder/ramp.sp" <<DECK
* figlio_ldo, VIN ramping slowly up and down with EN high, at $name
.include $folder/corner.lib
.include $root/designs/sky130/figlio_ldo.spice
.temp $temp
vin  vin  0 pwl(0 0 200u 3.6 210u 3.6 410u 0)
vref vref 0 0.9
ven  en   0 1.8
xdut vin vout vout vref en 0 figlio_ldo
cload vout 0 1e-18
.control
set num_threads=1
tran 20n 410u
let d = v(xdut.vl) - v(vin) / 2
meas tran tup when d=0 fall=last from=1u to=200u
meas tran tdown when d=0 rise=1 from=210u to=409u
meas tran vup find v(vin) at=\$&tup
meas tran vdown find v(vin) at=\$&tdown
let hyst = (vup - vdown) * 1e3
echo "row $name \$&vup \$&vdown \$&hyst"
.endc
.end
DECK
    (cd "$folder" && ngspice -b ramp.sp 2> ngspice.err | grep "^row " | cut -d' ' -f2- \
        || echo "$name no result; ngspice said: $(grep -i error ngspice.err | head -3)") &
done
wait
