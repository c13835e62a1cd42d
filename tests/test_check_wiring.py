import subprocess
import sys
from pathlib import Path

import pytest

from yamp.check import CheckError
from yamp.check import wiring

CASES = Path(__file__).parent / "cases"
CASE = CASES / "wiring_case.spice"
GARBLED = CASES / "wiring_garbled.spice"

# Hand sums of wiring_case.spice in fF. Cw0 couples P to clk and counts on both. Cw4 has both
# ends on outp and counts once. Cw1 names P in capitals, cw7 is a lower-case card, and the
# R and X lines add nothing.
#   p    = Cw0 1.5 + Cw1 0.5 (500a) + Cw2 2.0 (0.002p) = 4.0
#   q    = Cw1 0.5 + Cw5 1.2 (1.2E-15)                 = 1.7
#   clk  = Cw0 1.5 + Cw3 0.6 (6e-16) + Cw8 0.2 (0.2fF) = 2.3
#   outp = Cw4 0.7                                     = 0.7
#   outn = Cw5 1.2 + Cw6 0.8 (800a)                    = 2.0
#   tail = cw7 0.1 + Cw8 0.2                           = 0.3
#   vss  = Cw2 2.0 + Cw6 0.8 + cw7 0.1                 = 2.9
#   vdd  = Cw3 0.6                                     = 0.6
# Summed in floats, clk and tail come out at 2.3000000000000003 and 0.30000000000000004.
HAND_FF = {"p": 4.0, "q": 1.7, "clk": 2.3, "outp": 0.7, "outn": 2.0, "tail": 0.3, "vss": 2.9, "vdd": 0.6}


def budget_file(folder, body, table="wiring"):
    path = folder / "circuit.toml"
    path.write_text(f"[{table}]\n{body}\n")
    return path


def run(capsys, netlist, budget, *extra):
    code = wiring.main([str(netlist), "--budget", str(budget), *extra])
    return code, capsys.readouterr().out


def last_line(output):
    return output.rstrip().splitlines()[-1]


# COUNTING

def test_case_matches_hand_sums():
    totals = wiring.read_netlist(CASE.read_text())
    assert {net: float(value) * 1e15 for net, value in totals.items()} == pytest.approx(HAND_FF)


def test_coupling_counts_on_both_nets():
    assert wiring.read_netlist("Cc p__n1 clk__n0 1f\n") == {"p": pytest.approx(1e-15), "clk": pytest.approx(1e-15)}


def test_capacitor_within_one_net_counts_once():
    assert wiring.read_netlist("Cc p__n1 p__t3 0.5f\nCd p q 1f\n") == {"p": pytest.approx(1.5e-15),
                                                                       "q": pytest.approx(1e-15)}


@pytest.mark.parametrize("value", ["1f", "1fF", "1000a", "0.001p", "1e-15", "10E-16", "1e-6n", "1e-9u", ".001p"])
def test_suffixes(value):
    assert wiring.read_netlist(f"Cc a b {value}\n")["a"] == pytest.approx(1e-15)


# BUDGET LIMIT

@pytest.mark.parametrize("node, limit, within", [
    ("clk", 2.3, True), ("clk", 2.31, True), ("clk", 2.29, False),
    ("tail", 0.3, True), ("tail", 0.299, False), ("outp", 1, True), ("outp", 0, False),
])
def test_limit(node, limit, within):
    totals = wiring.read_netlist(CASE.read_text())
    assert wiring.judge(totals, {node: limit}) == [(node, pytest.approx(HAND_FF[node]), limit, within)]


def test_node_names_ignore_case(tmp_path, capsys):
    code, output = run(capsys, CASE, budget_file(tmp_path, "P = 4.0\nQ = 1.7\nCLK = 2.3"))
    assert code == 0, output
    assert output.splitlines() == ["WIRING PASS P: 4.00 fF of 4 fF", "WIRING PASS Q: 1.70 fF of 1.7 fF",
                                   "WIRING PASS CLK: 2.30 fF of 2.3 fF", "WIRING PASS"]


def test_node_just_over_fails(tmp_path, capsys):
    code, output = run(capsys, CASE, budget_file(tmp_path, "P = 4.01\nclk = 2.299"))
    assert code == 1
    assert "WIRING PASS P: 4.00 fF of 4.01 fF" in output
    assert "WIRING FAIL clk: 2.30 fF over its 2.299 fF budget" in output
    assert last_line(output) == "WIRING FAIL: clk"


@pytest.mark.parametrize("extracted, limit, within, text", [(2.303, 2.301, False, "2.303"), (2.3, 2.3, True, "2.30"),
                                                            (2.304, 2.31, True, "2.30")])
def test_overrun_is_never_rounded_onto_the_budget(extracted, limit, within, text):
    assert wiring.shown(extracted, limit, within) == text


@pytest.mark.parametrize("body, failed", [("outp = 0.5\nP = 5\nouTN = 1.0", "outp, ouTN"),
                                          ("outn = 1.0\nP = 5\noutp = 0.5", "outn, outp")])
def test_two_nodes_over_fail_in_both_orders(tmp_path, capsys, body, failed):
    # outp is 0.2 fF over its budget and outn 1.0 fF over its own.
    code, output = run(capsys, CASE, budget_file(tmp_path, body))
    assert code == 1
    assert "WIRING FAIL outp: 0.70 fF over its 0.5 fF budget" in output
    assert "fF over its 1 fF budget" in output and "WIRING PASS P: 4.00 fF of 5 fF" in output
    assert last_line(output) == f"WIRING FAIL: {failed}"


def test_dotted_table(tmp_path, capsys):
    path = budget_file(tmp_path, "tail = 0.3", table="layout.wiring")
    assert run(capsys, CASE, path, "--table", "layout.wiring")[0] == 0
    code, output = run(capsys, CASE, path)
    assert code == 2
    assert last_line(output) == f"WIRING FAIL: {path} has no table [wiring]"


# BAD NETLIST

def test_garbled_line_fails_with_its_number(tmp_path, capsys):
    code, output = run(capsys, GARBLED, budget_file(tmp_path, "P = 10"))
    assert code == 2
    assert last_line(output) == f"WIRING FAIL: line 4 of {GARBLED} is not a two-terminal capacitor: Cw1 p clk"


@pytest.mark.parametrize("text, says", [
    ("* deck\nCc a b -1f\n", "line 2 of the netlist has no capacitance of 0 or more: Cc a b -1f"),
    ("Cc a b 1meg\n", "line 1 of the netlist has no capacitance"),
    ("Cc a b 1f\n+ m=2\n", "line 2 of the netlist continues a capacitor"),
    ("Cc a b 1f m=2\n", "line 1 of the netlist is not a two-terminal capacitor"),
    ("* deck\nR0 a b 10\nX0 a b c d sg13_lv_nmos\n", "the netlist holds no capacitor"),
])
def test_unreadable_capacitors_fail(text, says):
    with pytest.raises(CheckError, match=says):
        wiring.read_netlist(text)


def test_missing_netlist_fails(tmp_path, capsys):
    code, output = run(capsys, tmp_path / "absent.spice", budget_file(tmp_path, "P = 1"))
    assert code == 2
    assert last_line(output) == f"WIRING FAIL: netlist {tmp_path / 'absent.spice'} not found"


def test_budget_node_absent_from_netlist_fails(tmp_path, capsys):
    code, output = run(capsys, CASE, budget_file(tmp_path, "P = 5\nX = 1"))
    assert code == 2
    assert last_line(output) == f"WIRING FAIL: no capacitor in {CASE} touches X"


# BAD BUDGET

@pytest.mark.parametrize("body, says", [
    ("P = -0.1", "P = -0.1 is not a finite number of fF, 0 or more"),
    ("P = nan", "P = nan is not"), ("P = inf", "P = inf is not"),
    ('P = "7.6"', "P = '7.6' is not"), ("P = true", "P = True is not"),
    ("", "names no node"), ("P = 5\np = 5", "names both P and p, which are one net"),
    ("P = ", "can't read"),
])
def test_bad_budget_fails(tmp_path, capsys, body, says):
    code, output = run(capsys, CASE, budget_file(tmp_path, body))
    assert code == 2
    assert last_line(output).startswith("WIRING FAIL: ") and says in output
    assert "WIRING PASS" not in output


def test_missing_budget_file_fails(tmp_path, capsys):
    code, output = run(capsys, CASE, tmp_path / "absent.toml")
    assert code == 2
    assert "budget file" in output and "absent.toml not found" in output


# COMMAND LINE

@pytest.mark.parametrize("netlist, body, code, last", [
    (CASE, "P = 4\noutp = 0.7", 0, "WIRING PASS"),
    (CASE, "P = 4\noutp = 0.69", 1, "WIRING FAIL: outp"),
    (GARBLED, "P = 4", 2, f"WIRING FAIL: line 4 of {GARBLED} is not a two-terminal capacitor: Cw1 p clk"),
])
def test_command_line(tmp_path, root, netlist, body, code, last):
    result = subprocess.run(
        [sys.executable, "-m", "yamp.check.wiring", str(netlist), "--budget", str(budget_file(tmp_path, body))],
        cwd=root, capture_output=True, text=True, check=False)
    assert result.returncode == code, result.stdout + result.stderr
    assert last_line(result.stdout) == last
