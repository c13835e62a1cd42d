import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT, require_tool, wrapped_netlist
from yamp import spice
from yamp.benches import decide

BENCH = ROOT / "designs" / "strongarm" / "benches" / "decide.sp"
COMMITTED = ROOT / "designs" / "strongarm" / "strongarm.spice"
CASES = ROOT / "tests" / "cases"
RECORD = CASES / "decide_record.txt"
TYPICAL = spice.Corner("tt", 1.2, 27)
VDD = 1.2


@pytest.fixture
def ngspice(pdk_root):
    return require_tool("ngspice")


# HELPERS
def record_text(changes=None):
    """The case record with some printed values replaced; a value of None drops the line."""
    text = RECORD.read_text()
    for name, word in (changes or {}).items():
        line = rf"(?m)^{name}\s*=\s*(\S+)(.*)\n"
        new = "" if word is None else (lambda match: f"{name} = {word}{match[2]}\n")
        text, count = re.subn(line, new, text)
        assert count == 1, name
    return text


def verdict(changes=None):
    return decide.judge(decide.read_record(record_text(changes)), VDD)


def failed_delay(cycle):
    name = f"delay{cycle:02d}"
    return (f"Error: measure  {name}  trig(TARG) : out of interval\n"
            f" meas tran {name} trig at=1n targ gap val=0.5 rise=1 td=1n failed!")


def with_failed(text, cycle):
    name = f"delay{cycle:02d}"
    text, count = re.subn(rf"(?m)^{name}\s*=.*$", failed_delay(cycle), text)
    assert count == 1
    return text


def run_post(folder, vdd=f"{VDD:g}"):
    """The bench's post as signoff runs it, on the run.log in folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "yamp.benches.decide"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# DECK
def deck_measures():
    """{name: line} of the deck's measures, and the deck's text without comments."""
    lines = [line for line in BENCH.read_text().split("\n")[1:] if line.strip() and not line.startswith("*")]
    measures = {}
    for line in lines:
        match = re.match(r"meas tran (\w+) ", line)
        if match:
            assert match[1] not in measures, match[1]
            measures[match[1]] = line
    return measures, "\n".join(lines)


def test_deck_measures_are_the_posts():
    measures, text = deck_measures()
    expected = {f"{kind}{cycle:02d}" for kind in decide.KINDS for cycle in range(decide.CYCLES)}
    assert set(measures) == expected
    for name in measures:
        assert len(re.findall(rf"(?<![\w.]){name}\b", text)) == 1, name


@pytest.mark.parametrize("cycle", [0, 13, 29, 30, 37])
def test_deck_measures_each_cycle_at_its_own_times(cycle):
    measures, _ = deck_measures()
    start = 2 * cycle
    times = {
        "reset": f"at={start + 0.99:g}n",
        "diff": f"at={start + 1.985:g}n",
        "vid": f"at={start + 1.985:g}n",
        "cm": f"at={start + 1.985:g}n",
        "delay": f"trig at={start + 1.015:g}n targ gap val=0.5 rise=1 td={start + 1.015:g}n",
        "qvdd": f"integ i(vdd) from={start + 0.95:g}n to={start + 2.95:g}n",
        "qclk": f"integ i(vclk) from={start + 0.9:g}n to={start + 1.9:g}n",
    }
    for kind, words in times.items():
        assert measures[f"{kind}{cycle:02d}"].endswith(words)


def test_deck_runs_past_every_window():
    measures, text = deck_measures()
    stop = float(re.search(r"(?m)^stop when time > ([\d.]+)n$", text)[1])
    end = float(re.search(r"(?m)^tran 20p ([\d.]+)n 0 20p$", text)[1])
    last = max(float(time) for line in measures.values() for time in re.findall(r"(?:at|to|td)=([\d.]+)n", line))
    assert last < stop < end
    # The stop comes before the next rising edge, and the stop condition is set before the run.
    assert stop < 1 + 2 * decide.CYCLES
    assert text.index("stop when") < text.index("tran 20p")


# RECORD
def test_case_record_is_all_correct():
    found = verdict()
    assert (found.wrong, found.memory_wrong, found.memory_range_wrong) == (0, 0, 0)
    assert found.memory_cm_wrong == {450: 0, 600: 0, 1000: 0}
    assert found.delay_ps == pytest.approx(255.0)
    assert found.energy_fj == pytest.approx(VDD * (1.204e-13 + 3.302e-14) * 1e15)
    assert found.clock_fj == pytest.approx(VDD * 3.302e-14 * 1e15)
    assert sorted(found.energy_cm_fj) == list(range(450, 1001, 50))
    assert sorted(found.delay_cm_ps) == list(range(450, 1001, 50))


def test_report_prints_every_figure_and_no_note():
    lines = decide.report(verdict())
    assert all("=" in line for line in lines)
    assert lines[:9] == ["wrong = 0", "memory_wrong = 0", "memory_range_wrong = 0", "memory_wrong_cm450 = 0",
                         "memory_wrong_cm600 = 0", "memory_wrong_cm1000 = 0", "delay_ps = 255.00", "energy_fj = 184.10",
                         "clock_fj = 39.62"]
    assert "delay_cm450_ps = 256.00" in lines
    assert "energy_cm1000_fj = 184.10" in lines
    assert len(lines) == 9 + 2 * 12


@pytest.mark.parametrize(
    ("changes", "message"),
    [
        ({"cm17": None}, "lacks cm17"),
        ({"qclk00": None}, "lacks qclk00"),
        ({"delay05": None}, "lacks delay05"),
        ({"diff09": "1.19e+0x"}, "diff09 is not a number"),
        ({"vid03": "nan"}, "vid03 is not finite"),
        ({"diff37": None}, "lacks diff37"),
    ],
)
def test_record_refuses_a_missing_or_garbled_line(changes, message):
    with pytest.raises(decide.DecideError, match=message):
        decide.read_record(record_text(changes))


def test_record_refuses_a_record_without_its_last_cycle():
    text = record_text({f"{kind}37": None for kind in decide.KINDS})
    with pytest.raises(decide.DecideError, match="the record lacks reset37, diff37, vid37, cm37 and more"):
        decide.read_record(text)


def test_record_refuses_a_duplicated_line():
    text = record_text() + "qclk12              =  -3.30000e-14 from=  2.50000e-08 to=  2.60000e-08\n"
    with pytest.raises(decide.DecideError, match="qclk12 is printed twice"):
        decide.read_record(text)


def test_record_refuses_a_cycle_the_bench_does_not_run():
    with pytest.raises(decide.DecideError, match="diff38 names a cycle"):
        decide.read_record(record_text() + "diff38 = 1.19\n")
    with pytest.raises(decide.DecideError, match="delay38 names a cycle"):
        decide.read_record(record_text() + failed_delay(38) + "\n")


def test_record_refuses_a_failed_measure_other_than_a_delay():
    text = re.sub(r"(?m)^diff07\s*=.*$", " meas tran diff07 find diff at=15.985n failed!", record_text())
    with pytest.raises(decide.DecideError, match="the measure diff07 failed"):
        decide.read_record(text)


def test_record_reads_a_delay_printed_as_failed():
    text = re.sub(r"(?m)^delay06\s*=.*$", "delay06 = failed", record_text())
    record = decide.read_record(text)
    assert record["delay"][6] is None


def test_record_refuses_a_value_printed_as_failed():
    with pytest.raises(decide.DecideError, match="the measure diff06 failed"):
        decide.read_record(record_text({"diff06": "failed"}))


def test_record_refuses_a_delay_both_printed_and_failed():
    text = record_text() + failed_delay(8) + "\n"
    with pytest.raises(decide.DecideError, match="delay08 is printed and also failed"):
        decide.read_record(text)


def test_failed_sweep_delay_leaves_only_its_datasheet_point_out():
    found = decide.judge(decide.read_record(with_failed(record_text(), 7)), VDD)
    assert 450 not in found.delay_cm_ps and 500 in found.delay_cm_ps
    assert 450 in found.energy_cm_fj
    assert (found.wrong, found.delay_ps) == (0, 255.0)


@pytest.mark.parametrize("cycle", [4, 5])
def test_failed_delay_cycle_prints_a_note_and_no_delay(cycle):
    found = decide.judge(decide.read_record(with_failed(record_text(), cycle)), VDD)
    assert found.delay_ps is None
    lines = decide.report(found)
    assert not any(line.startswith("delay_ps") for line in lines)
    notes = [line for line in lines if "=" not in line]
    assert len(notes) == 1 and f"cycle {cycle} " in notes[0]


# DECISIONS
@pytest.mark.parametrize(
    ("changes", "wrong"),
    [
        ({"diff10": "0.5999"}, 1),
        ({"diff10": "0.6001"}, 0),
        ({"diff11": "-0.5999"}, 1),
        ({"diff11": "-0.6001"}, 0),
        ({"diff20": "1.19"}, 1),
        ({"diff21": "-1.19"}, 1),
        ({"reset15": "1.0799"}, 1),
        ({"reset15": "1.0801"}, 0),
        ({"diff06": "0.1", "diff29": "0.2"}, 2),
    ],
)
def test_sweep_decisions(changes, wrong):
    found = verdict(changes)
    assert (found.wrong, found.memory_wrong) == (wrong, 0)


# A comparator whose reset leaves it toggling decides +, -, +, - whatever its input. The sweep
# repeats a sign at every step of the common mode, so such a run gets half the sweep wrong.
def test_a_toggling_comparator_fails_the_sweep():
    toggled = {f"diff{cycle:02d}": "1.19" if cycle % 2 == 0 else "-1.19" for cycle in decide.SWEEP}
    found = verdict(toggled)
    assert (found.wrong, found.memory_wrong) == (12, 0)
    repeats = [cycle for cycle in decide.SWEEP[1:] if decide.INPUTS_MV[cycle] == decide.INPUTS_MV[cycle - 1]]
    assert len(repeats) == len(decide.SWEEP) // 2 - 1


@pytest.mark.parametrize(
    ("changes", "wrong"),
    [
        ({"diff01": "0.5"}, 1),
        ({"diff03": "1.19"}, 1),
        ({"reset03": "1.0799"}, 1),
        ({"diff01": "0.5", "diff03": "1.19"}, 2),
        ({"diff00": "1.19", "diff02": "-1.19", "diff04": "-1.19", "diff05": "1.19"}, 0),
    ],
)
def test_memory_decisions(changes, wrong):
    found = verdict(changes)
    assert (found.wrong, found.memory_wrong, found.memory_range_wrong) == (0, wrong, wrong)
    assert found.memory_cm_wrong == {450: 0, 600: wrong, 1000: 0}


# The pairs at 0.45 V and 1.0 V count in the range figure and their own common mode only.
@pytest.mark.parametrize(
    ("changes", "cm_wrong"),
    [
        ({"diff35": "0.5999"}, {450: 1, 600: 0, 1000: 0}),
        ({"diff35": "0.6001"}, {450: 0, 600: 0, 1000: 0}),
        ({"diff37": "1.19"}, {450: 1, 600: 0, 1000: 0}),
        ({"reset37": "1.0799"}, {450: 1, 600: 0, 1000: 0}),
        ({"reset37": "1.0801"}, {450: 0, 600: 0, 1000: 0}),
        ({"diff31": "-1.19"}, {450: 0, 600: 0, 1000: 1}),
        ({"diff33": "-0.5999"}, {450: 0, 600: 0, 1000: 1}),
        ({"diff33": "-0.6001"}, {450: 0, 600: 0, 1000: 0}),
        ({"reset31": "1.0799"}, {450: 0, 600: 0, 1000: 1}),
        ({"diff31": "0.1", "diff35": "-1.19", "diff37": "1.19"}, {450: 2, 600: 0, 1000: 1}),
        ({"diff01": "0.5", "diff33": "1.19", "diff35": "-1.19"}, {450: 1, 600: 1, 1000: 1}),
        ({"diff30": "1.19", "diff32": "-1.19", "diff34": "1.19", "diff36": "-1.19"}, {450: 0, 600: 0, 1000: 0}),
    ],
)
def test_memory_decisions_over_the_range(changes, cm_wrong):
    found = verdict(changes)
    assert found.memory_cm_wrong == cm_wrong
    assert found.memory_range_wrong == sum(cm_wrong.values())
    assert (found.wrong, found.memory_wrong) == (0, cm_wrong[600])


def test_wrong_range_memory_decisions_are_printed():
    lines = decide.report(verdict({"diff31": "-1.19", "diff35": "0.5", "diff37": "1.19"}))
    assert [line for line in lines if "=" not in line] == [
        "decide: cycle 31 (+1 mV at 1.00 V) is wrong, the wrong sign, outp - outn is -1.1900 V",
        "decide: cycle 35 (+1 mV at 0.45 V) is wrong, unresolved, outp - outn is +0.5000 V",
        "decide: cycle 37 (-1 mV at 0.45 V) is wrong, the wrong sign, outp - outn is +1.1900 V",
    ]
    assert lines[4:9] == ["memory_wrong = 0", "memory_range_wrong = 3", "memory_wrong_cm450 = 2",
                          "memory_wrong_cm600 = 0", "memory_wrong_cm1000 = 1"]


def test_wrong_decision_prints_a_note():
    notes = [line for line in decide.report(verdict({"diff10": "0.5999"})) if "=" not in line]
    assert notes == ["decide: cycle 10 (+1 mV at 0.55 V) is wrong, unresolved, outp - outn is +0.5999 V"]


# DELAY
@pytest.mark.parametrize(("delay", "counted"), [("9.86e-10", None), ("9.84e-10", 984.0)])
def test_delay_counts_only_within_the_evaluation(delay, counted):
    found = verdict({"delay05": delay})
    assert found.delay_ps == (pytest.approx(counted) if counted else None)
    found = verdict({"delay25": delay})
    assert found.delay_cm_ps.get(900) == (pytest.approx(counted) if counted else None)


def test_delay_after_the_edge_only():
    with pytest.raises(decide.DecideError, match="delay04 is -1e-12 ps"):
        verdict({"delay04": "-1e-24"})


@pytest.mark.parametrize(("first", "second"), [("3e-10", "4e-10"), ("4e-10", "3e-10")])
def test_delay_is_the_slower_of_the_pair(first, second):
    assert verdict({"delay04": first, "delay05": second}).delay_ps == pytest.approx(400.0)
    assert verdict({"delay24": first, "delay25": second}).delay_cm_ps[900] == pytest.approx(400.0)


# ENERGY
@pytest.mark.parametrize(("first", "second"), [("-2.0e-13", "-2.5e-13"), ("-2.5e-13", "-2.0e-13")])
def test_energy_is_the_largest_cycle(first, second):
    found = verdict({"qvdd09": first, "qvdd21": second})
    assert found.energy_fj == pytest.approx(VDD * (2.5e-13 + 3.3e-14) * 1e15)
    largest = max(found.cycles, key=lambda cycle: cycle.energy_fj).index
    assert largest == (21 if second == "-2.5e-13" else 9)

    found = verdict({"qvdd08": first, "qclk08": "-3.3e-14", "qvdd09": second})
    assert found.energy_cm_fj[500] == pytest.approx(VDD * (2.5e-13 + 3.3e-14) * 1e15)


# The memory cycles at 0.45 V count in the largest energy, but not in the datasheet point of 0.45 V.
@pytest.mark.parametrize(("first", "second"), [("-2.0e-13", "-2.5e-13"), ("-2.5e-13", "-2.0e-13")])
def test_energy_takes_the_range_memory_cycles(first, second):
    found = verdict({"qvdd07": first, "qvdd34": second})
    assert found.energy_fj == pytest.approx(VDD * (2.5e-13 + 3.301e-14) * 1e15)
    assert found.energy_cm_fj[450] == pytest.approx(VDD * (-float(first) + 3.301e-14) * 1e15)


@pytest.mark.parametrize(("first", "second"), [("-5e-14", "-6e-14"), ("-6e-14", "-5e-14")])
def test_clock_term_is_the_largest_cycle(first, second):
    found = verdict({"qclk03": first, "qclk17": second})
    assert found.clock_fj == pytest.approx(VDD * 6e-14 * 1e15)
    assert found.cycles[3].clock_fj == pytest.approx(VDD * float(first) * -1e15)


@pytest.mark.parametrize("name", ["qvdd05", "qclk05"])
def test_charge_of_the_wrong_sign_is_refused(name):
    with pytest.raises(decide.DecideError, match=f"{name} shows no charge delivered"):
        verdict({name: "1e-13"})


# SEQUENCE
@pytest.mark.parametrize(
    ("changes", "message"),
    [
        ({"vid13": "-1.000000e-03"}, "vid13 is -1.0000 mV where the post expects 1 mV"),
        ({"vid00": "-1.000000e-03"}, "vid00 is -1.0000 mV where the post expects -100 mV"),
        ({"cm20": "7.500000e-01"}, "cm20 is 750.0000 mV where the post expects 800 mV"),
        ({"cm05": "4.500000e-01"}, "cm05 is 450.0000 mV where the post expects 600 mV"),
        ({"vid33": "1.000000e-03"}, "vid33 is 1.0000 mV where the post expects -1 mV"),
        ({"vid30": "1.000000e-01"}, "vid30 is 100.0000 mV where the post expects -100 mV"),
        ({"cm34": "1.000000e+00"}, "cm34 is 1000.0000 mV where the post expects 450 mV"),
        ({"cm31": "6.000000e-01"}, "cm31 is 600.0000 mV where the post expects 1000 mV"),
    ],
)
def test_inputs_must_follow_the_posts_sequence(changes, message):
    with pytest.raises(decide.DecideError, match=message):
        verdict(changes)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_judge_refuses_a_bad_supply(vdd):
    with pytest.raises(decide.DecideError, match="vdd must be a positive voltage"):
        decide.judge(decide.read_record(record_text()), vdd)


# POST
def test_post_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(record_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = spice.values(result.stdout)
    assert (figures["wrong"], figures["memory_wrong"], figures["delay_ps"]) == (0, 0, 255.0)
    assert [figures[f"memory_wrong_cm{cm_mv}"] for cm_mv in (450, 600, 1000)] == [0, 0, 0]
    assert figures["memory_range_wrong"] == 0


def test_post_fails_without_a_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "can't read" in result.stderr and result.stdout == ""


def test_post_fails_without_a_supply(tmp_path):
    (tmp_path / "run.log").write_text(record_text())
    result = run_post(tmp_path, vdd="high")
    assert result.returncode == 1
    assert "SIGNOFF_VDD='high' is not a voltage" in result.stderr


def test_post_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "run.log").write_text(record_text({"reset12": "1.2.0"}))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "reset12 is not a number" in result.stderr and result.stdout == ""


# RUNS
# The committed schematic at tt gives 301 ps, 231 fJ and a clock term of 43 fJ. The ranges
# below leave room for resizing and still catch a factor of 2 or a unit off by 1000.

def test_schematic_decides_every_cycle_at_typical(tmp_path, ngspice):
    folder = tmp_path / "run"
    text = spice.run(spice.bench_deck(BENCH, COMMITTED, TYPICAL), folder)
    found = decide.judge(decide.read_record(text), TYPICAL.vdd)
    assert [cycle.index for cycle in found.cycles if not cycle.correct] == []
    assert 200 <= found.delay_ps <= 450
    assert 150 <= found.energy_fj <= 400
    assert 25 <= found.clock_fj <= 70
    assert len(found.delay_cm_ps) == 12

    # Every cycle's clock charge is the same clk capacitance charged to VDD, whatever the input.
    clocks = [cycle.clock_fj for cycle in found.cycles]
    assert min(clocks) >= 0.9 * max(clocks)

    result = run_post(folder)
    assert result.returncode == 0, result.stderr
    figures = spice.values(result.stdout)
    assert (figures["wrong"], figures["memory_wrong"]) == (0, 0)
    assert figures["delay_ps"] == pytest.approx(found.delay_ps, abs=0.01)
    assert figures["energy_fj"] == pytest.approx(found.energy_fj, abs=0.01)


def test_swapped_outputs_decide_every_cycle_wrong(tmp_path, ngspice):
    netlist = wrapped_netlist(tmp_path / "netlist", (CASES / "decide_swapped.spice").read_text())
    text = spice.run(spice.bench_deck(BENCH, netlist, TYPICAL), tmp_path / "run")
    found = decide.judge(decide.read_record(text), TYPICAL.vdd)
    assert (found.wrong, found.memory_wrong, found.memory_range_wrong) == (24, 2, 6)
    assert found.memory_cm_wrong == {450: 2, 600: 2, 1000: 2}
    assert all(cycle.reason.startswith("the wrong sign") for cycle in found.cycles)
