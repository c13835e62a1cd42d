import re
import subprocess
import sys

import klayout.db as db
import pytest

from cases import centroid_inner_nets, check_layouts
from yamp import kit
from yamp.check import centroid

INPUT = ("--pair", "input", "nmos", "inp", "inn")
LATCHES = ("--pair", "latch_n", "nmos", "outp", "outn", "--pair", "latch_p", "pmos", "outp", "outn")
RESET = ("--mirror", "reset", "pmos", "clk:P", "clk:Q")


def run(capsys, path, *extra, pairs=INPUT, cell="pair"):
    code = centroid.main([str(path), "--cell", cell, *pairs, *extra])
    return code, capsys.readouterr().out


def figures(output):
    """Centroids keyed by (pair, device) and offsets keyed by (pair, "dx" or "dy")."""
    found = {}
    for pair, device, x, y in re.findall(r"^(\w+): ([\w:@]+): .* centroid \((-?[\d.]+), (-?[\d.]+)\) nm$",
                                         output, re.M):
        found[pair, device] = (float(x), float(y))
    for pair, name, value in re.findall(r"^(\w+): (d[xy]) = (-?[\d.]+) nm$", output, re.M):
        found[pair, name] = float(value)
    return found


def areas(output):
    return {(pair, device): float(area) for pair, device, area in
            re.findall(r"^(\w+): ([\w:@]+): .* area ([\d.]+) um2", output, re.M)}


# COMMON CENTROID LIMIT

def test_equal_centroids_pass(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    code, output = run(capsys, path)
    assert code == 0
    assert "CENTROID PASS: 1 pair within 5 nm" in output
    assert figures(output)["input", "dx"] == 0 and figures(output)["input", "dy"] == 0


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5), (5, -5)])
def test_at_limit_passes(tmp_path, capsys, dx, dy):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=dx, dy=dy)
    code, output = run(capsys, path)
    assert code == 0, output
    assert figures(output)["input", "dx"] == dx and figures(output)["input", "dy"] == dy


@pytest.mark.parametrize("dx, dy", [(6, 0), (-6, 0), (0, 6), (0, -6)])
def test_past_limit_fails(tmp_path, capsys, dx, dy):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=dx, dy=dy)
    code, output = run(capsys, path)
    assert code == 1
    assert "FAIL input: inp and inn centroids differ by more than 5 nm" in output
    assert "CENTROID FAIL: input" in output


@pytest.mark.parametrize("dx", [200, -200])
def test_unequal_centroids_fail_in_both_orders(tmp_path, capsys, dx):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=dx)
    code, output = run(capsys, path)
    assert code == 1
    assert figures(output)["input", "dx"] == dx


def test_pin_order_flips_the_sign(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=200, dy=-100)
    code, output = run(capsys, path, pairs=("--pair", "input", "nmos", "inn", "inp"))
    assert code == 1
    assert figures(output)["input", "dx"] == -200 and figures(output)["input", "dy"] == 100


def test_limit_option(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds", dx=6)
    assert run(capsys, path, "--limit-nm", "6")[0] == 0
    assert run(capsys, path, "--limit-nm", "5.9")[0] == 1


# HAND CALCULATION

def test_centroid_matches_hand_calculation(tmp_path, capsys):
    # inp has two gates of L = 130 nm over Activ from y = 0:
    #   x 0 to 130, W 1000: area 130000 nm2 at (65, 500)
    #   x 1000 to 1130, W 2000: area 260000 nm2 at (1065, 1000)
    # x = (65 * 130000 + 1065 * 260000) / 390000 = 2195 / 3 = 731.67 nm
    # y = (500 * 130000 + 1000 * 260000) / 390000 = 2500 / 3 = 833.33 nm
    # inn has one gate at x 3000 to 3130, W 1000: (3065, 500)
    # dx = 3065 - 731.67 = 2333.33 nm, dy = 500 - 833.33 = -333.33 nm
    # A count-weighted centroid would give (565, 750), so the area weighting is seen.
    path = check_layouts.hand_layout(tmp_path / "hand.gds")
    code, output = run(capsys, path)
    found = figures(output)
    assert code == 1
    assert found["input", "inp"] == pytest.approx((731.67, 833.33), abs=1)
    assert found["input", "inn"] == pytest.approx((3065, 500), abs=1)
    assert found["input", "dx"] == pytest.approx(2333.33, abs=1)
    assert found["input", "dy"] == pytest.approx(-333.33, abs=1)
    assert "input: inp: 2 nmos gates, area 0.3900 um2" in output


def test_mirror_matches_hand_calculation(tmp_path, capsys):
    # P's gate spans x -1130 to -1000 and Q's 1000 to 1130, both W 1000 from y = 0, so P sits
    # at (-1065, 500) and Q at (1065, 500). About an axis at x = 10 nm, P's image lies at
    # 2 * 10 + 1065 = 1085, so Q is 20 nm short of it: dx = -20 nm.
    path = check_layouts.mirror_layout(tmp_path / "reset.gds")
    code, output = run(capsys, path, "--axis-nm", "10", pairs=RESET, cell="reset")
    found = figures(output)
    assert code == 1
    assert found["reset", "clk:P"] == (-1065, 500)
    assert found["reset", "clk:Q"] == (1065, 500)
    assert "reset: axis x = 10.0 nm" in output
    assert found["reset", "dx"] == -20 and found["reset", "dy"] == 0
    assert "FAIL reset: clk:Q lies more than 5 nm from the mirror image of clk:P" in output


# LATCH PAIRS
# Both latch pairs hang on outp and outn, so each is judged on its own kind of gate.

@pytest.mark.parametrize("n_dx, p_dx", [(5, 0), (0, 5), (-5, 5), (5, -5)])
def test_latch_pairs_at_limit_pass(tmp_path, capsys, n_dx, p_dx):
    path = check_layouts.latch_layout(tmp_path / "latch.gds", n_dx=n_dx, p_dx=p_dx)
    code, output = run(capsys, path, pairs=LATCHES, cell="latch")
    assert code == 0, output
    found = figures(output)
    assert found["latch_n", "dx"] == n_dx and found["latch_p", "dx"] == p_dx
    assert "CENTROID PASS: 2 pairs within 5 nm" in output


@pytest.mark.parametrize("n_dx, p_dx, failing", [(6, 0, "latch_n"), (-6, 0, "latch_n"),
                                                 (0, 6, "latch_p"), (0, -6, "latch_p")])
def test_one_latch_pair_just_past_the_limit_fails_alone(tmp_path, capsys, n_dx, p_dx, failing):
    path = check_layouts.latch_layout(tmp_path / "latch.gds", n_dx=n_dx, p_dx=p_dx)
    code, output = run(capsys, path, pairs=LATCHES, cell="latch")
    assert code == 1
    other = "latch_p" if failing == "latch_n" else "latch_n"
    assert f"FAIL {failing}: outp and outn centroids differ by more than 5 nm" in output
    assert f"{other}: within 5 nm" in output
    assert output.rstrip().endswith(f"CENTROID FAIL: {failing}")


@pytest.mark.parametrize("n_dx, p_dx", [(200, -200), (-200, 200)])
def test_opposite_latch_swaps_fail_in_both_orders(tmp_path, capsys, n_dx, p_dx):
    # With equal gate areas the two shifts cancel in the gates of both kinds taken together,
    # which a check that summed the kinds would pass.
    path = check_layouts.latch_layout(tmp_path / "latch.gds", n_dx=n_dx, p_dx=p_dx, p_width=1000)
    code, output = run(capsys, path, pairs=LATCHES, cell="latch")
    found, area = figures(output), areas(output)
    assert code == 1
    assert found["latch_n", "dx"] == n_dx and found["latch_p", "dx"] == p_dx
    assert output.rstrip().endswith("CENTROID FAIL: latch_n, latch_p")

    def summed_x(net):
        weights = [area["latch_n", net], area["latch_p", net]]
        return (weights[0] * found["latch_n", net][0] + weights[1] * found["latch_p", net][0]) / sum(weights)
    assert summed_x("outn") == pytest.approx(summed_x("outp"), abs=0.1)


def test_latch_pair_of_the_wrong_kind_finds_no_gate(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    code, output = run(capsys, path, pairs=("--pair", "input", "pmos", "inp", "inn"))
    assert code == 1
    assert "FAIL input: no pmos gate on 'inp'" in output


# MIRROR PAIRS
# The reset pairs share their gate net, so each device is told apart by its drain net.

@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5), (5, -5)])
def test_mirror_pair_at_limit_passes(tmp_path, capsys, dx, dy):
    path = check_layouts.mirror_layout(tmp_path / "reset.gds", dx=dx, dy=dy)
    code, output = run(capsys, path, "--axis-nm", "0", pairs=RESET, cell="reset")
    assert code == 0, output
    assert figures(output)["reset", "dx"] == dx and figures(output)["reset", "dy"] == dy


@pytest.mark.parametrize("dx, dy", [(6, 0), (-6, 0), (0, 6), (0, -6)])
def test_mirror_pair_past_limit_fails(tmp_path, capsys, dx, dy):
    path = check_layouts.mirror_layout(tmp_path / "reset.gds", dx=dx, dy=dy)
    code, output = run(capsys, path, "--axis-nm", "0", pairs=RESET, cell="reset")
    assert code == 1
    assert "FAIL reset: clk:Q lies more than 5 nm from the mirror image of clk:P" in output


@pytest.mark.parametrize("dx", [200, -200])
def test_mirror_pair_fails_in_both_orders(tmp_path, capsys, dx):
    path = check_layouts.mirror_layout(tmp_path / "reset.gds", dx=dx)
    code, output = run(capsys, path, "--axis-nm", "0", pairs=RESET, cell="reset")
    assert code == 1
    assert figures(output)["reset", "dx"] == dx


def test_mirror_axis_defaults_to_the_middle_of_the_drawing(tmp_path, capsys):
    path = check_layouts.mirror_layout(tmp_path / "reset.gds")
    code, output = run(capsys, path, pairs=RESET, cell="reset")
    assert code == 0, output
    assert "reset: axis x = 0.0 nm" in output


def test_mirror_pair_leaves_out_other_kinds_on_the_same_nets(tmp_path, capsys):
    # The decoy is an NMOS finger on clk with its drain on P, 5 um left of the axis.
    path = check_layouts.mirror_layout(tmp_path / "reset.gds", decoy=True)
    code, output = run(capsys, path, "--axis-nm", "0", pairs=RESET, cell="reset")
    assert code == 0, output
    assert "reset: clk:P: 1 pmos gate" in output

    code, output = run(capsys, path, "--axis-nm", "0", pairs=("--mirror", "reset", "nmos", "clk:P", "clk:Q"),
                       cell="reset")
    assert code == 1
    assert "FAIL reset: no nmos gate on 'clk' and source or drain on 'Q'" in output


def test_unlabelled_drains_named_by_the_input_gates(tmp_path, capsys):
    # With P and Q unlabelled, nmos@inp names P as the drain net of the NMOS gate on inp.
    pairs = ("--mirror", "reset", "pmos", "clk:nmos@inp", "clk:nmos@inn")
    path = check_layouts.mirror_layout(tmp_path / "reset.gds", inputs=True, drain_labels=False)
    code, output = run(capsys, path, pairs=pairs, cell="reset")
    assert code == 0, output
    found = figures(output)
    assert found["reset", "clk:nmos@inp"] == (-1065, 500)
    assert found["reset", "clk:nmos@inn"] == (1065, 500)
    assert "reset: axis x = 0.0 nm" in output

    path = check_layouts.mirror_layout(tmp_path / "moved.gds", dx=6, inputs=True, drain_labels=False)
    code, output = run(capsys, path, "--axis-nm", "0", pairs=pairs, cell="reset")
    assert code == 1
    assert figures(output)["reset", "dx"] == 6
    assert "FAIL reset: clk:nmos@inn lies more than 5 nm from the mirror image of clk:nmos@inp" in output


def test_drain_named_by_gates_of_the_wrong_kind_fails(tmp_path, capsys):
    path = check_layouts.mirror_layout(tmp_path / "reset.gds", inputs=True, drain_labels=False)
    code, output = run(capsys, path, pairs=("--mirror", "reset", "pmos", "clk:pmos@inp", "clk:nmos@inn"),
                       cell="reset")
    assert code == 1
    assert "FAIL reset: no pmos gate on 'inp' to name 'pmos@inp' by" in output


def test_drain_named_by_unreached_gates_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "open.gds", inn_contacts=False)
    code, output = run(capsys, path, pairs=("--mirror", "pair", "nmos", "inp:nmos@inn", "inp:nmos@inp"))
    assert code == 1
    assert "FAIL pair: no nmos gate on 'inn' to name 'nmos@inn' by" in output


def test_drain_named_by_gates_without_contacted_diffusion_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("pair")
    activ = db.Region(cell.shapes(layout.layer(db.LayerInfo(*kit.LAYERS["Activ"]))))
    contacts = cell.shapes(layout.layer(db.LayerInfo(*kit.LAYERS["Cont"])))
    for shape in list(contacts.each()):
        if not activ.interacting(db.Region(shape.polygon)).is_empty():
            contacts.erase(shape)
    layout.write(str(path))
    code, output = run(capsys, path, pairs=("--mirror", "pair", "nmos", "inp:nmos@inn", "inp:nmos@inp"))
    assert code == 1
    assert "FAIL pair: the nmos gates on 'inn' have no contacted source or drain" in output


@pytest.mark.parametrize("side", ["clk:cmos@inp", "clk:nmos@", "clk:@inp", "clk:nmos@inp@x"])
def test_garbled_drain_reference_is_refused(tmp_path, capsys, side):
    path = check_layouts.mirror_layout(tmp_path / "reset.gds")
    with pytest.raises(SystemExit) as exit_info:
        centroid.main([str(path), "--cell", "reset", "--mirror", "reset", "pmos", side, "clk:Q"])
    assert exit_info.value.code == 2
    assert "KIND@GATE" in capsys.readouterr().err


def test_shared_gate_needs_diffusion_nets(tmp_path, capsys):
    path = check_layouts.mirror_layout(tmp_path / "reset.gds")
    with pytest.raises(SystemExit) as exit_info:
        centroid.main([str(path), "--cell", "reset", "--mirror", "reset", "pmos", "clk", "clk:Q"])
    assert exit_info.value.code == 2
    assert "share a gate net" in capsys.readouterr().err



# UNLABELLED GATE NETS
# X, Y and clkb carry no label, so the assist and preset fingers are named through the gates
# that drive those nets: pmos@inp reaches X and pmos@clk reaches clkb.

ASSIST = ("--mirror", "assist", "nmos", "pmos@inp", "pmos@inn")
PRESET = ("--mirror", "preset", "nmos", "pmos@clk:pmos@inp", "pmos@clk:pmos@inn")


@pytest.mark.parametrize("pairs, moved, inner_x", [(ASSIST, "assist_dx", 3065), (PRESET, "preset_dx", 1065)],
                         ids=["assist", "preset"])
def test_gates_on_unlabelled_nets(tmp_path, capsys, pairs, moved, inner_x):
    name, first, second = pairs[1], pairs[3], pairs[4]
    path = centroid_inner_nets.inner_net_layout(tmp_path / "inner.gds")
    code, output = run(capsys, path, pairs=pairs, cell="inner")
    assert code == 0, output
    assert figures(output)[name, first] == (-inner_x, 500)
    assert figures(output)[name, second] == (inner_x, 500)

    path = centroid_inner_nets.inner_net_layout(tmp_path / "moved.gds", **{moved: 6})
    code, output = run(capsys, path, "--axis-nm", "0", pairs=pairs, cell="inner")
    assert code == 1
    assert figures(output)[name, "dx"] == 6
    assert f"FAIL {name}: {second} lies more than 5 nm from the mirror image of {first}" in output


@pytest.mark.parametrize("dx", [200, -200])
def test_shared_unlabelled_gate_net_picks_one_finger_in_both_orders(tmp_path, capsys, dx):
    # Both preset fingers sit on clkb, so only the drain tells them apart.
    path = centroid_inner_nets.inner_net_layout(tmp_path / "inner.gds", preset_dx=dx)
    code, output = run(capsys, path, "--axis-nm", "0", pairs=PRESET, cell="inner")
    assert code == 1
    assert "preset: pmos@clk:pmos@inp: 1 nmos gate" in output
    assert "preset: pmos@clk:pmos@inn: 1 nmos gate" in output
    assert figures(output)["preset", "dx"] == dx


@pytest.mark.parametrize("kind, first, says", [
    ("nmos", "nmos@clk:pmos@inp", "FAIL preset: no nmos gate on 'clk' to name 'nmos@clk' by"),
    ("pmos", "pmos@clk:pmos@inp", "FAIL preset: no pmos gate on 'pmos@clk', the source and drain nets of "
                                  "the pmos gates on 'clk'"),
], ids=["no gate on the label", "no gate on the reached nets"])
def test_unlabelled_gate_net_without_gates_fails(tmp_path, capsys, kind, first, says):
    path = centroid_inner_nets.inner_net_layout(tmp_path / "inner.gds")
    code, output = run(capsys, path, pairs=("--mirror", "preset", kind, first, "pmos@clk:pmos@inn"), cell="inner")
    assert code == 1
    assert says in output


@pytest.mark.parametrize("first, says", [("pmos@", "KIND@GATE"), ("xmos@inn", "KIND@GATE"),
                                         ("pmos@clk", "share a gate net")])
def test_garbled_gate_reference_is_refused(tmp_path, capsys, first, says):
    path = centroid_inner_nets.inner_net_layout(tmp_path / "inner.gds")
    with pytest.raises(SystemExit) as exit_info:
        centroid.main([str(path), "--cell", "inner", "--mirror", "preset", "nmos", first, "pmos@clk:pmos@inn"])
    assert exit_info.value.code == 2
    assert says in capsys.readouterr().err


# SEVERAL PAIRS

def test_each_pair_is_reported_when_one_fails(tmp_path, capsys):
    path = check_layouts.latch_layout(tmp_path / "latch.gds", n_dx=6)
    code, output = run(capsys, path, pairs=("--pair", "latch_p", "pmos", "outp", "outn",
                                            "--pair", "latch_n", "nmos", "outp", "outn",
                                            "--pair", "input", "nmos", "inp", "inn"), cell="latch")
    assert code == 1
    assert "latch_p: within 5 nm" in output
    assert "FAIL latch_n: outp and outn centroids differ" in output
    assert "FAIL input: no label 'inp'" in output
    assert output.rstrip().endswith("CENTROID FAIL: latch_n, input")


def test_no_pair_is_refused(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    with pytest.raises(SystemExit):
        centroid.main([str(path), "--cell", "pair"])
    assert "--pair or --mirror" in capsys.readouterr().err


def test_repeated_pair_name_is_refused(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    with pytest.raises(SystemExit):
        centroid.main([str(path), "--cell", "pair", *INPUT, *INPUT])
    assert "input given twice" in capsys.readouterr().err


@pytest.mark.parametrize("kind, first, says", [("cmos", "inp", "neither nmos nor pmos"),
                                               ("nmos", "inp:tail:x", "is not GATE or GATE:DIFFUSION"),
                                               ("nmos", ":tail", "is not GATE or GATE:DIFFUSION")])
def test_garbled_pair_is_refused(tmp_path, capsys, kind, first, says):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    with pytest.raises(SystemExit) as exit_info:
        centroid.main([str(path), "--cell", "pair", "--pair", "input", kind, first, "inn"])
    assert exit_info.value.code == 2
    captured = capsys.readouterr()
    assert says in captured.err
    assert "CENTROID" not in captured.out


# CONNECTIVITY

def test_pins_on_one_net_fail(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "short.gds", short=True)
    code, output = run(capsys, path)
    assert code == 1
    assert "FAIL input: labels 'inp' and 'inn' are the same net" in output


def test_pin_without_gate_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "open.gds", inn_contacts=False)
    code, output = run(capsys, path)
    assert code == 1
    assert "FAIL input: no nmos gate on 'inn'" in output


# BAD INPUT

def test_missing_gds_fails(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.gds")
    assert code == 1
    assert "CENTROID FAIL: GDS file" in output and "not found" in output


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58 this is not a stream file"], ids=["empty", "junk"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    code, output = run(capsys, path, pairs=LATCHES)
    assert code == 1
    assert "CENTROID FAIL: can't read" in output


def test_truncated_gds_fails(tmp_path, capsys):
    whole = check_layouts.latch_layout(tmp_path / "latch.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, output = run(capsys, path, pairs=LATCHES, cell="latch")
    assert code == 1
    assert "CENTROID FAIL: can't read" in output


def test_missing_cell_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    code, output = run(capsys, path, cell="strongarm")
    assert code == 1
    assert "CENTROID FAIL: cell 'strongarm' is not in" in output and "top cells: pair" in output


@pytest.mark.parametrize("builder, cell, pairs, pin", [
    (check_layouts.common_centroid, "pair", INPUT, "inp"),
    (check_layouts.latch_layout, "latch", LATCHES, "outp"),
    (check_layouts.mirror_layout, "reset", RESET, "P"),
], ids=["input", "latch", "reset"])
def test_missing_labels_fail(tmp_path, capsys, builder, cell, pairs, pin):
    path = builder(tmp_path / "bare.gds", labels=False)
    code, output = run(capsys, path, "--axis-nm", "0", pairs=pairs, cell=cell)
    assert code == 1
    assert f"no label {pin!r}" in output
    assert "CENTROID PASS" not in output


def test_missing_drain_label_fails(tmp_path, capsys):
    path = check_layouts.mirror_layout(tmp_path / "reset.gds")
    code, output = run(capsys, path, pairs=("--mirror", "reset", "pmos", "clk:P", "clk:R"), cell="reset")
    assert code == 1
    assert "FAIL reset: no label 'R'" in output


def test_label_off_metal_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    layout = db.Layout()
    layout.read(str(path))
    text_layer = layout.layer(db.LayerInfo(*kit.LAYERS["Metal1.text"]))
    layout.cell("pair").shapes(text_layer).insert(db.Text("inp", db.Trans(-5000, -5000)))
    layout.write(str(path))
    code, output = run(capsys, path)
    assert code == 1
    assert "label 'inp' at (-5.000, -5.000) um lies on no Metal1" in output


def test_unknown_pin_fails(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    code, output = run(capsys, path, pairs=("--pair", "input", "nmos", "inp", "inm"))
    assert code == 1
    assert "FAIL input: no label 'inm'" in output


@pytest.mark.parametrize("option, value", [("--limit-nm", "-1"), ("--limit-nm", "five"), ("--limit-nm", "nan"),
                                           ("--limit-nm", "inf"), ("--axis-nm", "left"), ("--axis-nm", "nan")])
def test_bad_number_is_refused(tmp_path, capsys, option, value):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    with pytest.raises(SystemExit) as exit_info:
        centroid.main([str(path), "--cell", "pair", *INPUT, option, value])
    assert exit_info.value.code == 2
    assert option in capsys.readouterr().err


def test_same_pin_twice_is_refused(tmp_path, capsys):
    path = check_layouts.common_centroid(tmp_path / "pair.gds")
    with pytest.raises(SystemExit):
        centroid.main([str(path), "--cell", "pair", "--pair", "input", "nmos", "inp", "inp"])
    assert "both devices are 'inp'" in capsys.readouterr().err


# COMMAND LINE

def test_command_line(tmp_path, root):
    passing = check_layouts.latch_layout(tmp_path / "pass.gds")
    failing = check_layouts.latch_layout(tmp_path / "fail.gds", p_dx=6)
    for path, code in ((passing, 0), (failing, 1)):
        result = subprocess.run(
            [sys.executable, "-m", "yamp.check.centroid", str(path), "--cell", "latch", *LATCHES],
            cwd=root, capture_output=True, text=True, check=False)
        assert result.returncode == code, result.stdout + result.stderr
        assert ("CENTROID PASS" if code == 0 else "CENTROID FAIL: latch_p") in result.stdout
