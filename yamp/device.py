"""Two-finger MOS units (S D S) built from the kit's SG13_dev PCells."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from yamp import kit

PITCH = kit.PITCH_DBU

# Layers the unit fills over its whole tile, so that neighbouring units merge
# instead of leaving slivers between their wells and implants.
TILE_FILL = {
    "lv_nmos": (),
    "lv_pmos": ("NWell", "pSD"),
    "hv_nmos": ("ThickGateOx",),
    "hv_pmos": ("NWell", "pSD", "ThickGateOx"),
}


class DeviceError(ValueError):
    """A unit the kit can't draw as asked."""


@dataclass
class Unit:
    cell: db.Cell
    flavour: str
    finger_w: float  # um
    l: float  # um
    frame: float  # um, the finger width that terminals and tile are laid out for
    dummy: bool
    terminals: dict  # "G", "D", "S" -> list of Metal1 boxes, access boxes first
    access: dict  # "G", "D", "S" -> a routing node inside the terminal
    pitch_x: int
    pitch_y: int
    tile: db.Box  # the unit's share of a row, from which neighbours start
    gate_boxes: list = field(default_factory=list)

    @property
    def model(self):
        return kit.DEVICES[self.flavour][1]


def rule_dbu(name):
    return kit.to_dbu(kit.rule(name))


def up_to_grid(value, grid=PITCH):
    return int(math.ceil(value / grid)) * grid


def on_grid(value_um, step_um=0.01):
    steps = value_um / step_um
    return abs(steps - round(steps)) < 1e-6


def check_request(flavour, finger_w, l, kit_name=kit.KIT, frame=None):
    kit.check_kit(kit_name)
    if flavour not in kit.DEVICES:
        raise DeviceError(f"flavour {flavour!r} is unknown; choose one of {', '.join(kit.DEVICES)}")
    _, _, l_min, w_min, _ = kit.DEVICES[flavour]
    if not isinstance(finger_w, (int, float)) or isinstance(finger_w, bool):
        raise DeviceError(f"finger_w must be a number in um, not {finger_w!r}")
    if not isinstance(l, (int, float)) or isinstance(l, bool):
        raise DeviceError(f"l must be a number in um, not {l!r}")
    if finger_w < w_min - 1e-9:
        raise DeviceError(f"finger_w {finger_w} um is below the {flavour} minimum of {w_min} um")
    if not on_grid(finger_w):
        raise DeviceError(f"finger_w {finger_w} um is not a multiple of 10 nm; the PCell draws no contacts then")
    if l < l_min - 1e-9:
        raise DeviceError(f"l {l} um is below the {flavour} minimum of {l_min} um")
    if not on_grid(l):
        raise DeviceError(f"l {l} um is not a multiple of 10 nm")
    if frame is not None:
        if not isinstance(frame, (int, float)) or isinstance(frame, bool):
            raise DeviceError(f"frame must be a number in um, not {frame!r}")
        if frame < finger_w - 1e-9:
            raise DeviceError(f"frame {frame} um is narrower than finger_w {finger_w} um")
        if not on_grid(frame):
            raise DeviceError(f"frame {frame} um is not a multiple of 10 nm")


def is_framed(finger_w, frame):
    return frame is not None and kit.to_dbu(frame) > kit.to_dbu(finger_w)


def micron_string(value):
    return f"{round(value, 3):g}u"


def pcell_shapes(layout, cell, name):
    """Boxes of one kit layer in a PCell variant, duplicates removed."""
    boxes = set()
    iterator = db.RecursiveShapeIterator(layout, cell, kit.layer(layout, name))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            boxes.add(shape.bbox().transformed(iterator.trans()))
        iterator.next()
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def pcell_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(kit.layer(layout, name)))


def cell_indices(layout):
    return {cell.cell_index() for cell in layout.each_cell()}


def delete_new_cells(layout, existing):
    new = [index for index in cell_indices(layout) if index not in existing]
    if new:
        layout.delete_cells(new)


def pcell_variant(layout, flavour, finger_w, l):
    """A two-finger PCell variant with its active box, gate fingers and Metal1 columns."""
    pcell_name, model, _, _, _ = kit.DEVICES[flavour]
    params = {"model": model, "w": micron_string(2 * finger_w), "l": micron_string(l), "ng": "2"}
    device = layout.create_cell(pcell_name, kit.LIBRARY, params)
    if device is None:
        raise kit.KitError(f"the kit's {kit.LIBRARY} library has no PCell {pcell_name!r}")

    activ = layout.cell(device.cell_index()).bbox_per_layer(kit.layer(layout, "Activ"))
    fingers = pcell_shapes(layout, device, "GatPoly")
    columns = pcell_shapes(layout, device, "Metal1")
    contacts = pcell_shapes(layout, device, "Cont")
    if len(fingers) != 2 or len(columns) != 3 or not contacts:
        layout.delete_cell(device.cell_index())
        raise kit.KitError(
            f"{pcell_name} with w={params['w']} l={params['l']} ng=2 drew {len(fingers)} gate fingers, "
            f"{len(columns)} Metal1 columns and {len(contacts)} contacts; expected 2, 3 and some")
    return device, activ, fingers, columns


def frame_variant(layout, flavour, finger_w, frame, l, activ, fingers, columns):
    """The active, fingers and columns of the frame-width PCell, moved onto the unit's own PCell."""
    # The variant is only read, so it is deleted again unless another unit uses it.
    existing = cell_indices(layout)
    try:
        _, frame_activ, frame_fingers, frame_columns = pcell_variant(layout, flavour, frame, l)
    finally:
        delete_new_cells(layout, existing)

    shift = db.Vector(activ.left - frame_activ.left, activ.bottom - frame_activ.bottom)
    frame_activ = frame_activ.moved(shift)
    frame_fingers = [box.moved(shift) for box in frame_fingers]
    frame_columns = [box.moved(shift) for box in frame_columns]
    for own, wide in zip([activ] + fingers + columns, [frame_activ] + frame_fingers + frame_columns):
        if (own.left, own.right, own.bottom) != (wide.left, wide.right, wide.bottom):
            raise DeviceError(
                f"frame {frame} um can't hold finger_w {finger_w} um: the {flavour} PCell places its "
                f"fingers and columns differently at the two widths")
    return frame_activ, frame_fingers, frame_columns


def make_unit(layout, flavour, finger_w, l, dummy=False, kit_name=kit.KIT, name=None, frame=None):
    check_request(flavour, finger_w, l, kit_name, frame)
    kit.load_library()
    framed = is_framed(finger_w, frame)

    # PCELL VARIANT
    existing = cell_indices(layout)
    device, activ, fingers, columns = pcell_variant(layout, flavour, finger_w, l)
    frame_activ, frame_fingers, frame_columns = activ, fingers, columns
    if framed:
        try:
            frame_activ, frame_fingers, frame_columns = frame_variant(
                layout, flavour, finger_w, frame, l, activ, fingers, columns)
        except ValueError:
            delete_new_cells(layout, existing)
            raise

    # PLACEMENT OF THE PCELL
    # The drain column sits on the unit's central track (x = 0) and the source
    # strap on the track y = 0. The active starts 10 nm more than M1_b above the
    # strap, which still lets a landing on the first track fit in the drain column.
    land_short = kit.to_dbu(kit.rule("V1_a") + 2 * kit.rule("V1_c"))  # 210
    land_long = kit.to_dbu(kit.rule("V1_a") + 2 * kit.rule("V1_c1"))  # 290
    m1_space = rule_dbu("M1_b")
    m1_min = rule_dbu("M1_a")
    strap_half = m1_min // 2
    bottom = strap_half + m1_space + 10
    if bottom > PITCH - land_long // 2:
        raise kit.KitError("the drain column can't reach the first routing track above the source strap")
    shift = db.Trans(-activ.center().x, bottom - activ.bottom)
    activ = activ.transformed(shift)
    fingers = [box.transformed(shift) for box in fingers]
    frame_activ = frame_activ.transformed(shift)
    frame_fingers = [box.transformed(shift) for box in frame_fingers]
    frame_columns = [box.transformed(shift) for box in frame_columns]

    # DERIVED HEIGHTS
    drain_length = up_to_grid(round(kit.rule("M1_d") / (land_long * kit.DBU) / kit.DBU), 10) + 10
    drain_top = max(frame_activ.top, PITCH + land_long // 2, activ.bottom + drain_length)
    cont = rule_dbu("Cnt_a")
    poly_pad = cont + 2 * rule_dbu("Cnt_d")
    gate_pad_h = poly_pad
    gate_pad_w = up_to_grid(round(kit.rule("M1_d") / (gate_pad_h * kit.DBU) / kit.DBU), 10) + 10
    gate_pad_w = max(gate_pad_w, land_long)
    gate_y = up_to_grid(drain_top + m1_space + gate_pad_h // 2)
    pitch_x = up_to_grid(activ.width() + rule_dbu("Act_b"))
    pitch_y = gate_y + PITCH
    tile = db.Box(-pitch_x // 2, -PITCH // 2, pitch_x // 2, pitch_y - PITCH // 2)

    # CELL
    if name is None:
        name = (f"{flavour}_w{finger_w:g}_l{l:g}" + (f"_f{frame:g}" if framed else "")).replace(".", "p")
        name += "_dummy" if dummy else ""
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(device.cell_index(), shift))

    def draw(layer_name, box):
        cell.shapes(kit.layer(layout, layer_name)).insert(box)
        return box

    # GATE BAR AND POLY CONTACT
    bar_bottom = frame_activ.top + rule_dbu("Gat_d")
    bar_top = max(frame_fingers[0].top + rule_dbu("Gat_d"), bar_bottom + rule_dbu("Gat_b"))
    draw("GatPoly", db.Box(fingers[0].left, bar_bottom, fingers[1].right, bar_top))
    draw("GatPoly", db.Box(-poly_pad // 2, bar_bottom, poly_pad // 2, gate_y + poly_pad // 2))
    draw("Cont", db.Box(-cont // 2, gate_y - cont // 2, cont // 2, gate_y + cont // 2))
    gate_pad = draw("Metal1", db.Box(-gate_pad_w // 2, gate_y - gate_pad_h // 2,
                                     gate_pad_w // 2, gate_y + gate_pad_h // 2))

    # FRAME
    # In a framed unit the fingers and source columns run on over the field up to
    # where the frame-width PCell ends them, so its bar and terminals are that unit's.
    left_source, right_source = frame_columns[0], frame_columns[2]
    if framed:
        for finger, wide in zip(fingers, frame_fingers):
            draw("GatPoly", db.Box(finger.left, finger.top, finger.right, wide.top))
        draw("Metal1", left_source)
        draw("Metal1", right_source)

    # DRAIN COLUMN
    drain = draw("Metal1", db.Box(-land_long // 2, activ.bottom, land_long // 2, drain_top))

    # SOURCE STRAP
    # The strap stays at minimum width between its landing pads, so the gate pad
    # of the row below can sit one track under it.
    strap = draw("Metal1", db.Box(left_source.left, -strap_half, right_source.right, strap_half))
    # A landing pad closer than M1_b to its source riser is widened to meet it,
    # to avoid a notch between the two.
    pads = []
    for x, riser_edge in ((-PITCH, left_source.right), (PITCH, right_source.left)):
        pad = db.Box(x - land_short // 2, -land_long // 2, x + land_short // 2, land_long // 2)
        if 0 < riser_edge - pad.right < m1_space:
            pad.right = riser_edge
        if 0 < pad.left - riser_edge < m1_space:
            pad.left = riser_edge
        pads.append(draw("Metal1", pad))
    risers = [draw("Metal1", db.Box(column.left, 0, column.right, column.bottom))
              for column in (left_source, right_source)]
    source = pads + [strap] + risers + [left_source, right_source]

    # WELL AND IMPLANT FILL
    for layer_name in TILE_FILL[flavour]:
        draw(layer_name, tile)

    # TERMINALS
    if dummy:
        tie = draw("Metal1", db.Box(-strap_half, -strap_half, strap_half, gate_y))
        joined = [drain, gate_pad, tie] + source
        terminals = {"S": joined, "D": joined, "G": joined}
        access = {pin: db.Point(0, PITCH) for pin in terminals}
    else:
        terminals = {"G": [gate_pad], "D": [drain], "S": source}
        access = {"G": db.Point(0, gate_y), "D": db.Point(0, PITCH), "S": db.Point(-PITCH, 0)}

    gate_region = (pcell_region(layout, device, "Activ") & pcell_region(layout, device, "GatPoly")).merged()
    gates = sorted((polygon.bbox().transformed(shift) for polygon in gate_region.each()),
                   key=lambda box: box.left)
    return Unit(cell=cell, flavour=flavour, finger_w=finger_w, l=l, frame=frame if framed else finger_w,
                dummy=dummy, terminals=terminals, access=access, pitch_x=pitch_x, pitch_y=pitch_y,
                tile=tile, gate_boxes=gates)
