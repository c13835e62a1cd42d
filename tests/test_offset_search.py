import re

import pytest

from conftest import replaced, value_of
from yamp.benches.offset import SearchError, main, read_record, search

VDD = 1.2
STEPS_MV = [25.0 / 2**index for index in range(10)]
HALF_INTERVAL_MV = STEPS_MV[-1]  # equal to the last step


# HELPERS
def line(name, value):
    return f"{name:<20}=  {value:e}"


def search_log(trip_mv, inverted=False, swing=VDD, unresolved=()):
    """The log of a search over a comparator whose decision turns at trip_mv."""
    polarity = -1 if inverted else 1  # a latch that has not taken over leaves outp - outn reversed
    inputs = [-50.0, 50.0, 0.0]
    lines = ["Circuit: strongarm comparator, input offset", "",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 1315"]
    for cycle in range(1, 13):
        vid = inputs[cycle - 1]
        sign = (1 if vid > trip_mv else -1) * polarity
        if cycle == 2:
            sense = sign
        if cycle >= 3:
            inputs.append(vid - STEPS_MV[cycle - 3] * sign * sense)
        size = 0.3 if cycle in unresolved else swing
        lines += [line(f"diff{cycle:02d}", sign * size), line(f"dec{cycle:02d}", sign),
                  line(f"vid{cycle:02d}", vid * 1e-3)]
    lines += [line("vid13", inputs[12] * 1e-3), "", "Note: Simulation executed from .control section", ""]
    return "\n".join(lines)




def shifted(text, name, volts):
    return replaced(text, name, line(name, value_of(text, name) + volts))


def decode(text, vdd=VDD):
    return search(read_record(text), vdd)


def printed_figure(output):
    match = re.search(r"^offset_mv = (\S+)$", output, re.M)
    assert match, f"no offset_mv in:\n{output}"
    return float(match[1])


# SEARCH
@pytest.mark.parametrize("trip_mv", [7.31, -21.77, 33.4, -2.6, 0.02, 49.97, -49.97])
def test_figure_near_the_trip_point(trip_mv):
    result = decode(search_log(trip_mv))
    assert abs(result.offset_mv - trip_mv) <= HALF_INTERVAL_MV
    assert not result.inverted
    assert result.unresolved == []


def test_figure_is_the_last_input():
    text = search_log(-13.9)
    assert decode(text).offset_mv == pytest.approx(value_of(text, "vid13") * 1e3, abs=1e-4)


@pytest.mark.parametrize(("trip_mv", "word"), [(50.3, "negative"), (-50.3, "positive"), (80.0, "negative")])
def test_trip_beyond_the_bounds(trip_mv, word):
    message = f"-50 mV and +50 mV both decide {word}"
    with pytest.raises(SearchError, match=re.escape(message)):
        decode(search_log(trip_mv))


@pytest.mark.parametrize("trip_mv", [11.4, -36.2])
def test_inverted_sense(trip_mv):
    result = decode(search_log(trip_mv, inverted=True, swing=0.2))
    assert result.inverted
    assert abs(result.offset_mv - trip_mv) <= HALF_INTERVAL_MV
    assert result.unresolved == list(range(1, 13))


def test_unresolved_cycles_listed():
    result = decode(search_log(4.2, unresolved={3, 9}))
    assert result.unresolved == [3, 9]
    assert abs(result.offset_mv - 4.2) <= HALF_INTERVAL_MV


def test_half_supply_counts_as_resolved():
    text = search_log(4.2)
    text = replaced(text, "diff05", line("diff05", value_of(text, "dec05") * VDD / 2))
    text = replaced(text, "diff06", line("diff06", value_of(text, "dec06") * 0.59))
    assert decode(text).unresolved == [6]


# BROKEN RECORDS
def dropped(text, name):
    return replaced(text, name, "")


def doubled(text, name):
    match = re.search(rf"^{name}\s.*$", text, re.M)
    return text.replace(match[0], f"{match[0]}\n{match[0]}")


@pytest.mark.parametrize(
    ("edit", "message"),
    [
        (lambda text: dropped(text, "dec07"), "the record lacks dec07"),
        (lambda text: dropped(text, "vid13"), "the record lacks vid13"),
        (lambda text: dropped(text, "diff01"), "the record lacks diff01"),
        (lambda text: "No. of Data Rows : 1315\n", "the record lacks diff01, diff02, diff03, diff04 and more"),
        (lambda text: doubled(text, "vid05"), "vid05 is printed twice"),
        (lambda text: doubled(text, "dec12"), "dec12 is printed twice"),
        (lambda text: replaced(text, "diff03", "diff03 = nan"), "diff03 is not finite"),
        (lambda text: replaced(text, "dec08", "dec08 = inf"), "dec08 is not finite"),
        (lambda text: replaced(text, "vid05", "vid05 = abc"), "vid05 is not a number"),
        (lambda text: replaced(text, "diff04", " meas tran diff04 find diff at=7.985n failed!"),
         "a measure failed: meas tran diff04 find diff at=7.985n failed!"),
        (lambda text: replaced(text, "dec06", line("dec06", 0.3)), "cycle 6: the sampled decision is 0.3, not +1 or -1"),
        (lambda text: replaced(text, "dec02", line("dec02", 0)), "cycle 2: the sampled decision is 0, not +1 or -1"),
    ],
)
def test_broken_record_refused(edit, message):
    text = edit(search_log(7.31))
    with pytest.raises(SearchError, match=re.escape(message)):
        decode(text)


def test_flipped_decision_refused():
    text = search_log(7.31)
    sign = value_of(text, "dec04")
    text = replaced(text, "dec04", line("dec04", -sign))
    text = replaced(text, "diff04", line("diff04", -sign * VDD))
    with pytest.raises(SearchError, match="cycle 5: the input was"):
        decode(text)


# INPUT TOLERANCE
# Every input must agree within 1 uV with the one that the decisions before it give.
@pytest.mark.parametrize("name", ["vid01", "vid02", "vid03", "vid07", "vid13"])
@pytest.mark.parametrize("volts", [1.2e-6, -1.2e-6])
def test_input_off_by_more_than_the_tolerance(name, volts):
    text = shifted(search_log(7.31), name, volts)
    with pytest.raises(SearchError, match=f"cycle {int(name[3:])}: the input was"):
        decode(text)


@pytest.mark.parametrize("name", ["vid01", "vid02", "vid03", "vid07", "vid13"])
@pytest.mark.parametrize("volts", [0.8e-6, -0.8e-6])
def test_input_within_the_tolerance(name, volts):
    text = search_log(7.31)
    assert decode(shifted(text, name, volts)).offset_mv == decode(text).offset_mv


# POST
def test_post_reads_the_signoff_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(search_log(-8.65, unresolved={4}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main([]) == 0
    output = capsys.readouterr().out
    assert abs(printed_figure(output) + 8.65) <= HALF_INTERVAL_MV
    assert "offset_unresolved = 1" in output.splitlines()
    assert "cycles 4 did not resolve" in output


def test_post_notes_the_inverted_sense(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(search_log(3.3, inverted=True, swing=0.2))
    assert main([str(log), "--vdd", "1.2"]) == 0
    output = capsys.readouterr().out
    assert "the search used the opposite sense" in output
    assert "offset_unresolved = 12" in output.splitlines()
    assert abs(printed_figure(output) - 3.3) <= HALF_INTERVAL_MV


def test_post_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main([]) == 1
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out
    assert "can't read" in captured.err and "run.log" in captured.err


def test_post_with_a_missing_log_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.log"), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out
    assert "absent.log" in captured.err


def test_post_needs_a_log_or_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out
    assert "SIGNOFF_DIR" in captured.err


def test_post_with_vdd_unset(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(search_log(7.31))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main([]) == 1
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out
    assert "vdd must be a positive voltage" in captured.err


@pytest.mark.parametrize("vdd", ["0", "-1.2"])
def test_post_with_vdd_not_positive(tmp_path, monkeypatch, capsys, vdd):
    log = tmp_path / "run.log"
    log.write_text(search_log(7.31))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert main([]) == 1
    assert main([str(log), f"--vdd={vdd}"]) == 1
    captured = capsys.readouterr()
    assert "offset_mv" not in captured.out
    assert captured.err.count("vdd must be a positive voltage") == 2
