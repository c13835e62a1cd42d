import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT
from designs.strongarm.study import netlists, run, wiring

POINTS = ROOT / "designs" / "strongarm" / "study" / "points.toml"
SA = {"tail": (2.0, 2, 0.13), "input": (3.85, 4, 0.13), "latch_n": (2.0, 2, 0.13), "latch_p": (1.2, 2, 0.13),
      "reset_pq": (0.5, 1, 0.13), "reset_out": (0.8, 1, 0.13)}


def sizes_of(name):
    return next(point.sizes for point in run.load_points(POINTS) if point.name == name)


# NETLISTS
def test_one_instance_a_finger_with_its_length():
    text = netlists.netlist("sa", dict(SA, input=(1.9, 4, 0.26)))
    inputs = [line for line in text.split("\n") if line.startswith(("XM1_", "XM2_"))]
    assert len(inputs) == 16
    assert all(line.endswith("sg13_lv_nmos w=1.9u l=0.26u ng=1 m=1") for line in inputs)
    assert len([line for line in text.split("\n") if line.startswith("X")]) == 2 * (2 + 8 + 4 + 4 + 2 + 2)
    assert text.split("\n")[1] == ".subckt strongarm clk inp inn outp outn vdd vss"


# Magic extracts a 2 um finger of the tail's unit with these areas on today's layout (the shared
# drain column on tail, the outer source column on vss), and a 2.5 um input finger likewise.
def test_drawn_diffusion_is_the_units_as_extracted():
    text = netlists.netlist("sa", dict(SA, input=(2.5, 4, 0.26)), drawn_diffusion=True)
    tail = next(line for line in text.split("\n") if line.startswith("XM0_0 "))
    assert tail.endswith("w=2u l=0.13u ng=1 m=1 ad=0.38p pd=2.38u as=0.68p ps=4.68u")
    pair = next(line for line in text.split("\n") if line.startswith("XM1_0 "))
    assert pair.endswith("w=2.5u l=0.26u ng=1 m=1 ad=0.475p pd=2.88u as=0.85p ps=5.68u")
    assert "ad=" not in netlists.netlist("sa", SA)


def test_wiring_is_a_capacitor_to_vss_on_its_node():
    text = netlists.netlist("sa", SA, {"P": 20.5e-15, "tail": 0.0})
    assert re.search(r"(?m)^Cw_P P vss 20\.500f$", text)
    assert "Cw_tail" not in text


def test_second_path_steers_the_same_side_as_the_nmos_pair():
    devices = {device.name: device for device in netlists.devices("sa_comp")}
    # inp above inn: MP2 (gate inn) carries more, so Y rises first and must pull P, M1's drain, down.
    assert (devices["MP2"].gate, devices["MP2"].drain) == ("inn", "Y")
    assert (devices["MA1"].gate, devices["MA1"].drain) == ("Y", devices["M1"].drain)


@pytest.mark.parametrize("sizes, message", [
    ({key: value for key, value in SA.items() if key != "tail"}, "missing tail"),
    (dict(SA, clkb_n=(1.0, 1, 0.13)), "not in sa: clkb_n"),
    (dict(SA, input=(3.855, 4, 0.13)), "off the kit's 10 nm grid"),
    (dict(SA, input=(3.85, 4, 0.12)), "length must be 0.13 to 10 um"),
    (dict(SA, input=(3.85, 0, 0.13)), "units must be a whole number"),
    (dict(SA, input=(3.85, 4)), "must be (finger_w, units, length)"),
])
def test_bad_sizes_are_refused(sizes, message):
    with pytest.raises(netlists.NetlistError, match=re.escape(message)):
        netlists.netlist("sa", sizes)


def test_unknown_candidate_and_node_are_refused():
    with pytest.raises(netlists.NetlistError, match="no candidate 'nokit_latch'"):
        netlists.netlist("nokit_latch", SA)
    with pytest.raises(netlists.NetlistError, match="no switched node fp"):
        netlists.netlist("sa", SA, {"fp": 1e-15})
    with pytest.raises(netlists.NetlistError, match="wiring on P"):
        netlists.netlist("sa", SA, {"P": -1e-15})


# WIRING
def test_sketch_rows_by_hand():
    # A pair of four units a side: two rows of six units, each unit two fingers of 0.13 + 0.82 um.
    rows = wiring.rows("sa", SA)
    assert rows[1] == ("input", pytest.approx(6 * 2 * 0.95), pytest.approx(3.85 + 1.5))
    assert rows[0] == ("tail", pytest.approx(4 * 2 * 0.95), pytest.approx(2.0 + 1.5))
    # The tail node runs along the tail row and both input rows, and up from the tail row's
    # centre to the second input row's.
    assert wiring.spans("sa", SA)["tail"] == pytest.approx(7.6 + 2 * 11.4 + (3.5 / 2 + 5.35 + 5.35 / 2))


def test_sketch_of_part_one_block_holds_its_drawn_track():
    spans = wiring.spans("sa", SA)
    track = sum(spans.values()) * wiring.TRACK_PER_SPAN
    assert track == pytest.approx(254.8, rel=0.005)
    # Against part 1's extraction node by node (P 20.35, outp 14.01, tail 21.11, clk 20.90 fF),
    # the sketch must not be a factor of 2 off.
    wires = wiring.sketch("sa", SA)
    for node, extracted in (("P", 20.35e-15), ("outp", 14.01e-15), ("tail", 21.11e-15), ("clk", 20.90e-15)):
        assert abs(math.log(wires[node] / extracted)) < math.log(2), node


def test_longer_input_shortens_nothing_but_the_input_rows():
    short, long = wiring.spans("sa", SA), wiring.spans("sa", dict(SA, input=(1.9, 4, 0.26)))
    assert long["outp"] == pytest.approx(short["outp"])
    assert long["P"] != pytest.approx(short["P"])


def test_budget_splits_what_is_left_in_proportion():
    wires = {"P": 10e-15, "outp": 20e-15}
    # 100 fJ of devices leaves 50 fJ, 28.7 fF at full swing at 1.32 V.
    left = wiring.allowance(100e-15)
    assert left == pytest.approx(50e-15 / 1.32 ** 2)
    split = wiring.budget(wires, 100e-15)
    weight = 10e-15 * 1.0 + 20e-15 * 0.61
    assert split["P"] == pytest.approx(10e-15 * left / weight)
    assert split["outp"] / split["P"] == pytest.approx(2.0)
    assert sum(split[node] * wiring.SWING[node] for node in split) == pytest.approx(left)


def test_budget_is_zero_once_the_devices_spend_the_row():
    assert wiring.budget({"P": 10e-15, "outp": 20e-15}, 150.1e-15) == {"P": 0.0, "outp": 0.0}
    assert wiring.budget({"P": 10e-15}, 149.9e-15)["P"] > 0


def test_wiring_energy_by_hand_and_unknown_node():
    assert wiring.wiring_energy({"P": 10e-15, "tail": 10e-15}) == pytest.approx(10e-15 * 1.49 * 1.32 ** 2)
    with pytest.raises(wiring.WiringError, match="no swing known for nokit"):
        wiring.wiring_energy({"nokit": 1e-15})
    with pytest.raises(wiring.WiringError, match="must be positive"):
        wiring.sketch("sa", SA, 0.0)


# POINTS AND RECORDS
def test_study_points_all_build():
    points = run.load_points(POINTS)
    assert {point.candidate for point in points} == {"sa", "sa_comp", "dt", "dt_db"}
    for point in points:
        assert run.cell(point).count(".subckt strongarm ") == 1


@pytest.mark.parametrize("text, message", [
    ("", "holds no [point.NAME] tables"),
    ("[point.a]\ncandidate = 'sa'\n", "has no [point.a.sizes] table"),
    ("[point.a]\ncandidate = 'sa'\nwiring = 'layout'\n[point.a.sizes]\n", "wiring must be one of"),
    ("[point.a]\ncandidate = 'sa'\nspeed = 1\n[point.a.sizes]\n", "unknown keys speed"),
    ("[point.a]\ncandidate = 'sa'\n[point.a.sizes]\ntail = [2.0, 2, 0.13]\n", "missing"),
    ("[point.a\n", "can't read the points"),
    ("[point.a]\ncandidate = 'sa'\nnodes = ['P']\n[point.a.sizes]\n", "apply to the sketch's wiring only"),
    ("[point.a]\ncandidate = 'sa'\nwiring = 'sketch'\nnodes = 'P'\n[point.a.sizes]\n", "nodes must be a list"),
    ("[point.a]\ncandidate = 'sa'\nwiring = 'sketch'\nscale = 0\n[point.a.sizes]\n", "scale must be over 0"),
])
def test_bad_points_are_refused(tmp_path, text, message):
    path = tmp_path / "points.toml"
    path.write_text(text)
    with pytest.raises(run.StudyError, match=re.escape(message)):
        run.load_points(path)


def test_nodes_and_scale_pick_the_sketch_wiring(tmp_path):
    sizes = "".join(f"{group} = [{finger}, {units}, {length}]\n" for group, (finger, units, length) in SA.items())
    path = tmp_path / "points.toml"
    path.write_text(f"[point.a]\ncandidate = 'sa'\nwiring = 'sketch'\nscale = 0.5\nnodes = ['P', 'Q']\n"
                    f"[point.a.sizes]\n{sizes}"
                    f"[point.b]\ncandidate = 'sa'\nwiring = 'sketch'\nnodes = ['fp']\n[point.b.sizes]\n{sizes}")
    with pytest.raises(run.StudyError, match="sa has no switched node fp"):
        run.load_points(path)
    path.write_text(path.read_text().split("[point.b]")[0])
    point = run.load_points(path)[0]
    full = wiring.sketch("sa", SA)
    assert run.wires_of(point) == {"P": pytest.approx(full["P"] / 2), "Q": pytest.approx(full["Q"] / 2)}
    assert "Cw_outp" not in run.cell(point)


def record(name, delay, energy, offsets=None):
    corner = {"delay_ps": delay, "energy_fj": energy, "clock_fj": 30.0, "wrong": 0, "wrong_cm": {},
              "memory_wrong_cm": {"450": 0, "600": 0, "1000": 0}, "delay_cm_ps": {}, "energy_cm_fj": {}}
    return {"name": name, "candidate": "sa", "wiring": "none", "sizes": {}, "wiring_ff": {},
            "corners": {corner_name: dict(corner) for corner_name in run.CORNERS}, "offsets_mv": offsets or {}}


def test_report_reads_delay_at_ss_and_energy_at_ff():
    entry = record("a", 500.0, 200.0, {"ff_1v32_125": [1.0, -1.0, 2.0]})
    entry["corners"]["ss_1v08_m40"]["delay_ps"] = 701.0
    entry["corners"]["ff_1v32_125"]["energy_fj"] = 301.0
    entry["corners"]["tt"]["energy_fj"] = 999.0
    figures = run.summary(entry)
    assert (figures["delay_ps"], figures["energy_fj"]) == (701.0, 301.0)
    assert figures["sigma_mv"]["ff_1v32_125"] == pytest.approx(1.5275, abs=1e-4)
    line = run.report([entry]).split("\n")[2]
    assert "| 701.0 | 301.0 |" in line and "1.53 / not run" in line


def test_unresolved_delay_shows_as_such():
    assert "| unresolved |" in run.report([record("a", None, 200.0)])


def test_record_missing_a_corner_or_garbled_fails(tmp_path):
    entry = record("a", 500.0, 200.0)
    del entry["corners"]["tt"]
    with pytest.raises(run.StudyError, match="no run at tt"):
        run.summary(entry)
    path = tmp_path / "records.jsonl"
    path.write_text(json.dumps(record("a", 500.0, 200.0)) + "\n{\n")
    with pytest.raises(run.StudyError, match="line 2 is not JSON"):
        run.load_records(path)
    path.write_text("")
    with pytest.raises(run.StudyError, match="holds no records"):
        run.load_records(path)
    with pytest.raises(run.StudyError, match="one offset samples give no spread|give no spread"):
        run.sigma([1.0])


# SIMULATED
# Every candidate decides the whole range right at the typical corner with no wiring, so a
# candidate wired the wrong way round fails here.
@pytest.mark.parametrize("name", ["sa_long", "comp", "dt"])
def test_candidate_decides_right_at_typical(name, tmp_path):
    point = next(point for point in run.load_points(POINTS) if point.name == name)
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cell.spice").write_text(run.cell(point))
    figures = run.decide_run(folder, "tt")
    assert figures["wrong"] == 0
    assert sum(figures["memory_wrong_cm"].values()) == 0
    assert figures["delay_ps"] is not None


def test_failed_runs_show_and_fail_the_report(tmp_path, capsys):
    entry = record("a", 500.0, 200.0)
    entry["errors"] = ["a at tt: ngspice failed"]
    assert "| a | sa | none | failed: 1 runs, the first a at tt: ngspice failed |" in run.report([entry])
    with pytest.raises(run.StudyError, match="has failed runs"):
        run.summary(entry)
    path = tmp_path / "records.jsonl"
    path.write_text(json.dumps(entry) + "\n")
    assert run.main(["report", "--records", str(path)]) == 1
    assert "records failed runs on a" in capsys.readouterr().err


# The second path's reset narrowed to 0.15 um at 1.0 um length, on a copy of the strong
# complementary point (design review R14). In the study's run X and Y both rose to VDD in
# every 0.45 V evaluation and kept about 0.4 V each through the weak reset, a residue that
# is the same on both sides, and every memory decision at ss_1v08_m40 came out right.
@pytest.mark.xfail(reason="listed as yamp:miss:narrowed_reset_memory", strict=True)
def test_narrowed_second_path_reset_fails_memory(tmp_path):
    point = next(point for point in run.load_points(POINTS) if point.name == "comp_strong")
    sizes = dict(point.sizes, preset=(0.15, 1, 1.0))
    (tmp_path / "cell.spice").write_text(netlists.netlist("sa_comp", sizes))
    figures = run.decide_run(tmp_path, "ss_1v08_m40")
    assert sum(figures["memory_wrong_cm"].values()) > 0, figures["memory_wrong_cm"]
