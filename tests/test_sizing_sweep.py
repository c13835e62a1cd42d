import json
import shutil
import tomllib

import pytest

from conftest import ROOT, require_tool
from yamp import spice
from yamp.sizing import devices, strongarm, sweep

CASES = ROOT / "tests" / "cases"
SWEEP_CASES = CASES / "sweep"
DATA = ROOT / "build" / "sizing" / "devices.json"
CURRENT = {"tail": (2.4, 2), "input": (3.85, 4), "latch_n": (2.0, 2), "latch_p": (1.2, 2), "reset_pq": (1.0, 1),
           "reset_out": (1.0, 1)}


# HELPERS
def record(name, delay=300.0, energy=140.0, offset=3.0, area=380.0, memory_wrong=0, wrong_upper=0, trip_off=0):
    """An ok record whose slow-corner delay, fast-corner energy, offset, area and memory are given."""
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
    return {"name": name, "status": "ok", "groups": sweep.groups_record(sweep.Point(name, CURRENT)),
            "area_um2": area, "offset_sigma_mv": offset, "predicted_sigma_mv": dict.fromkeys(sweep.CORNERS, offset),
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
    found = sweep.run_point(sweep.Point("case", CURRENT), tmp_path, data(), corners=("tt",))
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
    found = sweep.run_point(sweep.Point("case", CURRENT), tmp_path, data(), corners=("tt",))
    assert found["status"].startswith("failed: tt: ") and reason in found["status"]
    assert found["corners"]["tt"] is None


def test_failed_point_is_not_reused(tmp_path, monkeypatch, no_build):
    monkeypatch.setattr(sweep, "run_bench", log_from(None))
    point = sweep.Point("case", CURRENT)
    sweep.run_point(point, tmp_path, data(), corners=("tt",))
    assert sweep.reusable(tmp_path / "case", point, ("tt",)) is None


def test_sweep_records_a_failed_worker_and_the_points_over_its_limit(tmp_path, capsys):
    # Device data without the slow corner fails every point in its worker, before any tool runs.
    partial = data()
    partial = partial | {"corners": {name: values for name, values in partial["corners"].items()
                                     if name != sweep.DELAY_CORNER}}
    points = [sweep.Point(name, CURRENT) for name in ("b", "a", "c")]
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
    ("trip_point", {"trip_off": 2}, {"trip_off": 3}),
])
def test_point_just_past_a_limit_fails_its_row(row, at, past):
    assert sweep.passes(record("at", **at)) == dict.fromkeys(sweep.ROWS, True)
    assert sweep.passes(record("past", **past)) == {name: name != row for name in sweep.ROWS}


def test_unresolved_delay_fails_its_row():
    assert sweep.passes(record("slow", delay=None))["delay"] is False


def test_failed_point_passes_no_row():
    failed = sweep.blank_record(sweep.Point("broken", CURRENT), tuple(sweep.CORNERS))
    assert sweep.passes(failed) == dict.fromkeys(sweep.ROWS, False)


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
def test_neighbours_step_each_group_once_along_its_ladder():
    point = sweep.check_point(sweep.Point("start", CURRENT))
    found = sweep.neighbours(point)
    moved = [[group for group in strongarm.GROUPS if candidate.groups[group] != CURRENT[group]] for candidate in found]
    assert all(len(groups) == 1 for groups in moved)
    inputs = sorted(candidate.groups["input"] for candidate in found if moved[found.index(candidate)] == ["input"])
    # 3.85 um is off the ladder, so it moves to the nearest step, and four units go to six.
    assert inputs == [(2.6, 6), (3.9, 4)]
    tails = sorted(candidate.groups["tail"] for candidate in found if moved[found.index(candidate)] == ["tail"])
    assert tails == [(1.2, 4), (2.0, 2), (3.2, 2)]
    assert len({candidate.name for candidate in found}) == len(found)
    assert all(candidate.name == sweep.point_name(candidate.groups) for candidate in found)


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
    start = sweep.check_point(sweep.Point("start", CURRENT))
    records = sweep.optimise([start], tmp_path, {}, 1, 3, echo=lambda text: None)
    chosen = sweep.best(records)
    assert chosen["groups"]["tail"] == {"finger_w": 4.0, "units": 2}
    assert len(runs) == 3 and runs[0] == 1 and runs[1] < runs[2]
    with pytest.raises(sweep.SweepError, match="rounds"):
        sweep.optimise([start], tmp_path, {}, 1, 0)


# POINTS FILE
def test_points_file_reads():
    points = sweep.load_points(SWEEP_CASES / "points.toml")
    assert [point.name for point in points] == ["base", "wide_input"]
    assert points[1].groups["input"] == (2.5, 6)


@pytest.mark.parametrize(("case", "message"), [
    ("points_duplicate.toml", "point base is given twice"),
    ("points_missing_group.toml", "point base lacks the group latch_p"),
    ("points_odd_input.toml", "point base: input units must be even"),
    ("points_bad_number.toml", "point base: tail finger_w 2.405 um is off the kit's 10 nm grid"),
    ("points_none.toml", "no such points file"),
])
def test_points_file_refuses_a_bad_point(case, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.load_points(SWEEP_CASES / case)


def test_reset_units_other_than_one_are_refused():
    with pytest.raises(sweep.SweepError, match="point double: reset_out units must be 1"):
        sweep.check_point(sweep.Point("double", CURRENT | {"reset_out": (1.0, 2)}))


def test_odd_pair_is_refused_before_building(tmp_path):
    with pytest.raises(sweep.SweepError, match="point odd: latch_p units must be even"):
        sweep.run_point(sweep.Point("odd", CURRENT | {"latch_p": (1.2, 3)}), tmp_path, {}, corners=("tt",))
    assert not (tmp_path / "odd").exists()


# REPORT AND ADOPT
@pytest.mark.parametrize(("case", "message"), [
    ("records_none.jsonl", "can't read the records"),
    ("records_garbled.jsonl", "records_garbled.jsonl:2: not a JSON record"),
    ("records_lacking.jsonl", "records_lacking.jsonl:1: record base lacks the field area_um2"),
])
@pytest.mark.parametrize("command", ["report", "adopt"])
def test_report_and_adopt_refuse_a_bad_records_file(tmp_path, capsys, case, message, command):
    arguments = [command, "--records", str(SWEEP_CASES / case)]
    out = tmp_path / "point.toml"
    if command == "adopt":
        arguments += ["--out", str(out)]
    assert sweep.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_report_and_adopt_take_the_best_point(tmp_path, capsys):
    path = write_records(tmp_path / "records.jsonl", [
        record("frugal", delay=320.0, energy=120.0), record("middle", delay=300.0, energy=140.0),
        sweep.blank_record(sweep.Point("broken", CURRENT), tuple(sweep.CORNERS))])
    assert sweep.main(["report", "--records", str(path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("| point | tail | input |")
    assert any(line.startswith("| broken |") and "failed: not run" in line for line in lines)
    assert "Best: frugal, score 0.914 (320.0 ps at ss_1v08_m40, 120.0 fJ at ff_1v32_125)" in lines

    out = tmp_path / "reach_point.toml"
    assert sweep.main(["adopt", "--records", str(path), "--out", str(out)]) == 0
    assert out.read_text().startswith(f"# Generated by yamp.sizing.sweep from {path.as_posix()} (make reach). ")
    name, finger_w, units = strongarm.load_point(out)
    assert (name, finger_w["M1"], units["M1"], units["M9"]) == ("frugal", 3.85, 4, 1)


def test_adopt_fails_without_a_kept_point(tmp_path, capsys):
    path = write_records(tmp_path / "records.jsonl", [record("large", area=400.01)])
    assert sweep.main(["adopt", "--records", str(path), "--out", str(tmp_path / "point.toml")]) == 1
    assert "none can be adopted" in capsys.readouterr().err


# REAL POINT
# The committed sizes give about 384 ps and 371 fJ at tt on the extracted netlist.
def test_current_sizes_end_to_end_at_typical(tmp_path, pdk_root, extracted):
    for tool in ("xschem", "klayout", "signoff", "ngspice"):
        require_tool(tool)
    with open(ROOT / "designs" / "strongarm" / "sizes.toml", "rb") as handle:
        committed = tomllib.load(handle)["device"]
    groups = {group: (committed[members[0]]["finger_w"], committed[members[0]]["units"])
              for group, members in strongarm.GROUPS.items()}
    point = sweep.Point("current", groups)

    found = sweep.run_point(point, tmp_path, data(), corners=("tt",))
    assert found["status"] == "ok", found["status"]
    typical = found["corners"]["tt"]

    # The sweep's own build of the committed sizes must simulate as make test's build does.
    corner = sweep.CORNERS["tt"]
    text = spice.run(spice.bench_deck(sweep.BENCH, extracted, corner), tmp_path / "reference", may_fail=sweep.MAY_FAIL)
    reference = sweep.figures(text, corner.vdd)
    assert typical["delay_ps"] == pytest.approx(reference["delay_ps"], rel=0.005)
    assert typical["energy_fj"] == pytest.approx(reference["energy_fj"], rel=0.005)
    assert typical["wrong"] == reference["wrong"] and typical["memory_wrong"] == reference["memory_wrong"]
    assert 0 < found["area_um2"] <= 1000
    assert found["offset_sigma_mv"] == max(found["predicted_sigma_mv"].values())

    said = []
    assert sweep.sweep([point], tmp_path, data(), 1, corners=("tt",), echo=said.append) == [found]
    assert said == ["current: reused, ok"]
    assert json.loads((tmp_path / "records.jsonl").read_text()) == found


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
