import re
import subprocess
import sys

import klayout.db as db
import pytest

from cases import check_layouts
from yamp import kit
from yamp.check import centroid


def run(capsys, path, *extra, pins=("inp", "inn"), cell="pair"):
    code = centroid.main([str(path), "--cell", cell, "--pins", *pins, *extra])
    return code, capsys.readouterr().out


def figures(output):
    found = {}
    for pin, x, y in re.findall(r"^(\w+): .* centroid \((-?[\d.]+), (-?[\d.]+)\) nm$", output, re.M):
        found[pin] = (float(x), float(y))
    for name, value in re.findall(r"^(d[xy]) = (-?[\d.]+) nm$", output, re.M):
        found[name] = float(value)
    return found


# LIMIT

def test_equal_centroids_pass(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    code, output = run(capsys, path)
    assert code == 0
    assert "CENTROID PASS" in output
    assert figures(output)["dx"] == 0 and figures(output)["dy"] == 0


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5), (5, -5)])
def test_at_limit_passes(tmp_path, capsys, dx, dy):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=dx, dy=dy)
    code, output = run(capsys, path)
    assert code == 0, output
    assert figures(output)["dx"] == dx and figures(output)["dy"] == dy


@pytest.mark.parametrize("dx, dy", [(6, 0), (-6, 0), (0, 6), (0, -6)])
def test_past_limit_fails(tmp_path, capsys, dx, dy):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=dx, dy=dy)
    code, output = run(capsys, path)
    assert code == 1
    assert "CENTROID FAIL: inp and inn centroids differ by more than 5 nm" in output


@pytest.mark.parametrize("dx", [200, -200])
def test_unequal_centroids_fail_in_both_orders(tmp_path, capsys, dx):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=dx)
    code, output = run(capsys, path)
    assert code == 1
    assert figures(output)["dx"] == dx


def test_pin_order_flips_the_sign(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=200, dy=-100)
    code, output = run(capsys, path, pins=("inn", "inp"))
    assert code == 1
    assert figures(output)["dx"] == -200 and figures(output)["dy"] == 100


def test_limit_option(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=6)
    assert run(capsys, path, "--limit-nm", "6")[0] == 0
    assert run(capsys, path, "--limit-nm", "5.9")[0] == 1


# HAND CALCULATION

def test_centroid_matches_hand_calculation(tmp_path, capsys):
    # inp has two gates of L = 130 nm over Activ from y = 0:
    #   x 0 to 130, W 1000: area 130000 nm2 at (65, 500)
    #   x 1000 to 1130, W 2000: area 260000 nm2 at (1065, 1000)
    # x = (65 * 130000 + 1065 * 260000) / 390000 = 2195 / 3 = 731.67 nm
    # y = (500 * 130000 + 1000 * 260000) / 390000 = 2500 / 3 = 833.33 nm
    # inn has one gate at x 3000 to 3130, W 1000: (3065, 500)
    # dx = 3065 - 731.67 = 2333.33 nm, dy = 500 - 833.33 = -333.33 nm
    # A count-weighted centroid would give (565, 750), so the area weighting is seen.
    path = check_layouts.hand_layout(tmp_path / "hand.gds")
    code, output = run(capsys, path)
    found = figures(output)
    assert code == 1
    assert found["inp"] == pytest.approx((731.67, 833.33), abs=1)
    assert found["inn"] == pytest.approx((3065, 500), abs=1)
    assert found["dx"] == pytest.approx(2333.33, abs=1)
    assert found["dy"] == pytest.approx(-333.33, abs=1)
    assert "inp: 2 gates, area 0.3900 um2" in output


# CONNECTIVITY

def test_pins_on_one_net_fail(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "short.gds", short=True)
    code, output = run(capsys, path)
    assert code == 1
    assert "CENTROID FAIL: pins 'inp' and 'inn' are the same net" in output


def test_pin_without_gate_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "open.gds", inn_contacts=False)
    code, output = run(capsys, path)
    assert code == 1
    assert "CENTROID FAIL: pin 'inn' reaches no gate" in output


# BAD INPUT

def test_missing_gds_fails(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert "CENTROID FAIL: GDS file" in output and "not found" in output


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58 this is not a stream file"], ids=["empty", "junk"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, output = run(capsys, path)
    assert code == 1
    assert "CENTROID FAIL: can't read" in output


def test_truncated_gds_fails(tmp_path, capsys):
    whole = check_layouts.common_centroid(tmp_path / "pair.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, output = run(capsys, path)
    assert code == 1
    assert "CENTROID FAIL: can't read" in output


def test_missing_cell_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    code, output = run(capsys, path, cell="strongarm")
    assert code == 1
    assert "CENTROID FAIL: cell 'strongarm' is not in" in output and "top cells: pair" in output


def test_missing_labels_fail(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "bare.gds", labels=False)
    code, output = run(capsys, path)
    assert code == 1
    assert "CENTROID FAIL: no label 'inp'" in output


def test_label_off_metal_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    layout = db.Layout()
    layout.read(str(path))
    text_layer = layout.layer(db.LayerInfo(*kit.LAYERS["Metal1.text"]))
    layout.cell("pair").shapes(text_layer).insert(db.Text("inp", db.Trans(-5000, -5000)))
    layout.write(str(path))
    code, output = run(capsys, path)
    assert code == 1
    assert "CENTROID FAIL: label 'inp' at (-5.000, -5.000) um lies on no Metal1" in output


def test_unknown_pin_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    code, output = run(capsys, path, pins=("inp", "inm"))
    assert code == 1
    assert "CENTROID FAIL: no label 'inm'" in output


@pytest.mark.parametrize("limit", ["-1", "five", "nan", "inf"])
def test_bad_limit_is_refused(tmp_path, capsys, limit):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    with pytest.raises(SystemExit) as exit_info:
        centroid.main([str(path), "--cell", "pair", "--pins", "inp", "inn", "--limit-nm", limit])
    assert exit_info.value.code == 2
    assert "--limit-nm" in capsys.readouterr().err


def test_same_pin_twice_is_refused(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    with pytest.raises(SystemExit):
        centroid.main([str(path), "--cell", "pair", "--pins", "inp", "inp"])
    assert "--pins" in capsys.readouterr().err


# COMMAND LINE

def test_command_line(tmp_path, root):
    passing = check_layouts.common_centroid(tmp_path / "pass.gds")
    failing = check_layouts.common_centroid(tmp_path / "fail.gds", dx=6)
    for path, code in ((passing, 0), (failing, 1)):
        result = subprocess.run(
            [sys.executable, "-m", "yamp.check.centroid", str(path), "--cell", "pair", "--pins", "inp", "inn"],
            cwd=root, capture_output=True, text=True, check=False)
        assert result.returncode == code, result.stdout + result.stderr
        assert ("CENTROID PASS" if code == 0 else "CENTROID FAIL") in result.stdout
