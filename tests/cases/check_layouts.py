import klayout.db as db

from yamp.kit import LAYERS

# All coordinates are in nm (dbu 1 nm).

FINGER_LENGTH = 130  # gate length in x
FINGER_PITCH = 1000


class Sketch:
    def __init__(self, cell_name="top"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(db.LayerInfo(*LAYERS[layer]))
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def label(self, layer, name, x, y):
        index = self.layout.layer(db.LayerInfo(*LAYERS[f"{layer}.text"]))
        self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


# CENTROID CASES

def finger(sketch, x, y, width, side, contact=True):
    """One gate over its own Activ, with a poly pad below (side "bottom") or above it."""
    right = x + FINGER_LENGTH
    sketch.box("Activ", x - 300, y, right + 300, y + width)
    sketch.box("GatPoly", x, y - 180, right, y + width + 180)

    # source and drain contacts, which must not join the gate nets
    for column in (x - 230, right + 70):
        sketch.box("Cont", column, y + width // 2 - 80, column + 160, y + width // 2 + 80)
        sketch.box("Metal1", column - 10, y + width // 2 - 150, column + 170, y + width // 2 + 150)

    middle = x + FINGER_LENGTH // 2
    if side == "bottom":
        pad = (middle - 150, y - 480, middle + 150, y - 180)
    else:
        pad = (middle - 150, y + width + 180, middle + 150, y + width + 480)
    sketch.box("GatPoly", *pad)
    if contact:
        sketch.box("Cont", middle - 80, pad[1] + 70, middle + 80, pad[1] + 230)
    sketch.box("Metal1", *pad)
    return pad


def pair_layout(path, fingers, labels=True, inn_contacts=True, short=False, cell="pair"):
    """fingers: (pin, x, y, width) with pin "inp" (Metal1 bar below) or "inn" (Metal2 bar above)."""
    sketch = Sketch(cell)
    pads = {"inp": [], "inn": []}
    for pin, x, y, width in fingers:
        side = "bottom" if pin == "inp" else "top"
        contact = inn_contacts or pin != "inn"
        pads[pin].append(finger(sketch, x, y, width, side, contact))

    # inp joins on Metal1
    left = min(pad[0] for pad in pads["inp"])
    right = max(pad[2] for pad in pads["inp"])
    bottom = min(pad[1] for pad in pads["inp"])
    top = max(pad[3] for pad in pads["inp"])
    if short:
        left = -700
    sketch.box("Metal1", left, bottom, right, top)
    inp_bar = (left, bottom, right, top)

    # inn joins on Metal2 through Via1
    for pad in pads["inn"]:
        middle_x = (pad[0] + pad[2]) // 2
        middle_y = (pad[1] + pad[3]) // 2
        sketch.box("Via1", middle_x - 95, middle_y - 95, middle_x + 95, middle_y + 95)
        sketch.box("Metal2", *pad)
    left = min(pad[0] for pad in pads["inn"])
    right = max(pad[2] for pad in pads["inn"])
    bottom = min(pad[1] for pad in pads["inn"])
    top = max(pad[3] for pad in pads["inn"])
    if short:
        left = -700
    sketch.box("Metal2", left, bottom, right, top)
    inn_bar = (left, bottom, right, top)

    if short:
        sketch.box("Metal2", -700, inp_bar[1], -400, inn_bar[3])
        sketch.box("Via1", -645, inp_bar[1] + 55, -455, inp_bar[1] + 245)

    if labels:
        sketch.label("Metal1", "inp", (inp_bar[0] + inp_bar[2]) // 2, (inp_bar[1] + inp_bar[3]) // 2)
        sketch.label("Metal2", "inn", (inn_bar[0] + inn_bar[2]) // 2, (inn_bar[1] + inn_bar[3]) // 2)
    return sketch.write(path)


def common_centroid(path, dx=0, dy=0, **options):
    """ABBA with 1 um wide fingers. Both inn fingers move by (dx, dy), and so does inn's centroid."""
    fingers = [
        ("inp", 0, 0, 1000),
        ("inn", FINGER_PITCH + dx, dy, 1000),
        ("inn", 2 * FINGER_PITCH + dx, dy, 1000),
        ("inp", 3 * FINGER_PITCH, 0, 1000),
    ]
    return pair_layout(path, fingers, **options)


def hand_layout(path):
    """inp: gates of 130 x 1000 nm at x = 0 and 130 x 2000 nm at x = 1000. inn: 130 x 1000 nm at x = 3000."""
    fingers = [
        ("inp", 0, 0, 1000),
        ("inp", FINGER_PITCH, 0, 2000),
        ("inn", 3 * FINGER_PITCH, 0, 1000),
    ]
    return pair_layout(path, fingers)


def pmos_well(sketch, left, bottom, right, top):
    """NWell and pSD around PMOS fingers drawn in the box."""
    sketch.box("pSD", left - 200, bottom - 200, right + 200, top + 200)
    sketch.box("NWell", left - 500, bottom - 500, right + 500, top + 500)


LATCH_PMOS_Y = 5000  # bottom of the PMOS row's actives


def latch_layout(path, n_dx=0, p_dx=0, n_width=1000, p_width=600, labels=True, cell="latch"):
    """A cross-coupled latch: NMOS outp/outn ABBA at y = 0 and PMOS ABBA above, in one NWell.

    outp joins on Metal1 below each row and outn on Metal2 above it, so the two kinds share
    both gate nets as a StrongARM latch does. The outn fingers of each row move by its dx.
    """
    sketch = Sketch(cell)
    bars = {"outp": [], "outn": []}
    for y, width, dx in ((0, n_width, n_dx), (LATCH_PMOS_Y, p_width, p_dx)):
        pads = {"outp": [], "outn": []}
        for net, x in (("outp", 0), ("outn", FINGER_PITCH + dx), ("outn", 2 * FINGER_PITCH + dx),
                       ("outp", 3 * FINGER_PITCH)):
            pads[net].append(finger(sketch, x, y, width, "bottom" if net == "outp" else "top"))
        if y:
            pmos_well(sketch, -300, y, 3 * FINGER_PITCH + FINGER_LENGTH + 300 + max(dx, 0), y + width)
        for pad in pads["outn"]:
            middle_x = (pad[0] + pad[2]) // 2
            middle_y = (pad[1] + pad[3]) // 2
            sketch.box("Via1", middle_x - 95, middle_y - 95, middle_x + 95, middle_y + 95)
            sketch.box("Metal2", *pad)
        for net, layer in (("outp", "Metal1"), ("outn", "Metal2")):
            bar = (-1000, pads[net][0][1], 3 * FINGER_PITCH + 1000, pads[net][0][3])
            sketch.box(layer, *bar)
            bars[net].append(bar)

    # outp's bars join on Metal1 left of the rows, outn's on Metal2 right of them
    for net, layer, left in (("outp", "Metal1", -1000), ("outn", "Metal2", 3 * FINGER_PITCH + 700)):
        sketch.box(layer, left, bars[net][0][1], left + 300, bars[net][1][3])
        if labels:
            bar = bars[net][0]
            sketch.label(layer, net, (bar[0] + bar[2]) // 2, (bar[1] + bar[3]) // 2)
    return sketch.write(path)


MIRROR_X = 1000  # the inner gate edge of each reset finger lies this far from the axis


def contact_metal(x, y, width, side):
    """The Metal1 that finger() draws over the source or drain contact on one side of a gate at x."""
    left = x - 240 if side == "left" else x + FINGER_LENGTH + 60
    return left, y + width // 2 - 150, left + 180, y + width // 2 + 150


def reset_finger(sketch, x, y, width, drain_side):
    """A PMOS finger with its gate pad below, and the drain contact's Metal1 on the given side."""
    finger(sketch, x, y, width, "bottom")
    pmos_well(sketch, x - 300, y, x + FINGER_LENGTH + 300, y + width)
    return contact_metal(x, y, width, drain_side)


def mirror_layout(path, dx=0, dy=0, width=1000, labels=True, decoy=False, inputs=False, drain_labels=True,
                  cell="reset"):
    """Two PMOS reset fingers gated by clk, drains on P left of the axis x = 0 and on Q right of it.

    Both drains face the axis. Q's finger moves by (dx, dy). P rises to a Metal2 bar and Q to a
    Metal3 bar, so only the diffusion nets tell the two apart. The decoy is an NMOS finger on
    clk with its drain on P, which the pair's PMOS kind must leave out. The inputs are NMOS
    fingers on inp and inn, 3 um either side of the axis, with their drains on P and Q, by
    which P and Q can be named when drain_labels is off.
    """
    sketch = Sketch(cell)
    p_drain = reset_finger(sketch, -MIRROR_X - FINGER_LENGTH, 0, width, "right")
    q_drain = reset_finger(sketch, MIRROR_X + dx, dy, width, "left")
    fingers = [(-MIRROR_X - FINGER_LENGTH // 2, 0), (MIRROR_X + dx + FINGER_LENGTH // 2, dy)]

    drains = [("P", p_drain, "Metal2", None), ("Q", q_drain, "Metal3", "Metal2")]
    if decoy:
        decoy_x = -5 * MIRROR_X
        finger(sketch, decoy_x, 0, width, "bottom")
        fingers.append((decoy_x + FINGER_LENGTH // 2, 0))
        drains.append(("P", contact_metal(decoy_x, 0, width, "right"), "Metal2", None))

    if inputs:
        for net, drain_net, x, side, layer, pad_layer in (("inp", "P", -3000, "right", "Metal2", None),
                                                          ("inn", "Q", 3000 - FINGER_LENGTH, "left", "Metal3", "Metal2")):
            pad = finger(sketch, x, 0, width, "top")
            if labels:
                sketch.label("Metal1", net, (pad[0] + pad[2]) // 2, (pad[1] + pad[3]) // 2)
            drains.append((drain_net, contact_metal(x, 0, width, side), layer, pad_layer))

    # clk joins the gate pads on Metal1 below
    pads_bottom = min(y for _, y in fingers) - 480
    pads_top = max(y for _, y in fingers) - 180
    left = min(x for x, _ in fingers) - 150
    right = max(x for x, _ in fingers) + 150
    sketch.box("Metal1", left, pads_bottom, right, pads_top)
    if labels:
        sketch.label("Metal1", "clk", (left + right) // 2, pads_bottom + 150)

    # each drain rises to its net's bar above the fingers
    bar_y = {"Metal2": width + 800, "Metal3": width + 1400}
    bars = {}
    for net, drain, layer, pad_layer in drains:
        middle = (drain[0] + drain[2]) // 2
        sketch.box("Via1", middle - 95, drain[1] + 55, middle + 95, drain[1] + 245)
        if pad_layer:
            sketch.box(pad_layer, drain[0], drain[1], drain[2], drain[3])
            sketch.box("Via2", middle - 95, drain[1] + 55, middle + 95, drain[1] + 245)
        sketch.box(layer, drain[0], drain[1], drain[2], bar_y[layer] + 300)
        bars.setdefault(net, (layer, []))[1].append(middle)
    for net, (layer, middles) in bars.items():
        bar = (min(middles) - 300, bar_y[layer], max(middles) + 300, bar_y[layer] + 300)
        sketch.box(layer, *bar)
        if labels and drain_labels:
            sketch.label(layer, net, (bar[0] + bar[2]) // 2, bar[1] + 150)
    return sketch.write(path)


# GUARD CASES

PMOS_X = 5000  # the PMOS half sits this far right of the NMOS half


def ring(sketch, layer, x, gap=0, grow=0):
    """A 300 nm wide ring with its hole at (x - 700, -700; x + 2020, 1200), open on the right by gap."""
    outer = (x - 1000 - grow, -1000 - grow, x + 2320 + grow, 1500 + grow)
    inner = (x - 700 + grow, -700 + grow, x + 2020 - grow, 1200 - grow)
    sketch.box(layer, outer[0], outer[1], outer[2], inner[1])
    sketch.box(layer, outer[0], inner[3], outer[2], outer[3])
    sketch.box(layer, outer[0], inner[1], inner[0], inner[3])
    if gap:
        sketch.box(layer, inner[2], inner[1], outer[2], 200)
        sketch.box(layer, inner[2], 200 + gap, outer[2], inner[3])
    else:
        sketch.box(layer, inner[2], inner[1], outer[2], inner[3])


def ring_contacts(sketch, x):
    for column in range(x - 900, x + 2200, 500):
        sketch.box("Cont", column, -930, column + 160, -770)


def transistor(sketch, x, pmos):
    """Two fingers drawn the way the kit's nmos and pmos PCells draw them at w = 1 um, ng = 2."""
    for left in (0, 510, 1020):
        sketch.box("Activ", x + left, 0, x + left + 300, 300)
        sketch.box("Cont", x + left + 70, 170, x + left + 230, 330)
        sketch.box("Metal1", x + left + 70, 0, x + left + 230, 500)
    sketch.box("Activ", x, 0, x + 1320, 500)
    sketch.box("GatPoly", x + 340, -180, x + 470, 680)
    sketch.box("GatPoly", x + 850, -180, x + 980, 680)
    if pmos:
        sketch.box("pSD", x - 180, -300, x + 1500, 800)
        sketch.box("NWell", x - 310, -310, x + 1630, 810)


def guard_layout(path, nmos=True, pmos=True, ptap_ring=True, ntap_ring=True,
                 ptap_gap=0, ntap_gap=0, ptap_label="vss", ntap_label="vdd",
                 ptap_label_layer="Metal1", pmos_outside=False, extra_labels=(),
                 cell="guard", sketch=None):
    """Draws into sketch when one is given, such as a sketch that already holds kit PCells."""
    if sketch is None:
        sketch = Sketch(cell)

    # NMOS half in a ptap ring
    if nmos:
        transistor(sketch, 0, pmos=False)
    if ptap_ring:
        ring(sketch, "Activ", 0, gap=ptap_gap)
        ring(sketch, "pSD", 0, grow=30)
        ring(sketch, "Metal1", 0)
        ring_contacts(sketch, 0)
        if ptap_label:
            if ptap_label_layer == "Metal1":
                sketch.label("Metal1", ptap_label, -850, 0)
            else:
                sketch.box("Via1", -945, -95, -755, 95)
                sketch.box("Metal2", -1000, -400, -700, 400)
                sketch.label("Metal2", ptap_label, -850, 0)

    # PMOS half in an ntap ring inside one NWell
    right = PMOS_X + (4800 if pmos_outside else 2620)
    if pmos or ntap_ring:
        sketch.box("NWell", PMOS_X - 1300, -1300, right, 1800)
    if pmos:
        transistor(sketch, PMOS_X + (3000 if pmos_outside else 0), pmos=True)
    if ntap_ring:
        ring(sketch, "Activ", PMOS_X, gap=ntap_gap)
        ring(sketch, "Metal1", PMOS_X)
        ring_contacts(sketch, PMOS_X)
        if ntap_label:
            sketch.label("Metal1", ntap_label, PMOS_X - 850, 0)

    # unconnected labelled metal
    for index, name in enumerate(extra_labels):
        left = -1000 + 700 * index
        sketch.box("Metal1", left, 2500, left + 500, 2800)
        sketch.label("Metal1", name, left + 250, 2650)
    return sketch.write(path)
