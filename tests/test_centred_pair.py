import klayout.db as db
import pytest

from yamp import kit
from yamp.array import PatternError
from yamp.primitives import centred_pair

PITCH = kit.PITCH_DBU
LONG = ("lv_nmos", 2.5, 0.26)  # five tracks a unit
TAIL = ("lv_nmos", 2.0, 0.13)
SIDE = ("lv_nmos", 1.0, 0.13)
NETS_A = {"G": "inp", "D": "P", "S": "tail"}
NETS_B = {"G": "inn", "D": "Q", "S": "tail"}
NETS_C = {"G": "clk", "D": "tail", "S": "vss"}
NETS_E = {"G": "Y", "D": "P", "S": "vss"}
NETS_F = {"G": "X", "D": "Q", "S": "vss"}


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout


def pair(layout, units=4, **options):
    return centred_pair(layout, "input", units, LONG, LONG, NETS_A, NETS_B, (TAIL, NETS_C), "vss", **options)


# PATTERN
@pytest.mark.parametrize("units, rows", [(2, ["ACB", "BCA"]), (4, ["AACBB", "BBCAA"]), (6, ["AAACBBB", "BBBCAAA"])])
def test_rows_put_the_centre_unit_on_the_axis(layout, units, rows):
    block, roles = pair(layout, units)
    assert block.placement.rows == rows
    assert roles == {"A": "A", "B": "B", "C": "C"}


def test_ends_and_dummies_frame_the_rows(layout):
    ends = ((SIDE, SIDE, NETS_E, NETS_F), (SIDE, SIDE, NETS_E, NETS_F))
    block, roles = pair(layout, ends=ends, dummies=True)
    assert block.placement.rows == ["DEAACBBFD", "DGBBCAAHD"]
    assert roles["E"] == "left0" and roles["H"] == "right1"


# GEOMETRY
def test_five_track_units_land_on_the_grid_once_the_axis_is_at_zero(layout):
    block, _ = pair(layout)
    for record in block.placement.units:
        assert (record.origin.x - block.axis_x) % PITCH == 0


def test_pair_shares_its_centroid_on_the_axis(layout):
    block, _ = pair(layout)
    (ax, ay), (bx, by) = block.centroids["A"], block.centroids["B"]
    assert ax == pytest.approx(bx, abs=1e-9) and ay == pytest.approx(by, abs=1e-9)
    assert ax == pytest.approx(block.axis_x * kit.DBU, abs=1e-9)
    assert block.centroids["C"][0] == pytest.approx(block.axis_x * kit.DBU, abs=1e-9)


def test_terminals_of_a_mirror_those_of_b(layout):
    block, _ = pair(layout)
    axis = block.axis_x

    def boxes(net):
        return sorted((box.left, box.bottom, box.right, box.top) for terminal in block.terminals
                      if terminal.net == net for box in [terminal.box])

    mirrored = sorted((2 * axis - right, bottom, 2 * axis - left, top) for left, bottom, right, top in boxes("inp"))
    assert mirrored == boxes("inn")


# REFUSALS
@pytest.mark.parametrize("units", [3, 0, True, 2.0])
def test_odd_or_garbled_unit_count_is_refused(layout, units):
    with pytest.raises(PatternError, match="even count"):
        pair(layout, units)
    assert not list(layout.each_cell())


def test_ends_on_one_row_only_are_refused(layout):
    with pytest.raises(PatternError, match="differ in length"):
        pair(layout, ends=((SIDE, SIDE, NETS_E, NETS_F), None))


@pytest.mark.parametrize("ends, message", [
    ((None,), "one entry for each"),
    (((SIDE, SIDE, NETS_E), None), r"ends\[0\]"),
])
def test_garbled_ends_are_refused(layout, ends, message):
    with pytest.raises(PatternError, match=message):
        pair(layout, ends=ends)


def test_centre_without_nets_is_refused(layout):
    with pytest.raises(PatternError, match="centre must be"):
        centred_pair(layout, "input", 4, LONG, LONG, NETS_A, NETS_B, TAIL, "vss")
