# ============================================================================
# tests/gmid_direct.py   Direct ngspice figures of single devices
# ============================================================================

import math
import os
import re
import shutil
import subprocess

import pytest

AC_FREQ_HZ = 1e6
FIGURES    = ("id", "gm", "gds", "vth", "cgg", "cgd")


def direct(kit, process, temp, points, folder):
    """id, gm, gds and vth from an operating point, and cgg and cgd from the
    gate current of an AC run, of each (device, w, l, vgs, vds, vsb) given.
    Every device has its own sources, so each AC drive reaches one device."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder.mkdir(parents=True)
    env = kit.prepare(folder)
    lines = ["* direct figures of single devices", *kit.model_lines(process), f".temp {temp}"]
    control = [".control", "set num_threads=1", "op"]
    gate_on, drain_on = [], []
    for n, (device, w, l, vgs, vds, vsb) in enumerate(points):
        sign = 1 if kit.device(device).polarity == "n" else -1
        lines += [f"vg{n} g{n} 0 dc {sign * vgs} ac 0", f"vd{n} d{n} 0 dc {sign * vds} ac 0",
                  f"vb{n} b{n} 0 {-sign * vsb}",
                  kit.instance(device, f"x{n}", f"d{n}", f"g{n}", "0", f"b{n}", w, l)]
        control += [f"let id_{n} = abs(i(vd{n}))", f'echo "p{n} id = $&id_{n}"']
        for quantity in ("gm", "gds", "vth"):
            control += [f"let {quantity}_{n} = abs({kit.opvar(device, f'x{n}', kit.OPVARS[quantity])})",
                        f'echo "p{n} {quantity} = $&{quantity}_{n}"']
        gate_on.append(f"alter vg{n} acmag = 1")
        drain_on += [f"alter vg{n} acmag = 0", f"alter vd{n} acmag = 1"]

    omega = f"{2 * math.pi * AC_FREQ_HZ:.9e}"
    for drive, switches in (("g", gate_on), ("d", drain_on)):
        control += switches + [f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}"]
        for n in range(len(points)):
            # the gate current leaves the source's positive node into the gate
            if drive == "g":
                control += [f"let cgg_{n} = -imag(i(vg{n})) / {omega}", f'echo "p{n} cgg = $&cgg_{n}"']
            else:
                control += [f"let cgd_{n} = imag(i(vg{n})) / {omega}", f'echo "p{n} cgd = $&cgd_{n}"']
    (folder / "direct.sp").write_text("\n".join(lines + control + [".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, **env), timeout=600)
    found = {(int(n), q): float(v) for n, q, v in
             re.findall(r"^p(\d+) (\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    figures = []
    for n in range(len(points)):
        values = {q: found.get((n, q)) for q in FIGURES}
        assert None not in values.values(), result.stdout[-3000:] + result.stderr[-3000:]
        figures.append(values)
    return figures

