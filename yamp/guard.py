"""Closed substrate (ptap) and NWell (ntap) guard rings."""

from dataclasses import dataclass

import klayout.db as db

from yamp import kit
from yamp.terminal import Terminal

PITCH = kit.PITCH_DBU


class GuardError(ValueError):
    """A ring that can't be drawn as asked."""


@dataclass
class Ring:
    terminals: list  # Terminal per side, on Metal1
    outer: db.Box  # outermost edge of every ring layer
    centre: db.Box  # the Metal1 centre line, on routing tracks


def rule_dbu(name):
    return kit.to_dbu(kit.rule(name))


def down_to_grid(value):
    return (value // PITCH) * PITCH


def up_to_grid(value):
    return -((-value) // PITCH) * PITCH


def ring_region(centre, half_width):
    outer = db.Region(centre.enlarged(half_width, half_width))
    return outer - db.Region(centre.enlarged(-half_width, -half_width))


def contact_centres(centre):
    # Contacts are spread evenly and rounded towards the middle of each side, so the
    # ring keeps the block's mirror symmetry. The 10 nm spare covers the rounding.
    step = rule_dbu("Cnt_a") + rule_dbu("Cnt_b") + 10
    points = set()
    corners = [centre.p1, db.Point(centre.right, centre.bottom), centre.p2, db.Point(centre.left, centre.top)]
    for start, end in zip(corners, corners[1:] + corners[:1]):
        length = abs(end.x - start.x) + abs(end.y - start.y)
        count = max(1, length // step)
        direction = db.Vector((end.x - start.x) // length, (end.y - start.y) // length)
        for k in range(count + 1):
            if 2 * k <= count:
                offset = (k * length // count) // 10 * 10
            else:
                offset = length - ((count - k) * length // count) // 10 * 10
            points.add(start + direction * offset)
    return sorted(points, key=lambda point: (point.x, point.y))


def draw_ring(layout, cell, inner_box, net, implant, well_enclosure):
    if not isinstance(inner_box, db.Box) or inner_box.empty() or inner_box.width() <= 0 or inner_box.height() <= 0:
        raise GuardError(f"inner_box must be a non-empty db.Box in dbu, not {inner_box!r}")
    if not isinstance(net, str) or not net.strip():
        raise GuardError(f"net must be a net name, not {net!r}")

    # RING CENTRE LINE
    # The ring's Activ and Metal1 keep their spacing to anything that may sit at
    # the edge of the inner box, and to thick oxide that reaches out of it.
    tap_width = rule_dbu("Cnt_a") + 2 * rule_dbu("Cnt_c")
    half = tap_width // 2
    spacing = max(rule_dbu("Act_b"), rule_dbu("M1_b"))
    thick_oxide = db.Region(cell.begin_shapes_rec(kit.layer(layout, "ThickGateOx")))
    thick_oxide = thick_oxide.interacting(db.Region(inner_box)).bbox()
    if not thick_oxide.empty():
        spacing = max(spacing, rule_dbu("TGO_b"))
        inner_box = inner_box + thick_oxide
    clearance = spacing + half
    centre = db.Box(down_to_grid(inner_box.left - clearance), down_to_grid(inner_box.bottom - clearance),
                    up_to_grid(inner_box.right + clearance), up_to_grid(inner_box.top + clearance))

    # TAP ACTIV, CONTACTS AND METAL1
    ring = ring_region(centre, half)
    cell.shapes(kit.layer(layout, "Activ")).insert(ring)
    cell.shapes(kit.layer(layout, "Metal1")).insert(ring)
    cont = rule_dbu("Cnt_a")
    for point in contact_centres(centre):
        cell.shapes(kit.layer(layout, "Cont")).insert(
            db.Box(point.x - cont // 2, point.y - cont // 2, point.x + cont // 2, point.y + cont // 2))

    outer = centre.enlarged(half, half)
    if implant:
        enclosure = rule_dbu("pSD_c1")
        cell.shapes(kit.layer(layout, "pSD")).insert(ring_region(centre, half + enclosure))
        outer = centre.enlarged(half + enclosure, half + enclosure)
    if well_enclosure:
        outer = centre.enlarged(half + well_enclosure, half + well_enclosure)
        cell.shapes(kit.layer(layout, "NWell")).insert(outer)

    sides = [db.Box(centre.left - half, centre.bottom - half, centre.right + half, centre.bottom + half),
             db.Box(centre.right - half, centre.bottom - half, centre.right + half, centre.top + half),
             db.Box(centre.left - half, centre.top - half, centre.right + half, centre.top + half),
             db.Box(centre.left - half, centre.bottom - half, centre.left + half, centre.top + half)]
    return Ring(terminals=[Terminal(net, "Metal1", side) for side in sides], outer=outer, centre=centre)


def ptap_ring(layout, cell, inner_box, net="vss"):
    """A p+ substrate tie around inner_box."""
    return draw_ring(layout, cell, inner_box, net, implant=True, well_enclosure=0)


def ntap_ring(layout, cell, inner_box, net="vdd"):
    """An n+ well tie around inner_box, in an NWell that also covers inner_box."""
    return draw_ring(layout, cell, inner_box, net, implant=False, well_enclosure=rule_dbu("NW_c"))
