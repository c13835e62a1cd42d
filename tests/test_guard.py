import klayout.db as db
import pytest

from yamp import kit
from yamp.guard import ntap_ring, ptap_ring

PITCH = kit.PITCH_DBU
INNER = db.Box(130, -210, 6850, 3990)  # deliberately off the routing grid


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(cell.layout(), name))).merged()


def one_polygon_with_a_hole(shapes):
    polygons = list(shapes.each())
    assert len(polygons) == 1
    polygon = polygons[0]
    assert polygon.holes() == 1
    return polygon


@pytest.mark.parametrize("draw", [ptap_ring, ntap_ring])
def test_ring_is_closed_around_the_inner_box(layout, draw):
    cell = layout.create_cell("top")
    ring = draw(layout, cell, INNER)

    for name in ("Metal1", "Activ"):
        polygon = one_polygon_with_a_hole(region(cell, name))
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        assert hole.contains(INNER.p1) and hole.contains(INNER.p2)
        assert hole.left - INNER.left <= -kit.to_dbu(kit.rule("Act_b"))
    assert ring.outer.contains(region(cell, "Metal1").bbox().p1)


@pytest.mark.parametrize("draw", [ptap_ring, ntap_ring])
def test_ring_metal_lies_on_tracks_and_takes_a_via_anywhere(layout, draw):
    cell = layout.create_cell("top")
    ring = draw(layout, cell, INNER)

    for value in (ring.centre.left, ring.centre.bottom, ring.centre.right, ring.centre.top):
        assert value % PITCH == 0
    assert len(ring.terminals) == 4
    for terminal in ring.terminals:
        assert terminal.layer == "Metal1"
        assert min(terminal.box.width(), terminal.box.height()) >= 290
    assert region(cell, "Metal1").width_check(290).is_empty()


@pytest.mark.parametrize("draw", [ptap_ring, ntap_ring])
def test_contacts_follow_the_kit_pitch(layout, draw):
    cell = layout.create_cell("top")
    draw(layout, cell, INNER)
    contacts = region(cell, "Cont")
    activ = region(cell, "Activ")

    assert contacts.count() > 40
    assert contacts.space_check(kit.to_dbu(kit.rule("Cnt_b"))).is_empty()
    assert (contacts - activ.sized(-kit.to_dbu(kit.rule("Cnt_c")))).is_empty()


def test_ptap_ring_has_its_implant_and_no_well(layout):
    cell = layout.create_cell("top")
    ring = ptap_ring(layout, cell, INNER)

    psd = region(cell, "pSD")
    activ = region(cell, "Activ")
    assert (activ - psd).is_empty()
    assert psd.enclosing_check(activ, kit.to_dbu(kit.rule("pSD_c1"))).is_empty()
    assert region(cell, "NWell").is_empty()
    assert {terminal.net for terminal in ring.terminals} == {"vss"}


def test_ntap_ring_well_covers_the_inner_box(layout):
    cell = layout.create_cell("top")
    ring = ntap_ring(layout, cell, INNER, net="vdd_a")

    well = region(cell, "NWell")
    assert (db.Region(INNER) - well).is_empty()
    assert well.enclosing_check(region(cell, "Activ"), kit.to_dbu(kit.rule("NW_c"))).is_empty()
    assert region(cell, "pSD").is_empty()
    assert {terminal.net for terminal in ring.terminals} == {"vdd_a"}


@pytest.mark.parametrize("inner, net, message", [
    (db.Box(), "vss", "inner_box"),
    ((0, 0, 100, 100), "vss", "inner_box"),
    (INNER, "", "net"),
    (INNER, None, "net"),
])
def test_bad_ring_request_is_refused_and_writes_nothing(layout, inner, net, message):
    cell = layout.create_cell("top")

    with pytest.raises(ValueError, match=message):
        ptap_ring(layout, cell, inner, net=net)
    assert cell.bbox().empty()
