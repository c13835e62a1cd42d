import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from fractions import Fraction

import klayout.db as db
import pytest

from conftest import require_tool
from yamp import kit
from yamp.check import FlatLayout, read_cell
from yamp.check.centroid import Nets, Side, centroid_of, side_gates

SIZES = "designs/strongarm/sizes.toml"
PATCH = "tests/faults/shrink_input.patch"
SCALE = Fraction(4, 5)
MIRROR = db.Trans(db.Trans.M90)  # x -> -x about the block's axis
PARTNER = {"M1": "M2", "M2": "M1"}
PINS = {"M1": "inp", "M2": "inn"}


def finger_line(name):
    return re.compile(rf"(\[device\.{name}\]\n(?:[^\[\n][^\n]*\n)*?finger_w = )[^\n]+")


def committed_devices(root):
    with open(root / SIZES, "rb") as handle:
        return tomllib.load(handle)["device"]


def scaled_sizes(root, folder, narrowed="M2"):
    """A copy of sizes.toml with one input device's finger_w at 80% of the other's, all else as committed."""
    width = round(float(committed_devices(root)[PARTNER[narrowed]]["finger_w"]) * float(SCALE), 3)
    text, count = finger_line(narrowed).subn(lambda match: f"{match.group(1)}{width}", (root / SIZES).read_text())
    assert count == 1, f"{SIZES} holds no finger_w under [device.{narrowed}]"
    path = folder / f"sizes_{narrowed}.toml"
    path.write_text(text)
    return path


def patched_sizes(root, folder):
    copy = folder / "copy"
    (copy / "designs" / "strongarm").mkdir(parents=True)
    shutil.copy(root / SIZES, copy / SIZES)
    result = subprocess.run([require_tool("patch"), "-p1", "--batch", "--fuzz=0", "-i", str(root / PATCH)],
                            cwd=copy, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"{PATCH} does not apply to {SIZES}:\n{result.stdout}{result.stderr}"
    return copy / SIZES


def build(root, sizes, output):
    spec = importlib.util.spec_from_file_location("strongarm_layout_shrunk",
                                                  root / "designs" / "strongarm" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout, top, _ = module.build(sizes=str(sizes), output=str(output))
    return layout, top


# Both orders, as the layout frames the pair in the wider of the two.
@pytest.fixture(scope="module", params=["M2", "M1"], ids=["narrow M2", "narrow M1"])
def shrunk(request, root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("shrunk")
    sizes = scaled_sizes(root, folder, request.param)
    output = folder / "strongarm.gds"
    layout, top = build(root, sizes, output)
    return request.param, sizes, layout, top, output


@pytest.fixture(scope="module")
def shipped(root, tmp_path_factory):
    return build(root, root / SIZES, tmp_path_factory.mktemp("shipped") / "strongarm.gds")


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(kit.layer(layout, name))).merged()


# THE PATCH
def test_patch_is_a_marked_test_bug_on_the_sizes_only(root):
    text = (root / PATCH).read_text()

    assert "deliberate test bug" in text.splitlines()[0].lower()
    targets = {line.split()[1] for line in text.splitlines() if line.startswith(("--- ", "+++ "))}
    assert targets == {f"a/{SIZES}", f"b/{SIZES}"}


def test_patch_draws_m2_at_80_percent_of_m1(root, tmp_path):
    committed = committed_devices(root)
    with open(patched_sizes(root, tmp_path), "rb") as handle:
        patched = tomllib.load(handle)["device"]

    assert patched["M2"]["finger_w"] == pytest.approx(float(SCALE) * committed["M1"]["finger_w"], abs=1e-9)
    assert {**patched["M2"], "finger_w": committed["M2"]["finger_w"]} == committed["M2"]
    assert {name: entry for name, entry in patched.items() if name != "M2"} == \
        {name: entry for name, entry in committed.items() if name != "M2"}
    with open(scaled_sizes(root, tmp_path), "rb") as handle:
        assert tomllib.load(handle)["device"] == patched


def test_patch_refuses_sizes_it_was_not_made_for(root, tmp_path):
    stale = tmp_path / "stale"
    (stale / "tests" / "faults").mkdir(parents=True)
    (stale / "designs" / "strongarm").mkdir(parents=True)
    shutil.copy(root / PATCH, stale / PATCH)
    devices = committed_devices(root)
    text, count = finger_line("M2").subn(lambda match: f"{match.group(1)}{devices['M2']['finger_w'] - 0.1:.2f}",
                                         (root / SIZES).read_text())
    assert count == 1
    (stale / SIZES).write_text(text)

    with pytest.raises(AssertionError, match="does not apply"):
        patched_sizes(stale, tmp_path)


def test_sizes_without_an_m2_width_are_refused(root, tmp_path):
    garbled = tmp_path / "garbled"
    (garbled / "designs" / "strongarm").mkdir(parents=True)
    (garbled / SIZES).write_text((root / SIZES).read_text().replace("[device.M2]", "[device.M22]"))

    with pytest.raises(AssertionError, match=r"no finger_w under \[device.M2\]"):
        scaled_sizes(garbled, tmp_path, "M2")


# THE NARROW LAYOUT
def test_narrow_input_device_changes_only_the_active_and_its_contacts(shrunk, shipped):
    _, _, layout, top, output = shrunk
    shipped_layout, shipped_top = shipped

    assert output.exists()
    for name in ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3", "NWell", "pSD"):
        region, before = flat(layout, top, name), flat(shipped_layout, shipped_top, name)
        assert (region ^ before).is_empty(), f"{name} moved when {shrunk[0]} got narrower"
    for name in ("Activ", "Cont"):
        region = flat(layout, top, name)
        assert not (region ^ region.transformed(MIRROR)).is_empty(), f"{name} is still mirror-symmetric"


def test_narrow_gate_area_is_20_percent_below_its_partner(shrunk):
    narrowed, sizes, _, _, output = shrunk
    with open(sizes, "rb") as handle:
        devices = tomllib.load(handle)["device"]
    layout, cell = read_cell(str(output), "strongarm")
    flat_layout = FlatLayout(layout, cell)

    areas = {}
    nets = Nets(flat_layout)
    for name, pin in PINS.items():
        gates = side_gates(flat_layout, nets, "nmos", Side(pin))
        areas[name], _ = centroid_of(flat_layout, gates)
        assert gates.count() == 2 * devices[name]["units"]
    wide = devices[PARTNER[narrowed]]
    expected = 2 * wide["units"] * Fraction(str(wide["finger_w"])) * Fraction(str(wide["l"])) * 10**6  # nm2
    assert areas[PARTNER[narrowed]] == expected
    assert areas[narrowed] == SCALE * expected


def test_narrow_schematic_device_is_80_percent_of_its_partner(shrunk, root, tmp_path):
    narrowed, sizes = shrunk[:2]
    out = tmp_path / "strongarm.sch"
    result = subprocess.run([sys.executable, str(root / "designs" / "strongarm" / "schematic.py"),
                             "--sizes", str(sizes), "--out", str(out)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr

    widths = {"M1": Fraction(0), "M2": Fraction(0)}
    for name, width in re.findall(r"name=(M[12])_\d+\nl=\S+\nw=(\S+)u\n", out.read_text()):
        widths[name] += Fraction(width)
    assert widths[PARTNER[narrowed]] > 0
    assert widths[narrowed] == SCALE * widths[PARTNER[narrowed]]
