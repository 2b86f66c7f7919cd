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
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$root/scripts/corner_lib.sh"

echo "corner vin_rising_v vin_falling_v hysteresis_mv"
for spec in tt:tt:nom:27 ss_cold:ss:high:-40 ff_hot:ff:low:125; do
    IFS=: read -r name process rc temp <<< "$spec"
    folder="$work/$name"
    mkdir -p "$folder"
    corner_lib "$process" "$rc" > "$folder/corner.lib"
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
