import klayout.db as db
import pytest

from yamp import kit
from yamp.array import check_mirror_pair, place
from yamp.primitives import common_centroid_pair, cross_coupled_pair, device_rows, dummy_row

PITCH = kit.PITCH_DBU
INPUT = ("lv_nmos", 2.5, 0.13)
LATCH = ("lv_pmos", 1.0, 0.13)
NETS_A = {"G": "inp", "D": "p", "S": "tail"}
NETS_B = {"G": "inn", "D": "q", "S": "tail"}


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout


# MIRROR PAIRS (design review R2)
@pytest.mark.parametrize("rows", [["DAABBD", "DBBAAD"], ["DBBAAD", "DAABBD"], ["DABABD"]])
def test_antisymmetric_patterns_pass(rows):
    check_mirror_pair(rows, "A", "B")
    check_mirror_pair(rows, "B", "A")


@pytest.mark.parametrize("rows, where", [
    (["DABBAD"], "row 0 column 1 holds A"),
    (["DBAABD"], "row 0 column 1 holds B"),
    (["DAABBD", "DBAABD"], "row 1 column 1 holds B"),
    (["DAABBD", "DBBAAD", "DAADBB"], "row 2 column 2 holds A"),
])
def test_mirror_pattern_is_refused_at_the_first_bad_place(rows, where):
    with pytest.raises(ValueError, match=f"mirror pair A/B: {where}"):
        check_mirror_pair(rows, "A", "B")


@pytest.mark.parametrize("rows, a, b, message", [
    (["DAAD"], "A", "B", "B is not in the pattern"),
    (["DAABBD"], "A", "A", "two different device letters"),
    ("DAABBD", "A", "B", "rows must be"),
    (["DAABBD", ""], "A", "B", r"rows\[1\]"),
    (["DAAbBD"], "A", "B", r"rows\[0\] column 3"),
])
def test_garbled_mirror_request_is_refused(rows, a, b, message):
    with pytest.raises(ValueError, match=message):
        check_mirror_pair(rows, a, b)


def test_place_refuses_a_mirror_pair_and_writes_nothing(layout):
    with pytest.raises(ValueError, match="mirror pair A/B"):
        place(layout, "pair", ["DABBAD", "DBAABD"], {"A": INPUT, "B": INPUT}, mirror_pairs=[("A", "B")])
    assert not list(layout.each_cell())


# PLACEMENT
def test_units_sit_on_the_grid_and_mirror_about_the_axis(layout):
    placement = place(layout, "pair", ["DAABBD", "DBBAAD"], {"A": INPUT, "B": INPUT}, mirror_pairs=[("A", "B")])

    by_place = {(record.row, record.column): record for record in placement.units}
    for record in placement.units:
        assert record.origin.x % PITCH == 0 and record.origin.y % PITCH == 0
        partner = by_place[(record.row, 5 - record.column)]
        assert record.origin.x + partner.origin.x == 2 * placement.axis_x
        assert record.origin.y == partner.origin.y
    assert placement.box.left >= 0
    assert placement.row_y[1] - placement.row_y[0] == by_place[(0, 1)].unit.pitch_y


def test_common_centroid_of_a_and_b_coincides(layout):
    placement = place(layout, "pair", ["DAABBD", "DBBAAD"], {"A": INPUT, "B": INPUT})

    assert placement.centroids["A"] == pytest.approx(placement.centroids["B"], abs=1e-9)
    assert placement.centroids["A"][0] == pytest.approx(placement.axis_x * kit.DBU)


@pytest.mark.parametrize("rows, sign", [(["DABABD", "DBBAAD"], 1), (["DBABAD", "DAABBD"], -1)])
def test_swapped_pattern_moves_the_centroids_apart(layout, rows, sign):
    placement = place(layout, "pair", rows, {"A": INPUT, "B": INPUT})
    unit_pitch = placement.units[0].unit.pitch_x * kit.DBU

    (ax, ay), (bx, by) = placement.centroids["A"], placement.centroids["B"]
    assert sign * (ax - bx) == pytest.approx(unit_pitch / 2)
    assert ay == pytest.approx(by)


def test_rows_that_cannot_share_an_axis_are_refused(layout):
    with pytest.raises(ValueError, match="axis"):
        place(layout, "odd", ["DAD", "DAAD"], {"A": ("lv_pmos", 0.5, 0.25)})
    assert not list(layout.each_cell())


@pytest.mark.parametrize("rows, devices, message", [
    (["DAXD"], {"A": INPUT}, r"rows\[0\] column 2 holds X"),
    (["DAAD"], {"A": INPUT, "D": INPUT}, "'D'"),
    (["DAABD"], {"A": INPUT, "B": LATCH}, "mix flavours"),
    (["DAAD"], {"A": ("lv_nmos", 0.1, 0.13)}, r"devices\['A'\].*finger_w"),
    (["DAAD"], {"A": ("lv_nmos", 1.0)}, r"devices\['A'\] must be"),
    (["DAAD"], ["A"], "devices must map"),
])
def test_bad_placement_request_is_refused(layout, rows, devices, message):
    with pytest.raises(ValueError, match=message):
        place(layout, "bad", rows, devices)
    assert not list(layout.each_cell())


# FRAMED UNITS
NARROW = ("lv_nmos", 2.0, 0.13)


def test_unequal_pair_in_one_frame_mirrors_its_terminals(layout):
    frame = INPUT[1]
    block = common_centroid_pair(layout, "pair", ["DAABBD", "DBBAAD"], INPUT + (frame,), NARROW + (frame,),
                                 NETS_A, NETS_B, "vss")
    placement = block.placement

    by_place = {(record.row, record.column): record for record in placement.units}
    mirror = db.Trans(db.Trans.M90, 2 * placement.axis_x, 0)
    for record in placement.units:
        partner = by_place[(record.row, 5 - record.column)]
        for pin in ("G", "D", "S"):
            assert sorted(box.transformed(mirror) for box in record.terminals[pin]) == sorted(partner.terminals[pin])
    heights = {"A": set(), "B": set()}
    for record in placement.units:
        if not record.dummy:
            heights[record.letter] |= {gate.height() for gate in record.gate_boxes}
    assert heights == {"A": {2500}, "B": {2000}}
    # Units stand on the row's bottom, so B's gates centre 0.25 um below A's.
    (ax, ay), (bx, by) = placement.centroids["A"], placement.centroids["B"]
    assert ax == pytest.approx(bx) and ay - by == pytest.approx(0.25)


@pytest.mark.parametrize("order", ["framed first", "plain first"])
def test_unit_cache_keys_on_the_frame(layout, order):
    devices = {"A": NARROW, "B": NARROW + (2.5,)}
    if order == "plain first":
        devices = {"A": NARROW + (2.5,), "B": NARROW}
    placement = place(layout, "row", ["DABD"], devices)

    units = {record.letter: record.unit for record in placement.units}
    assert units["A"] is not units["B"]
    assert {units["A"].frame, units["B"].frame} == {2.0, 2.5}
    assert {units["A"].cell.name, units["B"].cell.name} == {"row_w2_l0p13", "row_w2_l0p13_f2p5"}


def test_frame_of_the_finger_width_shares_the_plain_unit(layout):
    placement = place(layout, "row", ["DABD"], {"A": NARROW, "B": {"flavour": "lv_nmos", "finger_w": 2.0,
                                                                    "l": 0.13, "frame": 2.0}})

    units = {record.letter: record.unit for record in placement.units}
    assert units["A"] is units["B"]
    assert units["A"].cell.name == "row_w2_l0p13"


@pytest.mark.parametrize("spec, message", [
    (NARROW + (1.99,), r"devices\['A'\]: frame 1.99 um is narrower"),
    (NARROW + (2.005,), r"devices\['A'\]: frame 2.005 um is not a multiple"),
    ({"flavour": "lv_nmos", "finger_w": 2.0, "l": 0.13, "frame": "wide"}, r"devices\['A'\]: frame must be a number"),
    (NARROW + (2.5, 3.0), r"devices\['A'\] must be"),
])
def test_bad_frame_is_refused_before_placing(layout, spec, message):
    with pytest.raises(ValueError, match=message):
        place(layout, "bad", ["DAAD"], {"A": spec})
    assert not list(layout.each_cell())


# PRIMITIVES
def test_pair_terminals_carry_their_nets(layout):
    block = common_centroid_pair(layout, "pair", ["DAABBD", "DBBAAD"], INPUT, INPUT, NETS_A, NETS_B, "vss")

    nets = {terminal.net for terminal in block.terminals}
    assert nets == {"inp", "inn", "p", "q", "tail", "vss"}
    dummies = [record for record in block.placement.units if record.dummy]
    assert len(dummies) == 4
    for record in dummies:
        shapes = set(record.terminals["S"])
        carried = {terminal.net for terminal in block.terminals if terminal.box in shapes}
        assert carried == {"vss"}
    assert block.width == 6 * block.placement.units[0].unit.pitch_x


def test_cross_coupled_pair_needs_crossed_nets(layout):
    crossed_a = {"G": "outp", "D": "outn", "S": "p"}
    crossed_b = {"G": "outn", "D": "outp", "S": "q"}
    block = cross_coupled_pair(layout, "latch", ["DAABBD", "DBBAAD"], INPUT, INPUT, crossed_a, crossed_b, "vss")
    assert block.centroids["A"] == pytest.approx(block.centroids["B"])

    with pytest.raises(ValueError, match="cross-coupled"):
        cross_coupled_pair(layout, "open", ["DAABBD", "DBBAAD"], INPUT, INPUT, NETS_A, NETS_B, "vss")


def test_pmos_row_of_several_devices(layout):
    letters = "ABCEFG"
    nets = {letter: {"G": f"g{letter}", "D": f"d{letter}", "S": "vdd"} for letter in letters}
    block = device_rows(layout, "prow", ["DFCAABBEGD"], {letter: LATCH for letter in letters}, nets, "vdd",
                        mirror_pairs=[("A", "B"), ("C", "E"), ("F", "G")])

    for a, b in (("A", "B"), ("C", "E"), ("F", "G")):
        assert block.centroids[a][0] + block.centroids[b][0] == pytest.approx(2 * block.axis_x * kit.DBU)


@pytest.mark.parametrize("nets, message", [
    ({"A": NETS_A}, r"nets\['B'\]"),
    ({"A": NETS_A, "B": {"G": "inn", "D": "q"}}, r"nets\['B'\]\['S'\]"),
])
def test_missing_nets_are_refused(layout, nets, message):
    with pytest.raises(ValueError, match=message):
        device_rows(layout, "pair", ["DAABBD"], {"A": INPUT, "B": INPUT}, nets, "vss")
    assert not list(layout.each_cell())


def test_dummy_row_is_all_on_the_dummy_net(layout):
    block = dummy_row(layout, "fill", 4, INPUT, "vss")

    assert {terminal.net for terminal in block.terminals} == {"vss"}
    assert block.centroids == {}
    with pytest.raises(ValueError, match="count"):
        dummy_row(layout, "none", 0, INPUT, "vss")
    with pytest.raises(ValueError, match="dummy_net"):
        dummy_row(layout, "nameless", 2, INPUT, "")
