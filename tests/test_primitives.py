# ============================================================================
# tests/test_primitives.py   Geometry of the layout primitives and cells
# ============================================================================

import klayout.db as kdb
import pytest

from figlio import FiglioError
from figlio.layout.cells import figlio_inpair, figlio_pass
from figlio.layout.primitives import common_centroid, guard_ring, mos_row, pfet, via_stack


def region(canvas, cell, layer):
    """Merged shapes of one layer in a cell and its subcells."""
    shapes = kdb.Region(cell.begin_shapes_rec(canvas.layer(layer)))
    shapes.merge()
    return shapes


def gates(canvas, cell):
    """Gate areas (poly over diffusion), left to right, in um."""
    overlap = region(canvas, cell, "poly") & region(canvas, cell, "diff")
    boxes = [polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in overlap.each()]
    return sorted(boxes, key=lambda box: box.left)


# ----------------------------------------------------------------------------
# MOS row
# ----------------------------------------------------------------------------

def test_pass_has_36_gates_of_10_by_half_um(canvas):
    cell, record = figlio_pass(canvas, 10.0, 0.5, 36)
    found = gates(canvas, cell)
    assert len(found) == 36
    for box in found:
        assert box.width() == pytest.approx(0.5, abs=1e-6)
        assert box.height() == pytest.approx(10.0, abs=1e-6)
    assert len(record.devices) == 36
    assert {device[0] for device in record.devices} == {f"M0_{k}" for k in range(1, 37)}


def test_mos_finger_count_and_width(canvas):
    cell, record = pfet(canvas, "probe", 2.0, 0.5, nf=3)
    found = gates(canvas, cell)
    assert len(found) == 3
    assert all(box.height() == pytest.approx(2.0, abs=1e-6) for box in found)
    assert record.diffs == ["S", "D", "S", "D"]


def test_width_below_minimum_is_refused(canvas):
    with pytest.raises(FiglioError, match="below the kit's minimum"):
        pfet(canvas, "narrow", 0.41, 0.5, nf=2)


def test_width_at_minimum_is_drawn(canvas):
    cell, _ = pfet(canvas, "least", 0.42, 0.5, nf=1, bands=False)
    assert len(gates(canvas, cell)) == 1


def test_width_too_narrow_for_bands_is_refused(canvas):
    with pytest.raises(FiglioError, match="too narrow for 2 met2 bands"):
        pfet(canvas, "banded", 0.42, 0.5, nf=1)


def test_length_outside_range_is_refused(canvas):
    with pytest.raises(FiglioError, match="outside"):
        pfet(canvas, "short", 2.0, 0.49, nf=1)
    with pytest.raises(FiglioError, match="outside"):
        pfet(canvas, "long", 2.0, 20.01, nf=1)


def test_row_with_wrong_strip_count_is_refused(canvas):
    with pytest.raises(FiglioError, match="one more diffusion strip"):
        mos_row(canvas, "bad", 2.0, 0.5, ["G", "G"], ["S", "D"])


def test_no_fingers_is_refused(canvas):
    with pytest.raises(FiglioError, match="at least one finger"):
        pfet(canvas, "none", 2.0, 0.5, nf=0)


# ----------------------------------------------------------------------------
# Common-centroid pattern
# ----------------------------------------------------------------------------

def test_pattern_for_two_units():
    assert common_centroid(2) == ["D", "A", "A", "B", "B", "B", "B", "A", "A", "D"]


@pytest.mark.parametrize("units", [2, 4, 6])
def test_pattern_is_symmetric(units):
    pattern = common_centroid(units)
    assert pattern == pattern[::-1]
    assert pattern[0] == pattern[-1] == "D"
    assert pattern.count("A") == pattern.count("B") == 2 * units


@pytest.mark.parametrize("units", [0, 1, 3])
def test_pattern_needs_even_units(units):
    with pytest.raises(FiglioError, match="even number"):
        common_centroid(units)


def test_inpair_gate_centroids_coincide(canvas, kit):
    cell, record = figlio_inpair(canvas, 26.5, 5.0, 2)
    found = gates(canvas, cell)
    pattern = common_centroid(2, a="INP", b="INN", dummy="S")
    assert len(found) == len(pattern) == 10
    centre = {}
    for net, box in zip(pattern, found):
        centre.setdefault(net, []).append(box.center().x)
    mean = {net: sum(xs) / len(xs) for net, xs in centre.items()}
    assert len(centre["INP"]) == len(centre["INN"]) == 4
    assert mean["INP"] == pytest.approx(mean["INN"], abs=kit.GRID)
    assert mean["S"] == pytest.approx(mean["INP"], abs=kit.GRID)
    # dummies at both ends
    assert found[0].left < min(centre["INP"] + centre["INN"])
    assert found[-1].right > max(centre["INP"] + centre["INN"])
    names = [device[0] for device in record.devices]
    assert names[0] == "MD_1" and names[-1] == "MD_2"


def test_inpair_sides_see_equal_drain_area(canvas):
    _, record = figlio_inpair(canvas, 26.5, 5.0, 2)
    drains = {"M1": set(), "M2": set()}
    for name, d, g, s, b, model, w, l in record.devices:
        if name[:2] in drains:
            drains[name[:2]].add(d)
    assert drains == {"M1": {"DA"}, "M2": {"DB"}}


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ntap", "ptap"])
def test_guard_ring_is_closed(canvas, kind):
    cell, record = guard_ring(canvas, f"ring_{kind}", 0.0, 0.0, 20.0, 8.0, kind=kind)
    inner = kdb.DBox(*record.inner).to_itype(canvas.layout.dbu)
    for layer in ("tap", "met1"):
        shapes = region(canvas, cell, layer)
        assert shapes.count() == 1, layer
        polygon = next(shapes.each())
        assert polygon.holes() == 1, layer
        hole = kdb.Polygon(list(polygon.each_point_hole(0)))
        assert hole.bbox() == inner, layer
    if kind == "ntap":
        well = region(canvas, cell, "nwell")
        assert well.count() == 1 and next(well.each()).holes() == 0


def test_guard_ring_of_unknown_kind_is_refused(canvas):
    with pytest.raises(FiglioError, match="neither ntap nor ptap"):
        guard_ring(canvas, "ring", 0.0, 0.0, 5.0, 5.0, kind="deep")


def test_pass_well_is_one_piece_with_its_ring(canvas):
    cell, _ = figlio_pass(canvas, 10.0, 0.5, 36)
    well = region(canvas, cell, "nwell")
    assert well.count() == 1
    tap = region(canvas, cell, "tap")
    assert tap.count() == 1 and next(tap.each()).holes() == 1
    assert (tap - well).is_empty()


# ----------------------------------------------------------------------------
# Via stack
# ----------------------------------------------------------------------------

def test_via_stack_fills_a_box(canvas):
    cell = canvas.cell("stack")
    via_stack(canvas, cell, 0.0, 0.0, 2.0, 1.0, "met1", "met3")
    assert region(canvas, cell, "via1").count() > 0
    assert region(canvas, cell, "via2").count() > 0
    assert region(canvas, cell, "via3").is_empty()


def test_via_stack_in_a_small_box_is_refused(canvas):
    cell = canvas.cell("small")
    with pytest.raises(FiglioError, match="holds no via1"):
        via_stack(canvas, cell, 0.0, 0.0, 0.1, 0.1, "met1", "met2")


@pytest.mark.parametrize("bottom,top", [("met2", "met1"), ("met1", "met1"), ("met1", "met9")])
def test_via_stack_order_is_checked(canvas, bottom, top):
    cell = canvas.cell("order")
    with pytest.raises(FiglioError, match="no via stack"):
        via_stack(canvas, cell, 0.0, 0.0, 2.0, 2.0, bottom, top)


def test_unknown_layer_is_refused(canvas):
    cell = canvas.cell("layer")
    with pytest.raises(FiglioError, match="has no layer"):
        canvas.box(cell, "met9", 0, 0, 1, 1)
