"""Complementary StrongARM layout, built from YAMP primitives and routed by the YAMP router."""

import os
import sys
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from yamp import circuit as connectivity, guard, kit, primitives  # noqa: E402
from yamp.route import Router  # noqa: E402

PITCH = kit.PITCH_DBU
CIRCUIT = os.path.join(ROOT, "designs", "strongarm", "circuit.toml")
SIZES = os.path.join(ROOT, "designs", "strongarm", "sizes.toml")
OUTPUT = os.path.join(ROOT, "build", "gds", "strongarm.gds")

# BLOCKS
# Each block is a centred pair about the mirror axis x = 0: the pair's units half to a side in
# each of two rows, swapped between the rows, with one unit of the centre device on the axis of
# each row and, where named, one unit of a mirror pair at each end of a row. A 0.26 um unit takes
# five routing tracks, so only a row of odd length keeps such units on the grid.
# name: (pair, centre, first row's ends, second row's ends, dummies at the ends)
NMOS_BLOCKS = {
    "input": ("input", "M0", None, None, False),
    "latch_n": ("latch_n", "MC1", "assist", "preset", False),
}
PMOS_BLOCKS = {
    "latch_p": ("latch_p", "MC2", "reset_out", "reset_pq", False),
    "pinput": ("pinput", "MP0", None, None, True),
}

# ROUTING
# Pairs of nets are routed as mirror images, the second net crossing the axis one or two tracks
# off. The extracted trip point moved by up to 9 mV with the order in which nets are routed and
# with which net of a pair leads, since each crossing's surroundings follow from what was routed
# before it. This order gave the least trip point of the orders tried on the part 3 layout
# (the note "Trip point of the extracted comparator", complementary block).
PAIRS = [("P", "Q"), ("inp", "inn"), ("outp", "outn"), ("X", "Y")]
SINGLES = ["clk", "clkb", "tail", "tp", "vss", "vdd"]  # each routed as its own mirror image
BLOCK_GAP = 2 * PITCH  # between the ptap ring and the NWell of the ntap ring


class LayoutError(RuntimeError):
    """KLayout's -r runner ends with status 0 on SystemExit, so errors raise this instead."""


def load_circuit(path=CIRCUIT):
    try:
        return connectivity.load(path)
    except connectivity.CircuitError as error:
        raise LayoutError(str(error)) from None


def load_sizes(path, circuit):
    try:
        with open(path, "rb") as handle:
            sizes = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LayoutError(f"can't read the sizes in {path}: {error}") from error
    devices = sizes.get("device", {})
    missing = [name for name in circuit.devices if name not in devices]
    if missing:
        raise LayoutError(f"{path} lacks device(s) {', '.join(missing)}")
    unknown = [name for name in devices if name not in circuit.devices]
    if unknown:
        raise LayoutError(f"{path} sizes {', '.join(unknown)}, which the circuit does not hold")
    for name, device in devices.items():
        units = device.get("units")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise LayoutError(f"{name} has {units!r} units in sizes.toml, not a whole number of at least 1")
        if device.get("flavour") != circuit.devices[name].flavour:
            raise LayoutError(f"{name} is {device.get('flavour')!r} in sizes.toml but "
                              f"{circuit.devices[name].flavour} in the circuit")
    return devices


def spec(devices, name, frame=None):
    device = devices[name]
    return (device["flavour"], float(device["finger_w"]), float(device["l"]), frame)


# BLOCKS OF THE CIRCUIT
def pair_units(devices, pair):
    left, right = pair.devices
    units = devices[left]["units"]
    if devices[right]["units"] != units or units % 2:
        raise LayoutError(f"{left} has {units} units and {right} {devices[right]['units']} in sizes.toml, "
                          f"but a mirrored pair takes the same even count a side")
    return units


def draw_block(layout, name, devices, circuit, recipe, dummy_net):
    """One block and {device: its letter's role} from (pair, centre, first row's ends, second row's ends, dummies)."""
    pair_name, centre, first_ends, second_ends, dummies = recipe
    pair = circuit.pair(pair_name)
    left, right = pair.devices
    units = pair_units(devices, pair)
    if devices[centre]["units"] != 2:
        raise LayoutError(f"{centre} has {devices[centre]['units']} units in sizes.toml, but the {pair_name} "
                          f"block holds one on the axis of each of its two rows")

    # The pair is routed as a mirror image, so where its two devices differ in finger width
    # both are drawn in the frame of the wider, which keeps their terminals equal.
    frame = max(float(devices[device]["finger_w"]) for device in pair.devices)
    ends, placed = [], {"A": left, "B": right, "C": centre}
    for index, end_pair in enumerate((first_ends, second_ends)):
        if end_pair is None:
            ends.append(None)
            continue
        end_left, end_right = circuit.pair(end_pair).devices
        for device in (end_left, end_right):
            if devices[device]["units"] != 1:
                raise LayoutError(f"{device} has {devices[device]['units']} units in sizes.toml, but it is drawn "
                                  f"as one unit at an end of the {pair_name} block")
        ends.append((spec(devices, end_left), spec(devices, end_right),
                     circuit.devices[end_left].nets, circuit.devices[end_right].nets))
        placed[f"left{index}"], placed[f"right{index}"] = end_left, end_right
    try:
        block, roles = primitives.centred_pair(
            layout, name, units, spec(devices, left, frame), spec(devices, right, frame),
            circuit.devices[left].nets, circuit.devices[right].nets,
            (spec(devices, centre), circuit.devices[centre].nets), dummy_net, ends=ends, dummies=dummies)
    except ValueError as error:
        raise LayoutError(f"{name} block: {error}") from None
    return block, {letter: placed[role] for letter, role in roles.items()}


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


def check_routing(circuit):
    routed = [net for pair in PAIRS for net in pair] + SINGLES
    nets = circuit.nets
    if sorted(routed) != nets:
        missing = sorted(set(nets) - set(routed))
        extra = sorted(set(routed) - set(nets))
        raise LayoutError(f"the routing order must name every net of the circuit once: missing {missing}, "
                          f"not in the circuit {extra}")
    swapped = {frozenset(pair) for pair in circuit.differential()}
    for net_a, net_b in PAIRS:
        if frozenset((net_a, net_b)) not in swapped:
            raise LayoutError(f"{net_a} and {net_b} are routed as a mirror pair, but no matched pair swaps them")


def build(sizes=SIZES, output=OUTPUT, circuit_path=CIRCUIT):
    circuit = load_circuit(circuit_path)
    check_routing(circuit)
    devices = load_sizes(sizes, circuit)

    layout = db.Layout()
    layout.dbu = kit.DBU
    layout.technology_name = kit.TECHNOLOGY
    top = layout.create_cell(circuit.name)

    # DEVICE BLOCKS
    drawn = {}
    for blocks, dummy_net in ((NMOS_BLOCKS, "vss"), (PMOS_BLOCKS, "vdd")):
        for name, recipe in blocks.items():
            drawn[name] = draw_block(layout, name, devices, circuit, recipe, dummy_net)
    placed_devices = [device for _, letters in drawn.values() for device in letters.values()]
    if sorted(placed_devices) != sorted(circuit.devices):
        raise LayoutError(f"the blocks draw {sorted(placed_devices)}, not the circuit's {sorted(circuit.devices)}")

    # FLOORPLAN
    # The NMOS blocks stack from the bottom inside one ptap ring. The PMOS blocks sit above,
    # in the NWell of the ntap ring, the latch PMOS next to the latch NMOS that shares its
    # outputs. Every block is centred on the mirror axis x = 0.
    terminals = []
    nmos_box = db.Box()
    y = 0
    for name in NMOS_BLOCKS:
        _, placed, box = place_block(top, drawn[name][0], y)
        terminals += placed
        nmos_box += box
        y = box.top

    ptap = guard.ptap_ring(layout, top, nmos_box, net="vss")
    terminals += ptap.terminals

    # The PMOS blocks and their ring form one cell, placed once the ring's extent is known.
    well = layout.create_cell("pmos_well")
    placed = []
    pmos_box = db.Box()
    y = 0
    for name in PMOS_BLOCKS:
        _, block_terminals, box = place_block(well, drawn[name][0], y)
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
    ports = set(circuit.ports)
    for net_a, net_b in [pair for pair in PAIRS if set(pair) <= ports]:
        # A net whose left units need no tree is labelled on a unit's terminal instead.
        left = [(terminal.layer, terminal.box) for terminal in terminals
                if terminal.net == net_a and terminal.box.right <= 0]
        layer_name, box = largest(router.shapes(net_a, "left") or left, net_a)
        point = box.center()
        label(layout, top, net_a, layer_name, point)
        label(layout, top, net_b, layer_name, db.Point(-point.x, point.y))
    for net in [net for net in SINGLES if net in ports]:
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
