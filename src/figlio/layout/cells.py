# ============================================================================
# layout/cells.py   Floorplans of the pass device and the input pair
# ============================================================================

from dataclasses import dataclass, field

from figlio.layout.primitives import common_centroid, guard_ring, mos_row, via_stack


@dataclass
class CellRecord:
    """A drawn cell: its ports, the devices for the netlist and its size."""
    name:    str
    ports:   list
    devices: list = field(default_factory=list)   # (instance, d, g, s, b, model, w, l)
    size:    tuple = ()


def _ring_around(canvas, name, cell, clearance):
    left, bottom, right, top = canvas.bbox(cell, ["diff", "poly", "li", "met1", "met2"])
    return guard_ring(canvas, name, left - clearance, bottom - clearance,
                      right + clearance, top + clearance, kind="ntap")


def _tie_band(canvas, top, band, ring):
    """Carry a met2 band over the ring and drop it onto both ring sides."""
    _, y0, _, y1 = band
    ox0, _, ox1, _ = ring.outer
    canvas.box(top, "met2", ox0, y0, ox1, y1)
    for sx0, _, sx1, _ in (ring.met1[2], ring.met1[3]):
        via_stack(canvas, top, sx0, y0, sx1, y1, "met1", "met2")


def _devices(record, names, sources, body):
    """One netlist device a finger; dummies are fingers whose gate is a strip net."""
    devices, count = [], {}
    for gate, left, right in record.fingers:
        name = names[gate]
        count[name] = count.get(name, 0) + 1
        source, drain = (left, right) if left in sources else (right, left)
        devices.append((f"{name}_{count[name]}", drain, gate, source, body,
                        record.model, record.w, record.l))
    return devices


# ----------------------------------------------------------------------------
# figlio_pass
# ----------------------------------------------------------------------------

def figlio_pass(canvas, w, l, fingers):
    """M0 as one row of fingers with VIN at both ends, in its own n-well whose
    only tie is the guard ring on VIN."""
    diffs = ["VIN" if i % 2 == 0 else "VOUT" for i in range(fingers + 1)]
    row, mos = mos_row(canvas, "figlio_pass_m0", w, l, ["G"] * fingers, diffs,
                       kind="pfet", bands=["VIN", "VOUT"])
    clearance = canvas.kit.rule("diff.tap.space")
    ring_cell, ring = _ring_around(canvas, "figlio_pass_ring", row, clearance)

    top = canvas.cell("figlio_pass")
    canvas.place(top, row)
    canvas.place(top, ring_cell)
    _tie_band(canvas, top, mos.bands["VIN"], ring)

    canvas.label(top, "met2", "VIN", *mos.bands["VIN"])
    canvas.label(top, "met2", "VOUT", *mos.bands["VOUT"])
    canvas.label(top, "met1", "G", *mos.rails["G"])

    record = CellRecord("figlio_pass", ["VIN", "G", "VOUT"])
    record.devices = _devices(mos, {"G": "M0"}, {"VIN"}, "VIN")
    record.size = canvas.bbox(top)
    return top, record


# ----------------------------------------------------------------------------
# figlio_inpair
# ----------------------------------------------------------------------------

def figlio_inpair(canvas, w, l, units):
    """M1 (INP, DA) and M2 (INN, DB) in two-finger units laid ABBA, a shorted
    dummy at each end, on one diffusion whose common source S is also the well."""
    pattern = common_centroid(units, a="INP", b="INN", dummy="S")
    drains = {"INP": "DA", "INN": "DB"}
    diffs = ["S", "S"]
    for k in range(1, len(pattern) - 1, 2):
        diffs += [drains[pattern[k]], "S"]
    diffs.append("S")
    row, mos = mos_row(canvas, "figlio_inpair_m12", w, l, pattern, diffs, kind="pfet",
                       heads={"INP": "top", "INN": "bottom", "S": "top"},
                       bands=["DA", "S", "DB"])
    clearance = canvas.kit.rule("diff.tap.space")
    ring_cell, ring = _ring_around(canvas, "figlio_inpair_ring", row, clearance)

    top = canvas.cell("figlio_inpair")
    canvas.place(top, row)
    canvas.place(top, ring_cell)
    _tie_band(canvas, top, mos.bands["S"], ring)

    for net in ("DA", "S", "DB"):
        canvas.label(top, "met2", net, *mos.bands[net])
    canvas.label(top, "met1", "INP", *mos.rails["INP"])
    canvas.label(top, "met1", "INN", *mos.rails["INN"])

    record = CellRecord("figlio_inpair", ["INP", "INN", "DA", "DB", "S"])
    record.devices = _devices(mos, {"INP": "M1", "INN": "M2", "S": "MD"}, {"S"}, "S")
    record.size = canvas.bbox(top)
    return top, record
