import re

import pytest

from conftest import ROOT, replaced, require_tool, value_of, wrapped_netlist
from yamp import spice
from yamp.benches import offset
from yamp.benches.staircase import CYCLES, StaircaseError, main, read_record, staircase

STAIRCASE = ROOT / "designs" / "strongarm" / "benches" / "staircase.sp"
SEARCH = ROOT / "designs" / "strongarm" / "benches" / "offset.sp"
CASES = ROOT / "tests" / "cases"
TYPICAL = spice.Corner("tt", 1.2, 27)
VDD = TYPICAL.vdd
SEED = 3
SPAN_MV = 1.0
STEP_MV = 0.05


# HELPERS
def line(name, value):
    return f"{name:<20}=  {value:e}"


def stair_log(trip_mv, start_mv=-1.0, step_mv=STEP_MV, inverted=False, swing=VDD, unresolved=()):
    """The log of a staircase over a comparator whose decision turns at trip_mv."""
    lines = ["Circuit: strongarm comparator, input offset by a staircase", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 4215"]
    for cycle in range(1, CYCLES + 1):
        vid_mv = start_mv + (cycle - 1) * step_mv
        sign = (1 if vid_mv > trip_mv else -1) * (-1 if inverted else 1)
        size = 0.3 if cycle in unresolved else swing
        lines += [line(f"diff{cycle:02d}", sign * size), line(f"vid{cycle:02d}", vid_mv * 1e-3)]
    lines += ["", "Note: Simulation executed from .control section", ""]
    return "\n".join(lines)




def doubled(text, name, new_name=None):
    match = re.search(rf"^{name}\s.*$", text, re.M)
    return text.replace(match[0], f"{match[0]}\n{match[0].replace(name, new_name or name)}")


def flipped(text, cycle):
    name = f"diff{cycle:02d}"
    return replaced(text, name, line(name, -value_of(text, name)))


def decode(text, vdd=VDD):
    return staircase(read_record(text), vdd)


# CHANGE
@pytest.mark.parametrize("trip_mv", [0.012, -0.613, 0.47])
def test_change_found_as_a_midpoint(trip_mv):
    result = decode(stair_log(trip_mv))
    assert abs(result.offset_mv - trip_mv) <= STEP_MV / 2
    assert not result.inverted
    assert result.unresolved == [] and result.note == ""


def test_change_at_the_first_step():
    result = decode(stair_log(-0.98))
    assert result.change == 1
    assert result.offset_mv == pytest.approx(-0.975, abs=1e-9)


def test_change_at_the_last_step():
    result = decode(stair_log(0.97))
    assert result.change == CYCLES - 1
    assert result.offset_mv == pytest.approx(0.975, abs=1e-9)


@pytest.mark.parametrize("trip_mv", [-0.98, 0.31, 0.97])
def test_falling_staircase(trip_mv):
    result = decode(stair_log(trip_mv, start_mv=1.0, step_mv=-STEP_MV))
    assert abs(result.offset_mv - trip_mv) <= STEP_MV / 2
    assert not result.inverted


@pytest.mark.parametrize("step_mv", [STEP_MV, -STEP_MV])
def test_inverted_sense_found(step_mv):
    start_mv = -1.0 if step_mv > 0 else 1.0
    result = decode(stair_log(0.33, start_mv, step_mv, inverted=True))
    assert result.inverted
    assert abs(result.offset_mv - 0.33) <= STEP_MV / 2


@pytest.mark.parametrize(("trip_mv", "start_mv", "step_mv", "word"), [
    (-1.03, -1.0, STEP_MV, "positive"),
    (1.03, -1.0, STEP_MV, "negative"),
    (-1.03, 1.0, -STEP_MV, "positive"),
    (1.03, 1.0, -STEP_MV, "negative"),
])
def test_no_change_fails(trip_mv, start_mv, step_mv, word):
    with pytest.raises(StaircaseError, match=f"decides {word}, so the offset lies outside the staircase"):
        decode(stair_log(trip_mv, start_mv, step_mv))


def test_two_changes_fail():
    text = flipped(stair_log(0.12), 30)
    with pytest.raises(StaircaseError, match=re.escape("changes 3 times (after cycles 23, 29, 30)")):
        decode(text)


def test_a_flip_at_the_end_fails():
    text = flipped(stair_log(-0.43), CYCLES)
    with pytest.raises(StaircaseError, match=re.escape("changes 2 times (after cycles 12, 40)")):
        decode(text)


# UNRESOLVED
@pytest.mark.parametrize("cycles", [{23}, {24}, {23, 24}])
def test_unresolved_next_to_the_change_noted(cycles):
    result = decode(stair_log(0.12, unresolved=cycles))
    assert result.change == 23
    assert result.unresolved == sorted(cycles)
    for cycle in cycles:
        assert f"cycle {cycle} at" in result.note
    assert result.offset_mv == pytest.approx(0.125, abs=1e-9)


def test_unresolved_away_from_the_change_not_noted():
    result = decode(stair_log(0.12, unresolved={5, 22, 25}))
    assert result.unresolved == [] and result.note == ""


def test_half_supply_counts_as_resolved():
    text = stair_log(0.12)
    text = replaced(text, "diff23", line("diff23", -VDD / 2))
    assert decode(text).unresolved == []
    text = replaced(text, "diff24", line("diff24", 0.599))
    assert decode(text).unresolved == [24]


# BROKEN RECORDS
@pytest.mark.parametrize(
    ("edit", "message"),
    [
        (lambda text: replaced(text, "diff07", ""), "the record lacks diff07"),
        (lambda text: replaced(text, "vid41", ""), "the record lacks vid41"),
        (lambda text: replaced(text, "vid01", ""), "the record lacks vid01"),
        (lambda text: "No. of Data Rows : 4215\n", "the record lacks diff01, diff02, diff03, diff04 and more"),
        (lambda text: doubled(text, "vid05"), "vid05 is printed twice"),
        (lambda text: doubled(text, "diff12"), "diff12 is printed twice"),
        (lambda text: doubled(text, "diff12", "diff012"), "diff12 is printed twice"),
        (lambda text: text + line("diff42", 1.2), "diff42 names a cycle outside the 41 of the staircase"),
        (lambda text: text + line("vid00", 0), "vid00 names a cycle outside the 41 of the staircase"),
        (lambda text: replaced(text, "diff03", "diff03 = nan"), "diff03 is not finite"),
        (lambda text: replaced(text, "vid08", "vid08 = inf"), "vid08 is not finite"),
        (lambda text: replaced(text, "vid05", "vid05 = abc"), "vid05 is not a number"),
        (lambda text: replaced(text, "diff04", " meas tran diff04 find diff at=7.985n failed!"),
         "a measure failed: meas tran diff04 find diff at=7.985n failed!"),
        (lambda text: replaced(text, "diff17", line("diff17", 0)), "cycle 17: outp - outn is exactly 0 V"),
        (lambda text: replaced(text, "vid20", line("vid20", -0.5e-3)), "cycle 19 to -0.5000 mV in cycle 20"),
        (lambda text: replaced(text, "vid02", line("vid02", -1e-3)), "cycle 1 to -1.0000 mV in cycle 2"),
        (lambda text: replaced(text, "vid02", line("vid02", -1.05e-3)), "cycle 2 to -0.9000 mV in cycle 3"),
    ],
)
def test_broken_record_refused(edit, message):
    text = edit(stair_log(0.12))
    with pytest.raises(StaircaseError, match=re.escape(message)):
        decode(text)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_supply_must_be_positive(vdd):
    with pytest.raises(StaircaseError, match="vdd must be a positive voltage"):
        decode(stair_log(0.12), vdd)


# POST
def test_post_prints_the_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(stair_log(-0.613, unresolved={8}))
    assert main([str(log), "--vdd", "1.2"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert "staircase_mv = -0.6250" in output
    assert "staircase_unresolved = 1" in output
    assert any(text.startswith("staircase: cycle 8 at -0.6500 mV") for text in output)


def test_post_with_a_missing_log(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log"), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "staircase_mv" not in captured.out
    assert "absent.log" in captured.err


def test_post_with_no_change(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(stair_log(2.0))
    assert main([str(log), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "staircase_mv" not in captured.out
    assert "outside the staircase" in captured.err


# SECOND MEASUREMENT

def search_then_staircase(netlist, folder, params, seed=None):
    text = spice.run(spice.bench_deck(SEARCH, netlist, TYPICAL, params, seed=seed), folder / "search")
    found = offset.search(offset.read_record(text), VDD)

    start_mv = found.offset_mv - SPAN_MV
    stair = dict(params, start=start_mv * 1e-3, step=STEP_MV * 1e-3)
    record = read_record(spice.run(spice.bench_deck(STAIRCASE, netlist, TYPICAL, stair, seed=seed),
                                   folder / "staircase"))
    for cycle in range(1, CYCLES + 1):
        assert record["vid"][cycle] * 1e3 == pytest.approx(start_mv + (cycle - 1) * STEP_MV, abs=1e-5)
    return found, staircase(record, VDD)


# The staircase runs from 1 mV below the searched offset to 1 mV above it, so a search
# that is off by a factor of 2 or runs the wrong way finds its change elsewhere or nowhere.
def test_staircase_agrees_with_the_search(extracted, tmp_path):
    found, stair = search_then_staircase(extracted, tmp_path, {"cm": 0.6}, seed=SEED)
    print(f"seed {SEED}: search {found.offset_mv:.4f} mV, staircase {stair.offset_mv:.4f} mV")
    assert not found.inverted and not stair.inverted
    assert abs(stair.offset_mv - found.offset_mv) <= 0.2, (
        f"seed {SEED}: search {found.offset_mv:.4f} mV, staircase {stair.offset_mv:.4f} mV ({stair.note})")


@pytest.mark.parametrize("planted_mv", [3.0])
def test_staircase_finds_the_planted_offset(tmp_path, pdk_root, planted_mv):
    require_tool("ngspice")
    netlist = wrapped_netlist(tmp_path / "netlist", (CASES / "planted_offset.spice").read_text())
    found, stair = search_then_staircase(netlist, tmp_path, {"cm": 0.6, "planted": planted_mv * 1e-3})
    assert not stair.inverted
    assert abs(stair.offset_mv - found.offset_mv) <= 0.1, (
        f"planted {planted_mv} mV: search {found.offset_mv:.4f} mV, staircase {stair.offset_mv:.4f} mV")
