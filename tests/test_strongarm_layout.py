import importlib.util
import re
import tomllib

import klayout.db as db
import pytest

from yamp import kit

PORTS = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]
DEVICE_LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "NWell", "pSD"]
PAIRS = [("inp", "inn"), ("outn", "outp"), ("P", "Q")]
MIRROR = db.Trans(db.Trans.M90)  # x -> -x about the block's axis


# The interleaved input rows alternate A and B, and keep the unit counts of sizes.toml.
def interleaved(units):
    return ["D" + ("AB" * units)[:units] + "D", "D" + ("BA" * units)[:units] + "D"]


INPUT_PATTERNS = {"shipped": None, "interleaved": interleaved}


@pytest.fixture(scope="module", params=list(INPUT_PATTERNS))
def block(request, root, tmp_path_factory):
    # Each build loads its own module object, so a patched pattern never reaches the shipped one.
    spec = importlib.util.spec_from_file_location("strongarm_layout", root / "designs" / "strongarm" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if INPUT_PATTERNS[request.param] is not None:
        module.input_rows = INPUT_PATTERNS[request.param]
    output = tmp_path_factory.mktemp("layout") / "strongarm.gds"
    layout, top, router = module.build(output=str(output))
    return module, layout, top, router, output


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(kit.layer(layout, name))).merged()


def mirrored(region):
    return region.transformed(MIRROR)


# SYMMETRY
@pytest.mark.parametrize("name", DEVICE_LAYERS)
def test_devices_mirror_about_the_axis(block, name):
    _, layout, top, _, _ = block
    region = flat(layout, top, name)
    assert not region.is_empty()
    assert (region ^ mirrored(region)).is_empty(), f"{name} is not mirror-symmetric about x = 0"


@pytest.mark.parametrize("net_a, net_b", PAIRS)
def test_pairs_mirror_outside_their_crossings(block, net_a, net_b):
    _, _, _, router, _ = block
    for piece_a, piece_b in (("left", "right"), ("right", "left")):
        for layer in ("Metal2", "Metal3", "Via1", "Via2"):
            a = db.Region([box for name, box in router.shapes(net_a, piece=piece_a) if name == layer])
            b = db.Region([box for name, box in router.shapes(net_b, piece=piece_b) if name == layer])
            assert (mirrored(a) ^ b).is_empty(), f"{net_a} {piece_a} and {net_b} {piece_b} differ on {layer}"


def carried_metal(router, net):
    shapes = router.shapes(net)
    wires = {layer: db.Region([box for name, box in shapes if name == layer]).merged().area()
             for layer in ("Metal2", "Metal3")}
    vias = {layer: sum(1 for name, _ in shapes if name == layer) for layer in ("Via1", "Via2")}
    return wires, vias


@pytest.mark.parametrize("net_a, net_b", PAIRS)
def test_pair_nets_carry_equal_metal(block, net_a, net_b):
    router = block[3]
    carried = [carried_metal(router, net) for net in (net_a, net_b)]
    assert carried[0] == carried[1], f"{net_a} carries {carried[0]}, {net_b} carries {carried[1]}"


@pytest.mark.parametrize("net_a, net_b", PAIRS)
def test_pair_runs_lie_one_or_two_tracks_apart(block, net_a, net_b):
    router = block[3]
    rows = []
    for net in (net_a, net_b):
        runs = [box for name, box in router.shapes(net, piece="crossing")
                if name == "Metal2" and box.left < 0 < box.right]
        assert len(runs) == 1, f"{net} crosses the axis on Metal2 {len(runs)} times"
        rows.append(runs[0].center().y)
    assert abs(rows[0] - rows[1]) in (kit.PITCH_DBU, 2 * kit.PITCH_DBU)


@pytest.mark.parametrize("net", ["tail", "clk", "vss", "vdd"])
def test_common_nets_are_their_own_mirror(block, net):
    router = block[3]
    for layer in ("Metal2", "Metal3", "Via1", "Via2"):
        region = db.Region([box for name, box in router.shapes(net) if name == layer])
        assert (region ^ mirrored(region)).is_empty(), f"{net} is not its own mirror image on {layer}"


# PORTS AND UNITS
def test_every_port_is_labelled_on_metal_in_the_top_cell(block):
    _, layout, top, _, _ = block
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        texts = top.shapes(kit.layer(layout, f"{metal}.text"))
        conductor = db.Region(top.begin_shapes_rec(kit.layer(layout, metal)))
        for shape in texts.each():
            if shape.is_text():
                point = shape.text.trans.disp
                touching = conductor.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                found[shape.text.string] = not touching.is_empty()
    assert sorted(found) == sorted(PORTS)
    assert all(found.values()), found


def test_units_drawn_equal_sizes(block, root):
    module, _, _, _, _ = block
    with open(root / "designs" / "strongarm" / "sizes.toml", "rb") as handle:
        devices = tomllib.load(handle)["device"]
    rows = module.patterns(devices)
    letters = {"M0": ("tail", "T"), "M1": ("input", "A"), "M2": ("input", "B"), "M3": ("latch_n", "A"),
               "M4": ("latch_n", "B"), "M5": ("latch_p", "A"), "M6": ("latch_p", "B")}
    letters |= {name: ("reset", letter) for letter, name in module.RESET_LETTERS.items()}
    drawn = {name: sum(row.count(letter) for row in rows[block]) for name, (block, letter) in letters.items()}
    assert drawn == {name: entry["units"] for name, entry in devices.items()}


# BAD INPUT
def test_units_off_the_pattern_are_refused(block, tmp_path, root):
    module = block[0]
    with open(root / "designs" / "strongarm" / "sizes.toml", "rb") as handle:
        text = handle.read().decode()
    units = tomllib.loads(text)["device"]["M1"]["units"]
    edited = re.sub(r"(\[device\.M1\][^\[]*?units = )\d+\b", rf"\g<1>{units - 1}", text, count=1)
    assert edited != text, "the committed sizes give M1 no 'units' to edit"
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(edited)
    output = tmp_path / "strongarm.gds"
    with pytest.raises(module.LayoutError, match=f"M1 has {units - 1} units"):
        module.build(sizes=str(sizes), output=str(output))
    assert not output.exists()


@pytest.mark.parametrize("garbled", [True, False], ids=["garbled", "missing"])
def test_unreadable_sizes_are_refused(block, tmp_path, garbled):
    module = block[0]
    sizes = tmp_path / "sizes.toml"
    if garbled:
        sizes.write_text("[device.M1\nunits = ")
    output = tmp_path / "strongarm.gds"
    with pytest.raises(module.LayoutError, match="can't read the sizes"):
        module.build(sizes=str(sizes), output=str(output))
    assert not output.exists()


# FRAMES
def test_equal_input_pair_draws_no_framed_unit(block, root):
    _, layout, _, _, _ = block
    with open(root / "designs" / "strongarm" / "sizes.toml", "rb") as handle:
        devices = tomllib.load(handle)["device"]
    assert devices["M1"]["finger_w"] == devices["M2"]["finger_w"]

    framed = [cell.name for cell in layout.each_cell() if "_f" in cell.name]
    assert framed == []
