import argparse
import math
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from yamp.check import CheckError, FlatLayout, read_cell, same_net

DEFAULT_LIMIT_NM = 5
KINDS = ("nmos", "pmos")
OUTLINE_LAYERS = ("Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4")


@dataclass(frozen=True)
class Reference:
    """A net by its label, or the source and drain nets of the kind's gates on a label."""
    net: str
    kind: str | None = None

    def __str__(self):
        return self.net if self.kind is None else f"{self.kind}@{self.net}"


@dataclass(frozen=True)
class Side:
    """One device of a pair: its gate net, and for devices that share a gate net, a diffusion net."""
    gate: Reference
    diffusion: Reference | None = None

    def __post_init__(self):
        # A bare string is taken as a label.
        if isinstance(self.gate, str):
            object.__setattr__(self, "gate", Reference(self.gate))
        if isinstance(self.diffusion, str):
            object.__setattr__(self, "diffusion", Reference(self.diffusion))

    def __str__(self):
        return str(self.gate) if self.diffusion is None else f"{self.gate}:{self.diffusion}"


@dataclass(frozen=True)
class Pair:
    name: str
    kind: str  # nmos or pmos
    first: Side
    second: Side
    mirror: bool  # the second device is the first's mirror image, instead of sharing its centroid


def contour_moments(points):
    area2 = moment_x = moment_y = 0
    for index, point in enumerate(points):
        following = points[(index + 1) % len(points)]
        cross = point.x * following.y - following.x * point.y
        area2 += cross
        moment_x += (point.x + following.x) * cross
        moment_y += (point.y + following.y) * cross
    return area2, moment_x, moment_y


def polygon_moments(polygon):
    """Twice the area and six times the first moments, as exact integers."""
    area2, moment_x, moment_y = contour_moments(list(polygon.each_point_hull()))
    sign = 1 if area2 > 0 else -1
    area2, moment_x, moment_y = sign * area2, sign * moment_x, sign * moment_y
    for hole in range(polygon.holes()):
        hole_area2, hole_x, hole_y = contour_moments(list(polygon.each_point_hole(hole)))
        sign = 1 if hole_area2 > 0 else -1
        area2 -= sign * hole_area2
        moment_x -= sign * hole_x
        moment_y -= sign * hole_y
    return area2, moment_x, moment_y


def centroid_of(flat, gates):
    """Area in nm2 and centroid in nm of a gate region."""
    area2 = moment_x = moment_y = 0
    for polygon in gates.each():
        part = polygon_moments(polygon)
        area2 += part[0]
        moment_x += part[1]
        moment_y += part[2]
    scale = flat.nm_per_dbu
    area = Fraction(area2, 2) * scale * scale
    centroid = (Fraction(moment_x, 3 * area2) * scale, Fraction(moment_y, 3 * area2) * scale)
    return area, centroid


class Nets:
    """Nets traced from labels, or reached from the gates on a label, each traced once."""

    def __init__(self, flat):
        self.flat = flat
        self.traced = {}
        self.reached = {}

    def __getitem__(self, name):
        if name not in self.traced:
            self.traced[name] = self.flat.net_of_label(name)
        return self.traced[name]

    def of(self, reference):
        if reference.kind is None:
            return self[reference.net]
        if reference not in self.reached:
            self.reached[reference] = self.reach(reference)
        return self.reached[reference]

    def reach(self, reference):
        """The nets on the source and drain contacts of the reference's gates."""
        flat = self.flat
        gates = self[reference.net]["GatPoly"] & flat.gates(reference.kind)
        if gates.is_empty():
            raise CheckError(f"no {reference.kind} gate on {reference.net!r} to name {str(reference)!r} by")
        contacts = flat.region("Cont").overlapping(flat.diffusion.interacting(gates))
        if contacts.is_empty():
            raise CheckError(f"the {reference.kind} gates on {reference.net!r} have no contacted source or drain")
        return flat.trace({"Cont": contacts})

    def require_apart(self, first, second):
        if first != second and same_net(self[first], self[second]):
            raise CheckError(f"labels {first!r} and {second!r} are the same net")


def side_gates(flat, nets, kind, side):
    """The gates of one kind on the side's gate net, and on its diffusion net where it names one."""
    gates = nets.of(side.gate)["GatPoly"] & flat.gates(kind)
    if gates.is_empty() and side.gate.kind is not None:
        raise CheckError(f"no {kind} gate on {str(side.gate)!r}, the source and drain nets of the "
                         f"{side.gate.kind} gates on {side.gate.net!r}")
    if side.diffusion is not None:
        contacts = nets.of(side.diffusion)["Cont"]
        gates = gates.interacting(flat.diffusion.overlapping(contacts))
    if gates.is_empty():
        where = f"gate on {str(side.gate)!r}"
        if side.diffusion is not None:
            where += f" and source or drain on {str(side.diffusion)!r}"
        raise CheckError(f"no {kind} {where}")
    return gates


def outline_axis(flat):
    """The x of the middle of everything drawn, in nm, for a block drawn about a vertical axis."""
    outline = db.Box()
    for name in OUTLINE_LAYERS:
        outline += flat.region(name).bbox()
    if outline.empty():
        raise CheckError(f"cell {flat.cell.name!r} has no drawn shapes to find an axis in")
    return Fraction(outline.left + outline.right, 2) * flat.nm_per_dbu


def check_pair(flat, nets, pair, limit, axis):
    # Only labelled nets are compared here. Two references that reach one net are caught
    # below, when their gates overlap.
    references = [(pair.first.gate, pair.second.gate)]
    if None not in (pair.first.diffusion, pair.second.diffusion):
        references.append((pair.first.diffusion, pair.second.diffusion))
    for first, second in references:
        if first.kind is None and second.kind is None:
            nets.require_apart(first.net, second.net)

    gates = [side_gates(flat, nets, pair.kind, side) for side in (pair.first, pair.second)]
    if not (gates[0] & gates[1]).is_empty():
        raise CheckError(f"{pair.name}: gates on {pair.first} are also on {pair.second}")

    centroids = []
    for side, region in zip((pair.first, pair.second), gates):
        area, centroid = centroid_of(flat, region)
        centroids.append(centroid)
        count = region.count()
        noun = "gate" if count == 1 else "gates"
        print(f"{pair.name}: {side}: {count} {pair.kind} {noun}, area {float(area) / 1e6:.4f} um2, "
              f"centroid ({float(centroid[0]):.1f}, {float(centroid[1]):.1f}) nm")

    # A mirror pair is compared with the first device's image about the axis.
    first_x, first_y = centroids[0]
    if pair.mirror:
        print(f"{pair.name}: axis x = {float(axis):.1f} nm")
        first_x = 2 * axis - first_x
    dx = centroids[1][0] - first_x
    dy = centroids[1][1] - first_y
    print(f"{pair.name}: dx = {float(dx):.1f} nm")
    print(f"{pair.name}: dy = {float(dy):.1f} nm")
    return abs(dx) <= limit and abs(dy) <= limit


def check(path, cell_name, pairs, limit_nm, axis_nm=None):
    """Judge each pair on its own; returns the names of those that fail."""
    layout, cell = read_cell(path, cell_name)
    flat = FlatLayout(layout, cell)
    nets = Nets(flat)
    limit = Fraction(str(limit_nm))
    axis = None
    if any(pair.mirror for pair in pairs):
        axis = outline_axis(flat) if axis_nm is None else Fraction(str(axis_nm))

    failed = []
    for pair in pairs:
        try:
            passed = check_pair(flat, nets, pair, limit, axis)
        except CheckError as error:
            message = str(error)
            if not message.startswith(f"{pair.name}:"):
                message = f"{pair.name}: {message}"
            print(f"FAIL {message}")
            failed.append(pair.name)
            continue
        if passed:
            print(f"{pair.name}: within {limit_nm} nm")
        else:
            if pair.mirror:
                print(f"FAIL {pair.name}: {pair.second} lies more than {limit_nm} nm from the mirror image "
                      f"of {pair.first}")
            else:
                print(f"FAIL {pair.name}: {pair.first} and {pair.second} centroids differ by more than {limit_nm} nm")
            failed.append(pair.name)
    return failed


# COMMAND LINE

def axis_value(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} must be a finite number of nm")
    return text


def limit_value(text):
    if float(axis_value(text)) < 0:
        raise argparse.ArgumentTypeError(f"{text!r} must be a finite number of nm, 0 or more")
    return text


def parse_reference(side, text, role):
    parts = text.split("@")
    if len(parts) == 1:
        return Reference(text)
    if len(parts) > 2 or parts[0] not in KINDS or not parts[1].strip():
        raise ValueError(f"{side!r}: {role} is KIND@GATE, with KIND nmos or pmos")
    return Reference(parts[1], parts[0])


def parse_side(text):
    parts = text.split(":")
    if len(parts) > 2 or not all(part.strip() for part in parts):
        raise ValueError(f"{text!r} is not GATE or GATE:DIFFUSION")
    gate = parse_reference(text, parts[0], "a gate net named by other gates")
    if len(parts) == 1:
        return Side(gate)
    return Side(gate, parse_reference(text, parts[1], "a diffusion named by gates"))


def parse_pair(values, mirror):
    name, kind, first, second = values
    if kind not in KINDS:
        raise ValueError(f"pair {name!r}: device kind {kind!r} is neither nmos nor pmos")
    pair = Pair(name, kind, parse_side(first), parse_side(second), mirror)
    if pair.first == pair.second:
        raise ValueError(f"pair {name!r}: both devices are {first!r}")
    if pair.first.gate == pair.second.gate and None in (pair.first.diffusion, pair.second.diffusion):
        raise ValueError(f"pair {name!r}: devices {first!r} and {second!r} share a gate net, "
                         f"so each needs its diffusion net (GATE:DIFFUSION)")
    return pair


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yamp.check.centroid",
        description="Compare the gate-area centroids of the two devices of each matched pair, each pair "
                    "judged on its own gates. A device is the gates of one kind on a labelled gate net, "
                    "or, written GATE:DIFFUSION, those among them whose source or drain is on a second "
                    "labelled net. An unlabelled gate or diffusion net is written KIND@GATE, the source "
                    "and drain nets of the KIND gates on the labelled net GATE. dx and dy are the second "
                    "device's centroid minus the first's, or minus the first's mirror image about the "
                    "axis for a --mirror pair.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pair", nargs=4, action="append", default=[], metavar=("NAME", "KIND", "FIRST", "SECOND"),
                        help="a common-centroid pair; KIND is nmos or pmos")
    parser.add_argument("--mirror", nargs=4, action="append", default=[], metavar=("NAME", "KIND", "FIRST", "SECOND"),
                        help="a pair drawn as mirror images about a vertical axis")
    parser.add_argument("--limit-nm", type=limit_value, default=str(DEFAULT_LIMIT_NM))
    parser.add_argument("--axis-nm", type=axis_value,
                        help="x of the mirror axis; the middle of the drawn shapes when not given")
    args = parser.parse_args(argv)

    pairs = []
    try:
        pairs += [parse_pair(values, mirror=False) for values in args.pair]
        pairs += [parse_pair(values, mirror=True) for values in args.mirror]
    except ValueError as error:
        parser.error(str(error))
    if not pairs:
        parser.error("give at least one --pair or --mirror")
    names = [pair.name for pair in pairs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        parser.error(f"pair name(s) {', '.join(repeated)} given twice")

    try:
        failed = check(args.gds, args.cell, pairs, args.limit_nm, args.axis_nm)
    except CheckError as error:
        print(f"CENTROID FAIL: {error}")
        return 1
    if failed:
        print(f"CENTROID FAIL: {', '.join(failed)}")
        return 1
    noun = "pair" if len(pairs) == 1 else "pairs"
    print(f"CENTROID PASS: {len(pairs)} {noun} within {args.limit_nm} nm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
