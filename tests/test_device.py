import re
import subprocess
from collections import defaultdict

import klayout.db as db
import pytest

from conftest import require_tool
from yamp import guard, kit
from yamp.device import DeviceError, make_unit

PITCH = kit.PITCH_DBU
LANDINGS = ((105, 145), (145, 105))  # half sizes of a Via1 landing on Metal1, both orientations

# Comparator sizes and the narrowest fingers of each flavour
SIZES = [
    ("lv_nmos", 2.0, 0.13), ("lv_nmos", 2.5, 0.13), ("lv_nmos", 1.0, 0.13), ("lv_pmos", 1.0, 0.13),
    ("lv_nmos", 0.15, 0.13), ("lv_pmos", 0.3, 0.2),
    ("hv_nmos", 0.3, 0.45), ("hv_nmos", 1.0, 0.5), ("hv_pmos", 1.0, 0.4),
]


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout


def region_of(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region.merged()


def metal1(unit):
    layout = unit.cell.layout()
    return db.Region(unit.cell.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()


def access_nodes(region):
    nodes = []
    box = region.bbox()
    for x in range(-(-box.left // PITCH) * PITCH, box.right + 1, PITCH):
        for y in range(-(-box.bottom // PITCH) * PITCH, box.top + 1, PITCH):
            for half_x, half_y in LANDINGS:
                landing = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                if (landing - region).is_empty():
                    nodes.append((x, y))
                    break
    return nodes


# GEOMETRY
@pytest.mark.parametrize("flavour, finger_w, l", SIZES)
def test_every_terminal_has_an_access_node(flavour, finger_w, l, layout):
    unit = make_unit(layout, flavour, finger_w, l)

    for pin in ("G", "D", "S"):
        nodes = access_nodes(region_of(unit.terminals[pin]))
        assert nodes, f"{pin} of {flavour} {finger_w}/{l} has no routing node"
        assert (unit.access[pin].x, unit.access[pin].y) in nodes


@pytest.mark.parametrize("flavour, finger_w, l", SIZES)
def test_terminals_are_separate_and_cover_the_unit_metal(flavour, finger_w, l, layout):
    unit = make_unit(layout, flavour, finger_w, l)

    regions = {pin: region_of(boxes) for pin, boxes in unit.terminals.items()}
    assert not regions["G"].interacting(regions["D"]).count()
    assert not regions["G"].interacting(regions["S"]).count()
    assert not regions["D"].interacting(regions["S"]).count()
    everything = regions["G"] + regions["D"] + regions["S"]
    assert (metal1(unit) - everything).is_empty()


@pytest.mark.parametrize("flavour, finger_w, l", SIZES)
def test_neighbours_keep_metal1_spacing_at_the_pitches(flavour, finger_w, l, layout):
    unit = make_unit(layout, flavour, finger_w, l)
    metal = metal1(unit)
    space = kit.to_dbu(kit.rule("M1_b"))

    for dx, dy in ((unit.pitch_x, 0), (0, unit.pitch_y), (unit.pitch_x, unit.pitch_y), (-unit.pitch_x, unit.pitch_y)):
        neighbour = metal.moved(dx, dy)
        assert not metal.interacting(neighbour).count()
        assert metal.separation_check(neighbour, space).is_empty(), (dx, dy)


@pytest.mark.parametrize("flavour, finger_w, l", SIZES)
def test_pitches_and_metal_area(flavour, finger_w, l, layout):
    unit = make_unit(layout, flavour, finger_w, l)
    activ = unit.cell.bbox_per_layer(kit.layer(unit.cell.layout(), "Activ"))

    assert unit.pitch_x % PITCH == 0 and unit.pitch_y % PITCH == 0
    assert unit.pitch_x >= activ.width() + kit.to_dbu(kit.rule("Act_b"))
    assert unit.pitch_y >= activ.height() + kit.to_dbu(kit.rule("Act_b"))
    for polygon in metal1(unit).each():
        assert polygon.area() * kit.DBU ** 2 >= kit.rule("M1_d")


def test_gate_boxes_hold_the_finger_width(layout):
    unit = make_unit(layout, "lv_nmos", 2.5, 0.13)

    assert len(unit.gate_boxes) == 2
    assert [box.height() for box in unit.gate_boxes] == [2500, 2500]
    assert [box.width() for box in unit.gate_boxes] == [130, 130]
    centre = sum((box.left + box.right) / 2 for box in unit.gate_boxes) / 2
    assert centre == 0


# FRAMED UNITS
# (flavour, finger_w, l, frame), the last one frame just past finger_w
FRAMED = [
    ("lv_nmos", 2.0, 0.13, 2.5), ("lv_pmos", 0.3, 0.13, 1.0), ("hv_nmos", 0.5, 0.45, 1.0),
    ("lv_nmos", 2.5, 0.13, 2.51),
]


def flat(unit, name):
    return db.Region(unit.cell.begin_shapes_rec(kit.layer(unit.cell.layout(), name))).merged()


@pytest.mark.parametrize("flavour, finger_w, l, frame", FRAMED)
def test_framed_unit_has_the_terminals_and_tile_of_the_frame_width(flavour, finger_w, l, frame, layout):
    framed = make_unit(layout, flavour, finger_w, l, frame=frame)
    wide = make_unit(layout, flavour, frame, l)
    narrow = make_unit(layout, flavour, finger_w, l)

    assert framed.terminals == wide.terminals
    assert framed.access == wide.access
    assert (framed.tile, framed.pitch_x, framed.pitch_y) == (wide.tile, wide.pitch_x, wide.pitch_y)
    for name in ("Metal1", "GatPoly"):
        assert (flat(framed, name) ^ flat(wide, name)).is_empty(), name
    assert (flat(framed, "Activ") ^ flat(narrow, "Activ")).is_empty()
    assert framed.gate_boxes == narrow.gate_boxes
    assert framed.frame == frame and narrow.frame == finger_w


@pytest.mark.parametrize("flavour, finger_w, l, frame", FRAMED)
def test_framed_unit_keeps_the_unit_rules(flavour, finger_w, l, frame, layout):
    unit = make_unit(layout, flavour, finger_w, l, frame=frame)
    metal = metal1(unit)
    space = kit.to_dbu(kit.rule("M1_b"))

    regions = {pin: region_of(boxes) for pin, boxes in unit.terminals.items()}
    assert (metal - regions["G"] - regions["D"] - regions["S"]).is_empty()
    for pin in ("G", "D", "S"):
        assert (unit.access[pin].x, unit.access[pin].y) in access_nodes(regions[pin])
    for dx, dy in ((unit.pitch_x, 0), (0, unit.pitch_y), (unit.pitch_x, unit.pitch_y)):
        assert metal.separation_check(metal.moved(dx, dy), space).is_empty(), (dx, dy)
    # Every gate finger still runs in one piece from the active into the bar.
    assert flat(unit, "GatPoly").count() == 1


def test_frame_of_the_finger_width_draws_the_plain_unit(layout):
    plain = make_unit(layout, "lv_nmos", 2.5, 0.13)
    other = db.Layout()
    other.dbu = kit.DBU
    same = make_unit(other, "lv_nmos", 2.5, 0.13, frame=2.5)

    assert same.cell.name == plain.cell.name
    assert same.terminals == plain.terminals and same.tile == plain.tile
    for name in kit.LAYERS:
        assert (flat(same, name) ^ flat(plain, name)).is_empty(), name


def test_framed_cell_names_carry_the_frame(layout):
    assert make_unit(layout, "lv_nmos", 2.0, 0.13, frame=2.5).cell.name == "lv_nmos_w2_l0p13_f2p5"
    assert make_unit(layout, "lv_nmos", 2.0, 0.13, frame=2.5, dummy=True).cell.name == "lv_nmos_w2_l0p13_f2p5_dummy"


def test_frame_variant_already_in_use_is_kept(layout):
    wide = make_unit(layout, "lv_nmos", 2.5, 0.13)
    make_unit(layout, "lv_nmos", 2.0, 0.13, frame=2.5)

    names = sorted(cell.name for cell in layout.each_cell())
    assert names == sorted(["nmos", "nmos$1", "lv_nmos_w2p5_l0p13", "lv_nmos_w2_l0p13_f2p5"])
    assert flat(wide, "Activ").bbox().height() == 2500


def test_dummy_joins_gate_drain_and_source(layout):
    unit = make_unit(layout, "lv_nmos", 1.0, 0.13, dummy=True)

    assert metal1(unit).count() == 1
    assert unit.terminals["G"] == unit.terminals["D"] == unit.terminals["S"]


# BAD REQUESTS
@pytest.mark.parametrize("arguments, parameter", [
    (("lv_nmos", 0.14, 0.13), "finger_w"),
    (("hv_nmos", 0.29, 0.45), "finger_w"),
    (("lv_nmos", 0.155, 0.13), "finger_w"),
    (("lv_nmos", "2u", 0.13), "finger_w"),
    (("lv_nmos", 1.0, 0.12), "l"),
    (("hv_pmos", 1.0, 0.39), "l"),
    (("lv_nmos", 1.0, 0.135), "l"),
    (("lv_nfet", 1.0, 0.13), "flavour"),
])
def test_bad_request_names_the_parameter_and_writes_nothing(arguments, parameter, layout):
    with pytest.raises(ValueError, match=rf"\b{parameter}\b"):
        make_unit(layout, *arguments)
    assert not list(layout.each_cell())


@pytest.mark.parametrize("finger_w, frame, message", [
    (2.5, 2.49, "narrower than finger_w"),
    (2.0, 2.505, "not a multiple of 10 nm"),
    (2.0, "2.5u", "must be a number"),
    (0.15, 0.5, "places its fingers and columns differently"),
])
def test_bad_frame_is_refused_and_writes_nothing(finger_w, frame, message, layout):
    with pytest.raises(DeviceError, match=rf"frame .*{message}"):
        make_unit(layout, "lv_nmos", finger_w, 0.13, frame=frame)
    assert not list(layout.each_cell())


def test_wrong_kit_is_refused(layout):
    with pytest.raises(ValueError, match="nokit"):
        make_unit(layout, "lv_nmos", 1.0, 0.13, kit_name="nokit")
    assert not list(layout.each_cell())


@pytest.mark.parametrize("arguments", [("lv_nmos", 0.15, 0.13), ("hv_nmos", 0.3, 0.45), ("hv_pmos", 0.3, 0.4)])
def test_smallest_request_is_drawn(arguments, layout):
    unit = make_unit(layout, *arguments)

    assert [box.height() for box in unit.gate_boxes] == [kit.to_dbu(arguments[1])] * 2


# EXTRACTION (design review R1)
CONFIG = """kind = "analog"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[cell]]
name = "unit"
layout = "unit.gds"
schematic = "unit.spice"
parasitics = "c"
"""

DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+)\s+(.*)$")


def parallel_devices(netlist):
    """Extracted devices merged by gate, channel nets, bulk, model and l, with w summed."""
    merged = defaultdict(float)
    for line in netlist.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        drain, gate, source, bulk, model, rest = match.groups()
        values = dict(item.split("=", 1) for item in rest.split())
        key = (model, gate, frozenset((drain, source)), bulk, values["l"])
        merged[key] += float(values["w"].rstrip("u"))
    return merged


@pytest.mark.signoff
def test_unit_extracts_as_one_device(tmp_path, layout):
    signoff = require_tool("signoff")
    top = layout.create_cell("unit")
    unit = make_unit(layout, "lv_nmos", 2.5, 0.13)
    top.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans()))
    ring = guard.ptap_ring(layout, top, unit.tile, net="sub")

    text = kit.layer(layout, "Metal1.text")
    for pin, point in unit.access.items():
        top.shapes(text).insert(db.Text(pin, db.Trans(point)))
    top.shapes(text).insert(db.Text("sub", db.Trans(ring.terminals[0].box.center())))
    layout.write(str(tmp_path / "unit.gds"))
    (tmp_path / "unit.spice").write_text(
        ".subckt unit G D S sub\nXM1 D G S sub sg13_lv_nmos w=5u l=0.13u ng=2 m=1\n.ends\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "unit.toml").write_text(CONFIG)

    result = subprocess.run([signoff, "extract", "signoff/unit.toml", "unit"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = (tmp_path / "build" / "extracted" / "unit.spice").read_text()
    devices = parallel_devices(netlist)
    assert dict(devices) == pytest.approx({("sg13_lv_nmos", "G", frozenset(("D", "S")), "sub", "0.13u"): 5.0})
