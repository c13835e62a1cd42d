import json
import re
import shutil
import tomllib

import pytest

from conftest import ROOT, require_tool
from designs.strongarm.sizing import strongarm, sweep
from yamp import spice
from yamp.sizing import devices

CASES = ROOT / "tests" / "cases"
SWEEP_CASES = CASES / "sweep"
DATA = ROOT / "build" / "sizing" / "devices.json"
# part3_start of designs/strongarm/reach_point.toml, as (finger_w, units, l)
START = {"tail": (2.0, 2, 0.13), "input": (2.5, 4, 0.26), "latch_n": (1.0, 2, 0.26), "latch_p": (0.8, 2, 0.13),
         "reset_pq": (0.5, 1, 0.13), "reset_out": (0.8, 1, 0.13), "clkb_n": (0.25, 2, 0.13),
         "clkb_p": (0.5, 2, 0.13), "ptail": (1.0, 2, 0.13), "pinput": (0.8, 4, 0.13), "preset": (0.5, 1, 0.13),
         "assist": (1.0, 1, 0.13)}


# HELPERS
def record(name, delay=300.0, energy=140.0, offset=3.0, area=380.0, memory_wrong=0, wrong_upper=0, trip_off=0,
           predicted=4.31):
    """An ok record whose slow-corner delay, fast-corner energy, measured offset, area and memory are given.

    The prediction defaults to part3_start's at ff_1v32_125, over the target, since the row is on the measurement.
    """
    corners = {}
    for corner in sweep.CORNERS:
        corners[corner] = {"delay_ps": 250.0, "energy_fj": 120.0, "clock_fj": 30.0, "wrong": 0,
                           "memory_wrong": memory_wrong, "memory_range_wrong": memory_wrong, "wrong_cm450": 0,
                           "wrong_cm1000": 0, "wrong_upper": 0, "delay_cm450_ps": 260.0,
                           "trip_mv": {"450": 0.05, "600": -0.05, "1000": 0.15}}
    corners[sweep.DELAY_CORNER]["delay_ps"] = delay
    corners["tt"]["wrong_upper"] = wrong_upper
    # trip_off of the nine trip points lie one search step outside 0.2 mV, the others on it
    for index, (corner, cm) in enumerate((corner, cm) for corner in sweep.CORNERS for cm in ("450", "600", "1000")):
        corners[corner]["trip_mv"][cm] = (1 if index % 2 else -1) * (0.2488 if index < trip_off else 0.2)
    corners[sweep.ENERGY_CORNER]["energy_fj"] = energy
    return {"name": name, "status": "ok", "groups": sweep.groups_record(sweep.Point(name, START)),
            "area_um2": area, "predicted_sigma_mv": dict.fromkeys(sweep.CORNERS, predicted),
            "measured_sigma_mv": offset, "measured_samples": None if offset is None else len(sweep.OFFSET_SEEDS),
            "corners": corners, "seconds": 1.0}


def names(records):
    return [found["name"] for found in records]


def data():
    if not DATA.is_file():
        pytest.fail(f"{DATA.relative_to(ROOT)} is not built; run make sizes first")
    return devices.load(DATA)


def write_records(path, records):
    path.write_text("".join(json.dumps(found) + "\n" for found in records))
    return path


def points_text(edit=None):
    """The complementary points case, with one (old, new) text edit."""
    text = (SWEEP_CASES / "points_complementary.toml").read_text()
    if edit:
        assert edit[0] in text
        text = text.replace(*edit, 1)
    return text


# SPICE RUNS
@pytest.mark.parametrize(("may_fail", "raises"), [(("late",), False), ((), True), (("early",), True)])
def test_run_lets_through_only_the_measures_that_may_fail(tmp_path, pdk_root, may_fail, raises):
    require_tool("ngspice")
    # v(b) settles at 0.6 V, so a crossing of 2 V is never found.
    measure = "meas tran half find v(b) at=0.5n"
    late = "meas tran late trig at=0.1n targ v(b) val=2 rise=1"
    deck = (CASES / "divider.sp").read_text().replace(measure, f"{measure}\n{late}")
    if raises:
        with pytest.raises(spice.SpiceError, match="late"):
            spice.run(deck, tmp_path / "run", may_fail=may_fail)
    else:
        text = spice.run(deck, tmp_path / "run", may_fail=may_fail)
        assert spice.values(text)["half"] == pytest.approx(0.6, abs=1e-3)


def test_run_refuses_one_name_as_may_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="not the string 'late'"):
        spice.run("", tmp_path, may_fail="late")


# SIMULATOR OUTPUT
@pytest.fixture
def no_build(monkeypatch):
    """Skip the build, so that run_point goes from the sizes straight to the bench's log."""
    def build(folder):
        netlist = folder / sweep.EXTRACTED
        netlist.parent.mkdir(parents=True)
        netlist.write_text(".subckt strongarm clk inp inn outp outn vdd vss\n.ends\n")
        return 380.0

    monkeypatch.setattr(sweep, "build", build)


def log_from(case):
    def run_bench(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        if case is not None:
            shutil.copy(case, folder / "run.log")
        return ""
    return run_bench


def test_case_log_gives_an_ok_point(tmp_path, monkeypatch, no_build):
    monkeypatch.setattr(sweep, "run_bench", log_from(CASES / "decide_record.txt"))
    found = sweep.run_point(sweep.Point("case", START), tmp_path, data(), corners=("tt",))
    assert found["status"] == "ok"
    assert found["corners"]["tt"]["delay_ps"] == pytest.approx(255.0)
    assert found["corners"]["tt"]["wrong_cm450"] == 0
    assert found["corners"]["tt"]["memory_range_wrong"] == 0
    assert json.loads((tmp_path / "case" / "record.json").read_text()) == found


@pytest.mark.parametrize(("case", "reason"), [
    (SWEEP_CASES / "decide_garbled.log", "diff09 is not a number"),
    (None, "left no run.log"),
])
def test_missing_or_garbled_log_fails_the_point(tmp_path, monkeypatch, no_build, case, reason):
    monkeypatch.setattr(sweep, "run_bench", log_from(case))
    found = sweep.run_point(sweep.Point("case", START), tmp_path, data(), corners=("tt",))
    assert found["status"].startswith("failed: tt: ") and reason in found["status"]
    assert found["corners"]["tt"] is None


def test_failed_point_is_not_reused(tmp_path, monkeypatch, no_build):
    monkeypatch.setattr(sweep, "run_bench", log_from(None))
    point = sweep.Point("case", START)
    sweep.run_point(point, tmp_path, data(), corners=("tt",))
    assert sweep.reusable(tmp_path / "case", point, ("tt",)) is None


def test_sweep_records_a_failed_worker_and_the_points_over_its_limit(tmp_path, capsys):
    # Device data without the slow corner fails every point in its worker, before any tool runs.
    partial = data()
    partial = partial | {"corners": {name: values for name, values in partial["corners"].items()
                                     if name != sweep.DELAY_CORNER}}
    points = [sweep.Point(name, START) for name in ("b", "a", "c")]
    said = []
    found = sweep.sweep(points, tmp_path, partial, 2, limit=2, echo=said.append)
    assert names(found) == ["a", "b", "c"]
    assert said[0] == "c: failed: not run, over the limit of 2 points"
    assert sorted(line.split(":")[0] for line in said[1:]) == ["a", "b"]
    assert all("has no ss_1v08_m40 corner" in entry["status"] for entry in found[:2])
    assert found[2]["status"] == "failed: not run, over the limit of 2 points"
    assert sweep.load_records(tmp_path / "records.jsonl") == found

    assert sweep.main(["report", "--records", str(tmp_path / "records.jsonl")]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert "Best: no ok point keeps offset, area, memory, upper_decisions, trip_point" in lines
    assert "Failed: a, b, c" in lines


# LIMITS
@pytest.mark.parametrize(("row", "at", "past"), [
    ("delay", {"delay": 350.0}, {"delay": 350.01}),
    ("energy", {"energy": 150.0}, {"energy": 150.01}),
    ("offset", {"offset": 3.5}, {"offset": 3.51}),
    ("area", {"area": 400.0}, {"area": 400.01}),
    ("memory", {"memory_wrong": 0}, {"memory_wrong": 1}),
    ("upper_decisions", {"wrong_upper": 0}, {"wrong_upper": 1}),
    ("trip_point", {"trip_off": 4}, {"trip_off": 5}),
])
def test_point_just_past_a_limit_fails_its_row(row, at, past):
    assert sweep.passes(record("at", **at)) == dict.fromkeys(sweep.ROWS, True)
    assert sweep.passes(record("past", **past)) == {name: name != row for name in sweep.ROWS}


def test_unresolved_delay_fails_its_row():
    assert sweep.passes(record("slow", delay=None))["delay"] is False


def test_failed_point_passes_no_row():
    failed = sweep.blank_record(sweep.Point("broken", START), tuple(sweep.CORNERS))
    assert sweep.passes(failed) == dict.fromkeys(sweep.ROWS, False)


# OFFSET ROW
@pytest.mark.parametrize(("measured", "predicted", "passed"), [
    (3.49, 4.31, True), (3.51, 4.31, False), (3.49, 3.0, True), (3.51, 3.0, False)])
def test_offset_row_is_held_on_the_measured_sigma(measured, predicted, passed):
    assert sweep.passes(record("point", offset=measured, predicted=predicted))["offset"] is passed


def test_point_without_a_measurement_fails_the_offset_row():
    unmeasured = record("unmeasured", offset=None, predicted=3.0)
    assert sweep.passes(unmeasured) == {row: row != "offset" for row in sweep.ROWS}
    assert sweep.best([unmeasured]) is None


@pytest.mark.parametrize(("measured", "samples", "message"), [
    (3.0, None, "must both be given or both null"),
    (None, 24, "must both be given or both null"),
    ("3.0", 24, "measured_sigma_mv is not a sigma"),
    (-0.1, 24, "measured_sigma_mv is not a sigma"),
    (0.0, 24, "measured_sigma_mv is not a sigma"),
    (3.0, 1, "measured_samples must be a whole number of at least 2"),
    (3.0, 23.5, "measured_samples must be a whole number of at least 2"),
])
def test_garbled_measurement_is_refused(measured, samples, message):
    garbled = record("garbled") | {"measured_sigma_mv": measured, "measured_samples": samples}
    with pytest.raises(sweep.SweepError, match=message):
        sweep.check_record(garbled)


def test_record_of_the_old_form_is_refused(tmp_path):
    old = record("old")
    old["offset_sigma_mv"] = old.pop("measured_sigma_mv")
    del old["measured_samples"]
    with pytest.raises(sweep.SweepError, match="holds only the predicted offset sigma"):
        sweep.check_record(old)
    path = write_records(tmp_path / "records.jsonl", [old])
    with pytest.raises(sweep.SweepError, match=f"{re.escape(str(path))}:1: record old holds only the predicted"):
        sweep.load_records(path)
    folder = tmp_path / "old"
    folder.mkdir()
    (folder / sweep.RECORD).write_text(json.dumps(old))
    assert sweep.reusable(folder, sweep.check_point(sweep.Point("old", START)), tuple(sweep.CORNERS)) is None


@pytest.mark.parametrize("sigmas", [(3.4, 3.6), (3.6, 3.4)])
def test_best_and_adopt_keep_the_measured_sigma_in_either_order(tmp_path, sigmas):
    # lean scores better, so it is chosen only where its own measured sigma keeps the row
    records = [record("lean", delay=250.0, energy=120.0, offset=sigmas[0]),
               record("steady", delay=320.0, energy=140.0, offset=sigmas[1])]
    expected, sigma = ("lean", sigmas[0]) if sigmas[0] < sigmas[1] else ("steady", sigmas[1])
    for order in (records, records[::-1]):
        assert sweep.best(order)["name"] == expected
        assert sweep.best_within_energy(order)["name"] == expected
        path = write_records(tmp_path / "records.jsonl", order)
        out = tmp_path / "point.toml"
        assert sweep.adopt(path, out)["name"] == expected
        adopted = tomllib.loads(out.read_text())
        assert adopted["offset"] == {"measured_sigma_mv": sigma, "samples": 24, "corner": "ff_1v32_125"}
        assert strongarm.load_point(out)[4] == strongarm.Measured(sigma, 24, "ff_1v32_125")


@pytest.mark.parametrize("wrong", [(1, 2), (2, 1)])
def test_best_takes_fewer_wrong_decisions_before_a_better_score(wrong):
    records = [record("quick", delay=250.0, energy=120.0), record("sure", delay=340.0, energy=149.0)]
    records[0]["corners"]["ss_1v08_m40"]["wrong"] = wrong[0]
    records[1]["corners"]["ss_1v08_m40"]["wrong"] = wrong[1]
    expected = "quick" if wrong[0] < wrong[1] else "sure"
    for order in (records, records[::-1]):
        assert sweep.best(order)["name"] == expected


def test_best_among_kept_points_ignores_the_sigma():
    records = [record("quiet", delay=330.0, energy=140.0, offset=2.5), record("quick", delay=250.0, energy=120.0,
                                                                              offset=3.5)]
    for order in (records, records[::-1]):
        assert sweep.best(order)["name"] == "quick"


# OFFSET MEASUREMENT
def corner_figures(memory_wrong=0):
    return {"delay_ps": 250.0, "energy_fj": 120.0, "clock_fj": 30.0, "wrong": 0, "memory_wrong": memory_wrong,
            "memory_range_wrong": memory_wrong, "wrong_cm450": 0, "wrong_cm1000": 0, "wrong_upper": 0,
            "delay_cm450_ps": 260.0, "trip_mv": None}


@pytest.fixture
def simulated(monkeypatch, no_build):
    """run_point with every corner's figures and trip points given, and the offset samples counted."""
    asked = {"seeds": [], "trips": []}

    def trip_points(folder, name):
        asked["trips"].append(name)
        return {"450": 0.05, "600": -0.05, "1000": 0.15}

    monkeypatch.setattr(sweep, "simulate", lambda folder, name: corner_figures())
    monkeypatch.setattr(sweep, "trip_points", trip_points)
    return asked


def samples_of(asked, values):
    def offset_sample(folder, seed):
        asked["seeds"].append(seed)
        return values[seed - 1]
    return offset_sample


@pytest.mark.parametrize(("scale", "passed"), [(3.45, True), (3.55, False)])
def test_point_measures_its_offset_and_then_its_trip_points(tmp_path, monkeypatch, simulated, scale, passed):
    # 24 samples at +-1 have a sample sigma of sqrt(24 / 23)
    values = [scale * (-1) ** seed / (24 / 23) ** 0.5 for seed in range(1, 25)]
    monkeypatch.setattr(sweep, "offset_sample", samples_of(simulated, values))
    found = sweep.run_point(sweep.Point("case", START), tmp_path, data())
    assert found["status"] == "ok"
    assert simulated["seeds"] == list(range(1, 25))
    assert found["measured_sigma_mv"] == pytest.approx(scale)
    assert found["measured_samples"] == 24
    assert found["predicted_sigma_mv"]["ff_1v32_125"] > sweep.OFFSET_TARGET_MV
    assert sweep.passes(found)["offset"] is passed
    # the trip points are measured only on a point that keeps the offset row
    assert (simulated["trips"] == list(sweep.CORNERS)) is passed
    assert (found["corners"]["tt"]["trip_mv"] is not None) is passed
    assert sweep.check_record(json.loads((tmp_path / "case" / sweep.RECORD).read_text())) == found


def test_point_that_misses_a_gated_row_is_not_measured(tmp_path, monkeypatch, simulated):
    monkeypatch.setattr(sweep, "simulate", lambda folder, name: corner_figures(memory_wrong=int(name == "tt")))
    monkeypatch.setattr(sweep, "offset_sample", samples_of(simulated, [1.0] * 24))
    found = sweep.run_point(sweep.Point("case", START), tmp_path, data())
    assert found["status"] == "ok" and found["measured_sigma_mv"] is None and found["measured_samples"] is None
    assert simulated == {"seeds": [], "trips": []}
    assert sweep.passes(found)["offset"] is False


def test_run_of_fewer_corners_measures_no_offset(tmp_path, monkeypatch, simulated):
    monkeypatch.setattr(sweep, "offset_sample", samples_of(simulated, [1.0] * 24))
    found = sweep.run_point(sweep.Point("case", START), tmp_path, data(), corners=("tt", "ff_1v32_125"))
    assert found["status"] == "ok" and found["measured_sigma_mv"] is None
    assert simulated["seeds"] == []


def offset_logs(failing_seed):
    """A stand-in for ngspice: every offset run prints a search, and failing_seed's one beyond the bounds."""
    def run(deck, folder, may_fail=()):
        assert sweep.OFFSET_BENCH.read_text().split("\n")[0] == deck.split("\n")[0]
        assert ".option seed=" in deck and deck.rstrip().endswith(".param cm=0.6\n.end")
        assert ".lib " in deck and "mos_ff_mismatch" in deck and ".temp 125" in deck
        case = "offset_beyond_bounds.txt" if f".option seed={failing_seed}\n" in deck else "offset_search.txt"
        return (SWEEP_CASES / case).read_text()
    return run


def test_offset_sample_reads_the_search(tmp_path, monkeypatch, no_build):
    monkeypatch.setattr(sweep.spice, "run", offset_logs(None))
    sweep.build(tmp_path)
    assert sweep.offset_sample(tmp_path, 3) == pytest.approx(2.2949, abs=1e-4)
    assert sweep.measure_offset(tmp_path) == (0.0, 24)


def test_sample_whose_search_fails_fails_the_point(tmp_path, monkeypatch, simulated):
    monkeypatch.setattr(sweep.spice, "run", offset_logs(7))
    found = sweep.run_point(sweep.Point("case", START), tmp_path, data())
    assert found["status"].startswith("failed: ff_1v32_125: the offset of seed 7 can't be found: ")
    assert "both decide negative" in found["status"]
    assert sweep.passes(found) == dict.fromkeys(sweep.ROWS, False)
    assert simulated["trips"] == []


def test_offset_sample_fails_without_a_netlist(tmp_path):
    with pytest.raises(sweep.SweepError, match="ff_1v32_125: the offset of seed 1 can't be found"):
        sweep.offset_sample(tmp_path, 1)


# FRONT AND BEST
def test_front_and_best_in_either_order():
    records = [
        record("fast", delay=250.0, energy=160.0),
        record("frugal", delay=320.0, energy=120.0),
        record("middle", delay=300.0, energy=140.0),
        record("beaten", delay=330.0, energy=145.0),
        record("unresolved", delay=None, energy=100.0),
    ]
    for order in (records, records[::-1]):
        assert names(sweep.front(order)) == ["unresolved", "frugal", "middle", "fast"]
        assert sweep.best(order)["name"] == "frugal"
        assert sweep.best_within_energy(order)["name"] == "middle"


def test_best_leaves_out_a_point_that_misses_a_kept_row():
    records = [record("large", delay=200.0, energy=100.0, area=400.01), record("small", delay=340.0, energy=140.0),
               record("forgets", delay=200.0, energy=100.0, memory_wrong=1),
               record("wavers", delay=200.0, energy=100.0, wrong_upper=1)]
    for order in (records, records[::-1]):
        assert sweep.best(order)["name"] == "small"
        assert sweep.best_within_energy(order)["name"] == "small"


@pytest.mark.parametrize("energies", [(120.0, 130.0), (130.0, 120.0)])
def test_best_breaks_a_tie_of_score_by_energy(energies):
    # Both score 1.0 on delay, so the lower energy wins whichever comes first.
    records = [record("one", delay=350.0, energy=energies[0]), record("two", delay=350.0, energy=energies[1])]
    expected = "one" if energies[0] < energies[1] else "two"
    assert sweep.best(records)["name"] == sweep.best(records[::-1])["name"] == expected


def test_best_within_energy_is_none_over_the_limit():
    assert sweep.best_within_energy([record("hungry", energy=150.01)]) is None


# OPTIMISER
def moved(point, found):
    """{group: [new size, ...]} of the neighbours, each of which must move exactly one group."""
    moves = {}
    for candidate in found:
        groups = [group for group in strongarm.GROUPS if candidate.groups[group] != point.groups[group]]
        assert len(groups) == 1, (candidate.name, groups)
        moves.setdefault(groups[0], []).append(candidate.groups[groups[0]])
    return {group: sorted(sizes) for group, sizes in moves.items()}


def test_neighbours_step_each_group_once_along_its_ladder():
    point = sweep.check_point(sweep.Point("start", START))
    found = sweep.neighbours(point)
    moves = moved(point, found)
    # Four units of 2.5 um go to six of 1.75 um, the step nearest the same width.
    assert moves["input"] == [(1.75, 6, 0.26), (2.25, 4, 0.26), (2.75, 4, 0.26)]
    assert moves["tail"] == [(1.5, 2, 0.13), (2.5, 2, 0.13)]
    assert moves["pinput"] == [(0.6, 4, 0.13), (1.0, 4, 0.13), (1.2, 2, 0.13)]
    assert moves["latch_n"] == [(0.6, 4, 0.26), (0.8, 2, 0.26), (1.2, 2, 0.26)]
    assert moves["clkb_n"] == [(0.2, 2, 0.13), (0.3, 2, 0.13)]
    assert sorted(moves) == sorted(strongarm.GROUPS)
    assert len({candidate.name for candidate in found}) == len(found)
    assert all(candidate.name == sweep.point_name(candidate.groups) for candidate in found)


def test_neighbours_keep_every_length():
    point = sweep.check_point(sweep.Point("start", START | {"tail": (2.0, 2, 0.5), "assist": (1.0, 1, 0.18)}))
    for candidate in sweep.neighbours(point):
        assert {group: size[2] for group, size in candidate.groups.items()} == \
            {group: size[2] for group, size in point.groups.items()}


def test_finger_off_its_ladder_moves_to_the_nearest_step():
    point = sweep.check_point(sweep.Point("start", START | {"input": (2.6, 4, 0.26)}))
    assert moved(point, sweep.neighbours(point))["input"] == [(1.75, 6, 0.26), (2.5, 4, 0.26)]


def test_ladders_cover_the_groups_and_hold_what_the_layout_draws():
    for table in (sweep.LADDERS, sweep.UNIT_CHOICES, sweep.LETTERS):
        assert list(table) == list(strongarm.GROUPS)
    assert len(set(sweep.LETTERS.values())) == len(sweep.LETTERS)
    for group in strongarm.GROUPS:
        for finger in sweep.LADDERS[group]:
            for units in sweep.UNIT_CHOICES[group]:
                sweep.check_point(sweep.Point("step", START | {group: (finger, units, START[group][2])}))


# NAMES
def test_point_name_spells_a_group_with_its_length():
    assert sweep.spelled("input", (2.5, 4, 0.26)) == "i2d5x4l26"
    assert sweep.spelled("ptail", (1.0, 2, 1.0)) == "pt1x2l100"


def test_point_name_keeps_the_name_rule_and_tells_points_apart():
    name = sweep.point_name(START)
    assert sweep.NAME.fullmatch(name) and len(name) <= 64
    assert name.startswith("t2x2l13-i2d5x4l26-n1x2l26-")
    assert name == sweep.point_name(dict(reversed(START.items())))
    # Points that differ only in the last group, or only in a length, must not share a folder.
    others = [START | {"assist": (1.2, 1, 0.13)}, START | {"assist": (1.0, 1, 0.14)}, START | {"tail": (2.0, 2, 0.14)}]
    names = {name, *(sweep.point_name(groups) for groups in others)}
    assert len(names) == 4
    assert all(sweep.NAME.fullmatch(found) and len(found) <= 64 for found in names)


def test_long_sizes_still_fit_the_name_rule():
    groups = {group: (10.0, 16, 10.0) for group in strongarm.GROUPS}
    name = sweep.point_name(groups)
    assert sweep.NAME.fullmatch(name) and len(name) <= 64


def test_optimise_follows_the_best_point_for_its_rounds(monkeypatch, tmp_path):
    # A stand-in sweep scores a point by its tail finger alone, so the wider the better.
    runs = []

    def fake_sweep(points, out, data, jobs, source=None, echo=print):
        runs.append(len(points))
        made = []
        for point in sorted(points, key=lambda point: point.name):
            made.append(record(point.name, energy=400.0 - 50 * point.groups["tail"][0]) | {
                "groups": sweep.groups_record(point)})
        return made

    monkeypatch.setattr(sweep, "sweep", fake_sweep)
    start = sweep.check_point(sweep.Point("start", START))
    records = sweep.optimise([start], tmp_path, {}, 1, 3, echo=lambda text: None)
    chosen = sweep.best(records)
    assert chosen["groups"]["tail"] == {"finger_w": 3.0, "units": 2, "l": 0.13}
    assert len(runs) == 3 and runs[0] == 1 and runs[1] < runs[2]
    with pytest.raises(sweep.SweepError, match="rounds"):
        sweep.optimise([start], tmp_path, {}, 1, 0)


# POINTS FILE
def test_points_file_reads():
    points = sweep.load_points(SWEEP_CASES / "points_complementary.toml")
    assert [point.name for point in points] == ["base", "wide_input"]
    assert points[0].groups == START
    assert points[1].groups["input"] == (2.5, 6, 0.26)


def test_starting_points_of_the_reach_study_read(root):
    points = sweep.load_points(root / "designs" / "strongarm" / "reach_points.toml")
    assert points[0].name == "part3_start"
    assert len({tuple(sorted(point.groups.items())) for point in points}) == len(points)


@pytest.mark.parametrize(("old", "new", "message"), [
    ('name = "wide_input"', 'name = "base"', "point base is given twice"),
    ("latch_p = [0.8, 2, 0.13]\n", "", "point base lacks the group latch_p"),
    ("input = [2.5, 4, 0.26]", "input = [2.5, 3, 0.26]", "point base: input units must be even"),
    ("tail = [2.0, 2, 0.13]", "tail = [2.005, 2, 0.13]", "point base: tail finger_w 2.005 um is off the"),
    ("input = [2.5, 4, 0.26]", "input = [2.5, 4, 0.265]", "point base: input l 0.265 um is off the"),
    ("clkb_n = [0.25, 2, 0.13]", "clkb_n = [0.25, 2]", "clkb_n must be [finger_w, units, l], not [0.25, 2]"),
    ("assist = [1.0, 1, 0.13]", "assist = [1.0, 1, 0.13]\nassist_l = 0.13", "point base has an unknown key 'assist_l'"),
    ("[[point]]", "[[point]", "can't read the points"),
])
def test_points_file_refuses_a_bad_point(tmp_path, old, new, message):
    path = tmp_path / "points.toml"
    path.write_text(points_text((old, new)))
    with pytest.raises(sweep.SweepError, match=re.escape(message)):
        sweep.load_points(path)


def test_missing_points_file_is_refused(tmp_path):
    with pytest.raises(sweep.SweepError, match="no such points file"):
        sweep.load_points(tmp_path / "absent.toml")


def test_unit_rules_cover_the_groups():
    assert sorted(sweep.PAIR_GROUPS + sweep.CENTRE_GROUPS + sweep.END_GROUPS) == sorted(strongarm.GROUPS)


@pytest.mark.parametrize(("group", "size", "message"), [
    ("reset_out", (0.8, 2, 0.13), "reset_out units must be 1"),
    ("assist", (1.0, 2, 0.13), "assist units must be 1"),
    ("tail", (2.0, 1, 0.13), "tail units must be 2"),
    ("ptail", (1.0, 4, 0.13), "ptail units must be 2"),
    ("clkb_p", (0.5, 3, 0.13), "clkb_p units must be 2"),
    ("pinput", (0.8, 3, 0.13), "pinput units must be even"),
    ("latch_n", (1.0, 0, 0.26), "latch_n units must be a whole number from 1 to 16"),
    ("input", (2.5, 4), "input must be (finger_w, units, l)"),
    ("input", (2.5, 4, 0.12), "input l must be a gate length of 0.13 to 10 um"),
])
def test_point_the_layout_cannot_draw_is_refused(group, size, message):
    with pytest.raises(sweep.SweepError, match=rf"point odd: {re.escape(message)}"):
        sweep.check_point(sweep.Point("odd", START | {group: size}))


@pytest.mark.parametrize(("group", "size"), [("pinput", (0.8, 2, 0.13)), ("input", (2.5, 16, 10.0)),
                                             ("tail", (2.0, 2, 0.13)), ("preset", (0.5, 1, 0.13))])
def test_point_at_a_unit_rule_is_taken(group, size):
    assert sweep.check_point(sweep.Point("even", START | {group: size})).groups[group] == size


def test_point_of_other_groups_is_refused():
    groups = {group: size for group, size in START.items() if group != "preset"}
    with pytest.raises(sweep.SweepError, match="point less must give exactly the groups"):
        sweep.check_point(sweep.Point("less", groups))


def test_odd_pair_is_refused_before_building(tmp_path):
    with pytest.raises(sweep.SweepError, match="point odd: latch_p units must be even"):
        sweep.run_point(sweep.Point("odd", START | {"latch_p": (0.8, 3, 0.13)}), tmp_path, {}, corners=("tt",))
    assert not (tmp_path / "odd").exists()


# REPORT AND ADOPT
def bad_records(folder, case):
    """A records file that report and adopt must refuse, and the line and message they must give."""
    path = folder / f"records_{case}.jsonl"
    good = json.dumps(record("base"))
    if case == "garbled":
        path.write_text(good + "\n" + json.dumps(record("wide_input"))[:-40] + "\n")
        return path, f"{path}:2: not a JSON record"
    if case == "lacking":
        lacking = record("base")
        del lacking["area_um2"]
        path.write_text(json.dumps(lacking) + "\n")
        return path, f"{path}:1: record base lacks the field area_um2"
    if case == "lengthless":
        lengthless = record("base")
        del lengthless["groups"]["input"]["l"]
        path.write_text(good.replace('"base"', '"first"', 1) + "\n" + json.dumps(lengthless) + "\n")
        return path, f"{path}:2: record base: group input lacks a finger_w, units or l number"
    return path, "can't read the records"


@pytest.mark.parametrize("case", ["none", "garbled", "lacking", "lengthless"])
@pytest.mark.parametrize("command", ["report", "adopt"])
def test_report_and_adopt_refuse_a_bad_records_file(tmp_path, capsys, case, command):
    path, message = bad_records(tmp_path, case)
    arguments = [command, "--records", str(path)]
    out = tmp_path / "point.toml"
    if command == "adopt":
        arguments += ["--out", str(out)]
    assert sweep.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_report_and_adopt_take_the_best_point(tmp_path, capsys):
    path = write_records(tmp_path / "records.jsonl", [
        record("frugal", delay=320.0, energy=120.0), record("middle", delay=300.0, energy=140.0),
        sweep.blank_record(sweep.Point("broken", START), tuple(sweep.CORNERS))])
    assert sweep.main(["report", "--records", str(path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("| point | tail | input | latch_n |")
    table = [line for line in lines if line.startswith("|")]
    assert len(table) == 5 and all(line.count("|") == lines[0].count("|") for line in table)
    assert any(line.startswith("| broken | 2x2 at 0.13 | 2.5x4 at 0.26 |") and "failed: not run" in line
               for line in lines)
    assert "Best: frugal, score 0.914 (320.0 ps at ss_1v08_m40, 120.0 fJ at ff_1v32_125)" in lines
    columns = [cell.strip() for cell in lines[0].split("|")]
    frugal = [cell.strip() for cell in next(line for line in lines if line.startswith("| frugal ")).split("|")]
    assert frugal[columns.index("predicted sigma mV")] == "4.31"
    assert frugal[columns.index("measured sigma mV")] == "3.00"

    out = tmp_path / "reach_point.toml"
    assert sweep.main(["adopt", "--records", str(path), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(f"# Generated by designs.strongarm.sizing.sweep from {path.as_posix()} (make reach). ")
    assert "\n[group.input]\nfinger_w = 2.5\nunits = 4\nl = 0.26\n" in text
    assert "3.00 mV offset sigma measured at ff_1v32_125 (4.31 mV predicted)" in text
    assert text.endswith(f"\n\n# Sample sigma of the extracted block's offset over 24 mismatch seeds at 0.6 V "
                         f"common mode, from {path.as_posix()}\n[offset]\nmeasured_sigma_mv = 3.000\nsamples = 24\n"
                         f'corner = "ff_1v32_125"\n')
    name, finger_w, units, lengths, measured = strongarm.load_point(out)
    assert (name, finger_w["M1"], units["M1"], units["M9"], units["MP1"]) == ("frugal", 2.5, 4, 1, 4)
    assert lengths == {group: size[2] for group, size in START.items()}
    assert measured == strongarm.Measured(3.0, 24, "ff_1v32_125")


def test_adopt_fails_without_a_kept_point(tmp_path, capsys):
    path = write_records(tmp_path / "records.jsonl", [record("large", area=400.01)])
    assert sweep.main(["adopt", "--records", str(path), "--out", str(tmp_path / "point.toml")]) == 1
    assert "none can be adopted" in capsys.readouterr().err


# REAL POINT
def test_adopted_point_end_to_end_at_typical(tmp_path, pdk_root, extracted):
    for tool in ("xschem", "klayout", "signoff", "ngspice"):
        require_tool(tool)
    name, finger_w, units, lengths, _ = strongarm.load_point(ROOT / "designs" / "strongarm" / "reach_point.toml")
    groups = {group: (finger_w[members[0]], units[members[0]], lengths[group])
              for group, members in strongarm.GROUPS.items()}
    point = sweep.Point(name, groups)

    found = sweep.run_point(point, tmp_path, data(), corners=("tt",))
    assert found["status"] == "ok", found["status"]
    typical = found["corners"]["tt"]
    assert 0 < found["area_um2"] <= 1000
    assert found["measured_sigma_mv"] is None and found["measured_samples"] is None
    sized = tomllib.loads((tmp_path / name / sweep.SIZES).read_text())["device"]
    assert [sized[device]["l"] for device in ("M1", "M3", "M5")] == [lengths["input"], lengths["latch_n"],
                                                                       lengths["latch_p"]]

    said = []
    assert sweep.sweep([point], tmp_path, data(), 1, corners=("tt",), echo=said.append) == [found]
    assert said == [f"{name}: reused, ok"]
    assert json.loads((tmp_path / "records.jsonl").read_text()) == found

    # The sweep's own build must simulate as make test's build of the committed sizes does.
    with open(ROOT / "designs" / "strongarm" / "sizes.toml", "rb") as handle:
        committed = tomllib.load(handle)["device"]
    drawn = {device: {"finger_w": sized[device]["finger_w"], "units": sized[device]["units"],
                      "l": sized[device]["l"]} for device in sized}
    held = {device: {key: entry.get(key) for key in ("finger_w", "units", "l")} for device, entry in committed.items()}
    if held != drawn:
        pytest.fail("designs/strongarm/sizes.toml does not hold the sizes of designs/strongarm/reach_point.toml; "
                    "run make views")
    corner = sweep.CORNERS["tt"]
    text = spice.run(spice.bench_deck(sweep.BENCH, extracted, corner), tmp_path / "reference", may_fail=sweep.MAY_FAIL)
    reference = sweep.figures(text, corner.vdd)
    assert typical["delay_ps"] == pytest.approx(reference["delay_ps"], rel=0.005)
    assert typical["energy_fj"] == pytest.approx(reference["energy_fj"], rel=0.005)
    assert typical["wrong"] == reference["wrong"] and typical["memory_wrong"] == reference["memory_wrong"]


@pytest.mark.parametrize("trip", [{"450": 0.1, "600": 0.1}, {"450": 0.1, "600": "x", "1000": 0.1}, [0.1, 0.1, 0.1]])
def test_garbled_trip_points_are_refused(trip):
    garbled = record("garbled")
    garbled["corners"]["tt"]["trip_mv"] = trip
    with pytest.raises(sweep.SweepError, match="trip_mv must map"):
        sweep.check_record(garbled)


@pytest.mark.parametrize("value", [None, 0.5, "0"])
def test_record_without_a_whole_range_memory_count_is_refused(value):
    garbled = record("garbled")
    garbled["corners"]["tt"]["memory_range_wrong"] = value
    with pytest.raises(sweep.SweepError, match="tt memory_range_wrong is not a number"):
        sweep.check_record(garbled)
    del garbled["corners"]["tt"]["memory_range_wrong"]
    with pytest.raises(sweep.SweepError, match="tt lacks the field memory_range_wrong"):
        sweep.check_record(garbled)


def test_unmeasured_trip_points_fail_their_row():
    unmeasured = record("unmeasured")
    unmeasured["corners"]["ff_1v32_125"]["trip_mv"] = None
    assert sweep.passes(unmeasured)["trip_point"] is False
    assert sweep.best([unmeasured]) is None


def test_trip_points_fail_without_a_netlist(tmp_path):
    with pytest.raises(sweep.SweepError, match="tt: the trip point at 0.45 V can't be found"):
        sweep.trip_points(tmp_path, "tt")
