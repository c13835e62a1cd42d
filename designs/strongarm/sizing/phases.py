"""Phase model of the StrongARM's delay and energy, from the kit's device data and the wiring."""

import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from designs.strongarm.sizing import strongarm
from yamp.check import CheckError
from yamp.check import wiring as capacitance
from yamp.sizing import devices

LOAD_F = 5e-15  # the decide bench's load on each output
RAMP_S = 30e-12  # the decide bench's clock edge
INPUT_VGS = devices.OPS["input"][1][0]  # V at the input device's operating point
TAIL_VDS = devices.OPS["tail"][2][0]  # V across the tail at its operating point
NODES = ("p", "out", "tail", "clk")
WIRED_NETS = {"p": ("p", "q"), "out": ("outp", "outn"), "tail": ("tail",), "clk": ("clk",)}
# Wiring of the sizing code's layout (commit 18d0912) as signoff extracted it, for the
# candidates, so that they follow from the device data alone.
LAYOUT_WIRING = {"p": 20.71e-15, "out": 13.99e-15, "tail": 21.32e-15, "clk": 21.31e-15}


class PhaseError(ValueError):
    """The model can't be evaluated from what it was given."""


@dataclass(frozen=True)
class Delay:
    tail_s: float  # clock's 50% point until the tail has pulled its node down
    pq_s: float  # P and Q fall by a latch NMOS threshold
    output_s: float  # the outputs fall by a latch PMOS threshold
    regeneration_s: float  # from the gain's output difference to VDD/2
    current_a: float  # each input device's current during evaluation
    tail_v: float  # the tail node during evaluation
    start_v: float  # output difference when regeneration starts
    tau_s: float  # regeneration time constant

    @property
    def total_s(self):
        return self.tail_s + self.pq_s + self.output_s + self.regeneration_s

    def slowest(self):
        phases = {"tail": self.tail_s, "P and Q": self.pq_s, "outputs": self.output_s,
                  "regeneration": self.regeneration_s}
        return max(sorted(phases), key=phases.get)


@dataclass(frozen=True)
class Energy:
    parts_j: dict  # part: J from VDD, or from the clock pin for "clock"

    @property
    def total_j(self):
        return sum(self.parts_j.values())


# WIRING
def wiring(text):
    """{node: F} of the extracted wiring, every capacitor counted on each net it touches.

    P stands for P and Q and out for both outputs, each as the mean of the two.
    """
    try:
        total = {net: float(farads) for net, farads in capacitance.read_netlist(text).items()}
    except CheckError as error:
        raise PhaseError(str(error)) from None
    missing = [net for nets in WIRED_NETS.values() for net in nets if net not in total]
    if missing:
        raise PhaseError(f"the netlist holds no wiring capacitance on {', '.join(missing)}")
    return {node: sum(total[net] for net in nets) / len(nets) for node, nets in WIRED_NETS.items()}


# CAPACITANCES
def widths(finger_w, units):
    return {name: strongarm.width(finger_w[name], units[name]) for name in strongarm.UNITS}


def capacitances(data, finger_w, units, wires):
    """{node: F} of P (one side), one output, the tail node and the clock's load."""
    ops, width = data["ops"], widths(finger_w, units)
    pick = {node: wires.get(node) for node in NODES}
    if any(value is None or value < 0 for value in pick.values()):
        raise PhaseError(f"the wiring must give a capacitance of 0 or more for each of {', '.join(NODES)}")

    p = (ops["input"]["cdd_per_um"] * width["M1"] + ops["latch_n"]["cdd_per_um"] * width["M3"]
         + ops["reset_p"]["cdd_per_um"] * width["M7"] + pick["p"])
    out = (ops["latch_n"]["cdd_per_um"] * width["M3"] + ops["latch_p"]["cdd_per_um"] * width["M5"]
           + ops["reset_p"]["cdd_per_um"] * width["M9"]
           + ops["latch_n"]["cgg_per_um"] * width["M4"] + ops["latch_p"]["cgg_per_um"] * width["M6"]
           + LOAD_F + pick["out"])
    # The input devices' gates hold still while the tail moves, so about half their gate
    # charge (the source's share) moves with the tail node.
    tail = ((ops["input"]["cdd_per_um"] + ops["input"]["cgg_per_um"] / 2) * (width["M1"] + width["M2"])
            + ops["tail"]["cdd_per_um"] * width["M0"] + pick["tail"])
    clock = (ops["tail"]["cgg_per_um"] * width["M0"]
             + ops["reset_p"]["cgg_per_um"] * sum(width[name] for name in ("M7", "M8", "M9", "M10"))
             + pick["clk"])
    return {"p": p, "out": out, "tail": tail, "clk": clock}


# DELAY
def evaluation_current(data, finger_w, units, cm):
    """(each input device's current, tail voltage) where the pair's current meets the tail's.

    The input device follows an exponential of slope gm/Id about its operating point, and
    the tail a resistor of its operating point's VDS/Id.
    """
    ops, width = data["ops"], widths(finger_w, units)
    conductance = ops["tail"]["id_per_um"] * width["M0"] / TAIL_VDS
    amps = ops["input"]["id_per_um"] * width["M1"]
    return meet_tail(amps, ops["input"]["gm_id"], cm, INPUT_VGS, conductance, cm)


def meet_tail(amps, gm_id, overdrive, reference, conductance, ceiling, bisections=60):
    """(each device's current, drop across the tail) where a pair meets a resistive tail.

    Each device carries amps at |VGS| = reference and follows an exponential of slope gm_id
    about it. overdrive is its |VGS| with the tail node on the rail, and the drop is bisected
    between 0 and ceiling.
    """
    def device(drop):
        return amps * math.exp(gm_id * (overdrive - drop - reference))

    low, high = 0.0, ceiling
    for _ in range(bisections):
        middle = (low + high) / 2
        if 2 * device(middle) > conductance * middle:
            low = middle
        else:
            high = middle
    return device(low), low


def delay(data, finger_w, units, wires, cm=0.6, vin=1e-3):
    """The four phases of one decision at common mode cm and differential input vin."""
    check_corner(data)
    if not 0 < cm < data["vdd"] or not vin > 0:
        raise PhaseError(f"common mode {cm} V must lie inside the supply, and the input {vin} V be positive")
    ops, vdd = data["ops"], data["vdd"]
    caps = capacitances(data, finger_w, units, wires)
    width = widths(finger_w, units)
    vthn, vthp = ops["latch_n"]["vth"], abs(ops["latch_p"]["vth"])
    current, tail_v = evaluation_current(data, finger_w, units, cm)

    # The tail gate crosses its threshold on the clock's edge, and the tail node then falls
    # from where the input devices left it in reset.
    ramp = RAMP_S * (ops["tail"]["vth"] / vdd - 0.5)
    reset_v = max(cm - ops["input"]["vth"], tail_v)
    tail_s = max(ramp, 0.0) + caps["tail"] * (reset_v - tail_v) / (2 * current)

    pq_s = caps["p"] * vthn / current
    output_s = caps["out"] * vthp / current
    gm = (ops["latch_n"]["gm_id"] * ops["latch_n"]["id_per_um"] * width["M3"]
          + ops["latch_p"]["gm_id"] * ops["latch_p"]["id_per_um"] * width["M5"])
    tau = caps["out"] / gm
    start = vin * strongarm.gain(data)
    regeneration_s = tau * max(math.log(vdd / 2 / start), 0.0)
    return Delay(tail_s, pq_s, output_s, regeneration_s, current, tail_v, start, tau)


# ENERGY
def energy(data, finger_w, units, wires, cm=1.0):
    """Energy of one decision: the charge VDD restores on the switched nodes, and the clock's load."""
    check_corner(data)
    ops, vdd = data["ops"], data["vdd"]
    caps = capacitances(data, finger_w, units, wires)
    vthp = abs(ops["latch_p"]["vth"])

    # P, Q and the winning output fall to ground, the losing output dips by about a PMOS
    # threshold before its PMOS restores it, and in reset the input devices pull the tail
    # up to about a threshold under the common mode.
    parts = {
        "P and Q": 2 * caps["p"] * vdd * vdd,
        "outputs": caps["out"] * (vdd + vthp) * vdd,
        "tail": caps["tail"] * max(cm - ops["input"]["vth"], 0.0) * vdd,
        "clock": caps["clk"] * vdd * vdd,
    }
    return Energy(parts)


def check_corner(data):
    try:
        ops, vdd = data["ops"], data["vdd"]
        for role in ("input", "latch_n", "latch_p", "tail", "reset_p"):
            for key in ("id_per_um", "gm_id", "cdd_per_um", "cgg_per_um", "vth"):
                value = ops[role][key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise PhaseError(f"{role} {key} is {value!r}, not a number")
        if not vdd > 0:
            raise PhaseError(f"vdd is {vdd!r}")
    except (KeyError, TypeError) as error:
        raise PhaseError(f"the device data lacks {error}") from None


# CANDIDATES
# Each group's (finger_w, units) choices for the model's search; input, latch and tail
# units are even, since the layout draws those pairs in two rows. The model has no reset
# phase, and with 0.5 um resets the decide bench found wrong decisions from 0.6 V up and
# in the memory pairs at ss_1v08_m40 (design review T2), so the candidates for the sweep
# take resets of LEAST_RESET and up, while the search for the bounds takes the whole grid.
GRID = {
    "input": [(finger, units) for units in (2, 4, 6) for finger in (1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)],
    "latch_n": [(finger, units) for units in (2, 4) for finger in (0.5, 1.0, 1.5, 2.0, 3.0)],
    "latch_p": [(finger, 2) for finger in (0.5, 0.8, 1.2, 2.0)],
    "tail": [(finger, units) for units in (2, 4) for finger in (0.8, 1.6, 2.4, 3.2)],
    "reset_pq": [(0.5, 1), (0.8, 1), (1.0, 1)],
    "reset_out": [(0.5, 1), (0.8, 1), (1.0, 1)],
}
LEAST_RESET = 0.8  # um, for the candidates


# The first layout's sizes, before the sizing code, as (finger_w, units) a group.
FIRST_CUT = (("tail", (2.0, 2)), ("input", (2.5, 4)), ("latch_n", (1.0, 2)), ("latch_p", (1.0, 2)),
             ("reset_pq", (1.0, 1)), ("reset_out", (1.0, 1)))


@dataclass(frozen=True)
class Candidate:
    groups: tuple  # ((group, (finger_w, units)), ...) in strongarm.CORE_UNITS order
    delay_s: float  # at the delay corner, 0.6 V and 1 mV
    energy_j: float  # at the energy corner, 1.0 V
    offset_mv: float  # the largest predicted sigma over the sizing corners
    slowest: str

    def key(self):
        return (self.energy_j, self.delay_s, self.groups)


def evaluate(data, wires, groups, delay_corner="ss_1v08_m40", energy_corner="ff_1v32_125"):
    finger_w, units = strongarm.expand(dict(groups))
    corners = data["corners"]
    timing = delay(corners[delay_corner], finger_w, units, wires)
    spent = energy(corners[energy_corner], finger_w, units, wires)
    offset = max(strongarm.predict(name, values, data["mismatch"], finger_w, units).offset_mv
                 for name, values in corners.items())
    return Candidate(tuple(groups), timing.total_s, spent.total_j, offset, timing.slowest())


def search(data, wires, grid=None):
    """Every combination of the grid, evaluated by the model."""
    grid = grid or GRID
    names = list(strongarm.CORE_UNITS)
    if sorted(grid) != sorted(names):
        raise PhaseError(f"the grid must give exactly the groups {', '.join(names)}")
    return [evaluate(data, wires, tuple(zip(names, choice)))
            for choice in itertools.product(*(grid[name] for name in names))]


def front(candidates):
    """The candidates that no other is both faster than and as frugal as, by energy."""
    kept, fastest = [], math.inf
    for candidate in sorted(candidates, key=Candidate.key):
        if candidate.delay_s < fastest:
            kept.append(candidate)
            fastest = candidate.delay_s
    return kept


def least_delay(candidates, energy_limit_j, offset_limit_mv=None):
    """The fastest candidate within the energy limit (and offset limit), or None; ties go to the lower energy."""
    # A relative 1e-9 keeps a figure exactly at the limit from failing on its floating-point scale.
    within = [candidate for candidate in candidates if candidate.energy_j <= energy_limit_j * (1 + 1e-9)
              and (offset_limit_mv is None or candidate.offset_mv <= offset_limit_mv * (1 + 1e-9))]
    return min(within, key=lambda candidate: (candidate.delay_s, candidate.key()), default=None)


def spread(candidates, count):
    """count candidates of a front, evenly spaced in energy, both ends included."""
    ordered = sorted(candidates, key=Candidate.key)
    if count < 1:
        raise PhaseError(f"the count of points must be at least 1, not {count}")
    if len(ordered) <= count:
        return ordered
    picks = sorted({round(index * (len(ordered) - 1) / max(count - 1, 1)) for index in range(count)})
    return [ordered[index] for index in picks]


def points_text(named, source):
    lines = [f"# Generated by designs.strongarm.sizing.phases (make reach-points) from {source}.",
             "# Edit the model or its grid, not this file. Each group is [finger_w in um, units]."]
    for name, groups in named:
        lines += ["", "[[point]]", f'name = "{name}"']
        lines += [f"{group} = [{finger}, {units}]" for group, (finger, units) in groups]
    return "\n".join(lines) + "\n"


# REPORT
def report(data, finger_w, units, wires, delay_corner="ss_1v08_m40", energy_corner="ff_1v32_125"):
    for corner in (delay_corner, energy_corner):
        if corner not in data["corners"]:
            raise PhaseError(f"the device data has no {corner} corner")
    timing = delay(data["corners"][delay_corner], finger_w, units, wires)
    spent = energy(data["corners"][energy_corner], finger_w, units, wires)
    caps = capacitances(data["corners"][energy_corner], finger_w, units, wires)
    return [f"wiring: " + ", ".join(f"{node} {value * 1e15:.2f} fF" for node, value in wires.items()),
            f"nodes at {energy_corner}: " + ", ".join(f"{node} {value * 1e15:.2f} fF" for node, value in caps.items()),
            f"delay at {delay_corner}, 0.6 V, 1 mV: tail {timing.tail_s * 1e12:.1f} ps, P and Q "
            f"{timing.pq_s * 1e12:.1f} ps, outputs {timing.output_s * 1e12:.1f} ps, regeneration "
            f"{timing.regeneration_s * 1e12:.1f} ps (tau {timing.tau_s * 1e12:.1f} ps from "
            f"{timing.start_v * 1e3:.1f} mV), {timing.current_a * 1e6:.1f} uA a side",
            f"model_delay_ps = {timing.total_s * 1e12:.2f}",
            f"energy at {energy_corner}, 1.0 V: " + ", ".join(f"{part} {value * 1e15:.1f} fJ"
                                                             for part, value in spent.parts_j.items()),
            f"model_energy_fj = {spent.total_j * 1e15:.2f}"]


def describe(candidate):
    sizes = ", ".join(f"{group} {finger:g}x{units}" for group, (finger, units) in candidate.groups)
    return (f"{candidate.delay_s * 1e12:.0f} ps, {candidate.energy_j * 1e15:.0f} fJ, "
            f"{candidate.offset_mv:.2f} mV, slowest phase {candidate.slowest} ({sizes})")


def read_sizes(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)["device"]
        finger_w = {name: float(table[name]["finger_w"]) for name in strongarm.UNITS}
        units = {name: int(table[name]["units"]) for name in strongarm.UNITS}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PhaseError(f"can't read the sizes in {path}: {error}") from None
    return finger_w, units


def read_inputs(args):
    try:
        data = devices.load(args.data)
    except devices.DeviceDataError as error:
        raise PhaseError(str(error)) from None
    if args.no_wiring:
        return data, {node: 0.0 for node in NODES}
    if args.netlist is None:
        return data, dict(LAYOUT_WIRING)
    try:
        return data, wiring(Path(args.netlist).read_text())
    except OSError as error:
        raise PhaseError(f"can't read {args.netlist}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay and energy of the StrongARM from the phase model.")
    parser.add_argument("command", choices=("report", "search", "candidates"))
    parser.add_argument("--data", default="build/sizing/devices.json")
    parser.add_argument("--sizes", default="designs/strongarm/sizes.toml")
    parser.add_argument("--netlist", help="an extracted netlist whose wiring replaces that of the sizing code's layout")
    parser.add_argument("--no-wiring", action="store_true", help="leave the wiring out, for a bound")
    parser.add_argument("--energy-limit", type=float, default=150.0, help="fJ")
    parser.add_argument("--offset-limit", type=float, default=strongarm.OFFSET_TARGET_MV, help="mV")
    parser.add_argument("--count", type=int, default=24, help="points of the candidates file")
    parser.add_argument("--out", default="designs/strongarm/reach_points.toml")
    args = parser.parse_args(argv)
    try:
        data, wires = read_inputs(args)
        if args.command == "report":
            finger_w, units = read_sizes(args.sizes)
            print("\n".join(report(data, finger_w, units, wires)))
            return 0

        candidates = search(data, wires)
        held = [candidate for candidate in candidates if candidate.offset_mv <= args.offset_limit]
        if args.command == "search":
            for title, pool in (("offset held", held), ("offset free", candidates)):
                least = min(pool, key=Candidate.key, default=None)
                fastest = min(pool, key=lambda candidate: (candidate.delay_s, candidate.key()), default=None)
                within = least_delay(pool, args.energy_limit * 1e-15)
                print(f"{title}: {len(pool)} of {len(candidates)} candidates")
                print(f"  least energy: {describe(least) if least else 'none'}")
                print(f"  least delay: {describe(fastest) if fastest else 'none'}")
                print(f"  least delay within {args.energy_limit:g} fJ: {describe(within) if within else 'none'}")
            return 0

        def resets_hold(candidate):
            return all(finger >= LEAST_RESET for group, (finger, _) in candidate.groups if group.startswith("reset"))

        held = [candidate for candidate in held if resets_hold(candidate)]
        candidates = [candidate for candidate in candidates if resets_hold(candidate)]
        finger_w, _ = strongarm.size(data)
        sizing = tuple((group, (finger_w[strongarm.lead(group)], units))
                       for group, units in strongarm.CORE_UNITS.items())
        named = [("first_cut", FIRST_CUT), ("sizing", sizing)]
        named += [(f"m{index:02d}", candidate.groups) for index, candidate in enumerate(spread(front(held), args.count))]
        taken = {groups for _, groups in named}
        named += [(f"f{index:02d}", candidate.groups)
                  for index, candidate in enumerate(spread(front(candidates), max(args.count // 3, 1)))
                  if candidate.groups not in taken]
        wired = ("no wiring" if args.no_wiring else "the wiring of the sizing code's layout" if args.netlist is None
                 else Path(args.netlist).as_posix())
        source = f"{Path(args.data).as_posix()} and {wired}"
        Path(args.out).write_text(points_text(named, source))
        print(f"wrote {len(named)} points to {args.out}")
    except (PhaseError, strongarm.SizingError) as error:
        print(f"phases: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
