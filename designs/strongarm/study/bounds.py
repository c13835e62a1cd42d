"""Hand bounds and sized phase models of the StrongARM topology candidates."""

import argparse
import math
import sys
from dataclasses import dataclass, field

from designs.strongarm.sizing import phases, strongarm
from designs.strongarm.study import netlists
from yamp.sizing import devices

DELAY_CORNER = "ss_1v08_m40"
ENERGY_CORNER = "ff_1v32_125"
DELAY_LIMIT_S = 350e-12
ENERGY_LIMIT_J = 150e-15
EVALUATION_S = 1e-9
# The phase model of the reach study's part 1 read the delay 3% to 12% short and the energy
# 10% to 21% high against simulation (Against a simulation), so a figure misses a row only
# when it is past the limit by more.
KNOWN_ERROR = {"delay": 0.12, "energy": 0.21}
INPUT_V = 1e-3
DELAY_CM = 0.6
ENERGY_CM = 1.0
LOW_CM = 0.45
HIGH_CM = 1.0
LENGTH = strongarm.LENGTH
LADDER = devices.LADDER
LADDER_VGS, LADDER_VDS = devices.LADDER_BIAS  # (V, fraction of VDD) of every ladder figure
LEAST_WIDTH = strongarm.FINGERS * 0.15  # um, one unit of two fingers at the kit's least finger
# In reset the input devices lift their source node to about a threshold under the common
# mode, less their body effect. In the reach study's part 1 (Against a simulation) the decide
# bench's energy rose 149 fJ per volt of common mode where the model's full follow gives
# 189 fJ/V, so a floor takes three quarters.
TAIL_FOLLOW = 0.75
BOLTZMANN_V = 8.617333262e-5  # k/q, V/K
FIGURES = ("id_per_um", "gm_id", "gds_per_um", "cgg_per_um", "cdd_per_um", "vth")
CAPACITOR_RANGE_F = (1e-18, 1e-9)
BISECTIONS = 100


class BoundError(ValueError):
    """A bound or model can't be taken from what it was given."""


# DEVICE DATA
def checked(table, where):
    if not isinstance(table, dict):
        raise BoundError(f"{where} is not a table")
    for key in FIGURES:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BoundError(f"{where}.{key} must be a positive number, not {value!r}")
    return table


def corner_of(data, name):
    try:
        corner = data["corners"][name]
        vdd, temp = corner["vdd"], corner["temp"]
    except (KeyError, TypeError):
        raise BoundError(f"the device data has no {name} corner with vdd and temp") from None
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (vdd, temp)) or vdd <= 0:
        raise BoundError(f"{name} has vdd {vdd!r} and temp {temp!r}")
    return corner


def ladder(corner, flavour, length):
    """Per-um figures of one flavour at a ladder length, at |VGS| = 0.6 V and |VDS| = VDD/2."""
    try:
        table = devices.at_length(corner, flavour, length)
    except devices.DeviceDataError as error:
        raise BoundError(str(error)) from None
    return checked(table, f"ladder.{flavour}.{devices.length_key(length)}")


def op(corner, role):
    try:
        table = corner["ops"][role]
    except (KeyError, TypeError):
        raise BoundError(f"the device data has no {role} operating point") from None
    return checked(table, f"ops.{role}")


def thresholds(corner):
    """Vthn and |Vthp| of the latch devices at VDD/2."""
    return op(corner, "latch_n")["vth"], op(corner, "latch_p")["vth"]


def least_width(data, flavour, length):
    """um of each input device whose area term alone holds the offset target at every corner."""
    sigma = strongarm.OFFSET_TARGET_MV * 1e-3
    try:
        worst = max(corner["avt"][flavour] for corner in data["corners"].values())
    except (KeyError, TypeError, ValueError, AttributeError):
        raise BoundError(f"the device data has no {flavour} avt at every corner") from None
    return 2 * worst ** 2 / (sigma ** 2 * length)


# CANDIDATES
# A path is "n" (the NMOS pair on the latch or first stage), "p" (a PMOS pair acting through
# X, Y and the assists) or "p_only" (a PMOS pair on a mirrored StrongARM latch).
@dataclass(frozen=True)
class Topology:
    paths: tuple
    stage: str  # "strongarm": latch on the pair; "double_tail": first stage, then a latch on its own tail
    clkb_gates: tuple  # ops roles of the devices that clkb drives; empty when the block has no clkb
    dynamic: bool = False
    review: str = ""  # design review finding that keeps it out


TOPOLOGIES = {
    "sa": Topology(("n",), "strongarm", ()),
    "sa_long": Topology(("n",), "strongarm", ()),
    "sa_comp": Topology(("n", "p"), "strongarm", ("reset_p", "tail", "tail")),
    "dt": Topology(("n",), "double_tail", ("reset_p",)),
    "dt_comp": Topology(("n", "p"), "double_tail", ("reset_p", "reset_p", "tail", "tail")),
    "dt_db": Topology(("n",), "double_tail", ("reset_p", "tail"), dynamic=True),
    "pmos_sa": Topology(("p_only",), "strongarm", (), review="R13"),
    "sa_dbtail": Topology(("n",), "strongarm", ("tail",), dynamic=True, review="R15"),
}


def topology_of(name):
    if name not in TOPOLOGIES:
        raise BoundError(f"no candidate {name!r}; the candidates are {', '.join(TOPOLOGIES)}")
    return TOPOLOGIES[name]


# DELAY FLOOR
def current(device, vgs, vds, vdd):
    """A per-um current no device of these figures exceeds at |VGS| = vgs and |VDS| = vds.

    log Id is concave in VGS (gm/Id falls as VGS rises), and the drain acts as a threshold
    shift of gds/gm per volt, so the tangent plane at the ladder's point lies above it.
    """
    drain = device["gds_per_um"] / device["id_per_um"]
    shift = device["gm_id"] * (vgs - devices.drive(LADDER_VGS, vdd)) + drain * (vds - devices.drive(LADDER_VDS, vdd))
    return device["id_per_um"] * math.exp(shift)


def regeneration(corner, swings):
    """Least time for a latch to grow the input's imprint to VDD/2.

    Each integrating stage multiplies 1 mV by at most (q/kT) times its swing, since gm/Id
    can't exceed q/kT. The time constant is the least (Cdd + Cgg)/gm per um of the latch
    devices at VDD/2.
    """
    slope = 1 / (BOLTZMANN_V * (corner["temp"] + strongarm.KELVIN))
    start = INPUT_V * math.prod(slope * swing for swing in swings)
    tau = min((device["cdd_per_um"] + device["cgg_per_um"]) / (device["gm_id"] * device["id_per_um"])
              for device in (op(corner, "latch_n"), op(corner, "latch_p")))
    return tau * max(math.log(corner["vdd"] / 2 / start), 0.0)


def integration(node_f, current_a, swing, slope, capacitor_f=None):
    """Seconds for two nodes of node_f each to fall by swing at current_a each.

    With a capacitor their charge lifts its plate, which takes VGS from the pair, so the
    current falls as exp(-slope * charge / capacitor_f).
    """
    if capacitor_f is None:
        return node_f * swing / current_a
    rate = slope * 2 * node_f / capacitor_f
    if rate * swing > 700:
        return math.inf
    return node_f / current_a * math.expm1(rate * swing) / rate


@dataclass(frozen=True)
class Path:
    name: str
    phases: dict  # phase: s
    total_s: float
    binding: str


def chain(name, phases_s, total_s=None):
    total = sum(phases_s.values()) if total_s is None else total_s
    binding = max(sorted(phases_s), key=phases_s.get)
    return Path(name, phases_s, total, binding)


def paths(name, data, vcm, length_n=LENGTH, length_p=LENGTH, capacitor_f=None, width_um=None, extra_f=0.0):
    """Each input path's floor at the delay corner, common mode vcm and 1 mV."""
    topology = topology_of(name)
    corner = corner_of(data, DELAY_CORNER)
    vdd = corner["vdd"]
    vthn, vthp = thresholds(corner)
    found = {}

    if "n" in topology.paths:
        device = ladder(corner, "lv_nmos", length_n)
        width = least_width(data, "lv_nmos", length_n) if width_um is None else width_um
        node = device["cdd_per_um"] * width + extra_f
        amps = current(device, vcm, vdd, vdd) * width
        if topology.stage == "strongarm":
            fire = integration(node, amps, vthn, device["gm_id"], capacitor_f)
            steps = {"P and Q fall by Vthn": fire, "regeneration": regeneration(corner, (vthn + vthp,))}
            found["NMOS pair"] = chain("NMOS pair", steps)
            if capacitor_f is None:
                # An output can't fall below P, so P must fall by VDD/2 whatever the latch does.
                half = node * vdd / 2 / amps
                if half > found["NMOS pair"].total_s:
                    found["NMOS pair"] = Path("NMOS pair", steps | {"P falls by VDD/2": half}, half, "P falls by VDD/2")
        else:
            fire = integration(node, amps, vdd - vthn, device["gm_id"], capacitor_f)
            steps = {"fp falls under Vthn": fire, "regeneration": regeneration(corner, (vdd - vthn, vthn))}
            found["NMOS pair"] = chain("NMOS pair", steps)

    if "p" in topology.paths:
        device = ladder(corner, "lv_pmos", length_p)
        rise = device["cdd_per_um"] * vthn / current(device, vdd - vcm, vdd, vdd)
        steps = {"X rises by Vthn": rise, "regeneration": regeneration(corner, (vthn, vthn + vthp))}
        found["PMOS pair"] = chain("PMOS pair", steps)

    if "p_only" in topology.paths:
        device = ladder(corner, "lv_pmos", length_p)
        amps = current(device, vdd - vcm, vdd, vdd)
        fire = device["cdd_per_um"] * vthp / amps
        half = device["cdd_per_um"] * vdd / 2 / amps
        steps = {"P and Q rise by |Vthp|": fire, "regeneration": regeneration(corner, (vthn + vthp,))}
        found["PMOS pair"] = chain("PMOS pair", steps)
        if half > found["PMOS pair"].total_s:
            found["PMOS pair"] = Path("PMOS pair", steps | {"P rises by VDD/2": half}, half, "P rises by VDD/2")
    return found


def delay_floor(name, data, vcm, **options):
    """The candidate's least delay at the delay corner: its fastest path, each path bounded alone.

    Every figure is per um, so the bound holds at any width, with no wiring. How each
    figure reads:
    - The current is the tangent plane of log Id at the ladder's point (current()), with
      the source on ground and the drain at VDD, so it reads high and the phase short.
    - The capacitance is the input device's own drain (Cdd at |VDS| = VDD/2); the latch,
      the resets and any wiring only add. Cdd is that of a single 2 um finger, as the
      study's schematics draw every finger. Its junction part is smaller at the higher
      reverse bias of a node still near VDD, and a wider finger carries a little less
      sidewall per um, so this one figure reads long, by a few percent of the phase by
      the kit's junction grading. The current's reading high covers it many times.
    - The latch (or an assist) turns on once its source or gate has moved by a full
      threshold; it can start earlier in weak inversion, where its gm is far under the
      figure the regeneration takes.
    - The regeneration's imprint uses gm/Id = q/kT, the weak-inversion limit, in every
      stage, so it reads large and the regeneration short; a path with two integrating
      stages reaches VDD/2 that way and gets no regeneration time at all.
    - The regeneration's time constant is the least (Cdd + Cgg)/gm per um of the latch
      devices at |VGS| = |VDS| = VDD/2, a width-weighted mean of which can't be smaller.
      A StrongARM's latch NMOS starts with its source on P, under VDD/2 of VGS.
    - The clkb inverter, the tail's turn-on, a double tail's second-stage rise and its
      output inverters take no time, since their devices' widths are free.
    - Paths are bounded one at a time. A second path can only help once its own first
      phase is over, and a PMOS path's two stages leave it no regeneration floor, so the
      lesser of the two totals holds for both paths together.
    """
    found = paths(name, data, vcm, **options)
    best = min(sorted(found), key=lambda key: found[key].total_s)
    return found[best]


def weakest_cm(data, length_n=LENGTH, length_p=LENGTH):
    """(VDD + Vthn - |Vthp|)/2 at the delay corner, where both pairs sit barely over threshold."""
    corner = corner_of(data, DELAY_CORNER)
    vthn = ladder(corner, "lv_nmos", length_n)["vth"]
    vthp = ladder(corner, "lv_pmos", length_p)["vth"]
    return (corner["vdd"] + vthn - vthp) / 2


# ENERGY FLOOR
def capacitor_charge(node_f, load_f, tail_f, tail_v, vdd, capacitor_f):
    """Charge the integrating nodes give a dynamic-bias capacitor, which VDD restores in reset.

    The source node comes out of reset at tail_v, the pair stops once the plate reaches it,
    and the nodes can give no more than brings them down to the plate.
    """
    balance = ((2 * node_f + load_f) * vdd + tail_f * tail_v) / (2 * node_f + load_f + tail_f + capacitor_f)
    final = min(tail_v, balance)
    return max((capacitor_f + tail_f) * final - tail_f * tail_v, 0.0)


@dataclass(frozen=True)
class Energy:
    parts_j: dict
    carrier: str  # the pair that holds the offset

    @property
    def total_j(self):
        return sum(self.parts_j.values())

    @property
    def binding(self):
        return max(sorted(self.parts_j), key=self.parts_j.get)


def energy_floor(name, data, length_n=LENGTH, length_p=LENGTH, capacitor_f=None, width_um=None, extra_f=0.0):
    """The candidate's least energy at the energy corner and 1.0 V, with no wiring.

    The input pair is as narrow as the offset's area term allows at its length (the kit's
    per-instance L and W draws only add). How each part reads:
    - P and Q (fp and fn) both fall to ground and are restored, 2 Cdd W VDD^2. At this
      corner the pair empties its own drain in well under the evaluation. Cdd at VDD/2
      is under the mean of a junction over the whole swing, so it reads low; a finger
      wider than 2 um carries under 1% less per um.
    - The pair's source node rises in reset by TAIL_FOLLOW of Vcm - Vth and carries the
      pair's sources and half its gate charge. At the end of evaluation the pair sits in
      triode with its whole channel charge, more than half of Cgg, so this reads low.
    - A PMOS pair through assists: X and Y count nothing, since no row needs them to rise
      at 1.0 V; its source node's rise in reset counts as the NMOS pair's does.
    - A PMOS-input StrongARM counts only one side rising by VDD/2, all a decision needs.
    - One 5 fF load falls and is restored. The clkb inverter with its load gates and a
      double tail's output inverters count as one unit of the least finger each. The
      other load's dip, the latch, the resets, the tails and the clock's gates count
      nothing.
    - A dynamic-bias capacitor takes what the integrating nodes (and a StrongARM's falling
      load) can give before the plate stops the pair (capacitor_charge()).
    - With two pairs the offset is carried by one of them alone: the variance of two pairs
      in parallel, (gN^2 sN^2 + gP^2 sP^2)/(gN + gP)^2, is convex in their widths, so at
      any energy it is least with one pair. The floor takes the cheaper pair, and at
      1.0 V a PMOS pair costs almost nothing, so this floor ranks two-path candidates
      only loosely.
    """
    topology = topology_of(name)
    corner = corner_of(data, ENERGY_CORNER)
    vdd = corner["vdd"]
    n_device, p_device = ladder(corner, "lv_nmos", length_n), None
    if topology.paths != ("n",):
        p_device = ladder(corner, "lv_pmos", length_p)
    latch_n, latch_p, tail, reset = (op(corner, role) for role in ("latch_n", "latch_p", "tail", "reset_p"))

    def lifted(device, width, rise):
        return (device["cdd_per_um"] + device["cgg_per_um"] / 2) * 2 * width * TAIL_FOLLOW * max(rise, 0.0) * vdd

    def pair_parts(carrier):
        parts = {}
        if "n" in topology.paths:
            width = least_width(data, "lv_nmos", length_n) if carrier == "NMOS pair" else LEAST_WIDTH
            if width_um is not None and carrier == "NMOS pair":
                width = width_um
            node = n_device["cdd_per_um"] * width + extra_f
            drains = "P and Q" if topology.stage == "strongarm" else "fp and fn"
            rise = ENERGY_CM - n_device["vth"]
            parts["tail node"] = lifted(n_device, width, rise)
            if capacitor_f is None:
                parts[drains] = 2 * node * vdd * vdd
            else:
                load = phases.LOAD_F if topology.stage == "strongarm" else 0.0
                tail_f = (n_device["cdd_per_um"] + n_device["cgg_per_um"] / 2) * 2 * width
                parts[f"{drains} into the capacitor"] = vdd * capacitor_charge(
                    node, load, tail_f, TAIL_FOLLOW * max(rise, 0.0), vdd, capacitor_f)
        if "p" in topology.paths or "p_only" in topology.paths:
            width = least_width(data, "lv_pmos", length_p) if carrier == "PMOS pair" else LEAST_WIDTH
            parts["PMOS tail node"] = lifted(p_device, width, vdd - ENERGY_CM - p_device["vth"])
            if "p_only" in topology.paths:
                parts["P and Q"] = p_device["cdd_per_um"] * width * vdd / 2 * vdd
        return parts

    fixed = {}
    if not (topology.dynamic and topology.stage == "strongarm"):
        fixed["loads"] = phases.LOAD_F * vdd * vdd
    if topology.stage == "double_tail":
        fixed["output inverters"] = ((latch_n["cdd_per_um"] + latch_p["cdd_per_um"])
                                     + (latch_n["cgg_per_um"] + latch_p["cgg_per_um"])) * LEAST_WIDTH * vdd * vdd
    if topology.clkb_gates:
        gates = sum(op(corner, role)["cgg_per_um"] for role in topology.clkb_gates)
        node = tail["cdd_per_um"] + reset["cdd_per_um"] + gates
        fixed["clkb inverter"] = (node + tail["cgg_per_um"] + reset["cgg_per_um"]) * LEAST_WIDTH * vdd * vdd

    carriers = [carrier for path, carrier in (("n", "NMOS pair"), ("p", "PMOS pair"), ("p_only", "PMOS pair"))
                if path in topology.paths]
    options = [Energy(pair_parts(carrier) | fixed, carrier) for carrier in carriers]
    return min(options, key=lambda energy: (energy.total_j, energy.carrier))


# DYNAMIC BIAS
def capacitor_window(name, data, length=LENGTH, width_um=None, extra_f=0.0):
    """(least capacitor that meets the delay row at 0.6 V, largest that meets the energy row), in F.

    The delay floor falls and the energy floor rises with the capacitor, so a value meets
    both rows exactly when the first is no larger than the second. A bound is inf or 0
    where no value in CAPACITOR_RANGE_F meets its row.
    """
    if not topology_of(name).dynamic:
        raise BoundError(f"{name} has no dynamic-bias capacitor")
    options = {"length_n": length, "width_um": width_um, "extra_f": extra_f}

    def delay(capacitor):
        return delay_floor(name, data, DELAY_CM, capacitor_f=capacitor, **options).total_s

    def energy(capacitor):
        return energy_floor(name, data, capacitor_f=capacitor, **options).total_j

    def boundary(meets, rising):
        low, high = (math.log(value) for value in CAPACITOR_RANGE_F)
        if not meets(math.exp(high if rising else low)):
            return math.inf if rising else 0.0
        if meets(math.exp(low if rising else high)):
            return math.exp(low if rising else high)
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            if meets(math.exp(middle)) == rising:
                high = middle
            else:
                low = middle
        return math.exp(high if rising else low)

    least = boundary(lambda capacitor: delay(capacitor) <= DELAY_LIMIT_S, True)
    largest = boundary(lambda capacitor: energy(capacitor) <= ENERGY_LIMIT_J, False)
    return least, largest


# SUMMARY
@dataclass(frozen=True)
class Summary:
    name: str
    length_n: float
    width_um: float  # the offset carrier's least width
    delays: dict  # common mode: Path
    weakest: float
    energy: Energy
    capacitor_f: float | None
    window: tuple | None
    misses: tuple
    decision: str


def judge(delays, energy, review):
    misses = []
    if delays[DELAY_CM].total_s > DELAY_LIMIT_S * (1 + KNOWN_ERROR["delay"]):
        misses.append("delay")
    if energy.total_j > ENERGY_LIMIT_J * (1 + KNOWN_ERROR["energy"]):
        misses.append("energy")
    dead = [cm for cm, path in delays.items() if path.total_s > EVALUATION_S * (1 + KNOWN_ERROR["delay"])]
    if dead:
        misses.append("decisions at " + ", ".join(f"{cm:.2f} V" for cm in sorted(dead)))
    if review:
        return tuple(misses), f"out (design review {review})"
    # A candidate is dropped when it misses the delay row and one other, each past the known error.
    if "delay" in misses and len(misses) >= 2:
        return tuple(misses), "out: misses " + " and ".join(misses)
    return tuple(misses), "simulate"


def summarise(name, data, length_n=LENGTH, length_p=LENGTH):
    topology = topology_of(name)
    capacitor, window = None, None
    if topology.dynamic:
        window = capacitor_window(name, data, length_n)
        capacitor = window[0] if math.isfinite(window[0]) else CAPACITOR_RANGE_F[1]
    weakest = weakest_cm(data, length_n, length_p)
    options = {"length_n": length_n, "length_p": length_p, "capacitor_f": capacitor}
    delays = {cm: delay_floor(name, data, cm, **options) for cm in sorted({LOW_CM, weakest, DELAY_CM, HIGH_CM})}
    energy = energy_floor(name, data, **options)
    flavour = "lv_nmos" if energy.carrier == "NMOS pair" else "lv_pmos"
    width = least_width(data, flavour, length_n if flavour == "lv_nmos" else length_p)
    misses, decision = judge(delays, energy, topology.review)
    return Summary(name, length_n, width, delays, weakest, energy, capacitor, window, misses, decision)


def long_length(data, name="sa_long"):
    """The ladder length of least energy floor whose 0.6 V delay floor meets the row; 0.13 um if none does."""
    fits = [length for length in LADDER if delay_floor(name, data, DELAY_CM, length_n=length).total_s <= DELAY_LIMIT_S]
    if not fits:
        return LENGTH
    return min(fits, key=lambda length: (energy_floor(name, data, length_n=length).total_j, length))


# SIZED MODELS
# The operating point each group's figures come from; the input pairs take the ladder.
SOURCES = {
    "tail": "tail", "clkb_n": "tail", "preset": "tail",
    "latch_n": "latch_n", "assist": "latch_n", "release": "latch_n", "out_n": "latch_n",
    "latch_p": "latch_p", "out_p": "latch_p",
    "reset_pq": "reset_p", "reset_out": "reset_p", "reset_f": "reset_p", "tail2": "reset_p", "ptail": "reset_p",
    "clkb_p": "reset_p",
}
PAIRS = {"input": "lv_nmos", "pinput": "lv_pmos"}
MODELS = ("sa", "sa_comp", "dt", "dt_comp")
SWITCH_VDS = devices.OPS["tail"][2][0]  # V across a switch at its operating point


@dataclass(frozen=True)
class Model:
    phases_s: dict  # phase: s, in the order they follow each other
    energy_j: dict  # part: J
    nodes_f: dict  # node: F at the energy corner, devices and wiring
    marks_s: dict = field(default_factory=dict)  # event: s from the clock, inside the phases and not added to them

    @property
    def delay_s(self):
        return sum(self.phases_s.values())

    @property
    def total_j(self):
        return sum(self.energy_j.values())


class Sized:
    """One candidate's groups at one corner, with its nodes' capacitances."""

    def __init__(self, name, corner, sizes, wiring):
        try:
            sizes = netlists.check_sizes(name, sizes)
        except netlists.NetlistError as error:
            raise BoundError(str(error)) from None
        switched = netlists.nodes(name)
        if not isinstance(wiring, dict) or sorted(wiring) != switched:
            raise BoundError(f"{name} takes wiring for exactly the nodes {', '.join(switched)}")
        for node, value in wiring.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise BoundError(f"wiring on {node} must be a capacitance of 0 or more, not {value!r}")
        self.corner, self.vdd, self.wire = corner, corner["vdd"], wiring
        self.width, self.figures = {}, {}
        self.flavour = {device.group: device.flavour for device in netlists.devices(name)}
        for group, (finger, units, length) in sizes.items():
            if group in PAIRS:
                self.figures[group] = ladder(corner, PAIRS[group], length)
            elif abs(length - LENGTH) < 1e-9:
                self.figures[group] = op(corner, SOURCES[group])
            else:
                raise BoundError(f"{group} must be at L = {LENGTH} um, the length of its operating point, not {length}")
            self.width[group] = strongarm.width(finger, units)  # um
        self.nodes = nodes_of(name, self)

    def node(self, name):
        return self.nodes[name]

    def cdd(self, group):
        return self.figures[group]["cdd_per_um"] * self.width[group]

    def cgg(self, group):
        return self.figures[group]["cgg_per_um"] * self.width[group]

    def amps(self, group):
        return self.figures[group]["id_per_um"] * self.width[group]

    def gm(self, group):
        return self.figures[group]["gm_id"] * self.amps(group)

    def resistance(self, group):
        """On-resistance of a group with its gate fully driven, from the switch operating points."""
        switch = op(self.corner, "tail" if self.flavour[group] == "lv_nmos" else "reset_p")
        return SWITCH_VDS / (switch["id_per_um"] * self.width[group])

    def mean(self, *nodes):
        return sum(self.wire[node] for node in nodes) / len(nodes)


def source_node(sized, pair):
    """A pair's common source: both sources, and half their gate charge, which moves with it."""
    return sized.cdd(pair) * 2 + sized.cgg(pair)


def nodes_of(name, sized):
    """{node: F}; P stands for P and Q, fp for fp and fn, X for X and Y, out for both outputs."""
    nodes = {"tail": source_node(sized, "input") + sized.cdd("tail") + sized.wire["tail"]}
    if name.startswith("sa"):
        nodes |= {
            "P": sized.cdd("input") + sized.cdd("latch_n") + sized.cdd("reset_pq") + sized.mean("P", "Q"),
            "out": (sized.cdd("latch_n") + sized.cdd("latch_p") + sized.cdd("reset_out") + sized.cgg("latch_n")
                    + sized.cgg("latch_p") + phases.LOAD_F + sized.mean("outp", "outn")),
            "clk": sized.cgg("tail") + 2 * sized.cgg("reset_pq") + 2 * sized.cgg("reset_out") + sized.wire["clk"],
        }
        integrating, clkb_gates = "P", ()
    else:
        nodes |= {
            "fp": sized.cdd("input") + sized.cdd("reset_f") + sized.cgg("release") + sized.mean("fp", "fn"),
            "t2": sized.cdd("tail2") + 2 * sized.cdd("latch_p") + sized.wire["t2"],
            "op": (sized.cdd("latch_n") + sized.cdd("latch_p") + sized.cdd("release") + sized.cgg("latch_n")
                   + sized.cgg("latch_p") + sized.cgg("out_n") + sized.cgg("out_p") + sized.mean("op", "on")),
            "out": sized.cdd("out_n") + sized.cdd("out_p") + phases.LOAD_F + sized.mean("outp", "outn"),
            "clk": sized.cgg("tail") + 2 * sized.cgg("reset_f") + sized.wire["clk"],
        }
        integrating, clkb_gates = "fp", ("tail2",)
    if "pinput" in sized.figures:
        nodes[integrating] += sized.cdd("assist")
        nodes["X"] = sized.cdd("pinput") + sized.cdd("preset") + sized.cgg("assist") + sized.mean("X", "Y")
        nodes["tp"] = source_node(sized, "pinput") + sized.cdd("ptail") + sized.wire["tp"]
        clkb_gates += ("ptail", "preset", "preset")
    if "clkb_n" in sized.figures:
        nodes["clk"] += sized.cgg("clkb_n") + sized.cgg("clkb_p")
        nodes["clkb"] = (sized.cdd("clkb_n") + sized.cdd("clkb_p") + sum(sized.cgg(group) for group in clkb_gates)
                         + sized.wire["clkb"])
    return nodes


def pair_current(sized, pair, tail, overdrive):
    """(each input device's current, drop across its tail) where the pair meets a resistive tail.

    overdrive is the pair's |VGS| with its tail node on the rail.
    """
    figures, width = sized.figures[pair], sized.width[pair]
    conductance = 1 / sized.resistance(tail)
    reference = devices.drive(LADDER_VGS, sized.vdd)
    return phases.meet_tail(figures["id_per_um"] * width, figures["gm_id"], overdrive, reference, conductance,
                            max(overdrive, 0.0), BISECTIONS)


def discharge(charge, sources):
    """Time at which sources of (start s, current A) have together moved charge."""
    moved, now, flowing = 0.0, 0.0, 0.0
    for start, amps in sorted(sources) + [(math.inf, 0.0)]:
        if flowing > 0 and moved + flowing * (start - now) >= charge:
            return now + (charge - moved) / flowing
        if math.isfinite(start):
            moved += flowing * (start - now)
        now, flowing = start, flowing + amps
    raise BoundError("no current moves the charge")


def first_stage(sized, node_f, swing, cm):
    """The pair's integration on its drains, joined by the assists once X has risen by Vthn.

    Returns the end time, the tail phase, the NMOS device current, the assists' current if
    they joined, the differential over the common current per volt of input, and the time at
    which X has risen by Vthn (inf without a PMOS pair).
    """
    vdd, corner = sized.vdd, sized.corner
    vthn = op(corner, "latch_n")["vth"]
    n_amps, drop = pair_current(sized, "input", "tail", cm)
    input_n = sized.figures["input"]
    ramp = phases.RAMP_S * (op(corner, "tail")["vth"] / vdd - 0.5)
    reset_v = max(cm - input_n["vth"], drop)
    tail_s = max(ramp, 0.0) + sized.node("tail") * (reset_v - drop) / (2 * n_amps)
    sources, assist_s = [(tail_s, n_amps)], math.inf
    if "pinput" in sized.figures:
        clkb_s = math.log(2) * sized.resistance("clkb_n") * sized.node("clkb")
        p_amps, _ = pair_current(sized, "pinput", "ptail", vdd - cm)
        assist_s = clkb_s + sized.node("X") * vthn / p_amps
        sources.append((assist_s, sized.amps("assist")))
    end = discharge(node_f * swing, sources)

    ratio, assist = input_n["gm_id"], 0.0
    if len(sources) > 1 and end > sources[1][0]:
        # The assists pass on the PMOS pair's imprint on X, amplified by their own gm/Id.
        assist = sources[1][1]
        passed = sized.figures["assist"]["gm_id"] * sized.figures["pinput"]["gm_id"] * vthn
        ratio = (input_n["gm_id"] * n_amps + passed * assist) / (n_amps + assist)
    return end, tail_s, n_amps, assist, ratio, assist_s


def model(name, data, sizes, wiring, cm=DELAY_CM, energy_cm=ENERGY_CM, vin=INPUT_V):
    """Sized phases at the delay corner and energy parts at the energy corner.

    name is one of netlists' candidates (sa_long is sa with a longer input pair), sizes is
    {group: (finger_w, units, L)} and wiring {node: F} on every switched node.
    """
    name = "sa" if name == "sa_long" else name
    if name not in MODELS:
        raise BoundError(f"no sized model of {name!r}; there are {', '.join(MODELS)}")
    if name == "sa":
        return strongarm_model(data, sizes, wiring, cm, energy_cm, vin)
    slow = Sized(name, corner_of(data, DELAY_CORNER), sizes, wiring)
    fast = Sized(name, corner_of(data, ENERGY_CORNER), sizes, wiring)
    steps, marks = strongarm_phases(slow, cm, vin) if name == "sa_comp" else double_tail_phases(slow, cm, vin)
    return Model(steps, energy_parts(fast, energy_cm), fast.nodes, marks)


def follow(vdd, vthn, vthp):
    """Volts by which P falls while the outputs fall by |Vthp|.

    The latch NMOS carries the pair's current only with Vthn between its gate, on the other
    output, and its source on P, so P follows the outputs down, to ground at most. In the
    study's probe of sa_l26_n15 at ss_1v08_m40 and 0.6 V, P was at about 10 mV when the lower
    output had fallen by |Vthp|.
    """
    return max(min(vthp, vdd - vthn), 0.0)


def strongarm_phases(sized, cm, vin):
    vdd = sized.vdd
    vthn, vthp = thresholds(sized.corner)
    end, tail_s, n_amps, assist, ratio, assist_s = first_stage(sized, sized.node("P"), vthn, cm)
    tau = sized.node("out") / (sized.gm("latch_n") + sized.gm("latch_p"))
    start = vin * ratio * (vthn + vthp)
    charge = sized.node("out") * vthp + sized.node("P") * follow(vdd, vthn, vthp)
    steps = {"tail": tail_s, "P and Q fall by Vthn": end - tail_s,
             "outputs fall by |Vthp|": charge / (n_amps + assist),
             "regeneration": tau * max(math.log(vdd / 2 / start), 0.0)}
    return steps, {"Y rises by Vthn": assist_s}


def double_tail_phases(sized, cm, vin):
    vdd = sized.vdd
    vthn, _ = thresholds(sized.corner)
    end, tail_s, n_amps, assist, ratio, assist_s = first_stage(sized, sized.node("fp"), vdd - vthn, cm)

    # The second stage waits for clkb and t2, and for the release devices to let go.
    clkb_s = math.log(2) * sized.resistance("clkb_n") * sized.node("clkb")
    ready = max(end, clkb_s + math.log(2) * sized.resistance("tail2") * sized.node("t2"))
    stack = sized.resistance("tail2") + sized.resistance("latch_p")
    rise_s = stack * sized.node("op") * math.log(vdd / (vdd - vthn))

    # fn crosses Vthn later than fp by the first stage's imprint over its slew, and op has
    # risen that much further by the time on starts.
    slew = (n_amps + assist) / sized.node("fp")
    start = vin * ratio * (vdd - vthn) / slew * vthn / rise_s
    tau = sized.node("op") / (sized.gm("latch_n") + sized.gm("latch_p"))
    steps = {"tail": tail_s, "fp falls under Vthn": end - tail_s, "second stage ready": ready - end,
             "op rises by Vthn": rise_s, "regeneration": tau * max(math.log(vdd / 2 / start), 0.0),
             "output inverter": math.log(2) * sized.resistance("out_n") * sized.node("out")}
    return steps, ({"Y rises by Vthn": assist_s} if math.isfinite(assist_s) else {})


def energy_parts(sized, cm):
    """P and Q (fp and fn) fall to ground; a StrongARM's losing output dips by |Vthp|, a double
    tail's losing op rises by Vthn; X and Y rise all the way; tails lift as in part 1."""
    vdd, node = sized.vdd, sized.nodes
    vthn, vthp = thresholds(sized.corner)
    if "P" in node:
        parts = {"P and Q": 2 * node["P"] * vdd * vdd, "outputs": node["out"] * (vdd + vthp) * vdd}
    else:
        parts = {"fp and fn": 2 * node["fp"] * vdd * vdd, "t2": node["t2"] * (vdd - vthp) * vdd,
                 "op and on": node["op"] * (vdd + vthn) * vdd, "outputs": node["out"] * vdd * vdd}
    parts["tail"] = node["tail"] * max(cm - sized.figures["input"]["vth"], 0.0) * vdd
    if "X" in node:
        parts["X and Y"] = 2 * node["X"] * vdd * vdd
        parts["PMOS tail node"] = node["tp"] * max(vdd - cm - sized.figures["pinput"]["vth"], 0.0) * vdd
    parts["clkb"] = node["clkb"] * vdd * vdd
    parts["clock"] = node["clk"] * vdd * vdd
    return parts


def strongarm_model(data, sizes, wiring, cm, energy_cm, vin):
    """Part 1's phase model with the input pair at its own length, and P falling with the outputs.

    Part 1 left P out of the outputs' phase, because with its extracted wiring on P that read
    the delay long. On the study's schematics without wiring the outputs' phase read half the
    simulated one without it.
    """
    Sized("sa", corner_of(data, DELAY_CORNER), sizes, wiring)
    length = sizes["input"][2]
    finger_w, units = strongarm.expand({group: (finger, count) for group, (finger, count, _) in sizes.items()})
    wires = {"p": (wiring["P"] + wiring["Q"]) / 2, "out": (wiring["outp"] + wiring["outn"]) / 2,
             "tail": wiring["tail"], "clk": wiring["clk"]}
    try:
        slow = strongarm.at_input_length(corner_of(data, DELAY_CORNER), length)
        fast = strongarm.at_input_length(corner_of(data, ENERGY_CORNER), length)
        timing = phases.delay(slow, finger_w, units, wires, cm=cm, vin=vin)
        spent = phases.energy(fast, finger_w, units, wires, cm=energy_cm)
        nodes = phases.capacitances(fast, finger_w, units, wires)
        node_p = phases.capacitances(slow, finger_w, units, wires)["p"]
    except (phases.PhaseError, strongarm.SizingError) as error:
        raise BoundError(str(error)) from None
    vthn, vthp = thresholds(slow)
    outputs = timing.output_s + node_p * follow(slow["vdd"], vthn, vthp) / timing.current_a
    steps = {"tail": timing.tail_s, "P and Q fall by Vthn": timing.pq_s, "outputs fall by |Vthp|": outputs,
             "regeneration": timing.regeneration_s}
    return Model(steps, spent.parts_j, nodes)


# REPORT
def ps(seconds):
    if not math.isfinite(seconds) or seconds > 1e-6:
        return "over 1 us"
    return f"{seconds * 1e12:.0f}"


def table(data):
    lengths = {name: LENGTH for name in TOPOLOGIES}
    lengths["sa_long"] = long_length(data)
    rows = [summarise(name, data, lengths[name]) for name in TOPOLOGIES]
    points = (LOW_CM, "weakest", DELAY_CM, HIGH_CM)
    lines = [
        f"Floors at {DELAY_CORNER} (delay, 1 mV, no wiring) and {ENERGY_CORNER} at {ENERGY_CM} V (energy), "
        f"from per-um device figures; the weakest point is (VDD + Vthn - |Vthp|)/2.",
        "",
        "| candidate | input L (um) | pair W (um) | delay at 0.45 V (ps) | at the weakest point (ps) | "
        "at 0.6 V (ps) | at 1.0 V (ps) | binds at 0.6 V | energy (fJ) | binds | misses | decision |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        cells = [ps(row.delays[row.weakest if point == "weakest" else point].total_s) for point in points]
        cells[1] += f" ({row.weakest:.3f} V)"
        binding = row.delays[DELAY_CM]
        name = row.name + (f" (C = {row.capacitor_f * 1e15:.0f} fF)" if row.capacitor_f else "")
        cells = [name, f"{row.length_n:.2f}", f"{row.width_um:.2f} ({row.energy.carrier})", *cells,
                 f"{binding.binding} ({binding.name})", f"{row.energy.total_j * 1e15:.1f}", row.energy.binding,
                 ", ".join(row.misses) or "none", row.decision]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")

    lines += ["", "Dynamic-bias capacitor: least that meets the delay row, largest that meets the energy row.", "",
              "| candidate | least for delay (fF) | largest for energy (fF) | a value meets both |",
              "| --- | --- | --- | --- |"]
    for row in rows:
        if row.window:
            least, largest = row.window
            meets = "yes" if least <= largest else "no"
            lines.append(f"| {row.name} | {farads(least)} | {farads(largest)} | {meets} |")

    lines += ["", "Input pair length on the StrongARM and on the double tail.", "",
              "| L (um) | pair W (um) | sa_long at 0.6 V (ps) | at 0.45 V (ps) | energy (fJ) "
              "| dt at 0.6 V (ps) | at 0.45 V (ps) | energy (fJ) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for length in LADDER:
        cells = [f"{length:.2f}", f"{least_width(data, 'lv_nmos', length):.2f}"]
        for name in ("sa_long", "dt"):
            cells += [ps(delay_floor(name, data, cm, length_n=length).total_s) for cm in (DELAY_CM, LOW_CM)]
            cells.append(f"{energy_floor(name, data, length_n=length).total_j * 1e15:.1f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def farads(value):
    if math.isinf(value):
        return "none"
    if value <= CAPACITOR_RANGE_F[0]:
        return "none"
    if value >= CAPACITOR_RANGE_F[1]:
        return f"{CAPACITOR_RANGE_F[1] * 1e15:.0f} or more (the scan's end)"
    return f"{value * 1e15:.0f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand bounds of the StrongARM topology candidates.")
    parser.add_argument("--data", default="build/sizing/devices.json")
    args = parser.parse_args(argv)
    try:
        data = devices.load(args.data)
        print(table(data))
    except (devices.DeviceDataError, BoundError) as error:
        print(f"bounds: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
