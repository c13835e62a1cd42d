"""Floorplan sketches of the study's candidates, their wiring, and the split of the energy row's capacitance."""

from designs.strongarm.study import netlists

# TRACK
# Extracted wiring capacitance per um of drawn track on part 1's adopted layout, the
# track-length-weighted mean over P, Q, outp, outn, tail and clk: 110.6 fF on 254.8 um
# (python3 -m designs.strongarm.study.track, 2026-12-20). The sketch's spans of the same
# block add to 328.6 um, so a span is scaled by the ratio to give its track.
TRACK_F_PER_UM = 0.434e-15
TRACK_PER_SPAN = 254.8 / 328.6

# ROWS
# Every group is a row of units with a dummy at each end; a pair takes two rows with half of
# each device in each, as the plain StrongARM's layout draws it. A unit is two fingers, and a
# finger takes its gate length and 0.82 um of contacts and spacing along the row. A row is the
# finger width and 1.5 um of gate bar, contacts and spacing high. Both figures fit part 1's
# adopted layout (11.84 um wide, 32.56 um high with its rings).
FINGER_PITCH_UM = 0.82
ROW_EXTRA_UM = 1.5

# Rows of each candidate from the bottom. The second path sits in an NWell of its own under
# the tail, so that X and Y reach the assists across one row, and the double tail's second
# stage sits over its first so that fp and fn run up to the release devices.
FLOORPLANS = {
    "sa": ("tail", "input", "latch_n", "latch_p", "reset_pq", "reset_out"),
    "sa_comp": ("pinput", "ptail", "clkb_p", "clkb_n", "preset", "assist", "tail", "input", "latch_n", "latch_p",
                "reset_pq", "reset_out"),
    "dt": ("tail", "input", "release", "latch_n", "out_n", "clkb_n", "clkb_p", "out_p", "tail2", "latch_p",
           "reset_f"),
    "dt_db": ("bias_cap", "bias_reset", "tail", "input", "release", "latch_n", "out_n", "clkb_n", "clkb_p", "out_p",
              "tail2", "latch_p", "reset_f"),
    "dt_comp": ("pinput", "ptail", "clkb_p", "clkb_n", "preset", "assist", "tail", "input", "release", "latch_n",
                "out_n", "out_p", "tail2", "latch_p", "reset_f"),
}

# SWING
# Charge that VDD restores on a node in one decision at ff_1v32_125 and 1.0 V common mode, as a
# fraction of C·VDD. P, Q and the first stage's nodes all fall to ground, one output of a pair
# falls and the other dips by a PMOS threshold (0.28 V of 1.32 V), the tail node starts a
# threshold under the common mode (0.65 V), and a PMOS tail's node barely moves.
SWING = {"P": 1.0, "Q": 1.0, "fp": 1.0, "fn": 1.0, "X": 1.0, "Y": 1.0, "clk": 1.0, "clkb": 1.0,
         "outp": 0.61, "outn": 0.61, "op": 0.61, "on": 0.61, "tail": 0.49, "cb": 0.49, "tp": 0.1, "t2": 0.1}
ENERGY_LIMIT_J = 150e-15
ENERGY_VDD = 1.32


class WiringError(ValueError):
    """A sketch that can't be drawn from what it was given."""


def rows(candidate, sizes):
    """[(group, width um, height um)] from the bottom, a pair group taking two rows."""
    if candidate not in FLOORPLANS:
        raise WiringError(f"no floorplan for {candidate!r}")
    sizes = netlists.check_sizes(candidate, sizes)
    drawn = []
    for group in FLOORPLANS[candidate]:
        finger, units, length = sizes[group]
        count = len([device for device in netlists.devices(candidate) if device.group == group])
        unit_w = netlists.FINGERS * (length + FINGER_PITCH_UM)
        if count == 2 and units >= 2 and units % 2 == 0:
            drawn += [(group, (units + 2) * unit_w, finger + ROW_EXTRA_UM)] * 2
        else:
            drawn.append((group, (count * units + 2) * unit_w, finger + ROW_EXTRA_UM))
    return drawn


def spans(candidate, sizes):
    """{node: um}: a run along every row the node reaches, and one trunk from its lowest row to its highest."""
    drawn = rows(candidate, sizes)
    centres, height = [], 0.0
    for _, _, row_h in drawn:
        centres.append(height + row_h / 2)
        height += row_h
    reached = {}
    for device in netlists.devices(candidate):
        for node in (device.drain, device.gate, device.source):
            if node not in netlists.QUIET:
                reached.setdefault(node, set()).add(device.group)
    found = {}
    for node, groups in reached.items():
        touched = [index for index, (group, _, _) in enumerate(drawn) if group in groups]
        along = sum(drawn[index][1] for index in touched)
        found[node] = along + centres[max(touched)] - centres[min(touched)]
    return dict(sorted(found.items()))


def sketch(candidate, sizes, track_f_per_um=None):
    """{node: F} of wiring: the node's span times the track capacitance per um."""
    per_um = TRACK_F_PER_UM if track_f_per_um is None else track_f_per_um
    if not per_um > 0:
        raise WiringError(f"the track capacitance per um must be positive, not {per_um!r}")
    return {node: span * TRACK_PER_SPAN * per_um for node, span in spans(candidate, sizes).items()}


def wiring_energy(wires, vdd=ENERGY_VDD):
    """J that VDD spends on the wiring in one decision at ff_1v32_125 and 1.0 V."""
    unknown = sorted(set(wires) - set(SWING))
    if unknown:
        raise WiringError(f"no swing known for {', '.join(unknown)}")
    return sum(farads * SWING[node] * vdd * vdd for node, farads in wires.items())


def allowance(energy_none_j, vdd=ENERGY_VDD):
    """Wiring capacitance at full swing that the energy row leaves once the devices are paid for (F, may be negative)."""
    return (ENERGY_LIMIT_J - energy_none_j) / (vdd * vdd)


def budget(wires, energy_none_j, vdd=ENERGY_VDD):
    """{node: F}: the allowance split over the nodes in proportion to their sketched wiring, none where it is spent."""
    left = allowance(energy_none_j, vdd)
    weight = sum(farads * SWING[node] for node, farads in wires.items())
    if left <= 0 or weight <= 0:
        return {node: 0.0 for node in wires}
    return {node: farads * left / weight for node, farads in wires.items()}
