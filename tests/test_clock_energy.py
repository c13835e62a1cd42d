import re

import pytest

from conftest import ROOT
from yamp import spice
from yamp.benches import decide

BENCH = ROOT / "designs" / "strongarm" / "benches" / "decide.sp"
TYPICAL = spice.Corner("tt", 1.2, 27)
PORTS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")
CYCLE = 4  # +1 mV at 0.6 V
TOLERANCE = 0.10
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(RuntimeError):
    """An extracted netlist whose clock net can't be read."""


# NETLIST
def on_clock(node):
    return node.lower() == "clk" or node.lower().startswith("clk__")


def farads(word, line):
    match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?", word.lower())
    if not match:
        raise NetlistError(f"can't read the capacitance in: {line}")
    return float(match[1]) * SCALE[match[2]]


def clock_parts(text):
    """The capacitors with a terminal on a piece of clk, as (farads, clk piece, other node),
    and the device lines whose gate is on a piece of clk."""
    body = re.search(r"(?ims)^\.subckt\s+strongarm\s[^\n]*\n(.*?)^\.ends\b", text)
    if not body:
        raise NetlistError("the netlist holds no .subckt strongarm")
    capacitors, devices = [], []
    for line in body[1].replace("\n+", " ").split("\n"):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"can't read the capacitor: {line}")
            first, second, value = words[1], words[2], farads(words[3], line)
            if on_clock(first) and on_clock(second):
                continue
            if on_clock(second):
                first, second = second, first
            if on_clock(first):
                capacitors.append((value, first, second))
        elif kind == "x":
            if len(words) < 6:
                raise NetlistError(f"can't read the device: {line}")
            if on_clock(words[2]):
                devices.append(words)
        elif kind != "r":
            raise NetlistError(f"the clock check does not know the element: {line}")
    if not capacitors:
        raise NetlistError("no capacitor touches clk, so the wiring was not extracted")
    models = {words[5] for words in devices}
    if not {"sg13_lv_nmos", "sg13_lv_pmos"} <= models:
        raise NetlistError(f"the devices gated by clk are {sorted(models)}, not the tail and the reset devices")
    return capacitors, devices


def top_node(node):
    """The node as the bench's deck names it."""
    return node.lower() if node.lower() in PORTS else f"xdut.{node.lower()}"


# SIMULATIONS
def probed_bench(nodes, folder):
    """The decide bench with every node read at the start and the end of the cycle's clock window."""
    start, end = 2 * CYCLE + 1, 2 * CYCLE + 2
    probes = []
    for index, node in enumerate(nodes):
        probes += [f"meas tran start{index} find v({top_node(node)}) at={start}n",
                   f"meas tran end{index} find v({top_node(node)}) at={end}n"]
    text = BENCH.read_text()
    assert text.count("\n.endc\n") == 1
    path = folder / "decide_probed.sp"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace("\n.endc\n", "\n" + "\n".join(probes) + "\n.endc\n"))
    return path


def gate_charge(devices, levels, folder, netlist):
    """Charge into the gates of the clocked devices when every terminal goes from its start to its end level."""
    nodes = sorted({node for words in devices for node in words[1:5]})
    lines = ["Gate charge of the comparator's clocked devices between two states", ""]
    lines += [" ".join(words) for words in devices]
    for index, node in enumerate(nodes):
        start, end = levels[node]
        lines.append(f"vnode{index} {node} 0 pwl(0 {start:.6g} 1n {start:.6g} 1.2n {end:.6g})")
    lines += ["", ".control", "tran 1p 2n 0 5p"]
    gates = [index for index, node in enumerate(nodes) if on_clock(node)]
    lines += [f"meas tran charge{index} integ i(vnode{index}) from=0.5n to=2n" for index in gates]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "gate_charge.sp"
    path.write_text("\n".join(lines) + "\n")
    text = spice.run(spice.bench_deck(path, netlist, TYPICAL), folder / "run")
    # An integral is printed with its window after the number, which spice.values passes over.
    found = {int(index): float(value) for index, value in re.findall(r"(?m)^charge(\d+)\s*=\s*(\S+)\s", text)}
    if sorted(found) != gates:
        raise NetlistError(f"the gate-charge run printed charges {sorted(found)}, not {gates}")
    # A source that delivers charge reads a negative current.
    return -sum(found.values())


# PARSER
def test_clock_parts_of_a_small_netlist():
    text = "\n".join([
        ".subckt strongarm clk inp inn outp outn vdd vss",
        "X1 tail clk__a vss vss sg13_lv_nmos w=2u l=0.13u",
        "X2 p clk vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "X3 p inp tail vss sg13_lv_nmos w=2.5u l=0.13u",
        "Rw1 clk clk__a 20",
        "Cw1 clk__a p 1.5e-16",
        "Cw2 vss clk 2f",
        "Cw3 clk clk__a 1e-16",
        "Cw4 p tail 3e-16",
        ".ends",
    ])
    capacitors, devices = clock_parts(text)
    assert capacitors == [(1.5e-16, "clk__a", "p"), (2e-15, "clk", "vss")]
    assert [words[0] for words in devices] == ["X1", "X2"]


@pytest.mark.parametrize(
    ("old", "new", "message"),
    [
        ("Cw1 clk__a p 1.5e-16", "Cw1 clk__a p 1.5q", "can't read the capacitance"),
        ("Cw1 clk__a p 1.5e-16", "Cw1 clk__a p", "can't read the capacitor"),
        ("X2 p clk vdd vdd sg13_lv_pmos", "X2 p inn vdd vdd sg13_lv_pmos", "not the tail and the reset"),
        ("Rw1 clk clk__a 20", "Lw1 clk clk__a 1n", "does not know the element"),
        (".subckt strongarm ", ".subckt other ", "no .subckt strongarm"),
    ],
)
def test_clock_parts_refuse_what_they_cant_read(old, new, message):
    text = "\n".join([
        ".subckt strongarm clk inp inn outp outn vdd vss",
        "X1 tail clk vss vss sg13_lv_nmos w=2u l=0.13u",
        "X2 p clk vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "Rw1 clk clk__a 20",
        "Cw1 clk__a p 1.5e-16",
        ".ends",
    ])
    assert old in text
    with pytest.raises(NetlistError, match=message):
        clock_parts(text.replace(old, new))


# SECOND MEASUREMENT
# The bench's clock term at one cycle is held against VDD times the charge that the extracted
# clk net takes between the start and the end of the window. Every node is read from the same
# run at both ends of the window, so a capacitor from clk to a falling node (P, Q, tail, the
# output that falls) counts with its real swing, up to twice C times VDD. The gate charge of the
# clocked devices comes from a second simulation of those devices alone, driven between the same
# two states, which holds the overlap charge of the falling drains too.
def test_clock_term_matches_the_extracted_clock_capacitance(extracted, tmp_path):
    capacitors, devices = clock_parts(extracted.read_text())
    nodes = sorted({node for _, *pair in capacitors for node in pair} |
                   {node for words in devices for node in words[1:5]})

    # A cycle that does not resolve leaves its delay measure with no crossing, as in signoff's run.
    bench = probed_bench(nodes, tmp_path / "bench")
    may_fail = [f"delay{cycle:02d}" for cycle in range(decide.CYCLES)]
    text = spice.run(spice.bench_deck(bench, extracted, TYPICAL), tmp_path / "decide", may_fail=may_fail)
    found = spice.values(text)
    levels = {node: (found[f"start{index}"], found[f"end{index}"]) for index, node in enumerate(nodes)}
    measured_fj = decide.judge(decide.read_record(text), TYPICAL.vdd).cycles[CYCLE].clock_fj

    def swing(node):
        return levels[node][1] - levels[node][0]

    wiring = sum(value * (swing(piece) - swing(other)) for value, piece, other in capacitors)
    gates = gate_charge(devices, levels, tmp_path / "gates", extracted)
    predicted_fj = TYPICAL.vdd * (wiring + gates) * 1e15

    plain_ff = sum(value for value, _, _ in capacitors) * 1e15
    summary = (f"bench {measured_fj:.2f} fJ, predicted {predicted_fj:.2f} fJ from {plain_ff:.2f} fF of wiring "
               f"({wiring / TYPICAL.vdd * 1e15:.2f} fF with its swings) and {gates / TYPICAL.vdd * 1e15:.2f} fF "
               f"of gate charge over VDD in {len(devices)} devices")
    print(summary)
    assert measured_fj == pytest.approx(predicted_fj, rel=TOLERANCE), summary
