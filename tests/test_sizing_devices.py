import json
import math
import os
import re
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
    # Current falls and gm/Id rises with L, so each length's figures differ.
    ladder = {flavour: {f"{length:.2f}": dict(op, id_per_um=2e-5 * 0.13 / length, gm_id=10.0 + length)
                        for length in devices.LADDER} for flavour in devices.FLAVOURS}
    corners = {}
    for name, corner in devices.SIZING_CORNERS.items():
        corners[name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                         "ops": {op_name: dict(op) for op_name in devices.OPS},
                         "ladder": json.loads(json.dumps(ladder)),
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


# LADDER IN THE FILE
@pytest.mark.parametrize("path", [
    ("tt", "ladder"),
    ("ss_1v08_m40", "ladder", "lv_pmos"),
    ("ff_1v32_125", "ladder", "lv_nmos", "0.40"),
    ("tt", "ladder", "lv_nmos", "1.00"),
    ("tt", "ladder", "lv_pmos", "0.13", "s_l"),
    ("ff_1v32_125", "ladder", "lv_nmos", "0.60", "cdd_per_um"),
])
def test_load_fails_on_a_missing_ladder_entry(tmp_path, path):
    data = sample()
    table = data["corners"]
    for part in path[:-1]:
        table = table[part]
    del table[path[-1]]
    with pytest.raises(DeviceDataError, match=f"{re.escape(path[-1])} is missing"):
        devices.load(dump(data, tmp_path / "devices.json"))


@pytest.mark.parametrize("value, words", [
    (math.nan, "ladder.lv_pmos.0.26.gm_id is not finite"),
    ("10.26", "ladder.lv_pmos.0.26.gm_id is not a number"),
    (None, "ladder.lv_pmos.0.26.gm_id is not a number"),
    (0.0, "ladder.lv_pmos.0.26.gm_id must be positive"),
])
def test_load_fails_on_a_garbled_ladder_figure(tmp_path, value, words):
    data = sample()
    data["corners"]["tt"]["ladder"]["lv_pmos"]["0.26"]["gm_id"] = value
    with pytest.raises(DeviceDataError, match=re.escape(f"corners.tt.{words}")):
        devices.load(dump(data, tmp_path / "devices.json"))


def test_ladder_s_l_may_be_negative(tmp_path):
    data = sample()
    data["corners"]["tt"]["ladder"]["lv_nmos"]["0.18"]["s_l"] = -2.5
    devices.load(dump(data, tmp_path / "devices.json"))


@pytest.mark.parametrize("edit, words", [
    (lambda ladder: ladder["lv_nmos"].update({"0.50": ladder["lv_nmos"]["0.40"]}), "'0.50', which is not a length"),
    (lambda ladder: ladder["lv_nmos"].update({"0.4": ladder["lv_nmos"].pop("0.40")}), "'0.4', which is not a length"),
    (lambda ladder: ladder.update(lv_pmos=[1, 2]), "ladder.lv_pmos is not a table"),
    (lambda ladder: ladder["lv_nmos"].update({"0.13": 2e-5}), "ladder.lv_nmos.0.13 is not a table"),
])
def test_load_fails_on_a_garbled_ladder(tmp_path, edit, words):
    data = sample()
    edit(data["corners"]["ss_1v08_m40"]["ladder"])
    with pytest.raises(DeviceDataError, match=re.escape(words)):
        devices.load(dump(data, tmp_path / "devices.json"))


# LADDER ACCESS
@pytest.mark.parametrize("length", devices.LADDER)
def test_at_length_gives_that_length(length):
    corner = sample()["corners"]["tt"]
    assert devices.at_length(corner, "lv_nmos", length)["gm_id"] == pytest.approx(10.0 + length)


def test_at_length_takes_a_computed_length():
    corner = sample()["corners"]["tt"]
    assert devices.at_length(corner, "lv_pmos", 0.1 + 0.3)["gm_id"] == pytest.approx(10.40)


@pytest.mark.parametrize("length", [0.125, 0.131, 0.1300011, 0.5, 1.5, 0.0, -0.13])
def test_at_length_refuses_a_length_off_the_ladder(length):
    corner = sample()["corners"]["tt"]
    with pytest.raises(DeviceDataError, match=f"L = {length:g} um is not on the ladder"):
        devices.at_length(corner, "lv_nmos", length)


@pytest.mark.parametrize("length", [math.nan, "0.13", True, None])
def test_at_length_refuses_what_is_not_a_length(length):
    with pytest.raises(DeviceDataError, match="a gate length is a number of um"):
        devices.at_length(sample()["corners"]["tt"], "lv_nmos", length)


# The sample's gm_id is 10 + L at every rung, so a straight line between rungs gives 10 + L too.
@pytest.mark.parametrize("length", [0.2, 0.155, 0.5, 0.99, 0.13, 1.0])
def test_between_lengths_is_linear_between_rungs(length):
    corner = sample()["corners"]["tt"]
    assert devices.between_lengths(corner, "lv_nmos", length)["gm_id"] == pytest.approx(10.0 + length)


def test_between_lengths_weights_the_nearer_rung():
    corner = sample()["corners"]["tt"]
    corner["ladder"]["lv_nmos"]["0.26"]["gm_id"] = 20.0
    found = devices.between_lengths(corner, "lv_nmos", 0.24)["gm_id"]
    assert found == pytest.approx(10.18 + (20.0 - 10.18) * 0.75)
    found = devices.between_lengths(corner, "lv_nmos", 0.28)["gm_id"]
    assert found == pytest.approx(20.0 + (10.40 - 20.0) * (0.02 / 0.14))


@pytest.mark.parametrize("length", [0.1299, 1.0001, 0.0, -0.2])
def test_between_lengths_refuses_a_length_off_the_ladders_span(length):
    with pytest.raises(DeviceDataError, match="outside the ladder"):
        devices.between_lengths(sample()["corners"]["tt"], "lv_nmos", length)


@pytest.mark.parametrize("length", [math.nan, "0.2", True, None])
def test_between_lengths_refuses_what_is_not_a_length(length):
    with pytest.raises(DeviceDataError, match="a gate length is a number of um"):
        devices.between_lengths(sample()["corners"]["tt"], "lv_nmos", length)


def test_at_length_refuses_another_flavour():
    with pytest.raises(DeviceDataError, match="not 'hv_nmos'"):
        devices.at_length(sample()["corners"]["tt"], "hv_nmos", 0.13)


def test_at_length_refuses_a_corner_without_a_ladder():
    corner = sample()["corners"]["tt"]
    del corner["ladder"]
    with pytest.raises(DeviceDataError, match="ladder is missing"):
        devices.at_length(corner, "lv_nmos", 0.13)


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
    points = {"vgs_m": ("sg13_lv_nmos", 0.595, 0.13), "vgs_p": ("sg13_lv_nmos", 0.605, 0.13),
              "l_m": ("sg13_lv_nmos", 0.6, 0.125), "l_p": ("sg13_lv_nmos", 0.6, 0.135)}
    return drain_currents("input op by hand", corner, points, folder / "hand")


def drain_currents(title, corner, points, folder):
    """{name: |drain current|} of 2 um single-finger devices, {name: (model, vgs or |vgs| from its rail, L in um)}, drain at 0.6 V."""
    lines = [title, *spice.model_lines(corner), f".temp {corner.temp:g}", "vsup vdd 0 1.2"]
    report = ["op"]
    for name, (model, gate, length) in points.items():
        rail = "vdd" if "pmos" in model else "0"
        lines += [f"vg_{name} g_{name} 0 {gate}", f"vd_{name} d_{name} 0 0.6",
                  f"x_{name} d_{name} g_{name} {rail} {rail} {model} w=2u l={length}u ng=1 m=1"]
        report += [f"let id_{name} = abs(i(vd_{name}))", f"print id_{name}"]
    deck = "\n".join(lines + [".control", "set numdgt=12", *report, ".endc", ".end", ""])
    found = spice.values(spice.run(deck, folder))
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


# BUILT LADDER
@pytest.mark.parametrize("name", devices.SIZING_CORNERS)
def test_shortest_rung_repeats_the_input_op(built, name):
    # Same device and bias as the input op, in the ladder's own deck.
    _, data = built
    corner = data["corners"][name]
    rung = devices.at_length(corner, "lv_nmos", 0.13)
    for figure, value in corner["ops"]["input"].items():
        assert rung[figure] == pytest.approx(value, rel=1e-4), figure


@pytest.fixture(scope="module")
def ladder_hand(built):
    """At tt: lv PMOS at 0.40 um with |vgs| 5 mV either side, and lv NMOS at 1.00 um with L 10 nm either side."""
    folder, _ = built
    corner = devices.SIZING_CORNERS["tt"]
    points = {"p_vgs_m": ("sg13_lv_pmos", 1.2 - 0.595, 0.40), "p_vgs_p": ("sg13_lv_pmos", 1.2 - 0.605, 0.40),
              "n_l_m": ("sg13_lv_nmos", 0.6, 0.99), "n_l_p": ("sg13_lv_nmos", 0.6, 1.01)}
    return drain_currents("ladder by hand", corner, points, folder / "ladder_hand")


def test_ladder_pmos_gm_id_matches_two_dc_points(built, ladder_hand):
    _, data = built
    rung = devices.at_length(data["corners"]["tt"], "lv_pmos", 0.40)
    current = (ladder_hand["p_vgs_p"] + ladder_hand["p_vgs_m"]) / 2
    gm_id = (ladder_hand["p_vgs_p"] - ladder_hand["p_vgs_m"]) / 0.010 / current
    assert rung["gm_id"] == pytest.approx(gm_id, rel=0.05)
    assert rung["id_per_um"] * devices.WIDTH == pytest.approx(current, rel=0.01)


def test_ladder_nmos_s_l_matches_a_wider_length_step(built, ladder_hand):
    _, data = built
    rung = devices.at_length(data["corners"]["tt"], "lv_nmos", 1.00)
    current = rung["id_per_um"] * devices.WIDTH
    s_l = -1.00 / current * (ladder_hand["n_l_p"] - ladder_hand["n_l_m"]) / 0.020
    assert rung["s_l"] == pytest.approx(s_l, rel=0.1)


@pytest.mark.parametrize("name", devices.SIZING_CORNERS)
def test_nmos_current_rises_with_length_only_near_the_shortest(built, name):
    # The kit's reverse short-channel effect: s_l < 0 at 0.13 um, and at 1 um the usual sign.
    _, data = built
    corner = data["corners"][name]
    assert devices.at_length(corner, "lv_nmos", 0.13)["s_l"] < 0
    assert devices.at_length(corner, "lv_nmos", 1.00)["s_l"] > 0
    assert all(abs(devices.at_length(corner, flavour, length)["s_l"]) < 3
               for flavour in devices.FLAVOURS for length in devices.LADDER)
