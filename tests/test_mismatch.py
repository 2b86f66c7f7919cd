# ============================================================================
# tests/test_mismatch.py   SG13G2 threshold mismatch against ngspice
# ============================================================================

import os
import re
import statistics
import subprocess

import pytest

from figlio import kits

SAMPLES = 60


def test_threshold_spread_matches_the_kit_constant(tmp_path):
    kit = kits.load("sg13g2")
    env = kit.prepare(tmp_path)
    lines = ["* threshold spread of identical devices", ".option seed=7",
             *kit.model_lines("tt", mismatch=True), "vg g 0 -1.5", "vd d 0 -1.5"]
    control = [".control", "set num_threads=1", "op"]
    for k in range(SAMPLES):
        lines.append(kit.instance("pfet", f"x{k}", "d", "g", "0", "0", 10.0, 1.0))
        control += [f"let vth{k} = {kit.opvar('pfet', f'x{k}', 'vth')}", f'echo "vth = $&vth{k}"']
    (tmp_path / "mm.sp").write_text("\n".join(lines + control + [".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "mm.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=300)
    values = [float(v) for v in re.findall(r"^vth = ([-+0-9.eE]+)$", result.stdout, re.M)]
    assert len(values) == SAMPLES, result.stdout + result.stderr

    # A / sqrt(W L) = 4.5 mV um / sqrt(10 um2) = 1.423 mV; 60 samples put the
    # sample spread within 0.7 to 1.3 times the true one at three standard errors
    hand = kit.mismatch_avt("pfet") / (10.0 * 1.0) ** 0.5
    assert hand == pytest.approx(1.423e-3, rel=1e-3)
    assert 0.7 < statistics.stdev(values) / hand < 1.3
