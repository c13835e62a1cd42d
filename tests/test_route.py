import hashlib
import os
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from yamp import kit
from yamp.route import Router, RouteError
from yamp.terminal import Terminal

P = kit.PITCH_DBU
ROUTED = ("Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3")
GRID_STEP = 5  # manufacturing grid, dbu
VIA_METALS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4")}


def um(name):
    return kit.to_dbu(kit.rule(name))


# HELPERS

def pad(net, ix, iy, half_x=160, half_y=160):
    x, y = ix * P, iy * P
    return Terminal(net, "Metal1", db.Box(x - half_x, y - half_y, x + half_x, y + half_y))


def block(nodes=20):
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("block")
    return layout, cell, db.Box(0, 0, nodes * P, nodes * P)


def router_with(terminals, nodes=20):
    layout, cell, area = block(nodes)
    for terminal in terminals:
        cell.shapes(kit.layer(layout, terminal.layer)).insert(terminal.box)
    router = Router(layout, cell, area)
    router.add_terminals(terminals)
    return layout, cell, router


def drawn(layout, cell, names=ROUTED):
    return [(name, box) for name in names for box in
            (shape.box for shape in cell.shapes(kit.layer(layout, name)).each())]


def pieces(shapes):
    """Number of connected pieces among (layer, box) shapes."""
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    def joined(one, other):
        (layer_a, box_a), (layer_b, box_b) = one, other
        if layer_a == layer_b:
            return box_a.touches(box_b)
        for via, metal in ((layer_a, layer_b), (layer_b, layer_a)):
            if metal in VIA_METALS.get(via, ()):
                return box_a.overlaps(box_b)
        return False

    for i in range(len(shapes)):
        for j in range(i):
            if joined(shapes[i], shapes[j]):
                parent[find(i)] = find(j)
    return len({find(i) for i in range(len(shapes))})


def connected(router, net, terminals):
    own = [(terminal.layer, terminal.box) for terminal in terminals if terminal.net == net]
    return pieces(router.shapes(net) + own) == 1


def region(shapes, layer):
    result = db.Region()
    for name, box in shapes:
        if name == layer:
            result.insert(box)
    return result.merged()


def rule_violations(layout, cell):
    """Width, spacing, area and via enclosure of everything on the routing layers."""
    problems = []
    width, space, min_area = um("Mn_a"), um("Mn_b"), round(kit.rule("Mn_d") / kit.DBU ** 2)
    metals = {name: db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
              for name in ("Metal1", "Metal2", "Metal3", "Metal4")}
    for name in ("Metal2", "Metal3", "Metal4"):
        if not metals[name].width_check(width).is_empty():
            problems.append(f"{name} width")
        if not metals[name].space_check(space).is_empty():
            problems.append(f"{name} space")
        if any(polygon.area() < min_area for polygon in metals[name].each()):
            problems.append(f"{name} area")

    enclosure = {"Metal1": (um("V1_c1"), um("V1_c"))}
    for name in ("Metal2", "Metal3", "Metal4"):
        enclosure[name] = (um("Mn_c1"), um("Mn_c"))
    for via, (lower, upper) in VIA_METALS.items():
        size, via_space = (um("V1_a"), um("V1_b")) if via == "Via1" else (um("Vn_a"), um("Vn_b"))
        boxes = [shape.box for shape in cell.shapes(kit.layer(layout, via)).each()]
        if any(box.width() != size or box.height() != size for box in boxes):
            problems.append(f"{via} size")
        if not db.Region(boxes).space_check(via_space).is_empty():
            problems.append(f"{via} space")
        for metal in (lower, upper):
            endcap, side = enclosure[metal]
            for box in boxes:
                fits = [(db.Region(box.enlarged(dx, dy)) - metals[metal]).is_empty()
                        for dx, dy in ((endcap, side), (side, endcap))]
                if not any(fits):
                    problems.append(f"{metal} enclosure of {via} at {box.center()}")
    return problems


def mirrored(shapes, axis_x):
    flip = db.Trans(db.Trans.M90, 2 * axis_x, 0)
    return sorted((layer, box.transformed(flip)) for layer, box in shapes)


def carried(router, net):
    shapes = router.shapes(net)
    wires = {layer: region(shapes, layer).area() for layer in ("Metal2", "Metal3")}
    vias = {layer: sum(1 for name, _ in shapes if name == layer) for layer in ("Via1", "Via2")}
    return wires, vias


def crossing_run(router, net, axis_x):
    over = [box for layer, box in router.shapes(net, "crossing")
            if layer == "Metal2" and box.left < axis_x < box.right]
    assert len(over) == 1, f"{net} crosses the axis on Metal2 {len(over)} times"
    return over[0]


def leg_directions(router, net, axis_x):
    """For each end of a net's crossing run, the ways its Metal3 leaves the run (1 up, -1 down)."""
    shapes = router.shapes(net, "crossing")
    run = crossing_run(router, net, axis_x)
    y = run.center().y
    ends = [box.center() for layer, box in shapes
            if layer == "Via2" and box.center().y == y and run.contains(box.center())]
    directions = []
    for end in ends:
        legs = [box for layer, box in shapes if layer == "Metal3" and box.contains(end)]
        ways = {1 for leg in legs if leg.top > y + P // 2} | {-1 for leg in legs if leg.bottom < y - P // 2}
        directions.append(tuple(sorted(ways)))
    return sorted(directions)


# OWN RULE CHECK

@pytest.mark.parametrize("wire_width, fails", [(200, False), (190, True)])
def test_rule_check_sees_a_narrow_wire(wire_width, fails):
    layout, cell, _ = block()
    cell.shapes(kit.layer(layout, "Metal2")).insert(db.Box(0, 0, 2000, wire_width))
    assert ("Metal2 width" in rule_violations(layout, cell)) is fails


@pytest.mark.parametrize("gap, fails", [(210, False), (205, True)])
def test_rule_check_sees_close_wires(gap, fails):
    layout, cell, _ = block()
    shapes = cell.shapes(kit.layer(layout, "Metal3"))
    shapes.insert(db.Box(0, 0, 200, 2000))
    shapes.insert(db.Box(200 + gap, 0, 400 + gap, 2000))
    assert ("Metal3 space" in rule_violations(layout, cell)) is fails


@pytest.mark.parametrize("length, fails", [(720, False), (715, True)])
def test_rule_check_sees_a_small_piece(length, fails):
    layout, cell, _ = block()
    cell.shapes(kit.layer(layout, "Metal2")).insert(db.Box(0, 0, length, 200))
    assert ("Metal2 area" in rule_violations(layout, cell)) is fails


@pytest.mark.parametrize("endcap, fails", [(50, False), (45, True)])
def test_rule_check_sees_a_short_endcap(endcap, fails):
    layout, cell, _ = block()
    cell.shapes(kit.layer(layout, "Via2")).insert(db.Box(1000, 1000, 1190, 1190))
    cell.shapes(kit.layer(layout, "Metal2")).insert(db.Box(1000 - endcap, 995, 1500, 1195))
    cell.shapes(kit.layer(layout, "Metal3")).insert(db.Box(995, 950, 1195, 1800))
    problems = rule_violations(layout, cell)
    assert any(problem.startswith("Metal2 enclosure of Via2") for problem in problems) is fails


# SINGLE NETS

def test_two_terminals_connect():
    terminals = [pad("a", 3, 3), pad("a", 12, 9)]
    layout, cell, router = router_with(terminals)
    router.route("a")
    assert drawn(layout, cell) == []
    router.write()
    assert sorted(drawn(layout, cell)) == sorted(router.shapes("a"))
    assert connected(router, "a", terminals)
    assert rule_violations(layout, cell) == []


def test_several_nets_are_disjoint_and_meet_rules():
    terminals = [pad("a", 3, 3), pad("a", 14, 11), pad("a", 8, 15),
                 pad("b", 3, 11), pad("b", 14, 3),
                 pad("c", 6, 6), pad("c", 6, 13)]
    layout, cell, router = router_with(terminals)
    for net in "abc":
        router.route(net)
    router.write()
    assert rule_violations(layout, cell) == []
    for net in "abc":
        assert connected(router, net, terminals)
    for one, other in (("a", "b"), ("a", "c"), ("b", "c")):
        for layer in ROUTED:
            touching = region(router.shapes(one), layer).interacting(region(router.shapes(other), layer))
            assert touching.is_empty(), (one, other, layer)


def test_stacked_landing_is_lengthened_to_two_nodes():
    terminals = [pad("a", 5, 5), pad("a", 5, 12)]
    layout, cell, router = router_with(terminals)
    router.route("a")
    router.write()
    metal2 = [box for layer, box in router.shapes("a") if layer == "Metal2"]
    assert len(metal2) == 2
    assert all(box.width() == 720 and box.height() == 200 for box in metal2)
    assert rule_violations(layout, cell) == []


def test_one_node_piece_with_no_room_fails():
    terminals = [pad("a", 5, 5), pad("a", 5, 12)]
    layout, cell, router = router_with(terminals)
    for ix in (3, 7):
        router.add_obstacle("Metal2", db.Box(ix * P - 100, 5 * P - 100, ix * P + 100, 5 * P + 100), net="b")
    with pytest.raises(RouteError, match=r"route of a leaves a one-node Metal2 piece"):
        router.route("a")
    assert drawn(layout, cell) == []


@pytest.mark.parametrize("gap, routes", [(210, True), (205, False)])
def test_obstacle_spacing_limit(gap, routes):
    terminals = [pad("a", 3, 5), pad("a", 12, 5)]
    layout, cell, router = router_with(terminals)
    bottom = 5 * P + 100 + gap
    router.add_obstacle("Metal2", db.Box(0, bottom, 20 * P, bottom + 200), net="b")
    router.add_obstacle("Metal3", db.Box(0, 0, 20 * P, 20 * P), net="b")
    if routes:
        router.route("a")
        assert [box for layer, box in router.shapes("a") if layer == "Metal2"] == [
            db.Box(3 * P - 150, 5 * P - 100, 12 * P + 150, 5 * P + 100)]
    else:
        with pytest.raises(RouteError, match=r"route of a would touch b on Metal2"):
            router.route("a")


@pytest.mark.parametrize("start, routes", [(7, True), (6, False)])
def test_two_nets_on_one_track(start, routes):
    terminals = [pad("a", 2, 5), pad("a", 5, 5), pad("b", start, 5), pad("b", start + 3, 5)]
    layout, cell, router = router_with(terminals)
    router.add_obstacle("Metal3", db.Box(0, 0, 20 * P, 20 * P))
    router.route("a")
    if routes:
        router.route("b")
        router.write()
        assert rule_violations(layout, cell) == []
    else:
        with pytest.raises(RouteError, match=r"route of b would touch a on Metal2"):
            router.route("b")


def test_metal4_only_when_asked():
    terminals = [pad("vdd", 3, 10), pad("vdd", 16, 10)]
    wall = [("Metal2", db.Box(9 * P, 0, 10 * P, 20 * P)), ("Metal3", db.Box(9 * P, 0, 10 * P, 20 * P))]

    layout, cell, router = router_with(terminals)
    for layer, box in wall:
        router.add_obstacle(layer, box, net="w")
    with pytest.raises(RouteError, match="route of vdd would touch w"):
        router.route("vdd")

    layout, cell, router = router_with(terminals)
    for layer, box in wall:
        router.add_obstacle(layer, box, net="w")
    router.route("vdd", layers=("Metal2", "Metal3", "Metal4"))
    router.write()
    assert any(layer == "Via3" for layer, _ in router.shapes("vdd"))
    assert connected(router, "vdd", terminals)
    assert rule_violations(layout, cell) == []


# LANDINGS

@pytest.mark.parametrize("half_x, routes", [(145, True), (140, False)])
def test_via1_enclosure_limit(half_x, routes):
    terminals = [pad("a", 3, 3, half_x, 105), pad("a", 9, 9)]
    layout, cell, router = router_with(terminals)
    if routes:
        router.route("a")
        router.write()
        assert rule_violations(layout, cell) == []
    else:
        where = r"\(1.12, 1.155; 1.4, 1.365\) um"
        with pytest.raises(RouteError, match=rf"terminal of a on Metal1 at {where} has no access node"):
            router.route("a")


def test_touching_terminals_merge_before_landing():
    # Neither box alone holds a Via1 with its enclosure, the two together do.
    x, y = 5 * P, 5 * P
    terminals = [Terminal("a", "Metal1", db.Box(x - 145, y - 105, x, y + 105)),
                 Terminal("a", "Metal1", db.Box(x, y - 105, x + 145, y + 105)),
                 pad("a", 12, 12)]
    layout, cell, router = router_with(terminals)
    router.route("a")
    router.write()
    assert connected(router, "a", terminals)
    assert rule_violations(layout, cell) == []


def test_metal2_terminal_is_joined_on_its_track():
    strip = Terminal("a", "Metal2", db.Box(8 * P - 150, 6 * P - 100, 11 * P + 150, 6 * P + 100))
    terminals = [pad("a", 3, 12), strip]
    layout, cell, router = router_with(terminals)
    router.route("a")
    router.write()
    assert not any(layer == "Via1" and box.center().y == 6 * P for layer, box in router.shapes("a"))
    assert connected(router, "a", terminals)
    assert rule_violations(layout, cell) == []


# FAILURES

def ring(centre, distance):
    x, y = centre[0] * P, centre[1] * P
    d, w = distance * P, 100
    return [db.Box(x - d - w, y - d - w, x + d + w, y - d + w),
            db.Box(x - d - w, y + d - w, x + d + w, y + d + w),
            db.Box(x - d - w, y - d - w, x - d + w, y + d + w),
            db.Box(x + d - w, y - d - w, x + d + w, y + d + w)]


def test_boxed_in_terminal_fails_and_draws_nothing():
    terminals = [pad("a", 3, 3), pad("a", 12, 12), pad("b", 3, 16), pad("b", 16, 16)]
    layout, cell, router = router_with(terminals)
    for box in ring((12, 12), 3):
        for layer in ("Metal2", "Metal3"):
            router.add_obstacle(layer, box, net="c")
    router.route("b")
    with pytest.raises(RouteError, match=r"route of a would touch c on Metal[23] at \("):
        router.route("a")
    with pytest.raises(RouteError, match="route of 'a' failed"):
        router.write()
    assert drawn(layout, cell) == []


def test_terminal_under_another_nets_metal_fails():
    terminals = [pad("a", 3, 3), pad("a", 12, 12)]
    layout, cell, router = router_with(terminals)
    router.add_obstacle("Metal2", db.Box(11 * P, 11 * P, 13 * P, 13 * P), net="c")
    with pytest.raises(RouteError, match=r"route of a would touch c on Metal2 at \("):
        router.route("a")
    assert drawn(layout, cell) == []


def test_refuses_short_through_outn():
    terminals = [pad("outp", 3, 10), pad("outp", 16, 10)]
    layout, cell, router = router_with(terminals)
    wire = db.Box(10 * P - 100, 0, 10 * P + 100, 20 * P)
    router.add_obstacle("Metal2", wire, net="outn")
    router.add_obstacle("Metal3", wire, net="outn")
    with pytest.raises(RouteError, match=r"route of outp would touch outn on Metal[23] at \("):
        router.route("outp")
    assert drawn(layout, cell) == []


def test_final_occupancy_check_refuses_a_short(monkeypatch):
    # A search that ignores occupancy stands in for a broken one, so the check after it must catch the short.
    terminals = [pad("outn", 8, 10), pad("outn", 12, 10), pad("outp", 3, 10), pad("outp", 16, 10)]
    layout, cell, router = router_with(terminals)
    router.route("outn", layers=("Metal2",))
    monkeypatch.setattr(Router, "_free", lambda self, node, net, owner: self._inside(node))
    with pytest.raises(RouteError, match=r"route of outp would touch outn on Metal2"):
        router.route("outp", layers=("Metal2",))
    with pytest.raises(RouteError):
        router.write()
    assert drawn(layout, cell) == []


# MIRROR PAIRS

def pair_terminals(k, left_a, left_b):
    """Pads of A and B left of the axis, and their images on the other side, B's under A's and so on."""
    terminals = []
    for net, other, spots in (("p", "q", left_a), ("q", "p", left_b)):
        for ix, iy in spots:
            terminals.append(pad(net, ix, iy))
            terminals.append(pad(other, k - ix, iy))
    return terminals


@pytest.mark.parametrize("k", [20, 21])
def test_pair_with_crossing(k):
    axis_x = k * P // 2
    terminals = pair_terminals(k, left_a=[(4, 4), (6, 4)], left_b=[(4, 9), (6, 9)])
    layout, cell, router = router_with(terminals, nodes=22)
    router.route_pair("p", "q", axis_x)
    router.write()

    assert rule_violations(layout, cell) == []
    for net in "pq":
        assert connected(router, net, terminals)
    for layer in ROUTED:
        assert region(router.shapes("p"), layer).interacting(region(router.shapes("q"), layer)).is_empty()

    # The halves are exact images of each other.
    assert mirrored(router.shapes("p", "left"), axis_x) == sorted(router.shapes("q", "right"))
    assert mirrored(router.shapes("q", "left"), axis_x) == sorted(router.shapes("p", "right"))

    # Each net crosses the axis on Metal2 once, the two on neighbouring tracks.
    crossing_rows = []
    for net in "pq":
        over = [box for layer, box in router.shapes(net, "crossing")
                if layer == "Metal2" and box.left < axis_x < box.right]
        assert len(over) == 1
        crossing_rows.append(over[0].center().y)
    assert abs(crossing_rows[0] - crossing_rows[1]) == P

    # Outside the crossings every shape of p has an image in q.
    near = db.Region()
    for net in "pq":
        for layer, box in router.shapes(net, "crossing"):
            near.insert(box)
            near.insert(box.transformed(db.Trans(db.Trans.M90, 2 * axis_x, 0)))
    near = near.sized(P)
    for layer in ROUTED:
        own = [shape for shape in router.shapes("p") if shape[0] == layer]
        image = db.Region([box for _, box in mirrored(own, axis_x)])
        difference = image ^ region(router.shapes("q"), layer)
        assert (difference - near).is_empty(), layer


def test_pair_terminals_on_both_sides_need_both_crossings():
    k = 20
    terminals = [pad("p", 4, 4), pad("p", 16, 9), pad("q", 4, 9), pad("q", 16, 4)]
    layout, cell, router = router_with(terminals)
    router.route_pair("p", "q", k * P // 2)
    router.write()
    assert rule_violations(layout, cell) == []
    for net in "pq":
        assert connected(router, net, terminals)
        assert router.shapes(net, "crossing")


def test_pair_on_one_side_is_a_plain_mirror():
    k = 21
    axis_x = k * P // 2
    terminals = [pad("outp", 13, 4), pad("outp", 17, 12), pad("outp", 15, 7),
                 pad("outn", 8, 4), pad("outn", 4, 12), pad("outn", 6, 7)]
    layout, cell, router = router_with(terminals)
    router.route_pair("outp", "outn", axis_x)
    router.write()
    assert rule_violations(layout, cell) == []
    assert mirrored(router.shapes("outp"), axis_x) == sorted(router.shapes("outn"))
    with pytest.raises(RouteError, match="no 'crossing' piece"):
        router.shapes("outp", "crossing")


@pytest.mark.parametrize("moved", ["p", "q"])
def test_pair_refuses_terminals_that_are_not_images(moved):
    k = 20
    spots = {"p": [(4, 4), (16, 9)], "q": [(4, 9), (16, 4)]}
    spots[moved][1] = (spots[moved][1][0], spots[moved][1][1] + 1)
    terminals = [pad(net, ix, iy) for net in "pq" for ix, iy in spots[net]]
    layout, cell, router = router_with(terminals)
    with pytest.raises(RouteError, match="mirror pair p/q: the Metal1 terminal of . at .* has no mirror"):
        router.route_pair("p", "q", k * P // 2)
    with pytest.raises(RouteError):
        router.write()
    assert drawn(layout, cell) == []


def test_pair_refuses_a_terminal_across_the_axis():
    p_box = db.Box(8 * P - 160, 4 * P - 160, 10 * P + 100, 4 * P + 160)
    q_box = db.Box(20 * P - p_box.right, p_box.bottom, 20 * P - p_box.left, p_box.top)
    terminals = [Terminal("p", "Metal1", p_box), Terminal("q", "Metal1", q_box)]
    layout, cell, router = router_with(terminals)
    with pytest.raises(RouteError, match="straddles the mirror axis"):
        router.route_pair("p", "q", 10 * P)


# PAIR CROSSINGS



@pytest.mark.parametrize("order", ["pq", "qp"])
@pytest.mark.parametrize("k, left_a, left_b, blocked, tracks", [
    (20, [(4, 4), (6, 4)], [(4, 9), (6, 9)], [], 1),
    (21, [(4, 4), (6, 4)], [(4, 9), (6, 9)], [], 1),
    (20, [(3, 5)], [(5, 12)], [], 1),
    (21, [(3, 5)], [(5, 12)], [], 1),
    (20, [(4, 14), (7, 10)], [(3, 4)], [], 1),
    (21, [(4, 14), (7, 10)], [(3, 4)], [], 1),
    (20, [(4, 4), (6, 4)], [(4, 9), (6, 9)], [7], 2),  # row 7 blocked on the axis
    (21, [(4, 4), (6, 4)], [(4, 9), (6, 9)], [7], 2),
    # Cheapest ways to a leg here run along the leg itself, which once left the second net
    # open or the first with a dead stub.
    (20, [(4, 12)], [(2, 10), (5, 3)], [], (1, 2)),
    (21, [(6, 15)], [(3, 4), (3, 14)], [], (1, 2)),
])
def test_pair_crossings_are_balanced(k, left_a, left_b, blocked, tracks, order):
    axis_x = k * P // 2
    terminals = pair_terminals(k, left_a, left_b)
    layout, cell, router = router_with(terminals, nodes=22)
    for row in blocked:
        wall = db.Box(axis_x - 100, row * P - 100, axis_x + 100, row * P + 100)
        router.add_obstacle("Metal2", wall, net="w")
    first, second = order
    router.route_pair(first, second, axis_x)
    router.write()

    assert rule_violations(layout, cell) == []
    for net in "pq":
        assert connected(router, net, terminals)
    assert carried(router, "p") == carried(router, "q")

    # Z shape for the first net, the second one's run moved off it
    assert leg_directions(router, first, axis_x) == [(-1,), (1,)]
    runs = [crossing_run(router, net, axis_x).center().y for net in order]
    assert abs(runs[1] - runs[0]) in [count * P for count in (tracks if isinstance(tracks, tuple) else (tracks,))]


@pytest.mark.parametrize("row, keeper", [(3, "p"), (7, "q"), (8, "q")])
def test_later_net_keeps_off_the_crossing_flanks(row, keeper):
    axis_x = 10 * P
    terminals = pair_terminals(20, [(4, 4), (6, 4)], [(4, 9), (6, 9)]) + [pad("n", 2, row), pad("n", 19, row)]

    # alone
    layout, cell, router = router_with(terminals, nodes=22)
    router.route("n")
    straight = db.Box(2 * P - 150, row * P - 100, 19 * P + 150, row * P + 100)
    assert [box for layer, box in router.shapes("n") if layer == "Metal2"] == [straight]

    # after the pair
    layout, cell, router = router_with(terminals, nodes=22)
    router.route_pair("p", "q", axis_x)
    router.route("n")
    router.write()
    run = crossing_run(router, keeper, axis_x)
    assert abs(run.center().y - row * P) in (P, 2 * P)
    flank = db.Region(db.Box(run.left - P, row * P - 100, run.right + P, row * P + 100))
    assert region(router.shapes("n"), "Metal2").interacting(flank).is_empty()
    assert connected(router, "n", terminals)
    assert rule_violations(layout, cell) == []

    # Metal2 only, with no way round, the flank is taken rather than the route refused
    layout, cell, router = router_with(terminals, nodes=22)
    router.route_pair("p", "q", axis_x)
    router.route("n", layers=("Metal2",))
    router.write()
    assert not region(router.shapes("n"), "Metal2").interacting(flank).is_empty()
    assert connected(router, "n", terminals)
    assert rule_violations(layout, cell) == []


@pytest.mark.parametrize("k", [20, 21])
@pytest.mark.parametrize("kept", [True, False])
def test_crossing_leaves_a_single_landing_open(monkeypatch, k, kept):
    # The cheapest crossing runs q on row 6 up to c's only landing at (15, 6). With the
    # landing check switched off that crossing is taken and c can't be routed.
    axis_x = k * P // 2
    terminals = pair_terminals(k, [(4, 4), (6, 4)], [(4, 9), (6, 9)]) + [pad("c", 15, 6), pad("c", 15, 20)]
    if not kept:
        monkeypatch.setattr(Router, "_landings_open", lambda self, metal, nets, owner: True)
    layout, cell, router = router_with(terminals, nodes=22)
    router.route_pair("p", "q", axis_x)
    if kept:
        router.route("c")
        router.write()
        assert rule_violations(layout, cell) == []
        for net in "pqc":
            assert connected(router, net, terminals)
    else:
        with pytest.raises(RouteError, match=r"route of c would touch q on Metal2 at \(6.3, 2.52\) um"):
            router.route("c")


# A landing on the second net's side once failed the pair, because crowding was priced on
# the first net's nodes only.
@pytest.mark.parametrize("spot", [(14, 9), (6, 9)])
def test_pair_routes_beside_a_single_landing_on_either_side(spot):
    terminals = [pad("p", 4, 4), pad("p", 16, 9), pad("q", 4, 9), pad("q", 16, 4),
                 pad("c", *spot), pad("c", spot[0], 18)]
    layout, cell, router = router_with(terminals)
    router.route_pair("p", "q", 10 * P)
    router.route("c")
    router.write()
    assert rule_violations(layout, cell) == []
    for net in "pqc":
        assert connected(router, net, terminals)


# SYMMETRIC NETS

def self_images(router, net, axis_x):
    return mirrored(router.shapes(net), axis_x) == sorted(router.shapes(net))


def strip(net, left_ix, right_ix, iy):
    return Terminal(net, "Metal1", db.Box(left_ix * P - 160, iy * P - 160, right_ix * P + 160, iy * P + 160))


@pytest.mark.parametrize("k", [20, 21])
def test_symmetric_net_crosses_on_its_own_image(k):
    axis_x = k * P // 2
    terminals = [pad("tail", 4, 4), pad("tail", k - 4, 4), pad("tail", 6, 12), pad("tail", k - 6, 12)]
    layout, cell, router = router_with(terminals, nodes=22)
    router.route_symmetric("tail", axis_x)
    router.write()

    assert rule_violations(layout, cell) == []
    assert connected(router, "tail", terminals)
    assert self_images(router, "tail", axis_x)
    assert mirrored(router.shapes("tail", "left"), axis_x) == sorted(router.shapes("tail", "right"))
    over = [box for layer, box in router.shapes("tail", "crossing")
            if layer == "Metal2" and box.left < axis_x < box.right]
    assert len(over) == 1
    assert over[0].center().x == axis_x


def test_terminal_across_the_axis_joins_the_halves():
    axis_x = 10 * P
    terminals = [strip("vss", 7, 13, 3), pad("vss", 4, 10), pad("vss", 16, 10)]
    layout, cell, router = router_with(terminals)
    router.route_symmetric("vss", axis_x)
    router.write()
    assert rule_violations(layout, cell) == []
    assert connected(router, "vss", terminals)
    assert self_images(router, "vss", axis_x)
    with pytest.raises(RouteError, match="no 'crossing' piece"):
        router.shapes("vss", "crossing")


@pytest.mark.parametrize("shift, routes", [(0, True), (GRID_STEP, False)])
def test_terminal_on_the_axis_must_be_centred(shift, routes):
    axis_x = 10 * P
    centred = strip("vss", 8, 12, 3)
    moved = Terminal("vss", "Metal1", centred.box.moved(db.Vector(shift, 0)))
    terminals = [moved, pad("vss", 4, 10), pad("vss", 16, 10)]
    layout, cell, router = router_with(terminals)
    if routes:
        router.route_symmetric("vss", axis_x)
        router.write()
        assert self_images(router, "vss", axis_x)
    else:
        with pytest.raises(RouteError, match=r"symmetric net vss: the Metal1 terminal at "
                                             r"\(3.205, 1.1; 5.205, 1.42\) um has no mirror terminal"):
            router.route_symmetric("vss", axis_x)
        with pytest.raises(RouteError, match="route of 'vss' failed"):
            router.write()
        assert drawn(layout, cell) == []


@pytest.mark.parametrize("moved", ["left", "right"])
def test_symmetric_net_refuses_terminals_that_are_not_images(moved):
    spots = {"left": (4, 4), "right": (16, 4)}
    spots[moved] = (spots[moved][0], 5)
    terminals = [pad("clk", *spots["left"]), pad("clk", *spots["right"])]
    layout, cell, router = router_with(terminals)
    first = {"left": r"\(1.52, 1.94; 1.84, 2.26\)", "right": r"\(1.52, 1.52; 1.84, 1.84\)"}[moved]
    with pytest.raises(RouteError, match=rf"symmetric net clk: the Metal1 terminal at {first} um "
                                         rf"has no mirror terminal of clk about x = 4.2 um"):
        router.route_symmetric("clk", 10 * P)
    assert drawn(layout, cell) == []


def test_symmetric_net_keeps_clear_of_other_nets():
    axis_x = 10 * P
    terminals = [pad("p", 4, 8), pad("p", 14, 13), pad("q", 16, 8), pad("q", 6, 13),
                 pad("clk", 3, 4), pad("clk", 17, 4), pad("clk", 8, 16), pad("clk", 12, 16),
                 pad("vdd", 2, 18), pad("vdd", 9, 18)]
    layout, cell, router = router_with(terminals)
    router.route_pair("p", "q", axis_x)
    router.route("vdd")
    router.route_symmetric("clk", axis_x)
    router.write()

    assert rule_violations(layout, cell) == []
    assert self_images(router, "clk", axis_x)
    for net in ("p", "q", "clk", "vdd"):
        assert connected(router, net, terminals)
    for one in ("p", "q", "vdd"):
        for layer in ROUTED:
            touching = region(router.shapes("clk"), layer).interacting(region(router.shapes(one), layer))
            assert touching.is_empty(), (one, layer)


def test_symmetric_route_avoids_what_blocks_its_image():
    # The straight crossing on row 6 is free on the left and blocked only on the right.
    axis_x = 10 * P
    terminals = [pad("tail", 4, 6), pad("tail", 16, 6)]
    layout, cell, router = router_with(terminals)
    wall = db.Box(13 * P - 100, 3 * P, 13 * P + 100, 9 * P)
    router.add_obstacle("Metal2", wall, net="w")
    router.route_symmetric("tail", axis_x)
    router.write()
    assert rule_violations(layout, cell) == []
    assert connected(router, "tail", terminals)
    assert self_images(router, "tail", axis_x)
    assert region(router.shapes("tail"), "Metal2").interacting(db.Region(wall)).is_empty()


def test_symmetric_net_final_check_refuses_a_short(monkeypatch):
    axis_x = 10 * P
    terminals = [pad("outn", 8, 10), pad("outn", 12, 10), pad("clk", 3, 10), pad("clk", 17, 10)]
    layout, cell, router = router_with(terminals)
    router.route("outn", layers=("Metal2",))
    monkeypatch.setattr(Router, "_free", lambda self, node, net, owner: self._inside(node))
    with pytest.raises(RouteError, match=r"route of clk would touch outn on Metal2"):
        router.route_symmetric("clk", axis_x, layers=("Metal2",))
    with pytest.raises(RouteError):
        router.write()
    assert drawn(layout, cell) == []


def test_blocked_axis_fails_and_draws_nothing():
    axis_x = 10 * P
    terminals = [pad("tail", 4, 6), pad("tail", 16, 6)]
    layout, cell, router = router_with(terminals)
    for layer in ("Metal2", "Metal3"):
        router.add_obstacle(layer, db.Box(10 * P - 100, 0, 10 * P + 100, 20 * P), net="w")
    with pytest.raises(RouteError, match=r"route of tail would touch w on Metal2 at \(3.78, 2.52\) um"):
        router.route_symmetric("tail", axis_x)
    with pytest.raises(RouteError, match="route of 'tail' failed"):
        router.write()
    assert drawn(layout, cell) == []


# DETERMINISM

def sample(terminals):
    layout, cell, router = router_with(terminals)
    for net in ("vdd", "clk"):
        router.route(net)
    router.route_pair("p", "q", 10 * P)
    router.route_symmetric("tail", 10 * P)
    router.write()
    return drawn(layout, cell), layout


SAMPLE = [pad("p", 4, 4), pad("p", 16, 9), pad("q", 4, 9), pad("q", 16, 4),
          pad("vdd", 2, 17), pad("vdd", 18, 17), pad("vdd", 10, 14),
          pad("clk", 10, 1), pad("clk", 3, 1),
          pad("tail", 5, 12), pad("tail", 15, 12), pad("tail", 7, 6), pad("tail", 13, 6)]


def build_sample(path):
    _, layout = sample(SAMPLE)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.write_context_info = False
    layout.write(path, options)


def test_same_input_same_metal():
    first, _ = sample(SAMPLE)
    second, _ = sample(SAMPLE)
    reversed_order, _ = sample(SAMPLE[::-1])
    assert first == second
    assert first == reversed_order


def test_same_gds_under_any_hash_seed(tmp_path):
    tests = Path(__file__).resolve().parent
    script = ("import sys; sys.path[:0] = [sys.argv[1], sys.argv[2]]; "
              "import test_route; test_route.build_sample(sys.argv[3])")
    digests = []
    for seed in ("0", "1", "12345"):
        path = tmp_path / f"sample_{seed}.gds"
        env = dict(os.environ, PYTHONHASHSEED=seed)
        result = subprocess.run([sys.executable, "-c", script, str(tests.parent), str(tests), str(path)],
                                env=env, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        digests.append(hashlib.sha256(path.read_bytes()).hexdigest())
    assert len(set(digests)) == 1


# SCALE

def test_sixty_by_sixty_with_ten_nets():
    spots = random.Random(1).sample([(ix, iy) for ix in range(2, 58, 2) for iy in range(2, 58, 2)], 40)
    terminals = [pad(f"n{index // 4}", ix, iy) for index, (ix, iy) in enumerate(spots)]
    layout, cell, router = router_with(terminals, nodes=60)
    for index in range(10):
        router.route(f"n{index}")
    router.write()
    assert rule_violations(layout, cell) == []
    for index in range(10):
        assert connected(router, f"n{index}", terminals)


# BAD INPUT

def test_area_must_sit_on_the_grid():
    layout, cell, _ = block()
    with pytest.raises(RouteError, match="area .* is not aligned"):
        Router(layout, cell, db.Box(0, 0, 1000, 1000))
    with pytest.raises(RouteError, match="area must be a non-empty db.Box"):
        Router(layout, cell, (0, 0, 840, 840))


def test_unknown_layers_are_refused():
    layout, cell, router = router_with([pad("a", 3, 3), pad("a", 9, 9)])
    with pytest.raises(RouteError, match="obstacle: unknown layer 'Metal9'"):
        router.add_obstacle("Metal9", db.Box(0, 0, 400, 400))
    with pytest.raises(RouteError, match="terminal of a: unknown layer 'GatPoly'"):
        router.add_terminals([Terminal("a", "GatPoly", db.Box(0, 0, 400, 400))])
    with pytest.raises(RouteError, match="layers must be"):
        router.route("a", layers=("Metal3",))
    with pytest.raises(RouteError, match="layers must be"):
        router.route("a", layers="Metal2")
    assert drawn(layout, cell) == []


def test_terminal_off_the_area_is_refused_whole():
    layout, cell, router = router_with([])
    with pytest.raises(RouteError, match="terminal of a on Metal1 at .* lies outside the routing area"):
        router.add_terminals([pad("a", 3, 3), pad("a", 25, 3)])
    with pytest.raises(RouteError, match="net 'a' has no terminals"):
        router.route("a")


def test_garbled_and_empty_input_is_refused():
    layout, cell, router = router_with([pad("a", 3, 3), pad("a", 9, 9)])
    with pytest.raises(RouteError, match="terminals must be a list of Terminal"):
        router.add_terminals(None)
    with pytest.raises(RouteError, match="is not a yamp.terminal.Terminal"):
        router.add_terminals([("a", "Metal1", db.Box(0, 0, 400, 400))])
    with pytest.raises(RouteError, match="terminal net must be a non-empty string"):
        router.add_terminals([pad("", 5, 5)])
    with pytest.raises(RouteError, match="box must be a non-empty db.Box"):
        router.add_obstacle("Metal2", db.Box())
    with pytest.raises(RouteError, match="net must be a non-empty string"):
        router.route("")
    with pytest.raises(RouteError, match="net 'ghost' has no terminals"):
        router.route("ghost")
    with pytest.raises(RouteError, match="net 'ghost' is not routed"):
        router.shapes("ghost")
    assert drawn(layout, cell) == []


def test_pair_arguments_are_checked():
    layout, cell, router = router_with([pad("p", 4, 4), pad("q", 16, 4)])
    with pytest.raises(RouteError, match="axis_x must be in dbu on a grid node or half-way"):
        router.route_pair("p", "q", 10 * P + 100)
    with pytest.raises(RouteError, match="axis_x .* lies outside the routing area"):
        router.route_pair("p", "q", 30 * P)
    with pytest.raises(RouteError, match="a mirror pair needs two nets"):
        router.route_pair("p", "p", 10 * P)


def test_symmetric_arguments_are_checked():
    layout, cell, router = router_with([pad("a", 4, 4), pad("a", 16, 4)])
    with pytest.raises(RouteError, match="axis_x must be in dbu on a grid node or half-way"):
        router.route_symmetric("a", 10 * P + 100)
    with pytest.raises(RouteError, match="axis_x must be in dbu"):
        router.route_symmetric("a", 4.2)
    with pytest.raises(RouteError, match="axis_x .* lies outside the routing area"):
        router.route_symmetric("a", -P)
    with pytest.raises(RouteError, match="layers must be"):
        router.route_symmetric("a", 10 * P, layers=("Metal3",))
    with pytest.raises(RouteError, match="net 'ghost' has no terminals"):
        router.route_symmetric("ghost", 10 * P)
    router.route_symmetric("a", 10 * P)
    with pytest.raises(RouteError, match="net 'a' is already routed"):
        router.route_symmetric("a", 10 * P)


def test_no_additions_after_the_first_route():
    layout, cell, router = router_with([pad("a", 3, 3), pad("a", 9, 9)])
    router.route("a")
    with pytest.raises(RouteError, match="obstacles must be added before the first route"):
        router.add_obstacle("Metal2", db.Box(0, 0, 400, 400))
    with pytest.raises(RouteError, match="terminals must be added before the first route"):
        router.add_terminals([pad("b", 12, 12)])
    with pytest.raises(RouteError, match="net 'a' is already routed"):
        router.route("a")
