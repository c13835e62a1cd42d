"""A block's connectivity table (designs/<block>/circuit.toml): devices, ports, matched pairs and wiring budget."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

FLAVOURS = {"lv_nmos": "nmos", "lv_pmos": "pmos", "hv_nmos": "nmos", "hv_pmos": "pmos"}
TERMINALS = ("drain", "gate", "source", "bulk")
MATCHES = ("centroid", "mirror")


class CircuitError(ValueError):
    """A connectivity table that can't be used."""


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    group: str
    flavour: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def polarity(self):
        return FLAVOURS[self.flavour]

    @property
    def nets(self):
        return {"D": self.drain, "G": self.gate, "S": self.source}


@dataclass(frozen=True)
class Pair:
    name: str
    devices: tuple  # (left, right) device names
    match: str


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    supplies: tuple
    devices: dict  # name -> Device, in the file's order
    pairs: tuple
    wiring: dict  # node -> fF

    @property
    def groups(self):
        """{group: (device names)} in the order the groups first appear."""
        found = {}
        for device in self.devices.values():
            found.setdefault(device.group, []).append(device.name)
        return {group: tuple(names) for group, names in found.items()}

    @property
    def nets(self):
        return sorted({getattr(device, terminal) for device in self.devices.values() for terminal in TERMINALS})

    def pair(self, name):
        for pair in self.pairs:
            if pair.name == name:
                return pair
        raise CircuitError(f"{self.name} has no pair {name!r}")

    def mirror(self, pair):
        """{net: net} that maps the left device's terminals onto the right one's."""
        left, right = (self.devices[name] for name in pair.devices)
        mapping = {}
        for terminal in TERMINALS:
            mapping[getattr(left, terminal)] = getattr(right, terminal)
            mapping[getattr(right, terminal)] = getattr(left, terminal)
        return mapping

    def differential(self):
        """[(net, net)] of nets that the pairs swap, each pair of nets once, in pair order."""
        found = []
        for pair in self.pairs:
            for net, image in self.mirror(pair).items():
                if net != image and (net, image) not in found and (image, net) not in found:
                    found.append((net, image))
        return found


def text(path, where, value):
    if not isinstance(value, str) or not value.strip() or value != value.strip():
        raise CircuitError(f"{path}: {where} must be a name, not {value!r}")
    return value


def names(path, where, value):
    if not isinstance(value, list) or not value:
        raise CircuitError(f"{path}: {where} must be a list of names")
    found = tuple(text(path, f"{where}[{index}]", item) for index, item in enumerate(value))
    if len(set(found)) != len(found):
        raise CircuitError(f"{path}: {where} names a net twice")
    return found


def read_device(path, name, entry):
    where = f"device.{name}"
    if not isinstance(entry, dict):
        raise CircuitError(f"{path}: {where} must be a table")
    for key in ("role", "group", "flavour") + TERMINALS:
        if key not in entry:
            raise CircuitError(f"{path}: {where}.{key} is missing")
    unknown = sorted(set(entry) - {"role", "group", "flavour", *TERMINALS})
    if unknown:
        raise CircuitError(f"{path}: {where} has unknown key {unknown[0]!r}")
    flavour = entry["flavour"]
    if flavour not in FLAVOURS:
        raise CircuitError(f"{path}: {where}.flavour must be one of {', '.join(FLAVOURS)}, not {flavour!r}")
    fields = {key: text(path, f"{where}.{key}", entry[key]) for key in ("role", "group") + TERMINALS}
    return Device(name=name, flavour=flavour, **fields)


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CircuitError(f"{path}: no such connectivity table") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CircuitError(f"{path}: can't read the connectivity table ({error})") from None

    # BLOCK
    block = data.get("block")
    if not isinstance(block, dict):
        raise CircuitError(f"{path}: no [block] table")
    name = text(path, "block.name", block.get("name"))
    ports = names(path, "block.ports", block.get("ports"))
    kinds = {key: names(path, f"block.{key}", block.get(key)) for key in ("inputs", "outputs", "supplies")}
    listed = [port for key in kinds for port in kinds[key]]
    if sorted(listed) != sorted(ports):
        raise CircuitError(f"{path}: block.inputs, outputs and supplies must list every port exactly once")

    # DEVICES
    entries = data.get("device")
    if not isinstance(entries, dict) or not entries:
        raise CircuitError(f"{path}: no [device.*] tables")
    devices = {device_name: read_device(path, device_name, entry) for device_name, entry in entries.items()}
    for device in devices.values():
        well = "vss" if device.polarity == "nmos" else "vdd"
        if device.bulk not in ports:
            raise CircuitError(f"{path}: device.{device.name}.bulk is {device.bulk}, which is not a port")
        if device.bulk != well and well in ports:
            raise CircuitError(f"{path}: device.{device.name} is {device.polarity} with its bulk on {device.bulk}, "
                               f"not {well}")
    for group in {device.group for device in devices.values()}:
        flavours = {device.flavour for device in devices.values() if device.group == group}
        if len(flavours) > 1:
            raise CircuitError(f"{path}: group {group} mixes {', '.join(sorted(flavours))}")
    used = {getattr(device, terminal) for device in devices.values() for terminal in TERMINALS}
    unused = [port for port in ports if port not in used]
    if unused:
        raise CircuitError(f"{path}: port {unused[0]} reaches no device")

    # PAIRS
    pairs = []
    for index, entry in enumerate(data.get("pair", [])):
        where = f"pair[{index}]"
        if not isinstance(entry, dict):
            raise CircuitError(f"{path}: {where} must be a table")
        pair_name = text(path, f"{where}.name", entry.get("name"))
        members = entry.get("devices")
        if not isinstance(members, list) or len(members) != 2 or len(set(members)) != 2:
            raise CircuitError(f"{path}: pair {pair_name} must name two different devices")
        missing = [member for member in members if member not in devices]
        if missing:
            raise CircuitError(f"{path}: pair {pair_name} names {missing[0]!r}, which is not a device")
        left, right = (devices[member] for member in members)
        if (left.group, left.flavour) != (right.group, right.flavour):
            raise CircuitError(f"{path}: pair {pair_name} joins {left.name} and {right.name} of different groups")
        match = entry.get("match")
        if match not in MATCHES:
            raise CircuitError(f"{path}: pair {pair_name} match must be {' or '.join(MATCHES)}, not {match!r}")
        if any(pair.name == pair_name for pair in pairs):
            raise CircuitError(f"{path}: pair {pair_name} is named twice")
        pairs.append(Pair(pair_name, tuple(members), match))
    paired = [member for pair in pairs for member in pair.devices]
    if len(set(paired)) != len(paired):
        raise CircuitError(f"{path}: a device is in two pairs")

    # WIRING
    wiring = data.get("wiring", {})
    if not isinstance(wiring, dict):
        raise CircuitError(f"{path}: [wiring] must map nodes to fF")
    for node, value in wiring.items():
        if node not in used:
            raise CircuitError(f"{path}: wiring.{node} names no net of the block")
        if node in ports and node in kinds["supplies"]:
            raise CircuitError(f"{path}: wiring.{node} is a supply, which has no budget")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise CircuitError(f"{path}: wiring.{node} must be a number of fF of at least 0, not {value!r}")

    circuit = Circuit(name=name, ports=ports, inputs=kinds["inputs"], outputs=kinds["outputs"],
                      supplies=kinds["supplies"], devices=devices, pairs=tuple(pairs),
                      wiring={node: float(value) for node, value in wiring.items()})

    # A pair's two devices must be mirror images, net for net.
    for pair in circuit.pairs:
        mapping, clash = {}, None
        left, right = (devices[member] for member in pair.devices)
        for terminal in TERMINALS:
            one, other = getattr(left, terminal), getattr(right, terminal)
            for net, image in ((one, other), (other, one)):
                if mapping.setdefault(net, image) != image:
                    clash = (terminal, net)
        if clash:
            raise CircuitError(f"{path}: pair {pair.name} is not a mirror image: {clash[1]} maps to two nets "
                               f"at the {clash[0]}")
    return circuit
