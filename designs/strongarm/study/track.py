"""Extracted wiring capacitance per um of routed track, for the topology study's floorplan sketches."""

import argparse
import contextlib
import importlib.util
import io
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from yamp import kit
from yamp.check import CheckError, read_cell
from yamp.check.wiring import CAPACITOR, farads
from yamp.route import METALS, VIAS

ROOT = Path(__file__).resolve().parents[3]
LAYOUT_SCRIPT = ROOT / "designs" / "strongarm" / "layout.py"
SIZES = ROOT / "designs" / "strongarm" / "sizes.toml"
CELL = "strongarm"
NETS = ("P", "Q", "outp", "outn", "tail", "clk")
SUPPLIES = ("vdd", "vss", "0")  # "0" is SPICE's ground


class TrackError(RuntimeError):
    """An input the measurement can't use, which is reported as a failure."""


@dataclass(frozen=True)
class Track:
    lengths_um: dict  # metal layer: summed long sides of its wire rectangles
    vias: dict  # via layer: count

    @property
    def total_um(self):
        return sum(self.lengths_um.values())


@dataclass(frozen=True)
class Wiring:
    signal_f: float  # to other nets that are neither a supply nor ground
    supply_f: float  # to vdd, vss and ground

    @property
    def total_f(self):
        return self.signal_f + self.supply_f


# ROUTES
def routes(sizes=SIZES):
    """{net: [(layer, db.Box)]} of every routed net, from the layout script built again in memory.

    P and Q carry no label in the GDS, so the router is the only place that names their shapes.
    """
    spec = importlib.util.spec_from_file_location("strongarm_layout_for_track", LAYOUT_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        nets = list(module.SINGLES) + [net for pair in module.PAIRS for net in pair]
        # The script prints its size line on stdout, which would break the table.
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()):
            _, _, router = module.build(str(sizes), str(Path(folder) / "strongarm.gds"))
        return {net: router.shapes(net) for net in nets}
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        raise TrackError(f"can't build the routes of {LAYOUT_SCRIPT.relative_to(ROOT)} "
                         f"with sizes {sizes}: {error}") from error


# GDS
def read_top(path, cell_name=CELL):
    try:
        return read_cell(str(path), cell_name)
    except CheckError as error:
        raise TrackError(str(error)) from error


def drawn(layout, cell):
    """{layer: Counter of box tuples} of the cell's own wire and via shapes, without its instances."""
    found = {}
    for name in METALS + VIAS:
        boxes = Counter()
        index = layout.find_layer(db.LayerInfo(*kit.LAYERS[name]))
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    continue
                if not (shape.is_box() or (shape.is_polygon() and shape.polygon.is_box())):
                    raise TrackError(f"cell {cell.name}: a {name} shape at {shape.bbox()} is not a rectangle")
                boxes[key(shape.bbox())] += 1
        found[name] = boxes
    return found


def key(box):
    return box.left, box.bottom, box.right, box.top


def tracks(layout, cell, routed, nets=NETS):
    """{net: Track} of each net in nets, read from the GDS shapes that the routes name.

    Every route shape must be drawn in the cell, and every wire and via of the cell must
    belong to a route, so a GDS from another build fails.
    """
    shapes = drawn(layout, cell)
    claimed = {name: Counter() for name in shapes}
    for net, items in routed.items():
        for layer, box in items:
            if layer not in shapes:
                raise TrackError(f"net {net}: the route holds a shape on {layer}, which is neither "
                                 f"{', '.join(METALS)} nor {', '.join(VIAS)}")
            claimed[layer][key(box)] += 1
    for name in shapes:
        missing = claimed[name] - shapes[name]
        extra = shapes[name] - claimed[name]
        if missing:
            where = sorted(missing)[0]
            raise TrackError(f"cell {cell.name} lacks {sum(missing.values())} {name} shape(s) of the routes, "
                             f"the first at {where} dbu, so the GDS was not drawn from these routes")
        if extra:
            where = sorted(extra)[0]
            raise TrackError(f"cell {cell.name} holds {sum(extra.values())} {name} shape(s) that no route "
                             f"draws, the first at {where} dbu, so the GDS was not drawn from these routes")

    measured = {}
    for net in nets:
        if net not in routed:
            raise TrackError(f"net {net} is not routed (routed nets: {', '.join(sorted(routed))})")
        lengths = {name: 0 for name in METALS}
        vias = {name: 0 for name in VIAS}
        for layer, box in routed[net]:
            if layer in lengths:
                lengths[layer] += max(box.width(), box.height())
            else:
                vias[layer] += 1
        if not any(lengths.values()):
            raise TrackError(f"net {net} has no track on {', '.join(METALS)}")
        measured[net] = Track({name: value * layout.dbu for name, value in lengths.items()}, vias)
    return measured


# EXTRACTED NETLIST
def net_of(node):
    return node.split("__")[0].lower()


def wiring(text, source, nets=NETS):
    """{net: Wiring} from the capacitors of an extracted netlist, each counted on both nets it joins."""
    signal = {}
    supply = {}
    for number, line in enumerate(text.split("\n"), 1):
        if line[:1] not in ("C", "c"):
            continue
        match = CAPACITOR.fullmatch(line.strip())
        if not match:
            raise TrackError(f"{source} line {number} is not a two-terminal capacitor: {line.strip()}")
        value = farads(match[3])
        if value is None or value < 0:
            raise TrackError(f"{source} line {number} has no capacitance: {line.strip()}")
        value = float(value)
        ends = (net_of(match[1]), net_of(match[2]))
        if ends[0] == ends[1]:
            raise TrackError(f"{source} line {number} joins two nodes of net {ends[0]}: {line.strip()}")
        for net, other in (ends, ends[::-1]):
            split = supply if other in SUPPLIES else signal
            split[net] = split.get(net, 0.0) + value

    found = {}
    for net in nets:
        name = net.lower()
        if name not in signal and name not in supply:
            raise TrackError(f"{source} holds no capacitor on net {name}")
        found[net] = Wiring(signal.get(name, 0.0), supply.get(name, 0.0))
    return found


# FIGURES
def per_um(wired, track):
    return wired.total_f * 1e15 / track.total_um


def figure(wirings, measured):
    """fF per um over the nets, each net's figure weighted by its track length."""
    length = sum(measured[net].total_um for net in measured)
    return sum(per_um(wirings[net], measured[net]) * measured[net].total_um for net in measured) / length


def table(wirings, measured):
    heads = (["net"] + [f"{name} (um)" for name in METALS] + ["track (um)"] + list(VIAS)
             + ["to signal nets (fF)", "to supply and ground (fF)", "wiring (fF)", "fF/um"])
    lines = ["| " + " | ".join(heads) + " |", "|" + " --- |" * len(heads)]
    for net, track in measured.items():
        wired = wirings[net]
        cells = ([net] + [f"{track.lengths_um[name]:.2f}" for name in METALS] + [f"{track.total_um:.2f}"]
                 + [str(track.vias[name]) for name in VIAS]
                 + [f"{wired.signal_f * 1e15:.2f}", f"{wired.supply_f * 1e15:.2f}", f"{wired.total_f * 1e15:.2f}",
                    f"{per_um(wired, track):.3f}"])
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def report(wirings, measured):
    length = sum(track.total_um for track in measured.values())
    total = sum(wirings[net].total_f for net in measured) * 1e15
    return (table(wirings, measured) + "\n\n"
            f"figure for sketches: {figure(wirings, measured):.3f} fF/um "
            f"({total:.2f} fF on {length:.2f} um of track, mean of {', '.join(measured)} weighted by track length)")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m designs.strongarm.study.track",
        description="Divide each routed net's extracted wiring capacitance by its drawn track length. "
                    "The routes are built again from the layout script and must match the GDS shape by shape.")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path, help="signoff's RC extraction of the GDS")
    parser.add_argument("--sizes", type=Path, default=SIZES, help="the sizes the layout script draws")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)

    try:
        for path in (args.gds, args.netlist, args.sizes):
            if not path.is_file():
                raise TrackError(f"{path} not found")
        layout, cell = read_top(args.gds, args.cell)
        try:
            text = args.netlist.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TrackError(f"can't read {args.netlist}: {error}") from error
        wirings = wiring(text, args.netlist)
        measured = tracks(layout, cell, routes(args.sizes))
    except TrackError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    sizes = args.sizes.resolve()
    shown = sizes.relative_to(ROOT) if sizes.is_relative_to(ROOT) else sizes
    print(f"GDS {args.gds} (cell {args.cell}), routes drawn with {shown}, extraction {args.netlist}\n")
    print(report(wirings, measured))
    return 0


if __name__ == "__main__":
    sys.exit(main())
