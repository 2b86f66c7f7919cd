# ============================================================================
# layout/primitives.py   MOS rows, guard rings and via stacks
# ============================================================================

from dataclasses import dataclass, field
from functools import partial

from figlio import FiglioError
from figlio.layout.canvas import cut_array

VIA_STACK = (
    # cut     lower    upper    lower and upper enclosure names
    ("mcon", "li",   "met1", None,                  "met1.mcon.enclosure"),
    ("via1", "met1", "met2", "met1.via1.enclosure", "met2.via1.enclosure"),
    ("via2", "met2", "met3", "met2.via2.enclosure", "met3.via2.enclosure"),
    ("via3", "met3", "met4", "met3.via3.enclosure", "met4.via3.enclosure"),
)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@dataclass
class MosRecord:
    """What a MOS row derived, for the netlist and the floorplan."""
    kind:     str
    model:    str
    w:        float
    l:        float
    gates:    list
    diffs:    list
    fingers:  list = field(default_factory=list)   # (gate net, left strip net, right strip net)
    strips:   dict = field(default_factory=dict)   # diffusion net -> [x centres]
    bands:    dict = field(default_factory=dict)   # diffusion net -> met2 box
    rails:    dict = field(default_factory=dict)   # gate net -> met1 box
    diff_box: tuple = ()


@dataclass
class RingRecord:
    kind:  str
    inner: tuple
    outer: tuple
    met1:  list = field(default_factory=list)      # the four met1 sides


# ----------------------------------------------------------------------------
# Via stack
# ----------------------------------------------------------------------------

def via_stack(canvas, cell, x0, y0, x1, y1, bottom="met1", top="met2"):
    """Fill a box with cuts from one metal to another, with the metals drawn.

        +-------------+   upper metal
        | [] [] [] [] |   cuts, spaced by the kit's rule
        | [] [] [] [] |
        +-------------+   lower metal, the same box
    """
    order = [entry[1] for entry in VIA_STACK] + ["met4"]
    if bottom not in order or top not in order or order.index(bottom) >= order.index(top):
        raise FiglioError(f"no via stack from {bottom} to {top}")
    rule = canvas.kit.rule
    canvas.box(cell, bottom, x0, y0, x1, y1)
    for cut, lower, upper, lower_enc, upper_enc in VIA_STACK:
        if order.index(lower) < order.index(bottom) or order.index(upper) > order.index(top):
            continue
        size, space = rule(f"{cut}.size"), rule(f"{cut}.space")
        names = [name for name in (lower_enc, upper_enc) if name]
        side = max(rule(name) for name in names)
        end = max(rule(name + ".end") for name in names)
        # the larger enclosure goes on the ends of the longer side
        mx, my = (end, side) if x1 - x0 >= y1 - y0 else (side, end)
        xs = cut_array(x0, x1, size, space, mx)
        ys = cut_array(y0, y1, size, space, my)
        if not xs or not ys:
            raise FiglioError(f"box {x1 - x0:.3f} x {y1 - y0:.3f} um holds no {cut}")
        for x in xs:
            for y in ys:
                canvas.box(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        canvas.box(cell, upper, x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# MOS row
# ----------------------------------------------------------------------------

def mos_row(canvas, name, w, l, gates, diffs, kind="pfet", heads=None, bands=None):
    """A row of fingers on one diffusion, each strip contacted on li and met1,
    and each diffusion net gathered on a met2 band across the row.

          rail (met1) over the gate heads of one net
        +--+====+--+====+--+
        |S |  G |D |  G |S |   diffusion strips with licon, li, mcon and met1
        |  |    |  |    |  |   met2 bands run across, with via1 on their own net
        +--+====+--+====+--+
          heads of the other side, or poly end caps

    gates  gate net of each finger, left to right
    diffs  net of each diffusion strip, one more than the gates
    heads  gate net -> "top" or "bottom" (default top); a gate whose net is an
           end strip's net is tied to that strip on li, as a dummy
    bands  diffusion nets of the met2 bands, top to bottom (default every
           diffusion net); an empty list leaves the strips on li and met1
    """
    kit, rule = canvas.kit, canvas.kit.rule
    dev = kit.device(kind)
    if w < dev.wmin:
        raise FiglioError(f"{dev.model} width {w} um is below the kit's minimum {dev.wmin} um")
    if l < dev.lmin or l > dev.lmax:
        raise FiglioError(f"{dev.model} length {l} um is outside {dev.lmin} to {dev.lmax} um")
    if len(diffs) != len(gates) + 1 or not gates:
        raise FiglioError("a MOS row needs one more diffusion strip than gates")
    if w < rule("diff.width"):
        raise FiglioError(f"{dev.model} width {w} um is below the diffusion width")
    w, l = canvas.snap(w), canvas.snap(l)
    heads = heads or {}
    bands = sorted(set(diffs)) if bands is None else list(bands)
    cell = canvas.cell(name)
    record = MosRecord(kind, dev.model, w, l, list(gates), list(diffs))

    c      = rule("diff.contact.width")
    lic    = rule("licon.size")
    pitch  = c + l
    length = len(diffs) * c + len(gates) * l
    record.diff_box = canvas.box(cell, "diff", 0, 0, length, w)

    # implants and wells
    sdm = rule("sdm.diff.enclosure")
    canvas.box(cell, "psdm" if dev.polarity == "p" else "nsdm", -sdm, -sdm, length + sdm, w + sdm)
    if dev.polarity == "n":
        hv = rule("hvntm.ndiff.enclosure")
        canvas.box(cell, "hvntm", -hv, -hv, length + hv, w + hv)

    # diffusion strips
    lic_margin = rule("licon.diff.enclosure")
    licon_ys = cut_array(0, w, lic, rule("licon.space"), lic_margin)
    if not licon_ys:
        raise FiglioError(f"finger width {w} um holds no contact")
    li_y0 = licon_ys[0] - lic / 2 - rule("li.licon.enclosure.end")
    li_y1 = licon_ys[-1] + lic / 2 + rule("li.licon.enclosure.end")
    mcon, mspace = rule("mcon.size"), rule("mcon.space")
    mcon_ys = cut_array(li_y0, li_y1, mcon, mspace, 0)
    m1_y0 = mcon_ys[0] - mcon / 2 - rule("met1.mcon.enclosure.end")
    m1_y1 = mcon_ys[-1] + mcon / 2 + rule("met1.mcon.enclosure.end")
    half_m1 = (rule("via1.size") + 2 * rule("met1.via1.enclosure")) / 2
    strip_li = {}
    for i, net in enumerate(diffs):
        x = canvas.snap(i * pitch + c / 2)
        for y in licon_ys:
            canvas.box(cell, "licon", x - lic / 2, y - lic / 2, x + lic / 2, y + lic / 2)
        strip_li[i] = [x - lic / 2, li_y0, x + lic / 2, li_y1]
        for y in mcon_ys:
            canvas.box(cell, "mcon", x - mcon / 2, y - mcon / 2, x + mcon / 2, y + mcon / 2)
        canvas.box(cell, "met1", x - half_m1, m1_y0, x + half_m1, m1_y1)
        record.strips.setdefault(net, []).append(x)

    # gates and their heads
    endcap  = rule("poly.endcap")
    gap     = rule("polycontact.diff.space")
    enc_end = rule("licon.poly.enclosure.end")
    head_y  = {"top": (w + gap, w + gap + lic), "bottom": (-gap - lic, -gap)}
    sides   = {}
    for j, net in enumerate(gates):
        x0 = (j + 1) * c + j * l
        side = heads.get(net, "top")
        if side not in head_y:
            raise FiglioError(f"gate head side '{side}' of {net} is neither top nor bottom")
        ly0, ly1 = head_y[side]
        if side == "top":
            canvas.box(cell, "poly", x0, -endcap, x0 + l, ly1 + enc_end)
        else:
            canvas.box(cell, "poly", x0, ly0 - enc_end, x0 + l, w + endcap)
        xs = cut_array(x0, x0 + l, lic, rule("licon.space"), rule("licon.poly.enclosure"))
        if not xs:
            raise FiglioError(f"gate length {l} um holds no poly contact")
        for x in xs:
            canvas.box(cell, "licon", x - lic / 2, ly0, x + lic / 2, ly1)
        sides.setdefault(side, []).append((j, net, xs[0] - lic / 2, xs[-1] + lic / 2))
        record.fingers.append((net, diffs[j], diffs[j + 1]))

    # poly contact implant, li bars, rails and dummy ties
    enc_li = rule("li.licon.enclosure.end")
    npc = rule("licon.npc.enclosure")
    for side, entries in sides.items():
        ly0, ly1 = head_y[side]
        canvas.box(cell, "npc", entries[0][2] - npc, ly0 - npc, entries[-1][3] + npc, ly1 + npc)
        for net in dict.fromkeys(entry[1] for entry in entries):
            mine = [entry for entry in entries if entry[1] == net]
            if net in diffs:
                for j, _, lx0, lx1 in mine:
                    end = 0 if j == 0 else len(diffs) - 1
                    if j not in (0, len(gates) - 1) or diffs[end] != net:
                        raise FiglioError(f"dummy gate {j} is not beside a strip of {net}")
                    sx0, sy0, sx1, sy1 = strip_li[end]
                    canvas.box(cell, "li", min(sx0, lx0 - enc_li), ly0, max(sx1, lx1 + enc_li), ly1)
                    strip_li[end] = [sx0, min(sy0, ly0), sx1, max(sy1, ly1)]
                continue
            first, last = mine[0][0], mine[-1][0]
            for j, other, _, _ in entries:
                if first < j < last and other != net:
                    raise FiglioError(f"gate {j} ({other}) lies under the rail of {net}")
            bx0, bx1 = mine[0][2] - enc_li, mine[-1][3] + enc_li
            canvas.box(cell, "li", bx0, ly0, bx1, ly1)
            xs = cut_array(bx0, bx1, mcon, mspace, 0)
            for x in xs:
                canvas.box(cell, "mcon", x - mcon / 2, ly0, x + mcon / 2, ly1)
            m1 = rule("met1.mcon.enclosure")
            m1_end = rule("met1.mcon.enclosure.end")
            record.rails[net] = canvas.box(cell, "met1", xs[0] - mcon / 2 - m1_end, ly0 - m1,
                                           xs[-1] + mcon / 2 + m1_end, ly1 + m1)
    for box in strip_li.values():
        canvas.box(cell, "li", *box)

    # met2 bands over the diffusion
    space = max(rule("met2.space.wide"), rule("via1.space"))
    count = len(bands)
    height = (w - (count - 1) * space) / max(count, 1)
    v1, v1_space = rule("via1.size"), rule("via1.space")
    v1_end = max(rule("met1.via1.enclosure.end"), rule("met2.via1.enclosure.end"))
    needed = count * (v1 + 2 * v1_end) + (count - 1) * space
    if count and w < needed:
        raise FiglioError(f"finger width {w} um is too narrow for {count} met2 bands "
                          f"(at least {needed:.3f} um)")
    for k, net in enumerate(bands):
        if net not in record.strips:
            raise FiglioError(f"band {net} has no diffusion strip")
        y1 = w - k * (height + space)
        y0 = y1 - height
        top, bottom = min(y1, m1_y1), max(y0, m1_y0)
        ys = cut_array(bottom, top, v1, v1_space, v1_end)
        if not ys:
            raise FiglioError(f"band {net} of {height:.2f} um holds no via1")
        xs = record.strips[net]
        for x in xs:
            for y in ys:
                canvas.box(cell, "via1", x - v1 / 2, y - v1 / 2, x + v1 / 2, y + v1 / 2)
        m2 = rule("met2.via1.enclosure")
        record.bands[net] = canvas.box(cell, "met2", xs[0] - v1 / 2 - m2, y0, xs[-1] + v1 / 2 + m2, y1)

    # thick oxide, and the PMOS well
    left, bottom, right, top = canvas.bbox(cell)
    if dev.polarity == "p":
        enc = rule("nwell.pdiff.enclosure")
        canvas.box(cell, "nwell", left - enc, bottom - enc, right + enc, top + enc)
        canvas.box(cell, "hvi", left - enc, bottom - enc, right + enc, top + enc)
    else:
        enc = rule("hvi.ndiff.enclosure")
        canvas.box(cell, "hvi", left - enc, bottom - enc, right + enc, top + enc)
    return cell, record


def mos(canvas, name, w, l, nf=1, kind="pfet", gate="G", drain="D", source="S", bands=True):
    """Fingers with alternating source and drain strips, all gates on one rail.
    Without bands the strips end on met1, for devices too narrow for two."""
    if nf < 1:
        raise FiglioError("a MOS device needs at least one finger")
    diffs = [source if i % 2 == 0 else drain for i in range(nf + 1)]
    return mos_row(canvas, name, w, l, [gate] * nf, diffs, kind=kind,
                   bands=[source, drain] if bands else [])


pfet = partial(mos, kind="pfet")
nfet = partial(mos, kind="nfet")


# ----------------------------------------------------------------------------
# Common-centroid pattern
# ----------------------------------------------------------------------------

def common_centroid(units, a="A", b="B", dummy="D"):
    """Gate sequence of a pair in two-finger units, ABBA repeated, with one
    dummy at each end. Each unit shares its drain between two fingers."""
    if units < 2 or units % 2:
        raise FiglioError("a common-centroid pair needs an even number of units per side")
    order = []
    for k in range(units // 2):
        order += [a, b, b, a]
    gates = [dummy]
    for unit in order:
        gates += [unit, unit]
    return gates + [dummy]


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def guard_ring(canvas, name, x0, y0, x1, y1, kind="ntap"):
    """A contacted tap ring on li and met1 whose inner edge is the given box.
    An n-tap ring sits in an n-well with thick oxide that covers its inside.

        +-----------------+   tap, implant, li and met1 of equal outline
        | +-------------+ |
        | |    inner    | |
        | +-------------+ |
        +-----------------+
    """
    if kind not in ("ntap", "ptap"):
        raise FiglioError(f"guard ring kind '{kind}' is neither ntap nor ptap")
    rule = canvas.kit.rule
    cell = canvas.cell(name)
    t = rule("tap.width")
    ox0, oy0, ox1, oy1 = x0 - t, y0 - t, x1 + t, y1 + t
    record = RingRecord(kind, (x0, y0, x1, y1), (ox0, oy0, ox1, oy1))
    sides = [
        (ox0, y1, ox1, oy1, "x"),   # top
        (ox0, oy0, ox1, y0, "x"),   # bottom
        (ox0, y0, x0, y1, "y"),     # left
        (x1, y0, ox1, y1, "y"),     # right
    ]
    lic, lic_space = rule("licon.size"), rule("licon.space")
    mcon, mspace = rule("mcon.size"), rule("mcon.space")
    tap_end = rule("licon.tap.enclosure")
    for sx0, sy0, sx1, sy1, axis in sides:
        canvas.box(cell, "tap", sx0, sy0, sx1, sy1)
        record.met1.append(canvas.box(cell, "met1", sx0, sy0, sx1, sy1))
        if axis == "x":
            cx = (sy0 + sy1) / 2
            along = cut_array(sx0, sx1, lic, lic_space, tap_end)
            cuts = [(a, cx) for a in along]
            mcons = [(a, cx) for a in cut_array(sx0, sx1, mcon, mspace, tap_end)]
            enc_li = rule("li.licon.enclosure.end")
            canvas.box(cell, "li", sx0 + tap_end - enc_li, cx - lic / 2, sx1 - tap_end + enc_li, cx + lic / 2)
        else:
            cy = (sx0 + sx1) / 2
            # keep clear of the cuts of the top and bottom sides
            along = cut_array(y0, y1, lic, lic_space, 0.2)
            cuts = [(cy, a) for a in along]
            mcons = [(cy, a) for a in cut_array(y0, y1, mcon, mspace, 0.2)]
            canvas.box(cell, "li", cy - lic / 2, sy0 - t / 2, cy + lic / 2, sy1 + t / 2)
        for cx, cy in cuts:
            canvas.box(cell, "licon", cx - lic / 2, cy - lic / 2, cx + lic / 2, cy + lic / 2)
        for cx, cy in mcons:
            canvas.box(cell, "mcon", cx - mcon / 2, cy - mcon / 2, cx + mcon / 2, cy + mcon / 2)

    sdm = rule("sdm.diff.enclosure")
    implant = "nsdm" if kind == "ntap" else "psdm"
    canvas.box(cell, implant, ox0 - sdm, y1 - sdm, ox1 + sdm, oy1 + sdm)
    canvas.box(cell, implant, ox0 - sdm, oy0 - sdm, ox1 + sdm, y0 + sdm)
    canvas.box(cell, implant, ox0 - sdm, y0 + sdm, x0 + sdm, y1 - sdm)
    canvas.box(cell, implant, x1 - sdm, y0 + sdm, ox1 + sdm, y1 - sdm)
    if kind == "ntap":
        enc = rule("nwell.ntap.enclosure")
        canvas.box(cell, "nwell", ox0 - enc, oy0 - enc, ox1 + enc, oy1 + enc)
        canvas.box(cell, "hvi", ox0 - enc, oy0 - enc, ox1 + enc, oy1 + enc)
    else:
        enc = rule("hvi.ndiff.enclosure")
        canvas.box(cell, "hvi", ox0 - enc, oy0 - enc, ox1 + enc, oy1 + enc)
    return cell, record
