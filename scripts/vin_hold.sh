#!/usr/bin/env bash
# ============================================================================
# scripts/vin_hold.sh   VIN at which the bias and the EA still hold FB
# ============================================================================
# Runs figlio_ldo from designs/sky130/figlio_ldo.spice with its VIN detector
# cut out (VL tied to VSS and VLB to VIN through 1 ohm each, so nothing holds
# the cell off) at the nine corners of the specification, EN high, no load and
# C_L 0: VIN rises to 3.0 V, stays there for 35 us, then falls slowly to 1.5 V
# in 200 us (7.5 mV/us). It prints VIN where FB has fallen 5 mV below its value
# at 3.0 V, the VIN below which the detector must hold the cell off, beside
# the hand model's hold voltage (figlio hand: vin_hold_v). Outside CI: about
# half a minute on nine cores.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

source "$root/scripts/corner_lib.sh"

sed 's/^XVDET .*$/RVLX VL VSS 1\nRVLBX VLB VIN 1/' "$root/designs/sky130/figlio_ldo.spice" > "$work/cut.spice"
grep -q '^RVLX ' "$work/cut.spice" || { echo "the netlist holds no XVDET line" >&2; exit 1; }

echo "corner vin_hold_v"
for spec in $nine_corners; do
    IFS=: read -r name process rc temp <<< "$spec"
    folder="$work/$name"
    mkdir -p "$folder"
    corner_lib "$process" "$rc" > "$folder/corner.lib"
    echo "set ngbehavior=hsa" > "$folder/.spiceinit"
    cat > "$folder/hold.sp" <<DECK
* figlio_ldo without its VIN detector, VIN falling slowly, at $name
.include $folder/corner.lib
.include $work/cut.spice
.temp $temp
vin  vin  0 pwl(0 0 5u 3.0 40u 3.0 240u 1.5)
vref vref 0 0.9
ven  en   0 1.8
xdut vin vout vout vref en 0 figlio_ldo
cload vout 0 1e-18
.control
set num_threads=1
tran 20n 240u
meas tran fb0 find v(xdut.fb) at=39u
let d = v(xdut.fb) - fb0 + 0.005
meas tran th when d=0 fall=1 from=40u to=240u
meas tran vh find v(vin) at=\$&th
echo "row $name \$&vh"
.endc
.end
DECK
    (cd "$folder" && ngspice -b hold.sp 2> ngspice.err | grep "^row " | cut -d' ' -f2- \
        || echo "$name no result; ngspice said: $(grep -i error ngspice.err | head -3)") &
done
wait
