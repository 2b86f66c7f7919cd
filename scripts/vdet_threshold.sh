#!/usr/bin/env bash
# ============================================================================
# scripts/vdet_threshold.sh   Threshold of the VIN detector
# ============================================================================
# Runs figlio_ldo from designs/sky130/figlio_ldo.spice at the nine corners of
# the specification, EN high, no load and C_L 0: VIN rises to 2 V in 10 us,
# then ramps slowly to 3 V in 500 us and back to 2 V in 500 us (2 mV/us). It
# prints VIN where the detector's VL falls below VIN / 2 on the rise (the
# threshold at which the latch's set by the detector ends) and where VL rises
# past VIN / 2 again on the fall, and their difference. Outside CI: about five minutes on nine cores.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$root/scripts/corner_lib.sh"

echo "corner vin_rising_v vin_falling_v hysteresis_mv"
for spec in $nine_corners; do
    IFS=: read -r name process rc temp <<< "$spec"
    folder="$work/$name"
    mkdir -p "$folder"
    corner_lib "$process" "$rc" > "$folder/corner.lib"
    cat > "$folder/ramp.sp" <<DECK
* figlio_ldo, VIN ramping slowly up and down with EN high, at $name
.include $folder/corner.lib
.include $root/designs/sky130/figlio_ldo.spice
.temp $temp
vin  vin  0 pwl(0 0 10u 2.0 20u 2.0 520u 3.0 530u 3.0 1030u 2.0)
vref vref 0 0.9
ven  en   0 1.8
xdut vin vout vout vref en 0 figlio_ldo
cload vout 0 1e-18
.control
set num_threads=1
tran 20n 1030u
let d = v(xdut.vl) - v(vin) / 2
meas tran tup when d=0 fall=last from=20u to=520u
meas tran tdown when d=0 rise=1 from=530u to=1029u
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
