# ============================================================================
# gmid/raw.py   Reader of ngspice binary raw files
# ============================================================================

from pathlib import Path

import numpy as np

from figlio import FiglioError


def read_raw(path):
    """The vectors of the one plot in a binary raw file, by name; a complex
    plot (an AC analysis) gives complex vectors."""
    path = Path(path)
    if not path.is_file():
        raise FiglioError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise FiglioError(f"raw file {path} has no binary section")
    header = data[:marker].decode("latin-1").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1])
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise FiglioError(f"raw file {path} has no variable or point count") from None
    width = 2 if "complex" in fields.get("Flags", "") else 1
    if len(names) != count:
        raise FiglioError(f"raw file {path} lists {len(names)} of {count} variables")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * width * count * points:
        raise FiglioError(f"raw file {path} is cut short")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count, width)
    values = values[..., 0] + 1j * values[..., 1] if width == 2 else values[..., 0]
    return {name.lower(): values[:, k].copy() for k, name in enumerate(names)}
