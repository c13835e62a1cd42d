import argparse
import math
import sys
from fractions import Fraction

from yamp.check import CheckError, FlatLayout, read_cell, same_net

DEFAULT_LIMIT_NM = 5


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


def gate_centroid(flat, pin, net):
    """Gate count, area in nm2 and centroid in nm of the gates a pin's net reaches."""
    gates = net["GatPoly"] & flat.region("Activ")
    if gates.is_empty():
        raise CheckError(f"pin {pin!r} reaches no gate (GatPoly over Activ)")
    area2 = moment_x = moment_y = 0
    for polygon in gates.each():
        part = polygon_moments(polygon)
        area2 += part[0]
        moment_x += part[1]
        moment_y += part[2]
    scale = flat.nm_per_dbu
    area = Fraction(area2, 2) * scale * scale
    centroid = (Fraction(moment_x, 3 * area2) * scale, Fraction(moment_y, 3 * area2) * scale)
    return gates.count(), area, centroid


def check(path, cell_name, pins, limit_nm):
    layout, cell = read_cell(path, cell_name)
    flat = FlatLayout(layout, cell)
    nets = [flat.net_of_label(pin) for pin in pins]
    if same_net(*nets):
        raise CheckError(f"pins {pins[0]!r} and {pins[1]!r} are the same net")

    centroids = []
    for pin, net in zip(pins, nets):
        count, area, centroid = gate_centroid(flat, pin, net)
        centroids.append(centroid)
        noun = "gate" if count == 1 else "gates"
        print(f"{pin}: {count} {noun}, area {float(area) / 1e6:.4f} um2, "
              f"centroid ({float(centroid[0]):.1f}, {float(centroid[1]):.1f}) nm")

    dx = centroids[1][0] - centroids[0][0]
    dy = centroids[1][1] - centroids[0][1]
    print(f"dx = {float(dx):.1f} nm")
    print(f"dy = {float(dy):.1f} nm")
    limit = Fraction(str(limit_nm))
    return abs(dx) <= limit and abs(dy) <= limit


def limit_value(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} must be a finite number of nm, 0 or more")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yamp.check.centroid",
        description="Compare the gate-area centroids of the devices on two labelled pins. "
                    "dx and dy are the second pin's centroid minus the first's.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pins", nargs=2, required=True, metavar=("FIRST", "SECOND"))
    parser.add_argument("--limit-nm", type=limit_value, default=str(DEFAULT_LIMIT_NM))
    args = parser.parse_args(argv)
    if args.pins[0] == args.pins[1]:
        parser.error(f"argument --pins: the two pins must differ, got {args.pins[0]!r} twice")

    try:
        passed = check(args.gds, args.cell, args.pins, args.limit_nm)
    except CheckError as error:
        print(f"CENTROID FAIL: {error}")
        return 1
    if not passed:
        print(f"CENTROID FAIL: {args.pins[0]} and {args.pins[1]} centroids differ by more "
              f"than {args.limit_nm} nm")
        return 1
    print(f"CENTROID PASS: {args.pins[0]} and {args.pins[1]} within {args.limit_nm} nm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
