import importlib.util
import re
import tomllib

import klayout.db as db
import pytest

from yamp import kit

PORTS = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]
DEVICE_LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "NWell", "pSD"]
PAIRS = [("inp", "inn"), ("outn", "outp"), ("P", "Q"), ("X", "Y")]
SINGLES = ["tail", "tp", "clk", "clkb", "vss", "vdd"]
MIRROR = db.Trans(db.Trans.M90)  # x -> -x about the block's axis

# The shipped sizes, and a case with a wider input pair of six units a side at another length.
SIZES = {"shipped": None, "resized": "tests/cases/sizes_resized.toml"}


def load_module(root):
    # Each build loads its own module object, so a patched name never reaches the shipped one.
    spec = importlib.util.spec_from_file_location("strongarm_layout", root / "designs" / "strongarm" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module", params=list(SIZES))
def block(request, root, tmp_path_factory):
    module = load_module(root)
    output = tmp_path_factory.mktemp("layout") / "strongarm.gds"
    sizes = str(root / SIZES[request.param]) if SIZES[request.param] else module.SIZES
    layout, top, router = module.build(sizes=sizes, output=str(output))
    return module, layout, top, router, output, sizes


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(kit.layer(layout, name))).merged()


def mirrored(region):
    return region.transformed(MIRROR)


# SYMMETRY
@pytest.mark.parametrize("name", DEVICE_LAYERS)
def test_devices_mirror_about_the_axis(block, name):
    _, layout, top, _, _, _ = block
    region = flat(layout, top, name)
    assert not region.is_empty()
    assert (region ^ mirrored(region)).is_empty(), f"{name} is not mirror-symmetric about x = 0"


@pytest.mark.parametrize("net_a, net_b", PAIRS)
def test_pairs_mirror_outside_their_crossings(block, net_a, net_b):
    _, _, _, router, _, _ = block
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


@pytest.mark.parametrize("net", SINGLES)
def test_common_nets_are_their_own_mirror(block, net):
    router = block[3]
    for layer in ("Metal2", "Metal3", "Via1", "Via2"):
        region = db.Region([box for name, box in router.shapes(net) if name == layer])
        assert (region ^ mirrored(region)).is_empty(), f"{net} is not its own mirror image on {layer}"


# PORTS AND UNITS
def test_every_port_is_labelled_on_metal_in_the_top_cell(block):
    _, layout, top, _, _, _ = block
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


def test_units_drawn_equal_sizes(block):
    module, _, _, _, _, sizes = block
    circuit = module.load_circuit()
    devices = module.load_sizes(sizes, circuit)
    drawn = {}
    for blocks, dummy_net in ((module.NMOS_BLOCKS, "vss"), (module.PMOS_BLOCKS, "vdd")):
        for name, recipe in blocks.items():
            placed, letters = module.draw_block(db.Layout(), name, devices, circuit, recipe, dummy_net)
            for letter, device in letters.items():
                drawn[device] = sum(row.count(letter) for row in placed.placement.rows)
    assert drawn == {name: entry["units"] for name, entry in devices.items()}


# BAD INPUT
def test_units_off_the_pattern_are_refused(block, tmp_path, root):
    module = block[0]
    with open(block[5], "rb") as handle:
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
def test_equal_input_pair_draws_no_framed_unit(block):
    _, layout, _, _, _, sizes = block
    with open(sizes, "rb") as handle:
        devices = tomllib.load(handle)["device"]
    assert devices["M1"]["finger_w"] == devices["M2"]["finger_w"]

    framed = [cell.name for cell in layout.each_cell() if "_f" in cell.name]
    assert framed == []


# CONNECTIVITY
def test_routing_must_name_every_net_of_the_circuit(root, tmp_path):
    module = load_module(root)
    module.PAIRS = [pair for pair in module.PAIRS if pair != ("X", "Y")]
    output = tmp_path / "strongarm.gds"
    with pytest.raises(module.LayoutError, match=r"missing \['X', 'Y'\]"):
        module.build(sizes=str(root / SIZES["resized"]), output=str(output))
    assert not output.exists()


def test_a_routed_pair_must_be_swapped_by_a_matched_pair(root, tmp_path):
    module = load_module(root)
    module.PAIRS = [("inp", "inn"), ("outn", "outp"), ("P", "Y"), ("X", "Q")]
    with pytest.raises(module.LayoutError, match="P and Y are routed as a mirror pair"):
        module.build(sizes=str(root / SIZES["resized"]), output=str(tmp_path / "strongarm.gds"))


@pytest.mark.parametrize("old, new, message", [
    ('[device.MA2]\nflavour = "lv_nmos"', '[device.MA2]\nflavour = "lv_pmos"', "MA2 is 'lv_pmos' in sizes.toml"),
    ('[device.MA2]', '[device.MA3]', "lacks device"),
    ('[device.MC1]\nflavour = "lv_nmos"\nl = 0.13\nfinger_w = 0.25\nunits = 2',
     '[device.MC1]\nflavour = "lv_nmos"\nl = 0.13\nfinger_w = 0.25\nunits = 4', "MC1 has 4 units"),
    ('[device.MP3]\nflavour = "lv_nmos"\nl = 0.13\nfinger_w = 0.5\nunits = 1',
     '[device.MP3]\nflavour = "lv_nmos"\nl = 0.13\nfinger_w = 0.5\nunits = 2', "MP3 has 2 units"),
])
def test_sizes_the_blocks_cannot_draw_are_refused(root, tmp_path, old, new, message):
    module = load_module(root)
    text = (root / SIZES["resized"]).read_text()
    assert old in text, old
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text.replace(old, new))
    output = tmp_path / "strongarm.gds"
    with pytest.raises(module.LayoutError, match=message):
        module.build(sizes=str(sizes), output=str(output))
    assert not output.exists()
