import json
import re

import pytest

from conftest import ROOT
from designs.strongarm.study import front, front_plot, netlists

POINTS = ROOT / "designs" / "strongarm" / "study" / "front.toml"
CASES = ROOT / "tests" / "cases" / "front"
SA = {"tail": [1.0, 1, 0.13], "input": [1.88, 4, 0.2], "latch_n": [0.5, 1, 0.26], "latch_p": [0.5, 1, 0.13],
      "reset_pq": [0.15, 1, 0.13], "reset_out": [0.25, 1, 0.13]}
SECOND = {"clkb_n": [0.15, 1, 0.13], "clkb_p": [0.15, 1, 0.13], "pinput": [0.3, 4, 0.13],
          "preset": [0.15, 1, 0.13], "assist": [0.25, 1, 0.13]}
HEAD = ("main_scale = 0.5\n[wiring]\nsource = 'a case'\n[wiring.ff]\nP = 10.0\nQ = 10.0\nX = 4.0\nY = 4.0\n"
        "outp = 6.0\noutn = 6.0\nclk = 2.0\nclkb = 2.0\ntail = 8.0\n")


# WORST CORNER
def test_worst_corner_in_both_orders():
    corners = ("ff_1v32_125", "ss_1v32_m40")
    assert front.worst({"ff_1v32_125": 200.0, "ss_1v32_m40": 200.1}, corners) == ("ss_1v32_m40", 200.1)
    assert front.worst({"ff_1v32_125": 200.1, "ss_1v32_m40": 200.0}, corners) == ("ff_1v32_125", 200.1)
    assert front.worst({"ff_1v32_125": 200.0, "ss_1v32_m40": 200.1}, corners[::-1]) == ("ss_1v32_m40", 200.1)


def test_worst_corner_tie_goes_to_the_first_named():
    values = {"ff_1v32_125": 200.0, "ss_1v32_m40": 200.0}
    assert front.worst(values, ("ss_1v32_m40", "ff_1v32_125")) == ("ss_1v32_m40", 200.0)
    assert front.worst(values, ("ff_1v32_125", "ss_1v32_m40")) == ("ff_1v32_125", 200.0)


@pytest.mark.parametrize("values, message", [
    ({"ff_1v32_125": 200.0}, "no figure at ss_1v32_m40"),
    ({"ff_1v32_125": 200.0, "ss_1v32_m40": "200"}, "not a number"),
    ({"ff_1v32_125": 200.0, "ss_1v32_m40": float("nan")}, "not a number"),
    ({"ff_1v32_125": 200.0, "ss_1v32_m40": None}, "not a number"),
])
def test_worst_corner_refuses_missing_or_garbled(values, message):
    with pytest.raises(front.FrontError, match=message):
        front.worst(values, ("ff_1v32_125", "ss_1v32_m40"))


# FRONT
def test_front_in_both_orders():
    fast, slow = ("fast", 400.0, 300.0), ("slow", 500.0, 200.0)
    beaten = ("beaten", 450.0, 310.0)
    assert front.front([fast, slow, beaten]) == ["fast", "slow"]
    assert front.front([beaten, slow, fast]) == ["slow", "fast"]


def test_front_just_beaten_and_just_not():
    base = ("base", 400.0, 300.0)
    assert front.front([base, ("worse", 400.0, 300.01)]) == ["base"]
    assert front.front([base, ("slower", 400.01, 300.0)]) == ["base"]
    assert front.front([base, ("cheaper", 400.01, 299.99)]) == ["base", "cheaper"]
    assert front.front([("faster", 399.99, 300.01), base]) == ["faster", "base"]


def test_front_keeps_both_of_a_tie():
    assert front.front([("a", 400.0, 300.0), ("b", 400.0, 300.0)]) == ["a", "b"]
    assert front.front([("a", 400.0, 300.0), ("b", 400.0, 300.0), ("c", 399.0, 299.0)]) == ["c"]


def test_front_refuses_a_point_with_no_delay():
    with pytest.raises(front.FrontError, match="a has no delay and energy"):
        front.front([("a", None, 300.0), ("b", 400.0, 300.0)])


# RECORDS
def corner(delay=500.0, energy=200.0, wrong=0, memory=0):
    return {"delay_ps": delay, "energy_fj": energy, "clock_fj": 20.0, "wrong": wrong, "wrong_cm": {"450": wrong},
            "memory_wrong_cm": {"450": memory, "600": 0, "1000": 0}, "delay_cm_ps": {"600": delay},
            "energy_cm_fj": {"600": energy, "1000": energy}}


def record(name, delay=500.0, energy=200.0, scale=0.5, main=True):
    return {"name": name, "candidate": "sa", "scale": scale, "main": main, "sizes": SA,
            "wiring_ff": {"P": 5.0}, "wiring_source": "a case", "inputs_sha": "0" * 16, "errors": [],
            "corners": {name: corner(delay, energy) for name in front.CORNERS}, "offsets_mv": {}}


def test_energy_is_the_worst_of_the_ten_corners_and_delay_the_cold_slow_one():
    entry = record("a")
    entry["corners"]["fs_1v32_125"]["energy_fj"] = 250.0
    entry["corners"]["ss_1v08_m40"]["energy_fj"] = 999.0  # not a 1.32 V corner
    entry["corners"]["ss_1v08_m40"]["delay_ps"] = 610.0
    entry["corners"]["tt"]["delay_ps"] = 100.0
    figure = front.figures(entry)
    assert (figure["energy_fj"], figure["energy_corner"], figure["delay_ps"]) == (250.0, "fs_1v32_125", 610.0)
    assert len(figure["energy_by_corner_fj"]) == 10 and len(figure["memory_wrong"]) == 12


def test_offset_samples_give_sigma_and_a_short_set_fails():
    entry = record("a")
    entry["offsets_mv"] = {"ff_1v32_125": [1.0, -1.0] * 20}
    figure = front.figures(entry)
    assert figure["sigma_mv"]["ff_1v32_125"] == pytest.approx((40 / 39) ** 0.5)
    assert figure["mean_mv"]["ff_1v32_125"] == pytest.approx(0.0)
    entry["offsets_mv"] = {"ff_1v32_125": [1.0, -1.0] * 19 + [1.0]}
    with pytest.raises(front.FrontError, match="39 offset samples at ff_1v32_125"):
        front.figures(entry)


def test_failed_run_and_missing_corner_fail():
    entry = record("a")
    entry["errors"] = ["a at tt: ngspice failed"]
    with pytest.raises(front.FrontError, match="a has failed runs"):
        front.figures(entry)
    with pytest.raises(front.FrontError, match="failed runs"):
        front.summary([record("b"), entry], "case")
    entry = record("a")
    del entry["corners"]["sf_1v32_m40"]
    with pytest.raises(front.FrontError, match="no run at sf_1v32_m40"):
        front.figures(entry)
    entry = record("a")
    del entry["corners"]["tt"]["memory_wrong_cm"]
    with pytest.raises(front.FrontError, match="garbled"):
        front.figures(entry)


def test_front_takes_only_main_points_that_decide_everything():
    good, slow_cheap = record("good", 500.0, 200.0), record("slow_cheap", 600.0, 150.0)
    wrong_low = record("wrong_low", 400.0, 100.0)
    wrong_low["corners"]["ss_1v32_m40"]["wrong"] = 1
    memory = record("memory", 400.0, 100.0)
    memory["corners"]["tt"]["memory_wrong_cm"]["450"] = 1
    unresolved = record("unresolved", 400.0, 100.0)
    unresolved["corners"]["ss_1v08_m40"]["delay_ps"] = None
    sensitivity = record("sensitivity", 300.0, 90.0, scale=0.0, main=False)
    # A wrong memory pair away from the judged corners is reported but does not bar the front.
    fast_memory = record("fast_memory", 450.0, 260.0)
    fast_memory["corners"]["ff_1v32_125"]["memory_wrong_cm"]["1000"] = 1
    records = [good, slow_cheap, wrong_low, memory, unresolved, sensitivity, fast_memory]
    assert front.front_of(records) == ["good", "slow_cheap", "fast_memory"]
    assert front.front_of(records[::-1]) == ["fast_memory", "slow_cheap", "good"]


def test_records_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(front.FrontError, match="can't read"):
        front.load_records(tmp_path / "nothing.jsonl")
    with pytest.raises(front.FrontError, match="line 2 is not JSON"):
        front.load_records(CASES / "records_garbled.jsonl")
    path = tmp_path / "records.jsonl"
    entry = record("a")
    del entry["inputs_sha"]
    path.write_text(json.dumps(entry) + "\n")
    with pytest.raises(front.FrontError, match="lacks inputs_sha"):
        front.load_records(path)
    assert front.main(["report", "--records", str(CASES / "records_garbled.jsonl")]) == 1


def test_summary_marks_the_front_and_keeps_its_format(tmp_path):
    records = [record("a", 500.0, 200.0), record("b", 510.0, 210.0), record("c", 600.0, 150.0)]
    records[0]["offsets_mv"] = {"ff_1v32_125": [0.5, -0.5] * 20, "ss_1v08_m40": [1.0, -1.0] * 20}
    content = front.summary(records, "case")
    assert [point["front"] for point in content["points"]] == [True, False, True]
    path = tmp_path / "summary.json"
    front.write_summary(content, path)
    again = json.loads(path.read_text())
    assert again["points"][0]["sigma_mv"] == {"ff_1v32_125": 0.506, "ss_1v08_m40": 1.013}
    assert again["points"][1]["sigma_mv"] == {}
    assert set(again) == {"generator", "run", "wiring_source", "points"}


def test_committed_summary_is_small_and_whole():
    path = CASES / "summary.json"
    assert path.stat().st_size < 200_000
    content = front_plot.load_summary(path)
    assert content["generator"].startswith("python3 -m designs.strongarm.study.front summary")
    keys = {"name", "candidate", "sizes", "scale", "wiring_ff", "delay_ps", "energy_fj", "energy_corner",
            "energy_by_corner_fj", "energy_cm_fj_ff_1v32_125", "delay_cm_ps_ss_1v08_m40", "wrong",
            "memory_wrong", "sigma_mv", "mean_mv", "front"}
    assert all(set(point) == keys for point in content["points"])
    on_front = [point for point in content["points"] if point["front"]]
    assert on_front and all(set(point["sigma_mv"]) >= set(front.OFFSET_CORNERS) for point in on_front)


# POINTS
def points_file(tmp_path, body):
    path = tmp_path / "points.toml"
    path.write_text(HEAD + "[point]\n" + body)
    return path


def inline(sizes):
    return "{" + ", ".join(f"{group} = {size}" for group, size in sizes.items()) + "}"


def test_like_starts_from_the_sizes_above_and_wires_only_own_nodes(tmp_path):
    path = points_file(tmp_path, f"a = {{candidate = 'sa', scale = 0.5, sizes = {inline(SA)}}}\n"
                                 f"b = {{like = 'a', candidate = 'sa_clkp', scale = 0.25, sizes = {inline(SECOND)}}}\n")
    first, second = front.load_points(path)
    assert first["main"] and not second["main"]
    assert second["sizes"]["input"] == (1.88, 4, 0.2) and second["sizes"]["pinput"] == (0.3, 4, 0.13)
    assert first["wiring_ff"] == {"P": 5.0, "Q": 5.0, "outp": 3.0, "outn": 3.0, "clk": 1.0, "tail": 4.0}
    assert second["wiring_ff"]["X"] == 1.0 and "tp" not in second["wiring_ff"]
    assert re.search(r"(?m)^Cw_X X vss 1\.000f$", front.cell(second))


@pytest.mark.parametrize("body, message", [
    ("b = {like = 'a', scale = 0.5}\n", "like names no point above it"),
    ("a = {candidate = 'sa', scale = 0.5, size = {}}\n", "unknown keys size"),
    (f"a = {{candidate = 'sa', scale = 2.01, sizes = {inline(SA)}}}\n", "scale must be 0 to 2"),
    (f"a = {{candidate = 'sa', scale = -0.01, sizes = {inline(SA)}}}\n", "scale must be 0 to 2"),
    (f"a = {{candidate = 'sa', sizes = {inline(SA)}}}\n", "scale must be 0 to 2"),
    (f"a = {{candidate = 'sa_comp', scale = 0.5, sizes = {inline(SA)}}}\n", "missing"),
    (f"a = {{candidate = 'sa', scale = 0.5, sizes = {inline(SA)}, outside = {{delay_ps = 1}}}}\n",
     "outside must give exactly"),
    (f"a = {{candidate = 'nokit_latch', scale = 0.5, sizes = {inline(SA)}}}\n", "no candidate 'nokit_latch'"),
])
def test_bad_points_are_refused(tmp_path, body, message):
    with pytest.raises(front.FrontError, match=re.escape(message)):
        front.load_points(points_file(tmp_path, body))


def test_a_node_missing_from_the_wiring_table_is_refused(tmp_path):
    sizes = dict(SA, **SECOND, ptail=[0.4, 1, 0.13])
    path = points_file(tmp_path, f"a = {{candidate = 'sa_comp', scale = 0.5, sizes = {inline(sizes)}}}\n")
    with pytest.raises(front.FrontError, match="no figure for tp"):
        front.load_points(path)
    path.write_text(path.read_text().replace("[wiring]\nsource = 'a case'\n", "[wiring]\n"))
    with pytest.raises(front.FrontError, match="must give a source"):
        front.load_points(path)


def test_finished_points_are_reused_and_only_the_front_is_sampled(tmp_path, monkeypatch):
    calls = []

    def decide(folder, corner_name, corners):
        calls.append(("decide", folder.name, corner_name))
        slow = folder.name == "b"
        return corner(600.0 if slow else 500.0, 250.0 if slow else 200.0)

    def offset(folder, corner_name, seed, corners):
        calls.append(("offset", folder.name, corner_name))
        return 1.0 if seed % 2 else -1.0

    monkeypatch.setattr(front.run, "decide_run", decide)
    monkeypatch.setattr(front.run, "offset_run", offset)
    path = points_file(tmp_path, f"a = {{candidate = 'sa', scale = 0.5, sizes = {inline(SA)}}}\n"
                                 f"b = {{like = 'a', scale = 0.5, sizes = {{tail = [2.0, 1, 0.13]}}}}\n")
    out = tmp_path / "out"
    front.run_points(front.load_points(path), out, 2)
    assert sum(kind == "decide" for kind, _, _ in calls) == 2 * len(front.CORNERS)
    assert {(name, corner_name) for kind, name, corner_name in calls if kind == "offset"} == \
        {("a", corner_name) for corner_name in front.OFFSET_CORNERS}
    assert len(calls) == 2 * len(front.CORNERS) + 2 * front.SAMPLES

    calls.clear()
    front.run_points(front.load_points(path), out, 2)
    assert calls == []
    path.write_text(path.read_text().replace("like = 'a', scale = 0.5", "like = 'a', scale = 0.25"))
    front.run_points(front.load_points(path), out, 2)
    assert {name for _, name, _ in calls} == {"b"} and len(calls) == len(front.CORNERS)


def test_a_changed_bench_runs_the_points_again(tmp_path, monkeypatch):
    bench = tmp_path / "decide.sp"
    bench.write_text(front.run.DECIDE.read_text())
    monkeypatch.setattr(front.run, "DECIDE", bench)
    before = front.digest("* a cell\n")
    bench.write_text(bench.read_text().replace("from=", "from =", 1))
    assert front.digest("* a cell\n") != before


def test_study_points_all_build():
    points = front.load_points(POINTS)
    assert len({point["name"] for point in points}) == len(points)
    assert {"outside_a", "outside_b"} <= {point["name"] for point in points if point["outside"]}
    for point in points:
        assert front.cell(point).count(".subckt strongarm ") == 1


# CLOCK-SOURCED SECOND PATH
def test_clock_sourced_pair_has_no_tail():
    devices = {device.name: device for device in netlists.devices("sa_clkp")}
    assert (devices["MP1"].source, devices["MP2"].source) == ("clk", "clk")
    assert (devices["MP2"].gate, devices["MP2"].drain, devices["MA1"].gate) == ("inn", "Y", "Y")
    assert "MP0" not in devices and "tp" not in netlists.nodes("sa_clkp")


# One run: a pair wired the wrong way round decides every input the wrong way at tt.
def test_clock_sourced_candidate_decides_right_at_typical(tmp_path):
    sizes = {group: tuple(size) for group, size in dict(SA, **SECOND).items()}
    (tmp_path / "cell.spice").write_text(netlists.netlist("sa_clkp", sizes))
    figures = front.run.decide_run(tmp_path, "tt", front.CORNERS)
    assert figures["wrong"] == 0
    assert sum(figures["memory_wrong_cm"].values()) == 0


# PLOT
def test_plot_refuses_missing_or_garbled_summary(tmp_path):
    with pytest.raises(front_plot.PlotError, match="can't read"):
        front_plot.load_summary(tmp_path / "nothing.json")
    with pytest.raises(front_plot.PlotError, match="no delay and energy"):
        front_plot.load_summary(CASES / "summary_garbled.json")
    (tmp_path / "bad.json").write_text("{\"points\": [")
    with pytest.raises(front_plot.PlotError, match="is not JSON"):
        front_plot.load_summary(tmp_path / "bad.json")
    assert front_plot.main(["--summary", str(CASES / "summary_garbled.json"),
                            "--out", str(tmp_path / "front.png")]) == 1
    assert not (tmp_path / "front.png").exists()


def test_plot_draws_a_small_summary(tmp_path):
    content = front.summary([record("outside_a", 900.0, 220.0, scale=0.0, main=False),
                             record("outside_b", None, 400.0, scale=0.0, main=False),
                             record("a", 500.0, 200.0)], "case")
    path = tmp_path / "summary.json"
    front.write_summary(content, path)
    front_plot.draw(front_plot.load_summary(path), tmp_path / "front.png")
    assert (tmp_path / "front.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(front_plot.PlotError, match="no point outside_c"):
        front_plot.draw(content, tmp_path / "other.png", labelled=("outside_c",))
