#!/usr/bin/env bash
# ============================================================================
# scripts/loop_alone_pulse.sh   0-10-0 mA pulse on the regulation loop alone
# ============================================================================
# Runs figlio_ldo from designs/sky130/figlio_ldo.spice at tt and VIN 2.7 V,
# turned on by EN, then a 0-10-0 mA pulse with 1 us edges, at C_L 0 and 100 pF.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
lib=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for cap in 1e-18 100p; do
    mkdir -p "$work/$cap"
    cat > "$work/$cap/pulse.sp" <<DECK
* plain 0-10-0 mA pulse on the regulation loop of figlio_ldo, C_L $cap
.lib $lib tt
.include $root/designs/sky130/figlio_ldo.spice
.temp 27
vin  vin  0 2.7
vref vref 0 0.9
ven  en   0 pwl(0 0 1u 0 1.01u 1.8)
xdut vin vout vout vref en 0 figlio_ldo
iload vout 0 pwl(0 0 20u 0 21u 10m 41u 10m 42u 0)
cload vout 0 $cap
.control
set num_threads=1
tran 10n 60u
meas tran settled find v(vout) at=19.9u
meas tran deepest min v(vout) from=20u to=60u
meas tran highest max v(vout) from=20u to=60u
let under = (settled - deepest) * 1e3
let over = (highest - settled) * 1e3
echo "c_l $cap: undershoot_mv = \$&under overshoot_mv = \$&over"
.endc
.end
DECK
    (cd "$work/$cap" && ngspice -b pulse.sp) | grep "^c_l "
done
