"""StrongARM comparator layout, built from YAMP primitives and routed by the YAMP router."""

import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from yamp import guard, kit, primitives  # noqa: E402
from yamp.route import Router  # noqa: E402

PITCH = kit.PITCH_DBU
SIZES = os.path.join(ROOT, "designs", "strongarm", "sizes.toml")
OUTPUT = os.path.join(ROOT, "build", "gds", "strongarm.gds")

# PATTERNS
# Rows from the bottom; D is a dummy. Mirror pairs must be antisymmetric about the axis,
# so a pair of n units a side takes two rows, n/2 of each device to a side of the axis.
RESET_ROWS = ["DFCEGD"]
RESET_LETTERS = {"C": "M7", "E": "M8", "F": "M9", "G": "M10"}
RESET_PAIRS = [("C", "E"), ("F", "G")]


def tail_rows(units):
    return ["D" + "T" * units + "D"]


def pair_rows(units):
    half = units // 2
    return ["D" + "A" * half + "B" * half + "D", "D" + "B" * half + "A" * half + "D"]


input_rows = latch_rows = latch_p_rows = pair_rows


# NETS
NETS = {
    "M0": {"G": "clk", "D": "tail", "S": "vss"},
    "M1": {"G": "inp", "D": "P", "S": "tail"},
    "M2": {"G": "inn", "D": "Q", "S": "tail"},
    "M3": {"G": "outp", "D": "outn", "S": "P"},
    "M4": {"G": "outn", "D": "outp", "S": "Q"},
    "M5": {"G": "outp", "D": "outn", "S": "vdd"},
    "M6": {"G": "outn", "D": "outp", "S": "vdd"},
    "M7": {"G": "clk", "D": "P", "S": "vdd"},
    "M8": {"G": "clk", "D": "Q", "S": "vdd"},
    "M9": {"G": "clk", "D": "outn", "S": "vdd"},
    "M10": {"G": "clk", "D": "outp", "S": "vdd"},
}
# The second net of a pair crosses the axis one track off, with Metal3 jogs. Q leads
# its pair because that order left P and Q closest in extracted wiring capacitance.
PAIRS = [("inp", "inn"), ("outn", "outp"), ("Q", "P")]
SINGLES = ["tail", "clk", "vss", "vdd"]  # each routed as its own mirror image
PORTS = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]
BLOCK_GAP = 2 * PITCH  # between the ptap ring and the NWell of the ntap ring


class LayoutError(RuntimeError):
    """KLayout's -r runner ends with status 0 on SystemExit, so errors raise this instead."""


def load_sizes(path):
    try:
        with open(path, "rb") as handle:
            sizes = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"can't read the sizes in {path}: {error}") from error
    devices = sizes.get("device", {})
    missing = [name for name in NETS if name not in devices]
    if missing:
        raise LayoutError(f"{path} lacks device(s) {', '.join(missing)}")
    return devices


def spec(devices, name, frame=None):
    device = devices[name]
    return (device["flavour"], float(device["finger_w"]), float(device["l"]), frame)


def check_units(devices, name, rows, letter):
    drawn = sum(row.count(letter) for row in rows)
    if drawn != devices[name]["units"]:
        raise LayoutError(f"{name} has {devices[name]['units']} units in sizes.toml "
                         f"but the pattern {rows} draws {drawn}")


def patterns(devices):
    """Each block's rows, from the unit counts in the sizes."""
    for name in devices:
        units = devices[name]["units"]
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise LayoutError(f"{name} has {units!r} units in sizes.toml, not a whole number of at least 1")
    rows = {"tail": tail_rows(devices["M0"]["units"]), "reset": RESET_ROWS}
    for block, rule, (name_a, name_b) in (("input", input_rows, ("M1", "M2")), ("latch_n", latch_rows, ("M3", "M4")),
                                          ("latch_p", latch_p_rows, ("M5", "M6"))):
        units = devices[name_a]["units"]
        if devices[name_b]["units"] != units or units % 2:
            raise LayoutError(f"{name_a} has {units} units and {name_b} {devices[name_b]['units']} in sizes.toml, "
                              f"but a mirrored pair takes the same even count a side")
        rows[block] = rule(units)
    for name, block, letter in (("M0", "tail", "T"), ("M1", "input", "A"), ("M2", "input", "B"),
                                ("M3", "latch_n", "A"), ("M4", "latch_n", "B"),
                                ("M5", "latch_p", "A"), ("M6", "latch_p", "B")):
        check_units(devices, name, rows[block], letter)
    for letter, name in RESET_LETTERS.items():
        check_units(devices, name, RESET_ROWS, letter)
    return rows


def place_block(top, block, y_bottom):
    """Place a block with its axis on x = 0 and its tiles from y_bottom up, units on the grid."""
    dx = -block.axis_x
    dy = -((block.box.bottom - y_bottom) // PITCH) * PITCH
    trans = db.Trans(db.Vector(dx, dy))
    top.insert(db.CellInstArray(block.cell.cell_index(), trans))
    return trans, [terminal.moved(trans) for terminal in block.terminals], block.box.transformed(trans)


def largest(shapes, what):
    metal = [(name, box) for name, box in shapes if name.startswith("Metal")]
    if not metal:
        raise LayoutError(f"{what} has no routed metal to label")
    return max(metal, key=lambda item: (item[1].area(), item[0], -item[1].left, -item[1].bottom))


def label(layout, top, net, layer_name, point):
    text_layer = kit.layer(layout, f"{layer_name}.text")
    top.shapes(text_layer).insert(db.Text(net, db.Trans(point)))


def build(sizes=SIZES, output=OUTPUT):
    devices = load_sizes(sizes)
    rows = patterns(devices)

    layout = db.Layout()
    layout.dbu = kit.DBU
    layout.technology_name = kit.TECHNOLOGY
    top = layout.create_cell("strongarm")

    # DEVICE ROWS
    # The input pair is routed as a mirror image, so where M1 and M2 differ in finger
    # width both are drawn in the frame of the wider, which keeps their terminals equal.
    tail = primitives.device_rows(layout, "tail", rows["tail"], {"T": spec(devices, "M0")},
                                  {"T": NETS["M0"]}, dummy_net="vss")
    input_frame = max(float(devices[name]["finger_w"]) for name in ("M1", "M2"))
    input_pair = primitives.common_centroid_pair(
        layout, "input_pair", rows["input"], spec(devices, "M1", input_frame), spec(devices, "M2", input_frame),
        NETS["M1"], NETS["M2"], dummy_net="vss")
    latch_n = primitives.cross_coupled_pair(
        layout, "latch_n", rows["latch_n"], spec(devices, "M3"), spec(devices, "M4"),
        NETS["M3"], NETS["M4"], dummy_net="vss")
    resets = primitives.device_rows(
        layout, "reset", RESET_ROWS, {letter: spec(devices, name) for letter, name in RESET_LETTERS.items()},
        {letter: NETS[name] for letter, name in RESET_LETTERS.items()}, dummy_net="vdd",
        mirror_pairs=RESET_PAIRS)
    latch_p = primitives.cross_coupled_pair(
        layout, "latch_p", rows["latch_p"], spec(devices, "M5"), spec(devices, "M6"),
        NETS["M5"], NETS["M6"], dummy_net="vdd")

    # FLOORPLAN
    # NMOS blocks stack from the bottom inside one ptap ring. The PMOS latch and the
    # reset row sit above, in the NWell of the ntap ring, with the PMOS latch next to
    # the NMOS latch that shares its outputs. Every block is centred on the mirror axis x = 0.
    terminals = []
    nmos_box = db.Box()
    y = 0
    for block in (tail, input_pair, latch_n):
        _, placed, box = place_block(top, block, y)
        terminals += placed
        nmos_box += box
        y = box.top

    ptap = guard.ptap_ring(layout, top, nmos_box, net="vss")
    terminals += ptap.terminals

    # The PMOS rows and their ring form one cell, placed once the ring's extent is known.
    well = layout.create_cell("pmos_well")
    placed = []
    pmos_box = db.Box()
    y = 0
    for block in (latch_p, resets):
        _, block_terminals, box = place_block(well, block, y)
        placed += block_terminals
        pmos_box += box
        y = box.top
    ntap = guard.ntap_ring(layout, well, pmos_box, net="vdd")
    lift = db.Trans(db.Vector(0, -((ntap.outer.bottom - ptap.outer.top - BLOCK_GAP) // PITCH) * PITCH))
    top.insert(db.CellInstArray(well.cell_index(), lift))
    terminals += [terminal.moved(lift) for terminal in placed + ntap.terminals]
    ntap_outer = ntap.outer.transformed(lift)

    # ROUTING
    outline = ptap.outer + ntap_outer
    area = db.Box((outline.left // PITCH) * PITCH, (outline.bottom // PITCH) * PITCH,
                  -((-outline.right) // PITCH) * PITCH, -((-outline.top) // PITCH) * PITCH)
    router = Router(layout, top, area)
    router.add_terminals(terminals)
    for net in SINGLES:
        router.route_symmetric(net, 0)
    for net_a, net_b in PAIRS:
        router.route_pair(net_a, net_b, 0)
    router.write()

    # PORT LABELS
    # The label is where the extracted netlist's port node sits, so the two nets of a pair
    # are labelled at mirror points and a common net on the axis.
    for net_a, net_b in [pair for pair in PAIRS if set(pair) <= set(PORTS)]:
        # A net whose left units need no tree is labelled on a unit's terminal instead.
        left = [(terminal.layer, terminal.box) for terminal in terminals
                if terminal.net == net_a and terminal.box.right <= 0]
        layer_name, box = largest(router.shapes(net_a, "left") or left, net_a)
        point = box.center()
        label(layout, top, net_a, layer_name, point)
        label(layout, top, net_b, layer_name, db.Point(-point.x, point.y))
    for net in [net for net in SINGLES if net in PORTS]:
        shapes = router.shapes(net) + [(terminal.layer, terminal.box) for terminal in terminals
                                       if terminal.net == net]
        shapes = [(name, box) for name, box in shapes if box.left == -box.right]
        layer_name, box = largest(shapes, f"{net} on the axis")
        label(layout, top, net, layer_name, box.center())

    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    bbox = top.bbox()
    print(f"strongarm: {bbox.width() * kit.DBU:.2f} x {bbox.height() * kit.DBU:.2f} um, "
          f"{bbox.width() * bbox.height() * kit.DBU ** 2:.1f} um2, written to {os.path.relpath(output, ROOT)}")
    return layout, top, router


# klayout -rd sizes=FILE -rd output=FILE sets these names for the script.
if __name__ == "__main__":
    build(globals().get("sizes", SIZES), globals().get("output", OUTPUT))
