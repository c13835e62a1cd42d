"""Schematic-level netlists of the topology study's candidates, one instance a finger."""

import math
from dataclasses import dataclass

from designs.strongarm.sizing import strongarm
from yamp.kit import DEVICES

CELL = "strongarm"
PORTS = ("clk", "inp", "inn", "outp", "outn", "vdd", "vss")
FINGERS = 2  # every unit is S D S
GRID_UM = 0.01


class NetlistError(ValueError):
    """A candidate, size or wiring that can't be written as a netlist."""


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    flavour: str
    drain: str
    gate: str
    source: str

    @property
    def bulk(self):
        return "vss" if self.flavour == "lv_nmos" else "vdd"


def nmos(name, group, drain, gate, source):
    return Device(name, group, "lv_nmos", drain, gate, source)


def pmos(name, group, drain, gate, source):
    return Device(name, group, "lv_pmos", drain, gate, source)


# STRONGARM
# P and Q are the input pair's drains, reset high on clk.
STRONGARM = (
    nmos("M0", "tail", "tail", "clk", "vss"),
    nmos("M1", "input", "P", "inp", "tail"),
    nmos("M2", "input", "Q", "inn", "tail"),
    nmos("M3", "latch_n", "outn", "outp", "P"),
    nmos("M4", "latch_n", "outp", "outn", "Q"),
    pmos("M5", "latch_p", "outn", "outp", "vdd"),
    pmos("M6", "latch_p", "outp", "outn", "vdd"),
    pmos("M7", "reset_pq", "P", "clk", "vdd"),
    pmos("M8", "reset_pq", "Q", "clk", "vdd"),
    pmos("M9", "reset_out", "outn", "clk", "vdd"),
    pmos("M10", "reset_out", "outp", "clk", "vdd"),
)

# CLOCK INVERTER
CLKB = (
    nmos("MC1", "clkb_n", "clkb", "clk", "vss"),
    pmos("MC2", "clkb_p", "clkb", "clk", "vdd"),
)


def second_path(left, right):
    """A PMOS pair whose drains X and Y are reset low on clkb and steer left and right down.

    With inp above inn, MP2 carries more, Y rises first, and MA1 pulls left down first, as the
    NMOS pair does.
    """
    return (
        pmos("MP0", "ptail", "tp", "clkb", "vdd"),
        pmos("MP1", "pinput", "X", "inp", "tp"),
        pmos("MP2", "pinput", "Y", "inn", "tp"),
        nmos("MP3", "preset", "X", "clkb", "vss"),
        nmos("MP4", "preset", "Y", "clkb", "vss"),
        nmos("MA1", "assist", left, "Y", "vss"),
        nmos("MA2", "assist", right, "X", "vss"),
    )


def clock_sourced_path(left, right):
    """second_path with the PMOS pair's sources on clk instead of a PMOS tail on clkb.

    In reset the pair's sources sit at 0 V under gates at the common mode, so it is off with
    no tail; in evaluation clk itself supplies its current.
    """
    return (
        pmos("MP1", "pinput", "X", "inp", "clk"),
        pmos("MP2", "pinput", "Y", "inn", "clk"),
        nmos("MP3", "preset", "X", "clkb", "vss"),
        nmos("MP4", "preset", "Y", "clkb", "vss"),
        nmos("MA1", "assist", left, "Y", "vss"),
        nmos("MA2", "assist", right, "X", "vss"),
    )


# DOUBLE TAIL
# The first stage integrates on fp and fn, reset high on clk. The second stage's outputs op and
# on are held low in reset by MR1 and MR2 and rise through their own tail on clkb. Output
# inverters give the block's port contract, both outputs high in reset.
DOUBLE_TAIL = (
    nmos("M0", "tail", "tail", "clk", "vss"),
    nmos("M1", "input", "fp", "inp", "tail"),
    nmos("M2", "input", "fn", "inn", "tail"),
    pmos("M7", "reset_f", "fp", "clk", "vdd"),
    pmos("M8", "reset_f", "fn", "clk", "vdd"),
    pmos("M9", "tail2", "t2", "clkb", "vdd"),
    pmos("M5", "latch_p", "op", "on", "t2"),
    pmos("M6", "latch_p", "on", "op", "t2"),
    nmos("M3", "latch_n", "op", "on", "vss"),
    nmos("M4", "latch_n", "on", "op", "vss"),
    nmos("MR1", "release", "op", "fp", "vss"),
    nmos("MR2", "release", "on", "fn", "vss"),
    nmos("MO1", "out_n", "outp", "on", "vss"),
    nmos("MO2", "out_n", "outn", "op", "vss"),
    pmos("MO3", "out_p", "outp", "on", "vdd"),
    pmos("MO4", "out_p", "outn", "op", "vdd"),
)

# DYNAMIC BIAS
# The first stage's tail charges a PMOS capacitor (gate on cb, the rest on vdd) instead of
# sinking to vss, so the pair stops once cb has risen to about a threshold under the common
# mode; an NMOS on clkb empties cb in reset.
DYNAMIC_BIAS = tuple(nmos("M0", "tail", "tail", "clk", "cb") if device.name == "M0" else device
                     for device in DOUBLE_TAIL) + (
    pmos("MB1", "bias_cap", "vdd", "cb", "vdd"),
    nmos("MB2", "bias_reset", "cb", "clkb", "vss"),
)

CANDIDATES = {
    "sa": STRONGARM,
    "sa_comp": STRONGARM + CLKB + second_path("P", "Q"),
    "sa_clkp": STRONGARM + CLKB + clock_sourced_path("P", "Q"),
    "dt": DOUBLE_TAIL + CLKB,
    "dt_comp": DOUBLE_TAIL + CLKB + second_path("fp", "fn"),
    "dt_db": DYNAMIC_BIAS + CLKB,
}

# Nets that switch every decision, where the study hangs its wiring. Supplies and inputs do not.
QUIET = {"vdd", "vss", "inp", "inn"}


def groups(candidate):
    return sorted({device.group for device in devices(candidate)})


def nodes(candidate):
    """Every switched net of a candidate, ports included."""
    found = set()
    for device in devices(candidate):
        found |= {device.drain, device.gate, device.source}
    return sorted(found - QUIET)


def devices(candidate):
    try:
        return CANDIDATES[candidate]
    except KeyError:
        raise NetlistError(f"no candidate {candidate!r}; the candidates are {', '.join(CANDIDATES)}") from None


# SIZES
def check_size(group, size):
    """(finger_w, units, length) of a group: finger and units as the sizing code takes them, and a length on the grid."""
    if not isinstance(size, (tuple, list)) or len(size) != 3:
        raise NetlistError(f"{group} must be (finger_w, units, length), not {size!r}")
    finger, units, length = size
    try:
        finger, units = strongarm.check_group(group, finger, units)
    except strongarm.SizingError as error:
        raise NetlistError(str(error)) from None
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not 0.13 <= length <= 10:
        raise NetlistError(f"{group} length must be 0.13 to 10 um, not {length!r}")
    if abs(length / GRID_UM - round(length / GRID_UM)) > 1e-6:
        raise NetlistError(f"{group} length {length} um is off the kit's {GRID_UM * 1e3:g} nm grid")
    return finger, units, round(float(length), 2)


def check_sizes(candidate, sizes):
    wanted, given = groups(candidate), sorted(sizes)
    if wanted != given:
        missing = sorted(set(wanted) - set(given))
        extra = sorted(set(given) - set(wanted))
        raise NetlistError(f"{candidate} sizes must name exactly its groups; "
                           + "; ".join(part for part in (missing and f"missing {', '.join(missing)}",
                                                         extra and f"not in {candidate}: {', '.join(extra)}") if part))
    return {group: check_size(group, sizes[group]) for group in wanted}


def check_wiring(candidate, wiring):
    switched = nodes(candidate)
    unknown = sorted(set(wiring) - set(switched))
    if unknown:
        raise NetlistError(f"{candidate} has no switched node {', '.join(unknown)}")
    for node, farads in wiring.items():
        if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not math.isfinite(farads) \
                or not 0 <= farads < 1e-12:
            raise NetlistError(f"wiring on {node} must be 0 to 1 pF, not {farads!r}")
    return {node: float(wiring[node]) for node in switched if wiring.get(node)}


# DIFFUSION
# A unit is drawn S D S, so its two fingers share the drain column and each has a source column
# of its own, and Magic extracts each finger with the areas below. Given no areas, the kit's
# model gives a single-finger instance a whole column on either side, which nearly doubles the
# drain junction of every switched node.
SHARED_COLUMN_UM = 0.19  # a finger's half of the unit's 0.38 um drain column
OUTER_COLUMN_UM = 0.34  # a source column


def diffusion_words(finger):
    return (f"ad={finger * SHARED_COLUMN_UM:.6g}p pd={finger + 2 * SHARED_COLUMN_UM:.6g}u "
            f"as={finger * OUTER_COLUMN_UM:.6g}p ps={2 * finger + 2 * OUTER_COLUMN_UM:.6g}u")


# NETLIST
def netlist(candidate, sizes, wiring=None, title=None, drawn_diffusion=False):
    """The candidate as .subckt strongarm, with one capacitor to vss for each wired node.

    With drawn_diffusion, every finger carries the source and drain areas of the drawn unit.
    """
    sizes = check_sizes(candidate, sizes)
    wiring = check_wiring(candidate, wiring or {})
    lines = [f"* {title or candidate}", f".subckt {CELL} {' '.join(PORTS)}"]
    for device in devices(candidate):
        finger, units, length = sizes[device.group]
        model = DEVICES[device.flavour][1]
        areas = f" {diffusion_words(finger)}" if drawn_diffusion else ""
        for index in range(FINGERS * units):
            lines.append(f"X{device.name}_{index} {device.drain} {device.gate} {device.source} {device.bulk} "
                         f"{model} w={finger:g}u l={length:g}u ng=1 m=1{areas}")
    for node, farads in wiring.items():
        lines.append(f"Cw_{node} {node} vss {farads * 1e15:.3f}f")
    return "\n".join(lines + [".ends", ""])


def gate_area(sizes, group):
    finger, units, length = sizes[group]
    return finger * FINGERS * units * length
