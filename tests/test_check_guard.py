import subprocess
import sys

import klayout.db as db
import pytest

from cases import check_layouts
from yamp import kit
from yamp.check import guard


def run(capsys, path, *extra, cell="guard"):
    code = guard.main([str(path), "--cell", cell, *extra])
    return code, capsys.readouterr().out


def failures(output):
    return [line for line in output.splitlines() if line.startswith("FAIL ")]


# CLOSED RINGS

def test_closed_rings_pass(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "guard.gds")
    code, output = run(capsys, path)
    assert code == 0, output
    assert "nmos_actives = 1" in output and "pmos_actives = 1" in output
    assert "closed_ptap_rings = 1" in output and "closed_ntap_rings = 1" in output
    assert output.rstrip().endswith("GUARD PASS")


def test_tie_through_via_passes(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "guard.gds", ptap_label_layer="Metal2")
    assert run(capsys, path)[0] == 0


def test_kit_pcells_in_rings_pass(tmp_path, capsys, pdk_root):
    kit.load_library()
    sketch = check_layouts.Sketch("guard")
    for name, x in (("nmos", 0), ("pmos", check_layouts.PMOS_X)):
        device = sketch.layout.create_cell(name, kit.LIBRARY, {"w": "1u", "l": "0.13u", "ng": 2})
        sketch.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 0)))
    path = check_layouts.guard_layout(tmp_path / "kit.gds", nmos=False, pmos=False, sketch=sketch)
    code, output = run(capsys, path)
    assert code == 0, output
    assert "nmos_actives = 1" in output and "pmos_actives = 1" in output


# OPEN RINGS

@pytest.mark.parametrize("gap", [1, 300])
def test_ptap_gap_fails(tmp_path, capsys, gap):
    path = check_layouts.guard_layout(tmp_path / "gap.gds", ptap_gap=gap)
    code, output = run(capsys, path)
    assert code == 1
    assert failures(output) == ["FAIL NMOS active at (0.660, 0.250) um: the ptap ring around it is open"]


def test_ntap_gap_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "gap.gds", ntap_gap=1)
    code, output = run(capsys, path)
    assert code == 1
    assert failures(output) == ["FAIL PMOS active at (5.660, 0.250) um: the ntap ring around it is open"]


# MISSING RINGS

def test_pmos_outside_ring_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "outside.gds", pmos_outside=True)
    code, output = run(capsys, path)
    assert code == 1
    assert failures(output) == ["FAIL PMOS active at (8.660, 0.250) um lies in no closed ntap ring"]


def test_nmos_without_ring_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "bare.gds", ptap_ring=False, extra_labels=("vss",))
    code, output = run(capsys, path)
    assert code == 1
    assert failures(output) == ["FAIL NMOS active at (0.660, 0.250) um lies in no closed ptap ring"]


# WRONG NETS

def test_swapped_supplies_fail(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "swap.gds", ptap_label="vdd", ntap_label="vss")
    code, output = run(capsys, path)
    assert code == 1
    lines = failures(output)
    assert len(lines) == 2
    assert lines[0].startswith("FAIL NMOS active at (0.660, 0.250) um: ptap ring at")
    assert lines[0].endswith("is tied to vdd, not vss")
    assert lines[1].endswith("is tied to vss, not vdd")


def test_ring_on_other_net_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "other.gds", ptap_label="outp", extra_labels=("vss",))
    code, output = run(capsys, path)
    assert code == 1
    assert len(failures(output)) == 1 and failures(output)[0].endswith("is tied to outp, not vss")


def test_unlabelled_ring_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "float.gds", ptap_label=None, extra_labels=("vss",))
    code, output = run(capsys, path)
    assert code == 1
    assert failures(output)[0].endswith("is tied to no labelled net")


def test_ring_shorting_supplies_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "short.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("guard")
    top.shapes(layout.layer(db.LayerInfo(*kit.LAYERS["Metal1.text"]))).insert(db.Text("vdd", db.Trans(0, -850)))
    layout.write(str(path))
    code, output = run(capsys, path)
    assert code == 1
    assert failures(output)[0].endswith("ties vss to vdd")


def test_supply_names_follow_options(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "names.gds", ptap_label="gnd", ntap_label="avdd")
    assert run(capsys, path, "--vss", "gnd", "--vdd", "avdd")[0] == 0
    assert run(capsys, path)[0] == 1


def test_device_fitting_neither_type_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "stray.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("guard").shapes(layout.layer(db.LayerInfo(*kit.LAYERS["pSD"]))).insert(db.Box(-180, -300, 1500, 800))
    layout.write(str(path))
    code, output = run(capsys, path)
    assert code == 1
    assert "nmos_actives = 0" in output
    assert failures(output) == ["FAIL transistor active at (0.660, 0.250) um is neither NMOS "
                                "(outside NWell, no pSD) nor PMOS (inside NWell, with pSD)"]


# BAD INPUT

def test_no_devices_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "empty.gds", nmos=False, pmos=False)
    code, output = run(capsys, path)
    assert code == 1
    assert "GUARD FAIL: cell 'guard' holds no transistor" in output


def test_missing_label_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "nolabel.gds", ptap_label=None)
    code, output = run(capsys, path)
    assert code == 1
    assert "GUARD FAIL: no label 'vss'" in output


def test_missing_gds_fails(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert "GUARD FAIL: GDS file" in output and "not found" in output


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58 this is not a stream file"], ids=["empty", "junk"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, output = run(capsys, path)
    assert code == 1
    assert "GUARD FAIL: can't read" in output


def test_missing_cell_fails(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "guard.gds")
    code, output = run(capsys, path, cell="strongarm")
    assert code == 1
    assert "GUARD FAIL: cell 'strongarm' is not in" in output


def test_same_supply_twice_is_refused(tmp_path, capsys):
    path = check_layouts.guard_layout(tmp_path / "guard.gds")
    with pytest.raises(SystemExit):
        guard.main([str(path), "--cell", "guard", "--vss", "vdd"])
    assert "--vss and --vdd" in capsys.readouterr().err


# COMMAND LINE

def test_command_line(tmp_path, root):
    passing = check_layouts.guard_layout(tmp_path / "pass.gds")
    failing = check_layouts.guard_layout(tmp_path / "fail.gds", ptap_gap=1)
    for path, code in ((passing, 0), (failing, 1)):
        result = subprocess.run(
            [sys.executable, "-m", "yamp.check.guard", str(path), "--cell", "guard"],
            cwd=root, capture_output=True, text=True, check=False)
        assert result.returncode == code, result.stdout + result.stderr
        assert ("GUARD PASS" if code == 0 else "GUARD FAIL") in result.stdout
