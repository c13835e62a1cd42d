import pytest

from conftest import ROOT, require_tool
from designs.strongarm.study import ledger, netlists
from yamp.benches import decide

CASES = ROOT / "tests" / "cases" / "ledger"
DEVICES = ROOT / "tests" / "cases" / "study_devices.json"
HAND = CASES / "hand.spice"
PIECES = CASES / "pieces.spice"
HAND_FARADS = 100e-15
SMALL = {group: (0.5, 1, 0.13) for group in netlists.groups("sa_comp")}


@pytest.fixture
def ngspice(pdk_root):
    return require_tool("ngspice")


def netlist_of(text):
    return ledger.read_netlist(text, "the case")


def pieces_text():
    return PIECES.read_text()


def cycle(index, energy_fj):
    return decide.Cycle(index, decide.INPUTS_MV[index], decide.COMMON_MODES_MV[index], True, "", 100.0,
                        energy_fj, 50.0)


# SPLIT
def test_pieces_go_to_their_branches():
    circuit = ledger.load_circuit()
    branches = ledger.split(netlist_of(pieces_text()), circuit)
    assert list(branches) == ["reset_pq", "pinput", "wiring", "dummies"]
    assert branches["reset_pq"].members == (("X0", "M7"), ("X1", "M7"))
    assert branches["reset_pq"].nodes == ("p",)
    assert branches["pinput"].members == (("X2", "MP1"),)
    assert branches["pinput"].nodes == ()
    assert [name for name, _ in branches["wiring"].members] == ["C0", "C2"]
    assert [name for name, _ in branches["dummies"].members] == ["X3"]


def test_every_vdd_terminal_goes_through_a_source_of_its_branch():
    netlist = netlist_of(pieces_text())
    branches = ledger.split(netlist, ledger.load_circuit())
    text, sources = ledger.instrument(netlist, branches, "pieces")
    assert sorted(sources.values()) == sorted([
        ("reset_pq", "vdd__a"), ("reset_pq", "vdd__d"), ("reset_pq", "vdd__w"), ("pinput", "vdd__w"),
        ("wiring", "vdd__a"), ("wiring", "vdd__d"), ("wiring", "vdd__f"),
        ("dummies", "vdd__f"), ("dummies", "vdd__g"), ("dummies", "vdd__w")])
    lines = text.split("\n")
    assert "X0 ldg0 clk__b p__c ldg1 sg13_lv_pmos w=0.5u l=0.13u" in lines
    assert "C2 ldg8 ldg9 0.5f" in lines
    for number, (_, node) in sources.items():
        assert f"Vldg{number} {node} ldg{number} 0" in lines
    devices = [line.split() for line in lines if line.startswith("X")]
    assert all(ledger.net(node) != "vdd" for words in devices for node in words[1:5])


def test_capacitors_are_dropped_and_resistors_kept():
    text = ledger.without_capacitors(pieces_text())
    netlist = netlist_of(text)
    assert not [element for element in netlist.elements if element.kind == "capacitor"]
    assert len([element for element in netlist.elements if element.kind == "resistor"]) == 3
    assert "wiring" not in ledger.split(netlist, ledger.load_circuit())


# CAPACITANCE
def test_node_capacitance_by_hand():
    corner = ledger.load_corner_data(DEVICES, "ff_1v32_125")
    terminals = ledger.device_capacitance(netlist_of(HAND.read_text()), corner)
    nmos, pmos = (corner["ladder"][flavour]["0.13"] for flavour in ("lv_nmos", "lv_pmos"))
    assert terminals["clkb"] == pytest.approx(0.5 * nmos["cdd_per_um"] + 1.0 * pmos["cdd_per_um"])
    assert terminals["clk"] == pytest.approx(0.5 * nmos["cgg_per_um"] + 3.0 * pmos["cgg_per_um"])


def test_ladder_is_read_between_its_rungs_and_not_past_them():
    corner = ledger.load_corner_data(DEVICES, "ff_1v32_125")
    low, high = (corner["ladder"]["lv_nmos"][key]["cgg_per_um"] for key in ("0.18", "0.26"))
    assert ledger.per_um(corner, "lv_nmos", 0.2, "cgg_per_um") == pytest.approx(low + (high - low) / 4)
    assert ledger.per_um(corner, "lv_nmos", 1.0, "cgg_per_um") == corner["ladder"]["lv_nmos"]["1.00"]["cgg_per_um"]
    with pytest.raises(ledger.LedgerError, match="outside the ladder"):
        ledger.per_um(corner, "lv_nmos", 1.01, "cgg_per_um")
    with pytest.raises(ledger.LedgerError, match="outside the ladder"):
        ledger.per_um(corner, "lv_pmos", 0.12, "cgg_per_um")


def test_device_data_without_the_corner_fails():
    with pytest.raises(ledger.LedgerError, match="no device data at ss_1v32_m40"):
        ledger.load_corner_data(DEVICES, "ss_1v32_m40")


# REFUSED INPUTS
@pytest.mark.parametrize("old, new, message", [
    (".subckt strongarm ", ".subckt other ", "holds no .subckt strongarm"),
    ("X4 tail__h inp p__c vss sg13_lv_nmos", "X4 tail__h inp p__c sg13_lv_nmos", "gives 3 terminals"),
    ("X2 tp__e inp x vdd__w", "X2 tp__e inn x vdd__w", "X2 in the case .* matches no device"),
    ("X5 vss clk tail__h vss sg13_lv_nmos", "X5 vss clk tail__h vss nokit_nmos", "not one of the kit's"),
    ("R2 p p__c 5", "R2 p vdd__a 5", "R2 in the case joins vdd to p"),
    ("C1 p vss 2f", "L1 p vss 2n", "not a kit device, a capacitor or a resistor"),
    ("C1 p vss 2f", "C1 p vss two", "no capacitance the ledger can read"),
    ("\n.ends", "\n", "has no .ends"),
])
def test_garbled_netlists_are_refused(old, new, message):
    text = pieces_text()
    assert old in text
    with pytest.raises(ledger.LedgerError, match=message):
        ledger.split(netlist_of(text.replace(old, new)), ledger.load_circuit(), "the case")


@pytest.mark.parametrize("choice, message", [
    ({"cycle": decide.CYCLES}, "cycle 38 is not one the decide bench runs"),
    ({"cycle": -1}, "cycle -1 is not one"),
    ({"cm": 0.4}, "sweeps no common mode of 0.4 V"),
    ({"cm": 1.05}, "sweeps no common mode of 1.05 V"),
    ({"cycle": 3, "cm": 0.6}, "not both"),
])
def test_choices_the_bench_does_not_run_are_refused(choice, message, tmp_path):
    with pytest.raises(ledger.LedgerError, match=message):
        ledger.measure(HAND, tmp_path, devices_path=DEVICES, **choice)
    assert not list(tmp_path.iterdir())


def test_missing_netlist_fails_with_its_name(tmp_path, capsys):
    missing = tmp_path / "none.spice"
    assert ledger.main(["--netlist", str(missing), "--out", str(tmp_path / "out")]) == 1
    assert f"netlist {missing} not found" in capsys.readouterr().err


def test_unknown_device_fails_before_any_run(tmp_path, capsys):
    case = tmp_path / "case.spice"
    case.write_text(HAND.read_text().replace("XMC2_0 clkb clk vdd", "XMC2_0 clkb inp vdd"))
    assert ledger.main(["--netlist", str(case), "--devices", str(DEVICES), "--out", str(tmp_path / "out")]) == 1
    assert "XMC2_0" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# PICKING
def test_common_mode_takes_its_two_sweep_cycles():
    assert ledger.candidates(cm=0.6) == (12, 13)
    assert ledger.candidates(cm=1.0) == (28, 29)
    assert ledger.candidates(cycle=5) == (5,)
    assert ledger.candidates() == tuple(range(decide.CYCLES))


@pytest.mark.parametrize("first, second, expected", [(400.0, 410.0, 13), (410.0, 400.0, 12)])
def test_larger_of_a_common_mode_is_picked_in_both_orders(first, second, expected):
    cycles = [cycle(index, 300.0) for index in range(decide.CYCLES)]
    cycles[12], cycles[13] = cycle(12, first), cycle(13, second)
    cycles[30] = cycle(30, 900.0)
    assert ledger.largest(cycles, ledger.candidates(cm=0.6)) == expected


@pytest.mark.parametrize("first, second, expected", [(500.0, 501.0, 20), (501.0, 500.0, 7)])
def test_largest_cycle_is_picked_in_both_orders(first, second, expected):
    cycles = [cycle(index, 300.0) for index in range(decide.CYCLES)]
    cycles[7], cycles[20] = cycle(7, first), cycle(20, second)
    assert ledger.largest(cycles, ledger.candidates()) == expected


# SUM
@pytest.mark.parametrize("total", [102.9, 97.1])
def test_sum_just_inside_the_limit_passes(total):
    ledger.check_sum(total, 100.0)


@pytest.mark.parametrize("total", [103.1, 96.9])
def test_sum_just_past_the_limit_fails(total):
    with pytest.raises(ledger.LedgerError, match="past 3%"):
        ledger.check_sum(total, 100.0)


def made(branches, bench_fj, same_run_fj):
    return ledger.Ledger(netlist="the case", corner="ff_1v32_125", cycle=28, vdd=1.32, branches=branches,
                         members={name: name for name in branches}, nodes={name: () for name in branches},
                         capacitance={}, swing={}, bench_fj=bench_fj, same_run_fj=same_run_fj)


@pytest.mark.parametrize("bench_fj, same_run_fj, status", [
    (100.0, 100.0, 0), (103.5, 100.0, 1), (100.0, 96.5, 1)])
def test_command_line_prints_the_table_and_fails_past_the_limit(bench_fj, same_run_fj, status, monkeypatch,
                                                                  tmp_path, capsys):
    found = made({"reset_pq": 60.0, "clock": 40.0}, bench_fj, same_run_fj)
    monkeypatch.setattr(ledger, "measure", lambda *args: found)
    assert ledger.main(["--netlist", str(HAND), "--out", str(tmp_path)]) == status
    printed = capsys.readouterr()
    assert "branch_reset_pq_fj = 60.00\nbranch_clock_fj = 40.00\n" in printed.out
    assert "total_fj = 100.00" in printed.out
    assert ("past 3%" in printed.err) == bool(status)
    assert (tmp_path / "ledger.txt").read_text().startswith("cycle = 28\n")


# SIMULATED
# The clkb inverter restores the 100 fF on clkb each cycle, and its own drains add about 1 fF.
def test_hand_branch_is_its_capacitor_swung(ngspice, tmp_path):
    found = ledger.measure(HAND, tmp_path, devices_path=DEVICES)
    found.check()
    assert found.swing["clkb"] > 0.9 * found.vdd
    expected_fj = HAND_FARADS * found.swing["clkb"] * found.vdd * 1e15
    assert found.branches["clkb_p"] == pytest.approx(expected_fj, rel=0.05), found.branches


def test_branches_add_to_the_bench_and_a_missing_one_fails(ngspice, tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(netlists.netlist("sa_comp", SMALL))
    found = ledger.measure(cell, tmp_path / "ledger", devices_path=DEVICES)
    assert list(found.branches) == ["latch_p", "reset_pq", "reset_out", "clkb_p", "ptail", "pinput", "clock"]
    found.check()

    planted = dict(found.branches)
    del planted["reset_pq"]
    with pytest.raises(ledger.LedgerError, match="past 3%"):
        ledger.check_sum(sum(planted.values()), found.bench_fj)
