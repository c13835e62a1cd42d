"""Pattern placement of units and dummies on the routing grid."""

from dataclasses import dataclass, field

import klayout.db as db

from yamp import kit
from yamp.device import TILE_FILL, check_request, is_framed, make_unit

PITCH = kit.PITCH_DBU
DUMMY = "D"


class PatternError(ValueError):
    """A pattern or device table that can't be placed."""


@dataclass
class PlacedUnit:
    letter: str
    row: int
    column: int
    origin: db.Point
    unit: object  # yamp.device.Unit
    terminals: dict  # "G", "D", "S" -> Metal1 boxes in the placement's coordinates
    access: dict  # "G", "D", "S" -> routing node in the placement's coordinates
    gate_boxes: list = field(default_factory=list)

    @property
    def dummy(self):
        return self.letter == DUMMY


@dataclass
class Placement:
    cell: db.Cell
    rows: list
    units: list  # PlacedUnit, row by row from the bottom
    axis_x: int  # dbu, the vertical centre line of the pattern
    centroids: dict  # letter -> (x, y) in um, gate-area weighted
    box: db.Box  # union of the unit tiles
    row_y: list  # origin y of each row, dbu
    row_pitch_x: list


def unit_spec(value, what):
    """(flavour, finger_w, l, frame) from a tuple or a mapping, with frame None unless wider than finger_w."""
    if isinstance(value, dict):
        try:
            value = (value["flavour"], value["finger_w"], value["l"], value.get("frame"))
        except KeyError as error:
            raise PatternError(f"{what} lacks {error.args[0]!r}") from None
    if not isinstance(value, (tuple, list)) or len(value) not in (3, 4):
        raise PatternError(f"{what} must be (flavour, finger_w, l) or (flavour, finger_w, l, frame), not {value!r}")
    flavour, finger_w, l = value[:3]
    frame = value[3] if len(value) == 4 else None
    try:
        check_request(flavour, finger_w, l, frame=frame)
    except ValueError as error:
        raise PatternError(f"{what}: {error}") from None
    frame = float(frame) if is_framed(finger_w, frame) else None
    return (flavour, float(finger_w), float(l), frame)


def check_rows(rows):
    if isinstance(rows, str) or not isinstance(rows, (list, tuple)) or not rows:
        raise PatternError(f"rows must be a non-empty list of strings, not {rows!r}")
    for index, row in enumerate(rows):
        if not isinstance(row, str) or not row:
            raise PatternError(f"rows[{index}] must be a non-empty string, not {row!r}")
        for column, letter in enumerate(row):
            if not ("A" <= letter <= "Z"):
                raise PatternError(f"rows[{index}] column {column} holds {letter!r}; use capital letters")
    return list(rows)


def check_mirror_pair(rows, a, b):
    """Refuse a pattern in which the vertical axis does not map every a onto b."""
    rows = check_rows(rows)
    pair = f"{a}/{b}"
    if a == b or DUMMY in (a, b):
        raise PatternError(f"mirror pair {pair} must name two different device letters")
    for letter in (a, b):
        if not any(letter in row for row in rows):
            raise PatternError(f"mirror pair {pair}: {letter} is not in the pattern")
    for index, row in enumerate(rows):
        last = len(row) - 1
        for column, letter in enumerate(row):
            partner = {a: b, b: a}.get(letter)
            if partner is not None and row[last - column] != partner:
                raise PatternError(
                    f"mirror pair {pair}: row {index} column {column} holds {letter} "
                    f"but its mirror column {last - column} holds {row[last - column]}")


def dummy_spec_for(rows, index, specs, dummy):
    if dummy is not None:
        return dummy
    order = sorted(range(len(rows)), key=lambda other: abs(other - index))
    for other in order:
        for letter in rows[other]:
            if letter != DUMMY:
                return specs[letter]
    raise PatternError("dummy must be given for a pattern that holds only dummies")


def axis_for(widths):
    """The lowest axis that keeps every row's left edge at x >= 0 and every origin on the grid."""
    residues = {((count - 1) * pitch) % (2 * PITCH) for count, pitch in widths}
    if len(residues) != 1:
        raise PatternError("rows can't share one axis with every unit on the routing grid; "
                           "give rows of equal length or pitch")
    offset = residues.pop() // 2
    half_width = max(count * pitch // 2 for count, pitch in widths)
    axis = offset
    while axis < half_width:
        axis += PITCH
    return axis


def centroid(boxes):
    area = sum(box.area() for box in boxes)
    x = sum(box.area() * (box.left + box.right) / 2 for box in boxes) / area
    y = sum(box.area() * (box.bottom + box.top) / 2 for box in boxes) / area
    return (x * kit.DBU, y * kit.DBU)


def place(layout, name, rows, devices, mirror_pairs=(), dummy=None, kit_name=kit.KIT):
    kit.check_kit(kit_name)
    if not isinstance(name, str) or not name:
        raise PatternError(f"name must be a non-empty cell name, not {name!r}")
    rows = check_rows(rows)
    if not isinstance(devices, dict):
        raise PatternError(f"devices must map letters to (flavour, finger_w, l), not {devices!r}")
    if DUMMY in devices:
        raise PatternError(f"devices can't use {DUMMY!r}, which marks a dummy")
    specs = {letter: unit_spec(spec, f"devices[{letter!r}]") for letter, spec in devices.items()}
    if dummy is not None:
        dummy = unit_spec(dummy, "dummy")
    for index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter != DUMMY and letter not in specs:
                raise PatternError(f"rows[{index}] column {column} holds {letter}, which devices does not define")
    flavours = {spec[0] for spec in specs.values()} | ({dummy[0]} if dummy else set())
    if len(flavours) > 1:
        raise PatternError(f"devices mix flavours {sorted(flavours)}; place one flavour a pattern")
    for pair in mirror_pairs:
        if len(pair) != 2:
            raise PatternError(f"mirror pair {pair!r} must name two letters")
        check_mirror_pair(rows, *pair)

    # UNITS
    built = {}

    def unit_for(spec, is_dummy):
        key = spec + (is_dummy,)
        if key not in built:
            flavour, finger_w, l, frame = spec
            label = f"{name}_w{finger_w:g}_l{l:g}" + (f"_f{frame:g}" if frame is not None else "")
            label = label.replace(".", "p") + ("_dummy" if is_dummy else "")
            built[key] = make_unit(layout, flavour, finger_w, l, dummy=is_dummy, name=label, frame=frame)
        return built[key]

    # A refused pattern leaves no unit cells behind, so the caller's layout is
    # untouched whenever place raises.
    existing = {cell.cell_index() for cell in layout.each_cell()}
    try:
        grid = []
        for index, row in enumerate(rows):
            row_spec = dummy_spec_for(rows, index, specs, dummy) if DUMMY in row else None
            grid.append([unit_for(row_spec, True) if letter == DUMMY else unit_for(specs[letter], False)
                         for letter in row])

        # ROW PITCHES AND AXIS
        pitch_x = [max(unit.pitch_x for unit in row) for row in grid]
        pitch_y = [max(unit.pitch_y for unit in row) for row in grid]
        axis = axis_for([(len(row), pitch) for row, pitch in zip(rows, pitch_x)])
    except Exception:
        layout.delete_cells([cell.cell_index() for cell in layout.each_cell()
                             if cell.cell_index() not in existing])
        raise
    row_y = [0]
    for pitch in pitch_y[:-1]:
        row_y.append(row_y[-1] + pitch)

    # INSTANCES
    cell = layout.create_cell(name)
    placed = []
    box = db.Box()
    for index, (row, units) in enumerate(zip(rows, grid)):
        count = len(row)
        for column, (letter, unit) in enumerate(zip(row, units)):
            x = axis + (2 * column - (count - 1)) * pitch_x[index] // 2
            origin = db.Point(x, row_y[index])
            trans = db.Trans(db.Vector(origin))
            cell.insert(db.CellInstArray(unit.cell.cell_index(), trans))
            tile = db.Box(-pitch_x[index] // 2, unit.tile.bottom, pitch_x[index] // 2,
                          unit.tile.bottom + pitch_y[index])
            box += tile.transformed(trans)
            placed.append(PlacedUnit(
                letter=letter, row=index, column=column, origin=origin, unit=unit,
                terminals={pin: [shape.transformed(trans) for shape in shapes]
                           for pin, shapes in unit.terminals.items()},
                access={pin: trans * point for pin, point in unit.access.items()},
                gate_boxes=[gate.transformed(trans) for gate in unit.gate_boxes]))

    # WELL AND IMPLANT FILL
    # Units of one row may be narrower than the row pitch, so each row band is
    # filled again to close the gaps between their tiles.
    flavour = flavours.pop()
    for index, row in enumerate(rows):
        half = len(row) * pitch_x[index] // 2
        band = db.Box(axis - half, row_y[index] + grid[index][0].tile.bottom,
                      axis + half, row_y[index] + grid[index][0].tile.bottom + pitch_y[index])
        for layer_name in TILE_FILL[flavour]:
            cell.shapes(kit.layer(layout, layer_name)).insert(band)

    centroids = {}
    for letter in sorted(specs):
        gates = [gate for record in placed if record.letter == letter for gate in record.gate_boxes]
        if gates:
            centroids[letter] = centroid(gates)

    return Placement(cell=cell, rows=rows, units=placed, axis_x=axis, centroids=centroids,
                     box=box, row_y=row_y, row_pitch_x=pitch_x)
