"""Joint bound of delay and energy of the plain and complementary StrongARM at any sizing and wiring."""

import argparse
import datetime
import itertools
import json
import math
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from designs.strongarm.sizing import phases
from designs.strongarm.study import bounds, front, netlists, run
from yamp import spice
from yamp.benches import decide
from yamp.sizing import devices

CANDIDATES = ("sa", "sa_comp")
JUDGED = ("ss_1v08_m40", "ss_1v32_m40", "tt")  # the corners whose decisions and memory pairs a point must hold
DELAY_CORNER, ENERGY_CORNER = bounds.DELAY_CORNER, bounds.ENERGY_CORNER
DELAY_CM, ENERGY_CM, INPUT_V = bounds.DELAY_CM, bounds.ENERGY_CM, bounds.INPUT_V
DELAY_LIMIT_S, ENERGY_LIMIT_J = bounds.DELAY_LIMIT_S, bounds.ENERGY_LIMIT_J
EVALUATION_S = decide.EVALUATION_PS * 1e-12
RESET_S = 1e-9  # the decide bench's clock is low for 1 ns between evaluations
LENGTH = bounds.LENGTH
BAND = 0.25  # the model holds every simulated point within 25%
CALIBRATION = Path(__file__).resolve().parents[3] / "tests" / "cases" / "joint" / "calibration.json"

# GROUPS
# The input pairs read the ladder at their own length, between rungs by linear interpolation.
# The latch groups take their operating point at VDD/2 scaled by the ladder's ratio of their
# length to 0.13 um, since the ladder is taken at the input's bias. Every other group sits at
# 0.13 um, the length of its operating point.
LATCHES = {"latch_n": ("latch_n", "lv_nmos"), "latch_p": ("latch_p", "lv_pmos")}
SCALED = ("id_per_um", "gm_id", "gds_per_um", "cgg_per_um", "cdd_per_um")

# DRAWN DRAIN
# cdd_per_um is taken on a 2 um finger with the kit's default 0.34 um column on each side, where a
# drawn finger has half of a shared 0.38 um drain column, and an AC run of the kit's models at both
# corners put that drain at 0.81 to 0.87 of the default one. So a drain node takes the share below
# of cdd_per_um, and a source node, on an outer column as wide as the default, all of it.
DRAWN_DRAIN = {"lv_nmos": 0.85, "lv_pmos": 0.83}

# REGENERATION
# The latch's time constant from its gm at VDD/2 reads short of the simulated regeneration: the
# cross-coupled gate-drain capacitance (Miller), which the device data does not hold, and the
# large-signal end of the swing. Each factor is the fit of least largest error (the fit command)
# on the calibration points that hold every decision: at ss_1v08_m40 on the delay, and at
# ff_1v32_125 on the delay at 1.0 V, whose regeneration sets how long the latch PMOS conducts
# against the losing output.
REGENERATION = {DELAY_CORNER: 1.534, ENERGY_CORNER: 3.033}

# OFFSET CONDITION
# The input pair's threshold term alone, sqrt(2) Avt / sqrt(W L), reads under any sizing's
# real sigma, so a sizing it refuses can't meet the 4 mV row. With two pairs the least
# combination over any split of their gm is taken.
OFFSET_LIMIT_MV = 4.0
AVT_MV_UM = {"input": 3.9, "pinput": 2.2}  # the kit's lv NMOS and PMOS coefficients


class JointError(ValueError):
    """A bound, a point or a calibration that can't be taken from what it was given."""


# DEVICE FIGURES
def ladder(corner, flavour, length):
    """Per-um figures at a gate length on or between the ladder's rungs."""
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
        raise JointError(f"a gate length is a number of um, not {length!r}")
    memo = corner.get("memo", {})
    if (flavour, length) not in memo:
        memo[flavour, length] = interpolated(corner, flavour, length)
    return memo[flavour, length]


def interpolated(corner, flavour, length):
    try:
        table = devices.between_lengths(corner, flavour, length)
        return bounds.checked(table, f"ladder.{flavour} at {length:g} um")
    except (devices.DeviceDataError, bounds.BoundError) as error:
        raise JointError(str(error)) from None


def latch(corner, group, length):
    """A latch group's figures at VDD/2 and its own length."""
    memo = corner.get("memo", {})
    if (group, length) in memo:
        return memo[group, length]
    role, flavour = LATCHES[group]
    try:
        figures = dict(bounds.op(corner, role))
    except bounds.BoundError as error:
        raise JointError(str(error)) from None
    at, short = ladder(corner, flavour, length), ladder(corner, flavour, LENGTH)
    for key in SCALED:
        figures[key] *= at[key] / short[key]
    figures["vth"] += at["vth"] - short["vth"]
    memo[group, length] = figures
    return figures


class Sized(bounds.Sized):
    """The study's sized groups at one corner, with the latch at its own length as well."""

    def __init__(self, name, corner, sizes, wiring):
        if name not in CANDIDATES:
            raise JointError(f"the joint bound holds {' and '.join(CANDIDATES)}, not {name!r}")
        try:
            sizes = netlists.check_sizes(name, sizes)
            short = {group: (size[0], size[1], LENGTH) if group in bounds.PAIRS or group in LATCHES else size
                     for group, size in sizes.items()}
            super().__init__(name, corner, short, wiring)
        except (netlists.NetlistError, bounds.BoundError) as error:
            raise JointError(str(error)) from None
        for group, (_, _, length) in sizes.items():
            if group in bounds.PAIRS:
                self.figures[group] = ladder(corner, bounds.PAIRS[group], length)
            elif group in LATCHES:
                self.figures[group] = latch(corner, group, length)
        self.nodes = nodes_of(self)

    def drain(self, group):
        return self.cdd(group) * DRAWN_DRAIN[self.flavour[group]]


def nodes_of(sized):
    """{node: F} as bounds.nodes_of gives them for the StrongARM, with every drain drawn.

    P stands for P and Q, X for X and Y, out for both outputs. The latch NMOS has its source on P
    and each pair its sources on its tail node.
    """
    nodes = {
        "tail": bounds.source_node(sized, "input") + sized.drain("tail") + sized.wire["tail"],
        "P": sized.drain("input") + sized.cdd("latch_n") + sized.drain("reset_pq") + sized.mean("P", "Q"),
        "out": (sized.drain("latch_n") + sized.drain("latch_p") + sized.drain("reset_out") + sized.cgg("latch_n")
                + sized.cgg("latch_p") + phases.LOAD_F + sized.mean("outp", "outn")),
        "clk": sized.cgg("tail") + 2 * sized.cgg("reset_pq") + 2 * sized.cgg("reset_out") + sized.wire["clk"],
    }
    if "pinput" in sized.figures:
        nodes["P"] += sized.drain("assist")
        nodes["X"] = sized.drain("pinput") + sized.drain("preset") + sized.cgg("assist") + sized.mean("X", "Y")
        nodes["tp"] = bounds.source_node(sized, "pinput") + sized.drain("ptail") + sized.wire["tp"]
        nodes["clk"] += sized.cgg("clkb_n") + sized.cgg("clkb_p")
        nodes["clkb"] = (sized.drain("clkb_n") + sized.drain("clkb_p") + sized.cgg("ptail") + 2 * sized.cgg("preset")
                         + sized.wire["clkb"])
    return nodes


# MODEL
@dataclass(frozen=True)
class Joint:
    phases_s: dict  # phase: s at the delay corner, 0.6 V and 1 mV
    energy_j: dict  # part: J of one decision at the energy corner and 1.0 V
    residue_v: float  # P's distance under VDD when the clock rises at the delay corner
    fast_phases_s: dict  # phase: s at the energy corner, 1.0 V and 1 mV

    @property
    def delay_s(self):
        return sum(self.phases_s.values())

    @property
    def fast_delay_s(self):
        return sum(self.fast_phases_s.values())

    @property
    def total_j(self):
        return sum(self.energy_j.values())


def regeneration(sized, cm, factor):
    """Phases at a corner with the regeneration scaled by factor."""
    try:
        steps, _ = bounds.strongarm_phases(sized, cm, INPUT_V)
    except bounds.BoundError as error:
        raise JointError(str(error)) from None
    steps["regeneration"] *= factor
    return steps


def ledger(sized, cm, latch_s):
    """J that VDD and the clock spend on one decision, part by part, with the latch regenerating for latch_s."""
    vdd, node = sized.vdd, sized.nodes
    rise = max(cm - sized.figures["input"]["vth"], 0.0)
    parts = {
        "P and Q": 2 * node["P"] * vdd * vdd,
        "losing output": node["out"] * vdd * vdd,
        # The winning output dips to about VDD/2 before its PMOS restores it.
        "winning output's dip": node["out"] * vdd / 2 * vdd,
        "tail node": node["tail"] * rise * vdd,
        # The tail node holds the pair's gate-source half; P and Q falling into triode move the other.
        "input pair channel": sized.cgg("input") * rise * vdd,
        # The losing side's PMOS, its gate on the dipped output, conducts against the falling output
        # while the latch regenerates.
        "latch PMOS short circuit": sized.amps("latch_p") * latch_s * vdd,
        "clock": node["clk"] * vdd * vdd,
    }
    if "X" in node:
        parts["X and Y"] = 2 * node["X"] * vdd * vdd
        parts["PMOS tail node"] = node["tp"] * max(vdd - cm - sized.figures["pinput"]["vth"], 0.0) * vdd
        parts["clkb"] = node["clkb"] * vdd * vdd
    return parts


# A reset that leaves P about 0.1 V low makes a comparator toggle with its input held, which the
# phases do not model, so the residue is reported beside every bound.
def residue(sized):
    """V under VDD that the reset of P leaves after the clock's low time, from the switch's RC."""
    return sized.vdd * math.exp(-RESET_S / (sized.resistance("reset_pq") * sized.node("P")))


class Corners:
    """The delay and energy corners of one device data, each keeping the figures read from it."""

    def __init__(self, data):
        self.slow, self.fast = (self.named(data, name) for name in (DELAY_CORNER, ENERGY_CORNER))

    @staticmethod
    def named(data, name):
        try:
            corner = bounds.corner_of(data, name)
        except bounds.BoundError as error:
            raise JointError(str(error)) from None
        return dict(corner, name=name, memo={})


def model(name, data, sizes, wiring, factors=None):
    """The joint model of one sizing: sizes {group: (finger_w, units, L)}, wiring {node: F}.

    data is the device data or its Corners, which a search builds once; factors {corner: x}
    scale the regeneration, REGENERATION where not given.
    """
    factors = REGENERATION if factors is None else factors
    corners = data if isinstance(data, Corners) else Corners(data)
    slow = Sized(name, corners.slow, sizes, wiring)
    fast = Sized(name, corners.fast, sizes, wiring)
    fast_steps = regeneration(fast, ENERGY_CM, factors[ENERGY_CORNER])
    return Joint(regeneration(slow, DELAY_CM, factors[DELAY_CORNER]),
                 ledger(fast, ENERGY_CM, fast_steps["regeneration"]), residue(slow), fast_steps)


# OFFSET CONDITION
def offset_floor_mv(sizes):
    """The least sigma (mV) that the pairs' threshold terms allow, whatever share of gm each pair takes."""
    sigmas = []
    for group, avt in AVT_MV_UM.items():
        if group in sizes:
            sigmas.append(math.sqrt(2) * avt / math.sqrt(netlists.gate_area(sizes, group)))
    if not sigmas:
        raise JointError("the sizes hold no input pair")
    return 1 / math.sqrt(sum(sigma ** -2 for sigma in sigmas))


def offset_admits(sizes, limit_mv=OFFSET_LIMIT_MV):
    # A relative 1e-9 keeps a sizing exactly at the limit from failing on its floating-point scale.
    return offset_floor_mv(sizes) <= limit_mv * (1 + 1e-9)


# POINTS
@dataclass(frozen=True)
class Point:
    name: str
    candidate: str
    sizes: dict  # group: (finger_w, units, L)
    wiring: dict  # node: F on every switched node
    delay_ps: float | None  # at ss_1v08_m40 and 0.6 V; None where the decision did not resolve
    energy_fj: float  # the largest decision at ff_1v32_125
    wrong: dict  # corner: wrong decisions of the sweep, at least at every judged corner
    memory_wrong: dict  # corner: wrong memory decisions, at least at every judged corner
    energy_1v0_fj: float | None = None  # the 1.0 V decision at ff_1v32_125, where it was read
    delay_ff_1v0_ps: float | None = None  # the 1.0 V delay at ff_1v32_125, where it was read

    @property
    def covered(self):
        return self.candidate in CANDIDATES

    @property
    def missed(self):
        """Wrong decisions and memory decisions over the judged corners."""
        return sum(self.wrong[corner] + self.memory_wrong[corner] for corner in JUDGED)


def point_sizes(candidate, sizes, where):
    if not isinstance(sizes, dict):
        raise JointError(f"{where}: sizes must be a table of [finger_w, units, length]")
    try:
        return netlists.check_sizes(candidate, {group: tuple(size) if isinstance(size, list) else size
                                                for group, size in sizes.items()})
    except netlists.NetlistError as error:
        raise JointError(f"{where}: {error}") from None


def farads(candidate, wiring_ff, where):
    """{node: F} of every switched node from a table in fF; a node not named has no wiring, as in the netlists."""
    if not isinstance(wiring_ff, dict):
        raise JointError(f"{where}: wiring_ff must be a table of fF a node")
    for node, value in wiring_ff.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise JointError(f"{where}: wiring on {node} must be a number of fF, not {value!r}")
    try:
        netlists.check_wiring(candidate, {node: value * 1e-15 for node, value in wiring_ff.items()})
    except netlists.NetlistError as error:
        raise JointError(f"{where}: {error}") from None
    return {node: wiring_ff.get(node, 0.0) * 1e-15 for node in netlists.nodes(candidate)}


def figure(entry, key, where, optional=False):
    value = entry.get(key)
    if value is None and optional:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise JointError(f"{where}: {key} must be a positive number{' or null' if optional else ''}, not {value!r}")
    return float(value)


def counts(entry, key, where):
    """{corner: n} of wrong decisions, which must name every judged corner."""
    table = entry[key]
    if not isinstance(table, dict):
        raise JointError(f"{where}: {key} must be a table of counts a corner, not {table!r}")
    missing = [corner for corner in JUDGED if corner not in table]
    if missing:
        raise JointError(f"{where}: {key} has no count at {', '.join(missing)}")
    for corner, value in table.items():
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise JointError(f"{where}: {key} at {corner} must be a count, not {value!r}")
    return dict(table)


KEYS = ("name", "candidate", "sizes", "wiring_ff", "delay_ps", "energy_fj", "wrong", "memory_wrong")


def load_points(path):
    """[Point] of a calibration or summary file: {"generator": ..., "points": [{name, candidate, ...}]}.

    A point of a candidate the model does not cover is loaded, and compare() reports it.
    """
    try:
        table = json.loads(Path(path).read_text())
    except OSError as error:
        raise JointError(f"can't read {path}: {error.strerror}") from None
    except ValueError as error:
        raise JointError(f"{path} is not JSON: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("generator"), str) or not table["generator"]:
        raise JointError(f"{path} must be a table whose generator names the run that made it")
    entries = table.get("points")
    if not isinstance(entries, list) or not entries:
        raise JointError(f"{path} holds no points")
    found, names = [], set()
    for index, entry in enumerate(entries):
        where = f"{path}: point {index + 1}"
        if not isinstance(entry, dict):
            raise JointError(f"{where} is not a table")
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise JointError(f"{where} has no {', '.join(missing)}")
        name, candidate = entry["name"], entry["candidate"]
        if not isinstance(name, str) or not name or name in names:
            raise JointError(f"{where}: the name must be a new string, not {name!r}")
        names.add(name)
        where = f"{path}: point {name}"
        if candidate not in netlists.CANDIDATES:
            raise JointError(f"{where}: the candidate must be one of {', '.join(netlists.CANDIDATES)}, "
                             f"not {candidate!r}")
        # The front's summary gives the largest energy over its 1.32 V corners, and beside it
        # each corner's, of which the model is held to ff_1v32_125's.
        by_corner = entry.get("energy_by_corner_fj")
        if by_corner is not None and (not isinstance(by_corner, dict) or ENERGY_CORNER not in by_corner):
            raise JointError(f"{where}: energy_by_corner_fj has no {ENERGY_CORNER}")
        energy = entry if by_corner is None else {"energy_fj": by_corner[ENERGY_CORNER]}
        found.append(Point(name, candidate, point_sizes(candidate, entry["sizes"], where),
                           farads(candidate, entry["wiring_ff"], where),
                           figure(entry, "delay_ps", where, optional=True), figure(energy, "energy_fj", where),
                           counts(entry, "wrong", where), counts(entry, "memory_wrong", where),
                           figure(entry, "energy_1v0_fj", where, optional=True),
                           figure(entry, "delay_ff_1v0_ps", where, optional=True)))
    return found


# AGAINST SIMULATION
@dataclass(frozen=True)
class Comparison:
    point: Point
    joint: Joint | None  # None where the model does not cover the candidate

    @property
    def held(self):
        """The point is one the bound speaks for: covered, and every judged decision and memory pair right."""
        return self.joint is not None and self.point.missed == 0

    @property
    def delay_ratio(self):
        """Model over simulation, None where the simulated decision did not resolve or no model covers it."""
        if self.joint is None or self.point.delay_ps is None:
            return None
        return self.joint.delay_s * 1e12 / self.point.delay_ps

    @property
    def energy_ratio(self):
        return None if self.joint is None else self.joint.total_j * 1e15 / self.point.energy_fj


def compare(points, data, factors=None):
    corners = data if isinstance(data, Corners) else Corners(data)
    return [Comparison(point, model(point.candidate, corners, point.sizes, point.wiring, factors)
                       if point.covered else None) for point in points]


@dataclass(frozen=True)
class Shading:
    delay: float  # the largest model-over-simulation ratio of the delay
    delay_point: str
    energy: float
    energy_point: str
    unresolved: tuple  # held points left out of the delay's ratios
    left_out: tuple  # covered points with a judged decision or memory pair wrong
    uncovered: tuple  # points of candidates the model does not hold
    candidates: tuple  # candidates with a point held, the only ones the bound speaks for


def shading(comparisons):
    """The largest over-read of each figure on the points held; an unresolved delay counts for energy only."""
    if not comparisons:
        raise JointError("no points to shade the bound on")
    held = [item for item in comparisons if item.held]
    if not held:
        raise JointError(f"no covered point holds every decision and memory pair at {', '.join(JUDGED)}, "
                         f"so the bound speaks for none")
    timed = [item for item in held if item.delay_ratio is not None]
    if not timed:
        raise JointError("no point resolved its delay, so the delay can't be shaded")
    slowest = max(timed, key=lambda item: (item.delay_ratio, item.point.name))
    costliest = max(held, key=lambda item: (item.energy_ratio, item.point.name))
    return Shading(slowest.delay_ratio, slowest.point.name, costliest.energy_ratio, costliest.point.name,
                   tuple(item.point.name for item in held if item.delay_ratio is None),
                   tuple(item.point.name for item in comparisons if item.joint is not None and not item.held),
                   tuple(item.point.name for item in comparisons if item.joint is None),
                   tuple(candidate for candidate in CANDIDATES if any(item.point.candidate == candidate
                                                                      for item in held)))


def within(ratio, band=BAND):
    return 1 - band <= ratio <= 1 + band


# FIT
def least_largest(lines):
    """(f, error): the f >= 0 at which the largest |(a + f b) / s - 1| over lines of (a, b, s) is least.

    Every ratio rises with f, so the largest error is least where the highest ratio is as far
    over 1 as the lowest is under it.
    """
    if not lines:
        raise JointError("no simulated figure to fit on")

    def spread(factor):
        ratios = [(a + factor * b) / s for a, b, s in lines]
        return max(ratios) + min(ratios) - 2

    low, high = 0.0, 1.0
    if spread(low) < 0:
        for _ in range(bounds.BISECTIONS):
            if spread(high) >= 0:
                break
            low, high = high, 2 * high
        else:
            raise JointError("no factor brings the lowest ratio up to the highest")
        for _ in range(bounds.BISECTIONS):
            middle = (low + high) / 2
            low, high = (middle, high) if spread(middle) < 0 else (low, middle)
        low = high
    return low, max(abs((a + low * b) / s - 1) for a, b, s in lines)


def fit(points, data):
    """{corner: (factor, largest error, points)} of the regeneration, fitted on the points held."""
    corners = data if isinstance(data, Corners) else Corners(data)
    held = [point for point in points if point.covered and point.missed == 0]
    bare = compare(held, corners, {DELAY_CORNER: 0.0, ENERGY_CORNER: 0.0})
    unit = compare(held, corners, {DELAY_CORNER: 1.0, ENERGY_CORNER: 1.0})
    slow = [(without.joint.delay_s, full.joint.phases_s["regeneration"], point.delay_ps * 1e-12)
            for point, without, full in zip(held, bare, unit) if point.delay_ps is not None]
    fast = [(without.joint.fast_delay_s, full.joint.fast_phases_s["regeneration"], point.delay_ff_1v0_ps * 1e-12)
            for point, without, full in zip(held, bare, unit) if point.delay_ff_1v0_ps is not None]
    found = {}
    for corner, lines in ((DELAY_CORNER, slow), (ENERGY_CORNER, fast)):
        try:
            found[corner] = (*least_largest(lines), len(lines))
        except JointError as error:
            raise JointError(f"{corner}: {error}") from None
    return found


# REACH
@dataclass(frozen=True)
class Sizing:
    candidate: str
    sizes: dict
    delay_s: float  # shaded
    energy_j: float  # shaded
    residue_v: float


# Each group's (finger_w, units, L) choices. The input pair is one unit a side below 4 um and two
# above, and its length runs the ladder. The model has no reset phase, so a wider reset only
# adds capacitance and never wins a row: the outputs' reset stays at the kit's least finger,
# and P and Q take wider ones too, which the residue column tells apart.
INPUT_WIDTHS = (0.6, 1.2, 1.9, 3.8, 5.0, 7.6, 10.8, 15.2, 20.0, 30.0, 40.0)  # um a device
GRID = {
    "input": [(round(width / (2 * units), 2), units, length) for length in devices.LADDER
              for width in INPUT_WIDTHS for units in [1 if width < 4 else 2]],
    "tail": [(finger, 1, LENGTH) for finger in (0.15, 0.5, 1.0, 2.0, 4.0)],
    "latch_n": [(finger, 1, length) for length in (0.13, 0.26) for finger in (0.15, 0.5, 1.0, 2.0)],
    "latch_p": [(finger, 1, length) for length in (0.13, 0.26) for finger in (0.15, 0.5, 1.0)],
    "reset_pq": [(finger, 1, LENGTH) for finger in (0.15, 0.5, 1.0)],
    "reset_out": [(0.15, 1, LENGTH)],
}
# Part 3's second path, half of it, and every group at one unit of the least finger.
SECOND_PATHS = {
    "part 3": {"clkb_n": (0.25, 2, LENGTH), "clkb_p": (0.5, 2, LENGTH), "ptail": (0.8, 2, LENGTH),
               "pinput": (0.6, 4, LENGTH), "preset": (0.5, 1, LENGTH), "assist": (0.5, 1, LENGTH)},
    "half": {"clkb_n": (0.25, 1, LENGTH), "clkb_p": (0.5, 1, LENGTH), "ptail": (0.8, 1, LENGTH),
             "pinput": (0.6, 2, LENGTH), "preset": (0.25, 1, LENGTH), "assist": (0.25, 1, LENGTH)},
    "least": {group: (0.15, 1, LENGTH) for group in ("clkb_n", "clkb_p", "ptail", "pinput", "preset", "assist")},
}


def sizings(grid=None, second_paths=None):
    """(candidate, sizes) of every combination, the plain StrongARM and each second path."""
    grid = GRID if grid is None else grid
    second_paths = SECOND_PATHS if second_paths is None else second_paths
    core = netlists.groups("sa")
    if sorted(grid) != core:
        raise JointError(f"the grid must give exactly the groups {', '.join(core)}")
    for choice in itertools.product(*(grid[group] for group in core)):
        sizes = dict(zip(core, choice))
        yield "sa", sizes
        for path in second_paths.values():
            yield "sa_comp", sizes | path


def evaluate(candidate, sizes, data, shade):
    """The shaded bound of one sizing with no wiring, or None where the offset condition refuses it."""
    if candidate not in shade.candidates:
        raise JointError(f"no calibration point of {candidate} holds every decision, so the bound can't judge it")
    if not offset_admits(sizes):
        return None
    wiring = {node: 0.0 for node in netlists.nodes(candidate)}
    joint = model(candidate, data, sizes, wiring)
    return Sizing(candidate, sizes, joint.delay_s / shade.delay, joint.total_j / shade.energy, joint.residue_v)


def order(sizing):
    return (sizing.candidate, sorted(sizing.sizes.items()))


def least(found, key):
    return min(found, key=lambda sizing: (key(sizing), order(sizing)), default=None)


@dataclass(frozen=True)
class Row:
    title: str
    limit: float
    unit: str
    best: Sizing | None
    value: float | None  # the best's bound in the row's unit

    @property
    def verdict(self):
        if self.best is None or self.value > self.limit:
            return "out of reach by the bound"
        return "not out of reach"


def reach(found):
    """The three rows from shaded sizings: least delay, least energy, least energy within the delay limit.

    The energy rows take only sizings whose shaded delay at 0.6 V is within the evaluation,
    since a slower decision does not resolve, which fails the decisions row.
    """
    deciding = [sizing for sizing in found if sizing.delay_s <= EVALUATION_S]
    fastest = least(found, lambda sizing: sizing.delay_s)
    frugal = least(deciding, lambda sizing: sizing.energy_j)
    joint = least([sizing for sizing in deciding if sizing.delay_s <= DELAY_LIMIT_S * (1 + 1e-9)],
                  lambda sizing: sizing.energy_j)
    return [
        Row(f"delay at {DELAY_CORNER}", DELAY_LIMIT_S * 1e12, "ps", fastest,
            None if fastest is None else fastest.delay_s * 1e12),
        Row(f"energy at {ENERGY_CORNER}", ENERGY_LIMIT_J * 1e15, "fJ", frugal,
            None if frugal is None else frugal.energy_j * 1e15),
        Row(f"energy at {ENERGY_CORNER} with the delay within {DELAY_LIMIT_S * 1e12:.0f} ps", ENERGY_LIMIT_J * 1e15,
            "fJ", joint, None if joint is None else joint.energy_j * 1e15),
    ]


# REPORT
def size_text(sizes):
    return ", ".join(f"{group} {finger:g}x{units} L {length:g}" for group, (finger, units, length) in sizes.items())


def decisions_text(point):
    wrong = " / ".join(str(point.wrong[corner]) for corner in JUDGED)
    return f"{wrong} | {' / '.join(str(point.memory_wrong[corner]) for corner in JUDGED)}"


def check_table(comparisons, shade):
    lines = [f"| point | candidate | wrong at {' / '.join(JUDGED)} | memory pairs wrong | delay model / simulation "
             "(ps) | ratio | energy model / simulation (fJ) | ratio | energy at 1.0 V (fJ) | P's reset residue (mV) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for item in comparisons:
        point, joint = item.point, item.joint
        if joint is None:
            lines.append(f"| {point.name} | {point.candidate} | {decisions_text(point)} | not covered: the model "
                         f"holds {' and '.join(CANDIDATES)} | | | | | |")
            continue
        model_ps = f"{joint.delay_s * 1e12:.1f}"
        if not item.held:
            delay = f"{model_ps} / {'unresolved' if point.delay_ps is None else f'{point.delay_ps:.1f}'}"
            ratio = f"left out: {point.missed} decision{'' if point.missed == 1 else 's'} wrong"
        elif point.delay_ps is None:
            delay, ratio = f"{model_ps} / unresolved", "left out"
        else:
            delay, ratio = f"{model_ps} / {point.delay_ps:.1f}", f"{item.delay_ratio:.3f}"
        energy = f"{item.energy_ratio:.3f}" + ("" if within(item.energy_ratio) else ", outside the band")
        at_one = "not read" if point.energy_1v0_fj is None else f"{point.energy_1v0_fj:.1f}"
        lines.append(f"| {point.name} | {point.candidate} | {decisions_text(point)} | {delay} | {ratio} "
                     f"| {joint.total_j * 1e15:.1f} / {point.energy_fj:.1f} | {energy} | {at_one} "
                     f"| {joint.residue_v * 1e3:.1f} |")
    held = len(comparisons) - len(shade.left_out) - len(shade.uncovered)
    lines += ["", f"largest over-read of the {held} points held: delay {shade.delay:.3f} ({shade.delay_point}), "
                  f"energy {shade.energy:.3f} ({shade.energy_point})"]
    if shade.left_out:
        lines.append(f"left out of the shading: {', '.join(shade.left_out)} (a decision or memory pair wrong at "
                     f"{', '.join(JUDGED)})")
    if shade.unresolved:
        lines.append(f"left out of the delay: {', '.join(shade.unresolved)} (unresolved at {DELAY_CORNER})")
    if shade.uncovered:
        lines.append(f"not covered by the model: {', '.join(shade.uncovered)}")
    return "\n".join(lines)


def fit_table(found):
    lines = ["| corner | fitted on | regeneration factor | largest error | in use |", "| --- | --- | --- | --- | --- |"]
    for corner, (factor, error, count) in found.items():
        cm = DELAY_CM if corner == DELAY_CORNER else ENERGY_CM
        lines.append(f"| {corner} | the delay at {cm} V, {count} points | {factor:.3f} | {error * 100:.1f}% "
                     f"| {REGENERATION[corner]:g} |")
    return "\n".join(lines)


def reach_table(rows, shade, counted, admitted):
    left_out = f" Left out of the shading, with decisions wrong: {', '.join(shade.left_out)}." if shade.left_out else ""
    for candidate in CANDIDATES:
        if candidate not in shade.candidates:
            left_out += f" No calibration point of {candidate} holds every decision, so its sizings are not searched."
    lines = [f"Shaded by the largest over-read of the calibration points that hold every decision at "
             f"{', '.join(JUDGED)}: delay / {shade.delay:.3f} ({shade.delay_point}), energy / {shade.energy:.3f} "
             f"({shade.energy_point}).{left_out} Every node takes no wiring, which is under any unrouted floor, "
             f"since none has been extracted yet.",
             f"{admitted} of the {counted} sizings searched meet the offset condition (threshold term at most "
             f"{OFFSET_LIMIT_MV:g} mV). The energy rows take those whose shaded delay at {DELAY_CM} V is within "
             f"the {EVALUATION_S * 1e12:.0f} ps evaluation.", "",
             "| row | limit | least shaded bound | candidate | sizing | delay (ps) | energy (fJ) "
             "| P's reset residue (mV) | judgment |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        if row.best is None:
            lines.append(f"| {row.title} | {row.limit:g} {row.unit} | none | | | | | | {row.verdict} |")
            continue
        best = row.best
        lines.append(f"| {row.title} | {row.limit:g} {row.unit} | {row.value:.1f} {row.unit} | {best.candidate} "
                     f"| {size_text(best.sizes)} | {best.delay_s * 1e12:.1f} | {best.energy_j * 1e15:.1f} "
                     f"| {best.residue_v * 1e3:.1f} | {row.verdict} |")
    return "\n".join(lines)


def parts_text(sizing, data, shade):
    joint = model(sizing.candidate, data, sizing.sizes, {node: 0.0 for node in netlists.nodes(sizing.candidate)})
    return ", ".join(f"{part} {value * 1e15:.1f}" for part, value in
                     sorted(joint.energy_j.items(), key=lambda item: -item[1])) + \
        f" fJ before shading, {joint.total_j * 1e15:.1f} fJ in all, {joint.total_j / shade.energy * 1e15:.1f} fJ shaded"


# SIMULATION
# The study's runner writes its cells with the kit's default diffusion and takes no wiring but
# its sketch's, so the calibration points run here: each finger with the drawn unit's areas,
# each node with its wiring in fF, through the runner's decide bench at its corners.
SIZING_KEYS = ("candidate", "sizes", "wiring_ff")


def load_sizings(path):
    """[(name, candidate, sizes, {node: F})] from [point.NAME] tables of candidate, sizes and wiring_ff.

    A point without wiring_ff has no wiring on any node.
    """
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise JointError(f"can't read the points in {path}: {error}") from None
    points = table.get("point")
    if not isinstance(points, dict) or not points:
        raise JointError(f"{path} holds no [point.NAME] tables")
    found = []
    for name, entry in points.items():
        where = f"{path}: point {name}"
        if not isinstance(entry, dict) or not {"candidate", "sizes"} <= set(entry) <= set(SIZING_KEYS):
            raise JointError(f"{where} must hold candidate and sizes, and may hold wiring_ff")
        if entry["candidate"] not in CANDIDATES:
            raise JointError(f"{where}: the candidate must be one of {', '.join(CANDIDATES)}")
        candidate = entry["candidate"]
        found.append((name, candidate, point_sizes(candidate, entry["sizes"], where),
                      farads(candidate, entry.get("wiring_ff", {}), where)))
    return found


def cell(name, candidate, sizes, wiring):
    wired = ", ".join(f"{node} {value * 1e15:g} fF" for node, value in wiring.items() if value)
    title = f"{name}: {candidate}, drawn diffusion, wiring {wired or 'none'}"
    return netlists.netlist(candidate, sizes, wiring, title=title, drawn_diffusion=True)


def simulate(points, out, jobs):
    """Records in the runner's form, one a point, from the decide bench at the runner's corners."""
    out = Path(out)
    names = [name for name, *_ in points]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise JointError(f"points named more than once: {', '.join(twice)}")
    tasks = []
    for name, candidate, sizes, wiring in points:
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cell.spice").write_text(cell(name, candidate, sizes, wiring))
        tasks += [(name, "decide", corner, None) for corner in run.CORNERS]

    records = {name: {"name": name, "candidate": candidate, "wiring": "given", "scale": 1.0, "nodes": [],
                      "diffusion": "drawn", "sizes": {group: list(size) for group, size in sizes.items()},
                      "wiring_ff": {node: value * 1e15 for node, value in wiring.items() if value},
                      "corners": {}, "offsets_mv": {}, "errors": []}
               for name, candidate, sizes, wiring in points}
    front.pool_run(tasks, records, out, jobs, out / "records.jsonl")
    return [records[name] for name in names]


def rounded(value):
    return None if value is None else round(value, 3)


def calibration(records, generator):
    """The calibration file's table from the records of simulate().

    Each point keeps the ss_1v08_m40 delay, the ff_1v32_125 energy and its wrong decisions and
    memory pairs at the judged corners.
    """
    points = []
    for record in records:
        if record.get("errors"):
            raise JointError(f"{record['name']} has failed runs: {record['errors'][0]}")
        if record["candidate"] not in CANDIDATES:
            raise JointError(f"{record['name']} is a {record['candidate']}, which the joint bound does not hold")
        if record.get("diffusion") != "drawn":
            raise JointError(f"{record['name']} was run without the drawn diffusion; run it with joint simulate")
        missing = [corner for corner in run.CORNERS if corner not in record["corners"]]
        if missing:
            raise JointError(f"{record['name']} has no run at {', '.join(missing)}")
        corners = record["corners"]
        slow, fast = corners[DELAY_CORNER], corners[ENERGY_CORNER]
        points.append({"name": record["name"], "candidate": record["candidate"], "sizes": record["sizes"],
                       "wiring_ff": record["wiring_ff"], "delay_ps": rounded(slow["delay_ps"]),
                       "energy_fj": rounded(fast["energy_fj"]),
                       "wrong": {corner: corners[corner]["wrong"] for corner in JUDGED},
                       "memory_wrong": {corner: sum(corners[corner]["memory_wrong_cm"].values()) for corner in JUDGED},
                       "energy_1v0_fj": rounded(fast["energy_cm_fj"].get("1000")),
                       "delay_ff_1v0_ps": rounded(fast["delay_cm_ps"].get("1000"))})
    return {"generator": generator, "points": points}


def calibration_text(table):
    """The table as JSON with one point a line, the generator first."""
    points = ",\n".join("  " + json.dumps(point, allow_nan=False) for point in table["points"])
    return f'{{\n "generator": {json.dumps(table["generator"])},\n "points": [\n{points}\n ]\n}}\n'


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="joint", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("reach", help="least shaded bounds over the grid of sizings")
    sweep.add_argument("--data", required=True)
    sweep.add_argument("--calibration", nargs="+", default=[str(CALIBRATION)])
    held = commands.add_parser("check", help="the model against simulated points, and its over-reads")
    held.add_argument("--data", required=True)
    held.add_argument("--points", nargs="+", required=True)
    fitted = commands.add_parser("fit", help="the regeneration factors of least largest error on the points held")
    fitted.add_argument("--data", required=True)
    fitted.add_argument("--points", nargs="+", default=[str(CALIBRATION)])
    runs = commands.add_parser("simulate", help="the decide bench on points with drawn diffusion and wiring in fF")
    runs.add_argument("--points", nargs="+", required=True)
    runs.add_argument("--out", default="build/joint/runs")
    runs.add_argument("--jobs", type=int, default=2)
    table = commands.add_parser("calibration", help="write the calibration file from the records of simulate")
    table.add_argument("--records", nargs="+", required=True)
    table.add_argument("--runs", nargs="+", required=True, help="the commands that wrote the records")
    table.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "simulate":
            if not 1 <= args.jobs <= spice.workers():
                raise JointError(f"jobs must be 1 to {spice.workers()}, not {args.jobs}")
            records = simulate([point for path in args.points for point in load_sizings(path)], args.out, args.jobs)
            run.write_records(records, Path(args.out) / "records.jsonl")
            print(run.report(records))
            failed = [record["name"] for record in records if record["errors"]]
            if failed:
                raise JointError(f"runs failed on {', '.join(failed)}")
            return 0
        if args.command == "calibration":
            records = [record for path in args.records for record in run.load_records(path)]
            given = argv if argv is not None else sys.argv[1:]
            command = "python3 -m designs.strongarm.study.joint " + shlex.join(given)
            generator = f"{command} ({datetime.date.today().isoformat()}), from the records of: " + "; ".join(args.runs)
            Path(args.out).write_text(calibration_text(calibration(records, generator)))
            return 0

        data = devices.load(args.data)
        if args.command == "check":
            comparisons = compare([point for path in args.points for point in load_points(path)], data)
            print(check_table(comparisons, shading(comparisons)))
            return 0
        if args.command == "fit":
            print(fit_table(fit([point for path in args.points for point in load_points(path)], data)))
            return 0

        shade = shading(compare([point for path in args.calibration for point in load_points(path)], data))
        found, counted, corners = [], 0, Corners(data)
        for candidate, sizes in sizings():
            # A candidate with no point held has no over-read of its own, and another's does not bound it.
            if candidate not in shade.candidates:
                continue
            counted += 1
            sizing = evaluate(candidate, sizes, corners, shade)
            if sizing is not None:
                found.append(sizing)
        rows = reach(found)
        print(reach_table(rows, shade, counted, len(found)))
        frugal = rows[1].best
        if frugal is not None:
            print(f"\nenergy at the least-energy sizing: {parts_text(frugal, data, shade)}")
    except (JointError, run.StudyError, devices.DeviceDataError, netlists.NetlistError) as error:
        print(f"joint: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
