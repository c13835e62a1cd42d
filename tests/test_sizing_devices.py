import json
import math
import os
import subprocess
import sys

import pytest

from conftest import require_tool
from yamp import spice
from yamp.sizing import devices
from yamp.sizing.devices import DeviceDataError

CASES = "tests/cases"
KIT_AVT = {"lv_nmos": 0.0039, "lv_pmos": 0.0022}  # V*um, the kit's delvto terms


# HELPERS
def sample():
    """A complete data set with round numbers, for the file checks only."""
    op = {"id_per_um": 2e-5, "gm_id": 10.0, "gds_per_um": 1e-5, "cgg_per_um": 1.6e-15, "cdd_per_um": 0.9e-15,
          "vth": 0.45, "s_l": -1.4, "s_w": 1.2}
    corners = {}
    for name, corner in devices.SIZING_CORNERS.items():
        corners[name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                         "ops": {op_name: dict(op) for op_name in devices.OPS},
                         "avt": {"lv_nmos": 0.0039, "lv_pmos": 0.0022},
                         "pair_sigma": {"lv_nmos": 0.0027, "lv_pmos": 0.0016},
                         "pair_sigma_lw": {"lv_nmos": 0.0002, "lv_pmos": 0.0003}, "pairs": 200}
    mismatch = {"lv_nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 0.004, "dl": 0.002},
                "lv_pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 0.004, "dl": 0.002}}
    return {"generator": devices.GENERATOR, "corners": corners, "mismatch": mismatch}


def dump(data, path):
    path.write_text(json.dumps(data))
    return path


def place(data, key):
    """The table holding key (dotted) and the key's last part."""
    *parents, last = key.split(".")
    for part in parents:
        data = data[part]
    return data, last


# KIT MISMATCH TERMS
def test_mismatch_terms_from_the_kit(pdk_root):
    terms = devices.mismatch_terms()
    assert terms["lv_nmos"]["delvto"] == pytest.approx(0.0039)
    assert terms["lv_nmos"]["dw"] == pytest.approx(4e-3)
    assert terms["lv_nmos"]["dl"] == pytest.approx(2e-3)
    assert terms["lv_pmos"]["delvto"] == pytest.approx(0.0022)


@pytest.mark.parametrize("case, words", [
    ("mismatch_garbled.lib", "0.00.22"),
    ("mismatch_missing.lib", "sg13g2_lv_pmos_dl_mm"),
    ("mismatch_zero.lib", "sg13g2_lv_nmos_dw_mm must be positive"),
])
def test_a_bad_mismatch_file_fails(root, case, words):
    with pytest.raises(DeviceDataError, match=words):
        devices.mismatch_terms(root / CASES / case)


def test_a_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(DeviceDataError, match="can't read"):
        devices.mismatch_terms(tmp_path / "absent.lib")


# FILE
def test_write_and_load_give_back_the_data(tmp_path):
    path = tmp_path / "devices.json"
    devices.write(sample(), path)
    assert devices.load(path) == sample()
    text = path.read_text()
    assert text == json.dumps(json.loads(text), indent=2, sort_keys=True) + "\n"


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(DeviceDataError, match="can't read"):
        devices.load(tmp_path / "absent.json")


def test_load_fails_on_garbled_json(root):
    with pytest.raises(DeviceDataError, match="not JSON"):
        devices.load(root / CASES / "devices_garbled.json")


@pytest.mark.parametrize("key", ["generator", "corners.tt.ops.input.gm_id", "corners.ss_1v08_m40.avt.lv_pmos",
                                 "corners.ff_1v32_125.pairs", "corners.tt.ops.reset_p", "mismatch.lv_nmos.dl"])
def test_load_fails_on_a_missing_key(tmp_path, key):
    data = sample()
    table, last = place(data, key)
    del table[last]
    with pytest.raises(DeviceDataError, match=f"{last} is missing"):
        devices.load(dump(data, tmp_path / "devices.json"))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("key", ["corners.tt.ops.input.s_l", "corners.ff_1v32_125.ops.tail.cdd_per_um"])
def test_load_fails_on_a_value_that_is_not_finite(tmp_path, key, value):
    data = sample()
    table, last = place(data, key)
    table[last] = value
    with pytest.raises(DeviceDataError, match=f"{key} is not finite"):
        devices.load(dump(data, tmp_path / "devices.json"))


@pytest.mark.parametrize("value, good", [(1e-300, True), (0.0, False), (-1e-300, False), ("2e-5", False)])
def test_load_takes_positive_numbers_only(tmp_path, value, good):
    data = sample()
    data["corners"]["tt"]["ops"]["input"]["id_per_um"] = value
    path = dump(data, tmp_path / "devices.json")
    if good:
        devices.load(path)
    else:
        with pytest.raises(DeviceDataError, match="corners.tt.ops.input.id_per_um"):
            devices.load(path)


def test_load_fails_on_a_corner_that_is_not_the_sizing_corner(tmp_path):
    data = sample()
    data["corners"]["ff_1v32_125"]["vdd"] = 1.2
    with pytest.raises(DeviceDataError, match="corners.ff_1v32_125.vdd"):
        devices.load(dump(data, tmp_path / "devices.json"))


@pytest.mark.parametrize("count, good", [(2, True), (1, False), (200.0, False)])
def test_load_takes_two_pairs_or_more(tmp_path, count, good):
    data = sample()
    data["corners"]["tt"]["pairs"] = count
    path = dump(data, tmp_path / "devices.json")
    if good:
        devices.load(path)
    else:
        with pytest.raises(DeviceDataError, match="corners.tt.pairs"):
            devices.load(path)


# PELGROM COEFFICIENT
def test_avt_at_one_point():
    # Pairs of +-3 mV with no L or W part: sigma = 3 mV, avt = 3 mV * sqrt(4 um * 1 um / 2) = 4.243 mV*um
    diode = {"id": 1e-5, "gm": 1e-4, "s_l": 0.0, "s_w": 0.0}
    sigma, geometric, avt = devices.pelgrom([3e-3, -3e-3] * 100, diode, {"dl": 0.002, "dw": 0.004})
    assert (sigma, geometric) == (pytest.approx(3e-3), 0.0)
    assert avt == pytest.approx(4.2426e-3, rel=1e-4)


@pytest.mark.parametrize("scale, good", [(1.01, True), (0.99, False)])
def test_avt_needs_a_spread_above_the_length_part(scale, good):
    # s_l = 1, dl = 2 nm at L = 1 um: sqrt(2) * 0.002 * Id/gm (0.1 V) = 0.2828 mV
    diode = {"id": 1e-5, "gm": 1e-4, "s_l": 1.0, "s_w": 0.0}
    part = math.sqrt(2) * 0.002 * 0.1
    differences = [part * scale, -part * scale] * 100
    if good:
        _, geometric, avt = devices.pelgrom(differences, diode, {"dl": 0.002, "dw": 0.004})
        assert geometric == pytest.approx(part)
        assert avt == pytest.approx(math.sqrt((scale**2 - 1) * part**2 * 2))
    else:
        with pytest.raises(DeviceDataError, match="no larger"):
            devices.pelgrom(differences, diode, {"dl": 0.002, "dw": 0.004})


def test_build_refuses_no_workers(tmp_path):
    with pytest.raises(DeviceDataError, match="jobs"):
        devices.build(tmp_path, jobs=0)


def test_command_line_fails_in_one_line_without_a_kit(root, tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), PYTHONPATH=str(root))
    out = tmp_path / "devices.json"
    done = subprocess.run([sys.executable, "-m", "yamp.sizing.devices", "--out", str(out)],
                          env=environment, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 1
    assert done.stderr.startswith("devices: error: ")
    assert done.stderr.count("\n") == 1
    assert not out.exists()


# BUILT DATA
@pytest.fixture(scope="module")
def built(pdk_root, tmp_path_factory):
    require_tool("ngspice")
    folder = tmp_path_factory.mktemp("devices")
    return folder, devices.build(folder / "runs", jobs=2)


@pytest.fixture(scope="module")
def hand(built):
    """Drain currents of the input op at tt with vgs 5 mV either side, and with L 5 nm either side."""
    folder, _ = built
    corner = devices.SIZING_CORNERS["tt"]
    points = {"vgs_m": (0.595, 0.13), "vgs_p": (0.605, 0.13), "l_m": (0.6, 0.125), "l_p": (0.6, 0.135)}
    lines = ["input op by hand", *spice.model_lines(corner), f".temp {corner.temp:g}"]
    report = ["op"]
    for name, (gate, length) in points.items():
        lines += [f"vg_{name} g_{name} 0 {gate}", f"vd_{name} d_{name} 0 0.6",
                  f"x_{name} d_{name} g_{name} 0 0 sg13_lv_nmos w=2u l={length}u ng=1 m=1"]
        report += [f"let id_{name} = -i(vd_{name})", f"print id_{name}"]
    deck = "\n".join(lines + [".control", "set numdgt=12", *report, ".endc", ".end", ""])
    found = spice.values(spice.run(deck, folder / "hand"))
    return {name: found[f"id_{name}"] for name in points}


def test_input_gm_id_matches_two_dc_points(built, hand):
    _, data = built
    op = data["corners"]["tt"]["ops"]["input"]
    current = (hand["vgs_p"] + hand["vgs_m"]) / 2
    gm_id = (hand["vgs_p"] - hand["vgs_m"]) / 0.010 / current
    assert op["gm_id"] == pytest.approx(gm_id, rel=0.05)
    assert op["id_per_um"] * devices.WIDTH == pytest.approx(current, rel=0.01)


def test_input_s_l_matches_a_wider_length_step(built, hand):
    _, data = built
    op = data["corners"]["tt"]["ops"]["input"]
    current = op["id_per_um"] * devices.WIDTH
    s_l = -0.13 / current * (hand["l_p"] - hand["l_m"]) / 0.010
    assert op["s_l"] == pytest.approx(s_l, rel=0.1)


@pytest.mark.parametrize("flavour", devices.FLAVOURS)
@pytest.mark.parametrize("name", devices.SIZING_CORNERS)
def test_avt_is_near_the_kit_term(built, name, flavour):
    _, data = built
    corner = data["corners"][name]
    assert corner["pairs"] == 200
    assert corner["avt"][flavour] == pytest.approx(KIT_AVT[flavour], rel=0.3)
    assert corner["pair_sigma_lw"][flavour] < corner["pair_sigma"][flavour] / 2


@pytest.mark.parametrize("figure", ["s_l", "s_w"])
@pytest.mark.parametrize("name", devices.SIZING_CORNERS)
def test_sensitivities_are_below_3(built, name, figure):
    # The kit's lv threshold falls as L grows from 0.13 um (reverse short-channel effect),
    # so s_l is negative near threshold; only its square enters the offset relation.
    _, data = built
    outside = {op: figures[figure] for op, figures in data["corners"][name]["ops"].items()
               if not abs(figures[figure]) < 3 or figure == "s_w" and figures[figure] <= 0}
    assert not outside, f"{figure} at {name} too large or of the wrong sign: {outside}"


def test_input_gm_id_is_higher_when_slow_and_cold(built):
    _, data = built
    corners = data["corners"]
    assert corners["ss_1v08_m40"]["ops"]["input"]["gm_id"] > corners["ff_1v32_125"]["ops"]["input"]["gm_id"]


def test_pair_run_repeats_exactly(built):
    folder, data = built
    ops = data["corners"]["tt"]["ops"]
    again = devices.measure_pairs("tt", "lv_nmos", devices.pair_current(ops, "lv_nmos"), folder / "again")
    sigma = math.sqrt(sum(value * value for value in again) / len(again))
    assert sigma == data["corners"]["tt"]["pair_sigma"]["lv_nmos"]
