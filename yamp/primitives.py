"""Matched primitives: device rows with named Metal1 terminals, no routing."""

from dataclasses import dataclass

import klayout.db as db

from yamp import kit
from yamp.array import DUMMY, PatternError, place
from yamp.terminal import Terminal

PINS = ("G", "D", "S")


@dataclass
class Block:
    cell: db.Cell
    terminals: list  # Terminal, in the block's coordinates
    axis_x: int  # dbu
    centroids: dict  # letter -> (x, y) in um
    box: db.Box  # union of the unit tiles, dbu
    placement: object  # yamp.array.Placement

    @property
    def width(self):
        return self.box.width()

    @property
    def height(self):
        return self.box.height()


def check_nets(nets, letters):
    if not isinstance(nets, dict):
        raise PatternError(f"nets must map device letters to {{'G', 'D', 'S'}} net names, not {nets!r}")
    for letter in letters:
        table = nets.get(letter)
        if not isinstance(table, dict):
            raise PatternError(f"nets[{letter!r}] must map G, D and S to net names, not {table!r}")
        for pin in PINS:
            net = table.get(pin)
            if not isinstance(net, str) or not net.strip():
                raise PatternError(f"nets[{letter!r}][{pin!r}] must be a net name, not {net!r}")


def check_net(value, what):
    if not isinstance(value, str) or not value.strip():
        raise PatternError(f"{what} must be a net name, not {value!r}")


def device_rows(layout, name, rows, devices, nets, dummy_net, mirror_pairs=(), dummy=None, kit_name=kit.KIT):
    """Rows of several devices, such as the comparator's PMOS row DFCAABBEGD."""
    check_net(dummy_net, "dummy_net")
    if isinstance(devices, dict):
        check_nets(nets, [letter for letter in devices if letter != DUMMY])
    placement = place(layout, name, rows, devices, mirror_pairs=mirror_pairs, dummy=dummy, kit_name=kit_name)

    terminals = []
    for record in placement.units:
        if record.dummy:
            terminals += [Terminal(dummy_net, "Metal1", box) for box in record.terminals["S"]]
            continue
        for pin in PINS:
            net = nets[record.letter][pin]
            terminals += [Terminal(net, "Metal1", box) for box in record.terminals[pin]]

    return Block(cell=placement.cell, terminals=terminals, axis_x=placement.axis_x,
                 centroids=placement.centroids, box=placement.box, placement=placement)


def common_centroid_pair(layout, name, rows, unit_a, unit_b, nets_a, nets_b, dummy_net, dummy=None,
                         kit_name=kit.KIT):
    """A and B on a pattern such as DAABBD / DBBAAD, mirror images of each other about the axis."""
    return device_rows(layout, name, rows, {"A": unit_a, "B": unit_b}, {"A": nets_a, "B": nets_b},
                       dummy_net, mirror_pairs=[("A", "B")], dummy=dummy, kit_name=kit_name)


def cross_coupled_pair(layout, name, rows, unit_a, unit_b, nets_a, nets_b, dummy_net, dummy=None,
                       kit_name=kit.KIT):
    """The common-centroid placement with the gate of A on the drain of B and back."""
    check_nets({"A": nets_a, "B": nets_b}, "AB")
    if nets_a["G"] != nets_b["D"] or nets_b["G"] != nets_a["D"]:
        raise PatternError(f"a cross-coupled pair needs nets_a G = nets_b D and nets_b G = nets_a D, "
                           f"not {nets_a} and {nets_b}")
    return common_centroid_pair(layout, name, rows, unit_a, unit_b, nets_a, nets_b, dummy_net,
                                dummy=dummy, kit_name=kit_name)


def dummy_row(layout, name, count, unit, dummy_net, kit_name=kit.KIT):
    """A row of count dummies, every terminal on dummy_net."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise PatternError(f"count must be a positive number of units, not {count!r}")
    return device_rows(layout, name, [DUMMY * count], {}, {}, dummy_net, dummy=unit, kit_name=kit_name)


def centred_pair(layout, name, units, unit_a, unit_b, nets_a, nets_b, centre, dummy_net, ends=(None, None),
                 dummies=False, dummy=None, kit_name=kit.KIT):
    """A two-row common-centroid pair with a unit of a centre device on the axis of each row (AACBB / BBCAA).

    centre is (unit, nets). ends holds, for each row, None or (unit_left, unit_right, nets_left, nets_right),
    a mirror pair drawn one unit a side at the row's ends. Returns the block and {letter: role}, where the
    roles are "A", "B", "C" and "left0", "right0", "left1", "right1" for the ends.
    """
    if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2:
        raise PatternError(f"a centred pair takes an even count of at least 2 units a side, not {units!r}")
    if not isinstance(centre, (tuple, list)) or len(centre) != 2:
        raise PatternError(f"centre must be (unit, nets), not {centre!r}")
    if not isinstance(ends, (tuple, list)) or len(ends) != 2:
        raise PatternError(f"ends must give one entry for each of the two rows, not {ends!r}")
    half = units // 2
    rows = ["A" * half + "C" + "B" * half, "B" * half + "C" + "A" * half]
    units_by_letter = {"A": unit_a, "B": unit_b, "C": centre[0]}
    nets = {"A": nets_a, "B": nets_b, "C": centre[1]}
    roles = {"A": "A", "B": "B", "C": "C"}
    pairs = [("A", "B")]

    # ENDS
    for index, (entry, (left, right)) in enumerate(zip(ends, ("EF", "GH"))):
        if entry is None:
            continue
        if not isinstance(entry, (tuple, list)) or len(entry) != 4:
            raise PatternError(f"ends[{index}] must be (unit_left, unit_right, nets_left, nets_right), not {entry!r}")
        units_by_letter[left], units_by_letter[right], nets[left], nets[right] = entry
        roles[left], roles[right] = f"left{index}", f"right{index}"
        pairs.append((left, right))
        rows[index] = left + rows[index] + right
    if len(rows[0]) != len(rows[1]):
        raise PatternError(f"rows {rows} differ in length; give ends to both rows or to neither")
    if dummies:
        rows = [DUMMY + row + DUMMY for row in rows]

    block = device_rows(layout, name, rows, units_by_letter, nets, dummy_net, mirror_pairs=pairs, dummy=dummy,
                        kit_name=kit_name)
    return block, roles
