"""Energy ledger: one decision of the decide bench split by the branch of the block that draws it from vdd."""

import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from designs.strongarm.study import netlists, run
from yamp import circuit as connectivity
from yamp import kit, spice
from yamp.benches import decide
from yamp.check import CheckError
from yamp.check import wiring as capacitance
from yamp.sizing import devices as device_data

ROOT = run.ROOT
CIRCUIT_FILE = ROOT / "designs" / "strongarm" / "circuit.toml"
DEVICE_DATA = ROOT / "build" / "sizing" / "devices.json"
CELL = netlists.CELL
PORTS = netlists.PORTS
SUPPLY = "vdd"
LIMIT = 0.03  # of the bench's energy, for the branches' sum
MODELS = {model: flavour for flavour, (_, model, *_) in kit.DEVICES.items()}
WIRING = "wiring"
DUMMIES = "dummies"
CLOCK = "clock"
PREFIX = "ldg"  # of every node, source and measure the ledger adds
NUMBER = spice.NUMBER
PRINTED = re.compile(rf"^\s*({PREFIX}\w+)\s*=\s*({NUMBER})(?:\s.*)?$", re.I)
WINDOW = re.compile(rf"^meas tran (qvdd|qclk)(\d\d) integ i\(\w+\) from=({NUMBER})n to=({NUMBER})n$")
RESET_AT = re.compile(rf"^meas tran reset(\d\d) find lower at=({NUMBER})n$")
DEVICE_C = ("cdd x W of every drain and source and cgg x W of every gate on the net, from the kit's gate length "
            "ladder at |vgs| 0.6 V and |vds| VDD/2")


class LedgerError(RuntimeError):
    """A netlist, choice or run that the ledger can't split, or branches that don't add up."""


# NETLIST
@dataclass(frozen=True)
class Element:
    kind: str  # "device", "capacitor" or "resistor"
    name: str
    nodes: tuple  # a device's drain, gate, source and bulk
    rest: tuple  # the words after the nodes

    @property
    def flavour(self):
        return MODELS[self.rest[0]]


@dataclass(frozen=True)
class Netlist:
    ports: tuple
    elements: tuple

    def nodes(self):
        return sorted({node for element in self.elements for node in element.nodes})


def net(node):
    """The net a node is a piece of: its name before the first "__", in lower case."""
    return node.split("__")[0].lower()


def cards(text):
    """(line number, card) of every line, continuations joined to the card they continue."""
    found = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((number, line.strip()))
    return found


def read_element(number, card, name):
    words = card.split()
    letter = words[0][0].lower()
    where = f"line {number} of {name}"
    if letter in "cr":
        if len(words) != 4:
            raise LedgerError(f"{where} is not a two-terminal {'capacitor' if letter == 'c' else 'resistor'}: {card}")
        kind = "capacitor" if letter == "c" else "resistor"
        if kind == "capacitor" and capacitance.farads(words[3]) is None:
            raise LedgerError(f"{where} has no capacitance the ledger can read: {card}")
        return Element(kind, words[0], tuple(words[1:3]), tuple(words[3:]))
    if letter != "x":
        raise LedgerError(f"{where} is not a kit device, a capacitor or a resistor, which a block netlist holds: "
                          f"{card}")
    positional = [word for word in words[1:] if "=" not in word]
    if positional != words[1:len(positional) + 1]:
        raise LedgerError(f"{where} has a node after its parameters: {card}")
    if len(positional) != 5:
        raise LedgerError(f"{where} gives {len(positional) - 1} terminals where a kit device has drain, gate, "
                          f"source and bulk: {card}")
    model = positional[4]
    if model not in MODELS:
        raise LedgerError(f"{where} is a {model}, which is not one of the kit's {', '.join(MODELS)}: {card}")
    return Element("device", words[0], tuple(positional[:4]), tuple(words[5:]))


def read_netlist(text, name="the netlist"):
    """The block's subcircuit: its ports and its devices, capacitors and resistors."""
    lines = cards(text)
    start = next((index for index, (_, card) in enumerate(lines)
                  if card.lower().split()[:2] == [".subckt", CELL]), None)
    if start is None:
        raise LedgerError(f"{name} holds no .subckt {CELL}")
    ports = tuple(lines[start][1].split()[2:])
    if tuple(port.lower() for port in ports) != PORTS:
        raise LedgerError(f"{name}: .subckt {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    elements = []
    for number, card in lines[start + 1:]:
        if not card or card.startswith("*"):
            continue
        if card.lower().split()[0] == ".ends":
            counts = Counter(element.name.lower() for element in elements)
            twice = sorted(element for element, count in counts.items() if count > 1)
            if twice:
                raise LedgerError(f"{name} names {twice[0]} twice")
            return Netlist(ports, tuple(elements))
        if card.startswith("."):
            raise LedgerError(f"line {number} of {name} is a {card.split()[0]} card inside .subckt {CELL}")
        elements.append(read_element(number, card, name))
    raise LedgerError(f"{name}: .subckt {CELL} has no .ends")


def netlist_text(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LedgerError(f"netlist {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LedgerError(f"can't read netlist {path}: {error}") from None
    return text


def without_capacitors(text):
    """The netlist with every capacitor of the block dropped and its resistors kept."""
    kept, inside, dropping = [], False, False
    for line in text.split("\n"):
        card = line.strip().lower()
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        if card.split()[:2] == [".subckt", CELL]:
            inside = True
        elif inside and card.startswith(".ends"):
            inside = False
        dropping = inside and card[:1] == "c"
        if not dropping:
            kept.append(line)
    return "\n".join(kept)


def load_circuit(path=CIRCUIT_FILE):
    try:
        circuit = connectivity.load(path)
    except connectivity.CircuitError as error:
        raise LedgerError(str(error)) from None
    if tuple(port.lower() for port in circuit.ports) != PORTS or SUPPLY not in circuit.supplies:
        raise LedgerError(f"{path} is not a block with ports {' '.join(PORTS)}")
    return circuit


# BRANCHES
@dataclass(frozen=True)
class Branch:
    name: str
    members: tuple  # (element name, circuit device name or DUMMIES or WIRING)
    nodes: tuple  # nets the branch charges


def match(element, circuit, name="the netlist"):
    """The circuit device that a netlist device is part of, or DUMMIES for one whose every terminal is a supply."""
    drain, gate, source, bulk = (net(node) for node in element.nodes)
    supplies = {supply.lower() for supply in circuit.supplies}
    if drain == gate == source == bulk and drain in supplies:
        return DUMMIES
    found = [device.name for device in circuit.devices.values()
             if device.flavour == element.flavour and device.gate.lower() == gate and device.bulk.lower() == bulk
             and sorted((device.drain.lower(), device.source.lower())) == sorted((drain, source))]
    if not found:
        raise LedgerError(f"{element.name} in {name} ({element.flavour}, drain {drain}, gate {gate}, source {source}, "
                          f"bulk {bulk}) matches no device of {CIRCUIT_FILE.relative_to(ROOT)}")
    if len(found) > 1:
        raise LedgerError(f"{element.name} in {name} matches {' and '.join(found)} alike")
    return found[0]


def split(netlist, circuit, name="the netlist"):
    """{branch: Branch} of every element with a terminal on vdd, in the circuit's group order."""
    members, charged = {}, {}
    for element in netlist.elements:
        on_supply = [net(node) == SUPPLY for node in element.nodes]
        if element.kind == "device":
            device = match(element, circuit, name)
            if not any(on_supply):
                continue
            branch = DUMMIES if device == DUMMIES else circuit.devices[device].group
            members.setdefault(branch, []).append((element.name, device))
            drain, _, source, _ = (net(node) for node in element.nodes)
            for one, other in ((drain, source), (source, drain)):
                if one == SUPPLY and other != SUPPLY:
                    charged.setdefault(branch, set()).add(other)
        elif element.kind == "capacitor" and any(on_supply):
            members.setdefault(WIRING, []).append((element.name, WIRING))
        elif element.kind == "resistor" and any(on_supply) and not all(on_supply):
            raise LedgerError(f"{element.name} in {name} joins vdd to {net(element.nodes[on_supply.index(False)])}, "
                              f"which the ledger can't split")
    order = list(circuit.groups) + [WIRING, DUMMIES]
    return {branch: Branch(branch, tuple(members[branch]), tuple(sorted(charged.get(branch, ()))))
            for branch in order if branch in members}


def instrument(netlist, branches, title):
    """The netlist with a 0 V source in series with every vdd terminal, one for each branch and piece of vdd.

    Returns the text and {source index: (branch, vdd node)}.
    """
    taken = {node.lower() for node in netlist.nodes()}
    clash = sorted(node for node in taken if node.startswith(PREFIX))
    if clash:
        raise LedgerError(f"the netlist already has a node {clash[0]}, a name the ledger keeps for its own nodes")
    owner = {element: branch.name for branch in branches.values() for element, _ in branch.members}
    numbers = {}
    lines = [f"* {title}", f".subckt {CELL} {' '.join(netlist.ports)}"]
    for element in netlist.elements:
        nodes = list(element.nodes)
        if element.name in owner:
            for index, node in enumerate(nodes):
                if net(node) == SUPPLY:
                    number = numbers.setdefault((owner[element.name], node), len(numbers))
                    nodes[index] = f"{PREFIX}{number}"
        lines.append(" ".join([element.name, *nodes, *element.rest]))
    sources = {number: key for key, number in numbers.items()}
    lines += [f"V{PREFIX}{number} {node} {PREFIX}{number} 0" for number, (_, node) in sources.items()]
    return "\n".join(lines + [".ends", ""]), sources


# BENCH
@dataclass(frozen=True)
class Windows:
    supply: tuple  # ns, the vdd integral's window
    clock: tuple  # ns, the clock source's window, from its rising edge
    before: float  # ns, just before the clock rises


def bench_text(path=run.DECIDE):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LedgerError(f"can't read the decide bench {path}: {error.strerror}") from None


def windows(text, cycle):
    """The bench's own windows of one cycle, read from its measures."""
    found = {}
    for line in text.split("\n"):
        line = line.strip()
        window, reset = WINDOW.match(line), RESET_AT.match(line)
        if window and int(window[2]) == cycle:
            found[window[1]] = (float(window[3]), float(window[4]))
        elif reset and int(reset[1]) == cycle:
            found["reset"] = float(reset[2])
    missing = [kind for kind in ("qvdd", "qclk", "reset") if kind not in found]
    if missing:
        raise LedgerError(f"the decide bench has no {missing[0]}{cycle:02d} measure the ledger can read")
    return Windows(found["qvdd"], found["qclk"], found["reset"])


def instance(text):
    """(instance name, {port: bench node}) of the block in the bench."""
    for line in text.split("\n"):
        words = line.split()
        if len(words) == len(PORTS) + 2 and words[0][0].lower() == "x" and words[-1].lower() == CELL:
            return words[0].lower(), dict(zip(PORTS, (word.lower() for word in words[1:-1])))
    raise LedgerError(f"the decide bench has no instance of {CELL}")


def bench_loads(text):
    """{bench node: F} of the bench's own capacitors to ground."""
    loads = {}
    for line in text.split("\n"):
        words = line.split()
        if line.strip().lower() == ".control":
            break
        if len(words) == 4 and words[0][0].lower() == "c" and "0" in words[1:3]:
            value = capacitance.farads(words[3])
            if value is None:
                raise LedgerError(f"can't read the bench's capacitor: {line.strip()}")
            node = words[2] if words[1] == "0" else words[1]
            loads[node.lower()] = loads.get(node.lower(), 0.0) + float(value)
    return loads


def probe(netlist, net_name, bench):
    """The node the deck reads a net at: the bench's node for a port, else the piece named as the net."""
    name, ports = instance(bench)
    if net_name in ports:
        return ports[net_name]
    pieces = sorted(node for node in netlist.nodes() if net(node) == net_name)
    if not pieces:
        raise LedgerError(f"the netlist has no node on {net_name}")
    exact = [node for node in pieces if node.lower() == net_name]
    return f"{name}.{(exact or pieces)[0].lower()}"


def measures(sources, probes, bench, cycle):
    """The ledger's lines for the bench's control block: every source's charge and every probed node's swing."""
    window = windows(bench, cycle)
    name, _ = instance(bench)
    start, end = window.supply
    edge, fall = window.clock
    lines = [f"meas tran {PREFIX}q{number} integ i(v.{name}.v{PREFIX}{number}) from={start:g}n to={end:g}n"
             for number in sources]
    for index, node in enumerate(probes):
        lines += [f"meas tran {PREFIX}v{index}before find v({node}) at={window.before:g}n",
                  f"meas tran {PREFIX}v{index}least min v({node}) from={edge:g}n to={fall:g}n",
                  f"meas tran {PREFIX}v{index}most max v({node}) from={edge:g}n to={fall:g}n"]
    return lines


def with_measures(bench, lines):
    if bench.count("\n.endc\n") != 1:
        raise LedgerError("the decide bench has no single .endc to add the ledger's measures before")
    return bench.replace("\n.endc\n", "\n* LEDGER\n" + "\n".join(lines) + "\n.endc\n")


def printed(text, names):
    found = {}
    for line in text.split("\n"):
        hit = PRINTED.match(line)
        if hit:
            value = float(hit[2])
            if not math.isfinite(value):
                raise LedgerError(f"{hit[1]} is not finite: {line.strip()}")
            found[hit[1].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise LedgerError(f"the ledger's run printed no {', '.join(missing[:4])}")
    return found


# CYCLE
def candidates(cycle=None, cm=None):
    """Cycles the decision is picked from: the one given, a common mode's two sweep cycles, or every cycle."""
    if cycle is not None and cm is not None:
        raise LedgerError("give a cycle or a common mode, not both")
    if cycle is not None:
        if isinstance(cycle, bool) or not isinstance(cycle, int) or not 0 <= cycle < decide.CYCLES:
            raise LedgerError(f"cycle {cycle!r} is not one the decide bench runs (0 to {decide.CYCLES - 1})")
        return (cycle,)
    if cm is not None:
        swept = sorted({decide.COMMON_MODES_MV[index] for index in decide.SWEEP})
        millivolts = cm * 1e3 if isinstance(cm, (int, float)) and not isinstance(cm, bool) else math.nan
        found = tuple(index for index in decide.SWEEP if abs(decide.COMMON_MODES_MV[index] - millivolts) < 1e-6)
        if not found:
            raise LedgerError(f"the decide bench sweeps no common mode of {cm!r} V; it sweeps "
                              f"{swept[0] / 1e3:.2f} to {swept[-1] / 1e3:.2f} V in 50 mV steps")
        return found
    return tuple(range(decide.CYCLES))


def largest(cycles, among):
    """The index of the cycle of most energy among the candidates; the first of equals."""
    pool = [cycle for cycle in cycles if cycle.index in among]
    if len(pool) != len(among):
        lacking = sorted(set(among) - {cycle.index for cycle in pool})
        raise LedgerError(f"the bench's record lacks cycle {', '.join(map(str, lacking))}")
    return max(pool, key=lambda cycle: cycle.energy_fj).index


# CAPACITANCE
def per_um(corner_data, flavour, length, figure):
    try:
        return device_data.between_lengths(corner_data, flavour, length)[figure]
    except device_data.DeviceDataError as error:
        raise LedgerError(f"device data: {error}") from None


def parameter(element, key):
    found = [word.split("=", 1)[1] for word in element.rest[1:] if word.lower().startswith(f"{key}=")]
    if not found:
        return None
    value = capacitance.farads(found[-1])
    if value is None or value <= 0:
        raise LedgerError(f"{element.name} has {key}={found[-1]}, which the ledger can't read as a size")
    return float(value)


def device_capacitance(netlist, corner_data):
    """{net: F} of the device terminals on each net."""
    found = {}
    for element in netlist.elements:
        if element.kind != "device":
            continue
        width, length = parameter(element, "w"), parameter(element, "l")
        if width is None or length is None:
            raise LedgerError(f"{element.name} gives no w or l")
        width_um = width * 1e6 * (parameter(element, "m") or 1.0)
        for terminal, node in zip(("cdd_per_um", "cgg_per_um", "cdd_per_um"), element.nodes[:3]):
            value = per_um(corner_data, element.flavour, length * 1e6, terminal) * width_um
            found[net(node)] = found.get(net(node), 0.0) + value
    return found


def wiring_capacitance(netlist, text):
    """{net: F} of the netlist's capacitors, each counted in full on every net it touches."""
    if not any(element.kind == "capacitor" for element in netlist.elements):
        return {}
    try:
        return {name: float(value) for name, value in capacitance.read_netlist(text).items()}
    except CheckError as error:
        raise LedgerError(str(error)) from None


def load_corner_data(path, corner_name):
    try:
        data = device_data.load(path)
    except device_data.DeviceDataError as error:
        raise LedgerError(f"device data: {error}") from None
    if corner_name not in data["corners"]:
        raise LedgerError(f"{path} holds no device data at {corner_name}, so node capacitances can't be given")
    return data["corners"][corner_name]


# LEDGER
@dataclass
class Ledger:
    netlist: str
    corner: str
    cycle: int
    vdd: float
    branches: dict  # branch: fJ, the clock pin last
    members: dict  # branch: its devices as the table shows them
    nodes: dict  # branch: (charged nets)
    capacitance: dict  # net: (wiring F, device F, bench F)
    swing: dict  # net: V
    bench_fj: float  # the plain bench's own run
    same_run_fj: float  # the ledger's run

    @property
    def total_fj(self):
        return sum(self.branches.values())

    def check(self):
        """Raise where the branches miss the ledger's own run or the bench's own run by more than LIMIT."""
        check_sum(self.total_fj, self.same_run_fj, "the ledger's own run")
        check_sum(self.total_fj, self.bench_fj)

    def node_fj(self, branch):
        return sum(sum(self.capacitance[name]) * self.swing[name] * self.vdd * 1e15 for name in self.nodes[branch])


def check_sum(total_fj, bench_fj, what="the bench's own run"):
    """Raise where the branches miss the bench's energy by more than LIMIT."""
    if not (math.isfinite(total_fj) and math.isfinite(bench_fj) and bench_fj > 0):
        raise LedgerError(f"the branches add to {total_fj!r} fJ against {bench_fj!r} fJ from {what}")
    off = total_fj / bench_fj - 1
    if abs(off) > LIMIT:
        raise LedgerError(f"the branches add to {total_fj:.2f} fJ, {off:+.1%} off the {bench_fj:.2f} fJ of "
                          f"{what}, past {LIMIT:.0%}")
    return off


def measure(netlist_path, out, corner_name=run.ENERGY_CORNER, cycle=None, cm=None, no_wiring=False,
            devices_path=DEVICE_DATA):
    """The ledger of one decision; it raises LedgerError on any fault, and check() then holds the branches' sum."""
    if corner_name not in run.CORNERS:
        raise LedgerError(f"no corner {corner_name!r}; the corners are {', '.join(run.CORNERS)}")
    corner = run.CORNERS[corner_name]
    among = candidates(cycle, cm)
    circuit = load_circuit()
    out = Path(out)

    # NETLIST
    text = netlist_text(netlist_path)
    if no_wiring:
        text = without_capacitors(text)
    netlist = read_netlist(text, str(netlist_path))
    branches = split(netlist, circuit, str(netlist_path))
    if not branches:
        raise LedgerError(f"no device or capacitor of {netlist_path} touches vdd")
    bench = bench_text()
    corner_data = load_corner_data(devices_path, corner_name)
    wires = wiring_capacitance(netlist, text)
    terminals = device_capacitance(netlist, corner_data)
    _, ports = instance(bench)
    loads = bench_loads(bench)
    out.mkdir(parents=True, exist_ok=True)
    plain = out / "cell.spice"
    plain.write_text(text)

    # PLAIN BENCH
    try:
        log = spice.run(spice.bench_deck(run.DECIDE, plain, corner), out / "bench", may_fail=run.MAY_FAIL)
        own = decide.judge(decide.read_record(log), corner.vdd)
    except (spice.SpiceError, decide.DecideError, kit.KitError) as error:
        raise LedgerError(f"the decide bench on {netlist_path}: {error}") from None
    chosen = largest(own.cycles, among)

    # LEDGER RUN
    charged = sorted({name for branch in branches.values() for name in branch.nodes} | {"clk"})
    probes = [probe(netlist, name, bench) for name in charged]
    cell, sources = instrument(netlist, branches, f"{netlist_path} with the ledger's 0 V sources on vdd")
    (out / "ledger.spice").write_text(cell)
    deck = out / "ledger_bench.sp"
    deck.write_text(with_measures(bench, measures(sources, probes, bench, chosen)))
    try:
        log = spice.run(spice.bench_deck(deck, out / "ledger.spice", corner), out / "ledger", may_fail=run.MAY_FAIL)
        same = decide.judge(decide.read_record(log), corner.vdd)
    except (spice.SpiceError, decide.DecideError, kit.KitError) as error:
        raise LedgerError(f"the ledger's run of the decide bench: {error}") from None
    names = [f"{PREFIX}q{number}" for number in sources]
    names += [f"{PREFIX}v{index}{kind}" for index in range(len(probes)) for kind in ("before", "least", "most")]
    found = printed(log, names)

    # FIGURES
    energies = {branch: 0.0 for branch in branches}
    for number, (branch, _) in sources.items():
        energies[branch] += found[f"{PREFIX}q{number}"] * corner.vdd * 1e15
    energies[CLOCK] = same.cycles[chosen].clock_fj
    swing = {}
    for index, name in enumerate(charged):
        before, least, most = (found[f"{PREFIX}v{index}{kind}"] for kind in ("before", "least", "most"))
        swing[name] = max(before - least, most - before)
    bench_nodes = {port: loads.get(node, 0.0) for port, node in ports.items()}
    ledger = Ledger(
        netlist=f"{netlist_path} without its capacitors" if no_wiring else str(netlist_path), corner=corner_name,
        cycle=chosen, vdd=corner.vdd, branches=energies,
        members={branch: shown(entry) for branch, entry in branches.items()} | {CLOCK: "the clk pin"},
        nodes={branch: entry.nodes for branch, entry in branches.items()} | {CLOCK: ("clk",)},
        capacitance={name: (wires.get(name, 0.0), terminals.get(name, 0.0), bench_nodes.get(name, 0.0))
                     for name in charged},
        swing=swing, bench_fj=own.cycles[chosen].energy_fj, same_run_fj=same.cycles[chosen].energy_fj)
    return ledger


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def shown(branch):
    count = len(branch.members)
    if branch.name == WIRING:
        return f"{count} capacitors"
    if branch.name == DUMMIES:
        return f"{count} dummies"
    devices = " ".join(sorted({device for _, device in branch.members}, key=natural))
    return f"{devices} ({count} instance{'s' * (count != 1)})"


# REPORT
def off(total, reference):
    return f"{total / reference - 1:+.2%} off" if reference > 0 else "no reference"


def figures(ledger):
    """The 'name = number' lines."""
    lines = [f"cycle = {ledger.cycle}", f"vid_mv = {decide.INPUTS_MV[ledger.cycle]}",
             f"cm_mv = {decide.COMMON_MODES_MV[ledger.cycle]}"]
    lines += [f"branch_{branch}_fj = {value:.2f}" for branch, value in ledger.branches.items()]
    lines += [f"nodes_{branch}_fj = {ledger.node_fj(branch):.2f}" for branch in ledger.branches if ledger.nodes[branch]]
    lines += [f"node_{name}_ff = {sum(parts) * 1e15:.2f}" for name, parts in ledger.capacitance.items()]
    lines += [f"swing_{name}_v = {ledger.swing[name]:.3f}" for name in ledger.capacitance]
    lines += [f"total_fj = {ledger.total_fj:.2f}", f"bench_fj = {ledger.bench_fj:.2f}",
              f"same_run_fj = {ledger.same_run_fj:.2f}"]
    return lines


def table(ledger):
    lines = [f"Ledger of {decide.describe(ledger.cycle)} at {ledger.corner}, {ledger.netlist}", "",
             "| branch | devices | fJ | share | nodes it charges | C·ΔV·VDD (fJ) |",
             "| --- | --- | ---: | ---: | --- | ---: |"]
    for branch, value in ledger.branches.items():
        nodes = " ".join(ledger.nodes[branch]) or "none"
        node_fj = f"{ledger.node_fj(branch):.1f}" if ledger.nodes[branch] else ""
        share = f"{value / ledger.total_fj:.1%}" if ledger.total_fj > 0 else ""
        lines.append(f"| {branch} | {ledger.members[branch]} | {value:.1f} | {share} | {nodes} | {node_fj} |")
    lines += [f"| total | | {ledger.total_fj:.1f} | | | |", "",
              f"The decide bench's own run gives {ledger.bench_fj:.1f} fJ for this cycle "
              f"({off(ledger.total_fj, ledger.bench_fj)}), and the ledger's run {ledger.same_run_fj:.1f} fJ "
              f"({off(ledger.total_fj, ledger.same_run_fj)}).", "",
              "| node | wiring (fF) | devices (fF) | bench (fF) | C (fF) | ΔV (V) |",
              "| --- | ---: | ---: | ---: | ---: | ---: |"]
    for name, parts in ledger.capacitance.items():
        lines.append(f"| {name} | " + " | ".join(f"{value * 1e15:.2f}" for value in parts)
                     + f" | {sum(parts) * 1e15:.2f} | {ledger.swing[name]:.3f} |")
    lines += ["", f"C is the netlist's capacitors touching the net, each counted in full, plus {DEVICE_C} at "
              f"{ledger.corner}, plus the bench's load. ΔV is the larger of the fall below and the rise above the "
              f"node's level just before the clock rises, within the evaluation."]
    return lines


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m designs.strongarm.study.ledger", description=__doc__)
    parser.add_argument("--netlist", required=True, help="a netlist of .subckt strongarm")
    parser.add_argument("--corner", default=run.ENERGY_CORNER, help=f"default {run.ENERGY_CORNER}")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--cm", type=float, help="the common mode in V whose larger sweep cycle is split")
    choice.add_argument("--cycle", type=int, help="the cycle to split (default: the one of most energy)")
    parser.add_argument("--no-wiring", action="store_true", help="drop every capacitor of the netlist first")
    parser.add_argument("--devices", help=f"kit device data for the node capacitances "
                                          f"(default {DEVICE_DATA.relative_to(ROOT)})")
    parser.add_argument("--out", required=True, help="the run folder")
    args = parser.parse_args(argv)

    try:
        ledger = measure(args.netlist, args.out, args.corner, args.cycle, args.cm, args.no_wiring,
                         args.devices or DEVICE_DATA)
    except LedgerError as error:
        print(f"ledger: error: {error}", file=sys.stderr)
        return 1
    lines = figures(ledger) + [""] + table(ledger)
    Path(args.out, "ledger.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    try:
        ledger.check()
    except LedgerError as error:
        print(f"ledger: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
