import argparse
import sys

import klayout.db as db

from yamp.check import CheckError, FlatLayout, read_cell


class Ring:
    def __init__(self, flat, polygon, kind):
        self.flat = flat
        self.polygon = polygon
        self.kind = kind
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        self.holes = hull - db.Region(polygon)
        self._nets = None

    def where(self):
        box = self.polygon.bbox()
        return f"{self.flat.um(box.p1)} to {self.flat.um(box.p2)}"

    def encloses(self, active):
        return not db.Region(active).inside(self.holes).is_empty()

    def nets(self):
        """Label names on the net of the ring's Metal1, empty when no contact reaches it."""
        if self._nets is None:
            contacts = self.flat.region("Cont").overlapping(db.Region(self.polygon))
            metal = self.flat.region("Metal1").overlapping(contacts)
            if metal.is_empty():
                self._nets = frozenset()
            else:
                self._nets = frozenset(self.flat.labels_on(self.flat.trace({"Metal1": metal})))
        return self._nets

    def tie_problem(self, supply):
        names = self.nets()
        if not names:
            return f"{self.kind} ring at {self.where()} is tied to no labelled net"
        if supply not in names:
            return f"{self.kind} ring at {self.where()} is tied to {', '.join(sorted(names))}, not {supply}"
        others = sorted(names - {supply})
        if others:
            return f"{self.kind} ring at {self.where()} ties {supply} to {', '.join(others)}"
        return None


def classify(flat):
    nmos, pmos, stray = flat.devices
    if (nmos + pmos + stray).is_empty():
        raise CheckError(f"cell {flat.cell.name!r} holds no transistor (GatPoly over Activ)")

    activ = flat.region("Activ")
    nwell = flat.region("NWell")
    psd = flat.region("pSD")
    taps = activ.not_overlapping(flat.region("GatPoly"))
    ptaps = taps.not_overlapping(nwell).overlapping(psd)
    ntaps = taps.inside(nwell).not_overlapping(psd)
    return nmos, pmos, stray, ptaps, ntaps


def check_side(flat, actives, taps, device, kind, supply):
    failures = []
    rings = [Ring(flat, polygon, kind) for polygon in taps.each() if polygon.holes() > 0]
    open_taps = [polygon for polygon in taps.each() if polygon.holes() == 0]

    for active in actives.each():
        where = flat.um(active.bbox().center())
        around = [ring for ring in rings if ring.encloses(active)]
        if not around:
            if any(active.bbox().inside(tap.bbox()) for tap in open_taps):
                failures.append(f"{device} active at {where}: the {kind} ring around it is open")
            else:
                failures.append(f"{device} active at {where} lies in no closed {kind} ring")
            continue
        problems = [ring.tie_problem(supply) for ring in around]
        if all(problems):
            failures.extend(f"{device} active at {where}: {problem}" for problem in problems)
    return len(rings), failures


def check(path, cell_name, vss, vdd):
    layout, cell = read_cell(path, cell_name)
    flat = FlatLayout(layout, cell)
    nmos, pmos, stray, ptaps, ntaps = classify(flat)

    # A supply label is required only when some device needs that supply.
    if not nmos.is_empty():
        flat.net_of_label(vss)
    if not pmos.is_empty():
        flat.net_of_label(vdd)

    ptap_rings, nmos_failures = check_side(flat, nmos, ptaps, "NMOS", "ptap", vss)
    ntap_rings, pmos_failures = check_side(flat, pmos, ntaps, "PMOS", "ntap", vdd)
    stray_failures = [
        f"transistor active at {flat.um(polygon.bbox().center())} is neither NMOS "
        f"(outside NWell, no pSD) nor PMOS (inside NWell, with pSD)"
        for polygon in stray]

    print(f"nmos_actives = {nmos.count()}")
    print(f"pmos_actives = {pmos.count()}")
    print(f"closed_ptap_rings = {ptap_rings}")
    print(f"closed_ntap_rings = {ntap_rings}")
    return nmos_failures + pmos_failures + stray_failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m yamp.check.guard",
        description="Check that every NMOS active lies in a closed ptap ring tied to vss "
                    "and every PMOS active in a closed ntap ring tied to vdd.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--vss", default="vss")
    parser.add_argument("--vdd", default="vdd")
    args = parser.parse_args(argv)
    if args.vss == args.vdd:
        parser.error(f"arguments --vss and --vdd must differ, got {args.vss!r} twice")

    try:
        failures = check(args.gds, args.cell, args.vss, args.vdd)
    except CheckError as error:
        print(f"GUARD FAIL: {error}")
        return 1
    for failure in failures:
        print(f"FAIL {failure}")
    if failures:
        noun = "failure" if len(failures) == 1 else "failures"
        print(f"GUARD FAIL: {len(failures)} {noun}")
        return 1
    print("GUARD PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
