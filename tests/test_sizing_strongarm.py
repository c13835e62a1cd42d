import copy
import json
import math
import tomllib

import pytest

from designs.strongarm.sizing import strongarm
from designs.strongarm.sizing.strongarm import SizingError
from yamp import circuit
from yamp.sizing import devices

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
# The ladder at tt, (id_per_um, gm_id, s_l, vth) a length. Its 0.13 um rungs are TT_OPS's input op for the
# NMOS and latch_p op for the PMOS.
LADDER_FIGURES = {0.13: (40e-6, 9.0, 1.4, 0.38), 0.18: (30e-6, 10.0, 1.2, 0.36), 0.26: (21e-6, 11.0, 1.0, 0.33),
                  0.40: (14e-6, 12.0, 0.8, 0.30), 0.60: (9e-6, 13.0, 0.6, 0.28), 1.00: (5.5e-6, 14.0, 0.4, 0.26)}
PMOS_LADDER_FIGURES = {0.13: (25e-6, 6.5, 1.2, 0.33), 0.18: (20e-6, 7.0, 1.1, 0.32), 0.26: (15e-6, 7.5, 1.0, 0.31),
                       0.40: (11e-6, 8.0, 0.9, 0.30), 0.60: (8e-6, 8.5, 0.8, 0.29), 1.00: (5e-6, 9.0, 0.7, 0.28)}
MISMATCH = {
    "lv_nmos": {"delvto": 0.0039, "factuo": 0.005, "dw": 0.004, "dl": 0.002},
    "lv_pmos": {"delvto": 0.0022, "factuo": 0.0033, "dw": 0.004, "dl": 0.002},
}


def ladder(gm_scale=1.0):
    found = {}
    for flavour, op, figures in (("lv_nmos", "input", LADDER_FIGURES), ("lv_pmos", "latch_p", PMOS_LADDER_FIGURES)):
        found[flavour] = {f"{length:.2f}": dict(TT_OPS[op], id_per_um=id_per_um, gm_id=gm_id * gm_scale, s_l=s_l,
                                                vth=vth)
                          for length, (id_per_um, gm_id, s_l, vth) in figures.items()}
    return found


def corner(vdd, temp, gm_scale=1.0, avt_scale=1.0):
    ops = copy.deepcopy(TT_OPS)
    for op in ops.values():
        op["gm_id"] *= gm_scale
    return {"process": "tt", "vdd": vdd, "temp": temp, "ops": ops, "ladder": ladder(gm_scale),
            "avt": {"lv_nmos": 0.0039 * avt_scale, "lv_pmos": 0.0022 * avt_scale},
            "pair_sigma": {"lv_nmos": 0.002, "lv_pmos": 0.0011}, "pairs": 200}


def data(corners):
    return {"generator": "yamp.sizing.devices", "corners": corners, "mismatch": copy.deepcopy(MISMATCH)}


# A point of every group: (finger_w, units, l)
TRIAL = {"tail": (2.0, 2, 0.13), "input": (3.0, 6, 0.26), "latch_n": (1.5, 4, 0.26), "latch_p": (0.8, 2, 0.13),
         "reset_pq": (0.5, 1, 0.13), "reset_out": (1.0, 1, 0.13), "clkb_n": (0.25, 2, 0.13),
         "clkb_p": (0.5, 2, 0.13), "ptail": (1.0, 2, 0.5), "pinput": (0.8, 4, 0.13), "preset": (0.5, 1, 0.13),
         "assist": (1.0, 1, 0.13)}
FINGERS = {"M1": 2.5, "M3": 1.0, "M5": 1.0, "M7": 1.0}


MEASURED = {"measured_sigma_mv": "2.93", "samples": "24", "corner": '"ff_1v32_125"'}


def point_text(groups=TRIAL, edits=None, offset=None):
    """A point file; edits maps (group, key) to the raw TOML value that replaces it, or None to drop the key.

    offset maps the keys of an [offset] table to raw TOML values.
    """
    edits = edits or {}
    lines = ["[point]", 'name = "trial"']
    for group, (finger, units, length) in groups.items():
        lines.append(f"[group.{group}]")
        for key, value in (("finger_w", finger), ("units", units), ("l", length)):
            value = edits.get((group, key), value)
            if value is not None:
                lines.append(f"{key} = {value}")
        lines += [f"{key} = {value}" for (edited, key), value in edits.items()
                  if edited == group and key not in ("finger_w", "units", "l")]
    if offset is not None:
        lines += ["[offset]", *(f"{key} = {value}" for key, value in offset.items())]
    return "\n".join(lines) + "\n"


def sizes(groups=TRIAL):
    finger_w, units = strongarm.expand({group: size[:2] for group, size in groups.items()})
    return finger_w, units, {group: size[2] for group, size in groups.items()}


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
    default = strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS)
    given = strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS, lengths={"input": 0.13})
    assert default == given
    assert default.preamp_mv == pytest.approx(1e3 * math.sqrt(
        strongarm.pair_variance(0.0039, MISMATCH["lv_nmos"], TT_OPS["input"], 2.5, 4)))


def test_longer_input_reads_its_rung():
    prediction = strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS, lengths={"input": 0.40})
    op = ladder()["lv_nmos"]["0.40"]
    preamp = strongarm.pair_variance(0.0039, MISMATCH["lv_nmos"], op, 2.5, 4, 0.40)
    assert prediction.preamp_mv == pytest.approx(1e3 * math.sqrt(preamp))
    shorter = strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS)
    assert prediction.preamp_mv < shorter.preamp_mv
    assert prediction.gain > shorter.gain


def test_latch_pairs_read_their_own_rungs():
    # Latch NMOS at 0.26 um and latch PMOS at 0.40 um, each of two units of 1 um fingers.
    prediction = strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS,
                                   lengths={"latch_n": 0.26, "latch_p": 0.40})
    figures = ladder()
    latch = (strongarm.pair_variance(0.0039, MISMATCH["lv_nmos"], figures["lv_nmos"]["0.26"], 1.0, 2, 0.26)
             + strongarm.pair_variance(0.0022, MISMATCH["lv_pmos"], figures["lv_pmos"]["0.40"], 1.0, 2, 0.40))
    assert prediction.latch_mv == pytest.approx(1e3 * math.sqrt(latch))
    # gm/Id of the input at 0.13 um times the latch thresholds at 0.26 and 0.40 um
    assert prediction.gain == pytest.approx(9.0 * (0.33 + 0.30))
    shorter = strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS)
    assert prediction.preamp_mv == shorter.preamp_mv
    assert prediction.gain < shorter.gain


def test_latch_ops_come_from_the_ladder_at_the_input_bias():
    values = corner(1.2, 27)
    values["ops"]["latch_n"]["vth"] = 0.9
    values["ops"]["latch_p"]["vth"] = 0.9
    prediction = strongarm.predict("tt", values, MISMATCH, FINGERS)
    assert prediction.gain == pytest.approx(9.0 * (0.38 + 0.33))


@pytest.mark.parametrize("group", ["input", "latch_n", "latch_p"])
@pytest.mark.parametrize("length", [0.2, 0.45])
def test_pair_length_off_the_ladder_is_refused(group, length):
    with pytest.raises(SizingError, match=f"{group} pair: L = {length:g} um is not on the ladder"):
        strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS, lengths={group: length})


def test_groups_outside_the_relation_take_any_length_on_the_grid():
    default = strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS)
    lengths = {"tail": 1.0, "reset_out": 0.37, "ptail": 10.0, "pinput": 0.5, "assist": 0.13}
    assert strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS, lengths=lengths) == default
    assert strongarm.group_lengths(lengths)["ptail"] == 10.0
    assert strongarm.group_lengths({"tail": 0.1 + 0.03})["tail"] == 0.13


@pytest.mark.parametrize(("lengths", "message"), [
    ({"tail": 0.12}, "tail l must be a gate length of 0.13 to 10 um, not 0.12"),
    ({"ptail": 10.01}, "ptail l must be a gate length of 0.13 to 10 um, not 10.01"),
    ({"assist": 0.135}, "assist l 0.135 um is off the kit's 10 nm grid"),
    ({"input": "0.26"}, "input l must be a gate length of 0.13 to 10 um, not '0.26'"),
    ({"input": True}, "input l must be a gate length"),
    ({"inputs": 0.26}, "'inputs' is not a device group"),
])
def test_bad_length_is_refused(lengths, message):
    with pytest.raises(SizingError, match=message):
        strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS, lengths=lengths)


def test_data_without_a_ladder_is_refused():
    values = corner(1.2, 27)
    del values["ladder"]
    with pytest.raises(SizingError, match="ladder is missing"):
        strongarm.predict("tt", values, MISMATCH, FINGERS)


def test_sizes_file_gives_each_group_its_length():
    finger_w, units, lengths = sizes()
    predictions = strongarm.size_point(data({"tt": corner(1.2, 27)}), finger_w, units, "trial", lengths)
    parsed = tomllib.loads(strongarm.render(finger_w, predictions, "devices.json", units, lengths))
    assert [parsed["device"][name]["l"] for name in ("M1", "M2", "M0", "M3", "M6", "MP0", "MA2")] == \
        [0.26, 0.26, 0.13, 0.26, 0.13, 0.5, 0.13]


def test_latch_term_is_divided_by_the_square_of_the_gain():
    prediction = strongarm.predict("tt", corner(1.2, 27), MISMATCH, FINGERS)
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
    assert sorted(finger_w) == sorted(strongarm.UNITS)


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


# CIRCUIT
def test_groups_and_roles_follow_the_circuit(root):
    table = circuit.load(root / "designs" / "strongarm" / "circuit.toml")
    assert list(strongarm.GROUPS) == ["tail", "input", "latch_n", "latch_p", "reset_pq", "reset_out", "clkb_n",
                                      "clkb_p", "ptail", "pinput", "preset", "assist"]
    assert strongarm.GROUPS == table.groups
    assert list(strongarm.ROLES) == list(table.devices)
    assert strongarm.ROLES["MA1"] == ("assist on P", "lv_nmos")
    assert strongarm.ROLES["MP3"] == ("reset of X", "lv_nmos")


# FILES
def test_sizes_file_names_its_generator_and_reads_back():
    finger_w, units, lengths = sizes()
    predictions = strongarm.size_point(data({"tt": corner(1.2, 27)}), finger_w, units, "trial", lengths)
    text = strongarm.render(finger_w, predictions, "build/sizing/devices.json", units, lengths)
    assert text.startswith("# Generated by designs.strongarm.sizing.strongarm from build/sizing/devices.json "
                           "(make sizes). Edit the sizing code, not this file.\n")
    parsed = tomllib.loads(text)
    assert list(parsed["device"]) == list(strongarm.ROLES)
    assert parsed["device"]["MP1"] == {"role": "PMOS pair, inp side", "flavour": "lv_pmos", "l": 0.13,
                                       "finger_w": 0.8, "units": 4}
    assert parsed["device"]["M1"]["finger_w"] == finger_w["M1"]
    assert parsed["prediction"]["tt"]["offset_sigma_mv"] == pytest.approx(predictions[0].offset_mv, abs=0.005)


def test_sizes_of_the_core_alone_are_not_written():
    finger_w, predictions = strongarm.size(data({"tt": corner(1.2, 27)}))
    with pytest.raises(SizingError, match="MC1 has no finger width or unit count"):
        strongarm.render(finger_w, predictions, "build/sizing/devices.json", strongarm.UNITS)


def test_sizing_without_a_point_is_refused(tmp_path, capsys, root):
    out = tmp_path / "sizes.toml"
    assert strongarm.main(["--data", str(root / "build" / "sizing" / "devices.json"), "--out", str(out)]) == 1
    assert "sizing: error: --point is required" in capsys.readouterr().err
    assert not out.exists()


def test_missing_device_data_fails(tmp_path, capsys):
    point = tmp_path / "point.toml"
    point.write_text(point_text())
    out = tmp_path / "sizes.toml"
    assert strongarm.main(["--data", str(tmp_path / "absent.json"), "--out", str(out), "--point", str(point)]) == 1
    assert "sizing: error" in capsys.readouterr().err
    assert not out.exists()


def test_garbled_device_data_fails(tmp_path, capsys):
    point = tmp_path / "point.toml"
    point.write_text(point_text())
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data({"tt": corner(1.2, 27)}))[:-40])
    assert strongarm.main(["--data", str(path), "--out", str(tmp_path / "sizes.toml"), "--point", str(point)]) == 1
    assert "sizing: error" in capsys.readouterr().err


def test_point_is_sized_from_the_command_line(tmp_path, capsys):
    point = tmp_path / "point.toml"
    point.write_text(point_text())
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data({name: corner(values.vdd, values.temp) | {"process": values.process}
                                     for name, values in devices.SIZING_CORNERS.items()})))
    out = tmp_path / "sizes.toml"
    assert strongarm.main(["--data", str(path), "--out", str(out), "--point", str(point)]) == 0
    assert capsys.readouterr().out.startswith("tt: offset sigma ")
    parsed = tomllib.loads(out.read_text())
    assert len(parsed["device"]) == 20
    assert (parsed["device"]["M4"]["l"], parsed["device"]["M4"]["units"]) == (0.26, 4)


# STUDY POINT
def test_point_sets_fingers_units_and_lengths(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(point_text())
    name, finger_w, units, lengths, _ = strongarm.load_point(path)
    assert name == "trial"
    assert (finger_w["M2"], units["M2"], finger_w["M4"], units["M4"]) == (3.0, 6, 1.5, 4)
    assert (finger_w["M8"], finger_w["M10"], units["M10"], finger_w["MP2"], units["MP2"]) == (0.5, 1.0, 1, 0.8, 4)
    assert lengths == {group: size[2] for group, size in TRIAL.items()}

    predictions = strongarm.size_point(data({"tt": corner(1.2, 27)}), finger_w, units, name, lengths)
    parsed = tomllib.loads(strongarm.render(finger_w, predictions, "build/sizing/devices.json", units, lengths))
    assert parsed["device"]["M1"]["units"] == 6 and parsed["device"]["M0"]["units"] == 2

    # Six units of 3 um carry 24 instances against 8 in the least-width search's four units.
    wide = strongarm.predict("tt", corner(1.2, 27), MISMATCH, finger_w, units, lengths)
    narrow = strongarm.predict("tt", corner(1.2, 27), MISMATCH, finger_w, strongarm.UNITS, lengths)
    assert wide.preamp_mv < narrow.preamp_mv


def test_committed_point_reads(root):
    name, finger_w, units, lengths, _ = strongarm.load_point(root / "designs" / "strongarm" / "reach_point.toml")
    assert sorted(finger_w) == sorted(units) == sorted(strongarm.ROLES)
    assert sorted(lengths) == sorted(strongarm.GROUPS)


def test_point_over_the_offset_target_is_refused(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(point_text(TRIAL | {"input": (1.0, 2, 0.13)}))
    name, finger_w, units, lengths, _ = strongarm.load_point(path)
    with pytest.raises(SizingError, match="point trial predicts .* at tt, over the 3.5 mV target"):
        strongarm.size_point(data({"tt": corner(1.2, 27)}), finger_w, units, name, lengths)


def test_refusal_names_the_worse_corner_in_either_order(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(point_text(TRIAL | {"input": (1.0, 2, 0.13)}))
    name, finger_w, units, lengths, _ = strongarm.load_point(path)
    bad, worse = corner(1.2, 27), corner(1.32, 125, avt_scale=1.2)
    for corners in ({"tt": bad, "ff_1v32_125": worse}, {"ff_1v32_125": worse, "tt": bad}):
        with pytest.raises(SizingError, match="at ff_1v32_125, over the 3.5 mV target"):
            strongarm.size_point(data(corners), finger_w, units, name, lengths)


@pytest.mark.parametrize("length", [0.13, 10.0, 0.1 + 0.16])
def test_point_lengths_at_the_limits_are_taken(tmp_path, length):
    path = tmp_path / "point.toml"
    path.write_text(point_text(edits={("ptail", "l"): length}))
    assert strongarm.load_point(path)[3]["ptail"] == round(length, 2)


@pytest.mark.parametrize(("edits", "message"), [
    ({("latch_n", "finger_w"): "1.505"}, "latch_n finger_w 1.505 um is off the kit's 10 nm grid"),
    ({("latch_n", "finger_w"): "0.1"}, "latch_n finger_w must be 0.15 to 10 um"),
    ({("latch_n", "units"): "4.0"}, "latch_n units must be a whole number"),
    ({("latch_n", "units"): "true"}, "latch_n units must be a whole number"),
    ({("input", "l"): None}, "group.input gives no l, the gate length in um"),
    ({("input", "l"): "0.265"}, "input l 0.265 um is off the kit's 10 nm grid"),
    ({("input", "l"): "0.12"}, "input l must be a gate length of 0.13 to 10 um, not 0.12"),
    ({("assist", "l"): "10.01"}, "assist l must be a gate length of 0.13 to 10 um, not 10.01"),
    ({("assist", "l"): '"0.13"'}, "assist l must be a gate length of 0.13 to 10 um, not '0.13'"),
    ({("tail", "length"): "0.13"}, "group.tail has an unknown key 'length'"),
])
def test_bad_group_is_refused_naming_the_file(tmp_path, edits, message):
    path = tmp_path / "point.toml"
    path.write_text(point_text(edits=edits))
    with pytest.raises(SizingError) as error:
        strongarm.load_point(path)
    assert str(error.value).startswith(f"{path}: ")
    assert message in str(error.value)


@pytest.mark.parametrize(("groups", "message"), [
    ({group: size for group, size in TRIAL.items() if group != "assist"}, "(missing assist)"),
    (TRIAL | {"spare": (1.0, 1, 0.13)}, "(not in the circuit: spare)"),
])
def test_point_of_other_groups_is_refused(tmp_path, groups, message):
    path = tmp_path / "point.toml"
    path.write_text(point_text(groups))
    with pytest.raises(SizingError, match="must give exactly the groups") as error:
        strongarm.load_point(path)
    assert message in str(error.value)


@pytest.mark.parametrize(("old", "new", "message"), [
    ("[point]", "[point", "can't read the point"),
    ("[group.preset]\nfinger_w = 0.5\nunits = 1\nl = 0.13", "[group]\npreset = 1", "group.preset must be a table"),
])
def test_garbled_point_is_refused(tmp_path, old, new, message):
    path = tmp_path / "point.toml"
    text = point_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        strongarm.load_point(path)


def test_missing_point_file_fails(tmp_path, capsys, root):
    path = root / "build" / "sizing" / "devices.json"
    out = tmp_path / "sizes.toml"
    assert strongarm.main(["--data", str(path), "--out", str(out), "--point", str(tmp_path / "absent.toml")]) == 1
    assert "can't read the point" in capsys.readouterr().err
    assert not out.exists()


# MEASURED OFFSET
# The narrow input pair predicts well over the target at tt, and TRIAL well under it.
NARROW = TRIAL | {"input": (1.0, 2, 0.13)}


def device_file(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data({name: corner(values.vdd, values.temp) | {"process": values.process}
                                     for name, values in devices.SIZING_CORNERS.items()})))
    return path


def sized(tmp_path, groups, offset):
    path = tmp_path / "point.toml"
    path.write_text(point_text(groups, offset=offset))
    name, finger_w, units, lengths, measured = strongarm.load_point(path)
    return strongarm.size_point(data({"tt": corner(1.2, 27)}), finger_w, units, name, lengths, measured)


def test_point_reads_its_measured_offset(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text(point_text(offset=MEASURED))
    assert strongarm.load_point(path)[4] == strongarm.Measured(2.93, 24, "ff_1v32_125")
    path.write_text(point_text())
    assert strongarm.load_point(path)[4] is None


@pytest.mark.parametrize("sigma", ["3.5", "3.49"])
def test_measured_sigma_under_the_target_sizes_a_point_the_relation_refuses(tmp_path, sigma):
    predictions = sized(tmp_path, NARROW, MEASURED | {"measured_sigma_mv": sigma})
    assert max(prediction.offset_mv for prediction in predictions) > strongarm.OFFSET_TARGET_MV
    with pytest.raises(SizingError, match="predicts .* at tt, over the 3.5 mV target"):
        sized(tmp_path, NARROW, None)


@pytest.mark.parametrize("sigma", ["3.51", "4.0"])
def test_measured_sigma_over_the_target_refuses_a_point_the_relation_takes(tmp_path, sigma):
    assert max(prediction.offset_mv for prediction in sized(tmp_path, TRIAL, None)) < strongarm.OFFSET_TARGET_MV
    with pytest.raises(SizingError) as error:
        sized(tmp_path, TRIAL, MEASURED | {"measured_sigma_mv": sigma})
    assert str(error.value) == (f"point trial measured {float(sigma):.2f} mV offset sigma at ff_1v32_125 over 24 "
                                f"samples, over the 3.5 mV target")


@pytest.mark.parametrize(("offset", "message"), [
    ({"samples": "24", "corner": '"ff_1v32_125"'}, "offset gives no measured_sigma_mv"),
    ({"measured_sigma_mv": "2.93", "corner": '"ff_1v32_125"'}, "offset gives no samples"),
    ({"measured_sigma_mv": "2.93", "samples": "24"}, "offset gives no corner"),
    (MEASURED | {"measured_sigma_mv": '"2.93"'}, "offset measured_sigma_mv must be a sigma in mV, not '2.93'"),
    (MEASURED | {"measured_sigma_mv": "true"}, "offset measured_sigma_mv must be a sigma in mV, not True"),
    (MEASURED | {"measured_sigma_mv": "nan"}, "offset measured_sigma_mv must be a sigma in mV, not nan"),
    (MEASURED | {"measured_sigma_mv": "0.0"}, "offset measured_sigma_mv must be a sigma in mV, not 0.0"),
    (MEASURED | {"samples": "1"}, "offset samples must be a whole number of at least 2, not 1"),
    (MEASURED | {"samples": "24.0"}, "offset samples must be a whole number of at least 2, not 24.0"),
    (MEASURED | {"samples": '"24"'}, "offset samples must be a whole number of at least 2, not '24'"),
    (MEASURED | {"corner": '"ff"'}, "offset corner must be one of tt, ff_1v32_125, ss_1v08_m40, not 'ff'"),
    (MEASURED | {"corner": "125"}, "offset corner must be one of tt, ff_1v32_125, ss_1v08_m40, not 125"),
    (MEASURED | {"sigma_mv": "2.93"}, "offset has an unknown key 'sigma_mv'"),
])
def test_garbled_measured_offset_is_refused(tmp_path, capsys, offset, message):
    path = tmp_path / "point.toml"
    path.write_text(point_text(offset=offset))
    with pytest.raises(SizingError) as error:
        strongarm.load_point(path)
    assert str(error.value) == f"{path}: {message}"

    out = tmp_path / "sizes.toml"
    assert strongarm.main(["--data", str(device_file(tmp_path)), "--out", str(out), "--point", str(path)]) == 1
    assert f"sizing: error: {path}: {message}" in capsys.readouterr().err
    assert not out.exists()


def test_offset_that_is_not_a_table_is_refused(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text("offset = 2.93\n" + point_text())
    with pytest.raises(SizingError, match="offset must be a table of measured_sigma_mv, samples, corner"):
        strongarm.load_point(path)


def test_sizes_file_carries_the_measured_offset(tmp_path, capsys):
    point, path, out = tmp_path / "point.toml", device_file(tmp_path), tmp_path / "sizes.toml"
    texts = []
    for offset in (None, MEASURED, MEASURED):
        point.write_text(point_text(NARROW, offset=offset))
        status = strongarm.main(["--data", str(path), "--out", str(out), "--point", str(point)])
        assert status == (1 if offset is None else 0)
        texts.append(out.read_text() if out.exists() else None)
    assert texts[0] is None and texts[1] == texts[2]
    assert "ff_1v32_125: measured offset sigma 2.93 mV over 24 samples" in capsys.readouterr().out
    parsed = tomllib.loads(texts[1])
    assert parsed["measured"] == {"offset_sigma_mv": 2.93, "samples": 24, "corner": "ff_1v32_125"}
    assert parsed["prediction"]["ff_1v32_125"]["offset_sigma_mv"] > strongarm.OFFSET_TARGET_MV
    assert texts[1].endswith('\n\n[measured]\noffset_sigma_mv = 2.93\nsamples = 24\ncorner = "ff_1v32_125"\n')


def test_sizes_file_without_a_measurement_has_no_measured_table():
    finger_w, units, lengths = sizes()
    predictions = strongarm.size_point(data({"tt": corner(1.2, 27)}), finger_w, units, "trial", lengths)
    text = strongarm.render(finger_w, predictions, "build/sizing/devices.json", units, lengths)
    assert "measured" not in tomllib.loads(text) and "# MEASURED" not in text
