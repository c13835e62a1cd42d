import copy
import json
import math

import pytest

from yamp.sizing import strongarm
from yamp.sizing.strongarm import SizingError

TT_OPS = {
    "input": {"id_per_um": 40e-6, "gm_id": 9.0, "gds_per_um": 4e-6, "cgg_per_um": 1.5e-15, "cdd_per_um": 0.6e-15,
              "vth": 0.38, "s_l": 1.4, "s_w": 1.0},
    "latch_n": {"id_per_um": 80e-6, "gm_id": 6.0, "gds_per_um": 8e-6, "cgg_per_um": 1.6e-15, "cdd_per_um": 0.6e-15,
                "vth": 0.38, "s_l": 1.3, "s_w": 1.0},
    "latch_p": {"id_per_um": 25e-6, "gm_id": 6.5, "gds_per_um": 3e-6, "cgg_per_um": 1.6e-15, "cdd_per_um": 0.7e-15,
                "vth": 0.33, "s_l": 1.2, "s_w": 1.0},
    "tail": {"id_per_um": 250e-6, "gm_id": 1.0, "gds_per_um": 2e-3, "cgg_per_um": 2e-15, "cdd_per_um": 0.8e-15,
             "vth": 0.38, "s_l": 1.0, "s_w": 1.0},
    "reset_p": {"id_per_um": 90e-6, "gm_id": 1.0, "gds_per_um": 8e-4, "cgg_per_um": 2e-15, "cdd_per_um": 0.8e-15,
                "vth": 0.33, "s_l": 1.0, "s_w": 1.0},
}
# The input op along the ladder at tt; 0.13 um is TT_OPS's input op.
LADDER_FIGURES = {0.13: (40e-6, 9.0, 1.4), 0.18: (30e-6, 10.0, 1.2), 0.26: (21e-6, 11.0, 1.0),
                  0.40: (14e-6, 12.0, 0.8), 0.60: (9e-6, 13.0, 0.6), 1.00: (5.5e-6, 14.0, 0.4)}  # id_per_um, gm_id, s_l
MISMATCH = {
    "lv_nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 0.004, "dl": 0.002},
    "lv_pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 0.004, "dl": 0.002},
}


def ladder(gm_scale=1.0):
    lengths = {}
    for length, (id_per_um, gm_id, s_l) in LADDER_FIGURES.items():
        lengths[f"{length:.2f}"] = dict(TT_OPS["input"], id_per_um=id_per_um, gm_id=gm_id * gm_scale, s_l=s_l)
    return {"lv_nmos": lengths, "lv_pmos": copy.deepcopy(lengths)}


def corner(vdd, temp, gm_scale=1.0, avt_scale=1.0):
    ops = copy.deepcopy(TT_OPS)
    for op in ops.values():
        op["gm_id"] *= gm_scale
    return {"process": "tt", "vdd": vdd, "temp": temp, "ops": ops, "ladder": ladder(gm_scale),
            "avt": {"lv_nmos": 0.0039 * avt_scale, "lv_pmos": 0.0022 * avt_scale},
            "pair_sigma": {"lv_nmos": 0.002, "lv_pmos": 0.0011}, "pairs": 200}


def data(corners):
    return {"generator": "yamp.sizing.devices", "corners": corners, "mismatch": copy.deepcopy(MISMATCH)}


# HAND CALCULATIONS
def test_noise_density_follows_the_thesis_relation_at_one_point():
    # 4 k T gamma (1/gm1 + gm2/gm1^2) at 300.15 K, gm1 = 1 mS, gm2 = 0.5 mS, gamma = 1:
    # 4 * 1.380649e-23 * 300.15 * (1000 + 500) = 2.4864e-17 V^2/Hz
    assert strongarm.noise_density(27, 1e-3, 0.5e-3) == pytest.approx(2.4864e-17, rel=1e-3)


def test_noise_falls_with_the_input_gm_and_rises_with_the_load_gm():
    base = strongarm.noise_rms(27, 1e-3, 0.5e-3, 10e-12)
    assert strongarm.noise_rms(27, 2e-3, 0.5e-3, 10e-12) < base
    assert strongarm.noise_rms(27, 1e-3, 1e-3, 10e-12) > base


def test_rms_noise_of_one_integration_at_one_point():
    # sqrt(2 * S / (2 T)) with S = 2.4864e-17 V^2/Hz and T = 10 ps: sqrt(2.4864e-6) = 1.577 mV
    assert strongarm.noise_rms(27, 1e-3, 0.5e-3, 10e-12) == pytest.approx(1.577e-3, rel=1e-3)


def test_pair_variance_at_one_point():
    # Four units of 2.5 um fingers: W = 20 um, 8 instances, L = 0.13 um.
    # area: 3.9e-3^2 / 2.6 = 5.85e-6 V^2
    # L: (1.4 * 0.002 / 0.13)^2 / (8 * 81) = 7.16e-7; W: (1.0 * 0.004 / 2.5)^2 / (8 * 81) = 3.95e-9
    # pair: 2 * (5.85e-6 + 7.16e-7 + 3.95e-9) = 1.3140e-5 V^2, 3.625 mV
    variance = strongarm.pair_variance(0.0039, MISMATCH["lv_nmos"], TT_OPS["input"], 2.5, 4)
    assert math.sqrt(variance) == pytest.approx(3.625e-3, rel=2e-3)


# GATE LENGTH
NO_SHIFTS = {"delvto": 0.0039, "factuo": 0.005, "dw": 0.0, "dl": 0.0}


def test_area_term_falls_as_one_over_the_area():
    # 3.9e-3^2 / (20 um * 0.26 um) = 2.925e-6 V^2 a device, 2.419 mV a pair
    op = ladder()["lv_nmos"]["0.26"]
    variance = strongarm.pair_variance(0.0039, NO_SHIFTS, op, 2.5, 4, 0.26)
    assert math.sqrt(variance) == pytest.approx(2.419e-3, rel=1e-3)
    assert strongarm.pair_variance(0.0039, NO_SHIFTS, op, 2.5, 4, 0.13) == pytest.approx(2 * variance)
    assert strongarm.pair_variance(0.0039, NO_SHIFTS, op, 2.5, 8, 0.26) == pytest.approx(variance / 2)
    assert strongarm.pair_variance(0.0039, NO_SHIFTS, op, 5.0, 4, 0.26) == pytest.approx(variance / 2)


def test_per_instance_length_term_at_one_point():
    # L = 0.40 um, s_l = 0.8, gm/Id = 12, 8 instances: (0.8 * 0.002 / 0.40)^2 / (8 * 144) = 1.389e-8,
    # a pair 2.778e-8 V^2, 0.1667 mV
    terms = {"delvto": 0.0039, "factuo": 0.005, "dw": 0.0, "dl": 0.002}
    variance = strongarm.pair_variance(0.0, terms, ladder()["lv_nmos"]["0.40"], 2.5, 4, 0.40)
    assert math.sqrt(variance) == pytest.approx(0.1667e-3, rel=1e-3)


def test_per_instance_length_term_falls_along_the_ladder():
    terms = {"delvto": 0.0039, "factuo": 0.005, "dw": 0.0, "dl": 0.002}
    figures = ladder()["lv_nmos"]
    variances = [strongarm.pair_variance(0.0, terms, figures[f"{length:.2f}"], 2.5, 4, length)
                 for length in LADDER_FIGURES]
    assert all(longer < shorter for shorter, longer in zip(variances, variances[1:]))


def test_default_length_is_the_shortest_rung():
    fingers = {"M1": 2.5, "M3": 1.0, "M5": 1.0, "M7": 1.0}
    default = strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers)
    given = strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers, lengths={"input": 0.13})
    assert default == given
    assert default.preamp_mv == pytest.approx(1e3 * math.sqrt(
        strongarm.pair_variance(0.0039, MISMATCH["lv_nmos"], TT_OPS["input"], 2.5, 4)))


def test_longer_input_reads_its_rung():
    fingers = {"M1": 2.5, "M3": 1.0, "M5": 1.0, "M7": 1.0}
    prediction = strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers, lengths={"input": 0.40})
    op = ladder()["lv_nmos"]["0.40"]
    preamp = strongarm.pair_variance(0.0039, MISMATCH["lv_nmos"], op, 2.5, 4, 0.40)
    assert prediction.preamp_mv == pytest.approx(1e3 * math.sqrt(preamp))
    shorter = strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers)
    assert prediction.preamp_mv < shorter.preamp_mv
    assert prediction.gain > shorter.gain


@pytest.mark.parametrize("length", [0.2, 0.125, 0.45])
def test_input_length_off_the_ladder_is_refused(length):
    fingers = {"M1": 2.5, "M3": 1.0, "M5": 1.0, "M7": 1.0}
    with pytest.raises(SizingError, match=f"input pair: L = {length:g} um is not on the ladder"):
        strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers, lengths={"input": length})


def test_other_groups_keep_the_shortest_length():
    fingers = {"M1": 2.5, "M3": 1.0, "M5": 1.0, "M7": 1.0}
    with pytest.raises(SizingError, match="latch_p must stay at 0.13 um"):
        strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers, lengths={"latch_p": 0.26})
    with pytest.raises(SizingError, match="'inputs' is not a device group"):
        strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers, lengths={"inputs": 0.26})
    with pytest.raises(SizingError, match="input length must be a number of um, not '0.26'"):
        strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers, lengths={"input": "0.26"})
    assert strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers, lengths={"tail": 0.1 + 0.03})


def test_data_without_a_ladder_is_refused():
    fingers = {"M1": 2.5, "M3": 1.0, "M5": 1.0, "M7": 1.0}
    values = corner(1.2, 27)
    del values["ladder"]
    with pytest.raises(SizingError, match="ladder is missing"):
        strongarm.predict("tt", values, MISMATCH, fingers)


def test_sizes_file_gives_each_group_its_length():
    finger_w, predictions = strongarm.size(data({"tt": corner(1.2, 27)}))
    import tomllib
    parsed = tomllib.loads(strongarm.render(finger_w, predictions, "devices.json", lengths={"input": 0.4}))
    assert [parsed["device"][name]["l"] for name in ("M1", "M2", "M0", "M3", "M6", "M10")] == \
        [0.4, 0.4, 0.13, 0.13, 0.13, 0.13]


def test_latch_term_is_divided_by_the_square_of_the_gain():
    fingers = {"M1": 2.5, "M3": 1.0, "M5": 1.0, "M7": 1.0}
    prediction = strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers)
    expected = math.hypot(prediction.preamp_mv, prediction.latch_mv / prediction.gain)
    assert prediction.offset_mv == pytest.approx(expected, rel=1e-9)
    assert prediction.gain == pytest.approx(9.0 * (0.38 + 0.33))


# CHOICE OF SIZES
def test_sizes_meet_the_target_and_a_step_less_input_does_not():
    finger_w, predictions = strongarm.size(data({"tt": corner(1.2, 27)}))
    assert max(p.offset_mv for p in predictions) <= strongarm.OFFSET_TARGET_MV
    smaller = strongarm.INPUT_FINGERS[strongarm.INPUT_FINGERS.index(finger_w["M1"]) - 1]
    fingers = {"M1": smaller, "M3": finger_w["M3"], "M5": finger_w["M5"], "M7": finger_w["M7"]}
    assert strongarm.predict("tt", corner(1.2, 27), MISMATCH, fingers).offset_mv > strongarm.OFFSET_TARGET_MV


def test_the_worse_corner_sets_the_sizes_in_either_order():
    good, bad = corner(1.2, 27), corner(1.32, 125, avt_scale=1.1)
    first, _ = strongarm.size(data({"tt": good, "ff_1v32_125": bad}))
    second, _ = strongarm.size(data({"ff_1v32_125": bad, "tt": good}))
    easy, _ = strongarm.size(data({"tt": good}))
    assert first == second
    assert first["M1"] > easy["M1"]


def test_pair_devices_are_drawn_alike():
    finger_w, _ = strongarm.size(data({"tt": corner(1.2, 27)}))
    assert finger_w["M1"] == finger_w["M2"] and finger_w["M3"] == finger_w["M4"]
    assert finger_w["M5"] == finger_w["M6"] and finger_w["M7"] == finger_w["M8"]
    assert finger_w["M9"] == finger_w["M10"]


def test_input_fingers_stay_on_the_grid_at_eighty_percent():
    for finger in strongarm.INPUT_FINGERS:
        assert abs(finger * 80 - round(finger * 80)) < 1e-9


def test_unreachable_target_fails():
    with pytest.raises(SizingError, match="no sizes"):
        strongarm.size(data({"tt": corner(1.2, 27, avt_scale=4.0)}))


def test_data_without_the_typical_corner_fails():
    with pytest.raises(SizingError, match="no tt corner"):
        strongarm.size(data({"ff_1v32_125": corner(1.32, 125)}))


def test_tail_just_meets_twice_the_pair_current():
    corners = {"tt": corner(1.2, 27)}
    tail = strongarm.tail_finger(corners, 2.5)
    pair = 2 * 40e-6 * strongarm.width(2.5, 4)
    assert 250e-6 * strongarm.width(tail, 2) >= pair
    assert 250e-6 * strongarm.width(round(tail - 0.1, 1), 2) < pair


# FILES
def test_sizes_file_names_its_generator_and_reads_back(tmp_path):
    finger_w, predictions = strongarm.size(data({"tt": corner(1.2, 27)}))
    text = strongarm.render(finger_w, predictions, "build/sizing/devices.json")
    assert text.startswith("# Generated by yamp.sizing.strongarm")
    import tomllib
    parsed = tomllib.loads(text)
    assert parsed["device"]["M1"]["finger_w"] == finger_w["M1"]
    assert parsed["prediction"]["tt"]["offset_sigma_mv"] == pytest.approx(predictions[0].offset_mv, abs=0.005)


def test_missing_device_data_fails(tmp_path, capsys):
    assert strongarm.main(["--data", str(tmp_path / "absent.json"), "--out", str(tmp_path / "sizes.toml")]) == 1
    assert "sizing: error" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()


def test_garbled_device_data_fails(tmp_path, capsys):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data({"tt": corner(1.2, 27)}))[:-40])
    assert strongarm.main(["--data", str(path), "--out", str(tmp_path / "sizes.toml")]) == 1
    assert "sizing: error" in capsys.readouterr().err


# STUDY POINT
POINT = """[point]
name = "trial"
[group.tail]
finger_w = 2.0
units = 2
[group.input]
finger_w = 3.0
units = 6
[group.latch_n]
finger_w = 1.5
units = 4
[group.latch_p]
finger_w = 0.8
units = 2
[group.reset_pq]
finger_w = 0.5
units = 1
[group.reset_out]
finger_w = 1.0
units = 1
"""


def test_point_sets_fingers_and_units(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(POINT)
    name, finger_w, units = strongarm.load_point(path)
    assert name == "trial"
    assert (finger_w["M2"], units["M2"], finger_w["M4"], units["M4"]) == (3.0, 6, 1.5, 4)
    assert (finger_w["M8"], finger_w["M10"], units["M10"]) == (0.5, 1.0, 1)

    predictions = strongarm.size_point(data({"tt": corner(1.2, 27)}), finger_w, units, name)
    import tomllib
    parsed = tomllib.loads(strongarm.render(finger_w, predictions, "build/sizing/devices.json", units))
    assert parsed["device"]["M1"]["units"] == 6 and parsed["device"]["M0"]["units"] == 2

    # Six units of 3 um carry 24 instances against 8 in the least-width search's four units.
    wide = strongarm.predict("tt", corner(1.2, 27), MISMATCH, finger_w, units)
    narrow = strongarm.predict("tt", corner(1.2, 27), MISMATCH, finger_w, strongarm.UNITS)
    assert wide.preamp_mv < narrow.preamp_mv


def test_point_over_the_offset_target_is_refused(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(POINT.replace("finger_w = 3.0\nunits = 6", "finger_w = 1.0\nunits = 2"))
    name, finger_w, units = strongarm.load_point(path)
    with pytest.raises(SizingError, match="point trial predicts .* at tt, over the 3.5 mV target"):
        strongarm.size_point(data({"tt": corner(1.2, 27)}), finger_w, units, name)


@pytest.mark.parametrize("edit, message", [
    (("[group.reset_out]\nfinger_w = 1.0\nunits = 1\n", ""), "exactly the groups"),
    (("finger_w = 1.5", "finger_w = 1.505"), "off the kit's 10 nm grid"),
    (("finger_w = 1.5", "finger_w = 0.1"), "0.15 to 10 um"),
    (("units = 4", "units = 4.0"), "whole number"),
    (("units = 4", "units = true"), "whole number"),
    (("[point]", "[point"), "can't read the point"),
])
def test_bad_point_is_refused(tmp_path, edit, message):
    path = tmp_path / "point.toml"
    path.write_text(POINT.replace(*edit, 1))
    with pytest.raises(SizingError, match=message):
        strongarm.load_point(path)


def test_missing_point_file_fails(tmp_path, capsys, root):
    path = root / "build" / "sizing" / "devices.json"
    out = tmp_path / "sizes.toml"
    assert strongarm.main(["--data", str(path), "--out", str(out), "--point", str(tmp_path / "absent.toml")]) == 1
    assert "can't read the point" in capsys.readouterr().err
    assert not out.exists()
