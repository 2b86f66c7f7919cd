#!/usr/bin/env bash
# ============================================================================
# scripts/crossing.sh   The crossing run: every bench at the crossed corners
# ============================================================================
# Runs `signoff sim scripts/ldo_sky130_crossing.toml BENCH --schematic --corner C`
# for the dc, ac, enable and load_step benches at the four corners of
# scripts/ldo_sky130_crossing.toml, one after another (signoff sim writes
# spec/table.md and spec/values.csv of the project), and prints signoff's
# lines for each. Outside CI: about 15 minutes on one core.
set -uo pipefail
cd "$(dirname "$0")/.."
status=0
for corner in ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot; do
    for bench in dc ac enable load_step; do
        echo "=== $bench at $corner"
        signoff sim scripts/ldo_sky130_crossing.toml "$bench" --schematic --corner "$corner" || status=1
    done
done
exit $status
