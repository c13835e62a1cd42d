import re
import subprocess
import sys

import klayout.db as db
import pytest

from designs.strongarm.sizing import phases
from designs.strongarm.study import track
from yamp import kit

CASES = "tests/cases"
HAND_NETS = ("P", "clk")

# HAND CASE
# P runs 10 um on Metal2 and 5 um on Metal3, clk 4 um on Metal2 and 1 um on Metal4.
HAND_ROUTES = {
    "P": [("Metal2", db.Box(0, 0, 10000, 200)), ("Metal3", db.Box(9900, 0, 10100, 5000)),
          ("Via1", db.Box(5, 5, 195, 195)), ("Via2", db.Box(9905, 5, 10095, 195))],
    "clk": [("Metal2", db.Box(0, 2000, 4000, 2200)), ("Metal4", db.Box(3900, 2000, 4100, 3000)),
            ("Via1", db.Box(5, 2005, 195, 2195)), ("Via1", db.Box(3805, 2005, 3995, 2195))],
}


def write_gds(path, routes, cell_name="case"):
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell(cell_name)
    for items in routes.values():
        for layer, box in items:
            cell.shapes(kit.layer(layout, layer)).insert(box)
    layout.write(str(path))
    return path


def hand_tracks(tmp_path, routes=HAND_ROUTES, drawn=HAND_ROUTES, nets=HAND_NETS):
    layout, cell = track.read_top(write_gds(tmp_path / "case.gds", drawn), "case")
    return track.tracks(layout, cell, routes, nets)


def hand_wiring(root, name="study_track_case.spice", nets=HAND_NETS):
    path = root / CASES / name
    return track.wiring(path.read_text(), path, nets)


def test_hand_case_lengths_and_vias(tmp_path):
    measured = hand_tracks(tmp_path)
    assert measured["P"].lengths_um == pytest.approx({"Metal2": 10.0, "Metal3": 5.0, "Metal4": 0.0})
    assert measured["P"].vias == {"Via1": 1, "Via2": 1, "Via3": 0}
    assert measured["clk"].total_um == pytest.approx(5.0)
    assert measured["clk"].vias == {"Via1": 2, "Via2": 0, "Via3": 0}


def test_hand_case_split_and_per_um(tmp_path, root):
    wirings = hand_wiring(root)
    measured = hand_tracks(tmp_path)

    # P: 1.5 + 0.5 fF to clk, 3 fF to vss and 1 fF to vdd
    assert wirings["P"].signal_f == pytest.approx(2.0e-15)
    assert wirings["P"].supply_f == pytest.approx(4.0e-15)
    assert track.per_um(wirings["P"], measured["P"]) == pytest.approx(6.0 / 15.0)

    # clk: the same 2 fF to P, 0.6 fF to vdd and 0.4 fF to ground
    assert wirings["clk"].signal_f == pytest.approx(2.0e-15)
    assert wirings["clk"].supply_f == pytest.approx(1.0e-15)
    assert track.per_um(wirings["clk"], measured["clk"]) == pytest.approx(3.0 / 5.0)

    # 9 fF on 20 um; the plain mean of 0.4 and 0.6 would give 0.5
    assert track.figure(wirings, measured) == pytest.approx(0.45)
    reversed_order = {net: measured[net] for net in reversed(HAND_NETS)}
    assert track.figure(wirings, reversed_order) == pytest.approx(0.45)


def test_hand_case_table_row(tmp_path, root):
    text = track.report(hand_wiring(root), hand_tracks(tmp_path))
    assert "| P | 10.00 | 5.00 | 0.00 | 15.00 | 1 | 1 | 0 | 2.00 | 4.00 | 6.00 | 0.400 |" in text
    assert "| clk | 4.00 | 0.00 | 1.00 | 5.00 | 2 | 0 | 0 | 2.00 | 1.00 | 3.00 | 0.600 |" in text
    assert "figure for sketches: 0.450 fF/um (9.00 fF on 20.00 um of track" in text


# GARBLED AND MISSING INPUTS
@pytest.mark.parametrize("name, message", [
    ("study_track_garbled.spice", "line 4 is not a two-terminal capacitor"),
    ("study_track_bad_value.spice", "line 4 has no capacitance"),
    ("study_track_same_net.spice", "line 4 joins two nodes of net p"),
])
def test_garbled_netlist_fails(root, name, message):
    with pytest.raises(track.TrackError, match=message):
        hand_wiring(root, name)


def test_net_missing_from_netlist_fails(root):
    with pytest.raises(track.TrackError, match="holds no capacitor on net tail"):
        hand_wiring(root, nets=("P", "clk", "tail"))


def test_net_missing_from_routes_fails(tmp_path):
    with pytest.raises(track.TrackError, match="net tail is not routed"):
        hand_tracks(tmp_path, nets=("P", "tail"))


def test_net_with_only_vias_fails(tmp_path):
    routes = dict(HAND_ROUTES, clk=[item for item in HAND_ROUTES["clk"] if item[0] == "Via1"])
    with pytest.raises(track.TrackError, match="net clk has no track on Metal2, Metal3, Metal4"):
        hand_tracks(tmp_path, routes=routes, drawn=routes)


def test_gds_without_a_route_shape_fails(tmp_path):
    drawn = dict(HAND_ROUTES, clk=HAND_ROUTES["clk"][1:])
    with pytest.raises(track.TrackError, match="lacks 1 Metal2 shape"):
        hand_tracks(tmp_path, drawn=drawn)


def test_gds_with_a_shape_of_no_route_fails(tmp_path):
    drawn = dict(HAND_ROUTES, stray=[("Metal3", db.Box(0, 4000, 200, 6000))])
    with pytest.raises(track.TrackError, match="holds 1 Metal3 shape"):
        hand_tracks(tmp_path, drawn=drawn)


def test_missing_cell_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", HAND_ROUTES)
    with pytest.raises(track.TrackError, match="cell 'strongarm' is not in"):
        track.read_top(path, "strongarm")


def run_cli(root, gds, netlist):
    return subprocess.run([sys.executable, "-m", "designs.strongarm.study.track", "--gds", str(gds),
                           "--netlist", str(netlist)], cwd=root, capture_output=True, text=True, timeout=600)


# A name of hand.gds stands for the hand case drawn in cell strongarm.
@pytest.mark.parametrize("gds, netlist, message", [
    ("build/track/absent.gds", f"{CASES}/study_track_case.spice", "absent.gds not found"),
    ("hand.gds", "build/track/absent.spice", "absent.spice not found"),
    (f"{CASES}/study_track_case.spice", f"{CASES}/study_track_case.spice", "can't read .* as GDS"),
    ("hand.gds", f"{CASES}/study_track_garbled.spice", "line 4 is not a two-terminal capacitor"),
    ("hand.gds", f"{CASES}/study_track_case.spice", "holds no capacitor on net q"),
])
def test_cli_refuses_bad_inputs(root, tmp_path, gds, netlist, message):
    if gds == "hand.gds":
        gds = write_gds(tmp_path / gds, HAND_ROUTES, "strongarm")
    done = run_cli(root, gds, netlist)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("error: ")
    assert re.search(message, done.stderr), done.stderr


# REAL BUILD
def table_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0] in track.NETS:
            rows[cells[0]] = cells
    return rows


@pytest.fixture(scope="module")
def real_build(root, request):
    gds = root / "build" / "gds" / "strongarm.gds"
    if not gds.is_file():
        done = subprocess.run(["make", "--no-print-directory", "layout"], cwd=root, capture_output=True, text=True)
        if done.returncode != 0 or not gds.is_file():
            pytest.fail(f"make layout failed:\n{done.stdout}\n{done.stderr}")
    netlist = request.getfixturevalue("extracted")
    done = run_cli(root, gds, netlist)
    assert done.returncode == 0, done.stderr
    return done.stdout, netlist.read_text()


def test_real_build_table(real_build):
    text, netlist = real_build
    rows = table_rows(text)
    assert sorted(rows) == sorted(track.NETS)

    # Each pair is routed as mirror images, so its two nets carry the same track and vias.
    for first, second in (("P", "Q"), ("outp", "outn")):
        assert rows[first][1:8] == rows[second][1:8]

    # The wiring column against the sizing code's own sums of the same netlist
    sums = phases.wiring(netlist)
    wired = {net: float(rows[net][10]) for net in rows}
    for node, nets in phases.WIRED_NETS.items():
        mean = sum(wired[net if net in wired else net.upper()] for net in nets) / len(nets)
        assert mean == pytest.approx(sums[node] * 1e15, abs=0.01)

    length = sum(float(rows[net][4]) for net in rows)
    for net, cells in rows.items():
        assert float(cells[4]) > 0
        assert float(cells[8]) + float(cells[9]) == pytest.approx(float(cells[10]), abs=0.011)
        assert float(cells[11]) == pytest.approx(float(cells[10]) / float(cells[4]), abs=0.001)
    figure = float(text.split("figure for sketches: ")[1].split()[0])
    assert figure == pytest.approx(sum(wired.values()) / length, abs=0.001)
