from dataclasses import replace

import pytest

from conftest import ROOT
from designs.strongarm.study import joint, netlists
from yamp.sizing import devices

CASES = ROOT / "tests" / "cases" / "joint"
DATA = ROOT / "tests" / "cases" / "study_devices.json"
GARBLED_DATA = ROOT / "tests" / "cases" / "study_devices_garbled.json"

# Simulated points the model is held to, one file a line.
POINT_FILES = (
    CASES / "calibration.json",
    ROOT / "tests" / "cases" / "front" / "summary.json",
)
POINTS = [point for path in POINT_FILES for point in joint.load_points(path)]
HELD = [point for point in POINTS if point.covered and point.missed == 0]


@pytest.fixture(scope="module")
def data():
    return devices.load(DATA)


@pytest.fixture(scope="module")
def comparisons(data):
    return {item.point.name: item for item in joint.compare(POINTS, data)}


# AGAINST SIMULATION
# Only a point that holds every judged decision and memory pair, and resolved its delay, has a delay case.
@pytest.mark.parametrize("name", [point.name for point in HELD if point.delay_ps is not None])
def test_delay_within_band(name, comparisons):
    ratio = comparisons[name].delay_ratio
    assert joint.within(ratio), (name, ratio)


@pytest.mark.parametrize("name", [point.name for point in POINTS if point.covered])
def test_energy_within_band(name, comparisons):
    ratio = comparisons[name].energy_ratio
    assert joint.within(ratio), (name, ratio)


def test_shaded_bound_reads_no_held_point_long(comparisons):
    shade = joint.shading(list(comparisons.values()))
    assert HELD
    for point in HELD:
        item = comparisons[point.name]
        if point.delay_ps is not None:
            assert item.joint.delay_s / shade.delay * 1e12 <= point.delay_ps * (1 + 1e-12), point.name
        assert item.joint.total_j / shade.energy * 1e15 <= point.energy_fj * (1 + 1e-12), point.name


def test_factors_in_use_are_the_fit_of_the_calibration(data):
    read = {joint.DELAY_CORNER: [point for point in HELD if point.delay_ps is not None],
            joint.ENERGY_CORNER: [point for point in HELD if point.delay_ff_1v0_ps is not None]}
    for corner, (factor, error, count) in joint.fit(POINTS, data).items():
        assert joint.REGENERATION[corner] == pytest.approx(factor, abs=5e-4), corner
        assert count == len(read[corner]) and error < joint.BAND


def test_check_prints_every_point(capsys):
    assert joint.main(["check", "--data", str(DATA), "--points", *map(str, POINT_FILES)]) == 0
    text = capsys.readouterr().out
    assert all(f"| {point.name} |" in text for point in POINTS)
    assert all(f"| left out: {point.missed} decisions wrong |" in text
               for point in POINTS if point.covered and point not in HELD)
    assert all(f"| {point.name} | {point.candidate} |" in text and "not covered" in text
               for point in POINTS if not point.covered)
    assert "largest over-read of the" in text


# SHADING
def compared(name, delay_ratio, energy_ratio, delay_ps=500.0, energy_fj=200.0, wrong=0, memory=0, candidate="sa"):
    wiring = {node: 0.0 for node in netlists.nodes(candidate)}
    counts = {corner: 0 for corner in joint.JUDGED}
    point = joint.Point(name, candidate, {}, wiring, delay_ps, energy_fj, dict(counts, tt=wrong),
                        dict(counts, ss_1v32_m40=memory))
    if candidate not in joint.CANDIDATES:
        return joint.Comparison(point, None)
    model_s = (delay_ratio if delay_ps is not None else 1.0) * 500e-12
    return joint.Comparison(point, joint.Joint({"all": model_s}, {"all": energy_ratio * energy_fj * 1e-15}, 0.0, {}))


@pytest.mark.parametrize("flip", [False, True])
def test_shading_takes_the_largest_over_read_in_both_orders(flip):
    items = [compared("first", 1.2, 0.9), compared("second", 0.8, 1.1)]
    shade = joint.shading(items[::-1] if flip else items)
    assert (shade.delay, shade.delay_point) == (pytest.approx(1.2), "first")
    assert (shade.energy, shade.energy_point) == (pytest.approx(1.1), "second")


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("wrong, memory", [(1, 0), (0, 1)])
def test_one_wrong_decision_is_left_out_in_both_orders(flip, wrong, memory):
    items = [compared("holds", 0.9, 1.0), compared("misses", 1.3, 1.2, wrong=wrong, memory=memory)]
    shade = joint.shading(items[::-1] if flip else items)
    assert (shade.delay_point, shade.energy_point, shade.left_out) == ("holds", "holds", ("misses",))
    assert (shade.delay, shade.energy) == (pytest.approx(0.9), pytest.approx(1.0))
    text = joint.check_table(items, shade)
    assert "| left out: 1 decision wrong |" in text and "left out of the shading: misses" in text
    assert "| 1.200 |" in text


def test_a_wrong_decision_at_a_corner_not_judged_is_kept():
    item = compared("holds", 0.9, 1.0)
    item = joint.Comparison(replace(item.point, wrong=item.point.wrong | {"ff_1v32_125": 3}), item.joint)
    assert item.held and joint.shading([item]).left_out == ()


def test_left_out_energy_outside_the_band_is_said():
    items = [compared("holds", 0.9, 1.0), compared("misses", 0.9, 1.26, wrong=2)]
    assert "| 1.260, outside the band |" in joint.check_table(items, joint.shading(items))


def test_shading_fails_when_no_point_holds():
    with pytest.raises(joint.JointError, match="no covered point holds every decision"):
        joint.shading([compared("misses", 1.0, 1.0, wrong=1), compared("clkp", None, None, candidate="sa_clkp")])


def test_candidate_without_a_held_point_is_not_searched(data):
    shade = joint.shading([compared("comp", 1.0, 1.0, candidate="sa_comp"), compared("plain", 1.0, 1.0, wrong=4)])
    assert shade.candidates == ("sa_comp",)
    with pytest.raises(joint.JointError, match="no calibration point of sa holds every decision"):
        joint.evaluate("sa", HAND_SIZES, data, shade)
    assert "No calibration point of sa holds every decision" in joint.reach_table([], shade, 0, 0)


def test_unresolved_delay_is_left_out_and_said():
    items = [compared("hung", None, 1.3, delay_ps=None), compared("timed", 0.9, 1.0)]
    shade = joint.shading(items)
    assert (shade.delay, shade.delay_point) == (pytest.approx(0.9), "timed")
    assert (shade.energy, shade.energy_point) == (pytest.approx(1.3), "hung")
    assert shade.unresolved == ("hung",)
    text = joint.check_table(items, shade)
    assert "| left out |" in text and "left out of the delay: hung" in text


def test_unresolved_point_from_a_file(capsys):
    assert joint.main(["check", "--data", str(DATA), "--points", str(CASES / "unresolved.json")]) == 0
    text = capsys.readouterr().out
    assert "left out of the delay: comp_l40_half_unresolved" in text
    assert "largest over-read of the 2 points held: delay" in text and "(comp_l26)" in text


def test_shading_fails_without_a_resolved_delay():
    with pytest.raises(joint.JointError, match="no point resolved its delay"):
        joint.shading([compared("hung", None, 1.0, delay_ps=None)])


# A CANDIDATE NOT COVERED
def test_summary_point_of_a_candidate_not_covered_is_reported(capsys):
    points = joint.load_points(CASES / "summary_uncovered.json")
    assert [(point.name, point.covered) for point in points] == [("comp_l26", True), ("clkp_case", False)]
    # The summary's largest energy is at fs_1v32_125; the model is held to ff_1v32_125's.
    assert points[0].energy_fj == pytest.approx(351.246)
    assert joint.main(["check", "--data", str(DATA), "--points", str(CASES / "summary_uncovered.json")]) == 0
    text = capsys.readouterr().out
    assert "| clkp_case | sa_clkp | 0 / 0 / 0 | 0 / 0 / 0 | not covered: the model holds sa and sa_comp |" in text
    assert "not covered by the model: clkp_case" in text


# FIT
@pytest.mark.parametrize("flip", [False, True])
def test_fit_by_hand_in_both_orders(flip):
    # Ratios (1 + f)/3 and (2 + f)/3 are as far from 1 as each other at f = 1.5: 5/6 and 7/6.
    lines = [(1.0, 1.0, 3.0), (2.0, 1.0, 3.0)]
    factor, error = joint.least_largest(lines[::-1] if flip else lines)
    assert (factor, error) == (pytest.approx(1.5), pytest.approx(1 / 6))


def test_fit_takes_no_factor_under_zero():
    # Without regeneration the ratios are already 5/3 and 2/3.
    assert joint.least_largest([(5.0, 1.0, 3.0), (2.0, 1.0, 3.0)]) == (0.0, pytest.approx(2 / 3))


def test_fit_needs_a_figure():
    with pytest.raises(joint.JointError, match="no simulated figure"):
        joint.least_largest([])


def test_fit_names_the_corner_without_a_figure(data):
    timed = [point for point in HELD if point.delay_ff_1v0_ps is not None][:1]
    bare = [replace(point, delay_ff_1v0_ps=None) for point in timed]
    with pytest.raises(joint.JointError, match="ff_1v32_125: no simulated figure"):
        joint.fit(bare, data)


# REACH
def sizing(name, delay_ps, energy_fj):
    return joint.Sizing("sa", {"input": (float(len(name)), 1, 0.13)}, delay_ps * 1e-12, energy_fj * 1e-15, 0.0)


@pytest.mark.parametrize("flip", [False, True])
def test_reach_picks_the_least_in_both_orders(flip):
    found = [sizing("fast", 200, 160), sizing("frugal", 400, 100), sizing("within", 300, 140),
             sizing("undecided", 1200, 50)]
    rows = joint.reach(found[::-1] if flip else found)
    assert [row.value for row in rows] == [pytest.approx(200), pytest.approx(100), pytest.approx(140)]
    assert [row.best.delay_s * 1e12 for row in rows] == [pytest.approx(200), pytest.approx(400), pytest.approx(300)]
    assert [row.verdict for row in rows] == ["not out of reach"] * 3


def test_every_sizing_past_its_limit_is_out_of_reach():
    rows = joint.reach([sizing("slow", 350.001, 150.001), sizing("slower", 400, 151)])
    assert [row.verdict for row in rows] == ["out of reach by the bound"] * 3
    assert rows[2].best is None


@pytest.mark.parametrize("value, verdict", [
    (350.0, "not out of reach"), (350.001, "out of reach by the bound"), (None, "out of reach by the bound"),
])
def test_row_just_past_its_limit(value, verdict):
    best = None if value is None else sizing("one", value, 100)
    assert joint.Row("delay", 350.0, "ps", best, value).verdict == verdict


def test_grid_holds_every_combination_with_each_second_path():
    grid = {group: [(0.5, 1, 0.13)] for group in netlists.groups("sa")}
    grid["tail"] = [(0.5, 1, 0.13), (1.0, 1, 0.13)]
    paths = {"least": joint.SECOND_PATHS["least"], "half": joint.SECOND_PATHS["half"]}
    found = list(joint.sizings(grid, paths))
    assert [candidate for candidate, _ in found] == ["sa", "sa_comp", "sa_comp"] * 2
    assert all(sorted(sizes) == netlists.groups(candidate) for candidate, sizes in found)


def test_grid_without_a_group_is_refused():
    grid = {group: [(0.5, 1, 0.13)] for group in netlists.groups("sa") if group != "tail"}
    with pytest.raises(joint.JointError, match="exactly the groups"):
        list(joint.sizings(grid))


# OFFSET CONDITION
# sqrt(2) 3.9 mV um / sqrt(1.90 um2) = 4.0013 mV, and over 1.92 um2 it is 3.9804 mV.
@pytest.mark.parametrize("finger, units, admitted", [(0.95, 1, False), (0.96, 1, True)])
def test_offset_condition_at_the_limit(finger, units, admitted):
    sizes = {"input": (finger, units, 1.0)}
    assert joint.offset_floor_mv(sizes) == pytest.approx(4.0013 if not admitted else 3.9804, abs=1e-4)
    assert joint.offset_admits(sizes) is admitted


def test_two_pairs_by_hand():
    # NMOS 1.0 um2: 5.5154 mV, PMOS 0.5 um2: 4.4000 mV, each over 4 mV alone. With the gm split
    # that weighs them least, 5.5154 * 4.4 / sqrt(5.5154^2 + 4.4^2) = 3.4396 mV.
    sizes = {"input": (1.0, 1, 0.5), "pinput": (0.5, 1, 0.5)}
    assert joint.offset_floor_mv(sizes) == pytest.approx(3.4396, abs=1e-4)
    assert joint.offset_admits(sizes)


# BY HAND
# One sizing at 0.13 um throughout: input 2.5x2 (10 um a device), tail 1.0x1 (2 um), latch and
# resets 0.5x1 (1 um), no wiring, at ff_1v32_125 (VDD 1.32 V) and 1.0 V. From the case's data
# (fF/um): input Cdd 0.9483, Cgg 1.6644, Vth 0.35102 V; latch NMOS Cdd 0.9599, Cgg 1.6996; latch
# PMOS Cdd 0.7787, Cgg 1.4542; reset Cdd 1.1005, Cgg 1.6702; tail Cdd 1.2958, Cgg 2.0432.
# A drain takes 0.85 of an NMOS's Cdd and 0.83 of a PMOS's, a source all of it.
# - P: 9.483 * 0.85 + 0.9599 (the latch NMOS's source) + 1.1005 * 0.83 = 9.93387 fF, P and Q
#   2 * 9.93387 * 1.32^2 = 34.6175 fJ
# - output: 0.9599 * 0.85 + 0.7787 * 0.83 + 1.1005 * 0.83 + 1.6996 + 1.4542 + 5 = 10.52945 fF,
#   the losing one 10.52945 * 1.7424 = 18.3465 fJ, the winning one's dip 10.52945 * 0.66 * 1.32
#   = 9.1733 fJ
# - tail node: (2 * 0.9483 + 1.6644) * 10 + 1.2958 * 0.85 * 2 = 37.81286 fF, lifted by
#   1.0 - 0.35102 = 0.64898 V: 37.81286 * 0.64898 * 1.32 = 32.3925 fJ
# - channel: 16.644 fF * 0.64898 * 1.32 = 14.2582 fJ
# - clock: 2.0432 * 2 + 1.6702 * 4 = 10.7672 fF, 10.7672 * 1.7424 = 18.7608 fJ
# Together 127.5488 fJ.
HAND_SIZES = {"input": (2.5, 2, 0.13), "tail": (1.0, 1, 0.13), "latch_n": (0.5, 1, 0.13), "latch_p": (0.5, 1, 0.13),
              "reset_pq": (0.5, 1, 0.13), "reset_out": (0.5, 1, 0.13)}
HAND_PARTS = ("P and Q", "losing output", "winning output's dip", "tail node", "input pair channel", "clock")


def test_energy_parts_by_hand(data):
    found = joint.model("sa", data, HAND_SIZES, {node: 0.0 for node in netlists.nodes("sa")})
    assert sum(found.energy_j[part] for part in HAND_PARTS) == pytest.approx(127.5488e-15, rel=1e-4)
    assert found.energy_j["P and Q"] == pytest.approx(34.6175e-15, rel=1e-4)
    assert found.energy_j["tail node"] == pytest.approx(32.3925e-15, rel=1e-4)
    assert found.energy_j["losing output"] + found.energy_j["winning output's dip"] == \
        pytest.approx(27.5198e-15, rel=1e-4)
    assert sorted(found.energy_j) == sorted(HAND_PARTS + ("latch PMOS short circuit",))
    assert found.energy_j["latch PMOS short circuit"] > 0


def test_second_path_drains_by_hand(data):
    # X: pinput 0.6x4 (4.8 um) and preset 0.5x1 (1 um) drains, assist 0.5x1 gate; tp: the PMOS
    # pair's sources in full and the PMOS tail's drain.
    sizes = HAND_SIZES | {"clkb_n": (0.5, 1, 0.13), "clkb_p": (0.5, 1, 0.13), "ptail": (0.5, 1, 0.13),
                          "pinput": (0.6, 4, 0.13), "preset": (0.5, 1, 0.13), "assist": (0.5, 1, 0.13)}
    sized = joint.Sized("sa_comp", joint.Corners(data).fast, sizes, {node: 0.0 for node in netlists.nodes("sa_comp")})
    pinput = sized.figures["pinput"]["cdd_per_um"] * 4.8
    assert sized.node("X") == pytest.approx(pinput * 0.83 + sized.cdd("preset") * 0.85 + sized.cgg("assist"))
    assert sized.node("tp") == pytest.approx(2 * pinput + sized.cgg("pinput") + sized.cdd("ptail") * 0.83)


def test_ladder_between_rungs_by_hand(data):
    # At ss_1v08_m40, 0.20 um lies a quarter of the way from 0.18 um (12.943 uA/um) to 0.26 um
    # (19.432 uA/um): 12.943 + 0.25 * 6.489 = 14.565 uA/um.
    corner = joint.Corners(data).slow
    assert joint.ladder(corner, "lv_nmos", 0.2)["id_per_um"] == pytest.approx(14.565e-6, rel=1e-4)


@pytest.mark.parametrize("length", [0.12, 1.2])
def test_length_off_the_ladder_is_refused(data, length):
    with pytest.raises(joint.JointError, match="outside the ladder"):
        joint.ladder(joint.Corners(data).slow, "lv_nmos", length)


def test_latch_at_its_length_by_hand(data):
    # The latch NMOS at VDD/2 carries 2.0593 uA/um at 0.13 um. The ladder gives 0.26 um
    # 19.432 / 6.4449 = 3.0151 times the current of 0.13 um and a threshold 0.51962 - 0.42855 V
    # lower, so 6.2090 uA/um and 0.42855 V.
    corner = joint.Corners(data).slow
    assert joint.latch(corner, "latch_n", 0.13)["id_per_um"] == pytest.approx(2.0593e-6, rel=1e-4)
    scaled = joint.latch(corner, "latch_n", 0.26)
    assert scaled["id_per_um"] == pytest.approx(6.2090e-6, rel=1e-4)
    assert scaled["vth"] == pytest.approx(0.42855, abs=1e-5)


def test_model_refuses_a_candidate_it_does_not_hold(data):
    with pytest.raises(joint.JointError, match="holds sa and sa_comp"):
        joint.model("sa_clkp", data, HAND_SIZES, {})


def test_model_refuses_wiring_short_of_the_nodes(data):
    with pytest.raises(joint.JointError, match="exactly the nodes"):
        joint.model("sa", data, HAND_SIZES, {"P": 0.0})


# FILES
@pytest.mark.parametrize("case, message", [
    ("missing.json", "can't read"),
    ("garbled.json", "is not JSON"),
    ("no_energy.json", "has no energy_fj"),
    ("no_judged_corner.json", "wrong has no count at ss_1v32_m40"),
    ("garbled_count.json", "memory_wrong at tt must be a count, not 0.5"),
    ("no_fast_energy.json", "energy_by_corner_fj has no ff_1v32_125"),
])
def test_bad_point_file_fails(case, message, capsys):
    with pytest.raises(joint.JointError, match=message):
        joint.load_points(CASES / case)
    assert joint.main(["check", "--data", str(DATA), "--points", str(CASES / case)]) == 1
    assert "joint: error:" in capsys.readouterr().err


def test_bad_calibration_fails_the_reach(capsys):
    assert joint.main(["reach", "--data", str(DATA), "--calibration", str(CASES / "garbled.json")]) == 1
    assert "is not JSON" in capsys.readouterr().err


@pytest.mark.parametrize("path, message", [
    (CASES / "missing_devices.json", "can't read"),
    (GARBLED_DATA, f"{GARBLED_DATA}: corners.ss_1v08_m40.ladder.lv_pmos.0.40.id_per_um is not a number"),
])
def test_bad_device_data_fails(path, message, capsys):
    assert joint.main(["check", "--data", str(path), "--points", str(CASES / "calibration.json")]) == 1
    assert f"joint: error: {message}" in capsys.readouterr().err


def test_sizings_without_wiring_take_none():
    points = {name: wiring for name, _, _, wiring in joint.load_sizings(CASES / "points.toml")}
    assert set(points["comp_l26"].values()) == {0.0}
    wired = {name: wiring for name, _, _, wiring in joint.load_sizings(CASES / "points_wired.toml")}
    assert wired["comp_l26_wired"]["tp"] == pytest.approx(4.7e-15)


def test_sizing_with_a_node_it_does_not_have_fails():
    with pytest.raises(joint.JointError, match="no switched node X"):
        joint.load_sizings(CASES / "wired_unknown_node.toml")


def test_sizing_with_an_unknown_key_fails(tmp_path):
    path = tmp_path / "points.toml"
    text = (CASES / "points.toml").read_text()
    path.write_text(text.replace('candidate = "sa"\n', 'candidate = "sa"\nwiring = "none"\n', 1))
    with pytest.raises(joint.JointError, match="may hold wiring_ff"):
        joint.load_sizings(path)


def test_drawn_cell():
    name, candidate, sizes, wiring = joint.load_sizings(CASES / "points.toml")[0]
    text = joint.cell(name, candidate, sizes, wiring)
    assert text.startswith(f"* {name}: sa, drawn diffusion, wiring none\n")
    assert "w=4.75u l=0.2u ng=1 m=1 ad=0.9025p pd=5.13u as=1.615p ps=10.18u" in text


def test_simulate_refuses_a_name_twice(tmp_path):
    point = joint.load_sizings(CASES / "points.toml")[0]
    with pytest.raises(joint.JointError, match="named more than once: sa_out_fast"):
        joint.simulate([point, point], tmp_path, 1)
    assert not any(tmp_path.iterdir())


# CALIBRATION
def record(name="one", diffusion="drawn", corners=tuple(joint.run.CORNERS)):
    figures = {"delay_ps": 600.0, "energy_fj": 300.0, "wrong": 0, "memory_wrong_cm": {"450": 0, "600": 0, "1000": 0},
               "energy_cm_fj": {"1000": 290.0}, "delay_cm_ps": {"1000": 250.0}}
    found = {corner: dict(figures) for corner in corners}
    if "tt" in found:
        found["tt"] = figures | {"wrong": 2, "memory_wrong_cm": {"450": 1, "600": 0, "1000": 1}}
    return {"name": name, "candidate": "sa", "errors": [], "sizes": {}, "wiring_ff": {}, "diffusion": diffusion,
            "corners": found}


def test_calibration_keeps_the_judged_counts():
    point = joint.calibration([record()], "a generator")["points"][0]
    assert point["wrong"] == {"ss_1v08_m40": 0, "ss_1v32_m40": 0, "tt": 2}
    assert point["memory_wrong"] == {"ss_1v08_m40": 0, "ss_1v32_m40": 0, "tt": 2}
    assert (point["energy_1v0_fj"], point["delay_ff_1v0_ps"]) == (290.0, 250.0)


def test_calibration_refuses_a_failed_record():
    failed = record("broken") | {"errors": ["broken at tt: ngspice failed"]}
    with pytest.raises(joint.JointError, match="broken has failed runs"):
        joint.calibration([failed], "a generator")


def test_calibration_refuses_a_record_without_drawn_diffusion():
    runner = {key: value for key, value in record("runner").items() if key != "diffusion"}
    with pytest.raises(joint.JointError, match="runner was run without the drawn diffusion"):
        joint.calibration([runner], "a generator")


def test_calibration_refuses_a_record_without_a_judged_corner():
    with pytest.raises(joint.JointError, match="short has no run at ss_1v32_m40"):
        joint.calibration([record("short", corners=("ss_1v08_m40", "tt", "ff_1v32_125"))], "a generator")
