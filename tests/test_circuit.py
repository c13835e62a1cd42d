import pytest

from yamp import circuit
from yamp.circuit import CircuitError

SHIPPED = "designs/strongarm/circuit.toml"


def edited(root, tmp_path, old, new, count=1):
    text = (root / SHIPPED).read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "circuit.toml"
    path.write_text(text.replace(old, new, count))
    return path


# THE COMPARATOR
def test_comparator_reads(root):
    found = circuit.load(root / SHIPPED)
    assert found.name == "strongarm"
    assert list(found.groups)[:3] == ["tail", "input", "latch_n"]
    assert found.groups["pinput"] == ("MP1", "MP2")
    assert [pair.name for pair in found.pairs if pair.match == "centroid"] == ["input", "latch_n", "latch_p", "pinput"]


def test_pairs_swap_the_differential_nets(root):
    found = circuit.load(root / SHIPPED)
    assert sorted(map(sorted, found.differential())) == [["P", "Q"], ["X", "Y"], ["inn", "inp"], ["outn", "outp"]]
    assert found.mirror(found.pair("assist"))["Y"] == "X"


def test_wiring_budget_is_in_ff(root):
    assert circuit.load(root / SHIPPED).wiring["P"] == pytest.approx(7.6)


# REFUSALS
def test_missing_file(tmp_path):
    with pytest.raises(CircuitError, match="no such connectivity table"):
        circuit.load(tmp_path / "absent.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "circuit.toml"
    path.write_text("[block\nname = ")
    with pytest.raises(CircuitError, match="can't read the connectivity table"):
        circuit.load(path)


@pytest.mark.parametrize("old, new, message", [
    ('drain = "Y"\ngate = "inn"\nsource = "tp"', 'drain = "Y"\ngate = "inn"\nsource = "X"',
     "pair pinput is not a mirror image"),
    ('[device.M5]\nrole = "latch PMOS, outn side"\ngroup = "latch_p"\nflavour = "lv_pmos"\ndrain = "outn"\n'
     'gate = "outp"\nsource = "vdd"\nbulk = "vdd"',
     '[device.M5]\nrole = "latch PMOS, outn side"\ngroup = "latch_p"\nflavour = "lv_pmos"\ndrain = "outn"\n'
     'gate = "outp"\nsource = "vdd"\nbulk = "vss"', "M5 is pmos with its bulk on vss"),
    ('devices = ["MA1", "MA2"]', 'devices = ["MA1", "MA3"]', "'MA3', which is not a device"),
    ('devices = ["MA1", "MA2"]', 'devices = ["MA1", "MP3"]', "of different groups"),
    ('devices = ["MA1", "MA2"]', 'devices = ["MA1", "MA1"]', "two different devices"),
    ('match = "mirror"', 'match = "twin"', "match must be centroid or mirror"),
    ('flavour = "lv_nmos"', 'flavour = "nokit_nmos"', "flavour must be one of"),
    ('tp = 3.0', 'tp = -0.1', "wiring.tp must be a number of fF of at least 0"),
    ('tp = 3.0', 'tq = 3.0', "wiring.tq names no net"),
    ('tp = 3.0', 'vdd = 3.0', "wiring.vdd is a supply"),
    ('outputs = ["outp", "outn"]', 'outputs = ["outp"]', "list every port exactly once"),
    ('role = "tail"\n', '', "device.M0.role is missing"),
    ('role = "tail"\n', 'role = "tail"\nfinger_w = 1.0\n', "unknown key 'finger_w'"),
])
def test_bad_table_is_refused(root, tmp_path, old, new, message):
    with pytest.raises(CircuitError, match=message):
        circuit.load(edited(root, tmp_path, old, new))


def test_a_device_in_two_pairs_is_refused(root, tmp_path):
    path = edited(root, tmp_path, '[[pair]]\nname = "assist"', '[[pair]]\nname = "again"\ndevices = ["M1", "M2"]\n'
                  'match = "mirror"\n\n[[pair]]\nname = "assist"')
    with pytest.raises(CircuitError, match="in two pairs"):
        circuit.load(path)


def test_a_port_that_reaches_no_device_is_refused(root, tmp_path):
    path = edited(root, tmp_path, 'ports = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss"]\ninputs = ["clk", "inp", "inn"]',
                  'ports = ["clk", "inp", "inn", "outp", "outn", "vdd", "vss", "en"]\ninputs = ["clk", "inp", "inn", "en"]')
    with pytest.raises(CircuitError, match="port en reaches no device"):
        circuit.load(path)
