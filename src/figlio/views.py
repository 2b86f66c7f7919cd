# ============================================================================
# views.py   Netlists and layouts from the committed sizing
# ============================================================================

import json
from pathlib import Path

from figlio import FiglioError
from figlio.layout.canvas import Canvas
from figlio.layout.cells import figlio_inpair, figlio_pass
from figlio.netlist import subcircuit, write

CELLS_KEYS = {
    "figlio_pass":   ("w_finger_um", "l_um", "fingers"),
    "figlio_inpair": ("w_finger_um", "l_um", "units"),
}


def cells_path(kit):
    return Path("designs") / kit.NAME / "cells.json"


def read_cells(kit):
    """The committed sizes of the first cells, checked for every key."""
    path = cells_path(kit)
    if not path.is_file():
        raise FiglioError(f"sizing {path} is missing (run 'figlio cells --kit {kit.NAME}')")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FiglioError(f"sizing {path} is garbled: {error}") from None
    for cell, keys in CELLS_KEYS.items():
        entry = sizing.get(cell)
        if not isinstance(entry, dict):
            raise FiglioError(f"sizing {path} has no entry {cell}")
        for key in keys:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise FiglioError(f"sizing {path}: {cell}.{key} is not a positive number")
    return sizing


def write_cells(kit, sizing):
    text = json.dumps({"generated": f"figlio cells --kit {kit.NAME}", **sizing}, indent=2)
    write(cells_path(kit), text + "\n")
    return cells_path(kit)


def draw(kit, sizing):
    """Draw every cell; returns the canvas and (cell, record) pairs."""
    canvas = Canvas(kit)
    size = sizing["figlio_pass"]
    drawn = [figlio_pass(canvas, size["w_finger_um"], size["l_um"], int(size["fingers"]))]
    size = sizing["figlio_inpair"]
    drawn.append(figlio_inpair(canvas, size["w_finger_um"], size["l_um"], int(size["units"])))
    return canvas, drawn


def build(kit, netlists=True):
    """Write every netlist into designs/KIT and every GDS into build/KIT/gds."""
    sizing = read_cells(kit)
    if netlists:
        from figlio import ldo_views

        # every sizing is read before anything is written
        ldo_sizing = ldo_views.read_sizing(kit)
    canvas, drawn = draw(kit, sizing)
    written = []
    records = [record for _, record in drawn]
    for cell, record in drawn:
        gds = Path("build") / kit.NAME / "gds" / f"{record.name}.gds"
        canvas.write(cell, gds)
        written.append(gds)
        if netlists:
            spice = Path("designs") / kit.NAME / f"{record.name}.spice"
            write(spice, subcircuit(record, f"figlio views --kit {kit.NAME} from {cells_path(kit)}"))
            written.append(spice)
    if netlists:
        written += ldo_views.build(kit, records, ldo_sizing)
    return written
